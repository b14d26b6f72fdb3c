# Noise grid stopped short of the band edge

The noise bench swept `dec 20` from 10 Hz. The last point of that grid below 5 kHz is 4467 Hz, so
`inoise_total` left out the top of the band, and the figure moved with the grid: 74.8, 79.2, 81.4 and
82.7 uV at 10, 20, 40 and 100 points a decade at typical with the 2/8 um pairs, against about 83.5 uV for a
grid that lands on 5 kHz. The row held with a wide margin, but the figure was 5 % low.

Fix: the sweep is `lin 100 10 5k`, so 10 Hz and 5 kHz are both points. ngspice integrates each noise
source by a power law between neighbouring points, so the wide first step costs little on the flicker part.
The rhigh check of the same bench uses the same grid.

Check, noise bench at typical on commit 3fb77b3 (2/10 um pairs, palwell_gm extracted):

| Grid | input_noise_uv |
|---|---|
| 100 points, 10 Hz to 5 kHz | 85.888 uV |
| 199 points (half the step) | 85.806 uV |

Doubling the grid moves the figure by 0.1 %, well inside 1 %.
