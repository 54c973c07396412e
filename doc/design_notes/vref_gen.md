# vref_gen

## Design

VREF is the common mode of the received strobe pair. Two matched legs of kit poly resistors run from the core side of the DQS_t and DQS_c pads (t_core and c_core in the lane, after the pad block) into a MIM filter. While the strobe toggles, the legs average two complementary waveforms, and while it is parked (DQS_t low, DQS_c high) they halve the parked levels. In both cases VREF sits at the midpoint of the levels that the transmitting die drives onto the pads, so it follows that die's supply and not the receiving die's.

Each leg is four segments of sky130_fd_pr__res_high_po_1p41 with l = 21.5 um, about 5.2 kΩ a segment and 20.9 kΩ a leg at tt. These are the segments of the former VDD/2 divider, and the eight are interleaved in layout (ABBA) in the same way, so the two legs match as its two strings did. Note that the legs must stay identical. The kit moves the head resistance by ±12.5% over the corners and the body by +13.8% and −14.8%, so legs with different segment counts would give a ratio error that changes with the corner.

A keeper of two sky130_fd_pr__res_xhigh_po_0p35 strings (two segments of l = 36 um each, about 540 kΩ a side at tt) runs from vdd and to vss. It holds VREF near the receiving die's VDD/2 while no die drives the strobe, as at power-up and in a bus turnaround. While the strobe is driven it pulls VREF 1/27 of the way toward the receiving die's VDD/2, which is 3.3 mV when the two dies sit at opposite ends of their ±5% range.

The filter is two kit MIM capacitors (sky130_fd_pr__cap_mim_m3_1, 40 um × 40 um, 3.2 pF each at tt), both from vref to vss. The former divider split them between vdd and vss. Here no capacitance goes to vdd, because the receiving die's supply noise would reach VREF through it while the pad levels do not carry that noise. The source resistance of VREF is the two legs in parallel with the keeper, 10.1 kΩ at tt, which gives a time constant near 65 ns. VREF therefore follows the transmitting die's supply only below about 2.5 MHz, and supply bounce on the pad levels is seen by the receivers against the filtered level.

## Ports

| Port | Direction | Description |
|---|---|---|
| dqs_t | input | core side of the DQS_t pad |
| dqs_c | input | core side of the DQS_c pad |
| vref | output | to the inn input of the three rx_sbd (DQ, DQS_t, DQS_c) |
| vdd | supply | receiving die's supply (vdd_dq in the lane), feeds the keeper only |
| vss | supply | ground, the filter's return and the substrate of the resistors |

## Devices

| Instance | Device | Size (um) | Reason |
|---|---|---|---|
| xrt1 to xrt4 | res_high_po_1p41 | l = 21.5 | DQS_t leg, 20.9 kΩ at tt |
| xrc1 to xrc4 | res_high_po_1p41 | l = 21.5 | DQS_c leg, identical to the DQS_t leg |
| xrkup1, xrkup2 | res_xhigh_po_0p35 | l = 36 | keeper from vdd |
| xrkdn1, xrkdn2 | res_xhigh_po_0p35 | l = 36 | keeper to vss |
| xcd1, xcd2 | cap_mim_m3_1 | 40 × 40 | filter, both to vss |

The wire loads are estimates: cwvref (20 fF) for about 200 um of route to the three receivers, and cwdqs_t and cwdqs_c (10 fF each) for about 100 um from each strobe pad.

## Load on the strobe

With the strobe parked, 43 µA flows through both legs from the high leg to the low one at tt. In the DC operating point of benches/crossed_supply.sp at tt it lowers the high level at the far pad by 3.0 mV and raises the low level by 2.9 mV, against 2 µV with the legs fed from the rails (schematic).

The legs, their parasitic capacitance and the route estimates load each strobe pad's core node. In the crossed bench with both dies at the corner's supply, the rising outputs of the two strobe receivers come later than in the same run with vref_gen fed from the receiving die's rails (signoff sim, benches crossed and crossed_rails, schematic):

| Corner | Strobe receiver outputs later by (ps) |
|---|---|
| tt | 0.65 to 0.86 |
| ss | 0.93 to 1.18 |
| ff | 0.03 to 0.60 |

The DQ pad carries no such load, so DQ arrives that much earlier against the strobe. A dummy load of the same size on the DQ pad's core node would remove the difference. It is not in the lane.

## Levels and ripple

