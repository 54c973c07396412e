# Logic design notes

## Lost first burst in lane_rx_tb

The first run of lane_rx_tb on a two-burst PRBS7 words file at step 0 delivered only the second burst (bits = 64, errors = 36). The framing flops of rx_deserialise on rx_ck200 stayed unknown through the first burst. The testbench held rst_n and gate low from time zero by declaration, so their combined asynchronous clear never had a falling edge in simulation, and a flop with an asynchronous reset only resets on that edge.

The testbench now drives rst_n and gate low after time zero, as a reset flop does. The same holds in the slice: gate must come from a flop cleared by rst_n, so that the clear of the rx_ck200 domain sees an edge at reset. After the change the run gave errors = 0 and bits = 128.

## The logic in the OpenROAD flow

`make flow` takes dq_slice through the kit's stock OpenROAD flow ($FLOW_HOME) on sky130hd, in build/flow, on FLOW_CORES cores (every core unless set). flow/config.mk reads the .sv files through slang and times two corners, slow (ss_100C_1v60) and fast (ff_n40C_1v95), which the flow repairs together. flow/dq_slice.sdc derates cells and nets by 5% both ways. Once the clock tree is built, flow/flow.tcl reads the SDC again so that the controller-side budgets count from clk at the registers, and repairs timing against it. After the final report it writes reports/.../6_corner_slack.rpt, the worst setup and hold slack of each corner on the routed design with its extracted parasitics. The flow bench (`make flow-figures`) prints those two figures and the detailed router's violation count from 5_2_route.json. The flow's own LVS target is not used: as installed on this machine it fails, because its deck cannot read a resistor in the cells' CDL.

The SDC times every crossing that the logic relies on:

