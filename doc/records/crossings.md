# Crossing runs

Written by `python3 benches/records.py crossings` on 2026-12-24 16:02 UTC at commit 3e995e9. Each block's shortest bench once at the crossings of the specification's ranges: ss 0 C 3.0 V bcs, ss 70 C 3.0 V wcs, ff 70 C 3.0 V bcs, ff 0 C 3.6 V wcs and tt 0 C 3.3 V, the extra corners of benches/crossings.toml.

Of 35 runs, 0 gave no figure. Each section holds what `signoff sim` printed for one run: the bench's figures, then every row of the configuration that the run judged, with its status.

## gm_dc at ss_cold_bcs

Run folder `build/records/crossings/run0`.

```
gm_dc ss_cold_bcs: linear_range_mv=193.28
row linear_range, met on the schematic: 193.28 mV (at least 150) at ss_cold_bcs
row linear_range_stretch, missed on the schematic: 193.28 mV (at least 200) at ss_cold_bcs
```

## pairs at ss_cold_bcs

Run folder `build/records/crossings/run1`.

```
pairs ss_cold_bcs: width_mv=82.692, spacing_mv=113.84, spacing_over_width=1.377, spacing_spread_pct=2.928
row pair_spacing, met on the schematic: 1.377 (at least 1.2, at most 1.5) at ss_cold_bcs
row pair_spacing_spread, met on the schematic: 2.928 % (at most 10) at ss_cold_bcs
```

## dac at ss_cold_bcs

Run folder `build/records/crossings/run2`.

```
dac ss_cold_bcs: dac_low_ratio=0.7423, dac_high_ratio=1.2419, dac_weight_error_pct=0.1234, dac_step_min_lsb=0.9937, dac_ratio_error_pct=0.7398
row trim_low_end, met on the schematic: 0.7423 (at least 0.734, at most 0.766) at ss_cold_bcs
row trim_high_end, met on the schematic: 1.2419 (at least 1.234, at most 1.266) at ss_cold_bcs
row trim_weights, met on the schematic: 0.1234 % (at most 10) at ss_cold_bcs
row trim_monotonic, met on the schematic: 0.9937 (at least 0.5) at ss_cold_bcs
row trim_ratio, met on the schematic: 0.7398 % (at most 2) at ss_cold_bcs
```

## servo at ss_cold_bcs

Run folder `build/records/crossings/run3`.

```
servo ss_cold_bcs: vlg_v=1.014, overshoot_pct=0
row servo_stability, met on the schematic: 0 % (at most 10) at ss_cold_bcs
row servo_range, met on the schematic: 1.014 V (at least 0.6, at most 1.4) at ss_cold_bcs
```

## step at ss_cold_bcs

Run folder `build/records/crossings/run4`.

```
step ss_cold_bcs: overshoot_pct=4.4
row stability, met on the schematic: 4.4 % (at most 10) at ss_cold_bcs
```

## thd at ss_cold_bcs

Run folder `build/records/crossings/run5`.

```
thd ss_cold_bcs: thd_dbc=-64, well_margin_mv=243
thd ss_cold_bcs temp=70 vdd=3.0: thd_dbc=-55.19, well_margin_mv=310.1
row thd, met on the schematic: -64 dBc (at most -35) at ss_cold_bcs
row thd_stretch, met on the schematic: -64 dBc (at most -40) at ss_cold_bcs
row well_bias, met on the schematic: 243 mV (at least 0) at ss_cold_bcs
row thd_hot_low_supply, met on the schematic: -55.19 dBc (at most -35) at ss_cold_bcs temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met on the schematic: -55.19 dBc (at most -40) at ss_cold_bcs temp=70 vdd=3.0
row well_bias_hot_low_supply, met on the schematic: 310.1 mV (at least 0) at ss_cold_bcs temp=70 vdd=3.0
```

## well_hf at ss_cold_bcs

Run folder `build/records/crossings/run6`.

