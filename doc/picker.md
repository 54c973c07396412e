# Phase picker

The phase picker (rtl/phase_picker.sv) turns the two samples that the receiver takes of every DQ bit into the bit and a code for the sample it trusts. It works on one 16-bit word per clk and needs no data preamble. Each word arrives with one look-ahead sample, the first B sample of the next frame, which the deserialising stage supplies one word late (from the postamble for the last word of a burst). The picker itself adds one clk: out_valid, data and pick appear on the clk edge after the edge that takes word_valid.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | word clock, 100 MHz |
| rst_n | in | 1 | asynchronous reset, active low |
| word_valid | in | 1 | a, b and first_word hold a word |
| first_word | in | 1 | first word of a burst, clears the burst state |
| a | in | 16 | a[i] = A(i) |
| b | in | 17 | b[0] = B(-1), b[i+1] = B(i), so b[16] = B(15) is the look-ahead sample |
| out_valid | out | 1 | word_valid delayed by one clk |
| data | out | 16 | data[i] is bit i, held between words |
| pick | out | 32 | pick[2i+1:2i] is the code of bit i, held between words |

After reset out_valid and data are low and every pick code is 1. No output is unknown after reset, even with a and b undriven.

| Pick code | Sample | Position in bit i at step 0 |
|---|---|---|
| 0 | early B, B(i-1) | start |
| 1 | A(i) | centre, on the strobe-centred phase |
| 2 | late B, B(i) | end |

## Sampling

With a DQ-to-strobe step s (DQ late for s > 0), bit i occupies [s, s + 1 UI] from its nominal start. A(i) is taken at 0.5 UI, B(i) at 1.0 UI and B(i-1) at 0. The best sample is A for |s| < 1/4 UI, late B for s > 1/4 UI and early B for s < -1/4 UI.

Edges move around their mean crossing. An edge that ends a single-bit run crosses like the strobe, apart from crosstalk of up to ±15 ps. An edge that ends a longer run also lags. The timing budget of the slow corner allows 39 ps on the late side (1/16 UI, taken here as up to 24 ps of lag plus 15 ps of crosstalk) and 15 ps on the early side.

Inside that budget no edge reaches sample A at any step from -7/16 to +7/16 UI. At +7/16 the mean crossing is at 273.44 ps and A at 312.50 ps, so the latest edge (312.44 ps) passes 0.06 ps before A. At -7/16 A sits 39.06 ps before the end edge of its bit, which can come at most 15 ps early, leaving 24 ps. Sample B, on the other hand, sits on the data crossings near step 0. This asymmetry sets the rules below.

## Rules

The A samples are taken as the bit values when the picker looks for edges and runs.

1. Framing comes only from edges that end a single-bit run. Such an edge between bits i-1 and i is late (R) when B(i-1) still shows bit i-1, and early (L) when B(i-1) already shows bit i. The first word that contains one sets the framing for all of its bits and for the rest of the burst, and framing never changes inside a burst. Until then every bit is read from A. A later single-run edge on the other side shows that B lies in the edge spread.
2. Where A(i) and the framed B agree, that is the bit. Where they disagree, the bit is read from A, and B is taken to lie in the edge spread for the rest of the burst.
3. A single-sample run at a B position (B(k) differs from both A(k) and A(k+1)) shows that A lies in the edge spread. From then on every bit is read from the framed B, starting with the whole word in which the run was found. Without framing, late B is taken, because such a run comes from a single bit whose opening edge lagged past A.
4. The pick code is that of the framed B while framing is set and B has not been shown in the spread, and 1 otherwise. Under rule 3 it is the code of the B that is read.
5. first_word clears the framing and both spread flags. In a first word A(-1) is not known, so the edge into bit 0 is never used, and bit 0 counts as a single bit only when B(-1) differs from A(0).

Inside the budget rule 3 never fires, because a single-sample run at B needs an edge to pass A. Data is then always read from A, and the framed B is reported where it agrees with A.

The pick code cannot follow the size of the step. Every edge of a word at +1/16 UI and of the same word at +7/16 UI falls between B(i-1) and A(i), so both give the same samples. The framed B is reported because its worst distance to an edge over the framed steps, 24 ps at ±1/16 UI, is larger than that of A, 0.06 ps at +7/16 UI.

## Review cases

| Case | Step | First planned rules | These rules |
|---|---|---|---|
| 1010001 with the edge after 000 advanced 10 ps and framing R | 0 | bit 5 read as 1 | read |
| 00110011 with framing R | -3/8 UI | the last bit of every run read as the next bit | read |
| 0x00FF first word, budget extremes | +7/16 UI | read | read |
| all-zero first word, budget extremes | +7/16 UI | read | read |
| 0000 11 in a first word, budget extremes | +3/8 UI | read | read |
| 0011 pairs, budget extremes | ±7/16 UI | read | read |

