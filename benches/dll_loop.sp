dll_loop: detector decisions two codes either side of the held code, strobe toggling through the receivers
.include ../spice/loads.spice

.param held=14
.csparam held={held}
.param code={held-2}
.param tper=1.25n tedge=80p

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* strobe pair at the receiver inputs, full swing with far-pad edges
vdqs_t dqs_t_s 0 pulse(0 {vdd} 300p {tedge} {tedge} {tper/2-tedge} {tper})
vdqs_c dqs_c_s 0 pulse({vdd} 0 300p {tedge} {tedge} {tper/2-tedge} {tper})
rdqs_t dqs_t_s dqs_t 50
rdqs_c dqs_c_s dqs_c 50

* receivers against vref
xvref dqs_t dqs_c vref vdd 0 vref_gen
* start vref's keeper string near its level, or the operating point reports a singular matrix
.nodeset v(vref)={vdd/2} v(xvref.km1)={3*vdd/4} v(xvref.km2)={vdd/4}
xrx_t dqs_t vref ck0 ck0b vdd 0 rx_sbd
xrx_c dqs_c vref ck180 ck180b vdd 0 rx_sbd

* dll and detector
xstage1 ck0 ck180 code0 code1 code2 code3 code4 ph90 ph270 vdd 0 dll_stage
xstage2 ph90 ph270 code0 code1 code2 code3 code4 s2_t s2_c vdd 0 dll_stage
xpd s2_t s2_c ck180 early vdd 0 dll_pd

* distribution inputs on the four phases
xdist0 ck0 vdd_load 0 bank_phase_load
xdist180 ck180 vdd_load 0 bank_phase_load
xdist90 ph90 vdd_load 0 bank_phase_load
xdist270 ph270 vdd_load 0 bank_phase_load

* receiver outputs balanced as in the lane
xld_ck0 ck0 vdd_load 0 bank_phase_load
xld_ck0b1 ck0b vdd_load 0 bank_phase_load
xld_ck0b2 ck0b vdd_load 0 bank_phase_load
xld_ck0b3 ck0b vdd_load 0 stage_input_load
xld_ck180b1 ck180b vdd_load 0 bank_phase_load
xld_ck180b2 ck180b vdd_load 0 bank_phase_load
xld_ck180b3 ck180b vdd_load 0 stage_input_load

* stage 2 loaded as stage 1
xld_s2_t s2_t vdd_load 0 stage_input_load
xld_s2_c s2_c vdd_load 0 stage_input_load

* synchroniser input on early
xsyncn syo early 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsyncp syo early vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwsync early 0 3f

.control
set num_threads=1
set noaskquit
let decisions = 6
let verdict = vector(2)
let skew = vector(2)
let side = 0
while side < 2
  let code = held - 2 + 4 * side
  alterparam code = $&code
  reset
  * a 5 ps largest step gave the same decisions at ff as a 2 ps step and moved the skews by 0.2 ps,
  * at half the time
  tran 2p 11.5n 0 5p
  let half = v(vdd)[0] / 2

  * read early just before each of the last ck180 edges
  let highs = 0
  let lows = 0
  let found = 0
  let n = 0
  while n < decisions
    let tedge_ck = -1
    let level = -1
    let nedge = n + 4
    meas tran tedge_ck when v(ck180)=$&half rise=$&nedge
    let tread = tedge_ck - 20e-12
    meas tran level find v(early) at=$&tread
    if tedge_ck > 0 and level > -0.5
      let found = found + 1
      if level > half
        let highs = highs + 1
      else
        let lows = lows + 1
      end
    end
    let n = n + 1
  end
  let tck = -1
  let tdt = -1
  meas tran tck when v(ck180)=$&half rise=8
  let tfrom = tck - 0.6e-9
  meas tran tdt when v(s2_t)=$&half rise=1 from=$&tfrom
  let skew[side] = (tdt - tck) * 1e12
  if found < decisions
    let verdict[side] = -1
  else
    if side = 0
      let verdict[side] = highs eq decisions
    else
      let verdict[side] = lows eq decisions
    end
  end
  destroy all
  let side = side + 1
end

let early_minus2 = verdict[0]
let late_plus2 = verdict[1]
let skew_minus2 = skew[0]
let skew_plus2 = skew[1]
if early_minus2 < 0 or late_plus2 < 0
  echo dll_loop_error = a ck180 edge or the early level was not found
else
  echo loop_early_minus2 = $&early_minus2
  echo loop_late_plus2 = $&late_plus2
  echo loop_skew_minus2_ps = $&skew_minus2
  echo loop_skew_plus2_ps = $&skew_plus2
end
quit
.endc
.end
