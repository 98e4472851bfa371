Natis four-channel pedestal bench: channel 1 at -20 and 85 C with its neighbours at 3.0 and 3.6 V
.include benches/parts/quad_fixture.spice
.param vdd=3.3 vddd=1.2 vnear=3.0
Vdd0 vdd0 0 {vnear}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vnear}
Vdd3 vdd3 0 {vnear}
Xfix out0 out1 out2 out3 vdd0 vdd1 vdd2 vdd3 0 quad_fixture amp0=0 amp1=0 amp2=0 amp3=0
+ tpulse=33n tclk=3n code=16
.include benches/parts/nodeset_quad.spice

* The clock is low in an operating point, so out follows the integrator through the track-and-hold.
* The hold step's own drift is the single channel's pedestal row, and what the macro adds is the
* shared reference, which the operating point carries whole.
.control
set worst = 0
foreach side low high
  strcmp other "$side" "low"
  if $other = 0
    alterparam vnear = 3.0
  else
    alterparam vnear = 3.6
  end
  reset
  option temp = -20
  op
  let cold = v(out1)
  set cold = "$&cold"
  echo "pedestal_cold_$side = $cold"
  reset
  option temp = 85
  op
  let hot = v(out1)
  let drift = 1000 * abs(hot - $cold)
  echo "pedestal_hot_$side = $&hot"
  echo "drift_mv_$side = $&drift"
  if drift > $worst
    set worst = "$&drift"
  end
  if $other = 0
    set cold_low = "$cold"
    set hot_low = "$&hot"
  else
    let change_cold = 1000 * abs($cold - $cold_low)
    let change_hot = 1000 * abs(hot - $hot_low)
    let change = change_cold
    if change_hot > change
      let change = change_hot
    end
    echo "neighbour_mv = $&change"
  end
end
echo "drift_mv = $worst"
.endc
.end
