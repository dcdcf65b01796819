"""Tests of the project's own measurements (benches/inc/*_measure.inc) on synthetic records.

Each case in tests/cases/ is run through ngspice; its figures are compared with answers worked
out here independently, from the case's own PWL breakpoints and the definitions of the
specification (section 3). Garbled records must fail, not print figures.
"""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def run(name):
    """Run a case in an empty folder with an empty HOME (no start-up file); return (figures, log)."""
    with tempfile.TemporaryDirectory() as folder:
        env = {k: v for k, v in os.environ.items() if not k.startswith("SPICE")} | {"HOME": folder}
        done = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    figures = {}
    for line in log.split("\n"):
        match = NUMBER.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures, log


def pwl(name, source):
    """The breakpoints (t, value) of a PWL source line of a case, parsed from the case file."""
    text = (CASES / name).read_text()
    line = re.search(rf"(?im)^{source}\s.*PWL\(([^)]*)\)", text)[1]
    scale = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "": 1.0}
    words = [float(w[:-1]) * scale[w[-1]] if w[-1] in "unm" else float(w) for w in line.split()]
    return list(zip(words[0::2], words[1::2]))


def value(points, t):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1] if t > points[-1][0] else points[0][1]


def integral(points, a, b):
    """Exact integral of a piecewise-linear record from a to b."""
    cuts = sorted({a, b, *(t for t, _ in points if a < t < b)})
    return sum((value(points, t0) + value(points, t1)) / 2 * (t1 - t0) for t0, t1 in zip(cuts, cuts[1:]))


def crossing(points, level, rising, after=0.0):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t1 > after and v0 != v1 and min(v0, v1) <= level <= max(v0, v1) and (v1 > v0) == rising:
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    raise ValueError("no crossing")


def expected_pulse(name):
    """The pulse figures by the specification's definitions, from the case's breakpoints."""
    half = 0.6
    short, nch, pch, cur = (pwl(name, s) for s in ("VSHORT", "VNCH", "VPCH", "ITIS"))
    sh_end = crossing(short, half, False, 300e-6)
    c_start, c_end = crossing(nch, half, True, 300e-6), crossing(nch, half, False, 300e-6)
    a_start, a_end = crossing(pch, half, True, 300e-6), crossing(pch, half, False, 300e-6)
    sh_begin = crossing(short, half, True, a_end)
    mid = (c_end + a_start) / 2
    qc, qa = integral(cur, sh_end, mid), integral(cur, mid, sh_begin)
    droop = max(100 * abs(value(cur, s + 10e-6) - value(cur, e - 1e-6)) / abs(value(cur, s + 10e-6))
                for s, e in ((c_start, c_end), (a_start, a_end)))
    return {"q_cath_nc": abs(qc) * 1e9, "q_anod_nc": abs(qa) * 1e9, "imbalance_pct": 100 * abs(qc + qa) / abs(qc),
            "droop_pct": droop, "gap_us": (a_start - c_end) * 1e6}


@pytest.mark.parametrize("name, rise_us, residual_mv, function_ok", [
    ("pulse_a.sp", 1.5, 1.5, 1),   # the cathodic phase settles slowly, the anodic one droops
    ("pulse_b.sp", 3.0, 0.8, 1),   # swapped: the anodic phase settles slowly, the cathodic one droops
    ("pulse_d.sp", 0.0, 0.0, 0),   # a 12 us gap: the function fails, the figures stand
])
def test_pulse_known_answers(name, rise_us, residual_mv, function_ok):
    figures, log = run(name)
    want = expected_pulse(name)
    for key in ("q_cath_nc", "q_anod_nc", "droop_pct", "gap_us"):
        assert figures[key] == pytest.approx(want[key], rel=2e-3, abs=2e-3), key
    assert figures["imbalance_pct"] == pytest.approx(want["imbalance_pct"], rel=1e-2, abs=2e-3)
    assert figures["rise_us"] == pytest.approx(rise_us, abs=0.02)
    assert figures["residual_mv"] == pytest.approx(residual_mv, abs=1e-6)
    assert figures["function_ok"] == function_ok
    assert figures["cath_us"] == pytest.approx(100, abs=0.01) and figures["anod_us"] == pytest.approx(100, abs=0.01)


