# Phase picker

The phase picker (rtl/phase_picker.sv) turns the two samples that the receiver takes of every DQ bit into the bit and a code for the sample that decided it. It works on one 16-bit word per clk and needs no data preamble. Each word arrives with one look-ahead sample, the first B sample of the next frame, which the deserialising stage supplies one word late (from the postamble for the last word of a burst). The picker itself adds one clk: out_valid, data and pick appear on the clk edge after the edge that takes word_valid.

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

With a DQ-to-strobe step s (DQ late for s > 0), bit i occupies [s, s + 1 UI] from its nominal start. A(i) is taken at 0.5 UI, B(i) at 1.0 UI and B(i-1) at 0.

Every edge moves around its mean crossing by the spread below, taken at the slow corner. Crosstalk, phase placement, random jitter and receiver offset can move an edge either way. Only an edge that ends a run of two or more bits also lags, by the data-dependent part of the budget. The late side adds up to the timing budget of 39 ps (1/16 UI).

| Spread item | Early side (ps) | Late side (ps) |
|---|---|---|
| crosstalk | 15 | 15 |
| phase placement | 10 | 10 |
| random jitter at 1e-12 | 5 | 5 |
| receiver offset | 3 | 3 |
| lag after a run of two or more bits | 0 | 6 |
| edge after a single bit | 33 | 33 |
| edge after a longer run | 33 | 39 |

Inside this spread no edge reaches sample A at any step from -7/16 to +7/16 UI. At +7/16 the mean crossing is 39.06 ps before A, so the latest edge passes 0.06 ps before A. At -7/16 A sits 39.06 ps before the end edge of its bit, which can come at most 33 ps early, leaving 6.06 ps. Sample B, on the other hand, sits on the data crossings near step 0. The rules below follow from this asymmetry, and A decides every bit inside the budget.

## Rules

The A samples are taken as the bit values when the picker looks for edges and runs.

1. Framing comes only from edges that end a single-bit run. Such an edge between bits i-1 and i is late (R) when B(i-1) still shows bit i-1, and early (L) when B(i-1) already shows bit i. The first word that contains one sets the framing for the rest of the burst, and framing never changes inside a burst. A word that shows both kinds before framing is set leaves the burst unframed.
2. Until rule 3 fires, every bit is read from A, whether or not the framed B agrees.
3. A single-sample run at a B position (B(k) differs from both A(k) and A(k+1)) shows that A lies in the edge spread. From then on every bit is read from the framed B, starting with the whole word in which the run was found. Without framing, late B is taken, because such a run comes from a single bit whose opening edge lagged past A. The test covers k = 0 to 14 inside the word, and k = -1 with the previous word's A(15) as A(-1). B(15) is never tested because A(16) is not in the word. In a first word B(-1) is not tested, because A(-1) belongs to the idle level or to an earlier burst.
4. The pick code names the sample that decides the bit. It is 1 (A) until rule 3 has fired in the burst, and the code of the framed B from then on.
5. first_word clears the framing and the rule 3 flag. In a first word the edge into bit 0 is never used, and bit 0 counts as a single bit only when B(-1) differs from A(0).

Inside the budget rule 3 never fires, because a single-sample run at B needs an edge to pass A. Data is then always read from A and every pick code is 1. Rules 1 and 3 act only when the spread exceeds the budget or the step lies beyond 7/16 UI.

The framed B is not reported where it only agrees with A. Every edge of a word at +1/16 UI and of the same word at +7/16 UI falls between B(i-1) and A(i), so both give the same samples, and the picker cannot tell which sample lies farther from the edges. At +1/16 UI late B can lie 6 ps from an edge.

## Known limit beyond 7/16 UI

The specification asks for a correct first burst after any step strictly inside ±0.5 UI. The design holds this from -7/16 to +7/16 UI inside the budget and does not hold it in the band from 7/16 to 1/2 UI. At ±15/32 UI the mean crossing lies 19.5 ps from A, so an edge inside the budget can pass A.

| Case | Step | Samples also given by | Result |
|---|---|---|---|
| 1100 from idle low, the edge out of idle 25 ps late | +15/32 UI | 0100 at step 0, its two edges 10 ps early and 10 ps late | read as 0100 |
| 0111 from idle low, the edge after bit 0 33 ps early | -15/32 UI | 1111 at step 0 | read as 1111 |

In each case the 33 samples match, sample for sample, those of a different word at a step inside the steps row with every edge inside the budget. The step-0 word must be read, so no rule with two samples per bit and one word of look-ahead reads both. Both cases stay in the tests as expected failures.

## Review cases

| Case | Step | Result |
|---|---|---|
| 1010001 with the edge after 000 advanced 10 ps and framing R | 0 | read |
| 010001 and 101110, the edge after the single bit 15 ps late and the edge after the run 13 ps early | 0 | read |
| 0100 and 0110 first words from idle high after a burst that ended low, the edge out of idle 10 ps late | 0 | read |
| 00110011 with framing R | -3/8 UI | read |
| 0x00FF first word | +7/16 UI | read |
| all-zero first word | +7/16 UI | read |
| 0000 11 in a first word | +3/8 UI | read |
| 0011 pairs | ±7/16 UI | read |

The first three rows use the displacements given. The last five are sent from both idle levels with the profiles late, wide, inverted and the three signed profiles of the gate set. Every review burst is also sent again after a burst that ended on the other level. All 154 review bursts are read.

