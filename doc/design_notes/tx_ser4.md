# tx_ser4

## Design

The transmit serialiser is a four-bit load-and-shift register built from true single-phase clock (TSPC) cells. Each bit cell has three dynamic stages and a static inverter. The first stage is a select latch that is open while ck is low. It merges the 2:1 select with the TSPC input stage, so x is the complement of d when ld is high and the complement of the next bit (s) when ld is low. The second stage is precharged while ck is low and evaluates x at the rising edge. The third stage drives z, and the static inverter after z gives the stored bit v. The bit value therefore changes only at a rising edge of ck and is driven statically between edges.

Bit 0 drives q through a larger inverter. Bits 1 to 3 feed the select of the bit below, and bit 3 shifts in a zero. One inverter makes ldb for all four cells.

| ld at the rising edge of ck | Register after the edge | q after the edge |
|---|---|---|
| high | d0, d1, d2, d3 | d0 |
| low | bit 1, bit 2, bit 3, 0 | the previous bit 1 |

After a load edge, q therefore gives d0, d1, d2 and d3 on four consecutive periods.

## Ports

| Port | Direction | Description |
|---|---|---|
| d0 to d3 | input | data word, d0 leaves first |
| ld | input | load when high at the rising edge of ck, shift when low |
| ck | input | clock, active on the rising edge |
| q | output | serial data, static between edges |
| vdd | supply | 1.8 V nominal |
| vss | supply | ground |

## Use in the lane

Each transmit chain contains two instances with the same ld from tx_clkdiv. The do instance is clocked by ck and loads at ck rising edge 4m+4. The de instance is clocked by ckb and loads at ck falling edge 4m+3.5. Both ld edges come from tx_clkdiv a clock-to-ld delay (t_cd) after a rising edge of ck, which gives two conditions:

- do must still see ld high just after edge 4m+4, so its hold time on ld must be below t_cd at every corner. The hold on a rising ld (edge 4m+3) is the larger of the two.
- de must see each ld edge before the next rising edge of ckb, half a period later, so t_cd plus its setup time on ld must stay below T/2.

The 16:8 stage of the logic changes the words a launch delay after ck200 rises, which is after edge 4m+1. With the launch delay of 1 to 1.7 ns at ss, a word is stable from about edge 4m+2.4 until just after edge 4m+5, so both loads fall inside it and the words only need the setup and hold times below.

## Devices

| Stage | Device | Size (um) | Reason |
|---|---|---|---|
| ldb inverter | nfet, pfet | 0.84, 1.68 | eight select gates |
| select latch | five pfets (ld, d, ldb, s, ck) | 2.0 each | three in series, widened for setup on ld |
| select latch | four nfets (ld, d, ldb, s) | 0.6 each | a stronger pull-down lengthens hold on ld |
| precharged stage | pfet (ck), nfet (x), nfet (ck) | 0.84, 1.0, 1.0 | y falls before z dips far |
| output stage | pfet (y), nfet (y), nfet (ck) | 1.2, 0.6, 0.6 | narrow stack, y device next to z |
| bit inverter | nfet, pfet | 0.42, 0.84 | one select input and wire |
| q driver | nfet, pfet | 0.84, 2.6 | edges near 50 ps (20 to 80%) into 10 fF at tt |

Every device has l = 0.15 um and single-finger junction areas. The wire loads are estimates: 4 fF on ck, 3 fF on ld and ldb, 1.5 fF on each bit output, 2 fF on q, 1 fF on each d input and 0.5 fF on each internal node.

## Results

The figures come from schematic transients in ngspice that are not among the kept benches. The bench drives ck and ckb through 50 Ω, and ld and each d input through 500 Ω, all from ramps of 70 ps (56 ps from 10 to 90%). q is loaded with 10 fF, which stands for the tx_mux2 input (6 fF) and 4 fF of route. Two instances (do on ck, de on ckb) share ld, which rises 80 ps after edge 4m+3 and falls 80 ps after edge 4m+4 at the source (about 95 ps at the pin). Each instance carries 12 words of random data (fixed seed), 48 bits, and q is checked in the middle of every bit.

