.subckt sampler_bank d_p d_n ph0 ph90 ph180 ph270 q0 q90 q180 q270 ck0_o ck90_o ck180_o ck270_o vdd vss

* phase buffers
xbuf0 ph0 ck0_m ck0_o vdd vss sampler_bank_buf
xbuf90 ph90 ck90_m ck90_o vdd vss sampler_bank_buf
xbuf180 ph180 ck180_m ck180_o vdd vss sampler_bank_buf
xbuf270 ph270 ck270_m ck270_o vdd vss sampler_bank_buf

* distribution replica on the data
xrepp d_p dp_r vdd vss sampler_bank_drep
xrepn d_n dn_r vdd vss sampler_bank_drep

* replica buffers on the data
xbufp dp_r dp_m dp_b vdd vss sampler_bank_dbuf
xbufn dn_r dn_m dn_b vdd vss sampler_bank_dbuf

* The samplers decide tens of picoseconds after their clock crosses. This mim delays the
* data by that aperture alone, since the replica in front carries the distribution's delay.
xcp dp_m vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9
xcn dn_m vss sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9

* samplers
xsa0 ck0_o dp_b dn_b q0 vdd vss sampler_bank_sa
xsa90 ck90_o dp_b dn_b q90 vdd vss sampler_bank_sa
xsa180 ck180_o dp_b dn_b q180 vdd vss sampler_bank_sa
xsa270 ck270_o dp_b dn_b q270 vdd vss sampler_bank_sa

* gate load on each clock, part of the clock path that the data delay is centred on
xld0 vss ck0_o vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld90 vss ck90_o vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld180 vss ck180_o vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld270 vss ck270_o vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sampler_bank

.subckt sampler_bank_buf in mid out vdd vss
* small first stage keeps the phase input light
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
* about fanout 4 into the clock net
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends sampler_bank_buf

.subckt sampler_bank_drep in out vdd vss
* phase_dist's driver, drawn with its inner node as short as the distribution's
xna mid in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpa mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xnb out mid vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xpb out mid vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* trunk load
* with the data buffer's input and the drawn wiring, sized so that out follows the far tap
xldn ldo out vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xldp ldo out vdd vdd sky130_fd_pr__pfet_01v8 w=21.7 l=0.15 ad=6.293 as=6.293 pd=43.98 ps=43.98
* the trunk's wire, as a mim so that it tracks the kit's capacitor corner
xcload out vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
.ends sampler_bank_drep

.subckt sampler_bank_dbuf in mid out vdd vss
* The first stage has a weak pfet, so its trip point is low and dp_b and dn_b cross high,
* where the samplers resolve fastest. It is five phase inputs wide, which keeps its mismatch
* small beside that of the drep's first stage. The strong nfet raises the crossing further,
* which shortens the aperture at ss.
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=8.3 l=0.15 ad=2.407 as=2.407 pd=17.18 ps=17.18
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends sampler_bank_dbuf

.subckt sampler_bank_sa ck inp inn q vdd vss

* tail
xtail tail ck vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair at minimum length, its offset divides by the data path's gain
xin1 x1 inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2 x2 inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
* small pfets keep the output nodes light, they only restore the winning side
xnl1 on op x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnl2 op on x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpl1 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpl2 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
* The output precharge is 1 um so that the node that fell recovers before the next
* evaluation. At 0.6 um the drawn outputs kept part of the last decision.
xpc1 on ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc2 op ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x1 and x2 take 2 um, so that the last decision is gone before the next evaluation at ss.
* at 0.42 um they still stood some 0.4 V apart there.
xpc3 x1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4 x2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nand sr latch, q high when on falls
* The strongarm nodes drive the bottom nfet of each nand. Its channel is then inverted
* whatever the stored state, which keeps the last decision from loading one side.
xna1 q qb qn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna2 qn_mid on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa1 q on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1 qb q qb_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2 qb_mid op vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 qb op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sampler_bank_sa
