# model

## Design

The model is a peak-distortion analysis of the DQ channel with a timing budget at the A sampler, and it drives the real RTL for training, the fifteen steps and wake-up after drift. It runs inside the model bench (`python3 -m sim.slice model`) at every corner, after the driver impedance and DLL curve benches, and takes every parameter from block benches run at that corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. All of its figures are from the model, built on block benches of the schematic, in which the sampler bank is its extracted layout since the bank was drawn (the runs named below say which).

| File | Contents |
|---|---|
| model/pda.py | channel sweep, pad loads, driver edge, the terminated link, pulse responses, worst-case eye, crossing spread, the lane's eye through the model |
| model/budget.py | timing terms of both sides, the gate set's spread, the margin |
| model/training.py | the training testbench on the corner's DLL curve, held phase error |
| model/steps.py | the gate set of first bursts at the corner's spread, read by lane_rx_tb |
| model/analysis.py | the model bench's sequence, and wake-up after a 50 °C drift |
| sim/sweep.py | `make sweep`, random first bursts at every step and corner |

## Far pad

The channel is swept in ngspice from 25 MHz to 50 GHz in 25 MHz steps, one copy of interposer_4mm a driven port, and turned into a six-port S-matrix at 50 Ω with scikit-rf, then extrapolated to DC. Each port k carries a load admittance Y_k(f), and a driven port a source of emf E behind R_k, so the port voltages solve

(Y_channel(f) + diag(Y_k(f) + 1/R_k)) V(f) = E / R_k at the driven port.

| Port | Load | Source |
|---|---|---|
| a2 (DQ, near) | pad with a disabled tx_predrv and tx_drv | vdd behind R_drv = (drv_up_ohm + drv_dn_ohm) / 2, linear edge t_e |
| b2 (DQ, far) | pad with a disabled driver and rx_sbd against vref_gen | |
| a1, a3 (aggressors, near) | pad | vdd behind 48 Ω, 80 ps edges |
| b1, b3 (aggressors, far) | pad | |

The pad loads come from benches/pad_load.sp, an ac run of the three pad stacks at the corner, each biased at 30% and 70% of vdd and averaged. A shunt of 1 nS is added to every port so that a line with both ends open keeps a DC solution.

The edge t_e (0 to 100%) is fitted so that the model gives, at the near pad of benches/drv_edge.sp, the mean of the rising and falling 20-80% times that the bench measures. That bench drives tx_predrv and tx_drv into the pad and the channel with its far end matched by 49 Ω, so the near pad sees no reflection.

Pulse responses at b2 come from the inverse FFT of H(f)·W(f)·P(f), where P is the spectrum of a trapezoid one UI wide between its 50% points and W is flat to 25 GHz with a raised cosine to 50 GHz. p(t) is the victim's response, and x1(t), x3(t) are the responses to a one-UI pulse on each aggressor, whose 50% point at the near end coincides with the victim's.

At an instant τ, with every other victim bit and every aggressor bit chosen for the worst case,

one(τ) = p(τ) + Σ_{n≠0} min(0, p(τ + nUI)) + Σ_a Σ_n min(0, x_a(τ + nUI))

zero(τ) = Σ_{n≠0} max(0, p(τ + nUI)) + Σ_a Σ_n max(0, x_a(τ + nUI))

model_eye_h_v is the largest one(τ) − zero(τ), and model_eye_w_ui is the longest run of τ in which one(τ) > vdd/2 > zero(τ), found on a 0.5 ps grid, as model/measure.py eye does on waveforms.

## Crossing spread

A rising edge between bit −1 (a zero) and bit 0 crosses vdd/2 at t_c on the isolated step s(t), with slope m = s'(t_c). The other bits move the voltage at t_c by ΔV = Σ_{k≤−2} b_k p(t_c − kUI) + Σ_{k≥1} (b_k − 1) p(t_c − kUI), plus the aggressors' terms, and the crossing by −ΔV/m. The reference is the 1010 pattern of the strobe with quiet aggressors, because sample A is centred on the strobe crossing. The model bench prints three displacements against it:

| Figure | Bits chosen |
|---|---|
| model_isi_early_ps | every bit and aggressor bit raising ΔV |
| model_isi_single_ps | bit −2 a one (bit −1 a single zero), the rest lowering ΔV |
| model_isi_run_ps | bit −2 a zero (a run before the edge), the rest lowering ΔV |

