# srlpf4

srlpf4 is a four-pole switched-resistor low-pass filter with a 40 Hz cutoff. One resistor R and one
follower op amp serve four hold capacitors in turn, once every 250 us frame of the 5 MHz clock, as in
"Switched RC Multi-pole Filter" (sections 4 and 5). The on-time of the cap switches sets the cutoff, and a
calibration measures one stage's time constant and returns the on-time code. Its sizing is in
`doc/sizing.md`. The block has no layout yet. Its passives and switches are drawn and signed off as primitives, and its op amps and bias exist on the schematic (`doc/opamps.md`).

## Parts

| Part | Cell | Figure |
|---|---|---|
| R | `serpentine_w0p35_s40_l29p53` | 8.661 MOhm at tt and 27 C |
| C1 to C4 | `mim_8x10_g4` | 16.18 pF each at tt, groups within 0.011% |
| cap switches | `tgate_n5_p5_l0p15_f2` | at most 0.391% of R over 0.75 to 1.25 V |
| selector switches | `tgate_n2_p2_l0p15_f2_inv` | with S, 204.8 to 248.5 fF over the corners and the input range (`doc/sizing.md`) |
| selector op amp, output buffer, bias | `srlpf4_selector`, `srlpf4_buffer`, `srlpf4_bias` in `cells/srlpf4_analog.spice` | every row of `signoff/opamps.toml` met on the schematic, 9.29 to 9.79 uA together |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V and ground |
| VIN | input | filter input, common mode 1.0 V, range 0.75 to 1.25 V, band-limited as below |
| VOUT | output | filter output, drives 2 pF |
| IBIAS | input | 1 uA reference current, pushed into the pin, which sinks it to VSS through an nfet diode at 0.49 to 0.62 V |
| SEL0 to SEL3 | input | selector switches, 1.8 V logic |
| PH1 to PH4 | input | cap switches, 1.8 V logic |

VIN is sampled once a frame, at 4 kHz. A component near any multiple of 4 kHz reaches VOUT folded into
the band at almost full level (a 4,010 Hz input appears at 10 Hz only 0.3 dB down on the ideal filter), so
the filter does not remove it. The amplifier ahead of srlpf4 must attenuate everything from 3.96 kHz up,
its own wideband noise included, by as much as the channel's error budget asks.

## Calibration

In calibration mode SEL0 and PH4 are held on, C4 charges from VIN through R, and the time from a step on
VIN to the 63.2% point of VOUT gives tau once the followers' lag is taken off. The lag is the selector's
slew and settling after the step and the output buffer's delay behind C4, 0.59 to 0.65 us over the corners
for a 0.2 V step (0.4 to 0.6% of tau). The routine returns N = round(x tau / 200 ns), with x from the
z-domain model for 40 Hz with the design's charge sharing, and code = N - 49 clamped to 0 to 127. It
reports when it clamps. Taking off the typical corner's lag at every corner leaves at most 0.03% of the
cutoff.

A code holds the cutoff only near the temperature at which it was taken, because R moves with temperature
and the hold capacitors do not. The kit's two libraries differ here. The model card of the combined library
has xhigh_po falling by about 0.25% for each kelvin, and the card under `libs.tech/ngspice` by about 0.15%.
A code taken at 27 C keeps the cutoff within the limits over the following spans.

| Card | 38 to 42 Hz | within the budget's 1.58% spare | cutoff at -40 C | cutoff at 85 C |
|---|---|---|---|---|
| combined, model card | 5 to 48.5 C | 20.5 to 34 C | 34.4 Hz | 45.7 Hz |
| libs.tech/ngspice | -12 to 61 C | 12.5 to 35.5 C | 36.5 Hz | 43.2 Hz |

The narrower span, that of the model card, is the one to state. The system must recalibrate when the die
temperature moves, or carry tau to the operating temperature with `calibrate.retarget` and the
coefficients of the card in use (tnom is 25 C on the model card and 27 C on the ngspice card). These figures
come from the z-domain model with each card's resistance at each temperature, as srlpf4 sizing gives
them under Calibration over temperature (`tests/test_calibrate.py` shows the drift and the retargeted
code). ngspice applies no temperature coefficient to the xhigh_po body of the combined library, which
sign-off loads, so only a simulation on the `libs.tech/ngspice` card shows this drift.
