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

Every figure below comes from ngspice on the schematic, with junction areas and estimated wire loads, except
the sampler bank, which is drawn (layout/sampler_bank.tcl) and simulated everywhere from its extracted layout
with the capacitance of its wiring, or from the model where the table says so. The lane carries 128 bits of
PRBS7 in two 64-bit bursts through the pads and the channel, with a 3/8 UI DQ-late step between them, and
compares every bit. 128 bits prove no error rate. All transmit chains run from one ck800 with a 5 ps
duty-cycle error and 1 ps rms of seeded jitter, the aggressors switch on the DQ edges at each corner's
measured launch delay, the transmitters and the receive side have supplies of their own, and each phase net
carries the byte's nine sampler banks through phase_dist.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 bit errors, 128 bits compared | 0 | 0 | 0 | 0 | lane |
| far-pad eye height (V) | ≥ 0.9 at ss | 1.799 | 1.707 | 1.890 | lane |
| far-pad eye width (UI) | ≥ 0.75 at ss | 0.972 | 0.979 | 0.967 | lane |
| energy per data bit with an eighth of the strobe path (pJ) | ≤ 12 at tt | 6.77 | 6.20 | 7.37 | lane |
| model against transistors, eye height / width (%) | ≤ 20 | 0.04 / 1.7 | 0.05 / 1.2 | 0.00 / 2.7 | lane |
| driver pull-up / pull-down at mid-swing (Ω) | 30 to 70 | 47.7 / 47.6 | 55.6 / 60.3 | 40.5 / 34.7 | model |
| DLL stage, code 0 (ps) | ≤ 290 at ss | 184.7 | 241.0 | 145.0 | model |
| DLL stage, code 31 (ps) | ≥ 340 at ff | 452.3 | 524.0 | 380.4 | model |
| DLL largest step (ps) | ≤ 25 at ss | 9.0 | 10.3 | 8.3 | model |
| DLL steps that do not rise | 0 | 0 | 0 | 0 | model |
| sampler offset at the DQ pad against VREF, either direction (mV) | ≤ 40 | 3.26 | 4.96 | 4.93 | sampler |
| the same, worst of 16 fixed-seed mismatch samples (mV) | ≤ 40 | 10.97 | | | sampler |
| word clocks from reset to trained (model, real RTL) | ≤ 2000 | 182 | 119 | 245 | model |
| steps read with no preamble, of 15 (model, real RTL) | 15 | 11 | 9 | 11 | model |
| timing budget at ±7/16 UI, late / early side (ps, model) | 39.06 | 61.8 / 99.0 | 54.5 / 130.9 | 61.6 / 83.3 | model |
| margin at the worst picked phase (UI, model, stretch) | ≥ 0.05 | -0.096 | -0.147 | -0.071 | model |
| wake-up after 50 °C with no retraining (model, stretch) | 1 | 0 | 0 | 0 | model |
| sampling instant against its strobe crossing, worst of four (ps) | ≤ 10 (own row) | 7.79 | 8.22 | 4.85 | instant |
| sampler bank alone, worst single flip point, bank_instant (ps) | ≤ 10 | 8.77 | 9.20 | 5.24 | sampler_bank instant |
| sampler bank layout: DRC errors (KLayout deck and Magic) / LVS | 0 / match | 0 / match (124 devices) | | | sampler_bank |
| logic bench failures / cases / unknown outputs after reset | 0 / ≥ 7 / 0 | 0 / 30 / 0 | | | logic |
| logic through the OpenROAD flow: detailed routing violations | 0 | 0 | | | flow |
| the same, worst setup or hold slack at slow / fast, 5% derate (ns) | ≥ 0 | -0.991 / 0.032 | | | flow |

Every row comes from one `.ci/run` on a fresh clone of this tree (commit 7435e37) with an empty HOME: the
model and lane benches at each corner, the sampler bench at each corner and its 16 mismatch samples at tt,
the instant bench, the logic bench, and signoff/sampler_bank.toml (DRC, LVS, extraction and the instant bench
on the extracted bank alone). Empty cells were not run. In that run's logs the lane, model, sampler and
instant benches include build/signoff/dq_slice/netlists/sampler_bank.spice, the bank as extracted by Magic.

