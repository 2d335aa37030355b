# Reset test printout

from pathlib import Path

import pytest

from logic.harness import HarnessError
from logic.reset import parse_report

CASES = Path(__file__).parent / "cases"


def test_clean_report():
    unknown, checks = parse_report((CASES / "logic_reset_clean.txt").read_text())
    assert unknown == {}
    assert checks == 253


def test_unknown_bits_counted_once_each():
    text = (CASES / "logic_reset_unknown.txt").read_text()
    unknown, _ = parse_report(text.replace("checked", "unknown fine[0] at 9 ns in trim\nchecked"))
    assert list(unknown) == ["fine[0]", "fine[1]", "done"]
    assert unknown["fine[0]"] == "3 ns, reset before the first clock"


@pytest.mark.parametrize("text", [
    "",
    "checked 253\n",
    "reset test done\n",
    "checked 0\nreset test done\n",
    "checked 253\nreset test done\nunknown done at 9 ns in trim\n",
    "unknown done at nine ns in trim\nchecked 253\nreset test done\n",
    "VCD info: dumpfile open\nchecked 253\nreset test done\n",
])
def test_incomplete_or_garbled_report_fails(text):
    with pytest.raises(HarnessError):
        parse_report(text)
