settling: image then wanted tone over 90 ns under the trim bench's envelopes, to size its schedule
.include spice/mixer.spice
.include benches/mixer_fixture.spice
.options method=gear reltol=1e-4

* The switch comes at 50 ns, later than the trim bench's, so that the image settles fully
* before it. python3 -m mixer_measure.post tone_settling --switch-ns 50 reads both tones.
.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)

alterparam tone_shape=1
alterparam fimage=23.9e9
alterparam frf=24.1e9
alterparam tone_rise=4n
alterparam tone_switch=50n
alterparam tone_cross=3n
reset
tran 1p 90n 0 1p
rusage tranpoints trantime
let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
wrdata tones.dat rf if
.endc
.end
