#!/usr/bin/env python3
"""Write the datasheet's tables of characteristics from a recorded sign-off run."""

import csv
import math
import os
import sys

RECORDS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "records")

EXTRACTED = "extracted core"
SCHEMATIC = "schematic"
MODEL = "model"
LOGIC = "RTL"
ROUTED = "routed"

# parameter, sign-off row, conditions, limit, source
ELECTRICAL = [
    ("Conversion gain, I and Q", "function_corners", "2 MHz offset, incident voltage to the output", "at least 20 dB", EXTRACTED),
    ("Out-of-band rejection", "out_of_band_rejection", "40 MHz against 2 MHz offset, I output", "at least 20 dB", EXTRACTED),
    ("Gain drop under a blocker", "blocker_gain_drop", "-3 dBm at 40 MHz offset", "at most 1 dB", EXTRACTED),
    ("Out-of-band 1 dB blocking point", "model.oob_b1db_dbm", "blocker at 40 MHz offset", "at least -3 dBm", MODEL),
    ("Residual offset after calibration", "residual_offset", "LO running, port terminated, five seeds", "at most 6 mV", EXTRACTED),
    ("Offset before calibration", "initial_offset", "mid code, five seeds", "reported", EXTRACTED),
    ("Calibration time", "calibration_time", "RST_N release to CAL_DONE, 10 MHz CLKCAL", "at most 8 us", EXTRACTED),
    ("Residual offset after a power-up", "powerup_residual_offset", "20 us ramp from 0 V, 5 us reset, LO running", "at most 6 mV", EXTRACTED),
    ("Supply rejection", "supply_rejection", "10 mV at 2 MHz on VDD, each channel, five seeds", "at least 40 dB", EXTRACTED),
    ("Supply power", "power", "LO running, after calibration, tt", "at most 24 mW", EXTRACTED),
    ("Noise figure, estimate", "noise_figure", "double sideband, from .noise", "at most 12 dB (stretch)", EXTRACTED),
    ("Image rejection", "image_rejection", "I and Q gain and phase, five seeds at tt", "at least 30 dB (stretch)", EXTRACTED),
    ("Model gain less transistor gain", "model_agreement", "2 MHz offset, I output, no calibration", "-1 to 1 dB", MODEL),
]

# units of the figures taken from the benches' own lines
PRINTED_UNITS = {"model.oob_b1db_dbm": "dBm"}

BLOCKS = [
    ("I/Q phase error of the divider", "lo_quadrature", "450 MHz LO", "at most 2 deg", EXTRACTED),
    ("Switch pair resistance", "switch_resistance", "both gates high", "at most 25 ohm", EXTRACTED),
    ("Slowest gate-line edge", "lo_edges", "10 to 90%, from the divider", "at most 80 ps", EXTRACTED),
    ("Slowest gate-line edge, core alone", "core_edges", "real TIA and bias loads", "at most 80 ps", EXTRACTED),
    ("TIA phase margin", "tia_stability", "differential loop, loaded", "at least 45 deg", SCHEMATIC),
    ("TIA common-mode feedback margin", "tia_common_mode_stability", "broken at the tail gate", "at least 45 deg", SCHEMATIC),
    ("TIA loop gain", "tia_loop_gain", "1 kHz", "at least 40 dB", SCHEMATIC),
    ("TIA output common-mode ripple", "tia_common_mode_ripple", "10 mV at 2 MHz on VDD", "at most 1 mV", SCHEMATIC),
    ("DAC step", "dac_step", "at the TIA output", "1.35 to 1.65 mV", SCHEMATIC),
    ("DAC mid-code DNL", "dac_mid_code_dnl", "code 31 to 32, five seeds at tt", "within 0.5 LSB", SCHEMATIC),
    ("Comparator offset, sigma", "comparator_offset", "six seeds at tt", "at most 6 mV", SCHEMATIC),
    ("Comparator decision time", "comparator_speed", "1 mV input", "at most 20 ns", SCHEMATIC),
    ("Start-up current ratio", "startup", "20 us supply ramp, reset held", "0.9 to 1.1", EXTRACTED),
    ("DAC current at the end of reset", "dac_bias_settling", "50 ns to 100 us ramps from 0 V, 2 us dip", "0.99 to 1.01", EXTRACTED),
    ("Calibration logic testbench", "logic_bench", "failures and unknown outputs", "0", LOGIC),
    ("Routed logic, violations", "logic_route", "DRC and antenna after detailed route", "0", ROUTED),
    ("Routed logic, setup slack", "logic_setup_slack", "slow and fast corners, 5% derate", "at least 0 ns", ROUTED),
    ("Routed logic, hold slack", "logic_hold_slack", "slow and fast corners, 5% derate", "at least 0 ns", ROUTED),
]


