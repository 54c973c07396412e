dist_residual: phase distribution delay to the nearest and farthest bank against the bank's data replica
.include ../spice/loads.spice

.param tper=1.25n t0=0.5n tedge=75p

vdd vdd 0 {vdd}
vss vss 0 0

* one phase and one data pair, the same edges through 150 ohm
vph ph_s 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
rph ph_s ph 150
vdp dp_s 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tper/2-tedge} {tper})
vdn dn_s 0 pulse({vdd} 0 {t0} {tedge} {tedge} {tper/2-tedge} {tper})
rdp dp_s d_p 150
rdn dn_s d_n 150

* nearest bank as a phase input on tap0, the bank under test on the far tap
xdist ph tap0 l1 l2 l3 l4 l5 l6 l7 tap8 vdd vss phase_dist
xbank d_p d_n tap8 vss vss vss q0 q90 q180 q270 ck0_o ck90_o ck180_o ck270_o vdd vss sampler_bank

xl0 tap0 vdd vss bank_phase_load
xl1 l1 vdd vss bank_phase_load
xl2 l2 vdd vss bank_phase_load
xl3 l3 vdd vss bank_phase_load
xl4 l4 vdd vss bank_phase_load
xl5 l5 vdd vss bank_phase_load
xl6 l6 vdd vss bank_phase_load
xl7 l7 vdd vss bank_phase_load

* rx_deser4 estimates, as in the instant bench
cck0 ck0_o 0 10f
cq0 q0 0 5f

.control
set num_threads=1
tran 1p 3.8n
let half = v(vdd)[0]/2
meas tran t_in_rise when v(ph)=$&half rise=2
meas tran t_in_fall when v(ph)=$&half fall=2
meas tran t_near_rise when v(tap0)=$&half rise=2
meas tran t_near_fall when v(tap0)=$&half fall=2
meas tran t_far_rise when v(tap8)=$&half rise=2
meas tran t_far_fall when v(tap8)=$&half fall=2
meas tran t_data_rise when v(d_p)=$&half rise=2
meas tran t_data_fall when v(d_p)=$&half fall=2
meas tran t_rep_rise when v(xbank.dp_r)=$&half rise=2
meas tran t_rep_fall when v(xbank.dp_r)=$&half fall=2
let near_rise = (t_near_rise - t_in_rise)*1e12
let near_fall = (t_near_fall - t_in_fall)*1e12
let far_rise = (t_far_rise - t_in_rise)*1e12
let far_fall = (t_far_fall - t_in_fall)*1e12
let replica_rise = (t_rep_rise - t_data_rise)*1e12
let replica_fall = (t_rep_fall - t_data_fall)*1e12
echo dist_near_rise_ps = $&near_rise
echo dist_near_fall_ps = $&near_fall
echo dist_far_rise_ps = $&far_rise
echo dist_far_fall_ps = $&far_fall
echo dist_replica_rise_ps = $&replica_rise
echo dist_replica_fall_ps = $&replica_fall
.endc
.end
