# eupslice

eupslice is a second-order incremental delta-sigma ADC IP on IHP SG13G2 for a multiplexed neural-recording front end. It converts a differential input of ±0.5 V full scale (FS) into one 16-bit two's-complement code every 150 cycles of a 1.5 MHz clock (10 kS/s), from one 1.2 V supply. Every conversion starts from reset, so an input multiplexer can switch channels between codes and the converter can be powered down between bursts.

The first integrator is sliced into four identical folded-cascode OTAs on one capacitor pair. All four run for the first 74 integrating cycles, where the chain-of-integrators (CoI) weights are large. Three then switch off, with their outputs high-impedance, for the last 74 cycles, where the weights are small. The one-slice cycles carry 12.6% of the squared weights, so the noise cost is small while the first integrator's current drops by about a third.

## Block diagram

```
 vinp/vinn --+--> [int1: Cs1, Ci1, 4 x ota_slice, choppers, SC-CMFB] --v1--> [int2: ota2, SC-CMFB] --v2--+
             |        ^ DAC (vrefp/vrefn on Cs1)                        |                                 |
             +--------------------------------- u -------------> [ffsum: 1 : 6 : 9 caps] <-- v1, v2 -----+
                                                                          |
 clk, phase_en ---> [clockgen: phi1, phi2, early phases, strobe]          v
 pd ----> [bias: beta multiplier, start-up, power-down, vcmi]       [comparator: StrongARM, SR latch] --> d
 clk, rst_n, pd, d --> [eupslice_ctrl: counter, reset, slice enables, chop, phase enable, CoI accumulators] --> dout, valid, ch_next
```

## Results

Every figure below comes from ngspice with the kit's models, run by `signoff run` at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C), in the clean-clone CI run of commit 90fafe6 (`bash .ci/run` with an empty HOME, 2,009 s on 8 cores). The first integrator's core (`int1_core`) is simulated as its extracted layout (capacitance only) in every bench that holds it, so the first-OTA, noise, conversion and reset figures include its wiring; the other blocks are schematics with junction areas and estimated wire loads. The SNDR row comes from the behavioural model, fed by block runs at the same corner. The conversion bench does not print the model's code yet, so the agreement row compares each code of that run with the code that model/converter_model.py gives at the same input from the parameters that the same run's model bench derived at that corner, computed after the run. Each figure is the worst over the corners and conditions that its row names. Every conversion run starts in power-down, releases `pd` about 2 us after the supply ramp and converts once, so the release rows take their figures from the conversion runs at 0 and ±0.7 FS. The converter decks run gear at reltol 1e-3 with trtol held at 7 and a 5 ns step ceiling. Their clock source adds a breakpoint 0.3 ns before each rising edge and sixteen from 1.1 to 4.85 ns after each falling edge, from the first strobe on, which hold the solver's steps under about 0.13 ns while the comparator decides.

| Row | Limit | Figure | Where | Bench | From |
|---|---|---|---|---|---|
| First OTA phase margin, one slice | >= 60 deg | 86.3 deg | fast_hot, 85 C | ota1_loop | extracted core |
| First OTA phase margin, four slices | >= 60 deg | 76.0 deg | fast_hot, 85 C | ota1_loop | extracted core |
| First OTA DC gain, one slice | >= 54 dB | 58.7 dB | fast_hot, 85 C | ota1_loop | extracted core |
| First OTA DC gain, four slices | >= 54 dB | 61.9 dB | fast_hot, 85 C | ota1_loop | extracted core |
| First integrator CM loop phase margin | >= 45 deg | 89.2 deg | slow_cold, -20 C | ota1_loop | extracted core |
| Second OTA phase margin | >= 60 deg | 82.0 deg | fast_hot | ota2_loop | schematic |
| Second integrator CM loop phase margin | >= 45 deg | 82.1 deg | slow_cold | ota2_loop | schematic |
| DC code error at 0 and +-0.7 FS | <= 0.2 %FS | 0.145 %FS | fast_hot, +0.7 FS | conversion | extracted core |
| DC code error at 0 FS, six mismatch samples | <= 0.2 %FS | 0.127 %FS | tt, 0 FS, sample 1 | conversion | extracted core |
| Average supply power, typical | <= 450 uW | 57.6 uW | tt, 0 FS | conversion | extracted core |
| First-integrator current ratio with slicing | <= 0.70 | 0.670 | fast_hot, 0 FS | conversion | extracted core |
| Bias within 1% after power-down release | <= 20 us | 1.32 us | slow_cold, -0.7 FS | conversion | extracted core |
| First code after power-down release | <= 120 us | 111.85 us | every run | conversion | extracted core |
| Error of that first code | <= 0.2 %FS | 0.145 %FS | fast_hot, +0.7 FS | conversion | extracted core |
| Bias within 1% after a 10 us supply ramp | <= 20 us | 9.71 us | slow_cold | supply_ramp | schematic |
| Input-referred noise at 85 C (estimate from .noise) | <= 40 uVrms | 24.9 uVrms | slow_cold, 85 C | noise | extracted core |
| v1 200 ns into cycle 2 after a reset from 0.9 FS swings (project row) | <= 1 mV | 0.517 mV | fast_hot | reset | extracted core |
| v2 at the same point (project row) | <= 1 mV | 0.00006 mV | fast_hot | reset | extracted core |
| SNDR at -6 dBFS, 1 kHz (model) | >= 66 dB (stretch 70 dB) | 72.8 dB | fast_hot | model | model |
| Model against transistors, DC codes | <= 0.1 %FS | 0.145 %FS, missed | fast_hot, +0.7 FS | conversion, model | model and extracted core |
| Control logic bench failures | 0 | 0 |  | logic | RTL |
| Unknown logic outputs after reset | 0 | 0 |  | logic | RTL |
| Routed logic setup slack, slow and fast, 5% derate | >= 0 ns | 198 ns |  | logic_flow | routed logic |
| Routed logic hold slack, slow and fast, 5% derate | >= 0 ns | 0.133 ns |  | logic_flow | routed logic |
| Routed logic violations | 0 | 0 |  | logic_flow | routed logic |

