* The four-channel macro in its package on the board. Each channel has its own PM sources, lines,
* ADC input and supply, and the clock, the reference current and the static trim codes are shared.
* amp0 to amp3: each channel's crossing in full scales; tpulse, tclk and code as in the channel's
* fixture. vdd0 to vdd3 are the board's supply nodes, one a channel, and vss its ground plane.
.include blocks/natis_quad.spice
.include benches/parts/package.spice
.include benches/parts/pm_source.spice
.include benches/parts/lines.spice
.include benches/parts/clock.spice
.include benches/parts/iref.spice
.include benches/parts/adc_model.spice

* ONE CHANNEL'S BOARD
* The supply reaches its pin through 1 nH of trace, with a 100 nF ceramic (0.5 nH, 20 mohm) at the pin.
.subckt channel_board in_d in_l out vdd vdd_pin vss amp=0 tpulse=33n tclk=3n
Xsd ad vss pm_source amp={amp} amp2=0 t0={tpulse}
Xsl al vss pm_source amp={amp} amp2=0 t0={tpulse}
Xld ad in_d vss line_1ns
Xll al in_l vss line_26ns
Xadc out vdd vss adc_model trise={tclk}
Ltrace vdd vdd_pin 1n
Cdec vdd_pin dec 100n
Ldec dec esr 0.5n
Rdec esr vss 20m
.ends channel_board

* ONE CHANNEL'S CODE
* The trim chain holds its code while the channels run, so its outputs are levels on vddd.
.subckt channel_code q0 q1 q2 q3 q4 q_n0 q_n1 q_n2 q_n3 q_n4 vssd code=16
Vq0 q0 vssd {vddd*(floor(code/1)-2*floor(code/2))}
Vq1 q1 vssd {vddd*(floor(code/2)-2*floor(code/4))}
Vq2 q2 vssd {vddd*(floor(code/4)-2*floor(code/8))}
Vq3 q3 vssd {vddd*(floor(code/8)-2*floor(code/16))}
Vq4 q4 vssd {vddd*(floor(code/16)-2*floor(code/32))}
Vq_n0 q_n0 vssd {vddd*(1-floor(code/1)+2*floor(code/2))}
Vq_n1 q_n1 vssd {vddd*(1-floor(code/2)+2*floor(code/4))}
Vq_n2 q_n2 vssd {vddd*(1-floor(code/4)+2*floor(code/8))}
Vq_n3 q_n3 vssd {vddd*(1-floor(code/8)+2*floor(code/16))}
Vq_n4 q_n4 vssd {vddd*(1-floor(code/16)+2*floor(code/32))}
.ends channel_code

.subckt quad_fixture out0 out1 out2 out3 vdd0 vdd1 vdd2 vdd3 vss
+ amp0=0 amp1=1 amp2=0 amp3=0 tpulse=33n tclk=3n code=16

* BOARDS
Xb0 in_d0_b in_l0_b out0 vdd0 vdd0_pin vss channel_board amp={amp0} tpulse={tpulse} tclk={tclk}
Xb1 in_d1_b in_l1_b out1 vdd1 vdd1_pin vss channel_board amp={amp1} tpulse={tpulse} tclk={tclk}
Xb2 in_d2_b in_l2_b out2 vdd2 vdd2_pin vss channel_board amp={amp2} tpulse={tpulse} tclk={tclk}
Xb3 in_d3_b in_l3_b out3 vdd3 vdd3_pin vss channel_board amp={amp3} tpulse={tpulse} tclk={tclk}
Xclk clk_b vss clock_source trise={tclk}
Xiref iref_b vdd1 iref_source
Vddd vddd_b vss {vddd}
Rsdo sdo_b vss 1meg

* PACKAGE
* The trim chain's inputs sit idle at the board: sclk, sdi and load low, rst_n high.
Xpkg in_d0 in_l0 in_d1 in_l1 in_d2 in_l2 in_d3 in_l3 out0_die out1_die out2_die out3_die
+ vdd0_die vdd1_die vdd2_die vdd3_die vss0_die vss1_die vss2_die vss3_die clk iref vssr vddd vssd
+ sclk sdi load rst_n sdo
+ in_d0_b in_l0_b in_d1_b in_l1_b in_d2_b in_l2_b in_d3_b in_l3_b out0 out1 out2 out3
+ vdd0_pin vdd1_pin vdd2_pin vdd3_pin vss vss vss vss vss vss vss vss
+ clk_b iref_b vss vddd_b vss vss vss vss vddd_b sdo_b
+ vss vss0_die vss1_die vss2_die vss3_die vssr vssd natis_package

* MACRO
Xcode0 c0 c1 c2 c3 c4 cn0 cn1 cn2 cn3 cn4 vssd channel_code code={code}
Xcode1 c5 c6 c7 c8 c9 cn5 cn6 cn7 cn8 cn9 vssd channel_code code={code}
Xcode2 c10 c11 c12 c13 c14 cn10 cn11 cn12 cn13 cn14 vssd channel_code code={code}
Xcode3 c15 c16 c17 c18 c19 cn15 cn16 cn17 cn18 cn19 vssd channel_code code={code}
Xq in_d0 in_l0 in_d1 in_l1 in_d2 in_l2 in_d3 in_l3 out0_die out1_die out2_die out3_die
+ vdd0_die vss0_die vdd1_die vss1_die vdd2_die vss2_die vdd3_die vss3_die clk iref vssr vssd
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19
+ cn0 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15 cn16 cn17 cn18 cn19
+ natis_quad
.ends quad_fixture