The DLL codes held by training were 15, 8 and 22 at tt, ss and ff. Sample A decides every bit that the lane reads (pick code 1).
The steps row is not met and stands in signoff/pending with its reason. It is out of reach on the
model: its timing budget takes 54 to 62 ps on the late side and 83 to 131 ps on the early side against
the 39.06 ps that sample A allows at ±7/16 UI. The late side is mostly receive mismatch (19 to 29 ps at
three sigma of 16 samples) and the crossed supplies (20 to 25 ps), the early side the crossed supplies (34
to 58 ps), the receive skew and the ck800 period jitter. Three attempts are recorded in the model note and three
more on the receiver in the rx_sbd note. The stretch rows margin and wake_drift are missed for the same
budget.

The flow rows come from `signoff sim signoff/dq_slice.toml flow` on the routed and extracted logic of commit 7972f19
(sky130hd, slow ss_100C_1v60 and fast ff_n40C_1v95), not from the CI run above. The slow slack is not met and stands in
signoff/pending: the port tx_div_rst_n misses by 0.991 ns, because tx_clkdiv must leave reset within the half ck800 period
after the falling edge that releases it, which no sky130hd flop meets at slow (design review R48), and the DBI encoder's
paths from wdata miss by 0.31 ns. The logic has 21,424 instances with 3,287 flip-flops, and the flow took 64 minutes on
4 cores of a shared machine (logic note).

The sampler bank is drawn in Magic Tcl (doc/plots/sampler_bank_layout.png, drawn by `make layout-plot` from
the layout of this tree). It is 82.4 by 63.4 um, with four mirrored sampler slices in a row, the two data
paths mirrored about the centre line below them, equal clock wiring to every sampler and one data tree to
all four. From `make extract` on this tree (extracted layout, every capacitor on the net summed) each phase
input carries 6.45 fF (ph0, ph270) or 6.74 fF (ph90, ph180), each buffered phase ckX_o 20.2 fF, d_p and d_n
4.95 fF, the data replica's output 45.0 fF besides its 3.5 um MIM load, and the samplers' data inputs
dp_b and dn_b 15.2 fF (sampler_bank note, Area and extracted capacitance). On the extracted bank the
samplers decide 350, 452 and 276 ps after their phase port (clk_to_q) and d_p and d_n each present
11.4 fF at tt (sampler_bank instant bench of the same CI run). Against the schematic design the drawn
bank samples the pads 7 to 12 ps earlier at tt and ss, which moved the budget's late side up by 11 ps at
tt and its early side down by 9 ps. Its data replica alone is 39 to 73 ps slower than the distribution's
far tap, from the drawn coupling of its output, and the data buffer's MIM was sized on the extraction so
that the bank's instant stays centred (sampler_bank note, The data replica on the extraction).

The budget counts each term once (design review R30): the receive skew already holds stage 1's held error
and half the detector offset, the distribution term is the near-to-far tap spread, the duty-cycle error
costs 0.5 d late and 1.5 d early, and the early side carries the ck800 period jitter (9.9 ps). The receive
mismatch comes from `make skew`, whose 16 samples a corner were run at commit 6f6f53f on the extracted bank
and whose record carries the digest of every file they ran on (the bank's Magic script in place of its
schematic), which the model bench checks. On the schematic, in the CI run of b738c8e, the sides were
50.8 / 108.0, 43.5 / 138.0 and 63.0 / 92.6 ps at tt, ss and ff.

The crossed corners (slow and cold, fast and hot at 1.71 V, passives against the transistors) are run by
`make crossed` outside CI and recorded in doc/crossed_corners.md, the sampler bank on its extraction. The
transmit blocks, the DLL stage and the deserialiser meet their targets there. The sampler bank's instant
misses its 10 ps at every crossing (40.8 ps at ss and -40 °C, data late, to 26.0 ps at ss with low
passives, data early), because the data replica does not follow temperature, the detector's offset misses
5 ps at ss and -40 °C and at ff with high passives, and VREF misses its 5 mV and 1 µs criteria at every
crossing. At ss and -40 °C rx_sbd's rising and falling delays differ by 241.6 ps against 30 ps. Every miss
stands in signoff/pending under a crossed: key, which `make check` prints. `make lane-cold` runs the lane at
ss, 1.71 V and -40 °C outside CI and records it in doc/lane_cold.md. There, run at commit 83d5a7c on the
extracted bank, it read all 128 bits right, because its bursts carry no DQ-early step, with a far-pad eye of
1.708 V and 0.969 UI and 5.91 pJ a bit, and every deserialiser lost its postamble frame to the read gate's
fixed closing time (lane note). On the schematic bank (commit d9afdc7) it also read all 128 bits right.

