.subckt phase_dist in tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 vdd vss

* input stage
* same devices as a sampler_bank phase input, so the receiver or dll stage sees one bank as before
xna mid in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpa mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
cwin in vss 2f
cwmid mid vss 2f

* trunk driver
* about fanout 4 into nine phase inputs (63 fF) and the trunk (60 fF), two fingers to halve the drain
xnb tap0 mid vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xpb tap0 mid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* trunk
* the driver sits at the byte's middle with tap0, and met3 at 0.8 um runs 150 um each way to four
* banks a side at 37.5 um pitch. each 37.5 um segment is a kit met3 resistor and 7.5 fF
* (0.2 fF/um with both neighbours), split half to each end.
cw0 tap0 vss 7.5f
rw1 tap0 tap1 sky130_fd_pr__res_generic_m3 w=0.8 l=37.5
cw1 tap1 vss 7.5f
rw3 tap1 tap3 sky130_fd_pr__res_generic_m3 w=0.8 l=37.5
cw3 tap3 vss 7.5f
rw5 tap3 tap5 sky130_fd_pr__res_generic_m3 w=0.8 l=37.5
cw5 tap5 vss 7.5f
rw7 tap5 tap7 sky130_fd_pr__res_generic_m3 w=0.8 l=37.5
cw7 tap7 vss 3.75f
rw2 tap0 tap2 sky130_fd_pr__res_generic_m3 w=0.8 l=37.5
cw2 tap2 vss 7.5f
rw4 tap2 tap4 sky130_fd_pr__res_generic_m3 w=0.8 l=37.5
cw4 tap4 vss 7.5f
rw6 tap4 tap6 sky130_fd_pr__res_generic_m3 w=0.8 l=37.5
cw6 tap6 vss 7.5f
rw8 tap6 tap8 sky130_fd_pr__res_generic_m3 w=0.8 l=37.5
cw8 tap8 vss 3.75f
.ends phase_dist
