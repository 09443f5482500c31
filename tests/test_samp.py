"""Known-answer tests of the sampler bench's measurements (bench/samp.py) on synthetic waveforms,
and of the cell file's form. No simulation runs here.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import mismatch  # noqa: E402
import samp  # noqa: E402

VDD = 0.7
DT = 0.25e-12
PORTS = ["inp", "inn", "ck", "q", "qb", "vdd", "vss"]
HEADER_PARAMS = {"vdd", "rfac", "cfac", "wire", "wire_out", "cnet", "cdfin", "cgfin", "sigvt"}


# ---- SYNTHETIC WAVEFORMS ----

def clock_wave(t, clock=samp.CLOCK):
    """The bench's clock source: 50 % edges at FIRST_EDGE + k period, ramps of CK_TR."""
    period, high = clock
    x = np.mod(t - (samp.FIRST_EDGE - samp.CK_TR / 2), period)
    up = np.clip(x / samp.CK_TR, 0, 1)
    down = np.clip((x - high) / samp.CK_TR, 0, 1)
    v = VDD * (up - down)
    return np.where(t < samp.FIRST_EDGE - samp.CK_TR / 2, 0.0, v)


def output_waves(decided, delay, clock=samp.CLOCK, ramp=4e-12, start=0):
    """t, q, qb: q moves to decision k over `ramp` from edge k + delay - ramp / 2 and holds."""
    n = len(decided)
    tstop = samp.FIRST_EDGE + clock[0] * n
    t = np.arange(0, tstop + DT / 2, DT)
    q = np.full(t.shape, VDD * start, dtype=float)
    level = float(start)
    for k, d in enumerate(decided):
        t0 = samp.FIRST_EDGE + clock[0] * k + delay - ramp / 2
        m = t >= t0
        q[m] = VDD * (level + (d - level) * np.clip((t[m] - t0) / ramp, 0, 1))
        level = float(d)
    return t, q, VDD - q


# ---- DECISIONS ----

def test_decisions_read_back():
    dec = [1, 0, 0, 1, 1, 0, 1, 0]
    t, q, qb = output_waves(dec, 30e-12)
    got = samp.decisions(t, q, qb, VDD, samp.edge_times(len(dec)))
    assert list(got) == dec


def test_decision_late_reads_previous():
    # q settles after the read instant: the read still shows the previous decision
    dec = [1, 0, 1]
    t, q, qb = output_waves(dec, samp.CLOCK[0] - samp.CK_TR / 2 + 2e-12)
    got = samp.decisions(t, q, qb, VDD, samp.edge_times(len(dec)))
    assert list(got[1:]) == [1, 0]


def test_decision_half_way_is_unreadable():
    dec = [1, 0, 1, 0]
    t, q, qb = output_waves(dec, 30e-12)
    read = samp.edge_times(4)[2] + samp.CLOCK[0] - samp.CK_TR / 2 - samp.READ_MARGIN
    m = np.abs(t - read) < 5e-12
    q[m], qb[m] = 0.45 * VDD, 0.55 * VDD
    with pytest.raises(samp.BenchError, match="decision 2 unreadable"):
        samp.decisions(t, q, qb, VDD, samp.edge_times(4))


def test_decision_both_high_is_unreadable():
    dec = [1, 0, 1]
    t, q, qb = output_waves(dec, 30e-12)
    qb = np.full_like(q, VDD)
    with pytest.raises(samp.BenchError, match="unreadable"):
        samp.decisions(t, q, qb, VDD, samp.edge_times(3))


def test_decisions_short_waveform_fails():
    dec = [1, 0, 1, 0]
    t, q, qb = output_waves(dec, 30e-12)
    keep = t < samp.edge_times(4)[3] + 20e-12
    with pytest.raises(measure.MeasureError):
        samp.decisions(t[keep], q[keep], qb[keep], VDD, samp.edge_times(4))


def test_decisions_nan_fails():
    dec = [1, 0]
    t, q, qb = output_waves(dec, 30e-12)
    q[10] = np.nan
    with pytest.raises(measure.MeasureError):
        samp.decisions(t, q, qb, VDD, samp.edge_times(2))


# ---- SEARCH ----

