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
| dll_pd_dbuf xtn, xtp | nfet_01v8, pfet_01v8 | w = 2.2, l = 0.15 | delay trim on the stage 2 path |
| xtail | nfet_01v8 | w = 4, l = 0.15 | tail, as in the sampler |
| xin1, xin2 | nfet_01v8 | w = 4, l = 0.3 | input pair, as in the sampler |
| xnl1, xnl2, xpl1, xpl2 | nfet_01v8, pfet_01v8 | w = 2, l = 0.25 | cross-coupled pair |
| xpc1 .. xpc4 | pfet_01v8 | w = 1 and 0.6 | precharge |
| xsn1, xsp1, xrn1, xrp1 | nfet_01v8, pfet_01v8 | 0.42, 0.84 | light load on on and op |
| xsn2, xsp2, xrn2, xrp2 | nfet_01v8, pfet_01v8 | 1, 2 | drive the latch |
| latch | nfet_01v8, pfet_01v8 | w = 2 | NAND SR latch, set and reset inputs at the bottom of the stacks |
| xldck1, xldck2, xldt, xldc | nfet_01v8 | w = l = 1 | buffer output loads |

## Results

benches/dll_pd_centre.sp gives the offset in time (pd_offset_ps), the skew of stage 2's rising edge against ck at which the decision flips. A positive offset means the detector still reports early while d_t rises that much after ck, so the loop holds twice the stage delay longer than T/2 by that much. d_t and d_c come from a dll_stage at code 0 whose inputs are fed through 100 ohm with 60 ps edges, and ck is an 800 MHz clock with 60 ps edges through 100 ohm. ck, d_t and d_c each also carry a stage input and a phase_dist input, as in the byte, and early drives a synchroniser input. A first run measures the stage delay, which is then taken out of the input timing. Each following run carries five ck edges. Edges 1 and 3 force an early and a late decision (d_t 150 ps ahead and behind), and edges 2 and 4 take the edge under test, so the flip point is found once after an early decision and once after a late one. Two bracket runs at ±100 ps and 11 halvings place each flip point within 0.1 ps, and skews are taken between the vdd/2 crossings at the block's ports. model/placement.py reads the bench as detector_offset(header, netlist, run_dir, vdd) and returns pd_offset_ps.

| Figure (schematic, build/dev_pd runs, one thread) | ss | tt | ff |
|---|---|---|---|
| pd_offset_ps | -4.9 | -6.8 | -10.4 |
| after an early decision (ps) | -4.8 | -6.8 | -10.4 |
| after a late decision (ps) | -5.0 | -6.8 | -10.4 |

With stage 2's own edges on d_t and d_c, the loop holds twice the stage delay 4.9 to 10.4 ps short of T/2. The runs used the corner's header and netlist of the CI model bench with this dll_pd in place. The figures of the earlier bench (below) came from 40 ps source edges on d_t and d_c, which are faster than stage 2's, and the offset moves with the edge rates (about 0.13 ps per ps of edge difference at tt). The offset is a term of the phase placement budget, and the model bench measures it again at each corner.

benches/dll_loop.sp checks the sense of the detector in the loop. DQS_t and DQS_c toggle at 800 MHz with 80 ps edges through 50 ohm into two rx_sbd against vref_gen, which drive the two stages and the detector as in the lane. Both stages are set to the held code minus 2 and then plus 2, and early is read just before six ck180 edges after the loop has settled. loop_early_minus2 is 1 when all six read early at minus 2, and loop_late_plus2 is 1 when all six read late at plus 2. The model bench runs it at every corner through model/placement.py loop_check, with the held code from model/dll.py on that corner's curve, and stops if either is not 1.

