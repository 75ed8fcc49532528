Stop screen
===========

The stop screen runs the converter decks where transient stops were seen:
40 us of a conversion (the start-up and about 42 converting cycles) at eight
non-round DC inputs at tt, slow_cold and fast_hot, then the three pd_release
decks and the six mismatch samples at 0 FS whole, with the nominal tt run at
0 FS beside them. A negative input converts +\|vin\| first, so positive inputs
cover the first 40 us of every conversion deck. A stop is deterministic for a
given deck, and any change of the circuit or the deck moves it, so the screen
gives a rate over many decks, not a repeat.

``make screen`` runs it on the schematic and writes the table of its commit
below with ``scripts/stop_screen.py``. The tables are generated and not edited.
A run counts as completed when ngspice reports no step too small and the
transient reaches its end: the deck's own end line, or, for decks older than
that line, the waveform record reaching t_cut or the post script's codes.