def test_bracket_known():
    levels = np.linspace(-40, 40, 8)
    dec = (levels > 3.0).astype(int)
    lo, hi = samp.bracket(levels, dec)
    assert lo < 3.0 < hi
    assert hi - lo == pytest.approx(80 / 7)


@pytest.mark.parametrize("dec, text", [
    ([0] * 8, "offset beyond the ladder"),
    ([1] * 8, "offset beyond the ladder"),
    ([0, 0, 1, 0, 1, 1, 1, 1], "not monotonic"),
    ([1, 1, 0, 0, 0, 0, 0, 0], "not monotonic"),
])
def test_bracket_refuses(dec, text):
    with pytest.raises(samp.BenchError, match=text):
        samp.bracket(np.linspace(-40, 40, 8), dec)


def test_bracket_refuses_unordered_levels():
    with pytest.raises(samp.BenchError, match="not ascending"):
        samp.bracket([0.0, 2.0, 1.0], [0, 1, 1])


def test_ladder_and_split():
    seq = samp.ladder([-1.0, 1.0])
    assert seq == [*samp.WARMUP_MV, samp.RESET_MV, -1.0, -samp.RESET_MV, -1.0,
                   samp.RESET_MV, 1.0, -samp.RESET_MV, 1.0]
    dec = [1, 0, 1, 0, 0, 1, 1, 1, 0, 1]
    got = samp.split(dec)
    assert list(got[1]) == [0, 1] and list(got[0]) == [1, 1]


def test_split_refuses_a_forced_decision_that_did_not_hold():
    with pytest.raises(samp.BenchError, match="did not hold"):
        samp.split([1, 0, 1, 0, 1, 1, 1, 1, 1, 1])
    with pytest.raises(samp.BenchError, match="warm-up"):
        samp.split([0, 0, 1, 0, 0, 0])
    with pytest.raises(samp.BenchError, match="four a level"):
        samp.split([1, 0, 1, 0, 0])


def fake_sampler(threshold_mv, memory_mv, delay=30e-12):
    """A stand-in for one transient: decides v > threshold - memory after a 1 and
    v > threshold + memory after a 0, on the clock the bench asks for."""
    calls = []

    def transient(hdr, net, levels_mv, vdd, seed, wd, clock=samp.CLOCK):
        calls.append(list(levels_mv))
        prev, dec = 0, []
        for v in levels_mv:
            th = threshold_mv - memory_mv if prev else threshold_mv + memory_mv
            prev = int(v > th)
            dec.append(prev)
        t, q, qb = output_waves(dec, delay, clock)
        return {"time": t, "v(q)": q, "v(qb)": qb}

    return transient, calls


@pytest.mark.parametrize("threshold, memory", [(2.345, 0.2), (-7.77, 0.0), (31.1, 0.05)])
def test_search_finds_known_thresholds(monkeypatch, tmp_path, threshold, memory):
    transient, calls = fake_sampler(threshold, memory)
    monkeypatch.setattr(samp, "transient", transient)
    th = samp.seed_offset("", "", VDD, 0, tmp_path)
    assert len(calls) == len(samp.PASSES)
    last = sorted(set(calls[-1][len(samp.WARMUP_MV):]) - {samp.RESET_MV, -samp.RESET_MV})
    step = float(np.min(np.diff(last)))
    assert step < 0.25
    assert th[1] == pytest.approx(threshold - memory, abs=step / 2 + 1e-9)
    assert th[0] == pytest.approx(threshold + memory, abs=step / 2 + 1e-9)


def test_search_refuses_offset_beyond_range(monkeypatch, tmp_path):
    transient, _ = fake_sampler(45.0, 0.0)
    monkeypatch.setattr(samp, "transient", transient)
    with pytest.raises(samp.BenchError, match="seed 0 pass 0"):
        samp.seed_offset("", "", VDD, 0, tmp_path)


# ---- TIMING AND CHARGE ----

@pytest.mark.parametrize("delay", [18.3e-12, 27.9e-12])
def test_resolve_time_known(delay):
    dec = [1, 0, 1, 0, 1, 0]
    t, q, qb = output_waves(dec, delay, start=0)
    ck = clock_wave(t)
    got = samp.resolve_times(t, ck, q, qb, VDD, samp.edge_times(len(dec)))
    assert np.allclose(got, delay, atol=0.05e-12)


