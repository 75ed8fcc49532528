.subckt clockgen clk en phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b clkc vdd_dig vss

* INPUT
* en changes only while clk is low, so the gated clock has no short pulse.
* With en low every phase rests in its clock-low state and the strobe stays off.
xin0 ckb clk en vdd_dig vss sg13g2_nand2_1
xin1 ck ckb vdd_dig vss sg13g2_inv_2

* LATE-PHASE DELAY
* Two gates, so each late phase falls inside its clock edge's burst of
* solver steps rather than in a burst of its own.
xd1 s1_b ck vdd_dig vss sg13g2_inv_1
xd2 s1 s1_b vdd_dig vss sg13g2_inv_1

* DECISION DELAY
* Two RC units that delay only the falling clock: mset1 and mset3 pull their
* nodes up with the rising clock, and the rppds discharge them after the
* falling one. phi2 rises about 13 ns after the falling clock (tt), which leaves the
* comparator its decision window, while phi1 rises about 5 ns after the rising
* clock, inside that edge's burst of solver steps.
*
* The second unit, whose crossing starts phi2 and everything that switches
* with it, is the short one, so the solver's steps stay under about 0.8 ns at
* its threshold. A unit of 7 ns there let them grow to 2 ns, and conversions
* stopped at that crossing (design failures document). The first unit's
* crossing, where the steps reach 3 ns, only switches xu1 into 0.3 pF, which a
* step of that length moves by under half a volt.
*
* Every other node that switches some nanoseconds after a clock edge carries
* 0.1 pF. A gate whose output holds a few fF can be moved many volts past its
* rails in one Newton iteration of a long step (I*h/C, about 100 uA * 0.5 ns /
* 3 fF). With 0.1 pF the same step moves the node by about half a volt, and
* each edge lasts about 1 ns. The phase gates behind s2 are of drive 2,
* because s2's own slow edge keeps the steps near 0.2 ns when they switch, and
* their faster edges shorten the tail of solver steps after each phase edge.
xr1 ck n1 vss rppd w=0.5u l=100u  $ 53 kOhm into 0.1 pF
xc1 n1 vss cap_cmim w=8.12u l=8.12u
xmset1 n1 ckb vdd_dig vdd_dig sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xu1 n1_b n1 vdd_dig vss sg13g2_inv_1
xcb1 n1_b vss cap_cmim w=14u l=14u  $ 0.3 pF, see above
xu2 n2 n1_b vdd_dig vss sg13g2_inv_1
xcb2 n2 vss cap_cmim w=8.12u l=8.12u
xr3 n2 n3 vss rppd w=0.5u l=28u  $ 15 kOhm into 0.1 pF
xc3 n3 vss cap_cmim w=8.12u l=8.12u
xmset3 n3 ckb vdd_dig vdd_dig sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ phi1 after phi2 has fallen
xu3 n3_b n3 vdd_dig vss sg13g2_inv_1
xcb3 n3_b vss cap_cmim w=8.12u l=8.12u
xs2 s2 n3_b vdd_dig vss sg13g2_inv_1
xcs2 s2 vss cap_cmim w=8.12u l=8.12u

* PHI1 FAMILY
* phi1e falls with the clock, phi1 two gates later; both rise after the
* decision delay's fast edge.
xo3 phi1e ckb n3_b vdd_dig vss sg13g2_nor2_2
xo4 phi1e_b ck s2 vdd_dig vss sg13g2_nand2_2
xp1 p1_n s1 s2 vdd_dig vss sg13g2_nand2_2
xcg2 p1_n vss cap_cmim w=8.12u l=8.12u
xp1_i p1_p p1_n vdd_dig vss sg13g2_inv_1

* PHI2 FAMILY
* phi2e falls with the clock, phi2 two gates later; both rise after the
* decision delay.
xp2e p2e_p ck s2 vdd_dig vss sg13g2_nor2_2
xp2 p2_p s1 s2 vdd_dig vss sg13g2_nor2_2
xcg3 p2e_p vss cap_cmim w=8.12u l=8.12u
xcg4 p2_p vss cap_cmim w=8.12u l=8.12u
xp2e_i p2e_n p2e_p vdd_dig vss sg13g2_inv_1
xp2_i p2_n p2_p vdd_dig vss sg13g2_inv_1

* COMPARATOR STROBE
* clkc is the inverted clock behind a chain of small inverters, with no loaded
* node or RC tap in its path, so every edge of the strobe is a gate edge that
* starts at the clock edge. The chain is long enough for phi1e and phi1e_b to
* finish their edges, which freezes the summer, before clkc leaves 10% at every
* corner.
xst1 clkc_1 ck vdd_dig vss sg13g2_inv_1
xst2 clkc_2 clkc_1 vdd_dig vss sg13g2_inv_1
xst3 clkc_3 clkc_2 vdd_dig vss sg13g2_inv_1
xst4 clkc_4 clkc_3 vdd_dig vss sg13g2_inv_1
xst5 clkc_5 clkc_4 vdd_dig vss sg13g2_inv_1
xst6 clkc_6 clkc_5 vdd_dig vss sg13g2_inv_1
xst7 clkc_7 clkc_6 vdd_dig vss sg13g2_inv_1
xst8 clkc_8 clkc_7 vdd_dig vss sg13g2_inv_1
xst9 clkc_9 clkc_8 vdd_dig vss sg13g2_inv_1
xst10 clkc_10 clkc_9 vdd_dig vss sg13g2_inv_1
xst11 clkc_11 clkc_10 vdd_dig vss sg13g2_inv_1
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
cw_s1_b s1_b vss 2f
cw_s1 s1 vss 3f
cw_n1 n1 vss 2f
cw_n1_b n1_b vss 2f
cw_n2 n2 vss 2f
cw_n3 n3 vss 2f
cw_n3_b n3_b vss 2f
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
