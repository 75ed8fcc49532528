second integrator loop gain, differential and common mode, in phi2 and phi1

.include $ROOT/circuits/int2.spice

.param phase2 = 1
.param mode_dm = 1
.param vinj = 1
.param iinj = 0

* SUPPLIES AND REFERENCES
vana vdd_ana 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm 1k

* BIAS
* The bias block makes vcmi and ib2 as on chip, powered up from the bench supply.
vpdb pd_b 0 {vdd}
xbias pd pd_b ib1 ib2 ibtest vcmi vdd_ana 0 bias
xl_ib1 ib1 ib1 vdd_ana vdd_ana sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ int1's bias diode
xl_ibtest ibtest ibtest vdd_ana vdd_ana sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ a second channel's bias input

* PHASE LEVELS
vphi1 phi1_s 0 {vdd * (1 - phase2)}
vphi1b phi1b_s 0 {vdd * phase2}
vphi2 phi2_s 0 {vdd * phase2}
vphi2b phi2b_s 0 {vdd * (1 - phase2)}
vrst rst_s 0 0
vrstb rstb_s 0 {vdd}
rphi1 phi1_s phi1 1k
rphi1e phi1_s phi1e 1k
rphi1b phi1b_s phi1_b 1k
rphi1eb phi1b_s phi1e_b 1k
rphi2 phi2_s phi2 1k
rphi2e phi2_s phi2e 1k
rphi2b phi2b_s phi2_b 1k
rphi2eb phi2b_s phi2e_b 1k
rrst rst_s rst 1k
rrstb rstb_s rst_b 1k
vclkc clkc 0 0
vpd pd 0 0

* FIRST INTEGRATOR OUTPUT AND INPUT
rv1p vcm v1p 1k
rv1n vcm v1n 1k
rinp vcm vinp 1k
rinn vcm vinn 1k

* SECOND INTEGRATOR
* int2 is instantiated as its two halves so that the probes sit between the OTA outputs and the network.
xota sum_n sum_p outp outn vcmfb vbnref ib2 vdd_ana 0 ota2
xnetwork v1p v1n vcm vcmi v2p v2n sum_p sum_n vcmfb vbnref phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b rst rst_b vdd_ana 0 int2_network

* LOAD
xsum vinp vinn v1p v1n v2p v2n vcm vcmi sump sumn phi1 phi1_b phi2 phi2_b vdd_ana 0 ffsum
xcomp sump sumn clkc phi2 pd d d_b dacp dacp_b dacn dacn_b vdd_ana 0 comparator

* TOP-LEVEL WIRES
cw_v1p v1p 0 20f
cw_v1n v1n 0 20f
cw_v2p v2p 0 15f
cw_v2n v2n 0 15f
cw_vcmi vcmi 0 40f

* LOOP PROBES
* The loop gain comes from Tian's method. One run injects a voltage in series with each OTA output
* and a second run a current into the network side, so the loop is never opened.
vprobe_p v2p outp dc 0 ac {vinj * (mode_dm ? 0.5 : 1)}
vprobe_n v2n outn dc 0 ac {vinj * (mode_dm ? -0.5 : 1)}
iprobe_p 0 v2p dc 0 ac {iinj * (mode_dm ? 0.5 : 1)}
iprobe_n 0 v2n dc 0 ac {iinj * (mode_dm ? -0.5 : 1)}

* OPERATING POINT
* The summing nodes and vcmfb hold only charge. 100 MOhm paths give them the operating point that the
* switched circuit settles to (summing nodes at vcmi with the outputs at vcm, vcmfb at vbnref plus the
* output common-mode error) and are open well below the crossover frequencies. The behavioural sources
* only set these levels, through their 100 MOhm paths, and vcmi is the bias block's at each temperature.
bshift_p dc_p sum_p v = v(vcm) - v(vcmi)
bshift_n dc_n sum_n v = v(vcm) - v(vcmi)
rdc_p v2p dc_p 100meg
rdc_n v2n dc_n 100meg
bcmfb cmfb_set 0 v = v(vbnref) + 0.5 * (v(v2p) + v(v2n)) - {vcm}
rcmfb cmfb_set vcmfb 100meg
.nodeset v(v2p)=0.6 v(v2n)=0.6 v(outp)=0.6 v(outn)=0.6 v(sum_p)=0.3 v(sum_n)=0.3 v(vcmfb)=0.42

.control
set num_threads=1
save v2p v2n outp outn sum_p sum_n vprobe_p#branch vprobe_n#branch

* PHI2 THEN PHI1, EACH DIFFERENTIAL AND COMMON MODE, VOLTAGE THEN CURRENT INJECTION
foreach level 1 0
  alterparam phase2 = $level
  foreach mode 1 0
    alterparam mode_dm = $mode
    alterparam vinj = 1
    alterparam iinj = 0
    reset
    ac dec 20 10 10g
    alterparam vinj = 0
    alterparam iinj = 1
    reset
    ac dec 20 10 10g
  end
end