The codes against the ideal 7718, -7718 and 0 are 7732, -7708 and 10 at tt; 7728, -7710 and 8 at slow_cold; 7734, -7704 and 12 at fast_hot (+0.7, -0.7 and 0 FS), and 10 to 14 in the six mismatch samples. With the drawn core every code sits above the ideal, by 8 to 16 codes (0.36 to 0.73 mV at the input). The schematic core gave 7714, -7716 and 0 at tt (clean-clone CI run of commit 7ff308e, before the core was drawn). In the extracted netlist gp and gn each couple more to chop than to chop_b, by 0.84 and 0.90 fF, and the chopper can turn unequal chop coupling into an offset, but no run has isolated that mechanism. The model has no term for this offset and gives the ideal codes at every corner, so the agreement row is missed, by 0.145 %FS at worst (16 codes at fast_hot, +0.7 FS) and by 0.127 %FS at tt (14 codes at +0.7 FS). Every converter run of that CI completed with no latch flip and no error in its log. The reset rows are the project's own, outside the locked limits. The reset bench starts from v1 and v2 at the ideal loop's largest swings at 0.9 FS (250 and 611 mV) with slices 1 to 3 off and runs the two reset cycles with the clock generator, the bias and the logic's drivers.

The loop and noise benches take vcmi and the slices' and ota2's bias from the bias block, and ota1_loop runs both chop states. The noise figure is the per-cycle variance across Cs1 in each phase's frozen configuration, weighted by the squared CoI weights of the four-slice and one-slice cycles. The slices' flicker noise is chopped to fs/2 and left out. What the choppers leave unchopped (cascodes and bias) is counted.

The average currents at tt, 0 FS are 32.3 uA for the first integrator (48.2 uA with four slices on), 12.0 uA for the bias, second integrator and comparator, and 3.8 uA for the clock generator and drivers (the same CI run). The control logic runs as RTL in these decks, so its own supply current is not in the power figure.

The channel-switch case converts +0.7 FS, switches the input while `ch_next` is high and converts -0.7 FS from the used converter (`make channel`, outside CI). Run on the schematic of commit 81d31da (before the layout), it gave 7714 and -7716 at tt (errors 0.036 and 0.018 %FS) and 7718 and -7718 at slow_cold, with no latch flip. The stop screen of the same commit (stop screen document) ran 24 decks of 40 us at eight inputs at the three corners and the six mismatch samples whole, and all 31 runs completed with no latch flip.

Known shortfalls of the swing: the first integrator's linear output range is about +-0.40 V differential at slow_cold against a design target of +-0.5 V, and the ideal loop needs +-0.18 V at 0.7 FS and +-0.25 V at 0.9 FS there. The second integrator stays linear to +-0.53 V at slow_cold, while the ideal loop's v2 reaches 0.61 V at 0.9 FS. These linear ranges are schematic figures written into this document with commit de5dcf4. No bench of the project prints them, and they have not been measured with the extracted core. The DC input sweep document and the crossed corners document were made on the design of commit 820339d, whose clock generator had three RC units and ran its phases through power-down and the control's wait. The sweep's 14 decks then ran to their end with every code within 0.045% FS from -0.9 to +0.9 FS at tt and slow_cold. Neither has been rerun on this design, apart from clockgen_phases at the crossed corners (crossed corners document).

