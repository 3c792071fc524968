RF path: differential input match of rf_input with both cells at 24.1 GHz
.include spice/inductor.spice
.include spice/mixer_path.spice

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 10meg
xbias vdd 0 iref vb_gm vb_bleed vb_lo vb_buf bias

* 100 ohm differential port
vrf_p rf_source_p 0 dc 0 ac 0.5
vrf_n rf_source_n 0 dc 0 ac 0.5 180
rrf_p rf_source_p rfin_p 50
rrf_n rf_source_n rfin_n 50
xrf 0 vb_gm rfin_p rfin_n rf_p rf_n rf_input

xpath_i vdd 0 rf_p rf_n lo_i_p lo_i_n vb_bleed if_i_p if_i_n mixer_path
xpath_q vdd 0 rf_p rf_n lo_q_p lo_q_n vb_bleed if_q_p if_q_n mixer_path

* LO ports terminated, quads balanced at their bias
rlo_i_p loin_i_p 0 50
rlo_i_n loin_i_n 0 50
rlo_q_p loin_q_p 0 50
rlo_q_n loin_q_n 0 50
xlo_i 0 vb_lo loin_i_p loin_i_n lo_i_p lo_i_n lo_input
xlo_q 0 vb_lo loin_q_p loin_q_n lo_q_p lo_q_n lo_input

rif_i_p if_i_p ifl_i_p 1k
cif_i_p ifl_i_p 0 3.2p
rif_i_n if_i_n ifl_i_n 1k
cif_i_n ifl_i_n 0 3.2p
rif_q_p if_q_p ifl_q_p 1k
cif_q_p ifl_q_p 0 3.2p
rif_q_n if_q_n ifl_q_n 1k
cif_q_n ifl_q_n 0 3.2p

.control
ac lin 3 23.9e9 24.1e9
let vin = v(rfin_p) - v(rfin_n)
let iin = (v(rf_source_p) - v(rfin_p))/50
let zin = vin/iin
let s11_db = db((zin - 100)/(zin + 100))
let zin_re = real(zin)
let zin_im = imag(zin)
let base_over_pin = mag(v(rf_p) - v(rf_n))/mag(vin)
print s11_db zin_re zin_im base_over_pin
.endc
.end
