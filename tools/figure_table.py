#!/usr/bin/env python3
import argparse
import math
import os
import re
import statistics
import sys

LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class FigureError(Exception):
    pass


def read_figures(folder, names):
    """{name: value} of the named figures that one run printed, in run.log or in its post
    script's post.log, each exactly once."""
    run_log = os.path.join(folder, "run.log")
    if not os.path.isfile(run_log):
        raise FigureError(f"{run_log}: missing")
    found = {}
    for path in (run_log, os.path.join(folder, "post.log")):
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for number, line in enumerate(handle, start=1):
                match = LINE.match(line)
                if not match or match.group(1) not in names:
                    continue
                name, text = match.groups()
                if name in found:
                    raise FigureError(f"{path}:{number}: {name} printed twice")
                try:
                    value = float(text)
                except ValueError:
                    raise FigureError(f"{path}:{number}: {name} is not a number: {text}")
                if not math.isfinite(value):
                    raise FigureError(f"{path}:{number}: {name} is {text}")
                found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{folder}: no {', '.join(missing)}")
    return found


def parse_figures(text):
    """BENCH:NAME,NAME,... as (bench, [names])."""
    bench, _, names = text.partition(":")
    names = [name for name in names.split(",") if name]
    if not bench or not names:
        raise FigureError(f"'{text}' is not BENCH:NAME,NAME")
    return bench, names


def parse_folder(text):
    """LABEL=FOLDER as (label, folder)."""
    label, _, folder = text.partition("=")
    if not label or not folder:
        raise FigureError(f"'{text}' is not LABEL=FOLDER")
    return label, folder


def layout(lines):
    widths = [max(len(line[column]) for line in lines) for column in range(len(lines[0]))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)).rstrip()
                     for line in lines)


def samples_table(folders, bench, names, corner, count):
    """A line a sample and a column each figure of each folder, then their means and
    sample standard deviations."""
    columns = [(name, label) for name in names for label, _ in folders]
    runs = {label: [read_figures(os.path.join(folder, bench, f"{corner}_sample_{sample}"), names)
                    for sample in range(1, count + 1)]
            for label, folder in folders}
    lines = [["sample"] + [f"{name} {label}" for name, label in columns]]
    for index in range(count):
        lines.append([str(index + 1)] + [f"{runs[label][index][name]:.5g}" for name, label in columns])
    means, deviations = ["mean"], ["std"]
    for name, label in columns:
        values = [run[name] for run in runs[label]]
        means.append(f"{statistics.mean(values):.4g}")
        deviations.append(f"{statistics.stdev(values):.3g}")
    return layout(lines + [means, deviations])


def check_same_cells(first_run, second_run):
    """Both runs must have simulated the same cells, because the blocks can change between
    two runs."""
    texts = []
    for run in (first_run, second_run):
        path = os.path.join(run, "cells.spice")
        if not os.path.isfile(path):
            raise FigureError(f"{path}: missing")
        with open(path, errors="replace") as handle:
            texts.append(handle.read())
    if texts[0] != texts[1]:
        raise FigureError(f"{first_run} and {second_run} simulated different cells")


def corners_table(folders, benches, corners):
    """A line each figure at each corner, with both folders' values and the second less
    the first."""
    (first, first_folder), (second, second_folder) = folders
    lines = [["bench", "figure", "corner", first, second, "difference"]]
    for bench, names in benches:
        for corner in corners:
            first_run = os.path.join(first_folder, bench, corner)
            second_run = os.path.join(second_folder, bench, corner)
            before = read_figures(first_run, names)
            after = read_figures(second_run, names)
            check_same_cells(first_run, second_run)
            for name in names:
                lines.append([bench, name, corner, f"{before[name]:.6g}", f"{after[name]:.6g}",
                              f"{after[name] - before[name]:+.3g}"])
    return layout(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of signoff sim runs side by side")
    modes = parser.add_subparsers(dest="mode", required=True)
    samples = modes.add_parser("samples", help="one bench's mismatch samples in each folder")
    samples.add_argument("--figures", required=True, help="BENCH:NAME,NAME")
    samples.add_argument("--corner", default="tt")
    samples.add_argument("--samples", type=int, required=True)
    samples.add_argument("folders", nargs="+", help="LABEL=FOLDER, a run's spec folder")
    corners = modes.add_parser("corners", help="benches at corners in two folders")
    corners.add_argument("--figures", required=True, action="append", help="BENCH:NAME,NAME")
    corners.add_argument("--corners", required=True, help="CORNER,CORNER")
    corners.add_argument("folders", nargs=2, help="LABEL=FOLDER, a run's spec folder")
    args = parser.parse_args(argv)
    try:
        folders = [parse_folder(text) for text in args.folders]
        if args.mode == "samples":
            if args.samples < 2:
                raise FigureError("a standard deviation needs at least 2 samples")
            bench, names = parse_figures(args.figures)
            text = samples_table(folders, bench, names, args.corner, args.samples)
        else:
            benches = [parse_figures(figures) for figures in args.figures]
            corner_names = [corner for corner in args.corners.split(",") if corner]
            text = corners_table(folders, benches, corner_names)
    except FigureError as error:
        print(f"figure_table: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
