vref_settle: VREF from power-up with the strobe parked by the transmitting die
.include ../channel/interposer_4mm.spice

.param tramp=100n
.csparam vnominal={vdd}

vdd_tx vdd_tx 0 pwl(0 0 {tramp} {vdd})
vdd_rx vdd_rx 0 pwl(0 0 {tramp} {vdd})

* transmitting die, DQS_t parked low and DQS_c high as soon as its supply is up
rt_in 0 t_a 200
xpre_t t_a vdd_tx t_pu_b t_pd vdd_tx 0 tx_predrv
xdrv_t t_pu_b t_pd t_core_tx vdd_tx 0 tx_drv
xpad_t dqs_t_near t_core_tx vdd_tx 0 pad
rc_in vdd_tx c_a 200
xpre_c c_a vdd_tx c_pu_b c_pd vdd_tx 0 tx_predrv
xdrv_c c_pu_b c_pd c_core_tx vdd_tx 0 tx_drv
xpad_c dqs_c_near c_core_tx vdd_tx 0 pad

rquiet quiet_near 0 48
xch dqs_t_near dqs_c_near quiet_near dqs_t_far dqs_c_far quiet_far 0 interposer_4mm
xpad_qn quiet_near quiet_near_core vdd_tx 0 pad
xpad_qf quiet_far quiet_far_core vdd_rx 0 pad

* receiving die
xrpad_t dqs_t_far t_core vdd_rx 0 pad
xrpre_t 0 0 rt_pu_b rt_pd vdd_rx 0 tx_predrv
xrdrv_t rt_pu_b rt_pd t_core vdd_rx 0 tx_drv
xrpad_c dqs_c_far c_core vdd_rx 0 pad
xrpre_c 0 0 rc_pu_b rc_pd vdd_rx 0 tx_predrv
xrdrv_c rc_pu_b rc_pd c_core vdd_rx 0 tx_drv

xvref t_core c_core vref vdd_rx 0 vref_gen
xrx_t t_core vref ck0 ck0b vdd_rx 0 rx_sbd
xrx_c c_core vref ck180 ck180b vdd_rx 0 rx_sbd
* the DQ receiver's input sits low between bursts like DQS_t
xrx_dq t_core vref dq_o dq_ob vdd_rx 0 rx_sbd

.control
set num_threads=1
save v(vref)
tran 1n 1.5u 0 5n uic
meas tran vref_end find v(vref) at=1.5u
let target = vref_end - 1e-3
meas tran settled when v(vref)=$&target rise=last
let vref_settle_ns = (settled - 100e-9) * 1e9
let vref_error_mv = (vref_end - vnominal / 2) * 1e3
echo "vref_settle_ns = $&vref_settle_ns"
echo "vref_error_mv = $&vref_error_mv"
.endc

.end
