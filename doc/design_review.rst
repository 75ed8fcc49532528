Design review findings
======================

The plan was read by reviewers who had no part in it, with only the
requirements and the plan in hand. They worked concrete cases through it by
hand and with ideal-loop difference equations and reported the faults they
could show. A second reading of the plan and the specification added cases
C1 to C4. A review of the first cut (its netlists, benches, scripts and RTL,
a profile of the conversion deck and a whole CI run) added R9 to R17, and a
review of the stop repairs (decks rerun up to their stops, the waveforms of a
whole conversion) added R18 to R20, and a review of their cost (a profile of
the conversion deck and four conversions by hand) added R21, with R21a to R21e
from a reading of its fix. The table keeps each finding, the fix in the design and the run or test that
covers it. Where a finding is still open, the fix column says so and names
what was tried.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - int2 samples v1 in phi1, so accumulators that mirror the analog chain
       give N = 10878 against the 11026 of the ideal code, an error of 104
       codes (0.94% FS) at +0.7 FS.
     - high
     - Recurrences D1 += d, D2 += D1 + d and dout = D2 + D1 + d at the edge
       that ends cycle 149, so decision c weighs 150 - c and N = 11026.
     - ``model/ideal_loop.py`` and its tests (148 ones give 11026, lone
       decisions in cycles 2 and 149 weigh 148 and 1); the conversion bench
       at -0.7, 0 and +0.7 FS (dc_code, dc_code_typical); the pd_release
       bench converts +0.7 FS.
   * - R2
     - At slow_cold VTN + \|VTP\| exceeds the supply, so a transmission gate at
       0.6 V in the OTA loop conducts through a PMOS at threshold and costs up
       to 34 degrees of phase margin.
     - high
     - PMOS-input slices and ota2 with summing nodes at vcmi = 0.3 V, NMOS
       switches at vcmi, the output chopper at the folding nodes, wide
       mid-rail transmission gates sized at slow_cold.
     - ota1_loop with the chopper switches in the loop at every corner; the
       conversion bench at slow_cold; the reset residue printed by the
       conversion bench (v1_residue_mv).
   * - R3
     - A power-down pulse shorter than a clock period kills the bias while
       the counter runs on, and a wrong code is flagged valid.
     - high
     - pd sets both synchroniser flip-flops asynchronously, clears valid and
       the accumulators and holds cycle 0; release is synchronous.
     - Logic bench (logic_bench row): a 0.3 us pulse 0.1 us after an edge
       in cycle 10 must abort the conversion, give no valid strobe, and
       bring the next code exactly 168 edges after the first edge past it.
   * - R4
     - A conversion deck at 1 ns maximum step takes about 40 minutes of CPU,
       far over the CI budget.
     - medium
     - Every conversion deck sets its maximum step (5 ns) and reltol; faults
       aim at short benches.
     - CPU time of one conversion deck at tt in the README's run table.
   * - R5
     - int2 is not chopped, and 5 uA input devices of 1 um^2 give a 3 sigma
       offset near 17.6 mV, worth 0.71 mV at the input.
     - medium
     - ota2's input pair and loads sized for a 3 sigma offset of 5 mV or
       less.
     - dc_code_mismatch (six samples at tt, 0 FS).
   * - R6
     - ngspice's input-referred noise of a clocked circuit has no usable gain,
       and dividing v1's noise by a1 counts the OTA noise 19.5 times.
     - medium
     - Noise is the differential voltage across Cs1 in each phase's frozen
       configuration, weighted by the squared CoI weights and divided by N^2.
     - noise bench (input_noise); test of the method on phi1 alone against
       2kT/Cs1.
   * - R7
     - At 0 FS the ideal loop returns to an exact comparator tie, which
       ngspice settles by round-off.
     - medium
     - About 1 to 2 mV of built-in imbalance, and one latched bit for both
       the DAC and the logic. The imbalance is the channel charge of a wider
       top-plate reset switch on the summer's plus side, which nothing
       cancels, since the top plates float until the next phi2 and the
       strobe's kick is common mode.
     - conversion bench at 0 FS at every corner; comparator_decide decides
       an exact tie after a preset of either sign (0 both times at tt,
       slow_cold and fast_hot). The passive summer divides its sum by about
       15 before the comparator, so the imbalance is 20 to 35 mV in input
       terms; a comparator offset only shifts v2 by a ninth of it.
   * - R8
     - The ideal loop stays within 0.2% FS only up to 0.953 FS.
     - low
     - Usable range stated as +-0.9 FS (+-0.45 V) in the README.
     - ``model/ideal_loop.py`` prints the codes at +-0.9 FS.
   * - R9
     - Every 'timestep too small' of the first cut lands near one of the
       comparator's events, at the rise of phi2 or at the falling clock, and
       a full conversion with a looser solver setting flips the comparator's
       SR latch after its decision.
     - high
     - In part, with R18. The comparator's SR latch keeps 0.1 pF on each node,
       without which a long step after the rising clock settled it in its
       other state at fast_hot, and takes set and reset from the difference
       of the StrongARM's outputs. The one stop examined with ngspice's
       debug output was a Newton attempt that ran away and left the whole
       solution NaN (Design failures, third pass).
     - Every converter run of CI completes; the stop screen (stop screen
       document) and ``make sweep`` (DC input sweep document); the
       conversion bench prints latch_flips, the changes of the latched bit
       outside strobe-to-reset, which is 0 in every conversion.
   * - R10
     - One conversion deck costs 885 to 1070 CPU s against 3 minutes
       planned, and CI takes about an hour on 8 cores.
     - high
     - Open, and worse. The stop repairs cost 31% more Newton iterations
       and 47% more CPU for the first 20 us at tt, +0.681 FS (50,359
       against 38,484 iterations, side by side): the 5 ns ceiling 12% of
       the iterations, the slower regeneration and the strobe chain the
       points after the clock edges, and 75 more PSP instances 18% of the
       cost of each iteration. Merging the edge clusters into one
       self-timed burst gave 214 time points a cycle against 206, and ideal
       clock phases cut the iterations by 29% (Design failures, third and
       fourth passes).
     - README run-time table; a whole CI run timed in a clean clone.
   * - R11
     - rst, chop and sl_en change 0.3 ns after the rising clock while phi2
       still holds Cs1 on the summing node.
     - medium
     - Not retimed, by measurement. v1 steps by at most 0.46 mV (cycle 76,
       0 FS) when Cs1 is released at cycles 2, 40, 41, 75 and 76 at 0 and
       +0.7 FS, 0.08 codes at that cycle's weight, and the chop-edge steps
       alternate in sign at 0 FS. Changing chop at the start of phi1 lost
       about 5% of v1 a cycle (Design failures, chop at the start of phi1).
     - dc_code at every corner; the steps above, from conversion decks at
       tt cut at 65 us with v1 saved.
   * - R12
     - Opening a slice's sources kicks ib1 and vbn, and v1's common mode
       falls to 0.375 V when three slices switch off.
     - medium
     - Fixed. The slices switch their bias gates (a pass from the shared
       line and a pull to the rail) instead of their sources, and ib1 and
       vbn have 0.3 pF each. At cycle 76, 0 FS, tt, ib1 moves 2.4 mV
       against 46 mV, vbn 9.1 mV against 62 mV, v1's common mode stays
       above 0.573 V and the summing nodes' above 0.245 V.
     - dc_code and slicing_ratio at every corner; the cycle-76 window of a
       conversion at tt cut at 65 us with the bias lines saved.
   * - R13
     - Off slices leave about 14 nodes each to leakage while their
       choppers toggle.
     - medium
     - Fixed. The choppers of slices 1 to 3 get chop and chop_b both low
       while sl_en is low, casn1 and casn2 are pulled to the supply and
       every other internal node to ground. Each saved off-slice node is at
       its rail within 20 ns of turn-off and stays within -24 to +13 mV of it
       to 65 us. The one-slice gain stays above 54 dB because no off device
       has zero gate drive with the output across it.
     - ota1_loop (gain_one_db at 85 C); conversions at every corner.
   * - R14
     - ota1_loop, ota2_loop and noise take vcmi and the slice bias from
       ideal sources.
     - medium
     - Fixed. The three benches take vcmi, ib1 and ib2 from the bias block
       with pd low, carry the top-level wires on v1, v2 and vcmi, and
       ota1_loop runs both chop states. The behavioural sources that remain
       are operating-point aids behind 10 MOhm to 1 GOhm.
     - The loop and noise rows at every corner.
   * - R15
     - The input and reference pins see 1 kOhm or 50 Ohm and about 10 fF,
       without decoupling or package.
     - medium
     - Fixed. The converter decks give vinp and vinn 1.5 pF of pad, clk,
       rst_n and pd 1 pF, the clock a 50 Ohm driver with 0.1 ns edges, and
       vrefp, vrefn and vcm a 1 Ohm board buffer with 100 nF behind 0.3 Ohm
       and 1.5 nH of package and a 1 pF pad. On chip each has 9.6 pF of
       MIM behind 16 Ohm of rppd, which damps the package ring. The
       reference droops by up to 6.2 mV after a DAC edge and is within
       0.12 mV of 0.5 V at the end of every phi2 (tt, +0.7 FS).
     - dc_code at every corner with these pins.
   * - R16
     - The strobe kicks the floating summer; the summer's phi1 switches open
       4 ns into the evaluation.
     - low
     - Fixed. The summer samples on phi1e, which falls with the clock in one
       gate, and the strobe follows 0.12 to 0.34 ns after phi1e has finished
       its edge. The input pair is symmetric and the imbalance sits in the
       summer's reset (R7).
     - comparator_decide's tie case at tt, slow_cold and fast_hot;
       clockgen_phases prints the freeze-to-strobe margin.
   * - R17
     - v1_residue is read while reset is still closed; ota1_loop can reuse a
       stale crossing; power_uw leaves out the logic; supply_ramp makes pd_b
       on the wrong supply; ``make sim`` runs seven conversions.
     - low
     - Partly. v1_residue is read in the phi1 half of cycle 2; ``make sim``
       runs with ``--samples 0``; ota1_loop clears its crossing and phase
       before each case, so a case without a crossing gives -180 deg and
       fails, and its operating point converges without the transient
       fallback; supply_ramp makes pd_b on vdd_dig and reports the worse of
       the supplies together and vdd_dig 20 us late. The logic's power from
       the routed flow is open.
     - Tests of the measurement code; supply_ramp with both supply orders.
   * - R18
     - Every remaining stop starts where a slowly moving node lets the
       solver's step grow and a fast event that it starts falls inside one
       long step: pd_release at slow_cold 183 ns after pd falls, mismatch
       sample 6 in a 16 ns step of the start-up, and the sweep's stops in
       the StrongARM's regeneration after a falling clock.
     - high
     - In part. The converter decks have a 5 ns step ceiling and drive the
       clock with 0.1 ns edges from 50 Ohm, so both ends of the source's
       edge are breakpoints around the switching of the clock's first
       inverter. The strobe is the inverted clock behind eleven unloaded
       inverters and a buffer, and phi1e and phi1e_b fall with the clock in
       one gate. The StrongARM's latch devices are 0.6 um long, for a
       regeneration time constant of 130 to 270 ps, and its SR latch is set
       and reset by the difference of its outputs, so it holds through their
       common-mode rise. 0.1 pF stays on the nodes that a delayed RC edge
       switches and on the SR latch. The stop screen went from 3 stops in 34
       runs to none in 34 (decks with 0.5 ns clock edges). Two stops of the
       same design are on record: the DC sweep at slow_cold, -0.13 FS,
       2.96 ns after a falling clock, inside the StrongARM's common-mode rise
       (steps grown to 0.4 ns), and the project's CI run of commit b619d78 at
       fast_hot, -0.7 FS, 0.33 ns into a rising clock, where a step on the
       clock's 0.5 ns ramp held the first inverter's edge (the 0.1 ns edges
       remove that start). Every decision took a step of 1.2 to 1.4 local
       regeneration time constants, since the latch nodes' charge is below
       ngspice's charge tolerance, and from commit 3a8e3ef to commit 820339d
       twenty corners of the clock source held the steps under 0.13 ns while
       the comparator decided. Removing them saved 11% of a conversion's
       Newton iterations, but mismatch sample 3 then stopped in the
       StrongARM's common-mode rise with steps of 0.11 to 0.18 ns, so sixteen
       corners, from 1.1 to 4.85 ns after each falling edge, hold the steps
       again, from the first strobe on. The phases and the strobe stop in
       power-down and in the control's wait. Open: a decision that ends after
       the corners (an input under about half a millivolt at slow_cold), and a
       comparator whose regeneration is safe without them.
     - The stop screen, before and after (stop screen document); CI and
       ``make sweep``.
   * - R19
     - About 40 conversion codes once the model bench and its fault run,
       over 400 CPU minutes, an hour on 8 cores.
     - high
     - Replaced by R21's budget. The clean-clone CI runs of the design
       before R21 took 104 to 158 minutes on 8 cores, with 18 converter
       decks of about 307,000 Newton iterations each.
     - The README's run-time table and the wall time of each clean-clone CI
       run.
   * - R20
     - The summing nodes pass below ground at the start of phi2 at
       slow_cold, +0.9 FS (-53 mV), as the first integrator slews.
     - low
     - None yet. The codes at +-0.9 FS are within 0.2% FS.
     - The overload record at 1.2 FS, which is not built yet.
   * - R21
     - CI cannot hold the runs that the rest of the specification adds: 18
       converter decks and 21 codes, 728 CPU minutes, 104 to 110 minutes on
       8 cores, with the drawn core, the model and the faults still to come.
     - high
     - The release rows share the conversion runs, so CI holds 15
       conversions. Every conversion run starts in power-down and stops 20 ns
       after its first valid code. The clock phases and the strobe stop in
       power-down and during the control's wait and start with cycle 0. The
       late phases fall two gates after the early ones, and two RC units that
       delay only the falling clock time phi2, so each clock edge gives two
       bursts of solver steps instead of three. The clock source keeps
       sixteen corners in the comparator's decision (R18) and adds one
       breakpoint 0.3 ns before each rising clock edge, and the ceiling stays
       5 ns, because 20 ns and 50 ns ceilings stopped whole conversions at
       slow_cold in phi2. Budget:
       at most 200,000 Newton iterations for the tt +0.7 FS conversion and
       3.2 million for one CI's conversions, and CI within 60 minutes on 8
       cores. The last is met (25 minutes in the clean-clone CI run of
       commit 7ff308e), the iteration budgets are not: 245,475 for the tt
       +0.7 FS conversion and 3,783,336 for the 15 conversions. Without the
       corners and with a 20 ns ceiling the tt conversion took 198,299, but
       such decks stopped in the comparator's decision and in phi2.
     - The rusage line of every converter run, the README's run-time table
       and the wall time of the clean-clone CI run.
   * - R21a
     - At 6 to 6.7 ms an iteration, 15 conversions of 200,000 iterations are
       300 to 333 CPU minutes, too long for a 2-core machine.
     - high
     - Budgets in Newton iterations, which are deterministic: 3.2 million for
       one CI's conversions keeps 8 cores within 60 minutes. A 2-core
       machine needs about 1.8 million, which is not met.
     - The README's run-time table.
   * - R21b
     - No code in CI starts from a used converter, so a reset that leaves
       part of v1 passes every row.
     - high
     - The reset bench: int1 and int2 with the clock generator and the bias,
       v1 and v2 charged to the ideal loop's swing at 0.9 FS with slices 1 to
       3 off, then the two reset cycles as the logic drives them. Rows of the
       project's own: v1 and v2 within 1 mV 200 ns into cycle 2. The
       channel-switch case (``make channel``) converts two codes in series
       outside CI.
     - reset at every corner.
   * - R21c
     - The model's block runs tie each conversion to their own failures.
     - medium
     - Not built yet (the model).
     - The model's bench, when built.
   * - R21d
     - A longer ceiling removes R18's start-up guard.
     - medium
     - The 5 ns ceiling holds through every run. A triangle source that set
       a breakpoint every 5 ns through the start-up under a 20 ns ceiling
       worked, but the 20 ns ceiling stopped a conversion in phi2 and is not
       kept.
     - The stop screen of the power-down-start decks, with the release at
       every corner and the six mismatch samples whole: 31 of 31 runs
       completed with no latch flip on the decks of commit 81d31da.
   * - R21e
     - A late first code gives no figure, since the release deck ended 171
       cycles after the release.
     - low
     - The run stops 20 ns after the first valid code, with 121 us after the
       release as its hard end, so a code between 120 and 121 us is measured
       and fails its row.
     - conversion at every corner.
   * - R22
     - The drawn core moves every DC code up by 8 to 16 codes, and the
       model has no term for it.
     - medium
     - None yet. The 0.2% FS row holds, the model's agreement row is missed.
     - conversion at every corner.
   * - C1
     - The PMOS load sources of each slice sit outside the folding-node
       chopper, so their mismatch and flicker noise reach the code unchopped.
     - high
     - A second chopper in each slice at the sources of the PMOS cascodes.
     - ota1_loop with both choppers in the loop; noise bench.
   * - C2
     - With a slice offset, gm*Vos flows in the output-side reset switches
       and leaves about 19 mV on v1 at every reset release, worth 0.76 mV at
       the input.
     - high
     - Output-side reset sized for the offset current, with a switch between
       v1p and v1n.
     - ota1_loop prints reset_residue_uv, v1 in reset with 1.25 mV of offset
       inserted, at every corner (426 uV at slow_cold, -20 C). It gates
       nothing, because the sign-off goals see only the figures of
       specification rows.
   * - C3
     - No transistor run holds a second conversion, so charge left on the
       integrators and the slices' turn-on between codes are never tested.
     - medium
     - The channel-switch deck converts +0.7 FS, switches the input while
       ch_next is high and converts -0.7 FS (``make channel``, outside CI),
       and the reset bench clears both integrators from their 0.9 FS swing
       (R21b).
     - ``make channel`` at tt and slow_cold on the decks of commit 81d31da
       (7714 and -7716 at tt, 7718 and -7718 at slow_cold, no latch flip);
       reset at every corner.
   * - C4
     - The first OTA's phase margin was measured in phi2 only, although the
       feedback factor is higher and the load lower in phi1.
     - medium
     - ota1_loop measures both phases and reports the lower margin.
     - ota1_loop.
