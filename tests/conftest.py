"""Fixtures that several test files share: the spec file of ccc_lna and its committed design file."""

import json
from pathlib import Path

import pytest

from violet_match import spec as spec_reader

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def spec():
    return spec_reader.load(ROOT / "specs" / "ccc_lna.toml")


@pytest.fixture(scope="module")
def design():
    return json.loads((ROOT / "designs" / "ccc_lna.json").read_text())
