integrator reset from a used converter, both integrators charged at the end of a conversion

.include $ROOT/circuits/int1_core.spice
.include $ROOT/circuits/int1.spice
.include $ROOT/circuits/int2.spice

.param period = 666.667n
.param t_first = 100n
.param t_cycle0 = {t_first + period}
.param t_cycle1 = {t_cycle0 + period}
.param t_cycle2 = {t_cycle1 + period}
* Each control edge starts 0.12 ns after the clock source's edge, where the co-simulated
* logic sees the clock pin cross half the supply and answers 20 ps later.
.param t_logic = 0.12n
.param t_edge = 0.2n
.csparam t_cycle0 = {t_cycle0}
.csparam t_residue = {t_cycle2 + 200n}
.csparam t_stop = {t_cycle2 + 250n}

* STARTING STATE
* Largest swings of the ideal loop at 0.9 FS (make ideal), differential
.param v1_peak = 0.25
.param v2_peak = 0.611
* The run starts in phi2 of cycle 148 and cycle 149 integrates one DAC step (vref/3 on v1,
* decision held low) and v1/3 on v2, so both start that much short of their peaks.
.param v1_ic = {v1_peak - vref / 3}
.param v2_ic = {v2_peak - v1_ic / 3}
* Levels of the floating nodes, replaced by the first operating point's values
.param rst_hold = 1
.param vcmi_ic = 0.29
.param vctrl_ic = 0.7
.param vcmfb_ic = 0.4

* SUPPLIES
vint1 vdd_int1 0 {vdd}
vana vdd_ana 0 {vdd}
vdig vdd_dig 0 {vdd}

* REFERENCE AND COMMON MODE
* Board buffer of 1 Ohm with 100 nF and 0.3 Ohm of package, without its inductance, into the
* on-chip decoupling of the top level
vrp vrp_src 0 {vcm + vref / 2}
rrp vrp_src vrp_board 1
crp vrp_board 0 100n
rrp_pkg vrp_board vrefp 0.3
cpad_rp vrefp 0 1p
vrn vrn_src 0 {vcm - vref / 2}
rrn vrn_src vrn_board 1
crn vrn_board 0 100n
rrn_pkg vrn_board vrefn 0.3
cpad_rn vrefn 0 1p
vcms vcm_src 0 {vcm}
rcm vcm_src vcm_board 1
ccm vcm_board 0 100n
rcm_pkg vcm_board vcm 0.3
cpad_cm vcm 0 1p
xrd_vrefp vrefp dc_vrefp 0 rppd w=20u l=1u
xcd_vrefp dc_vrefp 0 cap_cmim w=40u l=40u m=4
xrd_vrefn vrefn dc_vrefn 0 rppd w=20u l=1u
xcd_vrefn dc_vrefn 0 cap_cmim w=40u l=40u m=4
xrd_vcm vcm dc_vcm 0 rppd w=20u l=1u
xcd_vcm dc_vcm 0 cap_cmim w=40u l=40u m=4

* INPUT
* Zero differential input behind the multiplexer's 1 kOhm, with pad and ESD
vins vin_src 0 {vcm}
rinp vin_src vinp 1k
rinn vin_src vinn 1k
cpad_inp vinp 0 1.5p
cpad_inn vinn 0 1.5p

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {t_first} 0.1n 0.1n {period / 2 - 0.1n} {period})
rclk clk_src clk 50
cpad_clk clk 0 1p

* POWER-DOWN
vpd pd_src 0 0
rpd pd_src pd 1k
cpad_pd pd 0 1p

* CONTROL LINES
* Levels of cycle 149 (reset released, chop high, slices 1 to 3 off), then cycles 0 to 2
vrst ctl_rst 0 pwl(0 {vdd * rst_hold}
+ {t_cycle0 + t_logic} {vdd * rst_hold} {t_cycle0 + t_logic + t_edge} {vdd}
+ {t_cycle2 + t_logic} {vdd} {t_cycle2 + t_logic + t_edge} 0)
vchop ctl_chop 0 pwl(0 {vdd}
+ {t_cycle0 + t_logic} {vdd} {t_cycle0 + t_logic + t_edge} 0
+ {t_cycle1 + t_logic} 0 {t_cycle1 + t_logic + t_edge} {vdd}
+ {t_cycle2 + t_logic} {vdd} {t_cycle2 + t_logic + t_edge} 0)
vsl_en ctl_sl_en 0 pwl(0 0 {t_cycle0 + t_logic} 0 {t_cycle0 + t_logic + t_edge} {vdd})
* Between conversions the logic keeps the phases running
vphase_en ctl_phase_en 0 {vdd}

* BIAS AND CLOCK PHASES
xbias pd pd_b ib1 ib2 ibtest vcmi vdd_ana 0 bias
xl_ibtest ibtest ibtest vdd_ana vdd_ana sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ a second channel's bias input
xclk clk phase_en phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b clkc vdd_dig 0 clockgen

