Design notes
============

These notes keep each design failure met while building the channel, with its cause and its fix. Every
figure is from a schematic simulation in ngspice with the kit's models. Most were run by ``signoff sim``
on the bench named. A few come from hand-edited copies of those runs that are not committed: the device
isolation on x1, the DC Monte Carlo of the front end, the per-device ``.noise`` contributions and the
rejected start-up and noise variants.

Front end
---------

vbi follower base at ss
   At ss, 3.0 V, -20 C the follower's base must sit near vbi + 0.9 V, about 0.1 V below vdd, so no PMOS
   current source can drive it. The base is now pulled up from vdd through rppd with a sink from iref,
   so vbi hangs a fixed drop below vdd (2.0 V at ss, 2.3 V at tt, 2.7 V at ff).

vbi sagging while the blocking capacitors charge
   After a supply ramp the board's two 1 uF blocking capacitors charge from vbi through the back
   termination, the line and the on-chip termination (about 49 ohm, 49 us). The follower alone has some
   25 ohm at its 1 mA, and its V_BE rises with the charging current, so vbi was still 85 mV low at
   100 us and 13 mV low at 300 us at ss_3v0_m20, the capacitors charged with 70 to 90 us, and each still
   drew 0.40 mA at 300 us (start-up bench with waveforms written out, hand-made copy). Raising the
   follower's current to 3 mA left 0.33 mA. An amplifier now compares vbi with a 1:16 replica of the
   follower and sets the follower's sink, so vbi is within 0.5 mV of its final value from 100 us and the
   capacitors charge with 53 us (0.16 mA at 300 us). The loop crosses over at 24 to 37 kHz with 87 to
   89 degrees (stability bench). A limiter under the sink keeps the loop from pulling the base down when
   vbi sits above its target, as between the crossings of a full-scale train, where the capacitors'
   returning current turns the follower off, or after a supply dip (design review, cases 85 and 86).

Operating points lost with the vbi loop
   The first CI run with the loop (009c4ee) found no operating point in the stability_fast bench at
   tt and in one mismatch sample of the pulse bench at ss_3v0_m20 (gmin and source stepping failed,
   and the transient's fallback held 1.5 % of residue at 122 mW), and the quad_pedestal bench at tt had
   not finished after 30 minutes. The nodesets had no guess for the loop's nodes. ``make nodeset``
   remade them, and all three ran (``signoff sim`` on b38fc27).

Direct-side headroom
   A plain diode-connected mirror input left the direct side's cascode without drain voltage at ss. The
   mirror is a low-drop cascoded mirror and the collectors were moved down against vbi.

npn collector-base junction forward biased at ff
   With the collectors 0.38 V below vbi, the pair's B-C junctions were forward biased by 0.38 V at
   ff_3v6_85 and 85 C, which took the npn into quasi-saturation. We raised the collectors to about
   0.2 V below vbi (cascode gate divider) and lowered vbi by 0.1 V (longer base pull-up).

Coupling time constant of 4 us at ff
   The lowfreq bench gave 18 us at tt and 4 us at ff_3v6_85 against the 20 us row. Isolating each device
   on x1 in turn with a large inductor showed the PMOS mirror's output cascode at the edge of saturation
   at ff and 85 C (0.34 V across it, 0.31 V saturation voltage, 0.8 mS output conductance), which left
   28 kohm on x1. The mirror is now four times wider, its cascode bias was retuned so both devices keep
   margin, and x1 carries a defined 390 kohm rppd. After the change the lowfreq bench gave 79, 98 and
   46 us at tt, ss and ff (``signoff sim`` during the work of ca0b3f0, schematic nt_th). The CI run on
   6dddad7 gives 78.1, 95.3 and 55.5 us.

Residue of 0.87 % at tt
   With an ideal virtual ground the front end left 0.03 %, but in the chain vg dipped 0.26 V and x1
   swung 0.3 V on each crossing. On the delayed crossing x1 rose far enough to push the mirror into
   triode, and the lost charge stayed in Cf. The wider mirror cured it (0.13 % at tt).

Residue in mismatch up to 3.8 %
   Seven of 20 mismatch samples at tt missed the residue row. In each of them the x1 servo was out of
   range or far off its target, so x1 sat 0.1 to 0.5 V from its reference and a cascode on x1 went into
   triode. A DC Monte Carlo of the front end with one kind of mismatch at a time found the imbalance at
   x1 (33 uA sigma in all) in the npn pair (the kit gives every npn13G2 instance its own 10 % Is error,
   whatever its Nx: 25 uA), Re (13 uA) and the PMOS mirror (one 3 nm length error per instance at
   L = 0.5 um: 12 uA), and the servo OTA's offset at 0.13 V sigma (1/2 um output devices at 8 nA in weak
   inversion). Each side of the pair is now 16 separate Nx = 1 devices, Re is 40 by 23 um, each mirror
   transistor is 10 instances, and the OTA is built from large long devices (imbalance 10.6 uA, x1 within
   25 mV of its reference in every draw). The worst of the 20 samples was then 0.76 % (``signoff sim``
   during the work of cf90e41).

Residue in mismatch of 1.02 % at ff
   The locked mismatch row runs its 20 samples at tt only. The same samples at ff_3v6_85 reached
   1.016 % (sample 14, mean -0.32 %, sigma 0.33 %), against 0.755 % at tt. Current probes in a
   hand-edited copy of the pulse run showed that the cascode gate vcp of the PMOS mirror followed the
   cascodes' sources, because its 2.4 pF was small against their gate capacitance. At ff it fell 0.1 V on
   the direct crossing and rose 0.19 V on the delayed one, where the direct side peaks near 3.1 mA, and
   the mirror transistors were left with 0.07 V across them. In triode the mirror ratio no longer
   followed its DC value, so the DC ratio error of a draw (-0.53 % in sample 14) acted on one crossing
   and not on the other. The mirror's net output charge moved by 0.11 pC, 0.7 % of the held charge,
   while the pair's collector charges moved by less than 0.04 pC. With 40 pF on vcp it moves by about
   30 mV, and the mirror transistors keep 0.19 V. The 20 samples of the pulse bench then gave at most
   0.29, 0.43 and 0.19 % at tt, ss and ff (sigma 0.07 to 0.09 %, ``signoff sim`` during the work of
   d16ef9d, schematic nt_th). The nominal residue moved from -0.09, +0.15 and -0.32 % to +0.17, +0.27
   and +0.08 %, and the channel noise at ff fell from 296 to 286 uV. With nt_th extracted and the
   later changes the CI run on 6dddad7 gives at most 0.398, 0.444 and 0.342 %.

Held amplitude at ss after the vcp decoupling
   The stiffer cascode gate also lowered the held value of a full-scale crossing at mid code to 0.852,
   0.985 and 1.132 V at ss, tt and ff, which left ss 2 mV inside the function row. Re was shortened
   from 23 to 22.86 um (151 to 150 ohm), which gives 0.856, 0.990 and 1.138 V, about 0.7 and 1.0 % from
   the two ends of the row. The residue moved by less than 0.01 % and the channel noise at ff is
   286.5 uV.

Compression of 1.2 % at ss
   Over the 1 V range at the code that the trim procedure picks (code 6), the linearity bench gave
   1.20 % of full scale at ss_3v0_m20 against the 1 % row. Hand-edited copies of that run showed vo and
   the hold node compressing as much as out, and the pair's differential emitter current (the voltage
   across the two Re) falling 3.25 % per unit charge from 20 to 100 % of full scale, while the voltage
   between in_l and in_d stayed linear to 0.01 %. The tail ran at 3.52 mA at ss against 4.22 mA at tt and
   4.71 mA at ff. Its diode was a 12.5 um finger against the tail's 20 um fingers, both at L = 0.5 um, and
   at ss the tail's drain sits 0.4 V below the diode's, which channel-length modulation turned into
   current. With less current the pair runs further into its tanh at full scale. The diode and the tail
   now share 20 um fingers at L = 1 um (ratio 84), which gives 3.85, 4.33 and 4.57 mA, and the pair's
   compression at ss falls to 1.87 %. Linearity at the trimmed code was then 0.35, 0.63 and 0.32 % at
   tt, ss and ff on the schematic (``signoff sim`` during the work of dd9ad79). The CI run on 6dddad7
   gives 0.41, 0.66 and 0.31 % with nt_th extracted. A ratio of 100 (4.6 mA at ss) took the compression to 1.23 %, but it also
   adds current at ff, where the noise row has the least room, so it was not kept.

Held amplitude centred after the tail and the extraction
   The stronger tail raised the gain by about 2 % at ss and the extracted nt_th by another 0.3 to 0.4 %,
   which left ff 0.5 % under the top of the function row. cnom went from 14.2 to 14.38 pF, which centres
   ss and ff in the row.

Deficit widened through the mirror ratio
   Weakening the mirror's output side by another 1 % to widen the servo's range moved the nominal
   residue from -0.09 % to -0.42 % (about -0.33 % per 1 % of PMOS width), so the ratio stays at 2 %.

Servo phase margin after the x1 impedance rose
   Raising the impedance on x1 moved its pole below the servo crossover and the loop became two
   integrators (40 degrees at tt, 17 at ss). The defined 390 kohm on x1 and a 60:1 OTA output mirror
   restored 78 to 81 degrees.

Servo OTA offset
   Lengthening only the OTA's output devices made the NMOS and PMOS mirror ratios differ. x1 sat 0.3 V
   high and the cascode went into triode. The diode widths are now scaled at equal length instead.

vped drift
   A 20 um wide rhigh came out at 550 ohm instead of about 7 % of the string, and vped drifted 15 mV.
   The string is now 1.1 kohm of rhigh with 14.3 kohm of rppd (2 mV from -20 to 85 C at tt).

Integrator
----------

Settling tail of 0.7 %
   Unused bank capacitors were pulled to ground through kohm devices, and the folding sinks carried less
   than the tail, so the fold nodes lost their cascodes. The sinks now run above the tail current and
   unused capacitors are tied to vg.

DC gain of 180
   The sinks at L = 0.6 um sat at the edge of triode. They are now 1440/1 um.

Loop bandwidth halved at code 0
   Grounded unused bank capacitors loaded vg, and a weak pull-down instead leaked up to 0.8 % of the
   charge when vg dipped. Unused capacitors now have their bottom plate tied to vg.

Compression of 1.5 % at twice full scale
   A 6 mA peak against a 2.8 mA tail sent vg to -0.56 V and opened the bank switches. An AC-coupled
   class-AB assist supplies the peak, and it is cascoded because drain-gate charge from vo moved its
   floating gates and cut the DC gain to 50.

Phase margin with a light load
   With only 0.3 pF on vo (hold phase) the margin was 57 degrees. 5 pF of cmim on vo gives 73 degrees.

Mismatch offsets from a failed operating point
   Some mismatch draws fell back to a transient operating point and left microsecond nodes unsettled
   (60 mV offsets). Larger DC-loop current sources made every draw converge.

vg dip of 0.26 V during a crossing
   The folded cascode's pair must steer the whole 2.9 mA peak of the input current, so vg dipped
   0.26 V and x1 followed it through Cc. The class-AB assist now idles at 1.6 mA a side, its devices are
   2400/0.45 um (PMOS) and 600/0.45 um (NMOS), and 25 pF couplers make its gates follow 85 % of vg. The
   crossing itself now moves vg by 63 to 78 mV at the three corners, for 4.3 mW more at tt.

Assist devices in triode
   On the shared cascode biases the assist devices had 0.2 to 0.3 V across them and their
   transconductance flattened at the peak. They have their own cascode biases now.

Assist replicas disagree
   Channel-length modulation at L = 0.45 um made the two replicas of the assist idle at different
   currents, and the main pair carried the difference as a vg offset (14 mV at tt, 26 mV at ss).
   Cascoding the replicas took it to 3 and 12 mV.

Noise analysis diverged
   rppd level-shift resistors in the assist's cascode bias, together with the cmim couplers, made
   ``.noise`` diverge above 2 GHz at ss. The biases are now separate diode branches.

Assist cascode-gate kick
   With 2.4 pF of decoupling the assist's cascode gates moved 0.1 V during a step, and the charge reached
   vg through the couplers (0.13 % residue at tt). They now have 40 pF each.

Gain spread across corners
   The held value of a full-scale crossing at mid code follows Re (rppd) and Cf (cmim) together, so it
   ran from 0.888 V at ss to 1.173 V at ff and missed the function row (0.85 to 1.15 V) at ff. There is
   no way to null a capacitor corner against a resistor corner, so cnom was set so that the two corners
   sit symmetrically inside the row (14.2 pF: 0.859, 0.992 and 1.137 V at ss, tt and ff). The range
   left is 2.4 % in all.

Track-and-hold
--------------

vrdc stuck at 0.22 V
   The hv PMOS follower needed 1.37 V of V_GS at first. The current was cut to 0.8 mA and the follower
   widened.

Operating point failed
   The boost capacitor and the ADC's sampling node have no DC path. The configuration first set
   ``rshunt=1e12`` for every simulation.

No operating point at ss, 3.0 V, 85 C
   The pedestal bench's hot run failed its operating point at the ss corner (gmin and source stepping
   both failed, from 55 C up). The floating bootstrap and hold nodes take their DC level from junction
   leakage, which grows by decades when hot, and 1 Tohm to ground no longer defines them. With
   ``rshunt=1e10`` the operating point converges and the zero-input pedestal moves by about 1 mV.

Pedestal of -37 mV
   Switch charge injection and gate feed-through. A dummy switch gated from vboot one gate delay after
   the switch opens takes the pedestal to about -1 mV.

Edge shift of 0.15 %
   The ADC's kick reached the follower's mirror gate and the replica current. 1 pF of decoupling on the
   mirror gate took it to 0.01 %.

Follower noise from its bias chain
   The hold-phase noise sampled by the ADC was 132 uV at ff, and per-device ``.noise`` contributions
   showed the follower's bias chain (ib diode, the 100 uA mirror and its PMOS diode) on top, multiplied
   by the 8:1 mirror into the follower's current source. A 100 kohm and 4 pF filter (0.25 MHz) between
   the diode and the current sources took it to 71 uV.

Cascode V_GS of 3.6 V at ff
   The bootstrap cascode gate was tied to vdd. It now sits at vboot.

Pedestal mismatch of 8 mV
   The follower and replica pair, its mirror and the replica amplifier were too small. Larger devices
   give 3.3 mV sigma.

Start-up
--------

A supply ramp (0 to vdd in 10 us, clock stopped) leaves three slow states to set: the charge on Cc,
vload on Cv and x1 itself. nt_couple sets them as follows.

- vg is held on a local copy of vref for the first 35 us, because raising x1 pushes about 250 pC
  through Cc and the DC loop delivers about 1 uA.
- During the same hold, a 1:4 replica of the servo load (10/1 um hv PMOS over 32 kohm, 10 uA from ib)
  presets vload to where the load carries about the mirror deficit. Cv couples vload to vdd, so
  without it vload starts at vdd with the load off.
- From power-on the servo runs in a fast state. Extra output devices take both OTA output mirrors from
  6 to 100 units against 60-unit diodes (about 1.2 uS instead of 70 nS), and Cl (43 pF cmim) from x1
  through an hv PMOS switch to vload turns the load into a local shunt on x1 that moves its pole up
  without carrying DC current. Cv stays the only integrator, so the servo's state carries over when
  the fast state ends.
