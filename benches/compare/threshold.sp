rssi_compare threshold: held values of 1.0 V and 1.5 V, present rssi ramped across each
* The clock rises at 5 ns + k 10 ns. Each level gets a long first hold, then a two-cycle hold
* at the level itself, falling 0.5 ns after a rising edge as the search's flops would.
* The ramp runs from 3 mV below to 3 mV above, 0.15 mV a cycle, and back; the mean of the two
* flips cancels the preamplifier's lag. x - y across the hold's fall gives the pedestal.
Vsupply vdd 0 {vdd}
Vrssi rssi_source 0 pwl(0 1.003 155n 1.003 156n 1.000 205.5n 1.000 206n 0.997 606n 1.003
+ 1006n 0.997 1011n 1.503 1155n 1.503 1156n 1.500 1205.5n 1.500 1206n 1.497 1606n 1.503 2006n 1.497)
Rrssi rssi_source rssi 20k
* wiring to the detector's filter
Cwire rssi 0 10f
Venable enable_source 0 pwl(0 0 1n {vdd})
Renable enable_source det_enable 100
Vclock clock_source 0 pulse(0 {vdd} 4.85n 0.3n 0.3n 4.7n 10n)
Rclock clock_source det_clk 100
Vhold hold_source 0 pwl(0 0 20.35n 0 20.65n {vdd} 150.35n {vdd} 150.65n 0
+ 175.35n 0 175.65n {vdd} 195.35n {vdd} 195.65n 0
+ 1020.35n 0 1020.65n {vdd} 1150.35n {vdd} 1150.65n 0
+ 1175.35n 0 1175.65n {vdd} 1195.35n {vdd} 1195.65n 0)
Rhold hold_source det_hold 100
Xdut vdd 0 rssi det_enable det_clk det_hold det_lower rssi_compare
Cload det_lower 0 20f
.options method=gear reltol=1e-4
.control
save v(rssi) v(det_lower) v(xdut.x) v(xdut.y)
tran 20p 2006n 0 200p
let xy = v(xdut.x) - v(xdut.y)

* one level: rssi at the hold's fall, the pedestal from x - y across it, and the two flips
let level = 0
foreach start 0 1000
  let fall = 195.5e-9 + $start * 1e-9
  * read just ahead of the clock edge before the fall, whose latch kick reaches rssi through Cx
  let before = fall - 0.7e-9
  meas tran rssi_fall find v(rssi) at=$&before
  let after = fall + 8e-9
  meas tran xy_before find xy at=$&before
  meas tran xy_after find xy at=$&after
  meas tran rssi_after find v(rssi) at=$&after
  let ramp_a = fall + 110.5e-9
  let ramp_b = fall + 310.5e-9
  meas tran xy_a find xy at=$&ramp_a
  meas tran xy_b find xy at=$&ramp_b
  meas tran rssi_a find v(rssi) at=$&ramp_a
  meas tran rssi_b find v(rssi) at=$&ramp_b
  let coupling = (xy_b - xy_a) / (rssi_b - rssi_a)
  * x - y falling means the held value rose
  let pedestal = -(xy_after - xy_before - coupling * (rssi_after - rssi_fall)) / coupling
  let up_from = fall + 20e-9
  let down_from = fall + 410e-9
  meas tran t_up when v(det_lower)=1.2 fall=1 from=$&up_from
  meas tran t_down when v(det_lower)=1.2 rise=1 from=$&down_from
  * each flip follows the clock edge whose decision it is
  let edge_up = floor((t_up - 4.85e-9) / 10e-9) * 10e-9 + 5e-9
  let edge_down = floor((t_down - 4.85e-9) / 10e-9) * 10e-9 + 5e-9
  meas tran rssi_up find v(rssi) at=$&edge_up
  meas tran rssi_down find v(rssi) at=$&edge_down
  let threshold = (rssi_up + rssi_down) / 2
  let offset = (rssi_fall + pedestal - threshold) * 1e3
  let hysteresis = (rssi_up - rssi_down) * 1e3
  let pedestal_mv = pedestal * 1e3
  if level = 0
    let offset_1v0_mv = offset
    let pedestal_1v0_mv = pedestal_mv
    let hysteresis_1v0_mv = hysteresis
    let coupling_1v0 = coupling
    echo "offset_1v0_mv = $&offset"
  else
    let offset_1v5_mv = offset
    let pedestal_1v5_mv = pedestal_mv
    let hysteresis_1v5_mv = hysteresis
    let coupling_1v5 = coupling
    echo "offset_1v5_mv = $&offset"
  end
  let level = level + 1
end
echo "pedestal_1v0_mv = $&pedestal_1v0_mv"
echo "pedestal_1v5_mv = $&pedestal_1v5_mv"
echo "hysteresis_1v0_mv = $&hysteresis_1v0_mv"
echo "hysteresis_1v5_mv = $&hysteresis_1v5_mv"
echo "coupling_1v0 = $&coupling_1v0"
echo "coupling_1v5 = $&coupling_1v5"
.endc
.end
