.subckt int1_core bp bn tp tn sp sn gp gn op on cip cin vbtail vbn vbsc vbcn vbcp vctrl sl_en sl_en_b chop chop_b vdd vss

* SLICES
* Slice 0 is always on. Slices 1 to 3 follow sl_en.
x0 gp gn op on vbtail vbn vbsc vbcn vbcp vctrl vdd vss chop chop_b vdd vss ota_slice
x1 gp gn op on vbtail vbn vbsc vbcn vbcp vctrl sl_en sl_en_b chsl chsl_b vdd vss ota_slice
x2 gp gn op on vbtail vbn vbsc vbcn vbcp vctrl sl_en sl_en_b chsl chsl_b vdd vss ota_slice
x3 gp gn op on vbtail vbn vbsc vbcn vbcp vctrl sl_en sl_en_b chsl chsl_b vdd vss ota_slice

* CHOP OF SLICES 1 TO 3
* While sl_en is low chsl and chsl_b are both held low, so the off slices' choppers stand still.
xm_chsn chsl sl_en chop vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ 2 kOhm into 50 fF of chopper gates
xm_chsp chsl sl_en_b chop vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_chsoff chsl sl_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_chsbn chsl_b sl_en chop_b vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_chsbp chsl_b sl_en_b chop_b vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_chsboff chsl_b sl_en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SAMPLING CAPACITORS
* Cs1 is four 0.1 pF units a side and Ci1 twelve, so both map onto one common-centroid array.
xcsp0 tp bp cap_cmim w=8.12u l=8.12u
xcsp1 tp bp cap_cmim w=8.12u l=8.12u
xcsp2 tp bp cap_cmim w=8.12u l=8.12u
xcsp3 tp bp cap_cmim w=8.12u l=8.12u
xcsn0 tn bn cap_cmim w=8.12u l=8.12u
xcsn1 tn bn cap_cmim w=8.12u l=8.12u
xcsn2 tn bn cap_cmim w=8.12u l=8.12u
xcsn3 tn bn cap_cmim w=8.12u l=8.12u

* INTEGRATING CAPACITORS
xcip0 sp cip cap_cmim w=8.12u l=8.12u
xcip1 sp cip cap_cmim w=8.12u l=8.12u
xcip2 sp cip cap_cmim w=8.12u l=8.12u
xcip3 sp cip cap_cmim w=8.12u l=8.12u
xcip4 sp cip cap_cmim w=8.12u l=8.12u
xcip5 sp cip cap_cmim w=8.12u l=8.12u
xcip6 sp cip cap_cmim w=8.12u l=8.12u
xcip7 sp cip cap_cmim w=8.12u l=8.12u
xcip8 sp cip cap_cmim w=8.12u l=8.12u
xcip9 sp cip cap_cmim w=8.12u l=8.12u
xcip10 sp cip cap_cmim w=8.12u l=8.12u
xcip11 sp cip cap_cmim w=8.12u l=8.12u
xcin0 sn cin cap_cmim w=8.12u l=8.12u
xcin1 sn cin cap_cmim w=8.12u l=8.12u
xcin2 sn cin cap_cmim w=8.12u l=8.12u
xcin3 sn cin cap_cmim w=8.12u l=8.12u
xcin4 sn cin cap_cmim w=8.12u l=8.12u
xcin5 sn cin cap_cmim w=8.12u l=8.12u
xcin6 sn cin cap_cmim w=8.12u l=8.12u
xcin7 sn cin cap_cmim w=8.12u l=8.12u
xcin8 sn cin cap_cmim w=8.12u l=8.12u
xcin9 sn cin cap_cmim w=8.12u l=8.12u
xcin10 sn cin cap_cmim w=8.12u l=8.12u
xcin11 sn cin cap_cmim w=8.12u l=8.12u

.ends int1_core
