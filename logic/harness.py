"""Channel harness of fcf_ctrl: measurements and checks"""

import json
import os
from pathlib import Path

import numpy as np

from model.channel import (COARSE_BITS, COARSE_WINDOW, FINE_BITS, FINE_WINDOW, SAMPLE_DELAY, WINDOW, WINDOW_SPACING,
                           comparator_decision, draw_channel, load_mismatch, load_parameters, residual_current,
                           trim_window_output)
from scripts.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "model/parameters/tt.json"
MISMATCH = ROOT / "model/parameters/mismatch.json"

# Frame and trim timing, ns
CLOCK_NS = 10
RESET_SYNC_CYCLES = 2
RESET_NS = 40
FLIP_DELAY_NS = 10
SETTLE_NS = 50
HOLD_NS = 20
WINDOW_NS = round(WINDOW * 1e9)
FLATTOP_NS = round((WINDOW_SPACING - WINDOW) * 1e9)
SAMPLE_DELAY_NS = round(SAMPLE_DELAY * 1e9)
COARSE_WINDOW_NS = round(COARSE_WINDOW * 1e9)
FINE_WINDOW_NS = round(FINE_WINDOW * 1e9)

RESET_VALUES = {"rst": 1, "swin": 0, "flip": 0, "strobe": 0, "sample": 0, "done": 0, "coarse": 0, "fine": 0,
                "bias_fast": 1}

# A measured window may differ from the model's by the simulator's rounding alone
WINDOW_TOLERANCE = 1e-12

# Sums of bit currents round, and a threshold above zero can end the search
# exactly one fine step from the ideal code, so the limit gets a hair of room.
ROUNDING = 1e-9


class HarnessError(SimulationError):
    pass


def output_folder(name="logic"):
    """Build folder: the one that signoff hands over, else build/NAME."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def channel_inputs(parameters_path=PARAMETERS, mismatch_path=MISMATCH):
    """Model parameters and mismatch sigmas; a missing or garbled file raises."""
    for path in (parameters_path, mismatch_path):
        if not Path(path).is_file():
            raise ValueError(f"{path}: no such file")
    parameters = load_parameters(parameters_path)
    mismatch = load_mismatch(mismatch_path)
    comparator_delay_ps(parameters)
    return parameters, mismatch


def comparator_delay_ps(parameters):
    """The comparator's delay on the simulator's 1 ps grid."""
    delay = round(parameters.comparator_delay * 1e12)
    if delay <= 0:
        raise ValueError(f"comparator_delay {parameters.comparator_delay:g} s is not a positive delay")
    return delay


# Frame table

def frame_phases():
    """Phases of a frame as (name, first cycle, cycles)."""
    lengths = (("RESET", RESET_NS), ("WINDOW1", WINDOW_NS), ("FLATTOP", FLATTOP_NS), ("WINDOW2", WINDOW_NS),
               ("SETTLE", SETTLE_NS))
    phases, start = [], 0
    for name, length in lengths:
        if length % CLOCK_NS:
            raise HarnessError(f"{name} of {length} ns is not a whole number of cycles")
        phases.append((name, start // CLOCK_NS, length // CLOCK_NS))
        start += length
    return phases


def frame_table(coarse=0, fine=0, done=0, flipped=True):
    """Expected outputs in each cycle of a frame. flipped tells whether the frame before left Cf flipped.

    Before a trim or a code load (done = 0) both windows stay closed."""
    window1 = (RESET_NS, RESET_NS + WINDOW_NS)
    window2 = (window1[1] + FLATTOP_NS, window1[1] + FLATTOP_NS + WINDOW_NS)
    length = window2[1] + SETTLE_NS
    sample = window2[1] + SAMPLE_DELAY_NS

    # rst rises one cycle after sample, at the end of the frame
    if sample + CLOCK_NS != length:
        raise HarnessError("sample is not in the last cycle of the frame")

    rows = []
    for start in range(0, length, CLOCK_NS):
        rows.append({
            "rst": int(start < RESET_NS),
            "swin": int(bool(done) and (window1[0] <= start < window1[1] or window2[0] <= start < window2[1])),
            "flip": int(start >= window1[1] + FLIP_DELAY_NS or (flipped and start < FLIP_DELAY_NS)),
            "strobe": 0,
            "sample": int(start == sample),
            "done": done,
            "coarse": coarse,
            "fine": fine,
        })
    return rows


def mismatched(expected, seen):
    """Names whose seen value differs from the expected one."""
    return [name for name in expected if seen.get(name) != expected[name]]


# Trim timing

def trim_steps():
    """Steps of the trim search as (name, first cycle, reset, window and hold cycles), cycle 0 being the first edge."""
    steps, start = [], 0
    for name, window, count in (("coarse", COARSE_WINDOW_NS, COARSE_BITS), ("fine", FINE_WINDOW_NS, FINE_BITS)):
        for _ in range(count):
            cycles = [length // CLOCK_NS for length in (RESET_NS, window, HOLD_NS)]
            steps.append((name, start, *cycles))
            start += sum(cycles)
    return steps


def trim_cycles():
    """First cycle with done high after a trim."""
    name, start, *cycles = trim_steps()[-1]
    return start + sum(cycles)


def trim_windows():
    return [COARSE_WINDOW] * COARSE_BITS + [FINE_WINDOW] * FINE_BITS


# Channel around the logic

class Channel:
    """Sensor, sink, Cf and comparator of one channel, driven by the logic's outputs."""

    def __init__(self, parameters, sensor=0.0, offset=0.0, bits=None):
        self.parameters = parameters
        self.configure(sensor, offset, bits)

    def configure(self, sensor, offset=0.0, bits=None):
        self.sensor, self.offset, self.bits = sensor, offset, bits
        self.windows = []
        self.violations = []
        self.out = None
        self.integrated = 0
        self.segments = None

    def residual(self, coarse, fine):
        if coarse is None or fine is None:
            self.violations.append("unknown code on the sink")
            return 0.0
        return residual_current(self.sensor, coarse, fine, self.parameters, self.bits)

    def reset(self):
        """rst high: Cf is shorted."""
        self.out = None
        self.integrated = 0

    def open_window(self, time, coarse, fine):
        self.segments = [(time, self.residual(coarse, fine))]

    def change_code(self, time, coarse, fine):
        if self.segments is not None:
            self.segments.append((time, self.residual(coarse, fine)))

    def close_window(self, time, flipped):
        """swin low: the output after the window, from the residual averaged over it."""
        if self.segments is None:
            return
        window = time - self.segments[0][0]
        self.windows.append(window)
        self.out = trim_window_output(average_residual(self.segments, time), window, self.parameters)
        self.integrated += 1
        if flipped:
            self.out = None
        self.segments = None

    def decide(self):
        """dec at a strobe: only defined after exactly one unflipped window since the reset."""
        if self.out is None or self.integrated != 1:
            self.violations.append("strobe without one unflipped trim window since the reset")
            return 0
        return int(comparator_decision(self.out, self.parameters, self.offset))


