"""Gain of the Gyrelle receiver as equations: the 4-path filter, the TIA and their compression."""

import numpy as np
from scipy import optimize

SOURCE_OHM = 100.0
HARMONICS = 401


def window_coefficient(harmonic, ramp=0.0):
    """Fourier coefficient of the 25% window sequence at one LO harmonic, ramps as a share of the period."""
    harmonic = np.asarray(harmonic, dtype=float)
    return np.sinc(harmonic / 4) * np.sinc(harmonic * ramp)


def pair_overdrive(p):
    """Gate overdrive of a closed pair at the RF node's rest level, where its conductance would vanish."""
    levels = np.asarray(p["pair_curve_v"])
    conductance = 1 / np.asarray(p["pair_curve_ohm"])
    # the straight part of the curve, about the rest level
    inside = (levels >= -0.2) & (levels <= 0.4)
    if np.count_nonzero(inside) < 3:
        raise ValueError("the pair curve has under three levels between -0.2 and 0.4 V")
    slope, intercept = np.polyfit(levels[inside], conductance[inside], 1)
    if slope >= 0:
        raise ValueError("the pair's conductance does not fall as the RF node rises")
    return -intercept / slope


def conduction_ramp(p):
    """Time a switch takes from turn-on to full conductance, as a share of the LO period.

    The gate line's 10-90% edge is stretched to its full swing, and the pair conducts
    over the last part of it, in proportion to its overdrive.
    """
    full_edge = p["edge_ps"] * 1e-12 / 0.8
    return full_edge * min(pair_overdrive(p) / p["gate_swing_v"], 1.0) * p["f_lo_hz"]


