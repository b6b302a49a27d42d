import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cerslope import model, model_bench
from cerslope.measure import LSB, NO_CROSSING
from cerslope.post import TRANSFER_INPUTS

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent

PERIOD = model.CLOCK_PERIOD
CAPACITANCE = 10e-12
CURRENT = CAPACITANCE * LSB / PERIOD
GRID = np.round(np.arange(0.2, 1.8001, 0.01), 6)
START = 0.3 - LSB / 2


def ramp(current=None):
    current = np.full(GRID.size, CURRENT) if current is None else current
    return model.integrate_ramp(GRID, current, np.full(GRID.size, CAPACITANCE), START)


def comparator(offset=0.0, delay=(0.0, 0.0)):
    return model.Comparator([0.3, 1.5], [offset, offset], list(delay), [0.3, 1.5], [0.0, 0.0])


def code_centres():
    return 0.3 + (np.arange(1, 255) + 0.5) * LSB


def sloped_current(change):
    """A current that moves by the given share of itself from 0.3 V to 1.5 V."""
    return CURRENT * (1 - change * (GRID - 0.3) / 1.2)


# ramp and INL

def test_ideal_ramp_is_straight_and_every_code_one_lsb():
    time, volts = ramp()
    assert model.ramp_inl(time, volts)["inl"] < 1e-6
    sweep = model.code_sweep(time, volts, comparator())
    assert sweep["dnl_lsb"] < 0.02
    assert np.all(np.abs(sweep["width"] - 1) < 0.02)


@pytest.mark.parametrize("change", [0.02, 0.04])
def test_falling_current_bows_by_rule(change):
    fit = model.ramp_inl(*ramp(sloped_current(change)))
    assert fit["inl"] == pytest.approx(change * 1.2 / 12, rel=0.05)
    assert fit["residual"][0] < 0 and fit["residual"][-1] < 0


def test_rising_current_bows_the_other_way():
    falling = model.ramp_inl(*ramp(sloped_current(0.02)))
    rising = model.ramp_inl(*ramp(sloped_current(-0.02)))
    assert rising["inl"] == pytest.approx(falling["inl"], rel=0.05)
    assert rising["residual"][0] > 0 and rising["residual"][-1] > 0


def test_agreement_of_a_curve_with_itself_and_a_shifted_one():
    fit = model.ramp_inl(*ramp(sloped_current(0.02)))
    assert model.inl_agreement(fit, fit)[3] == 0
    moved = dict(fit, residual=fit["residual"] + 1e-3)
    assert model.inl_agreement(fit, moved)[3] == pytest.approx(1e-3, rel=1e-6)


# code rule

def test_code_rule_edges():
    edges = np.array([-PERIOD, 0.0, 1e-12, PERIOD, PERIOD + 1e-12, 281 * PERIOD, 281 * PERIOD + 1e-12])
    assert model.code_of_fall(edges).tolist() == [0, 0, 1, 1, 2, 281, NO_CROSSING]


def test_ideal_codes_of_the_span():
    time, volts = ramp()
    codes = model.convert(time, volts, comparator(), [0.3, 0.9, 1.5])
    assert codes.tolist() == [1, 129, 257]


@pytest.mark.parametrize("sign", [1, -1])
def test_growing_delay_moves_the_top_code_only(sign):
    time, volts = ramp()
    plain = model.convert(time, volts, comparator(), [0.3, 1.5])
    delayed = model.convert(time, volts, comparator(delay=(0.0, sign * 2 * PERIOD)), [0.3, 1.5])
    assert (delayed - plain).tolist() == [0, 2 * sign]


def test_offset_of_one_lsb_moves_every_code_up_by_one():
    time, volts = ramp()
    vin = code_centres()
    plain = model.convert(time, volts, comparator(), vin)
    raised = model.convert(time, volts, comparator(offset=LSB), vin)
    assert np.all(raised - plain == 1)


def test_pedestal_acts_like_an_offset():
    time, volts = ramp()
    vin = code_centres()
    low = model.Comparator([0.3, 1.5], [0.0, 0.0], [0.0, 0.0], [0.3, 1.5], [-LSB, -LSB])
    assert np.all(model.convert(time, volts, comparator(), vin) - model.convert(time, volts, low, vin) == 1)


def test_top_beyond_the_ramp_reads_no_crossing():
    time, volts = ramp()
    assert model.convert(time, volts, comparator(), [1.8])[0] == NO_CROSSING


