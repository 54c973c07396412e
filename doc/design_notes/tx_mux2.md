# tx_mux2

## Design

The half-rate mux merges the two 800 Mb/s register outputs into the 1.6 Gb/s stream for the pre-driver. Output y follows de while ck is high and do while ck is low, without inversion. The even register (de) is clocked by ckb, so it changes just after ck falls and is stable while ck is high. The odd register (do) is clocked by ck and is stable while ck is low. The mux therefore never selects a moving input.

Each input reaches the internal node x through a transmission gate. The even gate conducts while ck is high (nfet gate on ck, pfet gate on ckb), and the odd gate conducts while ck is low. Two inverters (x to xb to y) restore the edge and drive tx_predrv. A bit leaves on the clock edge that opens its gate, so the ck-to-y delay is set by the gate turn-on, the tx_ser4 output stage driving x through the gate, and the two inverters.

At the hand-over both gates conduct for a few ps. When de equals do they drive x to the same level and y does not move. When they differ, the short overlap only delays the start of the edge, and it is the same for both halves. No keeper is used, because x is driven by one register or the other at every instant.

The even and odd paths use the same devices with ck and ckb exchanged. The two half-UIs are therefore equal to the extent that ck and ckb are complementary (see Clock skew). The p width of the first inverter was trimmed so that the rising and falling ck-to-y delays match at tt.

## Ports

| Port | Direction | Description |
|---|---|---|
| de | input | even bits, from the tx_ser4 clocked by ckb |
| do | input | odd bits, from the tx_ser4 clocked by ck |
| ck | input | ck800 true phase |
| ckb | input | ck800 complement |
| y | output | serial data to tx_predrv input a |
| vdd | supply | supply of the transmit chain (vdd_dq or vdd_dqs) |
| vss | supply | ground |

## Devices

| Instance | Device | Size (um) | Reason |
|---|---|---|---|
| xnte, xnto | nfet_01v8 | w = 1, l = 0.15 | gate nfet, keeps the selected load near 9 fF |
| xpte, xpto | pfet_01v8 | w = 2, l = 0.15 | gate pfet |
| xn1 | nfet_01v8 | w = 0.84, l = 0.15 | first inverter, light load on x |
| xp1 | pfet_01v8 | w = 1.8, l = 0.15 | trims rise against fall delay |
| xn2 | nfet_01v8 | w = 1.7, l = 0.15 | output inverter, 36 to 63 ps edges |
| xp2 | pfet_01v8 | w = 4.6, l = 0.15 | output inverter |

The wire loads are estimates: 3 fF on y for the route to tx_predrv, 2 fF on each clock input, 1 fF on each data input and on x, and 0.5 fF on xb.

## Test conditions

The figures come from schematic transient runs in ngspice at tt, ss and ff with the corner headers. The bench is not yet a kept bench in benches/. Both inputs are driven by real tx_ser4 instances (de clocked by ckb, do by ck), loaded at the contract's ld timing with 18 eight-bit frames (ten fixed patterns and 64 bits of PRBS7). The first two frames are discarded because the registers start from an unknown state, which leaves 128 checked bits. Output y drives tx_predrv (oe high) and tx_drv with 1.2 pF at the pad. The mux, the registers, the pre-driver and the driver each have their own supply source. Clocks ck and ckb are complementary PWL sources with 60 ps edges and no skew, through 50 Ω, with 10 fF and 5 fF of extra load standing for the rest of the ck800 tree.

Delays are measured from the crossing of ck and ckb to the 50% crossing of y, for every edge of y, and grouped by the selected input and the direction. The duty cycle is taken over the 01010101 frame. The glitch figure is the largest excursion of y from its rail from 100 ps before to 400 ps after each hand-over at which the bit does not change. Energy is the charge drawn from the mux supply over the 128 checked bits, times vdd, divided by 128, and includes the tx_predrv input.

