# ----------------------------------------------------------------------------
# test_spice.py : ngspice runner and result reader
# ----------------------------------------------------------------------------

import pytest

from tank import spice

GOOD = """* divider
v1 top 0 1
r1 top mid 1k
r2 mid 0 3k
.control
op
let half = v(mid)
print half
echo finished = 1
.endc
.end
"""


def test_deck_values_are_read(tmp_path):
    found = spice.run(GOOD, tmp_path, "divider", ["half"])
    assert found["half"] == pytest.approx(0.75)
    assert (tmp_path / "divider.log").is_file()


def test_run_holds_ngspice_to_one_thread_ahead_of_the_kit_s_init(tmp_path):
    spice.run(GOOD, tmp_path, "divider", ["half"])
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[0] == "set num_threads=1"
    assert any(line.startswith("osdi") and "psp103.osdi" in line for line in lines)


def test_deck_that_errors_fails_with_its_name(tmp_path):
    deck = GOOD.replace("r2 mid 0 3k", "x2 mid 0 nosuchcell")
    with pytest.raises(spice.SpiceError, match="deck broken: ngspice exited with 1 after reporting 'Error'"):
        spice.run(deck, tmp_path, "broken", ["half"])


def test_deck_that_stops_early_fails(tmp_path):
    deck = GOOD.replace("print half\n", "print half\nquit\n")
    with pytest.raises(spice.SpiceError, match="deck early: stopped before"):
        spice.run(deck, tmp_path, "early", ["half"])


def test_deck_without_an_asked_value_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="deck quiet: printed no value for gain"):
        spice.run(GOOD, tmp_path, "quiet", ["half", "gain"])


def test_failed_measure_fails(tmp_path):
    deck = GOOD.replace("let half = v(mid)\n", "let half = v(mid)\nmeas op never when v(mid) = 5\n")
    with pytest.raises(spice.SpiceError, match="deck unmet"):
        spice.run(deck, tmp_path, "unmet", ["half"])


def test_values_reads_meas_print_and_echo_lines():
    text = ("gate_0              =  2.936612e-01\n"
            "sd_0_0              =  1.988725e-01 at=  2.949375e-09\n"
            "finished = 1\n")
    assert spice.values(text) == {"gate_0": pytest.approx(0.2936612), "sd_0_0": pytest.approx(0.1988725),
                                  "finished": 1.0}


@pytest.mark.parametrize("line", ["half = 1.2.3", "half = nan", "half = ", "half 0.75", "half = 0.75 V"])
def test_garbled_value_lines_are_not_read(line):
    assert "half" not in spice.values(line + "\n")


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="unknown MOS corner"):
        spice.corner_libraries("nokit")
