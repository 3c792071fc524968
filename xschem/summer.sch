v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=gnd}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=ri_p}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=ri_n}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=rq_p}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=rq_n}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=gain_code4}
C {devices/ipin.sym} -400 -20 0 0 {name=p8 lab=gain_code3}
C {devices/ipin.sym} -400 20 0 0 {name=p9 lab=gain_code2}
C {devices/ipin.sym} -400 60 0 0 {name=p10 lab=gain_code1}
C {devices/ipin.sym} -400 100 0 0 {name=p11 lab=gain_code0}
C {devices/opin.sym} -400 160 0 0 {name=p12 lab=sum_p}
C {devices/opin.sym} -400 200 0 0 {name=p13 lab=sum_n}
T {I summing resistors: 8 kohm, four times the arms' source resistance, to keep the arms lightly loaded} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=Ri_p w=1e-06 l=3.068e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l14 lab=ri_p}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l15 lab=sum_p}
C {sg13g2_pr/rppd.sym} 150 -300 0 0 {name=Ri_n w=1e-06 l=3.068e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 -330 0 0 {name=l16 lab=ri_n}
C {devices/lab_pin.sym} 150 -270 0 0 {name=l17 lab=sum_n}
T {Q summing resistors: the fixed part sets the weight at gain code 31} 300 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=Rq_p w=1e-06 l=8.434e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l18 lab=rq_p}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l19 lab=sum_p}
C {sg13g2_pr/rppd.sym} 450 -300 0 0 {name=Rq_n w=1e-06 l=8.434e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 -330 0 0 {name=l20 lab=rq_n}
C {devices/lab_pin.sym} 450 -270 0 0 {name=l21 lab=sum_n}
T {Binary conductance units in rhigh, each shortened by its switch's on-resistance (9.7 kohm um / w). A bit at vdd takes its unit out, so a higher code lowers the Q weight} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 160 0 0 {name=R0p w=5e-07 l=7.057e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l22 lab=rq_p}
C {devices/lab_pin.sym} 0 190 0 0 {name=l23 lab=unit0_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 250 0 0 {name=M0p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 280 0 0 {name=l24 lab=unit0_p}
C {devices/lab_pin.sym} 100 250 0 0 {name=l25 lab=gain_code0}
C {devices/lab_pin.sym} 140 220 0 0 {name=l26 lab=sum_p}
C {devices/lab_pin.sym} 140 250 0 0 {name=l27 lab=vdd}
C {sg13g2_pr/rhigh.sym} 300 160 0 0 {name=R1p w=5e-07 l=3.359e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 130 0 0 {name=l28 lab=rq_p}
C {devices/lab_pin.sym} 300 190 0 0 {name=l29 lab=unit1_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 250 0 0 {name=M1p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 280 0 0 {name=l30 lab=unit1_p}
C {devices/lab_pin.sym} 400 250 0 0 {name=l31 lab=gain_code1}
C {devices/lab_pin.sym} 440 220 0 0 {name=l32 lab=sum_p}
C {devices/lab_pin.sym} 440 250 0 0 {name=l33 lab=vdd}
C {sg13g2_pr/rhigh.sym} 600 160 0 0 {name=R2p w=5e-07 l=1.674e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 130 0 0 {name=l34 lab=rq_p}
C {devices/lab_pin.sym} 600 190 0 0 {name=l35 lab=unit2_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 250 0 0 {name=M2p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 280 0 0 {name=l36 lab=unit2_p}
C {devices/lab_pin.sym} 700 250 0 0 {name=l37 lab=gain_code2}
C {devices/lab_pin.sym} 740 220 0 0 {name=l38 lab=sum_p}
C {devices/lab_pin.sym} 740 250 0 0 {name=l39 lab=vdd}
C {sg13g2_pr/rhigh.sym} 900 160 0 0 {name=R3p w=5e-07 l=8.317e-06 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 130 0 0 {name=l40 lab=rq_p}
C {devices/lab_pin.sym} 900 190 0 0 {name=l41 lab=unit3_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 250 0 0 {name=M3p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 280 0 0 {name=l42 lab=unit3_p}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l43 lab=gain_code3}
C {devices/lab_pin.sym} 1040 220 0 0 {name=l44 lab=sum_p}
C {devices/lab_pin.sym} 1040 250 0 0 {name=l45 lab=vdd}
C {sg13g2_pr/rhigh.sym} 1200 160 0 0 {name=R4p w=5e-07 l=4.104e-06 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l46 lab=rq_p}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l47 lab=unit4_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 250 0 0 {name=M4p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 280 0 0 {name=l48 lab=unit4_p}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l49 lab=gain_code4}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l50 lab=sum_p}
C {devices/lab_pin.sym} 1340 250 0 0 {name=l51 lab=vdd}
C {sg13g2_pr/rhigh.sym} 0 360 0 0 {name=R0n w=5e-07 l=7.057e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l52 lab=rq_n}
C {devices/lab_pin.sym} 0 390 0 0 {name=l53 lab=unit0_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 450 0 0 {name=M0n l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 480 0 0 {name=l54 lab=unit0_n}
C {devices/lab_pin.sym} 100 450 0 0 {name=l55 lab=gain_code0}
C {devices/lab_pin.sym} 140 420 0 0 {name=l56 lab=sum_n}
C {devices/lab_pin.sym} 140 450 0 0 {name=l57 lab=vdd}
C {sg13g2_pr/rhigh.sym} 300 360 0 0 {name=R1n w=5e-07 l=3.359e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l58 lab=rq_n}
C {devices/lab_pin.sym} 300 390 0 0 {name=l59 lab=unit1_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 450 0 0 {name=M1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 480 0 0 {name=l60 lab=unit1_n}
C {devices/lab_pin.sym} 400 450 0 0 {name=l61 lab=gain_code1}
C {devices/lab_pin.sym} 440 420 0 0 {name=l62 lab=sum_n}
C {devices/lab_pin.sym} 440 450 0 0 {name=l63 lab=vdd}
C {sg13g2_pr/rhigh.sym} 600 360 0 0 {name=R2n w=5e-07 l=1.674e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 330 0 0 {name=l64 lab=rq_n}
C {devices/lab_pin.sym} 600 390 0 0 {name=l65 lab=unit2_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 450 0 0 {name=M2n l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 480 0 0 {name=l66 lab=unit2_n}
C {devices/lab_pin.sym} 700 450 0 0 {name=l67 lab=gain_code2}
C {devices/lab_pin.sym} 740 420 0 0 {name=l68 lab=sum_n}
C {devices/lab_pin.sym} 740 450 0 0 {name=l69 lab=vdd}
C {sg13g2_pr/rhigh.sym} 900 360 0 0 {name=R3n w=5e-07 l=8.317e-06 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 330 0 0 {name=l70 lab=rq_n}
C {devices/lab_pin.sym} 900 390 0 0 {name=l71 lab=unit3_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 450 0 0 {name=M3n l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l72 lab=unit3_n}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l73 lab=gain_code3}
C {devices/lab_pin.sym} 1040 420 0 0 {name=l74 lab=sum_n}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l75 lab=vdd}
C {sg13g2_pr/rhigh.sym} 1200 360 0 0 {name=R4n w=5e-07 l=4.104e-06 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l76 lab=rq_n}
C {devices/lab_pin.sym} 1200 390 0 0 {name=l77 lab=unit4_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 450 0 0 {name=M4n l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 480 0 0 {name=l78 lab=unit4_n}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l79 lab=gain_code4}
C {devices/lab_pin.sym} 1340 420 0 0 {name=l80 lab=sum_n}
C {devices/lab_pin.sym} 1340 450 0 0 {name=l81 lab=vdd}
T {MOS junction areas come from the kit's subcircuit, which computes as, ad, ps and pd from w and ng} 0 520 0 0 0.2 0.2 {}