## Operation

The counter runs cycles 0 to 149 on the rising clock edge, which starts phi1. Cycles 0 and 1 reset both integrators and hold `ch_next` high, so the multiplexer may switch. Cycles 2 to 75 integrate with four slices and cycles 76 to 149 with slice 0 alone. The decision of cycle c enters the code with weight 150 - c, so 148 ones give N = 11026 and the ideal code is round(11026 vin / vref). `valid` is high for one cycle with each new `dout`.

The first OTA is chopped every cycle, at its input, at its folding nodes and at its PMOS load sources, so the slices' offset and flicker noise are weighted by alternating CoI weights. The second integrator is not chopped. Its input pair is sized for a 3 sigma offset of 3.8 mV (Pelgrom estimate with the kit's coefficients), worth 0.15 mV at the input.

Slices 1 to 3 turn off by opening their bias gates from the shared lines (ib1, vbn, vctrl) and pulling them to the rails, so the lines that set slice 0's current move by a few millivolts when they switch. An off slice holds its choppers still and pulls every internal node to a rail, and none of its devices has zero gate drive with the output across it.

Each clock edge ends the running phase, whose early line falls one gate after the edge and its late line two gates later. phi1e rises 4.0 ns and phi1 4.8 ns after the rising clock at tt, because PMOS switches pull the delay nodes up with the clock. phi2 and phi2e rise two RC units after the falling clock (53 kOhm into 0.1 pF, then 15 kOhm into 0.1 pF), 12.8 ns at tt, which is the comparator's decision window. The phases keep a gap of 1.34 to 5.80 ns at every corner (clockgen_phases).

The comparator decides after the falling clock. The summer samples u, v1 and v2 on the early phase phi1e, which falls with the clock in one gate, and the strobe follows a chain of eleven inverters off the clock, so the summer is frozen 0.14 to 0.36 ns before the StrongARM evaluates. The StrongARM regenerates with a time constant of 130 to 270 ps and decides 0.2 mV within 2.7 to 6.1 ns (comparator_decide) against windows of 8.2 to 19.2 ns from the strobe to the rise of phi2 (clockgen_phases). Its SR latch is set and reset by the difference of the two outputs, so it holds while both rise together. A wider top-plate reset switch on the summer's plus side leaves 1.4 to 2.2 mV of imbalance, which settles an exact tie at 0 FS the same way every time. The clock and comparator figures of this section come from clockgen_phases and comparator_decide on the schematic at tt, slow_cold and fast_hot (`signoff sim benches/design.toml`, outside CI, run on commit 90fafe6).

`pd` powers the bias, slices and comparator down at once and clears the logic asynchronously. Release is synchronous, and the control waits 16 cycles for the bias before cycle 0. The logic's `phase_en` stops the clock phases in power-down and during the wait, with every phase in its clock-low state and the strobe off, and starts them with cycle 0. It changes on the falling clock, so the gated clock has no short pulse. The first valid code comes 168 to 169 clock cycles after `pd` falls.

The usable input range is ±0.9 FS (±0.45 V). The ideal loop stays within 0.2% FS only up to 0.953 FS, and an overload above the usable range is cleared by the next reset. The overload case has not been run on transistors.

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

## Model

model/converter_model.py runs the loop cycle by cycle on top of the ideal loop (model/ideal_loop.py): finite-gain integrators with the summing-node parasitic, with four slices for cycles 2 to 75 and one slice for cycles 76 to 149, linear settling over half a clock period from each loop's crossover, the capacitor ratios with the capacitors in parallel (the extracted core's for Cs1 and Ci1), the comparator's trip point, and the first integrator's thermal noise per phase as seeded random draws. scripts/model_blocks.py makes its block runs at the corner through the corner's header and netlist (ota1_loop, ota2_loop, noise, comparator_decide and one cap_cmim unit) and derives every parameter from them. The model bench converts a -6 dBFS sine at 998.53 Hz (409 cycles in 4,096 codes at 10 kS/s, the input moving during each conversion) and computes the SNDR over the band up to half the code rate with a rectangular window on the coherent record, noise seed 20240. It gives 73.2 dB at tt, 73.3 dB at slow_cold and 72.8 dB at fast_hot (clean-clone CI run of commit 90fafe6) against 75.0 dB for the ideal loop. No block bench gives a slew rate yet, so the model settles linearly. Its DC codes at 0 and ±0.7 FS are the ideal 0 and ±7718 at every corner, with the parameters of that run and with its own tt parameter case (tests/cases/model_parameters_tt.json).

