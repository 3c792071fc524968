v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -40 -600 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 -560 0 1 {name=p2 lab=gnd}
C {devices/ipin.sym} -40 -200 0 0 {name=p3 lab=rssi}
C {devices/ipin.sym} 500 60 0 0 {name=p4 lab=det_enable}
C {devices/ipin.sym} 1420 60 0 0 {name=p5 lab=det_clk}
C {devices/ipin.sym} 1040 60 0 0 {name=p6 lab=det_hold}
C {devices/opin.sym} 2960 -375 0 0 {name=p7 lab=det_lower}
C {sg13g2_pr/cap_cmim.sym} 100 -170 0 0 {name=Cx model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 60 0 0 {name=Cy model=cap_cmim w=11e-6 l=11e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 -140 0 1 {name=l1 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -80 0 0 {name=Msx l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 325 -80 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -80 0 0 {name=Mdx l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 225 -80 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 90 0 1 {name=l4 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 150 0 0 {name=Msy l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 325 150 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 150 0 0 {name=Mdy l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 225 150 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -420 0 0 {name=M1c l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 685 -420 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -420 0 1 {name=M1e l=0.6u w=4.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 495 -420 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 -300 0 0 {name=M1a l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 685 -300 0 1 {name=l9 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -420 0 1 {name=M1d l=0.6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 835 -420 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 980 -420 0 0 {name=M1f l=0.6u w=4.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1025 -420 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 -300 0 1 {name=M1b l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 835 -300 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -200 0 0 {name=M1t l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 785 -200 0 1 {name=l13 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 700 -360 0 1 {name=l14 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l15 sig_type=std_logic lab=d2}
C {sg13g2_pr/rppd.sym} 1200 -470 0 0 {name=R2a w=1e-6 l=154e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -380 0 0 {name=M2c l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1225 -380 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -300 0 0 {name=M2a l=1u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1225 -300 0 1 {name=l17 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 1400 -470 0 0 {name=R2b w=1e-6 l=154e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -380 0 1 {name=M2d l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1375 -380 0 0 {name=l18 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 -300 0 1 {name=M2b l=1u w=14u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1375 -300 0 0 {name=l19 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -200 0 0 {name=M2t l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1325 -200 0 1 {name=l20 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1240 -425 0 1 {name=l21 sig_type=std_logic lab=o1}
C {sg13g2_pr/cap_cmim.sym} 1240 -395 0 0 {name=Co1 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -425 0 0 {name=l22 sig_type=std_logic lab=o2}
C {sg13g2_pr/cap_cmim.sym} 1360 -395 0 0 {name=Co2 model=cap_cmim w=4.8e-6 l=4.8e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -470 0 0 {name=Mle l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1745 -470 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -380 0 0 {name=Mlc l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1745 -380 0 1 {name=l24 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -290 0 0 {name=Mla l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1745 -290 0 1 {name=l25 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -470 0 1 {name=Mlf l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1855 -470 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -380 0 1 {name=Mld l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1855 -380 0 0 {name=l27 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -290 0 1 {name=Mlb l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1855 -290 0 0 {name=l28 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 -180 0 0 {name=Mlt l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1825 -180 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -470 0 1 {name=Mr1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1555 -470 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -350 0 1 {name=Mr3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1555 -350 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -470 0 0 {name=Mr2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2045 -470 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -350 0 0 {name=Mr4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2045 -350 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -440 0 0 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2020 -440 0 1 {name=l35 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -470 0 0 {name=Mb2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2245 -470 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -380 0 0 {name=Mb1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2245 -380 0 1 {name=l37 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2180 -470 0 0 {name=l38 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -250 0 0 {name=Mb4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2245 -250 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -160 0 0 {name=Mb3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2245 -160 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2260 -425 0 1 {name=l42 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2260 -205 0 1 {name=l43 sig_type=std_logic lab=reset}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -470 0 0 {name=Ms3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2425 -470 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2380 -380 0 0 {name=Ms4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2425 -380 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -290 0 0 {name=Ms1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2425 -290 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 -290 0 0 {name=Ms2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2525 -290 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2500 -320 0 1 {name=l48 sig_type=std_logic lab=sr_q}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -470 0 0 {name=Ms7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2665 -470 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2620 -380 0 0 {name=Ms8 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2665 -380 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 -290 0 0 {name=Ms5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2665 -290 0 1 {name=l51 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2720 -290 0 0 {name=Ms6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2765 -290 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2740 -320 0 1 {name=l53 sig_type=std_logic lab=sr_qb}
C {sg13g2_pr/sg13_hv_pmos.sym} 2860 -420 0 0 {name=Mo2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2905 -420 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 -330 0 0 {name=Mo1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2905 -330 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2840 -420 0 0 {name=l56 sig_type=std_logic lab=sr_qb}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 60 0 0 {name=Me2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 645 60 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=Me1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 645 150 0 1 {name=l58 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 660 105 0 1 {name=l59 sig_type=std_logic lab=en_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 60 0 0 {name=Mpen l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 825 60 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 800 140 0 0 {name=Rb w=0.5e-6 l=50.7e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 260 0 0 {name=Mb l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 825 260 0 1 {name=l61 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 260 0 0 {name=Moff l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 945 260 0 1 {name=l62 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 980 200 0 1 {name=l63 sig_type=std_logic lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 60 0 0 {name=Mh2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1165 60 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 150 0 0 {name=Mh1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1165 150 0 1 {name=l65 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 60 0 0 {name=Mh4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1285 60 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 150 0 0 {name=Mh3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1285 150 0 1 {name=l67 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l68 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 1320 105 0 1 {name=l69 sig_type=std_logic lab=hold}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 60 0 0 {name=Mg3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1545 60 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 60 0 0 {name=Mg4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1645 60 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=Mg1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1545 150 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 240 0 0 {name=Mg2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1545 240 0 1 {name=l73 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1720 60 0 0 {name=Mg6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1765 60 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1720 150 0 0 {name=Mg5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1765 150 0 1 {name=l75 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1800 105 0 1 {name=l76 sig_type=std_logic lab=clk_en}
T {Cx, Cy 180 fF cap_cmim: kT/C of 0.16 mV a side. A larger Cx
settles slower from 20 kohm when det_hold is high.} -40 -330 0 0 0.2 0.2 {}
T {offset-storage switches: hv PMOS 2u/0.45u
(x and y sit near 1.6 V), each with a half-size
dummy that takes back its channel charge} -40 230 0 0 0.2 0.2 {}
T {M1a, M1b 10u/1u: 25 uA each, gm about 0.27 mS.
Their offset is stored on Cx, Cy while det_hold is high.} 520 -140 0 0 0.2 0.2 {}
T {loads 6u/0.6u diodes with 4.8u/0.6u cross-coupled: gain about 15.
Short loads keep d1 light, for a 6 ns response when held.
Their common-mode conductance (0.15 mS) settles x within
a few ns when det_hold rises.} 460 -580 0 0 0.2 0.2 {}
T {M1t 10u/2u: 50 uA, five times the bias diode} 700 -110 0 0 0.2 0.2 {}
T {M2a, M2b 14u/1u: 2.6 mV of offset, over the first stage's gain.
R2a, R2b 40 kohm rppd, 1u x 154u for 0.1% matching:
0.4 V drop, gain about 3. M2t 4u/2u: 20 uA.
Co1, Co2 35 fF limit the noise bandwidth. Cascodes with
their gate at vdd keep the latch's kickback off d1, d2
and so off Cx, Cy.} 1120 -720 0 0 0.2 0.2 {}
T {StrongARM latch, 6u/1u inputs (4 mV of offset) divided
by the preamplifier's gain of about 45} 1560 -600 0 0 0.2 0.2 {}
T {inverters give both latch outputs the same load
whatever the SR state, to avoid hysteresis} 2150 -90 0 0 0.2 0.2 {}
T {Rb 150 kohm rhigh: 10 uA; the load drops track it} 620 330 0 0 0.2 0.2 {}
T {Mpen and Moff cut the bias when det_enable is low} 620 370 0 0 0.2 0.2 {}
T {det_clk gated by det_enable: a disabled latch rests in reset} 1420 330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -40 -600 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 -450 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -450 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -450 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 -500 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1160 -380 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 -500 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 -380 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1880 -500 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -500 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 -380 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -380 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -500 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2400 -500 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2640 -500 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2880 -450 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 30 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 30 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -560 0 1 {name=l104 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 100 30 0 1 {name=l105 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 760 -170 0 1 {name=l106 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1300 -170 0 1 {name=l107 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1240 -365 0 1 {name=l108 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1360 -365 0 1 {name=l109 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1800 -150 0 1 {name=l110 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2220 -350 0 1 {name=l111 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l112 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2400 -260 0 1 {name=l113 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2500 -260 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2640 -260 0 1 {name=l115 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2740 -260 0 1 {name=l116 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 2880 -300 0 1 {name=l117 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 620 180 0 1 {name=l118 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 800 290 0 1 {name=l119 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 920 290 0 1 {name=l120 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1140 180 0 1 {name=l121 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1260 180 0 1 {name=l122 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l123 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1740 180 0 1 {name=l124 sig_type=std_logic lab=gnd}
C {devices/lab_pin.sym} 1580 60 0 1 {name=l125 sig_type=std_logic lab=det_enable}
C {devices/lab_pin.sym} 1480 240 0 1 {name=l126 sig_type=std_logic lab=det_enable}
C {devices/lab_pin.sym} 620 -300 0 1 {name=l127 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 900 -300 0 1 {name=l128 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l129 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 960 -420 0 1 {name=l130 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1160 -300 0 1 {name=l131 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 260 -80 0 1 {name=l132 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 260 150 0 1 {name=l133 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 160 -80 0 1 {name=l134 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 160 150 0 1 {name=l135 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 300 180 0 1 {name=l136 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 560 -420 0 1 {name=l137 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1440 -300 0 1 {name=l138 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l139 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1260 -200 0 1 {name=l140 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1920 -290 0 1 {name=l141 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 1680 -290 0 1 {name=l142 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l143 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1920 -380 0 1 {name=l144 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1680 -470 0 1 {name=l145 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1680 -380 0 1 {name=l146 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1760 -180 0 1 {name=l147 sig_type=std_logic lab=clk_en}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l148 sig_type=std_logic lab=clk_en}
C {devices/lab_pin.sym} 1620 -350 0 1 {name=l149 sig_type=std_logic lab=clk_en}
C {devices/lab_pin.sym} 1980 -470 0 1 {name=l150 sig_type=std_logic lab=clk_en}
C {devices/lab_pin.sym} 1980 -350 0 1 {name=l151 sig_type=std_logic lab=clk_en}
C {devices/lab_pin.sym} 2600 -470 0 1 {name=l152 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2600 -290 0 1 {name=l153 sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 2360 -470 0 1 {name=l154 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2360 -290 0 1 {name=l155 sig_type=std_logic lab=reset}
C {devices/lab_pin.sym} 2600 -380 0 1 {name=l156 sig_type=std_logic lab=sr_q}
C {devices/lab_pin.sym} 2700 -290 0 1 {name=l157 sig_type=std_logic lab=sr_q}
C {devices/lab_pin.sym} 2360 -380 0 1 {name=l158 sig_type=std_logic lab=sr_qb}
C {devices/lab_pin.sym} 2460 -290 0 1 {name=l159 sig_type=std_logic lab=sr_qb}
C {devices/lab_pin.sym} 760 60 0 1 {name=l160 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 880 260 0 1 {name=l161 sig_type=std_logic lab=en_b}
N -40 -200 100 -200 {lab=rssi}
N 100 -140 380 -140 {lab=x}
N 300 -80 325 -80 {lab=vdd}
N 300 -140 300 -110 {lab=x}
N 200 -80 225 -80 {lab=vdd}
N 200 -140 200 -110 {lab=x}
N 200 -50 230 -50 {lab=x}
N 230 -50 230 -140 {lab=x}
N 100 90 380 90 {lab=y}
N 300 150 325 150 {lab=vdd}
N 300 90 300 120 {lab=y}
N 200 150 225 150 {lab=vdd}
N 200 90 200 120 {lab=y}
N 200 180 230 180 {lab=y}
N 230 180 230 90 {lab=y}
N 660 -420 685 -420 {lab=vdd}
N 620 -420 620 -390 {lab=d1}
N 620 -390 660 -390 {lab=d1}
N 520 -420 495 -420 {lab=vdd}
N 520 -390 620 -390 {lab=d1}
N 660 -300 685 -300 {lab=gnd}
N 660 -390 660 -330 {lab=d1}
N 860 -420 835 -420 {lab=vdd}
N 900 -420 900 -390 {lab=d2}
N 900 -390 860 -390 {lab=d2}
N 1000 -420 1025 -420 {lab=vdd}
N 900 -390 1000 -390 {lab=d2}
N 860 -300 835 -300 {lab=gnd}
N 860 -390 860 -330 {lab=d2}
N 760 -200 785 -200 {lab=gnd}
N 660 -270 660 -250 {lab=s1}
N 660 -250 860 -250 {lab=s1}
N 860 -250 860 -270 {lab=s1}
N 760 -250 760 -230 {lab=s1}
N 660 -360 700 -360 {lab=d1}
N 860 -360 820 -360 {lab=d2}
N 1200 -380 1225 -380 {lab=gnd}
N 1200 -440 1200 -410 {lab=o1}
N 1200 -300 1225 -300 {lab=gnd}
N 1200 -350 1200 -330 {lab=c1}
N 1400 -380 1375 -380 {lab=gnd}
N 1400 -440 1400 -410 {lab=o2}
N 1400 -300 1375 -300 {lab=gnd}
N 1400 -350 1400 -330 {lab=c2}
N 1300 -200 1325 -200 {lab=gnd}
N 1200 -270 1200 -250 {lab=s2}
N 1200 -250 1400 -250 {lab=s2}
N 1400 -250 1400 -270 {lab=s2}
N 1300 -250 1300 -230 {lab=s2}
N 1200 -425 1240 -425 {lab=o1}
N 1400 -425 1360 -425 {lab=o2}
N 1720 -470 1745 -470 {lab=vdd}
N 1720 -380 1745 -380 {lab=gnd}
N 1720 -440 1720 -410 {lab=outp}
N 1720 -290 1745 -290 {lab=gnd}
N 1720 -350 1720 -320 {lab=p}
N 1880 -470 1855 -470 {lab=vdd}
N 1880 -380 1855 -380 {lab=gnd}
N 1880 -440 1880 -410 {lab=outn}
N 1880 -290 1855 -290 {lab=gnd}
N 1880 -350 1880 -320 {lab=q}
N 1800 -180 1825 -180 {lab=gnd}
N 1720 -260 1720 -240 {lab=t}
N 1720 -240 1880 -240 {lab=t}
N 1880 -240 1880 -260 {lab=t}
N 1800 -240 1800 -210 {lab=t}
N 1580 -470 1555 -470 {lab=vdd}
N 1580 -440 1720 -440 {lab=outp}
N 1580 -350 1555 -350 {lab=vdd}
N 1580 -320 1720 -320 {lab=p}
N 2020 -470 2045 -470 {lab=vdd}
N 2020 -440 1880 -440 {lab=outn}
N 2020 -350 2045 -350 {lab=vdd}
N 2020 -320 1880 -320 {lab=q}
N 2220 -470 2245 -470 {lab=vdd}
N 2220 -380 2245 -380 {lab=gnd}
N 2220 -440 2220 -410 {lab=set}
N 2180 -470 2180 -380 {lab=outp}
N 2220 -250 2245 -250 {lab=vdd}
N 2220 -160 2245 -160 {lab=gnd}
N 2220 -220 2220 -190 {lab=reset}
N 2180 -250 2180 -160 {lab=outn}
N 2220 -425 2260 -425 {lab=set}
N 2220 -205 2260 -205 {lab=reset}
N 2400 -470 2425 -470 {lab=vdd}
N 2400 -380 2425 -380 {lab=vdd}
N 2400 -440 2400 -410 {lab=n1}
N 2400 -290 2425 -290 {lab=gnd}
N 2400 -350 2400 -320 {lab=sr_q}
N 2500 -290 2525 -290 {lab=gnd}
N 2400 -320 2500 -320 {lab=sr_q}
N 2640 -470 2665 -470 {lab=vdd}
N 2640 -380 2665 -380 {lab=vdd}
N 2640 -440 2640 -410 {lab=n2}
N 2640 -290 2665 -290 {lab=gnd}
N 2640 -350 2640 -320 {lab=sr_qb}
N 2740 -290 2765 -290 {lab=gnd}
N 2640 -320 2740 -320 {lab=sr_qb}
N 2880 -420 2905 -420 {lab=vdd}
N 2880 -330 2905 -330 {lab=gnd}
N 2880 -390 2880 -360 {lab=det_lower}
N 2840 -420 2840 -330 {lab=sr_qb}
N 2880 -375 2960 -375 {lab=det_lower}
N 500 60 580 60 {lab=det_enable}
N 620 60 645 60 {lab=vdd}
N 620 150 645 150 {lab=gnd}
N 580 60 580 150 {lab=det_enable}
N 620 90 620 120 {lab=en_b}
N 620 105 660 105 {lab=en_b}
N 800 60 825 60 {lab=vdd}
N 800 90 800 110 {lab=rtop}
N 800 260 825 260 {lab=gnd}
N 800 170 800 230 {lab=nbias}
N 760 260 760 200 {lab=nbias}
N 760 200 800 200 {lab=nbias}
N 920 260 945 260 {lab=gnd}
N 800 200 920 200 {lab=nbias}
N 920 200 920 230 {lab=nbias}
N 920 200 980 200 {lab=nbias}
N 1040 60 1100 60 {lab=det_hold}
N 1140 60 1165 60 {lab=vdd}
N 1140 150 1165 150 {lab=gnd}
N 1100 60 1100 150 {lab=det_hold}
N 1140 90 1140 120 {lab=hold_b}
N 1140 105 1220 105 {lab=hold_b}
N 1260 60 1285 60 {lab=vdd}
N 1260 150 1285 150 {lab=gnd}
N 1220 60 1220 150 {lab=hold_b}
N 1260 90 1260 120 {lab=hold}
N 1260 105 1320 105 {lab=hold}
N 1420 60 1480 60 {lab=det_clk}
N 1520 60 1545 60 {lab=vdd}
N 1620 60 1645 60 {lab=vdd}
N 1520 90 1620 90 {lab=clk_nand}
N 1520 150 1545 150 {lab=gnd}
N 1520 90 1520 120 {lab=clk_nand}
N 1480 60 1480 150 {lab=det_clk}
N 1520 240 1545 240 {lab=gnd}
N 1520 180 1520 210 {lab=g1}
N 1740 60 1765 60 {lab=vdd}
N 1740 150 1765 150 {lab=gnd}
N 1700 60 1700 150 {lab=clk_nand}
N 1620 90 1660 90 {lab=clk_nand}
N 1660 90 1660 105 {lab=clk_nand}
N 1660 105 1700 105 {lab=clk_nand}
N 1740 90 1740 120 {lab=clk_en}
N 1740 105 1800 105 {lab=clk_en}
