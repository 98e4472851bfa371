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
   margin, and x1 carries a defined 390 kohm rppd. The coupling time constant is now 79, 98 and 46 us
   at tt, ss and ff.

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
   25 mV of its reference in every draw). The worst of the 20 samples is now 0.76 %.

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
  2 to 100 units against 60-unit diodes (about 1.2 uS instead of 24 nS), and Cl (43 pF cmim) from x1
  to vload through an hv PMOS switch turns the load into a local shunt on x1 that moves its pole up
  without carrying DC current. Cv stays the only integrator, so the servo's state carries over when
  the fast state ends.
- The fast state is held by a latch that only the supply ramp sets (0.5 pF from its node to vdd, held
  by a 31 nA source). A ramp capacitor charged from vss by a 31 nA copy of ib clears it near 300 us at
  tt, and the extra devices and Cl leave in one step.
- In every DC solution the ramp sits at vdd and the latch is cleared, so the other benches see the run
  state. A supply dip in operation cannot set the latch again.

The run state has 2 output units (30:1, about 24 nS into Cv), which takes the crossover from 0.44 to
0.88 kHz and the phase margin from 80 to 68 degrees at tt. The fast state's loop is opened at vload by
the stability_fast bench with the latch held set by a source. It gives 88.5 and 77.1 degrees at tt and
ff, and its operating point fails at ss (below).

========================  ============  ==================================
State                     Output units  x1 servo
========================  ============  ==================================
Hold (first 35 us)        100           vload preset by the replica, Cl on
Fast (to about 300 us)    100           Cl on, crossover near 13 kHz
Run                       2             Cl off, crossover near 0.9 kHz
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
   (0.9 kHz) cannot follow it. The fast state now lasts to about 300 us, and x1 was then within 5 mV
   of its settled value at 505 us at all three corners (attempt 7 below).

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
   10 instances) also lowered the front end's noise. The channel now gives 241, 197 and 296 uV at tt, ss
   and ff, which meets the row with 1.3 % to spare at ff.

Start-up row
------------

The start-up row (500 us to within 10 mV of the settled pedestal) is not met at any corner. These are
the recorded attempts, each run with the start-up bench at tt, ss_3v0_m20 and ff_3v6_85.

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

The row stays in ``signoff/pending``. The x1 servo is no longer the limit, so the next step is to find
what keeps vo moving after 300 us (nt_integ's bias and the DC loop), which is outside nt_couple.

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
mismatch the x1 servo is again close to its 0.08 mV/us limit.

Benches and measurements
------------------------

ADC model reset
   The ADC model's reset was an NMOS alone and reached only 1.66 V instead of 2.05 V, which left its
   sampling capacitor 11 to 23 mV short at full scale. The reset is now a transmission gate.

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

x1 slope in the start-up bench
   ngspice's ``meas`` here does not support ``deriv``, which voided the first start-up runs with the x1
   figures. The slope is taken from x1 at 495 and 505 us.

Temperature in a control block
   ``set temp`` changes the analysis temperature for the following analyses, but ``reset`` re-reads the
   deck and returns to the corner's temperature. A hot transient that started from the cold solution
   gave NaN in the isolbox diodes at ss, so the pedestal bench resets before each temperature and sets
   it with ``option temp`` after the reset.
