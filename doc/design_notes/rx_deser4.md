# rx_deser4

## Design

One rx_deser4 follows each sampler of the sampler bank. It takes the sampler's static output (d = qX) on the falling edge of the buffered phase that clocked the sampler (ck = ckX_o), four decisions at a time, and presents them as a word on a static register with its own word clock. At 800 MHz the sampler output has settled 500 ps after the rising edge, so the falling edge 625 ps after it leaves at least 125 ps before the edge at every corner, and the local clock delay adds to that.

The block contains four parts, all on vdd, in 206 transistors:

- a shift path of four TSPC flops clocked on ck falling, the first three followed by an inverter that feeds the next stage,
- a two-bit Johnson counter of static flops on ck rising, cleared while gate is low,
- an enable, decoded from count 2 and retimed on ck falling, and a static word-clock flop on ck falling,
- a static output register of four latches, open during the low phase of ck that follows rising edge 4n+3.

After the falling edge that follows rising edge 4n+3 the TSPC outputs s3, s2, s1 and s0 hold the decisions of rising edges 4n to 4n+3, inverted. The latches take them during the following low phase of ck and invert them onto q0 to q3, and they are shut from the next rising edge of ck until the same point of the next frame. The shift path therefore does not move while the register is open. The counter, the enable and the word clock are static flops because the strobe can stay parked for many nanoseconds with gate open, and the count must still start from its reset state.

The load window is ld = ckb AND count 0 AND (enq OR w). Count 0 is also the reset state, so enq OR w keeps the window shut from reset until the first load, and also across a falling edge that comes before edge 0. The word clock flop takes wd = enq OR (w AND NOT b), which raises w at the load edge and holds it through the next period, where b is still low. Four inverters from w to wck let q0 to q3 settle before wck rises.

A local chain of three inverters gives ckd and then ckb. ckd falls before ckb rises, so every master is shut before its keeper turns on, and the capture lands three inverter delays after the falling edge of ck. The TSPC flops and the load window run on ckb, and the static flops use both.

## Ports

| Port | Direction | Description |
|---|---|---|
| d | input | sampler decision qX, valid 500 ps after the rising edge of ck |
| ck | input | buffered sampler phase ckX_o |
| gate | input | read gate from the logic, CMOS level, low holds the counter in reset |
| q0..q3 | output | word, q0 the earliest decision |
| wck | output | word clock, rx_ck200 when taken from the 0-degree instance |
| vdd, vss | supply | vdd_dq in the lane |

## Operation

While gate is low the counter and the word clock are held at zero, the load window is shut, wck is low and q0..q3 keep the last word. The first rising edge of ck after gate rises is edge 0. A falling edge that comes before edge 0 (ph180 and ph270 are high while the strobe is parked) shifts the TSPC path but is never loaded, because enq and w are still low.

Frame n contains the decisions of rising edges 4n to 4n+3. It is loaded in the low phase of ck after the falling edge that follows edge 4n+3 and stays on q0..q3 until the same point of the next frame, which is 5 ns later. wck rises after each load, once q0..q3 have settled, stays high for two ck periods and low for two. Its falling edge therefore comes two periods after the load, when the other three instances (up to 0.75 period later) have loaded the same frame. wck is low out of reset, so its first rising edge marks frame 0 and never a stale word.

| Event, counting rising edges k from 0 | Time |
|---|---|
| load of frame n, q0..q3 change | falling edge after k = 4n+3, plus the load-to-q delay |
| wck rises | falling edge after k = 4n+3, plus the load-to-wck delay |
| wck falls | falling edge after k = 4n+5 |
| next load | falling edge after k = 4n+7 |

gate must rise at least 1 ns before the first edge of ck, and it must not fall before the last falling edge of ck. The testbench closes it 3 ns after the last edge. Because the register itself has no reset, the word on q0..q3 is unchanged when gate falls.

## End of a burst

After the postamble the strobe parks and no further edge reaches the block. q0..q3 then hold the last loaded frame indefinitely, also after gate falls. Two cases follow from the park level of ck:

- ck0 and ck90 park low, so their last rising edge (edge 39 of a 40-cycle burst) is followed by a falling edge. The postamble frame (frame 9) is loaded and valid at most 537 ps after that falling edge (ss). wck then stays high, because its two periods never elapse, and falls when gate falls. The register stays open on the shift path until gate falls, whose dynamic TSPC nodes hold the frame far longer than the 20 ns park of the burst testbench, and it shuts when the reset clears w.
- ck180 and ck270 park high, so their last rising edge is never followed by a falling edge. Frame 9 is not loaded and q0..q3 keep frame 8, the last data frame. Their wck falls two periods after the frame 8 load and then stays low.

