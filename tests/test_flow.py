"""The flow's figures read from synthetic records (tests/cases/flow_*)."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_route_violations_counted():
    assert figures.violations(CASES / "flow_route_a.json") == 3


@pytest.mark.parametrize("name", ["flow_route_b.json", "flow_route_c.json", "no_such_file.json"])
def test_route_record_missing_or_garbled(name):
    with pytest.raises((ValueError, OSError)):
        figures.violations(CASES / name)


def test_slack_is_the_worse_of_setup_and_hold():
    # hold is the worse one in a, printed after setup; in b it is negative and printed first
    assert figures.worst_slack(CASES / "flow_slack_a.log", "slow") == pytest.approx(0.399)
    assert figures.worst_slack(CASES / "flow_slack_b.log", "fast") == pytest.approx(-0.25)


def test_slack_of_another_corner_is_not_read():
    with pytest.raises(ValueError):
        figures.worst_slack(CASES / "flow_slack_a.log", "fast")


@pytest.mark.parametrize("name", ["flow_slack_c.log", "flow_slack_d.log"])
def test_slack_missing_or_untimed(name):
    corner = "slow" if name.endswith("c.log") else "fast"
    with pytest.raises(ValueError):
        figures.worst_slack(CASES / name, corner)