def test_pulse_worst_phase_in_both_orders():
    a, _ = run("pulse_a.sp")
    b, _ = run("pulse_b.sp")
    assert a["droop_pct"] == pytest.approx(1.0, abs=0.01) and b["droop_pct"] == pytest.approx(2.0, abs=0.01)
    assert a["rise_us"] < b["rise_us"]
    # the larger charge is cathodic in A and anodic in B: imbalance is a magnitude in both
    assert a["q_cath_nc"] > a["q_anod_nc"] and b["q_anod_nc"] > b["q_cath_nc"]
    assert a["imbalance_pct"] > 0 and b["imbalance_pct"] > 0


def test_pulse_garbled_record_fails():
    figures, log = run("pulse_c.sp")
    assert "failed" in log
    for key in ("imbalance_pct", "function_ok", "q_anod_nc", "residual_mv"):
        assert key not in figures


@pytest.mark.parametrize("name, inl, fs", [("inl_a.sp", 1.0, 100e-6), ("inl_b.sp", 2.0, 25e-6)])
def test_inl_known_answers(name, inl, fs):
    figures, _ = run(name)
    assert figures["inl"] == pytest.approx(inl, rel=1e-3)
    assert figures["fs"] == pytest.approx(fs, rel=1e-6)


def test_inl_garbled_input_fails():
    figures, log = run("inl_c.sp")
    assert "inl" not in figures and "invalid" in log


def test_loop_known_margin():
    # a factor of 2 in T moves ugf by more than 40 %, a swapped sign moves pm by 180 deg
    figures, _ = run("loop_a.sp")
    p1, p2, a0 = 100.0, 1e6, 1e4
    f = 1e5
    for _ in range(100):  # solve |T(f)| = 1 by Newton steps on the log of the gain
        gain = a0 / math.sqrt((1 + (f / p1) ** 2) * (1 + (f / p2) ** 2))
        f *= gain ** 0.5
    pm = 180 - math.degrees(math.atan(f / p1)) - math.degrees(math.atan(f / p2))
    assert figures["ugf"] == pytest.approx(f / 1e6, rel=5e-3)
    assert figures["pm"] == pytest.approx(pm, abs=0.3)


def test_loop_without_crossover_fails():
    figures, log = run("loop_b.sp")
    assert "pm" not in figures and "failed" in log


def test_loop_missing_node_fails():
    figures, log = run("loop_c.sp")
    assert "pm" not in figures and "ugf" not in figures
    assert "xpix.sense" in log and "failed" in log


def test_copy_known_answers():
    figures, _ = run("copy_a.sp")
    assert figures["copy2"] == pytest.approx(1.98, abs=1e-4)
    assert figures["copy10"] == pytest.approx(1.10, abs=1e-4)
    assert figures["copy100"] == pytest.approx(0.02, abs=1e-6)
    assert figures["izero"] == pytest.approx(20e-9, rel=1e-6)


def test_copy_sign_follows_the_order_of_the_currents():
    a, _ = run("copy_a.sp")
    b, _ = run("copy_b.sp")
    # the sink copies long in A and short in B: 2 uA against 2.0396 uA at 2 % of full scale
    assert b["copy2"] == pytest.approx(100 * (2e-6 / 2.0396e-6 - 1), abs=1e-3)
    assert a["copy2"] > 0 > b["copy2"] and a["copy100"] > 0 > b["copy100"]
    assert b["izero"] == 0


def test_copy_garbled_input_fails():
    figures, log = run("copy_c.sp")
    assert "failed" in log
    for key in ("copy2", "copy10", "copy100", "izero"):
        assert key not in figures


