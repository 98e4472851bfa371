#!/usr/bin/env python3
"""Runs of the channel model too long for CI.

For each corner's parameter file (written by the model bench): the trim
procedure on the model, a fine linearity sweep at the code that it picks,
and a random 40 MHz pulse train with a fixed seed. Prints one line of
figures a corner and can write them as a table for doc/.
"""
import argparse
import concurrent.futures
import os
import random
import sys

import measure
import model
import trim

FINE_POINTS = 1000
TRAIN_CROSSINGS = 10000
TRAIN_OCCUPANCY = 0.3
TRAIN_SEED = 40


def trim_on_model(folder, binary, parameters):
    """The trim procedure of tools/trim.py with the model in place of the
    transistors: gain at mid code, code, gain error after trim."""
    def gain_at(code):
        points = model.run_model_sweep(folder, binary, parameters,
                                       [(code, share) for share in trim.REFERENCE_SHARES],
                                       f"trim_code{code}")
        return trim.gain_mv_per_pc([(share * trim.FULL_SCALE_PC, held)
                                    for share, held in points])
    gain_mid = gain_at(trim.MID_CODE)
    code = trim.choose_code(gain_mid)
    gain_trimmed = gain_at(code)
    return gain_mid, code, 100.0 * (gain_trimmed / trim.TARGET_MV_PER_PC - 1)


def fine_sweep(folder, binary, parameters, code, points=FINE_POINTS):
    shares = [(k + 1) / points for k in range(points)]
    helds = model.run_model_sweep(folder, binary, parameters,
                                  [(code, share) for share in shares], "fine")
    charges = [share * trim.FULL_SCALE_PC for share in shares]
    return measure.inl_pct(charges, [held for _, held in helds], 1.0)


def train_shares(count=TRAIN_CROSSINGS, occupancy=TRAIN_OCCUPANCY, seed=TRAIN_SEED):
    generator = random.Random(seed)
    return [generator.uniform(0.0, 1.0) if generator.random() < occupancy else 0.0
            for _ in range(count)]


def train_errors(shares, helds, full_scale=1.0):
    """Held values of a train against its charges, each taken from the last
    empty crossing before it, as a readout that follows the baseline does.
    The gain is the least-squares line through zero of those differences.
    Returns the baseline's shift over the train (its empty crossings in the
    second half against the first held value), the largest and the rms
    deviation from the line, and the largest deviation on an empty crossing
    that follows a filled one (the residue), all in % of full scale."""
    if len(shares) != len(helds) or len(shares) < 3:
        raise model.ModelError("train: shares and held values do not pair up")
    count = len(shares)
    late = [helds[k] for k in range(count // 2, count) if shares[k] == 0]
    if not late:
        raise model.ModelError("train: no empty crossing in its second half")
    shift = sum(late) / len(late) - helds[0]

    baseline = None
    pairs = []
    for k in range(count):
        if baseline is not None:
            pairs.append((k, shares[k], helds[k] - baseline))
        if shares[k] == 0:
            baseline = helds[k]
    filled = [(share, rise) for _, share, rise in pairs if share > 0]
    if not filled:
        raise model.ModelError("train: no filled crossing after an empty one")
    slope = sum(share * rise for share, rise in filled) / sum(share * share for share, _ in filled)
    deviations = {k: rise - slope * share for k, share, rise in pairs}
    worst = 100.0 * max(abs(d) for d in deviations.values()) / full_scale
    rms = 100.0 * (sum(d * d for d in deviations.values()) / len(deviations)) ** 0.5 / full_scale
    after = [abs(deviations[k]) for k in deviations
             if shares[k] == 0 and shares[k - 1] > 0]
    residue = 100.0 * max(after) / full_scale if after else float("nan")
    return 100.0 * shift / full_scale, worst, rms, residue


def run_corner(parameters, out_folder):
    out_folder = os.path.abspath(out_folder)
    os.makedirs(out_folder, exist_ok=True)
    binary = model.build_model(out_folder)
    gain_mid, code, trim_error = trim_on_model(out_folder, binary, parameters)
    inl = fine_sweep(out_folder, binary, parameters, code)
    shares = train_shares()
    helds = model.run_model_train(out_folder, binary, parameters, shares, code)
    shift, worst, rms, residue = train_errors(shares, helds)
    return {"gain_mid_mv_per_pc": gain_mid, "code": code, "trim_error_pct": trim_error,
            "fine_inl_pct": inl, "train_shift_pct": shift, "train_worst_pct": worst,
            "train_rms_pct": rms, "train_residue_pct": residue}


COLUMNS = ("code", "trim_error_pct", "fine_inl_pct", "train_shift_pct", "train_worst_pct",
           "train_rms_pct", "train_residue_pct")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("parameters", nargs="+", help="CORNER=FILE of the model bench")
    parser.add_argument("--out", default="build/model_runs")
    parser.add_argument("--table", help="write the results as an RST table here")
    parser.add_argument("--run", default="", help="the run that made the parameter files")
    arguments = parser.parse_args(argv)
    results = {}
    try:
        corners = []
        for item in arguments.parameters:
            corner, _, path = item.partition("=")
            if not path:
                raise model.ModelError(f"{item}: expected CORNER=FILE")
            model.read_parameters(path)
            corners.append((corner, os.path.abspath(path)))
        # each corner is one vvp process at a time, so the corners run side by side
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
            futures = {corner: pool.submit(run_corner, path, os.path.join(arguments.out, corner))
                       for corner, path in corners}
            for corner, _ in corners:
                results[corner] = futures[corner].result()
                print(corner + " " + " ".join(f"{name} = {results[corner][name]:.4g}"
                                              for name in COLUMNS), flush=True)
    except (model.ModelError, trim.TrimError, measure.MeasureError) as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 1
    if arguments.table:
        with open(arguments.table, "w") as handle:
            handle.write(table(results, arguments.run))
    return 0


def table(results, run):
    lines = [".. Generated by tools/model_runs.py (make model-runs). Do not edit.", "",
             "Model runs outside CI", "=====================", "",
             f"Model parameters from the model bench's block simulations ({run}). The trim "
             "procedure ran on the model, the fine sweep has "
             f"{FINE_POINTS} charges at the code that it picked, and the train has "
             f"{TRAIN_CROSSINGS} crossings at 40 MHz, {int(TRAIN_OCCUPANCY * 100)} % of them "
             f"filled with a uniform charge, seed {TRAIN_SEED}. Each held value of the train is taken "
             "from the last empty crossing before it, as a readout that follows the baseline does, "
             "and its deviation from the least-squares gain is given in % of the 1 V full scale. "
             "The baseline shift is the mean of the empty crossings in the train's second half "
             "against the pedestal before it. Every figure is from the model.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner"]
    titles = {"code": "Code", "trim_error_pct": "Gain error after trim (%)",
              "fine_inl_pct": "Fine sweep INL (% FS)",
              "train_shift_pct": "Train, baseline shift (% FS)",
              "train_worst_pct": "Train, largest deviation (% FS)",
              "train_rms_pct": "Train, rms deviation (% FS)",
              "train_residue_pct": "Train, empty after filled (% FS)"}
    for name in COLUMNS:
        lines.append(f"     - {titles[name]}")
    for corner, figures in results.items():
        lines.append(f"   * - {corner}")
        for name in COLUMNS:
            value = figures[name]
            lines.append(f"     - {value:d}" if name == "code" else f"     - {value:.3f}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