| Corner | Errors at 800 MHz | Errors at 1 GHz | Clock to q, rising (ps) | Clock to q, falling (ps) | q edges 20–80%, rise and fall (ps) | q edges 10–90%, rise and fall (ps) |
|---|---|---|---|---|---|---|
| tt | 0 of 96 | 0 of 96 | 108 | 133 | 51, 48 | 77, 70 |
| ss | 0 of 96 | 0 of 96 | 142 | 174 | 64, 67 | 97, 98 |
| ff | 0 of 96 | 0 of 96 | 84 | 105 | 43, 37 | 64, 52 |
| tt_mc1 | 0 of 96 | | 108 | 132 | 51, 48 | 77, 69 |
| tt_mc2 | 0 of 96 | | 107 | 137 | 51, 50 | 77, 72 |

Clock to q is taken from ck (ckb for de) at 50% to q at 50% and is the larger of the two instances, which agree within 2 ps except in tt_mc2 (4 ps). q moves by no more than 5 mV while it holds a bit.

### Setup and hold

Each time was found by bisection to 2 ps on one instance clocked by ck, and is given between the 50% points at the pins. A point passes when every bit of the two words is correct and clock to q at the edge under test stays within 10% of its value with relaxed timing. Every bit is loaded with a 1 against a shifted 0 in the ld cases, so all four cells are exercised. A negative hold means that the input may change that long before the edge.

| Time (ps) | tt | ss | ff |
|---|---|---|---|
| hold on ld falling | −83 | −94 | −72 |
| hold on ld rising | 15 | 20 | 14 |
| setup on ld rising | 23 | 35 | 18 |
| setup on ld falling | 122 | 143 | 104 |
| hold on d rising | 10 | 10 | 10 |
| hold on d falling | −100 | −116 | −86 |
| setup on d rising | 28 | 44 | 21 |
| setup on d falling | 133 | 153 | 113 |

Setup is longest when x must rise through the three series pfets of the select latch.

### Input capacitance and energy

The input capacitance is the charge drawn through the input on a rising edge divided by vdd. It includes the wire estimate and the Miller charge.

| Corner | ck (fF) | ld (fF) | each d (fF) | Supply energy per cycle, do (fJ) | Supply energy per cycle, de (fJ) |
|---|---|---|---|---|---|
| tt | 24.0 | 17.5 | 4.0 | 120 | 127 |
| ss | 23.9 | 17.6 | 4.0 | 114 | 120 |
| ff | 24.3 | 17.5 | 4.0 | 127 | 134 |

The energy is taken from the block supply over 40 cycles of random data at 800 MHz and does not include the charge drawn by ck. At 1 GHz it is the same to within 1 fJ. ld drives two instances (35 fF), and ck800 and its complement each see 24 fF per instance.

### With tx_clkdiv

The same bench was also run with ld from tx_clkdiv (its netlist as it stands in spice/) in place of the source. Both instances gave 0 errors in 96 bits at every corner at 800 MHz and at 1 GHz.

| Corner | t_cd, ld rising (ps) | t_cd, ld falling (ps) | Hold margin for do (ps) | Setup margin for de at 800 MHz (ps) | Setup margin for de at 1 GHz (ps) |
|---|---|---|---|---|---|
| tt | 144 | 147 | 129 | 356 | 231 |
| ss | 177 | 192 | 158 | 290 | 165 |
| ff | 121 | 116 | 102 | 400 | 275 |

The hold margin is the smaller t_cd less the hold on ld rising. The setup margin is T/2 less the larger t_cd and the setup on ld falling.

## Hazards

Node z of each cell dips while it should stay high, because the output stage starts to discharge at the rising edge before y has fallen. The dip was 0.49 V at tt, 0.46 V at ss, 0.56 V at ff and 0.64 V in tt_mc2. The bit inverter threshold is near vdd/2, so the dip is absorbed, and q moves by at most 5 mV. A conditional precharge of y, which removes the dip, was not tried.

The z nodes are dynamic while ck is low. The register was only simulated with ck running, and retention with ck stopped low was not checked.

## Not checked

The register was simulated as a schematic with estimated wire loads. Supply noise, and ck edges slower than those of the bench, were not simulated.

## Design failures

The first version placed a static AOI select in front of a plain nine-transistor TSPC flip-flop, with an extra inverter in bit 0 so that q needed only one inverter. It passed with the 80 ps ld source. With tx_clkdiv driving ld (then 363 ps clock-to-ld at ss), the de instance lost 4 of 48 bits at ss at 800 MHz and 25 at 1 GHz. The cause was its setup on ld falling, which was 252 ps at ss, so t_cd plus setup was longer than T/2. The select was then merged into the first TSPC stage, and a static inverter was placed in every cell so that all cells have the same path from ld. The setup on ld falling at ss went down to 143 ps.
