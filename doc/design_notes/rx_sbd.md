# rx_sbd

## Design

The receiver compares the far pad (inp) with VREF (inn) and gives complementary rail-to-rail outputs. Out is high when inp is above inn. Three identical copies are placed, one for DQ and one each for DQS_t and DQS_c, all against the same VREF, so the three paths have the same delay. The samplers of sampler_bank see rail-to-rail data from the DQ copy, so the offset that decides a bit is the offset of this block, referred to the DQ pad against VREF.

The first stage is a complementary differential pair in the manner of Bazes. An NMOS pair and a PMOS pair share their drains (dn on the inp side, dp on the inn side), and each pair has its own tail. The tails are self-biased: their gates are driven from the common mode (cm) of dp and dn, taken at the midpoint of two kit poly resistors that also form the load. A tail fed from one drain, as in the original form, turns off while inp sits at a rail. Biasing from the common mode keeps both tails on for any input level, so every edge starts from the same state. The pair and tails are low-Vt devices because the standard devices have too little headroom at 1.71 V. The pairs are wide (16/0.3 um n and 28/0.5 um p, four fingers each), so that each carries its tail current only a few tens of mV above threshold. VREF follows the memory die's supply and lies anywhere from 0.855 to 0.945 V, while this die may sit at 1.71 V. At slow process and -40 °C the low-Vt thresholds are about 0.6 V, so with VREF at 0.945 V the p pair has little more than 0.1 V of overdrive before its tail runs out of headroom, and with VREF at 0.855 V the n pair has about as little. A pair that needs more overdrive starves in one input state only, the two rest swings differ, and the rise and fall delays split (Design failures, Crossed supplies at slow process and -40 °C). The n tail is weak (5/0.15 um against the p tail's 12/0.35 um). With inp high the pad-side nfet is in triode and holds the n tail node near dn, and a weak tail keeps the common mode, and with it dn, high enough that the reference nfet stays off at fast process and -40 °C. The pair devices' area also sets the receive path's offset.

Each drain drives a chain of three inverters (dn to a1, b1 and out, dp to a2, b2 and outb). The first inverters use a low-Vt nfet and a 4 um pfet, which put their trip point at the first stage's common mode, so the two chains trip within a few mV of each other on a slow input and out rises and falls alike. The common mode of dn and dp moves with the input level, so on a fast edge one chain still trips before the other. A half-strength cross-coupled pair between b1 and b2 drives those nodes apart. The chain that trips first cannot flip its node alone, and out and outb switch together once the second chain joins. The pair also adds hysteresis, which is why it is held at half the strength of the second inverters and why there is no second pair on the outputs.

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
| xtailp | pfet_01v8_lvt | w = 12, l = 0.35, 2 fingers | p tail |
| xtailn | nfet_01v8_lvt | w = 5, l = 0.15 | n tail, weak so that the reference nfet stays off with inp high |
| xpadp, xrefp | pfet_01v8_lvt | w = 28, l = 0.5, 4 fingers | p pair, near threshold with VREF at 0.945 V on a 1.71 V die at -40 °C, and matching |
| xpadn, xrefn | nfet_01v8_lvt | w = 16, l = 0.3, 4 fingers | n pair, near threshold with VREF at 0.855 V, and matching |
| xloadp, xloadn | res_high_po_0p35 | l = 8 | 8.9 kΩ at tt (10.3 kΩ at ss, 7.7 kΩ at ff) |
| xinv1n_* | nfet_01v8_lvt | w = 2 | trip point at the first stage's common mode |
| xinv1p_* | pfet_01v8 | w = 4 | the same |
| xinv2* | nfet/pfet_01v8 | 3 / 6 | |
| xlat*_b1, xlat*_b2 | nfet/pfet_01v8 | 1.5 / 3 | half-strength b1/b2 pair |
| xinv3* | nfet/pfet_01v8 | 3 / 6 | drives a sampler_bank data replica (about 20 fF) plus wire |

The junction areas of the fingered devices assume shared inner diffusions. The wire loads are estimates: 3 fF on inp for the route from the pad, 2 fF on inn, 1 fF on each of dp and dn, and 5 fF on each output for about 50 um of route towards the sampler bank or the DLL.

