Design failures
===============

Each entry is a failure met while the first cut was designed, with its cause
and the fix now in the design. The second pass on the converter's run time and
stalls comes last. Its figures are from the schematic, from conversion decks
that ``signoff sim`` wrote and ngspice ran outside the sign-off, with the
changes named in each entry.

First integrator
----------------

Gain stuck at 47 dB
  The kit NMOS has an early voltage near 2 V even at L = 2 um, so plain
  folding sinks held the slice gain below 50 dB. The sinks are now cascoded,
  which gives 61 to 65 dB.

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
  about 6.6 s of CPU per microsecond of transient, more than the whole budget of
  a conversion deck.

Transient stalls at a slow clock edge
  The first replacement used one RC delay of about 11 ns with a single slow
  edge into an inverter. Conversion decks then stopped with 'timestep too
  small' at that inverter's threshold crossing, at a different cycle in each
  run. The delays are now six RC-loaded inverting units of about 2 ns each,
  whose edges are ten times steeper.

Converter benches
-----------------

Operating point of the whole converter
  With the supplies at their final value the operating point failed to
  converge and the transient never started. The converter benches now ramp
  every supply and reference from zero in 1 us, as on the board.

Co-simulated logic stepped back in time
  Icarus cannot step back when ngspice rejects a time step, and the run stopped
  with a time-reversal error at the first clock edge. The d_cosim instance is
  now declared irreversible, so the logic is only advanced on accepted time
  points.

Conversion deck CPU time and transient stalls
  At gear, reltol 1e-4 and a 5 ns ceiling, with the delay-line clock
  generator, a conversion took 27 CPU minutes. ngspice lowers trtol from 7 to
  1 for the whole circuit once an XSPICE device is present, which nearly
  triples the time points. The decks now set it back with xtrtol and run gear
  at reltol 1e-3 with a 20 ns ceiling, about 18 CPU minutes a conversion.
  Looser settings stalled with 'timestep too small' in most runs
  (trapezoidal, xtrtol 12 or 30), and so did six of ten runs once pin
  capacitance and rshunt were added. The current setting stalls in one run of
  fourteen so far (mismatch sample 1, at the input node, which stays on the
  pending list). Going back to reltol 1e-4 with trtol 1 took over 37 CPU
  minutes a deck on eight busy cores, too long for CI.

Second pass on the converter
----------------------------

One failed step ends the run
  Every 'timestep too small' seen in this pass has one signature. The step is
  cut by eight down to the minimum, and the last retry is reported at
  2.5e-20 s, with no cause or with a node (vinp) that has no event of its
  own at that instant. A deck that stopped 0.3 ns into a rising clock edge at
  10.1003 us stopped at the same instant, after the same 852 event backups,
  with itl4 raised from 10 to 100; itl4 turned out to have no effect in
  these decks at all (third pass, below), so that run showed nothing about
  an iteration limit. The same deck ran on when a bench source forced a
  breakpoint every 50 ps from that instant. In that deck one step that is
  too long fails, and no shorter retry from there converges. Stops came
  0.3 ns into clock edges and also 10 to 16 ns before one, in 12 of 23
  conversion and pd_release runs of the variants below, and in a deck
  without the logic co-simulation. There is no fix in the design yet.

Tighter tolerance
  gear at reltol 1e-4 took 75,602 Newton iterations for the first 20 us of
  the self-timed variant's conversion deck at tt, +0.7 FS, against 36,319 at
  reltol 1e-3. A whole CI run would take about twice as long, over the two
  hours that CI is given.

Co-simulation delay of 10 ps
  d_cosim cuts the time step back to a third of its output delay after an
  input change whenever the step that holds the change is longer than the
  delay. With 10 ps nearly every logic change forced such a cut. Three
  conversion decks of the self-timed variant below that stopped with 10 ps
  (tt at +0.7 FS at 100.1 us, and two more) completed with 1 ns, and two
  others still stopped. With the first cut's clock generator, 1 ns made the
  tt, 0 FS deck stop at 3.1 us, a deck that completes with 10 ps, so the
  decks keep 10 ps.

