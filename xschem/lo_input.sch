v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coupling: 1 pF} 90 -210 0 0 0.2 0.2 {}
T {coupling: matches C1} 70 120 0 0 0.2 0.2 {}
T {upper tap: 16.7 ohm, 2/3 of the pin swing reaches the quad} 240 -250 0 0 0.2 0.2 {}
T {upper tap: matches R1} 250 120 0 0 0.2 0.2 {}
T {lower tap: R1 and R3 make 50 ohm} 560 -110 0 0 0.2 0.2 {}
T {lower tap: matches R3} 560 90 0 0 0.2 0.2 {}
T {decoupling: 2 pF carries} 880 130 0 0 0.2 0.2 {}
T {the 48 GHz base current} 880 150 0 0 0.2 0.2 {}
N 0 -160 110 -160 {lab=lo_p}
N 170 -160 270 -160 {lab=pin_p}
N 330 -160 680 -160 {lab=out_p}
N 480 -160 480 -120 {lab=out_p}
N 0 160 110 160 {lab=lo_n}
N 170 160 270 160 {lab=pin_n}
N 330 160 680 160 {lab=out_n}
N 480 160 480 120 {lab=out_n}
N 0 0 480 0 {lab=vb}
N 480 0 860 0 {lab=vb}
N 860 0 860 70 {lab=vb}
N 480 -60 480 0 {lab=vb}
N 480 60 480 0 {lab=vb}
N 0 320 860 320 {lab=gnd}
N 860 320 860 130 {lab=gnd}
C {devices/iopin.sym} 0 320 0 1 {name=p1 lab=gnd}
C {devices/ipin.sym} 0 0 0 0 {name=p2 lab=vb}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=lo_p}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=lo_n}
C {devices/opin.sym} 680 -160 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} 680 160 0 0 {name=p6 lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 140 -160 3 1 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 140 160 3 1 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 -160 3 1 {name=R1 w=20e-6 l=1.016e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 160 3 1 {name=R2 w=20e-6 l=1.016e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 480 -90 0 0 {name=R3 w=20e-6 l=2.29e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 480 90 2 0 {name=R4 w=20e-6 l=2.29e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 860 100 0 0 {name=C3 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {devices/lab_wire.sym} 220 -160 0 0 {name=n1 lab=pin_p hide_texts=true}
C {devices/lab_wire.sym} 220 160 0 0 {name=n2 lab=pin_n hide_texts=true}
