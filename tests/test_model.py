"""Tests of the model's parameter fit (model/fit.py), its agreement figure (model/agree.py) and the
model itself (model/stim_channel.sv in Icarus), on the synthetic records of tests/cases/model_*
(written by tests/cases/make_model_cases.py, with the answers stated there).
"""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import tomllib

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
    # full scale 100.02 uA over 24.99 uA, where the gains alone give 4
    assert figures["fs_hi_ua"] == pytest.approx(100.02, abs=1e-5) and figures["fs_lo_ua"] == pytest.approx(24.99, abs=1e-5)
    assert figures["model_ratio"] == pytest.approx(100.02 / 24.99, abs=2e-6)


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


def edit_record(folder, name, edit):
    path = folder / "dc" / name
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:2] + [edit(line) for line in lines[2:]]) + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "dc" / "dc_lo.txt").unlink(), "missing"),
    (lambda folder: edit_record(folder, "dc_lo.txt", lambda line: line.replace("e-05", "e-0S", 1)), "not a number"),
    (lambda folder: edit_record(folder, "dc_hi.txt", lambda line: " ".join(line.split()[:3])), "fields"),
    # 25 uA range shifted down by 30 uA: the gain still rises, the full scale is negative
    (lambda folder: edit_record(folder, "dc_lo.txt", lambda line: " ".join(
        line.split()[:3] + [f"{float(line.split()[3]) - 30e-6:.12e}"])), "not positive"),
])
def test_fit_ratio_bad_records_fail(tmp_path, damage, message):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "model_a", folder)
    damage(folder)
    out = tmp_path / "params.txt"
    done, figures = run("fit.py", folder, "--vddl", "1.2", "--out", out)
    assert done.returncode != 0 and message in done.stderr, done.stderr
    assert "model_ratio" not in figures and not out.exists()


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


def test_model_asleep_carries_nothing(tmp_path):
    params = tmp_path / "params.txt"
    done, _ = run("fit.py", CASES / "model_a", "--vddl", "1.2", "--out", params)
    assert done.returncode == 0, done.stderr
    vvp = tmp_path / "wake_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_wake_tb", "-o", str(vvp),
                    str(CASES / "model_wake_tb.sv"), str(ROOT / "model" / "stim_channel.sv")], check=True, timeout=60)
    done, figures = simulate(vvp, params)
    assert done.returncode == 0, done.stdout + done.stderr
    # awake: about -100 uA, so about -100 pC from 19 us to sleep at 20 us; asleep: no current and
    # the charge held; woken: the current back
    assert figures["i_19us"] == pytest.approx(-100e-6, rel=0.02, abs=0)
    assert figures["q_21us"] - figures["q_19us"] == pytest.approx(figures["i_19us"] * 1e-6, rel=0.01, abs=0)
    assert figures["i_21us"] == 0 and figures["i_39us"] == 0
    assert figures["q_39us"] == figures["q_21us"]
    assert figures["i_41us"] == pytest.approx(figures["i_19us"], rel=0.01, abs=0)


# the channel netlist of the model bench (benches/model/channel.py)

def gather(top, netlist, out):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model" / "channel.py"), str(top), str(netlist), str(out)],
                          capture_output=True, text=True, timeout=60)


def subckts(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]


@pytest.fixture
def split_channel(tmp_path):
    """A channel split into a row and a pixel, whose leaves the netlist defines."""
    spice = tmp_path / "spice"
    spice.mkdir()
    (spice / "stim_channel.spice").write_text(
        ".include stim_row.spice\n.include stim_pixel.spice\n.subckt stim_channel A B WAKE\n"
        "xrow A B stim_row\nxpixel A B WAKE stim_pixel\n.ends stim_channel\n")
    (spice / "stim_row.spice").write_text(
        ".include stim_bias.spice\n.include stim_lvlshift.spice\n.subckt stim_row A B\n"
        "xbias A B stim_bias\nxls A B stim_lvlshift\n.ends stim_row\n")
    (spice / "stim_pixel.spice").write_text(
        ".include stim_core.spice\n.INCLUDE 'stim_short.spice'\n.include stim_bias.spice\n"
        ".subckt stim_pixel A B WAKE\nxcore A B WAKE stim_core\nxshort A B stim_short\n.ends stim_pixel\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} A B\n.ends {cell}\n"
                               for cell in ("stim_core", "stim_bias", "stim_lvlshift", "STIM_SHORT")))
    return spice, netlist


