Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause
and the fix now in the design. The passes on the converter's run time and stops
come last. Their figures are from the schematic, from conversion decks that
``signoff sim`` wrote and ngspice ran outside the sign-off, changed as each
entry says.

First integrator
----------------

Gain stuck at 47 dB
  The kit NMOS has an early voltage near 2 V even at L = 2 um, so plain folding
  sinks held the slice gain below 50 dB. The sinks are now cascoded, which
  gives 61 to 65 dB.

One-slice gain of 53.6 dB at 85 C
  The three off slices' cascodes conducted at near-zero Vds and loaded the
  outputs. Off slices now pull their cascode gates to the rails.

Sinks 47% above their mirror ratio
  A 10 um sink drawn as one device with five fingers came out 30 mV lower in
  threshold than its 1.8 um reference, pushed the loads into triode and took
  the output common mode to 0.35 V. The sinks are now five copies of the
  reference device, with a cascode replica on the reference.

First integration step 0.6 mV off
  The CMFB needed tens of cycles against the gate capacitance of four slices'
  load sources. Its control node is now tied to its reference during reset.

Operating-point helpers that moved nodes
  1 TOhm DC paths let gate leakage move the CMFB control and the summing nodes
  by 0.1 to 0.2 V in the loop and noise benches. They are now 10 MOhm at DC.

phi1 noise 31% below kT/C
  Noiseless 1 kOhm source resistors in the noise bench hid the switch noise.
  The bench now uses noisy 50 Ohm sources.

Layout of the first integrator's core
-------------------------------------

Outputs coupled to the tail bias
  The first channel order put the slice outputs next to the vbtail line and
  the inputs next to the outputs, so on coupled 18 fF into vbtail and op 15 fF
  into gn. Driven alone, on then read 80 fF more than op, because the tail
  current of every slice followed it. The twins now sit between quiet lines
  (vdd, vss and a vss shield), in opposite order in the two channels, and the
  outputs come first so that their stubs are short.

Chop clock on one input
  In the slice, inn ran 1.7 fF beside the chop line and inp not at all, so a
  chop edge kicked one input only. Three twists of the input tracks now give
  each input the same coupling to every neighbour within 0.07 fF.

Chopped flicker counted after extraction
  The noise estimate picked the slices' chopped devices (input pair, tail,
  sinks, sink cascodes, loads) by their schematic names, which extraction
  renumbers, so every slice flicker source counted as unchopped (25.19
  against 24.90 uVrms at fast_hot). It now finds them by how they connect.

Balance bench biased at tt levels
  The core balance bench first held the bias lines at fixed voltages read at
  tt, which left the slices far from their operating point at slow_cold and
  gave a 10% difference between gp and gn. The bench now makes the lines with
  diodes at their nominal currents and the int1 decoupling, and searches
  vctrl so that the held outputs take no current.

Second integrator, summer and comparator
----------------------------------------

int2 loop bench latched at the rail
  The summing nodes and the CMFB node only hold charge, and 1 TOhm bias paths
  lost to gate leakage. 100 MOhm paths, open well below crossover, and a
  nodeset fixed it.

Folding sinks of ota2 out of saturation
  The first sizing left 0.18 V across the sinks against 0.21 V needed. Longer
  bias diodes raise it to 0.27 V at tt.

Decision-dependent kickback
  The StrongARM reset at the falling strobe while the summer's top plates
  floated, and left about 2 mV that depended on the previous decision.
  Evaluation now ends when phi2 rises, while the summer holds its inputs.

Second strobe
  Gating the strobe with NOT phi2 re-armed it when phi2 fell before the strobe
  did, and gave a random decision at the clock edge where the logic samples d.
  An armed latch now allows one evaluation a cycle.

Slow CMFB after power-up
  The refresh moved the control node by under 10% of its error a cycle against
  350 fF of gate load, and v2's common mode reached 1.07 V at reset release.
  The control node is now tied to its reference during reset.

Bias and clocks
---------------