The far-pad eyes at tt and ss are in doc/plots/eye_tt.png and doc/plots/eye_ss.png (lane runs of the lane
note, schematic bank), and the channel's loss and crosstalk in doc/plots/channel_loss.png (channel model).

## Run time

The lane's two bursts run as two ngspice processes side by side, each starting with `uic` from the parked
state, which a third run of the same deck finds once beside the block benches (before training): without it
each process spent 2 to 7 minutes in gmin, source and transient stepping before its first time step, and at
ff on the extracted bank that search ended in a state where the transmit serialisers shifted out stale bits
(lane note, Stale bits at ff on the extracted sampler bank). Every node has 10 Gohm to ground so that the
dynamic nodes of the serialisers and deserialisers have a DC path. The channel is a lossless line per
conductor between lumped lossy ends, the solver is KLU, every source corner lies on a UI/32 grid, the idle
time is trimmed, rx_deser4 has 206 transistors, and the truncation and charge tolerances are looser (checked
against runs at the defaults in the lane note). The DLL curve, the detector's centring and the DLL loop bench
take 5 ps largest steps, and the receive jitter bench sweeps its bias in 10 mV points. In the lane the
training benches run beside the DLL curve, and in the model the receive skew bench, the longest, starts at
the curve's held code once the loop bench shows the detector deciding normally, and is taken if training
holds that code.

| Lane | tt | ss | ff |
|---|---|---|---|
| single-bench runs, CPU seconds per compared bit (parked run included) | 5.7 | 4.6 | 10.3 |
| single-bench runs, transient wall, two runs side by side (s) | 387 | 307 | 646 |
| single-bench runs, whole lane bench, wall (min) | 8.7 | 9.5 | 15.4 |
| CI run of 44713ac, CPU seconds per compared bit | 6.2 | 5.4 | 12.7 |
| CI run of 44713ac, transient wall (s) | 680 | 657 | 1015 |
| CI run of 44713ac, whole lane bench, wall (min) | 14.6 | 14.1 | 22.2 |
| CI run of 05e7f10, CPU seconds per compared bit | 6.3 | 5.9 | 15.0 |
| CI run of b738c8e, CPU seconds per compared bit | 4.6 | 4.1 | 10.4 |
| CI run of b738c8e, transient wall (s) | 556 | 510 | 613 |
| CI run of b738c8e, whole lane bench, wall (min) | 12.1 | 11.4 | 21.1 |
| CI run of 7435e37 (extracted bank, `uic` start), CPU seconds per compared bit | 4.9 | 5.1 | 10.8 |
| CI run of 7435e37, transient wall (s) | 527 | 470 | 530 |
| CI run of 7435e37, whole lane bench, wall (min) | 11.5 | 12.0 | 20.9 |

The single-bench runs are `signoff sim signoff/dq_slice.toml lane --corner C` on the schematic, listed with
their conditions in the lane note. The first lane's deck took 1170, 1161 and 1710 s a corner on its own
machine, and under signoff here it had not finished at tt after 40 minutes. At tt and ss the transient now
takes 6.5 and 5.1 minutes side by side, inside the aim of about 7 minutes a corner, and at ff 10.8 minutes,
outside it: there the fast models at -40 °C need twice the Newton iterations per time point of tt, which the
block benches at ff do not show. The outputs of the 45 dummy loads, which drive nothing and swing in a few
picoseconds, take a quarter of the iterations there; the rest of the excess was not traced (lane note).

