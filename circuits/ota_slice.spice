.subckt ota_slice inp inn outp outn vbtail vbn vbsc vbcn vbcp vctrl en en_b chop chop_b vdd vss

* BIAS GATES
* An off slice opens its current source gates from the shared lines and pulls them to the
* rails, so ib1, vbn and vctrl see only the passes' own charge when slices 1 to 3 turn off.
* The pulls on gtail and gload are weak because en_b lags en, and a strong pull would push
* charge through the still closed PMOS pass onto the line.
xm_gtn gtail en vbtail vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_gtp gtail en_b vbtail vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_gtoff gtail en vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ tail off within 20 ns
xm_gsn gsink en vbn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_gsoff gsink en_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ 0.5 pF of sink gates off in 1 ns
xm_gln gload en vctrl vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ in the common-mode loop, 0.5 um gave it 62 deg of margin at slow_cold
xm_glp gload en_b vctrl vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_gloff gload en vdd vdd sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* CASCODE GATES
xm_gcnn gcn en vbcn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_gcnp gcn en_b vbcn vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_gcnoff gcn en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_gcpn gcp en vbcp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_gcpp gcp en_b vbcp vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm_gcpoff gcp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OFF-SLICE PULLS
* An off slice gets chop and chop_b both low, so its NMOS choppers stay open and casn1, casn2
* can sit at the supply. Every other internal node goes to ground. No off device then has zero
* gate drive with the output across it, which cost 3 dB of one-slice gain at 85 C.
xm_ptail tail en_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_pfold1 fold1 en_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_pfold2 fold2 en_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_pcasn1 casn1 en vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_pcasn2 casn2 en vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_pcasp1 casp1 en_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_pcasp2 casp2 en_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ptop1 top1 en_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm_ptop2 top2 en_b vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* INPUT PAIR
xm_tail tail gtail vdd vdd sg13_lv_pmos w=12u l=1u as=4.08p ad=4.08p ps=24.7u pd=24.7u     $ 3 x the ib1 diode, 5.6 uA
xm_in1 fold1 inp tail tail sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u     $ gm/ID 20 at 2.8 uA: 56 uS, one-slice GBW 17 MHz at slow_cold
xm_in2 fold2 inn tail tail sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* FOLDING SINKS
* The sinks are cascoded because the kit NMOS has an early voltage near 2 V, and a plain
* sink would hold the gain below 50 dB.
xm_sink1 sink1 gsink vss vss sg13_lv_nmos w=2u l=2u m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ 5 copies of the reference finger, 5.6 uA, Vds 0.13 V
xm_sink2 sink2 gsink vss vss sg13_lv_nmos w=2u l=2u m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_sinkc1 fold1 vbsc sink1 vss sg13_lv_nmos w=1.2u l=0.5u m=5 as=0.408p ad=0.408p ps=3.08u pd=3.08u   $ gm/ID 20, raises the folding-node resistance 15 times
xm_sinkc2 fold2 vbsc sink2 vss sg13_lv_nmos w=1.2u l=0.5u m=5 as=0.408p ad=0.408p ps=3.08u pd=3.08u

* OUTPUT CHOPPER
* Placed at the low-impedance folding nodes, so the sinks are chopped with the input pair.
xm_chn11 fold1 chop_b casn1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 1.4 kOhm at slow_cold
xm_chn22 fold2 chop_b casn2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_chn12 fold1 chop casn2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_chn21 fold2 chop casn1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NMOS CASCODES
xm_casn1 outn gcn casn1 vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u     $ gm/ID 20 at 2.8 uA, folding pole above 300 MHz
xm_casn2 outp gcn casn2 vss sg13_lv_nmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* PMOS CASCODES
xm_casp1 outn gcp casp1 vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u     $ gm/ID 17 at 2.8 uA
xm_casp2 outp gcp casp2 vdd sg13_lv_pmos w=5u l=0.5u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* LOAD CHOPPER
* Swaps the load sources between the outputs, so their mismatch and flicker noise are chopped too.
xm_chp11 top1 chop casp1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ 1.8 kOhm at slow_cold
xm_chp22 top2 chop casp2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_chp12 top1 chop_b casp2 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm_chp21 top2 chop_b casp1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LOAD SOURCES
xm_top1 top1 gload vdd vdd sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.7u pd=12.7u          $ gm/ID 10 at 2.8 uA
xm_top2 top2 gload vdd vdd sg13_lv_pmos w=6u l=1u as=2.04p ad=2.04p ps=12.7u pd=12.7u

.ends ota_slice
