# Slow output mirror added phase lag in the biquad

The first transconductor used 8 x 1/10 um segments for each side of its nMOS mirror (IC 10 at 22.5 nA).
The 80 um2 of gate on the diode side put the mirror pole near 50 kHz. In the filter this showed as extra
phase lag above 5 kHz and a -3 dB corner 11 % above the design value at mid code.

Fix: 4 x 0.5/10 um segments, the same W/L and IC with a quarter of the gate area, which moves the pole near
200 kHz. The offset cost is small: the mirror's share of the offset sigma rises from about 0.8 mV to 1.7 mV,
and the 30-sample offset run gave 3.8 mV with that mirror and the 2/8 um pairs of the time.
