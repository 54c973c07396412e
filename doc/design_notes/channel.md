# Channel design notes

## Crosstalk over budget at 3 µm spacing

The first cross-section placed the lines 3 µm apart (equal to their width) over 2 µm of polyimide. The crosstalk bench of `python3 -m sim.plot_channel` (both aggressors switching 1.71 V through 48 Ω with 80 ps edges, victim held through 48 Ω, 200 fF on every port, far ends open) gave 0.191 V of far-end crosstalk on the victim, against 0.12 V allowed. The cause was a coupling coefficient of about 0.19 between neighbours, both capacitive and inductive. The spacing was widened. With 5 µm the same bench gave 0.111 V, which left little margin for the unmodelled coupling through the shared return, so 6 µm was taken, giving 0.087 V.

## Plane return inductance at low frequency

The first series-impedance model gave the plane return a pure skin-effect impedance, Rs(1+j)/(2πH). Its internal inductance grows as 1/sqrt(f), and the fit reached 3.6 nH/mm at 1 MHz, more than ten times the external inductance. The plane is now modelled as a slab of its 2 µm thickness, which holds a finite resistance and internal inductance below 0.6 GHz.

## Pulse check limited by the sweep bandwidth

With the ac sweep ending at 20 GHz and 50 ps edges on the pulse, the inverse FFT of S21 differed from the ngspice transient by 3.6% of the pulse peak, at the corners of the source pulse. The ladder passes those corners, so the cut-off spectrum showed as ripple. The sweep now runs to 80 GHz with 80 ps edges on the pulse, and the deviation is 0.23%.

## Ladder sections hold the lane's time step

The 10-section ladder gave every line a chain of LC sections of 2.4 ps each, and ngspice followed their ringing. A 20 ns deck of the two ladders, the nine pads and the lane's own sources (aggressors, a clock on DQ and the strobe clocks, each through 48 Ω), run at tt with the start-up file that signoff writes and KLU, took 2638 accepted and 571 rejected time points. Without the Debye branches it took 2697, and without the skin branches 3746, so the sections themselves set the step. The same deck with three ideal T lines (rel=10) took 1406. In the first lane deck at tt, the first 20 ns took 8784 Newton iterations with the ladders and 6109 with the ideal lines in their place.

The channel is now a lossless T line per conductor between two lumped halves that hold the loss, the coupling and the dispersion. The 20 ns channel deck takes 2094 accepted and 478 rejected points. The loss at 800 MHz is unchanged at 2.00 dB, the far-end crosstalk peak went from 0.087 V to 0.086 V, and tests/test_channel.py passes.
