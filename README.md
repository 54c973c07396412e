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

RESULTS_TABLE

## Use

Two commands cover normal work:

| Command | What it does |
|---|---|
| `make lane` | runs the transistor lane at the typical corner (`signoff sim signoff/dq_slice.toml lane --corner tt`) |
| `make check` | builds the logic, runs the tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending |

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
| benches/ | plain ngspice decks: driver impedance, DLL curve, sampling instant, the lane |
| channel/ | the interposer channel subcircuit and the script that generates it |
| model/ | the bench script of the model and lane benches, and its measurements |
| rtl/, tb/ | SystemVerilog logic, its Icarus harnesses and cocotb tests |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the measurements and the channel; cases/, fixtures/, faults/ |
| doc/ | datasheet, design review, phase picker, channel, design notes, plots |
