strobe_train: dll_pd's decision at every code pair that training visits, strobe sent from the memory die on vtx
.include ../spice/loads.spice
.include ../spice/lane_rx.spice
.include ../channel/interposer_4mm.spice

.param vtx={vdd}
.param tper=1.25n tedge=80p duty=5p rsrc=48 hold=6n tcode=50p
.csparam hold={hold}
.csparam tper={tper}
.csparam pairs=63

vdd vdd 0 {vdd}
vdd_tx vdd_tx 0 {vtx}
vdd_load vdd_load 0 {vdd}

* code pairs
* hold k sets stage 1 to k/2 and stage 2 to (k+1)/2, rounded down, so the run walks (0,0), (0,1), (1,1)
* up to (31,31) and every step moves one stage by one code
vc1_0 c1_0 0 pulse(0 {vdd} {2*hold} {tcode} {tcode} {2*hold-tcode} {4*hold})
vc1_1 c1_1 0 pulse(0 {vdd} {4*hold} {tcode} {tcode} {4*hold-tcode} {8*hold})
vc1_2 c1_2 0 pulse(0 {vdd} {8*hold} {tcode} {tcode} {8*hold-tcode} {16*hold})
vc1_3 c1_3 0 pulse(0 {vdd} {16*hold} {tcode} {tcode} {16*hold-tcode} {32*hold})
vc1_4 c1_4 0 pulse(0 {vdd} {32*hold} {tcode} {tcode} {32*hold-tcode} {64*hold})
vc2_0 c2_0 0 pulse(0 {vdd} {hold} {tcode} {tcode} {2*hold-tcode} {4*hold})
vc2_1 c2_1 0 pulse(0 {vdd} {3*hold} {tcode} {tcode} {4*hold-tcode} {8*hold})
vc2_2 c2_2 0 pulse(0 {vdd} {7*hold} {tcode} {tcode} {8*hold-tcode} {16*hold})
vc2_3 c2_3 0 pulse(0 {vdd} {15*hold} {tcode} {tcode} {16*hold-tcode} {32*hold})
vc2_4 c2_4 0 pulse(0 {vdd} {31*hold} {tcode} {tcode} {32*hold-tcode} {64*hold})

* memory die, DQS_t high for half a period plus the duty-cycle error
vt_src t_src 0 pulse(0 {vtx} 200p {tedge} {tedge} {tper/2+duty-tedge} {tper})
vc_src c_src 0 pulse({vtx} 0 200p {tedge} {tedge} {tper/2+duty-tedge} {tper})
rt_src t_src dqs_t_near {rsrc}
rc_src c_src dqs_c_near {rsrc}
xpad_tn dqs_t_near t_near_core vdd_tx 0 pad
xpad_cn dqs_c_near c_near_core vdd_tx 0 pad

* channel, third line quiet
rquiet quiet_near 0 48
xch_dqs dqs_t_near dqs_c_near quiet_near dqs_t_far dqs_c_far quiet_far 0 interposer_4mm
xpad_qn quiet_near quiet_near_core vdd_tx 0 pad
xpad_qf quiet_far quiet_far_core vdd_load 0 pad

* receive pads, each with its driver disabled
xpad_t dqs_t_far t_core vdd 0 pad
xpre_t 0 0 t_pu_b t_pd vdd 0 tx_predrv
xdrv_t t_pu_b t_pd t_core vdd 0 tx_drv
xpad_c dqs_c_far c_core vdd 0 pad
xpre_c 0 0 c_pu_b c_pd vdd 0 tx_predrv
xdrv_c c_pu_b c_pd c_core vdd 0 tx_drv

* receivers against vref
xvref t_core c_core vref vdd 0 vref_gen
* start vref's keeper string near its level, or the operating point reports a singular matrix
.nodeset v(vref)={vtx/2} v(xvref.km1)={3*vdd/4} v(xvref.km2)={vdd/4}
xrx_t t_core vref ck0 ck0b vdd 0 rx_sbd
xrx_c c_core vref ck180 ck180b vdd 0 rx_sbd

* dll and detector
xstage1 ck0 ck180 c1_0 c1_1 c1_2 c1_3 c1_4 ph90 ph270 vdd 0 dll_stage
xstage2 ph90 ph270 c2_0 c2_1 c2_2 c2_3 c2_4 s2_t s2_c vdd 0 dll_stage
xpd s2_t s2_c ck180 early vdd 0 dll_pd
cl_early early 0 8f

