* gain: small-signal gain from VIN to VOUT at 1 Hz, 1 kHz, 20 kHz and 100 kHz, mid code
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
VSRC vsrc 0 DC 0.9 AC 1

* 1 Hz stands for DC: the corner is more than three decades above it
.control
ac lin 1 1 1
let gain_dc_db = db(v(vout)/v(vin))
print gain_dc_db
ac lin 1 1k 1k
let gain_1k_db = db(v(vout)/v(vin))
print gain_1k_db
ac lin 1 20k 20k
let gain_20k_db = db(v(vout)/v(vin))
print gain_20k_db
ac lin 1 100k 100k
let gain_100k_db = db(v(vout)/v(vin))
print gain_100k_db
.endc
.end
