* first integrator loop gain, one and four slices, phi1 and phi2
.include $ROOT/circuits/int1_core.spice
.include $ROOT/circuits/int1.spice

* Phase levels (1 = high), switched between runs by alterparam
.param ph1=0 ph2=1 dp=1 sle=1 chopv=0 rstv=0 vos=0
.param kv=1 ki=0 kn=-1

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 1k
vrps vrps 0 {vcm+vref/2}
rrp vrps vrefp 1k
vrns vrns 0 {vcm-vref/2}
rrn vrns vrefn 1k
vins vins 0 {vcm}
rinp vins vinp 1k
rinn vins vinn 1k

* BIAS
* The bias block makes vcmi and ib1 as on chip, powered up from the bench supply.
vpd pd 0 0
vpdb pd_b 0 {vdd}
xbias pd pd_b ib1 ib2 ibtest vcmi vdd 0 bias
xl_ib2 ib2 ib2 vdd vdd sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ ota2's bias diode
xl_ibtest ibtest ibtest vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ a second channel's bias input

* FROZEN CLOCKS AND CONTROLS
vp1 p1s 0 {vdd*ph1}
vp1b p1bs 0 {vdd*(1-ph1)}
vp2 p2s 0 {vdd*ph2}
vp2b p2bs 0 {vdd*(1-ph2)}
vdp dps 0 {vdd*dp*ph2}
vdpb dpbs 0 {vdd*(1-dp*ph2)}
vdn dns 0 {vdd*(1-dp)*ph2}
vdnb dnbs 0 {vdd*(1-(1-dp)*ph2)}
vch chs 0 {vdd*chopv}
vchb chbs 0 {vdd*(1-chopv)}
vsl sls 0 {vdd*sle}
vslb slbs 0 {vdd*(1-sle)}
rp1 p1s phi1 1k
rp1e p1s phi1e 1k
rp1b p1bs phi1_b 1k
rp1eb p1bs phi1e_b 1k
rp2 p2s phi2 1k
rp2b p2bs phi2_b 1k
rdp dps dacp 1k
rdpb dpbs dacp_b 1k
rdn dns dacn 1k
rdnb dnbs dacn_b 1k
rch chs chop 1k
rchb chbs chop_b 1k
rsl sls sl_en 1k
rslb slbs sl_en_b 1k
vrst rsts 0 {vdd*rstv}
vrstb rstbs 0 {vdd*(1-rstv)}
rrst rsts rst 1k
rrstb rstbs rst_b 1k

* FIRST INTEGRATOR
* The periphery and core are placed here as int1 places them, with a probe in the wire from
* the slice outputs (op, on) to v1.
xcore bp bn tp tn sp sn gpc gn op on v1p v1n ib1 vbn vbsc vbcn vbcp vctrl sl_en sl_en_b chop chop_b vdd 0 int1_core
xperiphery vinp vinn vrefp vrefn vcm vcmi ib1 v1p v1n bp bn tp tn sp sn gp gn vbn vbsc vbcn vbcp vctrl phi1 phi1_b phi1e phi1e_b phi2 phi2_b rst rst_b dacp dacp_b dacn dacn_b chop chop_b vdd 0 int1_periphery

* OFFSET
* Input offset of the slices for the reset residue case, zero in the loop runs
vos gpc gp dc {vos}

* LOOP PROBE
* Tian's method: one run with a series voltage, one with a shunt current, at both outputs.
* kn = -1 probes the differential loop and kn = 1 the common-mode loop.
vzp v1p op dc 0 ac {0.5*kv}
vzn v1n on dc 0 ac {0.5*kv*kn}
izp 0 op dc 0 ac {0.5*ki}
izn 0 on dc 0 ac {0.5*ki*kn}

* OPERATING POINT AIDS
* In a frozen phase the summing nodes and vctrl hold charge only. These resistors give .op
* the levels that the switched circuit reaches, and are far above every impedance at 1 kHz.
* bcmfb is the one behavioural source. It only sets vctrl's operating point, because its
* 10 MOhm path into the gate load of vctrl opens far below the common-mode crossover.
rfp sp v1p 1G
rfn sn v1n 1G
rgp sp vcmi 10Meg
rgn sn vcmi 10Meg
bcmfb cmref 0 v = v(xperiphery.vbref) + (v(v1p) + v(v1n))/2 - v(vcm)
rcmfb cmref vctrl 10Meg
* .op starts the outputs at vcm, where the CMFB holds them.
.nodeset v(v1p)={vcm} v(v1n)={vcm} v(op)={vcm} v(on)={vcm}

