* nt_demo as an extraction writes it: devices renumbered, one with drain and source exchanged
.subckt nt_demo a b c vdd vss
X0 c b a vss sg13_hv_nmos w=2u l=0.45u
X7 c a vdd vdd sg13_hv_pmos w=2u l=0.4u
C0 a vss 1f
.ends nt_demo
