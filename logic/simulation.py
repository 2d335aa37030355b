"""fcf_ctrl compiled and run in Icarus under cocotb"""

import shutil
import sys
import xml.etree.ElementTree as ElementTree

from .harness import ROOT, HarnessError, read_records

RTL = ROOT / "rtl/fcf_ctrl.sv"
SEED = 1


def simulate(test_module, tests, folder):
    """Run the named tests of a cocotb module on fcf_ctrl in folder, and return their records."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise HarnessError(f"{', '.join(missing)} not found")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise HarnessError(f"cocotb is not installed: {error}") from None

    # Clear the results of an earlier run
    records = folder / "records"
    shutil.rmtree(records, ignore_errors=True)
    records.mkdir(parents=True)
    results = folder / "results.xml"
    results.unlink(missing_ok=True)

    # The simulator's Python finds the project through sys.path
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    # Compile
    print(f"logic: compiling {RTL.relative_to(ROOT)} in {folder}", flush=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="fcf_ctrl", build_dir=folder / "sim_build", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        log = folder / "build.log"
        raise HarnessError(f"compiling failed: {error}\n{log.read_text() if log.is_file() else ''}") from None

    # Run the tests, with cocotb printing their progress
    print(f"logic: running {', '.join(tests)}", flush=True)
    try:
        runner.test(test_module=test_module, hdl_toplevel="fcf_ctrl", testcase=list(tests), seed=SEED,
                    build_dir=folder / "sim_build", test_dir=folder, results_xml=str(results),
                    extra_env={"LOGIC_RECORDS": str(records)})
    except (RuntimeError, SystemExit) as error:
        raise HarnessError(f"the simulation stopped: {error}") from None
    sys.stdout.flush()
    return check_results(results, records, tests)


def check_results(results, records, tests):
    """Records of tests that all ran to their end; a test that raised after counting its cases is an error."""
    if not results.is_file():
        raise HarnessError(f"{results} is missing: the simulation did not finish")
    try:
        cases = ElementTree.parse(results).getroot().iter("testcase")
    except ElementTree.ParseError as error:
        raise HarnessError(f"{results}: {error}") from None
    failed = {}
    for case in cases:
        failed[case.get("name")] = case.find("failure") is not None or case.find("error") is not None
    absent = [name for name in tests if name not in failed]
    if absent:
        raise HarnessError(f"no result for {', '.join(absent)}")
    found = read_records(records, tests)
    for name in tests:
        if failed[name] != (found[name]["failures"] > 0):
            raise HarnessError(f"test {name} stopped after writing its record")
    return found
