# Natis

Natis is one channel of a 40 MHz photomultiplier calorimeter readout in IHP SG13G2. It turns a clipped PM
pulse of up to 20 mA into a held sample of 1 V full scale for a 12-bit ADC with a 1 V input range, and runs
from one 3.0 to 3.6 V supply over -20 to 85 C. The channel is a delay-line subtraction integrator: each
pulse reaches the chip directly and through a 25 ns delay line on the board, an npn pair subtracts the
delayed copy from the direct one, and the integrator therefore holds the charge of the last crossing only,
with no reset switch. A bootstrapped track-and-hold samples the plateau once per crossing and a PMOS
follower drives the ADC.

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
  nt_bias    iref --> block bias currents, vbi, vref, vped, vboot
```

The top level is `blocks/natis_channel.spice`. Its core subcircuit wires the leaves in `blocks/` with
both ends of every loop on ports, which natis_channel ties together and the small-signal benches open.

## Results

Every figure below is from the schematics, before nt_th was drawn, simulated in ngspice 45 with the kit's
models by `signoff run signoff/natis.toml`, the run that `make test` makes, on the commit that changed this
table. Corners: tt (3.3 V, 27 C), ss (3.0 V, -20 C, resistors, capacitors and HBTs at wcs) and ff (3.6 V,
85 C, bcs). Mismatch is 20 fixed-seed samples at tt.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| Held full-scale crossing, mid code (V) | 0.95 to 1.05 at tt, 0.85 to 1.15 | 0.992 | 0.859 | 1.137 | met |
| Residue 25 ns after the sampling point (%) | 1 | 0.094 | 0.149 | 0.315 | met |
| Residue, worst of 20 mismatch samples at tt (%) | 1 | 0.755 | | | met |
| Held value change, sampling edge moved 2 ns (%) | 1 | 0.25 | 0.27 | 0.18 | met |
| Linearity over the 1 V range, best straight line (% FS) | 1 | 0.61 | 0.93 | 0.36 | met (stretch 0.5 missed) |
| Gain error after trim (%), code chosen | 1 | 0.28, 16 | 0.12, 6 | 0.49, 27 | met |
| Gain error before trim, mid code (%) | reported | -0.3 | -13.0 | +13.7 | |
| Noise, pedestal-subtracted, estimate (uV rms) | 300 | 241 | 197 | 296 | met |
| Pedestal drift, -20 to 85 C (mV) | 30 | 2.2 | 8.6 | 2.6 | met |
| Power at idle (mW) | 65 at tt | 55.3 | 44.7 | 63.9 | met |
| Integrator phase margin, codes 0 and 31 (deg) | 60 | 71.7 | 71.7 | 73.0 | met |
| DC loop phase margin (deg) | 60 | 89.6 | 89.7 | 89.9 | met |
| x1 servo phase margin (deg) | 60 | 79.5 | 80.0 | 81.8 | met |
| Replica loop phase margin (deg) | 60 | 69.2 | 70.4 | 68.0 | met |
| Coupling time constant (us) | at least 20 | 67.7 | 85.7 | 41.5 | met |
| DC loop decay (us) | 7 to 14 | 9.85 | 11.6 | 8.43 | met |
| Start-up to within 10 mV of the pedestal (us) | 500 | not settled | not settled | not settled | missed (59, 42, 47 mV off at 505 us) |
| Pedestal at zero input (V) | 1.35 to 1.75 | 1.572 | 1.613 | 1.431 | met |
| Second crossing 25 ns later against the first (%) | 1 | 0.05 | 0.04 | 0.20 | met |
| Largest npn V_CE in a crossing (V) | 1.2 | 1.10 | 1.14 | 1.05 | met |
| Model agreement, logic bench and reset, flow | | | | | not built |

The rows that are not met, and the parts of the specification that are not built yet, are listed in
`signoff/pending` with their reasons. The noise figure is an estimate from `.noise` plus kT/C, because
ngspice has no periodic noise analysis. It is weighted by the 25 ns subtraction that the readout applies,
and the raw sample's noise is printed beside it (`noise.noise_raw_uv`) without a limit.

## Layout

nt_th is drawn from the kit's PCells by `layout/nt_th.py`, which `make layout` runs into
`build/gds/nt_th.gds`. Every channel bench now simulates nt_th from that layout, extracted with its wiring
capacitance, and the other blocks from their schematics. `signoff/nt_th.toml` checks the block alone: DRC,
LVS, extraction and the linearity of the held output over the 1 V range (`benches/th.sp`). The design notes
(section nt_th layout) describe the floorplan and the figures before and after extraction.

![nt_th layout](doc/nt_th_layout.png)

## Use

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with pytest,
a Python with KLayout's module (`$PYTHON_EXE`, for the layout), and `signoff`, the sign-off command
installed on this machine. `signoff` judges every row of the specification on the benches in `benches/`.
Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`.

```
make layout    # build/gds/nt_th.gds from the kit's PCells
make pulse     # a full-scale crossing at typical: held value, residue, pedestal and power
make test      # unit tests, then signoff run on every configuration in signoff/ (what CI runs)
```

`make bench BENCH=edge CORNER=ss_3v0_m20` runs one bench at one corner. `.ci/run` installs what it needs
and calls `make test`. On the 8-core machine here the whole `signoff run` took 13.5 minutes of wall time (80 core-minutes), most of it in the three 510 us start-up transients.

## Layout of the repository

| Folder | Contents |
|---|---|
| blocks/ | One leaf subcircuit a file, and the top level natis_channel.spice |
| benches/ | ngspice testbenches, one for each group of rows |
| benches/parts/ | PM sources with blocking capacitors, the 1 ns and 26 ns lines, clock, reference current, ADC input, the channel on its board (fixture) and with its loops opened (probed) |
| layout/ | nt_th.py (the nt_th layout), nt_th_png.py (its picture, `make layout_png`) |
| tools/ | measure.py (figures from the benches' data files), trim.py (the gain trim procedure) |
| tests/ | pytest tests of the measurement code and of the bench lines, planted faults (faults/) |
| signoff/ | natis.toml and nt_th.toml, the locked natis.limits.toml and nt_th.limits.toml copies, pending |
| doc/ | design_review.rst, design_notes.rst, nt_th_layout.png |

## Board requirements

Both inputs must be driven from sources that match their 25 ohm lines, through series blocking capacitors
of at least 1 uF. A termination off its nominal value then scales both copies alike and moves only the
gain, which the trim takes out, and the undershoot of the coupling stays below 0.05 % of the held value.
