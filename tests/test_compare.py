# ----------------------------------------------------------------------------
# test_compare.py : comparison of the two linearized banks
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from tank import compare

ROOT    = Path(__file__).resolve().parent.parent
FIXTURES = Path(__file__).resolve().parent / "fixtures"
ROWS    = compare.binding_rows()
BY_NAME = {row.name: row for row in ROWS}
LABELS  = {cell: f"{cell} ({arrangement})" for cell, arrangement in (("varbank_lin", "A"), ("varbank_rival", "O"))}


# ----------------------------------------------------------------------------
# Output of signoff sim
# ----------------------------------------------------------------------------

def sim_output():
    return (FIXTURES / "compare_sim.txt").read_text()


def test_figures_are_read_at_every_corner():
    found = compare.parse(sim_output(), "cv", compare.CORNERS)
    assert found["ss_hot"]["slope_dev_1g"] == pytest.approx(109.75)
    assert found["ff_cold"]["cmid_ff"] == pytest.approx(705.41)
    assert set(compare.parse(sim_output(), "cvrival", compare.CORNERS)) == set(compare.CORNERS)


def test_a_bench_whose_name_starts_another_is_read_alone():
    assert "cmid_dev" in compare.parse(sim_output(), "cv", compare.CORNERS)["tt"]
    assert "cmid_dev" not in compare.parse(sim_output(), "cvrival", compare.CORNERS)["tt"]


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("ratio_1g=2.4909", "ratio_1g=two"), "cannot read 'ratio_1g=two'"),
    (lambda text: text.replace("ratio_1g=2.4909", "ratio_1g 2.4909"), "cannot read"),
    (lambda text: text.replace("ratio_1g=2.4909", "ratio_1g=nan"), "cannot read 'ratio_1g=nan'"),
    (lambda text: text.replace("cv ss_hot: ratio_1g=2.4909, slope_dev_1g=109.75",
                               "cv ss_hot: ngspice: simulation(s) aborted, Error: singular matrix"), "cannot read"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("cv ff_cold")), "at ff_cold"),
    (lambda text: text.replace("cv tt:", "cv slow_cold:"), "cannot read the line"),
    (lambda text: text + "cv tt: ratio_1g=2.5\n", "two lines for tt"),
    (lambda text: "", "printed no figures at tt, ss_hot, ff_cold"),
])
def test_garbled_or_missing_output_fails(damage, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.parse(damage(sim_output()), "cv", compare.CORNERS)


# ----------------------------------------------------------------------------
# Configuration and rows
# ----------------------------------------------------------------------------

def test_benches_of_included_files_are_found(tmp_path):
    (tmp_path / "inner.toml").write_text('[[bench]]\nname = "cv"\ndeck = "cv.sp"\n')
    (tmp_path / "outer.toml").write_text('include = ["inner.toml"]\n[[bench]]\nname = "pushing"\ndeck = "p.sp"\n')
    assert compare.configured("outer.toml", tmp_path) == {"cv", "pushing"}


def test_missing_include_fails(tmp_path):
    (tmp_path / "outer.toml").write_text('include = ["absent.toml"]\n')
    with pytest.raises(compare.CompareError, match="absent.toml"):
        compare.configured("outer.toml", tmp_path)


def test_committed_configuration_holds_the_benches_of_this_branch():
    defined = compare.configured()
    for kind in ("cv", "q", "pushing", "laddernoise"):
        for cell in compare.BANKS:
            assert compare.bench_of(kind, cell) in defined


def test_binding_rows_come_from_the_locked_limits():
    assert list(BY_NAME) == ["ratio_1g", "ratio_5g", "slope_1g", "slope_5g", "q_mid", "cmid_corner", "cmid_typical",
                             "ladder_current", "area", "junction", "charge_check"]
    assert BY_NAME["charge_check"].corners == ("tt",) and BY_NAME["area"].kind == "area"
    assert compare.corners_of("charge", ROWS) == ("tt",)
    assert compare.corners_of("pushing", ROWS) == compare.CORNERS


@pytest.mark.parametrize("row, message", [
    ('name = "noise"\ncell = "varbank_lin"\nfigure = "vco.cl_noise"\nmax = 1', "reads bench vco"),
    ('name = "bare"\ncell = "varbank_lin"\nfigure = "cv.ratio_1g"', "has no limit"),
    ('name = "cold"\ncell = "varbank_lin"\nfigure = "cv.ratio_1g"\nmin = 2\ncorners = ["ss_cold"]', "ss_cold"),
])
def test_rows_that_the_comparison_cannot_run_fail(tmp_path, row, message):
    path = tmp_path / "limits.toml"
    path.write_text((ROOT / "signoff" / "varbank.limits.toml").read_text() + f"\n[[spec]]\n{row}\n")
    with pytest.raises(compare.CompareError, match=message):
        compare.binding_rows(path)


def test_limits_without_a_slope_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "ratio_1g"\ncell = "varbank_lin"\nfigure = "cv.ratio_1g"\nmin = 2.0\n')
    with pytest.raises(compare.CompareError, match="slope_dev_1g, slope_dev_5g"):
        compare.binding_rows(path)


@pytest.mark.parametrize("row", ROWS, ids=[row.name for row in ROWS])
def test_each_limit_is_met_on_it_and_missed_just_past_it(row):
    limit = row.low if row.low is not None else row.high
    past = limit * (1 - 1e-6) if row.low is not None else limit * (1 + 1e-6)
    assert row.meets(limit) and not row.meets(past)


# ----------------------------------------------------------------------------
# Figures and choice
# ----------------------------------------------------------------------------

def results(lin_slope=150.0, rival_slope=80.0, **changes):
    """Figures of both banks that meet every row but the slope rows, with the changes given as
    {(cell, kind, figure, corner): value}."""
    found = {}
    for cell, slope in (("varbank_lin", lin_slope), ("varbank_rival", rival_slope)):
        found[cell, "area"] = 3000.0
        for kind, figures in (("cv", {"ratio_1g": 2.5, "ratio_5g": 2.5, "slope_dev_1g": slope,
                                      "slope_dev_5g": slope - 1, "cmid_ff": 640.0}),
                              ("q", {"q_mid_5g": 30.0}), ("ladder", {"i_ladder": 12.0}),
                              ("junction", {"forward": 0.25}), ("charge", {"dev": 1.0})):
            corners = ("tt",) if kind == "charge" else compare.CORNERS
            found[cell, kind] = {corner: dict(figures) for corner in corners}
    for (cell, kind, figure, corner), number in changes.get("edits", {}).items():
        if kind == "area":
            found[cell, kind] = number
        else:
            found[cell, kind][corner][figure] = number
    return found


def pick(found):
    judged = compare.verdicts(found, ROWS)
    worst = {cell: compare.worst_slope(found, cell, ROWS) for cell in compare.BANKS}
    return compare.choose(judged, worst, ROWS, LABELS)


def test_mid_tune_deviation_holds_each_bank_to_its_own_tt_value():
    found = results(edits={("varbank_rival", "cv", "cmid_ff", "ss_hot"): 640.0 * 1.13})
    assert compare.value(found, "varbank_rival", "cv", "cmid_dev", "tt") == 0.0
    assert compare.value(found, "varbank_rival", "cv", "cmid_dev", "ss_hot") == pytest.approx(13.0)
    assert compare.verdicts(found, ROWS)["cmid_corner", "varbank_rival"] is False


def test_mid_tune_deviation_without_tt_fails():
    with pytest.raises(compare.CompareError, match="at tt"):
        compare.deviations({"ss_hot": {"cmid_ff": 600.0}})


@pytest.mark.parametrize("corner", compare.CORNERS)
def test_a_miss_at_any_one_corner_misses_the_row(corner):
    found = results(edits={("varbank_lin", "q", "q_mid_5g", corner): 14.99})
    judged = compare.verdicts(found, ROWS)
    assert judged["q_mid", "varbank_lin"] is False and judged["q_mid", "varbank_rival"] is True


def test_missing_figure_of_a_bench_that_ran_fails():
    found = results()
    del found["varbank_lin", "ladder"]["ss_hot"]["i_ladder"]
    with pytest.raises(compare.CompareError, match="ladder at ss_hot printed no i_ladder"):
        compare.verdicts(found, ROWS)


@pytest.mark.parametrize("frequency, corner", [("slope_dev_1g", "tt"), ("slope_dev_5g", "ff_cold"),
                                               ("slope_dev_1g", "ss_hot"), ("slope_dev_5g", "tt")])
def test_worst_slope_is_taken_over_both_frequencies_and_every_corner(frequency, corner):
    found = results(edits={("varbank_rival", "cv", frequency, corner): 95.0})
    assert compare.worst_slope(found, "varbank_rival", ROWS) == 95.0


@pytest.mark.parametrize("lin, rival, chosen", [(150.0, 80.0, "varbank_rival"), (80.0, 150.0, "varbank_lin")])
def test_flatter_of_two_eligible_banks_is_chosen_in_either_order(lin, rival, chosen):
    found, reason = pick(results(lin, rival))
    assert found == chosen and "Both banks meet" in reason
    assert ("swap" in reason) == (chosen == "varbank_rival")


def test_equal_slopes_keep_varbank_lin():
    assert pick(results(100.0, 100.0))[0] == "varbank_lin"


@pytest.mark.parametrize("failing, lin, rival, chosen", [
    ("varbank_rival", 150.0, 80.0, "varbank_lin"),
    ("varbank_lin", 80.0, 150.0, "varbank_rival"),
])
def test_an_eligible_bank_wins_over_a_flatter_one_that_misses_a_row(failing, lin, rival, chosen):
    found, reason = pick(results(lin, rival, edits={(failing, "junction", "forward", "ff_cold"): 0.31}))
    assert found == chosen and "alone meets" in reason
    assert f"{LABELS[failing]} misses junction." in reason


@pytest.mark.parametrize("lin, rival, flatter", [(150.0, 80.0, "varbank_rival (O)"), (80.0, 150.0, "varbank_lin (A)")])
def test_without_an_eligible_bank_none_is_chosen_and_the_flatter_named(lin, rival, flatter):
    edits = {("varbank_lin", "charge", "dev", "tt"): 5.1, ("varbank_rival", "area", "area_um2", None): 20001.0}
    found, reason = pick(results(lin, rival, edits=edits))
    assert found is None and "Neither bank" in reason and f"The flatter is {flatter}" in reason
    assert "varbank_lin (A) misses charge_check. varbank_rival (O) misses area." in reason


def test_missing_run_chooses_nothing():
    found = results()
    del found["varbank_rival", "junction"]
    judged = compare.verdicts(found, ROWS)
    assert judged["junction", "varbank_rival"] is None
    assert pick(found) == (None, "No bank is chosen, since these rows lack figures: junction of varbank_rival (O).")


def test_missing_slope_figures_choose_nothing():
    found = results()
    del found["varbank_lin", "cv"]
    reason = pick(found)[1]
    assert reason.startswith("No bank is chosen") and "slope_1g of varbank_lin (A), slope_5g of varbank_lin (A)" in reason


# ----------------------------------------------------------------------------
# Layout area
# ----------------------------------------------------------------------------

def test_area_is_the_bounding_box_of_the_drawn_cell(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("varbank_lin")
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(-5, 0, 5, 20))
    layout.write(str(tmp_path / "varbank_lin.gds"))
    assert compare.area("varbank_lin", tmp_path) == pytest.approx(200.0)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="make layouts"):
        compare.area("varbank_lin", tmp_path)


