* Natis channel: delay-line subtraction integrator and track-and-hold

* CORE
* Every loop of the channel has both of its ends on a port here. natis_channel ties them, and the
* small-signal benches open them (benches/parts/probed.spice), so both use this one wiring.
*   vo, vf         integrator output, top of Cf
*   vo, vo_dc      integrator output, DC loop input
*   vload, vload_in  servo output, load gate on x1
*   vrdc, vrdc_fb  replica amplifier output, replica gate
*   vg_cc, vg      bottom plate of Cc, integrator input
*   vbg, vbg_in    vbi amplifier output, follower's sink gate
.subckt natis_core in_d in_l clk iref b0 b1 b2 b3 b4 out vo vf vo_dc vload vload_in vrdc vrdc_fb
+ x1 vg_cc vg vbg vbg_in vdd vss
Xbias iref vbi vref vped vboot ib_inbuf ib_couple ib_integ ib_dcloop ib_th vbg vbg_in vdd vss nt_bias
Xinbuf in_d in_l vbi x1 vload_in ib_inbuf vdd vss nt_inbuf
Xcouple x1 vg_cc vload ib_couple vdd vss nt_couple
Xinteg vg vref vo vf b0 b1 b2 b3 b4 ib_integ vdd vss nt_integ
Xdcloop vo_dc vrdc vg ib_dcloop vdd vss nt_dcloop
Xthclk clk trk trk_n vdd vss nt_thclk
Xth vo trk trk_n vboot vped vrdc vrdc_fb out ib_th vdd vss nt_th

* WIRE ESTIMATES
Cw_x1 x1 vss 0.3p
Cw_vg vg vss 0.3p
Cw_vo vo vss 0.2p
.ends natis_core

.subckt natis_channel in_d in_l clk iref b0 b1 b2 b3 b4 out vdd vss
Xcore in_d in_l clk iref b0 b1 b2 b3 b4 out vo vo vo vload vload vrdc vrdc x1 vg vg vbg vbg vdd vss
+ natis_core
.ends natis_channel
