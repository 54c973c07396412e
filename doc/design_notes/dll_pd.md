# dll_pd

## Design

The phase detector is a StrongARM comparator followed by a NAND SR latch. It is clocked by ck (ck180) through a copy of the sampler_bank phase buffer, and it compares d_t against d_c (the outputs of DLL stage 2) after each has passed through the same buffer. At every rising edge of ck the comparator asks whether d_t is already above d_c. The latch holds the answer on early until the next rising edge, and the precharge phase (ck low) leaves it untouched. early is therefore a static level for the synchroniser in the logic.

The StrongARM decides roughly 30 to 65 ps after its clock crosses, depending on the corner, so a detector with equal buffers on both sides reports early for a d_t edge that is up to that much late. To centre the comparison at the ports, each stage 2 buffer carries an always-on transmission gate (nfet and pfet, 1 um each) between its two inverters. The gate's resistance into the second-stage input delays the stage 2 path by the comparator's decision time at tt, and because it is a device resistance with gates at the rails it slows and speeds up with the corner much as the comparator does. A MOS or MIM load on the buffer midpoint does not track (see Design history).

The comparator outputs (on, op) reach the latch through two small inverters each. A latch driven directly from on and op loads them differently in its two states and kicks them when it flips, and this biases each decision toward the one before it.

The clock-side buffer output carries the sampler clock load (the comparator's clock gates, 1 um by 1 um of gate as in the sampler bank, a second such gate for the deserialiser it drives there, and 6 fF of wire). Each stage 2 buffer output carries one comparator input, a 1 um by 1 um gate and 6 fF of wire. The three buffer inputs are therefore a sampler_bank phase input each.

## Ports

| Port | Direction | Description |
|---|---|---|
| d_t, d_c | input | stage 2 out_t and out_c, complementary CMOS |
| ck | input | ck180, the DQS_c rx_sbd output |
| early | output | high when the rising edge of d_t came before the rising edge of ck, updated at each rising edge of ck |
| vdd, vss | supply | vdd_dqs and ground |

| Input | Capacitance, tt | ss | ff |
|---|---|---|---|
| ck | 6.99 fF | 6.98 fF | 7.02 fF |
| d_t | 6.98 fF | 6.96 fF | 7.01 fF |
| d_c | 6.98 fF | 6.96 fF | 7.01 fF |

The capacitance is the charge drawn from the source over one rising edge, divided by vdd. A sampler_bank phase input measures 6.98 fF at tt by the same method. early was loaded with 5 fF for the synchroniser flop and its route, an estimate.

## Devices

| Instance | Device | Size (um) | Reason |
|---|---|---|---|
| dll_pd_buf xn1, xp1 / xn2, xp2 | nfet_01v8, pfet_01v8 | 1.2, 2.8 / 3.5, 8 | copy of the sampler_bank phase buffer |
| dll_pd_dbuf xtn, xtp | nfet_01v8, pfet_01v8 | w = 1, l = 0.15 | delay trim on the stage 2 path |
| xtail | nfet_01v8 | w = 4, l = 0.15 | tail, as in the sampler |
| xin1, xin2 | nfet_01v8 | w = 4, l = 0.3 | input pair, as in the sampler |
| xnl1, xnl2, xpl1, xpl2 | nfet_01v8, pfet_01v8 | w = 2, l = 0.25 | cross-coupled pair |
| xpc1 .. xpc4 | pfet_01v8 | w = 1 and 0.6 | precharge |
| xsn1, xsp1, xrn1, xrp1 | nfet_01v8, pfet_01v8 | 0.42, 0.84 | light load on on and op |
| xsn2, xsp2, xrn2, xrp2 | nfet_01v8, pfet_01v8 | 1, 2 | drive the latch |
| latch | nfet_01v8, pfet_01v8 | w = 2 | NAND SR latch, set and reset inputs at the bottom of the stacks |
| xldck1, xldck2, xldt, xldc | nfet_01v8 | w = l = 1 | buffer output loads |

## Results

The figures come from the transient testbench dll_pd_centre on the schematic. ck and d_t/d_c are 800 MHz clocks fed through 150 ohm, with 60 ps edges on ck and 40 ps edges on d_t and d_c (0 to 100%, or 36 ps and 24 ps from 20% to 80%). Each run carries five ck edges. Edges 1 and 3 force an early and a late decision (d_t 100 ps ahead and 100 ps behind), and edges 2 and 4 take the edge under test, so the flip point is found once after an early decision and once after a late one. Two bracket runs at ±100 ps and 11 bisection steps place each flip point within 0.1 ps. Offsets are taken between the vdd/2 crossings of d_t and ck at the block's ports, and a positive offset means that the detector still reports early while d_t rises that much after ck.

| Figure | ss | tt | ff | Target |
|---|---|---|---|---|
| centring offset (ps) | -2.3 | -0.8 | -0.2 | within 5 |
| after an early decision (ps) | -2.4 | -0.8 | -0.2 | |
| after a late decision (ps) | -2.2 | -0.7 | -0.2 | |
| ck to early, d_t 150 ps off (ps) | 455 | 346 | 267 | below 1250 |
| ck to early, d_t 1 ps off the flip point (ps) | 787 | 604 | 444 | below 1250 |
| energy per decision (fJ) | 648 | 700 | 753 | |

The resolution times are the worse of the falling and the rising early edge, from the ck crossing at the port to early at vdd/2. The energy is drawn from vdd over four periods that hold four decisions and two toggles of early, divided by four. It does not include the energy that the sources spend on the input capacitance.

The two mismatch samples at tt give offsets of -1.9 ps (tt_mc1) and -3.8 ps (tt_mc2).

The offset depends on the edge rates of the two inputs. With 80 ps edges on ck and 30 ps edges on d_t and d_c, the tt offset is +5.7 ps instead of -0.8 ps (about 0.13 ps per ps of edge difference). Stage 2 gives edges of 30 to 56 ps from 20% to 80%, and the rx_sbd edge rate on ck180 must be compared with that in the lane.

Each corner of the testbench takes about 30 s on one thread.

## Not covered

The testbench is not among the kept benches, and no pytest covers its measurement, so signoff does not run it yet. The inputs came from bench sources, not from rx_sbd and dll_stage. The offset under mismatch was run on the two samples only. The synchroniser load on early is an estimate.

## Design history

The first detector had equal buffers on both sides. In dll_pd_centre it reported early up to 47 ps after ck at tt, 31 ps at ff and more than 60 ps at ss, because the StrongARM decides that long after its clock crosses. A delay on the stage 2 path was needed.

The delay was first a gate capacitor (nfet, w = 1, l = 5) on each stage 2 buffer midpoint. With the latch then driven directly from on and op, dll_pd_centre gave +9.8 ps at ss, +0.5 ps at tt and -6.9 ps at ff, with 10.6 ps between the flip points after an early and after a late decision at ss. The hysteresis came from the latch, whose input load on on and op depended on its state and which kicked them when it flipped. Two inverters between on, op and the latch brought it under 0.2 ps, and the offsets became +0.1 ps at ss, -6.5 ps at tt and -11.8 ps at ff. The capacitor's delay then changed too little across corners, because the decision time of the comparator changes by a factor of about two between ss and ff. The capacitor was replaced by the transmission gate described above, which gives -2.3, -0.8 and -0.2 ps.
