# SKY130 technology for laygo2

The technology in `src/giet_lattice/tech/` is written from the kit's own files under
`$PDK_ROOT/sky130A/libs.tech`: the layer names and numbers of the KLayout layer properties, and the rules
of the KLayout deck (`klayout/drc/sky130A_mr.drc`) and of Magic's technology file (`magic/sky130A.tech`).
No other setup was copied. All coordinates are integer nanometres on the 5 nm manufacturing grid, and
every placement and wire lies on the grids below.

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
| `mcon`, `via1`, `via3` | none | the cut with both landings, each landing meeting its enclosure rules |
| `via1_2x`, `via1_2y`, `via3_2x`, `via3_2y` | none | two cuts in a row along x or y, with both landings |
| ring (`ptap_ring`, `ntap_ring`) | centre line in pitches, tap width, ports | tap, implant and well, li1 and a met1 strap on the centre line contacted all round, and a met1 port stub on each named side |

A device's gate pitch is the least multiple of the 0.46 um track pitch that leaves at least 0.29 um of
source or drain between gates, which puts the contacts at least 0.06 um from the gate (licon.11 asks
0.055 um) and gives at least 0.25 um of diffusion at the ends (poly.7). A 0.15 um device therefore has a
0.46 um pitch and a 0.5 um device a 0.92 um pitch. Column k of a device is centred on x = k times the pitch,
so every column lands on a met1 track when the device sits on the placement grid. The gate contact is one
track left of column 0 on the first met2 track at least 0.335 um above the diffusion. A met1 column is
lengthened to the 0.083 um2 area of met1.6 where a narrow finger holds only one mcon. The smallest device
is 0.42 um by 0.15 um, and a length must be a multiple of 10 nm. The via templates come with one cut or
with two (`via1_2x`, `via1_2y`, `via3_2x`, `via3_2y`) for joints that must not hang on one cut.

## Grids

Devices, rings and cells are placed on a 0.46 um grid in both directions, the met1 and met2 track pitch.
Every routing grid pairs a vertical and a horizontal layer, and a track's pitch is a via's landing across
the track plus the layer's spacing. A track is wide enough to take the via above it, so any pin on a track
can be reached from the next layer up.

| Grid | Vertical | Horizontal | Pitch (um) | Track width (um) | Pitch from |
|---|---|---|---|---|---|
| `li1_met1` | li1 | met1 | 0.34 and 0.46 | 0.17 and 0.26 | li.1 + li.3, via.1a + 2 via.5a + m1.2 |
| `met1_met2` | met1 | met2 | 0.46 and 0.46 | 0.26 and 0.28 | via.1a + 2 via.5a + m1.2, via.1a + 2 m2.5 + m2.2 |
| `met4_met3` | met4 | met3 | 0.68 and 0.68 | 0.30 and 0.38 | met3's pitch for both, via3.1 + 2 via3.5 + met3.2 |

met4 would need only 0.63 um (via3.1 + 2 met4.3 + met4.2), and it takes met3's pitch so that crossings land
on both. A wire ends on its last track point without an extension, and a via's landing covers the end of a
wire that turns. A generator may make a grid with wider tracks at the same pitches, for a bus or a spine.

Every cell has a prBoundary whose lower left is the cell's origin, with both sides whole placement pitches.
Its pins touch the boundary's edge, centred on a track, and each takes the next via up: a met1 pin is at
least 0.26 um wide and a met2 pin 0.28 um.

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
| MIM capacitor array (`mimarray`) | `unit` (side of a square unit, at most 20), `rows`, `columns`, `groups`, `cover` | C1 to Cn (C for one group), VSS |
| common-centroid differential pair (`ccpair`) | `kind` (n or p), `w`, `l` (of a finger), `fingers` (a side, even), `rows` (1 or 2), `dummies` (at each end of each row) | D1, D2, G1, G2, S, and the ring's VSS or VDD |
| current mirror (`mirror`) | `kind`, `ratio` (units of the reference, then of each output), `width`, `length`, `fingers` (a unit), `cascode`, `cascode_length`, `dummies` | IN, OUT1 to OUTn, VCAS with a cascode, and the source rail VSS or VDD, which is also the ring's |

