lane: one DQ and the differential strobe through the interposer, PRBS7 in two bursts
.include ../spice/lane_tx.spice
.include ../spice/lane_rx.spice
.include ../spice/loads.spice
.include ../channel/interposer_4mm.spice

* supplies, each measured on its own
* the transmitters run from the memory die on vtx, the receive side from the controller
.param vtx={vdd}
vdd_mem_dq vdd_mem_dq 0 {vtx}
vdd_mem_dqs vdd_mem_dqs 0 {vtx}
vdd_dq vdd_dq 0 {vdd}
vdd_dqs vdd_dqs 0 {vdd}
vdd_load vdd_load 0 {vdd}

* source impedance of the controller PLL and the logic
.param rclk=50 rlogic=200

* transmit chains
rdq_ck dq_ck_src dq_ck {rclk}
rdq_ckb dq_ckb_src dq_ckb {rclk}
rdq_clk dq_clk_src dq_clk {rlogic}
rdq_en dq_en_src dq_en {rlogic}
rdq_de0 dq_de0_src dq_de0 {rlogic}
rdq_de1 dq_de1_src dq_de1 {rlogic}
rdq_de2 dq_de2_src dq_de2 {rlogic}
rdq_de3 dq_de3_src dq_de3 {rlogic}
rdq_do0 dq_do0_src dq_do0 {rlogic}
rdq_do1 dq_do1_src dq_do1 {rlogic}
rdq_do2 dq_do2_src dq_do2 {rlogic}
rdq_do3 dq_do3_src dq_do3 {rlogic}
xtx_dq dq_ck dq_ckb dq_clk dq_en dq_de0 dq_de1 dq_de2 dq_de3 dq_do0 dq_do1 dq_do2 dq_do3 vdd_mem_dq dq_near vdd_mem_dq 0 lane_tx

