v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=gnd}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=vb}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=rf_p}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=rf_n}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=out_n}
T {coupling: 2 pF, -j3.3 ohm at 24 GHz} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=rf_p}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=out_p}
T {coupling: matches C1} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l3 lab=rf_n}
C {devices/lab_pin.sym} 260 30 0 0 {name=l4 lab=out_n}
T {termination: 50 ohm to the gm bias} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=10e-6 l=1.655e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=out_p}
C {devices/lab_pin.sym} 520 30 0 0 {name=l6 lab=vb}
T {termination: matches R1} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R2 w=10e-6 l=1.655e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l7 lab=out_n}
C {devices/lab_pin.sym} 780 30 0 0 {name=l8 lab=vb}
T {decoupling: 2 pF holds the common mode} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=C3 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l9 lab=vb}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l10 lab=gnd}
