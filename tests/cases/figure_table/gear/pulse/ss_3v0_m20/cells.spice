* The cells of bench pulse
.subckt nt_a a b
R1 a b 1k
.ends nt_a
