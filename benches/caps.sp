caps: capacitance of group B over group A of the 4+4 cap_cmim test array

* bottom plate driven, each top plate held at AC ground through its own 0 V source,
* so substrate capacitance of BOT does not reach the meters
VB bot 0 dc {vdd} ac 1
VA a 0 dc 0
VBB b 0 dc 0
XC a b bot cap_array

.control
ac lin 1 1meg 1meg
let ca_ff = 1e15 * imag(i(va)) / (2 * pi * 1meg)
let cb_ff = 1e15 * imag(i(vbb)) / (2 * pi * 1meg)
let ratio_error_pct = 100 * (cb_ff / ca_ff - 1)
print ca_ff cb_ff ratio_error_pct
.endc
.end
