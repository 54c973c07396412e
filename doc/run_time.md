# Run time

The lane's two bursts run as two ngspice processes side by side, each starting with `uic` from the parked
state, which a third run of the same deck finds once beside the block benches (before training): without it
each process spent 2 to 7 minutes in gmin, source and transient stepping before its first time step, and at
ff on the extracted bank that search ended in a state where the transmit serialisers shifted out stale bits
(lane note, Stale bits at ff on the extracted sampler bank). Every node has 10 Gohm to ground so that the
dynamic nodes of the serialisers and deserialisers have a DC path. The channel is a lossless line per
conductor between lumped lossy ends, the solver is KLU, every source corner lies on a UI/32 grid, the idle
time is trimmed, rx_deser4 has 206 transistors, and the truncation and charge tolerances are looser (checked
against runs at the defaults in the lane note). The DLL curve, the detector's centring and the DLL loop bench
take 5 ps largest steps, and the receive jitter bench sweeps its bias in 10 mV points. In the lane the
training benches run beside the DLL curve, and in the model the receive skew bench, the longest, starts at
the curve's held code once the loop bench shows the detector deciding normally, and is taken if training
holds that code.

| Lane | tt | ss | ff |
|---|---|---|---|
| single-bench runs, CPU seconds per compared bit (parked run included) | 5.7 | 4.6 | 10.3 |
| single-bench runs, transient wall, two runs side by side (s) | 387 | 307 | 646 |
| single-bench runs, whole lane bench, wall (min) | 8.7 | 9.5 | 15.4 |
| CI run of 44713ac, CPU seconds per compared bit | 6.2 | 5.4 | 12.7 |
| CI run of 44713ac, transient wall (s) | 680 | 657 | 1015 |
| CI run of 44713ac, whole lane bench, wall (min) | 14.6 | 14.1 | 22.2 |
| CI run of 05e7f10, CPU seconds per compared bit | 6.3 | 5.9 | 15.0 |
| CI run of b738c8e, CPU seconds per compared bit | 4.6 | 4.1 | 10.4 |
| CI run of b738c8e, transient wall (s) | 556 | 510 | 613 |
| CI run of b738c8e, whole lane bench, wall (min) | 12.1 | 11.4 | 21.1 |
| CI run of 7435e37 (extracted bank, `uic` start), CPU seconds per compared bit | 4.9 | 5.1 | 10.8 |
| CI run of 7435e37, transient wall (s) | 527 | 470 | 530 |
| CI run of 7435e37, whole lane bench, wall (min) | 11.5 | 12.0 | 20.9 |
| single-bench runs of 877b672 (self-starting divider), CPU seconds per compared bit | 7.5 | 7.3 | 15.1 |
| single-bench runs of 877b672, transient wall (s) | 489 | 415 | 799 |
| single-bench runs of 877b672, whole lane bench, wall (min) | 10.6 | 9.4 | 20.5 |

The single-bench runs are `signoff sim signoff/dq_slice.toml lane --corner C` on the schematic, listed with
their conditions in the lane note. The first lane's deck took 1170, 1161 and 1710 s a corner on its own
machine, and under signoff here it had not finished at tt after 40 minutes. At tt and ss the transient now
takes 6.5 and 5.1 minutes side by side, inside the aim of about 7 minutes a corner, and at ff 10.8 minutes,
outside it: there the fast models at -40 °C need twice the Newton iterations per time point of tt, which the
block benches at ff do not show. The outputs of the 45 dummy loads, which drive nothing and swing in a few
picoseconds, take a quarter of the iterations there; the rest of the excess was not traced (lane note).

The single-bench runs of 877b672 were made on the extracted bank, one corner at a time, with other runs on the machine (load 5 to 8). They carry the self-starting tx_clkdiv, whose start adds 8.75 ns to each part's transient (lane note, Divider start), so each part now stops at 66.5 to 67.3 ns against about 58 ns. The added first 8.75 ns hold 11 to 14% of each part's time points at tt, ss and ff, because only the transmit chains switch there. Each new divider also holds 108 transistors where the reset-released one held 53, 165 more in the lane's 2022. To measure the cost, the lane of f7e664e (reset-released divider) and the lane of 877b672 were run at tt one after the other on a machine loaded to 1 to 3.

| Lane at tt, load 1 to 3 | f7e664e | 877b672 |
|---|---|---|
| Newton iterations, the two parts | 18,489 and 21,315 | 20,889 and 23,459 |
| time points, the two parts | 3,953 and 4,598 | 4,564 and 5,110 |
| transient, wall and CPU | 294 s, 549 s | 408 s, 757 s |
| CPU per compared bit, parked run included | 4.5 s | 6.2 s |
| whole bench, wall | 6.3 min | 8.3 min |

