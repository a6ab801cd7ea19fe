op: quiescent supply current and output baseline of the charge amplifier

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
IBIAS ibias 0 10u
CDET in 0 {cdet}
CLOAD out 0 {cload}
XDUT vdd 0 in out vref vbase ibias csa

* the two stable-looking states with OUT at a rail are not solutions, but the
* solver can stall there at fast_cold without a start near the baseline
.nodeset v(in)={vdd*1.2/3.3} v(out)={vdd*2.6/3.3}

.control
op
let idd_ma = -i(vdd) * 1000
let baseline_v = v(out)
let in_v = v(in)
print idd_ma baseline_v in_v
.endc
.end
