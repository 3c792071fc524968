RF path: conversion gain of the Gilbert cells at 24.1 GHz against a 24.0 GHz LO
.include spice/inductor.spice
.include spice/mixer_path.spice

* RF level in dBm available, LO open-circuit peak a side (0 dBm available is 0.447 V)
.param rf_dbm=-35
.param rf_peak={sqrt(800*1e-3*pwr(10, rf_dbm/10))/2}
.param lo_peak=0.447
.param lo_q_peak={lo_peak*pwr(10, -0.5/20)}
.param r_if=1k c_if=3.2p

vsupply vdd 0 {vdd}

* bench reference current with a finite output resistance
iref vdd iref 100u
rref vdd iref 10meg

xbias vdd 0 iref vb_gm vb_bleed vb_lo vb_buf bias

* RF source, 50 ohm a side
vrf_p rf_source_p 0 sin(0 {rf_peak} 24.1e9)
vrf_n rf_source_n 0 sin(0 {-rf_peak} 24.1e9)
rrf_p rf_source_p rfin_p 50
rrf_n rf_source_n rfin_n 50
xrf 0 vb_gm rfin_p rfin_n rf_p rf_n rf_input

* I and Q cells share the RF input
xpath_i vdd 0 rf_p rf_n lo_i_p lo_i_n vb_bleed if_i_p if_i_n mixer_path
xpath_q vdd 0 rf_p rf_n lo_q_p lo_q_n vb_bleed if_q_p if_q_n mixer_path

* LO sources, 50 ohm a side; Q lags I by 93 degrees (a delay, so every source starts at zero)
vlo_i_p lo_i_source_p 0 sin(0 {lo_peak} 24e9)
vlo_i_n lo_i_source_n 0 sin(0 {-lo_peak} 24e9)
vlo_q_p lo_q_source_p 0 sin(0 {lo_q_peak} 24e9 {93/360/24e9})
vlo_q_n lo_q_source_n 0 sin(0 {-lo_q_peak} 24e9 {93/360/24e9})
rlo_i_p lo_i_source_p loin_i_p 50
rlo_i_n lo_i_source_n loin_i_n 50
rlo_q_p lo_q_source_p loin_q_p 50
rlo_q_n lo_q_source_n loin_q_n 50
xlo_i 0 vb_lo loin_i_p loin_i_n lo_i_p lo_i_n lo_input
xlo_q 0 vb_lo loin_q_p loin_q_n lo_q_p lo_q_n lo_input

* IF network input estimate on every IF pin
rif_i_p if_i_p ifl_i_p {r_if}
cif_i_p ifl_i_p 0 {c_if}
rif_i_n if_i_n ifl_i_n {r_if}
cif_i_n ifl_i_n 0 {c_if}
rif_q_p if_q_p ifl_q_p {r_if}
cif_q_p ifl_q_p 0 {c_if}
rif_q_n if_q_n ifl_q_n {r_if}
cif_q_n ifl_q_n 0 {c_if}

* IF buffer tails on vb_buf, fed from their own supply so vsupply carries only the RF path
vtail tail_supply 0 {vdd}
rtail_1 tail_supply tail_1c 1k
xtail_1 tail_1c vb_buf tail_1e 0 npn13G2 Nx=2
xrtail_1 tail_1e 0 0 rppd w=2e-6 l=1.5e-6 m=1 b=0
rtail_2 tail_supply tail_2c 1k
xtail_2 tail_2c vb_buf tail_2e 0 npn13G2 Nx=2
xrtail_2 tail_2e 0 0 rppd w=2e-6 l=1.5e-6 m=1 b=0

