"""Datasheet curves"""
import argparse
import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read_columns(path, count):
    """Read whitespace columns written by ngspice's wrdata."""
    if not os.path.isfile(path):
        sys.exit(f"plots: {path} is missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < count:
                sys.exit(f"plots: {path} line {number} has {len(fields)} columns")
            try:
                rows.append([float(value) for value in fields[:count]])
            except ValueError:
                sys.exit(f"plots: {path} line {number} is not numeric")
    if len(rows) < 3:
        sys.exit(f"plots: {path} has only {len(rows)} rows")
    return rows


def s22_db(real, imaginary, reference=50.0):
    numerator = math.hypot(real - reference, imaginary)
    denominator = math.hypot(real + reference, imaginary)
    return 20.0 * math.log10(numerator / denominator)


def first_crossing(rows):
    """Time of the first crossing of the middle level."""
    values = [row[1] for row in rows]
    middle = (max(values) + min(values)) / 2
    for previous, current in zip(rows, rows[1:]):
        if (previous[1] - middle) * (current[1] - middle) < 0:
            fraction = (middle - previous[1]) / (current[1] - previous[1])
            return previous[0] + fraction * (current[0] - previous[0])
    sys.exit("plots: the waveform never crosses its middle level")


def far_end(folder, picture, label):
    """Far-end voltage of the transistors and of the model on the same stream."""
    transistor = read_columns(os.path.join(folder, "far_transistor.txt"), 2)
    model = read_columns(os.path.join(folder, "far_model.txt"), 2)
    start, stop = 2e-9 + 20 * 0.8e-9, 2e-9 + 50 * 0.8e-9

    # Align the model's first edge with the transistors', because the model has no delay
    shift = first_crossing(transistor) - first_crossing(model)
    model = [[row[0] + shift, row[1]] for row in model]
    figure, axes = plt.subplots(figsize=(7.5, 3.2), dpi=100)
    curves = ((transistor, "transistors, extracted core", "-"),
              (model, f"Verilog-A model, {1e12 * shift:.0f} ps later", "--"))
    for rows, name, style in curves:
        times = [1e9 * row[0] for row in rows if start <= row[0] <= stop]
        values = [row[1] for row in rows if start <= row[0] <= stop]
        axes.plot(times, values, style, linewidth=1.2, label=name)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("far-end voltage (V)")
    axes.set_title(f"PRBS7 at 1.25 Gb/s into the line, {label}")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"plots: wrote {picture}")


def return_loss(folders, picture):
    """Worst-case |S22| of both data states at each corner."""
    figure, axes = plt.subplots(figsize=(7.5, 3.6), dpi=100)
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, entry in enumerate(folders):
        corner, folder = entry.split("=", 1)
        for state, style in (("zero", "-"), ("one", "--")):
            rows = read_columns(os.path.join(folder, f"z_{state}.txt"), 3)
            frequencies = [row[0] / 1e6 for row in rows]
            values = [s22_db(row[1], row[2]) for row in rows]
            axes.semilogx(frequencies, values, style, color=colours[index % len(colours)],
                          linewidth=1.1, label=f"{corner}, {state}")
    axes.axhline(-12.0, color="black", linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("|S22| (dB)")
    axes.set_title("|S22| at the package side of the bond wire, calibrated code")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(ncol=4, fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(picture)
    print(f"plots: wrote {picture}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet curves")
    parser.add_argument("--model", help="model bench run folder with far_transistor.txt and far_model.txt")
    parser.add_argument("--label", default="tt")
    parser.add_argument("--s22", nargs="*", default=[], help="CORNER=FOLDER of s22 bench runs")
    parser.add_argument("--out", required=True, help="folder for the pictures")
    arguments = parser.parse_args()
    os.makedirs(arguments.out, exist_ok=True)
    if arguments.model:
        far_end(arguments.model, os.path.join(arguments.out, "far_end.png"), arguments.label)
    if arguments.s22:
        return_loss(arguments.s22, os.path.join(arguments.out, "s22.png"))


if __name__ == "__main__":
    main()
