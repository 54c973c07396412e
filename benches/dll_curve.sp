* dll_stage delay curve, two stages in series over all 32 codes
.include ../spice/loads.spice

.param code=0

* supplies and code, same code on both stages
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vcode0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* 800 mhz strobe pair, 60 ps edges through 100 ohm
vck_t src_t 0 pulse(0 {vdd} 200p 60p 60p 565p 1.25n)
vck_c src_c 0 pulse({vdd} 0 200p 60p 60p 565p 1.25n)
rck_t src_t ck0 100
rck_c src_c ck180 100

* the lane's two stages
xstage1 ck0 ck180 code0 code1 code2 code3 code4 ph90 ph270 vdd 0 dll_stage
xstage2 ph90 ph270 code0 code1 code2 code3 code4 d_t d_c vdd 0 dll_stage

* stage 1 drives the phase_dist input of ph90 and ph270, a copy of a bank phase input
xdist90 ph90 vdd_load 0 bank_phase_load
xdist270 ph270 vdd_load 0 bank_phase_load

* the detector's input buffers have the same first inverter
xpd_t d_t vdd_load 0 bank_phase_load
xpd_c d_c vdd_load 0 bank_phase_load
xpd_ck ck180 vdd_load 0 bank_phase_load

* stage 2 carries what stage 1 does: the detector input stands for the distribution input, and a stage input
xld_t d_t vdd_load 0 stage_input_load
xld_c d_c vdd_load 0 stage_input_load

* the strobe receivers also drive the distribution of ck0 and ck180, shown by its input stage
xld_ck0 ck0 vdd_load 0 bank_phase_load
xld_ck180 ck180 vdd_load 0 bank_phase_load

* each line reads: dll_curve code stage1_rise stage1_fall stage2_rise stage2_fall (ps, true path)
.control
set num_threads=1
let index = 0
while index < 32
  alterparam code = $&index
  reset
  * a 5 ps largest step moved no delay by more than 0.26 ps at ff against a 2 ps step, at a third of the time
  tran 2p 5.6n 0 5p
  let half = v(vdd)[0]/2
  meas tran t_in_rise when v(ck0)=$&half rise=1 td=3.0n
  meas tran t_in_fall when v(ck0)=$&half fall=1 td=3.0n
  meas tran t_ph_rise when v(ph90)=$&half rise=1 td=$&t_in_rise
  meas tran t_ph_fall when v(ph90)=$&half fall=1 td=$&t_in_fall
  meas tran t_d_rise when v(d_t)=$&half rise=1 td=$&t_ph_rise
  meas tran t_d_fall when v(d_t)=$&half fall=1 td=$&t_ph_fall
  let s1_rise = t_ph_rise - t_in_rise
  let s1_fall = t_ph_fall - t_in_fall
  let s2_rise = t_d_rise - t_ph_rise
  let s2_fall = t_d_fall - t_ph_fall
  let p1r = s1_rise*1e12
  let p1f = s1_fall*1e12
  let p2r = s2_rise*1e12
  let p2f = s2_fall*1e12
  echo dll_curve $&index $&p1r $&p1f $&p2r $&p2f
  * clear the vectors so that a failed measure prints a short line instead of the previous code's value
  destroy all
  let index = index + 1
end
.endc
.end