CI took 1622 s (27.0 minutes) on 8 cores for commit 7435e37, with an empty HOME on a fresh clone and
nothing else running on the machine: 2.3 minutes of tests and the layout, 21 minutes for the dq_slice rows,
whose slowest bench was the lane at ff (20.9 minutes, of which 6.7 minutes in its parked-state run and
8.8 minutes in the two bursts' runs side by side, with the model benches 15.8 to 17.2 minutes a corner
beside it), and 3.8 minutes for its three faults. signoff/sampler_bank.toml ran beside it (DRC, LVS,
extraction, the instant bench at three corners in 688 s and its fault). CI is inside its aim of 30 minutes in
this run, with 3 minutes to spare. A second run on a fresh clone of 826773c, whose later commits change only
documents, the pending list's reasons and the lane-cold record, gave every row the same value in 1614 s. The run before it, of commit f844433 (the drawn bank with the bursts
still searching their own operating point), stopped the lane at ff on a deserialiser that loaded a cycle
early and took 1928 s. On the schematic, the CI run of b738c8e took 1589 s. In CI up to 15 ngspice runs share
the 8 cores before training, so each lane transient there takes longer than in the single-bench runs.

## Use

These commands cover normal work:

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner (`signoff sim signoff/dq_slice.toml lane --corner tt`) |
| `make check` | builds the logic and the sampler bank's layout, runs the tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make layout` | runs layout/sampler_bank.tcl in Magic and writes build/layout/sampler_bank.gds |
| `make extract` | extracts that layout with its capacitance into build/extracted/sampler_bank.spice (`signoff extract`), for the runs outside signoff |
| `make layout-plot` | draws doc/plots/sampler_bank_layout.png from that layout with KLayout's Python module |
| `make crossed` | runs every block's short bench at the crossed corners outside CI (the sampler bank on its extraction) and writes doc/crossed_corners.md |
| `make lane-cold` | runs the transistor lane at ss, 1.71 V and -40 °C outside CI and writes doc/lane_cold.md, whatever the outcome |
| `make skew` | runs 16 mismatch samples of the receive skew bench at tt, ss and ff outside CI and writes model/skew_mismatch.txt with a sha256 of every file the runs depend on, which the model reads and checks (on the extracted sampler bank, through `make extract`) |
| `make flow` | takes the logic through the stock OpenROAD flow on sky130hd at a slow and a fast corner, in build/flow, on 4 cores; a second caller waits for a run already started and finds it up to date |
| `make sweep` | reads 10^4 random first bursts per step through the model and the RTL outside CI and writes doc/sweep.md (the present one from the model logs of the CI run of commit 05e7f10) |

`make check` is also what `.ci/run` calls after installing the Python packages of requirements.txt.

## Tools

The project needs ngspice 45, Icarus Verilog, Python 3 with numpy, scipy, scikit-rf, matplotlib, cocotb and
pytest, Magic, Netgen, KLayout with its Python module (the one $PYTHON_EXE runs), the sky130A PDK under $PDK_ROOT, OpenROAD-flow-scripts in $FLOW_HOME with its OpenROAD and a Yosys that has read_slang, and `signoff`, the sign-off command of this machine. `signoff run`
judges every row of the specification in signoff/dq_slice.limits.toml against the project's benches at the
typical, slow and fast corners, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending, which holds every unmet row and every part of
the specification that is not built yet, each with its reason.

## Repository

| Folder | Contents |
|---|---|
| spice/ | the thirteen leaf blocks, one a file, and the lane's upper levels (lane_tx, lane_rx) |
| layout/ | the sampler bank's Magic Tcl script and the script that plots its layout |
| benches/ | plain ngspice decks: the block benches, the sampler offset, receive skew, detector, loop, crossed-supply and bounce benches, and the lane |
| channel/ | the interposer channel subcircuit and the script that generates it |
| model/ | the model (peak distortion, timing budget, training, steps, drift, sweep), the bench script of the model and lane benches, the crossed-corner runs, and their measurements |
| rtl/, tb/ | SystemVerilog logic, its Icarus harnesses and cocotb tests |
| flow/ | the OpenROAD flow's configuration, SDC and hook script, and the reader of the flow bench's figures |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurements and the channel; cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, phase picker, channel, design notes, plots |
