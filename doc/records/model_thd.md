# THD of the behavioural model

Written by `python3 benches/model_records.py thd --reuse --out /tmp/runs/records` (`make model-thd`) on 2026-12-24 16:18 UTC at commit 2ddbc40, with a clean working tree. It took 2.3 min with 2 runs at a time, one core each.

We drive the behavioural filter (model/palwell_filter.spice, three palwell_gm Verilog-A transconductors on c1 and c2) through the 10 kOhm source at a 0.9 V common mode, and take THD at OUTF from harmonics 2 to 9. The model parameters of each corner come from its model bench run at code 16.

Each transient runs at a fixed step of 1/1000 of a period. The first 5 periods are left to settle and the next 10 are measured with measure.thd_dbc, so the record length follows the tone, not a fixed time.

The transistor filter is run at every corner, code 16, by the thd_point bench of benches/model_records.toml (palwell_gm extracted, the other blocks schematic). It covers both ends of the amplitude sweep (0.1, 0.3, 0.6, 0.9, 1.2, 1.5 Vpp at 1000 Hz) and the frequency sweep from 1000 Hz to its top (1000, 2000, 3000, 4000, 5000 Hz at 300 mVpp). Its THD is taken at OUTF, as the model's, over the last 2 ms of a 5 ms transient at a 1 us step. The frequencies below 1000 Hz are not run on transistors, since two whole periods there are longer than that window, so their model figures stay unchecked.

## Runs