Bias core in triode
  The first netlist had the PMOS diode's drain on the wrong node, so the core
  ran at 0.16 uA. The M2 drain and the PMOS diode now share one node.

Bias current over corners
  With rhigh as the core resistor the current moved from -66% to +106% over the
  corners. rppd moves about 9%, so both bias resistors are rppd.

Bias outputs 25 to 30% high
  Weak-inversion NMOS at L = 2 um gains about 30% of current between 0.23 V and
  0.7 V of Vds, and unequal widths did not ratio. The outputs are now copies of
  one unit device, fed from a separate long-channel reference.

Clock generator too slow to simulate
  A line of 23 delay cells set every phase edge and met every gap, but it cost
  about 6.6 s of CPU per microsecond of transient, more than the whole budget
  of a conversion deck.

Transient stalls at a slow clock edge
  The first replacement, one RC delay of about 11 ns with a single slow edge
  into an inverter, made conversion decks stop with 'timestep too small' at
  that inverter's threshold crossing, at a different cycle in each run. The
  delays are now six RC-loaded inverting units of about 2 ns each, whose edges
  are ten times steeper.

Converter benches
-----------------

Operating point of the whole converter
  With the supplies at their final value the operating point failed to converge
  and the transient never started. The converter benches now ramp every supply
  and reference from zero in 1 us, as on the board.

Co-simulated logic stepped back in time
  Icarus cannot step back when ngspice rejects a time step, and the run stopped
  with a time-reversal error at the first clock edge. The d_cosim instance is
  now declared irreversible, so the logic only advances on accepted time
  points.

Conversion deck CPU time and transient stalls
  With the delay-line clock generator at gear, reltol 1e-4 and a 5 ns ceiling,
  a conversion took 27 CPU minutes, because ngspice drops trtol from 7 to 1
  once an XSPICE device is present and nearly triples the time points. The
  decks set it back with xtrtol and run gear at reltol 1e-3 with a 20 ns
  ceiling, about 18 CPU minutes a conversion, and stall in one run of fourteen
  (mismatch sample 1, still on the pending list). Looser settings stalled in
  most runs, and reltol 1e-4 with trtol 1 took over 37 CPU minutes a deck.

Second pass on the converter
----------------------------

One failed step ends the run
  Every 'timestep too small' of this pass cuts the step by eight to the minimum
  and reports the last retry at 2.5e-20 s, with no cause or a node (vinp) with
  no event then. One step too long fails, and no shorter retry converges. A
  deck that stopped at 10.1003 us, 0.3 ns into a rising clock, stopped there
  again with itl4 raised from 10 to 100 (no effect, third pass) and ran on with
  a breakpoint every 50 ps. Stops came 0.3 ns into clock edges or 10 to 16 ns
  before one in 12 of 23 runs of the variants below, also without the
  co-simulation. Fix: none.

Tighter tolerance
  gear at reltol 1e-4 took 75,602 Newton iterations for the first 20 us of the
  self-timed variant's conversion deck at tt, +0.7 FS, against 36,319 at reltol
  1e-3. A whole CI run would take about twice as long, over the two hours that
  CI is given.

Co-simulation delay of 10 ps
  d_cosim cuts the time step back to a third of its output delay after an input
  change whenever the step that holds the change is longer than the delay, and
  with 10 ps nearly every logic change forced such a cut. With 1 ns three decks
  of the self-timed variant that stopped with 10 ps (tt, +0.7 FS at 100.1 us,
  and two more) completed and two still stopped, but the first cut's tt, 0 FS
  deck, which completes with 10 ps, stopped at 3.1 us. The decks keep 10 ps.

Self-timed clock phases
  A generator in which phi2 waits for the comparator's ready signal and each
  edge for the phase before it made one burst a clock edge of a cycle's 15 edge
  clusters, but still took 214 accepted points a cycle against 206, because
  each gate takes its own steps of about 25 ps. With the pin models and
  off-slice pulls below, the first 20 us fell from 41,012 to about 34,000
  iterations. Not kept, because its codes were wrong (next two entries).

