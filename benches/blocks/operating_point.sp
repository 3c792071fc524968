operating point of the whole mixer, taken from the conversion transient
.include spice/mixer.spice
.include benches/mixer_fixture.spice
.options method=gear reltol=1e-4

.control
* collector currents, bleeder currents and every node of the headroom stack
save @q.xdut.xi.xcore.xq1a.qnpn13g2[ic] @q.xdut.xi.xcore.xq1b.qnpn13g2[ic] @q.xdut.xi.xcore.xq1c.qnpn13g2[ic] @q.xdut.xi.xcore.xq1d.qnpn13g2[ic]
save @q.xdut.xi.xcore.xq2a.qnpn13g2[ic] @q.xdut.xi.xcore.xq2b.qnpn13g2[ic] @q.xdut.xi.xcore.xq2c.qnpn13g2[ic] @q.xdut.xi.xcore.xq2d.qnpn13g2[ic]
save @q.xdut.xi.xcore.xq3.qnpn13g2[ic]
save @q.xdut.xi.xcore.xq4.qnpn13g2[ic] @q.xdut.xi.xcore.xq5.qnpn13g2[ic] @q.xdut.xi.xcore.xq6.qnpn13g2[ic]
save @q.xdut.xq.xcore.xq1a.qnpn13g2[ic] @q.xdut.xq.xcore.xq1b.qnpn13g2[ic] @q.xdut.xq.xcore.xq1c.qnpn13g2[ic] @q.xdut.xq.xcore.xq1d.qnpn13g2[ic]
save @q.xdut.xq.xcore.xq2a.qnpn13g2[ic] @q.xdut.xq.xcore.xq2b.qnpn13g2[ic] @q.xdut.xq.xcore.xq2c.qnpn13g2[ic] @q.xdut.xq.xcore.xq2d.qnpn13g2[ic]
save @q.xdut.xq.xcore.xq3.qnpn13g2[ic]
save @q.xdut.xq.xcore.xq4.qnpn13g2[ic] @q.xdut.xq.xcore.xq5.qnpn13g2[ic] @q.xdut.xq.xcore.xq6.qnpn13g2[ic]
save @q.xdut.xbias.xq1.qnpn13g2[ic] @q.xdut.xbias.xq2.qnpn13g2[ic] @q.xdut.xbias.xq3.qnpn13g2[ic]
save @q.xdut.xbias.xq4.qnpn13g2[ic] @q.xdut.xbias.xq5.qnpn13g2[ic] @q.xdut.xbuf.xq1.qnpn13g2[ic]
save @q.xdut.xbuf.xq2.qnpn13g2[ic] @q.xdut.xbuf.xq3.qnpn13g2[ic] @q.xdut.xbuf.xq4.qnpn13g2[ic]
save @n.xdut.xi.xcore.xm1.nsg13_hv_pmos[ids] @n.xdut.xi.xcore.xm2.nsg13_hv_pmos[ids] @n.xdut.xq.xcore.xm1.nsg13_hv_pmos[ids]
save @n.xdut.xq.xcore.xm2.nsg13_hv_pmos[ids]
save v(if_n) v(if_p) v(iref) v(xdut.if_i_n)
save v(xdut.if_i_p) v(xdut.if_q_n) v(xdut.if_q_p) v(xdut.loi_p)
save v(xdut.rfb_p) v(xdut.vb_bleed) v(vb_buf) v(xdut.vb_gm)
save v(xdut.vb_lo) v(xdut.xbias.buf_e) v(xdut.xbias.gm_e) v(xdut.xbias.lo_c)
save v(xdut.xbias.lo_e) v(xdut.xbias.mirror_e) v(xdut.xbias.ref_e) v(xdut.xbuf.col_n)
save v(xdut.xbuf.col_p) v(xdut.xbuf.tail_n) v(xdut.xbuf.tail_p) v(xdut.xi.tank_n)
save v(xdut.xi.tank_p) v(xdut.xi.xcore.bleed_p) v(xdut.xi.xcore.emit_n) v(xdut.xi.xcore.emit_p)
save v(xdut.xq.tank_n) v(xdut.xq.tank_p) v(xdut.xq.xcore.emit_n) v(xdut.xq.xcore.emit_p)
save v(vdd) v(xdut.xi.xcore.bleed_n) v(xdut.xq.xcore.bleed_p) v(xdut.xq.xcore.bleed_n) v(xdut.xbias.gm_top)
save @n.xdut.xi.xcore.xm1.nsg13_hv_pmos[vsat] @n.xdut.xi.xcore.xm2.nsg13_hv_pmos[vsat]
save @n.xdut.xq.xcore.xm1.nsg13_hv_pmos[vsat] @n.xdut.xq.xcore.xm2.nsg13_hv_pmos[vsat]
save @n.xdut.xbias.xm1.nsg13_hv_pmos[vsat] @n.xdut.xbias.xm2.nsg13_hv_pmos[vsat] @n.xdut.xbias.xm3.nsg13_hv_pmos[vsat]
save @n.xdut.xi.xcore.xm1.nsg13_hv_pmos[vdss]

