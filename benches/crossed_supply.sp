crossed_supply: DQ and strobe sent on the transmitting die's supply and received on the controller's
.include ../channel/interposer_4mm.spice

.param vtx={vdd} vrx={vdd}
.csparam vhigh=1.89 vlow=1.71
.param tper=1.25n ui=0.625n tedge=50p t0=0.5n rsrc=100

vdd_tx vdd_tx 0 {vtx}
vdd_rx vdd_rx 0 {vrx}

* strobe, parked for one cycle, then toggling with dq edge-aligned
vt_in t_src 0 pulse(0 {vtx} {t0+tper} {tedge} {tedge} {ui-tedge} {tper})
vc_in c_src 0 pulse({vtx} 0 {t0+tper} {tedge} {tedge} {ui-tedge} {tper})

* dq 0 0 0 1 0 0 1 1 0 on the same edge grid
vdq_in dq_src 0 pwl(0 0 {t0+3*ui} 0 {t0+3*ui+tedge} {vtx}
+ {t0+4*ui} {vtx} {t0+4*ui+tedge} 0 {t0+6*ui} 0 {t0+6*ui+tedge} {vtx}
+ {t0+8*ui} {vtx} {t0+8*ui+tedge} 0)

* transmitting die
rt_in t_src t_a {rsrc}
xpre_t t_a vdd_tx t_pu_b t_pd vdd_tx 0 tx_predrv
xdrv_t t_pu_b t_pd t_core_tx vdd_tx 0 tx_drv
xpad_t dqs_t_near t_core_tx vdd_tx 0 pad

rc_in c_src c_a {rsrc}
xpre_c c_a vdd_tx c_pu_b c_pd vdd_tx 0 tx_predrv
xdrv_c c_pu_b c_pd c_core_tx vdd_tx 0 tx_drv
xpad_c dqs_c_near c_core_tx vdd_tx 0 pad

rdq_in dq_src dq_a {rsrc}
xpre_dq dq_a vdd_tx dq_pu_b dq_pd vdd_tx 0 tx_predrv
xdrv_dq dq_pu_b dq_pd dq_core_tx vdd_tx 0 tx_drv
xpad_dq dq_near dq_core_tx vdd_tx 0 pad

* channel, aggressors and the strobe's third line parked low
ragg1 agg1_near 0 48
ragg3 agg3_near 0 48
rquiet quiet_near 0 48
xch_dq agg1_near dq_near agg3_near agg1_far dq_far agg3_far 0 interposer_4mm
xpad_a1n agg1_near agg1_near_core vdd_tx 0 pad
xpad_a3n agg3_near agg3_near_core vdd_tx 0 pad
xpad_a1f agg1_far agg1_far_core vdd_rx 0 pad
xpad_a3f agg3_far agg3_far_core vdd_rx 0 pad
xch_dqs dqs_t_near dqs_c_near quiet_near dqs_t_far dqs_c_far quiet_far 0 interposer_4mm
xpad_qn quiet_near quiet_near_core vdd_tx 0 pad
xpad_qf quiet_far quiet_far_core vdd_rx 0 pad

* receiving die, pads with their drivers disabled
xrpad_dq dq_far dq_core vdd_rx 0 pad
xrpre_dq 0 0 rdq_pu_b rdq_pd vdd_rx 0 tx_predrv
xrdrv_dq rdq_pu_b rdq_pd dq_core vdd_rx 0 tx_drv
xrpad_t dqs_t_far t_core vdd_rx 0 pad
xrpre_t 0 0 rt_pu_b rt_pd vdd_rx 0 tx_predrv
xrdrv_t rt_pu_b rt_pd t_core vdd_rx 0 tx_drv
xrpad_c dqs_c_far c_core vdd_rx 0 pad
xrpre_c 0 0 rc_pu_b rc_pd vdd_rx 0 tx_predrv
xrdrv_c rc_pu_b rc_pd c_core vdd_rx 0 tx_drv

xvref t_core c_core vref vdd_rx 0 vref_gen
* start vref's keeper string near its level, or the operating point reports a singular matrix
.nodeset v(vref)={vdd/2} v(xvref.km1)={3*vdd/4} v(xvref.km2)={vdd/4}
xrx_dq dq_core vref dq_o dq_ob vdd_rx 0 rx_sbd
xrx_t t_core vref ck0 ck0b vdd_rx 0 rx_sbd
xrx_c c_core vref ck180 ck180b vdd_rx 0 rx_sbd

* receiver loads
xld_dq dq_o vdd_rx 0 crossed_load
xld_dqb dq_ob vdd_rx 0 crossed_load
xld_ck0 ck0 vdd_rx 0 crossed_load
xld_ck0b ck0b vdd_rx 0 crossed_load
xld_ck180 ck180 vdd_rx 0 crossed_load
xld_ck180b ck180b vdd_rx 0 crossed_load

.subckt crossed_load in vdd vss
* a phase buffer's first inverter and a dll_stage input pair
xbn bout in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xbp bout in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
xsn sout in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp sout in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends crossed_load

.option method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dq_o) v(dq_ob) v(ck0) v(ck180) v(vref)
tran 2p 7n 0 6p
wrdata crossed_nominal.txt v(dq_o) v(dq_ob) v(ck0) v(ck180) v(vref)

* transmitter high, receiver low
alterparam vtx=$&vhigh
alterparam vrx=$&vlow
reset
tran 2p 7n 0 6p
wrdata crossed_txhigh.txt v(dq_o) v(dq_ob) v(ck0) v(ck180) v(vref)

* transmitter low, receiver high
alterparam vtx=$&vlow
alterparam vrx=$&vhigh
reset
tran 2p 7n 0 6p
wrdata crossed_txlow.txt v(dq_o) v(dq_ob) v(ck0) v(ck180) v(vref)
echo "crossed_done = 1"
.endc

.end
