* Lumped lossy 25 ohm lines. Sections of 0.5 ns keep the cutoff near
* 640 MHz, well above a 3 ns rise. rsec is each section's series loss:
* 1 mohm loses about 0.1 % of the area on the 26 ns ladder (0.052 ohm
* against the 50 ohm of both terminations), 2.79 mohm 0.29 %, just under
* the 0.3 % that the board requirements allow.

.subckt line_section a b vss rsec=1m
Lsec a m 12.5n
Rsec m b {rsec}
Csec b vss 20p
.ends line_section

.subckt line_2ns a b vss rsec=1m
X1 a n1 vss line_section rsec={rsec}
X2 n1 n2 vss line_section rsec={rsec}
X3 n2 n3 vss line_section rsec={rsec}
X4 n3 b vss line_section rsec={rsec}
.ends line_2ns

* direct line, 1 ns
.subckt line_1ns a b vss
X1 a n1 vss line_section
X2 n1 b vss line_section
.ends line_1ns

* delay line, 26 ns in 52 sections
.subckt line_26ns a b vss rsec=1m
X1 a n1 vss line_2ns rsec={rsec}
X2 n1 n2 vss line_2ns rsec={rsec}
X3 n2 n3 vss line_2ns rsec={rsec}
X4 n3 n4 vss line_2ns rsec={rsec}
X5 n4 n5 vss line_2ns rsec={rsec}
X6 n5 n6 vss line_2ns rsec={rsec}
X7 n6 n7 vss line_2ns rsec={rsec}
X8 n7 n8 vss line_2ns rsec={rsec}
X9 n8 n9 vss line_2ns rsec={rsec}
X10 n9 n10 vss line_2ns rsec={rsec}
X11 n10 n11 vss line_2ns rsec={rsec}
X12 n11 n12 vss line_2ns rsec={rsec}
X13 n12 b vss line_2ns rsec={rsec}
.ends line_26ns
