sampler_offset: thresholds of the four samplers referred to the DQ pad against VREF

* dq pad profile, levels against vdd/2: fast to up_a, slow to up_b, fast to hi, hold,
* fast to down_a, slow to down_b
.param lo=-60m hi=60m fast=20e6 slow=4e6 tsettle=4n thold=5n
.param up_a=-60m up_b=60m down_a=60m down_b=-60m
.param t1={tsettle}
.param t2={t1+1p+(up_a-lo)/fast}
.param t3={t2+1p+(up_b-up_a)/slow}
.param t4={t3+1p+(hi-up_b)/fast}
.param t5={t4+thold}
.param t6={t5+1p+(hi-down_a)/fast}
.param t7={t6+1p+(down_a-down_b)/slow}
.param tper=1.25n t0=0.5n tedge=75p h={tedge/2}

vdd vdd 0 {vdd}
vss vss 0 0

* dq pad
vdq dq_src 0 pwl(0 {vdd/2+lo} {t1} {vdd/2+lo} {t2} {vdd/2+up_a} {t3} {vdd/2+up_b} {t4} {vdd/2+hi}
+ {t5} {vdd/2+hi} {t6} {vdd/2+down_a} {t7} {vdd/2+down_b})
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
xpre_t vss vss t_pu_b t_pd vdd vss tx_predrv
xdrv_t t_pu_b t_pd t_core vdd vss tx_drv
xpad_c dqs_c c_core vdd vss pad
xpre_c vss vss c_pu_b c_pd vdd vss tx_predrv
xdrv_c c_pu_b c_pd c_core vdd vss tx_drv
xvref t_core c_core vref vdd vss vref_gen

xrx dq_core vref dq_o dq_ob vdd vss rx_sbd

* strobe phases at 800 MHz
vph0 ph0_s 0 pulse(0 {vdd} {t0-h} {tedge} {tedge} {tper/2-tedge} {tper})
vph180 ph180_s 0 pulse({vdd} 0 {t0-h} {tedge} {tedge} {tper/2-tedge} {tper})
vph90 ph90_s 0 pulse(0 {vdd} {t0+tper/4-h} {tedge} {tedge} {tper/2-tedge} {tper})
vph270 ph270_s 0 pulse({vdd} 0 {t0+tper/4-h} {tedge} {tedge} {tper/2-tedge} {tper})
rph0 ph0_s ph0 150
rph180 ph180_s ph180 150
rph90 ph90_s ph90 150
rph270 ph270_s ph270 150

xbank dq_o dq_ob ph0 ph90 ph180 ph270 q0 q90 q180 q270 ck0_o ck90_o ck180_o ck270_o vdd vss sampler_bank

* rx_deser4 inputs
xld0 q0 ck0_o vdd vss sampler_offset_load
xld90 q90 ck90_o vdd vss sampler_offset_load
xld180 q180 ck180_o vdd vss sampler_offset_load
xld270 q270 ck270_o vdd vss sampler_offset_load

.subckt sampler_offset_load d ck vdd vss
* clock inverter and the d stage of the first flop
xnck ckb ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpck ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xp1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 x ckb p1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sampler_offset_load

.option method=trap
.control
set num_threads=1
set noaskquit

let tper = 1.25e-9
let lo = -60e-3
let hi = 60e-3
let fast = 20e6
let tsettle = 4e-9
let thold = 5e-9
let up = vector(4)
let down = vector(4)
let valid = 1

* a coarse pass at 4 mV/ns places a window for each direction, and a fine pass at
* 0.36 mV/ns (0.45 mV per sampling clock) through each window gives the figures.
* the coarse pass reads late by the receiver delay, about 10 mV at tt, so the window
* reaches 20 mV back.
let pass = 0
while pass < 2
  if pass = 0
    let slow = 4e6
    let up_a = lo
    let up_b = hi
    let down_a = hi
    let down_b = lo
  else
    let slow = 0.36e6
    let up_a = vecmin(up) - 20e-3
    let up_b = vecmax(up) + 2e-3
    let down_a = vecmax(down) + 20e-3
    let down_b = vecmin(down) - 2e-3
    alterparam slow = $&slow
    alterparam up_a = $&up_a
    alterparam up_b = $&up_b
    alterparam down_a = $&down_a
    alterparam down_b = $&down_b
    reset
  end
  let t1 = tsettle
  let t2 = t1 + 1e-12 + (up_a - lo) / fast
  let t3 = t2 + 1e-12 + (up_b - up_a) / slow
  let t4 = t3 + 1e-12 + (hi - up_b) / fast
  let t5 = t4 + thold
  let t6 = t5 + 1e-12 + (hi - down_a) / fast
  let t7 = t6 + 1e-12 + (down_a - down_b) / slow
  let tstop = t7 + 2e-9
  tran 5p $&tstop 0 40p

  let half = v(vdd)[0] / 2
  let k = 0
  foreach phase 0 90 180 270
    meas tran tq_up when v(q$phase)=half rise=1 from=$&t1 to=$&t5
    let ckfrom = tq_up - tper
    meas tran tck_up when v(ck{$phase}_o)=half rise=last from=$&ckfrom to=$&tq_up
    meas tran pad_up find v(dq) at=$&tck_up
    meas tran ref_up find v(vref) at=$&tck_up
    meas tran tq_down when v(q$phase)=half fall=1 from=$&t5 to=$&tstop
    let ckfrom = tq_down - tper
    meas tran tck_down when v(ck{$phase}_o)=half rise=last from=$&ckfrom to=$&tq_down
    meas tran pad_down find v(dq) at=$&tck_down
    meas tran ref_down find v(vref) at=$&tck_down
    let up[k] = pad_up - ref_up
    let down[k] = pad_down - ref_down

    * in the fine pass each flip must come a sample or more inside its slow window
    if pass = 1
      if tck_up < t2 + tper or tck_up > t3
        let valid = 0
      end
      if tck_down < t6 + tper or tck_down > t7
        let valid = 0
      end
    end
    let k = k + 1
  end
  destroy all
  let pass = pass + 1
end

let worst = 0
let widest = 0
let k = 0
foreach phase 0 90 180 270
  let up_mv = up[k] * 1000
  let down_mv = down[k] * 1000
  let width = up_mv - down_mv
  echo threshold_up_{$phase}_mv = $&up_mv
  echo threshold_down_{$phase}_mv = $&down_mv
  if abs(up_mv) > worst
    let worst = abs(up_mv)
  end
  if abs(down_mv) > worst
    let worst = abs(down_mv)
  end
  if width > widest
    let widest = width
  end
  let k = k + 1
end

if valid = 0
  echo sampler_offset_error = a decision flipped outside its fine window
  echo offset_mv = nan
  echo hysteresis_mv = nan
else
  echo offset_mv = $&worst
  echo hysteresis_mv = $&widest
end
quit
.endc
.end
