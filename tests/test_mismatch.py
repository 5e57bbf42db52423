# ----------------------------------------------------------------------------
# test_mismatch.py : spread of figures over mismatch samples
# ----------------------------------------------------------------------------

import math

import pytest

from tank import compare, mismatch

CORNERS = ("tt", "ss_hot", "ff_cold")


def junction_row():
    return compare.Row("junction", "junction", "forward", None, 0.3, "V", CORNERS)


def ratio_row():
    return compare.Row("ratio_1g", "cv", "ratio_1g", 2.0, None, "", CORNERS)


def write_samples(spec, bench, corner, figures, log="post.log"):
    """One folder per sample, each printing its figures as a post script does."""
    for number, found in enumerate(figures, start=1):
        folder = spec / bench / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / log).write_text("".join(f"{name} = {value}\n" for name, value in found.items()))


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def test_figures_of_the_deck_and_the_post_script_are_joined(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: ladder\ni_ladder = 1.2666e+01\nfinished = 1\n")
    (tmp_path / "post.log").write_text("ratio_1g = 2.15\n")
    assert mismatch.sample_figures(tmp_path) == {"i_ladder": pytest.approx(12.666), "ratio_1g": pytest.approx(2.15)}


def test_sample_without_figures_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="holds no figure"):
        mismatch.sample_figures(tmp_path)


def test_sample_with_a_figure_that_is_not_finite_fails(tmp_path):
    (tmp_path / "post.log").write_text("forward = nan\n")
    with pytest.raises(mismatch.MismatchError, match="forward is not a finite number"):
        mismatch.sample_figures(tmp_path)


def test_samples_are_collected_in_order(tmp_path):
    write_samples(tmp_path, "junction", "tt", [{"forward": 0.24}, {"forward": 0.25}, {"forward": 0.23}])
    assert mismatch.collect(tmp_path, "junction", "tt", 3) == {"forward": [0.24, 0.25, 0.23]}


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "junction", "tt", [{"forward": 0.24}, {"forward": 0.25}])
    with pytest.raises(mismatch.MismatchError, match="sample 3 of 3 has no folder"):
        mismatch.collect(tmp_path, "junction", "tt", 3)


def test_sample_past_the_count_fails(tmp_path):
    write_samples(tmp_path, "junction", "tt", [{"forward": 0.24}, {"forward": 0.25}, {"forward": 0.23}])
    with pytest.raises(mismatch.MismatchError, match="lies past the 2 samples"):
        mismatch.collect(tmp_path, "junction", "tt", 2)


def test_sample_with_other_figures_fails(tmp_path):
    write_samples(tmp_path, "cv", "tt", [{"ratio_1g": 2.1, "cmid_ff": 637}, {"ratio_1g": 2.1}])
    with pytest.raises(mismatch.MismatchError, match="sample 2 prints"):
        mismatch.collect(tmp_path, "cv", "tt", 2)


def test_spread_by_its_formula():
    found = mismatch.spread([1.0, 2.0, 4.0])
    assert found["mean"] == pytest.approx(7 / 3, rel=1e-12, abs=0)
    assert found["sigma"] == pytest.approx(math.sqrt(((1 - 7 / 3) ** 2 + (2 - 7 / 3) ** 2 + (4 - 7 / 3) ** 2) / 2),
                                           rel=1e-12, abs=0)
    assert (found["least"], found["greatest"]) == (1.0, 4.0)


def test_spread_of_one_sample_fails():
    with pytest.raises(mismatch.MismatchError, match="a spread needs two"):
        mismatch.spread([0.24])


# ----------------------------------------------------------------------------
# Binding rows
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("worst, outside", [(0.2999, 0), (0.3001, 1)])
def test_upper_limit_just_either_side(worst, outside):
    found = mismatch.breaches({"forward": [0.24, worst, 0.25]}, [junction_row()], "junction", "tt")
    assert [(row.name, count, value) for row, count, value in found] == [("junction", outside, worst)]


@pytest.mark.parametrize("least, outside", [(2.001, 0), (1.999, 1)])
def test_lower_limit_just_either_side(least, outside):
    found = mismatch.breaches({"ratio_1g": [2.15, least, 2.16]}, [ratio_row()], "cv", "tt")
    assert [(count, value) for _, count, value in found] == [(outside, least)]


@pytest.mark.parametrize("values", [[0.31, 0.28], [0.28, 0.31]])
def test_worst_of_an_upper_limit_is_the_greatest_in_either_order(values):
    (_, outside, worst), = mismatch.breaches({"forward": values}, [junction_row()], "junction", "ff_cold")
    assert (outside, worst) == (1, 0.31)


@pytest.mark.parametrize("values", [[1.9, 2.2], [2.2, 1.9]])
def test_worst_of_a_lower_limit_is_the_least_in_either_order(values):
    (_, outside, worst), = mismatch.breaches({"ratio_1g": values}, [ratio_row()], "cvrival", "tt")
    assert (outside, worst) == (1, 1.9)


def test_rows_of_other_benches_and_corners_are_left_out():
    tt_only = compare.Row("cmid_typical", "cv", "cmid_dev", None, 0.5, "%", ("tt",))
    rows = [junction_row(), tt_only]
    assert mismatch.breaches({"cmid_dev": [0.6, 0.7]}, rows, "cv", "ff_cold") == []


def test_rival_is_not_held_to_the_typical_c():
    rows = [compare.Row("cmid_corner", "cv", "cmid_dev", None, 12.0, "%", CORNERS), ratio_row()]
    found = mismatch.breaches({"ratio_1g": [2.5, 2.6]}, rows, "cvrival", "tt")
    assert [row.name for row, _, _ in found] == ["ratio_1g"]
    with pytest.raises(mismatch.MismatchError, match="prints no cmid_dev for row cmid_corner"):
        mismatch.breaches({"ratio_1g": [2.1, 2.2]}, rows, "cv", "tt")


def test_run_without_the_figure_of_its_row_fails():
    with pytest.raises(mismatch.MismatchError, match="prints no forward for row junction"):
        mismatch.breaches({"i_ladder": [12.7, 12.8]}, [junction_row()], "junction", "tt")


# ----------------------------------------------------------------------------
# Runs and table
# ----------------------------------------------------------------------------

def test_run_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mismatch.MismatchError, match="signoff is not on PATH"):
        mismatch.simulate("junction", "tt", 2, root=tmp_path)


def test_run_that_prints_no_mismatch_line_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'SIGNOFF ERROR: no such bench'\nexit 2\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:/usr/bin:/bin")
    with pytest.raises(mismatch.MismatchError, match="printed no mismatch line"):
        mismatch.simulate("junction", "tt", 2, root=tmp_path)


def test_table_gives_one_line_per_shown_figure():
    results = {("junction", "tt"): {"forward": [0.24, 0.26], "unshown": [1.0, 2.0]}}
    lines = mismatch.table(results).splitlines()
    assert len(lines) == 3
    assert lines[2] == "| junction | tt | forward | 0.25 | 0.01414 | 0.24 | 0.26 |"