Self-timed clock phases
  A clock generator in which phi2 waits for the comparator's ready signal
  and each edge waits for the phase it must follow turned the 15 edge
  clusters of a cycle into one burst a clock edge. It gave 214 accepted time
  points a cycle against 206, because every gate of the chain still takes its
  own steps of about 25 ps. With the pin models and off-slice pulls below
  in the same decks, the Newton iterations of the first 20 us fell from
  41,012 to about 34,000. The generator was not kept, because its codes were
  wrong (next two entries).

Chop at the start of phi1
  With the logic clocked by the rise of phi1e, chop flipped while int2 and
  the summer loaded v1 and the first OTA's input error was 13 to 40 mV. The
  chopper then swaps unequal gate charges between the summing nodes, and v1
  lost about 5% of its value at every rising clock. Codes at +0.7 FS were
  7750 and 7752 at tt against 7718. With chop held low in the same deck, v1
  kept its value within 0.5 mV across those edges. Fix: none in the design
  yet. chop must change while the first OTA is settled.

Delay cell in the phase path
  A delay cell between each early phase and its late phase (0.63 ns of lead
  at tt instead of 0.19 ns) did not mend the codes: 7044 at tt and 7784 at
  fast_hot, +0.7 FS, with chop still flipping at the start of phi1. The
  cause of the larger error at tt was not traced.

Off-slice pulls
  Static choppers for slices 1 to 3 and pulls of their tail and cascode
  sources to the rails put the off cascodes at zero gate drive with the full
  output voltage across them. Their leakage took the one-slice gain to
  58.3 dB at tt, 85 C, against 61.7 dB (ota1_loop). Pulling the cascode
  sources to vbn and vbcn instead gave 61.7 dB at tt and 61.1 dB at
  fast_hot, 85 C. Not in the design yet, because its conversion runs did
  not complete.

Reference behind 50 Ohm
  5 pF of on-chip reference decoupling behind the bench's 50 Ohm source
  recovers from each DAC charge with a 250 ns time constant, and gave code
  7908 at tt, +0.7 FS. With the reference as a 1 Ohm buffer and 100 nF on
  the board behind a package of 0.3 Ohm and 1.5 nH and a 1 pF pad, the first
  cut's clock generator gave 7716 at tt, 7738 at fast_hot at +0.7 FS, and 74
  at slow_cold, 0 FS. That last miss was not traced, and the pin models are
  not in the decks yet.

Third pass on the converter
---------------------------