Chop at the start of phi1
  With the logic clocked by the rise of phi1e, chop flipped while int2 and the
  summer loaded v1 and the first OTA's input error was 13 to 40 mV. The chopper
  swapped unequal gate charges between the summing nodes, v1 lost about 5% at
  every rising clock, and +0.7 FS gave 7750 and 7752 at tt against 7718. With
  chop held low v1 held within 0.5 mV. Fix: none in the design yet. chop must
  change while the first OTA is settled.

Delay cell in the phase path
  A delay cell between each early phase and its late phase (0.63 ns of lead at
  tt instead of 0.19 ns) did not mend the codes: 7044 at tt and 7784 at
  fast_hot, +0.7 FS, with chop still flipping at the start of phi1. The cause
  of the larger error at tt was not traced.

Off-slice pulls
  Static choppers for slices 1 to 3 and pulls of their tail and cascode sources
  to the rails left the off cascodes at zero gate drive with the full output
  across them, and their leakage took the one-slice gain to 58.3 dB at tt,
  85 C, against 61.7 dB (ota1_loop). Cascode sources at vbn and vbcn gave
  61.7 dB at tt and 61.1 dB at fast_hot, 85 C. Not in the design yet, because
  its conversion runs did not complete.

Reference behind 50 Ohm
  5 pF of on-chip decoupling behind the bench's 50 Ohm source recovers from
  each DAC charge with a 250 ns time constant, and gave 7908 at tt, +0.7 FS. A
  1 Ohm buffer with 100 nF on the board, 0.3 Ohm and 1.5 nH of package and a
  1 pF pad gave, with the first cut's clock generator, 7716 at tt and 7738 at
  fast_hot at +0.7 FS, and 74 at slow_cold, 0 FS. That last miss was not
  traced, and the pin models are not in the decks yet.

Third pass on the converter
---------------------------