## Testbenches

All figures are from schematic runs in ngspice with the corner headers that signoff writes (tt, ss, ff), with junction areas and estimated wire loads.

benches/rx_threshold.sp holds rx_sbd alone. A PWL source drives the DQ pad block (with its disabled tx_predrv and tx_drv) through 50 Ω. VREF comes from vref_gen, whose legs are fed by the parked strobe (DQS_t low and DQS_c high, each through 50 Ω and a pad block). Each output is loaded by the input stage of a sampler_bank data replica (3.2/7.5 um at l = 0.3). One rising and one falling edge of 200 ps from rail to rail (about 9 mV/ps at the pad) give the delays, from the crossing of inp with VREF to out at vdd/2 and to the crossing of out and outb. A triangle of ±40 mV about vdd/2 at 0.4 mV/ns then gives the trip points of out and of outb in each direction. Hysteresis is the span from the later of the two rising trip points to the earlier of the two falling ones, because a sampler needs both outputs to have switched. The bench is listed in signoff/dq_slice.toml as rx_threshold with no row, and runs with `signoff sim signoff/dq_slice.toml rx_threshold --corner C`.

benches/sampler_offset.sp (bench sampler) is described under Offset at the samplers below, and benches/receive_noise.sp under Random jitter.

## Results

The table gives the threshold bench (`signoff sim signoff/dq_slice.toml rx_threshold --corner C`, schematic) with the parked-strobe VREF.

| Figure | tt | ss | ff |
|---|---|---|---|
| delay, rising input, inp to out (ps) | 193.0 | 242.2 | 149.6 |
| delay, falling input, inp to out (ps) | 183.7 | 255.4 | 132.3 |
| falling minus rising, out (ps) | -9.3 | +13.2 | -17.3 |
| delay, rising input, to out−outb crossing (ps) | 177.7 | 220.4 | 139.5 |
| delay, falling input, to out−outb crossing (ps) | 174.6 | 243.6 | 124.8 |
| falling minus rising, out−outb crossing (ps) | -3.2 | +23.2 | -14.7 |
| hysteresis, both outputs (mV) | 4.5 | 2.6 | 7.4 |
| systematic offset, mean of the two directions (mV) | +0.06 | +0.03 | +0.09 |

At tt and ff the rising input is the slower one and at ss the falling one. The out−outb crossing, which the DQ samplers see, comes 10 to 22 ps before out's own rising edge, which the strobe receivers give the DLL and the phase buffers. The skew bench from the pads to each sampler is the figure that the timing budget takes.

The static supply current at tt, from a DC operating point with VREF held at vdd/2, is 186.2 µA with inp low and 151.3 µA with inp high. The duty cycle, pattern-dependent delay, kickback and input capacitance were not measured on this sizing.

## Offset at the samplers

benches/sampler_offset.sp (bench sampler) runs from the DQ pad through the pad block with its disabled driver, rx_sbd against vref_gen fed by the parked strobe pads, and sampler_bank. The bank is clocked at 800 MHz by four phases driven through 150 Ω with 75 ps edges, and each qX and ckX_o carries the input devices of an rx_deser4 (the clock inverter and the d stage of its first flop). The DQ pad is moved slowly up and then down through VREF. A coarse pass at 4 mV/ns from -80 to +80 mV places a window for each direction, and a fine pass at 0.36 mV/ns (0.45 mV per sampling clock) through each window gives the thresholds. A threshold is the pad voltage against VREF at the rising edge of ckX_o whose decision first flipped. The coarse pass reads late by the receiver's delay (about 10 mV at tt), so the fine window starts 20 mV below the coarse reading and ends 2 mV above it. Every fine flip must come at least one sampling clock inside its window, or the bench prints offset_mv as nan. A threshold beyond ±80 mV fails the coarse measure, which voids the run.

The bench prints threshold_up_X_mv and threshold_down_X_mv for each sampler X, offset_mv (the largest magnitude of the eight) and hysteresis_mv (the largest rising-minus-falling span of one sampler). One run takes about 65 s of CPU time.

