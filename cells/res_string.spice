* res_string: eight rppd units of 2/10 um in series, mid tap T4, dummies shorted to VSS
.subckt res_string A B T4 VSS
XR1 A N1 VSS rppd w=2u l=10u b=0
XR2 N1 N2 VSS rppd w=2u l=10u b=0
XR3 N2 N3 VSS rppd w=2u l=10u b=0
XR4 N3 T4 VSS rppd w=2u l=10u b=0
XR5 T4 N5 VSS rppd w=2u l=10u b=0
XR6 N5 N6 VSS rppd w=2u l=10u b=0
XR7 N6 N7 VSS rppd w=2u l=10u b=0
XR8 N7 B VSS rppd w=2u l=10u b=0
.ends res_string
