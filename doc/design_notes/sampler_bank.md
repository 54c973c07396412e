# sampler_bank

The bank holds four StrongARM samplers, one for each strobe phase. Each is followed by a NAND SR latch, so its output qX is a static CMOS level. Each phase input passes through a two-inverter phase buffer whose output clocks sampler X and leaves the block as ckX_o, with the same polarity as phX. The phases reach the bank through phase_dist, which drives the nine banks of the byte. The data d_p and d_n reach all four samplers through a replica of the phase_dist driver with the trunk's load (sampler_bank_drep) and then a data buffer whose second stage has the phase buffer's sizes, so both delays nearly cancel. A MIM load inside the data buffer delays the data by the samplers' aperture, and each sampler decides close to the crossing of its phase at the distribution's input.

Sampler X decides at the rising edge of ckX_o, and qX is high when d_p is above d_n. The decision holds in the latch until the next rising edge. While ph180 and ph270 are parked high, their samplers stay in the evaluate phase with the last decision regenerated, draw no static current, and their latches hold.

## Ports

| Port | Direction | Description |
|---|---|---|
| d_p, d_n | in | complementary CMOS data from the DQ rx_sbd |
| ph0, ph90, ph180, ph270 | in | strobe phases (ph0 = ck0, ph180 = ck180, ph90 and ph270 from DLL stage 1) |
| q0, q90, q180, q270 | out | sampler decisions, static, to the d input of each rx_deser4 |
| ck0_o, ck90_o, ck180_o, ck270_o | out | buffered phases that clocked each sampler, to the ck input of each rx_deser4 |
| vdd, vss | supply | vdd_dq in the lane |

## Circuit

The phase buffer is an inverter of 1.2/2.8 um followed by one of 3.5/8 um, all at l=0.15, and the 8 um pullup is drawn as two units of 4 um. Its clock net carries the sampler's tail and precharge gates, a 1 um by 1 um dummy gate, the drawn wiring and the rx_deser4 outside the block. An earlier drawing made one of the two pullup units a pfet_01v8_hvt, to slow the clock more when cold. On the present drawing it delays the clock by nearly the same amount hot and cold, so it was removed (Replica redraw under Design failures).

sampler_bank_drep has the phase_dist driver's devices (1.2/2.8 um into 7/16 um, the second stage in two fingers on a shared drain). It is drawn as an inverter pair on common poly, so that its inner node carries 3.2 fF of wiring against the 2 fF that phase_dist's schematic gives its own. Its output carries the data buffer's input, a gate of 4.8/21.7 um and a kit MIM capacitor of 3.5 by 3.5 um (26.8 fF at tt), which with the drawn wiring of the output (36.4 fF, see Layout) stand for the trunk and its nine phase inputs. On the extraction the replica follows the distribution's far tap within 2.4 ps at tt, ss and ff (The data replica on the extraction). d_p and d_n each present one phase input to the DQ receiver.

