# SKY130 technology for laygo2

The technology in `src/giet_lattice/tech/` is written from the kit's own files under
`$PDK_ROOT/sky130A/libs.tech`: the layer names and numbers of the KLayout layer properties, and the rules
of the KLayout deck (`klayout/drc/sky130A_mr.drc`) and of Magic's technology file (`magic/sky130A.tech`).
No other setup was copied. All coordinates are integer nanometres on the 5 nm manufacturing grid.

## Layers and rules

`layers.py` holds the drawing, label and pin purpose of each layer, and a test compares every entry with the
kit's `sky130A.lyp`. Pins are written as a rectangle on the pin purpose and a text on the label purpose,
which is what Magic reads as a port. `rules.py` names each rule the generators use after its rule number.
Where the two decks differ, the larger value is used (poly contact to P-diffusion is 0.235 um in Magic).

## Templates

Every template is a laygo2 `UserDefinedTemplate` whose instances are `VirtualInstance`s of plain rectangles.

| Template | Parameters | Drawn |
|---|---|---|
| `nmos`, `pmos` | finger width `w`, length `l`, fingers `nf` | diffusion, gates joined by a poly bar above the diffusion, gate contact at the bar's left end up to a met2 pad, contacted source and drain columns on li1 and met1, nsdm or psdm, nwell for the PMOS |
| `ptap`, `ntap` | length, width | contacted tap strip with its implant and, for the n-tap, nwell |
| `mcon`, `via1` | none | the cut with both landings, each landing meeting its enclosure rules |

Source and drain columns are 0.29 um long, which puts the contacts 0.06 um from the gate (licon.11 asks
0.055 um) and gives the 0.25 um diffusion extension at the ends (poly.7). A met1 column is lengthened to the
0.083 um2 area of met1.6 where a narrow finger holds only one mcon. The smallest device is 0.42 um by
0.15 um.

The placement grid and the two routing grids (`li1_met1` with mcon, `met1_met2` with via1) step by 5 nm,
so a primitive places and routes at any legal coordinate while laygo2 draws each wire at its layer's width
and end extension.

## GDS

laygo2 0.6.9 writes GDS through gdspy with its default units, so a shape drawn in nanometres comes out a
thousand times too large (a test keeps this). Its writer also drops instance orientation and puts pin labels
on layer 0. `src/giet_lattice/gds.py` walks the same laygo2 objects and writes them through gdspy with a 1 nm
database unit, keeps each instance's orientation and writes pins as described above.

## Primitives

| Primitive | Parameters (um) | Ports |
|---|---|---|
| transmission gate (`tgate`) | `wn`, `wp` (total width of each device), `l`, `nf`, `inverter` | A, B, EN, ENB (only without the inverter), VDD, VSS |
| closed tap guard ring (`guardring`) | `kind` (ptap or ntap), `inner_width`, `inner_height`, `width` | D, G, S of the device inside, and the ring's VSS or VDD |
| res_xhigh_po serpentine (`serpentine`) | `width`, `segments`, `segment_length` | A, B, VSS |
| MIM capacitor array (`mimarray`) | `unit` (side of a square unit, at most 20), `rows`, `columns`, `groups` | C1 to Cn (C for one group), VSS |

The transmission gate's NMOS sits in a p-tap ring and its PMOS in an n-tap ring whose nwell also holds the
PMOS. Each ring is its own subcell named `guardring_*`, which is how the geometry check finds it, and it
reaches 0.4 um past every device. Source and drain columns alternate between A and B and go up to the A bus
or down to the B bus on met2. With the inverter (0.42 um NMOS, 0.84 um PMOS, both 0.15 um long) the
inverter's NMOS shares the p-tap ring and its PMOS the n-tap ring, the enable line runs on met2 over the
three gate pads, and the inverter's sources reach the rings on li1.

A ring alone holds no device, and signoff's LVS refuses a schematic without one. The ring cells that are
signed off therefore hold one minimum device of the ring's kind, whose body is the ring's net, so LVS also
shows that the ring ties the body. The inner box must hold the device with 0.4 um to spare, at least
2.015 um by 1.87 um.

