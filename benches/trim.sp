trim: wanted and image tones on transistors, mid-scale codes
.include spice/mixer.spice
.include benches/mixer_fixture.spice
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* wanted tone, RF above LO
alterparam frf=24.1e9
reset
tran 1p 25n 0 1p
let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
wrdata wanted.dat rf if
destroy all

* image tone, RF below LO
alterparam frf=23.9e9
reset
tran 1p 25n 0 1p
let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
wrdata image.dat rf if
.endc
.end
