# THD of the behavioural model

Written by `python3 benches/model_records.py thd --out /tmp/runs/records/out` on 2026-12-24 15:13 UTC at commit 8fe49af, whose working tree differed in `Makefile`, `benches/model_records.py`, `doc/plots.py`, `tests/test_model_records.py`, `benches/model_records.toml`, `benches/thd_point.sp`. It took 12.2 min with 2 runs at a time, one core each.

We drive the behavioural filter (model/palwell_filter.spice, three palwell_gm Verilog-A transconductors on c1 and c2) through the 10 kOhm source at a 0.9 V common mode, and take THD at OUTF from harmonics 2 to 9. The model parameters of each corner come from its model bench run at code 16.

Each transient runs at a fixed step of 1/1000 of a period. The first 5 periods are left to settle and the next 10 are measured with measure.thd_dbc, so the record length follows the tone, not a fixed time.

The transistor filter is run at the easy point and at both extremes of the sweeps (300 mVpp at 1000 Hz, 1500 mVpp at 1000 Hz, 300 mVpp at 5000 Hz) at every corner, code 16, by the thd_point bench of benches/model_records.toml (palwell_gm extracted, the other blocks schematic). Its THD is taken at OUTF, as the model's, over the last 2 ms of a 5 ms transient at a 1 us step.

## Runs

| bench | run folder | source |
|---|---|---|
| model at typical | `/tmp/runs/records/out/model/typical/spec/model/typical` | run for this record, 2026-12-24 15:01 UTC |
| model at slow_cold | `/tmp/runs/records/out/model/slow_cold/spec/model/slow_cold` | run for this record, 2026-12-24 15:02 UTC |
| model at fast_hot | `/tmp/runs/records/out/model/fast_hot/spec/model/fast_hot` | run for this record, 2026-12-24 15:01 UTC |
| thd_point at typical, 300 mVpp, 1000 Hz | `/tmp/runs/records/out/model/thd_point/typical/300mvpp_1000hz/spec/thd_point/typical_ftone_1000.0_vpp_0.3` | run for this record, 2026-12-24 15:03 UTC |
| thd_point at typical, 1500 mVpp, 1000 Hz | `/tmp/runs/records/out/model/thd_point/typical/1500mvpp_1000hz/spec/thd_point/typical_ftone_1000.0_vpp_1.5` | run for this record, 2026-12-24 15:04 UTC |
| thd_point at typical, 300 mVpp, 5000 Hz | `/tmp/runs/records/out/model/thd_point/typical/300mvpp_5000hz/spec/thd_point/typical_ftone_5000.0_vpp_0.3` | run for this record, 2026-12-24 15:04 UTC |
| thd_point at slow_cold, 300 mVpp, 1000 Hz | `/tmp/runs/records/out/model/thd_point/slow_cold/300mvpp_1000hz/spec/thd_point/slow_cold_ftone_1000.0_vpp_0.3` | run for this record, 2026-12-24 15:08 UTC |
| thd_point at slow_cold, 1500 mVpp, 1000 Hz | `/tmp/runs/records/out/model/thd_point/slow_cold/1500mvpp_1000hz/spec/thd_point/slow_cold_ftone_1000.0_vpp_1.5` | run for this record, 2026-12-24 15:08 UTC |
| thd_point at slow_cold, 300 mVpp, 5000 Hz | `/tmp/runs/records/out/model/thd_point/slow_cold/300mvpp_5000hz/spec/thd_point/slow_cold_ftone_5000.0_vpp_0.3` | run for this record, 2026-12-24 15:12 UTC |
| thd_point at fast_hot, 300 mVpp, 1000 Hz | `/tmp/runs/records/out/model/thd_point/fast_hot/300mvpp_1000hz/spec/thd_point/fast_hot_ftone_1000.0_vpp_0.3` | run for this record, 2026-12-24 15:09 UTC |
| thd_point at fast_hot, 1500 mVpp, 1000 Hz | `/tmp/runs/records/out/model/thd_point/fast_hot/1500mvpp_1000hz/spec/thd_point/fast_hot_ftone_1000.0_vpp_1.5` | run for this record, 2026-12-24 15:09 UTC |
| thd_point at fast_hot, 300 mVpp, 5000 Hz | `/tmp/runs/records/out/model/thd_point/fast_hot/300mvpp_5000hz/spec/thd_point/fast_hot_ftone_5000.0_vpp_0.3` | run for this record, 2026-12-24 15:09 UTC |

Model transients are in `/tmp/runs/records/out/model_thd`.

## THD against amplitude

The tone is at 1000 Hz. A model figure marked *agrees* lies at a transistor point within 3 dB, and one marked *differs* at a transistor point further off. A figure without a mark lies between two neighbouring transistor points that both agree. One marked *unchecked* has no such pair about it: it lies beyond the last transistor point, or between a point that agrees and one that differs, so it must not be quoted without the transistors.

