# Design notes

These notes record how the first cut was sized and what went wrong on the way. Every figure names
the bench and corner that made it, and every figure here comes from the schematic (kit devices,
estimated wire loads), since no block is drawn yet. Block benches run with
`make block BENCH=benches/blocks/NAME.sp CORNER=...`.

## RF path

### Operating point

Taken from the last 10 ns of a whole-mixer transient (`operating_point`, the conversion bench's
circuit and stimulus), not from an operating point, so self-heating and the LO's rectification are
included. Each pair is symmetric within 0.1%, so one device of each pair is shown; the Q cell is
within 1% of the I cell. Vce is the mean over the IF period and the peak over the whole transient.

| Device | tt Ic (uA) | tt Vce mean / peak (V) | slow Ic (uA) | slow Vce mean / peak (V) |
|---|---|---|---|---|
| gm pair, I cell | 1497.9 | 0.767 / 0.917 | 1472.2 | 0.501 / 0.660 |
| quad, I cell, each | 188.6 | 1.074 / 1.164 | 172.0 | 1.211 / 1.309 |
| gm pair, Q cell | 1497.7 | 0.761 / 0.807 | 1472.0 | 0.495 / 0.542 |
| quad, Q cell, each | 188.0 | 1.084 / 1.170 | 171.5 | 1.221 / 1.312 |
| bias reference | 99.7 | 0.751 | 99.7 | 0.829 |
| bias unit feed | 129.0 | 1.179 / 1.182 | 129.1 | 0.954 / 0.957 |
| bias gm replica | 376.5 | 0.834 | 373.2 | 0.898 |
| bias buffer replica | 256.4 | 0.820 | 255.3 | 0.886 |
| bias LO sink | 128.9 | 0.904 | 129.0 | 0.638 |
| buffer follower | 992.5 | 1.208 / 1.226 | 998.6 | 1.249 / 1.272 |
| buffer tail | 994.4 | 0.837 / 0.860 | 1000.4 | 0.629 / 0.652 |

Each bleeder carries 1120.5 uA at tt and 1128.1 uA at slow, a bleed fraction of 0.748 and 0.766.
The headroom stack of the I cell, mean (min to max) in volts:

| Node | tt | slow |
|---|---|---|
| gm emitter (degeneration) | 0.112 (0.109 to 0.117) | 0.120 (0.115 to 0.124) |
| gm base | 0.946 (0.941 to 0.950) | 1.018 (1.013 to 1.023) |
| tank = quad common emitter | 0.879 (0.823 to 0.923) | 0.620 (0.563 to 0.665) |
| quad base (LO bias 1.614 and 1.412) | 1.614 (1.467 to 1.762) | 1.412 (1.260 to 1.566) |
| IF output of the core | 1.953 (1.927 to 1.979) | 1.832 (1.805 to 1.859) |
| bleeder drain | 1.996 (1.992 to 1.999) | 1.845 (1.841 to 1.848) |

At the slow corner the gm pair keeps 0.50 V of Vce, which is the tightest spot of the stack. The
quad's Vce follows its Vbe with temperature (1.07 V at tt, 1.21 V at slow) because vb_lo tracks the
supply and the load drop but not temperature. We kept it that way: a bias that also tracked
temperature would leave about 0.35 V on the gm pair when cold. The largest Vce of any npn over the
conversion transient is 1.23 V at tt, 1.31 V at slow and 1.41 V at fast (the bias unit feed).

### Quad common emitter and LO swing

Over one LO period at tt (`rf_conversion`, I cell) the tank node ripples 92 mV peak to peak at
48 GHz. Around each LO zero crossing the current of one quad pair drops to 91 to 110 uA (mean
377 uA) and then overshoots to about 670 uA. It stays under 150 uA for 4 to 5 ps of each 20.8 ps
half-period, far less than the half of each half-period that the review feared with 35 fF on the
node. The 100 MHz output current is 0.64 of the 24.1 GHz current entering the quad, which is the
ideal 2/pi, so switching costs nothing measurable.

| t (ps) | LO at bases (mV) | tank (mV) | Q3 (uA) | Q4 (uA) | Q3 + Q4 (uA) | gm Q1 (uA) |
|---|---|---|---|---|---|---|
| 0 | -18 | 844 | 18 | 92 | 110 | 1482 |
| 6 | 219 | 865 | 619 | 5 | 624 | 1521 |
| 12 | 290 | 922 | 433 | -1 | 432 | 1460 |
| 18 | 138 | 886 | 152 | -5 | 147 | 1453 |
| 24 | -118 | 830 | 22 | 335 | 357 | 1501 |
| 30 | -285 | 900 | 2 | 642 | 644 | 1557 |
| 36 | -233 | 907 | -4 | 322 | 318 | 1519 |

Gain against the LO swing at the quad bases (`rf_lo_sweep`, tt, core loaded by 1 kohm and 3.2 pF a
side):

