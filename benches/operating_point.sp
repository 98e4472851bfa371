Natis operating point: every node of the channel on its board at rest
.include benches/parts/fixture.spice
.param vdd=3.3 vddd=1.2
Vdd vdd 0 {vdd}
Xfix out vdd 0 natis_fixture amp=1 amp2=0 tpulse=33n tclk=3n code=16

.control
op
print all > operating_point.txt
let pedestal = v(out)
echo "out_op_v = $&pedestal"
.endc
.end