Profiles in this pass are ngspice runs by hand of decks that ``signoff sim``
wrote, on the schematic, counted in Newton iterations (ngspice's rusage)
because one deck's CPU seconds moved by 40% with the machine's load. The
"replayed" decks drive ctl_rst, ctl_chop and ctl_sl_en from PWL sources with
the logic's edges instead of the co-simulated logic, and start converting at
cycle 4.

The iteration limit is not in effect
  itl4 at 5, 20 and 50 gave the same 41,009 Newton iterations, 8,226 time
  points and 2,176 rejected points for the first 20 us of the +0.7 FS
  conversion deck at tt. No Newton attempt in these decks ends on itl4.

The solution turns to NaN
  The compressed generator below stopped at tt, +0.7 FS, at 42.1003 us, 0.3 ns
  into a rising clock, with every retry reporting vinp, the first node checked,
  as NaN. The whole solution is NaN and every shorter retry starts from it,
  because ngspice evaluates the kit's OSDI devices (PSP 103, R3) at the last
  iterate with no limiting. A kit NMOS and an rppd stayed finite at DC at 1e4 V
  of either sign and 1e5 V positive, so a Newton step runs away further than
  that. A "trouble with node vinp" need not point at the inputs. Fix: none yet,
  because that step has not been located.

Where the iterations go
  Cycle 20 at tt, +0.7 FS (replayed deck) took 1,338 Newton iterations: 483 in
  the 12 ns after the rising clock, 711 in the 15 ns after the falling clock
  and 144 in the rest. Attempts take 4 to 7 iterations at the edges against 2
  to 3 in quiet stretches, and about 45% of all iterations go to rejected
  attempts (estimate). With slices 1 to 3 off from cycle 6 the first 20 us took
  39,082 iterations against 38,815, so the one-slice half costs no more.

The co-simulation costs little
  Run side by side, the same 20 us took 95 s with Icarus, 93 s with the logic
  compiled by Verilator (vlnggen) and 91 s with the control lines replayed and
  no logic at all. The decks keep Icarus.

Ideal clock phases
  Ideal pulse sources at the generator's edge times cut the first 20 us of the
  replayed deck from 38,815 iterations to 27,559 (-29%), and to 21,207 with the
  edges next to the clock edges (phi2 falling 0.75 ns and phi1 rising 1.25 ns
  after the rising clock, the strobe 1 ns and phi2 3.5 ns after the falling
  one) and chop on the falling clock. Ideal sources put a breakpoint at each
  edge, so these are bounds, not designs.

Compressed clock generator
  Phase families that wait for each other's driven lines through a delay gate,
  one two-unit RC delay before phi2 (about 5 ns after each clock edge at tt)
  and the strobe after phi1 falls gave 39,342 iterations for the first 20 us at
  tt against 41,009, because each of the four edge bursts still costs 230 to
  320. The codes were ideal at slow_cold and fast_hot (-7720 at fast_hot,
  -0.7 FS) and at tt, 0 FS, but tt, +0.7 FS stopped at 42.1003 us. Not kept,
  because dc_code_typical would be lost.

Where the stops fall
  Saving every node leaves a run unchanged, so the state before a stop can be
  read. Six of the first cut's seven stops fall 344 to 351 ns into the cycle,
  where the sixth delay unit's RC node crosses its threshold in steps of 0.45
  to 0.84 ns (slow_cold, -0.47 FS, 1.7834 us) and the next step must hold the
  rest of that edge and the rise of phi2. The seventh (tt, -0.13 FS, 3.1013 us)
  fell in the StrongARM's regeneration. The generator variants stopped 0.3 ns
  into a rising clock, where one step holds the input buffer's switching.
  Outside the StrongARM, a fast chain of edges starts from a slow ramp inside
  one long step. Fix: none yet.

Reset and DAC drive a delay gate after phi2
  A delay gate (dlygate4sd3, about 0.4 ns) from phi2 to the armed latch and the
  DAC drive, to split the burst at the rise of phi2, stopped six decks of a CI
  run within 43 us (four at the rise of phi2), where the first cut stops three
  times in a whole CI run. Not kept. The likely cause is the gate's slow inner
  stage, one more fast edge from a slow ramp.

Fourth pass on the converter
----------------------------

Stops in this pass were counted with a screen: the conversion deck that
``signoff sim`` writes at tt, with the corner lines of slow_cold (and of
fast_hot where named), cut to 40 us, with one block swapped, at seven positive
DC inputs a corner and run by hand on the schematic. A negative input converts
+\|vin\| first, so positive inputs cover both. A stop is deterministic for a
given deck, so the screen's count is a rate over inputs, not a repeat.

The first cut stops at one edge in a few hundred
  The first cut's screen (0.9, 0.47, 0.13, 0.07, 0.31, 0.66 and 0.21 FS at tt
  and slow_cold) stopped in 4 of 14 decks, at the rise of phi2 (slow_cold,
  0.47 FS at 1.78 us and 0.13 FS at 17.78 us) and just after the strobe (tt,
  0.13 FS at 3.10 us and slow_cold, 0.21 FS at 37.77 us). A deck meets such a
  stop about once in a few hundred cycles, and the three stops of a CI run are
  the few decks that happen to meet one.

The armed latch was not the cause
  The armed latch (two NOR gates that flip as phi2 rises) was replaced by
  strobe_b = NAND(clkc, NOT phi2, pd), which opens one window a cycle because
  clkc drops at the rising clock a unit before phi2. The screen stopped in 5 of
  14 decks against 4, all at the rise of phi2 and after the strobe. The gate
  stays, with eight transistors fewer and no state.

Three delay units
  Three RC units instead of six (one for the early phases' lead, three for the
  decision and the non-overlap) gave 37,506 iterations for the first 20 us at
  tt, +0.7 FS, against 40,063, but the screen stopped in 7 of 14 decks, six at
  the rise of phi2 and one 2.7 ns after the rising clock as the first unit
  switched.