tran 1p 25n 0 1p

* means over the last IF period, Vce also at its peak
let vce_xi_gm_p = v(xdut.xi.tank_p) - v(xdut.xi.xcore.emit_p)
let ic_xi_gm_p_all = @q.xdut.xi.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xi.xcore.xq1b.qnpn13g2[ic] + @q.xdut.xi.xcore.xq1c.qnpn13g2[ic] + @q.xdut.xi.xcore.xq1d.qnpn13g2[ic]
meas tran ic_xi_gm_p avg ic_xi_gm_p_all from=15n to=25n
meas tran vce_xi_gm_p_v avg vce_xi_gm_p from=15n to=25n
meas tran vce_peak_xi_gm_p_v max vce_xi_gm_p from=0 to=25n
let ic_xi_gm_p_ua = ic_xi_gm_p*1e6
echo "ic_xi_gm_p_ua = $&ic_xi_gm_p_ua"
let vce_xi_gm_n = v(xdut.xi.tank_n) - v(xdut.xi.xcore.emit_n)
let ic_xi_gm_n_all = @q.xdut.xi.xcore.xq2a.qnpn13g2[ic] + @q.xdut.xi.xcore.xq2b.qnpn13g2[ic] + @q.xdut.xi.xcore.xq2c.qnpn13g2[ic] + @q.xdut.xi.xcore.xq2d.qnpn13g2[ic]
meas tran ic_xi_gm_n avg ic_xi_gm_n_all from=15n to=25n
meas tran vce_xi_gm_n_v avg vce_xi_gm_n from=15n to=25n
meas tran vce_peak_xi_gm_n_v max vce_xi_gm_n from=0 to=25n
let ic_xi_gm_n_ua = ic_xi_gm_n*1e6
echo "ic_xi_gm_n_ua = $&ic_xi_gm_n_ua"
let vce_xi_quad3 = v(xdut.if_i_n) - v(xdut.xi.tank_p)
meas tran ic_xi_quad3 avg @q.xdut.xi.xcore.xq3.qnpn13g2[ic] from=15n to=25n
meas tran vce_xi_quad3_v avg vce_xi_quad3 from=15n to=25n
meas tran vce_peak_xi_quad3_v max vce_xi_quad3 from=0 to=25n
let ic_xi_quad3_ua = ic_xi_quad3*1e6
echo "ic_xi_quad3_ua = $&ic_xi_quad3_ua"
let vce_xi_quad4 = v(xdut.if_i_p) - v(xdut.xi.tank_p)
meas tran ic_xi_quad4 avg @q.xdut.xi.xcore.xq4.qnpn13g2[ic] from=15n to=25n
meas tran vce_xi_quad4_v avg vce_xi_quad4 from=15n to=25n
meas tran vce_peak_xi_quad4_v max vce_xi_quad4 from=0 to=25n
let ic_xi_quad4_ua = ic_xi_quad4*1e6
echo "ic_xi_quad4_ua = $&ic_xi_quad4_ua"
let vce_xi_quad5 = v(xdut.if_i_p) - v(xdut.xi.tank_n)
meas tran ic_xi_quad5 avg @q.xdut.xi.xcore.xq5.qnpn13g2[ic] from=15n to=25n
meas tran vce_xi_quad5_v avg vce_xi_quad5 from=15n to=25n
meas tran vce_peak_xi_quad5_v max vce_xi_quad5 from=0 to=25n
let ic_xi_quad5_ua = ic_xi_quad5*1e6
echo "ic_xi_quad5_ua = $&ic_xi_quad5_ua"
let vce_xi_quad6 = v(xdut.if_i_n) - v(xdut.xi.tank_n)
meas tran ic_xi_quad6 avg @q.xdut.xi.xcore.xq6.qnpn13g2[ic] from=15n to=25n
meas tran vce_xi_quad6_v avg vce_xi_quad6 from=15n to=25n
meas tran vce_peak_xi_quad6_v max vce_xi_quad6 from=0 to=25n
let ic_xi_quad6_ua = ic_xi_quad6*1e6
echo "ic_xi_quad6_ua = $&ic_xi_quad6_ua"
let vce_xq_gm_p = v(xdut.xq.tank_p) - v(xdut.xq.xcore.emit_p)
let ic_xq_gm_p_all = @q.xdut.xq.xcore.xq1a.qnpn13g2[ic] + @q.xdut.xq.xcore.xq1b.qnpn13g2[ic] + @q.xdut.xq.xcore.xq1c.qnpn13g2[ic] + @q.xdut.xq.xcore.xq1d.qnpn13g2[ic]
meas tran ic_xq_gm_p avg ic_xq_gm_p_all from=15n to=25n
meas tran vce_xq_gm_p_v avg vce_xq_gm_p from=15n to=25n
meas tran vce_peak_xq_gm_p_v max vce_xq_gm_p from=0 to=25n
let ic_xq_gm_p_ua = ic_xq_gm_p*1e6
echo "ic_xq_gm_p_ua = $&ic_xq_gm_p_ua"
let vce_xq_gm_n = v(xdut.xq.tank_n) - v(xdut.xq.xcore.emit_n)
let ic_xq_gm_n_all = @q.xdut.xq.xcore.xq2a.qnpn13g2[ic] + @q.xdut.xq.xcore.xq2b.qnpn13g2[ic] + @q.xdut.xq.xcore.xq2c.qnpn13g2[ic] + @q.xdut.xq.xcore.xq2d.qnpn13g2[ic]
meas tran ic_xq_gm_n avg ic_xq_gm_n_all from=15n to=25n
meas tran vce_xq_gm_n_v avg vce_xq_gm_n from=15n to=25n
meas tran vce_peak_xq_gm_n_v max vce_xq_gm_n from=0 to=25n
let ic_xq_gm_n_ua = ic_xq_gm_n*1e6
echo "ic_xq_gm_n_ua = $&ic_xq_gm_n_ua"
let vce_xq_quad3 = v(xdut.if_q_n) - v(xdut.xq.tank_p)
meas tran ic_xq_quad3 avg @q.xdut.xq.xcore.xq3.qnpn13g2[ic] from=15n to=25n
meas tran vce_xq_quad3_v avg vce_xq_quad3 from=15n to=25n
meas tran vce_peak_xq_quad3_v max vce_xq_quad3 from=0 to=25n
let ic_xq_quad3_ua = ic_xq_quad3*1e6
echo "ic_xq_quad3_ua = $&ic_xq_quad3_ua"
let vce_xq_quad4 = v(xdut.if_q_p) - v(xdut.xq.tank_p)
meas tran ic_xq_quad4 avg @q.xdut.xq.xcore.xq4.qnpn13g2[ic] from=15n to=25n
meas tran vce_xq_quad4_v avg vce_xq_quad4 from=15n to=25n
meas tran vce_peak_xq_quad4_v max vce_xq_quad4 from=0 to=25n
let ic_xq_quad4_ua = ic_xq_quad4*1e6
echo "ic_xq_quad4_ua = $&ic_xq_quad4_ua"
let vce_xq_quad5 = v(xdut.if_q_p) - v(xdut.xq.tank_n)
meas tran ic_xq_quad5 avg @q.xdut.xq.xcore.xq5.qnpn13g2[ic] from=15n to=25n
meas tran vce_xq_quad5_v avg vce_xq_quad5 from=15n to=25n
meas tran vce_peak_xq_quad5_v max vce_xq_quad5 from=0 to=25n
let ic_xq_quad5_ua = ic_xq_quad5*1e6
echo "ic_xq_quad5_ua = $&ic_xq_quad5_ua"
let vce_xq_quad6 = v(xdut.if_q_n) - v(xdut.xq.tank_n)
meas tran ic_xq_quad6 avg @q.xdut.xq.xcore.xq6.qnpn13g2[ic] from=15n to=25n
meas tran vce_xq_quad6_v avg vce_xq_quad6 from=15n to=25n
meas tran vce_peak_xq_quad6_v max vce_xq_quad6 from=0 to=25n
let ic_xq_quad6_ua = ic_xq_quad6*1e6
echo "ic_xq_quad6_ua = $&ic_xq_quad6_ua"
let vce_bias_ref = v(iref) - v(xdut.xbias.ref_e)
meas tran ic_bias_ref avg @q.xdut.xbias.xq1.qnpn13g2[ic] from=15n to=25n
meas tran vce_bias_ref_v avg vce_bias_ref from=15n to=25n
meas tran vce_peak_bias_ref_v max vce_bias_ref from=0 to=25n
let ic_bias_ref_ua = ic_bias_ref*1e6
echo "ic_bias_ref_ua = $&ic_bias_ref_ua"
let vce_bias_feed = v(xdut.vb_bleed) - v(xdut.xbias.mirror_e)
meas tran ic_bias_feed avg @q.xdut.xbias.xq2.qnpn13g2[ic] from=15n to=25n
meas tran vce_bias_feed_v avg vce_bias_feed from=15n to=25n
meas tran vce_peak_bias_feed_v max vce_bias_feed from=0 to=25n
let ic_bias_feed_ua = ic_bias_feed*1e6
echo "ic_bias_feed_ua = $&ic_bias_feed_ua"
let vce_bias_gm = v(xdut.vb_gm) - v(xdut.xbias.gm_e)
meas tran ic_bias_gm avg @q.xdut.xbias.xq3.qnpn13g2[ic] from=15n to=25n
meas tran vce_bias_gm_v avg vce_bias_gm from=15n to=25n
meas tran vce_peak_bias_gm_v max vce_bias_gm from=0 to=25n
let ic_bias_gm_ua = ic_bias_gm*1e6
echo "ic_bias_gm_ua = $&ic_bias_gm_ua"
let vce_bias_buf = v(vb_buf) - v(xdut.xbias.buf_e)
meas tran ic_bias_buf avg @q.xdut.xbias.xq4.qnpn13g2[ic] from=15n to=25n
meas tran vce_bias_buf_v avg vce_bias_buf from=15n to=25n
meas tran vce_peak_bias_buf_v max vce_bias_buf from=0 to=25n
let ic_bias_buf_ua = ic_bias_buf*1e6
echo "ic_bias_buf_ua = $&ic_bias_buf_ua"
let vce_bias_lo = v(xdut.xbias.lo_c) - v(xdut.xbias.lo_e)
meas tran ic_bias_lo avg @q.xdut.xbias.xq5.qnpn13g2[ic] from=15n to=25n
meas tran vce_bias_lo_v avg vce_bias_lo from=15n to=25n
meas tran vce_peak_bias_lo_v max vce_bias_lo from=0 to=25n
let ic_bias_lo_ua = ic_bias_lo*1e6
echo "ic_bias_lo_ua = $&ic_bias_lo_ua"
let vce_buf_follower_p = v(xdut.xbuf.col_p) - v(if_p)
meas tran ic_buf_follower_p avg @q.xdut.xbuf.xq1.qnpn13g2[ic] from=15n to=25n
meas tran vce_buf_follower_p_v avg vce_buf_follower_p from=15n to=25n
meas tran vce_peak_buf_follower_p_v max vce_buf_follower_p from=0 to=25n
let ic_buf_follower_p_ua = ic_buf_follower_p*1e6
echo "ic_buf_follower_p_ua = $&ic_buf_follower_p_ua"
let vce_buf_follower_n = v(xdut.xbuf.col_n) - v(if_n)
meas tran ic_buf_follower_n avg @q.xdut.xbuf.xq2.qnpn13g2[ic] from=15n to=25n
meas tran vce_buf_follower_n_v avg vce_buf_follower_n from=15n to=25n
meas tran vce_peak_buf_follower_n_v max vce_buf_follower_n from=0 to=25n
let ic_buf_follower_n_ua = ic_buf_follower_n*1e6
echo "ic_buf_follower_n_ua = $&ic_buf_follower_n_ua"
let vce_buf_tail_p = v(if_p) - v(xdut.xbuf.tail_p)
meas tran ic_buf_tail_p avg @q.xdut.xbuf.xq3.qnpn13g2[ic] from=15n to=25n
meas tran vce_buf_tail_p_v avg vce_buf_tail_p from=15n to=25n
meas tran vce_peak_buf_tail_p_v max vce_buf_tail_p from=0 to=25n
let ic_buf_tail_p_ua = ic_buf_tail_p*1e6
echo "ic_buf_tail_p_ua = $&ic_buf_tail_p_ua"
let vce_buf_tail_n = v(if_n) - v(xdut.xbuf.tail_n)
meas tran ic_buf_tail_n avg @q.xdut.xbuf.xq4.qnpn13g2[ic] from=15n to=25n
meas tran vce_buf_tail_n_v avg vce_buf_tail_n from=15n to=25n
meas tran vce_peak_buf_tail_n_v max vce_buf_tail_n from=0 to=25n
let ic_buf_tail_n_ua = ic_buf_tail_n*1e6
echo "ic_buf_tail_n_ua = $&ic_buf_tail_n_ua"
meas tran bleed_xi_p avg @n.xdut.xi.xcore.xm1.nsg13_hv_pmos[ids] from=15n to=25n
let bleed_xi_p_ua = bleed_xi_p*1e6
echo "bleed_xi_p_ua = $&bleed_xi_p_ua"
meas tran bleed_xi_n avg @n.xdut.xi.xcore.xm2.nsg13_hv_pmos[ids] from=15n to=25n
let bleed_xi_n_ua = bleed_xi_n*1e6
echo "bleed_xi_n_ua = $&bleed_xi_n_ua"
let bleed_fraction_xi = (bleed_xi_p_ua + bleed_xi_n_ua)/(ic_xi_gm_p_ua + ic_xi_gm_n_ua)
echo "bleed_fraction_xi = $&bleed_fraction_xi"
meas tran bleed_xq_p avg @n.xdut.xq.xcore.xm1.nsg13_hv_pmos[ids] from=15n to=25n
let bleed_xq_p_ua = bleed_xq_p*1e6
echo "bleed_xq_p_ua = $&bleed_xq_p_ua"
meas tran bleed_xq_n avg @n.xdut.xq.xcore.xm2.nsg13_hv_pmos[ids] from=15n to=25n
let bleed_xq_n_ua = bleed_xq_n*1e6
echo "bleed_xq_n_ua = $&bleed_xq_n_ua"
let bleed_fraction_xq = (bleed_xq_p_ua + bleed_xq_n_ua)/(ic_xq_gm_p_ua + ic_xq_gm_n_ua)
echo "bleed_fraction_xq = $&bleed_fraction_xq"

