# Crossing runs

Written by `python3 benches/records.py crossings` on 2026-12-24 04:35 UTC at commit f19c6ec-dirty. Each block's shortest bench once at the crossings of the specification's ranges: ss 0 C 3.0 V bcs, ss 70 C 3.0 V wcs, ff 70 C 3.0 V bcs, ff 0 C 3.6 V wcs and tt 0 C 3.3 V, the extra corners of benches/crossings.toml.

Of 35 runs, 0 gave no figure. Each section holds what `signoff sim` printed for one run: the bench's figures, then every row of the configuration that the run judged, with its status.

## gm_dc at ss_cold_bcs

```
gm_dc ss_cold_bcs: linear_range_mv=175.82
row linear_range, met on the schematic: 175.82 mV (at least 150) at ss_cold_bcs
row linear_range_stretch, missed on the schematic: 175.82 mV (at least 200) at ss_cold_bcs
```

## pairs at ss_cold_bcs

```
pairs ss_cold_bcs: width_mv=79.221, spacing_mv=106.03, spacing_over_width=1.338, spacing_spread_pct=2.787
```

## dac at ss_cold_bcs

```
dac ss_cold_bcs: dac_low_ratio=0.7439, dac_high_ratio=1.2402, dac_weight_error_pct=0.0526, dac_step_min_lsb=0.9937, dac_ratio_error_pct=0.0385
row trim_low_end, met on the schematic: 0.7439 (at least 0.734, at most 0.766) at ss_cold_bcs
row trim_high_end, met on the schematic: 1.2402 (at least 1.234, at most 1.266) at ss_cold_bcs
row trim_weights, met on the schematic: 0.0526 % (at most 10) at ss_cold_bcs
row trim_monotonic, met on the schematic: 0.9937 (at least 0.5) at ss_cold_bcs
row trim_ratio, met on the schematic: 0.0385 % (at most 2) at ss_cold_bcs
```

## servo at ss_cold_bcs

```
servo ss_cold_bcs: vlg_v=0.99, overshoot_pct=0
row servo_stability, met on the schematic: 0 % (at most 10) at ss_cold_bcs
row servo_range, met on the schematic: 0.99 V (at least 0.6, at most 1.4) at ss_cold_bcs
```

## step at ss_cold_bcs

```
step ss_cold_bcs: overshoot_pct=4.38
row stability, met on the schematic: 4.38 % (at most 10) at ss_cold_bcs
```

## thd at ss_cold_bcs

```
thd ss_cold_bcs: thd_dbc=-63.98, well_margin_mv=228.9
thd ss_cold_bcs temp=70 vdd=3.0: thd_dbc=-64.45, well_margin_mv=291.3
row thd, met on the schematic: -63.98 dBc (at most -35) at ss_cold_bcs
row thd_stretch, met on the schematic: -63.98 dBc (at most -40) at ss_cold_bcs
row well_bias, met on the schematic: 228.9 mV (at least 0) at ss_cold_bcs
row thd_hot_low_supply, met on the schematic: -64.45 dBc (at most -35) at ss_cold_bcs temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met on the schematic: -64.45 dBc (at most -40) at ss_cold_bcs temp=70 vdd=3.0
row well_bias_hot_low_supply, met on the schematic: 291.3 mV (at least 0) at ss_cold_bcs temp=70 vdd=3.0
```

## well_hf at ss_cold_bcs

```
well_hf ss_cold_bcs: well_margin_mv=144.8..145.2
well_hf ss_cold_bcs temp=70 vdd=3.0: well_margin_mv=202.9..204.8
well_hf ss_cold_bcs bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=140.7..147.6
row well_bias_hf, met on the schematic: 144.8 mV (at least 0) at ss_cold_bcs; 2 values from 144.8 to 145.2
row well_bias_hf_hot_low_supply, met on the schematic: 202.9 mV (at least 0) at ss_cold_bcs temp=70 vdd=3.0; 2 values from 202.9 to 204.8
row well_bias_hf_top_code, met on the schematic: 140.7 mV (at least 0) at ss_cold_bcs bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 140.7 to 147.6
```

## gm_dc at ss_hot_low_wcs

```
gm_dc ss_hot_low_wcs: linear_range_mv=213.79
row linear_range, met on the schematic: 213.79 mV (at least 150) at ss_hot_low_wcs
row linear_range_stretch, met on the schematic: 213.79 mV (at least 200) at ss_hot_low_wcs
```

## pairs at ss_hot_low_wcs

```
pairs ss_hot_low_wcs: width_mv=100.21, spacing_mv=133.13, spacing_over_width=1.329, spacing_spread_pct=3.288
```

