# tx_predrv

## Design

The pre-driver turns the serial data (a) into the two gate signals of tx_drv. With oe high, a = 1 pulls pu_b low and pd low (pull-up on), and a = 0 takes both to vdd (pull-down on). With oe low, pu_b is held at vdd and pd at 0 V whatever a does, so both legs of the driver are off and the pad is left to the far end.

| a | oe | pu_b | pd | Pad |
|---|---|---|---|---|
| 1 | 1 | 0 | 0 | driven high |
| 0 | 1 | vdd | vdd | driven low |
| x | 0 | vdd | 0 | high impedance |

Input a drives one small inverter (a_b), which is shared by both legs. The pull-up leg is a NOR of a_b and oe_b followed by the pu_b inverter, and the pull-down leg is a NAND of a_b and oe followed by the pd inverter. Each leg therefore has two stages after the common input, and both legs see the same a_b edge.

Break-before-make comes from skewed sizing, not from feedback. In each leg the transistors that turn the driver off are strong (the parallel device of the NOR or NAND and the matching device of the last inverter), and the series pair that turns it on is slower. When a rises, pd falls before pu_b, and when a falls, pu_b rises before pd. The edges being compared use the same device types (n, p, n on a rising input and p, n, p on a falling input), so the non-overlap scales with the corner instead of closing.

The rising pad path (input n, NOR series p, pu_b n, driver p) and the falling path (input p, NAND series n, pd p, driver n) each contain two n-limited and two p-limited edges. This keeps the rise and fall delays close at every corner. The remaining offset was trimmed with the p/n ratio of the input inverter, which moves one whole path against the other without changing the non-overlap.

## Ports

| Port | Direction | Description |
|---|---|---|
| a | input | serial data from tx_mux2 (y) |
| oe | input | output enable, static CMOS level from the logic, low on the receive side |
| pu_b | output | tx_drv pull-up gate, active low |
| pd | output | tx_drv pull-down gate, active high |
| vdd | supply | vdd_dq or vdd_dqs, the same supply as the chain's tx_drv |
| vss | supply | ground |

## Devices

All devices have l = 0.15 um.

| Instance | Device | w (um), fingers | Reason |
|---|---|---|---|
| xnoe, xpoe | nfet/pfet_01v8 | 0.42 / 0.84 | oe_b, static |
| xnin, xpin | nfet/pfet_01v8 | 2.5 / 6 | input, keeps a near 11 fF, ratio sets the rise and fall match |
| xpua, xpuo | pfet_01v8 | 25, nf = 4, each | NOR series pair, pu_b turn-on |
| xnua | nfet_01v8 | 14 | NOR, fast pu_b turn-off |
| xnuo | nfet_01v8 | 1 | NOR, oe_b, static |
| xnuf | nfet_01v8 | 20, nf = 4 | pu_b falling edge into about 210 fF |
| xpuf | pfet_01v8 | 56, nf = 8 | pu_b rising edge, fast release of the pull-up |
| xnda, xndo | nfet_01v8 | 5 each | NAND series pair, pd turn-on |
| xpda | pfet_01v8 | 8 | NAND, fast pd turn-off |
| xpdo | pfet_01v8 | 1 | NAND, oe, static |
| xndf | nfet_01v8 | 12, nf = 2 | pd falling edge into about 75 fF |
| xpdf | pfet_01v8 | 24, nf = 4 | pd rising edge |

The wire loads are estimates: 8 fF on pu_b and 5 fF on pd for the routes to the driver gates, 2 fF on each internal node, 2 fF on oe, 1 fF on oe_b and 1 fF on a. The route from tx_mux2 is in that block's own output load (cwy), so only the local stub is counted on a.

## Testbench

The figures below come from schematic transient runs in ngspice with the corner headers (tt, ss, ff). They are not yet a kept bench in benches/. The pre-driver, the driver and tx_mux2 each have their own supply source. Input a is the output of a tx_mux2 instance with de tied to vdd and do to 0 V, so y follows ck. The clocks ck and ckb come from PWL sources with 60 ps edges through 50 Ω. The ck pattern is 2 ns low, 16 bits of 1010 at 1.6 Gb/s, a 3.25 ns high run and a low run. The pad of tx_drv is loaded with 200 fF (a stand-in for the pad block, which is not yet in spice/) and 1 pF for the line, 1.2 pF in all.

Delays are taken from 50% of a to 50% of the pad on the fifth rising and falling edge of the 1010 pattern. The isolated edges after the long runs give the same delays within 0.1 ps. The duty cycle is the high time of the pad over one 1.25 ns period. Because tx_mux2 adds its own duty error at a, the runs were repeated with a driven from a 50% PWL (60 ps edges) through 1 kΩ. Non-overlap is the time from the 50% point of the gate that turns off to the 50% point of the gate that turns on. The crowbar current is the larger of the two on-currents at each instant, min(id of xmp, id of xmn) in tx_drv, and its peak over the run is reported. The energy is the charge drawn from the pre-driver's own supply over 8 bits of 1010, times vdd, divided by 8.