- The fast state is held by a latch that only the supply ramp sets (0.5 pF from its node to vdd, held
  by a 31 nA source). A ramp capacitor charged from vss by a 31 nA copy of ib clears it at 373 us at
  tt, and the extra devices and Cl leave in one step.
- In every DC solution the ramp sits at vdd and the latch is cleared, so the other benches see the run
  state. A supply dip in operation cannot set the latch again.

The run state had 2 output units (30:1, about 24 nS into Cv), which took the crossover from 0.44 to
0.88 kHz and the phase margin from 80 to 68 degrees at tt. Since attempt 15 (section Start-up row) it
has 6 (10:1, about 70 nS) with Rx at 195 kohm, for a crossover of 1.43, 1.01 and 2.07 kHz and a phase
margin of 67.4, 70.0 and 65.2 degrees at tt, ss_3v0_m20 and ff_3v6_85 (stability bench). The fast state's loop is opened at vload by
the stability_fast bench with the latch held set by a source. It gives 88.5 and 77.1 degrees at tt and
ff, and its operating point fails at ss (below).

========================  ============  ==================================
State                     Output units  x1 servo
========================  ============  ==================================
Hold (first 35 us)        100           vload preset by the replica, Cl on
Fast (to about 370 us)    100           Cl on, crossover near 13 kHz
Run                       6             Cl off, crossover 1.0 to 2.1 kHz
========================  ============  ==================================

x1 collapsed after the supply ramp
   Cv (vload to vdd) carried vload up with the supply, which turned the servo's load off, and the
   servo OTA (8 nS into 120 pF) moves vload by a few mV per ms for a volt of error. x1 fell to 0.8 V
   and saturated the delayed-side npn. The vload preset and the fast state above replaced a timed x1
   clamp that handed its state to the servo's integrator.

vo at the rail after the ramp
   Raising x1 pushes about 250 pC through Cc, and the DC loop delivers about 1 uA, so vo sat at a rail
   for about 250 us. vg is held on a local copy of vref for the first 35 us.

Clamp release kicked vload
   The former x1 clamp's NMOS tie-offs switched before its tail was off, which kicked vload by 30 mV.
   They were made to wait for the tail, before the clamp itself was replaced.

Timestep too small in the vbi follower
   The start-up transient stopped with "timestep too small" at the npn13G2v follower in nt_bias, always
   at a sharp edge elsewhere (the ramp corner, a timer, the track-and-hold reconnecting), also with
   self-heating turned off. Waveforms with a 10 ns maximum step are the same where both run, so the
   start-up bench uses that step. With the new start-up circuit it stopped again at ff_3v6_85 near the
   end of the vg hold (44 us) in one of the hand-made runs, and at tt near 59 us in another. The hold
   and latch release edges were slowed (l = 10 um pull-downs).

