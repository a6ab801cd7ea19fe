loop: loop gain of the charge amplifier broken between OUT and the feedback (Cf and the Krummenacher gate)

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
IBIAS ibias 0 10u
CDET in 0 {cdet}
CLOAD out 0 {cload}
XDUT vdd 0 in out vref vbase ibias fb csa
.nodeset v(in)={vdd*1.2/3.3} v(out)={vdd*2.6/3.3}

* injection at the break, moved side on fb and driving side on out
VZ fb out dc 0 ac 0
IZ 0 fb dc 0 ac 0
