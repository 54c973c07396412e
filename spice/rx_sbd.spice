.subckt rx_sbd inp inn out outb vdd vss

* complementary input pair
* the tails take their gate from the output common mode (cm) and so bias themselves.
* unlike a tail fed from one drain, they stay on while inp sits at a rail.
* lvt for headroom at 1.71 v. vref follows the memory die, 0.855 to 0.945 v, so at ss
* and -40 c each pair has little more than 0.1 v over threshold at one end of that range.
* the pairs are wide to carry their tail current there, or one input state starves and
* the strobe's high time collapses. the n tail is held weak, so that with inp high dn
* and the tail node stay high enough to keep the reference nfet off at ff and -40 c.
xtailp tp cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xtailn tn cm vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpadp dn inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xrefp dp inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.5 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xpadn dn inp tn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xrefn dp inn tn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* load and common-mode sense
* about 9 kohm each at tt, so dp and dn settle in well under one UI
xloadp dp cm vss sky130_fd_pr__res_high_po_0p35 l=8
xloadn dn cm vss sky130_fd_pr__res_high_po_0p35 l=8

* first inverters
* the lvt nfet and the 4 um pfet put the trip point at the pair's common mode,
* so the two chains switch close together and out rises and falls alike
xinv1p_a1 a1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv1n_a1 a1 dn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv1p_a2 a2 dp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinv1n_a2 a2 dp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second inverters
xinv2p_b1 b1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinv2n_b1 b1 a1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv2p_b2 b2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinv2n_b2 b2 a2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* b1/b2 latch, half strength
* the common mode of dn and dp moves with the input level, so the two chains do not trip
* together. the cross-coupled pair drives b1 and b2 apart, so the chain that trips first
* cannot flip its node alone and out and outb switch together. at full strength, with a
* second pair on out and outb, the samplers saw 11 to 15 mv of hysteresis.
xlatp_b1 b1 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatn_b1 b1 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatp_b2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatn_b2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output drivers
* 3/6 for a sampler_bank data replica (about 20 fF) plus 5 fF of wire
xinv3p_out out b1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinv3n_out out b1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xinv3p_outb outb b2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinv3n_outb outb b2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads
cwinp inp vss 3f
cwinn inn vss 2f
cwdp dp vss 1f
cwdn dn vss 1f
cwout out vss 5f
cwoutb outb vss 5f

.ends rx_sbd
