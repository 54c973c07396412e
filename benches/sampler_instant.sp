sampler_instant: sampling instant of each sampler against its strobe crossing
.include ../spice/loads.spice

.param tper=1.25n t0=0.5n tedge=75p
.param tau0r=0 tau0f=0 tau90r=0 tau90f=0 tau180r=0 tau180f=0 tau270r=0 tau270f=0

* dq edge crossings, ps offsets against the matching strobe crossing
* edges are at least one ui apart, as at 1.6 gb/s. quarter-period pulses do not reach the
* rails through the data replica at ss and put a pattern split of up to 28 ps on the instants.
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
* the distribution and the other banks' inputs draw from their own source, out of the bank's energy
vdist vdd_dist 0 {vdd}
vss vss 0 0
vhalf vhalf 0 {vdd/2}

* strobe and its quadrature phases, parked until t0
vph0 ph0_s 0 pulse(0 {vdd} {t0-h} {tedge} {tedge} {tper/2-tedge} {tper})
vph180 ph180_s 0 pulse({vdd} 0 {t0-h} {tedge} {tedge} {tper/2-tedge} {tper})
vph90 ph90_s 0 pulse(0 {vdd} {t0+tper/4-h} {tedge} {tedge} {tper/2-tedge} {tper})
vph270 ph270_s 0 pulse({vdd} 0 {t0+tper/4-h} {tedge} {tedge} {tper/2-tedge} {tper})
rph0 ph0_s ph0 150
rph180 ph180_s ph180 150
rph90 ph90_s ph90 150
rph270 ph270_s ph270 150

* dq, one edge beside each strobe crossing under test
vdp dp_s 0 pwl(0 0 {c1-h} 0 {c1+h} {vdd} {c2-h} {vdd} {c2+h} 0 {c3-h} 0 {c3+h} {vdd}
+ {c4-h} {vdd} {c4+h} 0 {c5-h} 0 {c5+h} {vdd} {c6-h} {vdd} {c6+h} 0
+ {c7-h} 0 {c7+h} {vdd} {c8-h} {vdd} {c8+h} 0)
vdn dn_s 0 pwl(0 {vdd} {c1-h} {vdd} {c1+h} 0 {c2-h} 0 {c2+h} {vdd} {c3-h} {vdd} {c3+h} 0
+ {c4-h} 0 {c4+h} {vdd} {c5-h} {vdd} {c5+h} 0 {c6-h} 0 {c6+h} {vdd}
+ {c7-h} {vdd} {c7+h} 0 {c8-h} 0 {c8+h} {vdd})
rdp dp_s d_p 150
rdn dn_s d_n 150

* the byte's distribution, with the bank under test on the far tap of every phase
xdist0 ph0 l0_0 l0_1 l0_2 l0_3 l0_4 l0_5 l0_6 l0_7 bph0 vdd_dist vss phase_dist
xdist90 ph90 l90_0 l90_1 l90_2 l90_3 l90_4 l90_5 l90_6 l90_7 bph90 vdd_dist vss phase_dist
xdist180 ph180 l180_0 l180_1 l180_2 l180_3 l180_4 l180_5 l180_6 l180_7 bph180 vdd_dist vss phase_dist
xdist270 ph270 l270_0 l270_1 l270_2 l270_3 l270_4 l270_5 l270_6 l270_7 bph270 vdd_dist vss phase_dist

xbank d_p d_n bph0 bph90 bph180 bph270 q0 q90 q180 q270 ck0_o ck90_o ck180_o ck270_o vdd vss sampler_bank

