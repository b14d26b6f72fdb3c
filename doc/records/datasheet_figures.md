# Datasheet figures

Written by `python3 benches/records.py datasheet-figures` on 2026-12-24 06:41 UTC at commit a3d269a-dirty. The psrr, startup and swing benches of benches/datasheet.toml at the three corners of signoff/palwell.toml, at mid code. PSRR is 20 log10 |v(vdd)/v(vout)| for an AC signal on VDD with the input quiet. The start-up time runs from the later of VDD and IBIAS reaching its final value to VOUT staying within 1 % of its own, for IBIAS arriving 200 us after VDD (bias_late) and for both ramped together over 1 ms (ramped), and startup_us is the slower of the two. The swing limits are the VOUT levels at the ends of the DC input range where dVOUT/dVIN stays within 5 % of its value at 0.9 V, and rout_kohm is the magnitude of the output impedance at 1 kHz with the 2 pF load.

Of 9 runs, 0 gave no figure. Each section holds what `signoff sim` printed for one run: the bench's figures, then every row of the configuration that the run judged, with its status.

## startup at typical

Run folder `build/records/datasheet/run0`.

```
startup typical: startup_bias_late_us=233.9, startup_ramped_us=34.1, startup_us=233.9
```

## startup at slow_cold

Run folder `build/records/datasheet/run1`.

```
startup slow_cold: startup_bias_late_us=289.9, startup_ramped_us=24.5, startup_us=289.9
```

## startup at fast_hot

Run folder `build/records/datasheet/run2`.

```
startup fast_hot: startup_bias_late_us=204, startup_ramped_us=29, startup_us=204
```

## swing at typical

Run folder `build/records/datasheet/run3`.

```
swing typical: rout_kohm=127.65, swing_low_v=0.919, swing_high_v=3.059, dc_gain=0.997
```

## swing at slow_cold

Run folder `build/records/datasheet/run4`.

```
swing slow_cold: rout_kohm=130.16, swing_low_v=0.981, swing_high_v=2.779, dc_gain=0.997
```

## swing at fast_hot

Run folder `build/records/datasheet/run5`.

```
swing fast_hot: rout_kohm=126.15, swing_low_v=0.85, swing_high_v=3.324, dc_gain=0.9969
```

## psrr at typical

Run folder `build/records/datasheet/run6`.

```
psrr typical: psrr_1k_db=56.323, psrr_10k_db=41.387
```

## psrr at slow_cold

Run folder `build/records/datasheet/run7`.

```
psrr slow_cold: psrr_1k_db=56.471, psrr_10k_db=41.578
```

## psrr at fast_hot

Run folder `build/records/datasheet/run8`.

```
psrr fast_hot: psrr_1k_db=54.657, psrr_10k_db=40.305
```
