# Linear range under mismatch

gm_dc with 30 mismatch samples at typical must keep every sample at 150 mV or more. With 1.5/6 um pairs,
sample 6 gave 42.9 mV and the next lowest 157.7 mV.

Cause: in sample 6 the centre pair sat 5.8 mV off, so the gap between it and pair -1 grew to 123 mV against
a transfer width of 86.6 mV, and gm dipped to 0.891 of its peak at +70 mV. The nominal curve already lies
6 % below its peak at +150 mV (the servo's share of the tilt, in the note on gm falling early on the positive side), so a gap of this size is
enough. Tails matched within 1.3 % in that sample, and an offset of 3 mV put into the mirror moved the range
by 4 mV, so neither is the cause.

Attempts, 30 samples at typical:

| Change | Least sample | Samples under 150 mV |
|---|---|---|
| replica ratio 20, pairs 1.5/6 um | 42.9 mV | 1 |
| replica ratio 17 | 51.3 mV | 1 |
| replica ratio 15 | 68.5 mV | 4 |
| pairs 2/8 um, ratio 20 (kept) | 151.7 mV on the extracted layout, 152.7 mV on the schematic | 0 |

The larger pairs lower the pair offset sigma from about 2.1 to 1.6 mV. At typical they left the 20 kHz
rejection at 24.76 dB, the corner search, noise (78.7 uV) and offset (3.87 mV sigma) in place. The margin of
1.7 mV is small, and the row is held in CI.
