# Channel

The channel is a coupled RLGC model of a 4 mm trace on a silicon interposer. Three copper lines run side by side over a copper ground plane in polyimide. Line 2 is the victim and carries DQ, and lines 1 and 3 are aggressors driven by bench sources. The strobe pair uses the same section with DQS_t on line 1, DQS_c on line 2 and line 3 quiet. The model is built from ideal R, L, K and C elements and lossless lines, so it is a bench model and not part of the IP. The pads (200 fF with ESD at each end) are separate blocks in the lane and are not in the channel. Like every channel of the project, it is the project's own model and claims no compliance with a standard.

The subcircuit is written by `channel/gen_channel.py` into `channel/interposer_4mm.spice` and is never edited by hand.

## Ports

`.subckt interposer_4mm a1 a2 a3 b1 b2 b3 ref`

| Port | Meaning |
|---|---|
| a1, a2, a3 | near ends of lines 1, 2 (victim), 3 |
| b1, b2, b3 | far ends of lines 1, 2, 3 |
| ref | ground plane (return), tied to 0 in the lane |

## Cross-section

| Parameter | Value |
|---|---|
| line width W | 3.0 µm |
| line thickness T | 1.20 µm (fitted, see below) |
| spacing between lines S | 6.0 µm (pitch 9 µm) |
| dielectric under the lines H | 2.0 µm polyimide |
| polyimide cover over the lines | 3.0 µm, air above |
| ground plane | copper, 2.0 µm thick |
| copper resistivity | 2.0e-8 Ω·m (electroplated) |
| polyimide εr, tan δ | 3.3 and 0.006 at 1 GHz |
| length | 4 mm |

