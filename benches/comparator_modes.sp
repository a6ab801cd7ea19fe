comparator_modes: RST held low by a low enable from a supply ramp on, and one RST pulse for OUT held under VSTART with noise and then lifted between the taps and back

.param vstart={vdd*0.6/3.3}
.param vend={vdd*2.55/3.3}
.param vbase={vdd*2.6/3.3}

* the supply and the ladder's taps ramp up in 1 us, and OUT follows the supply as the amplifier's does
.param tramp=1u

* enable low for the first 10 us, while OUT falls to its floor and climbs past VEND
.param ten=10u

* then OUT settles 0.2 mV under VSTART with 1 mV rms of noise for 20 us, rises 0.5 V over VSTART and
* falls back under it, which a latch that forgets its state counts as a second pulse whatever the noise,
* and climbs past VEND
.param t1={ten + 1u}
.param t2={t1 + 1u}
.param t3={t2 + 20u}
.param t4={t3 + 5u}

VDD vdd 0 pwl(0 0 {tramp} {vdd})
VSTART vstart 0 pwl(0 0 {tramp} {vstart})
VEND vend 0 pwl(0 0 {tramp} {vend})
VEN en 0 pwl(0 0 {ten} 0 {ten + 10n} {vdd})
VCLEAN clean 0 pwl(0 0 {tramp} {vdd} 2u {vdd} 3u 0.2 5u 0.2 6u {vbase + 0.3} 8u {vbase + 0.3} 9u {vbase}
+ {t1} {vbase} {t2} {vstart - 0.2m} {t3} {vstart - 0.2m}
+ {t3 + 1u} {vstart + 0.5} {t3 + 2u} {vstart + 0.5} {t3 + 3u} {vstart - 0.2} {t3 + 4u} {vstart - 0.2} {t4} {vbase + 0.3})
VNOISE out clean dc 0 trrandom(2 10n {t2} 1m 0)
CRST rst 0 50f
XDUT vdd 0 out vstart vend ibias en rst comparator

* IBIAS from an nmos mirror of two 4.4/10 um units, as the bias block will drive it; the resistor
* sets 2 uA at 3.3 V and tt
RREF vdd nref 1.25meg
XNREF nref nref 0 0 sg13_hv_nmos w=8.8u l=10u ng=4
XNSINK ibias nref 0 0 sg13_hv_nmos w=8.8u l=10u ng=4

.csparam half={vdd/2}
.csparam ten={ten}
.csparam stop={t4 + 1u}

.control
tran 5n $&stop 0 5n

* rising RST edges counted before and after the enable
let high = v(rst) gt half
let n = length(high)
let up = (high[1,n-1] - high[0,n-2]) gt 0.5
let late = time[1,n-1] gt ten
let rst_rises_disabled = nint(mean(up * (1 - late)) * (n - 1))
let rst_rises_noise = nint(mean(up * late) * (n - 1))
print rst_rises_disabled rst_rises_noise
.endc
.end