## Layout

The first integrator's core (`int1_core`: the four slices, the chop gates of slices 1 to 3, and Cs1 and Ci1 of both sides) is drawn by `layout/int1_core.py` with gdstk, from the kit's PCells made one at a time through KLayout (`make layout`, which writes build/gds/int1_core.gds). Every bench that holds the core simulates its extracted netlist (Magic, capacitance only). The rest of the converter stays schematic.

![int1_core layout](doc/int1_core_layout.png)

The capacitor array sits in the middle: 32 units of 8.12 um (0.1 pF), four for each side's Cs1 and twelve for each side's Ci1, in a common-centroid pattern whose positive and negative halves are mirror images, inside a ring of 28 dummies tied to vss. Its wiring runs in the channels between columns, never over or under a unit. Two slices sit on each side of the array, each with its input pair and load sources in ABBA and its folding sinks interdigitated, and its ports on one edge facing the array. Metal3 columns beside the slices and Metal4 rows above the array join the four slices. Each twin pair (gp and gn, op and on) runs between two quiet lines (vdd, vss or a vss shield), and the right-hand channel takes the twins in the opposite order, so their wiring adds up equally. The slices' own twin tracks are twisted so that each input and output sees the same capacitance to every neighbour net, the chop lines included.

| Figure | Value |
|---|---|
| Size | 237.9 x 162.4 um (38,632 um2) |
| Transistors in the extracted netlist | 262 (182 instances in the schematic, 16 of them with m=5; LVS matches 214 devices after merging parallel ones) |
| Wiring capacitance added to v1 (op plus cip, each side) | 182.8 and 181.7 fF |
| Wiring capacitance of the summing nodes (sp, sn) | 81.5 and 81.7 fF |
| Wiring capacitance of the OTA inputs (gp, gn) | 98.8 and 99.0 fF |
| Wiring capacitance of Cs1's top and bottom plates (tp, bp) | 52.3 and 61.1 fF (tn, bn: 52.8 and 60.9 fF) |

The size and the wiring figures come from the core's sign-off in the clean-clone CI run of commit 90fafe6. Each wiring figure is the sum of the extracted coupling capacitances on that net in the netlist that the sign-off extracted, positive side first, and op and on couple 33.5 fF to each other. In that run the core's configuration ended in SIGNOFF PASS: zero DRC errors, LVS match, core_balance 0.85% at fast_hot (op against on; gp against gn 0.05%), and the layout fault caught. Cs1's plates couple 17 fF to each other, in parallel with 0.4 pF.

The core has its own configuration, signoff/int1_core.toml: the kit's KLayout DRC, LVS against circuits/int1_core.spice and circuits/ota_slice.spice, and one row of the project's own, `core_balance`. Its bench (benches/core_balance.spice) holds every port of the extracted core at its phi2 level, with the bias lines made by diodes at their nominal currents and vctrl searched so that the held outputs take no current, and reads the capacitance of each positive net and its negative twin at 1 MHz. The largest difference, against the pair's mean, must stay within 1%. The layout fault (tests/faults/slice3_wired_as_slice0.patch) wires slice 3 like slice 0, which LVS must catch. A vss line runs between each slice's input stubs and its chop stub, because the nearer input otherwise took more chop charge.

## Repository

| Path | Content |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block |
| layout/ | gdstk scripts of the first integrator's core, its slices and its capacitor array |
| rtl/ | control logic and its co-simulation wrapper |
| benches/ | ngspice decks, the logic bench and shared bench fragments |
| scripts/ | gm/ID tables, bench post-processing, logic flow |
| model/ | cycle-level ideal loop and the converter model |
| flow/ | OpenROAD flow settings of the control logic |
| signoff/ | sign-off configurations (the converter and the drawn core), locked limits and the pending list |
| tests/ | pytest tests of the project's own measurements and model, and the planted faults |
| doc/ | design review findings, design failures, DC input sweep, stop screen, crossed corners and the layout picture |

