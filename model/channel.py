"""Channel model of the flip capacitor filter"""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from scripts.noise import weighted_variance

# Frame timing of fcf_ctrl at 100 MHz
WINDOW = 50e-9
WINDOW_SPACING = 80e-9
SAMPLE_DELAY = 40e-9
COARSE_WINDOW = 40e-9
FINE_WINDOW = 100e-9
COARSE_BITS = 4
FINE_BITS = 4


@dataclass(frozen=True)
class Parameters:
    corner: str
    vref: float
    feedback_capacitance: float
    window_excess: float
    rest_offset: float
    trim_offset: float
    residual_odd: float
    residual_even: float
    gain_levels: tuple
    open_loop_gain_db: tuple
    feedback_factor: float
    settling_time_constant: float
    cascode_gain: float
    coarse_unit: float
    fine_unit: float
    sink_offset: float
    comparator_offset: float
    comparator_delay: float
    noise_frequencies: tuple
    noise_densities: tuple
    reset_noise: float


TABLES = ("gain_levels", "open_loop_gain_db", "noise_frequencies", "noise_densities")


def read_table(path, name):
    """One named table of a JSON file; a file that is not JSON or lacks the table raises ValueError."""
    try:
        raw = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON: {error}") from None
    values = raw.get(name) if isinstance(raw, dict) else None
    if not isinstance(values, dict):
        raise ValueError(f"{path}: no '{name}' table")
    return values


def load_parameters(path):
    """Parameters from a JSON file. A missing, extra or non-numeric entry raises ValueError."""
    values = read_table(path, "parameters")
    return parameters_from(values, source=str(path))


def parameters_from(values, source="parameters"):
    names = [field.name for field in fields(Parameters)]
    missing = [name for name in names if name not in values]
    extra = [name for name in values if name not in names]
    if missing or extra:
        raise ValueError(f"{source}: missing {missing}, unknown {extra}")
    checked = {}
    for name in names:
        value = values[name]
        if name == "corner":
            if not isinstance(value, str) or not value:
                raise ValueError(f"{source}: corner must be a name")
        elif name in TABLES:
            value = tuple(_number(source, name, item) for item in value) if isinstance(value, list) else None
            if not value or len(value) < 2:
                raise ValueError(f"{source}: {name} needs two numbers at least")
        else:
            value = _number(source, name, value)
        checked[name] = value
    for levels, table in (("gain_levels", "open_loop_gain_db"), ("noise_frequencies", "noise_densities")):
        if len(checked[levels]) != len(checked[table]):
            raise ValueError(f"{source}: {levels} and {table} differ in length")
        if np.any(np.diff(checked[levels]) <= 0):
            raise ValueError(f"{source}: {levels} must rise")
    if min(checked["noise_frequencies"]) <= 0 or min(checked["noise_densities"]) <= 0:
        raise ValueError(f"{source}: noise table must be positive")
    for name in ("feedback_capacitance", "feedback_factor", "settling_time_constant", "coarse_unit", "fine_unit",
                 "cascode_gain"):
        if checked[name] <= 0:
            raise ValueError(f"{source}: {name} must be positive")
    return Parameters(**checked)


def save_parameters(path, parameters, generated_by):
    values = {field.name: getattr(parameters, field.name) for field in fields(Parameters)}
    for name in TABLES:
        values[name] = list(values[name])
    Path(path).write_text(json.dumps({"generated_by": generated_by, "parameters": values}, indent=2) + "\n")


