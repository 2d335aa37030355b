"""Datasheet curves: schematic and extracted leaves side by side"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .inl import POINTS, SPAN
from .ngspice import SimulationError, read_columns, read_values, run_main

VIEWS = ("schematic", "extracted leaves")
CHARGE_STEP = 0.1
EDGES = {"window 2 closes": (390.2e-9, 789e-9), "reset": (790.2e-9, 1189e-9)}
SHOWN = 40e-9


def inl_outputs(log):
    values = read_values(Path(log).read_text())
    missing = [f"out{index}" for index in range(POINTS) if f"out{index}" not in values]
    if missing:
        raise SimulationError(f"{log} has no {', '.join(missing)}")
    return np.array([values[f"out{index}"] for index in range(POINTS)])


def endpoint_error(outputs):
    """Distance from the endpoint line, in percent of the span."""
    return (outputs - np.linspace(outputs[0], outputs[-1], outputs.size)) / SPAN * 100


def transfer(schematic_log, extracted_log, target):
    charges = np.arange(POINTS) * CHARGE_STEP
    figure, (curve, error) = plt.subplots(1, 2, figsize=(8, 3.2))
    for view, log, marker in zip(VIEWS, (schematic_log, extracted_log), ("o", "x")):
        outputs = inl_outputs(log)
        curve.plot(charges, outputs, marker=marker, label=view)
        error.plot(charges, endpoint_error(outputs), marker=marker, label=view)
    curve.set(xlabel="signal charge (pC)", ylabel="settled out (V)", title="Transfer at tt")
    error.set(xlabel="signal charge (pC)", ylabel="INL (% of 0.8 V)", title="Endpoint INL at tt")
    for axes in (curve, error):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"wrote {target}")


def settling(schematic_out, extracted_out, target):
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for view, source in zip(VIEWS, (schematic_out, extracted_out)):
        time, (out,) = read_columns(source, 1)
        time, out = np.array(time), np.array(out)
        for axes, (name, (edge, final_time)) in zip(panels, EDGES.items()):
            final = np.interp(final_time, time, out)
            shown = (time >= edge) & (time <= edge + SHOWN)
            error = np.maximum(np.abs(out[shown] - final) * 1e3, 1e-3)
            axes.semilogy((time[shown] - edge) * 1e9, error, label=view)
            axes.set(xlabel=f"time after {name} (ns)", title=f"0.8 V step, {name}")
    for axes in panels:
        axes.axhline(1.0, color="grey", linestyle="--", linewidth=1)
        axes.grid(alpha=0.3, which="both")
        axes.legend(fontsize=8)
    panels[0].set_ylabel("|out - final| (mV)")
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"wrote {target}")


def main(kind=None, *paths):
    plots = {"transfer": transfer, "settling": settling}
    if kind not in plots or len(paths) != 3:
        raise SimulationError("usage: python3 -m scripts.plot_datasheet transfer|settling SCHEMATIC EXTRACTED PNG")
    plots[kind](*paths)


if __name__ == "__main__":
    run_main(main, *sys.argv[1:])
