#!/usr/bin/env python3
"""Idle bench: calibrate once, then run the LO quiet and with supply ripple from the state at the LO start.

The calibration runs with the co-simulated logic up to the LO start and writes every node's
voltage there. A second ngspice process holds the logic's outputs at their calibrated levels,
starts every node from that state and runs the LO phase twice on one fixed time grid, quiet and
then rippled, so the two phases share the draw and their time points, and the numerical errors
cancel in their difference.

The nominal draw runs the quiet phase alone: the rows that the rippled phase serves are held on
the mismatch samples. A run with --at paired=1 (make refit) gets the rippled phase there too.
"""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

import measure

STANDARD = {"SEED", "CAP", "HBT", "VDD", "DIR", "CORNER", "HEADER", "PROCESS", "TEMP", "RES", "NETLIST"}
FAILURE = re.compile(r"^\s*(error|fatal)\b|can not be reused|mismatched XSPICE|unable to open", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
INTERNAL = re.compile(r"#[a-z]+\)$")
COST = re.compile(r"^Total iterations = (\d+)\s*\nTransient analysis time = (\S+)\s*$", re.MULTILINE)

LOGIC = os.path.join("build", "rtl", "gyrelle_cal.vvp")

# the logic's outputs, as the held stand-in names its levels
OUTPUTS = [f"dac_{channel}{bit}" for channel in "iq" for bit in range(5, -1, -1)] + [
    "swap", "strobe", "short_bb", "lo_en", "cal_done"]
CALIBRATED = {"short_bb": 0, "lo_en": 1, "cal_done": 1}

# Nodes that a source drives in the LO deck take no initial condition: a clamp
# against a source corrupts that source's current in the operating point.
DRIVEN = {"supply", "clkcal_source", "reset_source", "clk2x_source"} | {f"xdut.xcal.{name}_a" for name in OUTPUTS}


def deck_text(path, header, netlist, overrides, root=None):
    lines = open(path).read().replace("$ROOT", root or os.getcwd()).splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise measure.MeasurementError(f"{path} has no .end")
    params = [f".param {name}={value}" for name, value in overrides.items()]
    body = lines[1:ends[-1]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + params + [".end"]) + "\n"


def local_logic(text, folder, root=None):
    """The deck with d_cosim pointed at a copy of the compiled logic in the run folder.

    ngspice lowercases the whole deck, sim_args included, so an absolute path with a capital
    letter would name a file that does not exist. ngspice runs in the folder, so the bare
    lowercase name always serves.
    """
    source = os.path.join(root or os.getcwd(), LOGIC)
    pattern = re.compile(r'sim_args=\["' + re.escape(source) + r'"\]')
    text, count = pattern.subn('sim_args=["gyrelle_cal.vvp"]', text)
    if count == 0:
        raise measure.MeasurementError(f"the deck gives d_cosim no sim_args naming {source}")
    os.makedirs(folder, exist_ok=True)
    try:
        shutil.copyfile(source, os.path.join(folder, "gyrelle_cal.vvp"))
    except OSError as error:
        raise measure.MeasurementError(f"cannot copy the compiled logic: {error}")
    return text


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


def cost(output, count):
    """Newton iterations and seconds of each analysis, from the rusage lines the decks print
    after each run."""
    found = [(int(iterations), float(seconds)) for iterations, seconds in COST.findall(output)]
    if len(found) != count:
        raise measure.MeasurementError(f"expected {count} iteration counts in the log, found {len(found)}")
    return found


# state at the LO start

def read_state(path, time):
    """Node voltages at the last point of an ngspice binary raw file, which must be at `time`.

    Currents and device-internal nodes (m.NAME#body and the like) are left out: the LO deck's
    operating point finds the internal nodes from the clamped circuit nodes. Magic names the
    extracted core's unlabelled nodes with a trailing # (a_530_1160#), and those are circuit
    nodes: the switches' floating middle nodes among them have no DC path and must be set.
    """
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read the state file: {error}")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasurementError(f"{path}: not a binary raw file")
    lines = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            names = [entry.split("\t") for entry in lines[number + 1:]]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasurementError(f"{path}: no variable or point count")
    if fields.get("Flags") != "real" or len(names) != count or any(len(entry) < 4 for entry in names):
        raise measure.MeasurementError(f"{path}: expected {count} real variables")
    size = len(data) - marker - len("Binary:\n")
    if points < 1 or size != 8 * count * points:
        raise measure.MeasurementError(f"{path}: {size} bytes of values for {count} variables at {points} points")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len("Binary:\n"))
    last = values[-count:]
    if names[0][2] != "time" or abs(last[0] - time) > 1e-12:
        raise measure.MeasurementError(f"{path}: the last point is at {last[0]:g} s, not at {time:g} s")
    if not np.all(np.isfinite(last)):
        raise measure.MeasurementError(f"{path}: a value at the last point is not finite")
    state = {}
    for (_, _, name, kind), value in zip(names, last):
        if kind == "voltage" and name.startswith("v(") and not INTERNAL.search(name):
            state[name[2:-1]] = float(value)
    if not state:
        raise measure.MeasurementError(f"{path}: no node voltage")
    return state


def initial_conditions(state):
    return "".join(f".ic v({name})={value!r}\n" for name, value in sorted(state.items()) if name not in DRIVEN)


