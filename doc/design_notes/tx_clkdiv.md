# tx_clkdiv

## Design

The transmit divider turns ck800 into the load pulse of the two tx_ser4 registers (ld) and the 200 MHz clock of the 16:8 stage in the logic (ck200). It is a two-bit Johnson counter (a <= !b, b <= a) built from TSPC flops clocked on the rising edge of ck, with a third flop that retimes ld.

Every flop is an inverting TSPC cell (z = !d). The pair holds a and bn, and one inverter on bn closes the loop and gives b. ck200 follows a through two inverters (an and the ck200 driver), so it rises after the edge that sets a. The ld flop takes a AND b, so ld rises one edge after the pair reaches state 11 and falls one edge later. Because ld and ck200 each follow a single flop output through inverters, no output depends on a decode of two moving nodes and neither can glitch.

The second stage of each flop precharges only while its input node x is low. With the plain precharge, an output that stays high dips at every rising edge where it holds its value, because the precharged node briefly turns on the output pull-down. In this divider a and bn dipped by about 0.8 V that way (tt and ff). With the conditional precharge they stay within 0.12 V of their rail.

The cells are dynamic, so ck must keep running while rst_n is high. A stopped clock with rst_n high was not simulated.

## Ports

| Port | Direction | Description |
|---|---|---|
| ck | input | ck800, the divider counts its rising edges |
| rst_n | input | active-low reset, asynchronous |
| ld | output | load pulse for the two tx_ser4 registers, high for one ck period in four |
| ck200 | output | 200 MHz clock of the 16:8 stage |
| vdd | supply | 1.8 V nominal |
| vss | supply | ground |

## Timing

Rising ck edges are counted k = 1, 2, 3, ... after rst_n rises. The outputs follow this sequence for m = 0, 1, 2, ...

| Output | Rises after edge | Falls after edge |
|---|---|---|
| ck200 | 4m+1 | 4m+3 |
| ld | 4m+3 | 4m+4 |

While rst_n is low, ld and ck200 are held low. The reset is static and holds with ck running or stopped at either level. rst_n must be released while ck is low. The reset device of the cleared flop sits in its discharge stack, so the input stage already follows d at release and the first rising edge after release is always edge 1.

The 16:8 stage of the logic launches each half-word on the rising edge of ck200, so a half launched after edge 4m+1 has 2.5 ck periods (3.125 ns) less its launch delay to reach the "de" register's load at 4m+3.5.

The "do" tx_ser4 (clocked by ck) loads at edge 4m+4 and the "de" tx_ser4 (clocked by ckb) at the ck falling edge 4m+3.5. The delay from a ck rising edge to ld must therefore exceed the hold time of the "do" register, and ld must settle before the "de" register samples half a period later. Both limits were found by driving the two tx_ser4 instances with an ld pulse of 60 ps edges through 100 Ω and moving it against ck in a bisection to 4 ps. The table gives the range of ld delay (50% of ck to 50% of ld) over which both registers load the right word. The lower limit is negative because the ld path inside tx_ser4 is slower than its flop closes, so ld may fall that long before the edge.

| Corner | Lower limit, "do" hold (ps) | Upper limit at 800 MHz (ps) | Upper limit at 1 GHz (ps) |
|---|---|---|---|
| tt | -79 | 525 | 402 |
| ss | -96 | 514 | 391 |
| ff | -65 | 540 | 414 |

## Results

The bench benches/tx_clkdiv.sp drives ck as a 50% pulse with 60 ps edges behind 50 Ω and releases rst_n by a 60 ps ramp behind 200 Ω in the middle of the ck low phase before edge 1. ld drives two tx_ser4 instances of spice/tx_ser4.spice (one on ck, one on ckb, each clocked from its own source so that the ck current belongs to the divider alone) with a tx_mux2 behind them, and ck200 drives 20 fF, the clock input of the 16:8 stage with its wire as in lane_tx. model/divider.py finds the ck edge that every output edge follows over 24 edges, and checks that every edge of an output sits at the same place in four and that both tx_ser4 registers shift out their words. Delays are taken from the 50% point of ck at the pin to the 50% point of the output, as a mean over the run. The energy is the charge drawn from the divider's own vdd over 16 cycles in steady counting, times vdd, per ck800 cycle, and includes charging the ld and ck200 loads.

The table gives schematic figures from `signoff sim signoff/dq_slice.toml clkdiv --corner C`.

| Figure | tt | ss | ff |
|---|---|---|---|
| ck200 rises after edge 4m+ | 1 | 1 | 1 |
| ck200 falls after edge 4m+ | 3 | 3 | 3 |
| ld rises after edge 4m+ | 3 | 3 | 3 |
| ld falls after edge 4m+ | 4 | 4 | 4 |
| ck200 rising to ld rising (ps) | 2427 | 2395 | 2447 |
| ck to ck200 rising (ps) | 215 | 281 | 172 |
| ck to ck200 falling (ps) | 168 | 223 | 131 |
| ck to ld rising (ps) | 142 | 175 | 119 |
| ck to ld falling (ps) | 146 | 191 | 115 |
| tx_ser4 bits read, errors | 44, 0 | 44, 0 | 44, 0 |
| energy from vdd per ck800 cycle (pJ) | 0.127 | 0.117 | 0.137 |

