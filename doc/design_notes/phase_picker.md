# Phase picker design notes

## Distrust by run length misread a crossing at step 0

The first form of rule 2 read a bit whose two samples disagree from the later sample after a run of two or more equal bits, because such edges lag. At step 0 every B sample sits on a crossing, and crosstalk can move the edge after a run up to 15 ps early. In 1010001 with that edge 10 ps early and framing R from a single-run edge 5 ps late, B(5) shows the next bit and the rule read bit 5 as 1 (test_plan_rule_two_misreads_case_one). The fix reads every disagreeing bit from A, because inside the timing budget no edge reaches A at any step from -7/16 to +7/16 UI. B is read only after a single-sample run at B has shown that A lies in the edge spread.

## Framing before a single-run edge misread 0011 pairs

The first rules allowed any framing until an edge ending a single-bit run arrived. With 00110011 at -3/8 UI and framing R, the late B of the last bit of every run shows the next bit, and the run-length rule took it (test_plan_framing_misreads_pairs_at_minus_three_eighths). The fix reads A until framing is set, and A whenever the framed B disagrees.

## The review's lagged cases collide with crosstalk at step 0

The 0000 11 case at +3/8 UI fails only with more than 1/8 UI of lag after a run, twice the budget. With 80 ps of lag the burst 1010011 at +3/8 UI gives the same samples as 1010001 at step 0 with one edge 10 ps early (test_case_one_matches_lag_beyond_budget), so no rule reads both. The rules follow the budget, inside which only the step 0 burst occurs. Inside the budget the 0000 11 case is read.

## Thirteen first bursts at +7/16 UI are misread beyond the budget

With 39 ps of lag on top of 15 ps of crosstalk, edges after runs land 14.9 ps past A at +7/16 UI. Bursts of 0011 pairs and long runs then give, up to their look-ahead sample, the samples of other words that lie inside the budget at -7/16 UI or at step 0, and one PRBS7 burst has its first edge past A two words before any single-sample run at B. There is no fix with two samples per bit and one word of look-ahead. The thirteen bursts stay in tb/test_phase_picker.py as expected failures, and test_misses_have_no_reading_inside_the_budget checks the other reading of each. Inside the budget all 600 first bursts are read.

## Icarus and loops in always_comb

Icarus 13 warned that constant selects inside a loop in always_comb are not fully supported and made the block sensitive to whole vectors. The per-bit logic was moved into a generate loop of continuous assignments, which both Icarus and Yosys take without a warning.

## The pick code named a sample that did not decide

The pick code reported the framed B wherever it agreed with A, while every disagreement was still given to A. On the lane's second burst at +3/8 UI every bit carried code 2 although A decided each one, and at +1/16 UI the same samples put late B 6 ps from an edge (test_pick_names_the_deciding_sample, test_lane_bursts). The code now names the sample that decides. It is 1 until a single-sample run at B has moved the burst onto the framed B, and the framed B's code from then on. The B spread flag that only fed the old code was removed.

## First bursts beyond 7/16 UI are misread inside the budget

With the early side of the spread at 33 ps, the band from 7/16 to 1/2 UI cannot be held. At +15/32 UI the burst 1100 from idle low with the edge out of idle 25 ps late gives the samples of 0100 at step 0, and at -15/32 UI the burst 0111 with the edge after bit 0 33 ps early gives the samples of 1111 at step 0 (band cases in tb/test_phase_picker.py). The step-0 words are inside the steps row and must be read, so there is no fix with two samples per bit. Both cases are kept as expected failures, and the band is recorded as a limit against the invariant of the specification.
