Natis pile-up bench: two full-scale crossings 25 ns apart
.include benches/parts/fixture.spice
.param vdd=3.3 vddd=1.2
Vdd vdd 0 {vdd}

* The second crossing reaches in_d together with the first one's delayed
* copy at in_l, which is the deepest dip of vbi and of the pair's tail.
Xfix out vdd 0 natis_fixture amp=1 amp2=1 tpulse=8n tclk=3n code=16
.include benches/parts/nodeset.spice

.control
save v(out) v(xfix.xdut.xcore.xinbuf.tail)
* trapezoidal steps of 40 ps leave the board's LC ladder undamped, where gear
* needs 20 ps for the same held values
option method=trap
tran 40p 65.2n 0 40p
meas tran out_ped find v(out) at=14.7n
meas tran out_first find v(out) at=39.7n
meas tran out_second find v(out) at=64.7n
meas tran tail_min min v(xfix.xdut.xcore.xinbuf.tail)
let first = out_first-out_ped
let second = out_second-out_ped
let pileup = 100*abs(second-first)/first
echo "held_first_v = $&first"
echo "held_second_v = $&second"
echo "pileup_pct = $&pileup"
echo "tail_min_v = $&tail_min"
.endc
.end
