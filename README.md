# eupslice

eupslice is a second-order incremental delta-sigma ADC IP on IHP SG13G2 for a multiplexed neural-recording front end. It converts a differential input of ±0.5 V full scale (FS) into one 16-bit two's-complement code every 150 cycles of a 1.5 MHz clock (10 kS/s), from one 1.2 V supply. Every conversion starts from reset, so an input multiplexer can switch channels between codes and the converter can be powered down between bursts.

The first integrator is sliced into four identical folded-cascode OTAs on one capacitor pair. All four run for the first 74 integrating cycles, where the chain-of-integrators (CoI) weights are large. Three then switch off, with their outputs high-impedance, for the last 74 cycles, where the weights are small. The one-slice cycles carry 12.6% of the squared weights, so the noise cost is small while the first integrator's current drops by about a third.

## Block diagram

```
 vinp/vinn --+--> [int1: Cs1, Ci1, 4 x ota_slice, choppers, SC-CMFB] --v1--> [int2: ota2, SC-CMFB] --v2--+
             |        ^ DAC (vrefp/vrefn on Cs1)                        |                                 |
             +--------------------------------- u -------------> [ffsum: 1 : 6 : 9 caps] <-- v1, v2 -----+
                                                                          |
 clk ---> [clockgen: phi1, phi2, early phases, strobe]                    v
 pd ----> [bias: beta multiplier, start-up, power-down, vcmi]       [comparator: StrongARM, SR latch] --> d
 clk, rst_n, pd, d --> [eupslice_ctrl: counter, reset, slice enables, chop, CoI accumulators] --> dout, valid, ch_next
```

## Results

Every figure below comes from the schematic (junction areas and estimated wire loads, no layout yet), simulated in ngspice with the kit's models by `signoff sim` at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C), on the design of commit 9025b3d. Each is the worst over the corners and conditions that its row names. Every transistor figure of the table comes from the clean-clone CI run of commit a30c988 (that design, with converter decks that drive the clock with 0.1 ns edges and hold the solver's steps in the comparator's decision), and CI reruns every row and prints its own figures. The converter decks run gear at reltol 1e-3, trtol held at 7 and a 5 ns step ceiling, and their clock source holds the solver's steps under 0.13 ns for 5 ns after each falling clock edge, while the comparator decides. The behavioural model is not built yet, so its rows have no figure.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| First OTA phase margin, one slice | >= 60 deg | 85.1 deg | fast_hot, 85 C | ota1_loop |
| First OTA phase margin, four slices | >= 60 deg | 73.0 deg | fast_hot, 85 C | ota1_loop |
| First OTA DC gain, one slice | >= 54 dB | 58.1 dB | fast_hot, 85 C | ota1_loop |
| First OTA DC gain, four slices | >= 54 dB | 61.8 dB | fast_hot, 85 C | ota1_loop |
| First integrator CM loop phase margin | >= 45 deg | 85.6 deg | slow_cold, -20 C | ota1_loop |
| Second OTA phase margin | >= 60 deg | 82.0 deg | fast_hot | ota2_loop |
| Second integrator CM loop phase margin | >= 45 deg | 82.1 deg | slow_cold | ota2_loop |
| DC code error at 0 and +-0.7 FS | <= 0.2 %FS | 0.018 %FS (2 codes) | tt, fast_hot | conversion |
| DC code error at 0 FS, six mismatch samples | <= 0.2 %FS | 0.073 %FS (8 codes) | tt, sample 2 | conversion |
| Average supply power, typical | <= 450 uW | 57.2 uW | tt, 0 FS | conversion |
| First-integrator current ratio with slicing | <= 0.70 | 0.669 | fast_hot, 0 FS | conversion |
| Bias within 1% after power-down release | <= 20 us | 1.32 us | slow_cold | pd_release |
| First code after power-down release | <= 120 us | 111.85 us | every corner | pd_release |
| Error of that first code | <= 0.2 %FS | 0.018 %FS (2 codes) | tt, fast_hot | pd_release |
| Bias within 1% after a 10 us supply ramp | <= 20 us | 9.71 us | slow_cold | supply_ramp |
| Input-referred noise at 85 C (estimate from .noise) | <= 40 uVrms | 27.9 uVrms | fast_hot | noise |
| SNDR at -6 dBFS, 1 kHz (model) | >= 66 dB | not built | | model |
| Model against transistors, DC codes | <= 0.1 %FS | not built | | model |
| Control logic bench failures | 0 | 0 | | logic |
| Unknown logic outputs after reset | 0 | 0 | | logic |
| Routed logic setup and hold slack, slow and fast, 5% derate | >= 0 ns | 262 ns and 0.12 ns | | logic_flow |
| Routed logic violations | 0 | 0 | | logic_flow |