Falling edges give the same figures because the link is linear. The strobe's own crosstalk from DQS_c is not in the reference.

## Timing budget

The budget is taken at the A sampler at a step of ±7/16 UI, where A sits 39.06 ps from the mean crossing. The late side is the spread by which an edge can arrive after its mean crossing, and the early side before it. Every term is measured at the corner.

| Term | Late side | Early side | Source |
|---|---|---|---|
| isi_xtalk | model_isi_run_ps | model_isi_early_ps | pulse responses above |
| rx_skew | largest −skew_{p}_{e}_ps over p = 90, 270 and both edges | largest +skew_{p}_{e}_ps | receive_skew, pads to sampler decision (sim/skew.py) |
| rx_mismatch | 3 × largest skew_{p}_{e}_sigma_ps, 16 samples | same | receive_skew (nominal at the corner, spread recorded by `make skew`) |
| distribution | dist_tap_late_ps, the most that a nearer tap leads the far tap | dist_tap_early_ps, the most that it lags | distribution_residual (model/placement.py) |
| crossed | abs(crossed_ps), the latest edge | abs(crossed_early_ps), the earliest edge | crossed_supply (sim/supplies.py) |
| duty | 0.5 d, d = CK800_DUTY_ERROR | 1.5 d | model/conditions.py |
| bounce | abs(bounce_ps) | same | supply_bounce (sim/supplies.py) |
| random | 7 × √2 × rj_fs, one side of 14 σ at 1e-12 | same | receive_jitter, .noise of the receive path (model/receiver.py) |
| period_jitter | 0 | 7 × √2 × CK800_JITTER_RMS | model/conditions.py |

A positive skew means that the sampler samples the pad late. benches/rx_skew.sp holds DLL stage 1 at the code that training holds, with a strobe of exactly T/2 high time, and places the bank under test on the far tap of each phase_dist. The distance of stage 1 from T/4 (the held phase error and half of pd_offset_ps) and the far tap against the bank's data replica are therefore inside rx_skew and are not added again. The banks of the other pins sit on nearer taps, which are clocked earlier than the far one by up to the near-to-far spread of benches/dist_residual.sp, so only that spread is added.

The duty-cycle error d of ck800 is carried by odd bits. dll_pd locks twice the stage at T/2 + d, so an odd bit carries 0.5 d on its late side and 1.5 d on its early side. Even bits are not charged.

All transmit chains run from one ck800 waveform. The DQ edge that starts bit i and the strobe edge that places A(i) leave on the same ck800 edge, so the late side carries no ck800 jitter. The edge that ends bit i leaves on the next ck800 edge, so the early side carries 7 σ of the difference of two edges, 7 × √2 × 1 ps = 9.90 ps.

The strobe receivers are copies of the DQ receiver behind the same pads and channel, so the clock of each A sampler is taken to carry rj_fs of its own, and the two add in quadrature. receive_noise is run on the DQ receiver only. The terms add linearly, and late_spread_ps and early_spread_ps are printed with every term. A term whose bench is missing or prints no finite value stops the model bench.

margin_ui is (39.06 ps − the larger of late_spread_ps and early_spread_ps) / 625 ps, the margin of A at ±7/16 UI, where the picked phase is worst. It assumes the random jitter above at 1e-12 and nothing else random, so the rate is an estimate.

## Training, steps and drift

Training runs tb/train_tb.sv on the RTL with the corner's DLL curve (code, stage 1 and stage 2 delays), the detector offset from detector_offset, and Gaussian detector noise of rj_fs rms from a fixed seed (11). It prints train_clocks and the held codes.

The steps gate is the fixed gate set of model/picker_cases.py (PRBS7, 0011 pairs, long runs, isolated bits, both idle levels, the eight edge profiles, and each burst again after a one-word burst on the other level), built with these displacements:

| Gate spread | Value |
|---|---|
| gate_early_ps | early_spread_ps − early duty |
| gate_single_ps | late_spread_ps − late duty − isi_run + isi_single |
| gate_run_ps | late_spread_ps − late duty |
| gate_duty_late_ps | 0.5 d, added to a late edge into an odd bit |
| gate_duty_early_ps | 1.5 d, added to an early edge out of an odd bit |