tests/test_sampler_offset.py checks the search at tt. It runs two copies of the deck with a DC source of +15 mV and -15 mV in series between VREF and the receiver's inn, and requires every printed threshold to move by 15 mV within 1 mV, taken as half the span between the two runs. The 1 mV allows for the receiver's hysteresis, which changes with its reference level, and for the fine pass's steps of 0.45 mV. The test also runs the deck's own report on given thresholds, so that offset_mv must pick the worst of unequal thresholds in either direction and either sampler order, and a flip outside its window, a missing figure or a garbled one must fail. It takes about 140 s of CPU time.

| Figure (`signoff sim signoff/dq_slice.toml sampler --corner C -j 1 --samples 0`) | tt | ss | ff |
|---|---|---|---|
| offset_mv, worst of four samplers and both directions | 2.54 | 1.62 | 4.13 |
| hysteresis_mv | 4.85 | 3.14 | 7.82 |

The four samplers agree within 0.5 mV, the resolution of the fine pass, because their inputs are rail to rail. The rows sampler_offset_corners and sampler_offset_mismatch hold offset_mv to 40 mV.

## Mismatch

Sixteen fixed-seed mismatch samples (seeds 1 to 16) of the threshold bench at tt (`signoff sim signoff/dq_slice.toml rx_threshold --corner tt --samples 16`, commit 0b24673) put every trip point of out and outb within +7.7 and -5.7 mV. The centre of each sample's hysteresis band has a sigma of 2.1 mV, against 3.5 mV with the earlier sizing.

The sampler bench over the 16 samples of the row sampler_offset_mismatch at tt (`signoff sim signoff/dq_slice.toml sampler --corner tt -j 2 --samples 16`, the same commit) gave offset_mv from 1.48 to 8.06 mV, the worst at sample 14, against the row's 40 mV (2.75 to 10.89 mV with the earlier sizing). No mismatch samples were run at ss or ff.

## Random jitter

model/receiver.py has receive_jitter(header, netlist, run_dir, vdd), which the model's budget calls at each corner. It runs benches/receive_noise.sp with the corner's header and cells. The deck holds the DQ pad with its disabled driver, the parked strobe pads and vref_gen, rx_sbd and sampler_bank as its load. A DC sweep finds the DQ level at which dn equals dp, which is the bias of a crossing. The sweep takes 10 mV points from 0.8 to 1.0 V: every point needs gmin stepping with the bank's latches parked, and at ff 2 mV points took 169 s where 10 mV points take 32 s, with the crossing 14 uV and the noise density at most 0.004% away (plain runs of the CI run's ff deck). A .noise run there gives the density of v(dn) − v(dp) from 1 MHz to 20 GHz, and a transient with the 200 ps edges of the threshold bench gives the slope of dp − dn at its zero crossing for a rising and a falling edge. The function integrates the density from 1 MHz to 10 GHz and divides the rms voltage by the smaller of the two slopes. Noise below 1 MHz moves the threshold for many bursts at once and is carried as offset.

The later stages cannot be linearised at this bias, because the b1/b2 pair holds them latched. Their share is divided by the first stage's gain (11 to 15 at the three corners), and it is left out. The deck sets the sparse solver, since KLU gives wrong .noise results in ngspice. The pad's ESD nfets (esd_nfet_g5v0d10v5) have their gates at vss and are off here, and a per-device summary at tt showed no negative contribution. The kit gives a fully-on device of that type negative thermal noise, so the function stops on any negative density rather than let it lower the total.

| Figure (receive_jitter in the model bench, `signoff sim signoff/dq_slice.toml model --corner C`, commit 0b24673) | tt | ss | ff |
|---|---|---|---|
| rj_fs, random jitter (fs rms) | 136.0 | 140.9 | 114.4 |
| first-stage gain, dp − dn per volt at the pad, 1 MHz | 12.9 | 11.1 | 14.9 |
| slope of dp − dn at its crossing, rising / falling input (mV/ps) | 36.9 / 17.8 | 33.8 / 18.0 | 44.2 / 20.0 |
| pad slope at the crossing, rising / falling (mV/ps) | 8.7 / 8.9 | 8.3 / 8.5 | 9.1 / 9.2 |

