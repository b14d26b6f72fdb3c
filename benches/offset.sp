* offset: DC from VIN to VOUT, one mismatch sample a run, and the output follower's shift
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
VSRC vsrc 0 0.9

* the row takes the sigma over the samples, so the follower's mean shift drops out and its mismatch stays
.tran 1u 1m
.meas tran offset_mv avg par('(v(vout)-v(vin))*1e3') from=0.8m to=1m
.meas tran follower_shift_mv avg par('(v(vout)-v(xdut.outf))*1e3') from=0.8m to=1m
.end
