Stop screen
===========

The stop screen runs the converter decks where transient stops were seen:
40 us of a conversion at eight non-round DC inputs at tt, slow_cold and
fast_hot, then the six mismatch samples at 0 FS whole, with the nominal tt
run at 0 FS beside them. Since commit 2b7925d every converter deck starts in
power-down and releases pd about 2 us after the supply ramp, so each 40 us
deck holds the supply ramp, the release, the bias settling, the control's
wait and about 37 converting cycles. A stop is deterministic for a given
deck, and any change of the circuit or the deck moves it, so the screen
gives a rate over many decks, not a repeat.

``make screen`` runs it on the schematic and writes the table of its commit
below with ``scripts/stop_screen.py``. The tables are generated and not edited.
A run counts as completed when ngspice reports no step too small and the
transient reaches its end: the deck's own end line, or, for decks older than
that line, the waveform record reaching t_cut or the post script's codes.

The first two screens below ran decks whose clock source had 0.5 ns edges.
Since commit a4bf9c7 the decks drive the clock with 0.1 ns edges (design
failures document, a stop at the clock pin at fast_hot). From commit 3a8e3ef
to commit 820339d the clock source also held the solver's steps under 0.13 ns
while the comparator decided (design failures document, a stop in the
StrongARM's evaluation at slow_cold), and the decks of those screens ran the
pd_release bench, which the conversion runs have replaced. On those decks
only the screen's 24 decks of 40 us were run, by the first command of
``make screen``; the three pd_release decks and the six mismatch samples
whole ran only in the clean-clone CI run of commit a30c988 (the same decks),
where all completed with no error, and are not in the table below. The last
screens run the power-down-start decks. The decks of commit e5e8a70 have no
corners in the comparator's decision, and mismatch sample 3 stopped there
(design failures document, corners in the comparator's decision). The decks
of commit 9699adc hold sixteen corners again, from the first strobe on; of
that screen only the 24 decks of 40 us were run, and the six mismatch samples
whole ran in the clean-clone CI run of the same commit, where a conversion at
slow_cold, -0.7 FS stopped in phi2 with the 20 ns ceiling (design failures
document, a 20 ns ceiling). The decks of commit 7ff308e differ from those of
9699adc by the 5 ns ceiling, which also replaces the start-up guard. The
screen of commit 81d31da runs those decks unchanged (81d31da changed only
documents), with the release at every corner and the six mismatch samples
whole, and all 31 runs completed. Since that screen the table also counts the
latch flips outside the comparator's evaluation windows over each completed
run's record, and none flipped. Four screens before
them are not tabled, because they were ended early. The decks of commit
2b7925d, with a 50 ns ceiling, ran all 24 decks of 40 us with no stop, but a
whole conversion at slow_cold stopped (design failures document, a 50 ns
ceiling). The decks of commit 3668cd0, with one RC unit for the decision
delay, stopped at tt, 0.562 FS, and those of commit ae8c66b, with two equal
units, at slow_cold, 0.043 and 0.117 FS (design failures document, one RC
unit for the decision delay). The decks of commit 800180f stopped at
slow_cold, 0.479 FS, on a rising clock edge (design failures document, a
rising edge after long steps).

Before the stop repairs, commit 070b6dd
---------------------------------------

31 of 34 runs completed, 3 stopped.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Result
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.681
     - stopped at 31.102 us
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - tt_vin_fs_0.0
     - completed (112.4 us)
   * - conversion
     - tt_vin_fs_0.0_sample_1
     - completed (112.4 us)
   * - conversion
     - tt_vin_fs_0.0_sample_2
     - completed (112.4 us)
   * - conversion
     - tt_vin_fs_0.0_sample_3
     - completed (112.4 us)
   * - conversion
     - tt_vin_fs_0.0_sample_4
     - completed (112.4 us)
   * - conversion
     - tt_vin_fs_0.0_sample_5
     - completed (112.4 us)
   * - conversion
     - tt_vin_fs_0.0_sample_6
     - stopped at 1.014 us
   * - pd_release
     - fast_hot
     - completed (120.9 us)
   * - pd_release
     - slow_cold
     - stopped at 7.103 us
   * - pd_release
     - tt
     - completed (120.9 us)

After the stop repairs, commit 9025b3d
--------------------------------------

34 of 34 runs completed, 0 stopped.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Result
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - tt_vin_fs_0.0
     - completed (112.4 us)
   * - conversion
     - tt_vin_fs_0.0_sample_1
     - completed (112.4 us)
   * - conversion
     - tt_vin_fs_0.0_sample_2
     - completed (112.4 us)
   * - conversion
     - tt_vin_fs_0.0_sample_3
     - completed (112.4 us)
   * - conversion
     - tt_vin_fs_0.0_sample_4
     - completed (112.4 us)
   * - conversion
     - tt_vin_fs_0.0_sample_5
     - completed (112.4 us)
   * - conversion
     - tt_vin_fs_0.0_sample_6
     - completed (112.4 us)
   * - pd_release
     - fast_hot
     - completed (120.9 us)
   * - pd_release
     - slow_cold
     - completed (120.9 us)
   * - pd_release
     - tt
     - completed (120.9 us)

Steps held in the comparator's decision, 40 us decks, commit 3a8e3ef
--------------------------------------------------------------------

24 of 24 runs completed, 0 stopped.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Result
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)

Power-down-start decks, commit e5e8a70
--------------------------------------

30 of 31 runs completed, 1 stopped.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Result
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - tt_vin_fs_0.0
     - completed (114.8 us)
   * - conversion
     - tt_vin_fs_0.0_sample_1
     - completed (114.8 us)
   * - conversion
     - tt_vin_fs_0.0_sample_2
     - completed (114.8 us)
   * - conversion
     - tt_vin_fs_0.0_sample_3
     - stopped at 96.435 us
   * - conversion
     - tt_vin_fs_0.0_sample_4
     - completed (114.8 us)
   * - conversion
     - tt_vin_fs_0.0_sample_5
     - completed (114.8 us)
   * - conversion
     - tt_vin_fs_0.0_sample_6
     - completed (114.8 us)

Power-down-start decks with the corners, commit 9699adc
-------------------------------------------------------

24 of 24 runs completed, 0 stopped.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Result
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.043
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.117
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.238
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.356
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.479
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.562
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.681
     - completed (40.0 us)
   * - conversion
     - tt_t_cut_40u_vin_fs_0.857
     - completed (40.0 us)

Screen of the final decks, commit 81d31da
-----------------------------------------

31 of 31 runs completed, 0 stopped.

Latch flips outside the evaluation windows, from the first strobe to the end of each completed run's record: 0 of 31 runs flipped.

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Result
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.043
     - completed (40.0 us), 0 latch flips
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.117
     - completed (40.0 us), 0 latch flips
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.238
     - completed (40.0 us), 0 latch flips
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.356
     - completed (40.0 us), 0 latch flips
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.479
     - completed (40.0 us), 0 latch flips
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.562
     - completed (40.0 us), 0 latch flips
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.681
     - completed (40.0 us), 0 latch flips
   * - conversion
     - fast_hot_t_cut_40u_vin_fs_0.857
     - completed (40.0 us), 0 latch flips
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.043
     - completed (40.0 us), 0 latch flips
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.117
     - completed (40.0 us), 0 latch flips
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.238
     - completed (40.0 us), 0 latch flips
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.356
     - completed (40.0 us), 0 latch flips
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.479
     - completed (40.0 us), 0 latch flips
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.562
     - completed (40.0 us), 0 latch flips
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.681
     - completed (40.0 us), 0 latch flips
   * - conversion
     - slow_cold_t_cut_40u_vin_fs_0.857
     - completed (40.0 us), 0 latch flips
   * - conversion
     - tt_t_cut_40u_vin_fs_0.043
     - completed (40.0 us), 0 latch flips
   * - conversion
     - tt_t_cut_40u_vin_fs_0.117
     - completed (40.0 us), 0 latch flips
   * - conversion
     - tt_t_cut_40u_vin_fs_0.238
     - completed (40.0 us), 0 latch flips
   * - conversion
     - tt_t_cut_40u_vin_fs_0.356
     - completed (40.0 us), 0 latch flips
   * - conversion
     - tt_t_cut_40u_vin_fs_0.479
     - completed (40.0 us), 0 latch flips
   * - conversion
     - tt_t_cut_40u_vin_fs_0.562
     - completed (40.0 us), 0 latch flips
   * - conversion
     - tt_t_cut_40u_vin_fs_0.681
     - completed (40.0 us), 0 latch flips
   * - conversion
     - tt_t_cut_40u_vin_fs_0.857
     - completed (40.0 us), 0 latch flips
   * - conversion
     - tt_vin_fs_0.0
     - completed (114.8 us), 0 latch flips
   * - conversion
     - tt_vin_fs_0.0_sample_1
     - completed (114.8 us), 0 latch flips
   * - conversion
     - tt_vin_fs_0.0_sample_2
     - completed (114.8 us), 0 latch flips
   * - conversion
     - tt_vin_fs_0.0_sample_3
     - completed (114.8 us), 0 latch flips
   * - conversion
     - tt_vin_fs_0.0_sample_4
     - completed (114.8 us), 0 latch flips
   * - conversion
     - tt_vin_fs_0.0_sample_5
     - completed (114.8 us), 0 latch flips
   * - conversion
     - tt_vin_fs_0.0_sample_6
     - completed (114.8 us), 0 latch flips
