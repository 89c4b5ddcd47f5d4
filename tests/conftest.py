# Shared test fixtures

import klayout.db as db
import pytest


@pytest.fixture
def layout():
    result = db.Layout()
    result.dbu = 0.001
    return result


@pytest.fixture
def cache(tmp_path):
    return tmp_path / "devices"
