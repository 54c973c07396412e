pad stacks, small-signal admittance at 30% and 70% of the swing
.include ../spice/lane_rx.spice

vsupply vdd 0 {vdd}
* vref from a parked strobe pair, one leg low and one high
xvref 0 vdd vref vdd 0 vref_gen
* start vref's keeper string near its level, or the operating point reports a singular matrix
.nodeset v(vref)={vdd/2} v(xvref.km1)={3*vdd/4} v(xvref.km2)={vdd/4}

* bare pad, as on the aggressor lines
vpad_lo pad_lo 0 dc {0.3*vdd} ac 1
vpad_hi pad_hi 0 dc {0.7*vdd} ac 1
xpad_lo pad_lo pad_lo_core vdd 0 pad
xpad_hi pad_hi pad_hi_core vdd 0 pad

* transmit pad, driver disabled so only its capacitance is seen
vtx_lo tx_lo 0 dc {0.3*vdd} ac 1
vtx_hi tx_hi 0 dc {0.7*vdd} ac 1
xpad_tx_lo tx_lo tx_lo_core vdd 0 pad
xpre_tx_lo 0 0 tx_lo_pu_b tx_lo_pd vdd 0 tx_predrv
xdrv_tx_lo tx_lo_pu_b tx_lo_pd tx_lo_core vdd 0 tx_drv
xpad_tx_hi tx_hi tx_hi_core vdd 0 pad
xpre_tx_hi 0 0 tx_hi_pu_b tx_hi_pd vdd 0 tx_predrv
xdrv_tx_hi tx_hi_pu_b tx_hi_pd tx_hi_core vdd 0 tx_drv

* receive pad as in the lane, with its disabled driver and rx_sbd
vrx_lo rx_lo 0 dc {0.3*vdd} ac 1
vrx_hi rx_hi 0 dc {0.7*vdd} ac 1
xpad_rx_lo rx_lo rx_lo_core vdd 0 pad
xpre_rx_lo 0 0 rx_lo_pu_b rx_lo_pd vdd 0 tx_predrv
xdrv_rx_lo rx_lo_pu_b rx_lo_pd rx_lo_core vdd 0 tx_drv
xsbd_lo rx_lo_core vref rx_lo_o rx_lo_ob vdd 0 rx_sbd
xld_lo rx_lo_o vdd 0 lane_rx_bufload
xld_lob rx_lo_ob vdd 0 lane_rx_bufload
xpad_rx_hi rx_hi rx_hi_core vdd 0 pad
xpre_rx_hi 0 0 rx_hi_pu_b rx_hi_pd vdd 0 tx_predrv
xdrv_rx_hi rx_hi_pu_b rx_hi_pd rx_hi_core vdd 0 tx_drv
xsbd_hi rx_hi_core vref rx_hi_o rx_hi_ob vdd 0 rx_sbd
xld_hi rx_hi_o vdd 0 lane_rx_bufload
xld_hib rx_hi_ob vdd 0 lane_rx_bufload

* the grid must match the channel sweep of model/pda.py
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin $&pad_points $&pad_f_step $&pad_f_stop
wrdata pad_load.txt i(vpad_lo) i(vpad_hi) i(vtx_lo) i(vtx_hi) i(vrx_lo) i(vrx_hi)
echo "pad_load_done = 1"
.endc

.end
