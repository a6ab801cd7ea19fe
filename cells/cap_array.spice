* cap_array: 4 + 4 cap_cmim units of 12.855 um (250 fF at tt), common bottom plate BOT
* checkerboard A B A B over B A B A, with the shorted dummy ring left out as LVS drops it
.subckt cap_array A B BOT
XC1 A BOT cap_cmim w=12.855u l=12.855u
XC2 B BOT cap_cmim w=12.855u l=12.855u
XC3 A BOT cap_cmim w=12.855u l=12.855u
XC4 B BOT cap_cmim w=12.855u l=12.855u
XC5 B BOT cap_cmim w=12.855u l=12.855u
XC6 A BOT cap_cmim w=12.855u l=12.855u
XC7 B BOT cap_cmim w=12.855u l=12.855u
XC8 A BOT cap_cmim w=12.855u l=12.855u
.ends cap_array
