import pytest

from cerslope import sweep


def write_run(folder, text, log="run.log"):
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_figures_of_reads_both_logs_and_keeps_the_last(tmp_path):
    write_run(tmp_path / "typical", "bottom_ns = 12\nbottom_ns = 40.5\nnoise 3\n")
    (tmp_path / "typical" / "post.log").write_text("top_ns = -7.25e+01\n")
    figures = sweep.figures_of(tmp_path / "typical", ["bottom_ns", "top_ns", "missing_ns"])
    assert figures == {"bottom_ns": 40.5, "top_ns": -72.5}


def test_sample_table_gives_mean_and_sigma_per_corner():
    runs = {"slow_sample_1": {"bottom_ns": 60.0, "top_ns": 100.0},
            "slow_sample_2": {"bottom_ns": 80.0, "top_ns": 120.0},
            "fast_sample_1": {"bottom_ns": 10.0, "top_ns": 300.0},
            "fast_sample_2": {"bottom_ns": 30.0}}
    text = "\n".join(sweep.sample_table("span", runs))
    assert "slow mean\n     - 70\n     - 110" in text
    assert "slow sigma\n     - 14.14\n     - 14.14" in text
    # one top value at fast is no sigma
    assert "fast sigma\n     - 14.14\n     - \n" in text


def test_nominal_table_leaves_samples_out():
    runs = {"typical": {"bottom_ns": 61.0}, "typical_sample_1": {"bottom_ns": 1.0}}
    text = "\n".join(sweep.nominal_table("span", runs))
    assert "- typical\n" in text and "sample" not in text


def test_usage_is_refused(capsys):
    assert sweep.main(["sideways"]) == 2
    assert capsys.readouterr().out.startswith("Error:")
