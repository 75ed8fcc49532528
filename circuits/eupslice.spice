.subckt eupslice vinp vinn vrefp vrefn vcm clk pd ctl_rst ctl_chop ctl_sl_en ctl_phase_en d ibtest vdd_int1 vdd_ana vdd_dig vss

* BIAS
xbias pd pd_b ib1 ib2 ibtest vcmi vdd_ana vss bias

* CLOCK PHASES
xclk clk phase_en phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b clkc vdd_dig vss clockgen

* LOOP
xint1 vinp vinn vrefp vrefn vcm vcmi ib1 v1p v1n phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b
+ dacp dacp_b dacn dacn_b rst rst_b chop chop_b sl_en sl_en_b vdd_int1 vss int1
xint2 v1p v1n vcm vcmi ib2 v2p v2n phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b rst rst_b vdd_ana vss int2
xsum vinp vinn v1p v1n v2p v2n vcm vcmi sump sumn phi1e phi1e_b phi2 phi2_b vdd_ana vss ffsum
xcmp sump sumn clkc phi2 pd_int d_int d_int_b dacp dacp_b dacn dacn_b vdd_ana vss comparator

* LOGIC DRIVERS
* Each control line fans out to about 30 switch gates, so the _b side comes
* from its own inverter off the buffered line to keep the two edges close.
xbrst rst ctl_rst vdd_dig vss sg13g2_buf_4
xirst rst_b rst vdd_dig vss sg13g2_inv_4
xbchop chop ctl_chop vdd_dig vss sg13g2_buf_4
xichop chop_b chop vdd_dig vss sg13g2_inv_4
xben sl_en ctl_sl_en vdd_dig vss sg13g2_buf_2
xien sl_en_b sl_en vdd_dig vss sg13g2_inv_2
xbpe phase_en ctl_phase_en vdd_dig vss sg13g2_buf_1
xbpd pd_int pd vdd_dig vss sg13g2_buf_2
xipd pd_b pd_int vdd_dig vss sg13g2_inv_2
xbd d d_int vdd_dig vss sg13g2_buf_1

* REFERENCE DECOUPLING
* The package's 1.5 nH rings near 1.3 GHz against these capacitors. Each has an rppd in
* series of about sqrt(L/C) (12.5 Ohm), which damps the ring within a few cycles of it,
* so a DAC edge does not leave the solver following it for many time points.
xrd_vrefp vrefp dc_vrefp vss rppd w=20u l=1u      $ 16 Ohm
xcd_vrefp dc_vrefp vss cap_cmim w=40u l=40u m=4   $ 9.6 pF
xrd_vrefn vrefn dc_vrefn vss rppd w=20u l=1u
xcd_vrefn dc_vrefn vss cap_cmim w=40u l=40u m=4
xrd_vcm vcm dc_vcm vss rppd w=20u l=1u
xcd_vcm dc_vcm vss cap_cmim w=40u l=40u m=4

* WIRE LOADS
* Estimates for a block about 250 um across: 0.2 fF/um on M2 to M4.
cw_rst rst vss 40f
cw_rst_b rst_b vss 40f
cw_chop chop vss 40f
cw_chop_b chop_b vss 40f
cw_sl_en sl_en vss 30f
cw_sl_en_b sl_en_b vss 30f
cw_phase_en phase_en vss 5f
cw_pd pd_int vss 20f
cw_pd_b pd_b vss 20f
cw_d d_int vss 10f
cw_v1p v1p vss 20f
cw_v1n v1n vss 20f
cw_v2p v2p vss 15f
cw_v2n v2n vss 15f
cw_vcmi vcmi vss 40f
cw_dc_vrefp dc_vrefp vss 5f
cw_dc_vrefn dc_vrefn vss 5f
cw_dc_vcm dc_vcm vss 5f
.ends eupslice
