input capacitance
.include /work/main/build/dev/tt/header.spice
.include /work/main/spice/rx_deser4.spice
vss vss 0 0
vdd vdd 0 {vdd}
vgate gate 0 pwl(0 0 1n 0 1.06n {vdd} 20n {vdd} 20.06n 0)
vck ck 0 pulse(0 {vdd} 2n 60p 60p 565p 1.25n 10)
vd d 0 pwl(0 0 5.2n 0 5.26n {vdd} 7.7n {vdd} 7.76n 0)
xdut d ck gate q0 q1 q2 q3 wck vdd vss rx_deser4
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cw wck 0 20f
.control
set num_threads=1
tran 1p 22n
meas tran qck integ i(vck) from=5.95n to=6.35n
meas tran qd integ i(vd) from=5.1n to=5.6n
meas tran qg integ i(vgate) from=19.9n to=20.5n
let cck = -qck/1.8
let cd = -qd/1.8
let cg = qg/1.8
print cck cd cg
.endc
.end
