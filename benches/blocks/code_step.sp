code_step: image and wanted tones with the phase code stepped from 16 to 15 at 35 ns, to size the search's wait
.include spice/mixer.spice
.include benches/mixer_fixture.spice
.options method=gear reltol=1e-4

* 16 to 15 flips every phase bit, so every unit's switch injects charge at once. The code pins
* are pulled through their 1k source resistors, 2.5 mA for a full swing.
Istep4 pc4 0 pulse(0 {vdd/1k} 35n 200p 200p 1 2)
Istep3 0 pc3 pulse(0 {vdd/1k} 35n 200p 200p 1 2)
Istep2 0 pc2 pulse(0 {vdd/1k} 35n 200p 200p 1 2)
Istep1 0 pc1 pulse(0 {vdd/1k} 35n 200p 200p 1 2)
Istep0 0 pc0 pulse(0 {vdd/1k} 35n 200p 200p 1 2)

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(pc4) v(pc0)

alterparam frf=24.1e9
reset
tran 1p 75n 0 1p
let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
wrdata wanted.dat rf if v(pc4) v(pc0)
destroy all

alterparam frf=23.9e9
reset
tran 1p 75n 0 1p
let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
wrdata image.dat rf if v(pc4) v(pc0)
.endc
.end