* The memory parks its strobe from the first instant, DQS_t at 0 and DQS_c at its supply
* through 48 ohm (the drivers' own impedance), with both strobe drivers off until the chains
* have loaded their parked word. The chains alone would not park it: ld is low while a divider
* waits for its start, so each serialiser shifts on every edge of its clock and a zero enters
* behind d3. The stored bits last four edges, the first load comes on the fourth counted edge,
* six ck800 edges after ck800 starts, and DQS_c would fall in the lead-in. The drivers take
* over (dqs_oe rises) and the park lets go (dqs_park falls) on one edge, between that load and
* the preamble's (STROBE_ON_EDGE in sim/slice.py).
rdqs_oe dqs_oe_src dqs_oe {rlogic}
.model park_sw sw vt={vtx/2} vh={vtx/4} ron=48 roff=1e12
spark_t dqs_t_near 0 dqs_park_src 0 park_sw
spark_c dqs_c_near vdd_mem_dqs dqs_park_src 0 park_sw

rt_ck t_ck_src t_ck {rclk}
rt_ckb t_ckb_src t_ckb {rclk}
rt_clk t_clk_src t_clk {rlogic}
rt_en t_en_src t_en {rlogic}
rt_de t_de_src t_de {rlogic}
rt_do t_do_src t_do {rlogic}
xtx_t t_ck t_ckb t_clk t_en t_de t_de t_de t_de t_do t_do t_do t_do dqs_oe dqs_t_near vdd_mem_dqs 0 lane_tx

rc_ck c_ck_src c_ck {rclk}
rc_ckb c_ckb_src c_ckb {rclk}
rc_clk c_clk_src c_clk {rlogic}
rc_en c_en_src c_en {rlogic}
rc_de c_de_src c_de {rlogic}
rc_do c_do_src c_do {rlogic}
xtx_c c_ck c_ckb c_clk c_en c_de c_de c_de c_de c_do c_do c_do c_do dqs_oe dqs_c_near vdd_mem_dqs 0 lane_tx

* channel, DQ in the middle of its two aggressors
ragg1 agg1_src agg1_near 48
ragg3 agg3_src agg3_near 48
xch_dq agg1_near dq_near agg3_near agg1_far dq_far agg3_far 0 interposer_4mm
xpad_a1n agg1_near agg1_near_core vdd_load 0 pad
xpad_a3n agg3_near agg3_near_core vdd_load 0 pad
xpad_a1f agg1_far agg1_far_core vdd_load 0 pad
xpad_a3f agg3_far agg3_far_core vdd_load 0 pad

* strobe pair on its own section, third line quiet
rquiet quiet_near 0 48
xch_dqs dqs_t_near dqs_c_near quiet_near dqs_t_far dqs_c_far quiet_far 0 interposer_4mm
xpad_qn quiet_near quiet_near_core vdd_load 0 pad
xpad_qf quiet_far quiet_far_core vdd_load 0 pad

* receive side
rgate gate_src gate {rlogic}
rcode1_0 code1_0_src code1_0 {rlogic}
rcode1_1 code1_1_src code1_1 {rlogic}
rcode1_2 code1_2_src code1_2 {rlogic}
rcode1_3 code1_3_src code1_3 {rlogic}
rcode1_4 code1_4_src code1_4 {rlogic}
rcode2_0 code2_0_src code2_0 {rlogic}
rcode2_1 code2_1_src code2_1 {rlogic}
rcode2_2 code2_2_src code2_2 {rlogic}
rcode2_3 code2_3_src code2_3 {rlogic}
rcode2_4 code2_4_src code2_4 {rlogic}
xrx dq_far dqs_t_far dqs_c_far gate
+ code1_0 code1_1 code1_2 code1_3 code1_4 code2_0 code2_1 code2_2 code2_3 code2_4
+ w0_0 w0_1 w0_2 w0_3 w90_0 w90_1 w90_2 w90_3 w180_0 w180_1 w180_2 w180_3 w270_0 w270_1 w270_2 w270_3
+ wck0 wck90 wck180 wck270 early vdd_dq vdd_dqs vdd_load 0 lane_rx

* inputs of the 2:1 stage and their wires
cl0_0 w0_0 0 8f
cl0_1 w0_1 0 8f
cl0_2 w0_2 0 8f
cl0_3 w0_3 0 8f
cl90_0 w90_0 0 8f
cl90_1 w90_1 0 8f
cl90_2 w90_2 0 8f
cl90_3 w90_3 0 8f
cl180_0 w180_0 0 8f
cl180_1 w180_1 0 8f
cl180_2 w180_2 0 8f
cl180_3 w180_3 0 8f
cl270_0 w270_0 0 8f
cl270_1 w270_1 0 8f
cl270_2 w270_2 0 8f
cl270_3 w270_3 0 8f
clwck0 wck0 0 20f
clwck90 wck90 0 20f
clwck180 wck180 0 20f
clwck270 wck270 0 20f
cl_early early 0 8f

* KLU in place of the default sparse solver, several times faster on this matrix
.options klu
* looser truncation and charge tolerances: a third fewer iterations, the same samples
.options trtol=20 chgtol=1e-13 abstol=1e-10
* 10 Gohm from every node to ground: the serialisers' and deserialisers' dynamic nodes and the
* parked phase buffers have no DC path of their own, and the operating point leaves them
* undetermined. 0.19 nA at vdd moves a 2 fF dynamic node by 0.06 mV over half a ck800 period.
.options rshunt=1e10
* starting guess for VREF and its keeper string: without it KLU reports the keeper's
* middle nodes singular in the operating-point search (km1 at tt, km2 at ff)
.nodeset v(xrx.vref)={vtx/2} v(xrx.xvref.km1)={3*vdd/4} v(xrx.xvref.km2)={vdd/4}

* stored bits at power-up
* The serialisers are dynamic, and the operating point alone leaves their stored bits
* undetermined. These set each chain's stored bits to its parked word, DQ and DQS_t low and
* DQS_c high, so that no chain shifts out whatever its dynamic nodes held. The bits shift out
* on the first four ck800 edges and zeros follow them until the first load: DQ stays low in the
* lead-in at every corner, and the strobe pads are held by the park above.
.ic v(xtx_c.xser_o.xbit0.z)=0 v(xtx_c.xser_o.xbit1.z)=0 v(xtx_c.xser_o.xbit2.z)=0 v(xtx_c.xser_o.xbit3.z)=0
+ v(xtx_c.xser_e.xbit0.y)={vtx} v(xtx_c.xser_e.xbit1.y)={vtx} v(xtx_c.xser_e.xbit2.y)={vtx} v(xtx_c.xser_e.xbit3.y)={vtx} v(xtx_c.xser_e.xbit3.x)=0
.ic v(xtx_t.xser_o.xbit0.z)={vtx} v(xtx_t.xser_o.xbit1.z)={vtx} v(xtx_t.xser_o.xbit2.z)={vtx} v(xtx_t.xser_o.xbit3.z)={vtx}
+ v(xtx_t.xser_e.xbit0.y)=0 v(xtx_t.xser_e.xbit1.y)=0 v(xtx_t.xser_e.xbit2.y)=0 v(xtx_t.xser_e.xbit3.y)=0
.ic v(xtx_dq.xser_o.xbit0.z)={vtx} v(xtx_dq.xser_o.xbit1.z)={vtx} v(xtx_dq.xser_o.xbit2.z)={vtx} v(xtx_dq.xser_o.xbit3.z)={vtx}
+ v(xtx_dq.xser_e.xbit0.y)=0 v(xtx_dq.xser_e.xbit1.y)=0 v(xtx_dq.xser_e.xbit2.y)=0 v(xtx_dq.xser_e.xbit3.y)=0
.csparam lane_half={vdd/2}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(dq_far) v(gate) v(wck0) v(wck90) v(wck180) v(wck270) v(w0_0) v(w0_1) v(w0_2) v(w0_3) v(w90_0) v(w90_1) v(w90_2) v(w90_3) v(w180_0) v(w180_1) v(w180_2) v(w180_3) v(w270_0) v(w270_1) v(w270_2) v(w270_3) i(vdd_mem_dq) i(vdd_mem_dqs) i(vdd_dq) i(vdd_dqs) i(vdd_load)
save v(dq_ck) v(dq_clk) v(dq_en) v(xtx_dq.ck200) v(xtx_dq.q_e) v(xtx_dq.q_o) v(t_ck) v(t_clk) v(t_en) v(xtx_t.ck200) v(c_ck) v(c_clk) v(c_en) v(xtx_c.ck200) v(dqs_t_far) v(dqs_c_far)
if $&lane_parked
* the parked operating point alone, written out as node voltages
  tran 1p 2p
  wrnodev lane_parked.ic
  echo "lane_parked_done = 1"
else
* The run pauses once every deserialiser must have loaded its first frame, and goes on until the
* latest of them has loaded the burst and its last frame has been read, so that the stop follows
* the receive latency of the corner.
* Each burst starts from the parked state (the .ic file that sim/slice.py writes from it) with
* uic, so the serialisers' stored bits above hold whatever the operating point search would do.
  stop when time > $&lane_probe
  tran $&lane_step $&lane_stop 0 $&lane_max_step uic
  meas tran lane_load0 when v(wck0)=$&lane_half rise=1 from=$&lane_gate_open
  meas tran lane_load90 when v(wck90)=$&lane_half rise=1 from=$&lane_gate_open
  meas tran lane_load180 when v(wck180)=$&lane_half rise=1 from=$&lane_gate_open
  meas tran lane_load270 when v(wck270)=$&lane_half rise=1 from=$&lane_gate_open
  let lane_latest = lane_load0
  if lane_load90 > lane_latest
    let lane_latest = lane_load90
  end
  if lane_load180 > lane_latest
    let lane_latest = lane_load180
  end
  if lane_load270 > lane_latest
    let lane_latest = lane_load270
  end
  let lane_end = lane_latest + $&lane_span
  if lane_end < $&lane_floor
    let lane_end = $&lane_floor
  end
  delete all
  stop when time > $&lane_end
  resume
  echo "lane_end = $&lane_end"
  wrdata lane_pad.txt v(dq_far)
  wrdata lane_words.txt v(gate) v(wck0) v(wck90) v(wck180) v(wck270) v(w0_0) v(w0_1) v(w0_2) v(w0_3) v(w90_0) v(w90_1) v(w90_2) v(w90_3) v(w180_0) v(w180_1) v(w180_2) v(w180_3) v(w270_0) v(w270_1) v(w270_2) v(w270_3)
  wrdata lane_supply.txt i(vdd_mem_dq) i(vdd_mem_dqs) i(vdd_dq) i(vdd_dqs) i(vdd_load)
  wrdata lane_start.txt v(dq_ck) v(dq_clk) v(dq_en) v(xtx_dq.ck200) v(xtx_dq.q_e) v(xtx_dq.q_o) v(t_ck) v(t_clk) v(t_en) v(xtx_t.ck200) v(c_ck) v(c_clk) v(c_en) v(xtx_c.ck200) v(dqs_t_far) v(dqs_c_far)
  echo "lane_done = 1"
end
rusage all
.endc

.end
