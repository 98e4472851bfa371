#!/usr/bin/env python3
"""Datasheet curves of the Natis channel from signoff's run folders.

Reads the model bench's folders (transistor and model sweeps, model
parameters) and the waveform and noise benches' folders, and writes small
PNG plots. Each plot's title names where its data came from.
"""
import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402
import model  # noqa: E402

CORNERS = ("tt", "ss_3v0_m20", "ff_3v6_85")
STYLE = {"tt": "C0", "ss_3v0_m20": "C1", "ff_3v6_85": "C3"}


def transistor_sweep(folder):
    paths = glob.glob(os.path.join(folder, "model_code*.txt"))
    if len(paths) != 1:
        raise model.ModelError(f"{folder}: expected one model_code*.txt, found {len(paths)}")
    code = int(os.path.basename(paths[0])[len("model_code"):-len(".txt")])
    rows = model.read_table(paths[0], ["charge", "held"])
    return code, [share * 100.0 for share, _ in rows], [held for _, held in rows]


def model_sweep(folder):
    rows = model.read_table(os.path.join(folder, "model_sweep_results.txt"),
                            ["code", "share", "held"])
    return [share * 100.0 for _, share, _ in rows], [held for *_, held in rows]


def deviation_pct(charges, helds):
    """Deviation from the least-squares line, in % of the 1 V full scale."""
    count = len(charges)
    mean_x = sum(charges) / count
    mean_y = sum(helds) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(charges, helds)) \
        / sum((x - mean_x) ** 2 for x in charges)
    return [100.0 * (y - mean_y - slope * (x - mean_x)) for x, y in zip(charges, helds)]


def plot_transfer(model_root, run, path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    for corner in CORNERS:
        folder = os.path.join(model_root, corner)
        code, charges, helds = transistor_sweep(folder)
        model_charges, model_helds = model_sweep(folder)
        upper.plot(charges, helds, "o", color=STYLE[corner], label=f"{corner}, code {code}")
        upper.plot(model_charges, model_helds, "-", color=STYLE[corner], linewidth=0.8)
        lower.plot(charges, deviation_pct(charges, helds), "o-", color=STYLE[corner])
    upper.set_ylabel("Held value (V)")
    upper.legend(fontsize=8, title="points: extracted nt_th, lines: model", title_fontsize=8)
    upper.set_title(f"Held value against charge at the trimmed code\n({run})", fontsize=9)
    lower.set_xlabel("Charge (pC)")
    lower.set_ylabel("Deviation (% FS)")
    lower.grid(alpha=0.3)
    upper.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_gain_code(model_root, run, path, work):
    figure, axis = plt.subplots(figsize=(5.5, 3.5))
    os.makedirs(work, exist_ok=True)
    binary = model.build_model(work)
    codes = list(range(32))
    for corner in CORNERS:
        parameters = os.path.join(model_root, corner, "model_parameters.txt")
        helds = model.run_model_sweep(work, binary, parameters, [(code, 0.8) for code in codes],
                                      f"gain_{corner}")
        gains = [1000.0 * held / 80.0 for _, held in helds]
        axis.plot(codes, gains, ".-", color=STYLE[corner], label=corner)
    axis.axhline(10.0, color="k", linewidth=0.6, linestyle="--")
    axis.set_xlabel("Trim code")
    axis.set_ylabel("Gain (mV/pC)")
    axis.set_title(f"Gain against code, model with block parameters\n({run})", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_waveform(spice_root, run, path):
    table = os.path.join(spice_root, "waveform", "tt", "waveform.txt")
    times, vectors = measure.real_vectors(table, ["v(out)", "vo", "in_d", "in_l"])
    nanoseconds = [1e9 * t for t in times]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.5), sharex=True)
    upper.plot(nanoseconds, vectors["in_d"], label="in_d")
    upper.plot(nanoseconds, vectors["in_l"], label="in_l")
    upper.set_ylabel("Input (V)")
    upper.legend(fontsize=8)
    lower.plot(nanoseconds, vectors["vo"], label="vo")
    lower.plot(nanoseconds, vectors["v(out)"], label="out")
    lower.set_ylabel("Output (V)")
    lower.set_xlabel("Time (ns)")
    lower.legend(fontsize=8)
    upper.set_title(f"Two full-scale crossings 25 ns apart, tt, extracted nt_th\n({run})",
                    fontsize=9)
    for axis in (upper, lower):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_noise(spice_root, run, path):
    figure, axis = plt.subplots(figsize=(5.5, 3.5))
    for name, label in (("noise_track.txt", "vo, tracking"), ("noise_hold.txt", "ADC capacitor, holding")):
        table = os.path.join(spice_root, "noise", "tt", name)
        frequencies, vectors = measure.real_vectors(table, ["onoise_spectrum"])
        axis.loglog(frequencies, [1e9 * v for v in vectors["onoise_spectrum"]], label=label)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Noise density (nV/rtHz)")
    axis.set_title(f"Noise density, .noise estimate, tt, extracted nt_th\n({run})",
                   fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model", required=True, help="the model bench's spec/model folder")
    parser.add_argument("--spice", required=True, help="the waveform and noise runs' spec folder")
    parser.add_argument("--model-run", required=True, help="the model bench run that made the sweeps")
    parser.add_argument("--spice-run", required=True, help="the waveform and noise run")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    try:
        plot_transfer(arguments.model, arguments.model_run,
                      os.path.join(arguments.out, "transfer.png"))
        plot_gain_code(arguments.model, arguments.model_run,
                       os.path.join(arguments.out, "gain_code.png"), "build/plots_model")
        plot_waveform(arguments.spice, arguments.spice_run,
                      os.path.join(arguments.out, "crossings.png"))
        plot_noise(arguments.spice, arguments.spice_run, os.path.join(arguments.out, "noise.png"))
    except (model.ModelError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