def _number(source, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{source}: {name} is not a finite number: {value!r}")
    return float(value)


# Charge and swing

def window_charge(current, window, parameters):
    """Charge that a window passes into Cf; the steering edges lengthen it by window_excess."""
    return current * (window + parameters.window_excess)


def ideal_swing(charge, parameters):
    return charge / parameters.feedback_capacitance


def open_loop_gain(out, parameters):
    """OTA gain at an output level, interpolated in dB over the swing."""
    gain_db = np.interp(out, parameters.gain_levels, parameters.open_loop_gain_db)
    return 10 ** (gain_db / 20)


def finite_gain_error(swing, out, parameters):
    """Swing lost to the OTA's finite gain; the loop gain falls toward the ends of the swing."""
    return swing / (1 + open_loop_gain(out, parameters) * parameters.feedback_factor)


def settling_error(step, elapsed, parameters):
    return step * math.exp(-elapsed / parameters.settling_time_constant)


def residual_offset(residual, parameters):
    """Output shift of a residual current: the top plate's parasitic gives a part that follows its sign."""
    return parameters.residual_odd * residual + parameters.residual_even * abs(residual)


# Sink and trim

def bit_currents(parameters):
    """Nominal current of each coarse and each fine bit, LSB first."""
    coarse = [parameters.coarse_unit * (1 << bit) for bit in range(COARSE_BITS)]
    fine = [parameters.fine_unit * (1 << bit) for bit in range(FINE_BITS)]
    return coarse, fine


def sink_current(coarse, fine, parameters, bits=None):
    """Current that the sink takes at a code; bits gives drawn bit currents in place of nominal ones."""
    for name, code, count in (("coarse", coarse, COARSE_BITS), ("fine", fine, FINE_BITS)):
        if not 0 <= code < 1 << count:
            raise ValueError(f"{name} code {code} out of range")
    coarse_bits, fine_bits = bits or bit_currents(parameters)
    return (parameters.sink_offset
            + sum(current for bit, current in enumerate(coarse_bits) if coarse >> bit & 1)
            + sum(current for bit, current in enumerate(fine_bits) if fine >> bit & 1))


def residual_current(sensor, coarse, fine, parameters, bits=None):
    """Current left on isig: positive when the sensor gives more than the sink takes."""
    return parameters.cascode_gain * sensor - sink_current(coarse, fine, parameters, bits)


# Mismatch population

MISMATCH_KEYS = ("coarse_bit_sigma", "fine_bit_sigma", "comparator_offset_sigma")


def load_mismatch(path):
    """Mismatch sigmas: one per coarse and fine bit (A, LSB first), and the comparator offset's (V)."""
    values = read_table(path, "mismatch")
    if sorted(values) != sorted(MISMATCH_KEYS):
        raise ValueError(f"{path}: needs a 'mismatch' table with exactly {', '.join(MISMATCH_KEYS)}")
    checked = {}
    for name, count in (("coarse_bit_sigma", COARSE_BITS), ("fine_bit_sigma", FINE_BITS)):
        items = values[name]
        if not isinstance(items, list) or len(items) != count:
            raise ValueError(f"{path}: {name} needs {count} numbers")
        checked[name] = [_number(path, name, item) for item in items]
    checked["comparator_offset_sigma"] = _number(path, "comparator_offset_sigma", values["comparator_offset_sigma"])
    if any(sigma < 0 for sigma in checked["coarse_bit_sigma"] + checked["fine_bit_sigma"]) \
            or checked["comparator_offset_sigma"] < 0:
        raise ValueError(f"{path}: a sigma is negative")
    return checked


def draw_channel(parameters, mismatch, rng):
    """One channel of a mismatch population: its bit currents and its comparator offset."""
    coarse, fine = bit_currents(parameters)
    coarse = [current + rng.normal(0, sigma) for current, sigma in zip(coarse, mismatch["coarse_bit_sigma"])]
    fine = [current + rng.normal(0, sigma) for current, sigma in zip(fine, mismatch["fine_bit_sigma"])]
    return (coarse, fine), rng.normal(0, mismatch["comparator_offset_sigma"])


def trim_window_output(residual, window, parameters):
    """Output after a trim window: Cf reset, then the residual alone integrated without a flip."""
    swing = ideal_swing(window_charge(residual, window, parameters), parameters)
    return parameters.vref + parameters.trim_offset - swing


def comparator_decision(out, parameters, offset=0.0):
    """dec: high while out lies below vref, less the comparator's input offset."""
    return out < parameters.vref + parameters.comparator_offset + offset


# Frame output

def settled_output(charge, parameters, residual=0.0, noise=0.0):
    """Output at the sample edge for a signal charge, defined over the nominal 50 ns window."""
    current = parameters.cascode_gain * charge / WINDOW
    swing = ideal_swing(window_charge(current, WINDOW, parameters), parameters)
    rest = parameters.vref + parameters.rest_offset + residual_offset(residual, parameters)
    swing -= finite_gain_error(swing, rest - swing, parameters)
    return rest - swing + settling_error(swing, SAMPLE_DELAY, parameters) + noise


# Noise

def noise_density(frequency, parameters):
    """Output noise density of the integrator (V^2/Hz), interpolated in log-log over the table."""
    logarithm = np.interp(np.log(frequency), np.log(parameters.noise_frequencies), np.log(parameters.noise_densities))
    return np.exp(logarithm)


def frame_noise(parameters, points=200001):
    """Frame noise rms (V): the weighted density integrated over the table's span, with kT/C of the reset added."""
    frequency = np.linspace(parameters.noise_frequencies[0], parameters.noise_frequencies[-1], points)
    variance = weighted_variance(frequency, noise_density(frequency, parameters), WINDOW, WINDOW_SPACING)
    return math.sqrt(variance + parameters.reset_noise ** 2)
