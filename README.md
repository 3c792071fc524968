# 24 GHz image-reject down-conversion mixer (IHP SG13G2)

A hard macro for the receiver of a 24 GHz ISM radio on IHP SG13G2. It converts RF at 24.1 GHz to a
100 MHz IF against a 24.0 GHz quadrature LO, and rejects the image at 23.9 GHz. Two double-balanced
Gilbert cells with current bleeding (an sg13_hv PMOS at each gm collector carries three quarters of
the gm current) drive an RC-CR IF quadrature network, a resistive summer and an emitter-follower
buffer. Two 5-bit pin codes trim the Q arm's phase and weight. A synthesizable SystemVerilog
search (`rtl/trim_search.sv`) picks the codes by reading the image power, and a real-number model
(`model/mixer_model.sv`) fitted on the transistors at each corner stands in for the mixer while it
searches. In production the search runs inside the chip: the tester applies an image tone alone,
an on-chip image detector on the IF pins turns its amplitude into an rssi, and a clocked
comparator tells the search whether the present rssi is below the best one held on a capacitor.
The codes hold the rejection only near the temperature at which the search ran. Codes found at
27 C and held at -40 C or 85 C fail 35 dB at tt, slow and fast process, so the search must run
again at the operating temperature.

```
 rf_p/rf_n ──► rf_input ──┬──────────► gilbert_core (I) ◄── lo_input (I) ◄── lo_i_p/lo_i_n
 (50 ohm a side)          │              │   ▲ tank inductor
                          │              ▼ if_i
                          │           RC arm ────────────────┐
                          │                                  ▼
                          └──────────► gilbert_core (Q) ◄── lo_input (Q) ◄── lo_q_p/lo_q_n
                                         │   ▲ tank inductor summer ◄── gain_code[4:0]
                                         ▼ if_q (crossed)    ▲
                              CR arm + phase array ──────────┘
                              ▲ phase_code[4:0]              ▼
 iref ──► bias ──► gm, bleeder, LO and buffer bias        if_buffer ──► if_p/if_n (1 pF each)
                                                                          │
               det_enable ──► image_detector (4 limiting stages, rectifiers, two poles) ◄─┘
                                  │ rssi
     det_clk, det_hold ──► rssi_compare (hold capacitor, clocked comparator) ──► det_lower
```

## Ports

| Pin | Direction | Use |
|---|---|---|
| vdd, gnd | supply | 2.375 to 2.625 V, one supply |
| rf_p, rf_n | input | RF at 24.1 GHz from 50 ohm a side, -35 dBm available (-20 dBm for the compression row and the detector's test tone) |
| lo_i_p, lo_i_n, lo_q_p, lo_q_n | input | quadrature LO at 24.0 GHz, 0 dBm available from 50 ohm a side; Q lags I by 90 degrees plus the generator's 3 degree and 0.5 dB error |
| iref | input | 100 uA into the pin |
| phase_code[4:0], gain_code[4:0] | input | static CMOS levels, mid-scale 16 |
| if_p, if_n | output | IF at 100 MHz, differential, 1 pF a pin |
| det_enable | input | CMOS level; high enables the image detector, which draws under 1 uA when low |
| det_clk | input | 100 MHz CMOS clock, the search's own; the comparator decides on each rising edge |
| det_hold | input | CMOS level from the search; high tracks the rssi onto the hold capacitor, low holds it |
| det_lower | output | CMOS level to the search, high when the present rssi is below the held one, valid about 1.2 ns after det_clk rises |

The macro's netlist is `spice/image_reject_mixer.spice`. Its signal path, `mixer` in
`spice/mixer.spice`, is what the whole-mixer benches simulate, with the detector's input network
(`detector_input`, its whole load on the pins when disabled) on the IF pins. The `detector_load`
bench shows at each corner that the whole disabled detector moves gain and rejection no further
than that network does.

## Results

Every figure below comes from `signoff run signoff/mixer.toml` in the clean-clone `.ci/run` of
commit 82c6e63 (the whole mixer in ngspice, both Gilbert cores as their extracted layout, every
other block as its schematic with estimated wire loads between blocks), except the phase code's
turn, which comes from the `if_lattice` block bench on the IF chain's schematic (`make block` on
commit 8fdef56), and the logic's, which come from Icarus and the stock OpenROAD flow in the same
sign-off run. The bench that printed each figure is named in the second column. Corners are tt
(2.5 V, 27 C), slow (ss, wcs passives and HBT, 2.375 V, -40 C) and fast (ff, bcs, 2.625 V, 85 C).

