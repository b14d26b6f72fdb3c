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

## At slow_cold

With 2/8 um pairs, gm_dc with 30 samples at slow_cold gave 139.3 mV for sample 2 and 147.4 mV for sample 6
on the extracted palwell_gm (141.1 mV for sample 22 on the schematic, three samples under 150 mV). The row
ran at typical only, so CI never saw it. It now runs at typical and slow_cold.

Cause: at slow_cold the nominal curve leans the most (the tilt of the note on gm falling early on the
positive side), and its positive edge sits on a slope of about 1.2 % of gm per 10 mV. Any bump or dip from
a pair offset then moves that edge a long way. Separating the mismatch on the schematic at slow_cold
(`mm_ok=0` on the other devices, in a copy) gave:

| Mismatch kept | Least sample |
|---|---|
| all devices | 141.1 mV |
| the pairs only | 144.6 mV |
| every device but the pairs | 163.9 mV |

So the margin has to come from the pairs, either a smaller offset (area) or a wider transfer of each pair
(lower W/L, so higher inversion) against their spacing, with the replica ratio of the servo setting that
spacing.

Attempts, gm_dc with 30 samples at slow_cold on the schematic, each in a copy of the cells (the nominal
curve, then the least sample):

| Pairs | Replica | Tails | Nominal | Least |
|---|---|---|---|---|
| 2/8 um | 20 units of 1/4 um | as built | 175.9 mV | 141.1 mV |
| 2.5/10 um | 20 | as built | 175.7 mV | 146.8 mV |
| 4/10 um | 20 | as built | 165.2 mV | 141.6 mV |
| 2.5/10 um | 16, 18, 23, 24, 26, 28 | as built | 161.0 to 186.4 mV | 137.1 to 153.7 mV |
| 3/10 um | 26 | as built | 175.7 mV | 149.7 mV |
| 2/10 um | 26 | as built | 193.9 mV | 156.8 mV |
| 1.5/10 um | 26 | as built | 196.4 mV | 157.5 mV |
| 2/10 um | 28 | as built | 197.5 mV | 158.2 mV |
| 2/10 um | 26 | +6 % | 195.1 mV | 158.6 mV |
| 2/10 um | 26 units of 1/5 um | +6 % | 197.0 mV | 159.0 mV |
| 2/10 um | 24 units of 1/5 um | +11 % | see below | see below |

Stacked pairs (2 x 3/6 um in series) found no operating point in gm_dc and were not pursued. A larger area
alone (4/10 um) lowers the offset but narrows each pair's transfer and gains nothing. The replica ratio
widens the spacing and buys range, but the peak gm falls with it, and at ratio 26 and over the trim code at
slow_cold went to 29 of 31. W/L 0.2 (2/10 um, IC about 0.3) gave the best range for its area. 1.5/10 um gains
little more and raises the offset of a pair by about 15 %.

Raising the tails by 6 % recovered the peak gm, but THD at 70 C and 3.0 V fell to
-55 dBc with ratio 26, because the wider spacing lifts the top tap W2P to 2.87 V and the top of the ladder runs
out of headroom. Ratio 24 with the tails 11 % up (the VBT diode's fingers at 0.45 um instead of 0.5 um) held THD at
-63.1 dBc at fast_hot, 70 C and 3.0 V (thd bench on commit 3fb77b3). This is the design kept.

## Kept: 2/10 um pairs, replica 24 units of 1/5 um, tails 11 % up

gm_dc, 30 samples, palwell_gm extracted, runs of commit 3fb77b3:

| Corner | Nominal | Least sample | Greatest sample |
|---|---|---|---|
| typical | 206.8 mV | 175.7 mV (sample 16) | 227.8 mV |
| slow_cold | 193.3 mV | 162.8 mV (sample 16) | 212.4 mV |

The trim codes became 10 at fast_hot and 25 at slow_cold, six codes or more from either end. The stretch row
(200 mV) is met at typical and still missed at slow_cold by 6.7 mV.
