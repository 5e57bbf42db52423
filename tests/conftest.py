# ----------------------------------------------------------------------------
# conftest.py : shared fixtures of the test suites
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from tank import pdk, varbank

CASES      = Path(__file__).resolve().parent / "cases"
INITIAL    = CASES / "record_initial.toml"
NINE_UNITS = CASES / "record_nine_units.toml"


def draw(record, names):
    """The named cells drawn from one record: {name: (layout, bank)}."""
    pdk.load()
    return {name: varbank.layout_cell(record, name) for name in names}


# ----------------------------------------------------------------------------
# Committed record
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def record():
    return varbank.read_record()


@pytest.fixture(scope="session")
def banks(record):
    """Every cell drawn once from the committed record."""
    return draw(record, varbank.CELLS)


# ----------------------------------------------------------------------------
# Fixed cases
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session")
def initial_text():
    return INITIAL.read_text()


@pytest.fixture(scope="session")
def initial():
    """The initial record of six equal units, kept as a test input."""
    return varbank.read_record(INITIAL)


@pytest.fixture(scope="session")
def initial_banks(initial):
    return draw(initial, ["varbank_lin", "varbank_rival"])


@pytest.fixture
def edited(tmp_path, initial_text):
    """Writes the initial record with one edit and gives its path.

    The edit's pattern must match, so that a test whose pattern no longer
    finds its text fails instead of reading the record unedited."""
    def edit(pattern, replacement):
        text, count = re.subn(pattern, replacement, initial_text, count=1)
        assert count == 1, pattern
        path = tmp_path / "varbank.toml"
        path.write_text(text)
        return path
    return edit


@pytest.fixture(scope="session")
def nine_units():
    """A record as the sizing code wrote it, with shared taps and nine offset units."""
    return varbank.read_record(NINE_UNITS)


@pytest.fixture(scope="session")
def nine_unit_banks(nine_units):
    return draw(nine_units, ["varbank_lin", "varbank_rival"])
