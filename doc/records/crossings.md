# Crossing runs

Written by `python3 benches/records.py crossings` on 2026-12-25 09:40 UTC at commit d07ec1d. Each block's shortest bench once at the crossings of the specification's ranges: ss 0 C 3.0 V bcs, ss 70 C 3.0 V wcs, ff 70 C 3.0 V bcs, ff 0 C 3.6 V wcs and tt 0 C 3.3 V, the extra corners of benches/crossings.toml.

Of 35 runs, 0 gave no figure. Each section holds what `signoff sim` printed for one run: the bench's figures, then every row of the configuration that the run judged, with its status.

## gm_dc at ss_cold_bcs

Run folder `build/records/crossings/run0`.

```
gm_dc ss_cold_bcs: linear_range_mv=193.26
row linear_range, met: 193.26 mV (at least 150) at ss_cold_bcs
row linear_range_stretch, missed: 193.26 mV (at least 200) at ss_cold_bcs
```

## pairs at ss_cold_bcs

Run folder `build/records/crossings/run1`.

```
pairs ss_cold_bcs: width_mv=82.692, spacing_mv=113.83, spacing_over_width=1.377, spacing_spread_pct=2.927
row pair_spacing, met: 1.377 (at least 1.2, at most 1.5) at ss_cold_bcs
row pair_spacing_spread, met: 2.927 % (at most 10) at ss_cold_bcs
```

## dac at ss_cold_bcs

Run folder `build/records/crossings/run2`.

```
dac ss_cold_bcs: dac_low_ratio=0.7423, dac_high_ratio=1.2419, dac_weight_error_pct=0.1387, dac_step_min_lsb=0.9938, dac_ratio_error_pct=0.7395
row trim_low_end, met: 0.7423 (at least 0.734, at most 0.766) at ss_cold_bcs
row trim_high_end, met: 1.2419 (at least 1.234, at most 1.266) at ss_cold_bcs
row trim_weights, met: 0.1387 % (at most 10) at ss_cold_bcs
row trim_monotonic, met: 0.9938 (at least 0.5) at ss_cold_bcs
row trim_ratio, met: 0.7395 % (at most 2) at ss_cold_bcs
```

## servo at ss_cold_bcs

Run folder `build/records/crossings/run3`.

```
servo ss_cold_bcs: vlg_v=1.045, overshoot_pct=0
row servo_stability, met: 0 % (at most 10) at ss_cold_bcs
row servo_range, met: 1.045 V (at least 0.6, at most 1.4) at ss_cold_bcs
```

## step at ss_cold_bcs

Run folder `build/records/crossings/run4`.

```
step ss_cold_bcs: overshoot_pct=4.38
row stability, met: 4.38 % (at most 10) at ss_cold_bcs
```

## thd at ss_cold_bcs

Run folder `build/records/crossings/run5`.

```
thd ss_cold_bcs: thd_dbc=-64.16, well_margin_mv=242.7
thd ss_cold_bcs temp=70 vdd=3.0: thd_dbc=-53.57, well_margin_mv=309.7
row thd, met: -64.16 dBc (at most -35) at ss_cold_bcs
row thd_stretch, met: -64.16 dBc (at most -40) at ss_cold_bcs
row well_bias, met: 242.7 mV (at least 0) at ss_cold_bcs
row thd_hot_low_supply, met: -53.57 dBc (at most -35) at ss_cold_bcs temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met: -53.57 dBc (at most -40) at ss_cold_bcs temp=70 vdd=3.0
row well_bias_hot_low_supply, met: 309.7 mV (at least 0) at ss_cold_bcs temp=70 vdd=3.0
```

## well_hf at ss_cold_bcs

Run folder `build/records/crossings/run6`.