| bench | run folder | source |
|---|---|---|
| model at typical | `/tmp/runs/records/model/typical/spec/model/typical` | run for this record, 2026-12-24 16:16 UTC |
| model at slow_cold | `/tmp/runs/records/model/slow_cold/spec/model/slow_cold` | run for this record, 2026-12-24 16:18 UTC |
| model at fast_hot | `/tmp/runs/records/model/fast_hot/spec/model/fast_hot` | reused, made 2026-12-24 15:40 UTC |
| thd_point at typical, 100 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/typical/100mvpp_1000hz/spec/thd_point/typical_ftone_1000.0_vpp_0.1` | reused, made 2026-12-24 15:41 UTC |
| thd_point at typical, 300 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/typical/300mvpp_1000hz/spec/thd_point/typical_ftone_1000.0_vpp_0.3` | reused, made 2026-12-24 15:43 UTC |
| thd_point at typical, 600 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/typical/600mvpp_1000hz/spec/thd_point/typical_ftone_1000.0_vpp_0.6` | reused, made 2026-12-24 15:43 UTC |
| thd_point at typical, 900 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/typical/900mvpp_1000hz/spec/thd_point/typical_ftone_1000.0_vpp_0.9` | reused, made 2026-12-24 15:44 UTC |
| thd_point at typical, 1200 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/typical/1200mvpp_1000hz/spec/thd_point/typical_ftone_1000.0_vpp_1.2` | reused, made 2026-12-24 15:44 UTC |
| thd_point at typical, 1500 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/typical/1500mvpp_1000hz/spec/thd_point/typical_ftone_1000.0_vpp_1.5` | reused, made 2026-12-24 15:45 UTC |
| thd_point at typical, 300 mVpp, 2000 Hz | `/tmp/runs/records/model/thd_point/typical/300mvpp_2000hz/spec/thd_point/typical_ftone_2000.0_vpp_0.3` | reused, made 2026-12-24 15:45 UTC |
| thd_point at typical, 300 mVpp, 3000 Hz | `/tmp/runs/records/model/thd_point/typical/300mvpp_3000hz/spec/thd_point/typical_ftone_3000.0_vpp_0.3` | reused, made 2026-12-24 15:47 UTC |
| thd_point at typical, 300 mVpp, 4000 Hz | `/tmp/runs/records/model/thd_point/typical/300mvpp_4000hz/spec/thd_point/typical_ftone_4000.0_vpp_0.3` | reused, made 2026-12-24 15:47 UTC |
| thd_point at typical, 300 mVpp, 5000 Hz | `/tmp/runs/records/model/thd_point/typical/300mvpp_5000hz/spec/thd_point/typical_ftone_5000.0_vpp_0.3` | reused, made 2026-12-24 15:48 UTC |
| thd_point at slow_cold, 100 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/slow_cold/100mvpp_1000hz/spec/thd_point/slow_cold_ftone_1000.0_vpp_0.1` | reused, made 2026-12-24 15:51 UTC |
| thd_point at slow_cold, 300 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/slow_cold/300mvpp_1000hz/spec/thd_point/slow_cold_ftone_1000.0_vpp_0.3` | reused, made 2026-12-24 15:52 UTC |
| thd_point at slow_cold, 600 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/slow_cold/600mvpp_1000hz/spec/thd_point/slow_cold_ftone_1000.0_vpp_0.6` | reused, made 2026-12-24 15:56 UTC |
| thd_point at slow_cold, 900 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/slow_cold/900mvpp_1000hz/spec/thd_point/slow_cold_ftone_1000.0_vpp_0.9` | reused, made 2026-12-24 15:57 UTC |
| thd_point at slow_cold, 1200 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/slow_cold/1200mvpp_1000hz/spec/thd_point/slow_cold_ftone_1000.0_vpp_1.2` | reused, made 2026-12-24 16:00 UTC |
| thd_point at slow_cold, 1500 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/slow_cold/1500mvpp_1000hz/spec/thd_point/slow_cold_ftone_1000.0_vpp_1.5` | reused, made 2026-12-24 16:01 UTC |
| thd_point at slow_cold, 300 mVpp, 2000 Hz | `/tmp/runs/records/model/thd_point/slow_cold/300mvpp_2000hz/spec/thd_point/slow_cold_ftone_2000.0_vpp_0.3` | reused, made 2026-12-24 16:04 UTC |
| thd_point at slow_cold, 300 mVpp, 3000 Hz | `/tmp/runs/records/model/thd_point/slow_cold/300mvpp_3000hz/spec/thd_point/slow_cold_ftone_3000.0_vpp_0.3` | reused, made 2026-12-24 16:05 UTC |
| thd_point at slow_cold, 300 mVpp, 4000 Hz | `/tmp/runs/records/model/thd_point/slow_cold/300mvpp_4000hz/spec/thd_point/slow_cold_ftone_4000.0_vpp_0.3` | reused, made 2026-12-24 16:09 UTC |
| thd_point at slow_cold, 300 mVpp, 5000 Hz | `/tmp/runs/records/model/thd_point/slow_cold/300mvpp_5000hz/spec/thd_point/slow_cold_ftone_5000.0_vpp_0.3` | reused, made 2026-12-24 16:10 UTC |
| thd_point at fast_hot, 100 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/fast_hot/100mvpp_1000hz/spec/thd_point/fast_hot_ftone_1000.0_vpp_0.1` | reused, made 2026-12-24 16:09 UTC |
| thd_point at fast_hot, 300 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/fast_hot/300mvpp_1000hz/spec/thd_point/fast_hot_ftone_1000.0_vpp_0.3` | reused, made 2026-12-24 16:09 UTC |
| thd_point at fast_hot, 600 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/fast_hot/600mvpp_1000hz/spec/thd_point/fast_hot_ftone_1000.0_vpp_0.6` | reused, made 2026-12-24 16:10 UTC |
| thd_point at fast_hot, 900 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/fast_hot/900mvpp_1000hz/spec/thd_point/fast_hot_ftone_1000.0_vpp_0.9` | reused, made 2026-12-24 16:10 UTC |
| thd_point at fast_hot, 1200 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/fast_hot/1200mvpp_1000hz/spec/thd_point/fast_hot_ftone_1000.0_vpp_1.2` | reused, made 2026-12-24 16:10 UTC |
| thd_point at fast_hot, 1500 mVpp, 1000 Hz | `/tmp/runs/records/model/thd_point/fast_hot/1500mvpp_1000hz/spec/thd_point/fast_hot_ftone_1000.0_vpp_1.5` | reused, made 2026-12-24 16:10 UTC |
| thd_point at fast_hot, 300 mVpp, 2000 Hz | `/tmp/runs/records/model/thd_point/fast_hot/300mvpp_2000hz/spec/thd_point/fast_hot_ftone_2000.0_vpp_0.3` | reused, made 2026-12-24 16:11 UTC |
| thd_point at fast_hot, 300 mVpp, 3000 Hz | `/tmp/runs/records/model/thd_point/fast_hot/300mvpp_3000hz/spec/thd_point/fast_hot_ftone_3000.0_vpp_0.3` | reused, made 2026-12-24 16:11 UTC |
| thd_point at fast_hot, 300 mVpp, 4000 Hz | `/tmp/runs/records/model/thd_point/fast_hot/300mvpp_4000hz/spec/thd_point/fast_hot_ftone_4000.0_vpp_0.3` | reused, made 2026-12-24 16:11 UTC |
| thd_point at fast_hot, 300 mVpp, 5000 Hz | `/tmp/runs/records/model/thd_point/fast_hot/300mvpp_5000hz/spec/thd_point/fast_hot_ftone_5000.0_vpp_0.3` | reused, made 2026-12-24 16:11 UTC |

Model transients are in `/tmp/runs/records/model_thd`.

## THD against amplitude

The tone is at 1000 Hz. A model figure marked *agrees* lies at a transistor point within 3 dB, and one marked *differs* at a transistor point further off. Both carry the model's difference from the transistors, model minus transistors. A figure without a mark lies between two neighbouring transistor points that both agree. One marked *unchecked* has no such pair about it: it lies beyond the last transistor point, or between a point that agrees and one that differs, so it must not be quoted without the transistors.

| amplitude (Vpp) | typical (dBc) | slow_cold (dBc) | fast_hot (dBc) |
|---|---|---|---|
| 0.1 | -77.4 (differs, -4.6 dB) | -74.0 (agrees, -2.4 dB) | -83.1 (differs, -8.4 dB) |
| 0.2 | -69.4 (unchecked) | -65.6 | -75.6 (unchecked) |
| 0.3 | -64.4 (agrees, -1.5 dB) | -60.8 (agrees, +0.8 dB) | -70.6 (differs, -5.7 dB) |
| 0.4 | -61.1 | -57.8 | -66.8 (unchecked) |
| 0.5 | -58.6 | -55.7 | -63.7 (unchecked) |
| 0.6 | -56.6 (agrees, -0.1 dB) | -54.0 (agrees, +1.3 dB) | -61.1 (agrees, -2.6 dB) |
| 0.7 | -54.9 | -52.6 (unchecked) | -58.9 |
| 0.8 | -53.6 | -51.7 (unchecked) | -57.0 |
| 0.9 | -52.6 (agrees, +0.5 dB) | -51.0 (differs, -5.3 dB) | -55.4 (agrees, -0.7 dB) |
| 1.0 | -51.8 | -50.2 (unchecked) | -54.2 |
| 1.1 | -51.2 | -49.1 (unchecked) | -53.3 |
| 1.2 | -50.6 (agrees, -0.7 dB) | -48.1 (differs, -14.4 dB) | -52.6 (agrees, -2.2 dB) |
| 1.3 | -49.8 (unchecked) | -47.0 (unchecked) | -52.0 (unchecked) |
| 1.4 | -48.9 (unchecked) | -45.8 (unchecked) | -51.5 (unchecked) |
| 1.5 | -48.1 (differs, -9.7 dB) | -44.0 (differs, -16.4 dB) | -51.0 (differs, -15.5 dB) |

## THD against frequency

The tone is 300 mVpp.

| frequency (Hz) | typical (dBc) | slow_cold (dBc) | fast_hot (dBc) |
|---|---|---|---|
| 100 | -109.3 (unchecked) | -106.5 (unchecked) | -114.4 (unchecked) |
| 200 | -97.1 (unchecked) | -94.0 (unchecked) | -102.3 (unchecked) |
| 500 | -79.5 (unchecked) | -75.8 (unchecked) | -85.5 (unchecked) |
| 1000 | -64.4 (agrees, -1.5 dB) | -60.8 (agrees, +0.8 dB) | -70.6 (differs, -5.7 dB) |
| 2000 | -51.5 (agrees, +1.4 dB) | -49.4 (differs, +3.6 dB) | -55.3 (agrees, -0.9 dB) |
| 3000 | -46.8 (differs, +3.9 dB) | -46.2 (differs, +7.5 dB) | -48.4 (agrees, +2.2 dB) |
| 4000 | -45.8 (differs, +6.5 dB) | -45.6 (differs, +13.7 dB) | -46.2 (differs, +4.1 dB) |
| 5000 | -45.8 (differs, +9.4 dB) | -46.0 (differs, +11.0 dB) | -45.9 (differs, +5.4 dB) |

## Worst points of the model

| corner | sweep | Vpp | Hz | THD (dBc) |
|---|---|---|---|---|
| typical | amplitude | 1.5 | 1000 | -48.1 (differs, -9.7 dB) |
| typical | frequency | 0.3 | 4000 | -45.8 (differs, +6.5 dB) |
| slow_cold | amplitude | 1.5 | 1000 | -44.0 (differs, -16.4 dB) |
| slow_cold | frequency | 0.3 | 4000 | -45.6 (differs, +13.7 dB) |
| fast_hot | amplitude | 1.5 | 1000 | -51.0 (differs, -15.5 dB) |
| fast_hot | frequency | 0.3 | 5000 | -45.9 (differs, +5.4 dB) |

## Model against transistors

The transistor THD is given at OUTF, the node that the model's figure is taken at, and at VOUT, after the output follower. The well margin is the least reverse bias of any pair source against its well over the measured window.

| point | corner | model (dBc) | transistors at OUTF (dBc) | transistors at VOUT (dBc) | model - transistors (dB) | mark | well margin (mV) |
|---|---|---|---|---|---|---|---|
| 100 mVpp, 1000 Hz | typical | -77.4 | -72.8 | -72.8 | -4.6 | differs | 286 |
| 100 mVpp, 1000 Hz | slow_cold | -74.0 | -71.6 | -71.5 | -2.4 | agrees | 246 |
| 100 mVpp, 1000 Hz | fast_hot | -83.1 | -74.7 | -74.6 | -8.4 | differs | 349 |
| 300 mVpp, 1000 Hz | typical | -64.4 | -62.9 | -62.9 | -1.5 | agrees | 273 |
| 300 mVpp, 1000 Hz | slow_cold | -60.8 | -61.5 | -61.5 | 0.8 | agrees | 230 |
| 300 mVpp, 1000 Hz | fast_hot | -70.6 | -64.9 | -64.8 | -5.7 | differs | 338 |
| 600 mVpp, 1000 Hz | typical | -56.6 | -56.5 | -56.5 | -0.1 | agrees | 253 |
| 600 mVpp, 1000 Hz | slow_cold | -54.0 | -55.3 | -55.2 | 1.3 | agrees | 208 |
| 600 mVpp, 1000 Hz | fast_hot | -61.1 | -58.5 | -58.4 | -2.6 | agrees | 320 |
| 900 mVpp, 1000 Hz | typical | -52.6 | -53.1 | -53.0 | 0.5 | agrees | 234 |
| 900 mVpp, 1000 Hz | slow_cold | -51.0 | -45.7 | -45.7 | -5.3 | differs | 188 |
| 900 mVpp, 1000 Hz | fast_hot | -55.4 | -54.8 | -54.6 | -0.7 | agrees | 304 |
| 1200 mVpp, 1000 Hz | typical | -50.6 | -49.9 | -49.8 | -0.7 | agrees | 217 |
| 1200 mVpp, 1000 Hz | slow_cold | -48.1 | -33.6 | -33.7 | -14.4 | differs | 171 |
| 1200 mVpp, 1000 Hz | fast_hot | -52.6 | -50.3 | -50.3 | -2.2 | agrees | 287 |
| 1500 mVpp, 1000 Hz | typical | -48.1 | -38.3 | -38.3 | -9.7 | differs | 203 |
| 1500 mVpp, 1000 Hz | slow_cold | -44.0 | -27.6 | -27.6 | -16.4 | differs | 144 |
| 1500 mVpp, 1000 Hz | fast_hot | -51.0 | -35.4 | -35.4 | -15.5 | differs | 187 |
| 300 mVpp, 2000 Hz | typical | -51.5 | -52.8 | -52.8 | 1.4 | agrees | 249 |
| 300 mVpp, 2000 Hz | slow_cold | -49.4 | -53.0 | -53.0 | 3.6 | differs | 204 |
| 300 mVpp, 2000 Hz | fast_hot | -55.3 | -54.5 | -54.4 | -0.9 | agrees | 318 |
| 300 mVpp, 3000 Hz | typical | -46.8 | -50.7 | -50.6 | 3.9 | differs | 224 |
| 300 mVpp, 3000 Hz | slow_cold | -46.2 | -53.7 | -53.7 | 7.5 | differs | 177 |
| 300 mVpp, 3000 Hz | fast_hot | -48.4 | -50.6 | -50.6 | 2.2 | agrees | 295 |
| 300 mVpp, 4000 Hz | typical | -45.8 | -52.3 | -52.3 | 6.5 | differs | 203 |
| 300 mVpp, 4000 Hz | slow_cold | -45.6 | -59.4 | -59.4 | 13.7 | differs | 158 |
| 300 mVpp, 4000 Hz | fast_hot | -46.2 | -50.3 | -50.3 | 4.1 | differs | 274 |
| 300 mVpp, 5000 Hz | typical | -45.8 | -55.2 | -55.2 | 9.4 | differs | 189 |
| 300 mVpp, 5000 Hz | slow_cold | -46.0 | -57.0 | -57.0 | 11.0 | differs | 148 |
| 300 mVpp, 5000 Hz | fast_hot | -45.9 | -51.3 | -51.2 | 5.4 | differs | 257 |

## Worst corner at each transistor point

| point | worst on transistors | worst on the model |
|---|---|---|
| 100 mVpp, 1000 Hz | slow_cold, -71.6 dBc | slow_cold, -74.0 dBc |
| 300 mVpp, 1000 Hz | slow_cold, -61.5 dBc | slow_cold, -60.8 dBc |
| 600 mVpp, 1000 Hz | slow_cold, -55.3 dBc | slow_cold, -54.0 dBc |
| 900 mVpp, 1000 Hz | slow_cold, -45.7 dBc | slow_cold, -51.0 dBc |
| 1200 mVpp, 1000 Hz | slow_cold, -33.6 dBc | slow_cold, -48.1 dBc |
| 1500 mVpp, 1000 Hz | slow_cold, -27.6 dBc | slow_cold, -44.0 dBc |
| 300 mVpp, 2000 Hz | typical, -52.8 dBc | slow_cold, -49.4 dBc |
| 300 mVpp, 3000 Hz | fast_hot, -50.6 dBc | slow_cold, -46.2 dBc |
| 300 mVpp, 4000 Hz | fast_hot, -50.3 dBc | slow_cold, -45.6 dBc |
| 300 mVpp, 5000 Hz | fast_hot, -51.3 dBc | typical, -45.8 dBc |

## Regions

Along each sweep the model stands within 3 dB of the transistors only where it agrees or is bracketed.

| corner | sweep | agrees or bracketed | differs | unchecked |
|---|---|---|---|---|
| typical | amplitude | 0.3 to 1.2 Vpp | 0.1, 1.5 Vpp | 0.2, 1.3 to 1.4 Vpp |
| typical | frequency | 1000 to 2000 Hz | 3000 to 5000 Hz | 100 to 500 Hz |
| slow_cold | amplitude | 0.1 to 0.6 Vpp | 0.9, 1.2, 1.5 Vpp | 0.7 to 0.8, 1.0 to 1.1, 1.3 to 1.4 Vpp |
| slow_cold | frequency | 1000 Hz | 2000 to 5000 Hz | 100 to 500 Hz |
| fast_hot | amplitude | 0.6 to 1.2 Vpp | 0.1, 0.3, 1.5 Vpp | 0.2, 0.4 to 0.5, 1.3 to 1.4 Vpp |
| fast_hot | frequency | 2000 to 3000 Hz | 1000, 4000 to 5000 Hz | 100 to 500 Hz |

## Failures

Every run and measurement gave a figure.
