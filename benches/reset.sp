reset: RST width against charge from 2.5 to 15 pC with the amplifier, the comparator and the sink, fitted by rapid_reset.linearity

* six charges in CI, twelve in the full form (--at points=12)
.param points=6
.param qin=2.5p
.param leak=0
.param tstart=100n
.csparam count={points}
.csparam tstart={tstart}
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
IQ 0 in pulse(0 {qin/1n} {tstart} 0.1n 0.1n 0.9n 1)
* detector leakage, which flows into IN as the signal does
ILEAK 0 in {leak}
XDUT vdd 0 in out vref vbase ibias csa
XCMP vdd 0 out vstart vend icmp en rst comparator
XSNK vdd 0 in vref vset isnk rst dump sink
.nodeset v(in)={vdd*1.2/3.3} v(out)={vdd*2.6/3.3} v(dump)={vdd*1.2/3.3}

* gear, as trapezoidal steps leave decaying false currents of nA on the switches after each edge, and
* the tighter tolerance keeps ff at -40 C from stopping on a too-small step or counting a 0.2 ns runt
.option method=gear reltol=1e-4
.control
shell rm -f widths.txt
let index = 0
let fewest = 1000
let most = 0
while index < count
  let charge = 2.5e-12 + index * 12.5e-12 / (count - 1)
  alterparam qin = $&charge
  reset
  * the reset takes charge / 5 uA at the nominal current and the weakest corner's current is 4.2 uA, and
  * OUT is read again 1 us after the reset
  let stop = tstart + charge / 4e-6 + 1.5e-6
  tran 1n $&stop 0 1n

  let high = v(rst) gt half
  let n = length(high)
  let pulses = nint(mean((high[1,n-1] - high[0,n-2]) gt 0.5) * (n - 1))
  if pulses < fewest
    let fewest = pulses
  end
  if pulses > most
    let most = pulses
  end

  * a charge without exactly one whole pulse, or a run that stopped short, leaves a word in place of
  * its width, which the fit refuses
  let reached = time[n-1] ge (stop - 1n)
  let whole = (pulses eq 1) * (high[0] eq 0) * (high[n-1] eq 0) * reached
  if whole
    meas tran t_on when v(rst)=$&half rise=1
    meas tran t_off when v(rst)=$&half fall=1
    let width = t_off - t_on
    echo "$&charge $&width" >> widths.txt
    let number = index + 1
    let width_us = width * 1e6
    let charge_pc = charge * 1e12
    echo "charge_pc_$&number = $&charge_pc"
    echo "width_us_$&number = $&width_us"

    * OUT after the reset: its highest point above the baseline and where it is 1 us later
    let later = t_off + 1u
    let before = tstart - 5n
    meas tran baseline find v(out) at=$&before
    meas tran highest max v(out) from=$&t_off to=$&stop
    meas tran settling find v(out) at=$&later
    let overshoot_mv = (highest - baseline) * 1000
    let after_1us_mv = (settling - baseline) * 1000
    echo "overshoot_mv_$&number = $&overshoot_mv"
    echo "after_1us_mv_$&number = $&after_1us_mv"
  else
    echo "$&charge none" >> widths.txt
  end
  let index = index + 1
end
let rst_pulses_fewest = fewest
let rst_pulses_most = most
print rst_pulses_fewest rst_pulses_most
.endc
.end
