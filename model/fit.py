"""Channel model fitted to block runs, against transistor frames"""

import argparse
import math
import os
import re
from pathlib import Path

import numpy as np

from scripts import noise
from scripts.ngspice import (ROOT, SimulationError, bench_body, read_columns, read_values, run_deck, run_main,
                             signoff_environment)

from .channel import COARSE_BITS, FINE_BITS, WINDOW, parameters_from, residual_current, save_parameters, settled_output
from .channel import frame_noise

VREF = 1.15
SENSOR = 65e-6
FRAME_CODES = (8, 8)
FRAME_CHARGES = (0.0, 0.2e-12, 0.4e-12, 0.6e-12, 0.8e-12)
NOISE_POINTS = 60


def block_deck(header, netlist, bench, **values):
    """A bench deck with the signoff header and netlist, and some of its .param values replaced."""
    body = bench_body(ROOT / "benches" / bench)
    for name, value in values.items():
        body, count = re.subn(rf"(?m)^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value:g}", body)
        if count != 1:
            raise SimulationError(f"{bench} sets no single .param {name}")
    return f"* {bench} for the channel model\n.include \"{header}\"\n.include \"{netlist}\"\n{body}.end\n"


def need(values, names, deck):
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{deck} printed no {', '.join(missing)}")
    return [values[name] for name in names]


# Fits, one for each block

def fit_sink(values):
    """Units by least squares over the bits, each bit being 2^k units; sink_offset is the zero-code current."""
    coarse = need(values, [f"c{bit}" for bit in range(COARSE_BITS)], "model_isig")
    fine = need(values, [f"f{bit}" for bit in range(FINE_BITS)], "model_isig")
    (zero, gain, capacitance) = need(values, ["sink_zero_ua", "cascode_gain", "isig_cap_ff"], "model_isig")
    return {
        "coarse_unit": unit_from_bits(coarse) * 1e-6,
        "fine_unit": unit_from_bits(fine) * 1e-6,
        "sink_offset": zero * 1e-6,
        "cascode_gain": gain,
    }, capacitance * 1e-15


def unit_from_bits(bits):
    weights = np.array([1 << bit for bit in range(len(bits))], float)
    return float(np.dot(bits, weights) / np.dot(weights, weights))


def read_gain_table(log):
    """The OTA gain bench's sweep: lines 'out V V gain G dB'."""
    rows = re.findall(r"(?m)^\s*out\s+([-+0-9.eE]+)\s+V\s+gain\s+([-+0-9.eE]+)\s+dB\s*$", log)
    if len(rows) < 2:
        raise SimulationError("ota_gain printed fewer than two gain points")
    levels, gains = zip(*sorted((float(level), float(gain)) for level, gain in rows))
    if np.any(np.diff(levels) <= 0):
        raise SimulationError("ota_gain printed two gains at one output level")
    return list(levels), list(gains)


def fit_loop(values, levels, gains):
    """Feedback factor from the loop gain at the operating point; time constant from the crossover."""
    loop_db, crossover_mhz, out_op = need(values, ["loop_gain_db", "crossover_mhz", "out_op_v"], "loop")
    open_loop_db = float(np.interp(out_op, levels, gains))
    return {
        "feedback_factor": 10 ** ((loop_db - open_loop_db) / 20),
        "settling_time_constant": 1 / (2 * math.pi * crossover_mhz * 1e6),
    }


def fit_trim(values):
    (trim_out,) = need(values, ["trim_out"], "model_trim")
    return {"trim_offset": trim_out - VREF}


def fit_core(values, residual, signal, fitted):
    """Rest level and residual response of the core frames; window 2 from the charge it kept from VDUMP, and
    Cf from the swing that this charge made."""
    names = ["rest", "plus", "zero", "minus", "signal_out", "dump_zero", "dump_signal", "signal_time"]
    rest, plus, zero, minus, signal_out, dump_zero, dump_signal, signal_time = need(values, names, "model_core")
    window = signal_time - (dump_signal - dump_zero) / signal
    if not 0.5 * WINDOW < window < 1.5 * WINDOW:
        raise SimulationError(f"window 2 of {window * 1e9:.2f} ns is not near {WINDOW * 1e9:.0f} ns")
    found = {
        "rest_offset": (rest + zero) / 2 - VREF,
        "residual_odd": (plus - minus) / (2 * residual),
        "residual_even": ((plus + minus) / 2 - zero) / residual,
        "window_excess": window - WINDOW,
    }

    # the swing goes as 1/Cf, so a few rescalings solve it with the finite gain included
    measured = VREF + found["rest_offset"] - signal_out
    capacitance = 1e-12
    for _ in range(4):
        parameters = parameters_from(dict(fitted, **found, feedback_capacitance=capacitance), source="fit")
        swing = VREF + found["rest_offset"] - settled_output(signal * WINDOW, parameters)
        capacitance *= swing / measured
    found["feedback_capacitance"] = capacitance
    return found