* phase distribution, nine bank phase inputs on each trunk
xdist0 ck0 dl0_0 dl0_1 dl0_2 dl0_3 dl0_4 dl0_5 dl0_6 dl0_7 dl0_8 vdd 0 phase_dist
xdist90 ph90 dl90_0 dl90_1 dl90_2 dl90_3 dl90_4 dl90_5 dl90_6 dl90_7 dl90_8 vdd 0 phase_dist
xdist180 ck180 dl180_0 dl180_1 dl180_2 dl180_3 dl180_4 dl180_5 dl180_6 dl180_7 dl180_8 vdd 0 phase_dist
xdist270 ph270 dl270_0 dl270_1 dl270_2 dl270_3 dl270_4 dl270_5 dl270_6 dl270_7 dl270_8 vdd 0 phase_dist
xld_b0_0 dl0_0 vdd_load 0 bank_phase_load
xld_b0_1 dl0_1 vdd_load 0 bank_phase_load
xld_b0_2 dl0_2 vdd_load 0 bank_phase_load
xld_b0_3 dl0_3 vdd_load 0 bank_phase_load
xld_b0_4 dl0_4 vdd_load 0 bank_phase_load
xld_b0_5 dl0_5 vdd_load 0 bank_phase_load
xld_b0_6 dl0_6 vdd_load 0 bank_phase_load
xld_b0_7 dl0_7 vdd_load 0 bank_phase_load
xld_b0_8 dl0_8 vdd_load 0 bank_phase_load
xld_b90_0 dl90_0 vdd_load 0 bank_phase_load
xld_b90_1 dl90_1 vdd_load 0 bank_phase_load
xld_b90_2 dl90_2 vdd_load 0 bank_phase_load
xld_b90_3 dl90_3 vdd_load 0 bank_phase_load
xld_b90_4 dl90_4 vdd_load 0 bank_phase_load
xld_b90_5 dl90_5 vdd_load 0 bank_phase_load
xld_b90_6 dl90_6 vdd_load 0 bank_phase_load
xld_b90_7 dl90_7 vdd_load 0 bank_phase_load
xld_b90_8 dl90_8 vdd_load 0 bank_phase_load
xld_b180_0 dl180_0 vdd_load 0 bank_phase_load
xld_b180_1 dl180_1 vdd_load 0 bank_phase_load
xld_b180_2 dl180_2 vdd_load 0 bank_phase_load
xld_b180_3 dl180_3 vdd_load 0 bank_phase_load
xld_b180_4 dl180_4 vdd_load 0 bank_phase_load
xld_b180_5 dl180_5 vdd_load 0 bank_phase_load
xld_b180_6 dl180_6 vdd_load 0 bank_phase_load
xld_b180_7 dl180_7 vdd_load 0 bank_phase_load
xld_b180_8 dl180_8 vdd_load 0 bank_phase_load
xld_b270_0 dl270_0 vdd_load 0 bank_phase_load
xld_b270_1 dl270_1 vdd_load 0 bank_phase_load
xld_b270_2 dl270_2 vdd_load 0 bank_phase_load
xld_b270_3 dl270_3 vdd_load 0 bank_phase_load
xld_b270_4 dl270_4 vdd_load 0 bank_phase_load
xld_b270_5 dl270_5 vdd_load 0 bank_phase_load
xld_b270_6 dl270_6 vdd_load 0 bank_phase_load
xld_b270_7 dl270_7 vdd_load 0 bank_phase_load
xld_b270_8 dl270_8 vdd_load 0 bank_phase_load

* receiver and stage outputs loaded as in lane_rx
xld_ck0 ck0 vdd_load 0 lane_rx_bufload
xld_ck0b1 ck0b vdd_load 0 lane_rx_bufload
xld_ck0b2 ck0b vdd_load 0 lane_rx_bufload
xld_ck0b3 ck0b vdd_load 0 stage_input_load
xld_ck180b1 ck180b vdd_load 0 lane_rx_bufload
xld_ck180b2 ck180b vdd_load 0 lane_rx_bufload
xld_ck180b3 ck180b vdd_load 0 stage_input_load
xld_s2_t s2_t vdd_load 0 stage_input_load
xld_s2_c s2_c vdd_load 0 stage_input_load

.options klu
.control
set num_threads=1
save v(vdd) v(vref) v(ck0) v(ck180) v(early)
let stop = pairs * hold
tran 2p $&stop 0 5p
let half = v(vdd)[0] / 2

* detector level 20 ps before the last ck180 rise of each hold
let k = 0
while k < pairs
  let code1 = floor(k / 2)
  let code2 = floor((k + 1) / 2)
  let tfrom = (k + 1) * hold - tper
  meas tran tck when v(ck180)=$&half rise=1 from=$&tfrom
  let tread = tck - 20e-12
  meas tran level find v(early) at=$&tread
  let decision = 0
  if level > half
    let decision = 1
  end
  echo "strobe_pd $&code1 $&code2 $&decision"
  let k = k + 1
end

* receiver high times over the last four strobe periods
let sum0 = 0
let sum180 = 0
let n = 0
while n < 4
  let tstart = stop - (5 - n) * tper
  meas tran r0 when v(ck0)=$&half rise=1 from=$&tstart
  meas tran f0 when v(ck0)=$&half fall=1 from=$&r0
  meas tran r180 when v(ck180)=$&half rise=1 from=$&tstart
  meas tran f180 when v(ck180)=$&half fall=1 from=$&r180
  let sum0 = sum0 + f0 - r0
  let sum180 = sum180 + f180 - r180
  let n = n + 1
end
let ck0_high = sum0 / 4 * 1e12
let ck180_high = sum180 / 4 * 1e12
let tlast = stop - tper
meas tran vref_mean avg v(vref) from=$&tlast to=$&stop
echo "ck0_high_ps = $&ck0_high"
echo "ck180_high_ps = $&ck180_high"
echo "vref_v = $&vref_mean"
echo "strobe_pairs = $&pairs"
quit
.endc
.end