The plane shields the lines from the silicon substrate, so the substrate does not appear in the model. The thickness T is the only fitted quantity. It is solved (Brent's method) so that the victim's insertion loss is 2.0 dB at 800 MHz in a 50 Ω reference with the aggressors terminated in 50 Ω, computed on the model itself.

## Derivation

The capacitance matrix comes from a 2D finite-volume Laplace solve of the cross-section, with 0.1 µm cells around the lines graded out to a zero-flux boundary 80 µm away. The external inductance matrix is μ0ε0 times the inverse of the same solve in vacuum. Halving the cell size or doubling the domain moves every entry by less than 1%.

The series resistance of each line is the strip's ρ/(WT) plus its share of the plane return, which is taken as a slab of the plane's thickness and an effective width of 2πH (the spread of the image current under a thin line). Each slab follows Rdc·sqrt(1 + jω/ωc), with ωc set so that the high-frequency limit is the skin-effect impedance Rs(1+j) over the strip perimeter 2(W+T) or over 2πH. The plane share rises near sqrt(f) above about 0.6 GHz and the strip's above about 14 GHz, with the matching fall of internal inductance. The impedance is fitted from 1 MHz to 50 GHz by a fixed DC resistor, a series inductor and four parallel R-L branches (poles at 0.3, 2, 12 and 70 GHz), within 1% in R.

The dielectric is fitted by four Debye terms (poles at 0.1, 1, 10 and 100 GHz), which hold tan δ within 7% of 0.006 from 200 MHz to 50 GHz (13% down to 100 MHz), with ε' = 3.3 at 1 GHz. Every capacitance (to the plane and between lines) is split into a part for ε∞ and four series R-C branches, so G rises with frequency. The same dispersion is applied to the part of the field that runs in the air above the cover, which slightly overstates G.

## Per-millimetre parameters

Values for the victim (line 2) from the fitted model. Mutual terms are to line 1 (adjacent) and line 3 (beyond it).

| Quantity | DC | 800 MHz | 5 GHz |
|---|---|---|---|
| R (Ω/mm) | 6.35 | 6.46 | 7.31 |
| L self, with internal (pH/mm) | 425 | 410 | 369 |
| L mutual to line 1 / line 3 (pH/mm) | 27.6 / 7.5 | 27.6 / 7.5 | 27.6 / 7.5 |
| C self, Maxwell diagonal (fF/mm) | 124.5 | 122.7 | 121.9 |
| C mutual to line 1 / line 3 (fF/mm) | 11.5 / 0.97 | 11.4 / 0.95 | 11.3 / 0.95 |
| G to the plane (µS/mm) | 0 | 3.1 | 18.2 |

The DC column is the model's low-frequency limit. Of the 6.35 Ω/mm, 5.55 Ω/mm is the strip and 0.80 Ω/mm the plane share. The coupling coefficients are 0.093 (capacitive) and 0.095 (inductive) between neighbours. The lossless impedance of the victim is 48.7 Ω.

## Model

Each line is a lossless line (the ngspice T element) between two lumped halves. The lossless line carries most of the delay, and the lumped halves carry the loss, the coupling and the dispersion, so the model has no short LC sections of its own.

| Part | Per line | Value for the victim |
|---|---|---|
| lossless line | self inductance less twice the neighbour mutual, ground capacitance at ε∞ | Z0 49.1 Ω, 19.2 ps |
| series half, at each end | DC resistor, coupled inductor (the rest of the external inductance plus the high-frequency internal part), the four R-L branches, over 2 mm | K 0.39 to a neighbour |
| shunt half, at each end | mutual capacitances at ε∞, and the four Debye branches of every capacitance, over 2 mm | |

The lumped inductance keeps twice the neighbour mutual, so the coupling factor between the lumped inductors stays well below 1. The T elements use rel=10, which keeps their breakpoints to the large changes of slope. The model has 171 elements. Against the 10-section ladder that it replaces, the victim S21 agrees within 0.03 dB and NEXT and FEXT within 2.3 dB up to 5 GHz, from the ABCD matrices of both. LTRA is not used because it stalls, and TXL and CPL have no valid ac analysis.

## Results

All figures come from ngspice runs of the committed subcircuit. The loss, coupling and crosstalk rows are printed by `python3 -m sim.plot_channel`, which also writes `doc/plots/channel_loss.png` (victim S21, NEXT and FEXT to 5 GHz). The S-parameters are taken from an ac sweep (10 MHz steps) with every port behind 50 Ω.

| Figure | Value |
|---|---|
| victim insertion loss at 800 MHz | 2.00 dB |
| victim insertion loss at 5 GHz | 2.32 dB |
| victim return loss at 800 MHz | 13.8 dB |
| NEXT from line 1 at 800 MHz | -40.6 dB |
| FEXT from line 1 at 800 MHz | -54.2 dB |
| victim phase delay at 800 MHz, 50 Ω ports | 28.3 ps |
| victim LC delay (lossless, from L and C) | 23.9 ps |
| victim DC resistance | 25.4 Ω |
| peak far-end crosstalk, aggressors rising | +0.086 V |
| peak far-end crosstalk, aggressors falling | -0.086 V |
| peak near-end crosstalk | +0.041 V |

The loss is nearly flat. Below 1 GHz it is set by the 25.4 Ω of series resistance against the 50 Ω ports, and skin and dielectric loss add 0.3 dB by 5 GHz.

The crosstalk bench holds the victim low through 48 Ω and switches both aggressors together through 48 Ω with a 1.71 V swing and 80 ps edges (0 to 100%). Each of the six ports carries 200 fF to ground in place of the pad, and the far ends are open. The far-end peak must stay within 0.12 V, the budget for both aggressors at the slow corner, and it is 0.086 V. The first cross-section, with 3 µm spacing, gave 0.191 V, so the spacing was widened to 6 µm.

## Verification

`tests/test_channel.py` runs in about 10 s and covers the following:

- The loss of the committed subcircuit at 800 MHz, from an ngspice ac sweep turned into a scikit-rf network, is 2.0 dB within 0.1 dB.
- The transient response to a 1 V, 625 ps pulse (80 ps edges) from 50 Ω into 50 Ω matches the inverse FFT of the same sweep's S21 within 1% of the peak. The sweep runs to 80 GHz so that the corners of the source pulse are not cut off, S21 is extrapolated to DC, and a window is flat to 40 GHz and falls as a raised cosine above. The deviation is 0.16% of the 0.40 V peak.
- The far-end crosstalk of the bench above is within 0.12 V in both directions.
- The committed subcircuit equals a fresh run of the generator.
- The helpers are checked against closed forms (a matched delay, a first-order low-pass, a shunt capacitor between 50 Ω ports in ngspice, a parallel-plate capacitor in one and two dielectric layers, the skin-effect limits), and missing, truncated or garbled ngspice output must raise.

## Limitations

- The resistance of the shared plane is placed in series with each line, so the resistive coupling between lines through the common return is not modelled.
- The plane share of the resistance is held down to DC, although the return current spreads across the plane at low frequency. This overstates the DC resistance by about 3 Ω.
- Current is taken as uniform over the strip perimeter, without edge crowding.
- The model does not change with the corner. The resistivity is a room-temperature value.
