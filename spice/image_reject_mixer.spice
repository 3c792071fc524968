* 24 GHz image-reject mixer macro: signal path and on-chip image detector
.include spice/mixer.spice
.include spice/image_detector_chain.spice

.subckt image_reject_mixer vdd gnd rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n iref
+ phase_code4 phase_code3 phase_code2 phase_code1 phase_code0
+ gain_code4 gain_code3 gain_code2 gain_code1 gain_code0 if_p if_n
+ det_enable det_clk det_hold det_lower

xmixer vdd gnd rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n iref
+ phase_code4 phase_code3 phase_code2 phase_code1 phase_code0
+ gain_code4 gain_code3 gain_code2 gain_code1 gain_code0 if_p if_n vb_buf mixer

xdetector vdd gnd if_p if_n vb_buf det_enable det_clk det_hold det_lower rssi image_detector_chain

.ends image_reject_mixer
