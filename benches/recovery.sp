recovery: OUT after a 15 pC reset, with a smooth behavioural trigger and sink in place of the range booster

.param qin=15p
.param leak=0
.param cadd_in=0
.param cadd_n2=0
.param tstart=5u
.param span=400u
.param points=40000

.param vstart={vdd*0.6/3.3}
.param vend={vdd*2.55/3.3}
.param vs=10m
.param ires=10u

.csparam tstart={tstart}
.csparam span={span}
.csparam points={points}
.csparam ires={ires}

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
IBIAS ibias 0 10u
CDET in 0 {cdet}
CLOAD out 0 {cload}
IQ 0 in pulse(0 {qin/1n} {tstart} 0.1n 0.1n 0.9n 1)
ILEAK 0 in {leak}
XDUT vdd 0 in out vref vbase ibias csa
.nodeset v(in)={vdd*1.2/3.3} v(out)={vdd*2.6/3.3}

* added capacitance
CADDIN in 0 {cadd_in}
CADDN2 xdut.n2 0 {cadd_n2}

* trigger, hysteresis from its own filtered output
BRST rst 0 v = 0.5 * (1 + tanh(({vstart} + v(hold) * ({vend} - {vstart}) - v(out)) / {vs}))
RHOLD rst hold 1k
CHOLD hold 0 1p

* sink
RGATE rst gate 1k
CGATE gate 0 1p
BSINK in 0 i = {ires} * v(gate)

* timepoints every 0.25 ns from mid-reset to 0.5 us after it
* in a step much longer than the 1 ns hold filter the trigger has a second, released solution, and a step
* rejected near the end threshold can restart from it and end the reset early, so this otherwise idle
* source keeps the steps short there with its breakpoints
VTICK tick 0 pulse(0 1 {tstart + 0.5 * qin / ires} 0.25n 0.25n 0.25n 1n {ceil((0.5 * qin / ires + 0.5u) / 1n)})
RTICK tick 0 1k

.control
let tstep = span / points
tran $&tstep $&span 0 $&tstep

meas tran baseline_v find v(out) at=$&tstart
meas tran in_before find v(in) at=$&tstart
meas tran reset_on when v(rst)=0.5 rise=1
meas tran reset_off when v(rst)=0.5 fall=1
let reset_width_us = (reset_off - reset_on) * 1e6
let later = reset_off + 1u

* the undershoot is taken from the overshoot peak to the end, and OUT is read again 1 us after the reset
meas tran highest max v(out) from=$&reset_off to=$&span
meas tran highest_at max_at v(out) from=$&reset_off to=$&span
meas tran lowest min v(out) from=$&highest_at to=$&span
meas tran settling find v(out) at=$&later
meas tran drift_top max v(out) from=$&later to=$&span
let recovery_overshoot_mv = (highest - baseline_v) * 1000
let overshoot_delay_us = (highest_at - reset_off) * 1e6
let recovery_undershoot_mv = (baseline_v - lowest) * 1000
let recovery_start_mv = (settling - baseline_v) * 1000
let drift_peak_mv = (drift_top - baseline_v) * 1000

meas tran rst_peak max v(rst)
meas tran gate_peak max v(gate)
let sink_peak_ua = gate_peak * ires * 1e6
meas tran in_lowest min v(in) from=$&reset_on to=$&later
let in_dip_mv = (in_lowest - in_before) * 1000

print reset_width_us recovery_overshoot_mv overshoot_delay_us recovery_undershoot_mv recovery_start_mv drift_peak_mv sink_peak_ua in_dip_mv
.endc
.end
