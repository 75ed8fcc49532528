* SUPPLIES
* Everything ramps up from zero in the deck's t_ramp, so the operating point
* is trivial and the bias starts as it does on the board.
vint1 vdd_int1 0 pwl(0 0 {t_ramp} {vdd})
vana vdd_ana 0 pwl(0 0 {t_ramp} {vdd})
vdig vdd_dig 0 pwl(0 0 {t_ramp} {vdd})

* REFERENCE AND COMMON MODE
* Board buffer of 1 Ohm with 100 nF, then 0.3 Ohm and 1.5 nH of package and a 1 pF pad.
* The on-chip decoupling is in the top level.
vrp vrp_src 0 pwl(0 0 {t_ramp} {vcm + vref / 2})
rrp vrp_src vrp_board 1
crp vrp_board 0 100n
rrp_pkg vrp_board vrp_pkg 0.3
lrp_pkg vrp_pkg vrefp 1.5n
cpad_rp vrefp 0 1p
vrn vrn_src 0 pwl(0 0 {t_ramp} {vcm - vref / 2})
rrn vrn_src vrn_board 1
crn vrn_board 0 100n
rrn_pkg vrn_board vrn_pkg 0.3
lrn_pkg vrn_pkg vrefn 1.5n
cpad_rn vrefn 0 1p
vcms vcm_src 0 pwl(0 0 {t_ramp} {vcm})
rcm vcm_src vcm_board 1
ccm vcm_board 0 100n
rcm_pkg vcm_board vcm_pkg 0.3
lcm_pkg vcm_pkg vcm 1.5n
cpad_cm vcm 0 1p

* INPUT PINS
* Pad and ESD behind the deck's 1 kOhm multiplexer source
cpad_inp vinp 0 1.5p
cpad_inn vinn 0 1.5p

* CLOCK, RESET AND POWER-DOWN
* The clock comes from a 50 Ohm driver with 0.1 ns edges. Each pin has 1 pF of pad,
* so the pin's edge is set by 50 Ohm and 1 pF (about 0.1 ns, 10 to 90%). The
* source's edge is a breakpoint at each end, so the solver's steps are a few
* tens of ps while the first clock gate switches. With 0.5 ns edges the steps
* on the ramp grew to 0.15 ns and a step that held the gate's whole edge
* ended a run (design failures document, passes on the converter).
* A zero-volt source in series adds one breakpoint 0.3 ns before each rising
* edge, so the solver meets the edge with steps of tens of ps. Two runs whose
* steps reached 20 ns right up to a rising edge stopped on it (design failures
* document, a rising edge after long steps). Its other corners fall on the
* clock's own.
* Sixteen more corners, every 0.25 ns from 1.1 to 4.85 ns after each falling
* edge, hold the solver's steps under about 0.13 ns while the StrongARM's
* outputs rise together and regenerate. Without them a conversion stopped in
* that rise (design failures document, corners in the comparator's decision).
* They start with the first strobe, the falling edge of cycle 0, 18 rising
* edges after the release, because the strobe is off while the phases stop.
.param t_strobe = {100n + 22.5 * period}
vclk clk_a 0 pulse(0 {vdd} 100n 0.1n 0.1n {period/2 - 0.1n} {period})
vpre clk_b clk_a pulse(0 0 {100n - 0.3n} 0.3n 0.1n {period/2} {period})
vcorner1 clk_c clk_b pulse(0 0 {t_strobe + 1.1n} 0.25n 0.25n 0.25n {period})
vcorner2 clk_d clk_c pulse(0 0 {t_strobe + 2.1n} 0.25n 0.25n 0.25n {period})
vcorner3 clk_e clk_d pulse(0 0 {t_strobe + 3.1n} 0.25n 0.25n 0.25n {period})
vcorner4 clk_src clk_e pulse(0 0 {t_strobe + 4.1n} 0.25n 0.25n 0.25n {period})
rclk clk_src clk 50
cpad_clk clk 0 1p
vrst rst_n_src 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_n_src rst_n 1k
cpad_rst rst_n 0 1p
* pd follows the supplies up and is released at the deck's t_release, with a 2 ns fall
vpd pd_src 0 pwl(0 0 {t_ramp} {vdd} {t_release} {vdd} {t_release + 2n} 0)
rpd pd_src pd 1k
cpad_pd pd 0 1p

* CONVERTER
.include $ROOT/circuits/int1_core.spice
.include $ROOT/circuits/int1.spice
.include $ROOT/circuits/int2.spice
.include $ROOT/circuits/eupslice.spice
xdut vinp vinn vrefp vrefn vcm clk pd ctl_rst ctl_chop ctl_sl_en ctl_phase_en d ibtest vdd_int1 vdd_ana vdd_dig 0 eupslice
* ibtest: diode-connected PMOS, as a second channel's bias input would load it
vtest vdd_test 0 pwl(0 0 {t_ramp} {vdd})
xmtest ibtest ibtest vdd_test vdd_test sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOGIC
aadc [clk rst_n pd d] [dclk drst_n dpd dd] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p
actl [dclk drst_n dpd dd] [dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0
+ dvalid dch_next drst dchop dsl_en dphase_en] ctrl
* irreversible: Icarus cannot step back when ngspice rejects a time step, so
* the logic only sees accepted time points.
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/eupslice_ctrl.vvp"] delay=10p irreversible=1
adac [drst dchop dsl_en dphase_en dvalid dch_next dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [ctl_rst ctl_chop ctl_sl_en ctl_phase_en valid ch_next q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* DELAYED VALID
* The run halts on valid_late, 20 ns after valid, so that dout is read while
* valid is still high.
avalid_delay dvalid dvalid_late valid_delay
.model valid_delay d_buffer rise_delay=20n fall_delay=20n
avalid_late [dvalid_late] [valid_late] to_analog
