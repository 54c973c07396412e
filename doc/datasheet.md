# DQ slice datasheet

## Design

The slice is the DQ read and write data path of one byte (eight DQ and DBI) of an HBM2-style memory controller on SKY130. Each pin runs at 1.6 Gb/s, single-ended and unterminated, and reads are clocked by a forwarded differential strobe (DQS_t, DQS_c) at 800 MHz. It works from a 1.8 V ±5% supply over -40 to 105 °C. The controller side takes a 16-bit word per pin at 100 MHz and returns the 16-bit read word with a picked-phase code for every bit. The receiver is semi-blind and takes two samples per bit, at the four strobe phases 0°, 90°, 180° and 270°. A burst-mode phase picker in the logic chooses which sample of each bit it keeps, from the first word of every burst, with no data preamble. The strobe sets the frequency and the word framing, and the picker absorbs DQ-to-strobe phase steps inside ±0.5 UI (see Phase picker for the range that is held). The write path is a TSPC serialiser, a half-rate mux, a pre-driver and a push-pull driver with kit poly series resistors.

Every block is simulated at the three corners below.

| Corner | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|
| tt | 1.80 V | 27 °C | typical |
| ss | 1.71 V | 105 °C | high |
| ff | 1.89 V | -40 °C | low |

One UI is 625 ps and one strobe period (T) is 1.25 ns.

## Results

Each row of the specification is judged by `signoff run signoff/dq_slice.toml` at the three corners, and the drawn sampler bank also by signoff/sampler_bank.toml. The lane, model and sampler rows come from single-bench runs of commit 0b24673 (`signoff sim signoff/dq_slice.toml BENCH --corner C`, and `--samples 16` at tt for the mismatch row), made after rx_sbd's input pairs were widened. The other rows come from the release runs of commit b9d1f5b (`signoff run signoff/dq_slice.toml --release` and `signoff run signoff/sampler_bank.toml --release`), made in the fresh clone of that commit's CI run once the CI run had passed, and the flow rows read the flow that the CI run made in the same clone. None of those benches holds rx_sbd. "Extracted" means that the run simulated the sampler bank from its extracted layout and every other block from its schematic, "model" that the figure comes from the model built on those block benches, and "RTL" that it comes from the logic in Icarus.

| Row | Specification | tt | ss | ff | Bench | Source |
|---|---|---|---|---|---|---|
| prbs_tt, prbs_corners: PRBS7 bit errors, 128 bits compared in two bursts with a 3/8 UI step | 0 | 0 | 0 | 0 | lane | extracted |
| eye_height_ss: far-pad eye height (V) | ≥ 0.9 at ss | 1.799 | 1.704 | 1.890 | lane | extracted |
| eye_width_ss: far-pad eye width (UI) | ≥ 0.75 at ss | 0.967 | 0.972 | 0.959 | lane | extracted |
| energy: energy per data bit with an eighth of the strobe path (pJ) | ≤ 12 at tt | 7.33 | 6.68 | 8.06 | lane | extracted |
| model_eye: model against transistors, eye height / width (%) | ≤ 20 | 0.04 / 2.3 | 0.11 / 1.9 | 0.05 / 3.5 | lane | model and extracted |
| write latency, clk edge that takes wdata to bit 0 at the tx_ser4 output (ck800 periods) | 20 | 20 | 20 | 20 | lane (write_latency_periods) | extracted |
| clkdiv_first_edge (own row): first clk200 rise, ck800 edges after clk's rising edge | 1 | 1 | 1 | 1 | clkdiv | schematic |
| clkdiv_skew_early, clkdiv_skew_late (own rows): clk lead / lag against ck800 at the divider's pins with that start kept (ps) | ≥ 400 | 650 / 550 | 700 / 500 | 650 / 549 | clkdiv | schematic |
| clkdiv_en_anywhere, clkdiv_stopped_low, clkdiv_stopped_high (own rows): en arrivals off 8n+1, first edge after ck held low / high for 1 µs | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 | clkdiv | schematic |
| driver_impedance: pull-up / pull-down at mid-swing (Ω) | 30 to 70 | 47.7 / 47.6 | 55.6 / 60.3 | 40.5 / 34.7 | model (drv_impedance) | schematic |
| dll_min_ss: DLL stage at code 0 (ps) | ≤ 290 at ss | 184.7 | 241.0 | 145.0 | model (dll_curve) | schematic |
| dll_max_ff: DLL stage at code 31 (ps) | ≥ 340 at ff | 452.3 | 524.0 | 380.4 | model (dll_curve) | schematic |
| dll_step_ss: largest step (ps) | ≤ 25 at ss | 9.0 | 10.3 | 8.3 | model (dll_curve) | schematic |
| dll_monotonic: steps that do not rise | 0 | 0 | 0 | 0 | model (dll_curve) | schematic |
| sampler_offset_corners: offset at the DQ pad against VREF (mV) | ≤ 40 | 2.54 | 1.62 | 4.13 | sampler | extracted |
| sampler_offset_mismatch: worst of 16 fixed-seed mismatch samples (mV) | ≤ 40 | 8.06 | not run | not run | sampler | extracted |
| training: word clocks from reset to trained | ≤ 2000 | 182 | 119 | 245 | model | model and RTL |
| steps: first bursts read with no preamble, of 15 steps | 15 | 11 | 11 | 11 | model | model and RTL, unmet |
| sampling_instant: worst sampler against its strobe crossing (ps) | ≤ 10 | 7.79 | 8.22 | 4.85 | instant | extracted |
| bank_instant (signoff/sampler_bank.toml): worst single flip point (ps) | ≤ 10 | 8.77 | 9.20 | 5.24 | instant | extracted |
| sampler bank DRC errors / LVS | 0 / match | 0 / match, 124 devices | | | sampler_bank | layout |
| logic_bench, logic_cases, logic_reset: failures / cases / unknown outputs | 0 / ≥ 7 / 0 | 0 / 32 / 0 | | | logic | RTL |
| flow_route: routing violations after the stock OpenROAD flow | 0 | 0 | | | flow | routed logic |
| flow_slack_slow: worst setup or hold slack at slow, ss_100C_1v60, 5% derate (ns) | ≥ 0 | 0.189 | | | flow | routed and extracted logic |
| flow_slack_fast: worst setup or hold slack at fast, ff_n40C_1v95, 5% derate (ns) | ≥ 0 | 0.056 | | | flow | routed and extracted logic |
| margin (stretch): margin at the worst picked phase (UI) | ≥ 0.05 | -0.085 | -0.104 | -0.079 | model | model, estimate |
| wake_drift (stretch): first burst after a 50 °C drift with no retraining | 1 | 0 | 0 | 0 | model | model |

The flow rows sit in the tt column because the flow bench runs no corner of its own and times the slow and fast Liberty corners in one run (Logic implementation). The flow figures come from the flow of the CI run of b9d1f5b (Logic implementation). The steps row is out of reach on the model (Timing budget) and stands in signoff/pending with its recorded attempts. The stretch rows are printed and gate nothing. margin_ui assumes Gaussian random jitter at an estimated 1e-12 (7 σ a side), made of the DQ receiver's rj_fs (0.136, 0.141 and 0.114 ps rms at tt, ss and ff, commit 0b24673) and an equal strobe receiver in quadrature, and on the early side the ck800 period jitter of 1 ps rms an edge. The ck800 duty-cycle error of 5 ps, the receive mismatch at three sigma of 16 samples, ISI, crosstalk, bounce and the crossed supplies are taken at their worst. wake_drift_ok is judged with the same terms after a 50 °C drift. No error rate was measured: the lane compares 128 bits a corner, and ngspice's devices are silent in transient.

## Plots

`make plots` draws the eyes, the bathtub and the training trace from the folders of a finished signoff run of dq_slice, and names that run in each title. The plots below come from the CI run of commit 8010375.

![far-pad eye at tt](plots/eye_tt.png) ![far-pad eye at ss](plots/eye_ss.png)

