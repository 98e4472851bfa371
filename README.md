# Natis

Natis is one channel of a 40 MHz photomultiplier calorimeter readout in IHP SG13G2. It turns a clipped PM
pulse of up to 20 mA into a held sample of 1 V full scale for a 12-bit ADC with a 1 V input range, and runs
from one 3.0 to 3.6 V supply over -20 to 85 C. The channel is a delay-line subtraction integrator: each
pulse reaches the chip directly and through a 25 ns delay line on the board, an npn pair subtracts the
delayed copy from the direct one, and the integrator therefore holds the charge of the last crossing only,
with no reset switch. A bootstrapped track-and-hold samples the plateau once per crossing and a PMOS
follower drives the ADC. The four-channel macro natis_quad places four channels side by side, each on its own
supply, with one clock, one reference current and one trim chain.

```
 board: PM source --25 ohm, 1 uF -------+-- 1 ns line ----> in_d --+-- 25 ohm --+
        PM source --25 ohm, 1 uF -------+-- 26 ns ladder -> in_l --+-- 25 ohm --+-- vbi (nt_bias)
                                                                   |
  nt_inbuf   npn pair with Re, isolated hv cascodes; the direct side's collector current is
             mirrored onto x1 and subtracted from the delayed side's ---------------> x1
  nt_couple  Cc from x1 to vg, the x1 servo (load current through vload) with a fast start-up state
  nt_integ   PMOS-input folded cascode with class-AB assist, Cf with 5-bit trim b0..b4 --> vo
  nt_dcloop  1.5 uS transconductor from vo against vrdc into vg (pedestal, 10 us decay)
  nt_thclk   clk --> trk, trk_n (the rising clk edge samples)
  nt_th      bootstrapped switch, Ch 2 pF, PMOS follower, replica follower --> out --> ADC
  nt_bias    iref --> block bias currents, vbi (follower in a slow loop), vref, vped, vboot
  nt_lvlsh   five 1.2 V to 3.3 V level shifters, code from the trim register --> b0..b4
  nt_trimreg serial trim register on vddd (rtl/nt_trimreg.sv): sclk, sdi, load, rst_n --> code, sdo

 natis_quad (blocks/natis_quad.spice), four channels:
  nt_refdist   iref (board, 100 uA) --> four cascoded, low-passed copies, each sourced from its
               channel's own vdd into that channel's iref
  natis_channel x 4, each on vdd_k and vss_k, with five nt_lvlsh on the same supply
  nt_trimchain four trim registers in one chain on vddd (rtl/nt_trimchain.sv): sdi --> 0 --> 3 --> sdo
```

The top level is `blocks/natis_channel.spice`. Its core subcircuit wires the leaves in `blocks/` with
both ends of every loop on ports, which natis_channel ties together and the small-signal benches open.
natis_channel keeps its trim bits as pins. The register and the level shifters sit in front of them, and
the channel benches drive the level shifters from vddd-level sources. A real-number SystemVerilog model
of the channel (`model/`) takes its parameters from block simulations at each corner, and its coupling
time constant and decay from the whole channel's AC deck. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## Results

