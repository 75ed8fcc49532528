* first integrator noise across Cs1 in each frozen phase, one and four slices
.include $ROOT/circuits/int1_core.spice
.include $ROOT/circuits/int1.spice

.param ph1=1 ph2=0 sle=1

* SUPPLIES AND REFERENCES
* Low-impedance sources, like the board reference buffer. Every resistor in the sampling loop
* makes noise, so the sampled noise is kT/C and not a share of it.
vdd vdd 0 {vdd}
vcms vcms 0 {vcm}
rcm vcms vcm 50
vrps vrps 0 {vcm+vref/2}
rrp vrps vrefp 50
vrns vrns 0 {vcm-vref/2}
rrn vrns vrefn 50
vins vins 0 {vcm} ac 1
rinp vins vinp 50
rinn vins vinn 50

* BIAS
* The bias block makes vcmi and ib1 as on chip, powered up from the bench supply, so its
* noise is in the estimate.
vpd pd 0 0
vpdb pd_b 0 {vdd}
xbias pd pd_b ib1 ib2 ibtest vcmi vdd 0 bias
xl_ib2 ib2 ib2 vdd vdd sg13_lv_pmos w=6u l=3u as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ ota2's bias diode
xl_ibtest ibtest ibtest vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ a second channel's bias input

* FROZEN CLOCKS AND CONTROLS
* phi2 state holds d = 1 (dacp high) and chop low.
vp1 p1s 0 {vdd*ph1}
vp1b p1bs 0 {vdd*(1-ph1)}
vp2 p2s 0 {vdd*ph2}
vp2b p2bs 0 {vdd*(1-ph2)}
vsl sls 0 {vdd*sle}
vslb slbs 0 {vdd*(1-sle)}
rp1 p1s phi1 1k
rp1e p1s phi1e 1k
rp1b p1bs phi1_b 1k
rp1eb p1bs phi1e_b 1k
rp2 p2s phi2 1k
rp2b p2bs phi2_b 1k
rdp p2s dacp 1k
rdpb p2bs dacp_b 1k
rdn 0 dacn 1k
rdnb vdd dacn_b 1k
rch 0 chop 1k
rchb vdd chop_b 1k
rsl sls sl_en 1k
rslb slbs sl_en_b 1k
rrst 0 rst 1k
rrstb vdd rst_b 1k

* FIRST INTEGRATOR
xcore bp bn tp tn sp sn gp gn v1p v1n v1p v1n ib1 vbn vbsc vbcn vbcp vctrl sl_en sl_en_b chop chop_b vdd 0 int1_core
xperiphery vinp vinn vrefp vrefn vcm vcmi ib1 v1p v1n bp bn tp tn sp sn gp gn vbn vbsc vbcn vbcp vctrl phi1 phi1_b phi1e phi1e_b phi2 phi2_b rst rst_b dacp dacp_b dacn dacn_b chop chop_b vdd 0 int1_periphery

* OPERATING POINT AIDS
* The summing nodes and vctrl hold charge only. These noiseless resistors give .op the levels
* that the switched circuit reaches, and open to 1 TOhm in the small-signal analysis, so their
* corner lies far below 1 kHz. bcmfb is the one behavioural source and only sets vctrl's level.
rfp sp v1p 1G ac=1T noisy=0
rfn sn v1n 1G ac=1T noisy=0
rgp sp vcmi 10Meg ac=1T noisy=0
rgn sn vcmi 10Meg ac=1T noisy=0
bcmfb cmref 0 v = v(xperiphery.vbref) + (v(v1p) + v(v1n))/2 - v(vcm)
rcmfb cmref vctrl 10Meg ac=1T noisy=0

* NEXT STAGES
xm_l2np v1p phi1 l2p 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_l2pp v1p phi1_b l2p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs2p t2p l2p cap_cmim w=8.12u l=8.12u
xm_t2p t2p phi1e vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_l2nn v1n phi1 l2n 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_l2pn v1n phi1_b l2n vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcs2n t2n l2n cap_cmim w=8.12u l=8.12u
xm_t2n t2n phi1e vcmi 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_l2p l2p 0 3f     $ wire load estimate
cw_l2n l2n 0 3f     $ wire load estimate

* TOP-LEVEL WIRES
cw_v1p v1p 0 20f
cw_v1n v1n 0 20f
cw_vcmi vcmi 0 40f

* OUTPUT
* Differential voltage across Cs1, top plate minus bottom plate
bcs1 ncs1 0 v = v(tp) - v(bp) - v(tn) + v(bn)

.control
set num_threads=1
foreach slices 4 1
  foreach phase 1 2
    if $phase = 1
      alterparam ph1=1
      alterparam ph2=0
    else
      alterparam ph1=0
      alterparam ph2=1
    end
    if $slices = 4
      alterparam sle=1
    else
      alterparam sle=0
    end
    reset
    noise v(ncs1) vins dec 20 1k 10g 1
    print all > noise_phi{$phase}_{$slices}.txt
  end
end
.endc
.end
