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

A parameter below the kit's minimum, off the 5 nm grid, zero or fractional fingers, a finger width that
does not divide the total, or an inner box that does not hold the device raises a `ValueError` naming the
parameter, and nothing is written.

## Sign-off results

The cells of `signoff/primitives.toml` are listed in `cells/primitives.yaml`. In the run
`signoff run signoff/primitives.toml` of 2026-12-24 on this machine, every cell passed drc (the KLayout deck
and Magic's full rules), lvs and pex, and the planted fault that opens one side of every ring was caught by
`make check-geometry`. The primitives' bench rows are not written yet and stand in `signoff/pending`.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| tgate_n0p42_p0p42_l0p15_f1 | 23.8 | 3.66 |
| tgate_n2_p2_l0p15_f2 | 31.3 | 5.34 |
| tgate_n2_p2_l0p15_f2_inv | 44.9 | 8.46 |
| tgate_n1_p2_l0p5_f1 | 37.4 | 5.52 |
| ring_ptap_w4_h3 | 18.5 | 0.52 |
| ring_ntap_w4_h3 | 19.5 | 3.38 |

## Turnaround

Measured on 2026-12-24 on this machine (8 cores), by changing `wn` of one transmission gate in
`cells/primitives.yaml`, drawing that cell and running `signoff run signoff/primitives.toml --only drc`:

| Step | Wall time |
|---|---|
| changed parameter to a DRC-clean GDS (one cell drawn, all six checked) | 4.7 s |
| whole `signoff run signoff/primitives.toml`, 8 cores | 8.3 s |
| the same, held to 2 cores with `taskset -c 0,1` | 9.0 s |
| `.ci/run` from a set-up virtualenv, 8 cores | 19 s |
