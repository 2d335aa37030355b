"""Trim of a mismatch population by fcf_ctrl"""

import json
import os
from pathlib import Path

import cocotb

from model.channel import residual_current
from scripts.ngspice import run_main

from .driver import Driver, log
from .harness import (ROOT, HarnessError, channel_inputs, output_folder, population_draws, population_summary,
                      trim_cycles, write_record)

SEED = 4242
DRAWS = 1000
HISTOGRAM = ROOT / "doc/trim_residual_histogram.png"
LIMIT = 1e-6


@cocotb.test(timeout_time=5000, timeout_unit="us")
async def trim_population(dut):
    parameters, mismatch = channel_inputs()
    driver = Driver(dut, parameters)
    await driver.start()

    # Trim each draw with the logic, and take its residual with the drawn bits
    residuals, unfinished = [], 0
    for number, (bits, offset, sensor) in enumerate(population_draws(parameters, mismatch, DRAWS, SEED), 1):
        done_cycle, rows = await driver.run_trim(sensor, offset, bits)
        final = rows[-1]
        if done_cycle != trim_cycles() or final["coarse"] is None or final["fine"] is None:
            unfinished += 1
            residuals.append(None)
        else:
            residuals.append(residual_current(sensor, final["coarse"], final["fine"], parameters, bits))
        if number % 100 == 0:
            log.info("trim_population: %d of %d draws", number, DRAWS)

    folder = Path(os.environ["LOGIC_RECORDS"])
    (folder / "residuals.json").write_text(json.dumps({"seed": SEED, "residuals": residuals}) + "\n")
    write_record(folder, "trim_population", DRAWS, unfinished)
    assert unfinished == 0, f"{unfinished} trims did not end on time"


def plot(residuals, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.hist([value * 1e6 for value in residuals], bins=40, color="tab:blue")
    for edge, label in ((-LIMIT * 1e6, "limit"), (LIMIT * 1e6, None)):
        axes.axvline(edge, color="tab:red", linestyle="--", label=label)
    axes.legend()
    axes.set_xlabel("Residual after trim (uA)")
    axes.set_ylabel("Channels")
    axes.set_title(f"Trim by fcf_ctrl, {len(residuals):,} mismatch draws, 20 to 110 uA")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    from .simulation import simulate
    channel_inputs()
    folder = output_folder("logic_population")
    records = simulate("logic.population", ("trim_population",), folder)
    if records["trim_population"]["failures"]:
        raise HarnessError(f"{records['trim_population']['failures']} trims did not end on time")
    residuals = json.loads((folder / "records/residuals.json").read_text())["residuals"]
    summary = population_summary(residuals, LIMIT)

    # Print the figures and draw the histogram
    print(f"draws = {len(residuals)}")
    print(f"mean_ua = {summary['mean'] * 1e6:.4f}")
    print(f"sigma_ua = {summary['sigma'] * 1e6:.4f}")
    print(f"worst_ua = {summary['worst'] * 1e6:.4f}")
    print(f"over_1ua = {summary['over']}")
    plot(residuals, HISTOGRAM)
    print(f"population: wrote {HISTOGRAM.relative_to(ROOT)}")


if __name__ == "__main__":
    run_main(main)
