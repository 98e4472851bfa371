Natis start-up stability bench: the x1 servo loop with its start-up latch held set
.include benches/parts/probed.spice
.param vdd=3.3 vddd=1.2 code=16
Vdd vdd 0 {vdd}

* clock held low, as in the stability bench
Vclk clksrc 0 0
Rclk clksrc clk 50
Xch clk out vo vf vo_dc vload vload_in vrdc vrdc_fb x1 vg_cc vg vbg vbg vdd 0 natis_probed code={code}
Vcc vg vg_cc 0
Vbr_integ vf vo 0
Vbr_dc vo_dc vo 0
Vbr_rep vrdc_fb vrdc 0

* BREAK POINT
Vbr_servo vload_in vload dc 0 ac 0
Ibr_servo 0 vload_in dc 0 ac 0

* START-UP STATE
* The latch is cleared in every DC solution, so this source holds it set.
Rset set xch.xcore.xcouple.fast 1
Vset set 0 {vdd}

* The operating point with the latch held set fails at ss (gmin and source stepping both stop, and the
* transient operating point finds vo at its rail), so every node starts from the state that the
* operating_point_fast bench reaches at ss at the end of a supply ramp, which make nodeset writes.
.include benches/parts/nodeset_fast.spice

.control
set wr_singlescale
set wr_vecnames
op
print all > operating_point_fast.txt

alter vbr_servo acmag=1
ac dec 20 0.01 100meg
let vdrv = v(vload)
let vload = v(vload_in)
wrdata servo_fast_v.txt vdrv vload
alter vbr_servo acmag=0
alter ibr_servo acmag=1
ac dec 20 0.01 100meg
let idrv = -i(vbr_servo)
let iinj = 1+0*idrv
wrdata servo_fast_i.txt idrv iinj
.endc
.end
