Design review
=============

The plan was reviewed by reading it against the specification, and each fault was shown by a worked case.
The plan was then changed. Findings R1 to R8 come from the first review of the plan, R9 to R12 from a
second reading of the plan, and R13 to R18 from the review of the changes that R9 to R12 and the first
lane brought (split DLL codes, the picker's rules, transmit and receive clocking). R19 to R28 come
from the review of the first lane, and R29 to R37 from the review of the model, the crossed corners and
the records the model reads. R43 to R48 come from the first runs of the logic through the OpenROAD
flow: the figures of R43 to R46 from a trial run on the logic before these repairs, with a rough SDC,
that of R47 from the synthesised netlist of the first run with the present SDC, and R48 from the
runs of the logic note. R48 was not mended by the logic and went with the release it timed (R49). R49 to
R54 come from the review of the drawn bank, the flow and the write path, and R59 to R63 from the review
of the transmit start and write port change. R49, R50, R59, R60 and R62 are shared between tx_clkdiv and
the logic, and their rows give both parts and what covers each. R55 to R58 concern the drawn sampler
bank. A row whose test belongs to a part that is not
built yet says so, and the part stands in signoff/pending. R33 and R36 are mended by the receive timing rework, which is
not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In a 64-bit burst the strobe stops before the last frame loads, so bits 48 to 63 never reach the
       logic, and the last bit has no late B sample.
     - blocks PRBS rows and steps
     - Four-cycle toggling preamble and postamble inside the read gate. The word counter drops the
       preamble frame, and the postamble carries the look-ahead sample B(15).
     - lane bench (128 bits compared at tt); tb/test_rx_deserialise.py one-word and four-word bursts
   * - R2
     - The clocks reach the samplers through phase buffers and DQ does not, so sample A sits on the strobe
       and not on the DQ eye. At ss a -7/16 UI step aliases to +0.27 UI.
     - blocks steps
     - Replica buffer with equal load on the data inside sampler_bank, replica buffers on both inputs of
       dll_pd, equal receiver loads, the toggling preamble.
     - benches/sampler_instant.sp at tt (ss and ff pending)
   * - R3
     - After a +7/16 UI step sample A sits 39 ps after the mean crossing. 0011 pairs with late edges give
       the same samples as another word after -7/16 UI.
     - blocks steps
     - Timing budget rebuilt on the late side at the 7/16 step: far-pad closure near 0.05 UI, crosstalk
       held to 0.12 V.
     - channel crosstalk run (doc/channel.md); tb/test_phase_picker.py gate set; model sweep not built
   * - R4
     - Majority framing frames 14% of random first words one bit off at +7/16 UI, and 0000 11 at +3/8 UI
       reads bit 4 as 0.
     - blocks steps
     - Framing only from edges that end a single-bit run, a rule per bit, B held once A is shown in the
       spread (rules revised again by R9).
     - tb/test_phase_picker.py (review cases)
   * - R5
     - With no output enable the slice's own driver holds the pad during a read, so a 1 from the memory
       settles near VREF at ss, and the receive pad's capacitance was left out of the eye.
     - blocks reads
     - oe on tx_predrv, a turnaround gap in the logic, disabled drivers on the lane's receive pads.
     - lane bench (disabled tx_predrv and tx_drv on every receive pad)
   * - R6
     - The detector also reports early between three and four half periods, so a loop started mid-scale
       locks at three half periods at ss.
     - blocks training at ss
     - Training starts at code 0, where twice the stage delay is below the half period at every corner,
       and searches upward to the first late decision.
     - tb/test_dll_lock.py; dll_curve bench (2 x code 0 below 625 ps at every corner); logic bench
       training on the tt, ss and ff curves and failed-calibration cases
   * - R7
     - Binary-weighted current legs give steps of 28 to 41 ps at the top codes at ss.
     - blocks dll_step_ss
     - Binary-weighted kit MOS load capacitors on a fixed starved current, delay linear in the code.
     - model bench rows dll_min_ss, dll_max_ff, dll_step_ss, dll_monotonic
   * - R8
     - A bang-bang loop holds either dither code, a full step, and the strobe path moves with supply.
     - degrades margin
     - Split codes (R12), MIM decoupling inside dll_stage.
     - tb/test_dll_lock.py; model training with detector noise not built
   * - R9
     - Step 0, bits 1010001, the edge after 000 advanced 10 ps by crosstalk: the first picker rule 2
       distrusts A after a run and reads the last 0 as 1.
     - blocks steps
     - A decides where the two samples disagree, and B is then taken to lie in the edge spread.
       Inside the budget no edge reaches A at any step from -7/16 to +7/16 UI.
     - tb/test_phase_picker.py (review cases and gate set)
   * - R10
     - clk200 can rise 0, 1.25, 2.5 or 3.75 ns after clk, depending on the ck800 cycle of reset release,
       so written words can be torn.
     - blocks writes
     - tx_serialise releases tx_clkdiv and its own clk200 flops on the ck800 falling edge after a clk
       edge, so clk200 rises one ck800 period after clk whatever the reset timing. The word is taken
       only at the clk200 edge five ck800 periods after clk (a multicycle path in the SDC).
     - tb/test_tx_serialise.py (rst_n released at all eight ck800 positions, one latency of 15 ns,
       tx_clkdiv released with ck800 low); logic bench write cases; flow/dq_slice.sdc (multicycle
       path). The release itself was redone by R44, and the start by R49.
   * - R11
     - A steps gate on one PRBS burst with nominal edges passes while 0011 pairs after -3/8 UI or
       crosstalk-shifted edges at step 0 fail.
     - blocks steps
     - A step counts only if PRBS7, 0011 pairs, long runs and isolated bits, from both idle levels, with
       edges at the spread's extremes, all read.
     - tb/test_phase_picker.py gate set on the logic; model steps row not built
   * - R12
     - With a noise-free detector the early counts at the two dither codes are 100% and 0%, so the loop
       can hold a code 9 ps off where 1 ps was possible.
     - degrades margin
     - dll_lock drives a code to each stage, sets the lower code on stage 1 and the upper on stage 2,
       and holds the upper in both when the detector then says early, else the lower.
     - tb/test_dll_lock.py (midpoint picks upper and lower)
   * - R13
     - Rule 3 at the word's edges needs A(-1) and A(16). At step 0 from idle high with A(-1) taken as 0,
       B(-1) = 1 and A(0) = 0 would fire rule 3 and read the word from B, which sits on the crossings.
     - blocks steps, if so
     - None needed. Rule 3 is tested at k = 0 to 14, and at k = -1 only with the previous word's A(15),
       never in a first word and never at B(15). The case and a sharper one (0110 after a burst that
       ended low) are read.
     - tb/test_phase_picker.py (review cases)
   * - R14
     - The early side of the spread is about 33 ps (crosstalk, phase placement, jitter, offset), not 15,
       so A keeps 6 ps at -7/16 UI. Beyond 7/16 UI, a step of +15/32 UI with the edge out of idle 25 ps
       late gives the samples of another word at step 0, so bit 0 is misread.
     - unmet invariant between 7/16 and 1/2 UI; degrades margin
     - The gate set uses 33 ps early and 39 ps late. The band from 7/16 to 1/2 UI is not held by any
       two-sample rule and is written down in doc/picker.md and the datasheet.
     - tb/test_phase_picker.py (gate set; the +-15/32 UI cases stay as listed expected failures)
   * - R15
     - The pick code reported late B at +3/8 UI while a disagreement would be given to A, so the code
       named a sample that did not decide, and the stretch margin would be read at the wrong sample.
     - misstates a figure
     - The pick code names the sample that decides a disagreement: 1 until rule 3 fires, then the
       framed B.
     - tb/test_phase_picker.py; lane picks file
   * - R16
     - With ck200 rising after ck800 edge 4m+2, data launched by the 16:8 stage reaches the even
       register's load at 4m+3.5 with only 1.875 ns less the launch delay (1 to 1.7 ns at ss).
     - degrades margin (writes)
     - Fixed: tx_clkdiv takes ck200 from a, so it rises after edge 4m+1 and falls after 4m+3, with
       ld unchanged (after 4m+3 and 4m+4). A half now has 3.125 ns less the launch delay, which
       flow/dq_slice.sdc gives the 16:8 stage's outputs.
     - benches/tx_clkdiv.sp at tt, ss and ff (ck200 after 4m+1, ld after 4m+3, 2395 to 2447 ps from
       ck200 rising to ld rising)
   * - R17
     - A free-running divide-by-4 makes rx_ck200 fall before the first frame is complete, so a stale
       frame from the previous burst passes as bits 0 to 7.
     - blocks PRBS rows
     - rx_deser4 holds wck low while the gate is shut, raises it at each load of its output register
       and lowers it two periods later, so its falling edge always finds all four frames loaded.
     - lane bench (frames checked on the 4 T grid); tb/test_rx_deserialise.py
   * - R18
     - The gate set moved all edges of a burst together, so a picker that fails when edges move on
       their own (0 1 0 0 0 1 at step 0, the edge after the single 1 15 ps late and the edge after
       000 13 ps early) could pass.
     - blocks steps, if so
     - Per-edge displacements with seeded signs, both opposed arrangements, and bursts that follow one
       ending on the other level.
     - tb/test_phase_picker.py (gate set and review cases)
   * - R19
     - The phase nets carry one sampler bank in the lane but serve nine across the byte. With eight
       more bank phase inputs and 60 fF of route at code 14, ck0 arrives 41 ps later while the data
       replica does not move, and DLL stage 1 grows by 93 ps while stage 2 does not.
     - blocks steps (timing budget), flatters the lane
     - phase_dist drives each phase into nine banks over a 300 um met3 trunk, and a copy of its driver
       with the trunk's load sits on each data input of sampler_bank. Stage 1 and stage 2 each drive
       one phase_dist-sized input and one stage input. The lane carries the four distributions and
       the other eight banks' phase inputs. With these loads the old samplers' aperture moved the
       instant with the corner (-5.5, +17.6 and -14.1 ps at tt, ss and ff), so the samplers were
       made faster (8/0.15 um tail, 4/0.15 um input pair, lighter output nodes), which shrinks the
       aperture to 14 to 37 ps, and the data replica was resized to centre it (sampler_bank note).
     - benches/sampler_instant.sp with the byte's loads (sampling_instant 2.4, 3.7 and 4.5 ps and
       bank_instant 2.6, 3.7 and 4.9 ps on the schematic at tt, ss and ff, signoff sim runs of the
       sampler_bank note; on the extracted bank of the tree 8.77, 8.81 and 5.24 ps, sampler_bank
       note, Sampling instant on the extracted layout);
       benches/dist_residual.sp (0.5 to 1.2 ps on the schematic; 39 to 73 ps on the extracted bank,
       row R29); benches/dll_curve.sp with the real next stages; the lane
   * - R20
     - The samplers see rail-to-rail data from rx_sbd, so the offset that decides a bit is rx_sbd's,
       referred to the DQ pad. Its pairs at 3/0.15 um (n) and 4/0.35 um (p) gave about 11 mV sigma
       over 16 mismatch samples, -19.3 and +20.3 mV at worst.
     - offset rows would judge the wrong circuit
     - The sampler bench runs from the DQ pad through the pad block, rx_sbd against vref_gen and the
       bank, in both directions. rx_sbd's pairs are widened to 6/0.3 um and 8/0.5 um.
     - sampler bench (sampler_offset_corners at tt, ss, ff; sampler_offset_mismatch over 16 samples);
       tests/test_sampler_offset.py; fault rx_sbd_reference_size
   * - R21
     - rx_sbd's two cross-coupled pairs regenerate, so a slow triangle showed 12 to 20 mV of
       hysteresis, which adds to the offset in each switching direction.
     - degrades margin
     - First-inverter nfets at low Vt trip at the pair's balance level, the b1/b2 pair is at half
       strength and the output pair is removed. Hysteresis is 5.5 to 8.7 mV.
     - rx_threshold bench at tt, ss, ff; sampler bench prints hysteresis_mv
   * - R22
     - The lane runs both dies from one supply, with an ideal ck800, aggressors timed to the tt chain
       delay and no supply bounce. VREF tracks the transmit swing exactly, while two dies at ±5% put it
       up to 90 mV off the swing's midpoint.
     - degrades margin, figures optimistic
     - The lane's transmitters run from the memory die's supplies, all chains from one ck800 with the
       stated duty-cycle error and seeded jitter, and the aggressors from a lag measured at the corner
       (benches/lane_launch.sp). The crossed supplies and the bounce of nine drivers through a stated
       package have short benches whose figures enter the model's budget.
     - lane at tt, ss, ff; crossed and bounce benches through sim/supplies.py in the model bench
   * - R23
     - dll_pd's centring figures come from a bench that is not in the project, and the lane reads
       nothing from the detector, so a detector with the wrong sense or a large offset passes.
     - unchecked block
     - benches/dll_pd_centre.sp prints the offset in time at which the decision flips, with stage 2
       driving the detector. It gave -16.0, -19.3 and -14.5 ps at tt, ss and ff, and a wider
       transmission gate on the stage 2 side brought it to -6.8, -4.9 and -10.4 ps (dll_pd note).
       The model trains on that offset and on the sense that the loop bench shows.
     - model bench at tt, ss, ff (detector_offset, training); fault dll_pd_swapped_inputs
   * - R24
     - Both strobe legs and VREF cross with the receiver's supply, so crossed die supplies move DQ
       falling edges about 21 ps late against A.
     - blocks steps at ±7/16
     - VREF from the received strobe pair's common mode through two matched kit poly legs into
       vref_gen's MIM filter, with a weak keeper for an undriven strobe. Open: the shift comes from
       rx_sbd's rise-fall balance moving with its input common mode against its own supply, and three
       recorded receiver attempts did not bring it under the 0.1 ps/mV the budget needs (rx_sbd note).
     - crossed and crossed_rails benches at tt, ss and ff; the model's crossed term
   * - R25
     - A duty-cycle error d of the forwarded clock costs 1.5 d at every odd bit's A sample through the
       half-period DLL, and the lane's chains had separate ideal clocks.
     - blocks steps above about 0.8%
     - All transmit chains run from one ck800 waveform whose high time is T/2 + 5 ps, with 1 ps rms of
       seeded jitter (model/conditions.py). The budget carries 1.5 d (7.5 ps) and the gate set adds it
       to late edges into odd bits and early edges out of them.
     - lane at tt, ss, ff; tests/test_lane_stimulus.py; the model's duty term and gate set
   * - R26
     - rx_sbd's rise and fall delays differ by 17.9 ps at ss, and the instant bench starts at the
       bank's ports, so the receivers' skew is booked as 0.4 ps of offset.
     - steps can pass in the model while the transistors fail
     - rx_sbd rebalanced (fall minus rise at the out-outb crossing -8.7, +10.7 and -17.3 ps at tt, ss
       and ff; not removed at tt and ff). benches/rx_skew.sp runs from the DQ, DQS_t and DQS_c pads
       through pad, rx_sbd, phase_dist, DLL stage 1 at the held code and the bank, with both DQ edges.
       The model takes its nominal skews at the corner and the spread of 16 mismatch samples per
       corner from `make skew`, whose run takes too long for CI.
     - rx_threshold bench; the model bench's rx_skew run at tt, ss, ff; model/skew_mismatch.txt
   * - R27
     - At the held code twice the stage delay is within half a step of the half period, so the
       detector's decision there cannot tell an inverted detector.
     - the detector check is meaningless
     - A loop bench with the strobe toggling through two rx_sbd must report early at the held code
       minus 2 and late at plus 2. Training in the model runs with the sense that it shows.
     - benches/dll_loop.sp in the model bench at every corner; fault dll_pd_swapped_inputs, which
       fails the training row
   * - R28
     - The lane alone took 1710 s at ff on one thread, over 70% of its time limit before the byte's
       loads were added.
     - CI past its aim, lane rows at risk of time-out
     - The channel is a lossless line per conductor between lumped lossy ends, KLU is selected, every
       source corner sits on a UI/32 grid, the idle time is trimmed, and the crossed-supply and bounce
       runs have their own benches. rx_deser4 has 206 transistors instead of 254, the truncation and
       charge tolerances are looser, the two bursts run as two processes side by side, the parked
       operating point is found once beside the block benches and handed to both, and the block
       benches before training take 5 ps steps. Open at ff: the lane's transient there takes 646 s
       side by side against the aim of about 7 minutes, 10.3 CPU seconds a bit against 4.6 to 5.7 at
       ss and tt, because the fast models at -40 °C need twice the Newton iterations per time point,
       a quarter of them on the unloaded outputs of the lane's dummy loads (lane note).
     - lane run times in doc/design_notes/lane.md; CI time in the README
   * - R29
     - sampler_bank's data replica (sampler_bank_drep) drives cwout, 72 fF of estimated wire load that
       stands for the phase trunk's 60 fF and 2 fF for each of six phase inputs. Extraction drops
       estimated wire loads, and with that node at 6 fF the samplers sample about 35 ps later at tt.
     - blocks sampling_instant and bank_instant on the drawn bank
     - The replica's load is a kit MIM capacitor (xcload, 3.5 by 3.5 um) that with the drawn wiring
       of that node (43 fF) stands for the 72 fF, every cw capacitor is gone from the schematic, which
       is the LVS reference, and every dq_slice bench simulates the extracted bank. On the extraction
       the replica is 39 to 73 ps slower than the far tap, from the drawn coupling of dp_r to nodes
       that swing against it, and the data buffer's MIM was sized on the extraction, so the bank's
       instant is centred while the replica alone does not match (sampler_bank note, The data
       replica on the extraction).
     - lvs of signoff/sampler_bank.toml and its fault sampler_bank_short_plate_drop;
       benches/sampler_instant.sp on the extraction (bank_instant and sampling_instant); the lane and
       the model on the extraction in CI (README)
   * - R30
     - benches/rx_skew.sp holds DLL stage 1 at the trained code, so its error against T/4 (the held
       error and half the detector offset) is inside skew_90 and skew_270, and the budget added
       dll_residual and detector again (7.8, 7.3 and 8.7 ps a side at tt, ss and ff). The far tap
       against the data replica was inside rx_skew as well. dll_pd locks twice the stage at T/2 + d,
       so an odd bit's late side carries 0.5 d, not 1.5 d, and the early side lacked the ck800 period
       jitter (7 × √2 × 1 ps) and the strobe receivers' noise.
     - misstates the budget, steps and margin
     - Each term once. No dll_residual or detector term, the distribution term is the near-to-far tap
       spread alone, the duty-cycle error costs 0.5 d late and 1.5 d early on odd bits (budget and
       gate set), the early side carries 9.90 ps of period jitter, and the strobe receiver's rj_fs
       adds in quadrature to the DQ receiver's.
     - tests/test_budget.py (known terms, each counted once and with its sign); tests/test_steps.py
       (each duty term on its own side); model bench at tt, budget before and after in the model note
   * - R31
     - Every corner's rx_mismatch (16.9 to 27.1 ps, the largest late term) is read from
       model/skew_mismatch.txt, which `make skew` wrote before benches/rx_skew.sp changed, and the
       datasheet said in one place that the 16 samples were run and in another that they were not.
     - figures from a stale record
     - The record ends with the sha256 of both decks and of the netlist of every cell they hold, with
       layout/sampler_bank.tcl in place of the bank's schematic once the bank is drawn (the samples
       then run on its extraction, made by `make extract`). The model bench recomputes the digest
       before it runs anything and stops on a missing, garbled or differing one, naming the files and
       `make skew`. The record was run again at commit b738c8e on the schematic, and at commit
       6f6f53f on the extracted bank, whose record the tree holds with its digest.
     - tests/test_skew.py (matching digest, changed file, no digest, garbled digest, drawn bank, the
       model bench stopping before any run)
   * - R32
     - With the transmitter at 1.89 V and the receiver at 1.71 V, VREF from the strobe pair sits
       87 mV from the receiver's VDD/2, where the documents gave 45 mV. DQ's falling edge stays put
       while ck0 moves from 3512 to 3554 ps. Scored at the out and outb crossing that the samplers see,
       the tt figures are 25.4 and -44.9 ps, not 22.0 and -42.8.
     - misstates a figure; blocks steps at ±7/16 with R24
     - The crossed bench scores each DQ edge at rx_sbd's out−outb crossing and prints VREF less the
       receiving die's VDD/2 at the DQ edges. The documents give the measured offset. The receiver
       itself is not changed yet (R24 stays open).
     - tests/test_supplies.py (out−outb crossing and VREF known answers, both crossings, a missing
       outb fails); `signoff sim signoff/dq_slice.toml crossed --corner tt` (schematic: crossed_ps
       25.4, crossed_early_ps -44.9, VREF +87.3 and -86.5 mV); ss and ff not run
   * - R33
     - The strobe clocks leave rx_sbd single-ended at out, while the data is decided at the out and
       outb crossing. For a rising pad edge dq_o rises 214.4 ps after it and dq_ob falls at 206.0 ps,
       while ck0 is taken at 216.0 ps, so the data reaches the bank 6.4 ps (rising) and 13.8 ps
       (falling) ahead of its clock with identical receivers and loads.
     - blocks steps (early side of rx_skew)
     - Clocks and data leave the receiver the same way, in the receive timing rework (not built yet).
     - the receive timing rework (not built yet)
   * - R34
     - rx_sbd at ss, 1.71 V and -40 °C rises in 649.3 ps and falls in 407.7 ps. The strobe is received
       on rising edges, so falling DQ edges reach sample A 241 ps early, about 70 ps from it at step
       0, and every step beyond about 1/8 UI fails. The crossed-corner criterion judged only the trip
       points and reported a pass. The lane could not be read there, because its first-load window
       shut at 12.81 ns, before the 180 and 270 degree deserialisers first loaded at 13.2 and
       13.5 ns, and its fixed stop came before their last frame was read.
     - blocks steps at ss and -40 °C
     - rx_sbd's crossed-corner criterion adds a split of at most 30 ps between its rising and
       falling delays. The lane's first-load window opens at the deserialisers' first loads measured
       in each burst's run, and each run stops a frame span after the latest of them. `make
       lane-cold` runs the lane at ss, 1.71 V and -40 °C outside CI and writes doc/lane_cold.md
       whatever the outcome. The receiver itself is not changed yet (crossed:rx_sbd:ss_cold in
       signoff/pending).
     - tests/test_crossed.py (the split in both orders); tests/test_lane_latency.py (window, the
       deck's stop on ideal word clocks, missing and garbled input); `make crossed`
       (doc/crossed_corners.md); `make lane-cold` (doc/lane_cold.md, 0 of 128 bits wrong on the
       schematic, with no DQ-early step in the lane)
   * - R35
     - dll_pd's centring offset is -33.4 ps at ss and -40 °C and -9.2 ps at ff with high passives,
       VREF misses its 5 mV by up to 19 mV and settles in 1.24 to 1.40 us at every crossing, and the
       bank's instant misses its 10 ps by 11.5 to 31.0 ps. These misses stood only in
       doc/crossed_corners.md, which CI does not print.
     - unmet criteria out of sight
     - Every row of the crossed table's unmet list stands in signoff/pending under a key
       crossed:BLOCK:CROSSING (the bench's name for the transmit chain) with its figures and reason,
       until it is mended. signoff leaves these keys to the project, and `make check` prints them.
     - tests/test_crossed.py (every unmet row pending, and every crossed row in signoff/pending
       unmet in doc/crossed_corners.md)
   * - R36
     - Every device of dll_stage is at l = 0.15 um and no bench measured a block's delay mismatch. In
       the recorded spread the A samplers differ from the B samplers only by stage 1, which puts
       stage 1 at about 2.8, 4.6 and 4.7 ps sigma at tt, ss and ff.
     - blocks steps
     - Longer devices in the stage and the strobe receivers, with a short fixed-seed delay-mismatch
       bench per block, in the receive timing rework (not built yet).
     - the receive timing rework (not built yet)
   * - R37
     - phase_dist's trunk segments rw1 to rw8 were plain 2.2 Ω resistors, which follow neither the
       resistor corner nor the temperature.
     - misstates a figure
     - The kit's met3 resistor (sky130_fd_pr__res_generic_m3, w = 0.8 um, l = 37.5 um), 2.23 Ω at tt,
       3.53 Ω at ss and 1.34 Ω at ff.
     - benches/dist_residual.sp before and after at tt, ss, ff and the four crossings (0.49 to
       1.32 ps, phase_dist note)
   * - R43
     - The PRBS7 checkers added the popcount of a 16-bit word into saturating 20-bit error and bit
       counts in one clock. Synthesis built ripple-carry adders, 18.3 ns at the slow corner against
       the 10 ns clk period.
     - blocks the flow rows
     - The mismatch count of a word is registered first, and each count adds it into its lower eight
       bits, whose carry increments the upper twelve. The counts saturate at 0xFFFFF as before and
       reach the register block one clock later. The flow leaves adders to ABC instead of the
       platform's full-adder cells.
     - tb/test_prbs7.py (planted error, saturation); logic bench prbs7 and register cases; the flow
   * - R44
     - tx_serialise released tx_clkdiv from the clk flop hold into a ck800 falling-edge flop 0.625 ns
       later, where a sky130hd flop's clock-to-output alone is 1.11 ns at slow. The clk tree's latency
       differs between slow and fast by more than a ck800 period, so no fixed capture edge fits both.
     - blocks writes
     - tx_serialise samples clk at its port on ck800 falling edges and releases tx_clkdiv on the falling
       edge 8n+0.5 that those samples give, once rst_n, synchronised to ck800, has ended. Every ck800
       path is falling edge to falling edge with at most one gate. The clk200 flops leave reset through
       a synchroniser of their own, and take the word at the clk200 edge after one that found clk
       high, so the half order does not depend on when they leave reset.
     - tb/test_tx_serialise.py (rst_n released just after a ck800 rising and a falling edge at all
       eight positions, tx_clkdiv released 625 ps after a clk rising edge, one latency of 15 ns);
       logic bench write cases; the flow
   * - R45
     - In rx_deserialise the rising-edge flop started fed the falling-edge framing and FIFO write
       flops half a period (2.5 ns) later and missed by 2.05 ns at slow. Synthesis merged the nine
       pins' started flops, so one drove every pin's FIFO.
     - blocks reads
     - preamble_seen is never set without started, so it takes started directly and write and the
       framing use preamble_seen alone. The half-period path is one flop to one flop.
     - tb/test_rx_deserialise.py and the logic bench, unchanged; the flow
   * - R46
     - The clk reset reached the asynchronous clear of div_rst_n on ck800 and missed its recovery
       check by 1.80 ns at slow.
     - blocks writes
     - rst_n is synchronised to ck800 falling edges in tx_serialise, and the release of tx_clkdiv waits
       for that synchroniser. rst_n must be low for at least one clk period.
     - tb/test_tx_serialise.py (outputs parked in reset); reset test; the flow
   * - R47
     - The DBI-AC encoder decided each bit time's inversion from the one before through a chain of
       sixteen muxes behind 8-lane popcounts, from wdata to the encode register: 13.8 ns of logic at
       slow, against 7 ns after the input's 3 ns budget.
     - blocks the flow rows
     - The thresholds (at least five and at most three toggling lanes) come from two halves of four
       lanes, the bit times' decisions are composed in a prefix tree of four levels, and the inversion
       is applied after the register, where the word has its multicycle path to the 16:8 stage. The
       paths still miss by 0.39 ns at slow with the committed configuration (0.31 ns in the run of
       7972f19, logic note).
     - tb/test_dbi.py (random bursts against the reference); logic bench dbi cases; the flow
   * - R48
     - tx_clkdiv must leave reset while ck800 is low, so tx_div_rst_n, launched on a ck800 falling
       edge, must reach it within 0.625 ns. At slow a sky130hd flop's clock-to-output is 0.7 to 0.9 ns
       before the ck800 tree and the port buffer, and the path is two to three times slower at slow
       than at fast, so no launch edge of the logic lands in one low phase at both corners.
     - blocks the flow's slow slack; writes at slow
     - Superseded by R49: tx_clkdiv decides its own start, and tx_div_rst_n and its check are gone.
     - the flow timed tx_div_rst_n against the ck800 low phase until R49
   * - R49
     - tx_div_rst_n reached tx_clkdiv 1.566 ns after its launching ck800 edge at slow, so the divider
       started a ck800 period late there, clk200 rose 2.5 ns after clk instead of 1.25 ns, and a write
       left 13 ck800 periods after its clk edge at slow against 12 at fast. The SDC's clk200 waveform
       described the fast case only.
     - blocks writes at slow
     - tx_clkdiv decides its own start from clk and en (the transistor side). The logic's part: no
       ck800 flop and no ck800 port are left, tx_div_en replaces tx_div_rst_n, and clk reaches the
       divider from the slice's clk port ahead of the clock tree. The SDC gives clk200 a source
       latency of 0.15 to 0.35 ns around its one waveform.
     - benches/tx_clkdiv.sp, row clkdiv_first_edge at tt, ss and ff, and `make clkdiv-ends` at ss,
       -40 °C and ff, 105 °C (doc/tx_clkdiv_ends.md): first clk200 rise at 8n+1 at each; lane figures
       div_first_edge and write_latency_periods at tt, ss and ff; tb/test_tx_serialise.py (a divider
       model that starts from clk and en, one latency at every release position); logic bench write
       cases; the flow
   * - R50
     - With one retiming stage in tx_clkdiv, a release launched a period earlier misses by 0.47 ns at
       slow, and a two-period multicycle is caught a period early at fast.
     - blocks writes
     - R49's start detector. In the logic en is a level with a whole clk period to reach the divider,
       and nothing is timed against a ck800 edge.
     - the flow (tx_div_en as a clk-period path from the clk falling edge)
   * - R51
     - The DBI encoder had 5.08 ns of logic at slow from in_data to out_dbi, and the port buffer, the
       PRBS mux and the wires added about 1.6 ns against the 7 ns left by the input budget.
     - blocks flow_slack_slow
     - wvalid, the write word after the PRBS mux and the DBI pin's PRBS word are registered at the
       port, and the encoder runs from that register into its encode register. The write latency is
       20 ck800 periods (25 ns), stated once in the datasheet.
     - logic bench dbi, prbs7 and write-to-read cases at 20 ck800 periods; tb/test_tx_serialise.py;
       the flow
   * - R52
     - The flow placed 891 I/O and 7,287 tap cells on a 558,383 µm² die at 30%, global routing planned
       met1 at 80% while met1 carries the rails and pin access, and detailed routing spent 1766 of
       2854 s on seven passes of met1 shorts, with the R48 path keeping the repairs at their limits.
     - blocks CI time
     - Measured after R49 on 4 and 2 cores, then six attempts with the CPU minutes of each stage
       (five on af836a8, the last on the committed tree). Kept: the placer's target density at 0.40, met1 at 0.6 in a design-level global-route
       script (flow/fastroute.tcl), and the first detailed route on the pin access points that global
       routing stored, with the antenna repair's reroutes in flow/route.tcl. Not kept: 52% utilisation
       with pin constraints (longer), routing from met2 (37,827 violations after the first pass) and a
       20% antenna margin after global routing (no fewer diodes after detailed routing). The flow
       takes 91.1 CPU minutes against 131.0 for af836a8 and a goal of 40, which is not reached; one
       pin access, the first route and the antenna reroute alone take 67 CPU minutes. The iteration limit
       is the stock flow's.
     - doc/run_time.md and the logic's design note (Flow run time); flow rows met at 0 violations,
       0.189 ns at slow and 0.056 ns at fast
   * - R53
     - reset_ck800 and reset_ck800_n both sampled reset_meta, and if they resolved alike the release
       could toggle for up to eight ck800 periods.
     - blocks writes
     - The ck800 synchroniser is gone with every other ck800 flop. tx_div_en comes from one clk
       falling-edge flop cleared by the clk synchroniser.
     - reset test; tb/test_tx_serialise.py (en rises once, on a clk falling edge, for each release)
   * - R54
     - The 16:8 stage sampled clk's level on clk200 edges, and clk high for one or for six or seven
       ck800 periods lost the words. The datasheet did not state the waveform.
     - blocks writes
     - The word select toggles on every clk200 edge from its synchronised reset, which lets exactly
       two edges through after the divider's start, so the word is taken at every 8n+5 and clk is never
       sampled. The datasheet says that clk's duty cycle does not matter.
     - tb/test_tx_serialise.py with clk high for 1, 2, 4, 5 and 7 ck800 periods
   * - R55
     - The data replica lagged phase_dist's far tap by 52.9, 72.9 and 38.4 ps at tt, ss and ff, because
       its first stage's inner node carried 17.3 fF of drawn wiring (2 fF in the distribution), much of
       it coupled to dp_r, which swings against it. The data MIM and an hvt pullup had been fitted to the
       remainder at the three corners, and the crossings and tt at -40 °C missed the 10 ps instant.
     - blocks steps
     - The replica's driver is drawn as an inverter pair of its own with a 3.2 fF inner node, and dp_r
       lies between supply tracks in both channels. The lag is -0.3 / +0.4, +2.1 / +2.4 and
       -1.9 / -0.6 ps at tt, ss and ff (rising / falling), and within -1.9 to +3.6 ps at tt at both
       temperature ends and at the four crossings. The data MIM now stands for the aperture alone
       (7.9 um) and the hvt unit is gone. The instants still move with temperature and with the
       capacitor corner, because the MIM stage slows when cold while the aperture does not: three
       attempts are in the bank's note, and tt at -40 °C and the crossings stand in signoff/pending.
     - `make replica-lag` (doc/replica_lag.md); bank_instant and sampling_instant at tt, ss and ff;
       `make bank-temps` (doc/bank_temperature.md); `make crossed`
   * - R56
     - x1 and x2 of each sampler stood 89 mV apart just before the next evaluation at ss, set by the
       last decision, through 0.42 um precharge pfets, and sampler 0 split by -13.7 ps.
     - degrades steps
     - xpc3 and xpc4 are 2 um. The instant bench prints x_memory_mv (x1 less x2 of sampler 0 as its
       clock reaches 10% of the supply after a decision of 0, with the kick of the arriving data edge):
       29.5 mV at ss, against 364 mV on the previous drawing with the bench's new probe, and 18.9 mV at
       ss_cold. Sampler 0 splits by -9.4 ps at ss, so most of the split does not come from x1 and x2.
     - benches/sampler_instant.sp (x_memory_mv, rise_minus_fall_0_ps) at tt, ss and ff
   * - R57
     - Every supply track was a 0.3 um metal2 wire with the pins on the right-hand straps only, 5 to
       16 ohm from the pins to the tails and buffers, and no bench saw the drop.
     - degrades steps
     - A 2 um metal4 strap over each main supply track with via stacks to it, 2 um metal3 straps and
       vdd and vss pins at both ends, and the d_p and d_n paths' supplies mirrored. `make bank-supply`
       solves the drawn supply nets from the GDS with the kit's sheet and via resistances and runs the
       instant bench with the worst pin-to-contact resistance lumped in each rail.
     - `make bank-supply` (doc/bank_supply.md)
   * - R58
     - The replica's second stage was drawn as single fingers (2 x 3.5 um and 4 x 4 um) where the
       schematic has two fingers on a shared drain, which doubled the drain area on dp_r, and three
       comments beside the replica no longer held.
     - minor
     - Two fingers on a shared drain, drawn as rectangles in the replica's group, and each comment in
       spice/sampler_bank.spice states the present reason.
     - LVS of signoff/sampler_bank.toml; the extracted capacitance table of the bank's note
   * - R59
     - en from a clk rising-edge flop arrives 0.5 to 1.6 ns after clk plus the tree's latency, inside
       the window where the divider's release condition holds, so the start can come a period late.
     - blocks writes
     - The logic launches tx_div_en from a clk falling-edge flop, half a clk period from the clk
       rising edge that the divider looks for. The sampling of en is the divider's.
     - benches/tx_clkdiv.sp en sweep across the clk period in 100 ps steps, row clkdiv_en_anywhere
       at tt, ss and ff and at the two temperature ends; tb/test_tx_serialise.py (en rises on a clk
       falling edge); the flow (tx_div_en path)
   * - R60
     - A clk that passes the logic's clock tree reaches the divider more than 1.25 ns later at slow
       than at fast, which moves the start.
     - blocks writes
     - clk goes to the divider from the slice's clk port ahead of the tree, and the datasheet states
       that clk must reach the divider's pins within 400 ps of ck800. The divider holds its start
       for clk from 650 ps early to 499 ps late.
     - benches/tx_clkdiv.sp skew sweep from -0.7 to +0.7 ns in 50 ps steps, rows clkdiv_skew_early
       and clkdiv_skew_late at tt, ss and ff, and at the two temperature ends (doc/tx_clkdiv_ends.md)
   * - R61
     - With 20 ck800 periods of write latency the slice's own postamble ends about 41 ns after the last
       write word, so read_en three clocks later opened the gate while the postamble toggled.
     - blocks reads after writes
     - A read's gate opens only on a clk edge after one that found oe low, so oe has been low for a
       clk period. The least spacing from the last write word to read_en is 6 clk cycles, stated in
       the datasheet.
     - logic bench cases at 6 clk cycles and at 5, where the gate opens a clk later and the read is
       exact; without the hold the 5-cycle case fails
   * - R62
     - With ck800 stopped while clk runs, the divider's held samples can read as a clk edge, and en
       rising then starts it at any phase.
     - blocks writes
     - The divider clears its samples while en is low (transistor side). The logic's part: the
       datasheet requires ck800 to run before tx_div_en rises, and tx_div_en falls at once when rst_n
       is asserted.
     - benches/tx_clkdiv.sp with ck held low and held high for 1 µs before en rises, rows
       clkdiv_stopped_low and clkdiv_stopped_high at tt, ss and ff and at the two temperature ends;
       tb/tx_clkdiv_model.sv clears its samples on en low, and tb/test_tx_serialise.py asserts and
       releases rst_n sixteen times with one start each
   * - R63
     - 8 cores for 30 minutes give 240 CPU minutes, against about 177 for the configurations and 136
       for the flow, so CI needs at least 39 minutes even perfectly packed.
     - CI over its aim
     - `make check` runs the flow on every core beside the configurations (CHECK_FLOW_CORES), since
       on 4 of 8 the flow ran alone for its last 20 minutes (CI run of d212311, 79.4 minutes). CI
       stays over its 30-minute aim, recorded in the README with the run that measured it and the CPU
       minutes of every bench.
     - doc/run_time.md (CI runs of d212311, 79.4 minutes, and b9d1f5b, 58.0 minutes)
   * - R64
     - At ss and -40 °C with this die at 1.71 V and the memory at 1.89 V, ck0 was high 126 ps
       and training failed.
     - blocks training
     - Wider rx_sbd pairs and first-inverter pfets, weaker n tail.
     - make crossed-train, make lane-cold
   * - R65
     - No least read gap was stated; a gate shut under three clk cycles joins two bursts.
     - datasheet
     - Read bursts and read_en's row state the three-cycle gap.
     - not tested
   * - R66
     - The lane bench's memory strobe left its park in the lead-in, at every memory supply.
     - bench
     - 48 Ω switches hold the park until the chains load it; the bench stops on a broken park.
     - tests/test_strobe_park.py, make lane-cold
   * - R67
     - The lane bench read frames on each word clock's rising edges and stopped on one a period late,
       which the logic never uses.
     - bench
     - Frames are read at wck0's falling edges, the postamble at the run's end.
     - tests/test_lane_latency.py, make lane-cold
