detector step: rssi after a 20 dB amplitude step up and down, 1.5 to 15 mV at the IF pins
.include benches/detector/fixture.spice
.options method=gear reltol=1e-4

Vdrive drive 0 pwl(0 1.5m 150n 1.5m 150.1n 15m 400n 15m 400.1n 1.5m 650n 1.5m)

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rssi)
tran 100p 650n 0 100p
rusage trantime tranpoints
let pins = v(if_p) - v(if_n)
wrdata step.dat v(rssi) pins

* settled levels over the last 20 ns of each hold
let low = -1
let high = -1
let end_low = -1
meas tran low avg v(rssi) from=130n to=150n
meas tran high avg v(rssi) from=380n to=400n
meas tran end_low avg v(rssi) from=630n to=650n
if low < 0 or high < 0 or end_low < 0
  echo "error: settled level failed"
  quit 1
end

* 0.1 dB through the slope across the step
let tolerance = 0.1*(high - low)/20
let up_level = high - tolerance
let down_level = end_low + tolerance
let t_up = -1
let t_down = -1
meas tran t_up when v(rssi)=up_level cross=last from=150n to=400n
meas tran t_down when v(rssi)=down_level cross=last from=400n to=650n
if t_up < 0 or t_down < 0
  echo "error: settling time failed"
  quit 1
end
let settle_up_ns = 1e9*(t_up - 150n)
let settle_down_ns = 1e9*(t_down - 400n)
let slope_mv_per_db = 1e3*(high - low)/20
print settle_up_ns
print settle_down_ns
print slope_mv_per_db
.endc
.end
