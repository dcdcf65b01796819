"""Tests of the sequencer's testbench (tb/run_seq.sh, tb/stim_seq_tb.sv) on known charges.

tests/cases/seq_charge_source.sv stands in for the channel model with an ideal current whose
scales come from a parameter file, so each pulse's charges are known: vin x full scale x 100 us,
10 nC on the 100 uA range and 2.5 nC on the 25 uA range at vin = 1.0 V. Missing or garbled
inputs must stop the run without a figure.
"""

import os
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
PULSE = re.compile(r"^pulse (\d+): range (\d), cathodic ([-0-9.]+) nC, anodic ([-0-9.]+) nC, "
                   r"imbalance ([0-9.]+) %$")
FIGURE = re.compile(r"^(failures|reset_unknown) = (\d+)$")


def run(model="seq_charge_source.sv", params="seq_params_balanced.txt"):
    """Run the bench with a test model and parameter file; return (exit code, figures, pulses, log)."""
    with tempfile.TemporaryDirectory() as folder:
        env = os.environ | {"SIGNOFF_DIR": folder, "SEQ_MODEL": str(CASES / model),
                            "SEQ_PARAMS": str(CASES / params)}
        done = subprocess.run(["tb/run_seq.sh"], cwd=ROOT, env=env, capture_output=True, text=True,
                              timeout=300)
    lines = done.stdout.split("\n")
    figures = {m[1]: int(m[2]) for m in map(FIGURE.match, lines) if m}
    pulses = [(int(m[2]), float(m[3]), float(m[4]), float(m[5])) for m in map(PULSE.match, lines) if m]
    return done.returncode, figures, pulses, done.stdout + done.stderr


def test_balanced_pulses_pass():
    code, figures, pulses, log = run()
    assert code == 0, log
    assert figures == {"failures": 0, "reset_unknown": 0}
    assert len(pulses) >= 20
    assert {r for r, *_ in pulses} == {0, 1}
    for range_q, cathodic, anodic, imbalance in pulses:
        charge = 10.0 if range_q else 2.5
        assert cathodic == pytest.approx(-charge, abs=1e-4)
        assert anodic == pytest.approx(charge, abs=1e-4)
        assert imbalance == pytest.approx(0.0, abs=1e-4)


@pytest.mark.parametrize("params", ["seq_params_anodic_high.txt", "seq_params_anodic_low.txt"])
def test_imbalance_either_way(params):
    code, figures, pulses, log = run(params=params)
    assert code == 0, log
    assert figures["failures"] == 0
    assert pulses
    for _, _, _, imbalance in pulses:
        assert imbalance == pytest.approx(0.4, abs=1e-4)


def test_imbalance_over_limit_fails_each_pulse():
    code, figures, pulses, log = run(params="seq_params_unbalanced.txt")
    assert code == 0, log
    assert pulses and all(i == pytest.approx(0.8, abs=1e-4) for *_, i in pulses)
    assert figures["failures"] == len(pulses)
    assert log.count("limit 0.5 %") == len(pulses)


def test_half_charge_fails_each_pulse():
    code, figures, pulses, log = run(params="seq_params_half.txt")
    assert code == 0, log
    assert figures["failures"] == len(pulses)
    assert log.count("expected 10.0000 nC") + log.count("expected 2.5000 nC") == len(pulses)


def test_swapped_sign_fails_each_pulse():
    code, figures, pulses, log = run(params="seq_params_swapped.txt")
    assert code == 0, log
    assert not pulses
    completed = int(re.search(r"pulses (\d+) complete", log)[1])
    assert completed >= 20
    assert figures["failures"] == completed
    assert log.count("expected negative then positive") == completed


@pytest.mark.parametrize("model, params", [
    ("no_such_model.sv", "seq_params_balanced.txt"),
    ("seq_charge_source.sv", "no_such_params.txt"),
    ("seq_channel_garbled.sv", "seq_params_balanced.txt"),
    ("seq_channel_stops.sv", "seq_params_balanced.txt"),
])
def test_broken_input_fails(model, params):
    code, figures, _, log = run(model, params)
    assert code != 0, log
    assert "failures" not in figures
