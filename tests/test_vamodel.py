# ----------------------------------------------------------------------------
# test_vamodel.py : Verilog-A C(V) models against the extracted banks
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from tank import vamodel
from tank.vamodel import VamodelError

BANKS = list(vamodel.BANKS)


@pytest.fixture(scope="module")
def table():
    return vamodel.read_fixture()


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    return {name: vamodel.compile_model(name, target=folder) for name in BANKS}


@pytest.fixture(scope="module")
def runs(compiled, tmp_path_factory):
    return {name: vamodel.simulate(name, compiled[name], tmp_path_factory.mktemp(name)) for name in BANKS}


def scaled(name, table, runs, target):
    """Model card that scales every C term so that the worst point lands on target."""
    errors = runs[name]["c_1g"] / table[name][vamodel.NOMINAL]["c_1g"] - 1
    factor = (1 + target) / (1 + (errors.max() if target > 0 else errors.min()))
    text = (vamodel.SOURCES / f"{name}.va").read_text()
    terms = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == ["parameter", "real"] and (fields[2] == "base" or fields[2].startswith("height")):
            terms[fields[2]] = float(fields[4].rstrip(";")) * factor
    assert "base" in terms and "height1" in terms
    return " ".join(f"{key}={value:.9e}" for key, value in terms.items())


# ----------------------------------------------------------------------------
# Fit input
# ----------------------------------------------------------------------------

def test_fit_input_names_its_runs():
    first = vamodel.FIXTURE.read_text().splitlines()[0]
    assert first.startswith("# Fit input from `signoff sim signoff/varbank.toml")
    assert "--corner tt" in first and "2026-" in first


def test_fit_input_holds_every_bank_on_the_grid(table):
    for name in BANKS:
        assert np.array_equal(np.round(table[name][vamodel.NOMINAL]["tune"], 3), np.array(vamodel.GRID))
    assert set(table["varbank_lin"]) == {1.08, 1.2, 1.32}


@pytest.mark.parametrize("old, new", [
    ("varbank_lin   1.20   0.60", "varbank_lin   1.20   0.6x"),
    ("varbank_conv  1.20   0.35   ", "varbank_conv  1.20   0.35   -"),
    ("varbank_conv  1.20   0.35   ", "varbank_conv  1.20   0.35   nan "),
    ("varbank_lin   1.20   1.10   ", "varbank_lin   1.20   1.15   "),
    ("bank          vdd", "bank          rail"),
])
def test_garbled_fit_input_fails(tmp_path, old, new):
    text = vamodel.FIXTURE.read_text()
    assert text.count(old) >= 1, old
    path = tmp_path / "vamodel_tt.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(VamodelError):
        vamodel.fit("varbank_lin", vamodel.read_fixture(path))


def test_fit_input_without_a_bank_fails(tmp_path):
    lines = vamodel.FIXTURE.read_text().splitlines()
    path = tmp_path / "vamodel_tt.txt"
    path.write_text("\n".join(line for line in lines if not line.startswith("varbank_conv")) + "\n")
    with pytest.raises(VamodelError, match="no rows of varbank_conv"):
        vamodel.read_fixture(path)


def test_fit_input_with_a_short_line_fails(tmp_path):
    text = vamodel.FIXTURE.read_text()
    path = tmp_path / "vamodel_tt.txt"
    path.write_text(text + "varbank_lin   1.20   0.60   6.0e-13\n")
    with pytest.raises(VamodelError, match="garbled line"):
        vamodel.read_fixture(path)


