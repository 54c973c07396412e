.subckt tx_drv pu_b pd pad vdd vss

* pull-up, 28 fingers of 7 um for about 21 ohm at mid-swing
xmp pu_n pu_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=196 nf=28
+ ad=28.42 as=30.45 pd=204.12 ps=218.7

* pull-down, 8 fingers of 6.4 um for about 21 ohm at mid-swing
xmn pd_n pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=51.2 nf=8
+ ad=7.424 as=9.28 pd=53.52 ps=66.9

* series resistors, 7 strips of 186 ohm each for 26.6 ohm
* the strips are written out because ngspice ignores m on an instance nested in a subcircuit
xru1 pu_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xru2 pu_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xru3 pu_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xru4 pu_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xru5 pu_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xru6 pu_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xru7 pu_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xrd1 pd_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xrd2 pd_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xrd3 pd_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xrd4 pd_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xrd5 pd_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xrd6 pd_n pad vss sky130_fd_pr__res_high_po_5p73 l=2
xrd7 pd_n pad vss sky130_fd_pr__res_high_po_5p73 l=2

* wire loads
cwpu_b pu_b vss 6f
cwpd pd vss 3f
cwpu_n pu_n vss 8f
cwpd_n pd_n vss 4f
cwpad pad vss 10f

.ends tx_drv
