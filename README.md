# Palwell

Palwell is a trimmed second-order Butterworth gm-C low-pass filter with a 5 kHz corner. It sits ahead of the
ADC in the vibration channel of a MEMS sensor chip, on IHP SG13G2, and runs from 3.0 to 3.6 V over 0 to 70 C.
Its main figure is linearity at large input, so each transconductor sums five sg13_hv_pmos differential
pairs whose input offsets come from their own wells (back-gate linearization). Each device sits in its own
NWell, and a servoed rhigh ladder that follows the filter output sets the wells.

This release holds the whole circuit as first-cut hand-written transistor netlists. No block is drawn yet.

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
  OUTF  --> ladder foot follower --> rhigh taps W2P W1P W0 W1N W2N --> wells of all pairs
            servo replica (20:1, wells W1P/W1N, gates on OUTF) --> VLG --> ladder current
```

| Cell | Contents |
|---|---|
| `palwell_gm` | five pairs of 1.5/6 um devices, each in its own well, 8-segment pMOS tails on VBT, 4-segment nMOS mirror |
| `palwell_ladder` | foot follower of OUTF, base and four rhigh segments at 200 nA, top pMOS mirror (1:2) fed by half of IBIAS plus the servo's correction nMOS |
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

All figures are from the schematic (no layout is extracted yet). They come from one run of `.ci/run` on a
clean clone of commit 7cc8906 on 2026-12-23 (an earlier run on 3f256e3 gave the same table), whose `signoff run signoff/palwell.toml` covers the corners
typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, passives wcs) and fast_hot (ff, 3.6 V, 70 C,
passives bcs). The worst corner is shown with the range over the three.

| Row | Limit | Worst | Range | Status |
|---|---|---|---|---|
| linear range | at least 150 mV | 164.3 mV (slow_cold) | 164.3 to 192.2 mV | met |
| linear range, stretch | at least 200 mV | 164.3 mV | | missed (stretch) |
| THD, 300 mVpp at 1 kHz | at most -35 dBc | -59.6 dBc (slow_cold) | -63.4 to -59.6 dBc | met |
| well bias, 1 kHz | at least 0 mV | 263.7 mV (slow_cold) | 263.7 to 441.9 mV | met |
| corner over supply, trimmed | at most 3 % | 0.83 % (fast_hot) | 0.17 to 0.83 % | met |
| corner over temperature, trimmed | at most 10 % | 1.30 % (typical) | 0.81 to 1.30 % | met |
| corner before trim (code 16) | reported | 14.4 % (fast_hot) | 1.2 to 14.4 % | reported |
| input noise, 10 Hz to 5 kHz | at most 200 uV | 80.9 uV (fast_hot) | 76.7 to 80.9 uV | met |
| offset sigma, 30 samples | at most 10 mV | 4.04 mV (typical) | | met |
| power, typical, code 16 | at most 10 uW | 4.33 uW | | met |
| 20 kHz rejection, typical | 22 to 26 dB | 24.53 dB | | met |
| 20 kHz rejection, power-up | at least 18 dB | 22.2 dB (fast_hot) | 22.2 to 26.6 dB | met |
| step overshoot | at most 10 % | 4.70 % (fast_hot) | 4.61 to 4.70 % | met |
| servo ring-back | at most 10 % | 0 % | | met |
| model corner error | at most 3 % | | | not built, pending |

The trim bench chose code 15 at typical, 23 at slow_cold and 8 at fast_hot. The project adds rows of its
own to the same configuration. The well margin at 300 mVpp and 6.4 kHz, where VIN - OUTF is largest, is at
least 177.5 mV (slow_cold). The DAC ends are 0.744 and 1.240 of code 16, its bit weights are within 0.08 %
of binary, and the gm3 tail stays within 0.21 % of 5/12 of the gm1 tail over all 32 codes. A ladder rhigh
segment gives 9.2 to 11.5 uV of noise in `.noise`, as 4kTR predicts. The planted trim-weight fault is caught
by the `trim_weights` row.

![gm against differential input](doc/gm_dc.png) ![response near the chosen code](doc/response.png)

The plots come from `make plots`, which runs the gm_dc and trim benches at the typical corner on the
schematic (`signoff sim`, 2026-12-23, same sources).

What is not built yet stands in `signoff/pending`. The design review and its coverage are in
`doc/design_review.rst`, and each design failure met so far has a note in `doc/notes/`.

## Tools

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with
`venv`, GNU make, and `signoff`, the sign-off command installed on the design machines. `signoff` runs
every bench at every corner and holds each figure to the specification. Only a run whose last line reads
SIGNOFF PASS is signed off. While a row or part stands in `signoff/pending`, the run ends in SIGNOFF OPEN.

## Use

```
make filter    # the whole filter at the typical corner: 1 kHz and 20 kHz response, trim code and corner
make test      # unit tests of the measurement code, then signoff run on signoff/palwell.toml, then the pending list
```

Both set up their own Python environment in `build/`. `make sizing` remakes the gm/ID tables in
`sizing/tables/`, and `make plots` remakes `doc/gm_dc.png` and `doc/response.png`.

## Layout of the repository

| Path | What it holds |
|---|---|
| `cells/` | one hand-written subcircuit a block, and the top level |
| `benches/` | ngspice decks, `host.sp` (the host: PTAT bias, trim pins, source and load), `trim.py` (code search), `measure.py` (figures from the decks' tables) |
| `signoff/` | `palwell.toml`, the locked `palwell.limits.toml`, and `pending` |
| `sizing/` | `gmid.py` and the tables it generated |
| `tests/` | unit tests of the measurements, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review, notes on design failures, plots |
