# rx_sbd

## Design

The receiver compares the far pad (inp) with VREF (inn) and gives complementary rail-to-rail outputs. Out is high when inp is above inn. Three identical copies are placed, one for DQ and one each for DQS_t and DQS_c, all against the same VREF, so the three paths have the same delay.

The first stage is a complementary differential pair in the manner of Bazes. An NMOS pair and a PMOS pair share their drains (dn on the inp side, dp on the inn side), and each pair has its own tail. The tails are self-biased: their gates are driven from the common mode (cm) of dp and dn, taken at the midpoint of two kit poly resistors that also form the load. A tail fed from one drain, as in the original form, turns off while inp sits at a rail. Biasing from the common mode keeps both tails on for any input level, so every edge starts from the same state. The pair and tails are low-Vt devices because the standard devices have too little headroom at 1.71 V.

The stage swings dp and dn between about 0.3 V and 1.2 V. Each drain drives a chain of three inverters (dn to a1, b1 and out, dp to a2, b2 and outb). The first inverters have equal n and p widths, which puts their trip point near the balance level of the pair.

Because dn is driven by inp directly and dp only through the tail nodes, dn leads dp by about 55 ps at tt. A cross-coupled inverter pair between b1 and b2, as strong as the second inverters, interpolates between the two chains, and a half-strength pair between out and outb removes most of what is left. Both levels are full-swing, which keeps the fight symmetric for rising and falling edges.

All nodes of the first stage settle within one UI (the load resistor is about 9 kΩ at tt), and the later stages are static CMOS. The delay therefore does not depend on the preceding bits.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp | input | far pad (DQ, DQS_t or DQS_c) |
| inn | input | VREF from vref_gen |
| out | output | high when inp > inn |
| outb | output | complement of out |
| vdd | supply | vdd_dq for the DQ copy, vdd_dqs for the strobe copies |
| vss | supply | ground, and the substrate of the resistors |

## Devices

| Instance | Device | Size (um) | Reason |
|---|---|---|---|
| xtailp | pfet_01v8_lvt | w = 4, l = 0.35 | p tail, headroom at 1.71 V |
| xtailn | nfet_01v8_lvt | w = 5.2, l = 0.15 | n tail, balances rise and fall delay over the corners |
| xpadp, xrefp | pfet_01v8_lvt | w = 4, l = 0.35 | p pair |
| xpadn, xrefn | nfet_01v8_lvt | w = 3, l = 0.15 | n pair |
| xloadp, xloadn | res_high_po_0p35 | l = 8 | 8.9 kΩ at tt (10.3 kΩ at ss, 7.7 kΩ at ff) |
| xinv1* | nfet/pfet_01v8 | 2 / 2 | trip point near the pair's balance level, w = 2 for matching |
| xinv2*, xlat*_b1, xlat*_b2 | nfet/pfet_01v8 | 3 / 6 | equal-strength interpolator |
| xinv3* | nfet/pfet_01v8 | 3 / 6 | drives 10 fF plus wire |
| xlat*_out, xlat*_outb | nfet/pfet_01v8 | 1.5 / 3 | half-strength output deskew |

The wire loads are estimates: 3 fF on inp for the route from the pad, 2 fF on inn, 1 fF on each of dp and dn, and 5 fF on each output for about 50 um of route towards the sampler bank or the DLL.

## Testbench

The figures are from schematic transient runs in ngspice with the corner headers (tt, ss, ff). A PWL source drives inp through 50 Ω, with 200 fF from inp to ground for the pad. Its edges are linear, 100 ps from rail to rail, and runs with 150 ps edges and 0.2 V of overshoot and ringing beyond the rails were also made. Inn is fed from vdd/2 through 1 kΩ with 10 pF to ground, which stands in for vref_gen. Each output is loaded with 10 fF, an estimate of the sampler bank's replica buffer or of the DLL input with its dummies.

The bit pattern at 1.6 Gb/s is 12 zeros, eight 10 pairs, 10 ones, 10 zeros, eight more 10 pairs (the 800 MHz strobe), 12 ones, four 01 pairs and four zeros. Delay is measured from the crossing of inp with inn to the crossing of out at vdd/2. The differential delay ends at the zero crossing of out minus outb. The duty cycle of out is taken over the second 1010 block. Pattern-dependent delay compares the mean delay of edges after a run of 8 or more bits with the mean delay of edges inside the 1010 blocks. Kickback is the peak-to-peak swing on inn after the first 3 ns. Input capacitance comes from an ac run at 100 MHz with ideal sources, and the large-signal figure from the charge drawn by a 0 to vdd ramp on inp.

