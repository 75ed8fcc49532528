.subckt int1 vinp vinn vrefp vrefn vcm vcmi ib1 v1p v1n phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b dacp dacp_b dacn dacn_b rst rst_b chop chop_b sl_en sl_en_b vdd_int1 vss
xcore bp bn tp tn sp sn gp gn v1p v1n v1p v1n ib1 vbn vbsc vbcn vbcp vctrl sl_en sl_en_b chop chop_b vdd_int1 vss int1_core
xperiphery vinp vinn vrefp vrefn vcm vcmi ib1 v1p v1n bp bn tp tn sp sn gp gn vbn vbsc vbcn vbcp vctrl phi1 phi1_b phi1e phi1e_b phi2 phi2_b rst rst_b dacp dacp_b dacn dacn_b chop chop_b vdd_int1 vss int1_periphery
.ends int1

* Everything of int1 outside the drawn core. The loop and noise testbenches place this
* next to int1_core themselves, so that they can probe the wire between the two.
.subckt int1_periphery vinp vinn vrefp vrefn vcm vcmi ib1 v1p v1n bp bn tp tn sp sn gp gn vbn vbsc vbcn vbcp vctrl phi1 phi1_b phi1e phi1e_b phi2 phi2_b rst rst_b dacp dacp_b dacn dacn_b chop chop_b vdd vss

* INPUT SAMPLING
xm_sinp bp phi1 vinp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ 12 kOhm at slow_cold, 5 ns on Cs1
xm_sipp bp phi1_b vinp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_sinn bn phi1 vinn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_sipn bn phi1_b vinn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DAC
xm_dpnp bp dacp vrefp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ 12 kOhm at slow_cold
xm_dppp bp dacp_b vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_dpnn bn dacp vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_dppn bn dacp_b vrefn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_dnnp bp dacn vrefn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_dnpp bp dacn_b vrefn vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_dnnn bn dacn vrefp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_dnpn bn dacn_b vrefp vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* TOP PLATES
xm_tcp tp phi1e vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ 0.8 kOhm at slow_cold
xm_tcn tn phi1e vcmi vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_tsp tp phi2 sp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_tsn tn phi2 sn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* INPUT CHOPPER
* sp drives the inverting slice input while chop is low.
xm_cpn sp chop_b gn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ 0.8 kOhm, pole far above 1 GHz with the slice gates
xm_cnp sn chop_b gp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_cpp sp chop gp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm_cnn sn chop gn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* RESET
* The output side is sized for the offset current of four slices, not for speed.
* A 1.25 mV offset drives about 0.3 uA through it, and v1 must stay below 1 mV.
xm_rsp sp rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_rsn sn rst vcmi vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_ropn v1p rst vcm vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u      $ 4.7 kOhm at slow_cold
xm_ropp v1p rst_b vcm vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_ronn v1n rst vcm vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_ronp v1n rst_b vcm vdd sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm_rdn v1p rst v1n vss sg13_lv_nmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u     $ 3.9 kOhm, 2.7 kOhm across v1 in all
xm_rdp v1p rst_b v1n vdd sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* COMMON-MODE FEEDBACK
* Cr is charged to vbref - vcm in phi1 and shares it with Cc in phi2, so vctrl settles at
* vbref plus the output common-mode error.
xcc_p v1p vctrl cap_cmim w=6.2u l=6.2u      $ 59 fF
xcc_n v1n vctrl cap_cmim w=6.2u l=6.2u
xcr_p crp_o crp_c cap_cmim w=4.4u l=4.4u    $ 30 fF
xcr_n crn_o crn_c cap_cmim w=4.4u l=4.4u
* vctrl starts every conversion at vbref, the level the loop settles to, because the CMFB alone
* needs tens of cycles against the gate load of four slices.
xm_cmrn vctrl rst vbref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_cmrp vctrl rst_b vbref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_cm1n crp_o phi1 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_cm1p crp_o phi1_b vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_cm2n crn_o phi1 vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_cm2p crn_o phi1_b vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_cm3n crp_c phi1 vbref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_cm3p crp_c phi1_b vbref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_cm4n crn_c phi1 vbref vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_cm4p crn_c phi1_b vbref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_cm5n crp_o phi2 v1p vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_cm5p crp_o phi2_b v1p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_cm6n crn_o phi2 v1n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_cm6p crn_o phi2_b v1n vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_cm7n crp_c phi2 vctrl vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_cm7p crp_c phi2_b vctrl vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_cm8n crn_c phi2 vctrl vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_cm8p crn_c phi2_b vctrl vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LOCAL BIAS
xm_dtail ib1 ib1 vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u           $ ib1 diode, 2 uA
xm_btn vbn ib1 vdd vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ 1.2 uA
xm_rcas vbn vbsc rmid vss sg13_lv_nmos w=1.2u l=0.5u as=0.408p ad=0.408p ps=3.08u pd=3.08u    $ sink cascode replica, so the mirror sees the sink Vds
xm_dsink rmid vbn vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ one sink finger, each sink is 5 x
xm_btsc vbsc ib1 vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ 0.6 uA
xm_dsc vbsc vbsc vss vss sg13_lv_nmos w=0.15u l=2.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u          $ sinks at Vds 0.13 V
xm_btcn vbcn ib1 vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ 0.6 uA
xm_dcn vbcn vbcn vss vss sg13_lv_nmos w=0.15u l=7.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u          $ folding nodes at 0.26 to 0.31 V
xm_bcp vbcp vbn vss vss sg13_lv_nmos w=0.55u l=2u as=0.187p ad=0.187p ps=1.78u pd=1.78u        $ 0.4 uA
xm_dcp vbcp vbcp vdd vdd sg13_lv_pmos w=0.15u l=3u as=0.051p ad=0.051p ps=0.98u pd=0.98u        $ load sources at Vds 0.2 to 0.3 V
xm_bref vbref vbn vss vss sg13_lv_nmos w=0.55u l=2u as=0.187p ad=0.187p ps=1.78u pd=1.78u       $ 0.45 uA
xm_dref vbref vbref vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ load source density, output common mode within 10 mV of vcm
* Slices 1 to 3 take their gate charge from ib1 and vbn when they turn on in cycle 0.
xdc_vbn vbn vss cap_cmim w=14u l=14u      $ 0.3 pF, both lines back within 1 mV in 300 ns
xdc_vbtail vdd ib1 cap_cmim w=14u l=14u   $ 0.3 pF
xdc_vbcn vbcn vss cap_cmim w=11.5u l=11.5u   $ 0.2 pF, absorbs the gate charge of a slice turning on
xdc_vbcp vdd vbcp cap_cmim w=11.5u l=11.5u

* WIRE LOADS
cw_v1p v1p vss 15f      $ wire load estimate
cw_v1n v1n vss 15f      $ wire load estimate
cw_vbref vbref vss 3f   $ wire load estimate
cw_crp crp_o vss 2f     $ wire load estimate
cw_crn crn_o vss 2f     $ wire load estimate
.ends int1_periphery
