Natis nt_th bench: held output over the 1 V input range, best straight line
.include blocks/nt_thclk.spice
.include blocks/nt_bias.spice
.include benches/parts/clock.spice
.include benches/parts/iref.spice
.include benches/parts/adc_model.spice
.param vdd=3.3 level=0 tsamp=45n
Vdd vdd 0 {vdd}

* BIAS
Xiref iref vdd iref_source
Xbias iref vbi vref vped vboot ib_inbuf ib_couple ib_integ ib_dcloop ib_th vbg vbg vdd 0 nt_bias
* The other blocks' bias currents end in diodes, as they do in those blocks.
Xdinbuf ib_inbuf ib_inbuf 0 0 sg13_hv_nmos w=12.5u l=0.5u
Xdcouple ib_couple ib_couple 0 0 sg13_hv_nmos w=10u l=1u
Xdinteg ib_integ ib_integ 0 0 sg13_hv_nmos w=20u l=1u ng=2
Xddcloop ib_dcloop ib_dcloop 0 0 sg13_hv_nmos w=10u l=1u

* CLOCK AND ADC
* Two sampling edges, at tsamp-25n and tsamp. The first cycle only settles the bootstrap and the ADC.
Xclk clk 0 clock_source trise={tsamp-25n}
Xadc out vdd 0 adc_model trise={tsamp-25n}

* INTEGRATOR STAND-IN
* vo rides on the mean of vrdc, as the DC loop holds it, and steps up by level over 3 ns, ending
* 6 ns before the sampling edge. 32 ohm is the integrator's closed-loop output impedance with the
* channel's loops closed (AC run at tt, flat from 1 to 100 MHz), and 5 pF is its compensation capacitor.
Evrdc vrdc_buf 0 vrdc 0 1
Rmean vrdc_buf vrdc_mean 1k
Cmean vrdc_mean 0 1n
Eped base 0 vrdc_mean 0 1
Vstep step base PWL(0 0 {tsamp-9n} 0 {tsamp-6n} {level})
Rout step vo 32
Xcout vo 0 cap_cmim w=57.7u l=57.7u

Xthclk clk trk trk_n vdd 0 nt_thclk
Xth vo trk trk_n vboot vped vrdc vrdc out ib_th vdd 0 nt_th

.control
save v(out) v(vo)
setplot const
let held = vector(11)
let vin = vector(11)
let k = 0
while k < 11
  let a = k * 0.1
  alterparam level = $&a
  reset
  tran 20p 60n 0 20p
  * out is read 0.1 ns before the ADC switch starts to open, at the end of the second hold phase
  meas tran heldk find v(out) at=56.7n
  meas tran vink find v(vo) at=44.9n
  let const.held[const.k] = heldk
  let const.vin[const.k] = vink
  echo "point $&const.k vo $&vink out $&heldk"
  setplot const
  let k = k + 1
end

* BEST STRAIGHT LINE
* The deviation is referred to vo, in % of the 1 V input range.
let mx = mean(vin)
let my = mean(held)
let slope = mean((vin - mx) * (held - my)) / mean((vin - mx) * (vin - mx))
let resid = (held - my - slope * (vin - mx)) / slope
let inl_pct = 100 * vecmax(abs(resid))
let th_gain = slope
let out_zero_v = held[0]
echo "inl_pct = $&inl_pct"
echo "th_gain = $&th_gain"
echo "out_zero_v = $&out_zero_v"
.endc
.end