* headroom stack of the I cell (p side)
meas tran gm_emitter_avg_v avg v(xdut.xi.xcore.emit_p) from=15n to=25n
meas tran gm_emitter_min_v min v(xdut.xi.xcore.emit_p) from=15n to=25n
meas tran gm_emitter_max_v max v(xdut.xi.xcore.emit_p) from=15n to=25n
meas tran gm_base_avg_v avg v(xdut.rfb_p) from=15n to=25n
meas tran gm_base_min_v min v(xdut.rfb_p) from=15n to=25n
meas tran gm_base_max_v max v(xdut.rfb_p) from=15n to=25n
meas tran tank_avg_v avg v(xdut.xi.tank_p) from=15n to=25n
meas tran tank_min_v min v(xdut.xi.tank_p) from=15n to=25n
meas tran tank_max_v max v(xdut.xi.tank_p) from=15n to=25n
meas tran quad_base_avg_v avg v(xdut.loi_p) from=15n to=25n
meas tran quad_base_min_v min v(xdut.loi_p) from=15n to=25n
meas tran quad_base_max_v max v(xdut.loi_p) from=15n to=25n
meas tran core_if_avg_v avg v(xdut.if_i_p) from=15n to=25n
meas tran core_if_min_v min v(xdut.if_i_p) from=15n to=25n
meas tran core_if_max_v max v(xdut.if_i_p) from=15n to=25n
meas tran bleeder_drain_avg_v avg v(xdut.xi.xcore.bleed_p) from=15n to=25n
meas tran bleeder_drain_min_v min v(xdut.xi.xcore.bleed_p) from=15n to=25n
meas tran bleeder_drain_max_v max v(xdut.xi.xcore.bleed_p) from=15n to=25n
meas tran lo_bias_avg_v avg v(xdut.vb_lo) from=15n to=25n
meas tran lo_bias_min_v min v(xdut.vb_lo) from=15n to=25n
meas tran lo_bias_max_v max v(xdut.vb_lo) from=15n to=25n