Far-pad eyes at tt and ss: the DQ pad at the receiving end of the lane bench, 128 bits of PRBS7 in two bursts folded on the bit clock, transistors with the extracted sampler bank (lane bench, CI run of 8010375).

![timing bathtub](plots/bathtub.png)

Timing bathtub at tt, ss and ff: the error rate that the model's timing budget gives for a sample placed across the bit, an estimate. The late side eats into the start of the bit and the early side into its end, each as its worst-case terms plus a Gaussian tail (the receivers' rj_fs, and on the early side the ck800 period jitter of 1 ps rms an edge), with a transition density of one half. The dotted lines are sample A at steps of ±7/16 UI (39.06 ps from either edge) and at step 0. Model, from the model bench's budget in the CI run of 8010375.

![training trace](plots/training.png)

Training from reset: code2 (solid) and code1 (dashed) of the logic at every word clock, from the release of reset to the held code (dot), at tt, ss and ff. The RTL (rtl/training.sv in tb/train_tb.sv) runs in Icarus on the model's DLL curve and detector offset and noise of each corner (model bench, CI run of 8010375), and the clock counts equal those that the model printed.

![channel loss](plots/channel_loss.png)

Channel: loss of the victim line and its near-end and far-end coupling to 5 GHz, from ngspice ac runs of the channel model with every port behind 50 Ω (`python3 -m sim.plot_channel`, channel document).

![sampler bank layout](plots/sampler_bank_layout.png)

Sampler bank layout, 88.0 by 66.1 um, drawn by layout/sampler_bank.tcl in Magic and plotted with KLayout (`make layout-plot`).

## Operating conditions

The memory die and the controller have separate supplies, each within 1.8 V ±5%. The transmit package below is the design's own assumption for a byte's share of the microbumps and the interposer's power grid up to the next decoupling. A package with less series resistance or less decoupling must be checked again with the bounce bench, because the push on the data edges grows quickly as the rails' ringing is less damped.

| Condition | Value |
|---|---|
| supply of each die | 1.71 to 1.89 V, independent of the other die |
| crossed supplies simulated | transmitter at 1.89 V with receiver at 1.71 V, and the reverse, at each corner's process and temperature |
| training from reset on the transistor strobe path | memory die and this die each at 1.71 or 1.89 V (1.80 V for the memory die as well at ss and -40 °C), at ss and ff at -40 and 105 °C and at tt (`make crossed-train`, doc/crossed_training.md) |
| transmit supply, series | 50 pH and 0.1 Ω |
| transmit ground, series | 50 pH and 0.1 Ω |
| decoupling between the transmit rails on the die, per byte | 360 pF |
| simultaneous switching | eight DQ and DBI on the same pattern |
| strobe between bursts | driven and parked, DQS_t low and DQS_c high |
| strobe parked before training starts | at least 0.55 µs |

These conditions give the following terms on the schematic. A positive move is late.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| latest DQ edge move against the strobe receivers, supplies crossed, crossed_ps (ps) | 20.1 | 17.2 | 14.4 | benches/crossed_supply.sp through crossed_supply of sim/supplies.py, DQ scored at the out−outb crossing of its receiver; tt from `signoff sim signoff/dq_slice.toml crossed --corner tt`, ss and ff from the model bench, commit 0b24673 |
| earliest DQ edge move, supplies crossed, crossed_early_ps (ps) | -20.3 | -24.6 | -15.1 | the same runs |
| VREF less the receiving die's VDD/2 at the DQ edges, transmitter high / low (mV) | +88.3 / -84.4 | not run | not run | the tt run |
| peak transmit rail bounce at the die, bounce_mv (mV) | 113.5 | 81.1 | 153.8 | benches/bounce.sp through supply_bounce of sim/supplies.py (signoff sim bounce) |
| latest push of a far-pad DQ edge by bounce, bounce_ps (ps) | 5.8 | 3.8 | 5.8 | the same run |

The samplers decide on the out−outb crossing of the DQ receiver, so crossed_ps and crossed_early_ps are scored there, against the rising crossing of the strobe receiver's out that each phase buffer sees. The crossed-supply moves are all in the falling DQ edges, because the strobe receivers switch on rising crossings against the same VREF. With the supplies crossed, VREF follows the transmitting die and sits about 87 mV from the receiving die's VDD/2, and rx_sbd's falling-minus-rising delay moves with that difference (rx_sbd design note, Skew against VREF and supply). Training from reset on dll_pd's decisions through the transistor strobe path locks within 2000 word clocks at every supply pair listed above, in 137 to 263 word clocks (`make crossed-train` at commit 0b24673, doc/crossed_training.md). At ss and -40 °C the lane reads all 128 bits right with the memory die at 1.71, 1.80 and 1.89 V (`make lane-cold` at commit acf10d0, doc/lane_cold.md). With the memory die above this die's supply the 0° or 180° rx_deser4 can take its enable a strobe period late. Its frame still loads in its own window, and only its word clock rises a period late (rx_deser4 note, Enable and word clock at ss and -40 °C).

## Timing budget

The timing budget is taken at sample A after a step of ±7/16 UI, where A sits 39.06 ps from the mean DQ crossing. The late side is the spread by which an edge can arrive after its mean crossing, and the early side the spread before it. Sample A allows 39.06 ps on each side, and the picker reads every first burst only while both sides stay within it (Phase picker). The terms are measured at the corner, each is counted once, and they add linearly. A negative rx_skew on the late side means that every A sampler samples the pad late.

| Term | Carries | Late side, tt (ps) | Early side, tt (ps) |
|---|---|---|---|
| isi_xtalk | crossing spread from ISI and both aggressors, by peak distortion on the far-pad pulse responses | 2.75 | 2.72 |
| rx_skew | worst nominal skew of the 90° and 270° samplers against the pads (benches/rx_skew.sp), with DLL stage 1 at the trained code and the extracted bank on the far tap, so it holds the held phase error, half of pd_offset_ps and the far tap against the data replica | -15.49 | 25.29 |
| rx_mismatch | three sigma of that skew over 16 mismatch samples | 18.74 | 18.74 |
| distribution | how much a nearer phase_dist tap leads (late side) or lags (early side) the far tap | 0.35 | 0.00 |
| crossed | crossed_ps on the late side, crossed_early_ps on the early side | 20.07 | 20.34 |
| duty | 0.5 d on the late side and 1.5 d on the early side of an odd bit, with d the 5 ps duty-cycle error of ck800, because dll_pd locks twice the stage at T/2 + d | 2.50 | 7.50 |
| bounce | bounce_ps | 6.31 | 6.31 |
| random | 7 × √2 × rj_fs, one side of 14 σ at 1e-12 of the DQ receiver and one strobe receiver in quadrature | 1.35 | 1.35 |
| period_jitter | 7 σ of the difference of two ck800 edges at 1 ps rms each, because the edge that ends bit i leaves one ck800 edge after the one that placed A(i) | 0.00 | 9.90 |
| total | | 36.57 | 92.14 |

The DQ edge that starts bit i and the strobe edge that places A(i) leave on the same ck800 edge, so the late side carries no ck800 jitter. The strobe receivers' noise is taken equal to the DQ receiver's rj_fs, because they are the same circuit behind the same pads, and receive_noise is run on the DQ receiver only. margin_ui is 39.06 ps less the larger of the two sides, divided by 625 ps. It assumes the random jitter above at 1e-12 and nothing else random, so any error rate read from it is an estimate.

These figures come from the model, built on block benches of the schematic with the sampler bank's extracted layout, in single-bench runs of commit 0b24673 (`signoff sim signoff/dq_slice.toml model --corner C`). Its rx_mismatch is the spread that `make skew` recorded on that commit's netlists, whose digest the model bench checked. Before rx_sbd's pairs were widened, the CI run of commit 7435e37 gave 61.76 / 99.01, 54.50 / 130.93 and 61.62 / 83.33 ps at tt, ss and ff, with crossed terms of 25.45 and 44.92 ps at tt and steps_ok of 11, 9 and 11. The widened receiver takes the crossed-supply term from 44.9 to 20.3 ps on the early side at tt, and its out−outb crossing now leads out's rising edge by 10 to 22 ps, so the A samplers sample the pad later (rx_skew -15.49 ps late, 25.29 ps early at tt). The sides at every corner are in the table below. The model design note lists every term of the earlier budgets at tt.

