import os
from pathlib import Path

import pytest

from span import library, rules

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def rule_table():
    return rules.load(ROOT / "tech" / "sg13g2.rds")


@pytest.fixture(scope="session")
def lib():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    return library.load(ROOT / "tech" / "library.toml")
