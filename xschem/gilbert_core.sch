v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=rf_p}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=rf_n}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=lo_p}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=lo_n}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=vb_bleed}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=tank_p}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=tank_n}
C {devices/opin.sym} -400 -40 0 0 {name=p10 lab=if_p}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=if_n}
T {gm: four Nx=1 units a side, 1.5 mA in all, drawn as the kit cell} -60 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l100 lab=tank_p}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l101 lab=rf_p}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l102 lab=emit_p}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l103 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 260 -600 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 280 -630 0 0 {name=l104 lab=tank_p}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l105 lab=rf_p}
C {devices/lab_pin.sym} 280 -570 0 0 {name=l106 lab=emit_p}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l107 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 520 -600 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 540 -630 0 0 {name=l108 lab=tank_p}
C {devices/lab_pin.sym} 500 -600 0 0 {name=l109 lab=rf_p}
C {devices/lab_pin.sym} 540 -570 0 0 {name=l110 lab=emit_p}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l111 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 780 -600 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 800 -630 0 0 {name=l112 lab=tank_p}
C {devices/lab_pin.sym} 760 -600 0 0 {name=l113 lab=rf_p}
C {devices/lab_pin.sym} 800 -570 0 0 {name=l114 lab=emit_p}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l115 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1040 -600 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1060 -630 0 0 {name=l116 lab=tank_n}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l117 lab=rf_n}
C {devices/lab_pin.sym} 1060 -570 0 0 {name=l118 lab=emit_n}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l119 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1300 -600 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l120 lab=tank_n}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l121 lab=rf_n}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l122 lab=emit_n}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l123 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1560 -600 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 -630 0 0 {name=l124 lab=tank_n}
C {devices/lab_pin.sym} 1540 -600 0 0 {name=l125 lab=rf_n}
C {devices/lab_pin.sym} 1580 -570 0 0 {name=l126 lab=emit_n}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l127 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1820 -600 0 0 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1840 -630 0 0 {name=l128 lab=tank_n}
C {devices/lab_pin.sym} 1800 -600 0 0 {name=l129 lab=rf_n}
C {devices/lab_pin.sym} 1840 -570 0 0 {name=l130 lab=emit_n}
C {devices/lab_pin.sym} 1840 -600 0 0 {name=l131 lab=gnd}
T {75 ohm: gm_eff near 10 mS with re and 1/gm} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=R1 w=4e-6 l=0.886e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=emit_p}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 lab=gnd}
T {75 ohm: matches R1} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R2 w=4e-6 l=0.886e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l11 lab=emit_n}
C {devices/lab_pin.sym} 780 30 0 0 {name=l12 lab=gnd}
T {quad: Nx=1 keeps the tank node small} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l13 lab=if_n}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 lab=lo_p}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l15 lab=tank_p}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l16 lab=gnd}
T {quad: Nx=1} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l17 lab=if_p}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 lab=lo_n}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l19 lab=tank_p}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l20 lab=gnd}
T {quad: Nx=1} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1560 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 1580 -30 0 0 {name=l21 lab=if_p}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l22 lab=lo_p}
C {devices/lab_pin.sym} 1580 30 0 0 {name=l23 lab=tank_n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l24 lab=gnd}
T {quad: Nx=1} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l25 lab=if_n}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 lab=lo_n}
C {devices/lab_pin.sym} 20 290 0 0 {name=l27 lab=tank_n}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=gnd}
T {bleeder: 9 units of the bias mirror, 1.125 mA} 200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 260 0 0 {name=M1 l=0.6u w=180u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 0 {name=l29 lab=bleed_p}
C {devices/lab_pin.sym} 240 260 0 0 {name=l30 lab=vb_bleed}
C {devices/lab_pin.sym} 280 230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 280 260 0 0 {name=l32 lab=vdd}
T {bleeder: matches M1} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=M2 l=0.6u w=180u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 0 {name=l33 lab=bleed_n}
C {devices/lab_pin.sym} 500 260 0 0 {name=l34 lab=vb_bleed}
C {devices/lab_pin.sym} 540 230 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 540 260 0 0 {name=l36 lab=vdd}
T {1 kohm: hides the bleeder drain from the tank, leaves 0.5 V on M1} 720 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 260 0 0 {name=R3 w=2e-6 l=7.445e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 230 0 0 {name=l37 lab=bleed_p}
C {devices/lab_pin.sym} 780 290 0 0 {name=l38 lab=tank_p}
T {1 kohm: matches R3} 980 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=R4 w=2e-6 l=7.445e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l39 lab=bleed_n}
C {devices/lab_pin.sym} 1040 290 0 0 {name=l40 lab=tank_n}
T {load: 1.45 kohm drops 0.54 V at 0.375 mA} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 260 0 0 {name=R5 w=2e-6 l=10.917e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l42 lab=if_p}
T {load: matches R5} 1500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 260 0 0 {name=R6 w=2e-6 l=10.917e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1560 290 0 0 {name=l44 lab=if_n}
T {IF filter: 100 fF, pole near 1.1 GHz} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 520 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 0 550 0 0 {name=l46 lab=if_p}
T {IF filter: matches C1} 200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 520 0 0 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 490 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 260 550 0 0 {name=l48 lab=if_n}
T {sg13_hv_pmos as, ad, ps and pd are left at 0, so the kit's subcircuit derives them from w and ng} -400 920 0 0 0.25 0.25 {}
