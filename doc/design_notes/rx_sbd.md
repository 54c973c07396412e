# rx_sbd

## Design

The receiver compares the far pad (inp) with VREF (inn) and gives complementary rail-to-rail outputs. Out is high when inp is above inn. Three identical copies are placed, one for DQ and one each for DQS_t and DQS_c, all against the same VREF, so the three paths have the same delay. The samplers of sampler_bank see rail-to-rail data from the DQ copy, so the offset that decides a bit is the offset of this block, referred to the DQ pad against VREF.

The first stage is a complementary differential pair in the manner of Bazes. An NMOS pair and a PMOS pair share their drains (dn on the inp side, dp on the inn side), and each pair has its own tail. The tails are self-biased: their gates are driven from the common mode (cm) of dp and dn, taken at the midpoint of two kit poly resistors that also form the load. A tail fed from one drain, as in the original form, turns off while inp sits at a rail. Biasing from the common mode keeps both tails on for any input level, so every edge starts from the same state. The pair and tails are low-Vt devices because the standard devices have too little headroom at 1.71 V. The pair devices are long and wide (6/0.3 um n, 8/0.5 um p), because their mismatch is most of the receive path's offset.

Each drain drives a chain of three inverters (dn to a1, b1 and out, dp to a2, b2 and outb). The first inverters use a low-Vt nfet, which puts their trip point at the pair's balance level (about 0.72 V at tt), so the two chains trip within a few mV of each other on a slow input. The common mode of dn and dp moves with the input level, so on a fast edge one chain still trips before the other. A half-strength cross-coupled pair between b1 and b2 drives those nodes apart. The chain that trips first cannot flip its node alone, and out and outb switch together once the second chain joins. The pair also adds hysteresis, which is why it is held at half the strength of the second inverters and why there is no second pair on the outputs.

All nodes of the first stage settle within one UI (the load resistor is about 9 kΩ at tt), and the later stages are static CMOS.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp | input | far pad (DQ, DQS_t or DQS_c) |
| inn | input | VREF from vref_gen |
| out | output | high when inp > inn |
| outb | output | complement of out |
| vdd | supply | vdd_dq for the DQ copy, vdd_dqs for the strobe copies |
| vss | supply | ground, and the substrate of the resistors |

## Devices

| Instance | Device | Size (um) | Reason |
|---|---|---|---|
| xtailp | pfet_01v8_lvt | w = 4, l = 0.35 | p tail, headroom at 1.71 V |
| xtailn | nfet_01v8_lvt | w = 5.2, l = 0.15 | n tail |
| xpadp, xrefp | pfet_01v8_lvt | w = 8, l = 0.5 | p pair, sized for matching |
| xpadn, xrefn | nfet_01v8_lvt | w = 6, l = 0.3 | n pair, sized for matching |
| xloadp, xloadn | res_high_po_0p35 | l = 8 | 8.9 kΩ at tt (10.3 kΩ at ss, 7.7 kΩ at ff) |
| xinv1n_* | nfet_01v8_lvt | w = 2 | trip point at the pair's balance level |
| xinv1p_* | pfet_01v8 | w = 2 | |
| xinv2* | nfet/pfet_01v8 | 3 / 6 | |
| xlat*_b1, xlat*_b2 | nfet/pfet_01v8 | 1.5 / 3 | half-strength b1/b2 pair |
| xinv3* | nfet/pfet_01v8 | 3 / 6 | drives a sampler_bank data replica (about 20 fF) plus wire |

The wire loads are estimates: 3 fF on inp for the route from the pad, 2 fF on inn, 1 fF on each of dp and dn, and 5 fF on each output for about 50 um of route towards the sampler bank or the DLL.

## Testbenches

All figures are from schematic runs in ngspice with the corner headers that signoff writes (tt, ss, ff), with junction areas and estimated wire loads.

benches/rx_threshold.sp holds rx_sbd alone. A PWL source drives the DQ pad block (with its disabled tx_predrv and tx_drv) through 50 Ω. VREF comes from vref_gen, whose legs are fed by the parked strobe (DQS_t low and DQS_c high, each through 50 Ω and a pad block). Each output is loaded by the input stage of a sampler_bank data replica (3.2/7.5 um at l = 0.3). One rising and one falling edge of 200 ps from rail to rail (about 9 mV/ps at the pad) give the delays, from the crossing of inp with VREF to out at vdd/2 and to the crossing of out and outb. A triangle of ±40 mV about vdd/2 at 0.4 mV/ns then gives the trip points of out and of outb in each direction. Hysteresis is the span from the later of the two rising trip points to the earlier of the two falling ones, because a sampler needs both outputs to have switched. The bench is listed in signoff/dq_slice.toml as rx_threshold with no row, and runs with `signoff sim signoff/dq_slice.toml rx_threshold --corner C`.