The transmission gate's NMOS sits in a p-tap ring on the left and its PMOS in an n-tap ring on the right,
whose nwell also holds the PMOS. Each ring is its own subcell named `guardring_*`, which is how the geometry
check finds it, and it reaches at least 0.4 um past every device. The two ring cells abut, and their
boundaries make up the gate's. Source and drain columns alternate between A and B, and both buses run on
met2 below the gates, A along the bottom of the diffusion and B one track above the rings' bottom side,
so no signal wire crosses a gate. Every via1 on A and B has two cuts. With the inverter (0.42 um NMOS,
0.84 um PMOS, both 0.15 um long) the inverter's NMOS shares the p-tap ring and its PMOS the n-tap ring, EN
runs along the gate track to the three gates it drives, ENB runs one track above it from the inverter's
drains to the PMOS gate, and the inverter's sources drop onto the ring straps. The NMOS gate contact sits
two tracks inside the p-tap ring, because one track leaves it 5 nm short of licon.9 to the ring's psdm.

| Pin | Layer | Edge |
|---|---|---|
| A, EN | met2 | left |
| B, ENB | met2 | right |
| VSS | met1 | left and bottom, the p-tap ring's ports |
| VDD | met1 | right and top, the n-tap ring's ports |

A holds both outer diffusion columns, so its drain area is twice B's. In `tgate_n5_p5_l0p15_f2` the
extracted coupling is 0.102 fF from A to EN and 0.078 fF to ENB, against 0.072 fF and 0.086 fF from B, and
A couples 2.05 fF to B. B is the side that goes on a hold capacitor, because its junction is the smaller.

Every guard ring is strapped on met1 along its centre line, which runs on met1 tracks, with an mcon at
every 0.36 um of the strap and a licon at every 0.34 um of the tap. Its ports are met1 stubs from the strap
to the cell's edge on the middle track of two sides, left and right unless the cell asks for others.

A ring alone holds no device, and signoff's LVS refuses a schematic without one. The ring cells that are
signed off therefore hold one minimum device of the ring's kind, whose body is the ring's net, so LVS also
shows that the ring ties the body. The device's gate and drain leave on met2 tracks to the left edge and
its source to the right edge. The inner box must hold the device with 0.4 um to spare.

The serpentine is a row of straight res_xhigh_po segments joined in series at their contacted heads. The
heads are joined instead of bending the poly, so each segment is one kit device and LVS compares the
subcircuit device for device. A poly bend would make one long device whose length Magic counts differently
from the model. Magic reads the body as the poly under the 66/13 marker less 80 nm at each end and reports
l as that length plus 0.16 um, which is the marker's length. Each head carries a 0.19 um by 2.0 um licon from
the marker's edge outwards and ends 0.08 um past it. Neither deck checks the size of these cuts, so it rests
on the generator. NPC covers the array by 0.1 um, URPM by 0.2 um and PSDM fills the ring's hole. A segment
is a template placed on the placement grid, and the segment pitch is the least whole number of 0.46 um
pitches that leaves 0.48 um between segments, 0.92 um for 0.35 um segments and 1.38 um for 0.69 um ones.
Each head is contacted up to met1 with six mcons, and neighbouring heads are joined on met2 through two via1
cuts at each end. A and B leave on met2 at the left and right edges, level with their heads, and the
p-tap ring's VSS ports are at the bottom and top. The ring's VSS is also every segment's body terminal. The
width must be one that Magic extracts as a kit device (0.35, 0.69, 1.41, 2.85 or 5.73 um), and a segment
must be at least 0.51 um long so that the body Magic reads meets the 0.35 um width rule. srlpf4's R is
`serpentine_w0p35_s40_l29p53`, 40 segments of 29.53 um, 8.661 MOhm at tt and 27 C in 38.6 um by 36.3 um.

The MIM array holds rows by columns of square sky130_fd_pr__cap_mim_m3_1 units inside a ring of dummy units
whose plates are both on VSS. A unit is a template placed on the placement grid. A unit and its point mirror
belong to the same group, so every group's centroid is the array's centre, and with more than one group rows
times columns must be a multiple of twice the group count. Each pair of rows shares one met3 bottom plate,
and each unit reaches its group's met3 bus in the channel beside its plate through a short met4 stub. The
buses are joined by one met4 spine for each group over the right column of dummies, so no two groups cross
on one layer, and the spines run down to the bottom edge as 1.2 um met4 pins (C1 to C4), wide enough for a
via4. A VSS line runs between every two buses of a channel on the 0.68 um met3 pitch, and VSS met4 lines
run beside every spine. The bus order is chosen so that every group has as many outer slots and stub
crossings as the others. Every joint of the hold path, plate to stub, stub to bus and bus to spine, has two
via3 cuts. VSS has a met4 pin on the bottom edge and a met3 pin on the left edge. The buses run in channels
free of met3 because Magic extracts met4 over a capm plate as capacitance to the bottom plate. The spacing
follows capm.2a (0.84 um between plates), capm.3 (0.14 um of met3 around capm), capm.4 and capm.5 (0.14 um
between via3 and the capm edge) and capm.11, which Magic sets at 1.34 um to unrelated met3. The smallest
unit is 2.92 um, and the right column of dummies widens where a small unit cannot hold the spines.

