.subckt tx_predrv a oe pu_b pd vdd vss

* enable
xnoe oe_b oe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpoe oe_b oe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input, shared by both legs
* p/n ratio sets the rise and fall delay match at the pad
xnin a_b a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpin a_b a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* pull-up leg
* the series pair is the slow turn-on edge, the 14 um pull-down the fast turn-off
xpua pu_nor a_b pu_s vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.438 pd=26.16 ps=39.24
xpuo pu_s oe_b vdd vdd sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=4 ad=3.625 as=5.438 pd=26.16 ps=39.24
xnua pu_nor a_b vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
xnuo pu_nor oe_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pu_b stage, 56 um p for a fast release of the pull-up
xnuf pu_b pu_nor vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpuf pu_b pu_nor vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 nf=8 ad=8.12 as=10.15 pd=58.32 ps=72.9

* pull-down leg
* the series pair is the slow turn-on edge, the 8 um pull-up the fast turn-off
* w=6 nf=2 is avoided: that geometry stops ngspice with a model fault at ff
xnda pd_nand a_b pd_s vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xndo pd_s oe vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpda pd_nand a_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpdo pd_nand oe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pd stage, sized for about 75 fF of driver gate
xndf pd pd_nand vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xpdf pd pd_nand vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* wire loads
cwa a vss 1f
cwoe oe vss 2f
cwoe_b oe_b vss 1f
cwa_b a_b vss 2f
cwpu_nor pu_nor vss 2f
cwpu_b pu_b vss 8f
cwpd_nand pd_nand vss 2f
cwpd pd vss 5f

.ends tx_predrv
