* nt_refdist block bench

.param vdd=3.3
.include benches/parts/iref.spice

* Stand-in for the iref input of nt_bias. The mirror and follower devices keep their drains on
* vss, so that they load the pin with their gates and draw no current of their own.
.subckt iref_load in vss
Xmnref in in vss vss sg13_hv_nmos w=20u l=2u
Xmnp vss in vss vss sg13_hv_nmos w=10u l=2u
Xmsb vss in vss vss sg13_hv_nmos w=60u l=2u
Xmse vss in vss vss sg13_hv_nmos w=200u l=2u ng=10
.ends iref_load

* SUPPLIES
Vboard board 0 3.3  ; board supply, the same at every corner
Vssr vssr 0 0
Vdd0 vdd0 0 dc {vdd} ac 0
Vdd1 vdd1 0 dc {vdd} ac 0 pwl(0 0 10u {vdd})
Vdd2 vdd2 0 dc {vdd} ac 0
Vdd3 vdd3 0 dc {vdd} ac 0
Vss0 vss0 0 0
Vss1 vss1 0 0
Vss2 vss2 0 0
Vss3 vss3 0 0

* REFERENCE
Xsource board_out board iref_source
Vin board_out iref 0
Xdist iref vssr io0 io1 io2 io3 vdd0 vdd1 vdd2 vdd3 nt_refdist

* CHANNEL LOADS
Vio0 io0 in0 0
Xload0 in0 vss0 iref_load
Vio1 io1 in1 0
Xload1 in1 vss1 iref_load
Vio2 io2 in2 0
Xload2 in2 vss2 iref_load
Vio3 io3 in3 0
Xload3 in3 vss3 iref_load

.control
save i(vin) i(vio0) i(vio1) i(vio2) i(vio3) i(vdd0) i(vdd1) i(vdd2) i(vdd3) v(vdd1) v(io1)

* COPY ERRORS
op
let iin = i(vin)
let vnom = v(vdd1)
set board = "$&iin"
set vnom = "$&vnom"
let board_ua = 1e6 * iin
echo "board_ua = $&board_ua"
let copy0_err_pct = 100 * (i(vio0) / iin - 1)
let copy1_err_pct = 100 * (i(vio1) / iin - 1)
let copy2_err_pct = 100 * (i(vio2) / iin - 1)
let copy3_err_pct = 100 * (i(vio3) / iin - 1)
let idd0_ua = -1e6 * i(vdd0)
let idd1_ua = -1e6 * i(vdd1)
let idd2_ua = -1e6 * i(vdd2)
let idd3_ua = -1e6 * i(vdd3)
echo "copy0_err_pct = $&copy0_err_pct"
echo "copy1_err_pct = $&copy1_err_pct"
echo "copy2_err_pct = $&copy2_err_pct"
echo "copy3_err_pct = $&copy3_err_pct"
echo "idd0_ua = $&idd0_ua"
echo "idd1_ua = $&idd1_ua"
echo "idd2_ua = $&idd2_ua"
echo "idd3_ua = $&idd3_ua"
echo "io1_v = $&v(io1)"

* NEIGHBOUR SUPPLY STEP
set worst = 0
foreach j 0 1 2 3
  dc vdd$j 3.0 3.6 0.6
  foreach k 0 1 2 3
    if $j <> $k
      let step = 100 * abs(i(vio$k)[1] / i(vio$k)[0] - 1)
      let last = $worst
      if step > last
        set worst = "$&step"
      end
    end
  end
end
echo "neighbour_supply_pct = $worst"

* ONE SUPPLY OFF
dc vdd3 0 $vnom $vnom
set worst = 0
foreach k 0 1 2
  let step = 100 * abs(i(vio$k)[0] / i(vio$k)[1] - 1)
  let last = $worst
  if step > last
    set worst = "$&step"
  end
end
echo "supply_off_pct = $worst"

* CROSS-SUPPLY TRANSFER
foreach f 1k 100k
  set worst = 0
  foreach j 0 1 2 3
    alter vdd$j acmag = 1
    ac lin 1 $f $f
    foreach k 0 1 2 3
      if $j <> $k
        let transfer = 100 * mag(i(vio$k)) / $board
        let last = $worst
        if transfer > last
          set worst = "$&transfer"
        end
      end
    end
    alter vdd$j acmag = 0
  end
  strcmp low "$f" "1k"
  if $low = 0
    set worst_low = "$worst"
  else
    set worst_high = "$worst"
  end
end
let larger = $worst_low
if $worst_high > larger
  let larger = $worst_high
end
echo "cross_supply_1khz_pct_per_v = $worst_low"
echo "cross_supply_100khz_pct_per_v = $worst_high"
echo "cross_supply_pct_per_v = $&larger"

* POWER-UP OF CHANNEL 1
* The settling time counts from the start of the 10 us ramp of vdd1.
tran 20n 40u 0 20n
meas tran io1_final find i(vio1) at=39u
let settle = abs(i(vio1) / io1_final - 1)
meas tran powerup_s when settle=0.01 cross=last
let powerup_us = 1e6 * powerup_s
echo "powerup_us = $&powerup_us"

* KICK ON THE OTHER COPIES
set worst = 0
foreach k 0 2 3
  let kick = 100 * vecmax(abs(i(vio$k) / i(vio$k)[0] - 1))
  let last = $worst
  if kick > last
    set worst = "$&kick"
  end
end
echo "powerup_kick_pct = $worst"

* PEDESTAL DRIFT
* Runs last because it leaves the temperature away from the corner's.
foreach neighbours 30 36
  let vn = $neighbours / 10
  alter vdd0 dc = vn
  alter vdd2 dc = vn
  alter vdd3 dc = vn
  set temp = -20
  op
  let cold = i(vio1)
  let ratio = i(vio1) / i(vin)
  set cold = "$&cold"
  set ratio = "$&ratio"
  set temp = 85
  op
  let drift = 100 * (i(vio1) / $cold - 1)
  let copy_drift = 100 * (i(vio1) / i(vin) / $ratio - 1)
  * The pedestal moves about 15 mV per % of iref.
  let drift_mv = 15 * abs(drift)
  echo "drift_pct_nb$neighbours = $&drift"
  echo "copy_drift_pct_nb$neighbours = $&copy_drift"
  echo "drift_mv_nb$neighbours = $&drift_mv"
  set drift$neighbours = "$&drift_mv"
end
let larger = $drift30
if $drift36 > larger
  let larger = $drift36
end
echo "pedestal_drift_mv = $&larger"
.endc
.end