The start costs 11% more iterations and 13% more time points, and the transient's CPU rose by 38%. The rest of the rise is the cost of an iteration, 16.8 against 13.4 ms, of which the larger dividers explain about a third. The machine's load was not held fixed between the two runs. The lane at ff stays CI's slowest bench, at 20.5 minutes whole in the single-bench run above (20.9 minutes in the CI run of 7435e37).

CI took 1622 s (27.0 minutes) on 8 cores for commit 7435e37, with an empty HOME on a fresh clone and
nothing else running on the machine: 2.3 minutes of tests and the layout, 21 minutes for the dq_slice rows,
whose slowest bench was the lane at ff (20.9 minutes, of which 6.7 minutes in its parked-state run and
8.8 minutes in the two bursts' runs side by side, with the model benches 15.8 to 17.2 minutes a corner
beside it), and 3.8 minutes for its three faults. signoff/sampler_bank.toml ran beside it (DRC, LVS,
extraction, the instant bench at three corners in 688 s and its fault). CI is inside its aim of 30 minutes in
this run, with 3 minutes to spare. A second run on a fresh clone of 826773c, whose later commits change only
documents, the pending list's reasons and the lane-cold record, gave every row the same value in 1614 s. The run before it, of commit f844433 (the drawn bank with the bursts
still searching their own operating point), stopped the lane at ff on a deserialiser that loaded a cycle
early and took 1928 s. On the schematic, the CI run of b738c8e took 1589 s. In CI up to 15 ngspice runs share
the 8 cores before training, so each lane transient there takes longer than in the single-bench runs.

## CI run of d212311

`.ci/run` on a fresh clone of commit d212311 with an empty HOME passed in 79.4 minutes on 8 cores and used 460.9 CPU
minutes (the user and system time of all its children). The flow had 4 of the 8 cores (CHECK_FLOW_CORES = 4) and took
4094 s; every other bench had ended about 20 minutes before it, and the faults, which follow the spec check, ran
after it for 6 minutes. The lane at ff was the slowest bench of the configurations (ngspice 1299 s wall, 18.9 CPU
seconds a compared bit). The table gives the CPU minutes of each part, from `python3 -m sim.cpu_record`, which
sampled every process working in the clone once a second (458.3 CPU minutes sampled; a process shorter than a
second is missed). The tests and everything else include a sweep (`make sweep` on this run's model logs, a few CPU
minutes) that ran in the same clone beside the flow.

| Part of the run | CPU minutes |
|---|---|
| flow (`make flow` on 4 cores) | 138.5 |
| dq_slice lane at tt | 22.4 |
| dq_slice lane at ss | 23.2 |
| dq_slice lane at ff | 46.5 |
| dq_slice model at tt | 20.3 |
| dq_slice model at ss | 20.9 |
| dq_slice model at ff | 23.3 |
| dq_slice clkdiv at tt | 8.4 |
| dq_slice clkdiv at ss | 8.2 |
| dq_slice clkdiv at ff | 9.9 |
| dq_slice instant at tt | 9.6 |
| dq_slice instant at ss | 9.0 |
| dq_slice instant at ff | 9.2 |
| dq_slice sampler, three corners and 16 mismatch samples at tt | 49.3 |
| dq_slice logic | 0.09 |
| dq_slice fault dll_pd_swapped_inputs | 8.22 |
| dq_slice fault rx_sbd_reference_size | 7.50 |
| dq_slice fault dbi_inverts_at_four | 0.07 |
| sampler_bank instant at tt | 11.1 |
| sampler_bank instant at ss | 10.9 |
| sampler_bank instant at ff | 11.3 |
| sampler_bank drc, lvs, extraction and fault | 0.35 |
| tests and everything else | 10.1 |

The configurations took about 300 CPU minutes and the flow 138, so CI needs at least 55 minutes on 8 cores even
perfectly packed, and more than three hours on a machine with 2 cores. After this run `make check` gives the flow
every core again (CHECK_FLOW_CORES = FLOW_CORES), as in the CI run of f7e664e, which passed in 3082 s; no CI run with
that change on the present tree has finished. The longest benches to cut next are the flow, the lane at ff and the
model benches.

## CI run of b9d1f5b

`.ci/run` on a fresh clone of commit b9d1f5b with an empty HOME passed in 58.0 minutes on 8 cores and used 346.5 CPU
minutes (the user and system time of all its children; 340.7 sampled by `python3 -m sim.cpu_record`). The flow had
every core beside the configurations (CHECK_FLOW_CORES = FLOW_CORES) and took 2989 s and 100.6 CPU minutes; the
spec check of signoff/dq_slice.toml took 2988 s and its faults 265 s after it. A 5-thread run of the same flow (the
last row of the flow table below) shared the machine for the first 43 minutes of this run. Everything but the flow
took 240.8 sampled CPU minutes, against 319.8 in the run of d212311, where the flow's share was smaller and its run
longer; how much of that difference is the machine's load was not measured.

