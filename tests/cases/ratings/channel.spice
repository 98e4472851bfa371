* Ratings tool test: one product cell on its own, one inside a bench part
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1
Rds d s 1meg
.ends sg13_hv_nmos

.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1
Rds d s 1meg
.ends sg13_hv_pmos

.subckt nt_demo a b c vdd vss
XMn a b c vss sg13_hv_nmos w=2u l=0.45u
XMp c a vdd vdd sg13_hv_pmos w=2u l=0.4u
.ends nt_demo

* A bench part, whose own device sees 5.3 V and is not counted
.subckt part a b vdd vss
Vhigh high vss 5
XMx high a b vss sg13_hv_nmos w=1u l=0.45u
Xinner b vss vss vdd vss nt_demo
.ends part

* a: 1 V, up to 2.5 V from 2 to 3 ns; c: a dip to -0.3 V at 2.5 ns
.subckt fixture out vdd vss
Va a vss PWL(0 1 1n 1 2n 2.5 3n 2.5 4n 1)
Vb b vss 0.4
Vc c vss PWL(0 0 2n 0 2.5n -0.3 3n 0)
Rout out vss 1k
Xdut a b c vdd vss nt_demo
Xpart c b vdd vss part
.ends fixture
