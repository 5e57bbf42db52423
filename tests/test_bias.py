# ----------------------------------------------------------------------------
# test_bias.py : supply pushing and ladder noise benches
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tank import bias, compare, measure, spice, varbank, vco

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def write_raw(path, vectors, title="case"):
    """An ngspice ASCII raw file of one point, or of several for the spectrum."""
    names = list(vectors)
    points = len(np.atleast_1d(vectors[names[0]]))
    lines = [f"Title: {title}", "Date: none", "Plotname: case", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            value = float(np.atleast_1d(vectors[name])[point])
            lines.append(f"{point if index == 0 else ''}\t{value:.12e}")
    Path(path).write_text("\n".join(lines) + "\n")


def post(script, folder, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], capture_output=True,
                          text=True, env=os.environ | {"SIGNOFF_DIR": str(folder)})


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# ----------------------------------------------------------------------------
# Biased nets and decks
# ----------------------------------------------------------------------------

def nets_of_schematic(record, cell):
    found = []
    for varactor in varbank.contents(record, cell).varactors:
        for net in (varactor.drain, varactor.body):
            if net not in ("SD", "VSS") and net.lower() not in found:
                found.append(net.lower())
    return found


@pytest.mark.parametrize("path", [ROOT / "design" / "varbank.toml", CASES / "record_initial.toml",
                                  CASES / "record_nine_units.toml"])
@pytest.mark.parametrize("cell", bias.BANKS)
def test_biased_nets_are_the_labelled_nets_of_the_schematic(path, cell):
    record = varbank.read_record(path)
    assert sorted(bias.biased_nets(path, cell)) == sorted(nets_of_schematic(record, cell))


def test_committed_decks_are_written_from_the_record():
    for name, text in bias.decks().items():
        assert (ROOT / "benches" / f"{name}.sp").read_text() == text, f"benches/{name}.sp is stale; run make compare"


def swapped_record(tmp_path):
    text = (ROOT / "design" / "varbank.toml").read_text()
    text = text.replace("[lin]", "[swap]").replace("[rival]", "[lin]").replace("[swap]", "[rival]")
    path = tmp_path / "varbank.toml"
    path.write_text(text)
    return path


def test_decks_follow_the_arrangement_of_each_bank_after_a_swap(tmp_path):
    plain, swapped = bias.decks(), bias.decks(swapped_record(tmp_path))
    assert "xdut   tune tank vdd 0 varbank_lin" in plain["pushing"]
    assert "xdut   tank tune vdd 0 varbank_lin" in swapped["pushing"]
    assert "xdut   tune tank vdd 0 varbank_rival" in swapped["laddernoiserival"]
    assert "v(xdut.s1)" in swapped["laddernoiserival"] and "v(xdut.s1)" not in swapped["laddernoise"]


def test_unknown_arrangement_or_missing_record_fails(tmp_path):
    path = tmp_path / "varbank.toml"
    path.write_text((ROOT / "design" / "varbank.toml").read_text().replace('arrangement = "A"', 'arrangement = "C"'))
    with pytest.raises(bias.BiasError, match="no hookup"):
        bias.biased_nets(path, "varbank_rival")
    with pytest.raises(bias.BiasError, match="cannot read"):
        bias.biased_nets(tmp_path / "absent.toml", "varbank_lin")


def test_noise_decks_take_the_loop_filter_as_the_vco_bench_does():
    reference = [line for line in vco.vco_deck() if line.startswith(("source ", "noise ", "write filter.raw"))]
    assert len(reference) == 3
    for name, text in bias.decks().items():
        if name.startswith("laddernoise"):
            lines = text.splitlines()
            assert [line for line in lines if line in reference] == reference, name
            assert lines.index(reference[0]) > lines.index("write spectrum.raw"), name


def test_deck_values_are_written_without_exponent_signs():
    assert [bias.number(value) for value in (1e9, 1e15, 1.001e6, 1e-3, 0.6)] == ["1e9", "1e15", "1.001e6", "0.001", "0.6"]


# ----------------------------------------------------------------------------
# Supply pushing
# ----------------------------------------------------------------------------

def pushing_vectors(nets=("b1", "b2")):
    """C of 600 fF that moves 60 fF/V with the rail and -300 fF/V with the tune, nets following at 0.1 and 0.2."""
    vectors = {"step": 0.01, "c_mid": 600e-15, "c_rail_low": 599.4e-15, "c_rail_high": 600.6e-15,
               "c_tune_low": 603e-15, "c_tune_high": 597e-15}
    for index, net in enumerate(nets, start=1):
        vectors[f"v_{net}_low"] = 0.1 * index - 0.001 * index
        vectors[f"v_{net}_high"] = 0.1 * index + 0.001 * index
    return vectors


