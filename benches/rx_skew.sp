rx_skew: each sampler's decision point against the strobe crossing at the pads, both DQ edges
.include ../spice/loads.spice

.param held=14
.param tper=1.25n t0=0.5n tedge=80p
.param span=100 steps=11
.param tmax=2e-12
.csparam tmax_step={tmax}
.param centre0=0 centre1=0 centre2=0 centre3=0 centre4=0 centre5=0 centre6=0 centre7=0
.param tau0r=0 tau0f=0 tau90r=0 tau90f=0 tau180r=0 tau180f=0 tau270r=0 tau270f=0
.csparam span={span}
.csparam steps={steps}
.csparam centre0={centre0}
.csparam centre1={centre1}
.csparam centre2={centre2}
.csparam centre3={centre3}
.csparam centre4={centre4}
.csparam centre5={centre5}
.csparam centre6={centre6}
.csparam centre7={centre7}

* dq pad crossings, ps against each sampler's ideal place, at least one ui apart
.param c1={t0+2.00*tper+tau0r*1e-12}
.param c2={t0+2.50*tper+tau180f*1e-12}
.param c3={t0+3.25*tper+tau90r*1e-12}
.param c4={t0+3.75*tper+tau270f*1e-12}
.param c5={t0+4.50*tper+tau180r*1e-12}
.param c6={t0+5.00*tper+tau0f*1e-12}
.param c7={t0+5.75*tper+tau270r*1e-12}
.param c8={t0+6.25*tper+tau90f*1e-12}
.param h={tedge/2}

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vcode0 code0 0 {vdd*(floor(held/1)-2*floor(held/2))}
vcode1 code1 0 {vdd*(floor(held/2)-2*floor(held/4))}
vcode2 code2 0 {vdd*(floor(held/4)-2*floor(held/8))}
vcode3 code3 0 {vdd*(floor(held/8)-2*floor(held/16))}
vcode4 code4 0 {vdd*(floor(held/16)-2*floor(held/32))}

* strobe and dq at the pads, full swing with far-pad edges through 50 ohm
vdqs_t dqs_t_s 0 pulse(0 {vdd} {t0-h} {tedge} {tedge} {tper/2-tedge} {tper})
vdqs_c dqs_c_s 0 pulse({vdd} 0 {t0-h} {tedge} {tedge} {tper/2-tedge} {tper})
vdq dq_s 0 pwl(0 0 {c1-h} 0 {c1+h} {vdd} {c2-h} {vdd} {c2+h} 0 {c3-h} 0 {c3+h} {vdd}
+ {c4-h} {vdd} {c4+h} 0 {c5-h} 0 {c5+h} {vdd} {c6-h} {vdd} {c6+h} 0
+ {c7-h} 0 {c7+h} {vdd} {c8-h} {vdd} {c8+h} 0)
rdqs_t dqs_t_s dqs_t 50
rdqs_c dqs_c_s dqs_c 50
rdq dq_s dq 50

* receive pads, drivers disabled
xpad_dq dq dq_core vdd 0 pad
xpre_dq 0 0 dq_pu_b dq_pd vdd 0 tx_predrv
xdrv_dq dq_pu_b dq_pd dq_core vdd 0 tx_drv
xpad_t dqs_t t_core vdd 0 pad
xpre_t 0 0 t_pu_b t_pd vdd 0 tx_predrv
xdrv_t t_pu_b t_pd t_core vdd 0 tx_drv
xpad_c dqs_c c_core vdd 0 pad
xpre_c 0 0 c_pu_b c_pd vdd 0 tx_predrv
xdrv_c c_pu_b c_pd c_core vdd 0 tx_drv

* receivers against vref
xvref t_core c_core vref vdd 0 vref_gen
* start vref's keeper string near its level, or the operating point reports a singular matrix
.nodeset v(vref)={vdd/2} v(xvref.km1)={3*vdd/4} v(xvref.km2)={vdd/4}
xrx_dq dq_core vref dq_o dq_ob vdd 0 rx_sbd
xrx_t t_core vref ck0 ck0b vdd 0 rx_sbd
xrx_c c_core vref ck180 ck180b vdd 0 rx_sbd

* dll stage 1 at the held code, stage 2 shown by its input
xstage1 ck0 ck180 code0 code1 code2 code3 code4 ph90 ph270 vdd 0 dll_stage

* distribution, the bank under test on the far tap
xdist0 ck0 l0_0 l0_1 l0_2 l0_3 l0_4 l0_5 l0_6 l0_7 bph0 vdd 0 phase_dist
xdist90 ph90 l90_0 l90_1 l90_2 l90_3 l90_4 l90_5 l90_6 l90_7 bph90 vdd 0 phase_dist
xdist180 ck180 l180_0 l180_1 l180_2 l180_3 l180_4 l180_5 l180_6 l180_7 bph180 vdd 0 phase_dist
xdist270 ph270 l270_0 l270_1 l270_2 l270_3 l270_4 l270_5 l270_6 l270_7 bph270 vdd 0 phase_dist

