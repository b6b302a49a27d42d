from pathlib import Path

import numpy as np
import pytest

from cerslope import post
from cerslope.measure import (LSB, MeasureError, crossing, end_point_inl, falls_after, last_crossing, ramp_fit,
                              read_columns, read_numbers, read_results, slope_change_pct, span_ends, spread)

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


def test_ramp_starting_just_above_the_span_is_fitted_from_its_start():
    time = np.linspace(0, 12.8e-6, 3000)
    volts = 0.301 + 1.2 / 12.8e-6 * time
    fit = ramp_fit(time, volts)
    assert fit["start"] == 0
    assert fit["slope"] == pytest.approx(1.2 / 12.8e-6, rel=1e-6)


def test_ramp_starting_high_above_the_span_is_refused():
    time = np.linspace(0, 12.8e-6, 3000)
    volts = 0.3 + 2 * LSB + 1.2 / 12.8e-6 * time
    with pytest.raises(MeasureError, match="0.3"):
        ramp_fit(time, volts)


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

SETTLED_LOG = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
FALLBACK_LOG = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"


def write_results(folder, codes, log=SETTLED_LOG):
    time, valid, over, bits = digital_run(codes)
    table = np.vstack([time, valid, over, bits]).T
    np.savetxt(folder / "results.txt", table)
    (folder / "run.log").write_text(log)


def test_convert_figures(tmp_path):
    write_results(tmp_path, [262, 0, 32, 128, 224])
    figures = post.convert(tmp_path)
    assert figures["code_030"] == 0 and figures["code_090"] == 128 and figures["code_150"] == 262
    assert figures["over_150"] == 1 and figures["crossed_150"] == 1


def test_convert_needs_every_frame(tmp_path):
    write_results(tmp_path, [0, 32, 128, 224])
    with pytest.raises(MeasureError, match="4 conversions"):
        post.convert(tmp_path)


def test_convert_refuses_a_transient_operating_point(tmp_path):
    write_results(tmp_path, [262, 0, 32, 128, 224], log=FALLBACK_LOG)
    with pytest.raises(MeasureError, match="transient"):
        post.convert(tmp_path)


def test_convert_needs_the_run_log(tmp_path):
    write_results(tmp_path, [262, 0, 32, 128, 224])
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match="run.log"):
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


# span ends

CHARGE_EDGE = 300e-9
LAST_EDGE = 14.35e-6
SPAN_STOP = 14.5e-6


def comparator(falls, rises=(), high=1.2, start_high=True, stop=SPAN_STOP):
    """A comparator output with 1 ns edges: high, then low at each fall and high again at each rise."""
    events = sorted([(moment, 0.0) for moment in falls] + [(moment, high) for moment in rises])
    time, volts, level = [0.0], [high if start_high else 0.0], high if start_high else 0.0
    for moment, target in events:
        time += [moment - 0.5e-9, moment + 0.5e-9]
        volts += [level, target]
        level = target
    time.append(stop)
    volts.append(level)
    return np.array(time), np.array(volts)


def span_record(bottom_falls, top_falls, bottom_rises=(), top_rises=(), stop=SPAN_STOP):
    time_b, bottom = comparator(bottom_falls, bottom_rises, stop=stop)
    time_t, top = comparator(top_falls, top_rises, stop=stop)
    time = np.union1d(time_b, time_t)
    return time, np.interp(time, time_b, bottom), np.interp(time, time_t, top)


def test_span_ends_of_known_falls():
    time, bottom, top = span_record([CHARGE_EDGE + 37e-9], [LAST_EDGE - 120e-9])
    figures = span_ends(time, bottom, top, 0.6, CHARGE_EDGE, LAST_EDGE)
    assert figures["bottom_ns"] == pytest.approx(37, abs=0.01)
    assert figures["top_ns"] == pytest.approx(120, abs=0.01)