| amplitude (Vpp) | typical (dBc) | slow_cold (dBc) | fast_hot (dBc) |
|---|---|---|---|
| 0.1 | -79.1 (unchecked) | -75.1 (unchecked) | -84.8 (unchecked) |
| 0.2 | -68.8 (unchecked) | -64.9 (unchecked) | -74.4 (unchecked) |
| 0.3 | -63.1 (agrees) | -59.8 (agrees) | -68.3 (differs) |
| 0.4 | -59.7 (unchecked) | -57.0 (unchecked) | -64.2 (unchecked) |
| 0.5 | -57.4 (unchecked) | -55.2 (unchecked) | -61.2 (unchecked) |
| 0.6 | -55.8 (unchecked) | -53.8 (unchecked) | -59.0 (unchecked) |
| 0.7 | -54.4 (unchecked) | -52.6 (unchecked) | -57.3 (unchecked) |
| 0.8 | -53.3 (unchecked) | -51.8 (unchecked) | -55.8 (unchecked) |
| 0.9 | -52.5 (unchecked) | -50.9 (unchecked) | -54.6 (unchecked) |
| 1.0 | -51.8 (unchecked) | -49.8 (unchecked) | -53.7 (unchecked) |
| 1.1 | -51.1 (unchecked) | -48.5 (unchecked) | -52.9 (unchecked) |
| 1.2 | -50.1 (unchecked) | -47.2 (unchecked) | -52.3 (unchecked) |
| 1.3 | -49.1 (unchecked) | -45.7 (unchecked) | -51.8 (unchecked) |
| 1.4 | -48.1 (unchecked) | -43.5 (unchecked) | -51.1 (unchecked) |
| 1.5 | -47.0 (differs) | -40.5 (differs) | -50.4 (differs) |

## THD against frequency

The tone is 300 mVpp.

| frequency (Hz) | typical (dBc) | slow_cold (dBc) | fast_hot (dBc) |
|---|---|---|---|
| 100 | -114.4 (unchecked) | -111.3 (unchecked) | -119.4 (unchecked) |
| 200 | -100.7 (unchecked) | -97.1 (unchecked) | -106.0 (unchecked) |
| 500 | -79.7 (unchecked) | -75.6 (unchecked) | -85.4 (unchecked) |
| 1000 | -63.1 (agrees) | -59.8 (agrees) | -68.3 (differs) |
| 2000 | -50.7 (unchecked) | -49.1 (unchecked) | -53.5 (unchecked) |
| 3000 | -46.7 (unchecked) | -46.3 (unchecked) | -47.7 (unchecked) |
| 4000 | -45.7 (unchecked) | -45.6 (unchecked) | -46.0 (unchecked) |
| 5000 | -45.7 (differs) | -46.0 (differs) | -45.7 (differs) |

## Worst points of the model

| corner | sweep | Vpp | Hz | THD (dBc) |
|---|---|---|---|---|
| typical | amplitude | 1.5 | 1000 | -47.0 (differs) |
| typical | frequency | 0.3 | 4000 | -45.7 (unchecked) |
| slow_cold | amplitude | 1.5 | 1000 | -40.5 (differs) |
| slow_cold | frequency | 0.3 | 4000 | -45.6 (unchecked) |
| fast_hot | amplitude | 1.5 | 1000 | -50.4 (differs) |
| fast_hot | frequency | 0.3 | 5000 | -45.7 (differs) |

## Model against transistors

The transistor THD is given at OUTF, the node that the model's figure is taken at, and at VOUT, after the output follower. The well margin is the least reverse bias of any pair source against its well over the measured window.

| point | corner | model (dBc) | transistors at OUTF (dBc) | transistors at VOUT (dBc) | model - transistors (dB) | mark | well margin (mV) |
|---|---|---|---|---|---|---|---|
| 300 mVpp, 1000 Hz | typical | -63.1 | -62.8 | -62.7 | -0.3 | agrees | 256 |
| 300 mVpp, 1000 Hz | slow_cold | -59.8 | -61.8 | -61.7 | 2.0 | agrees | 217 |
| 300 mVpp, 1000 Hz | fast_hot | -68.3 | -64.7 | -64.6 | -3.6 | differs | 316 |
| 1500 mVpp, 1000 Hz | typical | -47.0 | -40.0 | -40.0 | -7.0 | differs | 189 |
| 1500 mVpp, 1000 Hz | slow_cold | -40.5 | -30.1 | -30.1 | -10.4 | differs | 150 |
| 1500 mVpp, 1000 Hz | fast_hot | -50.4 | -36.5 | -36.5 | -13.9 | differs | 182 |
| 300 mVpp, 5000 Hz | typical | -45.7 | -54.8 | -54.7 | 9.1 | differs | 176 |
| 300 mVpp, 5000 Hz | slow_cold | -46.0 | -54.1 | -54.1 | 8.2 | differs | 138 |
| 300 mVpp, 5000 Hz | fast_hot | -45.7 | -51.4 | -51.4 | 5.7 | differs | 237 |

## Worst corner at each transistor point

| point | worst on transistors | worst on the model |
|---|---|---|
| 300 mVpp, 1000 Hz | slow_cold, -61.8 dBc | slow_cold, -59.8 dBc |
| 1500 mVpp, 1000 Hz | slow_cold, -30.1 dBc | slow_cold, -40.5 dBc |
| 300 mVpp, 5000 Hz | fast_hot, -51.4 dBc | typical, -45.7 dBc |

## Regions

Along each sweep the model stands within 3 dB of the transistors only where it agrees or is bracketed.

| corner | sweep | agrees or bracketed | differs | unchecked |
|---|---|---|---|---|
| typical | amplitude | 0.3 Vpp | 1.5 Vpp | 0.1 to 0.2, 0.4 to 1.4 Vpp |
| typical | frequency | 1000 Hz | 5000 Hz | 100 to 500, 2000 to 4000 Hz |
| slow_cold | amplitude | 0.3 Vpp | 1.5 Vpp | 0.1 to 0.2, 0.4 to 1.4 Vpp |
| slow_cold | frequency | 1000 Hz | 5000 Hz | 100 to 500, 2000 to 4000 Hz |
| fast_hot | amplitude | none | 0.3, 1.5 Vpp | 0.1 to 0.2, 0.4 to 1.4 Vpp |
| fast_hot | frequency | none | 1000, 5000 Hz | 100 to 500, 2000 to 4000 Hz |

## Failures

Every run and measurement gave a figure.
