* tones: whole filter from power-up at mid code, then 1 kHz, 20 kHz and 100 kHz tones
.include host.sp

* SUPPLY AND BIAS RAMPS
* IBIAS arrives 200 us after VDD, the slower of the two orders of the response bench
.param tsupply=20u tbias=220u ramp=20u ttone=1m
VDD  vdd 0 PWL(0 0 {tsupply} {vdd})
IPT  0 ptat PWL(0 0 {tbias} 0 {tbias+ramp} 1)

* TONES
* 50 mV each, after the servo and the biquad have settled
VCM  cm 0 PWL(0 0 {tsupply} 0.9)
VLO  lo cm SIN(0 50m 1k {ttone})
VMID mid lo SIN(0 50m 20k {ttone})
VHI  vsrc mid SIN(0 50m 100k {ttone})

* 0.2 us steps at most, 50 to a period of the top tone, whose output lies some 45 dB below the 1 kHz one
.control
save v(vin) v(vout)
set wr_singlescale
set wr_vecnames
tran 0.2u 4m 0 0.2u
wrdata tones.dat v(vin) v(vout)
.endc
.end