## dac at ss_hot_low_wcs

```
dac ss_hot_low_wcs: dac_low_ratio=0.7438, dac_high_ratio=1.2403, dac_weight_error_pct=0.0627, dac_step_min_lsb=0.992, dac_ratio_error_pct=0.0416
row trim_low_end, met on the schematic: 0.7438 (at least 0.734, at most 0.766) at ss_hot_low_wcs
row trim_high_end, met on the schematic: 1.2403 (at least 1.234, at most 1.266) at ss_hot_low_wcs
row trim_weights, met on the schematic: 0.0627 % (at most 10) at ss_hot_low_wcs
row trim_monotonic, met on the schematic: 0.992 (at least 0.5) at ss_hot_low_wcs
row trim_ratio, met on the schematic: 0.0416 % (at most 2) at ss_hot_low_wcs
```

## servo at ss_hot_low_wcs

```
servo ss_hot_low_wcs: vlg_v=0.865, overshoot_pct=0
row servo_stability, met on the schematic: 0 % (at most 10) at ss_hot_low_wcs
row servo_range, met on the schematic: 0.865 V (at least 0.6, at most 1.4) at ss_hot_low_wcs
```

## step at ss_hot_low_wcs

```
step ss_hot_low_wcs: overshoot_pct=4.33
row stability, met on the schematic: 4.33 % (at most 10) at ss_hot_low_wcs
```

## thd at ss_hot_low_wcs

```
thd ss_hot_low_wcs: thd_dbc=-61.79, well_margin_mv=276.2
thd ss_hot_low_wcs temp=70 vdd=3.0: thd_dbc=-61.79, well_margin_mv=276.2
row thd, met on the schematic: -61.79 dBc (at most -35) at ss_hot_low_wcs
row thd_stretch, met on the schematic: -61.79 dBc (at most -40) at ss_hot_low_wcs
row well_bias, met on the schematic: 276.2 mV (at least 0) at ss_hot_low_wcs
row thd_hot_low_supply, met on the schematic: -61.79 dBc (at most -35) at ss_hot_low_wcs temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met on the schematic: -61.79 dBc (at most -40) at ss_hot_low_wcs temp=70 vdd=3.0
row well_bias_hot_low_supply, met on the schematic: 276.2 mV (at least 0) at ss_hot_low_wcs temp=70 vdd=3.0
```

## well_hf at ss_hot_low_wcs

```
well_hf ss_hot_low_wcs: well_margin_mv=188.4..196.4
well_hf ss_hot_low_wcs temp=70 vdd=3.0: well_margin_mv=188.4..196.4
well_hf ss_hot_low_wcs bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=186.7..191.4
row well_bias_hf, met on the schematic: 188.4 mV (at least 0) at ss_hot_low_wcs; 2 values from 188.4 to 196.4
row well_bias_hf_hot_low_supply, met on the schematic: 188.4 mV (at least 0) at ss_hot_low_wcs temp=70 vdd=3.0; 2 values from 188.4 to 196.4
row well_bias_hf_top_code, met on the schematic: 186.7 mV (at least 0) at ss_hot_low_wcs bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 186.7 to 191.4
```

## gm_dc at ff_hot_low_bcs

```
gm_dc ff_hot_low_bcs: linear_range_mv=207.16
row linear_range, met on the schematic: 207.16 mV (at least 150) at ff_hot_low_bcs
row linear_range_stretch, met on the schematic: 207.16 mV (at least 200) at ff_hot_low_bcs
```

## pairs at ff_hot_low_bcs

```
pairs ff_hot_low_bcs: width_mv=97.346, spacing_mv=129.97, spacing_over_width=1.335, spacing_spread_pct=3.159
```

## dac at ff_hot_low_bcs

```
dac ff_hot_low_bcs: dac_low_ratio=0.7439, dac_high_ratio=1.2401, dac_weight_error_pct=0.0751, dac_step_min_lsb=0.9975, dac_ratio_error_pct=0.049
row trim_low_end, met on the schematic: 0.7439 (at least 0.734, at most 0.766) at ff_hot_low_bcs
row trim_high_end, met on the schematic: 1.2401 (at least 1.234, at most 1.266) at ff_hot_low_bcs
row trim_weights, met on the schematic: 0.0751 % (at most 10) at ff_hot_low_bcs
row trim_monotonic, met on the schematic: 0.9975 (at least 0.5) at ff_hot_low_bcs
row trim_ratio, met on the schematic: 0.049 % (at most 2) at ff_hot_low_bcs
```

## servo at ff_hot_low_bcs

