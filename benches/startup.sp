Natis start-up bench: supply ramp with the clock stopped, then a crossing
.include benches/parts/fixture.spice
.param vdd=3.3 vddd=1.2 tstart=1000u ramp=1
* The 26 ns line loses 0.29 % of the pulse area, near the 0.3 % that the board requirements allow:
* while the blocking capacitors still charge, its series loss turns their current into a difference
* between the pair's inputs.
.param rsec_l=2.79m
Vdd vdd 0 PWL(0 {vdd*(1-ramp)} 10u {vdd})

* The clock stays low (tracking) until tstart, so out follows vo and the DC
* loop alone must bring vo to vrdc. The run goes on well past the 500 us of
* the row, so that out is seen to stay in its band. Then the clock runs and
* a full-scale crossing arrives one period later.
Xfix out vdd 0 natis_fixture amp=1 amp2=0 tpulse={tstart+8n} tclk={tstart+3n} code=16 rsec_l={rsec_l}

.control
save v(out) v(xfix.xdut.x1) v(xfix.xdut.vo) v(xfix.xdut.vrdc) v(xfix.in_l) v(xfix.xdut.xcore.xinbuf.cl)

* settled output and x1, from the operating point with the supply already up
alterparam ramp = 0
reset
op
let out_dc = v(out)
let x1_dc = v(xfix.xdut.x1)
set out_dc_text = "$&out_dc"
set x1_dc_text = "$&x1_dc"
echo "out_dc_v = $&out_dc"
echo "x1_dc_v = $&x1_dc"

* ramp
alterparam ramp = 1
reset
* The VBIC follower in nt_bias fails to converge when a long step is cut short at a sharp edge.
* Steps of 30 and 40 ns each stopped there at one of the three corners, 20 ns ran at all three.
* At the end of the ramp the follower carries some 60 mA into the board's blocking capacitors, and
* at ss_3v0_m20 it stopped there with the default truncation tolerance. trtol=1 runs through it
* in about the same number of steps.
option trtol=1
tran 1n 1000.0402u 0 20n
let settle_error = abs(v(out)-$out_dc_text)
let x1_error = v(xfix.xdut.x1)-$x1_dc_text
let vbc_delayed = v(xfix.in_l)-v(xfix.xdut.xcore.xinbuf.cl)
meas tran error_end find settle_error at=995u
meas tran t_settle when settle_error=0.01 cross=last from=0 to=995u
meas tran error_late max settle_error from=500u to=995u
meas tran x1_end find v(xfix.xdut.x1) at=505u
meas tran x1_error_at find x1_error at=500u
* ngspice's meas has no deriv here, so the slope is taken over 495 to 505 us
meas tran x1_before find v(xfix.xdut.x1) at=495u
meas tran x1_after find v(xfix.xdut.x1) at=505u
meas tran vbc_max max vbc_delayed from=0 to=995u
meas tran vo_end find v(xfix.xdut.vo) at=505u
meas tran vrdc_end find v(xfix.xdut.vrdc) at=505u
meas tran out_ped find v(out) at=1000.0147u
meas tran out_held find v(out) at=1000.0397u
let settle = t_settle*1e6
* still outside the band at the end: not settled, reported as the run's length
if error_end > 0.01
  let settle = 1000
end
let error_end_mv = 1000*error_end
let error_late_mv = 1000*error_late
let x1_error_mv = 1000*x1_error_at
let x1_slope = 1e-3*(x1_after-x1_before)/10u
let held = out_held-out_ped
let vo_offset = 1000*(vo_end-vrdc_end)
echo "settle_us = $&settle"
echo "settle_error_end_mv = $&error_end_mv"
echo "settle_error_late_mv = $&error_late_mv"
echo "x1_error_mv = $&x1_error_mv"
echo "x1_slope_mv_per_us = $&x1_slope"
echo "x1_v = $&x1_end"
echo "vbc_delayed_max_v = $&vbc_max"
echo "vo_offset_mv = $&vo_offset"
echo "start_held_v = $&held"
.endc
.end
