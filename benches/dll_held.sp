dll_stage delays at the held codes, run at two temperatures for the drift
.include ../spice/lane_rx.spice

* codes come from the wrapper as held1 and held2
vdd vdd 0 {vdd}
vc1_0 c1_0 0 {vdd*(floor(held1/1)-2*floor(held1/2))}
vc1_1 c1_1 0 {vdd*(floor(held1/2)-2*floor(held1/4))}
vc1_2 c1_2 0 {vdd*(floor(held1/4)-2*floor(held1/8))}
vc1_3 c1_3 0 {vdd*(floor(held1/8)-2*floor(held1/16))}
vc1_4 c1_4 0 {vdd*(floor(held1/16)-2*floor(held1/32))}
vc2_0 c2_0 0 {vdd*(floor(held2/1)-2*floor(held2/2))}
vc2_1 c2_1 0 {vdd*(floor(held2/2)-2*floor(held2/4))}
vc2_2 c2_2 0 {vdd*(floor(held2/4)-2*floor(held2/8))}
vc2_3 c2_3 0 {vdd*(floor(held2/8)-2*floor(held2/16))}
vc2_4 c2_4 0 {vdd*(floor(held2/16)-2*floor(held2/32))}

* 800 mhz strobe pair, 60 ps edges through 100 ohm
vck_t src_t 0 pulse(0 {vdd} 200p 60p 60p 565p 1.25n)
vck_c src_c 0 pulse({vdd} 0 200p 60p 60p 565p 1.25n)
rck_t src_t ck0 100
rck_c src_c ck180 100

* stage 1 drives stage 2 and a sampler bank phase buffer, stage 2 the detector
xstage1 ck0 ck180 c1_0 c1_1 c1_2 c1_3 c1_4 ph90 ph270 vdd 0 dll_stage
xstage2 ph90 ph270 c2_0 c2_1 c2_2 c2_3 c2_4 d_t d_c vdd 0 dll_stage
xld90 ph90 vdd 0 lane_rx_bufload
xld270 ph270 vdd 0 lane_rx_bufload
xpd d_t d_c ck180 early vdd 0 dll_pd
xld_early early vdd 0 lane_rx_bufload

.control
set num_threads=1
tran 2p 5.6n
let half = v(vdd)[0]/2
meas tran t_in_rise when v(ck0)=$&half rise=1 td=3.0n
meas tran t_in_fall when v(ck0)=$&half fall=1 td=3.0n
meas tran t_ph_rise when v(ph90)=$&half rise=1 td=$&t_in_rise
meas tran t_ph_fall when v(ph90)=$&half fall=1 td=$&t_in_fall
meas tran t_d_rise when v(d_t)=$&half rise=1 td=$&t_ph_rise
meas tran t_d_fall when v(d_t)=$&half fall=1 td=$&t_ph_fall
let held_stage1_ps = (t_ph_rise - t_in_rise + t_ph_fall - t_in_fall)*0.5e12
let held_stage2_ps = (t_d_rise - t_ph_rise + t_d_fall - t_ph_fall)*0.5e12
echo "held_stage1_ps = $&held_stage1_ps"
echo "held_stage2_ps = $&held_stage2_ps"
.endc
.end
