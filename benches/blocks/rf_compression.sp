RF path: gain compression of one cell at -20 dBm against -35 dBm
.include spice/inductor.spice
.include spice/mixer_path.spice

* RF level in dBm available, LO open-circuit peak a side (0 dBm available is 0.447 V)
.param rf_dbm=-35
.param rf_peak={sqrt(800*1e-3*pwr(10, rf_dbm/10))/2}
.param lo_peak=0.447
.param lo_q_peak={lo_peak*pwr(10, -0.5/20)}
.param r_if=1k c_if=3.2p

vsupply vdd 0 {vdd}

* bench reference current with a finite output resistance
iref vdd iref 100u
rref vdd iref 10meg

xbias vdd 0 iref vb_gm vb_bleed vb_lo vb_buf bias

* RF source, 50 ohm a side
vrf_p rf_source_p 0 sin(0 {rf_peak} 24.1e9)
vrf_n rf_source_n 0 sin(0 {-rf_peak} 24.1e9)
rrf_p rf_source_p rfin_p 50
rrf_n rf_source_n rfin_n 50
xrf 0 vb_gm rfin_p rfin_n rf_p rf_n rf_input

* I and Q cells share the RF input
xpath_i vdd 0 rf_p rf_n lo_i_p lo_i_n vb_bleed if_i_p if_i_n mixer_path
xpath_q vdd 0 rf_p rf_n lo_q_p lo_q_n vb_bleed if_q_p if_q_n mixer_path

* LO sources, 50 ohm a side; Q lags I by 93 degrees (a delay, so every source starts at zero)
vlo_i_p lo_i_source_p 0 sin(0 {lo_peak} 24e9)
vlo_i_n lo_i_source_n 0 sin(0 {-lo_peak} 24e9)
vlo_q_p lo_q_source_p 0 sin(0 {lo_q_peak} 24e9 {93/360/24e9})
vlo_q_n lo_q_source_n 0 sin(0 {-lo_q_peak} 24e9 {93/360/24e9})
rlo_i_p lo_i_source_p loin_i_p 50
rlo_i_n lo_i_source_n loin_i_n 50
rlo_q_p lo_q_source_p loin_q_p 50
rlo_q_n lo_q_source_n loin_q_n 50
xlo_i 0 vb_lo loin_i_p loin_i_n lo_i_p lo_i_n lo_input
xlo_q 0 vb_lo loin_q_p loin_q_n lo_q_p lo_q_n lo_input

* IF network input estimate on every IF pin
rif_i_p if_i_p ifl_i_p {r_if}
cif_i_p ifl_i_p 0 {c_if}
rif_i_n if_i_n ifl_i_n {r_if}
cif_i_n ifl_i_n 0 {c_if}
rif_q_p if_q_p ifl_q_p {r_if}
cif_q_p ifl_q_p 0 {c_if}
rif_q_n if_q_n ifl_q_n {r_if}
cif_q_n ifl_q_n 0 {c_if}

* IF buffer tails on vb_buf, fed from their own supply so vsupply carries only the RF path
vtail tail_supply 0 {vdd}
rtail_1 tail_supply tail_1c 1k
xtail_1 tail_1c vb_buf tail_1e 0 npn13G2 Nx=2
xrtail_1 tail_1e 0 0 rppd w=2e-6 l=1.5e-6 m=1 b=0
rtail_2 tail_supply tail_2c 1k
xtail_2 tail_2c vb_buf tail_2e 0 npn13G2 Nx=2
xrtail_2 tail_2e 0 0 rppd w=2e-6 l=1.5e-6 m=1 b=0

.save v(rfin_p) v(rfin_n) v(if_i_p) v(if_i_n)

.control
let two_pi = 2*3.14159265358979
let gains = vector(2)
let index = 0
foreach level -35 -20
  alterparam rf_dbm = $level
  reset
  tran 1p 25n 0 1p
  linearize
  let t = time[15000,24999]
  let x = v(rfin_p)[15000,24999] - v(rfin_n)[15000,24999]
  let rf_mv = 2e3*sqrt(mean(x*cos(two_pi*24.1e9*t))^2 + mean(x*sin(two_pi*24.1e9*t))^2)
  let x = v(if_i_p)[15000,24999] - v(if_i_n)[15000,24999]
  let if_mv = 2e3*sqrt(mean(x*cos(two_pi*1e8*t))^2 + mean(x*sin(two_pi*1e8*t))^2)
  let gain_now = 20*log10(if_mv/rf_mv)
  let gains[index] = gain_now
  echo rf_dbm $level rf_pin_mv $&rf_mv gain_db $&gain_now
  let index = index + 1
end
let gain_small_db = gains[0]
let gain_large_db = gains[1]
let compression_db = gains[0] - gains[1]
print gain_small_db gain_large_db compression_db
.endc
.end