* LOOP
xint1 vinp vinn vrefp vrefn vcm vcmi ib1 v1p v1n phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b
+ dacp dacp_b dacn dacn_b rst rst_b chop chop_b sl_en sl_en_b vdd_int1 0 int1
xint2 v1p v1n vcm vcmi ib2 v2p v2n phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b rst rst_b vdd_ana 0 int2
xsum vinp vinn v1p v1n v2p v2n vcm vcmi sump sumn phi1e phi1e_b phi2 phi2_b vdd_ana 0 ffsum

* DAC DRIVES
* The comparator's DAC gates, with its decision held low, so dacn follows phi2
xdacpb dacp_b phi2 0 vdd_ana 0 sg13g2_nand2_2
xdacp dacp dacp_b vdd_ana 0 sg13g2_inv_2
xdacnb dacn_b phi2 vdd_ana vdd_ana 0 sg13g2_nand2_2
xdacn dacn dacn_b vdd_ana 0 sg13g2_inv_2

* LOGIC DRIVERS
xbrst rst ctl_rst vdd_dig 0 sg13g2_buf_4
xirst rst_b rst vdd_dig 0 sg13g2_inv_4
xbchop chop ctl_chop vdd_dig 0 sg13g2_buf_4
xichop chop_b chop vdd_dig 0 sg13g2_inv_4
xben sl_en ctl_sl_en vdd_dig 0 sg13g2_buf_2
xien sl_en_b sl_en vdd_dig 0 sg13g2_inv_2
xbpe phase_en ctl_phase_en vdd_dig 0 sg13g2_buf_1
xbpd pd_int pd vdd_dig 0 sg13g2_buf_2
xipd pd_b pd_int vdd_dig 0 sg13g2_inv_2

* WIRE LOADS
* wire load estimate, as in the top level and the comparator
cw_rst rst 0 40f
cw_rst_b rst_b 0 40f
cw_chop chop 0 40f
cw_chop_b chop_b 0 40f
cw_sl_en sl_en 0 30f
cw_sl_en_b sl_en_b 0 30f
cw_phase_en phase_en 0 5f
cw_pd pd_int 0 20f
cw_pd_b pd_b 0 20f
cw_v1p v1p 0 20f
cw_v1n v1n 0 20f
cw_v2p v2p 0 15f
cw_v2n v2n 0 15f
cw_vcmi vcmi 0 40f
cw_dc_vrefp dc_vrefp 0 5f
cw_dc_vrefn dc_vrefn 0 5f
cw_dc_vcm dc_vcm 0 5f
cw_dacp dacp 0 10f
cw_dacp_b dacp_b 0 10f
cw_dacn dacn 0 10f
cw_dacn_b dacn_b 0 10f

* CHARGED INTEGRATORS
* .ic puts the swings on Ci1 and Ci2 directly, because reaching them through the loop takes the
* comparator and most of a conversion. Every node that holds only charge in phi2 is set too, at
* the level that the reset gives it, and the phases then run for cycle 149 before the reset.
.ic v(v1p)={vcm + v1_ic / 2} v(v1n)={vcm - v1_ic / 2}
+ v(xint1.sp)={vcmi_ic} v(xint1.sn)={vcmi_ic} v(xint1.vctrl)={vctrl_ic}
.ic v(v2p)={vcm + v2_ic / 2} v(v2n)={vcm - v2_ic / 2}
+ v(xint2.sum_p)={vcmi_ic} v(xint2.sum_n)={vcmi_ic} v(xint2.vcmfb)={vcmfb_ic}
+ v(xint2.xnetwork.bot_p)={vcm} v(xint2.xnetwork.bot_n)={vcm}

.option method=gear reltol=1e-3
.control
set num_threads=1
save v(v1p) v(v1n) v(v2p) v(v2n) v(vcmi) v(xint1.vctrl) v(xint2.vcmfb)

* RESET LEVELS
* An operating point with the reset switches closed gives the levels of the charge-only
* nodes at this corner. .ic does not act on a plain op.
op
let vcmi_level = v(vcmi)
let vctrl_level = v(xint1.vctrl)
let vcmfb_level = v(xint2.vcmfb)
print vcmi_level vctrl_level vcmfb_level
alterparam vcmi_ic = $&vcmi_level
alterparam vctrl_ic = $&vctrl_level
alterparam vcmfb_ic = $&vcmfb_level
alterparam rst_hold = 0
reset

* CYCLES 149 TO 2
tran 2n $&t_stop 0 5n
rusage traniter tranpoints trantime
let v1_diff = v(v1p) - v(v1n)
let v2_diff = v(v2p) - v(v2n)
meas tran v1_start find v1_diff at=$&t_cycle0
meas tran v2_start find v2_diff at=$&t_cycle0
meas tran v1_end find v1_diff at=$&t_residue
meas tran v2_end find v2_diff at=$&t_residue
let v1_start_mv = 1e3 * v1_start
let v2_start_mv = 1e3 * v2_start
let v1_residue_mv = 1e3 * abs(v1_end)
let v2_residue_mv = 1e3 * abs(v2_end)
print v1_start_mv v2_start_mv
print v1_residue_mv v2_residue_mv
.endc
.end
