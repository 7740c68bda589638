"""The measured parameters of one corner, as the model bench writes them."""

import json
import math

# every parameter the model reads, with its unit
REQUIRED = {
    "f_lo_hz": "Hz",
    "switch_pair_ohm": "ohm",
    "edge_ps": "ps",
    "gate_swing_v": "V",
    "path_pf": "pF",
    "coupling_pf": "pF",
    "rf_shunt_pf": "pF",
    "port_shunt_pf": "pF",
    "rin_ohm": "ohm",
    "cc_pf": "pF",
    "rf_ohm": "ohm",
    "cf_pf": "pF",
    "loop_gain_db": "dB",
    "tia_pole_mhz": "MHz",
    "tia_gain_db": "dB",
    "amplifier_gain_db": "dB",
    "amplifier_pole_hz": "Hz",
    "dac_step_mv": "mV",
    "dac_dnl_mid_mean_lsb": "LSB",
    "dac_dnl_mid_sigma_lsb": "LSB",
    "start_offset_mean_mv": "mV",
    "start_offset_sigma_mv": "mV",
    "comparator_offset_mean_mv": "mV",
    "comparator_offset_sigma_mv": "mV",
    "lo_offset_shift_mv": "mV",
}
CURVES = {"pair_curve_v": "pair_curve_ohm", "tia_curve_v": "tia_curve_gain"}


class ParameterError(Exception):
    pass


def check(parameters):
    """Every value present and finite, every curve rising in level and as long as its values."""
    missing = [name for name in list(REQUIRED) + list(CURVES) + list(CURVES.values()) if name not in parameters]
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    for name in REQUIRED:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} is {value!r}, not a finite number")
    for levels, values in CURVES.items():
        x, y = parameters[levels], parameters[values]
        if not isinstance(x, list) or not isinstance(y, list) or len(x) != len(y) or len(x) < 3:
            raise ParameterError(f"{levels} and {values} must be lists of one length, at least 3")
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in x + y):
            raise ParameterError(f"{levels} or {values} holds a value that is not a finite number")
        if any(b <= a for a, b in zip(x, x[1:])):
            raise ParameterError(f"{levels} does not rise")
    for name in ("switch_pair_ohm", "path_pf", "coupling_pf", "rin_ohm", "cc_pf", "rf_ohm", "cf_pf", "dac_step_mv"):
        if parameters[name] <= 0:
            raise ParameterError(f"{name} is {parameters[name]}, not positive")
    return parameters


def load(path):
    """Values of a parameters.json, each entry {"value": ..., "source": ...}."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}")
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}")
    if not isinstance(document, dict):
        raise ParameterError(f"{path} holds no table of parameters")
    values = {}
    for name, entry in document.items():
        if not isinstance(entry, dict) or "value" not in entry:
            raise ParameterError(f"{path}: {name} has no value")
        values[name] = entry["value"]
    return check(values)


def save(path, values, sources):
    document = {name: {"value": values[name], "source": sources.get(name, "")} for name in sorted(values)}
    with open(path, "w") as handle:
        json.dump(document, handle, indent=1)
        handle.write("\n")
