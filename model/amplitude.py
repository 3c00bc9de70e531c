"""Spike count in the burst's first full window (20 to 30 ms) against burst
amplitude: the event model from 20 to 640 mV peak, floor(A/V0), and the
transistors at 80, 160 and 320 mV peak.

    python3 model/amplitude.py OUT [PNG]

OUT is the --out folder of `signoff sim signoff/culspike.toml model --corner tt`,
whose run left the model's parameters, the corner's header and the netlist.
"""
import os
import sys

import numpy as np

import blocks

MODEL_PEAKS = np.arange(20, 641, 10) * 1e-3
TRANSISTOR_PEAKS = (0.08, 0.16, 0.32)
TABLE_PEAKS = (0.02, 0.04, 0.08, 0.12, 0.16, 0.24, 0.32, 0.48, 0.64)
WINDOW = blocks.WINDOWS[0]


def corner_of(out):
    out = os.path.abspath(out)
    folder = os.path.join(out, "spec", "model", "tt")
    corner = blocks.Corner(folder=folder, header=os.path.join(folder, "header.spice"),
                           netlist=os.path.join(folder, "cells.spice"), vdd=float("nan"), name="tt")
    for path in (corner.header, corner.netlist):
        if not os.path.isfile(path):
            raise blocks.BenchError(f"{path}: no such file; run the model bench at tt into {out} first")
    settings = os.path.join(out, "spice")
    if not os.path.isfile(os.path.join(settings, ".spiceinit")):
        raise blocks.BenchError(f"{settings}/.spiceinit: no such file")
    os.environ["SPICE_USERINIT_DIR"] = settings
    with open(corner.header) as f:
        for line in f:
            if line.startswith(".param vdd="):
                corner.vdd = float(line.split("=", 1)[1])
    if not np.isfinite(corner.vdd):
        raise blocks.BenchError(f"{corner.header} sets no vdd")
    return corner


def model_count(params, peak):
    counts, _ = blocks.model_counts(params, peak)
    return counts[0]


def transistor_count(corner, peak):
    run = blocks.channel(corner, peak, name=f"amplitude_{peak * 1e3:.0f}mv")
    return blocks.transistor_counts(run, corner.vdd)[0]


def table(params, transistors):
    lines = ["| burst peak (mV) | model | floor(A/V0) | transistors |", "|---|---|---|---|"]
    for peak in sorted(set(TABLE_PEAKS) | set(transistors)):
        measured = transistors.get(peak, "")
        lines.append(f"| {peak * 1e3:.0f} | {model_count(params, peak)} | "
                     f"{blocks.floor_count(peak, params.v0)} | {measured} |")
    return "\n".join(lines) + "\n"


def plot(params, transistors, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    peaks_mv = MODEL_PEAKS * 1e3
    figure, axes = pyplot.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.step(peaks_mv, [model_count(params, peak) for peak in MODEL_PEAKS], where="mid",
              label="event model")
    axes.plot(peaks_mv, [blocks.floor_count(peak, params.v0) for peak in MODEL_PEAKS], ":",
              label=f"floor(A/V0), V0 = {params.v0 * 1e3:.1f} mV")
    axes.plot([peak * 1e3 for peak in transistors], list(transistors.values()), "o",
              label="transistors")
    axes.set_xlabel("burst peak A (mV)")
    axes.set_ylabel("spikes, 20 to 30 ms")
    axes.set_title("Spike count against burst amplitude, tt", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.text(0.99, 0.01, "model/amplitude.py", ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path)


def main(argv):
    if len(argv) not in (2, 3):
        raise blocks.BenchError("usage: amplitude.py OUT [PNG]")
    out = argv[1]
    png = argv[2] if len(argv) == 3 else os.path.join(blocks.ROOT, "doc", "amplitude.png")
    corner = corner_of(out)
    params = blocks.load_parameters(os.path.join(corner.folder, "model_parameters.json"))
    transistors = {peak: transistor_count(corner, peak) for peak in TRANSISTOR_PEAKS}
    text = table(params, transistors)
    with open(os.path.join(out, "amplitude.md"), "w") as f:
        f.write(text)
    plot(params, transistors, png)
    print(text, end="")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except blocks.BenchError as error:
        print(f"amplitude: {error}", file=sys.stderr)
        sys.exit(1)
