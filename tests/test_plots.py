"""The datasheet plots' readers on synthetic records (tests/cases/plot_*)."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))
import plot_datasheet  # noqa: E402
from records import RecordError  # noqa: E402  (model/, on the path plot_datasheet set)

CASES = ROOT / "tests" / "cases"


def test_wrdata_columns_read_by_name():
    columns = plot_datasheet.read_columns(CASES / "plot_wrdata_a.txt", ["vdl", "time", "i(vit)"])
    assert columns["time"] == [0.0, 1e-6]
    assert columns["i(vit)"] == [1e-6, 3e-6]
    assert columns["vdl"] == [-2e-3, -4e-3]


@pytest.mark.parametrize("name", ["plot_wrdata_b.txt", "no_such_file.txt"])
def test_wrdata_short_line_or_missing_file_fails(name):
    with pytest.raises(RecordError):
        plot_datasheet.read_columns(CASES / name, ["time", "i(vit)", "vdl"])


def test_values_read_by_row_and_corner():
    values = plot_datasheet.read_rows(CASES / "plot_values_a.csv", ["imbalance_hi"])
    assert values[("imbalance_hi", "slow")] == pytest.approx(0.0020)
    assert values[("imbalance_hi", "fast")] == pytest.approx(0.0005)


def test_values_missing_corner_fails():
    with pytest.raises(ValueError):
        plot_datasheet.read_rows(CASES / "plot_values_a.csv", ["imbalance_hi", "imbalance_lo"])
