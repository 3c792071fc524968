# 24 GHz image-reject down-conversion mixer (IHP SG13G2)

A hard macro for the receiver of a 24 GHz ISM radio on IHP SG13G2. It converts RF at 24.1 GHz to a
100 MHz IF against a 24.0 GHz quadrature LO, and rejects the image at 23.9 GHz. Two double-balanced
Gilbert cells with current bleeding (an sg13_hv PMOS at each gm collector carries three quarters of
the gm current) drive an RC-CR IF quadrature network, a resistive summer and an emitter-follower
buffer. Two 5-bit pin codes trim the Q arm's phase and weight.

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
```

## Results

The figures below come from `signoff run signoff/mixer.toml` with both Gilbert cores as their
extracted layout (`build/layout/gilbert_core.gds`, Magic's capacitance extraction) and every other
block as its schematic with estimated wire loads between blocks. The schematic figures beside them
come from `signoff sim signoff/mixer.toml conversion compression --schematic` on the same netlists.
The bench that printed each figure is named in the second column. Corners are tt (2.5 V, 27 C),
slow (ss, wcs passives and HBT, 2.375 V, -40 C) and fast (ff, bcs, 2.625 V, 85 C). Codes are at
mid-scale (16).

| Figure | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| Conversion gain, RF pins to IF pins, extracted core (dB) | conversion | at least 10 at tt, 8 at every corner | 11.08 | 10.94 | 11.05 |
| Conversion gain, schematic (dB) | conversion | | 11.24 | 11.21 | 11.07 |
| Power, extracted core (mW) | conversion | at most 40 at tt | 22.4 | 21.1 | 24.0 |
| Largest npn13G2 Vce over the transient, extracted core (V) | conversion | below 1.6 (project row) | 1.22 | 1.31 | 1.41 |
| Largest npn13G2 Vce, schematic (V) | conversion | | 1.22 | 1.32 | 1.41 |
| Compression at -20 dBm RF, extracted core (dB) | compression | at most 1 | 0.029 | 0.025 | 0.028 |
| Compression at -20 dBm RF, schematic (dB) | compression | | 0.018 | 0.008 | 0.021 |
| Untrimmed image rejection, extracted core (dB) | trim | 35, stretch | 40.4 | 25.7 | 23.5 |
| I/Q imbalance at mid-scale, image tone, extracted core | trim | | +0.05 dB, +1.2 deg | +0.88 dB, -2.8 deg | -0.98 dB, +6.8 deg |
| Image rejection after trim (dB) | trim | at least 35; 30 over mismatch | not built | not built | not built |
| Double-sideband noise figure, an estimate from .noise, extracted core (dB) | noise | 12, stretch | 17.6 | 17.4 | 18.0 |
| Model against transistors | model | 1 dB, 0.1 dB, 1 degree | not built | not built | not built |

The eight fixed-seed mismatch samples at tt give 33.8 to 41.8 dB of untrimmed rejection with the
extracted core (trim bench). The untrimmed rejection includes the LO generator's fixed 3 degree and
0.5 dB error, and mid-scale is centred on the mixer's measured imbalance at tt with that error. At
slow and fast the imbalance moves by about 4 and 6 degrees, which the two codes reach with room to
spare (best code 47.7 dB at slow and 46.9 dB at fast on the IF lattice, before any model error;
see the design notes). The trim search, the real-number model and the datasheet are not built yet,
and `signoff/pending` lists them with every figure still short of its limit.

The drawn core (`make layout`, `signoff run signoff/gilbert_core.toml`) is 63.2 by 63.6 um, clean in
the kit's DRC deck and matched in LVS. Alone with its 1.9 nH tank and a fixed IF load it converts
with 11.33 dB at tt, 11.23 dB at slow and 11.33 dB at fast (core_gain bench, extracted).

## Set-up

Two commands do all the set-up on a fresh machine with the tools below:

```
make sim        # the whole mixer on transistors at the typical corner (CORNER=slow or fast too)
make test       # the measurement code's tests
```

`make sim` netlists the xschem leaf cells, runs the conversion and trim benches in ngspice on the
schematic netlists and prints the conversion gain, power, the largest npn Vce, the untrimmed image
rejection and the I/Q imbalance at mid-scale. A run folder under
`build/sim/CORNER/` keeps each deck and log.

The project needs these tools, which it does not build:

| Tool | Use |
|---|---|
| IHP SG13G2 PDK (`$PDK_ROOT/ihp-sg13g2`) | device models, xschem symbols |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells, schematic pictures |
| Magic, KLayout | drawing the core from the kit's cells and PCells |
| ImageMagick | schematic pictures for the docs |
| Python 3 with numpy, pytest | measurement code and its tests |
| `signoff` | the project's sign-off |

## Sign-off

`signoff run signoff/mixer.toml` runs every bench at the typical, slow and fast corners and holds
each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which CI prints: the rows not met yet
with their best figures, and every part not built yet. `signoff/gilbert_core.toml` holds the drawn
core to zero DRC errors, an LVS match and its own gain row. `.ci/run` installs what it needs, builds
the netlists and the core's layout, runs `make test` and then `signoff run` on each configuration in
`signoff/`.

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `layout/` | the drawn Gilbert core: Magic script, PCell table, picture script |
| `spice/` | the levels above: tank inductor, mixer path, top `mixer` |
| `benches/` | ngspice benches of the whole mixer (`conversion`, `compression`, `trim`, `noise`), the core's `core_gain`, the shared fixture and the corner headers (the three sign-off corners and four crossings) |
| `benches/blocks/` | block benches used while designing (`make block BENCH=... CORNER=...`) |
| `mixer_measure/` | phasor extraction and figures, run after each bench; the codes' reach from the IF lattice |
| `tests/` | tests of the measurement code, and the planted faults |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | design review, design notes, pictures of the core's schematic and layout |
