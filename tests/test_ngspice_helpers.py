# Helpers shared by the command benches

import pytest

from scripts.ngspice import ROOT, SimulationError, bench_body, header_at, read_columns, read_values
from scripts.trim_temp import code_bits, drift


def test_read_values_known_answer():
    log = "noise = 1.5e-3\nout_op_v = 1.149\nDoing analysis at TEMP = 27\n  cf_f =  9.9e-13 \n"
    assert read_values(log) == {"noise": 1.5e-3, "out_op_v": 1.149, "cf_f": 9.9e-13}


def test_read_columns_known_answer(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1.0e3 2.0e-9\n 2.0e3 1.0e-9\n")
    x, (y,) = read_columns(path, 1)
    assert x == [1e3, 2e3] and y == [2e-9, 1e-9]


@pytest.mark.parametrize("text", ["1 2\n3 x\n", "1 2 3\n4 5 6\n", "1 2\n", ""])
def test_read_columns_garbled(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        read_columns(path, 1)


def test_read_columns_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_columns(tmp_path / "absent.txt", 1)


def test_header_temperature_replaced(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".include models\n.temp 85\n.param vdd=1.71\n")
    text = header_at(path, 27)
    assert ".temp 85" not in text and text.rstrip().endswith(".temp 27") and ".param vdd=1.71" in text


def test_header_without_temperature_fails(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(".include models\n")
    with pytest.raises(SimulationError):
        header_at(path, 27)


def test_bench_body_reads_includes(tmp_path):
    (tmp_path / "inner.inc").write_text("* Inner\nR1 a b 1k\n")
    (tmp_path / "deck.sp").write_text("* Title\n.lib models tt\n.include inner.inc\nC1 a 0 1p\n.end\nR9 x y 1\n")
    body = bench_body(tmp_path / "deck.sp")
    assert "R1 a b 1k" in body and "C1 a 0 1p" in body
    assert "Title" not in body and ".lib" not in body and "R9" not in body


# fcf_channel and the leaves come from the signoff netlist, never from the deck's includes
def test_bench_body_leaves_out_cells():
    body = bench_body(ROOT / "benches/trim.sp")
    assert ".subckt fcf_channel" not in body.lower() and ".subckt fcf_core" not in body.lower()
    assert "Vdump_src" in body


# bit order: c0 first, so coarse 1011 and fine 0110
def test_code_bits_order():
    assert code_bits(11, 6) == [1, 1, 0, 1, 0, 1, 1, 0]
    assert code_bits(8, 1) != code_bits(1, 8)


@pytest.mark.parametrize("coarse, fine", [(16, 0), (-1, 0), (2.5, 0), (0, float("nan"))])
def test_code_bits_out_of_range(coarse, fine):
    with pytest.raises(SimulationError):
        code_bits(coarse, fine)


# the worst magnitude, whichever end of the range and sign it has
@pytest.mark.parametrize("residuals, worst", [([0.2, -0.9], 0.9), ([-0.9, 0.2], 0.9), ([0.9, 0.2], 0.9), ([0.2, 0.9], 0.9)])
def test_drift_picks_the_worst(residuals, worst):
    assert drift(residuals) == worst


@pytest.mark.parametrize("residuals", [[], [0.1, None], [float("nan"), 0.1]])
def test_drift_missing_fails(residuals):
    with pytest.raises(SimulationError):
        drift(residuals)
