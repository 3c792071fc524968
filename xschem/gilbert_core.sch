v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm: four Nx=1 units a side,
1.5 mA in all, drawn as the kit cell} 260 60 0 0 0.2 0.2 {}
T {65 ohm: gm_eff near 11 mS with re and 1/gm,
buys back the gain of the re-centred IF network} 530 70 0 0 0.2 0.2 {}
T {65 ohm: matches R1} 1110 70 0 0 0.2 0.2 {}
T {quad: Nx=1 keeps
the tank node small} 820 -340 0 0 0.2 0.2 {}
T {bleeder: 9 units of the
bias mirror, 1.125 mA} -120 -540 0 0 0.2 0.2 {}
T {bleeder: matches M1} 1780 -540 0 0 0.2 0.2 {}
T {1 kohm: hides the bleeder drain
from the tank, leaves 0.5 V on M1} -180 -250 0 0 0.2 0.2 {}
T {1 kohm: matches R3} 1760 -250 0 0 0.2 0.2 {}
T {load: 1.45 kohm drops
0.54 V at 0.375 mA} 180 -560 0 0 0.2 0.2 {}
T {load: matches R5} 1460 -550 0 0 0.2 0.2 {}
T {IF filter: 100 fF,
pole near 1.1 GHz} 570 -560 0 0 0.2 0.2 {}
T {IF filter: matches C1} 1120 -550 0 0 0.2 0.2 {}
T {sg13_hv_pmos as, ad, ps and pd are left at 0, so the kit's subcircuit derives them from w and ng} -60 220 0 0 0.25 0.25 {}
N -60 -600 1700 -600 {lab=vdd}
N -60 160 1080 160 {lab=gnd}
N 280 -120 720 -120 {lab=tank_p}
N 280 0 720 0 {lab=emit_p}
N 280 -90 280 -120 {lab=tank_p}
N 280 -30 280 0 {lab=emit_p}
N 280 -60 240 -60 {lab=gnd}
N 400 -90 400 -120 {lab=tank_p}
N 400 -30 400 0 {lab=emit_p}
N 400 -60 440 -60 {lab=gnd}
N 600 -90 600 -120 {lab=tank_p}
N 600 -30 600 0 {lab=emit_p}
N 600 -60 560 -60 {lab=gnd}
N 720 -90 720 -120 {lab=tank_p}
N 720 -30 720 0 {lab=emit_p}
N 720 -60 760 -60 {lab=gnd}
N 720 0 720 30 {lab=emit_p}
N 720 90 720 160 {lab=gnd}
N 320 -60 360 -60 {lab=rf_p}
N 640 -60 680 -60 {lab=rf_p}
N 340 -60 340 40 {lab=rf_p}
N 660 -60 660 40 {lab=rf_p}
N -60 40 660 40 {lab=rf_p}
N 1520 -120 1080 -120 {lab=tank_n}
N 1520 0 1080 0 {lab=emit_n}
N 1520 -90 1520 -120 {lab=tank_n}
N 1520 -30 1520 0 {lab=emit_n}
N 1520 -60 1560 -60 {lab=gnd}
N 1400 -90 1400 -120 {lab=tank_n}
N 1400 -30 1400 0 {lab=emit_n}
N 1400 -60 1360 -60 {lab=gnd}
N 1200 -90 1200 -120 {lab=tank_n}
N 1200 -30 1200 0 {lab=emit_n}
N 1200 -60 1240 -60 {lab=gnd}
N 1080 -90 1080 -120 {lab=tank_n}
N 1080 -30 1080 0 {lab=emit_n}
N 1080 -60 1040 -60 {lab=gnd}
N 1080 0 1080 30 {lab=emit_n}
N 1080 90 1080 160 {lab=gnd}
N 1480 -60 1440 -60 {lab=rf_n}
N 1160 -60 1120 -60 {lab=rf_n}
N 1460 -60 1460 40 {lab=rf_n}
N 1140 -60 1140 40 {lab=rf_n}
N 1860 40 1140 40 {lab=rf_n}
N 400 -250 400 -220 {lab=tank_p}
N 400 -220 600 -220 {lab=tank_p}
N 600 -220 600 -250 {lab=tank_p}
N 500 -220 500 -120 {lab=tank_p}
N 400 -280 440 -280 {lab=gnd}
N 600 -280 560 -280 {lab=gnd}
N 1400 -250 1400 -220 {lab=tank_n}
N 1400 -220 1200 -220 {lab=tank_n}
N 1200 -220 1200 -250 {lab=tank_n}
N 1300 -220 1300 -120 {lab=tank_n}
N 1400 -280 1360 -280 {lab=gnd}
N 1200 -280 1240 -280 {lab=gnd}
N 720 -120 760 -120 {lab=tank_p}
N 1080 -120 1040 -120 {lab=tank_n}
N 280 -280 360 -280 {lab=lo_n}
N 1440 -280 1480 -280 {lab=lo_n}
N 640 -280 1160 -280 {lab=lo_p}
N 840 -180 900 -180 {lab=lo_p}
N 900 -180 900 -280 {lab=lo_p}
N 300 -440 400 -440 {lab=if_p}
N 400 -440 1200 -440 {lab=if_p}
N 1200 -440 1200 -310 {lab=if_p}
N 400 -500 400 -440 {lab=if_p}
N 400 -440 400 -310 {lab=if_p}
N 600 -310 600 -380 {lab=if_n}
N 600 -380 1400 -380 {lab=if_n}
N 1400 -500 1400 -310 {lab=if_n}
N 1400 -380 1500 -380 {lab=if_n}
N 400 -600 400 -560 {lab=vdd}
N 1400 -600 1400 -560 {lab=vdd}
N 500 -600 500 -560 {lab=vdd}
N 1300 -600 1300 -560 {lab=vdd}
N 500 -500 500 -440 {lab=if_p}
N 1300 -500 1300 -380 {lab=if_n}
N 100 -510 100 -600 {lab=vdd}
N 100 -480 110 -480 {lab=vdd}
N 110 -480 110 -530 {lab=vdd}
N 110 -530 100 -530 {lab=vdd}
N 100 -450 100 -230 {lab=bleed_p}
N 100 -170 100 -120 {lab=tank_p}
N 100 -120 280 -120 {lab=tank_p}
N 1700 -510 1700 -600 {lab=vdd}
N 1700 -480 1690 -480 {lab=vdd}
N 1690 -480 1690 -530 {lab=vdd}
N 1690 -530 1700 -530 {lab=vdd}
N 1700 -450 1700 -230 {lab=bleed_n}
N 1700 -170 1700 -120 {lab=tank_n}
N 1700 -120 1520 -120 {lab=tank_n}
N -20 -480 60 -480 {lab=vb_bleed}
N 1740 -480 1800 -480 {lab=vb_bleed}
C {devices/iopin.sym} -60 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -60 160 0 1 {name=p2 lab=gnd}
C {devices/ipin.sym} -60 40 0 0 {name=p3 lab=rf_p}
C {devices/ipin.sym} 1860 40 0 1 {name=p4 lab=rf_n}
C {devices/ipin.sym} 840 -180 0 0 {name=p5 lab=lo_p}
C {devices/ipin.sym} 280 -280 0 0 {name=p6 lab=lo_n}
C {devices/ipin.sym} -20 -480 0 0 {name=p7 lab=vb_bleed}
C {devices/iopin.sym} 760 -120 0 0 {name=p8 lab=tank_p}
C {devices/iopin.sym} 1040 -120 0 1 {name=p9 lab=tank_n}
C {devices/opin.sym} 300 -440 0 1 {name=p10 lab=if_p}
C {devices/opin.sym} 1500 -380 0 0 {name=p11 lab=if_n}
C {sg13g2_pr/npn13G2.sym} 300 -60 0 1 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 380 -60 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 620 -60 0 1 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 700 -60 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1500 -60 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1420 -60 0 1 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1180 -60 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1100 -60 0 1 {name=Q2d model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 720 60 0 0 {name=R1 w=4e-6 l=0.73e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1080 60 0 1 {name=R2 w=4e-6 l=0.73e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 620 -280 0 1 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 380 -280 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1180 -280 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1420 -280 0 1 {name=Q6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -480 0 0 {name=M1 l=0.6u w=180u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 -480 0 1 {name=M2 l=0.6u w=180u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 100 -200 0 1 {name=R3 w=2e-6 l=7.445e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1700 -200 0 0 {name=R4 w=2e-6 l=7.445e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 400 -530 0 1 {name=R5 w=2e-6 l=10.915e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1400 -530 0 0 {name=R6 w=2e-6 l=10.915e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 500 -530 0 0 {name=C1 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1300 -530 0 1 {name=C2 model=cap_cmim w=8.2e-6 l=8.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -60 0 0 {name=l1 lab=gnd}
C {devices/lab_pin.sym} 440 -60 0 1 {name=l2 lab=gnd}
C {devices/lab_pin.sym} 560 -60 0 0 {name=l3 lab=gnd}
C {devices/lab_pin.sym} 760 -60 0 1 {name=l4 lab=gnd}
C {devices/lab_wire.sym} 370 0 0 0 {name=n5 lab=emit_p hide_texts=true}
C {devices/lab_pin.sym} 1560 -60 0 1 {name=l6 lab=gnd}
C {devices/lab_pin.sym} 1360 -60 0 0 {name=l7 lab=gnd}
C {devices/lab_pin.sym} 1240 -60 0 1 {name=l8 lab=gnd}
C {devices/lab_pin.sym} 1040 -60 0 0 {name=l9 lab=gnd}
C {devices/lab_wire.sym} 1430 0 0 0 {name=n10 lab=emit_n hide_texts=true}
C {devices/lab_pin.sym} 440 -280 0 1 {name=l11 lab=gnd}
C {devices/lab_pin.sym} 560 -280 0 0 {name=l12 lab=gnd}
C {devices/lab_pin.sym} 1360 -280 0 0 {name=l13 lab=gnd}
C {devices/lab_pin.sym} 1240 -280 0 1 {name=l14 lab=gnd}
C {devices/lab_pin.sym} 1480 -280 0 1 {name=l15 lab=lo_n}
C {devices/lab_wire.sym} 100 -340 0 0 {name=n16 lab=bleed_p hide_texts=true}
C {devices/lab_wire.sym} 1700 -340 0 0 {name=n17 lab=bleed_n hide_texts=true}
C {devices/lab_pin.sym} 1800 -480 0 1 {name=l18 lab=vb_bleed}