In the crossed bench (below, run through sim/supplies.py, schematic) VREF starts from the parked strobe. With the transmitting die at 1.89 V and the receiving die at 1.71 V, the transmitted midpoint is 945 mV, and with the supplies the other way round it is 855 mV. The keeper and the strobe current pull VREF toward the receiving die's midpoint by the amounts below. Against the receiving die's own VDD/2, VREF therefore sits about 87 mV off in either crossing. The crossed bench at tt prints vref_txhigh_mv = +87.3 mV and vref_txlow_mv = −86.5 mV, the mean of VREF at the DQ receiver's out−outb crossings less half the receiving die's supply (`signoff sim signoff/dq_slice.toml crossed --corner tt`, schematic). ss and ff were not run with that figure. The ripple is the peak-to-peak of VREF from 2.5 to 7 ns, while the strobe toggles, with both dies at the corner's supply. For comparison, the same run with vref_gen fed from the receiving die's rails gave 0.55, 0.45 and 0.64 mV.

| Figure | tt | ss | ff |
|---|---|---|---|
| VREF less the transmitted midpoint, transmitter high (mV) | -3.5 | -3.5 | -3.5 |
| VREF less the transmitted midpoint, transmitter low (mV) | +3.4 | +3.6 | +3.2 |
| ripple while the strobe toggles, peak to peak (mV) | 0.87 | 0.67 | 2.07 |

The ripple is larger than with the former divider because the strobe's common mode carries a short pulse at every edge where DQS_t and DQS_c do not cross exactly at their midpoint.

## Start-up

benches/vref_settle.sp ramps both dies' supplies from 0 to the corner's vdd in 100 ns. The transmitting die parks the strobe as soon as its supply is up, through tx_predrv, tx_drv, pad and the channel, and the three rx_sbd load VREF. The settling time is counted from the end of the ramp until VREF is within 1 mV of its value at 1.5 µs.

| Figure | tt | ss | ff |
|---|---|---|---|
| settling to 1 mV (ns) | 408 | 546 | 297 |
| VREF at 1.5 µs less VDD/2 (mV) | -0.03 | 0.03 | -0.13 |

Training must therefore start no earlier than 0.55 µs after the strobe is first parked.

These figures predate the present rx_sbd. With it, the same bench (`signoff sim signoff/dq_slice.toml vref_settle --corner tt`, schematic) gives vref_error_mv = -6.8 and vref_settle_ns = 1394, with VREF at 0.893 V at 1.5 µs. With the earlier rx_sbd sizing it gave -16.5 mV and 1397 ns, and VREF was 0.884 V at 0.5 µs and 0.883 V at 1.0 and 1.5 µs, so it had settled to within about 1 mV long before the end and the settling figure was set by that last millivolt. The strobe pads sit at 2.6 mV and 1.797 V, whose mean is 0.900 V. Without the three rx_sbd VREF still ends at 0.888 V, and vref_gen alone between ideal 0 V and 1.8 V sources gives 0.900 V in both an operating point and a transient. The cause of the offset has not been found, and the crossed-corner criterion on VREF (doc/crossed_corners.md) is missed at every crossing.

## Mismatch

Sixty seeds (1 to 60) were run at each corner with the kit's mismatch switch on, on vref_gen alone with DQS_t held at 0 V and DQS_c at vdd through 50 Ω each (DC operating point, testbench not kept). The error is VREF less VDD/2, relative to VDD/2.

| Figure | tt | ss | ff |
|---|---|---|---|
| sigma (%) | 0.166 | 0.163 | 0.168 |
| largest of 60 (%) | 0.372 | 0.369 | 0.376 |

Three sigma (0.5%, about 4.5 mV) is the part of the receive offset that comes from VREF. The former divider, with the same segments and no keeper, gave 0.163, 0.161 and 0.166% over the same seeds, so the keeper adds nothing visible.

## Crossed supplies

benches/crossed_supply.sp runs the transmitting die's tx_predrv, tx_drv and pad for DQ, DQS_t and DQS_c on one supply, through channel/interposer_4mm.spice, into the receiving die's pads (drivers disabled), rx_sbd for each and vref_gen on another supply. Each receiver output is loaded with a phase buffer's first inverter and a dll_stage input pair. DQ carries 0 0 0 1 0 0 1 1 0, edge-aligned with the strobe, which toggles after one parked cycle. The run starts from the DC operating point with the strobe parked, so VREF starts at its parked value, as for the first burst after idle.

sim/supplies.py runs it three times in one ngspice call: both dies at the corner's supply, the transmitter at 1.89 V with the receiver at 1.71 V (txhigh), and the reverse (txlow). For each crossing of the DQ receiver's out and outb, where the samplers decide, it takes the nearest rising crossing of the two strobe receivers' out at half the receiver's supply, which is what each phase buffer sees, and reports how far that distance moves against the run at the corner's supply. Positive is late. crossed_ps is the latest move of any edge, and crossed_early_ps the earliest.

