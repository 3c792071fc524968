* One Gilbert cell with its tank inductor and estimated wire loads

.subckt mixer_path vdd gnd rf_p rf_n lo_p lo_n vb_bleed if_p if_n
xcore vdd gnd rf_p rf_n lo_p lo_n vb_bleed tank_p tank_n if_p if_n gilbert_core

* 3.0 nH peaks the gain in the transient. The small-signal 9.6 fF across the tank asks for 4.6 nH,
* but the quad emitters load the tank so heavily that the gain moves less than 0.1 dB between them.
xtank tank_p tank_n res_inductor l=3.0n q=20

* wire loads
cwire_rf_p rf_p gnd 8f
cwire_rf_n rf_n gnd 8f
cwire_lo_p lo_p gnd 5f
cwire_lo_n lo_n gnd 5f
cwire_tank_p tank_p gnd 2f
cwire_tank_n tank_n gnd 2f
cwire_if_p if_p gnd 5f
cwire_if_n if_n gnd 5f
cwire_bleed vb_bleed gnd 5f
.ends mixer_path
