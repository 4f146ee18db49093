# srlpf4 op amps and bias

srlpf4 has two op amps, both unity-gain followers of the same topology. The selector op amp takes node S
(one of VIN, C1, C2 or C3 through the selector switches) and drives R. The output buffer follows C4 and drives
VOUT with 2 pF. Each is a folded cascode with an nfet_01v8 input pair, because a pfet_01v8 pair cannot follow
1.0 V and a diode-connected PMOS load would leave an NMOS pair in triode at 1.25 V (design review DR1 and DR2).
The PMOS devices are current sources, PMOS cascodes fold the signal down, and a cascoded NMOS mirror turns the
two sides into one output. The bias takes the 1 uA IBIAS and feeds both op amps through mirrors.

The circuits are SPICE subcircuits in `cells/srlpf4_analog.spice`, written by
`python -m giet_lattice.srlpf.opamps` from the parameters of the common-centroid pair and current mirror cells in
`cells/primitives.yaml`. Every finger is written as the cell's own subcircuit writes it, with the cell's dummies,
so the netlist is the one that the layout of these cells will extract to. The layout of the op amps comes with
srlpf4's layout.

## Ports

| Subcircuit | Ports | Notes |
|---|---|---|
| `srlpf4_selector` | INP INN OUT IBN VDD VSS | follower with INN tied to OUT; IBN takes 0.5 uA in |
| `srlpf4_buffer` | INP INN OUT IBN VDD VSS | follower with INN tied to OUT; IBN takes 0.25 uA in |
| `srlpf4_bias` | IBIAS IBSEL IBBUF VDD VSS | IBIAS takes 1 uA in; IBSEL sources 0.5 uA and IBBUF 0.25 uA |

IBIAS is an input that sinks current. The chip's bias network must push 1 uA into the pin from the VDD side.
The pin sits on the gates of an nfet_01v8 diode, at 0.49 V (ff, 85 C) to 0.62 V (ss, -40 C), which leaves
the source at least 1.18 V below VDD.

## Circuit

Every mirror unit carries 0.25 uA. The bias divides IBIAS over four nfet units and copies one unit into a
pfet diode, whose mirror sources two units into the selector's IBN and one into the buffer's. Each op amp has its
own nfet reference on IBN, from which the tail, the sink of the folding sources' pfet diode and the sink of the
PMOS cascodes' diode are copied.

| Branch | Selector (uA) | Buffer (uA) |
|---|---|---|
| tail | 3.0 | 1.0 |
| each folding source | 2.0 | 0.75 |
| each cascode side (source less half the tail) | 0.5 | 0.25 |
| pfet diode of the folding sources | 0.25 | 0.25 |
| CN bias (two units into the NMOS cascode diode) | 0.5 | 0.5 |
| PMOS cascode bias | 0.25 | 0.25 |

| Group | Selector | Buffer | Cell |
|---|---|---|---|
| input pair | 8 fingers a side, 5 / 3.75 um, 150 um2 a side | 4 fingers a side, 3 / 3.75 um, 45 um2 a side | `ccpair_n_w5_l3p75_f8_r2_d1`, `ccpair_n_w3_l3p75_f4_r1_d1` |
| reference, tail and both sinks, nfet | 2 : 12 : 1 : 1 units of 4 x 1 / 4 um | 1 : 4 : 1 : 1 units of 4 x 1 / 4 um | `mirror_n_r2_12_1_1_w1_l4_f4`, `mirror_n_r1_4_1_1_w1_l4_f4` |
| folding sources and CN source, pfet | 1 : 8 : 8 : 2 units of 2 x 4 / 20 um | 1 : 3 : 3 : 2 units of 4 x 1 / 20 um | `mirror_p_r1_8_8_2_w4_l20_f2`, `mirror_p_r1_3_3_2_w1_l20_f4` |
| cascoded output mirror | 4 x 0.5 / 20 um under 4 x 0.5 / 1 um cascodes | the same | `mirror_n_r1_1_w0p5_l20_f4_c1` |
| PMOS cascodes | 2 x 5 / 1 um a side | 5 / 1 um a side | drawn with the block |
| cascode bias diodes | pfet 1.4 / 20 um, nfet 0.5 / 20 um | the same | drawn with the block |
| compensation | 6 cap_mim_m3_1 of 20 x 20 um on OUT, 4.8 pF | none, the 2 pF load compensates | drawn with the block |

