reset_pair: width of a 2.5 pC event 2 us after a 15 pC reset ends, against the same event alone

.param qfirst=15p
.param qsecond=2.5p
.param gap=2u
.param tstart=100n
.param tsecond=5u
.csparam tstart={tstart}
.csparam gap={gap}
.csparam half={vdd/2}

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
VSTART vstart 0 {vdd*0.6/3.3}
VEND vend 0 {vdd*2.55/3.3}
VSET vset 0 {vdd*0.3/3.3}
* the enable rises after the operating point, so the latch starts cleared
VEN en 0 pwl(0 0 20n 0 30n {vdd})
IBIAS ibias 0 10u
ICMP icmp 0 2u
ISNK isnk 0 2u
CDET in 0 {cdet}
CLOAD out 0 {cload}
IQ1 0 in pulse(0 {qfirst/1n} {tstart} 0.1n 0.1n 0.9n 1)
IQ2 0 in pulse(0 {qsecond/1n} {tsecond} 0.1n 0.1n 0.9n 1)
XDUT vdd 0 in out vref vbase ibias csa
XCMP vdd 0 out vstart vend icmp en rst comparator
XSNK vdd 0 in vref vset isnk rst dump sink
.nodeset v(in)={vdd*1.2/3.3} v(out)={vdd*2.6/3.3} v(dump)={vdd*1.2/3.3}

* gear, as trapezoidal steps leave decaying false currents of nA on the switches after each edge, and
* the tighter tolerance keeps ff at -40 C from stopping on a too-small step or counting a 0.2 ns runt
.option method=gear reltol=1e-4
.control
* vectors stay with the plot of their run, so what a later run needs is carried on as a variable

* the first reset alone, for its end
alterparam tsecond = 1
reset
tran 1n 5u 0 1n
meas tran first_off when v(rst)=$&half fall=1
let second = first_off + gap
let end = second + 2u
set second_at = "$&second"
set stop = "$&end"

* both events
alterparam tsecond = $second_at
reset
tran 1n $stop 0 1n
meas tran after_on when v(rst)=$&half rise=2
meas tran after_off when v(rst)=$&half fall=2
meas tran out_before find v(out) at=$second_at
meas tran out_rest find v(out) at=$&tstart
let after = (after_off - after_on) * 1e6
let shift = (out_before - out_rest) * 1000
set width_after = "$&after"
set baseline_shift = "$&shift"

* the second event alone
alterparam qfirst = 0
reset
tran 1n $stop 0 1n
meas tran lone_on when v(rst)=$&half rise=1
meas tran lone_off when v(rst)=$&half fall=1

let width_after_us = $width_after
let width_lone_us = (lone_off - lone_on) * 1e6
let width_shift_pct = (width_after_us / width_lone_us - 1) * 100
let baseline_shift_mv = $baseline_shift
print width_after_us width_lone_us width_shift_pct baseline_shift_mv
.endc
.end
