* Two-level channel for the stress tool's tests
.subckt leaf a b vdd vss
XMn a b mid vss sg13_hv_nmos w=2u l=0.45u ng=1 ; bottom
XMp mid b vdd vdd sg13_hv_pmos
+ w={2*wunit} l=0.4u
Xq vdd a mid vss npn13G2 Nx=1
Xr mid vss vss rppd w=1u l=10u
.ends leaf

.subckt top in out vdd vss
Xone in out vdd vss leaf
Xtwo out in vdd 0 leaf
.ends top