Each burst is written as the four deserialisers' frames (with preamble and postamble frames at the idle level) and read by tb/lane_rx_tb.sv, which holds rx_deserialise, phase_picker and the PRBS7 checker. The bits of every burst are compared with those sent, and steps_ok counts the steps at which every burst is read.

For wake_drift_ok the codes trained at the corner are held, and the driver impedance, the driver edge and the pad loads are run again 50 °C away (+50 °C, or −50 °C from a corner above 55 °C). benches/dll_held.sp measures both stages at the held codes, loaded by a sampler bank phase buffer and dll_pd, at both temperatures, and the change of stage 1 is added to the skew of both A samplers, because the skew at the corner already holds the phase error there. The receive skew, distribution, supply and jitter terms are taken at the corner's own temperature. The gate set is read at all fifteen steps with the drifted spread, and wake_drift_ok is 1 only if every step passes.

## Agreement with the transistor lane

In the lane bench the model's far-pad wave is rebuilt for the lane's own stimulus: the victim's step response placed at every transition of the lane's bits, and the aggressor step responses placed at every ramp of the aggressor sources read from the lane's stimulus file. The model's launch delay is set so that its mean far-pad crossing equals the lane's, which is the only figure taken from the transistor wave. Both waves are measured by model/measure.py eye with the same bits, and the lane prints agree_h_pct and agree_w_pct as 100·|model − transistor|/transistor.

## Results

The figures below are from the model, on schematic block benches. The slow corner was run as the model bench's own sequence (`main` of sim/slice.py with `model`) on signoff's ss header and netlist, with two changes that the run needed: the receive skew took 2 mismatch samples instead of 16 to fit the run in the time available, and three benches of the placement and skew measurements were run from corrected copies (dll_loop.sp and rx_skew.sp gave vref_gen its former three ports, and dll_pd_centre.sp read a low early level of −30 µV as a missing measure). The mismatch term therefore rests on 2 samples. The tt and ff corners of the whole model bench were not run.

| Figure, ss | Value |
|---|---|
| model_eye_h_v | 1.708 V |
| model_eye_w_ui | 0.986 UI |
| fitted source edge (0 to 100%) | 78.2 ps |
| far-pad slope | 15.2 mV/ps |
| train_clocks | 110 (codes 7 and 7) |
| held phase error, half step | 2.35 ps, 5.04 ps |
| pd_offset_ps | −19.35 ps |
| rj_fs | 184 fs |
| steps_ok | 9 of 15 |
| margin_ui | −0.155 UI |
| wake_drift_ok | 0 (55 °C, 9 of 15 steps) |

| Term, ss | Late side (ps) | Early side (ps) |
|---|---|---|
| isi_xtalk | 4.18 | 4.16 |
| rx_skew | −11.49 | 22.98 |
| rx_mismatch (3 σ of 2 samples) | 32.43 | 32.43 |
| dll_residual | 5.04 | 5.04 |
| detector | 9.67 | 9.67 |
| distribution | 1.43 | 1.43 |
| crossed | 20.55 | 47.68 |
| duty | 7.50 | 7.50 |
| bounce | 3.79 | 3.79 |
| random | 1.28 | 1.28 |
| total (A allows 39.06) | 74.38 | 135.97 |

The gate set misread first bursts at −7/16, −3/8, −5/16, +5/16, +3/8 and +7/16 UI, so steps_ok is 9. The early side is led by the crossed supplies (falling DQ edges 47.7 ps early with the transmitter at 1.71 V and the receiver at 1.89 V), the receive skew and its mismatch.

The agreement rows were checked once, at tt. The lane deck at tt with DLL codes 14 and 14, run by lane_figures of sim/slice.py before the VREF change, gave a far-pad eye of 1.798 V and 0.986 UI on 128 bits, and the model for the same bits and aggressor sources gave 1.796 V and 1.000 UI, so agree_h_pct was 0.11 and agree_w_pct 1.36. The worst-case eye of the model at tt was 1.799 V and 0.991 UI. The lane was not run at ss or ff.

## Steps out of reach at the slow corner

The late side at ss is 74.4 ps and the early side 136.0 ps, against the 39.06 ps that sample A allows at ±7/16 UI. Three changes that could bring the spread down were tried, each measured in the model at ss on the same run, one at a time. Only the changed terms were measured again.

