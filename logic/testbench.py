"""Self-checking tests of fcf_ctrl"""

import os

import cocotb
from cocotb.triggers import ReadOnly, Timer

from .driver import Driver, log
from .harness import (RESET_VALUES, channel_inputs, frame_phases, frame_table, mismatched, trim_draws, trim_excess,
                      trim_failures, trim_steps, write_record)

SEED = 31
TRIM_CASES = 200
FRAMES = 4
LOAD_CODES = ((0, 0), (15, 15), (5, 10), (10, 5), (1, 8), (8, 1), (15, 0), (0, 15))
LISTED = 10


def records_folder():
    folder = os.environ.get("LOGIC_RECORDS")
    if not folder:
        raise RuntimeError("LOGIC_RECORDS is not set")
    return folder


class Tally:
    def __init__(self, name):
        self.name = name
        self.cases = 0
        self.failures = 0

    def count(self, label, reasons):
        self.cases += 1
        if not reasons:
            return
        self.failures += 1
        if self.failures <= LISTED:
            log.error("%s: %s failed: %s", self.name, label, "; ".join(reasons[:4]))
        elif self.failures == LISTED + 1:
            log.error("%s: further failures are counted, not listed", self.name)

    def close(self, **extra):
        log.info("%s: %d cases, %d failed", self.name, self.cases, self.failures)
        write_record(records_folder(), self.name, self.cases, self.failures, **extra)
        assert self.failures == 0, f"{self.failures} of {self.cases} cases failed"


def frame_reasons(rows, coarse, fine, done, flipped):
    """Differences between the rows of one frame and the frame table."""
    reasons = []
    for number, (expected, seen) in enumerate(zip(frame_table(coarse, fine, done, flipped), rows)):
        for name in mismatched(expected, seen):
            reasons.append(f"cycle {number}: {name} = {seen[name]}, expected {expected[name]}")
        if seen["bias_fast"] != 0:
            reasons.append(f"cycle {number}: bias_fast = {seen['bias_fast']}")
    return reasons


def trim_result(driver, sensor, done_cycle, rows):
    final = rows[-1]
    return driver.release_reasons + trim_failures(sensor, final["coarse"], final["fine"], done_cycle,
                                                  driver.channel.windows, driver.channel.violations,
                                                  driver.parameters, driver.channel.bits)


async def check_frames(tally, driver, label, rows, coarse, fine, done, release=()):
    """Frames that start at rows[0], the first one right after a reset or a trim."""
    length = len(frame_table())
    rows = rows + await driver.cycles(FRAMES * length - len(rows))
    for frame in range(FRAMES):
        reasons = frame_reasons(rows[frame * length:(frame + 1) * length], coarse, fine, done, flipped=frame > 0)
        if frame == 0:
            reasons = list(release) + reasons
        tally.count(f"{label} frame {frame}", reasons)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def frame_timing(dut):
    parameters, _ = channel_inputs()
    driver = Driver(dut, parameters)
    await driver.start()
    tally = Tally("frame_timing")

    # Frames with codes 0
    await driver.hold_reset()
    release = await driver.release()
    await check_frames(tally, driver, "idle", [], 0, 0, 0, release)

    # Frames after a code load
    await driver.hold_reset()
    release = await driver.release(load=1, coarse_in=9, fine_in=6)
    await check_frames(tally, driver, "load", [], 9, 6, 1, release)

    # Frames after a trim, with the trimmed codes
    done_cycle, rows = await driver.run_trim(65e-6)
    tally.count("trim before the frames", trim_result(driver, 65e-6, done_cycle, rows))
    final = rows[-1]
    await check_frames(tally, driver, "trimmed", rows[-1:], final["coarse"], final["fine"], 1)
    tally.close()


