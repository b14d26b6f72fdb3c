# THD of the behavioural model

Written by `python3 benches/model_records.py thd --reuse` on 2026-12-24 06:12 UTC at commit a3d269a-dirty.

We drive the behavioural filter (model/palwell_filter.spice, three palwell_gm Verilog-A transconductors on c1 and c2) through the 10 kOhm source at a 0.9 V common mode, and take THD at OUTF from harmonics 2 to 9. The model parameters of each corner come from its model bench run at code 16.

Each transient runs at a fixed step of 1/1000 of a period. The first 5 periods are left to settle and the next 10 are measured with measure.thd_dbc, so the record length follows the tone, not a fixed time.

## Runs

| bench | run folder | source |
|---|---|---|
| model at typical | `build/records/model/typical/spec/model/typical` | reused, made 2026-12-24 06:03 UTC |
| model at slow_cold | `build/records/model/slow_cold/spec/model/slow_cold` | reused, made 2026-12-24 06:05 UTC |
| model at fast_hot | `build/records/model/fast_hot/spec/model/fast_hot` | reused, made 2026-12-24 06:03 UTC |
| thd at typical | `build/records/model/thd/typical/spec/thd/typical` | reused, made 2026-12-24 06:04 UTC |

Model transients are in `build/records/model_thd`.

## THD against amplitude

The tone is at 1000 Hz.

| amplitude (Vpp) | typical (dBc) | slow_cold (dBc) | fast_hot (dBc) |
|---|---|---|---|
| 0.1 | -79.1 | -75.1 | -84.8 |
| 0.2 | -68.8 | -64.9 | -74.4 |
| 0.3 | -63.1 | -59.8 | -68.3 |
| 0.4 | -59.7 | -57.0 | -64.2 |
| 0.5 | -57.4 | -55.2 | -61.2 |
| 0.6 | -55.8 | -53.8 | -59.0 |
| 0.7 | -54.4 | -52.6 | -57.3 |
| 0.8 | -53.3 | -51.8 | -55.8 |
| 0.9 | -52.5 | -50.9 | -54.6 |
| 1.0 | -51.8 | -49.8 | -53.7 |
| 1.1 | -51.1 | -48.5 | -52.9 |
| 1.2 | -50.1 | -47.2 | -52.3 |
| 1.3 | -49.1 | -45.7 | -51.8 |
| 1.4 | -48.1 | -43.5 | -51.1 |
| 1.5 | -47.0 | -40.5 | -50.4 |

## THD against frequency

The tone is 300 mVpp.

| frequency (Hz) | typical (dBc) | slow_cold (dBc) | fast_hot (dBc) |
|---|---|---|---|
| 100 | -114.4 | -111.3 | -119.4 |
| 200 | -100.7 | -97.1 | -106.0 |
| 500 | -79.7 | -75.6 | -85.4 |
| 1000 | -63.1 | -59.8 | -68.3 |
| 2000 | -50.7 | -49.1 | -53.5 |
| 3000 | -46.7 | -46.3 | -47.7 |
| 4000 | -45.7 | -45.6 | -46.0 |
| 5000 | -45.7 | -46.0 | -45.7 |

## Worst points

| corner | sweep | Vpp | Hz | THD (dBc) |
|---|---|---|---|---|
| typical | amplitude | 1.5 | 1000 | -47.0 |
| typical | frequency | 0.3 | 4000 | -45.7 |
| slow_cold | amplitude | 1.5 | 1000 | -40.5 |
| slow_cold | frequency | 0.3 | 4000 | -45.6 |
| fast_hot | amplitude | 1.5 | 1000 | -50.4 |
| fast_hot | frequency | 0.3 | 5000 | -45.7 |

## Model against transistors

The transistor figure is the thd bench at the typical corner, 300 mVpp and 1000 Hz (harmonics 2 to 9 over its last 2 periods). It is taken at VOUT, after the output follower, while the model's output is OUTF, so the follower's own distortion is in the transistor figure only.

| point | model at OUTF (dBc) | transistors at VOUT (dBc) | model - transistors (dB) |
|---|---|---|---|
| typical, 300 mVpp, 1000 Hz | -63.1 | -62.7 | -0.4 |

Transistor run: `build/records/model/thd/typical/spec/thd/typical`.

## Failures

Every run and measurement gave a figure.