## Building and checking

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 built with libvvp, the IHP SG13G2 PDK under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with KLayout's Python module (the layout's PCells run under `PYTHON_EXE` if it is set, else python3), and `signoff`, the sign-off tool on the build machine. `make check`, `make sim` and `make layout` install the Python packages of requirements.txt (pytest, gdstk) with pip on first use. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make rtl` | builds the control logic for d_cosim |
| `make gmid` | builds the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos |
| `make layout` | draws the first integrator's core into build/gds/int1_core.gds |
| `make layout-plot` | redraws doc/int1_core_layout.png from that GDS (the picture says it was generated so) |
| `make ideal` | runs the ideal loop and prints its codes and swings |
| `make sim` | one conversion at +0.7 FS at tt, printing the code and its error |
| `make channel` | the channel-switch case at tt and slow_cold, outside CI |
| `make sweep` | conversions at seven DC inputs from -0.9 to +0.9 FS at tt and slow_cold, outside CI, tabled in the DC input sweep document |
| `make screen` | the stop screen, outside CI: 40 us of conversion (supply ramp, release and the first 37 cycles) at eight inputs at every corner, and the mismatch samples whole, tabled in the stop screen document |
| `make crossed` | each block's shortest bench at six crossed corners, outside CI, recorded in the crossed corners document |
| `make check` | all of the project's tests |
| `make signoff` | the whole sign-off, `signoff run` on signoff/int1_core.toml and then signoff/eupslice.toml |
| `bash .ci/run` | what CI runs: install, build (the layout included), `make check`, the sign-off of both configurations, and the pending list |

The test command is `make check`.

## Run times

A converter run's cost is its Newton iterations times the cost of evaluating every PSP instance once, since ngspice evaluates the kit's OSDI devices at every iteration without bypass. The iterations are deterministic for a given deck and carry from run to run, so budgets are set in iterations: at most 200,000 for the tt +0.7 FS conversion and 3.2 million for the conversions of one CI. Every converter run prints its Newton iterations, time points and analysis time (ngspice's `rusage`) into its log. The analysis time is elapsed time on this build, not CPU time, so seconds compare only between runs made side by side.

| Run | Newton iterations | Time points | Seconds | Conditions |
|---|---|---|---|---|
| Conversion at tt, +0.7 FS | 245,840 | 77,985 | 863 (analysis, elapsed) | clean-clone CI run of commit 90fafe6 (extracted core), side by side with the other conversions of that run on 8 cores |
| The 15 conversions of that CI | 3,790,545 | 1,189,482 | | the same run; the largest, slow_cold at 0 FS, 267,350 |
| Whole `bash .ci/run` | | | 2,009 (33.5 minutes, wall) | the same run, on 8 cores |
| Conversion at tt, +0.7 FS, schematic core | 245,475 | 78,495 | 747 (analysis, elapsed) | clean-clone CI run of commit 7ff308e, before the core was drawn |
| Conversion at tt, +0.7 FS, without the corners and with a 20 ns ceiling | 198,299 | 55,193 | 556 (CPU, time(1)) | decks of commit ae8c66b, run by hand beside six other one-thread runs on 8 cores; not kept, because such decks stopped (design failures document) |
| Conversion at tt, +0.7 FS, the design before this one, power-down start | 314,064 | 95,758 | 781 (analysis, elapsed) | decks of this bench on the design of commit 820339d, run by hand beside other runs |
| Conversion at tt, +0.7 FS, the design before this one | 306,900 | 93,507 | 2,393 (analysis, elapsed) | clean-clone CI run of commit 55fdfe6, eight conversion decks side by side |

The clock source's corners and the 5 ns ceiling hold the cost above the budget. Without the corners and with a 20 ns ceiling the same structure took 198,299 iterations at tt, +0.7 FS (row above), but mismatch sample 3 then stopped in the comparator's decision and a conversion at slow_cold stopped in phi2 (design failures document, sixth pass on the converter). On the schematic core (commit 7ff308e) a conversion cycle took about 420 accepted time points at tt, +0.7 FS: one burst of solver steps at each clock edge, one at the other phase's rise, the corners while the comparator decides and the 5 ns steps of the quiet stretches. The 22 cycles of power-down and of the wait for the bias took 4,147 points in all, because the phases stop there. A 2-core machine needs about 1.8 million iterations for one CI's conversions (120,000 a conversion) to land within CI's cut, which this design does not meet.

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI prints. At this stage that is the model's agreement with the transistors on the DC codes, which the built parts miss (Results), the planted fault that moves the model's SNDR, the datasheet, and the cost budget of the conversion runs (run times above). Of the review findings, R17's logic power, R20 (the summing nodes below ground at the start of phi2, to be shown with the overload record), R21c (the model's block runs), R22 (the drawn core's offset) and R21's iteration budgets are open, R21a is not met for a 2-core machine, and R18 is open for a decision that ends after the clock source's corners and for a comparator that is safe without them. No converter run has been made at the crossed corners, and the DC input sweep has not been rerun on this design.
