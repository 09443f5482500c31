"""bench/rxtrain.py on synthetic receiver models: rx_logic in Icarus under cocotb, no ngspice.

The far-end pulses are one-UI steps of cursor and post-cursors with Gaussian edges, as in
tests/test_rx_model.py; every CTLE code is a flat gain, highest at code 13 (an eye of 55 mV and 0.69
UI at the samplers' offsets); the PI tables carry a small INL and the edge chain 3 ps of skew; the
samplers a few mV of offset.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))            # first: `model` is the package, not bench/model.py
from model import pdm, rx  # noqa: E402
import rxtrain  # noqa: E402

UI, T, DT = pdm.UI, pdm.T, pdm.DT
T0 = 500e-12
SIGMA = 10e-12
SPAN = 3e-9
BEST = 13


def tx_model(cursors) -> pdm.Model:
    """cursors[k] held for one UI from T0 + (k - 1/2) UI."""
    def box(t, a, b):
        return ndtr((t - a) / SIGMA) - ndtr((t - b) / SIGMA)

    def pulse(t, shift=0.0):
        c = T0 + shift
        return sum(v * box(t, c + (k - 0.5) * UI, c + (k + 0.5) * UI)
                   for k, v in enumerate(cursors))

    g = np.arange(int(SPAN / DT)) * DT
    zero = (0.0, np.zeros(g.size))
    return pdm.Model(pulses={"main_e": (0.0, pulse(g)), "main_o": (0.0, pulse(g, UI)),
                             "pre_e": zero, "pre_o": zero, "post_e": zero, "post_o": zero},
                     v0=-sum(cursors) / 2, run_codes={"main": 40, "pre": 5, "post": 10},
                     dac={"main": ([0, 63], [0.0, 6.3]), "pre": ([0, 15], [0.0, 1.5]),
                          "post": ([0, 31], [0.0, 3.1])},
                     duty_codes=[-64, 63], duty_vals=[45.0, 55.0], cmp_offset_pct=0.0,
                     dcc_tau_s=1e-9, droop_mv=10.0, sens_ps_per_mv=0.1,
                     presets=[{"main": 40, "pre": 5, "post": 10}], nominal_index=0,
                     meta={"corner": "tt"})


def receiver(cursors=(0.100, 0.040, 0.015), offsets=(2e-3, -3e-3, 1e-3, -2e-3)) -> rx.RxModel:
    f = 200e6 * np.arange(1, 2001)
    gain = {c: 1.0 + 0.6 * np.exp(-((c - BEST) / 7.0) ** 2) for c in range(32)}
    ctle = rx.Ctle.from_dict({"format": "sprtx-ctle-1", "corner": "tt", "f_hz": f.tolist(),
                              "codes": {str(c): {"re": [g] * f.size, "im": [0.0] * f.size}
                                        for c, g in gain.items()}})
    k = np.arange(64)
    data = k * T / 64 + 0.5e-12 * np.sin(2 * np.pi * k / 32)
    edge = (k * T / 64 + 3e-12 - 0.4e-12 * np.sin(2 * np.pi * k / 32)) % T
    pi = rx.PhaseTable.from_dict({"format": "sprtx-pi-1", "corner": "tt", "period_s": T,
                                  "data_s": data.tolist(), "edge_s": edge.tolist()})
    return rx.RxModel(tx=tx_model(cursors), tx_preset={"main": 40, "pre": 5, "post": 10},
                      ctle=ctle, pi=pi, rx_clock_s=31e-12, tx_ck12_s=4e-12,
                      sampler_offset_v=list(offsets))


@pytest.fixture(scope="module")
def model():
    return receiver()


def test_training_reaches_mission(model, tmp_path):
    r = rxtrain.train_rx(model, tmp_path)
    assert r["state"] == "MISSION" and r["error_code"] == 0
    assert r["chk_locked"] and r["chk_errors"] == 0
    # the harness answers from the model as saved (pdm's file resamples the pulses)
    saved = rx.RxModel.load(tmp_path / "model" / "rx.json")
    want = {c: min(4095, round(10 * max(s, 0.0))) for c, s in saved.scores().items()}
    assert r["scores"] == [[c, want[c]] for c in range(32)]
    assert r["ctle"] == saved.best_code()[0] == BEST
    assert (r["edge_code"] - r["data_code"] - 16 - r["offset"]) % 64 in (63, 0, 1)
    # the trained data code inside the eye at the samplers' offsets, with the row's margin
    assert model.phase_margin(BEST, r["data_code"], at_offset=True) >= 0.2
    assert len(r["data_trace"]) > 1000 and r["cpu_s"] > 0


def test_closed_eye_ends_in_error(tmp_path):
    closed = receiver(cursors=(0.100, 0.060, 0.050))        # 110 mV of ISI on 100 mV
    assert max(closed.scores().values()) < 0
    r = rxtrain.train_rx(closed, tmp_path)
    assert r["state"] == "ERROR" and r["error_code"] == 2       # every score 0: flat
    assert all(s == 0 for _, s in r["scores"])


def test_samplers_beyond_the_signal_end_in_error(tmp_path):
    r = rxtrain.train_rx(receiver(offsets=(0.5, 0.5, 0.5, 0.5)), tmp_path)
    assert r["state"] == "ERROR" and r["error_code"] == 3       # no transitions in CDR


def test_cdr_rows(model, tmp_path):
    rows = rxtrain.cdr_rows(model, tmp_path)
    d = rows["details"]
    assert d["lock_cases"] == 48
    assert rows["lock_failures"] == 0, d["lock_misses"]
    assert rows["slips"] == 0, d["track"]
    tracks = [c["track"] for c in d["cases"] if "track" in c]
    assert len(tracks) == 2 and all(t["bits"] >= 100000 for t in tracks)


def test_run_that_cannot_start_raises(tmp_path):
    with pytest.raises(rxtrain.TrainError):
        rxtrain.train_rx(tmp_path / "none.json", tmp_path)
    short = receiver()
    short.ctle.response.pop(31)
    with pytest.raises(rxtrain.TrainError, match="0..31"):
        rxtrain.cdr_rows(short, tmp_path)