The falling edge has the smaller slope at dp − dn at every corner and sets the figure. With the earlier sizing rj_fs was 154.7, 183.5 and 129.6 fs with a first-stage gain of 5 to 7. The per-device noise summary was made on the earlier sizing, where almost all of the noise came from the two input pairs, and was not repeated.

## Skew against VREF and supply

With the dies' supplies crossed, VREF follows the transmitting die and sits about 87 mV from this block's own vdd/2 (vref_txhigh_mv = +88.3 mV and vref_txlow_mv = −84.4 mV in `signoff sim signoff/dq_slice.toml crossed --corner tt`, schematic). The same run scores each DQ edge at the out−outb crossing of its receiver against the rising crossing of the strobe receivers' out. The latest DQ edge move is crossed_ps = 20.1 ps and the earliest crossed_early_ps = −20.3 ps, both on falling DQ edges (transmitter low and high), against 25.4 and −44.9 ps with the earlier sizing. ss and ff were not run with this sizing outside the model bench, which runs the same bench at each corner.

## Crossed corners and crossed supplies

At the crossed corners of doc/crossed_corners.md the threshold bench must keep both trip points within 40 mV of VREF and the rising and falling delays within 30 ps of each other, because the strobe is received on rising edges and the split moves every falling DQ edge against sample A. With the present sizing every crossing meets it (`make crossed` at commit 0b24673, doc/crossed_corners.md). At ss, 1.71 V and -40 °C the rising and falling delays are 268.6 and 264.9 ps and the trip points +3.6 and +2.0 mV, and at the other three crossings the delays lie within 22 ps of each other.

With the supplies crossed the strobe receivers must still give the DLL a clock it can pass and the DQ receiver a split the picker can take. `make crossed-train` runs the strobe half of the lane and the real training logic at slow and fast process, at -40 and 105 °C, with either die at 1.71 or 1.89 V (doc/crossed_training.md). At commit 0b24673 every one of its twelve cases locks, in 137 to 263 word clocks, with ck0 high for 536 to 640 ps of the 625 ps half period. At ss and -40 °C with the memory die at 1.89 V it locks in 164 word clocks with ck0 high for 536 ps. The lane at ss and -40 °C reads all 128 bits right with the memory die at 1.71, 1.80 and 1.89 V (doc/lane_cold.md). There the strobe receivers' shorter high phase leaves rx_deser4's enable too little time, and the 0° or 180° deserialiser takes it a period late, which moves only its word clock's rising edge (rx_deser4 note).

## Design failures

The first form was the classic Bazes amplifier, with the tail gates on the drain of the inp side. In the transient testbench at tt the tails shut off whenever inp rested at a rail (8 µA static), so each edge started from a starved state. Delay was 300 to 420 ps, the falling-edge delay changed by 34 ps between runs and 1010, and the duty cycle was 40%. The tails were moved to the common mode of a resistor-loaded fully differential stage.

With standard-Vt devices in that stage, the DC sweep at tt put the tails at 19 µA, because their threshold (about 0.74 V) was close to the common-mode level, and dp and dn moved by only about 0.2 V. Low-Vt devices were used for the pair and tails.

A 37 kΩ xhigh_po load gave dp and the tail nodes a tail that crept for several nanoseconds, and the falling-edge delay varied by 11.6 ps with the pattern. The load was cut to about 9 kΩ of high_po.

The dn-to-dp lead left out and outb 55 ps apart. Cross-coupled pairs that included the first inverter outputs, which are driven by the partial swing of dp and dn, made the rising and falling delays differ by 57 ps (duty cycle 45%). The first inverters were given equal n and p widths, and the cross-coupled pairs were moved to the full-swing nodes b1/b2 and out/outb, which brought the skew to about 6 ps and the duty cycle to 50%. A full-strength pair at the outputs was also tried and raised the skew to 10.7 ps, so it was left at half strength.

With 1 um first inverters, mismatch sample 2 shifted the rising-edge delay by 10 ps. Widening them to 2 um cut the shift to between 3 and 5 ps.