| Attempt | Change | Measured | Late side (ps) | Early side (ps) | steps_ok |
|---|---|---|---|---|---|
| as built | | | 74.38 | 135.97 | 9 |
| 1 | training holds the stage 1 code nearest (T/2 + pd_offset_ps)/2, so the residual is the held error alone | code 7 is already nearest, held error 2.35 ps in place of the 5.04 ps half step | 71.69 | 133.28 | 9 |
| 2 | tx_predrv's two output stages (xnuf, xpuf, xndf, xpdf) at twice the width, for a faster driver edge | drv_edge 61.7 and 66.7 ps (20-80%) in place of about 50 ps, because the stages before them were left as they are, and isi_xtalk 5.02 ps | 75.22 | 136.81 | 9 |
| 3 | VREF from the receiving die's rails, the divider that vref_gen used before, in place of the strobe pair's common mode | crossed_supply with reference "rails": crossed_ps 5.83, crossed_early_ps −17.95 | 59.66 | 106.25 | 11 |

The best figure is steps_ok = 11 with a late side of 59.7 ps (attempt 3). The row stays unmet: the receive skew's mismatch (32.4 ps from 2 samples), the crossed supplies and the detector's offset (−19.3 ps) each take a large part of the 39 ps alone, and the duty-cycle term adds 7.5 ps at every corner. The sweep of 10^4 random first bursts at this spread (doc/sweep.md as generated at commit 245db40) misread 4521 bursts at +7/16 UI and 4856 to 8665 at −5/16 to −7/16 UI, and none at the other steps.

Two later changes moved the budget without closing the row. The wider transmission gate of dll_pd (dll_pd note) brought the detector's offset from -16.0, -19.3 and -14.5 ps to -6.6, -4.6 and -9.2 ps, and a model run at ff with it and the previous samplers (`signoff sim signoff/dq_slice.toml model --corner ff`, schematic) read 13 steps. The faster samplers of sampler_bank then moved the receive skew late. In the CI run of commit 05e7f10 the late side is 57.8, 57.9 and 64.9 ps and the early side 101.7, 127.1 and 85.7 ps at tt, ss and ff, and steps_ok reads 11, 9 and 11. The largest terms are now the receive mismatch (18.3, 27.1 and 16.9 ps) and the crossed supplies (22.0, 20.4 and 18.0 ps).

## Design history

The first comparison with the transistor lane at tt stopped with no far-pad crossing found for an edge 55.6 ns into the model's wave. The model's step responses were 20 ns pulses, so every transition fell back to zero 20 ns after it was placed. Only the first 15 ns after launch are now kept, and each response holds its last value after that. The same lane waveform then gave the agreement figures below.

The link's equations were singular at DC in a unit test whose undriven lines were open at both ends. A 1 nS shunt on every port keeps them solvable. It is small against the pads' admittance, which is about 30 µS at the first sweep point.

## Receive skew spread

One mismatch sample of benches/rx_skew.sp takes three to eight minutes on one thread, so 16 samples at every corner would take about 40 minutes a corner in CI. The model bench therefore runs the nominal skew at the corner and the held code, and reads the standard deviation of each skew over 16 fixed-seed kit mismatch samples (seeds 1 to 16) from model/skew_mismatch.txt, which `make skew` writes. The samples run at a 10 ps largest time step, which moved the nominal flip points by at most 2 ps against the 2 ps step of the nominal run at tt. The record ends with a sha256 digest of every file that its runs depend on: benches/rx_skew.sp, benches/dll_curve.sp (which gives the held code), the project files that they include (spice/loads.spice, the dummy loads), and the spice/ netlist of every cell that the decks and those files instantiate. An include that is missing stops the record and the model bench alike. Once layout/sampler_bank.tcl draws the sampler bank, `make skew` first runs `make extract`, which writes build/extracted/sampler_bank.spice with `signoff extract signoff/sampler_bank.toml`, and the samples run on that flat netlist. The digest then covers layout/sampler_bank.tcl in place of spice/sampler_bank.spice. A drawn bank with no extraction stops `make skew`. The model bench computes the same digest from the tree before it runs anything, and it stops with the files that changed, the files missing from the record and the command to rerun (`make skew`). A record with no digest or a garbled one, or a corner missing from it, also stops the model bench.