def test_span_ends_take_the_first_fall_after_the_charge_edge():
    # a fall before the sample settles, then high through the charge edge
    time, bottom, top = span_record([40e-9, CHARGE_EDGE + 8e-9], [LAST_EDGE - 20e-9], bottom_rises=[80e-9])
    assert span_ends(time, bottom, top, 0.6, CHARGE_EDGE, LAST_EDGE)["bottom_ns"] == pytest.approx(8, abs=0.01)


def test_bottom_already_low_reads_negative():
    time, bottom, top = span_record([CHARGE_EDGE - 30e-9], [LAST_EDGE - 20e-9])
    assert span_ends(time, bottom, top, 0.6, CHARGE_EDGE, LAST_EDGE)["bottom_ns"] == pytest.approx(-30, abs=0.01)


def test_bottom_never_high_reads_from_the_record_start():
    time, bottom, top = span_record([], [LAST_EDGE - 20e-9])
    bottom = np.zeros_like(bottom)
    assert span_ends(time, bottom, top, 0.6, CHARGE_EDGE, LAST_EDGE)["bottom_ns"] == pytest.approx(-300, abs=0.01)


def test_top_after_the_last_edge_reads_negative():
    time, bottom, top = span_record([CHARGE_EDGE + 5e-9], [LAST_EDGE + 15e-9])
    assert span_ends(time, bottom, top, 0.6, CHARGE_EDGE, LAST_EDGE)["top_ns"] == pytest.approx(-15, abs=0.01)


def test_top_that_never_falls_reads_the_record_end():
    time, bottom, top = span_record([CHARGE_EDGE + 5e-9], [])
    lead = span_ends(time, bottom, top, 0.6, CHARGE_EDGE, LAST_EDGE)["top_ns"]
    assert lead == pytest.approx((LAST_EDGE - SPAN_STOP) * 1e9, abs=0.01)
    assert lead < 0


def test_top_low_at_the_charge_edge_is_refused():
    time, bottom, top = span_record([CHARGE_EDGE + 5e-9], [CHARGE_EDGE - 10e-9])
    with pytest.raises(MeasureError, match="already low"):
        span_ends(time, bottom, top, 0.6, CHARGE_EDGE, LAST_EDGE)


def test_span_record_that_stops_short_is_refused():
    time, bottom, top = span_record([CHARGE_EDGE + 5e-9], [LAST_EDGE - 20e-9], stop=LAST_EDGE - 1e-9)
    with pytest.raises(MeasureError, match="before the last edge"):
        span_ends(time, bottom, top, 0.6, CHARGE_EDGE, LAST_EDGE)


def test_swapped_edges_are_refused():
    time, bottom, top = span_record([CHARGE_EDGE + 5e-9], [LAST_EDGE - 20e-9])
    with pytest.raises(MeasureError):
        span_ends(time, bottom, top, 0.6, LAST_EDGE, CHARGE_EDGE)


def test_last_crossing_picks_the_latest():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([1.0, 0.0, 1.0, 0.0, 1.0])
    assert last_crossing(time, volts, 0.5, 3.9) == pytest.approx(2.5)
    assert last_crossing(time, volts, 0.5, 1.9) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        last_crossing(time, volts, 0.5, 0.2)


def write_span(folder, bottom_falls, top_falls, edges="3e-07 1.435e-05", log=SETTLED_LOG):
    time, bottom, top = span_record(bottom_falls, top_falls)
    np.savetxt(folder / "span.txt", np.vstack([time, np.full_like(time, 1.2), bottom, top]).T)
    (folder / "span_edges.txt").write_text(edges + "\n")
    (folder / "run.log").write_text(log)


def test_post_span_refuses_a_transient_operating_point(tmp_path):
    write_span(tmp_path, [CHARGE_EDGE + 45e-9], [LAST_EDGE - 230e-9], log=FALLBACK_LOG)
    with pytest.raises(MeasureError, match="transient"):
        post.span(tmp_path)