def test_pushing_figures_match_the_hand_values():
    figures = bias.pushing_figures(pushing_vectors(), ["b1", "b2"])
    assert figures["pushing_pct"] == pytest.approx(10.0)
    assert figures["pushing_ratio"] == pytest.approx(-0.2)
    assert figures["follow_b1"] == pytest.approx(0.1) and figures["follow_b2"] == pytest.approx(0.2)


@pytest.mark.parametrize("edit, message", [
    (lambda vectors: vectors.pop("c_rail_high"), "no vector c_rail_high"),
    (lambda vectors: vectors.update(c_mid=math.nan), "not one finite number"),
    (lambda vectors: vectors.update(c_tune_high=603e-15), "does not move with the tuning line"),
    (lambda vectors: vectors.update(v_b3_low=0.0, v_b3_high=0.0), "holds the nets b1, b2, b3"),
    (lambda vectors: [vectors.pop(name) for name in ("v_b2_low", "v_b2_high")], "where the record gives b1, b2"),
])
def test_pushing_figures_fail_on_missing_or_garbled_data(edit, message):
    vectors = pushing_vectors()
    edit(vectors)
    with pytest.raises(bias.BiasError, match=message):
        bias.pushing_figures(vectors, ["b1", "b2"])


# ----------------------------------------------------------------------------
# Ladder noise
# ----------------------------------------------------------------------------

def noise_vectors(nets=("s1", "b1"), gains=(-0.8, 0.1)):
    vectors = {"step": 0.01, "c_mid": 600e-15, "c_tune_low": 597e-15, "c_tune_high": 603e-15,
               "c_rail_low": 600.03e-15, "c_rail_high": 599.97e-15}
    summed = 0.0
    for index, (net, gain) in enumerate(zip(nets, gains), start=1):
        vectors[f"c_{net}_low"] = 600e-15 - gain * 3e-15
        vectors[f"c_{net}_high"] = 600e-15 + gain * 3e-15
        vectors[f"gain_{net}"] = gain
        vectors[f"v_{net}"] = 0.2 * index
        summed += gain * 0.2 * index
    vectors["sum"] = summed
    return vectors


def spectrum_vectors(shares):
    """A two-point spectrum of the given device densities, each with a generator entry as ngspice writes it."""
    vectors = {"frequency": np.array([1e6, 1.001e6]), "inoise_spectrum": np.zeros(2)}
    for device, density in shares.items():
        vectors[f"onoise_{device}"] = np.full(2, density)
        vectors[f"onoise_{device}_thermal"] = np.full(2, density)
    vectors["onoise_spectrum"] = np.full(2, math.sqrt(sum(value ** 2 for value in shares.values())))
    return vectors


SHARES = {"n.xdut.x24.nr1": 3e-9, "r.xdut.rw1580": 4e-9, "n.xdut.x1.nsg13_lv_nmos": 1e-9,
          "d.xwell_u1_1.dinner": 0.5e-9, "r_hold_b1": 1e-15}


def test_summing_chain_within_its_tolerance_of_cancelling_terms_passes():
    # Terms of -0.16 and +0.04 V; an error of 0.9e-5 of their 0.2 V magnitude
    # is 1.5e-5 of the -0.12 V sum, over a tolerance taken on the sum alone
    vectors = noise_vectors()
    vectors["sum"] += 0.9e-5 * (0.8 * 0.2 + 0.1 * 0.4)
    bias.noise_figures(vectors, spectrum_vectors(SHARES), ["s1", "b1"])


def test_noise_figures_take_the_bank_resistors_and_every_source():
    figures = bias.noise_figures(noise_vectors(), spectrum_vectors(SHARES), ["s1", "b1"])
    assert figures["ladder_noise_nv"] == pytest.approx(5.0)
    assert figures["total_noise_nv"] == pytest.approx(math.sqrt(25 + 1 + 0.25), rel=1e-6)
    assert figures["gain_s1"] == pytest.approx(-0.8) and figures["gain_b1"] == pytest.approx(0.1)
    assert figures["gain_vdd"] == pytest.approx(-0.01)


def test_generator_entries_are_not_counted_twice():
    spectrum = spectrum_vectors({"n.xdut.x1.nsg13_lv_nmos": 2e-9})
    spectrum["onoise_n.xdut.x1.nsg13_lv_nmos_rgate"] = np.full(2, 1e-9)
    shares, total = bias.device_shares(spectrum)
    assert shares == {"n.xdut.x1.nsg13_lv_nmos": 2e-9} and total == pytest.approx(2e-9)


