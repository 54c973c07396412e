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
| far-pad eye height (V) | ≥ 0.9 at ss | 1.799 | 1.704 | 1.890 | lane |
| far-pad eye width (UI) | ≥ 0.75 at ss | 0.967 | 0.972 | 0.959 | lane |
| energy per data bit with an eighth of the strobe path (pJ) | ≤ 12 at tt | 7.33 | 6.68 | 8.06 | lane |
| model against transistors, eye height / width (%) | ≤ 20 | 0.04 / 2.3 | 0.11 / 1.9 | 0.05 / 3.5 | lane |
| write latency, clk edge that takes wdata to bit 0 at the tx_ser4 output (ck800 periods) | 20 (datasheet) | 20 | 20 | 20 | lane |
| tx_clkdiv's first clk200 rise, ck800 edges after clk's rising edge | 1 (own row) | 1 | 1 | 1 | clkdiv |
| clk may lead / lag ck800 at the divider's pins with that start kept (ps) | ≥ 400 (own rows) | 650 / 550 | 700 / 500 | 650 / 549 | clkdiv |
| driver pull-up / pull-down at mid-swing (Ω) | 30 to 70 | 47.7 / 47.6 | 55.6 / 60.3 | 40.5 / 34.7 | model |
| DLL stage, code 0 (ps) | ≤ 290 at ss | 184.7 | 241.0 | 145.0 | model |
| DLL stage, code 31 (ps) | ≥ 340 at ff | 452.3 | 524.0 | 380.4 | model |
| DLL largest step (ps) | ≤ 25 at ss | 9.0 | 10.3 | 8.3 | model |
| DLL steps that do not rise | 0 | 0 | 0 | 0 | model |
| sampler offset at the DQ pad against VREF, either direction (mV) | ≤ 40 | 2.54 | 1.62 | 4.13 | sampler |
| the same, worst of 16 fixed-seed mismatch samples (mV) | ≤ 40 | 8.06 | | | sampler |
| word clocks from reset to trained (model, real RTL) | ≤ 2000 | 182 | 119 | 245 | model |
| steps read with no preamble, of 15 (model, real RTL) | 15 | 11 | 11 | 11 | model |
| timing budget at ±7/16 UI, late / early side (ps, model) | 39.06 | 36.6 / 92.1 | 23.8 / 104.2 | 44.2 / 88.3 | model |
| margin at the worst picked phase (UI, model, stretch) | ≥ 0.05 | -0.085 | -0.104 | -0.079 | model |
| wake-up after 50 °C with no retraining (model, stretch) | 1 | 0 | 0 | 0 | model |
| sampling instant against its strobe crossing, worst of four (ps) | ≤ 10 (own row) | 7.79 | 8.22 | 4.85 | instant |
| sampler bank alone, worst single flip point, bank_instant (ps) | ≤ 10 | 8.77 | 9.20 | 5.24 | sampler_bank instant |
| sampler bank layout: DRC errors (KLayout deck and Magic) / LVS | 0 / match | 0 / match (124 devices) | | | sampler_bank |
| logic bench failures / cases / unknown outputs after reset | 0 / ≥ 7 / 0 | 0 / 32 / 0 | | | logic |
| logic through the OpenROAD flow: detailed routing violations | 0 | 0 | | | flow |
| the same, worst setup or hold slack at slow / fast, 5% derate (ns) | ≥ 0 | 0.189 / 0.056 | | | flow |

