mirrors: output current of the 1:4 hv test mirrors against four times the input, equal drain voltages

VDD vdd 0 {vdd}

* nmos mirror, 10 uA into the diode, output drain held at the input drain
XN dn1 dn2 0 0 mirror_n
IN vdd dn1 10u
EN hn 0 dn1 0 1
VMN hn dn2 0

* pmos mirror, well on the supply
XP dp1 dp2 vdd vdd mirror_p
IP dp1 0 10u
EP hp 0 dp1 0 1
VMP dp2 hp 0

.control
op
let error_n_pct = 100 * (i(vmn) / 40e-6 - 1)
let error_p_pct = 100 * (i(vmp) / 40e-6 - 1)
print error_n_pct error_p_pct
let diode_n_v = v(dn1)
let diode_p_v = v(vdd) - v(dp1)
print diode_n_v diode_p_v
.endc
.end
