import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spicerun  # noqa: E402


# signoff's environment for a command bench, with the kit's cells left out
@pytest.fixture
def signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(spicerun, "kit_cells", lambda: ".include cells_of_the_kit.spice")
    return tmp_path
