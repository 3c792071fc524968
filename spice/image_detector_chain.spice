* Image detector chain on the IF pins: input network, detector and comparator

.subckt image_detector_chain vdd gnd if_p if_n vb_buf det_enable det_clk det_hold det_lower rssi
xinput if_p if_n in_p in_n vbias gnd detector_input
xdetector vdd gnd in_p in_n vbias vb_buf det_enable rssi image_detector
xcompare vdd gnd rssi det_enable det_clk det_hold det_lower rssi_compare

* estimated wire loads: the tail bias from the mixer's bias block, about 150 um, and rssi
cw_vb_buf vb_buf gnd 15f
cw_rssi rssi gnd 10f
.ends image_detector_chain
