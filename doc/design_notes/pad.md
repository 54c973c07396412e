# pad

## Design

The pad block is the bond pad of one DQ or DQS pin with its ESD protection. The pad node is the bump side that meets the interposer line. The core node is where the slice's own tx_drv output and rx_sbd input connect. Two kit diodes clamp the pad to the rails: sky130_fd_pr__diode_pw2nd_05v5 (n-diffusion on the pad in the p-well at vss) conducts when the pad goes below vss, and sky130_fd_pr__diode_pd2nw_05v5 (p-diffusion on the pad in the n-well at vdd) conducts when the pad goes above vdd. A met5 strip (sky130_fd_pr__res_generic_m5) links the pad to the core node.

The diodes are sized to fill the 200 fF budget at mid-swing that the channel and the eye budget assume, after the metal has taken its share. Both diodes are given the same junction edge, so that a discharge of either polarity sees the same diode width.

## Ports

| Port | Direction | Description |
|---|---|---|
| pad | inout | bond pad, to the interposer line |
| core | inout | to tx_drv pad and rx_sbd inp |
| vdd | supply | cathode of the upper diode (n-well) |
| vss | supply | anode of the lower diode (p-well) |

## Devices

| Instance | Device | Size | Reason |
|---|---|---|---|
| xdiode_vss | diode_pw2nd_05v5, vss to pad | area = 100 um², perim = 210 um | 5 stripes of 1 x 20 um |
| xdiode_vdd | diode_pd2nw_05v5, pad to vdd | area = 100 um², perim = 210 um | 5 stripes of 1 x 20 um |
| rlink | res_generic_m5 | w = 8 um, l = 80 um (10 squares) | 0.28 Ω at tt |
| cwpad | wire load | 16 fF | 40 x 40 um pad on met5 |
| cwcore | wire load | 11 fF | 8 x 80 um met5 link |

The wire loads come from the kit's met5 to substrate figures of 6.32 aF/um² and 38.85 aF/um of edge. The pad gives 10.1 fF of area and 6.2 fF of fringe, and the link gives 4.0 fF and 6.8 fF.

At a reverse bias of 0.9 V (tt) the n-diffusion diode gives 0.95 fF/um² and 0.036 fF/um of edge, and the p-diffusion diode gives 0.55 fF/um² and 0.078 fF/um. The two diodes together give 174 fF of the 201 fF total (102 fF and 71 fF).

## ESD level

The target is 2 kV human-body model, a peak of 1.33 A through 1.5 kΩ. Each diode has about 200 um of junction edge along its stripes. At a planning figure of 10 mA per um of edge in forward conduction, this carries 2 A, which leaves margin over 1.33 A. The kit states no ESD failure current for these diodes, and the compact models are not valid at ampere currents, so the level is an estimate that was not simulated.

A positive discharge from pad to vss passes through xdiode_vdd into vdd and needs a clamp between vdd and vss. That rail clamp is not part of this block and is not in the lane.

## Results

Every figure is from the schematic at the three corners, with vdd and vss held by sources and core left open.

The capacitance is measured with the pad held at a DC level by a source that also carries a 1 V AC stimulus. It is Im(Y)/ω at 800 MHz, so it includes the diodes, both wire loads and the link.

| Corner | Pad at 0.2 V (fF) | Pad at vdd/2 (fF) | Pad at vdd − 0.2 V (fF) |
|---|---|---|---|
| tt | 219.0 | 200.7 | 202.5 |
| ss | 250.7 | 227.5 | 229.8 |
| ff | 186.6 | 172.7 | 174.7 |

The ss value is 13% above typical, because the kit's high capacitance corner and the higher junction capacitance at 105 °C add up.

The link resistance is read from an operating point with 0.1 V across it.

| Corner | rlink (Ω) |
|---|---|
| tt | 0.28 |
| ss | 0.42 |
| ff | 0.17 |

This is below 1% of the driver's 48 Ω.

The leakage at 105 °C is taken at the ss corner (vdd = 1.71 V). The current of each diode is read at its rail source. The pad source current cannot be used, because ngspice resolves it only in steps of 2⁻¹⁵ A (about 30 µA) once the pad is away from 0 V. The kit's diode models carry a near-zero series resistance, and the current through it is lost in rounding. A positive net current flows into the pad pin.

| Pad (V) | xdiode_vss, pad to vss (nA) | xdiode_vdd, vdd to pad (nA) | Net into pad (nA) |
|---|---|---|---|
| 0 | 0.00 | 1.55 | −1.55 |
| 0.2 | 0.74 | 1.55 | −0.80 |
| 0.855 | 0.75 | 1.55 | −0.79 |
| 1.71 | 0.75 | 0.00 | 0.75 |

At tt (27 °C) and ff (−40 °C) the diode leakage is below 3 pA at every pad level. This is the level of ngspice's gmin of 1 pS across each junction, so the diodes' own leakage there is not resolved.

The clamping voltage is the pad voltage with 10 mA forced into or out of the pad.

| Corner | +10 mA, pad (V) | +10 mA, above vdd (V) | −10 mA, pad (V) |
|---|---|---|---|
| tt | 2.690 | 0.890 | −0.812 |
| ss | 2.406 | 0.696 | −0.691 |
| ff | 2.927 | 1.037 | −0.884 |

The forward drop at 10 mA is the kit model's figure for a 100 um² junction and was not checked against any other source. In the lane the drain junctions of tx_drv also clamp, but they sit behind its series resistors and take little of the current.

## Integration

The core node carries 11 fF of its own (cwcore). The route from tx_drv to the core node is tx_drv's own 10 fF (cwpad in tx_drv), and the drain junctions of the disabled driver and the rx_sbd input gate add to the pad's 200 fF in the lane. The pad block does not carry any capacitance that stands for them.

The figures above come from decks that are not kept in benches/, so they are not rerun by signoff.
