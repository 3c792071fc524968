rssi_compare noise: the preamplifier's noise referred to rssi, an estimate from .noise
* Held (det_hold low) with the latch in reset. x and y float, and the operating point puts them
* at the same voltage, so the preamplifier is balanced as at a decision (its common mode is
* higher than when held, which leaves its gain within a few percent).
* The output noise from 100 kHz (a tenth of the held value's life) to 10 GHz is divided by the
* gain from rssi at 1 MHz. kT/C of the two input capacitors is added by the bench's script.
Vsupply vdd 0 {vdd}
Vrssi rssi_source 0 dc 1.2 ac 1
Rrssi rssi_source rssi 20k
* wiring to the detector's filter
Cwire rssi 0 10f
Venable det_enable 0 {vdd}
Vclock det_clk 0 0
Vhold det_hold 0 0
Xdut vdd 0 rssi det_enable det_clk det_hold det_lower rssi_compare
Cload det_lower 0 20f
.control
op
let balance = v(xdut.x) - v(xdut.y)
let level = v(xdut.x)
echo "input_level_v = $&level"
ac lin 1 1e6 1e6
let gain = abs(v(xdut.o1) - v(xdut.o2))
let coupling = abs(v(xdut.x) - v(xdut.y))
echo "preamplifier_gain = $&gain"
echo "noise_coupling = $&coupling"
noise v(xdut.o1, xdut.o2) vrssi dec 20 1e5 1e10
setplot noise2
let preamplifier = onoise_total / ac1.gain * 1e3
echo "preamplifier_noise_mv = $&preamplifier"
.endc
.end