def test_resolve_time_without_a_flip_is_nan():
    dec = [1, 1, 0]
    t, q, qb = output_waves(dec, 20e-12, start=0)
    got = samp.resolve_times(t, clock_wave(t), q, qb, VDD, samp.edge_times(3))
    assert np.isfinite(got[0]) and np.isnan(got[1]) and np.isfinite(got[2])


def test_edge_charge_known():
    n = 5
    t = np.arange(0, samp.FIRST_EDGE + samp.CLOCK[0] * n, DT)
    edges = samp.edge_times(n)
    i = np.zeros_like(t)
    for e in edges:
        # 60 uA for the ramp, drawn out of the source's + node: 0.72 fC an edge
        i[(t >= e - samp.CK_TR / 2) & (t < e + samp.CK_TR / 2)] = -60e-6
        # the falling edge returns it, outside the window
        i[(t >= e + samp.CLOCK[1] - samp.CK_TR / 2) & (t < e + samp.CLOCK[1] + samp.CK_TR / 2)] = 60e-6
    got = samp.edge_charge(t, i, edges)
    assert np.allclose(got, 60e-6 * samp.CK_TR, rtol=0.03)


def test_mean_current_known():
    t = np.arange(0, 1e-9, DT)
    i = -100e-6 * (1 + np.sin(2 * np.pi * 12.5e9 * t))
    assert samp.mean_current(t, i, 80e-12, 880e-12) == pytest.approx(100e-6, rel=1e-3)


def test_input_levels_at_the_edges():
    levels = [40.0, -40.0, 5.0, -0.3]
    text = samp.input_sources(levels, VDD, samp.CLOCK)

    def pwl(name):
        body = re.search(rf"^V{name} {name} vss pwl\((.*)\)$", text, re.MULTILINE).group(1)
        a = np.array(body.split(), dtype=float).reshape(-1, 2)
        return a[:, 0], a[:, 1]

    tp, vp = pwl("inp")
    tn, vn = pwl("inn")
    for e, lv in zip(samp.edge_times(len(levels)), levels):
        d = np.interp(e, tp, vp) - np.interp(e, tn, vn)
        cm = 0.5 * (np.interp(e, tp, vp) + np.interp(e, tn, vn))
        assert d * 1e3 == pytest.approx(lv, abs=1e-6)
        assert cm == pytest.approx(VDD - samp.VCM_DROP, abs=1e-9)


# ---- CELL ----

def test_cell_is_one_subckt_with_the_architecture_ports():
    text = (ROOT / "cells" / "samp.sp").read_text()
    subs, top = mismatch._split_deck(mismatch._join(text))
    assert list(subs) == ["samp"]
    assert not [ln for ln in top if ln.strip() and not ln.lstrip().startswith("*")]
    header, body = subs["samp"]
    assert header.split()[2:] == PORTS
    own = set()
    for ln in body:
        if ln.lower().startswith(".param"):
            own |= {kv.split("=")[0] for kv in ln.split()[1:]}
    devices = [ln for ln in body if ln[:1].upper() == "N"]
    assert devices
    for ln in devices:
        code = ln.split("$")[0]
        assert re.search(r"\bl=20n\b", code) and re.search(r"\bnfin=", code), ln
        assert re.search(r"\b[np]mos_(slvt|lvt|rvt)\b", code), ln
    used = set()
    for expr in re.findall(r"\{([^}]*)\}", "\n".join(ln.split("$")[0] for ln in body)):
        used |= set(re.findall(r"[A-Za-z_]\w*", expr))
    assert used <= own | HEADER_PARAMS, used - own - HEADER_PARAMS


def test_cell_takes_mismatch_on_every_device():
    text = (ROOT / "cells" / "samp.sp").read_text()
    n = sum(1 for ln in text.splitlines() if ln[:1].upper() == "N")
    deck = "* t\n" + text + "\nXdut inp inn ck q qb vdd vss samp\n"
    out = mismatch.apply(deck, 0, ("samp",))
    assert mismatch.count_devices(out) == n
