Natis crosstalk bench: channel 1 holds a full-scale crossing, channels 0, 2 and 3 empty crossings
.include benches/parts/quad_fixture.spice
.param vdd=3.3 vddd=1.2
Vdd0 vdd0 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}

* Sampling edges at 3, 28, 53 and 78 ns, as in the pulse bench. Each channel's value held from 28 ns
* is its crossing before, the aggressor's crossing is held from 53 ns, and the one after it from
* 78 ns. Each value is read at the ADC's pin 11.7 ns after its sampling edge, before the ADC
* model's switch starts to open.
Xfix out0 out1 out2 out3 vdd0 vdd1 vdd2 vdd3 0 quad_fixture amp0=0 amp1=1 amp2=0 amp3=0
+ tpulse=33n tclk=3n code=16
.include benches/parts/nodeset_quad.spice

.control
save v(out0) v(out1) v(out2) v(out3)
option method=trap
tran 40p 90.2n 0 40p

* AGGRESSOR
meas tran a_before find v(out1) at=39.7n
meas tran a_held find v(out1) at=64.7n
meas tran a_next find v(out1) at=89.7n
let held = a_held - a_before
let residue_signed = 100 * (a_next - a_before) / held
let residue = abs(residue_signed)
echo "aggressor_held_v = $&held"
echo "aggressor_residue_pct = $&residue"
echo "aggressor_residue_signed_pct = $&residue_signed"

* VICTIMS
let worst = 0
foreach k 0 2 3
  meas tran before$k find v(out$k) at=39.7n
  meas tran held$k find v(out$k) at=64.7n
  meas tran next$k find v(out$k) at=89.7n
  let at_hold = 100 * abs(held$k - before$k) / held
  let after = 100 * abs(next$k - before$k) / held
  let victim = at_hold
  if after > victim
    let victim = after
  end
  echo "victim_pct_$k = $&victim"
  if victim > worst
    let worst = victim
  end
end
* A crossing that did not hold would make every share meaningless, so the figure is left out and
* its row fails.
if held > 0.5
  echo "crosstalk_pct = $&worst"
else
  echo "no crosstalk figure: the aggressor held $&held V"
end
.endc
.end
