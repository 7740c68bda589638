#!/usr/bin/env python3
"""Run a deck twice on one mismatch draw, without and with its supply ripple, then measure the pair.

The nominal draw runs without ripple alone: the rows that the rippled run serves are held on
the mismatch samples, so its figures at the nominal draw would be judged nowhere. A run with
--at paired=1 (make refit) gets the pair on the nominal draw too.

ngspice cannot rerun the calibration logic after a reset (Icarus refuses a second run of the same
compiled design in one process), so the two runs are two processes on the same header and netlist,
which give them the same mismatch draw.
"""

import os
import re
import subprocess
import sys

import measure

STANDARD = {"SEED", "CAP", "HBT", "VDD", "DIR", "CORNER", "HEADER", "PROCESS", "TEMP", "RES", "NETLIST"}
FAILURE = re.compile(r"^\s*(error|fatal)\b|can not be reused|mismatched XSPICE", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def deck_text(path, header, netlist, overrides):
    lines = open(path).read().replace("$ROOT", os.getcwd()).splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise measure.MeasurementError(f"{path} has no .end")
    params = [f".param {name}={value}" for name, value in overrides.items()]
    body = lines[1:ends[-1]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + params + [".end"]) + "\n"


def simulate(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = open(os.path.join(folder, "run.log")).read()
    failed = FAILURE.search(output)
    if result.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {result.returncode}"
        raise measure.MeasurementError(f"ngspice failed in {folder}: {reason}")
    return output


def main(argv):
    bench = argv[1]
    environment = os.environ
    try:
        run_dir, header, netlist = (environment[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST"))
    except KeyError as error:
        print(f"{bench}: {error} is not set; this runs under signoff as a command bench", file=sys.stderr)
        return 1
    # parameters that the run moves (--at), which must override the deck's own
    moved = {key[len("SIGNOFF_"):].lower(): value for key, value in environment.items()
             if key.startswith("SIGNOFF_") and key[len("SIGNOFF_"):] not in STANDARD}
    seed = environment.get("SIGNOFF_SEED")
    if seed is None:
        print(f"{bench}: SIGNOFF_SEED is not set; this runs under signoff as a command bench", file=sys.stderr)
        return 1
    paired = float(moved.pop("paired", "0") or "0") != 0
    runs = [("quiet", {**moved, "ripple": "0"})]
    if seed.strip() or paired:
        runs.append(("ripple", moved))
    try:
        outputs = {}
        for run, overrides in runs:
            text = deck_text(f"benches/{bench}.sp", header, netlist, overrides)
            outputs[run] = simulate(os.path.join(run_dir, run), text)
    except (OSError, measure.MeasurementError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1

    # The deck's own figures come before the ripple starts, so both runs must print the
    # same ones: a different draw or calibration would show here.
    figures = {run: [line.strip() for line in output.splitlines() if FIGURE.match(line.strip())]
               for run, output in outputs.items()}
    if not figures["quiet"]:
        print(f"{bench}: the quiet run printed no figure", file=sys.stderr)
        return 1
    if figures["quiet"] != figures.get("ripple", figures["quiet"]):
        print(f"{bench}: the quiet and rippled runs differ before the ripple: "
              f"{figures['quiet']} against {figures['ripple']}", file=sys.stderr)
        return 1
    for line in figures["quiet"]:
        print(line)
    return measure.main([bench if len(runs) == 2 else f"{bench}_quiet", "--dir", run_dir])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