def test_post_span_figures(tmp_path):
    write_span(tmp_path, [CHARGE_EDGE + 45e-9], [LAST_EDGE - 230e-9])
    figures = post.span(tmp_path)
    assert figures["bottom_ns"] == pytest.approx(45, abs=0.01)
    assert figures["top_ns"] == pytest.approx(230, abs=0.01)


@pytest.mark.parametrize("edges", ["3e-07", "3e-07 x", ""])
def test_post_span_refuses_bad_edges(tmp_path, edges):
    write_span(tmp_path, [CHARGE_EDGE + 45e-9], [LAST_EDGE - 230e-9], edges=edges)
    with pytest.raises(MeasureError):
        post.span(tmp_path)


def test_read_numbers_needs_the_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_numbers(tmp_path / "span_edges.txt", 2)


# transfer after the end-point fit

# 1 LSB of input is one 50 ns clock of a nominal ramp
NS_PER_VOLT = 50e-9 / LSB


def ideal_falls(vin, offset=75e-9):
    return offset + NS_PER_VOLT * (np.asarray(vin) - 0.3)


def test_straight_transfer_has_no_inl():
    vin = np.array(post.TRANSFER_INPUTS)
    assert np.max(np.abs(end_point_inl(vin, ideal_falls(vin)))) < 1e-9


def test_gain_and_offset_are_removed():
    vin = np.array(post.TRANSFER_INPUTS)
    assert np.max(np.abs(end_point_inl(vin, 1.07 * ideal_falls(vin, 140e-9)))) < 1e-9


