bandwidth: charge-to-voltage response of the amplifier from .ac, a second estimate of gain and rise time

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
IBIAS ibias 0 10u
CDET in 0 {cdet}
CLOAD out 0 {cload}
IQ 0 in dc 0 ac 1
XDUT vdd 0 in out vref vbase ibias csa
.nodeset v(in)={vdd*1.2/3.3} v(out)={vdd*2.6/3.3}

.control
ac dec 100 10k 1g

* a unit charge is the current's integral, so the step response is v(out) times j w
let response = abs(v(out)) * 2 * pi * frequency
meas ac midband find response at=200k
let normalised = response / midband
meas ac f3db_hz when normalised=0.7071 fall=1
let ac_gain_mv_fc = midband * 1e-12
let ac_rise_ns = 0.35 / f3db_hz * 1e9
let peaking_db = 20 * log10(vecmax(normalised))
print ac_gain_mv_fc ac_rise_ns peaking_db
.endc
.end