def noise_table(frequency, density, points=NOISE_POINTS):
    """The .noise spectrum thinned to log-spaced points, for the model's density table."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    chosen = np.geomspace(frequency[0], frequency[-1], points)
    thinned = np.exp(np.interp(np.log(chosen), np.log(frequency), np.log(np.maximum(density, 1e-40))))
    return list(chosen), list(thinned)


# Runs

def fit(folder, header, netlist, corner, temperature):
    print(f"model: fitting at {corner}", flush=True)
    fitted = {"corner": corner, "vref": VREF}

    values = read_values(run_deck(folder / "model_isig.sp", block_deck(header, netlist, "model_isig.sp")))
    sink, isig_cap = fit_sink(values)
    fitted.update(sink)

    log = run_deck(folder / "ota_gain.sp", block_deck(header, netlist, "ota_gain.sp"))
    levels, gains = read_gain_table(log)
    fitted.update(gain_levels=levels, open_loop_gain_db=gains)

    values = read_values(run_deck(folder / "loop.sp", block_deck(header, netlist, "loop.sp")))
    fitted.update(fit_loop(values, levels, gains))

    values = read_values(run_deck(folder / "model_trim.sp", block_deck(header, netlist, "model_trim.sp",
                                                                     isig_cap=isig_cap)))
    fitted.update(fit_trim(values))

    values = read_values(run_deck(folder / "comparator.sp", block_deck(header, netlist, "comparator.sp")))
    delay_plus, delay_minus, low, high = need(
        values, ["delay_plus_1mv_ns", "delay_minus_1mv_ns", "dec_low_inn", "dec_high_inn"], "comparator")
    if (low, high) != (1, 0):
        raise SimulationError("the comparator decided wrongly at 1 mV, so its offset is not below 1 mV")
    fitted.update(comparator_offset=0.0, comparator_delay=max(delay_plus, delay_minus) * 1e-9)

    log = run_deck(folder / "noise.sp", noise.deck(header, netlist, in_window=1))
    values = read_values(log)
    frequency, (spectrum,) = read_columns(folder / "spectrum.txt", 1)
    table_frequency, table_density = noise_table(frequency, np.asarray(spectrum) ** 2)
    (cf_noise,) = need(values, ["cf_f"], "noise")
    fitted.update(noise_frequencies=table_frequency, noise_densities=table_density,
                  reset_noise=math.sqrt(noise.reset_variance(temperature, cf_noise)))
    estimate = noise.weighted_variance(frequency, np.asarray(spectrum) ** 2) + fitted["reset_noise"] ** 2
    print(f"noise_spice_mv = {math.sqrt(estimate) * 1e3:.4f}")

    signal, residual = 16e-6, 3e-6
    values = read_values(run_deck(folder / "model_core.sp", block_deck(
        header, netlist, "model_core.sp", isig_cap=isig_cap, signal=signal, residual=residual)))
    fitted.update(fit_core(values, residual, signal, fitted))
    return parameters_from(fitted, source="fit")


def transistor_frames(folder, header, netlist):
    """Settled outputs of the channel at the five charges."""
    deck = f"* Channel frames for the model\n.include \"{header}\"\n.include \"{netlist}\"\n"
    values = read_values(run_deck(folder / "frames.sp", deck + bench_body(ROOT / "benches/model_frames.sp") + ".end\n"))
    return need(values, [f"out{round(charge / 0.1e-12)}" for charge in FRAME_CHARGES], "model_frames")


def compare(parameters, outputs):
    """Largest difference (V) between the model and the transistor frames, with each pair."""
    if len(outputs) != len(FRAME_CHARGES):
        raise ValueError(f"{len(outputs)} transistor outputs for {len(FRAME_CHARGES)} charges")
    residual = residual_current(SENSOR, *FRAME_CODES, parameters)
    pairs = [(charge, settled_output(charge, parameters, residual=residual), out)
             for charge, out in zip(FRAME_CHARGES, outputs)]
    return max(abs(model - out) for _, model, out in pairs), pairs


def main(arguments=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--write", type=Path, help="also save the fitted parameters here")
    options = options.parse_args(arguments)

    folder, header, netlist = signoff_environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not corner or math.isnan(temperature):
        raise SimulationError("SIGNOFF_CORNER or SIGNOFF_TEMP unset")

    parameters = fit(folder, header, netlist, corner, temperature)
    command = f"python3 -m model.fit at {corner}, run by signoff as the model bench (make model-parameters)"
    save_parameters(folder / "parameters.json", parameters, command)
    if options.write:
        save_parameters(options.write, parameters, command)
    print(f"noise_model_mv = {frame_noise(parameters) * 1e3:.4f}")
    for name in ("feedback_capacitance", "window_excess", "rest_offset", "trim_offset", "residual_odd",
                 "residual_even", "feedback_factor", "settling_time_constant", "coarse_unit", "fine_unit"):
        print(f"{name} = {getattr(parameters, name):.6g}")

    print("model: five transistor frames", flush=True)
    worst, pairs = compare(parameters, transistor_frames(folder, header, netlist))
    for charge, model, out in pairs:
        print(f"  {charge * 1e12:.1f} pC: model {model:.5f} V, transistors {out:.5f} V")
    print(f"error_mv = {worst * 1e3:.4f}")


if __name__ == "__main__":
    run_main(main)
