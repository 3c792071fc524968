trim devices: hv PMOS switch and rppd parasitics at the 2 V IF common mode, 100 MHz
Vsupply vdd 0 {vdd}
Vcm cm 0 2.0

* on-resistance of a 1 um switch, 1 mV across it
xmon d1 0 cm vdd sg13_hv_pmos w=1u l=0.4u ng=1
Vsense d1 cm 1m

* capacitance of a 10 um switch with drain and source tied, on and off
xmcon a 0 a vdd sg13_hv_pmos w=10u l=0.4u ng=1
Va a 0 dc 2.0 ac 1
xmcoff b vdd b vdd sg13_hv_pmos w=10u l=0.4u ng=1
Vb b 0 dc 2.0 ac 1

* rppd seen from one end with the other end grounded
xr05 r05 0 0 rppd w=0.5u l=80u b=0 m=1
Vr05 r05 0 dc 2.0 ac 1
xr10 r10 0 0 rppd w=1u l=80u b=0 m=1
Vr10 r10 0 dc 2.0 ac 1

.control
op
let switch_ron_1u_ohm = -1m/i(Vsense)
echo "switch_ron_1u_ohm = $&switch_ron_1u_ohm"
ac lin 1 100e6 100e6
let w = 2*pi*100e6
let switch_on_10u_ff = imag(-i(Va))/w*1e15
let switch_off_10u_ff = imag(-i(Vb))/w*1e15
let rppd_05_kohm = 1e-3/real(-i(Vr05))
let rppd_05_ff = imag(-i(Vr05))/w*1e15
let rppd_10_kohm = 1e-3/real(-i(Vr10))
let rppd_10_ff = imag(-i(Vr10))/w*1e15
echo "switch_on_10u_ff = $&switch_on_10u_ff"
echo "switch_off_10u_ff = $&switch_off_10u_ff"
echo "rppd_05_kohm = $&rppd_05_kohm"
echo "rppd_05_ff = $&rppd_05_ff"
echo "rppd_10_kohm = $&rppd_10_kohm"
echo "rppd_10_ff = $&rppd_10_ff"
.endc
.end
