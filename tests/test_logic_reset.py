# Reset test printout

from pathlib import Path

import pytest

from logic.harness import HarnessError
from logic.reset import parse_report

CASES = Path(__file__).parent / "cases"


def test_clean_report():
    unknown, early, checks = parse_report((CASES / "logic_reset_clean.txt").read_text())
    assert unknown == {}
    assert early == []
    assert checks == 253


def test_unknown_bits_counted_once_each():
    text = (CASES / "logic_reset_unknown.txt").read_text()
    unknown, _, _ = parse_report(text.replace("checked", "unknown fine[0] at 9 ns in trim\nchecked"))
    assert list(unknown) == ["fine[0]", "fine[1]", "done"]
    assert unknown["fine[0]"] == "3 ns, reset before the first clock"


def test_early_release_listed():
    text = "early release at 2741 ns in release 10 ps from an edge\nchecked 253\nreset test done\n"
    unknown, early, _ = parse_report(text)
    assert unknown == {}
    assert early == ["2741 ns, release 10 ps from an edge"]


@pytest.mark.parametrize("text", [
    "",
    "checked 253\n",
    "reset test done\n",
    "checked 0\nreset test done\n",
    "checked 253\nreset test done\nunknown done at 9 ns in trim\n",
    "unknown done at nine ns in trim\nchecked 253\nreset test done\n",
    "early release at ten ns in frames\nchecked 253\nreset test done\n",
    "VCD info: dumpfile open\nchecked 253\nreset test done\n",
])
def test_incomplete_or_garbled_report_fails(text):
    with pytest.raises(HarnessError):
        parse_report(text)
