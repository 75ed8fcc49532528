.subckt clockgen clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b clkc vdd_dig vss

* INPUT
xin0 ckb clk vdd_dig vss sg13g2_inv_1
xin1 ck ckb vdd_dig vss sg13g2_inv_2

* DELAYS
* Three RC-loaded inverting units of about 2 ns each (3 ns with the loads
* below): one for the early-phase lead, three for the comparator's decision
* and the non-overlap gap. Every unit's edge costs the converter decks a
* cluster of time steps, so the line has no more units than the phases need.
* rppd and MIM each move about 10% over corners.
*
* Every node that switches some nanoseconds after a clock edge carries 0.1 pF.
* The solver's steps have grown to 0.3 to 0.6 ns by then, and a gate whose
* output holds a few fF can be moved many volts past its rails in one Newton
* iteration of such a step (I*h/C, about 100 uA * 0.5 ns / 3 fF); the first
* cut's transients stopped at these edges. With 0.1 pF the same step moves the
* node by about half a volt, and each edge lasts about 1 ns.
xr1 ck n1 vss rppd w=0.5u l=28u  $ 15 kOhm into 0.1 pF: about 2 ns a unit at tt
xc1 n1 vss cap_cmim w=8.12u l=8.12u
xu1 n1_b n1 vdd_dig vss sg13g2_inv_1
xcb1 n1_b vss cap_cmim w=8.12u l=8.12u  $ 0.1 pF, see above
xs1 s1 n1_b vdd_dig vss sg13g2_inv_1  $ early-phase lead, one unit
xcs1 s1 vss cap_cmim w=8.12u l=8.12u
xr2 n1_b n2 vss rppd w=0.5u l=28u
xc2 n2 vss cap_cmim w=8.12u l=8.12u
xu2 n2_b n2 vdd_dig vss sg13g2_inv_1
xcb2 n2_b vss cap_cmim w=8.12u l=8.12u
xr3 n2_b n3 vss rppd w=0.5u l=28u
xc3 n3 vss cap_cmim w=8.12u l=8.12u
xu3 n3_b n3 vdd_dig vss sg13g2_inv_1
xcb3 n3_b vss cap_cmim w=8.12u l=8.12u
xs2 s2 n3_b vdd_dig vss sg13g2_inv_1  $ decision time and non-overlap gap, three units
xcs2 s2 vss cap_cmim w=8.12u l=8.12u

* PHI1 FAMILY
* phi1e falls with the clock, phi1 one unit later; both rise after three units.
* phi1e and phi1e_b are driven straight from ck and ckb, so they fall with the
* clock in one gate and the summer is frozen ahead of the strobe. Their delayed
* rise comes from the loaded RC taps and drives 90 fF of switch gates, which
* needs no extra load.
xo3 phi1e ckb n3_b vdd_dig vss sg13g2_nor2_2
xo4 phi1e_b ck s2 vdd_dig vss sg13g2_nand2_2
xp1 p1_n s1 s2 vdd_dig vss sg13g2_nand2_1
xcg2 p1_n vss cap_cmim w=8.12u l=8.12u  $ 0.1 pF on each gate output that a delayed edge switches
xp1_i p1_p p1_n vdd_dig vss sg13g2_inv_1

* PHI2 FAMILY
* phi2e falls with the clock, phi2 one unit later; both rise after three units.
xp2e p2e_p ck s2 vdd_dig vss sg13g2_nor2_1
xp2 p2_p s1 s2 vdd_dig vss sg13g2_nor2_1
xcg3 p2e_p vss cap_cmim w=8.12u l=8.12u
xcg4 p2_p vss cap_cmim w=8.12u l=8.12u
xp2e_i p2e_n p2e_p vdd_dig vss sg13g2_inv_1
xp2_i p2_n p2_p vdd_dig vss sg13g2_inv_1

* COMPARATOR STROBE
* clkc is the inverted clock behind a chain of small inverters, with no loaded
* node or RC tap in its path, so every edge of the strobe is a gate edge that
* starts at the clock edge. The chain is long enough for phi1e and phi1e_b to
* finish their edges, which freezes the summer, before clkc leaves 10% at every
* corner. clkc falls at the rising clock, one RC unit before phi2.
xcs1 clkc_1 ck vdd_dig vss sg13g2_inv_1
xcs2 clkc_2 clkc_1 vdd_dig vss sg13g2_inv_1
xcs3 clkc_3 clkc_2 vdd_dig vss sg13g2_inv_1
xcs4 clkc_4 clkc_3 vdd_dig vss sg13g2_inv_1
xcs5 clkc_5 clkc_4 vdd_dig vss sg13g2_inv_1
xcs6 clkc_6 clkc_5 vdd_dig vss sg13g2_inv_1
xcs7 clkc_7 clkc_6 vdd_dig vss sg13g2_inv_1
xcs8 clkc_8 clkc_7 vdd_dig vss sg13g2_inv_1
xcs9 clkc_9 clkc_8 vdd_dig vss sg13g2_inv_1
xcs10 clkc_10 clkc_9 vdd_dig vss sg13g2_inv_1
xcs11 clkc_11 clkc_10 vdd_dig vss sg13g2_inv_1
xcb clkc clkc_11 vdd_dig vss sg13g2_buf_4

* DRIVERS
* inv_4 gives edges under 0.65 ns into 80 fF of switch gates at every corner, from
* gate outputs that move in about 1 ns.
xo1 phi1 p1_n vdd_dig vss sg13g2_inv_4
xo2 phi1_b p1_p vdd_dig vss sg13g2_inv_4
xo5 phi2 p2_n vdd_dig vss sg13g2_inv_4
xo6 phi2_b p2_p vdd_dig vss sg13g2_inv_4
xo7 phi2e p2e_n vdd_dig vss sg13g2_inv_4
xo8 phi2e_b p2e_p vdd_dig vss sg13g2_inv_4

* WIRE LOADS
* wire load estimate
cw_ckb ckb vss 2f
cw_clkc_1 clkc_1 vss 2f
cw_clkc_2 clkc_2 vss 2f
cw_clkc_3 clkc_3 vss 2f
cw_clkc_4 clkc_4 vss 2f
cw_clkc_5 clkc_5 vss 2f
cw_clkc_6 clkc_6 vss 2f
cw_clkc_7 clkc_7 vss 2f
cw_clkc_8 clkc_8 vss 2f
cw_clkc_9 clkc_9 vss 2f
cw_clkc_10 clkc_10 vss 2f
cw_clkc_11 clkc_11 vss 2f
cw_ck ck vss 4f
cw_n1 n1 vss 2f
cw_n1_b n1_b vss 2f
cw_n2 n2 vss 2f
cw_n2_b n2_b vss 2f
cw_n3 n3 vss 2f
cw_n3_b n3_b vss 2f
cw_s1 s1 vss 3f
cw_s2 s2 vss 3f
cw_p1_n p1_n vss 2f
cw_p1_p p1_p vss 2f
cw_p2e_p p2e_p vss 2f
cw_p2_p p2_p vss 2f
cw_p2e_n p2e_n vss 2f
cw_p2_n p2_n vss 2f
cw_phi1 phi1 vss 10f
cw_phi1_b phi1_b vss 10f
cw_phi1e phi1e vss 10f
cw_phi1e_b phi1e_b vss 10f
cw_phi2 phi2 vss 10f
cw_phi2_b phi2_b vss 10f
cw_phi2e phi2e vss 10f
cw_phi2e_b phi2e_b vss 10f
cw_clkc clkc vss 10f
.ends clockgen
