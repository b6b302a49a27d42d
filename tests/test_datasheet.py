import json
from pathlib import Path

import pytest

from cerslope import datasheet
from cerslope.datasheet import DatasheetError
from cerslope.post import TRANSFER_INPUTS


def run(root, bench, corner, files):
    folder = root / f"{bench}_{corner}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


# inputs that must fail

def test_missing_run_folder(tmp_path):
    with pytest.raises(DatasheetError, match="no run folder"):
        datasheet.load_model(tmp_path, "typical")


def test_model_without_section(tmp_path):
    run(tmp_path, "model", "typical", {"model.json": json.dumps({"ramp": {}, "inl": {}})})
    with pytest.raises(DatasheetError, match="no 'comparator' section"):
        datasheet.load_model(tmp_path, "typical")


def test_convert_missing_code(tmp_path):
    run(tmp_path, "convert", "slow", {"post.log": "code_030 = 2\ncode_045 = 34\ncode_090 = 141\ncode_135 = 223\n"})
    with pytest.raises(DatasheetError, match="code_150"):
        datasheet.load_convert(tmp_path, "slow")


def test_convert_codes_read(tmp_path):
    run(tmp_path, "convert", "fast", {"post.log": "code_030 = 2\ncode_045 = 31\ncode_090 = 116\n"
                                                  "code_135 = 201\ncode_150 = 231\nover_150 = 0\n"})
    codes = datasheet.load_convert(tmp_path, "fast")
    assert codes["code_090"] == 116 and codes["code_150"] == 231


def test_garbled_histogram(tmp_path):
    path = tmp_path / "inl_full.csv"
    path.write_text("code,hits,dnl_lsb,inl_lsb\n1,256,0.01,x\n")
    with pytest.raises(DatasheetError, match="unreadable"):
        datasheet.load_full(path)


def test_empty_histogram(tmp_path):
    path = tmp_path / "inl_full.csv"
    path.write_text("code,hits,dnl_lsb,inl_lsb\n")
    with pytest.raises(DatasheetError, match="empty"):
        datasheet.load_full(path)


def test_startup_missing_figure(tmp_path):
    run(tmp_path, "startup", "slow", {"run.log": "startup_error_pct = 0.02\npin_ramped_v = 0.82\n"})
    with pytest.raises(DatasheetError, match="first_frame_error_pct"):
        datasheet.load_startup(tmp_path, "slow")


def test_startup_figures_read(tmp_path):
    run(tmp_path, "startup", "fast", {"run.log": "startup_error_pct = 0.031\nfirst_frame_error_pct = 0.2\n"
                                                 "first_valid_frame = 1\npin_ramped_v = 0.58\n"})
    figures = datasheet.load_startup(tmp_path, "fast")
    assert figures["startup_error_pct"] == 0.031 and figures["first_valid_frame"] == 1


def test_made_missing(tmp_path):
    with pytest.raises(DatasheetError, match="no date and revision"):
        datasheet.load_made(tmp_path)


def test_made_garbled(tmp_path):
    (tmp_path / "made").write_text("2026-12-26\n")
    with pytest.raises(DatasheetError, match="no date and revision"):
        datasheet.load_made(tmp_path)


def test_made_read(tmp_path):
    (tmp_path / "made").write_text("2026-12-26 86795ce\n")
    assert datasheet.load_made(tmp_path) == ("2026-12-26", "86795ce")


# transfer bench

CASES = Path(__file__).parent / "cases"
TRANSFER_LOG = (CASES / "datasheet_transfer.log").read_text()
IREF_PIN_LOG = (CASES / "datasheet_iref_pin.log").read_text()


def test_transfer_read(tmp_path):
    run(tmp_path, "transfer", "slow", {"post.log": TRANSFER_LOG})
    transfer = datasheet.load_transfer(tmp_path, "slow")
    assert transfer["vin"][6] == 0.45 and transfer["inl_lsb"][9] == -0.4
    assert transfer["largest"] == 0.4 and len(transfer["inl_lsb"]) == 14


def test_transfer_missing_point(tmp_path):
    run(tmp_path, "transfer", "typical", {"post.log": TRANSFER_LOG.replace("inl_120_lsb = -0.3\n", "")})
    with pytest.raises(DatasheetError, match="inl_120_lsb"):
        datasheet.load_transfer(tmp_path, "typical")


def test_transfer_garbled_point(tmp_path):
    log = TRANSFER_LOG.replace("inl_120_lsb = -0.3", "inl_120_lsb = -0.3x")
    run(tmp_path, "transfer", "typical", {"post.log": log})
    with pytest.raises(DatasheetError, match="printed no inl_120_lsb"):
        datasheet.load_transfer(tmp_path, "typical")


def test_transfer_largest_point_lost(tmp_path):
    log = TRANSFER_LOG.replace("inl_090_lsb = -0.4", "inl_090_lsb = nan")
    run(tmp_path, "transfer", "typical", {"post.log": log})
    with pytest.raises(DatasheetError, match="points reach 0.375"):
        datasheet.load_transfer(tmp_path, "typical")


