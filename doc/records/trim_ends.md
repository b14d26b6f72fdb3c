# Linear range at the trim ends

Written by `python3 benches/records.py trim-ends` on 2026-12-24 16:06 UTC at commit bd62909. gm_dc at codes 0 and 31 at the three corners of signoff/palwell.toml.

Of 6 runs, 0 gave no figure. Each section holds what `signoff sim` printed for one run: the bench's figures, then every row of the configuration that the run judged, with its status.

## gm_dc at typical, code 0

Run folder `build/records/trim-ends/run0`.

```
gm_dc typical bit4=0.0: linear_range_mv=195.7
row linear_range, met on the schematic: 195.7 mV (at least 150) at typical bit4=0.0
row linear_range_stretch, missed on the schematic: 195.7 mV (at least 200) at typical bit4=0.0
```

## gm_dc at typical, code 31

Run folder `build/records/trim-ends/run1`.

```
gm_dc typical bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0: linear_range_mv=211.64
row linear_range, met on the schematic: 211.64 mV (at least 150) at typical bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0
row linear_range_stretch, met on the schematic: 211.64 mV (at least 200) at typical bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0
```

## gm_dc at slow_cold, code 0

Run folder `build/records/trim-ends/run2`.

```
gm_dc slow_cold bit4=0.0: linear_range_mv=184.54
row linear_range, met on the schematic: 184.54 mV (at least 150) at slow_cold bit4=0.0
row linear_range_stretch, missed on the schematic: 184.54 mV (at least 200) at slow_cold bit4=0.0
```

## gm_dc at slow_cold, code 31

Run folder `build/records/trim-ends/run3`.

```
gm_dc slow_cold bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0: linear_range_mv=196.96
row linear_range, met on the schematic: 196.96 mV (at least 150) at slow_cold bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0
row linear_range_stretch, missed on the schematic: 196.96 mV (at least 200) at slow_cold bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0
```

## gm_dc at fast_hot, code 0

Run folder `build/records/trim-ends/run4`.

```
gm_dc fast_hot bit4=0.0: linear_range_mv=214.35
row linear_range, met on the schematic: 214.35 mV (at least 150) at fast_hot bit4=0.0
row linear_range_stretch, met on the schematic: 214.35 mV (at least 200) at fast_hot bit4=0.0
```

## gm_dc at fast_hot, code 31

Run folder `build/records/trim-ends/run5`.

```
gm_dc fast_hot bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0: linear_range_mv=234.91
row linear_range, met on the schematic: 234.91 mV (at least 150) at fast_hot bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0
row linear_range_stretch, met on the schematic: 234.91 mV (at least 200) at fast_hot bit0=1.0 bit1=1.0 bit2=1.0 bit3=1.0 bit4=1.0
```