The logic must therefore take the postamble frame only from the 0-degree and 90-degree instances. The look-ahead sample B(63) of the last bit is the first decision of the 0-degree postamble frame, which is loaded.

## Loads

| Net | Value | Notes |
|---|---|---|
| d input | 3.7 fF (tt) | charge over one d transition, 2 fF wire included |
| ck input | 7.0 fF (tt) | charge over one rising edge, 3 fF wire included |
| gate input | 4.6 fF (tt) | 3 fF wire included |
| q0..q3 load | 10 fF each | logic input and route, assumed |
| wck load | 20 fF | logic clock input and route, assumed |

The ck figure is below the gate-load dummy (nfet w = 1 um, l = 1 um) that the sampler bank places on each ckX_o. The input loads were taken in the burst testbench at tt. Taken the same way, the register of the first design put 4.8 fF on d (its q3 flop took d directly), and ck and gate were the same as now.

## Results

The burst testbench drives two instances from one gate, one with ck parked low and one with ck parked high. ck comes through 100 Ω with 60 ps edges, d through 1 kΩ, and d changes 300 ps after each rising edge with seeded random data. Each instance sees two bursts of a 4-cycle preamble, 32 data cycles and a 4-cycle postamble. In the first burst gate opens 1.5 ns before the first edge, and in the second it opens 20 ns before. After the second burst the strobe stays parked with gate open for 20 ns and gate then closes. Every frame is compared on q0..q3 every 50 ps from 0.8 ns after its load edge to the next load, and the last frame up to 8 ns after gate falls. wck is checked low from gate rise to the first load, its rising edges are counted (ten a burst with ck parked low, nine with ck parked high), and it must be low at the end. The testbench runs from the working folder and is not kept in benches/. It found no wrong frame and no wck fault at ss, tt and ff, nor at ff with the temperature raised to 105 °C for leakage.

The delays come from the waveforms of benches/rx_deser4.sp at each corner (`signoff sim signoff/dq_slice.toml deser --corner C`, schematic), over its six loads.

| Figure | ss | tt | ff |
|---|---|---|---|
| frames and hold checks failed, burst testbench | 0 | 0 | 0 |
| load-to-q, from the ck falling crossing | 496 to 537 ps | 385 to 414 ps | 306 to 323 ps |
| load-to-wck | 653 ps | 504 ps | 399 ps |
| last q to wck, smallest | 116 ps | 90 ps | 76 ps |
| energy per frame, mean of the two instances | 1.96 pJ | 2.14 pJ | 2.31 pJ |

Energy is taken from the supply of both instances from gate rise of the first burst to gate rise of the second and divided by twenty frames. Taken the same way at tt, the first design used 2.20 pJ a frame. At tt the four instances take about 1.1 pJ per data bit, against the 1.0 pJ that the energy estimate of the slice allots them.

The setup margin on d was checked at ss by rerunning the burst testbench with d moving 570 to 630 ps after the rising edge, and every frame was read correctly. The hold side was not swept, because d changes no earlier than 150 ps after the next rising edge, 775 ps after the falling edge that captured it.

benches/rx_deser4.sp is a short bench kept for signoff sim and the crossed corners. It drives one instance with ck through 100 Ω with 60 ps edges and d through 1 kΩ, where d carries 24 decisions of PRBS7, each moving 300 ps after its rising edge. gate opens 1.5 ns before edge 0, and q0..q3 and wck carry 10 fF and 20 fF of logic load. model/deser.py reads each frame two periods after its wck edge and compares it with d at the falling edge after each rising edge. All six frames were read correctly at tt, ss and ff (`signoff sim signoff/dq_slice.toml deser --corner C`, schematic), and at the four crossed corners (doc/crossed_corners.md, rerun on this design with the figures there unchanged).

## Design notes

The first divider decoded the load enable from the rising-edge counter through a NAND3 and an inverter, and the local clock had three inverter stages. In a tt probe the enable settled 530 ps after the rising edge, leaving under 100 ps before the load edge, and q moved 340 ps after the falling edge. The enable was moved to a flop output and the clock buffer was cut to two stages.

With the enable taken from a rising-edge flop, the ss burst testbench never loaded q0..q3. The enable still arrived 550 ps after the rising edge because it drove eight mux gates, and the master of each output flop could not overwrite its keeper before ck fell. The fix decodes count 2 instead and retimes it on ck falling, so the enable is stable for a full period before the load edge. The word clock was moved to the same falling-edge timing (wck takes the enable or its one-period-delayed copy).

