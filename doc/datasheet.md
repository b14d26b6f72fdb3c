# Palwell datasheet

Palwell is a second-order Butterworth gm-C low-pass filter with a 5 kHz corner, made to sit ahead of the ADC
in the vibration channel of a MEMS sensor chip. It is built on IHP SG13G2 and runs from 3.0 to 3.6 V over 0
to 70 C. A 5-bit code sets every tail current within 0.75 to 1.25 of nominal, so one code chosen at 27 C
and 3.3 V brings the corner to 5 kHz for each process corner.

The filter is meant for large inputs: 300 mVpp at 1 kHz gives about -62 dBc of THD. Each transconductor sums
five sg13_hv_pmos differential pairs whose input offsets come from their wells rather than from W/L scaling
(back-gate linearization). Every pair device sits in its own NWell, and a servoed rhigh ladder, which follows
the mean of the two integrator nodes, sets the five well voltages. The design holds no logic, so it has no
RTL and goes through no OpenROAD flow.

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

## Pins

| Pin | Direction | Level |
|---|---|---|
| VIN | input | 0.9 V common mode, up to 300 mVpp, from a 10 kOhm source |
| VOUT | output | VIN plus about 0.7 V, into 2 pF |
| IBIAS | input | PTAT current into the pin, 100 nA at 27 C |
| TRIM4..TRIM0 | input | static, 0 or VDD, through 1 kOhm in the benches |
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | 0 to 70 C |
| input common mode | 0.9 V |
| input amplitude | up to 300 mVpp for the THD row, 1.5 Vpp in the model records |
| source impedance | 10 kOhm |
| load | 2 pF at VOUT |
| bias | 100 nA PTAT into IBIAS |
| trim | code 16 nominal; the code for each process is chosen at 27 C and 3.3 V |

The corners of every run are typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, resistors and capacitors
wcs) and fast_hot (ff, 3.6 V, 70 C, bcs). Rows with their own settings add 3.0 V at 70 C, or code 31.

## Specification rows

FILL_ROWS_INTRO

<!-- rows: begin -->
<!-- rows: end -->

FILL_ROWS_AFTER

## Beyond the rows

These figures come from `make datasheet-figures` (record `doc/records/datasheet_figures.md`, written on
2026-12-24 at commit a3d269a with the benches of this change in the working tree) and from the trim table of
the model (`doc/records/model_trim_table.md`). They are measured at the mid code, palwell_gm extracted, and no
row judges them.

| Figure | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| supply rejection at 1 kHz, VDD to VOUT | 56.3 dB | 56.5 dB | 54.7 dB | psrr bench |
| supply rejection at 10 kHz | 41.4 dB | 41.6 dB | 40.3 dB | psrr bench |
| start-up, IBIAS 200 us after VDD | 234 us | 290 us | 204 us | startup bench |
| start-up, VDD and IBIAS ramped together over 1 ms | 34 us | 25 us | 29 us | startup bench |
| output range, gain within 5 % of its value at 0.9 V in | 0.92 to 3.06 V | 0.98 to 2.78 V | 0.85 to 3.32 V | swing bench |
| output impedance at 1 kHz | 128 kOhm | 130 kOhm | 126 kOhm | swing bench |
| trim step near 5 kHz, per code | 78 Hz | 70 Hz | 88 Hz | model trim table |

Start-up runs from the later of VDD and IBIAS reaching its final value until VOUT stays within 1 % of its
settled level. With a late IBIAS most of the time goes into charging the gates on VBN from 100 nA.

The output is a pMOS source follower biased at 500 nA. Every bench loads it with 2 pF, where 128 kOhm puts
its output pole near 600 kHz. A larger capacitive load lowers that pole in proportion. No resistive load was
simulated, and one would take its current from the follower's 500 nA bias.

## Transconductor and model

FILL_MODEL

## Power-up

FILL_POWERUP

## Layout

`palwell_gm` is 58.7 x 38.6 um (2268 um2 in LVS) and carries 193.5 fF of extracted wiring capacitance. The
ten pair wells stand in one row in the order P2 P1 P0 M1 M2 M2 M1 P0 P1 P2, so each pair's two devices share
the row's centroid, with a dummy in its own well at each end. The 40 tail segments alternate between the
five tails under one VBT gate plate, the mirror segments run D O O D D O O D, and one ptap strip holds every
N+ area within 6.75 um of a tie.

## Plots

FILL_PLOTS

## Not met and not run

FILL_OPEN
