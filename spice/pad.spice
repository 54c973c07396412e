.subckt pad pad core vdd vss

* lower clamp, two grounded-gate esd nfets, each 4 fingers of 18.5 um with 1 um drains
* their drain junctions clamp the pad to vss. the kit n+ diode is not used here because
* ngspice steps its sidewall charge at 0.1 V forward bias and the transient stops.
* two instances give 148 um of drain edge, since the model bin stops at w=105.
xclamp_vss1 pad vss vss vss sky130_fd_pr__esd_nfet_g5v0d10v5 w=74 l=0.55 nf=4
+ ad=37 as=21.46 pd=78 ps=76.32
xclamp_vss2 pad vss vss vss sky130_fd_pr__esd_nfet_g5v0d10v5 w=74 l=0.55 nf=4
+ ad=37 as=21.46 pd=78 ps=76.32

* upper clamp, 5 stripes of 1 x 20 um
* rs_int is given per um2 to match area in um2. the kit default leaves about 6e-12 ohm,
* which stalls the transient as soon as the diode turns on.
xdiode_vdd pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=210 rs_int=600

* pad to core link on met5, 10 squares
rlink pad core sky130_fd_pr__res_generic_m5 w=8 l=80

* wire loads
* 40 x 40 um bond pad on met5
cwpad pad vss 16f
* 8 x 80 um met5 link
cwcore core vss 11f

.ends pad
