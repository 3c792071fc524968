v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=in_n}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=vb_buf}
C {devices/opin.sym} -400 -80 0 0 {name=p6 lab=out_p}
C {devices/opin.sym} -400 -40 0 0 {name=p7 lab=out_n}
T {Collector resistors drop 0.23 V at 1 mA, so a cold follower stays under 1.6 V Vce} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=Rc_p w=2e-06 l=1.5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l9 lab=col_p}
C {sg13g2_pr/rppd.sym} 200 -300 0 0 {name=Rc_n w=2e-06 l=1.5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -330 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 200 -270 0 0 {name=l11 lab=col_n}
T {Followers Nx = 1: 1 mA each, small base capacitance on the summing node} 0 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l12 lab=col_p}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l13 lab=in_p}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l14 lab=out_p}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l15 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l16 lab=col_n}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l17 lab=in_n}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l18 lab=out_n}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l19 lab=gnd}
T {Tails: the unit that the bias block mirrors, 1 mA with 0.23 V on the emitter resistor} 0 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 20 90 0 0 {name=l20 lab=out_p}
C {devices/lab_pin.sym} -20 120 0 0 {name=l21 lab=vb_buf}
C {devices/lab_pin.sym} 20 150 0 0 {name=l22 lab=tail_p}
C {devices/lab_pin.sym} 20 120 0 0 {name=l23 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 120 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {devices/lab_pin.sym} 220 90 0 0 {name=l24 lab=out_n}
C {devices/lab_pin.sym} 180 120 0 0 {name=l25 lab=vb_buf}
C {devices/lab_pin.sym} 220 150 0 0 {name=l26 lab=tail_n}
C {devices/lab_pin.sym} 220 120 0 0 {name=l27 lab=gnd}
C {sg13g2_pr/rppd.sym} 20 230 0 0 {name=Re_p w=2e-06 l=1.5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=tail_p}
C {devices/lab_pin.sym} 20 260 0 0 {name=l29 lab=gnd}
C {sg13g2_pr/rppd.sym} 220 230 0 0 {name=Re_n w=2e-06 l=1.5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 220 200 0 0 {name=l30 lab=tail_n}
C {devices/lab_pin.sym} 220 260 0 0 {name=l31 lab=gnd}
