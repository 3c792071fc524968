# Design notes

These notes record how the mixer was sized and what went wrong on the way. Every figure names the
bench and corner that made it, and whether it comes from the schematic (kit devices, estimated wire
loads between blocks) or from the extracted layout of the Gilbert core, which is the only block
drawn so far. Block benches run with `make block BENCH=benches/blocks/NAME.sp CORNER=...` on the
schematic netlists.

## RF path

### Operating point

The tables of this section and the next come from the first cut (one Nx = 4 gm device a side,
75 ohm of degeneration, schematic). The later changes to the gm pair are described under its own
heading below. Taken from the last 10 ns of a whole-mixer transient (`operating_point`, the conversion bench's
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

### Gm pair

The drawn core uses the kit's fixed npn13G2 cell, so each gm device is four Nx = 1 units in
parallel, and the schematic shows the same four. At tt the split moved the conversion gain by
-0.04 dB (conversion bench, schematic). The degeneration went from 75 to 65 ohm, with the bias's gm
replica resistor scaled with it, to buy back the 0.6 dB that the re-centred IF network costs (see
below). By hand that raises gm_eff from about 10 to 11 mS, and the RF current at -20 dBm from 60
to about 65% of the quad current. Compression stays under 0.03 dB at every corner (compression
bench, extracted core).

### Tank

The drawn core puts about 12 fF of wiring on each tank node, against the 2 fF that the first cut
estimated, so the inductor was chosen again on the extracted core. Conversion gain at tt (conversion
bench, extracted core, first-cut IF network, `signoff sim ... --at l_tank=...`):

| Inductance (nH) | 1.5 | 1.8 | 2.1 | 2.4 | 2.7 | 3.0 | 3.3 | 3.6 |
|---|---|---|---|---|---|---|---|---|
| Gain (dB) | 10.86 | 10.93 | 10.91 | 10.81 | 10.76 | 10.72 | 10.68 | 10.65 |

The quad emitters load the tank heavily, so the peak is flat. We use 1.9 nH with Q = 20 at 24 GHz.

## IF path

The RC arm (I) is 2 kohm in series with the core's 1.45 kohm load and 497 fF across the arm. The
CR arm (Q) is 147 fF in series plus the phase array, with 8 kohm from each side to the I arm's
common mode, which a 40 kohm pair taps off the RC arm. The arms drive the summing node through
8 kohm (I) and 7.9 kohm plus the gain array (Q), and the buffer's followers sit on that node. The
network is centred on the whole mixer's own imbalance rather than on its own quadrature, as the next
section explains, so at mid-scale the IF chain alone reads about 7 degrees away from quadrature.

The phase array has binary cap_cmim units of 5.3 fF to 85 fF with PMOS switches. A PMOS at
|Vgs| = 2 V has about 9.7 kohm um of on-resistance (kit model, tt), so each switch is sized for
under 5% of its unit's reactance at 100 MHz. The gain code switches binary rhigh conductance units
in parallel with the fixed Q summing resistor, each unit shortened by its switch's on-resistance.
In both arrays a bit at vdd takes its unit out.

`if_chain` (the network, summer and buffer from sources of 1.45 kohm, into 1 pF a side, schematic)
gives, for the Q arm's contribution over the I arm's against exact quadrature:

| Figure | tt | slow | fast |
|---|---|---|---|
| Amplitude and phase at mid-scale | +0.03 dB, +6.77 deg | +0.80 dB, +5.09 deg | -0.84 dB, +8.62 deg |
| Phase code 0 to 31, about mid-scale | -10.8 to +15.0 deg | -10.3 to +15.3 deg | -10.9 to +14.1 deg |
| Phase step, smallest to largest | 0.58 to 1.23 deg | 0.54 to 1.30 deg | 0.60 to 1.11 deg |
| Gain code 0 to 31, about mid-scale | +2.8 to -6.1 dB | +2.8 to -5.4 dB | +2.6 to -6.9 dB |
| Gain step, smallest to largest | 0.09 to 0.71 dB | 0.10 to 0.57 dB | 0.09 to 0.91 dB |
| Loss from the sources to the output, wanted tone | 6.7 dB | 7.1 dB | 6.5 dB |

Both codes are monotonic at every corner. Neither code is a uniform law. The Q summing path sees the
CR arm's complex output impedance, so the gain code also turns the Q phase, and equal capacitor
steps give phase steps that grow by about 2 to 1 across the range. The two codes together form a
skewed lattice of Q/I ratios, and what matters is how close its best point comes to any imbalance
the mixer can have. That reach is tabulated below against the measured imbalances.

`trim_devices` measures the parts that the arrays are built from, at the 2 V IF common mode and
100 MHz (schematic):

| Figure | tt | slow | fast |
|---|---|---|---|
| hv PMOS on-resistance, w = 1 um, l = 0.4 um, \|Vgs\| = 2 V (kohm) | 7.57 | 7.59 | 7.49 |
| hv PMOS capacitance, w = 10 um, drain and source tied, on / off (fF) | 30.7 / 9.4 | 30.7 / 9.8 | 30.8 / 9.0 |
| rppd w = 0.5 um, l = 80 um: resistance (kohm) and capacitance seen at one end (fF) | 40.8, 3.84 | 44.4, 3.84 | 37.1, 3.84 |
| rppd w = 1 um, l = 80 um: resistance (kohm) and capacitance seen at one end (fF) | 20.6, 5.67 | 22.5, 5.67 | 18.8, 5.67 |

An on switch costs about 3 fF per um of width whatever its on-resistance, and a large rppd carries
about 0.1 fF per kohm at each end. Wider gain switches on the summing node cost conversion gain,
which is why the gain units stay small and the gain steps uneven.

## I/Q imbalance at mid-scale

### Measuring it

The imbalance is the ratio of the two arms' short-circuit currents into the summing node for the
image tone, G_Q·V_Q over G_I·V_I, taken as i_k·V_k/(V_k - V_s) from a current probe on each arm and
the arm and summing voltages. The ratio is -1 when the image cancels. The trim bench prints its
magnitude in dB as `imbalance_db` and its angle less 180 degrees as `imbalance_deg`.

The probes must sit at the summing end of each path. We first put them at the arm end, where they
read -0.16 dB and -1.0 degrees at tt while the output's 26.3 dB of rejection called for about
6 degrees (trim bench, first-cut network, schematic). The Q summing path (an 83 um rppd, five rhigh units and their switches) carries tens of
fF of body and junction capacitance, which takes a quadrature current at the arm end that never
reaches the summing node. `if_imbalance` (the IF chain alone at mid-scale, both arms driven as the
image drives them, tt, schematic) shows the size of it against the exact ratio, which it reads with
the summing node shorted:

| Probes | Imbalance |
|---|---|
| Summing node shorted (exact) | +0.03 dB, +6.77 deg |
| At the summing end, as the trim bench reads them | +0.42 dB, +7.23 deg |
| At the arm end | +0.28 dB, +12.96 deg |

The summer now holds four zero-volt probes at the summing end (`vi_p`, `vi_n`, `vq_p`, `vq_n`). The
formula is exact for a plain conductance, and the gain switches' capacitance at the summing end
leaves an error that grows with the image left at the summing node. Here the IF chain alone leaves
6.8 degrees uncancelled and the error is 0.39 dB and 0.46 degrees. In the whole mixer at mid-scale
the image mostly cancels and the error is smaller, but the model must take the imbalance by the
same formula from its own node values, so that both sides of the model rows read alike.

### Where it comes from

With the final network at tt (schematic):

| Case | Bench | Imbalance | Untrimmed rejection |
|---|---|---|---|
| IF chain alone, sources of 1.45 kohm | `if_imbalance` | +0.03 dB, +6.77 deg | |
| IF chain, 130 fF more at each source | `if_imbalance` | +0.01 dB, +5.17 deg | |
| Whole mixer, LO without error | `lo_error` | +0.22 dB, +4.97 deg | 28.0 dB |
| Whole mixer, LO with its 3 degree and 0.5 dB error | `trim` | +0.02 dB, +1.81 deg | 37.1 dB |

The network is built 6.8 degrees ahead of its own quadrature. The cores take 1.8 degrees and add
0.19 dB. Most of that is their output capacitance: the IF chain drives its arms from a pure
1.45 kohm, while each core's output also carries its 100 fF filter, the quad's collector
capacitance and the IF wiring, and with 130 fF at each source the RC and CR arms, which load their
sources differently, move by 1.6 degrees. The LO's error takes another 3.2 degrees and 0.20 dB. Its
3 degrees of phase pass straight through, and the Q quad switching on a 0.5 dB smaller LO adds a
little more. On the first-cut network, which was centred on its own quadrature, these terms added
up to -5.84 degrees and -0.36 dB at tt, or 26.3 dB.

### Re-centring

The network was moved so that mid-scale cancels the imbalance at tt, LO error included. We split
the shift between the arms rather than put it all on one, because an arm pushed 6 to 7 degrees past
its 45 degree point loses a large part of its output. The RC arm's shunt cap went from 438 to
497 fF (the I arm lags about 3 degrees more), the CR arm's fixed cap from 182 to 147 fF (the Q arm
leads about 3 degrees more), and the fixed Q summing resistor from 84.3 to 83 um to level the
amplitudes. The cost is 0.6 dB of wanted gain, which the lower degeneration buys back. The values
were found on the IF chain and checked on the whole mixer.

Trim bench at mid-scale after the change (`signoff run signoff/mixer.toml`, extracted core):

| Corner | Imbalance | Untrimmed rejection | Wanted gain |
|---|---|---|---|
| tt | +0.05 dB, +1.22 deg | 40.4 dB | 11.07 dB |
| slow | +0.88 dB, -2.84 deg | 25.7 dB | 10.92 dB |
| fast | -0.98 dB, +6.81 deg | 23.5 dB | 11.05 dB |

The corners do not sit within 2 degrees of tt, as the review expected, but 4.1 degrees away at slow
and 5.6 degrees at fast, with 0.8 and 1.0 dB of amplitude. tt lies near the middle of the two, so
mid-scale is where it should be. About 1.7 to 1.9 degrees of the spread is the network's own (the
IF chain's mid-scale reading moves to +5.09 degrees at slow and +8.62 degrees at fast, from +6.77 at
tt), and the rest comes with the cores. Every corner lies inside the codes' reach, as the next
table shows.

### Reach of the codes

`if_lattice` runs the IF chain at all 1024 code pairs at one corner (schematic), and
`python3 -m mixer_measure.lattice build/run/CORNER/if_lattice/run.log --imbalance=DB,DEG` moves
a measured mid-scale imbalance by each pair's Q/I step and prints the best pair and its rejection.
The worst best-code rejection over a box of imbalances shows how much is left in hand.

| Figure | tt | slow | fast |
|---|---|---|---|
| Phase code 0 to 31 about mid-scale | -10.8 to +15.0 deg | -10.3 to +15.3 deg | -10.9 to +14.1 deg |
| Gain code 0 to 31 about mid-scale | +2.8 to -6.1 dB | +2.8 to -5.4 dB | +2.6 to -6.9 dB |
| Worst best-code rejection within +-1.5 dB and +-6 deg | 39.7 dB | 40.5 dB | 39.4 dB |
| Worst best-code rejection within +-1.5 dB and +-8 deg | 39.6 dB | 39.8 dB | 39.3 dB |
| Measured imbalance (trim bench, extracted core) | +0.05 dB, +1.2 deg | +0.88 dB, -2.8 deg | -0.98 dB, +6.8 deg |
| Best code pair (phase, gain) and its rejection | 15, 16: 41.9 dB | 20, 18: 47.7 dB | 7, 15: 46.9 dB |

The phase and gain rows were run again with `make block` on commit 8fdef56 and gave the same
figures, in 78, 78 and 187 CPU-s at tt, slow and fast. These rejections come from the imbalance
alone, on the IF chain's steps, with no model error. They leave out the small difference between the
wanted and image conversion gains, which is why the lattice gives 39.2 dB at tt for mid-scale where
the trim bench measured 40.4 dB. The best code at tt gains little, because mid-scale already sits
within one phase step of the best point. No corner needs a code at 0 or 31.

### Mismatch

The eight fixed-seed samples at tt (trim bench, extracted core, best code on the tt lattice):

| Sample | Imbalance | Untrimmed rejection | Best code pair and its rejection |
|---|---|---|---|
| 1 | -0.38 dB, +0.12 deg | 34.4 dB | 15, 14: 43.4 dB |
| 2 | +0.08 dB, +0.90 deg | 41.8 dB | 15, 16: 41.0 dB |
| 3 | -0.01 dB, +1.20 deg | 40.6 dB | 15, 16: 45.1 dB |
| 4 | +0.09 dB, +1.94 deg | 36.1 dB | 14, 17: 49.4 dB |
| 5 | -0.18 dB, +0.98 deg | 38.5 dB | 14, 16: 46.7 dB |
| 6 | +0.34 dB, +0.99 deg | 34.6 dB | 16, 17: 46.7 dB |
| 7 | +0.17 dB, +2.44 deg | 33.8 dB | 14, 17: 48.1 dB |
| 8 | -0.37 dB, +0.20 deg | 34.5 dB | 15, 14: 42.8 dB |

Every sample lies within 1.3 degrees and 0.4 dB of the nominal tt imbalance, well inside the
4 degrees the plan allowed and inside the codes' reach. The first cut's samples gave 22 to 30.5 dB,
and almost all of that was the offset that the re-centring removed.

## Settling

The trim bench measures one IF period at the end of each transient, so the start-up residue of
the image output must be far below the wanted tone by then. `settling` runs the trim bench's wanted
and image pair for 80 ns at the slow corner (schematic, first-cut network), and
`python3 -m mixer_measure.post settling` compares each one-period window with the last one:

| Window ends at (ns) | 15 | 20 | 25 | 30 | 35 | 40 | 50 |
|---|---|---|---|---|---|---|---|
| Image residue against the wanted tone (dB) | -27.6 | -39.5 | -51.2 | -63.0 | -75.8 | -88.4 | -101.8 |

The residue falls about 12 dB every 5 ns and passes 70 dB at 33 ns. The trim bench therefore runs
35 ns and measures from 25 to 35 ns. The settled rejection at slow was 22.20 dB, where the first
cut's 25 ns run printed 22.47 dB.

## Drawn core

`layout/gilbert_core.tcl` places the kit's cells in Magic and wires them (`make layout`). The gm
units form one row in the order A B B A B A A B, which is common-centroid and also a mirror image
about the cell's axis. The quad is a 2 by 2 block with the two devices of each IF output on a
diagonal. The bleeders are mirrored at the outer sides, and the degeneration and load resistors
each sit between two shorted dummies. The tank and IF pairs run in mirrored Metal3 lanes with one
crossover on the axis. Every port reaches the cell edge: RF and LO at the bottom on Metal5, IF at
the top on Metal5, the tank pins on the two sides where the inductor sits, vdd and gnd as full-width
Metal3 straps.

| Figure, first drawing | Value |
|---|---|
| Size | 63.2 by 63.6 um (4020 um2) |
| DRC, the kit's KLayout deck | no errors (density and antenna rules not run on this cell) |
| LVS, Magic and netgen against the schematic | match |
| Extracted capacitance, tank_p and tank_n | 11.95 and 11.88 fF |
| Extracted capacitance, if_p and if_n | 9.74 and 9.68 fF |
| Extracted capacitance, rf_p and rf_n | 14.03 and 12.06 fF |
| Extracted capacitance, lo_p and lo_n | 5.59 and 4.30 fF |
| All wiring | 206 fF |
| `core_gain`, extracted (schematic): tt, slow, fast | 11.33 (11.32), 11.23 (11.31), 11.33 (11.20) dB |

The size, DRC, LVS and gain come from `signoff run signoff/gilbert_core.toml` (the `core_gain`
schematic figures from `signoff sim ... --schematic`), the capacitances from the netlist that
`signoff extract signoff/gilbert_core.toml` writes. The planted fault
`quad_lower_collectors_crossed` swaps the lower quad collectors in the script, and LVS catches it.
The RF and LO feeds of this first drawing were not mirror images; the reliability rework at the end
of these notes redrew the wiring. `doc/gilbert_core_layout.png` is the present drawing and
`doc/gilbert_core_schematic.png` the schematic it is checked against (`make pictures`).

## Whole mixer

Both cores are the extracted layout in every whole-mixer bench of the sign-off run, and the other
blocks are schematics with estimated wire loads between them. Against the schematic core
(`signoff sim signoff/mixer.toml conversion compression --schematic`):

