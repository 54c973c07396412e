# lane

## Last frame of the 180 and 270 deserialisers

The strobe parks with DQS_c high, so ck180 and ph270 end a burst on a rising edge and give no falling edge after it. The rx_deser4 on those phases therefore never loads its postamble frame, and its word clock shows nine loads in a burst of ten frames. The picker needs only the first sample of the postamble from the 0 degree deserialiser. The bench script reads the deserialisers as rx_deserialise takes them: all four words at each falling edge of wck0 inside the gate, and the postamble frame, which the logic takes from q0 after the gate shuts, at the end of each burst's run, which must come at least a quarter period after wck0's last rise. The 180 and 270 degree deserialisers then give the frame they hold, the one before. The postamble is not read a fixed time after wck0's last falling edge: at ss and -40 °C most word clocks fall three periods after their load instead of two (rx_deser4 note), and a read half a frame and a hold after that edge lay past the run's end. Each deserialiser's first word clock rise is logged, and no other edge of the word clocks is read.

## Pad block stops the transient

The lane at tt stopped at 3.69 ns with "Timestep too small" on vdd_load, as the first aggressor edge reached a far-end pad. The same stop is seen with one pad block driven to 2.2 V through 48 Ω and no channel. The kit ESD diode to vdd (sky130_fd_pr__diode_pd2nw_05v5, area 100 um²) fails to converge once it is forward biased. The cause was in the pad block: the diodes' series resistance was scaled for an area in m² and came out near 1e-11 Ω, and the lower diode's sidewall charge steps above its knee. The pad now gives the upper diode the kit's own rs_int and uses grounded-gate ESD transistors for the lower clamp (see the pad note), and the lane runs at every corner.

## dll_stage parameter check

The lane at tt aborts before the transient because the BSIM4 parameter check of the 16-finger code switch in the last dll_stage_bank instance (xsw4, w=6.72 nf=16) finds a negative mobility. A deck holding one dll_stage shows the same abort. The dll_curve bench ran because signoff's start-up settings skip the model check. The switches are now two-finger devices in parallel copies, which pass the check at every corner (see the dll_stage note).

## Run time

The netlist of the whole lane holds about 2100 transistors, of which the four rx_deser4 hold 1008. At tt ngspice took 84 s to expand the subcircuits (the time grows with the square of the device count) and 671 s for the 126.25 ns transient, 5.3 s for each ns, with the pad block and dll_stage not yet in the netlist. With every block as transistors, ngspice took 1170 s at tt, 1161 s at ss and 1710 s at ff (signoff sim lane, the three corners run side by side), over the 10 minute goal of the plan's CI budget. The DQ chain's clock-to-pad delay in that run was about 0.6 ns, which sets the aggressor launch offset.

## Receiver loads

The first dummy loads gave the DQ receiver a phase-buffer load and a stage load on top of the sampler bank's data replica, which alone takes 22.9 fF on each of d_p and d_n. dq_o then carried about 16 fF more than ck0 and ck180 (about 22 fF each), so the DQ path was slower than the strobe paths it is meant to match. The DQ dummies were removed, and every receiver output now carries about 22 fF. The lane still reads 128 bits with no error at tt, ss and ff, and its energy at tt fell from 5.96 to 5.95 pJ per bit.

## Transmit chain bench

benches/tx_chain.sp is the short bench of the transmit blocks. One lane_tx (tx_clkdiv, two tx_ser4, tx_mux2, tx_predrv, tx_drv and pad) sends seven words of PRBS7 and a zero word through the interposer into a far pad with its own driver disabled, as in lane_rx, with both aggressors quiet behind 48 Ω and their pads. ck and ckb come through 50 Ω with 60 ps edges, and clk, en and the word inputs through 200 Ω. clk rises with the third ck800 edge and en a quarter period after the first ck800 falling edge, so the divider starts by itself and counts edge 1 at 4.78 ns, 2.5 ns later than the reset release of the earlier bench put it, and the words and the stop moved with it. model/chain.py counts edge 1 from the ck800 edge that clk's first rise after en sits on, takes each word from the inputs at its load edge (4m+4), folds the far pad on every bit's launch and reads every bit at the phase of the largest vertical opening.

| Figure | tt | ss | ff |
|---|---|---|---|
| bits read, errors | 56, 0 | 56, 0 | 56, 0 |
| far-pad eye height (V) | 1.80 | 1.71 | 1.89 |
| far-pad eye width (UI) | 0.988 | 0.993 | 0.983 |
| best phase after launch (ps) | 831 | 1082 | 780 |

The figures are schematic runs of `signoff sim signoff/dq_slice.toml chain --corner C` with the self-starting tx_clkdiv. With the reset-released divider the same bench read the same bits with eyes within 0.001 UI, and a best phase of 816, 1082 and 776 ps. The crossed corners in doc/crossed_corners.md were run with the reset-released divider and were not run again.

## Where the first deck spent its time

The first deck was taken apart on its first 20 ns at tt, each run with the start-up file that signoff writes (ngbehavior=hsa among others). With the default sparse solver it took 8786 Newton iterations for 1947 accepted and 368 rejected time points, and 383 s, of which device load took 192 s, factorisation 92 s and solving 55 s. Under hsa, factorisation and solving took two to three times as long as in a plain ngspice run of the same deck made beside it, for the same iteration count.

| Change to the first 20 ns | Iterations | Accepted points | Run time |
|---|---|---|---|
| none | 8786 | 1947 | 383 s |
| KLU | 8784 | 1951 | 242 s |
| KLU, method=gear | 8777 | 1965 | 245 s |
| KLU, the four rx_deser4 replaced by their input capacitances | 8647 | 1942 | 158 s |
| KLU, three ideal T lines (rel=10) in place of each channel | 6109 | 1336 | 188 s |

Run times are wall times on a shared machine and are only a rough guide between rows. The solver and the channel ladder were the two causes that moved the count or the cost of an iteration. The channel is covered in the channel note. The four rx_deser4 carry about a third of the cost of every iteration but set none of the time steps. Gear integration changed nothing.

The PWL sources held 947 corners in 126 ns. Every aggressor edge launched on a rising ck800 edge started 5 ps before a clock corner, so ngspice cut its step to a tenth twice in a row there. Over the first 20 ns, 662 of the 1944 time points fell within 40 ps after a source corner.

## Changes for run time