x1 offset from leakage on vload
   x1 sits 52 mV above xref at tt with the 60:1 servo, and only 2 mV above it in the fast state. The
   difference is a fixed current of about 0.6 nA out of vload, most of it the simulator's 10 Gohm
   shunt on every node (with ``rshunt=1e11`` the offset is 6 mV). An offset that scales with 1/gm
   moves x1's target when the gain changes. The 30:1 run mirror halves it (26, 30 and 20 mV between
   the fast and the run state at tt, ss and ff, from operating points), which is still above the
   15 mV aimed for.

   The 0.68 nA at ss (operating point, the output devices' currents) is four shunts of 0.17 nA at
   vload's 1.70 V: vload's own, the series node inside the cmim models of Cv and Xck, whose first pin
   was vload, and the inner gate node of the load device. After the fast state cl floated with Cl
   from vload and its own two shunts drew another 0.44 nA through Cl, which the operating point does
   not have, so x1 went on rising 15 mV past its operating point at 1 ms. Cv and Xck now have vdd and
   fast_n as their first pin, and Cl's switch sits on vload's side, so that cl floats from x1. That
   leaves 0.34 nA and run-state offsets of 19.7, 21.9 and 16.5 mV at tt, ss and ff with the 30:1
   mirror (attempt 14), and 8.9, 9.7 and 7.9 mV with the 10:1 mirror of attempt 15.

Fade switch became a cascode
   The planned fade put a PMOS switch, its gate on a slow ramp, between the extra outputs and vload.
   The extra outputs' difference current then lifted their common drain until the switch conducted
   from that side, so it never opened (x1's target moved by 4 mV from fully on to the gate at vload).
   The gain now changes by switching the extra outputs' gates.

Fade switch n-well on vload
   With its n-well tied to vload and its drain near 0 V, the fade switch drew about 0.8 nA more out of
   vload and moved x1 67 mV. Tying the well to vdd restored the operating point.

No operating point with a cross-coupled latch
   A cross-coupled latch with a clear transistor left the channel without an operating point (gmin
   and source stepping both failed). The latch now has no pull-up of its own in DC.

Latch sag at ff
   The latch node, held only by its capacitor, sagged 0.8 V by 200 us at ff and 85 C, half opened the
   gate pull-ups and took the OTA's output mirror with it (x1 260 mV high). A 31 nA source now holds it.

Stepped gain kept x1 behind the input stage
   Leaving the fast state in three steps (60, 20, 6 and 2 units) left Cl on at low gain, where the loop
   integrates on Cl alone (43 pF at 0.24 uS is 180 us), and x1 trailed the settling input stage by
   70 to 150 mV. The fast state now ends in one step.

No fast-state operating point at ss
   With the latch held set by a source, the operating point at ss_3v0_m20 failed in the vbi follower
   of nt_bias (gmin and source stepping both failed) with 120 output units, and in the probed channel
   also with 100. The fast-state loop is opened in a bench of its own (stability_fast), so that this
   failure cannot void the other stability rows at ss.

Input stage still settling after the fast state
   After the servo is back in its run state, x1 keeps moving by 30 to 70 mV over the next 200 us
   (hand-made runs at tt and ss), while vload moves the way that should raise it. vbi and the board's
   1 uF blocking capacitors settle with a time constant near 110 us (vbi 68 mV short at 160 us and
   29 mV at 255 us at ff), which changes the input stage's currents into x1. The run-state servo
   (0.9 kHz) cannot follow it. The fast state then lasted to about 300 us, and x1 was within 5 mV
   of its settled value at 505 us at all three corners (attempt 7 below). With vbi held by its loop
   (section Front end) this settling is gone.

Blocking capacitors' current through the line's loss
   The start-up row was first met with a delayed line that loses 0.1 % of the pulse area. With a more
   lossy line, which the board requirements allow, out stayed within 10 mV only from 734.0 us at
   ss_3v0_m20 (start-up bench on a6f7740). That bench was meant to lose 0.29 %, but the lines part
   left the first section of every 2 ns group at 1 mohm, so its ladder lost 0.24 % (Line loss slip,
   below). The charging current of the two blocking capacitors flows through the
   lines' loss, 0.145 ohm on the delayed line against 2 mohm on the direct one, and the two paths'
   time constants differ by the same share, so the pair saw 55 uV at 300 us and the run-state servo
   let x1 follow it. The vbi loop (section Front end) and a fast state that lasts to 373 us at tt,
   where the current has mostly decayed, mend it (Start-up row, attempts 18 to 21). A mismatch of the
   two capacitors acts the same way. With the delayed side's capacitor 1 % larger, out stays within
   10 mV only from 792.6 us at ss_3v0_m20, at most 17.3 mV off after 500 us (hand-made copy of the
   start-up bench on 009c4ee's blocks with the 0.24 % ladder). That is not mended and stands in
   ``signoff/pending`` (``startup_capacitor_match``).

Line loss slip
   The start-up bench's ladder was to lose 0.29 % of the pulse area, but a text edit of the lines part
   left one section in four at 1 mohm, so from a6f7740 to e1d3b39 it lost 0.24 % (13 of 52 sections
   at 1 mohm and 39 at 2.79 mohm, 0.122 ohm in all). Attempts 18 to 21 and the CI run on 3be95c8 ran
   with that ladder. The slip was found by reading the diff and the section now takes rsec. With the
   0.29 % ladder the kept design settles at 398.0, 450.5 and 384.4 us at tt, ss_3v0_m20 and ff_3v6_85,
   at most 4.9, 3.4 and 4.2 mV off after 500 us (``signoff sim`` of the start-up bench, no mismatch).

vload preset
   The replica's 10 uA follows ib, while the load current it stands for follows the input stage, so the
   replica's own operating point sits 1, -77 and +68 mV from the settled vload at tt, ss and ff. At
   35 us vload was still 71, 47 and 128 mV above its settled value (attempt 7), against the 30 mV
   aimed for. The fast state takes up the rest. The delayed npn's V_BC stayed below 0.26 V throughout
   (largest at the end of the run).

Noise
-----

The noise row (300 uV at every corner, estimated from ``.noise`` plus kT/C on the pedestal-subtracted
sample) was missed at ff_3v6_85 for most of the work. These are the recorded attempts, each run with the
noise bench.

1. The integrator's own noise was 95 to 123 uV against an 80 uV share, from its folding sinks and top
   mirror. The stronger class-AB assist added transconductance at vg and cut it to 55 to 72 uV. Channel
   noise at ff went from 374 to 351 uV.
2. The follower's bias chain reached the output through its 8:1 mirror. The 0.25 MHz filter on the
   mirror gate took the follower's share from 132 to 71 uV. Channel noise at ff went to 324 uV.
3. Per-device ``.noise`` contributions at vo (ff, 3 MHz) put the rest on the x1 current noise: the two
   4000 um PMOS mirror devices (about 47 % of the power), Re (26 %) and the mirror's 47 ohm degeneration
   (25 %). Doubling the mirror's degeneration to about 100 ohm gave 307 uV at ff for 0.12 V more across
   the mirror, which the stack between vdd and the collectors does not have at ss, so it was not kept.
4. The mismatch rework of the front end (16 separate npn a side, Re of 40 by 23 um, the mirror split into
   10 instances) also lowered the front end's noise. The channel then gave 241, 197 and 296 uV at tt,
   ss and ff (``signoff sim`` during the work of 17f4601), which met the row with 1.3 % to spare at ff.
5. The 40 pF on the mirror's cascode gate, added against the residue spread at ff (Front end), also
   lowered the noise. With it and the 0.6 % shorter Re the channel gives 235, 193 and 287 uV at tt, ss
   and ff.

Start-up row
------------

These are the recorded attempts at the start-up row (500 us to within 10 mV of the settled pedestal),
each run with the start-up bench at tt, ss_3v0_m20 and ff_3v6_85.

1. The timed x1 clamp and vg hold above made the run complete and held x1 at its reference until the
   clamp let go near 200 us. At 505 us out was still 59, 42 and 47 mV off (tt, ss, ff), because x1
   creeps after the hand-over and the servo, held under 1 kHz, needs about 1 ms to take it back.
2. The mismatch rework of the pair, the mirror and the servo OTA put x1 within 25 mV of its reference in
   steady state, but left the creep after the hand-over as it was.
3. Releasing the clamp four times earlier (2.5 pF timer), with and without a 1.5 times faster servo
   (80 pF on vload), left x1 0.7 to 1.2 V low at 505 us and out 46 to 104 mV off, because the board's
   blocking capacitors and vbi are still moving when the clamp lets go. Not kept.

Attempts 4 to 8 are on the fast servo state that replaced the clamp. Attempts 4 to 7 were hand-made
copies of the start-up bench, which took out's and x1's errors at 505 us and x1's slope from 495 to
505 us. Attempt 8 is the start-up bench itself (x1's figures at 500 us). out did not settle in any of
them (settle_us 1000).

4. Three gain steps (60, 20, 6 and 2 output units, 30:1 run mirror) released near 130, 190 and 250 us,
   a 1:10 load replica and a latch held only by its capacitor. out was 56 and 13 mV off at tt and ff
   (ss not run). x1 was 34 mV low at tt, and 240 mV high at ff, where the latch had sagged and
   disabled the OTA's PMOS outputs.
5. A 31 nA hold on the latch, a 1:4 load replica and 120 units in the fast state (60, 18 and 2 after
   the steps). out was 101, 93 and 46 mV off and x1 77, 129 and 31 mV low (tt, ss, ff), with slopes of
   0.51, 0.37 and 0.33 mV/us. After the first step x1 trailed the input stage by 70 to 150 mV.
   With 180 units the fast-state phase margin was 57 degrees at tt, and out was 125 mV off at tt.
6. One step near 210 us. out was 90 and 67 mV off and x1 65 and 94 mV low at tt and ss, because
   x1 kept moving for 200 us after the step. The ff run stopped at 44 us with "timestep too small".
7. The step moved to near 300 us and the hold and latch releases slowed. out was 43, 36 and 14 mV
   off, while x1 was within 5 mV of its settled value (-4.6, +2.6 and +0.7 mV) and moved by at most
   0.04 mV/us, half the 0.08 mV/us that keeps out within 10 mV. What is left is vo, which was still
   44 mV low at tt and rising by 0.2 mV/us at 505 us. A snapshot of every node at 505 us in attempt 5 also showed
   nt_integ's bias nodes still moving.
8. 100 units in the fast state instead of 120, because with 120 the operating point with the latch
   held set failed at ss. out was 36, 37 and 15 mV off at 505 us (tt, ss, ff). x1 was -10.2, -3.2
   and -7.5 mV from its settled value at 500 us, moving by 0.035, -0.018 and 0.053 mV/us, and the
   delayed npn's V_BC peaked at 0.23, 0.25 and 0.20 V. vo was 36, 37 and 14 mV below vrdc.

The figures of attempt 8 and the rows that the change could move, from ``signoff sim`` at each corner:

==========================  ========  ==========  =========
Figure                      tt        ss_3v0_m20  ff_3v6_85
==========================  ========  ==========  =========
settle_us                   1000      1000        1000
out error at 505 us (mV)    36.4      37.4        15.0
x1_error_mv                 -10.2     -3.2        -7.5
x1_slope_mv_per_us          0.035     -0.018      0.053
vbc_delayed_max_v           0.23      0.25        0.20
servo_pm_deg                68.4      70.0        70.9
servo_fast_pm_deg           88.5      no op       77.1
coupling_tau_us             86.0      106.6       56.4
residue_pct                 0.11      0.13        0.34
noise_uv                    239.6     194.6       295.7
==========================  ========  ==========  =========

Attempt 8 was run on the front end of that time. On the merged design (the tail and vcp changes of the
front end, cnom of 14.38 pF and the extracted nt_th) the start-up bench gave 44 mV at tt. A hand-edited
copy that printed every bias node at 300, 400, 500 and 505 us and at the operating point showed vg 29 mV
above its operating point and both class-AB assist gates (gbp, gbn) 9 mV below theirs at 505 us, all
still moving. A gate offset sets a vg offset of the opposite sign, some three times larger, and the gate
follows vg through its 25 pF coupler, so the gates relaxed about four times slower than their 1 Mohm and
25 pF alone, with a time constant near 150 us.

9. The assist gates return to their bias through 150 kohm instead of 1 Mohm (nt_integ). The start-up
   bench gave settle_us 1000, 405 and 495 us (tt, ss, ff), with out 12.0, 4.0 and 8.3 mV off at
   505 us. At tt x1 is still 10 mV high and falling 0.09 mV/us, which alone holds vo 11 mV off through
   Cc and the DC loop. With the change the pulse, edge, noise, stability and lowfreq benches still meet
   their rows at the three corners (residue at most 0.20 %, noise at most 265 uV, integrator margin at
   least 70.7 degrees).

After attempt 9 the row stayed in ``signoff/pending`` for tt, with x1's settling after the fast state
as what was left.

The logic rails (section Device voltages) left the row at 15.0 mV off at tt, 405.6 us at ss and 489.5 us
at ff (CI run on 2151461), with x1 15.6 mV high and falling 0.12 mV/us at 500 us. They are not an
attempt at this row. One figure from their first version is a lead for it: with the vg hold released
after more than 120 us instead of 35 us (Xmtd2 on a raised rail, by mistake), the start-up bench settled
at 451, 406 and 414 us at tt, ss and ff (``signoff sim`` during that work, not committed).

Five mismatch samples at tt with the design of attempt 8 (``make startup-mismatch``):

======  =========  ===============  ===========  ==============  ===========  ==================================
Sample  settle_us  out at 505 us    x1_error_mv  x1_slope        vbc_delayed  Note
                   (mV)                          (mV/us)         max (V)
======  =========  ===============  ===========  ==============  ===========  ==================================
1       -          -                -            -               -            stopped at 49.5 us
2       -          -                -            -               -            stopped at 416.6 us
3       1000       27.6             -1.6         0.017           0.23
4       1000       33.0             -35.5        0.084           0.23
5       1000       27.8             -16.3        0.039           0.23
======  =========  ===============  ===========  ==============  ===========  ==================================

Two of the five runs stopped in the same npn13G2v follower of nt_bias that the 10 ns step was meant to
keep running. Sample 4 ends with x1 36 mV low and moving at 0.084 mV/us, the most of any run, so under
mismatch the x1 servo is again close to its 0.08 mV/us limit. The five samples were not run again on the
design of attempt 9: a run was started, but three 510 us transients at a time did not fit beside the
whole sign-off run, and it was stopped.

Attempts 10 to 13 were run on the logic rails' design (2151461). Attempts 10 to 12 are hand-made copies
of the start-up bench that also wrote every slow state against time, and attempt 13 is the start-up bench
itself (``signoff sim`` at the three corners). All are schematic blocks with nt_th extracted. The copies
of the first start-up runs showed where the
15 mV at tt came from:

- The vg hold is released at 35 us, while x1 is still rising from 1.6 to 2.4 V with the board's blocking
  capacitors. That pushes some 160 pC through Cc, and vo sits at its lower rail until 250 to 300 us.
- When the fast state ends near 284 us, vload steps 2.25 mV down within 0.25 us, at every corner
  (2.25 to 2.35 mV). x1 then rises by 56 mV in 100 us and comes back with the run-state servo, still
  15.6 mV high and falling 0.12 mV/us at 500 us.
- x1's run-state value sits some 25 mV above the fast state's, because vload loses a fixed current
  (x1 offset from leakage, above).

10. The fast state ended near 144 us (ramp capacitor 2.2 pF). At tt out was 72.8 mV off at 505 us and x1
    94 mV low and rising 0.59 mV/us, because the input stage was still moving when the servo slowed. Not
    kept.
11. The vg hold released later. A separate timer of 15 pF for the vg hold (release near 150 us) stopped at
    151 us at tt with "timestep too small" in the vbi follower. One timer of 10 pF for the hold and the
    vload preset stopped at 8.0 us at tt and at 126 us at ss, and gave 22.6 mV at ff. With the kick of
    attempt 12 balanced, a release at 77 us (7.5 pF) gave 21.6 mV at tt and one near 105 us (a 120 um
    long discharge device) 21.5 mV: vo came back by 120 us, but x1 was then 35 mV low at 500 us and
    rising 0.18 mV/us. Not kept.
12. The kick. A short run from the fast state's operating point with the latch forced clear showed two
    parts. The extra PMOS output's pull-up turned on before its gate switch opened, which pulled the
    OTA's diode node d1 up by 0.22 V. A break-before-make order (two more inverters) removed that but
    not the kick (2.42 mV at tt), which comes from the extra outputs' own gate steps: +5.5 mV from the
    PMOS gates rising 0.82 V and -8 mV from the NMOS gates falling 0.69 V, through 98 units of overlap.
    The break-before-make order was not kept. A capacitor from fast_n to vload puts back a step that
    follows vdd: 0.11 pF gave out 11.2, 13.8 and 11.9 mV off at 505 us (tt, ss, ff) with x1 low and
    rising, and 0.085 pF settled at 372 and 350 us at tt and ff and left 10.3 mV at ss. Without the
    capacitor x1 overshoots its run-state value, with 0.085 pF it undershoots it.
13. Xck of 0.045 pF (nt_couple) returns about half of the kick, which leaves x1 close to its run-state
    value when the servo slows. With it the start-up bench settled at 380.7, 382.0 and 429.6 us at tt,
    ss_3v0_m20 and ff_3v6_85 (out 2.9, 5.3 and 1.1 mV off at 505 us). The first run at ss stopped at
    9.8 us with "timestep too small" in the vbi follower, which then carries some 60 mA into the
    board's blocking capacitors at -20 C. ``option trtol=1`` in the start-up bench runs through it in
    about the same number of steps (4.2 to 4.5 core-minutes a corner), and the bench keeps it.

Between the CI runs on 2151461 and 6dddad7, whose channel differs by Xck and the start-up bench's
tolerance only, the residue moved from 0.144, 0.194 and 0.064 % to 0.146, 0.195 and 0.066 % (tt, ss,
ff), the edge shift from 0.080 and 0.109 % to 0.073 and 0.102 % at ss and ff, the x1 servo's margin by
up to 0.7 degrees and the coupling time constant by up to 1.6 us. The cause of these moves was not
traced.

With attempt 13 the start-up bench of that time, which stopped at 510 us, met the row at every corner
(the same design run to 1.5 ms follows the mismatch runs below). The row was not met under mismatch, where the x1 servo's offset moves its
run-state value by some 50 to 75 mV and the balance no longer holds. ``make startup-mismatch`` on the
design of attempt 13 (e29dccd, five samples at tt, schematic blocks with nt_th extracted):

======  =========  ===============  ===========  ==============  ===========
Sample  settle_us  out at 505 us    x1_error_mv  x1_slope        vbc_delayed
                   (mV)                          (mV/us)         max (V)
======  =========  ===============  ===========  ==============  ===========
1       404.7      9.9              -23.2        0.088           0.229
2       1000       22.9             -74.1        0.204           0.229
3       380.7      4.1              -9.9         0.038           0.232
4       392.2      3.5              5.7          -0.025          0.227
5       1000       17.9             52.3         -0.155          0.229
======  =========  ===============  ===========  ==============  ===========

Every sample ran to the end. Sample 3 gives the nominal run's settling time to the step, although its
operating point differs (out 1.544 V against 1.556 V), because the last crossing of the 10 mV band falls
on the same time step. At ss_3v0_m20 every one of five samples settled (``signoff sim`` of the
start-up bench with five samples on e29dccd, the same seeds, schematic blocks with nt_th extracted):

======  =========  ===============  ===========  ==============
Sample  settle_us  out at 505 us    x1_error_mv  x1_slope
                   (mV)                          (mV/us)
======  =========  ===============  ===========  ==============
1       387.2      0.1              -14.2        0.006
2       479.9      1.0              -67.1        0.012
3       406.1      9.4              -29.8        0.069
4       409.4      5.0              -15.6        0.038
5       465.9      8.3              -3.8         0.055
======  =========  ===============  ===========  ==============

The balance also rests on a leak on vload that is
mostly the simulator's 10 Gohm shunt, so it may not hold on silicon, where that leak is junction leakage
and grows with temperature. A run without the shunt and with an explicit leak was not made. What would
remove both is a fast state that does not change the servo's offset, for example one that speeds the
loop by switching part of Cv out rather than by raising the OTA's output current. That changes the
servo loop and waits for its own review.

Run to 1.5 ms on the blocks of b63d089 (``signoff sim`` of the start-up bench), out at ss_3v0_m20
passed through the band at 382 us, left it again after 505 us and stayed within 10 mV only from 908 us,
18.2 mV off at 675 us, and at tt and
ff_3v6_85 it moved 8.0 and 6.2 mV away after 500 us. A hand-made copy that wrote out, x1, xref and
vload against time at ss showed the cause. The fast state ends near 306 us with x1 8 mV below xref,
because the sense filter lags x1 while the input stage still pulls it down. In the run state x1's
target sits 40 mV above xref at the operating point (x1 offset from leakage on vload, above), and cl,
floating from vload, drew another 0.44 nA, so x1 rose towards 62 mV above xref with the run-state
servo's time constant of some 250 us, and Cc and the DC loop held out 18 mV low at 700 us. What is left
of the input stage's settling comes from the tail: vbi is still 22.6, 7.8 and 2.8 mV low at 300, 400
and 500 us, and at the operating point 20 mV less on vbi moves vload 0.88 mV, all of it through the
tail transistor's V_DS (the same 0.88 mV with the 20 mV put in series with its drain alone). The
start-up bench now runs to 1 ms and takes settle_us from the last exit from the band. Attempts 14 and
15 were screened at ss in hand-made copies to 1 ms, attempts 15 to 17 ran as the start-up bench
(``signoff sim``, 1.5 ms for attempt 15, 1 ms after) at the three corners.

14. Cv and Xck turned so that their cmim models' series node sits on vdd and fast_n, and Cl's switch
    moved to vload's side. The run-state offset fell from 35.8, 40.1 and 29.6 mV to 19.7, 21.9 and
    16.5 mV (tt, ss, ff, operating points), and x1 no longer rose past its operating point. At ss out
    stayed within 10 mV from 834 us: after the fast state x1 fell 15 mV with the input stage's last
    settling, which the run-state servo follows only with its 250 us. Kept as part of attempt 15.
15. Rx halved to 195 kohm and the run-state output mirrors from 2 to 6 units (94 extra units in the
    fast state, 100 in all as before). x1 moves half as far for a current from the input stage, the
    offset falls to 8.9, 9.7 and 7.9 mV and the crossover rises to 1.43, 1.01 and 2.07 kHz with 67.4,
    70.0 and 65.2 degrees of margin. out stays within 10 mV from 448.3, 456.6 and 417.4 us at tt, ss
    and ff, and moves at most 7.2, 8.0 and 6.3 mV away after 500 us. The coupling time constant falls
    to 57.4 us at ss and 38.9 us at ff (lowfreq bench), and the pulse, pileup, edge, noise and pedestal
    benches meet their rows at the three corners (residue at most 0.257 %).
16. The fast state ended later, with Xcr of 5.4 and 6.0 pF in place of 4.5 pF. With 5.4 pF out stayed
    within 10 mV from 472.1, 428.9 and 446.2 us, at most 5.8, 8.7 and 3.3 mV away after 500 us; with
    6.0 pF from 511.7, 476.9 and 497.8 us, because the hand-over's own step then falls too near 500 us.
    Not kept.
17. Xck, the kick's return, at 0.035 and 0.055 pF in place of 0.045 pF, on attempt 15. With 0.035 pF
    out stays within 10 mV from 455.8, 467.5 and 422.4 us and moves at most 6.7, 7.2 and 6.0 mV away
    after 500 us; with 0.055 pF from 440.3, 445.9 and 411.8 us, at most 7.7, 8.9 and 6.5 mV away. A
    larger kick leaves x1 higher when the input stage's last settling pulls it down, so out strays less
    after 500 us and settles later. nt_couple keeps 0.035 pF, for the larger margin to the band.

The CI run on ec322ea (attempts 14, 15 and 17 in nt_couple, the start-up bench to 1 ms) gives the
same start-up figures as attempt 17 and SIGNOFF PASS. Two figures moved that the plan did not aim at.
The coupling time constant fell to 49.3, 57.4 and 38.9 us (from 78.1, 95.3 and 55.5 us), still above
its 20 us, and the residue to 0.134, 0.257 and 0.040 %. The ratings bench's largest V_GS rose from the
supply, 3.300 and 3.000 V at tt and ss_3v0_m20, to 3.441 and 3.136 V, on Xmsl, whose far node cl now
floats in the run state: the operating point leaves it at 0 V through the simulator's node shunt, and
a crossing moves it with x1 to 0.14 V below vss. After a start-up cl holds vload's value, some 1 V
below its gate. The row (3.6 V) holds, and a defined run-state voltage on cl was not tried.

From here the start-up bench measures the row with a more lossy delayed line (section Blocking
capacitors' current through the line's loss). Attempts 18 to 21 ran with a ladder that lost 0.24 %, not
the 0.29 % meant (section Line loss slip). Attempts 18 and 19 were screened at
ss_3v0_m20 with ``signoff sim``, attempts 20 and 21 ran at tt and ss_3v0_m20 and the kept ones at all
three corners, with the 0.1 % line beside them (``signoff sim --at rsec_l=1m``, as ``make startup-line``
runs it).

18. The follower's quiescent current from 1 to 3 mA (Xmse 600u wide): 707.9 us at ss, x1 24.2 mV low at
    500 us. Not kept.
19. The vbi loop without its limiter and with Cc to vss, a screening run made before the loop's review:
    460.9 us at ss, at most 6.7 mV off after 500 us, x1 11.0 mV low. The review added the limiter
    (design review, cases 85 and 86).
20. The loop with its limiter and Xck at 0.035 pF: 504.1, 460.6 and 436.0 us at tt, ss and ff, at most
    11.0, 6.7 and 5.7 mV off after 500 us, and with the 0.1 % line 490.5, 375.6 and 430.3 us. At tt x1
    rose 29 mV after the fast state, because nothing pulls it down any more (hand-made copy with
    waveforms). Xck at 0.065 pF gave 485.5 and 426.0 us at tt and ss (6.8 and 9.8 mV), and at 0.045 pF
    the run at ss stopped at 9.2 us with "timestep too small" in the follower, at the ramp's end, where
    the loop had raised vbb to the supply. Cc was turned to vdd.
21. Cc to vdd, with Xck and the fast state's length. Xck 0.085 and 0.11 pF with Xcr at 4.5 pF gave
    455.1 and 431.1 us at tt but 681.3 and 698.6 us at ss. Xck 0.085 pF with Xcr 5.4 pF gave 373.2,
    407.5 and 404.5 us (6.3, 6.0 and 6.4 mV), Xck 0.065 pF with 5.4 pF 448.5 and 422.6 us at tt and ss
    (4.4 and 3.4 mV), and a vg hold of some 100 us (Xct2 9 pF) with Xck 0.085 pF 616.9 and 689.5 us.
    Xck 0.085 pF with Xcr 6.0 pF, which nt_couple keeps, gives 397.7, 452.6 and 388.1 us at tt, ss and
    ff, at most 4.2, 2.8 and 3.2 mV off after 500 us, and with the 0.1 % line 411.6, 458.6 and 400.3 us
    (1.3, 3.5 and 1.5 mV). The fast state ends at 373 us at tt.

Runs outside CI
---------------

Crossings
   ``make crossings`` runs each block's bench and the pulse bench at four corners that the supply and
   temperature ranges allow besides the three of the table: ss at 3.6 V and -20 C, ff at 3.0 V and 85 C,
   ss at 3.0 V and -20 C with bcs resistors and capacitors, and ff at 3.6 V and 85 C with wcs ones. The
   figures below are from that run on commit 38c5b1d, with the extracted nt_th.

   ====================================  ==========  =========  ==========  ==========
   Figure                                ss_3v6_m20  ff_3v0_85  ss, rc bcs  ff, rc wcs
   ====================================  ==========  =========  ==========  ==========
   pulse held_fs_v (V)                   0.879       1.113      1.136       0.857
   pulse residue_pct (%)                 0.17        0.09       0.21        0.06
   pulse pedestal_v (V)                  1.756       1.393      1.297       1.771
   pulse power_mw (mW)                   61.0        50.6       45.7        63.4
   pulse npn V_CE, largest (V)           1.13        1.05       1.07        1.11
   blk_frontend coupling_tau_us (us)     100.4       50.3       56.5        112.7
   blk_frontend servo_pm_deg (deg)       70.7        71.7       71.6        62.8
   blk_integ settle_pct (%)              -0.002      -0.004     -0.002      -0.004
   blk_th th_inl_pct (% FS)              0.06        0.04       0.07        0.04
   blk_th vgs_switch_max_v (V)           2.45        2.37       2.39        2.44
   ====================================  ==========  =========  ==========  ==========

   Every block works at the crossings, and the held value, residue, V_CE, coupling and servo margin
   meet the channel's rows there. The zero-input pedestal leaves the project's 1.35 to 1.75 V window at
   three of them, because vped is the reference current times an rppd and rhigh string and follows the
   resistor corner by 10 % either way. It is listed in ``signoff/pending`` and not mended.

Overload
   ``make stress`` runs a 5x full-scale crossing at ff_3v6_85 followed by twelve full-scale crossings,
   against a train of full-scale crossings alone, and probes every hv MOS and npn of the channel. The
   figures below are from that run on commit dd9ad79, before the fast servo start-up and the assist's
   150 kohm, with the extracted nt_th. Its third part, a 45 us run of the overload alone, was stopped
   unfinished after 100 minutes of one core, to leave the machine to the sign-off run, so the run gave
   no figures of its own and the ones below come from its two train logs.

   - The largest hv gate-source voltage is 3.78 V, on the bootstrap's pgate pull-down (Mpgd), in the full-scale train
     too: its source (the bottom plate of Cb) undershoots vss by 0.18 V at the switching edge while its
     gate (trk) is at 3.6 V. The rail-to-rail clock and trim inverters and the start-up timers see
     3.6 V, as the plan allows at 3.6 V supply. Both are above the 3.3 V of the process specification.
   - The largest hv drain-source voltage is 4.10 V, on the bootstrap cascode (Mcas) with the switch gate boosted at
     the top of the overload (3.67 V in the full-scale train, on the clock driver).
   - The largest npn V_CE is 1.66 V, on the delayed side of the pair during the delayed copy of the 5x
     crossing, above the 1.4 V BV_CEO that the process specification gives for an open base. The base
     is held by 25 ohm here. In the full-scale train it is 1.04 V.
   - The overload saturates the integrator, and the charge that it could not take stays in the
     channel. Twelve crossings later every held value is still 76 % below that of the full-scale train.
     The offset decays with the DC loop (8.5 us at ff), so recovery takes hundreds of crossings, which
     the overload-alone run is meant to count and has not counted yet.

   The train parts were run again on 971aa22 (the blocks of the last sign-off run, with the level
   shifters in the fixture, 482 devices probed) and gave the same figures: 3.78 V of V_GS on Mpgd,
   4.10 V of V_DS on Mcas, 1.66 V of V_CE on the delayed npn, and held values 75 to 77 % low over the
   twelve crossings after the overload. The overload-alone part was stopped again, unfinished, to leave
   the cores to the CI run.

Benches and measurements
------------------------

ADC model reset
   The ADC model's reset was an NMOS alone and reached only 1.66 V instead of 2.05 V, which left its
   sampling capacitor 11 to 23 mV short at full scale. The reset is now a transmission gate.

Held values read while the ADC model's switch opened
   The benches read each held value 12 ns after its sampling edge, while the ADC model's track switch
   turns off (11.8 to 12.2 ns after the edge) and kicks out by up to 2 %. The trim procedure read both
   its reference charges and its check there, so the kick entered the code and hid the error: read
   before the switch opens, its gain error was 2.39, 1.74 and 1.69 % at tt, ss_3v0_m20 and ff_3v6_85.
   Every bench now reads 11.7 ns after the edge, and the pulse bench prints held_valid_ns, the last time
   at which out is 1 mV from that value (10.4 ns at most, CI run on b63d089).

Integrator phase margin read 436 degrees at ss
   The opened integrator loop has a sharp resonance near 1 MHz, across which the phase turns by 180
   degrees between two points of the sweep, so a phase unwrapped along the sweep lands 360 degrees off.
   The margin is now 180 plus the phase at the crossing, taken in (-360, 0], which also gives a
   positive-feedback loop a negative margin.

Pedestal drift figure lost
   A measure from the first transient is not visible from the second one's plot. The cold value is kept
   in a variable.

Noise bench
   ``.noise`` refused an input source without an AC value. The follower's hold-phase noise taken at
   ``out`` ran flat to 10 GHz because the ADC model's gate was off at the operating point, which gave
   205 uV. The hold-phase spectrum is now taken on the ADC's capacitor with the gate on, less that
   capacitor's own kT/C (the ADC's own noise is not the channel's).

Start-up settling figure
   The settling time was taken as the last time out left a 10 mV band around its value at 249 us,
   which also caught the jump when the clock starts (250.02 us whatever happened before). The band is
   now around the operating point with the supply already up, the search ends 5 us before the clock
   starts, and an output still outside the band there is reported as not settled.

Hold capacitance in the noise bench
   The bench took Ch as a typed 1.8 pF (the drawn 2 pF less 10 %), which a drawn hold node would not
   follow. It now measures the hold node's capacitance from its admittance at 1 MHz with the switch open
   in the same run (1.97 pF at ff on the schematic) and uses it for kT/C.

Stress train stretched over the run
   The first stress run held the output at the supply after a few crossings, in the reference train too.
   The train's PULSE source had a pulse width of 0, which ngspice replaces by the length of the run, so
   40 mA flowed from the third crossing on. The top is now 1 ps wide.

Two layout runs at once
   ``make stress`` and ``make crossings`` started together both ran the layout script, and both
   stopped in the kit's PCell library with a module that had no ``via_stack``. Both imports wrote the
   same compiled modules under build/pycache. The GDS is now a make target of its script, so it is
   drawn once.

Start-up state operating point with the level shifters
   Once the level shifters were in the fixture, the stability_fast bench's operating point at ss (the
   start-up latch held set) failed in the CI run on bfe5aea: gmin and source stepping both stopped,
   and the transient operating point ran out of time steps in vbi's follower. Starting guesses for the
   five latches' nodes at code 16 let it converge at once, with the same 94.2 degrees as before. A first
   version that wrote the high nodes as ``{vdd}`` on three ``.nodeset`` lines failed as before, and the
   one line with 3 V for every high node converges, so the guesses are written that way.

x1 slope in the start-up bench
   ngspice's ``meas`` here does not support ``deriv``, which voided the first start-up runs with the x1
   figures. The slope is taken from x1 at 495 and 505 us.

Temperature in a control block
   ``set temp`` changes the analysis temperature for the following analyses, but ``reset`` re-reads the
   deck and returns to the corner's temperature. A hot transient that started from the cold solution
   gave NaN in the isolbox diodes at ss, so the pedestal bench resets before each temperature and sets
   it with ``option temp`` after the reset.

Results table with a pipe in a row's text
   The hv_ratings row's text names \|V_GS\|, and signoff's table.md escapes the pipes within that cell,
   which ``tools/results_table.py`` split as cells of their own, so the datasheet's table could not be
   made from the CI run on 6f4e156. It now splits on unescaped pipes only and escapes the pipes again for
   reStructuredText.

nt_th layout
------------

nt_th is drawn by ``layout/nt_th.py`` from the kit's PCells in five rows. From the bottom they hold the
bias filter resistor, the bias devices with Cpb and the replica loop with Cc, the sources of the follower
and the replica, the follower and the replica, and last the switch with its dummy and Ch, inside a ptap
guard ring, beside the trk inverter and the bootstrap devices with Cb. XMf, XMr, XMcs and XMcr are drawn
in halves of the same L and half the W, placed A B B A in their rows (sources below, followers above)
with a dummy at each row end, and both rows are centred on one vertical axis.

Redraw for currents, hold node and matching
   A reading of the first drawing found six faults, each mended in the redraw (``signoff run
   signoff/nt_th.toml`` and the extraction during that work):

   - The currents ran in minimum-width wires through single vias, and the row of the sources was fed
     with vdd from one end, so that its four source pins sat 2.1 to 28.8 mV down the rail (by hand),
     some 4.5 mV more |V_GS| on the follower's sources than on the replica's. vdd and vss now run on
     3 um Metal3 tracks with 3 um Metal4 trunks on both sides, out and rep on 2 um tracks, stubs of
     these nets and of hold are 1.2 um wide with 3 by 3 via arrays, and a TopMetal1 strap over the vdd
     track ties the four source stubs together. By hand that leaves about 0.04 mV between the A and B
     sources, and at most about 0.5 mA/um in Metal2 to Metal4. Extraction takes capacitance only, so
     no simulation shows these drops.
   - The hold route ran 365 um with a detour to a trunk, and its stubs ran 40 and 29 um beside those
     of gate and dgate, 1.28 um apart. The hold row is now mirrored so that the switch, its dummy, Ch
     and the bootstrap's gate pins face the follower's gates across one channel. The route is 137 um
     (a 67 um track and five stubs), with vss tracks on both sides and via arrays. It has no metal
     plane above or below it.
   - No guard ring surrounded the hold node, and XMsw stood 5 um from XMin. A ptap ring now surrounds
     XMsw, XMdum and Ch, the trk inverter sits outside it on the bootstrap's side, and XMin is 22 um
     from XMsw.
   - The matched pairs formed two A B B A rows with centroids 57 um apart and an A device at each row
     end. Each row now ends in a dummy (every terminal on one net, which signoff's LVS drops), both
     rows share one axis, and their centroids are 20 um apart. They are still two rows, not one
     two-dimensional group.
   - XMdum was drawn as 2 fingers of 11 um against XMsw's 4 of 5 um. It is now 4 fingers of 5.5 um
     (w = 22 um kept, because that width is trimmed for the pedestal), and the schematic says ng = 4.
   - vss was labelled on XMoff's tap, and some 1.8 mA returned through one 0.3 um stub and one via,
     sharing 48 ohm of track with Ch's bottom plate. vss is now labelled on a ptap strip under its
     left trunk, and Ch's bottom plate lands on the guard ring, whose own tracks meet the follower's
     vss only at the trunks.

   The planted layout fault (the replica one finger short) no longer applied, because its patch's
   context lines had moved. It was made again with the same one-finger change, and LVS still catches
   it.

   The block grew from about 210 by 170 um to 316 by 205 um, and Magic's 262 fingers merge into 28
   devices (the dummies stay as devices that are off). The hold node's wiring capacitance from Magic's
   extraction (Ch and the devices' gates not included):

   ===================  ========  ========
   Hold node, fF         Before    After
   ===================  ========  ========
   Total                 73.70     68.51
   to gate               1.87      0.77
   to dgate              2.21      1.65
   to vboot              1.72      0.38
   to vss                40.13     40.12
   to out                23.59     22.99
   ===================  ========  ========

   On the new layout nt_th alone holds a straight line within 0.035, 0.030 and 0.064 % FS at tt, ss
   and ff (0.037, 0.033 and 0.068 % before), the planted layout fault is still caught by LVS, and the
   pulse bench at tt gave 0.991 V held, a residue of 0.162 % and a pedestal of 1.570 V (``signoff
   sim`` on the new extraction, not run on the old one in the same session). The channel rows of the
   CI run are in the README.

Every transistor has its tap in a strip along its lower edge. Where the body is the source, the tap's
Metal1 is also the source strap. Gates are strapped in poly above the fingers and drains in Metal2 across
their upper ends. Each pin has a Metal2 stub into the channel above its row, where each net has one Metal3
track, and a net in more than one channel has a Metal4 trunk at the left edge. MIM top plates leave
through TopMetal1.

``signoff run signoff/nt_th.toml`` passes with the results below. DRC is the kit's KLayout deck, LVS is
Magic and netgen, and th_linearity is the held output of nt_th alone over the 1 V range, clocked by
nt_thclk and biased by nt_bias, with vo driven through 32 ohm and 5 pF.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC
     - no violation
   * - LVS
     - match (40 devices after merging parallel fingers)
   * - Area
     - 34,809 um2
   * - Wiring capacitance
     - 911 fF, of which 74 fF on hold (40 fF to vss, 24 fF to out)
   * - th_linearity, tt, ss, ff (% FS, at most 1)
     - 0.036, 0.031, 0.066
   * - Planted fault (replica one finger short)
     - caught by LVS

The 32 ohm is the integrator's output impedance with the channel's loops closed, from an AC run at tt
that injected a current into vo of the probed channel (flat from 1 to 100 MHz). That deck is not
committed.

The pulse bench was run at each corner before the layout (schematic with its wire estimates) and after
(extracted nt_th).

.. list-table::
   :header-rows: 1

   * - Corner
     - held_fs_v before, after
     - residue_pct before, after
     - pedestal_v before, after
   * - tt
     - 0.9916, 0.9946
     - 0.094, 0.155
     - 1.5722, 1.5691
   * - ss_3v0_m20
     - 0.8589, 0.8612
     - 0.149, 0.085
     - 1.6132, 1.6106
   * - ff_3v6_85
     - 1.1373, 1.1420
     - 0.315, 0.380
     - 1.4313, 1.4275

Note that the held full scale at ff was then 8 mV under the function row's 1.15 V (1.130 V in the CI
run on 6dddad7).

The other channel benches below were rerun on the extracted nt_th at the corners given, during the
work of d53ba16 (``signoff sim``). The figures before are those of the README's results table at that
time, except noise, which was rerun on the schematic. Later changes moved every one of them, and the CI
run on 6dddad7 gives an edge shift of 0.079 %, a linearity of 0.41 % FS and a pile-up of 0.18 % at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - noise.noise_uv (uV)
     - tt
     - 241.0
     - 237.4
   * - stability.replica_pm_deg (deg)
     - tt, ss, ff
     - 69.2, 70.4, 68.0
     - 69.0, 70.1, 67.9
   * - linearity.inl_pct (% FS)
     - tt
     - 0.61
     - 0.66
   * - edge.edge_shift_pct (%)
     - tt
     - 0.25
     - 0.30
   * - pileup.pileup_pct (%)
     - tt
     - 0.05
     - 0.008
   * - pedestal.drift_mv (mV)
     - tt
     - 2.2
     - 2.25

The block bench blk_th at tt gave th_inl_pct 0.055 % on the extracted nt_th, with the switch's largest
V_GS at 2.42 V and the pass device's at 2.58 V, both under the 3.3 V limit.

Hold node coupled to the switch gate
   The first floorplan had its trunks at the right edge, so the tracks of gate, vo and hold ran side by
   side for about 200 um. Extraction gave 15 fF from gate to hold and 15 fF from vo to hold. At tt the
   held full scale fell to 0.984 V and the pedestal by 17 mV, and the residue rose to 0.39 % (0.62 % at
   ff). The trunks now stand at the left edge, where every row starts, and hold keeps a free track on
   either side. Both couplings were then 1.9 fF (extraction during the work of d53ba16).

nBuLay beside small ntaps
   A 1 um square ntap1 beside a device inside a drawn NWell failed NBL.a. The deck grows nBuLay inside
   every NWell wider than 3 um, and that shape and the tap's own nBuLay left steps under 1 um wide. The
   taps are now strips under the devices.

Via stacks at the MIM plates
   A single via stack from Metal2 to Metal5 or TopMetal1 leaves Metal3 and Metal4 pads under the minimum
   area (M3.d, M4.d), so the script adds pads.

Extracted netlist
   Magic extracts every finger as its own device, and the th bench takes about 6 minutes a corner. The
   rppd body of the bias filter comes out as a node of its own with 25 fF to vss, which signoff holds to
   ground through 1e15 ohm.

Trim register and level shifters
--------------------------------

The Cf trim is loaded through a 5-bit serial register on vddd (``rtl/nt_trimreg.sv``), MSB first on the
rising edge of sclk, and copied into the code on the rising edge of load. rst_n sets both the code and
the shift register to mid code 16. The register drives code and code_n, and code_n feeds the level
shifters' a_n inputs. The chained output sdo changes on the falling edge of sclk, so the next channel
samples it half a period after it has settled. We time the block in the kit's stock OpenROAD flow with
sclk and load as 20 ns clocks, load rising half a period after sclk, a 5 % derate and both Liberty
corners. The routed block has no route violations, 5.06 ns of setup slack (sdo at the slow corner) and
0.10 ns of hold slack (the shift path at the fast corner), from ``signoff sim`` of the flow bench on the
first cut. The die is larger than the eleven flip-flops need, because the platform's power grid stops
(PDN-0185) unless the core is about 54 um wide.

Each trim bit reaches the channel through nt_lvlsh, a cross-coupled latch of hv devices with an output
inverter. The register drives both a and a_n from vddd, and the pull-down on the rising side must
overcome the pull-up that holds its node. At ss and -20 C the inputs reach only 1.08 V, about 0.3 V
above the hv NMOS threshold, so the pull-downs are wide (8 um, two fingers) and the pull-ups narrow and
long (0.5/2 um). That gives about ten times more pull-down than pull-up current, and the latch still
flips at ss with 0.8 V on its inputs at both 3.0 and 3.6 V of vdd (``signoff sim`` of the lvlsh bench
with ``--at``). The output inverter drives b4's bit inverter and its bank-switch gates in under 3.5 ns
at every corner. Once the latch has flipped, no path conducts. Five shifters leak 2.2 nA at ff and
85 C and well under a nanoampere elsewhere. The channel benches now feed the shifters from vddd levels,
and the held full scale, residue and power at tt are unchanged (0.989 V, 0.154 %, 55.8 mW).

Node shunt hid the shifters' leakage
   The project's 10 Gohm node shunt alone read about 30 nA in the lvlsh bench, some thousand times the
   real leakage. That bench raises the shunt to 1e15 ohm.

Level-sensitive load passed the first bench
   The first logic bench pulsed load only with sclk idle, so a latch in place of the load flop passed
   it. The bench now holds load high while a code shifts in and checks that the code does not follow.
   A latch gave 4 failures by hand.

Logic bench expectation
   The first check of a load held high expected the far register to hold 5. It held 20, the near
   register's code before, which is right, so the check's expectation was mended.

Icarus
   A ``case`` on a ``string`` read by ``$fscanf`` matched nothing, so the model's parameter reader uses a
   byte vector. ``before`` is a keyword of SystemVerilog and cannot name a variable.

First model sweep point low
   The model's first sweep point held 0.105 V where the second, equal one held 0.465 V. The model
   bench's clock first rose at 28 ns instead of 3 ns, so the sample before the crossing was read while
   the output still tracked it. The clock now rises at 3 ns, as in the transistor benches.

Four-channel macro
------------------

natis_quad (``blocks/natis_quad.spice``) places four natis_channel instances side by side, each on its
own vdd and vss. It adds nt_refdist, five level shifters per channel on that channel's supply, the
clock's distribution, and the floorplan's wire and substrate estimates. The four trim registers form one
chain (``rtl/nt_trimchain.sv``, sdi to channel 0 to channel 3 to sdo), whose codes are static while the
channels run, so the analog benches drive the level shifters from constant levels on vddd and the chain is
simulated in Icarus only. The chain's bench loads four different codes in one 20-bit shift and reads the
old codes back on sdo. The kit's stock flow routes it with no violation, 5.01 ns of setup slack (sdo at
the slow corner) and 0.09 ns of hold slack (a shift stage at the fast corner), 150 cells on the same
120 um die (``signoff sim`` of the flow bench).

The benches place the macro in its package on the board (``benches/parts/quad_fixture.spice``): each
channel has its own sources, lines, ADC input and supply with a 100 nF ceramic at its pin, and the clock,
the reference current and the trim levels are shared. The benches are crosstalk (below),
quad_pedestal, quad_off and blk_refdist, and operating_point_quad makes the macro's nodesets.

Reference distribution
   The board's 100 uA enters iref into a wide-swing cascoded NMOS diode on vssr, the reference's own
   ground pin. Four 1:1 NMOS copies, each with its own 280 kohm and 4.5 pF gate filter (2.0 us at tt),
   feed four cascoded wide-swing PMOS mirrors, each on its own channel's vdd, whose outputs are the
   channels' iref. No channel's supply current flows through another channel's pins, and vssr carries a
   constant 0.5 mA. The main devices are 80/8 (NMOS) and 160/4 (PMOS) for matching, with 5.7 kohm in each
   diode branch, so that every main device keeps at least 120 mV above V_dsat from -20 to 85 C at 3.0
   and 3.6 V. Each channel's vdd gives 0.2 mA more.

   ``blk_refdist`` at the three corners (``signoff sim`` on the schematic as committed in 6dddad7, the same
   figures in the CI run on 9d07030):

   ==============================================  ========  ==========  =========
   Figure                                          tt        ss_3v0_m20  ff_3v6_85
   ==============================================  ========  ==========  =========
   Copy against the board's current (%)            -0.049    -0.089      -0.005
   Pedestal drift from the copy, -20 to 85 C (mV)  0.52      0.54        0.56
   One neighbour from 3.0 to 3.6 V (%)             1e-9      2.5e-9      2.5e-10
   One channel's supply off (%)                    0         0           2.5e-10
   Neighbour's supply to a copy, 100 kHz (%/V)     0.0061    0.0050      0.0075
   Copy within 1 % after a 10 us ramp (us)         11.4      15.0        8.5
   ==============================================  ========  ==========  =========

   Five mismatch samples at tt spread the 20 copies by 0.18 % (sigma), up to 8 mV of pedestal between
   the channels of one sample, and the reference's share of the drift stays between 0.48 and 0.88 mV.
   The copy errors include about -0.06 % from the simulator's node shunt on the filter nodes.

   Each copy's filter resistor puts its own voltage noise on the copy's gate below the filter's corner,
   where the filter does not act on it. A ``.noise`` run of the blk_refdist deck (channel 1's copy
   into its load through a noiseless current sense) gave 318, 41, 20 and 5.3 pA/rtHz at 10 Hz, 1 kHz,
   100 kHz and 1 MHz at tt. Taken to the held output as vped follows its current (15.7 kohm, with
   vped's own 5.4 pF pole at 1.9 MHz), weighted by the readout's 25 ns subtraction and integrated to
   1 GHz, that is 74.5 uV rms at tt and 76.1 uV at ff_3v6_85 (14.3 kohm). In quadrature with the
   single channel's 218.4 and 264.8 uV it gives 230.8 and 275.5 uV against the 300 uV row. This is a
   hand estimate: that the held output follows vped one to one up to that pole was not simulated, and
   no ``.noise`` of a channel behind nt_refdist was run. The decks are copies of the block bench and
   are not committed.

Package
   ``benches/parts/package.spice`` is a 48-lead plastic QFN, 7 x 7 mm, 0.5 mm pitch, with the die on an
   exposed paddle. Each bonded lead is its wire and lead in series (1 nH/mm plus 0.3 nH, 50 mohm/mm plus
   5 mohm, wires of 1.8 to 3.0 mm), 40 fF/mm plus 20 fF to the paddle, and the 60 fF of the kit's bond
   pad at the die. Neighbouring leads on one edge couple with k = 0.25 and 12 fF/mm plus 15 fF, second
   neighbours with k = 0.1 and 5 fF/mm. A 300 ohm resistor across each inductance stands for the loss
   that damps the wires' resonances near 10 GHz.

   ====================  ==============================================================================
   Edge                  Leads in order
   ====================  ==============================================================================
   South, west to east   in_d0 in_l0 in_d1 in_l1 vss1 iref vssr vss2 in_l2 in_d2 in_l3 in_d3
   North, west to east   vss0 out0 vdd0 vss1 out1 vdd1 vss2 out2 vdd2 vss3 out3 vdd3
   West, south to north  five unbonded, vss0 clk vss0, four unbonded
   East, south to north  vddd vssd sclk sdi load rst_n sdo, five unbonded
   ====================  ==============================================================================

Floorplan
   The die is 3.0 by 1.7 mm, with a 2.6 by 1.3 mm core of four 650 um strips, channel 0 at the west.
   Inputs enter each strip from the south and its output leaves 200 um north between its own vss and vdd
   pads, so no output passes another channel. From south to north a strip holds the reference copies and
   the trim bus, the front end with the bias block and the level shifters, Cv and the servo, Cc and Cl,
   the integrator and Cf, and the track-and-hold with nt_thclk. The MIM capacitors take some 55 % of a
   strip. Channels 2 and 3 mirror their front-end row, so that every bias block faces the reference
   block in the middle of the south edge. The clock runs up the west edge and along the north edge to
   each nt_thclk, the reference copies along the south edge, and the trim bus from the chain at the east
   edge along the south edge.

   ::

            vss0 out0 vdd0  vss1 out1 vdd1  vss2 out2 vdd2  vss3 out3 vdd3
         +---------------------------------------------------------------+
         | +-->clk>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>>       |
         | ^ thclk  th    | thclk  th    | thclk  th    | thclk  th    |  sdo
         | ^ integ.  Cf   | integ.  Cf   | integ.  Cf   | integ.  Cf   |  rst_n
    vss0 | ^ Cc     Cl    | Cc     Cl    | Cc     Cl    | Cc     Cl    |  load
     clk |-+ Cv  servo    | Cv  servo    | Cv  servo    | Cv  servo    |  sdi
    vss0 |   in bias ls   | in bias ls   | ls bias in   | ls bias in   |  sclk
         |   <<<<<<<<<<<<<<<<<<<<<<<<< trim bus <<<<<<<<<<<<<<<<<<<< chain  vssd
         |   <<<<<< io0 <<<<<< io1 [ref] io2 >>>>>> io3 >>>>>>          |  vddd
         +---------------------------------------------------------------+
           in_d0 in_l0 in_d1 in_l1 vss1 iref vssr vss2 in_l2 in_d2 in_l3 in_d3

   The routes that pass another channel get wire capacitors in natis_quad, at 0.05 fF/um beside a wire
   on one metal and 0.03 fF/um across one or on the next metal, without shields, so they are upper
   bounds:

   =============================  ===================  ========  =======================================
   Element                        Between              Value     Reason
   =============================  ===================  ========  =======================================
   Cw_io0_io1, Cw_io3_io2         io0 io1, io3 io2     6.5 fF    side by side for 130 um
   Cw_io0_in_d1 and three more    a copy, an input     0.3 fF    crosses a 10 um input line
   Cw_io0_trim to Cw_io3_trim     a copy, vssd         19, 3.9,  beside the static trim bus for 630,
                                                       3.9, 23   130, 130 and 780 um
                                                       fF
   Cw_iref_trim                   iref, vssd           3.6 fF    trim bus beside the reference block
   Cw_in_d1_trim to Cw_in_l3_trim an input, vssd       3 to      crossed by 10 to 40 trim bits
                                                       12 fF
   Cw_clk_out0 to Cw_clk_out2     clk, an output       0.15 fF   crosses the 5 um output line
   Cw_clk_pbias0 to 2             clk, nt_th's pbias   5.7 fF    beside nt_th's bias filter for 190 um
   =============================  ===================  ========  =======================================

   The substrate is 50 ohm cm (SG13G2 Process Specification, section 2.13). A finite-difference
   solution of a 250 um die with a floating back side and each channel's 10 um ptap strip down its
   centre line gives 2.5, 3.3 and 2.8 kohm between neighbouring channels' grounds, 8.6 and 9.5 kohm
   between second neighbours, 11 kohm from vss1 and vss2 to vssr, and 4.7 and 15 kohm from vss3 and vss2
   to vssd, which natis_quad carries as resistors. The script that solved it is not committed. A hand
   estimate of the same slab gives 2.3 kohm between neighbours.

Crosstalk
   The crosstalk bench drives channel 1 with a full-scale crossing and the other three with empty
   crossings through the same board parts, and reads each held value at the ADC's pin, 11.7 ns into its
   hold. A victim's figure is the larger change of its held value at the aggressor's hold and one
   crossing later, against its crossing before, as a share of the aggressor's held value. That change
   also holds the victim's own drift from one crossing to the next, so the figure is an upper bound.

   ``signoff sim`` of the crosstalk bench on the blocks of 6dddad7 (schematic blocks, nt_th extracted
   before its redraw), the same figures as that commit's CI run:

   ==============================================  ========  ==========  =========
   Figure                                          tt        ss_3v0_m20  ff_3v6_85
   ==============================================  ========  ==========  =========
   crosstalk_pct (%)                               0.055     0.048       0.058
   Channel 0, 2 and 3 (%)                          0.029,    0.033,      0.035,
                                                   0.055,    0.048,      0.058,
                                                   0.051     0.045       0.052
   Aggressor's held value (V)                      0.981     0.857       1.115
   Aggressor's residue (%)                         0.116     0.129       0.058
   ==============================================  ========  ==========  =========

   On the redrawn nt_th the CI run on 9d07030 gives 0.048, 0.044 and 0.050 % (channels 0, 2 and 3 at
   most 0.036, 0.050 and 0.045 %), with the aggressor holding 0.983, 0.859 and 1.117 V and leaving a
   residue of 0.134, 0.143 and 0.075 %. With channel 3 unpowered channel 1 holds 0.983 V with a residue
   of 0.136 % and the crosstalk is 0.045 % at tt.

   A hand-made copy of the tt run on 6dddad7 with channel 1 empty as well showed every channel's held value
   falling by 0.20 mV from one crossing to the next, because the clock starts at 3 ns. Less that drift,
   the aggressor moved channel 0 by +0.30 and +0.12 mV, channel 2 by +0.31 and -0.14 mV and channel 3
   by -0.10 and -0.02 mV (at its hold and one crossing later), at most 0.032 % of its held value. The
   aggressor's held value is 8 mV under the single channel's at tt (0.989 V). The reference copy, the
   package and the supply's path all differ from the single channel's bench, and their shares were not
   separated.

Macro checks
   The figures below are from the CI run on 6dddad7 (schematic blocks, nt_th extracted before its
   redraw). The quad_pedestal bench takes channel 1's output from operating points with the clock low (out then
   follows the integrator through the track-and-hold), at -20 and 85 C, with the other three channels
   at 3.0 V and then at 3.6 V. The quad_off bench is the crosstalk bench with channel 3's supply pin at
   0 V.

   ==============================================  ========  ==========  =========
   Figure                                          tt        ss_3v0_m20  ff_3v6_85
   ==============================================  ========  ==========  =========
   Channel 1's drift, -20 to 85 C (mV)             0.22      11.23       0.30
   Neighbours from 3.0 to 3.6 V (mV)               0.0007    0.0015      0.0014
   Channel 3 off: channel 1's held value (V)       0.981
   Channel 3 off: residue (%)                      0.116
   Channel 3 off: crosstalk_pct (%)                0.054
   Channel 3 off: pedestals of 0 and 2 (V)         1.555,
                                                   1.557
   ==============================================  ========  ==========  =========

   The drift at ss is mostly the channel's own. The single channel's pedestal bench gives 8.8 mV on the
   held value there, and the reference's share from its block bench is 0.54 mV. The operating point
   reads the tracking output, not the held value, so the two figures are not the same measure. With channel 3 off the other three hold
   the same values as with all four on, to 0.1 mV. The supply-off case runs at tt only, because its
   operating point needs gmin stepping (6.7 core-minutes), and the benches carry no pad protection
   (design review, case 64).

Reference diode branch too short
   With the 4.7 kohm that the review proposed in each diode branch, the NMOS main device kept only 53 mV
   above V_dsat at ff and 85 C. 5.7 kohm keeps at least 120 mV at every corner and temperature. 40/4
   mains spread the copies by 0.38 % (sigma, 30 seeds by hand at tt), and 80/8 by 0.19 %.

Operating point without the reference's guesses
   The first crosstalk run started from the channel's nodesets copied to the four channels
   (``tools/nodeset.py --quad``) and had no guesses for nt_refdist, whose PMOS gates started at 0 V.
   Dynamic gmin stepping failed and true gmin stepping ran for more than ten minutes. With the
   reference's nodes added from its block bench the macro's operating point converged in 16 s, and
   ``make nodeset`` now writes the macro's nodesets from the operating_point_quad bench.

Clock inputs left open
   The first natis_quad left the four channels' clock inputs unconnected. The operating point ran in
   gmin stepping until it was stopped. The clock now reaches each channel through 10 ohm of route.

Crosstalk figure without an aggressor
   The crosstalk and quad_off decks divided each victim's change by the aggressor's held value. With no
   crossing held, that value is near zero or negative, the shares came out negative, and the largest
   of them stayed at the starting 0, which passes the row. Both decks now leave the figure out, so that
   its row fails, unless the aggressor held more than 0.5 V. A hand-made copy of the crosstalk run at
   tt with channel 1 empty printed no figure, and the bench's figures with the aggressor are unchanged.

Package ringing
   Without loss in the package the crosstalk run at tt had not finished after 16 core-minutes, because
   the trapezoidal steps followed the wires' resonances near 10 GHz. With 300 ohm across each inductance
   the run takes 4.3 core-minutes.

Model
-----

The real-number model (``model/nt_channel_model.sv``) is stepped every 10 ps in Icarus. It carries the
pair's charge transfer with its curvature, the 25 ns subtraction with the delayed side's unsettled and
late charge, the coupling high-pass, the integrator with Cf(code), the DC loop as a transconductance with
two lag poles and a compression, and the track-and-hold's gain, square term, pedestal and droop. The
model bench (``tools/model.py``) takes its 24 parameters from simulations at the corner, with nt_th
extracted. Most come from block simulations, and the coupling time constant and the loop's
transconductance (Cf at code 16 over the decay) from the whole channel's AC deck:

- The front end (nt_bias, nt_inbuf, nt_couple) on the board's sources and lines, with vg held at vref
  through an ammeter, gives the charge into vg at four charges, the delayed copy's share and the
  subtraction delay.
- The lowfreq bench's AC deck of the whole channel on its board gives the coupling time constant and
  the decay.
- The integrator, the DC loop and the track-and-hold on the front end at rest, clocked as in the
  channel benches, with a charge pulled out of vg, give Cf at code 0 and at each single bit, and the
  track-and-hold's transfer from vo's step at the sampling edge to out.
- The front end alone at full scale for 400 ns gives the delayed side's unsettled and late charge and
  their settling time (fe_fast, fe_late, fe_settle_ns).
- The integrator, the DC loop and the track-and-hold with an ideal charge taken out of vg and put back
  25 ns later, clock stopped, for 1.2 us, give the loop's lag and its compression (dcloop_lag_ns,
  dcloop_knee_v).
- cnom is the least-squares fit of the design law Cf(code) = cnom (0.8 + 0.4 code / 31) to the six
  measured bank capacitances.

The bench then runs the trim procedure on the transistors, the eleven linearity charges at the code
that it picks on the transistors and on the model, and prints the largest difference of held amplitude
in % of the transistors' value. A zero-charge run of the transistors is taken out of each of their held
values, because the first sample after the operating point leaves about -5.8 mV in every one of them
at tt.

With the integrator and the track-and-hold extracted together, ``make model-runs`` on a661287 (the
model bench at the three corners) gave the figures below. The transistors' figures are the whole channel
with nt_th extracted, the model's are the model's with parameters from that run's block simulations.

===========================  =====  ==========  =========
Figure                       tt     ss_3v0_m20  ff_3v6_85
===========================  =====  ==========  =========
Code picked (transistors)    15     6           26
model_error_pct (%)          0.38   0.51        0.19
at the charge of (% FS)      30     20          70
Held full scale, model (V)   1.002  0.992       0.999
Held full scale, trans. (V)  1.001  0.991       0.998
Zero-charge held (mV)        -5.8   -5.8        -4.7
Model INL (% FS)             0.42   0.60        0.35
Model residue (%)            -0.32  -0.27       -0.43
===========================  =====  ==========  =========

The planted circuit fault (the DC loop's degeneration drawn 255 um a section instead of 555 um) was run
once through the model bench at tt on a patched copy of 4b0ff5f, which still had the first
track-and-hold extraction. The model's decay_us went from 10.08 to 5.54 us and its residue 25 ns after
a full-scale crossing from -0.32 to -0.52 %, while model_error_pct stayed at 1.29 % (1.30 % unpatched),
because the transistors moved alike. The lowfreq bench on a patched copy of 3f23e73 gave 5.54 us at tt and
4.89 us at ff, both below the locked dcloop_decay row's 7 us, which is the row that the fault entry
names.

The model's long runs (``make model-runs``, doc/model_runs.rst) ran the trim procedure on the model,
a 1000-charge sweep at the code that it picked and a 10,000-crossing random train at each corner. The
model's trim picked the transistors' codes (15, 6, 26), with gain errors of 0.50, -0.38 and 0.23 %, and
the fine sweeps' INL is 0.49, 0.70 and 0.41 % FS, the transistors' eleven-point figure within 0.1 % FS.
The train shows a rate effect that no single-crossing bench can. Each crossing's charge decays for
25 ns before its delayed copy takes it out, so every crossing leaves about -0.3 % of its held value,
which the DC loop restores with its 10 us decay. At 30 % occupancy with a uniform charge the crossings
come faster than that, and the baseline settled 158 mV (-15.8 % FS) below the pedestal at tt. Against
the last empty crossing before each one, the held values kept their gain within 0.17 % FS rms, and the
worst deviation, 1.3 to 1.6 % FS, fell on empty crossings after a run of filled ones, whose residues
add up before the next empty crossing. These figures are from the model before its tail was matched
(section Tail after a crossing). With the matched tail and every held value read 11.7 ns after its
edge, ``make model-runs`` on b63d089 gives a baseline shift of -14.6, -14.8 and -14.1 % FS and rms
deviations of 0.15, 0.18 and 0.14 % FS at tt, ss and ff (Model runs outside CI), at codes 14, 5 and 25. We did not change the design for it: the specification's rows
hold a single crossing and the one after it. The datasheet gives the shift.

Tail after a crossing
   The model once left -0.32 % of full scale at the next crossing (tt, code 15), where the pulse bench
   gives about +0.15 %. Copies of the pulse bench with the clock held low for 10 us (out then tracks
   vo) gave out against its pedestal of +1.37, -1.68, -2.35, -2.34, -1.56 and -0.89 mV at 25 ns, 100 ns,
   0.5, 1, 5 and 10 us after the sampling instant at tt, and +0.83, -2.72, -3.59, -3.50, -2.01 and
   -0.97 mV at ff_3v6_85: a fast positive residue, then a slow negative tail. Block runs separated
   their causes:

   - The DC loop carries most of both parts. With an ideal charge taken out of vg and put back 25 ns
     later, vo is still +0.22 mV at the next edge, because the loop answers through two poles of about
     50 ns, and it then settles at -1.60 mV at tt, 0.69 of what a linear loop with the AC decay gives,
     because the loop compresses a 1 V excursion.
   - The front end with vg held at vref leaves +0.14 % of the crossing in vg at the next edge (+0.07 %
     at ff), from the delayed line still ringing, which turns within some 100 ns into a late charge of
     -0.117 % (-0.19 % at ff) as x1 settles about 0.1 mV high behind Cc.
   - The board's 1 uF blocking capacitors are a small part. With 1 mF in their place the tail at 1 us
     fell from -2.34 to -2.10 mV.

   The model carries the front end's late charge and the loop's lag and compression, and the loop's
   decay now follows Cf(code), which a fixed decay at code 16 had missed by about 13 % at codes 6 and 26.
   The model bench runs the channel at the trimmed code with the clock stopped for 5.1 us and the model
   the same way, and prints both outputs 25 ns, 1 us and 5 us after the crossing, in % of full scale. In
   the model bench at tt and ff_3v6_85 during that work (``signoff sim``, the model against the
   schematic blocks with nt_th as extracted while its redraw was under way, so its netlist is not
   certain; the runs on the redrawn nt_th follow the table):

   =====================  ======================  ======================
   Tail (% FS)            tt, code 15             ff_3v6_85, code 26
                          model / transistors     model / transistors
   =====================  ======================  ======================
   25 ns                  0.121 / 0.138           0.050 / 0.058
   1 us                   -0.264 / -0.237         -0.324 / -0.302
   5 us                   -0.171 / -0.160         -0.205 / -0.187
   A third of the tail    0.079                   0.10
   model_error_pct (%)    0.517                   0.352
   =====================  ======================  ======================

   Every difference is below a third of the tail. The CI run on b63d089, on the redrawn nt_th with
   every held value read 11.7 ns after its edge, gave at ss_3v0_m20 (code 5) 0.134 / 0.160, -0.245 /
   -0.216 and -0.161 / -0.149 % at 25 ns, 1 us and 5 us, at tt (code 14) 0.120 / 0.134, -0.265 /
   -0.239 and -0.171 / -0.159 % and at ff (code 25) 0.050 / 0.059, -0.325 / -0.303 and -0.205 /
   -0.186 %, with model_error_pct 0.38, 0.32 and 0.45 %. The 25 ns figure rests on fe_fast, which is set so
   that the model matches the front-end block at the next edge, so it is a fit more than a check. The
   1 and 5 us figures are a check against the whole channel. The model's droop_v_per_us at tt moved
   from -0.17 to -0.79 V/us with the redraw of nt_th (``make model-parameters`` on 688f628). It is the
   hold node's fall from 1.5 to 11.7 ns after the sampling edge, which also holds the end of the edge's
   own settling. The pulse bench's held value at tt, read 12 ns into the hold, moved from 0.989 to
   0.991 V with the redraw. The cause of the larger fall was not traced further. The 10,000-crossing
   train was run again on this model with ``make model-runs`` on b63d089.

Track-and-hold gain from a stand-in source
   The first extraction drove vo from an ideal source through 100 ohm and gave a track-and-hold gain of
   0.964 at tt. In the channel, out rose 0.983 V for 1.006 V of vo (waveform bench), and the model's
   held value came out 1.3 % below the transistors' (``model_error_pct`` 1.30 at tt, on 4b0ff5f). The
   hold node lost 26 mV a volt more after the sampling edge than with the integrator driving it, and
   its zero-input pedestal was 17 mV lower. Driven through the 32 ohm and 5 pF of the nt_th bench's
   stand-in the gain was 0.967. The integrator and the track-and-hold are now extracted together with
   the real integrator driving vo, which gives 0.980 and a square term of 0.0026 per volt at tt.

Long runs in relative folders
   The first ``make model-runs`` stopped in Icarus with "Code generator failure" at every corner. The
   run folders were relative paths, and iverilog ran inside them, so its output path pointed nowhere.
   The model's runner now makes every folder and parameter path absolute.

Train deviations against one straight line
   The first train figures took every held value against one straight line through the whole train and
   gave 15.8 % FS at tt, all of it the baseline's slow shift. Each crossing is now taken against the
   last empty crossing before it, and the shift is reported on its own.

Track-and-hold bench read a node as a vector
   A control vector named ``step`` in a deck that also had a node named ``step`` read the node's voltage
   after the first transient, so the last three points of the sweep repeated the second. Vectors in the
   model bench's decks are now named apart from every node.

Measure at the end of a transient
   ``meas ... at=30n`` on a transient that stopped at 30 ns failed, which the deck wrote as a zero step,
   and the bench stopped on "vo did not rise". The transients now run 1 ns past their last read, and
   the bench also stops on any failed measure in a log.

vbi follower without a load
   The first track-and-hold deck had nt_bias without nt_inbuf, so vbi's follower ran at no current, and
   ngspice stopped with a double free after the fourth point. With 470 ohm on vbi the same deck ran
   through. The track-and-hold is now extracted with the front end in place.

Backend operating point at one code
   In the first clean-clone CI run after the logic rails (0ca25a2) the model bench stopped at ff: the
   backend deck's operating point at code 2 failed, with dynamic and true gmin stepping and source
   stepping all exhausted and the transient operating point stopping in nt_inbuf's isolation diode.
   Codes 0, 1, 4, 8 and 16 converged, and a copy with any one of nt_integ, nt_thclk or nt_couple put
   back as before also converged, so the deck was close to failing before and the new rail nodes tipped
   it. Raising itl1, gminsteps or srcsteps or stepping with gear did not help. The deck now starts from
   the channel's nodesets renamed for its top level, without the trim bits and their buffers, and the
   model bench then ran at all three corners (``signoff sim`` on 0ca25a2 with the change): model_error_pct
   0.373, 0.500 and 0.221 %.

Device voltages
---------------

The ratings bench (``tools/ratings.py``, row ``hv_ratings``) runs one full-scale crossing of the channel on
its board with the pulse bench's timing and gives the largest absolute V_GS, V_GD or V_DS of any hv MOS of the
product over the 90 ns run (``hv_max_v``), its excess over the corner's supply (``hv_over_supply_v``) and the
five largest probes with their nets. It flattens the netlist that signoff simulates, so inside the extracted
nt_th the devices carry the extraction's names, and the bench matches them to their schematic names by their
nets. The board's parts (ADC model, clock source, lines and sources) are not counted, and the level shifters
are. XMsw's gate-to-bulk voltage is never probed, because that gate rises above vdd against the substrate by
design. Note that a device of a rail-to-rail gate sees the whole supply, so ``hv_max_v`` never falls below
the corner's supply.

The row counts |V_GS|, |V_GD| and |V_DS|, the pairs that the process specification rates and that
stress the gate oxide and the channel. The bench also prints the largest gate-, drain- and
source-to-bulk voltages (``hv_gb_max_v``, ``hv_db_max_v``, ``hv_sb_max_v``) with their devices and nets,
without a limit, because here they exceed the supply by construction. Every NMOS bulk is the substrate
at vss, so the switch's bootstrapped gate appears against it at XMsw's gate and XMcas's drain (3.889 and
3.768 V at tt and ss). The PMOS wells sit at vdd or on their own source, so a well at vdd sees the whole
supply against any node that goes low (Xmsl in nt_couple, 3.51 V from cl to vdd at ff), and the new
logic rails below put their drop from source to bulk on the PMOS of nt_thclk and nt_integ. At ff the
largest are XMpgu's gate and drain against its well at vdd, 3.901 and 3.991 V, because trk_boot and
pgate dip 0.30 and 0.39 V below vss for a moment at the track edge, which forward-biases XMtn's and
XMpgd's drain junctions that far (ratings bench in the CI run on 2151461). Each product instance must
hold exactly as many hv MOS as its definition in the simulated netlist has, counted from the
definition's text (nt_th 26, the channel 212, each level shifter 6), so that a device lost by the
flattening or the model filter fails the bench instead of leaving the row.

Bottom plate below vss at the track edge
   When XMpass opens, the gate's charge comes from Cb while bot floats, because XMbot is already off and
   XMin conducts only once the gate is a threshold above bot. On the schematic at ff, bot fell to -0.53 V
   and pgate to -0.48 V about 0.4 ns after the track edge, and with trk at 3.6 V XMpgd saw 4.08 V of V_GS
   and XMpgd and XMpgu 4.05 V of V_GD. At ss XMpgu also saw 3.21 V of V_DS (vboot against pgate). The
   extracted nt_th has about 35 fF of wiring on bot and dipped to -0.26 V, which still gave XMpgd 3.78 V
   at ff.

   XMpgu and XMpgd now take trk_boot, a copy of trk that an inverter on vboot (XMtp, XMtn) makes from
   trk_n inside nt_th, the way dgate is made, so a dip of bot adds to vboot and not to vdd. XCbot (a
   150 fF MIM from bot to vss) keeps the dip to -0.17 V at ff in the extracted nt_th. In a hand-built deck
   of nt_th and nt_thclk with the th bench's integrator stand-in (not committed), trk_boot opens XMpass
   0.14 to 0.17 ns after XMoff is off, against 0.11 to 0.15 ns with trk, and the gate falls through 2 V at
   the sampling edge within 10 ps of its old time.

Bottom plate below vss at the sampling edge
   While XMoff and XMcas pull the gate down, XMpass stays on as long as top is more than a threshold
   above pgate, so the top plate is discharged through it and drags bot below vss (-0.15 V at ff,
   extracted). With trk_n already at vdd, XMbot saw 3.73 V of V_GD. XMbot is now 8 um wide, bot stays
   above -0.10 V, and XMbot's V_GD (3.635 V at ff) is set by the kick on trk_n described below.

Cascode V_DS at ss
   At the sampling edge XMoff pulls off down faster than the gate can follow through XMcas. In the
   hand-built deck, with vo 1.15 V above the pedestal, the gate was at 4.07 V while off was already at
   1.0 V, 3.07 V across XMcas at ss (2.81 V in the channel). A first fix with XCbot and the 8 um XMcas
   gave 3.09 V there. XMcas is now 16 um wide and gives 2.73 V at ss in the channel.

trk past the rails
   The rising trk_n kicks trk through the gate-drain overlap of XN3 and XP3 before the stage switches.
   trk reached 3.68 V at ff (3.67 V extracted, on XN3's V_DS, XMdn's V_GS and the V_GD of XMdp and
   XMdn), and the falling edge took it to -0.06 V. XR3, a 20 kohm rppd from trk_n to the stage's gates,
   slows the edge that XN3 and XP3 see, and trk now stays within 27 mV of the rails at ff (extracted).
   trk only drives the dummy's inverter now, and follows trk_n 0.4 to 0.5 ns later than before in the
   hand-built deck.

The table gives ``hv_max_v`` from ``signoff sim signoff/natis.toml ratings --corner
tt,ss_3v0_m20,ff_3v6_85 --samples 0 -j 3`` with the extracted nt_th, before and after these changes.

==========  ======  ========================  ======  =====================================
Corner      Before  Worst before              After   Worst after
==========  ======  ========================  ======  =====================================
tt          3.484   XMpgd V_GS, trk to bot    3.343   XMtn V_GS and XN2 V_DS, trk_n to vss
ss_3v0_m20  3.184   XMpgd V_GS, trk to bot    3.050   XMtn V_GS and XN2 V_DS, trk_n to vss
ff_3v6_85   3.780   XMpgd V_GS, trk to bot    3.637   XN1 V_DS, n1 to vss
==========  ======  ========================  ======  =====================================

With the schematic nt_th (``--schematic``) the figures before were 3.802, 3.507 and 4.077 V.
Among the bootstrap's own devices the largest after the change is 3.05 V at tt (XMpass), 3.03 V at ss
(XMpass) and 2.89 V at ff (XMpgu).

After this first attempt what was left over the supply was not a bias but a kick of a few tens of
picoseconds:

- n1 and trk_n were kicked 37 to 50 mV past the rails by the stage before them, through the same
  gate-drain overlap (XN1 and XN2 at 3.637 V at ff, trk_n at 3.050 V at ss).
- pgate is kicked 0.3 V above vboot at the track edge, so XMpass sees 3.03 V between pgate and gate at
  ss. The coupling is in the layout: the gate and drain stubs of Mpgd and Mpgu run side by side up the
  last row, 10.8 fF from pgate to trk_boot (7.6 fF to trk before).
- Outside nt_th and nt_thclk, b4n of nt_integ's trim inverter dipped to -18 mV and b4 rose 9 mV over
  vdd at ff while the integrator charged, which put nt_integ's and nt_lvlsh's bit inverters 18 and 9 mV
  over the supply.

The channel's figures on the extracted nt_th, from ``signoff sim signoff/natis.toml pulse edge --corner
tt,ss_3v0_m20,ff_3v6_85 --samples 0 -j 3``, moved as follows (before, after).

==========================  ================  ================  ================
Figure                      tt                ss_3v0_m20        ff_3v6_85
==========================  ================  ================  ================
pulse held_fs_v (V)         0.9880, 0.9891    0.8647, 0.8653    1.1270, 1.1296
pulse residue_pct (%)       0.155, 0.141      0.204, 0.189      0.073, 0.063
pulse pedestal_v (V)        1.5693, 1.5695    1.6105, 1.6109    1.4283, 1.4278
pulse power_mw (mW)         55.71, 55.75      45.77, 45.80      63.39, 63.45
edge edge_shift_pct (%)     0.081, 0.079      0.074, 0.072      0.090, 0.108
==========================  ================  ================  ================

``signoff run signoff/nt_th.toml`` passes with the new devices drawn (Mtp and Mtn beside Mpgd and Mpgu,
Cbot beside Cb, Mcas and Mbot widened): DRC clean, LVS 36 devices and 11 ports matched, 35,403 um2,
947 fF of wiring, th_linearity 0.037, 0.033 and 0.068 % FS at tt, ss and ff, and the planted replica
fault caught by LVS.

Logic rails
   A node that sits at a rail and is coupled to a moving node leaves that rail by the injected current
   times the resistance of the device that holds it, so a faster or stronger stage makes the kick
   smaller but never zero. With the limit equal to the supply at ff, every such node breaks the row. A
   listing of every probe above 3.6 V at ff on 32bbffe (``signoff sim`` of the ratings bench, 93 probes)
   showed, besides the clock driver and the trim-bit inverters, sub-millivolt kicks on nt_couple's hold
   timer and vg hold (hold 3.3 mV below vss, vgl and hold_n 0.3 mV past their rails) and 0.1 to 0.2 mV
   on the level shifters' latches and outputs, all through the gates that these nodes drive.

   The second attempt therefore moves every rail-to-rail node that a crossing can kick inside the
   supply, each block on rails of its own made from vdd by rppd or rhigh strings with MIM decoupling,
   so no port changes. The operating point (``signoff sim`` of the operating_point bench on 1886b45's
   blocks, from their schematics) gives these rails:

   ==========  ===================================  ==============  ==============  ==============
   Block       Rail and what runs on it             tt              ss_3v0_m20      ff_3v6_85
   ==========  ===================================  ==============  ==============  ==============
   nt_thclk    vdl and vsl, every stage             3.154, 0.074    2.868, 0.067    3.441, 0.081
   nt_integ    vdl and vsl, first bit inverters     3.169, 0.035    2.881, 0.031    3.457, 0.039
   nt_integ    vdb, the switch drivers              3.172           2.884           3.460
   nt_couple   vdl and vsl, hold timer and vg hold  3.258, 0.042    2.962, 0.038    3.554, 0.046
   ==========  ===================================  ==============  ==============  ==============

   The operating point has the clock stopped. With the clock running, nt_thclk's rails carry the
   stages' charge as well: in a hand-made copy of the pulse deck at tt vdl swung 3.07 to 3.13 V and vsl
   84 to 132 mV from 5 ns on, and in a hand-made copy of the start-up bench at tt nt_couple's vsl stood
   at 155 mV while the vg hold's mirror ran (20 us).

   - nt_thclk runs its three stages between vdl and vsl, so trk and trk_n swing inside 0.08 to 3.13 V
     at tt with the clock running. No PMOS with its source at vdd takes trk or trk_n (the bootstrap's inverters and the dummy's
     driver run from vboot). XMoff and XMbot keep 70 to 80 mV on their gates while off. In hand-made
     copies of the pulse deck at tt (nt_thclk before and after, nothing else changed) trk_n rises
     232 ps after the clock's mid-edge (220 ps before) and the switch gate falls through 1 V 20 ps
     later than before, and the held full-scale output moves by 3 uV.
   - In nt_integ each bit passes three inverters. The first, on vdl and vsl, is the only load of the
     level shifter, with 0.3 pF on its output. The second and third drive the NMOS and PMOS bank
     switches from vdb and vss. The switches' coupling lands on the drivers' nodes, which have 128 mV of
     room below vdd at tt, and the drivers' own kicks stay on vdb, off the string that feeds the first
     inverters. A first try with the drivers on the first inverters' rails left the level shifters'
     outputs 10 uV past their rails through those rails.
   - In nt_couple the hold timer's inverters, the fast-state latch's pull-up, gp's pull-up and the vg
     hold's load (Xrgl, shortened from 75.5 to 64.8 um for the 155 mV that vsl carries while the
     mirror runs) return to vdl and vsl. The timer's ramp still ends at vss (below).

   The bench for the level shifters now loads each bit with the first inverter alone, which is what
   it drives in the channel.

   The ratings bench then gives hv_max_v of 3.300, 3.008 and 3.600 V at tt, ss and ff (CI run on
   2151461). At tt and ff the largest is a static node at its rail, exactly the supply (nt_couple's
   clr_n, in the detector that ends the fast state), and nothing exceeds it (``hv_over_supply_v`` 0). At
   ss it is XMpass's V_GS, pgate to gate, 8 mV over that corner's supply and far inside the row. A
   ratings run at ff after the first two steps (thclk and the bit buffers, ``signoff sim`` during the
   work, not committed) still gave 3.6033 V from nt_couple's hold, and 10 to 60 uV past the rails
   remained on the level shifters' outputs, nt_couple's gp and gs and the fast latch's fast_n until
   the drivers got vdb and gp and fast_n their pull-ups on vdl.

   Against the CI run on 6f4e156 the channel's figures moved as follows (before, after). Every other
   row moved by less than its last printed digit.

   ==========================  ================  ================  ================
   Figure                      tt                ss_3v0_m20        ff_3v6_85
   ==========================  ================  ================  ================
   residue_pct (%)             0.1408, 0.1441    0.1893, 0.1937    0.0615, 0.0645
   residue, worst of 20 (%)    0.392, 0.387      0.440, 0.436      0.337, 0.332
   edge_shift_pct (%)          0.0790, 0.0788    0.0720, 0.0800    0.1079, 0.1087
   pileup_pct (%)              0.179, 0.184      0.171, 0.166      0.156, 0.152
   power_mw (mW)               55.75, 56.13
   startup                     11.6, 15.0 mV     405.2, 405.6 us   494.2, 489.5 us
   model_error_pct (%)         0.371, 0.373      0.501, 0.500      0.213, 0.221
   lvlsh delay_ns (ns)         3.19, 3.07        3.43, 3.29        3.07, 2.96
   hv_max_v (V)                3.343, 3.300      3.050, 3.008      3.637, 3.600
   ==========================  ================  ================  ================

   The residues move by 0.003 to 0.004 %, inside their integration error (section Trapezoidal steps),
   and the edge shift and pile-up, each a difference of held values, by up to 0.008 %. Power rises by
   the rails' 124 uA at tt. The level shifters' delay falls because each now drives one small inverter
   in place of the b4 load. The start-up row at tt ends 3.4 mV further off. A copy of the start-up
   bench at tt with the fast latch's pull-up back on vdd gave 14.6 mV, and the rest of the change was
   not separated.

   A first version had Xmtd2, the timer's pull-down, return to vsl. Its gate sits near its threshold,
   so vsl's rise while the vg hold's mirror runs cut its current, and the hold released much later than
   the 35 us of the design (after 120 us at tt in a hand-made 120 us copy of the start-up bench). That
   version happened to settle at 451, 406 and 414 us at tt, ss and ff (``signoff sim`` of the start-up
   bench), a lead for the start-up work. Xmtd2 is back on vss, and the hold releases at 35.5 us in the
   same copy (35.0 us before), with vgl 94.6 mV above vref during the hold (93.0 mV before).


Run time
--------

The whole ``.ci/run`` must land on a 2-core machine within CI's two hours, so we hold it to 180
core-minutes of user and system time. A clean-clone run of dc0cdaf spent 390 core-minutes in ``signoff run
signoff/natis.toml`` alone, 58 minutes on 8 cores. ngspice's own timing (``rusage all`` after the
analysis) of the pulse bench at tt showed where a channel run's time went:

- The channel had 454 transistors and HBTs, and 246 of them were the extracted nt_th, because Magic
  extracts every finger of a multi-finger PCell as a device of its own. Loading the devices took 79 of the
  transient's 102 s.
- ``tran 20p 90.2n 0 20p`` forced 20 ps steps throughout, 5085 time points and 13,543 iterations.
- The operating point took 12.6 s and 1827 iterations of dynamic gmin stepping.

The start-up bench forced 10 ns steps over 510 us, and the trim, linearity and model benches run each
charge as a transient of its own, each with its own operating point.

Fingers merged
   ``make extract`` takes Magic's extraction of nt_th from ``signoff extract``, and
   ``tools/merge_fingers.py`` turns each set of parallel fingers (same gate, bulk, model, length and
   finger width, source and drain on the same two nets) into m copies of one finger with the fingers'
   mean junction areas and perimeters. natis.toml simulates that netlist (its ``extracted`` key), which
   signoff checks against the schematic and against Magic's capacitance. On dc0cdaf 246 devices became
   24, and the pulse run at tt took 49 s in place of 106 s. With the devices that the bootstrap change
   added (section Device voltages) Magic's 252 fingers merged into 26 devices, and after the redraw
   (section nt_th layout) 262 fingers merge into 28.

   A first version made one device of ng fingers with the summed areas. The model then gives other
   junction perimeters than the separate fingers: the follower's out node had 276 fF in place of 243 fF,
   and the held values moved by up to 0.2 %. With m copies the hold and out nodes' capacitances agree
   with the separate fingers to ten digits.

   Mismatch is not the same. The kit draws each instance's width and length once, with a fixed sigma of
   3 nm that m does not scale, and only the threshold and mobility draws scale with the area
   (sqrt(m w l)). m copies of one finger therefore share one width and one length draw, as the
   schematic's multi-finger device shares one, while Magic's separate fingers draw their own and their
   mean spreads sqrt(m) times less in W and L. The threshold and mobility spreads are the same in all
   three. ``make merge-mismatch`` (``benches/replica_offset.sp``, the held zero-input output against the
   replica output at 40 ns, ten fixed mismatch samples at tt on each netlist, run on aeb3996, with the
   nominal figures from ``--samples 0`` runs of the same bench) gives:

   ==========================  ================  ================  =============
   Figure (mV)                 Merged            Magic's fingers   Nominal
   ==========================  ================  ================  =============
   out - rep, mean and sigma   11.53, 2.85       13.02, 1.71       13.26, 13.29
   rep - vped, mean and sigma  1.50, 1.49        0.65, 1.02        0.92, 0.92
   ==========================  ================  ================  =============

   The merged netlist spreads wider, by 1.7 times in out - rep, the direction that one shared width
   and length draw for each group of fingers leads one to expect. Ten samples cannot tell that ratio from chance at
   5 % (F of 2.78 against 3.18 for 9 and 9 degrees of freedom), and an earlier run of the same target on
   the blocks as they stood during the work gave 3.78 against 3.17 mV. The two netlists take their
   random numbers over different device lists, so the samples are not paired. The merged netlist,
   which CI simulates, does not understate this offset's spread.

   The merge moves one figure beyond the simulator's tolerance, idle power, by -0.18 % (55.81 to
   55.71 mW at tt). The cause is the option rshunt=1e10, which ngspice also puts on each device's
   internal nodes. The extraction's 128 fingers on pbias drew 30 nA through the 100 kohm filter and held
   pbias 3 mV below pdiode. nt_th alone without rshunt gives pbias equal to pdiode within 7 uV with and
   without the merge, so the merged netlist is the closer one.

