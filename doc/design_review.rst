Design review
=============

Each table below holds the failing cases found in one review of the plan or of a change, before the
part that it covers was simulated. Cases 1 to 16 were worked by hand from the specification and the
plan at typical and at ss, 3.0 V, -20 C, without simulation, and each was then checked against the
plan's numbers and against the first transistor-level circuit. The plan was fixed before design work
went on.

The "covered by" column names the bench figure or run that shows the case closed. Where that run is later
work, the row says so and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A PMOS mirror copied the delayed side onto x1, so a full-scale direct pulse pushed 1.9 mA into vg and
       vo fell from its 0.6 V pedestal into its lower limit. The held value came out negative.
     - Breaks function
     - x1 is the delayed-side collector, so x1 falls, charge leaves vg and vo rises with charge. The
       direct side is now mirrored onto x1 with the opposite sign (case 13), which keeps this polarity.
     - pulse ``held_fs_v``, rows function_tt and function
   * - 2
     - in_d was driven by a current source and in_l through the ladder, so a dip of vbi reached the two
       inputs unequally and the integrator kept it (17 to 23 % residue).
     - Breaks residue
     - Each input is driven from a matched 25 ohm source through its own line, so a dip of vbi is common
       mode.
     - pulse ``residue_pct`` at every corner
   * - 3
     - The rppd terminations move 10 % with the res corner while the line stays at 25 ohm, so the delayed
       copy arrived 4 to 5 % larger or smaller than the direct one.
     - Breaks residue
     - With matched sources on both lines, a termination off its value scales both copies alike and moves
       only the gain. The datasheet requires both lines to be source terminated.
     - pulse ``residue_pct`` at ss and ff, trim ``spread_pct``
   * - 4
     - One PM pulse split into two 25 ohm paths gives each input 10 mA and half the planned gain.
     - Would break function
     - Full scale is 20 mA into each termination, delivered by the board's matched sources. The bench
       source carries 40 mA into its own 25 ohm back termination.
     - bench part ``pm_source``, pulse bench
   * - 5
     - The coupling corner counted the bias resistor alone. The mirror's output resistance on 25 pF gave a
       0.7 us corner and -3.5 % residue.
     - Breaks residue
     - Cc times everything on x1 is held to 20 us at every corner by a locked row. The x1 load is
       cascoded (case 14) and the servo runs under 1 kHz.
     - lowfreq ``coupling_tau_us``
   * - 6
     - At ff_3v6_85 the noise reached 293 to 313 uV, from an undegenerated mirror and from taking the
       sample on the ADC's 2 pF.
     - Breaks noise
     - The x1 load is degenerated, the budget is held at ff_3v6_85 and the sample is taken on Ch.
     - noise ``noise_uv`` at every corner
   * - 7
     - Collectors at 2.0 V gave 1.5 to 1.65 V of V_CE at the pulse peak against a BV_CEO of 1.4 V, and the
       NMOS cascode's body effect needed 3.45 V of gate at ss.
     - Breakdown risk
     - Collectors sit about 0.25 V below vbi and the cascodes are isolated with bulk on source.
     - pulse ``vce_direct_v`` and ``vce_delayed_v`` (rows vce_direct and vce_delayed at every corner);
       the 5x stress run is later work
   * - 8
     - The vbi follower's V_CE reached 1.8 V at ff, and two overlapping crossings took the pair's tail
       below 0.2 V.
     - Breakdown risk, gain loss at high rate
     - vbi is driven by an npn13G2v follower sized for 40 mA.
     - pileup ``pileup_pct``; the stress run is later work
   * - 9
     - The DC loop closed through the track-and-hold, so with the clock stopped the output never moved
       and the start-up figure passed on a wrong state.
     - Start-up passes wrongly
     - The DC loop senses vo against vrdc from a replica follower and needs no clock. The start-up bench
       checks vo against vrdc and x1, then starts the clock and holds a pulse.
     - startup ``settle_us``, ``vo_offset_mv``, ``start_held_v``
   * - 10
     - vped from rppd alone drifts 170 ppm/K, which is 28 mV of the 30 mV row.
     - Breaks pedestal drift
     - vped uses rppd in series with about 7 % rhigh, whose coefficient cancels it.
     - pedestal ``drift_mv``
   * - 11
     - A bootstrap charged to vdd gives the switch 3.5 to 3.6 V of V_GS at ff, and after a 5x pulse the
       boosted node reaches 6.6 V.
     - Breakdown risk
     - The bootstrap charges from vboot (2.7 V).
     - block bench ``vgs_switch_max_v``; the 5x stress run is later work
   * - 12
     - Eleven transistor points in the model bench made a 2-core CI with a model fault take 127 minutes.
     - CI time
     - Sweep points end at 62 ns or earlier (the model bench's front-end deck, the longest) and faults
       aim at short rows.
     - CI wall time in the README; the model bench is later work
   * - 13
     - The pair's tail moves by half the input for either pulse. A tail of finite output conductance loses
       current with the same sign for the direct and the delayed pulse, so the errors add instead of
       cancelling (3 to 7 % residue for a plain NMOS tail).
     - Breaks residue
     - The two collector currents are subtracted before Cc. The direct side feeds a cascoded PMOS mirror
       whose output is x1, so tail changes and tail noise are common mode.
     - pulse ``residue_pct``, mismatch samples of residue
   * - 14
     - A single degenerated PMOS load on x1 has 10 to 20 V of Early voltage at the edge of saturation and
       gives a 2.4 to 4.8 us coupling time constant with 150 pF.
     - Breaks residue
     - The x1 load is the cascoded mirror output, and the servo trims x1 through a small degenerated
       current source.
     - lowfreq ``coupling_tau_us`` at every corner
   * - 15
     - The x1 servo and any bias regulator had no stability check, and a slow oscillation would pass every
       short run.
     - Hidden oscillation
     - The stability bench opens the servo loop and the track-and-hold's replica loop as well, and
       project rows hold 60 degrees of phase margin for each at every corner. vboot (a PMOS source into
       rppd) and vbi (an npn follower) have no loop. The x1 servo's start-up state, added later, has
       its own bench with the latch forced set.
     - stability ``servo_pm_deg``, ``replica_pm_deg``; stability_fast ``servo_fast_pm_deg``
   * - 16
     - The DC path of the board's matched sources was undefined. A source returned to ground pulls 41 mA
       from each input, and a 100 nF series capacitor adds -0.5 % residue.
     - Breaks bias or residue
     - Both inputs take a series blocking capacitor of at least 1 uF, which the bench sources contain and
       the datasheet states.
     - bench part ``pm_source``, pulse ``residue_pct``

Review of the first circuit
---------------------------

The first circuit on transistors was reviewed once it had landed. Cases 17, 18 and 21 were run on that
circuit with ``signoff sim``; cases 19, 20 and 22 come from reading the benches and the whole sign-off run.
Each row names the run that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 17
     - The linearity bench swept 2 to 100 % of full scale at mid code, so the held output spanned 0.86 V at
       ss and 1.14 V at ff instead of the 1 V range. At the code that the trim procedure picks, ss gave
       1.20 % of full scale (held span 0.963 V, out at 2.60 V on a 3.0 V supply).
     - Breaks linearity
     - The linearity bench is a command bench that runs the trim procedure and then sweeps at the code it
       picked. The compression at ss was traced to the input pair, whose tail ran at 3.5 mA instead of
       4.2 mA because the tail and its diode differed in finger width and ran at L = 0.5 um with 0.4 V
       between their drain voltages. Matched 20 um fingers at L = 1 um bring the tail to 3.85 mA at ss.
     - linearity ``inl_pct`` at every corner
   * - 18
     - At tt x1 stayed at its reference until the start-up clamp let go near 200 us, fell 0.2 V by
       400 us and crept back at 0.04 V per 100 us, so out was 58 mV off at 500 us. The clamp handed its
       state to the servo, and the two aimed at different x1 levels.
     - Breaks start-up
     - One integrator holds the servo state throughout (cases 23 to 29), and the class-AB assist's gates
       in nt_integ return to their bias faster. The row is met at ss and ff and missed at tt by 2 mV
       (design notes, Start-up row).
     - startup ``settle_us``, ``x1_error_mv``, ``x1_slope_mv_per_us``; five mismatch samples
       (``make startup-mismatch``)
   * - 19
     - The noise bench typed Ch as 1.8 pF, so a drawn hold node with more or less capacitance would not
       change the kT/C term.
     - Hides a noise change
     - The noise bench measures the hold node's capacitance from its admittance at 1 MHz with the switch
       open, in the same run, and prints it.
     - noise ``hold_cap_pf``, ``noise_uv``
   * - 20
     - benches/parts/probed.spice repeated the top level's wiring, so a change to natis_channel.spice that
       was not copied there would change what the stability, noise and low-frequency benches measure.
     - Benches measure another circuit
     - natis_core holds the wiring once with each loop's two ends on ports. natis_channel ties them and
       the probed part opens them.
     - stability, noise and lowfreq benches
   * - 21
     - The same 20 mismatch seeds gave 1.016 % residue at ff_3v6_85 (sample 14) and 0.676 % at
       ss_3v0_m20, where the locked row runs its samples at tt only.
     - Breaks residue in mismatch
     - The mirror's cascode gate (vcp, 2.4 pF) followed the cascodes' sources, and on the delayed crossing
       the mirror transistors were left in triode, so a draw's DC ratio error acted on one crossing and
       not on the other. vcp now has 40 pF, and Re was shortened by 0.6 % to re-centre the gain.
     - project rows residue_mismatch_ss and residue_mismatch_ff, 20 samples each
   * - 22
     - The function row had 1 % to spare at ss (0.859 V) and 1.1 % at ff (1.137 V), and a drawn nt_th
       could move it out.
     - Risk to function
     - The extracted nt_th is simulated in every channel bench, and the design notes give what the
       extraction moved.
     - pulse ``held_fs_v`` with the extracted nt_th

Review of the start-up change
-----------------------------

The first plan for the new start-up replaced the timed clamp with a resistive shunt across Rx and a
faster servo, faded together. A reviewer who saw only the specification and that plan worked the cases
below by hand and in a small model of the servo loop, without circuit simulation. The plan was changed as
the fix column says before nt_couple was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 23
     - An hv NMOS shunt switch between x1 and xref (both near vdd - 0.61 V) has at most 0.61 V of gate
       drive, so it barely conducts. With the shunt open the fast servo sees 390 kohm and crosses near
       15 to 19 kHz with a negative phase margin.
     - Oscillation in the fast state
     - No resistive shunt. A capacitor from x1 to vload through an hv PMOS switch takes its place.
     - stability_fast ``servo_fast_pm_deg``
   * - 24
     - xref is a 61 kohm drop, so a shunt to it puts x1's pole near 11 kHz, and comparing a filtered x1
       with an unfiltered xref adds a right-half-plane zero near 9 kHz (22 degrees left).
     - Stability
     - As case 23.
     - stability_fast ``servo_fast_pm_deg``
   * - 25
     - The shunt carries x1's settled offset (52 mV over 20 kohm, 2.6 uA), which the load must shed while
       the servo slows down. In the reviewer's model x1 ends 0.39 V off at 385 us and out 97 mV off at
       500 us.
     - Breaks start-up
     - The capacitor carries no DC current, and the OTA's gm is raised only through its output mirror
       (2 to 100 units). As built, both leave in one step near 300 us, because a fade kept the capacitor
       on at low gain and x1 then trailed the settling input stage by 70 to 150 mV.
     - startup ``settle_us``, ``x1_slope_mv_per_us``
   * - 26
     - The servo's own 52 mV offset moves x1's target when the gm changes by a large ratio, and the slow
       loop turns a 40 to 50 mV move into 9 to 12 mV of out error at 500 us.
     - Breaks start-up
     - The sense filter stays as it is and gm changes only through the mirror ratio. The run mirror went
       from 60:1 to 30:1, which halved the offset. The fast and run targets still differ by 20 to 30 mV,
       most of it from the simulator's 10 Gohm shunt on vload, so this case stays open with the
       start-up row.
     - startup ``x1_error_mv``
   * - 27
     - During a joint fade the loop passes states where x1's pole is below the crossover (55 degrees, 41 at
       the lowest load transconductance).
     - Stability
     - With the one-step exit there is no fade to pass through. The fast state itself is checked.
     - stability_fast ``servo_fast_pm_deg``
   * - 28
     - vload starts at vdd because Cv rides up with the ramp, so the load is off and the 45 uA mirror
       deficit pulls x1 towards 1.5 to 2.1 V. The delayed npn's collector-base junction then conducts,
       and Cv needs 48 to 240 us to reach its operating point.
     - Breaks start-up, headroom
     - vload is preset from a replica of the load during the ramp and the vg hold. A 1:10 replica was
       too slow in simulation, so it is 1:4. At 35 us vload is still 47 to 128 mV off, because the
       replica's current follows ib while the load's follows the input stage.
     - startup ``x1_error_mv``, start-up transient at every corner
   * - 29
     - A timer that re-entered the fast state in operation would cut the coupling time constant to 2 to
       4 us, and the residue at ff would break on that alone.
     - Breaks residue
     - The fast state comes from a latch that is set only at power-on and cleared once by the timer.
     - not run: no bench dips the supply in operation (``supply_dip`` in ``signoff/pending``). Every DC
       solution has the latch cleared, which every channel bench starts from.