@pytest.mark.parametrize("device, resistor", [("r.xdut.rw12", True), ("n.xdut.x7.nr1", True),
                                              ("n.xdut.x7.nsg13_lv_nmos", False), ("r_hold_b1", False),
                                              ("d.xwell_u1_1.dinner", False), ("r.xother.r1", False)])
def test_resistors_of_the_bank_are_told_from_other_sources(device, resistor):
    assert bias.is_resistor(device) == resistor


@pytest.mark.parametrize("edit, message", [
    (lambda vectors: vectors.update(gain_s1=-0.7), "set gain_s1"),
    (lambda vectors: vectors.update(sum=0.0), "did not take effect"),
    (lambda vectors: vectors.update(sum=vectors["sum"] + 2e-5 * (0.8 * 0.2 + 0.1 * 0.4)), "did not take effect"),
    (lambda vectors: vectors.pop("c_b1_high"), "no vector c_b1_high"),
    (lambda vectors: vectors.update(c_tune_high=597e-15), "does not move with the tuning line"),
])
def test_noise_figures_fail_on_garbled_sensitivities(edit, message):
    vectors = noise_vectors()
    edit(vectors)
    with pytest.raises(bias.BiasError, match=message):
        bias.noise_figures(vectors, spectrum_vectors(SHARES), ["s1", "b1"])


@pytest.mark.parametrize("edit, message", [
    (lambda spectrum: spectrum.pop("onoise_spectrum"), "no noise spectrum"),
    (lambda spectrum: spectrum.update(frequency=np.array([2e6, 3e6])), "no point at 1e\\+06"),
    (lambda spectrum: spectrum.update(onoise_spectrum=np.full(2, 1e-9)), "add to"),
    (lambda spectrum: spectrum.update({"onoise_r.xdut.rw1580": np.full(2, np.nan)}), "nan"),
])
def test_noise_figures_fail_on_a_garbled_spectrum(edit, message):
    spectrum = spectrum_vectors(SHARES)
    edit(spectrum)
    with pytest.raises(bias.BiasError, match=message):
        bias.noise_figures(noise_vectors(), spectrum, ["s1", "b1"])


def test_spectrum_without_a_resistor_of_the_bank_fails():
    with pytest.raises(bias.BiasError, match="no resistor"):
        bias.noise_figures(noise_vectors(), spectrum_vectors({"n.xdut.x1.nsg13_lv_nmos": 1e-9}), ["s1", "b1"])


# ----------------------------------------------------------------------------
# Ladder share against the loop filter
# ----------------------------------------------------------------------------

FILTER = 12.77e-9


def filter_vectors(density=FILTER, frequency=1e6):
    return {"frequency": np.array([frequency]), "onoise_spectrum": np.array([density])}


@pytest.mark.parametrize("ratio, sign", [(1 + 1e-6, 1), (1 - 1e-6, -1)])
def test_share_lies_on_the_side_of_0_db_of_the_larger_density(ratio, sign):
    figures = bias.share_figures(filter_vectors(), FILTER * 1e9 * ratio)
    assert figures["filter_nv"] == pytest.approx(12.77, rel=1e-9)
    assert figures["ladder_share_db"] == pytest.approx(20 * math.log10(ratio), rel=1e-3, abs=0)
    assert math.copysign(1, figures["ladder_share_db"]) == sign


def test_share_of_a_ladder_at_a_tenth_of_the_filter_is_minus_20_db():
    assert bias.share_figures(filter_vectors(), 1.277)["ladder_share_db"] == pytest.approx(-20.0, rel=1e-9)


@pytest.mark.parametrize("density", [0.0, -FILTER, math.nan])
def test_loop_filter_density_that_is_not_positive_fails(density):
    with pytest.raises(bias.BiasError, match="loop-filter density is .* not positive"):
        bias.share_figures(filter_vectors(density), 5.0)


@pytest.mark.parametrize("ladder", [0.0, -5.0, math.inf])
def test_ladder_density_that_is_not_positive_fails(ladder):
    with pytest.raises(bias.BiasError, match="ladder's density is .* not positive"):
        bias.share_figures(filter_vectors(), ladder)


@pytest.mark.parametrize("spectrum, message", [
    ({"frequency": np.array([1e6])}, "filter.raw holds no noise spectrum"),
    (filter_vectors(frequency=2e6), "filter.raw has no point at 1e\\+06"),
])
def test_loop_filter_spectrum_without_its_point_fails(spectrum, message):
    with pytest.raises(bias.BiasError, match=message):
        bias.share_figures(spectrum, 5.0)