Nodesets
   ``make nodeset`` runs an operating point of the channel on its board at tt
   (``benches/operating_point.sp``), and ``tools/nodeset.py`` writes a ``.nodeset`` line for each node
   into ``benches/parts/nodeset.spice``. The operating point then takes 15 iterations at tt and 19 at
   ff in place of some 1800. The ff solution agreed with that of gmin stepping within 0.1 mV on the
   switch's floating nodes and closer elsewhere. A node that a later netlist lacks is skipped by ngspice
   with a warning, so a stale file costs time only. Nodes inside Magic's numbered devices of nt_th
   (``xth.x153.1`` and five more) are left out, because a layout edit can give that number to another
   device.

   The pulse, pileup, edge, waveform and replica_offset decks and the trim procedure's deck include
   ``nodeset.spice``. The operating_point deck that makes it, the pedestal and start-up decks (which
   sweep temperature or ramp the supply) and the ratings and stress benches do not.

   The stability_fast bench holds the x1 servo's start-up latch set, and only it includes
   ``benches/parts/nodeset_fast.spice``. Without nodesets its operating point fails at ss (gmin and
   source stepping both stop), and from nodesets of the tt operating point ngspice fell back to a
   transient operating point that ended with vo at its rail, vbi at 1.80 V and the servo's crossover at
   9.4 Hz in place of 12 kHz, a margin of 100.8 degrees. The ramp and hold-timer capacitors were still at
   2.05 and 0.68 V there, where any DC solution has them at vdd and 0, so that wrong state is where the
   fallback stopped rather than a second DC solution. The row servo_fast_crossover (at least 1 kHz)
   fails it.

   ``make nodeset`` takes ``nodeset_fast.spice`` from ``benches/operating_point_fast.sp`` at ss, which
   does not include it. That deck ramps the supply from 0 in 10 us with the latch held set and runs
   to 600 us at steps of at most 20 ns (50 ns stopped in the vbi follower), keeping the last point only.
   It ended at vo 0.606 V, x1 2.144 V and vbi 1.923 V (make nodeset on 1886b45's blocks). From that
   file stability_fast gives 89.5, 94.2 and 78.3 degrees and crossovers of 12.8, 12.1 and 13.2 kHz at
   tt, ss and ff. At ff Newton reaches that state through source stepping, after both gmin steppings
   fail. The same deck's listing at tt instead steered ss into the wrong state above (crossover
   9.4 Hz, trial run not committed), which the crossover row failed.

   The macro's decks (crosstalk, quad_off, quad_pedestal and operating_point_quad) include
   ``benches/parts/nodeset_quad.spice``, which ``make nodeset`` writes from the operating_point_quad
   bench at tt, started from the file before it. The first such file was the channel's nodesets copied
   to the four channels (``tools/nodeset.py --quad``) with the reference's nodes from its block bench
   added by hand. From the macro's own file the crosstalk operating point converges without stepping
   at tt, ss and ff, and that of quad_off, with channel 3 unpowered, after dynamic gmin stepping.