```
well_hf ss_cold_bcs: well_margin_mv=155.4..157.6
well_hf ss_cold_bcs temp=70 vdd=3.0: well_margin_mv=219.3..222.3
well_hf ss_cold_bcs bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=153.7..159.3
row well_bias_hf, met on the schematic: 155.4 mV (at least 0) at ss_cold_bcs; 2 values from 155.4 to 157.6
row well_bias_hf_hot_low_supply, met on the schematic: 219.3 mV (at least 0) at ss_cold_bcs temp=70 vdd=3.0; 2 values from 219.3 to 222.3
row well_bias_hf_top_code, met on the schematic: 153.7 mV (at least 0) at ss_cold_bcs bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 153.7 to 159.3
```

## gm_dc at ss_hot_low_wcs

Run folder `build/records/crossings/run7`.

```
gm_dc ss_hot_low_wcs: linear_range_mv=235.74
row linear_range, met on the schematic: 235.74 mV (at least 150) at ss_hot_low_wcs
row linear_range_stretch, met on the schematic: 235.74 mV (at least 200) at ss_hot_low_wcs
```

## pairs at ss_hot_low_wcs

Run folder `build/records/crossings/run8`.

```
pairs ss_hot_low_wcs: width_mv=104.77, spacing_mv=142.31, spacing_over_width=1.358, spacing_spread_pct=3.682
row pair_spacing, met on the schematic: 1.358 (at least 1.2, at most 1.5) at ss_hot_low_wcs
row pair_spacing_spread, met on the schematic: 3.682 % (at most 10) at ss_hot_low_wcs
```

## dac at ss_hot_low_wcs

Run folder `build/records/crossings/run9`.

```
dac ss_hot_low_wcs: dac_low_ratio=0.7429, dac_high_ratio=1.2412, dac_weight_error_pct=0.0626, dac_step_min_lsb=0.9921, dac_ratio_error_pct=0.4052
row trim_low_end, met on the schematic: 0.7429 (at least 0.734, at most 0.766) at ss_hot_low_wcs
row trim_high_end, met on the schematic: 1.2412 (at least 1.234, at most 1.266) at ss_hot_low_wcs
row trim_weights, met on the schematic: 0.0626 % (at most 10) at ss_hot_low_wcs
row trim_monotonic, met on the schematic: 0.9921 (at least 0.5) at ss_hot_low_wcs
row trim_ratio, met on the schematic: 0.4052 % (at most 2) at ss_hot_low_wcs
```

## servo at ss_hot_low_wcs

Run folder `build/records/crossings/run10`.

```
servo ss_hot_low_wcs: vlg_v=0.9, overshoot_pct=0
row servo_stability, met on the schematic: 0 % (at most 10) at ss_hot_low_wcs
row servo_range, met on the schematic: 0.9 V (at least 0.6, at most 1.4) at ss_hot_low_wcs
```

## step at ss_hot_low_wcs

Run folder `build/records/crossings/run11`.

```
step ss_hot_low_wcs: overshoot_pct=4.32
row stability, met on the schematic: 4.32 % (at most 10) at ss_hot_low_wcs
```

## thd at ss_hot_low_wcs

Run folder `build/records/crossings/run12`.

```
thd ss_hot_low_wcs: thd_dbc=-60.2, well_margin_mv=294.5
thd ss_hot_low_wcs temp=70 vdd=3.0: thd_dbc=-60.2, well_margin_mv=294.5
row thd, met on the schematic: -60.2 dBc (at most -35) at ss_hot_low_wcs
row thd_stretch, met on the schematic: -60.2 dBc (at most -40) at ss_hot_low_wcs
row well_bias, met on the schematic: 294.5 mV (at least 0) at ss_hot_low_wcs
row thd_hot_low_supply, met on the schematic: -60.2 dBc (at most -35) at ss_hot_low_wcs temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met on the schematic: -60.2 dBc (at most -40) at ss_hot_low_wcs temp=70 vdd=3.0
row well_bias_hot_low_supply, met on the schematic: 294.5 mV (at least 0) at ss_hot_low_wcs temp=70 vdd=3.0
```

## well_hf at ss_hot_low_wcs

Run folder `build/records/crossings/run13`.