- KLU is selected in the deck (`.options klu`). It gives the same time points and iterations as the sparse solver (table above).
- The channel is a lossless line per conductor between lumped lossy ends (channel note).
- Every PWL corner before jitter lies on a grid of UI/32 (19.53 ps). Clock edges take 3 grid steps (58.6 ps), aggressor edges 4 (78.1 ps), and the step is 12 (3/8 UI). Word changes sit 19 grid steps after a rising edge, and reset and gate edges a quarter period away from the clock corners. The three clock pairs share their corners, and the aggressors switch only from the preamble launch to the end of the postamble of each burst. The 113 ns of the new stimulus hold 836 corners, none closer than 11.6 ps to another.
- The first burst starts at the first load (word 0), the second burst follows after one idle word (word 11), and the step is taken in the middle of that word (edge 46). The gate opens 0.94 ns before the preamble launch and shuts 2.81 ns after the postamble launch, and the run ends 4.5 ns after the last launch, at 114.5 ns instead of 126.25 ns (3 ns and 113 ns in the side-by-side run below, see the note on the last frame at ss). Preamble, postamble and the 128 compared bits are kept.

The rx_deser4 was left as it was in this step. It was made leaner later (see the section on transistors, tolerances and two runs).

## VREF from the strobe pads at power-up

With vref_gen taking VREF from the DQS pads, the first lane run at tt (signoff sim lane) stopped on the message of the next section, and the waveforms it had written showed no word clock edge on any of the four rx_deser4. The strobe chains' tx_ser4 are dynamic, so the operating point had both DQS legs low. VREF started at 34 mV, and its filter (about 10.5 kΩ and 6.4 pF, 67 ns) could not follow the strobe in time, so neither strobe receiver switched. The deck sets the stored bits of both tx_ser4 of each strobe chain for the operating point with `.ic` (DQS_t low, DQS_c high), and VREF then started at 0.900 V at tt, with DQS_t at 3 mV and DQS_c at 1.797 V. Those bits last only until the chains' first shifts, so the strobe is now held parked by switches through the lead-in (Divider start, below). The `.ic` lines name the bit cells' x, y and z nodes, so they must follow any change inside tx_ser4.

## Singular matrix at the operating point

The same run reported "singular matrix: check node xrx.xvref.km1" before gmin stepping took over, and run_ngspice counts that message as a failure. The node lies between the two 270 kΩ segments of the keeper. A `.nodeset` of vdd/2 on VREF removes the message at tt, and the sparse solver does not report it. At ff the same message named km2 during source stepping, so the nodeset now also gives the two middle nodes of the keeper 3/4 and 1/4 of vdd. At ff the operating point is then found by ngspice's transient operating point, after gmin and source stepping fail, with no message that run_ngspice counts as a failure.

## Stimulus conditions

The three transmit chains run from one ck800 waveform. Its high time is T/2 + CK800_DUTY_ERROR (5 ps), and every rising and falling edge carries its own normal jitter of CK800_JITTER_RMS (1 ps), drawn from numpy's default generator seeded with CK800_JITTER_SEED (7), all from model/conditions.py. DQS_t and DQS_c take the waveform as it is. The DQ chain takes the same edges and adds the 3/8 UI step from the stretched period in the idle word.

The transmitters run from the memory die's supplies and the receive side from the controller's, each split into a DQ and a strobe part. The energy per bit takes both DQ supplies and one eighth of both strobe supplies. In the lane all four sit at the corner's vdd, and the crossed supplies belong to another bench.

| Source | Blocks |
|---|---|
| vdd_mem_dq | DQ transmit chain |
| vdd_mem_dqs | DQS_t and DQS_c transmit chains |
| vdd_dq | DQ receive pad and its disabled driver, vref_gen, DQ receiver, sampler_bank, four rx_deser4 |
| vdd_dqs | strobe receive pads and their disabled drivers, strobe receivers, both dll_stage, dll_pd |
| vdd_load | aggressor and quiet pads, receiver dummies |

The aggressors switch on the DQ chain's own edges plus a lag measured at the corner. benches/lane_launch.sp runs the DQ chain into its channel section and receive pad, toggling every UI from the first load, next to one aggressor source on a section of its own, and slice.py takes the mean delay from the source's edge to the near-pad crossing of each. The lag is the DQ delay less the aggressor delay, rounded to the grid, so the aggressor crosses at its near pad with the DQ edge at every corner. The launch run takes about 15 s. The first deck's fixed 0.59 ns put the aggressor crossing about 280 ps after the DQ crossing at tt.

## Divider start

Each transmit chain's tx_clkdiv takes clk and en from bench sources behind 200 Ω, the logic's source impedance, with the 58.6 ps edges of the clocks. Nothing in the bench forces the divider. clk rises on the chain's own ck800 rising edges 8n and falls on edges 8n+4, on the same source corners and jitter draws as that ck800, so the DQ chain's clk carries the 3/8 UI step with its ck800 and the strobe chains' clk does not. en rises once in each part, in the clk low phase. Edges are numbered as the divider counts them, edge 1 being its first counted edge and clk rising on edges 8n, and the same numbers hold in each part's own run.

| Event, nominal | Edge | Time in each part (ns) |
|---|---|---|
| ck800 starts | -2 | 1.25 |
| first ck800 falling edge | -1.5 | 1.875 |
| en rises | | 2.19 |
| clk sampled low with en high | -0.5 | 3.125 |
| clk rises, the release edge and C of the first data word | 0 | 3.75 |
| release, inside ck800's low phase | 0.5 | 4.375 |
| first counted edge, first ck200 rise after it | 1 | 5.0 |
| strobe chains load their parked word | 4 | 8.75 |
| memory's strobe drivers turn on, its park lets go | 6.25 | 11.56 |
| read gate opens | | 12.81 |
| preamble half leaves (C+8) | 8 | 13.75 |
| bit 0 of the first data word leaves (C+12) | 12 | 18.75 |

clk is low from time zero, as after a falling edge at edge -4, and stays low in the parked state. ck800 must run before en rises, so en rises a quarter period after ck800's first falling edge. That is 3.44 ns after the clk falling edge, as a clk falling-edge flop behind the logic's clock tree would launch it at the slow end, and 1.56 ns before clk's rise, against the 350 ps that the divider needs (tx_clkdiv note). The divider samples clk low with en high on the falling edge before edge 0 and releases on the falling edge after it. C, the clk edge at which the encode register holds a burst's first data word, can be no earlier than that release edge, and a write leaves 20 ck800 periods after its clk edge, 8 of them in the port and encode registers. Each burst's first data word is therefore a lower half whose bit 0 leaves at C+12, with the preamble in the upper half before it at C+8, so the bursts are whole 16-bit words as the logic sends them. The lane's half words launch at edge 4w+4, and the data of a burst start with an even half.

Burst 0 takes halves 1 to 10 (preamble, eight data halves, postamble) and burst 1 halves 13 to 22, so two idle halves lie between them and hold the step at edge 50. Part 1 is the whole run from edge 48 on, a multiple of 8, so its clk edges are the whole run's, behind a lead-in of its own from edge -2 in which its three dividers start as part 0's do. The DQ chain's step then comes at part 1's edge 2, after its divider has started. Part 0 now ends in the idle gap, before burst 1's energy window opens, and the two parts are joined at part 0's end.

