Design review of the mixer plan
===============================

The plan was reviewed before any design work, by reading it against the specification and the
kit's model cards and by hand calculation. A second pass over the plan added two more cases (R1 and
R2). Each row gives the failing case, how much it matters, what was changed, and the test or run
that covers it. "Now" means the test or run exists in this tree; "later" means the part it needs is
not built yet and the case is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - With a Q LO lagging by 93 degrees and the CR arm adding 90 degrees of lead, an uncrossed Q
       IF meets the I IF 183 degrees apart for the wanted tone, so the summer keeps the image and
       cancels 24.1 GHz.
     - blocks gain and image rows
     - The Q IF is crossed (p to n) into the CR arm at the top level.
     - Now: the conversion and trim benches (24.1 GHz gives the larger output, untrimmed
       rejection positive) and the planted fault ``q_if_not_crossed``, which uncrosses it.
   * - 2
     - Imbalance taken from the arm currents into the summing node reads 0 dB and 0 degrees
       whatever the real imbalance, because that node feeds only the buffer base.
     - blocks the model rows' meaning
     - Imbalance is the ratio of each arm's short-circuit current, image tone, mid-scale codes.
     - Now: the measurement test with a known two-arm network. Later: the model bench.
   * - 3
     - The mixer's output resistance and the summer's loading add 2 to 3.7 degrees of phase error;
       with a network sized for ideal arms the phase code sits at its end at every corner.
     - threatens image rows
     - The network is sized for quadrature at mid-scale with its real source and load.
     - Later: the trim bench prints the chosen codes at every corner; a code at 0 or 31 is listed.
   * - 4
     - Half a code step plus model error at the row limits leaves 34.6 dB at the fast corner, and
       a gain range linear in resistance has 0.35 dB steps at its end.
     - threatens ``irr_corners``
     - Gain steps close to uniform in dB, at most 0.3 dB, 0 dB at mid-scale; the model aims at
       0.05 dB and 0.3 degrees.
     - Now: the IF chain bench prints every gain step; the first cut's steps reach 0.58 to 0.94 dB
       at the low-weight end, which is listed. Later: the model bench at every corner.
   * - 5
     - An unterminated input lets -20 dBm drive 0.42 to 0.46 mA of RF current into a quad that
       carries 0.375 mA, so the quad cuts off on each RF trough.
     - threatens ``compression``
     - 50 ohm on-chip terminations halve the pin swing; gm_eff near 10 mS; the bleeder current is a
       ratio of the gm replica current.
     - Now: the compression bench at every corner.
   * - 6
     - The quad's common emitter must follow the rectified LO at 48 GHz; with 35 fF and 0.375 mA
       both quad devices are off for half of each half-period, costing about 3.5 dB.
     - threatens ``gain_typ`` and ``compression``
     - Bleeder drains isolated by resistors to keep the node near 15 fF; the LO swing at the quad
       bases chosen from a sweep.
     - Now: the core bench shows the node's waveform, the quad currents over an LO period and the
       gain against LO swing (``doc/design_notes.md``).
   * - 7
     - Alternating coordinate descent stops in the diagonal valley made by the phase code's
       amplitude step (38.9 dB found where 57.4 dB exists).
     - threatens ``irr_corners``
     - The search tries the four diagonal neighbours after a pass without improvement.
     - Later: the search bench against an exhaustive scan of the model.
   * - 8
     - Emitter followers reach Vce 1.57 to 1.63 V at the slow corner, and grounded tails 1.60 to
       1.67 V at the fast corner.
     - minor, breaks the breakdown rule
     - Follower collector resistors and tail emitter resistors; every npn checked at every corner.
     - Now: the conversion bench prints every npn's largest Vce; the project row ``vce_max``.
   * - 9
     - The time budget counted 70 transients where the plan needs at least 127.
     - misses the 30-minute aim
     - Fit runs double as untrimmed runs; faults aimed at short benches; ``minutes`` on trim.
     - Now: one transient's CPU time and the CI run's duration are recorded in the design notes.
   * - 10
     - gm_eff of 10 mS is out of reach with 80 ohm of degeneration once the card's emitter
       resistance and 1/gm are counted.
     - minor
     - Nx = 4 with 75 ohm external.
     - Now: the conversion bench (``gain_typ``).
   * - R1
     - The corner rows must hold with the extracted core, but nothing makes the mixer benches
       use it: a core whose drawn wiring adds 10 fF at a gm collector passes DRC and LVS while the
       benches still report the schematic.
     - threatens ``gain_corners`` and ``irr_corners``
     - Once drawn, ``gilbert_core`` gets its layout key in the mixer configuration, so both I and Q
       cells of the conversion and trim benches are the extracted netlist, and a missing or stale
       extraction fails the run.
     - Later: the layout is not built; listed in ``signoff/pending``.
   * - R2
     - Centring mid-scale on a 93 degree LO lag uses the whole phase range when the LO error has
       the other sign (87 degrees), leaving 31.6 dB.
     - threatens image rows
     - Mid-scale is centred on an error-free LO, and the ranges are widened to at least
       +-9 degrees and +-4 dB.
     - Now: the IF chain bench prints both ranges. The phase code reaches at least 9 degrees on
       each side of mid-scale at every corner; the gain code reaches only 2.7 to 2.9 dB above
       mid-scale, which is listed. Later: the trim bench with both signs of the LO error (needs the search).