The table below was scored at the DQ receiver's out alone, with an earlier rx_sbd. The bench was run with VREF from the strobe pair (bench crossed) and with vref_gen fed from the receiving die's rails (bench crossed_rails), which is the former divider. Both are signoff sim runs of the schematic, for example `signoff sim signoff/dq_slice.toml crossed --corner ss`.

| Figure (ps) | strobe tt | strobe ss | strobe ff | rails tt | rails ss | rails ff |
|---|---|---|---|---|---|---|
| rising DQ, txhigh | 0.35 | 0.61 | -0.47 | 0.69 | 0.96 | -0.08 |
| falling DQ, txhigh | -50.7 | -76.4 | -25.5 | 24.9 | 14.8 | 34.7 |
| rising DQ, txlow | -0.50 | -0.09 | -0.86 | -0.49 | -0.34 | -0.56 |
| falling DQ, txlow | 21.2 | 12.0 | 28.7 | -29.6 | -60.3 | -8.2 |
| crossed_ps | 21.2 | 12.0 | 28.7 | 24.9 | 14.8 | 34.7 |
| crossed_early_ps | -51.0 | -77.0 | -25.7 | -29.6 | -60.8 | -8.2 |

Rising DQ edges move by less than 1 ps in every case, because the strobe receivers also switch on rising crossings against the same VREF. Every move is in the falling edges, and it is the change of rx_sbd's falling-input delay less its rising-input delay.

## Design failures

The strobe-derived VREF did not remove the crossed-supply shift. With the former divider the latest falling edge moved 24.9, 14.8 and 34.7 ps late at tt, ss and ff. With VREF from the strobe pair it moves 21.2, 12.0 and 28.7 ps late, now in the txlow case, and the early side grew from -29.6, -60.8 and -8.2 ps to -51.0, -77.0 and -25.7 ps.

The cause is rx_sbd. VREF now sits near the midpoint of the transmitted levels, but that is about 87 mV away from the receiving die's VDD/2, and the receiver's rise-fall balance depends strongly on where VREF sits against its own supply. A testbench of rx_sbd alone at tt (input through 50 Ω with 200 fF, 100 ps edges, 20 fF on each output, not kept) gave these delays:

| Receiver supply (V) | Input swing (V) | VREF (V) | Rising input (ps) | Falling input (ps) | Falling less rising (ps) |
|---|---|---|---|---|---|
| 1.80 | 0 to 1.80 | 0.900 | 271.2 | 269.8 | -1.4 |
| 1.71 | -0.09 to 1.80 | 0.855 | 292.9 | 309.9 | 17.0 |
| 1.71 | 0.09 to 1.80 | 0.945 | 354.2 | 294.2 | -60.0 |
| 1.71 | 0 to 1.89 | 0.945 | 350.1 | 293.6 | -56.5 |
| 1.89 | 0 to 1.71 | 0.855 | 236.0 | 256.7 | 20.7 |

The third and fourth rows share VREF and their swings differ by 0.18 V, yet they differ by only 3.5 ps, so the swing barely matters. The second and third rows differ in VREF by 90 mV, and the 77 ps between them is the receiver's response to its input common mode, about 0.85 ps per mV. The receiver's supply alone moves the balance by 18 ps between 1.80 and 1.71 V (first and second rows).

The same testbench at each corner's own supply, with VREF and the input swing moved together by ±45 mV from VDD/2, gave the falling-less-rising delay below. The slope is about 0.54, 1.02 and 0.31 ps per mV at tt, ss and ff.

| VREF less VDD/2 (mV) | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|
| -45 | 22.6 | 63.6 | -0.7 |
| 0 | -1.4 | 15.2 | -13.7 |
| +45 | -26.0 | -27.6 | -28.4 |

No change to vref_gen removes this. A VREF part way between the two midpoints would trade the two cases against each other at one corner only, because the receiver's slope differs between corners. The fix belongs to rx_sbd, whose falling-less-rising delay must stay flat for VREF within ±90 mV of its own VDD/2 and for its supply at ±5%. The sweep above covers only half of that range. With a slope below 0.1 ps per mV the common-mode part of the crossed-supply term would stay under 9 ps at the 87 mV measured at tt. Until then the crossed-supply term in the timing budget is crossed_ps on the late side and crossed_early_ps on the early side.
