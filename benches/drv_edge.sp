tx_predrv and tx_drv edge at the near pad into the matched channel
.include ../channel/interposer_4mm.spice

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* one 2.5 ns pulse from the logic, 60 ps edges through 200 ohm
va a_src 0 pulse(0 {vdd} 0.5n 60p 60p 2.44n 5n)
ra a_src a 200
xpre a vdd pu_b pd vdd 0 tx_predrv
xdrv pu_b pd core vdd 0 tx_drv
xpad near core vdd 0 pad

* the channel's far end matched, so the near pad sees no reflection
xch agg1_near near agg3_near agg1_far far agg3_far 0 interposer_4mm
xpad_far far far_core vdd 0 pad
rterm far mid 49
ragg1n agg1_near 0 48
ragg3n agg3_near 0 48
ragg1f agg1_far 0 48
ragg3f agg3_far 0 48

.control
set num_threads=1
tran 0.5p 5.5n
meas tran v_low find v(near) at=0.45n
meas tran v_high find v(near) at=2.9n
let swing = v_high - v_low
let at20 = v_low + 0.2*swing
let at80 = v_low + 0.8*swing
let at50 = v_low + 0.5*swing
let half = v(vdd)[0]/2
meas tran t_in_rise when v(a)=$&half rise=1
meas tran t_in_fall when v(a)=$&half fall=1
meas tran t20_rise when v(near)=$&at20 rise=1
meas tran t80_rise when v(near)=$&at80 rise=1
meas tran t50_rise when v(near)=$&at50 rise=1
meas tran t80_fall when v(near)=$&at80 fall=1
meas tran t20_fall when v(near)=$&at20 fall=1
meas tran t50_fall when v(near)=$&at50 fall=1
let drv_rise_ps = (t80_rise - t20_rise)*1e12
let drv_fall_ps = (t20_fall - t80_fall)*1e12
let drv_delay_rise_ps = (t50_rise - t_in_rise)*1e12
let drv_delay_fall_ps = (t50_fall - t_in_fall)*1e12
let drv_near_swing_v = swing
echo "drv_rise_ps = $&drv_rise_ps"
echo "drv_fall_ps = $&drv_fall_ps"
echo "drv_delay_rise_ps = $&drv_delay_rise_ps"
echo "drv_delay_fall_ps = $&drv_delay_fall_ps"
echo "drv_near_swing_v = $&drv_near_swing_v"
.endc

.end
