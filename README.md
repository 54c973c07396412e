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
 pick                                 ▲ gate        ▲ ph0 ph90 ph180 ph270   ▲ vref_gen       aggressors
 code1, code2 ────────────────► dll_stage ─► dll_stage ─► dll_pd ─► pd_early ─► dll_lock
 DQS_t, DQS_c ─ pad ─ rx_sbd x2 ─ ck0, ck180 ─┘ (stage 1 gives ph90 and ph270)
```

## Results

Every figure below comes from ngspice on the schematic (no block is drawn yet), with junction areas and
estimated wire loads, from `signoff sim signoff/dq_slice.toml BENCH --corner C` with the bench named in the
table, one corner a run. The lane carries 128 bits of PRBS7 in two 64-bit bursts through the pads and the
channel, with a 3/8 UI DQ-late step between them, and compares every bit. 128 bits prove no error rate. All
transmit chains run from one ck800 with a 5 ps duty-cycle error and 1 ps rms seeded jitter, the aggressors
switch on the DQ edges at each corner's measured launch delay, and the transmitters and the receive side have
supplies of their own.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors, 128 bits compared | 0 | 0 | 0 | 0 | lane |
| far-pad eye height (V) | ≥ 0.9 at ss | 1.80 | 1.71 | 1.89 | lane |
| far-pad eye width (UI) | ≥ 0.75 at ss | 0.973 | 0.980 | 0.972 | lane |
| energy per data bit with an eighth of the strobe path (pJ) | ≤ 12 at tt | 5.89 | 5.40 | 6.47 | lane |
| driver pull-up / pull-down at mid-swing (Ω) | 30 to 70 | 47.7 / 47.6 | 55.6 / 60.3 | 40.5 / 34.7 | model |
| DLL stage, code 0 (ps) | ≤ 290 at ss | 198.5 | 258.5 | 153.8 | model |
| DLL stage, code 31 (ps) | ≥ 340 at ff | 461.0 | 534.9 | 388.1 | model |
| DLL largest step (ps) | ≤ 25 at ss | 9.0 | 10.4 | 8.2 | model |
| DLL steps that do not rise | 0 | 0 | 0 | 0 | model |
| sampling instant against its strobe crossing, worst of four (ps) | ≤ 10 (own row) | 2.0 | 8.2 | 5.8 | instant |

The DLL codes found by the lock logic on each corner's curve were 14 (tt), 7 (ss) and 21 (ff). The picker read
both bursts with pick code 1 (sample A) on every bit, since no edge reaches A inside the timing budget. The
sampling instant is the mean of a rising and a falling DQ edge. At ss the falling-edge instant of the 0° and
270° samplers alone reaches about 13 ps (sampler_bank design note).

The logic bench (`signoff sim signoff/dq_slice.toml logic`, RTL in Icarus, no corner) gave failures = 0 over
30 cases and unknown_outputs = 0 in the reset test. On the model bench's DLL curves the training sequencer
locked in 173 (tt), 110 (ss) and 245 (ff) word clocks, and every case where calibration cannot succeed ended
in its failure status within 1000 clocks (doc/datasheet.md, Logic bench).

Not yet met or not yet built: the model and its rows (training, steps, agreement with the transistors), the
sampler offset bench, the OpenROAD flow, the sampler bank's layout, three of the four planted faults, and the
move of tx_clkdiv's ck200 to the edge that the 16:8 stage needs. signoff/pending lists each with its reason. The specification's invariant is held for
steps from -7/16 to +7/16 UI inside the timing budget, and not in the band from 7/16 to 1/2 UI (doc/picker.md).

The far-pad eyes at tt and ss are in doc/plots/eye_tt.png and doc/plots/eye_ss.png (lane runs above), and the
channel's loss and crosstalk in doc/plots/channel_loss.png (channel model).

## Use

These commands cover normal work:

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner (`signoff sim signoff/dq_slice.toml lane --corner tt`) |
| `make check` | builds the logic, runs the tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make crossed` | runs every block's short bench at the crossed corners outside CI and writes doc/crossed_corners.md |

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
| spice/ | the twelve leaf blocks, one a file, and the lane's upper levels (lane_tx, lane_rx) |
| benches/ | plain ngspice decks: driver impedance, DLL curve, sampling instant, divider, transmit chain, deserialiser, the lane, crossed supplies, supply bounce, VREF settling |
| channel/ | the interposer channel subcircuit and the script that generates it |
| model/ | the bench script of the model and lane benches, the crossed-corner runs, and their measurements |
| rtl/, tb/ | SystemVerilog logic, its Icarus harnesses and cocotb tests |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurements and the channel; cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, phase picker, channel, design notes, plots |