```
servo ff_hot_low_bcs: vlg_v=0.967, overshoot_pct=0
row servo_stability, met on the schematic: 0 % (at most 10) at ff_hot_low_bcs
row servo_range, met on the schematic: 0.967 V (at least 0.6, at most 1.4) at ff_hot_low_bcs
```

## step at ff_hot_low_bcs

```
step ff_hot_low_bcs: overshoot_pct=4.36
row stability, met on the schematic: 4.36 % (at most 10) at ff_hot_low_bcs
```

## thd at ff_hot_low_bcs

```
thd ff_hot_low_bcs: thd_dbc=-64.61, well_margin_mv=316
thd ff_hot_low_bcs temp=70 vdd=3.0: thd_dbc=-64.61, well_margin_mv=316
row thd, met on the schematic: -64.61 dBc (at most -35) at ff_hot_low_bcs
row thd_stretch, met on the schematic: -64.61 dBc (at most -40) at ff_hot_low_bcs
row well_bias, met on the schematic: 316 mV (at least 0) at ff_hot_low_bcs
row thd_hot_low_supply, met on the schematic: -64.61 dBc (at most -35) at ff_hot_low_bcs temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met on the schematic: -64.61 dBc (at most -40) at ff_hot_low_bcs temp=70 vdd=3.0
row well_bias_hot_low_supply, met on the schematic: 316 mV (at least 0) at ff_hot_low_bcs temp=70 vdd=3.0
```

## well_hf at ff_hot_low_bcs

```
well_hf ff_hot_low_bcs: well_margin_mv=225.9..227
well_hf ff_hot_low_bcs temp=70 vdd=3.0: well_margin_mv=225.9..227
well_hf ff_hot_low_bcs bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=221.9..230.2
row well_bias_hf, met on the schematic: 225.9 mV (at least 0) at ff_hot_low_bcs; 2 values from 225.9 to 227
row well_bias_hf_hot_low_supply, met on the schematic: 225.9 mV (at least 0) at ff_hot_low_bcs temp=70 vdd=3.0; 2 values from 225.9 to 227
row well_bias_hf_top_code, met on the schematic: 221.9 mV (at least 0) at ff_hot_low_bcs bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 221.9 to 230.2
```

## gm_dc at ff_cold_high_wcs

```
gm_dc ff_cold_high_wcs: linear_range_mv=170.8
row linear_range, met on the schematic: 170.8 mV (at least 150) at ff_cold_high_wcs
row linear_range_stretch, missed on the schematic: 170.8 mV (at least 200) at ff_cold_high_wcs
```

## pairs at ff_cold_high_wcs

```
pairs ff_cold_high_wcs: width_mv=77.151, spacing_mv=103.72, spacing_over_width=1.344, spacing_spread_pct=2.89
```

## dac at ff_cold_high_wcs

```
dac ff_cold_high_wcs: dac_low_ratio=0.7443, dac_high_ratio=1.2397, dac_weight_error_pct=0.0937, dac_step_min_lsb=0.995, dac_ratio_error_pct=0.1719
row trim_low_end, met on the schematic: 0.7443 (at least 0.734, at most 0.766) at ff_cold_high_wcs
row trim_high_end, met on the schematic: 1.2397 (at least 1.234, at most 1.266) at ff_cold_high_wcs
row trim_weights, met on the schematic: 0.0937 % (at most 10) at ff_cold_high_wcs
row trim_monotonic, met on the schematic: 0.995 (at least 0.5) at ff_cold_high_wcs
row trim_ratio, met on the schematic: 0.1719 % (at most 2) at ff_cold_high_wcs
```

## servo at ff_cold_high_wcs

```
servo ff_cold_high_wcs: vlg_v=0.738, overshoot_pct=0
row servo_stability, met on the schematic: 0 % (at most 10) at ff_cold_high_wcs
row servo_range, met on the schematic: 0.738 V (at least 0.6, at most 1.4) at ff_cold_high_wcs
```

## step at ff_cold_high_wcs

```
step ff_cold_high_wcs: overshoot_pct=4.36
row stability, met on the schematic: 4.36 % (at most 10) at ff_cold_high_wcs
```

## thd at ff_cold_high_wcs

