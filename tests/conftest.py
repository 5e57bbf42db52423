# ----------------------------------------------------------------------------
# conftest.py : shared fixtures of the test suites
# ----------------------------------------------------------------------------

import pytest

from tank import pdk, varbank


@pytest.fixture(scope="session")
def record():
    return varbank.read_record()


@pytest.fixture(scope="session")
def banks(record):
    """The three cells drawn once from the committed record: {name: (layout, bank)}."""
    pdk.load()
    return {name: varbank.layout_cell(record, name) for name in varbank.CELLS}
