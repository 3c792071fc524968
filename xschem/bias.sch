v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=gnd}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=vb_gm}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=vb_bleed}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=vb_lo}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=vb_buf}
T {reference: 0.1 mA, 25 uA per unit} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ref_e}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=gnd}
T {2 kohm: 0.2 V of degeneration} 200 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 0 0 0 {name=R1 w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l5 lab=ref_e}
C {devices/lab_pin.sym} 260 30 0 0 {name=l6 lab=gnd}
T {0.13 mA into M1, same density as Q1} 460 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=5}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l7 lab=vb_bleed}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 lab=iref}
C {devices/lab_pin.sym} 540 30 0 0 {name=l9 lab=mirror_e}
C {devices/lab_pin.sym} 540 0 0 0 {name=l10 lab=gnd}
T {1.54 kohm: 4% over the 5:4 ratio so the bleeders land on 1.125 mA} 720 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=R2 w=1e-6 l=5.688e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l11 lab=mirror_e}
C {devices/lab_pin.sym} 780 30 0 0 {name=l12 lab=gnd}
T {unit: 0.125 mA, one finger} 980 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 0 0 0 {name=M1 l=0.6u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l13 lab=vb_bleed}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l14 lab=vb_bleed}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l16 lab=vdd}
T {gm replica feed: 3 units for 4x in the gm pair, so the bleeders take 3/4} 1240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=M2 l=0.6u w=60u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l17 lab=gm_top}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l18 lab=vb_bleed}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l20 lab=vdd}
T {1.6 kohm: brings the Vds of M2 near the bleeders'} 1500 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 0 0 0 {name=R3 w=1e-6 l=5.92e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l21 lab=gm_top}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l22 lab=vb_gm}
T {gm replica: Nx=1 at 0.375 mA, the gm density} -60 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l23 lab=vb_gm}
C {devices/lab_pin.sym} -20 260 0 0 {name=l24 lab=vb_gm}
C {devices/lab_pin.sym} 20 290 0 0 {name=l25 lab=gm_e}
C {devices/lab_pin.sym} 20 260 0 0 {name=l26 lab=gnd}
T {300 ohm: 4x R1 of the core by width} 200 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 260 0 0 {name=R4 w=1e-6 l=0.886e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 260 230 0 0 {name=l27 lab=gm_e}
C {devices/lab_pin.sym} 260 290 0 0 {name=l28 lab=gnd}
T {buffer replica feed: 2 units} 460 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=M3 l=0.6u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 0 {name=l29 lab=vb_buf}
C {devices/lab_pin.sym} 500 260 0 0 {name=l30 lab=vb_bleed}
C {devices/lab_pin.sym} 540 230 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 540 260 0 0 {name=l32 lab=vdd}
T {buffer tail replica: Nx=1 at 0.25 mA} 720 310 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 260 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {devices/lab_pin.sym} 800 230 0 0 {name=l33 lab=vb_buf}
C {devices/lab_pin.sym} 760 260 0 0 {name=l34 lab=vb_buf}
C {devices/lab_pin.sym} 800 290 0 0 {name=l35 lab=buf_e}
C {devices/lab_pin.sym} 800 260 0 0 {name=l36 lab=gnd}
T {sets 1.0 mA in a Nx=2 tail over 229 ohm} 980 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 260 0 0 {name=R5 w=1e-6 l=3.552e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l37 lab=buf_e}
C {devices/lab_pin.sym} 1040 290 0 0 {name=l38 lab=gnd}
T {replica of the core load drop at 0.125 mA} 1240 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 260 0 0 {name=R6 w=1e-6 l=16.56e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l40 lab=lo_mid}
T {the rest of the drop, quad Vce near 1.1 V at 27 C} 1500 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 260 0 0 {name=R7 w=1e-6 l=9.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l41 lab=lo_mid}
C {devices/lab_pin.sym} 1560 290 0 0 {name=l42 lab=vb_lo}
T {keeps Q5 under 1.6 V at the fast corner} -60 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=R8 w=1e-6 l=15.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l43 lab=vb_lo}
C {devices/lab_pin.sym} 0 550 0 0 {name=l44 lab=lo_c}
T {LO bias sink: 0.125 mA} 200 570 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 520 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=5}
C {devices/lab_pin.sym} 280 490 0 0 {name=l45 lab=lo_c}
C {devices/lab_pin.sym} 240 520 0 0 {name=l46 lab=iref}
C {devices/lab_pin.sym} 280 550 0 0 {name=l47 lab=lo_e}
C {devices/lab_pin.sym} 280 520 0 0 {name=l48 lab=gnd}
T {1.54 kohm: as R2} 460 570 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 520 0 0 {name=R9 w=1e-6 l=5.688e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 520 490 0 0 {name=l49 lab=lo_e}
C {devices/lab_pin.sym} 520 550 0 0 {name=l50 lab=gnd}
T {sg13_hv_pmos as, ad, ps and pd are left at 0, so the kit's subcircuit derives them from w and ng} -400 920 0 0 0.25 0.25 {}
