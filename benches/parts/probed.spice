* The channel's core on its board with its loops opened at ports, for
* small-signal benches. The bench joins each pair (a 0 V source, and a
* current injection in the stability bench): vo to vf, vo to vo_dc, vload
* to vload_in, vrdc to vrdc_fb and vg_cc to vg.
.include blocks/natis_channel.spice
.include benches/parts/pm_source.spice
.include benches/parts/lines.spice
.include benches/parts/iref.spice

.subckt natis_probed clk out vo vf vo_dc vload vload_in vrdc vrdc_fb x1 vg_cc vg vdd vss code=16
Xsd ad vss pm_source amp=0 amp2=0
Xsl al vss pm_source amp=0 amp2=0
Xld ad in_d vss line_1ns
Xll al in_l vss line_26ns
Xiref iref vdd iref_source

* TRIM BITS
* The trim register's outputs on vddd, each bit and its complement, drive the level shifters.
Va0 a0 vss {vddd*(floor(code/1)-2*floor(code/2))}
Va1 a1 vss {vddd*(floor(code/2)-2*floor(code/4))}
Va2 a2 vss {vddd*(floor(code/4)-2*floor(code/8))}
Va3 a3 vss {vddd*(floor(code/8)-2*floor(code/16))}
Va4 a4 vss {vddd*(floor(code/16)-2*floor(code/32))}
Va_n0 a_n0 vss {vddd*(1-floor(code/1)+2*floor(code/2))}
Va_n1 a_n1 vss {vddd*(1-floor(code/2)+2*floor(code/4))}
Va_n2 a_n2 vss {vddd*(1-floor(code/4)+2*floor(code/8))}
Va_n3 a_n3 vss {vddd*(1-floor(code/8)+2*floor(code/16))}
Va_n4 a_n4 vss {vddd*(1-floor(code/16)+2*floor(code/32))}
Xls0 a0 a_n0 b0 vdd vss nt_lvlsh
Xls1 a1 a_n1 b1 vdd vss nt_lvlsh
Xls2 a2 a_n2 b2 vdd vss nt_lvlsh
Xls3 a3 a_n3 b3 vdd vss nt_lvlsh
Xls4 a4 a_n4 b4 vdd vss nt_lvlsh

Xcore in_d in_l clk iref b0 b1 b2 b3 b4 out vo vf vo_dc vload vload_in vrdc vrdc_fb x1 vg_cc vg vdd vss
+ natis_core
.ends natis_probed
