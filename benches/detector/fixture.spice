* Image detector fixture: bias and IF buffer on transistors, the summer as its Thevenin source

.param core_cm=1.974 r_summer=5k f_if=100e6 enable_at_start=1 t_enable=50n t_edge=100p
.csparam f_if={f_if}
.csparam vdd={vdd}

* The summing nodes see each core's load through its arm and summing resistor, about
* (2 + 8) kohm in parallel with (2 + 7.8) kohm at mid-scale, so the buffer is driven through
* 5 kohm a side from the cores' common mode. core_cm is the tt value; the command bench sets
* each corner's from an operating point of the whole mixer. The summer's resistors are kept
* silent here because the mixer's IF noise, which they are part of, is counted separately.
.subckt if_source vdd drive if_p if_n vb_buf
Iref vdd iref 100u
Rref vdd iref 10Meg
xbias vdd 0 iref vb_gm vb_bleed vb_lo vb_buf bias
cw_vb_buf vb_buf 0 20f
Bsum_p sum_src_p 0 v={core_cm} + v(drive)/2*sin(2*pi*f_if*time)
Bsum_n sum_src_n 0 v={core_cm} - v(drive)/2*sin(2*pi*f_if*time)
Rsum_p sum_src_p sum_p {r_summer} noisy=0
Rsum_n sum_src_n sum_n {r_summer} noisy=0
cw_sum_p sum_p 0 10f
cw_sum_n sum_n 0 10f
xbuf vdd 0 sum_p sum_n vb_buf if_p if_n if_buffer
Cload_p if_p 0 1p
Cload_n if_n 0 1p
.ends if_source

Vdd vdd 0 {vdd}
xsource vdd drive if_p if_n vb_buf if_source

* the detector chain on the pins, its supply through a probe
xin if_p if_n in_p in_n vbias 0 detector_input
Vdet vdd vdd_det 0
xdet vdd_det 0 in_p in_n vbias vb_buf det_enable rssi image_detector

* det_enable from a CMOS driver: 1 kohm and 100 ps edges
Ven en_src 0 pwl(0 {vdd*enable_at_start} {t_enable} {vdd*enable_at_start} {t_enable + t_edge} {vdd})
Ren en_src det_enable 1k
