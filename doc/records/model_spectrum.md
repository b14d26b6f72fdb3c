# Output spectrum of the behavioural model

Written by `python3 benches/model_records.py spectrum --reuse --out /tmp/runs/records` (`make model-spectrum`) on 2026-12-24 16:28 UTC at commit 2ddbc40, with a clean working tree. It took 0.1 min with 2 runs at a time, one core each.

We drive the behavioural filter at each corner with 300 mVpp at 1000 Hz through the 10 kOhm source, at a 0.9 V common mode, and take the spectrum of OUTF. The transient runs at a fixed step of 1/1000 of a period. It settles for 5 periods, and the next 200 are resampled on an even grid and transformed without a window, so each harmonic lies in a single bin.

The floor is the median level of the bins that hold no harmonic, from the first bin up to harmonic 10, and the spur is the largest of them. Both are levels of one bin of 5 Hz, so they fall with a longer record. They show the numerical floor of the model deck, not circuit noise, which the model does not hold.

Every harmonic is compared with the transistor filter at the same tone, corner and code 16, from the thd_point bench of benches/model_records.toml (palwell_gm extracted, the other blocks schematic). Its harmonics are taken at OUTF, as the model's, over the last 2 ms of a 5 ms transient at a 1 us step. A harmonic is marked *agrees* within 3 dB of the transistors and *differs* beyond. The transistor levels far below the fundamental come from a run at the sign-off tolerances (reltol 1e-4) and were not checked at a finer step or tolerance.

## Runs

| bench | run folder | source |
|---|---|---|
| model at typical | `/tmp/runs/records/model/typical/spec/model/typical` | reused, made 2026-12-24 16:16 UTC |
| model at slow_cold | `/tmp/runs/records/model/slow_cold/spec/model/slow_cold` | reused, made 2026-12-24 16:18 UTC |
| model at fast_hot | `/tmp/runs/records/model/fast_hot/spec/model/fast_hot` | reused, made 2026-12-24 15:40 UTC |
| thd_point at typical, 300 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/typical/300mvpp_1000hz/spec/thd_point/typical_ftone_1000.0_vpp_0.3` | reused, made 2026-12-24 15:43 UTC |
| thd_point at slow_cold, 300 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/slow_cold/300mvpp_1000hz/spec/thd_point/slow_cold_ftone_1000.0_vpp_0.3` | reused, made 2026-12-24 15:52 UTC |
| thd_point at fast_hot, 300 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/fast_hot/300mvpp_1000hz/spec/thd_point/fast_hot_ftone_1000.0_vpp_0.3` | reused, made 2026-12-24 16:09 UTC |

The model transients are in `/tmp/runs/records/model_spectrum`.

## Spectrum at typical

| harmonic | frequency (Hz) | model at OUTF (dBc) | transistors at OUTF (dBc) | model - transistors (dB) | mark |
|---|---|---|---|---|---|
| 2 | 2000 | -93.6 | -63.1 | -30.5 | differs |
| 3 | 3000 | -64.5 | -79.3 | 14.7 | differs |
| 4 | 4000 | -83.1 | -105.5 | 22.4 | differs |
| 5 | 5000 | -90.2 | -106.7 | 16.4 | differs |
| 6 | 6000 | -115.6 | -131.7 | 16.2 | differs |
| 7 | 7000 | -125.3 | -138.5 | 13.1 | differs |
| 8 | 8000 | -145.6 | -168.6 | 23.0 | differs |
| 9 | 9000 | -157.9 | -167.8 | 10.0 | differs |
| 10 | 10000 | -174.3 | -173.4 | -0.9 | agrees |
| floor |  | -247.8 |  |  | model only |
| spur | 995 | -194.0 |  |  | model only |

Transistor THD at OUTF -62.95 dBc, at VOUT -62.88 dBc.

## Spectrum at slow_cold

| harmonic | frequency (Hz) | model at OUTF (dBc) | transistors at OUTF (dBc) | model - transistors (dB) | mark |
|---|---|---|---|---|---|
| 2 | 2000 | -77.3 | -61.8 | -15.5 | differs |
| 3 | 3000 | -61.0 | -75.0 | 14.0 | differs |
| 4 | 4000 | -78.8 | -101.5 | 22.7 | differs |
| 5 | 5000 | -83.5 | -100.3 | 16.8 | differs |
| 6 | 6000 | -107.8 | -125.5 | 17.7 | differs |
| 7 | 7000 | -115.0 | -130.2 | 15.2 | differs |
| 8 | 8000 | -135.4 | -154.3 | 18.9 | differs |
| 9 | 9000 | -144.8 | -158.2 | 13.4 | differs |
| 10 | 10000 | -161.2 | -172.9 | 11.7 | differs |
| floor |  | -247.3 |  |  | model only |
| spur | 1005 | -193.9 |  |  | model only |

Transistor THD at OUTF -61.55 dBc, at VOUT -61.50 dBc.

## Spectrum at fast_hot

| harmonic | frequency (Hz) | model at OUTF (dBc) | transistors at OUTF (dBc) | model - transistors (dB) | mark |
|---|---|---|---|---|---|
| 2 | 2000 | -87.4 | -65.0 | -22.4 | differs |
| 3 | 3000 | -70.8 | -84.5 | 13.7 | differs |
| 4 | 4000 | -89.4 | -111.8 | 22.5 | differs |
| 5 | 5000 | -100.2 | -116.8 | 16.6 | differs |
| 6 | 6000 | -126.0 | -141.5 | 15.5 | differs |
| 7 | 7000 | -139.7 | -151.1 | 11.5 | differs |
| 8 | 8000 | -160.6 | -166.1 | 5.5 | differs |
| 9 | 9000 | -177.4 | -160.7 | -16.8 | differs |
| 10 | 10000 | -193.2 | -167.5 | -25.7 | differs |
| floor |  | -247.3 |  |  | model only |
| spur | 995 | -193.9 |  |  | model only |

Transistor THD at OUTF -64.95 dBc, at VOUT -64.83 dBc.

## Failures

Every run and measurement gave a figure.
