# ----------------------------------------------------------------------------
# test_sizing.py : body-effect fit, Vth-shift test and search
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from tank import extraction, measure, sizing, spice, varbank

VSB   = np.array(sizing.VSB)
KNOWN = dict(vth0=0.34, gamma=0.25, phi=0.80)


def body_effect(vsb, vth0, gamma, phi):
    return vth0 + gamma * (np.sqrt(phi + vsb) - math.sqrt(phi))


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_recovers_a_known_gamma():
    # Alternating 0.3 mV offsets keep the fit from being exact
    vth = body_effect(VSB, **KNOWN) + 3e-4 * (-1) ** np.arange(VSB.size)
    fit = sizing.fit_body_effect(VSB, vth)
    assert fit.gamma == pytest.approx(KNOWN["gamma"], rel=0.01)
    assert fit.phi == pytest.approx(KNOWN["phi"], rel=0.05)
    assert fit.vth0 == pytest.approx(KNOWN["vth0"], abs=1e-3)


def test_fit_needs_finite_points():
    with pytest.raises(sizing.SizingError):
        sizing.fit_body_effect(VSB[:2], np.array([0.3, 0.31]))
    with pytest.raises(sizing.SizingError):
        sizing.fit_body_effect(VSB, np.full(VSB.size, np.nan))


# ----------------------------------------------------------------------------
# Vth-shift test
# ----------------------------------------------------------------------------

def bumped(size):
    """Known data with one point raised by size volts."""
    vth = body_effect(VSB, **KNOWN)
    vth[12] += size
    return vth


def worst_error(size):
    vth = bumped(size)
    return np.max(np.abs(sizing.shift_errors(VSB, vth, sizing.fit_body_effect(VSB, vth))))


def bump_for(error):
    """Bump whose fitted shift error equals error, by bisection."""
    low, high = 0.0, 0.05
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (middle, high) if worst_error(middle) < error else (low, middle)
    return (low + high) / 2


def test_shift_error_just_inside_the_limit_passes():
    fit = sizing.check_vth_shift("tt", VSB, bumped(bump_for(0.0049)))
    assert fit.worst == pytest.approx(0.0049, abs=1e-5)


def test_shift_error_just_past_the_limit_fails():
    with pytest.raises(sizing.VthShiftError, match=f"^{sizing.VTH_SHIFT}: at tt, the fit misses"):
        sizing.check_vth_shift("tt", VSB, bumped(bump_for(0.0051)))


def test_vth_that_falls_with_vsb_fails():
    vth = body_effect(VSB, **KNOWN)
    vth[5], vth[6] = vth[6], vth[5]
    with pytest.raises(sizing.VthShiftError, match="does not rise"):
        sizing.check_vth_shift("ss_hot", VSB, vth)


def test_sweep_holds_the_body_at_most_0_3_volt_forward():
    sizing.refuse_forward(sizing.sweep_biases([-0.3, 0.0, 1.3]))
    with pytest.raises(sizing.VthShiftError, match=f"^{sizing.VTH_SHIFT}: the sweep would put the body 0.31 V forward"):
        sizing.refuse_forward(sizing.sweep_biases([-0.31]))


def test_inverted_body_bias_is_refused():
    points = [(vsb, 0.0, 0.05, +vsb) for vsb in sizing.VSB]
    with pytest.raises(sizing.VthShiftError, match="1.30 V forward"):
        sizing.refuse_forward(points)


def test_failed_simulation_is_a_failed_vth_shift_test(monkeypatch, tmp_path):
    def broken(*arguments, **keywords):
        raise spice.SpiceError("deck vth_tt: printed no value for vth_3")
    monkeypatch.setattr(spice, "run", broken)
    corner = sizing.corners()[0]
    with pytest.raises(sizing.VthShiftError, match=f"^{sizing.VTH_SHIFT}: deck vth_tt"):
        sizing.simulate_vth(corner, 0.22, tmp_path)


def test_command_line_prints_the_test_s_message(monkeypatch, capsys):
    def refused(*arguments, **keywords):
        raise sizing.VthShiftError(f"{sizing.VTH_SHIFT}: planted")
    monkeypatch.setattr(sizing, "vth_shift_test", refused)
    assert sizing.main(["vth-shift"]) == 1
    assert f"{sizing.VTH_SHIFT}: planted" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_come_from_the_locked_limits():
    names = [corner.name for corner in sizing.corners()]
    assert names == ["tt", "ss_hot", "ff_cold"]
    ff = sizing.corners()[2]
    assert (ff.vdd, ff.vreg, ff.temp, ff.res) == (1.32, 1.23, -40, "bcs")
    assert ff.tap(0.36) == pytest.approx(0.396)