The preamble used to leave at edge 4, 5.0 ns after time zero, and now leaves at 13.75 ns. Each part runs 8.75 ns longer: 3.75 ns for the three ck800 periods before edge 1 that the start needs, and 5 ns because the first data word must wait for C+12. The receive side is idle in that time, with the strobe parked and the gate shut, and only the three transmit chains switch.

The memory parks its strobe through that lead-in, as the datasheet requires of it. The strobe chains cannot park it on their own before their first load. ld is low while a divider waits for its start, so each tx_ser4 shifts on every edge of its clock and a zero enters behind d3. The bench's `.ic` lines give every stored bit its parked word (DQS_t low, DQS_c high), but those bits last four edges and the first load comes on edge 4, six ck800 edges after ck800 starts. The bench therefore holds DQS_t at 0 and DQS_c at vdd_mem_dqs through 48 Ω switches, the drivers' own impedance, with the two strobe drivers' oe low, from the operating point until a quarter period after edge 6 (STROBE_ON_EDGE in sim/slice.py). There oe rises and the switches open, between the parked word's load and the preamble's. The DQ chain needs no park, since the zeros that it shifts are its parked level. slice.py reads DQS_t and DQS_c at the far pads in each part's own lane_start.txt. It logs the least DQS_c − DQS_t from the first ck800 edge to the gate's opening, and stops the bench when that falls below half the memory die's supply. The run's first 0.3 ns are not counted, because the uic start sets the nodes that the parked state does not list to 0 V and the far strobe pads dip there. In the lane at tt (`signoff sim signoff/dq_slice.toml lane --corner tt`, tree of commit afcc43b, extracted bank) the least difference was 1.736 V in burst 0 and 1.738 V in burst 1. Run against the earlier lane at tt on the same machine, the two parts took 11% more Newton iterations and 13% more time points, and 38% more CPU, part of it in the larger dividers (doc/run_time.md).

| Figure | Measured on |
|---|---|
| div_first_edge | ck800 rising edge that each chain's first ck200 rise follows, counted from the edge on which clk's first rise after en sits, the worst of the three chains in both parts (farthest from 1, the later on a tie) |
| write_latency_periods | 8 periods of the logic's registers plus the ck800 periods from C to the rising edge on which bit 0 of the burst's first data word starts at the DQ chain's tx_ser4 outputs, the worst of the two parts (farthest from 20) |

Both come from each part's own lane_start.txt, which holds each chain's ck, clk and en at the tx_clkdiv pins and its ck200, the DQ chain's two tx_ser4 outputs, and the strobe's far pads for the park above. A clk edge must sit within 0.4 T of a ck800 rising edge. The serial stream is read from q_e a quarter period into each ck800 high phase and from q_o a quarter period into each low phase, as tx_mux2 passes them, and the burst's 64 bits must be found in it exactly once. model/transmit_start.py holds the measurements, and tests/test_transmit_start.py checks them on waveforms with known answers.

### Runs with the self-starting divider

Each corner ran alone with `/usr/bin/time signoff sim signoff/dq_slice.toml lane --corner C` on commit 877b672, tt, ss and ff one after another, with the sampler bank from its extraction and every other block schematic, on the 8-core machine shared with other runs (load 5 to 8). The figures in parentheses are those of the CI run of 8010375, the reset-released divider with the earlier lead-in.

| Figure | tt | ss | ff |
|---|---|---|---|
| errors, of 128 bits | 0 (0) | 0 (0) | 0 (0) |
| eye_h_v (V) | 1.7986 (1.799) | 1.7075 (1.707) | 1.8897 (1.890) |
| eye_w_ui (UI) | 0.9674 (0.972) | 0.9754 (0.979) | 0.9610 (0.967) |
| energy_pj | 6.838 (6.77) | 6.258 (6.20) | 7.451 (7.37) |
| agree_h_pct, agree_w_pct | 0.040, 2.22 (0.04, 1.7) | 0.002, 1.62 (0.05, 1.2) | 0.001, 3.35 (0.00, 2.7) |
| div_first_edge, every chain in both parts | 1 | 1 | 1 |
| write_latency_periods, both parts | 20 | 20 | 20 |
| DLL codes | 15, 15 | 8, 8 | 22, 22 |
| receive latency, bursts 0 and 1 (ps) | 1483, 1482 | 1913, 1911 | 1166, 1159 |
| runs stopped at (ns) | 66.82 | 67.25 | 66.50 |
| lane ngspice, wall and CPU | 489 s, 899 s | 415 s, 807 s | 799 s, 1544 s |
| parked-state run, CPU | 55 s | 124 s | 393 s |
| CPU per compared bit, parked run included | 7.5 s | 7.3 s | 15.1 s |
| whole bench, wall and CPU | 10:37, 1139 s | 9:23, 1093 s | 20:31, 2154 s |

Every row of the lane is met at every corner. The lane of commit f7e664e, the reset-released divider, was run again at tt on the same machine afterwards and gave the CI run's figures: 0 errors, 1.7986 V, 0.9722 UI, 6.770 pJ, 0.041 and 1.73%. The eye height is the same to the last printed digit, and the eye width is 0.004 to 0.006 UI (2.5 to 3.8 ps) narrower. The chain bench, which has no jitter, moved its eye width by at most 0.001 UI with the new divider, so the narrowing is most likely the ck800 jitter, whose draws fall on other edges with the new numbering. No run separated the two. The energy per bit rose by 0.9 to 1.1%. At tt the rise lies in the transmit supplies, vdd_mem_dq from 234.7 to 241.5 pJ and vdd_mem_dqs from 1110.8 to 1123.8 pJ over the burst windows, with the receive supplies within 0.9 pJ. The dividers account for it, since each draws 0.073 pJ more per ck800 cycle (tx_clkdiv note), about 6.1 pJ over the 84 cycles of the windows. The figures at ff are the same as those of a run of the same netlists made before the merge.

## Last frame read after the end of the run at ss

With the run ending 3 ns after the last launch, the lane at ss (signoff sim lane) stopped in the word file with "the last frame is read after the end of the waveform". The 270 degree deserialiser of the second burst, whose last frame is read as held, was due to be read at about 113.3 ns, after the 113 ns stop. A frame 0 loaded as late as the first-load window allows puts that read 4.06 ns after the last launch, so the run now ends 4.5 ns after it. The ngspice run itself had finished (938 s, 52545 iterations).

## Run time after the changes

The first deck (a copy of the lane as it stood before these changes, outside the repository) and the new deck were started together at tt, each with `signoff sim signoff/dq_slice.toml lane --corner tt` and timed with /usr/bin/time, on the shared 8-core machine (load 7 to 9). A third ngspice run of this work and other projects' runs shared the machine.

