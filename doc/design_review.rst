Design review
=============

The plan of srlpf4 was reviewed before any design work. Each finding below is kept with the test or run
that covers it. Where nothing covers a finding yet, the entry names the part of the plan that will bring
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
     - Nothing yet. The sizing code (measurement and sizing step) and the op amp benches (op amp step).
   * - DR2
     - critical
     - With a diode-connected pfet_01v8 load the NMOS pair is in triode at VIN = 1.25 V.
     - Folded cascode op amps whose PMOS devices are current sources. The sizing code checks every
       device's saturation margin over the input range at both cold corners.
     - Nothing yet. The sizing code and the op amp benches.
   * - DR3
     - critical
     - Taking the kit's per-device mismatch constant as the pair's understated the offset, so the planted
       width fault could never turn a passing offset row into a failing one.
     - The pair's sigma is A sqrt(2 / WL) plus the load's share scaled by gm_load / gm_in. An nfet_01v8
       pair of 150 um2 a device gives about 5.5 mV at 3 sigma for the chain, and the tenfold width cut
       about 15 mV.
     - Nothing yet. The sizing report's offset budget, the pair's mismatch bench and the planted width
       fault (``srlpf4:faults:pair_width_cut`` is pending).
   * - DR4
     - critical
     - Charge left on the op amp input and on R's far end raises the cutoff by 3 to 5%, which calibration
       cannot see, so model_agreement fails at every corner.
     - A per-frame state-space model carries both nodes, calibration solves x from it, and the values come
       from the extracted netlist. S is kept short and R is 0.35 um wide.
     - Nothing yet. The z-domain model against the ideal four-stage deck (measurement step) and the model
       bench after extraction (``srlpf4:spec:model_agreement`` is pending).
   * - DR5
     - major
     - After ``alterparam`` and ``reset`` the hold capacitors start wherever leakage leaves them, which
       gives a -0.31 dB gain error or a 43.3 Hz cutoff.
     - The pulse generator holds SEL0 and PH1 to PH4 on during reset, and the filter bench refuses a record
       whose output has not settled before the step.
     - Nothing yet. The timing model and the settling test (measurement step), then the pulse generator.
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
     - Nothing yet. The sizing report's counted table (measurement step). The primitives' sign-off takes
       9.0 s on 2 cores (``doc/technology.md``).
   * - DR8
     - minor
     - A minimum transmission gate reaches 316 to 640 kOhm near 1.0 V at ss and -40 C, 5.4% of R, and the
       share moves with the signal.
     - Each cap switch stays below 0.5% of R at the same corner over 0.75 to 1.25 V, about 2 um a device,
       and the z-domain model adds the switch to R.
     - In part. ``tgate_n2_p2_l0p15_f2`` and its inverter version, 2 um a device, pass drc, lvs and pex in
       ``signoff/primitives.toml``. The on-resistance bench comes with the passives' benches.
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
     - Nothing yet. The sizing code and its comparison with an ngspice run of a kit resistor and MIM
       (measurement step).

Cases of the second review
--------------------------

These cases were found by reading the plan. None has been simulated yet, and each stands in
``signoff/pending`` under ``review:``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Status
   * - 1
     - A code calibrated at 27 C moves the cutoff to about 46.8 Hz at 85 C and about 34 Hz at -40 C
       through R's temperature coefficient, while each corner's bench recalibrates at its own temperature
       and never shows the drift.
     - Holds by arithmetic (0.145 fall of R over 58 K at -2.5e-3/K). To be shown with the z-domain model
       and calibration code, and met by rescaling N from the calibration temperature or by a stated valid
       span of each code.
   * - 2
     - A tone near 4,010 Hz reaches C1 almost whole and appears as a 10 Hz signal at VOUT, because VIN is
       sampled once a frame.
     - Holds for any sampled-data input. To be shown with an alias tone bench on the ideal deck, and
       stated as a band limit on VIN in the port table and datasheet.
   * - 3
     - A noise record of 2 s is 50 equivalents of 40 ms, not the 10 counted, so CI can overrun its 60
       minutes.
     - Holds by arithmetic. The run table is to be recounted with noise at 50 equivalents or more, and the
       noise bench timed on the schematic and started first in CI.
