"""Control logic through the stock OpenROAD flow"""

import json
import os
import re
import shutil
import signal
import subprocess
import time
from pathlib import Path

from .ngspice import ROOT, SimulationError, run_main

CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "fcf_ctrl"
PLATFORM = "sky130hd"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The fast corner (1.95 V) gives the higher of the two power figures. Both are
# OpenSTA's vectorless estimate at its default input activity.
POWER_CORNER = "fast"

# A stage of this small block takes under a minute. The guard only stops a
# hung tool, and a stop is a failure.
STAGE_MINUTES = 20


class FlowError(SimulationError):
    pass


# Metrics and reports

def read_metrics(text, name):
    """A flow metrics file (JSON object of name to value)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{name}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{name}: not a JSON object")
    return metrics


def metric(metrics, key, name):
    """One numeric metric; a missing or non-numeric value raises."""
    if key not in metrics:
        raise FlowError(f"{name}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{name}: metric {key} is not a number: {value!r}")
    return float(value)


def count(metrics, key, name):
    """A violation count, which must be a whole number, zero or more."""
    value = metric(metrics, key, name)
    if value < 0 or value != int(value):
        raise FlowError(f"{name}: metric {key} is not a count: {value}")
    return int(value)


def read_drc_count(text, name):
    """The KLayout DRC count file: one whole number."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 1 or not lines[0].isdigit():
        raise FlowError(f"{name}: expected one count, found {text[:60]!r}")
    return int(lines[0])


CORNER_HEADING = re.compile(r"^finish corner (\S+) (setup|hold)$")
GROUP_ROW = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
RULE = re.compile(r"^[=-]+$")


def read_corner_slacks(text, name):
    """Worst slack (ns) of each corner and check, from the per-corner slack tables."""
    tables = {}
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or RULE.match(line):
            continue
        heading = CORNER_HEADING.match(line)
        if heading:
            current = (heading.group(1), heading.group(2))
            if current in tables:
                raise FlowError(f"{name}: line {number}: {current[0]} {current[1]} given twice")
            tables[current] = []
            continue
        if current is None:
            raise FlowError(f"{name}: line {number}: text before the first table: {line[:60]!r}")
        if line.split() == ["Group", "Slack"]:
            continue
        row = GROUP_ROW.match(line)
        if not row:
            raise FlowError(f"{name}: line {number}: unparsed: {line[:60]!r}")
        tables[current].append(float(row.group(2)))

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = tables.get((corner, check))
            if not values:
                raise FlowError(f"{name}: no {check} slack at corner {corner}")
            slacks[corner, check] = min(values)
    return slacks


def worst_slack(slacks, check):
    """The lowest slack of one check over the corners, with its corner."""
    corner = min(CORNERS, key=lambda name: slacks[name, check])
    return slacks[corner, check], corner


POWER_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


def read_power(text, corner, name):
    """Total power (W) at one corner from the final report's report_power tables."""
    section = text.split("finish report_power", 1)
    if len(section) != 2:
        raise FlowError(f"{name}: no report_power section")
    lines = section[1].splitlines()
    try:
        start = lines.index(f"Corner: {corner}")
    except ValueError:
        raise FlowError(f"{name}: no power table for corner {corner}") from None
    for line in lines[start + 1:]:
        if line.startswith("Corner:"):
            break
        total = POWER_TOTAL.match(line)
        if total:
            try:
                return float(total.group(4))
            except ValueError:
                raise FlowError(f"{name}: unparsed power total: {line[:60]!r}") from None
    raise FlowError(f"{name}: no total power at corner {corner}")