def test_transfer_missing_run(tmp_path):
    folder = tmp_path / "transfer_typical" / "spec" / "transfer" / "typicalish"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(TRANSFER_LOG)
    with pytest.raises(DatasheetError, match="no run folder"):
        datasheet.load_transfer(tmp_path, "typical")


def group_run(root, corner, group, labels):
    """A transfer run of one group of inputs, with the ends of the fit, as a row's at = {group} makes it."""
    folder = root / f"transfer_{corner}" / "spec" / "transfer" / f"{corner}_group_{group}"
    folder.mkdir(parents=True)
    lines = [line for line in TRANSFER_LOG.splitlines() if line.split("_")[1] in ("030", "150", *labels)]
    inl = [float(line.split("=")[1]) for line in lines if line.startswith("inl_")]
    lines.append(f"inl_lsb = {max(map(abs, inl)):g}")
    (folder / "post.log").write_text("\n".join(lines) + "\n")


GROUPS = [("031", "034", "060", "105"), ("032", "035", "075", "120"), ("033", "045", "090", "135")]


def test_transfer_groups_read(tmp_path):
    for group, labels in enumerate(GROUPS, 1):
        group_run(tmp_path, "slow", group, labels)
    transfer = datasheet.load_transfer(tmp_path, "slow")
    assert transfer["inl_lsb"][9] == -0.4 and transfer["inl_lsb"][12] == -0.175
    assert transfer["largest"] == 0.4


def test_transfer_group_missing(tmp_path):
    for group, labels in enumerate(GROUPS[:2], 1):
        group_run(tmp_path, "fast", group, labels)
    with pytest.raises(DatasheetError, match="printed no inl_033_lsb, inl_045_lsb, inl_090_lsb, inl_135_lsb"):
        datasheet.load_transfer(tmp_path, "fast")


def test_transfer_largest_disagrees(tmp_path):
    run(tmp_path, "transfer", "fast", {"post.log": TRANSFER_LOG.replace("inl_lsb = 0.4", "inl_lsb = 0.3")})
    with pytest.raises(DatasheetError, match="points reach 0.4"):
        datasheet.load_transfer(tmp_path, "fast")


# iref pin bench

def test_iref_pin_read(tmp_path):
    run(tmp_path, "iref_pin", "typical", {"run.log": IREF_PIN_LOG})
    pins = datasheet.load_iref_pin(tmp_path, "typical")
    assert pins["pin_33_v"] == 0.7231093 and pins["ripple_1p_pct"] == 0.270758
    assert pins["shift_1p_pct"] == -0.00142922 and pins["sink_slope_change_pct"] == 0.115182


def test_iref_pin_failed_measure(tmp_path):
    log = IREF_PIN_LOG.replace("pin_36_v            =  7.325383e-01", "meas dc pin_36_v find v(irefp) at=3.6 failed!")
    run(tmp_path, "iref_pin", "slow", {"run.log": log})
    with pytest.raises(DatasheetError, match="printed no pin_36_v"):
        datasheet.load_iref_pin(tmp_path, "slow")


def test_iref_pin_out_of_range(tmp_path):
    run(tmp_path, "iref_pin", "fast", {"run.log": IREF_PIN_LOG.replace("0.270758", "1e999")})
    with pytest.raises(DatasheetError, match="ripple_1p_pct out of range"):
        datasheet.load_iref_pin(tmp_path, "fast")


def test_iref_pin_missing_run(tmp_path):
    with pytest.raises(DatasheetError, match="no run folder"):
        datasheet.load_iref_pin(tmp_path, "typical")


# model record

def model_record(corner):
    vin = list(TRANSFER_INPUTS)
    return {
        "corner": corner,
        "ramp": {"v": [0.3, 1.5], "i_ua": [0.9375, 0.9375], "c_pf": [9.8, 9.8]},
        "inl": {"v": [0.3, 0.9, 1.5], "model_mv": [0.1, -0.18, 0.1], "transistor_mv": [0.12, -0.26, 0.1]},
        "comparator": {"vcm": [0.3, 0.9, 1.5], "delay_ns": [12.1, 12.9, 12.5], "offset_mv": [6.42, 6.6, 6.75]},
        "transfer": {"vin": [0.3, 0.9, 1.5], "code": [2, 127, 251]},
        "transfer_inl": {"vin": vin, "inl_lsb": [-0.3 * (v - 0.3) * (1.5 - v) for v in vin]},
        "dnl": {"code": [3, 4], "dnl_lsb": [0.01, -0.01]},
        "noise": {"vin": [0.3, 1.5], "lsb_rms": [0.06, 0.06]},
        "figures": {"transistor_inl_mv": 0.26, "inl_mv": 0.18, "inl_agreement_lsb": 0.017, "dnl_lsb": 0.011,
                    "noise_lsb_rms": 0.062, "c_ramp_pf": 9.734, "transfer_inl_lsb": 0.108, "kick_030_mv": 6.51,
                    "kick_090_mv": 7.02, "kick_150_mv": 7.48, "code_030": 2, "code_045": 33, "code_090": 127,
                    "code_135": 220, "code_150": 251},
    }


