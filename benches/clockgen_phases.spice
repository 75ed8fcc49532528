clock phases and non-overlap gaps of the clock generator

.param period = 666.667n
.param t_edge = 100n
.csparam t_rise = {t_edge}
.csparam t_fall = {t_edge + period / 2}
.csparam t_next = {t_edge + period}
.csparam t_stop = {t_edge + period + 100n}
.csparam lo = {0.1 * vdd}
.csparam mid = {0.5 * vdd}
.csparam hi = {0.9 * vdd}

* SUPPLY
vdig vdd_dig 0 {vdd}

* CLOCK
* Board driver of 50 Ohm with 0.1 ns edges into 1 pF of pin, as in the converter decks
vclk clk_src 0 pulse(0 {vdd} 100n 0.1n 0.1n {period / 2 - 0.1n} {period})
rclk clk_src clk 50
cpin clk 0 1p

* PHASE ENABLE
* High, as the logic holds it from cycle 0 on
ven en 0 {vdd}

xdut clk en phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b clkc vdd_dig 0 clockgen

* LOADS
* Switch gates of both integrators and the summer on each phase, and the comparator's clock input.
cl1 phi1 0 80f
cl2 phi1_b 0 80f
cl3 phi1e 0 80f
cl4 phi1e_b 0 80f
cl5 phi2 0 80f
cl6 phi2_b 0 80f
cl7 phi2e 0 80f
cl8 phi2e_b 0 80f
cl9 clkc 0 40f

.save v(clk) v(phi1) v(phi1_b) v(phi1e) v(phi1e_b) v(phi2) v(phi2_b) v(phi2e) v(phi2e_b) v(clkc)

.control
set num_threads=1
* The line starts from its operating point, so the first clock cycle is measured. A 0.5 ns
* step moved the edge times by up to 0.6 ns against 0.1 ns.
tran 0.1n $&t_stop

* CLOCK EDGES
meas tran clk_up when v(clk)=mid rise=1 from=t_rise
meas tran clk_down when v(clk)=mid fall=1 from=t_fall
meas tran clk_next when v(clk)=mid rise=1 from=t_next

* PHI1 FAMILY OFF AFTER THE FALLING CLOCK EDGE
meas tran off1a when v(phi1)=lo fall=1 from=t_fall
meas tran off1b when v(phi1e)=lo fall=1 from=t_fall
meas tran off1c when v(phi1_b)=hi rise=1 from=t_fall
meas tran off1d when v(phi1e_b)=hi rise=1 from=t_fall

* PHI2 FAMILY ON
meas tran on2a when v(phi2)=lo rise=1 from=t_fall
meas tran on2b when v(phi2e)=lo rise=1 from=t_fall
meas tran on2c when v(phi2_b)=hi fall=1 from=t_fall
meas tran on2d when v(phi2e_b)=hi fall=1 from=t_fall

* PHI2 FAMILY OFF AFTER THE NEXT RISING EDGE
meas tran off2a when v(phi2)=lo fall=1 from=t_next
meas tran off2b when v(phi2e)=lo fall=1 from=t_next
meas tran off2c when v(phi2_b)=hi rise=1 from=t_next
meas tran off2d when v(phi2e_b)=hi rise=1 from=t_next

* PHI1 FAMILY ON
meas tran on1a when v(phi1)=lo rise=1 from=t_next
meas tran on1b when v(phi1e)=lo rise=1 from=t_next
meas tran on1c when v(phi1_b)=hi fall=1 from=t_next
meas tran on1d when v(phi1e_b)=hi fall=1 from=t_next

* EDGES AT HALF SUPPLY
meas tran phi1_up when v(phi1)=mid rise=1 from=t_rise
meas tran phi1_down when v(phi1)=mid fall=1 from=t_fall
meas tran phi1e_up when v(phi1e)=mid rise=1 from=t_rise
meas tran phi1e_down when v(phi1e)=mid fall=1 from=t_fall
meas tran phi2_up when v(phi2)=mid rise=1 from=t_fall
meas tran phi2_down when v(phi2)=mid fall=1 from=t_next
meas tran phi2e_up when v(phi2e)=mid rise=1 from=t_fall
meas tran phi2e_down when v(phi2e)=mid fall=1 from=t_next
meas tran clkc_up when v(clkc)=mid rise=1 from=t_fall
meas tran clkc_low when v(clkc)=lo rise=1 from=t_fall
meas tran clkc_down when v(clkc)=mid fall=1 from=t_next
meas tran phi1_next when v(phi1)=mid rise=1 from=t_next