The logic rows are those of the clean-clone CI run of commit a1af7ec, and the logic and its flow have not changed since. The -0.7 FS conversion deck converts +0.7 FS first and switches the input while `ch_next` is high, so its figure is the worse of two codes from a converter already in use. The codes against the ideal 7718 and -7718 are 7716 (+0.7 FS) and 7716, -7718 (-0.7 FS) at tt, 7718 and 7718, -7718 at slow_cold, and 7716 and 7716, -7716 at fast_hot; 0 FS gives 0 at every corner. Every conversion, pd_release and mismatch run of both CI runs completed, with no latch flip and no error in its log. The figures and codes are those of the clean-clone CI run of commit 55fdfe6, whose decks build the clock from PULSE sources, and are the same as those of commit a4bf9c7 to the last digit shown.

The loop and noise benches take vcmi and the slices' and ota2's bias from the bias block, and ota1_loop runs both chop states. The noise figure is the per-cycle variance across Cs1 in each phase's frozen configuration, weighted by the squared CoI weights of the four-slice and one-slice cycles. The slices' flicker noise is chopped to fs/2 and left out. What the choppers leave unchopped (cascodes and bias) is counted.

The average currents at tt, 0 FS are 32.3 uA for the first integrator (48.2 uA with four slices on), 11.9 uA for the bias, second integrator and comparator, and 3.4 uA for the clock generator and drivers (conversion deck by hand on commit 9025b3d). The control logic runs as RTL in these decks, so its own supply current is not in the power figure.

Known shortfalls of the swing: the first integrator's linear output range is about +-0.40 V differential at slow_cold against a design target of +-0.5 V, and the ideal loop needs +-0.18 V at 0.7 FS and +-0.25 V at 0.9 FS there. The second integrator stays linear to +-0.53 V at slow_cold, while the ideal loop's v2 reaches 0.61 V at 0.9 FS. In the DC input sweep of this design on the decks of commit 0530d08 (DC input sweep document), all 14 decks ran to their end with no stop, no error line and no latch flip, and every code is within 0.045% FS, from -0.9 to +0.9 FS at tt and slow_cold. On the decks of commit 3a8e3ef the deck at slow_cold, +0.31 FS had no result: ngspice's repeating PWL clock source took another source's value at one time point, 82.766708 us, and gave the clock pin a second rising edge, after which ngspice reported a time reversal of the logic's co-simulation (design failures document). The decks of commit 0530d08 build the clock from PULSE sources, and that deck now converts to 3418 against 3418.

Each block's shortest bench was also run at six crossings of process, supply, temperature and passives (`make crossed`, crossed corners document). Every row that those benches feed is met there, the comparator decides inside its window, and the clock phases keep their gaps.

## Operation

The counter runs cycles 0 to 149 on the rising clock edge, which starts phi1. Cycles 0 and 1 reset both integrators and hold `ch_next` high, so the multiplexer may switch. Cycles 2 to 75 integrate with four slices and cycles 76 to 149 with slice 0 alone. The decision of cycle c enters the code with weight 150 - c, so 148 ones give N = 11026 and the ideal code is round(11026 vin / vref). `valid` is high for one cycle with each new `dout`.