Trapezoidal steps
   The residue converges slowly with the step, because gear damps the board's LC ladder, whose 0.5 ns
   sections ring near 640 MHz. Trapezoidal integration at 40 ps gives what gear gives at 20 ps in
   about two thirds of the iterations (10,032 against 15,532 on the merged netlist at tt). The pulse, pileup, edge and waveform benches, the trim procedure's
   deck and the model's block decks now step that way (``option method=trap`` in their control
   blocks). The pulse bench at tt with the extracted nt_th before the merge, in hand-edited copies of
   the deck that ``signoff sim`` wrote on dc0cdaf (not committed):

   ===========  =========  ===========  =====================
   Method       Step (ps)  Time points  residue_pct (%)
   ===========  =========  ===========  =====================
   gear         5          18,179       0.1588
   gear         10         9,258        0.1586
   gear         20         5,085        0.1544 (the bench before)
   gear         40         3,378        0.1329
   gear         100        3,057        0.1140
   trap         20         4,824        0.1591
   trap         40         2,823        0.1529
   trap         100        2,177        0.1385
   ===========  =========  ===========  =====================

   Replacing the ladder by ngspice's lossless line (T) stopped with "timestep too small" at 8 ns with
   gear, and a line part is the board's, so the ladder stays.

   ``make converged`` runs the pulse and edge benches with gear at 5 ps beside the CI setting
   (trapezoidal at 40 ps) on the same blocks (those of 1886b45, nt_th extracted and merged). The integration
   error of each CI figure is the difference:

   ======================  ===========================  ===========================  ===========================
   Figure                  tt: CI, gear 5 ps            ss_3v0_m20: CI, gear 5 ps    ff_3v6_85: CI, gear 5 ps
   ======================  ===========================  ===========================  ===========================
   held_fs_v (V)           0.98914, 0.98924             0.86522, 0.86541             1.12969, 1.12961
   residue_pct (%)         0.1441, 0.1478               0.1937, 0.1935               0.0644, 0.0697
   pedestal_v (V)          1.56945, 1.56945             1.61090, 1.61089             1.42781, 1.42786
   vce_delayed_v (V)       1.0832, 1.0830               1.1260, 1.1258               1.0334, 1.0332
   edge_shift_pct (%)      0.0788, 0.0809               0.0800, 0.0735               0.1085, 0.0894
   ======================  ===========================  ===========================  ===========================

   The CI steps read the residue 2.5 % of its value low at tt and 7.5 % low at ff (0.004 and 0.005 %
   of the held value), and the held value within 0.2 mV. The edge shift, a difference of three held
   values, is 0.019 % high at ff and within 0.007 % elsewhere. Power and vce_direct_v agree within
   0.1 uW and 0.03 mV. Each is far inside its row.