* TRANSITION TIMES
meas tran tr1 trig v(phi1) val=lo rise=1 from=t_rise targ v(phi1) val=hi rise=1 from=t_rise
meas tran tf1 trig v(phi1) val=hi fall=1 from=t_fall targ v(phi1) val=lo fall=1 from=t_fall
meas tran tr2 trig v(phi1_b) val=lo rise=1 from=t_fall targ v(phi1_b) val=hi rise=1 from=t_fall
meas tran tf2 trig v(phi1_b) val=hi fall=1 from=t_rise targ v(phi1_b) val=lo fall=1 from=t_rise
meas tran tr3 trig v(phi1e) val=lo rise=1 from=t_rise targ v(phi1e) val=hi rise=1 from=t_rise
meas tran tf3 trig v(phi1e) val=hi fall=1 from=t_fall targ v(phi1e) val=lo fall=1 from=t_fall
meas tran tr4 trig v(phi1e_b) val=lo rise=1 from=t_fall targ v(phi1e_b) val=hi rise=1 from=t_fall
meas tran tf4 trig v(phi1e_b) val=hi fall=1 from=t_rise targ v(phi1e_b) val=lo fall=1 from=t_rise
meas tran tr5 trig v(phi2) val=lo rise=1 from=t_fall targ v(phi2) val=hi rise=1 from=t_fall
meas tran tf5 trig v(phi2) val=hi fall=1 from=t_next targ v(phi2) val=lo fall=1 from=t_next
meas tran tr6 trig v(phi2_b) val=lo rise=1 from=t_next targ v(phi2_b) val=hi rise=1 from=t_next
meas tran tf6 trig v(phi2_b) val=hi fall=1 from=t_fall targ v(phi2_b) val=lo fall=1 from=t_fall
meas tran tr7 trig v(phi2e) val=lo rise=1 from=t_fall targ v(phi2e) val=hi rise=1 from=t_fall
meas tran tf7 trig v(phi2e) val=hi fall=1 from=t_next targ v(phi2e) val=lo fall=1 from=t_next
meas tran tr8 trig v(phi2e_b) val=lo rise=1 from=t_next targ v(phi2e_b) val=hi rise=1 from=t_next
meas tran tf8 trig v(phi2e_b) val=hi fall=1 from=t_fall targ v(phi2e_b) val=lo fall=1 from=t_fall
meas tran tr9 trig v(clkc) val=lo rise=1 from=t_fall targ v(clkc) val=hi rise=1 from=t_fall
meas tran tf9 trig v(clkc) val=hi fall=1 from=t_next targ v(clkc) val=lo fall=1 from=t_next

* FIGURES
* A family is off once every gate is past 10% of its swing and on from the first one that leaves it.
let last1 = off1a
if off1b > last1
  let last1 = off1b
end
if off1c > last1
  let last1 = off1c
end
if off1d > last1
  let last1 = off1d
end
let first2 = on2a
if on2b < first2
  let first2 = on2b
end
if on2c < first2
  let first2 = on2c
end
if on2d < first2
  let first2 = on2d
end
let last2 = off2a
if off2b > last2
  let last2 = off2b
end
if off2c > last2
  let last2 = off2c
end
if off2d > last2
  let last2 = off2d
end
let first1 = on1a
if on1b < first1
  let first1 = on1b
end
if on1c < first1
  let first1 = on1c
end
if on1d < first1
  let first1 = on1d
end
let slowest = tr1
foreach edge tf1 tr2 tf2 tr3 tf3 tr4 tf4 tr5 tf5 tr6 tf6 tr7 tf7 tr8 tf8 tr9 tf9
  if $edge > slowest
    let slowest = $edge
  end
end

let gap12_ns = (first2 - last1) * 1e9
let gap21_ns = (first1 - last2) * 1e9
let gap_min_ns = gap12_ns
if gap21_ns < gap_min_ns
  let gap_min_ns = gap21_ns
end
let frozen = off1b
if off1d > frozen
  let frozen = off1d
end
let freeze_clkc_ns = (clkc_low - frozen) * 1e9
let clkc_phi2_ns = (phi2_up - clkc_up) * 1e9
let clkc_phi1_ns = (phi1_next - clkc_down) * 1e9
let phi1e_lead_ns = (phi1_down - phi1e_down) * 1e9
let phi2e_lead_ns = (phi2_down - phi2e_down) * 1e9
let phi1_rise_ns = (phi1_up - clk_up) * 1e9
let phi1_fall_ns = (phi1_down - clk_down) * 1e9
let phi1e_rise_ns = (phi1e_up - clk_up) * 1e9
let phi1e_fall_ns = (phi1e_down - clk_down) * 1e9
let phi2_rise_ns = (phi2_up - clk_down) * 1e9
let phi2_fall_ns = (phi2_down - clk_next) * 1e9
let phi2e_rise_ns = (phi2e_up - clk_down) * 1e9
let phi2e_fall_ns = (phi2e_down - clk_next) * 1e9
let clkc_rise_ns = (clkc_up - clk_down) * 1e9
let clkc_fall_ns = (clkc_down - clk_next) * 1e9
let transition_max_ns = slowest * 1e9
print gap_min_ns gap12_ns gap21_ns clkc_phi2_ns clkc_phi1_ns phi1e_lead_ns phi2e_lead_ns
print phi1_rise_ns phi1_fall_ns phi1e_rise_ns phi1e_fall_ns phi2_rise_ns phi2_fall_ns phi2e_rise_ns phi2e_fall_ns
print clkc_rise_ns clkc_fall_ns freeze_clkc_ns transition_max_ns
.endc
.end