* phase inputs of the other eight banks
xl0_0 l0_0 vdd_dist vss bank_phase_load
xl0_1 l0_1 vdd_dist vss bank_phase_load
xl0_2 l0_2 vdd_dist vss bank_phase_load
xl0_3 l0_3 vdd_dist vss bank_phase_load
xl0_4 l0_4 vdd_dist vss bank_phase_load
xl0_5 l0_5 vdd_dist vss bank_phase_load
xl0_6 l0_6 vdd_dist vss bank_phase_load
xl0_7 l0_7 vdd_dist vss bank_phase_load
xl90_0 l90_0 vdd_dist vss bank_phase_load
xl90_1 l90_1 vdd_dist vss bank_phase_load
xl90_2 l90_2 vdd_dist vss bank_phase_load
xl90_3 l90_3 vdd_dist vss bank_phase_load
xl90_4 l90_4 vdd_dist vss bank_phase_load
xl90_5 l90_5 vdd_dist vss bank_phase_load
xl90_6 l90_6 vdd_dist vss bank_phase_load
xl90_7 l90_7 vdd_dist vss bank_phase_load
xl180_0 l180_0 vdd_dist vss bank_phase_load
xl180_1 l180_1 vdd_dist vss bank_phase_load
xl180_2 l180_2 vdd_dist vss bank_phase_load
xl180_3 l180_3 vdd_dist vss bank_phase_load
xl180_4 l180_4 vdd_dist vss bank_phase_load
xl180_5 l180_5 vdd_dist vss bank_phase_load
xl180_6 l180_6 vdd_dist vss bank_phase_load
xl180_7 l180_7 vdd_dist vss bank_phase_load
xl270_0 l270_0 vdd_dist vss bank_phase_load
xl270_1 l270_1 vdd_dist vss bank_phase_load
xl270_2 l270_2 vdd_dist vss bank_phase_load
xl270_3 l270_3 vdd_dist vss bank_phase_load
xl270_4 l270_4 vdd_dist vss bank_phase_load
xl270_5 l270_5 vdd_dist vss bank_phase_load
xl270_6 l270_6 vdd_dist vss bank_phase_load
xl270_7 l270_7 vdd_dist vss bank_phase_load

* rx_deser4 estimates
cck0 ck0_o 0 10f
cck90 ck90_o 0 10f
cck180 ck180_o 0 10f
cck270 ck270_o 0 10f
cq0 q0 0 5f
cq90 q90 0 5f
cq180 q180 0 5f
cq270 q270 0 5f

.option method=gear
.control
set num_threads=1
set noaskquit

* edges in the order of c1..c8
let nominal = vector(8)
let nominal[0] = 2.00
let nominal[1] = 2.50
let nominal[2] = 3.25
let nominal[3] = 3.75
let nominal[4] = 4.50
let nominal[5] = 5.00
let nominal[6] = 5.75
let nominal[7] = 6.25
let rising = vector(8)
let rising[0] = 1
let rising[1] = 0
let rising[2] = 1
let rising[3] = 0
let rising[4] = 1
let rising[5] = 0
let rising[6] = 1
let rising[7] = 0
let tper = 1.25e-9
let t0 = 0.5e-9
let span = 100
let lo = vector(8)*0 - span
let hi = vector(8)*0 + span
let shift = vector(8)*0
let verdict = vector(8)*0
let bracket_ok = 1
let clk_to_q = 0
let energy_static = 0
let energy_active = 0
let cin_phase = 0
let cin_data = 0
let x_memory = 0

* two bracket runs, then bisection
let iteration = 0
let iterations = 11
while iteration < iterations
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
  tran 1p 9.2n 0 1p

  let k = 0
  while k < 8
    let tnom = t0 + nominal[k] * tper
    let tfrom = tnom - tper / 8
    let tto = tnom + tper / 8
    let tcheck = tnom + 0.6 * tper
    let phase = (nominal[k] - floor(nominal[k])) * 4
    let tph = -100
    let tdq = -100
    let qlevel = -100
    if phase = 0
      meas tran tph when v(ph0)=v(vhalf) rise=1 from=$&tfrom to=$&tto
      meas tran qlevel find v(q0) at=$&tcheck
    end
    if phase = 1
      meas tran tph when v(ph90)=v(vhalf) rise=1 from=$&tfrom to=$&tto
      meas tran qlevel find v(q90) at=$&tcheck
    end
    if phase = 2
      meas tran tph when v(ph180)=v(vhalf) rise=1 from=$&tfrom to=$&tto
      meas tran qlevel find v(q180) at=$&tcheck
    end
    if phase = 3
      meas tran tph when v(ph270)=v(vhalf) rise=1 from=$&tfrom to=$&tto
      meas tran qlevel find v(q270) at=$&tcheck
    end
    meas tran tdq when v(d_p)=v(d_n) cross=1 from=$&tfrom to=$&tto
    if tph < -50 or tdq < -50 or qlevel < -50
      echo sampler_instant_error = measurement failed on edge $&k
      let bracket_ok = 0
    end
    let shift[k] = (tdq - tph) * 1e12 - mid[k]
    let taken = qlevel gt v(vhalf)[0]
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

  * figures from the early bracket run, where every edge is far ahead of its strobe
  if iteration = 0
    meas tran tph_a when v(bph0)=v(vhalf) rise=1 from=2.95n to=3.25n
    meas tran tq_a when v(q0)=v(vhalf) rise=1 from=2.95n to=3.85n
    meas tran tph_b when v(bph90)=v(vhalf) rise=1 from=3.25n to=3.55n
    meas tran tq_b when v(q90)=v(vhalf) rise=1 from=3.25n to=4.15n
    meas tran tph_c when v(bph180)=v(vhalf) rise=1 from=4.8n to=5.15n
    meas tran tq_c when v(q180)=v(vhalf) rise=1 from=4.8n to=5.7n
    meas tran tph_d when v(bph270)=v(vhalf) rise=1 from=6.4n to=6.7n
    meas tran tq_d when v(q270)=v(vhalf) rise=1 from=6.4n to=7.3n
    meas tran tph_e when v(bph180)=v(vhalf) rise=1 from=7.3n to=7.6n
    meas tran tq_e when v(q180)=v(vhalf) fall=1 from=7.3n to=8.2n
    let clk_to_q = tq_a - tph_a
    let cq = tq_b - tph_b
    if cq > clk_to_q
      let clk_to_q = cq
    end
    let cq = tq_c - tph_c
    if cq > clk_to_q
      let clk_to_q = cq
    end
    let cq = tq_d - tph_d
    if cq > clk_to_q
      let clk_to_q = cq
    end
    let cq = tq_e - tph_e
    if cq > clk_to_q
      let clk_to_q = cq
    end
    * x1 and x2 of sampler 0 as its clock starts to rise for the first test edge, after a
    * decision of 0. the nodes are named as in the flat extraction that signoff simulates.
    let tenth = v(vdd)[0] / 10
    meas tran tck_a when v(ck0_o)=$&tenth rise=1 from=$&tph_a to=3.6n
    meas tran x1_a find v(xbank.xsa0_x1) at=$&tck_a
    meas tran x2_a find v(xbank.xsa0_x2) at=$&tck_a
    let x_memory = x1_a - x2_a
    meas tran qs integ i(vdd) from=1.55n to=2.8n
    meas tran qa integ i(vdd) from=2.8n to=5.3n
    meas tran qph integ i(vph0) from=2.94n to=3.25n
    meas tran qdp integ i(vdp) from=2.84n to=3.1n
    let vsupply = v(vdd)[0]
    let energy_static = -qs * vsupply
    let energy_active = -qa * vsupply / 2
    let cin_phase = -qph / vsupply
    let cin_data = -qdp / vsupply
  end

  destroy all
  let iteration = iteration + 1