```
well_hf ss_cold_bcs: well_margin_mv=154.7..157.6
well_hf ss_cold_bcs temp=70 vdd=3.0: well_margin_mv=218.8..222.3
well_hf ss_cold_bcs bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=153.8..158.1
row well_bias_hf, met: 154.7 mV (at least 0) at ss_cold_bcs; 2 values from 154.7 to 157.6
row well_bias_hf_hot_low_supply, met: 218.8 mV (at least 0) at ss_cold_bcs temp=70 vdd=3.0; 2 values from 218.8 to 222.3
row well_bias_hf_top_code, met: 153.8 mV (at least 0) at ss_cold_bcs bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 153.8 to 158.1
```

## gm_dc at ss_hot_low_wcs

Run folder `build/records/crossings/run7`.

```
gm_dc ss_hot_low_wcs: linear_range_mv=235.72
row linear_range, met: 235.72 mV (at least 150) at ss_hot_low_wcs
row linear_range_stretch, met: 235.72 mV (at least 200) at ss_hot_low_wcs
```

## pairs at ss_hot_low_wcs

Run folder `build/records/crossings/run8`.

```
pairs ss_hot_low_wcs: width_mv=104.77, spacing_mv=142.4, spacing_over_width=1.359, spacing_spread_pct=3.741
row pair_spacing, met: 1.359 (at least 1.2, at most 1.5) at ss_hot_low_wcs
row pair_spacing_spread, met: 3.741 % (at most 10) at ss_hot_low_wcs
```

## dac at ss_hot_low_wcs

Run folder `build/records/crossings/run9`.

```
dac ss_hot_low_wcs: dac_low_ratio=0.7429, dac_high_ratio=1.2412, dac_weight_error_pct=0.063, dac_step_min_lsb=0.9919, dac_ratio_error_pct=0.4051
row trim_low_end, met: 0.7429 (at least 0.734, at most 0.766) at ss_hot_low_wcs
row trim_high_end, met: 1.2412 (at least 1.234, at most 1.266) at ss_hot_low_wcs
row trim_weights, met: 0.063 % (at most 10) at ss_hot_low_wcs
row trim_monotonic, met: 0.9919 (at least 0.5) at ss_hot_low_wcs
row trim_ratio, met: 0.4051 % (at most 2) at ss_hot_low_wcs
```

## servo at ss_hot_low_wcs

Run folder `build/records/crossings/run10`.

```
servo ss_hot_low_wcs: vlg_v=0.915, overshoot_pct=0
row servo_stability, met: 0 % (at most 10) at ss_hot_low_wcs
row servo_range, met: 0.915 V (at least 0.6, at most 1.4) at ss_hot_low_wcs
```

## step at ss_hot_low_wcs

Run folder `build/records/crossings/run11`.

```
step ss_hot_low_wcs: overshoot_pct=4.3
row stability, met: 4.3 % (at most 10) at ss_hot_low_wcs
```

## thd at ss_hot_low_wcs

Run folder `build/records/crossings/run12`.

```
thd ss_hot_low_wcs: thd_dbc=-58.68, well_margin_mv=294.2
thd ss_hot_low_wcs temp=70 vdd=3.0: thd_dbc=-58.68, well_margin_mv=294.2
row thd, met: -58.68 dBc (at most -35) at ss_hot_low_wcs
row thd_stretch, met: -58.68 dBc (at most -40) at ss_hot_low_wcs
row well_bias, met: 294.2 mV (at least 0) at ss_hot_low_wcs
row thd_hot_low_supply, met: -58.68 dBc (at most -35) at ss_hot_low_wcs temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met: -58.68 dBc (at most -40) at ss_hot_low_wcs temp=70 vdd=3.0
row well_bias_hot_low_supply, met: 294.2 mV (at least 0) at ss_hot_low_wcs temp=70 vdd=3.0
```

## well_hf at ss_hot_low_wcs

Run folder `build/records/crossings/run13`.