| Figure, tt | First deck | New deck |
|---|---|---|
| whole bench, wall | stopped by signoff at 40:01 (the bench's limit), no figures | 23:18 |
| whole bench, CPU | not recorded, its ngspice read 28.9 CPU minutes 6 minutes before the stop | 1235 s |
| CPU per compared bit | more than 13.5 s | 9.6 s |
| lane transient | 126.25 ns | 113 ns |
| Newton iterations | 77,649 (the earlier plain run) | 59,929 |
| accepted and rejected time points | 16,380 and 3,546 (the earlier plain run) | 11,817 and 2,781 |
| circuit equations | 13,131 | 12,215 |

The new deck takes at least 1.7 times less wall time than the first under signoff, and the four-fold goal is not met. From the iteration counts and the cost of an iteration measured side by side on the first 20 ns (43.6 ms with the sparse solver, 27.6 ms with KLU), the first deck would have needed about 2.0 times the new deck's time had it run to its end. The remaining cost is device load, 865 s of the new deck's 1227 s of analysis, of which the four rx_deser4 carry about a third. A leaner rx_deser4 and a looser truncation tolerance (trtol=10 took 9% fewer iterations on the first 20 ns) were taken next.

The KLU change was checked against two runs of the first 35 ns with the sparse solver at tt, one at the default tolerances and one at reltol=1e-4. Against the first, every one of the 80 samples that the four rx_deser4 loaded was the same, the far-pad crossings moved by at most 0.44 ps and the waveform by at most 11.6 mV, and the eye over the 35 bits in the window was 1.7996 V in both and 0.9875 against 0.9872 UI. Against reltol=1e-4 the crossings moved by at most 2.5 ps, the eye height was the same and the width 0.9883 UI, and one B sample (0 degree, frame 4, bit 2, which sits on a bit boundary by design) read 1 where the default tolerance reads 0. Both decks run at the default reltol.

## Results at the three corners

Each corner was run with `signoff sim signoff/dq_slice.toml lane --corner C` on the schematic, timed with /usr/bin/time. tt and ss ran together, and ff after them on a less loaded machine.

| Figure | tt | ss | ff |
|---|---|---|---|
| errors, of 128 bits | 0 | 0 | 0 |
| eye_h_v (V) | 1.7995 | 1.7089 | 1.8897 |
| eye_w_ui (UI) | 0.9733 | 0.9797 | 0.9718 |
| energy_pj | 5.893 | 5.403 | 6.466 |
| DLL codes | 14, 14 | 7, 7 | 21, 21 |
| DQ launch, rising and falling (ps) | 414.2, 411.2 | 529.8, 538.1 | 323.1, 313.0 |
| aggressor lag, measured and on the grid (ps) | 340.7, 332.0 | 461.4, 468.8 | 246.7, 253.9 |
| whole bench, wall | 20:41 | 18:21 | 30:16 |
| whole bench, CPU | 1233 s | 1085 s | 1813 s |
| CPU per compared bit | 9.6 s | 8.5 s | 14.2 s |
| lane ngspice, wall | 1080 s | 913 s | 1684 s |
| Newton iterations | 60,308 | 52,915 | 83,509 |

The eye width fell from 0.986 to 0.973 UI at tt against the first deck, from the duty-cycle error, the jitter and the aggressors now crossing with the DQ edges. The eye height still equals vdd to three digits, because the crosstalk peaks sit at the DQ edges and not at the eye centre.

## Transistors, tolerances and two runs

Before these changes the lane's flattened netlist held 2214 MOSFETs (the pads' grounded-gate ESD devices included), 880 capacitors, 236 resistors, 61 inductors and 12 diodes. Device load took three quarters of the transient's time, so the MOSFETs set the cost of an iteration.

| Block | Instances | MOSFETs each | MOSFETs, before | MOSFETs, now |
|---|---|---|---|---|
| transmit chain (tx_clkdiv 53, two tx_ser4 of 70, tx_mux2 8, tx_predrv 16, tx_drv 2, pad 2) | 3 | 221 | 663 | 663 |
| aggressor and quiet pads | 6 | 2 | 12 | 12 |
| receive pad with its disabled tx_predrv and tx_drv | 3 | 20 | 60 | 60 |
| rx_sbd | 3 | 22 | 66 | 66 |
| vref_gen | 1 | 0 | 0 | 0 |
| dll_stage | 2 | 64 | 128 | 128 |
| dll_pd | 1 | 47 | 47 | 47 |
| phase_dist | 4 | 4 | 16 | 16 |
| sampler_bank | 1 | 116 | 116 | 116 |
| rx_deser4 | 4 | 254, now 206 | 1016 | 824 |
| receiver and bank dummy loads | 45 | 2 | 90 | 90 |
| total | | | 2214 | 2022 |

The rx_deser4 now loads its frame into static latches from a fourth TSPC stage, and its word clock needs one flop fewer (rx_deser4 note). On the first 35 ns at tt it gave the same 80 loaded samples as before and moved the far-pad crossings by at most 0.8 ps. Its word clock rises about 80 ps later, from its own delay, and vdd_dq took 1.5% less energy.

### Simulator options

Each option was tried on the first 35 ns of the lane at tt, a plain `ngspice -b` run of the corner's deck and stimulus with signoff's start-up file, three runs at a time, against a run at the default options. An option was kept only if every one of the 80 samples that the four rx_deser4 load was the same, the far-pad crossings moved by at most 5 ps, the word-clock edges by at most 15 ps, the eye over the 35 bits in the window by at most 1 mV and 0.005 UI, and the energy of each supply by at most 0.5%.

| Options, first 35 ns at tt | Iterations | Accepted points | Far-pad crossings, largest move | Word clock, largest move | Samples changed | Eye over 35 bits |
|---|---|---|---|---|---|---|
| defaults | 16,137 | 3,180 | | | | 1.7991 V, 0.9874 UI |
| bypass=1 | 17,557 | 3,372 | pattern changed | 36 ps | 7 of 80 | not taken |
| trtol=10 | 14,074 | 2,814 | 2.6 ps | 5.0 ps | 0 | 1.7991 V, 0.9861 UI |
| trtol=20 | 12,167 | 2,439 | 2.8 ps | 8.0 ps | 0 | 1.7991 V, 0.9858 UI |
| trtol=10, chgtol=1e-13, abstol=1e-10 | 11,758 | 2,330 | 4.0 ps | 6.9 ps | 0 | 1.7991 V, 0.9885 UI |
| the same and vntol=1e-5 | 11,548 | 2,332 | 4.0 ps | 7.5 ps | 0 | 1.7991 V, 0.9885 UI |
| trtol=10 and a 50 ps largest step | 14,162 | 2,656 | 3.6 ps | 11.3 ps | 0 | 1.7991 V, 0.9859 UI |
| new rx_deser4, defaults | 16,058 | 3,168 | | | | 1.7991 V, 0.9875 UI |
| new rx_deser4, trtol=20, chgtol=1e-13, abstol=1e-10 | 10,804 | 2,154 | 3.5 ps | 9.6 ps | 0 | 1.7989 V, 0.9874 UI |
| new rx_deser4, trtol=40, chgtol=1e-13, abstol=1e-10 | 10,166 | 2,059 | 4.0 ps | 10.2 ps | 0 | 1.7987 V, 0.9874 UI |

