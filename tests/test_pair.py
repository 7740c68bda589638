"""benches/pair.py: the calibration, the state it hands on and the LO phases, with ngspice replaced by files of known content."""

import os
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import test_measure  # noqa: E402

import measure  # noqa: E402  (benches/ is on the path through test_measure)
import pair  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
T_LO = 10.85e-6
VDD = 1.8
PRINTED = ("initial_offset_mv = 0.7\ninitial_offset_mv = 0.9\ntrim_code = 37\ntrim_code = 26\n"
           "Total iterations = 31834\nTransient analysis time = 120.5\n")
# trim codes 37 and 26, swap and strobe low, short_bb low, lo_en and cal_done high
LEVELS = dict({f"dac_i{bit}": (37 >> bit) & 1 for bit in range(6)}, **{f"dac_q{bit}": (26 >> bit) & 1 for bit in range(6)},
              swap=0, strobe=0, short_bb=0, lo_en=1, cal_done=1)
OUTPUTS = {"outip": 0.6004, "outin": 0.5996, "outqp": 0.6011, "outqn": 0.5989}


def write_raw(path, names, rows):
    """A binary raw file as ngspice's write command makes it, the first variable time."""
    rows = np.asarray(rows, dtype="<f8")
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {rows.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(names)]
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(rows.tobytes())