| Bias group | Units | Cell |
|---|---|---|
| IBIAS diode and its copy, nfet | 4 : 1 units of 2 x 2 / 4 um | `mirror_n_r4_1_w2_l4_f2` |
| pfet diode, IBSEL and IBBUF | 1 : 2 : 1 units of 4 x 1 / 20 um | `mirror_p_r1_2_1_w1_l20_f4` |

The long pfet sources keep their gm low, so they add little to the input-referred offset and noise. The
selector's dominant pole is at its output. R isolates the hold capacitor from it, and with R's far end open, as
in the lead, the op amp sees only R's own capacitance, so the 4.8 pF at the output sets the phase margin in both
cases. The buffer's 2 pF load is its own compensation.

Note that each finger of the output mirror keeps its own node under its cascode, as in the cell. Started from
zero supply these nodes stall ngspice's time step, so the start-up testbench gives every node 1e12 ohm to
ground (`.option rshunt`), which is 1 pA a volt against 0.25 uA branches.

## Results

All figures come from `signoff run signoff/opamps.toml` on 2026-12-24, on the schematic at the
specification's five corners. The rows are held to the schematic until the layout exists, and each row's
layout item is listed in `signoff/pending`.

| Figure | Requirement | tt | ss_hot_rcmin | ss_cold_rcmax | ff_hot_rcmin | ff_cold_rcmax |
|---|---|---|---|---|---|---|
| selector loop gain at 0.1 Hz (dB) | at least 70 | 88.9 | 86.5 | 90.7 | 86.5 | 90.6 |
| selector phase margin (deg) | at least 60 | 66.3 | 66.0 | 64.7 | 66.8 | 65.6 |
| buffer loop gain at 0.1 Hz (dB) | at least 70 | 85.6 | 82.7 | 87.5 | 83.2 | 87.7 |
| buffer phase margin (deg) | at least 60 | 67.4 | 68.3 | 64.8 | 69.2 | 65.8 |
| selector settling to 0.1% (us) | at most 5 at ss_hot_rcmin | 3.04 | 3.05 | 3.56 | 2.74 | 3.30 |
| buffer settling to 0.1% (us) | at most 25 | 1.71 | 1.86 | 1.63 | 1.75 | 1.55 |
| least saturation margin (mV) | at least 50 | 99.9 | 107.3 | 69.7 | 113.3 | 85.6 |
| supply, both op amps, bias and IBIAS (uA) | at most 16 | 9.59 | 9.70 | 9.29 | 9.79 | 9.40 |
| selector systematic offset (uV) | reported | -4.9 | -4.7 | -4.2 | -6.2 | -5.4 |
| buffer systematic offset (uV) | reported | -8.1 | -8.4 | -6.9 | -10.1 | -8.2 |
| bias start-up, distance from a steady copy (%) | at most 1 | 0.0005 | 0.0021 | 0.0009 | 0.0023 | 0.0007 |

Loop gain and phase margin are the least over VIN of 0.75, 1.0 and 1.25 V. The selector is loaded once by
R's 40 kit segments with the 5 um cap switch on into 16 pF, and once with R's far end open. Loop gain is read by
Tian's method from a voltage and a current injection. The selector's settling is its slower step, up or down, of
0.5 V between stage inputs with R's far end open. The buffer's is the slowest of 0.1 V steps up and down at
both ends of the input range. Saturation is |Vds| - |Vdsat| of every transistor at both ends of the input range,
and the least margin of every corner is in the buffer at 0.75 V, in its tail at ss_cold_rcmax and in its folding
sources elsewhere. The run log lists every device's margin. The supply is nearly flat over the input range
(within 2.4 nA). The systematic offsets are a few microvolts, so the switches' charge (0.9 to 1.6 mV at C4)
dominates the block's systematic offset.

### Random offset and input capacitance

| Figure | Selector | Buffer |
|---|---|---|
| offset sigma, 200 fixed-seed samples at tt (mV) | 0.447 | 0.792 |
| pair alone, A sqrt(2 / WL) (mV) | 0.388 | 0.708 |
| hand, pair and the loads' shares from each device's gm (mV) | 0.431 | 0.803 |

