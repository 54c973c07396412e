# iris-picker

iris-picker is the DQ read and write data slice of an HBM2-style memory controller on SKY130. It carries one
byte (eight DQ and DBI) at 1.6 Gb/s per pin, single-ended and unterminated, with a forwarded differential
800 MHz strobe, from a 1.8 V ±5% supply over -40 to 105 °C. The receiver takes two samples of every bit from
a strobe-driven DLL, and a burst-mode phase picker in the logic decides each bit from the first word of every
burst with no data preamble. DQ-to-strobe steps from pseudo-channel switches, turnarounds and wake-up are
absorbed by the picker.

```
 logic (rtl/)                          transistors (spice/), one block a file                     bench
 wdata ─ DBI ─ 16:8 @200M ─ d[3:0] x2 ─ tx_ser4 x2 ─ tx_mux2 ─ tx_predrv ─ tx_drv ─ pad ══╗
                     ck200, ld ◄─ tx_clkdiv ◄─ ck800                                       ║ channel/
                                                                                           ║ 4 mm coupled
 rdata ─ DBI ─ picker ─ FIFO ─ 2:1 @200M ◄─ rx_deser4 x4 ◄─ sampler_bank ◄─ rx_sbd ◄─ pad ◄╝ RLGC, two
 pick                                 ▲ gate        ▲ ▲ phase_dist x4 (nine banks)  ▲ vref_gen  aggressors
 code1, code2 ─ training ─────► dll_stage ─► dll_stage ─► dll_pd ─► pd_early ─► dll_lock
 DQS_t, DQS_c ─ pad ─ rx_sbd x2 ─ ck0, ck180 ─┘ (stage 1 gives ph90 and ph270)
```

## Results

Every figure below comes from ngspice on the schematic (no block is drawn yet), with junction areas and
estimated wire loads, or from the model where the table says so. The lane carries 128 bits of PRBS7 in two
64-bit bursts through the pads and the channel, with a 3/8 UI DQ-late step between them, and compares every
bit. 128 bits prove no error rate. All transmit chains run from one ck800 with a 5 ps duty-cycle error and
1 ps rms of seeded jitter, the aggressors switch on the DQ edges at each corner's measured launch delay, the
transmitters and the receive side have supplies of their own, and each phase net carries the byte's nine
sampler banks through phase_dist.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors, 128 bits compared | 0 | 0 | 0 | 0 | lane |
| far-pad eye height (V) | ≥ 0.9 at ss | 1.799 | 1.707 | 1.890 | lane |
| far-pad eye width (UI) | ≥ 0.75 at ss | 0.972 | 0.980 | 0.966 | lane |
| energy per data bit with an eighth of the strobe path (pJ) | ≤ 12 at tt | 6.29 | 5.78 | 6.95 | lane |
| model against transistors, eye height / width (%) | ≤ 20 | 0.04 / 1.7 | 0.06 / 1.1 | 0.00 / 2.8 | lane |
| driver pull-up / pull-down at mid-swing (Ω) | 30 to 70 | 47.7 / 47.6 | 55.6 / 60.3 | 40.5 / 34.7 | model |
| DLL stage, code 0 (ps) | ≤ 290 at ss | 184.6 | 240.9 | 144.9 | model |
| DLL stage, code 31 (ps) | ≥ 340 at ff | 452.3 | 524.0 | 380.3 | model |
| DLL largest step (ps) | ≤ 25 at ss | 9.0 | 10.3 | 8.2 | model |
| DLL steps that do not rise | 0 | 0 | 0 | 0 | model |
| sampler offset at the DQ pad against VREF, either direction (mV) | ≤ 40 | 3.28 | 4.94 | 4.86 | sampler |
| the same, worst of 16 fixed-seed mismatch samples (mV) | ≤ 40 | 10.92 | | | sampler |
| word clocks from reset to trained (model, real RTL) | ≤ 2000 | 182 | 119 | 245 | model |
| steps read with no preamble, of 15 (model, real RTL) | 15 | 11 | 9 | 11 | model |
| timing budget at ±7/16 UI, late / early side (ps, model) | 39.06 | 57.8 / 101.7 | 57.9 / 127.1 | 64.9 / 85.7 | model |
| margin at the worst picked phase (UI, model, stretch) | ≥ 0.05 | -0.100 | -0.141 | -0.075 | model |
| wake-up after 50 °C with no retraining (model, stretch) | 1 | 0 | 0 | 0 | model |
| sampling instant against its strobe crossing, worst of four (ps) | ≤ 10 (own row) | 2.36 | 3.70 | 4.51 | instant |
| logic bench failures / cases / unknown outputs after reset | 0 / ≥ 7 / 0 | 0 / 30 / 0 | | | logic |

Every row comes from one `.ci/run` on a fresh clone of this tree (commit 05e7f10) with an empty HOME: the
model and lane benches at each corner, the sampler bench at each corner and its 16 mismatch samples at tt,
the instant bench and the logic bench. Empty cells were not run.