def write_model(root, corner, record):
    run(root, "model", corner, {"model.json": json.dumps(record)})


def test_model_read(tmp_path):
    write_model(tmp_path, "typical", model_record("typical"))
    data = datasheet.load_model(tmp_path, "typical")
    assert data["transfer_inl"]["vin"] == list(TRANSFER_INPUTS)
    assert data["transfer_inl"]["inl_lsb"][9] == pytest.approx(-0.3 * 0.6 * 0.6)


def test_model_without_transfer_inl(tmp_path):
    record = model_record("typical")
    del record["transfer_inl"]
    write_model(tmp_path, "typical", record)
    with pytest.raises(DatasheetError, match="no 'transfer_inl' section"):
        datasheet.load_model(tmp_path, "typical")


def test_model_transfer_inl_elsewhere(tmp_path):
    record = model_record("slow")
    record["transfer_inl"]["vin"][6] = 0.4
    write_model(tmp_path, "slow", record)
    with pytest.raises(DatasheetError, match="not at the inputs of the transfer bench"):
        datasheet.load_model(tmp_path, "slow")


def test_model_transfer_inl_garbled(tmp_path):
    record = model_record("fast")
    record["transfer_inl"]["inl_lsb"][3] = None
    write_model(tmp_path, "fast", record)
    with pytest.raises(DatasheetError, match="unreadable transfer_inl"):
        datasheet.load_model(tmp_path, "fast")


def test_model_transfer_inl_short(tmp_path):
    record = model_record("fast")
    record["transfer_inl"]["inl_lsb"].pop()
    write_model(tmp_path, "fast", record)
    with pytest.raises(DatasheetError, match="a finite inl_lsb for each input"):
        datasheet.load_model(tmp_path, "fast")


def test_model_without_kick(tmp_path):
    record = model_record("typical")
    del record["figures"]["kick_150_mv"]
    write_model(tmp_path, "typical", record)
    with pytest.raises(DatasheetError, match="kick_150_mv"):
        datasheet.load_model(tmp_path, "typical")


def test_model_kick_not_a_number(tmp_path):
    record = model_record("typical")
    record["figures"]["kick_090_mv"] = "7.0"
    write_model(tmp_path, "typical", record)
    with pytest.raises(DatasheetError, match="kick_090_mv"):
        datasheet.load_model(tmp_path, "typical")


# full code sweep on the input axis

def test_full_inputs():
    assert datasheet.full_inputs([3, 4, 5]) == pytest.approx([0.6, 0.9, 1.2])


# whole document from a made-up set of runs

def runs_tree(root):
    root.mkdir()
    (root / "made").write_text("2026-12-26 86795ce\n")
    for corner in datasheet.CORNERS:
        write_model(root, corner, model_record(corner))
        run(root, "convert", corner, {"post.log": "code_030 = 2\ncode_045 = 34\ncode_090 = 128\n"
                                                  "code_135 = 222\ncode_150 = 253\n"})
        run(root, "startup", corner, {"run.log": "startup_error_pct = 0.014\nfirst_frame_error_pct = 0.088\n"
                                                 "first_valid_frame = 1\npin_ramped_v = 0.723\n"})
        run(root, "transfer", corner, {"post.log": TRANSFER_LOG})
        run(root, "iref_pin", corner, {"run.log": IREF_PIN_LOG})
    full = root / "inl_full.csv"
    full.write_text("code,hits,width_lsb,dnl_lsb,inl_lsb\n"
                    + "".join(f"{code},16384,1.0,0.0,{0.01 * (code % 7):.3f}\n" for code in range(3, 251)))
    (root / "inl_full.txt").write_text("corner = typical\ninl_lsb = 0.06\n")


def generate(root, out):
    out.mkdir()
    datasheet.main(["--runs", str(root), "--full", str(root / "inl_full.csv"), "--summary",
                    str(root / "inl_full.txt"), "--out", str(out)])


def test_document(tmp_path):
    runs_tree(tmp_path / "runs")
    generate(tmp_path / "runs", tmp_path / "doc")
    text = (tmp_path / "doc" / "datasheet.rst").read_text()
    assert "typical  0.714             0.723             0.733" in text
    assert "typical  0.400                           0.108" in text
    assert "typical  6.51                7.02                7.48" in text
    assert "-0.0014" in text and "0.115" in text
    assert "100 pF on the pin (%)" not in text
    assert (tmp_path / "doc" / "datasheet_transfer_inl.png").stat().st_size > 0


def test_document_without_iref_pin(tmp_path):
    runs_tree(tmp_path / "runs")
    for path in (tmp_path / "runs" / "iref_pin_fast" / "spec" / "iref_pin" / "fast").iterdir():
        path.unlink()
    with pytest.raises(DatasheetError, match="iref_pin at fast printed no pin_30_v"):
        generate(tmp_path / "runs", tmp_path / "doc")
