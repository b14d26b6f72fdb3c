# Trim table of the behavioural model

Written by `python3 benches/model_records.py trim --reuse --out /tmp/runs/records` (`make model-trim`) on 2026-12-24 16:26 UTC at commit 2ddbc40, with a clean working tree. It took 4.9 min with 2 runs at a time, one core each.

We take the -3 dB corner of the behavioural filter (gain from VIN to OUTF, AC from 100 Hz to 50 kHz at 100 points a decade) at every trim code and corner. The model was fitted at code 16, so for each other code its cards are scaled as follows:

- i1 to i5 and fmirror of palwell_gm_t are multiplied by the VBT tail current at that code over the one at code 16, from the dac bench at the same corner.
- i1 to i5 and fmirror of palwell_gm_q are multiplied by the VBQ tail ratio in the same way.
- The width w, the offsets, go, every capacitance and c1 and c2 are held at their code 16 values.

These are assumptions of this record, not of the model bench. The transistor points below test them at codes 0, 8, 16, 24, 31 at every corner.

## Runs

| bench | run folder | source |
|---|---|---|
| model at typical | `/tmp/runs/records/model/typical/spec/model/typical` | reused, made 2026-12-24 16:16 UTC |
| model at slow_cold | `/tmp/runs/records/model/slow_cold/spec/model/slow_cold` | reused, made 2026-12-24 16:18 UTC |
| model at fast_hot | `/tmp/runs/records/model/fast_hot/spec/model/fast_hot` | reused, made 2026-12-24 15:40 UTC |
| dac at typical | `/tmp/runs/records/model/dac/typical/spec/dac/typical` | run for this record, 2026-12-24 16:23 UTC |
| dac at slow_cold | `/tmp/runs/records/model/dac/slow_cold/spec/dac/slow_cold` | run for this record, 2026-12-24 16:26 UTC |
| dac at fast_hot | `/tmp/runs/records/model/dac/fast_hot/spec/dac/fast_hot` | run for this record, 2026-12-24 16:23 UTC |
| trim_codes at typical | `/tmp/runs/records/model/trim_codes/typical/spec/trim_codes/typical` | run for this record, 2026-12-24 16:24 UTC |
| trim_codes at slow_cold | `/tmp/runs/records/model/trim_codes/slow_cold/spec/trim_codes/slow_cold` | run for this record, 2026-12-24 16:26 UTC |
| trim_codes at fast_hot | `/tmp/runs/records/model/trim_codes/fast_hot/spec/trim_codes/fast_hot` | run for this record, 2026-12-24 16:26 UTC |

Model decks are in `/tmp/runs/records/model_trim`.

## Corner frequency against code

A model figure marked *agrees* lies at a transistor point within 3 %, and one marked *differs* at a transistor point further off. Both carry the model's difference from the transistors, model minus transistors. A figure without a mark lies between two neighbouring transistor points that both agree. One marked *unchecked* has no such pair about it: it lies beyond the last transistor point, or between a point that agrees and one that differs, so it must not be quoted without the transistors. The limit is the specification's agreement of the model's -3 dB corner. A corner 3 % off moves the gain by 0.5 dB at most (40 dB a decade above the corner), well inside the 3 dB that the THD and spectrum records allow.

| code | typical (Hz) | slow_cold (Hz) | fast_hot (Hz) |
|---|---|---|---|
| 0 | 3646 (agrees, -1.05 %) | 3254 (agrees, -1.16 %) | 4125 (agrees, -1.09 %) |
| 1 | 3724 | 3325 | 4214 |
| 2 | 3803 | 3395 | 4302 |
| 3 | 3882 | 3466 | 4391 |
| 4 | 3961 | 3536 | 4480 |
| 5 | 4040 | 3607 | 4569 |
| 6 | 4119 | 3678 | 4658 |
| 7 | 4198 | 3748 | 4747 |
| 8 | 4277 (agrees, -0.10 %) | 3818 (agrees, -0.21 %) | 4836 (agrees, -0.14 %) |
| 9 | 4355 | 3889 | 4924 |
| 10 | 4435 | 3960 | 5013 |
| 11 | 4514 | 4031 | 5102 |
| 12 | 4592 | 4101 | 5192 |
| 13 | 4671 | 4171 | 5280 |
| 14 | 4750 | 4242 | 5369 |
| 15 | 4829 | 4313 | 5458 |
| 16 | 4907 (agrees, +0.78 %) | 4383 (agrees, +0.68 %) | 5547 (agrees, +0.76 %) |
| 17 | 4986 | 4453 | 5635 |
| 18 | 5066 | 4524 | 5724 |
| 19 | 5144 | 4594 | 5813 |
| 20 | 5223 | 4665 | 5902 |
| 21 | 5302 | 4736 | 5991 |
| 22 | 5381 | 4806 | 6080 |
| 23 | 5460 | 4877 | 6168 |
| 24 | 5539 (agrees, +1.60 %) | 4948 (agrees, +1.52 %) | 6258 (agrees, +1.60 %) |
| 25 | 5618 | 5018 | 6346 |
| 26 | 5697 | 5089 | 6435 |
| 27 | 5776 | 5159 | 6524 |
| 28 | 5855 | 5230 | 6613 |
| 29 | 5934 | 5301 | 6702 |
| 30 | 6012 | 5371 | 6790 |
| 31 | 6092 (agrees, +2.28 %) | 5442 (agrees, +2.20 %) | 6880 (agrees, +2.27 %) |