The sampler offset rows moved the offset that decides a bit to this block. With the earlier sizing, 16 mismatch samples of the threshold bench at tt gave +16.8 and -16.2 mV at worst (sigma near 10 mV), and its rising and falling delays at ss differed by 15.4 ps at out and 21.0 ps at the out−outb crossing. Widening both pairs to four times their area (n 6/0.3 um, p 8/0.5 um) cut the sigma to 6.7 mV (16 samples, with the earlier vref_gen) and balanced ss within 5 ps, but made every rising delay about 20 ps longer. Its first sampler bench runs gave 5.95, 8.00 and 6.19 mV at tt, ss and ff with 11.4, 15.5 and 12.3 mV of hysteresis. On a slow ramp at tt out switched at +0.2 mV and outb only at +3.5 mV. The two chains alone tripped at -28 and +32 mV, because 2/2 um first inverters trip well above the pair's balance level of 0.72 V, and only the two cross-coupled pairs held them together.

Several fixes of the chains were tried with the threshold bench. Stronger first-inverter nfets (4/1 um) aligned the chains within 2.5 mV but left the rising edge 63 ps behind the falling one at tt. A fourfold p tail raised the common mode to the trip point of 2/2 um inverters, and left the falling edge 18 ps late at ss and out and outb up to 90 ps apart at ff. Two-inverter chains, a second resistor-loaded stage, and a second stage of two mirrored self-biased amplifiers all kept or worsened the dn-to-dp lead. The self-biased amplifiers starved because the first stage swings about 1.2 V, which turns one of their tails off at rest (521 ps rising delay at tt). An NMOS pair with a mirrored tail and resistor loads to both rails gave nearly equal rest swings but 13 to 21 mV of hysteresis and 270 to 490 ps of delay. Low-Vt first-inverter nfets with the half-strength b1/b2 pair and no output pair, the design above, gave the figures in Results.

The rise and fall balance moved with temperature. With the 6/0.3 and 8/0.5 um pairs and the earlier inverters, the tt process gave -52, -30 and -8 ps (falling minus rising at out) at -40, 27 and 105 °C. The tails run close to the linear region at the balance point, and the rest state with inp low swings dp and dn further (1.3 V) than the one with inp high (0.8 V), so the rising edge has further to go when it is cold. A first stage whose rest swings are equal in both states was needed, which the widened pairs below give at ss and -40 °C.

### Crossed supplies at slow process and -40 °C

With the earlier sizing the threshold bench gave a rising delay of 649.3 ps and a falling delay of 407.7 ps at ss, 1.71 V and -40 °C with high resistors and capacitors (`make crossed`), and with the memory die above this die's supply the split grew until the strobe was lost. benches/crossed_supply.sp at that condition, with the transmitting supply raised (schematic), gave the following:

| Memory die (V) | VREF (V) | ck0 high time (ps) | DQ delay to the out−outb crossing, rising / falling input (ps) |
|---|---|---|---|
| 1.71 | 0.855 | 424 | 583 to 588 / 423 to 429 |
| 1.80 | 0.898 | 284 | 697 to 713 / 366 to 416 |
| 1.89 | 0.942 | 132 | 800 to 884 / 202 to 359 |

The current-starved dll_stage swallowed pulses that short and dll_pd never saw stage 2's edge. On benches/strobe_train.sp training ended late at code 0 after 20 word clocks with the memory die at 1.89 V (ck0 high 126 ps) and early at code 31 after 299 with it at 1.80 V (272 ps), and the lane with the memory die at 1.89 V loaded no frame (`make crossed-train` at commit 326b37c and `make lane-cold` at 8fe5e8e, schematic, the sampler bank on its extraction).

The cause is the p pair's headroom. At ss and -40 °C the low-Vt p threshold is about 0.6 V, so with VREF at 0.942 V the reference p device needs its source above about 1.6 V, which leaves the p tail less than 0.1 V on a 1.71 V die. In the state with inp high the p pair and, through the common mode, the n tail then carried almost nothing (19 µA from the supply against 53 µA with inp low, in a DC operating point), dp stood only 0.19 V above dn, and a rising input had to start from that small swing.

Three other first stages were tried on the crossed-supply bench and on the threshold bench (schematic):