.save v(if_i_n) v(if_i_p) v(if_q_n) v(if_q_p) v(iref) v(lo_i_n) v(lo_i_p) v(rf_p) v(rfin_n) v(rfin_p) v(vb_bleed) v(vb_buf) v(vb_gm) v(vb_lo) v(xbias.buf_e) v(xbias.gm_e) v(xbias.lo_c) v(xbias.lo_e) v(xbias.mirror_e) v(xbias.ref_e) v(xpath_i.tank_n) v(xpath_i.tank_p) v(xpath_i.xcore.bleed_p) v(xpath_i.xcore.emit_n) v(xpath_i.xcore.emit_p) v(xpath_q.tank_n) v(xpath_q.tank_p) v(xpath_q.xcore.emit_n) v(xpath_q.xcore.emit_p) @q.xpath_i.xcore.xq1a.qnpn13g2[ic] @q.xpath_i.xcore.xq1b.qnpn13g2[ic] @q.xpath_i.xcore.xq1c.qnpn13g2[ic] @q.xpath_i.xcore.xq1d.qnpn13g2[ic] @q.xpath_i.xcore.xq2a.qnpn13g2[ic] @q.xpath_i.xcore.xq2b.qnpn13g2[ic] @q.xpath_i.xcore.xq2c.qnpn13g2[ic] @q.xpath_i.xcore.xq2d.qnpn13g2[ic] @q.xpath_i.xcore.xq3.qnpn13g2[ic] @q.xpath_i.xcore.xq4.qnpn13g2[ic] @q.xpath_i.xcore.xq5.qnpn13g2[ic] @q.xpath_i.xcore.xq6.qnpn13g2[ic] @q.xpath_q.xcore.xq1a.qnpn13g2[ic] @q.xpath_q.xcore.xq1b.qnpn13g2[ic] @q.xpath_q.xcore.xq1c.qnpn13g2[ic] @q.xpath_q.xcore.xq1d.qnpn13g2[ic] @q.xpath_q.xcore.xq2a.qnpn13g2[ic] @q.xpath_q.xcore.xq2b.qnpn13g2[ic] @q.xpath_q.xcore.xq2c.qnpn13g2[ic] @q.xpath_q.xcore.xq2d.qnpn13g2[ic] @q.xpath_q.xcore.xq3.qnpn13g2[ic] @q.xpath_q.xcore.xq4.qnpn13g2[ic] @q.xpath_q.xcore.xq5.qnpn13g2[ic] @q.xpath_q.xcore.xq6.qnpn13g2[ic] @q.xbias.xq1.qnpn13g2[ic] @q.xbias.xq2.qnpn13g2[ic] @q.xbias.xq3.qnpn13g2[ic] @q.xbias.xq4.qnpn13g2[ic] @q.xbias.xq5.qnpn13g2[ic] i(vsupply) i(vtail)

.control
tran 1p 25n 0 1p

* gm pair: four units a side
let gm_i_p = @q.xpath_i.xcore.xq1a.qnpn13g2[ic] + @q.xpath_i.xcore.xq1b.qnpn13g2[ic] + @q.xpath_i.xcore.xq1c.qnpn13g2[ic] + @q.xpath_i.xcore.xq1d.qnpn13g2[ic]
let gm_i_n = @q.xpath_i.xcore.xq2a.qnpn13g2[ic] + @q.xpath_i.xcore.xq2b.qnpn13g2[ic] + @q.xpath_i.xcore.xq2c.qnpn13g2[ic] + @q.xpath_i.xcore.xq2d.qnpn13g2[ic]
let gm_q_p = @q.xpath_q.xcore.xq1a.qnpn13g2[ic] + @q.xpath_q.xcore.xq1b.qnpn13g2[ic] + @q.xpath_q.xcore.xq1c.qnpn13g2[ic] + @q.xpath_q.xcore.xq1d.qnpn13g2[ic]
let gm_q_n = @q.xpath_q.xcore.xq2a.qnpn13g2[ic] + @q.xpath_q.xcore.xq2b.qnpn13g2[ic] + @q.xpath_q.xcore.xq2c.qnpn13g2[ic] + @q.xpath_q.xcore.xq2d.qnpn13g2[ic]
rusage time

* uniform 1 ps grid, last 10 ns (one IF period) for the DFT
linearize
let first = 15000
let last = 24999
let t = time[first,last]
let two_pi = 2*3.14159265358979

