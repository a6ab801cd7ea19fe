pairs: input offset of the hv test pairs at a 20 uA tail

VDD vdd 0 {vdd}

* nmos pair, resistor loads, offset nulled by an ideal loop
XN dn1 dn2 gn1 gn2 sn 0 pair_n
IN sn 0 20u
RN1 vdd dn1 50k
RN2 vdd dn2 50k
VGN gn1 0 1.65
EN gn2 gn1 dn2 dn1 1000

* pmos pair, well tied to its sources
XP dp1 dp2 gp1 gp2 sp sp pair_p
IP vdd sp 20u
RP1 dp1 0 50k
RP2 dp2 0 50k
VGP gp1 0 1.2
EP gp2 gp1 dp2 dp1 1000

.control
op
let offset_n_mv = 1000 * (v(gn2) - v(gn1))
let offset_p_mv = 1000 * (v(gp2) - v(gp1))
print offset_n_mv offset_p_mv
.endc
.end
