dll_pd_centre: skew of stage 2's rising edge against ck180 at which the detector's decision flips

.param tper=1.25n t0=1.0n tedge=60p base=0
.param skew1=-150 skew2=0 skew3=150 skew4=0

* stage input edges, each shifted so that stage 2's rising edge lands at its skew against ck
.param r0={t0-tper+base*1e-12}
.param r1={t0+(base+skew1)*1e-12}
.param r2={t0+tper+(base+skew2)*1e-12}
.param r3={t0+2*tper+(base+skew3)*1e-12}
.param r4={t0+3*tper+(base+skew4)*1e-12}
.param h={tedge/2}
.param hp={tper/2}

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vcode code 0 0

* ck180 as the strobe receiver gives it, through 100 ohm
vck ck_s 0 pulse(0 {vdd} {t0-h} {tedge} {tedge} {tper/2-tedge} {tper})
rck ck_s ck 100

* stage 2 and its input pair, fed like stage 1's outputs
vin_t in_t_s 0 pwl(0 {vdd} {r0+hp-h} {vdd} {r0+hp+h} 0 {r1-h} 0 {r1+h} {vdd}
+ {r1+hp-h} {vdd} {r1+hp+h} 0 {r2-h} 0 {r2+h} {vdd} {r2+hp-h} {vdd} {r2+hp+h} 0
+ {r3-h} 0 {r3+h} {vdd} {r3+hp-h} {vdd} {r3+hp+h} 0 {r4-h} 0 {r4+h} {vdd}
+ {r4+hp-h} {vdd} {r4+hp+h} 0)
vin_c in_c_s 0 pwl(0 0 {r0+hp-h} 0 {r0+hp+h} {vdd} {r1-h} {vdd} {r1+h} 0
+ {r1+hp-h} 0 {r1+hp+h} {vdd} {r2-h} {vdd} {r2+h} 0 {r2+hp-h} 0 {r2+hp+h} {vdd}
+ {r3-h} {vdd} {r3+h} 0 {r3+hp-h} 0 {r3+hp+h} {vdd} {r4-h} {vdd} {r4+h} 0
+ {r4+hp-h} 0 {r4+hp+h} {vdd})
rin_t in_t_s in_t 100
rin_c in_c_s in_c 100
xstage2 in_t in_c code code code code code s2_t s2_c vdd 0 dll_stage

xpd s2_t s2_c ck early vdd 0 dll_pd

* the lane's other loads on ck180 and stage 2: a stage 1 input and a distribution input
.subckt pd_bench_load in vdd vss
xn1 o1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 o2 in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xp2 o2 in vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18
cwin in vss 2f
.ends pd_bench_load
xld_ck ck vdd_load 0 pd_bench_load
xld_t s2_t vdd_load 0 pd_bench_load
xld_c s2_c vdd_load 0 pd_bench_load

* synchroniser flop input and its route
xsyncn syo early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsyncp syo early vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwsync early 0 3f

.control
set num_threads=1
set noaskquit
let tper = 1.25e-9
let t0 = 1.0e-9
let half = 0

* first run gives the stage delay, which base takes out so that skew is measured from ck
* a 5 ps largest step moved the centre by 0.13 ps at ff against a 1 ps step, at a third of the time
tran 1p 6.5n 0 5p
let half = v(vdd)[0] / 2
meas tran tck when v(ck)=$&half rise=2
meas tran tin when v(in_t)=$&half rise=2
meas tran tdt when v(s2_t)=$&half rise=1 td=$&tin
let base = -1e12 * (tdt - tck)
alterparam base = $&base
destroy all
let span = 100
let lo = vector(2) * 0 - span
let hi = vector(2) * 0 + span
let shift = vector(2) * 0
let bracket_ok = 1
let measure_ok = 1
let iteration = 0
while iteration < 13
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
  alterparam skew2 = $&m0
  alterparam skew4 = $&m1
  reset
  tran 1p 6.5n 0 5p
  let half = v(vdd)[0] / 2

  * edges 2 and 4 are under test, edges 1 and 3 leave an early and a late decision before them
  let k = 0
  while k < 2
    let tnom = t0 + (1 + 2 * k) * tper
    let tfrom = tnom - 0.3 * tper
    let tto = tnom + 0.3 * tper
    let tread = tnom + 0.95 * tper
    let tck = -1
    let tdt = -1
    let level = -1
    meas tran tck when v(ck)=$&half rise=1 from=$&tfrom to=$&tto
    meas tran tdt when v(s2_t)=$&half rise=1 from=$&tfrom to=$&tto
    meas tran level find v(early) at=$&tread
    if tck < 0 or tdt < 0 or level < -0.5
      let measure_ok = 0
    end
    let shift[k] = (tdt - tck) * 1e12 - mid[k]
    let is_early = level gt half
    if iteration = 0
      if is_early = 0
        let bracket_ok = 0
      end
    end
    if iteration = 1
      if is_early = 1
        let bracket_ok = 0
      end
    end
    if iteration > 1
      if is_early = 1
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

let flip = (lo + hi) / 2 + shift
let after_early = flip[0]
let after_late = flip[1]
let offset = (after_early + after_late) / 2
if measure_ok = 0
  echo dll_pd_centre_error = a crossing or the early level was not found
else
  if bracket_ok = 0
    echo dll_pd_centre_error = the decision did not flip inside +-$&span ps
  else
    echo pd_offset_ps = $&offset
    echo pd_offset_after_early_ps = $&after_early
    echo pd_offset_after_late_ps = $&after_late
  end
end
quit
.endc
.end