* RF at the pins and IF at each core, 24.1 GHz and 100 MHz bins
let x = v(rfin_p)[first,last] - v(rfin_n)[first,last]
let rf_re = 2*mean(x*cos(two_pi*24.1e9*t))
let rf_im = 2*mean(x*sin(two_pi*24.1e9*t))
let rf_pin_mv = 1e3*sqrt(rf_re^2 + rf_im^2)
let x = v(if_i_p)[first,last] - v(if_i_n)[first,last]
let if_i_re = 2*mean(x*cos(two_pi*1e8*t))
let if_i_im = 2*mean(x*sin(two_pi*1e8*t))
let if_i_mv = 1e3*sqrt(if_i_re^2 + if_i_im^2)
let x = v(if_q_p)[first,last] - v(if_q_n)[first,last]
let if_q_re = 2*mean(x*cos(two_pi*1e8*t))
let if_q_im = 2*mean(x*sin(two_pi*1e8*t))
let if_q_mv = 1e3*sqrt(if_q_re^2 + if_q_im^2)
let gain_db = 20*log10(if_i_mv/rf_pin_mv)
let gain_q_db = 20*log10(if_q_mv/rf_pin_mv)

* sign: IF phase against the RF-minus-LO phase at the core pins (near 0 when the sign holds)
let x = v(lo_i_p)[first,last] - v(lo_i_n)[first,last]
let lo_re = 2*mean(x*cos(two_pi*24e9*t))
let lo_im = 2*mean(x*sin(two_pi*24e9*t))
let lo_base_mv = 1e3*sqrt(lo_re^2 + lo_im^2)
let x = v(rf_p)[first,last]
let rfc_re = 2*mean(x*cos(two_pi*24.1e9*t))
let rfc_im = 2*mean(x*sin(two_pi*24.1e9*t))
let if_i_c = if_i_re - j(if_i_im)
let if_q_c = if_q_re - j(if_q_im)
let lo_c = lo_re - j(lo_im)
let rfc_c = rfc_re - j(rfc_im)
let sign_error_deg = (180/3.14159265358979)*ph(if_i_c*lo_c/rfc_c)
let iq_phase_deg = (180/3.14159265358979)*ph(if_q_c/if_i_c)

* supply current of bias, inputs and both cells
let supply_ma = -1e3*mean(i(vsupply)[first,last])
let tail_ma = -0.5e3*mean(i(vtail)[first,last])
print rf_pin_mv if_i_mv if_q_mv gain_db gain_q_db lo_base_mv sign_error_deg iq_phase_deg supply_ma tail_ma

