"""Shared sizings"""

import pytest

from tupcml import ROOT, sizer
from tupcml import levels as kit


@pytest.fixture(scope="session")
def devices():
    return kit.Devices()


@pytest.fixture(scope="session")
def sizings(devices):
    """One sizing of each committed configuration, made on first use and shared by every test."""
    found = {}

    def sized(design):
        if design not in found:
            print(f"sizing configs/{design}.toml")
            engine = sizer.Sizer(sizer.load_config(ROOT / "configs" / f"{design}.toml"), devices)
            found[design] = engine, engine.size()
        return found[design]

    return sized