ck200 is high for 49.1% of its period at tt, 48.9% at ss and 49.2% at ff. The first ck200 rising edge after the release comes up to 8 ps (ss) later than the rest, since a's flop starts from its reset state. Per data bit the divider costs 0.063 pJ at tt, without the ck input charge that the clock source supplies (about 0.064 pJ per cycle at tt). The same bench keeps every edge in its place, with both words right, at the four crossed corners of doc/crossed_corners.md.

The following figures and checks come from an earlier testbench that is not kept in benches/. It was run at tt, ss and ff, each at 800 MHz and 1 GHz, on the version before the ck200 change, whose ld path and flops are the ones netlisted now. Its ld delays agree with the bench above within 0.1 ps.

| Figure | tt | ss | ff |
|---|---|---|---|
| "do" hold margin, ld falling delay less the lower limit (ps) | 225 | 287 | 180 |
| "de" margin at 800 MHz, upper limit less the slower ld edge (ps) | 379 | 323 | 420 |
| "de" margin at 1 GHz (ps) | 256 | 200 | 294 |
| ck input capacitance (fF) | 19.6 | 19.4 | 20.0 |
| rst_n input capacitance (fF) | 7.0 | 7.0 | 7.1 |

- ld and ck200 against the timing table of that version for 24 edges after a release and again for 12 edges after a second reset, with both tx_ser4 registers shifting out the right word;
- no output deviating more than 10 mV from its rail during a period where it holds its value;
- rst_n released at 20%, 50% and 80% of the ck-low phase, and at 800 MHz also at 2%, 5%, 10%, 90%, 95% and 98%, with the first rising edge after the release counted as edge 1 every time;
- reset asserted with ck stopped high and with ck stopped low for 100 ns (800 MHz only), with ld and ck200 held below 1 mV and the count correct after the restart.

The two mismatch samples (tt_mc1, tt_mc2) were run at 800 MHz with the first of these checks. Their delays were within 3 ps of tt. The release positions other than mid-phase, the second reset, 1 GHz, the stopped clock and the mismatch samples were not repeated after the ck200 change.

## Loads assumed

| Net | Load |
|---|---|
| ld | two tx_ser4 ld inputs as netlisted in spice/tx_ser4.spice, and 5 fF of route inside the block |
| ck200 | 20 fF outside the block (the logic's clock input and its wire), and 2 fF inside |
| an | the ck200 driver, and 0.5 fF of route |

## Design failures

The first version forced the cleared flop by a series pfet in its input stage and a pull-down on x. In the ss run at 1 GHz with rst_n released in the middle of the ck-low phase, edge 1 was missed and ck200 first rose after edge 3. After release, x had to charge through three series pfets in about 250 ps. The reset was moved to the discharge stack of the second stage, with a pull-up on y, so x follows d during reset.

The second version decoded ld as a NOR of a and bn followed by two inverters, which gave a ck-to-ld delay of 362 ps at ss. In the ss run at 1 GHz the "de" register loaded the wrong word, because ld reached it too late for the ck falling edge half a period after the edge that moved it. ld was then taken from its own flop (d = a AND b) with one output inverter, and the flop output stages were widened, which brought the delay at ss to 175 to 191 ps.

The third version took ck200 from an inverter on bn, so it rose after edge 4m+2 and fell after 4m+4. The 16:8 stage of the logic launches on ck200 rising and needs it after 4m+1, because a half launched after 4m+2 had only 1.875 ns less its launch delay to the "de" load at 4m+3.5. ck200 now follows a through the inverter an and the same driver, and the ld path is untouched. The figures are from `signoff sim signoff/dq_slice.toml clkdiv --corner C` (schematic).

| Figure | Before, tt | After, tt | Before, ss | After, ss | Before, ff | After, ff |
|---|---|---|---|---|---|---|
| ck200 rises after edge 4m+ | 2 | 1 | 2 | 1 | 2 | 1 |
| ck200 falls after edge 4m+ | 4 | 3 | 4 | 3 | 4 | 3 |
| ld rises, falls after edge 4m+ | 3, 4 | 3, 4 | 3, 4 | 3, 4 | 3, 4 | 3, 4 |
| ck200 rising to ld rising (ps) | 1266 | 2427 | 1267 | 2395 | 1264 | 2447 |
| ck to ck200 rising (ps) | 127 | 215 | 158 | 281 | 105 | 172 |
| ck to ck200 falling (ps) | 149 | 168 | 197 | 223 | 117 | 131 |
| ck to ld rising (ps) | 142.4 | 142.4 | 175.5 | 175.5 | 118.9 | 118.9 |
| ck to ld falling (ps) | 145.9 | 145.9 | 190.8 | 190.8 | 115.2 | 115.2 |
| energy per ck800 cycle (pJ) | 0.124 | 0.127 | 0.114 | 0.117 | 0.134 | 0.137 |

ck200 now rises later after its edge than before, because a rises through the three-high discharge stack of the cleared flop and two inverters, where bn used to fall through the output stack of the set flop. The 16:8 stage gains 1.25 ns less that 88 ps (tt) to 123 ps (ss).
