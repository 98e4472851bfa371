Natis waveform bench: a full-scale crossing and the next one, for the datasheet
.include benches/parts/fixture.spice
.param vdd=3.3
Vdd vdd 0 {vdd}

* The same timing as the pulse bench, with a second full-scale crossing 25 ns
* after the first.
Xfix out vdd 0 natis_fixture amp=1 amp2=1 tpulse=33n tclk=3n code=16
.include benches/parts/nodeset.spice

.control
save v(out) v(xfix.xdut.vo) v(xfix.in_d) v(xfix.in_l) v(xfix.clk)
* trapezoidal steps of 40 ps leave the board's LC ladder undamped, where gear
* needs 20 ps for the same held values
option method=trap
tran 40p 115.2n 0 40p
meas tran out_ped find v(out) at=39.7n
meas tran out_first find v(out) at=64.7n
meas tran out_second find v(out) at=89.7n
meas tran out_after find v(out) at=114.7n
let first_v = out_first - out_ped
let second_v = out_second - out_ped
let after_pct = 100*(out_after - out_ped)/first_v
echo "first_v = $&first_v"
echo "second_v = $&second_v"
echo "after_pct = $&after_pct"
set wr_singlescale
set wr_vecnames
let vo = v(xfix.xdut.vo)
let in_d = v(xfix.in_d)
let in_l = v(xfix.in_l)
let clk = v(xfix.clk)
wrdata waveform.txt v(out) vo in_d in_l clk
.endc
.end