def test_hand_density_of_a_bare_resistor():
    assert bias.hand_density(1e3, 0.0, 1.0) == pytest.approx(4.07e-9, rel=1e-3)
    # wRC = 1 takes the density down by sqrt(2)
    farads = 1 / (2 * math.pi * 1e6 * 1e5)
    assert bias.hand_density(1e5, farads, -0.5) == pytest.approx(0.5 * math.sqrt(4 * bias.BOLTZMANN * 300.15 * 1e5) / math.sqrt(2))


# ----------------------------------------------------------------------------
# Post scripts
# ----------------------------------------------------------------------------

def lin_record(tmp_path):
    """A record whose varbank_lin has bodies b1 and b2 off VSS."""
    path = tmp_path / "record.toml"
    path.write_text('[lin]\narrangement = "A"\ntaps = [0.024, 0.168, 0.168]\n')
    return path


def rival_record(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text('[rival]\narrangement = "O"\ntaps = [0.0]\n')
    return path


def test_pushing_post_script_prints_the_figures(tmp_path):
    write_raw(tmp_path / "pushing.raw", pushing_vectors())
    run = post("pushing.py", tmp_path, "varbank_lin", str(lin_record(tmp_path)))
    assert run.returncode == 0, run.stderr
    assert printed(run.stdout)["pushing_ratio"] == pytest.approx(-0.2)


def test_noise_post_script_prints_the_figures(tmp_path):
    write_raw(tmp_path / "noise.raw", noise_vectors())
    write_raw(tmp_path / "spectrum.raw", spectrum_vectors(SHARES))
    write_raw(tmp_path / "filter.raw", filter_vectors())
    run = post("laddernoise.py", tmp_path, "varbank_rival", str(rival_record(tmp_path)))
    assert run.returncode == 0, run.stderr
    figures = printed(run.stdout)
    assert figures["ladder_noise_nv"] == pytest.approx(5.0, rel=1e-4)
    assert figures["filter_nv"] == pytest.approx(12.77, rel=1e-4)
    assert figures["ladder_share_db"] == pytest.approx(20 * math.log10(5.0 / 12.77), rel=1e-4)


@pytest.mark.parametrize("script, names", [("pushing.py", ["pushing.raw"]),
                                           ("laddernoise.py", ["noise.raw", "spectrum.raw", "filter.raw"])])
def test_post_scripts_fail_without_each_raw_file(tmp_path, script, names):
    write_raw(tmp_path / "pushing.raw", pushing_vectors())
    write_raw(tmp_path / "noise.raw", noise_vectors())
    write_raw(tmp_path / "spectrum.raw", spectrum_vectors(SHARES))
    write_raw(tmp_path / "filter.raw", filter_vectors())
    record = lin_record(tmp_path) if script == "pushing.py" else rival_record(tmp_path)
    bank = "varbank_lin" if script == "pushing.py" else "varbank_rival"
    for name in names:
        (tmp_path / name).rename(tmp_path / "kept")
        run = post(script, tmp_path, bank, str(record))
        assert run.returncode == 1 and "cannot read" in run.stderr and name in run.stderr
        (tmp_path / "kept").rename(tmp_path / name)


def test_post_script_fails_on_an_unparsed_line(tmp_path):
    write_raw(tmp_path / "pushing.raw", pushing_vectors())
    text = (tmp_path / "pushing.raw").read_text()
    (tmp_path / "pushing.raw").write_text(text.replace("\t5.994", "\tgarbled5.994", 1))
    run = post("pushing.py", tmp_path, "varbank_lin", str(lin_record(tmp_path)))
    assert run.returncode == 1 and "is not a number" in run.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("\t1.277", "\tgarbled1.277"), "is not a number"),
    (lambda text: text.rsplit("\n", 2)[0] + "\n", "fields where"),
    (lambda text: text.replace("onoise_spectrum", "inoise_spectrum"), "filter.raw holds no noise spectrum"),
    (lambda text: text.replace("\t1.277", "\t-1.277"), "not positive"),
    (lambda text: "", "not an ngspice ASCII raw file"),
])
def test_noise_post_script_fails_on_a_garbled_filter_spectrum(tmp_path, damage, message):
    write_raw(tmp_path / "noise.raw", noise_vectors())
    write_raw(tmp_path / "spectrum.raw", spectrum_vectors(SHARES))
    write_raw(tmp_path / "filter.raw", filter_vectors())
    (tmp_path / "filter.raw").write_text(damage((tmp_path / "filter.raw").read_text()))
    run = post("laddernoise.py", tmp_path, "varbank_rival", str(rival_record(tmp_path)))
    assert run.returncode == 1 and message in run.stderr and "filter.raw" in run.stderr, run.stderr
    assert "ladder_share_db" not in run.stdout


