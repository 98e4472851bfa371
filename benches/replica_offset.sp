Natis replica offset bench: the held zero-input output against the replica
.include benches/parts/fixture.spice
.param vdd=3.3 vddd=1.2
Vdd vdd 0 {vdd}

* No crossing. Sampling edges at 3 and 28 ns, and the second hold is read
* 11.7 ns after its edge, as the pulse bench reads its pedestal.
Xfix out vdd 0 natis_fixture amp=0 amp2=0 tpulse=8n tclk=3n code=16
.include benches/parts/nodeset.spice

.control
save v(out) v(xfix.xdut.xcore.xth.rep) v(xfix.xdut.xcore.vped)
option method=trap
tran 40p 40.2n 0 40p
meas tran out_ped find v(out) at=39.7n
meas tran rep_v find v(xfix.xdut.xcore.xth.rep) at=39.7n
meas tran vped_v find v(xfix.xdut.xcore.vped) at=39.7n
let offset = 1000*(out_ped-rep_v)
let replica = 1000*(rep_v-vped_v)
echo "offset_mv = $&offset"
echo "replica_mv = $&replica"
echo "pedestal_v = $&out_ped"
.endc
.end
