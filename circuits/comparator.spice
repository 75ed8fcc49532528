.subckt comparator sump sumn clkc phi2 pd d d_b dacp dacp_b dacn dacn_b vdd_ana vss

* STROBE
* The StrongARM evaluates from the rise of clkc to the rise of phi2 and resets while the summer holds
* its inputs at vcmi, which clears the reset kickback. The clock generator drops clkc at the rising
* clock within about 1 ns and phi2 one RC unit later, so clkc AND NOT phi2 opens one window a cycle
* without a latch to remember it.
xpdinv pd_b pd vdd_ana vss sg13g2_inv_1
xphi2inv phi2_n phi2 vdd_ana vss sg13g2_inv_1
xstrobe strobe_b clkc phi2_n pd_b vdd_ana vss sg13g2_nand3_1

* STRONGARM
xmt tail strobe_b vdd_ana vdd_ana sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmi1 node_a sump tail tail sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.2 um2, 2.8 mV offset sigma at the summer output
xmi2 node_b sumn tail tail sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The latch devices are long on purpose. They slow the regeneration to a time constant of 130
* to 270 ps over the corners, against tens of ps at minimum length, so that the transient solver
* follows it in several steps instead of holding it inside one.
xml1 lat_n lat_p node_a vdd_ana sg13_lv_pmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.2 mV decided in 6.1 ns at slow_cold, window 13.9 ns
xml2 lat_p lat_n node_b vdd_ana sg13_lv_pmos w=1u l=0.6u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn1 lat_n lat_p vss vss sg13_lv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn2 lat_p lat_n vss vss sg13_lv_nmos w=0.5u l=0.6u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET
xmr1 node_a strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmr2 node_b strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmr3 lat_n strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmr4 lat_p strobe_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SET AND RESET
* Both outputs rise together to about half the supply before they part, so each latch input
* is pulled low only by the difference of the two: set_b through an NMOS whose gate is lat_p
* and whose source is lat_n. Through the common-mode rise it has no gate drive and set_b
* stays high. After reset both inputs are high whatever the last decision was.
xsetp set_b lat_p vdd_ana vdd_ana sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsetn set_b lat_p lat_n vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xresetp reset_b lat_n vdd_ana vdd_ana sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xresetn reset_b lat_n lat_p vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* SR LATCH
xlatch_q q set_b q_b vdd_ana vdd_ana vss sg13g2_nand3_1
xlatch_qb q_b reset_b q pd_b vdd_ana vss sg13g2_nand3_1 $ pd clears the latch
* 0.1 pF on each latch node: C/h stays above the NAND gates' transconductance for solver steps
* up to about 0.3 ns, so a step that holds a clock edge has one solution for the latch and cannot
* settle it in its other state. With a few fF the latch flipped inside such a step at fast_hot.
xcq q vss cap_cmim w=8.12u l=8.12u
xcqb q_b vss cap_cmim w=8.12u l=8.12u

* OUTPUTS
xdbuf d q_b vdd_ana vss sg13g2_inv_2
xdbbuf d_b q vdd_ana vss sg13g2_inv_2

* DAC DRIVES
xdacpb dacp_b phi2 d vdd_ana vss sg13g2_nand2_2
xdacp dacp dacp_b vdd_ana vss sg13g2_inv_2
xdacnb dacn_b phi2 d_b vdd_ana vss sg13g2_nand2_2
xdacn dacn dacn_b vdd_ana vss sg13g2_inv_2

* WIRE LOADS
cw_tail tail vss 1f $ wire load estimate
cw_node_a node_a vss 1f $ wire load estimate
cw_node_b node_b vss 1f $ wire load estimate
cw_lat_n lat_n vss 1.5f $ wire load estimate
cw_lat_p lat_p vss 1.5f $ wire load estimate
cw_set_b set_b vss 1f $ wire load estimate
cw_reset_b reset_b vss 1f $ wire load estimate
cw_strobe_b strobe_b vss 3f $ wire load estimate
cw_d d vss 10f $ wire load estimate
cw_d_b d_b vss 10f $ wire load estimate
cw_dacp dacp vss 10f $ wire load estimate
cw_dacp_b dacp_b vss 10f $ wire load estimate
cw_dacn dacn vss 10f $ wire load estimate
cw_dacn_b dacn_b vss 10f $ wire load estimate
.ends comparator
