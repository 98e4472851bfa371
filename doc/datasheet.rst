Natis channel datasheet
=======================

Natis is one channel of a 40 MHz photomultiplier calorimeter readout in IHP SG13G2. It turns a clipped
PM pulse of up to 20 mA into a held sample of 1 V full scale, free of the previous crossing, for a 12-bit
ADC with a 1 V input range. It runs from one 3.0 to 3.6 V supply over -20 to 85 C, with a 1.2 V digital
supply for its trim register.

The channel is a delay-line subtraction integrator. Each pulse reaches the chip twice, directly and
through a 25 ns delay line on the board, and an npn pair subtracts the delayed copy from the direct one.
The integrator therefore holds the charge of the last crossing only and needs no reset switch. A
bootstrapped track-and-hold samples the integrator once per crossing on the rising clock edge, and a PMOS
follower drives the ADC during the high clock phase. A 5-bit trim of the feedback capacitor Cf sets the
gain to 10 mV/pC.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Domain
     - Function
   * - in_d, in_l
     - vdd
     - Direct and delayed inputs, each terminated by 25 ohm on chip to the input bias (2.30 V at tt in the
       waveform bench of ``make plots`` on b63d089, extracted nt_th)
   * - clk
     - vdd
     - 40 MHz sampling clock, 0 to vdd. The rising edge samples, the high phase holds.
   * - iref
     - vdd
     - 100 uA reference current into the chip
   * - out
     - vdd
     - Held output to the ADC, 1 V full scale above a pedestal of 1.57 V at tt (results table)
   * - b0 .. b4
     - vdd
     - Trim bits of Cf, driven by the level shifters (nt_lvlsh) from the trim register
   * - sclk, sdi
     - vddd
     - Serial clock and data of the trim register, MSB first, sampled on the rising sclk edge
   * - load
     - vddd
     - Copies the shift register into the code on its rising edge
   * - rst_n
     - vddd
     - Asynchronous reset of the code and the shift register to mid code 16
   * - sdo
     - vddd
     - End of the shift register, changing on the falling sclk edge, for chaining channels
   * - vdd, vss
     -
     - Analog supply, 3.0 to 3.6 V, and ground
   * - vddd
     -
     - Digital supply of the trim register and the level shifters' inputs, 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Value
     - Note
   * - Supply vdd
     - 3.0 to 3.6 V
     -
   * - Supply vddd
     - 1.08 to 1.32 V
     - trim register and level shifter inputs
   * - Temperature
     - -20 to 85 C
     -
   * - Full-scale input
     - 20 mA peak into each termination
     - 3 ns rise, back to 0 at 10 ns, 100 pC
   * - Gain after trim
     - 10 mV/pC
     - 1 V held for 100 pC
   * - Clock
     - 40 MHz, 0 to vdd
     - 0.4 ns edges from 50 ohm in the benches
   * - Sampling edge
     - 19 ns after the crossing reaches in_d
     - held value valid from 10.4 ns after the edge (pulse bench, the latest over the corners, CI run on
       ec322ea, schematic blocks with nt_th extracted); the
       benches read it 11.7 ns after the edge
   * - ADC load
     - 2 pF behind a transmission gate
     - reset to mid-span after each sampling edge in the benches
   * - Supply power
     - 56.4 mW at typical
     - idle, from a transient (results table, extracted nt_th)

Board requirements
------------------

- Both inputs must be driven from sources matched to their 25 ohm lines, so that a dip of the input bias
  and a termination off its value act alike on the direct and the delayed copy and move only the gain.
- Each source needs a series blocking capacitor of at least 1 uF behind its back termination. The
  undershoot of the coupling then stays below 0.05 % of the held value. The two capacitors must be
  equal for the start-up figures below. Their difference acts on the start-up like the delayed line's
  loss: with the delayed side's capacitor 1 % larger, out stays within 10 mV of its pedestal only
  from 792.6 us after the ramp at ss_3v0_m20 (hand-made copy of the start-up bench on 009c4ee's
  blocks). The match that keeps the start-up under 500 us was not found.
