.subckt nt_thclk clk trk trk_n vdd vss

* LOGIC RAILS
* The stages run between vdl and vsl, some 4 % and 2 % of vdd inside the supply. Each edge kicks
* the node that drives it some 40 mV past its rail through the gate-drain overlap, and a node kicked
* past vdd or vss puts more than the supply across the devices on it. The capacitors carry the
* edges' charge. With the clock running at tt, vdl swings 3.07 to 3.13 V and vsl 84 to 132 mV.
XRs vdd vdl vss rppd w=2u l=15.4u                         ; 2 kohm
XRb vdl vsl vss rppd w=0.5u l=84u                         ; 44 kohm, 70 uA
XRg vsl vss vss rppd w=2u l=7.7u                          ; 1 kohm
XCd vdl vss cap_cmim w=80u l=80u                          ; 9.6 pF
XCs vsl vss cap_cmim w=80u l=80u

* INPUT INVERTER
XN1 n1 clk vsl vss sg13_hv_nmos w=2u l=0.45u             ; small load on the 50 ohm clock line
XP1 n1 clk vdl vdd sg13_hv_pmos w=4u l=0.4u

* HOLD PHASE DRIVER
* trk_n comes two stages after clk and opens the switch, so the sampling delay is two gates.
XN2 trk_n n1 vsl vss sg13_hv_nmos w=6u l=0.45u ng=2      ; drives the switch pull-down and trk stage
XP2 trk_n n1 vdl vdd sg13_hv_pmos w=12u l=0.4u ng=2

* TRACK PHASE DRIVER
* trk follows trk_n and turns the injection dummy on after the switch is off. The gate resistor
* slows trk_n's edge at XN3 and XP3, whose gate-drain overlap otherwise kicks trk 80 mV past the
* rails at ff.
XR3 trk_n trk_g vss rppd w=0.5u l=38u                     ; 20 kohm
XN3 trk trk_g vsl vss sg13_hv_nmos w=4u l=0.45u
XP3 trk trk_g vdl vdd sg13_hv_pmos w=8u l=0.4u ng=2

* WIRE ESTIMATES
Ctrk trk vss 20f                                          ; wire estimate
Ctrkn trk_n vss 20f                                       ; wire estimate

.ends nt_thclk
