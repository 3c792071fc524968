* small core, extracted form
.subckt core vdd gnd rf_p rf_n lo_p lo_n tank_p tank_n if_p if_n
X1 tank_p rf_p emit_p gnd npn13g2 nx=1
X2 tank_n rf_n emit_n gnd npn13g2 nx=1
X3 tank_n rf_n emit_n gnd npn13g2 nx=1
X4 tank_p rf_p emit_p gnd npn13g2 nx=1
X5 tank_n rf_n emit_n gnd npn13g2 nx=1
X6 tank_p rf_p emit_p gnd npn13g2 nx=1
X7 tank_p rf_p emit_p gnd npn13g2 nx=1
X8 tank_n rf_n emit_n gnd npn13g2 nx=1
XQ4 if_p lo_n tank_p gnd npn13g2 nx=1
XQ3 if_n lo_p tank_p gnd npn13g2 nx=1
XQ6 if_n lo_n tank_n gnd npn13g2 nx=1
XQ5 if_p lo_p tank_n gnd npn13g2 nx=1
X13 emit_p gnd gnd rppd l=0.73u w=4u b=0
X14 emit_n gnd gnd rppd l=0.73u w=4u b=0
X15 gnd gnd gnd rppd l=0.73u w=4u b=0
X17 bleed_p tank_p gnd rppd l=7.445u w=2u b=0
X18 tank_n bleed_n gnd rppd l=7.445u w=2u b=0
X19 bleed_p vb_bleed vdd vdd sg13_hv_pmos w=20u l=0.6u
X20 vdd vb_bleed bleed_n vdd sg13_hv_pmos w=20u l=0.6u
X21 vdd if_p gnd rppd l=10.915u w=2u b=0
X22 if_n vdd gnd rppd l=10.915u w=2u b=0
X25 vdd if_p cap_cmim l=8.2u w=8.2u
Cw1 rf_p gnd 2e-15
Cw2 rf_n gnd 1e-15
Cw3 lo_p lo_n 1e-15
Cw4 tank_p gnd 3e-15
Cw5 tank_n gnd 3e-15
Cw6 if_p gnd 4e-15
Cw7 if_n vdd 4e-15
Cw8 emit_p gnd 1e-15
Cw9 emit_n gnd 1.5e-15
.ends
