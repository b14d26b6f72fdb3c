# Linear range at the trim ends

Written by `python3 benches/records.py trim-ends` on 2026-12-24 04:22 UTC at commit f19c6ec. gm_dc at codes 0 and 31 at the three corners of signoff/palwell.toml.

Of 6 runs, 0 gave no figure. Each section holds what `signoff sim` printed for one run: the bench's figures, then every row of the configuration that the run judged, with its status.

## gm_dc at typical, code 0

```
gm_dc typical bit4=0.0: linear_range_mv=179.92
row linear_range, met on the schematic: 179.92 mV (at least 150) at typical bit4=0.0
row linear_range_stretch, missed on the schematic: 179.92 mV (at least 200) at typical bit4=0.0
```

## gm_dc at typical, code 31

```
gm_dc typical bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0: linear_range_mv=192.63
row linear_range, met on the schematic: 192.63 mV (at least 150) at typical bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0
row linear_range_stretch, missed on the schematic: 192.63 mV (at least 200) at typical bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0
```

## gm_dc at slow_cold, code 0

```
gm_dc slow_cold bit4=0.0: linear_range_mv=169.23
row linear_range, met on the schematic: 169.23 mV (at least 150) at slow_cold bit4=0.0
row linear_range_stretch, missed on the schematic: 169.23 mV (at least 200) at slow_cold bit4=0.0
```

## gm_dc at slow_cold, code 31

```
gm_dc slow_cold bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0: linear_range_mv=179.66
row linear_range, met on the schematic: 179.66 mV (at least 150) at slow_cold bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0
row linear_range_stretch, missed on the schematic: 179.66 mV (at least 200) at slow_cold bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0
```

## gm_dc at fast_hot, code 0

```
gm_dc fast_hot bit4=0.0: linear_range_mv=197.5
row linear_range, met on the schematic: 197.5 mV (at least 150) at fast_hot bit4=0.0
row linear_range_stretch, missed on the schematic: 197.5 mV (at least 200) at fast_hot bit4=0.0
```

## gm_dc at fast_hot, code 31

```
gm_dc fast_hot bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0: linear_range_mv=213.4
row linear_range, met on the schematic: 213.4 mV (at least 150) at fast_hot bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0
row linear_range_stretch, met on the schematic: 213.4 mV (at least 200) at fast_hot bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0
```