| Part of the run | CPU minutes |
|---|---|
| flow (`make flow` on 8 cores) | 100.0 |
| dq_slice lane at tt | 17.7 |
| dq_slice lane at ss | 18.2 |
| dq_slice lane at ff | 37.0 |
| dq_slice model at tt | 16.0 |
| dq_slice model at ss | 15.6 |
| dq_slice model at ff | 18.0 |
| dq_slice clkdiv at tt | 6.7 |
| dq_slice clkdiv at ss | 6.8 |
| dq_slice clkdiv at ff | 7.8 |
| dq_slice instant at tt | 7.3 |
| dq_slice instant at ss | 7.1 |
| dq_slice instant at ff | 7.6 |
| dq_slice sampler, three corners and 16 mismatch samples at tt | 35.9 |
| dq_slice logic | 0.06 |
| dq_slice fault dll_pd_swapped_inputs | 5.96 |
| dq_slice fault rx_sbd_reference_size | 4.58 |
| dq_slice fault dbi_inverts_at_four | 0.06 |
| sampler_bank instant at tt | 8.2 |
| sampler_bank instant at ss | 8.0 |
| sampler_bank instant at ff | 8.3 |
| sampler_bank drc, lvs, extraction and fault | 0.3 |
| tests and everything else | 3.6 |

After it, the release run of signoff/dq_slice.toml in the same clone (every bench but the flow, which it read from
this run) took 36.0 minutes and 222.1 CPU minutes, beside the release run of signoff/sampler_bank.toml.

CI stays over its 30-minute aim: the 341 sampled CPU minutes need at least 43 minutes on 8 cores even perfectly
packed, and more than two and a half hours on a machine with 2 cores, over its two-hour limit. The flow, the lane at
ff and the sampler's mismatch samples are the longest parts to cut next.

## CI run of 7f2bc2c

`.ci/run` on a fresh clone of commit 7f2bc2c with an empty HOME, with nothing else running on the machine, passed in
23.4 minutes on 8 cores and used 150.9 CPU minutes (the user and system time of all its children; 147.5 sampled by
`python3 -m sim.cpu_record`). The flow had every core beside the configurations and took 1185 s; the spec check of
signoff/dq_slice.toml took 1184 s and its faults 123 s after it, and signoff/sampler_bank.toml's spec check 520 s. By
the file times of their run folders the lane took 10.1, 9.8 and 14.2 minutes at tt, ss and ff, and the model 11.6,
11.5 and 12.6 minutes, against their 60-minute limits. The CI run of def2aee, the commit before, which differs only
in the datasheet and design review, took 27.9 minutes and 185.5 CPU minutes (user and system time, not sampled by
bench) with the machine to itself; the difference between the two runs was not traced.

| Part of the run | CPU minutes |
|---|---|
| flow (`make flow` on 8 cores) | 51.2 |
| dq_slice lane at tt / ss / ff | 8.9 / 8.4 / 14.7 |
| dq_slice model at tt / ss / ff | 6.3 / 6.2 / 7.1 |
| dq_slice clkdiv at tt / ss / ff | 2.5 / 2.3 / 2.8 |
| dq_slice instant at tt / ss / ff | 2.6 / 2.5 / 2.7 |
| dq_slice sampler, three corners and 16 mismatch samples at tt | 12.7 |
| dq_slice logic | 0.02 |
| dq_slice faults dll_pd_swapped_inputs / rx_sbd_reference_size / dbi_inverts_at_four | 2.64 / 1.86 / 0.03 |
| sampler_bank instant at tt / ss / ff | 3.4 / 3.5 / 3.6 |
| sampler_bank drc, fault and cells | 0.14 |
| tests | 0.4 |
| everything else | 1.0 |

Against the CI run of b9d1f5b, each bench took a third to a half of its CPU minutes there and the flow about half
(51.2 against 100.0), with the same flow configuration; that run shared the machine with a separate 5-thread flow for its first
43 minutes, and how much of the difference that load explains was not measured. CI is inside its 30-minute aim.
On a machine with 2 cores the 150.9 CPU minutes need at least 75.5 minutes even perfectly packed; CI was not run
on 2 cores. The flow's 51.2 CPU minutes stay over the goal of 40 (ci:flow_cpu_minutes).

## OpenROAD flow

