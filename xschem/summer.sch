v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {I summing resistors: 8 kohm, four times the arms' source resistance,
to keep the arms lightly loaded} 40 -215 0 0 0.2 0.2 {}
T {Q summing resistors: the fixed part sets the weight
at gain code 31, and levels the arms at mid-scale} 60 -480 0 0 0.2 0.2 {}
T {Binary conductance units in rhigh, each shortened by its switch's on-resistance (9.7 kohm um / w).
A bit at vdd takes its unit out, so a higher code lowers the Q weight.} 40 200 0 0 0.2 0.2 {}
T {MOS junction areas come from the kit's subcircuit, which computes as, ad, ps and pd from w and ng} 40 260 0 0 0.2 0.2 {}
N 0 -320 130 -320 {lab=ri_p}
N 0 -80 130 -80 {lab=ri_n}
N 190 -320 230 -320 {lab=sum_i_p}
N 320 -320 2040 -320 {lab=sum_q_p}
N 230 -260 2160 -260 {lab=sum_p}
N 190 -80 230 -80 {lab=sum_i_n}
N 320 -80 2040 -80 {lab=sum_q_n}
N 230 -140 2160 -140 {lab=sum_n}
N 0 -540 1920 -540 {lab=rq_p}
N 0 140 1920 140 {lab=rq_n}
N 320 -540 320 -460 {lab=rq_p}
N 320 -400 320 -320 {lab=sum_q_p}
N 320 140 320 60 {lab=rq_n}
N 320 0 320 -80 {lab=sum_q_n}
N 640 -540 640 -520 {lab=rq_p}
N 640 -460 640 -430 {lab=unit0_p}
N 640 -370 640 -320 {lab=sum_q_p}
N 640 -400 670 -400 {lab=vdd}
N 560 -400 600 -400 {lab=gain_code0}
N 960 -540 960 -520 {lab=rq_p}
N 960 -460 960 -430 {lab=unit1_p}
N 960 -370 960 -320 {lab=sum_q_p}
N 960 -400 990 -400 {lab=vdd}
N 880 -400 920 -400 {lab=gain_code1}
N 1280 -540 1280 -520 {lab=rq_p}
N 1280 -460 1280 -430 {lab=unit2_p}
N 1280 -370 1280 -320 {lab=sum_q_p}
N 1280 -400 1310 -400 {lab=vdd}
N 1200 -400 1240 -400 {lab=gain_code2}
N 1600 -540 1600 -520 {lab=rq_p}
N 1600 -460 1600 -430 {lab=unit3_p}
N 1600 -370 1600 -320 {lab=sum_q_p}
N 1600 -400 1630 -400 {lab=vdd}
N 1520 -400 1560 -400 {lab=gain_code3}
N 1920 -540 1920 -520 {lab=rq_p}
N 1920 -460 1920 -430 {lab=unit4_p}
N 1920 -370 1920 -320 {lab=sum_q_p}
N 1920 -400 1950 -400 {lab=vdd}
N 1840 -400 1880 -400 {lab=gain_code4}
N 640 140 640 120 {lab=rq_n}
N 640 60 640 30 {lab=unit0_n}
N 640 -30 640 -80 {lab=sum_q_n}
N 640 0 670 0 {lab=vdd}
N 560 0 600 0 {lab=gain_code0}
N 960 140 960 120 {lab=rq_n}
N 960 60 960 30 {lab=unit1_n}
N 960 -30 960 -80 {lab=sum_q_n}
N 960 0 990 0 {lab=vdd}
N 880 0 920 0 {lab=gain_code1}
N 1280 140 1280 120 {lab=rq_n}
N 1280 60 1280 30 {lab=unit2_n}
N 1280 -30 1280 -80 {lab=sum_q_n}
N 1280 0 1310 0 {lab=vdd}
N 1200 0 1240 0 {lab=gain_code2}
N 1600 140 1600 120 {lab=rq_n}
N 1600 60 1600 30 {lab=unit3_n}
N 1600 -30 1600 -80 {lab=sum_q_n}
N 1600 0 1630 0 {lab=vdd}
N 1520 0 1560 0 {lab=gain_code3}
N 1920 140 1920 120 {lab=rq_n}
N 1920 60 1920 30 {lab=unit4_n}
N 1920 -30 1920 -80 {lab=sum_q_n}
N 1920 0 1950 0 {lab=vdd}
N 1840 0 1880 0 {lab=gain_code4}
C {devices/iopin.sym} -40 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 -660 0 1 {name=p2 lab=gnd}
C {devices/iopin.sym} 0 -320 0 1 {name=p3 lab=ri_p}
C {devices/iopin.sym} 0 -80 0 1 {name=p4 lab=ri_n}
C {devices/iopin.sym} 0 -540 0 1 {name=p5 lab=rq_p}
C {devices/iopin.sym} 0 140 0 1 {name=p6 lab=rq_n}
C {devices/ipin.sym} 1840 -400 0 0 {name=p7 lab=gain_code4}
C {devices/ipin.sym} 1520 -400 0 0 {name=p8 lab=gain_code3}
C {devices/ipin.sym} 1200 -400 0 0 {name=p9 lab=gain_code2}
C {devices/ipin.sym} 880 -400 0 0 {name=p10 lab=gain_code1}
C {devices/ipin.sym} 560 -400 0 0 {name=p11 lab=gain_code0}
C {devices/opin.sym} 2160 -260 0 0 {name=p12 lab=sum_p}
C {devices/opin.sym} 2160 -140 0 0 {name=p13 lab=sum_n}
C {sg13g2_pr/rppd.sym} 160 -320 3 1 {name=Ri_p w=1e-06 l=3.068e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 160 -80 3 1 {name=Ri_n w=1e-06 l=3.068e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 -430 0 0 {name=Rq_p w=1e-06 l=8.3e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 30 2 0 {name=Rq_n w=1e-06 l=8.3e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 640 -490 0 0 {name=R0p w=5e-07 l=7.057e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -400 2 1 {name=M0p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 960 -490 0 0 {name=R1p w=5e-07 l=3.359e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 -400 2 1 {name=M1p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1280 -490 0 0 {name=R2p w=5e-07 l=1.674e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -400 2 1 {name=M2p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1600 -490 0 0 {name=R3p w=5e-07 l=8.317e-06 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 -400 2 1 {name=M3p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1920 -490 0 0 {name=R4p w=5e-07 l=4.104e-06 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -400 2 1 {name=M4p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 640 90 2 0 {name=R0n w=5e-07 l=7.057e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 0 0 0 {name=M0n l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 960 90 2 0 {name=R1n w=5e-07 l=3.359e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 940 0 0 0 {name=M1n l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1280 90 2 0 {name=R2n w=5e-07 l=1.674e-05 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 0 0 0 {name=M2n l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1600 90 2 0 {name=R3n w=5e-07 l=8.317e-06 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1580 0 0 0 {name=M3n l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1920 90 2 0 {name=R4n w=5e-07 l=4.104e-06 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=M4n l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_wire.sym} 640 -445 0 0 {name=n1 lab=unit0_p hide_texts=true}
C {devices/lab_pin.sym} 670 -400 0 1 {name=l2 lab=vdd}
C {devices/lab_wire.sym} 960 -445 0 0 {name=n3 lab=unit1_p hide_texts=true}
C {devices/lab_pin.sym} 990 -400 0 1 {name=l4 lab=vdd}
C {devices/lab_wire.sym} 1280 -445 0 0 {name=n5 lab=unit2_p hide_texts=true}
C {devices/lab_pin.sym} 1310 -400 0 1 {name=l6 lab=vdd}
C {devices/lab_wire.sym} 1600 -445 0 0 {name=n7 lab=unit3_p hide_texts=true}
C {devices/lab_pin.sym} 1630 -400 0 1 {name=l8 lab=vdd}
C {devices/lab_wire.sym} 1920 -445 0 0 {name=n9 lab=unit4_p hide_texts=true}
C {devices/lab_pin.sym} 1950 -400 0 1 {name=l10 lab=vdd}
C {devices/lab_wire.sym} 640 45 0 0 {name=n11 lab=unit0_n hide_texts=true}
C {devices/lab_pin.sym} 670 0 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 560 0 0 0 {name=l13 lab=gain_code0}
C {devices/lab_wire.sym} 960 45 0 0 {name=n14 lab=unit1_n hide_texts=true}
C {devices/lab_pin.sym} 990 0 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l16 lab=gain_code1}
C {devices/lab_wire.sym} 1280 45 0 0 {name=n17 lab=unit2_n hide_texts=true}
C {devices/lab_pin.sym} 1310 0 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l19 lab=gain_code2}
C {devices/lab_wire.sym} 1600 45 0 0 {name=n20 lab=unit3_n hide_texts=true}
C {devices/lab_pin.sym} 1630 0 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=gain_code3}
C {devices/lab_wire.sym} 1920 45 0 0 {name=n23 lab=unit4_n hide_texts=true}
C {devices/lab_pin.sym} 1950 0 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l25 lab=gain_code4}
C {devices/ammeter.sym} 230 -290 0 0 {name=Vi_p savecurrent=false}
C {devices/ammeter.sym} 2040 -290 0 0 {name=Vq_p savecurrent=false}
C {devices/ammeter.sym} 230 -110 2 0 {name=Vi_n savecurrent=false}
C {devices/ammeter.sym} 2040 -110 2 0 {name=Vq_n savecurrent=false}
T {Arm current probes at the summing end. The I/Q imbalance is read from them, because the
Q path's body capacitance takes several degrees of current at the arm end.} 400 -235 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2000 -320 0 0 {name=n26 lab=sum_q_p hide_texts=true}
C {devices/lab_wire.sym} 2000 -80 0 0 {name=n27 lab=sum_q_n hide_texts=true}
C {devices/lab_wire.sym} 230 -320 0 0 {name=n28 lab=sum_i_p hide_texts=true}
C {devices/lab_wire.sym} 230 -80 0 0 {name=n29 lab=sum_i_n hide_texts=true}
