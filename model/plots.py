"""Datasheet curves of the model from a recorded parameter file, with the transistor points beside them."""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import offset, parameters, receiver

COLUMNS = ["figure", "corner", "seed", "offset_mhz", "blocker_dbm", "value", "source"]
BLOCKER_OFFSETS = (20e6, 40e6, 80e6)


def read_points(path):
    """Transistor points: gain_db, gain_drop_db or residual_offset_mv, each with its run."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns must be {', '.join(COLUMNS)}")
        rows = list(reader)
    for row in rows:
        for name in ("offset_mhz", "blocker_dbm", "value"):
            row[name] = float(row[name]) if row[name] else None
    return rows


def finish(figure, axes, run, path):
    # the legend goes under the axes, since the sources make long labels
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(0, -0.2), frameon=False,
                         title=f"model parameters: {run}", title_fontsize=6)
    figure.savefig(path, dpi=110, bbox_inches="tight")
    plt.close(figure)


def gain_plot(values, points, run, path):
    offsets = np.logspace(5, 8, 121)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.semilogx(offsets / 1e6, receiver.gain_db(offsets, values), label="model, I output")
    for row in points:
        if row["figure"] == "gain_db":
            axes.plot(row["offset_mhz"], row["value"], "o", label=f"transistor, {row['corner']}: {row['source']}")
    axes.set_xlabel("offset from the LO (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain, incident volts to I output", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    finish(figure, axes, run, path)


def blocker_plot(values, points, run, path):
    powers = np.arange(-25, 10.25, 0.5)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    colors = {}
    for blocker in BLOCKER_OFFSETS:
        drops = receiver.blocker_sweep(powers, blocker, values)
        line, = axes.plot(powers, drops, label=f"model, {blocker / 1e6:g} MHz")
        colors[blocker / 1e6] = line.get_color()
        try:
            b1db = receiver.oob_b1db_dbm(blocker, values)
            axes.plot(b1db, 1.0, "x", color=line.get_color())
            line.set_label(f"model, {blocker / 1e6:g} MHz, OOB B1dB {b1db:.1f} dBm")
        except ValueError:
            pass
    for row in points:
        if row["figure"] == "gain_drop_db":
            axes.plot(row["blocker_dbm"], row["value"], "o" if row["corner"] == "tt" else "s",
                      color=colors.get(row["offset_mhz"], "k"),
                      label=f"transistor, {row['offset_mhz']:g} MHz, {row['corner']}: {row['source']}")
    axes.axhline(1.0, color="0.5", linewidth=0.5)
    axes.set_xlabel("blocker power (dBm)")
    axes.set_ylabel("gain drop at 2 MHz (dB)")
    axes.set_title("Gain drop against blocker power, OOB B1dB marked", fontsize=9)
    axes.grid(True, alpha=0.3)
    finish(figure, axes, run, path)


def offset_plot(values, points, run, path):
    residual = offset.residual_offsets(values)
    figure, axes = plt.subplots(figsize=(5, 3.2))
    axes.hist(residual, bins=80, color="0.6", label=f"model, {len(residual)} seeded draws")
    p999 = offset.percentile_magnitude(residual)
    axes.axvline(p999, color="C1", linewidth=0.8, label=f"99.9% of |offset|: {p999:.2f} mV")
    axes.axvline(-p999, color="C1", linewidth=0.8)
    for row in points:
        if row["figure"] == "residual_offset_mv":
            axes.plot(row["value"], 0, "o", clip_on=False,
                      label=f"transistor, {row['corner']} seed {row['seed']}: {row['source']}")
    axes.set_xlabel("residual output offset, LO running (mV)")
    axes.set_ylabel("draws")
    axes.set_title("Residual offset after calibration", fontsize=9)
    finish(figure, axes, run, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters")
    parser.add_argument("points")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)
    try:
        values = parameters.load(arguments.parameters)
        points = read_points(arguments.points)
    except (parameters.ParameterError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    run = values.get("run", os.path.basename(arguments.parameters))
    gain_plot(values, points, run, os.path.join(arguments.out, "model_gain.png"))
    blocker_plot(values, points, run, os.path.join(arguments.out, "model_blocker.png"))
    offset_plot(values, points, run, os.path.join(arguments.out, "model_offset.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
