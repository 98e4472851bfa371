* The channel's core on its board with its loops opened at ports, for
* small-signal benches. The bench joins each pair (a 0 V source, and a
* current injection in the stability bench): vo to vf, vo to vo_dc, vload
* to vload_in, vrdc to vrdc_fb, vg_cc to vg and vbg to vbg_in.
.include blocks/natis_channel.spice
.include benches/parts/pm_source.spice
.include benches/parts/lines.spice
.include benches/parts/iref.spice
.include benches/parts/trim_inputs.spice

.subckt natis_probed clk out vo vf vo_dc vload vload_in vrdc vrdc_fb x1 vg_cc vg vbg vbg_in vdd vss
+ code=16
Xsd ad vss pm_source amp=0 amp2=0
Xsl al vss pm_source amp=0 amp2=0
Xld ad in_d vss line_1ns
Xll al in_l vss line_26ns
Xiref iref vdd iref_source

* TRIM BITS
Xtrim b0 b1 b2 b3 b4 vdd vss trim_inputs code={code}

Xcore in_d in_l clk iref b0 b1 b2 b3 b4 out vo vf vo_dc vload vload_in vrdc vrdc_fb x1 vg_cc vg vbg vbg_in
+ vdd vss natis_core
.ends natis_probed