def test_high_rail_corners_pair_slow_cold_transistors_with_the_high_rail():
    found = {corner.name: corner for corner in sizing.high_rail()}
    assert set(found) == {"slow_cold_high", "slow_cold_high_wcs"}
    for corner in found.values():
        assert (corner.process, corner.vdd, corner.vreg, corner.temp) == ("ss", 1.32, 1.23, -40)
        assert corner.tap(0.72) == pytest.approx(0.792)
    assert (found["slow_cold_high"].res, found["slow_cold_high_wcs"].res) == ("bcs", "wcs")


def test_high_rail_corners_match_the_sign_off_corners():
    data = tomllib.loads((sizing.ROOT / "signoff" / "varbank_high_rail.toml").read_text())
    signed = sorted((entry["process"], entry["vdd"], entry["params"]["vreg"], entry["temp"], entry["res"], entry["cap"])
                    for entry in data["corner"])
    sized = sorted((corner.process, corner.vdd, corner.vreg, corner.temp, corner.res, corner.cap)
                   for corner in sizing.high_rail())
    assert sized == signed


@pytest.mark.parametrize("held", [[0], [2], [5]])
def test_held_corner_inside_the_judged_settings_or_past_the_list_fails(held):
    corner_list = sizing.study_corners()
    with pytest.raises(sizing.SizingError, match="held corners"):
        sizing.wide_bank(corner_list, None, held=held)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read the corners"):
        sizing.corners(tmp_path / "varbank.limits.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "varbank.limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(sizing.SizingError, match="lacks"):
        sizing.corners(path)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

ROWS = {"ratio_1g": (2.0, None), "ratio_5g": (2.0, None), "slope_1g": (None, 15), "slope_5g": (None, 15),
        "q_mid": (15, None), "cmid_corner": (None, 12), "junction": (None, 0.3), "area": (None, 20000)}

GRID = np.array(measure.GRID)
FLAT = 1e-15 * (2.0 + 3.0 * GRID)
STEEP = 1e-15 * (2.0 + 3.0 / (1 + np.exp(-(GRID - 0.6) / 0.05)))


def synthetic(first, second):
    """Tables holding two one-finger families at taps 0 and 0.024 V."""
    tables = sizing.Tables()
    corner = sizing.corners()[0]
    curves = {}
    for tap, farads in ((0.0, first), (0.024, second)):
        curves[tap] = np.array([farads, farads, 1e-6 * np.ones_like(farads)])
    tables.families[("A", corner.name, 0.22, 0.0)] = curves
    return tables, [corner]


@pytest.mark.parametrize("first, second, flatter", [(FLAT, STEEP, 0.0), (STEEP, FLAT, 0.024)])
def test_search_picks_the_flatter_family(first, second, flatter):
    tables, corner_list = synthetic(first, second)
    space = sizing.Space("A", (0.0, 0.024), (0.22,), counts=(1,), unequal=False)

    def judge(candidate):
        return sizing.score(candidate, sizing.figures(candidate, tables, corner_list, ROWS), ROWS)

    best, value = sizing.search(space, judge, starts=2)
    assert best.units[0].tap == flatter
    assert value == pytest.approx(0.0, abs=1e-6)


def test_shorted_taps_join_two_nodes_and_stretch_the_rest():
    taps = [0.0, 0.072, 0.144, 0.216]
    moved = sizing.shorted_taps(taps, 1, 2)
    assert moved[1] == moved[2] == pytest.approx(1.2 * 3 / 47, rel=1e-5)
    assert moved[3] == pytest.approx(1.2 * 6 / 47, rel=1e-5)
    assert moved[0] == 0.0


def test_faults_short_distinct_neighbouring_taps_in_record_order():
    units = (sizing.Unit(22, 0.26, 0.36), sizing.Unit(22, 0.15, 0.024), sizing.Unit(26, 0.15, 0.168),
             sizing.Unit(16, 0.18, 0.168), sizing.Unit(22, 0.3, 0.36))
    faults = sizing.fault_candidates(sizing.Candidate("A", units))
    assert sorted(name for name in faults if name.startswith("tap_short")) == ["tap_short U1-U2", "tap_short U2-U4"]
    shorted = faults["tap_short U1-U2"].units
    assert shorted[0].tap == shorted[1].tap == shorted[2].tap
    assert [unit.fingers for unit in faults["half_width U1"].units] == [12, 26, 16, 22, 22]


def test_halved_offset_unit_keeps_its_cmim():
    units = [sizing.Unit(12, 0.4, 0.0), sizing.Unit(32, 0.22, 0.072), sizing.Unit(32, 0.18, 0.168)]
    cases = sizing.offset_fault_cases(units, [30e-15, 120e-15, 120e-15])
    assert list(cases) == ["tap_short U1-U2", "tap_short U2-U3", "half_width U1", "half_width U2", "half_width U3"]
    changed, drawn = cases["half_width U3"]
    assert changed[2].fingers == 16 and drawn == [None, None, pytest.approx(240e-15, rel=1e-12, abs=0)]
    changed, drawn = cases["tap_short U1-U2"]
    assert changed[0].tap == changed[1].tap == 0.0 and drawn == [None] * 3


def test_spread_keeps_the_total_and_even_counts():
    for count in range(4, 11):
        fingers = sizing.spread(count)
        assert sum(fingers) == sizing.TOTAL_FINGERS
        assert all(value % 2 == 0 for value in fingers)
        assert max(fingers) - min(fingers) <= 2


# ----------------------------------------------------------------------------
# Arrangement O junction against a small-signal run
# ----------------------------------------------------------------------------

def test_o_junction_under_swing_matches_the_small_signal_divider(tmp_path):
    corner = sizing.corners()[0]
    family = sizing.Family("O", corner, 0.22, (0.24,), 60e-15)
    forward = sizing.run_junctions(family, tmp_path)[0.24]

    # Same fingers with 1 V AC on the tank at the lowest tune voltage; the
    # source-drain to body swing scaled to the tank amplitude, plus its DC
    lines = [line for line in sizing.family_deck(family).splitlines() if line != ".control"]
    deck = "\n".join(lines[:lines.index(next(line for line in lines if line.startswith("alterparam")))])
    deck += ("\n.control\nalterparam tune = 0.1\nreset\nop\n"
             "let bias = v(body0) - v(drain0)\nprint bias\n"
             "ac lin 1 5e9 5e9\nlet gain = abs(v(body0) - v(drain0))\nprint gain\n"
             "echo finished = 1\n.endc\n.end\n")
    found = spice.run(deck, tmp_path / "small", "divider", ["bias", "gain"])
    hand = found["bias"] + sizing.SWING * found["gain"]
    assert 0.1 < hand < 0.3
    assert forward == pytest.approx(hand, rel=0.05)


def stalled_run(message, calls):
    """A stand-in for cached_run whose 1 ps junction deck fails with message."""
    def run(deck, folder, name, wants=()):
        calls.append(name)
        if name == "junction":
            raise spice.SpiceError(f"deck junction: ngspice reported '{message}'")
        return {want: 0.1 for want in wants}
    return run


def test_junction_deck_that_stalls_at_its_first_step_reruns_finer(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(sizing, "cached_run", stalled_run("Timestep too small", calls))
    family = sizing.Family("O", sizing.corners()[0], 0.5, (0.24,), 30e-15)
    assert sizing.run_junctions(family, tmp_path) == {0.24: 0.1}
    assert calls == ["junction", "junction_fine"]
    assert "tran 0.5p 3n" in sizing.junction_deck(family, step="0.5p")[0]


def test_junction_deck_with_another_error_fails(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(sizing, "cached_run", stalled_run("singular matrix", calls))
    family = sizing.Family("O", sizing.corners()[0], 0.5, (0.24,), 30e-15)
    with pytest.raises(spice.SpiceError, match="singular matrix"):
        sizing.run_junctions(family, tmp_path)
    assert calls == ["junction"]


# ----------------------------------------------------------------------------
# Binding rows of a candidate
# ----------------------------------------------------------------------------

SMALL = sizing.Candidate("A", (sizing.Unit(18, 0.22, 0.0),))
PASSING = dict(ratio_1g=2.5, ratio_5g=2.5, slope_dev_1g=10.0, slope_dev_5g=10.0, cmid_dev=5.0,
               junction=0.2, q_mid_5g=30.0)


def found_with(**changes):
    """Two corners of figures, the second carrying the changes."""
    return {name: np.array([PASSING[name], changes.get(name, PASSING[name])]) for name in PASSING}


@pytest.mark.parametrize("name, row, inside, outside", [
    ("ratio_1g",     "ratio_1g",    2.01,  1.99),
    ("ratio_5g",     "ratio_5g",    2.01,  1.99),
    ("slope_dev_1g", "slope_1g",    14.9,  15.1),
    ("slope_dev_5g", "slope_5g",    14.9,  15.1),
    ("cmid_dev",     "cmid_corner", 11.9,  12.1),
    ("junction",     "junction",    0.299, 0.301),
    ("q_mid_5g",     "q_mid",       15.1,  14.9),
])
def test_row_is_missed_just_past_its_limit(name, row, inside, outside):
    assert row not in sizing.shortfalls(SMALL, found_with(**{name: inside}), ROWS)
    assert sizing.shortfalls(SMALL, found_with(**{name: outside}), ROWS) == {row: pytest.approx(outside)}


@pytest.mark.parametrize("order", [(1.9, 2.4), (2.4, 1.9)])
def test_worst_ratio_is_the_least_in_either_order(order):
    found = found_with()
    found["ratio_1g"] = np.array(order)
    assert sizing.worsts(found, SMALL)["ratio_1g"] == 1.9


@pytest.mark.parametrize("order", [(40.0, 12.0), (12.0, 40.0)])
def test_worst_slope_is_the_greatest_in_either_order(order):
    found = found_with()
    found["slope_dev_5g"] = np.array(order)
    assert sizing.worsts(found, SMALL)["slope_5g"] == 40.0


def test_area_past_its_limit_is_missed():
    wide = sizing.Candidate("O", tuple(sizing.Unit(10, 0.22, 0.0) for _ in range(10)), 120e-15)
    assert sizing.area_estimate(wide) > 20000
    assert "area" in sizing.shortfalls(wide, found_with(), ROWS)


# ----------------------------------------------------------------------------
# Area estimate against the drawn banks
# ----------------------------------------------------------------------------

def estimate_of(units):
    """The sizing's area estimate of one bank of a record, each O unit with its own coupling."""
    members = tuple(sizing.Unit(fingers, length, tap)
                    for fingers, length, tap in zip(units.fingers, units.lengths, units.taps))
    couplings = None
    if units.arrangement == "O":
        couplings = [(sizing.CMIM_AREA * side ** 2 + 4 * sizing.CMIM_EDGE * side) / fingers
                     for fingers, (side, _) in zip(units.fingers, units.coupling)]
    return sizing.area_estimate(sizing.Candidate(units.arrangement, members), couplings)


def drawn_area(record, name):
    _, bank = varbank.layout_cell(record, name)
    box = bank.sheet.cell.dbbox()
    return box.width() * box.height()


@pytest.mark.parametrize("name, role", [("varbank_lin", "lin"), ("varbank_rival", "rival")])
def test_area_estimate_holds_the_drawn_bank_within_ten_percent(record, banks, name, role):
    box = banks[name][1].sheet.cell.dbbox()
    assert estimate_of(getattr(record, role)) == pytest.approx(box.width() * box.height(), rel=0.10)


def test_area_estimate_holds_the_local_search_bank_within_ten_percent(tmp_path, record):
    text = varbank.RECORD.read_text()
    table = extraction.calibration_tables()["local"]
    path = tmp_path / "varbank.toml"
    path.write_text(extraction.swapped(text, "lin", table))
    local = varbank.read_record(path)
    assert estimate_of(local.lin) == pytest.approx(drawn_area(local, "varbank_lin"), rel=0.10)


# ----------------------------------------------------------------------------
# Dictionary of the slope bound
# ----------------------------------------------------------------------------

def test_dictionary_leaves_out_units_past_the_junction_limit(monkeypatch):
    monkeypatch.setattr(sizing, "BOUND_LENGTHS", (0.15,))
    corner_list = sizing.corners()
    tables = sizing.Tables()
    curve = np.ones((3, len(measure.GRID)))
    for corner in corner_list:
        taps = {round(sizing.node_volts(node), 6): curve for node in sizing.BOUND_NODES["A"]}
        tables.families[("A", corner.name, 0.15, 0.0)] = taps
    entries, curves = sizing.dictionary("A", corner_list, tables, tables, (0.0,))
    legal = [tap for _, tap, _ in entries]

    # ff_cold sets the top: its tap plus the body's share of the swing, less 0.1 V
    ff_cold = next(corner for corner in corner_list if corner.name == "ff_cold")
    top = max(sizing.node_volts(node) for node in sizing.BOUND_NODES["A"]
              if ff_cold.tap(sizing.node_volts(node)) + sizing.BODY_SHARE * sizing.SWING - 0.1 <= sizing.FORWARD)
    assert max(legal) == top
    assert curves.shape == (len(entries), 2 * len(corner_list), len(measure.GRID))


# ----------------------------------------------------------------------------
# Offset-biased bank to draw
# ----------------------------------------------------------------------------

STEP = sizing.RAIL / sizing.SEGMENTS


def test_split_repeats_each_kind_of_unit_by_its_count():
    entries = [(0.18, 0.072, 30e-15, 8), (0.5, 0.0, 120e-15, 16), (0.13, 0.24, 60e-15, 32)]
    units, couplings = sizing.split(entries, [2, 1, 0])
    assert [unit.fingers for unit in units] == [8, 8, 16]
    assert couplings == [30e-15, 30e-15, 120e-15]


@pytest.mark.parametrize("fingers", [7, 34])
def test_split_of_a_unit_that_cannot_be_drawn_fails(fingers):
    with pytest.raises(sizing.SizingError, match="not an even count"):
        sizing.split([(0.18, 0.072, 30e-15, fingers)], [1])


def test_near_mix_keeps_two_nodes_either_side_at_the_mix_length():
    entries = [(0.18, node * STEP, coupling) for node in range(8) for coupling in (30e-15, 120e-15)]
    entries.append((0.5, 3 * STEP, 30e-15))
    weights = np.zeros(len(entries))
    weights[2 * 3] = 1.0
    picked = {(entries[index][1], entries[index][0]) for index in sizing.near_mix(entries, weights)}
    assert picked == {(node * STEP, 0.18) for node in range(1, 6)}


def test_offset_table_rises_and_reads_back(tmp_path, record):
    entries = [(0.5, 0.0, 30e-15, 16), (0.18, 3 * STEP, 120e-15, 20), (0.18, STEP, 30e-15, 12)]
    bank = sizing.Drawn("locked", entries, np.array([1, 2, 1]), 50.0, 3, 47.0, None, None, None, 0.0, None, 0.0)
    text = "\n".join(sizing.offset_table("rival", bank))
    original = Path(sizing.RECORD).read_text()
    start = original.index("[rival]")
    end = original.index("[ladder]")
    path = tmp_path / "varbank.toml"
    path.write_text(original[:start] + text + "\n\n" + original[end:])
    offset = varbank.read_record(path).rival
    assert offset.taps == sorted(offset.taps)
    assert offset.fingers == [16, 12, 20, 20]
    assert offset.lengths == [0.5, 0.18, 0.18, 0.18]


# ----------------------------------------------------------------------------
# Bound by corner and frequency
# ----------------------------------------------------------------------------

LOCKED_SETTINGS = {"locked": [0, 1, 2, 3, 4, 5], "1g": [0, 2, 4], "5g": [1, 3, 5],
                   "corner 0": [0, 1], "corner 0 1g": [0], "corner 0 5g": [1],
                   "corner 1": [2, 3], "corner 1 1g": [2], "corner 1 5g": [3],
                   "corner 2": [4, 5], "corner 2 1g": [4], "corner 2 5g": [5]}


@pytest.mark.parametrize("count", [3, 5])
def test_settings_pick_their_corners_and_frequencies(count):
    expected = LOCKED_SETTINGS | {"all": list(range(2 * count))}
    assert {name: pick(count) for name, pick in sizing.SETTINGS.items()} == expected


def two_mixes():
    """One corner whose two frequencies are straightened by different pairs of entries."""
    grid = np.array(measure.GRID)
    base = 0.2 + grid
    bend = 0.15 * (grid - 0.6) ** 2
    return np.array([[base + bend, base + bend],
                     [base - bend, base + 2 * bend],
                     [base + 2 * bend, base - bend]])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_bound_of_one_setting_is_never_above_the_joint_bound(order):
    curves = two_mixes()[:, order, :]
    joint, _ = sizing.program.bound(curves[:, sizing.SETTINGS["corner 0"](1), :], sign=1)
    alone = [sizing.program.bound(curves[:, sizing.SETTINGS[name](1), :], sign=1)[0]
             for name in ("corner 0 1g", "corner 0 5g")]
    assert max(alone) <= joint + 1e-6
    assert max(alone) < 0.01 < joint


def test_bound_text_names_each_locked_corner():
    corner_list = sizing.corners()
    entries = [(0.13, 0.6, 120e-15)]
    found = [sizing.Bound("O", "", sizing.COUPLINGS, name, entries, 10.0 + index, np.ones(1))
             for index, name in enumerate(LOCKED_SETTINGS)]
    text = sizing.bound_text(found, corner_list)
    assert "| O | nothing | 30, 60, 120 | ss_hot alone, 5 GHz | 1 | 18.0 | 1 |" in text
    assert "| ff_cold | 19.0 | 20.0 | 21.0 |" in text
    assert "| tt, ss_hot, ff_cold | 10.0 | 11.0 | 12.0 |" in text
    assert "## Mix of arrangement O, tt alone, 1 GHz" in text