@pytest.mark.parametrize("name, ivddh", [("power_up_a.sp", 100.0), ("power_up_b.sp", None)])
def test_power_up_known_answers_worst_in_both_orders(name, ivddh):
    figures, _ = run(name)
    # A has the worst tissue current cathodic, the worst N gate on nchh and P drive on pref;
    # B has each on the other side: the figure is the same magnitude in both orders
    assert figures["i_tissue_max_ua"] == pytest.approx(3.0, rel=1e-3)
    assert figures["n_gate_max_v"] == pytest.approx(0.3, rel=1e-3)  # the 1 V spike after the window is left out
    assert figures["p_drive_max_v"] == pytest.approx(0.7, rel=1e-3)
    assert figures["dl_1ms_mv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["shorting_on"] == 1
    assert figures["busy_hold_us"] == pytest.approx(501.0, abs=0.5)
    assert figures["vddl_release_v"] == pytest.approx(1.08, rel=1e-3)
    assert figures["vddh_release_v"] == pytest.approx(3.3, rel=1e-3)
    if ivddh is None:
        assert "ivddh_vddl_absent_ua" not in figures
    else:
        assert figures["ivddh_vddl_absent_ua"] == pytest.approx(ivddh, rel=1e-3)


def test_power_up_garbled_record_fails():
    figures, log = run("power_up_c.sp")
    assert "failed" in log
    assert "busy_hold_us" not in figures


@pytest.mark.parametrize("name, want", [
    # A stops high, low, then at VDDL/2 from low; B at VDDL/2 from high, then high, then low. The
    # peak while running is timer B's in A's first run and timer A's in B's third.
    ("wdog_a.sp", {"trip_high_us": 5.0, "trip_low_us": 4.0, "trip_mid_us": 3.0, "release_high_ns": 20.0,
                   "release_low_ns": 12.0, "trip_level_high_pct": 50.0, "trip_level_low_pct": 45.0,
                   "trip_level_mid_pct": 55.0, "timer_peak_pct": 7.5, "clkok_falls": 3, "running_ua": 0.5,
                   "stopped_high_ua": 0.2, "stopped_low_ua": 0.1, "stopped_mid_ua": 10.0}),
    ("wdog_b.sp", {"trip_high_us": 3.0, "trip_low_us": 6.0, "trip_mid_us": 2.0, "release_high_ns": 15.0,
                   "release_low_ns": 30.0, "trip_level_high_pct": 45.0, "trip_level_low_pct": 60.0,
                   "trip_level_mid_pct": 40.0, "timer_peak_pct": 8.0, "clkok_falls": 3, "running_ua": 0.4,
                   "stopped_high_ua": 0.3, "stopped_low_ua": 0.6, "stopped_mid_ua": 12.0}),
])
def test_wdog_known_answers_in_both_orders(name, want):
    figures, _ = run(name)
    for key, value in want.items():
        assert figures[key] == pytest.approx(value, rel=1e-3, abs=1e-3), key


@pytest.mark.parametrize("name", [
    "wdog_c.sp",  # two stops high, one at VDDL/2, none low
    "wdog_d.sp",  # one stop high and one low, none between the rails
])
def test_wdog_stops_not_one_at_each_level_fail(name):
    figures, log = run(name)
    assert "failed" in log
    for key in ("trip_high_us", "trip_low_us", "trip_mid_us", "release_high_ns", "stopped_mid_ua",
                "clkok_falls"):
        assert key not in figures


@pytest.mark.parametrize("name, want", [
    # A: stopped high mid-cathodic, the shorting gate settles last, no phase after the return;
    # B: stopped low mid-anodic, an N gate settles last, and a phase runs after the return
    ("clock_stop_a.sp", {"i_at_stop_ua": -100.0, "safe_us": 5.0, "dl_stop_mv": -300.0, "dl_500us_mv": -40.0,
                         "dl_restart_mv": -5.0, "q_after_restart_nc": 0.02, "q_dl_restart_nc": 0.1,
                         "no_phase_after_restart": 1, "safe_held": 1, "busy_held": 1, "bridge_idle": 1}),
    ("clock_stop_b.sp", {"i_at_stop_ua": 100.0, "safe_us": 8.0, "dl_stop_mv": -250.0, "dl_500us_mv": -30.0,
                         "dl_restart_mv": -4.0, "q_after_restart_nc": -5.0, "q_dl_restart_nc": 0.08,
                         "no_phase_after_restart": 0, "safe_held": 0, "busy_held": 1, "bridge_idle": 0}),
    # D: falls from high to VDDL/2 mid-anodic, where VDDL/2 cannot mark the edges; no phase after
    ("clock_stop_d.sp", {"i_at_stop_ua": 80.0, "safe_us": 6.0, "dl_stop_mv": 250.0, "dl_500us_mv": 30.0,
                         "dl_restart_mv": 4.0, "q_after_restart_nc": -0.015, "q_dl_restart_nc": 0.08,
                         "no_phase_after_restart": 1, "safe_held": 1, "busy_held": 1, "bridge_idle": 1}),
])
def test_clock_stop_known_answers_in_both_orders(name, want):
    figures, _ = run(name)
    for key, value in want.items():
        assert figures[key] == pytest.approx(value, rel=1e-3, abs=2e-3), key


def test_clock_stop_without_shorting_fails():
    figures, log = run("clock_stop_c.sp")
    assert "failed" in log
    for key in ("safe_us", "dl_500us_mv", "q_after_restart_nc", "i_at_stop_ua"):
        assert key not in figures


def vin_move(points, start, stop):
    """Largest move of a piecewise-linear record from its value at start, over start to stop."""
    times = [start, stop, *(t for t, _ in points if start < t < stop)]
    return max(abs(value(points, t) - value(points, start)) for t in times)


def expected_wake(name, t_h=4e-6):
    """Worst woken-pulse figures by their definitions, from the case's breakpoints."""
    t_w, t_c, t_a = 1.5e-6, 7e-6, 25e-6
    t_s = t_h + 100e-9
    worst = {"wake_margin": 0.0, "wake_deficit_pc": 0.0, "vin_err_mv": 0.0, "vin_inject_mv": 0.0}
    if t_h > t_w:
        worst["vin_charge_pc"] = 0.0
    for k in ("X1", "X2"):
        woken, awake = pwl(name, f"ITW{k}"), pwl(name, f"ITA{k}")
        deficit = 1e12 * (abs(integral(awake, t_c, t_c + 20e-6)) - abs(integral(woken, t_c, t_c + 20e-6)))
        limit = max(1e12 * 0.005 * abs(value(awake, t_c + 19e-6)) * 100e-6, 0.5)
        vin = pwl(name, f"VVW{k}")
        worst["wake_margin"] = max(worst["wake_margin"], abs(deficit) / limit)
        worst["wake_deficit_pc"] = max(worst["wake_deficit_pc"], abs(deficit))
        worst["vin_err_mv"] = max(worst["vin_err_mv"], 1e3 * vin_move(vin, t_s, t_a))
        worst["vin_inject_mv"] = max(worst["vin_inject_mv"], 1e3 * abs(value(vin, t_s) - value(vin, t_h)))
        if t_h > t_w:
            pin = 1e12 * abs(integral(pwl(name, f"IP{k}"), t_w, t_h))
            worst["vin_charge_pc"] = max(worst["vin_charge_pc"], pin)
    return worst


@pytest.mark.parametrize("name", ["wake_a.sp", "wake_b.sp"])
def test_wake_known_answers_in_either_order(name):
    figures, _ = run(name)
    for key, answer in expected_wake(name).items():
        assert figures[key] == pytest.approx(answer, rel=1e-3), key
    # each worst comes from a different case: margin and VIN's move from x2, the deficit and the
    # switch's step from x1; VIN's move leaves out the step, the move before HOLD and after 25 us
    assert figures["wake_margin"] == pytest.approx(0.5, rel=1e-3)
    assert figures["wake_deficit_pc"] == pytest.approx(20.0, rel=1e-3)
    assert figures["vin_charge_pc"] == pytest.approx(0.3, rel=1e-3)
    assert figures["vin_err_mv"] == pytest.approx(0.7, rel=1e-3)
    assert figures["vin_inject_mv"] == pytest.approx(0.3, rel=1e-3)
    assert figures["err_x1"] == pytest.approx(0.4, rel=1e-3)
    assert figures["err_awake_x1"] == pytest.approx(0.1, rel=1e-3)


def test_wake_garbled_input_fails():
    figures, log = run("wake_c.sp")
    for key in ("wake_margin", "wake_deficit_pc", "vin_charge_pc", "vin_err_mv", "vin_inject_mv"):
        assert key not in figures
    assert "margin_x1" in figures


def test_wake_hold_before_wake_has_no_pin_charge():
    figures, log = run("wake_d.sp")
    assert "vin_charge_pc" not in figures
    assert "no pin charge" in log
    for key, answer in expected_wake("wake_d.sp", t_h=1e-6).items():
        assert figures[key] == pytest.approx(answer, abs=1e-6), key
    assert figures["vin_err_mv"] == pytest.approx(3.0, rel=1e-3)


BIAS_LINES = ("vbp", "vcp", "vcn", "vbps", "vns")


def expected_array(name):
    """Each pixel's figures and the bias lines' excursions by their definitions, from the case's breakpoints."""
    half = 0.6
    short, nch, pch, wake = (pwl(name, s) for s in ("VSHORT", "VNCH", "VPCH", "VWAKE"))
    sh_end, c_start = crossing(short, half, False, 300e-6), crossing(nch, half, True, 300e-6)
    c_end, a_start = crossing(nch, half, False, 300e-6), crossing(pch, half, True, 300e-6)
    a_end = crossing(pch, half, False, 300e-6)
    sh_begin = crossing(short, half, True, a_end)
    t_wake = crossing(wake, half, True, 300e-6)
    mid = (c_end + a_start) / 2
    want = {"cathodic_us": 1e6 * (c_start - t_wake), "shorting_us": 1e6 * (sh_begin - t_wake)}
    for k in (1, 2):
        cur = pwl(name, f"ITIS{k}")
        qc, qa = integral(cur, sh_end, mid), integral(cur, mid, sh_begin)
        want[f"imbalance_pct_{k}"] = 100 * abs(qc + qa) / abs(qc)
        want[f"net_pc_{k}"] = 1e12 * (qc + qa)
    for line in BIAS_LINES:
        points = pwl(name, f"V{line.upper()}")
        level = value(points, t_wake - 1e-6)
        inside = [(abs(v - level), t) for t, v in points if t_wake <= t <= sh_begin + 30e-6]
        worst, at = max(inside)
        want[f"{line}_dev_mv"] = 1000 * worst
        want[f"{line}_dev_us"] = 1e6 * (at - t_wake)
    return want


@pytest.mark.parametrize("name, residual, current, rise", [
    ("array_a.sp", (1.5, 0.8), (0.3, 0.5), (1.5, 3.0)),
    ("array_b.sp", (0.8, 1.5), (0.5, 0.3), (3.0, 1.5)),   # the pixels' records swapped
])
def test_array_known_answers(name, residual, current, rise):
    figures, _ = run(name)
    for key, answer in expected_array(name).items():
        assert figures[key] == pytest.approx(answer, rel=1e-3), key
    for k in (1, 2):
        assert figures[f"residual_mv_{k}"] == pytest.approx(residual[k - 1], rel=1e-6)
        assert figures[f"pixel_ua_{k}"] == pytest.approx(current[k - 1], rel=1e-3)
        assert figures[f"rise_us_{k}"] == pytest.approx(rise[k - 1], abs=0.02)
    assert figures["row_ua"] == pytest.approx(15.0, rel=1e-3)
    assert figures["pixels_ua"] == pytest.approx(0.8, rel=1e-3)


def test_array_worst_in_both_orders():
    a, _ = run("array_a.sp")
    b, _ = run("array_b.sp")
    # the worst pixel is pixel 1 for the residual and pixel 2 for the current and the rise in A,
    # the other way round in B; each bias line's worst step is of the other sign in B, at
    # another time, by the same amount
    for figures in (a, b):
        assert figures["residual_max_mv"] == pytest.approx(1.5, rel=1e-6)
        assert figures["pixel_max_ua"] == pytest.approx(0.5, rel=1e-3)
        assert figures["rise_max_us"] == pytest.approx(3.0, abs=0.02)
        assert figures["vbp_dev_mv"] == pytest.approx(12.0, rel=1e-3)
        assert figures["vcp_dev_mv"] == pytest.approx(7.0, rel=1e-3)
        assert figures["vcn_dev_mv"] == pytest.approx(15.0, rel=1e-3)
        assert figures["vbps_dev_mv"] == pytest.approx(8.0, rel=1e-3)
        assert figures["vns_dev_mv"] == pytest.approx(1.0, rel=1e-3)
    # WAKE crosses half VDDL at 380.005 us
    assert a["vbp_dev_us"] == pytest.approx(1.995, abs=1e-3) and b["vbp_dev_us"] == pytest.approx(84.995, abs=1e-3)
    assert a["vcn_dev_us"] == pytest.approx(249.995, abs=1e-3) and b["vcn_dev_us"] == pytest.approx(22.995, abs=1e-3)
    assert a["net_pc_1"] == pytest.approx(-70.0, rel=1e-3) and a["net_pc_2"] == pytest.approx(67.0, rel=1e-3)
    assert b["net_pc_2"] == pytest.approx(-70.0, rel=1e-3) and b["net_pc_1"] == pytest.approx(67.0, rel=1e-3)
    assert a["imbalance_pct_1"] == pytest.approx(0.7021, rel=1e-3) and a["imbalance_pct_2"] == pytest.approx(1.34, rel=1e-3)


def test_array_garbled_record_fails():
    figures, log = run("array_c.sp")
    assert "invalid" in log
    # pixel 2 has no double layer, and VCN is missing
    for key in ("imbalance_pct_2", "residual_mv_2", "rise_us_2", "net_pc_2", "pixel_ua_2",
                "pixels_ua", "pixel_max_ua", "residual_max_mv", "rise_max_us", "vcn_dev_mv", "vcn_dev_us"):
        assert key not in figures
    assert figures["residual_mv_1"] == pytest.approx(1.5, rel=1e-6)
    assert figures["row_ua"] == pytest.approx(15.0, rel=1e-3)
    assert figures["vbp_dev_mv"] == pytest.approx(12.0, rel=1e-3)
    assert figures["vns_dev_mv"] == pytest.approx(1.0, rel=1e-3)
