"""Long records on the channel model"""

import argparse
import math

import numpy as np

from scripts.inl import SPAN
from scripts.ngspice import run_main

from .channel import frame_noise, load_parameters, settled_output

FULL_SCALE = 0.8e-12
BINS = 16


def charge_sweep(parameters, frames, seed):
    """Frames at random charges over full scale, each with the model's frame noise."""
    rng = np.random.default_rng(seed)
    charges = rng.uniform(0, FULL_SCALE, frames)
    sigma = frame_noise(parameters)
    outputs = np.array([settled_output(charge, parameters) for charge in charges]) + rng.normal(0, sigma, frames)
    return charges, outputs, sigma


def linearity(charges, outputs, bins=BINS):
    """Endpoint INL (% of the span) of the binned mean transfer, and the rms about a fitted line (V)."""
    charges, outputs = np.asarray(charges, float), np.asarray(outputs, float)
    if charges.size != outputs.size or charges.size < 10 * bins:
        raise ValueError("the sweep needs ten frames a bin at least, with one output per charge")
    slope, intercept = np.polyfit(charges, outputs, 1)
    scatter = float(np.std(outputs - (slope * charges + intercept)))

    edges = np.linspace(charges.min(), charges.max(), bins + 1)
    index = np.clip(np.digitize(charges, edges) - 1, 0, bins - 1)
    if np.any(np.bincount(index, minlength=bins) == 0):
        raise ValueError("a charge bin is empty")
    centres = np.array([charges[index == bin].mean() for bin in range(bins)])
    means = np.array([outputs[index == bin].mean() for bin in range(bins)])
    line = means[0] + (means[-1] - means[0]) * (centres - centres[0]) / (centres[-1] - centres[0])
    return float(np.max(np.abs(means - line)) / SPAN * 100), scatter


def main(arguments=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--parameters", default="model/parameters/tt.json")
    options.add_argument("--frames", type=int, default=10000)
    options.add_argument("--seed", type=int, default=2026)
    options = options.parse_args(arguments)

    parameters = load_parameters(options.parameters)
    print(f"records: {options.frames} frames at {parameters.corner}, seed {options.seed}", flush=True)
    charges, outputs, sigma = charge_sweep(parameters, options.frames, options.seed)
    inl_pct, scatter = linearity(charges, outputs)
    print(f"inl_pct = {inl_pct:.4f}")
    print(f"noise_mv_rms = {scatter * 1e3:.4f}")
    print(f"frame_noise_model_mv = {sigma * 1e3:.4f}")
    print(f"reset_noise_mv = {parameters.reset_noise * 1e3:.4f}")
    print(f"frame_noise_without_reset_mv = {math.sqrt(max(sigma ** 2 - parameters.reset_noise ** 2, 0)) * 1e3:.4f}")


if __name__ == "__main__":
    run_main(main)
