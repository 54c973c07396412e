rx_threshold: rx_sbd trip points against vref_gen and its input delays

.param tedge=200p span=40m tramp=200n
.param trise=2n tfall=5n tstart=8n
.param vlow={vdd/2-span} vhigh={vdd/2+span}

vdd vdd 0 {vdd}
vss vss 0 0

* one full-swing rise and fall, then a slow triangle about vdd/2
vsrc src 0 pwl(0 0 {trise} 0 {trise+tedge} {vdd} {tfall} {vdd} {tfall+tedge} 0
+ {tstart-1n} 0 {tstart} {vlow} {tstart+tramp} {vhigh} {tstart+2*tramp} {vlow})
rsrc src pad 50

xpad pad inp vdd vss pad
xpre vss vss pu_b pd vdd vss tx_predrv
xdrv pu_b pd inp vdd vss tx_drv

* parked strobe, dqs_t low and dqs_c high, sets vref
vdqs_t dqs_t_src 0 0
vdqs_c dqs_c_src 0 {vdd}
rdqs_t dqs_t_src dqs_t 50
rdqs_c dqs_c_src dqs_c 50
xpad_t dqs_t t_core vdd vss pad
xpre_t vss vss t_pu_b t_pd vdd vss tx_predrv
xdrv_t t_pu_b t_pd t_core vdd vss tx_drv
xpad_c dqs_c c_core vdd vss pad
xpre_c vss vss c_pu_b c_pd vdd vss tx_predrv
xdrv_c c_pu_b c_pd c_core vdd vss tx_drv
xvref t_core c_core vref vdd vss vref_gen
xrx inp vref out outb vdd vss rx_sbd

* sampler_bank data replica inputs
xldp out vdd vss rx_threshold_load
xldn outb vdd vss rx_threshold_load

.subckt rx_threshold_load in vdd vss
xn mid in vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.3 ad=0.928 as=0.928 pd=6.98 ps=6.98
xp mid in vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.3 ad=2.175 as=2.175 pd=15.58 ps=15.58
cwmid mid vss 1f
cwin in vss 2f
.ends rx_threshold_load

.option method=gear
.control
set num_threads=1
set noaskquit
tran 2p 409n 0 200p

let half = v(vdd)[0] / 2
let tstart = 8e-9
let tramp = 200e-9
let tfirst = tstart + tramp / 4
let tturn = tstart + tramp
let tlast = tstart + 2 * tramp

* full-swing delays
meas tran tin_r when v(inp)=v(vref) rise=1 from=1.5n to=3n
meas tran tout_r when v(out)=half rise=1 from=1.5n to=4n
meas tran tdiff_r when v(out)=v(outb) rise=1 from=1.5n to=4n
meas tran tin_f when v(inp)=v(vref) fall=1 from=4.5n to=6n
meas tran tout_f when v(out)=half fall=1 from=4.5n to=7n
meas tran tdiff_f when v(out)=v(outb) fall=1 from=4.5n to=7n

* trip points on the triangle
meas tran tup when v(out)=half rise=1 from=$&tfirst to=$&tturn
meas tran tdown when v(out)=half fall=1 from=$&tturn to=$&tlast
meas tran tupb when v(outb)=half fall=1 from=$&tfirst to=$&tturn
meas tran tdownb when v(outb)=half rise=1 from=$&tturn to=$&tlast
meas tran vin_up find v(inp) at=tup
meas tran vref_up find v(vref) at=tup
meas tran vin_down find v(inp) at=tdown
meas tran vref_down find v(vref) at=tdown
meas tran vin_upb find v(inp) at=tupb
meas tran vref_upb find v(vref) at=tupb
meas tran vin_downb find v(inp) at=tdownb
meas tran vref_downb find v(vref) at=tdownb

let rise_ps = (tout_r - tin_r) * 1e12
let fall_ps = (tout_f - tin_f) * 1e12
let rise_diff_ps = (tdiff_r - tin_r) * 1e12
let fall_diff_ps = (tdiff_f - tin_f) * 1e12
let skew_ps = fall_ps - rise_ps
let trip_up_mv = (vin_up - vref_up) * 1000
let trip_down_mv = (vin_down - vref_down) * 1000
let trip_up_outb_mv = (vin_upb - vref_upb) * 1000
let trip_down_outb_mv = (vin_downb - vref_downb) * 1000

* out and outb trip apart on a slow input, and the samplers need both
let last_up = trip_up_mv
if trip_up_outb_mv > last_up
  let last_up = trip_up_outb_mv
end
let last_down = trip_down_mv
if trip_down_outb_mv < last_down
  let last_down = trip_down_outb_mv
end
let hysteresis_mv = last_up - last_down
let offset_mv = (last_up + last_down) / 2
echo delay_rise_ps = $&rise_ps
echo delay_fall_ps = $&fall_ps
echo delay_rise_diff_ps = $&rise_diff_ps
echo delay_fall_diff_ps = $&fall_diff_ps
echo fall_minus_rise_ps = $&skew_ps
echo trip_up_mv = $&trip_up_mv
echo trip_down_mv = $&trip_down_mv
echo trip_up_outb_mv = $&trip_up_outb_mv
echo trip_down_outb_mv = $&trip_down_outb_mv
echo hysteresis_mv = $&hysteresis_mv
echo systematic_offset_mv = $&offset_mv
quit
.endc
.end
