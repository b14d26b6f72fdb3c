* trim_steps: every code step of the VBT and VBQ branches, VBN from 100 nA in a copy of the bias diode

VDD  vdd 0 {vdd}
IB   0 vbn 100n
XNB  vbn vbn 0 0 sg13_hv_nmos w=27.5u l=10u ng=55

* Both lines are held a typical diode drop below VDD, so each source carries its branch current less the
* fixed current of the diode stack, which the differences between codes remove.
VBT  vdd vbt 1.3
VBQ  vdd vbq 1.3

* TRIM PINS
* the code is swept as a voltage, 0.25 above each integer so that floor() never lands on a step
VCODE code 0 0
BT4  trim4 0 V = v(vdd) * floor((v(code) + 0.25) / 16)
BT3  trim3 0 V = v(vdd) * (floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16))
BT2  trim2 0 V = v(vdd) * (floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8))
BT1  trim1 0 V = v(vdd) * (floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4))
BT0  trim0 0 V = v(vdd) * (floor(v(code) + 0.25) - 2 * floor((v(code) + 0.25) / 2))

xdut vbn trim4 trim3 trim2 trim1 trim0 vbt vbq vdd 0 palwell_trim

.control
* diode currents alone, with the branches off
alter IB dc = 0
op
let off_t = i(VBT)
let off_q = i(VBQ)
alter IB dc = 100n
dc VCODE 0 31 1
let line_t = i(VBT)
let line_q = i(VBQ)
let lsb_t = (line_t[31] - line_t[0]) / 31
let lsb_q = (line_q[31] - line_q[0]) / 31
let step_t = (line_t[1,31] - line_t[0,30]) / lsb_t
let step_q = (line_q[1,31] - line_q[0,30]) / lsb_q
let error_t = vecmax(abs(step_t - 1))
let error_q = vecmax(abs(step_q - 1))
let trim_dnl_lsb = (error_t + error_q + abs(error_t - error_q)) / 2
let trim_step_pct = 100 * lsb_t / (line_t[16] - op1.off_t)
let trim_line_ratio = (line_q[16] - op1.off_q) / (line_t[16] - op1.off_t)
print trim_dnl_lsb trim_step_pct trim_line_ratio
.endc
.end
