* one slice of an extracted int1_core, cut down to the devices that decide the noise split
.subckt int1_core bp bn tp tn sp sn gp gn op on cip cin vbtail vbn vbsc vbcn vbcp vctrl sl_en sl_en_b chop chop_b vdd vss
X0 net_tail net_gtail vdd vdd sg13_lv_pmos w=12u l=1u
X1 net_fold1 gp net_tail net_tail sg13_lv_pmos w=4u l=0.5u
X2 net_tail gn net_fold2 net_tail sg13_lv_pmos w=4u l=0.5u
X3 net_fold1 vbsc net_sink1 vss sg13_lv_nmos w=1.2u l=0.5u
X4 net_sink1 net_gsink vss vss sg13_lv_nmos w=2u l=2u
X5 vss net_gsink net_sink2 vss sg13_lv_nmos w=2u l=2u
X6 net_sink2 vbsc net_fold2 vss sg13_lv_nmos w=1.2u l=0.5u
X7 net_top1 chop net_casp1 vdd sg13_lv_pmos w=2u l=0.13u
X8 net_top1 net_gload vdd vdd sg13_lv_pmos w=3u l=1u
X9 net_fold1 chop_b net_casn1 vss sg13_lv_nmos w=1u l=0.13u
X10 on net_gcn net_casn1 vss sg13_lv_nmos w=3u l=1u
X11 on net_gcp net_casp1 vdd sg13_lv_pmos w=5u l=0.5u
X12 net_tail sl_en_b vss vss sg13_lv_nmos w=0.3u l=0.5u
Cw0 op on 1f
.ends int1_core
