Gilbert core alone: conversion gain with its tank and a fixed IF load, 24.1 GHz at -35 dBm against a 24.0 GHz LO
.include spice/inductor.spice
.include build/netlist/bias.spice
.include build/netlist/rf_input.spice
.include build/netlist/lo_input.spice
.options method=gear reltol=1e-4

* RF level in dBm available into 50 ohm a side, LO 0 dBm (0.447 V open-circuit peak a side)
.param rf_dbm=-35
.param rf_peak={sqrt(800*1e-3*pwr(10, rf_dbm/10))/2}
.param lo_peak=0.447
.param r_if=1k c_if=3.2p

vsupply vdd 0 {vdd}

* bias from the project's own bias cell, fed by a reference with finite output resistance
iref vdd iref 100u
rref vdd iref 10meg
xbias vdd 0 iref vb_gm vb_bleed vb_lo vb_buf bias

* RF source, 50 ohm a side, through the RF input cell
vrf_p rf_source_p 0 sin(0 {rf_peak} 24.1e9)
vrf_n rf_source_n 0 sin(0 {-rf_peak} 24.1e9)
rrf_p rf_source_p rfin_p 50
rrf_n rf_source_n rfin_n 50
xrf 0 vb_gm rfin_p rfin_n rf_p rf_n rf_input

* LO source, 50 ohm a side, through the LO input cell
vlo_p lo_source_p 0 sin(0 {lo_peak} 24e9)
vlo_n lo_source_n 0 sin(0 {-lo_peak} 24e9)
rlo_p lo_source_p loin_p 50
rlo_n lo_source_n loin_n 50
xlo 0 vb_lo loin_p loin_n lo_p lo_n lo_input

* the core, its tank inductor and the IF network estimate on each output
xcore vdd 0 rf_p rf_n lo_p lo_n vb_bleed tank_p tank_n if_p if_n gilbert_core
xtank tank_p tank_n res_inductor l=1.9n q=20
rif_p if_p ifl_p {r_if}
cif_p ifl_p 0 {c_if}
rif_n if_n ifl_n {r_if}
cif_n ifl_n 0 {c_if}

.control
save v(rfin_p) v(rfin_n) v(if_p) v(if_n)
tran 1p 25n 0 1p

* uniform 1 ps grid, last 10 ns (one IF period)
linearize
let first = 15000
let last = 24999
let t = time[first,last]
let two_pi = 2*3.14159265358979

* RF at the pins at 24.1 GHz, IF at 100 MHz
let x = v(rfin_p)[first,last] - v(rfin_n)[first,last]
let rf_re = 2*mean(x*cos(two_pi*24.1e9*t))
let rf_im = 2*mean(x*sin(two_pi*24.1e9*t))
let rf_mv = 1e3*sqrt(rf_re^2 + rf_im^2)
let x = v(if_p)[first,last] - v(if_n)[first,last]
let if_re = 2*mean(x*cos(two_pi*1e8*t))
let if_im = 2*mean(x*sin(two_pi*1e8*t))
let if_mv = 1e3*sqrt(if_re^2 + if_im^2)
let gain_db = 20*log10(if_mv/rf_mv)
let if_dc_v = mean(v(if_p)[first,last])
print rf_mv if_mv gain_db if_dc_v
.endc
.end
