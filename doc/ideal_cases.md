# Ideal switched RC cases

The measurement code is checked against one switched RC built from ideal parts before any transistor
is simulated. Each testbench in `benches/ideal/` drives a 1 V step (1 ns edge) through a unity-gain VCVS
buffer into the resistor, which charges the capacitor through an ngspice switch (RON 1 ohm, ROFF 1e15 ohm).
The switch is omitted when it is always on. Its on-window is centred in the frame, so the step, which is
applied at a frame boundary, falls in the hold time. The cases are those of section 3 and table 1 of
"Switched RC Multi-pole Filter" and the 2.6 MOhm and 535 pF simulation of "Time Constant Magnification
Using Filter and Hold Circuitry".

The input is a PWL step that holds 1 V to the end of any record. The corner frequency is found with
`measure.frame_samples` and `measure.f3db_from_step`, one sample per frame in the hold time. The always-on
case is sampled every 10 us from the middle of the step edge. The time constant is the 63.2% point from
`measure.tau_632`, which refuses a record whose final level window starts less than 10 time constants after
the step (0.01% short at that length). The exact values come from `zmodel.single_pole_f3db`, the cutoff of
an RC sampled once a frame with its input held over the frame, for any on-time up to the whole frame, and
`zmodel.single_pole_tau`. Every measured figure must lie within 1% of them.

ngspice can step over a short switch window without a warning. With a 10 us or 1 ms maximum step it lost
735 of 3000 windows of 0.5 us at a 1 kHz frame, and with a 1 or 5 us maximum step it kept them but cut
them short by 9.9% and by half. Every run with switch pulses therefore records the control voltages, and
`windows.check` compares the windows that the simulation resolved with the schedule. It fails on a missing,
extra, split or merged window, and on a width or an edge more than 1% off.

## Results

The figures below were printed by `tests/test_ideal.py` (part of `make test`) on this machine with
ngspice-45, using `pytest -s`.

| Testbench | R, C | Switch | Figure | Exact | Measured | Error |
|---|---|---|---|---|---|---|
| `rc_2meg_320p.sp` | 2 MOhm, 320 pF | always on | f3db | 248.6847 Hz | 248.6943 Hz | +0.0039% |
| `rc_2meg_320p_duty10.sp` | 2 MOhm, 320 pF | 10% of a 1 kHz frame | f3db | 24.91871 Hz | 24.91993 Hz | +0.0049% |
| `rc_2m6_535p.sp` | 2.6 MOhm, 535 pF | always on | tau | 1.391000 ms | 1.390999 ms | -0.0001% |
| `rc_2m6_535p_duty30.sp` | 2.6 MOhm, 535 pF | 30% of a 100 kHz frame | tau | 4.636667 ms | 4.635467 ms | -0.0259% |

The 30% case shows the largest error because the 63.2% crossing of the staircase output can lie up to one
10 us frame away from the crossing of its frame-sampled envelope.

## Runner

`giet_lattice.sim.ngspice.run` writes the deck to `deck.sp` in a folder of its own, runs `ngspice -b`
there with one thread, and reads the vectors that the control block writes to `vectors.dat`. A deck
without a control block gets one from `spice.control_block`, inserted before `.end`. `SimulationError`
is raised when ngspice is missing or exits non-zero, when its log reports an error or a dropped line
(ngspice ignores a garbled instance line with only a warning), and when a requested vector is absent,
empty or not finite.

## Four-stage filter with ideal parts

`giet_lattice.srlpf.idealdeck` writes a deck of the whole multiplexed filter from ideal parts: one
resistor, one follower (a VCVS), the four hold capacitors, ideal switches driven on the schedule of
`timing.py`, and explicit capacitors at the op amp input S (100 fF) and at R's far end (20 fF). R is
8.66 MOhm and each hold capacitor 16 pF. A switch resistance, when given, is the on-resistance of each of
the four cap switches, and a buffer load is a capacitor on C4. A preset holds SEL0 and PH1 to PH4 on before the schedule starts,
as the pulse generator will during reset. The output is sampled once a frame, after the fourth window.

The figures below were printed by `tests/test_ideal_filter.py` (part of `make test`) with `pytest -s` on
this machine.

| Case | Result |
|---|---|
| cutoff at N = 100 against the z-domain model with S and R's far end | 41.5890 Hz measured, 41.5886 Hz modelled |
| the same with 50 kOhm in each cap switch and 2 pF on C4 | 39.9986 Hz measured, 40.0013 Hz modelled (39.7811 Hz with the switch counted twice, 41.3585 Hz without the 2 pF) |
| calibration with R at 0.64 of typical | tau 88.79 us, N = 61, cutoff 39.712 Hz |
| calibration with R at 1.0 of typical | tau 138.73 us, N = 96, cutoff 39.986 Hz |
| calibration with R at 1.55 of typical | tau 215.03 us, N = 149, cutoff 40.038 Hz |
| half of R | N = 48.0 asked, clamped to 59 and reported, cutoff 48.808 Hz |
| attenuation at 400 Hz at N = 100 | 50.142 dB from the step, 50.145 dB from a 400 Hz tone |
| 10 mV at 4,010 Hz | -0.292 dB at 10 Hz in VOUT, against -0.189 dB of the model at 10 Hz |
| started 0.3 V from the input without the preset | refused by the settling test |
| started 0.3 V from the input with 5 ms of preset | settled within 1 mV over two frames before the step |

Calibration lands within half a code of 40 Hz at each RC (0.82%, 0.52% and 0.34% at N = 61, 96 and 149).
The x that calibration uses comes from the model with the parasitic capacitances, because the
calibration run sees R and C4 only. The tone is measured by a single-bin DFT of the frame samples
themselves, because linear interpolation between frame samples would cost 0.29 dB at 400 Hz.

An input near any multiple of the 4 kHz frame rate reaches VOUT at almost full level in the band. The
extra 0.1 dB against the model comes from the on-window averaging the input. VIN must therefore be
band-limited before it reaches the filter, which is stated as a requirement in the block's port table.
