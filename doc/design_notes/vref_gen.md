# vref_gen

## Design

VREF is taken from a divider of two matched strings of kit poly resistors between vdd and vss. Each string is four segments of sky130_fd_pr__res_high_po_1p41 with l = 21.5 um, about 5.2 kΩ a segment at tt. Every segment has the same width, length and head orientation, so the head resistance is in the same proportion in both strings and the ratio is exactly one half at every corner without mismatch. In layout the eight segments are interleaved (upper and lower in an ABBA pattern) so that gradients cancel as well.

The 1.41 um width was chosen for matching. The kit gives the body a mismatch of 2.06% divided by the square root of the area in um², and the head 6.3% divided by the square root of the width. A narrower 0p35 string of the same resistance would have four times the spread. xhigh_po was not used because its body mismatch coefficient is more than twice that of high_po, while a string of the same resistance has about a sixth of the area.

The decoupling is two kit MIM capacitors (sky130_fd_pr__cap_mim_m3_1, 40 um × 40 um, 3.2 pF each at tt), one from vref to vdd and one from vref to vss. The equal split gives the capacitive divider the same ratio as the resistive one, so VREF stays at VDD/2 at every frequency and not only below the RC corner. In the lane the far-end pad swings between the rails of vdd_dq, which is also the supply of vref_gen, so VREF follows the midpoint of the pad levels when the supply moves. For the kickback of the receivers both halves act in parallel, because vdd and vss are both AC ground.

The static current is 43 µA at tt, which is about 48 fJ per bit at 1.6 Gb/s.

## Ports

| Port | Direction | Description |
|---|---|---|
| vref | output | VDD/2 to the inn input of the three rx_sbd (DQ, DQS_t, DQS_c) |
| vdd | supply | vdd_dq |
| vss | supply | ground, and the substrate of the resistors |

## Devices

| Instance | Device | Size (um) | Reason |
|---|---|---|---|
| xrtop1 to xrtop4 | res_high_po_1p41 | l = 21.5 | upper string, 20.9 kΩ at tt |
| xrbot1 to xrbot4 | res_high_po_1p41 | l = 21.5 | lower string, identical to the upper |
| xcdvdd | cap_mim_m3_1 | 40 × 40 | vref to vdd, half the decoupling |
| xcdvss | cap_mim_m3_1 | 40 × 40 | vref to vss, the other half |

The wire load cwvref (20 fF) is an estimate for about 200 um of route from the block to the three receivers.

The MIM area is 3200 um². The resistor bodies cover 243 um², and the drawn footprint of the strings is not known because the block has no layout yet.

## Load

Each rx_sbd loads vref with 10.6 to 12.5 fF, depending on its input level, so the three receivers add about 35 fF against 6.5 pF. DC current into the receiver gates is negligible.

## Testbench

The figures come from schematic runs in ngspice with the corner headers (tt, ss, ff) and with mismatch headers at fixed seeds. The benches live in the block's run folder and are not yet among the project's kept benches in benches/.

The DC and AC bench feeds vref_gen from its own {vdd} source so that its current is read alone, and attaches the three rx_sbd at inn. The output resistance is the magnitude of vref for a 1 A AC current into vref. The settling time constant is 1/(2π f), where f is the frequency at which that impedance has fallen by 3 dB. Supply tracking is the magnitude of vref for a 1 V AC signal on the supply of vref_gen.

The ripple bench drives the inp of each of the three rx_sbd with an 800 MHz square wave through 50 Ω, with 200 fF at inp for the pad and 60 ps linear edges. The phases (275, 1165 and 129 ps) are drawn by a seeded generator (seed 1). A second run puts all three in phase, which is the largest case because each receiver moves vref by a step of one polarity when its input rises and of the other when it falls. Each output carries 10 fF. The run is 200 ns long from the DC operating point, and the ripple is the peak-to-peak of vref from 150 to 200 ns.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| VREF error without mismatch (%) | below 1e-11 | below 1e-11 | below 1e-11 |
| static current (µA) | 43.0 | 34.6 | 54.0 |
| output resistance at 1 kHz (kΩ) | 10.46 | 12.34 | 8.75 |
| impedance at 800 MHz (Ω) | 30.6 | 27.3 | 34.5 |
| capacitance on vref (pF) | 6.51 | 7.29 | 5.77 |
| settling time constant (ns) | 68 | 90 | 51 |
| ripple, random phases (mV pk-pk) | 1.19 | 1.00 | 1.44 |
| ripple, three in phase (mV pk-pk) | 1.28 | 1.08 | 1.56 |
| step of mean vref when toggling starts (mV) | +0.51 | +0.42 | +0.62 |
| mean vref error at 195 to 200 ns (µV) | +18 | +38 | +11 |
| supply tracking, 1 kHz | 0.5000 | 0.5000 | 0.5000 |
| supply tracking, 1 GHz | 0.4947 | 0.4952 | 0.4942 |

A single toggling receiver moves vref by 0.43 mV peak to peak at tt, and the in-phase figure is three times that. When the inputs start toggling from the DC state (all pads low), the mean gate charge at inn changes and the mean of vref steps up by about 0.5 mV, then returns with the settling time constant. The step is taken as the mean from 2.5 to 7.5 ns. In the lane DQS_t and DQS_c are complementary, so their steps cancel in part. Supply tracking falls by about 1% at high frequency because the receiver inputs, the wire and the resistor parasitic capacitance all hang on vss.

## Mismatch

The ratio is exact at a corner without mismatch, so all of the error comes from mismatch between the segments. Sixty seeds (1 to 60) were run at each corner with the kit's mismatch switch on. At tt the runs were repeated with only the body mismatch and with only the head mismatch. The error is given relative to VDD/2.

| Source | sigma, model (%) | sigma, 60 seeds tt (%) | largest of 60, tt (%) |
|---|---|---|---|
| resistor body | 0.127 | 0.122 | 0.31 |
| resistor heads | 0.079 | 0.081 | 0.18 |
| both | 0.150 | 0.163 | 0.39 |

With both sources on, the sigma is 0.161% at ss and 0.166% at ff, and the largest error of the 60 seeds is 0.38% and 0.39%. Three sigma (about 0.5%) is inside the 1% limit at every corner. The two project mismatch samples give +0.293% (tt_mc1) and +0.062% (tt_mc2). The model column follows from a segment of 5.0 kΩ of body and 0.22 kΩ of head at tt. Each string then has a spread of half that of one segment, and VREF has 1/√2 of the string spread.

Note that the strings must stay identical. The kit moves the head resistance by ±12.5% over the corners and the body by +13.8% and −14.8%, so two strings with different segment counts would give a ratio error that changes with the corner.

## Start-up

The lane starts from the DC operating point, so start-up is not simulated. From a supply ramp, vref settles with the time constant above, to within 0.1% in about seven time constants (0.63 µs at ss).