def folded_harmonics(count=HARMONICS):
    """Harmonics that a four-phase window sequence folds onto one path pair: 1, -3, 5, -7, ..."""
    orders = np.arange(count)
    return np.where(orders % 2 == 0, 1 + 4 * (orders // 2), -(3 + 4 * (orders // 2)))


def source_thevenin(frequency, p):
    """EMF ratio and impedance of the 100 ohm port seen from the RF nodes, differential."""
    omega = 2 * np.pi * np.abs(frequency)
    # the reactances change sign with the frequency's
    sign = np.sign(frequency)
    port = SOURCE_OHM / (1 + 1j * sign * omega * SOURCE_OHM * p["port_shunt_pf"] * 1e-12 / 2)
    source = port + 2 / (1j * sign * omega * p["coupling_pf"] * 1e-12)
    shunt = 1j * sign * omega * p["rf_shunt_pf"] * 1e-12 / 2
    ratio = port / SOURCE_OHM / (1 + source * shunt)
    return ratio, source / (1 + source * shunt)


def switched_impedance(frequency, p, pair_ohm=None):
    """Series impedance through one closed window, port to path pair."""
    pair = p["switch_pair_ohm"] if pair_ohm is None else pair_ohm
    return source_thevenin(frequency, p)[1] + 2 * pair


def tia_input_impedance(offset, p):
    """Rin through Cc into the summing node, differential."""
    omega = 2 * np.pi * offset
    rin = p["rin_ohm"] + 1 / (1j * omega * p["cc_pf"] * 1e-12)
    return 2 * (rin + feedback_impedance(offset, p) / (1 + amplifier_gain(offset, p)))


def feedback_impedance(offset, p):
    return p["rf_ohm"] / (1 + 2j * np.pi * offset * p["rf_ohm"] * p["cf_pf"] * 1e-12)


def amplifier_gain(offset, p):
    """Amplifier gain with Rf on its output, a single pole."""
    return 10 ** (p["amplifier_gain_db"] / 20) / (1 + 1j * offset / p["amplifier_pole_hz"])


def path_voltage(offset, p, pair_ohm=None):
    """Differential path-node voltage of the I pair per incident volt, complex."""
    # drive through the fundamental, then every folded harmonic's conductance
    harmonics = folded_harmonics()
    ramp = conduction_ramp(p)
    weights = window_coefficient(harmonics, ramp) ** 2
    offset = np.atleast_1d(np.asarray(offset, dtype=float))
    result = np.empty(offset.shape, dtype=complex)
    for index, delta in enumerate(offset):
        rf = harmonics * p["f_lo_hz"] + delta
        impedance = switched_impedance(rf, p, pair_ohm)
        conductance = np.sum(weights / (2 * impedance))
        drive = window_coefficient(1, ramp) * source_thevenin(p["f_lo_hz"] + delta, p)[0] / impedance[0]
        path = 1j * 2 * np.pi * delta * p["path_pf"] * 1e-12 / 2
        load = 1 / tia_input_impedance(delta, p)
        result[index] = drive / (path + load + conductance)
    return result


def rf_node_voltage(offset, p, pair_ohm=None):
    """Fundamental at each RF node per incident volt, single-ended amplitude."""
    frequency = p["f_lo_hz"] + offset
    ratio, thevenin = source_thevenin(frequency, p)
    path = path_voltage(offset, p, pair_ohm)
    current = (ratio - window_coefficient(1, conduction_ramp(p)) * path / 2) / switched_impedance(frequency, p, pair_ohm)
    return np.abs(ratio - thevenin * current)


def tia_gain(offset, p):
    """Closed-loop TIA gain from the path pair to the output pair, complex."""
    omega = 2 * np.pi * np.asarray(offset, dtype=float)
    rin = p["rin_ohm"] + 1 / (1j * omega * p["cc_pf"] * 1e-12)
    feedback = feedback_impedance(offset, p)
    loop = amplifier_gain(offset, p) * rin / (rin + feedback)
    return -feedback / rin / (1 + 1 / loop)


def tia_pole_hz(p, pole_hz):
    """-3 dB point above the passband of the TIA for an amplifier pole, on the tia_ac grid."""
    grid = np.logspace(3, 9, 301)
    gain = 20 * np.log10(np.abs(tia_gain(grid, dict(p, amplifier_pole_hz=pole_hz))))
    peak = np.argmax(gain)
    above = np.nonzero(gain[peak:] < gain[peak] - 3)[0]
    if len(above) == 0:
        return grid[-1]
    k = peak + above[0]
    fraction = (gain[peak] - 3 - gain[k - 1]) / (gain[k] - gain[k - 1])
    return float(np.exp(np.log(grid[k - 1]) + fraction * np.log(grid[k] / grid[k - 1])))


def fit_amplifier(p, offset=2e6):
    """Amplifier gain and pole that give the TIA gain and pole that tia_ac measured."""
    def error(point):
        trial = dict(p, amplifier_gain_db=point[0], amplifier_pole_hz=10 ** point[1])
        gain = 20 * np.log10(np.abs(tia_gain(offset, trial)))
        pole = tia_pole_hz(trial, trial["amplifier_pole_hz"]) / 1e6
        return [gain - p["tia_gain_db"], 20 * np.log10(pole / p["tia_pole_mhz"])]
    result = optimize.least_squares(error, x0=[30.0, 8.0], bounds=([0.0, 4.0], [80.0, 11.0]), xtol=1e-12)
    if np.max(np.abs(result.fun)) > 0.01:
        raise ValueError(f"no amplifier gives tia_gain_db {p['tia_gain_db']:.3f} dB and tia_pole_mhz "
                         f"{p['tia_pole_mhz']:.3f} MHz (misfit {result.fun} dB)")
    return result.x[0], 10 ** result.x[1]


def conversion_gain(offset, p, pair_ohm=None):
    """Incident volts to the differential I output, complex."""
    return path_voltage(offset, p, pair_ohm) * tia_gain(offset, p)


def gain_db(offset, p, pair_ohm=None):
    return 20 * np.log10(np.abs(conversion_gain(offset, p, pair_ohm)))


def rejection_db(p, near=2e6, far=40e6):
    return float(gain_db(near, p)[0] - gain_db(far, p)[0])


def incident_volts(power_dbm):
    """Peak incident voltage of a blocker available from the 100 ohm port."""
    return np.sqrt(2 * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10) * SOURCE_OHM)


def cycle_average(curve, amplitude, points=64):
    """Mean of a measured curve over one sine cycle of the given amplitude."""
    levels, values = curve
    phase = 2 * np.pi * (np.arange(points) + 0.5) / points
    swing = np.asarray(amplitude, dtype=float)[..., None] * np.cos(phase)
    if np.any(swing < levels[0]) or np.any(swing > levels[-1]):
        raise ValueError(f"a swing of {np.max(np.abs(swing)):.3g} V is outside the measured curve")
    return np.interp(swing, levels, values).mean(axis=-1)


def blocked_gain_drop_db(power_dbm, blocker_offset, p, near=2e6):
    """Gain lost at 2 MHz under a blocker, from the pair resistance and TIA gain against swing."""
    incident = incident_volts(power_dbm)
    pair_curve = (np.asarray(p["pair_curve_v"]), np.asarray(p["pair_curve_ohm"]))
    tia_curve = (np.asarray(p["tia_curve_v"]), np.asarray(p["tia_curve_gain"]))
    small = np.interp(0, *tia_curve)
    reference = np.abs(conversion_gain(near, p))[0]

    # pair resistance over the RF-node swing, then the blocker at the output
    pair = cycle_average(pair_curve, incident * rf_node_voltage(blocker_offset, p)[0])
    output = incident * np.abs(conversion_gain(blocker_offset, p, pair))[0]
    compression = cycle_average(tia_curve, output) / small
    blocked = np.abs(conversion_gain(near, p, pair))[0] * compression
    return 20 * np.log10(reference / blocked)


def blocker_sweep(powers_dbm, blocker_offset, p):
    drops = []
    for power in powers_dbm:
        try:
            drops.append(blocked_gain_drop_db(power, blocker_offset, p))
        except ValueError:
            drops.append(np.nan)
    return np.array(drops)


def oob_b1db_dbm(blocker_offset, p, low=-30.0, high=15.0):
    """Blocker power that costs 1 dB, within the swing the curves cover."""
    def excess(power):
        try:
            return blocked_gain_drop_db(power, blocker_offset, p) - 1
        except ValueError:
            return np.inf
    if excess(low) >= 0:
        raise ValueError(f"the gain is already 1 dB down at {low} dBm")
    # the last power inside the curves bounds the search
    powers = np.arange(low, high + 0.25, 0.25)
    values = np.array([excess(power) for power in powers])
    crossing = np.nonzero(values >= 0)[0]
    if len(crossing) == 0:
        raise ValueError(f"the gain drop stays under 1 dB up to {high} dBm")
    k = crossing[0]
    if not np.isfinite(values[k]):
        raise ValueError(f"the swing leaves the measured curves at {powers[k]} dBm before a 1 dB drop")
    return optimize.brentq(excess, powers[k - 1], powers[k], xtol=1e-3)
