* Bench fixture: the mixer between its sources and its next-stage load, with the image detector's
* input network on the IF pins, which is the whole load of the detector while it is disabled
.include benches/mixer_stimulus.spice

xdetector_input if_p if_n det_in_p det_in_n 0 0 detector_input
