# pad

## Design

The pad block is the bond pad of one DQ or DQS pin with its ESD protection. The pad node is the bump side that meets the interposer line. The core node is where the slice's own tx_drv output and rx_sbd input connect. Two clamps hold the pad near the rails. The lower clamp is a pair of grounded-gate kit ESD transistors (sky130_fd_pr__esd_nfet_g5v0d10v5) with their drains on the pad and gate, source and body at vss. Their n-diffusion drains in the p-well conduct when the pad goes below vss. The upper clamp is the kit diode sky130_fd_pr__diode_pd2nw_05v5 (p-diffusion on the pad in the n-well at vdd), which conducts when the pad goes above vdd. A met5 strip (sky130_fd_pr__res_generic_m5) links the pad to the core node.

The clamps are sized to fill the 200 fF budget at mid-swing that the channel and the eye budget assume, after the metal has taken its share. The lower clamp has 148 um of drain edge along the gates and the upper diode has 210 um of junction edge, so that a discharge of either polarity sees a comparable junction width.

The diode model's series resistance is given explicitly. The kit model scales its series resistance as rs_int/area, with rs_int written for an area in m² (600·10⁻¹² Ω·m²), while its capacitance and saturation current take the area in um². Left at its default, the 100 um² diode has about 6·10⁻¹² Ω in series. The instance therefore sets rs_int = 600, the same specific resistance in Ω·um², which gives 6 Ω.

## Ports

| Port | Direction | Description |
|---|---|---|
| pad | inout | bond pad, to the interposer line |
| core | inout | to tx_drv pad and rx_sbd inp |
| vdd | supply | cathode of the upper diode (n-well) |
| vss | supply | p-well, gate and source of the lower clamp |

## Devices

| Instance | Device | Size | Reason |
|---|---|---|---|
| xclamp_vss1, xclamp_vss2 | esd_nfet_g5v0d10v5, drain on pad, gate, source and body at vss | w = 74 um, l = 0.55 um, nf = 4, ad = 37 um², pd = 78 um each | 4 fingers of 18.5 um with two 1 um drains |
| xdiode_vdd | diode_pd2nw_05v5, pad to vdd | area = 100 um², perim = 210 um, rs_int = 600 Ω·um² | 5 stripes of 1 x 20 um, 6 Ω in series |
| rlink | res_generic_m5 | w = 8 um, l = 80 um (10 squares) | 0.28 Ω at tt |
| cwpad | wire load | 16 fF | 40 x 40 um pad on met5 |
| cwcore | wire load | 11 fF | 8 x 80 um met5 link |

The wire loads come from the kit's met5 to substrate figures of 6.32 aF/um² and 38.85 aF/um of edge. The pad gives 10.1 fF of area and 6.2 fF of fringe, and the link gives 4.0 fF and 6.8 fF.

The lower clamp is written as two instances because the kit's model bin for this transistor ends at a total width of 105 um. Its drains are kept 1 um wide to keep the junction area, and with it the capacitance, low for the drain edge that carries the current.

At a reverse bias of 0.9 V (tt) the p-diffusion diode gives 0.55 fF/um² and 0.078 fF/um of edge, about 71 fF. The two transistors give the rest of the 201 fF total from their drain junctions and gate overlap.

## ESD level

The target is 2 kV human-body model, a peak of 1.33 A through 1.5 kΩ. At a planning figure of 10 mA per um of edge in forward conduction, the upper diode (210 um) carries 2.1 A and the lower clamp (148 um of drain edge along the gates) carries 1.48 A. Both are above 1.33 A, the lower clamp with 11% margin. The kit states no ESD failure current for these devices, and the compact models are not valid at ampere currents, so the level is an estimate that was not simulated.

A positive discharge from pad to vss passes through xdiode_vdd into vdd and needs a clamp between vdd and vss. That rail clamp is not part of this block and is not in the lane.

## Results

Every figure is from the schematic at the three corners, with vdd and vss held by sources and core left open.

The capacitance is measured with the pad held at a DC level by a source that also carries a 1 V AC stimulus. It is Im(Y)/ω at 800 MHz, so it includes the clamps, both wire loads and the link.

| Corner | Pad at 0.2 V (fF) | Pad at vdd/2 (fF) | Pad at vdd − 0.2 V (fF) |
|---|---|---|---|
| tt | 206.1 | 200.7 | 209.6 |
| ss | 222.6 | 216.1 | 227.3 |
| ff | 189.0 | 184.4 | 191.8 |

The ss value is 8% above typical, because the kit's high capacitance corner and the higher junction capacitance at 105 °C add up.

The link resistance is read from an operating point with 0.1 V across it.