def held_levels(state, vdd):
    """Each output of the logic as 0 or 1, as its bridge drove it at the LO start."""
    levels = {}
    for name in OUTPUTS:
        node = f"xdut.xcal.{name}_a"
        if node not in state:
            raise measure.MeasurementError(f"the state has no node {node}")
        level = state[node] / vdd
        if min(abs(level), abs(level - 1)) > 0.01:
            raise measure.MeasurementError(f"{name} was switching at the LO start ({state[node]:.3f} V)")
        levels[name] = int(round(level))
    for name, wanted in CALIBRATED.items():
        if levels[name] != wanted:
            raise measure.MeasurementError(f"{name} is {levels[name]} at the LO start: the calibration had not ended")
    return levels


def trim_codes(levels):
    return [sum(levels[f"dac_{channel}{bit}"] << bit for bit in range(6)) for channel in "iq"]


def main(argv):
    bench = argv[1]
    environment = os.environ
    try:
        run_dir, header, netlist = (environment[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST"))
    except KeyError as error:
        print(f"{bench}: {error} is not set; this runs under signoff as a command bench", file=sys.stderr)
        return 1
    # parameters that the run moves (--at), which must override the decks' own
    moved = {key[len("SIGNOFF_"):].lower(): value for key, value in environment.items()
             if key.startswith("SIGNOFF_") and key[len("SIGNOFF_"):] not in STANDARD}
    seed = environment.get("SIGNOFF_SEED")
    if seed is None:
        print(f"{bench}: SIGNOFF_SEED is not set; this runs under signoff as a command bench", file=sys.stderr)
        return 1
    paired = float(moved.pop("paired", "0") or "0") != 0
    rippled = bool(seed.strip()) or paired
    # --at ripple=X sets the rippled phase's amplitude; the calibration and the quiet phase have none
    lo_moved = dict(moved)
    if "ripple" in lo_moved:
        lo_moved["ripple_on"] = lo_moved.pop("ripple")
    try:
        printed = run_pair(bench, run_dir, header, netlist, {**moved, "ripple": "0"},
                           {**lo_moved, "rippled_phase": int(rippled)})
    except (OSError, measure.MeasurementError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for line in printed:
        print(line)
    return measure.main([bench if rippled else f"{bench}_quiet", "--dir", run_dir])


def run_pair(bench, run_dir, header, netlist, calibration_overrides, lo_overrides):
    """Both processes; returns the lines to print before the measured figures."""
    figures, calibration_cost, state, levels = calibrate(
        bench, os.path.join(run_dir, "calibration"), header, netlist, calibration_overrides)
    tables, costs = lo_phases(bench, os.path.join(run_dir, "lo"), header, netlist, state, levels, lo_overrides)
    time = tables["quiet"]["time"]
    span_us = (time[-1] - time[0]) * 1e6
    lines = figures + [f"calibration_iterations = {calibration_cost[0]}", f"calibration_seconds = {calibration_cost[1]:.1f}"]
    for phase, (iterations, seconds) in costs.items():
        lines += [f"{phase}_iterations = {iterations}", f"{phase}_iterations_per_us = {iterations / span_us:.6g}",
                  f"{phase}_seconds = {seconds:.1f}"]
    return lines


def calibrate(bench, folder, header, netlist, overrides):
    """The calibration run: its printed figures, its iterations and seconds, the state at the LO
    start and the logic's levels there."""
    text = local_logic(deck_text(f"benches/{bench}.sp", header, netlist, overrides), folder)
    output = simulate(folder, text)
    figures = [line.strip() for line in output.splitlines() if FIGURE.match(line.strip())]
    if not figures:
        raise measure.MeasurementError("the calibration printed no figure")
    (spent,) = cost(output, 1)
    params = measure.read_params(os.path.join(folder, "calibration.params"))
    raw = os.path.join(folder, "state.raw")
    state = read_state(raw, params["t_lo"])
    # The whole calibration's waveforms are over 100 MB a run; the state is kept as text.
    os.remove(raw)
    levels = held_levels(state, params["vdd"])
    printed_codes = [int(float(line.split(" = ")[1])) for line in figures if line.startswith("trim_code = ")]
    if printed_codes != trim_codes(levels):
        raise measure.MeasurementError(f"trim codes {printed_codes} printed, {trim_codes(levels)} held")
    return figures, spent, state, levels


def lo_phases(bench, folder, header, netlist, state, levels, overrides):
    """The LO deck from the state: the tables of its phases and the iterations and seconds of each."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "state.ic"), "w") as handle:
        handle.write(initial_conditions(state))
    held = {f"held_{name}": level for name, level in levels.items()}
    output = simulate(folder, deck_text(f"benches/{bench}_lo.sp", header, netlist, {**held, **overrides}))
    phases = ["quiet", "ripple"][:1 + int(overrides["rippled_phase"])]
    costs = dict(zip(phases, cost(output, len(phases))))
    tables = {phase: measure.read_table(os.path.join(folder, f"{bench}_{phase}.dat")) for phase in phases}
    check_restart(tables["quiet"], state)
    return tables, costs


def check_restart(table, state, tolerance=1e-6):
    """The LO phase must start from the calibration's outputs: a node the initial conditions
    missed would start elsewhere."""
    for name in ("outip", "outin", "outqp", "outqn"):
        start = measure.column(table, f"v({name})")[0]
        if abs(start - state[name]) > tolerance:
            raise measure.MeasurementError(f"{name} restarts at {start:.6f} V, not at {state[name]:.6f} V")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
