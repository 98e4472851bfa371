.subckt nt_couple x1 vg vload ib vdd vss

* COUPLING CAPACITOR
Xcc x1 vg cap_cmim w=346u l=346u

* X1 REFERENCE
Xmib ib ib vss vss sg13_hv_nmos w=10u l=1u
Xmref xref ib vss vss sg13_hv_nmos w=10u l=1u
Xrref vdd xref vss rppd w=1u l=61.3u
Xcref xref vdd cap_cmim w=60u l=60u
* Rx sets the impedance of x1, because the mirror and cascodes on x1 are several Mohm.
* It is rppd, not rhigh, so that its spread keeps both the coupling time constant and
* the servo phase margin in range. A larger value moves the servo pole on x1 below its
* crossover. At 390 kohm the input stage's last settling after the fast state moved x1
* twice as far. At 195 kohm the coupling time constant is still 39 us at ff.
Xrx x1 xref vss rppd w=0.5u l=375u  ; 195 kohm

* SENSE FILTER
Xrf x1 xs vss rhigh w=0.5u l=367u
Xcf xs vss cap_cmim w=60u l=60u

* SERVO OTA
* Degenerated pair and 10:1 output mirrors give about 70 nS into Cv. vload loses a fixed
* 0.34 nA in simulation (the 10 Gohm shunt on vload and on the load gate's inner node), which
* the pair carries as an offset of that current over the gain: some 10 mV at 10:1 and 22 mV at
* 30:1 at ss. The offset moves x1's target when the fast state changes the gain, so the output
* mirrors are as strong as Rx leaves the loop's crossover room for (1 to 2 kHz).
* Every device is large and long because the output mirrors run at some 20 nA, where a few
* nA of mismatch would already move x1 by 0.1 V. The 60u sides are 60 fingers of 1u, so
* that their narrow-width shift matches the 1u fingers of the outputs.
Xm1 d1 xs n1 vss sg13_hv_nmos w=20u l=10u
Xm2 d2 xref n2 vss sg13_hv_nmos w=20u l=10u
Xrs n1 n2 vss rhigh w=0.5u l=610u
Xmt1 n1 ib vss vss sg13_hv_nmos w=4u l=40u
Xmt2 n2 ib vss vss sg13_hv_nmos w=4u l=40u
Xmp1 d1 d1 vdd vdd sg13_hv_pmos w=60u l=50u ng=60
Xmp2 d2 d2 vdd vdd sg13_hv_pmos w=60u l=50u ng=60
Xmpo vload d1 vdd vdd sg13_hv_pmos w=6u l=50u ng=6
Xmpa na d2 vdd vdd sg13_hv_pmos w=60u l=50u ng=60
Xmna na na vss vss sg13_hv_nmos w=60u l=80u ng=60
Xmno vload na vss vss sg13_hv_nmos w=6u l=80u ng=6
* The model's series node sits on the cmim's first pin, where the simulator's shunt on it would
* draw another 0.17 nA from vload, so vdd is the first pin.
Xcv vdd vload cap_cmim w=283u l=283u

* LOGIC RAILS
* The hold timer's inverters, the fast-state latch's pull-up, the vg hold's mirror switch and its
* load return to vdl and vsl, some 40 mV inside the supply. In every crossing x1, vg and vload kick
* the nodes that these devices hold by up to a few mV through the gates on them, and a node kicked
* past vdd or vss puts more than the supply across the devices between it and the other rail.
Xrs_t vdd vdl vss rppd w=2u l=7.7u  ; 1 kohm
Xrs_m vdl vsl vss rppd w=0.5u l=154u  ; 80 kohm, 40 uA
Xrs_b vsl vss vss rppd w=2u l=7.7u  ; 1 kohm
Xcs_t vdl vss cap_cmim w=36u l=36u  ; 2 pF
Xcs_b vsl vss cap_cmim w=36u l=36u

* START-UP TIMERS
* Both releases are slowed by long pull-downs, because sharp release edges stopped the start-up
* transient with "timestep too small" in the vbi follower of nt_bias.
Xmtd2 tmh ib vss vss sg13_hv_nmos w=1u l=40u
Xct2 tmh vdd cap_cmim w=45u l=45u  ; 3 pF
Xmhp hold_n tmh vdl vdd sg13_hv_pmos w=8u l=1u  ; trips near 2.2 V
Xmhn hold_n tmh vsl vss sg13_hv_nmos w=1u l=4u
Xmhp2 hold hold_n vdd vdd sg13_hv_pmos w=2u l=1u
Xmhn2 hold hold_n vsl vss sg13_hv_nmos w=1u l=10u  ; slow release edge

* The fast-state ramp starts at vss and is charged to vdd by a 31 nA copy of ib, so it sits at vdd
* in a DC solution and after a supply dip.
Xmfs fp ib vss vss sg13_hv_nmos w=1u l=40u
Xmfp fp fp vdd vdd sg13_hv_pmos w=4u l=10u
Xmfo ramp fp vdd vdd sg13_hv_pmos w=1u l=10u
* The fast state lasts until the board's blocking capacitors have nearly stopped charging, because the
* two lines' unequal loss turns their current into a difference at the pair that the run state follows
* too slowly. Ended near 300 us, it left out 15 mV off after 500 us at ss with a 0.24 % line.
Xcr ramp vss cap_cmim w=63.2u l=63.2u  ; 6.0 pF
Xmcp clr_n ramp vdd vdd sg13_hv_pmos w=4u l=1u  ; trips near vdd - 1.2 V
Xmcn clr_n ramp vss vss sg13_hv_nmos w=1u l=4u
Xmdp clr clr_n vdd vdd sg13_hv_pmos w=2u l=1u
Xmdn clr clr_n vss vss sg13_hv_nmos w=1u l=1u

* FAST-STATE LATCH
* fast is set only by the supply ramp through its 0.5 pF to vdd. A 31 nA source holds it against
* leakage, which let it sag 0.8 V by 200 us at ff and 85 C and half opened the gate pull-ups.
* The clear overrides that source, so a DC solution has the latch cleared and a supply dip in
* operation cannot set it again. A cross-coupled pair here left the channel without an operating
* point.
Xcs fast vdd cap_cmim w=18u l=18u
Xcn fast_n vss cap_cmim w=18u l=18u
Xmlp fast_n fast vdl vdd sg13_hv_pmos w=1u l=2u
Xmln fast_n fast vss vss sg13_hv_nmos w=1u l=2u
Xmlk fast fast_n vss vss sg13_hv_nmos w=1u l=2u
Xmlc fast clr vss vss sg13_hv_nmos w=1u l=10u  ; slow release edge
Xmlh fast fp vdd vdd sg13_hv_pmos w=1u l=10u

* FAST SERVO
* During start-up extra output devices take both output mirrors from 6 to 100 units (the diodes are
* 60) and Cl turns the load into a local shunt on x1. With 120 units the fast-state operating point
* failed at ss. The extra outputs match the normal ones in size and drain voltage, so leaving the
* fast state changes no current into vload. They leave in one step, because every lower gain on
* the way keeps Cl and integrates on it alone (43 pF at 0.24 uS is 180 us), which let x1 trail the
* settling input stage by 70 to 150 mV.
Xmsp gpx fast_n d1 vdd sg13_hv_pmos w=1u l=0.4u
Xmsu gpx fast vdd vdd sg13_hv_pmos w=1u l=0.4u
Xmsn gnx fast na vss sg13_hv_nmos w=1u l=0.45u
Xmsd gnx fast_n vss vss sg13_hv_nmos w=1u l=0.45u
Xmpox vload gpx vdd vdd sg13_hv_pmos w=94u l=50u ng=94
Xmnox vload gnx vss vss sg13_hv_nmos w=94u l=80u ng=94
* The switch sits on vload's side, so that in the run state cl floats from x1, whose 195 kohm takes
* the shunt's current on cl, and not from vload, which it pulled 0.44 nA after the fast state.
Xcl x1 cl cap_cmim w=169u l=169u  ; 43 pF
Xmsl vload fast_n cl vdd sg13_hv_pmos w=2u l=0.4u
* The extra outputs' gates step by some 0.8 V as the fast state ends, and their overlap kicks vload
* some 2.3 mV down at every corner, which sent x1 some 30 mV past its run-state value. Xck from
* fast_n returns most of it, so that x1 moves little more than to its run-state value, which sits
* some 10 mV above the fast state's because vload loses a fixed current. With vbi held by its loop
* nothing else pulls x1 down after the fast state, and 0.035 pF let x1 rise 30 mV at tt.
Xck fast_n vload cap_cmim w=7.53u l=7.53u  ; 0.085 pF

* VLOAD PRESET
* A 1:4 replica of the load holds vload where the load carries the mirror deficit, because Cv
* brings vload up with the supply and the servo alone would take up to 240 us to pull it back.
* The replica stays biased in operation, so its open switch sees under 0.1 V instead of
* floating up to vdd.
Xrrp vdd srep vss rppd w=1u l=122u  ; 32 kohm
Xmrp vrep vrep srep srep sg13_hv_pmos w=10u l=1u
Xmrs vrep ib vss vss sg13_hv_nmos w=1.6u l=1u  ; 10 uA
Xmrw vload hold_n vrep vdd sg13_hv_pmos w=2u l=0.4u

* VG HOLD
* Cc takes about 250 pC while x1 comes up, and the DC loop alone would need some 250 us to
* supply it. vg is held on a local copy of vref instead. The copy is set a little high so that vo
* waits at its low end, because the track-and-hold loses its bootstrap when vo sits near vdd.
Xmgs gs ib vss vss sg13_hv_nmos w=20u l=1u  ; 100 uA
Xmge gp hold gs vss sg13_hv_nmos w=10u l=0.45u
Xmgp gp gp vdd vdd sg13_hv_pmos w=20u l=1u
Xmgo vgl gp vdd vdd sg13_hv_pmos w=20u l=1u
Xmgt gp hold vdl vdd sg13_hv_pmos w=1u l=0.4u
Xrgl vgl vsl vss rppd w=2u l=64.8u  ; trimmed for the mirror error and vsl (155 mV while the mirror runs), 20 to 65 mV above vref
Xmvg vg hold vgl vss sg13_hv_nmos w=10u l=0.45u

.ends nt_couple
