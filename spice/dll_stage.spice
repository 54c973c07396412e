.subckt dll_stage in_t in_c code0 code1 code2 code3 code4 out_t out_c vdd vss

* matched true and complement paths
xpath_t in_t code0 code1 code2 code3 code4 out_t vdd vss dll_stage_path
xpath_c in_c code0 code1 code2 code3 code4 out_c vdd vss dll_stage_path

* supply decoupling
* the stage delay moves about 1.1% per 1% of supply, so the stage carries its own mim decap
* 1.8 pF, under the delay line
xdecap vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1
.ends dll_stage

.subckt dll_stage_path in code0 code1 code2 code3 code4 out vdd vss

* first starved node
* starve devices 3x the input pair so the stack sets the current, gates tied to the rails
xastp ap vss vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* two fingers halve the drain on the loaded node
xainp a in ap vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xainn a in an vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xastn an vdd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xabank a code0 code1 code2 code3 code4 vss dll_stage_bank
cwa a vss 2f

* second starved node
xbstp bp vss vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xbinp b a bp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xbinn b a bn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xbstn bn vdd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbbank b code0 code1 code2 code3 code4 vss dll_stage_bank
cwb b vss 2f

* output buffer
* small first inverter to keep the load off node b, p/n 2:1 balances rise and fall
xmidp m b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmidn m b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwm m vss 1f
* 3x fan-out into the sampler phase input
xoutp out m vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoutn out m vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwout out vss 3f
.ends dll_stage_path

.subckt dll_stage_bank node code0 code1 code2 code3 code4 vss

* binary mos load, switched on the gate side
* unit 0.75x0.75 gate for about 8 ps a code at every corner
* the nmos switch passes only up to vdd-vt, which trims the load at the slow corner and keeps the code slope nearly equal across corners
* fingered switches share drains to cut the code-0 load
* upper bits repeat the two-finger switch with m because nf = 4 and above fails the kit model parameter check at some corners
xsw0 node code0 g0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1 node code1 g1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xsw2 node code2 g2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 m=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xsw3 node code3 g3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 m=4 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xsw4 node code4 g4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 m=8 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xcap0 vss g0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.75 m=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xcap1 vss g1 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.75 m=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xcap2 vss g2 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.75 m=4 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xcap3 vss g3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.75 m=8 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xcap4 vss g4 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.75 m=16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
.ends dll_stage_bank
