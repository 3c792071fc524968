noise: double-sideband noise figure of the whole mixer, an estimate from .noise
.include spice/mixer.spice
.include benches/mixer_fixture.spice
.options method=gear reltol=1e-4

* ngspice has no periodic noise analysis, so the figure is pieced together:
* conversion gain from a transient, the front end's noise factor at 24.1 GHz at the I cell's
* tank, and the IF side's output noise at 100 MHz. Both .noise runs take the LO at rest, which
* leaves the quad balanced, its noisiest point, so the estimate errs high.

.control
set wr_singlescale
set wr_vecnames
set sqrnoise

* front end at the RF: the source's share of the I cell's tank noise
noise v(xdut.xi.tank_p, xdut.xi.tank_n) Vrf_p lin 1 24.1e9 24.1e9 1
let total = onoise_spectrum
let source = onoise_rrf_p + onoise_rrf_n
wrdata front.dat total source
destroy all

* IF side at 100 MHz
noise v(if_p, if_n) Vrf_p lin 1 100e6 100e6 1
let total = onoise_spectrum
wrdata back.dat total
destroy all

* conversion gain from the source's open-circuit voltage; the saves come last, since they
* would also limit what .noise keeps
save v(rfs_p) v(rfs_n) v(if_p) v(if_n)
tran 1p 25n 0 1p
let rfs = v(rfs_p) - v(rfs_n)
let if = v(if_p) - v(if_n)
wrdata gain.dat rfs if
.endc
.end
