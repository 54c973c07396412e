.subckt dll_stage in_t in_c code0 code1 code2 code3 code4 out_t out_c vdd vss

* matched true and complement paths
xpath_t in_t code0 code1 code2 code3 code4 out_t vdd vss dll_stage_path
xpath_c in_c code0 code1 code2 code3 code4 out_c vdd vss dll_stage_path

* supply decoupling
* the strobe delay moves about 0.8% per 1% of supply, so the stage carries its own mim decap
xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
.ends dll_stage

.subckt dll_stage_path in code0 code1 code2 code3 code4 out vdd vss

* first starved node
xastp ap vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xainp a in ap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xainn a in an vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xastn an vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xabank a code0 code1 code2 code3 code4 vss dll_stage_bank
cwa a vss 2f

* second starved node
xbstp bp vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbinp b a bp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbinn b a bn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbstn bn vdd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbbank b code0 code1 code2 code3 code4 vss dll_stage_bank
cwb b vss 2f

* output buffer
xmidp m b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmidn m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwm m vss 1f
xoutp out m vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoutn out m vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwout out vss 3f
.ends dll_stage_path

.subckt dll_stage_bank node code0 code1 code2 code3 code4 vss

* binary mos load, switched on the gate side
* the nmos switch passes only up to vdd-vt, which trims the load at the slow corner and keeps the code slope nearly equal across corners
xsw0 node code0 g0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1 node code1 g1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2 node code2 g2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw3 node code3 g3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw4 node code4 g4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap0 vss g0 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 m=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcap1 vss g1 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 m=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcap2 vss g2 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcap3 vss g3 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 m=8 ad=0.203 as=0.203 pd=1.98 ps=1.98
xcap4 vss g4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.7 m=16 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends dll_stage_bank
