# Palwell datasheet

Palwell is a second-order Butterworth gm-C low-pass filter with a 5 kHz corner, made to sit ahead of the ADC
in the vibration channel of a MEMS sensor chip. It is built on IHP SG13G2 and runs from 3.0 to 3.6 V over 0
to 70 C. A 5-bit code sets every tail current within 0.75 to 1.25 of nominal, so one code chosen at 27 C
and 3.3 V brings the corner to 5 kHz for each process corner.

The filter is meant for large inputs: 300 mVpp at 1 kHz gives -61.5 to -65.5 dBc of THD over the corners
(CI run on 3f155f2 below, every leaf extracted). Each transconductor sums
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
               servo replica (24:1, wells W1P/W1N, gates on OUTF) --> VLG --> ladder current
```

| Cell | Contents |
|---|---|
| `palwell_gm` | five pairs of 2/10 um devices, each in its own well, 8-segment pMOS tails on VBT, 4-segment nMOS mirror; drawn by `layout/palwell_gm.py` |
| `palwell_ladder` | two foot followers (V1 and OUTF) at IC 0.3 joined at W2N through 1400 um rhigh base segments, their drain switches and the W2P pull-up on EN, four 230 um segments at about 200 nA, top pMOS mirror (1:2) at IC 1 fed by half of IBIAS plus the servo's correction nMOS, which returns through a 1.3 IBIAS cap, and the overload clamp on V1 and OUTF |
| `palwell_servo` | replica back-gate pair, its tail on VBT, nMOS mirror, 2 pF compensation on VLG |
| `palwell_bias` | IBIAS diode (VBN) behind the pin's series switch, the follower bias line (VBF), the PD inverter and the release detector (EN) |
| `palwell_trim` | tail diodes VBT and VBQ with their pull-ups on EN, two equal 5-bit binary DACs from VBN |
| `palwell_follower` | pMOS source follower, 500 nA, well on its source, VOUT held low in power-down |
| `palwell_cap` | one 5 pF cap_cmim, top plate on PLUS, instanced as C1 and C2 |
| `palwell` | top level in `cells/palwell.spice`, with estimated loads for the routes between leaves |

Every leaf is drawn by its own script in `layout/` (see Layout).

## Instance and pins

The filter is the subcircuit `palwell` in `cells/palwell.spice`. That file holds the top level only, so a
netlist must also include the seven leaves `cells/palwell_gm.spice`, `palwell_ladder`, `palwell_servo`,
`palwell_bias`, `palwell_trim`, `palwell_follower` and `palwell_cap` (one file each in `cells/`). The rows of
this datasheet simulate every leaf from its extracted layout, and the schematics in `cells/` stand in for
them elsewhere.

    xfilter vin vout ibias pd trim4 trim3 trim2 trim1 trim0 vdd vss palwell

| Order | Pin | Direction | Level |
|---|---|---|---|
| 1 | VIN | input | 0.9 V common mode, up to 300 mVpp, from a 10 kOhm source |
| 2 | VOUT | output | VIN plus the follower shift (0.60 to 0.77 V), into 2 pF |
| 3 | IBIAS | input | PTAT current into the pin, 100 nA at 27 C (see Bias input); opened in power-down |
| 4 | PD | input | static 0 or VDD, high powers the filter down (see Modes); drives four gates only, driven through 1 kOhm in the benches |
| 5 to 9 | TRIM4, TRIM3, TRIM2, TRIM1, TRIM0 | input | static 0 or VDD, TRIM4 the most significant bit, driven through 1 kOhm in the benches |
| 10 | VDD | supply | 3.0 to 3.6 V |
| 11 | VSS | supply | ground |

The operating point needs starting guesses. `benches/host.sp` gives them as `.nodeset` lines on the bias
lines, V1, OUTF, VOUT, VLG, the five taps, the release detector (DET low, EN and PDB high) and the bench's
bias mirror, and a netlist that instances the filter should copy them.
Without them, Newton fails at ss and 0 C and ngspice falls back to a transient operating point that stops
while VBN is still charging. Every bench runs with `method=gear reltol=1e-4 trtol=1`.

## Kit libraries

The filter uses sg13_hv_nmos, sg13_hv_pmos, rhigh, rppd and cap_cmim, so a netlist needs three model
libraries of the IHP SG13G2 kit and the compiled models behind them. The libraries are under
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/`, each with a section for the corner.

| Library | Devices | typical | slow_cold | fast_hot | Mismatch |
|---|---|---|---|---|---|
| `cornerMOShv.lib` | sg13_hv_nmos, sg13_hv_pmos | `mos_tt` | `mos_ss` | `mos_ff` | `mos_tt_mismatch` |
| `cornerRES.lib` | rhigh, rppd | `res_typ` | `res_wcs` | `res_bcs` | `res_typ_mismatch` |
| `cornerCAP.lib` | cap_cmim | `cap_typ` | `cap_wcs` | `cap_bcs` | `cap_typ_mismatch` |

    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
    .lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

