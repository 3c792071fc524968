v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1000 -800 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1000 0 0 1 {name=p2 lab=gnd}
C {devices/ipin.sym} 400 -450 0 0 {name=p23 lab=in_p}
C {devices/ipin.sym} 800 -450 0 1 {name=p24 lab=in_n}
C {devices/opin.sym} 40 -520 0 0 {name=p18 lab=vbias}
C {devices/ipin.sym} -480 -400 0 0 {name=p7 lab=vb_buf}
C {devices/ipin.sym} -900 -550 0 0 {name=p3 lab=det_enable}
C {devices/opin.sym} 5460 -400 0 0 {name=p84 lab=rssi}
N -1000 -800 5500 -800 {lab=vdd}
N -1000 0 5500 0 {lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -800 -600 0 0 {name=Mi_p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -800 -500 0 0 {name=Mi_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -780 -630 -780 -800 {lab=vdd}
N -780 -470 -780 0 {lab=gnd}
N -780 -600 -740 -600 {lab=vdd}
C {devices/lab_pin.sym} -740 -600 0 1 {name=l4 lab=vdd}
N -780 -500 -740 -500 {lab=gnd}
C {devices/lab_pin.sym} -740 -500 0 1 {name=l5 lab=gnd}
N -780 -570 -780 -550 {lab=en_b}
N -780 -550 -780 -530 {lab=en_b}
N -820 -600 -840 -600 {lab=det_enable}
N -840 -600 -840 -550 {lab=det_enable}
N -840 -550 -840 -500 {lab=det_enable}
N -840 -500 -820 -500 {lab=det_enable}
N -900 -550 -840 -550 {lab=det_enable}
N -780 -550 -700 -550 {lab=en_b}
C {devices/lab_pin.sym} -700 -550 0 1 {name=l6 lab=en_b}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 -300 0 0 {name=Mpass l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -200 0 0 {name=Moff l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -480 -400 -480 -330 {lab=vb_buf}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l8 lab=det_enable}
N -480 -300 -440 -300 {lab=gnd}
C {devices/lab_pin.sym} -440 -300 0 1 {name=l9 lab=gnd}
N -480 -270 -480 -250 {lab=vt}
N -480 -250 -380 -250 {lab=vt}
N -380 -250 -380 -230 {lab=vt}
N -380 -250 -300 -250 {lab=vt}
C {devices/lab_pin.sym} -300 -250 0 1 {name=l10 lab=vt}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l11 lab=en_b}
N -380 -200 -340 -200 {lab=gnd}
C {devices/lab_pin.sym} -340 -200 0 1 {name=l12 lab=gnd}
N -380 -170 -380 0 {lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -700 0 0 {name=Mpb l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -180 -600 0 0 {name=Rtop w=1e-6 l=38.5e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -200 -400 0 0 {name=Qvb model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rhigh.sym} -260 -470 0 0 {name=Rm_top w=0.5e-6 l=19.5e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -260 -300 0 0 {name=Rm_bottom w=0.5e-6 l=26e-6 model=rhigh body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -450 0 0 {name=Mvoff l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N -180 -730 -180 -800 {lab=vdd}
C {devices/lab_pin.sym} -220 -700 0 0 {name=l13 lab=en_b}
N -180 -700 -140 -700 {lab=vdd}
C {devices/lab_pin.sym} -140 -700 0 1 {name=l14 lab=vdd}
N -180 -670 -180 -630 {lab=vb_top}
N -180 -570 -180 -520 {lab=vbias}
N -180 -520 -180 -430 {lab=vbias}
N -180 -520 -260 -520 {lab=vbias}
N -260 -520 -260 -500 {lab=vbias}
N -260 -440 -260 -400 {lab=vb_mid}
N -260 -400 -220 -400 {lab=vb_mid}
N -260 -400 -260 -330 {lab=vb_mid}
N -260 -270 -260 0 {lab=gnd}
N -180 -400 -140 -400 {lab=gnd}
C {devices/lab_pin.sym} -140 -400 0 1 {name=l15 lab=gnd}
N -180 -370 -180 0 {lab=gnd}
N -180 -520 -40 -520 {lab=vbias}
N -40 -520 -40 -480 {lab=vbias}
C {devices/lab_pin.sym} -80 -450 0 0 {name=l16 lab=en_b}
N -40 -450 0 -450 {lab=gnd}
C {devices/lab_pin.sym} 0 -450 0 1 {name=l17 lab=gnd}
N -40 -420 -40 0 {lab=gnd}
N -40 -520 40 -520 {lab=vbias}
C {sg13g2_pr/rppd.sym} 600 -720 0 0 {name=Rcm1 w=1e-6 l=11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 -600 0 0 {name=Rl1_p w=1e-6 l=22e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 -600 0 0 {name=Rl1_n w=1e-6 l=22e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 600 -750 600 -800 {lab=vdd}
N 600 -690 600 -630 {lab=cm1}
N 500 -630 600 -630 {lab=cm1}
N 600 -630 700 -630 {lab=cm1}
C {sg13g2_pr/npn13G2.sym} 480 -450 0 0 {name=Q1_p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 720 -450 0 1 {name=Q1_n model=npn13G2 spiceprefix=X Nx=1}
N 500 -450 540 -450 {lab=gnd}
C {devices/lab_pin.sym} 540 -450 0 1 {name=l19 lab=gnd}
N 700 -450 660 -450 {lab=gnd}
C {devices/lab_pin.sym} 660 -450 0 0 {name=l20 lab=gnd}
N 500 -570 500 -540 {lab=o1_p}
N 500 -540 500 -500 {lab=o1_p}
N 500 -500 500 -480 {lab=o1_p}
N 700 -570 700 -540 {lab=o1_n}
N 700 -540 700 -500 {lab=o1_n}
N 700 -500 700 -480 {lab=o1_n}
C {devices/lab_wire.sym} 500 -490 0 0 {name=w1p lab=o1_p}
C {devices/lab_wire.sym} 700 -490 0 0 {name=w1n lab=o1_n}
C {sg13g2_pr/rppd.sym} 550 -540 1 0 {name=Rct1_p w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 650 -540 1 0 {name=Rct1_n w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 500 -540 520 -540 {lab=o1_p}
N 680 -540 700 -540 {lab=o1_n}
N 580 -540 600 -540 {lab=ct1}
N 600 -540 620 -540 {lab=ct1}
C {devices/lab_wire.sym} 600 -540 0 0 {name=w1c lab=ct1}
C {sg13g2_pr/cap_cmim.sym} 600 -500 1 0 {name=Cl1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 500 -500 570 -500 {lab=o1_p}
N 630 -500 700 -500 {lab=o1_n}
C {sg13g2_pr/rppd.sym} 500 -360 0 0 {name=Re1_p w=2e-6 l=1.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 700 -360 0 0 {name=Re1_n w=2e-6 l=1.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 500 -420 500 -390 {lab=e1_p}
N 700 -420 700 -390 {lab=e1_n}
N 500 -330 600 -330 {lab=tail1}
N 600 -330 700 -330 {lab=tail1}
C {sg13g2_pr/npn13G2.sym} 580 -250 0 0 {name=Qt1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 600 -160 0 0 {name=Rt1 w=1e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 600 -330 600 -280 {lab=tail1}
C {devices/lab_pin.sym} 560 -250 0 0 {name=l21 lab=vt}
N 600 -250 640 -250 {lab=gnd}
C {devices/lab_pin.sym} 640 -250 0 1 {name=l22 lab=gnd}
N 600 -220 600 -190 {lab=te1}
N 600 -130 600 0 {lab=gnd}
N 400 -450 460 -450 {lab=in_p}
N 740 -450 800 -450 {lab=in_n}
C {sg13g2_pr/npn13G2.sym} 940 -450 0 0 {name=Qr1_a model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1100 -450 0 0 {name=Qr1_b model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1280 -450 0 0 {name=Qr1_ref model=npn13G2 spiceprefix=X Nx=4}
N 960 -450 1000 -450 {lab=gnd}
C {devices/lab_pin.sym} 1000 -450 0 1 {name=l25 lab=gnd}
N 1120 -450 1160 -450 {lab=gnd}
C {devices/lab_pin.sym} 1160 -450 0 1 {name=l26 lab=gnd}
N 1300 -450 1340 -450 {lab=gnd}
C {devices/lab_pin.sym} 1340 -450 0 1 {name=l27 lab=gnd}
N 960 -480 960 -760 {lab=rc}
N 1120 -480 1120 -760 {lab=rc}
N 1300 -480 1300 -780 {lab=ref_c}
N 960 -420 960 -330 {lab=re1}
N 960 -330 1120 -330 {lab=re1}
N 1120 -330 1300 -330 {lab=re1}
N 1120 -420 1120 -330 {lab=re1}
N 1300 -420 1300 -330 {lab=re1}
C {sg13g2_pr/npn13G2.sym} 1100 -250 0 0 {name=Qrt1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1120 -160 0 0 {name=Rrt1 w=1e-6 l=18e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1120 -330 1120 -280 {lab=re1}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l31 lab=vt}
N 1120 -250 1160 -250 {lab=gnd}
C {devices/lab_pin.sym} 1160 -250 0 1 {name=l32 lab=gnd}
N 1120 -220 1120 -190 {lab=rte1}
N 1120 -130 1120 0 {lab=gnd}
C {sg13g2_pr/rppd.sym} 1700 -720 0 0 {name=Rcm2 w=1e-6 l=11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1600 -600 0 0 {name=Rl2_p w=1e-6 l=22e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=Rl2_n w=1e-6 l=22e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1700 -750 1700 -800 {lab=vdd}
N 1700 -690 1700 -630 {lab=cm2}
N 1600 -630 1700 -630 {lab=cm2}
N 1700 -630 1800 -630 {lab=cm2}
C {sg13g2_pr/npn13G2.sym} 1580 -450 0 0 {name=Q2_p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1820 -450 0 1 {name=Q2_n model=npn13G2 spiceprefix=X Nx=1}
N 1600 -450 1640 -450 {lab=gnd}
C {devices/lab_pin.sym} 1640 -450 0 1 {name=l33 lab=gnd}
N 1800 -450 1760 -450 {lab=gnd}
C {devices/lab_pin.sym} 1760 -450 0 0 {name=l34 lab=gnd}
N 1600 -570 1600 -540 {lab=o2_p}
N 1600 -540 1600 -500 {lab=o2_p}
N 1600 -500 1600 -480 {lab=o2_p}
N 1800 -570 1800 -540 {lab=o2_n}
N 1800 -540 1800 -500 {lab=o2_n}
N 1800 -500 1800 -480 {lab=o2_n}
C {devices/lab_wire.sym} 1600 -490 0 0 {name=w2p lab=o2_p}
C {devices/lab_wire.sym} 1800 -490 0 0 {name=w2n lab=o2_n}
C {sg13g2_pr/rppd.sym} 1650 -540 1 0 {name=Rct2_p w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1750 -540 1 0 {name=Rct2_n w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1600 -540 1620 -540 {lab=o2_p}
N 1780 -540 1800 -540 {lab=o2_n}
N 1680 -540 1700 -540 {lab=ct2}
N 1700 -540 1720 -540 {lab=ct2}
C {devices/lab_wire.sym} 1700 -540 0 0 {name=w2c lab=ct2}
C {sg13g2_pr/cap_cmim.sym} 1700 -500 1 0 {name=Cl2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 1600 -500 1670 -500 {lab=o2_p}
N 1730 -500 1800 -500 {lab=o2_n}
C {sg13g2_pr/rppd.sym} 1600 -360 0 0 {name=Re2_p w=2e-6 l=1.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1800 -360 0 0 {name=Re2_n w=2e-6 l=1.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1600 -420 1600 -390 {lab=e2_p}
N 1800 -420 1800 -390 {lab=e2_n}
N 1600 -330 1700 -330 {lab=tail2}
N 1700 -330 1800 -330 {lab=tail2}
C {sg13g2_pr/npn13G2.sym} 1680 -250 0 0 {name=Qt2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 1700 -160 0 0 {name=Rt2 w=1e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1700 -330 1700 -280 {lab=tail2}
C {devices/lab_pin.sym} 1660 -250 0 0 {name=l35 lab=vt}
N 1700 -250 1740 -250 {lab=gnd}
C {devices/lab_pin.sym} 1740 -250 0 1 {name=l36 lab=gnd}
N 1700 -220 1700 -190 {lab=te2}
N 1700 -130 1700 0 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1470 -450 1 0 {name=Cc2_p model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1930 -450 1 0 {name=Cc2_n model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1520 -360 0 0 {name=Rb2_p w=1e-6 l=36e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1880 -360 0 0 {name=Rb2_n w=1e-6 l=36e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1500 -450 1520 -450 {lab=b2_p}
N 1520 -450 1560 -450 {lab=b2_p}
N 1520 -450 1520 -390 {lab=b2_p}
N 1840 -450 1880 -450 {lab=b2_n}
N 1880 -450 1900 -450 {lab=b2_n}
N 1880 -450 1880 -390 {lab=b2_n}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l37 lab=vbias}
C {devices/lab_pin.sym} 1880 -330 0 1 {name=l38 lab=vbias}
C {devices/lab_pin.sym} 1440 -450 0 0 {name=l39 lab=o1_p}
C {devices/lab_pin.sym} 1960 -450 0 1 {name=l40 lab=o1_n}
C {sg13g2_pr/npn13G2.sym} 2040 -450 0 0 {name=Qr2_a model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2200 -450 0 0 {name=Qr2_b model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2380 -450 0 0 {name=Qr2_ref model=npn13G2 spiceprefix=X Nx=4}
N 2060 -450 2100 -450 {lab=gnd}
C {devices/lab_pin.sym} 2100 -450 0 1 {name=l41 lab=gnd}
N 2220 -450 2260 -450 {lab=gnd}
C {devices/lab_pin.sym} 2260 -450 0 1 {name=l42 lab=gnd}
N 2400 -450 2440 -450 {lab=gnd}
C {devices/lab_pin.sym} 2440 -450 0 1 {name=l43 lab=gnd}
N 2060 -480 2060 -760 {lab=rc}
N 2220 -480 2220 -760 {lab=rc}
N 2400 -480 2400 -780 {lab=ref_c}
N 2060 -420 2060 -330 {lab=re2}
N 2060 -330 2220 -330 {lab=re2}
N 2220 -330 2400 -330 {lab=re2}
N 2220 -420 2220 -330 {lab=re2}
N 2400 -420 2400 -330 {lab=re2}
C {sg13g2_pr/npn13G2.sym} 2200 -250 0 0 {name=Qrt2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2220 -160 0 0 {name=Rrt2 w=1e-6 l=18e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2220 -330 2220 -280 {lab=re2}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l47 lab=vt}
N 2220 -250 2260 -250 {lab=gnd}
C {devices/lab_pin.sym} 2260 -250 0 1 {name=l48 lab=gnd}
N 2220 -220 2220 -190 {lab=rte2}
N 2220 -130 2220 0 {lab=gnd}
C {sg13g2_pr/rppd.sym} 2800 -720 0 0 {name=Rcm3 w=1e-6 l=11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2700 -600 0 0 {name=Rl3_p w=1e-6 l=22e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2900 -600 0 0 {name=Rl3_n w=1e-6 l=22e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2800 -750 2800 -800 {lab=vdd}
N 2800 -690 2800 -630 {lab=cm3}
N 2700 -630 2800 -630 {lab=cm3}
N 2800 -630 2900 -630 {lab=cm3}
C {sg13g2_pr/npn13G2.sym} 2680 -450 0 0 {name=Q3_p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 2920 -450 0 1 {name=Q3_n model=npn13G2 spiceprefix=X Nx=1}
N 2700 -450 2740 -450 {lab=gnd}
C {devices/lab_pin.sym} 2740 -450 0 1 {name=l49 lab=gnd}
N 2900 -450 2860 -450 {lab=gnd}
C {devices/lab_pin.sym} 2860 -450 0 0 {name=l50 lab=gnd}
N 2700 -570 2700 -540 {lab=o3_p}
N 2700 -540 2700 -500 {lab=o3_p}
N 2700 -500 2700 -480 {lab=o3_p}
N 2900 -570 2900 -540 {lab=o3_n}
N 2900 -540 2900 -500 {lab=o3_n}
N 2900 -500 2900 -480 {lab=o3_n}
C {devices/lab_wire.sym} 2700 -490 0 0 {name=w3p lab=o3_p}
C {devices/lab_wire.sym} 2900 -490 0 0 {name=w3n lab=o3_n}
C {sg13g2_pr/rppd.sym} 2750 -540 1 0 {name=Rct3_p w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2850 -540 1 0 {name=Rct3_n w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2700 -540 2720 -540 {lab=o3_p}
N 2880 -540 2900 -540 {lab=o3_n}
N 2780 -540 2800 -540 {lab=ct3}
N 2800 -540 2820 -540 {lab=ct3}
C {devices/lab_wire.sym} 2800 -540 0 0 {name=w3c lab=ct3}
C {sg13g2_pr/cap_cmim.sym} 2800 -500 1 0 {name=Cl3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 2700 -500 2770 -500 {lab=o3_p}
N 2830 -500 2900 -500 {lab=o3_n}
C {sg13g2_pr/rppd.sym} 2700 -360 0 0 {name=Re3_p w=2e-6 l=1.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2900 -360 0 0 {name=Re3_n w=2e-6 l=1.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2700 -420 2700 -390 {lab=e3_p}
N 2900 -420 2900 -390 {lab=e3_n}
N 2700 -330 2800 -330 {lab=tail3}
N 2800 -330 2900 -330 {lab=tail3}
C {sg13g2_pr/npn13G2.sym} 2780 -250 0 0 {name=Qt3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 2800 -160 0 0 {name=Rt3 w=1e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2800 -330 2800 -280 {lab=tail3}
C {devices/lab_pin.sym} 2760 -250 0 0 {name=l51 lab=vt}
N 2800 -250 2840 -250 {lab=gnd}
C {devices/lab_pin.sym} 2840 -250 0 1 {name=l52 lab=gnd}
N 2800 -220 2800 -190 {lab=te3}
N 2800 -130 2800 0 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2570 -450 1 0 {name=Cc3_p model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3030 -450 1 0 {name=Cc3_n model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2620 -360 0 0 {name=Rb3_p w=1e-6 l=36e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 2980 -360 0 0 {name=Rb3_n w=1e-6 l=36e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 2600 -450 2620 -450 {lab=b3_p}
N 2620 -450 2660 -450 {lab=b3_p}
N 2620 -450 2620 -390 {lab=b3_p}
N 2940 -450 2980 -450 {lab=b3_n}
N 2980 -450 3000 -450 {lab=b3_n}
N 2980 -450 2980 -390 {lab=b3_n}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l53 lab=vbias}
C {devices/lab_pin.sym} 2980 -330 0 1 {name=l54 lab=vbias}
C {devices/lab_pin.sym} 2540 -450 0 0 {name=l55 lab=o2_p}
C {devices/lab_pin.sym} 3060 -450 0 1 {name=l56 lab=o2_n}
C {sg13g2_pr/npn13G2.sym} 3140 -450 0 0 {name=Qr3_a model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3300 -450 0 0 {name=Qr3_b model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3480 -450 0 0 {name=Qr3_ref model=npn13G2 spiceprefix=X Nx=4}
N 3160 -450 3200 -450 {lab=gnd}
C {devices/lab_pin.sym} 3200 -450 0 1 {name=l57 lab=gnd}
N 3320 -450 3360 -450 {lab=gnd}
C {devices/lab_pin.sym} 3360 -450 0 1 {name=l58 lab=gnd}
N 3500 -450 3540 -450 {lab=gnd}
C {devices/lab_pin.sym} 3540 -450 0 1 {name=l59 lab=gnd}
N 3160 -480 3160 -760 {lab=rc}
N 3320 -480 3320 -760 {lab=rc}
N 3500 -480 3500 -780 {lab=ref_c}
N 3160 -420 3160 -330 {lab=re3}
N 3160 -330 3320 -330 {lab=re3}
N 3320 -330 3500 -330 {lab=re3}
N 3320 -420 3320 -330 {lab=re3}
N 3500 -420 3500 -330 {lab=re3}
C {sg13g2_pr/npn13G2.sym} 3300 -250 0 0 {name=Qrt3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 3320 -160 0 0 {name=Rrt3 w=1e-6 l=18e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3320 -330 3320 -280 {lab=re3}
C {devices/lab_pin.sym} 3280 -250 0 0 {name=l63 lab=vt}
N 3320 -250 3360 -250 {lab=gnd}
C {devices/lab_pin.sym} 3360 -250 0 1 {name=l64 lab=gnd}
N 3320 -220 3320 -190 {lab=rte3}
N 3320 -130 3320 0 {lab=gnd}
C {sg13g2_pr/rppd.sym} 3900 -720 0 0 {name=Rcm4 w=1e-6 l=11e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3800 -600 0 0 {name=Rl4_p w=1e-6 l=22e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4000 -600 0 0 {name=Rl4_n w=1e-6 l=22e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3900 -750 3900 -800 {lab=vdd}
N 3900 -690 3900 -630 {lab=cm4}
N 3800 -630 3900 -630 {lab=cm4}
N 3900 -630 4000 -630 {lab=cm4}
C {sg13g2_pr/npn13G2.sym} 3780 -450 0 0 {name=Q4_p model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 4020 -450 0 1 {name=Q4_n model=npn13G2 spiceprefix=X Nx=1}
N 3800 -450 3840 -450 {lab=gnd}
C {devices/lab_pin.sym} 3840 -450 0 1 {name=l65 lab=gnd}
N 4000 -450 3960 -450 {lab=gnd}
C {devices/lab_pin.sym} 3960 -450 0 0 {name=l66 lab=gnd}
N 3800 -570 3800 -540 {lab=o4_p}
N 3800 -540 3800 -500 {lab=o4_p}
N 3800 -500 3800 -480 {lab=o4_p}
N 4000 -570 4000 -540 {lab=o4_n}
N 4000 -540 4000 -500 {lab=o4_n}
N 4000 -500 4000 -480 {lab=o4_n}
C {devices/lab_wire.sym} 3800 -490 0 0 {name=w4p lab=o4_p}
C {devices/lab_wire.sym} 4000 -490 0 0 {name=w4n lab=o4_n}
C {sg13g2_pr/rppd.sym} 3850 -540 1 0 {name=Rct4_p w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3950 -540 1 0 {name=Rct4_n w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3800 -540 3820 -540 {lab=o4_p}
N 3980 -540 4000 -540 {lab=o4_n}
N 3880 -540 3900 -540 {lab=ct4}
N 3900 -540 3920 -540 {lab=ct4}
C {devices/lab_wire.sym} 3900 -540 0 0 {name=w4c lab=ct4}
C {sg13g2_pr/cap_cmim.sym} 3900 -500 1 0 {name=Cl4 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 3800 -500 3870 -500 {lab=o4_p}
N 3930 -500 4000 -500 {lab=o4_n}
C {sg13g2_pr/rppd.sym} 3800 -360 0 0 {name=Re4_p w=2e-6 l=1.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4000 -360 0 0 {name=Re4_n w=2e-6 l=1.6e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3800 -420 3800 -390 {lab=e4_p}
N 4000 -420 4000 -390 {lab=e4_n}
N 3800 -330 3900 -330 {lab=tail4}
N 3900 -330 4000 -330 {lab=tail4}
C {sg13g2_pr/npn13G2.sym} 3880 -250 0 0 {name=Qt4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 3900 -160 0 0 {name=Rt4 w=1e-6 l=5.8e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3900 -330 3900 -280 {lab=tail4}
C {devices/lab_pin.sym} 3860 -250 0 0 {name=l67 lab=vt}
N 3900 -250 3940 -250 {lab=gnd}
C {devices/lab_pin.sym} 3940 -250 0 1 {name=l68 lab=gnd}
N 3900 -220 3900 -190 {lab=te4}
N 3900 -130 3900 0 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 3670 -450 1 0 {name=Cc4_p model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4130 -450 1 0 {name=Cc4_n model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3720 -360 0 0 {name=Rb4_p w=1e-6 l=36e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 4080 -360 0 0 {name=Rb4_n w=1e-6 l=36e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 3700 -450 3720 -450 {lab=b4_p}
N 3720 -450 3760 -450 {lab=b4_p}
N 3720 -450 3720 -390 {lab=b4_p}
N 4040 -450 4080 -450 {lab=b4_n}
N 4080 -450 4100 -450 {lab=b4_n}
N 4080 -450 4080 -390 {lab=b4_n}
C {devices/lab_pin.sym} 3720 -330 0 0 {name=l69 lab=vbias}
C {devices/lab_pin.sym} 4080 -330 0 1 {name=l70 lab=vbias}
C {devices/lab_pin.sym} 3640 -450 0 0 {name=l71 lab=o3_p}
C {devices/lab_pin.sym} 4160 -450 0 1 {name=l72 lab=o3_n}
C {sg13g2_pr/npn13G2.sym} 4240 -450 0 0 {name=Qr4_a model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 4400 -450 0 0 {name=Qr4_b model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 4580 -450 0 0 {name=Qr4_ref model=npn13G2 spiceprefix=X Nx=4}
N 4260 -450 4300 -450 {lab=gnd}
C {devices/lab_pin.sym} 4300 -450 0 1 {name=l73 lab=gnd}
N 4420 -450 4460 -450 {lab=gnd}
C {devices/lab_pin.sym} 4460 -450 0 1 {name=l74 lab=gnd}
N 4600 -450 4640 -450 {lab=gnd}
C {devices/lab_pin.sym} 4640 -450 0 1 {name=l75 lab=gnd}
N 4260 -480 4260 -760 {lab=rc}
N 4420 -480 4420 -760 {lab=rc}
N 4600 -480 4600 -780 {lab=ref_c}
N 4260 -420 4260 -330 {lab=re4}
N 4260 -330 4420 -330 {lab=re4}
N 4420 -330 4600 -330 {lab=re4}
N 4420 -420 4420 -330 {lab=re4}
N 4600 -420 4600 -330 {lab=re4}
C {sg13g2_pr/npn13G2.sym} 4400 -250 0 0 {name=Qrt4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 4420 -160 0 0 {name=Rrt4 w=1e-6 l=18e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 4420 -330 4420 -280 {lab=re4}
C {devices/lab_pin.sym} 4380 -250 0 0 {name=l79 lab=vt}
N 4420 -250 4460 -250 {lab=gnd}
C {devices/lab_pin.sym} 4460 -250 0 1 {name=l80 lab=gnd}
N 4420 -220 4420 -190 {lab=rte4}
N 4420 -130 4420 0 {lab=gnd}
C {sg13g2_pr/sg13_hv_pmos.sym} 4640 -700 0 0 {name=Md l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4660 -730 4660 -800 {lab=vdd}
N 4660 -700 4700 -700 {lab=vdd}
C {devices/lab_pin.sym} 4700 -700 0 1 {name=l81 lab=vdd}
N 1300 -780 2400 -780 {lab=ref_c}
N 2400 -780 3500 -780 {lab=ref_c}
N 3500 -780 4600 -780 {lab=ref_c}
N 4600 -780 4600 -780 {lab=ref_c}
N 4600 -780 4600 -700 {lab=ref_c}
N 4660 -670 4660 -650 {lab=ref_c}
N 4660 -650 4600 -650 {lab=ref_c}
N 4600 -650 4600 -700 {lab=ref_c}
N 4600 -700 4620 -700 {lab=ref_c}
C {devices/lab_wire.sym} 4500 -780 0 0 {name=wref lab=ref_c}
C {sg13g2_pr/sg13_hv_pmos.sym} 4920 -660 0 0 {name=Ma l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 4940 -690 4940 -800 {lab=vdd}
N 4940 -660 4980 -660 {lab=vdd}
C {devices/lab_pin.sym} 4980 -660 0 1 {name=l82 lab=vdd}
N 960 -760 1120 -760 {lab=rc}
N 1120 -760 2060 -760 {lab=rc}
N 2060 -760 2220 -760 {lab=rc}
N 2220 -760 3160 -760 {lab=rc}
N 3160 -760 3320 -760 {lab=rc}
N 3320 -760 4260 -760 {lab=rc}
N 4260 -760 4420 -760 {lab=rc}
N 4420 -760 4860 -760 {lab=rc}
C {devices/lab_wire.sym} 4700 -760 0 0 {name=wrc lab=rc}
N 4860 -760 4860 -600 {lab=rc}
N 4860 -600 4880 -600 {lab=rc}
N 4900 -660 4880 -660 {lab=rc}
N 4880 -660 4880 -600 {lab=rc}
N 4940 -630 4940 -600 {lab=rc}
N 4880 -600 4940 -600 {lab=rc}
C {sg13g2_pr/rppd.sym} 5000 -600 1 0 {name=Rg w=1e-6 l=32e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
N 4940 -600 4970 -600 {lab=rc}
C {sg13g2_pr/cap_cmim.sym} 5100 -700 0 0 {name=Cg model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
N 5100 -730 5100 -800 {lab=vdd}
N 5030 -600 5100 -600 {lab=gate}
N 5100 -600 5100 -670 {lab=gate}
C {devices/lab_wire.sym} 5060 -600 0 0 {name=wg lab=gate}
C {sg13g2_pr/sg13_hv_pmos.sym} 5200 -600 0 0 {name=Mb l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
N 5100 -600 5180 -600 {lab=gate}
N 5220 -630 5220 -800 {lab=vdd}
N 5220 -600 5260 -600 {lab=vdd}
C {devices/lab_pin.sym} 5260 -600 0 1 {name=l83 lab=vdd}
C {sg13g2_pr/rppd.sym} 5220 -300 0 0 {name=R1 w=1e-6 l=28e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 5360 -300 0 0 {name=C1 model=cap_cmim w=28e-6 l=28e-6 m=1 spiceprefix=X}
N 5220 -570 5220 -400 {lab=rssi}
N 5220 -400 5220 -330 {lab=rssi}
N 5220 -400 5360 -400 {lab=rssi}
N 5360 -400 5360 -330 {lab=rssi}
N 5360 -400 5460 -400 {lab=rssi}
N 5220 -270 5220 0 {lab=gnd}
N 5360 -270 5360 0 {lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 920 -550 0 0 {name=Cr1_a model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -580 0 0 {name=l84 lab=o1_p}
N 920 -520 920 -450 {lab=rb1_a}
N 920 -450 920 -410 {lab=rb1_a}
C {sg13g2_pr/rppd.sym} 920 -380 0 0 {name=Rr1_a w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 -350 0 0 {name=l85 lab=ct1}
C {sg13g2_pr/cap_cmim.sym} 1080 -550 0 0 {name=Cr1_b model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -580 0 0 {name=l86 lab=o1_n}
N 1080 -520 1080 -450 {lab=rb1_b}
N 1080 -450 1080 -410 {lab=rb1_b}
C {sg13g2_pr/rppd.sym} 1080 -380 0 0 {name=Rr1_b w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l87 lab=ct1}
N 1260 -450 1260 -410 {lab=rb1_ref}
C {sg13g2_pr/rppd.sym} 1260 -380 0 0 {name=Rr1_ref w=1e-6 l=19.25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1260 -350 0 0 {name=l88 lab=ct1}
C {sg13g2_pr/cap_cmim.sym} 2020 -550 0 0 {name=Cr2_a model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -580 0 0 {name=l89 lab=o2_p}
N 2020 -520 2020 -450 {lab=rb2_a}
N 2020 -450 2020 -410 {lab=rb2_a}
C {sg13g2_pr/rppd.sym} 2020 -380 0 0 {name=Rr2_a w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2020 -350 0 0 {name=l90 lab=ct2}
C {sg13g2_pr/cap_cmim.sym} 2180 -550 0 0 {name=Cr2_b model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -580 0 0 {name=l91 lab=o2_n}
N 2180 -520 2180 -450 {lab=rb2_b}
N 2180 -450 2180 -410 {lab=rb2_b}
C {sg13g2_pr/rppd.sym} 2180 -380 0 0 {name=Rr2_b w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2180 -350 0 0 {name=l92 lab=ct2}
N 2360 -450 2360 -410 {lab=rb2_ref}
C {sg13g2_pr/rppd.sym} 2360 -380 0 0 {name=Rr2_ref w=1e-6 l=19.25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2360 -350 0 0 {name=l93 lab=ct2}
C {sg13g2_pr/cap_cmim.sym} 3120 -550 0 0 {name=Cr3_a model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -580 0 0 {name=l94 lab=o3_p}
N 3120 -520 3120 -450 {lab=rb3_a}
N 3120 -450 3120 -410 {lab=rb3_a}
C {sg13g2_pr/rppd.sym} 3120 -380 0 0 {name=Rr3_a w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3120 -350 0 0 {name=l95 lab=ct3}
C {sg13g2_pr/cap_cmim.sym} 3280 -550 0 0 {name=Cr3_b model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3280 -580 0 0 {name=l96 lab=o3_n}
N 3280 -520 3280 -450 {lab=rb3_b}
N 3280 -450 3280 -410 {lab=rb3_b}
C {sg13g2_pr/rppd.sym} 3280 -380 0 0 {name=Rr3_b w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3280 -350 0 0 {name=l97 lab=ct3}
N 3460 -450 3460 -410 {lab=rb3_ref}
C {sg13g2_pr/rppd.sym} 3460 -380 0 0 {name=Rr3_ref w=1e-6 l=19.25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3460 -350 0 0 {name=l98 lab=ct3}
C {sg13g2_pr/cap_cmim.sym} 4220 -550 0 0 {name=Cr4_a model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -580 0 0 {name=l99 lab=o4_p}
N 4220 -520 4220 -450 {lab=rb4_a}
N 4220 -450 4220 -410 {lab=rb4_a}
C {sg13g2_pr/rppd.sym} 4220 -380 0 0 {name=Rr4_a w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4220 -350 0 0 {name=l100 lab=ct4}
C {sg13g2_pr/cap_cmim.sym} 4380 -550 0 0 {name=Cr4_b model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -580 0 0 {name=l101 lab=o4_n}
N 4380 -520 4380 -450 {lab=rb4_b}
N 4380 -450 4380 -410 {lab=rb4_b}
C {sg13g2_pr/rppd.sym} 4380 -380 0 0 {name=Rr4_b w=1e-6 l=77e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4380 -350 0 0 {name=l102 lab=ct4}
N 4560 -450 4560 -410 {lab=rb4_ref}
C {sg13g2_pr/rppd.sym} 4560 -380 0 0 {name=Rr4_ref w=1e-6 l=19.25e-6 model=rppd body=gnd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4560 -350 0 0 {name=l103 lab=ct4}
N 4940 -600 4940 -570 {lab=rc}
C {sg13g2_pr/cap_cmim.sym} 4940 -540 0 0 {name=Crc model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4940 -510 0 0 {name=l104 lab=vdd}
T {Disabled: en_b high pulls the tail line vt and vbias to ground and opens the input bias,
so only leakage flows from vdd} -1000 -1000 0 0 0.2 0.2 {}
T {Mpass 4u: about 1 kohm, a few mV
of drop for the tails' base current} -560 -160 0 0 0.2 0.2 {}
T {Mi_p, Mi_n, Moff, Mvoff 1u/0.45u:
small hv devices, no DC through them} -1000 -420 0 0 0.2 0.2 {}
T {Mpb 4u: about 0.1 V at 110 uA} -140 -760 0 0 0.2 0.2 {}
T {Qvb with Rm_top/Rm_bottom = 0.75 holds vbias at 1.75 Vbe (1.38 V at 27 C) with about 1 kohm of output
resistance; 10 kohm above it charges the 2.5 pF of coupling caps on vbias in about 40 ns.
The input tails keep about 0.3 V of Vce at every corner} -330 -940 0 0 0.2 0.2 {}
T {Stage: 160 uA tail, Nx=1 pair with 0.21 kohm of degeneration per side and 5.7 kohm loads,
about 12.5 dB at 100 MHz. 2.9 kohm common load puts the outputs 0.45 V down so the rectifiers keep Vce.
Cl 96 fF across the outputs and the 0.25 pF coupling into 9.4 kohm band-limit each stage around 100 MHz.} 400 -1000 0 0 0.2 0.2 {}
T {Tails: Nx=1 over 1.5 kohm, 0.64 of the buffer's tail unit on vb_buf} 400 -900 0 0 0.2 0.2 {}
T {Rectifier: the larger of o_p, o_n against the Nx=4 tap device; 55 uA tail, a third of it in rc at rest.
Cr 0.25 pF into Rr 20 kohm from ct keeps the stage's DC offset (up to 55 mV over mismatch) off the bases,
since an offset rectifies unevenly into 100 MHz; 40 kohm settled too slowly after det_enable.
Rr_ref 5 kohm: the sides' drop at four times their base current} 960 -900 0 0 0.2 0.2 {}
T {Rct 20 kohm: the tap loads each stage by under 15%} 3700 -1000 0 0 0.2 0.2 {}
T {Md 20u/0.5u takes the tap devices' current about 0.9 V under vdd,
so they stay under 1.6 V of Vce at 2.625 V and -40 C} 4400 -1100 0 0 0.2 0.2 {}
T {Mirror 40u/0.5u: Vgs stays near 1 V so the rectifiers keep Vce at -40 C.
Rg 8.3 kohm with Cg 1 pF is the first pole, R1 7.3 kohm with C1 1.18 pF the second;
the gate line carries no DC, so the two poles stay apart and rssi's output resistance is R1.
Crc 1.5 pF on the mirror's 1/gm is a third pole near 1.7 ns; it takes 200 MHz down 2.4 times} 4900 -940 0 0 0.2 0.2 {}
T {sg13_hv MOS as, ad, ps and pd are left at 0, so the kit's subcircuit derives them from w and ng} -1000 100 0 0 0.2 0.2 {}
