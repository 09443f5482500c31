"""Known answers of the timing bench's replay deck and capture search (bench/timing.py) on waveforms
and runs built here. No simulation runs."""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import spice  # noqa: E402
import timing  # noqa: E402


def pwl_points(text: str) -> np.ndarray:
    body = text[text.index("pwl(time,") + len("pwl(time,"):text.rindex(")")]
    vals = [float(x) for x in re.split(r"[,\s]+", body.replace("\n+", " ")) if x]
    return np.array(vals).reshape(-1, 2)


def test_pwl_source_replays_later():
    """A recorded waveform replayed 33.5 ps later: held at its first value from 0, every point moved
    by the shift, repeated time points dropped; unshifted it starts at its own first point, and 2 ps
    earlier at the value it had at 2 ps."""
    t = np.array([0.0, 1e-12, 1e-12, 3e-12, 4e-12])
    v = np.array([0.1, 0.2, 0.25, 0.3, 0.4])
    text = timing.pwl_source("Br_ck6d", "ck6d", t, v, 33.5e-12)
    assert text.startswith("Br_ck6d ck6d 0 V = pwl(time,")
    pts = pwl_points(text)
    assert pts[0].tolist() == [0.0, 0.1]
    assert np.allclose(pts[1:, 0], np.array([0.0, 1e-12, 3e-12, 4e-12]) + 33.5e-12, atol=1e-19)
    assert pts[1:, 1].tolist() == [0.1, 0.2, 0.3, 0.4]
    flat = pwl_points(timing.pwl_source("Br_x", "x", t, v, 0.0))
    assert flat[:, 0].tolist() == [0.0, 1e-12, 3e-12, 4e-12]
    early = pwl_points(timing.pwl_source("Br_x", "x", t, v, -2e-12))
    assert np.allclose(early, [[0.0, 0.25], [1e-12, 0.3], [2e-12, 0.4]], atol=1e-19)


def test_replay_nodesets_keep_the_replayed_parts():
    """The whole deck's operating point, cut to the replay deck: the 4:2 stage, retimer, predrivers
    (out of tx_out) and their nets; the clock front, the slices and the source-driven nets left."""
    ns = "\n".join([
        ".nodeset v(x4_e.xa) = 0.7", ".nodeset v(xrt.ce_p) = 0.5", ".nodeset v(ep) = 0.7",
        ".nodeset v(main_e_p) = 0.6", ".nodeset v(xout.xpd_me.a1p) = 0.4",
        ".nodeset v(xout.me_p) = 0.45",
        ".nodeset v(xout.xs_m.t) = 0.1", ".nodeset v(xck.ckb) = 0.3", ".nodeset v(ckr_p) = 0.5",
        ".nodeset v(ck6d) = 0.0", ".nodeset v(nb_rt) = 0.35", "* comment"])
    out = timing.replay_nodesets(ns).split("\n")
    assert out[:-1] == [".nodeset v(x4_e.xa) = 0.7", ".nodeset v(xrt.ce_p) = 0.5",
                        ".nodeset v(ep) = 0.7", ".nodeset v(main_e_p) = 0.6",
                        ".nodeset v(xpd_me.a1p) = 0.4", ".nodeset v(me_p) = 0.45"]


def point(d: float, ok: bool, base: int | None, phase=(40.0, 43.0), replay=True) -> timing.Point:
    p = timing.Point(d)
    p.ok, p.base, p.phase, p.replay = ok, base, phase, replay
    return p


def test_check_replay_holds_the_inputs_and_the_outcome():
    """A replay run must see the whole run's E/O crossings within REPLAY_TOL_PS and the same
    outcome (pass or fail, and the latency)."""
    ref = point(0.0, True, 2, replay=False)
    ref.full = True
    timing.check_replay(point(0.0, True, 2, (40.1, 42.9)), ref)
    with pytest.raises(spice.SimError, match="E/O cross"):
        timing.check_replay(point(0.0, True, 2, (40.0, 43.5)), ref)
    with pytest.raises(spice.SimError, match="replay deck fails"):
        timing.check_replay(point(0.0, False, None), ref)
    with pytest.raises(spice.SimError, match="latency"):
        timing.check_replay(point(0.0, True, 1), ref)


def window_runs(late: float, early: float, per: float = 80.0):
    """Runs of a capture that fails for added delays in (late, early) and passes one period later
    beyond it (base 2 below, 1 above)."""
    def run_many(ds):
        out = []
        for d in ds:
            if d <= late:
                out.append(point(d, True, 2))
            elif d < early:
                out.append(point(d, False, None))
            else:
                out.append(point(d, True, 1))
        return out
    return run_many


def test_search_brackets_the_edge_that_sets_the_margin():
    """A window from 33.2 to 37.0 ps of added delay: the late figure is a passing delay within 1 ps
    below 33.2 and the early one 80 minus a passing delay at or above 37.0."""
    run_many = window_runs(33.2, 37.0)
    p0 = run_many([0.0])[0]
    late, early, pts, ps = timing.search(run_many, p0, timing.predict_window((39.7, 43.4)))
    assert 33.2 - timing.RES_PS < late <= 33.2
    assert early <= 80 - 37.0
    assert ps is p0 and all(pts[d].d_ps == d for d in pts)


def test_search_finds_a_window_the_prediction_missed():
    """A window 30 ps past the predicted one (the capture pair on its clock's other phase): the
    first probes both pass with d = 0's latency, the span above them is halved until a run fails,
    and the early edge, which sets the margin, is bracketed within 1 ps in at most ten runs."""
    calls = []
    inner = window_runs(66.0, 72.3)

    def run_many(ds):
        calls.extend(ds)
        return inner(ds)

    p0 = inner([0.0])[0]
    late, early, pts, _ = timing.search(run_many, p0, timing.predict_window((39.8, 43.7)))
    assert 80 - 72.3 - timing.RES_PS < early <= 80 - 72.3
    assert late <= 66.0 and min(late, early) == early
    assert len(calls) <= 10


def test_search_centres_a_missed_window_on_a_failing_d0():
    """d = 0 fails, and the window (from 79.6 ps to 4.5 ps one period later) lies far from the
    predicted one: the first probes go to either side of d = 0, both figures come out negative, and
    the early one, which sets the margin, lies within 1 ps of its edge after at most eight runs."""
    calls = []

    def run_many(ds):
        calls.extend(ds)
        return [point(d, True, 2) if 4.5 <= d <= 79.6 else point(d, False, None) for d in ds]

    p0 = point(0.0, False, None)
    late, early, pts, ps = timing.search(run_many, p0, timing.predict_window((27.6, 30.6)))
    assert early < late <= -0.4
    assert -4.5 - timing.RES_PS < early <= -4.5
    assert ps.d_ps == -early and len(calls) <= 8