The MOS models are PSP 103 and the poly resistors R3-CMC, both compiled by OpenVAF and shipped in
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/`. They are loaded in `.spiceinit` before the netlist is read:

    osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
    osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
    osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi

`psp103_nqs.osdi` serves only the kit's RF variant, which the filter does not use. Without it ngspice prints
a warning for every MOS instance and ignores that model card. `signoff` also loads the low-voltage MOS, HBT,
diode and bond-pad libraries and `mosvar.osdi`, none of which the filter instances.

We checked this list once at commit e4af724 with a deck that held only these three libraries, these three
compiled models, the seven cell files (palwell_gm as schematic), the starting guesses of `benches/host.sp`
and 100 nA with 1 GOhm into IBIAS. Its 1 ms transient at typical ran without an error and put the IBIAS pin
at 0.5254 V, as in the record below. A first version of the deck, with no starting guesses and an ideal
100 nA source, failed its gmin and source stepping at typical, and its transient stopped on a time step too
small at IBIAS.

## Operating conditions

| Condition | Value |
|---|---|
| supply | 3.0 to 3.6 V |
| supply ramp | 20 us or slower from 0 V; a 2 us ramp forward-biases pair junctions while VDD rises |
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

Every figure in the table comes from one run of `.ci/run` with an empty HOME on a clean clone of commit
3f155f2 on 2026-12-25, which took 32.1 min on 8 cores. `signoff run` ended in SIGNOFF PASS on all eight
configurations: `signoff/palwell.toml` (the filter, 37 of 37 rows, all three planted circuit faults
caught) and the seven leaf configurations, each with DRC, LVS, a C-only extraction and its own rows (the
layout faults of palwell_gm and palwell_ladder caught). Every bench of the filter simulates every leaf from
its extracted layout: palwell_gm and palwell_cap as Magic extracts them and the other five reduced (see
Layout). Least and
greatest are taken over the three corners, the row's own settings, the runs of a bench that runs several
times and, for a mismatch row, its 30 samples. Typical is the typical corner at the row's own settings,
the worst against the limit where a bench runs several times there, and is left blank for a mismatch row.
The status is the one that `signoff` gave.

<!-- rows: begin -->
Written by `python3 doc/rows.py` from the clean-clone run of .ci/run on commit 3f155f2 on 2026-12-25.

| Row | Limit | Least | Typical | Greatest | Unit | From | Status |
|---|---|---|---|---|---|---|---|
| linear_range | at least 150 | 193.3 | 206.8 | 228.6 | mV | every leaf extracted | pass |
| linear_range_stretch | at least 200 (stretch) | 193.3 | 206.8 | 228.6 | mV | every leaf extracted | missed (stretch) |
| thd | at most -35 | -65.54 | -62.96 | -61.5 | dBc | every leaf extracted | pass |
| thd_stretch | at most -40 (stretch) | -65.54 | -62.96 | -61.5 | dBc | every leaf extracted | met (stretch) |
| well_bias | at least 0 | 230.2 | 272.3 | 337.2 | mV | every leaf extracted | pass |
| corner_supply | at most 3 | 0.253 | 0.498 | 0.498 | % | every leaf extracted | pass |
| corner_temperature | at most 10 | 0.69 | 1.026 | 1.026 | % | every leaf extracted | pass |
| corner_untrimmed | none (stretch) | 3.304 | 3.304 | 12.94 | % | every leaf extracted | measured (stretch) |
| noise | at most 200 | 87.14 | 87.74 | 90.14 | uV | every leaf extracted | pass |
| offset | at most 10 | 5.174 | 5.174 | 5.174 | mV | every leaf extracted | pass |
| power | at most 10 | 4.763 | 4.763 | 4.763 | uW | every leaf extracted | pass |
| model_corner | at most 3 | 0.738 | 0.89 | 0.929 | % | model fitted to the extracted leaves | pass |
| function | at least 18 | 22.87 | 25.35 | 27.81 | dB | every leaf extracted | pass |
| function_typical | 22 to 26 | 25.35 | 25.43 | 25.43 | dB | every leaf extracted | pass |
| stability | at most 10 | 4.32 | 4.32 | 4.37 | % | every leaf extracted | pass |
| servo_stability | at most 10 | 0 | 0 | 0 | % | every leaf extracted | pass |
| wakeup_time | at most 1000 | 217.5 | 308.3 | 308.3 | us | every leaf extracted | pass |
| wakeup_well_bias | at least 0 | 230.2 | 272.3 | 334.1 | mV | every leaf extracted | pass |
| powerup_well_bias | at least 0 | 31.9 | 48.1 | 212.5 | mV | every leaf extracted | pass |
| well_bias_hf | at least 0 | 143.1 | 180.9 | 247 | mV | every leaf extracted | pass |
| well_bias_hf_hot_low_supply | at least 0 | 203.2 | 220.9 | 246.9 | mV | every leaf extracted | pass |
| well_bias_hf_top_code | at least 0 | 142.1 | 182.7 | 250 | mV | every leaf extracted | pass |
| overload_recovery | at most 500 | 247.9 | 405.1 | 450.7 | us | every leaf extracted | pass |
| overload_well_bias | at least 0 | 153.8 | 178.5 | 337.2 | mV | every leaf extracted | pass |
| trim_low_end | 0.734 to 0.766 | 0.7423 | 0.7427 | 0.7435 |  | every leaf extracted | pass |
| trim_high_end | 1.234 to 1.266 | 1.24 | 1.242 | 1.242 |  | every leaf extracted | pass |
| trim_weights | at most 10 | 0.0891 | 0.0891 | 0.1223 | % | every leaf extracted | pass |
| trim_monotonic | at least 0.5 | 0.9937 | 0.9938 | 0.9986 |  | every leaf extracted | pass |
| trim_ratio | at most 2 | 0.2228 | 0.5535 | 0.7399 | % | every leaf extracted | pass |
| thd_hot_low_supply | at most -35 | -61.4 | -60.66 | -58.68 | dBc | every leaf extracted | pass |
| thd_hot_low_supply_stretch | at most -40 (stretch) | -61.4 | -60.66 | -58.68 | dBc | every leaf extracted | met (stretch) |
| well_bias_hot_low_supply | at least 0 | 294.2 | 313.9 | 336.9 | mV | every leaf extracted | pass |
| linear_range_mismatch | at least 150 | 159.6 |  | 220.6 | mV | every leaf extracted | pass |
| servo_range | 0.6 to 1.4 | 0.862 | 0.921 | 1.062 | V | every leaf extracted | pass |
| pair_spacing | 1.2 to 1.5 | 1.367 | 1.377 | 1.378 |  | every leaf extracted | pass |
| pair_spacing_spread | at most 10 | 2.945 | 3.058 | 3.464 | % | every leaf extracted | pass |
| rhigh_noise | at least 5 | 9.779 | 11.1 | 12.21 | uV | every leaf extracted | pass |
| model_offset_spread | at most 10 | 0.73 | 0.83 | 1 | % | model fitted to the extracted leaves | pass |
| model_spacing | 1.2 to 1.5 | 1.282 | 1.308 | 1.313 |  | model fitted to the extracted leaves | pass |
| standby | at most 10 | 0.091 | 0.146 | 0.287 | nA | every leaf extracted | pass |
| standby_well_bias | at least 0 | 1420 | 1653 | 1943 | mV | every leaf extracted | pass |
| linear_range | at least 150 | 193.3 | 206.8 | 228.6 | mV | extracted palwell_gm alone | pass |
| latchup_tie_distance | at most 20 | 4.6 | 4.6 | 4.6 | um | drawn layout | pass |
| wide_line_space | at least 1 | 1.25 | 1.25 | 1.25 |  | drawn layout | pass |
| pair_separation_spread | at most 0.1 | 0 | 0 | 0 | um | drawn layout | pass |
| string_segment_ratio | at most 1.01 | 1 | 1 | 1 |  | extracted palwell_ladder alone | pass |
| latchup_tie_distance | at most 20 | 12.13 | 12.13 | 12.13 | um | drawn layout | pass |
| wide_line_space | at least 1 | 1.25 | 1.25 | 1.25 |  | drawn layout | pass |
| replica_spacing | 260 to 390 | 270.1 | 304.8 | 357.8 | mV | extracted palwell_servo alone | pass |
| latchup_tie_distance | at most 20 | 7.1 | 7.1 | 7.1 | um | drawn layout | pass |
| wide_line_space | at least 1 | 1.25 | 1.25 | 1.25 |  | drawn layout | pass |
| line_copy_error | at most 5 | 2.435 | 2.839 | 3.192 | % | extracted palwell_bias alone | pass |
| latchup_tie_distance | at most 20 | 11.8 | 11.8 | 11.8 | um | drawn layout | pass |
| wide_line_space | at least 1 | 3 | 3 | 3 |  | drawn layout | pass |
| trim_dnl | at most 0.5 | 0.002801 | 0.006317 | 0.006829 | LSB | extracted palwell_trim alone | pass |
| latchup_tie_distance | at most 20 | 18.85 | 18.85 | 18.85 | um | drawn layout | pass |
| wide_line_space | at least 1 | 3 | 3 | 3 |  | drawn layout | pass |
| follower_shift | 590 to 780 | 593.5 | 688.2 | 766 | mV | extracted palwell_follower alone | pass |
| latchup_tie_distance | at most 20 | 2.35 | 2.35 | 2.35 | um | drawn layout | pass |
| wide_line_space | at least 1 | 1.917 | 1.917 | 1.917 |  | drawn layout | pass |
| capacitance | 4.4 to 5.6 | 4.517 | 5.016 | 5.515 | pF | extracted palwell_cap alone | pass |
| wide_line_space | at least 1 | 3 | 3 | 3 |  | drawn layout | pass |
<!-- rows: end -->

In the run on 3f155f2 the trim bench chose code 18 at typical, 26 at slow_cold and 11 at fast_hot (18, 25
and 10 on b969314, before the leaves were drawn). The
rejection rows hold after either power-up order, which give the same figure. The planted faults are caught:
a wrong bit weight in the trim DAC by `trim_weights`, two well taps of one pair swapped in schematic and
layout alike by `model_offset_spread`, a ladder foot follower's drain switch left out by `standby`, and a
pair well merged with its neighbour in the layout by LVS.

## Beyond the rows

These figures come from the datasheet record `doc/records/datasheet_figures.md`, written by
`make datasheet-figures` on 2026-12-24 at commit bccd666 (24 runs of `signoff sim benches/datasheet.toml`, one
bench at one corner each, all of which gave figures). Every run is at the mid code with no mismatch, and
simulates palwell_gm from its extracted layout and the other blocks from their schematics. No row judges
these figures, except that the power run at typical is the `power` row's own bench. The trim steps come from
the model's trim table (`doc/records/model_trim_table.md`, commit 2ddbc40).

| Figure | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|
| power from VDD, IBIAS included | 4.77 uW | 3.70 uW | 6.62 uW | power |
| gain at 1 Hz, standing for DC | -0.027 dB | -0.027 dB | -0.028 dB | gain |
| gain at 1 kHz | -0.035 dB | -0.038 dB | -0.034 dB | gain |
| gain at 20 kHz | -25.19 dB | -27.55 dB | -22.71 dB | gain |
| gain at 100 kHz | -42.76 dB | -43.23 dB | -42.52 dB | gain |
| rejection at 20 kHz against 1 kHz | 25.20 dB | 27.55 dB | 22.71 dB | tones |
| rejection at 100 kHz against 1 kHz | 42.69 dB | 43.17 dB | 42.44 dB | tones |
| supply rejection at 1 kHz, VDD to VOUT | 59.2 dB | 59.6 dB | 56.5 dB | psrr |
| supply rejection at 10 kHz | 41.2 dB | 41.2 dB | 40.3 dB | psrr |
| start-up, IBIAS 200 us after VDD | 253 us | 320 us | 202 us | startup |
| start-up, VDD and IBIAS ramped together over 1 ms | 35 us | 28 us | 28 us | startup |
| input range, VIN | 0.238 to 1.630 V | 0.222 to 1.368 V | 0.306 to 1.834 V | swing |
| output range, VOUT | 0.93 to 3.06 V | 0.99 to 2.78 V | 0.86 to 3.32 V | swing |
| DC gain at 0.9 V in | 0.9968 | 0.9969 | 0.9967 | swing |
| output impedance at 1 kHz | 127.7 kOhm | 130.2 kOhm | 126.2 kOhm | swing |
| offset, VOUT - VIN at 0.9 V in | 689.3 mV | 766.9 mV | 595.1 mV | offset |
| follower shift, VOUT - OUTF | 689.6 mV | 767.0 mV | 595.5 mV | offset |
| trim step near 5 kHz, per code, model | 79 Hz | 71 Hz | 89 Hz | model trim table |
| trim step on transistors, codes 16 to 24, 24 to 31 and 8 to 16 | 73 Hz | 64 Hz | 83 Hz | model trim table |

Near 5 kHz the model's trim step is 7 to 10 % above the transistors', although every corner frequency that
it gives agrees with the transistors within 3 %.

The `power` row is judged at typical only, as the specification states power there. The other two corners
are given for supply planning. Power is highest at fast_hot, where the PTAT bias is 14 % above its 27 C value
and the supply is 3.6 V. The row table's 4.763 uW, from the CI run on b969314, is the same bench at typical as the
record's 4.77 uW, run on the cells of commit bccd666.

The tones run powers up with IBIAS 200 us after VDD and then applies tones of 50 mV amplitude at 1, 20 and
100 kHz together. Each rejection is the gain at 1 kHz over the gain at the higher tone, both taken over the
last two periods of 1 kHz. The same rejections taken from the gain bench's AC run agree within 0.05 dB. At
20 kHz the spread over the corners follows the untrimmed corner frequency at the mid code.

Start-up runs from the later of VDD and IBIAS reaching its final value until VOUT stays within 1 % of its
settled level. The late IBIAS is the slower order at every corner.

The input range is the unbroken span of VIN about 0.9 V in which dVOUT/dVIN and the tap spacing W1P - W1N
both stay within 5 % of their values at 0.9 V and every pair source-well junction stays reverse-biased. The
output range is the VOUT span over which that gain alone holds. At typical and slow_cold the range ends on the
gain below and on the tap spacing above, and at fast_hot on the tap spacing at both ends (the swing runs'
`post.log` in their run folders). At each upper end the top tap W2P has come within 35 to 40 mV of VDD in
the runs' tables, so the ladder's top mirror has run out of headroom. That end follows the supply and is
lowest at slow_cold, 318 mV above the peak of a 300 mVpp input.

### Offset and the follower

VOUT sits one follower shift above OUTF, and OUTF settles to VIN by feedback. The filter's own offset, OUTF -
VIN, is the difference of the two rows above: -0.29 mV at typical, -0.15 mV at slow_cold and -0.48 mV at
fast_hot, with no mismatch. Almost all of VOUT - VIN is the follower shift, which moves by 172 mV over the
corners. A following stage must take VOUT as 0.60 to 0.77 V above VIN, or take its reference from a matched
follower. The mismatch of the filter and the follower together is the `offset` row.

The output is a pMOS source follower biased at 500 nA. Every bench loads it with 2 pF, where 128 kOhm puts
its output pole near 600 kHz. A larger capacitive load lowers that pole in proportion. No resistive load was
simulated, and one would take its current from the follower's 500 nA bias.

### Bias input

IBIAS takes a current into the pin, sourced from VDD. Inside, the pin runs through an nMOS series switch and
2 kOhm of rppd into the diode-connected nMOS that sets VBN, so the pin sinks the current to VSS. In
power-down the switch opens and the source runs into its own compliance. Every bench feeds 100 nA at 27 C,
proportional to absolute temperature (91.0 nA at 0 C, 114.3 nA at 70 C), from a cascoded pMOS mirror from
VDD (`benches/host.sp`). Every current of the filter is a copy of it.

The pin voltage is the VBN diode's, and the code does not move it. The record sets codes 16, 0 and 31 in one
run per corner and reads the tail line VBT beside the pin to show that each code took.

| Corner | VDD | IBIAS | Pin at codes 16, 0 and 31 | Headroom for the source, VDD - pin | VBT at codes 0, 16 and 31 |
|---|---|---|---|---|---|
| typical | 3.3 V | 100.0 nA | 0.525 V | 2.77 V | 2.384, 2.337 and 2.298 V |
| slow_cold | 3.0 V | 91.0 nA | 0.599 V | 2.40 V | 2.029, 1.986 and 1.951 V |
| fast_hot | 3.6 V | 114.3 nA | 0.429 V | 3.17 V | 2.740, 2.686 and 2.641 V |

The source must therefore hold its current with its output anywhere from 0.43 to 0.60 V, and it has at
least 2.40 V across it (3.0 V and 0 C). The current must flow into the pin, because the pin only sinks.

## Transconductor and model

Each pair steers its tail current between the two drains as tanh((V+ - V- - d)/w), and the five offsets d
come from the well difference of each pair. The pairs bench takes the five pairs of one transconductor apart
on the real bias, ladder and servo. It gives a single pair's transfer width w (the tail current over twice
the steepest slope) and the mean gap between neighbouring balance points. These figures come from the CI run
on b969314 above, with palwell_gm extracted.

| Corner | w | Spacing | Spacing / w | Spread |
|---|---|---|---|---|
| typical | 89.8 mV | 123.7 mV | 1.377 | 3.1 % |
| slow_cold | 82.7 mV | 114.0 mV | 1.378 | 2.9 % |
| fast_hot | 101.7 mV | 139.0 mV | 1.367 | 3.5 % |

### Behavioural model

`model/palwell_gm.va` is Verilog-A for OpenVAF, with ports INP, INN, OUT and the two well references WA and
WB. Its output current is

    I(OUT) = sum over k of I_k tanh((V(INP) - V(INN) - d_k) / w), less go (V(OUT) - vout0)

where the near drains' share reaches OUT through a first-order mirror pole fmirror. Each input has cin to
ground, cgw to the wells, whose voltage is kwell times the mean of V(WA) and V(WB), and cdiff to the other
input. OUT has cout to ground. `model/palwell_filter.spice` joins three of them as in the filter, with WA on
V1 and WB on OUTF, and the two capacitors c1 and c2.

The model bench fits every parameter at each corner of the CI run from the extracted palwell_gm in its block
host (bias, trim, ladder, servo and output follower):

- d_k, I_k and w from a DC sweep of the input, fitting the current and its slope, for a transconductor on
  VBT (gm1 and gm2) and one on VBQ (gm3);
- cin, cgw and cdiff from the pin currents of a differential and a common-mode AC run at 5 kHz;
- cout and go from an AC run on the output, and fmirror from the phase of the output current;
- c1 and c2 as the kit capacitor measured at the corner, plus the wire loads of the top netlist and the
  gates of the ladder feet, servo replica and output follower on each node.

The model then runs the behavioural filter at code 16 beside the transistor filter at the same corner.

| Figure (VBT transconductor) | typical | slow_cold | fast_hot |
|---|---|---|---|
| w | 93.1 mV | 85.4 mV | 107.3 mV |
| offsets d_1 to d_5 | -236, -114, 6, 128, 252 mV | -218, -106, 5, 117, 231 mV | -265, -127, 8, 146, 286 mV |
| I_k | 9.6 to 10.7 nA | 8.6 to 9.6 nA | 11.1 to 12.7 nA |
| fitted spacing / w | 1.308 | 1.313 | 1.282 |
| departure from even spacing | 0.83 % | 0.73 % | 1.00 % |
| cgw, cin, cdiff | 146, 19.1, 10.2 fF | 145, 19.1, 9.7 fF | 146, 19.1, 11.0 fF |
| cout, go | 33.3 fF, 197 pS | 33.5 fF, 188 pS | 33.1 fF, 210 pS |
| fmirror (VBT, VBQ) | 155, 97 kHz | 151, 94 kHz | 159, 100 kHz |
| c1 | 5.054 pF | 5.551 pF | 4.560 pF |
| corner, model and transistors | 4907 and 4869 Hz | 4383 and 4353 Hz | 5547 and 5505 Hz |
| corner_error_pct | 0.78 % | 0.68 % | 0.76 % |

The fit takes one width for all five pairs over the whole sweep, and that width is 3 to 6 % above the pairs
bench's. With the 1.5/6 um pairs of the note on the model's gm fit, the model's gm at zero input was about
0.9 % above the transistors' at typical, the same size as the corner error (`doc/notes/model-gm-fit.md`); it
was not measured again on the 2/10 um pairs.

#### Model records against transistors

The long records run the behavioural filter with the parameters of a model bench run at each corner, and
rerun the transistor filter (palwell_gm extracted, the other blocks schematic, code 16) at points along each
record. All three were written at commit 2ddbc40, with the pairs of 2/10 um, by `make model-thd`,
`make model-trim` and `make model-spectrum`. A first pass of the THD record on that commit made its 30
transistor runs in 32.3 min, and the written record reused them. The trim and spectrum records reused its
model bench runs, and the spectrum record its transistor runs at 300 mVpp and 1 kHz. At those runs the model's corner at
code 16 is 4907, 4383 and 5547 Hz against 4869, 4353 and 5505 Hz on transistors, at typical, slow_cold and
fast_hot.

A model figure counts as checked where a transistor point lies within 3 dB of it (3 % for a corner
frequency, the specification's agreement of the model's corner), or where it lies between two such points of
the same sweep. In the tables below the difference is model minus transistors, and **over** marks a point
where it exceeds the limit. A model figure in a region marked over, or not checked, must not be quoted
without the transistor figure beside it.

**THD against amplitude and frequency** (`doc/records/model_thd.md`, THD at OUTF, harmonics 2 to 9)

| Point | Corner | Model | Transistors | Difference | Mark |
|---|---|---|---|---|---|
| 300 mVpp, 1 kHz | typical | -64.4 dBc | -62.9 dBc | -1.5 dB | |
| 300 mVpp, 1 kHz | slow_cold | -60.8 dBc | -61.5 dBc | +0.8 dB | |
| 300 mVpp, 1 kHz | fast_hot | -70.6 dBc | -64.9 dBc | -5.7 dB | **over** |
| 1.5 Vpp, 1 kHz | typical | -48.1 dBc | -38.3 dBc | -9.7 dB | **over** |
| 1.5 Vpp, 1 kHz | slow_cold | -44.0 dBc | -27.6 dBc | -16.4 dB | **over** |
| 1.5 Vpp, 1 kHz | fast_hot | -51.0 dBc | -35.4 dBc | -15.5 dB | **over** |
| 300 mVpp, 5 kHz | typical | -45.8 dBc | -55.2 dBc | +9.4 dB | **over** |
| 300 mVpp, 5 kHz | slow_cold | -46.0 dBc | -57.0 dBc | +11.0 dB | **over** |
| 300 mVpp, 5 kHz | fast_hot | -45.9 dBc | -51.3 dBc | +5.4 dB | **over** |

The transistor points lie at 0.1, 0.3, 0.6, 0.9, 1.2 and 1.5 Vpp at 1 kHz, and at 1 to 5 kHz in 1 kHz steps
at 300 mVpp. Along the sweeps the model stands as follows:

| Corner | Sweep | Within 3 dB | Over 3 dB | Not checked |
|---|---|---|---|---|
| typical | amplitude | 0.3 to 1.2 Vpp | 0.1, 1.5 Vpp | 0.2, 1.3 to 1.4 Vpp |
| typical | frequency | 1 to 2 kHz | 3 to 5 kHz | 100 to 500 Hz |
| slow_cold | amplitude | 0.1 to 0.6 Vpp | 0.9, 1.2, 1.5 Vpp | 0.7 to 0.8, 1.0 to 1.1, 1.3 to 1.4 Vpp |
| slow_cold | frequency | 1 kHz | 2 to 5 kHz | 100 to 500 Hz |
| fast_hot | amplitude | 0.6 to 1.2 Vpp | 0.1, 0.3, 1.5 Vpp | 0.2, 0.4 to 0.5, 1.3 to 1.4 Vpp |
| fast_hot | frequency | 2 to 3 kHz | 1 kHz, 4 to 5 kHz | 100 to 500 Hz |

- At large amplitude the model is optimistic. On transistors the THD at slow_cold climbs from -55.3 dBc at
  0.6 Vpp to -45.7, -33.6 and -27.6 dBc at 0.9, 1.2 and 1.5 Vpp, while the model stays between -54.0 and
  -44.0 dBc. At typical and fast_hot the same climb starts above 1.2 Vpp.
- At 300 mVpp the model is pessimistic by 3.6 to 13.7 dB from 2 kHz at slow_cold, 3 kHz at typical and 4
  kHz at fast_hot. Its THD rises to about -46 dBc at 4 and 5 kHz at every corner, where the transistors give
  -50.3 to -59.4 dBc.
- At 0.1 and 0.3 Vpp at fast_hot, and at 0.1 Vpp at typical, the model is 4.6 to 8.4 dB optimistic.
- The model's THD below 1 kHz was not checked, because two whole periods there are longer than the 2 ms
  window of the transistor runs.

**Trim table** (`doc/records/model_trim_table.md`, -3 dB corner, model at OUTF, transistors at VOUT)

| Code | typical | slow_cold | fast_hot |
|---|---|---|---|
| 0 | 3646 / 3684 Hz, -1.05 % | 3254 / 3292 Hz, -1.16 % | 4125 / 4170 Hz, -1.09 % |
| 8 | 4277 / 4281 Hz, -0.10 % | 3818 / 3826 Hz, -0.21 % | 4836 / 4843 Hz, -0.14 % |
| 16 | 4907 / 4869 Hz, +0.78 % | 4383 / 4353 Hz, +0.68 % | 5547 / 5505 Hz, +0.76 % |
| 24 | 5539 / 5452 Hz, +1.60 % | 4948 / 4874 Hz, +1.52 % | 6258 / 6160 Hz, +1.60 % |
| 31 | 6092 / 5956 Hz, +2.28 % | 5442 / 5325 Hz, +2.20 % | 6880 / 6727 Hz, +2.27 % |

Each cell gives the model's corner, the transistors' and the model's error. Every code at every corner is
within 3 %, so no region of the trim table is over. The error grows with the code at every corner, so the
model's step per code is 6 to 10 % larger than the transistors' between the checked codes (79 against 73 Hz
from code 16 to 24 at typical). The record scales only the tail currents and the mirror pole with the code, and holds every other
parameter at its code-16 value. On transistors the end codes reach 3684 to 5956 Hz at typical, 3292 to 5325
Hz at slow_cold and 4170 to 6727 Hz at fast_hot, so every corner has codes on both sides of 5 kHz.

**Spectrum** (`doc/records/model_spectrum.md`, 300 mVpp at 1 kHz, levels at OUTF)

| Harmonic | typical | slow_cold | fast_hot |
|---|---|---|---|
| 2 | -93.6 / -63.1 dBc, -30.5 dB **over** | -77.3 / -61.8 dBc, -15.5 dB **over** | -87.4 / -65.0 dBc, -22.4 dB **over** |
| 3 | -64.5 / -79.3 dBc, +14.7 dB **over** | -61.0 / -75.0 dBc, +14.0 dB **over** | -70.8 / -84.5 dBc, +13.7 dB **over** |

Every harmonic from 2 to 10 is over at every corner, except the 10th at typical, where both lie near -174
dBc. The model's distortion is mostly third harmonic, and the transistors' mostly second. The THD of the two
agrees at typical and slow_cold only because the largest harmonic of each has about the same level. The
transistor levels below about -100 dBc come from runs at the sign-off tolerances and were not checked at a
finer step. The model gives neither the shape nor the levels of the spectrum at any corner.

## Modes

### Power-down

PD high stops every current of the filter. The pin drives four gates only: the inverter that makes PDB, the
nMOS that pulls VBN to VSS and the nMOS that holds VOUT near VSS. The IBIAS pin is opened from its diode by a
series switch rather than sunk, so the outside source runs into its compliance and stops. With VBN at VSS
every VBN copy is off, so the trim branches and the tails carry only leakage, and VBF is pulled to VDD. The release
detector's EN falls, so W2P goes to VDD and the drain switches of the two ladder feet open. The string then carries no
current and every tap follows W2P to VDD, so every pair junction is reverse-biased whatever VIN, V1 and OUTF
do. The correction branch returns through a VBN copy, so it is open too and VLG keeps its charge for the
wake-up. V1 and OUTF hold their charge on C1 and C2.

The powerdown bench holds PD high, sweeps VIN from 0 to VDD and starts V1 and OUTF at 0, 0.9 V and VDD - 1 V.
The standby current counts the VDD pin and the IBIAS pin together, from 0.2 ms on, and is the largest value
over the sweep. The benches feed IBIAS from a cascoded pMOS mirror from VDD, which runs into its compliance
when the pin opens.

### Release and power-up

DET, in the bias cell, is coupled to VDD by 0.1 pF, so it rises with VDD at power-up, and PD holds it at VDD.
Only a VBN copy discharges it, so EN (DET inverted) stays low, holding the wells at VDD, until IBIAS flows
into the VBN diode. With no IBIAS the tails carry only leakage, and their sources stay below the wells for a
VDD ramp of 20 us or slower. A 2 us ramp forward-biases the outer pairs' source-well junctions while VDD
rises, because only W2P is pulled to VDD and the other taps follow it down the string. The plan's release at
60 % of the ladder current could not be built,
because ngspice found no operating point with EN inside the servo's loop (`doc/notes/bias-detector.md`). DC
sweeps of IBIAS show that the tails and the ladder, both VBN copies, keep the pair margin at or above 0 from
10 % of IBIAS up with VLG at 0, at slow_cold and fast_hot.

The wakeup bench lets PD fall after 0.3 ms high, with a 300 mVpp, 1 kHz tone running, and takes the wake-up
time from PD falling until the output stays within 1 % of the amplitude of the tone fitted over the last
0.5 ms. It then powers up with IBIAS 200 us after a 20 us VDD ramp, and with VDD and IBIAS ramped together
over 1 ms, and gives the least pair junction margin from VDD at 3.0 V on. The response bench keeps its own two power-up
orders and prints `powerup_margin_mv` over every junction from VDD at 3.0 V to the start of its tones.

### Overload

The servo's correction returns through a 72-finger VBN copy, 1.3 IBIAS, in triode at the 0.25 to 1.04 IBIAS
that the corners need, so the ladder can not exceed 3.6 IBIAS. An input held at VDD presses the ladder
against VDD, which collapses the tap spacing and would wind VLG up. A clamp prevents it: a pMOS with its
source on W2P and its gate on TOPG conducts once the top mirror leaves saturation, and ten times its current,
less a 3.6 nA offset, is drawn from V1 and OUTF. V1 and OUTF then park near the top of the input range, the
spacing stays standing and they slew back sooner. At 300 mVpp the clamp is off at every corner and at 3.0 V
and 70 C. The attempts that led to it are in `doc/notes/overload-recovery.md`.

The overload bench holds VIN at VDD for 1 ms, releases it into the tone, holds it at VSS for 1 ms and releases
it again. The recovery time runs from each release until VOUT stays within 1 mV of the tone fitted over the
last 0.5 ms of its 1 ms segment.

The wake-up and recovery times depend on the tone's phase when PD falls or VIN is released. The figures
are for release at 0.4 ms (wake-up) and at 1.2 and 3.2 ms (overload), and other phases can take longer.

### Figures

Every figure below comes from the clean-clone run of `.ci/run` on commit 3f155f2 on 2026-12-25 (every leaf
extracted, mid code, no mismatch), read from each run's `post.log`. Where a
bench prints a figure once per run, the cell gives each run in the bench's order.

| Figure | Runs | typical | slow_cold | fast_hot | Row |
|---|---|---|---|---|---|
| current from VDD and IBIAS with PD high, nA | V1 and OUTF from 0, 0.9 V, VDD - 1 V | 0.121, 0.139, 0.146 | 0.091, 0.097, 0.113 | 0.264, 0.287, 0.287 | standby, at most 10 |
| least pair reverse bias with PD high, mV | the same | 1727.6, 1678.5, 1652.7 | 1487.3, 1443.0, 1419.5 | 1942.9, 1894.3, 1870.5 | standby_well_bias, at least 0 |
| wake-up time, us | PD falling, tone running | 308.3 | 217.5 | 280.8 | wakeup_time, at most 1000 |
| least pair reverse bias from PD falling, mV | the same | 272.3 | 230.2 | 334.1 | wakeup_well_bias, at least 0 |
| least pair reverse bias from VDD at 3.0 V, mV | IBIAS 200 us after a 20 us VDD ramp; both ramped over 1 ms | 48.1, 104.9 | 58.4, 134.1 | 31.9, 212.5 | powerup_well_bias, at least 0 |
| the response bench's `powerup_margin_mv`, mV | IBIAS 200 us late; both ramped over 1 ms | 10.5, 114.6 | 10.3, 149.2 | 12.2, 220.3 | none (datasheet) |
| recovery time, us | release from VDD; from VSS | 264.2, 405.1 | 277.5, 450.7 | 247.9, 322.3 | overload_recovery, at most 500 |
| least pair reverse bias from 100 us after release, mV | the same | 272.3, 178.5 | 230.2, 153.8 | 337.2, 228.8 | overload_well_bias, at least 0 |
| peak string span W2P - W2N after release, mV | the same | 700.2, 620.3 | 618.8, 557.3 | 814.4, 718.2 | none (printed) |
| peak W1P - W1N after release, mV | the same | 350.4, 310.2 | 309.5, 279.1 | 407.5, 359.1 | none (printed) |
| settled W1P - W1N, mV | the same | 304.1, 304.1 | 269.4, 269.4 | 358.2, 358.2 | none (printed) |

The least reverse bias of the response bench's power-up is 10.3 to 12.2 mV in the run with IBIAS late.
In that run the bench's IBIAS mirror lets some 50 nA into the pin while VDD rises, so the release detector
lets go before IBIAS arrives and the wells sit near 1.3 V until it does. The
least margin of the wakeup and overload benches from 100 us after release, and with the tone running, is
the same figure as the well_bias row at each corner: the tone's own peak sets it. The modes were run at the
three corners only, at the mid code, and with no mismatch.

The behavioural model has no PD pin and holds none of these modes.

## Layout

Every leaf is drawn by a short gdstk script of its own in `layout/`, and make writes each GDS from source.
The scripts share the layers and rules of `layout/kit.py` and the drawing primitives of `layout/draw.py`
(shapes, wires, tie strips, a plate of unit strips under one gate, a row of rhigh or rppd units, a MIM plate
with its Vmim array, a via stack). Each leaf has a configuration of its own, `signoff/NAME.toml`, which
includes the locked leaf limits (kind analog, the kit, the three corners) and holds DRC, LVS and a C-only
extraction, one row on the block alone from a short bench, and the LU.b and wide-line rows of
`layout/rules.py`. Every resistor array and every device group has a substrate tie beside it.

| Leaf | Matching drawn | Its own row |
|---|---|---|
| palwell_gm | see below | linear range, pair separation spread |
| palwell_ladder | the four string segments as 92 rhigh units of 0.5 x 10 um side by side (23 a segment), two dummies at each end; both 1400 um base resistors of the same unit, 140 each, in three rows about a common centre; the two foot followers as two aligned rows of 30 fingers, each in its own well | largest over least of the four segment drops, at most 1.01 |
| palwell_servo | 24 wide units in two rows of 12 above and below the unit device, which has a dummy on each side, wells W1P and W1N 1.8 um apart; mirror D O O D D O O D; the 2 pF cap_cmim beside it | replica spacing at balance, 260 to 390 mV |
| palwell_bias | the IBIAS diode, its VBF copy and the detector sink interleaved in two facing plates on VBN | larger copy error of the two lines, at most 5 % |
| palwell_trim | five rows, one a series level, each of 155 VBT/VBQ finger pairs (every VBT finger beside its VBQ twin), the branches spread about the array's centre, each row in seven plates with dummies at both ends; the pMOS diodes in one well | largest step away from one LSB, at most 0.5 LSB |
| palwell_follower | plain; the two VBF segments alternate along one plate | shift OUT - IN, 590 to 780 mV |
| palwell_cap | one 57.7 um square plate, Vmim over all of it | capacitance, 4.4 to 5.6 pF |

<!-- areas: begin -->
Written by `python3 doc/rows.py` from the clean-clone run of .ci/run on commit 3f155f2 on 2026-12-25.

| Leaf | Drawn area | Instances | Area in the IP |
|---|---|---|---|
| palwell_gm | 2748.5 um2 | 3 | 8245.4 um2 |
| palwell_ladder | 9164.5 um2 | 1 | 9164.5 um2 |
| palwell_servo | 2590.5 um2 | 1 | 2590.5 um2 |
| palwell_bias | 2686.5 um2 | 1 | 2686.5 um2 |
| palwell_trim | 16193.4 um2 | 1 | 16193.4 um2 |
| palwell_follower | 457.0 um2 | 1 | 457.0 um2 |
| palwell_cap | 3469.2 um2 | 2 | 6938.4 um2 |
| whole IP, as the sum of the drawn leaves | | | 46275.7 um2 |
<!-- areas: end -->

No top-level assembly exists yet, so the IP's area is the sum of its drawn leaves, without the routes
between them. `doc/leaves_layout.png` shows every leaf at one scale.

### Extraction in the filter's benches

The filter's configuration gives every leaf its layout, so every bench simulates the extraction. palwell_gm
and palwell_cap are simulated as Magic extracts them. The other five are reduced first by `make extracted`
(`layout/reduce.py`), as `doc/notes/extracted-netlist-size.md` explains: parallel fingers and resistor units
in series are merged as LVS merges them, and the capacitors are kept. The loads left in `cells/palwell.spice`
are estimates for the routes between leaves, and on the taps the NWell junctions of the wells, which no
extraction gives. Three wells inside leaves have no junction in the benches for that reason: the two foot
follower wells of the ladder (508 um2 each, on their own sources FA and FB, which the followers drive) and
the follower's well on VOUT, next to its 2 pF load.

### palwell_gm

`palwell_gm` is drawn by `layout/palwell_gm.py` with pair devices of 2/10 um, one gate each. Constants at
the top of the script set the width, the gate length and whether two gates sit in series in one Activ strip.
The cell is 64.5 x 42.6 um.

The pair row reads dummy, P2P P2N P1P P1N P0P P0N M1P M1N M2P M2N, dummy. Each pair's two devices stand side
by side with the INP device on the left, so a linear gradient shifts every pair alike. Every device has its
own NWell and ThickGateOx, a tap strip with four contacts and two Via1, and two gate contacts. A ptap strip
stands in every gap between wells and at both ends of the row. Below the row the 40 tail strips share one VBT
plate, each tail's eight strips placed symmetrically about the plate's centre, and the mirror strips run
D O O D D O O D. Both plates end in a dummy strip on each side, with drain and source on the plate's own net,
and the mirror has a ptap strip at the same distance on either side, with the tail well about 20 um away.

Above the row the tracks run DP, VSS, OUT, VSS, INP, VSS, INN, VSS, then the five wells, so each input has
VSS on both sides and VSS lies between DP and OUT. VSS is the quiet track because every signal is taken
against it, while a well coupled to an input would move a back gate. DP and OUT come down to the mirror in
two columns 2 um apart at the right end, with a VSS column between them. The five source tracks lie between
the tail joins and the row, clear of both rails.

The figures below are from the `signoff run signoff/palwell_gm.toml` of the CI run on 1eac1fa (SIGNOFF
PASS), with the couplings printed by its rules bench from that run's extracted netlist, and the couplings to
DP and of each source node from `layout/rules.py` on the same GDS and netlist.

| Figure | Extracted | First drawing | Row |
|---|---|---|---|
| area from LVS | 2748 um2 | 2268 um2 | |
| wiring capacitance from pex | 253.4 fF | 193.5 fF | |
| separation of a pair's gate centres | 5.04 um, every pair | 5.04 to 45.36 um | |
| spread of the five separations | 0.000 um | 40.32 um | at most 0.1 um |
| INP to OUT | 0.08 fF | 5.39 fF | |
| INN to OUT | 0.69 fF | 1.17 fF | |
| DP to OUT | 0.27 fF | 9.62 fF | |
| largest source node to VDD | 0.35 fF (SM2) | 7.31 fF (SP2) | |
| largest source node to VSS | 1.61 fF (SM2) | 1.34 fF (SP2) | |
| LU.b distance | 4.6 um | 6.75 um | at most 20 um |
| wide-line space over its rule | 1.25 | 1.25 | at least 1 |

INN to OUT holds the wiring between each INN device's gate and its own drain, and INP to DP (0.86 fF) holds
the same for the INP devices. To DP and OUT together, INP sees 0.95 fF and INN 0.98 fF. The other source
nodes have 0.09 to 0.12 fF to VDD. The source-to-VSS figure is mostly the track's capacitance to the
substrate, which the extraction puts on VSS. The first drawing is that of commit 8fe49af, with its nested
row and 2/8 um pairs, measured by the same signoff checks and by the rules bench on its GDS and extracted
netlist. The rejection at 100 kHz, where a feedforward through this coupling would show first, is 42.4 to
43.2 dB in the datasheet record above, 16 to 20 dB beyond the rejection at 20 kHz.

The extracted linear range is 206.8 mV at typical, 193.3 mV at slow_cold and 228.6 mV at fast_hot in the CI
run on 1eac1fa. Earlier drawings with 2.5/10 um pairs (commit cfe410d), 2/8 um and 3/12 um single gates and
2 x 3/6 um and 2 x 2/8 um in series passed drc, lvs and pex in `signoff/palwell_gm.toml` with only the
constants and the schematic changed.

## Plots

Every plot is written by `make plots` (`doc/plots.py`, and `layout/plot.py` for the layout), and each names
the run that made it at its foot. The transistor plots are of the typical corner unless they say otherwise,
with palwell_gm extracted.

| Plot | What it shows |
|---|---|
| ![response at the chosen codes](response_trimmed.png) | gain from VIN to VOUT at each corner with the code that the trim bench chose there |
| ![response near the chosen code](response.png) | gain at the typical corner near its chosen code |
| ![gm against input](gm_dc.png) | gm of one transconductor against its differential input, with the 10 % band |
| ![noise](noise.png) | input-referred noise density from `.noise` |
| ![THD against amplitude](thd_amplitude.png) | THD of the behavioural filter against amplitude at 1 kHz, from `doc/records/model_thd.csv`, with the transistor points as crosses and open markers where the model is over 3 dB off or not checked |
| ![THD against frequency](thd_frequency.png) | THD of the behavioural filter against frequency at 300 mVpp, from the same record and marked in the same way |
| ![trim table](trim_table.png) | corner of the behavioural filter at every code and corner, from `doc/records/model_trim_table.csv`, with the transistor points as crosses |
| ![layout](palwell_gm_layout.png) | the drawn palwell_gm |
| ![leaves](leaves_layout.png) | every drawn leaf at one scale |

## Not met and not run

- The stretch linear range of ±200 mV is missed at slow_cold. The best figure is 193.3 mV there, after the
  recorded attempts (`doc/notes/gm-tilt-common-mode.md` and `doc/notes/linear-range-mismatch.md`). The remaining tilt of gm comes from the servo
  replica on OUTF. The stretch row gates nothing and is printed in every run.
- The linear range in the mismatch run is 159.6 mV in the worst of 30 samples (the run on 3f155f2, with the
  bias, trim, ladder and servo of the block host extracted, sample 17 at slow_cold; 167.9 mV with them as
  schematics on b969314). Mismatch is not run at fast_hot, where the nominal range is widest.
- The mode rows were run at the three corners only, at the mid code, with no mismatch, and not at the
  crossings of `make crossings`. An IBIAS that arrives before VDD from another supply was not simulated: the
  benches' bias mirror runs from VDD.
- The powerdown bench reaches power-down through a short transient, since its operating point does not
  solve, and its figures count from 0.2 ms on.
- The behavioural model's THD is over 3 dB from the transistors at 1.5 Vpp at every corner (up to 16.4 dB
  optimistic, at slow_cold), from 0.9 Vpp at slow_cold, at 300 mVpp from 2 kHz at slow_cold, 3 kHz at
  typical and 4 kHz at fast_hot (up to 13.7 dB pessimistic), and at 0.1 and 0.3 Vpp at fast_hot. Its THD
  below 1 kHz was not checked on transistors. Its single harmonics are over 3 dB at every corner, by 13.7 to
  30.5 dB for the second and third, so the model must not be used for the spectrum.
- The model's trim table scales only the tail currents and the mirror pole with the code. Against the
  transistors it is 1.05 to 1.16 % low at code 0 and 2.20 to 2.28 % high at code 31, within 3 % at every
  code but with a step per code 7 to 10 % too large near 5 kHz.
- Noise comes from `.noise` alone. The model holds no noise, so its spectrum record shows only the numerical
  floor of the deck.
- Every leaf is drawn, but there is no layout of the whole filter. The area is the sum of the leaves, the
  routes between leaves are estimated loads in `cells/palwell.spice`, and the NWell junctions of the foot
  follower wells (FA, FB) and of the output follower's well are in no bench.
- Each leaf's own configuration runs its one row at the three corners with no mismatch, and its bench holds
  the leaf alone with ideal or copied bias. palwell_servo's dummies beside the unit device and the wide units
  have their gates on IN (OUTF), and Magic gives one of them the Metal1 area of that net as junction (about
  16 fF on OUTF at typical, which is not there in silicon); the benches keep it.
- The supply-ramp run of the wakeup bench uses the trapezoidal method at most 0.2 us a step, and that of the
  response bench gear at most 0.5 us a step; every other run uses gear at most 1 us a step
  (`doc/notes/supply-ramp-timestep.md`).
- Mismatch runs use 30 fixed-seed samples: the offset row at typical, and the linear range at typical and
  slow_cold. The mode benches have no mismatch run.
- No resistive output load was simulated.
- The figures beyond the rows and the datasheet records were made on the cells of commit bccd666, before
  the power-down switches, the release detector, the correction's cap and the overload clamp, and were not
  made again. The figures beyond the rows are at the mid code with no mismatch. The IBIAS pin was read at the nominal
  PTAT current only, so its voltage over a range of bias currents was not run.
- The list of kit libraries was checked once, at typical with palwell_gm as schematic.
- The design holds no logic, so there is no RTL, no logic bench and no OpenROAD flow.
