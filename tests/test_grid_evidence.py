"""benches/grid_evidence.py: the verdicts on the grid from known tones."""

import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import grid_evidence  # noqa: E402


def tone(microvolts, degrees):
    return microvolts * 1e-6 * cmath.exp(1j * math.radians(degrees))


def verdicts(tones, step_ps=10):
    return {name: (value, passed) for name, value, passed in grid_evidence.checks(tones, step_ps)}


BASE = (tone(18.0, 110.0), tone(15.0, 20.0))


def test_agreement_is_taken_on_the_phasors():
    # 18 uV turned by 30 degrees is 9.3 uV away although its size is the same
    tones = {"10ps_10mv": BASE, "5ps_10mv": (tone(18.0, 140.0), BASE[1]), "2.5ps_10mv": (tone(18.0, 145.0), BASE[1]),
             "10ps_5mv": BASE, "10ps_20mv": BASE}
    found = verdicts(tones)
    assert found["step_difference_5ps_uv"][0] == pytest.approx(2 * 18.0 * math.sin(math.radians(15.0)))
    assert found["step_difference_5ps_uv"][1]
    assert not found["step_difference_2.5ps_uv"][1]
    assert found["linearity_5mv"] == (0.0, True) and found["linearity_20mv"] == (0.0, True)


def test_a_tone_that_does_not_scale_with_the_ripple_fails_in_either_direction():
    for scale, passed in ((1.09, True), (0.91, True), (1.11, False), (0.89, False), (2.0, False), (0.5, False)):
        tones = {"10ps_10mv": BASE, "10ps_5mv": (BASE[0], BASE[1] * scale), "10ps_20mv": BASE}
        value, verdict = verdicts(tones)["linearity_5mv"]
        assert verdict == passed
        assert value == pytest.approx(abs(scale - 1))


def test_a_run_that_did_not_finish_fails_its_check():
    found = verdicts({"10ps_10mv": BASE, "10ps_5mv": BASE})
    assert found["step_difference_5ps_uv"] == (None, False)
    assert found["linearity_20mv"] == (None, False)
    assert found["linearity_5mv"][1]
    assert not any(passed for _, passed in verdicts({}).values())

