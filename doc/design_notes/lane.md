# lane

## Last frame of the 180 and 270 deserialisers

The strobe parks with DQS_c high, so ck180 and ph270 end a burst on a rising edge and give no falling edge after it. The rx_deser4 on those phases therefore never loads its postamble frame, and its word clock shows nine loads in a burst of ten frames. The picker needs only the first sample of the postamble from the 0 degree deserialiser, so the bench script reads the missing frame as the register holds it (the frame before) and logs the number of loads. Every other frame must load on the 4 T grid or the run fails.

## Pad block stops the transient

The lane at tt stopped at 3.69 ns with "Timestep too small" on vdd_load, as the first aggressor edge reached a far-end pad. The same stop is seen with one pad block driven to 2.2 V through 48 Ω and no channel. The kit ESD diode to vdd (sky130_fd_pr__diode_pd2nw_05v5, area 100 um²) fails to converge once it is forward biased. The cause was in the pad block: the diodes' series resistance was scaled for an area in m² and came out near 1e-11 Ω, and the lower diode's sidewall charge steps above its knee. The pad now gives the upper diode the kit's own rs_int and uses grounded-gate ESD transistors for the lower clamp (see the pad note), and the lane runs at every corner.

## dll_stage parameter check

The lane at tt aborts before the transient because the BSIM4 parameter check of the 16-finger code switch in the last dll_stage_bank instance (xsw4, w=6.72 nf=16) finds a negative mobility. A deck holding one dll_stage shows the same abort. The dll_curve bench ran because signoff's start-up settings skip the model check. The switches are now two-finger devices in parallel copies, which pass the check at every corner (see the dll_stage note).

## Run time

The netlist of the whole lane holds about 2100 transistors, of which the four rx_deser4 hold 1008. At tt ngspice took 84 s to expand the subcircuits (the time grows with the square of the device count) and 671 s for the 126.25 ns transient, 5.3 s for each ns, with the pad block and dll_stage not yet in the netlist. With every block as transistors, ngspice took 1170 s at tt, 1161 s at ss and 1710 s at ff (signoff sim lane, the three corners run side by side), over the 10 minute goal of the plan's CI budget. The DQ chain's clock-to-pad delay in that run was about 0.6 ns, which sets the aggressor launch offset.

## Receiver loads

The first dummy loads gave the DQ receiver a phase-buffer load and a stage load on top of the sampler bank's data replica, which alone takes 22.9 fF on each of d_p and d_n. dq_o then carried about 16 fF more than ck0 and ck180 (about 22 fF each), so the DQ path was slower than the strobe paths it is meant to match. The DQ dummies were removed, and every receiver output now carries about 22 fF. The lane still reads 128 bits with no error at tt, ss and ff, and its energy at tt fell from 5.96 to 5.95 pJ per bit.

## Transmit chain bench

benches/tx_chain.sp is the short bench of the transmit blocks. One lane_tx (tx_clkdiv, two tx_ser4, tx_mux2, tx_predrv, tx_drv and pad) sends seven words of PRBS7 and a zero word through the interposer into a far pad with its own driver disabled, as in lane_rx, with both aggressors quiet behind 48 Ω and their pads. ck and ckb come through 50 Ω with 60 ps edges, and rst_n and the word inputs through 200 Ω. model/chain.py takes each word from the inputs at its load edge (4m+4), folds the far pad on every bit's launch and reads every bit at the phase of the largest vertical opening.

| Figure | tt | ss | ff |
|---|---|---|---|
| bits read, errors | 56, 0 | 56, 0 | 56, 0 |
| far-pad eye height (V) | 1.80 | 1.71 | 1.89 |
| far-pad eye width (UI) | 0.989 | 0.993 | 0.983 |
| best phase after launch (ps) | 816 | 1082 | 776 |

The figures are schematic runs of `signoff sim signoff/dq_slice.toml chain --corner C`. The crossed corners are in doc/crossed_corners.md.

