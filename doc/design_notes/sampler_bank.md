# sampler_bank

The bank holds four StrongARM samplers, one for each strobe phase. Each is followed by a NAND SR latch, so its output qX is a static CMOS level. Each phase input passes through a two-inverter phase buffer whose output clocks sampler X and leaves the block as ckX_o, with the same polarity as phX. The phases reach the bank through phase_dist, which drives the nine banks of the byte. The data d_p and d_n reach all four samplers through a copy of the phase_dist driver with the trunk's load (sampler_bank_drep) and then a replica of the phase buffer, so both delays cancel and each sampler decides close to the crossing of its phase at the distribution's input.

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

sampler_bank_drep is the phase_dist driver (1.2/2.8 um into 7/16 um, two fingers). Its output carries the data buffer's input, a gate of 7.2/16.8 um for six more phase inputs, and 72 fF for the trunk and their wire, so it sees what the distribution sees. d_p and d_n therefore each present one phase input (7.0 fF) to the DQ receiver.

The data replica keeps the second stage of the phase buffer. Its first stage is 3.2/7.5 um at l=0.3, because the trip-point mismatch of that stage between d_p and d_n is the offset of the bank. Its inner node carries a kit MIM capacitor of 2.65 by 2.65 um. The samplers decide some 40 ps after their clock crosses mid-supply (the aperture), and a bare replica would leave that delay between the strobe crossing and the sampling instant. The MIM load delays the data by the aperture. Gate load was tried first and did not track the aperture over corners (see Design failures), while the MIM capacitor, which is high at ss and low at ff, does.

Each sampler has a 4/0.15 um tail, a 4/0.3 um input pair, a cross-coupled pair of 2/0.25 um devices, and precharge on both outputs and both internal nodes. The StrongARM outputs drive the bottom nfet of each latch NAND, so the load on each output does not depend on the stored state.

## Timing

| Figure (tt, ss, ff) | tt | ss | ff |
|---|---|---|---|
| phX rising to ckX_o rising, ps | 91 | 114 | 73 |
| ckX_o 10 to 90% rise, ps | 64 | 94 | 47 |
| phX rising to qX settled at mid-supply, worst of five edges, ps | 289 | 383 | 220 |

The last row is measured with the data well ahead of the strobe, with qX loaded by 5 fF. Every corner settles within the 500 ps (0.4 T) of the receive-side contract.

## Sampling instant

benches/sampler_instant.sp drives the four phases as an 800 MHz strobe with its quadrature phases, complementary ramps of 75 ps (60 ps from 10 to 90%) through 150 ohm, into four phase_dist blocks. The bank under test sits on the far tap of every trunk, and the other eight taps carry the phase inputs of the other banks. d_p and d_n come from sources through 150 ohm with the same ramps. The bench places one DQ edge beside each phase crossing, a rising and a falling edge for every sampler, with consecutive edges at least one UI apart (at 2, 2.5, 3.25, 3.75, 4.5, 5, 5.75 and 6.25 periods), and bisects the DQ delay against each phase until the decision flips. Two bracket runs at -100 ps and +100 ps must give the old and the new bit, or every instant is printed as nan. Nine halvings follow, so the resolution is 0.4 ps. The DQ crossing is measured at the bank's data ports and the phase crossing at the distribution's input. The instant of a sampler is the mean of its rising-edge and falling-edge flip points, and a positive value means the sampler samples after its strobe crossing. edge_worst_ps is the largest distance of any single flip point.

| Figure (schematic, signoff run of signoff/sampler_bank.toml) | tt | ss | ff |
|---|---|---|---|
| instant_0 (ps) | -8.0 | +6.6 | -14.9 |
| instant_90 (ps) | -5.5 | +17.6 | -14.1 |
| instant_180 (ps) | -5.3 | +17.6 | -14.1 |
| instant_270 (ps) | -5.5 | +17.6 | -14.1 |
| instant_worst_ps (limit 10) | 8.0 | 17.6 | 14.9 |
| edge_worst_ps (limit 10) | 10.8 | 18.1 | 15.8 |
| rising minus falling, sampler 0 (ps) | -5.5 | -20.7 | -2.0 |
| rising minus falling, samplers 90, 180, 270 (ps) | -0.4 to -0.8 | +1.2 | -0.4 |
| bank phase port to qX, worst of five edges (ps) | 303 | 403 | 228 |

