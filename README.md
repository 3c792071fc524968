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

Every figure below comes from `signoff run signoff/mixer.toml` on the schematic netlists (kit
devices with estimated wire loads; no block is drawn or extracted yet). The bench that printed it is
named in the second column. Corners are tt (2.5 V, 27 C), slow (ss, wcs passives and HBT, 2.375 V,
-40 C) and fast (ff, bcs, 2.625 V, 85 C); codes are at mid-scale (16).

| Figure | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| Conversion gain, RF pins to IF pins (dB) | conversion | at least 10 at tt, 8 at every corner | 11.16 | 11.02 | 11.10 |
| Power (mW) | conversion | at most 40 at tt | 22.5 | | |
| Largest npn13G2 Vce over the transient (V) | conversion | below 1.6 (project row) | 1.23 | 1.31 | 1.41 |
| Compression at -20 dBm RF (dB) | compression | at most 1 | 0.040 | 0.052 | 0.028 |
| Untrimmed image rejection (dB) | trim | 35, stretch | 26.4 | 22.5 | 25.0 |
| Image rejection after trim (dB) | trim | at least 35; 30 over mismatch | not built | not built | not built |
| Double-sideband noise figure, an estimate from .noise (dB) | noise | 12, stretch | 18.0 | 17.8 | 18.3 |
| Model against transistors | model | 1 dB, 0.1 dB, 1 degree | not built | not built | not built |

The untrimmed rejection includes the LO generator's fixed 3 degree and 0.5 dB error, which alone
limits an otherwise perfect mixer to 28.2 dB. At tt the wanted 24.1 GHz tone gives 11.16 dB and the
23.9 GHz image -15.2 dB (trim bench), so the summer selects the wanted sideband. The trim search, the
real-number model, the drawn core and the datasheet are not built yet; `signoff/pending` lists them
with every figure still short of its limit.

## Set-up

Two commands do all the set-up on a fresh machine with the tools below:

```
make sim        # the whole mixer on transistors at the typical corner (CORNER=slow or fast too)
make test       # the measurement code's tests
```

`make sim` netlists the xschem leaf cells, runs the conversion and trim benches in ngspice and prints
the conversion gain, power, the largest npn Vce and the untrimmed image rejection. A run folder under
`build/sim/CORNER/` keeps each deck and log.

The project needs these tools, which it does not build:

| Tool | Use |
|---|---|
| IHP SG13G2 PDK (`$PDK_ROOT/ihp-sg13g2`) | device models, xschem symbols |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| Python 3 with numpy, pytest | measurement code and its tests |
| `signoff` | the project's sign-off |

## Sign-off

`signoff run signoff/mixer.toml` runs every bench at the typical, slow and fast corners and holds
each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which CI prints: the rows not met yet
with their best figures, and every part not built yet. `.ci/run` installs what it needs, builds the
netlists, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Layout of the tree

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | the levels above: tank inductor, mixer path, top `mixer` |
| `benches/` | ngspice benches of the whole mixer (`conversion`, `compression`, `trim`, `noise`), the shared fixture and the corner headers |
| `benches/blocks/` | block benches used while designing (`make block BENCH=... CORNER=...`) |
| `mixer_measure/` | phasor extraction and figures, run after each bench |
| `tests/` | tests of the measurement code, and the planted faults |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `doc/` | design review and design notes |