Nodes moved volts in one Newton iteration
  Before a stop of the three-unit generator (tt, 0.13 FS, 9.1056 us) the steps
  were 0.58 to 0.61 ns while the third unit's RC node crossed its threshold. A
  gate output of a few fF then moves by I*h/C (about 100 uA * 0.5 ns / 3 fF),
  volts past its rail in one Newton iteration, since the OSDI models have no
  limiting, and leaves the NaN of the third pass. Loads of 0.1 pF left 1 of 14
  screen decks stopping (tt, 0.21 FS, 22.43 us, phi1e falling in the
  StrongARM's regeneration). Fix: 0.1 pF on every generator node that a delayed
  edge switches, and the strobe after phi1e falls. A new screen then stopped in
  2 of 21 decks, both at slow_cold in the start-up (0.69 and 1.38 us).

Load on the StrongARM outputs
  10 fF on each StrongARM output, to slow its regeneration to about 0.1 ns,
  stopped the comparator from deciding at slow_cold and fast_hot in the
  comparator bench (d stayed low for every input of the trip search). Not kept.

Stops that remain
  With the three-unit generator and its loads, and the comparator without the
  armed latch or the latch load below (commit 2989102), the DC sweep completed
  13 of 14 runs within 0.082 %FS with no latch flip, where the first cut
  stopped in 4 of 14. The tt, -0.47 FS run stopped at 152.435 us in the
  StrongARM's regeneration, which is fast by design (about 30 ps on nodes of a
  few fF), so a step of 50 to 90 ps near its balance point can still run away.

The SR latch settled in its other state at fast_hot
  The clean-clone CI run of commit 2989102 completed all 15 conversion decks,
  but at fast_hot the SR latch changed state with both inputs high in the first
  step after the rising clock's breakpoint (260 to 300 ps), once at 0 FS (code
  -154, 1.40 %FS) and 15 times in the -0.7 FS deck's second code (4.57 %FS).
  Its pd_release at tt stopped at 115.102 us. In a step much longer than C over
  gm, a latch on nodes of a few fF has more than one solution, and Newton can
  end on the other. Fix: 0.1 pF on each latch node (0.2 mV decided in 2.4, 5.0
  and 1.5 ns against windows of 7.6, 11.7 and 5.2 ns) and on clkc_n.

With the latch load
  The clean-clone CI run of commit a1af7ec completed all nine conversion decks
  within 0.018 %FS with no latch flip, and five of six mismatch samples (sample
  6 stopped at 1.014 us in the start-up). pd_release at slow_cold stopped at
  7.103 us (not examined). The DC sweep stopped in 3 of 14 runs (tt, -0.47 FS
  at 138.436 us, tt and slow_cold, +0.31 FS at 73.102 and 91.105 us), all 2 to
  5 ns after a falling clock, where the StrongARM regenerates, and the other 11
  were within 0.063 %FS. The strobe now comes 1.2 to 3.5 ns after the edge
  instead of 0.4 to 0.6 ns, where the steps are longer.

Fifth pass on the converter
---------------------------

Stops in this pass were counted with the stop screen (``make screen``, stop
screen document): 40 us of conversion at eight non-round inputs at the three
corners, and the pd_release decks and mismatch samples whole.

The first cut stops in one deck of ten
  The screen of the design before this pass (commit 070b6dd, the design of
  6864294) stopped in 3 of 34 runs: fast_hot, 0.681 FS at 31.102 us, mismatch
  sample 6 at 1.014 us and pd_release at slow_cold at 7.103 us. The last two
  repeat the CI run's stops exactly, as a deterministic stop must.

StrongARM loads instead of long latch devices
  With minimum-length latch devices, 10 fF and 20 fF on each output gave
  regeneration time constants of 130, 521 and 69 ps and 208, 808 and 104 ps at
  tt, slow_cold and fast_hot. At slow_cold the latch sits in weak inversion
  near half the supply, so a load spreads the time constant over 7.5 times
  across the corners, and with 20 fF the decision there took 8.6 ns. Fix: L =
  0.6 um, for 156, 269 and 130 ps, with 0.2 mV decided in 3.6, 6.1 and 2.7 ns
  against windows of 8.7, 13.9 and 5.9 ns (comparator_decide).