# ----------------------------------------------------------------------------
# Whole run without signoff
# ----------------------------------------------------------------------------

@pytest.fixture
def offline(tmp_path, monkeypatch):
    """tank.compare with the runs taken from results() and its report in tmp_path."""
    found = results()
    monkeypatch.setattr(compare, "FOLDER", tmp_path)
    monkeypatch.setattr(compare, "write_decks", lambda: None)
    monkeypatch.setattr(compare, "area", lambda cell: found[cell, "area"])

    def simulate(bench, corners):
        cell = "varbank_rival" if bench.endswith("rival") else "varbank_lin"
        kind = bench[:-len("rival")] if cell == "varbank_rival" else bench
        if kind in ("pushing", "laddernoise"):
            return {corner: {"pushing_pct": 1.0, "pushing_ratio": -0.01, "ladder_noise_nv": 1.0}
                    for corner in corners}, 1.0
        return found[cell, kind], 1.0
    monkeypatch.setattr(compare, "simulate", simulate)
    return tmp_path


def test_whole_run_reports_every_row_and_the_choice(offline, monkeypatch, capsys):
    monkeypatch.setattr(compare, "configured", lambda: {compare.bench_of(kind, cell) for kind in compare.KINDS
                                                       for cell in compare.BANKS})
    assert compare.main() == 0
    text = (offline / "report.md").read_text()
    assert text in capsys.readouterr().out
    for row in ROWS:
        assert f"| {row.name} |" in text
    assert "| chargerival.dev | charge_check | ≤ 5 % | varbank_rival (A) | 1 |  |  | yes |" in text
    assert "| varbank_rival.area_um2 | area | ≤ 20000 um2 | varbank_rival (A) | 3000 | 3000 | 3000 | yes |" in text
    assert "The rule picks varbank_rival (A), which becomes varbank_lin by a swap." in text


def test_whole_run_fails_and_names_a_missing_bench(offline, monkeypatch, capsys):
    monkeypatch.setattr(compare, "configured", lambda: {compare.bench_of(kind, cell) for kind in compare.KINDS
                                                       for cell in compare.BANKS} - {"junctionrival"})
    assert compare.main() == 1
    error = capsys.readouterr().err
    assert "bench junctionrival is missing from signoff/compare.toml" in error
    text = (offline / "report.md").read_text()
    assert "| junctionrival | tt, ss_hot, ff_cold | — | missing |" in text
    assert "No bank is chosen, since these rows lack figures: junction of varbank_rival (A)." in text


def test_whole_run_fails_when_a_run_fails(offline, monkeypatch, capsys):
    monkeypatch.setattr(compare, "configured", lambda: {compare.bench_of(kind, cell) for kind in compare.KINDS
                                                       for cell in compare.BANKS})
    failing = compare.simulate

    def simulate(bench, corners):
        if bench == "qrival":
            raise compare.CompareError("qrival printed no figures at ss_hot")
        return failing(bench, corners)
    monkeypatch.setattr(compare, "simulate", simulate)
    assert compare.main() == 1
    assert "qrival printed no figures at ss_hot" in capsys.readouterr().err
