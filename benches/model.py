#!/usr/bin/env python3
"""Model bench: block decks at the corner, the model's figures, and the transistor gain beside them."""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np

import measure
from model import offset, parameters, receiver
from pair import simulate

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+(.+)$")
CELL_INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/circuits/(\w+)\.spice\s*$", re.IGNORECASE)

# The model's own fixed-seed draws of the mismatch, apart from the seeds of
# the specification's samples.
SEEDS = (101, 102, 103, 104)


class BenchError(Exception):
    pass


def deck_text(path, header, netlist_cells):
    """A deck on the run's header and netlist, without its own copies of the cells."""
    lines = open(path).read().splitlines()
    body = [line.replace("$ROOT", os.getcwd()) for line in lines[1:]
            if not (CELL_INCLUDE.match(line) and CELL_INCLUDE.match(line).group(1) in netlist_cells)]
    return "\n".join([lines[0], f".include {header}", f".include {os.environ['SIGNOFF_NETLIST']}"] + body) + "\n"


def mismatch_header(header, folder, seed):
    """The run's header with mismatch on and another seed."""
    text = open(header).read()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, seeded = re.subn(r"^\.option seed=\S+\s*$", f".option seed={seed}", text, flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise BenchError(f"{header} has no single MC_MM_SWITCH or seed line to change")
    path = os.path.join(folder, f"header_seed{seed}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def figures(output):
    """Every "name = value" line of a run with numbers only, as lists of floats."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            values = [float(field) for field in match.group(2).split()]
        except ValueError:
            continue
        found.setdefault(match.group(1), []).append(values)
    return found


def run(deck, folder, header, cells):
    os.makedirs(folder, exist_ok=True)
    try:
        output = simulate(folder, deck_text(f"benches/{deck}.sp", header, cells))
    except measure.MeasurementError as error:
        raise BenchError(str(error))
    return figures(output)


def scalar(found, name, deck):
    if name not in found or len(found[name][0]) != 1 or not math.isfinite(found[name][0][0]):
        raise BenchError(f"{deck} printed no {name}")
    return found[name][0][0]


def curve(found, name, deck):
    rows = found.get(name, [])
    if len(rows) < 3 or any(len(row) != 2 or not all(map(math.isfinite, row)) for row in rows):
        raise BenchError(f"{deck} printed no usable {name} curve")
    rows.sort()
    return [row[0] for row in rows], [row[1] for row in rows]


def measure_blocks(folder, header, cells):
    """Every parameter of the model, each with the deck that gave it."""
    values, sources = {}, {}

    def take(deck, names, found):
        for name, key in names.items():
            values[key] = scalar(found, name, deck)
            sources[key] = f"benches/{deck}.sp"

    take("core", {name: name for name in ("switch_pair_ohm", "path_pf", "path_pole_mhz", "edge_ps")},
         run("core", os.path.join(folder, "core"), header, cells))
    found = run("model_rf", os.path.join(folder, "model_rf"), header, cells)
    take("model_rf", {"coupling_pf": "coupling_pf", "rf_shunt_pf": "rf_shunt_pf", "port_shunt_pf": "port_shunt_pf"},
         found)
    values["pair_curve_v"], values["pair_curve_ohm"] = curve(found, "pair_curve", "model_rf")
    sources["pair_curve_v"] = sources["pair_curve_ohm"] = "benches/model_rf.sp"
    found = run("model_tia", os.path.join(folder, "model_tia"), header, cells)
    take("model_tia", {name: name for name in ("rin_ohm", "cc_pf", "rf_ohm", "cf_pf")}, found)
    values["tia_curve_v"], values["tia_curve_gain"] = curve(found, "tia_curve", "model_tia")
    sources["tia_curve_v"] = sources["tia_curve_gain"] = "benches/model_tia.sp"
    take("tia_ac", {name: name for name in ("tia_gain_db", "tia_pole_mhz", "tia_highpass_khz")},
         run("tia_ac", os.path.join(folder, "tia_ac"), header, cells))
    take("tia_loop", {"loop_gain_db": "loop_gain_db"}, run("tia_loop", os.path.join(folder, "tia_loop"), header, cells))
    take("dac", {"dac_step_mv": "dac_step_mv", "dac_dnl_mid_lsb": "dac_dnl_nominal_lsb"},
         run("dac", os.path.join(folder, "dac"), header, cells))

    # mismatch draws
    draws = {"start": [], "dnl": [], "comparator": []}
    for seed in SEEDS:
        seeded = mismatch_header(header, folder, seed)
        found = run("model_offset", os.path.join(folder, f"model_offset_seed{seed}"), seeded, cells)
        draws["start"].append(scalar(found, "mid_code_offset_mv", "model_offset"))
        draws["dnl"].append(scalar(found, "mid_code_dnl_lsb", "model_offset"))
        found = run("comparator", os.path.join(folder, f"comparator_seed{seed}"), seeded, cells)
        draws["comparator"].append(scalar(found, "comparator_offset_mv", "comparator"))
    seeds = ", ".join(map(str, SEEDS))
    for name, key, unit in (("start", "start_offset", "mv"), ("dnl", "dac_dnl_mid", "lsb"),
                            ("comparator", "comparator_offset", "mv")):
        deck = "benches/comparator.sp" if name == "comparator" else "benches/model_offset.sp"
        values[f"{key}_mean_{unit}"] = float(np.mean(draws[name]))
        values[f"{key}_sigma_{unit}"] = float(np.std(draws[name], ddof=1))
        values[f"{key}_draws_{unit}"] = draws[name]
        for suffix in ("mean", "sigma", "draws"):
            sources[f"{key}_{suffix}_{unit}"] = f"{deck}, mismatch seeds {seeds}"
    return values, sources


def transistor_gain(folder, header, cells):
    """The uncalibrated whole-receiver run and its measurement."""
    if not os.path.exists("benches/model_gain.sp"):
        raise BenchError("benches/model_gain.sp is not in the tree")
    entry = getattr(measure, "BENCHES", {}).get("model_gain")
    if entry is None:
        raise BenchError("benches/measure.py has no model_gain measurement")
    run("model_gain", folder, header, cells)
    function, files, parameter_file = entry
    try:
        params = measure.read_params(os.path.join(folder, f"{parameter_file}.params"))
        tables = {name: measure.read_table(os.path.join(folder, f"{name}.dat")) for name in files}
        listed = function(tables, params)
        cost = measure.costs("model_gain", folder)
    except (measure.MeasurementError, KeyError) as error:
        raise BenchError(f"model_gain: {error}")
    # The model adds one LO offset shift to every draw, so it takes the channel
    # whose shift is larger (Q at tt, -4.6 mV against +3.3 mV on I).
    printed = {}
    for name, value in listed:
        if name == "lo_offset_shift_mv" and name in printed:
            value = max(printed[name], value, key=abs)
        printed[name] = value if name == "lo_offset_shift_mv" else printed.get(name, value)
    for name in ("transistor_gain_i_db", "lo_offset_shift_mv"):
        if name not in printed or not math.isfinite(printed[name]):
            raise BenchError(f"model_gain printed no {name}")
    return printed, cost


def run_label():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "no commit"
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    seed = os.environ.get("SIGNOFF_SEED") or "none (nominal draw)"
    return f"model bench at {corner}, mismatch seed {seed}, commit {commit}"


def main():
    try:
        folder, header, netlist = (os.environ[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST"))
    except KeyError as error:
        print(f"model: {error} is not set; this runs under signoff as a command bench", file=sys.stderr)
        return 1
    cells = set(re.findall(r"^\.subckt\s+(\S+)", open(netlist).read(), flags=re.MULTILINE | re.IGNORECASE))
    figures_out = []
    status = 0
    try:
        values, sources = measure_blocks(folder, header, cells)
        values["gate_swing_v"] = float(os.environ["SIGNOFF_VDD"])
        sources["gate_swing_v"] = "the corner's supply"
        values["f_lo_hz"] = 450e6
        sources["f_lo_hz"] = "LO of benches/core.sp and benches/model_gain.sp"
        values["amplifier_gain_db"], values["amplifier_pole_hz"] = receiver.fit_amplifier(values)
        sources["amplifier_gain_db"] = sources["amplifier_pole_hz"] = "fitted to tia_gain_db and tia_pole_mhz"
        try:
            printed, cost = transistor_gain(os.path.join(folder, "model_gain"), header, cells)
            values["lo_offset_shift_mv"] = printed["lo_offset_shift_mv"]
            sources["lo_offset_shift_mv"] = "benches/model_gain.sp"
        except BenchError as error:
            print(f"model: {error}", file=sys.stderr)
            printed, status = None, 1
            values["lo_offset_shift_mv"] = 0.0
            sources["lo_offset_shift_mv"] = "missing: the transistor run failed"
        values["run"] = run_label()
        sources["run"] = "the run that measured these"
        parameters.save(os.path.join(folder, "parameters.json"), values, sources)
        parameters.check(values)
    except (BenchError, ValueError, OSError, parameters.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    gain = float(receiver.gain_db(2e6, values)[0])
    residual = offset.residual_offsets(values)
    figures_out += [("gain_db", gain),
                    ("rejection_40mhz_db", receiver.rejection_db(values)),
                    ("tia_model_gain_db", float(20 * np.log10(abs(receiver.tia_gain(2e6, values))))),
                    ("tia_model_pole_mhz", receiver.tia_pole_hz(values, values["amplifier_pole_hz"]) / 1e6),
                    ("blocker_drop_40mhz_db", float(receiver.blocked_gain_drop_db(-3, 40e6, values))),
                    ("residual_offset_p999_mv", offset.percentile_magnitude(residual)),
                    ("residual_offset_sigma_mv", float(np.std(residual)))]
    try:
        figures_out.append(("oob_b1db_dbm", receiver.oob_b1db_dbm(40e6, values)))
    except ValueError as error:
        print(f"model: OOB B1dB: {error}", file=sys.stderr)
        status = 1
    if printed is not None:
        figures_out += [("transistor_gain_db", printed["transistor_gain_i_db"]),
                        ("gain_error_db", gain - printed["transistor_gain_i_db"]),
                        ("lo_offset_shift_mv", printed["lo_offset_shift_mv"])]
        figures_out += cost
    for name in ("switch_pair_ohm", "edge_ps", "path_pf", "coupling_pf", "rf_shunt_pf", "rin_ohm", "cc_pf", "rf_ohm", "cf_pf",
                 "loop_gain_db", "tia_gain_db", "tia_pole_mhz", "dac_step_mv", "dac_dnl_mid_mean_lsb",
                 "dac_dnl_mid_sigma_lsb", "start_offset_sigma_mv", "comparator_offset_mean_mv",
                 "comparator_offset_sigma_mv"):
        figures_out.append((name, values[name]))
    figures_out += [("pair_overdrive_v", receiver.pair_overdrive(values)),
                    ("amplifier_gain_db", values["amplifier_gain_db"]),
                    ("amplifier_pole_mhz", values["amplifier_pole_hz"] / 1e6)]

    for name, value in figures_out:
        if not math.isfinite(value):
            print(f"model: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