- The delayed line must be 25 ns longer than the direct one and lose under 0.3 % of the pulse area. The
  benches use a 1 ns line and a 26 ns lumped LC ladder of 52 sections. The ladder loses 0.1 % of the
  pulse area in every bench but the start-up bench, whose ladder loses 0.29 %. The residue,
  second-crossing and rate figures are for the 0.1 % line and grow with the line's loss.
- In the four-channel macro, the pad protection of the shared pins (clk, iref, vssr and the trim chain's
  pins) must return to a rail that no single channel owns, so that a channel whose supply is off does
  not clamp the clock or take the reference current. The benches carry no pad protection.
- The trim codes must be loaded while the channels are idle. The trim bus passes the reference block,
  where each bit's edge puts up to 4.3 fC on iref (floorplan estimate), against the 1.9 fC that would
  move every channel's held value by 0.5 %.

Four-channel macro
------------------

natis_quad places four channels side by side, each on its own supply and ground, with one clock, one
reference current and one trim chain. nt_refdist takes the board's 100 uA on iref into a diode on vssr
and gives each channel a cascoded copy, low-passed over 2 us and sourced from that channel's own vdd, so
no channel's supply current flows through another channel's pins and the channels may run at different
supplies within 3.0 to 3.6 V. Each copy costs 0.2 mA from its channel's vdd.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Domain
     - Function
   * - in_d0..3, in_l0..3
     - vdd0..3
     - Direct and delayed inputs of each channel
   * - out0..3
     - vdd0..3
     - Held outputs, one ADC each
   * - vdd0..3, vss0..3
     -
     - Supply (3.0 to 3.6 V) and ground of each channel
   * - clk
     - vdd0..3
     - One 40 MHz clock, 0 to vdd, received by each channel's own clock driver
   * - iref
     - vdd0..3
     - 100 uA reference current into the chip
   * - vssr
     -
     - Ground of the reference distribution, 0.5 mA
   * - vddd, vssd
     -
     - Digital supply and ground of the trim chain
   * - sclk, sdi, load, rst_n, sdo
     - vddd
     - The four trim registers in one chain, channel 0 nearest sdi. A 20-bit word is shifted in MSB
       first, channel 3's code first, and one rising edge of load copies all four codes. rst_n sets
       every code to 16.

The benches place the macro in a 48-lead plastic QFN, 7 x 7 mm with 0.5 mm pitch and an exposed paddle
on the board's ground. Each lead is its gold wire (1.8 to 3.0 mm at 1 nH/mm and 50 mohm/mm) and lead
(0.3 nH), 40 fF/mm plus 20 fF to the paddle and the 60 fF of its pad. Neighbouring leads couple with
k = 0.25 and 12 fF/mm plus 15 fF, second neighbours with k = 0.1 and 5 fF/mm. Each channel's supply
pin has a 100 nF ceramic beside it on the board. The pin map puts the inputs, iref and vssr on the south
edge, each channel's vss, out and vdd on the north edge, clk between two vss0 leads on the west edge and
the chain's pins on the east edge.

The CI run on 3be95c8 (schematic blocks with nt_th extracted, the macro in its package on the board)
gives:

.. list-table::
   :header-rows: 1
   :widths: 55 15 15 15

   * - Figure
     - tt
     - ss_3v0_m20
     - ff_3v6_85
   * - Largest change of a quiet channel's held value while channel 1 holds a full-scale crossing, at
       its hold and one crossing later, share of that held value (%), limit 0.5
     - 0.049
     - 0.044
     - 0.050
   * - Channel 1's pedestal drift from -20 to 85 C with its neighbours at 3.0 V and at 3.6 V, the
       larger (mV), limit 30
     - 0.22
     - 11.23
     - 0.30
   * - Channel 1's pedestal change between neighbours at 3.0 and 3.6 V (mV)
     - 0.0002
     - 0.0008
     - 0.0008
   * - A reference copy against another channel's supply, 1 and 100 kHz (% of iref per V)
     - 0.0061
     - 0.0050
     - 0.0075
   * - Channel 3 unpowered: channel 1's held value (V), its residue (%) and the crosstalk (%)
     - 0.967, 0.072, 0.049
     -
     -