benches/sampler_offset.sp (bench sampler) is described under Offset at the samplers below, and benches/receive_noise.sp under Random jitter.

## Results

The table gives the threshold bench (rx_threshold) for the design above and, for comparison, for the earlier sizing (n pair 3/0.15 um, p pair 4/0.35 um, first inverters 2/2 um standard-Vt, full-strength b1/b2 pair and a half-strength pair on out and outb), both with the parked-strobe VREF.

| Figure | tt | ss | ff | tt earlier | ss earlier | ff earlier |
|---|---|---|---|---|---|---|
| delay, rising input, inp to out (ps) | 236.0 | 296.2 | 184.1 | 278.2 | 344.4 | 219.2 |
| delay, falling input, inp to out (ps) | 221.0 | 298.3 | 162.1 | 270.5 | 359.8 | 204.4 |
| falling minus rising, out (ps) | -15.1 | +2.1 | -22.0 | -7.7 | +15.4 | -14.8 |
| delay, rising input, to out−outb crossing (ps) | 234.6 | 293.0 | 183.5 | 275.1 | 344.3 | 215.2 |
| delay, falling input, to out−outb crossing (ps) | 225.9 | 303.7 | 166.2 | 275.8 | 365.3 | 209.0 |
| falling minus rising, out−outb crossing (ps) | -8.7 | +10.7 | -17.3 | +0.7 | +21.0 | -6.2 |
| hysteresis, both outputs (mV) | 5.5 | 8.4 | 8.7 | 6.9 | 7.0 | 12.6 |
| systematic offset, mean of the two directions (mV) | -0.04 | +0.22 | -0.06 | +0.02 | +0.11 | +0.10 |

Every delay is shorter than in the earlier sizing, by 35 to 62 ps. At ss the out delays now agree within 2.1 ps, while the out−outb crossing, which the DQ samplers see, still has its falling edge 10.7 ps late. At tt and ff the rising edge is the slower one, by 15 and 22 ps at out. This temperature-driven spread is not removed (see Design failures), and the skew bench from the pads to each sampler is the figure that the timing budget takes.

The static supply current at tt, from a DC operating point with VREF held at vdd/2, is 88.6 µA with inp low and 64.8 µA with inp high (91.0 and 64.5 µA with the earlier sizing). The duty cycle, pattern-dependent delay, kickback and input capacitance of the earlier sizing's note were made with a testbench that is not kept, and they have not been rerun for this sizing.

## Offset at the samplers

benches/sampler_offset.sp (bench sampler) runs from the DQ pad through the pad block with its disabled driver, rx_sbd against vref_gen fed by the parked strobe pads, and sampler_bank. The bank is clocked at 800 MHz by four phases driven through 150 Ω with 75 ps edges, and each qX and ckX_o carries the input devices of an rx_deser4 (the clock inverter and the d stage of its first flop). The DQ pad is moved slowly up and then down through VREF. A coarse pass at 4 mV/ns from -80 to +80 mV places a window for each direction, and a fine pass at 0.36 mV/ns (0.45 mV per sampling clock) through each window gives the thresholds. A threshold is the pad voltage against VREF at the rising edge of ckX_o whose decision first flipped. The coarse pass reads late by the receiver's delay (about 10 mV at tt), so the fine window starts 20 mV below the coarse reading and ends 2 mV above it. Every fine flip must come at least one sampling clock inside its window, or the bench prints offset_mv as nan. A threshold beyond ±80 mV fails the coarse measure, which voids the run.

The bench prints threshold_up_X_mv and threshold_down_X_mv for each sampler X, offset_mv (the largest magnitude of the eight) and hysteresis_mv (the largest rising-minus-falling span of one sampler). One run takes about 65 s of CPU time.

tests/test_sampler_offset.py checks the search at tt. It runs two copies of the deck with a DC source of +15 mV and -15 mV in series between VREF and the receiver's inn, and requires every printed threshold to move by 15 mV within 1 mV, taken as half the span between the two runs. At tt the moves from the unshifted thresholds were 14.2 to 15.6 mV, because the receiver's hysteresis changes with its reference level (5.2, 6.3 and 7.0 mV at +15, 0 and -15 mV) and the fine pass reads in steps of 0.45 mV. The test also runs the deck's own report on given thresholds, so that offset_mv must pick the worst of unequal thresholds in either direction and either sampler order, and a flip outside its window, a missing figure or a garbled one must fail. It takes about 140 s of CPU time.

