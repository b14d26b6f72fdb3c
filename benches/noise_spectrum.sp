* noise_spectrum: input-referred noise density from 10 Hz to 20 kHz at mid code
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
VSRC vsrc 0 DC 0.9 AC 1

.control
noise v(vout) VSRC dec 20 10 20k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.dat inoise_spectrum
noise v(vout) VSRC lin 1 1k 1k
setplot noise3
let noise_density_1k_nv = inoise_spectrum*1e9
print noise_density_1k_nv
.endc
.end