Start-up steps
   The start-up bench's 10 ns steps are there because nt_bias's npn13G2v follower stops with "timestep
   too small" when a long step is cut short. With 40 ns it stopped at ss (43 us into the run), with
   30 ns at ff (28 us) and with 100 ns at ff (29 us). 20 ns ran at all three corners and gave, on the
   merged netlist, the figures of 10 ns within 0.1 us: 11.61 mV off at tt (10 ns: 11.61), 405.2 us at ss
   (405.1) and 494.2 us at ff (494.2). The 0.4 mV between these and the 12.0 mV of the run before came
   with the merge, which we did not isolate further.

Figures before and after
   The table compares every row's figure before (the clean-clone CI run of 09b7bb2, the results table
   of that time) with the same benches after the measures above, on the same circuit with the
   extracted nt_th (``signoff sim`` on 533499f with 20 mismatch samples at each corner, not committed as
   a run of its own). The circuit
   changes of the section Device voltages came after that run, and the CI run on 6f4e156 (README)
   includes both.

   ================================  ======================  ======================  ======================
   Figure                            tt                      ss_3v0_m20              ff_3v6_85
   ================================  ======================  ======================  ======================
   pulse held_fs_v (V)               0.9889, 0.9889          0.8652, 0.8651          1.129, 1.129
   pulse residue_pct (%)             0.1544, 0.1539          0.1995, 0.2008          0.0736, 0.0733
   residue, worst of 20 (%)          0.4044, 0.4041          0.4487, 0.4515          0.3483, 0.3489
   pulse pedestal_v (V)              1.569, 1.569            1.611, 1.611            1.428, 1.428
   pulse power_mw (mW)               55.81, 55.71
   pulse vce_direct_v (V)            1.094, 1.094            1.134, 1.134            1.044, 1.044
   pileup pileup_pct (%)             0.176, 0.179            0.208, 0.193            0.155, 0.155
   edge edge_shift_pct (%)           0.081, 0.079            0.074, 0.091            0.090, 0.095
   linearity inl_pct (% FS)          0.400, 0.409            0.669, 0.664            0.316, 0.314
   trim gain_error_pct (%), code     0.559, 0.575; 15        0.074, 0.116; 6         0.023, 0.033; 26
   trim spread_pct (%)               -0.70, -0.68            -12.92, -12.93          13.03, 13.04
   noise noise_uv (uV)               218.5, 218.5            179.5, 179.6            264.9, 265.0
   pedestal drift_mv (mV)            2.24, 2.27              8.88, 8.84              2.83, 2.85
   model model_error_pct (%)         0.376, 0.366            0.511, 0.511            0.190, 0.184
   stability, every margin (deg)     within 0.02             within 0.02             within 0.06
   stability_fast (deg)              89.53, 89.52            94.20, 94.20            78.37, 78.30
   lowfreq tau and decay (us)        equal to 0.01           equal to 0.01           equal to 0.02
   lvlsh figures                     equal                   equal                   equal
   startup (us, or mV off at tt)     12.0 mV, 11.6 mV        405.2, 405.2            495.4, 494.2
   ================================  ======================  ======================  ======================

   The stability_fast figures after are from the benches as now committed (6f4e156), because on 533499f
   its operating point at ss still failed (above), and the start-up figures are from the CI run on
   6f4e156. The held values and the residue move by no more than their own integration error (0.02 %
   of a held value between gear at 20 ps and trapezoidal steps at 40 ps at tt, table above). The edge
   shift at ss, the pile-up at ss and the trimmed gain at ss, which move by 0.02 to 0.04 %, are each a
   difference of held values from separate runs or separate crossings, and each held value carries that
   error. Power moved with the merge (rshunt, above), and the start-up figures with the merge too.