The last two rows are compared with the new rx_deser4 at the defaults. Device bypass, which ngspice leaves off by default, put a different pattern on the far pad (24 crossings in the window against 16) and changed seven samples, so it is not used. vntol and a longer largest step saved little. trtol=40 moved the eye's best phase by 97 ps for 6% fewer iterations than trtol=20, and was not taken. The deck now runs at trtol=20, chgtol=1e-13 and abstol=1e-10, at the default reltol. Of the options tried, only bypass skips the evaluation of idle devices.

### The two bursts as two runs

The two bursts now run as two ngspice processes side by side, each in its own folder (lane_burst0 and lane_burst1 in the run folder). Both start from the parked operating point with the same reset and lead-in. Part 0 is the whole run up to 4.5 ns after the postamble launch of burst 0. Part 1 is the whole run from ck800 edge 44 on, moved 55 ns earlier, with the edges, jitter draws, data and aggressor bits of those edges and the DQ chain's timing carrying the 3/8 UI step from its second edge. slice.py joins the three wave files of the two parts on the whole run's time, part 0 up to its stop and part 1 from there, and then reads the words, the eye over all 128 bits, the agreement with the model and the energy of both burst windows as before. The seam lies after burst 0's last frame is read and before burst 1's energy window opens, and slice.py refuses a seam that cuts any window. The CPU per compared bit is the CPU of both processes over 128 bits.

This changes what burst 1 follows. In the single run it followed burst 0 after one idle word with the gate shut for about 2 ns, and now it follows the same parked start as burst 0. The channel's ringing and the receivers' state last far less than that idle word, VREF is fed by the strobe pads' common mode, which the parked strobe and a toggling one both hold near vdd/2, and the DLL runs at held codes from ideal supplies. Run both ways at tt with the same deck, both bursts read the same words, the eye (1.7987 V, 0.97216 UI) and the agreement with the model were the same to five digits, and the energy per bit rose by 0.07% (6.2123 against 6.2082 pJ).

### Run time and figures

The deck as it stood before these changes and the deck with the leaner rx_deser4 and the new options in one run were started together at tt, each with `/usr/bin/time signoff sim signoff/dq_slice.toml lane --corner tt` (schematic), on the shared 8-core machine with other projects' runs. The two-run deck ran after them under the same command, with no other run of this work beside it.

| Figure, tt | Before | Leaner rx_deser4 and options, one run | The same, two runs |
|---|---|---|---|
| whole bench, wall | 28:16 | 18:59 | 12:07 |
| whole bench, CPU | 1686 s | 1126 s | 1044 s |
| lane ngspice, wall | 1321 s | 758 s | 387 s |
| lane ngspice, CPU | 1313 s | 750 s | 704 s |
| CPU per compared bit | 10.3 s | 5.9 s | 5.5 s |
| Newton iterations | 60,931 | 39,348 | 18,684 and 21,587 |
| accepted and rejected time points | 11,888 and 2,736 | 7,685 and 578 | 3,685 and 247, 4,256 and 330 |
| circuit equations | 12,770 | 11,738 | 11,738 in each |
| errors of 128 bits | 0 | 0 | 0 |
| eye_h_v, eye_w_ui | 1.7991 V, 0.9720 UI | 1.7987 V, 0.9722 UI | 1.7987 V, 0.9722 UI |
| energy_pj | 6.248 | 6.208 | 6.212 |
| agree_h_pct, agree_w_pct | 0.015, 1.78 | 0.035, 1.73 | 0.036, 1.73 |

Side by side, the leaner rx_deser4 and the options take 1.75 times less CPU than before, and the two runs take 3.4 times less wall time for the transient. The same deck before these changes took 1036 s of CPU (8.1 s a bit) in the last CI run, so the machine was slower by about a quarter during these runs. The energy fell by 0.6%, nearly all of it in vdd_dq from the leaner rx_deser4.

The final deck ran at tt, ss and ff one after another, each with `/usr/bin/time signoff sim signoff/dq_slice.toml lane --corner C` (schematic), with each corner's two ngspice runs side by side. The machine's load was 4 at tt and ss and 8 to 9 at ff. The last CI run's figures are given in parentheses.

| Figure | tt | ss | ff |
|---|---|---|---|
| errors, of 128 bits | 0 (0) | 0 (0) | 0 (0) |
| eye_h_v (V) | 1.7987 (1.7991) | 1.7062 (1.7081) | 1.8896 (1.8897) |
| eye_w_ui (UI) | 0.9722 (0.9720) | 0.9803 (0.9795) | 0.9670 (0.9693) |
| energy_pj | 6.212 (6.248) | 5.698 (5.729) | 6.856 (6.846) |
| agree_h_pct, agree_w_pct | 0.036, 1.73 (0.015, 1.78) | 0.088, 1.13 (0.028, 1.23) | 0.001, 2.71 (0.002, 2.51) |
| whole bench, wall | 12:07 | 15:54 | 23:03 |
| whole bench, CPU | 1044 s | 1301 s | 2447 s |
| lane ngspice, wall | 387 s (1071 s) | 510 s (996 s) | 961 s (1633 s) |
| lane ngspice, CPU | 704 s (1036 s) | 878 s (970 s) | 1885 s (1606 s) |
| CPU per compared bit | 5.5 s (8.1 s) | 6.9 s (7.6 s) | 14.7 s (12.5 s) |
| Newton iterations, the two runs | 40,271 (60,931) | 36,145 (53,320) | 69,321 (77,620) |
| accepted and rejected time points | 7,941 and 577 (11,888 and 2,736) | 7,867 and 294 (10,958 and 2,358) | 8,668 and 976 (14,245 and 3,655) |
| iterations per time point | 4.7 (4.2) | 4.4 (4.0) | 7.2 (4.4) |

No bit is wrong at any corner, the eye and the energy stay within 0.6% of the CI run, and agree_h_pct and agree_w_pct stay under their 5% limit. The transient's wall time fell to between a third and three fifths of the CI run's, and the ff corner, CI's slowest bench, took 23 minutes for the whole bench on a machine loaded to 8 or 9.

