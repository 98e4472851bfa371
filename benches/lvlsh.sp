Natis level shifter bench: five trim bits up and down with the largest bit's load
.param vdd=3.3 vddd=1.2
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vload vload 0 {vdd}

* The project's 10 Gohm node shunt would draw some 6 nA per bit from vdd, about a thousand times the
* leakage that this bench reports, so it is made negligible here.
.option rshunt=1e15

* The load of each bit in nt_integ: the first inverter of its buffer chain. The load has its own
* supply, so Vdd carries the level shifters alone.
.subckt bit_load b vdd vss
Xinv_p  bi  b   vdd   vdd  sg13_hv_pmos w=2u l=0.45u ng=1
Xinv_n  bi  b   vss   vss  sg13_hv_nmos w=1u l=0.45u ng=1
.ends bit_load

* REGISTER OUTPUTS
* Every bit rises at 20 ns and falls at 120 ns, with 1 ns edges, through 1 kohm each.
Va   a_src   0 PULSE(0 {vddd} 20n 1n 1n 99n 400n)
Va_n a_n_src 0 PULSE({vddd} 0 20n 1n 1n 99n 400n)

Ra0 a_src a0 1k
Ra_n0 a_n_src a_n0 1k
Xls0 a0 a_n0 y0 vdd 0 nt_lvlsh
Xload0 y0 vload 0 bit_load
Ra1 a_src a1 1k
Ra_n1 a_n_src a_n1 1k
Xls1 a1 a_n1 y1 vdd 0 nt_lvlsh
Xload1 y1 vload 0 bit_load
Ra2 a_src a2 1k
Ra_n2 a_n_src a_n2 1k
Xls2 a2 a_n2 y2 vdd 0 nt_lvlsh
Xload2 y2 vload 0 bit_load
Ra3 a_src a3 1k
Ra_n3 a_n_src a_n3 1k
Xls3 a3 a_n3 y3 vdd 0 nt_lvlsh
Xload3 y3 vload 0 bit_load
Ra4 a_src a4 1k
Ra_n4 a_n_src a_n4 1k
Xls4 a4 a_n4 y4 vdd 0 nt_lvlsh
Xload4 y4 vload 0 bit_load

.control
save v(vdd) i(Vdd) v(y0) v(y1) v(y2) v(y3) v(y4)
tran 10p 220n 0 10p

* STATIC CURRENT
meas tran idd_high avg i(Vdd) from=80n to=115n
meas tran idd_low avg i(Vdd) from=180n to=215n
meas tran supply find v(vdd) at=10n
let static_high = -1e9*idd_high
let static_low = -1e9*idd_low
let static = static_high + (static_low - static_high)*(static_low gt static_high)

* DELAYS AND LEVELS
* A delay runs from the source's mid-edge to y at half the supply. A bit that never gets there
* reads 1 s, so it fails the delay as well as the count.
let half = supply/2
let rise_max = 0
let fall_max = 0
let failures = 0
foreach bit 0 1 2 3 4
  let up = (v(y$bit) gt half)*(time gt 20.5n)
  let down = (v(y$bit) lt half)*(time gt 120.5n)
  let rise = vecmin(up*time + (1-up)) - 20.5n
  let fall = vecmin(down*time + (1-down)) - 120.5n
  let rise_max = rise_max + (rise - rise_max)*(rise gt rise_max)
  let fall_max = fall_max + (fall - fall_max)*(fall gt fall_max)
  meas tran before find v(y$bit) at=19n
  meas tran high find v(y$bit) at=115n
  meas tran low find v(y$bit) at=215n
  let misses = (before gt 0.1*supply) + (high lt 0.9*supply) + (low gt 0.1*supply)
  let failures = failures + (misses gt 0)
end
let rise_ns = 1e9*rise_max
let fall_ns = 1e9*fall_max
let delay_ns = rise_ns + (fall_ns - rise_ns)*(fall_ns gt rise_ns)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "failures = $&failures"
echo "static_high_na = $&static_high"
echo "static_low_na = $&static_low"
echo "static_na = $&static"
.endc
.end