```
well_hf ss_hot_low_wcs: well_margin_mv=203.7..213.7
well_hf ss_hot_low_wcs temp=70 vdd=3.0: well_margin_mv=203.7..213.7
well_hf ss_hot_low_wcs bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=203.2..209.7
row well_bias_hf, met on the schematic: 203.7 mV (at least 0) at ss_hot_low_wcs; 2 values from 203.7 to 213.7
row well_bias_hf_hot_low_supply, met on the schematic: 203.7 mV (at least 0) at ss_hot_low_wcs temp=70 vdd=3.0; 2 values from 203.7 to 213.7
row well_bias_hf_top_code, met on the schematic: 203.2 mV (at least 0) at ss_hot_low_wcs bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 203.2 to 209.7
```

## gm_dc at ff_hot_low_bcs

Run folder `build/records/crossings/run14`.

```
gm_dc ff_hot_low_bcs: linear_range_mv=228.4
row linear_range, met on the schematic: 228.4 mV (at least 150) at ff_hot_low_bcs
row linear_range_stretch, met on the schematic: 228.4 mV (at least 200) at ff_hot_low_bcs
```

## pairs at ff_hot_low_bcs

Run folder `build/records/crossings/run15`.

```
pairs ff_hot_low_bcs: width_mv=101.66, spacing_mv=139.04, spacing_over_width=1.368, spacing_spread_pct=3.468
row pair_spacing, met on the schematic: 1.368 (at least 1.2, at most 1.5) at ff_hot_low_bcs
row pair_spacing_spread, met on the schematic: 3.468 % (at most 10) at ff_hot_low_bcs
```

## dac at ff_hot_low_bcs

Run folder `build/records/crossings/run16`.

```
dac ff_hot_low_bcs: dac_low_ratio=0.7431, dac_high_ratio=1.241, dac_weight_error_pct=0.1681, dac_step_min_lsb=0.9978, dac_ratio_error_pct=0.3793
row trim_low_end, met on the schematic: 0.7431 (at least 0.734, at most 0.766) at ff_hot_low_bcs
row trim_high_end, met on the schematic: 1.241 (at least 1.234, at most 1.266) at ff_hot_low_bcs
row trim_weights, met on the schematic: 0.1681 % (at most 10) at ff_hot_low_bcs
row trim_monotonic, met on the schematic: 0.9978 (at least 0.5) at ff_hot_low_bcs
row trim_ratio, met on the schematic: 0.3793 % (at most 2) at ff_hot_low_bcs
```

## servo at ff_hot_low_bcs

Run folder `build/records/crossings/run17`.

```
servo ff_hot_low_bcs: vlg_v=0.999, overshoot_pct=0
row servo_stability, met on the schematic: 0 % (at most 10) at ff_hot_low_bcs
row servo_range, met on the schematic: 0.999 V (at least 0.6, at most 1.4) at ff_hot_low_bcs
```

## step at ff_hot_low_bcs

Run folder `build/records/crossings/run18`.

```
step ff_hot_low_bcs: overshoot_pct=4.35
row stability, met on the schematic: 4.35 % (at most 10) at ff_hot_low_bcs
```

## thd at ff_hot_low_bcs

Run folder `build/records/crossings/run19`.

```
thd ff_hot_low_bcs: thd_dbc=-63.09, well_margin_mv=337.5
thd ff_hot_low_bcs temp=70 vdd=3.0: thd_dbc=-63.09, well_margin_mv=337.5
row thd, met on the schematic: -63.09 dBc (at most -35) at ff_hot_low_bcs
row thd_stretch, met on the schematic: -63.09 dBc (at most -40) at ff_hot_low_bcs
row well_bias, met on the schematic: 337.5 mV (at least 0) at ff_hot_low_bcs
row thd_hot_low_supply, met on the schematic: -63.09 dBc (at most -35) at ff_hot_low_bcs temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met on the schematic: -63.09 dBc (at most -40) at ff_hot_low_bcs temp=70 vdd=3.0
row well_bias_hot_low_supply, met on the schematic: 337.5 mV (at least 0) at ff_hot_low_bcs temp=70 vdd=3.0
```

## well_hf at ff_hot_low_bcs

Run folder `build/records/crossings/run20`.

