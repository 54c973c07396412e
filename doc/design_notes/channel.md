# Channel design notes

## Crosstalk over budget at 3 µm spacing

The first cross-section placed the lines 3 µm apart (equal to their width) over 2 µm of polyimide. The crosstalk bench of `channel/plot_channel.py` (both aggressors switching 1.71 V through 48 Ω with 80 ps edges, victim held through 48 Ω, 200 fF on every port, far ends open) gave 0.191 V of far-end crosstalk on the victim, against 0.12 V allowed. The cause was a coupling coefficient of about 0.19 between neighbours, both capacitive and inductive. The spacing was widened. With 5 µm the same bench gave 0.111 V, which left little margin for the unmodelled coupling through the shared return, so 6 µm was taken, giving 0.087 V.

## Plane return inductance at low frequency

The first series-impedance model gave the plane return a pure skin-effect impedance, Rs(1+j)/(2πH). Its internal inductance grows as 1/sqrt(f), and the fit reached 3.6 nH/mm at 1 MHz, more than ten times the external inductance. The plane is now modelled as a slab of its 2 µm thickness, which holds a finite resistance and internal inductance below 0.6 GHz.

## Pulse check limited by the sweep bandwidth

With the ac sweep ending at 20 GHz and 50 ps edges on the pulse, the inverse FFT of S21 differed from the ngspice transient by 3.6% of the pulse peak, at the corners of the source pulse. The ladder passes those corners, so the cut-off spectrum showed as ripple. The sweep now runs to 80 GHz with 80 ps edges on the pulse, and the deviation is 0.23%.