The serpentine is a row of straight res_xhigh_po segments joined in series by li1 straps between the
contacted heads of neighbouring segments. The heads are joined instead of bending the poly, so each segment
is one kit device and LVS compares the subcircuit device for device. A poly bend would make one long device
whose length Magic counts differently from the model. Magic reads the body as the poly under the 66/13
marker less 80 nm at each end and reports l as that length plus 0.16 um, which is the marker's length. Each
head carries a 0.19 um by 2.0 um licon from the marker's edge outwards and ends 0.08 um past it. Neither
deck checks the size of these cuts, so it rests on the generator. NPC covers the array by 0.1 um, URPM by
0.2 um and PSDM fills the ring's hole. Segments are 0.48 um apart and sit inside a closed p-tap ring whose VSS
is also every segment's body terminal. The width must be one that Magic extracts as a kit device (0.35,
0.69, 1.41, 2.85 or 5.73 um), and a segment must be at least 0.51 um long so that the body Magic reads meets
the 0.35 um width rule. srlpf4's R is `serpentine_w0p35_s40_l29p53`, 40 segments of 29.53 um, 8.661 MOhm at
tt and 27 C in 34.6 um by 35.5 um.

The MIM array holds rows by columns of square sky130_fd_pr__cap_mim_m3_1 units inside a ring of dummy units
whose plates are both on VSS. A unit and its point mirror belong to the same group, so every group's
centroid is the array's centre, and with more than one group rows times columns must be a multiple of twice
the group count. Each pair of rows shares one met3 bottom plate, and each unit reaches its group's met3 bus
in the channel beside its plate through a short met4 stub. The buses are joined by one met4 spine for each
group over the right column of dummies, so no two groups cross on one layer. The buses run in channels free
of met3 because Magic extracts met4 over a capm plate as capacitance to the bottom plate. It leaves out the
coupling of met4 to a top plate that it crosses. The spacing follows capm.2a (0.84 um between plates),
capm.3 (0.14 um of met3 around capm), capm.4 and capm.5 (0.14 um between via3 and the capm edge) and capm.11,
which Magic sets at 1.34 um to unrelated met3. srlpf4's hold capacitors are `mim_8x10_g4`, 20 units of
19.85 um for each group. It takes 56,466 um2, 2.7% over the plan's allocation of 55,000 um2 for the hold
capacitors with their ring, which the block's spare of 50,000 um2 covers. Neighbouring groups couple about
54 fF (0.34% of 16 pF), which no row covers yet.

A parameter below the kit's minimum, off the 5 nm grid, zero or fractional fingers, a finger width that
does not divide the total, or an inner box that does not hold the device raises a `ValueError` naming the
parameter, and nothing is written.

## Sign-off results

