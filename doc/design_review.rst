Design review
=============

The findings below come from the first review of the plan, made before any design work. Each is kept with
the test or run that covers it. Where nothing covers a finding yet, the entry names the part of the plan that will bring
the cover, and the finding stands in ``signoff/pending`` through the rows it affects.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - critical
     - A pfet_01v8 input pair following 0.9 V needs its tail at 1.77 to 2.12 V, at or above VDD, so every
       filter row fails.
     - The input pair is nfet_01v8, with the signal common mode at 1.0 V and an input range of 0.75 to
       1.25 V. The sizing code checks the tail's headroom at both cold corners.
     - On the schematic. Both op amps have nfet_01v8 pairs in folded cascodes (``doc/opamps.md``). Row
       ``saturation`` of ``signoff/opamps.toml`` holds every transistor, tail included, at least 50 mV past
       its knee at 0.75 and 1.25 V at all five corners. The least is 69.7 mV, in the buffer's tail at
       ss_cold_rcmax. The rows wait for the layout (``opamps:spec:saturation``, pending).
   * - DR2
     - critical
     - With a diode-connected pfet_01v8 load the NMOS pair is in triode at VIN = 1.25 V.
     - Folded cascode op amps whose PMOS devices are current sources. The sizing code checks every
       device's saturation margin over the input range at both cold corners.
     - On the schematic. The PMOS devices of both op amps are current sources of 20 um length, and
       ``doc/sizing.md`` lists the least saturation margin of each corner with its device, read with the
       saturation testbench's own functions. The same row as DR1 covers it.
   * - DR3
     - critical
     - Taking the kit's per-device mismatch constant as the pair's understated the offset, so the planted
       width fault could never turn a passing offset row into a failing one.
     - The pair's sigma is A sqrt(2 / WL) plus the load's share scaled by gm_load / gm_in. An nfet_01v8
       pair of 150 um2 a device gives about 5.5 mV at 3 sigma for the chain, and the tenfold width cut
       about 15 mV.
     - In part. ``doc/sizing.md`` computes the chain at 4.80 mV at 3 sigma and 13.8 mV with the width cut,
       taking A from the kit and 3.70 selector passes from the z-domain model (DR15's lesser point). Row
       ``ccpair_selector_offset_sigma`` gives 0.406 mV over 210 samples for the drawn selector pair
       against 0.3875 mV by hand. With the loads the followers' sigmas are 0.447 mV and 0.792 mV over 200
       samples (``signoff/opamps.toml``), and ``tests/test_opamp_benches.py`` holds the hand calculation
       with the loads' shares within 25% of 200 samples of its own (0.431 mV and 0.803 mV by hand). The
       chain then reaches 5.50 mV at 3 sigma against the 5.5 mV random budget, within the 0.28 mV that a
       200-sample figure scatters by, and an earlier draw gave 5.79 mV (``review:offset_budget``, pending).
       The planted width fault (``srlpf4:faults:pair_width_cut``, pending) comes with the layout.
   * - DR4
     - critical
     - Charge left on the op amp input and on R's far end raises the cutoff by 3 to 5%, which calibration
       cannot see, so model_agreement fails at every corner.
     - A per-frame state-space model carries both nodes, calibration solves x from it, and the values come
       from the extracted netlist. S is kept short and R is 0.35 um wide.
     - ``tests/test_ideal_filter.py``: with 100 fF at S and 20 fF at R's far end the ideal four-stage deck
       gives 41.5890 Hz and the model 41.5886 Hz at N = 100, and calibration with x from the model lands
       within half a code of 40 Hz at RC of 0.64, 1.0 and 1.55. The model bench after extraction
       (``srlpf4:spec:model_agreement``) is pending.
   * - DR5
     - major
     - After ``alterparam`` and ``reset`` the hold capacitors start wherever leakage leaves them, which
       gives a -0.31 dB gain error or a 43.3 Hz cutoff.
     - The pulse generator holds SEL0 and PH1 to PH4 on during reset, and the filter bench refuses a record
       whose output has not settled before the step.
     - ``tests/test_ideal_filter.py``: started 0.3 V from the input, the record is refused without the
       preset and settles with it. ``timing.reset_levels`` holds the preset. The pulse generator comes with
       the op amps and switches.
   * - DR6
     - major
     - With the z-domain check inside the filter bench, a fault that removes C2 or shorts half of R crashes
       the bench, which is no catch.
     - model_agreement has its own bench and calibration, and R's ends and HOLD1 to HOLD4 are labelled in
       the top cell.
     - Nothing yet. The model bench and the planted layout faults (layout step).
   * - DR7
     - major
     - The first count of CI's simulations was about 123 runs of 40 ms, up to 123 core-minutes.
     - Attenuation comes from the step record with one tone at tt as a check, offset runs start near
       equilibrium, and the noise bench sets its step and ``minutes``. The count is redone once the first
       extracted run is timed.
     - In part. ``tests/test_ideal_filter.py`` shows the step-derived attenuation at 400 Hz (50.142 dB)
       within 0.003 dB of a 400 Hz tone (50.145 dB). ``doc/sizing.md`` recounts the table at 120
       equivalents with the noise record at its full length and its 10 us step. The first extracted run is not timed yet.
   * - DR8
     - minor
     - A minimum transmission gate reaches 316 to 640 kOhm near 1.0 V at ss and -40 C, 5.4% of R, and the
       share moves with the signal.
     - Each cap switch stays below 0.5% of R at the same corner over 0.75 to 1.25 V, about 2 um a device,
       and the z-domain model adds the switch to R.
     - Row ``tgate_capswitch_ratio`` in ``signoff/primitives.toml``. The 2 um gate reaches 0.969% of R at
       ss_cold_rcmax (rows ``tgate_switch_ratio`` and ``_inv``, open), because both devices are close to
       threshold there, so the cap switch is ``tgate_n5_p5_l0p15_f2`` at 0.391%. ``doc/sizing.md`` sets
       the limit at 59.2 kOhm with the kit's model card and 50.1 kOhm with the R that ngspice simulates.
       The z-domain model carries ``r_switch``.
   * - DR9
     - minor
     - With the kit's mismatch models alone, ``alterparam`` and ``reset`` drew a new sample, so a
       calibration could belong to another sample than its measurement.
     - A bench test compares one device parameter before and after the code is applied under signoff, and
       the code goes in through ``alter`` on the code-bit sources if they differ.
     - Nothing yet. The mismatch step.
   * - DR10
     - minor
     - The RC spread from the kit's files is 0.64 to 1.55 of typical, not 0.65 to 1.50.
     - The trim range of 0.59 to 1.86 covers it with margin, and the sizing code reads the spread from the
       kit's files.
     - ``doc/sizing.md`` reads the spread from the kit's files: 0.644 to 1.563 with 7 um MIM units and
       0.656 to 1.537 with 20 um units, inside the trim range of 0.59 to 1.86. ``tests/test_kit.py``
       compares the resistor and MIM with ngspice at two corners. Note that ngspice applies no temperature
       coefficient to the xhigh_po body, so the benches see only 0.737 to 1.317. Two strict expected
       failures in ``tests/test_kit.py`` keep that difference in view.

Cases of the second review
--------------------------

These cases were found by reading the plan. Each was then run at its shortest: the z-domain model for
case 1, the ideal four-stage deck for case 2 and the sizing report's count for case 3.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Status
   * - 1
     - A code calibrated at 27 C moves the cutoff through R's temperature coefficient, while each corner's
       bench recalibrates at its own temperature and never shows the drift.
     - Holds. With the kit's model card the cutoff of a 27 C code is 34.0 Hz at -40 C and 46.2 Hz at 85 C,
       and stays within 38 to 42 Hz from 6.5 C to 46.5 C. ``calibrate.retarget`` carries tau to the
       operating temperature through R's coefficients, and ``tests/test_calibrate.py`` shows both the
       drift and the retargeted code within half a code of 40 Hz. ``doc/srlpf4.md`` states the span.
       ngspice applies no coefficient to the xhigh_po body, so no bench of the block can show the drift.
       The case stays listed until the datasheet states it.
   * - 2
     - A tone near 4,010 Hz reaches C1 almost whole and appears as a 10 Hz signal at VOUT, because VIN is
       sampled once a frame.
     - Holds. On the ideal four-stage deck 10 mV at 4,010 Hz gives 10 Hz at -0.292 dB
       (``tests/test_ideal_filter.py``). ``doc/srlpf4.md`` states the band limit that VIN needs from
       3.96 kHz up as a requirement on the amplifier ahead. The alias tone bench on the block and the
       datasheet's statement stay listed.
   * - 3
     - A noise record of 2 s is 50 equivalents of 40 ms, not the 10 counted, so CI can overrun its 60
       minutes.
     - Holds. ``doc/sizing.md`` counts the noise record at 66 equivalents, 120 in all, which is 34
       core-minutes at the probe's rate. Timing a short noise run on the schematic and starting it first
       in CI wait for the noise bench, and the case stays listed.

Findings of the second round
----------------------------

The second round worked the unbuilt steps (op amps, switches inside the filter, the noise run) with the kit's
combined models, using ideal followers in place of the op amps.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR11
     - major
     - Every stage settles at each frame's switch charge divided by (1 - a). With ideal followers the real
       switches cost -0.066 to -0.076 dB of DC gain and +0.9 to +1.6 mV of offset at C4, and a 50 dB op
       amp makes the gain row fail at -0.21 dB.
     - Switch charge is budgeted at filter level (0.08 dB), the op amps have at least 70 dB of DC gain, a
       filter bench with the real switches measures the share, and the systematic offset budget counts the
       switches.
     - In part. ``doc/sizing.md`` budgets the switch charge at filter level, four stages of 0.0027 dB over
       1 - a, which is 0.080 dB, and requires 70 dB (``tests/test_sizing.py``). Rows ``selector_dc_gain``
       and ``buffer_dc_gain`` of ``signoff/opamps.toml`` give at least 86.5 dB and 82.7 dB over the input
       range at all five corners on the schematic, and ``tests/test_opamp_benches.py`` compares the loop
       gain with the closed follower's DC slope. The filter-level share comes with the block's filter
       bench (``srlpf4:spec:passband_gain_error`` and ``srlpf4:spec:offset``, pending).
   * - DR12
     - major
     - A trnoise source with a 1 us step raised a 4 ms run from 5,318 to 22,588 time points, so a 2 s
       record takes about 31 minutes on one core with ideal op amps.
     - The noise step is 10 us, checked once against 5 us on a short record, the count is redone with
       measured points, and the noise run starts first in CI.
     - In part. A 40 ms run of the four stages on the schematic with the op amps, the real switches and
       ideal gate drives (``python -m giet_lattice.srlpf.blockdeck``) took 247.1 s and 63,957 points on one
       core at tt, and a 4 ms run took 6,337 points, 7,616 with the 10 us trnoise step (1.20 times).
       ``doc/sizing.md`` recounts the table with these figures at 114 equivalents, 470 core-minutes
       against about 100, so the filter benches must do less or run faster (``review:noise_run_cost``,
       pending). The noise bench, its check against a 5 us step and its place first in CI come with it
       (``srlpf4:spec:noise``, pending).
   * - DR13
     - major
     - One 150 um2 nfet_01v8 input device presents 190 to 240 fF over 0.75 to 1.25 V, so S is about
       250 fF. The cutoff at N = 100 rises to 43.0 Hz, and the card's rcmin corners need N = 58.1, below
       BASE = 59.
     - BASE is set at about half of the N that tt needs with the design's charge sharing, and the sizing
       code takes S from a simulation of the sized input device and later from extraction.
     - In part. ``doc/sizing.md`` takes S from AC runs of the selector follower with its four off
       selector switches at every corner, 204.8 to 248.5 fF over the input range, compared within 1%
       with the op amps' input capacitance testbench in ``tests/test_sizing.py``. With that charge
       sharing, the cap switches' far side and the buffer's input (DR18) tt needs N = 92.1, so BASE is 49,
       and the rcmin corners need 58.4 on the model card (19.1% above BASE) and 51.7 on the
       libs.tech/ngspice card (5.6% above). S from extraction comes with the layout and the model bench
       (``srlpf4:spec:model_agreement``, pending).
   * - DR14
     - minor
     - A pfet_01v8 load has its knee at 0.30 V at ss -40 C but 0.35 V at ss 85 C, which leaves almost
       nothing of the 0.55 V available at VOUT = 1.25 V with a cascode.
     - Saturation margins are checked at all five corners.
     - On the schematic. Row ``saturation`` of ``signoff/opamps.toml`` runs at all five corners, and
       ``doc/sizing.md`` lists each corner's least margin. The least is 69.7 mV at ss_cold_rcmax
       (buffer tail), and the folding sources' is 80.3 mV or more, 99.9 mV at tt. The layout item is
       pending (``opamps:spec:saturation``).

Findings of the layout review
-----------------------------

The signed-off primitives were rendered and measured with KLayout's Python module and their extracted
netlists were read. DRC and LVS were not run again in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR1
     - major
     - The four group buses of a channel of ``mim_8x10_g4`` run 0.4 um wide and 0.6 um apart, so
       neighbouring groups couple 50 to 54 fF (0.31 to 0.34%), and the MIM bench counts it as capacitance.
     - VSS shield lines between the buses, and a row that measures the coupling between groups with the
       others floating.
     - Row ``mim_group_coupling`` in ``signoff/primitives.toml``: with VSS lines between the buses the
       largest pair couples 0.021% of a group (1.63 to 3.00 fF), with the others floating. The shields
       raised the worst group error from +1.25% to +1.91%.
   * - LR2
     - major
     - Each unit's stub and each channel's spine joint land with one via3, so one missing cut removes 5% or
       25% of a group.
     - At least two cuts at every joint of the hold path.
     - ``tests/test_mimarray.py`` (``test_every_joint_of_the_hold_path_carries_two_cuts``),
       ``tests/test_primitives.py`` (two cuts on every via of A and B) and ``tests/test_serpentine.py``
       (two cuts at every head joint).
   * - LR3
     - major
     - Pins cannot be reached from a block. The MIM's C1 to C4 are 0.6 um met4 squares inside the array,
       the gate's EN and ENB are small met2 pads, no cell has a boundary and pins lie on a 5 nm grid.
     - Pins at the cell edge on a routing track and large enough for the next via, a prBoundary in every
       cell, and grids at the kit's pitches.
     - Grids at the kit's pitches in ``tech/grids.py`` (``tests/test_tech.py``), and in each primitive's
       tests a boundary from the origin and pins on its edges on tracks, each taking the next via up.
   * - LR4
     - major
     - A guard ring is tied by one 0.17 um li1 line and one met1 pad with a single mcon, about 2.6 kOhm to
       the far side of the serpentine's ring.
     - A met1 strap over the whole ring with contacts at pitch, and ports on two sides.
     - Every ring is strapped on met1 with mcons at 0.36 um and has ports on two sides. The geometry
       check passes every cell and signoff's faults check still catches the open ring.
   * - LR5
     - minor
     - A met5 clock across one row of plates couples 6 to 13 fF, about 1 mV an edge, and Magic leaves out
       the coupling of metal that crosses a top plate.
     - A VSS cover on met5 over the hold array and keep-outs over R, stated in the block's layout rules.
     - In part. ``mim_8x10_g4`` carries a VSS cover on met5, and the coupling testbench reports 42.0 fF
       a group from it. Magic leaves out the coupling of a top plate to the cover, about 160 fF a group by
       estimate (``layout_review:cover_extraction``, pending). The keep-outs come with the block's layout
       (``layout_review:keepouts``, pending).

The layout review also found that the gate's A side holds both outer diffusion columns and couples about
twice as much to EN and ENB as B does. With the buses below the gates the coupling to the enables is now
within 0.03 fF between the sides, and B stays the side to put on a hold capacitor because its junction is
the smaller (``doc/technology.md``).

Findings of the third round
---------------------------

The third round worked the pulse generator, the calibration, filter, tone, offset and model benches and their
cost in CI against the built op amps, with a per-frame model at tt and small ngspice and d_cosim decks.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR15
     - critical
     - The reset preset leaves every hold node at VIN plus one selector offset and no switch charge. After
       16 frames C4 holds 77% of the chain's offset and 57% of the switch charge, so the offset reads about
       1.6 mV low and the planted width fault 11.5 against 14.5 mV.
     - At least 60 frames of normal operation with the code before the step or the offset reading, or a
       shorter start that a test holds within 0.05 mV of the 60-frame run at one corner.
     - Nothing yet. The filter bench (``srlpf4:spec:cutoff``, ``srlpf4:spec:passband_gain_error``) and the
       offset bench (``srlpf4:spec:offset``, ``srlpf4:spec:offset_nominal``) bring the 60 frames, all
       pending.
   * - DR16
     - critical
     - The CI-gated benches need 119 core-minutes at 247 s a 40 ms run, plus about 20 s of fixed cost a
       run, against about 100 core-minutes for the whole CI run.
     - The budget is counted in core-minutes with each run's fixed cost and measured as a whole ``.ci/run``
       held to two cores at the close of each step that adds benches. CI runs the short forms and
       ``make characterise`` the long ones.
     - In part. ``.ci/run`` held to two cores took 35.0 minutes on a fresh clone (``doc/technology.md``,
       CI run), and ``make test`` runs on every core with one ngspice thread a run. The filter benches and their cost come with the block's
       filter bench (``review:noise_run_cost``, pending).
   * - DR17
     - major
     - d_cosim with Icarus does not survive ``reset`` in ngspice-45, so a calibrated pass after
       ``alterparam`` and ``reset`` would run with every switch driver dead.
     - The benches drive the gates from ``timing.edges`` through parameter-driven sources, and
       ``rtl/pulsegen.v`` is held to ``timing.edges`` in an Icarus testbench and in one single-pass
       d_cosim run.
     - Nothing yet. The pulse generator and its testbench come with the calibration bench
       (``review:pulse_generator``, pending).
   * - DR18
     - minor
     - The model's far end left out the four cap switches' A sides and C4 left out the output buffer's
       input, so the libs.tech/ngspice card's rcmin need would fall under 5% above BASE = 49.
     - The sizing model takes both from simulation, and BASE is chosen again so that both cards' short ends
       keep at least 5% above it.
     - ``doc/sizing.md`` reads the cap switches' far side (11.7 to 12.7 fF for four) and the buffer's
       input (60.5 to 74.0 fF) from AC runs at every corner, and ``tests/test_sizing.py`` holds both at tt
       within 3% of the charge each draws on a slow ramp (``test_far_end_and_buffer_input_against_a_ramp``)
       and the buffer's input within 10% of the selector's scaled by the pairs' areas. The short ends are
       19.1% and 5.6% above BASE, and 49 is the largest BASE that keeps both 5% clear
       (``test_base_is_the_largest_that_keeps_both_short_ends``). The half-R fault fails the cutoff row at
       tt and both rcmin corners and passes at both rcmax corners.
   * - DR19
     - minor
     - tau from the step edge holds 0.6 to 0.9 us of follower slew and lag, 0.6 to 0.8% of tau at rcmin
       against the 0.5% allotted to the 63.2% point.
     - Calibration subtracts the followers' lag measured at each corner, and the residual is kept in the
       cutoff budget.
     - ``calibrate.calibrate`` takes the lag off before it solves N (``tests/test_calibrate.py``).
       ``doc/sizing.md`` measures it at every corner on the calibration path against ideal followers, 0.59
       to 0.65 us for a 0.2 V step, apart from the selector's output resistance, which adds 0.25 to 0.45% to
       R in calibration and in normal operation alike. ``tests/test_sizing.py`` holds the lag at tt within
       3% of the selector's charge deficit plus the buffer's delay, each simulated alone
       (``test_lag_against_each_followers_own_delay``). Taking off tt's lag at every corner leaves at most
       0.032% of the cutoff against 0.3% in the budget. The calibration bench that uses it comes with the
       pulse generator (``srlpf4:spec:cutoff``, pending).

The round's lesser points were taken into the plan: the 400 Hz tone is held within 1 dB of the step-derived
attenuation, C4 carries about 3.7 selector offsets, which ``doc/sizing.md`` now counts from the z-domain model
(3.70 at tt, and the ideal filter in ``tests/test_ideal_filter.py`` shows the same 3.70 with a 1 mV offset), and
the datasheet must state a reset of about 6 to 9 ms.

Op amps checked by a second simulation
--------------------------------------

The selector and the buffer were simulated again with decks written apart from the project's, with
Middlebrook's double injection for the loop.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR20
     - minor
     - At VDD 1.62 V and VIN 1.25 V the PMOS cascodes lose nearly all of their 203 mV margin at tt, and the
       tails keep only 70 to 78 mV at 0.75 V and ss -40 C.
     - The crossing runs at 1.62 V cover both ends of the input range, and a miss there is mended and kept
       as a row.
     - Nothing yet. The crossing runs come with ``make characterise`` (``review:crossing_runs``, pending).
   * - DR21
     - minor
     - Neither op amp has an output stage, so a 10 MOhm probe on VOUT leaves about 40 dB of loop gain.
     - The datasheet states the load, 2 pF and no resistive load.
     - Nothing yet. The datasheet comes with the signed-off layout (``srlpf4:datasheet``, pending), and
       ``doc/opamps.md`` already gives the buffer's 2 pF load.

The second simulation also showed that a 30-sample sigma is good only to about 25%. The sigma rows and the op
amps' offset test now take enough samples that each row's window is at least four sampling deviations.

Findings of the second layout review
------------------------------------

The signed-off pairs and mirrors were rendered and extracted again in Magic with every coupling capacitance
kept.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - LR6
     - major
     - In ``ccpair_n_w5_l3p75_f8_r2_d1`` the sides leave on opposite edges and G2 runs beside D2 for 34.8 um,
       so D1 to G1 is 3.70 against D2 to G2 6.81 fF, and the other side-to-side pairs differ as much.
     - Mirrored routing with drain tracks D1, S, D2, a shield between a row's gate buses and the next
       row's drains, and a row that holds each side-to-side pair within 5%.
     - The redrawn pairs and the rows ``ccpair_selector_symmetry``, ``ccpair_buffer_symmetry`` and
       ``ccpair_p_symmetry`` (``benches/primitives/wiring_caps.py`` on the extracted netlist at tt).
   * - LR7
     - major
     - ``mirror_p_r1_8_8_2_w4_l20_f2`` is one row 831.7 um long, its OUT1 and OUT2 run side by side with
       78.3 fF between them, and the op amps' cells take 16,761 um2 against 12,000.
     - Mirrors fold into several rows with a two-dimensional common centroid, the matched outputs on
       mirrored tracks with a supply between them.
     - The folded mirrors, the centroid check with the planted fault ``mirror_fold_shifted``, and the
       ``mirror_match_*`` rows on every mirror with outputs of equal units. The area is not met
       (``review:opamp_area``, pending).
   * - LR8
     - minor
     - In ``mirror_n_r2_12_1_1_w1_l4_f4`` the tail couples 23.4 fF into the BP sink over 307 um.
     - A VSS track between the tail and the sink buses.
     - A rail track between any two output buses of every mirror; the tail now couples 0.19 fF into
       the BP sink.
   * - LR9
     - minor
     - Every two-finger group of the pairs is its own diffusion island 0.39 um from an STI edge.
     - Each row drawn as one diffusion from dummy to dummy, sharing source columns.
     - The redrawn pairs, one diffusion a row, and their tests in ``tests/test_ccpair.py``.
   * - LR10
     - minor
     - The 5 um cap switch's off-state leakage into 16 pF at ff 85 C has not been measured on the cell.
     - The offset_nominal row at ff_hot_rcmin shows it on the block, and a bench on the cell gives the
       leakage before its length is frozen.
     - ``benches/primitives/capswitch_leakage.sp`` and the rows ``tgate_capswitch_leakage_hold`` and
       ``tgate_capswitch_leakage_hold_0v5`` (0.59 pA, 9.2 uV a frame at 85 C). The block's share waits
       for ``srlpf4:spec:offset_nominal`` and ``review:hold_leakage``, pending.

