* noise: input-referred noise from 10 Hz to 5 kHz at mid code
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
VSRC vsrc 0 DC 0.9 AC 1

* RHIGH CHECK
* one ladder segment alone; its output noise must be near sqrt(4kTR B), about 10 uV, and never zero
XRCHK rchk 0 0 rhigh w=0.5u l=460u
CCHK  rchk vsrc 1f

.control
noise v(vout) VSRC dec 20 10 5k
setplot noise2
let input_noise_uv = inoise_total*1e6
print input_noise_uv
noise v(rchk) VSRC dec 20 10 5k
setplot noise4
let rhigh_noise_uv = onoise_total*1e6
print rhigh_noise_uv
.endc
.end
