# phase_dist

## Design

Each strobe phase (ck0 and ck180 from the strobe receivers, ph90 and ph270 from DLL stage 1) clocks the sampler banks of all nine data pins of the byte (eight DQ and DBI). One phase_dist drives one phase net. Its input stage has the devices of a sampler_bank phase input, so a strobe receiver or DLL stage drives one bank's worth of load whatever the byte's width. The second inverter drives a met3 trunk with nine taps, one for each bank.

The trunk runs from the driver at the middle of the byte 150 um each way, with four banks a side at 37.5 um pitch and the ninth at the driver. It is 0.8 um wide met3. Each 37.5 um segment is the kit's met3 resistor (sky130_fd_pr__res_generic_m3, w = 0.8 um, l = 37.5 um) with 7.5 fF split between its ends, 60 fF in all, estimated at 0.2 fF/um with neighbours on both sides. The nine phase inputs add 63 fF.

The delay of the distribution is carried on the data by sampler_bank_drep, a copy of the driver inside sampler_bank on each of d_p and d_n (see sampler_bank.md). The clock and the data therefore pass equal stages, and the sampling instant stays on the strobe crossing at the distribution's input.

The kit's resistor model follows the resistor corner and the temperature, which the fixed 2.2 ohm of the first netlist did not. The cw capacitors are still estimates. Both will be replaced by the extraction when the byte is drawn.

## Ports

| Port | Direction | Description |
|---|---|---|
| in | input | the phase from its strobe receiver or from DLL stage 1 |
| tap0 | output | driver output, nearest bank |
| tap1, tap3, tap5, tap7 | output | banks on one side, 37.5, 75, 112.5 and 150 um from the driver |
| tap2, tap4, tap6, tap8 | output | banks on the other side, same distances |
| vdd, vss | supply | vdd_dqs and ground |

## Devices

| Instance | Device | Size (um) | Reason |
|---|---|---|---|
| xna, xpa | nfet_01v8, pfet_01v8 | 1.2, 2.8 | same input as a bank phase input |
| xnb, xpb | nfet_01v8, pfet_01v8 | 7, 16, nf = 2 | about fanout 4 into 123 fF |
| rw1 .. rw8 | res_generic_m3 | w = 0.8, l = 37.5 | a segment of the met3 trunk |
| cw0 .. cw8 | wire estimate | | 300 um of met3 trunk |

## Results

The figures come from benches/dist_residual.sp on the schematic. The phase and the data are 800 MHz with 75 ps edges through 150 ohm. Eight bank phase inputs hang on taps 0 to 7 and a full sampler_bank sits on tap 8. Delays are taken at vdd/2 from the distribution's input to the tap, and from d_p to the output of the bank's data replica.

| Delay (ps, schematic, build/dev runs of benches/dist_residual.sp, 2.2 ohm segments) | ss | tt | ff |
|---|---|---|---|
| nearest tap, rising / falling | 185.4 / 190.6 | 147.3 / 158.6 | 118.8 / 133.8 |
| farthest tap, rising / falling | 185.7 / 190.9 | 147.6 / 158.9 | 119.1 / 134.1 |
| data replica, rising / falling | 185.7 / 189.7 | 147.6 / 158.0 | 119.2 / 133.6 |
| dist_residual_ps | 1.24 | 0.86 | 0.54 |

The farthest bank is 0.3 ps behind the nearest, because the trunk's resistance is small against the driver's. Most of the residual is the falling edge, where the replica's lumped load is 0.5 to 1.2 ps faster than the farthest tap. The replica figures are those of the bank with its present data buffer and drep gate (build/dev_inst2 runs). With the previous ones the residual was 1.43, 1.25 and 1.12 ps. Each corner of the bench takes about 7 s.

These figures are those of the bank's schematic design with its estimated wire loads. The drawn bank, which every dq_slice bench now simulates from its extraction, puts its replica 53.3 / 57.6 ps behind the farthest tap at tt, 73.4 / 71.8 ps at ss and 39.1 / 46.9 ps at ff (rising / falling), from the drawn coupling of its output to nodes that swing against it. The bank's data buffer was sized on the extraction, so its sampling instant stays centred (sampler_bank note, The data replica on the extraction). The distribution itself is unchanged.

The tap edges are 60, 73 and 90 ps from 20% to 80% at ff, tt and ss. A four-stage driver (1.2/2.8, 3/7, 8/18 and 2 x 10/23 um) gave 24 to 35 ps edges. It moved the bank's sampling instant by +3.1 ps at ss and +5.5 ps at ff, and the difference between the two corners stayed near 29 ps (see sampler_bank.md), so the two-stage driver was kept.

### Kit resistors in the trunk

The eight segments were plain 2.2 ohm resistors before they became the kit's met3 model. An operating-point run of one segment on the same headers gives 2.23 ohm at tt, 3.53 ohm at ss (high resistors at 105 °C) and 1.34 ohm at ff (low resistors at -40 °C), and 2.15 and 2.20 ohm at the ss_cold and ff_hot crossings. The bench was run before and after the change at the three corners and the four crossings of doc/crossed_corners.md.

| dist_residual_ps (schematic) | tt | ss | ff | ss_cold | ff_hot | ff_rc_high | ss_rc_low |
|---|---|---|---|---|---|---|---|
| 2.2 ohm segments | 0.864 | 1.237 | 0.544 | 1.204 | 0.548 | 0.545 | 1.237 |
| kit met3 segments | 0.866 | 1.321 | 0.486 | 1.200 | 0.547 | 0.542 | 1.237 |

At ss the nearest tap moved 0.09 ps earlier and the farthest 0.08 ps later, and the residual grew by 0.08 ps. At ff the nearest tap moved 0.06 ps later and the farthest 0.06 ps earlier, and the residual shrank by 0.06 ps. The farthest tap is now 0.47 ps behind the nearest at ss and 0.19 ps at ff. The replica's delays and every delay at tt and at the crossings moved by less than 0.01 ps. These runs are plain ngspice runs of benches/dist_residual.sp, each with the model header that sim/crossed.py writes for a corner and the cell netlists of signoff/dq_slice.toml. The bench then takes about 7 s a corner on its own, where `signoff sim signoff/dq_slice.toml model --corner C` runs it only inside the whole model bench. With the 2.2 ohm segments these headers gave the delays of the Results table at tt, ss and ff to 0.01 ps.

model/placement.py reads the bench as distribution_residual(header, netlist, run_dir, vdd) and returns dist_residual_ps, the largest distance of the nearest or farthest tap's delay from the replica's for the same edge.

## Not covered

The trunk is an estimate and has not been extracted. The mismatch of the distribution driver against its copies in the banks has not been run.