def test_post_script_fails_without_a_bank(tmp_path):
    run = post("pushing.py", tmp_path)
    assert run.returncode == 1 and "name the bank" in run.stderr


def test_post_script_fails_when_the_deck_holds_other_nets_than_the_record(tmp_path):
    write_raw(tmp_path / "pushing.raw", pushing_vectors(("s1", "b1")))
    run = post("pushing.py", tmp_path, "varbank_lin", str(lin_record(tmp_path)))
    assert run.returncode == 1 and "where the record gives b1, b2" in run.stderr


# ----------------------------------------------------------------------------
# One-unit case against the hand value
# ----------------------------------------------------------------------------

# One finger with its body on its source-drain net S1, so that C depends on
# V(G) - V(S1) alone and the net's gain is -1. S1 sits at a quarter of the rail
# through 100 kohm and sees 6 pF to AC ground, against which the finger's own
# few fF are left out.
FEED      = 100e3
LOAD      = 5e-12
COUPLING  = 1e-12
UNIT_CASE = f"""
.subckt unit_case G SD VDD VSS
e_tap   tap  VSS VDD VSS 0.25
r_feed  tap  S1  {FEED:g}
c_load  S1   VSS {LOAD:g}
c_couple SD  S1  {COUPLING:g}
x_unit  S1   G   S1  S1  sg13_lv_nmos w=2u l=0.5u ng=1 rfmode=1
.ends
"""


def test_noise_bench_matches_the_hand_value_of_one_unit(tmp_path):
    deck = bias.noise_deck("unitnoise", "unit_case", "O", ["s1"], wells=False)
    title, rest = deck.split("\n", 1)
    header = [title, spice.corner_libraries("tt"), ".temp 27", ".param vdd = 1.2 vreg = 1.2", UNIT_CASE]
    rest = rest.replace(".endc", f"echo {spice.FINISHED} = 1\n.endc")
    # Give the path that signoff puts in place of $ROOT
    rest = rest.replace("$ROOT", str(ROOT))
    spice.run("\n".join(header) + rest, tmp_path, "unitnoise")

    figures = bias.noise_figures(measure.read_raw(tmp_path / "noise.raw"),
                                 measure.read_raw(tmp_path / "spectrum.raw"), ["s1"])
    assert figures["gain_s1"] == pytest.approx(-1.0, rel=0.01)
    hand = bias.hand_density(FEED, LOAD + COUPLING, -1.0) * 1e9
    assert figures["ladder_noise_nv"] == pytest.approx(hand, rel=0.1)

    # The vco bench's recorded run read the same circuit at tt
    share = bias.share_figures(measure.read_raw(tmp_path / "filter.raw"), figures["ladder_noise_nv"])
    recorded, _ = vco.read_fixture((ROOT / "tests" / "fixtures" / "vco_tt.txt").read_text())
    assert share["filter_nv"] == pytest.approx(recorded * 1e9, rel=1e-4)
    assert share["ladder_share_db"] == pytest.approx(20 * math.log10(figures["ladder_noise_nv"] / share["filter_nv"]))


# ----------------------------------------------------------------------------
# Supply pushing of the extracted banks against the sum over their nets
# ----------------------------------------------------------------------------

def test_pushing_matches_the_sum_over_the_biased_nets_at_tt(tmp_path):
    for tool in ("signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH; this test runs the pushing and ladder-noise benches through signoff sim")
    benches = [bias.bench_name(kind, cell) for cell in bias.BANKS for kind in bias.BENCHES]
    run = subprocess.run(["signoff", "sim", compare.CONFIG, *benches, "-j", "2", "--corner", "tt",
                          "--out", str(tmp_path / "sim")], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    assert run.returncode in (0, 1), run.stdout + run.stderr
    for cell in bias.BANKS:
        pushing = compare.parse(run.stdout, bias.bench_name("pushing", cell), ["tt"])["tt"]
        noise = compare.parse(run.stdout, bias.bench_name("laddernoise", cell), ["tt"])["tt"]
        nets = bias.biased_nets(ROOT / "design" / "varbank.toml", cell)
        # The rail's own term, with every net held, is the wells' and walls' share
        summed = sum(noise[f"gain_{net}"] * pushing[f"follow_{net}"] for net in nets) + noise["gain_vdd"]
        assert summed == pytest.approx(pushing["pushing_ratio"], rel=0.25), cell
