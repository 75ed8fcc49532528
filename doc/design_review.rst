Design review findings
======================

The plan was read by reviewers who had no part in it, with only the
requirements and the plan in hand. They worked concrete cases through it by
hand and with ideal-loop difference equations and reported the faults they
could show. A second reading of the plan and the specification added cases
C1 to C4. A review of the first cut (its netlists, benches, scripts and RTL,
a profile of the conversion deck and a whole CI run) added R9 to R17. The
table keeps each finding, the fix in the design and the run or test that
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
     - About 1 mV of built-in imbalance in the comparator's input pair, and
       one latched bit for both the DAC and the logic.
     - conversion bench at 0 FS at every corner. The passive summer divides
       its sum by about 17.6 before the comparator, so the 1 mV imbalance is
       19 to 38 mV in input terms; a comparator offset only shifts v2 by a
       ninth of it.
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
     - In part. The one stop examined with ngspice's debug output is one
       time step whose Newton iterations ran away and left the whole
       solution NaN, from which no shorter retry recovers, because ngspice
       evaluates the kit's OSDI models at the last iterate without limiting
       (Design failures, second and third passes). The states saved before
       the stops show a gate output that holds a few fF switching inside a
       step of 0.3 to 0.6 ns, long after the last clock edge. The
       clock generator now has three delay units and 0.1 pF on every node
       that a delayed edge switches, the comparator's strobe gate has no
       latch, and its SR latch has 0.1 pF on each node, without which the
       latch settled in its other state inside a long step at fast_hot.
       Stop screens of 40 us decks, before the latch load, stopped in 1 of
       14 and 2 of 21 against 4 of 14 for the first cut, the DC sweep in 3 of 14 against 4 of 14,
       and the CI run of commit a1af7ec completed every conversion deck
       (dc_code and slicing_ratio met) while mismatch sample 6 and
       pd_release at slow_cold stopped (Design failures, fourth pass). The
       stops examined that remain fall in the StrongARM's regeneration after
       the strobe and in long start-up steps.
     - Every conversion and pd_release run of CI completes (see the
       README's results for the last CI run); the conversion bench prints
       latch_flips, the changes of the latched bit outside strobe-to-reset;
       ``make sweep`` converts seven DC inputs at tt and slow_cold into the
       DC input sweep document.
   * - R10
     - One conversion deck costs 885 to 1070 CPU s against 3 minutes
       planned, and CI takes about an hour on 8 cores.
     - high
     - Open. The three-unit generator took 6% fewer Newton iterations than
       the first cut's six units, but the 0.1 pF loads that the stops need
       spread each edge over about 1 ns and gave back most of it: 39,165
       iterations for the first 20 us at tt, +0.7 FS, against 41,009 for
       the first cut. Merging the edge clusters into one self-timed burst a
       clock edge gave 214 time points a cycle against 206, and ideal clock
       phases cut the iterations by 29% (Design failures, third and fourth
       passes).
     - README run-time table; a whole CI run timed in a clean clone.
   * - R11
     - rst, chop and sl_en change 0.3 ns after the rising clock while phi2
       still holds Cs1 on the summing node.
     - medium
     - Open. Changing chop at the start of phi1 while int2 and the summer
       load v1 lost about 5% of v1 a cycle (Design failures, chop at the
       start of phi1).
     - A saved window showing no step of v1 when Cs1 is released.
   * - R12
     - Opening a slice's sources kicks ib1 and vbn, and v1's common mode
       falls to 0.375 V when three slices switch off.
     - medium
     - Open.
     - Steps of ib1 and vbn at cycle 76; dc_code at every corner.
   * - R13
     - Off slices leave about 14 nodes each to leakage while their
       choppers toggle.
     - medium
     - Open. Static choppers and pulls to the rails cost 3.4 dB of
       one-slice gain at 85 C; pulls to bias lines kept the gain (Design
       failures, off-slice pulls). Not in the design yet, because the
       converter runs with it were not completed.
     - Conversions at every corner; the off-slice nodes of one conversion.
   * - R14
     - ota1_loop, ota2_loop and noise take vcmi and the slice bias from
       ideal sources.
     - medium
     - Open.
     - The loop and noise rows with the bias block in place.
   * - R15
     - The input and reference pins see 1 kOhm or 50 Ohm and about 10 fF,
       without decoupling or package.
     - medium
     - Open. A reference network with board decoupling, package and 5 pF on
       chip was built and run (Design failures, reference behind 50 Ohm)
       and is not in the decks.
     - dc_code at every corner with real pins; the reference droop.
   * - R16
     - The strobe kicks the floating summer; the summer's phi1 switches open
       4 ns into the evaluation.
     - low
     - Open.
     - Conversions at 0 FS; a comparator case at an exact tie.
   * - R17
     - v1_residue is read while reset is still closed; ota1_loop can reuse a
       stale crossing; power_uw leaves out the logic; supply_ramp makes pd_b
       on the wrong supply; ``make sim`` runs seven conversions.
     - low
     - Partly. v1_residue is read in the phi1 half of cycle 2, after the
       reset is released and before the first integration; ``make sim``
       runs with ``--samples 0``. The ota1_loop crossings, the logic's
       power and supply_ramp's pd_b are open.
     - Tests of the measurement code; the README's power table; supply_ramp
       with both supply orders.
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
     - The -0.7 FS conversion deck converts +0.7 FS first and switches the
       input while ch_next is high; the worse code error is reported.
     - conversion bench at -0.7 FS at every corner.
   * - C4
     - The first OTA's phase margin was measured in phi2 only, although the
       feedback factor is higher and the load lower in phi1.
     - medium
     - ota1_loop measures both phases and reports the lower margin.
     - ota1_loop.