def state_file(path, end=T_LO, levels=LEVELS, outputs=OUTPUTS):
    nodes = {f"xdut.xcal.{name}_a": level * VDD for name, level in levels.items()}
    nodes.update(outputs)
    nodes.update({"supply": VDD, "vdd": 1.79, "xdut.bb_ip": 0.41, "xdut.xswitch.a_530_1160#": 0.37})
    names = [("time", "time")] + [(f"v({name})", "voltage") for name in nodes]
    names += [("v(m.xdut.xtia_i.m1#body)", "voltage"), ("i(vsupply)", "current")]
    last = [end] + list(nodes.values()) + [0.2, -0.01]
    first = [0.0] + [0.0] * (len(names) - 1)
    write_raw(path, names, [first, last])


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder under signoff's variables, whose simulations write made files into place."""
    case = tmp_path / "case"
    case.mkdir()
    test_measure.idle_case(case, 2e-3, -4e-3, 0.05e-3, 0.2e-3)
    for phase in ("quiet", "ripple"):
        # the LO phase starts from the state's outputs
        table = case / "lo" / f"idle_{phase}.dat"
        lines = table.read_text().splitlines()
        names = lines[0].split()
        values = lines[1].split()
        for name, value in OUTPUTS.items():
            values[names.index(f"v({name})")] = repr(value)
        lines[1] = " ".join(values)
        table.write_text("\n".join(lines) + "\n")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    runs = []

    def simulate(folder, text):
        run = os.path.basename(folder)
        runs.append((run, text))
        if run == "calibration":
            with open(os.path.join(folder, "calibration.params"), "w") as handle:
                handle.write(f"t_lo {T_LO!r}\nvdd {VDD!r}\n")
            state_file(os.path.join(folder, "state.raw"))
            return PRINTED
        shutil.copytree(case / run, folder, dirs_exist_ok=True)
        rippled = "\n.param rippled_phase=1\n" in text
        if not rippled:
            os.remove(os.path.join(folder, "idle_ripple.dat"))
        return ("Total iterations = 200000\nTransient analysis time = 480.0\n"
                + ("Total iterations = 210000\nTransient analysis time = 490.0\n" if rippled else ""))

    monkeypatch.setattr(pair, "simulate", simulate)
    for name, value in (("DIR", run_dir), ("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.chdir(ROOT)
    return runs


def printed(capsys):
    return [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]


def test_a_mismatch_sample_runs_both_phases(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert pair.main(["pair.py", "idle"]) == 0
    assert [run for run, _ in bench] == ["calibration", "lo"]
    names = printed(capsys)
    assert names.count("ripple_rejection_db") == 2
    assert names.count("trim_code") == 2
    for name in ("calibration_iterations", "quiet_iterations", "ripple_iterations", "quiet_iterations_per_us", "quiet_seconds",
                 "grid_step_ps", "grid_points"):
        assert name in names


def test_the_lo_deck_holds_the_calibrated_levels_and_starts_from_the_state(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert pair.main(["pair.py", "idle"]) == 0
    text = dict(bench)["lo"]
    for name, level in LEVELS.items():
        assert f".param held_{name}={level}\n" in text
    conditions = open(os.path.join(os.environ["SIGNOFF_DIR"], "lo", "state.ic")).read()
    assert ".ic v(outip)=0.6004\n" in conditions and ".ic v(xdut.bb_ip)=0.41\n" in conditions
    assert ".ic v(xdut.xswitch.a_530_1160#)=0.37\n" in conditions
    # no clamp on a node that a source drives, and none on a device's internal node
    assert "supply)" not in conditions and "dac_i5_a" not in conditions and "#body" not in conditions
    # the calibration's waveforms are not kept
    assert not os.path.exists(os.path.join(os.environ["SIGNOFF_DIR"], "calibration", "state.raw"))


def test_iterations_per_microsecond_of_running_lo(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert pair.main(["pair.py", "idle"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # the case's phases run 0.85 us
    assert float(figures["quiet_iterations_per_us"]) == pytest.approx(200000 / 0.85, rel=1e-4)
    assert float(figures["ripple_iterations_per_us"]) == pytest.approx(210000 / 0.85, rel=1e-4)
    assert figures["calibration_iterations"] == "31834"
    assert figures["calibration_seconds"] == "120.5" and figures["ripple_seconds"] == "490.0"


def test_the_nominal_draw_runs_the_quiet_phase_alone(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert pair.main(["pair.py", "idle"]) == 0
    assert "\n.param rippled_phase=0\n" in dict(bench)["lo"]
    names = printed(capsys)
    assert "ripple_rejection_db" not in names and "ripple_iterations" not in names
    assert names.count("residual_offset_mv") == 2 and "power_mw" in names and "trim_code" in names


def test_without_the_seed_variable_it_fails(bench, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert pair.main(["pair.py", "idle"]) == 1
    assert bench == []
    assert "SIGNOFF_SEED" in capsys.readouterr().err


def test_paired_asks_for_both_phases_on_the_nominal_draw(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("SIGNOFF_PAIRED", "1.0")
    assert pair.main(["pair.py", "idle"]) == 0
    assert printed(capsys).count("ripple_rejection_db") == 2
    # the switch is the script's own and never reaches a deck
    assert not any(".param paired" in text for _, text in bench)
    assert "\n.param rippled_phase=1\n" in dict(bench)["lo"]


def test_a_ripple_moved_by_at_goes_to_the_rippled_phase_alone(bench, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "2")
    monkeypatch.setenv("SIGNOFF_RIPPLE", "20m")
    assert pair.main(["pair.py", "idle"]) == 0
    texts = dict(bench)
    assert texts["calibration"].endswith(".param ripple=0\n.end\n")
    assert ".param ripple_on=20m\n" in texts["lo"] and ".param ripple=20m" not in texts["lo"]


def test_a_calibration_that_prints_no_figure_fails(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    simulate = pair.simulate
    monkeypatch.setattr(pair, "simulate", lambda folder, text: simulate(folder, text) and "Total iterations = 5\nTransient analysis time = 1\n")
    assert pair.main(["pair.py", "idle"]) == 1
    assert "printed no figure" in capsys.readouterr().err


def test_a_missing_iteration_count_fails(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    simulate = pair.simulate
    monkeypatch.setattr(pair, "simulate",
                        lambda folder, text: simulate(folder, text).replace("Total iterations = 210000\n", ""))
    assert pair.main(["pair.py", "idle"]) == 1
    assert "iteration counts" in capsys.readouterr().err


def test_an_lo_phase_that_does_not_start_from_the_state_fails(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    simulate = pair.simulate

    def moved(folder, text):
        output = simulate(folder, text)
        if os.path.basename(folder) == "calibration":
            state_file(os.path.join(folder, "state.raw"), outputs=dict(OUTPUTS, outqn=0.5979))
        return output

    monkeypatch.setattr(pair, "simulate", moved)
    assert pair.main(["pair.py", "idle"]) == 1
    assert "outqn restarts at 0.598900 V, not at 0.597900 V" in capsys.readouterr().err


# state file

def test_state_is_the_node_voltages_at_the_last_point(tmp_path):
    state_file(tmp_path / "state.raw")
    state = pair.read_state(tmp_path / "state.raw", T_LO)
    assert state["outip"] == 0.6004 and state["xdut.bb_ip"] == 0.41
    assert state["xdut.xcal.lo_en_a"] == VDD
    # a node of the extracted core, not a device's own
    assert state["xdut.xswitch.a_530_1160#"] == 0.37
    assert not any(name.endswith("body") for name in state) and "vsupply" not in str(state)


def test_missing_truncated_or_garbled_state_fails(tmp_path):
    path = tmp_path / "state.raw"
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        pair.read_state(path, T_LO)
    state_file(path)
    data = path.read_bytes()
    path.write_bytes(data[:-8])
    with pytest.raises(measure.MeasurementError, match="bytes of values"):
        pair.read_state(path, T_LO)
    path.write_bytes(data.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(measure.MeasurementError, match="not a binary raw file"):
        pair.read_state(path, T_LO)
    path.write_bytes(data.replace(b"No. Variables: ", b"No. Varibles: "))
    with pytest.raises(measure.MeasurementError, match="count"):
        pair.read_state(path, T_LO)
    shutil.copyfile(os.path.join(test_measure.CASES, "garbled_state.txt"), path)
    with pytest.raises(measure.MeasurementError):
        pair.read_state(path, T_LO)


def test_state_not_at_the_lo_start_fails(tmp_path):
    state_file(tmp_path / "state.raw", end=T_LO - 2e-9)
    with pytest.raises(measure.MeasurementError, match="not at"):
        pair.read_state(tmp_path / "state.raw", T_LO)


def test_a_missing_state_file_fails_the_bench(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    simulate = pair.simulate

    def lost(folder, text):
        output = simulate(folder, text)
        if os.path.basename(folder) == "calibration":
            os.remove(os.path.join(folder, "state.raw"))
        return output

    monkeypatch.setattr(pair, "simulate", lost)
    assert pair.main(["pair.py", "idle"]) == 1
    assert "cannot read the state file" in capsys.readouterr().err
    assert [run for run, _ in bench] == ["calibration"]


@pytest.mark.parametrize("name, volts, message", [
    ("strobe", 0.9, "strobe was switching"),
    ("lo_en", 0.0, "lo_en is 0 at the LO start"),
    ("short_bb", 1.8, "short_bb is 1 at the LO start"),
])
def test_logic_not_settled_at_the_lo_start_fails(name, volts, message):
    state = {f"xdut.xcal.{output}_a": level * VDD for output, level in LEVELS.items()}
    state[f"xdut.xcal.{name}_a"] = volts
    with pytest.raises(measure.MeasurementError, match=message):
        pair.held_levels(state, VDD)


def test_held_levels_give_the_trim_codes_with_the_msb_first():
    state = {f"xdut.xcal.{output}_a": level * VDD for output, level in LEVELS.items()}
    levels = pair.held_levels(state, VDD)
    assert pair.trim_codes(levels) == [37, 26]


# compiled logic for d_cosim

def test_d_cosim_gets_a_lowercase_name_in_the_run_folder_under_a_path_with_capitals(tmp_path):
    root = tmp_path / "Projects" / "Gyrelle"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "build" / "rtl" / "gyrelle_cal.vvp").write_text("#! compiled logic\n")
    folder = root / "build" / "Run" / "calibration"
    text = pair.deck_text(os.path.join(ROOT, "benches", "idle.sp"), "header.spice", "cells.spice", {}, root=str(root))
    text = pair.local_logic(text, str(folder), root=str(root))
    (line,) = [line for line in text.splitlines() if line.startswith(".model gyrelle_cal_logic")]
    assert 'sim_args=["gyrelle_cal.vvp"]' in line
    # ngspice lowercases the deck, which must leave the name as it is
    assert line == line.lower()
    assert (folder / "gyrelle_cal.vvp").read_text() == "#! compiled logic\n"


def test_a_deck_whose_d_cosim_names_no_compiled_logic_fails(tmp_path):
    text = '.model gyrelle_cal_logic d_cosim(simulation="ivlng" sim_args=["/elsewhere/gyrelle_cal.vvp"])\n'
    with pytest.raises(measure.MeasurementError, match="sim_args"):
        pair.local_logic(text, str(tmp_path / "run"), root=str(tmp_path))