* bleeders: Vsd mean over the last IF period, minimum over the whole run
let vsd_bleed_xi_p = v(vdd) - v(xdut.xi.xcore.bleed_p)
let vsd_bleed_xi_n = v(vdd) - v(xdut.xi.xcore.bleed_n)
let vsd_bleed_xq_p = v(vdd) - v(xdut.xq.xcore.bleed_p)
let vsd_bleed_xq_n = v(vdd) - v(xdut.xq.xcore.bleed_n)
meas tran vsd_bleed_xi_p_v avg vsd_bleed_xi_p from=15n to=25n
meas tran vsd_min_bleed_xi_p_v min vsd_bleed_xi_p from=0 to=25n
meas tran vsd_bleed_xi_n_v avg vsd_bleed_xi_n from=15n to=25n
meas tran vsd_min_bleed_xi_n_v min vsd_bleed_xi_n from=0 to=25n
meas tran vsd_bleed_xq_p_v avg vsd_bleed_xq_p from=15n to=25n
meas tran vsd_min_bleed_xq_p_v min vsd_bleed_xq_p from=0 to=25n
meas tran vsd_bleed_xq_n_v avg vsd_bleed_xq_n from=15n to=25n
meas tran vsd_min_bleed_xq_n_v min vsd_bleed_xq_n from=0 to=25n