def average_residual(segments, end):
    """Time average of a residual given as (start time, value) segments that run to end."""
    times = [start for start, _ in segments] + [end]
    if any(later < earlier for earlier, later in zip(times, times[1:])) or end <= times[0]:
        raise HarnessError("window segments are not in time order")
    return sum(value * (stop - start) for (start, value), stop in zip(segments, times[1:])) / (end - times[0])


# Trim result

def ideal_code(sensor, parameters, bits=None):
    """Code whose sink current is nearest the sensor's, as (coarse, fine, residual)."""
    codes = ((coarse, fine) for coarse in range(1 << COARSE_BITS) for fine in range(1 << FINE_BITS))
    coarse, fine = min(codes, key=lambda code: abs(residual_current(sensor, *code, parameters, bits)))
    return coarse, fine, residual_current(sensor, coarse, fine, parameters, bits)


def trim_excess(sensor, coarse, fine, parameters, bits=None):
    """Trimmed residual's magnitude over the ideal code's."""
    ideal = ideal_code(sensor, parameters, bits)[2]
    return abs(residual_current(sensor, coarse, fine, parameters, bits)) - abs(ideal)


def trim_failures(sensor, coarse, fine, done_cycle, windows, violations, parameters, bits=None):
    """Reasons that a trim failed; an empty list is a pass."""
    reasons = list(dict.fromkeys(violations))
    if done_cycle != trim_cycles():
        reasons.append(f"done rose in cycle {done_cycle}, not {trim_cycles()}")
    expected = trim_windows()
    if len(windows) != len(expected) or any(abs(seen - want) > WINDOW_TOLERANCE
                                            for seen, want in zip(windows, expected)):
        reasons.append("trim windows of " + ", ".join(f"{window * 1e9:.3f}" for window in windows) + " ns")
    if coarse is None or fine is None:
        reasons.append("unknown code after the trim")
        return reasons
    excess = trim_excess(sensor, coarse, fine, parameters, bits)
    if excess > parameters.fine_unit * (1 + ROUNDING):
        ideal = ideal_code(sensor, parameters, bits)
        reasons.append(f"code {coarse:04b}/{fine:04b} is {excess * 1e6:.3f} uA worse than {ideal[0]:04b}/{ideal[1]:04b}")
    return reasons


# Random cases

def trim_draws(mismatch, count, seed, low=5e-6, high=115e-6):
    """Sensor currents and comparator offsets of the random trim cases."""
    rng = np.random.default_rng(seed)
    return [(rng.uniform(low, high), rng.normal(0, mismatch["comparator_offset_sigma"])) for _ in range(count)]


def population_draws(parameters, mismatch, count, seed, low=20e-6, high=110e-6):
    """Channels of a mismatch population as (bits, comparator offset, sensor current)."""
    rng = np.random.default_rng(seed)
    draws = []
    for _ in range(count):
        bits, offset = draw_channel(parameters, mismatch, rng)
        draws.append((bits, offset, rng.uniform(low, high)))
    return draws


# Figures

def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def population_summary(residuals, limit=1e-6):
    """Mean, sigma, worst magnitude and the count over a limit of trimmed residuals (A)."""
    values = np.asarray(list(residuals), float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("a population needs two finite residuals at least")
    return {
        "mean": float(values.mean()),
        "sigma": float(values.std(ddof=1)),
        "worst": abs(worst(values.tolist())),
        "over": int(np.count_nonzero(np.abs(values) > limit)),
    }


# Test records

def write_record(folder, name, cases, failures, **extra):
    record = {"test": name, "cases": cases, "failures": failures, **extra}
    Path(folder, f"{name}.json").write_text(json.dumps(record) + "\n")


def read_records(folder, names):
    """Each named test's record: a missing, garbled or inconsistent one raises."""
    records = {}
    for name in names:
        path = Path(folder, f"{name}.json")
        if not path.is_file():
            raise HarnessError(f"test {name} did not finish: no record")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise HarnessError(f"{path}: not JSON: {error}") from None
        counts = [record.get(key) if isinstance(record, dict) else None for key in ("cases", "failures")]
        if any(isinstance(count, bool) or not isinstance(count, int) or count < 0 for count in counts) \
                or counts[1] > counts[0] or counts[0] == 0 or record.get("test") != name:
            raise HarnessError(f"{path}: garbled record {record!r}")
        records[name] = record
    return records

