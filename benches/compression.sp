compression: gain at -20 dBm RF against -35 dBm, 24.1 GHz, mid-scale codes
.include spice/mixer.spice
.include benches/mixer_fixture.spice
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n)

* small signal
alterparam prf_dbm=-35
reset
tran 1p 25n 0 1p
let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
wrdata small.dat rf if
destroy all

* large signal
alterparam prf_dbm=-20
reset
tran 1p 25n 0 1p
let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
wrdata large.dat rf if
.endc
.end