| Figure | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| Conversion gain at mid-scale codes (dB) | conversion | at least 10 at tt, 8 at every corner | 10.97 | 10.82 | 10.97 |
| Image rejection after trim (dB) | trim | at least 35; 40 at tt, stretch | 47.2 | 44.5 | 55.7 |
| Codes chosen by the search on the model (phase, gain) | trim | | 15, 16 | 18, 19 | 10, 14 |
| Image rejection at mid-scale, untrimmed (dB) | trim | 35, stretch | 41.2 | 25.7 | 23.6 |
| Image rejection after trim, eight mismatch samples (dB) | trim | at least 30 | 41.6 to 54.4 | | |
| Model against transistors at mid-scale, a closure check: gain, amplitude, phase | model | 1 dB, 0.1 dB, 1 deg | 0.010 dB, 0.005 dB, 0.008 deg | 0.010 dB, 0.003 dB, 0.008 deg | 0.011 dB, 0.007 dB, 0.017 deg |
| Model against transistors at the chosen codes, the model's test: gain, amplitude, phase | trim | 0.2 dB, 0.05 dB, 0.3 deg (project rows) | 0.010 dB, 0.005 dB, 0.011 deg | 0.010 dB, 0.002 dB, 0.007 deg | 0.011 dB, 0.008 dB, 0.016 deg |
| The same over the eight mismatch samples, worst of each | trim | 0.2 dB, 0.05 dB, 0.3 deg (project rows) | 0.012 dB, 0.012 dB, 0.084 deg | | |
| Chosen codes at 0 or 31 | trim | 0 (project row) | 0 | 0 | 0 |
| Phase code's smaller turn from mid-scale, to code 0, IF chain alone (deg) | if_lattice | at least 10 (project row) | 10.8 | 10.3 | 10.9 |
| Compression at -20 dBm RF (dB) | compression | at most 1 | 0.031 | 0.029 | 0.030 |
| Power (mW) | conversion | at most 40 at tt | 22.4 | 21.1 | 24.0 |
| Largest npn13G2 Vce over the transient (V) | conversion | below 1.6 (project row) | 1.22 | 1.31 | 1.41 |
| Noise figure referred to both sidebands at the wanted gain, 3.01 dB under the double-sideband figure as defined, because the image gain is far below the wanted gain; an estimate from .noise over 32 frozen LO phases (dB) | noise | 12, stretch | 15.8 | 15.4 | 16.2 |

On the whole mixer the Q contribution turns less than the model's reach row reports, and at slow
the smaller turn fails the 10 degree project row.

The on-chip image detector and the search's detector mode, from the same run (schematic for the
detector and comparator, which the trim bench characterises on the real IF buffer and bias;
extracted core for the rejections). The test tone is the image alone at -20 dBm.

| Figure | Bench | Limit (project rows) | tt | slow | fast |
|---|---|---|---|---|---|
| Image rejection at the detector mode's codes (dB) | trim | at least 35 | 47.2 | 44.5 | 55.7 |
| The same over the eight mismatch samples (dB) | trim | at least 30 | 41.6 to 54.4 | | |
| Codes of the detector mode (phase, gain) | trim | | 15, 16 | 18, 19 | 10, 14 |
| Smallest rssi slope from 1 to 20 mV at the IF pins (mV/dB) | trim | at least 10 | 20.2 | 20.4 | 13.3 |
| Comparison budget: offset, pedestal, droop, ripple and 3 sigma of noise over the slope (dB) | trim | at most 0.25 | 0.083 | 0.073 | 0.167 |
| The same over the eight mismatch samples (dB) | trim | at most 0.25 | 0.082 to 0.130 | | |
| Detector power enabled (mW) / chain current disabled (uA) | trim | 5 / 1 | 3.05 / 0.018 | 2.80 / 0.015 | 3.35 / 0.011 |
| Disabled chain against its input network: gain, rejection (dB) | detector_load | 0.01, 0.01 | 0.0004, 0.0024 | 0.0003, 0.0010 | 0.0004, 0.0002 |
| Disabled chain against no detector: gain, rejection (dB) | detector_load | 0.05, 0.1 | 0.030, 0.019 | 0.029, 0.002 | 0.031, 0.0003 |

