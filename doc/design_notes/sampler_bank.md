# sampler_bank

The bank holds four StrongARM samplers, one for each strobe phase. Each is followed by a NAND SR latch, so its output qX is a static CMOS level. Each phase input passes through a two-inverter phase buffer whose output clocks sampler X and leaves the block as ckX_o, with the same polarity as phX. The phases reach the bank through phase_dist, which drives the nine banks of the byte. The data d_p and d_n reach all four samplers through a copy of the phase_dist driver with the trunk's load (sampler_bank_drep) and then a data buffer whose second stage is a copy of the phase buffer's, so both delays cancel. A MIM load inside the data buffer delays the data by the samplers' aperture, and each sampler decides close to the crossing of its phase at the distribution's input.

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

The phase buffer is an inverter of 1.2/2.8 um followed by one of 3.5/8 um, all at l=0.15. Its clock net carries the sampler's tail and precharge gates, a 1 um by 1 um dummy gate, 6 fF of wire and the rx_deser4 outside the block.

sampler_bank_drep is the phase_dist driver (1.2/2.8 um into 7/16 um, two fingers). Its output carries the data buffer's input, a gate of 4.8/21.7 um and 72 fF for the trunk and the wire of six phase inputs. The gate is sized so that the replica's delay matches the distribution's taps within 1.3 ps at every corner (dist_residual_ps in phase_dist.md). d_p and d_n therefore each present one phase input (7.0 fF) to the DQ receiver.

The data buffer's second stage is a copy of the phase buffer's. Its first stage is 6/8.3 um at l=0.15, five phase inputs wide. The pfet is weak for its size, so the stage's output rises late and dp_b and dn_b cross high (1.34 V at ss, 1.43 V at tt, 1.58 V at ff), where the samplers' input pair has a large overdrive and resolves fastest. The inner node carries a kit MIM capacitor of 5.95 by 5.95 um. The samplers decide some 37 ps (ss), 25 ps (tt) and 14 ps (ff) after their clock crosses mid-supply (the aperture, taken at the sampler's pins), and the MIM load delays the data by that much. The MIM capacitor, which is high at ss and low at ff, follows the aperture over the corners, while gate load did not (see Design failures).

Each sampler has an 8/0.15 um tail, a 4/0.15 um input pair, a cross-coupled pair of 2/0.15 um nfets and 1/0.15 um pfets, and precharge of 0.6 um on both outputs and 0.42 um on both internal nodes. The input pair is at minimum length, because its offset is divided by the gain of the data path in front of it (see Offset). The StrongARM outputs drive the bottom nfet of each latch NAND, so the load on each output does not depend on the stored state.

| Instance | Device | Size (um) | Reason |
|---|---|---|---|
| xtail | nfet_01v8 | 8/0.15 | tail current, short aperture |
| xin1, xin2 | nfet_01v8 | 4/0.15 | input pair |
| xnl1, xnl2 | nfet_01v8 | 2/0.15 | cross-coupled nfets |
| xpl1, xpl2 | pfet_01v8 | 1/0.15 | cross-coupled pfets, light output nodes |
| xpc1, xpc2 | pfet_01v8 | 0.6/0.15 | precharge of the outputs |
| xpc3, xpc4 | pfet_01v8 | 0.42/0.15 | precharge of the internal nodes |
| data buffer xn1, xp1 | nfet_01v8, pfet_01v8 | 6/0.15, 8.3/0.15 | low trip point, high crossing |
| xcp, xcn | cap_mim_m3_1 | 5.95 by 5.95 | data delay equal to the aperture |
| drep xldn, xldp | nfet_01v8, pfet_01v8 | 4.8/0.15, 21.7/0.15 | trunk load with the data buffer's input |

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

model/skew.py runs it as receive_skew(header, netlist, run_dir, vdd, samples=16, code=None). It takes the held code from the corner's dll_curve unless the code is given, runs the nominal search at ±100 ps, then each mismatch sample (the corner's header with MC_MM_SWITCH=1 and seeds 1 to 16) at ±30 ps about the nominal flip points, or at ±100 ps if that bracket fails. It returns the nominal skew_{p}_{e}_ps, their sample standard deviations skew_{p}_{e}_sigma_ps, skew_samples and skew_code. rx_sbd is the version of this branch.