@cocotb.test(timeout_time=2000, timeout_unit="us")
async def trim_search(dut):
    parameters, mismatch = channel_inputs()
    driver = Driver(dut, parameters)
    await driver.start()
    tally = Tally("trim_search")

    # Random currents and offsets, then the ends of the range without offset
    cases = trim_draws(mismatch, TRIM_CASES, SEED) + [(5e-6, 0.0), (115e-6, 0.0)]
    worst_excess = 0.0
    for number, (sensor, offset) in enumerate(cases, 1):
        done_cycle, rows = await driver.run_trim(sensor, offset)
        reasons = trim_result(driver, sensor, done_cycle, rows)
        tally.count(f"{sensor * 1e6:.3f} uA, offset {offset * 1e3:+.2f} mV", reasons)
        if not reasons:
            worst_excess = max(worst_excess, trim_excess(sensor, rows[-1]["coarse"], rows[-1]["fine"], parameters))
        if number % 25 == 0:
            log.info("trim_search: %d of %d trims, %d failed", number, len(cases), tally.failures)
    log.info("trim_search: largest excess over the ideal code %.3f uA", worst_excess * 1e6)
    tally.close(worst_excess_ua=worst_excess * 1e6)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def code_load(dut):
    parameters, _ = channel_inputs()
    driver = Driver(dut, parameters)
    await driver.start()
    tally = Tally("code_load")
    length = len(frame_table())

    # Codes loaded on the first edge and held while the inputs change
    for coarse, fine in LOAD_CODES:
        await driver.hold_reset()
        release = await driver.release(load=1, coarse_in=coarse, fine_in=fine)
        rows = [await driver.cycle()]
        driver.dut.coarse_in.value = 15 - coarse
        driver.dut.fine_in.value = 15 - fine
        rows += await driver.cycles(2 * length - 1)
        reasons = release + [f"cycle {number}: done {row['done']}, codes {row['coarse']}/{row['fine']}"
                             for number, row in enumerate(rows)
                   if (row["done"], row["coarse"], row["fine"]) != (1, coarse, fine)]
        tally.count(f"load {coarse:04b}/{fine:04b}", reasons)

    # Trim wins over load
    sensor = 30e-6
    done_cycle, rows = await driver.run_trim(sensor, load=1, coarse_in=15, fine_in=15)
    reasons = trim_result(driver, sensor, done_cycle, rows)
    first = rows[0]
    if (first["done"], first["coarse"], first["fine"]) != (0, 0b1000, 0b0001):
        reasons.append(f"cycle 0: done {first['done']}, codes {first['coarse']:04b}/{first['fine']:04b}, "
                       "expected the trim's first code")
    tally.count("trim and load together", reasons)
    tally.close()


def reset_points():
    """Where rst_n is pulled low: (label, mode, cycle), cycle -1 being before the first edge."""
    phases = {name: (start, length) for name, start, length in frame_phases()}
    frame = sum(length for _, length in phases.values())
    points = [("START", "idle", -1)]
    for name, mode in (("RESET", "idle"), ("WINDOW1", "idle"), ("FLATTOP", "idle"), ("WINDOW2", "load"),
                       ("SETTLE", "idle")):
        start, length = phases[name]
        points.append((name, mode, frame + start + length // 2))
    points.append(("SETTLE at sample", "load", frame + phases["SETTLE"][0] + phases["SETTLE"][1] - 1))

    # Trim steps: mid reset, mid window and the strobe cycle of the hold
    steps = trim_steps()
    for index in (1, 2, 5, 7):
        name, start, reset, window, hold = steps[index]
        points.append((f"{name} RESET, step {index}", "trim", start + reset // 2))
        points.append((f"{name} WINDOW1, step {index}", "trim", start + reset + window // 2))
        points.append((f"{name} HOLD, step {index}", "trim", start + reset + window + hold - 1))
    return points


@cocotb.test(timeout_time=500, timeout_unit="us")
async def reset_in_phase(dut):
    parameters, mismatch = channel_inputs()
    driver = Driver(dut, parameters)
    await driver.start()
    tally = Tally("reset_in_phase")
    points = reset_points()
    after = trim_draws(mismatch, len(points), SEED + 1, low=20e-6, high=110e-6)

    for (label, mode, cycle), (sensor, offset) in zip(points, after):
        reasons = []

        # Run up to the cycle
        await driver.hold_reset()
        driver.channel.configure(50e-6)
        reasons += await driver.release(trim=int(mode == "trim"), load=int(mode == "load"), coarse_in=12, fine_in=3)
        for _ in range(cycle + 1):
            await driver.cycle()

        # Pull rst_n low mid-cycle, and read the outputs in the same time step
        await Timer(2, "ns")
        dut.rst_n.value = 0
        await ReadOnly()
        reasons += [f"{name} = {value} at once" for name, value in driver.outputs().items()
                    if value != RESET_VALUES[name]]
        for number in range(3):
            seen = await driver.cycle()
            reasons += [f"{name} = {seen[name]} in reset, cycle {number}" for name in seen
                        if seen[name] != RESET_VALUES[name]]

        # Next run: a trim and the first frame after it
        done_cycle, rows = await driver.run_trim(sensor, offset)
        reasons += trim_result(driver, sensor, done_cycle, rows)
        if rows[0]["bias_fast"] != 0:
            reasons.append("bias_fast high after the first edge")
        final = rows[-1]
        frame = rows[-1:] + await driver.cycles(len(frame_table()) - 1)
        reasons += frame_reasons(frame, final["coarse"], final["fine"], 1, flipped=False)
        tally.count(f"reset in {label} ({mode})", reasons)
    tally.close()