Run time by bench
   Minutes of run time before and after, summed over each bench's runs. The rows marked (a) and the
   after column are the run folders' wall times in a clean-clone CI run (dc0cdaf before, 6f4e156
   after), in which eight runs shared the 8 cores. They are close to core time but are not core time:
   the (a) rows add up to 398 against the 390 core-minutes that run measured for natis.toml, and the
   after column to 137.6 against 135.6 for the whole ``.ci/run``. The rows marked (b) are user and
   system time of ``signoff sim`` of that bench alone at the three corners on dc0cdaf here.

   ===============================================  ====  ============  =====
   Bench, configuration or fault                    Runs  Before (min)  After (min)
   ===============================================  ====  ============  =====
   pulse, three corners and 60 mismatch samples     63    150 (a)       37.8
   model                                            3     90 (a)        27.0
   startup                                          3     67 (a)        18.1
   linearity                                        3     54 (a)        13.3
   trim                                             3     20 (a)        4.2
   edge                                             3     17 (a)        3.3
   stability                                        3     6.4 (b)       4.1
   pileup                                           3     5.3 (b)       1.6
   pedestal                                         3     3.5 (b)       1.8
   noise                                            3     3.0 (b)       1.7
   lowfreq                                          3     1.7 (b)       0.8
   stability_fast                                   3     1.5 (b)       0.4
   lvlsh                                            3     1.4 (b)       1.2
   ratings (new)                                    3                   2.7
   logic and flow                                   2     not measured  1.9
   natis.toml faults (residue, decay, logic rows)   7     not measured  3.3
   nt_th.toml: DRC, LVS, extraction, th, fault      3     19.7 (b)      14.4
   ===============================================  ====  ============  =====

   The whole ``.ci/run`` took 390 core-minutes for natis.toml alone before and 58 minutes on 8 cores
   (a). On 6f4e156 it took 135.6 core-minutes in all, builds and unit tests included (user and system
   time of ``/usr/bin/time bash .ci/run``, with KLayout and PyYAML installed by the run), and 22.0
   minutes on 8 cores. With the machine's PYTHON_EXE it took 116.6 core-minutes and 19.3 minutes on
   bd8b55c, and 131.4 core-minutes and 21.9 minutes on cf923ee. On 2151461 (the logic rails and the
   nodesets remade from them), with PYTHON_EXE unset and nothing else running on the machine, it took
   108.3 core-minutes (107.3 user, 0.9 system) and 17.3 minutes, and with the machine's PYTHON_EXE on
   e0dbdd6 (documents since 2151461) 106.6 core-minutes and 17.8 minutes, and on fe41b56 107.0 and 16.9. On a 2-core machine that is some 55 to
   70 minutes, inside CI's two hours.

   With the four-channel macro, on 6dddad7 with the machine's PYTHON_EXE, the whole ``.ci/run`` took
   75.2 core-minutes (74.6 user, 0.6 system) and 15.4 minutes on 8 cores. Its run folders' wall times,
   summed over each bench's runs:

   ===============================================  ====  ===========
   Bench                                            Runs  Time (min)
   ===============================================  ====  ===========
   pulse, three corners and 60 mismatch samples     63    14.8
   model                                            3     12.9
   startup                                          3     10.5
   crosstalk (four channels)                        3     7.5
   linearity                                        3     6.9
   quad_off (four channels, tt only)                1     4.5
   flow                                             1     3.6
   trim                                             3     2.0
   quad_pedestal (four channels)                    3     1.9
   stability                                        3     1.8
   edge                                             3     1.4
   ratings                                          3     1.2
   pedestal, noise, pileup, stability_fast, lvlsh,  18    3.3
   lowfreq
   blk_refdist, logic                               4     0.1
   ===============================================  ====  ===========

   The crosstalk bench took 4.3 core-minutes at tt alone (``signoff sim``, user and system time). After the redraw of nt_th and the model's tail, the whole ``.ci/run`` on 9d07030 took 80.0
   core-minutes (79.4 user, 0.6 system) and 15.8 minutes on 8 cores, with four planted faults in
   natis.toml (29 s of sign-off time). On 91c029a (the model bench's helpers shared) it gave the same figures in 84.0
   core-minutes and 16.1 minutes. The pulse, model and linearity benches read lower than on 6f4e156 for the same
   runs, and the cause was not traced. The planted faults took 27 s of sign-off time and nt_th.toml
   about 2.3 minutes.
