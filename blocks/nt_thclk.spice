.subckt nt_thclk clk trk trk_n vdd vss

* INPUT INVERTER
XN1 n1 clk vss vss sg13_hv_nmos w=2u l=0.45u             ; small load on the 50 ohm clock line
XP1 n1 clk vdd vdd sg13_hv_pmos w=4u l=0.4u

* HOLD PHASE DRIVER
* trk_n comes two stages after clk and opens the switch, so the sampling delay is two gates.
XN2 trk_n n1 vss vss sg13_hv_nmos w=6u l=0.45u ng=2      ; drives the switch pull-down and trk stage
XP2 trk_n n1 vdd vdd sg13_hv_pmos w=12u l=0.4u ng=2

* TRACK PHASE DRIVER
* trk follows trk_n and turns the injection dummy on after the switch is off. The gate resistor
* slows trk_n's edge at XN3 and XP3, whose gate-drain overlap otherwise kicks trk 80 mV past the
* rails at ff.
XR3 trk_n trk_g vss rppd w=0.5u l=38u                     ; 20 kohm
XN3 trk trk_g vss vss sg13_hv_nmos w=4u l=0.45u
XP3 trk trk_g vdd vdd sg13_hv_pmos w=8u l=0.4u ng=2

* WIRE ESTIMATES
Ctrk trk vss 20f                                          ; wire estimate
Ctrkn trk_n vss 20f                                       ; wire estimate

.ends nt_thclk
