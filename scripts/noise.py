"""Frame noise estimate from .noise"""

import math
import os

import numpy as np

from .ngspice import ROOT, SimulationError, read_columns, read_values, run_deck, run_main, signoff_environment

WINDOW = 50e-9
WINDOW_SPACING = 80e-9
BOLTZMANN = 1.380649e-23

# coarse 1110 and fine 1000 sink 109.8 uA at nominal ratios
CODES = {"c0": 0, "c1": 1, "c2": 1, "c3": 1, "f0": 0, "f1": 0, "f2": 0, "f3": 1}
SENSOR = 109.8e-6


def frame_weight(frequency, window=WINDOW, spacing=WINDOW_SPACING):
    """Power gain from the integrator output to (v4 - v3) - (v2 - v1), the four window edges."""
    return 16 * np.sin(np.pi * frequency * window) ** 2 * np.sin(np.pi * frequency * spacing) ** 2


def weighted_variance(frequency, density, window=WINDOW, spacing=WINDOW_SPACING):
    """Output variance (V^2) of a frame from the integrator's output noise density (V^2/Hz)."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density need the same length, two points at least")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("frequency or density is not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise ValueError("frequency must rise and density must not be negative")

    # the weight ripples with period 1/spacing; a coarser grid would alias it
    if np.max(np.diff(frequency)) > 0.05 / max(window, spacing):
        raise ValueError("frequency grid too coarse for the frame weighting")
    return float(np.trapezoid(density * frame_weight(frequency, window, spacing), frequency))


def reset_variance(temperature_c, feedback_capacitance):
    """kT/C left on Cf when the reset switch opens; the flip does not cancel it."""
    return BOLTZMANN * (temperature_c + 273.15) / feedback_capacitance


def deck(header, netlist, in_window):
    code_sources = "\n".join(f"V{name} {name}_drive 0 {{vdd * {bit}}}" for name, bit in CODES.items())
    return f"""* Frame noise
.include "{header}"
.include "{netlist}"
.param vref=1.15 isensor={SENSOR} in_reset=0 in_window=0
.include "{ROOT}/benches/composed_blocks.inc"
{code_sources}

* operating point path; its pole near 16 kHz lies where the frame weighting is negligible.
* Without the nodeset the operating point of the noise analysis fails to converge.
Rdc out sum 10Meg
.nodeset v(out)=1.15 v(sum)=1.15 v(inn)=1.15
Vprobe sum inn dc 0 ac 1

* Cf probe: the same MIM as the flip network's
Xcf_probe cf_probe 0 sky130_fd_pr__cap_mim_m3_1 w=21.30 l=21.30
Vcf_probe cf_probe 0 dc 0 ac 1

.control
set num_threads=1
op
let dumped = i(Vdump_src)
let trimmed = {SENSOR} - dumped
alterparam isensor = $&trimmed
alterparam in_window = {in_window}
reset
op
let out_op = v(out)
echo "out_op_v = $&out_op"
noise v(out) Vprobe lin 4000 1k 2g
setplot previous
wrdata spectrum.txt onoise_spectrum
ac lin 1 1meg 1meg
let cf = mag(i(Vcf_probe)) / (2 * pi * 1meg)
echo "cf_f = $&cf"
.endc
.end
"""


def main():
    folder, header, netlist = signoff_environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if math.isnan(temperature):
        raise SimulationError("SIGNOFF_TEMP unset")

    log = run_deck(folder / "noise.sp", deck(header, netlist, in_window=1))
    values = read_values(log)
    if "cf_f" not in values or "out_op_v" not in values:
        raise SimulationError("noise.sp printed no Cf or operating point")
    frequency, (spectrum,) = read_columns(folder / "spectrum.txt", 1)
    density = np.asarray(spectrum) ** 2

    frame = weighted_variance(frequency, density)
    reset = reset_variance(temperature, values["cf_f"])
    print(f"out_op_v = {values['out_op_v']:.4f}")
    print(f"frame_mv_rms = {1e3 * math.sqrt(frame):.4f}")
    print(f"reset_mv_rms = {1e3 * math.sqrt(reset):.4f}")
    print(f"out_mv_rms = {1e3 * math.sqrt(frame + reset):.4f}")


if __name__ == "__main__":
    run_main(main)
