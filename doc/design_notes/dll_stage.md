# dll_stage

## Design

Each stage holds two identical single-ended paths, in_t to out_t and in_c to out_c. They are not cross-coupled. The complementary inputs and equal loads keep the outputs complementary, and ph90 and ph270 are each taken from the rising edge of their own path.

A path is two current-starved inverters (nodes a and b) followed by a two-inverter output buffer, so it is non-inverting. Each starved inverter has a stacked input pair and rail-tied starve devices three times as wide, which set the current. Both a and b carry the same 5-bit binary load bank. An input edge of either polarity therefore passes one rising and one falling loaded node, and both edges of the path are starved alike.

The load bank is binary-weighted MOS gate capacitance (nfet_01v8, 0.75 um by 0.75 um a unit, 1 to 16 units) switched on the gate side by an NMOS switch whose gate is the code bit. The switch passes the node only up to about vdd - Vt. At the slow corner the higher threshold hides more of the load, and the gate capacitance inverts later, so the delay added per code is nearly the same at every corner (ss/ff ratio near 1.3 against 2.7 for a MIM bank). This keeps the top of the slow curve short enough for both loaded nodes to swing fully within a half period. The delay is linear in the code, with a slope from 7.7 ps a code at ff to 9.4 ps at ss.

The switches are built from 0.42 um fingers with shared drains. xsw0 is a single finger, and xsw1 to xsw4 are 1, 2, 4 and 8 copies (m) of a two-finger device, so there is one drain for every two units. The input pairs have two fingers. The off-state drain junctions of the bank set most of the code-0 delay, so the shared drains are what bring code 0 under 290 ps at ss.

A 30 um by 30 um kit MIM capacitor (about 1.8 pF) decouples vdd to vss in every stage. The stage delay moves about 1.1% for 1% of supply (tt, code 15, stage 1, 1.8 V against 1.818 V).

## Ports

| Port | Direction | Description |
|---|---|---|
| in_t, in_c | input | complementary clock, ck0 and ck180 for stage 1, ph90 and ph270 for stage 2 |
| code0 .. code4 | input | static CMOS delay code, code4 is the MSB |
| out_t, out_c | output | in_t and in_c delayed, full CMOS levels |
| vdd, vss | supply | vdd_dqs and ground |

| Input | Load per stage | Source |
|---|---|---|
| in_t, in_c | 7.6 fF | charge for one full rising swing through 100 ohm, the same at tt, ss and ff |
| code4 | 25 fF | charge on a code4 step at tt |
| code3, code2, code1, code0 | 12.5, 6.3, 3.1, 1.6 fF | scaled from code4 by switch width, not simulated |

## Devices

| Instance | Device | Size (um) | Reason |
|---|---|---|---|
| xastp, xbstp | pfet_01v8 | w = 12, l = 0.15 | p starve device, gate at vss |
| xainp, xbinp | pfet_01v8 | w = 4, l = 0.15, nf = 2 | input, two fingers to halve the node drain |
| xainn, xbinn | nfet_01v8 | w = 2, l = 0.15, nf = 2 | input |
| xastn, xbstn | nfet_01v8 | w = 6, l = 0.15 | n starve device, gate at vdd |
| xmidp, xmidn | pfet_01v8, nfet_01v8 | w = 2 and 1 | light load on node b, p/n 2:1 |
| xoutp, xoutn | pfet_01v8, nfet_01v8 | w = 6 and 3 | drives the sampler phase input |
| xsw0 | nfet_01v8 | w = 0.42 | gate-side load switch |
| xsw1 .. xsw4 | nfet_01v8 | w = 0.84, nf = 2, m = 1, 2, 4, 8 | gate-side load switch, shared drain |
| xcap0 .. xcap4 | nfet_01v8 | w = l = 0.75, m = 1 .. 16 | load unit, source, drain and body at vss |
| xdecap | cap_mim_m3_1 | w = l = 30 | supply decoupling |

Estimated wire loads are 2 fF on a and b, 1 fF on the buffer midpoint and 3 fF on each output.

## Results

The figures come from benches/dll_curve.sp on the schematic (`build/dev` runs of the bench at tt, ss and ff, one thread each). Two stages run in series as in the lane, with the same code on both. The inputs are an 800 MHz complementary clock with 60 ps edges through 100 ohm. Each stage is loaded by the devices it drives in the byte. Stage 1 drives stage 2 and the input stage of a phase_dist on each output. Stage 2 drives the input inverter of a dll_pd phase buffer, which has the same devices as the phase_dist input, and a copy of a stage input, so both stages carry the same load. ck0 and ck180 also carry a phase_dist input, and ck180 carries the detector's clock buffer. Delays are taken at vdd/2 on the true path, and a stage delay is the mean of its rising and falling delays. model/dll.py reads the bench output, gives the figures and writes the two stage delays per code as a table (one `#` comment line, then 32 lines of code, stage 1 and stage 2 in ps), which tb/dll_train_tb.sv reads.

| Figure | ss | tt | ff | Limit |
|---|---|---|---|---|
| stage 1 code 0 (ps) | 236.0 | 183.8 | 144.9 | |
| stage 2 code 0 (ps) | 240.9 | 184.6 | 143.0 | |
| dll_min_ps | 240.9 | 184.6 | 144.9 | ≤ 290 at ss, twice below 625 at every corner |
| stage 1 code 31 (ps) | 524.0 | 452.3 | 381.1 | |
| stage 2 code 31 (ps) | 531.4 | 454.6 | 380.3 | |
| dll_max_ps | 524.0 | 452.3 | 380.3 | ≥ 340 at ff |
| dll_step_ps | 10.3 | 9.0 | 8.2 | ≤ 25 at ss |
| dll_nonmonotonic | 0 | 0 | 0 | 0 |
| first code with both stages ≥ 625 ps (model/dll.py lock_code) | 8 | 16 | 23 | |
| code nearer the half period (model/dll.py held_code) | 8 | 15 | 22 | |
| both stages at the held code (ps) | 626.5 | 623.2 | 619.2 | |
| both stages at the held code minus 2 and plus 2 (ps) | 587.7, 665.6 | 587.6, 659.0 | 587.7, 650.8 | |

