"""Known-answer tests of the peak-distortion model's equations (model/pdm.py).

Synthetic pulses with known cursors stand in for the transistor runs: each cursor held for one UI
around its sample time (a staircase with 0.5 ps steps between levels), so the worst-case eye of
equation (4) is the same at every phase of the middle of the UI and is known by hand. No simulation
runs here.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfc

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))            # first: `model` is the package, not bench/model.py
from model import pdm  # noqa: E402
import measure  # noqa: E402

UI = pdm.UI
T0 = 500e-12          # the even cursor, from the period start


def shape(cursors: dict, shift: float = 0.0, scale: float = 1.0, span: float = 2e-9):
    """(tau0, values on pdm.DT) of a pulse: cursor k (V) held from T0 + shift + (k - 1/2) UI to
    T0 + shift + (k + 1/2) UI, one grid step between levels, 0 elsewhere."""
    tau0 = 0.0
    g = tau0 + np.arange(int(span / pdm.DT)) * pdm.DT
    kx, ky = [], []
    for k in sorted(cursors):
        a = T0 + shift + (k - 0.5) * UI
        kx += [a, a + pdm.DT, a + UI, a + UI + pdm.DT]
        ky += [0.0, cursors[k], cursors[k], 0.0]
    # adjacent cursors share their boundary: keep the later level from each boundary on
    v = np.zeros_like(g)
    for i in range(0, len(kx), 4):
        v += np.interp(g, kx[i:i + 4], ky[i:i + 4], left=0.0, right=0.0)
    return tau0, scale * v


MAIN = {-1: -5e-3, 0: 100e-3, 1: 20e-3}


def model(post_gain: float = 0.0, **over) -> pdm.Model:
    """Main cursors -5, 100, 20 mV; post (its run code 10) a copy of main one UI later times
    -post_gain; pre zero."""
    zero = (0.0, np.zeros(int(2e-9 / pdm.DT)))
    pulses = {"main_e": shape(MAIN), "main_o": shape(MAIN, UI),
              # each stream's pulse is timed from its own period's start: the odd-slot streams one UI
              # after the even-slot ones; an even bit's post rides post_o of its period, an odd
              # bit's post rides post_e of the next period (equation 2)
              "post_o": shape(MAIN, UI, -post_gain), "post_e": shape(MAIN, 0.0, -post_gain),
              "pre_e": zero, "pre_o": zero}
    kw = dict(pulses=pulses, v0=-0.5 * 0.115 * (1 - post_gain), run_codes={"main": 40, "pre": 5, "post": 10},
              dac={"main": ([0, 63], [0.0, 6.3]), "pre": ([0, 15], [0.0, 1.5]),
                   "post": ([0, 31], [0.0, 3.1])},
              duty_codes=[-64, 0, 63], duty_vals=[40.0, 45.0, 55.0], cmp_offset_pct=0.0,
              dcc_tau_s=1e-9, droop_mv=10.0, sens_ps_per_mv=0.1,
              presets=[{"main": 40, "pre": 5, "post": 10}, {"main": 40, "pre": 5, "post": 5}],
              nominal_index=0)
    kw.update(over)
    return pdm.Model(**kw)


def test_known_cursors_give_known_eye():
    # 100 - |-5| - |20| = 75 mV; equations (2) and (4), both parities
    m = model()
    assert m.score(40, 5, 10) == pytest.approx(75.0, abs=0.05)


def test_post_tap_equalises_by_delivered_current():
    # post = -0.2 x main one UI later: cursors -5, 100 + 1, 20 - 20, 0 - 4 -> 101 - 9 = 92 mV
    m = model(post_gain=0.2)
    assert m.score(40, 5, 10) == pytest.approx(92.0, abs=0.05)
    # post code 5 delivers half the current of code 10 (equation 1): -5, 100.5, 10, -2 -> 83.5 mV
    assert m.score(40, 5, 5) == pytest.approx(83.5, abs=0.05)
    # main scales too: main code 20 delivers half of code 40
    assert m.scale("main", 20) == pytest.approx(0.5)


def test_q_at_1e12():
    assert pdm.Q_BER == pytest.approx(7.0345, abs=1e-3)
    assert 0.5 * erfc(pdm.Q_BER / math.sqrt(2)) == pytest.approx(1e-12, rel=1e-6)


def test_dual_dirac_width_and_bathtub():
    w = pdm.dual_dirac_width(30e-12, 2e-12, 0.3e-12)
    assert w == pytest.approx(30e-12 - 2e-12 - 2 * 7.0345 * 0.3e-12, abs=1e-15)
    # the bathtub crosses 1e-12 where the width puts its edge
    xl, xr = 0.0, 30e-12
    edge = xl + 1e-12 + pdm.Q_BER * 0.3e-12
    assert pdm.bathtub_ber(edge, xl, xr, 2e-12, 0.3e-12) == pytest.approx(1e-12, rel=1e-3)
    assert pdm.dual_dirac_width(5e-12, 2e-12, 0.3e-12) == 0.0


def test_budget_adds_up_to_one_ui():
    m = model(post_gain=0.2)
    b = m.budget(40, 5, 10)
    total = (b["isi_ps"] + b["noise_width_ps"] + b["duty_ps"] + b["supply_ps"] + b["rj_ps"]
             + b["eye_width_ui"] * UI * 1e12)
    assert total == pytest.approx(40.0, abs=1e-6)
    assert b["supply_ps"] == pytest.approx(1.0)            # 10 mV x 0.1 ps/mV
    assert b["noise_mv"] == pytest.approx(2 * 7.0345, abs=1e-3)
    # duty: the loop ends between codes 0 (45 %) and 63 (55 %) when interpolated: the flip is at
    # code 31/32 where the modelled duty is 49.92 / 50.08 %: 2 x 0.08 % x 80 ps
    lo, hi = m.loop_end()
    assert (lo, hi) == (31, 32)
    assert b["duty_ps"] == pytest.approx(2 * max(abs(m.duty_pct(31) - 50), abs(m.duty_pct(32) - 50))
                                         / 100 * 80, abs=1e-9)


def test_dcc_up_follows_duty_and_offset():
    m = model()
    assert m.dcc_up(0) == 0 and m.dcc_up(63) == 1
    assert m.duty_pct(-64) == pytest.approx(40.0) and m.duty_pct(70) > 55.0
    m2 = model(cmp_offset_pct=5.0)          # the comparator reads 5 % high: flips near code 0
    assert m2.dcc_up(1) == 1 and m2.dcc_up(-1) == 0


def test_save_load_round_trip(tmp_path):
    m = model(post_gain=0.2)
    f = tmp_path / "m.json"
    m.save(f)
    assert f.stat().st_size < 200_000
    m2 = pdm.Model.load(f)
    assert m2.score(40, 5, 10) == pytest.approx(m.score(40, 5, 10), abs=0.05)
    assert m2.dcc_up(63) == 1 and m2.dcc_tau_s == pytest.approx(1e-9)


def test_pattern_eye_is_no_worse_than_peak_distortion():
    m = model(post_gain=0.2)
    e = m.pattern_eye(measure.prbs7(160), 40, 5, 10)
    assert e["errors"] == 0
    assert e["height_mv"] >= m.score(40, 5, 10) - 0.1
    assert e["height_mv"] <= 101.0 + 0.1


def test_flat_input_fails():
    flat = (0.0, np.zeros(4000))
    m = model()
    with pytest.raises(pdm.ModelError, match="flat"):
        model(pulses={**{s: m.pulses[s] for s in pdm.STREAMS}, "main_e": flat})


def test_nan_input_fails():
    m = model()
    bad = (0.0, np.full(4000, np.nan))
    with pytest.raises(pdm.ModelError):
        model(pulses={**{s: m.pulses[s] for s in pdm.STREAMS}, "post_o": bad})


def test_garbled_file_fails(tmp_path):
    m = model()
    f = tmp_path / "m.json"
    m.save(f)
    text = f.read_text()
    (tmp_path / "cut.json").write_text(text[: len(text) // 2])
    with pytest.raises(pdm.ModelError):
        pdm.Model.load(tmp_path / "cut.json")
    d = json.loads(text)
    del d["pulses"]["main_o"]
    (tmp_path / "missing.json").write_text(json.dumps(d))
    with pytest.raises(pdm.ModelError):
        pdm.Model.load(tmp_path / "missing.json")
    with pytest.raises(pdm.ModelError):
        pdm.Model.load(tmp_path / "none.json")


def test_committed_stand_in_model_loads():
    """tests/cases/model_tt.json (the rtl bench's stand-in model) loads and scores every preset."""
    f = ROOT / "tests" / "cases" / "model_tt.json"
    m = pdm.Model.load(f)
    s = [m.score(**p) for p in m.presets]
    assert len(s) == len(m.presets) and all(np.isfinite(s))
    assert m.dcc_up(-64) == 0 and m.dcc_up(63) == 1
