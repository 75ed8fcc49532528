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

Every figure below comes from the schematic (junction areas and estimated wire loads, no layout yet), simulated in ngspice with the kit's models by `signoff sim` at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C). Each is the worst over the corners and conditions that its row names. The conversion and pd_release figures come from runs with the decks' current solver setting (gear, reltol 1e-3, trtol held at 7, 20 ns ceiling). The figures are those of the clean-clone CI run of commit a1af7ec; CI reruns every row and prints its own figures. The behavioural model is not built yet, so its rows have no figure.

| Row | Limit | Figure | Where | Bench |
|---|---|---|---|---|
| First OTA phase margin, one slice | >= 60 deg | 86.4 deg | fast_hot, -20 C | ota1_loop |
| First OTA phase margin, four slices | >= 60 deg | 72.8 deg | slow_cold, -20 C | ota1_loop |
| First OTA DC gain, one slice | >= 54 dB | 61.0 dB | slow_cold, 85 C | ota1_loop |
| First OTA DC gain, four slices | >= 54 dB | 61.0 dB | slow_cold, 85 C | ota1_loop |
| First integrator CM loop phase margin | >= 45 deg | 87.2 deg | tt, -20 C | ota1_loop |
| Second OTA phase margin | >= 60 deg | 81.7 deg | fast_hot | ota2_loop |
| Second integrator CM loop phase margin | >= 45 deg | 79.7 deg | slow_cold | ota2_loop |
| DC code error at 0 and +-0.7 FS | <= 0.2 %FS | 0.018 %FS (2 codes) | tt, fast_hot, +-0.7 FS | conversion |
| DC code error at 0 FS, six mismatch samples | <= 0.2 %FS | 0.073 %FS (8 codes) over samples 1 to 5; sample 6 stops with 'timestep too small' and is on the pending list | tt, samples 3 and 4 | conversion |
| Average supply power, typical | <= 450 uW | 58.9 uW | tt, 0 FS | conversion |
| First-integrator current ratio with slicing | <= 0.70 | 0.671 | fast_hot, 0 FS | conversion |
| Bias within 1% after power-down release | <= 20 us | 1.31 us; slow_cold stops and is on the pending list | tt | pd_release |
| First code after power-down release | <= 120 us | 111.85 us; slow_cold stops | tt and fast_hot | pd_release |
| Error of that first code | <= 0.2 %FS | 0.018 %FS; slow_cold stops | fast_hot | pd_release |
| Bias within 1% after a 10 us supply ramp | <= 20 us | 9.71 us | slow_cold | supply_ramp |
| Input-referred noise at 85 C (estimate from .noise) | <= 40 uVrms | 28.2 uVrms | fast_hot | noise |
| SNDR at -6 dBFS, 1 kHz (model) | >= 66 dB | not built | | model |
| Model against transistors, DC codes | <= 0.1 %FS | not built | | model |
| Control logic bench failures | 0 | 0 | | logic |
| Unknown logic outputs after reset | 0 | 0 | | logic |
| Routed logic setup and hold slack, slow and fast, 5% derate | >= 0 ns | 262 ns and 0.12 ns | | logic_flow |
| Routed logic violations | 0 | 0 | | logic_flow |

The -0.7 FS conversion deck converts +0.7 FS first and switches the input while `ch_next` is high, so its figure is the worse of two codes from a converter already in use. At tt the codes are 7718 and -7720 against 7718 and -7718, at fast_hot 7720 and -7720, and at slow_cold both are exact. In the clean-clone CI run of commit a1af7ec every conversion deck at the three corners completed, with no latch flip, so dc_code and slicing_ratio are met. Two runs stop with 'timestep too small' under the decks' solver setting: mismatch sample 6 (at 1.0 us, in the start-up) and pd_release at slow_cold (at 7.1 us). Their rows (dc_code_mismatch and the three power-down rows) stay on the pending list with the figures of the runs that completed.

The noise figure is the per-cycle variance across Cs1 in each phase's frozen configuration, weighted by the squared CoI weights of the four-slice and one-slice cycles. The slices' flicker noise is chopped to fs/2 and left out. What the choppers leave unchopped (cascodes and bias) is counted and is 0.23 uVrms of the figure.

The average currents at tt are 33.5 uA for the first integrator (50.0 uA with four slices on), 11.9 uA for the bias, second integrator and comparator, and 3.7 uA for the clock generator and drivers (2.4 uA in the first cut; the rest is the 0.1 pF loads on its delayed nodes, in the run-time section). The control logic runs as RTL in these decks, so its own supply current is not in the power figure.

Known shortfalls of the swing: the first integrator's linear output range is about +-0.40 V differential at slow_cold against a design target of +-0.5 V, and the ideal loop needs +-0.18 V at 0.7 FS and +-0.25 V at 0.9 FS there. The second integrator stays linear to +-0.53 V at slow_cold, while the ideal loop's v2 reaches 0.61 V at 0.9 FS. A sweep of seven DC inputs from -0.9 to +0.9 FS at tt and slow_cold (`make sweep` on commit a1af7ec, schematic, tabled in the DC input sweep document) gave codes within 0.063% FS of the ideal code, +-0.9 FS included, and no latch flip in every run that completed; three of its fourteen runs stopped on 'timestep too small' (tt at -0.47 and +0.31 FS, slow_cold at +0.31 FS), all in the StrongARM's regeneration after a falling clock.


## Operation

