* mirror_n: 1:4 sg13_hv_nmos common-centroid mirror, 4/2 um units of two fingers
* grid of 3 x 3 units: input at the centre, outputs in a cross, spares in the corners
* dummy rows above and below, a one-finger dummy at each row end
.subckt mirror_n D1 D2 S VSS
* bottom dummy row
XMD1 S S S VSS sg13_hv_nmos w=2u l=2u ng=1
XMD2 S S S VSS sg13_hv_nmos w=4u l=2u ng=2
XMD3 S S S VSS sg13_hv_nmos w=4u l=2u ng=2
XMD4 S S S VSS sg13_hv_nmos w=4u l=2u ng=2
XMD5 S S S VSS sg13_hv_nmos w=2u l=2u ng=1
* row 1: spare, output, spare
XMD6 S S S VSS sg13_hv_nmos w=2u l=2u ng=1
XMS1 S D1 S VSS sg13_hv_nmos w=4u l=2u ng=2
XM2a D2 D1 S VSS sg13_hv_nmos w=4u l=2u ng=2
XMS2 S D1 S VSS sg13_hv_nmos w=4u l=2u ng=2
XMD7 S S S VSS sg13_hv_nmos w=2u l=2u ng=1
* row 2: output, input, output
XMD8 S S S VSS sg13_hv_nmos w=2u l=2u ng=1
XM2b D2 D1 S VSS sg13_hv_nmos w=4u l=2u ng=2
XM1 D1 D1 S VSS sg13_hv_nmos w=4u l=2u ng=2
XM2c D2 D1 S VSS sg13_hv_nmos w=4u l=2u ng=2
XMD9 S S S VSS sg13_hv_nmos w=2u l=2u ng=1
* row 3: spare, output, spare
XMD10 S S S VSS sg13_hv_nmos w=2u l=2u ng=1
XMS3 S D1 S VSS sg13_hv_nmos w=4u l=2u ng=2
XM2d D2 D1 S VSS sg13_hv_nmos w=4u l=2u ng=2
XMS4 S D1 S VSS sg13_hv_nmos w=4u l=2u ng=2
XMD11 S S S VSS sg13_hv_nmos w=2u l=2u ng=1
* top dummy row
XMD12 S S S VSS sg13_hv_nmos w=2u l=2u ng=1
XMD13 S S S VSS sg13_hv_nmos w=4u l=2u ng=2
XMD14 S S S VSS sg13_hv_nmos w=4u l=2u ng=2
XMD15 S S S VSS sg13_hv_nmos w=4u l=2u ng=2
XMD16 S S S VSS sg13_hv_nmos w=2u l=2u ng=1
.ends mirror_n