| Swing at the bases (mV peak, differential) | 99 | 164 | 230 | 294 | 395 | 527 |
|---|---|---|---|---|---|---|
| Gain (dB) | 8.22 | 9.95 | 10.41 | 10.55 | 10.58 | 10.53 |

We chose 294 mV, which is 0 dBm through a 2/3 tap of the 50 ohm LO termination. It is 0.03 dB
under the peak, and 230 mV would cost 0.15 dB.

### Tank

The tank node carries 17.5 fF a side, 9.6 fF across the inductor (`rf_tank`, tt). The quad
emitters load the tank to about 165 ohm, so the gain moves by less than 0.1 dB from 2.5 to 4.4 nH.
The inductor is 3.0 nH with Q = 20 at 24 GHz.

## IF path

The RC arm (I) is 2 kohm in series with the core's 1.45 kohm load and 438 fF across the arm. The
CR arm (Q) is 182 fF in series plus the phase array, with 8 kohm from each side to the I arm's
common mode, which a 40 kohm pair taps off the RC arm. Both arms drive the summing node through
8 kohm at mid-scale, and the buffer's followers sit on that node. The network was sized for exact
quadrature with equal weight at mid-scale for an error-free LO, so that either sign of the LO
generator's 3 degree error leaves the same range on both sides.

The phase array has binary cap_cmim units of 5.3 fF to 85 fF with PMOS switches. A PMOS at
|Vgs| = 2 V has about 9.7 kohm um of on-resistance (kit model, tt), so each switch is sized for
under 5% of its unit's reactance at 100 MHz. The gain code switches binary rhigh conductance units
in parallel with the fixed Q summing resistor, each unit shortened by its switch's on-resistance.
In both arrays a bit at vdd takes its unit out.

`if_chain` (the network, summer and buffer from sources of 1.45 kohm, into 1 pF a side) gives,
for the Q arm's contribution over the I arm's against exact quadrature:

| Figure | tt | slow | fast |
|---|---|---|---|
| Amplitude and phase error at mid-scale | 0.00 dB, -0.07 deg | +0.58 dB, -1.50 deg | -0.66 dB, +1.76 deg |
| Phase code 0 to 31 | -9.8 to +13.3 deg | -10.6 to +11.8 deg | -8.3 to +14.7 deg |
| Phase step, smallest to largest | 0.52 to 1.09 deg | 0.49 to 1.12 deg | 0.55 to 1.02 deg |
| Gain code 0 to 31 | +2.9 to -6.3 dB | +3.5 to -5.0 dB | +2.1 to -7.8 dB |
| Gain step, smallest to largest | 0.10 to 0.73 dB | 0.10 to 0.58 dB | 0.09 to 0.94 dB (code 23 missing) |
| Loss from the sources to the output, wanted tone | 6.0 dB | 6.4 dB | 5.8 dB |

Both codes are monotonic at every corner. The phase code reaches at least 9 degrees on each side
of its own mid-scale at every corner, which covers the LO's unsigned 3 degree error and the arms'
spread. The gain code does not yet meet its plan: the loading of the CR arm by the Q summing
conductance compresses the upper end, so it reaches only 2.7 to 2.9 dB above its own mid-scale,
and its steps grow to 0.6 to 0.9 dB at the low-weight end against the 0.3 dB aim. Both are listed in `signoff/pending`. Gain code 23 of the fast sweep gave no result
(the run log shows no error), which is also still to be explained.

### Why the gain code falls short

`trim_devices` measures the parts that any trim array here is built from, at the 2 V IF common
mode and 100 MHz:

| Figure | tt | slow | fast |
|---|---|---|---|
| hv PMOS on-resistance, w = 1 um, l = 0.4 um, \|Vgs\| = 2 V (kohm) | 7.57 | 7.59 | 7.49 |
| hv PMOS capacitance, w = 10 um, drain and source tied, on / off (fF) | 30.7 / 9.4 | 30.7 / 9.8 | 30.8 / 9.0 |
| rppd w = 0.5 um, l = 80 um: resistance (kohm) and capacitance seen at one end (fF) | 40.8, 3.84 | 44.4, 3.84 | 37.1, 3.84 |
| rppd w = 1 um, l = 80 um: resistance (kohm) and capacitance seen at one end (fF) | 20.6, 5.67 | 22.5, 5.67 | 18.8, 5.67 |