* operating point over the last 10 ns, and the largest Vce over the whole run
let ic_i_q1_ua = 1e6*mean(gm_i_p[first,last])
let vce_i_q1 = mean(v(xpath_i.tank_p)[first,last] - v(xpath_i.xcore.emit_p)[first,last])
let vce_max_i_q1 = vecmax(v(xpath_i.tank_p) - v(xpath_i.xcore.emit_p))
print ic_i_q1_ua vce_i_q1 vce_max_i_q1
let ic_i_q2_ua = 1e6*mean(gm_i_n[first,last])
let vce_i_q2 = mean(v(xpath_i.tank_n)[first,last] - v(xpath_i.xcore.emit_n)[first,last])
let vce_max_i_q2 = vecmax(v(xpath_i.tank_n) - v(xpath_i.xcore.emit_n))
print ic_i_q2_ua vce_i_q2 vce_max_i_q2
let ic_i_q3_ua = 1e6*mean(@q.xpath_i.xcore.xq3.qnpn13g2[ic][first,last])
let vce_i_q3 = mean(v(if_i_n)[first,last] - v(xpath_i.tank_p)[first,last])
let vce_max_i_q3 = vecmax(v(if_i_n) - v(xpath_i.tank_p))
print ic_i_q3_ua vce_i_q3 vce_max_i_q3
let ic_i_q4_ua = 1e6*mean(@q.xpath_i.xcore.xq4.qnpn13g2[ic][first,last])
let vce_i_q4 = mean(v(if_i_p)[first,last] - v(xpath_i.tank_p)[first,last])
let vce_max_i_q4 = vecmax(v(if_i_p) - v(xpath_i.tank_p))
print ic_i_q4_ua vce_i_q4 vce_max_i_q4
let ic_i_q5_ua = 1e6*mean(@q.xpath_i.xcore.xq5.qnpn13g2[ic][first,last])
let vce_i_q5 = mean(v(if_i_p)[first,last] - v(xpath_i.tank_n)[first,last])
let vce_max_i_q5 = vecmax(v(if_i_p) - v(xpath_i.tank_n))
print ic_i_q5_ua vce_i_q5 vce_max_i_q5
let ic_i_q6_ua = 1e6*mean(@q.xpath_i.xcore.xq6.qnpn13g2[ic][first,last])
let vce_i_q6 = mean(v(if_i_n)[first,last] - v(xpath_i.tank_n)[first,last])
let vce_max_i_q6 = vecmax(v(if_i_n) - v(xpath_i.tank_n))
print ic_i_q6_ua vce_i_q6 vce_max_i_q6
let ic_q_q1_ua = 1e6*mean(gm_q_p[first,last])
let vce_q_q1 = mean(v(xpath_q.tank_p)[first,last] - v(xpath_q.xcore.emit_p)[first,last])
let vce_max_q_q1 = vecmax(v(xpath_q.tank_p) - v(xpath_q.xcore.emit_p))
print ic_q_q1_ua vce_q_q1 vce_max_q_q1
let ic_q_q2_ua = 1e6*mean(gm_q_n[first,last])
let vce_q_q2 = mean(v(xpath_q.tank_n)[first,last] - v(xpath_q.xcore.emit_n)[first,last])
let vce_max_q_q2 = vecmax(v(xpath_q.tank_n) - v(xpath_q.xcore.emit_n))
print ic_q_q2_ua vce_q_q2 vce_max_q_q2
let ic_q_q3_ua = 1e6*mean(@q.xpath_q.xcore.xq3.qnpn13g2[ic][first,last])
let vce_q_q3 = mean(v(if_q_n)[first,last] - v(xpath_q.tank_p)[first,last])
let vce_max_q_q3 = vecmax(v(if_q_n) - v(xpath_q.tank_p))
print ic_q_q3_ua vce_q_q3 vce_max_q_q3
let ic_q_q4_ua = 1e6*mean(@q.xpath_q.xcore.xq4.qnpn13g2[ic][first,last])
let vce_q_q4 = mean(v(if_q_p)[first,last] - v(xpath_q.tank_p)[first,last])
let vce_max_q_q4 = vecmax(v(if_q_p) - v(xpath_q.tank_p))
print ic_q_q4_ua vce_q_q4 vce_max_q_q4
let ic_q_q5_ua = 1e6*mean(@q.xpath_q.xcore.xq5.qnpn13g2[ic][first,last])
let vce_q_q5 = mean(v(if_q_p)[first,last] - v(xpath_q.tank_n)[first,last])
let vce_max_q_q5 = vecmax(v(if_q_p) - v(xpath_q.tank_n))
print ic_q_q5_ua vce_q_q5 vce_max_q_q5
let ic_q_q6_ua = 1e6*mean(@q.xpath_q.xcore.xq6.qnpn13g2[ic][first,last])
let vce_q_q6 = mean(v(if_q_n)[first,last] - v(xpath_q.tank_n)[first,last])
let vce_max_q_q6 = vecmax(v(if_q_n) - v(xpath_q.tank_n))
print ic_q_q6_ua vce_q_q6 vce_max_q_q6
let ic_bias_q1_ua = 1e6*mean(@q.xbias.xq1.qnpn13g2[ic][first,last])
let vce_bias_q1 = mean(v(iref)[first,last] - v(xbias.ref_e)[first,last])
let vce_max_bias_q1 = vecmax(v(iref) - v(xbias.ref_e))
print ic_bias_q1_ua vce_bias_q1 vce_max_bias_q1
let ic_bias_q2_ua = 1e6*mean(@q.xbias.xq2.qnpn13g2[ic][first,last])
let vce_bias_q2 = mean(v(vb_bleed)[first,last] - v(xbias.mirror_e)[first,last])
let vce_max_bias_q2 = vecmax(v(vb_bleed) - v(xbias.mirror_e))
print ic_bias_q2_ua vce_bias_q2 vce_max_bias_q2
let ic_bias_q3_ua = 1e6*mean(@q.xbias.xq3.qnpn13g2[ic][first,last])
let vce_bias_q3 = mean(v(vb_gm)[first,last] - v(xbias.gm_e)[first,last])
let vce_max_bias_q3 = vecmax(v(vb_gm) - v(xbias.gm_e))
print ic_bias_q3_ua vce_bias_q3 vce_max_bias_q3
let ic_bias_q4_ua = 1e6*mean(@q.xbias.xq4.qnpn13g2[ic][first,last])
let vce_bias_q4 = mean(v(vb_buf)[first,last] - v(xbias.buf_e)[first,last])
let vce_max_bias_q4 = vecmax(v(vb_buf) - v(xbias.buf_e))
print ic_bias_q4_ua vce_bias_q4 vce_max_bias_q4
let ic_bias_q5_ua = 1e6*mean(@q.xbias.xq5.qnpn13g2[ic][first,last])
let vce_bias_q5 = mean(v(xbias.lo_c)[first,last] - v(xbias.lo_e)[first,last])
let vce_max_bias_q5 = vecmax(v(xbias.lo_c) - v(xbias.lo_e))
print ic_bias_q5_ua vce_bias_q5 vce_max_bias_q5

