v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=gnd}
C {devices/iopin.sym} -400 -220 0 0 {name=p3 lab=i_p}
C {devices/iopin.sym} -400 -180 0 0 {name=p4 lab=i_n}
C {devices/iopin.sym} -400 -140 0 0 {name=p5 lab=q_p}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=q_n}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=phase_code4}
C {devices/ipin.sym} -400 -20 0 0 {name=p8 lab=phase_code3}
C {devices/ipin.sym} -400 20 0 0 {name=p9 lab=phase_code2}
C {devices/ipin.sym} -400 60 0 0 {name=p10 lab=phase_code1}
C {devices/ipin.sym} -400 100 0 0 {name=p11 lab=phase_code0}
C {devices/opin.sym} -400 160 0 0 {name=p12 lab=ri_p}
C {devices/opin.sym} -400 200 0 0 {name=p13 lab=ri_n}
C {devices/opin.sym} -400 240 0 0 {name=p14 lab=rq_p}
C {devices/opin.sym} -400 280 0 0 {name=p15 lab=rq_n}
T {RC arm (I): 2 kohm in series with the core's 1.45 kohm load; the shunt cap sets quadrature at mid-scale} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=Ra_p w=1e-06 l=7.468e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l16 lab=i_p}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l17 lab=ri_p}
C {sg13g2_pr/rppd.sym} 150 -300 0 0 {name=Ra_n w=1e-06 l=7.468e-06 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 150 -330 0 0 {name=l18 lab=i_n}
C {devices/lab_pin.sym} 150 -270 0 0 {name=l19 lab=ri_n}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=Ca model=cap_cmim w=1.71e-05 l=1.71e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l20 lab=ri_p}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l21 lab=ri_n}
T {Common-mode tap of the I arm biases the CR arm; 40 kohm loads the arm by under 0.5 dB} 450 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 -300 0 0 {name=Rcm_p w=5e-07 l=7.757e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 -330 0 0 {name=l22 lab=ri_p}
C {devices/lab_pin.sym} 450 -270 0 0 {name=l23 lab=vcm}
C {sg13g2_pr/rppd.sym} 600 -300 0 0 {name=Rcm_n w=5e-07 l=7.757e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l24 lab=ri_n}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l25 lab=vcm}
T {CR arm (Q): fixed series cap plus the phase array; 8 kohm shunt to the I arm's common mode} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -80 0 0 {name=Cb_p model=cap_cmim w=1.102e-05 l=1.102e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -110 0 0 {name=l26 lab=q_p}
C {devices/lab_pin.sym} 0 -50 0 0 {name=l27 lab=rq_p}
C {sg13g2_pr/cap_cmim.sym} 150 -80 0 0 {name=Cb_n model=cap_cmim w=1.102e-05 l=1.102e-05 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -110 0 0 {name=l28 lab=q_n}
C {devices/lab_pin.sym} 150 -50 0 0 {name=l29 lab=rq_n}
C {sg13g2_pr/rppd.sym} 300 -80 0 0 {name=Rb_p w=1e-06 l=3.068e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l30 lab=rq_p}
C {devices/lab_pin.sym} 300 -50 0 0 {name=l31 lab=vcm}
C {sg13g2_pr/rppd.sym} 450 -80 0 0 {name=Rb_n w=1e-06 l=3.068e-05 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 -110 0 0 {name=l32 lab=rq_n}
C {devices/lab_pin.sym} 450 -50 0 0 {name=l33 lab=vcm}
T {Phase array: binary cap units, each with a PMOS switch sized for under 5% of the unit's reactance at 100 MHz. A bit at vdd takes its unit out, so a higher code leads the Q arm} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 160 0 0 {name=C0p model=cap_cmim w=1.88e-06 l=1.88e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l34 lab=q_p}
C {devices/lab_pin.sym} 0 190 0 0 {name=l35 lab=unit0_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 250 0 0 {name=M0p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 280 0 0 {name=l36 lab=unit0_p}
C {devices/lab_pin.sym} 100 250 0 0 {name=l37 lab=phase_code0}
C {devices/lab_pin.sym} 140 220 0 0 {name=l38 lab=rq_p}
C {devices/lab_pin.sym} 140 250 0 0 {name=l39 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 300 160 0 0 {name=C1p model=cap_cmim w=2.658e-06 l=2.658e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 130 0 0 {name=l40 lab=q_p}
C {devices/lab_pin.sym} 300 190 0 0 {name=l41 lab=unit1_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 250 0 0 {name=M1p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 280 0 0 {name=l42 lab=unit1_p}
C {devices/lab_pin.sym} 400 250 0 0 {name=l43 lab=phase_code1}
C {devices/lab_pin.sym} 440 220 0 0 {name=l44 lab=rq_p}
C {devices/lab_pin.sym} 440 250 0 0 {name=l45 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 160 0 0 {name=C2p model=cap_cmim w=3.759e-06 l=3.759e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 130 0 0 {name=l46 lab=q_p}
C {devices/lab_pin.sym} 600 190 0 0 {name=l47 lab=unit2_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 250 0 0 {name=M2p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 280 0 0 {name=l48 lab=unit2_p}
C {devices/lab_pin.sym} 700 250 0 0 {name=l49 lab=phase_code2}
C {devices/lab_pin.sym} 740 220 0 0 {name=l50 lab=rq_p}
C {devices/lab_pin.sym} 740 250 0 0 {name=l51 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 160 0 0 {name=C3p model=cap_cmim w=5.317e-06 l=5.317e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 130 0 0 {name=l52 lab=q_p}
C {devices/lab_pin.sym} 900 190 0 0 {name=l53 lab=unit3_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 250 0 0 {name=M3p l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 280 0 0 {name=l54 lab=unit3_p}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l55 lab=phase_code3}
C {devices/lab_pin.sym} 1040 220 0 0 {name=l56 lab=rq_p}
C {devices/lab_pin.sym} 1040 250 0 0 {name=l57 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 160 0 0 {name=C4p model=cap_cmim w=7.519e-06 l=7.519e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l58 lab=q_p}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l59 lab=unit4_p}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 250 0 0 {name=M4p l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 280 0 0 {name=l60 lab=unit4_p}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l61 lab=phase_code4}
C {devices/lab_pin.sym} 1340 220 0 0 {name=l62 lab=rq_p}
C {devices/lab_pin.sym} 1340 250 0 0 {name=l63 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 360 0 0 {name=C0n model=cap_cmim w=1.88e-06 l=1.88e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 330 0 0 {name=l64 lab=q_n}
C {devices/lab_pin.sym} 0 390 0 0 {name=l65 lab=unit0_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 450 0 0 {name=M0n l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 140 480 0 0 {name=l66 lab=unit0_n}
C {devices/lab_pin.sym} 100 450 0 0 {name=l67 lab=phase_code0}
C {devices/lab_pin.sym} 140 420 0 0 {name=l68 lab=rq_n}
C {devices/lab_pin.sym} 140 450 0 0 {name=l69 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 300 360 0 0 {name=C1n model=cap_cmim w=2.658e-06 l=2.658e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 330 0 0 {name=l70 lab=q_n}
C {devices/lab_pin.sym} 300 390 0 0 {name=l71 lab=unit1_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 450 0 0 {name=M1n l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 480 0 0 {name=l72 lab=unit1_n}
C {devices/lab_pin.sym} 400 450 0 0 {name=l73 lab=phase_code1}
C {devices/lab_pin.sym} 440 420 0 0 {name=l74 lab=rq_n}
C {devices/lab_pin.sym} 440 450 0 0 {name=l75 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 600 360 0 0 {name=C2n model=cap_cmim w=3.759e-06 l=3.759e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 330 0 0 {name=l76 lab=q_n}
C {devices/lab_pin.sym} 600 390 0 0 {name=l77 lab=unit2_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 450 0 0 {name=M2n l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 480 0 0 {name=l78 lab=unit2_n}
C {devices/lab_pin.sym} 700 450 0 0 {name=l79 lab=phase_code2}
C {devices/lab_pin.sym} 740 420 0 0 {name=l80 lab=rq_n}
C {devices/lab_pin.sym} 740 450 0 0 {name=l81 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 900 360 0 0 {name=C3n model=cap_cmim w=5.317e-06 l=5.317e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 330 0 0 {name=l82 lab=q_n}
C {devices/lab_pin.sym} 900 390 0 0 {name=l83 lab=unit3_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 450 0 0 {name=M3n l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l84 lab=unit3_n}
C {devices/lab_pin.sym} 1000 450 0 0 {name=l85 lab=phase_code3}
C {devices/lab_pin.sym} 1040 420 0 0 {name=l86 lab=rq_n}
C {devices/lab_pin.sym} 1040 450 0 0 {name=l87 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1200 360 0 0 {name=C4n model=cap_cmim w=7.519e-06 l=7.519e-06 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l88 lab=q_n}
C {devices/lab_pin.sym} 1200 390 0 0 {name=l89 lab=unit4_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 450 0 0 {name=M4n l=0.45u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 480 0 0 {name=l90 lab=unit4_n}
C {devices/lab_pin.sym} 1300 450 0 0 {name=l91 lab=phase_code4}
C {devices/lab_pin.sym} 1340 420 0 0 {name=l92 lab=rq_n}
C {devices/lab_pin.sym} 1340 450 0 0 {name=l93 lab=vdd}
T {MOS junction areas come from the kit's subcircuit, which computes as, ad, ps and pd from w and ng} 0 520 0 0 0.2 0.2 {}
