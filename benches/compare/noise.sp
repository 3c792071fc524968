rssi_compare noise: the preamplifier's noise referred to rssi, an estimate from .noise
* Held (det_hold low) with the latch in reset. x and y float, so 1 Tohm from each to the
* voltage that it takes while det_hold is high gives them the operating point of a decision.
* The output noise from 100 kHz (a tenth of the held value's life) to 10 GHz is divided by the
* gain from rssi at 1 MHz. kT/C of the two input capacitors is added by the bench's script.
Vsupply vdd 0 {vdd}
Vrssi rssi_source 0 dc 1.2 ac 1
* the source resistance is noiseless here, because the detector counts its own output noise
Rrssi rssi_source rssi 20k noisy=0
* wiring to the detector's filter
Cwire rssi 0 10f
Venable det_enable 0 {vdd}
Vclock det_clk 0 0
Vhold det_hold 0 {vdd}
Vxbias xbias 0 1.5
Vybias ybias 0 1.5
Rxbias xbias xdut.x 1e12
Rybias ybias xdut.y 1e12
Xdut vdd 0 rssi det_enable det_clk det_hold det_lower rssi_compare
Cload det_lower 0 20f
.control
op
let held_x = v(xdut.d1)
let held_y = v(xdut.d2)
alter vxbias dc = held_x
alter vybias dc = held_y
alter vhold dc = 0
op
let level = v(xdut.x)
echo "input_level_v = $&level"
ac lin 1 1e6 1e6
let gain = abs(v(xdut.o1) - v(xdut.o2))
let coupling = abs(v(xdut.x) - v(xdut.y))
echo "preamplifier_gain = $&gain"
set gain_value = "$&gain"
echo "noise_coupling = $&coupling"
noise v(xdut.o1, xdut.o2) vrssi dec 20 1e5 1e10
* the integrated noise is the current plot
let preamplifier = onoise_total / $gain_value * 1e3
echo "preamplifier_noise_mv = $&preamplifier"
.endc
.end