Strobe chain too short
  With the strobe from three inverters and a buffer off the clock, clkc left
  10% 0.11 to 0.22 ns before phi1e and phi1e_b had finished their edges, while
  the summer still sampled. The chain has eleven inverters, for +0.12 to
  +0.34 ns over the corners.

Summer still sampling during the strobe
  In the comparator bench with the summer's switches open after the strobe, a
  +2.3 mV preset at slow_cold decided 0, because the strobe's kick on the
  floating top plates became about 3 mV differential within 0.2 ns while the
  bottom plates were still driven. Fix: the summer samples on phi1e, which
  falls with the clock in one gate, before the strobe.

Exact tie without an imbalance
  With a symmetric summer and input pair the tie at u = 0 decided 1 at all
  three corners after a low preset, so leftover asymmetry settled it. Fix: the
  summer's top-plate reset switch on the plus side is 0.2 um wider, which
  leaves sump 1.4 to 2.2 mV below sumn when phi2 falls, and the tie decides 0
  after either preset.

Off slices with their fold nodes at ground
  With the off slices' folding nodes at ground, the off NMOS cascodes had no
  gate drive and the full output across them, and the one-slice gain fell to
  53.8 dB at fast_hot, 85 C. Folding nodes at vbn kept the gain, but the sinks
  then leaked 100 to 130 nA per off slice out of vbn's 1.2 uA diode at ff,
  85 C. Fix: both chopper gates of an off slice are held low, casn1 and casn2
  go to the supply and every other internal node to ground.

Narrow pass on the load gate
  A 0.5 um pass between vctrl and a slice's load gate sits in the common-mode
  loop and cut its margin to 62.1 deg at slow_cold, -20 C. It is 2 um.

Operating point of ota1_loop with the bias block
  With vcmi and ib1 from the bias block, 16 of 33 operating points of the
  frozen phases needed ngspice's transient fallback, because the bench's int2
  and summer sampling capacitors float in phi2. 1 GOhm paths on their plates
  and a nodeset of v1 at vcm removed every fallback.

A stop in the StrongARM's evaluation at slow_cold
  The DC sweep of commit 9025b3d stopped at slow_cold, -0.13 FS, at 118.436 us,
  1.3 ns after the strobe, after steps that grew to 0.40 ns while the
  StrongARM's outputs rose together. Cause: the latch nodes' charge stays below
  the charge tolerance (1e-14 C), so every decision took a step of 1.2 to 1.4
  regeneration time constants. Fix at the time: the clock source held a corner
  every 0.25 ns from 0.35 to 5.1 ns after each falling edge, for 6 to 15% more
  iterations (removed in the sixth pass).

A stop at the clock pin at fast_hot
  The project's CI run of commit b619d78 stopped at fast_hot, -0.7 FS, at
  126.100 us, 0.33 ns into a rising clock, again in a rerun. After twenty 5 ns
  steps the steps into the clock's 0.5 ns edge were 0.074 to 0.149 ns against
  0.007 to 0.024 ns elsewhere, and the next had to hold the rest of the first
  clock inverter's edge. Fix: the decks drive the clock with 0.1 ns edges, so
  50 Ohm and 1 pF set the pin's edge and the source's breakpoints bracket the
  inverter's switching. At fast_hot the longest step that moves that inverter's
  output by over 10% of the supply fell from 0.126 to 0.038 ns, and the
  iterations by 4% (2% at slow_cold).

