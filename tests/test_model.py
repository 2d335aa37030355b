# Channel model and its fit

import json
import math

import numpy as np
import pytest

from model import channel
from model.fit import compare, noise_table, read_gain_table, unit_from_bits
from scripts.ngspice import SimulationError

TT = "model/parameters/tt.json"


def ideal(**changes):
    """Parameters of an ideal channel: 1 pF, exact windows, no offsets, a very high gain."""
    values = json.loads(open(TT).read())["parameters"]
    values.update(feedback_capacitance=1e-12, window_excess=0.0, rest_offset=0.0, trim_offset=0.0, residual_odd=0.0,
                  residual_even=0.0, gain_levels=[0.0, 1.8], open_loop_gain_db=[300.0, 300.0],
                  settling_time_constant=1e-12, cascode_gain=1.0, coarse_unit=7.5e-6, fine_unit=0.6e-6,
                  sink_offset=0.0, comparator_offset=0.0)
    values.update(changes)
    return channel.parameters_from(values)


# 0.4 pC into 1 pF leaves the output 0.4 V below the reference
def test_known_answer():
    parameters = ideal()
    assert channel.settled_output(0.4e-12, parameters) == pytest.approx(1.15 - 0.4, abs=1e-6)


def test_swing_goes_as_one_over_cf():
    small = ideal(feedback_capacitance=0.5e-12)
    assert channel.settled_output(0.2e-12, small) == pytest.approx(1.15 - 0.4, abs=1e-6)


def test_window_excess_adds_charge():
    longer = ideal(window_excess=5e-9)
    assert 1.15 - channel.settled_output(0.4e-12, longer) == pytest.approx(0.44, abs=1e-6)


def test_finite_gain_shrinks_the_swing():
    low_gain = ideal(open_loop_gain_db=[40.0, 40.0], feedback_factor=1.0)
    swing = 1.15 - channel.settled_output(0.4e-12, low_gain)
    assert swing == pytest.approx(0.4 * 100 / 101, rel=1e-6)


def test_residual_offset_follows_sign():
    parameters = ideal(residual_odd=400.0, residual_even=100.0)
    plus = channel.settled_output(0.0, parameters, residual=3e-6)
    minus = channel.settled_output(0.0, parameters, residual=-3e-6)
    assert plus - 1.15 == pytest.approx(1.5e-3)
    assert minus - 1.15 == pytest.approx(-0.9e-3)


def test_sink_and_residual():
    parameters = ideal()
    assert channel.sink_current(8, 8, parameters) == pytest.approx(64.8e-6)
    assert channel.residual_current(65e-6, 8, 8, parameters) == pytest.approx(0.2e-6)
    with pytest.raises(ValueError):
        channel.sink_current(16, 0, parameters)


# the sensor giving more current than the sink pulls out below vref, so dec keeps the bit
def test_trim_decision_sign():
    parameters = ideal()
    assert channel.trim_window_output(1e-6, channel.FINE_WINDOW, parameters) == pytest.approx(1.15 - 0.1)
    assert channel.comparator_decision(channel.trim_window_output(1e-6, 100e-9, parameters), parameters)
    assert not channel.comparator_decision(channel.trim_window_output(-1e-6, 100e-9, parameters), parameters)


def test_frame_noise_scales_with_density():
    parameters = ideal(reset_noise=0.0, noise_frequencies=[1e3, 2e9], noise_densities=[1e-15, 1e-15])
    louder = ideal(reset_noise=0.0, noise_frequencies=[1e3, 2e9], noise_densities=[4e-15, 4e-15])
    assert channel.frame_noise(louder) == pytest.approx(2 * channel.frame_noise(parameters), rel=1e-6)

    # over a band of many ripples the frame weighting averages 16 / 4
    expected = math.sqrt(1e-15 * 4 * (2e9 - 1e3))
    assert channel.frame_noise(parameters) == pytest.approx(expected, rel=0.02)


