* RUN AND SUMMARY
* The deck sets period, vin_fs, vref, fs, vdd, t_release, t_stop and
* conversions as .csparam; the post scripts read what this writes.
* Gear at reltol 1e-3 with a 5 ns ceiling. The ceiling keeps a slowly settling
* node (the bias after the release, the first integrator in phi2) from growing
* the step past a fast event or into a step that Newton cannot solve. With a
* 20 ns ceiling a whole conversion at slow_cold stopped 120 ns into phi2
* (design failures document). ngspice lowers trtol to 1 for the whole
* circuit once an XSPICE device is present, which triples the time points, so
* xtrtol sets it back to 7. Trapezoidal and looser settings stopped on
* 'timestep too small' in mid-conversion, and gear at reltol 1e-4 with trtol 1
* took over 37 CPU minutes a deck.
.option method=gear reltol=1e-3
.control
set num_threads=1
save v(valid) v(valid_late) v(q15) v(q14) v(q13) v(q12) v(q11) v(q10) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ i(vint1) i(vana) i(vdig) i(vtest) v(xdut.v1p) v(xdut.v1n)
+ v(xdut.d_int) v(xdut.clkc) v(xdut.xcmp.strobe_b)
set xtrtol=7
let vhalf = vdd / 2

* Halt at the last code
* The transient stops on the delayed valid of the last code, so t_stop only
* bounds a late code. The time condition lets the earlier codes' valid pass.
if conversions > 0
  let t_armed = t_release + (20 + 150 * (conversions - 1)) * period
  stop when v(valid_late) > $&vhalf when time > $&t_armed
end
tran 2n $&t_stop 0 5n
let t_reached = time[length(time) - 1]
echo "transient ran to $&t_reached of $&t_stop s"
* cost of the run, for the run-time table
rusage traniter tranpoints trantime
let v1_diff = v(xdut.v1p) - v(xdut.v1n)

let ibias = -i(vtest)
wrdata bias_current.txt ibias
* The comparator's latched bit, its strobe and its reset: the post script
* counts each change of the bit outside strobe-to-reset.
wrdata latch.txt v(xdut.d_int) v(xdut.clkc) v(xdut.xcmp.strobe_b)

* Summary
echo "conversions $&conversions" > conversion_summary.txt
echo "vin_fs $&vin_fs" >> conversion_summary.txt
echo "vref $&vref" >> conversion_summary.txt
echo "fs $&fs" >> conversion_summary.txt
echo "vdd $&vdd" >> conversion_summary.txt
echo "period $&period" >> conversion_summary.txt
echo "t_release $&t_release" >> conversion_summary.txt
let k = 1
while k <= conversions
  meas tran t_valid when v(valid)=$&vhalf rise=$&k
  * dout and valid change on the same clock edge
  let t_bits = t_valid + 10n
  let t_start = t_valid - 150 * period
  let t_four_from = t_start + 2 * period
  let t_four_to = t_start + 76 * period
  * v1 in the phi1 half of cycle 2: reset released, nothing integrated yet
  let t_residue = t_start + 2 * period + 200n
  meas tran i_int1 avg i(vint1) from=$&t_start to=$&t_valid
  meas tran i_ana avg i(vana) from=$&t_start to=$&t_valid
  meas tran i_dig avg i(vdig) from=$&t_start to=$&t_valid
  meas tran i_int1_four avg i(vint1) from=$&t_four_from to=$&t_four_to
  meas tran v1_residue find v1_diff at=$&t_residue
  echo "t_valid $&k $&t_valid" >> conversion_summary.txt
  echo "i_int1 $&k $&i_int1" >> conversion_summary.txt
  echo "i_ana $&k $&i_ana" >> conversion_summary.txt
  echo "i_dig $&k $&i_dig" >> conversion_summary.txt
  echo "i_int1_four $&k $&i_int1_four" >> conversion_summary.txt
  echo "v1_residue $&k $&v1_residue" >> conversion_summary.txt
  let bit = 15
  while bit >= 0
    meas tran q_level find v(q$&bit) at=$&t_bits
    echo "bit$&bit $&k $&q_level" >> conversion_summary.txt
    let bit = bit - 1
  end
  let k = k + 1
end
.endc
