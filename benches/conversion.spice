eupslice conversion of a DC input, logic co-simulated
* A negative vin_fs first converts +|vin_fs| and switches the input while
* ch_next is high, so the second code starts from a used converter.

.param period = 666.667n
.param fs = 0.5
.param t_ramp = 1u
.param vin_first = {abs(vin_fs)}
.param conversions = {vin_fs < 0 ? 2 : 1}
.param t_switch = {100n + 168 * period + 100n}
* t_cut > 0 ends the run early, for stop screens, and measures no code
.param t_cut = 0
.csparam period = {period}
.csparam vin_fs = {vin_fs}
.csparam vref = {vref}
.csparam fs = {fs}
.csparam vdd = {vdd}
.csparam conversions = {t_cut > 0 ? 0 : conversions}
.csparam t_release = 0
.csparam t_stop = {t_cut > 0 ? t_cut : 100n + (18.5 + 150 * conversions) * period}

* INPUT
* Multiplexer and source: 1 kOhm, with the input switched inside the ch_next window.
vip vip_src 0 pwl(0 0 {t_ramp} {vcm + vin_first * fs / 2} {t_switch} {vcm + vin_first * fs / 2} {t_switch + 100n} {vcm + vin_fs * fs / 2})
vin vin_src 0 pwl(0 0 {t_ramp} {vcm - vin_first * fs / 2} {t_switch} {vcm - vin_first * fs / 2} {t_switch + 100n} {vcm - vin_fs * fs / 2})
rip vip_src vinp 1k
rin vin_src vinn 1k

* POWER-DOWN
vpd pd_src 0 0
rpd pd_src pd 1k

.include $ROOT/benches/include/converter.spice
.include $ROOT/benches/include/measure.spice
.end