* LOOP GAINS
* Plots ac1 to ac8 hold phi2 (dm v, dm i, cm v, cm i) and then phi1 in the same order.
let dm2_v = ac1.v(v2p) - ac1.v(v2n)
let dm2_i = ac1.vprobe_p#branch - ac1.vprobe_n#branch
let dm2_v2 = ac2.v(v2p) - ac2.v(v2n)
let dm2_i2 = ac2.vprobe_p#branch - ac2.vprobe_n#branch
let loop_dm2 = -1 / (1 - 1 / (2 * (dm2_i * dm2_v2 - dm2_v * dm2_i2) + dm2_v + dm2_i2))
let cm2_v = (ac3.v(v2p) + ac3.v(v2n)) / 2
let cm2_i = (ac3.vprobe_p#branch + ac3.vprobe_n#branch) / 2
let cm2_v2 = (ac4.v(v2p) + ac4.v(v2n)) / 2
let cm2_i2 = (ac4.vprobe_p#branch + ac4.vprobe_n#branch) / 2
let loop_cm2 = -1 / (1 - 1 / (2 * (cm2_i * cm2_v2 - cm2_v * cm2_i2) + cm2_v + cm2_i2))
let dm1_v = ac5.v(v2p) - ac5.v(v2n)
let dm1_i = ac5.vprobe_p#branch - ac5.vprobe_n#branch
let dm1_v2 = ac6.v(v2p) - ac6.v(v2n)
let dm1_i2 = ac6.vprobe_p#branch - ac6.vprobe_n#branch
let loop_dm1 = -1 / (1 - 1 / (2 * (dm1_i * dm1_v2 - dm1_v * dm1_i2) + dm1_v + dm1_i2))
let cm1_v = (ac7.v(v2p) + ac7.v(v2n)) / 2
let cm1_i = (ac7.vprobe_p#branch + ac7.vprobe_n#branch) / 2
let cm1_v2 = (ac8.v(v2p) + ac8.v(v2n)) / 2
let cm1_i2 = (ac8.vprobe_p#branch + ac8.vprobe_n#branch) / 2
let loop_cm1 = -1 / (1 - 1 / (2 * (cm1_i * cm1_v2 - cm1_v * cm1_i2) + cm1_v + cm1_i2))
* The OTA's own gain is solved from both phi2 differential runs, with the OTA taken as a Norton
* source (output current = Gm vin - vout / Zout), so that neither injection disturbs it.
let ota_in1 = ac1.v(sum_n) - ac1.v(sum_p)
let ota_out1 = ac1.v(outp) - ac1.v(outn)
let ota_io1 = ac1.vprobe_n#branch - ac1.vprobe_p#branch
let ota_in2 = ac2.v(sum_n) - ac2.v(sum_p)
let ota_out2 = ac2.v(outp) - ac2.v(outn)
let ota_io2 = ac2.vprobe_n#branch - ac2.vprobe_p#branch
let ota_gain = db((ota_out1 * ota_io2 - ota_io1 * ota_out2) / (ota_in1 * ota_io2 - ota_in2 * ota_io1))
* Feedback factor in phi2 at 1 MHz, from the network side of the probe to the OTA input
let feedback_dm2 = abs(ota_in1 / dm2_v)

* MARGINS
* Failed measurements leave these start values, which fail the figures.
let mag_dm2 = db(loop_dm2)
let mag_cm2 = db(loop_cm2)
let mag_dm1 = db(loop_dm1)
let mag_cm1 = db(loop_cm1)
let phase_dm2 = 180 / pi * cph(loop_dm2)
let phase_cm2 = 180 / pi * cph(loop_cm2)
let phase_dm1 = 180 / pi * cph(loop_dm1)
let phase_cm1 = 180 / pi * cph(loop_cm1)
let ugf_dm2 = -1e6
let ugf_cm2 = -1e6
let ugf_dm1 = -1e6
let ugf_cm1 = -1e6
let at_dm2 = -360
let at_cm2 = -360
let at_dm1 = -360
let at_cm1 = -360
let low_gain = -999
let beta_phi2 = -1
meas ac ugf_dm2 when mag_dm2=0 fall=last
meas ac ugf_cm2 when mag_cm2=0 fall=last
meas ac ugf_dm1 when mag_dm1=0 fall=last
meas ac ugf_cm1 when mag_cm1=0 fall=last
meas ac at_dm2 find phase_dm2 at=ugf_dm2
meas ac at_cm2 find phase_cm2 at=ugf_cm2
meas ac at_dm1 find phase_dm1 at=ugf_dm1
meas ac at_cm1 find phase_cm1 at=ugf_cm1
meas ac low_gain find ota_gain at=10
meas ac beta_phi2 find feedback_dm2 at=1e6
let pm_phi2 = 180 + at_dm2
let pm_phi1 = 180 + at_dm1
let cm_phi2 = 180 + at_cm2
let cm_phi1 = 180 + at_cm1
let pm_deg = min(pm_phi2, pm_phi1)
let cm_pm_deg = min(cm_phi2, cm_phi1)
let gain_db = low_gain
let ugf_phi2_mhz = ugf_dm2 / 1e6
let ugf_phi1_mhz = ugf_dm1 / 1e6
echo pm_phi2_deg = $&pm_phi2
echo pm_phi1_deg = $&pm_phi1
echo cm_pm_phi2_deg = $&cm_phi2
echo cm_pm_phi1_deg = $&cm_phi1
echo ugf_phi2_mhz = $&ugf_phi2_mhz
echo ugf_phi1_mhz = $&ugf_phi1_mhz
echo pm_deg = $&pm_deg
echo cm_pm_deg = $&cm_pm_deg
echo gain_db = $&gain_db
echo beta_phi2 = $&beta_phi2
.endc
.end