A second clock edge from the repeating clock source at slow_cold
  The sweep deck of commit 3a8e3ef at slow_cold, +0.31 FS printed a time
  reversal of the co-simulation at 82.767 us and gave 3448 against 3418. The
  clock source read 1.08 V instead of 0 at that one time point, so the logic
  saw two rising edges 76 ps apart. Cause: ngspice 45's repeating PWL source
  finds no segment where a time's remainder over the period rounds just above
  the period, and keeps another source's value. Fix: the clock is built from
  PULSE sources, and the whole sweep of commit 0530d08 ran with no error line.

Sixth pass on the converter
---------------------------

Profiles in this pass are ngspice runs by hand of conversion decks that
``signoff sim`` wrote for commit 820339d, at tt and +0.7 FS unless named,
changed by hand as each entry says, on the schematic. Costs are Newton
iterations from ngspice's rusage.

CI over its budget
  The project's CI took 104 to 110 minutes on 8 cores against a budget of
  60 minutes. It ran 18 converter decks and 21 codes (each -0.7 FS deck
  converts +0.7 FS first), 728 CPU minutes in a clean-clone run of commit
  a30c988, and the tt, +0.7 FS deck took 306,900 iterations. On its first
  20 us, side by side with two other runs, a 10 ns ceiling saved 7% of the
  iterations, a corner every 0.35 ns instead of 0.25 ns saved 4%, and KLU
  instead of Sparse saved none. Cause: the decks' structure, not their settings
  (next entries). Fix: the release rows share the conversion runs (15
  conversions in CI), every run starts in power-down and ends at its first
  code, and a cycle costs less, as below.

