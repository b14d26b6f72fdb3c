# Trim table of the behavioural model

Written by `python3 benches/model_records.py trim --reuse` on 2026-12-24 06:13 UTC at commit a3d269a-dirty.

We take the -3 dB corner of the behavioural filter (gain from VIN to OUTF, AC from 100 Hz to 50 kHz at 100 points a decade) at every trim code and corner. The model was fitted at code 16, so for each other code its cards are scaled as follows:

- i1 to i5 and fmirror of palwell_gm_t are multiplied by the VBT tail current at that code over the one at code 16, from the dac bench at the same corner.
- i1 to i5 and fmirror of palwell_gm_q are multiplied by the VBQ tail ratio in the same way.
- The width w, the offsets, go, every capacitance and c1 and c2 are held at their code 16 values.

These are assumptions of this record, not of the model bench. The transistor points below test them.

## Runs

| bench | run folder | source |
|---|---|---|
| model at typical | `build/records/model/typical/spec/model/typical` | reused, made 2026-12-24 06:03 UTC |
| model at slow_cold | `build/records/model/slow_cold/spec/model/slow_cold` | reused, made 2026-12-24 06:05 UTC |
| model at fast_hot | `build/records/model/fast_hot/spec/model/fast_hot` | reused, made 2026-12-24 06:03 UTC |
| dac at typical | `build/records/model/dac/typical/spec/dac/typical` | reused, made 2026-12-24 06:07 UTC |
| dac at slow_cold | `build/records/model/dac/slow_cold/spec/dac/slow_cold` | reused, made 2026-12-24 06:11 UTC |
| dac at fast_hot | `build/records/model/dac/fast_hot/spec/dac/fast_hot` | reused, made 2026-12-24 06:06 UTC |

Model decks are in `build/records/model_trim`.

## Corner frequency against code

| code | typical (Hz) | slow_cold (Hz) | fast_hot (Hz) |
|---|---|---|---|
| 0 | 3620 | 3242 | 4079 |
| 1 | 3697 | 3312 | 4166 |
| 2 | 3775 | 3382 | 4254 |
| 3 | 3854 | 3452 | 4342 |
| 4 | 3931 | 3522 | 4430 |
| 5 | 4009 | 3592 | 4517 |
| 6 | 4087 | 3661 | 4605 |
| 7 | 4165 | 3731 | 4692 |
| 8 | 4243 | 3801 | 4780 |
| 9 | 4321 | 3871 | 4867 |
| 10 | 4398 | 3941 | 4955 |
| 11 | 4476 | 4010 | 5042 |
| 12 | 4554 | 4080 | 5130 |
| 13 | 4632 | 4150 | 5218 |
| 14 | 4710 | 4220 | 5305 |
| 15 | 4787 | 4289 | 5392 |
| 16 | 4865 | 4359 | 5480 |
| 17 | 4943 | 4429 | 5568 |
| 18 | 5021 | 4498 | 5655 |
| 19 | 5099 | 4568 | 5742 |
| 20 | 5177 | 4638 | 5830 |
| 21 | 5254 | 4708 | 5917 |
| 22 | 5332 | 4777 | 6005 |
| 23 | 5410 | 4848 | 6093 |
| 24 | 5488 | 4917 | 6180 |
| 25 | 5566 | 4987 | 6268 |
| 26 | 5643 | 5057 | 6355 |
| 27 | 5721 | 5126 | 6442 |
| 28 | 5799 | 5197 | 6530 |
| 29 | 5877 | 5266 | 6617 |
| 30 | 5955 | 5336 | 6706 |
| 31 | 6032 | 5405 | 6792 |

## Code nearest 5 kHz

| corner | code | corner (Hz) | range over codes (Hz) |
|---|---|---|---|
| typical | 18 | 5021 | 3620 to 6032 |
| slow_cold | 25 | 4987 | 3242 to 5405 |
| fast_hot | 11 | 5042 | 4079 to 6792 |

## Model against transistors

The transistor corners are the gain from VIN to VOUT, after the output follower, through benches/host.sp with the header and cells of the typical model run. The model's gain is taken to OUTF. At code 16 the transistor figure is the one printed by the model bench, and at the other codes it comes from trim.simulate. The model's corner at code 16 is recomputed here and can be checked against the model bench's own figure (4865.1 Hz at typical, 4358.6 Hz at slow_cold, 5479.8 Hz at fast_hot).

| corner | code | model (Hz) | transistors (Hz) | model error (%) | transistor run |
|---|---|---|---|---|---|
| typical | 16 | 4865 | 4835 | 0.63 | `build/records/model/typical/spec/model/typical` |
| slow_cold | 16 | 4359 | 4335 | 0.55 | `build/records/model/slow_cold/spec/model/slow_cold` |
| fast_hot | 16 | 5480 | 5444 | 0.67 | `build/records/model/fast_hot/spec/model/fast_hot` |
| typical | 0 | 3620 | 3649 | -0.81 | `build/records/model_trim/transistors` |
| typical | 31 | 6032 | 5924 | 1.84 | `build/records/model_trim/transistors` |

## Failures

Every run and measurement gave a figure.