```
well_hf ss_hot_low_wcs: well_margin_mv=203.2..213.7
well_hf ss_hot_low_wcs temp=70 vdd=3.0: well_margin_mv=203.2..213.7
well_hf ss_hot_low_wcs bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=202.3..209.7
row well_bias_hf, met: 203.2 mV (at least 0) at ss_hot_low_wcs; 2 values from 203.2 to 213.7
row well_bias_hf_hot_low_supply, met: 203.2 mV (at least 0) at ss_hot_low_wcs temp=70 vdd=3.0; 2 values from 203.2 to 213.7
row well_bias_hf_top_code, met: 202.3 mV (at least 0) at ss_hot_low_wcs bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 202.3 to 209.7
```

## gm_dc at ff_hot_low_bcs

Run folder `build/records/crossings/run14`.

```
gm_dc ff_hot_low_bcs: linear_range_mv=228.4
row linear_range, met: 228.4 mV (at least 150) at ff_hot_low_bcs
row linear_range_stretch, met: 228.4 mV (at least 200) at ff_hot_low_bcs
```

## pairs at ff_hot_low_bcs

Run folder `build/records/crossings/run15`.

```
pairs ff_hot_low_bcs: width_mv=101.66, spacing_mv=139.18, spacing_over_width=1.369, spacing_spread_pct=3.576
row pair_spacing, met: 1.369 (at least 1.2, at most 1.5) at ff_hot_low_bcs
row pair_spacing_spread, met: 3.576 % (at most 10) at ff_hot_low_bcs
```

## dac at ff_hot_low_bcs

Run folder `build/records/crossings/run16`.

```
dac ff_hot_low_bcs: dac_low_ratio=0.7431, dac_high_ratio=1.241, dac_weight_error_pct=0.1791, dac_step_min_lsb=0.9978, dac_ratio_error_pct=0.3793
row trim_low_end, met: 0.7431 (at least 0.734, at most 0.766) at ff_hot_low_bcs
row trim_high_end, met: 1.241 (at least 1.234, at most 1.266) at ff_hot_low_bcs
row trim_weights, met: 0.1791 % (at most 10) at ff_hot_low_bcs
row trim_monotonic, met: 0.9978 (at least 0.5) at ff_hot_low_bcs
row trim_ratio, met: 0.3793 % (at most 2) at ff_hot_low_bcs
```

## servo at ff_hot_low_bcs

Run folder `build/records/crossings/run17`.

```
servo ff_hot_low_bcs: vlg_v=1.066, overshoot_pct=0
row servo_stability, met: 0 % (at most 10) at ff_hot_low_bcs
row servo_range, met: 1.066 V (at least 0.6, at most 1.4) at ff_hot_low_bcs
```

## step at ff_hot_low_bcs

Run folder `build/records/crossings/run18`.

```
step ff_hot_low_bcs: overshoot_pct=4.4
row stability, met: 4.4 % (at most 10) at ff_hot_low_bcs
```

## thd at ff_hot_low_bcs

Run folder `build/records/crossings/run19`.

```
thd ff_hot_low_bcs: thd_dbc=-61.4, well_margin_mv=336.9
thd ff_hot_low_bcs temp=70 vdd=3.0: thd_dbc=-61.4, well_margin_mv=336.9
row thd, met: -61.4 dBc (at most -35) at ff_hot_low_bcs
row thd_stretch, met: -61.4 dBc (at most -40) at ff_hot_low_bcs
row well_bias, met: 336.9 mV (at least 0) at ff_hot_low_bcs
row thd_hot_low_supply, met: -61.4 dBc (at most -35) at ff_hot_low_bcs temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met: -61.4 dBc (at most -40) at ff_hot_low_bcs temp=70 vdd=3.0
row well_bias_hot_low_supply, met: 336.9 mV (at least 0) at ff_hot_low_bcs temp=70 vdd=3.0
```

## well_hf at ff_hot_low_bcs

Run folder `build/records/crossings/run20`.