Where a cycle's time points go
  Over the integrating cycles from 13.5 to 20 us the deck as it stood took 557
  accepted points a cycle. After the rising and the falling clock it took about
  52 and 83 in the first 2 ns, 46 and 85 in the next 3 ns (the late phases one
  RC unit later, and the clock source's corners) and 32 and 64 at the other
  phase's rise 8 to 13 ns later, and 153 in the quiet stretches, where the 5 ns
  ceiling set the step. The first 20 us took 53,762 iterations, 49,254 without
  the 20 corners (-8%), 48,510 with a 20 ns ceiling (-10%) and 43,520 with both
  (-19%).

One decision delay
  The late phases now fall two gates after the early ones instead of one RC
  unit later, and the three RC units are now one of 70 kOhm into 0.1 pF. The
  first 20 us took 48,635 iterations with the corners and the 5 ns ceiling
  (-10%), and 37,755 without the corners and with a 20 ns ceiling (-30%). A
  strobe chain of three gates with a 54 fF node instead of eleven inverters
  gave 37,960, no gain, because the other edges of the burst hold the steps, so
  the eleven inverters stay.

Decision delay on the falling clock only
  A PMOS (0.3 um) pulls the RC node up with the rising clock, so phi1 rises
  about 3.4 ns after the rising clock (tt), inside that edge's burst, instead
  of in a burst of its own 8 to 10 ns later. The first 20 us took 34,874
  iterations (-35% against the deck as it stood). A whole conversion took
  207,466 iterations without the corners (code 7716 against 7718, 56.0 uW,
  slicing ratio 0.669, no latch flip) and 233,548 with them.

Clock gated by rst
  With the clock generator's input gated by NOR(rst, pd), both whole
  conversions tried at tt stopped, without the corners at 61.433 us on a rising
  clock edge after 20 ns steps, and with them at 108.499 us in a quiet stretch
  66 ns after a falling edge. Both took about 7 Newton iterations a point
  against 3.7. rst changes about 0.4 ns after the rising clock, so the gated
  clock can carry a short pulse, but the cause was not traced further. Fix:
  phase_en, which the logic changes on the falling clock, gates the clock.
  With an enable of that timing from a bench source the same deck completed
  in 196,175 iterations (code 7714 against 7718).

Corners in the comparator's decision
  The clock source's 20 corners cost 11% of a whole conversion's iterations on
  the new generator (233,548 against 207,466). A triangle source with temporary
  breakpoints every 0.125 ns in the same window cost more (44,061 against
  40,335 over 20 us), because its control pulse's 10 ps edges restarted the
  steps at 1 ps. The longest step between the strobe and a 50 mV split of the
  StrongARM's outputs, per decision at slow_cold, 0.043 FS, over 30 us, is
  tabled below.

  =======================================  ======  ===============  =======
  Run                                      Median  90th percentile  Largest
  =======================================  ======  ===============  =======
  Design as it stood, with the corners     125 ps  130 ps           133 ps
  Same, no corners (stops at 9.769 us)     439 ps  447 ps           480 ps
  New generator, no corners (completes)    294 ps  348 ps           424 ps
  Same, conversion cycles only             118 ps  300 ps           424 ps
  =======================================  ======  ===============  =======

  Most of the long steps came in the control's wait cycles, whose comparator
  inputs are a fraction of a millivolt, so the phases and the strobe now stop
  there. Without the corners, the stop screen of commit e5e8a70 ran its 24
  decks of 40 us with no stop, but mismatch sample 3 (tt, 0 FS) stopped at
  96.435 us, 1.7 ns after a falling clock, in the StrongARM's common-mode rise,
  with steps of 0.11 to 0.18 ns. Fix: sixteen corners, every 0.25 ns from 1.1
  to 4.85 ns after each falling edge, from the first strobe on.

A 50 ns ceiling
  Over the first 30 us at tt a 50 ns ceiling saved 2.6% of the iterations
  against 20 ns, and a screen of 24 decks of 40 us at the three corners ran
  with no stop. The channel-switch deck at slow_cold then stopped at
  89.214 us, 115 ns into phi2 of a one-slice cycle, when a step that followed
  one of 26.9 ns failed, after 326,424 iterations, about 10 a point against
  3.7. The node that ran away was not traced. Fix: a 20 ns ceiling, which
  stopped too (a 20 ns ceiling, below).

One RC unit for the decision delay
  The stop screen's deck at tt, 0.562 FS stopped at 27.774 us, 7.6 ns after a
  falling clock, after a step of 1.2 ns, while the single RC unit's node
  neared its inverter's threshold. Rerun by hand, the longest step from 2 to
  11 ns after each falling clock had a median of 1.37 ns and reached 2.10 ns.
  Two equal units of 32 kOhm completed that deck, but two screen decks at
  slow_cold (0.043 and 0.117 FS) stopped at 24.447 and 36.447 us, 13.8 ns
  after a falling clock, after steps of 1.4 ns at the second unit's crossing.
  Cause: a slow RC ramp lets the steps grow past the switching of the
  inverter that starts phi2's cascade, the pattern of the first clock
  generator's single RC delay. Fix: a long first unit (53 kOhm) into 0.3 pF
  and a short second unit (15 kOhm). At slow_cold the steps stay under 0.8 ns
  at the second unit's crossing and reach 3 ns at the first one, and the
  three decks that had stopped completed.

A rising edge after long steps
  The stop screen's deck at slow_cold, 0.479 FS on the decks of commit 800180f
  stopped at 30.767 us, on a rising clock edge reached after 20 ns steps, as a
  whole conversion at tt of the rst-gated clock had (above). The cause inside
  the step was not traced. Fix: a zero-volt source in series with the clock
  adds a breakpoint 0.3 ns before each rising edge, so the edge starts from
  steps of tens of ps. That deck then completed, and the tt, +0.7 FS
  conversion took 199,389 iterations, against 198,299 on the decks of commit
  ae8c66b without it.

A 20 ns ceiling
  With a 20 ns ceiling and the corners, the clean-clone CI run of commit
  9699adc completed 14 of its 15 conversions, but slow_cold, -0.7 FS stopped at
  80.553 us, 120 ns into phi2 of a one-slice cycle, after 314,766 iterations,
  again about twice the usual a point. The tt, +0.7 FS conversion took 217,133
  iterations there. Cause: the same long steps in phi2's settling as with
  50 ns; the node that runs away was not traced. Fix: the 5 ns ceiling of the
  design before this pass, everywhere, which also takes the place of the
  start-up guard.