| Result, model, commit 0b24673 | tt | ss | ff | Specification |
|---|---|---|---|---|
| train_clocks | 182 (code 15) | 119 (code 8) | 245 (code 22) | at most 2000 |
| late / early side (ps) | 36.57 / 92.14 | 23.76 / 104.25 | 44.18 / 88.26 | 39.06 each |
| steps_ok | 11 of 15 | 11 of 15 | 11 of 15 | 15 |
| margin_ui | -0.085 UI | -0.104 UI | -0.079 UI | at least 0.05 UI (stretch) |
| wake_drift_ok | 0 | 0 | 0 | 1 (stretch) |

The steps row is out of reach on the model. Both sides exceed the 39.06 ps that sample A allows at ±7/16 UI at every corner. Three changes were measured in the model at ss, one at a time, in the earlier run with two mismatch samples.

| Attempt | Late side (ps) | Early side (ps) | steps_ok |
|---|---|---|---|
| as built | 74.38 | 135.97 | 9 |
| training holds the stage 1 code nearest (T/2 + pd_offset_ps)/2 | 71.69 | 133.28 | 9 |
| tx_predrv output stages at twice the width | 75.22 | 136.81 | 9 |
| VREF from the receiving die's rails | 59.66 | 106.25 | 11 |

The design as built reads 11 steps at every corner. The late side now fits at tt and ss (36.6 and 23.8 ps) and misses by 5.1 ps at ff, and the early side takes 88 to 104 ps, led by the receive skew (25 to 30 ps), the receive mismatch (19 to 22 ps) and the crossed supplies (15 to 25 ps). The best figure is steps_ok = 13 at ff, from a model run with the wider detector trim and the previous samplers (model note). The row stands in signoff/pending with that figure.

## Interfaces

The logic is one top level, dq_slice (rtl/dq_slice.sv), for the eight DQ pins and DBI at full width. Pin p is DQ0 to DQ7 for p = 0 to 7, and DBI is pin 8. In every word bit 0 is the first on the pad. clk must rise on a rising edge of ck800, as the controller's divider gives it. clk is also wired from the slice's clk port, ahead of the logic's clock tree, to clk of tx_clkdiv, and it must reach the divider's pins within 400 ps of ck800's rising edge, early or late. The divider keeps its start at 8n+1 for clk from 650 ps early to 499 ps late at every corner and at ss, -40 °C and ff, 105 °C (Analog blocks, tx_clkdiv note), and clk and ck800 run side by side from the slice's ports to the divider, so the same 400 ps applies at the ports less any difference between the two routes. No flop of the logic runs on ck800.

### Toward the controller

| Port | Direction | Width | Clock | Description |
|---|---|---|---|---|
| clk | in | 1 | | word clock, 100 MHz |
| rst_n | in | 1 | none | reset, active low, asserted asynchronously and released through a two-flop synchroniser on clk |
| wvalid | in | 1 | clk | wdata holds a word to write, registered at the port |
| wdata | in | 128 | clk | write word, pin p in bits 16p to 16p+15, registered at the port |
| read_en | in | 1 | clk | opens the read gate one clk later, but not before oe has been low for a clk period, ignored while training runs; low for at least three clk cycles between two reads, else the two bursts are joined (Read bursts) |
| rvalid | out | 1 | clk | rdata, rdbi and pick hold a new read word |
| rdata | out | 128 | clk | read word, pin p in bits 16p to 16p+15, DBI-decoded while CONTROL.dbi_read is set |
| rdbi | out | 16 | clk | read word of the DBI pin |
| pick | out | 288 | clk | pick code of bit i of pin p in bits 32p+2i+1 to 32p+2i (0 early B, 1 A, 2 late B) |
| psel, penable, pwrite | in | 1 each | clk | APB-style register port |
| paddr | in | 8 | clk | byte address, bits 1 and 0 ignored |
| pwdata | in | 32 | clk | write data |
| prdata | out | 32 | clk | read data, registered in the setup phase |
| pready | out | 1 | | always high, no wait states |
| pslverr | out | 1 | clk | high in the access phase for an address that holds no register |

The inputs on clk may change until 3 ns after a rising edge of clk and must then hold until the next one, and the outputs on clk settle within 7 ns of the edge that launches them, both counted from clk at the slice's registers. The same budgets hold for code1, code2 and gate.

### Toward the analog side

| Port | Direction | Width | Clock | Connects to |
|---|---|---|---|---|
| clk200 | in | 1 | | ck200 of tx_clkdiv |
| tx_div_en | out | 1 | clk falling | en of tx_clkdiv, which takes clk from the slice's clk port |
| tx_even | out | 36 | clk200 | d0 to d3 of the de tx_ser4 of pin p in bits 4p to 4p+3 (d0 at 4p) |
| tx_odd | out | 36 | clk200 | d0 to d3 of the do tx_ser4 of pin p, as tx_even |
| dqs_t_even, dqs_t_odd | out | 4 each | clk200 | d0 to d3 of the de and do tx_ser4 of the DQS_t chain |
| dqs_c_even, dqs_c_odd | out | 4 each | clk200 | the same for DQS_c |
| oe | out | 1 | clk200 | oe of every tx_predrv of the byte and its strobe |
| code1, code2 | out | 5 each | clk | code0 to code4 of dll_stage 1 and dll_stage 2 |
| pd_early | in | 1 | none | early of dll_pd, taken through two-flop synchronisers |
| gate | out | 1 | clk | the read gate of all 36 rx_deser4 |
| rx_ck200 | in | 1 | | wck of the rx_deser4 on ck0_o of DQ0 |
| rx_q0, rx_q90, rx_q180, rx_q270 | in | 36 each | rx_ck200 | q0 to q3 of the rx_deser4 on ck0_o, ck90_o, ck180_o and ck270_o of pin p in bits 4p to 4p+3 |

tx_div_en rises on the first clk falling edge after the logic's reset has ended, falls at once when rst_n is asserted, and must reach tx_clkdiv within a clk period of the falling edge that launches it. ck800 must run before tx_div_en rises. The half words and oe must reach the de register of tx_ser4 by the ck800 falling edge 4m+3.5, and the frames on rx_q0 to rx_q270 change at most 200 ps before rx_ck200 rises (Read bursts).

Every pin's rx_deserialise takes its frames on the one rx_ck200, so the nine pickers deliver the words of a burst on the same clk. The rx_deser4 of the other pins load their frames within the skew of the phase nets of that one, far inside the two strobe periods before rx_ck200 falls.

Every output comes from a flop, through at most the code mux of training or the DBI decode, and is known from the first clk edge of a reset with every input other than the clocks and rst_n undriven (Reset test).

### Modules

| Module | Function |
|---|---|
| dq_slice | top level, reset synchroniser, read gate, one rx_deserialise, phase_picker and prbs7 for each pin |
| tx_serialise | release of tx_clkdiv, 16:8 on clk200, strobe words and oe |
| dbi | DBI-AC encode on writes, decode on reads |
| training | sequencer with the strobe check, dll_lock, the settle check and the time-out |
| dll_lock | code search and split hold of the two DLL stages |
| rx_deserialise | 2:1 on rx_ck200 and the four-entry FIFO into clk |
| phase_picker | framing and a pick for every bit of a pin (Phase picker document) |
| prbs7 | PRBS7 generator and checker (x^7 + x^6 + 1), with a seed per pin |
| regs | register block |

## Registers

