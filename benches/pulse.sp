pulse: OUT step for a charge qin, its 10-90 % fall time, gain and overshoot

.param qin=0.15p
.param tstart=50n
.csparam charge={qin}

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
IBIAS ibias 0 10u
CDET in 0 {cdet}
CLOAD out 0 {cload}
IQ 0 in pulse(0 {qin/1n} {tstart} 0.1n 0.1n 0.9n 1)
XDUT vdd 0 in out vref vbase ibias csa
.nodeset v(in)={vdd*1.2/3.3} v(out)={vdd*2.6/3.3}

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
print gain_mv_fc rise_ns overshoot_pct
.endc
.end