The goal of about 3.4 CPU seconds per compared bit at tt is not met. Side by side at tt the CPU fell 1.75 times, which puts the deck at about 4.6 s a bit on the machine of the CI run. At ff the looser truncation tolerance cut the time points by 39%, but each point took 7.2 Newton iterations against 4.4, so the iterations fell by only 11%, and on the loaded machine the CPU per bit came out above the CI run's. The cost of an iteration is now set by the 2022 MOSFETs, of which the three transmit chains hold a third and the four rx_deser4 two fifths.

The same option trial was made afterwards on the first 35 ns at ff with the new rx_deser4 (plain `ngspice -b` runs of the ff deck, three at a time on a machine loaded to 9). At the defaults it took 21,627 iterations for 3,877 accepted and 1,025 rejected points, with trtol=10, chgtol=1e-13 and abstol=1e-10 it took 21,125 for 2,714 and 442, and with trtol=20 and the same tolerances 20,675 for 2,375 and 274. At ff the looser truncation trades time points for iterations and saves only 4%. Against the defaults, trtol=20 left every one of the 80 samples the same, moved the far-pad crossings by at most 4.4 ps and the energy of each supply by at most 0.23%, but moved one word-clock edge by 16.3 ps, just over the 15 ps set for the trials at tt. trtol=10 moved the word clock by at most 14.6 ps but changed one of the 80 samples, which was not looked into. The deck keeps trtol=20 at every corner, and the final runs above were made with it. At ff the defaults would cost only about 4% more iterations.


## The operating point, found once

In the CI run of commit f75cc0d each burst's ngspice run spent minutes before its first time step. From the runs' own `rusage` (total analysis time less transient analysis time), the operating point took 138 and 111 s at tt, 128 and 143 s at ss and 411 and 401 s at ff, a quarter of the analysis at tt and two fifths at ff, and both runs of a corner found the same point. The logs show why: the direct Newton iteration failed, then dynamic and true gmin stepping, at ss and ff source stepping as well, and at ff only the transient operating-point search found it. With `set ngdebug`, KLU reports a singular matrix at the first factorisation. The dynamic nodes of tx_ser4 and rx_deser4 and the inputs of the parked phase buffers have no DC path, so the operating point leaves them undetermined, and the solver wanders between their states.

The trials ran the first 20 ps of burst 0's deck of that CI run (plain `ngspice -b` with signoff's start-up file, up to eight at a time on the 8-core machine) and compared the node voltages at time zero with the default search's.

| Start of the search, first 20 ps | tt | ff |
|---|---|---|
| defaults | true gmin stepping, 1,885 iterations, 50 s | transient search after every stepping failed, 9,301 iterations, 219 s |
| transient search only (`optran 0 0 0`, 100 ns, 10 ns, 1 ns or 100 ps steps) | | 963 to 5,169 iterations, 11 to 59 s, and a wrong point: the strobe pads at 0.1 to 0.8 V and VREF at -0.24 to 0.61 V, 750 to 780 nodes more than 10 mV away |
| 1 Gohm from every node to ground (`rshunt`) | direct Newton, 121 iterations, 3.4 s | gmin stepping fails, source stepping completes, 5,305 iterations, 180 s |
| 10 Gohm | direct Newton, 113 iterations, 4.4 s | gmin stepping fails, source stepping completes, 6,018 iterations, 231 s |
| 100 Gohm | dynamic gmin stepping, 500 iterations, 14 s | gmin stepping fails, source stepping completes, 5,367 iterations, 207 s |
| 1 Tohm | true gmin stepping, 1,960 iterations, 58 s | transient search after every stepping failed, 9,356 iterations, 297 s |
| `.nodeset` of every node from the default search's point, no shunt | | direct Newton fails (run stopped in gmin stepping) |
| the same with 10 Gohm | | direct Newton, 59 iterations, 6.5 s, also with three bits of the DLL codes changed |
| 10 Gohm and the nodeset of the transmit chains, the receive side or the rest, alone or two of them | | direct Newton fails (runs stopped in gmin stepping) |
| direct Newton with 400 iterations (`itl1=400`), with and without 10 Gohm | | direct Newton fails (runs stopped in gmin stepping) |

So the point is found once and handed to both runs as a starting guess. The deck puts 10 Gohm from every node to ground (0.19 nA at vdd, which moves a 2 fF dynamic node by 0.06 mV in half a ck800 period), and slice.py starts a parked-state run of the same deck beside the block benches, before training has chosen any code: the whole run's sources at time zero, DLL codes 16 and 16, a 2 ps transient and `wrnodev`. Its node voltages (device-internal nodes left out) became `.nodeset` lines that both bursts' runs included, and each run's own search then converged in tens of iterations at its trained codes. Since the sampler bank was drawn they are `.ic` lines from which each burst starts with `uic` (Stale bits at ff on the extracted sampler bank, below). The two parts' sources at time zero are the parked run's (a test checks it), and a wrnodev file with a line that is not a node voltage, a value that is not a number or no node fails the bench.

The 10 Gohm shunt also makes the lead-in's DQ level depend on leakage, because the DQ chain's tx_ser4 shifts out whatever its dynamic nodes held after reset: in a trial at tt DQ toggled seven times before the first preamble and the DQ supply's charge over the run rose 20%. The deck now sets the DQ chain's stored bits to zero with `.ic`, as it does for the strobe chains, so DQ stays low in the lead-in at every corner. The earlier deck parked DQ low at tt and ss and high at ff, as its operating-point search happened to leave it.

Checked against the CI run of f75cc0d, whose stimulus is the same, with `signoff sim signoff/dq_slice.toml lane --corner C` (schematic): ss and ff with the parked state alone, tt also with the 5 ps largest steps of the block benches below. At ff the CI run's DQ had shifted out stale bits in the lead-in: seven crossings between 1.6 and 5.6 ns in each part, which the DQ `.ic` removes.

| Against the CI run of f75cc0d | tt | ss | ff |
|---|---|---|---|
| errors of 128 bits | 0 | 0 | 0 |
| words handed to the RTL | all the same | one B sample changed (0 degree, burst 0, frame 8, bit 0, on a bit boundary by design) | one sample changed (0 degree, burst 1, frame 0, the preamble frame, which held a lead-in bit in the CI run) |
| far-pad crossings after the lead-in, largest move | 2.1 ps | 2.4 ps | 3.6 ps |
| word-clock edges, largest move | 3.7 ps | 2.2 ps | 5.4 ps |
| energy_pj | 6.2996 (6.2949) | 5.7824 (5.7830) | 6.8616 (6.9477), the DQ supplies 1.5% lower without the lead-in toggles |
| eye | 1.7986 V, 0.97216 UI (the same) | 1.7068 V, 0.97904 UI (1.7067 V, 0.98016 UI) | 1.8896 V, 0.96800 UI (1.8897 V, 0.96608 UI) |
| operating-point iterations of a part | 22 and 22 | 22 and 22 | 22 and 22 |
| parked-state run, CPU | 26 s | 11 s | 77 s |
| lane ngspice, wall and CPU (CI) | 387 s, 709 s (525 s, 721 s) | 307 s, 584 s (529 s, 677 s) | 646 s, 1247 s (1049 s, 1745 s) |
| CPU per compared bit, parked run included (CI) | 5.7 s (5.6 s) | 4.6 s (5.3 s) | 10.3 s (13.6 s) |
| whole bench, wall and CPU | 8:40, 870 s | 9:31, 855 s | 15:23, 1691 s |