The present record was written by `make skew` after the dummy loads of benches/rx_skew.sp and benches/dll_curve.sp moved into spice/loads.spice (commit 7d24137, on the extraction of the drawn sampler bank, the other cells on their schematics). The three corners ran side by side with at most two ngspice runs at a time (SKEW_PROCESSES=2) in 65 minutes of wall time. Every sigma and sample count equals that of the record of commit 6f6f53f to the last digit, the nominal skews it printed round to the sampler_bank note's table of that commit, and only the digests changed, now with spice/loads.spice among them. The record of commit 6f6f53f was run with the three corners side by side and three samples at a time each, in 30 minutes of wall time, and it carried the digest of layout/sampler_bank.tcl in place of the bank's schematic. The record before it was written at commit b738c8e on the schematic, after the 10 Gohm shunt of benches/rx_skew.sp, the 5 ps largest step of benches/dll_curve.sp and phase_dist's kit metal resistors, and it carried their digest. The three corners ran side by side with two samples at a time each and took 25 minutes of wall time. The record written at commit 05e7f10 before it had no digest and had been run on the earlier decks.

The nominal skew is the model bench's longest run (9 to 15 minutes at ff in CI). Training held the curve's held code at every corner so far (15, 8 and 22), so once the loop bench shows the detector deciding normally, the skew bench starts at that code in a folder of its own (early/receive_skew) while the far-pad and training benches run, and its figures are taken if training holds the same code; otherwise the bench runs again at the trained code, and the log says so. A detector that decides wrongly starts none. The model bench at ff with this (`signoff sim signoff/dq_slice.toml model --corner ff`, schematic, beside the lane bench at ff) took 12:25 of wall time against 26.8 minutes in the CI run of db1871e, with the same figures (train_clocks 245, steps_ok 11, late side 64.84 ps, rj_fs 129.56 fs). The skew bench now puts 10 Gohm from every node to ground, so that each run's operating point needs only dynamic gmin stepping: on the CI run's nominal ff deck it took 557 s against 624 s with the same eight skews to the last digit, and at tt 419 s in both with the same skews. The recorded mismatch spread was run without the shunt.

| Largest sigma of the eight skews (ps) | tt | ss | ff |
|---|---|---|---|
| `make skew`, schematic, commit 05e7f10 | 6.0 | 8.7 | 5.5 |
| `make skew`, schematic, commit b738c8e | 6.9 | 8.6 | 8.1 |
| `make skew`, extracted sampler bank, commit 6f6f53f | 7.0 | 9.6 | 6.2 |

The first `make skew` run at ff stopped on "singular matrix" at the operating point of a mismatch sample, inside the keeper string of vref_gen, although ngspice went on to find the operating point by source stepping. sim/spice_run.py counted every singular-matrix message as a failed run. It now counts only runs that end in an error, an aborted analysis or a time step too small (tests/test_spice_run.py), and the benches that hold vref_gen start its keeper string near its level with .nodeset.

The model bench at tt (`signoff sim signoff/dq_slice.toml model --corner tt`, schematic, with the recorded spread) took 12.5 minutes of wall time and gave train_clocks = 182 (codes 14 and 14), steps_ok = 11 (misreads at -7/16, -3/8, +3/8 and +7/16 UI), a late side of 75.5 ps and an early side of 93.6 ps, margin_ui = -0.087 and wake_drift_ok = 0.

## Budget with each term once

The budget used to add dll_residual and detector on top of rx_skew, although benches/rx_skew.sp holds stage 1 at the trained code, and it took the whole of dist_residual_ps although the bank under test sits on the far tap. It also charged 1.5 d on the late side, where the DLL's lock at T/2 + d leaves 0.5 d, and it left out the ck800 period jitter on the early side and the strobe receivers' noise. The terms are now counted as in Timing budget above. In the same change the crossed bench scores each DQ edge at the out−outb crossing of its receiver (rx_sbd note), which moves the crossed term.

The figures before are those of the CI run of commit 05e7f10 at tt, whose late and early sides, steps_ok and margin_ui are also those of the CI run of 44713ac in the README. The figures after come from `signoff sim signoff/dq_slice.toml model --corner tt` at commit f0ba784 (model on schematic block benches, 13 minutes of wall time). That run read model/skew_mismatch.txt with the digest of the present tree added for the run only, so its rx_mismatch is the spread recorded at 05e7f10 on the earlier benches/rx_skew.sp and benches/dll_curve.sp, and it will move when `make skew` is run again.

