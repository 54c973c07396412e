.subckt vref_gen dqs_t dqs_c vref vdd vss

* strobe legs
* four 1p41 segments a leg, interleaved in layout, so the two legs match to about 0.2% sigma.
* about 21 kohm a leg keeps the parked strobe's current near 43 ua, a few mv off the pad's levels.
xrt1 dqs_t tm1 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrt2 tm1 tm2 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrt3 tm2 tm3 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrt4 tm3 vref vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrc1 dqs_c cm1 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrc2 cm1 cm2 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrc3 cm2 cm3 vss sky130_fd_pr__res_high_po_1p41 l=21.5
xrc4 cm3 vref vss sky130_fd_pr__res_high_po_1p41 l=21.5

* keeper
* holds vref near vdd/2 while no die drives the strobe (power-up, turnaround).
* about 540 kohm a side, so crossed supplies pull vref only 1/27 of the way to this die's vdd/2.
xrkup1 vdd km1 vss sky130_fd_pr__res_xhigh_po_0p35 l=36
xrkup2 km1 vref vss sky130_fd_pr__res_xhigh_po_0p35 l=36
xrkdn1 vref km2 vss sky130_fd_pr__res_xhigh_po_0p35 l=36
xrkdn2 km2 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=36

* filter
* both halves go to vss, because the pad levels are set by the transmitting die and
* this die's vdd must not reach vref through the capacitance
xcd1 vref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcd2 vref vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* wire loads
* vref runs about 200 um to the three receivers, each leg about 100 um from its strobe pad
cwvref vref vss 20f
cwdqs_t dqs_t vss 10f
cwdqs_c dqs_c vss 10f

.ends vref_gen
