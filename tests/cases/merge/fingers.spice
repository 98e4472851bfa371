* two-finger follower, its swapped finger, a lone switch and a capacitor
.subckt cell out hold vdd vss
X0 out hold vss out sg13_hv_pmos ad=1p pd=4u as=2p ps=8u w=8u l=0.5u pre_layout=0
X1 vss hold out out sg13_hv_pmos ad=3p pd=12u as=5p ps=20u w=8u l=0.5u pre_layout=0
X2 out hold vss out sg13_hv_pmos ad=7p pd=28u as=11p ps=44u w=8u l=0.5u pre_layout=0
X3 hold gate vo vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.45u pre_layout=0
X4 out hold vss out sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=0.5u pre_layout=0
X5 hold vss cap_cmim l=36.5u w=36.5u
Cw0 hold out 2e-15
.ends cell
