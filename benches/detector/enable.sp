detector enable: rssi from det_enable rising, 4 mV at the IF pins
.include benches/detector/fixture.spice
.options method=gear reltol=1e-4

* enabled at 100 ns; a 1 dB step at 400 ns gives the local slope
.param enable_at_start=0 t_enable=100n
Vdrive drive 0 pwl(0 4m 400n 4m 400.1n 4.488m 500n 4.488m)

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(rssi) v(det_enable) i(vdet)
tran 100p 500n 0 100p
rusage trantime tranpoints
let pins = v(if_p) - v(if_n)
wrdata enable.dat v(rssi) v(det_enable) pins

let off = -1
let final = -1
let stepped = -1
meas tran off avg v(rssi) from=50n to=100n
meas tran final avg v(rssi) from=380n to=400n
meas tran stepped avg v(rssi) from=480n to=500n
if off < -0.5 or final < 0 or stepped < 0
  echo "error: settled level failed"
  quit 1
end
let tolerance = 0.1*(stepped - final)
let level = final - tolerance
let t_in = -1
meas tran t_in when v(rssi)=level cross=last from=100n to=400n
if t_in < 0
  echo "error: enable time failed"
  quit 1
end
let enable_ns = 1e9*(t_in - 100n - 50p)
let rssi_off_v = off
print enable_ns
print rssi_off_v
.endc
.end
