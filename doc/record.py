#!/usr/bin/env python3
"""Copy the figures of one sign-off run into doc/records/, and the model's tt parameters into
model/data/, for the datasheet and its plots.

usage: record.py PROJECT_ROOT_OF_THE_RUN "CI run of commit ABC1234 (date, wall and CPU minutes)"
"""

import csv
import os
import re
import shutil
import sys

RECORDS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "records")
MODEL_PARAMETERS = os.path.join(os.path.dirname(RECORDS), "..", "model", "data", "parameters_tt.json")
CONFIGURATIONS = ("gyrelle", "gyrelle_core")
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


def nominal_figures(spec):
    """Every 'name = value' line that a nominal run printed, by bench and corner."""
    rows = []
    for bench in sorted(os.listdir(spec)):
        for corner in CORNERS:
            # a deck's own lines, its post script's, or a command bench's
            for log in ("run.log", "post.log", "command.log"):
                path = os.path.join(spec, bench, corner, log)
                if not os.path.isfile(path):
                    continue
                with open(path, errors="replace") as handle:
                    for line in handle:
                        match = FIGURE.match(line.strip())
                        if match:
                            rows.append((bench, corner, match.group(1), match.group(2)))
    return rows


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    root, run = argv[1], argv[2]
    os.makedirs(RECORDS, exist_ok=True)
    figures = []
    for name in CONFIGURATIONS:
        spec = os.path.join(root, "build", "signoff", name, "spec")
        values = os.path.join(spec, "values.csv")
        if not os.path.isfile(values):
            print(f"record: {values} is missing", file=sys.stderr)
            return 1
        shutil.copyfile(values, os.path.join(RECORDS, f"{name}_values.csv"))
        figures += [(name,) + row for row in nominal_figures(spec)]
    model = os.path.join(root, "build", "signoff", "gyrelle", "spec", "model", "tt", "parameters.json")
    if not os.path.isfile(model):
        print(f"record: {model} is missing", file=sys.stderr)
        return 1
    shutil.copyfile(model, MODEL_PARAMETERS)
    with open(os.path.join(RECORDS, "figures.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("configuration", "bench", "corner", "figure", "value"))
        writer.writerows(figures)
    with open(os.path.join(RECORDS, "run.txt"), "w") as handle:
        handle.write(run + "\n")
        handle.write("Written by doc/record.py: the values tables, the figures of the nominal runs and the\n"
                     "model's tt parameters (model/data/parameters_tt.json) are copies from that run.\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