def test_missing_fit_input_fails(tmp_path):
    with pytest.raises(VamodelError, match="cannot read"):
        vamodel.read_fixture(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def parameters(path):
    """Parameter values of a model source and its other lines."""
    values, others = {}, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["parameter", "real"]:
            values[fields[2]] = float(fields[4].rstrip(";"))
        else:
            others.append(line)
    return values, others


def test_committed_models_are_the_fit_of_the_committed_input(tmp_path):
    vamodel.write_models(folder=tmp_path)
    for name in BANKS:
        fitted, fitted_lines = parameters(tmp_path / f"{name}.va")
        committed, committed_lines = parameters(vamodel.SOURCES / f"{name}.va")
        assert fitted_lines == committed_lines
        assert fitted.keys() == committed.keys()
        for key, value in committed.items():
            assert fitted[key] == pytest.approx(value, rel=1e-4, abs=0), key


def test_charge_is_the_integral_of_the_capacitance(table):
    model = vamodel.fit("varbank_lin", table)
    volts = np.linspace(-1.2, 0.2, 2801)
    charge = model.charge(volts, rail=1.3)
    numeric = np.gradient(charge, volts)
    assert numeric[1:-1] == pytest.approx(model.capacitance(volts, rail=1.3)[1:-1], rel=1e-4, abs=0)


def test_capacitance_of_varbank_lin_follows_the_rail(table):
    # U1 sits on the ladder's 0 V end, so the step it carries does not follow
    # the rail; the steps of the upper taps do
    model = vamodel.fit("varbank_lin", table)
    assert np.all(model.shifts > -0.1) and model.shifts.max() > 0.3
    volts = vamodel.branch_voltage("varbank_lin", np.array([0.6]))
    assert model.capacitance(volts, rail=1.32)[0] < model.capacitance(volts, rail=1.08)[0]


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("index", [0, 20])
@pytest.mark.parametrize("sign", [+1, -1])
def test_capacitance_just_past_the_limit_fails_at_either_end(table, index, sign):
    extracted = table["varbank_lin"][vamodel.NOMINAL]["c_1g"]
    model = extracted * (1 + sign * 0.005)
    model[index] = extracted[index] * (1 + sign * 0.031)
    with pytest.raises(VamodelError, match="3.10 % off"):
        vamodel.check_capacitance(vamodel.GRID, model, extracted)
    model[index] = extracted[index] * (1 + sign * 0.029)
    assert vamodel.check_capacitance(vamodel.GRID, model, extracted) == pytest.approx(0.029, rel=1e-9, abs=0)


def test_worst_error_is_picked_in_either_order():
    extracted = np.full(3, 5e-13)
    assert vamodel.worst_error(extracted * [1.01, 1.02, 1.0], extracted) == (pytest.approx(0.02, rel=1e-9, abs=0), 1)
    assert vamodel.worst_error(extracted * [1.02, 1.01, 1.0], extracted) == (pytest.approx(0.02, rel=1e-9, abs=0), 0)
    assert vamodel.worst_error(extracted * [1.0, 1.01, 0.98], extracted) == (pytest.approx(0.02, rel=1e-9, abs=0), 2)


@pytest.mark.parametrize("model", [[1.0, np.nan], [1.0]])
def test_unreadable_model_curve_fails(model):
    with pytest.raises(VamodelError):
        vamodel.worst_error(np.array(model) * 1e-13, np.array([1.0, 1.0]) * 1e-13)


@pytest.mark.parametrize("factor", [1.101, 0.899])
def test_quality_just_past_the_limit_fails(factor):
    with pytest.raises(VamodelError, match="Q of the model"):
        vamodel.check_quality(20 * factor, 20)
    assert vamodel.check_quality(20 * (1 + (factor - 1) * 0.98), 20) < vamodel.Q_LIMIT


# ----------------------------------------------------------------------------
# Compiled models
# ----------------------------------------------------------------------------

def test_model_that_does_not_compile_fails(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    text = (vamodel.SOURCES / "varbank_lin.va").read_text()
    (source / "varbank_lin.va").write_text(text.replace("charge = base * v;", "charge = base * undeclared;"))
    with pytest.raises(VamodelError, match="openvaf failed"):
        vamodel.compile_model("varbank_lin", source=source, target=tmp_path / "out")


def test_missing_openvaf_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(VamodelError, match="openvaf is not on PATH"):
        vamodel.compile_model("varbank_lin", target=tmp_path)


@pytest.mark.parametrize("name", BANKS)
def test_model_matches_the_extracted_bank(name, table, runs):
    c_error, q_error = vamodel.compare(name, runs[name], table)
    assert c_error <= vamodel.C_LIMIT
    assert q_error <= vamodel.Q_LIMIT


@pytest.mark.parametrize("name", BANKS)
@pytest.mark.parametrize("target", [0.031, -0.031])
def test_model_scaled_just_past_the_limit_fails(name, target, table, runs, compiled, tmp_path):
    overrides = scaled(name, table, runs, target)
    run = vamodel.simulate(name, compiled[name], tmp_path, overrides)
    error, _ = vamodel.worst_error(run["c_1g"], table[name][vamodel.NOMINAL]["c_1g"])
    assert error == pytest.approx(0.031, rel=2e-3, abs=0)
    with pytest.raises(VamodelError, match="3.10 % off"):
        vamodel.compare(name, run, table)


@pytest.mark.parametrize("name", BANKS)
def test_model_scaled_just_inside_the_limit_passes(name, table, runs, compiled, tmp_path):
    run = vamodel.simulate(name, compiled[name], tmp_path, scaled(name, table, runs, 0.029))
    c_error, _ = vamodel.compare(name, run, table)
    assert c_error == pytest.approx(0.029, rel=1e-3, abs=0)


@pytest.mark.parametrize("vdd", [1.08, 1.32])
def test_varbank_lin_model_follows_the_rail_corners(vdd, table, compiled, tmp_path):
    run = vamodel.simulate("varbank_lin", compiled["varbank_lin"], tmp_path, vdd=vdd)
    assert vamodel.check_capacitance(vamodel.GRID, run["c_1g"], table["varbank_lin"][vdd]["c_1g"]) <= vamodel.C_LIMIT