The first planned form of rule 2 distrusted the earlier sample after a run of two or more. In the first case B(5) sits on a crossing that crosstalk moved 10 ps early, and that rule read bit 5 as 1.

The R4 cases were first worked with a lag larger than the budget. The 0000 11 case at +3/8 UI needs more than 1/8 UI (78 ps) of lag to move the edge past A(4). With that lag the burst 1010011 at +3/8 UI gives exactly the samples of the first case at step 0, so no rule reads both. The budget decides between them, and inside it the first case is the one that occurs.

## Gate set

The steps row counts a step as good when the first bursts below are read without error. Every burst is built by the sampling model in tb/picker_cases.py and read by the RTL in cocotb.

| Pattern class | Bits |
|---|---|
| PRBS7 | 128 bits of PRBS7 from seed 0x7F |
| 0011 pairs | 64 bits |
| long runs | 0x00FF, 0x0000, 0xFFFF, 0000110000111000, 1111001111100011 |
| isolated bits | 0001000000100001, 1110111111011110, 0101010101010101, 0000000100000001 |

Each class is sent from DQ idle low and from idle high, at every step from -7/16 to +7/16 UI in 1/16 UI steps, with each of five edge profiles.

| Profile | Single-run edges | Edges after longer runs |
|---|---|---|
| early | -15 ps | -15 ps |
| late | +15 ps | latest |
| wide | -15 ps | latest |
| inverted | +15 ps | -15 ps |
| alternate | every other edge at its earliest, the rest at their latest | |

The latest edge after a run is +39 ps inside the budget (24 ps lag, 15 ps crosstalk). A second pass stacks the full 39 ps of lag on 15 ps of crosstalk (+54 ps) to show where the two-sample ambiguity begins.

## Results

Inside the budget all 600 bursts are read, 10 of 10 in every cell.

| Step (UI) | PRBS7 | 0011 pairs | long runs | isolated bits |
|---|---|---|---|---|
| -7/16 to +7/16, each | 10/10 | 10/10 | 10/10 | 10/10 |

With lag stacked on crosstalk, 587 of 600 are read.

| Step (UI) | PRBS7 | 0011 pairs | long runs | isolated bits |
|---|---|---|---|---|
| -7/16 to +3/8, each | 10/10 | 10/10 | 10/10 | 10/10 |
| +7/16 | 9/10 | 4/10 | 4/10 | 10/10 |

The thirteen misses stay in the test as expected failures.

| Miss | Reason |
|---|---|
| 0011 pairs, idle low and high, profiles late and wide | every edge 15 ps past A, same samples as another word at -7/16 UI |
| long runs, idle low and high, profiles late and wide | every run edge 15 ps past A, same samples as another word at -7/16 UI |
| 0011 pairs, idle low and high, profile alternate | every other edge past A, same samples as another word at step 0 |
| long runs, idle low and high, profile alternate | every other run edge past A, same samples as another word at step 0 |
| PRBS7, idle low, profile alternate | a run edge past A in word 0, same samples as another word at step 0, first single-sample run at B only in word 2 |

None of these can be read by any rule with one word of look-ahead that also reads every burst inside the budget. At +7/16 UI an edge at +54 ps lands at 327.4 ps, 14.9 ps after A. A(i) then shows bit i-1 and B(i) still shows bit i. For 0011 pairs from idle low the A samples read 0001 1001 1001 1001, and each B sample repeats the next A sample. The word 0001 1001 1001 1001 gives exactly these samples at -7/16 UI with its edges 15 ps early, where A is 24 ps clear of every edge. For each miss the test checks that the misread word has such a reading inside the budget, using only the samples up to its look-ahead sample. The isolated bits and the other PRBS7 bursts at +7/16 UI are read because every word with an edge past A holds or follows a single-sample run at B, left by a single bit after a run, and rule 3 then reads B.

At step 0, 77% of the budget bursts' bits carry pick code 1. At every other step 57% carry the framed B and the rest carry 1, because 0011 pairs and long runs contain no single-bit run and leave the burst unframed.

## Lane bursts

The lane sends two 64-bit PRBS7 bursts, the first at step 0 and the second after a +3/8 UI step. In the model each edge gets a lag of 24 ps × (1 - 2^(1-n)) after a run of n bits and random crosstalk of up to ±15 ps (fixed seeds). From both idle levels all 128 bits are read, and every bit of the second burst carries pick code 2.

## Tests

tb/test_phase_picker.py runs under pytest with the cocotb runner on Icarus and takes about 5 s. One simulation reads every burst of the gate set, the review cases and the lane bursts. Each burst is then checked against the bits sent, and against a bit-exact Python reference of the rules, pick codes included. Further tests cover reset with undriven inputs, the one-clk latency, synthesis by Yosys (`synth`, `check -assert`), the sampling model against known answers, and the random first bursts at every step inside the budget. The OpenROAD flow is not run by these tests.
