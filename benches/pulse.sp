pulse: OUT step for a charge qin, its 10-90 % fall time, gain and overshoot, the RST edges it starts, and the overshoot of a 0.015 pC step

.param qin=0.15p
.param leak=0
.param tstart=50n
.param qfine=0.015p
.csparam charge={qin}
.csparam half={vdd/2}
.csparam fine_charge={qfine}
.csparam fine_amplitude={qfine/1n}
.csparam start={tstart}

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
IBIAS ibias 0 10u
CDET in 0 {cdet}
CLOAD out 0 {cload}
IQ 0 in pulse(0 {qin/1n} {tstart} 0.1n 0.1n 0.9n 1)
* detector leakage, which flows into IN as the signal does and lowers the baseline; a negative value draws it out
ILEAK 0 in {leak}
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
tran 0.1n 400n 0 0.1n
meas tran base find v(out) at=45n
meas tran settled find v(out) at=351n
let step = base - settled
let gain_mv_fc = step / charge * 1e-12
let v10 = base - 0.1 * step
let v90 = base - 0.9 * step
meas tran t10 when v(out)=v10 fall=1
meas tran t90 when v(out)=v90 fall=1
let rise_ns = (t90 - t10) * 1e9
meas tran lowest min v(out) from=50n to=351n
let overshoot_pct = 100 * (settled - lowest) / step

* a charge inside the linear range must not start a reset
let high = v(rst) gt half
let n = length(high)
let rst_rises = nint(mean((high[1,n-1] - high[0,n-2]) gt 0.5) * (n - 1))
print gain_mv_fc rise_ns overshoot_pct rst_rises

* the 0.15 pC step moves IN by about 20 mV and already damps the ringing, so a 15 mV step
* is printed as well; it runs with the small charge alone to save time
if charge < 1e-12
  alter @iq[pulse] = [ 0 $&fine_amplitude $&start 0.1n 0.1n 0.9n 1 ]
  tran 0.1n 300n 0 0.1n
  meas tran fine_base find v(out) at=45n
  meas tran fine_settled find v(out) at=251n
  meas tran fine_lowest min v(out) from=50n to=251n
  let fine_step = fine_base - fine_settled
  let gain_15fc_mv_fc = fine_step / fine_charge * 1e-12
  let overshoot_15fc_pct = 100 * (fine_settled - fine_lowest) / fine_step
  print gain_15fc_mv_fc overshoot_15fc_pct
end
.endc
.end
