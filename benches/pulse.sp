Natis pulse bench: a full-scale crossing held, then the next crossing empty
.include benches/parts/fixture.spice
.param vdd=3.3 vddd=1.2
Vdd vdd 0 {vdd}

* Sampling edges at 3, 28, 53 and 78 ns. The pedestal is held from 28 ns,
* the crossing reaches in_d at 34 ns and is held from 53 ns, and the
* residue is held from 78 ns. Each value is read 11.7 ns after its sampling
* edge, before the ADC model's switch starts to open and kicks out.
Xfix out vdd 0 natis_fixture amp=1 amp2=0 tpulse=33n tclk=3n code=16
.include benches/parts/nodeset.spice

.control
save v(out) v(vdd) i(Vdd) v(xfix.xdut.xcore.xinbuf.cd) v(xfix.xdut.xcore.xinbuf.ed) v(xfix.xdut.xcore.xinbuf.cl) v(xfix.xdut.xcore.xinbuf.el)
* trapezoidal steps of 40 ps leave the board's LC ladder undamped, where gear
* needs 20 ps for the same held values
option method=trap
tran 40p 90.2n 0 40p
meas tran idle_a avg i(Vdd) from=3n to=28n
meas tran supply_v avg v(vdd) from=3n to=28n
meas tran out_ped find v(out) at=39.7n
meas tran out_held find v(out) at=64.7n
meas tran out_next find v(out) at=89.7n
let vce_direct = v(xfix.xdut.xcore.xinbuf.cd)-v(xfix.xdut.xcore.xinbuf.ed)
let vce_delayed = v(xfix.xdut.xcore.xinbuf.cl)-v(xfix.xdut.xcore.xinbuf.el)
meas tran vce_direct_max max vce_direct
meas tran vce_delayed_max max vce_delayed
let power = -idle_a*supply_v*1000

* HOLD SETTLING
* After each sampling edge the ADC model resets its capacitor to mid-span and then takes it from
* out, so out comes within 1 mV (0.1 % of full scale) of its read value only some 10 ns later.
let held_error = abs(v(out)-out_held)
let next_error = abs(v(out)-out_next)
meas tran held_last when held_error=1m cross=last from=53n to=64.7n
meas tran next_last when next_error=1m cross=last from=78n to=89.7n
let valid = 1e9*(held_last-53n)
if 1e9*(next_last-78n) > valid
  let valid = 1e9*(next_last-78n)
end
let held = out_held-out_ped
let residue_signed = 100*(out_next-out_ped)/held
let residue = abs(residue_signed)
echo "held_fs_v = $&held"
echo "residue_pct = $&residue"
echo "residue_signed_pct = $&residue_signed"
echo "pedestal_v = $&out_ped"
echo "power_mw = $&power"
echo "vce_direct_v = $&vce_direct_max"
echo "vce_delayed_v = $&vce_delayed_max"
echo "held_valid_ns = $&valid"
.endc
.end