The first OTA is chopped every cycle, at its input, at its folding nodes and at its PMOS load sources, so the slices' offset and flicker noise are weighted by alternating CoI weights. The second integrator is not chopped. Its input pair is sized for a 3 sigma offset of 3.8 mV (Pelgrom estimate with the kit's coefficients), worth 0.15 mV at the input.

Slices 1 to 3 turn off by opening their bias gates from the shared lines (ib1, vbn, vctrl) and pulling them to the rails, so the lines that set slice 0's current move by a few millivolts when they switch. An off slice holds its choppers still and pulls every internal node to a rail, and none of its devices has zero gate drive with the output across it.

The comparator decides after the falling clock. The summer samples u, v1 and v2 on the early phase phi1e, which falls with the clock in one gate, and the strobe follows a chain of eleven inverters off the clock, so the summer is frozen before the StrongARM evaluates. The StrongARM regenerates with a time constant of 130 to 270 ps and decides 0.2 mV within 2.7 to 6.1 ns against windows of 5.9 to 13.9 ns from the strobe to the rise of phi2 (comparator_decide and clockgen_phases at the three corners). Its SR latch is set and reset by the difference of the two outputs, so it holds while both rise together. A wider top-plate reset switch on the summer's plus side leaves 1.4 to 2.2 mV of imbalance, which settles an exact tie at 0 FS the same way every time.

`pd` powers the bias, slices and comparator down at once and clears the logic asynchronously. Release is synchronous, and the control waits 16 cycles for the bias before cycle 0. The first valid code comes 168 to 169 clock cycles after `pd` falls.

The usable input range is ±0.9 FS (±0.45 V). The ideal loop stays within 0.2% FS only up to 0.953 FS, and an overload above the usable range is cleared by the next reset. On transistors, the -0.9 FS decks at tt and slow_cold, which convert +0.9 FS first, give 9918 and -9918 at tt and 9920 and -9920 at slow_cold against ±9923, and the +0.9 FS decks give 9918 and 9920 (DC input sweep document, commit 0530d08); the overload case is not run yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | analog input, common mode vcm |
| vrefp, vrefn, vcm | in | reference, vrefp - vrefn = 0.5 V around vcm = 0.6 V |
| clk | in | 1.5 MHz, 50% duty |
| rst_n | in | asynchronous reset of the control, active low |
| pd | in | power-down, active high |
| dout[15:0] | out | code, two's complement |
| valid | out | one-cycle strobe with each code |
| ch_next | out | the multiplexer may switch |
| ibtest | out | 1 uA bias test current (sink) |
| vdd_int1 | supply | first integrator |
| vdd_ana | supply | bias, second integrator, comparator |
| vdd_dig | supply | clock generator and drivers |
| vss | supply | ground |

The first integrator has its own supply pin, so the slicing ratio is measured on it alone.

The converter decks model the pins as the chip sees them: 1.5 pF of pad and ESD on vinp and vinn behind the multiplexer's 1 kOhm, 1 pF on clk, rst_n and pd, the clock from a 50 Ohm driver with 0.1 ns edges, and vrefp, vrefn and vcm from a 1 Ohm board buffer with 100 nF, through 0.3 Ohm and 1.5 nH of package and a 1 pF pad. On chip each of vrefp, vrefn and vcm has 9.6 pF of MIM to ground behind 16 Ohm of rppd, which damps the package's ring near 1.3 GHz. The on-chip reference droops by up to 6.2 mV after a DAC edge and is back within 0.12 mV of 0.5 V at the end of every phi2 (tt, +0.7 FS, first 20 us, converter deck run by hand on the design before the slices and comparator changes).

## Repository