Neither row is met at ss and ff (see Design failures). The signoff run of signoff/sampler_bank.toml took 861 s for the three corners on one thread and ends SIGNOFF OPEN, with bank_instant and bank_instant/schematic open in signoff/pending.

Sampler 0's rising test edge follows a low run of more than one period, and sampler 0's previous decision was 0. Every other rising test edge follows a decision of 1. Sampler 0's rising flip point is 5.5 ps (tt) to 20.7 ps (ss) earlier than its falling one, while the other samplers split by at most 1.2 ps. When a DQ pulse put an edge on sampler 0's crossing one period before the test, which leaves its previous decision undetermined, the split fell to 1.6 ps at ss. This points to a dependence of the decision on the previous decision, a pattern term of the timing budget, but it was not traced further.

## Receive skew from the pads

benches/rx_skew.sp runs from the pads. DQ, DQS_t and DQS_c are full-swing sources with 80 ps edges through 50 ohm into three pad blocks with their tx_predrv and tx_drv disabled, then three rx_sbd against vref_gen, DLL stage 1 at the held code, four phase_dist and the bank on the far taps. Every receiver output carries one phase input of its own path, one more phase input and one stage input, so that the three receivers see equal loads. The DQ pattern and the bisection are those of the instant bench. For sampler p and DQ edge e the bench prints skew_{p}_{e}_ps, the DQ pad crossing (at vdd/2) at which the decision flips, less the DQS_t and DQS_c pad crossing of that period plus p/360 of the period. A positive skew means the sampler samples the pad late.

model/skew.py runs it as receive_skew(header, netlist, run_dir, vdd, samples=16, code=None). It takes the held code from the corner's dll_curve unless the code is given, runs the nominal search at ±100 ps, then each mismatch sample (the corner's header with MC_MM_SWITCH=1 and seeds 1 to 16) at ±30 ps about the nominal flip points, or at ±100 ps if that bracket fails. It returns the nominal skew_{p}_{e}_ps, their sample standard deviations skew_{p}_{e}_sigma_ps, skew_samples and skew_code. rx_sbd is the version of this branch.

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

The capacitances are the same within 0.1 fF at every corner. A phase_dist input and a dll_pd input have the devices of one phase input.

## Energy

The supply energy for one strobe period (four decisions) is 1.21 pJ at tt with the data held, 1.12 pJ at ss and 1.30 pJ at ff (energy_period_static_fj). Over the two periods from 2.8 ns to 5.3 ns, which hold four DQ edges, it is 3.03 pJ a period at tt, 2.71 pJ at ss and 3.36 pJ at ff (energy_period_active_fj). These include the two data replicas of the distribution, and not the distribution itself, which the bench feeds from its own source.

## Offset

Referred to d_p and d_n, the offset of every sampler is the trip-point mismatch of the two data replicas plus the StrongARM offset divided by the replica gain, which is about 600 at the trip point. A DC sweep of 32 replica pairs with the fixed-seed mismatch headers tt_mc1 and tt_mc2 gave a trip-point mismatch of 4.7 mV (sigma) and 11.5 mV at worst. From the kit's mismatch coefficients the input pair alone gives the StrongARM about 6 mV (sigma) at its gates. Divided by the replica gain this is under 0.1 mV at the ports. The estimated sigma of the bank is therefore near 5 mV, against the 12 mV design goal and the 40 mV limit. The four samplers share the replica mismatch, so their offsets are nearly equal. The offset bench has not been run on the bank itself.

Note that the replica's trip point is near 0.75 V at every corner (0.750 V at tt, 0.753 V at ss, 0.757 V at ff), not mid-supply. An offset measurement must therefore hold the common mode of d_p and d_n at that trip point. At mid-supply both replicas are saturated and the decision is left to the StrongARM alone. For rail-to-rail data the trip point moves the d_p and d_n switching points by equal and opposite amounts, so the sampling instant is not affected.

