* nt_bias, nt_inbuf and nt_couple block bench

.param vdd=3.3
.param amp2=0
.include benches/parts/pm_source.spice
.include benches/parts/lines.spice
.include benches/parts/iref.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* SOURCES AND LINES
Xsd ad 0 pm_source amp=1 amp2={amp2}
Xsl al 0 pm_source amp=1 amp2={amp2}
Xld ad in_d 0 line_1ns
Xll al in_l 0 line_26ns
Xiref iref vdd iref_source

* BLOCKS
Xbias iref vbi vref vped vboot ib_inbuf ib_couple ib_integ ib_dcloop ib_th vbg vbg vdd vss nt_bias
Xinbuf in_d in_l vbi x1 vload_i ib_inbuf vdd vss nt_inbuf
Xcouple x1 vg vload_c ib_couple vdd vss nt_couple

* Servo loop break at vload, 0 V in transient
Vinj vload_i vload_c dc 0 ac 0
* Test current into x1 for the coupling time constant
Iinj 0 x1 dc 0 ac 0

* Block-bench stand-in for the integrator: vg held at 1.0 V, with an ammeter
Vamm vg vgs 0
Vvg vgs 0 1.0

* Stand-ins for the other blocks' bias diodes
Rib1 ib_integ 0 20k
Rib2 ib_dcloop 0 20k
Rib3 ib_th 0 20k

.control
save i(vamm) i(vdd) v(vbi) v(x1) v(vped) v(vboot) v(vref) v(xinbuf.tail) v(xinbuf.cd) v(xinbuf.ed) v(xinbuf.cl) v(xinbuf.el) v(vload_c)

* SINGLE CROSSING
tran 20p 80n 0 20p
let iq = -i(vamm)
meas tran q_fs integ iq from=3n to=31n
meas tran q_all integ iq from=3n to=80n
meas tran idd avg i(vdd) from=1n to=4n
meas tran vbi_v find v(vbi) at=3n
meas tran x1_v find v(x1) at=3n
meas tran vped_v find v(vped) at=3n
meas tran vboot_v find v(vboot) at=3n
meas tran vref_v find v(vref) at=3n
let vced = v(xinbuf.cd) - v(xinbuf.ed)
let vcel = v(xinbuf.cl) - v(xinbuf.el)
meas tran vced_pk max vced
meas tran vcel_pk max vcel
meas tran x1_min min v(x1)
let q_fs_pc = q_fs * 1e12
let q_res_pct = 100 * q_all / q_fs
let idd_ma = -idd * 1e3
let vce1 = 0.5 * (vced_pk + vcel_pk + abs(vced_pk - vcel_pk))
set vcefirst = "$&vce1"
echo "vbi_v = $&vbi_v"
echo "x1_v = $&x1_v"
echo "vped_v = $&vped_v"
echo "vboot_v = $&vboot_v"
echo "vref_v = $&vref_v"
echo "q_fs_pc = $&q_fs_pc"
echo "q_res_pct = $&q_res_pct"
echo "x1_min_v = $&x1_min"
echo "idd_ma = $&idd_ma"

* TWO OVERLAPPING CROSSINGS
alterparam amp2=1
reset
tran 20p 80n 0 20p
meas tran tail_min min v(xinbuf.tail)
meas tran vbi_min min v(vbi)
let vced2 = v(xinbuf.cd) - v(xinbuf.ed)
let vcel2 = v(xinbuf.cl) - v(xinbuf.el)
meas tran vced2_pk max vced2
meas tran vcel2_pk max vcel2
let vce2 = 0.5 * (vced2_pk + vcel2_pk + abs(vced2_pk - vcel2_pk))
let vce1 = $vcefirst
let vce_peak_v = 0.5 * (vce1 + vce2 + abs(vce1 - vce2))
echo "tail_min_v = $&tail_min"
echo "vbi_min_v = $&vbi_min"
echo "vce_peak_v = $&vce_peak_v"

* COUPLING TIME CONSTANT
alter iinj acmag=1
ac dec 20 10 10meg
let ig = mag(i(vamm))
let ighf = ig[length(ig)-1]
let k = 0
let fcorner = 0
while k < length(ig)
  if ig[k] > 0.7071 * ighf
    let fcorner = frequency[k]
    break
  end
  let k = k + 1
end
let coupling_tau_us = 1e6 / (2 * pi * real(fcorner))
echo "coupling_tau_us = $&coupling_tau_us"

* SERVO LOOP GAIN
alter iinj acmag=0
alter vinj acmag=1
ac dec 40 1 10meg
let tloop = -v(vload_c) / v(vload_i)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
meas ac servo_fc when tdb=0
meas ac servo_ph find tph at=servo_fc
let servo_pm_deg = 180 + servo_ph
echo "servo_fc_hz = $&servo_fc"
echo "servo_pm_deg = $&servo_pm_deg"

* PEDESTAL DRIFT
set temp = -20
op
let vped_cold = v(vped)
set vped_cold = "$&vped_cold"
set temp = 85
op
let vped_hot = v(vped)
let vped_drift_mv = 1e3 * (v(vped) - $vped_cold)
echo "vped_drift_mv = $&vped_drift_mv"
.endc
.end
