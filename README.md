# Palwell

Palwell is an analog IP block for IHP SG13G2: a trimmed second-order Butterworth gm-C low-pass filter with a
5 kHz corner, which sits ahead of the ADC in the vibration channel of a MEMS sensor chip. It runs from 3.0 to
3.6 V over 0 to 70 C. Its main figure is linearity at large input, so each transconductor
sums five sg13_hv_pmos differential pairs whose input offsets come from their own wells (back-gate
linearization). Each device sits in its own NWell, and a servoed rhigh ladder that follows the mean of the two
integrator nodes sets the wells. A 5-bit code on pins trims the corner for each process corner. A PD pin
powers the filter down, a detector holds the wells at VDD until IBIAS flows, for a supply ramp of 20 us or
slower, and a clamp from the ladder top keeps an input held at a rail from winding up the well bias.

Every leaf of the filter (the transconductor core `palwell_gm`, the ladder, servo, bias, trim, output
follower and the 5 pF capacitor) is drawn by a short gdstk script, signed off alone by a configuration of its
own, and simulated from its extraction by every bench of the filter. The datasheet, `doc/datasheet.md`,
gives the pins, the subcircuit to instantiate, every row of the specification over the corners, the figures
a user looks for beyond the rows, the behavioural model, the modes (power-down, wake-up, power-up and overload) and layout,
with the area of every leaf and of the whole IP as their sum.

## Block diagram

```
                 +--------+  V1   +--------+ OUTF  +----------+
  VIN ---------->| gm1  + |---+-->| gm2  + |--+--->| follower |---> VOUT
          +----->|      - |   |+->|      - |  |    +----------+
          |      +--------+   ||  +--------+  |
          |                  C1|             C2         C1 = C2 = 5 pF cap_cmim
          |      +--------+   ||              |
          |      | gm3  - |<--+|              |         gm3: output on its - input,
          |      |      + |<---+--------------+              tail on VBQ (5/12)
          |      +--------+                   |
          +-----------------------------------+

  IBIAS --> bias (VBN, VBF) --> trim DAC, TRIM4..0 --> VBT (gm1, gm2, servo), VBQ (gm3)
  V1, OUTF --> two foot followers, joined at W2N --> rhigh taps W2P W1P W0 W1N W2N --> wells of all pairs
               servo replica (24:1, wells W1P/W1N, gates on OUTF) --> VLG --> ladder current
  PD, IBIAS --> bias (PDB, release detector EN) --> tails, wells, ladder feet and VOUT held in power-down
```

## Results

<!-- results: begin -->
Written by `python3 doc/rows.py` from the clean-clone run of .ci/run on commit 3f155f2 on 2026-12-25.

| Figure | Row | Limit | Least | Typical | Greatest | Unit | Status |
|---|---|---|---|---|---|---|---|
| linear range of one transconductor, gm within 10 % of its peak | linear_range | at least 150 | 193.3 | 206.8 | 228.6 | mV | pass |
| THD at 300 mVpp and 1 kHz | thd | at most -35 | -65.54 | -62.96 | -61.5 | dBc | pass |
| -3 dB corner error from 5 kHz after trim, 3.0 to 3.6 V | corner_supply | at most 3 | 0.253 | 0.498 | 0.498 | % | pass |
| -3 dB corner error after trim, 0 and 70 C | corner_temperature | at most 10 | 0.69 | 1.026 | 1.026 | % | pass |
| 20 kHz tone rejected against 1 kHz, mid code | function_typical | 22 to 26 | 25.35 | 25.43 | 25.43 | dB | pass |
| input-referred noise, 10 Hz to 5 kHz | noise | at most 200 | 87.14 | 87.74 | 90.14 | uV | pass |
| input offset sigma, 30 samples | offset | at most 10 | 5.174 | 5.174 | 5.174 | mV | pass |
| power at mid code | power | at most 10 | 4.763 | 4.763 | 4.763 | uW | pass |
| overshoot of a 20 mV step | stability | at most 10 | 4.32 | 4.32 | 4.37 | % | pass |
| behavioural model against the transistors, -3 dB corner | model_corner | at most 3 | 0.738 | 0.89 | 0.929 | % | pass |
| supply current with PD high | standby | at most 10 | 0.091 | 0.146 | 0.287 | nA | pass |
| wake-up from PD to a settled 1 kHz tone | wakeup_time | at most 1000 | 217.5 | 308.3 | 308.3 | us | pass |
| recovery from VIN held at either rail for 1 ms | overload_recovery | at most 500 | 247.9 | 405.1 | 450.7 | us | pass |