# missing or garbled parameters must fail
@pytest.mark.parametrize("change", [
    lambda values: values.pop("feedback_capacitance"),
    lambda values: values.update(feedback_capacitance="1p"),
    lambda values: values.update(window_excess=float("nan")),
    lambda values: values.update(feedback_capacitance=-1e-12),
    lambda values: values.update(gain_levels=[1.0, 0.5]),
    lambda values: values.update(extra=1.0),
])
def test_bad_parameters_fail(tmp_path, change):
    raw = json.loads(open(TT).read())
    change(raw["parameters"])
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(ValueError):
        channel.load_parameters(path)


def test_not_json_fails(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text("{ parameters")
    with pytest.raises(ValueError):
        channel.load_parameters(path)


def test_committed_parameters_load():
    assert channel.load_parameters(TT).corner == "tt"


# fit helpers

def test_unit_from_bits():
    assert unit_from_bits([7.5, 15.0, 30.0, 60.0]) == pytest.approx(7.5)
    assert unit_from_bits([0.6, 1.2, 2.4, 4.8]) == pytest.approx(0.6)


def test_gain_table_read_and_garbled():
    log = "sweeping\n  out 0.35 V  gain 71.5 dB\n  out 1.15 V  gain 80.25 dB\n  out 0.20 V  gain 60 dB\n"
    levels, gains = read_gain_table(log)
    assert levels == [0.20, 0.35, 1.15] and gains == [60.0, 71.5, 80.25]
    with pytest.raises(SimulationError):
        read_gain_table("  out 0.35 V  gain 71.5 dB\n  out 1.15 V  gain nan dB\n")


@pytest.mark.parametrize("outputs, worst", [
    ((1.150, 0.952, 0.750, 0.550, 0.350), 2e-3),
    ((1.150, 0.950, 0.750, 0.550, 0.353), 3e-3),
])
def test_compare_picks_worst_in_either_place(outputs, worst):
    found, pairs = compare(ideal(), outputs)
    assert found == pytest.approx(worst, abs=1e-6)
    assert len(pairs) == 5


def test_compare_needs_five_outputs():
    with pytest.raises(ValueError):
        compare(ideal(), (1.15, 0.95))


def test_noise_table_keeps_a_power_law():
    frequency = np.linspace(1e3, 1e9, 100000)
    density = 1e-10 / frequency
    chosen, thinned = noise_table(frequency, density, points=20)
    assert len(chosen) == 20
    assert np.allclose(np.array(thinned) * np.array(chosen), 1e-10, rtol=1e-3)


# long records

def test_linearity_of_a_straight_line_is_zero():
    from model.records import linearity
    charges = np.linspace(0, 0.8e-12, 1000)
    outputs = 1.15 - charges / 1e-12
    inl, scatter = linearity(charges, outputs)
    assert inl == pytest.approx(0, abs=1e-9) and scatter == pytest.approx(0, abs=1e-9)


# a bow of 4 mV at mid-scale, 0.5% of the span, reads 0.439% between the means of 16 bins
@pytest.mark.parametrize("sign", [1, -1])
def test_linearity_finds_a_bow(sign):
    from model.records import linearity
    charges = np.linspace(0, 0.8e-12, 16000)
    bow = sign * 4e-3 * (1 - ((charges - 0.4e-12) / 0.4e-12) ** 2)
    inl, _ = linearity(charges, 1.15 - charges / 1e-12 + bow)
    assert inl == pytest.approx(0.4388, rel=0.01)


def test_sweep_noise_matches_the_model():
    from model.records import charge_sweep, linearity
    parameters = ideal(reset_noise=1e-3, noise_frequencies=[1e3, 2e9], noise_densities=[1e-30, 1e-30])
    charges, outputs, sigma = charge_sweep(parameters, 20000, seed=1)
    _, scatter = linearity(charges, outputs)
    assert sigma == pytest.approx(1e-3, rel=1e-3)
    assert scatter == pytest.approx(1e-3, rel=0.03)


def test_linearity_needs_enough_frames():
    from model.records import linearity
    with pytest.raises(ValueError):
        linearity([0, 1e-13], [1.15, 1.05])
