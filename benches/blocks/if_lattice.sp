IF lattice: iq_network, summer and if_buffer at 100 MHz over every pair of trim codes
* A line "lattice PC GC re(HI) im(HI) re(HQ) im(HQ)" is printed for each of the 1024 code pairs,
* HI and HQ being the differential output per volt of I and Q drive, as in the IF chain bench.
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
* Same discipline as the IF chain bench: a failed analysis stops the run, results are kept in
* the constant plot, and the lines are printed only after the last analysis.
set strict_errorhandling
setplot const
let h_ir = vector(1024)*0
let h_ii = vector(1024)*0
let h_qr = vector(1024)*0
let h_qi = vector(1024)*0
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )

foreach p $codes
 foreach g $codes
  let index = 32*$p + $g
  alterparam pc = $p
  alterparam gc = $g
  alterparam ai = 1
  alterparam aq = 0
  reset
  ac lin 1 100e6 100e6
  let h = v(out_p) - v(out_n)
  set result = $curplot
  setplot const
  let h_ir[index] = real({$result}.h)
  let h_ii[index] = imag({$result}.h)
  destroy $result
  alterparam ai = 0
  alterparam aq = 1
  reset
  ac lin 1 100e6 100e6
  let h = v(out_p) - v(out_n)
  set result = $curplot
  setplot const
  let h_qr[index] = real({$result}.h)
  let h_qi[index] = imag({$result}.h)
  destroy $result
 end
end

let points = 0
let missing = 0
foreach p $codes
 foreach g $codes
  let index = 32*$p + $g
  let hir = h_ir[index]
  let hii = h_ii[index]
  let hqr = h_qr[index]
  let hqi = h_qi[index]
  if hir^2 + hii^2 > 1e-12 & hqr^2 + hqi^2 > 1e-12
   echo "lattice $p $g $&hir $&hii $&hqr $&hqi"
   let points = points + 1
  else
   echo "error: codes $p $g gave no result"
   let missing = missing + 1
  end
 end
end
echo "lattice_points = $&points"
if missing > 0
 quit 1
end
.endc
.end