| Loop (schematic, build/dev runs, one thread) | ss | tt | ff |
|---|---|---|---|
| held code | 8 | 15 | 22 |
| loop_early_minus2 | 1 | 1 | 1 |
| loop_late_plus2 | 1 | 1 | 1 |
| stage 2 against ck180 at minus 2 (ps) | -27.9 | -39.2 | -50.8 |
| stage 2 against ck180 at plus 2 (ps) | +53.2 | +33.6 | +12.7 |
| run time (s) | 49 | 52 | 63 |

At ff the late side keeps 12.7 ps against the detector's -14.5 ps offset, about 27 ps in all.

The earlier figures, from a bench with sources on all three inputs that is no longer kept, were as follows.

| Figure | ss | tt | ff | Target |
|---|---|---|---|---|
| centring offset (ps) | -2.3 | -0.8 | -0.2 | within 5 |
| ck to early, d_t 150 ps off (ps) | 455 | 346 | 267 | below 1250 |
| ck to early, d_t 1 ps off the flip point (ps) | 787 | 604 | 444 | below 1250 |
| energy per decision (fJ) | 648 | 700 | 753 | |

The resolution times are the worse of the falling and the rising early edge, from the ck crossing at the port to early at vdd/2. The energy is drawn from vdd over four periods that hold four decisions and two toggles of early, divided by four. The two mismatch samples at tt gave -1.9 ps (tt_mc1) and -3.8 ps (tt_mc2) on that bench.

Each corner of benches/dll_pd_centre.sp took about 130 to 160 s on one thread.

## Not covered

The offset under mismatch was not run on the new bench. ck comes from a source and not from rx_sbd in the centring bench. The resolution times and energy were not rerun.

## Design history

The first detector had equal buffers on both sides. In dll_pd_centre it reported early up to 47 ps after ck at tt, 31 ps at ff and more than 60 ps at ss, because the StrongARM decides that long after its clock crosses. A delay on the stage 2 path was needed.

The delay was first a gate capacitor (nfet, w = 1, l = 5) on each stage 2 buffer midpoint. With the latch then driven directly from on and op, dll_pd_centre gave +9.8 ps at ss, +0.5 ps at tt and -6.9 ps at ff, with 10.6 ps between the flip points after an early and after a late decision at ss. The hysteresis came from the latch, whose input load on on and op depended on its state and which kicked them when it flipped. Two inverters between on, op and the latch brought it under 0.2 ps, and the offsets became +0.1 ps at ss, -6.5 ps at tt and -11.8 ps at ff. The capacitor's delay then changed too little across corners, because the decision time of the comparator changes by a factor of about two between ss and ff. The capacitor was replaced by the transmission gate described above, which gives -2.3, -0.8 and -0.2 ps.

With stage 2's own edges the 1 um transmission gate held stage 2 back too long, and the offset was -19.3 ps at ss, -16.0 ps at tt and -14.5 ps at ff. The gate was widened to lower its resistance. With the 1 um junction areas left on wider gates, dll_pd_centre gave -16.0, -4.6, -2.1 and -4.3 ps at tt for 1, 1.6, 2.2 and 3.5 um, and at ff -7.3 ps for 2.2 um and -8.0 ps for 3 um nfet with 1.5 um pfet or the reverse, so ff does not go below about -7 ps whatever the gate. With junction areas scaled to the width, 2.2 um gives the figures of the table above.

The widened gate was also run at the crossed corners (`make crossed`, doc/crossed_corners.md, schematic). The offset is -33.4 ps at ss and -40 °C, -1.4 ps at ff and 105 °C with 1.71 V, -9.2 ps at ff with high resistors and capacitors and -4.6 ps at ss with low ones, against -47.8, -12.4, -16.2 and -19.4 ps with the 1 um gate in the previous run of `make crossed`. The cold die still leaves stage 2 held back too long. With the kit's met3 resistors in phase_dist's trunk (phase_dist note) the same run gives -33.3, -1.3, -9.1 and -4.5 ps, and the misses at ss and -40 °C and at ff with high passives stand in signoff/pending as crossed:dll_pd:ss_cold and crossed:dll_pd:ff_rc_high.
