"""Reset test of fcf_ctrl in Icarus"""

import re
import shutil
import subprocess

from scripts.ngspice import run_main

from .harness import ROOT, HarnessError, output_folder

SOURCES = (ROOT / "logic/reset_test.sv", ROOT / "rtl/fcf_ctrl.sv")

UNKNOWN = re.compile(r"unknown (\w+(?:\[\d+\])?) at (\d+) ns in (.+)")
EARLY = re.compile(r"early release at (\d+) ns in (.+)")
CHECKED = re.compile(r"checked (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
DONE = "reset test done"


def parse_report(text):
    """Output bits that were unknown, the releases that passed the synchroniser early, and the number of checks,
    from the testbench's printout."""
    unknown, early, checks, done = {}, [], None, False
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        if done:
            raise HarnessError(f"line after the end of the test: {line!r}")
        if match := UNKNOWN.fullmatch(line):
            unknown.setdefault(match[1], f"{match[2]} ns, {match[3]}")
        elif match := EARLY.fullmatch(line):
            early.append(f"{match[1]} ns, {match[2]}")
        elif match := CHECKED.fullmatch(line):
            checks = int(match[1])
        elif line == DONE:
            done = True
        else:
            raise HarnessError(f"unparsed line: {line!r}")
    if not done or not checks:
        raise HarnessError("the reset test did not finish")
    return unknown, early, checks


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise HarnessError(f"{tool} not found")
    folder = output_folder("logic_reset")
    program = folder / "reset_test.vvp"
    commands = folder / "timescale.f"
    commands.write_text("+timescale+1ns/1ps\n")

    # Compile
    print(f"logic_reset: compiling {', '.join(str(path.relative_to(ROOT)) for path in SOURCES)}", flush=True)
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-f", str(commands), "-o", str(program),
                            *map(str, SOURCES)],
                           capture_output=True, text=True)
    (folder / "build.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise HarnessError(f"compiling failed:\n{built.stdout}{built.stderr}")

    # Run
    print("logic_reset: running", flush=True)
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise HarnessError(f"vvp exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    unknown, early, checks = parse_report(run.stdout)
    if early:
        raise HarnessError("reset released to the logic before two clock edges: " + "; ".join(early))

    for name, where in unknown.items():
        print(f"logic_reset: {name} unknown, first at {where}")
    print(f"logic_reset: {checks} checks of every output bit")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    run_main(main)
