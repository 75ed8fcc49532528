comparator decision time and sign at 0.2 mV

.param uprev = -60m
.param utest = 0

* SUPPLIES
vana vdd_ana 0 {vdd}
vcomp vdd_comp 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 1k
vcmi_src vcmi_s 0 0.3
rcmi vcmi_s vcmi 1k
vhalf half 0 {vdd/2}

* CLOCKS
* A short first cycle presets the latch to the opposite decision, the second carries the test input.
* The summer's sampling phase (phi1e in the converter) falls just before clkc rises, and clkc falls
* before phi2, as the clock generator orders them.
vphi1 phi1_s 0 pwl(0n 0 70n 0 71n {vdd} 193n {vdd} 194n 0 299n 0 300n {vdd} 613n {vdd} 614n 0)
vphi1b phi1b_s 0 pwl(0n {vdd} 70n {vdd} 71n 0 193n 0 194n {vdd} 299n {vdd} 300n 0 613n 0 614n {vdd})
vphi2 phi2_s 0 pwl(0n {vdd} 60n {vdd} 61n 0 204n 0 205n {vdd} 289n {vdd} 290n 0 630n 0 631n {vdd})
vphi2b phi2b_s 0 pwl(0n 0 60n 0 61n {vdd} 204n {vdd} 205n 0 289n 0 290n {vdd} 630n {vdd} 631n 0)
vclkc clkc_s 0 pwl(0n 0 194n 0 195n {vdd} 284n {vdd} 285n 0 614n 0 615n {vdd})
vpd pd_s 0 pwl(0n {vdd} 40n {vdd} 41n 0)
rphi1 phi1_s phi1 1k
rphi1b phi1b_s phi1_b 1k
rphi2 phi2_s phi2 1k
rphi2b phi2b_s phi2_b 1k
rclkc clkc_s clkc 1k
rpd pd_s pd 1k

* INPUT
vinp inp_s 0 pwl(0 {vcm + uprev/2} 250n {vcm + uprev/2} 251n {vcm + utest/2})
vinn inn_s 0 pwl(0 {vcm - uprev/2} 250n {vcm - uprev/2} 251n {vcm - utest/2})
rinp inp_s vinp 1k
rinn inn_s vinn 1k
rv1p vcm v1p 1k
rv1n vcm v1n 1k
rv2p vcm v2p 1k
rv2n vcm v2n 1k

* SUMMER AND COMPARATOR
xsum vinp vinn v1p v1n v2p v2n vcm vcmi sump sumn phi1 phi1_b phi2 phi2_b vdd_ana 0 ffsum
xdut sump sumn clkc phi2 pd d d_b dacp dacp_b dacn dacn_b vdd_comp 0 comparator

* LOADS
* Logic input and the DAC transmission gates of the first integrator
xlogic d_logic d vdd_ana 0 sg13g2_buf_1
xdpn1 n1 dacp dn1 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdpn2 n2 dacp dn2 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdpp1 n1 dacp_b dn1 vdd_ana sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdpp2 n2 dacp_b dn2 vdd_ana sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdnn1 n1 dacn dn2 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdnn2 n2 dacn dn1 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdnp1 n1 dacn_b dn2 vdd_ana sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdnp2 n2 dacn_b dn1 vdd_ana sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
rref1 vcm dn1 10k
rref2 vcm dn2 10k
cn1 n1 0 50f
cn2 n2 0 50f

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(d) v(half) v(sump) v(sumn) v(xdut.lat_p) v(xdut.lat_n) vcomp#branch

* GAIN FROM U TO THE COMPARATOR INPUT
* Control vectors live in the const plot, and results are carried across plots as variables.
alterparam utest = 10m
reset
tran 0.2n 700n
meas tran top_p find v(sump) at=614n
meas tran top_n find v(sumn) at=614n
let value = top_p - top_n
set plus_value = "$&value"
alterparam utest = -10m
reset
tran 0.2n 700n
meas tran top_p find v(sump) at=614n
meas tran top_n find v(sumn) at=614n
let value = top_p - top_n
set minus_value = "$&value"
setplot const
let gain = ($plus_value - $minus_value) / 20m
echo summer_gain = $&gain

