receive_noise: noise of the DQ receive path at a crossing and the slope of that crossing

.param tedge=200p
.param trise=2n tfall=4.5n

vdd vdd 0 {vdd}
vss vss 0 0

* dq source, dc and ac for the noise run, one rise and one fall for the slope
vdq dq_src 0 dc {vdd/2} ac 1 pwl(0 0 {trise} 0 {trise+tedge} {vdd} {tfall} {vdd} {tfall+tedge} 0)
rdq dq_src dq 50
xpad_dq dq dq_core vdd vss pad
xpre_dq vss vss dq_pu_b dq_pd vdd vss tx_predrv
xdrv_dq dq_pu_b dq_pd dq_core vdd vss tx_drv

* parked strobe, dqs_t low and dqs_c high, sets vref
vdqs_t dqs_t_src 0 0
vdqs_c dqs_c_src 0 {vdd}
rdqs_t dqs_t_src dqs_t 50
rdqs_c dqs_c_src dqs_c 50
xpad_t dqs_t t_core vdd vss pad
xpad_c dqs_c c_core vdd vss pad
xvref t_core c_core vref vdd vss vref_gen
* start vref's keeper string near its level, or the operating point reports a singular matrix
.nodeset v(vref)={vdd/2} v(xvref.km1)={3*vdd/4} v(xvref.km2)={vdd/4}

xrx dq_core vref dq_o dq_ob vdd vss rx_sbd

* sampler_bank as the load, strobe parked
xbank dq_o dq_ob vss vss vss vss q0 q90 q180 q270 ck0_o ck90_o ck180_o ck270_o vdd vss sampler_bank

* KLU gives wrong .noise results in ngspice
.options sparse
.control
set num_threads=1
set noaskquit

* bias at the crossing of the first stage
* 10 mV points: each needs gmin stepping with the bank's parked latches, and at ff the crossing
* moved by 14 uV and the noise by 0.004% against 2 mV points, in a fifth of the time
dc vdq 0.8 1.0 0.01
meas dc vcross when v(xrx.dn)=v(xrx.dp) cross=1
set crossing = "$&vcross"
alter vdq dc = $&vcross
op
let vref_bias = v(vref)
set reference = "$&vref_bias"
ac dec 20 1e6 20e9
let gain = abs(v(xrx.dn) - v(xrx.dp))
let noise_gain = gain[0]
set lowgain = "$&noise_gain"

* the later stages are latched at this bias, so noise is taken at dn and dp, where the
* first stage's gain of about 6 already divides their share
noise v(xrx.dn,xrx.dp) vdq dec 20 1e6 20e9
setplot noise1
wrdata receive_noise_spectrum.txt onoise_spectrum

* the transient starts from the pwl's first level, not from the crossing bias
alter vdq dc = 0
tran 2p 7n 0 20p
let diff = v(xrx.dp) - v(xrx.dn)
let rate = deriv(diff)
let pad_rate = deriv(v(dq_core))
meas tran slope_rise find rate when diff=0 rise=1 from=1.5n to=4n
meas tran slope_fall find rate when diff=0 fall=1 from=4n to=7n
meas tran pad_rise find pad_rate when v(dq_core)=v(vref) rise=1 from=1.5n to=4n
meas tran pad_fall find pad_rate when v(dq_core)=v(vref) fall=1 from=4n to=7n

let pad_rise_mv_ps = pad_rise * 1e-9
let pad_fall_mv_ps = pad_fall * 1e-9
echo crossing_bias_v = $crossing
echo vref_bias_v = $reference
echo noise_gain = $lowgain
echo slope_rise_v_per_s = $&slope_rise
echo slope_fall_v_per_s = $&slope_fall
echo pad_slope_rise_mv_per_ps = $&pad_rise_mv_ps
echo pad_slope_fall_mv_per_ps = $&pad_fall_mv_ps
quit
.endc
.end