## Code nearest 5 kHz

| corner | code | corner (Hz) | range over codes (Hz) |
|---|---|---|---|
| typical | 17 | 4986 | 3646 to 6092 |
| slow_cold | 25 | 5018 | 3254 to 5442 |
| fast_hot | 10 | 5013 | 4125 to 6880 |

## Model against transistors

The transistor corners are the gain from VIN to VOUT, after the output follower, through benches/host.sp at the corner's supply and temperature. At code 16 the transistor figure is the one printed by the model bench, and at the other codes it comes from the trim_codes bench of benches/model_records.toml. Both are palwell_gm extracted and the other blocks schematic. The model's gain is taken to OUTF. The model's corner at code 16 is recomputed here and can be checked against the model bench's own figure (4907.3 Hz at typical, 4382.6 Hz at slow_cold, 5546.5 Hz at fast_hot).

| corner | code | model (Hz) | transistors (Hz) | model error (%) | mark | transistor run |
|---|---|---|---|---|---|---|
| typical | 0 | 3646 | 3684 | -1.05 | agrees | `/tmp/runs/records/model/trim_codes/typical/spec/trim_codes/typical` |
| typical | 8 | 4277 | 4281 | -0.10 | agrees | `/tmp/runs/records/model/trim_codes/typical/spec/trim_codes/typical` |
| typical | 16 | 4907 | 4869 | 0.78 | agrees | `/tmp/runs/records/model/typical/spec/model/typical` |
| typical | 24 | 5539 | 5452 | 1.60 | agrees | `/tmp/runs/records/model/trim_codes/typical/spec/trim_codes/typical` |
| typical | 31 | 6092 | 5956 | 2.28 | agrees | `/tmp/runs/records/model/trim_codes/typical/spec/trim_codes/typical` |
| slow_cold | 0 | 3254 | 3292 | -1.16 | agrees | `/tmp/runs/records/model/trim_codes/slow_cold/spec/trim_codes/slow_cold` |
| slow_cold | 8 | 3818 | 3826 | -0.21 | agrees | `/tmp/runs/records/model/trim_codes/slow_cold/spec/trim_codes/slow_cold` |
| slow_cold | 16 | 4383 | 4353 | 0.68 | agrees | `/tmp/runs/records/model/slow_cold/spec/model/slow_cold` |
| slow_cold | 24 | 4948 | 4874 | 1.52 | agrees | `/tmp/runs/records/model/trim_codes/slow_cold/spec/trim_codes/slow_cold` |
| slow_cold | 31 | 5442 | 5325 | 2.20 | agrees | `/tmp/runs/records/model/trim_codes/slow_cold/spec/trim_codes/slow_cold` |
| fast_hot | 0 | 4125 | 4170 | -1.09 | agrees | `/tmp/runs/records/model/trim_codes/fast_hot/spec/trim_codes/fast_hot` |
| fast_hot | 8 | 4836 | 4843 | -0.14 | agrees | `/tmp/runs/records/model/trim_codes/fast_hot/spec/trim_codes/fast_hot` |
| fast_hot | 16 | 5547 | 5505 | 0.76 | agrees | `/tmp/runs/records/model/fast_hot/spec/model/fast_hot` |
| fast_hot | 24 | 6258 | 6160 | 1.60 | agrees | `/tmp/runs/records/model/trim_codes/fast_hot/spec/trim_codes/fast_hot` |
| fast_hot | 31 | 6880 | 6727 | 2.27 | agrees | `/tmp/runs/records/model/trim_codes/fast_hot/spec/trim_codes/fast_hot` |

The largest error is 2.28 % at typical, code 31.

## Regions

| corner | codes that agree or are bracketed | differ | unchecked |
|---|---|---|---|
| typical | 0 to 31  | none | none |
| slow_cold | 0 to 31  | none | none |
| fast_hot | 0 to 31  | none | none |

## Failures

Every run and measurement gave a figure.