1. An n pair alone, with pfet_01v8_lvt loads whose gates took cm. The rest swings became equal in both states and independent of VREF (0.34 and 0.39 V at ss and -40 °C), and the strobe's high time stayed between 670 and 770 ps at every crossing. Every falling input was 50 to 140 ps slower than a rising one, however, 96 ps at tt. A falling input couples the pad device's channel, which is formed while inp is high, into dn and the tail node, the common mode dips and the cm-fed tail slows the recovery. A sweep of 48 sizes of pair, tail, loads and resistors left at least 136 ps of split at some condition.
2. The same with cm filtered through a 115 kΩ xhigh_po resistor into a 200 fF MIM capacitor before the tail and load gates. The bias then followed the pattern, and the strobe's high time varied from cycle to cycle by up to 300 ps.
3. The same with the n tail from its own diode-connected reference fed through a resistor from vdd. The tail left saturation in one state, and the rest swings differed again.

The fix keeps the complementary self-biased stage and widens it, as described under Design, so that each pair conducts its tail current close to threshold at either end of VREF's range. The sizes were found with the crossed-supply bench and the threshold bench at the locked corners and at ss and -40 °C (schematic), and three intermediate sizings failed on the way:

1. With the n pair at 16/0.3 um, the p pair at 24/0.5 um and the n tail at 16/0.15 um, the rising input at ff and -40 °C came 156 ps after the falling one on the threshold bench's 200 ps edges. With inp high the pad-side nfet held the n tail node near dn at 0.15 to 0.3 V, the reference nfet stayed on and pulled dp back down after the crossing, and b1 and b2 were both low for about 60 ps.
2. With the n tail at 10/0.15 um the threshold bench was within 25 ps everywhere, but `make skew` stopped at ff on mismatch sample 6. There the same pull-back returned the DQ receiver's outputs to their old state for more than 100 ps after a rising edge, and no bracket of ±100 ps held the decision. After a rising edge dp − dn fell back to 0.17 V at ff and -40 °C on 80 ps edges (0.65 V with the earlier sizing). The n tail was cut to 5/0.15 um and the p pair widened to 28/0.5 um, which keeps that margin at 0.54 V.
3. That stage set its common mode above the first inverters' trip point, so out's rising delay was 29 ps longer than its falling delay at tt, and the DLL loop bench (benches/dll_loop.sp at the held code plus 2) read early where it must read late at tt, ss and ff. A 4 um pfet in the first inverters moved the trip point up to the common mode and the loop bench reads early at minus 2 and late at plus 2 at every corner.

With the present sizing the crossed-supply bench at ss, 1.71 V and -40 °C gives:

| Memory die (V) | VREF (V) | ck0 high time (ps) | DQ delay to the out−outb crossing, rising / falling input (ps) |
|---|---|---|---|
| 1.71 | 0.856 | 575 | 245 to 247 / 203 to 273 |
| 1.80 | 0.899 | 554 | 261 to 263 / 188 to 255 |
| 1.89 | 0.943 | 538 | 277 to 281 / 183 to 214 |

The two falling edges of the bench's pattern differ by up to 70 ps at ss and -40 °C, the first after a single high bit and the second after two, because the stage settles slowly with inp high there. In the bench's runs at tt, at 105 °C and at ff and -40 °C, with either die at 1.71 or 1.89 V, they differ by at most 5 ps. The receiver draws about twice the static current of the earlier sizing (186 against 89 µA at tt with inp low), and the pad sees the larger gate area of the pairs.

### Skew against VREF on the earlier sizing

With the dies' supplies crossed, VREF follows the transmitting die and sits about 87 mV from this block's own vdd/2 (vref_txhigh_mv = +87.3 mV and vref_txlow_mv = −86.5 mV in `signoff sim signoff/dq_slice.toml crossed --corner tt`, schematic), and rx_sbd's falling-minus-rising delay moves with that difference. The figures of this subsection are those of the earlier sizing (n pair 6/0.3 um, p pair 8/0.5 um, n tail 5.2/0.15 um, p tail 4/0.35 um). The rx_threshold rows come from `signoff sim signoff/dq_slice.toml rx_threshold --corner C`. The sampler rows come from `signoff sim signoff/dq_slice.toml sampler --corner C -j 1 --samples 0`. crossed_ps and crossed_early_ps scored at out alone come from sim/supplies.py's crossed_supply, called directly with a header from sim/crossed.py's header_text at the locked corner's process, supply, temperature and passives. The bench now scores each DQ edge at the out−outb crossing, where the samplers decide, and that scoring was run at tt only (`signoff sim signoff/dq_slice.toml crossed --corner tt`). All are schematic runs.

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

