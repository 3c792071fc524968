* One Gilbert cell with its tank inductor

.param l_tank=1.9n

.subckt mixer_path vdd gnd rf_p rf_n lo_p lo_n vb_bleed if_p if_n
xcore vdd gnd rf_p rf_n lo_p lo_n vb_bleed tank_p tank_n if_p if_n gilbert_core

* 1.9 nH peaks the gain of the mixer with the extracted core (conversion bench, 1.5 to 3.6 nH).
* The quad emitters load the tank so heavily that the gain moves only 0.2 dB over that range.
xtank tank_p tank_n res_inductor l={l_tank} q=20

* Leads from the drawn core's tank pins to the inductor beside it. The core's own wiring comes
* from its extracted layout.
clead_tank_p tank_p gnd 2f
clead_tank_n tank_n gnd 2f
.ends mixer_path
