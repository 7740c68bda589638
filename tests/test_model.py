import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import offset, parameters, receiver

# a plain port: no coupling or shunt capacitance, an ideal amplifier
IDEAL = {
    "f_lo_hz": 450e6,
    "switch_pair_ohm": 0.0,
    "edge_ps": 0.0,
    "gate_swing_v": 1.8,
    "pair_curve_v": [-0.2, 0.0, 0.2, 0.4],
    "pair_curve_ohm": [1 / 0.12, 10.0, 12.5, 1 / 0.06],
    "path_pf": 150.0,
    "coupling_pf": 1e9,
    "rf_shunt_pf": 0.0,
    "port_shunt_pf": 0.0,
    "rin_ohm": 2000.0,
    "cc_pf": 1e9,
    "rf_ohm": 20000.0,
    "cf_pf": 1e-6,
    "amplifier_gain_db": 300.0,
    "amplifier_pole_hz": 1e15,
}


def test_window_coefficients():
    assert receiver.window_coefficient(1) == pytest.approx(2 * np.sqrt(2) / np.pi)
    assert receiver.window_coefficient(-3) == pytest.approx(2 * np.sqrt(2) / (3 * np.pi))
    harmonics = receiver.folded_harmonics(9)
    assert list(harmonics) == [1, -3, 5, -7, 9, -11, 13, -15, 17]
    # the folded set carries all of the window sequence's power
    assert np.sum(receiver.window_coefficient(receiver.folded_harmonics(20001)) ** 2) == pytest.approx(1, abs=1e-4)


def test_ramp_coefficients():
    # a window with ramps of a tenth of a period: the sinc of the ramp times the window's
    assert receiver.window_coefficient(2, 0.1) == pytest.approx(np.sinc(0.5) * np.sinc(0.2))
    # conductance 0.1 - 0.1 level per volt vanishes 1 V up, so 1 V of overdrive
    assert receiver.pair_overdrive(IDEAL) == pytest.approx(1.0)
    ramped = dict(IDEAL, edge_ps=80.0)
    assert receiver.conduction_ramp(ramped) == pytest.approx(100e-12 / 1.8 * 450e6)


def test_ideal_four_path_in_band():
    # With no switch resistance, the path pair settles at the window's mean of the
    # EMF (0.9 of twice the incident), loaded by the 100 ohm source at twice its
    # value (half the time on I) against 2 Rin.
    sinc = 2 * np.sqrt(2) / np.pi
    load = 2 * IDEAL["rin_ohm"]
    expected = 2 * sinc * load / (load + 2 * receiver.SOURCE_OHM)
    assert abs(receiver.path_voltage(1e3, IDEAL)[0]) == pytest.approx(expected, rel=1e-3)


def test_ideal_four_path_pole():
    # The path pair is a single RC pole: C/2 against 200 ohm in parallel with 2 Rin.
    resistance = 1 / (1 / (2 * receiver.SOURCE_OHM) + 1 / (2 * IDEAL["rin_ohm"]))
    pole = 1 / (2 * np.pi * resistance * IDEAL["path_pf"] * 1e-12 / 2)
    ratio = abs(receiver.path_voltage(pole, IDEAL)[0] / receiver.path_voltage(1e3, IDEAL)[0])
    assert ratio == pytest.approx(1 / np.sqrt(2), rel=1e-3)


def test_switch_resistance_adds_to_the_source():
    lossy = dict(IDEAL, switch_pair_ohm=25.0)
    sinc = 2 * np.sqrt(2) / np.pi
    load = 2 * IDEAL["rin_ohm"]
    expected = 2 * sinc * load / (load + 2 * (receiver.SOURCE_OHM + 2 * 25.0))
    assert abs(receiver.path_voltage(1e3, lossy)[0]) == pytest.approx(expected, rel=1e-3)


def test_ideal_tia():
    assert abs(receiver.tia_gain(2e6, IDEAL)) == pytest.approx(10, rel=1e-6)
    # the Rf Cf pole alone
    single = dict(IDEAL, cf_pf=1.0)
    pole = 1 / (2 * np.pi * single["rf_ohm"] * 1e-12)
    assert abs(receiver.tia_gain(pole, single)) == pytest.approx(10 / np.sqrt(2), rel=1e-3)
    # finite loop gain of 40 dB with beta 1/11
    finite = dict(IDEAL, amplifier_gain_db=40.0)
    assert abs(receiver.tia_gain(2e6, finite)) == pytest.approx(10 * 100 / 11 / (1 + 100 / 11), rel=1e-6)


def test_amplifier_found_again():
    case = dict(IDEAL, cf_pf=1.0, cc_pf=250.0, amplifier_gain_db=37.0, amplifier_pole_hz=3e6)
    case["tia_gain_db"] = 20 * np.log10(abs(receiver.tia_gain(2e6, case)))
    case["tia_pole_mhz"] = receiver.tia_pole_hz(case, 3e6) / 1e6
    gain, pole = receiver.fit_amplifier(case)
    assert gain == pytest.approx(37.0, abs=0.01)
    assert pole == pytest.approx(3e6, rel=1e-3)


