op: quiescent supply current and output baseline of the charge amplifier, with the comparator on OUT

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
IBIAS ibias 0 10u
CDET in 0 {cdet}
CLOAD out 0 {cload}
XDUT vdd 0 in out vref vbase ibias csa

* comparator on OUT, its supply through an ammeter
VSTART vstart 0 {vdd*0.6/3.3}
VEND vend 0 {vdd*2.55/3.3}
VEN en 0 {vdd}
ICMP icmp 0 2u
VCMP vdd vcmp 0
CRST rst 0 50f
XCMP vcmp 0 out vstart vend icmp en rst comparator

* the two stable-looking states with OUT at a rail are not solutions, but the
* solver can stall there at fast_cold without a start near the baseline
.nodeset v(in)={vdd*1.2/3.3} v(out)={vdd*2.6/3.3}

.control
op
let idd_ma = -i(vdd) * 1000
let baseline_v = v(out)
let in_v = v(in)
let comparator_ua = i(vcmp) * 1e6
print idd_ma baseline_v in_v comparator_ua
.endc
.end
