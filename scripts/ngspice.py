"""Running ngspice from the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def signoff_environment():
    """The folder, header and netlist that signoff hands to a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return [Path(os.environ[name]) for name in names]


def run_deck(path, text):
    """Write a deck, run it in batch mode, and return its log. Any error in the log raises."""
    path = Path(path)
    path.write_text(text)
    print(f"running {path.name}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{path.name} failed: {(bad or ['exit code %d' % done.returncode])[0]}")
    return log


def read_values(log):
    """Lines 'name = number' of a log, as floats."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log):
        found[name.lower()] = float(value)
    return found


def read_columns(path, columns):
    """A wrdata file: pairs of columns (x, y) for each vector; returns x and the y of each vector."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise SimulationError(f"{path}: line {number} is not numeric: {line[:60]!r}") from None
        if len(rows[-1]) != 2 * columns:
            raise SimulationError(f"{path}: line {number} has {len(rows[-1])} numbers, not {2 * columns}")
    if len(rows) < 2:
        raise SimulationError(f"{path}: fewer than two rows")
    x = [row[0] for row in rows]
    return x, [[row[2 * index + 1] for row in rows] for index in range(columns)]


def header_at(header, temperature):
    """The signoff header with its temperature replaced."""
    lines = [line for line in Path(header).read_text().splitlines() if not line.lower().startswith(".temp")]
    if len(lines) == len(Path(header).read_text().splitlines()):
        raise SimulationError(f"{header} sets no temperature")
    return "\n".join(lines + [f".temp {temperature}"]) + "\n"


def supplied_by_signoff(path):
    """Cell schematics, fcf_channel and kit libraries, which the signoff netlist already holds."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    return path.is_relative_to(ROOT / "cells") or path.is_relative_to(ROOT / "netlist") or path.is_relative_to(kit)


def bench_body(path, nested=False):
    """A bench deck with the project's includes read in, less its title, kit library, cell schematics and .end."""
    path = Path(path)
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = []
    for line in lines if nested else lines[1:]:
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".lib":
            continue
        if first == ".end":
            break
        if first == ".include":
            included = (path.parent / words[1].strip('"')).resolve()
            if not supplied_by_signoff(included):
                body.append(bench_body(included, nested=True))
            continue
        body.append(line)
    return "\n".join(body) + "\n"


def run_main(main, *arguments):
    """Run a script's main; a failed simulation or a bad input exits non-zero with the reason."""
    try:
        main(*arguments)
    except (SimulationError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