| Figure | tt | slow | fast |
|---|---|---|---|
| Conversion gain, extracted (schematic) | 11.08 (11.24) dB | 10.94 (11.21) dB | 11.05 (11.07) dB |
| Compression at -20 dBm, extracted (schematic) | 0.029 (0.018) dB | 0.025 (0.008) dB | 0.028 (0.021) dB |
| Power, extracted (schematic) | 22.4 (22.4) mW | 21.1 (21.1) mW | 24.0 (24.0) mW |
| Largest npn Vce, extracted (schematic) | 1.22 (1.22) V | 1.31 (1.32) V | 1.41 (1.41) V |

The drawn core costs 0.16 to 0.27 dB of gain at tt and slow. The wanted 24.1 GHz tone converts
with 11.07 dB at tt and the 23.9 GHz image with -29.3 dB (trim bench), so the crossed Q IF makes the
summer select the wanted sideband. With the Q IF uncrossed (the planted fault `q_if_not_crossed`)
the gain row fails.

The noise figure referred to both sidebands at the wanted gain is an estimate from .noise over
frozen LO phases (15.4 to 16.1 dB, noise bench, extracted core). The section Noise estimate over the
LO cycle below explains how it is made and which blocks make the noise.

One trim-bench transient of 35 ns at a 1 ps maximum step takes 185 to 203 s of analysis time at tt,
with about 39,000 time points, where the conversion bench's 25 ns take 134 s (ngspice's own counts in
the CI run on a clean clone, with the sign-off run's other benches alongside on 8 cores). Before
the model and trim were built, the whole `.ci/run` took 1086 s.

With them it takes 2833 s, over the 30 minute aim (`.ci/run` on a clean clone of commit 5211dca).
The mixer's spec check took 2281 s and its three planted faults 422 s. The trim bench runs four
35 ns transients and 22 AC points at each of three corners and eight samples, and the model bench
two transients at each corner, so about 50 transients run three or more at a time beside the
other benches. Every one of them is a run that the trim and model rows need, and the transient
cannot be shortened without letting the start-up residue into a 45 dB rejection (see Settling).

## Crossings

Each crossing of the specification's ranges ran the conversion, compression and operating point
benches on the final circuit (`make block BENCH=... CORNER=...` with the headers in
`benches/corners/`, schematic), and the RF match, RF path and IF chain benches on the circuit
before the degeneration change. Slow and cold at 2.375 V is the sign-off's slow corner.

| Crossing | Gain | Compression | Largest npn Vce | Bleeder Vsd, least (saturation margin) | Power |
|---|---|---|---|---|---|
| slow, -40 C, 2.625 V | 11.28 dB | 0.009 dB | 1.30 V, buffer follower | 0.529 V (0.218 V) | 23.6 mW |
| fast, 85 C, 2.375 V | 11.01 dB | 0.024 dB | 1.16 V, bias feed | 0.472 V (0.105 V) | 21.4 mW |
| ss MOS, wcs HBT, bcs passives, -40 C, 2.375 V | 11.13 dB | 0.026 dB | 1.23 V, Q-cell quad | 0.576 V (0.266 V) | 21.1 mW |
| ff MOS, bcs HBT, wcs passives, 85 C, 2.625 V | 11.34 dB | 0.013 dB | 1.37 V, bias feed | 0.435 V (0.068 V) | 24.0 mW |

Every row holds at every crossing, and every block keeps working: the bleed fraction stays between
0.725 and 0.764, the bias mirrors keep at least 0.52 V of saturation margin, both codes stay
monotonic, and S11 stays between -14.3 and -15.3 dB at 24.1 GHz. Two things are thinner there than
at the sign-off corners.

- The bleeders keep only 68 mV of saturation margin with ff MOS, wcs passives and 85 C. Their Vsd is
  vdd less vb_lo plus the quad's Vbe less the drop on R3, which does not follow the supply, and wcs
  rppd and a hot Vbe both shrink it. Wider mirror PMOS would give more margin but lift the bias
  feed's Vce, which is already the highest of any npn at fast (1.41 V), so they are left as they
  are until the bias feed gets a collector resistor.
- The passive crossings spread the imbalance furthest, because the RC-CR ratio follows the passives
  while the devices do not. The trim bench at mid-scale (schematic) reads -2.40 dB and +7.91 degrees (17.8 dB) with ss MOS and bcs passives, and +2.17 dB
  and -3.55 degrees (18.6 dB) with ff MOS and wcs passives. Both stay inside the codes' reach: on
  each crossing's own IF lattice the best code pair is 1, 10 (46.9 dB) and 23, 21 (46.2 dB). The
  first of these is one step from the phase code's end and uses all but 0.2 dB of the gain code's
  upward reach, so it is the case to watch.

## Model

The model (`model/mixer_model.sv`) works on phasors at the 100 MHz IF. Each Gilbert cell is a
Norton source, one complex current for the wanted tone and one for the image, beside the cell's
output admittance with its IF wiring. Each arm is a ladder: a shunt at the core node, the series
element (Ra, or Cb with the phase units), a shunt at the arm's end (Ca with the common-mode
resistors, or Rb), then the summing resistor with a shunt at its summing end. The summing node
adds the buffer's input admittance, and the buffer is a complex gain. Every element is a complex
admittance at 100 MHz. Each bit of each code adds its own step to the elements it touches: the
phase bits to the CR arm's series element and both its shunts, the gain bits to the Q summing
resistor, its summing-end shunt and the arm's end shunt. The model takes the imbalance by the trim
bench's formula from its own arm-end and summing-node voltages.

### Fit

The `model` and `trim` benches fit the model on the whole mixer in one netlist, so that a
mismatch sample keeps its draws. Three ngspice runs go in parallel:

- the wanted and the image tone over 35 ns at mid-scale, the same transients that give the
  untrimmed rejection. Each core's Norton current is Y·V + I at its output, from the last IF
  period's phasors of the core's voltage and of the current into the network;
- 22 AC points at 100 MHz with the LO at rest. A 1 mA differential current is injected at one
  core's output and then at the other's, at mid-scale and with each of the ten code bits flipped.

Four zero-volt probes at the top level, between each core's output and the network, give the
current into the network. The current lost to the core gives its admittance. Each arm's five
elements enter the node equations linearly, so the two injections (six equations) fix them by
least squares, and a bit's step is the difference between its two states.

The first fit had no shunt at the summing end and left a 12% residue on the Q arm. The gain
code's switches put about 21 fF of junction capacitance there, so a plain conductance from the
arm's end to the summing node cannot describe both injections. With the shunt the residues fall
to 1e-5 of the currents.

The cores' admittance is taken with the LO at rest, where the quad stands balanced, and not while
it switches. At mid-scale this does not matter, because the Norton current is fitted with the
same admittance. At other codes it sets how far the core's voltage moves with its load, and the
model's error at the codes that the search chooses bounds it (see below).

### Against the transistors

`signoff sim signoff/mixer.toml model --corner tt,slow,fast` (extracted core), at mid-scale:

| Figure | tt | slow | fast |
|---|---|---|---|
| Gain, transistors (dB) | 11.07 | 10.92 | 11.05 |
| Gain, model (dB) | 11.06 | 10.91 | 11.04 |
| Imbalance, transistors | +0.045 dB, +1.217 deg | +0.876 dB, -2.838 deg | -0.977 dB, +6.806 deg |
| Imbalance, model | +0.050 dB, +1.224 deg | +0.880 dB, -2.848 deg | -0.970 dB, +6.823 deg |
| Untrimmed rejection, transistors / model (dB) | 40.36 / 40.22 | 25.69 / 25.65 | 23.50 / 23.52 |
| Best code on the model and its rejection | 15, 16: 45.7 dB | 18, 19: 46.0 dB | 10, 14: 60.4 dB |

The errors are 0.010 dB of gain, at most 0.007 dB of amplitude and 0.017 degrees of phase, well
inside the rows (1 dB, 0.1 dB, 1 degree) and the plan's own aim (0.05 dB, 0.3 degrees). The
0.01 dB of gain is the buffer: it passes 0.9997 of the summing node's wanted tone in the
transient and 0.9985 in the AC runs at rest (trim bench at tt).

By the model, the phase code turns the Q arm from mid-scale to codes 0 and 31 by -13.1 and +22.0
degrees at tt, -11.5 and +19.7 degrees at slow and -14.9 and +24.7 degrees at fast (reach bench of
the clean-clone run of 82c6e63). These turns are larger than the IF lattice's (-10.8 and +15.0
degrees at tt, IF chain alone with ideal sources, see Reach of the codes). The difference is the
formula. i·V/(V − Vs) is exact only where the summing node carries no image, so away from balance
the model's turns overstate the Q contribution's turn, which is the IF lattice's. The project row
`phase_reach` holds the model's smaller turn to at least 10 degrees. With the LO's error of the
other sign the fast corner lies beyond the lattice's turn (see Trim on transistors), and no
transistor run has tried that case. The planted fault `phase_msb_half_size` draws the largest unit
pair at half its area, which halves the turn below mid-scale (7.4 degrees at slow on a patched
copy), and fails that row.

## Trim search

`rtl/trim_search.sv` is the search as synthesizable logic at 100 MHz. It starts at mid-scale, pulses
`measure`, takes `image_power[15:0]` on `power_valid`, and steps one code at a time while the power
falls, alternating phase and gain. When a pass over both codes brings nothing it reads the four
diagonal neighbours and carries on from the lowest one that is better. It stops when the diagonals
bring nothing too, or after 128 readings, and raises `done` with the best codes read. Codes
saturate at 0 and 31, and a tie is no improvement.

After every code change it waits `SETTLE_CYCLES` = 2 cycles (20 ns) before it raises `measure`.
The `code_step` bench steps the phase code from 16 to 15 (every bit flips, so every switch injects
at once) 35 ns into the image and wanted transients, and
`python3 -m mixer_measure.post settling --step-ns 35` gives the time after the step from which a
whole IF period of the image output lies 70 dB under the wanted tone. The slow corner sets it:

| Corner | Wait after the step | Run | CPU |
|---|---|---|---|
| tt | 13 ns | `make block BENCH=benches/blocks/code_step.sp CORNER=tt`, schematic | not recorded |
| slow | 16 ns | `make block BENCH=benches/blocks/code_step.sp CORNER=slow`, schematic | 756 s (two 75 ns transients) |

At slow the image residue against the wanted tone is -58.6 dB in the window ending 55 ns (20 ns
after the step), -69.5 dB at 60 ns and -81.6 dB at 65 ns. Two cycles are the first whole count past
16 ns. The search bench holds its own minimum of 16 ns from a code change to the rise of `measure`,
measured in simulated time rather than taken from the search's parameter, so a shorter wait fails
there. On a copy of the search with `SETTLE_CYCLES` = 1 (10 ns) the bench counted 1,095 failures
over its 38 cases (`tb/run.sh search`, outside CI).

In the testbenches the detector belongs to the bench: it reads the model's image level as
256 steps a dB (`round(256 * (image_db + 128))`) and answers 16 cycles after `measure`.
`tb/run.sh search` runs every parameter file under `tests/cases/model/`, each corner with no offset,
with the LO's error of the other sign (-6 degrees on the Q core's image source) and on a grid of
+-4 dB by +-10 degrees, and compares each result with an exhaustive scan of the model. It counts as
failures only broken behaviour (no `done` within the reading limit, a code off the range or more
than one step from every point read, a reading asked for while one is pending or before the wait,
codes moving during a reading, a final power above the first, `done` codes that are not the best
read). A case that ends more than 1 dB under the exhaustive best is printed as a listed miss.
With the fitted parameters of the three corners and the eight samples the 38 cases gave no failure
and no miss, and took at most 62 readings (search bench of `signoff run signoff/mixer.toml`).

The reset test in Icarus checks every output bit from the power-up reset on. It then starts a
search on a made-up rejection bowl whose floor lies away from mid-scale, and asserts reset between
clock edges once the codes have left mid-scale with a reading pending (52 cycles in, codes 18 16,
three readings). Every output must be known and back at its reset value (codes 16, `done`,
`readings` and `measure` low) while reset holds and for 64 cycles after it, while the stale
reading comes back, and a new start must run a whole search again. It found no unknown output
and no surviving output (`unknown_outputs` and `surviving_outputs`, both 0). On a copy whose
reset branch leaves `phase_code` out, it counted five unknown bits and one surviving output.

The planted fault `best_codes_not_restored` drops the lines that put the best codes back on the
pins at the end, so `done` comes up with the last codes probed. The bench counted 31 failures in
30 cases on a patched copy. Two other slips tried on copies were not caught as failures: a tie
counted as an improvement changed no result, and skipping the diagonals gave only listed misses on
a made-up rejection surface.

`flow/run.sh` takes the search through the kit's stock ORFS flow for ihp-sg13g2 at 100 MHz and
times the routed design once with the slow and once with the fast Liberty, with a 5% derate
(flow bench of `signoff run signoff/mixer.toml`, with the 4-cycle wait):

| Figure | Value |
|---|---|
| Routing and DRC violations | 0 |
| Setup slack, slow / fast (ns) | 5.311 / 6.880 |
| Hold slack, slow / fast (ns) | 0.443 / 0.186 |
| Cell area | 9139 um2, 609 cells |

The timing script also counts the slew, capacitance and fanout violators against each corner's
Liberty limits (`sta::max_slew_violation_count` and its siblings) and the flow script fails when a
count or the report is missing. On the routed search of the sign-off run on commit 86dbe88 all six
counts were 0, and the project row `flow_electrical` holds their sum at 0.

The clock tree needs `CTS_BUF_DISTANCE` = 50. At 100 the root drove 16 buffers against the
Liberty's fanout limit of 8.

## Trim on transistors

The `trim` bench fits the model at each corner and sample as above, runs the search on it in
Icarus, and then runs the wanted and image transients at the chosen codes with the extracted core.
That is four transients a case, two at mid-scale and two at the chosen codes.

`signoff sim signoff/mixer.toml trim --corner tt,slow,fast --samples 0` (extracted core):

| Figure | tt | slow | fast |
|---|---|---|---|
| Untrimmed rejection (dB) | 40.36 | 25.69 | 23.50 |
| Chosen codes (phase, gain), readings | 15, 16 in 10 | 18, 19 in 23 | 10, 14 in 22 |
| Rejection the model predicts (dB) | 45.71 | 46.00 | 60.41 |
| Rejection on transistors (dB) | 46.22 | 45.73 | 57.32 |
| Imbalance on transistors at those codes | +0.080 dB, +0.367 deg | -0.083 dB, -0.318 deg | -0.028 dB, -0.021 deg |
| Model error at those codes | 0.005 dB, 0.010 deg | 0.003 dB, 0.008 deg | 0.008 dB, 0.016 deg |
| Wanted gain at those codes (dB) | 11.09 | 10.84 | 11.20 |

The search found the exhaustive scan's best code at every corner. The model's error at the chosen
codes stays under 0.01 dB and 0.02 degrees, so the LO-at-rest admittance of the cores costs
nothing that matters. At fast the transistors give 3.1 dB less than the model predicts at 60 dB,
where an error of 0.01 degree and 0.01 dB already counts.

The eight fixed-seed samples at tt, each fitted and searched on its own model
(`signoff sim signoff/mixer.toml trim --corner tt --samples 8`, extracted core):

| Sample | Untrimmed (dB) | Codes, readings | Model predicts (dB) | Transistors (dB) | Model error at the codes |
|---|---|---|---|---|---|
| 1 | 34.42 | 16, 15 in 15 | 46.81 | 46.12 | 0.011 dB, 0.047 deg |
| 2 | 41.76 | 15, 16 in 10 | 43.48 | 44.05 | 0.008 dB, 0.020 deg |
| 3 | 40.57 | 15, 16 in 10 | 49.83 | 50.60 | 0.007 dB, 0.033 deg |
| 4 | 36.13 | 14, 15 in 14 | 41.82 | 42.09 | 0.005 dB, 0.009 deg |
| 5 | 38.51 | 15, 15 in 13 | 70.71 | 64.47 | 0.007 dB, 0.030 deg |
| 6 | 34.59 | 15, 17 in 14 | 50.96 | 51.89 | 0.005 dB, 0.035 deg |
| 7 | 33.79 | 13, 17 in 16 | 48.98 | 48.47 | 0.003 dB, 0.024 deg |
| 8 | 34.49 | 16, 14 in 16 | 46.90 | 47.69 | 0.010 dB, 0.029 deg |

