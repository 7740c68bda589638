#!/usr/bin/env python3
"""Figures of the Gyrelle transient benches, from the tables the decks write."""

import argparse
import inspect
import math
import os
import re
import sys

import numpy as np


class MeasurementError(Exception):
    pass


# bench output files

def read_params(path):
    params = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected 'name value', got {line!r}")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {fields[1]!r} is not a number")
    return params


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable row: {error}")
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: the first column must be time")
    if rows.shape[0] < 2 or rows.shape[1] != len(header):
        raise MeasurementError(f"{path}: {rows.shape[1] if rows.size else 0} columns under {len(header)} names")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return {name.lower(): rows[:, index] for index, name in enumerate(header)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasurementError(f"no column {name}; have {', '.join(sorted(table))}")


# tone fit

def resample(time, value, start, stop, step):
    if stop <= start:
        raise MeasurementError("empty window")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    count = int(round((stop - start) / step))
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)


def fit_tones(time, value, start, stop, frequencies, degree=3, step=20e-12, resampled=True):
    """Least-squares fit of sine waves plus a polynomial baseline over [start, stop).

    Returns the complex amplitude of each frequency (value = Re(A exp(j 2 pi f t)))
    and the mean of the baseline over the window. The polynomial takes up the slow
    tails of the input coupling capacitors, which a plain DFT would leak into the
    lowest tone. An ideal source is fitted at the simulator's own time points
    (resampled=False), where interpolation would only add error.
    """
    check_cycles(start, stop, frequencies)
    if resampled:
        grid, samples = resample(time, value, start, stop, step)
    else:
        resample(time, value, start, stop, step)
        inside = (time >= start) & (time < stop)
        grid, samples = time[inside], value[inside]
    return least_squares(grid, samples, start, stop, frequencies, degree)


def check_cycles(start, stop, frequencies):
    span = stop - start
    for frequency in frequencies:
        cycles = frequency * span
        if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise MeasurementError(f"{frequency:g} Hz does not fit a whole number of cycles in {span:g} s")


def least_squares(grid, samples, start, stop, frequencies, degree):
    if len(grid) < 2 * len(frequencies) + degree + 2:
        raise MeasurementError("too few time points in the window")
    centred = 2 * (grid - start) / (stop - start) - 1
    basis = [np.polynomial.legendre.legval(centred, np.eye(degree + 1)[order]) for order in range(degree + 1)]
    for frequency in frequencies:
        angle = 2 * np.pi * frequency * grid
        basis += [np.cos(angle), np.sin(angle)]
    matrix = np.column_stack(basis)
    coefficients, *_ = np.linalg.lstsq(matrix, samples, rcond=None)
    tones = coefficients[degree + 1:]
    amplitudes = np.array([complex(tones[2 * k], -tones[2 * k + 1]) for k in range(len(frequencies))])
    return amplitudes, coefficients[0]


def fit_difference(first, second, start, stop, frequencies, degree=3, step=20e-12):
    """Tones of second less first, two runs of one draw, on a common grid over [start, stop).

    What the runs share (the coupling capacitors' tails, the LO residue) cancels, so a
    small tone can be fitted over a single cycle.
    """
    check_cycles(start, stop, frequencies)
    grid, before = resample(*first, start, stop, step)
    _, after = resample(*second, start, stop, step)
    return least_squares(grid, after - before, start, stop, frequencies, degree)


def window_mean(time, value, start, stop):
    """Time average over [start, stop), by the trapezoid rule on the simulator's points."""
    resample(time, value, start, stop, stop - start)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points) / (stop - start))


