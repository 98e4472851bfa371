Natis noise bench: estimate from .noise plus kT/C, pedestal-subtracted
.include benches/parts/probed.spice
.param vdd=3.3 vddd=1.2 hold=0
Vdd vdd 0 {vdd}

* clk low tracks, clk high holds
Vclk clksrc 0 dc {hold*vdd} ac 1
Rclk clksrc clk 50
Xch clk out vo vo vo vload vload vrdc vrdc x1 vg_cc vg vbg vbg vdd 0 natis_probed code=16
Vcc vg vg_cc 0
Ivg 0 vg dc 0 ac 0
Ihold 0 xch.xcore.xth.hold dc 0 ac 0

* ADC input in its tracking state, which band-limits the follower while the
* channel holds
Xadc_n out vdd adc vss sg13_hv_nmos w=8u l=0.45u
Xadc_p out vss adc vdd sg13_hv_pmos w=16u l=0.4u
Xadc_c adc vss cap_cmim w=36.5u l=36.5u
Vss vss 0 0

.control
set wr_singlescale
set wr_vecnames

* follower gain, tracking
alter vclk acmag=0
alter ivg acmag=1
ac lin 1 100k 100k
let gain = mag(v(out))/mag(v(vo))
alter ivg acmag=0
alter vclk acmag=1
echo "follower_gain = $&gain" > noise_scalars.txt
* The ADC's capacitor at its highest cap corner, so that the ADC's own kT/C
* taken out of the held noise is never too much
echo "adc_f = 2.2e-12" >> noise_scalars.txt

* everything up to vo, tracking; .noise wants an input source with an AC value
noise v(vo) vclk dec 20 1k 10g
setplot noise1
wrdata noise_track.txt onoise_spectrum

* the follower and its bias, holding, as the ADC's capacitor samples them
alterparam hold = 1
reset
noise v(adc) vclk dec 20 1k 10g
setplot noise3
wrdata noise_hold.txt onoise_spectrum

* hold node capacitance, switch open, from its admittance at 1 MHz
alter vclk acmag=0
alter ihold acmag=1
ac lin 1 1meg 1meg
let ch = imag(1/v(xch.xcore.xth.hold))/(2*pi*1e6)
echo "ch_f = $&ch" >> noise_scalars.txt
.endc
.end