The worst sample gives 42.1 dB against the row's 30 dB. The spread of the trimmed figures comes
from where each sample's imbalance falls on the code lattice, not from the model, whose error
stays under 0.012 dB and 0.05 degrees.

`make trim CORNER=tt` and `make verify-trim CORNER=tt` run the same steps on the leaf schematics,
with the core's schematic in place of its layout. They chose 14, 16 in 11 readings, the model
predicted 44.98 dB and the transistors gave 45.44 dB.

With the LO's 3 degree error of the other sign (`LO_PHASE_ERROR=-3 signoff sim signoff/mixer.toml
trim --corner tt --samples 0`, extracted core, outside CI) the imbalance at mid-scale moves from
+0.05 dB and +1.22 degrees to +0.33 dB and +7.74 degrees, and the untrimmed rejection to
24.2 dB. The search chose 7, 18 in 23 readings, the model predicted 60.96 dB and the transistors
gave 61.22 dB. At fast the same shift would put the imbalance near +13.3 degrees, beyond the
10.9 degrees that the phase code turns below mid-scale there on the IF lattice. The search bench
runs that case on the model, whose turn is larger (see Against the transistors).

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
| A 48 GHz common-mode resonance (the plan's fallback) gave +0.1 dB at 14 fF and -0.25 dB at 10 fF | the node is already fast enough | not used |
| Gain code 23 of the IF chain sweep at fast printed no line and no error | its operating point needed gmin stepping, and ngspice's unbuffered notes on stderr landed inside the buffered `echo` line in the log, so the line no longer began with `code` | results are kept in the constant plot and printed after the last analysis; strict error handling, and a missing point prints an error and ends the run with `quit 1` |
| The I/Q imbalance read -1.0 degrees where the rejection called for about 6 | the probes sat at the arm end, where the Q summing path's body capacitance takes a quadrature current | probes moved to the summing end inside the summer |
| Re-centring on one arm alone cost 1.2 to 2.5 dB of gain | the arms run near 45 degrees, where each degree of extra shift costs about 0.1 dB of that arm | the shift split between the two arms, the degeneration lowered to 65 ohm |
| `rf_conversion` dropped its gm-pair lines after the gm split | its `save` line listed `let` names instead of the sixteen unit currents, so the `@q` references returned scalars | the unit currents saved by name |
| Cnt.d errors at the bleeder gate contacts (8) | Magic puts contact cuts on a fixed grid, so the end cuts came within 0.05 um of the poly's end | poly extended 0.5 um past the outer gates, every via area at least 0.6 um wide |
| About 240 off-grid errors on the rppd cells | lengths of 0.886 and 10.917 um put the PCell's edges off the 5 nm grid | lengths on the grid (0.885, then 0.73, and 10.915 um) in the schematic and the drawing |
| `signoff sim ... trim --at lo_phase_error=0` was refused ("the deck never uses {lo_gain_error_db}") | the LO error is a parameter of the included fixture, not of the trim deck | a block bench, `lo_error`, that sets both parameters with `alterparam` |
| The first cut's 3.0 nH no longer peaked the gain with the drawn core | the drawn wiring puts about 12 fF on each tank node against the 2 fF estimated | inductance swept on the extracted core, 1.9 nH |
| tank_p and tank_n 5% apart (12.86 and 13.58 fF), if_p and if_n 0.4% apart | the right-hand cells were shifted copies, R4 was turned 270 degrees rather than mirrored, and lo_n ran close to tank_n | right-hand cells flipped, R4 mirrored, mirrored lanes with one crossover on the axis: 0.55% and 0.70% |
| The model printed zeros for every figure | Icarus 13's `$isunknown` returned 1 for the known code pins, so the model never evaluated | the codes are checked with an XOR reduction against x |
| The model did not compile | Icarus 13 has no unpacked structs, unpacked array arguments or arrays as parameters, and compares strings wrongly in a `case` | flat arrays of real and imaginary parts indexed by name, and `if` chains on strings |
| The first fit left a 12% residue on the Q arm | a plain conductance from the arm's end to the summing node cannot carry the gain switches' 21 fF at the summing end | a shunt at each summing resistor's summing end; the residues fell to 1e-5 |
| `signoff sim ... trim --corner tt` put a load of 20 on eight cores | a row with samples runs its eight samples beside tt, each with three ngspice runs | `--samples 0` while designing |
| The clock root drove 16 buffers against the Liberty's fanout limit of 8 | `CTS_BUF_DISTANCE` = 100 | 50 |
| The planted fault `q_if_not_crossed` no longer applied in a sign-off run (patch exited 1) | the model's probes moved the Q crossing from the network's instance line to the probes | the crossing and its comment sit at the probes, and the patch uncrosses it there |
| The model bench stopped with "Unable to open input file" from vvp | the compiled binary was named relative to the project root and run from the bench's folder | the folder is made absolute before compiling |
| A failed ngspice run with no error line would have raised a TypeError in the trim bench rather than its own message | the last log line was wrapped in a second list | the message takes the log's last line as it is |

## Open points

The bias draws 0.99 mA with iref, against 0.6 mA in the plan's budget, because the gm replica runs
at the gm pair's own current density (0.375 mA) and the buffer replica at 0.25 mA. Power is still
far inside its row.

The corners sit 4 to 6 degrees from mid-scale rather than the 2 the plan aimed at, which is listed
in `signoff/pending`.

## Noise estimate over the LO cycle

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the noise
figure is an estimate pieced together from .noise runs. The noise bench (`benches/noise.sp`, post
step `python3 -m mixer_measure.post noise`) freezes the LO at 32 phases spread evenly over one
cycle, half a step off the zero crossings, and runs three small analyses at each phase:

- an AC run from the RF source to the I cell's output (`if_i_p`, `if_i_n`) at 24.1 GHz, which
  shows how the cell switches the signal at that phase;
- .noise at the same node at 24.1 GHz, which gives every device's noise after the quad;
- .noise at the IF pins at 100 MHz, which gives the IF side's own noise.

A 25 ns transient then gives the conversion gain from the source's open-circuit voltage to the IF
pins, as before.

### Holding the LO

The LO input is coupled through on-chip capacitors, so a DC level on the LO pins never reaches the
quad. The bench therefore pulls the cores' LO nets (`loi_p`, `loi_n`, `loq_p`, `loq_n`) with
noiseless current sources. They add no admittance, so the small-signal circuit stays as it is and
only the operating point moves. One calibration operating point gives the base volts per ampere,
and an AC run gives the LO input's divider at 24 GHz. Each phase then puts the bases where the
fixture's LO would put them, I and Q with 93 degrees and 0.5 dB between them. At tt the bases
swing 293 mV (I) and 277 mV (Q) peak differential, and the held bases sit within 0.09 mV of that
aim at every corner. The post step fails a run whose bases sit more than 2 mV off.

### Putting the figure together

The post step sums each run's device noise by block and averages it over the phases with equal
weight. It then builds the noise factor from two parts.

The cell's front factor is the noise of everything up to the quad at the cell's output, over the
source's noise in the cell's two first sidebands, with the source taken at 290 K. The share of the
source's folded noise that lands in one first sideband comes from the AC runs as the first LO
harmonic of the cell's transfer over the cycle. It is 0.456 at tt, between a hard switch (4/pi^2,
0.405) and a sine (0.5). The IF side's part is the noise at the IF pins over a 290 K source in both
sidebands at the measured gain.

In the image-reject sum the I and Q cells' own noise adds in power while their signal adds in
amplitude, and the noise of the source and the termination, which the cells share, adds in the
wanted sideband and cancels in the image. Against the mixer's two sidebands at the wanted gain the
cell's front factor therefore counts half, so F = front / 2 + IF side. This figure, which the
row `nf_dsb` prints, is referred to both sidebands at the wanted gain, 3.01 dB under the
double-sideband figure as defined, because the image gain is far below the wanted gain. As the
field counts it, the double-sideband figure refers the output noise to each band at the mixer's
own gain for that band, so here it equals the single-sideband figure.

`signoff sim signoff/mixer.toml noise --corner tt` (and slow, fast), extracted core:

| Figure | tt | slow | fast |
|---|---|---|---|
| Gain from the source's open-circuit voltage (dB) | 4.90 | 4.97 | 4.61 |
| Sideband share of the source | 0.456 | 0.449 | 0.464 |
| Front factor of the I cell | 18.37 | 15.29 | 21.41 |
| IF side's factor | 28.59 | 26.81 | 30.29 |
| Noise figure referred to both sidebands at the wanted gain, estimate (dB) | 15.77 | 15.37 | 16.13 |

### Where the noise comes from

Each block's share of the noise factor at tt, with its share of the cell's front noise and of the
noise at the IF pins (same run). The blocks below 0.01% (LO input, bias, the bench's LO source and
code resistors, and the core's dummies) are left out.

| Block | Share of F | Share of the front noise | Share of the IF pins' noise |
|---|---|---|---|
| Summer (summing resistors and gain units) | 34.5% | | 45.6% |
| Switching quad | 30.9% | 17.8% | 35.1% |
| gm pair and its degeneration | 15.5% | 63.5% | 0.1% |
| Buffer | 8.4% | | 11.1% |
| Quadrature network | 4.0% | | 5.3% |
| On-chip 50 ohm termination | 1.5% | 6.2% | 0.05% |
| Source | 1.5% | 6.2% | |
| Core loads and their IF filter | 1.3% | | 1.7% |
| Tank inductor's loss | 1.2% | 1.6% | 1.1% |
| Bleeders and their isolation resistors | 1.2% | 4.8% | 0.03% |

The slow and fast corners rank the blocks the same way (summer 33% and 34%, quad 33% and 30%, gm
pair 14% and 16%, buffer 10% and 6%).

Most of the quad's share is on the IF side. While the LO holds one quad device on each side of a
cell conducting, the tank inductor ties their emitters together at low frequency, so the quad's
base resistance and shot noise reach the IF pins at every phase, not only around the zero
crossings. In a trial run with 1 pF in series with the inductor (tt, one frozen phase, a
development copy outside the committed design) the quad's noise at the IF pins halved. In the
summer the two I summing resistors alone make 29% of the noise at the IF pins, the Q summing
resistors 7% and the gain units 10%. They sit at the summing node, behind the network's 6.7 dB of
loss, where their noise meets the signal at its smallest. The bleeders, which a hand estimate
once blamed, make about 1%.

Two parts of the estimate err high. The power average at 24.1 GHz also counts each quad device's
mean transfer, which maps the RF to itself and reaches no sideband, so the quad's front share is
an upper bound. The frozen runs also pass a little of the front end's low-frequency noise to the
IF pins (0.2% of the IF side), which real switching would move to the LO harmonics. The estimate
takes the circuit as quasi-static at the LO rate and the two sidebands as alike.

### Against the estimate with the LO at rest

The bench before this change read the I cell's tank with the LO at rest and gave 17.65 dB at tt
(`signoff sim signoff/mixer.toml noise --corner tt` on commit 86dbe88, same extraction). Three
things moved the figure:

- The tank does not switch. The RF source's transfer to the tank has no first LO harmonic, and a
  conducting quad device acts as an emitter follower that puts its base noise on the tank in full
  while passing only a small part of it on. Read at the tank the quad made 44% of the noise at rest
  and about 47% averaged over the cycle (a development copy of the deck that read the tank, 16
  phases, tt), so weighting the balanced quad by its conduction time alone would not have lowered
  the figure. At the cell's output the front factor is 18.4 against the tank's 29.3 (23.8 times
  pi^2/8).
- With the measured sideband share in place of the square-wave folding, the source's own folding
  costs 1.096 rather than pi^2/8 (1.234).
- The image-reject sum halves the cell's part, as above. With the cell's factor counted in full,
  as the old bench did, the same run gives 16.72 dB at tt (16.24 at slow, 17.13 at fast).

The IF side's factor hardly moves with the phase (28.59 averaged, 27.8 at rest).

### Simulation time

The whole deck takes 129 CPU-s at tt, run alone with `/usr/bin/time ngspice -b` in a copy of the
sign-off run's folder. The 32 phases with their operating points, AC runs and .noise runs take
6.3 CPU-s of that (the same copy without the transient), and the rest is the 25 ns transient that
the bench already ran for its gain. Through `signoff sim`, with the core's extraction, the bench
took 145 CPU-s at tt, 256 CPU-s at slow and 216 CPU-s at fast, on a machine loaded by other runs.

Fewer and more phases were tried on development copies of the deck with the same analyses at tt.
With 8 and 16 phases the front factor comes out 6% and 1.5% low, and 32, 64 and 128 phases agree
within 0.01%.

### Where the network's phase spread comes from

The IF chain alone at mid-scale (`make block BENCH=benches/blocks/if_imbalance.sp CORNER=...`,
schematic, the exact figure with the summing node shorted) reads as follows. The third column
reran the slow deck with the rhigh gain units made to track rppd: rhigh's sheet resistance moved by
rppd's corner ratio (1360 to 1496 ohm/sq) and its temperature coefficients replaced by rppd's, in
a copy of the kit's resistor models in the build folder, not committed.

| Figure | tt | slow | slow, rhigh tracking rppd |
|---|---|---|---|
| Q over I phase against quadrature | +6.77 deg | +5.09 deg | +6.59 deg |
| Q over I amplitude | +0.03 dB | +0.80 dB | +1.77 dB |

The network's own phase moves 1.68 degrees from tt to slow, and with rhigh tracking only 0.17
degrees, so 90% of that shift comes from the rhigh gain units. rhigh moves -25% and +25% at its
corners and by -2300 ppm/K, against rppd's ±10% and +170 ppm/K, so at slow and cold the gain units rise by
about 45% while every rppd rises by about 9%. It also hides about 1 dB of the RC-CR's own
amplitude spread at slow. Gain units in rppd, in a structure whose quadrature holds over the RC
spread, are work for the network's redesign. Each run takes under 1 CPU-s.

### Design failures of this work

| What was seen | Cause | Fix |
|---|---|---|
| A DC level on the LO pins left the quad balanced at every phase | the LO input couples through on-chip capacitors, which are open at the operating point | noiseless bench current sources on the cores' LO nets, sized from a calibration operating point |
| `wrdata` refused the table of phases ("Option 'singlescale' not possible") | the constant plot's vectors have no common scale | the table is written as an ASCII raw file, as the noise runs are |
| 16 phases that landed on the zero crossings gave a front factor 1.5% high | the balanced quad's noise peak is narrower than the phase step | phases half a step off the crossings, 32 of them |
| The at-rest estimate blamed the quad at the tank | the tank does not switch, and the on quad device puts its base noise on the tank in full | the front noise is read at the cell's output, where the signal is switched |

## Drawn core, reliability rework

The second drawing of `gilbert_core` keeps the first one's placement (the gm row A B B A B A A B,
the quad's diagonals, mirrored bleeders, resistors between shorted dummies) and changes how it is
wired: every path that carries DC gets via arrays and metal sized to its current, every
differential pair runs in mirrored lanes, the HBTs get substrate ties, and a bench measures the
matching from the drawn layout instead of leaving it to the eye. The cell is now 63.2 by 65.6 um,
2 um taller than before, to fit the RF and emitter lanes with a ground track between them.

### Via arrays and metal widths

We size against the SG13G2 Process Specification (Rev. 1.2, section 2.15, Maximum Current
Densities, given for 11 years at 105 C): 1 mA per um of Metal1 wider than 0.36 um (0.36 mA for a
narrower line), 2 mA per um of Metal2 to Metal5, 0.4 mA per Via1 to Via4 cut, 1.4 mA per TopVia1
cut and 0.3 mA per contact.

The via helper of `layout/gilbert_core.tcl` takes a cut count in x and y. Magic cuts a via area into
0.19 um squares on a fixed grid (0.41 um pitch, 0.48 um once the area is 1.42 um square), so the
helper draws an area that holds the asked count wherever the grid falls: 1.02 um square for
2 by 2 and 1.43 by 1.02 um for 3 by 2, each inside metal pads 0.1 um larger on every side. Nothing
in the core asks for fewer than 2 by 2. The 1.02 um area of a 2 by 2 request comes out as 3 by 3 on Magic's grid,
so the smallest array in the core has 9 cuts, 3.6 mA. The currents below are the operating point
at tt (gm side 1.50 mA, bleeder 1.12 mA, each quad device 0.19 mA); at fast the gm side reaches
1.53 mA.

| Path | Current | Metal (was) | Via cuts drawn (was) |
|---|---|---|---|
| gm emitter riser to its emitter lane | 0.38 mA | Metal2 0.8 um | 9 (1) |
| Emitter lane into the degeneration | up to 1.5 mA | Metal3 1.0 um (0.8) | |
| Degeneration riser and stack to the emitter lane | 1.5 mA | Metal1 1.6 um (0.8) | 12 a level, 3 by 2 asked (1) |
| Degeneration foot to the ground strap | 1.5 mA | Metal1 3.6 um, two stacks under each resistor | 9 each (1, one stack) |
| gm collector to its tank lane | 0.38 mA | Metal1 0.8 um | 9 (1) |
| Tank lanes and their crossover | up to 1.1 mA, 0.75 mA across | Metal3 0.8 um, Metal4 1.0 to 1.2 um | 9 (1) |
| Quad trunk from the tank lane | 1.5 mA | Metal2 1.0 um (0.6) | 12, 3 by 2 asked (1) |
| Isolation resistor, tank end | 1.12 mA | Metal2 strap 1.2 um (0.8) | 9 (1) |
| Isolation resistor, bleed end | 1.12 mA | Metal1 1.6 um (0.3) | 9 (1) |
| Bleeder drains | 0.22 mA a strip, 1.12 mA in the bar | Metal2 bar 1.0 um (0.6) | 47 a strip |
| Bleeder source stubs | 0.22 mA each | Metal1 0.5 um (0.16) | |
| Bleeder source bar and supply column to vdd | 1.12 mA | Metal1 1.6 um (0.6 and 1.0) | 12, 2 by 3 asked (1) |
| Loads to vdd and to the IF lanes | 0.38 mA | Metal1 0.8 um | 9 (1) |
| Quad emitter straps, collectors, IF lanes and crossover | 0.19 mA | Metal2 1.0 um, Metal1 0.8 um | 9 (1) |
| Supply and ground straps | about 3 mA | Metal3 2.0 um | 9 a stack, 14 stacks to ground |

Inside the kit's own cells the paths are the kit's: the npn13G2 cell brings its emitter up to
Metal2 through its own Via1, and the PMOS cell's 0.16 um source strips carry at most 0.22 mA each
at their top end, under the 0.36 mA of a narrow Metal1 line. The bench counts only the arrays
drawn in the core's own cell. The base and LO feeds carry only base current and
get 2 by 2 arrays all the same.

### Balance

The RF and emitter pairs now run like the tank and IF pairs: two lanes a pair, each net in the
upper lane on its own half, with one crossover on the axis (p steps over on Metal4, n turns on
Metal3). A grounded Metal3 track runs between the RF lanes and the emitter lanes, tied to the side
ties at both ends. Before, the four tracks were stacked emit_p, emit_n, rf_p, rf_n across the whole
cell, so rf_p lay 55 um beside emit_n (3.35 fF) while rf_n saw emit_p only through rf_p (0.63 fF).
That, not the Metal5 feeds, was the cause of the rf imbalance that `signoff/pending` listed as
`core_rf_balance`; the item is gone.

The LO feeds are mirror images: each climbs at x = 5 um on its own side, turns in to the axis
below the quad and runs up beside it past both LO tracks, landing on its own track. The collector
channels of the lower quad pair pass under the lo_p track, so they are carried on below the lo_n
track as well, and the vb_bleed bar crosses the quad between the two LO tracks, 1.7 um nearer
lo_n. With the bar midway, lo_p was still 6.3% above lo_n; the bar's offset was set from three
extractions to bring them to 1.1%.

Wiring capacitance of each pair, the sum of every extracted capacitor on the net, before (the first
drawing, commit 86dbe88, netlist from `signoff extract signoff/gilbert_core.toml`) and after (the
matching bench in `signoff run signoff/gilbert_core.toml`, extracted layout):

| Pair | Before, p and n (fF) | Imbalance | After, p and n (fF) | Imbalance |
|---|---|---|---|---|
| rf | 14.03, 12.06 | 15.2% | 12.86, 12.85 | 0.01% |
| lo | 5.59, 4.30 | 26.0% | 6.68, 6.61 | 1.07% |
| tank | 11.95, 11.88 | 0.56% | 13.71, 13.74 | 0.24% |
| if | 9.74, 9.68 | 0.70% | 11.36, 11.24 | 1.09% |
| emit | 16.77, 17.96 | 6.87% | 16.47, 16.49 | 0.15% |

Every pair is now within the 2% aimed at. The tank and IF nets gained about 1.8 and 1.6 fF a side,
from the larger via pads and the ties next to them.

### Substrate ties

Besides the bottom row and the two side columns of the first drawing, a p tap column now sits in
each of the seven gaps of the gm row (0.3 um from the npn13G2 cells' active ring), joined on
Metal2 to the ground track below. The quad has ties on its two outer sides, below it and on the
axis between its columns, reached from the gm row's axis tie on Metal2. Every tie ends on the
ground track or the side columns, which reach the ground strap on Metal3. Extraction ties the
substrate to ground ideally, so no simulation sees the ties; DRC, LVS and the layout picture cover
them.

### Matching bench

`matching` in `signoff/gilbert_core.toml` is a command bench (`layout/matching.sh`). KLayout reads
the GDS that the run checks and extracts the connectivity of the metal stack alone with the top
cell's labels as net names (`layout/positions.py`), so every terminal of a kit cell is a net of its
own. Each kit cell instance becomes a device at its cell box's centre, with its kind taken from its
marker layer (emitter window, poly resistor, MIM or gate poly) and the nets it touches, and every
via array drawn in the top cell is listed with its cut count and net.
`mixer_measure/placement.py` then finds the groups from those nets alone: the gm units by their
base net, the quad's diagonals by their collector net, the emitter nets as the one unlabelled net
that each side's units share, the degeneration on it, the isolation resistor on each tank net and
the bleeder on its far end, and the load between vdd and each IF net. It checks every group's count
against the extracted netlist that signoff passes in, and fails on a missing or unreadable table,
netlist or group.

A common-centroid group reports the distance between the two sides' centroids (a group's own
centroid taken from the axis reads zero for every mirrored group), and a mirrored pair the p
device's distance from the n device's mirror image about the cell box's vertical axis. The bench
also prints the wiring capacitance of each pair from the same netlist; those figures gate nothing. Seven project rows hold the
distances and errors under 0.1 um and the fewest cuts on any DC net at 4 or more.

| Figure | First drawing | Now |
|---|---|---|
| gm centroids, p against n | 0 um | 0 um |
| Quad diagonals, if_p against if_n | 0 um | 0 um |
| Loads, degeneration, isolation resistors, bleeders: mirror error | 0 um each | 0 um each |
| Fewest via cuts on a DC net | 1 (every array but two) | 9 |

Both columns come from the bench's code, on the first drawing's GDS and `signoff extract` netlist
(commit 86dbe88) and in the sign-off run. The planted fault `gm_order_broken` places the gm units
p p n n p p n n; LVS still matches and the bench reads 15 um, so `gm_centroid` fails and the fault
is caught. The tests in `tests/test_placement.py` cover a known placement, a swapped gm pair
(1.0 um), a swapped quad pair (4.0 um), a mirror error of 0.5 um on either side, an axis off
x = 0, the fewest cuts in both orders, a capacitor that must not be taken for a load, a netlist that
disagrees with the table, and missing, garbled and truncated inputs. The bench takes about 6 CPU-s
(KLayout and Python, `signoff sim signoff/gilbert_core.toml matching`).

A GDS left from an older script can no longer be signed off by the make targets or CI: `make gds`
draws the core every time, `make build`, `make layout` and the new `make signoff` go through it, and
`.ci/run` runs `make build` before its sign-off loop.

### Runs on the new extraction

`signoff run signoff/gilbert_core.toml`, whole, ended SIGNOFF PASS: DRC clean, LVS matched, every
row met and both planted faults caught (`quad_lower_collectors_crossed` by LVS,
`gm_order_broken` by `gm_centroid` at 15 um). The last run, on the final drawing, took 171 CPU-s
and 101 s of wall time with `-j 2`.

| Figure (extracted core) | tt | slow | fast |
|---|---|---|---|
| `core_gain`, now (first drawing) | 11.27 (11.33) dB | 11.16 (11.23) dB | 11.28 (11.33) dB |

The whole mixer on the new extraction (`signoff sim signoff/mixer.toml conversion compression
--corner tt,slow,fast`, both cores extracted, other blocks schematic), against the sign-off figures
of the first drawing:

| Figure (extracted core) | tt | slow | fast |
|---|---|---|---|
| Conversion gain, now (first drawing) | 11.00 (11.08) dB | 10.85 (10.94) dB | 11.00 (11.05) dB |
| Compression at -20 dBm, now (first drawing) | 0.031 (0.029) dB | 0.029 (0.025) dB | 0.030 (0.028) dB |
| Power | 22.4 mW | 21.1 mW | 24.0 mW |
| Largest npn Vce | 1.22 V | 1.31 V | 1.41 V |

Every row of `signoff/mixer.toml` that these benches feed is met. The drawn core's extra tank
capacitance costs 0.05 to 0.09 dB of gain. The nine transients took 1339 CPU-s (12 minutes on two
cores); ngspice's own analysis time for one 25 ns conversion transient was 117 s at tt, 149 s at
slow and 136 s at fast, with about 27,900 time points. The trim and model benches were not rerun
here.

### LO feedthrough over the mismatch run

The bleeders sit 46 um apart at the core's edges, and each carries three times its quad pair's
current, so a bleeder mismatch reaches the quad's tail three times larger. `benches/lo_feedthrough.sp`
drives the whole mixer with the LO alone (the RF source at -300 dBm, mid-scale codes, both cores
extracted) for 12 ns and takes the 24 GHz phasor of the differential voltage at each core's IF
outputs and at the IF pins over the last 2 ns. It also prints how each half of the I core splits its
DC: the gm current as the two degeneration drops (emit_p against emit_n) and the bleeder current as
the two isolation resistor drops. It was run once at tt and over the eight fixed-seed mismatch
samples, outside CI, from a scratch configuration under `build/` that includes
`signoff/mixer.toml` and adds this bench with a stretch row of eight samples
(`signoff sim CONFIG lo_feedthrough --corner tt --samples 8`).

| Run | LO at I core outputs (mV) | LO at Q core outputs (mV) | LO at IF pins (uV) | gm split (%) | bleeder split (%) |
|---|---|---|---|---|---|
| tt, no mismatch | 0.10 | 0.07 | 0.07 | 0.00 | 0.00 |
| sample 1 | 5.52 | 0.36 | 0.20 | -0.84 | -1.00 |
| sample 2 | 4.40 | 0.13 | 0.56 | -0.23 | 0.01 |
| sample 3 | 0.83 | 1.75 | 0.95 | 0.44 | -0.34 |
| sample 4 | 0.85 | 0.65 | 4.03 | 1.76 | -0.50 |
| sample 5 | 2.29 | 0.44 | 5.99 | 0.38 | -0.18 |
| sample 6 | 2.58 | 2.00 | 1.81 | -2.54 | 0.31 |
| sample 7 | 2.69 | 2.18 | 1.53 | 1.26 | 0.27 |
| sample 8 | 2.36 | 0.41 | 3.17 | -3.72 | -0.62 |

Mismatch raises the LO at the cores' outputs from 0.1 mV to between 0.13 and 5.5 mV, and the
IF network and the 1 pF loads leave at most 6 uV of it at the pins. The bleeders' split (0.45%
sigma, about 5 uA of 1.12 mA, and this reading includes the isolation resistors' own mismatch) is
about a fifth of the gm pair's (1.87% sigma, about 28 uA of 1.5 mA), and neither follows the
feedthrough: sample 1 has the largest feedthrough with tails within a few uA of each other, while
sample 8 has the largest gm split and an average feedthrough. The feedthrough comes from the quad
devices' own mismatch, so the bleeders' mismatch does not matter here and they are not
interdigitated. Note also that the kit's mismatch model draws each device on its own and has no
gradient, so interdigitating the bleeders (a guard against gradients) could not show in this run.

The eight samples took 511 CPU-s (4.4 minutes on two cores), each transient 55 to 74 s of
ngspice's analysis time; the run without mismatch took 70 CPU-s.

### Design failures of the rework

| What was seen | Cause | Fix |
|---|---|---|
| M1.b at both bleeder gate vias (0.16 um against 0.18 um) | the 2 by 2 pad of the vb_bleed stack reached toward the PMOS cell's outer source strip | stack moved 0.2 um further out |
| M4.b notches at the RF crossover | at the RF lanes' 1.2 um pitch the 1.22 um via pads stood 0.09 um off the 1.0 um Metal4 legs | legs drawn as wide as the pads |
| lo_p 6.3% above lo_n with mirrored feeds and the vb_bleed bar centred between the LO tracks | the lower quad pair's collector channels cross under the lo_p track only (0.5 fF more to the IF nets) | channels carried on under the lo_n track and the bar moved 1.7 um toward it: 1.07% |
| The device table named the degeneration resistors `pmos_bleed` | KLayout's netlist extraction keeps its own copy of the layout, whose cell indices differ from the GDS as read | cells looked up by their circuit's name |
| The emitter lane's degeneration stack and a gm emitter stack were counted as one array of 21 cuts, and each TopVia1 cut as an array of one | one joining distance (0.5 um) for every via layer, against Via2 arrays 0.35 um apart and TopVia1 cuts 0.42 um apart | a joining distance for each layer from its cut spacing, and every cut of an array must sit on one net |
| An IF capacitor would have been taken for a load | a capacitor and a load both touch only vdd and one IF net | each device carries its kind from its marker layer, and the load must be a resistor |

## Sign-off cost

The trim bench's 44 transients of 35 ns make up most of the sign-off's CPU time. This work moved
the phase reach onto AC runs alone, so that its planted fault costs seconds, bounded the ngspice
runs of the command benches by the machine's free cores, and added the model's rows at the chosen
codes. A transient carrying both tones under smooth envelopes was built and compared with the
sign-off runs, and it was not kept (see the last part of this section).

### Phase reach from AC runs

The `reach` bench runs only the AC injections of the fit (22 AC points of the whole mixer), fits the
network as the model bench does, and gives the model the core sources that cancel the image at
mid-scale exactly: the Q source is the multiple of the I injection that leaves no voltage on the
summing node. The model's turn of the phase imbalance from mid-scale to phase codes 0 and 31 then
comes from the network alone, but by the arm-current formula, so it overstates the Q contribution's
turn (see Against the transistors). `signoff sim signoff/mixer.toml reach --corner C` (extracted
core):

| Corner | Turn to code 0 (deg) | Turn to code 31 (deg) | Reach (deg) | With `phase_msb_half_size` (deg) | Bench CPU |
|---|---|---|---|---|---|
| tt | -13.08 | +21.98 | 13.08 | 8.49 | 8 s |
| slow | -11.51 | +19.69 | 11.51 | 7.48 | 19 s |
| fast | -14.90 | +24.67 | 14.90 | 9.65 | 20 s |

The model bench of the last sign-off run printed 13.11, 11.34 and 15.47 degrees with the cores'
measured sources, so the balanced sources move the reach by at most 0.6 degree. The planted fault,
applied to a copy, fails the row at every corner in about 15 s a corner, where it used to rerun
six 35 ns transients (7.36 degrees at slow then). The patch is the same apart from its
description.

### Model rows at the chosen codes

The trim bench now prints `trimmed_gain_error_db` beside the amplitude and phase errors at the
codes that the search chose, where transients run that take no part in the fit. Project rows hold
them at every corner and at every mismatch sample: gain within 0.2 dB, amplitude imbalance within
0.05 dB and phase imbalance within 0.3 degrees. The datasheet calls the mid-scale rows of the model
bench a closure check. The trim bench also prints `end_codes`, the number of the two chosen codes
at 0 or 31, which a project row holds at 0, so that a code at an end fails and can be listed.

The sign-off run of commit 86dbe88 (extracted core) already holds the files for every case. Its
model at the chosen codes, run here with `model_point` against the gain that its trim bench printed:

| Case | Codes | Gain error (dB) | Amplitude error (dB) | Phase error (deg) |
|---|---|---|---|---|
| tt | 15, 16 | 0.010 | 0.005 | 0.010 |
| slow | 18, 19 | 0.010 | 0.003 | 0.008 |
| fast | 10, 14 | 0.011 | 0.008 | 0.016 |
| samples 1 to 8 | 13 to 16, 14 to 17 | 0.009 to 0.013 | 0.003 to 0.012 | 0.010 to 0.047 |

No code lands at an end. `signoff sim signoff/mixer.toml trim --corner tt,slow --samples 0 -j 1`
on this change (extracted core) printed the same figures as the sign-off run at tt and slow, with a
gain error of 0.0100 and 0.0098 dB and `end_codes` = 0. It took 1,749 CPU-s and 886 s for the two
corners, 176 to 264 CPU-s a 35 ns transient on the shared machine.

### Processes

signoff runs benches side by side and counts a command bench as one job, while the trim and model
benches start three ngspice runs (two tones and the AC runs) and the reach bench one. Every run
after a bench's first now waits until fewer ngspice processes run on the whole machine than it has
cores (`nproc`), counted from `/proc` under a file lock that all benches share. A bench's first run
always starts, so two benches never wait on each other, and on a 2-core machine the extra runs
follow one another. Each run's CPU-seconds (from `wait4`) go to the bench's log.

### One transient for both tones, not kept

The idea was to start the image tone under a raised cosine, measure it, then fade it out while
the wanted tone fades in, so that the LO settles once. A shaped RF source in the bench fixture
(a behavioural source of the envelopes in series with the RF source) did this, and a version of
`settling.sp` with it sized the schedule at slow on the leaf schematics. Neither is kept. Each
residue below is the IF output's one-period phasor less that of the tone's last window, against
the wanted tone:

| Rise, fade | Image residue at 15, 20, 25 ns (dB) | Wanted residue 15, 20, 25 ns after the switch (dB) |
|---|---|---|
| abrupt (1 ps), abrupt | -25.7, -36.9, -48.4 | -21.1, -31.9, -42.8 |
| 2 ns, 2 ns | -26.4, -38.4, -50.1 | -24.3, -35.2, -46.2 |
| 4 ns, 3 ns | -37.9, -60.6, -75.8 | -32.0, -43.5, -54.6 |
| 4 ns, 4 ns | -37.9, -60.8, -76.9 | -33.2, -42.5, -53.8 |
| 5 ns, 5 ns | -35.7, -42.5, -52.0 | -22.8, -32.7, -44.2 |
| 8 ns, 6 ns | -24.1, -32.0, -43.3 | not read, -28.9, -39.4 |

A 4 ns rise left the image 76 dB under the wanted tone at 25 ns, where the abrupt start needs 35 ns
for 72 dB, but the optimum is narrow (4.5 ns gave -57.7 dB at 25 ns). After the switch every shape
decays at about 11 dB per 5 ns. Turning the wanted tone's phase by 90 and 180 degrees moved that
residue by under 5 dB, so the image's fade-out excites it, and moving the switch in quarter IF
periods (25 to 28.75 ns) gave -43.2 to -28.6 dB 20 ns after it. The schedule tried was an image
window of 15 to 25 ns and a wanted window of 38 to 48 ns, 53,500 points against 39,200 for one
35 ns transient, so 0.68 of the points of the two transients it replaces. A 90 ns settling run
took 405 CPU-s, and the 48 ns trim transients 238 and 252 CPU-s (tt) and 330 and 345 CPU-s (slow),
four runs side by side on a shared machine.

Against the sign-off run of 86dbe88 (extracted core, codes 15, 16 at tt and 18, 19 at slow) the
shared transient moved the phase imbalance by -0.106 and -0.100 degrees at tt and -0.173 and
-0.183 degrees at slow (mid-scale, chosen codes), and the rejection by +0.8, +1.0, 0.0 and -1.8 dB,
far outside the 0.05 degrees and 0.1 dB asked for. The model, whose core sources come from the
same windows, moved by 0.002 degrees, so its closure at mid-scale grew from 0.007 to 0.115 degrees
(model bench, tt). The differential DC on the arms and the output is still drifting after the RF
starts (the output's mean over one period falls by 70 uV between the windows ending at 20 and
25 ns at tt, against an image of about 250 uV), and a plain DFT over one period takes part of the
drift for a 100 MHz tone.

A least-squares fit of the tone with a quadratic trend, its harmonics and the LO and RF feedthrough
made the two schemes agree on the imbalance (within 0.0034 dB and 0.019 degrees) and on the gain
(0.004 dB), and on the rejection at mid-scale (0.084 dB at tt, 0.000 at slow), but not at the chosen
codes (-0.195 dB at 46 dB, +0.290 dB at 45 dB). It also moved the earlier run's own tt imbalance
from 1.217 to 1.109 degrees, and with it the model's errors at the chosen codes grew to 0.16 to
0.29 degrees (tt, slow, samples 1 and 2) against the 0.3 degree row. Within one run, moving the
image window by 1 or 2 ns spread the rejection at the chosen codes over 0.3 to 1.9 dB and the phase
imbalance over 0.1 to 0.2 degrees with either reading, in the earlier runs as in the new ones, and
the earlier runs' last two windows (33 and 35 ns) agree within 0.001 degree only with the plain
DFT. We could not tell in the time which reading is nearer the steady state, so the trim and model
benches keep their two 35 ns transients and the plain DFT. A later attempt should size the image
window on the arm currents' settling (the imbalance needs 1e-4 of the arm signal), not on the
output's residue against the wanted tone.

### CPU time

Both runs below are `time bash .ci/run` on a clean clone with an empty HOME, on the same 8-core
machine.

| Run | Commit | Wall | User CPU | Load from other work | mixer spec | mixer faults |
|---|---|---|---|---|---|---|
| Before | 86dbe88 | 3,113 s | 16,748 s | three other workers' simulations (load 15 to 19) | 2,604 s | 393 s |
| After | a47e008 | 2,206 s | 13,912 s | none | 1,982 s | 103 s |

An earlier clean-clone run of 86dbe88 alone took 1,546 s with about 9,300 s of user CPU. Both
configurations ended SIGNOFF PASS in both runs above. The faults now take 103 s, because
`phase_msb_half_size` reruns the reach bench (7 to 19 s a corner) in place of six transients.

The after run shows why the CPU goal is far off. Its 50 tone transients of 35 ns took 219 CPU-s
each on average (sum 10,986 CPU-s, from the `ngspice took` lines of the trim and model benches'
logs), against 97 CPU-s for the same transient alone on an idle machine, so a transient costs about
2.3 times as much CPU when eight run side by side. The AC runs took 7 CPU-s each. The wall times
per bench (first to last file of each run folder) were trim 709 to 1,155 s at the corners and 820
to 963 s for the samples, model 317 to 425 s, compression 275 to 388 s, conversion 175 to 234 s,
noise 127 to 245 s, flow 393 s, search 39 s and reach 7 to 19 s. The flow started last, 1,587 s
in, and ran alone on three cores for its final 270 s.

The whole run misses the goal of 7,000 s of user CPU and 20 minutes by about a factor of two in
CPU and 17 minutes in wall time, and the miss is listed in `signoff/pending`. Meeting it needs fewer
transient points, which the shared transient would have given. Starting the flow with the first
benches would save most of its lone 270 s (not tried).

### Failures met in this work

| What was seen | Cause | Fix |
|---|---|---|
| A second `signoff sim` of the trim bench ended at once with SIGNOFF ERROR | two runs of one bench share `build/signoff/mixer.sim.trim` | `--out` with a folder for each run |
| The shared transient read the phase imbalance 0.1 to 0.18 degrees off the sign-off run | a DC drift on the IF nodes, still running at 25 ns, leaks into a one-period DFT | not kept; the benches stay on two 35 ns transients |
| The least-squares fit with a trend read a synthetic image 1.4 dB off | 10 mV of LO feedthrough at 24 GHz, not in the fit, leaks into the trend terms | the LO and RF tones joined the fit (leakage under 1e-4); the fit was then not kept |

## Detector mode of the search

In production the chip finds its own codes from an image tone alone, so the search can read the
image through the on-chip detector instead of the bench's 16-bit power. The detector gives no number.
Its comparator only says whether the present rssi is below a held one, so the search keeps its
best point's rssi on the hold capacitor and asks, for each candidate, whether it is lower. The
stepping is exactly that of the 16-bit mode. A candidate is better when `det_lower` comes back high,
the first reading at mid-scale is always taken as the best, and each accepted reading is held.
In the diagonal round the 16-bit mode already compares each diagonal with the best found so far, so
the sequential comparison with the held value picks the same point when the comparisons are exact.

| Port | Direction | Use |
|---|---|---|
| `detector_mode` | input, static | high for the detector mode, low for the 16-bit reading |
| `det_enable` | input | the pin that enables the detector chain; the search's start wait counts while it is high |
| `det_lower` | input | the comparator's decision, valid from shortly after a `det_clk` rising edge to the next |
| `det_hold` | output | high for `HOLD_CYCLES` after an accepted reading, while the hold capacitor tracks the rssi |

The comparator's clock `det_clk` is the search's own 100 MHz clock. A reading raises `measure` for
one cycle as in the 16-bit mode. The comparator decides at the edge that ends that cycle and the
search takes `det_lower` at the next edge. An accepted reading then raises `det_hold` for two cycles
(`HOLD_CYCLES`) with the codes unchanged, and the next code is set one cycle after `det_hold` falls.
A rejected reading takes 13 cycles from one code step to the next and an accepted one 15.

### Waits

After each code step the IF output settles first (16 ns at slow, from the `code_step` bench in the
section on the trim search) and the rssi then follows through the detector's two poles. The wait
adds the two. It is the first whole number of cycles from the step to the rise of `measure` after
which a 20 dB step through the two poles is within 0.05 dB of its end. The start wait is the
chain's enable time (from `det_enable` to within 0.1 dB) plus the slower pole's time from 0.1 dB to
0.05 dB, `enable_ns + max(pole) * ln 2`. It counts from the later of `det_enable`'s rise and the
start, and it starts again after a reset, because a reset returns the codes to mid-scale and the
held value is then stale. Readings also wait while `det_enable` is low, so a chain switched off
during a search only pauses it. The held value is then old, which is why `det_enable` must stay
high through a search.

| Figure at slow | Value | Wait |
|---|---|---|
| `pole1_ns`, `pole2_ns` | 10 ns, 8 ns | `DETECTOR_SETTLE_CYCLES` = 10 (100 ns, 0.020 dB left of a 20 dB step at 84 ns after the IF's 16 ns) |
| `enable_ns` | 300 ns | `START_CYCLES` = 31 (310 ns against 307 ns) |

The figures are the starting values of the detector files below, not yet fitted. They are
parameters of `rtl/trim_search.sv` (`DETECTOR_POLE1_NS`, `DETECTOR_POLE2_NS`, `DETECTOR_ENABLE_NS`),
and the rule that turns them into cycles sits in two constant functions beside them, with its
constants (`IF_SETTLE_NS`, `STEP_DB`, `SETTLED_DB`) in one place. Yosys's slang front end and
Icarus both evaluate the functions, so a new fit changes three numbers.

### Detector stage of the model

`model/detector_model.sv` reads a detector parameter file and works as its equations. The image
amplitude A at the IF pins comes from the mixer model's `image_db`, which is re 1 V peak at -35 dBm
on the RF pins, raised by the test tone's level over it (-20 dBm, `TONE_DBM` in the benches, so
15 dB). The mixer model gained the output `image_deg`, the angle of the image at the IF output.

- The settled rssi is the `rssi_point` table at sqrt(A^2 + floor_mv^2), interpolated in log
  amplitude and held at the table's end values outside it.
- The rssi follows that target through the two poles, stepped exactly between events.
- When `det_enable` rises the rssi leaves `rssi_off_v` after a delay. We choose it so that the
  two poles' step from `rssi_off_v` to mid-range (the geometric middle of the table's amplitudes)
  is within 0.1 dB at exactly `enable_ns`.
- At each `det_clk` rising edge the comparator decides `rssi + ripple + offset + noise < held`,
  with the ripple `ripple_mv * cos(2 * (image angle + clock phase))` and one seeded gaussian draw
  each of `rssi_noise_mv` and `compare_noise_mv`. While disabled `det_lower` is low.
- While `det_hold` is high the held value is the rssi plus the pedestal. When it falls (on a clock
  edge, so with the ripple of the decision's phase) it keeps the rssi, the ripple, a draw of
  `rssi_noise_mv` and the pedestal, and then moves by `droop_mv_per_us` (a positive figure raises
  it, the same sign as the pedestal's held minus rssi).

`tests/cases/detector/tt.params`, `slow.params` and `fast.params` hold starting values that the
detector's block benches will replace: 15 mV a dB from 0.82 V at 0.3 mV to 1.46 V at 40 mV in ten
points, a 1 mV floor, 0.3 mV of rssi and comparator noise, 0.5 mV of ripple, poles of 10 and 8 ns,
an enable time of 300 ns at slow and 200 ns elsewhere, and 1 mV of offset against 0.5 mV of
pedestal. With those, two equal images read lower in about 17% of comparisons, since the noise of
the difference (0.52 mV rms) is about the offset less the pedestal. On the table's slope such a
false step is worth 0.03 dB, but on flat ground the search wanders, which shows below.

`tests/test_detector_model.py` runs the stage on a made-up file with a known answer for each
equation: the table and floor, the ripple's sign against the angle and the clock phase, the rssi at
`enable_ns`, a step through the poles, the comparator against the held value with its pedestal,
offset and drift, the share of lower decisions from noise alone, and four broken files that must
fail. The mixer model's test checks `image_deg` against a node-by-node solution.

### Search bench

`tb/run.sh search` now runs every case of the 16-bit bench (38, each corner's offset grid and the
eight samples) also in detector mode, at four clock phases (0, 45, 90 and 135 degrees of the IF,
which spread over the ripple's period), on the detector file of the case's corner (tt for the
samples). The exhaustive scan is shared by the five searches on one model. The first and third
runs raise `det_enable` together with start, the others well before it, and the third is reset
at its third reading, while that reading is pending, and started again. The 16-bit searches keep
their results exactly (38 cases, no listed miss, at most 62 readings).

Failures in detector mode are broken behaviour: codes that move between the rise of `measure` and
the taking of `det_lower` or while `det_hold` is high, `det_hold` outside an accepted reading or
longer than 8 cycles, an accepted reading (the first one always) that is not held before the next
reading, a first reading less than the file's `enable_ns` after the later of `det_enable`'s rise,
the start and the reset's release, a step of more than one code from every point read, an
unknown output, more readings than the limit, no `done`, `done` codes that are not the last
accepted reading's, and outputs left during the reset. A run that ends more than 1 dB under the
exhaustive best is printed as a detector-mode miss and gates nothing.

| Figure (`tb/run.sh search`, Icarus 13, model, commit 0669d9c) | Value |
|---|---|
| Detector-mode runs | 152 |
| Failures, both modes | 0 |
| Detector-mode misses | 21 |
| Worst shortfall | 34.5 dB |
| Most readings in detector mode | 94 |
| CPU time of the whole bench, with the reset test | 54 to 55 s on an idle machine (33 s before the detector mode) |

Every miss is on the +4 dB row of the offset grid at slow (12 of 12) and tt (9 of 12). There the
image at mid-scale is 56.7 mV at the pins at slow (model at mid-scale, +4 dB), above the table's
top of 40 mV, so the model holds the rssi flat, every neighbour reads equal, and the search wanders
on false steps from the noise and stops far from the best, up to 94 readings later. With the
same files carrying two more points at 60 and 100 mV on the same slope (a scratch copy, not
committed) the bench gave no miss, a worst shortfall of 0.14 dB and at most 60 readings. The
detector's range must therefore reach about 60 mV at the test tone, or the tone must be lower for
such offsets. The architecture's worst case of 18.6 mV is inside the table.

The CPU time is the shell's `times` over the bench's processes, printed as `cpu_seconds`. Beside
the flow the same bench took 62 to 87 s.

The reset test (`tb/reset_tb.sv`) now holds a second search in detector mode with an ideal
comparator on the same made-up bowl. Its `det_hold` and other outputs count in
`unknown_outputs`, and after the 16-bit part it starts a detector-mode search, asserts reset
between a decision and its taking (63 cycles in, codes 18 16, three readings), and checks that
every output, `det_hold` among them, is back at its reset value while reset holds and for 64
cycles after. A new start must then wait its 31 cycles before the first reading and run to
`done`. Both figures are 0.

The planted fault `start_wait_dropped` ties the search's ready signal high, so the first
reading comes 125 ns after start. On a patched copy (`git apply`, then `sh tb/run.sh search`) the
search bench counted 190 failures, every one a first reading inside the enable time, and the
detector-mode misses rose from 21 to 66, which is the early stop that the start wait prevents. The
reset test then stopped with its own error (first reading 11 cycles after the start that followed
the reset), so the script exits non-zero as well. The older fault `best_codes_not_restored` still
applies and gave 198 failures. Two more slips tried on copies were caught as well. Raising
`det_hold` after every reading gave 16,900 failures (`det_hold` outside an accepted reading), and a
first reading that is compared rather than taken as the best gave 190 (first reading not held),
with every detector-mode run a miss.

`signoff sim signoff/mixer.toml search` on commit b8506b3 met the rows `search_bench`,
`search_reset` and `search_reset_clears`, with 70.6 CPU-s for the bench there while other work
shared the machine.

`tb/run.sh detector MODEL_FILE DETECTOR_FILE [GAIN_DB PHASE_DEG [CLOCK_DEG]]` runs one
detector-mode search with the chain enabled at start and prints the chosen codes, the readings,
the model's rejection there and the exhaustive best, as `tb/run.sh run` does for the trim bench.

### Flow

`sh flow/run.sh` on the search with its detector mode (commit 0669d9c) ran in 362 s of wall time
and 460 s of CPU. An earlier run on d6b5837, the same logic written with a capped loop, gave the
same figures:

| Figure | Value |
|---|---|
| Routing and DRC violations | 0 |
| Setup slack, slow / fast (ns) | 5.519 / 6.973 |
| Hold slack, slow / fast (ns) | 0.326 / 0.136 |
| Slew, capacitance and fanout violators, both corners | 0 |
| Cell area | 10231 um2, 694 cells (9139 um2 and 609 cells before) |

### Failures met in this work

| What was seen | Cause | Fix |
|---|---|---|
| The search bench did not compile ("Invalid module instantiation") | the detector stage's instance was named `detector`, which is the bench's package name | instance named `stage` |
| The detector file was read as "unknown parameter rssi_noise_mv" | Icarus 13 compares strings wrongly in a `case`, as the model notes above already record | an `if` chain over a function that names each parameter |
| `tb/run.sh run` stopped with "no detector parameter file" | a detector stage compiled but not instantiated becomes a top of its own in Icarus and reads its file | the 16-bit run compiles without it |
| The bench took 66 s of CPU beside the flow | every one of the 152 detector stages woke at every clock edge and drew its noise, enabled or not | a disabled stage holds `det_lower` low and skips the edge (55 s on an idle machine) |
| The search bench's counts were not printed when the reset test failed | the script ran both simulations before printing either log | each log is printed after its own simulation |
| 21 to 23 detector-mode misses on the +4 dB row | the image at mid-scale lies above the rssi table's 40 mV, where the model's rssi is flat | not fixed here: the detector's range or the tone level |
| The held value's test was 2 uV off | the expected value left out one clock period of drift at 0.2 mV/us | the expectation counts it |

### With the fitted detector stages

The detector's and the comparator's benches then replaced the starting values (`make
detector-cases`, schematic, at each corner). Four things changed in the search and its model.

- The waits come from the slow corner's fit: poles of 12.6 and 10 ns and an enable time of 140 ns
  gave `DETECTOR_SETTLE_CYCLES` = 11 (110 ns) and `START_CYCLES` = 15 (150 ns). After the
  detector's rectifier change the fit gives 11.7 and 11.6 ns and 122 ns, so 12 cycles (120 ns)
  and 14 cycles (140 ns).
- The comparator's input capacitor starts from wherever it floated while the chain was off, and
  its bench needed 80 to 130 ns of tracking to hold a first value within its pedestal. So
  `det_hold` now rises with the first code set after start and stays high through the whole start
  wait and the first reading, and the bench allows that hold. Later holds are four cycles instead
  of two, because a new best 20 mV under the old one still left 0.5 mV after two cycles.
- The detector's input noise moves a single reading by about 1 dB rms at 1 mV and, as one over
  the amplitude, about 0.35 dB at 2.8 mV. The file quotes `rssi_noise_mv` at 1 mV, and the model
  now scales each draw by 1 mV over sqrt(A^2 + floor_mv^2). A fixed 21 mV at every level would
  have made every comparison near the optimum a coin toss.
- The detector's sweep now runs to 112 mV. Above 40 mV the rssi still rises, at 12.6 mV/dB from
  40 to 56 mV and 3.5 mV/dB from 80 to 112 mV (slow), so the +4 dB row of the offset grid, whose
  image at mid-scale is 57 mV, now has a slope to walk down.

| Figure (`tb/run.sh search`, model, fitted stages) | Before the rectifier change | After |
|---|---|---|
| Detector-mode runs | 152 | 152 |
| Failures, both modes | 0 | 0 |
| Detector-mode misses | 7 | 5 |
| Worst shortfall | 3.46 dB | 6.19 dB |
| Most readings in detector mode | 56 | 62 |
| CPU time of the whole bench, with the reset test | 59 s | 82 s, with the sign-off running beside it |

Before the rectifier change six of the seven misses ended above 41 dB, and the seventh was the slow
corner's +4 dB, +10 degree case (34.1 dB against 37.5 dB). After it every miss ends at 41.4 dB
or more, where the image at the pins (under 1.3 mV) is within a few dB of the floor and one
reading's noise is about 1 dB. The worst is sample 7 at clock phase 0, which stopped at 42.8 dB
against 49.0 dB.

With the waits of the rectifier change (12 cycles a step, 14 from enable) the start wait is only
two cycles longer than a step's, so the planted fault `start_wait_dropped` no longer makes a
first reading fall inside the enable time of any case. The reset test, which checks the start
wait after a reset, still stops the bench on it. A second fault, `first_reading_not_accepted`,
makes the first reading go through the comparator like every later one. The hold that tracked
through the start wait then never falls, and the bench counted 2,137 failed checks.

## Image detector

The detector hangs on the IF pins behind the buffer and turns the image tone's amplitude into a DC
level, rssi, that rises about 19 mV for each dB. Its input network (`detector_input`) couples each
pin through 0.47 pF of cap_cmim into 20 kohm of rppd returned to vbias. The detector
(`image_detector`) then has four AC-coupled npn13G2 differential pairs, each with a 160 uA tail,
0.21 kohm of degeneration a side, 5.7 kohm loads under a 2.9 kohm common resistor and 96 fF across
its outputs, so each gives about 12.5 dB at 100 MHz and the chain has 50.3 dB there. The 0.25 pF
couplings into 9.4 kohm and the output capacitors band-limit every stage, and the pins-to-last-stage
response is 2.7 dB down at 50 MHz and 2 dB down at 150 MHz (noise bench, tt).

Each stage's outputs drive a full-wave rectifier: two Nx=1 devices with their collectors joined
share a 55 uA tail with an Nx=4 device on the stage's common-mode tap (two 20 kohm resistors across
the outputs). The two side devices take the outputs through 0.25 pF of cap_cmim and are biased from
the tap through 20 kohm each, and the tap device has 5 kohm in its base, so all three bases drop
the same at rest. The couplings keep the stage's own DC offset off the rectifier, which matters
over mismatch (see "Ripple over the mismatch samples" below). At rest a third of the tail flows in
the joined collectors, and a limited stage steers most of it there. The tap devices' collectors go to a diode-connected 20/0.5 um PMOS, about 0.9 V
under vdd, because at vdd they would see 1.69 V of Vce at tt and 1.85 V at slow. The four
rectifier currents meet in a 40/0.5 um sg13_hv_pmos mirror. The first pole sits in the mirror's
gate line (8.3 kohm and 1 pF) and the second at rssi (7.3 kohm of rppd and 1.18 pF to ground). The gate line carries no DC, so the two poles do not load each other, and rssi's
output resistance is the 7.3 kohm alone. A third, short pole sits at the mirror's input: 1.5 pF from
rc to vdd on the diode's 1/gm, about 1.7 ns, takes the 200 MHz ripple down about 2.4 times and
costs a few nanoseconds of settling. An RC ladder with both sections at rssi would have split
the poles to about 31 and 3 ns.

Every tail mirrors the buffer's tail unit from `vb_buf` (Nx=1 over 1.5 kohm for the stages, over
4.7 kohm for the rectifiers) through a 4 um pass switch. With det_enable low, an sg13_hv inverter
pulls the tail line and vbias to ground and opens vbias's supply, so only leakage flows. vbias comes
from a Vbe multiplier (1.75 Vbe, 1.38 V at tt) fed through 10 kohm, which charges the 2.5 pF of
coupling capacitors on it in about 40 ns after det_enable rises. No trickle current was needed: the
disabled bench ran at every corner with every detector HBT at leakage current (slow included,
14 CPU-s for 300 ns), so the disabled current is leakage alone. At the operating point with no
signal the detector's HBTs keep 0.22 V (rectifier tails at slow) to 1.49 V (the multiplier at
slow) of Vce, and a limited stage adds at most 0.3 V to a pair's.

| Port | Direction | Use |
|---|---|---|
| in_p, in_n | in | from the input network |
| vbias | out | bias for the input network's resistors |
| vb_buf | in | the bias block's buffer tail line |
| det_enable | in | CMOS level, high enables |
| rssi | out | rises with the image amplitude, 7 kohm |

### Benches

The benches in `benches/detector/` drive the detector from the real IF output. A shared fixture
holds the bias block and the IF buffer on transistors with 1 pF on each pin, and drives the buffer
through 5 kohm a side (the summer's output resistance at mid-scale: 8 kohm and the I arm's 2 kohm in
parallel with the Q side's 9.8 kohm) from the cores' common mode. The command bench takes that
common mode from an operating point of the whole mixer at the corner (1.974 V at tt, 1.850 V at
slow, 2.089 V at fast), so the pins sit at their true DC level. Every amplitude below is the peak
differential swing measured at the pins. `mixer_measure/detector.py` runs the five decks two at a
time, and the trim bench (through `mixer_measure/detector_stage.py`) writes the model's detector
stage (`detector.params`); `make detector-cases` keeps one for each corner in
`tests/cases/detector/`.

| Deck | What it does |
|---|---|
| `sweep.sp` | 15 amplitudes from 0.3 to 40 mV, 100 ns each, in one transient; rssi averaged over the last 20 ns of each, the ripple as half the peak-to-peak there, and the power |
| `step.sp` | 1.5 mV to 15 mV and back; time for rssi's mean to come within 0.1 dB, and the two time constants fitted to the step up |
| `enable.sp` | det_enable rising at 100 ns with 4 mV on the pins; time for rssi's mean to come within 0.1 dB, and rssi before it |

Settling is judged on rssi's mean over one IF period (10 ns, centred on each instant), because the
ripple is budgeted on its own and a ripple wider than the 0.1 dB band would otherwise hold every
reading outside it. The band is 0.1 dB through the slope that the deck measures across its own
step. The settle and enable lines that the decks print themselves take ngspice's last crossing of
the band's lower edge, which misses an overshoot, and are not the bench's figures.
| `disabled.sp` | supply current with det_enable low, and the pins' swing with the full chain, the input network alone and nothing on three copies of the buffer |
| `noise.sp` | `.noise` at the last stage's output and at rssi, the band's shape, rssi's output resistance |

The floor is an estimate from `.noise`, because devices are silent in transient. We take the
mixer's own IF noise as white at 24 nV/rtHz differential at the pins. The noise bench's figures
(noise factor 38 at tt with 4.9 dB of gain from the 100 ohm source's open-circuit voltage, and
34 and 41 at slow and fast) work out to 19 to 21 nV/rtHz there, and the architecture's section
"On-chip image detector" puts that noise flat beyond 1 GHz. So 24 is a conservative round figure,
and no extra transient or frozen-LO run is spent on it. That density through the band (noise bandwidth
referred to the gain at 100 MHz), plus the noise of every device of the bench at the last stage's
output referred the same way, gives the rms at the pins, and `floor_mv` is sqrt(2) times it, the
amplitude of a tone of the same power. The buffer's and bias block's own noise is counted there
twice (in the 24 nV and in the devices), which errs high by a few percent.

`rssi_noise_mv` adds the detector's own noise at rssi (from `.noise`) to the amplitude noise that
the input noise causes through the two poles: the in-phase part of a density S moves the amplitude
by sqrt(2 S B) rms, B being the two poles' noise bandwidth 1/(4 (tau1 + tau2)), and the slope turns
that into volts. It is quoted at 1 mV, the bottom of the range, where it is largest.

### Figures

`signoff sim signoff/mixer.toml detector --corner tt,slow,fast -j 2` on commit 1a1747b (the schematic of both
detector leaves, the bias and buffer; the extracted core for the common mode). Settling is that of
the mean, as described under Benches. The figures before the rectifier's AC coupling (commit
b22290f, settling of the raw rssi) are in "Ripple over the mismatch samples" below.

| Figure | Aim | tt | slow | fast |
|---|---|---|---|---|
| Smallest slope from 1 to 20 mV (mV/dB) | at least 10 | 20.2 | 20.4 | 13.3 |
| Non-rising steps from 1 to 20 mV | 0 | 0 | 0 | 0 |
| rssi at 1 mV / 20 mV (V) | 0.5 to 1.8 | 0.789 / 1.405 | 0.959 / 1.570 | 0.655 / 1.235 |
| rssi at 0.3 mV / 40 mV (V) | | 0.649 / 1.548 | 0.754 / 1.699 | 0.606 / 1.394 |
| rssi output resistance (kohm) | under 20 | 7.12 | 7.73 | 6.50 |
| Power enabled (mW) | at most 5 | 3.05 | 2.80 | 3.35 |
| Supply current disabled (uA) | under 1 | 0.00015 | 0.00012 | 0.00068 |
| rssi disabled (uV) | | 0.2 | 0.1 | 2.8 |
| Ripple at 4 mV, peak (mV / dB) | under 1.3 mV | 0.55 / 0.023 | 0.52 / 0.022 | 0.64 / 0.029 |
| 20 dB step, mean to 0.1 dB, up / down (ns) | about 95 at slow | 79.1 / 80.9 | 90.9 / 93.0 | 68.1 / 71.2 |
| Fitted time constants (ns) | near 10 | 10.3, 10.0 | 11.7, 11.6 | 9.0, 8.6 |
| Enable, mean to 0.1 dB (ns) | about 150 at slow | 97 | 122 | 77 |
| Floor, an estimate from .noise (mV) | | 0.452 | 0.425 | 0.510 |
| Noise bandwidth referred to 100 MHz (MHz) | | 152 | 137 | 191 |
| rssi noise at 1 mV, an estimate (mV rms) | | 22.2 | 20.2 | 13.2 |
| Detector's own rssi noise (mV rms) | | 0.49 | 0.53 | 0.47 |
| Pins' swing, full disabled chain against its input network (dB) | under 0.01 | 0.0005 | 0.0005 | 0.0005 |
| Pins' swing, input network against nothing (dB) | under 0.05 | -0.031 | -0.029 | -0.031 |
| Comparison budget (dB) | at most 0.25 | 0.083 | 0.073 | 0.167 |

The rectifiers' bias resistors load each stage's outputs with about 20 kohm at 100 MHz, which costs
gain, and rssi now reads 50 to 100 mV lower than before over the range at tt. At fast the bottom of
the range then reaches the knee, and the smallest slope (1.0 to 1.4 mV) fell from 19.4 to
13.3 mV/dB. That still meets its aim, and it is why the fast corner's budget is the largest.

Every aim with a limit holds at every corner. With two poles alone the filter's two approximate
aims pulled apart: the ripple falls as the square of the poles' length and the settling grows with
it. With poles of 12.5 and 10 ns (commit 647124f) the step took 94 ns at tt and 107 ns at slow for
0.044 and 0.040 dB of ripple, and with poles about 15% shorter (commit b22290f) 71 to 94 ns for
0.042 to 0.066 dB. The short third pole at the mirror's input breaks that trade, since it removes
most of the 200 MHz for a few nanoseconds of settling. Over 0.3 to 40 mV rssi now spans 0.61 V
(fast) to 1.70 V (slow).

At the crossings with the supply at the other end (`signoff sim signoff/mixer.toml detector
--corner slow --at vdd=2.625`, and fast at 2.375 V, on the schematic of commit 647124f) the
smallest slope was 20.5 and 19.2 mV/dB with no non-rising step, the power 3.19 and 2.98 mW, and rssi spanned 0.870 to 1.770 V
(slow, 0.3 to 40 mV) and 0.615 to 1.444 V (fast). The highest reading, 1.77 V at slow and 2.625 V
with 40 mV, is the closest that rssi comes to its 1.8 V aim.

The reading's noise is the figure to watch. At 1 mV the input noise alone moves a reading by about
1 dB rms (20.9 mV at tt), and at the 2.8 mV of an image 35 dB down it is still about 0.37 dB, since
it scales as one over the amplitude (scaled from the 1 mV figure, not run). No transient shows it.
The floor, about 0.43 mV, adds 0.7 dB to a 1 mV reading and 0.1 dB at 2.8 mV.

The input network's 20 kohm to vbias is most of the 0.03 dB that it takes off the pins' swing. That
loss implies about 70 ohm of output resistance at the pins, more than 30 ohm, because the buffer is
driven from 5 kohm. The
rejection was not simulated with the detector on the pins. The detector loads the buffer's output,
which the I and Q paths share, so only the buffer's reverse transfer could carry it back.

### Ripple over the mismatch samples

The kit scales every npn13G2 instance's emitter area by a gaussian of 10% sigma, so each stage has
a DC offset at its outputs. Over the samples it reached 55 mV, against a swing of 18 mV at the
first stage's outputs and 68 mV at the second's with 4 mV at the pins (seed 2 of the prototype
deck below).
A rectifier that sees an offset conducts unequally on the two half cycles and leaves a 100 MHz
residue, which the two poles pass about four times more than 200 MHz, and which the comparator
samples at a phase set by the image's angle. Before the change the bench read a ripple of 1.2 mV
(0.052 dB) at nominal and 1.2 to 2.7 mV over the eight samples at tt, with samples 2 and 4 above the
comparison budget's 0.25 dB (0.262 and 0.284 dB). Those samples also read a step settling of
about 249 ns and an enable of 294 to 299 ns, because a ripple wider than the 0.1 dB band never
stays inside it. That is why settling is now judged on the mean.

The levers were tried one at a time in a short prototype deck: the fixture with 4 mV at the pins
from the start, 300 ns, the ripple read as half the peak-to-peak over the last 20 ns and split
into its 100 and 200 MHz parts. Its netlist holds only the bias block, the buffer and the two
detector leaves, so its seeds draw differently from the bench's samples, and it gives the common
mode the tt value at every seed. Every prototype ran at tt unless named.

| Attempt | Ripple at nominal (mV) | Ripple over seeds (mV) | Worst 100 MHz part (mV) | CPU-s |
|---|---|---|---|---|
| Before (commit 523901f) | 1.13 | 2.58 and 2.70 (seeds 2, 4) | 2.47 | 34 |
| Rectifier sides coupled through 0.25 pF, biased from the tap through 40 kohm | 1.28 | 1.27 to 1.45 (seeds 1 to 9) | 0.29 | 96 |
| The same with 10 kohm in the tap device's base | 0.97; 0.65 at slow, 1.32 at fast | 0.96 to 1.10 (seeds 1 to 9) | 0.31 | 113 |
| Couplings, sides as two Nx=1 instances, tap device as four, no tap resistor | 0.94 | 0.95 to 1.07 (seeds 2, 3, 5, 7, 9) | 0.18 | 61 |
| Couplings, 10 kohm tap resistor, 1.5 pF from rc to vdd | 0.40; 0.55 at fast | 0.50 (seed 1) | 0.15 | 82 |
| As above with 20 and 5 kohm bias resistors (commit 1a1747b) | 0.46; 0.33 at slow, 0.61 at fast | 0.50 to 0.56 (seeds 1, 2, 4, 5, 7) | 0.12 | 75 |

The couplings removed most of the 100 MHz part. What remained was mostly 200 MHz, and it had
grown (1.25 mV at nominal against 1.11 mV), probably because the side devices' bases now sat
lower than the tap device's by their base current in 40 kohm, so less of the tail flowed in the
joined collectors at rest and a limited stage's dip at each crossing was deeper. The tap resistor, a quarter
of the sides' resistor because the tap device takes four times their base current, restored that
balance. Parallel instances halved the remaining 100 MHz part, but with the sides doubled they
also moved the rest split (the fourth row), and they were not kept because the third pole made
them unneeded. The third pole, 1.5 pF on the mirror diode's 1/gm, took the 200 MHz part down
2.4 times. A lower corner of the two main poles was not needed.

The first sign-off run of that design (commit afad022, `signoff sim signoff/mixer.toml detector
--corner tt,slow,fast --samples 0 -j 2`, 266, 267 and 225 CPU-s) read a ripple of 0.48, 0.49 and
0.58 mV and a step settling of 78, 90 and 68 ns, but the enable took 140, 172 and 115 ns at tt,
slow and fast (the mean's settling, from the same waveforms), against 114, 140 and 93 ns before
(raw rssi). rssi overshot its final value by 11 mV at slow
after det_enable and came back with a time constant of about 25 ns. Prototype enable runs at slow
found the cause: the original design took 138 ns and the third pole alone 142 ns, but the 40 kohm
couplings took 160 ns and with the third pole 172 ns. The sides' base current in 40 kohm shifts
their bias as the stage comes up and as a limited stage moves their share of the tail, and that
shift settles through the coupling. 20 kohm with 0.5 pF, the same time constant, took 149 ns,
and 20 kohm with 0.25 pF (5 ns, 0.95 of the swing at 100 MHz) took 122 ns with no overshoot, so the
tap resistor became 5 kohm.

The same run as the Figures above (commit 1a1747b) went on to the eight fixed-seed mismatch
samples at tt, and to the first three samples at slow before it was stopped:

| Sample | Smallest slope (mV/dB) | Ripple (mV / dB) | Step, mean to 0.1 dB, up / down (ns) | Enable (ns) | Comparator offset / pedestal (mV) | Budget (dB) | CPU-s |
|---|---|---|---|---|---|---|---|
| tt nominal | 20.2 | 0.55 / 0.023 | 79.1 / 80.9 | 96.9 | -0.03 / 0.19 | 0.083 | 278 |
| 1 | 21.2 | 0.56 / 0.023 | 79.1 / 80.7 | 97.1 | 0.10 / 0.18 | 0.082 | 294 |
| 2 | 20.5 | 0.57 / 0.022 | 79.2 / 81.2 | 95.6 | -0.92 / 0.28 | 0.130 | 297 |
| 3 | 19.1 | 0.67 / 0.025 | 79.0 / 81.2 | 95.9 | -0.46 / 0.21 | 0.117 | 274 |
| 4 | 19.8 | 0.58 / 0.023 | 79.3 / 81.2 | 95.8 | -0.59 / 0.23 | 0.116 | 308 |
| 5 | 20.4 | 0.57 / 0.024 | 79.4 / 81.1 | 98.1 | 0.00 / 0.38 | 0.090 | 311 |
| 6 | 21.5 | 0.60 / 0.023 | 79.6 / 81.1 | 95.0 | 0.04 / 0.34 | 0.087 | 305 |
| 7 | 18.5 | 0.61 / 0.023 | 79.0 / 81.2 | 96.7 | 0.56 / 0.11 | 0.118 | 288 |
| 8 | 20.2 | 0.59 / 0.023 | 79.4 / 81.2 | 97.3 | 0.69 / 0.39 | 0.127 | 300 |
| slow sample 1 | 20.9 | 0.52 / 0.023 | 90.7 / 92.6 | 121.9 | 0.13 / -0.05 | 0.071 | 339 |
| slow sample 2 | 20.7 | 0.58 / 0.023 | 90.7 / 93.5 | 121.4 | -0.82 / 0.03 | 0.108 | 349 |
| slow sample 3 | 20.5 | 0.64 / 0.025 | 90.8 / 93.9 | 122.0 | -0.44 / -0.10 | 0.096 | 345 |

The ripple is 0.55 to 0.67 mV over the samples, under half the 1.3 mV aim, and the worst budget is
0.130 dB (sample 2), where the comparator's own offset is now the largest term. The samples'
settling no longer differs from the nominal, and at slow the step's mean settles in at most 94 ns
and the enable in 122 ns, inside the 95 and 150 ns aims. The samples at fast were not run. The mismatch draws depend on the netlist, so these
samples are not the same draws as those before the change.

The search's waits come from the slow corner's figures through the rule in "Waits". With the fitted
time constants of 11.7 and 11.6 ns and the enable's 122 ns, `DETECTOR_SETTLE_CYCLES` becomes 12
(0.026 dB left at 12 cycles, 0.057 dB at 11) and `START_CYCLES` 14, against 11 and 15 from the
previous 12.6 ns, 10.0 ns and 140 ns. The mean's measured settling at slow hardly moved (91 and
93 ns against 94 and 92 ns), but the two-pole fit now also carries the third pole, and the old
figures met 0.05 dB at 11 cycles with only 0.001 dB to spare.

### Simulation time

CPU-seconds of each ngspice run of the detector bench, from its `ngspice took` lines, in the run of
commit 1a1747b. Two benches ran side by side on two cores while the machine carried four to ten
other ngspice runs, so the wall time is not quoted. The comparator's four decks (threshold, hold,
cycle and noise) run in the same bench.

| Corner | Common mode | Sweep | Step | Enable | Disabled | Noise (both) | Threshold, hold, cycle | Bench |
|---|---|---|---|---|---|---|---|---|
| tt | 0.6 | 46.3 | 14.8 | 10.1 | 13.0 | 2.4 | 191 | 278 |
| slow | 0.9 | 49.7 | 17.8 | 13.9 | 14.9 | 2.2 | 198 | 297 |
| fast | 1.1 | 42.1 | 16.4 | 12.2 | 13.3 | 2.8 | 215 | 302 |

The chain's decks take about 90 CPU-s a corner. The sweep runs at a 100 ps step limit; an earlier version of it at
50 ps cost 64 CPU-s against 44 CPU-s at 100 ps (tt, `make block`), and the shorter step was not
compared reading by reading.

### Failures met

| What was seen | Cause | Fix |
|---|---|---|
| rssi took 222 ns to settle after det_enable | vbias charged about 4.8 pF of coupling capacitors through 21.6 kohm | a Vbe multiplier for vbias fed through 10 kohm, and interstage couplings cut from 0.49 to 0.25 pF; now 129 ns at tt |
| The first two-section filter put its poles near 31 and 3 ns | the second section loads the first in an RC ladder | the first pole moved into the mirror's gate line |
| rssi reached 1.81 V at slow with 40 mV | rest current of the rectifiers on a 7.8 kohm load, with wcs resistors | the load cut to 7.3 kohm |
| The tap devices saw 1.69 V of Vce at tt and 1.85 V at slow | their collectors sat at vdd | a diode-connected PMOS under vdd takes their current |
| xschem exited with status 10 and no message | a wire of the new bias column ran through the vt label's pin, shorting vt to ground | the column moved 40 units |
| The noise deck read the detector's rssi noise as zero | ngspice numbers each .noise's plots after every plot made before it | the spectra are taken from noise2 and noise4, and the deck stops on any error |
| The floor read 0.51 mV at tt and 0.60 mV at fast | the band reached 230 MHz, a 200 MHz noise bandwidth | output capacitors from 54 to 96 fF and the couplings' resistors from 11.4 to 9.4 kohm, 137 MHz now |
| The slow corner's outputs were lost after the fast run | each `signoff sim` of a bench clears that bench's folder | each corner run and its outputs copied before the next |
| A ripple of 2.3 to 2.7 mV at samples 1, 2 and 4, and a budget of 0.262 and 0.284 dB at samples 2 and 4 | stage DC offsets up to 55 mV against 18 to 68 mV of swing at the first two rectifiers | rectifier sides coupled through 0.25 pF and biased from the tap, a tap resistor for balance, a third pole at rc |
| Step settling of 249 ns and enable of 294 to 299 ns at the same samples | a ripple wider than the 0.1 dB band never stays inside it | settling judged on the mean over one IF period |
| Enable at slow grew from 140 to 172 ns with the couplings, with an 11 mV overshoot | the sides' base current in 40 kohm shifted their bias and settled through the coupling | 20 kohm bias resistors and a 5 kohm tap resistor, 122 ns |
| A Fourier sum written as an ngspice control loop ran 10 minutes (377 CPU-s) without finishing | indexed vector arithmetic in ngspice's control language is slow over 3,000 points | the waveform written with wrdata and the sum taken in Python |

Not run: the crossings that move passives against transistors and the whole mixer with the
detector on its pins. The crossings with the supply at the other end were not rerun after the
rectifier change.

## RSSI hold and comparator

`rssi_compare` tells the trim search whether the present rssi is below the best one held so far.
It holds the best value as charge on a series capacitor and stores the preamplifier's offset at
the same time. Cx (180 fF cap_cmim) runs from rssi to the first stage's gate x, and an equal Cy
runs from ground to the other gate y. While det_hold is high, PMOS switches tie x to d1 and y to
d2, the first stage's own drains, so the stage sits in unity feedback and Cx charges to rssi less
the balance voltage of x, offset included. When det_hold falls the switches open. From then on x
follows rssi through Cx (a coupling of about 0.7 from rssi to x - y), and x - y is back at its
stored value exactly when rssi returns to the held one, so the comparison needs no reference
voltage and no input stage that spans 0.5 to 1.8 V. The two inputs have the same capacitor,
switch and half-size dummy, so the switches' charge injection is mostly common mode.

| Stage | Devices | Job |
|---|---|---|
| Inputs | Cx, Cy 180 fF; PMOS switches 2u/0.45u with 1u dummies | hold the best value and the offset |
| First stage | NMOS pair 10u/1u at 25 uA a side; PMOS diode loads 6u/0.6u with cross-coupled 4.8u/0.6u | gain about 15, a stiff common mode while held |
| Second stage | NMOS pair 14u/1u with cascodes (gate at vdd), 40 kohm rppd loads of 1u by 154u, 35 fF on each output | gain about 3, keeps the latch's kickback off x and y, limits the noise bandwidth |
| Latch | StrongARM, 6u/1u inputs, clocked by det_clk gated with det_enable | decides at each rising edge |
| Output | two inverters, a NOR SR latch, an inverter | det_lower from about 1.2 ns after the rising edge to the next one |
| Bias | 150 kohm rhigh into a 2u/2u diode, cut by det_enable | 10 uA, mirrored to 50 uA and 20 uA tails |

det_lower means nothing while det_hold is high, because the inputs are then in feedback. The
search must not use a decision from its hold cycles. While det_hold is high rssi is loaded by Cx
(180 fF); while held it sees Cx in series with x, about 50 fF.

### Benches

The benches are in `benches/compare/` and run with `make block` or, all four at once, inside the
trim bench through `mixer_measure/comparator.py`. Each drives rssi from 20 kohm
with 10 fF of wiring, det_clk, det_hold and det_enable from 0.3 ns edges through 100 ohm, and
loads det_lower with 20 fF. Every hold falls 0.5 ns after a rising clock edge, as it will from
the search's flip-flops.

| Deck | What it shows |
|---|---|
| threshold | holds 1.0 V and 1.5 V, each after a first hold 3 mV higher, then ramps rssi 3 mV either side at 0.15 mV a cycle, up and back; the mean of the two flips is the threshold, and the offset is held value less threshold |
| hold | the pedestal and 1 us of droop at 0.5 V and 1.8 V, each held as a new best 20 mV (2 dB) below the previous one; supply current disabled with the clock running, and enabled |
| cycle | 20 cycles with rssi 3 mV above and below the held 1.2 V, changing 1 ns after each edge |
| noise | `.noise` of the preamplifier from 100 kHz to 10 GHz at the balance point, referred to rssi; the script adds kT/C of Cx and Cy |

The pedestal is held value less rssi at the fall, read from x - y across the fall and divided by
the coupling. rssi is read 0.7 ns ahead of the fall, just before the clock edge, because that
edge's latch kick reaches rssi through Cx while det_hold is high (0.8 mV at slow and 1.4 mV at
fast in the runs of commit dc8f352, for well under a nanosecond) and the held value does not keep it. The step error is the
held value less the source's level after the 2 dB new best. It is the part of the step that two
cycles leave unsettled through 20 kohm, plus the pedestal. The budget below does not count it,
because it scales with the step, which is small near the optimum.

The noise figure is an estimate. Devices are silent in a transient, so it adds the
preamplifier's output noise over the gain at 1 MHz to kT/C of both input capacitors, taken 10%
below their typical value and referred to rssi through the coupling. x and y float when held,
so the noise deck ties each through 1 Tohm to the voltage that it takes while det_hold is high.
The 20 kohm source is noiseless there, since the detector counts its own output noise.

### Figures

Commit f94a959, schematic. The slow and fast columns come from `signoff sim signoff/mixer.toml
compare --corner C --samples 0 -j 1`, and the tt column from the nominal run of the mismatch run
below. The budget share is |offset| + |pedestal| + |droop| over nine readings of 110 ns + 3 x
noise, over a stand-in slope of 10 mV/dB with no ripple, against the project row of 0.15 dB
(1.5 mV).

| Figure | tt | slow | fast |
|---|---|---|---|
| Offset (mV) | -0.033 | -0.118 | -0.005 |
| Pedestal, worst of four levels (mV) | 0.192 | -0.070 | 0.573 |
| Droop, worst of two levels (mV/us) | 0.002 | -0.013 | 0.014 |
| Step error after a 2 dB new best held two cycles (mV) | 0.47 | 0.47 | 0.71 |
| Noise, preamplifier / kT/C / total (mV rms, estimate) | 0.127 / 0.269 / 0.298 | 0.113 / 0.233 / 0.259 | 0.143 / 0.300 / 0.332 |
| Hysteresis with the ramp's lag (mV) | 0.24 | 0.39 | 0.24 |
| Wrong decisions of 20 | 0 | 0 | 0 |
| Clock edge to det_lower (ns) | 1.14 | 1.19 | 1.12 |
| Power enabled (uW) | 252 | 166 | 389 |
| Supply current disabled, clock running (uA) | 0.018 | 0.015 | 0.010 |
| Budget share (dB) | 0.112 | 0.098 | 0.159 |
| CPU-s: threshold, hold, cycle, noise | 65, 85, 15, 2 | 81, 113, 25, 1 | 80, 108, 20, 1 |

The fast corner misses the 0.15 dB row by 0.09 mV. Its pedestal (0.57 mV) is charge injection
that the dummies leave on x and y in unequal parts: x sees rssi's 20 kohm behind Cx and y sees
ground, so the switch's channel charge divides differently on the two sides. It moves with the
corner (0.19 mV at tt, -0.07 mV at slow). Gating the latch off while det_hold is high, which takes
the kick out of the hold, left it at 0.52 mV and drew 2 uA when disabled with the clock running,
so it was not kept. A slower edge on the switches' gates made it 6.6 mV, because the dummies then
turn on late. Both were prototype runs of the threshold and hold decks at fast on earlier sizes.

### Mismatch run

`signoff sim signoff/mixer.toml compare --corner tt --samples 8 -j 1` on commit f94a959,
schematic, one sample at a time with its two decks side by side. The offset is read from each
sample's own threshold and is the same at 1.0 V and 1.5 V within 0.01 mV.

| Sample | Offset (mV) | Pedestal (mV) | Noise (mV rms, estimate) | Wrong decisions | Budget share (dB) | CPU-s |
|---|---|---|---|---|---|---|
| 1 | 0.10 | 0.18 | 0.297 | 0 | 0.118 | 175 |
| 2 | -0.92 | 0.28 | 0.298 | 0 | 0.210 | 205 |
| 3 | -0.46 | 0.21 | 0.298 | 0 | 0.157 | 234 |
| 4 | -0.59 | 0.23 | 0.297 | 0 | 0.172 | 212 |
| 5 | -0.00 | 0.38 | 0.298 | 0 | 0.128 | 162 |
| 6 | 0.04 | 0.34 | 0.298 | 0 | 0.127 | 191 |
| 7 | 0.56 | 0.11 | 0.298 | 0 | 0.157 | 192 |
| 8 | 0.69 | 0.39 | 0.298 | 0 | 0.197 | 203 |

The offset's spread is 0.56 mV (sigma of the eight), and five samples miss 0.15 dB, the worst by
0.6 mV. Three times the noise estimate alone takes 0.89 mV of the 1.5 mV, mostly kT/C of Cx and
Cy. The offset that is left is the first stage's stored offset over its gain of about 15, the
second stage's over the same gain and the latch's over about 45; the first mismatch runs, before
the second stage's loads became rppd, gave 0.88, -1.80, 0.08 and -1.25 mV (samples 1 to 4 of
commit 948006d). Meeting the row over mismatch needs less noise, which larger input capacitors
give at the cost of a slower hold from 20 kohm, or a second offset-storage loop around the second
stage and the latch. Neither was tried.

### CPU time

One corner or sample of the `compare` bench costs 160 to 235 CPU-s in four ngspice runs (threshold
65 to 90, hold 85 to 115, cycle 15 to 25, noise 1 to 2), with other helpers' runs on the machine.
The three corners and eight samples of a sign-off run add about 2,200 CPU-s.

### Failures met

| What was seen | Cause | Fix |
|---|---|---|
| rssi dipped 10 mV at each clock edge while held, and the pedestal was 1.6 mV (prototype run at tt) | the latch's kick reached d1 through the second stage's gate-drain capacitance, and so x and rssi | cascodes on the second stage, gate at vdd |
| det_lower stayed high over a 6 mV ramp | the NAND SR latch loaded the StrongARM output that had to flip with its Miller capacitance | inverters between the latch and a NOR SR latch |
| a pedestal of 0.5 mV (prototype run at tt) | the transmission gate's channel charge | PMOS switches with half-size dummies |
| a new best 20 mV below the old one was held 1.4 to 1.8 mV high after two cycles (prototype runs) | x's common mode settled through 16 kohm of load, and rssi through 20 kohm and 250 fF | 25 uA a side in the first stage with wider loads, wider switches, Cx and Cy from 250 to 180 fF (0.76 mV in the prototype, 0.47 mV at tt in the hold bench of commit f94a959) |
| timestep too small at node rssi | rssi had no capacitance of its own | 10 fF of wiring at rssi in every deck |
| preamplifier gain 0.003 in the noise deck | x and y floated to 2.1 V in the operating point, M1 in triode | 1 Tohm to the held voltages |
| the noise estimate counted the source | the 20 kohm resistor's own thermal noise | noiseless source resistor |
| 16 ngspice runs at once from one `signoff sim` | the row with eight samples made it start every sample | `--samples 0` for the corners and `-j 1` for the samples |
| a pedestal of 0.94 mV at slow | rssi was read during the latch's kick at the fall | rssi read 0.7 ns ahead of the fall |
| offsets of 0.88, -1.80, 0.08 and -1.25 mV in mismatch samples 1 to 4 (commit 948006d) | the second stage's rhigh loads (about 2% matching) and the latch's 2u inputs, over gains of 10 and 30; the first stage's own offset is stored | rppd loads of 154 um2, a wider second-stage pair, 6u/1u latch inputs, first-stage gain 15 |
| sample 2's cycle bench failed its delay measure with ten wrong decisions (commit 948006d) | its -1.8 mV offset against a 2 mV swing | 3 mV swing, and the offset fix above |
| sample 2 failed the cycle bench again at 3 mV with an offset of -0.79 mV (commit 5870234) | the first stage answered in about 8 ns, slowed by the fix above (a 20u second-stage pair and 1u-long loads on d1), so a swing of -3.8 and +2.2 mV about the threshold never crossed it at a sampling instant; a prototype run at tt with the levels shifted by 0.79 mV reproduced it | loads 6u/0.6u and 4.8u/0.6u, second-stage pair 14u/1u; the same prototype run then made no wrong decision |

### Open points

The first hold after det_enable rises starts from x wherever it floated (near vdd at power-up),
and x must slew several hundred millivolts on the first stage's tail current, so a two-cycle
first hold would leave an error of many millivolts. The benches give every level a first hold of
80 to 130 ns, and the search now keeps det_hold high through its whole start wait (150 ns). A later
new best far below the old one leaves 0.7 to 2.7% of the step (0.14 to 0.54 mV of 20 mV) after two
cycles through 20 kohm, so the search's later holds are four cycles. The crossings were not run.

## Image detector in the mixer

The macro (`spice/image_reject_mixer.spice`) is the signal path `mixer` with the detector chain
(`spice/image_detector_chain.spice`: `detector_input`, `image_detector` and `rssi_compare`) on its
IF pins. The chain's tails mirror from the bias block's `vb_buf`, which `mixer` now brings out as a
port. The whole-mixer benches do not carry the whole chain. The fixture
(`benches/mixer_fixture.spice`) puts the detector's input network alone on the IF pins, which is
the chain's whole load there when it is disabled, and `benches/mixer_stimulus.spice` holds the
sources and the 1 pF loads without it. The input network is instantiated after the mixer, so the
mixer's own devices keep their order in every netlist.

### Test tone

The tester applies the image tone alone at -20 dBm available. The compression bench gives 0.031,
0.029 and 0.030 dB at tt, slow and fast for -20 dBm against -35 dBm (`.ci/run` on a47e008,
extracted core), under the 0.1 dB that lets codes found at -20 dBm hold at -35 dBm. A higher tone
would lift the image further above the floor but was not run for compression. At -20 dBm a
35 dB rejection puts about 2.8 mV at the pins, and the floor estimate is 0.41 to 0.47 mV.

### Disabled detector

`detector_load` runs the wanted and the image tone at mid-scale with three loads on the pins:
none, the input network, and the whole chain with det_enable, det_clk and det_hold held low. At
tt (`signoff sim signoff/mixer.toml detector_load --corner tt`, schematic):

| Load | Gain (dB) | Rejection at mid-scale (dB) |
|---|---|---|
| none | 10.997 | 41.19 |
| input network | 10.966 | 41.17 |
| whole chain, disabled | 10.966 | 41.17 |

The whole chain differs from its input network by 0.0004 dB of gain and 0.003 dB of rejection,
and from no detector by 0.030 and 0.018 dB. The disabled chain's transients cost 408 to 417 CPU-s
against 216 to 232 CPU-s with the network alone, on a machine running eight other ngspice runs,
which is why the other benches carry the network only. No trickle current was needed: the
disabled runs at every corner, -40 C included, ran without a stall.

A try with 20 ns runs in place of 35 ns, to halve the bench's cost, was not kept. The gain shift
stayed at 0.0004 dB, but the image's start-up residue still lies in the window at 20 ns, and the
rejection shifts became 0.087 and 0.95 dB (tt).

### Trim through the detector

The trim bench fits the detector stage beside the model at every corner and sample, from the
detector's and the comparator's block benches on the real IF buffer and bias, so the sample's
mismatch reaches the detector and the comparator too. It prints their figures, which the
detector's project rows hold, runs the search's detector mode (`tb/run.sh detector`) on the fitted
model and stage at one clock phase, and runs the detector mode's codes on transistors where they
differ from the bench search's. At slow (`signoff sim signoff/mixer.toml trim --corner slow`,
schematic) both searches chose 18, 19, the detector mode in 23 readings, for 44.48 dB, and the
comparison budget was 0.096 dB.

### Detector check

`make detector-check` fits the model and the detector stage at a corner on the schematic, runs the
search's detector mode on them, and then runs the whole mixer with the detector chain on
transistors at the chosen codes and their four neighbours, each an independent run in parallel,
with the image tone at -20 dBm. The chain is enabled in the operating point, so only the rssi's
rise from no signal has to settle, and each run stops after the IF's 20 ns start and nine of the
slower pole's time constants. The rssi is read as its mean over the last IF period. Each neighbour
is then ranked against the centre as the comparator would, with the centre held and the fitted
offset, once with the transistors' rssi and once with the model's. A sixth run has the LO alone,
no RF, for the floor that the LO and the mixer's own residues leave (devices are silent in
transient, so it holds no noise).

Both runs were made on commit 2acb1f8, before the rectifier change of the image detector (its
AC-coupled rectifiers and third pole), with the detector as it was then.

| Codes | Image at the pins, transistors (mV) | rssi, transistors (V) | Image, model (mV) | rssi, model (V) | Lower than the centre, transistors | Lower, model |
|---|---|---|---|---|---|---|
| tt, `LO_PHASE_ERROR=-3`: 7, 18 (centre) | 0.425 | 0.742 | 0.395 | 0.802 | | |
| 6, 18 | 0.716 | 0.826 | 0.803 | 0.875 | no | no |
| 8, 18 | 1.353 | 0.935 | 1.287 | 0.939 | no | no |
| 7, 17 | 2.604 | 1.065 | 2.682 | 1.069 | no | no |
| 7, 19 | 3.251 | 1.108 | 3.170 | 1.102 | no | no |
| slow: 18, 19 (centre) | 1.009 | 1.063 | 0.852 | 1.037 | | |
| 17, 19 | 1.014 | 1.044 | 1.088 | 1.076 | yes | no |
| 19, 19 | 2.213 | 1.198 | 2.034 | 1.190 | no | no |
| 18, 18 | 2.033 | 1.181 | 2.139 | 1.199 | no | no |
| 18, 20 | 2.976 | 1.266 | 2.855 | 1.251 | no | no |

At tt with the LO error of the other sign the comparator ranks all four neighbours as the model
does, and the detector mode's codes (7, 18) are the model's exhaustive best (52.4 dB predicted).
At slow three of four agree. The fourth is a near tie on transistors, where the image at 17, 19 is
0.5% larger than at the centre, and the model puts it 2.1 dB larger. There the transistors' rssi
is 19 mV lower at 17, 19, about 1 dB, which the 0.5% does not explain, and this session did not
find the cause. At 0.4 to 0.7 mV (tt) the model's rssi sits 49 to 60 mV above the transistors',
because the model adds the noise floor, which a transient cannot show. From 1 mV up the two agree
within 33 mV, most of it the model's own error in the image's amplitude.

With the LO alone the rssi read 0.633 V at tt and 0.660 V at slow, under the table's 0.3 mV point
(0.70 and 0.85 V), and the 100 MHz content at the pins was under 1e-8 mV, so the LO and the
mixer's deterministic residues leave the floor to the noise estimate.

Each chain run took 1,230 to 1,250 CPU-s at tt (120 ns) and 1,710 to 1,770 CPU-s at slow
(140 ns), and the LO-alone runs 1,106 and 1,555 CPU-s, with the other check and other work on
the machine. With the fits, one check costs about 8,300 CPU-s at tt and 10,800 CPU-s at slow,
about 30 and 40 minutes of wall time on 8 cores.

### The clean-clone run

`.ci/run` on a clean clone of commit 813c88d with an empty HOME took 3,746 s with 25,371 s of user
CPU on this 8-core machine, with no other work on it. `signoff/gilbert_core.toml` ended SIGNOFF
PASS. `signoff/mixer.toml` ended SIGNOFF FAIL on two bench errors and what followed from them, all
mended after it:

- The conversion bench read `v(xdut.vb_buf)`, which became the top-level net `vb_buf` when
  `mixer` gained it as a port, so `gain_typ`, `gain_corners`, `power` and `vce_max` gave no value,
  and the planted fault `q_if_not_crossed` could catch nothing on `gain_typ`. The bench now reads
  `v(vb_buf)`.
- The noise estimate's grouping knew no group for the detector's input network on the IF pins.
  The network is now its own group (0.002% of the noise factor at tt).
- The fault `start_wait_dropped` was stopped by the reset test instead of being counted by the
  search bench, which sign-off does not take as caught. It stands in `signoff/pending`.

After the mending only these were rerun, with the core as its schematic: `make test` (265 passed)
and `signoff sim` of the conversion and noise benches at slow and fast on a clean clone of commit
31f44ed, and of both at tt in the work tree. The gain was 10.97, 10.82 and 10.97 dB, power at most
23.97 mW, the largest Vce 1.41 V, and the noise estimate 15.82, 15.43 and 16.15 dB at tt, slow and
fast. Every other row of the run was met, the detector's among them, and the trim and
detector_load figures below come from it. The README quotes the later run below.

Of the 25,371 CPU-s, the detector's own share is 3,503 CPU-s of block benches in the eleven trim
runs (298 to 348 each), 5,654 CPU-s in the eighteen transients of `detector_load` (whose
disabled-chain runs cost about 1.9 times a plain one), two more tone transients where sample 2's
detector mode chose other codes, and the search bench's detector mode (about 60 s). On 2 cores
the same run would take about 3.5 hours.

A later `.ci/run` on a clean clone of commit 82c6e63, with both benches mended, took 1,293 s with
8,877 s of user CPU on an 8-core machine with no other work on it. `signoff/gilbert_core.toml` ended
SIGNOFF PASS and `signoff/mixer.toml` SIGNOFF OPEN. Its 41 spec items all passed, the two stretch
rows missed as listed, and only the fault `start_wait_dropped` stayed open. The gain was 10.97,
10.82 and 10.97 dB at tt, slow and fast (extracted core), and the rejection after trim 47.23, 44.48
and 55.73 dB. `doc/datasheet.md` and its plots were made from that run by `make datasheet`. It took
a third of the user CPU of the run of 813c88d on the same number of idle cores, and no run here
explains the difference.