The registers sit on the APB-style port, at byte addresses. A read of COMMAND gives 0. Fields not listed read as 0, and writes to read-only registers are ignored.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0x00 | CONTROL | read and write | 0 | 0 dbi_write (encode writes), 1 dbi_read (decode reads), 2 prbs_write (write data from the generators), 3 prbs_check (read data into the checkers) |
| 0x04 | COMMAND | write | | 0 train (starts training again), 1 prbs_restart (returns every generator and checker to its seed and clears their counts) |
| 0x08 | STATUS | read | 0x8 | 2:0 training status, 3 training busy, 4 locked, 5 FIFO overflow of any pin (held until reset), 31:16 training clocks |
| 0x0c | DLL | read | 0 | 4:0 code1, 12:8 code2 |
| 0x10 | BITS | read | 0 | bits compared by the DQ0 checker, 20 bits, saturating |
| 0x20 + 4p | ERRORS0 to ERRORS8 | read | 0 | bit errors counted by the checker of pin p, 20 bits, saturating |
| 0x60 + 4p | PICK0 to PICK8 | read | 0x55555555 | pick codes of the last read word of pin p, bit i in bits 2i+1 and 2i |

| Training status | Meaning |
|---|---|
| 0 | busy |
| 1 | locked |
| 2 | no strobe: rx_ck200 did not run with the gate open |
| 3 | late at code 0 |
| 4 | early at code 31 |
| 5 | no settle: the detector did not report early two codes below the held code and late two codes above it |
| 6 | time-out |

With prbs_write set, every written word carries the next word of each pin's generator, and the DBI pin carries its own generator's word while dbi_write is clear. With prbs_check set, each read word is compared with the checkers' sequences after the DBI decode. The DBI pin's checker runs only while dbi_read is clear. Pin p's generator starts from the seed 0x7f XOR (0x13 p mod 128), so the lanes do not move together.

## Analog blocks

Every block is a hand-written SPICE subcircuit in spice/, listed here with its ports in subcircuit order. The DQ chain, vref_gen, the DQ receiver, sampler_bank and the four rx_deser4 run on vdd_dq. The strobe chains, the strobe receivers, both dll_stage, dll_pd and the four phase_dist run on vdd_dqs. Every figure below comes from a schematic simulation in ngspice with junction areas and estimated wire loads, except those marked as from sampler_bank's extracted layout, which is the bank that every dq_slice bench simulates.

