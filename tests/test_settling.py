# ----------------------------------------------------------------------------
# test_settling.py : feed time constants and the settled junction run
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from tank import settling

TEXT = settling.BENCH.read_text()


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_one_point_runs_the_bench_at_that_grid_point_only():
    deck = settling.one_point(TEXT, 0.35)
    assert re.findall(r"^foreach point .*$", deck, re.M) == ["foreach point 5"]
    assert deck.replace("foreach point 5", settling.grid_loop()) == TEXT


def test_settled_deck_saves_the_last_two_cycles_of_the_long_run():
    deck = settling.settled(TEXT, 0.1, 2e-6)
    assert "let stop  = 2e-06" in deck and "let start = stop - 2 * period" in deck
    assert "foreach point 0\n" in deck and "tran 1p $&stop $&start 1p" in deck


@pytest.mark.parametrize("tune", [0.12, 1.2])
def test_point_off_the_grid_fails(tune):
    with pytest.raises(settling.SettlingError, match="not a point of the tuning grid"):
        settling.one_point(TEXT, tune)


@pytest.mark.parametrize("old", ["let stop  = 2 * period", "let start = 0.9 * period"])
def test_bench_without_a_line_that_the_edit_needs_fails(old):
    with pytest.raises(settling.SettlingError, match="holds 0 lines"):
        settling.settled(TEXT.replace(old, "let other = 1"), 0.1, 2e-6)


def test_capacitance_deck_probes_each_net_with_the_others_held(record):
    nets, _ = settling.fed(record)
    deck = settling.capacitance(TEXT, nets, settling.TUNES)
    assert ".control\nset filetype" not in deck and "tran " not in deck
    for net in nets:
        assert f"c_hold_{net.lower()} xdut.{net.lower()} 0 1e-06" in deck
        assert len(re.findall(rf"^print c_{net.lower()}_\d$", deck, re.M)) == len(settling.TUNES)


def test_bench_without_a_control_block_fails():
    with pytest.raises(settling.SettlingError, match="no control block"):
        settling.capacitance(TEXT.split("\n.control")[0], ["S1"], settling.TUNES)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_fed_nets_are_each_unit_s_source_drain_and_body(record):
    nets, ohms = settling.fed(record)
    units = len(record.lin.names)
    assert nets == [f"S{k}" for k in range(1, units + 1)] + [f"B{k}" for k in range(1, units + 1)]
    assert ohms == pytest.approx(10 * (260 * 20 / 0.512 + 2 * 35 / 0.5))


def test_body_biased_bank_has_no_feeds(record):
    with pytest.raises(settling.SettlingError, match="arrangement A"):
        settling.fed(record, "varbank_rival")


@pytest.mark.parametrize("order", [("S1", "B1"), ("B1", "S1")])
def test_fastest_and_slowest_feed_are_found_in_either_order(order):
    values = {"S1": [1e-12, 2e-12], "B1": [0.2e-12, 0.1e-12]}
    found = {f"c_{net.lower()}_{index}": value for net in order for index, value in enumerate(values[net])}
    table = settling.constants(found, list(order), (0.1, 1.1), 1e5)
    (fastest, least), (slowest, greatest) = settling.extremes(table)
    assert (fastest, slowest) == ("B1", "S1")
    assert (least, greatest) == (pytest.approx(10e-9), pytest.approx(200e-9))


def test_net_without_capacitance_fails():
    with pytest.raises(settling.SettlingError, match="at or below zero"):
        settling.constants({"c_s1_0": 1e-12, "c_s1_1": -1e-15}, ["S1"], (0.1, 1.1), 1e5)


@pytest.mark.parametrize("difference, residual, count", [
    (settling.MATCH * 0.99, {"xdut.s1": settling.OFFSET * 0.99}, 0),
    (settling.MATCH * 1.01, {"xdut.s1": 0.0}, 1),
    (-settling.MATCH * 1.01, {"xdut.s1": 0.0}, 1),
    (0.0, {"xdut.s1": 0.0, "xdut.b3": -settling.OFFSET * 1.01}, 1),
    (settling.MATCH * 1.01, {"xdut.b1": settling.OFFSET * 1.01}, 2),
])
def test_settling_fails_just_past_each_limit(difference, residual, count):
    assert len(settling.failures(difference, residual)) == count


def test_offsets_are_the_means_off_the_operating_point():
    time = np.linspace(0.9e-9, 2e-9, 441)
    swing = {"time": time, "xdut.s1": 0.3 + 0.002 + 0.2 * np.sin(2 * np.pi * time / 1e-9),
             "xdut.b1": 0.3 - 0.001 + 0.05 * np.sin(2 * np.pi * time / 1e-9)}
    level = {"xdut.s1": np.array([0.3]), "xdut.b1": np.array([0.3])}
    found = settling.offsets(swing, level, 1e-9)
    assert found == {"xdut.b1": pytest.approx(-0.001, abs=1e-9), "xdut.s1": pytest.approx(0.002, abs=1e-9)}
    assert settling.as_simulated(swing | {"vdd": np.full_like(time, 1.2)}, 1e-9, 1) == pytest.approx(0.147, abs=1e-6)