The counter runs cycles 0 to 149 on the rising clock edge, which starts phi1. Cycles 0 and 1 reset both integrators and hold `ch_next` high, so the multiplexer may switch. Cycles 2 to 75 integrate with four slices and cycles 76 to 149 with slice 0 alone. The decision of cycle c enters the code with weight 150 - c, so 148 ones give N = 11026 and the ideal code is round(11026 vin / vref). `valid` is high for one cycle with each new `dout`.

The first OTA is chopped every cycle, at its input, at its folding nodes and at its PMOS load sources, so the slices' offset and flicker noise are weighted by alternating CoI weights. The second integrator is not chopped. Its input pair is sized for a 3 sigma offset of 3.8 mV (Pelgrom estimate with the kit's coefficients), worth 0.15 mV at the input.

`pd` powers the bias, slices and comparator down at once and clears the logic asynchronously. Release is synchronous, and the control waits 16 cycles for the bias before cycle 0. The first valid code comes 168 to 169 clock cycles after `pd` falls.

The usable input range is ±0.9 FS (±0.45 V). The ideal loop stays within 0.2% FS only up to 0.953 FS, and an overload above the usable range is cleared by the next reset. On transistors, the conversions at ±0.9 FS at tt and slow_cold are within 0.063% FS (DC input sweep document, commit a1af7ec); the overload case is not run yet.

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
| doc/ | design review findings and design failures |

## Building and checking

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13 built with libvvp, the IHP SG13G2 PDK under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 with pytest, and `signoff`, the sign-off tool on the build machine. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off.

| Command | What it does |
|---|---|
| `make rtl` | builds the control logic for d_cosim |
| `make gmid` | builds the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos |
| `make ideal` | runs the ideal loop and prints its codes and swings |
| `make sim` | one conversion at +0.7 FS at tt, printing the code and its error |
| `make sweep` | conversions at seven DC inputs from -0.9 to +0.9 FS at tt and slow_cold, outside CI, tabled in the DC input sweep document |
| `make check` | all of the project's tests |
| `make signoff` | the whole sign-off, `signoff run signoff/eupslice.toml` |
| `bash .ci/run` | what CI runs: install, build, `make check`, the whole sign-off, and the pending list |

The test command is `make check`.

## Run times

One conversion deck at tt took 10.9 minutes of wall time on one thread (+0.7 FS, 165 clock cycles of transient with the logic co-simulated, 653 s) in the clean-clone CI run of commit a1af7ec, eight decks side by side on 8 cores, and each -0.7 FS deck, which holds two conversions, about 21 minutes (1,177 to 1,260 s). The whole `bash .ci/run` took 33.3 minutes of wall time (1,996 s), against the 30 minutes it aims at; a second clean-clone run on commit 409933f, which changed only documents and the pending list, gave the same figures and stops in 33.0 minutes (1,983 s). The first cut's decks took about 10.5 and 20 minutes in the clean-clone run of commit 11e7b20, and its CI 31.7 to 58.6 minutes in three clean-clone runs: the machine's speed changes between runs by nearly a factor of two, so the Newton iteration counts below are the measure of the decks' cost. The plan's budget is 3 CPU minutes a deck, and the next stage's 6.

A profile of the first 20 us of that deck (ngspice on the deck that `signoff sim` writes for commit a1af7ec, schematic) counts 38,785 Newton iterations and 6,810 accepted time points with this clock generator, against 41,009 and about 6,050 for the first cut's. One converting cycle of the first cut, logged point by point, took about 1,340 iterations: about 480 in the 12 ns after the rising clock, 710 in the 15 ns after the falling clock and 140 in the rest, at 4 to 7 iterations an attempt at the edges. The co-simulated logic costs little (the same 20 us took 95 s with Icarus and 91 s with the control lines replayed from sources), and ideal clock phases in place of the clock generator took 29% fewer iterations. A generator of three delay units instead of six saved 6%, and the 0.1 pF loads that the stops need (below) gave most of it back, because each delayed edge now lasts about 1 ns.

The one stop on 'timestep too small' examined with ngspice's debug output ran into this: one time step whose Newton iterations ran away and left the whole solution NaN, from which each shorter retry started, because ngspice evaluates the kit's OSDI models (PSP 103, R3) at the last iterate without prediction or limiting. The other stops report no cause or name vinp, which fits the same mechanism: vinp is only the first node that the convergence test checks. The states saved before the stops show where it starts: a node that holds a few fF switched inside a long step. In a step of 0.3 to 0.6 ns, long after the last clock edge, a gate's current can move such a node many volts past its rails in one iteration. In the first cut six of seven stops fell at the rise of phi2, where the last of six RC delay units starts the phase drivers, the comparator's reset and the DAC drive inside one such step. The clock generator now has three delay units and 0.1 pF on every node that a delayed edge switches, and the comparator's SR latch has 0.1 pF on each node, because at fast_hot a step that held the rising clock settled the latch in its other state (15 times in one deck before the load was added). In the DC sweep the stops fell from 4 of 14 runs to 3 of 14, and in CI from three runs to two: mismatch sample 6 stops in the start-up, in a 16 ns step while the slices' bias settles, and pd_release at slow_cold at 7.1 us, 3 ns after a falling clock (not examined). The stops examined that remain fall in the StrongARM's regeneration, whose nodes are fast by design, and in the start-up's long steps. The design failures document has the figures, under its second, third and fourth passes on the converter.

## Open items

Everything not met or not built yet is listed in `signoff/pending`, which CI prints. At this stage that is the behavioural model and its SNDR and agreement rows, the common-centroid layout of `int1_core` with its extraction, the planted faults and the datasheet. The review of the first cut (R9 to R17 of the design review findings) is open as well: the mismatch and pd_release runs that stop, the run time, and the repairs listed there.
