.subckt tx_ser4 d0 d1 d2 d3 ld ck q vdd vss

* select inverter
xnld ldb ld vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xpld ldb ld vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14

* bit 0, with its mux made non-inverting so q needs a single inverter
xmux0 ld d0 ldb z1 mux0b vdd vss tx_ser4_aoi
xnm0 mux0 mux0b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpm0 mux0 mux0b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xff0 mux0 ck z0 vdd vss tx_ser4_ff

* bits 1 to 3
xmux1 ld d1 ldb z2 mux1 vdd vss tx_ser4_aoi
xff1 mux1 ck z1 vdd vss tx_ser4_ff
xmux2 ld d2 ldb z3 mux2 vdd vss tx_ser4_aoi
xff2 mux2 ck z2 vdd vss tx_ser4_ff
* zero shifts in behind d3
xmux3 ld d3 ldb vss mux3 vdd vss tx_ser4_aoi
xff3 mux3 ck z3 vdd vss tx_ser4_ff

* static output stage
xnq q z0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpq q z0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* wire loads
cwck ck vss 4f
cwld ld vss 3f
cwldb ldb vss 3f
cwz0 z0 vss 1f
cwz1 z1 vss 1.5f
cwz2 z2 vss 1.5f
cwz3 z3 vss 1.5f
cwq q vss 2f
cwd0 d0 vss 1f
cwd1 d1 vss 1f
cwd2 d2 vss 1f
cwd3 d3 vss 1f

.ends tx_ser4

.subckt tx_ser4_aoi a1 b1 a2 b2 y vdd vss
xna1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xnb1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xna2 y a2 n2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xnb2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xpa1 p1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xpb1 p1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xpa2 y a2 p1 vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xpb2 y b2 p1 vdd sky130_fd_pr__pfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
cwy y vss 0.5f
.ends tx_ser4_aoi

.subckt tx_ser4_ff d ck z vdd vss

* input stage, open while ck is low
xp1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 x ck p1 vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharged stage
xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage
xp4 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn5 z y n3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xn4 n3 ck vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

cwx x vss 0.5f
cwy y vss 0.5f
.ends tx_ser4_ff