## Design failures

The first bench run (benches/sampler_instant.sp at tt, ss and ff) used an unloaded replica. The instants were +42, +63 and +26 ps, because the StrongARM aperture was not cancelled by the replica. MOS gate capacitors on the replica's inner node centred tt but left ss at +15 ps and ff at -8 ps, because inverter delay into gate load varies much less across corners than the aperture does. A kit MIM capacitor in their place brought all three corners within 10 ps.

The SR latch first used 1 um devices, and clock-to-q at tt was 324 ps with 103 ps in the latch alone. The NAND devices were raised to 2 um and the buffer first stage to 1.2/2.8 um, which brought ss to 383 ps.

A replica first stage of minimum length had an estimated trip-point mismatch of 20 mV (sigma) between d_p and d_n, from the kit's coefficients for 1.2/0.15 and 2.8/0.15 um devices, which would have put the worst offset over 40 mV. The stage was rebuilt at 3.2/7.5 um and l=0.3, and the MIM load was resized for the slower stage.

The StrongARM outputs first drove the top nfet of each NAND. The channel of that device is formed only when the stored bit makes its source low, so each output was loaded by the last decision and the samplers showed hysteresis, with a rising-minus-falling split of 6 ps at tt and 12 ps at ss. With the outputs on the bottom nfet the split fell to 4 ps at tt. The ss split at samplers 0 and 270 is still there and is recorded above.

With the byte's distribution in front of the bank (phase_dist on every phase, eight more phase inputs on each trunk) and sampler_bank_drep on the data, the instant bench first kept its old pattern, in which DQ edges were a quarter period apart. Pulses of T/4 through the data replica do not settle at ss, and the rising-minus-falling split of sampler 0 reached -28.5 ps (instant_worst_ps 23.6 at ss, 9.2 at tt). Real data has no edges closer than one UI, so the DQ edges of the bench were moved at least one UI apart.

Samplers 90, 180 and 270 then agree within 0.4 ps of each other, but the instant moves with the corner: +17.6 ps at ss, -5.5 ps at tt and -14.1 ps at ff (schematic). The old bank without the distribution, on the new pattern with a DQ pulse one period ahead of the tests, gives +10.8 ps at ss and -5.8 ps at ff, so the pattern alone already takes ss over the limit, and the distribution adds about 12 ps more between ss and ff. The distribution and its replica agree within 1.4 ps (phase_dist.md), so the extra spread comes from the phase buffer, the data buffer and the samplers' aperture under the distribution's slower, corner-dependent edges. These attempts were made at ss and ff with the same bench. The table gives samplers 90 to 270, at 0.4 ps resolution, or 1.6 ps (seven halvings) where marked.

| Attempt | ss (ps) | ff (ps) |
|---|---|---|
| shipped: data buffer 3.2/7.5 um at l = 0.3 with a 2.65 um MIM | +17.6 | -14.1 |
| data buffer first stage a copy of the phase buffer (trip point at mid-supply), 2.24 um MIM | +37.3 | -0.4 |
| data buffer first stage 8/2.5 um at l = 0.3 (trip point 0.66 V), 2.65 um MIM | edge not bracketed | edge not bracketed |
| copy of the phase buffer with a 0.85 um transmission gate in place of the MIM, as in dll_pd (1.6 ps) | -14.1 to -25.0 | -25.8 |
| four-stage phase_dist and replica, tap edges 24 to 35 ps (1.6 ps) | +20.3 | -8.6 |
| shipped, second stage of the phase and data buffers 7/16 um (1.6 ps) | +30.5 | -8.6 |
| l = 0.3 first stage, 1 um transmission gate between the stages, no MIM (1.6 ps) | -30.5 | -38.3 |
| l = 0.3 first stage, gate of a 3 um nfet and a 1.2 um pfet, no MIM (1.6 ps) | -18.8 | -28.9 |
| the same, with a 2 um MIM on the inner node of each phase buffer (1.6 ps) | +27.3 | -11.7 |

