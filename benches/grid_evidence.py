#!/usr/bin/env python3
"""Evidence for the idle bench's fixed time grid on one mismatch draw of the corner.

The draw is calibrated once, and the LO deck then runs from its state at the grid step, at half
and at a quarter of it with 10 mV of ripple, and at the step with 5 and 20 mV. The grid holds
when the output tone agrees within 10 uV with the finer grids and scales with the ripple to
within 10%.
"""

import concurrent.futures
import os
import re
import resource
import sys

import numpy as np

import measure
import pair

# the worst draws of each corner in the CI run of commit dbb6d3a (supply rejection)
SAMPLES = {"tt": 4, "ss_cold": 1, "ff_hot": 3}
AGREEMENT_UV = 10.0
LINEARITY = 0.1


def mismatch_header(header, folder, seed):
    """The run's header with mismatch on and the sample's seed, as signoff writes a sample's."""
    text = open(header).read()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.MULTILINE)
    text, seeded = re.subn(r"^\.option seed=\S+\s*$", f".option seed={seed}", text, flags=re.MULTILINE)
    if switched != 1 or seeded != 1:
        raise measure.MeasurementError(f"{header} has no single MC_MM_SWITCH or seed line to change")
    path = os.path.join(folder, f"header_sample_{seed}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def deck_step_ps():
    """The grid step that the LO deck takes by default, in ps."""
    match = re.search(r"\bgrid_step=([0-9.]+)p\b", open("benches/idle_lo.sp").read())
    if not match:
        raise measure.MeasurementError("benches/idle_lo.sp sets no grid_step in ps")
    return float(match.group(1))


def variants(step_ps):
    """(name, grid step, ripple) of each LO run."""
    return [(f"{step_ps:g}ps_10mv", step_ps, 10), (f"{step_ps:g}ps_5mv", step_ps, 5),
            (f"{step_ps:g}ps_20mv", step_ps, 20), (f"{step_ps / 2:g}ps_10mv", step_ps / 2, 10),
            (f"{step_ps / 4:g}ps_10mv", step_ps / 4, 10)]


def checks(tones, step_ps):
    """Each acceptance figure with its verdict, from the tones (I and Q phasors in volts for
    10 mV) of each run that finished."""
    base = tones.get(f"{step_ps:g}ps_10mv")
    results = []
    for finer in (step_ps / 2, step_ps / 4):
        other = tones.get(f"{finer:g}ps_10mv")
        if base is None or other is None:
            results.append((f"step_difference_{finer:g}ps_uv", None, False))
            continue
        difference = max(abs(a - b) for a, b in zip(base, other)) * 1e6
        results.append((f"step_difference_{finer:g}ps_uv", difference, difference <= AGREEMENT_UV))
    for ripple in (5, 20):
        other = tones.get(f"{step_ps:g}ps_{ripple}mv")
        if base is None or other is None:
            results.append((f"linearity_{ripple}mv", None, False))
            continue
        # tones are per 10 mV of ripple, so a linear response gives the same tone
        worst = max(abs(abs(b) / abs(a) - 1) for a, b in zip(base, other))
        results.append((f"linearity_{ripple}mv", worst, worst <= LINEARITY))
    return results


def lo_run(job):
    """One LO pair from the calibrated state: its name, the lines to print and the tones, or None
    for the tones of a run that failed."""
    name, step, ripple, run_dir, header, netlist, state, levels = job
    started = cpu_minutes()
    overrides = {"grid_step": f"{step:g}p", "ripple_on": f"{ripple}m", "rippled_phase": 1}
    try:
        tables, costs = pair.lo_phases("idle", os.path.join(run_dir, name), header, netlist, state, levels,
                                        overrides)
        params = measure.read_params(os.path.join(run_dir, name, "idle.params"))
        tables = {f"lo/idle_{phase}": table for phase, table in tables.items()}
        tones, supply = measure.ripple_tones(tables, params)
    except (OSError, measure.MeasurementError) as error:
        return name, [f"{name}: {error}"], None
    printed = []
    for channel, tone in zip("iq", tones):
        printed.append(f"tone_{channel}_uv_{name} = {abs(tone) * 1e6:.4g}")
        printed.append(f"tone_{channel}_deg_{name} = {np.degrees(np.angle(tone)):.4g}")
    printed.append(f"supply_mv_{name} = {abs(supply) * 1e3:.5g}")
    printed.append(f"points_{name} = {tables['lo/idle_quiet']['time'].size}")
    for phase, (iterations, seconds) in costs.items():
        printed.append(f"{phase}_iterations_{name} = {iterations}")
        printed.append(f"{phase}_seconds_{name} = {seconds:.1f}")
    printed.append(f"cpu_minutes_{name} = {cpu_minutes() - started:.2f}")
    return name, printed, tones


def main():
    environment = os.environ
    run_dir, header, netlist = (environment[f"SIGNOFF_{name}"] for name in ("DIR", "HEADER", "NETLIST"))
    corner = environment["SIGNOFF_CORNER"]
    step_ps = float(environment.get("SIGNOFF_GRID_STEP_PS") or deck_step_ps())
    sample = SAMPLES[corner]
    header = mismatch_header(header, run_dir, sample)
    print(f"sample = {sample}")

    started = cpu_minutes()
    figures, (count, _), state, levels = pair.calibrate("idle", os.path.join(run_dir, "calibration"), header, netlist,
                                                  {"ripple": "0"})
    for line in figures:
        print(line)
    print(f"calibration_iterations = {count}")
    print(f"calibration_cpu_minutes = {cpu_minutes() - started:.2f}")

    # The LO runs go side by side, one ngspice thread each (one after another, the quarter
    # step alone takes over an hour), and each prints as it ends.
    runs = variants(step_ps)
    tones = {}
    with concurrent.futures.ProcessPoolExecutor(len(runs)) as pool:
        pending = [pool.submit(lo_run, (name, step, ripple, run_dir, header, netlist, state, levels))
                   for name, step, ripple in runs]
        for done in concurrent.futures.as_completed(pending):
            name, printed, tone = done.result()
            for line in printed:
                print(line, file=sys.stderr if tone is None else sys.stdout, flush=True)
            if tone is not None:
                tones[name] = tone

    accepted = True
    for name, value, passed in checks(tones, step_ps):
        print(f"{name} = {'none' if value is None else f'{value:.4g}'}")
        print(f"{name}_met = {int(passed)}")
        accepted = accepted and passed
    print(f"grid_accepted = {int(accepted)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