The CI figures in parentheses. ss and ff ran side by side on the 8-core machine, with up to six trial runs beside them. A plain run of both ff parts with the shunt and the nodeset taken from the CI run's operating point, and without the DQ `.ic` (DQ parked high as in CI), gave the same 152 word-clock samples in each part as CI, crossings within 13.3 ps (in the lead-in) and each supply's charge over the run within 1%.

The transient itself is unchanged at ff: 43,225 and 46,083 iterations for 4,551 and 5,418 time points, 9.5 and 8.5 a point, against 4.8 at tt. On the first 15 ns of burst 0 (plain runs, shunt and nodeset), ff at -40 °C took 9,813 iterations for 1,109 points (8.8 a point), the ff models at 27 °C 5.0 a point and the tt models at -40 °C 4.8 a point; without the pads' ESD clamps 8.5, without their diodes 8.7, with gmin raised to 1e-10 8.9, and with gear integration 8.6. The block benches at ff show no such difference between -40 and 27 °C: tx_chain 3.4 and 3.4 iterations a point, tx_clkdiv 3.2 and 3.2, rx_deser4 3.5 and 3.5, one dll_curve code 3.1 and 3.0, and the sampler offset bench (pad, rx_sbd and bank) took 118 and 111 s (plain runs of the benches' decks with `rusage`). The extra iterations come from the fast models at -40 °C in the whole lane only, and their source was not found.

The block benches before training now take a 5 ps largest step where they took 1 or 2 ps: dll_curve moved no delay by more than 0.26 ps at ff, 0.18 ps at tt and 0.13 ps at ss in a third to a half of the time, and its largest step by at most 0.34 ps; the detector's centring moved the centre by 0.13 ps at ff in a third of the time; dll_loop gave the same decisions at ff and moved its skews by 0.2 ps in half the time (plain runs of the CI run's decks). rx_skew keeps its 2 ps step, which a 5 ps step moved by up to 0.8 ps at ff.

The lane's training benches (the detector's centring and the receive jitter) need no DLL curve either, so they now start beside the curve and the parked-state run, and the bench has up to four ngspice runs at once before training and two after it. In the CI run of db1871e the lane at ff waited 336 s for the receive jitter bench after the curve, whose DC sweep of 2 mV points needed gmin stepping at each point; it now takes 10 mV points (rx_sbd note).
Run at ff beside the model bench at ff (`signoff sim ... lane --corner ff` and `... model --corner ff`, schematic, both started together), the lane bench took 14:22 of wall time, of which 2.4 minutes before the two bursts' runs (9.2 minutes in the CI run of db1871e), with the same figures as before (0 errors, 1.8896 V, 0.968 UI, 6.8616 pJ). The bursts' runs took 715 s side by side and 11.7 CPU seconds a bit with the parked run's 129 s, which ran beside three other ngspice runs.

Of the lane's nodes, 47 are touched only by transistor drains: the outputs of the 45 dummy loads of lane_rx (bufload, stageload and bankload, which stand for the input stage of a buffer, a DLL stage or another bank) and the output of the load gate in each of the sampler bank's two data replicas. With no load of their own they swing in a few picoseconds. On the first 15 ns of burst 0 at ff (plain runs with the shunt and the nodeset, beside CI), 5 fF on each dummy output took 7,121 iterations for 1,072 points, 6.6 a point against 8.8, and 5 fF more on the two replica outputs 6.5 a point. Giving every dummy the load of the stage it stands for, in the lane and in the block benches alike, is the next change for the lane's time at ff; it moves the phase nets' loading, so the DLL curve, the instant and the lane have to be run again with it, and it was not made here.

## Stale bits at ff on the extracted sampler bank

The first CI run with the extracted sampler bank (commit f844433) stopped the lane bench at ff: the 270° deserialiser loaded its first frame at 8.98 ns, before the fourth strobe cycle of burst 0 at 9.38 ns, and the 90° and 180° ones a cycle early as well (10.54, 9.61, 9.91 and 8.98 ns for 0°, 90°, 180° and 270°, against 10.86, 11.17, 11.48 and 11.79 ns at tt). A plain ngspice run of that burst deck to 11.5 ns, saving the strobe pads and the phases, showed DQ, DQS_t and DQS_c toggling together at the near pads from 1.57 to 4.71 ns: the three transmit chains shifted out stale bits until their first load, in phase, although the deck's `.ic` gives the two strobe chains opposite stored bits. Their edges reached the deserialisers after the read gate opened at 4.1 ns, and each divide-by-four counted a different number of them.

The cause is the operating point. With the extracted bank the parked-state run at ff fails dynamic gmin, true gmin and source stepping, and ngspice's transient search then finds a state in which the `.ic` lines do not hold (the parked file had 0.67 V and 0.22 V on stored-bit nodes that `.ic` sets to 0 and 1.89 V, where the tt file holds them). Each burst's run, started from that guess, failed the same searches. With the schematic bank, old or new, the parked run at ff completed source stepping, and so did the extracted bank with its wiring capacitors taken out (plain runs of the parked deck), so the search was on an edge that the drawn wiring tipped. Fixed ngspice source and gmin step counts (`srcsteps=40`, `gminsteps=40`), a `.nodeset` of the four bank outputs and a `.nodeset` of every stored bit did not bring it back.

The fix takes the bursts off the search altogether: slice.py writes the parked state as `.ic` lines, leaving out device-internal nodes and the stored bits that the bench's own `.ic` lines set, and each burst's transient starts from it with `uic`. The parked run still searches its own point, and each burst settles from the parked codes to its trained codes in the lead-in, before the gate opens. In plain runs of the CI run's burst-0 decks to 11.8 ns with this start, the deserialisers first loaded at 10.54, 10.86, 11.16 and 11.48 ns at ff and at 10.86, 11.17, 11.48 and 11.80 ns at tt (10.86, 11.17, 11.48 and 11.79 ns in the CI run), and the pads were quiet from 0.34 ns at ff. Tests check that the bench's burst transient uses `uic` and its parked one does not, that every stored bit of the three serialiser pairs is forced by the bench, and that those nodes are left out of the parked `.ic` file.

## First-load window and stop from the measured receive latency