| Block | Function | Ports | Figure | tt | ss | ff | Source |
|---|---|---|---|---|---|---|---|
| tx_clkdiv | TSPC divide-by-4 of ck800 that starts itself on clk, gives ld and ck200 | ck clk en ld ck200 vdd vss | first ck200 rise after ck800 edge, counted from clk's rising edge 8n | 8n+1 | 8n+1 | 8n+1 | benches/tx_clkdiv.sp (signoff sim clkdiv), tx_clkdiv design note, schematic |
| | | | ck200 rises, falls after ck800 edge | 4m+1, 4m+3 | 4m+1, 4m+3 | 4m+1, 4m+3 | the same run |
| | | | ck to ck200 rising (ps) | 216 | 281 | 173 | the same run |
| | | | how far clk may lead, lag ck800 at the divider's pins with the start kept at 8n+1 (ps) | 650, 549 | 700 (end of the sweep), 500 | 650, 549 | the same run |
| | | | ck to ld rising (ps) | 142 | 175 | 119 | the same run |
| tx_ser4 | 4:1 TSPC load-and-shift register, d0 first | d0 d1 d2 d3 ld ck q vdd vss | clock to q, rise and fall (ps) | 108, 133 | 142, 174 | 84, 105 | tx_ser4 design note, Results, schematic transient |
| tx_mux2 | half-rate CMOS 2:1 mux, de while ck is high | de do ck ckb y vdd vss | ck to y, rising (ps) | 133.3 | 169.8 | 104.7 | tx_mux2 design note, Results, schematic transient |
| tx_predrv | break-before-make gate drive with output enable | a oe pu_b pd vdd vss | non-overlap, a rising (ps) | 22.9 | 28.6 | 17.3 | tx_predrv design note, Results, schematic transient |
| tx_drv | push-pull driver with kit poly series resistors | pu_b pd pad vdd vss | drv_up_ohm, drv_dn_ohm (Ω) | 47.7, 47.6 | 55.6, 60.3 | 40.5, 34.7 | benches/drv_impedance.sp through the model bench (signoff sim), schematic |
| pad | pad capacitance and kit ESD diodes | pad core vdd vss | capacitance at vdd/2 (fF) | 200.7 | 227.5 | 172.7 | pad design note, Results, schematic ac run |
| vref_gen | common mode of the received strobe pair through two matched kit poly legs, MIM filter to vss, weak keeper | dqs_t dqs_c vref vdd vss | settling to 1 mV from power-up (ns) | 408 | 546 | 297 | benches/vref_settle.sp (signoff sim), schematic |
| | | | VREF error, sigma of 60 mismatch seeds (%) | 0.166 | 0.163 | 0.168 | vref_gen design note, Mismatch, DC operating point, schematic |
| rx_sbd | self-biased complementary differential receiver against VREF, low-Vt pairs (n 16/0.3 um, p 28/0.5 um) with tails biased from the load's common mode, three-inverter chains with a half-strength cross-coupled pair | inp inn out outb vdd vss | delay to the out−outb crossing, rising and falling input (ps) | 177.7, 174.6 | 220.4, 243.6 | 139.5, 124.8 | benches/rx_threshold.sp (`signoff sim signoff/dq_slice.toml rx_threshold --corner C`), commit 0b24673, schematic |
| | | | falling minus rising at the out−outb crossing (ps) | -3.2 | +23.2 | -14.7 | the same run |
| | | | hysteresis, both outputs (mV) | 4.5 | 2.6 | 7.4 | the same run |
| | | | offset at the samplers, offset_mv (mV) | 2.54 | 1.62 | 4.13 | benches/sampler_offset.sp (`signoff sim signoff/dq_slice.toml sampler --corner C -j 1 --samples 0`), commit 0b24673, extracted sampler_bank, schematic otherwise |
| | | | offset_mv, worst of 16 mismatch samples (mV) | 8.06 | not run | not run | the same bench with 16 samples at tt, the same commit |
| dll_stage | current-starved delay with a 5-bit MOS load bank | in_t in_c code0 code1 code2 code3 code4 out_t out_c vdd vss | dll_min_ps, dll_max_ps, dll_step_ps | 184.6, 452.3, 9.0 | 240.9, 524.0, 10.3 | 144.9, 380.3, 8.2 | benches/dll_curve.sp (the model bench's curve) with the real next stages, build/dev runs (dll_stage design note), schematic |
| dll_pd | StrongARM phase detector with SR latch, clocked by ck180 through a copy of the sampler phase buffer, transmission-gate trim on the stage 2 inputs | d_t d_c ck early vdd vss | pd_offset_ps, skew of stage 2's rising edge against ck at which early flips (ps) | -6.8 | -4.9 | -10.4 | benches/dll_pd_centre.sp, build/dev_pd runs (dll_pd design note), schematic |
| | | | loop_early_minus2, loop_late_plus2 | 1, 1 | 1, 1 | 1, 1 | benches/dll_loop.sp at the held code, build/dev runs (dll_pd design note), schematic |
| phase_dist | two-inverter driver of one strobe phase onto a met3 trunk with a tap for each of the nine sampler banks | in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd vss | in to the farthest tap, rising and falling (ps) | 147.6, 158.9 | 185.7, 190.9 | 119.1, 134.1 | benches/dist_residual.sp, build/dev runs (phase_dist design note), schematic |
| | | | dist_residual_ps, largest distance of a tap's delay from the data replica's (ps) | 0.86 | 1.24 | 0.54 | the same run |
| | | | the same against the extracted bank's replica (ps) | 57.9 | 73.9 | 47.2 | model bench of the CI run of 7435e37 (dist_residual_ps), extracted sampler_bank |
| sampler_bank | four StrongARM samplers with SR latches, phase buffers, and a data replica (phase_dist's driver with a MIM trunk load, then a buffer whose MIM load stands for the samplers' aperture) on d_p and d_n, drawn in Magic (88.0 by 66.1 um) | d_p d_n ph0 ph90 ph180 ph270 q0 q90 q180 q270 ck0_o ck90_o ck180_o ck270_o vdd vss | sampling instant against the strobe crossing at the phase_dist input, samplers 0, 90, 180, 270 (ps) | -7.8, -7.0, -6.6, -7.0 | +0.4, +7.8, +8.2, +7.8 | -4.9, -4.7, -4.5, -4.7 | benches/sampler_instant.sp with the byte's loads, signoff run of signoff/sampler_bank.toml in the CI run of 7435e37, extracted layout |
| | | | instant_worst_ps, worst of the four samplers (ps) | 7.79 | 8.22 | 4.85 | the same run |
| | | | edge_worst_ps, worst single flip point (ps) | 8.77 | 9.20 | 5.24 | the same run |
| | | | phase port to qX, worst of five edges (ps) | 350 | 452 | 276 | the same run |
| | | | d_p or d_n input capacitance, cin_data_ff (fF) | 11.4 | 11.1 | 11.6 | the same run |
| | | | supply energy per strobe period, data held / four DQ edges (pJ) | 1.72 / 4.03 | 1.58 / 3.65 | 1.88 / 4.55 | the same run |
| | | | wiring capacitance, each phX / each ckX_o / d_p, d_n / dp_b, dn_b (fF) | 6.45 to 6.74 / 20.2 / 4.95 / 15.2 | | | build/extracted/sampler_bank.spice of `make extract` on this tree, every capacitor on the net summed (sampler_bank note), extracted layout |
| rx_deser4 | 1:4 TSPC deserialiser with its own divide-by-4 and a static latch register | d ck gate q0 q1 q2 q3 wck vdd vss | ck falling edge to q0..q3 (ps) | 385 to 414 | 496 to 537 | 306 to 323 | rx_deser4 design note, benches/rx_deser4.sp (signoff sim deser), schematic transient |

rx_sbd's offset is given at the samplers, because the samplers see its rail-to-rail outputs and the offset that decides a bit is the receiver's, referred to the DQ pad against VREF. The four samplers agree within the 0.5 mV resolution of the search. The rows sampler_offset_corners and sampler_offset_mismatch hold offset_mv to 40 mV, and the runs above meet both.

A negative pd_offset_ps means that the loop holds twice the stage delay that much short of T/2. loop_early_minus2 and loop_late_plus2 are 1 when dll_pd, driven through two rx_sbd and both stages by a toggling strobe, reports early at six edges at the held code minus 2 and late at six edges at plus 2.

Each strobe phase (ck0, ph90, ck180 and ph270) has its own phase_dist, whose input has the devices of one sampler_bank phase input. The driver sits at the middle of the byte, and its trunk runs 150 um each way in 0.8 um met3. tap0 is the driver output, the odd taps lie at 37.5, 75, 112.5 and 150 um on one side and the even taps at the same distances on the other. Each 37.5 um segment is the kit's met3 resistor (sky130_fd_pr__res_generic_m3, 2.23 Ω at tt) with an estimated 7.5 fF split between its ends (60 fF in all), and the nine phase inputs add 63 fF. The farthest tap is 0.3 ps behind the nearest. The data replica in sampler_bank carries the same delay on d_p and d_n in the schematic design, so the instant is measured against the crossing at the distribution's input. The drawn replica is slower, and the bank's data buffer takes that in.

The sampling instant is the mean of a sampler's rising-edge and falling-edge flip points, and a positive value means that the sampler samples after its strobe crossing. The rows sampling_instant of signoff/dq_slice.toml (instant_worst_ps, 10 ps) and bank_instant of signoff/sampler_bank.toml (edge_worst_ps, 10 ps) are met on the extracted layout at tt, ss and ff (CI run of 7435e37). The samplers decide 37, 25 and 14 ps after their clock crosses at ss, tt and ff (schematic), and the MIM-loaded data path carries that delay together with the distribution's. On the extraction the replica alone lies 47 to 74 ps behind the taps (dist_residual_ps in the table above) and the data buffer's MIM was sized to take that in, so the bank's instant is centred while the split between the replica and the buffer is not the designed one (sampler_bank note, The data replica on the extraction). At the crossed corners the extracted bank's instant is -40.8 ps at ss, -40 °C and 1.71 V and +16.2 ps at ff, 105 °C and 1.71 V (`make crossed`, doc/crossed_corners.md), so temperature still moves the instant more than the process corner does. All four crossings stand in signoff/pending.

sampler_bank is the one drawn block. layout/sampler_bank.tcl places the kit's devices from Magic's device generators, wires them with explicit paths and vias and writes build/layout/sampler_bank.gds (`make layout`); doc/plots/sampler_bank_layout.png is drawn from it with KLayout (`make layout-plot`). The four slices (phase buffer, dummy clock load, sampler and latch) stand in a row, normal, mirrored, normal, mirrored, with equal clock wiring to each sampler, and the two data paths sit mirrored about the centre line below them with one data tree to all four samplers. In the CI run of 7435e37 signoff/sampler_bank.toml passed DRC in the kit's KLayout deck and in Magic's full rules (no error), LVS against spice/sampler_bank.spice (124 devices, 16 ports), the capacitance extraction, bank_instant at tt, ss and ff, and its planted fault (a missing metal4 drop to the data path's MIM plates, tests/faults/sampler_bank_short_plate_drop.patch), which LVS catches. Density and antenna rules were not run.

Every bench in benches/ is kept. At each corner the model bench runs drv_impedance, dll_curve, dll_loop, dll_pd_centre, dist_residual, pad_load, drv_edge, receive_noise, rx_skew, crossed_supply, bounce and dll_held, and the lane bench adds lane_launch and lane. rx_threshold, sampler_offset (bench sampler) and sampler_instant (bench instant) run as deck benches, and sampler_instant is also the bench of signoff/sampler_bank.toml. `make crossed` runs the short bench of each block at the crossed corners (doc/crossed_corners.md). The figures of tx_ser4, tx_mux2, tx_predrv and pad come from the design notes' own testbenches, which are not kept, so signoff does not rerun them. The rx_deser4 delays were read from the waveforms of its kept bench, which does not print them.

| Mismatch run | Result |
|---|---|
| rx_sbd with the extracted sampler_bank, sampler bench, 16 samples at tt (commit 0b24673) | offset_mv from 1.48 to 8.06 mV |
| rx_sbd alone, threshold bench, 16 samples at tt (commit 0b24673) | trip points within +7.7 and -5.7 mV, sigma of the centre 2.1 mV |
| vref_gen alone, 60 seeds at each corner, DC | VREF error sigma 0.163 to 0.168%, largest 0.376% |
| receive skew from the pads (benches/rx_skew.sp), 2 samples at tt | skew_90_fall moved by 13 ps in the first sample |
| receive skew from the pads, 2 samples at ss in the model run | three sigma of 32.43 ps (Timing budget) |
| receive skew from the pads, 16 samples at tt, ss and ff (`make skew`, commit b738c8e, schematic bank) | largest sigma of the eight skews 6.91, 8.56 and 8.10 ps |
| the same on the extracted bank (`make skew`, commit 6f6f53f, and again at 7d24137 with the same sigmas), the record the model reads | largest sigma of the eight skews 7.03, 9.59 and 6.20 ps |
| sampler data replica, DC sweep of 32 pairs with tt_mc1 and tt_mc2 | trip-point mismatch sigma 4.7 mV |
| dll_pd, tt_mc1 and tt_mc2 on the earlier centring bench | -1.9 and -3.8 ps |
| tx_ser4 and tx_drv, tt_mc1 and tt_mc2 | as in each design note |
| tx_clkdiv, tt_mc1 and tt_mc2, on the divider with a reset input that the present self-starting divider replaced | delays within 3 ps of tt; no mismatch run was made on the present divider |

No mismatch run was made at ss or ff except on vref_gen and the receive skew, and none on dll_stage, phase_dist, tx_mux2, tx_predrv, pad or rx_deser4 on their own. The receive skew's 16 samples at each corner were run by `make skew` at commit 6f6f53f on the extracted sampler bank, and the record carries the digest of the decks, the netlists and the bank's Magic script they ran on, which the model bench checks (model design note, Receive skew spread). They were run again at commit 7d24137, after the decks' dummy loads moved into spice/loads.spice, and gave the same sigmas to the last digit. rx_deser4's instances on ck180 and ck270, whose clocks park high, never load the postamble frame and keep the last data frame, which the picker does not need.

## Clocking and strobe rules

| Clock | Rate | Source | Use |
|---|---|---|---|
| clk | 100 MHz | controller, rising on a ck800 rising edge | word clock, picker, DBI, training, PRBS, registers |
| clk200 | 200 MHz | tx_clkdiv | 16:8 transmit stage |
| ck800 (ck, ckb) | 800 MHz | controller PLL | tx_ser4, tx_mux2 and tx_clkdiv |
| ck0, ck180 | 800 MHz | DQS_t and DQS_c through rx_sbd, then a phase_dist each | samplers at 0° and 180° of the nine pins, DLL input |
| ph90, ph270 | 800 MHz | dll_stage 1, then a phase_dist each | samplers at 90° and 270° of the nine pins |
| rx_ck200 | 200 MHz | wck of the rx_deser4 on ck0_o | frame transfer and FIFO write, runs only in a read burst |

### Transmit

The strobe chains use the same blocks as DQ with constant data (DQS_t carries de = 1 and do = 0 in a burst, both 0 when parked, and DQS_c the complement). Strobe edges therefore leave aligned with DQ edges. After rst_n rises, ld is high for one ck period after every fourth rising edge of ck. The do register loads at ck rising edge 4m+4 and the de register at the falling edge before it, and each shifts d0 first. From edge 4m+4 the pad carries de.d0, do.d0, de.d1, do.d1, de.d2, do.d2, de.d3 and do.d3.

tx_clkdiv decides its own start. It samples clk and en on the falling edges of ck800 and starts on the falling edge where the newer clk sample is high, the older one low and en high, so with clk rising on ck800 edge 8n the first edge it counts is 8n+1 and clk200 rises after edges 8n+1 and 8n+5. en low stops it at once. The logic raises tx_div_en from a flop on the clk falling edge once its reset has ended, so en changes half a clk period away from the clk rising edge that the divider looks for, and the divider starts on the next clk rising edge at the earliest. The flops of the 16:8 stage leave reset through a two-flop synchroniser on clk200 that tx_div_en clears, exactly two clk200 edges after the divider starts, and the word select then toggles on every clk200 edge. It selects the clk word at every edge 8n+5, five ck800 periods after clk launched it, and the stage sends its low half at 8n+9 and its high half at 8n+13. The select counts clk200 edges and never samples clk, so the duty cycle of clk does not matter. Each half has 2.5 ck800 periods (3.125 ns) to reach the de register, and the path from clk to the 16:8 register is a multicycle path of two clk200 periods.

tx_clkdiv raises ck200 after edge 4m+1 and lowers it after 4m+3, 216 ps (tt) to 281 ps (ss) after the ck800 edge, so each half has 3.125 ns less that delay and the launch delay of the 16:8 stage.

| Write timing | Value |
|---|---|
| clk edge that takes wdata to the ck800 edge where bit 0 of that word starts at the tx_ser4 output (write latency) | 20 ck800 periods (25 ns), for clk within the divider's skew window and tx_div_en anywhere in the clk period |
| strobe preamble and postamble | one half word (four strobe periods) before and after the data, toggling |
| oe | high from three ck800 periods before the preamble to one ck800 period after the postamble |
| DQ between writes | 0 |
| least spacing from the clk edge that takes the last write word to the clk edge that takes read_en | 6 clk cycles |

wdata, wvalid and the PRBS generators' words are registered at the port, and DBI-AC encodes from that register into its own register ahead of the 16:8 stage. A bit time is inverted, and its DBI bit set, when more than four of the eight DQ lanes would toggle against the bit time sent before it. The first bit time of a burst is compared with 0, which the bus carries between writes, so after encoding no more than four DQ lanes toggle in any bit time. On reads, rdata is rdata of the picker XOR the DBI bit of its bit time while dbi_read is set.

In the lane the transmit words and each tx_clkdiv's clk and en are bench sources behind 200 Ω, and oe is tied high. clk rises on the chain's own ck800 edges 8n, en rises 1.56 ns before clk's first rise, and each burst's first data word leaves as a lower half 12 ck800 periods after the clk edge at which the encode register holds it.

### Read bursts

1. Between bursts the strobe is parked (DQS_t low, DQS_c high) and the read gate is shut.
2. The logic opens the gate while the strobe is still parked.
3. The strobe toggles for four cycles of preamble, then for the data, a whole number of 16-bit words, then for four cycles of postamble.
4. The strobe parks again, and the gate is shut after it has parked. Between two reads the gate stays shut for at least three clk cycles (read_en low at three clk edges).

DQ is edge-aligned to the strobe, so at step 0 ck0 rises at the start of even bit 2k. Each bit is sampled twice, 0.5 UI apart.

| Phase | Sample | Position at step 0 |
|---|---|---|
| ph90 | A(2k) | centre of bit 2k |
| ph180 | B(2k) | end of bit 2k |
| ph270 | A(2k+1) | centre of bit 2k+1 |
| next ph0 | B(2k+1) | end of bit 2k+1 |

Each sampler decides at the rising edge of its buffered phase, and its output qX settles within 0.4 T (500 ps) and holds until the next decision. Each rx_deser4 holds its divide-by-4 in reset while the gate is low. The first rising edge of its clock after the gate rises starts the count, and d is captured on the falling edge that follows each counted rising edge. Because ph180 and ph270 are high while the strobe is parked, their first falling edge after the gate rises is not captured. Frame n holds the decisions of rising edges 4n to 4n+3, with q0 the earliest, so frame 0 is the preamble and the last frame is the postamble. The static output register loads each complete frame, holds it for at least 5 ns, and keeps it after the strobe parks and after the gate falls. wck must rise within 200 ps after q0 to q3 take a new frame, and it is high for the two strobe periods after each load.

dq_slice drives the gate from a flop cleared by the reset, one clk after read_en, so the asynchronous clear of the rx_ck200 domain sees an edge at reset. read_en must rise while the strobe is parked. A read's gate is held shut until oe has been low for a clk period, so that the deserialisers never frame on the slice's own write postamble. The last write word's oe falls 33 ck800 periods (41.25 ns) after the clk edge that takes it, so a read_en taken at the least spacing of Write timing opens the gate on time, and one taken earlier opens it only on the edge that the least spacing gives. The memory's read strobe must not leave its parked state before the gate has opened. rx_deserialise takes the frames on the falling edge of rx_ck200, drops the preamble frame, joins two frames into a word and writes it into a four-entry FIFO that is read on clk. The last word of a burst takes its look-ahead sample B(15) from the postamble frame in the static register of the 0° deserialiser, once the gate has been low for three clk cycles. A gate shut for one or two clk cycles joins two reads into one burst: the first read's last word takes B(15) from the second read, the second read's first word is not marked as a burst's first, and the picker keeps its framing into it, so a DQ-to-strobe step between the two reads is not absorbed.

### DLL

The DLL is a half-period loop. Two matched dll_stage instances in series delay (ck0, ck180), and dll_pd, clocked by ck180, reports early while the rising edge of stage 2 leads ck180. At lock each stage delays about 312.5 ps (90°), so stage 1 gives ph90 and ph270, each through a phase_dist. dll_pd's offset makes the loop hold twice the stage delay 4.9 ps (ss) to 10.4 ps (ff) short of T/2, and half of it reaches the A samplers through stage 1, which the receive skew bench holds at the trained code. dll_lock starts both stages at code 0 and steps them up together until the majority of five synchronised detector samples (taken after four clk cycles of settling at each code) reports late. It then sets stage 1 one code lower than stage 2, and holds both on the upper code if the detector still reports early, or on the lower code otherwise. It reports a failure if the first decision at code 0 is late or if code 31 is still early. The codes are held between bursts, and the loop runs only while the strobe toggles continuously during training.

### Training

training runs from the release of reset, and again on COMMAND.train, and ends in one of the statuses of the Registers section.

1. It opens the read gate for a strobe check. A counter on rx_ck200 is synchronised to clk, and three changes of its third bit must arrive within 32 clocks, else the status is no strobe. The gate is then shut. The strobe toggles throughout training, so this opening does not keep the parked-strobe rule of read bursts, and the deserialisers' frames are not used (rx_deserialise sees only the gate of read_en).
2. It enables dll_lock, which searches from code 0 and holds a code, or fails late at code 0 or early at code 31.
3. It checks the detector at the held code minus 2 (clamped at 0), which must give early, and at the held code plus 2 (clamped at 31), which must give late, each after four clocks of settling by the majority of five synchronised samples. Either check failing gives no settle. At the held code itself the decisions are within the detector's offset and prove nothing.
4. It returns both stages to the held code and reports locked.

A run that has not ended 1000 clocks after it started stops with time-out, with dll_lock disabled and both codes at 0. Every outcome is therefore reached within 1000 clocks, half the 2000 of the specification. STATUS holds the clocks that the last run took.

### Differences from an HBM2 read strobe

These are the slice's own strobe rules, met by the project's bench strobe source. No compliance with HBM2 is claimed. The HBM2 column states only general properties of that standard.

| Item | This slice | HBM2 | Reason |
|---|---|---|---|
| Strobe pins | one differential pair per byte, bidirectional, with oe on every pad | separate read and write strobe pairs (RDQS, WDQS) | the transmit chain is reused for the strobe, and the logic leaves a turnaround gap |
| Rate | 1.6 Gb/s, 800 MHz strobe | up to 2 Gb/s per pin | a 2 Gb/s mode is later work |
| DQ to strobe | edge-aligned | edge-aligned | no difference |
| Between bursts | driven and parked, DQS_t low and DQS_c high | no read strobe edges outside a read | a parked level defines the first rising edge that each divide-by-4 counts |
| Preamble | four toggling cycles inside the read gate | defined by the standard, not assumed here | brings the strobe line to its steady pattern before the first data edge and fills frame 0 of every deserialiser |
| Postamble | four toggling cycles inside the read gate | defined by the standard, not assumed here | completes the last frame of every deserialiser and carries B(15) of the last bit |
| Read capture | four phases from a strobe-driven DLL, two samples per bit, picked per bit | left to the controller | DQ-to-strobe steps are absorbed without retraining |

## Phase picker

The phase picker (rtl/phase_picker.sv) decides each 16-bit word from its own samples A(0) to A(15) and B(-1) to B(14) plus the look-ahead sample B(15), so it needs no data preamble and adds one word of latency and one clk. While the edge spread at the sampler stays within 39.06 ps on each side, no data edge reaches sample A at any step from -7/16 to +7/16 UI, every bit is read from A, and every pick code is 1. The model's budget at ss is wider than that (Timing budget), so the steps row is not met. Framing is set only by edges that end a single-bit run and never changes inside a burst. A single-sample run at a B position shows that A lies in the edge spread, and the rest of the burst is then read from the framed B (code 0 for early B, 2 for late B). first_word clears both the framing and that state.

The specification asks for a correct first burst after any step strictly inside ±0.5 UI. The band from 7/16 to 1/2 UI is not held. At ±15/32 UI two first bursts give the same samples as a different word at step 0, which must be read, and they are kept in the tests as expected failures. A whole-UI step cannot be told from data and is out of scope. The rules, their derivation, the gate set of bursts and the results are given in the Phase picker document.

## Logic bench

The logic bench (sim/logic_bench.py, bench logic of signoff/dq_slice.toml) runs the RTL in Icarus and prints failures, cases and unknown_outputs. It runs no corner. Its DLL curves are the dll_curve runs of the model bench at tt, ss and ff (schematic), which sim/make_dll_curves.py copies into tests/cases/. The curves there were copied before dll_stage carried the byte's distribution loads (stage 2 at code 0 is 198.5 ps at tt in them, against 184.6 ps now), and the logic bench has not been run on the present curves. The training cases run tb/train_tb.sv, the top level that the model also runs, and the other cases run the whole dq_slice under cocotb in tb/slice_harness.sv, with models of tx_clkdiv, the tx_ser4 loads, the rx_deser4 frames and the detector.

| Case | Check |
|---|---|
| training tt, ss and ff | locks on the code that a noise-free search of the curve gives, within 2000 clocks |
| training ss, detector offset and noise | 3 ps offset and 3 ps sigma (seed 11), locks within one code of that code |
| failed calibration, top code early | the tt curve at 60% of its delay ends early at code 31 |
| failed calibration, detector stuck early, stuck late, no strobe | ends early at code 31, late at code 0 and no strobe, or in time-out |
| slice training | dq_slice trains from reset on the tt curve and holds the code of the curve |
| step -7/16 to +7/16 UI, 15 cases | a 64-bit burst on every pin at step 0 and then one after the step, both read exactly, every pick code 1 |
| idle exit, DQ low and DQ high | a 32-bit burst after 200 idle clocks, at +5/16 UI from idle low and at -5/16 UI from idle high |
| dbi write and read | 48 bit times, among them four and five toggling lanes after kept and after inverted bit times, leave the pads as the DBI-AC rule gives with at most four lanes toggling, at the write latency with the strobe and oe around them, and read back decoded |
| write to read, 6 clk | two words written and a 32-bit read whose read_en is taken at the least spacing after the last word: the words leave the pads, the gate opens on the edge that takes read_en, more than a clk period after oe fell, oe stays low through the read, and the read is exact |
| write to read, 5 clk, gate a clk later | the same one clk under the least spacing: the gate opens a clk after the edge that takes read_en, and the rest holds as at 6 clk |
| prbs7 through dbi | each pin's PRBS7 through DBI to the pads and back at +3/16 UI, 0 errors in 64 bits a pin |
| prbs7 planted error | one bit of DQ3 flipped on the way back counts as exactly one error, on DQ3 |
| registers | every register against the logic, pslverr on unmapped addresses, training again from COMMAND |

A failed calibration must also never report lock and must end within 1000 clocks. The read bursts are sampled by the nominal two-sample model of model/reference.py, with every edge at its place after the step. The edge displacements of the timing budget are covered by the picker's gate set (Phase picker document) and not by these cases.

| Result, `signoff sim signoff/dq_slice.toml logic` (RTL) | Value |
|---|---|
| failures | 0 |
| cases | 32 |
| unknown_outputs | 0 |
| training clocks and held code, tt curve | 173, code 14 |
| training clocks and held code, ss curve | 110, code 7 |
| training clocks and held code, ff curve | 245, code 21 |
| top code early (tt curve at 60%) | early at code 31 after 299 clocks |
| detector stuck early, tt curve | early at code 31 after 299 clocks |
| detector stuck late, tt curve | late at code 0 after 20 clocks |
| no strobe, tt curve | no strobe after 34 clocks |

The run takes about 6 s. The planted fault tests/faults/dbi_inverts_at_four.patch makes the encoder invert at four toggling lanes, and the dbi case then fails.

### Reset test

tb/reset_tb.sv drives ck800 (and clk from it), rx_ck200 and rst_n, and clk200 comes from a model of tx_clkdiv. With every other input undriven, each output bit is sampled at eight clk falling edges with rst_n low and at the two after its release, while the synchroniser still holds the logic in reset. A second run holds the inputs at zero and samples for 400 clocks after the release. An output bit that is unknown (x or z) at any sample counts once in unknown_outputs. Once the reset ends, the outputs that follow an undriven input through a flop become unknown (218 bits over 400 clocks, because the DQ write words, the DQS_t and DQS_c even words and oe follow wvalid, the gate follows read_en, and rdata and rdbi follow the gate), so the undriven run stops at the release.

## Logic implementation

`make flow` takes dq_slice through the stock OpenROAD flow in $FLOW_HOME on the sky130hd platform, with the configuration flow/config.mk, the constraints flow/dq_slice.sdc and three hook scripts, flow/flow.tcl, flow/fastroute.tcl and flow/route.tcl, and writes everything under build/flow. Yosys reads the SystemVerilog with read_slang, ABC maps with a 3 ns clock period, and the platform's adder map is left out. The flow repairs timing at two Liberty corners in one run, slow (ss_100C_1v60) and fast (ff_n40C_1v95), with a hold margin of 0.05 ns. The core is placed at 30% utilisation with the placer's target density at 0.40, and the flow places the pins. Global routing plans met1 at 40% of its tracks (fastroute.tcl), since met1 also carries the rails and the pin access. Detailed routing takes the pin access points that global routing stored, and its antenna repair's reroutes (route.tcl) compute pin access again for the new diodes; the iteration limit is the stock flow's. After clock tree synthesis the hook reads the SDC again with the tree built and repairs timing against it, and after the final report it writes the worst setup and hold slack of each corner on the routed and extracted design (6_corner_slack.rpt). The flow's own LVS target is not used. `make flow` holds a lock, so the flow bench, which calls it again, waits for a run already started and then reads its result. `make check` starts the flow beside the signoff configurations on every core (CHECK_FLOW_CORES, doc/run_time.md).

The flow bench (bench flow of signoff/dq_slice.toml, flow/figures.py) prints route_violations from the detailed router's DRC count in 5_2_route.json, and slack_slow_ns and slack_fast_ns as the worse of setup and hold at each corner from 6_corner_slack.rpt. A missing report, a missing corner or check, or a value that does not parse stops the bench.

| Clock | Period (ns) | Constraint |
|---|---|---|
| clk | 10.0 | port clk, rising on a ck800 rising edge |
| clk200 | 5.0 | port clk200, rising 1.25 ns after a clk edge with 0.15 to 0.35 ns of source latency (the divider's ck-to-ck200 delay at ss and ff) |
| rx_ck200 | 5.0 | port rx_ck200, with no phase relation to clk |

The SDC applies a derate of 0.95 early and 1.05 late. The controller-side ports have 3 ns of input and output delay against clk, counted from the median clk register once the tree is built. The clk word reaches the 16:8 stage on a multicycle path of two clk200 periods, and tx_div_en reaches the clear of the clk200 synchroniser on the same two periods from the clk falling edge. The half words and oe reach tx_ser4 by the ck800 falling edge 4m+3.5, timed against clk200's falling edge without its source latency, and hold until the ck800 rising edge 4m. tx_div_en has a clk period from the clk falling edge to reach tx_clkdiv. oe reaches the read gate's sample on clk as a single-cycle path. The FIFO's pointers and the read gate cross between rx_ck200 and clk through two flops with at most one rx_ck200 period of delay, and rst_n and pd_early reach the logic only through synchronisers.

| Result, `make flow` in the CI run of b9d1f5b (8 cores, beside the signoff configurations) | Value |
|---|---|
| instances, with 7,452 tap cells and 10 antenna diodes, without fill and decap cells | 23,346 |
| flip-flops | 3,419 |
| routing violations after detailed routing | 0 |
| worst slack at slow, setup / hold (ns) | 0.189 / 0.253 |
| worst slack at fast, setup / hold (ns) | 2.003 / 0.056 |
| wall time and CPU | 2989 s, of which 956 s in detailed routing, and 100.6 CPU minutes, on a machine shared with the configurations |

Both corners meet. The worst path at slow is a setup path in the deserialiser of DQ3 from preamble_seen to the enables of its FIFO word flops, and the worst at fast is the hold of a write-port flop (wdata and wvalid) against the 3 ns of input delay at the port. The run of commit 0956973 (30% utilisation at the platform's density, no stored access points) gave 0.234 and 0.061 ns.

## Changes from the published burst-mode form

The picker follows the clock phase aligner of *Experimental Study of Burst-Mode Reception in a 1300 km Deployed Fiber Link* (B. J. Shastri et al.). Its receiver and the aligner are described in Section II.C, the packet format in Section II.A, and the phase-step and preamble results in Section III (Fig. 5 and 6). The table lists what changed in this slice and why.

| Item | Published form | This slice | Reason |
|---|---|---|---|
| Data rate and process | 1.25 Gb/s, sampled at 2.5 Gb/s by a commercial multirate CDR, with a 1:16 deserialiser and the aligner in FPGA logic (Section II.C) | 1.6 Gb/s per pin on SKY130 at 1.8 V, the receive path in transistors and the picker in synthesisable SystemVerilog | pin rate and process of the specification, on the controller die |
| Link | optical packets over a 1300 km deployed fibre loop | memory reads over a 4 mm interposer trace, single-ended and unterminated | HBM2-style memory interface |
| Where the phase comes from | a clock recovered from the data by the oversampling CDR | a forwarded 800 MHz strobe, with 0° and 180° from the strobe receivers and 90° and 270° from a two-stage DLL trained to a half period | the strobe arrives with the data, so frequency needs no recovery and the DLL is trained once, not per burst |
| Samples per bit | two, on alternate rising edges of the 2x clock, split into odd and even paths | two, A at 90° or 270° and B at 0° or 180°, from four StrongARM samplers, one every 0.5 UI | a half-rate strobe gives four phases per strobe period |
| Selection | a byte synchroniser on each path looks for the delimiter, and the path that finds it is kept for the packet | A by default, and the framed B once an edge is seen inside A's spread, decided per bit from the word's own samples (Phase picker) | a read burst carries no delimiter |
| Granularity | one path per packet | framing per burst and a pick code per bit | the controller sees which sample decided each bit |
| Delimiter and preamble | 0 to 48 preamble bits, a 36-bit delimiter and 48 comma bits in every packet (Section II.A). Zero preamble bits with the aligner on, and at least 49 for every step with the CDR alone (Section III, Fig. 5) | no delimiter, preamble or comma bits in the data. The strobe toggles for four cycles before and after the data, inside the read gate | zero preamble bits are required by the specification, and the strobe's own preamble carries no data |
| Framing | byte synchronisation on the delimiter, end of packet on the comma pattern | word framing from the first strobe edge inside the read gate, end of burst from the postamble and the gate | the strobe carries the framing |
| Which steps are absorbed | any step between packets, up to ±2π rad (±1 UI), with the worst case at ±π/2 rad for the aligner (Section III) | a DQ-to-strobe step strictly inside ±0.5 UI, held for every step from -7/16 to +7/16 UI in 1/16 UI steps, with the edge spread inside 39.06 ps a side | without a delimiter, a whole-UI step cannot be told from data |
| The band beyond 7/16 UI | not a separate case: the delimiter resolves every step | from 7/16 to 1/2 UI not held. At ±15/32 UI two first bursts give the same samples as a different word at step 0, and they stay in the tests as expected failures | the samples of the first word alone cannot tell these bursts apart |
| Look-ahead | the delimiter is found before the payload | one sample of the next word, and for the last word the postamble's B(15) | each word is decided on its own samples |

### PRBS7 convention

The generators and checkers (rtl/prbs7.sv) run x^7 + x^6 + 1. The state is a 7-bit shift register in which bit 6 holds the oldest bit and bit 0 the newest. Each new bit is state bit 6 XOR state bit 5, and it is shifted in at bit 0. The seed is the state at reset and on COMMAND.prbs_restart, and its bits are not sent. The first bit sent is seed bit 6 XOR seed bit 5, and it is bit 0 of the first word, which is the first bit on the pad. Pin p starts from the seed 0x7f XOR (0x13 p mod 128) (Registers).
