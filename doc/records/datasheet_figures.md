# Datasheet figures

Written by `python3 benches/records.py datasheet-figures` on 2026-12-24 16:22 UTC at commit bccd666. The startup, swing, tones, psrr, gain, power, offset and ibias benches of benches/datasheet.toml and the configuration it includes, at the three corners of signoff/palwell.toml, at mid code and with no mismatch. The start-up time runs from the later of VDD and IBIAS reaching its final value to VOUT staying within 1 % of its own, for IBIAS arriving 200 us after VDD (bias_late) and for both ramped together over 1 ms (ramped), and startup_us is the slower of the two. The swing limits are the VOUT levels at the ends of the DC input range where dVOUT/dVIN stays within 5 % of its value at 0.9 V, and dc_gain is that value. The input limits are the VIN levels of the unbroken range about 0.9 V in which that gain and the tap spacing W1P - W1N both stay within 5 % of their values at 0.9 V and every pair source-well junction stays reverse-biased. The output impedance rout_kohm is taken at 1 kHz with the 2 pF load. The tones bench powers up with IBIAS 200 us after VDD and then applies tones of 50 mV amplitude at 1, 20 and 100 kHz together. It gives VOUT over VIN at 1 kHz, and each rejection is that gain over the gain at the higher tone, all over the last two periods of 1 kHz. PSRR is 20 log10 |v(vdd)/v(vout)| for an AC signal on VDD with the input quiet. The gain bench gives the small-signal gain, VOUT over VIN, at 1 Hz (gain_dc_db), 1 kHz, 20 kHz and 100 kHz. The offset bench gives VOUT - VIN (offset_mv) and VOUT - OUTF (follower_shift_mv) at 0.9 V in, and the ibias bench the voltage of the IBIAS pin, fed 100 nA PTAT at 27 C, at codes 16, 0 and 31, with the tail line VBT at each code to show that the code took.

Of 24 runs, 0 gave no figure. Each section holds what `signoff sim` printed for one run: the bench's figures, then every row of the configuration that the run judged, with its status.

## startup at typical

Run folder `build/records/datasheet/run0`.

```
startup typical: startup_bias_late_us=253.1, startup_ramped_us=34.8, startup_us=253.1
```

## startup at slow_cold

Run folder `build/records/datasheet/run1`.

```
startup slow_cold: startup_bias_late_us=319.8, startup_ramped_us=28.1, startup_us=319.8
```

## startup at fast_hot

Run folder `build/records/datasheet/run2`.

```
startup fast_hot: startup_bias_late_us=202.1, startup_ramped_us=28.4, startup_us=202.1
```

## swing at typical

Run folder `build/records/datasheet/run3`.

```
swing typical: rout_kohm=127.66, swing_low_v=0.926, swing_high_v=3.058, dc_gain=0.9968, input_low_v=0.238, input_high_v=1.63
```

## swing at slow_cold

Run folder `build/records/datasheet/run4`.

```
swing slow_cold: rout_kohm=130.16, swing_low_v=0.988, swing_high_v=2.779, dc_gain=0.9969, input_low_v=0.222, input_high_v=1.368
```

## swing at fast_hot

Run folder `build/records/datasheet/run5`.

```
swing fast_hot: rout_kohm=126.15, swing_low_v=0.86, swing_high_v=3.323, dc_gain=0.9967, input_low_v=0.306, input_high_v=1.834
```

## tones at typical

Run folder `build/records/datasheet/run6`.

```
tones typical: gain_1k_db=-0.036, rejection_20k_db=25.2, rejection_100k_db=42.69
```

## tones at slow_cold

Run folder `build/records/datasheet/run7`.

```
tones slow_cold: gain_1k_db=-0.039, rejection_20k_db=27.55, rejection_100k_db=43.17
```

## tones at fast_hot

Run folder `build/records/datasheet/run8`.

```
tones fast_hot: gain_1k_db=-0.034, rejection_20k_db=22.71, rejection_100k_db=42.44
```

## psrr at typical

Run folder `build/records/datasheet/run9`.

```
psrr typical: psrr_1k_db=59.157, psrr_10k_db=41.159
```

## psrr at slow_cold

Run folder `build/records/datasheet/run10`.

```
psrr slow_cold: psrr_1k_db=59.603, psrr_10k_db=41.227
```

## psrr at fast_hot

Run folder `build/records/datasheet/run11`.

```
psrr fast_hot: psrr_1k_db=56.514, psrr_10k_db=40.287
```

## gain at typical

Run folder `build/records/datasheet/run12`.

```
gain typical: gain_dc_db=-0.027465, gain_1k_db=-0.034912, gain_20k_db=-25.192, gain_100k_db=-42.76
```

## gain at slow_cold

Run folder `build/records/datasheet/run13`.

```
gain slow_cold: gain_dc_db=-0.026992, gain_1k_db=-0.037896, gain_20k_db=-27.546, gain_100k_db=-43.231
```

## gain at fast_hot

Run folder `build/records/datasheet/run14`.

```
gain fast_hot: gain_dc_db=-0.028407, gain_1k_db=-0.033729, gain_20k_db=-22.711, gain_100k_db=-42.522
```

## power at typical

Run folder `build/records/datasheet/run15`.

```
power typical: power_uw=4.7651
row power, met on the schematic: 4.765098 uW (at most 10) at typical
```

## power at slow_cold

Run folder `build/records/datasheet/run16`.

```
power slow_cold: power_uw=3.7015
row power, met on the schematic: 3.701463 uW (at most 10) at slow_cold
```

## power at fast_hot

Run folder `build/records/datasheet/run17`.

```
power fast_hot: power_uw=6.6245
row power, met on the schematic: 6.62446 uW (at most 10) at fast_hot
```

## offset at typical

Run folder `build/records/datasheet/run18`.

```
offset typical: offset_mv=689.31, follower_shift_mv=689.6
```

## offset at slow_cold

Run folder `build/records/datasheet/run19`.

```
offset slow_cold: offset_mv=766.86, follower_shift_mv=767.01
```

## offset at fast_hot

Run folder `build/records/datasheet/run20`.

```
offset fast_hot: offset_mv=595.05, follower_shift_mv=595.53
```

## ibias at typical

Run folder `build/records/datasheet/run21`.

```
ibias typical: ibias_code16_v=0.5254, vbt_code16_v=2.337, ibias_code0_v=0.5254, vbt_code0_v=2.3843, ibias_code31_v=0.5254, vbt_code31_v=2.2984
```

## ibias at slow_cold

Run folder `build/records/datasheet/run22`.

```
ibias slow_cold: ibias_code16_v=0.59896, vbt_code16_v=1.9859, ibias_code0_v=0.59896, vbt_code0_v=2.0293, ibias_code31_v=0.59896, vbt_code31_v=1.9505
```

## ibias at fast_hot

Run folder `build/records/datasheet/run23`.

```
ibias fast_hot: ibias_code16_v=0.42916, vbt_code16_v=2.6856, ibias_code0_v=0.42916, vbt_code0_v=2.7398, ibias_code31_v=0.42916, vbt_code31_v=2.6414
```