The sigmas are from `signoff run signoff/opamps.toml` on 2026-12-24 at commit ca9a094 with 200 samples of
the offset testbench (`benches/opamps/offset.sp`, one copy of both followers at 1.0 V). A sigma of 200
samples scatters by about 5%, and the draws move with the netlist, because each dummy device takes its own
draw. Before the mirrors were folded, with fewer dummies in the netlist, the same testbench gave 0.457 mV and
0.931 mV, and the operating testbench and the test below gave 0.880 and 0.894 mV for the buffer. The
selector now lies 4% above its hand figure and the buffer 1% below. The four 200-sample draws of the
buffer span 0.792 to 0.931 mV, 9% above the hand figure on their mean, so the hand calculation may still
leave out part of the buffer's load share. C4 carries 3.70 selector offsets (the z-domain model with the design's charge sharing, four without
it), so with the loads the chain reaches 5.50 mV at 3 sigma against the 5.5 mV random budget of the plan.
That figure is good to about 0.28 mV, and the earlier draw gave 5.79 mV, so the budget is not shown (the
offset limit is 10 mV). The hand calculation scales the folding sources' and the output mirror's sigma by gm_load / gm_in.
`tests/test_opamp_benches.py` holds it within 25% of 200 samples of its own, drawn with other seeds
(0.437 mV and 0.894 mV in the run of 2026-12-24).

The selector's input, which is most of S, presents 203.6 to 233.8 fF at tt over 0.75 to 1.25 V, and 200.1 to
243.4 fF over the five corners (DR13). The sizing report adds the four off selector switches and uses the
result for BASE.

### Noise

Input-referred density at 1.0 V and tt, from `.noise`:

| Frequency | Selector (nV/rtHz) | Buffer (nV/rtHz) |
|---|---|---|
| 1 Hz | 2139 | 3955 |
| 10 Hz | 810 | 1496 |
| 1 kHz | 125.3 | 231.4 |
| 100 kHz | 50.7 | 93.5 |

The 1/f part dominates up to a few kHz. The kit's thermal noise model gives 0.85 to 2.1 times 4kT gm at these
bias points, so a hand figure with gamma of 2/3 is about a factor of 2 low. The test compares the densities at
1 kHz and 100 kHz with a sum over the pair, the folding sources and the output mirror, each simulated as one
finger at its design bias.

## Checks

Each figure that our own scripts compute is compared once with a second simulation or a hand calculation in
`tests/test_opamp_benches.py`, on the design:

| Figure | Second figure | Agreement |
|---|---|---|
| loop gain | DC slope of the closed follower, 1 / (1 + A) | within 2 dB |
| phase margin | closed-loop response of the follower, T = H / (1 - H), and its peaking | within 3 degrees and 0.2 dB |
| selector settling at ss_hot_rcmin | ngspice `meas` on the same waveform, rise and fall | within 0.01 us |
| saturation margin | ngspice `show` of Vds and Vdsat | within 1 uV |
| noise at 1 kHz and 100 kHz | sum over device groups, each simulated alone | within 1% and 3% |
| supply | sum of the mirror branches from 1 uA | within 1.5% (9.50 uA by hand) |
| random offset | pair and load shares from each device's gm | within 25% |

Every post script of these testbenches is also run on ideal cells whose figures are known in closed form.

## Open

The layout of both op amps and the bias comes with srlpf4's layout, and every row stays pending until then.
The pair and mirror cells as drawn take the areas below, with their rings, from `make gds` at commit
ca9a094, where the pair and mirror redraw was merged. Folding the long pfet mirrors into rows of at most 210 um gave them
a placeable aspect (the selector's folding-source mirror went from 831.7 by 8.3 um to 212.5 by 36.3 um), but
it saves little area, because every row brings its own output buses with rail tracks between them, its gate
track and its dummies. Both op amps together still take 17,966 um2 against the 12,000 um2 of the plan's
area budget (16,761 um2 in one row before). The selector's 4.8 pF of compensation (2,400 um2 of MIM) can sit
over devices.

| Cell | Use | Before (um2) | Now (um2) |
|---|---|---|---|
| ccpair_n_w5_l3p75_f8_r2_d1 | selector pair | 957 | 950 |
| mirror_n_r2_12_1_1_w1_l4_f4 | selector tail and sinks, 2 rows | 1,555 | 1,639 |
| mirror_p_r1_8_8_2_w4_l20_f2 | selector folding sources, 5 rows | 6,886 | 7,723 |
| mirror_n_r1_1_w0p5_l20_f4_c1 | output mirror of each op amp, 2 rows | 1,122 | 982 |
| ccpair_n_w3_l3p75_f4_r1_d1 | buffer pair | 403 | 477 |
| mirror_n_r1_4_1_1_w1_l4_f4 | buffer tail and sinks | 717 | 912 |
| mirror_p_r1_3_3_2_w1_l20_f4 | buffer folding sources, 5 rows | 3,999 | 4,301 |
| selector | | 10,520 | 11,293 |
| buffer | | 6,241 | 6,673 |
| mirror_n_r4_1_w2_l4_f2 and mirror_p_r1_2_1_w1_l20_f4 | bias | 2,083 | 2,104 |
