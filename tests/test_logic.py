# Logic harness: channel model, checks and records

import json
from pathlib import Path

import pytest

from logic.harness import (Channel, HarnessError, average_residual, channel_inputs, frame_table, ideal_code,
                           mismatched, population_summary, read_records, trim_cycles, trim_excess, trim_failures,
                           trim_windows, worst, write_record)
from logic.simulation import check_results
from logic.harness import PARAMETERS
from model.channel import load_parameters

CASES = Path(__file__).parent / "cases"
UA = 1e-6


# The project's parameter file with known values in the entries that the harness uses
def known_document():
    document = json.loads(PARAMETERS.read_text())
    document["parameters"].update(json.loads((CASES / "logic_known_values.json").read_text()))
    return document


@pytest.fixture
def parameter_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(known_document()))
    return path


@pytest.fixture
def parameters(parameter_file):
    return load_parameters(parameter_file)


# Ideal code

def test_ideal_code_known_answer(parameters):
    coarse, fine, residual = ideal_code(65 * UA, parameters)
    assert (coarse, fine) == (8, 8)
    assert residual == pytest.approx(0.2 * UA, abs=1e-12)


def test_ideal_code_below_the_sensor(parameters):
    coarse, fine, residual = ideal_code(65.35 * UA, parameters)
    assert (coarse, fine) == (8, 9)
    assert residual == pytest.approx(-0.05 * UA, abs=1e-12)


def test_ideal_code_with_drawn_bits(parameters):
    bits = ([7.5 * UA, 15 * UA, 30 * UA, 60 * UA], [0.6 * UA, 1.2 * UA, 2.4 * UA, 6.0 * UA])
    assert ideal_code(66 * UA, parameters, bits)[:2] == (8, 8)


# Trim check

def test_excess_one_fine_step_passes(parameters):
    assert trim_excess(65 * UA, 8, 8, parameters) == pytest.approx(0, abs=1e-15)
    assert trim_excess(65 * UA, 8, 7, parameters) == pytest.approx(0.6 * UA, abs=1e-12)
    assert trim_failures(65 * UA, 8, 7, trim_cycles(), trim_windows(), [], parameters) == []


def test_excess_two_fine_steps_fails(parameters):
    assert trim_excess(65 * UA, 8, 6, parameters) == pytest.approx(1.2 * UA, abs=1e-12)
    reasons = trim_failures(65 * UA, 8, 6, trim_cycles(), trim_windows(), [], parameters)
    assert len(reasons) == 1 and "worse than 1000/1000" in reasons[0]


def test_late_done_and_long_window_fail(parameters):
    windows = trim_windows()
    windows[5] += 10e-9
    reasons = trim_failures(65 * UA, 8, 8, trim_cycles() + 1, windows, [], parameters)
    assert len(reasons) == 2
    assert "cycle 105, not 104" in reasons[0]
    assert "110.000" in reasons[1]


def test_violations_and_unknown_code_fail(parameters):
    reasons = trim_failures(65 * UA, None, 8, trim_cycles(), trim_windows(), ["a", "a"], parameters)
    assert reasons == ["a", "unknown code after the trim"]


# Channel model around the logic

def test_window_output_known_answer(parameters):
    channel = Channel(parameters, sensor=61 * UA)
    channel.reset()
    channel.open_window(0.0, 8, 0)
    channel.close_window(40e-9, flipped=False)
    # 1 uA over 40 ns on 1 pF is 40 mV below the reset level
    assert channel.out == pytest.approx(1.15 + 0.004 - 0.040, abs=1e-9)
    assert channel.windows == [pytest.approx(40e-9)]


@pytest.mark.parametrize("fine, decision", [(0, 1), (15, 0)])
def test_decision_keeps_bit_while_sink_is_small(parameters, fine, decision):
    # 65 uA against 60 uA (sink too small) and against 69 uA (too large)
    channel = Channel(parameters, sensor=65 * UA)
    channel.reset()
    channel.open_window(0.0, 8, fine)
    channel.close_window(40e-9, flipped=False)
    assert channel.decide() == decision
    assert channel.violations == []