```
well_hf ff_hot_low_bcs: well_margin_mv=244.8..246.9
well_hf ff_hot_low_bcs temp=70 vdd=3.0: well_margin_mv=244.8..246.9
well_hf ff_hot_low_bcs bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=242.9..250.9
row well_bias_hf, met on the schematic: 244.8 mV (at least 0) at ff_hot_low_bcs; 2 values from 244.8 to 246.9
row well_bias_hf_hot_low_supply, met on the schematic: 244.8 mV (at least 0) at ff_hot_low_bcs temp=70 vdd=3.0; 2 values from 244.8 to 246.9
row well_bias_hf_top_code, met on the schematic: 242.9 mV (at least 0) at ff_hot_low_bcs bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 242.9 to 250.9
```

## gm_dc at ff_cold_high_wcs

Run folder `build/records/crossings/run21`.

```
gm_dc ff_cold_high_wcs: linear_range_mv=187.73
row linear_range, met on the schematic: 187.73 mV (at least 150) at ff_cold_high_wcs
row linear_range_stretch, missed on the schematic: 187.73 mV (at least 200) at ff_cold_high_wcs
```

## pairs at ff_cold_high_wcs

Run folder `build/records/crossings/run22`.

```
pairs ff_cold_high_wcs: width_mv=80.437, spacing_mv=111.31, spacing_over_width=1.384, spacing_spread_pct=3.041
row pair_spacing, met on the schematic: 1.384 (at least 1.2, at most 1.5) at ff_cold_high_wcs
row pair_spacing_spread, met on the schematic: 3.041 % (at most 10) at ff_cold_high_wcs
```

## dac at ff_cold_high_wcs

Run folder `build/records/crossings/run23`.

```
dac ff_cold_high_wcs: dac_low_ratio=0.7427, dac_high_ratio=1.2414, dac_weight_error_pct=0.0976, dac_step_min_lsb=0.995, dac_ratio_error_pct=0.597
row trim_low_end, met on the schematic: 0.7427 (at least 0.734, at most 0.766) at ff_cold_high_wcs
row trim_high_end, met on the schematic: 1.2414 (at least 1.234, at most 1.266) at ff_cold_high_wcs
row trim_weights, met on the schematic: 0.0976 % (at most 10) at ff_cold_high_wcs
row trim_monotonic, met on the schematic: 0.995 (at least 0.5) at ff_cold_high_wcs
row trim_ratio, met on the schematic: 0.597 % (at most 2) at ff_cold_high_wcs
```

## servo at ff_cold_high_wcs

Run folder `build/records/crossings/run24`.

```
servo ff_cold_high_wcs: vlg_v=0.766, overshoot_pct=0
row servo_stability, met on the schematic: 0 % (at most 10) at ff_cold_high_wcs
row servo_range, met on the schematic: 0.766 V (at least 0.6, at most 1.4) at ff_cold_high_wcs
```

## step at ff_cold_high_wcs

Run folder `build/records/crossings/run25`.

```
step ff_cold_high_wcs: overshoot_pct=4.37
row stability, met on the schematic: 4.37 % (at most 10) at ff_cold_high_wcs
```

## thd at ff_cold_high_wcs

Run folder `build/records/crossings/run26`.

```
thd ff_cold_high_wcs: thd_dbc=-61.57, well_margin_mv=251.7
thd ff_cold_high_wcs temp=70 vdd=3.0: thd_dbc=-61.93, well_margin_mv=321.5
row thd, met on the schematic: -61.57 dBc (at most -35) at ff_cold_high_wcs
row thd_stretch, met on the schematic: -61.57 dBc (at most -40) at ff_cold_high_wcs
row well_bias, met on the schematic: 251.7 mV (at least 0) at ff_cold_high_wcs
row thd_hot_low_supply, met on the schematic: -61.93 dBc (at most -35) at ff_cold_high_wcs temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met on the schematic: -61.93 dBc (at most -40) at ff_cold_high_wcs temp=70 vdd=3.0
row well_bias_hot_low_supply, met on the schematic: 321.5 mV (at least 0) at ff_cold_high_wcs temp=70 vdd=3.0
```

## well_hf at ff_cold_high_wcs

Run folder `build/records/crossings/run27`.

