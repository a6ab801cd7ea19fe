loop: loop gain of the charge amplifier broken between OUT and the feedback (Cf and the Krummenacher gate)

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
IBIAS ibias 0 10u
CDET in 0 {cdet}
CLOAD out 0 {cload}
XDUT vdd 0 in out vref vbase ibias fb csa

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

* injection at the break, moved side on fb and driving side on out
VZ fb out dc 0 ac 0
IZ 0 fb dc 0 ac 0