def test_cycle_average():
    levels = np.array([-1.0, 0.0, 1.0])
    # 1 + |x| over a cosine of 0.5 V: 1 + 0.5 times the mean of |cos|
    assert receiver.cycle_average((levels, np.array([2.0, 1.0, 2.0])), 0.5) == pytest.approx(1 + 1 / np.pi, rel=1e-3)
    # a rising curve averages out to its middle
    assert receiver.cycle_average((levels, np.array([0.0, 1.0, 2.0])), 1.0) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        receiver.cycle_average((levels, np.array([0.0, 1.0, 2.0])), 1.5)


def test_blocker_drop_grows_with_pair_resistance():
    case = dict(IDEAL, switch_pair_ohm=15.0, cf_pf=1.0, cc_pf=250.0, amplifier_gain_db=37.0, amplifier_pole_hz=3e6,
                pair_curve_v=[-1.0, -0.2, 0.0, 0.4, 1.0], pair_curve_ohm=[15.0, 15.0, 15.0, 55.0, 115.0],
                tia_curve_v=[-2.0, 0.0, 2.0], tia_curve_gain=[9.0, 9.0, 9.0])
    small = receiver.blocked_gain_drop_db(-30, 40e6, case)
    large = receiver.blocked_gain_drop_db(5, 40e6, case)
    assert small == pytest.approx(0, abs=0.01)
    assert large > small + 0.05


def test_search_lands_on_the_transition():
    step = 1.5
    # output at code c is start + 1.5 (c - 32); the highest code under the threshold
    code = offset.search(np.array([0.1, -10.0, 10.0]), step, 0.0, 0.0)
    assert list(code) == [31, 38, 25]


def test_swap_cancels_the_comparator():
    step = 1.5
    start = np.linspace(-20, 20, 401)
    clean, _ = offset.calibrated_code(start, step, 0.0, 0.0)
    for comparator in (-4.0, 4.0):
        code, _ = offset.calibrated_code(start, step, 0.0, comparator)
        assert np.max(np.abs(code - clean)) <= 1
        residual = offset.dac_output(code, start, step, 0.0)
        assert np.max(np.abs(residual)) <= step * 1.01


def test_mid_code_dnl_widens_the_residual():
    step = 1.5
    start = np.linspace(-3, 3, 601)
    code, _ = offset.calibrated_code(start, step, 0.0, 0.0)
    even = np.max(np.abs(offset.dac_output(code, start, step, 0.0)))
    # a wide mid step of 1.4 LSB leaves up to 1.4 LSB, a narrow one leaves the other steps' 1 LSB
    for dnl, worst in ((0.4, 1.4 * step), (-0.4, step)):
        code, _ = offset.calibrated_code(start, step, dnl, 0.0)
        assert np.max(np.abs(offset.dac_output(code, start, step, dnl))) == pytest.approx(worst, abs=0.02)
    assert even == pytest.approx(step, abs=0.02)


def test_worst_of_unequal_values_either_order():
    assert offset.percentile_magnitude(np.array([-3.0, 1.0]), 100) == 3.0
    assert offset.percentile_magnitude(np.array([1.0, -3.0]), 100) == 3.0
    assert offset.percentile_magnitude(np.array([3.0, -1.0]), 100) == 3.0


def parameter_file(tmp_path, **changes):
    values = {name: 1.0 for name in parameters.REQUIRED}
    values.update(pair_curve_v=[-0.1, 0.0, 0.1], pair_curve_ohm=[14.0, 15.0, 16.0],
                  tia_curve_v=[-0.5, 0.0, 0.5], tia_curve_gain=[8.0, 8.3, 8.0])
    values.update(changes)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({name: {"value": value, "source": "test"} for name, value in values.items()}))
    return path


def test_parameter_file_reads(tmp_path):
    assert parameters.load(parameter_file(tmp_path))["switch_pair_ohm"] == 1.0


def test_missing_parameter_file(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(tmp_path / "parameters.json")


def test_missing_parameter(tmp_path):
    path = parameter_file(tmp_path)
    document = json.loads(path.read_text())
    del document["rin_ohm"]
    path.write_text(json.dumps(document))
    with pytest.raises(parameters.ParameterError, match="rin_ohm"):
        parameters.load(path)


@pytest.mark.parametrize("value", ["15", None, float("nan"), True, -2.0])
def test_garbled_parameter(tmp_path, value):
    with pytest.raises(parameters.ParameterError):
        parameters.load(parameter_file(tmp_path, switch_pair_ohm=value))


def test_garbled_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"switch_pair_ohm": {"value": 14.6,')
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


def test_curve_out_of_order(tmp_path):
    with pytest.raises(parameters.ParameterError):
        parameters.load(parameter_file(tmp_path, tia_curve_v=[0.0, -0.5, 0.5]))
