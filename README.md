# Palwell

Palwell is a trimmed second-order Butterworth gm-C low-pass filter with a 5 kHz corner. It sits ahead of the
ADC in the vibration channel of a MEMS sensor chip, on IHP SG13G2, and runs from 3.0 to 3.6 V over 0 to 70 C.
Its main figure is linearity at large input, so each transconductor sums five sg13_hv_pmos differential
pairs whose input offsets come from their own wells (back-gate linearization). Each device sits in its own
NWell, and a servoed rhigh ladder that follows the mean of the two integrator nodes sets the wells.

The transconductor core `palwell_gm` is drawn by a gdstk script, and every bench simulates its extraction.
The other blocks are hand-written netlists with estimated wire loads.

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
               servo replica (20:1, wells W1P/W1N, gates on OUTF) --> VLG --> ladder current
```

| Cell | Contents |
|---|---|
| `palwell_gm` | five pairs of 2/8 um devices, each in its own well, 8-segment pMOS tails on VBT, 4-segment nMOS mirror; drawn by `layout/palwell_gm.py` |
| `palwell_ladder` | two foot followers (V1 and OUTF) at IC 0.3 joined at W2N through 1400 um rhigh base segments, four 230 um segments at about 200 nA, top pMOS mirror (1:2) at IC 1 fed by half of IBIAS plus the servo's correction nMOS |
| `palwell_servo` | replica back-gate pair, its tail on VBT, nMOS mirror, 2 pF compensation on VLG |
| `palwell_bias` | IBIAS diode (VBN) and the follower bias line (VBF) |
| `palwell_trim` | tail diodes VBT and VBQ, two equal 5-bit binary DACs from VBN |
| `palwell_follower` | pMOS source follower, 500 nA, well on its source |
| `palwell` | top level in `cells/palwell.spice`, with the two capacitors and estimated wire loads |

| Pin | Direction | Level |
|---|---|---|
| VIN | input | 0.9 V common mode, up to 300 mVpp, from 10 kOhm |
| VOUT | output | VIN plus about 0.7 V, into 2 pF |
| IBIAS | input | PTAT current into the pin, 100 nA at 27 C |
| TRIM4..TRIM0 | input | static, 0 or VDD; code 16 is nominal, code 0 and 31 give 0.75 and 1.25 of the tail current |
| VDD, VSS | supply | 3.0 to 3.6 V |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 906cebf on 2026-12-24 (19 min
on 8 cores). Its `signoff run signoff/palwell.toml` covers the corners typical (tt, 3.3 V, 27 C), slow_cold
(ss, 3.0 V, 0 C, passives wcs) and fast_hot (ff, 3.6 V, 70 C, passives bcs), and ended in SIGNOFF OPEN with
only `model_corner` failing, which is on the pending list. `signoff run signoff/palwell_gm.toml` ended in
SIGNOFF PASS. In the source column, "extracted" means palwell_gm from its extracted layout with the other
blocks as schematics, which is how every bench of the filter runs. The worst corner is shown with the range
over the three.

| Row | Limit | Worst | Range | Source | Status |
|---|---|---|---|---|---|
| linear range | at least 150 mV | 175.87 mV (slow_cold) | 175.87 to 207.31 mV | extracted | met |
| linear range, stretch | at least 200 mV | 175.87 mV (slow_cold) | | extracted | missed (stretch) |
| linear range, drawn palwell_gm alone | at least 150 mV | 175.87 mV (slow_cold) | 175.87 to 207.31 mV | extracted, analog configuration | met |
| THD, 300 mVpp at 1 kHz | at most -35 dBc | -61.73 dBc (slow_cold) | -64.56 to -61.73 dBc | extracted | met |
| THD, stretch | at most -40 dBc | -61.73 dBc | | extracted | met (stretch) |
| well bias, 1 kHz | at least 0 mV | 216.8 mV (slow_cold) | 216.8 to 316.2 mV | extracted | met |
| corner over supply, trimmed | at most 3 % | 0.493 % (fast_hot) | 0.191 to 0.493 % | extracted | met |
| corner over temperature, trimmed | at most 10 % | 0.67 % (typical) | 0.258 to 0.67 % | extracted | met |
| corner before trim (code 16) | reported | 13.055 % (slow_cold) | 3.307 to 13.055 % | extracted | reported |
| input noise, 10 Hz to 5 kHz | at most 200 uV | 82.5 uV (fast_hot) | 77.8 to 82.5 uV | extracted | met |
| offset sigma, 30 samples | at most 10 mV | 4.00 mV (typical) | | extracted | met |
| power, typical, code 16 | at most 10 uW | 4.65 uW | | extracted | met |
| 20 kHz rejection, typical | 22 to 26 dB | 25.26 dB | | extracted | met |
| 20 kHz rejection, power-up | at least 18 dB | 22.97 dB (fast_hot) | 22.97 to 27.44 dB | extracted | met |
| step overshoot | at most 10 % | 4.37 % (slow_cold) | 4.34 to 4.37 % | extracted | met |
| servo ring-back, IBIAS up and down | at most 10 % | 0 % | | extracted | met |
| model corner error | at most 3 % | | | model, not built | pending |

The trim bench chose code 18 at typical, 26 at slow_cold and 11 at fast_hot. The function rows hold after
either power-up order, both of which give the same rejection.

Rows of the project in the same configurations, from the same run:

| Row | Limit | Worst | Range | Source |
|---|---|---|---|---|
| THD at 3.0 V and 70 C (and its stretch) | at most -35 dBc (-40) | -61.79 dBc (ss) | -64.61 to -61.79 dBc | extracted |
| well bias at 1 kHz, 3.0 V and 70 C | at least 0 mV | 276.2 mV (ss) | 276.2 to 316.0 mV | extracted |
| well bias at 6.4 and 20 kHz | at least 0 mV | 133.7 mV (slow_cold) | 133.7 to 227.0 mV | extracted |
| well bias at 6.4 and 20 kHz, 3.0 V and 70 C | at least 0 mV | 188.4 mV (ss) | 188.4 to 227.0 mV | extracted |
| well bias at 6.4 and 20 kHz, code 31 | at least 0 mV | 132.5 mV (slow_cold) | 132.5 to 230.5 mV | extracted |
| linear range in each of 30 mismatch samples, typical | at least 150 mV | 151.7 mV (sample 2) | 151.7 to 206.93 mV | extracted |
| settled VLG | 0.6 to 1.4 V | 0.824 V (slow_cold) | 0.824 to 0.965 V | extracted |
| pair spacing over transfer width | 1.2 to 1.5 | 1.335 (fast_hot) | 1.335 to 1.340 | schematic pairs with the real bias |
| spread of the pair spacing | at most 10 % | 3.16 % (fast_hot) | 2.80 to 3.16 % | schematic pairs with the real bias |
| DAC ends over code 16 | 0.75 and 1.25 within one step | 0.7439 and 1.2396 | | extracted tails |
| DAC bit weights, steps, gm3 ratio | 10 %, 0.5 step, 2 % | 0.072 %, 0.994 step, 0.207 % | | extracted tails |
| rhigh segment noise | at least 5 uV | 9.24 uV | 9.24 to 11.54 uV | schematic resistor |
| LU.b tie distance | at most 20 um | 6.75 um | | GDS |
| wide-line space over its rule | at least 1 | 1.25 | | GDS |

The planted faults are caught: the trim-weight fault by `trim_weights`, and a pair well merged with its
neighbour in the layout by lvs.

### Pair spacing

The pairs bench takes the five pairs of one transconductor apart (the drawn devices, wells and tails, each
pair with its own drains) on the real bias, ladder and servo. A single pair's transfer width w is the tail
current over twice its steepest slope, and the spacing is the mean gap between neighbouring balance points.

| Corner | w | Spacing | Spacing / w | Spread |
|---|---|---|---|---|
| typical | 86.0 mV | 115.3 mV | 1.340 | 3.0 % |
| slow_cold | 79.3 mV | 106.2 mV | 1.339 | 2.8 % |
| fast_hot | 97.4 mV | 130.0 mV | 1.335 | 3.2 % |

### Power-up

The response bench powers up twice at every corner: with IBIAS arriving 200 us after VDD, and with VDD and
IBIAS ramped together over 1 ms. It prints `powerup_margin_mv`, the least reverse bias of any pair source or
drain against its well, and of each follower drain, up to the start of the tones. In the CI run it was -340
and -239 mV at typical, -393 and -302 mV at slow_cold, and -266 and -148 mV at fast_hot, each time at the
source of gm1's pair 2.

So a pair junction does go forward during power-up. It happens before the bias is up: with no ladder current
the wells sit near ground, while the pair sources, whose tails are off, float up to 0.4 V through the tails'
leakage and gate coupling. A pair source is fed only by its own tail, so the current through that junction
can never exceed the tail current, 9 nA at the mid code at typical and about 13 nA at most (code 31 at
fast_hot), and before the bias turns on it is the tail's leakage. In every run the margin turns positive
as the bias comes up and stays positive to the end of power-up, and the well-bias rows hold it in
operation.

### Layout

`palwell_gm` is 58.7 x 38.6 um (2268 um2 in LVS) and carries 193.5 fF of extracted wiring capacitance. The
ten pair wells stand in one row in the order P2 P1 P0 M1 M2 M2 M1 P0 P1 P2, so each pair's two devices share
the row's centroid, with a dummy in its own well at each end. The 40 tail segments alternate between the
five tails under one VBT gate plate, the mirror segments run D O O D D O O D, and one ptap strip holds every
N+ area within 6.75 um of a tie.

![gm against differential input](doc/gm_dc.png) ![response near the chosen code](doc/response.png)

![palwell_gm layout](doc/palwell_gm_layout.png)

The plots come from `make plots` on 2026-12-24 with the circuit of commit f19c6ec: the gm_dc and trim benches
at the typical corner (`signoff sim`, palwell_gm extracted), and the layout from the GDS that `make gds`
writes.

## Records

Two records too long for CI are make targets that write to `doc/records/`, failures included:

- `make crossings` runs gm_dc, pairs, dac, servo, step, thd and well_hf once at ss 0 C 3.0 V bcs, ss 70 C
  3.0 V wcs, ff 70 C 3.0 V bcs, ff 0 C 3.6 V wcs and tt 0 C. The record was written at commit f19c6ec, whose
  working tree differed only in the Makefile's test target and `.ci/run`. All 35 runs gave figures, and
  every binding row and every row of the project holds at every crossing. The stretch linear range is
  missed at the cold ones (170.8 to 175.8 mV).
- `make trim-ends` runs gm_dc at codes 0 and 31 at the three corners (commit f19c6ec). The linear range holds
  at both ends with margin: 169.2 mV at code 0 and 179.7 mV at code 31 at slow_cold, and 179.9 to 213.4 mV
  elsewhere.

Since those records, the gm_dc and pairs decks share one host include, with the same circuit.

What is not built yet stands in `signoff/pending`: the behavioural model and its row, the planted circuit
fault that moves the model's offsets, the long records on the model, and the datasheet. The design review
and its coverage are in `doc/design_review.rst`, and each design failure met so far has a note in
`doc/notes/`.

## Tools

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `PDK_ROOT`, Magic, Netgen and
KLayout for the drawn cell, Python 3 with `venv` (gdstk, numpy and pytest come from PyPI into `build/venv`),
GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff` runs every bench at
every corner, checks the drawn cell's DRC, LVS and extraction, and holds each figure to the specification.
Only a run whose last line reads SIGNOFF PASS is signed off. While a row or part stands in
`signoff/pending`, the run ends in SIGNOFF OPEN.

## Use

```
make filter    # the whole filter at the typical corner: 1 kHz and 20 kHz response, trim code and corner
make test      # unit tests, then signoff run on both configurations in signoff/, then the pending list
```

Both set up their own Python environment in `build/` and build the GDS. `make gds` writes
`build/gds/palwell_gm.gds`, `make crossings` and `make trim-ends` write the records, `make sizing` remakes the
gm/ID tables in `sizing/tables/`, and `make plots` remakes the plots in `doc/`.

## Layout of the repository

| Path | What it holds |
|---|---|
| `cells/` | one hand-written subcircuit a block, and the top level |
| `layout/` | `palwell_gm.py` (the drawn core), `rules.py` (LU.b and wide-line spacing measured on the GDS), `plot.py` |
| `benches/` | ngspice decks, `host.sp` (the filter's host) and `block.sp` (one transconductor's host), `trim.py` (code search), `measure.py` (figures from the decks' tables), `records.py` and `crossings.toml` (records outside CI) |
| `signoff/` | `palwell.toml` and `palwell_gm.toml`, the locked limits they include, and `pending` |
| `sizing/` | `gmid.py` and the tables it generated |
| `tests/` | unit tests of the measurements and the rule script, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, notes on design failures, records, plots |