In every corner and sample but one the detector mode chose the bench search's codes; at sample 2
it chose other codes, for 44.05 dB against 44.16 dB. The floor, the reading noise and the
comparator's noise are estimates from `.noise`, because devices are silent in transient.
`make detector-check` ranked the chosen codes' four neighbours as the model did at tt with the LO
error of the other sign (4 of 4) and 3 of 4 at slow, on commit 2acb1f8, before the detector's
rectifier change (design notes, Detector check).

| Logic figure | Bench | Limit | Value |
|---|---|---|---|
| Failed checks of the search bench over 38 cases, and over 152 detector-mode runs at four clock phases (model) | search | 0 | 0 |
| Unknown outputs after reset (Icarus) | search | 0 | 0 |
| Outputs left after a reset during a search with a reading pending (Icarus) | search | 0 (project row) | 0 |
| Routing violations (stock flow) | flow | 0 | 0 |
| Slew, capacitance and fanout violators, slow and fast | flow | 0 (project row) | 0 |
| Setup slack, slow / fast, 5% derate (ns) | flow | at least 0 | 5.10 / 6.80 |
| Hold slack, slow / fast, 5% derate (ns) | flow | at least 0 | 0.31 / 0.13 |
| Area of the search logic | flow | | 10346 um2, 708 cells |

