spectrum: unshaped noise density at OUT, for the sizing search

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
noise v(out) iq dec 20 1 1g
setplot previous
wrdata out_noise.txt onoise_spectrum
.endc
.end
