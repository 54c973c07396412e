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

* phase distribution to the byte, this bank on the far tap
xdist0 ck0 dl0_0 dl0_1 dl0_2 dl0_3 dl0_4 dl0_5 dl0_6 dl0_7 bph0 vdd_dqs vss phase_dist
xdist90 ph90 dl90_0 dl90_1 dl90_2 dl90_3 dl90_4 dl90_5 dl90_6 dl90_7 bph90 vdd_dqs vss phase_dist
xdist180 ck180 dl180_0 dl180_1 dl180_2 dl180_3 dl180_4 dl180_5 dl180_6 dl180_7 bph180 vdd_dqs vss phase_dist
xdist270 ph270 dl270_0 dl270_1 dl270_2 dl270_3 dl270_4 dl270_5 dl270_6 dl270_7 bph270 vdd_dqs vss phase_dist

* samplers and deserialisers
xsmp dq_o dq_ob bph0 bph90 bph180 bph270 q0 q90 q180 q270 ck0_o ck90_o ck180_o ck270_o vdd_dq vss sampler_bank
xdes0 q0 ck0_o gate w0_0 w0_1 w0_2 w0_3 wck0 vdd_dq vss rx_deser4
xdes90 q90 ck90_o gate w90_0 w90_1 w90_2 w90_3 wck90 vdd_dq vss rx_deser4
xdes180 q180 ck180_o gate w180_0 w180_1 w180_2 w180_3 wck180 vdd_dq vss rx_deser4
xdes270 q270 ck270_o gate w270_0 w270_1 w270_2 w270_3 wck270 vdd_dq vss rx_deser4

* dummy loads
* Every receiver output carries one phase_dist input or two (22 fF or so). dq_o and dq_ob each
* see one distribution-driver copy in the bank (7.0 fF), so they get a buffer and a stage load.
* ck0 and ck180 drive a distribution, ck180 also the detector's buffer and stage 1, so ck0 gets
* one buffer load and the unused ck0b and ck180b two buffer loads and a stage load.
* Stage 2 carries what stage 1 carries: a stage input and one distribution-sized input.
* The dummies run from vdd_load to keep them out of the slice's supplies.
xld_dq_o1 dq_o vdd_load vss lane_rx_bufload
xld_dq_o2 dq_o vdd_load vss stage_input_load
xld_dq_ob1 dq_ob vdd_load vss lane_rx_bufload
xld_dq_ob2 dq_ob vdd_load vss stage_input_load
xld_ck0 ck0 vdd_load vss lane_rx_bufload
xld_ck0b1 ck0b vdd_load vss lane_rx_bufload
xld_ck0b2 ck0b vdd_load vss lane_rx_bufload
xld_ck0b3 ck0b vdd_load vss stage_input_load
xld_ck180b1 ck180b vdd_load vss lane_rx_bufload
xld_ck180b2 ck180b vdd_load vss lane_rx_bufload
xld_ck180b3 ck180b vdd_load vss stage_input_load
xld_s2_t s2_t vdd_load vss stage_input_load
xld_s2_c s2_c vdd_load vss stage_input_load

* the other eight banks of the byte on each trunk
xld_b0_0 dl0_0 vdd_load vss bank_phase_load
xld_b0_1 dl0_1 vdd_load vss bank_phase_load
xld_b0_2 dl0_2 vdd_load vss bank_phase_load
xld_b0_3 dl0_3 vdd_load vss bank_phase_load
xld_b0_4 dl0_4 vdd_load vss bank_phase_load
xld_b0_5 dl0_5 vdd_load vss bank_phase_load
xld_b0_6 dl0_6 vdd_load vss bank_phase_load
xld_b0_7 dl0_7 vdd_load vss bank_phase_load
xld_b90_0 dl90_0 vdd_load vss bank_phase_load
xld_b90_1 dl90_1 vdd_load vss bank_phase_load
xld_b90_2 dl90_2 vdd_load vss bank_phase_load
xld_b90_3 dl90_3 vdd_load vss bank_phase_load
xld_b90_4 dl90_4 vdd_load vss bank_phase_load
xld_b90_5 dl90_5 vdd_load vss bank_phase_load
xld_b90_6 dl90_6 vdd_load vss bank_phase_load
xld_b90_7 dl90_7 vdd_load vss bank_phase_load
xld_b180_0 dl180_0 vdd_load vss bank_phase_load
xld_b180_1 dl180_1 vdd_load vss bank_phase_load
xld_b180_2 dl180_2 vdd_load vss bank_phase_load
xld_b180_3 dl180_3 vdd_load vss bank_phase_load
xld_b180_4 dl180_4 vdd_load vss bank_phase_load
xld_b180_5 dl180_5 vdd_load vss bank_phase_load
xld_b180_6 dl180_6 vdd_load vss bank_phase_load
xld_b180_7 dl180_7 vdd_load vss bank_phase_load
xld_b270_0 dl270_0 vdd_load vss bank_phase_load
xld_b270_1 dl270_1 vdd_load vss bank_phase_load
xld_b270_2 dl270_2 vdd_load vss bank_phase_load
xld_b270_3 dl270_3 vdd_load vss bank_phase_load
xld_b270_4 dl270_4 vdd_load vss bank_phase_load
xld_b270_5 dl270_5 vdd_load vss bank_phase_load
xld_b270_6 dl270_6 vdd_load vss bank_phase_load
xld_b270_7 dl270_7 vdd_load vss bank_phase_load

.ends lane_rx

.subckt lane_rx_bufload in vdd vss
* first inverter of the sampler_bank and dll_pd phase buffers
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
.ends lane_rx_bufload