`make skew` was run again with the present sampler and data buffer (schematic, 16 samples a corner, each run at the samples' 10 ps largest step). Its nominal runs gave the skews below, and model/skew_mismatch.txt holds the new sigmas, which moved by at most 0.5 ps from the previous bank's.

| Nominal skew (ps, schematic, `make skew`) | ss | tt | ff |
|---|---|---|---|
| skew_0_rise / fall | +22.7 / +10.8 | +13.0 / +19.4 | +6.7 / +19.4 |
| skew_90_rise / fall | +28.1 / +15.8 | +10.9 / +15.8 | -2.3 / +9.5 |
| skew_180_rise / fall | +23.4 / +11.3 | +13.3 / +19.4 | +7.2 / +19.3 |
| skew_270_rise / fall | +28.1 / +15.8 | +11.1 / +15.8 | -2.2 / +9.5 |
| largest sigma of the eight | 9.0 | 6.1 | 5.6 |

From the pads the samplers now sample 10 to 28 ps late, although the instant at the bank's ports is centred within 5 ps. The instant bench drives d_p and d_n with 75 ps ramps, while rx_sbd's outputs are slower, and the data buffer's first stage now trips low, so the pad-referred skew carries the receiver's edges into the data path. This was not traced further. The model takes the nominal skew from its own run at each corner.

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
| load assumed on each ckX_o (rx_deser4 clock input) | 10 fF, plus 6 fF of wire inside the block |
| load assumed on each qX (rx_deser4 d input) | 5 fF, plus 3 fF of wire inside the block |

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

## Drawn layout

The bank has been drawn in Magic Tcl and checked, but it is not yet put back into the tree. Every figure above, the lane and every other bench still use the schematic with its estimated wire loads. The script (layout/sampler_bank.tcl), its plot script, the layout fault and the schematic that matches it stand at commit ba0e5f4, which is kept in the history of this tree (`git show ba0e5f4:layout/sampler_bank.tcl`), with the runs of each drawing in that commit's copy of this note. On that drawing `signoff run signoff/sampler_bank.toml` passes drc in the kit's KLayout deck and in Magic's full rules, matches in lvs (124 devices, 16 ports), extracts, catches its planted fault (metal4 drop to the data path's MIM plates) in lvs, and meets bank_instant at tt, ss and ff. dq_slice's sampling_instant is met on the same extraction. Putting the bank back into the lane still needs `make skew` on the extraction (the model bench stops until the record's digest matches) and the lane and model benches on it at every corner, which have not been run.

| Figure (extracted layout) | tt | ss | ff |
|---|---|---|---|
| edge_worst_ps (bank_instant, limit 10), `signoff run signoff/sampler_bank.toml` at commit b753467 | 8.77 | 8.81 | 5.24 |
| instant_worst_ps (dq_slice's sampling_instant, limit 10), `signoff sim signoff/dq_slice.toml instant` at b753467 | 7.79 | 8.03 | 4.85 |
| clk_to_q_ps, the same signoff run | 349.6 | 452.1 | 276.4 |
| offset_mv, `signoff sim signoff/dq_slice.toml sampler --corner tt --samples 0` | 3.26 | | |

The drawn schematic differs from the one in this tree in these places. Every cw capacitor is gone, the replica's trunk load is a 3.5 by 3.5 um MIM capacitor (xcload) that with the 43 fF of drawn wiring on that node stands for the 72 fF estimate (design review R29), the data delay capacitors are 4.2 um, the output precharge pfets are 1 um, one of the two pullup units of each phase buffer is an hvt pfet, and the data buffer's first-stage nfet is 9 um. The block is 82.4 by 63.4 um (5224 um²) with 563 fF of extracted wiring at commit 720b0b2, before the third data buffer nfet unit added about 9 fF. Its extracted loads are 5.2 and 4.9 fF on on and op, 6.2 fF on q, 20.2 fF on each ckX_o and 4.7 fF on d_p and d_n.

The first drawing took every source, drain and gate to shared metal2 channel tracks. That put 12.4 to 12.6 fF of wiring on on and op (1.5 fF estimated), 16.7 fF on q and 28.3 fF on ckX_o. The 0.6 um precharge pfets could not restore on and op within half a period, so each sampler leaned towards its last decision (sampler 0's rising and falling flip points 25 ps apart at tt), clk_to_q reached 620 ps at ss, and no edge was bracketed within 100 ps at ss. Three data path capacitor sizes and wider precharge devices did not bring ss back. The fix was a compact core, drawn as its own group above each slice with every core net on one short track, and 1 um precharge pfets on on and op. That brackets every edge at every corner.

The compact core's samplers decided 22 to 30 ps early with a 5.4 um delay capacitor, and cutting it to 4.0 um moved them by 23.2, 32.4 and 15.6 ps at tt, ss and ff. The MIM's delay moves ss twice as far as ff, so no size of it alone kept tt, ss and ff inside 10 ps (12.90 ps at ff with 4.0 um). Every change on the data path alone moved ss and ff in about that ratio. An hvt pfet as one of the two pullup units of each phase buffer slows the clock more at ff (cold) than at ss (hot), and a stronger data buffer nfet raises the data crossing, which shortens the aperture at ss. With both and a 4.2 um capacitor the instants are centred at every corner (table above). Sampler 0 still splits by 13.3 ps between its rising and falling flip points at ss.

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

Neither crossed corner is inside 10 ps, and ss at -40 °C is 9 ps further out than with the previous bank (the crossed corners carry no row of their own). At ss, from 105 °C to -40 °C the clock path gets 14.1 ps faster and the aperture 6.2 ps shorter, while the data path gets 10 ps slower, because the weak pfet of the data buffer is slow when cold. A data delay that grows with temperature is still what these corners need. `make crossed` (doc/crossed_corners.md, 0.4 ps) gave instant_worst_ps 31.0 ps at ss and -40 °C, 11.5 ps at ff and 105 °C with 1.71 V, 15.8 ps at ff with high passives and 23.8 ps at ss with low passives, so the capacitor corner against the transistors moves the instant as much as temperature does. The first `make crossed` run with this bank stopped at both ff crossings with ngspice's 'Pclm is not positive' on one bin of the kit's nfet in sampler_bank_drep, because model/crossed.py started ngspice without ng_nomodcheck. It now writes the start-up file that signoff writes, and the figures above come from that run.
