v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference:
0.1 mA, 25 uA per unit} 20 110 0 0 0.2 0.2 {}
T {2 kohm: 0.2 V
of degeneration} 20 190 0 0 0.2 0.2 {}
T {0.13 mA into M1,
same density as Q1} 540 110 0 0 0.2 0.2 {}
T {1.54 kohm: 4% over the
5:4 ratio so the bleeders
land on 1.125 mA} 510 180 0 0 0.2 0.2 {}
T {unit: 0.125 mA,
one finger} 230 -330 0 0 0.2 0.2 {}
T {gm replica feed: 3 units
for 4x in the gm pair,
so the bleeders take 3/4} 750 -370 0 0 0.2 0.2 {}
T {1.6 kohm: brings the Vds
of M2 near the bleeders'} 750 -200 0 0 0.2 0.2 {}
T {gm replica: Nx=1 at 0.375 mA,
the gm density} 760 110 0 0 0.2 0.2 {}
T {260 ohm: 4x R1 of
the core by width} 760 180 0 0 0.2 0.2 {}
T {buffer replica
feed: 2 units} 1110 -330 0 0 0.2 0.2 {}
T {buffer tail replica:
Nx=1 at 0.25 mA} 1120 110 0 0 0.2 0.2 {}
T {sets 1.0 mA in a Nx=2
tail over 229 ohm} 1120 180 0 0 0.2 0.2 {}
T {replica of the core
load drop at 0.125 mA} 1430 -350 0 0 0.2 0.2 {}
T {the rest of the drop,
quad Vce near 1.1 V at 27 C} 1430 -250 0 0 0.2 0.2 {}
T {keeps Q5 under 1.6 V
at the fast corner} 1430 -80 0 0 0.2 0.2 {}
T {LO bias sink: 0.125 mA} 1440 110 0 0 0.2 0.2 {}
T {1.54 kohm: as R2} 1440 180 0 0 0.2 0.2 {}
T {sg13_hv_pmos as, ad, ps and pd are left at 0, so the kit's subcircuit derives them from w and ng} 40 340 0 0 0.25 0.25 {}
N 40 -420 1360 -420 {lab=vdd}
N 40 280 1360 280 {lab=gnd}
N 180 220 180 280 {lab=gnd}
N 460 220 460 280 {lab=gnd}
N 680 220 680 280 {lab=gnd}
N 1040 220 1040 280 {lab=gnd}
N 1360 220 1360 280 {lab=gnd}
N 80 -20 180 -20 {lab=iref}
N 180 -20 180 70 {lab=iref}
N 220 100 220 40 {lab=iref}
N 220 40 180 40 {lab=iref}
N 220 100 420 100 {lab=iref}
N 180 130 180 160 {lab=ref_e}
N 180 100 140 100 {lab=gnd}
N 460 -290 460 70 {lab=vb_bleed}
N 500 -320 500 -260 {lab=vb_bleed}
N 500 -260 460 -260 {lab=vb_bleed}
N 500 -320 640 -320 {lab=vb_bleed}
N 460 -120 540 -120 {lab=vb_bleed}
N 460 130 460 160 {lab=mirror_e}
N 460 100 500 100 {lab=gnd}
N 460 -350 460 -420 {lab=vdd}
N 460 -320 450 -320 {lab=vdd}
N 450 -320 450 -370 {lab=vdd}
N 450 -370 460 -370 {lab=vdd}
N 680 -350 680 -420 {lab=vdd}
N 680 -320 690 -320 {lab=vdd}
N 690 -320 690 -370 {lab=vdd}
N 690 -370 680 -370 {lab=vdd}
N 680 -290 680 -210 {lab=gm_top}
N 680 -150 680 70 {lab=vb_gm}
N 640 100 640 40 {lab=vb_gm}
N 640 40 680 40 {lab=vb_gm}
N 680 -40 760 -40 {lab=vb_gm}
N 680 130 680 160 {lab=gm_e}
N 680 100 720 100 {lab=gnd}
N 1040 -350 1040 -420 {lab=vdd}
N 1040 -320 1050 -320 {lab=vdd}
N 1050 -320 1050 -370 {lab=vdd}
N 1050 -370 1040 -370 {lab=vdd}
N 960 -320 1000 -320 {lab=vb_bleed}
N 1040 -290 1040 70 {lab=vb_buf}
N 1000 100 1000 40 {lab=vb_buf}
N 1000 40 1040 40 {lab=vb_buf}
N 1040 -40 1120 -40 {lab=vb_buf}
N 1040 130 1040 160 {lab=buf_e}
N 1040 100 1080 100 {lab=gnd}
N 1360 -420 1360 -360 {lab=vdd}
N 1360 -300 1360 -260 {lab=lo_mid}
N 1360 -200 1360 -90 {lab=vb_lo}
N 1360 -150 1440 -150 {lab=vb_lo}
N 1360 -30 1360 70 {lab=lo_c}
N 1260 100 1320 100 {lab=iref}
N 1360 130 1360 160 {lab=lo_e}
N 1360 100 1400 100 {lab=gnd}
C {devices/iopin.sym} 40 -420 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 40 280 0 1 {name=p2 lab=gnd}
C {devices/ipin.sym} 80 -20 0 0 {name=p3 lab=iref}
C {devices/opin.sym} 760 -40 0 0 {name=p4 lab=vb_gm}
C {devices/opin.sym} 540 -120 0 0 {name=p5 lab=vb_bleed}
C {devices/opin.sym} 1440 -150 0 0 {name=p6 lab=vb_lo}
C {devices/opin.sym} 1120 -40 0 0 {name=p7 lab=vb_buf}
C {sg13g2_pr/npn13G2.sym} 200 100 0 1 {name=Q1 model=npn13G2 spiceprefix=X Nx=4}
C {sg13g2_pr/rppd.sym} 180 190 0 0 {name=R1 w=1e-6 l=7.468e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 440 100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/rppd.sym} 460 190 0 0 {name=R2 w=1e-6 l=5.688e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 -320 0 1 {name=M1 l=0.6u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -320 0 0 {name=M2 l=0.6u w=60u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 680 -180 0 0 {name=R3 w=1e-6 l=5.92e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 660 100 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 680 190 0 0 {name=R4 w=1e-6 l=0.73e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 -320 0 0 {name=M3 l=0.6u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 1020 100 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1040 190 0 0 {name=R5 w=1e-6 l=3.552e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1360 -330 0 0 {name=R6 w=1e-6 l=16.56e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1360 -230 0 0 {name=R7 w=1e-6 l=9.27e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1360 -60 0 0 {name=R8 w=1e-6 l=15.2e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1340 100 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/rppd.sym} 1360 190 0 0 {name=R9 w=1e-6 l=5.688e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_wire.sym} 180 145 0 0 {name=n1 lab=ref_e hide_texts=true}
C {devices/lab_pin.sym} 140 100 0 0 {name=l2 lab=gnd}
C {devices/lab_wire.sym} 460 145 0 0 {name=n3 lab=mirror_e hide_texts=true}
C {devices/lab_pin.sym} 500 100 0 1 {name=l4 lab=gnd}
C {devices/lab_wire.sym} 680 -270 0 0 {name=n5 lab=gm_top hide_texts=true}
C {devices/lab_wire.sym} 680 145 0 0 {name=n6 lab=gm_e hide_texts=true}
C {devices/lab_pin.sym} 720 100 0 1 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 960 -320 0 0 {name=l8 lab=vb_bleed}
C {devices/lab_wire.sym} 1040 145 0 0 {name=n9 lab=buf_e hide_texts=true}
C {devices/lab_pin.sym} 1080 100 0 1 {name=l10 lab=gnd}
C {devices/lab_wire.sym} 1360 -280 0 0 {name=n11 lab=lo_mid hide_texts=true}
C {devices/lab_wire.sym} 1360 0 0 0 {name=n12 lab=lo_c hide_texts=true}
C {devices/lab_pin.sym} 1260 100 0 0 {name=l13 lab=iref}
C {devices/lab_wire.sym} 1360 145 0 0 {name=n14 lab=lo_e hide_texts=true}
C {devices/lab_pin.sym} 1400 100 0 1 {name=l15 lab=gnd}