| Figure (`signoff sim signoff/dq_slice.toml sampler --corner C -j 1 --samples 0`) | tt | ss | ff |
|---|---|---|---|
| offset_mv, worst of four samplers and both directions | 3.18 | 4.95 | 4.85 |
| hysteresis_mv | 6.34 | 9.45 | 9.46 |

The same deck with the earlier sizing gave 4.50 mV and 8.85 mV of hysteresis at tt.

The four samplers agree within 0.5 mV, the resolution of the fine pass, because their inputs are rail to rail. The rows sampler_offset_corners and sampler_offset_mismatch hold offset_mv to 40 mV.

## Mismatch

Sixteen fixed-seed mismatch samples (seeds 1 to 16) of the threshold bench at tt put every trip point of out and outb within +10.5 and -9.6 mV. The centre of each sample's hysteresis band has a sigma of 3.5 mV. The earlier sizing gave +17.9 and -18.7 mV and a sigma of 8.0 mV in the same run.

The sampler bench over the 16 samples of the row sampler_offset_mismatch at tt (`signoff sim signoff/dq_slice.toml sampler --corner tt -j 1 --samples 16`) gave offset_mv from 2.75 to 10.89 mV, the worst at sample 11, against the row's 40 mV. The rising thresholds ranged from -3.0 to +10.9 mV and the falling ones from -10.0 to +5.8 mV (sigma 3.6 and 3.8 mV for each sampler), and hysteresis_mv ranged from 3.4 to 8.5 mV. No mismatch samples were run at ss or ff.

## Random jitter

model/receiver.py has receive_jitter(header, netlist, run_dir, vdd), which the model's budget calls at each corner. It runs benches/receive_noise.sp with the corner's header and cells. The deck holds the DQ pad with its disabled driver, the parked strobe pads and vref_gen, rx_sbd and sampler_bank as its load. A DC sweep finds the DQ level at which dn equals dp, which is the bias of a crossing. The sweep takes 10 mV points from 0.8 to 1.0 V: every point needs gmin stepping with the bank's latches parked, and at ff 2 mV points took 169 s where 10 mV points take 32 s, with the crossing 14 uV and the noise density at most 0.004% away (plain runs of the CI run's ff deck). A .noise run there gives the density of v(dn) − v(dp) from 1 MHz to 20 GHz, and a transient with the 200 ps edges of the threshold bench gives the slope of dp − dn at its zero crossing for a rising and a falling edge. The function integrates the density from 1 MHz to 10 GHz and divides the rms voltage by the smaller of the two slopes. Noise below 1 MHz moves the threshold for many bursts at once and is carried as offset.

The later stages cannot be linearised at this bias, because the b1/b2 pair holds them latched. Their share is divided by the first stage's gain (5 at ss, 6 at tt, 7 at ff), and it is left out. The deck sets the sparse solver, since KLU gives wrong .noise results in ngspice. The pad's ESD nfets (esd_nfet_g5v0d10v5) have their gates at vss and are off here, and a per-device summary at tt showed no negative contribution. The kit gives a fully-on device of that type negative thermal noise, so the function stops on any negative density rather than let it lower the total.

