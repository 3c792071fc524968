# Design notes

These notes record how the first cut was sized and what went wrong on the way. Every figure names
the bench and corner that made it, and every figure here comes from the schematic (kit devices,
estimated wire loads), since no block is drawn yet. Block benches run with
`make block BENCH=benches/blocks/NAME.sp CORNER=...`.

## RF path

### Operating point

Taken from the last 10 ns of the `rf_conversion` transient (I cell; the Q cell is within 1%), not
from an operating point, so self-heating and the LO's rectification are included.

| Device | tt Ic (uA) | tt Vce mean / max (V) | slow Ic (uA) | slow Vce mean / max (V) |
|---|---|---|---|---|
| gm pair Q1, Q2 (core) | 1498 | 0.767 / 0.817 | 1472 | 0.501 / 0.551 |
| quad Q3 to Q6 (core), each | 188.5 | 1.077 / 1.167 | 171.9 | 1.215 / 1.311 |
| reference Q1 (bias) | 99.7 | 0.751 | 99.7 | 0.829 |
| unit feed Q2 (bias) | 129.0 | 1.179 / 1.182 | 129.1 | 0.954 / 0.957 |
| gm replica Q3 (bias) | 376.5 | 0.834 | 373.2 | 0.898 |
| buffer replica Q4 (bias) | 256.4 | 0.820 | 255.2 | 0.886 |
| LO bias sink Q5 (bias) | 128.9 | 0.904 | 129.0 | 0.638 |

The bleed fraction (bleeder current over gm current) is 0.748 at tt, 0.767 at slow and 0.725 at
fast. The headroom stack, mean (min to max) in volts:

| Node | tt | slow |
|---|---|---|
| gm emitter (degeneration) | 0.112 | 0.120 |
| gm base | 0.946 | 1.018 |
| tank = quad common emitter | 0.879 (0.824 to 0.923) | 0.621 (0.564 to 0.665) |
| quad base | 1.614 (1.467 to 1.762) | 1.412 (1.260 to 1.566) |
| IF output of the core | 1.957 (1.937 to 1.978) | 1.836 (1.816 to 1.858) |
| bleeder drain | 1.997 | 1.845 |

At the slow corner the gm pair keeps 0.50 V of Vce, which is the tightest spot of the stack. The
quad's Vce follows its Vbe with temperature (1.08 V at tt, 1.22 V at slow, 0.93 V at fast) because
vb_lo tracks the supply and the load drop but not temperature. We kept it that way: a bias that also
tracked temperature would leave about 0.35 V on the gm pair when cold.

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

## Design failures

| What was seen | Cause | Fix |
|---|---|---|
| Quad current 16% low (0.316 mA) in the first operating point | the gm base current came out of the replica feed, whose PMOS ran at another Vds than the bleeders | unit current trimmed and a resistor added so the replica feed's Vds follows the bleeders' |
| Bleed fraction 0.726 at fast to 0.788 at slow | a 2.25 kohm replica resistor pushed the replica feed PMOS near triode (0.46 V) at slow | replica resistor 1.6 kohm; the spread is now 0.725 to 0.767 |
| Core gain 16.1 dB open-circuit, under the 17 to 18 dB aim | 0.5 dB in the input coupling, 0.3 dB of gm short of 10 mS, 1.4 dB lost at the tank to the bleeder paths (an ideal current source in their place gave back 1.05 dB) | bleeder isolation 750 ohm to 1 kohm with wider bleeders, load 1.3 to 1.45 kohm (+0.95 dB), RF coupling 1 to 2 pF (+0.25 dB): 17.6 dB |
| The plan's 2.5 nH did not resonate the tank | 17.5 fF is the capacitance a side; across the inductor it is 9.6 fF | 3.0 nH, chosen at the transient's gain peak |
| A 48 GHz common-mode resonance (the plan's fallback) gave +0.1 dB at 14 fF and -0.25 dB at 10 fF | the node is already fast enough (see above) | not used |

## Open points

The bias draws 0.99 mA with iref, against 0.6 mA in the plan's budget, because the gm replica runs
at the gm pair's own current density (0.375 mA) and the buffer replica at 0.25 mA. Power is still
far inside its row.
