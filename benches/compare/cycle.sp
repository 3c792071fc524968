rssi_compare cycle: one decision a cycle, rssi alternating 3 mV either side of the held value
* After the holds at 1.2 V the present rssi moves 1 ns after each rising clock edge, so the
* decision at the next edge must follow it. det_lower is read 9 ns after each edge.
Vsupply vdd 0 {vdd}
Vrssi rssi_source 0 pwl(0 1.2 205.5n 1.2 206n 1.197 215.5n 1.197 216n 1.203 225.5n 1.203 226n 1.197
+ 235.5n 1.197 236n 1.203 245.5n 1.203 246n 1.197 255.5n 1.197 256n 1.203 265.5n 1.203 266n 1.197
+ 275.5n 1.197 276n 1.203 285.5n 1.203 286n 1.197 295.5n 1.197 296n 1.203 305.5n 1.203 306n 1.197
+ 315.5n 1.197 316n 1.203 325.5n 1.203 326n 1.197 335.5n 1.197 336n 1.203 345.5n 1.203 346n 1.197
+ 355.5n 1.197 356n 1.203 365.5n 1.203 366n 1.197 375.5n 1.197 376n 1.203 385.5n 1.203 386n 1.197
+ 395.5n 1.197 396n 1.203)
Rrssi rssi_source rssi 20k
* wiring to the detector's filter
Cwire rssi 0 10f
Venable enable_source 0 pwl(0 0 1n {vdd})
Renable enable_source det_enable 100
Vclock clock_source 0 pulse(0 {vdd} 4.85n 0.3n 0.3n 4.7n 10n)
Rclock clock_source det_clk 100
Vhold hold_source 0 pwl(0 0 20.35n 0 20.65n {vdd} 150.35n {vdd} 150.65n 0
+ 175.35n 0 175.65n {vdd} 195.35n {vdd} 195.65n 0)
Rhold hold_source det_hold 100
Xdut vdd 0 rssi det_enable det_clk det_hold det_lower rssi_compare
Cload det_lower 0 20f
.options method=gear reltol=1e-4
.control
save v(rssi) v(det_lower) v(det_clk) v(vdd)
tran 20p 420n 0 200p
meas tran supply find v(vdd) at=1n
let half = supply / 2

* the level set after edge k is decided at edge k + 1: below the held value on even k
let wrong = 0
let k = 0
while k < 20
  let edge = 215e-9 + k * 10e-9
  let read = edge + 9e-9
  meas tran lower find v(det_lower) at=$&read
  let expected = (k % 2 = 0)
  if (lower > half) ne expected
    let wrong = wrong + 1
  end
  let k = k + 1
end
echo "wrong_decisions = $&wrong"

* from the clock's rising edge at half the supply to det_lower, falling at 225 ns and rising at 235 ns
meas tran t_fall when v(det_lower)=$&half fall=1 from=220n
meas tran t_rise when v(det_lower)=$&half rise=1 from=230n
let delay = max(t_fall - 225e-9, t_rise - 235e-9) * 1e9
echo "decision_delay_ns = $&delay"
.endc
.end
