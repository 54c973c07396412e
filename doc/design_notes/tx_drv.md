# tx_drv

## Design

The transmit driver is a push-pull stage with a kit poly resistor in series with each leg. The pull-up is a pfet_01v8 whose gate is pu_b, and the pull-down is an nfet_01v8 whose gate is pd. Each drain reaches the pad through seven parallel strips of sky130_fd_pr__res_high_po_5p73 (l = 2 um). About 55% of the typical 48 Ω is in the resistor. The resistor moves less over the corners than the transistors do, so this share keeps every corner inside the specification's 30 to 70 Ω without trim.

The pre-driver (tx_predrv) sets the drive state. It must never turn on both gates at once, and with oe low it holds pu_b at vdd and pd at 0 V, which leaves the pad to the receiver.

| pu_b | pd | Pad |
|---|---|---|
| 0 | 0 | driven high |
| vdd | vdd | driven low |
| vdd | 0 | high impedance (receive) |
| 0 | vdd | not allowed (shoot-through) |

## Ports

| Port | Direction | Description |
|---|---|---|
| pu_b | input | pull-up gate, active low |
| pd | input | pull-down gate, active high |
| pad | output | to the pad block |
| vdd | supply | 1.8 V nominal |
| vss | supply | ground, and the substrate of the resistors |

## Devices

| Instance | Device | Size | Reason |
|---|---|---|---|
| xmp | pfet_01v8 | w = 196 um, l = 0.15 um, nf = 28 | about 21 Ω at mid-swing |
| xmn | nfet_01v8 | w = 51.2 um, l = 0.15 um, nf = 8 | about 21 Ω at mid-swing |
| xru1 to xru7 | res_high_po_5p73 | l = 2 um, 186 Ω each at tt | 26.6 Ω pull-up resistor |
| xrd1 to xrd7 | res_high_po_5p73 | l = 2 um, 186 Ω each at tt | 26.6 Ω pull-down resistor |

The drains are the inner diffusion strips of each finger array, so the pad sees the smaller junction. Junction areas and perimeters follow the usual shared-diffusion rule for an even finger count.

The head of a res_high_po strip is about 59 Ω at tt, nearly a third of a 2 um strip. The strip count was therefore set from a .op of the resistor alone at each corner and not from the sheet resistance.

The wire loads are estimates: 6 fF on pu_b and 3 fF on pd for the gate straps, 8 fF and 4 fF on the two drain buses, and 10 fF on the wide route to the pad.

## Output impedance

The impedance is defined at mid-swing, with the pad held at vdd/2 by a voltage source. The pull-up value is (vdd − vdd/2)/I with pu_b = pd = 0 V, and the pull-down value is (vdd/2)/I with pu_b = pd = vdd. benches/drv_impedance.sp prints both as drv_up_ohm and drv_dn_ohm. It was run on the schematic at every corner and at the two mismatch samples.

| Corner | drv_up_ohm | drv_dn_ohm | Resistor alone (Ω) | Share in resistor, up | Share in resistor, down |
|---|---|---|---|---|---|
| tt | 47.7 | 47.7 | 26.6 | 56% | 56% |
| ss | 55.6 | 60.4 | 31.1 | 56% | 51% |
| ff | 40.6 | 34.5 | 22.4 | 55% | 65% |
| tt_mc1 | 47.8 | 47.7 | | | |
| tt_mc2 | 47.8 | 47.5 | | | |

The pull-down sets both ends of the range (60.4 Ω at ss, 34.5 Ω at ff). At this bias the pfet's part moves by +16% at ss and −14% at ff, against +39% and −43% for the nfet.

## Switching

The edge figures come from a schematic transient that is not among the kept benches. The gates were driven break-before-make from 100 ps ramps through 20 Ω, which gives 82 ps (10 to 90%) at pu_b. The pad was loaded with a lumped capacitor, and the pad block and line were not present.

| Corner | Load | Rise 20–80% (ps) | Fall 80–20% (ps) | Rise 10–90% (ps) | Fall 90–10% (ps) | Gate to pad, rise (ps) | Gate to pad, fall (ps) |
|---|---|---|---|---|---|---|---|
| tt | 1 pF | 74 | 76 | 119 | 120 | 68 | 74 |
| ss | 1 pF | 87 | 96 | 138 | 150 | 76 | 89 |
| ff | 1 pF | 64 | 57 | 103 | 91 | 60 | 56 |
| tt | 1.2 pF | 87 | 88 | 139 | 140 | | |
| ss | 1.2 pF | 101 | 112 | 161 | 175 | | |
| ff | 1.2 pF | 74 | 66 | 119 | 105 | | |

Gate to pad is measured from 50% of the gate that turns on to 50% of the pad. The 20–80% edges at ss fall inside the 80 to 120 ps goal for both loads. The 10–90% edges are longer (138 to 175 ps at ss) because the tail of an RC edge is slow.

The gate load below is what the pre-driver must be sized for. The switching value is the charge drawn from the gate source over the whole edge, divided by vdd, with the pad driving 1 pF, so it includes the Miller charge.

| Gate | Corner | Turn-on switching (fF) | Turn-off switching (fF) | Small signal, gate at 0 V (fF) | Small signal, gate at vdd (fF) |
|---|---|---|---|---|---|
| pu_b | tt | 226 | 193 | 272 | 137 |
| pu_b | ss | 228 | 195 | 273 | 133 |
| pu_b | ff | 225 | 190 | 269 | 144 |
| pd | tt | 81 | 63 | 47 | 85 |
| pd | ss | 80 | 62 | 47 | 82 |
| pd | ff | 83 | 64 | 49 | 90 |

