threshold: how far OUT passes each tap before RST switches, crossing VSTART falling and VEND rising at 0.001 V/us

.param vstart={vdd*0.6/3.3}
.param vend={vdd*2.55/3.3}
.param vbase={vdd*2.6/3.3}
.param slope=1e3
.param window=12m

* OUT moves at 2 V/us between the taps and slows to the crossing slope 12 mV before each
.param t1={(vbase - vstart - window) / 2e6}
.param t2={t1 + 2 * window / slope}
.param t3={t2 + (vend - vstart - 2 * window) / 2e6}
.param t4={t3 + 2 * window / slope}

VDD vdd 0 {vdd}
VSTART vstart 0 {vstart}
VEND vend 0 {vend}
VEN en 0 {vdd}
IBIAS ibias 0 2u
VOUT out 0 pwl(0 {vbase} {t1} {vstart + window} {t2} {vstart - window} {t3} {vend - window} {t4} {vend + window})

* the sink's switch gates stand in as 50 fF
CRST rst 0 50f
XDUT vdd 0 out vstart vend ibias en rst comparator

* the latch's nodes rest for microseconds, and a long step can land newton on the latch's middle
* state for a few nanoseconds, which no device could drive; trapezoidal integration did so, or stopped
* on a too small step, in single mismatch samples, and so did gear at the default reltol on the
* schematic, while these options ran 40 samples at each corner on the schematic and extracted netlist
.option trtol=1 method=gear reltol=1e-4

.csparam half={vdd/2}
.csparam tap_start={vstart}
.csparam tap_end={vend}
.csparam stop={t4}

* near its tap a stage has little overdrive to move its output node, so the edges pass the taps by
* 1.6 and 0.6 mV at this slope and by 27 and 21 mV at 0.1 V/us on the extracted netlist at tt
.control
tran 20n $&stop 0 20n
meas tran rst_on when v(rst)=half rise=1
meas tran rst_off when v(rst)=half fall=1
meas tran out_on find v(out) at=rst_on
meas tran out_off find v(out) at=rst_off
let start_mv = (tap_start - out_on) * 1000
let end_mv = (out_off - tap_end) * 1000
print start_mv end_mv
.endc
.end
