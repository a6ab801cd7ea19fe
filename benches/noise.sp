noise: equivalent noise charge at OUT through ideal CR-RC shapers of tshape and 6 us

* the test charge only scales the shaper's peak to one electron; 0.1 pC keeps the
* step far above the solver's tolerance on OUT and deep in the linear range
.param qtest=0.1p
.param tlong=6u
.csparam charge={qtest}
.csparam tau={tshape}
.csparam tau_long={tlong}

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
IBIAS ibias 0 10u
CDET in 0 {cdet}
CLOAD out 0 {cload}
IQ 0 in dc 0 ac 1 pulse(0 {qtest/1n} 100n 0.1n 0.1n 0.9n 1)
XDUT vdd 0 in out vref vbase ibias csa

* the range booster at rest beside the amplifier: the comparator on OUT and the sink on IN
VSTART vstart 0 {vdd*0.6/3.3}
VEND vend 0 {vdd*2.55/3.3}
VSET vset 0 {vdd*0.3/3.3}
* the enable is held low: with it high, .op finds no solution through the reset loop
VEN en 0 0
ICMP icmp 0 2u
ISNK isnk 0 2u
XCMP vdd 0 out vstart vend icmp en rst comparator
XSNK vdd 0 in vref vset isnk rst dump sink
.nodeset v(in)={vdd*1.2/3.3} v(out)={vdd*2.6/3.3} v(dump)={vdd*1.2/3.3}

* ideal CR-RC shapers with noiseless resistors and unity buffers
EB1 b1 0 out 0 1
CD1 b1 d1 1p
RD1 d1 0 {tshape/1p} noisy=0
ED1 e1 0 d1 0 1
RI1 e1 sh {tshape/1p} noisy=0
CI1 sh 0 1p
EB2 b2 0 out 0 1
CD2 b2 d2 1p
RD2 d2 0 {tlong/1p} noisy=0
ED2 e2 0 d2 0 1
RI2 e2 shl {tlong/1p} noisy=0
CI2 shl 0 1p

.control
* the share of every noise source goes to a file for the contribution listing
noise v(sh) iq dec 20 1 1g 1
print all > contributions.txt
set rms = "$&onoise_total"
noise v(shl) iq dec 20 1 1g
set rms_long = "$&onoise_total"

* unshaped spectrum for the second method
noise v(out) iq dec 20 1 1g
setplot previous
wrdata out_noise.txt onoise_spectrum

tran 1n 20u 0 10n
meas tran base find v(out) at=99n
meas tran settled find v(out) at=401n
meas tran peak min v(sh) from=100n to=20u
meas tran peak_long min v(shl) from=100n to=20u
let electrons = charge / 1.602176634e-19
let enc_e = $rms / (-peak / electrons)
let enc_long_e = $rms_long / (-peak_long / electrons)
let gain_v_per_c = (base - settled) / charge
let tshape = tau
let tlong = tau_long
print gain_v_per_c tshape enc_e tlong enc_long_e > figures.txt
print enc_e enc_long_e
.endc
.end
