detector noise: the floor as an equivalent amplitude at the IF pins, an estimate from .noise
.include benches/detector/fixture.spice
.options method=gear reltol=1e-4

* The mixer's own IF noise is taken as white at 24 nV/rtHz differential at the pins. The noise
* bench's estimate (15.4 to 16.2 dB double-sideband at 11 dB of gain, 100 ohm source) gives 19
* to 21 nV/rtHz there, flat well past the detector's band, so 24 is the conservative round figure.
.param mixer_nv=24
.csparam mixer_nv={mixer_nv}
Vdrive drive 0 0

* differential injection at the pins for the band's shape; .noise refers to it only nominally
Iinj_p 0 if_p dc 0 ac 1
Iinj_n 0 if_n dc 0 ac 1 180
Iout 0 rssi dc 0 ac 0

.control
set strict_errorhandling
set wr_singlescale
set wr_vecnames
set sqrnoise

* band shape from the pins to the last stage's output
ac dec 40 1e5 5e9
let h2 = mag((v(xdet.o4_p) - v(xdet.o4_n))/(v(if_p) - v(if_n)))^2
let h2_if = -1
meas ac h2_if find h2 at=100e6
if h2_if < 0
  echo "error: no gain at 100 MHz"
  quit 1
end
set band = $curplot

* rssi's output resistance at 1 MHz, well under its poles
alter iinj_p acmag = 0
alter iinj_n acmag = 0
alter iout acmag = 1
ac lin 1 1e6 1e6
let output_kohm = 1e-3*mag(v(rssi))
set resistance = $curplot
alter iout acmag = 0
alter iinj_p acmag = 1
alter iinj_n acmag = 1

* every device's noise at the last stage's output and at rssi, detector still
* Each .noise leaves its spectrum in the first of its two plots, which ngspice numbers after
* every plot made before it: noise2 and noise4 after the two AC runs.
noise v(xdet.o4_p, xdet.o4_n) Iinj_p dec 40 1e5 5e9
set stage = noise2
noise v(rssi) Iinj_p dec 40 1e5 5e9
set reading = noise4

setplot new
let frequency = {$band}.frequency
setscale frequency
let h2 = {$band}.h2
let stage_psd = {$stage}.onoise_spectrum
let rssi_psd = {$reading}.onoise_spectrum
wrdata spectra.dat h2 stage_psd rssi_psd

* floor: mixer noise through the band plus the detector's own, referred to the 100 MHz gain
let h2_if = {$band}.h2_if
let mixer_psd = (mixer_nv*1e-9)^2
let band_hz = 0
let stage_v2 = 0
let rssi_v2 = 0
let k = 1
let n = length(frequency)
while k < n
  let df = real(frequency[k] - frequency[k - 1])
  let band_hz = band_hz + df*real(h2[k] + h2[k - 1])/2
  let stage_v2 = stage_v2 + df*real(stage_psd[k] + stage_psd[k - 1])/2
  let rssi_v2 = rssi_v2 + df*real(rssi_psd[k] + rssi_psd[k - 1])/2
  let k = k + 1
end
let band_hz = band_hz/h2_if
let floor_mv = 1e3*sqrt(2*(mixer_psd*band_hz + stage_v2/h2_if))
let own_rssi_noise_mv = 1e3*sqrt(rssi_v2)
let band_mhz = 1e-6*band_hz
let output_kohm = {$resistance}.output_kohm
print band_mhz
print output_kohm
print floor_mv
print own_rssi_noise_mv
echo "floor_mv is an estimate from .noise: devices are silent in transient"
.endc
.end