Profiles in this pass are ngspice runs by hand of decks that `signoff sim`
wrote, on the schematic, counting Newton iterations (ngspice's rusage),
since the CPU seconds of one deck moved by 40% with the machine's load. The
"replayed" decks drive ctl_rst, ctl_chop and ctl_sl_en from PWL sources with
the logic's edges instead of the co-simulated logic, and start the
conversion at cycle 4.

The iteration limit is not in effect
  itl4 at 5, 20 and 50 gave the same 41,009 Newton iterations, 8,226 time
  points and 2,176 rejected points for the first 20 us of the +0.7 FS
  conversion deck at tt. No Newton attempt in these decks ends on itl4.

The solution turns to NaN
  The compressed clock generator below stopped at tt, +0.7 FS, at 42.1003
  us, 0.3 ns into a rising clock edge. Rerun with ngspice's debug output,
  every retry of that step reported node vinp as NaN. vinp is the first node
  that the convergence test checks, and the whole solution is NaN: one step
  leaves a NaN iterate, and each shorter retry starts from it, because
  ngspice evaluates OSDI devices (the kit's PSP 103 and R3 models) at the
  last iterate, without the prediction and limiting of its built-in models,
  and PSP 103 has no limiting of its own. Since a runaway solution names
  vinp first, the "trouble with node vinp" of the mismatch run need not
  point at the input pins. One kit NMOS and an rppd resistor stayed finite
  at DC with 1e4 V of either sign and 1e5 V positive on drain, gate or bulk,
  so the NaN comes from a Newton step that runs away further than that, not
  from one bias point. Fix: none yet; the step that runs away has not been
  located.

Where the iterations go
  One conversion cycle at tt (cycle 20, +0.7 FS, replayed deck, iterations
  logged at every accepted point) took 1,338 Newton iterations: 483 in the
  12 ns after the rising clock, 711 in the 15 ns after the falling clock,
  and 144 in the rest of the cycle. At the edges an attempt takes 4 to 7
  iterations against 2 to 3 in quiet stretches, and by estimate about 45% of
  all iterations go to attempts that are rejected. With slices 1 to 3 off
  from cycle 6 the same 20 us took 39,082 iterations against 38,815 with all
  four on, so the one-slice half costs no more.

The co-simulation costs little
  Run side by side, the same 20 us took 95 s with Icarus, 93 s with the
  logic compiled by Verilator (vlnggen) and 91 s with the control lines
  replayed and no logic at all. An earlier pair of runs at different load
  showed 131 s against 100 s. The decks keep Icarus.

Ideal clock phases
  With the clock generator replaced by ideal pulse sources at the same edge
  times, the first 20 us of the replayed deck took 27,559 iterations against
  38,815, 29% fewer. With the ideal edges moved next to the clock edges
  (phi2 falling 0.75 ns and phi1 rising 1.25 ns after the rising clock
  crosses mid-supply, the strobe 1 ns and phi2 3.5 ns after the falling
  clock) and chop moved to the falling clock, 21,207; with phi2 falling 4.1
  ns after the rising clock, phi1 rising 0.4 ns later and chop unchanged,
  22,345. Ideal sources put a breakpoint at each edge, which on-chip edges
  do not have, so these are bounds, not designs.

Compressed clock generator
  A generator whose phase families wait for each other's driven lines
  through a delay gate, with one delay of two RC units for the comparator
  before phi2 and for the first OTA to settle a chop edge before phi2 opens
  (phi2 moves about 5 ns after each clock edge at tt), and the strobe after
  phi1 falls. clockgen_phases gave gaps of 0.39 to 0.78 ns, early-phase
  leads of 0.39 to 0.66 ns and 2.9 to 5.8 ns from strobe to phi2 over the
  three corners. The first 20 us at tt took 39,342 iterations against 41,009
  and 190 time points a cycle against 206, because each of its four edge
  bursts still costs 230 to 320 iterations. Its conversions gave the ideal
  code at slow_cold and fast_hot at 0 and +-0.7 FS (-7720 at fast_hot, -0.7
  FS) and at tt at 0 FS, but the tt, +0.7 FS run, which is also the first
  code of the -0.7 FS deck, stopped at 42.1003 us (above). Not kept, because
  dc_code_typical would be lost with it.

Where the stops fall
  Saving every node up to a stop leaves the run unchanged, so the state
  before a stop can be read. The first cut's sweep run at slow_cold, -0.47
  FS stopped at 1.7834 us, 350.0 ns into the cycle: the RC node of the sixth
  delay unit was crossing its inverter's threshold (s2 at 0.66 V of 1.08 V)
  while the steps were 0.45 to 0.84 ns long, so the next step had to hold
  the rest of s2's fall and the whole rise of phi2 (phase drivers, switches,
  DAC drive, the comparator's reset). Six of the seven stops of the first
  cut seen in this pass's CI run and sweep fall 344 to 351 ns into the
  cycle, at that edge. The seventh (tt, -0.13 FS, 3.1013 us, 334.7 ns) fell
  while the StrongARM regenerated (its outputs at 0.70 and 0.47 V, set_b
  switching) with steps of 16 to 86 ps. The stops of the two clock-generator
  variants fell 0.3 ns into a rising clock edge, where the step after the
  first breakpoint of the clock's 1 ns ramp holds the switching of the input
  buffer. In all but the StrongARM case a fast chain of edges starts from a
  slow ramp inside one long step. Fix: none yet.

Reset and DAC drive a delay gate after phi2
  To split the burst at the rise of phi2, a delay gate (dlygate4sd3, about
  0.4 ns) was put between phi2 and both the comparator's armed latch and the
  DAC drive. In the decks of a whole CI run, stopped after 10 minutes, six
  independent runs had already stopped within their first 43 us: at the rise
  of phi2 (341 to 344 ns into the cycle) in four, 6.25 ns after the rising
  clock at slow_cold, and at the falling clock. The first cut stops three
  times in a whole CI run. Not kept. The likely cause is the delay gate's
  slow inner stage, one more fast edge started from a slow ramp.

Fourth pass on the converter
----------------------------

Stops in this pass were counted with a screen: the conversion deck that
`signoff sim` writes at tt, with the corner lines of slow_cold (and of
fast_hot where named), cut to 40 us (about 42 converting cycles after the
start-up), with one block swapped, at seven positive DC inputs a corner. A
negative input converts +\|vin\| first, so positive inputs cover the first
40 us of both. ngspice ran the decks by hand, eight side by side, on the
schematic. A stop is deterministic for a given deck, so the screen's count
is a rate over inputs, not a repeat.

The first cut stops at one edge in a few hundred
  The first cut's screen (inputs 0.9, 0.47, 0.13, 0.07, 0.31, 0.66 and 0.21
  FS at tt and slow_cold) stopped in 4 of 14 decks within 40 us: at the
  rise of phi2 (slow_cold 0.47 at 1.78 us, 0.13 at 17.78 us) and just after
  the strobe (tt 0.13 at 3.10 us, 334.7 ns into the cycle; slow_cold 0.21
  at 37.77 us). The three stops of a CI run are the few of its decks that
  happen to meet one; a conversion deck meets about one in a few hundred
  cycles.

The armed latch was not the cause
  The comparator's armed latch (two NOR gates that flip as phi2 rises) was
  replaced by a gate with no memory, strobe_b = NAND(clkc, NOT phi2, pd),
  which opens one window a cycle because the clock generator drops clkc at
  the rising clock a unit before phi2. The screen stopped in 5 of 14 decks,
  against 4 for the first cut, all at the rise of phi2 and after the strobe.
  The gate stays: it has eight transistors fewer and no state, and the
  comparator bench orders clkc before phi2 as the generator does.

Three delay units
  The clock generator's six RC units were cut to three (one for the early
  phases' lead, three for the decision and the non-overlap), which gave
  37,506 Newton iterations for the first 20 us at tt, +0.7 FS, against
  40,063 with six, but the screen stopped in 7 of 14 decks: six at the rise
  of phi2, one 2.7 ns after the rising clock as the first unit switched.

Nodes moved volts in one Newton iteration
  The saved state before a stop of the three-unit generator (tt, 0.13 FS,
  9.1056 us) shows steps of 0.58 to 0.61 ns while the third unit's RC node
  crossed its inverter's threshold, and the last accepted step leaving that
  inverter and the next one both mid-swing. In such a step a gate output
  that holds a few fF is moved by I*h/C, about 100 uA * 0.5 ns / 3 fF, many
  volts past its rail in one Newton iteration, since the kit's OSDI models
  have no limiting, and one such runaway leaves the NaN solution of the
  third pass. Loading the inverter outputs of the delay units with 0.1 pF
  each cut the screen's stops to 2 of 14, both at the gates that the last
  unit drives; loading those four gate outputs with 0.1 pF as well cut them
  to 1 of 14 (tt, 0.21 FS, at 22.43 us, just after the strobe, with phi1e
  falling during the StrongARM's regeneration). Fix: 0.1 pF on every node
  of the generator that a delayed edge switches, and the strobe moved after
  phi1e falls. That generator stopped in 2 of 21 decks of a new screen
  (inputs 0.05, 0.17, 0.38, 0.52, 0.74, 0.83 and 0.6 FS at tt, slow_cold
  and fast_hot), both at slow_cold during the start-up (0.69 us, in the
  supply ramp, and 1.38 us, in a 20 ns step while the slices' bias was still
  settling), neither at a clock edge.

Load on the StrongARM outputs
  10 fF on each StrongARM output, to slow its regeneration to about 0.1 ns
  and keep it inside a few solver steps, stopped the comparator from
  deciding at slow_cold and fast_hot in the comparator bench (d stayed low
  for every input of the trip search). Not kept.

Stops that remain
  With the three-unit generator and its loads, and the comparator without
  its armed latch but before the latch load below (commit 2989102), the DC
  sweep (`make sweep`, schematic) completed 13 of its 14 runs, within
  0.082 %FS and with no latch flip; the tt, -0.47 FS run stopped at
  152.435 us, 334.9 ns into the cycle, during the StrongARM's regeneration
  after the strobe, in its second code. The first cut's sweep stopped in 4 of
  14. The regeneration is fast by design (about 30 ps on nodes of a few fF),
  so a step of 50 to 90 ps near its balance point can still run away.

The SR latch settled in its other state at fast_hot
  The whole CI run of this generator and comparator (clean clone, commit
  2989102) completed all 15 conversion decks with no stop, but at fast_hot the comparator's SR latch changed
  state at the rising clock, in the first time step after the clock's
  breakpoint (260 to 300 ps long), while both of its inputs were high: once
  in the 0 FS deck (code -154, 1.40 %FS) and 15 times, in both directions, in
  the second code of the -0.7 FS deck (4.57 %FS). The first cut's CI decks
  show no such change. The same run's pd_release at tt stopped at
  115.102 us, 335.3 ns into the cycle, just after the strobe; the run was
  stopped before pd_release at slow_cold and fast_hot had finished. A latch
  whose nodes hold a few fF has, in a step much longer than C over its
  gates' transconductance, more than one solution of the step's equations,
  and the Newton iterations can end on the other one.
  Fix: 0.1 pF on each latch node (C/h above the gates' transconductance up
  to steps of about 0.3 ns; decisions at +-0.2 mV in 2.4, 5.0 and 1.5 ns at
  tt, slow_cold and fast_hot against windows of 7.6, 11.7 and 5.2 ns), and
  0.1 pF on clkc_n, a node of the generator that phi1e's delayed edge
  switches and that the first version of the loads left out.

With the latch load
  The CI run of commit a1af7ec (clean clone) completed all nine conversion
  decks at the three corners with no latch flip, within 0.018 %FS, and five
  of six mismatch samples. Mismatch sample 6 stopped at 1.014 us, in the
  start-up, in a step of 16 ns just after the supplies' ramp ended, while
  the slices' bias was still settling (saved state); pd_release at slow_cold
  stopped at 7.103 us, 336.4 ns into the cycle (not examined). The DC sweep
  of that commit completed 11 of 14 runs, within 0.063 %FS and with no latch
  flip, and stopped in 3: tt at -0.47 FS (138.436 us), tt at +0.31 FS
  (73.102 us) and slow_cold at +0.31 FS (91.105 us), all 2 to 5 ns after a
  falling clock, where the StrongARM regenerates. The strobe now waits for
  phi1e and comes 1.2 to 3.5 ns after the clock edge, where the solver's
  steps are longer than at the first cut's strobe (0.4 to 0.6 ns after the
  edge), and more of the stops fall there. Not run yet: latch devices of
  0.3 um instead of 0.13 um in the StrongARM, which give decisions at
  +-0.2 mV in 1.4, 2.4 and 1.1 ns at tt, slow_cold and fast_hot in the
  comparator bench (without the latch load) and a regeneration time
  constant about twice as long against the same step.

Fifth pass on the converter
---------------------------

Stops in this pass were counted with the stop screen (``make screen``, the
stop screen document): 40 us of conversion at eight non-round inputs at the
three corners, and the pd_release decks and mismatch samples whole.

The first cut stops in one deck of ten
  The screen of the design before this pass (commit 070b6dd, the design of
  6864294 with the screen's deck option) stopped in 3 of 34 runs: fast_hot at
  0.681 FS at 31.102 us, mismatch sample 6 at 1.014 us and pd_release at
  slow_cold at 7.103 us. The last two are the stops of the CI run, so they
  repeat exactly, as a deterministic stop must.

StrongARM loads instead of long latch devices
  10 fF and 20 fF of MIM on each StrongARM output with minimum-length latch
  devices gave regeneration time constants of 130, 521 and 69 ps and 208, 808
  and 104 ps at tt, slow_cold and fast_hot (comparator and summer alone,
  0.27 mV at the input). At slow_cold the latch sits in weak inversion near
  half the supply, so a load spreads the time constant over 7.5 times across
  the corners and the decision at slow_cold takes 8.6 ns with 20 fF. Longer
  devices compress the spread: L = 0.6 um, kept, gives 156, 269 and 130 ps in
  comparator_decide and decides 0.2 mV in 3.6, 6.1 and 2.7 ns against windows
  of 8.7, 13.9 and 5.9 ns.

Strobe chain too short
  With the strobe from three inverters and a buffer off the clock, clkc left
  10% 0.11 to 0.22 ns before phi1e and phi1e_b had finished their edges, so
  the summer was still sampling. Seven inverters gave -0.003 to +0.059 ns.
  The chain has eleven, for +0.12 to +0.34 ns over the corners.

Summer still sampling during the strobe
  In the comparator bench with the summer's switches open after the strobe,
  a +2.3 mV preset at slow_cold decided 0. The strobe's kick on the floating
  top plates became about 3 mV differential within 0.2 ns while the bottom
  plates were still driven. Fix: the summer samples on phi1e, which falls
  with the clock in one gate, before the strobe.

Exact tie without an imbalance
  With a symmetric summer and input pair the tie at u = 0 decided 1 at all
  three corners after a low preset, so leftover asymmetry settled it. Fix:
  the summer's top-plate reset switch on the plus side is 0.2 um wider, which
  leaves sump 1.4 to 2.2 mV below sumn when phi2 falls, and the tie decides 0
  after either preset.

Off slices with their fold nodes at ground
  With the off slices' folding nodes pulled to ground through one closed
  chopper pair, the off NMOS cascodes had no gate drive and the full output
  across them. The one-slice gain fell to 53.8 dB at fast_hot, 85 C. Pulling
  the folding nodes to vbn instead kept the gain, but the sinks then leaked
  100 to 130 nA per off slice out of vbn at ff, 85 C, against its 1.2 uA
  diode. Fix: the off slices' chopper gates are both held low, casn1 and
  casn2 go to the supply and every other internal node to ground.

Narrow pass on the load gate
  A 0.5 um pass between vctrl and a slice's load gate sits in the common-mode
  loop and cut its margin to 62.1 deg at slow_cold, -20 C. It is 2 um.

Operating point of ota1_loop with the bias block
  With vcmi and ib1 from the bias block, 16 of 33 operating points of the
  frozen phases needed ngspice's transient fallback, as before. The int2 and
  summer sampling capacitors of the bench float in phi2. 1 GOhm paths on
  their plates and a nodeset of v1 at vcm removed every fallback.

A stop in the StrongARM's evaluation at slow_cold
  The DC sweep of the mended design (commit 9025b3d) stopped at slow_cold,
  -0.13 FS, at 118.436 us, 2.96 ns after a falling clock and 1.3 ns after the
  strobe. Rerun with the nodes of the top level, the comparator and the
  clock generator saved: the accepted steps grew 0.12, 0.11, 0.18, 0.21 and
  0.40 ns while the StrongARM's outputs rose together to 0.47 and 0.49 V
  (23 mV apart, the start of its regeneration, time constant about 270 ps at
  slow_cold) and the first RC unit's inverter began its edge, and the next
  step failed. Over the same deck the longest step between the strobe and a
  50 mV split of the outputs is 0.18 ns in the median cycle and 0.4 to
  0.57 ns in the cycles whose input is 1 to 1.5 mV, where the common-mode
  rise lasts longest. It is the pattern of the review's R18 inside the
  StrongARM itself: its outputs rise together for 0.7 to 2 ns at
  slow_cold before the latch's NMOS pair conducts, and that rise lets the
  step grow. On the decks of commit a4bf9c7 (0.1 ns clock edges) the same
  deck ran on to 125 us with no stop, which shows only that the stop moved.
  Over the first 12 us at +0.681 FS, with the comparator's nodes
  saved, every cycle's decision took a step of 1.2 to 1.4 times the local
  regeneration time constant (the largest growth of the outputs' split in one
  step, median over the cycles: e^1.37 at slow_cold, e^1.19 at tt, e^1.17 at
  fast_hot), so every cycle came close to a step that the solver cannot hold.
  The fast strobe edge does not help: after it the step doubles at each
  point, and the latch nodes hold a few fF, so their charge stays below
  ngspice's charge tolerance (1e-14 C) and the truncation error check barely
  sees them. A charge
  tolerance of 1e-16 C held the steps but doubled the Newton iterations. Fix:
  the clock source holds a corner every 0.25 ns from 0.35 to 5.1 ns after each
  falling edge, so the steps stay under about 0.13 ns while the comparator
  decides. The same median growth fell to e^0.50, e^0.71 and e^0.75, for 15%,
  8% and 6% more Newton iterations over those 12 us. At slow_cold a decision
  on 0.2 mV ends about 7 ns after the falling edge (comparator_decide), after
  the window, and is not covered.

A stop at the clock pin at fast_hot
  The project's CI run of commit b619d78 stopped at fast_hot, -0.7 FS, at
  126.100 us, 0.33 ns into a rising clock. Rerun with nodes saved, the stop
  came at the same point. The clock's 0.5 ns edge (50 Ohm, 1 pF) followed
  twenty 5 ns steps, and the steps after its first breakpoint were 0.074,
  0.149 and 0.105 ns, where the other cycles of the deck take 0.007 to 0.024
  ns and then 2 to 13 ps steps through the input inverter's edge. The next
  step had to hold the rest of the edge of the clock's first inverter (ckb
  had left the supply and stood at 1.05 V). Fix: the decks drive the clock with
  0.1 ns edges. The pin's edge is then set by 50 Ohm and 1 pF, and both ends
  of the source's edge are breakpoints around the inverter's switching. Over
  12 us at fast_hot the longest step in which the first inverter's output
  moves by more than 10% of the supply fell from 0.126 to 0.038 ns, and the
  Newton iterations by 4% (2% at slow_cold).

A second clock edge from the repeating clock source at slow_cold
  The DC sweep of commit 3a8e3ef ran all 14 decks to their end, but the deck
  at slow_cold, +0.31 FS printed "XSPICE time is behind vtime" and "Error:
  time reversal (8.2766794e-05->8.276679137e-05) in Icarus Shim VPI!" at
  82.767 us, and its code was 3448 against 3418 (signoff reported the deck's
  rows as not measured). Rerun by hand with the clock's nodes saved, the run
  printed the same lines at the same time. The time point that ngspice
  accepted at 82.766708 us, where the rising clock edge starts, had the clock
  source at 1.08 V instead of 0. The pin rose to 0.88 V in that 245 ps step,
  fell back to 0.53 V, below the logic's threshold of 0.54 V, and rose again
  with the real edge, so the logic saw two rising edges 76 ps apart and chop
  changed twice. The error lines came 86 ps into the edge, while the logic
  answered the second one. The cause is ngspice 45's repeating PWL source:
  at a time whose remainder over the period rounds 1.3e-21 s above the
  period, its search finds no segment and the source keeps the value of the
  source loaded before it. At this period only 82.766708 us (cycle 124) does
  so within 330 periods, so every converter deck holds that point in its
  first conversion. A small deck with the clock source alone gave 0 V there,
  and 1.08 V with a 1.08 V source beside it, at that time point only. In a
  rerun of the sweep deck that ended at 82.7675 us the pin fell only to
  0.546 V, so the edge came early but once. Fix: the decks build the clock
  from PULSE sources, its corners from five zero-volt PULSE sources in
  series. The small deck with them gives the same 20 corners a cycle and no
  wrong value over 330 periods. On these decks (commit 0530d08, through
  `signoff sim`) the slow_cold, +0.31 FS deck gave 3418 against 3418 with no
  error line and no latch flip, and the tt deck 3416 as before. The whole
  DC sweep on these decks ran its 14 decks to their end with no error line
  and no latch flip, within 0.045 %FS.
