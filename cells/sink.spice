* sink: constant-current reset sink of the range booster on sg13_hv devices
* an rppd held at VSET by a regulator sets IRES, and an nmos cascode passes it to a pair of switches
* that steer it into IN while RST is high and into DUMP otherwise; a buffer holds DUMP at VREF
* IBIAS sinks 2 uA from the bias diode; nothing on IN is p+
.subckt sink VDD VSS IN VREF VSET IBIAS RST DUMP

* pmos bias mirror of 4.4/10 um units at 1 uA: diode 2, regulator tail 1, cascode bias 1, nmos diode feed 1
XPB IBIAS IBIAS VDD VDD sg13_hv_pmos w=8.8u l=10u ng=4
XPTR TR IBIAS VDD VDD sg13_hv_pmos w=4.4u l=10u ng=2
XPCB VC IBIAS VDD VDD sg13_hv_pmos w=4.4u l=10u ng=2
XPNB NB IBIAS VDD VDD sg13_hv_pmos w=4.4u l=10u ng=2

* nmos bias mirror: diode 1, buffer tail 1, bleed from DUMP 1
XNB NB NB VSS VSS sg13_hv_nmos w=4.4u l=10u ng=2
XNTD TD NB VSS VSS sg13_hv_nmos w=4.4u l=10u ng=2
XNBL DUMP NB VSS VSS sg13_hv_nmos w=4.4u l=10u ng=2

* regulator: pmos pair with its well on VDD, VSET on the mirror diode, S on the output side
XRA1 RA VSET TR VDD sg13_hv_pmos w=8u l=2u ng=4
XRA2 GR S TR VDD sg13_hv_pmos w=8u l=2u ng=4
XRL1 RA RA VSS VSS sg13_hv_nmos w=6u l=10u ng=4
XRL2 GR RA VSS VSS sg13_hv_nmos w=6u l=10u ng=4

* current source over eight rppd units of about 7.4 kohm, and its cascode biased from a long diode
XMR X GR S VSS sg13_hv_nmos w=20u l=2u ng=2
XRS1 S R1 VSS rppd w=1u l=28u b=0
XRS2 R1 R2 VSS rppd w=1u l=28u b=0
XRS3 R2 R3 VSS rppd w=1u l=28u b=0
XRS4 R3 R4 VSS rppd w=1u l=28u b=0
XRS5 R4 R5 VSS rppd w=1u l=28u b=0
XRS6 R5 R6 VSS rppd w=1u l=28u b=0
XRS7 R6 R7 VSS rppd w=1u l=28u b=0
XRS8 R7 VSS VSS rppd w=1u l=28u b=0
XMCB VC VC VSS VSS sg13_hv_nmos w=0.5u l=20u ng=1
XMC D VC X VSS sg13_hv_nmos w=40u l=1u ng=4

* steering switches and the two inverters that drive them
XSI IN RSTI D VSS sg13_hv_nmos w=2u l=0.45u ng=1
XSD DUMP RSTB D VSS sg13_hv_nmos w=2u l=0.45u ng=1
XI1P RSTB RST VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XI1N RSTB RST VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XI2P RSTI RSTB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XI2N RSTI RSTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1

* dump buffer: nmos pair, VREF on the mirror diode, DUMP on the output side, and a follower from VDD
XDA1 DA VREF TD VSS sg13_hv_nmos w=8u l=2u ng=4
XDA2 GD DUMP TD VSS sg13_hv_nmos w=8u l=2u ng=4
XDL1 DA DA VDD VDD sg13_hv_pmos w=6u l=10u ng=4
XDL2 GD DA VDD VDD sg13_hv_pmos w=6u l=10u ng=4
XMF VDD GD DUMP VSS sg13_hv_nmos w=10u l=1u ng=1

* compensation of both loops, 250 fF units to VSS
XCR GR VSS cap_cmim w=12.855u l=12.855u
XCD GD VSS cap_cmim w=12.855u l=12.855u
.ends sink
