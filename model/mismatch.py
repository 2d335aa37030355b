"""Mismatch sigmas of the model from the block mismatch runs"""

import argparse
import json
import re
import statistics
from pathlib import Path

from scripts.ngspice import SimulationError, run_main

from .channel import COARSE_BITS, FINE_BITS

CODE_LINE = re.compile(r'"?(coarse|fine) currents in uA:((?:\s+[-+0-9.eE]+)+)"?\s*$', re.MULTILINE)
OFFSET_LINE = re.compile(r"(?m)^\s*comparator_offset_mv\s*=\s*([-+0-9.eE]+)\s*$")


def bit_currents_from_log(log):
    """Each bit's current (A, LSB first) from the sink DAC bench's code sweeps: the code 2^k less code 0."""
    found = {}
    for name, numbers in CODE_LINE.findall(log):
        currents = [float(number) for number in numbers.split()]
        if len(currents) != 16:
            raise SimulationError(f"{name} sweep has {len(currents)} codes, not 16")
        found[name] = [(currents[1 << bit] - currents[0]) * 1e-6 for bit in range(4)]
    if sorted(found) != ["coarse", "fine"]:
        raise SimulationError("the sink DAC log lacks a coarse or a fine sweep")
    return found["coarse"], found["fine"]


def offset_from_log(log):
    match = OFFSET_LINE.search(log)
    if not match:
        raise SimulationError("the offsets log prints no comparator_offset_mv")
    return float(match.group(1)) * 1e-3


def sigmas(run_folder):
    """Sigmas over the samples of one corner: one for each bit, and the comparator offset's."""
    sink_logs = sorted(Path(run_folder, "spec", "sink_dac").glob("*_sample_*/run.log"))
    offset_logs = sorted(Path(run_folder, "spec", "offsets").glob("*_sample_*/run.log"))
    if len(sink_logs) < 2 or len(offset_logs) < 2:
        raise SimulationError(f"{run_folder}: fewer than two mismatch samples of sink_dac or offsets")
    bits = [bit_currents_from_log(path.read_text()) for path in sink_logs]
    offsets = [offset_from_log(path.read_text()) for path in offset_logs]
    coarse = [statistics.stdev(sample[0][bit] for sample in bits) for bit in range(COARSE_BITS)]
    fine = [statistics.stdev(sample[1][bit] for sample in bits) for bit in range(FINE_BITS)]
    return {"coarse_bit_sigma": coarse, "fine_bit_sigma": fine,
            "comparator_offset_sigma": statistics.stdev(offsets)}, len(sink_logs), len(offset_logs)


def main(arguments=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("run_folder", type=Path, help="--out folder of a signoff sim of sink_dac and offsets")
    options.add_argument("output", type=Path)
    options.add_argument("--command", required=True, help="the command that made the runs, for the file's record")
    options = options.parse_args(arguments)

    found, sink_count, offset_count = sigmas(options.run_folder)
    record = {"generated_by": f"python3 -m model.mismatch from {sink_count} sink_dac and {offset_count} offsets "
                              f"mismatch samples of: {options.command}",
              "mismatch": found}
    options.output.write_text(json.dumps(record, indent=2) + "\n")
    print(f"mismatch: coarse bit sigmas (nA) {', '.join(f'{sigma * 1e9:.1f}' for sigma in found['coarse_bit_sigma'])}")
    print(f"mismatch: fine bit sigmas (nA) {', '.join(f'{sigma * 1e9:.2f}' for sigma in found['fine_bit_sigma'])}")
    print(f"mismatch: comparator offset sigma {found['comparator_offset_sigma'] * 1e3:.2f} mV")


if __name__ == "__main__":
    run_main(main)