def read_values(paths):
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise ValueError(f"{path}: not a sign-off values table")
            for line in reader:
                if line["value"] == "":
                    continue
                values.setdefault(line["row"], []).append((line["where"], float(line["value"]), line["unit"]))
    return values


def read_figures(path):
    figures = {}
    with open(path, newline="") as handle:
        for line in csv.DictReader(handle):
            key = (line["bench"], line["corner"], line["figure"])
            figures.setdefault(key, []).append(float(line["value"]))
    return figures


def power_table(figures):
    """Supply power at tt by block, from the block benches and the whole receiver."""
    def one(bench, name):
        try:
            return figures[(bench, "tt", name)][0]
        except KeyError:
            raise KeyError(f"the recorded run has no {bench}.{name} at tt")
    total = one("idle", "power_mw")
    lo_path = one("lo_path", "lo_power_mw")
    tias = 2 * one("tia_ac", "tia_power_mw")
    rows = [("LO path: divider, pre-drivers and last stage", "lo_path", lo_path),
            ("TIAs with common-mode feedback, both channels", "tia_ac, twice one channel", tias),
            ("Bias, DACs, comparators and logic buffers", "the total less the rows above", total - lo_path - tias),
            ("Total, LO running after calibration", "idle", total)]
    header = ("Block", "Power (mW)", "From")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *[(a, number(c), b) for a, b, c in rows])]
    rule = "  ".join("=" * width for width in widths)
    text = ["Power at tt", "~~~~~~~~~~~", "", rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(w) for cell, w in zip((a, number(c), b), widths)).rstrip() for a, b, c in rows]
    return text + [rule, ""]


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 2 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def summary(entries):
    values = [value for _, value, _ in entries]
    typical = [value for where, value, _ in entries if where == "tt"]
    if not typical:
        typical = [value for where, value, _ in entries if where.startswith("tt sample")]
    return (number(min(values)), number(sum(typical) / len(typical)) if typical else "",
            number(max(values)), entries[0][2])


def printed(figures, name, unit):
    """A figure that a bench printed at each corner, for rows that the sign-off does not hold."""
    bench, figure = name.split(".")
    entries = [(corner, value, unit) for (run_bench, corner, run_figure), found in figures.items()
               if (run_bench, run_figure) == (bench, figure) for value in found]
    if not entries:
        raise KeyError(f"the recorded run has no figure {name}")
    return entries


def table(title, rows, values, figures):
    header = ("Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source")
    lines = []
    for name, row, conditions, limit, source in rows:
        if "." in row:
            entries = printed(figures, row, PRINTED_UNITS[row])
        elif row in values:
            entries = values[row]
        else:
            raise KeyError(f"the recorded run has no figure for {row}")
        low, typical, high, unit = summary(entries)
        lines.append((name, conditions, low, typical, high, unit, limit, source))
    widths = [max(len(str(line[column])) for line in lines + [header]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [title, "~" * len(title), "", rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(w) for cell, w in zip(line, widths)).rstrip() for line in lines]
    return text + [rule, ""]


def main(argv):
    if len(argv) != 2:
        print("usage: characteristics.py OUTPUT", file=sys.stderr)
        return 2
    try:
        with open(os.path.join(RECORDS, "run.txt")) as handle:
            run = handle.readline().strip()
        values = read_values([os.path.join(RECORDS, name) for name in ("gyrelle_values.csv", "gyrelle_core_values.csv")])
        text = [".. Generated by doc/characteristics.py from doc/records/; do not edit.", "",
                f"Every figure below is from {run}.", "",
                "Min and max are taken over the three corners and, where the row asks, the mismatch seeds. Typ",
                "is the mean at tt, of the nominal draw or, for a row judged on seeds alone, of its seeds.", ""]
        figures = read_figures(os.path.join(RECORDS, "figures.csv"))
        text += table("Receiver", ELECTRICAL, values, figures)
        text += table("Blocks and logic", BLOCKS, values, figures)
        text += power_table(figures)
    except (OSError, ValueError, KeyError) as error:
        print(f"characteristics: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w") as handle:
        handle.write("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