An on switch therefore costs about 3 fF per um of width whatever its on-resistance, about 23 ps of
RC, and a large rppd carries about 0.1 fF per kohm at each end. A numpy phasor model of the
network (a design aid, not kept in the tree) was then used to search switched-resistor gain laws.
Adding equal conductance or equal resistance per code cannot give a law symmetric in dB about
code 16: one side reaches about 6.9 dB while the other stops near 2.6 to 4 dB, which is what the
first cut shows. The best law found chains binary series segments with binary parallel units on
all five bits and reaches +-4.05 dB with a largest step of 0.28 to 0.29 dB, but only with ideal
parts. Its smallest unit must change the path by about 3%, which takes a 0.6 to 0.8 Mohm parallel
unit or a 0.5 to 0.7 kohm series segment behind a 10 to 20 um switch. With the parasitics above
the model's loss grows from 6.5 dB to 11 to 16 dB, and raising or lowering the impedance level does
not help, since the switches' RC is fixed and large resistors only get worse. A gain code on the
Q summing resistor that meets +-4 dB in 0.3 dB steps without giving up several dB of conversion
gain was not found. The ways out change the plan (capacitive amplitude trim at the CR arm's output,
trim at the Q core's load, or coarser steps), so they are left open in `signoff/pending`.

The same model shows two couplings that the search must live with. The Q summing path sees the CR
arm's complex output impedance, so the gain code moves the Q phase by about 3 degrees each way over
its range. And equal capacitor steps over +-9 degrees give phase steps in a ratio of about 2 to 1,
as the first cut shows (0.52 to 1.09 degrees); truly even phase steps would need capacitance
stepping by ratio.

## Whole mixer

The figures of the README come from `signoff run signoff/mixer.toml` on the schematic netlists. A
few facts from the same run that the table does not show:

- At tt the wanted 24.1 GHz tone converts with 11.16 dB and the 23.9 GHz image with -15.2 dB (trim
  bench), so the crossed Q IF makes the summer select the wanted sideband. With the Q IF uncrossed
  (the planted fault `q_if_not_crossed`) the gain row fails, as the review predicted.
- One whole-mixer transient of 25 ns at a 1 ps maximum step takes 61.8 s of analysis time at tt,
  with 28,911 time points (conversion bench, ngspice's own count, run alongside the other benches
  of the sign-off run on 8 cores). In that run the spec check took 472 s and the planted fault
  74 s of wall time. The whole `.ci/run` on a clean clone (tool install, build, tests and the
  sign-off run) took 497 s, inside the 30 minute aim.
- The double-sideband noise figure is an estimate. It adds the front end's noise factor at the tank
  near 24.1 GHz, scaled by pi^2/8 for the harmonic folding of a square-wave switch, to the IF side's
  output noise at 100 MHz referred to both sidebands through the measured conversion gain. Both
  .noise runs take the LO at rest, which leaves the quad at its balanced and noisiest point and
  counts its noise in both parts, so the estimate errs high.

## Design failures

| What was seen | Cause | Fix |
|---|---|---|
| Quad current 16% low (0.316 mA) in the first operating point | the gm base current came out of the replica feed, whose PMOS ran at another Vds than the bleeders | unit current trimmed and a resistor added so the replica feed's Vds follows the bleeders' |
| Bleed fraction 0.726 at fast to 0.788 at slow | a 2.25 kohm replica resistor pushed the replica feed PMOS near triode (0.46 V) at slow | replica resistor 1.6 kohm; the spread is now 0.725 to 0.767 |
| Core gain 16.1 dB open-circuit, under the 17 to 18 dB aim | 0.5 dB in the input coupling, 0.3 dB of gm short of 10 mS, 1.4 dB lost at the tank to the bleeder paths (an ideal current source in their place gave back 1.05 dB) | bleeder isolation 750 ohm to 1 kohm with wider bleeders, load 1.3 to 1.45 kohm (+0.95 dB), RF coupling 1 to 2 pF (+0.25 dB): 17.6 dB |
| The plan's 2.5 nH did not resonate the tank | 17.5 fF is the capacitance a side; across the inductor it is 9.6 fF | 3.0 nH, chosen at the transient's gain peak |
| First IF sizing left 6 degrees of phase error and half the phase range | the hand model had no switch parasitics and no buffer load | network retuned in the `if_chain` bench itself |
| Gain code not monotonic, +1.2 dB at the 15 to 16 step | 1 um switches have about 10 kohm on, comparable to the 10 kohm MSB unit | switches scaled with their units, units shortened by the on-resistance |
| Wider gain switches (2 to 33 um) cost 1.3 dB of conversion gain | their drain capacitance sits on the high-impedance summing node | kept at 1 to 8 um, with the on-resistance taken out of each unit |
| The noise bench's .noise runs aborted ("ac input not found") | the RF source had no AC value | `ac 1` on the RF source of the bench fixture |
| The noise bench then kept no noise data | the transient's `save` list also limits what .noise keeps | the .noise runs come first, the saves last |
| A 48 GHz common-mode resonance (the plan's fallback) gave +0.1 dB at 14 fF and -0.25 dB at 10 fF | the node is already fast enough (see above) | not used |

## Open points

The bias draws 0.99 mA with iref, against 0.6 mA in the plan's budget, because the gm replica runs
at the gm pair's own current density (0.375 mA) and the buffer replica at 0.25 mA. Power is still
far inside its row.