```
thd ff_cold_high_wcs: thd_dbc=-61.52, well_margin_mv=236.2
thd ff_cold_high_wcs temp=70 vdd=3.0: thd_dbc=-61.81, well_margin_mv=300.7
row thd, met on the schematic: -61.52 dBc (at most -35) at ff_cold_high_wcs
row thd_stretch, met on the schematic: -61.52 dBc (at most -40) at ff_cold_high_wcs
row well_bias, met on the schematic: 236.2 mV (at least 0) at ff_cold_high_wcs
row thd_hot_low_supply, met on the schematic: -61.81 dBc (at most -35) at ff_cold_high_wcs temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met on the schematic: -61.81 dBc (at most -40) at ff_cold_high_wcs temp=70 vdd=3.0
row well_bias_hot_low_supply, met on the schematic: 300.7 mV (at least 0) at ff_cold_high_wcs temp=70 vdd=3.0
```

## well_hf at ff_cold_high_wcs

```
well_hf ff_cold_high_wcs: well_margin_mv=151.2..157.1
well_hf ff_cold_high_wcs temp=70 vdd=3.0: well_margin_mv=210.4..218.4
well_hf ff_cold_high_wcs bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=150.7..153.1
row well_bias_hf, met on the schematic: 151.2 mV (at least 0) at ff_cold_high_wcs; 2 values from 151.2 to 157.1
row well_bias_hf_hot_low_supply, met on the schematic: 210.4 mV (at least 0) at ff_cold_high_wcs temp=70 vdd=3.0; 2 values from 210.4 to 218.4
row well_bias_hf_top_code, met on the schematic: 150.7 mV (at least 0) at ff_cold_high_wcs bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 150.7 to 153.1
```

## gm_dc at tt_cold

```
gm_dc tt_cold: linear_range_mv=173.27
row linear_range, met on the schematic: 173.27 mV (at least 150) at tt_cold
row linear_range_stretch, missed on the schematic: 173.27 mV (at least 200) at tt_cold
```

## pairs at tt_cold

```
pairs tt_cold: width_mv=78.16, spacing_mv=104.87, spacing_over_width=1.342, spacing_spread_pct=2.84
```

## dac at tt_cold

```
dac tt_cold: dac_low_ratio=0.744, dac_high_ratio=1.24, dac_weight_error_pct=0.0578, dac_step_min_lsb=0.9943, dac_ratio_error_pct=0.075
row trim_low_end, met on the schematic: 0.744 (at least 0.734, at most 0.766) at tt_cold
row trim_high_end, met on the schematic: 1.24 (at least 1.234, at most 1.266) at tt_cold
row trim_weights, met on the schematic: 0.0578 % (at most 10) at tt_cold
row trim_monotonic, met on the schematic: 0.9943 (at least 0.5) at tt_cold
row trim_ratio, met on the schematic: 0.075 % (at most 2) at tt_cold
```

## servo at tt_cold

```
servo tt_cold: vlg_v=0.857, overshoot_pct=0
row servo_stability, met on the schematic: 0 % (at most 10) at tt_cold
row servo_range, met on the schematic: 0.857 V (at least 0.6, at most 1.4) at tt_cold
```

## step at tt_cold

```
step tt_cold: overshoot_pct=4.36
row stability, met on the schematic: 4.36 % (at most 10) at tt_cold
```

## thd at tt_cold

```
thd tt_cold: thd_dbc=-62.53, well_margin_mv=231.5
thd tt_cold temp=70 vdd=3.0: thd_dbc=-63.02, well_margin_mv=294.5
row thd, met on the schematic: -62.53 dBc (at most -35) at tt_cold
row thd_stretch, met on the schematic: -62.53 dBc (at most -40) at tt_cold
row well_bias, met on the schematic: 231.5 mV (at least 0) at tt_cold
row thd_hot_low_supply, met on the schematic: -63.02 dBc (at most -35) at tt_cold temp=70 vdd=3.0
row thd_hot_low_supply_stretch, met on the schematic: -63.02 dBc (at most -40) at tt_cold temp=70 vdd=3.0
row well_bias_hot_low_supply, met on the schematic: 294.5 mV (at least 0) at tt_cold temp=70 vdd=3.0
```

## well_hf at tt_cold

```
well_hf tt_cold: well_margin_mv=146.3..150
well_hf tt_cold temp=70 vdd=3.0: well_margin_mv=204.6..210.1
well_hf tt_cold bit0=1 bit1=1 bit2=1 bit3=1: well_margin_mv=145.8..147.3
row well_bias_hf, met on the schematic: 146.3 mV (at least 0) at tt_cold; 2 values from 146.3 to 150
row well_bias_hf_hot_low_supply, met on the schematic: 204.6 mV (at least 0) at tt_cold temp=70 vdd=3.0; 2 values from 204.6 to 210.1
row well_bias_hf_top_code, met on the schematic: 145.8 mV (at least 0) at tt_cold bit0=1 bit1=1 bit2=1 bit3=1; 2 values from 145.8 to 147.3
```
