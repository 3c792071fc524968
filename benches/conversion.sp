conversion: gain, power and largest npn Vce of the whole mixer, 24.1 GHz at -35 dBm
.include spice/mixer.spice
.include benches/mixer_fixture.spice
.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
save v(rf_p) v(rf_n) v(if_p) v(if_n) v(vdd) i(vdd) v(iref)
* collector and emitter of every npn13G2
save v(xdut.xi.tank_p) v(xdut.xi.tank_n) v(xdut.xi.xcore.emit_p) v(xdut.xi.xcore.emit_n)
save v(xdut.xq.tank_p) v(xdut.xq.tank_n) v(xdut.xq.xcore.emit_p) v(xdut.xq.xcore.emit_n)
save v(xdut.if_i_p) v(xdut.if_i_n) v(xdut.if_q_p) v(xdut.if_q_n)
save v(xdut.xbias.ref_e) v(xdut.vb_bleed) v(xdut.xbias.mirror_e) v(xdut.vb_gm) v(xdut.xbias.gm_e)
save v(vb_buf) v(xdut.xbias.buf_e) v(xdut.xbias.lo_c) v(xdut.xbias.lo_e)
save v(xdut.xbuf.col_p) v(xdut.xbuf.col_n) v(xdut.xbuf.tail_p) v(xdut.xbuf.tail_n)

tran 1p 25n 0 1p
rusage totiter traniter tranpoints trantime

let rf = v(rf_p) - v(rf_n)
let if = v(if_p) - v(if_n)
let idd = -i(vdd)

* the I quad's common emitters, for the datasheet
let tank_i_p = v(xdut.xi.tank_p)
let tank_i_n = v(xdut.xi.tank_n)

* I and Q cores: gm pair, then the quad
let vce_xi_gm_p = v(xdut.xi.tank_p) - v(xdut.xi.xcore.emit_p)
let vce_xi_gm_n = v(xdut.xi.tank_n) - v(xdut.xi.xcore.emit_n)
let vce_xi_quad3 = v(xdut.if_i_n) - v(xdut.xi.tank_p)
let vce_xi_quad4 = v(xdut.if_i_p) - v(xdut.xi.tank_p)
let vce_xi_quad5 = v(xdut.if_i_p) - v(xdut.xi.tank_n)
let vce_xi_quad6 = v(xdut.if_i_n) - v(xdut.xi.tank_n)
let vce_xq_gm_p = v(xdut.xq.tank_p) - v(xdut.xq.xcore.emit_p)
let vce_xq_gm_n = v(xdut.xq.tank_n) - v(xdut.xq.xcore.emit_n)
let vce_xq_quad3 = v(xdut.if_q_n) - v(xdut.xq.tank_p)
let vce_xq_quad4 = v(xdut.if_q_p) - v(xdut.xq.tank_p)
let vce_xq_quad5 = v(xdut.if_q_p) - v(xdut.xq.tank_n)
let vce_xq_quad6 = v(xdut.if_q_n) - v(xdut.xq.tank_n)

* bias
let vce_bias_ref = v(iref) - v(xdut.xbias.ref_e)
let vce_bias_feed = v(xdut.vb_bleed) - v(xdut.xbias.mirror_e)
let vce_bias_gm = v(xdut.vb_gm) - v(xdut.xbias.gm_e)
let vce_bias_buf = v(vb_buf) - v(xdut.xbias.buf_e)
let vce_bias_lo = v(xdut.xbias.lo_c) - v(xdut.xbias.lo_e)

* buffer followers and tails
let vce_buf_follower_p = v(xdut.xbuf.col_p) - v(if_p)
let vce_buf_follower_n = v(xdut.xbuf.col_n) - v(if_n)
let vce_buf_tail_p = v(if_p) - v(xdut.xbuf.tail_p)
let vce_buf_tail_n = v(if_n) - v(xdut.xbuf.tail_n)

wrdata conversion.dat rf if vdd idd tank_i_p tank_i_n vce_xi_gm_p vce_xi_gm_n vce_xi_quad3 vce_xi_quad4
+ vce_xi_quad5 vce_xi_quad6 vce_xq_gm_p vce_xq_gm_n vce_xq_quad3 vce_xq_quad4 vce_xq_quad5
+ vce_xq_quad6 vce_bias_ref vce_bias_feed vce_bias_gm vce_bias_buf vce_bias_lo
+ vce_buf_follower_p vce_buf_follower_n vce_buf_tail_p vce_buf_tail_n
.endc
.end
