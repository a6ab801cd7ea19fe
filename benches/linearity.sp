linearity: OUT step at 300 ns for charges from 0.1 to 1.5 pC, fitted by rapid_reset.linearity

* six charges in CI, sixteen in the full form (--at points=16)
.param points=6
.param qin=0.1p
.csparam count={points}
.param tstart=50n

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
IBIAS ibias 0 10u
CDET in 0 {cdet}
CLOAD out 0 {cload}
IQ 0 in pulse(0 {qin/1n} {tstart} 0.1n 0.1n 0.9n 1)
XDUT vdd 0 in out vref vbase ibias csa

* the range booster at rest beside the amplifier: the comparator on OUT and the sink on IN
VSTART vstart 0 {vdd*0.6/3.3}
VEND vend 0 {vdd*2.55/3.3}
VSET vset 0 {vdd*0.3/3.3}
* the enable rises after the operating point, so the latch starts cleared
VEN en 0 pwl(0 0 10n 0 20n {vdd})
ICMP icmp 0 2u
ISNK isnk 0 2u
XCMP vdd 0 out vstart vend icmp en rst comparator
XSNK vdd 0 in vref vset isnk rst dump sink
.nodeset v(in)={vdd*1.2/3.3} v(out)={vdd*2.6/3.3} v(dump)={vdd*1.2/3.3}

.control
shell rm -f linearity.txt
let index = 0
while index < count
  let charge = 0.1e-12 + index * 1.4e-12 / (count - 1)
  alterparam qin = $&charge
  reset
  tran 0.1n 360n 0 1n
  meas tran base find v(out) at=45n
  meas tran settled find v(out) at=351n
  let step = base - settled
  echo "$&charge $&step" >> linearity.txt
  let index = index + 1
end
.endc
.end
