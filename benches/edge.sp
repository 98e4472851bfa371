Natis edge bench: the sampling edge moved 2 ns either way
.include benches/parts/fixture.spice
.param vdd=3.3 vddd=1.2 shift=0
Vdd vdd 0 {vdd}
Xfix out vdd 0 natis_fixture amp=1 amp2=0 tpulse=8n tclk={3n+shift} code=16
.include benches/parts/nodeset.spice

.control
save v(out)
* trapezoidal steps of 40 ps leave the board's LC ladder undamped, where gear
* needs 20 ps for the same held values
compose shifts values -2n 0 2n
let held = shifts*0
let k = 0
while k < length(shifts)
  let s = shifts[k]
  alterparam shift = $&s
  reset
  option method=trap
  tran 40p 42.2n 0 40p
  let t_ped = 14.7n+s
  let t_held = 39.7n+s
  meas tran out_ped find v(out) at=$&t_ped
  meas tran out_held find v(out) at=$&t_held
  let held[k] = out_held-out_ped
  let k = k + 1
end
setplot const
setscale shifts
set wr_singlescale
set wr_vecnames
wrdata edge.txt held
.endc
.end
