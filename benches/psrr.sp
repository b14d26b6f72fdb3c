* psrr: supply rejection at mid code, 1 kHz and 10 kHz
.include host.sp

VDD  vdd 0 DC {vdd} AC 1
IPT  0 ptat 1
VSRC vsrc 0 DC 0.9

.control
ac dec 10 1k 10k
* supply ripple over output ripple, so the figure is positive when the output ripple is the smaller
let psrr_db = db(v(vdd)/v(vout))
meas ac psrr_1k_db find psrr_db at=1k
meas ac psrr_10k_db find psrr_db at=10k
.endc
.end
