.subckt tx_mux2 de do ck ckb y vdd vss

* Transmission gates are used, not clocked tristate inverters. A tristate leg has
* a floating node in its stack that the off-side input kicks when it changes
* just after the clock edge, which moved the on-side edge by up to 10 ps.
* Here x is always driven by a static tx_ser4 output, and at the hand-over with
* de = do both gates drive it to the same level, so no keeper is needed.

* even gate, on while ck is high
xnte de ck x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpte de ckb x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* odd gate, on while ck is low
xnto do ckb x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpto do ck x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output buffer
* p of the first stage trims rise against fall delay
xn1 xb x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 xb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* 40 to 65 ps edges into tx_predrv
xn2 y xb vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98
xp2 y xb vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78

* wire loads
cwx x vss 1f
cwxb xb vss 0.5f
* route to tx_predrv input a
cwy y vss 3f
cwck ck vss 2f
cwckb ckb vss 2f
cwde de vss 1f
cwdo do vss 1f

.ends tx_mux2
