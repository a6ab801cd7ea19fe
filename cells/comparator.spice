* comparator: schmitt trigger of the range booster on sg13_hv devices
* RST rises when SENSE falls below VSTART and falls when SENSE climbs past VEND; EN low holds RST low
* IBIAS sinks 2 uA from the bias diode; SENSE sits on the gates of the two input pairs only
.subckt comparator VDD VSS SENSE VSTART VEND IBIAS EN RST

* pmos bias mirror of 4.4/10 um units at 1 uA: diode 2, start tail 4, nmos diode feed 2
XPB IBIAS IBIAS VDD VDD sg13_hv_pmos w=8.8u l=10u ng=4
XPTA TA IBIAS VDD VDD sg13_hv_pmos w=17.6u l=10u ng=8
XPNB NB IBIAS VDD VDD sg13_hv_pmos w=8.8u l=10u ng=4

* nmos bias mirror: diode 2, end tail 4
XNB NB NB VSS VSS sg13_hv_nmos w=8.8u l=10u ng=4
XNTB TB NB VSS VSS sg13_hv_nmos w=17.6u l=10u ng=8

* second-stage current sources of about 4 uA, short so that SA and RBN stay light
XPSA SA IBIAS VDD VDD sg13_hv_pmos w=3.5u l=2u ng=1
XNRB RBN NB VSS VSS sg13_hv_nmos w=3.5u l=2u ng=1

* start stage: pmos pair with its well on VDD, VSTART on the mirror diode; A1 rises when SENSE < VSTART
XA1 A1 SENSE TA VDD sg13_hv_pmos w=12u l=2u ng=4
XA2 AD VSTART TA VDD sg13_hv_pmos w=12u l=2u ng=4
XAL1 AD AD VSS VSS sg13_hv_nmos w=6u l=10u ng=4
XAL2 A1 AD VSS VSS sg13_hv_nmos w=6u l=10u ng=4
XAS SA A1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1

* end stage: nmos pair, SENSE on the mirror diode; B1 rises and RBN falls when SENSE > VEND
XB1 BD SENSE TB VSS sg13_hv_nmos w=12u l=2.5u ng=4
XB2 B1 VEND TB VSS sg13_hv_nmos w=12u l=2.5u ng=4
XBL1 BD BD VDD VDD sg13_hv_pmos w=6u l=10u ng=4
XBL2 B1 BD VDD VDD sg13_hv_pmos w=6u l=10u ng=4
XBS RBN B1 VDD VDD sg13_hv_pmos w=2u l=2u ng=1

* set S = not SA, gated by EN: SNX = nand(S, EN)
XISP S SA VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XISN S SA VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XG1P SNX S VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG1Q SNX EN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG1N SNX S G1M VSS sg13_hv_nmos w=2u l=0.45u ng=1
XG1M G1M EN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* nand latch: Q = nand(SNX, QB), QB = nand(RBN, Q, EN)
XG2P Q SNX VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG2Q Q QB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG2N Q SNX G2M VSS sg13_hv_nmos w=2u l=0.45u ng=1
XG2M G2M QB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XG3P QB RBN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG3Q QB Q VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG3R QB EN VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XG3N QB RBN G3M VSS sg13_hv_nmos w=3u l=0.45u ng=1
XG3M G3M Q G3L VSS sg13_hv_nmos w=3u l=0.45u ng=1
XG3L G3L EN VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1

* output inverter, RST = not QB
XIP RST QB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XIN RST QB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends comparator
