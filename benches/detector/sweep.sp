detector sweep: settled rssi against the image amplitude at the IF pins, 100 MHz, and its ripple
.include benches/detector/fixture.spice
.options method=gear reltol=1e-4

* Drive steps, 100 ns each after a 150 ns start. The buffer passes the summer's open-circuit
* swing to the pins with about unity gain, and the readings use the swing measured there.
.param step=100n first=150n
.csparam step={step}
.csparam first={first}
Vdrive drive 0 pwl(0 0.3m 150n 0.3m 151n 0.5m 250n 0.5m 251n 0.7m 350n 0.7m 351n 1m
+ 450n 1m 451n 1.4m 550n 1.4m 551n 2m 650n 2m 651n 2.8m 750n 2.8m 751n 4m 850n 4m
+ 851n 5.6m 950n 5.6m 951n 8m 1050n 8m 1051n 11m 1150n 11m 1151n 16m 1250n 16m
+ 1251n 20m 1350n 20m 1351n 28m 1450n 28m 1451n 40m 1550n 40m 1551n 56m 1650n 56m
+ 1651n 80m 1750n 80m 1751n 112m 1850n 112m)

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rssi) i(vdet)
tran 100p 1850n 0 100p
rusage trantime tranpoints
set run = $curplot

let pins = v(if_p) - v(if_n)
let steps = 18
let amplitude_mv = vector(steps)*0
let rssi_v = vector(steps)*0
let ripple_mv = vector(steps)*0

* each reading: the last 20 ns of its step, four ripple periods
* A failed meas keeps the old value, so each is primed with -1 and checked.
let k = 0
while k < steps
  let t_end = first + k*step
  let t_start = t_end - 20n
  let a = -1
  let r = -1
  let p = -1
  meas tran a pp pins from=$&t_start to=$&t_end
  meas tran r avg v(rssi) from=$&t_start to=$&t_end
  meas tran p pp v(rssi) from=$&t_start to=$&t_end
  if a < 0 or r < 0 or p < 0
    echo "error: reading $&k failed"
    quit 1
  end
  let amplitude_mv[k] = 1e3*a/2
  let rssi_v[k] = r
  let ripple_mv[k] = 1e3*p/2
  let k = k + 1
end
let supply = -1
meas tran supply avg i(vdet) from=1300n to=1550n
if supply < 0
  echo "error: supply current failed"
  quit 1
end

* figures over 1 to 20 mV at the pins
setplot new
let point = vector(18)
setscale point
let amplitude_mv = {$run}.amplitude_mv
let rssi_v = {$run}.rssi_v
let ripple_mv = {$run}.ripple_mv
let power_mw = 1e3*vdd*{$run}.supply
let min_slope_mv_per_db = 1e9
let non_increasing_steps = 0
let k = 0
while k < 17
  let lower = amplitude_mv[k]
  let upper = amplitude_mv[k + 1]
  let slope = 1e3*(rssi_v[k + 1] - rssi_v[k])/(20*log10(upper/lower))
  if lower > 0.95 and upper < 21
    if slope < min_slope_mv_per_db
      let min_slope_mv_per_db = slope
    end
    if rssi_v[k + 1] <= rssi_v[k]
      let non_increasing_steps = non_increasing_steps + 1
    end
  end
  let k = k + 1
end

* ripple at the 4 mV step, through the slope across its neighbours
let local_slope = 1e3*(rssi_v[8] - rssi_v[6])/(20*log10(amplitude_mv[8]/amplitude_mv[6]))
let ripple_mid_mv = ripple_mv[7]
let ripple_mid_db = ripple_mid_mv/local_slope

* the steps driven at 1 and 20 mV
let rssi_at_1mv_v = rssi_v[3]
let rssi_at_20mv_v = rssi_v[12]
print amplitude_mv rssi_v ripple_mv
print min_slope_mv_per_db
print non_increasing_steps
print rssi_at_1mv_v
print rssi_at_20mv_v
print power_mw
print ripple_mid_mv
print ripple_mid_db
wrdata steps.dat amplitude_mv rssi_v ripple_mv
setplot $run
wrdata supply.dat i(vdet)
.endc
.end
