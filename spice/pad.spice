.subckt pad pad core vdd vss

* esd diodes, 5 stripes of 1 x 20 um each, sized to fill 200 fF at mid-swing
xdiode_vss vss pad sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=210
xdiode_vdd pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=100 perim=210

* pad to core link on met5, 10 squares
rlink pad core sky130_fd_pr__res_generic_m5 w=8 l=80

* wire loads
* 40 x 40 um bond pad on met5
cwpad pad vss 16f
* 8 x 80 um met5 link
cwcore core vss 11f

.ends pad