The crosstalk figure is an upper bound, because it also holds each quiet channel's own drift from one
crossing to the next after the clock starts. The pedestal figures come from operating points with the
clock low, where out follows the integrator. A channel's noise and start-up behind the macro's reference
were not simulated (``signoff/pending``).

Trim
----

The gain before trim spreads by up to 14 % over the corners (results table), from the cmim and rppd
corners. Cf is a fixed part and a binary bank, Cf(code) = Cnom (0.8 + 0.4 code / 31) with Cnom = 14.38
pF, so one step is 1.3 %. The trim procedure (``tools/trim.py``) measures the held values of 20 and 80 pC
at mid code, computes the gain, picks the code that brings it to 10 mV/pC and measures again. The code
holds the gain within 1 % at the temperature and supply at which the procedure ran, so the procedure is
repeated when either changes.

The code is loaded through the serial register: five bits on sdi, MSB first, each sampled on a rising
sclk edge, then a rising edge of load. In the four-channel macro the four registers form one chain,
which takes the far channel's code first. The chain was timed in the kit's stock OpenROAD flow with
20 ns clocks and a 5 % derate at the slow and fast Liberty corners.

Results
-------

Every figure below is from ``signoff run signoff/natis.toml`` as ``.ci/run`` made it on a clean clone of
commit 3be95c8, which ended in SIGNOFF PASS for natis.toml and nt_th.toml. Every channel bench simulates nt_th extracted from its
layout with its wiring capacitance and with each device's fingers merged into m copies of one finger, and
the other blocks from their schematics with their wire estimates. The corners are tt
(3.3 V, 27 C), ss_3v0_m20 (ss, 3.0 V, -20 C, resistors, capacitors and HBTs at wcs) and ff_3v6_85 (ff,
3.6 V, 85 C, bcs). Mismatch runs 20 fixed-seed samples at each corner for the residue. The noise figure
is an estimate from ``.noise`` plus kT/C, because ngspice has no periodic noise analysis. The noise
figure is that of a held sample less the sample one clock period before it, which the readout
subtracts. Against a fixed pedestal the held sample carries 5382, 5033 and 5390 uV rms at tt,
ss_3v0_m20 and ff_3v6_85 (``noise.noise_raw_uv``, printed without a limit), many times the limit,
because the buffer's low-frequency noise current is integrated on Cf with only the DC loop's 10 us
leak. The model
agreement compares the real-number model (``model/``), whose parameters come from block simulations and
the whole channel's AC deck at
the same corner, with the transistors over the linearity sweep. The rows of the trim register sit at one
corner because Icarus and the flow's Liberty corners are not SPICE corners. nt_th alone, extracted, holds
a straight line within 0.035, 0.030 and 0.064 % of full scale at tt, ss and ff (``signoff run
signoff/nt_th.toml`` in the same CI run, SIGNOFF PASS with DRC, LVS and extraction clean).

.. include:: results.rst

Curves
------

.. figure:: transfer.png

   Held value against charge at the code that the trim procedure picked at each corner, transistors
   (points, extracted nt_th) and model (lines), and the transistors' deviation from a straight line,
   from the model bench of ``make model-runs`` on b63d089, before the start-up change of nt_couple.

.. figure:: crossings.png

   A full-scale crossing and another one 25 ns later at tt, from the waveform bench (extracted nt_th,
   ``make plots`` on b63d089, before the start-up change of nt_couple). The second crossing is held as
   the first, 0.21 % larger.

.. figure:: gain_code.png

   Gain against trim code, from the model with each corner's block parameters (model bench of
   ``make model-runs`` on b63d089, before the start-up change of nt_couple).

.. figure:: noise.png

   Noise density at vo while tracking and on the ADC's capacitor while holding, at tt (``.noise``
   estimate, extracted nt_th, the noise bench of ``make plots`` on b63d089, before the start-up change
   of nt_couple).

