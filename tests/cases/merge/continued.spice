.subckt cell a b
X0 a b vss vss sg13_hv_nmos
+ w=8u l=1u
.ends cell
