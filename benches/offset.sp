* offset: DC from VIN to the follower input, one mismatch sample a run
.include host.sp

VDD  vdd 0 {vdd}
IPT  0 ptat 1
VSRC vsrc 0 0.9

.tran 1u 1m
.meas tran offset_mv avg par('(v(xdut.outf)-v(vin))*1e3') from=0.8m to=1m
.end
