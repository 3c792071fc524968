* 24 GHz image-reject mixer, signal path; vb_buf also sets the image detector's tails
.include spice/inductor.spice
.include spice/mixer_path.spice

.subckt mixer vdd gnd rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n iref
+ phase_code4 phase_code3 phase_code2 phase_code1 phase_code0
+ gain_code4 gain_code3 gain_code2 gain_code1 gain_code0 if_p if_n vb_buf

* bias from the reference pin
xbias vdd gnd iref vb_gm vb_bleed vb_lo vb_buf bias

* RF and LO inputs
xrf gnd vb_gm rf_p rf_n rfb_p rfb_n rf_input
xloi gnd vb_lo lo_i_p lo_i_n loi_p loi_n lo_input
xloq gnd vb_lo lo_q_p lo_q_n loq_p loq_n lo_input

* I and Q mixer paths
xi vdd gnd rfb_p rfb_n loi_p loi_n vb_bleed if_i_p if_i_n mixer_path
xq vdd gnd rfb_p rfb_n loq_p loq_n vb_bleed if_q_p if_q_n mixer_path

* zero-volt probes of the current into the network, for the model's fit
Vin_i_p if_i_p in_i_p 0
Vin_i_n if_i_n in_i_n 0

* Q IF crossed into the CR arm, so the wanted sideband adds at the summer
Vin_q_p if_q_n in_q_p 0
Vin_q_n if_q_p in_q_n 0

xnet vdd gnd in_i_p in_i_n in_q_p in_q_n
+ phase_code4 phase_code3 phase_code2 phase_code1 phase_code0 ri_p ri_n rq_p rq_n iq_network
xsum vdd gnd ri_p ri_n rq_p rq_n
+ gain_code4 gain_code3 gain_code2 gain_code1 gain_code0 sum_p sum_n summer
xbuf vdd gnd sum_p sum_n vb_buf if_p if_n if_buffer

* estimated wire loads
* RF feed splits to both cells, about 150 um of Metal5 a side
cw_rfb_p rfb_p gnd 15f
cw_rfb_n rfb_n gnd 15f
* LO feeds, about 80 um a side
cw_loi_p loi_p gnd 8f
cw_loi_n loi_n gnd 8f
cw_loq_p loq_p gnd 8f
cw_loq_n loq_n gnd 8f
* IF routes from the cores to the network, about 200 um a side
cw_if_i_p if_i_p gnd 20f
cw_if_i_n if_i_n gnd 20f
cw_if_q_p if_q_p gnd 20f
cw_if_q_n if_q_n gnd 20f
cw_ri_p ri_p gnd 10f
cw_ri_n ri_n gnd 10f
cw_rq_p rq_p gnd 10f
cw_rq_n rq_n gnd 10f
cw_sum_p sum_p gnd 10f
cw_sum_n sum_n gnd 10f
* bias lines across the macro
cw_vb_gm vb_gm gnd 20f
cw_vb_bleed vb_bleed gnd 30f
cw_vb_lo vb_lo gnd 20f
cw_vb_buf vb_buf gnd 20f
.ends mixer
