* capacitance balance of the first integrator's core between its positive and negative nets
.include $ROOT/circuits/int1_core.spice
.include $ROOT/circuits/ota_slice.spice

* SUPPLY
vdd vdd 0 {vdd}

* BIAS LINES
* Diodes sized as the bias block and int1 make these lines, fed with their nominal currents,
* so the slices sit at their operating point at every corner.
xdtail vbtail vbtail vdd vdd sg13_lv_pmos w=4u l=1u       $ ib1 diode, a third of the 5.6 uA tail
itail vbtail 0 1.87u
ibn vdd vbn 1.2u
xrcas vbn vbsc rmid 0 sg13_lv_nmos w=1.2u l=0.5u
xdsink rmid vbn 0 0 sg13_lv_nmos w=2u l=2u
ibsc vdd vbsc 0.6u
xdsc vbsc vbsc 0 0 sg13_lv_nmos w=0.15u l=2.8u
ibcn vdd vbcn 0.6u
xdcn vbcn vbcn 0 0 sg13_lv_nmos w=0.15u l=7.5u
ibcp vbcp 0 0.4u
xdcp vbcp vbcp vdd vdd sg13_lv_pmos w=0.15u l=3u
* The lines are held at AC as every other port, so the figure is the core's own.
chold_tail vbtail vdd 1u
chold_n vbn 0 1u
chold_sc vbsc 0 1u
chold_cn vbcn 0 1u
chold_cp vbcp vdd 1u

* COMMON-MODE CONTROL
* vctrl is searched before the AC runs, so that the held outputs take no current.
.param vctrl_level = {vdd-0.4}
vctl vctrl 0 {vctrl_level}

* CONTROLS
* Four slices on, chopper in its first state
vsl sl_en 0 {vdd}
vslb sl_en_b 0 0
vch chop 0 0
vchb chop_b 0 {vdd}

* SIGNAL NETS
.param probe = 0
* Each net is held at its phi2 level, and the AC source that probe selects reads its capacitance
* (vp and vn with g for gp and gn, o for op and on, s, t and b for the plates, c for cip and cin).
vpg gp 0 dc 0.36 ac {probe == 1 ? 1 : 0}
vng gn 0 dc 0.36 ac {probe == 2 ? 1 : 0}
vpo op 0 dc 0.617 ac {probe == 3 ? 1 : 0}
vno on 0 dc 0.617 ac {probe == 4 ? 1 : 0}
vps sp 0 dc 0.36 ac {probe == 5 ? 1 : 0}
vns sn 0 dc 0.36 ac {probe == 6 ? 1 : 0}
vpt tp 0 dc 0.36 ac {probe == 7 ? 1 : 0}
vnt tn 0 dc 0.36 ac {probe == 8 ? 1 : 0}
vpb bp 0 dc 0.85 ac {probe == 9 ? 1 : 0}
vnb bn 0 dc 0.85 ac {probe == 10 ? 1 : 0}
vpc cip 0 dc 0.617 ac {probe == 11 ? 1 : 0}
vnc cin 0 dc 0.617 ac {probe == 12 ? 1 : 0}

xcore bp bn tp tn sp sn gp gn op on cip cin vbtail vbn vbsc vbcn vbcp vctrl sl_en sl_en_b chop chop_b vdd 0 int1_core

.control
set num_threads=1

* VCTRL SEARCH
op
set low = 0.2
let level = v(vdd)
set high = $&level
repeat 30
  let middle = ($low + $high) / 2
  set guess = $&middle
  alterparam vctrl_level = $guess
  reset
  op
  let current = i(vpo) + i(vno)
  if current > 0
    set low = $guess
  else
    set high = $guess
  end
end
echo "vctrl = $guess"

* CAPACITANCES
set worst = 0
set probe = 1
foreach net g o s t b c
  alterparam probe = $probe
  reset
  ac lin 1 1meg 1meg
  let cap = imag(-i(vp$net)) / (2 * pi * 1e6)
  set cap_p = $&cap
  let probe_n = $probe + 1
  alterparam probe = $&probe_n
  reset
  ac lin 1 1meg 1meg
  let cap = imag(-i(vn$net)) / (2 * pi * 1e6)
  set cap_n = $&cap
  let imbalance = 200 * abs($cap_p - $cap_n) / ($cap_p + $cap_n)
  echo "balance $net: $cap_p F and $cap_n F, $&imbalance %"
  if imbalance > $worst
    set worst = $&imbalance
  end
  let probe_next = $probe + 2
  set probe = $&probe_next
end
echo "worst_pct = $worst"
.endc
.end
