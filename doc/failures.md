# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from schematic simulation unless stated.

## Floating-gate reset too slow at slow_cold

The reset bench (`reset`, slow_cold) left the gates 46 mV from vgc after four clocks when they started 0.2 V away. The reset transmission gates were minimum size (0.3 um), and at 1.08 V with vgc at 0.55 V both halves sit near threshold, so the time constant on the 6 pF gate was about 1.4 us. The switches were widened to 1.5 um, which gives 0.33 mV at the end of reset in the same run.

## Noise over the limit at fast_hot

With both dividers at C1/CT = 0.2, the noise bench gave 404.6 uV at fast_hot against the 400 uV limit (tt: 271 uV). At 70 C the Y pair's tanh(ay) and the slope factor both fall, so the cell's transconductance was a third lower than at tt while the shot noise stayed. Y does not enter the X nonlinearity, so the Y dividers were raised to C1/CT = 0.28 (smaller C2, and a smaller shift capacitor to keep the 0.11 V level shift). The same bench then gave 356.3 uV at fast_hot.