Tried at ss, 1.71 V and -40 °C (`signoff sim signoff/dq_slice.toml lane --corner ss --at temp=-40`, schematic), the lane bench stopped before comparing a bit. The first-load window shut 0.75 T + 2.5 ns after the earliest time a frame can load (12.81 ns for burst 0), and the 180 and 270 degree deserialisers first loaded at 13.2 and 13.5 ns. With the window widened, their last frame was due to be read after the run's fixed stop, 4.5 ns after the last launch.

The stop now follows the receive latency that each burst's run measures. The rx_deser4 holds its word clock low while the gate is shut, so its first rise after the gate opens marks frame 0, or comes a period after it where the enable is taken late (rx_deser4 note). slice.py logs the four first rises after the earliest and the receive latency, the earliest less 3.5 T after the preamble launch, and reads the frames on wck0's falling edges (first section of this note). A deserialiser that loads a frame early or late gives wrong bits in the compare, and one whose word clock never rises stops the run.

Each part's ngspice run pauses one frame (4 T) after that earliest possible load, measures the four first loads with `meas`, and goes on until the read of the last frame of the latest deserialiser (nine frames, the hold and one grid step after its first load), or until the end of the burst's eye and energy windows where that is later. It prints the stop as lane_end. The sources of a part last until the latest stop this can ask for. The two parts are joined at part 0's stop or at the opening of burst 1's energy window, whichever comes first, and each part's frames are read from its own waveforms, so no frame is read across the seam.

At tt, ss and ff the stimulus is the same as before up to the old stop, with one more ck800 cycle after it, and the same 128 bits are compared. Only the stop of each run moves. Rerun at tt on the tree of commit 87ee159 (`signoff sim signoff/dq_slice.toml lane --corner tt`, schematic), the lane read all 128 bits right with the eye (1.7987 V, 0.97216 UI) and the energy (6.2996 pJ) of the check run at tt under The operating point, found once, and DLL codes 15 and 15. The receive latency was 1432 and 1436 ps, both runs stopped at 58.0 ns, 1.5 ns before the old stop, only the 180 and 270 degree deserialisers lost the postamble frame, and the whole bench took 5.8 minutes. ss and ff were not rerun. The pause and the stop were checked on the control block of benches/lane.sp with ideal word clocks (tests/test_lane_latency.py).

## The lane at ss and -40 °C

`make lane-cold` runs the lane at ss, 1.71 V and -40 °C with high resistors and capacitors, the ss_cold crossing of doc/crossed_corners.md, and writes doc/lane_cold.md whatever the outcome. The corner is not run in CI. Run on the schematic after the change above (commit d9afdc7), the lane read all 128 bits right, with a far-pad eye of 1.708 V and 0.969 UI, 5.51 pJ a bit and DLL codes 7 and 7. The two bursts' runs took 267 s side by side and both stopped at 59.80 ns, and the whole bench took 5.7 minutes. Run again at commit 83d5a7c on the extracted sampler bank, with the bursts starting from the parked state with `uic`, it read all 128 bits right with 1.708 V and 0.969 UI, 5.91 pJ a bit, DLL codes 7 and 7 and a receive latency of 3290 ps in both bursts, and every deserialiser again loaded 9 frames. Run again at commit 645fdd5 with the self-starting divider, it read all 128 bits right with 1.708 V and 0.961 UI, 5.98 pJ a bit, DLL codes 7 and 7, div_first_edge 1 and write_latency_periods 20, and a receive latency of 3303 and 3300 ps. Both parts stopped at 68.6 ns, and the whole bench took 9.0 minutes (doc/lane_cold.md).

The lane bench also takes the memory die's supply as the parameter vtx (`--at vtx=V`), which sets vdd_mem_dq, vdd_mem_dqs and the inputs of the transmit chains and defaults to vdd. `make lane-cold` runs the ss_cold lane with the memory die at 1.71, 1.89 and 1.80 V, one run after another. At commit acf10d0, with the memory's strobe parked until the gate opens (Divider start, above; DQS_c above DQS_t by at least 1.651, 1.739 and 1.825 V at the far pads with the memory die at 1.71, 1.80 and 1.89 V), all three runs read all 128 bits right, with far-pad eyes of 1.707 V by 0.960 UI, 1.797 V by 0.977 UI and 1.888 V by 0.980 UI. With the memory die at 1.89 V the 0° and 180° deserialisers' word clocks first rose a period late, and at 1.80 V the 180° one's, because rx_deser4's enable misses its capture when the strobe receivers shorten their clocks' high phase. Their frames still load in their own window, and the logic reads them on wck0's falling edges (rx_deser4 note, Enable and word clock at ss and -40 °C). Each run took 3 to 4 minutes, and all three held codes 7 and 7, which training finds on the model's curve at equal supplies. Training on the transistor strobe path locks at all three supplies (doc/crossed_training.md).

| Figure, ss and -40 °C, commit acf10d0 | Memory die 1.71 V | 1.80 V | 1.89 V |
|---|---|---|---|
| receive latency, earliest first word clock rise less 3.5 T after the preamble launch, bursts 0 and 1 (ps) | 1867, 1865 | 1811, 1811 | 2084, 2075 |
| first rises of the 0, 90, 180 and 270 degree word clocks after the earliest, burst 0 (ps) | 0, 309, 622, 929 | 0, 306, 1865, 936 | 933, 0, 1552, 627 |

The lane showed no bit error from the earlier rx_sbd sizing's split. That receiver rose in 649.3 ps and fell in 407.7 ps at this crossing, so every falling DQ edge reached sample A 241 ps early, about 70 ps after the A sample of the bit it ended at step 0. Burst 0 is at step 0, and burst 1 follows a 3/8 UI DQ-late step, which moves the falling edges back toward their place, and every bit was read from A. The widened receiver rises in 268.6 ps and falls in 264.9 ps at this crossing (`make crossed`, doc/crossed_corners.md).

In the run at commit d9afdc7 the receive latency was 3226 ps, and all four deserialisers lost the postamble frame, where at tt, ss and ff only the 180 and 270 degree ones do (first section of this note). The read gate falls at 57.85 ns, 2.85 ns after the postamble launch, while the 0 degree deserialiser's postamble load was due on its frame grid at 57.60 ns. rx_deser4 needs the gate open until the last falling edge of its clock (rx_deser4 note), and the lane's gate shuts a fixed time after the postamble launch, so at this latency it most likely falls before the last falling edges of ck0 and ph90 reach their deserialisers. The lane does not save the phase clocks, so this was not seen directly. The picker therefore received frame 8 again in place of the postamble frame, which carries its look-ahead sample B(15) (design review R1). The 128 bits were still read right, all from A. At the latencies in the table above the 0 degree deserialiser loads its postamble frame at least 1.58 ns before the gate shuts. The bench reads the postamble frame at the end of each burst's run, from the register that the logic reads after the gate shuts, so a postamble frame lost to the gate is compared as the picker receives it. The gate's closing edge does not yet follow the measured receive latency, and that is open.
