# Output spectrum of the behavioural model

Written by `python3 benches/model_records.py spectrum --reuse` on 2026-12-24 06:12 UTC at commit a3d269a-dirty.

We drive the behavioural filter at the typical corner with 300 mVpp at 1000 Hz through the 10 kOhm source, at a 0.9 V common mode, and take the spectrum of OUTF. The transient runs at a fixed step of 1/1000 of a period. It settles for 5 periods, and the next 200 are resampled on an even grid and transformed without a window, so each harmonic lies in a single bin.

The floor is the median level of the bins that hold no harmonic, from the first bin up to harmonic 10, and the spur is the largest of them. Both are levels of one bin of 5 Hz, so they fall with a longer record. They show the numerical floor of the model deck, not circuit noise, which the model does not hold.

## Runs

| bench | run folder | source |
|---|---|---|
| model at typical | `build/records/model/typical/spec/model/typical` | reused, made 2026-12-24 06:03 UTC |
| thd at typical | `build/records/model/thd/typical/spec/thd/typical` | reused, made 2026-12-24 06:04 UTC |

The model transient is in `build/records/model_spectrum`.

## Spectrum

| harmonic | frequency (Hz) | level (dBc) |
|---|---|---|
| 2 | 2000 | -76.0 |
| 3 | 3000 | -63.4 |
| 4 | 4000 | -83.3 |
| 5 | 5000 | -88.0 |
| 6 | 6000 | -114.0 |
| 7 | 7000 | -121.6 |
| 8 | 8000 | -143.6 |
| 9 | 9000 | -153.1 |
| 10 | 10000 | -171.0 |
| floor |  | -247.4 |
| spur | 1005 | -194.0 |

## Model against transistors

The transistor levels come from thd.dat of the thd bench at the typical corner, over its last 2 periods, the window of the bench's own THD. They are taken at VOUT, after the output follower, while the model's output is OUTF.

| harmonic | model at OUTF (dBc) | transistors at VOUT (dBc) | model - transistors (dB) |
|---|---|---|---|
| 2 | -76.0 | -63.0 | -13.0 |
| 3 | -63.4 | -74.9 | 11.5 |

Transistor run: `build/records/model/thd/typical/spec/thd/typical` (bench THD -62.72 dBc).

## Failures

Every run and measurement gave a figure.
