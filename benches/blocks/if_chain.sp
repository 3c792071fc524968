IF chain: iq_network, summer and if_buffer at 100 MHz against both trim codes
* Each arm is driven alone through the core's 1.45 kohm load at the core's 1.96 V common mode.
* A line "code KIND CODE re(HI) im(HI) re(HQ) im(HQ)" is printed for every phase code (KIND p,
* gain code 16) and every gain code (KIND g, phase code 16), HI and HQ being the differential
* output per volt of I and Q drive. Quadrature with equal weight means HQ = j HI.
* A code without a result prints an error line in its place, and the deck then exits with status 1.
.param pc=16 gc=16
.param pb4={floor(pc/16)-2*floor(pc/32)} pb3={floor(pc/8)-2*floor(pc/16)} pb2={floor(pc/4)-2*floor(pc/8)} pb1={floor(pc/2)-2*floor(pc/4)} pb0={pc-2*floor(pc/2)}
.param gb4={floor(gc/16)-2*floor(gc/32)} gb3={floor(gc/8)-2*floor(gc/16)} gb2={floor(gc/4)-2*floor(gc/8)} gb1={floor(gc/2)-2*floor(gc/4)} gb0={gc-2*floor(gc/2)}
.param ai=1 aq=0
Vdd vdd 0 {vdd}
Vcm cm 0 1.96
Vip sip cm dc 0 ac {ai/2}
Vin sin cm dc 0 ac {-ai/2}
Vqp sqp cm dc 0 ac {aq/2}
Vqn sqn cm dc 0 ac {-aq/2}
Rip sip i_p 1450
Rin sin i_n 1450
Rqp sqp q_p 1450
Rqn sqn q_n 1450
Vp4 p4 0 {vdd*pb4}
Vp3 p3 0 {vdd*pb3}
Vp2 p2 0 {vdd*pb2}
Vp1 p1 0 {vdd*pb1}
Vp0 p0 0 {vdd*pb0}
Vg4 g4 0 {vdd*gb4}
Vg3 g3 0 {vdd*gb3}
Vg2 g2 0 {vdd*gb2}
Vg1 g1 0 {vdd*gb1}
Vg0 g0 0 {vdd*gb0}
* buffer tail bias: a replica of the tail fed with 1 mA
Iref vdd ib 1m
Rb ib vb 10
XQr vb vb er 0 npn13G2 Nx=2
XRr er 0 0 rppd w=2e-6 l=1.5e-6 m=1 b=0
xn vdd 0 i_p i_n q_p q_n p4 p3 p2 p1 p0 ri_p ri_n rq_p rq_n iq_network
xs vdd 0 ri_p ri_n rq_p rq_n g4 g3 g2 g1 g0 sum_p sum_n summer
xb vdd 0 sum_p sum_n vb out_p out_n if_buffer
Cl1 out_p 0 1p
Cl2 out_n 0 1p
.control
* A failed analysis must stop the run, and every code must leave a result.
set strict_errorhandling
setplot const
let p_ir = vector(32)*0
let p_ii = vector(32)*0
let p_qr = vector(32)*0
let p_qi = vector(32)*0
let g_ir = vector(32)*0
let g_ii = vector(32)*0
let g_qr = vector(32)*0
let g_qi = vector(32)*0
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )

* Each point runs from the constant plot and its result plot is destroyed afterwards, so a
* failed analysis leaves no h vector and its entries stay zero rather than repeating the last code.

* phase code, gain code at mid-scale
foreach k $codes
 alterparam pc = $k
 alterparam gc = 16
 alterparam ai = 1
 alterparam aq = 0
 reset
 ac lin 1 100e6 100e6
 let h = v(out_p) - v(out_n)
 set result = $curplot
 setplot const
 let p_ir[$k] = real({$result}.h)
 let p_ii[$k] = imag({$result}.h)
 destroy $result
 alterparam ai = 0
 alterparam aq = 1
 reset
 ac lin 1 100e6 100e6
 let h = v(out_p) - v(out_n)
 set result = $curplot
 setplot const
 let p_qr[$k] = real({$result}.h)
 let p_qi[$k] = imag({$result}.h)
 destroy $result
end

* gain code, phase code at mid-scale
foreach k $codes
 alterparam pc = 16
 alterparam gc = $k
 alterparam ai = 1
 alterparam aq = 0
 reset
 ac lin 1 100e6 100e6
 let h = v(out_p) - v(out_n)
 set result = $curplot
 setplot const
 let g_ir[$k] = real({$result}.h)
 let g_ii[$k] = imag({$result}.h)
 destroy $result
 alterparam ai = 0
 alterparam aq = 1
 reset
 ac lin 1 100e6 100e6
 let h = v(out_p) - v(out_n)
 set result = $curplot
 setplot const
 let g_qr[$k] = real({$result}.h)
 let g_qi[$k] = imag({$result}.h)
 destroy $result
end

* The lines are printed only after the last analysis, because the simulator's stderr notes
* (gmin stepping, model warnings) land in the middle of buffered stdout lines in the log.
let points = 0
let missing = 0
foreach k $codes
 let hir = p_ir[$k]
 let hii = p_ii[$k]
 let hqr = p_qr[$k]
 let hqi = p_qi[$k]
 if hir^2 + hii^2 > 1e-12 & hqr^2 + hqi^2 > 1e-12
  echo "code p $k $&hir $&hii $&hqr $&hqi"
  let points = points + 1
 else
  echo "error: phase code $k gave no result"
  let missing = missing + 1
 end
end
foreach k $codes
 let hir = g_ir[$k]
 let hii = g_ii[$k]
 let hqr = g_qr[$k]
 let hqi = g_qi[$k]
 if hir^2 + hii^2 > 1e-12 & hqr^2 + hqi^2 > 1e-12
  echo "code g $k $&hir $&hii $&hqr $&hqi"
  let points = points + 1
 else
  echo "error: gain code $k gave no result"
  let missing = missing + 1
 end
end
echo "if_chain_points = $&points"
if missing > 0
 quit 1
end
.endc
.end