The lane, model and sampler rows come from single-bench runs of commit 0b24673 (`signoff sim
signoff/dq_slice.toml BENCH --corner C`, the sampler's 16 mismatch samples with `--samples 16` at tt), made
after rx_sbd's input pairs were widened. Every other row comes from the release runs of commit b9d1f5b
(Release below), made in the fresh clone of its passed CI run (empty HOME) after that run: the instant and
clkdiv benches, the logic bench, the flow that the CI run made, and signoff/sampler_bank.toml (DRC, LVS,
extraction and the instant bench on the extracted bank alone), none of which holds rx_sbd. Empty cells were not run. The lane, model, sampler and instant benches run the
sampler bank as Magic extracts it. doc/datasheet.md gives every figure with its run and source, the timing
budget term by term, the ports and registers, and the changes from the picker's published optical form.

The steps row is not met and stands in signoff/pending with its reason. It is out of reach on the model:
its timing budget takes 24 to 44 ps on the late side and 88 to 104 ps on the early side against the
39.06 ps that sample A allows at ±7/16 UI, mostly the receive skew and mismatch and the crossed supplies
(datasheet, Timing budget). The stretch rows margin and wake_drift are missed for the same budget. The crossed corners
are run outside CI by `make crossed` and recorded in doc/crossed_corners.md, and their misses stand in
signoff/pending under crossed: keys. `make crossed-train` trains the RTL from reset on dll_pd's decisions
through the transistor strobe path, with the memory die's supply crossed against this die's
(doc/crossed_training.md), and `make lane-cold` runs the lane at ss and -40 °C with the memory die at 1.71,
1.89 and 1.80 V (doc/lane_cold.md). The extracted sampler bank is also run at tt at -40 °C and 105 °C
(`make bank-temps`, doc/bank_temperature.md) and with the resistance of its drawn supply wiring
(`make bank-supply`, doc/bank_supply.md), and its misses there stand under temperature: and supply: keys.
`make replica-lag` records the data replica's lag behind the far distribution tap (doc/replica_lag.md).

The flow rows are read on the routed and extracted logic (sky130hd, slow ss_100C_1v60 and fast ff_n40C_1v95).
Every flow row is met since tx_clkdiv decides its own start and the write port is registered (design review R49
and R51). The logic has 23,346 instances with 3,419 flip-flops. The placer spreads the cells to a target density of
0.40, global routing keeps 60% of met1 free, and detailed routing starts from the pin access points that global
routing stored. The flow took 2989 s and 100.6 CPU minutes on 8 cores in the CI run of b9d1f5b, and 91.1 CPU
minutes in a separate run on 5 cores beside that CI run, against 131.0 for the configuration before. With the same configuration and the machine to itself, the CI run of
7f2bc2c took 1185 s and 51.2 sampled CPU minutes for the flow; the goal of 40 CPU minutes is not reached
(doc/run_time.md, and the logic's design note, Flow run time).

## Sign-off

`signoff` is the sign-off command of this machine, and the project's sign-off. It builds nothing: `signoff run
signoff/NAME.toml` judges every row of the specification in the locked signoff/NAME.limits.toml against the
project's benches at the typical, slow and fast corners, checks the drawn sampler bank (DRC, LVS and
extraction), and plants the faults listed in the configuration. Its last line is the verdict. Only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every
unmet row and every part of the specification that is not built yet, each with its reason. `make check` prints
that list after the verdicts.

## Release

`signoff run signoff/dq_slice.toml --release` and `signoff run signoff/sampler_bank.toml --release` were run on
commit b9d1f5b, in the fresh clone of its CI run after that run had passed (the flow bench read the flow that the CI
run made there; every other bench ran again). Their output, with the notes left out and the steps row's pending
reason and the repeated N/A reasons cut at [...] (the reason is in signoff/pending):

```
signoff 1.6c: dq_slice (models, sky130); logs in build/signoff/dq_slice
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: [...]
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: [...]
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: [...]
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: [...]
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  lock         2 of 2 items passed, 0 s
FAIL  spec         30 of 31 items passed, 1882 s
        fail steps: 9 steps (at least 15) at ss; 3 values from 9 to 11, 3 outside [open: ...]
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 277 s
SIGNOFF FAIL dq_slice (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

```
signoff 1.6c: sampler_bank (analog, sky130); logs in build/signoff/sampler_bank
PASS  lock         2 of 2 items passed, 0 s
N/A   lef          no block is handed over with a LEF
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  pex          1 of 1 items passed, 5 s
PASS  lvs          1 of 1 items passed, 5 s
PASS  drc          1 of 1 items passed, 30 s
PASS  spec         2 of 2 items passed, 890 s
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 14 s
figures: sampler_bank.area_um2=5224.2
SIGNOFF PASS sampler_bank: 6 passed; not applicable: lef, rebuilt, goals
```

The release allows nothing open, so dq_slice fails it on the one row that stands in signoff/pending: steps, 9 of
15 at ss and 11 at tt and ff, out of reach on the model's timing budget with its recorded attempts and best
figure (13 at ff). In the CI run of b9d1f5b the same configuration ended SIGNOFF OPEN with 30 of 31 spec items
and 3 of 3 faults passed. The crossed-corner rows in signoff/pending are the project's own and are run by `make
crossed` outside CI. signoff/sampler_bank.toml passes the release.

## Run time

CI took 23.4 minutes and 150.9 CPU minutes on 8 cores for commit 7f2bc2c, with an empty HOME on a fresh clone and
nothing else running on the machine (`python3 -m sim.cpu_record`), inside its 30-minute aim. The flow had every core
beside the configurations and took 1185 s and 51.2 sampled CPU minutes; the spec check of signoff/dq_slice.toml took
1184 s, its slowest bench the lane at ff (14.2 minutes by its run folder's file times against its 60-minute limit, 14.7 CPU
minutes), and its faults
123 s after it. On a machine with 2 cores the 150.9 CPU minutes need at least 75.5 minutes even perfectly packed;
CI was not run on 2 cores. The flow's CPU minutes stand in signoff/pending (ci:flow_cpu_minutes) against the goal of
40, with eight recorded attempts.
doc/run_time.md keeps the history of the lane's run time, of every CI run and the CPU minutes of every bench.

## Use

On a fresh machine with the tools below, `make lane` and `make check` are the only commands needed. Each
target first runs `make setup`, which checks that ngspice, iverilog, vvp, magic, netgen, klayout and signoff
are on the path, stops with the names of any that are missing, and installs the Python packages pinned in
requirements.txt. It runs once and leaves build/setup.stamp, and it runs again when requirements.txt changes.
It works with an empty HOME.

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner (`signoff sim signoff/dq_slice.toml lane --corner tt`) |
| `make check` | builds the logic and the sampler bank's layout, runs the tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |
| `make model` | runs the model bench at the typical corner (`signoff sim signoff/dq_slice.toml model --corner tt`) |
| `make setup` | checks the tools and installs the pinned Python packages, once |
| `make layout` | runs layout/sampler_bank.tcl in Magic and writes build/layout/sampler_bank.gds |
| `make extract` | extracts that layout with its capacitance into build/extracted/sampler_bank.spice (`signoff extract`), for the runs outside signoff |
| `make layout-plot` | draws doc/plots/sampler_bank_layout.png from that layout with KLayout's Python module |
| `make crossed` | runs every block's short bench at the crossed corners outside CI (the sampler bank on its extraction) and writes doc/crossed_corners.md |
| `make crossed-train` | runs benches/strobe_train.sp and the training RTL on its decisions at twelve pairs of supplies of the two dies outside CI and writes doc/crossed_training.md, whatever the outcome |
| `make bank-temps` | runs the instant bench on the extracted sampler bank at tt and 1.8 V at -40 °C and 105 °C outside CI and writes doc/bank_temperature.md, whatever the outcome |
| `make bank-supply` | solves the resistance of the sampler bank's drawn vdd and vss wiring from its GDS and runs the instant bench at tt with and without it outside CI, and writes doc/bank_supply.md, whatever the outcome |
| `make replica-lag` | runs benches/dist_residual.sp on the extracted sampler bank at tt, ss, ff and the crossed corners outside CI and writes the data replica's lag behind the far tap to doc/replica_lag.md, whatever the outcome |
| `make lane-cold` | runs the transistor lane at ss, 1.71 V and -40 °C with the memory die at 1.71, 1.89 and 1.80 V, one run after another, outside CI and writes doc/lane_cold.md, whatever the outcome |
| `make skew` | runs 16 mismatch samples of the receive skew bench at tt, ss and ff outside CI and writes model/skew_mismatch.txt with a sha256 of every file the runs depend on, which the model reads and checks (on the extracted sampler bank, through `make extract`) |
| `make flow` | takes the logic through the stock OpenROAD flow on sky130hd at a slow and a fast corner, in build/flow, on every core (FLOW_CORES=N for fewer, CHECK_FLOW_CORES=N for `make check`); a second caller waits for a run already started and finds it up to date |
| `make plots` | redraws the eyes at tt and ss, the bathtub and the training trace of doc/plots from a finished signoff run of dq_slice, and the channel's loss (`make plots LABEL="CI run of C" RUN=FOLDER`, FOLDER holding that run's lane and model folders) |
| `make sweep` | reads 10^4 random first bursts per step through the model and the RTL outside CI and writes doc/sweep.md (the present one from the model logs of the CI run of commit d212311) |

`.ci/run` installs make and patch with apt where they are missing and calls `make check`. The bench scripts
are Python modules and run from the project's root, as signoff runs them (`python3 -m sim.slice model`,
`python3 -m sim.slice lane`, `python3 -m sim.supplies crossed`, `python3 -m sim.logic_bench`). pytest finds
the packages through pyproject.toml.

## Tools

The project needs ngspice 45, Icarus Verilog, Python 3.11 with numpy, scipy, scikit-rf, matplotlib, cocotb and
pytest at the versions pinned in requirements.txt (`make setup` installs them), Magic, Netgen, KLayout with its Python module (the one $PYTHON_EXE runs, which `make bank-supply` and tests/test_supply_grid.py import from python3 with numpy and scipy, so python3 must find it too), the sky130A PDK under $PDK_ROOT, OpenROAD-flow-scripts in $FLOW_HOME with its OpenROAD and a Yosys that has read_slang, and `signoff`, the sign-off command of this machine (Sign-off).

## Repository

| Folder | Contents |
|---|---|
| spice/ | the thirteen leaf blocks, one a file, the lane's upper levels (lane_tx, lane_rx), and the dummy loads that the benches and the lane share (loads.spice) |
| layout/ | the sampler bank's Magic Tcl script and the script that plots its layout |
| benches/ | plain ngspice decks: the block benches, the sampler offset, receive skew, detector, loop, crossed-supply, strobe training and bounce benches, and the lane |
| channel/ | the interposer channel subcircuit, the script that generates it, and its decks and S-parameter reader |
| model/ | the model (peak distortion, timing budget, training, steps, drift, placement, receiver jitter, DLL curve), the measurements of the block benches, PRBS7, the phase picker's sampling model and first bursts, the reference of the logic, and the receive skew record |
| sim/ | the bench runners: the model and lane benches, the crossed corners, training at crossed supplies, the receive skew record, the supply benches, the sweep, the lane at ss and -40 °C, the logic bench, the DLL curves for tests/cases/, and the plots of doc/plots |
| rtl/, tb/ | SystemVerilog logic, its Icarus harnesses and cocotb tests |
| flow/ | the OpenROAD flow's configuration, SDC and hook scripts, and the reader of the flow bench's figures |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the model, the measurements, the bench runners and the channel, the DLL curves the logic bench reads (cases/) and the planted faults (faults/) |
| doc/ | datasheet, design review, phase picker, channel, design notes, plots |