Input capacitance is the charge drawn from each source divided by vdd, in a separate transient with PWL inputs (200 Ω on de and do, 50 Ω on ck and ckb) following the same timing. For de and do, the deselected figure comes from an input edge while its gate is off. The selected figure is the extra charge drawn when the gate opens onto x held at the opposite level, which is the load the register sees at that edge.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| ck to y, de bit rising (ps) | 133.3 | 169.8 | 104.7 |
| ck to y, de bit falling (ps) | 133.6 | 174.8 | 105.3 |
| ck to y, do bit rising (ps) | 133.3 | 169.8 | 104.7 |
| ck to y, do bit falling (ps) | 133.3 | 174.5 | 105.1 |
| do minus de, rising / falling (ps) | 0.04 / −0.24 | 0.06 / −0.28 | 0.01 / −0.22 |
| spread of each delay over the pattern (ps) | 0.4 | 0.6 | 0.2 |
| y rise 10 to 90% (ps) | 50.6 | 63.5 | 40.9 |
| y fall 90 to 10% (ps) | 46.3 | 62.3 | 36.5 |
| duty cycle of y, 01010101 (%) | 50.04 | 50.41 | 50.06 |
| largest glitch at a hand-over with de = do (mV) | 0.4 | 0.9 | 0.3 |
| bit errors in 128 bits | 0 | 0 | 0 |
| energy per bit, mux supply (fJ) | 21.7 | 19.9 | 23.5 |

The even and odd halves differ by less than 0.3 ps at every corner, so successive bits alternate in width by less than 0.6 ps. The delay does not depend on the preceding bits. At ss the rising and falling delays differ by 5 ps, which moves the duty cycle of the strobe pattern to 50.4%. The falling edge at ff (36.5 ps) is slightly faster than the 40 ps aimed at.

Input capacitance:

| Input | Condition | tt (fF) | ss (fF) | ff (fF) |
|---|---|---|---|---|
| de, do | gate off (input edge) | 2.7 | 2.9 | 2.6 |
| de, do | gate opening onto x at the opposite level | 8.6 | 9.0 | 8.2 |
| ck | mean per edge | 4.8 | 4.8 | 4.8 |
| ckb | mean per edge | 4.6 | 4.5 | 4.6 |

The charge per clock edge depends on the data through the gate overlap to x, and ranges from 3.2 to 6.1 fF on both clock inputs. The clock inputs add about 15 fJ per bit at tt, drawn from the ck800 source and not from the mux supply.

## Timing at the ports

The inputs must follow the register contract. De must be stable from before ck rises until ck has fallen, and do from before ck falls until ck has risen. In the bench, tx_ser4 changes its output 65 to 88 ps after the clock crossing at ff, 86 to 111 ps at tt and 112 to 146 ps at ss. With 60 ps clock edges the closing gate is off about 30 ps after the crossing, which leaves 35 ps or more at ff. A run at ff with 80 ps clock edges and ckb 10 ps late still gave no bit errors and no pattern-dependent delay.

The ck-to-y delay is the same for all three transmit chains, because each chain uses its own copy of this block.

## Clock skew

The even gate turns on with ck rising (nfet) and ckb falling (pfet), and the odd gate with the opposite edges. A skew between ck and ckb therefore moves the two halves apart. At ff with 80 ps clock edges and ckb 10 ps late, the falling delay of the do bit exceeds that of the de bit by 6.5 ps and the rising delay falls short by 1.6 ps. To keep the half-UIs within a few ps, ck and ckb must arrive at the mux with less than about 4 ps of skew. The duty cycle of ck800 passes directly to the bit widths.

## Design failures

The first version used two clocked tristate inverters on x, with the clock devices next to x, and a single output inverter. In the tt run of the tx_ser4-fed transient bench, the ck-to-y delay of each bit moved by up to 10 ps depending on whether the deselected input changed during the edge. The off-side register switches 90 to 120 ps after the clock crossing, while x is still moving. The data transistor of the off leg can then push the floating node between it and the clock device past the rail, which turns the off clock device on slightly and loads x. This mechanism was inferred from the pattern dependence, and the node was not probed. The fix was the transmission-gate mux, in which every node is driven by a static output, and the delay spread over the pattern dropped below 0.6 ps.
