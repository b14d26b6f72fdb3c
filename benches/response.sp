* response: whole filter from power-up at mid code, 1 kHz and 20 kHz tones
.include host.sp

* SUPPLY AND BIAS RAMP
VDD  vdd 0 PWL(0 0 20u {vdd})
IPT  0 ptat PWL(0 0 20u 1)

* TONES
* 50 mV each from 1 ms, after the servo and the biquad have settled
VCM  cm 0 PWL(0 0 20u 0.9)
VLO  lo cm SIN(0 50m 1k 1m)
VHI  vsrc lo SIN(0 50m 20k 1m)

.control
save v(vin) v(vout)
tran 0.5u 4m 0 1u
set wr_singlescale
set wr_vecnames
wrdata response.dat v(vin) v(vout)
.endc
.end