# held value and transfer after the end-point fit

def held_comparator(inputs, shifts):
    return model.Comparator([0.3, 1.5], [0.0, 0.0], [0.0, 0.0], inputs, shifts)


def transfer_inl(inputs, shifts):
    time, volts = ramp()
    vin = np.array(TRANSFER_INPUTS)
    fall = model.fall_time(time, volts, held_comparator(inputs, shifts), vin)
    return vin, fall, model.end_point(vin, fall)


def test_held_curve_has_its_own_grid():
    comparator = model.Comparator([0.3, 1.5], [0.0, 12e-3], [0.0, 0.0], [0.30, 0.31, 0.35, 1.5],
                                  [1e-3, 2e-3, 3e-3, 4e-3])
    assert comparator.held(np.array([0.2, 0.305, 0.33, 1.6])) == pytest.approx(
        [0.201, 0.3065, 0.3325, 1.604], abs=1e-12)
    assert comparator.trip(np.array([0.33]))[0] == pytest.approx(0.3325 + 0.01 * 0.0325, abs=1e-12)


def test_held_curve_must_rise_and_match():
    with pytest.raises(model.ModelError, match="held inputs"):
        held_comparator([0.3, 0.3, 1.5], [0.0, 0.0, 0.0])
    with pytest.raises(model.ModelError, match="held inputs"):
        held_comparator([0.3, 0.9, 1.5], [0.0, 0.0])


def test_constant_kick_moves_every_fall_alike():
    inputs = [0.30, 0.31, 0.35, 0.9, 1.5]
    _, plain, _ = transfer_inl(inputs, [0.0] * 5)
    _, kicked, inl = transfer_inl(inputs, [7e-3] * 5)
    assert kicked - plain == pytest.approx(np.full(plain.size, 7e-3 / LSB * PERIOD), rel=1e-6)
    assert np.max(np.abs(inl)) < 1e-6


@pytest.mark.parametrize("step, at_035", [(LSB, 0.9546), (-LSB, -0.9621)])
def test_kick_stepping_at_the_bottom_gives_its_inl(step, at_035):
    vin, _, inl = transfer_inl([0.30, 0.35, 1.50], [0.0, step, step])
    shift = np.interp(vin, [0.30, 0.35, 1.50], [0.0, step, step])
    expected = (shift - step * (vin - 0.3) / 1.2) / (1 + step / 1.2) / LSB
    assert inl == pytest.approx(expected, abs=1e-6)
    assert inl[vin.tolist().index(0.35)] == pytest.approx(at_035, abs=1e-3)
    assert inl[0] == pytest.approx(0, abs=1e-9) and inl[-1] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("values", [[0.2, -0.5], [-0.5, 0.2], [0.5, -0.2], [-0.2, 0.5]])
def test_worst_is_the_largest_magnitude_in_any_order(values):
    assert model.worst(values) == 0.5


def test_worst_of_nothing_or_not_finite_raises():
    with pytest.raises(model.ModelError):
        model.worst([])
    with pytest.raises(model.ModelError, match="finite"):
        model.worst([0.1, np.nan])


def test_end_point_needs_the_span_ends_and_finite_falls():
    vin = np.array(TRANSFER_INPUTS)
    with pytest.raises(model.ModelError, match="ends of the span"):
        model.end_point(vin[1:], vin[1:] * 1e-5)
    fall = vin * 1e-5
    fall[3] = np.nan
    with pytest.raises(model.ModelError, match="finite"):
        model.end_point(vin, fall)


def test_record_carries_the_held_curve():
    record = {"ramp": {"v": GRID.tolist(), "i_ua": [CURRENT * 1e6] * GRID.size,
                       "c_pf": [CAPACITANCE * 1e12] * GRID.size},
              "comparator": {"vcm": [0.3, 1.5], "offset_mv": [0.0, 0.0], "delay_ns": [0.0, 0.0]},
              "hold": {"vin": [0.3, 0.9, 1.5], "pedestal_mv": [5.0, 1.0, 2.0], "kick_mv": [1.0, 7.0, 9.0]},
              "figures": {"start_v": START, "level_down_ns": 0.0}}
    comparator = model.transfer_from(record)[2]
    assert comparator.held(np.array([0.3, 0.6, 1.5])) == pytest.approx([0.306, 0.607, 1.511], abs=1e-12)


