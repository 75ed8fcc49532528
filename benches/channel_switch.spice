eupslice two conversions with a channel switch between them, logic co-simulated

.param period = 666.667n
.param fs = 0.5
.param t_ramp = 1u
* Released between clock edges, 150 ns after a rising edge
.param t_release = {100n + 4 * period + 150n}
.param conversions = 2
.param vin_fs = -0.7
.param vin_first = {abs(vin_fs)}
* The first valid rises on the clock edge at 100n + 172 * period, which also
* starts the reset cycles of the second conversion with ch_next high.
.param t_switch = {100n + 172 * period + 100n}
* t_cut > 0 ends the run early and measures no code
.param t_cut = 0
.csparam period = {period}
.csparam vin_fs = {vin_fs}
.csparam vref = {vref}
.csparam fs = {fs}
.csparam vdd = {vdd}
.csparam conversions = {t_cut > 0 ? 0 : conversions}
.csparam t_release = {t_release}
.csparam t_stop = {t_cut > 0 ? t_cut : t_release + 121u + 150 * period}

* INPUT
* Multiplexer and source: 1 kOhm, +|vin_fs| for the first code and vin_fs for the second
vip vip_src 0 pwl(0 0 {t_ramp} {vcm + vin_first * fs / 2} {t_switch} {vcm + vin_first * fs / 2} {t_switch + 100n} {vcm + vin_fs * fs / 2})
vin vin_src 0 pwl(0 0 {t_ramp} {vcm - vin_first * fs / 2} {t_switch} {vcm - vin_first * fs / 2} {t_switch + 100n} {vcm - vin_fs * fs / 2})
rip vip_src vinp 1k
rin vin_src vinn 1k

.include $ROOT/benches/include/converter.spice
.include $ROOT/benches/include/measure.spice
.end