```
well_hf ff_hot_low_bcs: well_margin_mv=244.3..246.9
well_hf ff_hot_low_bcs temp=70 vdd=3.0: well_margin_mv=244.3..246.9
well_hf ff_hot_low_bcs bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=243.1..249.9
row well_bias_hf, met: 244.3 mV (at least 0) at ff_hot_low_bcs; 2 values from 244.3 to 246.9
row well_bias_hf_hot_low_supply, met: 244.3 mV (at least 0) at ff_hot_low_bcs temp=70 vdd=3.0; 2 values from 244.3 to 246.9
row well_bias_hf_top_code, met: 243.1 mV (at least 0) at ff_hot_low_bcs bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 243.1 to 249.9
```

## gm_dc at ff_cold_high_wcs

Run folder `build/records/crossings/run21`.

```
gm_dc ff_cold_high_wcs: linear_range_mv=187.72
row linear_range, met: 187.72 mV (at least 150) at ff_cold_high_wcs
row linear_range_stretch, missed: 187.72 mV (at least 200) at ff_cold_high_wcs
```

## pairs at ff_cold_high_wcs

Run folder `build/records/crossings/run22`.

```
pairs ff_cold_high_wcs: width_mv=80.438, spacing_mv=111.3, spacing_over_width=1.384, spacing_spread_pct=3.041
row pair_spacing, met: 1.384 (at least 1.2, at most 1.5) at ff_cold_high_wcs
row pair_spacing_spread, met: 3.041 % (at most 10) at ff_cold_high_wcs
```

## dac at ff_cold_high_wcs

Run folder `build/records/crossings/run23`.

```
dac ff_cold_high_wcs: dac_low_ratio=0.7427, dac_high_ratio=1.2414, dac_weight_error_pct=0.0898, dac_step_min_lsb=0.995, dac_ratio_error_pct=0.5969
row trim_low_end, met: 0.7427 (at least 0.734, at most 0.766) at ff_cold_high_wcs
row trim_high_end, met: 1.2414 (at least 1.234, at most 1.266) at ff_cold_high_wcs
row trim_weights, met: 0.0898 % (at most 10) at ff_cold_high_wcs
row trim_monotonic, met: 0.995 (at least 0.5) at ff_cold_high_wcs
row trim_ratio, met: 0.5969 % (at most 2) at ff_cold_high_wcs
```

## servo at ff_cold_high_wcs

Run folder `build/records/crossings/run24`.

```
servo ff_cold_high_wcs: vlg_v=0.775, overshoot_pct=0
row servo_stability, met: 0 % (at most 10) at ff_cold_high_wcs
row servo_range, met: 0.775 V (at least 0.6, at most 1.4) at ff_cold_high_wcs
```

## step at ff_cold_high_wcs

Run folder `build/records/crossings/run25`.

```
step ff_cold_high_wcs: overshoot_pct=4.35
row stability, met: 4.35 % (at most 10) at ff_cold_high_wcs
```

## thd at ff_cold_high_wcs

Run folder `build/records/crossings/run26`.

```
thd ff_cold_high_wcs: thd_dbc=-61.64, well_margin_mv=251.4
thd ff_cold_high_wcs temp=70 vdd=3.0: thd_dbc=-61.52, well_margin_mv=321.2
row thd, met: -61.64 dBc (at most -35) at ff_cold_high_wcs
row thd_stretch, met: -61.64 dBc (at most -40) at ff_cold_high_wcs
row well_bias, met: 251.4 mV (at least 0) at ff_cold_high_wcs
row thd_hot_low_supply, met: -61.52 dBc (at most -35) at ff_cold_high_wcs temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met: -61.52 dBc (at most -40) at ff_cold_high_wcs temp=70 vdd=3.0
row well_bias_hot_low_supply, met: 321.2 mV (at least 0) at ff_cold_high_wcs temp=70 vdd=3.0
```

## well_hf at ff_cold_high_wcs

Run folder `build/records/crossings/run27`.

