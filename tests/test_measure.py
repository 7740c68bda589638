import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
F_LO = 450e6
IN_BAND = 2e6
FAR = 40e6


def uneven_time(start, stop, seed=7):
    # simulator-like time points: uneven, between 5 and 60 ps
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 60e-12, int((stop - start) / 30e-12) + 1000)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + 1e-9]


def write_bench(directory, name, params, columns):
    with open(directory / f"{name}.params", "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} {value!r}\n")
    names = list(columns)
    matrix = np.column_stack([columns[key] for key in names])
    np.savetxt(directory / f"{name}.dat", matrix, header=" ".join(names), comments=" ")


def write_iterations(path, counts):
    path.write_text("".join(f"Total iterations = {count}\n" for count in counts))


def figures_of(capsys, argv):
    assert measure.main(argv) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return figures


# tone fit

def test_fit_recovers_amplitude_and_phase_under_a_slow_tail():
    time = uneven_time(0, 2e-6)
    value = (0.08 * np.cos(2 * np.pi * IN_BAND * time + 0.3)
             + 0.005 * np.cos(2 * np.pi * FAR * time - 1.0)
             + 0.03 * np.exp(-time / 0.55e-6)
             + 0.002 * np.cos(2 * np.pi * F_LO * time)
             + 0.6)
    tones, baseline = measure.fit_tones(time, value, 0.5e-6, 1.5e-6, [IN_BAND, FAR])
    assert abs(tones[0]) == pytest.approx(0.08, rel=2e-3)
    assert np.angle(tones[0]) == pytest.approx(0.3, abs=2e-3)
    assert abs(tones[1]) == pytest.approx(0.005, rel=1e-2)
    assert np.angle(tones[1]) == pytest.approx(-1.0, abs=1e-2)


def test_fit_of_an_ideal_source_at_its_own_points():
    time = uneven_time(0, 1e-6)
    value = 0.01 * np.sin(2 * np.pi * (F_LO + IN_BAND) * time)
    tones, _ = measure.fit_tones(time, value, 0, 1e-6, [F_LO + IN_BAND], degree=0, resampled=False)
    assert abs(tones[0]) == pytest.approx(0.01, rel=1e-6)