The figures below come from `signoff run signoff/natis.toml` as `.ci/run` made it on a clean clone of commit
3be95c8 (ngspice 45, the kit's models). In that run every channel bench simulates nt_th extracted from its
layout, with its wiring capacitance and its fingers merged, and the other blocks, the level shifters
included, from their schematics with their wire estimates. Corners: tt (3.3 V, 27 C), ss (3.0 V, -20 C,
resistors, capacitors and HBTs at wcs) and ff (3.6 V, 85 C, bcs). Mismatch is 20 fixed-seed samples at
each corner for the residue. The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives every row of the
same run.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Held full-scale crossing, mid code (V) | 0.95 to 1.05 at tt, 0.85 to 1.15 | 0.973 | 0.853 | 1.108 | met |
| Residue 25 ns after the sampling point (%) | 1 | 0.134 | 0.257 | 0.038 | met (stretch 0.5 met) |
| Residue, worst of 20 mismatch samples (%) | 1 | 0.250 | 0.380 | 0.172 | met |
| Held value change, sampling edge moved 2 ns (%) | 1 | 0.062 | 0.056 | 0.069 | met |
| Linearity over the 1 V range at the trimmed code (% FS) | 1 | 0.41 | 0.53 | 0.41 | met (stretch 0.5 missed at ss) |
| Gain error after trim (%), code chosen | 1 | 0.135, 14 | 0.272, 5 | 0.587, 25 | met |
| Gain error before trim, mid code (%) | reported | -2.4 | -14.4 | +10.9 | |
| Noise, held sample less the one a clock period before, estimate (uV rms) | 300 | 218.5 | 179.5 | 264.9 | met |
| Pedestal drift, -20 to 85 C (mV) | 30 | 2.5 | 6.9 | 1.9 | met |
| Power at idle (mW) | 65 at tt | 56.4 | | | met |
| Integrator phase margin, codes 0 and 31 (deg) | 60 | 71.1 | 71.2 | 72.3 | met |
| DC loop phase margin (deg) | 60 | 90.3 | 90.3 | 91.4 | met |
| x1 servo phase margin (deg) | 60 | 67.4 | 70.0 | 65.2 | met |
| x1 servo phase margin, start-up state (deg) | 60 | 96.7 | 100.4 | 86.1 | met |
| x1 servo crossover, start-up state (kHz) | at least 1 | 12.4 | 11.8 | 12.6 | met |
| Replica loop phase margin (deg) | 60 | 69.0 | 70.1 | 68.0 | met |
| vbi loop phase margin (deg) | 60 | 88.0 | 88.6 | 87.0 | met |
| Coupling time constant (us) | at least 20 | 49.3 | 57.4 | 38.9 | met |
| DC loop decay (us) | 7 to 14 | 10.1 | 11.9 | 8.8 | met |
| Start-up to within 10 mV of the pedestal, staying within it to 1 ms, 0.29 % line (us) | 500 | 398 | 451 | 384 | met (out at most 4.9, 3.4, 4.2 mV off after 500 us, `signoff sim` of the start-up bench after the fix of the lines part, not the CI run on 3be95c8, whose ladder lost 0.24 % and gave 398, 453, 388 us; with the 0.1 % line 412, 459, 400 us from `make startup-line` run on 009c4ee's blocks; equal blocking capacitors, `startup_capacitor_match` in `signoff/pending`; not run under mismatch on this design, `startup_mismatch` in `signoff/pending`) |
| Pedestal at zero input (V) | 1.35 to 1.75 | 1.571 | 1.611 | 1.434 | met |
| Second crossing 25 ns later against the first (%) | 1 | 0.18 | 0.24 | 0.13 | met |
| Largest npn V_CE in a crossing (V) | 1.2 | 1.09 | 1.13 | 1.04 | met |
| Largest hv V_GS, V_GD or V_DS in a crossing (V) | 3.6 | 3.441 | 3.136 | 3.600 | met |
| Model against transistors, worst of the linearity sweep (%) | 2 | 0.36 | 0.30 | 0.43 | met (model with block parameters) |
| Level shifters: bits that fail, slowest delay (ns), static current (nA) | 0, 20, 1000 | 0, 3.1, 0.015 | 0, 3.3, 0.0003 | 0, 3.0, 2.2 | met |
| nt_th alone, linearity over 1 V (% FS) | 1 | 0.035 | 0.030 | 0.064 | met (`signoff run signoff/nt_th.toml`, DRC, LVS and extraction clean) |
| Four channels: a quiet channel's held value while a neighbour holds full scale (%) | 0.5 | 0.049 | 0.044 | 0.050 | met (macro in its package, upper bound) |
| Four channels: pedestal drift, -20 to 85 C, neighbours at 3.0 and 3.6 V (mV) | 30 | 0.22 | 11.23 | 0.30 | met (out following the integrator) |
| Four channels, one unpowered: held value (V), residue (%), crosstalk (%) | 0.85 to 1.15, 1, 0.5 | 0.967, 0.072, 0.049 | | | met (tt only) |
| Reference copy against another channel's supply (%/V), with that supply off (%) | 0.33, 0.33 | 0.0061, 0 | 0.0050, 0 | 0.0075, 0 | met |

The trim chain's rows sit at one corner: the logic bench around the model gave 0 failures and 0
outputs unknown after reset in Icarus, and the kit's stock OpenROAD flow routed the four chained
registers with 0 violations, 5.01 ns of setup slack and 0.09 ns of hold slack (20 ns clocks, slow and
fast Liberty with a 5 % derate).

Every row that is not met and every part of the specification that is not built stands in
`signoff/pending` with its reason. That run ended in SIGNOFF PASS for natis.toml, with every one of its
45 spec items met. signoff/pending still lists what lies outside its rows: the start-up under
mismatch (not run on the present x1 servo; two of five samples at tt did not settle on an earlier one), the pedestal window at three crossings of the ranges
outside the corners, the overload, the start-up and noise of a channel behind the macro's reference
(the noise only estimated by hand), a supply dip in operation and a full-scale 40 MHz train on vbi,
which were not run, and the start-up with unequal blocking capacitors, which misses its row (792.6 us
at ss_3v0_m20 with a 1 % difference). The four planted faults of natis.toml are caught: a long
termination by the residue row, the DC loop's degeneration drawn short by the decay row, a shift
register that shifts the wrong way by the logic bench, and a model that adds each Cf trim bit twice,
also by the logic bench. The nt_th row is from `signoff run
signoff/nt_th.toml` in the same CI run (SIGNOFF PASS), which also catches the planted layout fault in LVS.
The noise figure is an estimate from `.noise` plus kT/C, because ngspice has no periodic noise analysis.
The noise figure is that of a held sample less the sample one clock period before it, which the readout
subtracts. Against a fixed pedestal the held sample carries 5382, 5033 and 5390 uV rms at tt, ss and ff
(`noise.noise_raw_uv`, printed without a limit), many times the limit, because the buffer's
low-frequency noise current is integrated on Cf with only the DC loop's 10 us leak. The transient benches step trapezoidally at 40 ps.
Against gear at 5 ps on the same blocks with nt_th extracted (`make converged` on the blocks of 1886b45, with every held value then read 12 ns after its edge) that reads the residue 0.0037 and 0.0052 % of
the held value low at tt and ff and 0.0002 % high at ss (0.148, 0.194 and 0.070 % converged), the held
value within 0.2 mV and the edge shift within 0.02 % (design notes, Trapezoidal steps). No hv device sees more than 3.6 V as V_GS, V_GD or
V_DS in a full-scale crossing at any corner, because the clock driver, the trim-bit buffers and the
start-up hold chain run on rails inside the supply. The largest are 3.441, 3.136 and 3.600 V at tt, ss
and ff. At tt and ss it is the V_GS of the start-up switch Xmsl in nt_couple, whose far node cl floats
in the run state: the bench's operating point leaves cl at 0 V through the simulator's node shunt, and
a crossing takes it 0.14 V below. The gate-, drain- and source-to-bulk
voltages are printed without a limit (design notes, Device voltages).

The whole `.ci/run` of 3be95c8, whose figures the tables above give, on a clean clone beside `../shared`
with an empty HOME and no PYTHON_EXE, took 51.6 minutes of wall time on the 8-core machine here and
282.3 core-minutes of user and system time (281.3 and 1.1), far over the 180 that a 2-core machine
needs (`ci_run_cost` in `signoff/pending`). The run before it, on 009c4ee, took 61.5 minutes and 320.2
core-minutes with a 30-minute time-out of the macro's pedestal bench, and failed three items on
operating points that b38fc27 mends. The shares of this rise were not traced.
The whole `.ci/run` of ec322ea on a clean clone beside `../shared`
with an empty HOME and the machine's PYTHON_EXE, took 36.0 minutes of wall time on the 8-core machine
here and 206.6 core-minutes of user and system time (205.3 and 1.2), over the 180 that a 2-core machine
needs to finish inside CI's two hours (`ci_run_cost` in `signoff/pending`). The largest shares of
run-folder time were the model bench (43 minutes), the pulse runs (38), the start-up bench, now run to
1 ms (29), crosstalk (20) and linearity (16). The same run of 279bbdb (the blocks and benches of b63d089
with documents) took 40.4 minutes and 237.8 core-minutes (236.5 and 1.4), with its start-up bench
still stopping at 510 us, and gave the figures of b63d089's run. A clean clone of 3e58e6f (documents on ec322ea) in a temporary
folder, where the lock check has no `../shared` and is not applicable, gave the same figures and
SIGNOFF PASS in 36.4 minutes and 205.3 core-minutes (204.1 and 1.1), also over the 180. On the same machine a pulse run at tt alone took 24 s
and the CI's 63 pulse runs 41 s each on average, seven runs at a time, so part of the rise is the
machine's; the rest was not separated. The whole `.ci/run` of 9d07030, on a clean clone beside
`../shared` with an empty HOME and the machine's PYTHON_EXE, took 15.8 minutes of wall time on the 8-core
machine of that session and 80.0 core-minutes of
user and system time (79.4 and 0.6), within the 180 that a 2-core machine needs to finish inside CI's two
hours. Clean-clone runs of 91c029a (two helpers of the model bench's code shared) and of 0dc83ee (the
crosstalk decks leave their figure out when no crossing was held, and documents) gave the same
figures and verdicts in 16.1 minutes and 84.0 core-minutes (83.3 and 0.7), and in 15.3 minutes and
79.9 core-minutes (79.3 and 0.6). The same run on 6dddad7, the macro's first commit, took 15.4 minutes and 75.2
core-minutes, of which the four-channel benches took about 14. The run before the macro (2151461, with the start-up
bench at its former tolerance) took 108.3 core-minutes. The start-up bench alone went from some 18 to
10.5 minutes of run-folder time, and the rest of the difference was not traced.
The design notes (Run time) give each bench's share.

## Four-channel macro

natis_quad places four channels side by side at a 650 um pitch on a 3.0 by 1.7 mm die. Each channel has
its own supply and ground pins, so that no channel's supply current flows through another's pins. One
reference pin feeds nt_refdist, whose four cascoded copies are each low-passed (2 us) and sourced from
their own channel's vdd. The four trim registers form one chain, loaded with channel 3's code first.

| Pin | Function |
|---|---|
| in_d0..3, in_l0..3 | Direct and delayed inputs of each channel, 25 ohm on chip to that channel's input bias |
| out0..3 | Held outputs, one ADC each |
| vdd0..3, vss0..3 | Supply (3.0 to 3.6 V) and ground of each channel; channels may sit at different supplies |
| clk | One 40 MHz clock, 0 to vdd, received by each channel's own nt_thclk |
| iref, vssr | 100 uA reference current into the chip, and the reference's own ground (0.5 mA) |
| vddd, vssd | 1.2 V digital supply and ground of the trim chain |
| sclk, sdi, load, rst_n, sdo | The chain's serial clock and data, load, reset (all codes to 16) and chained output |

The benches place the macro in a 48-lead plastic QFN (7 x 7 mm, 0.5 mm pitch) on the board
(`benches/parts/package.spice`, `benches/parts/quad_fixture.spice`). Every bonded lead carries its wire
and lead (1 nH/mm plus 0.3 nH, 1.8 to 3.0 mm), its capacitance to the paddle and its pad, and
neighbouring leads couple through k = 0.25 and some 50 fF. The inputs, iref and vssr sit on the south
edge, each channel's vss, out and vdd on the north edge, clk between two grounds on the west edge and
the trim chain's pins on the east edge. The floorplan's routes that pass another channel and the
substrate between the channels' grounds (2.5 to 3.3 kohm between neighbours, 50 ohm cm) are estimates
in natis_quad. The design notes (Four-channel macro) give the pin map, the floorplan and every estimate.

The figures of the CI run on 3be95c8 (schematic blocks with nt_th extracted, the macro in its package):

| Figure | tt | ss | ff |
|---|---|---|---|
| Largest change of a quiet channel's held value while channel 1 holds full scale, share of that held value (%) | 0.049 | 0.044 | 0.050 |
| Channel 1's held full-scale value in the macro (V) | 0.967 | 0.847 | 1.101 |
| Channel 1's pedestal drift, -20 to 85 C, neighbours at 3.0 V and at 3.6 V, the larger (mV) | 0.22 | 11.23 | 0.30 |
| Change of channel 1's pedestal between neighbours at 3.0 and 3.6 V (mV) | 0.0002 | 0.0008 | 0.0008 |
| Channel 3 unpowered: channel 1's held value (V), residue (%), crosstalk (%) | 0.967, 0.072, 0.049 | | |

The crosstalk figure also holds each quiet channel's own drift from one crossing to the next after the
clock starts (0.20 mV a crossing at tt). Less that drift the aggressor moved a neighbour by at most
0.31 mV, 0.032 % (a hand-made copy of the crosstalk run at tt on 6dddad7, before the redraw of nt_th,
with every channel empty). The pedestal figures come
from operating points with the clock low, where out follows the integrator, and the drift at ss is the
channel's own (the single channel's pedestal row gives 6.9 mV on the held value there).

## Layout

nt_th is drawn from the kit's PCells by `layout/nt_th.py`, which `make layout` runs into
`build/gds/nt_th.gds`. Every channel bench now simulates nt_th from that layout, extracted with its wiring
capacitance, and the other blocks from their schematics. `make extract` takes Magic's extraction from
`signoff extract` and merges each device's parallel fingers into m copies of one finger
(`tools/merge_fingers.py`, Magic's 262 fingers into 28 devices), which the channel benches simulate; signoff checks
that netlist against the schematic and Magic's capacitance. `signoff/nt_th.toml` checks the block alone: DRC,
LVS, extraction and the linearity of the held output over the 1 V range (`benches/th.sp`). The design notes
(section nt_th layout) describe the floorplan, its redraw and the figures before and after extraction.
The picture below is drawn by `make layout_png` from the GDS of `layout/nt_th.py` as committed, with the
devices, Metal1 and Metal3, the blocks named and a 50 um scale.

![nt_th layout](doc/nt_th_layout.png)

## Use

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) with its openroad and yosys, Python 3
with pytest, a Python with KLayout's module (`$PYTHON_EXE`, for the layout), and `signoff`, the sign-off
command installed on this machine. `signoff` judges every row of the specification on the benches in `benches/`.
Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`.

```
make pulse     # a full-scale crossing at typical: held value, residue, pedestal and power
make test      # unit tests, then signoff run on every configuration in signoff/ (what CI runs)
```

`make layout` draws nt_th into `build/gds/nt_th.gds` and `make extract` makes the merged netlist from it,
and both commands above run them first. `make nodeset` remakes `benches/parts/nodeset.spice`, the
starting guesses for the channel benches' operating points, from one operating point at typical, and
`benches/parts/nodeset_fast.spice`, those of the stability_fast bench, from the end of a supply ramp
with the start-up latch held set at ss, and `benches/parts/nodeset_quad.spice`, those of the macro's
benches, from the macro's operating point at typical. Some runs are
too long for CI and are recorded in doc/: `make crossings` (each block's bench and the pulse bench at four
more corners), `make stress` (a 5x crossing at ff_3v6_85 followed by full-scale crossings) and
`make startup-mismatch` (the start-up bench on five mismatch samples at tt), in the design notes, and
`make model-runs` (the model bench at the three corners, then the trim procedure, a 1000-charge sweep and
a 10,000-crossing random train on the model), in doc/model_runs.rst. `make merge-mismatch` (the follower
against the replica on ten mismatch samples at typical, with nt_th's fingers merged and as Magic
extracts them) and `make converged` (the pulse and edge benches with gear at 5 ps beside the CI steps)
are recorded in the design notes. `make plots` draws the datasheet's
curves (it installs matplotlib into build/venv_plots). `make logic` and `make flow` run the trim
chain's testbench in Icarus and the kit's stock OpenROAD flow on it, and `make model-parameters`
remakes the typical parameters that the logic bench's model reads.

`make bench BENCH=edge CORNER=ss_3v0_m20` runs one bench at one corner. `.ci/run` installs what it needs
and calls `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | One leaf subcircuit a file, the top level natis_channel.spice and the four-channel macro natis_quad.spice |
| benches/ | ngspice testbenches, one for each group of rows, the trim chain's SystemVerilog testbench, and crossings.toml (the extra corners of `make crossings`) |
| benches/parts/ | PM sources with blocking capacitors, the 1 ns and 26 ns lines, clock, reference current, ADC input, the trim inputs through the level shifters, the channel on its board (fixture) and with its loops opened (probed), the macro's package and the macro on its board (quad_fixture), and the nodesets (generated) |
| layout/ | nt_th.py (the nt_th layout), nt_th_png.py (its picture, `make layout_png`) |
| model/ | nt_channel_model.sv (the real-number model), nt_model_tb.sv (its sweep and train driver), parameters_tt.txt (typical parameters for the logic bench, generated) |
| rtl/ | nt_trimreg.sv, the serial trim register, and nt_trimchain.sv, four of them in one chain |
| flow/ | flow.py and its ORFS configuration, SDC and Tcl hooks (`make flow`) |
| tools/ | measure.py (figures from the benches' data files), trim.py (the gain trim procedure), linearity.py (the trim procedure, then the sweep at its code), stress.py (the overload train), ratings.py (the hv devices' largest voltages in a crossing), merge_fingers.py (the extracted nt_th's fingers merged), nodeset.py (nodesets from an operating point), model.py (the model bench), model_runs.py (the model's long runs), logic.py (the logic bench), plots.py and results_table.py (the datasheet's curves and table) |
| tests/ | pytest tests of the measurement code and of the bench lines, their inputs (cases/), planted faults (faults/) |
| signoff/ | natis.toml and nt_th.toml, the locked natis.limits.toml and nt_th.limits.toml copies, pending |
| doc/ | datasheet.rst with its results table and plots, design_review.rst, design_notes.rst, model_runs.rst |

## Board requirements

Both inputs must be driven from sources that match their 25 ohm lines, through series blocking capacitors
of at least 1 uF. A termination off its nominal value then scales both copies alike and moves only the
gain, which the trim takes out, and the undershoot of the coupling stays below 0.05 % of the held value.

In the four-channel macro each channel's supply pin needs its own decoupling at the pin (the benches use
100 nF), the shared pins' pad protection (clk, iref, vssr and the trim chain's pins) must return to a rail
that no single channel owns, and the trim codes must be loaded while the channels are idle, because the
trim bus passes the reference block.
