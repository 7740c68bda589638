"""benches/pair.py: which runs a draw gets, with ngspice replaced by tables of known figures."""

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import test_measure  # noqa: E402

import pair  # noqa: E402  (benches/ is on the path through test_measure)

PRINTED = "initial_offset_mv = 0.7\ntrim_code = 31\n"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A run folder under signoff's variables, whose simulations copy a made case into place."""
    case = tmp_path / "case"
    case.mkdir()
    test_measure.idle_case(case, 2e-3, -4e-3, 0.05e-3, 0.2e-3)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    started = []

    def simulate(folder, text):
        run = os.path.basename(folder)
        started.append(run)
        shutil.copytree(case / run, folder, dirs_exist_ok=True)
        return PRINTED

    monkeypatch.setattr(pair, "simulate", simulate)
    for name, value in (("DIR", run_dir), ("HEADER", tmp_path / "header.spice"), ("NETLIST", tmp_path / "cells.spice")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
    return started


def printed(capsys):
    return [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]


def test_a_mismatch_sample_runs_the_pair(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert pair.main(["pair.py", "idle"]) == 0
    assert bench == ["quiet", "ripple"]
    assert printed(capsys).count("ripple_rejection_db") == 2


def test_the_nominal_draw_runs_without_ripple_alone(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert pair.main(["pair.py", "idle"]) == 0
    assert bench == ["quiet"]
    names = printed(capsys)
    assert "ripple_rejection_db" not in names
    assert names.count("residual_offset_mv") == 2 and "power_mw" in names and "trim_code" in names


def test_without_the_seed_variable_it_fails(bench, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert pair.main(["pair.py", "idle"]) == 1
    assert bench == []
    assert "SIGNOFF_SEED" in capsys.readouterr().err


def test_paired_asks_for_the_pair_on_the_nominal_draw(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.setenv("SIGNOFF_PAIRED", "1.0")
    decks = []
    simulate = pair.simulate
    monkeypatch.setattr(pair, "simulate", lambda folder, text: decks.append(text) or simulate(folder, text))
    assert pair.main(["pair.py", "idle"]) == 0
    assert bench == ["quiet", "ripple"]
    assert printed(capsys).count("ripple_rejection_db") == 2
    # the switch is the script's own and never reaches the deck
    assert not any(".param paired" in text for text in decks)


def test_a_run_that_prints_no_figure_fails(bench, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    simulate = pair.simulate
    monkeypatch.setattr(pair, "simulate", lambda folder, text: simulate(folder, text) and "")
    assert pair.main(["pair.py", "idle"]) == 1
    assert "printed no figure" in capsys.readouterr().err