| Corner | rlink (Ω) |
|---|---|
| tt | 0.28 |
| ss | 0.42 |
| ff | 0.17 |

This is below 1% of the driver's 48 Ω.

The leakage at 105 °C is taken at the ss corner (vdd = 1.71 V). The current of each clamp is read at its rail source, and the net current at the pad source agrees with their difference to within 1 pA. A positive net current flows into the pad pin.

| Pad (V) | Lower clamp, pad to vss (nA) | xdiode_vdd, vdd to pad (nA) | Net into pad (nA) |
|---|---|---|---|
| 0 | 0.00 | 1.55 | −1.55 |
| 0.2 | 0.38 | 1.55 | −1.17 |
| 0.855 | 0.43 | 1.55 | −1.12 |
| 1.71 | 0.49 | 0.00 | 0.49 |

At tt (27 °C) and ff (−40 °C) the leakage is below 10 pA at every pad level. This is the level of ngspice's gmin of 1 pS across each junction, so the devices' own leakage there is not resolved.

The clamping voltage is the pad voltage with 10 mA forced into or out of the pad.

| Corner | +10 mA, pad (V) | +10 mA, above vdd (V) | −10 mA, pad (V) |
|---|---|---|---|
| tt | 2.750 | 0.950 | −0.835 |
| ss | 2.467 | 0.757 | −0.744 |
| ff | 2.987 | 1.097 | −0.902 |

The 6 Ω in series with the upper diode adds 60 mV at 10 mA. The forward drops are the kit models' figures and were not checked against any other source. In the lane the drain junctions of tx_drv also clamp, but they sit behind its series resistors and take little of the current.

The transient runs drive the pad through 48 Ω from a PWL source with 80 ps edges, with core left open. Every run finished at every corner.

| Run | Stimulus | tt | ss | ff |
|---|---|---|---|---|
| overshoot | 10 bits of 625 ps, 0 V to 2.2 V | finished, 2.200 V peak | finished, 2.196 V peak | finished, 2.200 V peak |
| undershoot | 10 bits of 625 ps, vdd to −0.4 V | finished, −0.400 V | finished, −0.399 V | finished, −0.400 V |
| PRBS | PRBS7, 64 bits at 1.6 Gb/s, 0 V to vdd, 1 pF line stand-in on the pad | finished | finished | finished |

## Integration

The core node carries 11 fF of its own (cwcore). The route from tx_drv to the core node is tx_drv's own 10 fF (cwpad in tx_drv), and the drain junctions of the disabled driver and the rx_sbd input gate add to the pad's 200 fF in the lane. The pad block does not carry any capacitance that stands for them.

The figures above come from decks that are not kept in benches/, so they are not rerun by signoff.

## Transient failure of the diode clamps

With the first netlist (two kit diodes, sky130_fd_pr__diode_pw2nd_05v5 from vss to pad and sky130_fd_pr__diode_pd2nw_05v5 from pad to vdd, area 100 um² and perim 210 um each), the overshoot and undershoot runs above stopped with "Timestep too small" at every corner. The overshoot run stopped on the first rising edge and the undershoot run within the first picosecond. The PRBS run stopped at 7.7 ns at tt and finished at ss and ff. The same netlist resolved the pad source current only in steps of about 30 µA.

There were two causes. First, both diode models scale their series resistance as rs_int/area with rs_int written for an area in m², while the instance area is in um², as the capacitance and saturation current require. The diodes had about 10⁻¹¹ Ω in series, a conductance of 10¹¹ S that left the matrix badly conditioned. This caused the 30 µA steps and the overshoot failure. Second, ngspice 45 computes the sidewall depletion charge above fcs·php with the bottom junction's F1 coefficient instead of the sidewall's own. In the n-diffusion diode (php = 0.2 V, mjsw = 0.0009) the charge jumps by about 2.4 fC when the junction reaches 0.1 V forward bias, and no time step can cross that point. A probe run that ramped the n-diffusion diode alone showed the step, and setting rs_int did not remove it, so the undershoot run still stopped at −0.1 V.

The fix gives the upper diode rs_int = 600 Ω·um², the kit's own specific resistance in the units of its area (6 Ω), and replaces the lower diode by two grounded-gate kit ESD transistors. Their drains are the same n-diffusion in p-well junction, but the transistor model computes the junction charge without the step. The upper diode has the same coefficient mismatch with a step about a quarter as large at 0.37 V forward bias. The overshoot runs at tt and ss cross it and finish. The capacitance at mid-swing (tt) is 200.7 fF as before. The clamping voltage moved from 0.890 V to 0.950 V above vdd and from −0.812 V to −0.835 V at 10 mA (tt).
