#!/usr/bin/env python3
"""Gain trim of the Natis channel.

Measures the held values of two reference charges at mid code, picks the
Cf code that brings the gain to its target and measures again there.
Runs as a signoff command bench: the deck includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST and runs in $SIGNOFF_DIR.
"""
import argparse
import os
import subprocess
import sys

TARGET_MV_PER_PC = 10.0
FULL_SCALE_PC = 100.0
REFERENCE_SHARES = (0.2, 0.8)
MID_CODE = 16
LAST_CODE = 31
# Cf(code) = Cnom * (CF_BASE + CF_SPAN * code / LAST_CODE)
CF_BASE = 0.8
CF_SPAN = 0.4

# Read instants (ns) of the pedestal and the crossing, 11.7 ns after the sampling edges at 3 and
# 28 ns. The ADC model's switch starts to open 11.8 ns after each edge and kicks out while it does.
READ = (14.7, 39.7)


class TrimError(Exception):
    pass


def cf_share(code):
    return CF_BASE + CF_SPAN * code / LAST_CODE


def gain_mv_per_pc(points):
    """Gain from two (charge in pC, held in V) points, in either order."""
    if len(points) != 2:
        raise TrimError(f"need two reference points, got {len(points)}")
    (charge_low, held_low), (charge_high, held_high) = sorted(points)
    if charge_high == charge_low:
        raise TrimError("both reference points have the same charge")
    gain = 1000.0 * (held_high - held_low) / (charge_high - charge_low)
    if gain <= 0:
        raise TrimError(f"held value does not rise with charge ({gain:g} mV/pC)")
    return gain


def choose_code(gain, code=MID_CODE, target=TARGET_MV_PER_PC):
    """Code whose Cf brings a gain measured at `code` closest to target.
    The gain falls as Cf grows."""
    wanted = cf_share(code) * gain / target
    best = round((wanted - CF_BASE) * LAST_CODE / CF_SPAN)
    return min(LAST_CODE, max(0, best))


def predicted_gain(gain, code_from, code_to):
    return gain * cf_share(code_from) / cf_share(code_to)


# SIMULATION

DECK = """* Natis {name} points, code {code}
.include {header}
.include {netlist}
.include {root}/benches/parts/fixture.spice
.param vdd={vdd} amp=0.2
Vdd vdd 0 {{vdd}}
Xfix out vdd 0 natis_fixture amp={{amp}} amp2=0 tpulse=8n tclk=3n code={code}
.include {root}/benches/parts/nodeset.spice
.control
save v(out)
compose charge values {shares}
let held = charge*0
let k = 0
while k < length(charge)
  let a = charge[k]
  alterparam amp = $&a
  reset
  option method=trap
  tran 40p 40.2n 0 40p
  meas tran out_ped find v(out) at={ped_at}n
  meas tran out_held find v(out) at={held_at}n
  let held[k] = out_held-out_ped
  let k = k + 1
end
setplot const
setscale charge
set wr_singlescale
set wr_vecnames
wrdata {table} held
.endc
.end
"""


def read_points(path, count=len(REFERENCE_SHARES)):
    """(charge in pC, held in V) rows of the table that the deck writes."""
    if not os.path.isfile(path):
        raise TrimError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != ["charge", "held"]:
        raise TrimError(f"{path}: header is not 'charge held'")
    points = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 2:
            raise TrimError(f"{path}:{number}: expected two fields")
        try:
            share, held = float(fields[0]), float(fields[1])
        except ValueError:
            raise TrimError(f"{path}:{number}: not a number")
        points.append((share * FULL_SCALE_PC, held))
    if len(points) != count:
        raise TrimError(f"{path}: {len(points)} points, expected {count}")
    return points


def simulate(code, folder, environment, root, shares=REFERENCE_SHARES, name="trim"):
    """Held values of the given shares of full scale at one code."""
    table = f"{name}_code{code}.txt"
    deck = os.path.join(folder, f"{name}_code{code}.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(
            name=name, code=code, header=environment["SIGNOFF_HEADER"],
            netlist=environment["SIGNOFF_NETLIST"], root=root,
            vdd=environment["SIGNOFF_VDD"], table=table, ped_at=READ[0], held_at=READ[1],
            shares=" ".join(str(share) for share in shares)))
    if os.path.exists(os.path.join(folder, table)):
        os.remove(os.path.join(folder, table))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}_code{code}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise TrimError(f"ngspice failed at code {code}: {errors[:3] or result.returncode}")
    return read_points(os.path.join(folder, table), len(shares))


def signoff_folder():
    """The run folder of a command bench, after checking that signoff set
    what the decks need."""
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in needed if name not in os.environ]
    if missing:
        raise TrimError(f"not set: {' '.join(missing)}")
    return os.environ["SIGNOFF_DIR"]


def pick_code(folder, environment, root):
    """The trim procedure: the gain at mid code from the two reference
    charges, and the code that it calls for."""
    gain_mid = gain_mv_per_pc(simulate(MID_CODE, folder, environment, root))
    return gain_mid, choose_code(gain_mid)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    root = os.getcwd()
    try:
        folder = signoff_folder()
        gain_mid, code = pick_code(folder, os.environ, root)
        gain_trimmed = gain_mv_per_pc(simulate(code, folder, os.environ, root, name="check"))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    spread = 100.0 * (gain_mid / TARGET_MV_PER_PC - 1)
    error_signed = 100.0 * (gain_trimmed / TARGET_MV_PER_PC - 1)
    print(f"gain_mid_mv_per_pc = {gain_mid:.6g}")
    print(f"code = {code}")
    print(f"gain_trimmed_mv_per_pc = {gain_trimmed:.6g}")
    print(f"spread_pct = {spread:.6g}")
    print(f"gain_error_signed_pct = {error_signed:.6g}")
    print(f"gain_error_pct = {abs(error_signed):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
