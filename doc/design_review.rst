Design review of the mixer plan
===============================

The plan was reviewed before any design work, by reading it against the specification and the
kit's model cards and by hand calculation. A second pass over the plan added two more cases (R1 and
R2). The first cut was then reviewed against its own simulations (rows 11 to 18), and the plan that
came out of that review was read once more (rows 19 to 22). The signed-off design was reviewed
against its netlists, benches, code and layout (rows 23 to 35), and the plan for the on-chip image
detector was read before it was built (rows 36 to 40). Each row gives the failing case, how much it
matters, what was changed, and the test or run that covers it.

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
     - Now: the measurement test with a known two-arm network, and the model bench, which takes
       the model's imbalance by the same formula and compares it with the transistors.
   * - 3
     - The mixer's output resistance and the summer's loading add 2 to 3.7 degrees of phase error;
       with a network sized for ideal arms the phase code sits at its end at every corner.
     - threatens image rows
     - The network is sized for quadrature at mid-scale with its real source and load.
     - Now: the trim bench prints the chosen codes at every corner (15 16, 18 19 and 10 14; none
       at 0 or 31).
   * - 4
     - Half a code step plus model error at the row limits leaves 34.6 dB at the fast corner, and
       a gain range linear in resistance has 0.35 dB steps at its end.
     - threatens ``irr_corners``
     - Gain steps close to uniform in dB, at most 0.3 dB, 0 dB at mid-scale; the model aims at
       0.05 dB and 0.3 degrees.
     - Now: the IF chain bench prints every gain step, and the model bench at every corner
       (errors at most 0.010 dB of gain, 0.007 dB and 0.017 degrees of imbalance).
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
     - Now: the search bench compares every case with an exhaustive scan of the model (30 cases,
       no miss).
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
   * - 11
     - The leaf schematics were devices on a grid joined only by net labels, so no block could be
       read as a circuit and the drawn core's LVS reference was unreadable.
     - blocks review of every block
     - Every leaf is drawn in its topology and joined by wires, with labels only for ports and long
       nets and the size reasons beside the devices.
     - Now: each leaf's netlist was compared with its netlist before the redraw, line by line and
       device by device, and is identical; the core's schematic is pictured in ``doc/``.
   * - 12
     - A gain code of +-4 dB in uniform 0.3 dB steps is neither met nor needed, because the two
       coupled codes form a skewed lattice of Q/I ratios whose best code is finer than either step.
     - plan aim only
     - Trim is specified as reach. The gain-law items left the pending list.
     - Now: the trim bench prints ``imbalance_db`` and ``imbalance_deg`` at mid-scale, and the IF
       lattice bench with ``mixer_measure.lattice`` gives the best code and its rejection for each
       corner's imbalance (design notes). The model bench's exhaustive scan prints each corner's
       best code and its rejection.
   * - 13
     - Rejection measured after 15 ns of settling carries a start-up residue 57 dB under the wanted
       tone, which moves a trimmed 40 dB by up to 1.4 dB.
     - threatens ``irr_corners`` and ``irr_typ_stretch``
     - The trim bench runs 35 ns and measures the last IF period.
     - Now: the settling bench at the slow corner (80 ns pair, residue against the last period).
   * - 14
     - The IF chain sweep at the fast corner printed no line for gain code 23 and no error.
     - bench reliability
     - See the design notes for the cause. A missing or failed point now fails the bench.
     - Now: the IF chain bench at tt, slow and fast.
   * - 15
     - The untrimmed imbalance at tt was worth about 5.5 degrees where the LO gives 3.
     - margin of ``irr_corners``
     - The source was found (design notes) and mid-scale was re-centred on the measured
       systematic imbalance, LO error included.
     - Now: the trim bench's untrimmed figure and imbalance at the three corners.
   * - 16
     - Scaling a core by its LO amplitude would put 0.45 dB into the amplitude imbalance that the
       transistors do not have.
     - threatens ``model_amplitude``
     - Each core's source is fitted from its own transient at its own LO.
     - Now: the model bench (amplitude error at most 0.007 dB at mid-scale).
   * - 17
     - The crossings of the operating range were not run.
     - threatens ``gain_corners``
     - Each block's shortest bench and the conversion and compression benches were run at the
       crossings.
     - Now: the crossings table in the design notes.
   * - 18
     - The noise estimate is 17.8 to 18.3 dB against the 12 dB stretch row.
     - stretch row only
     - Left for work beyond the specification.
     - Now: the noise bench, listed in ``signoff/pending``.
   * - 19
     - With mid-scale centred on an error-free LO the fast corner and the worst mismatch sample sit
       7 to 9 degrees out, at the edge of the codes' reach.
     - threatens ``irr_corners`` and ``irr_mismatch``
     - Mid-scale cancels the typical systematic imbalance, LO error included.
     - Now: the trim bench at three corners and eight samples against the lattice's reach (design
       notes), and the trim bench, whose search on each case's own model reaches 45.7 dB or more.
   * - 20
     - The model rows are judged at mid-scale, where they pass almost by construction, while the
       chosen codes lie several steps away.
     - threatens ``irr_corners``
     - The trim bench prints the model's error at the chosen codes.
     - Now: project rows on those figures (row 24).
   * - 21
     - Settling was shown for the wanted tone only, while the image is 35 to 45 dB smaller.
     - threatens ``irr_corners`` at slow
     - Settling is sized on the image's residue against the wanted tone at the slow corner.
     - Now: the settling bench at slow (70 dB is reached 33 ns in, the trim bench runs 35 ns).
   * - 22
     - The time budget reached over 120 CPU minutes before layout and flow.
     - threatens the 30-minute aim
     - Four transients a trim case; AC analyses in the same netlist for the rest.
     - Now: the trim bench runs four transients a case, and the CI duration is recorded in the
       design notes.
   * - R1
     - The corner rows must hold with the extracted core, but nothing makes the mixer benches
       use it: a core whose drawn wiring adds 10 fF at a gm collector passes DRC and LVS while the
       benches still report the schematic.
     - threatens ``gain_corners`` and ``irr_corners``
     - Once drawn, ``gilbert_core`` gets its layout key in the mixer configuration, so both I and Q
       cells of the conversion and trim benches are the extracted netlist, and a missing or stale
       extraction fails the run.
     - Now: ``gilbert_core`` has its layout key in ``signoff/mixer.toml``, so every whole-mixer
       bench simulates the netlist that signoff extracts from the GDS that ``make build`` draws in
       the same run. The core's estimated wire loads are gone.
   * - R2
     - Centring mid-scale on a 93 degree LO lag uses the whole phase range when the LO error has
       the other sign (87 degrees), leaving 31.6 dB.
     - threatens image rows
     - Superseded by row 19: mid-scale now cancels the imbalance measured at tt, the LO's
       3 degrees included. The other sign of the LO error moves the imbalance by about 6 degrees,
       to +7.7 degrees at tt. At fast it would reach about +13.3 degrees, beyond the 10.9 degrees
       that the phase code turns below mid-scale there on the IF lattice.
     - Now: the trim bench at tt with the other sign, outside CI (61.2 dB trimmed, design notes),
       the search bench's other-sign case at every corner (on the model), and the project row
       ``phase_reach``.
   * - 23
     - The trim bench's 44 transients of 35 ns dominate the sign-off (about 9,300 s of user CPU),
       and the command benches start three ngspice runs each, a load of 16 on 8 cores.
     - cost
     - Further ngspice runs of a command bench start only on free cores of the whole machine. Both
       tones in one transient under raised-cosine envelopes were built and not kept: against the
       sign-off run they moved the phase imbalance by 0.1 to 0.18 degrees (design notes), so the
       trim bench keeps its four transients and the 7,000 s goal is not met.
     - Open: the comparison runs at tt and slow in the design notes, and ``time .ci/run`` on a
       clean clone of a47e008 (2,206 s and 13,912 s of user CPU, against 3,113 s and 16,748 s
       before on a shared machine); the miss is the pending item ``signoff_cost``.
   * - 24
     - The model rows at mid-scale compare the model with the transients its sources come from,
       so they cannot fail on a change of circuit.
     - the rows cannot fail
     - Project rows at the codes the search chose, where new transients run, at every corner and
       sample: gain within 0.2 dB, amplitude within 0.05 dB, phase within 0.3 degrees. The
       datasheet calls the mid-scale rows a closure check.
     - Now: the trim bench's figures at every corner and sample (the sign-off run's files give at
       most 0.013 dB, 0.012 dB and 0.047 degrees; design notes).
   * - 25
     - The search bench checked the wait after a code change against the search's own parameter,
       so a one-cycle wait (10 ns, under the 13 ns that the code-step run measured at tt) passed
       every case, and the 40 ns wait rested on a tt run alone.
     - the search's one analog timing assumption was unchecked
     - The bench holds its own minimum of 16 ns from a code change to ``measure``, taken from the
       code-step run at slow, and the search waits two cycles (20 ns).
     - Now: ``benches/blocks/code_step.sp`` at slow on the schematic (70 dB under the wanted tone
       16 ns after the step, 756 CPU-s) and the search bench, which counted 1,095 failures over
       its 38 cases with a one-cycle wait on a patched copy, outside CI.
   * - 26
     - The fault ``phase_msb_half_size`` reran the model bench's six 35 ns transients at three
       corners, although the turn it checks comes from AC runs.
     - cost
     - The phase reach comes from a bench of AC runs alone, on the model of the network with
       sources that cancel the image at mid-scale.
     - Now: the ``reach`` bench (13.08, 11.51 and 14.90 degrees) and the fault, which it catches
       at every corner (8.49, 7.48 and 9.65 degrees) in about 15 s a corner.
   * - 27
     - The flow wrote its slew, capacitance and fanout violators to a report that nothing read.
     - logic sign-off gap
     - The timing script counts them at slow and fast and the flow script fails when a count or
       the report is missing.
     - Now: the project row ``flow_electrical`` (0 at both corners).
   * - 28
     - The noise estimate took the LO at rest, where the balanced quad is at its noisiest, and
       blamed the bleeders while the IF network and summer resistors made half the IF-side noise.
     - stretch row only
     - The noise bench averages ``.noise`` over 32 frozen LO phases, reads the front end at the
       cell's output, where the signal is switched, and prints each block's share.
     - Now: the noise bench (15.8 dB at tt, an estimate; the summer 35% and the quad 31% of the
       noise factor, the bleeders about 1%) and the pending row ``nf_dsb``.
   * - 29
     - The corners' untrimmed phase spread was credited to the cores, but most of the network's
       own shift at slow comes from the rhigh gain units.
     - margin only
     - Recorded. Gain units in rppd belong to the network's redesign.
     - Now: ``if_imbalance`` at slow with rhigh made to track rppd, outside CI (+5.09 against
       +6.59 degrees, +6.77 at tt, so 90% of the 1.68 degree shift); design notes.
   * - 30
     - Every DC path of the drawn core passed through a single 0.19 um via cut: each
       degeneration top and quad trunk at about 1.5 mA, each bleeder supply and isolation
       resistor end at 1.1 mA, against 0.4 mA a cut. The bleeder source stubs were 0.16 um of
       Metal1.
     - reliability
     - The via helper takes a cut count; every array in the core is at least 2 by 2 (9 cuts as
       Magic's grid falls) and the 1.5 mA paths 3 by 2 (12 cuts), with risers, straps, stubs and
       the bleeder supply widened to the kit's current densities.
     - Now: the project row ``via_cuts`` (fewest cuts on any DC net, at least 4; 9 measured) of
       the matching bench, and the sizing table in the design notes.
   * - 31
     - The rf and emitter tracks ran stacked across the core, so rf_p coupled 3.35 fF to emit_n
       against 0.63 fF from rf_n to emit_p, more than the whole rf_p to rf_n difference.
     - balance, LO leakage, IIP2
     - Mirrored lanes with one crossover on the axis and a grounded track between the RF and
       emitter pairs; mirrored LO feeds.
     - Now: the matching bench prints each pair's extracted capacitance; rf 0.01%, lo 1.07%,
       tank 0.24%, if 1.09% and emit 0.15% apart.
   * - 32
     - The HBTs had no local substrate ties: the quad sat about 26 um from the nearest tie.
     - latch-up and substrate noise
     - Tie columns in every gap of the gm row, ties round the quad and on its axis, all on ground.
     - Now: DRC, LVS and the layout picture (extraction ties the substrate ideally, so no bench
       sees them).
   * - 33
     - Sign-off could not see the matching (the gm order broken to p p n n p p n n still passed
       LVS), and an edited layout script extracted the old GDS without notice.
     - matching unguarded
     - A command bench measures the centroids and mirror errors from the drawn layout, checked
       against the extracted netlist; every make target and CI draws the GDS before sign-off.
     - Now: the matching bench's six rows under 0.1 um and the planted fault ``gm_order_broken``,
       caught by ``gm_centroid`` at 15 um.
   * - 34
     - The bleeders sit 46 um apart and each carries three times the quad's current, so their
       mismatch reaches the quad pairs three times larger.
     - not measured
     - Measured, and no change: the LO at the cores' outputs rises from 0.1 mV to at most 5.5 mV
       over eight samples, driven by the quad devices' own mismatch; the bleeders' split (0.45%
       sigma) is a fifth of the gm pair's and does not follow it, so they stay as drawn.
     - Now: ``benches/lo_feedthrough.sp`` at tt over eight samples, outside CI (design notes).
   * - 35
     - The committed schematic picture of the core showed 75 ohm of degeneration after the change
       to 65 ohm, no chosen code at 0 or 31 was flagged, and a reset in the middle of a search was
       never tested.
     - documents and logic
     - The picture is rebuilt from its generator; the trim bench prints ``end_codes``; the reset
       test resets a search with a reading pending and the codes off mid-scale.
     - Now: ``make pictures``; the project rows ``end_codes`` and ``end_codes_mismatch``; the
       project row ``search_reset_clears`` (outputs left after the reset, 0), which read 1 on a
       copy whose phase code was left out of the reset.
   * - 36
     - The rectified IF carries a 200 MHz ripple of about two thirds of its mean, and the comparator
       samples it at a phase set by the residue's angle, which turns from code to code. One 10 ns
       pole leaves about 0.64 dB a sample, so two equal images compare up to 1.3 dB apart.
     - detector mode picks wrong codes
     - Two poles near 10 ns and a third near 1.7 ns, with the rectifiers AC-coupled so that the
       stages' offsets under mismatch leave no 100 MHz part, leaving 0.022 to 0.029 dB of ripple
       at the corners and 0.56 to 0.67 mV over the samples at tt. The ripple counts in the
       comparison budget, the model's detector stage carries it against the residue's angle, and
       the search bench runs every case at four clock phases.
     - Now: the trim bench's detector figures at every corner and sample (``ripple_db``, and the
       project rows ``detector_compare_budget`` and ``detector_compare_budget_mismatch``); the
       search bench over four clock phases.
   * - 37
     - The mixer's own IF noise reaches beyond 1 GHz and would give a 0.45 to 0.9 mV floor in a
       broadband detector, at the trimmed image level, while no transient shows it.
     - range claim false on silicon
     - Each stage is band-limited around the IF (a 130 to 137 MHz noise bandwidth). The floor is
       estimated with ``.noise`` through that passband and labelled so (0.42 to 0.51 mV). The
       model's detector stage adds the floor and a seeded noise term a reading, which the
       estimate put at about 1 dB rms at 1 mV, falling as one over the amplitude.
     - Now: the floor and reading noise in the trim bench's detector figures; the search bench,
       whose misses near the floor are listed.
   * - 38
     - The first reading follows det_enable and start with no code step, so with det_enable rising
       at start the held value is up to 10 dB low and the search stops at mid-scale. A reset
       during a search has the same effect.
     - detector mode leaves slow and fast untrimmed
     - A start wait from the later of det_enable and start, and after a reset, sized at slow
       (140 ns from the enable bench's 122 ns); the hold tracks through the whole start wait,
       because the comparator's input capacitor starts from wherever it floated.
     - Now: the search bench, whose runs raise det_enable with start and reset one search with a
       reading pending; the planted faults ``start_wait_dropped`` (stopped by the reset test) and
       ``first_reading_not_accepted`` (2,137 failed checks), both on ``search_bench``.
   * - 39
     - A disabled detector in every whole-mixer bench adds idle HBTs and makes every transient
       longer, and idle HBTs can stall the simulator at -40 C.
     - threatens binding runs and the CI aims
     - The whole-mixer benches carry the detector's input network only. The ``detector_load``
       bench shows at each corner that the whole disabled chain moves gain and rejection under
       0.01 dB against that network, and under 0.05 and 0.1 dB against no detector. Its disabled
       transients ran at every corner without a trickle current, and cost about 1.9 times a plain
       one.
     - Now: the ``detector_load`` bench and its four project rows at every corner; ``time`` of the
       whole ``.ci/run``.
   * - 40
     - A loop closed on transistors at tt would test a tenth of the detector's range and need about
       2.5 us of simulated time and six or more CPU-hours with the LO error of the other sign.
     - the mode's only transistor proof would prove little
     - Not planned. The detector check runs the whole mixer with the detector chain on transistors
       at the detector mode's chosen codes and their four neighbours, independent runs in
       parallel, and ranks them against the model.
     - Now: ``make detector-check`` at tt with ``LO_PHASE_ERROR=-3`` and at slow, recorded in the
       design notes.
   * - 41
     - The reach row's arm-current formula, i·V/(V − Vs), overstates the Q arm's turn away from
       balance, and on the whole mixer the smaller turn fails 10 degrees at slow.
     - project row only
     - Documents restated.
     - Now: the ``if_lattice`` bench.
