v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=if_p}
C {devices/ipin.sym} 0 100 0 0 {name=p2 lab=if_n}
C {devices/opin.sym} 400 -300 0 0 {name=p3 lab=in_p}
C {devices/opin.sym} 400 100 0 0 {name=p4 lab=in_n}
C {devices/ipin.sym} 0 -100 0 0 {name=p5 lab=vbias}
C {devices/iopin.sym} 0 250 0 1 {name=p6 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 150 -300 1 0 {name=Cc_p model=cap_cmim w=17.7e-6 l=17.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 150 100 1 0 {name=Cc_n model=cap_cmim w=17.7e-6 l=17.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=Rb_p w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 300 0 2 0 {name=Rb_n w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 0 -300 120 -300 {lab=if_p}
N 180 -300 300 -300 {lab=in_p}
N 300 -300 400 -300 {lab=in_p}
N 300 -300 300 -230 {lab=in_p}
N 0 100 120 100 {lab=if_n}
N 180 100 300 100 {lab=in_n}
N 300 100 400 100 {lab=in_n}
N 300 100 300 30 {lab=in_n}
N 0 -100 300 -100 {lab=vbias}
N 300 -170 300 -100 {lab=vbias}
N 300 -100 300 -30 {lab=vbias}
T {Coupling 0.47 pF: 3.4 kohm at 100 MHz, light beside the pins' own 1 pF;
with 20 kohm it settles in 9 ns when vbias comes up
Bias 20 kohm: keeps the disabled load on each pin near 50 uS} 0 -450 0 0 0.2 0.2 {}