* TRIP POINT BY BISECTION
let low = -40m
let high = 40m
repeat 14
  let middle = (low + high) / 2
  let previous = 60m - 120m * (middle gt 0)
  alterparam utest = $&middle
  alterparam uprev = $&previous
  reset
  tran 0.2n 700n
  meas tran dend find v(d) at=695n
  meas tran level find v(half) at=695n
  let flag = dend gt level
  set flag_value = "$&flag"
  setplot const
  let above = $flag_value
  let high = above * middle + (1 - above) * high
  let low = above * low + (1 - above) * middle
end
let trip = (low + high) / 2
let offset_mv = 1000 * trip * gain
echo offset_mv = $&offset_mv

* DECISIONS AT +-0.2 MV
* A crossing that is not found leaves the start value of 1 s, which fails the decision time.
let strobe = 614.5e-9
let uplus = trip + 0.2m / gain
let uminus = trip - 0.2m / gain
alterparam utest = $&uplus
alterparam uprev = -60m
reset
tran 0.2n 700n
meas tran d_plus find v(d) at=695n
meas tran level find v(half) at=695n
let t_plus = 1
meas tran t_plus when v(d)=v(half) rise=1 from=600n
meas tran supply_avg avg i(vcomp) from=33.33n to=700n
let regen = v(xdut.lat_p) - v(xdut.lat_n)
let t_small = 0
let t_large = 1
meas tran t_small when regen=20m rise=1 from=614n
meas tran t_large when regen=200m rise=1 from=614n
let sign_plus = d_plus gt level
let delay_plus = 1e9 * (t_plus - strobe)
let supply_ua = -1e6 * supply_avg
let tau_plus = 1e12 * (t_large - t_small) / ln(10)
set sign_plus_value = "$&sign_plus"
set delay_plus_value = "$&delay_plus"
set supply_value = "$&supply_ua"
set tau_plus_value = "$&tau_plus"
alterparam utest = $&uminus
alterparam uprev = 60m
reset
tran 0.2n 700n
meas tran d_minus find v(d) at=695n
meas tran level find v(half) at=695n
let t_minus = 1
meas tran t_minus when v(d)=v(half) fall=1 from=600n
let regen = v(xdut.lat_n) - v(xdut.lat_p)
let t_small = 0
let t_large = 1
meas tran t_small when regen=20m rise=1 from=614n
meas tran t_large when regen=200m rise=1 from=614n
let sign_minus = d_minus gt level
let delay_minus = 1e9 * (t_minus - strobe)
let tau_minus = 1e12 * (t_large - t_small) / ln(10)
set sign_minus_value = "$&sign_minus"
set delay_minus_value = "$&delay_minus"
set tau_minus_value = "$&tau_minus"

* EXACT TIE AFTER EACH DECISION
* u = 0 after a decision of each sign must give the built-in imbalance's sign (d low) both times.
alterparam utest = 0
alterparam uprev = 60m
reset
tran 0.2n 700n
meas tran preset find v(d) at=400n
meas tran d_tie find v(d) at=695n
meas tran level find v(half) at=695n
let preset_high = preset gt level
let tie_after_high = d_tie gt level
set preset_high_value = "$&preset_high"
set tie_after_high_value = "$&tie_after_high"
alterparam uprev = -60m
reset
tran 0.2n 700n
meas tran preset find v(d) at=400n
meas tran d_tie find v(d) at=695n
meas tran level find v(half) at=695n
let preset_low = preset gt level
let tie_after_low = d_tie gt level
set preset_low_value = "$&preset_low"
set tie_after_low_value = "$&tie_after_low"

setplot const
let decide_ns = max($delay_plus_value, $delay_minus_value)
let tau_ps = max($tau_plus_value, $tau_minus_value)
echo decide_ns = $&decide_ns
echo tau_ps = $&tau_ps
echo sign_plus = $sign_plus_value
echo sign_minus = $sign_minus_value
echo preset_high = $preset_high_value
echo tie_after_high = $tie_after_high_value
echo preset_low = $preset_low_value
echo tie_after_low = $tie_after_low_value
echo supply_ua = $supply_value
.endc
.end
