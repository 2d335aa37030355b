"""Self-checking bench of fcf_ctrl"""

from scripts.ngspice import run_main

from .harness import channel_inputs, output_folder
from .simulation import simulate

TESTS = ("frame_timing", "trim_search", "code_load", "reset_in_phase")


def main():
    channel_inputs()
    records = simulate("logic.testbench", TESTS, output_folder("logic"))

    # Print the counts
    for name, record in records.items():
        print(f"logic: {name}, {record['cases']} cases, {record['failures']} failed")
    print(f"failures = {sum(record['failures'] for record in records.values())}")
    print(f"cases = {sum(record['cases'] for record in records.values())}")


if __name__ == "__main__":
    run_main(main)
