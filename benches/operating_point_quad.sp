Natis four-channel operating point: every node of the macro in its package on the board at rest
.include benches/parts/quad_fixture.spice
.param vdd=3.3 vddd=1.2
Vdd0 vdd0 0 {vdd}
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Xfix out0 out1 out2 out3 vdd0 vdd1 vdd2 vdd3 0 quad_fixture amp0=0 amp1=1 amp2=0 amp3=0
+ tpulse=33n tclk=3n code=16
.include benches/parts/nodeset_quad.spice

.control
op
print all > operating_point_quad.txt
let pedestal = v(out1)
echo "out_op_v = $&pedestal"
.endc
.end
