resistors: mid-tap error of the 8-unit rppd test string

VA a 0 {vdd}
VB b 0 0
XR a b t4 0 res_string

.control
op
let tap_error_pct = 100 * ((v(t4) - v(b)) / ((v(a) - v(b)) / 2) - 1)
print tap_error_pct
.endc
.end
