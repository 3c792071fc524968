noise: noise figure of the whole mixer referred to both sidebands at the wanted gain, an estimate from .noise over frozen LO phases
.include spice/mixer.spice
.include benches/mixer_fixture.spice
.options method=gear reltol=1e-4

* ngspice has no periodic noise analysis, so the figure is pieced together from a transient and
* from .noise runs with the LO frozen at phases spread evenly over one cycle (half a step off the
* zero crossings). At each phase the I cell's output at 24.1 GHz gives the front end's noise after
* the quad, an AC run of the RF source at the same node gives its switching, and the IF pins at
* 100 MHz give the IF side's own noise. mixer_measure.post averages them and splits them by block.
.param lo_phases=32
.csparam lo_phases={lo_phases}
.csparam vlo={vlo}
.csparam vloq={vloq}
.csparam lo_phase_error={lo_phase_error}

* Frozen LO. The LO input couples through on-chip capacitors, so a DC level on the LO pins never
* reaches the quad. These bench sources pull the cores' LO nets instead: noiseless, with no
* admittance, they move the operating point and leave the small-signal circuit as it is.
Ihold_i_p 0 xdut.loi_p dc 0
Ihold_i_n 0 xdut.loi_n dc 0
Ihold_q_p 0 xdut.loq_p dc 0
Ihold_q_n 0 xdut.loq_n dc 0

.control
set strict_errorhandling
set wr_singlescale
set wr_vecnames
set sqrnoise
set filetype=ascii

* LO swing at the quad bases per volt of the generator's open-circuit swing
alter vlo_i_p acmag = 0.5
alter vlo_i_n acmag = 0.5
alter vlo_i_n acphase = 180
ac lin 1 24e9 24e9
let divider = mag(v(xdut.loi_p) - v(xdut.loi_n))
set result = $curplot
setplot const
let divider = {$result}.divider
destroy $result
alter vlo_i_p acmag = 0
alter vlo_i_n acmag = 0

* base volts per ampere of hold current
alter ihold_i_p dc = 1m
alter ihold_i_n dc = -1m
alter ihold_q_p dc = 1m
alter ihold_q_n dc = -1m
op
let ohm_i = (v(xdut.loi_p) - v(xdut.loi_n)) / 1m
let ohm_q = (v(xdut.loq_p) - v(xdut.loq_n)) / 1m
set result = $curplot
setplot const
let ohm_i = {$result}.ohm_i
let ohm_q = {$result}.ohm_q
destroy $result

* the fixture's LO at each phase: Q lags I by 90 degrees plus its error, and is smaller
let phase = (vector(lo_phases) + 0.5) * 2 * pi / lo_phases
let target_i = divider * vlo * sin(phase + pi/2)
let target_q = divider * vloq * sin(phase - lo_phase_error * pi/180)
let held_i = 0 * phase
let held_q = 0 * phase
let cell_re = 0 * phase
let cell_im = 0 * phase

let k = 0
while k < lo_phases
 let hold = target_i[k] / ohm_i
 let sink = -hold
 alter ihold_i_p dc = $&hold
 alter ihold_i_n dc = $&sink
 let hold = target_q[k] / ohm_q
 let sink = -hold
 alter ihold_q_p dc = $&hold
 alter ihold_q_n dc = $&sink
 set index = "$&k"

 * bases as held
 op
 let base_i = v(xdut.loi_p) - v(xdut.loi_n)
 let base_q = v(xdut.loq_p) - v(xdut.loq_n)
 set result = $curplot
 setplot const
 let held_i[k] = {$result}.base_i
 let held_q[k] = {$result}.base_q
 destroy $result

 * RF source to the I cell's output
 ac lin 1 24.1e9 24.1e9
 let cell = v(xdut.if_i_p) - v(xdut.if_i_n)
 set result = $curplot
 setplot const
 let cell_re[k] = real({$result}.cell)
 let cell_im[k] = imag({$result}.cell)
 destroy $result

 * every device's share, front end at the I cell's output, IF side at the pins
 noise v(xdut.if_i_p, xdut.if_i_n) Vrf_p lin 1 24.1e9 24.1e9 1
 write front_{$index}.raw
 destroy all
 noise v(if_p, if_n) Vrf_p lin 1 100e6 100e6 1
 write back_{$index}.raw
 destroy all
 setplot const
 let k = k + 1
end
write lo.raw phase target_i held_i target_q held_q cell_re cell_im

* LO released for the transient
alter ihold_i_p dc = 0
alter ihold_i_n dc = 0
alter ihold_q_p dc = 0
alter ihold_q_n dc = 0

* conversion gain from the source's open-circuit voltage; the saves come last, since they
* would also limit what .noise keeps
save v(rfs_p) v(rfs_n) v(if_p) v(if_n)
tran 1p 25n 0 1p
let rfs = v(rfs_p) - v(rfs_n)
let if = v(if_p) - v(if_n)
wrdata gain.dat rfs if
.endc
.end
