.subckt ffsum vinp vinn v1p v1n v2p v2n vcm vcmi sump sumn phi1 phi1_b phi2 phi2_b vdd_ana vss

* SIGNAL SWITCHES
xns_up bot_up phi1 vinp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 31 kOhm at slow_cold, under the 50 kOhm target
xps_up bot_up phi1_b vinp vdd_ana sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns_un bot_un phi1 vinn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps_un bot_un phi1_b vinn vdd_ana sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns_v1p bot_v1p phi1 v1p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps_v1p bot_v1p phi1_b v1p vdd_ana sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns_v1n bot_v1n phi1 v1n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps_v1n bot_v1n phi1_b v1n vdd_ana sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns_v2p bot_v2p phi1 v2p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps_v2p bot_v2p phi1_b v2p vdd_ana sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xns_v2n bot_v2n phi1 v2n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xps_v2n bot_v2n phi1_b v2n vdd_ana sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* BOTTOM PLATES TO VCM
xnc_up bot_up phi2 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom plates at vcm ahead of the next phi1
xpc_up bot_up phi2_b vcm vdd_ana sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc_un bot_un phi2 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc_un bot_un phi2_b vcm vdd_ana sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc_v1p bot_v1p phi2 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc_v1p bot_v1p phi2_b vcm vdd_ana sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc_v1n bot_v1n phi2 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc_v1n bot_v1n phi2_b vcm vdd_ana sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc_v2p bot_v2p phi2 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc_v2p bot_v2p phi2_b vcm vdd_ana sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnc_v2n bot_v2n phi2 vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc_v2n bot_v2n phi2_b vcm vdd_ana sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TOP PLATE RESET
* xnr_p is wider than xnr_n, so its channel charge leaves sump 1 to 2 mV below sumn when phi2
* falls. This breaks the exact tie of a 0 FS input, which round-off would settle otherwise. The
* top plates float from then until the next phi2 and the strobe's kick is common mode, so nothing
* cancels it. The sampling switches run on the early phase and are open before the strobe.
xnr_p sump phi2 vcmi vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u $ 0.2 um wider, tie-break
xnr_n sumn phi2 vcmi vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ comparator input common mode at vcmi

* SUMMING CAPACITORS
xc_up1 sump bot_up cap_cmim w=2.53u l=2.53u $ 10 fF unit, weights 1 : 6 : 9
xc_un1 sumn bot_un cap_cmim w=2.53u l=2.53u
xc_v1p1 sump bot_v1p cap_cmim w=2.53u l=2.53u
xc_v1p2 sump bot_v1p cap_cmim w=2.53u l=2.53u
xc_v1p3 sump bot_v1p cap_cmim w=2.53u l=2.53u
xc_v1p4 sump bot_v1p cap_cmim w=2.53u l=2.53u
xc_v1p5 sump bot_v1p cap_cmim w=2.53u l=2.53u
xc_v1p6 sump bot_v1p cap_cmim w=2.53u l=2.53u
xc_v1n1 sumn bot_v1n cap_cmim w=2.53u l=2.53u
xc_v1n2 sumn bot_v1n cap_cmim w=2.53u l=2.53u
xc_v1n3 sumn bot_v1n cap_cmim w=2.53u l=2.53u
xc_v1n4 sumn bot_v1n cap_cmim w=2.53u l=2.53u
xc_v1n5 sumn bot_v1n cap_cmim w=2.53u l=2.53u
xc_v1n6 sumn bot_v1n cap_cmim w=2.53u l=2.53u
xc_v2p1 sump bot_v2p cap_cmim w=2.53u l=2.53u
xc_v2p2 sump bot_v2p cap_cmim w=2.53u l=2.53u
xc_v2p3 sump bot_v2p cap_cmim w=2.53u l=2.53u
xc_v2p4 sump bot_v2p cap_cmim w=2.53u l=2.53u
xc_v2p5 sump bot_v2p cap_cmim w=2.53u l=2.53u
xc_v2p6 sump bot_v2p cap_cmim w=2.53u l=2.53u
xc_v2p7 sump bot_v2p cap_cmim w=2.53u l=2.53u
xc_v2p8 sump bot_v2p cap_cmim w=2.53u l=2.53u
xc_v2p9 sump bot_v2p cap_cmim w=2.53u l=2.53u
xc_v2n1 sumn bot_v2n cap_cmim w=2.53u l=2.53u
xc_v2n2 sumn bot_v2n cap_cmim w=2.53u l=2.53u
xc_v2n3 sumn bot_v2n cap_cmim w=2.53u l=2.53u
xc_v2n4 sumn bot_v2n cap_cmim w=2.53u l=2.53u
xc_v2n5 sumn bot_v2n cap_cmim w=2.53u l=2.53u
xc_v2n6 sumn bot_v2n cap_cmim w=2.53u l=2.53u
xc_v2n7 sumn bot_v2n cap_cmim w=2.53u l=2.53u
xc_v2n8 sumn bot_v2n cap_cmim w=2.53u l=2.53u
xc_v2n9 sumn bot_v2n cap_cmim w=2.53u l=2.53u

* WIRE LOADS
cw_sump sump vss 10f $ wire load estimate
cw_sumn sumn vss 10f $ wire load estimate
cw_bot_up bot_up vss 2f $ wire load estimate
cw_bot_un bot_un vss 2f $ wire load estimate
cw_bot_v1p bot_v1p vss 4f $ wire load estimate
cw_bot_v1n bot_v1n vss 4f $ wire load estimate
cw_bot_v2p bot_v2p vss 4f $ wire load estimate
cw_bot_v2n bot_v2n vss 4f $ wire load estimate
.ends ffsum
