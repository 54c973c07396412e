.subckt vref_gen vref vdd vss

* upper string
* four 1p41 segments a side, interleaved in layout, so the ratio tracks and each string stays near 0.2% sigma
xrtop1 vdd tm1 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrtop2 tm1 tm2 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrtop3 tm2 tm3 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrtop4 tm3 vref vss sky130_fd_pr__res_high_po_1p41 l=21.5

* lower string
* same segment and same head orientation as the upper string
xrbot1 vref bm1 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrbot2 bm1 bm2 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrbot3 bm2 bm3 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrbot4 bm3 vss vss sky130_fd_pr__res_high_po_1p41 l=21.5

* decoupling
* equal halves to vdd and vss give the same ratio as the strings at every frequency, so vref follows vdd/2
xcdvdd vref vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcdvss vref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* wire loads
* vref runs about 200 um to the three receivers
cwvref vref vss 20f

.ends vref_gen
