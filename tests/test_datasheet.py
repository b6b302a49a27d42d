import json

import pytest

from cerslope import datasheet
from cerslope.datasheet import DatasheetError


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