The DLL codes held by training were 15, 8 and 22 at tt, ss and ff. Sample A decides every bit that the lane reads (pick code 1).
The steps row is not met and stands in signoff/pending with its reason. It is out of reach on the
model: its timing budget takes 58 to 65 ps on the late side against the 39.06 ps that sample A allows at
±7/16 UI, mostly receive mismatch (18 ps at three sigma of 16 samples at tt), the crossed supplies (18 to
22 ps), the duty cycle and supply bounce. Three attempts are recorded in the model note and three
more on the receiver in the rx_sbd note. The sampling instant stays inside 10 ps with the byte's phase
distribution since the samplers were made faster (a stronger tail, a minimum-length input pair and lighter
output nodes), so their aperture moves less over corners and the MIM-loaded data replica can centre it
(sampler_bank note). The stretch rows margin and wake_drift are missed for the same budget. The OpenROAD flow and the sampler bank's layout are not built yet.

The crossed corners (slow and cold, fast and hot at 1.71 V, passives against the transistors) are run by
`make crossed` outside CI and recorded in doc/crossed_corners.md. The transmit blocks, the DLL stage and the
deserialiser meet their targets there. The sampler bank's instant misses its 10 ps at every crossing (-31 ps
at ss and -40 °C to +24 ps at ss with low passives), because the data replica does not follow temperature,
the detector's offset misses 5 ps at ss and -40 °C and at ff with high passives, and VREF misses its 5 mV and
1 µs criteria at every crossing.

The far-pad eyes at tt and ss are in doc/plots/eye_tt.png and doc/plots/eye_ss.png (lane runs of the lane
note), and the channel's loss and crosstalk in doc/plots/channel_loss.png (channel model).

## Run time

At tt the lane's deck takes 1.75 times less CPU than the previous deck, run side by side, and 6.3 CPU seconds
a bit in CI against more than 13.5 for the first lane's deck, so it is more than two times faster than that
deck but not the four times aimed at. The channel is a lossless line per conductor between
lumped lossy ends, the solver is KLU, every source corner lies on a UI/32 grid and the idle time is trimmed.
rx_deser4 now has 206 transistors instead of 254, the truncation and charge tolerances are looser (checked
against a run at the defaults in the lane note), and the two bursts run as two ngspice processes side by side
from the parked start, whose waveforms are joined on the whole run's time. The 2022 MOSFETs of the lane set
the cost of an iteration, a third of them in the three transmit chains and two fifths in the four rx_deser4.

| Lane, CI run of commit 05e7f10 | tt | ss | ff |
|---|---|---|---|
| ngspice transient, CPU seconds per compared bit | 6.3 | 5.9 | 15.0 |
| ngspice transient, wall (s), two runs side by side | 603 | 597 | 1162 |
| whole lane bench, wall (min) | 20.6 | 19.6 | 30.3 |
| the previous CI run (commit b9f33b6), CPU seconds per compared bit | 8.1 | 7.6 | 12.5 |

In that CI run the three corners of the lane and of the model, the sampler's mismatch samples and the
sampler_bank configuration shared the 8 cores. At ff the looser truncation tolerance cut the time points by
a third but raised the Newton iterations per point from 4.4 to 7.2, so its CPU per bit rose, and the lane
note records that the defaults cost only about 4% more iterations there. The lane bench's limit is 60
minutes, and the model bench took 23 to 25 minutes a corner in the same run.

CI took 2487 s (41 minutes) on 8 cores in that run, against 3431 s for commit b9f33b6: 3 minutes of tests,
30 minutes for the dq_slice rows, whose slowest bench is the lane at ff, and 8 minutes for the three faults.
The sampler_bank configuration runs beside dq_slice. CI's aim of 30 minutes is not met.

## Use

These commands cover normal work:

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner (`signoff sim signoff/dq_slice.toml lane --corner tt`) |
| `make check` | builds the logic, runs the tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make crossed` | runs every block's short bench at the crossed corners outside CI and writes doc/crossed_corners.md |
| `make skew` | runs 16 mismatch samples of the receive skew bench at tt, ss and ff outside CI and writes model/skew_mismatch.txt, which the model reads |
| `make sweep` | reads 10^4 random first bursts per step through the model and the RTL outside CI and writes doc/sweep.md (the present one from the model logs of the CI run of commit 05e7f10) |

`make check` is also what `.ci/run` calls after installing the Python packages of requirements.txt.

## Tools

The project needs ngspice 45, Icarus Verilog, Python 3 with numpy, scipy, scikit-rf, matplotlib, cocotb and
pytest, the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command of this machine. `signoff run`
judges every row of the specification in signoff/dq_slice.limits.toml against the project's benches at the
typical, slow and fast corners, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which holds every unmet row and every part of
the specification that is not built yet, each with its reason.

## Repository

| Folder | Contents |
|---|---|
| spice/ | the thirteen leaf blocks, one a file, and the lane's upper levels (lane_tx, lane_rx) |
| benches/ | plain ngspice decks: the block benches, the sampler offset, receive skew, detector, loop, crossed-supply and bounce benches, and the lane |
| channel/ | the interposer channel subcircuit and the script that generates it |
| model/ | the model (peak distortion, timing budget, training, steps, drift, sweep), the bench script of the model and lane benches, the crossed-corner runs, and their measurements |
| rtl/, tb/ | SystemVerilog logic, its Icarus harnesses and cocotb tests |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurements and the channel; cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, phase picker, channel, design notes, plots |