| Figure (receive_jitter with the corner's header and the cells of spice/) | tt | ss | ff |
|---|---|---|---|
| rj_fs, random jitter (fs rms) | 154.7 | 183.5 | 129.6 |
| first-stage gain, dp − dn per volt at the pad, 1 MHz | 5.97 | 4.98 | 7.24 |
| slope of dp − dn at its crossing, rising / falling input (mV/ps) | 22.6 / 14.1 | 19.5 / 12.5 | 26.5 / 15.9 |
| pad slope at the crossing, rising / falling (mV/ps) | 8.9 / 9.0 | 8.5 / 8.6 | 9.4 / 9.4 |

The falling edge has the smaller slope at dp − dn at every corner and sets the figure. The integrated noise at dp − dn is about 2.2 mV rms at tt, and a per-device summary put almost all of it in the two input pairs.

## Design failures

The first form was the classic Bazes amplifier, with the tail gates on the drain of the inp side. In the transient testbench at tt the tails shut off whenever inp rested at a rail (8 µA static), so each edge started from a starved state. Delay was 300 to 420 ps, the falling-edge delay changed by 34 ps between runs and 1010, and the duty cycle was 40%. The tails were moved to the common mode of a resistor-loaded fully differential stage.

With standard-Vt devices in that stage, the DC sweep at tt put the tails at 19 µA, because their threshold (about 0.74 V) was close to the common-mode level, and dp and dn moved by only about 0.2 V. Low-Vt devices were used for the pair and tails.

A 37 kΩ xhigh_po load gave dp and the tail nodes a tail that crept for several nanoseconds, and the falling-edge delay varied by 11.6 ps with the pattern. The load was cut to about 9 kΩ of high_po.

The dn-to-dp lead left out and outb 55 ps apart. Cross-coupled pairs that included the first inverter outputs, which are driven by the partial swing of dp and dn, made the rising and falling delays differ by 57 ps (duty cycle 45%). The first inverters were given equal n and p widths, and the cross-coupled pairs were moved to the full-swing nodes b1/b2 and out/outb, which brought the skew to about 6 ps and the duty cycle to 50%. A full-strength pair at the outputs was also tried and raised the skew to 10.7 ps, so it was left at half strength.

With 1 um first inverters, mismatch sample 2 shifted the rising-edge delay by 10 ps. Widening them to 2 um cut the shift to between 3 and 5 ps.

The sampler offset rows moved the offset that decides a bit to this block. With the earlier sizing, 16 mismatch samples of the threshold bench at tt gave +16.8 and -16.2 mV at worst (sigma near 10 mV), and its rising and falling delays at ss differed by 15.4 ps at out and 21.0 ps at the out−outb crossing. Widening both pairs to four times their area (n 6/0.3 um, p 8/0.5 um) cut the sigma to 6.7 mV (16 samples, with the earlier vref_gen) and balanced ss within 5 ps, but made every rising delay about 20 ps longer. Its first sampler bench runs gave 5.95, 8.00 and 6.19 mV at tt, ss and ff with 11.4, 15.5 and 12.3 mV of hysteresis. On a slow ramp at tt out switched at +0.2 mV and outb only at +3.5 mV. The two chains alone tripped at -28 and +32 mV, because 2/2 um first inverters trip well above the pair's balance level of 0.72 V, and only the two cross-coupled pairs held them together.

Several fixes of the chains were tried with the threshold bench. Stronger first-inverter nfets (4/1 um) aligned the chains within 2.5 mV but left the rising edge 63 ps behind the falling one at tt. A fourfold p tail raised the common mode to the trip point of 2/2 um inverters, and left the falling edge 18 ps late at ss and out and outb up to 90 ps apart at ff. Two-inverter chains, a second resistor-loaded stage, and a second stage of two mirrored self-biased amplifiers all kept or worsened the dn-to-dp lead. The self-biased amplifiers starved because the first stage swings about 1.2 V, which turns one of their tails off at rest (521 ps rising delay at tt). An NMOS pair with a mirrored tail and resistor loads to both rails gave nearly equal rest swings but 13 to 21 mV of hysteresis and 270 to 490 ps of delay. Low-Vt first-inverter nfets with the half-strength b1/b2 pair and no output pair, the design above, gave the figures in Results.

The rise and fall balance still moves with temperature. With the widened pairs and the earlier inverters, the tt process gave -52, -30 and -8 ps (falling minus rising at out) at -40, 27 and 105 °C. The tails run close to the linear region at the balance point, and the rest state with inp low swings dp and dn further (1.3 V) than the one with inp high (0.8 V), so the rising edge has further to go when it is cold. A balance within 3 ps at every corner needs a first stage whose rest swings are equal in both states, and that is not done.

## Skew against VREF and supply

With the dies' supplies crossed, VREF follows the transmitting die and sits about 87 mV from this block's own vdd/2 (vref_txhigh_mv = +87.3 mV and vref_txlow_mv = −86.5 mV in `signoff sim signoff/dq_slice.toml crossed --corner tt`, schematic), and rx_sbd's falling-minus-rising delay moves with that difference. The table gives the present design's figures. The rx_threshold rows come from `signoff sim signoff/dq_slice.toml rx_threshold --corner C`. The sampler rows come from `signoff sim signoff/dq_slice.toml sampler --corner C -j 1 --samples 0`. crossed_ps and crossed_early_ps scored at out alone come from sim/supplies.py's crossed_supply, called directly with a header from sim/crossed.py's header_text at the locked corner's process, supply, temperature and passives. The bench now scores each DQ edge at the out−outb crossing, where the samplers decide, and that scoring was run at tt only (`signoff sim signoff/dq_slice.toml crossed --corner tt`). All are schematic runs.

| Figure | tt | ss | ff |
|---|---|---|---|
| falling minus rising at the out−outb crossing, rx_threshold (ps) | -8.7 | +10.7 | -17.3 |
| crossed_ps, latest DQ edge move, at the out−outb crossing (ps) | 25.4 | not run | not run |
| crossed_early_ps, earliest DQ edge move, at the out−outb crossing (ps) | -44.9 | not run | not run |
| crossed_ps, scored at out alone (ps) | 22.5 | 20.6 | 19.0 |
| crossed_early_ps, scored at out alone (ps) | -43.4 | -47.8 | -35.4 |
| offset_mv, sampler bench (mV) | 3.18 | 4.95 | 4.85 |

The crossed figures differ from those in vref_gen.md (21.2, 12.0 and 28.7 ps), which were made with the earlier sizing. In the tt run scored at the out−outb crossing, with the transmitter at 1.89 V and the receiver at 1.71 V, DQ's falling edge moves by less than 3 ps (3495.9 to 3493.1 ps) while ck0 rises at 3553.9 ps instead of 3512.2 ps, so the shift is carried by the strobe receivers' rising edges.

A copy of the rx_threshold deck at tt with a DC source in series with inn, so that the receiver's reference sits 45 mV below or above VREF, shows where the sensitivity lies (schematic, ngspice on the deck that signoff writes, copy not kept):

| inn less VREF (mV) | -45 | 0 | +45 |
|---|---|---|---|
| falling minus rising at the dn−dp crossing (ps) | +15.4 | +12.4 | +9.6 |
| falling minus rising at the out−outb crossing (ps) | +14.5 | -8.7 | -33.5 |
| dn and dp at their crossing, rising / falling input (V) | 0.89 / 0.55 | 0.86 / 0.53 | 0.84 / 0.52 |
| dp − dn at rest with inp high (V) | 0.88 | 0.78 | 0.68 |
| dn − dp at rest with inp low (V) | 1.26 | 1.30 | 1.33 |

The first stage moves by 0.065 ps per mV, which is inside the 0.1 ps per mV that the crossed term needs. The later stages add about 0.47 ps per mV. They compare dn and dp each with a fixed trip point, while the level at which dn and dp cross differs by 0.33 V between the two edges. The rest swing with inp high also shrinks as VREF rises, because the reference p device needs its Vsg above VREF and leaves the p tail about 0.12 V. A falling input therefore starts from a smaller swing and gains less overdrive after the crossing.

### Attempt 1

The three-inverter chains and the b1/b2 pair were replaced by two mirror-loaded PMOS pairs on dn and dp (pfet_01v8_lvt, 2/0.35 um), one for out and one for outb with its inputs swapped, so each output follows the sign of dp − dn. Each pair had a 4/0.5 um pfet tail mirrored from a diode-connected 2/0.5 um pfet with a res_high_po_0p35 (l = 24) to vss, 2/0.15 um nfet mirror loads, a 1/2 um inverter and the 3/6 um output inverter.

### Attempt 2

As attempt 1, with NMOS pairs (nfet_01v8_lvt, 2/0.15 um), 4/0.15 um pfet mirror loads and 4/0.5 um nfet tails mirrored from a diode-connected 2/0.5 um nfet fed through a res_high_po_0p35 (l = 16) from vdd, for a larger second-stage current and a lighter load on dn and dp.

### Attempt 3

The first stage was rebalanced and the chains kept. The p tail was made a standard-Vt pfet_01v8 of 32/0.35 um. Its higher threshold gives it less overdrive at the same gate level, so it leaves the linear region at a lower voltage across it. At tt the rest swings became 1.06 V (inp low) and 0.82 V (inp high), and the swing with inp high moved from 0.89 to 0.73 V across ±45 mV at inn.

### Results of the attempts

Delays and skews are at the out−outb crossing, except crossed_ps and crossed_early_ps, which were scored at out alone. crossed and sampler were run as for the present design, with the attempt's netlist in place of spice/rx_sbd.spice.

| Figure | present | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| delay, rising / falling input, tt (ps) | 234.6 / 225.9 | 371.8 / 390.7 | 314.6 / 274.3 | 291.3 / 221.7 |
| falling minus rising, tt (ps) | -8.7 | +18.9 | -40.3 | -69.5 |
| falling minus rising, ss (ps) | +10.7 | +32.5 | -21.0 | -27.1 |
| falling minus rising, ff (ps) | -17.3 | +12.2 | -41.6 | -79.0 |
| hysteresis, both outputs, tt (mV) | 5.5 | 10.4 | 6.0 | 2.4 |
| falling minus rising at the out−outb crossing, inn at -45 / 0 / +45 mV, tt (ps) | +14.5 / -8.7 / -33.5 | +36.9 / +18.9 / -6.0 | -13.2 / -40.3 / -71.3 | -53.8 / -69.6 / -83.7 |
| crossed_ps, tt / ss / ff (ps) | 22.5 / 20.6 / 19.0 | 30.4 / 24.0 / 19.9 | 27.4 / 41.2 / 18.6 | 63.8 / 53.4 / 50.2 |
| crossed_early_ps, tt / ss / ff (ps) | -43.4 / -47.8 / -35.4 | -44.2 / -72.0 / -36.0 | -59.1 / -60.5 / -43.6 | -83.6 / -33.4 / -91.7 |
| offset_mv, sampler bench, tt / ss / ff (mV) | 3.18 / 4.95 / 4.85 | 5.49 / 6.61 / 4.86 | 3.48 / 3.95 / 3.74 | 1.71 / 2.33 / 2.40 |
| hysteresis_mv, sampler bench, tt / ss / ff (mV) | 6.34 / 9.45 / 9.46 | 10.67 / 12.90 / 9.72 | 6.76 / 7.88 / 7.46 | 3.40 / 4.40 / 4.58 |

No attempt is better on the late side, so spice/rx_sbd.spice keeps the present design. Attempt 1 makes every falling edge late (+12 to +33 ps) and raises crossed_ps at every corner. Attempt 2 makes every falling edge early (-21 to -42 ps), which moves the skew onto the early side, and raises crossed_ps at tt and ss. Attempt 3 is worse in both. Both differential second stages kept the slope against VREF (0.48 and 0.65 ps per mV at the out−outb crossing). Their gates on dn and dp also raised the first stage's own slope in attempt 1 (0.18 ps per mV at the dn−dp crossing) and made every delay longer. In attempt 1 the time from the dn−dp crossing to the out−outb crossing on a rising input grew from 292 to 326 ps across ±45 mV at inn, while the swing before the edge changed little (1.26 to 1.33 V). The second stage responds to the overdrive after the crossing as well as to its instant, and that overdrive follows the rest swing with inp high, which is likely why it keeps the term. In attempt 3 the rising input, which needs the p side to pull dp up, became the slow one. The dn−dp crossing came 89 ps after the input crossing on a rising edge and 66 ps on a falling edge at tt, and the out−outb crossing was 70 and 79 ps later on rising edges at tt and ff. It lowered the offset and hysteresis at the samplers, the only rows it improved.

Other changes were tried with the probe at tt only. Attempt 1 with a shorter bias resistor (l = 8), 8/0.5 um tails and 4/0.15 um mirrors gave 0.64 ps per mV. A self-biased inverter on cm (1, 2 or 4 um, equal n and p widths) brought the two crossing levels to within 0.16 V (1 um) and 0.06 V (4 um) of each other but left 0.41 to 0.42 ps per mV at the out−outb crossing and raised hysteresis to 21 mV at tt and 41 mV at ss (1 um). Anti-parallel lvt nfet clamps between dn and dp (0.5 to 2 um) did not limit the swing below 0.8 V and gave 0.68 to 0.76 ps per mV. Four other sizes of the present tails gave crossed_ps of 26 to 49 ps at tt.

The late-side term needs a first stage whose rest swing with inp high does not depend on VREF, which means a p side that keeps its tail out of the linear region at 1.71 V, and a decision that does not depend on the level of the dn−dp crossing. Neither is done.

## Split at ss and -40 °C

At the crossed corners the receiver is judged on its trip points and on the split between its rising and falling delays, which must stay within 30 ps because the strobe is received on rising edges and the split moves every falling DQ edge against sample A. At ss, 1.71 V and -40 °C with high resistors and capacitors the threshold bench gives a rising delay of 649.3 ps and a falling delay of 407.7 ps, a split of 241.6 ps (`make crossed`, doc/crossed_corners.md, schematic). The trip points, at +11.8 and -11.7 mV, meet their 40 mV. The other three crossings split by 2 to 23 ps. The cause is the temperature dependence of the rise and fall balance described under Design failures. The receiver is not changed yet, and the miss stands in signoff/pending as crossed:rx_sbd:ss_cold. The lane at this crossing is recorded in the lane note.
