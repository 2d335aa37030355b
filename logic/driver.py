"""fcf_ctrl in cocotb, with the channel model on its pins"""

import logging

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, FallingEdge, ReadOnly, RisingEdge, Timer

from .harness import CLOCK_NS, RESET_SYNC_CYCLES, RESET_VALUES, Channel, comparator_delay_ps, trim_cycles

log = logging.getLogger("cocotb.logic")

SIGNALS = ("rst", "swin", "flip", "strobe", "sample", "done", "coarse", "fine", "bias_fast")


def resolved(value):
    """An integer, or None for a value with X or Z in it."""
    return int(value) if value.is_resolvable else None


class Driver:
    def __init__(self, dut, parameters):
        self.dut = dut
        self.parameters = parameters
        self.channel = Channel(parameters)
        self.delay = comparator_delay_ps(parameters)
        self.release_reasons = []

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        for name in ("trim", "load", "dec", "coarse_in", "fine_in"):
            getattr(dut, name).value = 0
        Clock(dut.clk, CLOCK_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self.run_channel())
        cocotb.start_soon(self.run_comparator())
        await FallingEdge(dut.clk)

    def outputs(self):
        return {name: resolved(getattr(self.dut, name).value) for name in SIGNALS}

    # Follow the logic's outputs with the channel model
    async def run_channel(self):
        dut, channel = self.dut, self.channel
        triggers = [getattr(dut, name).value_change for name in ("rst", "swin", "coarse", "fine")]
        before = self.outputs()
        while True:
            await First(*triggers)
            await ReadOnly()
            now = get_sim_time("ps") * 1e-12
            seen = self.outputs()
            if seen["rst"] == 1 and before["rst"] != 1:
                channel.reset()
            if (seen["coarse"], seen["fine"]) != (before["coarse"], before["fine"]):
                channel.change_code(now, seen["coarse"], seen["fine"])
            if seen["swin"] == 1 and before["swin"] != 1:
                channel.open_window(now, seen["coarse"], seen["fine"])
            if seen["swin"] != 1 and before["swin"] == 1:
                channel.close_window(now, seen["flip"] == 1)
            before = seen

    # Set dec one comparator delay after each strobe
    async def run_comparator(self):
        while True:
            await RisingEdge(self.dut.strobe)
            decision = self.channel.decide()
            await Timer(self.delay, "ps")
            self.dut.dec.value = decision

    async def hold_reset(self, cycles=2):
        """rst_n low at mid-cycle, then held for some clock edges."""
        self.dut.rst_n.value = 0
        for _ in range(cycles):
            await FallingEdge(self.dut.clk)

    async def release(self, trim=0, load=0, coarse_in=0, fine_in=0):
        """Inputs set and rst_n released at a falling edge, then the synchroniser's edges; the next rising edge is
        cycle 0. Returns the outputs that left their reset values while the release passed the synchroniser."""
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.trim.value = trim
        dut.load.value = load
        dut.coarse_in.value = coarse_in
        dut.fine_in.value = fine_in
        dut.rst_n.value = 1
        reasons = []
        for number in range(RESET_SYNC_CYCLES):
            seen = await self.cycle()
            reasons += [f"{name} = {seen[name]} in synchroniser cycle {number}" for name in seen
                        if seen[name] != RESET_VALUES[name]]
        return reasons

    async def cycle(self):
        """Outputs in the middle of the next cycle."""
        await FallingEdge(self.dut.clk)
        return self.outputs()

    async def run_trim(self, sensor, offset=0.0, bits=None, spare=20, **inputs):
        """One trim from reset: the cycle in which done rose (None if it never did) and the outputs of every cycle."""
        await self.hold_reset()
        self.channel.configure(sensor, offset, bits)
        self.release_reasons = await self.release(trim=1, **inputs)
        rows = []
        for number in range(trim_cycles() + spare):
            rows.append(await self.cycle())
            if rows[-1]["done"] != 0:
                return number, rows
        return None, rows

    async def cycles(self, count):
        return [await self.cycle() for _ in range(count)]