| Path | Constraint |
|---|---|
| controller ports on clk | 3 ns outside the slice on each side, counted from clk at the registers after the tree is built |
| clk to clk200 (16:8 word, tx_div_en into the clk200 synchroniser's clear) | multicycle of two clk200 periods, the word taken at 8n+5 and the divider's first edge at 8n+1 five ck800 periods after the clk falling edge that raises en |
| clk200 to tx_ser4 (half words, oe) | to the ck800 falling edge 4m+3.5, 0.625 ns after clk200's ideal falling edge, holding until the ck800 rising edge 4m, captured without the divider's delay |
| clk200 source latency | 0.15 to 0.35 ns, a band around the divider's ck-to-ck200 delay at ss and ff, with clk200 rising 1.25 ns after clk |
| tx_div_en | one clk period from the clk falling edge that launches it |
| clk200 to clk (oe into the read gate's sample) | single cycle, 3.75 ns from the clk200 edge 8n+5 |
| rx_ck200 to clk and back (FIFO, Gray pointers, gate, reset) | 5 ns, clock latency ignored, no hold check |
| rx_q0 to rx_q270 | change at most 200 ps before rx_ck200 rises |
| rst_n, pd_early | 5 ns to their synchronisers, no hold check |

ck800 reaches no pin of the logic, so the SDC has no ck800 clock. The transmit words are timed against clk200's falling edge with its source latency left out of the capture edge, which puts the capture on the ck800 edge itself.

The flow of the CI run of commit b9d1f5b (the committed configuration: 30% utilisation, the placer's target density at 0.40, met1 at 0.6 in global routing, the first detailed route on stored access points, pins placed by the flow; `make flow` on 8 cores beside the signoff configurations) gave the figures below from the routed design with its extracted parasitics, as flow/figures.py reads them.

| Figure | Value |
|---|---|
| instances without fill and decap cells (of them tap cells, antenna diodes) | 23,346 (7,452, 10) |
| flip-flops | 3,419 |
| detailed routing violations | 0 |
| worst slack at slow, setup / hold (ns) | 0.189 / 0.253 |
| worst slack at fast, setup / hold (ns) | 2.003 / 0.056 |
| wall time and CPU | 2989 s, of which 956 s in detailed routing, and 100.6 CPU minutes |

The worst path at slow is a setup path of DQ3's deserialiser, from preamble_seen to its FIFO word flops (0.189 ns). The clk200 word path from serialiser.dqs_c_even[0] to the ports keeps 0.34 ns against the ck800 falling edge 4m+3.5, and the DBI encoder's paths 0.31 ns or more (the clk group's worst, dbi_read to the PRBS error count of DQ2). At fast the worst hold path is the write port register from wdata[18] (0.056 ns), wvalid's keeps 0.07 ns, and the Gray pointer synchronisers 0.14 ns. The run of commit 0956973 (30% utilisation at the platform's density of 0.60, 23,160 instances without fill with 25 diodes) gave 0.234 / 0.269 ns at slow and 1.963 / 0.061 ns at fast, its worst slow path the clk200 word path.

## Faults found by the flow

A trial run of the stock flow on the logic before these repairs (rough SDC, 4 cores) reached global routing with -7.05 ns of setup and -0.27 ns of hold slack at slow, 14,846 instances and 3,223 flip-flops. Global routing's repair took 685 s over 2,161 failing endpoints, and the run had not finished detailed routing after 25 minutes. The faults below are rows R43 to R48 of the design review.

### Error counters (R43)

Each PRBS7 checker added the popcount of a 16-bit mismatch word into saturating 20-bit error and bit counts in one clock, and synthesis made ripple-carry adders of 18.3 ns at slow (trial run). The mismatch count is now registered first, and each count adds it into its lower eight bits, whose carry increments the upper twelve in parallel. The counts still saturate at 0xFFFFF and reach the register block one clock later. The flow also leaves adders to ABC (ADDER_MAP_FILE empty), because the platform's full-adder cells made slow ripple chains of every popcount.

### DBI encode chain (R47)

The DBI-AC encoder decided each bit time from the one before through sixteen muxes behind 8-lane popcounts, all between wdata and the encode register. In the synthesised netlist of the first run with the present SDC that path had 13.8 ns of logic at slow, against the 7 ns left by the 3 ns input budget. The thresholds (at least five and at most three toggling lanes) now come from two halves of four lanes, each bit time's decision is a map of the decision before it, and the maps are composed in a prefix tree of four levels. Synthesis folded an unmarked tree back into a chain, so the levels carry a keep attribute. The word is registered as received and the inversion is applied after the register, where the write word has a multicycle path to the 16:8 stage. In the run of commit 7972f19 the paths from wdata still miss by 0.31 ns at slow, so the encoder still needs a shallower decision or shorter wires from its pins.

### Divider release and its reset (R44, R46)

tx_serialise released tx_clkdiv from the clk flop hold into a ck800 falling-edge flop 0.625 ns later, after the clk tree, whose latency differs between slow and fast by more than a ck800 period, and the clk reset reached that flop's asynchronous clear with a recovery miss of 1.80 ns at slow (trial run). Now rst_n is synchronised to ck800 falling edges, and clk is sampled at its port on the same edges, half a ck800 period from each clk edge, so no path from the clk tree reaches a ck800 flop. A rising clk between two samples marks the falling edge 8n+0.5 two edges later, where tx_clkdiv is released once the reset has ended.

Every ck800 flop runs on the falling edge. A sky130hd flop takes about 0.9 ns of the 1.25 ns period at slow for its clock-to-output and setup, so each ck800 path has at most one gate. The release is held in both polarities (released, released_n), so that each update is one inverting gate, and the mark is registered a cycle early. A release flop cleared by the synchronised reset missed its removal check, so div_rst_n is cleared by rst_n itself and takes the release as data. rst_n must therefore be low for at least one clk period, so that the synchronised reset clears the release.

The clk200 flops leave reset through a two-flop synchroniser on clk200, two clk200 edges after tx_clkdiv starts, so the divider's release needs no recovery time against the first clk200 edge. The 16:8 stage no longer toggles take from its reset. take is clk as sampled by the previous clk200 edge, high after 8n+1 and low after 8n+5, so the word is still taken at 8n+5 whichever edge the synchroniser releases the stage on. tb/test_tx_serialise.py now also releases rst_n just after a ck800 falling edge and checks that tx_clkdiv leaves reset 625 ps after a clk rising edge. Its check of the clk200 edges had checked no edge, because reset() replaced the lists that the edge monitors were filling. The lists are now cleared in place, and the test fails if clk200 never rose.

### FIFO write start (R45)

In rx_deserialise the rising-edge flop started fed every falling-edge framing and FIFO write flop half a period (2.5 ns) later and missed by 2.05 ns at slow (trial run), and synthesis merged the nine pins' started flops into one. preamble_seen is never set without started and both are cleared together, so preamble_seen now takes started directly, and write and the framing read preamble_seen alone. The half-period path is one flop to one flop. The deserialiser is cycle for cycle the same, and tb/test_rx_deserialise.py and the logic bench pass unchanged.

### Release window of tx_clkdiv (R48)

tx_clkdiv must leave reset while ck800 is low (tx_clkdiv note), so tx_div_rst_n, launched on a ck800 falling edge, must reach it within the 0.625 ns before the next rising edge. In the flow the port misses by about 1 ns at slow, of which the ck800 tree and the port buffer take about 0.7 ns. Timed alone, with an ideal clock, no port buffer and 10 fF of load, a dfrtn_1 still misses the window by 0.28 ns at slow and a dfxtp_4 on an inverted clock by 0.13 ns, so no sky130hd flop meets it. No launch edge serves both corners either, because the path's delay at slow is between two and three times its delay at fast, while the window is half a period. The logic cannot mend this. tx_clkdiv has to take its reset through a flop of its own on the ck800 falling edge, so that the logic's release has a whole period, and the logic then releases it one ck800 period earlier. R49 replaced the release with a start that tx_clkdiv decides itself (Transmit start, below), and flow_slack_slow has been met since (attempt 5).

| Attempt | Run | tx_div_rst_n at slow (ns) | Other paths at slow |
|---|---|---|---|
| 1. release from the clk flop hold into a ck800 flop (before R44) | trial run | not reported apart | -7.05 ns worst, 2,161 endpoints failing |
| 2. ck800-domain release, rst_n synchronised to ck800, 40% utilisation | commit 8e46a6f, stopped in detailed routing | -1.049 after global routing | DBI encoder up to -0.58 ns (12 endpoints) after global routing |
| 3. as 2, write pins on one edge, 45% utilisation | commit 7972f19, complete | -0.991 routed and extracted | DBI encoder -0.31 ns (out_dbi[13], out_dbi[9]), every other path met |
| 4. as 2, pins placed by the flow, 30% utilisation (the committed configuration) | RTL of 7039a33, `make flow` on 4 cores, complete in 2854 s | -0.995 routed and extracted | fast corner 0.030 ns, 0 routing violations |
| 5. no release: tx_div_en from the clk falling edge, write port register (R49, R51), 30% utilisation | commit 0956973, `make flow` on 4 cores, complete in 2808 s | no such port | 0.234 ns worst at slow, 0.061 ns at fast, 0 routing violations |

## Transmit start, write port and read gate (R49 to R63)

### Transmit start (R49, R53, R54, R59)

The logic no longer releases tx_clkdiv at a chosen ck800 edge, and it has no ck800 flop and no ck800 port. tx_clkdiv takes clk from the slice's clk port, ahead of the clock tree, and en from the logic, samples both on the falling edges of ck800 and starts on the falling edge where the newer clk sample is high, the older one low and en high. With clk rising on ck800 edge 8n, its first counted edge is 8n+1 at every arrival of en. The logic raises tx_div_en from a flop on the clk falling edge, cleared by the synchronised reset, so en changes half a clk period away from the clk rising edge that the divider looks for (R59). The divergent ck800 synchroniser of R53 went with the ck800 flops.

tx_div_en also clears the two-flop synchroniser of the clk200 flops. The divider's first edge comes at least five ck800 periods after the clk falling edge that raised en, so the synchroniser always lets exactly two clk200 edges through before the 16:8 stage runs, and the word select (take) toggles from its reset on every clk200 edge after that. It is high before every edge 8n+5, where the word is taken, and the stage never samples clk, so clk's duty cycle no longer matters (R54). The hazard is en's recovery into that synchroniser: a late release would move the select by one edge and take every word at 8n+1, where it changes. The SDC times it as a path of two clk200 periods from the clk falling edge.

tb/tx_clkdiv_model.sv models the divider with the ports ck, clk, en, ld and ck200. en low clears the start and the count at once and sets both clk samples high, so only a low sample taken after en rose can start it. tb/test_tx_serialise.py releases rst_n at eight positions just after a ck800 rising edge and eight just after a falling edge, and checks that en rises on a clk falling edge, that the model starts exactly once for each release, that clk200 first rises one ck800 period (plus the model's 150 ps) after the next clk rising edge, and that every word leaves the pads at one latency. It runs with clk high for 4 ck800 periods, for 1, 2, 5 and 7 periods, and with a divider whose clk200 rises an edge late. With the select's reset value inverted, the test fails on the strobe of the first burst.

### Write port (R51)

wvalid, the write word (wdata, or the PRBS generators' words while prbs_write is set) and the DBI pin's PRBS word are registered at the port, and the DBI encoder runs from that register into its own encode register. dbi.sv is unchanged. The port register adds 145 flops and one clk period, so a write leaves 20 ck800 periods (25 ns) after the clk edge that takes wdata instead of 12. tb/slice_cases.py checks every written half at that latency.

### Read gate after a write (R61)

With the later write, the last write word's oe falls 33 ck800 periods after the clk edge k that takes it (41.4 ns in the logic bench, with the divider model's 150 ps), between the edges k+4 and k+5. dq_slice samples oe on every clk edge (oe_was_low), and a read's gate may open only on an edge after one that found oe low, so oe has then been low for more than a clk period. Once open, the gate follows read_en alone. oe comes from clk200, whose edges keep one phase to clk, so the sample is a single-cycle path of 3.75 ns from the edge 8n+5 and needs no synchroniser. The least spacing from the edge that takes the last write word to the edge that takes read_en is therefore 6 clk cycles.

The logic bench writes two words and reads a 32-bit burst at that spacing and at 5 clk cycles. At 6 the gate opens on the edge that takes read_en, 18.6 ns after oe fell. At 5 it opens one clk later than read_en asks, on the same edge as at 6, and the read is still exact, because the bench's strobe stays parked until four clk cycles after read_en. With the hold taken out of dq_slice, the 5-cycle case fails, with the gate rising 8.6 ns after oe fell.

### Flow run time (R52, R63)

After R49 the configuration of that time (30% utilisation, the placer's default target density of 0.60, pins placed by the flow) met every flow row, and its run time was measured on 4 and on 2 cores on commit 0956973 (doc/run_time.md): 2808 s and 138.3 CPU minutes on 4 cores, 4572 s and 136.5 CPU minutes on 2, 105.5 of them in detailed routing. Attempt 1 below was made then. Attempts 2 to 6 were run on commit af836a8, each on its own copy of the tree, beside each other on the 8-core machine with two or three threads each, and attempt 7 on the committed tree with five threads beside its CI run, so their wall times are not comparable with one another; their CPU minutes are (the user and system times on the stage logs' CPU lines). The run of af836a8 as it stood took 131.0 CPU minutes among them.

Where the time goes, in that run: pin access ran three times, in global routing (15.0 CPU minutes) and again in detailed routing before the first route (13.9) and after the antenna repair (18.3), because detailed routing computes it anew although global routing has stored every pin's access points in the database. Its slow part is the step over groups of neighbouring cells in each row (11,822 groups, about 60 ms of CPU each in a one-thread run of the same pin access), not the 258 unique cells. Detailed routing's first pass left 8,435 violations, about half of them met1 shorts, and the six passes took 57 CPU minutes; the reroute after the 22 diodes of the antenna repair took another 8.6.

| Attempt | Run | Global routing, CPU min (pin access) | First-pass violations | Detailed routing, CPU min | Flow, CPU min | Rows: violations, slack slow / fast (ns) |
|---|---|---|---|---|---|---|
| the configuration of af836a8 | af836a8, 2 threads | 19.3 (15.0) | 8,435 | 101.0 | 131.0 | 0, 0.234 / 0.061 |
| 1. 52% utilisation, density add-on 0.2, aspect ratio 0.6, controller ports on the top edge and analog ports on the bottom edge, met1 at 0.6 in global routing | 0956973, 2 threads | 913 s wall | 6,470 | 3153 s wall | 141.2 | 0, 0.227 / 0.035 |
| 2. routing from met2 (MIN_ROUTING_LAYER) | af836a8, 2 threads | 19.6 (14.5) | 37,827 | first pass alone 60.5, stopped there | not finished | not reached |
| 3. placer target density 0.40 | af836a8, 2 threads | 17.0 (12.7) | 7,418 | 84.8 | 112.4 | 0, 0.166 / 0.060 |
| 4. density 0.40, the first detailed route taking the stored access points (-no_pin_access) | af836a8, 2 threads | as 3 | 7,418 | stopped, routing as 3 | not finished | not reached |
| 5. density 0.40 and met1 at 0.6 in global routing, with 4's access points | af836a8, 2 threads | 22.3 (13.7) | 5,256 | first route 33.5, then a crash (below) | not finished | not reached |
| 6. as 5, with a 20% antenna margin after global routing and the antenna repair's reroutes in route.tcl | af836a8, 3 threads | 23.8 (13.0) | 5,240 | 61.0 | 96.3 | 0, 0.185 / 0.056 |
| 7. as 6 without the antenna margin (the committed configuration) | b9d1f5b, 5 threads | 21.2 (12.9) | 5,256 | 57.8 | 91.1 | 0, 0.189 / 0.056 |

A run at density 0.35 with 4's access points (7,059 first-pass violations, first route 42.2 CPU minutes) also ended in the crash below and is not in the table.

Routing from met2 leaves met1 to pin access alone, and the first pass could not reach the pins: 37,827 violations after an hour of CPU, so it was stopped. Spreading the placement (3) cut pin access and each routing pass a little. Keeping 60% of met1 out of global routing's plan (5) cost about 5 CPU minutes more in global routing and cut the first pass's violations by 29% and the whole first route from 49.7 to 33.5 CPU minutes. Taking the stored access points gives the same first route as computing them (the run of af836a8 routed once with -no_pin_access from its own global route: 8,435 and 3,228 violations after the first two passes, as in the flow) and saves one pin access, 11 to 14 CPU minutes.

Crash with the stored access points. With -no_pin_access in DETAILED_ROUTE_ARGS the stock flow also passes it to the reroutes after its antenna repair, and at density 0.35 (15 diodes) and in attempt 5 (4 diodes) detailed routing aborted in its guide processing on the reroute; the new diodes are the only cells whose access points global routing did not store, and a reroute that computes pin access again does not abort. The fix: SKIP_ANTENNA_REPAIR_POST_DRT and the same loop in flow/route.tcl (a hook after detailed routing), whose reroutes leave -no_pin_access out and compute pin access again. A 20% antenna margin after global routing did not spare the reroute: a run of attempt 4 with the margin and route.tcl (stopped in its reroute) needed 9 diodes after detailed routing, as attempt 3 did without it, and attempt 6 needed 5 against 4 in attempt 5, so it was not kept.

The committed configuration takes 91.1 CPU minutes against the goal of 40, which it does not reach. What remains is one pin access in global routing (12.9 CPU minutes), global routing itself (8.3), the first route with its passes (35.0, 10.7 of them in the first pass), the antenna repair's reroute for 4 diodes with its own pin access (19.3, 12.8 of them pin access), and synthesis, floorplan, placement, clock tree and the final report (11.4). Without the antenna reroute and with no pass after the first, the flow would still take about 47. A jumper-only antenna repair, which adds no cell and so would let the reroute keep the stored access points, was tried once outside the flow on the committed configuration's global route (openroad with 8 threads: the first detailed route, then `repair_antennas -jumper_only`): it inserted nothing and left the 4 violating nets, so the diodes and their pin access stay. The next attempt within the project's power is a smaller logic: the 3,419 flip-flops and 23,346 instances (7,452 of them tap cells) set the pin access and the routing passes.

Attempt 8, a smaller logic, was taken as far as an analysis and no flow run. The flip-flop bits of rtl/ at commit ac64f67 were counted by register in a Yosys run (read_slang, proc, opt, memory, opt, without the flow's mapping): 3,724 bits, of which the flow's synthesis merges the sixteen copies of each picker's 2-bit code, which leaves the 3,419 of the flow. The nine read FIFOs hold 1,152 (four 32-bit words a pin: two-flop synchronisers on both pointers at equal write and read rates keep up to four words in flight); the read words outside them 857 (the half frames 144, the look-ahead words 288, the A and B words 297, the picked data 128); the write path 504 (the registered port 128 that R51 asks for, the encode register 128 with its 32 DBI bits, the serialiser's held words 144 and its even and odd bits 72); the FIFO pointers and their synchronisers 216; the error and bit counters 200 and the PRBS checkers and generators 171. If the flow's CPU time falls in proportion to the instances, 40 CPU minutes needs the logic cut to less than half, and the FIFOs alone are a third of it at the least depth that its synchronisers allow; each register named above carries a part of the read or write path or of the registers that the specification asks for, and this analysis found no part of them that a smaller design could leave out. So the flow's 40 CPU minutes stays unmet and stands in signoff/pending (ci:flow_cpu_minutes). The same configuration took 51.2 sampled CPU minutes in the CI run of 7f2bc2c, with the machine to itself (doc/run_time.md), which is the row's figure now.
