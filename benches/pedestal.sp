Natis pedestal bench: zero input held at -20 and 85 C
.include benches/parts/fixture.spice
.param vdd=3.3 vddd=1.2
Vdd vdd 0 {vdd}
Xfix out vdd 0 natis_fixture amp=0 amp2=0 tpulse=8n tclk=3n code=16

.control
save v(out)

* Each temperature starts from a fresh operating point. The hot run starting from
* the cold solution gave NaN in the isolbox diodes at ss.
reset
option temp = -20
tran 20p 15.2n 0 20p
meas tran ped_cold find v(out) at=14.7n
echo "pedestal_cold_v = $&ped_cold"
set cold = "$&ped_cold"

reset
option temp = 85
tran 20p 15.2n 0 20p
meas tran ped_hot find v(out) at=14.7n
let drift = 1000*abs(ped_hot-$cold)
echo "pedestal_hot_v = $&ped_hot"
echo "drift_mv = $&drift"
.endc
.end
