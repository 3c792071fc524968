v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RC arm (I): 2 kohm in series with the core's 1.45 kohm load.
The shunt cap lags the I arm about 3 degrees past the network's own quadrature,
half of the mixer's systematic imbalance at tt (LO error and cores).} 100 -1040 0 0 0.2 0.2 {}
T {Common-mode tap of the I arm biases the CR arm.
40 kohm loads the arm by under 0.5 dB.} 800 -780 0 0 0.2 0.2 {}
T {CR arm (Q): fixed series cap plus the phase array,
8 kohm shunt to the common mode of the I arm.
The fixed cap leads the Q arm by the other half.} 2200 -270 0 0 0.2 0.2 {}
T {Phase array: binary cap units, each with a PMOS switch sized for under 5% of the unit's reactance at 100 MHz.
A bit at vdd takes its unit out, so a higher code leads the Q arm.} 100 200 0 0 0.2 0.2 {}
T {MOS junction areas come from the kit's subcircuit, which computes as, ad, ps and pd from w and ng} 100 260 0 0 0.2 0.2 {}
N 0 -900 170 -900 {lab=i_p}
N 230 -900 900 -900 {lab=ri_p}
N 0 -700 170 -700 {lab=i_n}
N 230 -700 900 -700 {lab=ri_n}
N 420 -900 420 -830 {lab=ri_p}
N 420 -770 420 -700 {lab=ri_n}
N 620 -900 620 -880 {lab=ri_p}
N 620 -700 620 -720 {lab=ri_n}
N 620 -820 620 -800 {lab=vcm}
N 620 -800 620 -780 {lab=vcm}
N 620 -800 700 -800 {lab=vcm}
N 0 -540 1800 -540 {lab=q_p}
N 0 140 1800 140 {lab=q_n}
N 200 -320 2320 -320 {lab=rq_p}
N 200 -80 2320 -80 {lab=rq_n}
N 200 -540 200 -460 {lab=q_p}
N 200 -400 200 -320 {lab=rq_p}
N 200 140 200 60 {lab=q_n}
N 200 0 200 -80 {lab=rq_n}
N 2120 -320 2120 -290 {lab=rq_p}
N 2120 -80 2120 -110 {lab=rq_n}
N 2120 -230 2120 -200 {lab=vcm}
N 2120 -200 2120 -170 {lab=vcm}
N 2120 -200 2180 -200 {lab=vcm}
N 520 -540 520 -520 {lab=q_p}
N 520 -460 520 -430 {lab=unit0_p}
N 520 -370 520 -320 {lab=rq_p}
N 520 -400 550 -400 {lab=vdd}
N 440 -400 480 -400 {lab=phase_code0}
N 840 -540 840 -520 {lab=q_p}
N 840 -460 840 -430 {lab=unit1_p}
N 840 -370 840 -320 {lab=rq_p}
N 840 -400 870 -400 {lab=vdd}
N 760 -400 800 -400 {lab=phase_code1}
N 1160 -540 1160 -520 {lab=q_p}
N 1160 -460 1160 -430 {lab=unit2_p}
N 1160 -370 1160 -320 {lab=rq_p}
N 1160 -400 1190 -400 {lab=vdd}
N 1080 -400 1120 -400 {lab=phase_code2}
N 1480 -540 1480 -520 {lab=q_p}
N 1480 -460 1480 -430 {lab=unit3_p}
N 1480 -370 1480 -320 {lab=rq_p}
N 1480 -400 1510 -400 {lab=vdd}
N 1400 -400 1440 -400 {lab=phase_code3}
N 1800 -540 1800 -520 {lab=q_p}
N 1800 -460 1800 -430 {lab=unit4_p}
N 1800 -370 1800 -320 {lab=rq_p}
N 1800 -400 1830 -400 {lab=vdd}
N 1720 -400 1760 -400 {lab=phase_code4}
N 520 140 520 120 {lab=q_n}
N 520 60 520 30 {lab=unit0_n}
N 520 -30 520 -80 {lab=rq_n}
N 520 0 550 0 {lab=vdd}
N 440 0 480 0 {lab=phase_code0}
N 840 140 840 120 {lab=q_n}
N 840 60 840 30 {lab=unit1_n}
N 840 -30 840 -80 {lab=rq_n}
N 840 0 870 0 {lab=vdd}
N 760 0 800 0 {lab=phase_code1}
N 1160 140 1160 120 {lab=q_n}
N 1160 60 1160 30 {lab=unit2_n}
N 1160 -30 1160 -80 {lab=rq_n}
N 1160 0 1190 0 {lab=vdd}
N 1080 0 1120 0 {lab=phase_code2}
N 1480 140 1480 120 {lab=q_n}
N 1480 60 1480 30 {lab=unit3_n}
N 1480 -30 1480 -80 {lab=rq_n}
N 1480 0 1510 0 {lab=vdd}
N 1400 0 1440 0 {lab=phase_code3}
N 1800 140 1800 120 {lab=q_n}
N 1800 60 1800 30 {lab=unit4_n}
N 1800 -30 1800 -80 {lab=rq_n}
N 1800 0 1830 0 {lab=vdd}
N 1720 0 1760 0 {lab=phase_code4}
C {devices/iopin.sym} -40 -1060 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 -1020 0 1 {name=p2 lab=gnd}
C {devices/iopin.sym} 0 -900 0 1 {name=p3 lab=i_p}
C {devices/iopin.sym} 0 -700 0 1 {name=p4 lab=i_n}
C {devices/iopin.sym} 0 -540 0 1 {name=p5 lab=q_p}
C {devices/iopin.sym} 0 140 0 1 {name=p6 lab=q_n}
C {devices/ipin.sym} 1720 -400 0 0 {name=p7 lab=phase_code4}
C {devices/ipin.sym} 1400 -400 0 0 {name=p8 lab=phase_code3}
C {devices/ipin.sym} 1080 -400 0 0 {name=p9 lab=phase_code2}
C {devices/ipin.sym} 760 -400 0 0 {name=p10 lab=phase_code1}
C {devices/ipin.sym} 440 -400 0 0 {name=p11 lab=phase_code0}
C {devices/opin.sym} 900 -900 0 0 {name=p12 lab=ri_p}
C {devices/opin.sym} 900 -700 0 0 {name=p13 lab=ri_n}
C {devices/opin.sym} 2320 -320 0 0 {name=p14 lab=rq_p}
C {devices/opin.sym} 2320 -80 0 0 {name=p15 lab=rq_n}
C {sg13g2_pr/rppd.sym} 200 -900 3 1 {name=Ra_p w=1e-06 l=7.468e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 200 -700 3 1 {name=Ra_n w=1e-06 l=7.468e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 420 -800 0 0 {name=Ca model=cap_cmim w=1.82e-05 l=1.82e-05 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 620 -850 0 0 {name=Rcm_p w=5e-07 l=7.757e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 620 -750 2 0 {name=Rcm_n w=5e-07 l=7.757e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 200 -430 0 0 {name=Cb_p model=cap_cmim w=9.9e-06 l=9.9e-06 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 30 2 0 {name=Cb_n model=cap_cmim w=9.9e-06 l=9.9e-06 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2120 -260 0 0 {name=Rb_p w=1e-06 l=3.068e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2120 -140 2 0 {name=Rb_n w=1e-06 l=3.068e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 520 -490 0 0 {name=C0p model=cap_cmim w=1.88e-06 l=1.88e-06 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 2 1 {name=M0p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 -490 0 0 {name=C1p model=cap_cmim w=2.658e-06 l=2.658e-06 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -400 2 1 {name=M1p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 -490 0 0 {name=C2p model=cap_cmim w=3.759e-06 l=3.759e-06 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -400 2 1 {name=M2p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1480 -490 0 0 {name=C3p model=cap_cmim w=5.317e-06 l=5.317e-06 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 -400 2 1 {name=M3p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 -490 0 0 {name=C4p model=cap_cmim w=7.519e-06 l=7.519e-06 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -400 2 1 {name=M4p l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 90 2 0 {name=C0n model=cap_cmim w=1.88e-06 l=1.88e-06 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=M0n l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 840 90 2 0 {name=C1n model=cap_cmim w=2.658e-06 l=2.658e-06 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 0 0 0 {name=M1n l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1160 90 2 0 {name=C2n model=cap_cmim w=3.759e-06 l=3.759e-06 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 0 0 0 {name=M2n l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1480 90 2 0 {name=C3n model=cap_cmim w=5.317e-06 l=5.317e-06 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1460 0 0 0 {name=M3n l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1800 90 2 0 {name=C4n model=cap_cmim w=7.519e-06 l=7.519e-06 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 0 0 0 {name=M4n l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 700 -800 0 1 {name=l1 lab=vcm}
C {devices/lab_pin.sym} 2180 -200 0 1 {name=l2 lab=vcm}
C {devices/lab_wire.sym} 520 -445 0 0 {name=n3 lab=unit0_p hide_texts=true}
C {devices/lab_pin.sym} 550 -400 0 1 {name=l4 lab=vdd}
C {devices/lab_wire.sym} 840 -445 0 0 {name=n5 lab=unit1_p hide_texts=true}
C {devices/lab_pin.sym} 870 -400 0 1 {name=l6 lab=vdd}
C {devices/lab_wire.sym} 1160 -445 0 0 {name=n7 lab=unit2_p hide_texts=true}
C {devices/lab_pin.sym} 1190 -400 0 1 {name=l8 lab=vdd}
C {devices/lab_wire.sym} 1480 -445 0 0 {name=n9 lab=unit3_p hide_texts=true}
C {devices/lab_pin.sym} 1510 -400 0 1 {name=l10 lab=vdd}
C {devices/lab_wire.sym} 1800 -445 0 0 {name=n11 lab=unit4_p hide_texts=true}
C {devices/lab_pin.sym} 1830 -400 0 1 {name=l12 lab=vdd}
C {devices/lab_wire.sym} 520 45 0 0 {name=n13 lab=unit0_n hide_texts=true}
C {devices/lab_pin.sym} 550 0 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l15 lab=phase_code0}
C {devices/lab_wire.sym} 840 45 0 0 {name=n16 lab=unit1_n hide_texts=true}
C {devices/lab_pin.sym} 870 0 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 760 0 0 0 {name=l18 lab=phase_code1}
C {devices/lab_wire.sym} 1160 45 0 0 {name=n19 lab=unit2_n hide_texts=true}
C {devices/lab_pin.sym} 1190 0 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l21 lab=phase_code2}
C {devices/lab_wire.sym} 1480 45 0 0 {name=n22 lab=unit3_n hide_texts=true}
C {devices/lab_pin.sym} 1510 0 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l24 lab=phase_code3}
C {devices/lab_wire.sym} 1800 45 0 0 {name=n25 lab=unit4_n hide_texts=true}
C {devices/lab_pin.sym} 1830 0 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l27 lab=phase_code4}