def test_low_end_point_moves_the_whole_line():
    # a 0.30 V fall one clock early leaves every other input late by one LSB, less its share of the span
    vin = np.array(post.TRANSFER_INPUTS)
    falls = ideal_falls(vin)
    falls[0] -= 50e-9
    inl = end_point_inl(vin, falls)
    gain = (falls[-1] - falls[0]) / 1.2
    expected = 50e-9 * (1.5 - vin) / 1.2 / gain / LSB
    assert inl[0] == pytest.approx(0, abs=1e-9)
    assert inl[1:] == pytest.approx(expected[1:], rel=1e-6)
    assert inl[6] == pytest.approx(0.87, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_bow_in_either_direction(sign):
    vin = np.array(post.TRANSFER_INPUTS)
    bow = sign * 20e-9 * (vin - 0.3) * (1.5 - vin) / 0.36
    inl = end_point_inl(vin, ideal_falls(vin) + bow)
    assert inl[vin == 0.9][0] == pytest.approx(sign * 0.4, rel=0.01)


@pytest.mark.parametrize("vin", [[0.3, 0.9], [0.31, 0.9, 1.5], [0.3, 0.9, 1.4], [0.3, 1.0, 0.9, 1.5]])
def test_transfer_inputs_must_span_in_order(vin):
    with pytest.raises(MeasureError):
        end_point_inl(vin, ideal_falls(vin))


def test_transfer_falling_with_input_is_refused():
    vin = np.array([0.3, 0.9, 1.5])
    with pytest.raises(MeasureError):
        end_point_inl(vin, ideal_falls(vin)[::-1])


def test_falls_after_the_charge_edge():
    time_a, first = comparator([CHARGE_EDGE + 75e-9])
    time_b, second = comparator([CHARGE_EDGE + 2e-6], rises=[CHARGE_EDGE - 100e-9], start_high=False)
    time = np.union1d(time_a, time_b)
    waves = [np.interp(time, time_a, first), np.interp(time, time_b, second)]
    falls = falls_after(time, waves, 0.6, CHARGE_EDGE)
    assert falls == pytest.approx([75e-9, 2e-6], abs=1e-12)


def test_comparator_low_at_the_charge_edge_reads_the_edge():
    time_a, first = comparator([CHARGE_EDGE - 10e-9])
    time_b, second = comparator([CHARGE_EDGE + 80e-9])
    time = np.union1d(time_a, time_b)
    waves = [np.interp(time, time_a, first), np.interp(time, time_b, second)]
    assert falls_after(time, waves, 0.6, CHARGE_EDGE) == pytest.approx([0, 80e-9], abs=1e-12)


def test_post_transfer_clipped_bottom_bends_the_line(tmp_path):
    # a 0.30 V input read as 0 moves the bottom end point by its whole fall
    vin = np.array(GROUP)
    falls = ideal_falls(vin, offset=60e-9)
    falls[0] = -20e-9
    write_transfer(tmp_path, falls)
    figures = post.transfer(tmp_path)
    assert figures["fall_030_ns"] == 0
    gain = (falls[-1] - 0) / 1.2
    expected = (falls[1] - gain * 0.03) / gain / LSB
    assert figures["inl_033_lsb"] == pytest.approx(expected, rel=1e-3)
    assert figures["inl_lsb"] > 1


def test_comparator_that_never_falls_is_refused():
    time, wave = comparator([])
    with pytest.raises(MeasureError, match="never falls"):
        falls_after(time, [wave], 0.6, CHARGE_EDGE)


GROUP = [0.30, 0.33, 0.50, 0.90, 1.30, 1.50]


def write_transfer(folder, falls, inputs=GROUP, edge="3e-07", log=SETTLED_LOG):
    records = [comparator([CHARGE_EDGE + fall]) for fall in falls]
    time = np.unique(np.concatenate([record[0] for record in records]))
    columns = [time, np.full_like(time, 1.2)] + [np.interp(time, *record) for record in records]
    np.savetxt(folder / "transfer.txt", np.vstack(columns).T)
    (folder / "transfer_edge.txt").write_text(edge + "\n")
    (folder / "transfer_inputs.txt").write_text(" ".join(f"{vin:g}" for vin in inputs) + "\n")
    (folder / "run.log").write_text(log)


def test_post_transfer_figures(tmp_path):
    vin = np.array(GROUP)
    falls = ideal_falls(vin)
    falls[vin == 0.5] += 10e-9
    write_transfer(tmp_path, falls)
    figures = post.transfer(tmp_path)
    assert figures["fall_050_ns"] == pytest.approx(falls[vin == 0.5][0] * 1e9, abs=1e-3)
    assert figures["inl_050_lsb"] == pytest.approx(0.2, abs=1e-3)
    assert figures["inl_lsb"] == pytest.approx(0.2, abs=1e-3)
    assert figures["inl_030_lsb"] == 0
    assert "inl_031_lsb" not in figures


def test_post_transfer_worst_of_either_sign(tmp_path):
    vin = np.array(GROUP)
    falls = ideal_falls(vin)
    falls[1] -= 5e-9
    falls[3] += 8e-9
    write_transfer(tmp_path, falls)
    assert post.transfer(tmp_path)["inl_lsb"] == pytest.approx(0.16, abs=1e-3)
    falls[1] -= 10e-9
    write_transfer(tmp_path, falls)
    assert post.transfer(tmp_path)["inl_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_post_transfer_needs_every_column(tmp_path):
    write_transfer(tmp_path, ideal_falls(GROUP)[:-1])
    with pytest.raises(MeasureError, match="columns"):
        post.transfer(tmp_path)


def test_post_transfer_needs_its_inputs(tmp_path):
    write_transfer(tmp_path, ideal_falls(GROUP), inputs=GROUP[:-1])
    with pytest.raises(MeasureError, match="numbers"):
        post.transfer(tmp_path)


def test_post_transfer_refuses_a_transient_operating_point(tmp_path):
    write_transfer(tmp_path, ideal_falls(GROUP), log=FALLBACK_LOG)
    with pytest.raises(MeasureError, match="transient"):
        post.transfer(tmp_path)