With `cover` set, a met5 sheet tied to VSS through via4 on the VSS spine covers every plate, so block wiring
cannot cross the hold nodes. Magic leaves out the coupling of a capm top plate to metal above it. A single
400 um2 plate under a VSS met5 sheet gained only 0.08 fF in extraction, from its met4 pad, so the 42 fF a
group that the cover adds in extraction comes from the spines and buses. A parallel-plate estimate (about
20 aF/um2 over 1.6 um of oxide) puts the unextracted share near 160 fF a group, 1% of the group, and on that
estimate the group error would be about 2.9%. It is the same for every group, so it moves RC and not the
match between stages, and calibration takes it out. It stays listed in `signoff/pending`.

srlpf4's hold capacitors are `mim_8x10_g4` with its cover, 20 units of 19.85 um for each group, and
`mim_8x10_g4_open` is the same array without the cover. It takes 58,497 um2, 6.4% over the plan's
allocation of 55,000 um2 for the hold capacitors with their ring, because the shielded channels are 7.75 um
high where they were 6.08 um. The block's spare of 50,000 um2 covers it, and a strict expected failure in
`tests/test_mimarray.py` keeps it in view.

Each row of the differential pair is one diffusion from dummy to dummy. Each side is split into groups of
an even number of fingers, every group runs from a source column to a source column, and neighbouring groups
share them. One row holds the groups in the order ABBA and a second row holds BAAB, or AB over BA where a side
has only two fingers a row, so both sides' gate centroids coincide exactly. The fingers a side must therefore
be a multiple of four. Dummies at both ends of every row have their gate on the ring's net and their drain
and source on S, so LVS keeps and compares them. The two sides are routed as images of each other. Under a
row the drain buses run D1, S, D2 with a shield on the ring's net either side, over each row the gate buses
run G1 and G2 with a shield beyond them, and every bus spans the whole row. The second row is the first with
the sides and their buses swapped, and its drain buses face the first row's gate buses across a shield.
Every source and drain column runs down to its row's shield, so every column crosses a drain bus the same
way. In two rows D1 and G1 leave on the left edge and D2 and G2 on the right at the same heights, S on both
edges, and the channels that join the rows are images too. The one-row pair has D1, G1 and S on the left and
D2, G2 and S on the right. The pair is drawn in a p-tap ring for nfet_01v8 and an n-tap ring for pfet_01v8.
srlpf4's selector pair is `ccpair_n_w5_l3p75_f8_r2_d1`, eight fingers a side of 5 um by 3.75 um (150 um2 a
device) in two rows, and the output buffer's is `ccpair_n_w3_l3p75_f4_r1_d1`, 45 um2 a device in one row.
At 45 um2 the chain's random offset is 5.12 mV at 3 sigma, within the 5.5 mV budget, where the 24 um2 that
`doc/sizing.md` gives as the smallest buffer pair would leave nothing for the loads. The picture below is the selector pair, drawn by `tools/render_gds.py` from its GDS.

