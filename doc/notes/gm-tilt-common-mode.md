# gm fell early on the positive side

The gm_dc curve was 10 to 15 mV shorter for positive input at every corner: 164.3 mV of linear range at
slow_cold and 174.5 mV at typical, where gm peaked at -108 mV and fell steadily towards positive input.

Cause, separated by simulation at typical on the first circuit:

| Run | Linear range |
|---|---|
| as built, INN held, INP swept, wells on INN | 174.5 mV |
| ideal mirror (DP held at 0.9 V, output taken as the difference) | 173.9 mV |
| symmetric drive about a fixed 0.9 V, wells fixed | 205.1 mV |
| five pairs apart, single-ended: balance points spaced 111, 113, 116, 120 mV, peak gm 54.5 to 51.2 nS | |
| five pairs apart, symmetric: spaced 115, 115, 115, 115 mV, peak gm 53.0 to 53.1 nS | |

The mirror and the tails' output resistance play no part. With the wells referred to INN, a balanced pair's
source moves with the input common mode, INN + VD/2, so its reverse bias to the well falls on the positive
side. n and with it K = n - 1 rise there (the sizing tables give n = 1.50, 1.42 and 1.37 at 0, 0.3 and
0.6 V of reverse bias), which both spaces the positive offsets wider and lowers the pairs' gm. Pairs k and
-k share the same two taps in opposite roles, so no choice of tap voltages can correct it.

Attempts, each at slow_cold / typical / fast_hot on the schematic:

1. Foot on the mean of V1 and OUTF (two followers joined through 800 um base segments), replica gates on
   OUTF: 174.3 / 184.8 / 201.3 mV. With the servo held at its operating point, typical gives 208.2 mV and a
   symmetric curve, so the rest of the tilt comes from the servo, whose replica sits on OUTF and follows
   the common mode in a DC sweep.
2. Replica with split gates (half of each device on V1, half on OUTF): 145.9 / 155.3 / 169.5 mV. In weak
   inversion the split replica follows the lower gate, not the mean, and the servo widens the spacing on
   both sides. Dropped.
3. Foot on the mean with 1400 um base segments, which also repairs the ladder headroom hot:
   176.1 / 188.1 / 207.3 mV. Kept.

The stretch row (200 mV) is still missed at slow_cold and typical. A replica that sees the exact mean of V1
and OUTF would need a level shift that no device here gives, so it stands as the best figure.
