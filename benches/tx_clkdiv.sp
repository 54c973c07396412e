tx_clkdiv: ck200 and ld against ck800 after a reset release

.param tper=1.25n tedge=60p

vdd vdd 0 {vdd}
vdd_div vdd_div 0 {vdd}

* ck800 through the clock source impedance
vck ck_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {tper/2-tedge} {tper})
rck ck_src ck 50

* the registers' own clocks, so that the current into ck is the divider's alone
vck_do ck_do_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {tper/2-tedge} {tper})
vck_de ck_de_src 0 pulse({vdd} 0 1n {tedge} {tedge} {tper/2-tedge} {tper})
rck_do ck_do_src ck_do 50
rck_de ck_de_src ck_de 50

* release in the middle of the ck low phase before edge 1 at 2.28 ns
vrst rst_src 0 pwl(0 0 1.92n 0 1.98n {vdd})
rrst rst_src rst_n 200

xdiv ck rst_n ld ck200 vdd_div 0 tx_clkdiv

* clock input of the 16:8 stage and its wire, as in lane_tx
cwck200 ck200 0 20f

* words with no repeat under rotation, so a load one edge off reads wrong
vone one 0 {vdd}
rde0 one de0 200
rde1 0 de1 200
rde2 one de2 200
rde3 one de3 200
rdo0 one do0 200
rdo1 one do1 200
rdo2 0 do2 200
rdo3 one do3 200

xser_e de0 de1 de2 de3 ld ck_de q_e vdd 0 tx_ser4
xser_o do0 do1 do2 do3 ld ck_do q_o vdd 0 tx_ser4
xmux q_e q_o ck_do ck_de y vdd 0 tx_mux2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 33n 0 5p
wrdata tx_clkdiv_waves.txt v(ck) v(rst_n) v(ck200) v(ld) v(vdd) v(q_e) v(q_o) v(de0) v(de1) v(de2) v(de3) v(do0) v(do1) v(do2) v(do3)
meas tran qdiv integ i(vdd_div) from=12.25n to=32.25n
let energy_fj = -qdiv * v(vdd)[0] / 16 * 1e15
echo "energy_per_ck_fj = $&energy_fj"
.endc

.end