Input capacitance is from an ac run at 100 MHz with ideal sources, tx_drv in place and oe high (a) or a low (oe). The disabled case holds oe low, toggles a at 800 MHz, and drives the pad from a 48 Ω source with an 80 ps-edge 800 MHz square wave and 200 fF at the pad. Leakage is from .op with the pad held by a voltage source at 0 V, vdd/2 and vdd, for a = 0 and a = 1.

## Results

With a from tx_mux2:

| Figure | tt | ss | ff |
|---|---|---|---|
| delay a to pad, rising (ps) | 270.0 | 338.9 | 209.8 |
| delay a to pad, falling (ps) | 268.2 | 336.7 | 202.2 |
| rising minus falling (ps) | 1.8 | 2.1 | 7.7 |
| duty cycle at a (%) | 49.17 | 48.90 | 49.46 |
| duty cycle at the pad (%) | 49.02 | 48.73 | 48.85 |
| delay a to pd falling / pu_b falling (ps) | 175.6 / 198.5 | 224.7 / 253.2 | 135.3 / 152.6 |
| delay a to pu_b rising / pd rising (ps) | 166.5 / 187.8 | 203.3 / 234.5 | 129.5 / 143.9 |
| non-overlap, a rising (ps) | 22.9 | 28.6 | 17.3 |
| non-overlap, a falling (ps) | 21.2 | 31.2 | 14.4 |
| pu_b fall / rise, 10 to 90% (ps) | 65 / 54 | 83 / 65 | 49 / 44 |
| pd fall / rise, 10 to 90% (ps) | 38 / 62 | 49 / 76 | 29 / 52 |
| pad rise 20 to 80% / fall 80 to 20% (ps) | 88 / 91 | 104 / 116 | 73 / 66 |
| peak crowbar current in tx_drv (mA) | 0.07 | 0.09 | 0.16 |
| tx_predrv energy per bit, 1010 (pJ) | 0.85 | 0.78 | 0.93 |
| tx_drv energy per bit, 1010, 1.2 pF (pJ) | 2.34 | 2.13 | 2.55 |

With a from a 50% PWL through 1 kΩ:

| Figure | tt | ss | ff |
|---|---|---|---|
| delay a to pad, rising / falling (ps) | 269.8 / 272.0 | 335.1 / 335.8 | 212.1 / 208.5 |
| duty cycle at a / at the pad (%) | 49.94 / 50.11 | 49.93 / 49.99 | 49.96 / 49.67 |
| peak crowbar current (mA) | 0.08 | 0.09 | 0.16 |
| tx_predrv energy per bit, 1010 (pJ) | 1.05 | 0.96 | 1.15 |

The pre-driver and driver together move the duty cycle by less than 0.3% at tt and ss and by 0.6% at ff. The largest rise-to-fall mismatch is at ff, where the driver's pull-down is relatively stronger than its pull-up. The peak crowbar current is below 0.2 mA at every corner, against a peak leg current of 25 mA (pull-up) and 21 mA (pull-down) at tt. The energy figures are for a pattern in which every bit toggles, so random data costs about half. The pre-driver uses more energy with the slower 1 kΩ source because a_b then crosses the NOR and NAND thresholds slowly.

The pu_b falling edge at ss (83 ps) is slightly above the 50 to 80 ps aimed at for the gate edges. The other gate edges at ss are inside that range or faster.

Input capacitance:

| Input | Condition | tt (fF) | ss (fF) | ff (fF) |
|---|---|---|---|---|
| a | a = 0 | 11.3 | 11.2 | 11.4 |
| a | a = vdd | 8.8 | 8.7 | 9.1 |
| oe | oe = 0 | 9.0 | 8.9 | 9.1 |
| oe | oe = vdd | 11.5 | 11.3 | 11.7 |

## Disabled driver

With oe low, toggling a and a full-swing pad, pu_b stays above vdd − 18 mV and pd below 24 mV at every corner, and the pad reaches both rails of the far-end source. The pad leakage is that of tx_drv alone and does not depend on a.

| Corner | Pad at 0 V | Pad at vdd/2 | Pad at vdd |
|---|---|---|---|
| tt | 22 nA out of the pad | 1.6 nA out | 6 pA in |
| ss | 127 nA out | 30 nA out | 0.5 nA in |
| ff | 5.7 nA out | 0.07 nA out | 2 pA in |

## Not checked

The two mismatch samples (tt_mc1, tt_mc2) were not run. The block was not simulated with the pad block, the channel or the lane's supply noise, and oe was only held static, so the turnaround transient of oe is not characterised.

## Design failures

The first version built each leg from the input as a NAND (or NOR) and two inverters, with the skew only in the last inverter. In the transient bench with tx_drv at tt, pu_b rose 47 ps after pd had already risen on a falling input, so both legs overlapped. Both legs were about equally fast in both directions and the last stage alone could not separate them. The input was then shared through one inverter, and the turn-off devices of the NOR, NAND and last stages were made several times stronger than the turn-on devices.

A version with the NAND pull-down pair at w = 6 um, nf = 2 stopped ngspice at ff with a fatal BSIM4 parameter check (Pclm and u0 not positive) in that device. The same finger width at w = 12 um, nf = 4 and single-finger devices pass. The NAND pair was set to single 5 um devices, and a comment in the netlist records the geometry to avoid.
