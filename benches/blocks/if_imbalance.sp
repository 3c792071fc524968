IF imbalance probes: arm-end against summing-end current probes, and the cores' output capacitance
* Both arms are driven together at mid-scale codes with Q a quarter period ahead of I, as the image
* tone drives them. Each figure is the ratio of the arms' short-circuit currents into the summing
* node, in dB and in degrees less 180. The reference is the ratio with the summing node shorted,
* where the summing-end probes read the short-circuit currents directly.
.param csource=1e-18 cshort=1e-18
Vdd vdd 0 {vdd}
Vcm cm 0 1.96
Vip sip cm dc 0 ac 0.5
Vin sin cm dc 0 ac -0.5
Vqp sqp cm dc 0 ac 0.5 90
Vqn sqn cm dc 0 ac 0.5 270
Rip sip i_p 1450
Rin sin i_n 1450
Rqp sqp q_p 1450
Rqn sqn q_n 1450
Csip i_p 0 {csource}
Csin i_n 0 {csource}
Csqp q_p 0 {csource}
Csqn q_n 0 {csource}

* mid-scale codes: bit 4 high
Vp4 p4 0 {vdd}
Vg4 g4 0 {vdd}
Vlow low 0 0

* buffer tail bias: a replica of the tail fed with 1 mA
Iref vdd ib 1m
Rb ib vb 10
XQr vb vb er 0 npn13G2 Nx=2
XRr er 0 0 rppd w=2e-6 l=1.5e-6 m=1 b=0

* arm-end probes between the network and the summer
xn vdd 0 i_p i_n q_p q_n p4 low low low low ri_p ri_n rq_p rq_n iq_network
Vai_p ri_p si_p 0
Vai_n ri_n si_n 0
Vaq_p rq_p sq_p 0
Vaq_n rq_n sq_n 0
xs vdd 0 si_p si_n sq_p sq_n g4 low low low low sum_p sum_n summer
Cshort sum_p sum_n {cshort}
xb vdd 0 sum_p sum_n vb out_p out_n if_buffer
Cl1 out_p 0 1p
Cl2 out_n 0 1p

.control
set strict_errorhandling

* reference: summing node shorted at 100 MHz
alterparam cshort = 1
reset
ac lin 1 100e6 100e6
let ratio = (i(v.xs.vq_p) - i(v.xs.vq_n)) / (i(v.xs.vi_p) - i(v.xs.vi_n))
let shorted_db = db(ratio)
let shorted_deg = 180/pi*ph(-1*ratio)
echo "shorted_db = $&shorted_db"
echo "shorted_deg = $&shorted_deg"

* the trim bench's measure, probes at either end
alterparam cshort = 1e-18
reset
ac lin 1 100e6 100e6
let arm_i = v(ri_p) - v(ri_n)
let arm_q = v(rq_p) - v(rq_n)
let summing = v(sum_p) - v(sum_n)
let end_i = (i(v.xs.vi_p) - i(v.xs.vi_n)) * arm_i / (arm_i - summing)
let end_q = (i(v.xs.vq_p) - i(v.xs.vq_n)) * arm_q / (arm_q - summing)
let start_i = (i(vai_p) - i(vai_n)) * arm_i / (arm_i - summing)
let start_q = (i(vaq_p) - i(vaq_n)) * arm_q / (arm_q - summing)
let summing_end_db = db(end_q / end_i)
let summing_end_deg = 180/pi*ph(-1*end_q / end_i)
let arm_end_db = db(start_q / start_i)
let arm_end_deg = 180/pi*ph(-1*start_q / start_i)
echo "summing_end_db = $&summing_end_db"
echo "summing_end_deg = $&summing_end_deg"
echo "arm_end_db = $&arm_end_db"
echo "arm_end_deg = $&arm_end_deg"

* the cores' output capacitance: 130 fF at each source
alterparam csource = 130f
alterparam cshort = 1
reset
ac lin 1 100e6 100e6
let ratio = (i(v.xs.vq_p) - i(v.xs.vq_n)) / (i(v.xs.vi_p) - i(v.xs.vi_n))
let loaded_db = db(ratio)
let loaded_deg = 180/pi*ph(-1*ratio)
echo "loaded_db = $&loaded_db"
echo "loaded_deg = $&loaded_deg"
.endc
.end
