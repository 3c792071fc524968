trim: image then wanted tone on transistors in one transient, mid-scale codes
.include spice/mixer.spice
.include benches/mixer_fixture.spice
.options method=gear reltol=1e-4

.control
* The schedule is the trim bench's (SCHEDULE in mixer_measure/fit.py), from the settling bench
* at the slow corner: the image window ends at the switch, the wanted window at the stop.
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)
* arm voltages, summing node and arm currents, for the I/Q imbalance
save v(xdut.ri_p) v(xdut.ri_n) v(xdut.rq_p) v(xdut.rq_n) v(xdut.sum_p) v(xdut.sum_n)
save i(v.xdut.xsum.vi_p) i(v.xdut.xsum.vi_n) i(v.xdut.xsum.vq_p) i(v.xdut.xsum.vq_n)

alterparam tone_shape=1
alterparam fimage=23.9e9
alterparam frf=24.1e9
alterparam tone_rise=4n
alterparam tone_switch=25n
alterparam tone_cross=3n
reset
tran 1p 48n 0 1p
rusage tranpoints trantime
let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
let arm_i = v(xdut.ri_p) - v(xdut.ri_n)
let arm_q = v(xdut.rq_p) - v(xdut.rq_n)
let summing = v(xdut.sum_p) - v(xdut.sum_n)
let current_i = i(v.xdut.xsum.vi_p) - i(v.xdut.xsum.vi_n)
let current_q = i(v.xdut.xsum.vq_p) - i(v.xdut.xsum.vq_n)
wrdata tones.dat rf if arm_i arm_q summing current_i current_q
.endc
.end