xbank dq_o dq_ob bph0 bph90 bph180 bph270 q0 q90 q180 q270 ck0_o ck90_o ck180_o ck270_o vdd 0 sampler_bank

* rx_deser4 clock and data inputs
xdes0 ck0_o q0 vdd_load 0 deser_input_load
xdes90 ck90_o q90 vdd_load 0 deser_input_load
xdes180 ck180_o q180 vdd_load 0 deser_input_load
xdes270 ck270_o q270 vdd_load 0 deser_input_load

* the other eight banks' phase inputs
xl0_0 l0_0 vdd_load 0 bank_phase_load
xl0_1 l0_1 vdd_load 0 bank_phase_load
xl0_2 l0_2 vdd_load 0 bank_phase_load
xl0_3 l0_3 vdd_load 0 bank_phase_load
xl0_4 l0_4 vdd_load 0 bank_phase_load
xl0_5 l0_5 vdd_load 0 bank_phase_load
xl0_6 l0_6 vdd_load 0 bank_phase_load
xl0_7 l0_7 vdd_load 0 bank_phase_load
xl90_0 l90_0 vdd_load 0 bank_phase_load
xl90_1 l90_1 vdd_load 0 bank_phase_load
xl90_2 l90_2 vdd_load 0 bank_phase_load
xl90_3 l90_3 vdd_load 0 bank_phase_load
xl90_4 l90_4 vdd_load 0 bank_phase_load
xl90_5 l90_5 vdd_load 0 bank_phase_load
xl90_6 l90_6 vdd_load 0 bank_phase_load
xl90_7 l90_7 vdd_load 0 bank_phase_load
xl180_0 l180_0 vdd_load 0 bank_phase_load
xl180_1 l180_1 vdd_load 0 bank_phase_load
xl180_2 l180_2 vdd_load 0 bank_phase_load
xl180_3 l180_3 vdd_load 0 bank_phase_load
xl180_4 l180_4 vdd_load 0 bank_phase_load
xl180_5 l180_5 vdd_load 0 bank_phase_load
xl180_6 l180_6 vdd_load 0 bank_phase_load
xl180_7 l180_7 vdd_load 0 bank_phase_load
xl270_0 l270_0 vdd_load 0 bank_phase_load
xl270_1 l270_1 vdd_load 0 bank_phase_load
xl270_2 l270_2 vdd_load 0 bank_phase_load
xl270_3 l270_3 vdd_load 0 bank_phase_load
xl270_4 l270_4 vdd_load 0 bank_phase_load
xl270_5 l270_5 vdd_load 0 bank_phase_load
xl270_6 l270_6 vdd_load 0 bank_phase_load
xl270_7 l270_7 vdd_load 0 bank_phase_load

* the rest of the receiver and stage loads, so that every receiver output carries a
* distribution input, a stage input and one more phase input
xld_dq_o1 dq_o vdd_load 0 bank_phase_load
xld_dq_o2 dq_o vdd_load 0 stage_input_load
xld_dq_ob1 dq_ob vdd_load 0 bank_phase_load
xld_dq_ob2 dq_ob vdd_load 0 stage_input_load
xld_ck0 ck0 vdd_load 0 bank_phase_load
xld_pd ck180 vdd_load 0 bank_phase_load
xld_ck0b1 ck0b vdd_load 0 bank_phase_load
xld_ck0b2 ck0b vdd_load 0 bank_phase_load
xld_ck0b3 ck0b vdd_load 0 stage_input_load
xld_ck180b1 ck180b vdd_load 0 bank_phase_load
xld_ck180b2 ck180b vdd_load 0 bank_phase_load
xld_ck180b3 ck180b vdd_load 0 stage_input_load
xld_stage2_t ph90 vdd_load 0 stage_input_load
xld_stage2_c ph270 vdd_load 0 stage_input_load

.option method=gear
* 10 Gohm from every node to ground gives the parked sampler latches and the stage's dynamic nodes a DC
* path: each run's operating point then needs dynamic gmin stepping only, 11% less time at ff with the
* same skews
.options rshunt=1e10
.control
set num_threads=1
set noaskquit

* edges in the order of c1..c8: sampler phase in quarters and dq direction
let quarter = vector(8)
let quarter[0] = 0
let quarter[1] = 2
let quarter[2] = 1
let quarter[3] = 3
let quarter[4] = 2
let quarter[5] = 0
let quarter[6] = 3
let quarter[7] = 1
let start = vector(8)
let start[0] = 2
let start[1] = 2
let start[2] = 3
let start[3] = 3
let start[4] = 4
let start[5] = 5
let start[6] = 5
let start[7] = 6
let rising = vector(8)
let rising[0] = 1
let rising[1] = 0
let rising[2] = 1
let rising[3] = 0
let rising[4] = 1
let rising[5] = 0
let rising[6] = 1
let rising[7] = 0
let centre = vector(8)
let centre[0] = centre0
let centre[1] = centre1
let centre[2] = centre2
let centre[3] = centre3
let centre[4] = centre4
let centre[5] = centre5
let centre[6] = centre6
let centre[7] = centre7
let tper = 1.25e-9
let t0 = 0.5e-9
let lo = centre - span
let hi = centre + span
let shift = vector(8) * 0
let bracket_ok = 1
let measure_ok = 1