#### Attempt 1

The three-inverter chains and the b1/b2 pair were replaced by two mirror-loaded PMOS pairs on dn and dp (pfet_01v8_lvt, 2/0.35 um), one for out and one for outb with its inputs swapped, so each output follows the sign of dp − dn. Each pair had a 4/0.5 um pfet tail mirrored from a diode-connected 2/0.5 um pfet with a res_high_po_0p35 (l = 24) to vss, 2/0.15 um nfet mirror loads, a 1/2 um inverter and the 3/6 um output inverter.

#### Attempt 2

As attempt 1, with NMOS pairs (nfet_01v8_lvt, 2/0.15 um), 4/0.15 um pfet mirror loads and 4/0.5 um nfet tails mirrored from a diode-connected 2/0.5 um nfet fed through a res_high_po_0p35 (l = 16) from vdd, for a larger second-stage current and a lighter load on dn and dp.

#### Attempt 3

The first stage was rebalanced and the chains kept. The p tail was made a standard-Vt pfet_01v8 of 32/0.35 um. Its higher threshold gives it less overdrive at the same gate level, so it leaves the linear region at a lower voltage across it. At tt the rest swings became 1.06 V (inp low) and 0.82 V (inp high), and the swing with inp high moved from 0.89 to 0.73 V across ±45 mV at inn.

#### Results of the attempts

Delays and skews are at the out−outb crossing, except crossed_ps and crossed_early_ps, which were scored at out alone. crossed and sampler were run as for the present design, with the attempt's netlist in place of spice/rx_sbd.spice.

| Figure | earlier sizing | attempt 1 | attempt 2 | attempt 3 |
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

No attempt is better on the late side, so spice/rx_sbd.spice kept the earlier sizing. Attempt 1 makes every falling edge late (+12 to +33 ps) and raises crossed_ps at every corner. Attempt 2 makes every falling edge early (-21 to -42 ps), which moves the skew onto the early side, and raises crossed_ps at tt and ss. Attempt 3 is worse in both. Both differential second stages kept the slope against VREF (0.48 and 0.65 ps per mV at the out−outb crossing). Their gates on dn and dp also raised the first stage's own slope in attempt 1 (0.18 ps per mV at the dn−dp crossing) and made every delay longer. In attempt 1 the time from the dn−dp crossing to the out−outb crossing on a rising input grew from 292 to 326 ps across ±45 mV at inn, while the swing before the edge changed little (1.26 to 1.33 V). The second stage responds to the overdrive after the crossing as well as to its instant, and that overdrive follows the rest swing with inp high, which is likely why it keeps the term. In attempt 3 the rising input, which needs the p side to pull dp up, became the slow one. The dn−dp crossing came 89 ps after the input crossing on a rising edge and 66 ps on a falling edge at tt, and the out−outb crossing was 70 and 79 ps later on rising edges at tt and ff. It lowered the offset and hysteresis at the samplers, the only rows it improved.

Other changes were tried with the probe at tt only. Attempt 1 with a shorter bias resistor (l = 8), 8/0.5 um tails and 4/0.15 um mirrors gave 0.64 ps per mV. A self-biased inverter on cm (1, 2 or 4 um, equal n and p widths) brought the two crossing levels to within 0.16 V (1 um) and 0.06 V (4 um) of each other but left 0.41 to 0.42 ps per mV at the out−outb crossing and raised hysteresis to 21 mV at tt and 41 mV at ss (1 um). Anti-parallel lvt nfet clamps between dn and dp (0.5 to 2 um) did not limit the swing below 0.8 V and gave 0.68 to 0.76 ps per mV. Four other sizes of the present tails gave crossed_ps of 26 to 49 ps at tt.

The late-side term needs a first stage whose rest swing with inp high does not depend on VREF, which means a p side that keeps its tail out of the linear region at 1.71 V, and a decision that does not depend on the level of the dn−dp crossing. The widened pairs below were the next step.