The small-signal values were taken at 100 MHz with the pad held at vdd/2.

## Disabled driver

With pu_b = vdd and pd = 0 V the driver loads the receive pad. The capacitance was taken at 100 MHz with the pad biased at each level.

| Corner | Pad at 0 V (fF) | Pad at vdd/2 (fF) | Pad at vdd (fF) | Leakage, pad at 0 V | Leakage, pad at vdd/2 | Leakage, pad at vdd |
|---|---|---|---|---|---|---|
| tt | 141 | 143 | 163 | 22 nA | 1.6 nA | 6 pA |
| ss | 157 | 156 | 173 | 127 nA | 30 nA | 0.5 nA |
| ff | 127 | 130 | 149 | 5.7 nA | 0.07 nA | 2 pA |

At tt and mid-swing the 143 fF splits into about 59 fF from the pfet drain, 27 fF from the nfet drain, 35 fF from the resistor bodies and 22 fF of estimated wiring. The pfet drain is the largest term. A smaller pull-up would need a larger transistor share, which the pfet's narrow corner spread would allow, but it was not tried. The leakage is the pfet's subthreshold current and is highest with the pad low.

## Not checked

Current density in the resistor strips and electromigration in the drain and pad wiring were not checked. At the start of an edge each strip carries up to about 4.5 mA (ff). The driver was not simulated with the pad block or with the channel, so reflections on the unterminated line are left to the lane bench.

## Design failures

The first impedance sweep at tt gave 234 Ω for the pull-up and 214 Ω for the pull-down. The series resistor had been written as one res_high_po_5p73 instance with m = 7, and ngspice ignores m on an instance that sits inside a subcircuit, so the resistor read 186 Ω instead of 26.6 Ω. The seven strips are now written out as separate instances, and the resistor alone reads 26.6 Ω in .op.

The next sweep, with the resistor fixed and w = 30 um (nfet) and 75 um (pfet) taken from a first estimate of on-resistance, gave 92 Ω up and 72 Ω down at tt. With about 0.55 V across it at mid-swing the transistor sits near saturation and its resistance is far above the linear-region estimate. The widths were raised to 51.2 um and 196 um by sweeping them against the bench at all three corners.

## Supply bounce

benches/bounce.sp runs the byte's nine transmit chains (tx_mux2, tx_predrv, tx_drv and pad for DQ0 to DQ7 and DBI) from one transmit supply and ground through a package, into three sections of channel/interposer_4mm.spice with a pad at each far end. ck800 and the serialiser outputs are bench sources behind 50 Ω and 200 Ω. All nine pins carry 11001100 together. The victim is DQ4, in the middle of the second section. A quiet copy of that section (DQ3, DQ4 and DQ5 with the same pattern, on a supply with no package) runs in the same transient, so the far-end crosstalk is the same for the victim and its copy and the difference between them is the bounce alone.

The package is the design's own assumption for the byte's share of the transmit microbumps and the interposer's power grid up to the next decoupling:

| Item | Value |
|---|---|
| transmit supply, series inductance and resistance | 50 pH, 0.1 Ω |
| transmit ground, series inductance and resistance | 50 pH, 0.1 Ω |
| on-die decoupling between the transmit rails | 360 pF, MIM on m3 and m4 stacked over 300 × 300 um |

sim/supplies.py reads the rails at the die from 1 ns, before the first data edge, and reports the largest departure of either rail from its level there (bounce_mv). It takes the victim's far-pad crossings at half the corner's supply against those of the quiet copy, and bounce_ps is the latest push of any edge. These are signoff sim runs of the schematic (`signoff sim signoff/dq_slice.toml bounce --corner tt`):

| Figure | tt | ss | ff |
|---|---|---|---|
| supply bounce at the die (mV) | 113.5 | 81.1 | 153.8 |
| ground bounce at the die (mV) | 96.2 | 67.3 | 145.9 |
| bounce_mv | 113.5 | 81.1 | 153.8 |
| latest push, rising edges (ps) | 5.27 | 3.72 | 5.37 |
| latest push, falling edges (ps) | 5.82 | 3.79 | 5.76 |
| bounce_ps | 5.82 | 3.79 | 5.76 |

The pattern was chosen at tt from runs of the same bench with other patterns (not kept). With the victim on the opposite pattern (00110011) the latest push was 3.47 ps, with 1010 toggling 2.70 ps, with 11110000 3.37 ps and with 111000 1.82 ps. In 11001100 the rising edges come 2.5 ns apart and meet the rails' ringing at the same phase each time, so the push grows for two periods and then holds. A burst of 12 bits gave 0.07 ps more on the falling edges and 0.25 ps more on the rising edges at tt, so the bench runs 8 bits to stay near half a minute.

The result depends on the package. A first choice of 0.2 nH and 0.1 Ω a rail, closer to a bond wire than to a bump array, gave about 390 mV of bounce on each rail at tt in an earlier form of the bench, which compared against a second run with the package removed. That is far beyond the 0.10 V that the voltage budget gives to supply noise, so the bump values above replaced it. With 50 pH and 30 mΩ a rail the same earlier bench gave a push of 17.9 ps at tt, because the rails kept ringing over 16 bits of 1100. A package with less series resistance than stated above must be checked again with this bench.