This testbench is not yet one of the project's kept benches in benches/.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| delay, rising input, inp to out (ps) | 261.7 | 330.6 | 209.5 |
| delay, falling input, inp to out (ps) | 262.3 | 347.3 | 198.0 |
| delay, rising input, to out−outb crossing (ps) | 261.2 | 332.6 | 208.0 |
| delay, falling input, to out−outb crossing (ps) | 265.1 | 350.5 | 200.7 |
| duty cycle of out, 800 MHz strobe (%) | 50.04 | 51.32 | 49.06 |
| duty cycle, 150 ps edges and 0.2 V ringing (%) | 50.21 | 51.31 | 49.51 |
| pattern-dependent delay, rising (ps) | 0.04 | 0.10 | 0.01 |
| pattern-dependent delay, falling (ps) | 0.13 | 0.60 | 0.03 |
| largest spread over every edge, 150 ps edges and ringing (ps) | 0.21 | 0.84 | 0.05 |
| out to outb crossing skew, largest (ps) | 6.2 | 5.4 | 6.0 |
| static supply current, inp low / high (µA) | 91 / 90 | 63 / 63 | 130 / 129 |
| supply current, 800 MHz toggling (µA) | 466 | 434 | 523 |
| input capacitance at inp, inp = 0 to vdd (fF) | 17.1 to 10.6 | 16.9 to 10.4 | 17.3 to 10.7 |
| effective capacitance at inp, full swing (fF) | 13.8 | 13.5 | 14.2 |
| capacitance at inn, inp = 0 to vdd (fF) | 10.6 to 12.5 | 10.1 to 12.0 | 10.8 to 12.8 |
| kickback on inn, peak to peak (mV) | 0.44 | 0.40 | 0.48 |

The duty cycle stays inside 48 to 52% at every corner. The pattern-dependent delay at ss is below 1 ps with every input tried.

At 1.6 Gb/s the DQ copy uses about 0.52 pJ per bit when every bit toggles and about 0.3 pJ per bit on random data at tt. Three copies load VREF with about 35 fF and, with the strobes toggling, move it by about 1.3 mV peak to peak if their kicks add.

The DC trip point was found with a 9 mV/ns ramp at tt, corrected for the delay: out rises at about +3 mV and falls at about −9 mV against inn. The interpolating pairs cause this hysteresis. At a far-pad slope near 8 mV/ps it amounts to about 1 ps.

## Mismatch

Two fixed-seed mismatch samples exist, both at tt, so no mismatch figure at ss was made, and two samples do not bound the spread.

| Figure | nominal | sample 1 | sample 2 |
|---|---|---|---|
| DC offset (mV) | 0.5 | −8.5 | 10.5 |
| delay, rising input (ps) | 261.7 | 259.8 | 256.4 |
| delay, falling input (ps) | 262.3 | 263.5 | 263.0 |
| duty cycle (%) | 50.04 | 50.28 | 50.52 |

The offset costs about 1.3 ps at the pad slope. A shift of the rising-edge delay of up to 5.3 ps appears between samples. Between the DQ and strobe copies it shows up as a DQ-to-strobe skew, and it must be carried in the timing budget together with the pattern-dependent delay.

## Design failures

The first form was the classic Bazes amplifier, with the tail gates on the drain of the inp side. In the transient testbench at tt the tails shut off whenever inp rested at a rail (8 µA static), so each edge started from a starved state. Delay was 300 to 420 ps, the falling-edge delay changed by 34 ps between runs and 1010, and the duty cycle was 40%. The tails were moved to the common mode of a resistor-loaded fully differential stage.

With standard-Vt devices in that stage, the DC sweep at tt put the tails at 19 µA, because their threshold (about 0.74 V) was close to the common-mode level, and dp and dn moved by only about 0.2 V. Low-Vt devices were used for the pair and tails.

A 37 kΩ xhigh_po load gave dp and the tail nodes a tail that crept for several nanoseconds, and the falling-edge delay varied by 11.6 ps with the pattern. The load was cut to about 9 kΩ of high_po.

The dn-to-dp lead left out and outb 55 ps apart. Cross-coupled pairs that included the first inverter outputs, which are driven by the partial swing of dp and dn, made the rising and falling delays differ by 57 ps (duty cycle 45%). The first inverters were given equal n and p widths, and the cross-coupled pairs were moved to the full-swing nodes b1/b2 and out/outb, which brought the skew to about 6 ps and the duty cycle to 50%. A full-strength pair at the outputs was also tried and raised the skew to 10.7 ps, so it was left at half strength.

With 1 um first inverters, mismatch sample 2 shifted the rising-edge delay by 10 ps. Widening them to 2 um cut the shift to between 3 and 5 ps.
