bounce: eight DQ and DBI switching together through the package, against a quiet copy of the victim's section
.include ../channel/interposer_4mm.spice

* package, each of the transmit supply and ground
.param lpkg=50p rpkg=0.1
.param tper=1.25n tedge=50p t0=0.5n rsrc=200 rclk=50

vboard vdd_board 0 {vdd}
vquiet vdd_quiet 0 {vdd}
vrx vdd_rx 0 {vdd}
rpkg_vdd vdd_board vdd_bump {rpkg}
lpkg_vdd vdd_bump vdd_tx {lpkg}
rpkg_vss 0 vss_bump {rpkg}
lpkg_vss vss_bump vss_tx {lpkg}

* on-die decoupling, mim on m3 and m4 stacked over 300 x 300 um
xdecap3 vdd_tx vss_tx sky130_fd_pr__cap_mim_m3_1 w=300 l=300
xdecap4 vdd_tx vss_tx sky130_fd_pr__cap_mim_m3_2 w=300 l=300

* ck800 and the serialiser outputs, 11001100 on every pin
* rising edges 2.5 ns apart keep the die's rails ringing in step with the drivers
vck ck_src 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
vckb ckb_src 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tper/2-tedge} {tper})
.param e0={t0+0.75*tper-tedge/2} o0={t0+1.25*tper-tedge/2}
vde de_src 0 pwl(0 0 {e0} 0 {e0+tedge} {vdd} {e0+tper} {vdd} {e0+tper+tedge} 0
+ {e0+2*tper} 0 {e0+2*tper+tedge} {vdd} {e0+3*tper} {vdd} {e0+3*tper+tedge} 0)
vdo do_src 0 pwl(0 0 {o0} 0 {o0+tedge} {vdd} {o0+tper} {vdd} {o0+tper+tedge} 0
+ {o0+2*tper} 0 {o0+2*tper+tedge} {vdd} {o0+3*tper} {vdd} {o0+3*tper+tedge} 0)

* byte on the package, victim dq4 in the middle of the second channel section
xdq0 de_src do_src ck_src ckb_src dq0 far_dq0 vdd_tx vss_tx vdd_rx bounce_chain
xdq1 de_src do_src ck_src ckb_src dq1 far_dq1 vdd_tx vss_tx vdd_rx bounce_chain
xdq2 de_src do_src ck_src ckb_src dq2 far_dq2 vdd_tx vss_tx vdd_rx bounce_chain
xdq3 de_src do_src ck_src ckb_src dq3 far_dq3 vdd_tx vss_tx vdd_rx bounce_chain
xdq4 de_src do_src ck_src ckb_src dq4 far_dq4 vdd_tx vss_tx vdd_rx bounce_chain
xdq5 de_src do_src ck_src ckb_src dq5 far_dq5 vdd_tx vss_tx vdd_rx bounce_chain
xdq6 de_src do_src ck_src ckb_src dq6 far_dq6 vdd_tx vss_tx vdd_rx bounce_chain
xdq7 de_src do_src ck_src ckb_src dq7 far_dq7 vdd_tx vss_tx vdd_rx bounce_chain
xdbi de_src do_src ck_src ckb_src dbi far_dbi vdd_tx vss_tx vdd_rx bounce_chain
xch1 dq0 dq1 dq2 far_dq0 far_dq1 far_dq2 0 interposer_4mm
xch2 dq3 dq4 dq5 far_dq3 far_dq4 far_dq5 0 interposer_4mm
xch3 dq6 dq7 dbi far_dq6 far_dq7 far_dbi 0 interposer_4mm

* quiet copy of the victim's section on a supply with no package
* its neighbours switch as in the byte, so the far-end crosstalk is the same in both
xq3 de_src do_src ck_src ckb_src q3 far_q3 vdd_quiet 0 vdd_rx bounce_chain
xq4 de_src do_src ck_src ckb_src q4 far_q4 vdd_quiet 0 vdd_rx bounce_chain
xq5 de_src do_src ck_src ckb_src q5 far_q5 vdd_quiet 0 vdd_rx bounce_chain
xchq q3 q4 q5 far_q3 far_q4 far_q5 0 interposer_4mm

.subckt bounce_chain de_src do_src ck_src ckb_src pad far vdd vss vdd_rx
rde de_src de {rsrc}
rdo do_src do {rsrc}
rck ck_src ck {rclk}
rckb ckb_src ckb {rclk}
xmux de do ck ckb y vdd vss tx_mux2
xpre y vdd pu_b pd vdd vss tx_predrv
xdrv pu_b pd core vdd vss tx_drv
xpad pad core vdd vss pad
xfar far far_core vdd_rx 0 pad
.ends bounce_chain

.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd_tx) v(vss_tx) v(far_dq4) v(far_q4)
tran 2p 7n 0 6p
wrdata bounce_wave.txt v(vdd_tx) v(vss_tx) v(far_dq4) v(far_q4)
echo "bounce_done = 1"
.endc

.end
