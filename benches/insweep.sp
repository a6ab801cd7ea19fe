insweep: current that the amplifier drives into IN, with IN held by a source and swept from 0 V to VDD

.csparam supply={vdd}

VDD vdd 0 {vdd}
VREF vref 0 {vdd*1.2/3.3}
VBASE vbase 0 {vdd*2.6/3.3}
IBIAS ibias 0 10u
VIN in 0 0
CLOAD out 0 {cload}
XDUT vdd 0 in out vref vbase ibias csa

.control
shell rm -f in_sweep.txt
dc vin 0 $&supply 5m

* current the amplifier drives into IN leaves it through VIN from + to -, so i(vin) is positive then
wrdata in_sweep.txt i(vin)
.endc
.end
