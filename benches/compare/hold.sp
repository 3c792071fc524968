rssi_compare hold: pedestal and droop at both ends of the rssi range, supply current
* Disabled with the clock running until 100 ns, then enabled. Each level is first held 20 mV
* higher for 80 ns, then the level itself is held for two cycles, as a new best 2 dB lower, and
* that hold falls 0.5 ns after a rising clock edge. x - y is read across the fall for the pedestal
* and 1 us later for the droop, and a 2 mV step of rssi after the droop window gives the coupling
* from rssi to x - y. The step error is the held value less the source's level: the part of the
* 20 mV step that the two cycles left unsettled through 20 kohm, plus the pedestal.
Vsupply vdd 0 {vdd}
Vrssi rssi_source 0 pwl(0 0.52 210n 0.52 211n 0.5 1255.5n 0.5 1256n 0.502 1365n 0.502 1366n 1.82
+ 1450n 1.82 1451n 1.8 2495.5n 1.8 2496n 1.802)
Rrssi rssi_source rssi 20k
* wiring to the detector's filter
Cwire rssi 0 10f
Venable enable_source 0 pwl(0 0 100n 0 101n {vdd})
Renable enable_source det_enable 100
Vclock clock_source 0 pulse(0 {vdd} 4.85n 0.3n 0.3n 4.7n 10n)
Rclock clock_source det_clk 100
Vhold hold_source 0 pwl(0 0 120.35n 0 120.65n {vdd} 200.35n {vdd} 200.65n 0
+ 225.35n 0 225.65n {vdd} 245.35n {vdd} 245.65n 0
+ 1360.35n 0 1360.65n {vdd} 1440.35n {vdd} 1440.65n 0
+ 1465.35n 0 1465.65n {vdd} 1485.35n {vdd} 1485.65n 0)
Rhold hold_source det_hold 100
Xdut vdd 0 rssi det_enable det_clk det_hold det_lower rssi_compare
Cload det_lower 0 20f
.options method=gear reltol=1e-4
.control
save v(rssi) v(xdut.x) v(xdut.y) i(vsupply) v(vdd)
tran 20p 2540n 0 200p
meas tran supply find v(vdd) at=1n
let xy = v(xdut.x) - v(xdut.y)

* supply current, disabled with the clock running and enabled while holding
meas tran disabled_current avg i(vsupply) from=40n to=100n
meas tran enabled_current avg i(vsupply) from=260n to=1250n
* magnitude: the clock's charge through gate capacitance can make the small mean either sign
let disabled_ua = abs(disabled_current) * 1e6
let enabled_uw = -enabled_current * supply * 1e6
echo "disabled_current_ua = $&disabled_ua"
echo "enabled_power_uw = $&enabled_uw"

let level = 0
foreach start 0 1240
  let fall = 245.5e-9 + $start * 1e-9
  * read just ahead of the clock edge before the fall, whose latch kick reaches rssi through Cx
  let before = fall - 0.7e-9
  let after = fall + 8e-9
  let late = after + 1e-6
  let stepped = fall + 1048.5e-9
  meas tran rssi_fall find v(rssi) at=$&before
  meas tran xy_before find xy at=$&before
  meas tran xy_after find xy at=$&after
  meas tran rssi_after find v(rssi) at=$&after
  meas tran xy_late find xy at=$&late
  meas tran rssi_late find v(rssi) at=$&late
  meas tran xy_stepped find xy at=$&stepped
  meas tran rssi_stepped find v(rssi) at=$&stepped
  let coupling = (xy_stepped - xy_late) / (rssi_stepped - rssi_late)
  * x - y falling means the held value rose
  let pedestal = -(xy_after - xy_before - coupling * (rssi_after - rssi_fall)) / coupling * 1e3
  let droop = -(xy_late - xy_after - coupling * (rssi_late - rssi_after)) / coupling * 1e3
  if level = 0
    let step_error = (rssi_fall - 0.5) * 1e3 + pedestal
    echo "step_error_0v5_mv = $&step_error"
    echo "pedestal_0v5_mv = $&pedestal"
    echo "droop_0v5_mv_per_us = $&droop"
    echo "coupling_0v5 = $&coupling"
  else
    let step_error = (rssi_fall - 1.8) * 1e3 + pedestal
    echo "step_error_1v8_mv = $&step_error"
    echo "pedestal_1v8_mv = $&pedestal"
    echo "droop_1v8_mv_per_us = $&droop"
    echo "coupling_1v8 = $&coupling"
  end
  let level = level + 1
end
.endc
.end
