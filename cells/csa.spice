* csa: two-stage charge amplifier on sg13_hv devices, 1 pF feedback (four 250 fF cap_cmim units)
* and a Krummenacher feedback with a 1 nA tail; IBIAS sinks 10 uA from the reference diode
.subckt csa VDD VSS IN OUT VREF VBASE IBIAS

* reference diode and mirrors, 10 um fingers of 10/2 um each carrying 10 uA
XMB IBIAS IBIAS VDD VDD sg13_hv_pmos w=10u l=2u ng=1
XMT TAIL PT VDD VDD sg13_hv_pmos w=320u l=2u ng=32
XM6 OUT IBIAS VDD VDD sg13_hv_pmos w=110u l=2u ng=11

* tail gate filter, eight pmos in triode and 2 pF to VDD
* the tail mirror multiplies the noise at IBIAS 32 times and the pair's gate capacitance couples it into IN
XMR1 PR1 VSS IBIAS VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMR2 PR2 VSS PR1 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMR3 PR3 VSS PR2 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMR4 PR4 VSS PR3 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMR5 PR5 VSS PR4 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMR6 PR6 VSS PR5 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMR7 PR7 VSS PR6 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XMR8 PT VSS PR7 VDD sg13_hv_pmos w=0.3u l=10u ng=1
XCT1 PT VDD cap_cmim w=12.855u l=12.855u
XCT2 PT VDD cap_cmim w=12.855u l=12.855u
XCT3 PT VDD cap_cmim w=12.855u l=12.855u
XCT4 PT VDD cap_cmim w=12.855u l=12.855u
XCT5 PT VDD cap_cmim w=12.855u l=12.855u
XCT6 PT VDD cap_cmim w=12.855u l=12.855u
XCT7 PT VDD cap_cmim w=12.855u l=12.855u
XCT8 PT VDD cap_cmim w=12.855u l=12.855u

* input pair in its own n-well on TAIL, IN on the diode side
XM1 N1 IN TAIL TAIL sg13_hv_pmos w=840u l=0.5u ng=84
XM2 N2 VREF TAIL TAIL sg13_hv_pmos w=840u l=0.5u ng=84
XM3 N1 N1 VSS VSS sg13_hv_nmos w=40u l=6u ng=4
XM4 N2 N1 VSS VSS sg13_hv_nmos w=40u l=6u ng=4

* second stage
XM5 OUT N2 VSS VSS sg13_hv_nmos w=100u l=0.5u ng=10

* miller capacitor of 250 fF units, top plates on N2, and its nulling resistor
XCC1 N2 Z cap_cmim w=12.855u l=12.855u
XCC2 N2 Z cap_cmim w=12.855u l=12.855u
XCC3 N2 Z cap_cmim w=12.855u l=12.855u
XCC4 N2 Z cap_cmim w=12.855u l=12.855u
XCC5 N2 Z cap_cmim w=12.855u l=12.855u
XCC6 N2 Z cap_cmim w=12.855u l=12.855u
XCC7 N2 Z cap_cmim w=12.855u l=12.855u
XCC8 N2 Z cap_cmim w=12.855u l=12.855u
XRZ Z OUT VSS rppd w=2u l=22u b=0

* feedback capacitor, top plates on IN
XCF1 IN OUT cap_cmim w=12.855u l=12.855u
XCF2 IN OUT cap_cmim w=12.855u l=12.855u
XCF3 IN OUT cap_cmim w=12.855u l=12.855u
XCF4 IN OUT cap_cmim w=12.855u l=12.855u

* krummenacher tail, 10 uA divided by 100 twice in weak inversion
XMK1 KN IBIAS VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1
XMK2 KN KN VSS VSS sg13_hv_nmos w=40u l=1u ng=4
XMK3 KP KN VSS VSS sg13_hv_nmos w=1u l=10u ng=1
XMK4 KP KP VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XMK5 KT KP VDD VDD sg13_hv_pmos w=2u l=2u ng=1
XCP KP VDD cap_cmim w=12.855u l=12.855u

* krummenacher pair and mirror
* the pair's well is on VDD: a well on KT follows OUT and couples the step into IN through the drain junction
* XMKE opens once IN rises past VBASE less a threshold in a reset, where XMKB would conduct backwards from IN
* the capacitor on KA keeps the mirror's noise out of the shaping band
XMKA KA OUT KT VDD sg13_hv_pmos w=10u l=1u ng=1
XMKB KB VBASE KT VDD sg13_hv_pmos w=10u l=1u ng=1
XMKE KB VBASE IN VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
XMKC KA KA VSS VSS sg13_hv_nmos w=4u l=10u ng=1
XMKD IN KA VSS VSS sg13_hv_nmos w=4u l=10u ng=1
XCK KA VSS cap_cmim w=12.855u l=12.855u
.ends csa