| Path | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| rtl/ | control logic and its co-simulation wrapper |
| benches/ | ngspice decks, the logic bench and shared bench fragments |
| scripts/ | gm/ID tables, bench post-processing, logic flow |
| model/ | cycle-level ideal loop, the kernel of the converter model |
| flow/ | OpenROAD flow settings of the control logic |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests of the project's own measurements and model |
| doc/ | design review findings, design failures, DC input sweep, stop screen and crossed corners |

## Building and checking

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 built with libvvp, the IHP SG13G2 PDK under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with pytest, and `signoff`, the sign-off tool on the build machine. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make rtl` | builds the control logic for d_cosim |
| `make gmid` | builds the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos |
| `make ideal` | runs the ideal loop and prints its codes and swings |
| `make sim` | one conversion at +0.7 FS at tt, printing the code and its error |
| `make sweep` | conversions at seven DC inputs from -0.9 to +0.9 FS at tt and slow_cold, outside CI, tabled in the DC input sweep document |
| `make screen` | the stop screen, outside CI: 40 us of conversion at eight inputs at every corner, pd_release and the mismatch samples whole, tabled in the stop screen document |
| `make crossed` | each block's shortest bench at six crossed corners, outside CI, recorded in the crossed corners document |
| `make check` | all of the project's tests |
| `make signoff` | the whole sign-off, `signoff run signoff/eupslice.toml` |
| `bash .ci/run` | what CI runs: install, build, `make check`, the whole sign-off, and the pending list |

The test command is `make check`.

## Run times

A converter deck's cost is its Newton iterations times the cost of evaluating every PSP instance once, since ngspice evaluates the kit's OSDI devices at every iteration without bypass. The iterations are deterministic for a given deck and carry from run to run. Every converter deck prints its Newton iterations, time points and analysis time (ngspice's `rusage`) into its log. That analysis time is elapsed time on this build, not CPU time: a 295 s run that shared its core gave 129 s of user CPU. A deck that shares the machine's cores with others therefore shows more seconds than its CPU spent, and the seconds compare only within one row of runs made side by side. The CPU seconds below were read from the processes by sampling them every 20 s while they ran (last sample before the end, so up to 20 s short).

| Run | Newton iterations | Time points | Analysis s (elapsed) | CPU s | Conditions |
|---|---|---|---|---|---|
| Conversion deck at tt, +0.7 FS, whole, alone | 306,712 | 93,478 | 1,911 | 1,876 | the deck of the clean-clone CI run of commit a30c988, run by hand beside one to six other one-thread runs on 8 cores, CPU seconds from time(1); its code and summary are those of that CI run |
| The same deck on the PULSE clock, beside the others | 306,900 | 93,507 | 2,393 | not sampled | clean-clone CI run of commit 55fdfe6, eight conversion decks side by side on 8 cores with two runs by hand |
| The same deck beside the others | 306,712 | 93,478 | 4,030 | 2,044 | clean-clone CI run of commit a30c988, eight conversion decks side by side with the DC sweep's last decks on 8 cores |
| The same deck, decks of commit a4bf9c7 | 283,053 | 83,120 | 2,067 | not sampled | clean-clone CI run of that commit, eight conversion decks and the loop benches side by side |
| First 12 us at +0.681 FS, decks of commit a4bf9c7, slow_cold / tt / fast_hot | 29,797 / 29,239 / 28,737 | 8,409 / 8,649 / 8,829 | | | runs by hand with the comparator's nodes saved, side by side with other runs |
| The same with the clock source's corners in the comparator's decision (commit 3a8e3ef) | 34,327 / 31,655 / 30,534 | 9,818 / 9,697 / 9,629 | | | as above |
| 40 us decks of the stop screen, commit 3a8e3ef, tt / slow_cold / fast_hot | 107,586 to 111,179 / 116,048 to 118,120 / 102,339 to 106,094 | | | | eight inputs at each corner, eight decks side by side with the DC sweep |
| First 20 us at tt, +0.7 FS, decks of commit a30c988 | 53,759 | 16,446 | 292 | 292 | five runs by hand side by side with two others on 8 cores, CPU seconds from time(1) |
| The same with a 10 ns ceiling | 50,025 | 14,618 | 273 | 273 | as above |
| The same with a corner every 0.35 ns instead of 0.25 ns | 51,678 | 15,769 | 277 | 277 | as above |
| The same with KLU set, and with Sparse set | 53,760 and 53,759 | 16,444 and 16,446 | 283 and 283 | 283 and 282 | as above |
| First 20 us at tt, +0.681 FS, design of commit 6864294 | 38,484 | 9,197 | 325 | | three decks side by side with about ten other runs |
| The same, design of commit 9025b3d | 50,359 | 14,650 | 478 | | as above |
| The same, commit 9025b3d with a 20 ns ceiling | 44,857 | 11,942 | 446 | | as above |
| Whole `bash .ci/run` in a clean clone, commit 55fdfe6 | | | | | 7,076 s (118 minutes) of wall time on 8 cores, beside two conversion decks by hand for its first 46 minutes and two to ten decks of the DC sweep for its last 46 |
| Whole `bash .ci/run` in a clean clone, commit a30c988 | | | | | 9,466 s (158 minutes) of wall time on 8 cores, beside the DC sweep's last decks for all but its last 14 minutes; its 18 converter decks took 728 CPU minutes |
| The project's CI run of commit b8f2e2d | | | | | 6,228 s (104 minutes) |
| Whole `bash .ci/run` in a clean clone, commit 23d36a2 | | | | | 8,047 s (134 minutes) of wall time on 8 cores |
| Whole `bash .ci/run` in a clean clone, commit a4bf9c7 | | | | | 6,369 s (106 minutes); it failed only on a pending row that no longer covered a failure |

Against the design of commit 6864294, the repairs cost 31% more Newton iterations and 47% more analysis time. The 5 ns ceiling accounts for 12% of the iterations, because it adds about 90 accepted time points a clock cycle in the quiet stretches at 2 to 3 iterations each; at tt, 0.681 FS, with the clock source's corners, about 130 of the 457 accepted points a cycle fall in the quiet stretches where the ceiling sets the step (12 us run by hand). The rest comes from the StrongARM's slower regeneration and the strobe chain, which add points after the clock edges (390 accepted points a cycle against 241), and from 75 more PSP instances (491 against 416, mostly the off-slice pulls and passes and the strobe chain), which make each iteration about 18% dearer. The clock source's corners in the comparator's decision add 6 to 15% to the iterations (12 us runs above; the tt deck at 0.66 FS of the DC sweep took 308,156 iterations). The plan's budget is 6 CPU minutes a deck, which no deck has met on this machine. CI misses its budget of 60 minutes on 8 cores. It runs 15 single-code decks and three -0.7 FS decks that convert two codes in series, 21 codes of 32 to 37 CPU minutes each beside the others: 728 CPU minutes in the clean-clone CI run of commit a30c988, which is 91 minutes of the machine's eight cores even when packed without a gap. Meeting 60 minutes takes about 40% less cost a code, more than the levers measured so far: the 5 ns ceiling's 12%, or a 20 ns ceiling's 11% fewer iterations over 20 us.

We take the 60-minute budget to be out of reach for this design on this machine. The locked rows need 18 converter decks (nine DC inputs and corners, six mismatch samples, three pd_release), each of them at least one conversion of 168.5 clock cycles with the start-up. Alone, the tt +0.7 FS deck takes 306,712 Newton iterations and 1,876 CPU seconds (31 minutes, 6.1 ms an iteration for 491 PSP instances), and side by side in the clean-clone CI run of commit a30c988 it took 9% more. Eight cores then need three rounds of such decks, about 100 minutes, and even packed without a gap the 18 decks are 91 minutes. Sixty minutes is less than two such rounds, so it needs about 40% less cost a code. Three attempts on the first 20 us of that deck were measured side by side (rows above) and none was kept: a 10 ns ceiling saved 7% of the iterations but doubles the step that R18's start-up guard allows, a corner every 0.35 ns in the comparator's decision saved 4% but lengthens the steps that hold the StrongARM's regeneration, and KLU against Sparse left the iterations unchanged and the time within 3%. The cost is the PSP instances times the Newton iterations, and the repairs that removed the stops added to both (31% more iterations and 18% more instances than the design of commit 6864294).

The stops that the repairs remove all had one start. ngspice evaluates the kit's OSDI models (PSP 103, R3) at the last Newton iterate, with no prediction from the accepted points and no limiting, so one step whose iterations run away leaves a NaN solution from which every shorter retry starts, and the run stops with 'timestep too small'. Such a step is one in which a slowly moving node has let the step grow and a fast event that it starts falls inside it: an RC delay unit crossing its inverter's threshold, the supply ramp's end while the bias settles, or a strobe ramp that starts the StrongARM's regeneration. The converter decks now set a 5 ns step ceiling, the strobe is a chain of unloaded gates off the clock edge, the StrongARM regenerates with a time constant of 130 to 270 ps over the corners, the clock reaches its pin from 50 Ohm with 0.1 ns edges, and the clock source holds a corner every 0.25 ns from 0.35 to 5.1 ns after each falling edge. Each corner is a breakpoint, so the steps stay under 0.13 ns while the StrongARM's outputs rise together and regenerate. Without the corners, every decision took a step of 1.2 to 1.4 local regeneration time constants (median over the cycles of 12 us runs at each corner, runs by hand), because the latch nodes' charge is below ngspice's charge tolerance and the truncation error check lets the step double through the common-mode rise; with them the median is 0.5 to 0.75, for 6 to 15% more Newton iterations. 0.1 pF stays on the clock generator's nodes that an RC unit's delayed edge switches and on the comparator's SR latch, with the reason beside each. The stop screen stopped in 3 of 34 runs on the design of commit 6864294 and in none of 34 on this design (decks with 0.5 ns clock edges); on the decks of commit 3a8e3ef its 24 decks of 40 us all completed (stop screen document). On those decks the DC sweep ran all 14 decks to their end, and the clean-clone CI run of commit a30c988 ran its 18 converter decks with no stop, no error and no latch flip; on the PULSE clock of commit 0530d08 so did the DC sweep's 14 decks and the CI run of commit 55fdfe6. The sweep's deck at slow_cold, +0.31 FS ran to its end but printed a time reversal of the logic's co-simulation at 82.767 us. Its cause was not this pattern but a wrong value of the repeating PWL clock source at one time point, which gave the clock pin a second rising edge; the decks now build the clock from PULSE sources (design failures document). The decks that stopped on the way here had taken about twice the Newton iterations per accepted time point of every deck that completed (7.0 and 7.3 against 3.3 to 3.6), and where those iterations went was not traced. The design failures document has the figures, under its passes on the converter.

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI prints. At this stage that is the behavioural model and its SNDR and agreement rows, the common-centroid layout of `int1_core` with its extraction, the planted faults and the datasheet, and one of the project's own rows: CI's run time against its budget, which we take to be out of reach (run times above). Of the review findings, R10 (run time), R17's logic power, R19 (CI takes 104 to 158 minutes against 60) and R20 (the summing nodes below ground at the start of phi2, to be shown with the overload record) are open, and R18 is met only for decisions inside the clock source's corners: a decision on an input under about half a millivolt at slow_cold ends after them. The stop screen's pd_release decks and mismatch samples have been run only within CI, whose clean-clone run of commit 55fdfe6 completed all of them, and no converter deck has been run at the crossed corners.