def figures(reports, logs):
    """Every printed figure, from the flow's own final reports and metrics."""
    def text(path):
        if not path.is_file():
            raise FlowError(f"missing report {path}")
        return path.read_text()

    route_name = logs / "5_2_route.json"
    finish_name = logs / "6_report.json"
    route = read_metrics(text(route_name), route_name.name)
    finish = read_metrics(text(finish_name), finish_name.name)

    # Violations: the router's last DRC count and antenna nets (5_2_route.json),
    # KLayout's DRC of the final GDS (6_drc_count.rpt), and the final report's
    # slew, capacitance and fanout violators (6_report.json)
    parts = {
        "routing DRC": count(route, "detailedroute__route__drc_errors", route_name.name),
        "antenna nets": count(route, "detailedroute__antenna__violating__nets", route_name.name),
        "KLayout DRC": read_drc_count(text(reports / "6_drc_count.rpt"), "6_drc_count.rpt"),
        "max slew": count(finish, "finish__timing__drv__max_slew", finish_name.name),
        "max capacitance": count(finish, "finish__timing__drv__max_cap", finish_name.name),
        "max fanout": count(finish, "finish__timing__drv__max_fanout", finish_name.name),
    }
    print("flow: " + ", ".join(f"{label} {value}" for label, value in parts.items()), flush=True)

    # Slack at each corner (6_finish_corners.rpt)
    slacks = read_corner_slacks(text(reports / "6_finish_corners.rpt"), "6_finish_corners.rpt")
    for check in CHECKS:
        print(f"flow: {check} slack " + ", ".join(f"{corner} {slacks[corner, check]:.4f} ns" for corner in CORNERS), flush=True)
    setup, setup_corner = worst_slack(slacks, "setup")
    hold, hold_corner = worst_slack(slacks, "hold")

    # Compare with the flow's own worst slack over both corners, to catch a table misread
    for check, value in (("setup", setup), ("hold", hold)):
        flow_value = metric(finish, f"finish__timing__{check}__ws", finish_name.name)
        if abs(flow_value - value) > 1e-3:
            raise FlowError(f"{check} slack {value} from the corner tables, {flow_value} in {finish_name.name}")

    power = read_power(text(reports / "6_finish.rpt"), POWER_CORNER, "6_finish.rpt")
    print(f"flow: worst setup at {setup_corner}, worst hold at {hold_corner}, power at {POWER_CORNER}", flush=True)
    return {
        "violations": sum(parts.values()),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "power_mw": power * 1e3,
        "area_um2": metric(finish, "finish__design__instance__area", finish_name.name),
        "die_area_um2": metric(finish, "finish__design__die__area", finish_name.name),
    }


# Flow run

def work_folder():
    """The flow's folder: under $SIGNOFF_DIR for a signoff bench, else build/flow."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    return ROOT / "build" / "flow"


def flow_environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} not found on PATH")
    environment = dict(os.environ)

    # Yosys's abc can hang with a long TMPDIR, so give it a short one
    environment["TMPDIR"] = "/tmp"
    return environment


def run_stage(stage, work, environment):
    """One make target of the flow, logged to flow_STAGE.log in the work folder."""
    makefile = Path(environment["FLOW_HOME"]) / "Makefile"
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", stage]
    log_path = work / f"flow_{stage}.log"
    started = time.monotonic()
    print(f"flow: {stage}", flush=True)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=STAGE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{stage} still running after {STAGE_MINUTES} minutes, stopped ({log_path})") from None
    seconds = time.monotonic() - started
    if code != 0:
        # Report the tool's first error, not make's own lines after it
        errors = [line for line in log_path.read_text().splitlines()
                  if re.search(r"\berror\b", line, re.IGNORECASE) and not re.match(r"make(\[\d+\])?: \*\*\*", line)]
        reason = errors[0].strip() if errors else f"exit code {code}"
        raise FlowError(f"{stage} failed after {seconds:.0f} s: {reason[:200]} ({log_path})")
    print(f"flow: {stage} done in {seconds:.0f} s", flush=True)
    return seconds


def main():
    environment = flow_environment()
    work = work_folder()

    # Start from an empty folder, because make would keep results of another configuration
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    print(f"flow: {DESIGN} on {PLATFORM} in {work}", flush=True)

    total = sum(run_stage(stage, work, environment) for stage in STAGES)
    print(f"flow: all stages done in {total:.0f} s", flush=True)

    subfolder = Path(PLATFORM) / DESIGN / "base"
    values = figures(work / "reports" / subfolder, work / "logs" / subfolder)
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    run_main(main)