end

* instants, mean of the rising and falling dq edge
let flip = (lo + hi) / 2 + shift
let instant_0 = (flip[0] + flip[5]) / 2
let instant_90 = (flip[2] + flip[7]) / 2
let instant_180 = (flip[4] + flip[1]) / 2
let instant_270 = (flip[6] + flip[3]) / 2
let worst = abs(instant_0)
if abs(instant_90) > worst
  let worst = abs(instant_90)
end
if abs(instant_180) > worst
  let worst = abs(instant_180)
end
if abs(instant_270) > worst
  let worst = abs(instant_270)
end
let edge_worst = 0
let k = 0
while k < 8
  if abs(flip[k]) > edge_worst
    let edge_worst = abs(flip[k])
  end
  let k = k + 1
end
let split_0 = flip[0] - flip[5]
let split_90 = flip[2] - flip[7]
let split_180 = flip[4] - flip[1]
let split_270 = flip[6] - flip[3]
let clk_to_q_ps = clk_to_q * 1e12
let energy_static_fj = energy_static * 1e15
let energy_active_fj = energy_active * 1e15
let cin_phase_ff = cin_phase * 1e15
let cin_data_ff = cin_data * 1e15
let x_memory_mv = x_memory * 1e3

* an edge that was not bracketed leaves its instant unknown
if bracket_ok = 0
  echo sampler_instant_error = an edge was not bracketed by +-$&span ps
  echo instant_0_ps = nan
  echo instant_90_ps = nan
  echo instant_180_ps = nan
  echo instant_270_ps = nan
  echo instant_worst_ps = nan
  echo edge_worst_ps = nan
else
  echo instant_0_ps = $&instant_0
  echo instant_90_ps = $&instant_90
  echo instant_180_ps = $&instant_180
  echo instant_270_ps = $&instant_270
  echo instant_worst_ps = $&worst
  echo edge_worst_ps = $&edge_worst
end
echo rise_minus_fall_0_ps = $&split_0
echo rise_minus_fall_90_ps = $&split_90
echo rise_minus_fall_180_ps = $&split_180
echo rise_minus_fall_270_ps = $&split_270
echo clk_to_q_ps = $&clk_to_q_ps
echo energy_period_static_fj = $&energy_static_fj
echo energy_period_active_fj = $&energy_active_fj
echo cin_phase_ff = $&cin_phase_ff
echo cin_data_ff = $&cin_data_ff
echo x_memory_mv = $&x_memory_mv
quit
.endc
.end
