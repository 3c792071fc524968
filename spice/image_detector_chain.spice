* Image detector chain on the IF pins: input network, detector and comparator

.subckt image_detector_chain vdd gnd if_p if_n vb_buf det_enable det_clk det_hold det_lower rssi
xinput if_p if_n in_p in_n vbias gnd detector_input
xdetector vdd gnd in_p in_n vbias vb_buf det_enable rssi image_detector
xcompare vdd gnd rssi det_enable det_clk det_hold det_lower rssi_compare
.ends image_detector_chain
