comparator_delay: delay from each threshold crossing to the RST edge at the slopes of a reset, and the input capacitance

.param vstart={vdd*0.6/3.3}
.param vend={vdd*2.55/3.3}
.param vbase={vdd*2.6/3.3}

* OUT falls at the amplifier's saturating edge to its floor, then climbs at IRES/Cf
.param fall_rate=1e9
.param rise_rate=10e6
.param low=0.2
.param high={vbase + 0.3}
.param t1=1u
.param t2=3u

VDD vdd 0 {vdd}
VSTART vstart 0 {vstart}
VEND vend 0 {vend}
VEN en 0 {vdd}
IBIAS ibias 0 2u
VOUT out 0 dc {vbase} ac 1 pwl(0 {vbase} {t1} {vbase} {t1 + (vbase - low) / fall_rate} {low} {t2} {low} {t2 + (high - low) / rise_rate} {high})
CRST rst 0 50f
XDUT vdd 0 out vstart vend ibias en rst comparator

.csparam half={vdd/2}
.csparam tap_start={vstart}
.csparam tap_end={vend}
.csparam stop={t2 + (high - low) / rise_rate + 0.2u}

.control
tran 0.05n $&stop 0 0.05n
meas tran cross_start when v(out)=tap_start fall=1
meas tran rst_on when v(rst)=half rise=1
meas tran cross_end when v(out)=tap_end rise=1
meas tran rst_off when v(rst)=half fall=1
let delay_start_ns = (rst_on - cross_start) * 1e9
let delay_end_ns = (rst_off - cross_end) * 1e9
print delay_start_ns delay_end_ns

* input capacitance at rest, from the current into SENSE with OUT at VBASE
ac lin 1 1meg 1meg
let sense_ff = -imag(i(vout)) / (2 * pi * 1e6) * 1e15
print sense_ff
.endc
.end