```
well_hf ff_cold_high_wcs: well_margin_mv=162.1..171.2
well_hf ff_cold_high_wcs temp=70 vdd=3.0: well_margin_mv=227.6..238.1
well_hf ff_cold_high_wcs bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=162..168
row well_bias_hf, met: 162.1 mV (at least 0) at ff_cold_high_wcs; 2 values from 162.1 to 171.2
row well_bias_hf_hot_low_supply, met: 227.6 mV (at least 0) at ff_cold_high_wcs temp=70 vdd=3.0; 2 values from 227.6 to 238.1
row well_bias_hf_top_code, met: 162 mV (at least 0) at ff_cold_high_wcs bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 162 to 168
```

## gm_dc at tt_cold

Run folder `build/records/crossings/run28`.

```
gm_dc tt_cold: linear_range_mv=190.44
row linear_range, met: 190.44 mV (at least 150) at tt_cold
row linear_range_stretch, missed: 190.44 mV (at least 200) at tt_cold
```

## pairs at tt_cold

Run folder `build/records/crossings/run29`.

```
pairs tt_cold: width_mv=81.527, spacing_mv=112.56, spacing_over_width=1.381, spacing_spread_pct=2.986
row pair_spacing, met: 1.381 (at least 1.2, at most 1.5) at tt_cold
row pair_spacing_spread, met: 2.986 % (at most 10) at tt_cold
```

## dac at tt_cold

Run folder `build/records/crossings/run30`.

```
dac tt_cold: dac_low_ratio=0.7424, dac_high_ratio=1.2418, dac_weight_error_pct=0.1171, dac_step_min_lsb=0.9944, dac_ratio_error_pct=0.708
row trim_low_end, met: 0.7424 (at least 0.734, at most 0.766) at tt_cold
row trim_high_end, met: 1.2418 (at least 1.234, at most 1.266) at tt_cold
row trim_weights, met: 0.1171 % (at most 10) at tt_cold
row trim_monotonic, met: 0.9944 (at least 0.5) at tt_cold
row trim_ratio, met: 0.708 % (at most 2) at tt_cold
```

## servo at tt_cold

Run folder `build/records/crossings/run31`.

```
servo tt_cold: vlg_v=0.898, overshoot_pct=0
row servo_stability, met: 0 % (at most 10) at tt_cold
row servo_range, met: 0.898 V (at least 0.6, at most 1.4) at tt_cold
```

## step at tt_cold

Run folder `build/records/crossings/run32`.

```
step tt_cold: overshoot_pct=4.35
row stability, met: 4.35 % (at most 10) at tt_cold
```

## thd at tt_cold

Run folder `build/records/crossings/run33`.

```
thd tt_cold: thd_dbc=-62.69, well_margin_mv=245.9
thd tt_cold temp=70 vdd=3.0: thd_dbc=-60.66, well_margin_mv=313.9
row thd, met: -62.69 dBc (at most -35) at tt_cold
row thd_stretch, met: -62.69 dBc (at most -40) at tt_cold
row well_bias, met: 245.9 mV (at least 0) at tt_cold
row thd_hot_low_supply, met: -60.66 dBc (at most -35) at tt_cold temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met: -60.66 dBc (at most -40) at tt_cold temp=70 vdd=3.0
row well_bias_hot_low_supply, met: 313.9 mV (at least 0) at tt_cold temp=70 vdd=3.0
```

## well_hf at tt_cold

Run folder `build/records/crossings/run34`.

```
well_hf tt_cold: well_margin_mv=156.6..163.3
well_hf tt_cold temp=70 vdd=3.0: well_margin_mv=220.9..228.6
well_hf tt_cold bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=158..159.7
row well_bias_hf, met: 156.6 mV (at least 0) at tt_cold; 2 values from 156.6 to 163.3
row well_bias_hf_hot_low_supply, met: 220.9 mV (at least 0) at tt_cold temp=70 vdd=3.0; 2 values from 220.9 to 228.6
row well_bias_hf_top_code, met: 158 mV (at least 0) at tt_cold bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 158 to 159.7
```
