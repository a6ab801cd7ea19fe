* pair_p: sg13_hv_pmos differential pair, 10/2 um per side, in its own n-well W
.subckt pair_p D1 D2 G1 G2 S W
XM1a D1 G1 S W sg13_hv_pmos w=5u l=2u ng=2
XM2a D2 G2 S W sg13_hv_pmos w=5u l=2u ng=2
XM2b D2 G2 S W sg13_hv_pmos w=5u l=2u ng=2
XM1b D1 G1 S W sg13_hv_pmos w=5u l=2u ng=2
.ends pair_p