The LO from the bench carries the specification's fixed 3 degree and 0.5 dB quadrature error.
Mid-scale is centred on the imbalance measured at tt with that error, and the search takes out
the 4 to 6 degrees by which slow and fast move. With the error of the other sign the trim at tt
still gave 61.2 dB (trim bench with `LO_PHASE_ERROR=-3`, run outside CI on commit 5211dca, before
the core's rework). The model rows at mid-scale compare the model with the transients that its
cores' sources are fitted on, so they are a closure check. The rows at the chosen codes, where the
trim bench runs new transients, are the model's test.

`.ci/run` on a clean clone of commit 82c6e63 with an empty HOME took 1,293 s with 8,877 s of user
CPU on 8 cores with no other work on the machine, against the plan's goal of 20 minutes and 7,000 s.
It ended SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the mixer, whose 41 spec items all
passed (the two stretch rows missed, as listed) with only the listed fault open. The trim bench runs
four 35 ns transients and the detector's block benches at each corner and sample. `doc/datasheet.md`
comes from that run and holds every row at every corner with its source, the trim of each sample and
the plots, and `doc/design_notes.md` explains how each figure was reached. `signoff/pending` lists
what is still short: the two stretch rows (untrimmed rejection and noise figure), four aims of the
plan that gate nothing (the corners' distance from mid-scale, the bias current, the sign-off's cost
and the detector's settling), and the planted fault that the reset test stops instead of the search
bench counting it.

The drawn core (`make layout`, `signoff run signoff/gilbert_core.toml`) is 63.2 by 65.6 um, clean in
the kit's DRC deck and matched in LVS. Alone with its 1.9 nH tank and a fixed IF load it converts
with 11.27 dB at tt, 11.16 dB at slow and 11.28 dB at fast (core_gain bench of the run of 82c6e63,
extracted). Every via array on a DC path of the core has at least 9 cuts, and its `matching` bench
measures the layout: the two sides' gm centroids and the quad's diagonals coincide, the mirrored
loads, degeneration, isolation resistors and bleeders are exact mirror images (0 um against a 0.1 um
project row), and every differential pair's wiring capacitance is within 1.1% (extracted).

## Set-up

Two commands do all the set-up on a fresh machine with the tools below:

```
make sim        # the whole mixer on transistors at the typical corner (CORNER=slow or fast too)
make test       # the tests of the measurement code, the model and the datasheet
```

`make sim` netlists the xschem leaf cells, runs the conversion bench and the mid-scale image pair
in ngspice on the schematic netlists, and prints the conversion gain, power, the largest npn Vce,
the untrimmed image rejection and the I/Q imbalance at mid-scale. A run folder under
`build/sim/CORNER/` keeps each deck and log.

| Target | What it does |
|---|---|
| `make trim CORNER=tt` | fits the model at the corner (three ngspice runs of the whole mixer on the leaf schematics), runs the search on it in Icarus, and prints the codes and the rejection the model predicts; `LO_PHASE_ERROR=-3` turns the LO's error the other way |
| `make verify-trim CORNER=tt` | runs those codes on transistors and prints the measured rejection |
| `make detector-check CORNER=slow` | fits the model and the detector stage, runs the search's detector mode on them, then runs the whole mixer with the detector chain on transistors at the chosen codes and their four neighbours, one run each in parallel, and prints whether the comparator ranks them as the model does; `LO_PHASE_ERROR=-3` as above. Too long for CI |
| `make detector-cases` | fits the detector stage at each corner on the schematic and writes the search bench's `tests/cases/detector/` |
| `make layout` | draws the core, then its DRC, LVS, extraction, matching and gain rows (`signoff run signoff/gilbert_core.toml`) |
| `make signoff` | builds everything, draws the core afresh and runs `signoff run` on each configuration |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last sign-off runs |
| `make block BENCH=benches/blocks/NAME.sp CORNER=tt` | one block bench |

The sign-off's own trim bench runs the same steps with the extracted core, and at every corner and
sample.

The project needs these tools, which it does not build:

| Tool | Use |
|---|---|
| IHP SG13G2 PDK (`$PDK_ROOT/ihp-sg13g2`) | device models, xschem symbols, standard cells |
| ngspice 45 | every analog bench |
| xschem | netlists of the leaf cells, schematic pictures |
| Magic, KLayout | drawing the core from the kit's cells and PCells |
| Icarus Verilog 13 | the model, the search and their benches |
| Yosys, OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`) | the search's stock flow |
| ImageMagick | schematic pictures for the docs |
| Python 3 with numpy and pytest (matplotlib for the datasheet) | measurement code, model fit and tests |
| `signoff` | the project's sign-off |

## Sign-off

`signoff run signoff/mixer.toml` runs every bench at the typical, slow and fast corners, the trim
also over eight fixed-seed mismatch samples at tt, and holds each figure to the specification. Only
a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`, which CI prints. `signoff/gilbert_core.toml` holds the drawn core to zero DRC
errors, an LVS match, its own gain row and the matching bench's rows (centroids, mirror images, via
cuts). `.ci/run` installs what it needs, builds the netlists, draws the core's layout afresh, runs
`make test` and then `signoff run` on each configuration in `signoff/` (`make signoff` does the
same locally).

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `layout/` | the drawn Gilbert core: Magic script, PCell table, picture script, and the device table of the matching bench |
| `spice/` | the levels above: tank inductor, mixer path, the signal path `mixer`, the image detector chain and the macro `image_reject_mixer` |
| `benches/` | ngspice benches of the whole mixer (`conversion`, `compression`, the mid-scale image pair `trim.sp` for `make sim`, `noise`, and `lo_feedthrough` for a mismatch run outside CI), the core's `core_gain`, the shared fixture and the corner headers (the three sign-off corners and four crossings) |
| `benches/blocks/` | block benches used while designing (`make block BENCH=... CORNER=...`) |
| `benches/detector/` | the image detector's block benches on the real IF buffer and bias (rssi sweep and ripple, step, enable, disabled state, noise floor), run inside the trim bench |
| `benches/compare/` | the comparator's block benches (threshold and offset, hold pedestal and droop, one decision a cycle, noise), run inside the trim bench |
| `model/` | the real-number phasor model, its detector stage, and a top that prints it at one code pair |
| `rtl/` | the trim search |
| `tb/` | the search's testbench, reset test and single-search top, with their script |
| `flow/` | the search through the kit's stock OpenROAD flow |
| `mixer_measure/` | phasor extraction and figures run after each bench, the noise estimate's device groups, the model's fit, the model, reach, trim and detector_load benches, the detector's and comparator's figures and the detector stage's fit, the detector check, the drawn core's matching figures, the datasheet generator |
| `tests/` | tests of the measurement code, the fit, the model and the datasheet; the planted faults; fitted parameter files as search cases, and the detector stage's parameters at each corner (`tests/cases/detector/`) |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | datasheet, design review, design notes, pictures |
