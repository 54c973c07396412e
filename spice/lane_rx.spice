.subckt lane_rx dq dqs_t dqs_c gate code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ w0_0 w0_1 w0_2 w0_3 w90_0 w90_1 w90_2 w90_3 w180_0 w180_1 w180_2 w180_3 w270_0 w270_1 w270_2 w270_3
+ wck0 wck90 wck180 wck270 early vdd_dq vdd_dqs vdd_load vss

* receive pads, each with its driver disabled
xpad_dq dq dq_core vdd_dq vss pad
xpre_dq vss vss dq_pu_b dq_pd vdd_dq vss tx_predrv
xdrv_dq dq_pu_b dq_pd dq_core vdd_dq vss tx_drv

xpad_t dqs_t t_core vdd_dqs vss pad
xpre_t vss vss t_pu_b t_pd vdd_dqs vss tx_predrv
xdrv_t t_pu_b t_pd t_core vdd_dqs vss tx_drv

xpad_c dqs_c c_core vdd_dqs vss pad
xpre_c vss vss c_pu_b c_pd vdd_dqs vss tx_predrv
xdrv_c c_pu_b c_pd c_core vdd_dqs vss tx_drv

* receivers against vref
xvref t_core c_core vref vdd_dq vss vref_gen
xrx_dq dq_core vref dq_o dq_ob vdd_dq vss rx_sbd
xrx_t t_core vref ck0 ck0b vdd_dqs vss rx_sbd
xrx_c c_core vref ck180 ck180b vdd_dqs vss rx_sbd

* dll
xstage1 ck0 ck180 code1_0 code1_1 code1_2 code1_3 code1_4 ph90 ph270 vdd_dqs vss dll_stage
xstage2 ph90 ph270 code2_0 code2_1 code2_2 code2_3 code2_4 s2_t s2_c vdd_dqs vss dll_stage
xpd s2_t s2_c ck180 early vdd_dqs vss dll_pd

* samplers and deserialisers
xsmp dq_o dq_ob ck0 ph90 ck180 ph270 q0 q90 q180 q270 ck0_o ck90_o ck180_o ck270_o vdd_dq vss sampler_bank
xdes0 q0 ck0_o gate w0_0 w0_1 w0_2 w0_3 wck0 vdd_dq vss rx_deser4
xdes90 q90 ck90_o gate w90_0 w90_1 w90_2 w90_3 wck90 vdd_dq vss rx_deser4
xdes180 q180 ck180_o gate w180_0 w180_1 w180_2 w180_3 wck180 vdd_dq vss rx_deser4
xdes270 q270 ck270_o gate w270_0 w270_1 w270_2 w270_3 wck270 vdd_dq vss rx_deser4

* dummy loads
* Every receiver output carries about 22 fF, as dq_o does with the bank's data replica
* (22.9 fF): ck180 has a phase buffer, the detector's buffer and a stage input, so ck0 gets
* one buffer load and the unused ck0b and ck180b two buffer loads and a stage load.
* Stage 2 gets the stage input that stage 1 sees.
* The dummies run from vdd_load to keep them out of the slice's supplies.
xld_ck0 ck0 vdd_load vss lane_rx_bufload
xld_ck0b1 ck0b vdd_load vss lane_rx_bufload
xld_ck0b2 ck0b vdd_load vss lane_rx_bufload
xld_ck0b3 ck0b vdd_load vss lane_rx_stageload
xld_ck180b1 ck180b vdd_load vss lane_rx_bufload
xld_ck180b2 ck180b vdd_load vss lane_rx_bufload
xld_ck180b3 ck180b vdd_load vss lane_rx_stageload
xld_s2_t s2_t vdd_load vss lane_rx_stageload
xld_s2_c s2_c vdd_load vss lane_rx_stageload

.ends lane_rx

.subckt lane_rx_bufload in vdd vss
* first inverter of the sampler_bank and dll_pd phase buffers
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
.ends lane_rx_bufload

.subckt lane_rx_stageload in vdd vss
* input pair of a dll_stage path, same gate area in one finger
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lane_rx_stageload
