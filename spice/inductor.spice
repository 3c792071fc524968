* Lumped resonant inductor, series loss set for the Q at 24 GHz

.subckt res_inductor p n l=2.5n q=20
l1 p mid {l}
r1 mid n {2*3.14159265*24e9*l/q}
.ends res_inductor
