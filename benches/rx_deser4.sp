rx_deser4: six frames of decisions after the gate opens

.param tper=1.25n tedge=60p

vdd vdd 0 {vdd}

* gate from the logic, open 1.5 ns before edge 0 at 2.53 ns
vgate gate_src 0 pwl(0 0 1n 0 1.06n {vdd})
rgate gate_src gate 200

* buffered sampler phase
vck ck_src 0 pulse(0 {vdd} 2.5n {tedge} {tedge} {tper/2-tedge} {tper})
rck ck_src ck 100

* decisions of prbs7, each 300 ps after its rising edge as from a sampler
vd d_src 0 pwl(0 0 2.800n 0 2.860n {vdd} 5.300n {vdd} 5.360n 0 6.550n 0 6.610n {vdd} 11.550n {vdd} 11.610n 0 12.800n 0 12.860n {vdd} 15.300n {vdd} 15.360n 0 19.050n 0 19.110n {vdd} 21.550n {vdd} 21.610n 0 22.800n 0 22.860n {vdd} 24.050n {vdd} 24.110n 0 26.550n 0 26.610n {vdd} 27.800n {vdd} 27.860n 0 29.050n 0 29.110n {vdd} 32.800n {vdd} 32.860n 0)
rd d_src d 1k

xdes d ck gate q0 q1 q2 q3 wck vdd 0 rx_deser4

* logic inputs and route
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cwck wck 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 36n 0 10p
wrdata rx_deser4_waves.txt v(ck) v(gate) v(d) v(q0) v(q1) v(q2) v(q3) v(wck) v(vdd)
.endc

.end
