sink: IRES against the IN voltage, the charge each RST edge puts on IN, the leakage into IN and the supply current

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VSET vset 0 {vdd*0.3/3.3}
ISNK isnk 0 2u
VSNK vdd vsnk 0
XDUT vsnk 0 in vref vset isnk rst dump sink
.nodeset v(dump)={vdd*1.2/3.3}

* IN held by a source: at VREF, then at 3.2 V across the rising edge of RST and back at VREF before it falls
.param trise=2u
.param tfall=5u
.csparam trise={trise}
.csparam tfall={tfall}
.csparam vref={vdd*1.2/3.3}
VRST rst 0 dc 0 pwl(0 0 {trise} 0 {trise + 1n} {vdd} {tfall} {vdd} {tfall + 1n} 0)
VIN in 0 dc {vdd*1.2/3.3} pwl(0 {vdd*1.2/3.3} 1u {vdd*1.2/3.3} 1.1u 3.2 3u 3.2 3.1u {vdd*1.2/3.3})

.control
option method=gear

* at rest
op
let leak_pa = i(vin) * -1e12
let idd_rest_ua = i(vsnk) * 1e6
print leak_pa idd_rest_ua

* steered into IN, IN swept
alter vrst dc = $&vdd
dc vin 0.99 3.41 0.01
let ires = -i(vin)
let inside = (v(in) ge 0.995) * (v(in) le 3.405)
meas dc ires_rest find ires at=$&vref
meas dc ires_low find ires at=1.0
meas dc ires_high find ires at=3.4
let ires_spread_ppm = (vecmax(ires * inside) - vecmin(ires + 1 - inside)) / ires_rest * 1e6
let ires_ua = ires_rest * 1e6
let ires_low_ua = ires_low * 1e6
let ires_high_ua = ires_high * 1e6
let slope = (ires_high - ires_low) / 2.4
let rout_gohm = 1 / max(abs(slope), 1e-18) / 1e9
meas dc idd_reset find i(vsnk) at=$&vref
let idd_reset_ua = idd_reset * 1e6
wrdata ires.txt ires
print ires_ua ires_low_ua ires_high_ua ires_spread_ppm rout_gohm idd_reset_ua

* the edges: charge beyond the steady current within 0.5 us of each
alter vrst dc = 0
tran 0.1n 6u 0 0.2n
let isink = -i(vin)
let ton = trise - 10n
let ton_end = trise + 500n
let toff = tfall - 10n
let toff_end = tfall + 500n
meas tran steady find isink at=$&toff
meas tran charge_on integ isink from=$&ton to=$&ton_end
meas tran charge_off integ isink from=$&toff to=$&toff_end
let edge_on_fc = (charge_on - steady * (ton_end - trise)) * 1e15
let edge_off_fc = (charge_off - steady * (tfall - toff)) * 1e15
print edge_on_fc edge_off_fc
.endc
.end
