import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cerslope import model, model_bench
from cerslope.measure import LSB, NO_CROSSING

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
    return model.Comparator([0.3, 1.5], [offset, offset], list(delay), [0.0, 0.0])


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
    low = model.Comparator([0.3, 1.5], [0.0, 0.0], [0.0, 0.0], [-LSB, -LSB])
    assert np.all(model.convert(time, volts, comparator(), vin) - model.convert(time, volts, low, vin) == 1)


def test_top_beyond_the_ramp_reads_no_crossing():
    time, volts = ramp()
    assert model.convert(time, volts, comparator(), [1.8])[0] == NO_CROSSING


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