The first planned form of rule 2 distrusted the earlier sample after a run of two or more. In the 1010001 case B(5) sits on a crossing that crosstalk moved 10 ps early, and that rule read bit 5 as 1. The 0000 11 case at +3/8 UI needs more than 1/8 UI (78 ps) of lag to move the edge past A(4), twice the budget. With that lag the burst 1010011 at +3/8 UI gives exactly the samples of the 1010001 case at step 0, so no rule reads both, and inside the budget only the step-0 burst occurs.

The first-word cases check that rule 3 is never tested at B(-1) of a first word. B(-1) shows the idle level because the edge out of idle lags 10 ps, A(0) shows bit 0, and the burst before left A(15) low. Had A(-1) been taken from that burst, B(-1) would form a single-sample run, and the word would be read from late B, which at step 0 sits on the crossings. In 0110 the edge after bit 2 comes 10 ps early and late B would read bit 2 as 0. In 0100 the single-run edges into and out of bit 1 would also show both framings in the same word, which keeps the burst unframed and on A.

## Gate set

A step counts as good when every first burst below is read without error. Every burst is built by the sampling model in model/picker_cases.py and read by the RTL in cocotb.

| Pattern class | Bits |
|---|---|
| PRBS7 | 128 bits of PRBS7 from seed 0x7F |
| 0011 pairs | 64 bits |
| long runs | 0x00FF, 0x0000, 0xFFFF, 0000110000111000, 1111001111100011 |
| isolated bits | 0001000000100001, 1110111111011110, 0101010101010101, 0000000100000001 |

Each class is sent from DQ idle low and from idle high, at every step from -7/16 to +7/16 UI in 1/16 UI steps, with each of eight edge profiles. Each of these bursts is sent a second time right after a one-word burst that ended on the other level (0001000000100001 or its complement), so the picker holds a stale A(15) from a different level when the burst starts.

| Profile | Edges after a single bit | Edges after a longer run |
|---|---|---|
| early | -33 ps | -33 ps |
| late | +33 ps | +39 ps |
| wide | -33 ps | +39 ps |
| inverted | +33 ps | -33 ps |
| alternate | every other edge at its earliest, the rest at their latest | |
| signed1, signed2, signed3 | ±33 ps, sign drawn per edge | lag of 6 ps × (1 - 2^(1-n)) after a run of n, then ±33 ps |

The signs of the signed profiles come from fixed seeds, one draw per edge, so the edges of one burst move independently.

A second pass stacks lag on the earlier crosstalk-only spread to show where the two-sample ambiguity begins. It keeps the first five profiles with edges after a single bit within ±15 ps, edges after a run from -15 ps to +54 ps, and no follow-on bursts.

## Results

Results come from `python3 -m pytest -q tb/test_phase_picker.py`, which reads every burst through the RTL on Icarus.

Inside the budget all 1920 bursts are read, 32 of 32 in every cell (eight profiles, two idle levels, alone and after a burst on the other level).

| Step (UI) | PRBS7 | 0011 pairs | long runs | isolated bits |
|---|---|---|---|---|
| -7/16 to +7/16, each | 32/32 | 32/32 | 32/32 | 32/32 |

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

None of these can be read by any rule with one word of look-ahead that also reads every burst inside the budget. At +7/16 UI an edge at +54 ps lands 14.9 ps after A. A(i) then shows bit i-1 and B(i) still shows bit i. For 0011 pairs from idle low the A samples read 0001 1001 1001 1001, and each B sample repeats the next A sample. The word 0001 1001 1001 1001 gives exactly these samples at -7/16 UI with its edges 33 ps early. For each miss the test checks that the misread word has such a reading inside the budget, using only the samples up to its look-ahead sample. The isolated bits and the other PRBS7 bursts at +7/16 UI are read because every word with an edge past A holds or follows a single-sample run at B, left by a single bit after a run, and rule 3 then reads B.

Every bit of the budget pass carries pick code 1. In the stacked pass 1104 of 50400 bits carry code 2, all at +7/16 UI in words where rule 3 has fired, and the rest carry 1.

## Lane bursts

The lane sends two 64-bit PRBS7 bursts, the first at step 0 and the second after a +3/8 UI step. In the model each edge gets a lag of 6 ps × (1 - 2^(1-n)) after a run of n bits and a uniform random displacement within ±33 ps (fixed seeds).

| Idle level | Burst 1, step 0 | Burst 2, +3/8 UI | Pick codes |
|---|---|---|---|
| low | 64 of 64 read | 64 of 64 read | all 1 |
| high | 64 of 64 read | 64 of 64 read | all 1 |

## Tests

tb/test_phase_picker.py runs under pytest with the cocotb runner on Icarus and takes about 10 s. One simulation reads every burst of the gate set, the review cases, the two band cases and the lane bursts. Each burst is then checked against the bits sent and against a bit-exact Python reference of the rules, pick codes included, and every word is checked to carry the value of the sample that its pick code names. Further tests cover reset with undriven inputs, the one-clk latency, synthesis by Yosys (`synth`, `check -assert`), the sampling model and its profiles against known answers, the samples of each band case against those of its step-0 word, the first planned rules against the gate set, and random first bursts at every step inside the budget. The OpenROAD flow is not run by these tests.