Review of the model, the trim register and the level shifters
-------------------------------------------------------------

Before the model, the trim register, the level shifters and the logic bench were simulated, a reviewer
who saw only the specification and their plan worked the cases below by hand, without circuit
simulation. The plan gave the model's equations and how each parameter is extracted, the register's
ports and constraints, the level shifter's topology, the logic bench's checks and the two planted faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 30
     - At 2 % of full scale the model must agree within 0.4 mV of about 20 mV held. The transistors'
       held value is out at 40 ns less the sample taken at the first edge after the operating point,
       which carries a charge-injection error of its own that the model has no term for.
     - Breaks model agreement
     - The model bench also runs a zero-charge point on the transistors and takes it out of every held
       value, so only amplitudes are compared. The deck runs with the project's reltol of 1e-4.
     - model ``model_error_pct``, ``transistor_zero_mv`` printed
   * - 31
     - If the decay were fitted from an AC run that drives both inputs, the line loss would put a zero
       near the decay pole and the fit would follow the line instead of the DC loop.
     - Risk to a locked row
     - No change. The lowfreq deck drives a current into vg with both sources quiet, so no zero of the
       subtraction is in the run.
     - lowfreq ``decay_us``, read by the model bench
   * - 32
     - vo_rest was the level that the track-and-hold bench imposes, so the DC loop's own offset never
       reached the model.
     - Minor
     - The integrator and the track-and-hold are now extracted together on the front end at rest, so
       vo_rest is the level that the DC loop and the replica set. The pedestal rows stay on the
       transistors.
     - model bench parameter ``vo_rest``
   * - 33
     - The planted circuit fault (the DC loop's degeneration short) moves the decay in the model and in
       the transistors alike, so no checked figure of the model moves.
     - Risk
     - The model bench prints its parameters and the model's own residue 25 ns after a full-scale
       crossing. The bench was run once on a patched copy at tt, and both moved (design notes, Model).
       The fault is caught by the locked dcloop_decay row.
     - fault dcloop_degeneration_short, model ``model_residue_pct`` (and ``decay_us``, which the
       model bench later replaced by ``dcloop_gm``)
   * - 34
     - The sdo retiming flop has no reset, so sdo is unknown after reset.
     - Breaks reset_unknowns
     - The flop resets to 1, the MSB of code 16.
     - logic ``reset_unknowns``
   * - 35
     - Code wired straight from the shift register, or a level-sensitive load, passes a bench that checks
       only after each load.
     - Risk
     - The bench checks that the code is unchanged after a shift and before load, and holds load high
       while a code shifts in. A latch in place of the load flop gave 4 failures by hand.
     - logic ``failures``
   * - 36
     - A 0.3 % check of the held value against Cf(16)/Cf(code) can fail a correct design through the
       track-and-hold's square term, and a committed parameter file can go stale.
     - Risk
     - The bench compares the model's hold-node swing, which comes before the track-and-hold's
       curvature, against the ratio of the model's own Cf values. The parameter file names the run that
       made it, and the check is a ratio of that file's own values.
     - logic ``failures``
   * - 37
     - At ss with vdd at 3.6 V and vddd at 1.08 V the latch's pull-down needs 1.6 times more strength than
       at ss_3v0_m20.
     - Risk
     - The pull-downs carry about ten times the pull-ups' current at ss. The latch flipped at ss with
       0.8 V on its inputs at both 3.0 and 3.6 V of vdd.
     - lvlsh rows at three corners, the 3.6 V case by hand (``signoff sim --at``)
   * - 38
     - Three model bench runs of about 25 core-minutes add some 75 core-minutes, which takes CI past its
       30-minute aim.
     - Minor
     - No change. Benches share no results, so the model bench runs its own trim and sweep. CI's wall
       time is recorded in the README.
     - CI wall time

Second review of the plan: four channels, run time and overload
---------------------------------------------------------------

A fresh reviewer read the specification and the plan's sections on run time, the four-channel macro and
the work beyond the specification, and worked the cases below by hand, without simulation. Cases 39 to 42
are that review's cases 13 to 16. Only case 40 is closed by work done so far; the others name the bench
that is to cover them, and each stands in ``signoff/pending`` until that bench runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 39
     - A full-scale crossing steps one channel's out pin by 1 V, and every tail is a 50:1 copy of the
       shared reference, so 1.9 fF from that pin or its route to the reference node puts 0.5 % into
       every quiet channel. A package part with only L, R and M carries no net charge and would hide it.
     - Breaks crosstalk
     - The package part carries the capacitance between neighbouring leads and wires, each channel's
       copy of the reference is low-passed over a few microseconds, and iref sits between ground pins.
     - crosstalk ``crosstalk_pct`` at every corner (0.058 % at most in the CI run on 6dddad7)
   * - 40
     - The run-time plan left out the drawn block's configuration and the planted faults, each of which
       reruns its row at every corner. With them and a four-channel bench the run reaches 185 to 215
       core-minutes.
     - Risk to CI's time limit
     - Every bench, configuration and fault has a measured line in the design notes (Run time), the run
       aims near 140 core-minutes before the four-channel bench, and the model-moving fault is caught by
       the AC decay row, not the model bench.
     - CI's core and wall time in the README, run-time table in the design notes
   * - 41
     - The pair clips both copies alike at about 1.33 times full scale, yet a triangular 5x crossing
       clipped there still carries some 2.3 full scales of charge, more than the integrator holds above
       its pedestal at 3.0 V, and at 5x each termination draws 100 mA from a vbi follower sized for 40 mA.
     - Overload not recovered
     - Recovery is to come from a charge-conserving path after the subtraction or from restoring the
       lost charge at once, run at 5x and 20x at ss_3v0_m20 and ff_3v6_85 with the clock running.
     - not built: overload bench (``stress_overload`` in ``signoff/pending``)
   * - 42
     - vped follows the reference current one to one. An uncascoded copy on a quiet ground sees some
       0.8 V more V_DS than its diode, which moves vped by 9 to 14 mV from cold to hot, and channels at
       3.0 and 3.6 V differ by 19 to 28 mV.
     - Breaks pedestal drift in the macro
     - The copies and their PMOS mirrors are cascoded, and the pedestal is checked on the macro at both
       temperatures with the neighbours at 3.0 and 3.6 V.
     - quad_pedestal ``drift_mv`` and ``neighbour_mv`` at every corner (11.2 mV and 0.0015 mV at most
       in the CI run on 6dddad7)

Review of the landed channel
----------------------------

A review of the landed channel ran ``.ci/run`` on a clean clone of dc0cdaf with an empty HOME, ran review
decks with ``signoff sim``, and read the layout, the model, the tests and the documents. Cases 43 to 48 are
its findings on the run's cost and on device voltages. Its findings on the track-and-hold's layout, the
model's tail and the tests are cases 70 to 84 below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 43
     - ``signoff run signoff/natis.toml`` alone took 390 core-minutes, 58 minutes on 8 cores, so the run
       could not land on a 2-core machine within CI's two hours.
     - Breaks CI on 2 cores
     - nt_th is simulated from Magic's extraction with each device's fingers merged into m copies of one
       finger (246 transistors became 24, and the 252 fingers of the later layout become 26), the channel benches start their operating points from
       nodesets, the transient benches step trapezoidally at 40 ps, and the start-up bench at 20 ns.
       Every figure was compared with its value before at the three corners (design notes, Run time).
     - CI's core and wall time in the README
   * - 44
     - With no PYTHON_EXE in the environment, ``.ci/run`` installs KLayout into build/venv and points
       PYTHON_EXE there, the stock flow runs its own scripts with that Python, which has no PyYAML, and the
       flow rows give no value.
     - Breaks CI on a new machine
     - ``.ci/run`` installs PyYAML beside KLayout whenever the machine's Python lacks either, and the flow
       bench stops at once, with the reason, when the flow's Python has no PyYAML.
     - clean-clone ``.ci/run`` with PYTHON_EXE unset (README), ``tests/test_flow.py``
   * - 45
     - At the track edge the bootstrap's bottom plate floats and the gate's charge pulls it below vss
       (-0.53 V on the schematic at ff), so the pgate pull-down with trk at 3.6 V saw 4.08 V of V_GS and
       4.05 V of V_GD.
     - Overstress in every crossing
     - pgate's drivers take a copy of trk that swings to vboot only, a 150 fF MIM holds the bottom plate,
       and XMbot and XMcas are wider (design notes, Device voltages).
     - ratings ``hv_max_v`` at every corner, row hv_ratings
   * - 46
     - The clock driver's trk was kicked to 3.67 V, past vdd, by trk_n's edge through the gate-drain
       overlap of the trk stage.
     - Overstress in every crossing
     - A 20 kohm rppd slows the edge at the trk stage's gates. That left the kicks on n1 and trk_n, and
       on the trim-bit inverters in the crossing, 37 mV past vdd at ff. The clock driver, the trim-bit
       buffers and nt_couple's hold chain now run on rails inside the supply (case 53).
     - ratings ``hv_max_v`` at every corner, row hv_ratings
   * - 47
     - The switch gate peaks at 3.97 V in a full-scale crossing at ff.
     - Checked, no overstress
     - No change. The gate rises above the supply against the substrate by design while the channel is
       on, and no device sees that as V_GS, V_GD or V_DS.
     - ratings ``hv_max_v`` (the switch's V_GS, V_GD and V_DS are probed)
   * - 48
     - In the 5x overload the bootstrap cascode saw 4.10 V of V_DS.
     - Overstress in overload
     - Not mended yet. It belongs to the overload work and is not rerun since the bootstrap changed.
     - ``make stress``, outside CI (``stress_overload`` in ``signoff/pending``)

Review of the landed channel: layout, model and tests
------------------------------------------------------

The same review of the landed channel also read ``layout/nt_th.py`` with its GDS, compared the model's
tail with transistor runs with the clock stopped, and read the tests and the documents. Cases 70 to 84
are those findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 70
     - Currents ran in minimum-width wires through single vias, and the sources' row was fed with vdd from
       one end, so the follower's sources sat some 4.5 mV further down the rail than the replica's.
     - Offset, current density
     - 3 um rails with trunks on both sides, 2 um out and rep, via arrays, and a TopMetal1 strap over the
       four source stubs (0.04 mV between them by hand). Extraction takes capacitance only, so no run
       shows the drops.
     - Hand figures in the design notes (nt_th layout)
   * - 71
     - The hold route ran 365 um with a detour, beside the gate and dgate stubs 1.28 um apart, through
       single vias.
     - Coupling into the held value
     - The hold row is mirrored to face the follower, the route is 137 um with vss on both sides and via
       arrays. Its coupling to gate fell from 1.87 to 0.77 fF and to vboot from 1.72 to 0.38 fF.
     - Extraction before and after (design notes), th_linearity, channel rows in CI
   * - 72
     - No guard ring surrounded the hold node, and XMsw stood 5 um from XMin.
     - Coupling into the held value
     - A ptap ring around XMsw, XMdum and Ch, and the trk inverter outside it on the bootstrap's side.
     - DRC and LVS of nt_th.toml
   * - 73
     - The matched pairs were two rows with centroids 57 um apart and no dummies, and XMdum was drawn
       unlike XMsw.
     - Matching
     - Dummies end each row, both rows share one axis (centroids 20 um apart), and XMdum is 4 fingers of
       5.5 um. The pairs are still two rows, not one two-dimensional group.
     - Pulse bench's residue in mismatch in CI
   * - 74
     - vss was labelled on one device's tap, and 1.8 mA shared 48 ohm of track with Ch's bottom plate.
     - Offset
     - vss is labelled on its trunk's tap strip, and Ch's bottom plate returns through the guard ring on
       its own tracks.
     - LVS of nt_th.toml
   * - 75
     - The layout picture showed no device that could be told apart.
     - Documentation
     - It is drawn at a scale with the blocks named.
     - ``doc/nt_th_layout.png`` from ``make layout_png``
   * - 76
     - The model had only the slow negative tail after a crossing, and nothing compared it with the
       transistors, which leave a fast positive residue first.
     - Model not checked
     - The model carries the front end's late charge and the DC loop's lag and compression from block
       runs, and the model bench prints both tails at 25 ns, 1 us and 5 us.
     - model ``tail_model_*_pct`` and ``tail_transistor_*_pct`` at every corner
   * - 77
     - The model's DC loop was a decay fixed at code 16, 13 % off at codes 6 and 26.
     - Model error
     - The model carries the loop's transconductance and Cf(code).
     - ``tests/test_model.py`` (tail ratio between codes 0 and 31)
   * - 78
     - The logic bench expected the model's own Cf ratio, so a doubled Cf law still passed.
     - Test that cannot fail
     - The bench expects Cf(code) = cnom (0.8 + 0.4 code / 31) within 1 %. A doubled bit gave 8
       failures on a copy.
     - logic ``failures``
   * - 79
     - The results table took a window's worst sample by its distance from the samples' midpoint, so the
       order of equal margins chose it.
     - Wrong figure
     - The sample with the least margin to either limit, tested in both orders.
     - ``tests/test_results_table.py``
   * - 80
     - The logic runner checked the tools before the parameter file, so its missing-file test passed on a
       machine without Icarus.
     - Test that cannot fail
     - Files are checked first, and the tests run with Icarus stand-ins on PATH and match the message.
     - ``tests/test_logic.py``
   * - 81
     - The phase-margin test of positive feedback accepted any margin more than 90 degrees from 45, and
       the band-pass case computed its answer with the implementation's own formula.
     - Test that cannot fail
     - The first expects -135 degrees, the second takes its answer from the loop's pole and zero angles.
     - ``tests/test_measure.py``
   * - 82
     - The edge figure accepted a single shifted edge, although the row moves the edge both ways, and the
       lowfreq data had no missing-file or missing-column case.
     - Test that cannot fail
     - The edge figure needs runs both earlier and later, and the lowfreq reader has its known answer and
       its missing-input cases.
     - ``tests/test_measure.py``
   * - 83
     - The design notes' "now" figures contradicted the README, and the review's table cited a figure no
       bench prints and a sweep end the deck does not have.
     - Documentation
     - Each figure names the run behind it, ``vce_direct_v`` and ``vce_delayed_v`` replace the missing
       name, and the sweep end is 62 ns.
     - This document and the design notes
   * - 84
     - signoff/pending lacked the start-up mismatch, case 29 and the model's rate figures, and the
       crossings row did not name its commit.
     - Incomplete list
     - ``startup_mismatch`` and ``supply_dip`` stand in it, and the crossings row names 38c5b1d. The
       model's rate figures stood in it as ``model_rate`` until the model's tail agreed with the
       transistors' within a third at every corner (``make model-runs`` on 688f628).
     - ``signoff/pending``

Review of the run-cost and ratings work
---------------------------------------

A review of 32bbffe ran ``.ci/run`` on a clean clone with an empty HOME and no PYTHON_EXE (24.3 minutes on
8 cores, 144.1 core-minutes, natis.toml SIGNOFF OPEN on 32 of 35 rows, nt_th.toml SIGNOFF PASS), ran
review copies of the ratings and pulse benches, and read the change. Cases 49 to 59 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 49
     - The stability_fast bench has a second solution at ss (vo at its rail, vbi at 1.80 V, the servo's
       crossover at 9 Hz in place of 12 kHz), and its margin above 60 degrees passes there too. Its
       nodesets were taken from the same bench, so a rerun kept whatever state the file steered it into.
     - Row passes on a wrong state
     - Project row servo_fast_crossover (at least 1 kHz at every corner). The nodesets of the fast state
       come from ``benches/operating_point_fast.sp``, which does not include them.
     - row servo_fast_crossover; the wrong-state case of ``tests/test_measure.py``; ``make nodeset``
   * - 50
     - Three nodeset lines named nodes inside Magic's numbered device instances (``xth.x153.1`` and two
       more), which a layout edit can move onto another device without a warning.
     - Silent wrong start
     - ``tools/nodeset.py`` leaves out every node inside an instance of the extracted netlist that is
       named by its number.
     - ``tests/test_nodeset.py``
   * - 51
     - The ratings bench gave no gate-, drain- or source-to-bulk voltage, although the switch's gate node
       rises above the supply and XMcas sees it from drain to bulk.
     - Not shown
     - The bench prints hv_gb_max_v, hv_db_max_v and hv_sb_max_v with their devices, without a limit.
       The design notes (Device voltages) say which pairs the row counts and why.
     - ratings figures at every corner
   * - 52
     - The ratings bench checked only that each product instance holds at least one hv MOS, so a device
       lost by the flattening or the model filter could leave the row unseen.
     - Check that cannot fail
     - Each product instance must hold exactly as many hv MOS as its definition in the simulated
       netlist, counted from the definition's text. The bench prints the count per cell (nt_th 26).
     - ``tests/test_ratings.py`` (lost-device cases)
   * - 53
     - A copy of the ratings bench at ff with a 5 ps step gave 3.6375 V (3.6372 V at 20 ps), so the
       kick past the rail is real, and the row stayed missed at ff.
     - Overstress in every crossing
     - Every rail-to-rail node that a crossing kicks now sits inside the supply: nt_thclk runs between
       its own vdl and vsl, nt_integ buffers each trim bit through three inverters on rails of their
       own, and nt_couple's hold chain and vg hold return to a vdl and vsl 40 mV inside the supply.
       No ports change (design notes, Device voltages).
     - row hv_ratings, met at every corner
   * - 54
     - The design notes said that the mismatch of m merged copies has the spread of the separate
       fingers' mean. The kit draws width and length once per instance, unscaled by m, so the m copies
       share one draw.
     - Wrong statement
     - Corrected. ``make merge-mismatch`` compares the follower against the replica over ten samples at
       tt on both netlists: 11.53 and 13.02 mV mean, 2.85 and 1.71 mV sigma (merged, Magic's).
     - ``make merge-mismatch``, outside CI (design notes, Run time)
   * - 55
     - Trapezoidal steps of 40 ps give a residue of 0.1529 % at tt against 0.1587 % converged, 3.7 % of
       the figure low.
     - Figure error not stated
     - ``make converged`` runs the pulse and edge benches with gear at 5 ps beside the CI setting, and the
       design notes give each figure's integration error at the three corners.
     - ``make converged``, outside CI (design notes, Trapezoidal steps)
   * - 56
     - The run-time table was labelled core-minutes but summed run folders' wall times of runs that
       shared the cores.
     - Wrong label
     - The columns are labelled as what they are, with their totals against the measured core time.
     - design notes, Run time by bench
   * - 57
     - "246 transistors into 24" was stale: the extraction has 252 fingers, merged into 26 devices.
     - Stale figure
     - Corrected in the README and the design notes.
     - ``make extract`` prints the count
   * - 58
     - The nodesets are not included by every deck that places the fixture, and the notes said they
       were.
     - Wrong statement
     - The design notes (Nodesets) list the decks that include each file.
     - design notes
   * - 59
     - ``make startup-mismatch`` on 32bbffe: one of five samples settled at tt, and one at ss stopped at
       9.8 us with "timestep too small" in nt_bias's vbi follower.
     - Start-up not met under mismatch
     - Not mended here. It is the start-up work's starting point, with samples at ss as well as at tt.
     - ``make startup-mismatch`` on e29dccd and five samples at ss (design notes, Start-up row),
       ``startup_mismatch`` in ``signoff/pending``

Review of the four-channel macro and the start-up timing
--------------------------------------------------------

Before the macro was simulated, a reviewer who saw only the specification and the plan of the macro
(pins, nt_refdist, the trim chain, the package and floorplan, the crosstalk bench and the other macro
checks) and of a start-up timing change worked the cases below. Cases 61, 62, 64 and 68 come from the
reviewer's own small model of one reference copy in ngspice with the kit's models, the others from the
plan's figures by hand. The plan was changed as the fix column says before the macro was simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 60
     - A 48-lead QFN has 12 leads a side, and the plan brought 20 pins to the south edge, so the
       neighbour pairs that the package part is built on could not exist.
     - Breaks the package model
     - The pin map puts the eight inputs, iref, vssr and two grounds on the south edge, each channel's
       vss, out and vdd on the north edge, clk between two vss0 leads on the west edge and the digital
       pins on the east edge. Outputs stay away from inputs.
     - ``benches/parts/package.spice``, crosstalk bench
   * - 61
     - With 20/2 mirrors a 3 sigma offset of one copy moved the channel's current by 1.6 % cold and 1.1 %
       hot, 9.5 to 12.5 mV of pedestal drift, and the main devices sat in triode.
     - Risk to pedestal drift
     - NMOS mains 80/8, PMOS mains 160/4 and 5.7 kohm in each diode branch, so every main device keeps
       at least 120 mV above V_dsat. The copies spread by 0.18 % (20 copies in five samples at tt), and
       the reference's share of the drift is 0.48 to 0.88 mV over those samples.
     - ``blk_refdist.pedestal_drift_mv`` at three corners, five samples at tt (design notes)
   * - 62
     - Two 1 Mohm rhigh filters a copy add some 0.17 mV rms to the held output below 1 MHz.
     - Risk to noise
     - One filter a copy, on the NMOS gate only, of 280 kohm and 4.5 pF. The noise row is on the sample
       less the one before it, which weights noise at 100 kHz by 0.016. A ``.noise`` run of nt_refdist
       alone, taken to the output by hand, adds 74.5 and 76.1 uV rms at tt and ff, 230.8 and 275.5 uV
       in all against 300 uV. No ``.noise`` run of a channel behind nt_refdist was made.
     - Hand estimate (design notes, Four-channel macro), ``quad_noise`` in ``signoff/pending``
   * - 63
     - The crosstalk bench looks 50 ns after the aggressor's crossing, and a disturbance of the shared
       reference reaches a victim through the copy's filter microseconds later.
     - Gap in crosstalk coverage
     - An ``.ac`` run of nt_refdist from each channel's vdd to every other channel's copy is a project
       row (0.33 % of iref per volt, 5 mV of pedestal). A long aggressor train outside CI was not run.
     - ``blk_refdist.cross_supply_pct_per_v`` at three corners
   * - 64
     - The shared pins' pad protection must return to some rail. A diode to one channel's vdd with that
       vdd off clamps the clock at 1.29 V and takes the reference's 100 uA.
     - Risk to the supply-off case
     - The pads belong to the chip, not to the macro. The datasheet requires that clk, iref, vssr and
       the digital pins return their protection to a rail that no single channel owns. The benches have
       no pad protection.
     - Datasheet, board and chip requirements
   * - 65
     - Four transients a corner for the macro's pedestal would cost some 60 core-minutes and take CI past
       180.
     - Breaks the run-time budget
     - The macro's pedestal is taken from operating points with the clock low, where out follows the
       integrator. The hold step's drift is the single channel's pedestal row.
     - Run time in the design notes
   * - 66
     - The plan's 26 mV step with a 180 us servo does not reproduce the 15 mV miss at tt.
     - Risk to start-up
     - A start-up run that printed every slow state showed a second cause: the fast state's end kicks
       vload 2.3 mV down at every corner, which sends x1 some 30 mV past its run-state value. Xck
       returns about half of the kick. Ending the fast state earlier and releasing vg later were run
       and made it worse (design notes, Start-up row, attempts 10 to 12).
     - startup bench at three corners, ``make startup-mismatch``
   * - 67
     - The run-state offset of x1 comes from a leak on vload that is mostly the simulator's 10 Gohm
       shunt, so a timing or balance tuned to it may not hold on silicon at 85 C.
     - Risk to start-up
     - Partly mended: Cv, Xck and Cl keep four node shunts off vload, and 10:1 run mirrors with Rx at 195
       kohm cut the offset to 8 to 10 mV (design notes, Start-up row, attempts 14 and 15). The
       explicit-leak run was not made.
     - ``startup_mismatch`` in ``signoff/pending``
   * - 68
     - Two 3 us filters in series delay a channel's reference by 20 to 36 us after its supply ramp.
     - Risk to start-up
     - One filter of 2 us at tt. The copy is within 1 % 11.4, 15.0 and 8.5 us after the start of a
       10 us ramp at tt, ss and ff. The start-up bench of the single channel takes the board's
       reference, and no start-up run of the macro was made.
     - ``blk_refdist.powerup_us``
   * - 69
     - If rst_n cleared only the codes, sdo would stay unknown until 20 sclk edges had passed.
     - Breaks the reset test
     - None needed: rst_n presets each register's shift stages and its sdo stage to code 16. The chain's
       bench counts unknowns on all 20 code bits, 20 complements and sdo right after rst_n, before any
       sclk edge.
     - logic ``reset_unknowns``

Review of the vbi loop
----------------------

A slow loop around the vbi follower of nt_bias sets the follower's base so that vbi equals a 1:16
replica, and the board's blocking capacitors then charge with the board's own 49 us after a supply
ramp. A review that saw only the specification and the changed plan worked the cases below with hand
figures and small ngspice runs of its own (the kit's transistors, ideal resistors and capacitors, the
lines as their loss alone). One screening run of the start-up bench at ss_3v0_m20, with the loop but
without the limiter of case 85, was made before the review. The limiter was added before any other run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 30 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 85
     - Between the crossings of a full-scale 40 MHz train each blocking capacitor returns some 4 mA into
       vbi against the follower's 1 mA sink, so the follower turns off and vbi rises. The loop
       integrated that and pulled vbb from 2.75 to 1.05 V within 40 us at ss, and vbi fell to 1.10 V
       during the pulses.
     - Breaks function in trains
     - Mlim (72u/2u on iref) caps Msb near 360 uA, so the loop can raise vbb but hardly lower it. In the
       review's run vbi then stayed at 1.76 to 1.81 V during the pulses. Without any loop the mean of
       vbi still rose 0.13 V in 120 us, because nothing sinks the returning current. A train on the
       channel was not run.
     - ``vbi_train`` in ``signoff/pending``
   * - 86
     - A supply dip leaves vbi on the blocking capacitors above a falling vbr, and the loop winds up. vbb
       fell to 0.5 V and the follower's V_BE reached 1.46 to 2.20 V of reverse bias, against the
       model card's 1.6 V.
     - Risk to the follower
     - The same limiter. In the review's run the reverse bias stayed under 0.25 V and the pair saw half
       the disturbance. No dip bench was run on the channel.
     - ``supply_dip`` in ``signoff/pending``
   * - 87
     - With vbi stiff, a mismatch of the two blocking capacitors acts like the delayed line's loss.
       1 % gives 239 uV at the pair at 300 us against 45 uV from the 0.29 % line (review run, ss).
     - Risk to start-up on a board
     - Not mended. With the delayed side's capacitor 1 % larger the channel stays within 10 mV only
       from 792.6 us at ss_3v0_m20 (hand-made copy of the start-up bench). The datasheet says that its
       start-up figures are for equal capacitors.
     - ``startup_capacitor_match`` in ``signoff/pending``
   * - 88
     - With a stiff vbi the pair's input only falls from 50 to 45 uV at 300 us, because the two paths'
       time constants differ by the line's loss, and the loop stays railed to some 57 us after the ramp.
     - Overstated gain
     - The fast state ends at 373 us at tt instead of near 300 us, where that difference has mostly
       decayed.
     - startup bench at three corners
   * - 89
     - Two overlapping full-scale crossings: vbi dips 187 mV as before, and the amplifier's kick leaves
       a 0.77 mV tail on vbi for about 2 us.
     - None
     - Common mode; worth some 0.035 % of full scale at 0.143 % conversion.
     - pileup ``pileup_pct`` at three corners
   * - 90
     - Stability: about 90 degrees and 78 to 257 kHz in the review's runs without the limiter, with or
       without the board and at 0 or 10 mA of load.
     - None
     - The limiter degenerates Msb, and the channel's loop crosses at 24 to 37 kHz with 87.0 to 88.6
       degrees.
     - stability ``vbi_pm_deg`` at three corners
   * - 91
     - Noise: the loop raises vbi's noise to 159 nV/rtHz at 10 kHz (24 before), 0.23 nV/rtHz at the pair
       after common-mode rejection, against 2.2 nV/rtHz of the emitter resistors.
     - None
     - Under 1 % of the pair's noise power.
     - noise ``noise_uv`` at three corners
   * - 92
     - Offset: vbi's spread is some 7 mV (one sigma), mostly the replica's 3.75u/2u sink, and the
       systematic vbi - vbr is 1.2 mV.
     - None
     - Common mode, and no row depends on it.
     - pulse rows under mismatch
   * - 93
     - Power: 93 uA more, 0.31 mW at 3.3 V.
     - None
     - Within the 65 mW.
     - pulse ``power_mw`` at tt
