# Logic design notes

## Lost first burst in lane_rx_tb

The first run of lane_rx_tb on a two-burst PRBS7 words file at step 0 delivered only the second burst (bits = 64, errors = 36). The framing flops of rx_deserialise on rx_ck200 stayed unknown through the first burst. The testbench held rst_n and gate low from time zero by declaration, so their combined asynchronous clear never had a falling edge in simulation, and a flop with an asynchronous reset only resets on that edge.

The testbench now drives rst_n and gate low after time zero, as a reset flop does. The same holds in the slice: gate must come from a flop cleared by rst_n, so that the clear of the rx_ck200 domain sees an edge at reset. After the change the run gave errors = 0 and bits = 128.

## The logic in the OpenROAD flow

`make flow` takes dq_slice through the kit's stock OpenROAD flow ($FLOW_HOME) on sky130hd, in build/flow, with 4 cores. flow/config.mk reads the .sv files through slang and times two corners, slow (ss_100C_1v60) and fast (ff_n40C_1v95), which the flow repairs together. flow/dq_slice.sdc derates cells and nets by 5% both ways. Once the clock tree is built, flow/flow.tcl reads the SDC again so that the controller-side budgets count from clk at the registers, and repairs timing against it. After the final report it writes reports/.../6_corner_slack.rpt, the worst setup and hold slack of each corner on the routed design with its extracted parasitics. The flow bench (`make flow-figures`) prints those two figures and the detailed router's violation count from 5_2_route.json. The flow's own LVS target is not used: as installed on this machine it fails, because its deck cannot read a resistor in the cells' CDL.

The SDC times every crossing that the logic relies on:

| Path | Constraint |
|---|---|
| controller ports on clk | 3 ns outside the slice on each side, counted from clk at the registers after the tree is built |
| clk to clk200 (16:8 stage) | multicycle of two clk200 periods, the word taken at 8n+5 |
| clk port to the ck800 and clk200 samplers | single cycle, half a ck800 period and 1.25 ns plus the divider's delay |
| clk200 to tx_ser4 (half words, oe) | 2.5 ck800 periods, to the ck800 falling edge 4m+3.5 |
| tx_div_rst_n | inside the ck800 low phase after its launching edge |
| rx_ck200 to clk and back (FIFO, Gray pointers, gate, reset) | 5 ns, clock latency ignored, no hold check |
| rx_q0 to rx_q270 | change at most 200 ps before rx_ck200 rises |
| rst_n, pd_early | 5 ns to their synchronisers, no hold check |

The run of commit 7972f19 (`make flow`, 4 cores, on a machine shared with other jobs) gave the figures below from the routed design with its extracted parasitics, as `signoff sim signoff/dq_slice.toml flow` printed them.

| Figure | Value |
|---|---|
| instances (of them tap cells, antenna diodes) | 21,424 (4,950, 192) |
| flip-flops | 3,287 |
| detailed routing violations | 0 |
| worst slack at slow, setup / hold (ns) | -0.991 / 0.344 |
| worst slack at fast, setup / hold (ns) | 0.032 / 0.090 |
| wall time | 3,860 s (64 min) |

The worst path at slow is the port tx_div_rst_n (-0.991 ns, R48), and the DBI encoder's paths from wdata to out_dbi[13] and out_dbi[9] still miss by 0.31 ns, after the CTS hook's repair and global routing's repair. The ck800 flops keep 0.05 ns (clk_samples[5] to rose) and 0.08 ns (released to released_n) at slow. At fast the worst setup path is tx_div_rst_n again (0.032 ns) and the worst hold path read_en to read_gate (0.090 ns). Detailed routing took most of the run: 9,370 violations after its first pass and none after its seventh, then three rounds of antenna repair, each followed by detailed routing again, until no antenna violation was left. The run is far from the 25 minutes the flow was meant to take (attempt 4 below, at 30% utilisation, took 2854 s on 4 cores, of which 1766 s in detailed routing with 8,549 violations after its first pass, mostly shorts on met1), and the rows flow_route and flow_slack_fast are met while flow_slack_slow is not (signoff/pending).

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

tx_clkdiv must leave reset while ck800 is low (tx_clkdiv note), so tx_div_rst_n, launched on a ck800 falling edge, must reach it within the 0.625 ns before the next rising edge. In the flow the port misses by about 1 ns at slow, of which the ck800 tree and the port buffer take about 0.7 ns. Timed alone, with an ideal clock, no port buffer and 10 fF of load, a dfrtn_1 still misses the window by 0.28 ns at slow and a dfxtp_4 on an inverted clock by 0.13 ns, so no sky130hd flop meets it. No launch edge serves both corners either, because the path's delay at slow is between two and three times its delay at fast, while the window is half a period. The logic cannot mend this. tx_clkdiv has to take its reset through a flop of its own on the ck800 falling edge, so that the logic's release has a whole period, and the logic then releases it one ck800 period earlier. That change to the transistor block is not built, and the row flow_slack_slow stands in signoff/pending.

| Attempt | Run | tx_div_rst_n at slow (ns) | Other paths at slow |
|---|---|---|---|
| 1. release from the clk flop hold into a ck800 flop (before R44) | trial run | not reported apart | -7.05 ns worst, 2,161 endpoints failing |
| 2. ck800-domain release, rst_n synchronised to ck800, 40% utilisation | commit 8e46a6f, stopped in detailed routing | -1.049 after global routing | DBI encoder up to -0.58 ns (12 endpoints) after global routing |
| 3. as 2, write pins on one edge, 45% utilisation | commit 7972f19, complete | -0.991 routed and extracted | DBI encoder -0.31 ns (out_dbi[13], out_dbi[9]), every other path met |
| 4. as 2, pins placed by the flow, 30% utilisation (the committed configuration) | RTL of 7039a33, `make flow` on 4 cores, complete in 2854 s | -0.995 routed and extracted | fast corner 0.030 ns, 0 routing violations |
