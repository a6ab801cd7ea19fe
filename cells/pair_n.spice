* pair_n: sg13_hv_nmos differential pair, 10/2 um per side
.subckt pair_n D1 D2 G1 G2 S VSS
XM1a D1 G1 S VSS sg13_hv_nmos w=5u l=2u ng=2
XM2a D2 G2 S VSS sg13_hv_nmos w=5u l=2u ng=2
XM2b D2 G2 S VSS sg13_hv_nmos w=5u l=2u ng=2
XM1b D1 G1 S VSS sg13_hv_nmos w=5u l=2u ng=2
.ends pair_n