def test_fit_refuses_a_partial_cycle_and_a_window_outside_the_run():
    time = uneven_time(0, 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.fit_tones(time, np.zeros_like(time), 0, 0.7e-6, [IN_BAND])
    with pytest.raises(measure.MeasurementError):
        measure.fit_tones(time, np.zeros_like(time), 0.5e-6, 1.5e-6, [IN_BAND])


def test_window_mean_weights_by_time_not_by_point_count():
    # dense points on the upper half of a ramp would pull a plain mean to 0.75
    time = np.concatenate((np.linspace(0, 0.5, 3, endpoint=False), np.linspace(0.5, 1, 500)))
    assert measure.window_mean(time, time, 0, 1) == pytest.approx(0.5, abs=1e-9)
    assert measure.window_mean(time, time, 0.5, 1) == pytest.approx(0.75, abs=1e-9)


# receiver

def receiver_case(tmp_path, gain_i, gain_q, lead_deg, far_gain, incident=0.01):
    time = uneven_time(5.9e-6, 7.5e-6)
    source = incident * np.sin(2 * np.pi * (F_LO + IN_BAND) * time) + 2 * incident * np.sin(2 * np.pi * (F_LO + FAR) * time)
    out_i = gain_i * incident * np.sin(2 * np.pi * IN_BAND * time) + far_gain * 2 * incident * np.sin(2 * np.pi * FAR * time)
    out_q = gain_q * incident * np.sin(2 * np.pi * IN_BAND * time + math.radians(lead_deg))
    columns = {
        "time": time,
        "v(src_p)": source, "v(src_n)": -source,
        "v(outip)": 0.6 + out_i / 2, "v(outin)": 0.6 - out_i / 2,
        "v(outqp)": 0.61 + out_q / 2, "v(outqn)": 0.61 - out_q / 2,
    }
    params = {"f_lo": F_LO, "offset_in_band": IN_BAND, "offset_out_of_band": FAR,
              "window_start": 6.5e-6, "window_stop": 7.5e-6, "lo_start_time": 6.3e-6, "end_time": 7.5e-6}
    write_bench(tmp_path, "receiver", params, columns)
    write_iterations(tmp_path / "receiver.iterations", [30000, 250000])


def test_receiver_gain_rejection_and_quadrature(tmp_path, capsys):
    receiver_case(tmp_path, gain_i=15.0, gain_q=14.0, lead_deg=91.0, far_gain=0.75)
    figures = figures_of(capsys, ["receiver", "--dir", str(tmp_path)])
    assert figures["gain_db"] == pytest.approx([20 * math.log10(15), 20 * math.log10(14)], abs=0.01)
    assert figures["gain_i_db"][0] == pytest.approx(23.52, abs=0.01)
    assert figures["rejection_40mhz_db"][0] == pytest.approx(20 * math.log10(15 / 0.75), abs=0.02)
    assert figures["iq_phase_error_deg"][0] == pytest.approx(1.0, abs=0.02)
    # image: the ratio of the wanted and the image sideband of I + jQ, worked directly
    g, phase = 14 / 15, math.radians(1.0)
    wanted = abs(1 + g * np.exp(1j * phase))
    image = abs(1 - g * np.exp(1j * phase))
    assert figures["image_rejection_db"][0] == pytest.approx(20 * math.log10(wanted / image), abs=0.05)


@pytest.mark.parametrize("lead_deg", [-88.0, 88.0, 92.0, -92.0])
def test_quadrature_error_in_either_sense(tmp_path, capsys, lead_deg):
    receiver_case(tmp_path, gain_i=10.0, gain_q=10.0, lead_deg=lead_deg, far_gain=0.5)
    figures = figures_of(capsys, ["receiver", "--dir", str(tmp_path)])
    assert figures["iq_phase_error_deg"][0] == pytest.approx(2.0, abs=0.02)


def test_receiver_gain_follows_the_incident_level(tmp_path, capsys):
    # twice the incident level at the same output is 6 dB less gain
    receiver_case(tmp_path, gain_i=10.0, gain_q=10.0, lead_deg=90.0, far_gain=0.5, incident=0.02)
    figures = figures_of(capsys, ["receiver", "--dir", str(tmp_path)])
    assert figures["gain_i_db"][0] == pytest.approx(20.0, abs=0.01)


def test_receiver_without_a_column_fails(tmp_path, capsys):
    receiver_case(tmp_path, gain_i=10.0, gain_q=10.0, lead_deg=90.0, far_gain=0.5)
    table = measure.read_table(tmp_path / "receiver.dat")
    del table["v(outqn)"]
    with pytest.raises(measure.MeasurementError):
        measure.receiver({"receiver": table}, measure.read_params(tmp_path / "receiver.params"))


# blocker

@pytest.mark.parametrize("before, after", [(15.0, 14.0), (14.0, 15.0)])
def test_blocker_gain_drop_keeps_its_sign(tmp_path, capsys, before, after):
    time = uneven_time(5.9e-6, 9.0e-6)
    incident = 0.01
    # the port source carries the -3 dBm blocker at RF too, 30 times the tone
    rf_blocker = np.where(time < 7.5e-6, 0.0, 0.316 * np.sin(2 * np.pi * (F_LO + FAR) * time + 0.7))
    source = incident * np.sin(2 * np.pi * (F_LO + IN_BAND) * time) + rf_blocker
    gain = np.where(time < 7.5e-6, before, after)
    blocker = np.where(time < 7.5e-6, 0.0, 0.3 * np.sin(2 * np.pi * FAR * time))
    output = gain * incident * np.sin(2 * np.pi * IN_BAND * time) + blocker
    columns = {"time": time, "v(src_p)": source, "v(src_n)": -source,
               "v(outip)": 0.6 + output / 2, "v(outin)": 0.6 - output / 2}
    params = {"f_lo": F_LO, "offset_in_band": IN_BAND, "offset_blocker": FAR, "alone_start": 6.0e-6, "alone_stop": 7.0e-6,
              "blocked_start": 7.75e-6, "blocked_stop": 8.75e-6,
              "lo_start_time": 5.9e-6, "blocker_start_time": 7.5e-6, "end_time": 8.75e-6}
    write_bench(tmp_path, "blocker", params, columns)
    write_iterations(tmp_path / "blocker.iterations", [30000, 200000, 450000])
    figures = figures_of(capsys, ["blocker", "--dir", str(tmp_path)])
    assert figures["gain_drop_db"][0] == pytest.approx(20 * math.log10(before / after), abs=0.01)


# idle

def lo_residue(time, level=80e-6):
    # what the running LO leaves at a baseband output: harmonics of the LO, about 80 uV rms
    return level * (np.cos(2 * np.pi * F_LO * time + 0.2) + np.cos(2 * np.pi * 2 * F_LO * time + 1.1))


def fixed_grid(stop, step=14e-12):
    # the LO phase's time points: steps that double from a tenth of the grid step, then the grid step
    ramp = step / 10 * 2.0 ** np.arange(4)
    return np.concatenate(([0.0], np.cumsum(ramp), ramp.sum() + step * np.arange(1, int((stop - ramp.sum()) / step) + 1)))


def idle_case(tmp_path, offset_i, offset_q, ripple_i, ripple_q, window=(0.1e-6, 0.6e-6), supply_ripple=10e-3):
    """The quiet and the rippled LO phase of one draw, restarted at the LO start on one time grid."""
    f_ripple = 2e6
    start, stop = window
    time = fixed_grid(stop + 0.25e-6)

    def outputs(rippled):
        # offset, the coupling capacitors' tail after the LO starts and the LO residue, shared by both phases
        shared_i = offset_i + 2e-3 * np.exp(-time / 0.55e-6) + lo_residue(time)
        shared_q = offset_q - 1e-3 * np.exp(-time / 0.55e-6) + lo_residue(time, 60e-6)
        if rippled:
            # The ripple response starts with the ripple, and the 0.29 MHz coupling high-pass
            # leaves a start transient of about f_hp / f of the tone; 0.2 is taken here.
            scale = supply_ripple / 10e-3
            phase = 2 * np.pi * f_ripple * time
            transient = 0.2 * np.exp(-time / 0.55e-6)
            shared_i = shared_i + scale * ripple_i * (np.sin(phase + 0.4) - transient)
            shared_q = shared_q + scale * ripple_q * (np.sin(phase - 1.0) + transient)
        return shared_i, shared_q

    folder = tmp_path / "lo"
    folder.mkdir(exist_ok=True)
    for phase, amplitude in (("quiet", 0.0), ("ripple", supply_ripple)):
        out_i, out_q = outputs(amplitude > 0)
        write_bench(folder, f"idle_{phase}", {}, {
            "time": time, "v(supply)": 1.8 + amplitude * np.sin(2 * np.pi * f_ripple * time),
            "v(vdd)": 1.795 * np.ones_like(time), "i(vsupply)": -0.010 * np.ones_like(time),
            "v(outip)": 0.6 + out_i / 2, "v(outin)": 0.6 - out_i / 2,
            "v(outqp)": 0.6 + out_q / 2, "v(outqn)": 0.6 - out_q / 2})
    params = {"f_ripple": f_ripple, "window_start": start, "window_stop": stop}
    with open(folder / "idle.params", "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} {value!r}\n")


def idle_tables(tmp_path):
    names = ("lo/idle_quiet", "lo/idle_ripple")
    tables = {name: measure.read_table(tmp_path / f"{name}.dat") for name in names}
    return tables, measure.read_params(tmp_path / "lo" / "idle.params")


@pytest.mark.parametrize("offset_i, offset_q", [(2e-3, -4e-3), (-4e-3, 2e-3)])
def test_idle_offset_ripple_and_power(tmp_path, capsys, offset_i, offset_q):
    # 50 and 200 uV of ripple for 10 mV at the supply, under a tail and LO residue far larger
    idle_case(tmp_path, offset_i, offset_q, 0.05e-3, 0.2e-3)
    figures = figures_of(capsys, ["idle", "--dir", str(tmp_path)])
    start, stop = 0.1e-6, 0.6e-6
    tail = 2e-3 * 0.55e-6 / (stop - start) * (math.exp(-start / 0.55e-6) - math.exp(-stop / 0.55e-6))
    assert figures["residual_offset_mv"][0] == pytest.approx(abs(offset_i + tail) * 1e3, abs=0.01)
    assert figures["residual_offset_mv"][1] == pytest.approx(abs(offset_q - tail / 2) * 1e3, abs=0.01)
    assert figures["ripple_rejection_db"][0] == pytest.approx(46.02, abs=0.05)
    assert figures["ripple_rejection_db"][1] == pytest.approx(33.98, abs=0.05)
    assert figures["ripple_tone_uv"] == pytest.approx([50.0, 200.0], rel=5e-3)
    assert figures["power_mw"][0] == pytest.approx(17.95, abs=0.01)
    assert figures["grid_step_ps"][0] == pytest.approx(14.0, abs=1e-6)
    assert figures["grid_points"][0] == len(fixed_grid(0.85e-6))


@pytest.mark.parametrize("supply_ripple", [5e-3, 10e-3, 20e-3])
def test_ripple_tone_is_a_phasor_for_10_mv_in_the_rippled_phase_less_the_quiet(tmp_path, supply_ripple):
    # 30 uV on I at +0.4 rad from sin, so -1.17 rad from cos, whatever the supply's amplitude
    idle_case(tmp_path, 1e-3, 1e-3, 30e-6, 12e-6, supply_ripple=supply_ripple)
    tables, params = idle_tables(tmp_path)
    (tone_i, tone_q), supply = measure.ripple_tones(tables, params)
    assert abs(supply) == pytest.approx(supply_ripple, rel=1e-6)
    assert abs(tone_i) == pytest.approx(30e-6, rel=5e-3)
    assert abs(tone_q) == pytest.approx(12e-6, rel=5e-3)
    assert np.angle(tone_i) == pytest.approx(0.4 - np.pi / 2, abs=0.01)
    assert np.angle(tone_q) == pytest.approx(-1.0 - np.pi / 2, abs=0.01)
    # the phases taken the other way round turn the tone by half a cycle
    swapped = {"lo/idle_quiet": tables["lo/idle_ripple"], "lo/idle_ripple": tables["lo/idle_quiet"]}
    (tone_i, _), _ = measure.ripple_tones(swapped, params)
    assert np.angle(tone_i) == pytest.approx(0.4 + np.pi / 2, abs=0.01)


def test_idle_shared_tail_and_residue_cancel(tmp_path, capsys):
    # with almost no ripple response, what both phases carry must not read as ripple
    idle_case(tmp_path, 1e-3, 1e-3, 1e-9, 1e-9)
    figures = figures_of(capsys, ["idle", "--dir", str(tmp_path)])
    assert min(figures["ripple_rejection_db"]) > 100


@pytest.mark.parametrize("phase", ["quiet", "ripple"])
def test_phases_on_different_time_points_fail(tmp_path, capsys, phase):
    idle_case(tmp_path, 2e-3, -4e-3, 0.05e-3, 0.2e-3)
    tables, params = idle_tables(tmp_path)
    table = tables[f"lo/idle_{phase}"]
    # one point moved by a femtosecond
    table["time"] = table["time"].copy()
    table["time"][20000] += 1e-15
    with pytest.raises(measure.MeasurementError, match="time points differ at 1 points"):
        measure.idle(tables, params)
    # one point fewer, the grid otherwise the same
    tables, params = idle_tables(tmp_path)
    tables[f"lo/idle_{phase}"] = {name: values[:-1] for name, values in tables[f"lo/idle_{phase}"].items()}
    with pytest.raises(measure.MeasurementError, match="time points"):
        measure.idle(tables, params)
    path = tmp_path / "lo" / f"idle_{phase}.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    assert measure.main(["idle", "--dir", str(tmp_path)]) == 1
    assert "time points" in capsys.readouterr().err


def test_quiet_phase_alone_gives_offset_and_power_without_ripple(tmp_path, capsys):
    # the nominal draw: the same offsets and power as from the pair, and no ripple figure
    idle_case(tmp_path, 2e-3, -4e-3, 0.05e-3, 0.2e-3)
    paired = figures_of(capsys, ["idle", "--dir", str(tmp_path)])
    os.remove(tmp_path / "lo" / "idle_ripple.dat")
    alone = figures_of(capsys, ["idle_quiet", "--dir", str(tmp_path)])
    assert "ripple_rejection_db" not in alone
    assert alone["residual_offset_mv"] == paired["residual_offset_mv"]
    assert alone["power_mw"] == paired["power_mw"]


def test_idle_without_the_rippled_phase_fails(tmp_path, capsys):
    idle_case(tmp_path, 1e-3, 1e-3, 0.05e-3, 0.05e-3)
    os.remove(tmp_path / "lo" / "idle_ripple.dat")
    assert measure.main(["idle", "--dir", str(tmp_path)]) == 1
    assert "lo/idle_ripple.dat" in capsys.readouterr().err



# pin current at the LO rate

def pulse_current(start, stop, heights, base=5e-3, period=0.5e-6 / 450, width=0.1e-9):
    """A base current with triangular pulses, one a period, cycling through heights.

    The simulator's points crowd around each pulse and every apex is a point, as at
    an edge. Returns the points, the current and its exact time average over whole
    cycles of the heights.
    """
    apexes = start + period * (np.arange(int(round((stop - start) / period))) + 0.5)
    sides = np.concatenate([apex + width / 2 * np.linspace(-1, 1, 41) for apex in apexes])
    time = np.unique(np.concatenate((uneven_time(start, stop, seed=13), sides, [start, stop])))
    time = time[(time >= start) & (time <= stop)]
    current = np.full_like(time, base)
    for index, apex in enumerate(apexes):
        height = heights[index % len(heights)]
        current += height * np.clip(1 - np.abs(time - apex) / (width / 2), 0, None)
    mean = base + np.mean(heights) * width / 2 / period
    return time, current, mean


@pytest.mark.parametrize("heights", [[30e-3, 20e-3], [20e-3, 30e-3]])
def test_peak_over_mean_takes_the_highest_pulse_over_the_time_average(heights):
    # 5 mA with 30 and 20 mA pulses: mean 6.125 mA, peak 35 mA, ratio 5.71
    time, current, mean = pulse_current(0, 0.5e-6, heights)
    ratio = measure.peak_over_mean(time, current, 0, 0.5e-6)
    assert ratio == pytest.approx(35e-3 / mean, rel=2e-3)
    # a mean over the points, which crowd at the pulses, would read far lower
    assert 35e-3 / np.mean(current) < 0.6 * ratio


def test_peak_over_mean_of_a_decoupled_pin():
    # 9 mA with 4 mA of ripple at the LO rate: 13 over 9
    time = uneven_time(0, 0.5e-6, seed=4)
    current = 9e-3 + 4e-3 * np.cos(2 * np.pi * F_LO * time)
    time = np.unique(np.concatenate((time, np.arange(0, 0.5e-6, 1 / F_LO))))
    current = 9e-3 + 4e-3 * np.cos(2 * np.pi * F_LO * time)
    assert measure.peak_over_mean(time, current, 0, 0.5e-6) == pytest.approx(13 / 9, rel=1e-4)


def test_peak_over_mean_refuses_a_current_of_the_wrong_sign_and_a_short_window():
    time, current, _ = pulse_current(0, 0.5e-6, [30e-3])
    with pytest.raises(measure.MeasurementError):
        measure.peak_over_mean(time, -current, 0, 0.5e-6)
    with pytest.raises(measure.MeasurementError):
        measure.peak_over_mean(time, current, 0.1e-6, 0.7e-6)
    with pytest.raises(measure.MeasurementError):
        measure.peak_over_mean(time, current, 0.2e-6, 0.2e-6 + 2e-12)


def test_idle_prints_the_pin_current_ratio(tmp_path, capsys):
    idle_case(tmp_path, 1e-3, 1e-3, 0.05e-3, 0.05e-3)
    table = measure.read_table(tmp_path / "lo" / "idle_quiet.dat")
    time, current, mean = pulse_current(table["time"][0], table["time"][-1], [30e-3], period=1 / F_LO)
    columns = {"time": time, "v(vdd)": 1.8 - 0.5 * current, "i(vsupply)": -current}
    for name in ("v(outip)", "v(outin)", "v(outqp)", "v(outqn)"):
        columns[name] = np.interp(time, table["time"], table[name])
    write_bench(tmp_path / "lo", "idle_quiet", {}, columns)
    figures = figures_of(capsys, ["idle_quiet", "--dir", str(tmp_path)])
    assert figures["pin_current_peak_ratio"] == pytest.approx([35e-3 / mean], rel=2e-3)


def test_idle_without_the_pin_current_fails(tmp_path, capsys):
    idle_case(tmp_path, 1e-3, 1e-3, 0.05e-3, 0.05e-3)
    table = measure.read_table(tmp_path / "lo" / "idle_quiet.dat")
    del table["i(vsupply)"]
    write_bench(tmp_path / "lo", "idle_quiet", {}, table)
    assert measure.main(["idle_quiet", "--dir", str(tmp_path)]) == 1
    assert "i(vsupply)" in capsys.readouterr().err


def test_garbled_pin_current_fails():
    with pytest.raises(measure.MeasurementError):
        measure.read_table(os.path.join(CASES, "pin_current_not_a_number.dat"))


# refits: a figure must not follow its baseline order or window

def test_ripple_holds_with_the_baseline_order_and_a_later_window(tmp_path):
    # 70 uV of ripple for 10 mV is 43.1 dB, 3.1 dB above the 40 dB limit: a tenth of it is 0.31 dB
    idle_case(tmp_path, 1e-3, -2e-3, 0.07e-3, 0.07e-3)
    tables, params = idle_tables(tmp_path)
    changes = [change for name, _, _, change in measure.refit(measure.idle, tables, params)
               if name == "ripple_rejection_db"]
    assert len(changes) == 6
    assert max(abs(change) for change in changes) < 0.31


def test_receiver_holds_with_the_baseline_order_and_a_later_window(tmp_path):
    receiver_case(tmp_path, gain_i=13.0, gain_q=12.5, lead_deg=90.5, far_gain=0.4)
    table = measure.read_table(tmp_path / "receiver.dat")
    # the coupling capacitors' tail and the LO residue on every output
    time = table["time"]
    for name, sign in (("v(outip)", 1), ("v(outin)", -1), ("v(outqp)", 1), ("v(outqn)", -1)):
        table[name] = table[name] + sign * 1e-3 * np.exp(-(time - 5.9e-6) / 0.55e-6) + lo_residue(time)
    params = measure.read_params(tmp_path / "receiver.params")
    params["window_start"], params["window_stop"] = 6.1e-6, 7.1e-6
    changes = {}
    for name, _, _, change in measure.refit(measure.receiver, {"receiver": table}, params):
        changes[name] = max(changes.get(name, 0), abs(change))
    # a tenth of the margins of this case: gain 22.3 against 20 dB, rejection 30.2 against 20,
    # image rejection 41 against 30 (stretch), and the I/Q error printed at 0.01 degree
    assert changes["gain_db"] < 0.23
    assert changes["rejection_40mhz_db"] < 1.0
    assert changes["image_rejection_db"] < 1.1
    assert changes["iq_phase_error_deg"] < 0.05
# run cost

def test_receiver_prices_its_running_lo(tmp_path, capsys):
    # 220,000 iterations over the 1.2 us from the LO start to the end
    receiver_case(tmp_path, gain_i=10.0, gain_q=10.0, lead_deg=90.0, far_gain=0.5)
    figures = figures_of(capsys, ["receiver", "--dir", str(tmp_path)])
    assert figures["iterations_before_lo"] == [30000]
    assert figures["lo_iterations"] == [220000]
    assert figures["lo_iterations_per_us"][0] == pytest.approx(183333, abs=1)


def test_blocker_prices_each_phase(tmp_path, capsys):
    # 420,000 iterations over the 2.85 us of running LO, 250,000 of them over the 1.25 us blocked
    test_blocker_gain_drop_keeps_its_sign(tmp_path, capsys, 15.0, 14.0)
    figures = figures_of(capsys, ["blocker", "--dir", str(tmp_path)])
    assert figures["lo_iterations"] == [420000]
    assert figures["lo_iterations_per_us"][0] == pytest.approx(147368, abs=1)
    assert figures["blocked_iterations_per_us"][0] == pytest.approx(200000, abs=1)


def test_model_gain_prices_its_whole_run(tmp_path, capsys):
    model_gain_case(tmp_path, 10.0, 10.0, 0.0, 0.0)
    figures = figures_of(capsys, ["model_gain", "--dir", str(tmp_path)])
    assert figures["iterations"] == [120000]
    write_iterations(tmp_path / "model_gain.iterations", [20000, 120000])
    assert measure.main(["model_gain", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("counts", [[250000, 30000], [30000], [30000, 250000, 260000], [0, 250000]])
def test_cost_refuses_counts_that_do_not_fit_the_marks(counts):
    with pytest.raises(measure.MeasurementError):
        measure.run_cost(counts, {"lo_start_time": 6.3e-6, "end_time": 7.5e-6}, [("lo", "lo_start_time")])


def test_cost_refuses_marks_out_of_order():
    with pytest.raises(measure.MeasurementError):
        measure.run_cost([30000, 250000], {"lo_start_time": 7.5e-6, "end_time": 6.3e-6}, [("lo", "lo_start_time")])


def test_garbled_or_missing_iterations_fail(tmp_path, capsys):
    with pytest.raises(measure.MeasurementError):
        measure.read_iterations(os.path.join(CASES, "garbled.iterations"))
    receiver_case(tmp_path, gain_i=10.0, gain_q=10.0, lead_deg=90.0, far_gain=0.5)
    os.remove(tmp_path / "receiver.iterations")
    assert measure.main(["receiver", "--dir", str(tmp_path)]) == 1
    assert "receiver.iterations" in capsys.readouterr().err
    lines = (tmp_path / "receiver.params").read_text().splitlines()
    (tmp_path / "receiver.params").write_text("\n".join(line for line in lines if not line.startswith("end_time")))
    write_iterations(tmp_path / "receiver.iterations", [30000, 250000])
    assert measure.main(["receiver", "--dir", str(tmp_path)]) == 1


# broken inputs

def test_garbled_and_missing_inputs_fail(tmp_path, capsys):
    with pytest.raises(measure.MeasurementError):
        measure.read_table(os.path.join(CASES, "garbled.dat"))
    with pytest.raises(measure.MeasurementError):
        measure.read_table(os.path.join(CASES, "time_not_first.dat"))
    with pytest.raises(measure.MeasurementError):
        measure.read_params(os.path.join(CASES, "short_line.params"))
    assert measure.main(["idle", "--dir", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_missing_parameter_fails(tmp_path, capsys):
    receiver_case(tmp_path, gain_i=10.0, gain_q=10.0, lead_deg=90.0, far_gain=0.5)
    lines = (tmp_path / "receiver.params").read_text().splitlines()
    (tmp_path / "receiver.params").write_text("\n".join(line for line in lines if not line.startswith("f_lo")))
    assert measure.main(["receiver", "--dir", str(tmp_path)]) == 1
    assert "f_lo" in capsys.readouterr().err


def test_blocker_drop_holds_with_the_baseline_order_and_a_later_window(tmp_path):
    time = uneven_time(5.9e-6, 9.0e-6)
    incident = 0.005
    rf_blocker = np.where(time < 7.5e-6, 0.0, 0.316 * np.sin(2 * np.pi * (F_LO + FAR) * time + 0.7))
    source = incident * np.sin(2 * np.pi * (F_LO + IN_BAND) * time) + rf_blocker
    gain = np.where(time < 7.5e-6, 13.0, 12.9)
    blocker = np.where(time < 7.5e-6, 0.0, 0.3 * np.sin(2 * np.pi * FAR * time))
    output = (gain * incident * np.sin(2 * np.pi * IN_BAND * time) + blocker
              + 1e-3 * np.exp(-(time - 5.9e-6) / 0.55e-6) + lo_residue(time))
    columns = {"time": time, "v(src_p)": source, "v(src_n)": -source,
               "v(outip)": 0.6 + output / 2, "v(outin)": 0.6 - output / 2}
    params = {"f_lo": F_LO, "offset_in_band": IN_BAND, "offset_blocker": FAR, "alone_start": 6.1e-6,
              "alone_stop": 7.1e-6, "blocked_start": 7.7e-6, "blocked_stop": 8.7e-6}
    write_bench(tmp_path, "blocker", params, columns)
    changes = [abs(change) for name, _, _, change in
               measure.refit(measure.blocker, {"blocker": measure.read_table(tmp_path / "blocker.dat")},
                             measure.read_params(tmp_path / "blocker.params"))
               if name == "gain_drop_db"]
    # a drop of 0.07 dB against 1 dB: a tenth of the margin is 0.09 dB
    assert len(changes) == 3
    assert max(changes) < 0.09


# path-node ripple

def test_path_ripple_reads_each_node_in_microvolts_for_10_mv(tmp_path, capsys):
    # 20 mV of ripple on one supply, so every figure is halved to its 10 mV value
    t_lo, f = 50e-9, 2e6
    quiet_time = uneven_time(0, 0.8e-6, seed=5)
    ripple_time = uneven_time(0, 0.8e-6, seed=9)

    def nodes(time, scale):
        wave = scale * np.sin(2 * np.pi * f * (time - t_lo)) * (time > t_lo)
        residue = lo_residue(time)
        columns = {"time": time, "v(vrf)": 0.4 + 20e-6 * wave + residue}
        for name, level in (("bb_ip", 0.4), ("bb_in", 0.4), ("bb_qp", 0.4), ("bb_qn", 0.4)):
            columns[f"v({name})"] = level + residue
        columns["v(bb_ip)"] += 1e-3 * wave + 2e-6 * wave
        columns["v(bb_in)"] += 1e-3 * wave
        columns["v(bb_qp)"] += 0.5e-3 * wave
        columns["v(bb_qn)"] += 0.5e-3 * wave
        columns["v(outip)"] = 0.55 + 5e-3 * wave + 50e-6 * wave
        columns["v(outin)"] = 0.55 + 5e-3 * wave
        columns["v(outqp)"] = 0.55 + 2e-3 * wave
        columns["v(outqn)"] = 0.55 + 2e-3 * wave
        columns["v(xswitch.rf_p)"] = 0.4 + 1e-3 * wave
        columns["v(xswitch.rf_n)"] = 0.4 + 1e-3 * wave
        return columns

    write_bench(tmp_path, "path_ripple_quiet", {}, nodes(quiet_time, 0.0))
    rippled = nodes(ripple_time, 1.0)
    rippled["v(supply_lo)"] = 1.8 + 0.02 * np.sin(2 * np.pi * f * (ripple_time - t_lo)) * (ripple_time > t_lo)
    rippled["v(supply_bb)"] = 1.8 * np.ones_like(ripple_time)
    rippled["v(supply_bias)"] = 1.8 * np.ones_like(ripple_time)
    write_bench(tmp_path, "path_ripple_ripple", {}, rippled)
    with open(tmp_path / "path_ripple.params", "w") as handle:
        handle.write(f"f_ripple {f!r}\nwindow_start {t_lo + 0.2e-6!r}\nwindow_stop {t_lo + 0.7e-6!r}\n")
    figures = {name: values[0] for name, values in figures_of(capsys, ["path_ripple", "--dir", str(tmp_path)]).items()}
    assert figures["path_common_i_uv"] == pytest.approx(500.5, rel=2e-3)
    assert figures["path_differential_i_uv"] == pytest.approx(1.0, rel=2e-2)
    assert figures["path_common_q_uv"] == pytest.approx(250.0, rel=2e-3)
    assert figures["output_differential_i_uv"] == pytest.approx(25.0, rel=5e-3)
    assert figures["output_common_q_uv"] == pytest.approx(1000.0, rel=2e-3)
    assert figures["rf_common_uv"] == pytest.approx(500.0, rel=2e-3)
    assert figures["vrf_uv"] == pytest.approx(10.0, rel=1e-2)
    os.remove(tmp_path / "path_ripple_ripple.dat")
    assert measure.main(["path_ripple", "--dir", str(tmp_path)]) == 1


# transistor gain for the model

def model_gain_case(tmp_path, gain_i, gain_q, shift_i, shift_q, incident=0.005):
    # the LO starts at 6.3 us and the outputs step by the LO's offset shift
    time = uneven_time(5.9e-6, 7.5e-6)
    running = time >= 6.3e-6
    source = incident * np.sin(2 * np.pi * (F_LO + IN_BAND) * time) * running
    out_i = (gain_i * incident * np.sin(2 * np.pi * IN_BAND * time) + shift_i) * running - 0.004
    out_q = (gain_q * incident * np.cos(2 * np.pi * IN_BAND * time) + shift_q) * running + 0.007
    columns = {
        "time": time,
        "v(src_p)": source, "v(src_n)": -source,
        "v(outip)": 0.55 + out_i / 2, "v(outin)": 0.55 - out_i / 2,
        "v(outqp)": 0.56 + out_q / 2, "v(outqn)": 0.56 - out_q / 2,
    }
    params = {"f_lo": F_LO, "offset_in_band": IN_BAND, "t_lo": 6.3e-6,
              "window_start": 6.5e-6, "window_stop": 7.5e-6}
    write_bench(tmp_path, "model_gain", params, columns)
    write_iterations(tmp_path / "model_gain.iterations", [120000])


@pytest.mark.parametrize("gain_i, gain_q", [(12.0, 6.0), (6.0, 12.0)])
def test_model_gain_and_lo_offset_shift(tmp_path, capsys, gain_i, gain_q):
    model_gain_case(tmp_path, gain_i, gain_q, shift_i=0.0015, shift_q=-0.0008)
    figures = figures_of(capsys, ["model_gain", "--dir", str(tmp_path)])
    assert figures["transistor_gain_db"] == pytest.approx([20 * math.log10(gain_i)], abs=0.01)
    assert figures["transistor_gain_q_db"] == pytest.approx([20 * math.log10(gain_q)], abs=0.01)
    assert figures["lo_offset_shift_mv"] == pytest.approx([1.5, -0.8], abs=0.01)


def test_model_gain_without_the_lo_start_fails(tmp_path, capsys):
    model_gain_case(tmp_path, 10.0, 10.0, 0.0, 0.0)
    params = measure.read_params(tmp_path / "model_gain.params")
    del params["t_lo"]
    with pytest.raises(KeyError):
        measure.model_gain({"model_gain": measure.read_table(tmp_path / "model_gain.dat")}, params)
