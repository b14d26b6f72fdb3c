# Wells lagging OUTF cut the 20 kHz response

Raising the servo's replica ratio from 17 to 20 moved the mid-code corner down to 5.07 kHz, and the
typical 20 kHz rejection rose to 26.1 dB, outside the 22 to 26 dB of the specification. An ideal
Butterworth at that corner gives 23.9 dB. The extra 2 dB was there before too, hidden by a corner that sat
6 % high.

Cause: the wells follow OUTF through the foot follower and the rhigh ladder, so the gates on OUTF are
bootstrapped only as far as the taps keep up. Each tap sees MOhms to the foot and some hundreds of fF of
well junction and gate-to-well capacitance, the replica's wide device alone about 0.4 pF on W1P. Above a few
kHz the taps lag, the OUTF and V1 gates see part of their gate-to-well capacitance again, and the biquad
gains phase lag and roll-off. With the wells held on fixed sources the same circuit came within 0.4 dB of
the ideal.

Fix, each step measured in an AC run at typical and mid code:

| Change | Rejection at 20 kHz |
|---|---|
| replica ratio 20, as found | 25.9 dB |
| replica devices at W/L 0.25 but 4 um long (a quarter of the gate area) | 25.2 dB |
| ladder current doubled to 200 nA with half the rhigh | 24.7 dB |
| and pair devices 1.5/6 um in place of 2/8 um | 24.2 dB |

The smaller pairs raise the offset sigma from 3.8 to 4.0 mV in the 30-sample run. The larger ladder
current raised the foot follower's |Vgs| and pushed W2P into the top mirror's headroom at 3.0 V, which
showed as 2.4 % supply error and 9.6 % temperature error at fast_hot. A foot follower of 1/10 um in place
of 0.5/10 um brought both under 1.3 % again and leaves about 260 mV of junction margin at slow_cold.
