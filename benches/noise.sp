* noise: input-referred noise from 10 Hz to 5 kHz at mid code
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
VSRC vsrc 0 DC 0.9 AC 1

* RHIGH CHECK
* one ladder segment alone; its output noise must be near sqrt(4kTR B), about 10 uV, and never zero
XRCHK rchk 0 0 rhigh w=0.5u l=460u
CCHK  rchk vsrc 1f

* FREQUENCY GRID
* linear, so that 10 Hz and 5 kHz are both points of the sweep. ngspice integrates every noise source
* by a power law between neighbouring points, so the wide first step costs little on the 1/f part;
* 199 points (half the step) moves the total by about 0.1 % (doc/notes/noise-grid.md).
.param points=100
.csparam points={points}

.control
noise v(vout) VSRC lin $&points 10 5k
setplot noise2
let input_noise_uv = inoise_total*1e6
print input_noise_uv
noise v(rchk) VSRC lin $&points 10 5k
setplot noise4
let rhigh_noise_uv = onoise_total*1e6
print rhigh_noise_uv
.endc
.end
