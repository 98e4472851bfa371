Natis stability bench: loop gains by double injection
.include benches/parts/probed.spice
.param vdd=3.3 vddd=1.2 code=16
Vdd vdd 0 {vdd}

* clock held low, so the switch tracks and vo sees its full load
Vclk clksrc 0 0
Rclk clksrc clk 50
Xch clk out vo vf vo_dc vload vload_in vrdc vrdc_fb x1 vg_cc vg vbg vbg_in vdd 0 natis_probed code={code}
Vcc vg vg_cc 0

* BREAK POINTS
Vbr_integ vf vo dc 0 ac 0
Ibr_integ 0 vf dc 0 ac 0
Vbr_dc vo_dc vo dc 0 ac 0
Ibr_dc 0 vo_dc dc 0 ac 0
Vbr_servo vload_in vload dc 0 ac 0
Ibr_servo 0 vload_in dc 0 ac 0
Vbr_rep vrdc_fb vrdc dc 0 ac 0
Ibr_rep 0 vrdc_fb dc 0 ac 0
Vbr_vbi vbg_in vbg dc 0 ac 0
Ibr_vbi 0 vbg_in dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* integrator, both ends of the trim
compose codes values 0 31
let k = 0
while k < length(codes)
  let c = codes[k]
  set code_text = "$&c"
  alterparam code = $&c
  reset
  alter vbr_integ acmag=1
  ac dec 20 1k 10g
  let vdrv = v(vo)
  let vload = v(vf)
  wrdata integ{$code_text}_v.txt vdrv vload
  alter vbr_integ acmag=0
  alter ibr_integ acmag=1
  ac dec 20 1k 10g
  let idrv = -i(vbr_integ)
  let iinj = 1+0*idrv
  wrdata integ{$code_text}_i.txt idrv iinj
  alter ibr_integ acmag=0
  let k = k + 1
end

* DC loop, x1 servo, replica and vbi loops at mid code
alterparam code = 16
reset
alter vbr_dc acmag=1
ac dec 20 1 1g
let vdrv = v(vo)
let vload = v(vo_dc)
wrdata dcloop_v.txt vdrv vload
alter vbr_dc acmag=0
alter ibr_dc acmag=1
ac dec 20 1 1g
let idrv = -i(vbr_dc)
let iinj = 1+0*idrv
wrdata dcloop_i.txt idrv iinj
alter ibr_dc acmag=0

alter vbr_servo acmag=1
ac dec 20 0.01 100meg
let vdrv = v(vload)
let vload = v(vload_in)
wrdata servo_v.txt vdrv vload
alter vbr_servo acmag=0
alter ibr_servo acmag=1
ac dec 20 0.01 100meg
let idrv = -i(vbr_servo)
let iinj = 1+0*idrv
wrdata servo_i.txt idrv iinj
alter ibr_servo acmag=0

alter vbr_rep acmag=1
ac dec 20 1k 10g
let vdrv = v(vrdc)
let vload = v(vrdc_fb)
wrdata replica_v.txt vdrv vload
alter vbr_rep acmag=0
alter ibr_rep acmag=1
ac dec 20 1k 10g
let idrv = -i(vbr_rep)
let iinj = 1+0*idrv
wrdata replica_i.txt idrv iinj
alter ibr_rep acmag=0

alter vbr_vbi acmag=1
ac dec 20 1 1g
let vdrv = v(vbg)
let vload = v(vbg_in)
wrdata vbi_v.txt vdrv vload
alter vbr_vbi acmag=0
alter ibr_vbi acmag=1
ac dec 20 1 1g
let idrv = -i(vbr_vbi)
let iinj = 1+0*idrv
wrdata vbi_i.txt idrv iinj
.endc
.end