.. figure:: nt_th_layout.png

   Layout of nt_th, the track-and-hold core, drawn from the kit's PCells by ``layout/nt_th.py`` as
   committed, with the blocks named and a 50 um scale (``make layout_png``).

Limits of use
-------------

- No hv device sees more than 3.6 V as V_GS, V_GD or V_DS in a full-scale crossing at any corner
  (ratings bench, extracted nt_th, largest 3.441, 3.136 and 3.600 V at tt, ss_3v0_m20 and ff_3v6_85, in
  the CI run on ec322ea). The clock driver, the trim-bit buffers and the start-up hold chain run on
  rails inside the supply for this. At tt and ss_3v0_m20 the largest is the V_GS of the start-up
  switch Xmsl in nt_couple, whose far node cl floats in the run state: the bench's operating point
  leaves cl at 0 V through the simulator's node shunt, and a crossing takes it 0.14 V below. After a
  start-up cl holds vload's value instead, which was not run through a crossing. The level shifters and the detector that ends the fast start-up
  state still see the whole supply between gate and source, 3.6 V at the highest supply against the
  3.3 V of the process specification.
  Against the substrate the switch's gate reaches 3.84 V at tt, and at ff the bootstrap's pgate and
  trk_boot dip 0.18 and 0.21 V below vss at the track edge (drain- and gate-to-bulk figures of the
  same run).
- After a 5x overload at ff_3v6_85 the held values were still 76 % low twelve crossings later (``make
  stress`` on 971aa22, outside CI, not run since). The overload saturates the integrator, and the offset is expected to decay with the DC loop
  (about 9 us), but the number of crossings to recover was not counted.
- After a 10 us supply ramp the output settles to within 10 mV of its pedestal 398.0, 450.5 and
  384.4 us after the ramp at tt, ss_3v0_m20 and ff_3v6_85 and stays there to 1 ms, at most 4.9, 3.4
  and 4.2 mV off after 500 us (start-up bench with a delayed line that loses 0.29 % of the pulse
  area, ``signoff sim`` at the three corners after the CI run on 3be95c8, schematic blocks with nt_th
  extracted; that CI run's ladder lost 0.24 % and gave 397.7, 452.6 and 388.1 us). With a line that loses 0.1 % the
  same bench gives 411.6, 458.6 and 400.3 us, at most 1.3, 3.5 and 1.5 mV off after 500 us
  (``make startup-line``, run as ``signoff sim`` on 009c4ee's blocks). Both are for equal blocking
  capacitors (Board requirements). The start-up was not run under mismatch on this design. On the
  earlier design of e29dccd, with a bench that stopped at 510 us, three of five samples at tt settled
  (the other two were 23 and 18 mV off at 505 us) and all five at ss_3v0_m20. The fast start-up
  state's end is balanced against a run-state offset of some 10 mV from a leak on the servo's output
  node that is mostly the simulator's node shunt, so the settling time on silicon may differ (design
  notes, Start-up row).
- The baseline follows the rate. Each crossing leaves a fast positive residue at the next crossing
  (+0.01 to +0.13 % of full scale in the model bench's channel runs, CI run on ec322ea) and then a slow
  negative tail (-0.24 to -0.34 % at 1 us) that the DC loop restores in about 10 us. In the model, whose tail agrees
  with the transistors' within a third at 25 ns, 1 us and 5 us at every corner, a 40 MHz train with
  30 % of the crossings filled with a uniform charge settles 14.1 to 14.8 % of full scale below the
  pedestal, and the held values keep their gain against the last empty crossing before them within
  0.14 to 0.18 % of full scale rms (``make model-runs`` on b63d089, before the start-up change of
  nt_couple, Model runs outside CI). The train
  itself was not run on transistors.
- The zero-input pedestal follows the resistor corner. At three crossings of the supply, temperature
  and resistor ranges outside the table it leaves a 1.35 to 1.75 V window (1.30 to 1.77 V, ``make
  crossings`` on 38c5b1d, extracted nt_th).