With the two-stage clock ckb rose ahead of ckd. A setup sweep at ss with d moving 500 to 520 ps after the rising edge then lost rising bits in every position. Two causes were found. The TSPC stage 2 could not precharge in time through its conditional pull-up, and in the output flops the master keeper turned on while the master gate was still open. The clock went back to three stages with ckd ahead of ckb, and the precharge devices were widened from 0.84 um to 1.26 um. The same sweep with d at 560 to 580 ps then failed only q3, whose d passes two minimum gates on its way into the master, so the q3 flop got gates twice as wide at its input.

The first design held a static master-slave register that was clocked on every falling edge of ck and reloaded its own value through a hold mux, with q3 taken from d at the load edge, and it used a second falling-edge flop to stretch the word clock to two periods. It had 254 transistors, and the four instances were about half of the lane's transistors. The register was replaced by latches on a fourth TSPC stage, and the word clock by the w flop with wd = enq OR (w AND NOT b), which leaves 206 transistors. The first version of the new design drove wck through two inverters, as before, and its smallest margin from the last q to wck was 33 ps at ss (deser bench), because the latch path ends on the TSPC output. Two inverters were added before the wck buffer, which gives the margins in the table.

## Enable and word clock at ss and -40 °C

In the lane at ss, -40 °C and high passives with this die at 1.71 V, the lane reads all 128 bits right with the memory die at 1.71, 1.80 and 1.89 V (`make lane-cold` at commit acf10d0, doc/lane_cold.md, schematic, the sampler bank on its extraction). There two decodes of this block settle inside the high phase of ck, and either can be taken at the falling edge one period later. Neither changes the frame that the logic reads.

The enable flop takes count 2 on the falling edge of ck, and count 2 is decoded from the counter flop a, through the end NOR. a falls 425 ps after the rising edge at this corner. The strobe receivers at 1.71 V compare a strobe that swings to the memory's supply against a VREF at half of it, and the high phase of ck0_o and ck180_o shortens as the memory's supply rises. Plain ngspice runs to 24 ns of the burst-0 deck of `signoff sim signoff/dq_slice.toml lane --corner ss --at temp=-40 --at vtx=1.89` on the bench of commit afcc43b, with vtx set to each supply, the parked state found again at it and the deserialisers' nodes saved, gave these figures. Each is taken at the rising edge after which a falls, and the capture is the rise of ckb after ck falls.

| Memory die | Deserialiser | High phase of ck (ps) | a's fall to the capture (ps) | Capture to enq rising (ps) | First word clock rise |
|---|---|---|---|---|---|
| 1.71 V | 0° | 569 | 349 | 267 | on time |
| 1.71 V | 180° | 549 | 330 | 377 | on time |
| 1.80 V | 0° | 554 | 335 | 332 | on time |
| 1.80 V | 180° | 537 | 316 | missed, 1494 | one period late |
| 1.89 V | 0° | 539 | 319 | missed, 1478 | one period late |
| 1.89 V | 180° | 522 | 303 | missed, 1489 | one period late |

The enable flop slows as a's fall nears the capture, and between 330 and 316 ps it misses the count. end is still high at the next capture, so enq is taken a period later with a full period of setup, and it rises early in the low phase after the frame's last rising edge. The load window, ckb AND count 0 AND (enq OR w), opens later in that same low phase, before the shift path moves, so the frame loads in its own window. Only w, and so wck, rises a period late. The first rises that `make lane-cold` logged agree with the table: at 1.89 V the 0° and 180° word clocks rose a period late, and at 1.80 V the 180° one. Later frames rose on time or a period late, frame by frame. With equal supplies at this corner the 180° deserialiser keeps about 14 ps of that margin.

The word clock flop takes wd = enq OR (w AND NOT b), and b rises inside the same high phase. In the same lane runs most word clocks fell three periods after their frame's load instead of two: every falling edge of wck0 and wck180 at each supply, and of wck90 and wck270 with the memory die above 1.71 V. With equal supplies wck90 fell after two periods in all but one frame of the two bursts, and wck270 after three in all but three. The nodes of b were not saved in these runs. rx_deserialise takes all four frames on the falling edges of rx_ck200 (wck0), and its one flop on the rising edge, started, takes a constant, so neither move changes what it reads. In these runs each falling edge of wck0 inside the gate came at least 1.85 ns after the last of the four word clocks rose for the same frame, and at least 1.27 ns before wck0's next rise on its frame grid. The 0° deserialiser loaded its postamble frame at least 1.58 ns before the gate shut.
