.subckt nt_lvlsh a a_n y vdd vss

* LATCH
* At ss and -20 C the inputs reach 1.08 V, about 0.3 V above the hv threshold, while the latch
* pmos sees the whole supply. The pull-downs are wide and the pull-ups narrow and long, so a
* pull-down sinks about ten times what the pmos holding its node can source. At ss the latch still
* flips with 0.8 V on the inputs.
Xpd     xn    a     vss  vss  sg13_hv_nmos w=8u l=0.45u ng=2
Xpd_n   x     a_n   vss  vss  sg13_hv_nmos w=8u l=0.45u ng=2
Xpu     xn    x     vdd  vdd  sg13_hv_pmos w=0.5u l=2u ng=1
Xpu_n   x     xn    vdd  vdd  sg13_hv_pmos w=0.5u l=2u ng=1

* OUTPUT INVERTER
Xout_p  y     xn    vdd  vdd  sg13_hv_pmos w=8u l=0.4u ng=2
Xout_n  y     xn    vss  vss  sg13_hv_nmos w=4u l=0.45u ng=1
.ends nt_lvlsh