Every rising and every falling delay also rises with the code on its own (smallest edge step 5.9 ps, at ss). The rising and falling delays of a stage differ by at most 19.6 ps at any code and corner. At code 31 the two stages add to 1055 ps at ss, below the three-half-period region that starts at 1250 ps, so the search from code 0 cannot meet a false lock at any corner.

The two stages now differ by 2 to 7 ps at the same code. Stage 2's input edges come from stage 1 instead of the 100 ohm source.

| Output edge, 20% to 80% (ps) | ss | tt | ff |
|---|---|---|---|
| stage 1 out_t rise / fall | 52 / 44 | 43 / 34 | 35 / 28 |
| stage 2 out_t rise / fall | 56 / 48 | 46 / 37 | 38 / 30 |

The edge times above and the supply current (0.51 mA for both stages at tt and code 0) were measured with the earlier switches and the estimated capacitive loads, and were not rerun. One corner of the bench took 160 to 230 s on one thread on a shared machine.

## Not covered

The mismatch samples (tt_mc1, tt_mc2) were not run on this block. The input edges of stage 1 are the bench source, not rx_sbd (benches/dll_loop.sp and benches/rx_skew.sp drive the stages from rx_sbd).

The curve bench drives the stages with pulses of half a period. benches/strobe_train.sp drives them from the strobe receivers with the memory die on its own supply. With the earlier rx_sbd sizing, at ss, 1.71 V and -40 °C with high resistors and capacitors and the memory die at 1.89 V, ck0 and ck180 were high for only 117 to 126 ps, stage 2 passed none of these pulses, and training ended late at code 0 (`make crossed-train` at commit 326b37c, schematic). With the widened receiver the pulses are 524 to 536 ps there and training locks in 164 word clocks at codes 13 and 13 (`make crossed-train` at commit 0b24673, doc/crossed_training.md).

## Design history

A MIM load bank (1 um by 1 um units switched at the bottom plate) on two starved nodes was tried first on a single-path development bench. The MIM unit is 3.5 fF at ss and 2.0 fF at ff because its edge term moves with the corner, so the delay per code was 2.7 times larger at ss than at ff. Reaching 340 ps at ff then put the slow top codes near 900 ps, where the nodes no longer swung fully and the measurements above code 16 failed. The fix was MOS gate capacitance, whose added delay changes far less across the corners.

MOS caps switched at their source and drain left the gate-to-body capacitance on the node when off, which raised code 0 to 476 ps at ss on the same bench. The switch was moved to the gate side.

Four starved nodes were tried to keep the swing full at the slow top codes. The intrinsic load of four nodes put code 0 at 330 ps at ss. With the gate-side MOS bank the slow top codes stay near 550 ps, so two nodes swing fully and were kept.

The first dll_curve runs gave stage 2 a code-0 delay of 297 ps at ss, above the 290 ps limit. Wider starve devices brought it only to 280 ps, and the same stage without its banks measured 210 ps, which showed that the off-state switch junctions cost about 70 ps. The switches were then redrawn as one finger per unit with shared drains and the input pairs as two fingers, which brought stage 2 to 258.5 ps.

A 3:1 first output inverter was tried to balance rising and falling delays at ff. It moved the trip point on the slow node b and opened a rise-to-fall difference of 63 ps at ss code 31, so the 2:1 inverter was kept.

The first bench measured stage 2 from a trigger placed exactly on the stage 1 crossing, and ngspice took the crossing one period later, which gave delays near -1000 ps. Every crossing is now found on its own with a `when` measure and the delays are their differences.

The switches xsw2, xsw3 and xsw4 were first drawn as single devices with 4, 8 and 16 fingers of 0.42 um. In a single-device operating point with the corner headers, ngspice started without the project's start-up settings (`ngbehavior=hsa`, `ng_nomodcheck`) stopped on the kit model's BSIM4 parameter check (for example "Pclm = -0.0652477 is not positive" for w = 1.68, nf = 4 at ss). The 16-finger switch failed at every corner and the 4- and 8-finger switches failed at ss. With those settings the same devices ran without a message, which is how the earlier curve was obtained. The upper switches were redrawn as copies of the two-finger xsw1 device (m = 2, 4 and 8), which keeps the drain area of the old layout. Every device of the block then passed a single-device operating point at tt, ss and ff both with and without those settings. The dll_curve bench was rerun at the three corners, and the figures above are from that run. The top code moved by 3 to 8 ps, code 0 did not move, and the tt lock code went from 15 to 14.

The byte's nine sampler banks were first hung on ph90 and ph270 directly (eight more bank phase inputs and 60 fF of route at code 14), which moved stage 1 from 296.3 to 389.2 ps while stage 2 stayed at 333.7 ps, about 28 ps off quadrature after lock. Each phase now goes through a phase_dist whose input is one bank phase input, and stage 2 carries the same devices as stage 1. The bench's 15 fF and 10 fF capacitors were replaced by those devices, and the curve above was rerun at the three corners. Stage 1 and stage 2 now agree within 7 ps at every code.
