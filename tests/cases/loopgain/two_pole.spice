* two-pole loop for the loop-gain method: an inverting transconductor with its pole at
* 1/(2 pi R1 C1) = 10 kHz, a buffer whose output resistance sets the second pole with
* CL and the series Cf and Cin, and Cf back to IN; the 1e15 ohm only gives IN a DC path
.subckt two_pole IN OUT
G1 N1 0 IN 0 1m
R1 N1 0 1meg
C1 N1 0 15.9155p
E2 E 0 N1 0 1
RO E OUT 10k
CL OUT 0 1p
CF IN OUT 1p
RB IN 0 1e15
.ends two_pole
