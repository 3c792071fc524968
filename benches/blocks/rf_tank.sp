RF path: tank node capacitance of the Gilbert core at 24 GHz

vsupply vdd 0 {vdd}
iref vdd iref 100u
rref vdd iref 10meg
xbias vdd 0 iref vb_gm vb_bleed vb_lo vb_buf bias
xrf 0 vb_gm rfin_p rfin_n rf_p rf_n rf_input
rsource_p rfin_p 0 50
rsource_n rfin_n 0 50
xlo 0 vb_lo loin_p loin_n lo_p lo_n lo_input
rlo_p loin_p 0 50
rlo_n loin_n 0 50

* balanced LO: every quad device at half current
xcore vdd 0 rf_p rf_n lo_p lo_n vb_bleed tank_p tank_n if_p if_n gilbert_core
cwire_tank_p tank_p 0 2f
cwire_tank_n tank_n 0 2f
rload_p if_p ifl_p 1k
cload_p ifl_p 0 3.2p
rload_n if_n ifl_n 1k
cload_n ifl_n 0 3.2p

* one quad device of each pair fully on (LO at its 0.15 V peak)
vlo_on lo_on vb_lo 0.15
vlo_off lo_off vb_lo -0.15
xcore_on vdd 0 rf_p rf_n lo_on lo_off vb_bleed tank_on_p tank_on_n if_on_p if_on_n gilbert_core
cwire_on_p tank_on_p 0 2f
cwire_on_n tank_on_n 0 2f
rload_on_p if_on_p ifl_on_p 1k
cload_on_p ifl_on_p 0 3.2p
rload_on_n if_on_n ifl_on_n 1k
cload_on_n ifl_on_n 0 3.2p

idiff tank_n tank_p dc 0 ac 1
icm_p 0 tank_p dc 0 ac 0
icm_n 0 tank_n dc 0 ac 0
idiff_on tank_on_n tank_on_p dc 0 ac 0

.control
set wr_singlescale
let omega = 2*3.14159265*24.05e9

ac lin 1 24.05e9 24.05e9
let ydiff = 1/(v(tank_p)-v(tank_n))
let c_diff = imag(ydiff)/omega
let r_diff = 1/real(ydiff)
let l_diff = 1/(omega*omega*c_diff)
print c_diff r_diff l_diff

alter idiff acmag=0
alter icm_p acmag=1
alter icm_n acmag=1
ac lin 1 24.05e9 24.05e9
let yside = 1/v(tank_p)
let c_side = imag(yside)/omega
let r_side = 1/real(yside)
print c_side r_side

alter icm_p acmag=0
alter icm_n acmag=0
alter idiff_on acmag=1
ac lin 1 24.05e9 24.05e9
let ydiff = 1/(v(tank_on_p)-v(tank_on_n))
let c_diff_on = imag(ydiff)/omega
let r_diff_on = 1/real(ydiff)
print c_diff_on r_diff_on
.endc
.end
