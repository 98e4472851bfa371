Natis start-up operating point: the x1 servo's start-up state reached from a supply ramp
.include benches/parts/probed.spice
.param vdd=3.3 vddd=1.2 code=16
Vdd vdd 0 PWL(0 0 10u {vdd})

* clock held low, loops joined as in the stability_fast bench
Vclk clksrc 0 0
Rclk clksrc clk 50
Xch clk out vo vf vo_dc vload vload_in vrdc vrdc_fb x1 vg_cc vg vbg vbg vdd 0 natis_probed code={code}
Vcc vg vg_cc 0
Vbr_integ vf vo 0
Vbr_dc vo_dc vo 0
Vbr_rep vrdc_fb vrdc 0
Vbr_servo vload_in vload 0
Ibr_servo 0 vload_in 0

* START-UP STATE
* The latch is held set from the start of the ramp, so the start-up timers run out and the loops
* settle with the fast servo on. The last point is the state that the stability_fast bench needs.
Rset set xch.xcore.xcouple.fast 1
Vset set 0 PWL(0 0 10u {vdd})

.control
* Output is interpolated on the 1 us grid from 599.5 us, so exactly the last point is kept and print
* all writes one value per node. Without interp a step that landed in the last nanosecond kept two.
* Longer steps stopped with "timestep too small" in the vbi follower of nt_bias at ss, 50 ns at the
* end of the supply ramp and 200 ns at the hold release. So did reltol 1e-3 at 20 ns.
option interp
tran 1u 600u 599.5u 20n
print all > operating_point_fast.txt
let vo_end = v(vo)
let x1_end = v(x1)
let vbi_end = v(xch.xcore.vbi)
echo "vo_end_v = $&vo_end"
echo "x1_end_v = $&x1_end"
echo "vbi_end_v = $&vbi_end"
.endc
.end