The cells of `signoff/primitives.toml` are listed in `cells/primitives.yaml`. In the run
`signoff run signoff/primitives.toml` of 2026-12-24 on this machine, every cell passed drc (the KLayout deck
and Magic's full rules), lvs and pex, and the planted fault that opens one side of every ring was caught by
`make check-geometry`.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| tgate_n0p42_p0p42_l0p15_f1 | 23.8 | 3.66 |
| tgate_n2_p2_l0p15_f2 | 31.3 | 5.34 |
| tgate_n2_p2_l0p15_f2_inv | 44.9 | 8.46 |
| tgate_n5_p5_l0p15_f2 | 41.9 | 7.56 |
| tgate_n1_p2_l0p5_f1 | 37.4 | 5.52 |
| ring_ptap_w4_h3 | 18.5 | 0.52 |
| ring_ntap_w4_h3 | 19.5 | 3.38 |
| serpentine_w0p35_s4_l10 | 74.7 | 2.75 |
| serpentine_w0p69_s7_l20 | 247.9 | 5.15 |
| serpentine_w0p35_s40_l29p53 | 1,227 | 21.0 |
| mim_2x2_g1 | 588 | 15.4 |
| mim_4x4_g4 | 2,687 | 93.2 |
| mim_8x10_g4 | 56,466 | 1,179 |

## Benches

The figures below come from the same run, on the extracted cells at each corner.

The on-resistance testbench (`benches/primitives/tgate_ron.sp`) holds every listed transmission gate switched
on and ramps the signal from 0.75 to 1.25 V over 100 ms, slowly enough to act as a DC sweep. Each gate is
placed twice, with A 2 mV above B in one copy and 2 mV below in the other, and the resistance is taken from
the difference of the two currents, so junction leakage and ramp currents cancel. srlpf4's resistor, the
kit's res_xhigh_po of 0.35 um by 1180 um, is measured in the same run, and `ratio_pct` is the largest ratio
of on-resistance to R at the same signal level. The charge testbenches open three gates with A at 0.75, 1.0
and 1.25 V and 16 pF on B, with 1 ns enable edges. The gain error is 20 log10(1 + s), where s is the steeper
slope of the held error against signal level.

| Row | Cell | Limit | Worst | Corner |
|---|---|---|---|---|
| on-resistance as a share of R | tgate_n5_p5_l0p15_f2 | at most 0.5% | 0.391% | ss_cold_rcmax |
| on-resistance as a share of R | tgate_n2_p2_l0p15_f2 and _inv | at most 0.5% | 0.969% (missed) | ss_cold_rcmax |
| on-resistance as a share of R (stretch) | tgate_n0p42_p0p42_l0p15_f1 | at most 0.5% | 6.82% (missed) | ss_cold_rcmax |
| gain error from injected charge | tgate_n5_p5_l0p15_f2 | within 0.03 dB | 0.0027 dB | ff_hot_rcmin |
| gain error from injected charge | tgate_n2_p2_l0p15_f2 | within 0.03 dB | 0.0011 dB | ff_hot_rcmin |
| resistance against the hand calculation | every serpentine | within 2% | -15.4% (missed) | ss_cold_rcmax |
| group capacitance against the kit's terms | mim_8x10_g4 | within 2% | +1.25% | ss_hot_rcmin |
| spread between groups | mim_8x10_g4 | at most 0.3% | 0.011% | ss_hot_rcmin |

At ss and -40 C both devices of a transmission gate are close to threshold at mid-signal, so the 2 um gate
of DR8's first estimate reaches 96.9 kOhm at 0.98 V and misses the limit. Every other corner stays at 0.133%
or less. srlpf4's cap switch is therefore `tgate_n5_p5_l0p15_f2`, 5 um a device in two fingers. A
schematic check at that corner gave 0.484% for 4 um and 0.387% for 5 um. The one-point check in
`tests/test_tgate_bench.py` compares the testbench's on-resistance at tt and 1.0 V with each device run
alone at the same bias and combined in parallel, and they agree within 0.005%.

The serpentine's hand calculation is the kit's sheet resistance times the effective squares plus two heads,
with the model card's tc1 and tc2 at the corner's temperature. The cells are 0.49% over it at tt, 14.8% over
at 85 C and 15.3% under at -40 C, because ngspice applies no temperature coefficient to the xhigh_po body.
Against the kit's model as ngspice runs it, the extracted cells agree within 0.003% at every corner. The
rows stay open in `signoff/pending`.

The MIM testbench drives each group with an AC source, the other groups and VSS at AC ground, and takes
C = |I| / (2 pi f V) from the extracted netlist. The error is against the kit's area term with its dw, at
the corner. The 7 um test array misses the 2% (4.3 to 5.6%) because its wiring is a large share of a
0.41 pF group, so its rows are stretch rows.

## Turnaround

Measured on 2026-12-24 on this machine (8 cores). The first row was taken with the six cells of the first
release, by changing `wn` of one transmission gate in `cells/primitives.yaml`, drawing that cell and running
`signoff run signoff/primitives.toml --only drc`. The others are for the thirteen cells listed now.

| Step | Wall time |
|---|---|
| changed parameter to a DRC-clean GDS (one cell drawn, six cells checked) | 4.7 s |
| whole `signoff run signoff/primitives.toml`, 8 cores | 9.3 s |
| the same, held to 2 cores with `taskset -c 0,1` | 19.6 s |