def test_comparator_offset_moves_the_threshold(parameters):
    # 0.1 uA over 100 ns gives 10 mV, above the 4 mV trim offset
    channel = Channel(parameters, sensor=60.1 * UA, offset=0.0)
    channel.reset()
    channel.open_window(0.0, 8, 0)
    channel.close_window(100e-9, flipped=False)
    assert channel.decide() == 1
    channel.offset = -0.007
    assert channel.decide() == 0


def test_strobe_without_window_is_a_violation(parameters):
    channel = Channel(parameters, sensor=65 * UA)
    channel.reset()
    channel.decide()
    channel.open_window(0.0, 8, 0)
    channel.close_window(40e-9, flipped=True)
    channel.decide()
    assert len(channel.violations) == 2


@pytest.mark.parametrize("first, second, expected", [(1.0, 3.0, 2.5), (3.0, 1.0, 1.5)])
def test_average_residual_known_answer(first, second, expected):
    assert average_residual([(0.0, first), (10e-9, second)], 40e-9) == pytest.approx(expected)


def test_average_residual_out_of_order_fails():
    with pytest.raises(HarnessError):
        average_residual([(10e-9, 1.0), (0.0, 2.0)], 40e-9)
    with pytest.raises(HarnessError):
        average_residual([(10e-9, 1.0)], 10e-9)


# Frame and trim timing

def test_frame_table_known_answer():
    rows = frame_table(coarse=9, fine=6, done=1)
    assert len(rows) == 22
    assert [number for number, row in enumerate(rows) if row["rst"]] == [0, 1, 2, 3]
    assert [number for number, row in enumerate(rows) if row["swin"]] == [4, 5, 6, 7, 8, 12, 13, 14, 15, 16]
    assert [number for number, row in enumerate(rows) if row["flip"]] == [0] + list(range(10, 22))
    assert [number for number, row in enumerate(rows) if row["sample"]] == [21]
    assert all(row["strobe"] == 0 and (row["coarse"], row["fine"], row["done"]) == (9, 6, 1) for row in rows)


def test_frames_before_codes_keep_both_windows_closed():
    rows = frame_table(coarse=0, fine=0, done=0)
    assert len(rows) == 22
    assert not any(row["swin"] for row in rows)
    assert [number for number, row in enumerate(rows) if row["sample"]] == [21]


def test_first_frame_starts_unflipped():
    assert frame_table(flipped=False)[0]["flip"] == 0
    assert frame_table(flipped=True)[0]["flip"] == 1


def test_trim_length_matches_the_datasheet():
    assert trim_cycles() == 104
    assert trim_windows() == [40e-9] * 4 + [100e-9] * 4


@pytest.mark.parametrize("seen, names", [({"rst": 1, "swin": 0}, []), ({"rst": 0, "swin": 0}, ["rst"]),
                                         ({"rst": 1}, ["swin"])])
def test_mismatched_names(seen, names):
    assert mismatched({"rst": 1, "swin": 0}, seen) == names


# Figures of the population

@pytest.mark.parametrize("values, expected", [([0.2, -0.5], -0.5), ([-0.5, 0.2], -0.5), ([0.5, -0.2], 0.5),
                                              ([-0.2, 0.5], 0.5)])
def test_worst_in_both_orders(values, expected):
    assert worst(values) == expected


def test_population_summary_known_answer():
    summary = population_summary([1 * UA, -2 * UA, 0.5 * UA, 1.5 * UA])
    assert summary["mean"] == pytest.approx(0.25 * UA)
    assert summary["sigma"] == pytest.approx(1.5546 * UA, rel=1e-4)
    assert summary["worst"] == pytest.approx(2 * UA)
    assert summary["over"] == 2


@pytest.mark.parametrize("values", [[], [1e-6], [1e-6, float("nan")], [1e-6, float("inf")]])
def test_population_summary_bad_input_fails(values):
    with pytest.raises(ValueError):
        population_summary(values)


# Parameter input

def test_inputs_load(parameter_file):
    parameters, mismatch = channel_inputs(parameter_file, CASES / "logic_mismatch.json")
    assert parameters.fine_unit == pytest.approx(0.6 * UA)
    assert mismatch["comparator_offset_sigma"] == pytest.approx(4.4e-3)


