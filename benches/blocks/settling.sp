settling: wanted and image tones over 80 ns, the trim bench's circuit, to size its settling time
.include spice/mixer.spice
.include benches/mixer_fixture.spice
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)

alterparam frf=24.1e9
reset
tran 1p 80n 0 1p
let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
wrdata wanted.dat rf if
destroy all

alterparam frf=23.9e9
reset
tran 1p 80n 0 1p
let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
wrdata image.dat rf if
.endc
.end
