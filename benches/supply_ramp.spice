bias start-up under a 10 us supply ramp, power-down held low

.param t_ramp = 10u
.param t_stop = 60u
.param t_dig = 0

* SUPPLIES
* The loads ramp with the bias, on their own source so that i(vana) is the bias block alone.
* vdd_dig ramps with the others, or from t_dig once vdd_ana has settled.
vana vdd_ana 0 pwl(0 0 {t_ramp} {vdd})
vload vdd_load 0 pwl(0 0 {t_ramp} {vdd})
vdig vdd_dig 0 pwl(0 0 {t_dig} 0 {t_dig + t_ramp} {vdd})

* POWER-DOWN
* pd_b comes from the pin through a buffer and an inverter on vdd_dig, as in the top level,
* so the bias is held off until vdd_dig is up.
vpd pd_src 0 0
rpd pd_src pd 1k
xbpd pd_int pd vdd_dig 0 sg13g2_buf_2
xipd pd_b pd_int vdd_dig 0 sg13g2_inv_2
cw_pd pd 0 1p       $ pad and ESD
cw_pd_int pd_int 0 20f
cw_pd_b pd_b 0 20f

xdut pd pd_b ib1 ib2 ibtest vcmi vdd_ana 0 bias

* LOADS
* Diode-connected PMOS loads stand in for the bias inputs of the integrators and a second channel.
xl1 ib1 ib1 vdd_load vdd_load sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 ib2 ib2 vdd_load vdd_load sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vtest vdd_load test_src 0
xlt ibtest ibtest test_src test_src sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvcmi vcmi 0 300f

.option method=gear reltol=1e-4
.save i(vtest) i(vana) v(vcmi)

.control
set num_threads=1
set wr_singlescale

* ALL SUPPLIES TOGETHER
tran 10n 60u 0 20n
wrdata supply_ramp.txt i(vtest)
meas tran ibtest_final avg i(vtest) from=55u to=60u
meas tran supply_final avg i(vana) from=55u to=60u
meas tran vcmi_final avg v(vcmi) from=55u to=60u

* VDD_DIG LAST
* The post script counts this case's settling from 20 us, the start of the vdd_dig ramp.
alterparam t_dig = 20u
reset
tran 10n 60u 0 20n
wrdata supply_ramp_dig_last.txt i(vtest)
meas tran ibtest_dig_last avg i(vtest) from=55u to=60u
.endc
.end
