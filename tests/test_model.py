"""Tests of the model's parameter fit (model/fit.py), its agreement figure (model/agree.py) and the
model itself (model/stim_channel.sv in Icarus), on the synthetic records of tests/cases/model_*
(written by tests/cases/make_model_cases.py, with the answers stated there).
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NUMBER = re.compile(r"^([A-Za-z_]\w*) = ([-+0-9.eE]+)$")


def run(script, *args):
    done = subprocess.run([sys.executable, str(ROOT / "model" / script), *map(str, args)],
                          capture_output=True, text=True, timeout=60)
    figures = {m[1]: float(m[2]) for m in map(NUMBER.match, done.stdout.splitlines()) if m}
    return done, figures


def read_parameters(path):
    values, points = {}, {"hi": [], "lo": []}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0].startswith("point_"):
            points[words[0][-2:]].append(tuple(map(float, words[1:])))
        else:
            values[words[0]] = float(words[1])
    return values, points


# fit

def test_fit_known_answers(tmp_path):
    out = tmp_path / "params.txt"
    done, figures = run("fit.py", CASES / "model_a", "--vddl", "1.2", "--out", out)
    assert done.returncode == 0, done.stderr
    values, points = read_parameters(out)
    assert values["gain_hi"] == pytest.approx(100e-6, rel=1e-9, abs=0)
    assert values["offset_hi"] == pytest.approx(20e-9, rel=1e-6, abs=0)
    assert values["izero_hi"] == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert values["gain_lo"] == pytest.approx(25e-6, rel=1e-9, abs=0)
    assert values["offset_lo"] == pytest.approx(-10e-9, rel=1e-6, abs=0)
    assert values["izero_lo"] == pytest.approx(0.2e-9, rel=1e-6, abs=0)
    assert values["v_ref_hi"] == pytest.approx(1.0) and values["v_ref_lo"] == pytest.approx(0.25)
    assert values["r_short"] == pytest.approx(400, rel=1e-9, abs=0)
    assert values["rt"] == 10e3 and values["cdl"] == 20e-9 and values["rf"] == 10e6
    # INL only where the records put it, conductance 5 nS and 0.1 nS per volt of input
    inl_hi = {round(v, 3): inl for v, inl, _ in points["hi"]}
    assert inl_hi[0.05] == pytest.approx(30e-9, rel=1e-6, abs=0) and abs(inl_hi[0.5]) < 1e-15
    assert {round(v, 3): inl for v, inl, _ in points["lo"]}[0.025] == pytest.approx(-8e-9, rel=1e-6, abs=0)
    assert points["hi"][-1][2] == pytest.approx(5e-9, rel=1e-6, abs=0) and points["lo"][-1][2] == pytest.approx(0.1e-9, rel=1e-6, abs=0)
    assert points["hi"][0][0] == pytest.approx(0.025) and len(points["hi"]) == 40
    # edges, each with its own value and sign
    expected = {"hi": (10, -5, 5.25, 4), "lo": (-0.5, 1.25, -1.5, -0.5)}
    for suffix, charges in expected.items():
        for key, charge in zip(("q_cath_on", "q_cath_off", "q_anod_on", "q_anod_off"), charges):
            assert values[f"{key}_{suffix}"] == pytest.approx(charge * 1e-12, rel=1e-9, abs=0), (key, suffix)
            assert figures[f"{key}_{suffix}_pc"] == pytest.approx(charge, abs=1e-5)
    assert values["i_edge_hi"] == pytest.approx(99.5e-6, rel=1e-9, abs=0) and values["i_edge_lo"] == pytest.approx(25e-6, rel=1e-9, abs=0)
    assert figures["gain_hi_ua_v"] == pytest.approx(100) and figures["offset_lo_na"] == pytest.approx(-10)


@pytest.mark.parametrize("case, message", [
    ("model_d", "not a number"),
    ("model_e", "missing"),
    ("model_f", "the grid needs"),
    ("model_g", "no falling crossing"),
])
def test_fit_bad_records_fail(tmp_path, case, message):
    out = tmp_path / "params.txt"
    done, figures = run("fit.py", CASES / case, "--vddl", "1.2", "--out", out)
    assert done.returncode != 0 and message in done.stderr
    assert not out.exists() and not figures


# agreement

def test_agree_known_answers():
    done, figures = run("agree.py", CASES / "model_b", "--vddl", "1.08", "--model", CASES / "model_b" / "model.log")
    assert done.returncode == 0, done.stderr
    # 100 uA range: the cathodic phase is the worse (1 % against 0.5 %); 25 uA range: the anodic
    # (1.5 % against 0.3 %)
    assert figures["err_hi_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["err_lo_pct"] == pytest.approx(1.5, abs=1e-6)
    assert figures["q_cath_hi_nc"] == pytest.approx(2.0, abs=1e-6) and figures["q_anod_hi_nc"] == pytest.approx(1.98, abs=1e-6)
    assert figures["q_cath_lo_nc"] == pytest.approx(0.5, abs=1e-6) and figures["q_anod_lo_nc"] == pytest.approx(0.4975, abs=1e-6)
    assert figures["imbalance_hi_pct"] == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("folder, log, message", [
    ("model_c", "model_b/model.log", "does not run cathodic, then anodic"),
    ("model_b", "model_b/model_garbled.log", "not a number"),
    ("model_b", "model_b/absent.log", "missing"),
    ("model_a", "model_b/model.log", "pulse.txt: missing"),
])
def test_agree_bad_inputs_fail(folder, log, message):
    done, figures = run("agree.py", CASES / folder, "--vddl", "1.2", "--model", CASES / log)
    assert done.returncode != 0 and message in done.stderr
    assert "err_hi_pct" not in figures and "err_lo_pct" not in figures


# the model in Icarus

@pytest.fixture(scope="module")
def pulse_tb(tmp_path_factory):
    vvp = tmp_path_factory.mktemp("icarus") / "pulse_tb.vvp"
    sources = [ROOT / "model" / name for name in ("pulse_tb.sv", "phase_charge.sv", "stim_channel.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "pulse_tb", "-o", str(vvp), *map(str, sources),
                    str(ROOT / "rtl" / "stim_seq.sv")], check=True, timeout=60)
    return vvp


def simulate(vvp, params):
    done = subprocess.run(["vvp", "-n", str(vvp), f"+stim_params={params}"], capture_output=True, text=True, timeout=60)
    figures = {m[1]: float(m[2]) for m in map(NUMBER.match, done.stdout.splitlines()) if m}
    return done, figures


def reference_pulse(values, point, suffix):
    """The windowed charges of one full-scale pulse, by small explicit steps of the electrode's
    equations: 1 us all off, 100 us cathodic, 10 us gap, 100 us anodic, 1 us all off."""
    rt, cdl, rf = values["rt"], values["cdl"], values["rf"]
    vin, inl, g = point
    current = values[f"gain_{suffix}"] * vin + values[f"offset_{suffix}"] + inl
    amp = (current + g * values[f"v_ref_{suffix}"]) / (1 + g * rt)
    scale = amp / values[f"i_edge_{suffix}"]
    k = g / (1 + g * rt)
    v = q = 0.0
    charges = []
    plan = [(1e-6, 0, 0, 0), (100e-6, -amp, k, values[f"q_cath_on_{suffix}"]), (5e-6, 0, 0, values[f"q_cath_off_{suffix}"]),
            (5e-6, 0, 0, None), (100e-6, amp, k, values[f"q_anod_on_{suffix}"]), (1e-6, 0, 0, values[f"q_anod_off_{suffix}"])]
    for length, j, kk, jump in plan:
        if jump is None:
            charges.append(q)
        elif jump:
            q += jump * scale
            v += jump * scale / cdl
        steps = int(round(length / 1e-9))
        for _ in range(steps):
            i = j - kk * v
            v_half = v + (i - v / rf) / cdl * 0.5e-9
            i_half = j - kk * v_half
            q += i_half * 1e-9
            v += (i_half - v_half / rf) / cdl * 1e-9
    return charges[0], q - charges[0], v


def test_model_known_pulse(tmp_path, pulse_tb):
    params = tmp_path / "params.txt"
    done, _ = run("fit.py", CASES / "model_a", "--vddl", "1.2", "--out", params)
    assert done.returncode == 0, done.stderr
    done, figures = simulate(pulse_tb, params)
    assert done.returncode == 0, done.stdout + done.stderr
    values, points = read_parameters(params)
    for suffix in ("hi", "lo"):
        q_cath, q_anod, v_short = reference_pulse(values, points[suffix][-1], suffix)
        assert figures[f"model_q_cath_{suffix}"] == pytest.approx(q_cath, rel=1e-6, abs=0), suffix
        assert figures[f"model_q_anod_{suffix}"] == pytest.approx(q_anod, rel=1e-6, abs=0), suffix
        assert figures[f"model_vdl_end_{suffix}"] == pytest.approx(v_short, rel=1e-5, abs=0), suffix
        decay = math.exp(-500e-6 * (1 / (values["rt"] + 2 * values["r_short"]) + 1 / values["rf"]) / values["cdl"])
        assert figures[f"model_vres_{suffix}"] == pytest.approx(v_short * decay, rel=1e-5, abs=0), suffix
    # about -10 nC and +10 nC on the 100 uA range, a quarter on the 25 uA range
    assert figures["model_q_cath_hi"] == pytest.approx(-10.0e-9, rel=2e-3, abs=0)
    assert figures["model_q_anod_lo"] == pytest.approx(2.5e-9, rel=2e-3, abs=0)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("r_short ", "# r_short "), "lacks values"),
    (lambda text: text + "gain_lo 2.5e-05\n", "given twice"),
    (lambda text: re.sub(r"(?m)^(offset_hi \S+)", r"\1x", text), "not a number"),
    (lambda text: text.replace("cdl 2.000000000e-08", "cdl 2.000000000e-08 1"), "unreadable line"),
    (lambda text: re.sub(r"(?m)^point_hi 0\.050000", "point_hi 0.010000", text), "out of order"),
])
def test_model_bad_parameters_fail(tmp_path, pulse_tb, edit, message):
    params = tmp_path / "params.txt"
    done, _ = run("fit.py", CASES / "model_a", "--vddl", "1.2", "--out", params)
    assert done.returncode == 0
    params.write_text(edit(params.read_text()))
    done, figures = simulate(pulse_tb, params)
    assert done.returncode != 0 and message in done.stdout + done.stderr
    assert "model_q_cath_hi" not in figures


def test_model_without_parameter_file_fails(pulse_tb, tmp_path):
    done, figures = simulate(pulse_tb, tmp_path / "absent.txt")
    assert done.returncode != 0 and "cannot open" in done.stdout + done.stderr and not figures


# the sweep's and the frame's figures

def test_linearity_known_answers():
    done, figures = run("summary.py", "linearity", CASES / "model_sweep_a.txt")
    assert done.returncode == 0, done.stderr
    full = 255e-11 + 1e-14
    # 100 uA range: the worst INL is the negative one at code 50; 25 uA range: the positive one
    # at code 100
    assert figures["inl_hi_lsb"] == pytest.approx(-0.7, abs=1e-5) and figures["inl_hi_code"] == 50
    assert figures["inl_lo_lsb"] == pytest.approx(0.9, abs=1e-5) and figures["inl_lo_code"] == 100
    assert figures["inl_hi_pct"] == pytest.approx(-100 * 0.7e-11 / full, abs=1e-5)
    assert figures["inl_lo_pct"] == pytest.approx(100 * 0.9e-11 / full, abs=1e-5)
    assert abs(figures["dnl_hi_lsb"]) == pytest.approx(0.7, abs=1e-5) and figures["dnl_hi_code"] in (49, 50)
    assert abs(figures["dnl_lo_lsb"]) == pytest.approx(0.9, abs=1e-5) and figures["dnl_lo_code"] in (99, 100)
    assert figures["lsb_hi_pc"] == pytest.approx(10, abs=1e-4) and figures["fs_lo_nc"] == pytest.approx(full * 1e9, abs=1e-5)
    assert figures["imbalance_hi_worst_pct"] == pytest.approx(0.004, abs=1e-6) and figures["imbalance_hi_worst_code"] == 7
    assert figures["imbalance_lo_worst_pct"] == pytest.approx(0.002, abs=1e-6) and figures["imbalance_lo_worst_code"] == 200


@pytest.mark.parametrize("case, message", [
    ("model_sweep_b.txt", "needs codes 0 to N-1"),
    ("model_sweep_c.txt", "not a number"),
    ("model_sweep_absent.txt", "missing"),
])
def test_linearity_bad_records_fail(case, message):
    done, figures = run("summary.py", "linearity", CASES / case)
    assert done.returncode != 0 and message in done.stderr and not figures


def test_frame_known_answers(tmp_path):
    table = tmp_path / "table.txt"
    done, figures = run("summary.py", "frame", CASES / "model_frame_a.txt", "--table", table)
    assert done.returncode == 0, done.stderr
    assert figures["channels"] == 4
    assert figures["imbalance_worst_pct"] == pytest.approx(0.03, abs=1e-6)
    assert (figures["imbalance_worst_row"], figures["imbalance_worst_column"]) == (0, 1)
    assert figures["imbalance_mean_pct"] == pytest.approx((0.01 + 0.03 + 0.02 + 0.001) / 4, abs=1e-6)
    assert figures["imbalance_worst_pc"] == pytest.approx(1.5, abs=1e-5)
    # the residual's magnitude: the negative -0.2 mV is the worst
    assert figures["v_end_worst_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["v_end_mean_mv"] == pytest.approx(0.0875, abs=1e-6)
    lines = table.read_text().splitlines()
    assert len(lines) == 5 and lines[2].split()[5] == "0.030000"


def test_frame_duplicate_channel_fails(tmp_path):
    table = tmp_path / "table.txt"
    done, figures = run("summary.py", "frame", CASES / "model_frame_b.txt", "--table", table)
    assert done.returncode != 0 and "given twice" in done.stderr
    assert not figures and not table.exists()