* saturation margin of every PMOS (the model's vsat, Vds beyond its own Vdsat), positive in saturation
meas tran vdsat_bleed_xi_p_v avg @n.xdut.xi.xcore.xm1.nsg13_hv_pmos[vdss] from=15n to=25n
meas tran sat_min_bleed_xi_p_v min @n.xdut.xi.xcore.xm1.nsg13_hv_pmos[vsat] from=0 to=25n
meas tran sat_min_bleed_xi_n_v min @n.xdut.xi.xcore.xm2.nsg13_hv_pmos[vsat] from=0 to=25n
meas tran sat_min_bleed_xq_p_v min @n.xdut.xq.xcore.xm1.nsg13_hv_pmos[vsat] from=0 to=25n
meas tran sat_min_bleed_xq_n_v min @n.xdut.xq.xcore.xm2.nsg13_hv_pmos[vsat] from=0 to=25n
meas tran sat_min_bias_feed_pmos_v min @n.xdut.xbias.xm1.nsg13_hv_pmos[vsat] from=0 to=25n
meas tran sat_min_bias_gm_pmos_v min @n.xdut.xbias.xm2.nsg13_hv_pmos[vsat] from=0 to=25n
meas tran sat_min_bias_buf_pmos_v min @n.xdut.xbias.xm3.nsg13_hv_pmos[vsat] from=0 to=25n

* lowest Vce of the gm pairs and of every mirror output
meas tran vce_min_xi_gm_p_v min vce_xi_gm_p from=0 to=25n
meas tran vce_min_xi_gm_n_v min vce_xi_gm_n from=0 to=25n
meas tran vce_min_xq_gm_p_v min vce_xq_gm_p from=0 to=25n
meas tran vce_min_xq_gm_n_v min vce_xq_gm_n from=0 to=25n
meas tran vce_min_bias_feed_v min vce_bias_feed from=0 to=25n
meas tran vce_min_bias_lo_v min vce_bias_lo from=0 to=25n
meas tran vce_min_buf_tail_p_v min vce_buf_tail_p from=0 to=25n
meas tran vce_min_buf_tail_n_v min vce_buf_tail_n from=0 to=25n
.endc
.end
