Natis low-frequency bench: coupling time constant and DC loop decay
.include benches/parts/probed.spice
.param vdd=3.3 vddd=1.2
Vdd vdd 0 {vdd}

Vclk clksrc 0 0
Rclk clksrc clk 50
Xch clk out vo vo vo vload vload vrdc vrdc x1 vg_cc vg vbg vbg vdd 0 natis_probed code=16
Vcc vg vg_cc 0
Ix 0 x1 dc 0 ac 0
Ivg 0 vg dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* current into x1 against the part of it that reaches the integrator
alter ix acmag=1
ac dec 40 10 100meg
let ratio = mag(i(vcc))
wrdata coupling.txt ratio
alter ix acmag=0

* current into vg against vo
alter ivg acmag=1
ac dec 40 10 100meg
let zvo = mag(v(vo))
wrdata decay.txt zvo
.endc
.end
