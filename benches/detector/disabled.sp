detector disabled: supply current, and the pins' swing with the chain, its input network alone, or nothing
.include benches/detector/fixture.spice
.options method=gear reltol=1e-4

.param enable_at_start=0 t_enable=1
Vdrive drive 0 10m

* two more IF buffers on the same drive: one with the input network alone, one bare
xsource_network vdd drive net_p net_n vb_network if_source
xin_network net_p net_n network_in_p network_in_n 0 0 detector_input
xsource_bare vdd drive bare_p bare_n vb_bare if_source

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(net_p) v(net_n) v(bare_p) v(bare_n) v(rssi) i(vdet)
tran 50p 300n 0 50p
rusage trantime tranpoints
let chain = v(if_p) - v(if_n)
let network = v(net_p) - v(net_n)
let bare = v(bare_p) - v(bare_n)
let supply = i(vdet)
wrdata disabled.dat chain network bare supply v(rssi)

let current = -1e9
let a_chain = -1
let a_network = -1
let a_bare = -1
meas tran current avg i(vdet) from=100n to=300n
meas tran a_chain pp chain from=200n to=300n
meas tran a_network pp network from=200n to=300n
meas tran a_bare pp bare from=200n to=300n
if current < -1e8 or a_chain < 0 or a_network < 0 or a_bare < 0
  echo "error: a measure failed"
  quit 1
end
let disabled_ua = 1e6*current
let chain_vs_network_db = 20*log10(a_chain/a_network)
let network_vs_bare_db = 20*log10(a_network/a_bare)
print disabled_ua
print chain_vs_network_db
print network_vs_bare_db
.endc
.end