def test_channel_levels_gathered(tmp_path, split_channel):
    spice, netlist = split_channel
    out = tmp_path / "channel.spice"
    done = gather(spice / "stim_channel.spice", netlist, out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert sorted(subckts(text)) == ["stim_channel", "stim_pixel", "stim_row"]
    assert ".include" not in text.lower()
    assert "xrow A B stim_row" in text and "xshort A B stim_short" in text


@pytest.mark.parametrize("damage, message", [
    (lambda spice: (spice / "stim_row.spice").unlink(), "stim_row.spice, which is not found"),
    (lambda spice: (spice / "stim_pixel.spice").write_text(
        ".include stim_sleep.spice\n" + (spice / "stim_pixel.spice").read_text()), "stim_sleep.spice, which is not found"),
    (lambda spice: (spice / "stim_row.spice").write_text(
        ".include ../stim_row.spice\n" + (spice / "stim_row.spice").read_text()), "not a project netlist"),
    (lambda spice: (spice / "stim_channel.spice").write_text(
        (spice / "stim_channel.spice").read_text().replace("stim_channel A", "stim_chan A")), "does not define stim_channel"),
])
def test_channel_broken_netlist_fails(tmp_path, split_channel, damage, message):
    spice, netlist = split_channel
    damage(spice)
    out = tmp_path / "channel.spice"
    done = gather(spice / "stim_channel.spice", netlist, out)
    assert done.returncode != 0 and message in done.stderr, done.stderr
    assert not out.exists()


def test_channel_without_netlist_fails(tmp_path, split_channel):
    spice, _ = split_channel
    done = gather(spice / "stim_channel.spice", tmp_path / "absent.spice", tmp_path / "channel.spice")
    assert done.returncode != 0 and "missing" in done.stderr and not (tmp_path / "channel.spice").exists()


def test_project_channel_gathers_with_the_bench_cells(tmp_path):
    """The project's own stim_channel.spice with the model bench's cell list of signoff/stim.toml:
    every level it includes is found, and no listed cell is copied from its schematic."""
    config = tomllib.loads((ROOT / "signoff" / "stim.toml").read_text())
    cells = next(bench["cell"] for bench in config["bench"] if bench["name"] == "model")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} A\n.ends {cell}\n" for cell in cells))
    out = tmp_path / "channel.spice"
    done = gather(ROOT / "spice" / "stim_channel.spice", netlist, out)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "stim_channel" in subckts(text) and not set(subckts(text)) & set(cells)
    assert ".include" not in text.lower()



# the model bench's runs (benches/model.sh), with a stand-in for ngspice

STAND_IN = """import os, pathlib, sys
name = pathlib.Path.cwd().name
pathlib.Path("../calls").open("a").write(name + "\\n")
if name == os.environ["STAND_IN_FAILS"]:
    sys.stdout.write(os.environ["STAND_IN_LOG"])
    sys.exit(int(os.environ["STAND_IN_CODE"]))
"""


def bench(tmp_path, fails, log, code):
    tools = tmp_path / "tools"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text(f"#!{sys.executable}\n{STAND_IN}")
    ngspice.chmod(0o755)
    config = tomllib.loads((ROOT / "signoff" / "stim.toml").read_text())
    cells = next(bench["cell"] for bench in config["bench"] if bench["name"] == "model")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} A\n.ends {cell}\n" for cell in cells))
    (tmp_path / "header.spice").write_text("* skew\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    environment = {"PATH": f"{tools}:/usr/bin:/bin", "HOME": str(tmp_path), "PDK_ROOT": str(tmp_path),
                   "SIGNOFF_DIR": str(run_folder), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "skew", "SIGNOFF_VDDL": "1.08",
                   "STAND_IN_FAILS": fails, "STAND_IN_LOG": log, "STAND_IN_CODE": str(code)}
    done = subprocess.run(["bash", str(ROOT / "benches" / "model.sh")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    calls = (run_folder / "calls").read_text().split() if (run_folder / "calls").exists() else []
    return done, calls


OP_FAILED = "Error: Transient op failed, timestep too small"
RHS_INVALID = 'Error: RHS "v(e) - v(ref)" invalid'


@pytest.mark.parametrize("log, first", [
    (f"Note: Transient op started\n{OP_FAILED}\n\ntran simulation(s) aborted\n{RHS_INVALID}\n", OP_FAILED),
    (f"{RHS_INVALID}\n{OP_FAILED}\n", RHS_INVALID),
])
def test_bench_stops_at_a_failed_run_and_names_its_first_error(tmp_path, log, first):
    done, calls = bench(tmp_path, "edge_lo", log, 1)
    assert done.returncode != 0
    assert done.stderr.splitlines()[-1] == f"model: ngspice failed in edge_lo: {first}", done.stderr
    assert calls == ["dc", "edge_hi", "edge_lo"]
    assert "model_ratio" not in done.stdout


def test_bench_fails_on_an_aborted_run_that_exits_zero(tmp_path):
    done, calls = bench(tmp_path, "pulse_hi", 'Note: Transient op started\ndoAnalyses: TRAN:  Timestep too small; '
                        'trouble with node "ibias"\ntran simulation(s) aborted\n', 0)
    assert done.returncode != 0
    assert done.stderr.splitlines()[-1] == ('model: ngspice failed in pulse_hi: doAnalyses: TRAN:  Timestep too small; '
                                            'trouble with node "ibias"'), done.stderr
    assert calls == ["dc", "edge_hi", "edge_lo", "pulse_hi"]


def test_bench_without_records_prints_no_figure(tmp_path):
    done, calls = bench(tmp_path, "none", "", 0)
    assert done.returncode != 0 and "missing" in done.stderr, done.stderr
    assert calls == ["dc", "edge_hi", "edge_lo", "pulse_hi", "pulse_lo"]
    assert " = " not in done.stdout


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