* headroom stack of the I cell
let bleed_fraction = 1 - (mean(@q.xpath_i.xcore.xq3.qnpn13g2[ic][first,last]) + mean(@q.xpath_i.xcore.xq4.qnpn13g2[ic][first,last]))/mean(gm_i_p[first,last])
let v_degeneration = mean(v(xpath_i.xcore.emit_p)[first,last])
let v_degeneration_min = vecmin(v(xpath_i.xcore.emit_p)[first,last])
let v_degeneration_max = vecmax(v(xpath_i.xcore.emit_p)[first,last])
let v_gm_base = mean(v(rf_p)[first,last])
let v_gm_base_min = vecmin(v(rf_p)[first,last])
let v_gm_base_max = vecmax(v(rf_p)[first,last])
let v_tank = mean(v(xpath_i.tank_p)[first,last])
let v_tank_min = vecmin(v(xpath_i.tank_p)[first,last])
let v_tank_max = vecmax(v(xpath_i.tank_p)[first,last])
let v_quad_base = mean(v(lo_i_p)[first,last])
let v_quad_base_min = vecmin(v(lo_i_p)[first,last])
let v_quad_base_max = vecmax(v(lo_i_p)[first,last])
let v_if_out = mean(v(if_i_p)[first,last])
let v_if_out_min = vecmin(v(if_i_p)[first,last])
let v_if_out_max = vecmax(v(if_i_p)[first,last])
let v_bleeder_drain = mean(v(xpath_i.xcore.bleed_p)[first,last])
let v_bleeder_drain_min = vecmin(v(xpath_i.xcore.bleed_p)[first,last])
let v_bleeder_drain_max = vecmax(v(xpath_i.xcore.bleed_p)[first,last])
let v_vb_lo = mean(v(vb_lo)[first,last])
let v_vb_lo_min = vecmin(v(vb_lo)[first,last])
let v_vb_lo_max = vecmax(v(vb_lo)[first,last])
print bleed_fraction v_degeneration v_degeneration_min v_degeneration_max v_gm_base v_gm_base_min v_gm_base_max v_tank v_tank_min v_tank_max v_quad_base v_quad_base_min v_quad_base_max v_if_out v_if_out_min v_if_out_max v_bleeder_drain v_bleeder_drain_min v_bleeder_drain_max v_vb_lo v_vb_lo_min v_vb_lo_max

* quad common emitter and quad currents over the last LO period
let lo_first = 24958
let tq = 1e12*(time[lo_first,last] - time[lo_first])
let tank_mv = 1e3*v(xpath_i.tank_p)[lo_first,last]
let q3_ua = 1e6*@q.xpath_i.xcore.xq3.qnpn13g2[ic][lo_first,last]
let q4_ua = 1e6*@q.xpath_i.xcore.xq4.qnpn13g2[ic][lo_first,last]
let q1_ua = 1e6*gm_i_p[lo_first,last]
let lo_mv = 1e3*(v(lo_i_p)[lo_first,last] - v(lo_i_n)[lo_first,last])
print tq lo_mv tank_mv
print tq q3_ua q4_ua q1_ua
.endc
.end