def peak_over_mean(time, current, start, stop):
    """Largest pin current on the simulator's points in [start, stop] over its time average there.

    With the supply quiet and the LO running, every swing of the pin current in the
    window comes from the LO edges, so this is the peak at the LO rate. No point is
    interpolated: a peak between two points is not seen, and none is made up.
    """
    mean = window_mean(time, current, start, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("too few time points in the window")
    if mean <= 0:
        raise MeasurementError(f"mean pin current {mean} A is not positive")
    return float(np.max(current[inside]) / mean)


# figures

def db(ratio):
    if ratio <= 0 or not math.isfinite(ratio):
        raise MeasurementError(f"cannot take dB of {ratio}")
    return 20 * math.log10(ratio)


def quadrature_error_deg(phasor_i, phasor_q):
    """How far the I and Q tones are from 90 degrees apart, either sense."""
    if abs(phasor_i) == 0 or abs(phasor_q) == 0:
        raise MeasurementError("a channel has no tone")
    difference = math.degrees(np.angle(phasor_i / phasor_q))
    return abs(abs(difference) - 90.0)


def image_rejection_db(phasor_i, phasor_q):
    gain = abs(phasor_q) / abs(phasor_i)
    phase = math.radians(quadrature_error_deg(phasor_i, phasor_q))
    # written as sums of squares, because 1 - 2 g cos + g^2 cancels badly near a match
    wanted = (1 + gain) ** 2 - 4 * gain * math.sin(phase / 2) ** 2
    image = (1 - gain) ** 2 + 4 * gain * math.sin(phase / 2) ** 2
    if image == 0:
        raise MeasurementError("I and Q match exactly, so the image rejection has no finite value")
    return 10 * math.log10(wanted / image)


def differential(table, plus, minus):
    return column(table, plus) - column(table, minus)


def window(params, name, delay):
    return params[f"{name}_start"] + delay, params[f"{name}_stop"] + delay


def receiver(tables, params, degree=3, delay=0.0):
    table = tables["receiver"]
    time = column(table, "time")
    start, stop = window(params, "window", delay)
    offsets = [params["offset_in_band"], params["offset_out_of_band"]]
    source = differential(table, "v(src_p)", "v(src_n)") / 2
    outputs = {"i": differential(table, "v(outip)", "v(outin)"), "q": differential(table, "v(outqp)", "v(outqn)")}

    # incident tone amplitudes, fitted at RF
    rf = [params["f_lo"] + offset for offset in offsets]
    incident, _ = fit_tones(time, source, start, stop, rf, degree=0, resampled=False)
    tones = {channel: fit_tones(time, value, start, stop, offsets, degree)[0] for channel, value in outputs.items()}

    gains = {channel: db(abs(tones[channel][0]) / abs(incident[0])) for channel in tones}
    far_i = db(abs(tones["i"][1]) / abs(incident[1]))
    return [
        ("gain_db", gains["i"]),
        ("gain_db", gains["q"]),
        ("gain_i_db", gains["i"]),
        ("gain_q_db", gains["q"]),
        ("rejection_40mhz_db", gains["i"] - far_i),
        ("rejection_40mhz_q_db", gains["q"] - db(abs(tones["q"][1]) / abs(incident[1]))),
        ("iq_phase_error_deg", quadrature_error_deg(tones["i"][0], tones["q"][0])),
        ("image_rejection_db", image_rejection_db(tones["i"][0], tones["q"][0])),
    ]


def blocker(tables, params, degree=3, delay=0.0):
    table = tables["blocker"]
    time = column(table, "time")
    offsets = [params["offset_in_band"], params["offset_blocker"]]
    source = differential(table, "v(src_p)", "v(src_n)") / 2
    output = differential(table, "v(outip)", "v(outin)")
    # Both RF tones are fitted at the source. Left out of the fit, the blocker,
    # 30 times the tone, leaks into the tone's estimate on uneven time points.
    rf = [params["f_lo"] + offset for offset in offsets]
    gains = []
    for name in ("alone", "blocked"):
        start, stop = window(params, name, delay)
        incident, _ = fit_tones(time, source, start, stop, rf, degree=0, resampled=False)
        tones, _ = fit_tones(time, output, start, stop, offsets, degree)
        gains.append(db(abs(tones[0]) / abs(incident[0])))
    return [("gain_alone_db", gains[0]), ("gain_blocked_db", gains[1]), ("gain_drop_db", gains[0] - gains[1])]


def same_grid(first, second):
    """The two phases' common time points; they must match exactly, since only then do the
    phases' numerical errors cancel in their difference."""
    if first.shape != second.shape:
        raise MeasurementError(f"the phases have {first.size} and {second.size} time points")
    differ = np.flatnonzero(first != second)
    if differ.size:
        index = differ[0]
        raise MeasurementError(f"the phases' time points differ at {differ.size} points, first at point {index} "
                               f"({first[index]:.12g} against {second[index]:.12g} s)")
    return first


def fit_on_grid(time, difference, start, stop, frequencies, degree):
    """Tones of a difference over [start, stop) at the simulator's own, shared time points."""
    check_cycles(start, stop, frequencies)
    resample(time, difference, start, stop, stop - start)
    inside = (time >= start) & (time < stop)
    return least_squares(time[inside], difference[inside], start, stop, frequencies, degree)


def ripple_tones(tables, params, degree=1, delay=0.0):
    """Each channel's ripple tone, rippled phase less quiet, as a phasor in volts for 10 mV of
    ripple at the supply, and the supply's own tone."""
    quiet, rippled = tables["lo/idle_quiet"], tables["lo/idle_ripple"]
    time = same_grid(column(quiet, "time"), column(rippled, "time"))
    start, stop = window(params, "window", delay)
    frequency = [params["f_ripple"]]
    supply, _ = fit_tones(time, column(rippled, "v(supply)") - column(quiet, "v(supply)"), start, stop,
                          frequency, degree=0, resampled=False)
    if abs(supply[0]) == 0:
        raise MeasurementError("the supply carries no ripple")
    tones = []
    for plus, minus in (("v(outip)", "v(outin)"), ("v(outqp)", "v(outqn)")):
        # One cycle of the difference: a sloped baseline takes up what is left of the
        # ripple's start transient, and from order 4 up a polynomial absorbs the cycle itself.
        tone, _ = fit_on_grid(time, differential(rippled, plus, minus) - differential(quiet, plus, minus),
                              start, stop, frequency, degree)
        tones.append(tone[0] * 10e-3 / abs(supply[0]))
    return tones, supply[0]


def idle(tables, params, degree=1, delay=0.0):
    """Residual offset and power from the quiet phase, and the ripple rejection from the
    rippled phase less the quiet one where the run has both (idle_quiet has the first alone)."""
    quiet = tables["lo/idle_quiet"]
    time = column(quiet, "time")
    start, stop = window(params, "window", delay)
    figures = []
    for plus, minus in (("v(outip)", "v(outin)"), ("v(outqp)", "v(outqn)")):
        figures.append(("residual_offset_mv", abs(window_mean(time, differential(quiet, plus, minus), start, stop)) * 1e3))
    if "lo/idle_ripple" in tables:
        tones, _ = ripple_tones(tables, params, degree, delay)
        for tone in tones:
            figures.append(("ripple_rejection_db", db(10e-3 / abs(tone))))
        for tone in tones:
            figures.append(("ripple_tone_uv", abs(tone) * 1e6))
    current = -column(quiet, "i(vsupply)")
    power = window_mean(time, current * column(quiet, "v(vdd)"), start, stop)
    if power <= 0:
        raise MeasurementError(f"supply power {power} W is not positive")
    figures.append(("power_mw", power * 1e3))
    figures.append(("pin_current_peak_ratio", peak_over_mean(time, current, start, stop)))
    steps = np.diff(time)
    figures += [("grid_step_ps", float(np.max(steps)) * 1e12), ("grid_points", float(time.size))]
    return figures


def path_ripple(tables, params, degree=1, delay=0.0):
    """Ripple at the path nodes, the TIA outputs and vrf, in uV for 10 mV at the supply."""
    quiet, rippled = tables["path_ripple_quiet"], tables["path_ripple_ripple"]
    start, stop = window(params, "window", delay)
    frequency = [params["f_ripple"]]
    rippled_time = column(rippled, "time")
    supply = max(abs(fit_tones(rippled_time, column(rippled, name), start, stop, frequency, degree=0,
                               resampled=False)[0][0])
                 for name in ("v(supply_lo)", "v(supply_bb)", "v(supply_bias)"))
    if supply == 0:
        raise MeasurementError("no supply carries ripple")

    def tone(combine):
        before = (column(quiet, "time"), combine(quiet))
        after = (rippled_time, combine(rippled))
        amplitude, _ = fit_difference(before, after, start, stop, frequency, degree)
        return abs(amplitude[0]) * 10e-3 / supply * 1e6

    figures = []
    for channel, plus, minus in (("i", "bb_ip", "bb_in"), ("q", "bb_qp", "bb_qn")):
        figures.append((f"path_common_{channel}_uv",
                        tone(lambda table: (column(table, f"v({plus})") + column(table, f"v({minus})")) / 2)))
        figures.append((f"path_differential_{channel}_uv", tone(lambda table: differential(table, f"v({plus})", f"v({minus})"))))
    for channel, plus, minus in (("i", "outip", "outin"), ("q", "outqp", "outqn")):
        figures.append((f"output_common_{channel}_uv",
                        tone(lambda table: (column(table, f"v({plus})") + column(table, f"v({minus})")) / 2)))
        figures.append((f"output_differential_{channel}_uv", tone(lambda table: differential(table, f"v({plus})", f"v({minus})"))))
    figures.append(("rf_common_uv",
                    tone(lambda table: (column(table, "v(xswitch.rf_p)") + column(table, "v(xswitch.rf_n)")) / 2)))
    figures.append(("vrf_uv", tone(lambda table: column(table, "v(vrf)"))))
    return figures


def model_gain(tables, params, degree=2, delay=0.0):
    """Transistor conversion gain for the model's agreement, and the output offset that
    the running LO adds at mid code.

    The window is one cycle of the tone, in the place of the idle bench's, so the offset
    shift includes the same part of the coupling capacitors' tail as the residual offset.
    Over one cycle a quadratic baseline held the gain within 0.02 dB of the 1 us fit at tt.
    """
    table = tables["model_gain"]
    time = column(table, "time")
    start, stop = window(params, "window", delay)
    offset = params["offset_in_band"]
    source = differential(table, "v(src_p)", "v(src_n)") / 2
    incident, _ = fit_tones(time, source, start, stop, [params["f_lo"] + offset], degree=0, resampled=False)
    figures = []
    shifts = []
    for channel in ("i", "q"):
        output = differential(table, f"v(out{channel}p)", f"v(out{channel}n)")
        tone, _ = fit_tones(time, output, start, stop, [offset], degree)
        figures.append((f"transistor_gain_{channel}_db", db(abs(tone[0]) / abs(incident[0]))))
        # LO held, then running: the window spans whole cycles of the tone
        held = window_mean(time, output, params["t_lo"] - 0.2e-6, params["t_lo"])
        running = window_mean(time, output, start, stop)
        shifts.append(("lo_offset_shift_mv", 1e3 * (running - held)))
    return [("transistor_gain_db", figures[0][1])] + figures + shifts


def refit(function, tables, params, delay=0.2e-6):
    """Each fitted figure again with the baseline one order lower and higher, and with the
    windows 0.2 us later.

    Returns (figure, variant, value, change from the base fit). A later window needs a
    run that was made longer by that much (t_extra in the decks).
    """
    base = function(tables, params)
    default = inspect.signature(function).parameters["degree"].default
    variants = [(f"order {degree}", {"degree": degree}) for degree in (default - 1, default + 1) if degree >= 0]
    variants.append((f"{delay * 1e6:g} us later", {"delay": delay}))
    rows = []
    for label, arguments in variants:
        for (name, value), (_, reference) in zip(function(tables, params, **arguments), base):
            rows.append((name, label, value, value - reference))
    return rows


# run cost

ITERATIONS = re.compile(r"^Total iterations = (\d+)$")


def read_iterations(path):
    """Newton iteration counts that ngspice's 'rusage totiter' wrote, in the order of the marks."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}")
    counts = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = ITERATIONS.match(line.strip())
        if not match:
            raise MeasurementError(f"{path}:{number}: expected 'Total iterations = N', got {line!r}")
        counts.append(int(match.group(1)))
    return counts


def run_cost(counts, params, phases):
    """Iterations before the LO and of the running LO, the running LO's iterations a
    microsecond, and the rate of each later phase.

    phases lists (label, parameter) for each count but the last: the first is the LO start,
    and the last count is taken at end_time. With no phases the one count is the whole run's.
    """
    if not phases:
        if len(counts) != 1 or counts[0] <= 0:
            raise MeasurementError(f"expected one iteration count for the whole run, got {counts}")
        return [("iterations", counts[0])]
    times = [params[name] for _, name in phases] + [params["end_time"]]
    if len(counts) != len(times):
        raise MeasurementError(f"{len(counts)} iteration counts for {len(times)} marks")
    if counts[0] <= 0 or any(later <= earlier for earlier, later in zip(counts, counts[1:])):
        raise MeasurementError(f"iteration counts {counts} do not grow")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"mark times {times} do not grow")

    def rate(first, last):
        return (counts[last] - counts[first]) / ((times[last] - times[first]) * 1e6)

    figures = [("iterations_before_lo", counts[0]),
               ("lo_iterations", counts[-1] - counts[0]),
               ("lo_iterations_per_us", rate(0, -1))]
    for index, (label, _) in enumerate(phases[1:], 1):
        figures.append((f"{label}_iterations_per_us", rate(index, index + 1)))
    return figures


# each bench's figures, the tables it reads and its parameter file, in the run's folder
BENCHES = {"receiver": (receiver, ["receiver"], "receiver"),
           "blocker": (blocker, ["blocker"], "blocker"),
           "model_gain": (model_gain, ["model_gain"], "model_gain"),
           "idle": (idle, ["lo/idle_quiet", "lo/idle_ripple"], "lo/idle"),
           "idle_quiet": (idle, ["lo/idle_quiet"], "lo/idle"),
           "path_ripple": (path_ripple, ["path_ripple_quiet", "path_ripple_ripple"], "path_ripple")}

# each bench's iteration counts (run.iterations beside run.params) and the marks they were taken at
COSTS = {"receiver": [("receiver", [("lo", "lo_start_time")])],
         "blocker": [("blocker", [("lo", "lo_start_time"), ("blocked", "blocker_start_time")])],
         "model_gain": [("model_gain", [])],
}


def costs(bench, folder):
    figures = []
    for run, phases in COSTS.get(bench, []):
        counts = read_iterations(os.path.join(folder, f"{run}.iterations"))
        figures += run_cost(counts, read_params(os.path.join(folder, f"{run}.params")), phases)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--refit", action="store_true",
                        help="print every fitted figure again with other baseline orders and a later window")
    arguments = parser.parse_args(argv)
    function, files, parameter_file = BENCHES[arguments.bench]
    try:
        params = read_params(os.path.join(arguments.dir, f"{parameter_file}.params"))
        tables = {name: read_table(os.path.join(arguments.dir, f"{name}.dat")) for name in files}
        if arguments.refit:
            for name, label, value, change in refit(function, tables, params):
                print(f"{name:24s} {label:14s} {value:12.6g} {change:+12.4g}")
            return 0
        figures = function(tables, params) + costs(arguments.bench, arguments.dir)
    except (MeasurementError, KeyError) as error:
        print(f"{arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        if not math.isfinite(value):
            print(f"{arguments.bench}: {name} is {value}", file=sys.stderr)
            return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