# noise

@pytest.mark.parametrize("duration", [1e-6, 7e-6, 13e-6])
def test_white_current_noise_on_the_ramp(duration):
    frequency = 10 ** np.arange(0, 9.0001, 0.05)
    density = np.full(frequency.size, 1e-24)
    square = model.ramp_noise(frequency, density, duration, CAPACITANCE)
    assert square == pytest.approx(1e-24 * duration / (2 * CAPACITANCE ** 2), rel=0.02)


def test_ktc_of_one_picofarad():
    assert np.sqrt(model.ktc(1e-12, 27)) == pytest.approx(64.4e-6, rel=0.01)


def test_noise_parts_add_as_squares():
    total = model.total_noise([0.9], [0.0], 3e-9, 4e-9, [0.3, 1.5], [0.0, 0.0], [1.0, 1e9], [0.0, 0.0],
                              lambda level: CAPACITANCE)
    assert total[0] == pytest.approx(np.sqrt(7e-9) / LSB, rel=1e-6)


# bench parsing

def test_missing_deck_output_raises(tmp_path):
    with pytest.raises(model_bench.BenchError, match="no such file"):
        model_bench.read_table(tmp_path / "ramp_iv.txt", 2)


@pytest.mark.parametrize("name", ["model_ragged.txt", "model_garbled.txt", "model_not_finite.txt"])
def test_bad_table_raises(name):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_table(CASES / name, 2)


def test_log_without_measure_raises():
    with pytest.raises(model_bench.BenchError, match="c_hold_pf"):
        model_bench.parse_figures((CASES / "model_no_measure.log").read_text(), ["c_hold_pf"], "hold_c")


def test_not_a_number_raises():
    with pytest.raises(model_bench.BenchError, match="finite"):
        model_bench.parse_figures((CASES / "model_bad_number.log").read_text(), ["level_down_ns"], "level_delay")


def test_hold_curves_are_read():
    pedestal, kick = model_bench.hold_curves((CASES / "model_hold_kick.log").read_text())
    assert pedestal.size == kick.size == len(model_bench.HOLD_INPUTS)
    assert (pedestal[0], kick[0]) == (5.4717, 1.3398)
    assert (pedestal[-1], kick[-1]) == (2.19, 8.847)


@pytest.mark.parametrize("name, message", [("model_hold_missing.log", "kick_090_mv"),
                                           ("model_hold_garbled.log", "not a number")])
def test_bad_hold_log_raises(name, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.hold_curves((CASES / name).read_text())


def test_hold_without_a_decision_raises():
    with pytest.raises(model_bench.BenchError, match="held input 030"):
        model_bench.check_log((CASES / "model_hold_no_decision.log").read_text(), "hold_kick")


def test_transient_op_fallback_raises():
    with pytest.raises(model_bench.BenchError, match="transient op|stepping failed"):
        model_bench.check_log((CASES / "model_transient_op.log").read_text(), "ramp_iv")


def test_figures_are_read():
    log = "trip_090_mv = 4.8934\ngain_090 = -12.73\n"
    assert model_bench.parse_figures(log, ["gain_090", "trip_090_mv"], "noise_comp") == {
        "gain_090": -12.73, "trip_090_mv": 4.8934}


def test_noise_run_with_no_rhigh_difference_raises():
    frequency = 10 ** np.arange(0, 9.0001, 0.05)
    density = np.full(frequency.size, 1e-24)
    with pytest.raises(model_bench.BenchError, match="rhigh"):
        model_bench.rhigh_change(frequency, density, density.copy(), 7e-6, CAPACITANCE)
    change = model_bench.rhigh_change(frequency, density, density / 4, 7e-6, CAPACITANCE)[0]
    assert change == pytest.approx(50, rel=1e-6)


def test_curve_with_a_stray_point_raises():
    values = np.linspace(9.8e-12, 9.7e-12, 50)
    model_bench.smooth(values, 2e-14, "ramp capacitance")
    values[20] += 5e-14
    with pytest.raises(model_bench.BenchError, match="point 20"):
        model_bench.smooth(values, 2e-14, "ramp capacitance")


def test_command_fails_without_its_files(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="3.3", SIGNOFF_VDDD="1.2",
                       SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, "-m", "cerslope.model_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout.startswith("Error: model:")