![srlpf4's selector pair](images/ccpair_selector.png)

The current mirror is drawn as rows of groups of two fingers that share a drain. A mirror whose single row
would pass 210 um of diffusion, dummies included, is folded into the fewest rows that keep every row within
it (the limit lets the selector's four-group rows of 207 um stand, which saves two rows). The rows sit at one pitch on one centre line, row R-1-k is row k reversed, and the middle row of an odd
count is a palindrome, so every output's centroid is the reference's in both directions. A net with an odd
number of drain groups takes the centre of the middle row, which forces an odd row count. Each net's units
times fingers must be even. Within a row the nets are spread as evenly as the group counts allow, and where
nets tie for a place the outputs of equal units take the two ends. A cascoded group is a mirror finger, two
cascode fingers and a mirror finger in series on one diffusion, with the inner nodes uncontacted. Dummies at
both ends of every row have gate, drain and source on the source rail.

Under each row the output buses run on met2 with a rail track between any two of them and a rail track at
the bottom, which also collects the row's sources, so no two outputs run side by side (in
`mirror_n_r2_12_1_1_w1_l4_f4` the tail couples 0.19 fF into the BP sink, where it coupled 23.4 fF over 307 um
in one row). Outputs of equal units, such as the folding sources, sit either side of one rail track, and a
row's point image swaps them, so both see the same wiring. In a single row, which has no image, the nearer of
the two also gets a rail track above it. Every rail track runs to the ring on both sides, and the upper rows
have a tap strip on their rail track for latch-up. A mirror of two rows draws the upper row upside down, so
both rows' gates meet on one IN track and each row's buses lie between it and the ring. IN and VCAS join their rows through channels at the left
and leave on the left edge, the outputs join at the right with a rail channel between any two of them and
leave on the right edge, and the source rail leaves at the bottom and top. The mirror uses a row template of
its own, because the shared device template puts the gate contact where a neighbouring finger or a flipped
dummy would come within poly.2 of it. Units are sized for about 0.19 V of overdrive at their current (0.12 to
0.13 V for the 0.25 uA units) with lengths of 3 and 4 um. The picture below is the selector's pmos mirror,
`mirror_p_r1_8_8_2_w4_l20_f2`, in five rows of four groups, the middle row three.

![srlpf4's selector pmos mirror, folded](images/mirror_selector_folded.png)

The geometry check also proves the centroids. It traces connectivity from the GDS alone through poly,
diffusion, licon, li1 and the metals up to met4 to the top cell's labels. In a cell labelled G1 and G2 a gate
wired to G1 only is side A and to G2 only side B, a gate wired only to S, VSS or VDD is a dummy, and every
other gate fails the check. In a cell labelled IN and OUT1 every gate that is not a dummy is given its unit by
its drain, followed through a cascode device to the label. The area-weighted centroids of the two sides, or
of every output against the reference, must lie within 1 nm, and a cell named `ccpair*` or `mirror*` without
its labels fails. A planted fault moves one finger of the selector pair from one A group to the other, and
the check reports "centroids of G1 and G2 differ by" so many nm. A second one swaps the first two groups of
every folded mirror's bottom row but not of its image, and the check reports "centroids of IN and OUT1
differ by" so many nm.

A parameter below the kit's minimum, off the 5 nm grid, zero or fractional fingers, a finger width that
does not divide the total, or an inner box that does not hold the device raises a `ValueError` naming the
parameter, and nothing is written.

## Sign-off results

The cells of `signoff/primitives.toml` are listed in `cells/primitives.yaml`. In the run
`signoff run signoff/primitives.toml` of 2026-12-24 on this machine at commit ca9a094, with the pairs and
mirrors redrawn, every cell passed drc (the KLayout deck and Magic's full rules), lvs and pex, and the three
planted faults, the ring opened on one side, the selector pair's finger moved and a folded mirror's bottom
row out of step with its image, were caught by `make check-geometry`.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| tgate_n0p42_p0p42_l0p15_f1 | 28.6 | 5.67 |
| tgate_n2_p2_l0p15_f2 | 36.0 | 7.41 |
| tgate_n2_p2_l0p15_f2_inv | 52.9 | 11.86 |
| tgate_n5_p5_l0p15_f2 | 50.4 | 10.17 |
| tgate_n1_p2_l0p5_f1 | 46.8 | 7.94 |
| ring_ptap_w4_h3 | 25.4 | 1.54 |
| ring_ntap_w4_h3 | 25.4 | 5.50 |
| serpentine_w0p35_s4_l10 | 91.4 | 4.07 |
| serpentine_w0p69_s7_l20 | 319.1 | 7.07 |
| serpentine_w0p35_s40_l29p53 | 1,404 | 31.4 |
| mim_2x2_g1 | 662 | 18.6 |
| mim_4x4_g4 | 3,482 | 175 |
| mim_8x10_g4 | 58,497 | 1,868 |
| mim_8x10_g4_open | 58,497 | 1,638 |
| ccpair_n_w5_l3p75_f8_r2_d1 | 950 | 113 |
| ccpair_n_w3_l3p75_f4_r1_d1 | 477 | 59.3 |
| ccpair_p_w4_l2_f4_r2_d2 | 440 | 119 |
| mirror_n_r1_2_w0p5_l4_f2 | 168 | 13.5 |
| mirror_n_r4_2_w0p5_l4_f1 | 168 | 12.7 |
| mirror_n_r1_1_w0p5_l4_f4_c1 | 307 | 35.9 |
| mirror_p_r1_2_2_w1_l3_f2 | 286 | 73.0 |
| mirror_p_r4_2_w1_l3_f1 | 152 | 31.8 |
| mirror_p_r1_1_w1_l3_f4_c1 | 284 | 70.0 |
| mirror_n_r2_12_1_1_w1_l4_f4 | 1,639 | 174 |
| mirror_p_r1_8_8_2_w4_l20_f2 | 7,723 | 1,458 |
| mirror_n_r1_4_1_1_w1_l4_f4 | 912 | 124 |
| mirror_p_r1_3_3_2_w1_l20_f4 | 4,301 | 984 |
| mirror_n_r1_1_w0p5_l20_f4_c1 | 982 | 90.9 |
| mirror_n_r4_1_w2_l4_f2 | 352 | 23.8 |
| mirror_p_r1_2_1_w1_l20_f4 | 1,752 | 385 |

The last seven mirrors carry the units of srlpf4's op amps and bias (`doc/opamps.md`). The long-channel pfet
mirrors are folded into two to five rows of at most 212.5 um, where they were 376 to 832 um long in one row,
and the selector's folding-source mirror carries 1.46 pF of wiring.

The wiring rows read the extracted netlist at tt with `benches/primitives/wiring_caps.py`. For a pair each
figure is the larger over the smaller of a side-to-side pair, less one, and the row takes the largest of the
four. For a mirror it is the same ratio of the two outputs' total wiring capacitance, each counting every
capacitor on its net. Before the redraw the selector pair's D1 to S was 9.61 fF against 2.83 fF
for D2 (240%), and the selector's folding sources carried 125.7 against 172.5 fF with 78.3 fF between them, where now
0.69 fF couple them across the VDD track between them.

| Cell | Pair | Side 1 (fF) | Side 2 (fF) | Mismatch |
|---|---|---|---|---|
| ccpair_n_w5_l3p75_f8_r2_d1 | drain to gate | 3.22 | 3.21 | 0.27% |
| ccpair_n_w5_l3p75_f8_r2_d1 | drain to S | 12.08 | 12.11 | 0.23% |
| ccpair_n_w5_l3p75_f8_r2_d1 | gate to VSS | 16.06 | 15.93 | 0.86% |
| ccpair_n_w5_l3p75_f8_r2_d1 | drain to VSS | 11.38 | 11.24 | 1.21% |
| ccpair_n_w3_l3p75_f4_r1_d1 | worst, drain to VSS | 5.51 | 5.44 | 1.29% |
| ccpair_p_w4_l2_f4_r2_d2 | worst, gate to VDD | 7.05 | 6.97 | 1.15% |
| mirror_p_r1_8_8_2_w4_l20_f2 | OUT1 and OUT2 | 125.1 | 126.7 | 1.29% |
| mirror_p_r1_3_3_2_w1_l20_f4 | OUT1 and OUT2 | 100.0 | 101.8 | 1.76% |
| mirror_p_r1_2_2_w1_l3_f2 | OUT1 and OUT2 | 11.38 | 11.80 | 3.73% |
| mirror_n_r2_12_1_1_w1_l4_f4 | OUT2 and OUT3 | 39.61 | 39.88 | 0.70% |
| mirror_n_r1_4_1_1_w1_l4_f4 | OUT2 and OUT3 | 32.45 | 33.22 | 2.36% |

Every row is within its 5%. The script only adds and divides what Magic extracts, and its tests hold the
sums, both orders of every pair, a figure just past 5% and garbled or missing input. The extraction itself was
compared once with the kit's own coefficient for two met2 lines side by side (50 aF um over the spacing plus
0.3 um in Magic's technology file): at 0.32 um that is 80.6 aF/um, or 65.7 fF over the 815 um that the old
folding-source buses ran together, against 78.3 fF extracted, the rest coming from the drain columns that
crossed them. The redrawn pairs raised the buffer's input capacitance (pair_cgate) from 72.7 to 81.1 fF at tt,
because its gate buses now have a shield on both sides, and the selector's from 230.6 to 235.3 fF.

Moving every cell onto the track grids, with edge pins and strapped rings, cost 10 to 25% of area in the
small cells. The shields of the MIM array raised each hold capacitor's wiring from about 178 fF to about
230 fF and removed the coupling between groups.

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
| group capacitance against the kit's terms | mim_8x10_g4 | within 2% | +1.91% | ss_hot_rcmin |
| spread between groups | mim_8x10_g4 | at most 0.3% | 0.0011% | ss_hot_rcmin |
| coupling between two groups, the others floating | mim_8x10_g4 | at most 0.05% | 0.021% | ss_hot_rcmin |

At ss and -40 C both devices of a transmission gate are close to threshold at mid-signal, so the 2 um gate
of DR8's first estimate reaches 96.9 kOhm at 0.98 V and misses the limit. Every other corner stays at 0.133%
or less. srlpf4's cap switch is therefore `tgate_n5_p5_l0p15_f2`, 5 um a device in two fingers. A
schematic check at that corner gave 0.484% for 4 um and 0.387% for 5 um. The one-point check in
`tests/test_tgate_bench.py` compares the testbench's on-resistance at tt and 1.0 V with each device run
alone at the same bias and combined in parallel, and they agree within 0.005%.

The leakage testbench (`benches/primitives/capswitch_leakage.sp`) holds srlpf4's cap switch off, EN at 0 V
and ENB at VDD, with A on R's far end and B on the hold node, each side held by a voltage source. The
current into B is read at an operating point with A at 0.75 V and B at 1.25 V, the reverse, and both sides
at 0.75 V and at 1.25 V, and a positive current charges the hold node. ngspice puts gmin across every
junction, and its default of 1e-12 S would add -1.4 pA at 1.25 V and +0.6 pA at 0.75 V on B, so the
testbench sets gmin to 1e-21 S. The change of the held value is the current times one 250 us frame over
16 pF. The figures come from `signoff sim` on the extracted cell at commit 0a5af8e.

| Corner | A 0.75, B 1.25 V (pA) | A 1.25, B 0.75 V (pA) | both 0.75 V (pA) | both 1.25 V (pA) | a frame, sides equal (uV) | a frame, largest (uV) |
|---|---|---|---|---|---|---|
| tt | -0.0014 | -0.0006 | -0.0006 | -0.0014 | -0.021 | -0.021 |
| ss_hot_rcmin | -0.589 | -0.589 | -0.589 | -0.589 | -9.21 | -9.21 |
| ss_cold_rcmax | 0.0000 | +0.0007 | +0.0007 | 0.0000 | +0.011 | +0.011 |
| ff_hot_rcmin | -0.594 | -0.584 | -0.589 | -0.589 | -9.21 | -9.27 |
| ff_cold_rcmax | 0.0000 | +0.0008 | +0.0008 | 0.0000 | +0.012 | +0.012 |

At 85 C the leakage is the reverse saturation current of B's junctions. About 0.76 pA leaves through the
two nfet drains and 0.17 pA enters through the two pfet drains, the same at ss and ff because the kit's
junction parameters do not follow the process corner. With 0.5 V across the switch the channel adds about
4 fA, and at 27 and -40 C the pfet's gate-induced drain leakage at 0.75 V is the largest term, under 1 fA.
A change d in every frame settles into d / (1 - a) in its stage, so with a = 0.8656 and all four stages
leaking alike the output moves by 0.27 mV (0.30 mV with the charge-sharing x of 0.1321), against the
10 mV of offset_nominal. The rows hold the change over a frame within 15 uV, which at that share keeps the
cap switches' part under 0.5 mV at VOUT. `tests/test_capswitch_leakage.py` checks ff_hot_rcmin twice. A
transient of the switch off on a 16 pF capacitor droops within 0.03% of the testbench's current times
250 us over 16 pF, and the drawn junctions of B (0.775 um2 and 0.62 um of trench edge a device type), with
the card's jss and jsws carried to 85 C by BSIM4's temperature law, give -0.589 pA, within 0.2%. The
schematic shows no junction leakage, because its devices carry no drain areas, so only the extracted cell
gives these figures. The selector switch also sits on HOLD1 to HOLD3 and adds about 0.2 pA by the same
hand law, which has no bench yet (`review:hold_leakage`, pending).

The serpentine's hand calculation is the kit's sheet resistance times the effective squares plus two heads,
with the model card's tc1 and tc2 at the corner's temperature. The cells are 0.49% over it at tt, 14.8% over
at 85 C and 15.3% under at -40 C, because ngspice applies no temperature coefficient to the xhigh_po body.
Against the kit's model as ngspice runs it, the extracted cells agree within 0.003% at every corner. The
rows stay open in `signoff/pending`.

The MIM testbench drives each group with an AC source, the other groups and VSS at AC ground, and takes
C = |I| / (2 pi f V) from the extracted netlist. The error is against the kit's area term with its dw, at
the corner. Before the shields the worst group was +1.25%. The shields turn the 50 to 54 fF that
neighbouring groups coupled into capacitance to VSS, so the worst group is now +1.91%. The 7 um test array
misses the 2% (6.8 to 8.9%) and the 5 um one-group array now misses it too (2.4 to 3.2%), because wiring is
a large share of a small group, so their rows are stretch rows.

The coupling testbench (`benches/primitives/mim_coupling.sp`) holds one copy of the array for each pair of
groups. The first group of the pair is driven, the second is held at 0 V through a sense source, and the
other two float on 1 TOhm to ground so that the operating point exists. The coupling of the pair is the
current in the sense source, and the row is the largest pair over the smaller group, 0.021% (1.63 to 3.00 fF a pair, where 50 to 54 fF coupled before).
The same run reports each group's bus share, the capacitance of its bus and spine with the others floating,
1.66% at tt, 1.88% at the low-cap corners and 1.48% at the high-cap corners, and the cover's effect, 42.0 fF
on every group at every corner (C1 is 16.2697 pF covered and 16.2277 pF open at tt).

The pair's offset testbench (`benches/primitives/pair_offset.sp`) biases each pair with a 2 uA tail and
finds the differential input that balances the drain currents, and signoff takes its sigma over 210 fixed-seed mismatch samples at tt. The hand figure is
A sqrt(2 / WL) with the kit's constants (`sw_mm_vth0` in `continuous/models_global.spice`, 3.356 mV um for
nfet_01v8 and 5.856 mV um for pfet_01v8). The gate-capacitance testbench (`pair_cgate.sp`) moves both gates
together over 0.75 to 1.25 V with a 2 uA tail, as in a follower, and takes the charge into G1 per volt. Its
hand calculation in `tests/test_ccpair.py` is Cox W L times (n - 1) / n plus the overlap terms of the bin
that ngspice picks, 235.2 fF for the selector pair at tt against 230.6 fF measured (-2.0%), and 70.7 fF for
the buffer's pair against 72.7 fF (+2.8%).

| Row | Cell | Limit | Figure | Hand |
|---|---|---|---|---|
| offset sigma, 210 samples at tt | ccpair_n_w5_l3p75_f8_r2_d1 | within 20% of hand | 0.406 mV | 0.3875 mV |
| offset sigma, 210 samples at tt | ccpair_n_w3_l3p75_f4_r1_d1 | within 20% of hand | 0.680 mV | 0.7075 mV |
| offset sigma, 210 samples at tt | ccpair_p_w4_l2_f4_r2_d2 | within 20% of hand | 1.345 mV | 1.464 mV |
| G1 capacitance over 0.75 to 1.25 V (reported) | ccpair_n_w5_l3p75_f8_r2_d1 | none | 226.4 to 236.3 fF | 235.2 fF at tt |
| G1 capacitance over 0.75 to 1.25 V (reported) | ccpair_n_w3_l3p75_f4_r1_d1 | none | 71.3 to 74.7 fF | 70.7 fF at tt |

The selector pair's capacitance is S of design review DR13 (190 to 240 fF in the review), 226.4 fF at
ff_hot_rcmin, 230.6 fF at tt and 236.3 fF at ss_cold_rcmax, with single 50 mV steps from 215 to 251 fF.

The sigma of n samples scatters by about 1 / sqrt(2 (n - 1)) of itself, so a window of half-width w around a
hand figure holds four of these deviations when n is at least 1 + 8 / w^2. That is 201 samples for the
pairs' 20% and 129 for the mirrors' 25%, and the rows take 210 and 200. At 30 samples the scatter was about
13%, and a 25% window failed by chance. The pairs' 210 samples are +4.8%, -4.0% and -8.1% from the hand
figures.

The mirror's testbench (`benches/primitives/mirror_ratio.sp`) feeds each reference its design current,
biases each cascode gate 0.3 V beyond IN, and holds every output at the reference's drain voltage, where the ratio error is below 1e-9% at every corner,
as it must be with identical fingers at equal bias. It also holds the outputs at the two ends of the op
amps' output range (0.25 V and 1.5 V, or as far below VDD for a PMOS mirror), which are reported: the plain
mirrors are off by -5.2% to +6.3% there and the cascoded ones by at most 0.09% at the end their cascode
protects and 4.5% at the other, where the cascode leaves saturation. The ratio's sigma over 200 samples at tt
comes from `benches/primitives/mirror_sigma.sp`, the same mirrors at IN's voltage alone with one operating
point, which runs in a ninth of the time (`tests/test_mirror.py` holds its figures equal to the ratio
testbench's). It is compared with gm/Id times the threshold shift a finger times sqrt(1 / n_ref + 1 / n_out), where the
shift comes from the kit's `delvto` expression for the finger's size (3.57 mV for a 0.5 by 4 um nfet_01v8
finger and 3.38 mV for a 1 by 3 um pfet_01v8 one) and gm/Id from the testbench. The kit applies no
current-factor mismatch (`sw_mm_tox_lv` is used only in comments), and a test fails if it ever does.

| Cell, output | Hand | 200 samples | Within 25% |
|---|---|---|---|
| mirror_n_r1_2_w0p5_l4_f2 | 3.01% | 3.04% | yes |
| mirror_n_r4_2_w0p5_l4_f1 | 4.02% | 3.81% | yes |
| mirror_n_r1_1_w0p5_l4_f4_c1 | 2.42% | 2.44% | yes |
| mirror_p_r1_2_2_w1_l3_f2, OUT1 and OUT2 | 2.55% | 2.75% and 2.56% | yes |
| mirror_p_r4_2_w1_l3_f1 | 3.30% | 3.34% | yes |
| mirror_p_r1_1_w1_l3_f4_c1 | 2.07% | 2.10% | yes |
| mirror_n_r2_12_1_1_w1_l4_f4, OUT1 to OUT3 | 1.68%, 2.69%, 2.69% | 1.76%, 2.80%, 2.75% | yes |
| mirror_p_r1_8_8_2_w4_l20_f2, OUT1 to OUT3 | 0.594%, 0.594%, 0.686% | 0.551%, 0.540%, 0.664% | yes |
| mirror_n_r1_4_1_1_w1_l4_f4, OUT1 to OUT3 | 2.46%, 3.11%, 3.11% | 2.57%, 3.35%, 3.13% | yes |
| mirror_p_r1_3_3_2_w1_l20_f4, OUT1 to OUT3 | 0.700%, 0.700%, 0.742% | 0.724%, 0.773%, 0.823% | yes |
| mirror_n_r1_1_w0p5_l20_f4_c1 | 0.936% | 0.909% | yes |
| mirror_n_r4_1_w2_l4_f2 | 2.23% | 2.43% | yes |
| mirror_p_r1_2_1_w1_l20_f4, OUT1 and OUT2 | 0.742%, 0.857% | 0.731% and 0.880% | yes |

## Turnaround

Measured on 2026-12-24 on this machine (8 cores), with the 30 cells listed now. A turnaround is from a
changed parameter in `cells/primitives.yaml` to that cell drawn and the run
`signoff run signoff/primitives.toml --only drc,lvs,pex` passing for every cell. The first release's
figures, with six and then thirteen cells on the 5 nm grid, are kept for comparison.

| Step | Now | First release |
|---|---|---|
| `wn` of `tgate_n2_p2_l0p15_f2` changed, with fourteen cells | 6.3 s | 4.7 s (drc only, six cells) |
| `w` of the selector pair `ccpair_n_w5_l3p75_f8_r2_d1` changed, every cell drawn again, drc, lvs and pex | 33.3 s | |
| whole `signoff run signoff/primitives.toml`, 8 cores | 106.7 s | 9.3 s |
| the same inside `.ci/run`, held to 2 cores with `taskset -c 0,1` | 355 s | 19.6 s |

With 23 cells the pair's turnaround was 9.9 s and the whole run 36.4 s on 8 cores and 90.9 s on 2. The seven
mirror cells of the op amps added 64 rows, 16 of them with mismatch samples. With 30 samples a row the whole
run took 86.0 s and 497 core-seconds on 8 cores. With 200 samples on the full mirror testbench it took 2,041
core-seconds, because each sample ran every copy and gm/Id sweep of `mirror_ratio.sp`. The sigma rows now
sample `mirror_sigma.sp`, which runs one operating point, and the whole run takes 612 core-seconds on 8 cores.

## CI run

`.ci/run` on a fresh clone of main at commit f307c90, with HOME empty and held to two cores with
`taskset -c 0,1`, on 2026-12-24, ended with exit 0 in 2,082 s (34.7 min). The steps below were timed in that
run. The setup, `make gds check-geometry` and `make sizing` were not timed apart in it, and took 29 s, 12 s and
97 s in the run at d5f7c4c.

| Step | Wall time |
|---|---|
| `make test`, two pytest-xdist workers (1652 passed, 3 expected failures) | 984 s |
| spec check of `signoff run signoff/primitives.toml` (drc, lvs and pex 15 to 25 s each, faults 31 s) | 307 s |
| spec check of `signoff run signoff/opamps.toml` | 625 s |
| whole `.ci/run` | 2,082 s (34.7 min) |

The wiring rows and the leakage testbench that the pair and mirror redraw added cost seconds, and the suite
grew by the wiring script's and the leakage testbench's tests.

`make test` took 576 s on 8 workers. Its longest items are the op amps' offset test, 312 s for the selector's
200 samples and 231 s for the buffer's, each on a worker of its own, and the sizing report that the sizing
tests share, 81 s. Before the tests were spread over the cores and before the 200-sample offset test, the
suite took 634 s on one worker.