* NEXT STAGES
* int2 samples v1 on 0.1 pF and the summer on 60 fF, both in phi1 through gates near 50 kOhm.
xm_l2np v1p phi1 l2p 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_l2pp v1p phi1_b l2p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs2p t2p l2p cap_cmim w=8.12u l=8.12u
xm_t2p t2p phi1e vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_l2nn v1n phi1 l2n 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_l2pn v1n phi1_b l2n vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs2n t2n l2n cap_cmim w=8.12u l=8.12u
xm_t2n t2n phi1e vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_lsnp v1p phi1 lsp 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_lspp v1p phi1_b lsp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcsump tsp lsp cap_cmim w=6.2u l=6.2u
xm_tsp tsp phi1e vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_lsnn v1n phi1 lsn 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_lspn v1n phi1_b lsn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcsumn tsn lsn cap_cmim w=6.2u l=6.2u
xm_tsn tsn phi1e vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_l2p l2p 0 3f     $ wire load estimate
cw_l2n l2n 0 3f     $ wire load estimate
cw_lsp lsp 0 3f     $ wire load estimate
cw_lsn lsn 0 3f     $ wire load estimate
* Both switches of each capacitor are open in phi2, so its plates float. These paths give
* .op their levels and carry nothing at the loop's frequencies.
rop_l2p l2p v1p 1G
rop_l2n l2n v1n 1G
rop_t2p t2p vcmi 1G
rop_t2n t2n vcmi 1G
rop_lsp lsp v1p 1G
rop_lsn lsn v1n 1G
rop_tsp tsp vcmi 1G
rop_tsn tsn vcmi 1G

* TOP-LEVEL WIRES
cw_v1p v1p 0 20f
cw_v1n v1n 0 20f
cw_vcmi vcmi 0 40f

.control
set num_threads=1
let pm = vector(16)
let gain = vector(16)
let ugf = vector(16)
let beta = vector(16)
let case = 0

* CASES
* 0-7 differential, 8-15 common mode; in each, chop low then high, four then one slice,
* phi2 then phi1
foreach mode -1 1
  foreach chopping 0 1
    foreach slices 1 0
      foreach phase 2 1
        if $phase = 2
          alterparam ph1=0
          alterparam ph2=1
        else
          alterparam ph1=1
          alterparam ph2=0
        end
        alterparam chopv=$chopping
        alterparam sle=$slices
        alterparam kn=$mode

        alterparam kv=1
        alterparam ki=0
        reset
        ac dec 20 100 10g
        let va = v(op) + $mode * v(on)
        let vb = v(v1p) + $mode * v(v1n)
        let vin = v(gpc) - v(gn)
        let tv = -va/vb
        let aol = (va/vin)
        * Feedback factor at 1 MHz, where the operating-point resistors are open and the OTA
        * input capacitance is in the network
        if $mode = -1
          let feedback = abs(vin/vb)
          let beta_at = -1
          meas ac beta_at find feedback at=1e6
          let beta[case] = beta_at
        end
        set vplot = $curplot

        alterparam kv=0
        alterparam ki=1
        reset
        ac dec 20 100 10g
        let ix = -(i(vzp) + $mode * i(vzn))
        let iy = ix - 1
        let ti = -iy/ix
        let tv = {$vplot}.tv
        let tloop = (tv*ti - 1)/(tv + ti + 2)
        let tdb = db(tloop)
        let tph = 180/pi*cph(tloop)

        * A failed meas keeps the value it finds, so both start from values that fail the
        * margin rows: a case without a 0 dB crossing gives -180 degrees.
        let fc = -1
        let phc = -360
        meas ac fc when tdb=0 fall=1
        meas ac phc find tph at=fc
        let pm[case] = 180 + phc
        let ugf[case] = fc
        if $mode = -1
          let gain[case] = db(abs({$vplot}.aol[0]))
        end
        let case = case + 1
        destroy {$vplot}
      end
    end
  end
end

* RESET RESIDUE
* v1 left by the offset current of four slices in the output-side reset switches
alterparam ph1=0
alterparam ph2=1
alterparam chopv=0
alterparam sle=1
alterparam kv=0
alterparam ki=0
alterparam rstv=1
alterparam vos=1.25m
reset
op
let reset_residue_uv = 1e6 * (v(v1p) - v(v1n))

* RESULTS
let pm_four_deg = min(min(pm[0], pm[1]), min(pm[4], pm[5]))
let pm_one_deg = min(min(pm[2], pm[3]), min(pm[6], pm[7]))
let gain_four_db = min(min(gain[0], gain[1]), min(gain[4], gain[5]))
let gain_one_db = min(min(gain[2], gain[3]), min(gain[6], gain[7]))
let cm_pm_deg = pm[8]
let k = 9
while k < 16
  let cm_pm_deg = min(cm_pm_deg, pm[k])
  let k = k + 1
end
print pm ugf gain
print beta
print pm_one_deg pm_four_deg gain_one_db gain_four_db cm_pm_deg reset_residue_uv
.endc
.end