def garble(document, how):
    values = document["parameters"]
    if how == "missing":
        del values["fine_unit"]
    elif how == "suffix":
        values["fine_unit"] = "0.6u"
    elif how == "delay":
        values["comparator_delay"] = 0.0
    return json.dumps(document, indent=2)


@pytest.mark.parametrize("how", ["missing", "suffix", "delay", "truncated"])
def test_garbled_parameters_fail(tmp_path, how):
    text = garble(known_document(), how)
    path = tmp_path / "parameters.json"
    path.write_text(text[:300] if how == "truncated" else text)
    with pytest.raises(ValueError):
        channel_inputs(path, CASES / "logic_mismatch.json")


def test_missing_files_fail(tmp_path, parameter_file):
    with pytest.raises(ValueError):
        channel_inputs(tmp_path / "no_such.json", CASES / "logic_mismatch.json")
    with pytest.raises(ValueError):
        channel_inputs(parameter_file, tmp_path / "no_such.json")


def test_short_mismatch_fails(parameter_file):
    with pytest.raises(ValueError):
        channel_inputs(parameter_file, CASES / "logic_mismatch_short.json")


# Test records and results

def test_records_round_trip(tmp_path):
    write_record(tmp_path, "trim_search", 202, 3)
    assert read_records(tmp_path, ["trim_search"])["trim_search"]["failures"] == 3


@pytest.mark.parametrize("text", ["", "{", '{"test": "trim_search", "cases": 2, "failures": 3}',
                                  '{"test": "trim_search", "cases": 0, "failures": 0}',
                                  '{"test": "other", "cases": 2, "failures": 0}',
                                  '{"test": "trim_search", "cases": "2", "failures": 0}'])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / "trim_search.json").write_text(text)
    with pytest.raises(HarnessError):
        read_records(tmp_path, ["trim_search"])


def test_missing_record_fails(tmp_path):
    with pytest.raises(HarnessError, match="did not finish"):
        read_records(tmp_path, ["trim_search"])


def results_file(folder, failed):
    failure = '<failure message="1 of 2 cases failed"/>' if failed else ""
    path = folder / "results.xml"
    path.write_text(f'<testsuites><testsuite name="all"><testcase name="trim_search">{failure}</testcase>'
                    "</testsuite></testsuites>")
    return path


@pytest.mark.parametrize("failed, failures", [(False, 0), (True, 1)])
def test_results_agree_with_records(tmp_path, failed, failures):
    write_record(tmp_path, "trim_search", 2, failures)
    found = check_results(results_file(tmp_path, failed), tmp_path, ["trim_search"])
    assert found["trim_search"]["failures"] == failures


@pytest.mark.parametrize("failed, failures", [(True, 0), (False, 1)])
def test_results_that_disagree_fail(tmp_path, failed, failures):
    write_record(tmp_path, "trim_search", 2, failures)
    with pytest.raises(HarnessError):
        check_results(results_file(tmp_path, failed), tmp_path, ["trim_search"])


def test_missing_results_fail(tmp_path):
    write_record(tmp_path, "trim_search", 2, 0)
    with pytest.raises(HarnessError):
        check_results(tmp_path / "results.xml", tmp_path, ["trim_search"])
    results_file(tmp_path, False)
    with pytest.raises(HarnessError, match="no result"):
        check_results(tmp_path / "results.xml", tmp_path, ["trim_search", "code_load"])


# Reset points

def test_reset_points_cover_every_phase():
    from logic.testbench import reset_points
    labels = " ".join(label for label, _, _ in reset_points())
    for phase in ("START", "RESET", "WINDOW1", "FLATTOP", "WINDOW2", "SETTLE", "HOLD", "coarse", "fine"):
        assert phase in labels


def test_frame_reset_points_land_in_their_phase():
    from logic.testbench import reset_points
    rows = frame_table(done=1)
    signature = {"RESET": (1, 0), "WINDOW1": (0, 1), "FLATTOP": (0, 0), "WINDOW2": (0, 1), "SETTLE": (0, 0)}
    for label, mode, cycle in reset_points():
        phase = label.split()[0]
        if mode != "trim" and phase in signature:
            row = rows[cycle % len(rows)]
            assert (row["rst"], row["swin"]) == signature[phase], label
