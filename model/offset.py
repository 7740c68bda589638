"""Residual offset after the two-search calibration, as equations of the DAC and comparator."""

import numpy as np

BITS = 6
MID_CODE = 32


def dac_output(code, start_mv, step_mv, mid_dnl_lsb):
    """TIA output against code, ideal steps except the 31 to 32 transition."""
    code = np.asarray(code)
    below = code < MID_CODE
    return np.where(below,
                    start_mv - step_mv * (1 + mid_dnl_lsb) - step_mv * (MID_CODE - 1 - code),
                    start_mv + step_mv * (code - MID_CODE))


def search(start_mv, step_mv, mid_dnl_lsb, threshold_mv):
    """Six-bit successive approximation: the highest code whose output stays under the threshold."""
    code = np.zeros(np.shape(start_mv), dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        too_high = dac_output(trial, start_mv, step_mv, mid_dnl_lsb) > threshold_mv
        code = np.where(too_high, code, trial)
    return code


def calibrated_code(start_mv, step_mv, mid_dnl_lsb, comparator_mv):
    """Mean of the straight and swapped searches, rounded up as the logic does."""
    first = search(start_mv, step_mv, mid_dnl_lsb, -comparator_mv)
    second = search(start_mv, step_mv, mid_dnl_lsb, comparator_mv)
    return (first + second + 1) >> 1, second


def coupling_tail_mv(jump_codes, step_mv, p, wait_s):
    """What the Cc tail leaves of a DAC jump after wait_s, from the summing node's error."""
    ratio = p["rf_ohm"] / p["rin_ohm"]
    loop = 10 ** (p["loop_gain_db"] / 20)
    tau = p["rin_ohm"] * p["cc_pf"] * 1e-12
    return -jump_codes * step_mv * ratio / loop * np.exp(-wait_s / tau)


def residual_offsets(p, draws=20000, seed=2026, wait_s=0.6e-6):
    """Residual output offsets (mV) over seeded draws of the start offset, DNL and comparator offset."""
    rng = np.random.default_rng(seed)
    step = p["dac_step_mv"]
    start = rng.normal(p["start_offset_mean_mv"], p["start_offset_sigma_mv"], draws)
    dnl = rng.normal(p["dac_dnl_mid_mean_lsb"], p["dac_dnl_mid_sigma_lsb"], draws)
    comparator = rng.normal(p["comparator_offset_mean_mv"], p["comparator_offset_sigma_mv"], draws)
    code, last = calibrated_code(start, step, dnl, comparator)
    residual = dac_output(code, start, step, dnl)
    tail = coupling_tail_mv(code - last, step, p, wait_s)
    return residual + tail + p["lo_offset_shift_mv"]


def percentile_magnitude(values, percent=99.9):
    return float(np.percentile(np.abs(values), percent))