| Run of `make flow` | Cores | Wall time (s) | Detailed routing (s) | Violations after the first routing pass | CPU (min) | Load, 1-minute mean / highest |
|---|---|---|---|---|---|---|
| commit 7972f19, 45% utilisation, write pins on one edge | 4 | 3860 | 3030 | 9,370 | not recorded | not recorded |
| RTL of 7039a33, 30% utilisation, pins placed by the flow | 4 | 2854 | 1766 | 8,549 | not recorded | not recorded |
| commit 0956973, 30% utilisation, pins placed by the flow (the configuration then) | 4 | 2808 | 1884 | 8,435 | 138.3 | 5.6 / 9.0 |
| commit 0956973, the same configuration | 2 | 4572 | 3175 | 8,435 | 136.5 | 5.9 / 7.9 |
| commit 0956973, 52% utilisation, density add-on 0.2, aspect ratio 0.6, controller ports on the top edge and analog ports on the bottom edge, met1 at 0.6 in global routing (not kept) | 2 | 4710 | 3153 | 6,470 | 141.2 | 5.8 / 7.9 |
| commit af836a8 as it stood | 2 | 4268 | 3151 | 8,435 | 131.0 | 6 to 8 threads busy |
| af836a8, routing from met2 (stopped after the first pass) | 2 | not finished | first pass 1876 | 37,827 | not finished | 6 to 8 threads busy |
| af836a8, placer target density 0.40 | 2 | 3695 | 2663 | 7,418 | 112.4 | 6 to 8 threads busy |
| af836a8, density 0.40, met1 at 0.6 in global routing, the first route on stored access points, a 20% antenna margin after global routing, antenna reroutes in route.tcl | 3 | 2432 | 1291 | 5,240 | 96.3 | 8 threads busy |
| b9d1f5b, the committed configuration (as the row above without the antenna margin) | 5 | 2878 | 1854 | 5,256 | 91.1 | beside the CI run of b9d1f5b |

The CPU minutes are the sum of the user and system times on the CPU lines of the stage logs (from commit af836a8 on, of every process of `make flow`, from `python3 -m sim.cpu_record`), and the load is the machine's, sampled every 30 s, with the runs of this table counted in it. No run of this table had the machine to itself: the runs of 0956973 shared it with two to three ngspice processes, and the runs of af836a8 were made side by side, each on its own copy of the tree, with 6 to 8 threads busy in all, so their wall times are not comparable with each other; the last row ran beside CI. The runs of commit 0956973 are the first after the release of tx_clkdiv went (R49), so no timing repair runs to its limit in them.

In the run of af836a8 as it stood, pin access ran three times: in global routing (15.0 CPU minutes), before detailed routing's first route (13.9) and after its antenna repair (18.3, for 22 diodes), because detailed routing computes it again although global routing stores every pin's access points in the database. The first route's six passes took 57.0 CPU minutes (8,435 violations after the first pass, about half of them met1 shorts) and the reroute after the antenna repair 8.6. Global placement took 3.4, and synthesis, floorplan, clock tree and the final report 5 together.

The design note of the logic (Flow run time) gives every attempt with its rows and what each change did. Kept: the placer's target density at 0.40 (112.4 against 131.0 CPU minutes, first pass 7,418 violations), met1 at 0.6 in global routing (about 5 CPU minutes more in global routing, the first route 33.5 against 49.7 CPU minutes), and the first detailed route on the access points that global routing stored (-no_pin_access, one pin access less, 11 to 14 CPU minutes; a route from the same global route gives the same violations after each pass with and without it), with the antenna repair's reroutes in flow/route.tcl, since a reroute with -no_pin_access aborts on the new diodes. Not kept: routing from met2 (37,827 violations after an hour of CPU in the first pass) and a 20% antenna margin after global routing (as many diodes after detailed routing as without it). The committed configuration takes 91.1 CPU minutes in that run (51.2 in the CI run of 7f2bc2c, with the machine to itself), against the goal of 40, which it does not reach. An analysis of a smaller logic (attempt 8, no flow run) finds that 40 CPU minutes would need less than half the logic, with the nine read FIFOs a third of its flip-flops, so the goal stands unmet in signoff/pending (ci:flow_cpu_minutes).

`make check` gives the flow every core (CHECK_FLOW_CORES = FLOW_CORES), beside the configurations.

## CI runs with the flow

The CI run of commit f8087a1 (a fresh clone with an empty HOME) started the flow on all 8 cores beside the signoff configurations, while a release run of signoff/sampler_bank.toml, and from its 30th minute a release run of signoff/dq_slice.toml, ran on the same machine. The model bench at each corner, which took 16 to 17 minutes in the CI runs before the flow, passed its 30-minute limit, and the run was stopped once that was seen, with the flow in detailed routing after 50 minutes. The lane passed at every corner in it, with the same figures as the CI run of 8010375. The model bench has a 60-minute limit since commit 8976b00, as the lane has.
