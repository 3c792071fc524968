lo_feedthrough: 24 GHz LO at the cores' IF outputs and at the IF pins, no RF, mid-scale codes
.include spice/mixer.spice
.include benches/mixer_fixture.spice
.options method=gear reltol=1e-4

.control
save v(if_p) v(if_n) v(xdut.if_i_p) v(xdut.if_i_n) v(xdut.if_q_p) v(xdut.if_q_n)
save v(xdut.xi.tank_p) v(xdut.xi.tank_n) v(xdut.xi.xcore.emit_p) v(xdut.xi.xcore.emit_n)
save v(xdut.xi.xcore.bleed_p) v(xdut.xi.xcore.bleed_n)

* RF source left at a negligible level so that only the LO reaches the IF
alterparam prf_dbm=-300
reset
tran 1p 12n 0 1p
rusage totiter tranpoints trantime

* 24 GHz phasor over the last 2 ns, 48 LO periods
let w = 2 * pi * 24e9
let core_i = v(xdut.if_i_p) - v(xdut.if_i_n)
let core_q = v(xdut.if_q_p) - v(xdut.if_q_n)
let pins = v(if_p) - v(if_n)
let core_i_c = core_i * cos(w * time)
let core_i_s = core_i * sin(w * time)
let core_q_c = core_q * cos(w * time)
let core_q_s = core_q * sin(w * time)
let pins_c = pins * cos(w * time)
let pins_s = pins * sin(w * time)
meas tran ic integ core_i_c from=10n to=12n
meas tran is integ core_i_s from=10n to=12n
meas tran qc integ core_q_c from=10n to=12n
meas tran qs integ core_q_s from=10n to=12n
meas tran pc integ pins_c from=10n to=12n
meas tran ps integ pins_s from=10n to=12n
meas tran core_i_dc avg core_i from=10n to=12n
meas tran pins_dc avg pins from=10n to=12n

* DC split of the I core's two halves: gm current through the degeneration, bleeder current
* through the isolation resistor
meas tran emit_p avg v(xdut.xi.xcore.emit_p) from=10n to=12n
meas tran emit_n avg v(xdut.xi.xcore.emit_n) from=10n to=12n
let drop_p = v(xdut.xi.xcore.bleed_p) - v(xdut.xi.tank_p)
let drop_n = v(xdut.xi.xcore.bleed_n) - v(xdut.xi.tank_n)
meas tran iso_p avg drop_p from=10n to=12n
meas tran iso_n avg drop_n from=10n to=12n

let lo_core_i_mv = 1e3 * sqrt(ic^2 + is^2) / 1n
let lo_core_q_mv = 1e3 * sqrt(qc^2 + qs^2) / 1n
let lo_pins_uv = 1e6 * sqrt(pc^2 + ps^2) / 1n
let offset_core_i_mv = 1e3 * core_i_dc
let offset_pins_mv = 1e3 * pins_dc
let gm_split_pct = 200 * (emit_p - emit_n) / (emit_p + emit_n)
let bleed_split_pct = 200 * (iso_p - iso_n) / (iso_p + iso_n)
print lo_core_i_mv lo_core_q_mv lo_pins_uv offset_core_i_mv offset_pins_mv gm_split_pct bleed_split_pct
.endc
.end
