op: quiescent supply current and output baseline of the charge amplifier, with the comparator and the sink beside it

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
IBIAS ibias 0 10u
CDET in 0 {cdet}
CLOAD out 0 {cload}
XDUT vdd 0 in out vref vbase ibias csa

* the range booster at rest beside the amplifier: the comparator on OUT and the sink on IN, each
* with its supply through an ammeter
VSTART vstart 0 {vdd*0.6/3.3}
VEND vend 0 {vdd*2.55/3.3}
VSET vset 0 {vdd*0.3/3.3}
* the enable is held low: with it high, .op finds no solution through the reset loop
VEN en 0 0
ICMP icmp 0 2u
ISNK isnk 0 2u
VCMP vdd vcmp 0
VSNK vdd vsnk 0
XCMP vcmp 0 out vstart vend icmp en rst comparator
XSNK vsnk 0 in vref vset isnk rst dump sink

* the two stable-looking states with OUT at a rail are not solutions, but the
* solver can stall there at fast_cold without a start near the baseline
.nodeset v(in)={vdd*1.2/3.3} v(out)={vdd*2.6/3.3} v(dump)={vdd*1.2/3.3}

.control
op
let idd_ma = -i(vdd) * 1000
let baseline_v = v(out)
let in_v = v(in)
let comparator_ua = i(vcmp) * 1e6
let sink_ua = i(vsnk) * 1e6
let rst_v = v(rst)
print idd_ma baseline_v in_v comparator_ua sink_ua rst_v
.endc
.end