With a symmetric data buffer the dp_b and dn_b crossing sits at mid-supply, where the StrongARM's input pair is weakest at ss, so the aperture at ss grows. The shipped asymmetric buffer crosses high and is the best of the attempts. No single MIM size brings both corners inside 10 ps: from the delay of the data path against the MIM area, the best centring is about ±15 ps. The row sampling_instant is therefore not met at ss and ff with the byte's loads. A data replica whose delay grows with the corner as steeply as the aperture (about 23 ps at ff, 38 ps at tt and 68 ps at ss) is needed, or a sampler whose aperture changes less.

The last four rows come from build/dev_inst runs of the bench with the corner's model files, run by ngspice directly. A transmission gate behind the l = 0.3 first stage cuts the difference between ss and ff from 31.7 ps to 7.8 ps (1 um gate) and 10.1 ps (3 um nfet with a 1.2 um pfet, which crosses higher at ss), but puts both corners 20 to 40 ps early. Taking the aperture (68 ps at ss, 23 ps at ff) as the instant of a bare replica, these gates add 98.5 and 86.8 ps at ss and 61.3 and 51.9 ps at ff. Centring needs 58 to 78 ps at ss and 13 to 33 ps at ff.

A delay deck in build/dev_inst of the data path alone (d_p and d_n through sampler_bank_drep and the data buffer into four samplers, from the d_p and d_n crossing to the dp_b and dn_b crossing) shows the floor that a gate puts on ff. Every gate tried adds 30 ps or more at ff from its own resistance and capacitance, however wide it is made.

| Data path delay (ps, schematic, delay deck) | ss | ff |
|---|---|---|
| bare, no MIM and no gate | 336.4 | 224.3 |
| shipped, 2.65 um MIM | 382.2 | 245.3 |
| 1 um gate | 417.3 | 264.4 |
| 1.5 um gate | 400.5 | 256.1 |
| 2 um gate | 395.5 | 254.1 |
| 3 um nfet, 1.2 um pfet | 402.2 | 255.3 |
| 6 um nfet, 0.8 to 1.6 um pfet | 410.9 to 416.9 | 259.7 to 260.1 |

Moving the clock instead does not help. A MIM on the phase buffer's inner node slows the edge at ckX_o, which grows the aperture at ss, so with the 3 um nfet gate it moves the instant by +46 ps at ss and only +17 ps at ff. Doubling the second stages of both buffers moves the shipped bank's instant by +12.9 ps at ss and +5.5 ps at ff.

The shipped replica is still the best of the attempts and is kept, so sampling_instant and bank_instant stay unmet. A data delay that is small at ff and grows as steeply as the aperture at ss has not been found. In the last four attempts sampler 0's rising flip point at ss stays 12.5 to 21.9 ps earlier than its falling one, while at ff the split is within 1.6 ps.

The shipped bank was also run at the crossed corners with the full bench (0.4 ps), from build/dev_inst with the corner's model files.

| Crossed corner (ps, schematic) | ss, -40 °C, 1.71 V | ff, 105 °C, 1.71 V |
|---|---|---|
| instant_0 | -28.5 | -0.2 |
| instant_90, instant_180, instant_270 | -18.5, -18.2, -18.5 | +1.7, +1.7, +1.7 |
| instant_worst_ps | 28.5 | 1.7 |
| edge_worst_ps | 38.1 | 2.2 |
| rising minus falling, sampler 0 | -19.1 | -3.9 |

Temperature moves the instant more than the process corner does. From -40 °C to 105 °C it moves by +36.1 ps at ss and +15.8 ps at ff. From ff to ss it moves by +15.9 ps at 105 °C and by -4.4 ps at -40 °C (where ff is at 1.89 V). The MIM replica follows the capacitor's process corner but hardly the temperature. To first order, a data delay about 9 ps longer than the shipped one at 105 °C and about 16 ps shorter at -40 °C, at both process corners, would put all five corners inside 10 ps. The kit's diffusion resistors change by only about 20% over that range (tc1 near 1.4e-3 per kelvin), so an RC element would need a delay of more than 100 ps to give that swing. The channel resistance of a MOS device, which follows the mobility, is the stronger candidate, but the gates above also carry the process spread and the floor at ff. The crossed corners have not been run on any of the other attempts.
