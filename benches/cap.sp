* cap: the drawn 5 pF capacitor, its value at 10 kHz from the current into its top plate

xdut plus 0 palwell_cap
VP plus 0 dc {vdd/2} ac 1

.control
ac lin 1 10k 10k
let cap_pf = abs(imag(i(VP))) / (2 * pi * 10e3) * 1e12
print cap_pf
.endc
.end
