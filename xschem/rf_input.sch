v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coupling: 2 pF, -j3.3 ohm at 24 GHz} 80 -220 0 0 0.2 0.2 {}
T {coupling: matches C1} 80 120 0 0 0.2 0.2 {}
T {termination: 50 ohm to the gm bias} 420 -110 0 0 0.2 0.2 {}
T {termination: matches R1} 420 90 0 0 0.2 0.2 {}
T {decoupling: 2 pF} 740 130 0 0 0.2 0.2 {}
T {holds the common mode} 740 150 0 0 0.2 0.2 {}
N 0 -160 130 -160 {lab=rf_p}
N 190 -160 560 -160 {lab=out_p}
N 340 -160 340 -120 {lab=out_p}
N 0 160 130 160 {lab=rf_n}
N 190 160 560 160 {lab=out_n}
N 340 160 340 120 {lab=out_n}
N 0 0 340 0 {lab=vb}
N 340 0 720 0 {lab=vb}
N 720 0 720 70 {lab=vb}
N 340 -60 340 0 {lab=vb}
N 340 60 340 0 {lab=vb}
N 0 320 720 320 {lab=gnd}
N 720 320 720 130 {lab=gnd}
C {devices/iopin.sym} 0 320 0 1 {name=p1 lab=gnd}
C {devices/ipin.sym} 0 0 0 0 {name=p2 lab=vb}
C {devices/ipin.sym} 0 -160 0 0 {name=p3 lab=rf_p}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=rf_n}
C {devices/opin.sym} 560 -160 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} 560 160 0 0 {name=p6 lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 160 -160 3 1 {name=C1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 160 160 3 1 {name=C2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 340 -90 0 0 {name=R1 w=10e-6 l=1.655e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 340 90 2 0 {name=R2 w=10e-6 l=1.655e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 720 100 0 0 {name=C3 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
