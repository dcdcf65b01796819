"""The untimed copy of the kit's cell models (flow/cell_models.py) on synthetic cells."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import cell_models  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_specify_removed_and_delayed_nets_driven():
    text = cell_models.untimed((CASES / "cells_a.v").read_text())
    assert "specify" not in text and "$setuphold" not in text
    assert "assign delayed_D = D;" in text
    assert "assign delayed_CLK = CLK;" in text
    assert "ihp_dff (Q, notifier, delayed_CLK, delayed_D);" in text


def test_unclosed_specify_fails():
    with pytest.raises(ValueError):
        cell_models.untimed((CASES / "cells_b.v").read_text())
