* two integrator capacitor pairs, one side drawn with a parallel wire capacitance
.subckt core tp bp tn bn sp cip sn cin vss
X1 tp bp cap_cmim l=8.12u w=8.12u
X2 bp tp cap_cmim w=8.12u l=8.12u
Cw1 bp tp 2.5e-15
Cw2 tp vss 20f
xci1 sp cip cap_cmim w=8.12u
+ l=8.12u
xci2 sp cip cap_cmim w=8.12u l=8.12u $ second unit
xci3 cip sp cap_cmim w=8.12u l=8.12u
Cw3 cip sp 1.5f
xcs3 tn bn cap_cmim w=8.12u l=8.12u
xcs4 tn bn cap_cmim w=8.12u l=8.12u
xcn1 sn cin cap_cmim w=8.12u l=8.12u
xcn2 sn cin cap_cmim w=8.12u l=8.12u
xcn3 sn cin cap_cmim w=8.12u l=8.12u
xcw sn vss cap_cmim w=5.1u l=5.1u
.ends core