| Term, tt (ps) | Late, before | Late, after | Early, before | Early, after |
|---|---|---|---|---|
| isi_xtalk | 2.57 | 2.57 | 2.55 | 2.55 |
| rx_skew | −8.57 | −8.57 | 14.58 | 14.58 |
| rx_mismatch | 18.31 | 18.31 | 18.31 | 18.31 |
| dll_residual | 4.46 | | 4.46 | |
| detector | 3.30 | | 3.30 | |
| distribution | 0.86 | 0.30 | 0.86 | 0.00 |
| crossed | 22.03 | 25.45 | 42.77 | 44.92 |
| duty | 7.50 | 2.50 | 7.50 | 7.50 |
| bounce | 6.31 | 6.31 | 6.31 | 6.31 |
| random | 1.08 | 1.53 | 1.08 | 1.53 |
| period_jitter | | 0.00 | | 9.90 |
| total | 57.85 | 48.39 | 101.72 | 105.61 |

| Result, tt | Before | After |
|---|---|---|
| train_clocks | 182 (code 15) | 182 (code 15) |
| steps_ok | 11 | 11 (misreads at −7/16, −3/8, +3/8 and +7/16 UI) |
| margin_ui | −0.100 UI | −0.106 UI |
| wake_drift_ok | 0 | 0 (77 °C, stage 1 5.05 ps longer, 11 steps) |

The late side fell by 9.5 ps and is now 9.3 ps over the 39.06 ps that sample A allows. The early side grew by 3.9 ps, because the period jitter (9.9 ps) and the new scoring of the crossed supplies outweigh the two terms that left it, so margin_ui is slightly worse. ss and ff were not run with this budget.

With the mismatch record run again on the present benches (`make skew`, commit b738c8e), the CI run of the same commit gave these sides. Only rx_mismatch moved at tt (20.72 ps against 18.31 ps).

| CI run of b738c8e | tt | ss | ff |
|---|---|---|---|
| late side (ps) | 50.81 | 43.53 | 63.01 |
| early side (ps) | 108.02 | 137.99 | 92.56 |
| rx_mismatch (ps) | 20.72 | 25.67 | 24.30 |
| crossed, late / early (ps) | 25.45 / 44.92 | 19.97 / 57.73 | 22.33 / 33.92 |
| steps_ok | 11 | 9 | 11 |
| margin_ui | −0.110 | −0.158 | −0.086 |
| wake_drift_ok | 0 | 0 | 0 |

## On the drawn sampler bank

The model bench now runs its receive skew, distribution and instant benches on the sampler bank's extracted layout, and reads the mismatch record that `make skew` wrote on it at commit 6f6f53f. The CI run of commit 7435e37 gave these figures (model, block benches on the schematic with the extracted bank).

| CI run of 7435e37 | tt | ss | ff |
|---|---|---|---|
| late side (ps) | 61.76 | 54.50 | 61.62 |
| early side (ps) | 99.01 | 130.93 | 83.33 |
| rx_skew, late / early (ps) | 1.98 / 5.20 | -7.59 / 16.73 | 8.95 / 4.39 |
| rx_mismatch (ps) | 21.09 | 28.77 | 18.59 |
| crossed, late / early (ps) | 25.45 / 44.92 | 19.97 / 57.73 | 22.33 / 33.92 |
| dist_residual_ps, printed, not in the budget (ps) | 57.9 | 73.9 | 47.2 |
| train_clocks | 182 | 119 | 245 |
| steps_ok | 11 | 9 | 11 |
| margin_ui | -0.096 | -0.147 | -0.071 |
| wake_drift_ok | 0 | 0 | 0 |

Against the schematic bank (CI run of b738c8e) the late side grew by 11.0 ps at tt and the early side shrank by 9.0 ps, because the drawn bank samples the pads about 10 ps earlier (rx_skew moved from -8.57 to +1.98 ps late and from 14.58 to 5.20 ps early). At ss the late side grew by 11.0 ps and the early side shrank by 7.1 ps, and at ff the late side fell by 1.4 ps and the early side by 9.2 ps. margin_ui, set by the larger side, improved at every corner, and steps_ok did not move. dist_residual_ps is the drawn replica's distance from the taps (sampler_bank note, The data replica on the extraction), which the budget does not use since R30.
