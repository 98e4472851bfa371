#!/usr/bin/env python3
"""Linearity of the Natis channel over its 1 V output range.

Runs the trim procedure, then sweeps eleven charges from 2 to 100 % of full
scale at the code that it picked, so that the held output spans the 1 V
range at every corner. Runs as a signoff command bench.
"""
import argparse
import os
import sys

import measure
import trim

SHARES = (0.02, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
FULL_SCALE_V = 1.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    root = os.getcwd()
    try:
        folder = trim.signoff_folder()
        gain_mid, code = trim.pick_code(folder, os.environ, root)
        points = trim.simulate(code, folder, os.environ, root, SHARES, "linearity")
        charges = [charge for charge, _ in points]
        helds = [held for _, held in points]
        inl = measure.inl_pct(charges, helds, FULL_SCALE_V)
    except (trim.TrimError, measure.MeasureError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"gain_mid_mv_per_pc = {gain_mid:.6g}")
    print(f"held_span_v = {max(helds) - min(helds):.6g}")
    print(f"inl_pct = {inl:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