The data buffer's second stage has the phase buffer's sizes, with both pullup units at the standard threshold. Its first stage is 9/8.3 um at l=0.15. The pfet is weak for its size and the nfet strong, so the stage's output rises late and falls early, and dp_b and dn_b cross high, where the samplers' input pair has a large overdrive and resolves fastest. On the extracted layout of commit 720b0b2 (6 um nfet) the crossing was 1.31 V at ss and 1.58 V at ff, and 1.44 V and 1.67 V with an 8 um nfet (build/dev4 probe runs). The higher crossing shortens the aperture at ss and hardly at ff. The inner node carries a kit MIM capacitor of 7.9 by 7.9 um, sized on the extraction with the replica matched to the distribution, so that it stands for the aperture alone. The samplers decide some 37 ps (ss), 25 ps (tt) and 14 ps (ff) after their clock crosses mid-supply (the aperture, taken at the sampler's pins, schematic), and the MIM load delays the data by about that much. The MIM capacitor, which is high at ss and low at ff, follows most of the aperture's spread over the corners, while gate load did not (see Design failures).

Each sampler has an 8/0.15 um tail, a 4/0.15 um input pair, a cross-coupled pair of 2/0.15 um nfets and 1/0.15 um pfets, and precharge of 1 um on both outputs and 2 um on both internal nodes. The input pair is at minimum length, because its offset is divided by the gain of the data path in front of it (see Offset). The StrongARM outputs drive the bottom nfet of each latch NAND, so the load on each output does not depend on the stored state.

| Instance | Device | Size (um) | Reason |
|---|---|---|---|
| phase buffer xp2 | pfet_01v8 | 8/0.15, two units of 4 | about fanout 4 into the clock net |
| xtail | nfet_01v8 | 8/0.15 | tail current, short aperture |
| xin1, xin2 | nfet_01v8 | 4/0.15 | input pair |
| xnl1, xnl2 | nfet_01v8 | 2/0.15 | cross-coupled nfets |
| xpl1, xpl2 | pfet_01v8 | 1/0.15 | cross-coupled pfets, light output nodes |
| xpc1, xpc2 | pfet_01v8 | 1/0.15 | precharge of the outputs, recovers the fallen output within a half period with its drawn wiring |
| xpc3, xpc4 | pfet_01v8 | 2/0.15 | precharge of the internal nodes, clears the last decision before the next evaluation at ss |
| data buffer xn1, xp1 | nfet_01v8, pfet_01v8 | 9/0.15, 8.3/0.15 | low trip point, high crossing |
| xcp, xcn | cap_mim_m3_1 | 7.9 by 7.9 | data delay equal to the aperture |
| drep xna, xpa | nfet_01v8, pfet_01v8 | 1.2/0.15, 2.8/0.15 | phase_dist's input stage |
| drep xnb, xpb | nfet_01v8, pfet_01v8 | 2 x 3.5/0.15, 2 x 8/0.15 on a shared drain | phase_dist's trunk driver |
| drep xcload | cap_mim_m3_1 | 3.5 by 3.5 | trunk load of the replica, with the drawn wiring |
| drep xldn, xldp | nfet_01v8, pfet_01v8 | 4.8/0.15, 21.7/0.15 | trunk load with the data buffer's input, sized so that the replica follows the far tap |

## Timing

| Figure (ps, schematic, build/dev_inst2 runs of the instant bench's early bracket run) | tt | ss | ff |
|---|---|---|---|
| bank phase port rising to ckX_o rising | 108 | 140 | 84 |
| ckX_o 10 to 90% rise | 72 | 88 | 60 |
| bank phase port rising to qX settled at mid-supply, worst of five edges | 258 | 339 | 196 |

The figures are taken behind the distribution, whose tap edges are 60 to 90 ps from 20% to 80%, with qX loaded by 5 fF and the data well ahead of the strobe. The last row is the bench's clk_to_q_ps. Every corner settles within the 500 ps (0.4 T) of the receive-side contract. The previous sampler took 303, 403 and 228 ps on the same bench, and its ckX_o rise was 65, 80 and 54 ps.

## Sampling instant

benches/sampler_instant.sp drives the four phases as an 800 MHz strobe with its quadrature phases, complementary ramps of 75 ps (60 ps from 10 to 90%) through 150 ohm, into four phase_dist blocks. The bank under test sits on the far tap of every trunk, and the other eight taps carry the phase inputs of the other banks. d_p and d_n come from sources through 150 ohm with the same ramps. The bench places one DQ edge beside each phase crossing, a rising and a falling edge for every sampler, with consecutive edges at least one UI apart (at 2, 2.5, 3.25, 3.75, 4.5, 5, 5.75 and 6.25 periods), and bisects the DQ delay against each phase until the decision flips. Two bracket runs at -100 ps and +100 ps must give the old and the new bit, or every instant is printed as nan. Nine halvings follow, so the resolution is 0.4 ps. The DQ crossing is measured at the bank's data ports and the phase crossing at the distribution's input. The instant of a sampler is the mean of its rising-edge and falling-edge flip points, and a positive value means the sampler samples after its strobe crossing. edge_worst_ps is the largest distance of any single flip point.

| Figure (schematic, signoff run of signoff/sampler_bank.toml) | tt | ss | ff |
|---|---|---|---|
| instant_0 (ps) | -2.4 | +1.7 | -4.5 |
| instant_90 (ps) | -2.0 | +3.5 | -4.1 |
| instant_180 (ps) | -2.2 | +3.7 | -4.1 |
| instant_270 (ps) | -2.0 | +3.5 | -4.1 |
| instant_worst_ps (limit 10) | 2.4 | 3.7 | 4.5 |
| edge_worst_ps (limit 10) | 2.6 | 3.7 | 4.9 |
| rising minus falling, sampler 0 (ps) | -0.4 | -3.1 | -0.8 |
| rising minus falling, samplers 90, 180, 270 (ps) | +0.4 to +0.8 | 0 to +0.4 | 0 |
| bank phase port to qX, worst of five edges (ps) | 258 | 339 | 196 |

Both rows are met at the three corners on the schematic. The run (`signoff sim signoff/sampler_bank.toml instant --corner tt,ss,ff -j 3`) took about 9 minutes with the three corners in parallel. The row sampling_instant of signoff/dq_slice.toml (`signoff sim signoff/dq_slice.toml instant --corner tt,ss,ff -j 3`) gave the same instant_worst_ps of 2.36, 3.70 and 4.51 ps.

Sampler 0's rising test edge follows a low run of more than one period, and sampler 0's previous decision was 0. Every other rising test edge follows a decision of 1. Sampler 0's rising flip point is up to 3.1 ps (ss) earlier than its falling one, while the other samplers split by at most 0.8 ps. With the previous sampler this split was 20.7 ps at ss. At the sampler's pins the data path delays both edges equally within 0.3 ps, so the split lies in the sampler, and it shrank with the aperture.

## Receive skew from the pads

benches/rx_skew.sp runs from the pads. DQ, DQS_t and DQS_c are full-swing sources with 80 ps edges through 50 ohm into three pad blocks with their tx_predrv and tx_drv disabled, then three rx_sbd against vref_gen, DLL stage 1 at the held code, four phase_dist and the bank on the far taps. Every receiver output carries one phase input of its own path, one more phase input and one stage input, so that the three receivers see equal loads. The DQ pattern and the bisection are those of the instant bench. For sampler p and DQ edge e the bench prints skew_{p}_{e}_ps, the DQ pad crossing (at vdd/2) at which the decision flips, less the DQS_t and DQS_c pad crossing of that period plus p/360 of the period. A positive skew means the sampler samples the pad late.

sim/skew.py runs it as receive_skew(header, netlist, run_dir, vdd, samples=16, code=None). It takes the held code from the corner's dll_curve unless the code is given, runs the nominal search at ±100 ps, then each mismatch sample (the corner's header with MC_MM_SWITCH=1 and seeds 1 to 16) at ±30 ps about the nominal flip points, or at ±100 ps if that bracket fails. It returns the nominal skew_{p}_{e}_ps, their sample standard deviations skew_{p}_{e}_sigma_ps, skew_samples and skew_code. rx_sbd is the version of this branch.

`make skew` was run again with the present sampler and data buffer (schematic, 16 samples a corner, each run at the samples' 10 ps largest step). Its nominal runs gave the skews below, and model/skew_mismatch.txt holds the new sigmas, which moved by at most 0.5 ps from the previous bank's.

| Nominal skew (ps, schematic, `make skew`) | ss | tt | ff |
|---|---|---|---|
| skew_0_rise / fall | +22.7 / +10.8 | +13.0 / +19.4 | +6.7 / +19.4 |
| skew_90_rise / fall | +28.1 / +15.8 | +10.9 / +15.8 | -2.3 / +9.5 |
| skew_180_rise / fall | +23.4 / +11.3 | +13.3 / +19.4 | +7.2 / +19.3 |
| skew_270_rise / fall | +28.1 / +15.8 | +11.1 / +15.8 | -2.2 / +9.5 |
| largest sigma of the eight | 9.0 | 6.1 | 5.6 |

From the pads the samplers now sample 10 to 28 ps late, although the instant at the bank's ports is centred within 5 ps. The instant bench drives d_p and d_n with 75 ps ramps, while rx_sbd's outputs are slower, and the data buffer's first stage now trips low, so the pad-referred skew carries the receiver's edges into the data path. This was not traced further. The model takes the nominal skew from its own run at each corner.

The previous drawing's record was made by `make skew` at commit 6f6f53f on its extraction (the rest of the decks on their schematics, 16 samples a corner, the three corners side by side with three samples at a time, 30 minutes). Its nominal runs gave:

| Nominal skew (ps, extracted bank, `make skew` at 6f6f53f) | ss | tt | ff |
|---|---|---|---|
| skew_0_rise / fall | +12.5 / +3.7 | +1.6 / +8.8 | +3.2 / +16.6 |
| skew_90_rise / fall | +17.9 / +8.4 | 0.0 / +6.4 | -5.8 / +6.7 |
| skew_180_rise / fall | +14.0 / +4.2 | +2.3 / +8.7 | +3.6 / +16.5 |
| skew_270_rise / fall | +17.9 / +8.3 | +0.1 / +6.4 | -5.7 / +6.7 |
| largest sigma of the eight | 9.6 | 7.0 | 6.2 |

Against the schematic table above, the extracted bank samples the pads 7 to 12 ps earlier at tt and ss and 3 to 4 ps earlier at ff. The cause was not traced: at the bank's own ports the extraction moved the instant by -5 ps at tt, +4 ps at ss and 0 at ff (Sampling instant on the extracted layout), so the pad-referred skew does not follow the port instant alone. The largest sigma is within 1.9 ps of the schematic's record of commit b738c8e (8.6, 6.9 and 8.1 ps at ss, tt and ff).

`make skew` was run again on the extraction of the redrawn bank (commit 920fc10, the replica drawn as its own inverter pair, the 7.9 um data MIM and the 2 um precharge of x1 and x2; 16 samples a corner, the three corners side by side with three samples at a time, 51 minutes and 187 CPU minutes), and model/skew_mismatch.txt now holds its sigmas. Its nominal runs gave:

| Nominal skew (ps, extracted redrawn bank, `make skew` at 920fc10) | ss | tt | ff |
|---|---|---|---|
| skew_0_rise / fall | +15.7 / +5.3 | +9.0 / +18.6 | +7.5 / +22.1 |
| skew_90_rise / fall | +20.7 / +9.9 | +7.4 / +15.0 | -0.3 / +13.0 |
| skew_180_rise / fall | +16.4 / +5.7 | +9.4 / +18.6 | +7.9 / +21.6 |
| skew_270_rise / fall | +20.7 / +9.9 | +7.9 / +15.0 | -0.2 / +13.0 |
| largest sigma of the eight | 8.7 | 6.8 | 6.6 |

Against the previous drawing the pads are sampled 1.5 to 10 ps later, while at the bank's own ports the instants moved by about +5 ps at tt, -2 to -4 ps at ss and +3 ps at ff (Sampling instant on the extracted layout). The largest sigma fell by 0.9 ps at ss and 0.2 ps at tt and rose by 0.4 ps at ff. The rest of the difference was not traced.

The skew figures below were taken with the previous sampler and data buffer.

| Nominal skew (ps, schematic, build/dev runs) | ss | tt | ff |
|---|---|---|---|
| held code | 8 | 15 | 22 |
| skew_0_rise / fall | +2.4 / -3.5 | -3.5 / -2.4 | -8.9 / +3.0 |
| skew_90_rise / fall | +16.4 / -0.4 | -2.7 / -5.5 | -17.9 / -7.1 |
| skew_180_rise / fall | +13.3 / -3.5 | +0.8 / -2.4 | -6.9 / +3.0 |
| skew_270_rise / fall | +16.4 / -0.4 | -2.7 / -5.5 | -17.9 / -7.1 |
| run time (s) | 546 | 490 | 633 |

Sampler 0's rising edge is the one that follows a low run with a previous decision of 0, as in the instant bench. The 90° and 270° samplers carry DLL stage 1, whose held code leaves it up to half a step (4 to 5 ps) off T/4.

receive_skew was run through once at tt with two mismatch samples, which took 1665 s on one thread. The first sample moved skew_90_fall by 13 ps and did not stay inside a ±12 ps bracket, so the sample bracket was widened to ±30 ps. With a nominal run of 9 to 11 minutes and 4 to 8 minutes a sample on one thread, the 16 samples at three corners are far beyond the model bench's few minutes, and have not been run.

## Loads and capacitance

| Item | Value |
|---|---|
| phase input capacitance, each phX (charge on a full edge over vdd) | 7.0 fF |
| data input capacitance, d_p or d_n (the input of sampler_bank_drep) | 7.0 fF |
| load assumed on each ckX_o (rx_deser4 clock input) | 10 fF, plus the drawn wiring inside the block |
| load assumed on each qX (rx_deser4 d input) | 5 fF, plus the drawn wiring inside the block |

The input capacitances come from the signoff run of the instant bench (cin_phase_ff and cin_data_ff, 6.94 to 7.01 fF over the three corners). A phase_dist input and a dll_pd input have the devices of one phase input.

## Energy

The supply energy for one strobe period (four decisions) is 1.21 pJ at tt with the data held, 1.11 pJ at ss and 1.30 pJ at ff (energy_period_static_fj). Over the two periods from 2.8 ns to 5.3 ns, which hold four DQ edges, it is 3.31 pJ a period at tt, 2.96 pJ at ss and 3.66 pJ at ff (energy_period_active_fj), about 9% more than with the previous sampler and its smaller MIM. These include the two data replicas of the distribution, and not the distribution itself, which the bench feeds from its own source. The figures come from the signoff run of the instant bench.

## Offset

Referred to d_p and d_n, the offset of every sampler is the trip-point mismatch of the two data paths (sampler_bank_drep and the data buffer) plus the StrongARM offset divided by the gain of the data path. A DC sweep of the data path alone (build/dev_inst2, nominal models) puts its trip point at 0.870 V at tt and 0.867 V at ss, with a peak gain of about 4500, where the previous data buffer gave 0.869 V and 4500 at tt. The trip point is set mostly by the drep's first stage, a phase input of minimum size, and the data buffer's own mismatch is divided by the gain of the drep. The StrongARM's input pair at l = 0.15 is estimated at about 8.5 mV (sigma) at its gates, scaled by gate area from the 6 mV that the kit's coefficients give the previous 4/0.3 um pair, and divided by that gain it is far under 0.1 mV at the ports. The four samplers share the data path, so their offsets are nearly equal.

| Offset at the DQ pad against VREF (mV, schematic, signoff runs of signoff/dq_slice.toml sampler) | tt | ss | ff |
|---|---|---|---|
| offset_mv, nominal (row sampler_offset_corners, limit 40) | 3.28 | 4.94 | 4.86 |
| offset_mv, previous sampler, nominal | 3.18 | 4.95 | 4.85 |
| offset_mv, worst of 16 mismatch samples (row sampler_offset_mismatch, limit 40) | 10.92 | not run | not run |
| offset_mv, previous sampler, worst of 16 mismatch samples | 10.89 | not run | not run |

The nominal row was run as `signoff sim signoff/dq_slice.toml sampler --corner tt,ss,ff --samples 0 -j 3` and the mismatch row as `signoff sim signoff/dq_slice.toml sampler --corner tt --samples 16 -j 3` (about 11 minutes), whose worst sample is sample 11. The previous figures are those of the README. The offset is the receiver's, so the new sampler leaves it where it was.

For rail-to-rail data the data path's trip point moves the d_p and d_n switching points by equal and opposite amounts, so the sampling instant is not affected.

## Layout

The bank is drawn by layout/sampler_bank.tcl, which Magic runs in batch (`make layout`) to write build/layout/sampler_bank.gds. Every transistor and capacitor is a cell of the PDK's Magic device generators, except the replica's driver, whose shared-diffusion fingers are drawn as rectangles, and the script places them and draws the wiring as explicit rectangles and vias. The figures in Timing, Sampling instant, Energy and Offset above were taken on the schematic with its estimated wire loads (cw capacitors, 72 fF on the replica and a 5.95 um MIM), before the bank was drawn. They were also taken before the phase buffer's hvt unit and the 9 um first-stage nfet were added and before the replica's redraw, and the schematic has not been run again since. The schematic in spice/sampler_bank.spice is now the LVS reference of the drawing, with no estimated wire loads, and every dq_slice bench (the lane, the model with its receive skew, the sampler offset and the instant bench) simulates the bank's extracted netlist, which signoff extracts from build/layout/sampler_bank.gds with capacitance (parasitics = "c"). The figures of the drawn bank are in the sections below, each with its run.

![layout](../plots/sampler_bank_layout.png)

### Floorplan

Four sampler slices stand in a row along the top of the block, ph0, ph90, ph180 and ph270 from left to right. Each slice holds one phase buffer, the dummy clock load and one sampler with its latch. The two data paths sit under the middle of the row, mirrored about the bank's centre line, with d_p on the left. Each holds the data buffer and the replica's trunk load in its rows, and the replica's driver as a group of its own at the outer end. The four MIM capacitors hang below them, and a vss rail runs under the capacitors. The phase inputs, the buffered phases and the decisions leave each slice at its top edge on metal3, and d_p and d_n are labelled on metal3 over the gate contact of the replica's first stage.

Each slice and the rows of each data path are one nmos row and one pmos row. Every device there is a single finger, and a wide device is split into parallel units of at most 4 um (the tails and the phase buffer's pfet into two units of 4 um, the trunk load's pfet into seven units of 3.1 um and its nfet into two of 2.4 um, the data buffer's first-stage pfet into two units and its nfet into three units of 3 um). Sources and drains reach metal2 tracks through metal1 stubs, in two channels between the rows: the lower one serves the nmos row and the upper one the pmos row. Gates are taken round the side of their device to the same channels, except the input pair's, which go down to the dp_b and dn_b buses under the nmos row. Metal3 links join a net's tracks in the two channels. Substrate and well ties run the full width of every row, between each row and its channel.

The rows of a slice hold the phase buffer, the dummy clock load, the two tail units and the input pair, which sits on the slice's axis. The sampler's core (the cross-coupled pair, the four precharge pfets and the SR latch) is drawn above them as a group of its own, with an nmos row, a pmos row and full-width ties under and over them. Its nodes never reach the slice's channels. Each drain of the core is taken on metal1 into the 3.9 um gap between the core's rows, and each gate is contacted in that gap on a poly jog beside its device. Every core net (on, op, q, qb, x1, x2 and ck) has one metal2 track in the gap that spans only its own contacts, qn_mid and qb_mid are metal1 bridges inside the nmos row, and an nfet and a pfet with the same gate net are stacked on one poly line. x1 and x2 reach the input pair's drains, and ck the phase buffer's output, on metal3 links, which also carry ph, q and ckX_o to the slice's top edge.

The replica's driver is drawn as two inverters on common poly lines, the nmos under the pmos with a 2.5 um gap between them. The second stage's two fingers (3.5 um nmos, 8 um pmos) share their drain stripe, and the two drain stripes are joined by metal1 across the gap and taken on metal2 into the r track of the data path's lower channel. The two poly lines of the second stage are joined by a poly bar in the gap and contacted once, and a metal1 run of about 1.3 um takes rmid from that contact to the first stage's drains. The first stage's gate is contacted on a jog in the gap, where d_p or d_n is labelled. The driver has its own substrate and well ties, joined to the data path's vss and vdd tracks, which pass over it.

In the data path's channels r lies between two tracks of one supply in each channel (vss, r and the shield vss_s in the lower one, vdd_s, r and vdd in the upper one), so no net that swings against r runs beside it. The shields are joined to their supply at the outer end of the rows.

### Supply wiring

Every main supply track of the block (the rail, the data paths' vss and vdd tracks, the slices' vss and vdd tracks and the cores' ties) carries a 2 um metal4 strap over its full length, joined to the metal2 track by via2 and via3 stacks at a 1.2 um pitch wherever metal3 is free (368 stacks). At each end of the block a 2 um metal3 strap for vss and one for vdd join all tracks and straps of their net, and each end carries a vdd and a vss pin. The d_p and d_n data paths are mirror images, their supplies included. The layout's log line gives the strap width and the number of stacks. The extraction is capacitance only, so no bench in this note sees the supply drop on the straps.

### Matching

The slices are placed normal, mirrored, normal, mirrored, so the two slices of each pair are mirror images about the pair's centre and the two pairs are mirror images about the bank's centre. Each sampler is clocked by the phase buffer in its own slice, so every clock path has the same wiring. dp_b and dn_b each run from their data path to the bank's centre line, along a trunk under the samplers to the centre of each pair and into a bus that serves both slices of the pair, so every sampler sees the same length of data wiring. The dp_b tree is drawn in metal2 and metal3, and the dn_b tree in metal4 so that it can cross the dp_b risers. Inside a slice the sampler is mirror-symmetric about its own axis. In the core the cross-coupled pair sits on the axis, with the output precharge, the latch and the precharge of x1 and x2 further out. x1 and x2 share one track height. on and op, and q and qb, cross the axis to the other side's gates, so each of these nets has a track of its own at a different height in the gap, and on carries 0.23 fF more than op (table below).

### Replica load

The replica's trunk load is a kit MIM capacitor of 3.5 by 3.5 um on each data path, with its top plate on dp_r or dn_r and its bottom plate on vss, and it appears in the schematic as xcload. With the drawn wiring of dp_r (36.4 fF, 26.1 fF of it to the rails), the 4.8/21.7 um gate and the data buffer's input it stands for the trunk and its nine phase inputs. The coupling left on dp_r lies along the gate risers of the trunk load and the data buffer beside their own drains (6.4 fF to ldo, 3.3 fF to dp_m), as each phase input on the trunk has between its gate and its output. The replica follows the far tap within 2.4 ps at tt, ss and ff (The data replica on the extraction, below).

The data delay capacitor on dp_m and dn_m stands for the samplers' aperture alone. It is 7.9 by 7.9 um, sized on the extraction of this drawing (Replica redraw under Design failures), where the previous drawing had 4.2 um because the capacitor also made up for the replica's lag.

### Area and extracted capacitance

The block is 88.0 by 66.1 um (sampler_bank.area_um2 = 5817.2), and the extraction holds 606.2 fF of wiring capacitance in all (sampler_bank.wiring_fF, `signoff run signoff/sampler_bank.toml --only drawn` on the drawing of this tree). The previous drawing (commit b753467) was 82.4 by 63.4 um with 571.5 fF. The straps at both ends and the larger delay capacitor account for the growth.

| Net (fF, extracted layout, every capacitor on the net) | This drawing | Previous drawing |
|---|---|---|
| ph0, ph270 | 7.37 | 6.45 |
| ph90, ph180 | 7.57, 7.55 | 6.74 |
| ck0_o, ck90_o, ck180_o, ck270_o | 21.59, 21.50, 21.56, 21.60 | 20.18, 20.16, 20.16, 20.18 |
| d_p, d_n | 0.98, 0.97 | 4.95 |
| rmid of the replica (xrepp_mid, xrepn_mid) | 3.22, 3.21 | 17.30 |
| dp_r, dn_r (replica output, MIM not included) | 36.38, 36.39 | 44.99 |
| dp_m, dn_m (data buffer's inner node, MIM not included) | 23.81, 23.82 | 19.54 |
| dp_b, dn_b | 16.05, 15.85 | 15.22, 15.24 |
| q0 to q270 | 6.60 | 6.24 |
| qb of every sampler | 4.84 | 4.72 |
| on, op of every sampler | 5.23, 5.01 | 5.17, 4.94 |
| x1, x2 of every sampler | 7.34, 7.24 | 6.06, 5.96 |

The figures are summed from build/extracted/sampler_bank.spice, written by `make extract` (`signoff extract signoff/sampler_bank.toml sampler_bank`), coupling capacitors included at their full value. rmid now couples 0.45 fF to dp_r and 0.18 fF to d_p, against 7.2 and 1.9 fF before, and dp_r couples 6.4 fF to ldo, 3.3 fF to dp_m and 0.45 fF to rmid, against 9.2, 4.2 and 7.2 fF. The metal4 straps run over the slices' ph and ckX_o links, which adds about 1 fF to each. The 2 um precharge pfets add their drains to x1 and x2 and their gates to ckX_o. d_p and d_n now reach the replica at its gate contact, so their drawn wiring is short. The inner slices' phase inputs still carry 0.2 fF more than the outer ones'. The estimated loads of the schematic design were 2 fF on each phX, 6 fF on each ckX_o, 12 fF on dp_b and dn_b, 3 fF on each qX and 1.5 fF on on and op.

### Sampling instant on the extracted layout

| Figure (ps, extracted layout, `signoff sim signoff/sampler_bank.toml instant --corner tt,ss,ff -j 3` on the drawing of this tree) | tt | ss | ff |
|---|---|---|---|
| instant_0 | -2.3 | -1.9 | -1.9 |
| instant_90, instant_180, instant_270 | -1.7, -1.5, -1.5 | +3.9, +3.9, +3.9 | -1.7, -1.7, -1.5 |
| instant_worst_ps (dq_slice's sampling_instant, limit 10) | 2.32 | 3.93 | 1.92 |
| edge_worst_ps (bank_instant, limit 10) | 3.49 | 6.62 | 2.71 |
| rising minus falling, sampler 0 | -2.3 | -9.4 | -1.6 |
| rising minus falling, samplers 90, 180, 270 | -1.6 to -1.2 | +1.6 to +2.3 | -1.6 to -1.2 |
| x_memory_mv | 30.5 | 29.5 | 39.2 |
| bank phase port to qX, worst of five edges (clk_to_q_ps) | 352.9 | 460.9 | 270.2 |

Both rows are met at the three corners, every edge is bracketed, and clk_to_q_ps is inside the 500 ps of the receive-side contract. Sampler 0 still splits by -9.4 ps at ss, where its rising flip point follows a low run and a previous decision of 0, and that split sets edge_worst_ps at ss. The bank's supply energy per period with the data held is 1.83 pJ at tt (energy_period_static_fj), and d_p and d_n each present 6.1 fF (cin_data_ff) and each phase input 7.0 fF (cin_phase_ff). `signoff sim signoff/dq_slice.toml instant --corner tt` on this drawing gave the same 2.32 ps for dq_slice's sampling_instant. That row at ss and ff, the offset, the lane and the receive skew were not run on this drawing.

The same bench at other temperatures and at the crossings of sim/crossed.py misses the 10 ps. The tt rows are `signoff sim signoff/sampler_bank.toml instant --corner tt --at temp=-40` and `--at temp=105`, and the crossings are `python3 -m sim.crossed --only sampler_instant`, all on the extraction of this drawing.

| Condition (ps, extracted layout) | instant_worst_ps | edge_worst_ps | This drawing's instants | Previous drawing, instant_worst_ps |
|---|---|---|---|---|
| tt, -40 °C | 14.80 | 16.36 | -14.8 to -14.0 | 20.1 |
| tt, 105 °C | 9.98 | 10.96 | +9.4 to +10.0 | 6.3 |
| ss_cold (ss, 1.71 V, -40 °C, high passives) | 43.11 | 50.34 | -43.1 to -36.1 | 40.8 |
| ff_hot (ff, 1.71 V, 105 °C, low passives) | 18.77 | 19.55 | +18.0 to +18.8 | 16.2 |
| ff_rc_high (ff, 1.89 V, -40 °C, high passives) | 21.26 | 22.24 | -21.3 to -20.7 | 15.4 |
| ss_rc_low (ss, 1.71 V, 105 °C, low passives) | 36.55 | 37.92 | +29.9 to +36.5 | 26.0 |

The instant rises with temperature by about 0.17 ps per kelvin at tt and 0.28 ps per kelvin at ss, because the data buffer's MIM stage slows when cold while the aperture hardly moves, and it follows the capacitor corner because the MIM now carries the whole aperture delay (Replica redraw under Design failures). The previous drawing's figures come from the design review's runs and doc/crossed_corners.md, which still holds them until `make crossed` is run again.

The previous drawing (commit b753467, 4.2 um delay capacitor, hvt pullup unit, replica lagging the far tap) gave the figures below in the CI run of commit 7435e37.

| Figure (ps, extracted layout, previous drawing) | tt | ss | ff |
|---|---|---|---|
| instant_worst_ps | 7.79 | 8.22 | 4.85 |
| edge_worst_ps | 8.77 | 9.20 | 5.24 |
| rising minus falling, sampler 0 | -2.0 | -13.7 | -0.8 |
| clk_to_q_ps | 349.6 | 452.1 | 276.3 |

Its supply energy per period with the data held was 1.73 pJ at tt, and d_p and d_n each presented 11.4 fF.

The bench's deck holds kit devices of its own (the phase inputs of the other eight banks), and phase_dist reaches it as its schematic through the configuration's [spice] include, so signoff notes that the deck has kit devices in no layout. phase_dist is not listed as a cell there, because a listed cell without a layout leaves the row judged on the schematic.

### In the lane and the model

Every dq_slice bench runs on the extraction. The figures below are those of the previous drawing, and the lane and the model have not been run on this one. In the CI run of commit 7435e37 the lane read all 128 bits right at tt, ss and ff, with far-pad eyes of 1.799, 1.707 and 1.890 V and 0.972, 0.979 and 0.967 UI (as on the schematic to 0.001) and 6.77, 6.20 and 7.37 pJ a bit against 6.30, 5.78 and 6.86 pJ on the schematic bank: the drawn wiring takes the bank's supply energy per period with the data held from 1.21 to 1.72 pJ at tt. The sampler offset is 3.26, 4.96 and 4.93 mV, and 10.97 mV at worst over 16 mismatch samples at tt. The model's budget sides are 61.8 / 99.0, 54.5 / 130.9 and 61.6 / 83.3 ps at tt, ss and ff (model note, On the drawn sampler bank), and steps_ok stays at 11, 9 and 11. The first CI run on the extraction stopped the lane at ff on a deserialiser that loaded a cycle early, which was the lane's start and not the bank (lane note, Stale bits at ff on the extracted sampler bank).

### The data replica on the extraction

benches/dist_residual.sp puts the replica beside the distribution's far tap. It was run on the extraction with the corner headers that sim/crossed.py writes (build/dev runs of ngspice, one thread each), and the table gives the replica's lag behind the far tap, rising / falling.

| Lag (ps, extracted layout, dist_residual.sp) | tt | ss | ff |
|---|---|---|---|
| previous drawing (design review R55) | 53.3 / 57.6 | 73.4 / 71.8 | 39.1 / 46.9 |
| this drawing | -0.3 / +0.4 | +2.1 / +2.4 | -1.9 / -0.6 |
| this drawing, far tap itself | 149.6 / 160.7 | 188.1 / 193.3 | 120.6 / 135.5 |

The design review's runs of the previous drawing gave 52.9, 72.9 and 38.4 ps at tt, ss and ff, 67.2 ps at ss and -40 °C and 45.6 ps at ff, 105 °C and 1.71 V, and 5.6 ps at most with rmid set to 2 fF in the netlist. On this drawing the lag is -0.6 / +0.8 ps at tt and -40 °C, -0.1 / +0.2 ps at tt and 105 °C, +1.0 / +3.6 ps at ss_cold, -1.9 / -1.0 ps at ff_hot, +0.7 / +1.8 ps at ff_rc_high and -1.5 / -1.4 ps at ss_rc_low. The replica's MIM moves with the capacitor corner and the distribution's ideal wire capacitors do not, which gives the 2 to 4 ps between ss and ss_rc_low. The previous drawing's lag came from dp_r's coupling to rmid, ldo and dp_m and from the 17.3 fF on rmid, and its data buffer's MIM absorbed the lag. Now the replica stands for the distribution alone and the MIM for the aperture alone. The model's budget does not use dist_residual_ps (design review R30).

`make replica-lag` (doc/replica_lag.md, on the extraction of commit d180570) gives the same lags at every condition to 0.1 ps.

### Supply wiring

The extraction carries capacitance only, so `make bank-supply` takes the drawn vdd and vss nets from the GDS, solves each as a grid with the kit's sheet and via resistances, and runs the instant bench at tt with the largest pin-to-contact resistance of each net in series with the bank's supply. The whole bank's current then flows through the farthest contact's resistance, so the figures bound the drawn wiring's effect.

| Supply wiring (tt, extracted layout, `make bank-supply`) | vdd / vss resistance (ohm) | supply drop vdd / vss at peak current (mV) | edge_worst_ps without / with it |
|---|---|---|---|
| previous drawing, 0.3 um metal2 tracks, pins on the right (run of commit ec64203) | 23.5 / 21.9 | 97.7 / 89.8 at 4.17 mA | 8.8 / 18.5 |
| this drawing, 2 um straps, pins on both sides (run of commit 8112b9e) | 9.3 / 9.6 | 44.2 / 45.7 at 4.74 mA | 3.5 / 11.3 |

With the wiring every instant moves by -8.0 to -8.2 ps, and bank_instant is missed by 1.3 ps at the bound. Of every contact's resistance, 3.5 to 7.4 ohm lie in its single via1 and via2 cut and the stub next to it, so more cuts at each supply contact are the next change. The row stands in signoff/pending (supply:sampler_bank:tt).

## Design failures

The first bench run (benches/sampler_instant.sp at tt, ss and ff) used an unloaded replica. The instants were +42, +63 and +26 ps, because the StrongARM aperture was not cancelled by the replica. MOS gate capacitors on the replica's inner node centred tt but left ss at +15 ps and ff at -8 ps, because inverter delay into gate load varies much less across corners than the aperture does. A kit MIM capacitor in their place brought all three corners within 10 ps.

The SR latch first used 1 um devices, and clock-to-q at tt was 324 ps with 103 ps in the latch alone. The NAND devices were raised to 2 um and the buffer first stage to 1.2/2.8 um, which brought ss to 383 ps.

A replica first stage of minimum length had an estimated trip-point mismatch of 20 mV (sigma) between d_p and d_n, from the kit's coefficients for 1.2/0.15 and 2.8/0.15 um devices, which would have put the worst offset over 40 mV. The stage was rebuilt at 3.2/7.5 um and l=0.3, and the MIM load was resized for the slower stage.

The StrongARM outputs first drove the top nfet of each NAND. The channel of that device is formed only when the stored bit makes its source low, so each output was loaded by the last decision and the samplers showed hysteresis, with a rising-minus-falling split of 6 ps at tt and 12 ps at ss. With the outputs on the bottom nfet the split fell to 4 ps at tt. The ss split at samplers 0 and 270 is still there and is recorded above.

With the byte's distribution in front of the bank (phase_dist on every phase, eight more phase inputs on each trunk) and sampler_bank_drep on the data, the instant bench first kept its old pattern, in which DQ edges were a quarter period apart. Pulses of T/4 through the data replica do not settle at ss, and the rising-minus-falling split of sampler 0 reached -28.5 ps (instant_worst_ps 23.6 at ss, 9.2 at tt). Real data has no edges closer than one UI, so the DQ edges of the bench were moved at least one UI apart.

Samplers 90, 180 and 270 then agree within 0.4 ps of each other, but the instant moves with the corner: +17.6 ps at ss, -5.5 ps at tt and -14.1 ps at ff (schematic). The old bank without the distribution, on the new pattern with a DQ pulse one period ahead of the tests, gives +10.8 ps at ss and -5.8 ps at ff, so the pattern alone already takes ss over the limit, and the distribution adds about 12 ps more between ss and ff. The distribution and its replica agree within 1.4 ps (phase_dist.md), so the extra spread comes from the phase buffer, the data buffer and the samplers' aperture under the distribution's slower, corner-dependent edges. These attempts were made at ss and ff with the same bench. The table gives samplers 90 to 270, at 0.4 ps resolution, or 1.6 ps (seven halvings) where marked.

| Attempt | ss (ps) | ff (ps) |
|---|---|---|
| previous design: data buffer 3.2/7.5 um at l = 0.3 with a 2.65 um MIM | +17.6 | -14.1 |
| data buffer first stage a copy of the phase buffer (trip point at mid-supply), 2.24 um MIM | +37.3 | -0.4 |
| data buffer first stage 8/2.5 um at l = 0.3 (trip point 0.66 V), 2.65 um MIM | edge not bracketed | edge not bracketed |
| copy of the phase buffer with a 0.85 um transmission gate in place of the MIM, as in dll_pd (1.6 ps) | -14.1 to -25.0 | -25.8 |
| four-stage phase_dist and replica, tap edges 24 to 35 ps (1.6 ps) | +20.3 | -8.6 |
| previous design, second stage of the phase and data buffers 7/16 um (1.6 ps) | +30.5 | -8.6 |
| l = 0.3 first stage, 1 um transmission gate between the stages, no MIM (1.6 ps) | -30.5 | -38.3 |
| l = 0.3 first stage, gate of a 3 um nfet and a 1.2 um pfet, no MIM (1.6 ps) | -18.8 | -28.9 |
| the same, with a 2 um MIM on the inner node of each phase buffer (1.6 ps) | +27.3 | -11.7 |

With a symmetric data buffer the dp_b and dn_b crossing sits at mid-supply, where the StrongARM's input pair is weakest at ss, so the aperture at ss grows. The previous asymmetric buffer crosses high and is the best of the attempts. No single MIM size brings both corners inside 10 ps: from the delay of the data path against the MIM area, the best centring is about ±15 ps. The row sampling_instant is therefore not met at ss and ff with the byte's loads. A data replica whose delay grows with the corner as steeply as the aperture (about 23 ps at ff, 38 ps at tt and 68 ps at ss) is needed, or a sampler whose aperture changes less.

The last four rows come from build/dev_inst runs of the bench with the corner's model files, run by ngspice directly. A transmission gate behind the l = 0.3 first stage cuts the difference between ss and ff from 31.7 ps to 7.8 ps (1 um gate) and 10.1 ps (3 um nfet with a 1.2 um pfet, which crosses higher at ss), but puts both corners 20 to 40 ps early. Taking the aperture (68 ps at ss, 23 ps at ff) as the instant of a bare replica, these gates add 98.5 and 86.8 ps at ss and 61.3 and 51.9 ps at ff. Centring needs 58 to 78 ps at ss and 13 to 33 ps at ff.

A delay deck in build/dev_inst of the data path alone (d_p and d_n through sampler_bank_drep and the data buffer into four samplers, from the d_p and d_n crossing to the dp_b and dn_b crossing) shows the floor that a gate puts on ff. Every gate tried adds 30 ps or more at ff from its own resistance and capacitance, however wide it is made.

| Data path delay (ps, schematic, delay deck) | ss | ff |
|---|---|---|
| bare, no MIM and no gate | 336.4 | 224.3 |
| previous design, 2.65 um MIM | 382.2 | 245.3 |
| 1 um gate | 417.3 | 264.4 |
| 1.5 um gate | 400.5 | 256.1 |
| 2 um gate | 395.5 | 254.1 |
| 3 um nfet, 1.2 um pfet | 402.2 | 255.3 |
| 6 um nfet, 0.8 to 1.6 um pfet | 410.9 to 416.9 | 259.7 to 260.1 |

Moving the clock instead does not help. A MIM on the phase buffer's inner node slows the edge at ckX_o, which grows the aperture at ss, so with the 3 um nfet gate it moves the instant by +46 ps at ss and only +17 ps at ff. Doubling the second stages of both buffers moves the previous bank's instant by +12.9 ps at ss and +5.5 ps at ff.

The previous replica stayed the best of these attempts, and both rows stayed unmet until the sampler was redesigned (below). A data delay that is small at ff and grows as steeply as the aperture at ss has not been found. In the last four attempts sampler 0's rising flip point at ss stays 12.5 to 21.9 ps earlier than its falling one, while at ff the split is within 1.6 ps.

The previous bank was also run at the crossed corners with the full bench (0.4 ps), from build/dev_inst with the corner's model files.

| Crossed corner (ps, schematic) | ss, -40 °C, 1.71 V | ff, 105 °C, 1.71 V |
|---|---|---|
| instant_0 | -28.5 | -0.2 |
| instant_90, instant_180, instant_270 | -18.5, -18.2, -18.5 | +1.7, +1.7, +1.7 |
| instant_worst_ps | 28.5 | 1.7 |
| edge_worst_ps | 38.1 | 2.2 |
| rising minus falling, sampler 0 | -19.1 | -3.9 |

Temperature moves the instant more than the process corner does. From -40 °C to 105 °C it moves by +36.1 ps at ss and +15.8 ps at ff. From ff to ss it moves by +15.9 ps at 105 °C and by -4.4 ps at -40 °C (where ff is at 1.89 V). The MIM replica follows the capacitor's process corner but hardly the temperature. To first order, a data delay about 9 ps longer than the previous one at 105 °C and about 16 ps shorter at -40 °C, at both process corners, would put all five corners inside 10 ps. The kit's diffusion resistors change by only about 20% over that range (tc1 near 1.4e-3 per kelvin), so an RC element would need a delay of more than 100 ps to give that swing. The channel resistance of a MOS device, which follows the mobility, is the stronger candidate, but the gates above also carry the process spread and the floor at ff. The crossed corners were not run on the other attempts of this table.

### Sampler redesign

The cause of the miss was the previous sampler's aperture. The instant bench's last bisection run, with the dp_b and dn_b crossing and the ckX_o crossing taken at the sampler's pins, put the data crossing 77.9 ps (ss) and 29.6 ps (ff) behind the clock at the flip point, while the data path (from the d_p and d_n crossing to the dp_b and dn_b crossing) was 59.2 ps (ss) and 43.4 ps (ff) slower than the clock path (from the phase at the distribution's input to ckX_o). Without its MIM the l = 0.3 data buffer was already 23 ps slower than the clock path at ff and 13 ps at ss (the delay deck above against the clock path of the bench), and the MIM adds about 2.2 times as much delay at ss as at ff. No MIM size could centre both corners.

The attempts below were run in build/dev_inst2 with a copy of the instant bench that brackets at ±80 ps and halves seven times (1.25 ps), with the corner's model files and the signoff header, each corner on one thread. The figure is instant_90 (samplers 180 and 270 agree within 0.6 ps). The faster sampler of the first row (8/0.15 um tail, 4/0.15 um input pair, 2/0.15 um nfets and 1/0.15 um pfets in the cross-coupled pair, 0.6 and 0.42 um precharge) is used in every row.

| Attempt (ps, schematic, build/dev_inst2 runs) | tt | ss | ff |
|---|---|---|---|
| faster sampler, previous data buffer, 2.65 um MIM | -16.9 | -6.9 | -21.3 |
| data buffer first stage 3.6/8.4 um at l = 0.15 (three phase inputs) loaded by two dummy second stages, 4 um MIM | +5.6 | +20.6 | -4.4 |
| the same without MIM | not run | +61.2 | not run |
| first stage 3.6/5 um (trip point low), two dummy second stages, 4 um MIM | not run | -31.3 | -26.9 |
| first stage 3.6/5 um without the dummy stages, 4 um MIM | not run | +15.0 | +0.6 |
| the same, 3 um MIM | not run | +41.9 | not run |
| the same, drep gate 7.2/25 um, 4.15 um MIM | -0.6 | +5.0 | -4.4 |
| first stage 6/8.3 um, drep gate 4.8/21.7 um, 5.6 um MIM | +4.4 | +11.9 | -0.6 |
| the same, 5.95 um MIM (the design) | -1.9 | +3.7 | -4.4 |
| the same, two more 1.2/2.8 um inverters in each phase buffer | not run | +75.0 | not run |

The faster sampler alone cut the aperture at the pins to 42.9 ps (ss), 26.8 ps (tt) and 14.3 ps (ff), and the distance between ss and ff from 31.6 to 14.4 ps, and it took the split of sampler 0 at ss from -21.3 to -5.0 ps. Every corner was left early, because the l = 0.3 buffer is still slow at ff.

A data buffer at l = 0.15 matched the clock path without its MIM (8.3 ps faster than the clock at ss), but its symmetric first stage put the dp_b and dn_b crossing at 0.93 V at ss, where the aperture is 56.6 ps, so ss and ff stayed 25 ps apart. A weak pfet in that stage raised the crossing to 1.39 V (ss) and 1.59 V (ff) and cut the aperture at ss to 31.3 ps, and ss and ff then came within 4.4 ps of each other, both 27 to 31 ps early. The two dummy second stages, which made the first stage a scaled copy of the phase buffer's, were then removed, which took 40 ps off the data path at ss and 25 ps at ff. The MIM size and the first stage's skew both move ss about 2.2 times as far as ff, so once the dummy stages were gone only the MIM was trimmed.

The drep gate was then resized with benches/dist_residual.sp (build/dev_inst2 runs), because the new first stage loads the replica less than the old l = 0.3 one. The first stage was widened from 3.6/5 to 6/8.3 um for trip-point matching, and the drep gate was cut by the same widths.

Two more inverters of 1.2/2.8 um in each phase buffer were tried as a clock delay that scales like an inverter (about 1.6 times as much at ss as at ff), which would have let the MIM centre ss and ff more closely. They added 69 ps to the clock path at ss, where some 20 ps was wanted, and were not pursued.

The design was also run at the crossed corners with the same 1.25 ps copy of the bench.

| Crossed corner (ps, schematic, build/dev_inst2 runs) | ss, -40 °C, 1.71 V | ff, 105 °C, 1.71 V |
|---|---|---|
| instant_0 | -31.2 | +11.2 |
| instant_90, instant_180, instant_270 | -27.5, -27.5, -27.5 | +11.9, +11.2, +11.9 |
| instant_worst_ps | 31.2 | 11.9 |
| edge_worst_ps | 34.4 | 11.9 |
| rising minus falling, sampler 0 | -6.3 | -1.3 |

Neither crossed corner is inside 10 ps, and ss at -40 °C is 9 ps further out than with the previous bank (the crossed corners carry no row of their own). At ss, from 105 °C to -40 °C the clock path gets 14.1 ps faster and the aperture 6.2 ps shorter, while the data path gets 10 ps slower, because the weak pfet of the data buffer is slow when cold. A data delay that grows with temperature is still what these corners need. `make crossed` (doc/crossed_corners.md, 0.4 ps) gave instant_worst_ps 31.0 ps at ss and -40 °C, 11.5 ps at ff and 105 °C with 1.71 V, 15.8 ps at ff with high passives and 23.8 ps at ss with low passives, so the capacitor corner against the transistors moves the instant as much as temperature does. The first `make crossed` run with this bank stopped at both ff crossings with ngspice's 'Pclm is not positive' on one bin of the kit's nfet in sampler_bank_drep, because sim/crossed.py started ngspice without ng_nomodcheck. It now writes the start-up file that signoff writes, and the figures above come from that run.

### Extracted layout

The first drawn bank (commit b9fdb6c) routed every gate to a channel of its own below its row, and kept the schematic's capacitors (5.84 um on the replica and 5.95 um on the data buffer). `signoff sim signoff/sampler_bank.toml instant --corner tt` on its extracted netlist gave edge_worst_ps 18.3 and instant_worst_ps 8.8, with sampler 0's rising flip point 25.8 ps earlier than its falling one and clk_to_q_ps 430.8 (258 on the schematic). The other samplers split by 1.6 to 2.0 ps, and all three sampled 8.6 to 8.8 ps late.

Sampler 0's rising test edge is the only one that arrives while the sampler's last decision equals the old bit. A sampler that leans towards its last decision therefore moves that flip point early and moves both flip points of the other samplers late, by the same amount. The data path was ruled out: a probe of the same extracted netlist delays every one of the eight DQ edges by 354.1 to 354.6 ps from the d_p and d_n crossing to the dp_b and dn_b crossing. The remaining runs of this section were made in build/dev with a copy of the instant bench that brackets at +-80 ps and halves seven times (1.25 ps), with the corner's model files and the signoff header, each on one thread, on extracted netlists edited as the table says.

| Extracted netlist of commit b9fdb6c, at tt (ps) | sampler 0 rising minus falling | instant of samplers 90 to 270 |
|---|---|---|
| as extracted | -25.0 | +8.3 to +9.0 |
| coupling of q and qb to on, op, x1 and x2 moved to vss | -17.5 | -0.4 |
| every capacitor on on and op removed | 0.0 | -21.0 |
| every capacitor on on and op moved to vss | -18.8 | -0.4 to +0.2 |
| every capacitor on on and op scaled by 0.6 | -10.0 | -6.7 to -7.3 |
| every capacitor on x1 and x2 removed | -25.0 | +4.6 |

Most of the lean comes from the load on on and op (15.6 fF of drawn wiring against the 1.5 fF estimated), and a smaller part from their coupling to q and qb. After a decision one of the two nodes has fallen to 0 V, and its 0.6 um precharge pfet recharges it at about 3.3 V/ns. In the waveform of sampler 0 at tt, op had reached only 1.57 V when ck0_o rose again, so the next evaluation starts unbalanced towards the last decision.

Two redrawings followed. Placing every pair's tracks at mirrored positions did not change the load (15.6 fF, edge_worst_ps 17.9 at tt). Taking the gates round the side of their devices into the channels between the rows, centring the cross-coupled pair on the sampler's axis and keeping the latch's q and qb away from on and op brought on and op to 12.4 to 12.6 fF and their coupling to q and qb from 2.0 to 0.3 fF, but sampler 0's split stayed at -25 ps. The replica's output gained wiring in that drawing (43 fF against 22.5 fF), which the capacitor sizes below take into account.

At ss the extracted bank does not decide within the bench's window. With the capacitors of attempt 1 below, `signoff run` found an edge that was not bracketed by +-100 ps at ss, with sampler 0 splitting by -166 ps and clk_to_q_ps at 619.8, over the 500 ps of the receive-side contract. Scaling the extracted wiring of on and op by 0.3 and of every ckX_o by 0.5 in the netlist of attempt 1 still left edge_worst_ps at 42.8 ps and clk_to_q_ps at 523 ps at ss (build/dev run). A tighter drawing of the same sampler therefore does not bring ss inside the row. The precharge and latch devices would have to be sized for drawn loads, which changes the sampler beyond the data path and has not been done. As a check of that direction, the netlist of the design was run with the 0.6 um precharge pfets of on and op widened to 1.2 um (build/dev runs, not adopted). Sampler 0's split at tt fell from -25 to -12.5 ps and edge_worst_ps to 12.2 ps, while ss was still not bracketed and clk_to_q_ps stayed at 592 ps, so the latch would have to be faster as well.

The capacitors that set the data path's delay were retuned three times on the final drawing. Each attempt was run with the build/dev copy of the bench described above.

| Attempt | Why | tt | ss | ff |
|---|---|---|---|---|
| 1. replica 3.5 um, delay 5.25 um | the drawn wiring of dp_r (43 fF) and dp_m (17 fF) taken off the schematic's 72 fF and 5.95 um | edge 15.3, instant worst 11.6 | not bracketed, sampler 0 split -138.7 | edge 11.5, instant worst 7.7 |
| 2. replica 3.5 um, delay 5.4 um (the design) | attempt 1 put samplers 90 to 270 outside the 10 ps of dq_slice's sampling_instant at tt, so the data delay was lengthened | edge 17.8, instant worst 9.1 | not bracketed, sampler 0 split -137.5 | edge 12.7, instant worst 9.6 |
| 3. replica 4.2 um, delay 5.25 um | a longer delay taken on the replica's load instead, to see whether it moves ff less | edge 21.5, instant worst 9.0 | not bracketed, sampler 0 split -133.7 | edge 16.5, instant worst 12.7 |

The figures are edge_worst_ps and instant_worst_ps in ps, and the build/dev bench brackets at +-80 ps. The signoff run of attempt 1 (`signoff run signoff/sampler_bank.toml -j 2` at commit c867867, where phase_dist was still a listed cell, so that signoff reported the row as bank_instant/schematic although the extracted bank was simulated) gave edge_worst_ps 15.06 and instant_worst_ps 11.89 at tt and found an edge that was not bracketed by +-100 ps at ss. Attempt 1 has the lowest edge_worst_ps at tt and ff, but samplers 90 to 270 sample 11.9 ps late at tt, which misses dq_slice's sampling_instant row. Attempt 2 keeps instant_worst_ps inside 10 ps at tt and ff and is the design, with 9.16 and 9.78 ps in its signoff run. Attempt 3 moved sampler 0's instant by 6.3 ps at tt and 5.0 ps at ff, no better than the data buffer's capacitor, and lost ff. No capacitor size brings edge_worst_ps inside 10 ps at tt, because sampler 0's rising and falling flip points lie 25 ps apart there, and at ss no size gives a bracketed edge. The row bank_instant was therefore out of reach with that sampler and stood in signoff/pending until the compact core below. clk_to_q_ps at ss was 622 to 623 ps in all three attempts.

### Wiring loads of the drawn sampler

The loads on on, op, q, qb and ckX_o come from the way the slice is wired, not from its devices. Every source, drain and gate of a slice reaches one of 22 shared metal2 tracks between the nmos and the pmos row through a metal1 stub or a riser round its device, and metal3 links join a net's tracks in the two channels. on and op each carry seven such connections (the drains of the cross-coupled nfet, cross-coupled pfet and precharge pfet, and the gates of the other side's cross-coupled pair and of the latch's input nfet and pfet), two tracks about 5 to 7 um long and a metal3 link of about 10 um, so the wiring sets the load wherever the devices are placed along the row. The fix is to draw the StrongARM core and its latch as a compact group of their own, with on, op, q and qb as short local wires (pl and pc sharing the drain diffusion of their output, the latch's series nfets sharing qn_mid and qb_mid), and to keep the channels for the phase buffer, tail and input pair. That drawing was made afterwards (Compact core below).

The runs below were made in build/dev with the copy of the instant bench described above, at ss unless stated, on the extracted netlist of the present drawing with the edits given. Capacitor scaling applies to every extracted capacitor with a terminal on the named nets, so a row with scaled wiring stands for a drawing with that much less wiring. Each run brackets at +-80 ps and halves once or twice, so its instants and splits are known only to the resolution given, and it serves to tell whether every edge is bracketed and whether a sampler keeps memory.

| Change to the extracted netlist (build/dev runs at ss) | Every edge bracketed | Sampler 0 rising minus falling (ps) | Resolution (ps) | clk_to_q_ps |
|---|---|---|---|---|
| precharge of on and op 1.5 um, of x1 and x2 0.8 um | no | -80 | 80 | 601.8 |
| devices placed again in the channels, q and qb tracks apart (its own extraction, see below) | no | -80 | 80 | 617.3 |
| the same with precharge 2 and 1 um, cross-coupled pfets 2 um and nfets 4 um | no | -80 | 80 | 583.2 |
| the same with the latch at 4 um | no | -80 | 80 | 512.1 |
| the same with precharge 1.2 and 0.6 um, cross-coupled pfets 2 um and nfets 3 um, latch 3 um | no | -80 | 80 | 570.6 |
| wiring of q and qb scaled by 0.3 | no | -80 | 80 | 566.2 |
| wiring of on and op scaled by 0.25 | yes | 0 | 80 | 549.4 |
| on and op by 0.6, q and qb by 0.6, ckX_o by 0.8, precharge 2 and 0.8 um | yes | -80 | 80 | 513.6 |
| on and op by 0.4, q and qb by 0.5, ckX_o by 0.7 | yes | -40 | 40 | 476.3 |
| the same with precharge 1 and 0.6 um | yes | 0 | 40 | 484.3 |
| on and op by 0.25, q and qb by 0.3, ckX_o by 0.5 | yes | 0 | 80 | 432.9 |

Sizing alone does not bring sampler 0 inside the bracket at ss. A larger precharge pfet or cross-coupled pair adds its own drain and gate to the nodes it is meant to speed up, and a 4 um latch only shortens clk_to_q. The load on on and op decides whether the sampler keeps its last decision, and q, qb and ckX_o decide clk_to_q. With about 5 fF on on and op, 8 fF on q and 20 fF on ckX_o (scale factors 0.4, 0.5 and 0.7) and 1 um precharge pfets on on and op, every edge is bracketed with no memory at 40 ps resolution and clk_to_q_ps is 484 ps. The same netlist run at tt and ff (three halvings, 20 ps resolution) shows no memory either, with clk_to_q_ps 371 and 285 ps, and every sampler flips 20 to 40 ps early at both. That is the target for the compact drawing, together with a smaller data delay capacitor to centre the instants.

The placement run above is the only redrawn slice that was simulated. The latch's input devices were moved next to the cross-coupled pair and the tail units outside the input pair, and the q and qb tracks were moved apart in both channels with a supply track between them. on and op fell only from 12.5 to 12.0 fF and the coupling of q to qb from 6.2 to 3.5 fF, while ckX_o rose from 28.3 to 30.6 fF because the tail gates moved out. Spacing the on and op tracks one track apart raised them to 13.6 and 13.3 fF, because the links and stubs grew with the channel. Neither drawing was kept.

### Compact core

The core was then drawn as a group of its own above each slice's rows (Floorplan, commit 8b27c73), and the output precharge pfets were widened to 1 um. The loads below are summed from `signoff extract signoff/sampler_bank.toml` at each commit, with coupling at its full value.

| Net (fF, extracted layout) | channel drawing, commit 73199a7 | compact core, commit 720b0b2 |
|---|---|---|
| on, op | 12.57, 12.40 | 5.17, 4.94 |
| q, qb | 16.67, 15.25 | 6.24, 4.72 |
| x1, x2 | 6.44, 6.73 | 6.06, 5.96 |
| ckX_o | 28.26 to 28.28 | 20.16 to 20.18 |

With the 5.4 um delay capacitor, `signoff run signoff/sampler_bank.toml -j 2 -v` at commit 8b27c73 bracketed every edge at ss, which no earlier drawing had done. Sampler 0's rising flip point lay 1.95 ps (tt), 14.1 ps (ss) and 0.78 ps (ff) before its falling one, and clk_to_q_ps was 341.5, 444.5 and 262.0 ps, inside the 500 ps of the receive-side contract. Every sampler now decided early (samplers 90 to 270 at -29.1, -22.5 and -28.1 ps at tt, ss and ff, instant_worst_ps 30.1, 30.3 and 28.3 ps), because the capacitor had been sized for the slower channel drawing.

The delay capacitor was then cut to 4.0 um (commit 86ca7e3). That moved samplers 90 to 270 by +23.2 ps at tt, +32.4 ps at ss and +15.6 ps at ff (signoff run of commit 720b0b2 against that of commit 8b27c73), about 23 ps per um of capacitor side at ss and 11 ps at ff. The capacitor therefore moves ss twice as far as ff, while the early offsets of ss and ff differed by only 6 ps, so a straight line through the two runs puts the best balance of the two at about 12 ps either way near 3.9 um (not run), and no size of the capacitor alone keeps all three corners inside 10 ps. 4.0 um keeps tt and ss inside instant_worst_ps's 10 ps and leaves ff outside, and a smaller capacitor moves ss out. The figures are in Sampling instant on the extracted layout.

### Centring ss and ff

With the 4.0 um capacitor, ss sampled late and ff early (instant_worst_ps 9.94 and 12.90 ps), and no capacitor size alone could centre both. The data path needed a change that delays the data more at ss, or less at ff, than the MIM does. The runs below were made in build/dev4 on the extracted netlist of commit 720b0b2 (6 um first-stage nfet, 4.0 um capacitor), edited as the tables say, each on one thread with the corner's model files and the signoff header. A probe deck runs the instant bench once with the DQ edges on the strobe crossings and prints the data path delay (the d_p and d_n crossing to the dp_b and dn_b crossing) and the voltage of the dp_b and dn_b crossing. The coarse bench is the instant bench with a +-40 ps bracket and five halvings (2.5 ps). The first row of the probe table gives the delay itself and the others its change, and tt was not run in either table.

| Change to the extracted netlist (build/dev4 probe runs) | data path delay, ss / ff (ps) | dp_b and dn_b crossing, ss / ff (V) |
|---|---|---|
| as extracted, 4.0 um capacitor | 434.6 / 272.1 | 1.31 / 1.58 |
| capacitor 3.5 um | -8.5 / -4.3 | 1.30 / 1.57 |
| capacitor 3.0 um and an nfet gate of 4/1 um on dp_m and dn_m | +7.4 / +6.8 | 1.29 / 1.56 |
| first-stage pfet hvt (pfet_01v8_hvt) | +23.2 / +41.2 | 1.50 / 1.86 |
| the same with a 3.0 um capacitor | +3.8 / +28.0 | 1.47 / 1.84 |
| first-stage pfet 6.6 um | +11.8 / +7.4 | 1.44 / 1.67 |
| first-stage nfet 8 um | -4.0 / -3.1 | 1.44 / 1.67 |
| first-stage nfet lvt (nfet_01v8_lvt) | -6.4 / -4.7 | 1.41 / 1.66 |
| second-stage nfet 2.5 um | +6.0 / +3.3 | 1.40 / 1.63 |
| second-stage nfet 3 um, pfet 9 um | +1.2 / +0.4 | 1.40 / 1.66 |
| second-stage pfet 10 um | -2.2 / -2.4 | 1.41 / 1.67 |

Every change to the data path delays ss and ff in nearly the same ratio as the MIM or a lower one. Gate load beside a smaller MIM adds as much delay at ff as at ss, so it moves the two corners further apart, and the hvt pfet adds more delay at ff (-40 °C) than at ss (105 °C), because its threshold rises when cold. pfet_01v8_lvt has no model bin at l = 0.15 and was not run. What the table does not show is the aperture: a higher crossing shortens the aperture at ss far more than at ff.

| Change (build/dev4 coarse bench, 2.5 ps) | ss: samplers 90 to 270, sampler 0, its split, edge_worst_ps | ff: samplers 90 to 270, sampler 0, edge_worst_ps |
|---|---|---|
| first-stage nfet 8 um | +7.9, +0.4, -12.5, 9.1 | -10.9, -12.1, 13.4 |
| first-stage nfet 9 um | +5.4 to +6.6, -0.9, -10.0, 6.6 | -10.9, -12.1, 13.4 |
| first-stage nfet 12 um | +2.9, -3.4, -10.0, 8.4 | -13.4, -14.6, 15.9 |
| one of the two 4 um pullup units of each phase buffer hvt | +21.6, +12.9, -17.5, 21.6 | +1.6, +1.6, 1.6 |
| nfet 9 um, hvt pullup unit, capacitor 4.5 um | +7.9, +0.4, -12.5, 9.1 | -2.1 (-0.9 at 180), -2.1, 3.4 |

A stronger first-stage nfet raises the crossing and moves ss early by 4 to 7 ps while ff stays, and it also shrinks sampler 0's split at ss from -15.6 to -10 ps. The hvt pullup unit in the phase buffer is the one element tried that moves ff more than ss (about +14 ps at ff against +12 ps at ss, coarse bench against the signoff run of commit 720b0b2), the reverse of the MIM, so with it a larger capacitor pulls ss back while ff keeps most of its gain. The design takes both changes, drawn as a third 3 um unit of the data buffer's first-stage nfet at the end of the data path's nmos row and an hvt outer pullup unit in every slice.

The two changes were then drawn, and each drawing was run with `signoff run signoff/sampler_bank.toml -j 2 -v` (DRC clean and LVS matching in both).

| Drawn attempt (extracted layout, signoff runs) | tt | ss | ff |
|---|---|---|---|
| 9 um first-stage nfet, hvt pullup unit, 4.6 um capacitor (commit df8183a): instant_worst_ps, edge_worst_ps | 13.45, 14.23 | 8.19, 14.63 | 8.76, 9.15 |
| the same with a 4.2 um capacitor (commit b753467, the design until the replica's redraw): instant_worst_ps, edge_worst_ps | 7.79, 8.77 | 8.03, 8.81 | 4.85, 5.24 |

The drawing of commit df8183a sampled 8.7 ps earlier at ss and 6.3 ps earlier at ff than the coarse bench of the edited netlist with a 4.5 um capacitor, of which the extra 0.1 um accounts for about 2 ps at ss and 1 ps at ff, and tt, which had not been screened, sampled 12.5 to 13.5 ps early. The extraction's wiring rose from 563.4 to 572.2 fF, because the third nfet unit stands at the far end of the row and the r and m tracks now run to it, and the edited netlist did not carry that wiring. The capacitor was then cut to 4.2 um, taking the sensitivity of the 4.0 and 5.4 um runs (about 17, 23 and 11 ps per um at tt, ss and ff) and a coarse bench of the new extraction at ff with 4.25 um, which moved ff by only +2.6 ps. The 4.2 um capacitor put every corner inside both rows, with edge_worst_ps 8.77, 8.81 and 5.24 ps at tt, ss and ff. The crossed corners, the pad-referred skew and the offset's mismatch samples were not run with this design. The replica's redraw (below) took the hvt unit out again and placed the three first-stage nfet units side by side.

### Replica redraw

The previous drawing's replica lagged the far tap by 39 to 73 ps, most of it on its inner node rmid (17.3 fF of wiring, 7.2 fF of it to dp_r and 1.9 fF to d_p, both swinging against it), and the data buffer's MIM made up for the lag. The replica was redrawn in two steps, each judged by benches/dist_residual.sp on its extraction (build/dev runs, corner headers of sim/crossed.py).

| Step (lag behind the far tap, rising / falling, ps, extracted layout) | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| driver in the data path's rows next to its first stage, second stage on shared drains, r between supply tracks (rmid 7.1 fF, 0.57 fF of it to dp_r) | 12.5 / 13.4 | 19.7 / 18.2 | 7.8 / 10.2 | not run |
| the same without the replica's MIM and with one unit fewer in each device of the trunk load | -0.6 / +0.6 | +1.5 / -0.1 | -1.6 / +1.0 | -1.0 / +6.1 |
| driver drawn as an inverter pair on common poly (rmid 3.2 fF), trunk load as before (the design) | -0.3 / +0.4 | +2.1 / +2.4 | -1.9 / -0.6 | +1.0 / +3.6 |

In the first step rmid still ran round its devices to both channels. Scaling its wiring from 7.1 to 2.1 fF in the netlist of the second row moved the replica 11 to 21 ps earlier at tt, ss, ff and ss_cold, about 3 ps per femtofarad on the weak first stage, so trimming the trunk load to make up for rmid would have left the first stage unlike the distribution's, and the falling edge at ss_cold showed it. The driver was therefore drawn as a group of its own with rmid in the gap between its rows (Floorplan).

With the replica matched, the phase buffer's hvt unit removed and the internal precharge widened (below), the data delay capacitor was sized with copies of the instant bench on the extraction (build/dev, the capacitor's size edited in the netlist, one thread a run). The figures are the four samplers' instants.

| Delay capacitor (ps, extracted layout) | tt | ss | ff | ss_cold |
|---|---|---|---|---|
| 6.0 um, 1 um precharge (build/dev, 6.25 ps resolution) | +31.1 | +46.7 to +53.0 | +21.7 | +9.2 to +15.5 |
| 7.4 um, 1 um precharge (build/dev, 6.25 ps) | +6.1 to +9.2 | +9.2 to +15.5 | +3.0 | -31.4 to -22.0 |
| 7.9 um, 1 um precharge (build/dev, 1.25 ps) | -3.3 to -2.0 | -3.3 to +3.0 | -2.7 to -2.0 | not run |
| 8.0 um drawn, 2 um precharge (signoff run) | -4.3 to -3.5 | -4.7 to +1.4 | -3.3 to -2.9 | not run |
| 7.9 um drawn, 2 um precharge (signoff run, the design) | -2.3 to -1.5 | -1.9 to +3.9 | -1.9 to -1.5 | -43.1 to -36.1 |

At 8.0 um edge_worst_ps at ss was 9.35 ps, and 7.9 um took it to 6.62 ps.

The capacitor centres tt, ss and ff, but the instant moves with temperature and with the capacitor corner (Sampling instant on the extracted layout). A run of the instant bench's early bracket alone (build/dev, 7.9 um capacitor, 1 um precharge) took the data path apart at the corners. The replica follows the far tap within 2 ps everywhere, while the data buffer is slower than the phase buffer by 49.3 ps at ss and 94.3 ps at ss_cold, and by 49.3 ps at tt and -40 °C against 27.4 ps at tt and 105 °C. Its first stage charges the MIM through the weak pfet until the second stage's nfet turns on, a delay set by thresholds that rise when cold. The samplers' aperture, taken as the instant plus the data path's excess over the clock path, stayed at 55 to 59 ps at ss, hot and cold (runs with the 7.4 um capacitor). Three changes were tried on the netlist.

| Attempt (build/dev runs, extracted layout) | Result |
|---|---|
| one of the two 4 um pullup units of each phase buffer hvt again | the clock slows by 9.3 ps at ss, 11.1 ps at ss_cold, 7.1 ps at tt and -40 °C and 7.6 ps at tt and 105 °C, so the unit corrects under 2 ps of the 45 ps between ss and ss_cold, and it stays out |
| data buffer's first-stage pfet 2 x 6 um in place of 2 x 4.15 um | the data buffer's excess over the phase buffer falls to 18.5 ps at ss and 47.4 ps at ss_cold, so the swing falls from 45 to 29 ps while the delay falls by more, and the capacitor would have to grow back |
| delay capacitor (7.9 um) on dp_b and dn_b in place of dp_m and dn_m | the excess is 42.8 ps at ss and 60.4 ps at ss_cold, a swing of 18 ps, but the slow edges at the samplers' inputs lengthen the aperture: instants +34.5 ps at tt, over +60 ps at ss (not bracketed), +17.6 ps at ff and +51.4 ps at ss_cold, with sampler 0 splitting by -24 ps at ss |

None of the three keeps the crossings and tt at -40 °C inside 10 ps, and a data delay whose temperature and capacitor corner follow the aperture has not been found. The best figures are those of the design above. Against the previous drawing the capacitor corner weighs more, because the MIM now carries the whole aperture delay where part of it was the replica's coupling.

### Memory of the last decision

The instant bench prints x_memory_mv, x1 minus x2 of sampler 0 as its clock reaches a tenth of the supply before the first test edge, after a decision of 0, in the early bracket run. It includes the kick of the arriving data edge through the input pair, which lifts x1 above the supply. With the 0.42 um precharge of x1 and x2 it was 364 mV at ss and 450 mV at ss_cold (one bracket run of the bench on the previous drawing's extraction, build/dev), with 1 um it was 94 and 100 mV on this drawing before the delay capacitor was sized, and with 2 um it is 29.5 mV at ss (signoff run) and 18.9 mV at ss_cold (crossed run). A 1 um pfet between x1 and x2, clocked by ck beside 1 um precharge, gave 29 mV at ss against 40 mV with 2 um precharge in the same copy of the bench (early bracket at -40 ps, build/dev), and sampler 0's split was -8.75 ps with either. The wider precharge was kept, because it leaves the core's mirrored rows as they are. Sampler 0's split at ss is -9.4 ps with 2 um against -13.7 ps on the previous drawing, so most of the split does not come from x1 and x2.