```
well_hf ff_cold_high_wcs: well_margin_mv=162.7..171.3
well_hf ff_cold_high_wcs temp=70 vdd=3.0: well_margin_mv=228.2..238.1
well_hf ff_cold_high_wcs bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=162.9..168.1
row well_bias_hf, met on the schematic: 162.7 mV (at least 0) at ff_cold_high_wcs; 2 values from 162.7 to 171.3
row well_bias_hf_hot_low_supply, met on the schematic: 228.2 mV (at least 0) at ff_cold_high_wcs temp=70 vdd=3.0; 2 values from 228.2 to 238.1
row well_bias_hf_top_code, met on the schematic: 162.9 mV (at least 0) at ff_cold_high_wcs bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 162.9 to 168.1
```

## gm_dc at tt_cold

Run folder `build/records/crossings/run28`.

```
gm_dc tt_cold: linear_range_mv=190.44
row linear_range, met on the schematic: 190.44 mV (at least 150) at tt_cold
row linear_range_stretch, missed on the schematic: 190.44 mV (at least 200) at tt_cold
```

## pairs at tt_cold

Run folder `build/records/crossings/run29`.

```
pairs tt_cold: width_mv=81.527, spacing_mv=112.56, spacing_over_width=1.381, spacing_spread_pct=2.986
row pair_spacing, met on the schematic: 1.381 (at least 1.2, at most 1.5) at tt_cold
row pair_spacing_spread, met on the schematic: 2.986 % (at most 10) at tt_cold
```

## dac at tt_cold

Run folder `build/records/crossings/run30`.

```
dac tt_cold: dac_low_ratio=0.7424, dac_high_ratio=1.2418, dac_weight_error_pct=0.1176, dac_step_min_lsb=0.9944, dac_ratio_error_pct=0.7082
row trim_low_end, met on the schematic: 0.7424 (at least 0.734, at most 0.766) at tt_cold
row trim_high_end, met on the schematic: 1.2418 (at least 1.234, at most 1.266) at tt_cold
row trim_weights, met on the schematic: 0.1176 % (at most 10) at tt_cold
row trim_monotonic, met on the schematic: 0.9944 (at least 0.5) at tt_cold
row trim_ratio, met on the schematic: 0.7082 % (at most 2) at tt_cold
```

## servo at tt_cold

Run folder `build/records/crossings/run31`.

```
servo tt_cold: vlg_v=0.882, overshoot_pct=0
row servo_stability, met on the schematic: 0 % (at most 10) at tt_cold
row servo_range, met on the schematic: 0.882 V (at least 0.6, at most 1.4) at tt_cold
```

## step at tt_cold

Run folder `build/records/crossings/run32`.

```
step tt_cold: overshoot_pct=4.38
row stability, met on the schematic: 4.38 % (at most 10) at tt_cold
```

## thd at tt_cold

Run folder `build/records/crossings/run33`.

```
thd tt_cold: thd_dbc=-62.63, well_margin_mv=246.2
thd tt_cold temp=70 vdd=3.0: thd_dbc=-62.1, well_margin_mv=314.2
row thd, met on the schematic: -62.63 dBc (at most -35) at tt_cold
row thd_stretch, met on the schematic: -62.63 dBc (at most -40) at tt_cold
row well_bias, met on the schematic: 246.2 mV (at least 0) at tt_cold
row thd_hot_low_supply, met on the schematic: -62.1 dBc (at most -35) at tt_cold temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met on the schematic: -62.1 dBc (at most -40) at tt_cold temp=70 vdd=3.0
row well_bias_hot_low_supply, met on the schematic: 314.2 mV (at least 0) at tt_cold temp=70 vdd=3.0
```

## well_hf at tt_cold

Run folder `build/records/crossings/run34`.

```
well_hf tt_cold: well_margin_mv=157.3..163.3
well_hf tt_cold temp=70 vdd=3.0: well_margin_mv=221.5..228.6
well_hf tt_cold bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=159.1..159.7
row well_bias_hf, met on the schematic: 157.3 mV (at least 0) at tt_cold; 2 values from 157.3 to 163.3
row well_bias_hf_hot_low_supply, met on the schematic: 221.5 mV (at least 0) at tt_cold temp=70 vdd=3.0; 2 values from 221.5 to 228.6
row well_bias_hf_top_code, met on the schematic: 159.1 mV (at least 0) at tt_cold bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 159.1 to 159.7
```
