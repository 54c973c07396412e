# lane

## Last frame of the 180 and 270 deserialisers

The strobe parks with DQS_c high, so ck180 and ph270 end a burst on a rising edge and give no falling edge after it. The rx_deser4 on those phases therefore never loads its postamble frame, and its word clock shows nine loads in a burst of ten frames. The picker needs only the first sample of the postamble from the 0 degree deserialiser, so the bench script reads the missing frame as the register holds it (the frame before) and logs the number of loads. Every other frame must load on the 4 T grid or the run fails.

## Pad block stops the transient

The lane at tt stopped at 3.69 ns with "Timestep too small" on vdd_load, as the first aggressor edge reached a far-end pad. The same stop is seen with one pad block driven to 2.2 V through 48 Ω and no channel. The kit ESD diode to vdd (sky130_fd_pr__diode_pd2nw_05v5, area 100 um²) fails to converge once it is forward biased. The fix belongs to the pad block, and the lane cannot run at any corner until it is made.

## dll_stage parameter check

The lane at tt aborts before the transient because the BSIM4 parameter check of the 16-finger code switch in the last dll_stage_bank instance (xsw4, w=6.72 nf=16) finds a negative mobility. A deck holding one dll_stage shows the same abort. The dll_curve bench runs with the same cells, so the cause was not found. The fix belongs to dll_stage.

## Run time

The netlist of the whole lane holds about 2100 transistors, of which the four rx_deser4 hold 1008. At tt ngspice took 84 s to expand the subcircuits (the time grows with the square of the device count) and 671 s for the 126.25 ns transient, 5.3 s for each ns, with the pad block and dll_stage not yet in the netlist. A 10 minute budget allows about 4 s for each ns. The DQ chain's clock-to-pad delay in that run was about 0.6 ns, which sets the aggressor launch offset.
