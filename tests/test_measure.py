from pathlib import Path

import numpy as np
import pytest

from cerslope import post
from cerslope.measure import (LSB, MeasureError, crossing, ramp_fit, read_columns, read_results,
                              slope_change_pct, spread)

CASES = Path(__file__).parent / "cases"


def bowed_ramp(bow, duration=12.8e-6, points=3000, dense_start=False):
    """0.3 V to 1.5 V over duration, with bow volts of quadratic term; INL is |bow|/6."""
    share = np.linspace(0, 1, points) ** (2 if dense_start else 1)
    linear = 1.2 - bow
    volts = 0.3 + linear * share + bow * share ** 2
    before, after = np.array([-0.05]), np.array([1.05])
    share = np.concatenate([before, share, after])
    volts = np.concatenate([0.3 + linear * before, volts, 0.3 + linear * after + bow * after ** 2])
    return share * duration, volts


# ramp fit

@pytest.mark.parametrize("bow", [0.012, -0.012, 0.003])
def test_inl_of_known_bow(bow):
    time, volts = bowed_ramp(bow)
    assert ramp_fit(time, volts)["inl"] == pytest.approx(abs(bow) / 6, rel=0.01)


def test_inl_follows_plan_rule_for_falling_current():
    # a current that falls by 0.5% over the span bows the ramp by 0.5% x 1.2 V / 12
    share = np.linspace(-0.02, 1.02, 5001)
    volts = 0.3 + 1.2 * (share - 0.005 * share ** 2 / 2) / (1 - 0.005 / 2)
    assert ramp_fit(share * 12.8e-6, volts)["inl"] == pytest.approx(0.005 * 1.2 / 12, rel=0.02)


def test_uneven_steps_do_not_weight_the_fit():
    even = ramp_fit(*bowed_ramp(0.012))["inl"]
    uneven = ramp_fit(*bowed_ramp(0.012, dense_start=True))["inl"]
    assert uneven == pytest.approx(even, rel=0.01)


def test_straight_ramp_slope():
    time, volts = bowed_ramp(0.0)
    fit = ramp_fit(time, volts)
    assert fit["inl"] < 1e-9
    assert fit["slope"] == pytest.approx(1.2 / 12.8e-6, rel=1e-6)


def test_falling_ramp_is_refused():
    time, volts = bowed_ramp(0.0)
    with pytest.raises(MeasureError):
        ramp_fit(time, volts[::-1])


def test_ramp_that_stops_short_is_refused():
    with pytest.raises(MeasureError, match="1.5"):
        ramp_fit(*read_columns(CASES / "ramp_short.txt", 2))


# slope change

def test_slope_change_in_both_orders():
    assert slope_change_pct(1.00, 1.01) == pytest.approx(1.0)
    assert slope_change_pct(1.01, 1.00) == pytest.approx(100 / 101)
    assert slope_change_pct(2.0, 1.0) == pytest.approx(50.0)


def test_slope_change_refuses_a_dead_ramp():
    with pytest.raises(MeasureError):
        slope_change_pct(0.0, 1.0)


# reading files

@pytest.mark.parametrize("name", ["ramp_garbled.txt", "ramp_ragged.txt", "ramp_empty.txt",
                                  "ramp_backwards.txt", "no_such_file.txt"])
def test_bad_files_are_refused(name):
    with pytest.raises(MeasureError):
        read_columns(CASES / name, 2)


def test_crossing_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([1.0, 0.0, 1.0, 0.0])
    assert crossing(time, volts, 0.5, rising=True) == pytest.approx(1.5)
    assert crossing(time, volts, 0.5, rising=False) == pytest.approx(0.5)
    assert crossing(time, volts, 0.5, rising=False, after=1.0) == pytest.approx(2.5)


# code readout

def digital_run(codes, high=1.0, corrupt=None):
    """Waveforms of valid, over and code bits holding each nine-bit code around a 50 ns valid pulse."""
    time, valid, bits = [], [], [[] for _ in range(9)]
    for index, code in enumerate(codes):
        start = index * 1e-6
        for offset, pulse in ((0, 0), (0.4e-6, 0), (0.401e-6, 1), (0.45e-6, 1), (0.451e-6, 0)):
            time.append(start + offset)
            valid.append(pulse * high)
            for weight in range(9):
                bits[weight].append(high * ((code >> weight) & 1))
    if corrupt is not None:
        bits[corrupt] = [high / 2] * len(time)
    return np.array(time), np.array(valid), np.array(bits[8]), np.array(bits[:8])


def test_codes_are_read_with_weights_and_over():
    time, valid, over, bits = digital_run([1, 128, 300, 511, 0])
    assert [value for _, value in read_results(time, valid, over, bits, 0.5)] == [1, 128, 300, 511, 0]


def test_swapped_bit_order_changes_the_code():
    time, valid, over, bits = digital_run([1])
    assert read_results(time, valid, over, bits[::-1], 0.5)[0][1] == 128


def test_bit_at_mid_level_is_refused():
    time, valid, over, bits = digital_run([5], corrupt=2)
    with pytest.raises(MeasureError, match="bit 2"):
        read_results(time, valid, over, bits, 0.5)


def test_valid_that_never_falls_is_refused():
    time, valid, over, bits = digital_run([5])
    valid[-1] = 1.0
    valid[-2] = 1.0
    with pytest.raises(MeasureError):
        read_results(time, valid, over, bits, 0.5)


def test_spread_either_order():
    assert spread([128, 129, 127]) == 2
    assert spread([127, 129, 128]) == 2
    with pytest.raises(MeasureError):
        spread([])


# post scripts

def write_results(folder, codes):
    time, valid, over, bits = digital_run(codes)
    table = np.vstack([time, valid, over, bits]).T
    np.savetxt(folder / "results.txt", table)


def test_convert_figures(tmp_path):
    write_results(tmp_path, [0, 32, 128, 224, 262])
    figures = post.convert(tmp_path)
    assert figures["code_030"] == 0 and figures["code_090"] == 128 and figures["code_150"] == 262
    assert figures["over_150"] == 1 and figures["crossed_150"] == 1


def test_convert_needs_every_frame(tmp_path):
    write_results(tmp_path, [0, 32, 128, 224])
    with pytest.raises(MeasureError, match="4 conversions"):
        post.convert(tmp_path)


def test_ripple_spread(tmp_path):
    write_results(tmp_path, [128, 127, 129, 128])
    assert post.ripple(tmp_path)["code_move_lsb"] == 2


def test_post_reports_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ramp_inl"]) == 1
    assert capsys.readouterr().out.startswith("Error:")


def test_post_ramp_figures(tmp_path, monkeypatch, capsys):
    time, volts = bowed_ramp(0.012, duration=256 * 50e-9)
    np.savetxt(tmp_path / "ramp.txt", np.vstack([time, volts]).T)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["ramp_inl"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["inl_mv"]) == pytest.approx(2.0, rel=0.01)
    assert float(printed["ramp_gain"]) == pytest.approx(1.0, rel=0.01)
    assert LSB == pytest.approx(4.6875e-3)
