v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Collector resistors drop 0.23 V at 1 mA, so a cold follower stays under 1.6 V Vce} 900 -320 0 0 0.2 0.2 {}
T {Followers Nx = 1: 1 mA each, small base capacitance on the summing node} 900 -190 0 0 0.2 0.2 {}
T {Tails: the unit that the bias block mirrors, 1 mA with 0.23 V on the emitter resistor} 900 -30 0 0 0.2 0.2 {}
N 100 -380 700 -380 {lab=vdd}
N 100 160 700 160 {lab=gnd}
N 300 -380 300 -330 {lab=vdd}
N 300 -270 300 -210 {lab=col_p}
N 300 -150 300 -50 {lab=out_p}
N 300 10 300 50 {lab=tail_p}
N 300 110 300 160 {lab=gnd}
N 300 -180 340 -180 {lab=gnd}
N 300 -20 340 -20 {lab=gnd}
N 700 -380 700 -330 {lab=vdd}
N 700 -270 700 -210 {lab=col_n}
N 700 -150 700 -50 {lab=out_n}
N 700 10 700 50 {lab=tail_n}
N 700 110 700 160 {lab=gnd}
N 700 -180 740 -180 {lab=gnd}
N 700 -20 740 -20 {lab=gnd}
N 160 -180 260 -180 {lab=in_p}
N 580 -180 660 -180 {lab=in_n}
N 300 -100 440 -100 {lab=out_p}
N 700 -100 840 -100 {lab=out_n}
N 160 -20 260 -20 {lab=vb_buf}
N 620 -20 660 -20 {lab=vb_buf}
C {devices/iopin.sym} 100 -380 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 100 160 0 1 {name=p2 lab=gnd}
C {devices/ipin.sym} 160 -180 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} 580 -180 0 0 {name=p4 lab=in_n}
C {devices/ipin.sym} 160 -20 0 0 {name=p5 lab=vb_buf}
C {devices/opin.sym} 440 -100 0 0 {name=p6 lab=out_p}
C {devices/opin.sym} 840 -100 0 0 {name=p7 lab=out_n}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=Rc_p w=2e-06 l=1.5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=Rc_n w=2e-06 l=1.5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 280 -180 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 680 -180 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 280 -20 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/npn13G2.sym} 680 -20 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=2}
C {sg13g2_pr/rppd.sym} 300 80 0 0 {name=Re_p w=2e-06 l=1.5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 80 0 0 {name=Re_n w=2e-06 l=1.5e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 300 -240 0 0 {name=n1 lab=col_p hide_texts=true}
C {devices/lab_wire.sym} 300 30 0 0 {name=n2 lab=tail_p hide_texts=true}
C {devices/lab_pin.sym} 340 -180 0 1 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 340 -20 0 1 {name=l4 lab=gnd}
C {devices/lab_wire.sym} 700 -240 0 0 {name=n5 lab=col_n hide_texts=true}
C {devices/lab_wire.sym} 700 30 0 0 {name=n6 lab=tail_n hide_texts=true}
C {devices/lab_pin.sym} 740 -180 0 1 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 740 -20 0 1 {name=l8 lab=gnd}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l9 lab=vb_buf}
