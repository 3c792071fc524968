trim: wanted and image tones on transistors, mid-scale codes
.include spice/mixer.spice
.include benches/mixer_fixture.spice
.options method=gear reltol=1e-4

.control
* 35 ns leaves the image's start-up residue 76 dB under the wanted tone at the slow corner
* (settling bench), so the last IF period reads a 40 dB rejection to within 0.15 dB
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)
* arm voltages, summing node and arm currents, for the I/Q imbalance
save v(xdut.ri_p) v(xdut.ri_n) v(xdut.rq_p) v(xdut.rq_n) v(xdut.sum_p) v(xdut.sum_n)
save i(v.xdut.xsum.vi_p) i(v.xdut.xsum.vi_n) i(v.xdut.xsum.vq_p) i(v.xdut.xsum.vq_n)

* wanted tone, RF above LO
alterparam frf=24.1e9
reset
tran 1p 35n 0 1p
rusage tranpoints trantime
let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
wrdata wanted.dat rf if
destroy all

* image tone, RF below LO
alterparam frf=23.9e9
reset
tran 1p 35n 0 1p
rusage tranpoints trantime
let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
let arm_i = v(xdut.ri_p) - v(xdut.ri_n)
let arm_q = v(xdut.rq_p) - v(xdut.rq_n)
let summing = v(xdut.sum_p) - v(xdut.sum_n)
let current_i = i(v.xdut.xsum.vi_p) - i(v.xdut.xsum.vi_n)
let current_q = i(v.xdut.xsum.vq_p) - i(v.xdut.xsum.vq_n)
wrdata image.dat rf if arm_i arm_q summing current_i current_q
.endc
.end