* two bracket runs, then bisection
let iteration = 0
while iteration < steps
  if iteration = 0
    let mid = lo
  else
    if iteration = 1
      let mid = hi
    else
      let mid = (lo + hi) / 2
    end
  end
  let m0 = mid[0]
  let m1 = mid[1]
  let m2 = mid[2]
  let m3 = mid[3]
  let m4 = mid[4]
  let m5 = mid[5]
  let m6 = mid[6]
  let m7 = mid[7]
  alterparam tau0r = $&m0
  alterparam tau180f = $&m1
  alterparam tau90r = $&m2
  alterparam tau270f = $&m3
  alterparam tau180r = $&m4
  alterparam tau0f = $&m5
  alterparam tau270r = $&m6
  alterparam tau90f = $&m7
  reset
  tran 1p 9.9n 0 $&tmax_step
  let half = v(vdd)[0] / 2

  let k = 0
  while k < 8
    let tcycle = t0 + start[k] * tper
    let tideal = tcycle + quarter[k] * tper / 4
    let tfrom = tideal - tper / 8
    let tto = tideal + tper / 8
    let tstrobe = -1
    let tdq = -1
    let tck = -1
    let qlevel = -1
    let tsfrom = tcycle - 0.2e-9
    let tsto = tcycle + 0.2e-9
    meas tran tstrobe when v(dqs_t)=v(dqs_c) rise=1 from=$&tsfrom to=$&tsto
    meas tran tdq when v(dq)=$&half cross=1 from=$&tfrom to=$&tto
    if quarter[k] = 0
      meas tran tck when v(ck0_o)=$&half rise=1 from=$&tideal
    end
    if quarter[k] = 1
      meas tran tck when v(ck90_o)=$&half rise=1 from=$&tideal
    end
    if quarter[k] = 2
      meas tran tck when v(ck180_o)=$&half rise=1 from=$&tideal
    end
    if quarter[k] = 3
      meas tran tck when v(ck270_o)=$&half rise=1 from=$&tideal
    end
    let tread = tck + 0.45 * tper
    if quarter[k] = 0
      meas tran qlevel find v(q0) at=$&tread
    end
    if quarter[k] = 1
      meas tran qlevel find v(q90) at=$&tread
    end
    if quarter[k] = 2
      meas tran qlevel find v(q180) at=$&tread
    end
    if quarter[k] = 3
      meas tran qlevel find v(q270) at=$&tread
    end
    if tstrobe < 0 or tdq < 0 or tck < 0 or qlevel < -0.5
      let measure_ok = 0
    end
    let shift[k] = (tdq - tstrobe - quarter[k] * tper / 4) * 1e12 - mid[k]
    let taken = qlevel gt half
    if rising[k] = 0
      let taken = 1 - taken
    end
    if iteration = 0
      if taken = 0
        let bracket_ok = 0
      end
    end
    if iteration = 1
      if taken = 1
        let bracket_ok = 0
      end
    end
    if iteration > 1
      if taken = 1
        let lo[k] = mid[k]
      else
        let hi[k] = mid[k]
      end
    end
    let k = k + 1
  end
  destroy all
  let iteration = iteration + 1
end

* skew of each sampler, positive when it samples the pad late
let flip = (lo + hi) / 2 + shift
let skew_0_rise = flip[0]
let skew_180_fall = flip[1]
let skew_90_rise = flip[2]
let skew_270_fall = flip[3]
let skew_180_rise = flip[4]
let skew_0_fall = flip[5]
let skew_270_rise = flip[6]
let skew_90_fall = flip[7]
if measure_ok = 0
  echo rx_skew_error = a pad crossing, clock edge or decision was not found
else
  if bracket_ok = 0
    echo rx_skew_error = an edge was not bracketed
  else
    echo skew_0_rise_ps = $&skew_0_rise
    echo skew_0_fall_ps = $&skew_0_fall
    echo skew_90_rise_ps = $&skew_90_rise
    echo skew_90_fall_ps = $&skew_90_fall
    echo skew_180_rise_ps = $&skew_180_rise
    echo skew_180_fall_ps = $&skew_180_fall
    echo skew_270_rise_ps = $&skew_270_rise
    echo skew_270_fall_ps = $&skew_270_fall
    let k = 0
    while k < 8
      let centre_k = (lo[k] + hi[k]) / 2
      echo bisect_centre$&k = $&centre_k
      let k = k + 1
    end
  end
end
quit
.endc
.end