Least and greatest are taken over the corners that a row runs at, its own settings and its mismatch samples, and typical is the typical corner. Every figure is simulated on transistors with every leaf extracted, except the model row. The datasheet gives every row.
<!-- results: end -->

The wake-up and overload figures are for one phase of the tone at release.

## Use

```
make filter    # the whole filter at the typical corner: 1 kHz and 20 kHz response, trim code and corner
make test      # unit tests, then signoff run on every configuration in signoff/, then the pending list
```

Both set up their own Python environment in `build/` and build the GDS. `make gds` writes
`build/gds/NAME.gds` for every leaf, `make extracted` the reduced extractions in `build/reduced/`, the record targets below write `doc/records/`, `make sizing` remakes the gm/ID
tables in `sizing/tables/`, and `make plots` remakes the plots in `doc/`. `python3 doc/rows.py RUN` rewrites
the datasheet's row table and the README's results from the reports that `make test` leaves in
`build/signoff/`.

## Status

The last full check is one run of `.ci/run` with an empty HOME on a clean clone of commit 3f155f2 on
2026-12-25, which took 32.1 min on 8 cores. `signoff run` ended in SIGNOFF PASS on all eight
configurations. `signoff/palwell.toml` met all 37 rows at their corners with every leaf simulated from its
extraction and caught all three planted circuit faults, and each of the seven leaf configurations passed
DRC, LVS, extraction and its own rows, with the layout faults of palwell_gm and palwell_ladder caught.
pytest passed 212 cases. The results table names that run. The run is 2.1 min over the 30 minutes aimed at:
the filter's rows took 1436 s, of which the response and wakeup benches at slow_cold ran 1070 s and 1014 s,
started 5 and 7 min in, and its faults 291 s. Their supply-ramp runs now take smaller time steps
(`doc/notes/supply-ramp-timestep.md`). The drawn leaves add up to 46276 um2, as the datasheet's Layout
section gives them.

One stretch row is missed: the linear range of ±200 mV, whose best figure is 193.3 mV at slow_cold after the
recorded attempts. It is in `signoff/pending`, with the fourth-order version palwell4, which is planned and not built. The datasheet lists what else is not met or not
run.

## Behavioural model

`model/palwell_gm.va` is Verilog-A for OpenVAF. Each of the five pairs steers its tail current I_k as
tanh((V+ - V- - d_k)/w). The far drains feed OUT directly and the near drains feed it through a first-order
mirror pole. The model adds an output conductance, each input's capacitance to ground, between the inputs and
to the wells (which follow the mean of V1 and OUTF), and the output capacitance. `model/palwell_filter.spice`
joins three of them on the two capacitors. The model has no PD pin and no power-down, release or overload
clamp, so it stands for the filter in normal operation only.

The `model` bench (`benches/model.py`) fits every parameter at each corner, in the same run, from the
extracted palwell_gm in its block host of extracted leaves: d_k, I_k and w from the gm_dc sweep on VBT and on VBQ, and the
capacitances, output conductance and mirror pole from AC runs of the same block. It then compiles the
model, runs the behavioural and the transistor filter at code 16, and prints `corner_error_pct`, the
spacing of the fitted offsets over w, and their largest departure from even spacing.

## Records

Records too long for CI are make targets that write to `doc/records/`, failures included, each with its date,
commit and run folders:

- `make crossings` runs gm_dc, pairs, dac, servo, step, thd and well_hf once at ss 0 C 3.0 V bcs, ss 70 C
  3.0 V wcs, ff 70 C 3.0 V bcs, ff 0 C 3.6 V wcs and tt 0 C, with every leaf extracted (commit d07ec1d).
  All 35 runs gave figures, and every binding row and every row of the project holds at every crossing. The
  stretch linear range is missed at the cold ones (187.7 to 193.3 mV). THD is -58.7 dBc at ss, 70 C, 3.0 V
  and wcs, the worst crossing, against -61.4 to -64.2 dBc at the other four.
- `make trim-ends` runs gm_dc at codes 0 and 31 at the three corners (commit bd62909, palwell_gm extracted,
  the other blocks schematic). The linear range holds at both ends: 184.5 mV at code 0 and 197.0 mV at code
  31 at slow_cold, and 195.7 to 234.9 mV elsewhere.
- `make model-thd`, `make model-trim` and `make model-spectrum` run the behavioural filter with the
  parameters of a model bench run at each corner: THD against amplitude (0.1 to 1.5 Vpp) and frequency
  (100 Hz to 5 kHz), the corner at every code, and a 200-period spectrum of a 300 mVpp, 1 kHz tone. Each
  reruns the transistor filter at points along the record at every corner, and marks every model figure that
  lies more than 3 dB (3 % for a corner frequency) from the transistors or was not checked. `RECORD_RUNS`
  sets the folder of their runs, and `REUSE=--reuse` keeps the runs already there.
- `make datasheet-figures` runs the startup, swing, tones, psrr, gain, power, offset and ibias benches of
  `benches/datasheet.toml` at the three corners (commit bccd666, palwell_gm extracted, the other blocks
  schematic): the figures a user looks for beyond the rows, such as power and the follower's shift at every
  corner, the passband gain, the rejection at 20 and 100 kHz, the input range and the IBIAS pin's compliance.

The design review and its coverage are in `doc/design_review.rst`, and each design failure met so far has a
note in `doc/notes/`.

## Tools

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `PDK_ROOT`, OpenVAF for the
model, Magic, Netgen and KLayout for the drawn leaves, Python 3 with `venv` (gdstk, numpy and pytest come from
PyPI into `build/venv`, and matplotlib for `make plots`), GNU make, and `signoff`, the sign-off command
installed on the design machines. `signoff` runs every bench at every corner, checks each drawn leaf's DRC,
LVS and extraction, and holds each figure to the specification. Only a run whose last line reads SIGNOFF
PASS is signed off. A run whose failures all stand in `signoff/pending` ends in SIGNOFF OPEN.

## Layout of the repository

| Path | What it holds |
|---|---|
| `cells/` | one hand-written subcircuit a block, and the top level |
| `layout/` | one drawing script a leaf (`palwell_gm.py`, `palwell_ladder.py`, `palwell_servo.py`, `palwell_bias.py`, `palwell_trim.py`, `palwell_follower.py`, `palwell_cap.py`), `kit.py` (the layers and rules that the scripts share), `draw.py` (the drawing primitives they share), `reduce.py` (the reduced extractions that the filter's benches simulate), `rules.py` (LU.b, wide-line spacing and the extracted coupling), `nets.py` (the pairs traced through the GDS and their separations), `plot.py` |
| `model/` | `palwell_gm.va`, `palwell_filter.spice` and `fit.py` (the fits of the model bench) |
| `benches/` | ngspice decks, `host.sp` (the filter's host) and `block.sp` (one transconductor's host), `powerdown.sp`, `wakeup.sp` and `overload.sp` (the modes), `trim.py` (code search), `model.py` (model bench), `measure.py` and `datasheet.py` (figures from the decks' tables), `records.py`, `model_records.py`, `crossings.toml` and `datasheet.toml` (records outside CI) |
| `signoff/` | `palwell.toml` (the filter), one configuration a drawn leaf, the locked limits they include, and `pending` |
| `sizing/` | `gmid.py` and the tables it generated |
| `tests/` | unit tests of the measurements, fits and scripts, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet and its row script `rows.py`, design review, notes on design failures, records, plots and `plots.py` |
