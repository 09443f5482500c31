"""Known answers for the PI bench's measurements (bench/rxpi.py) on synthetic waveforms and tables.

No ngspice: the waveforms are sines sampled at 0.5 ps with a known phase per code, and the phase
tables are written with known steps. A case that fails stays in: list it in KNOWN_MISSES with the
reason, and it is reported as an expected failure.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402
import rxpi  # noqa: E402

T = rxpi.T
LSB = T / 64
DT = 0.5e-12
# case name -> reason. Listed misses are run and reported, and do not fail the run.
KNOWN_MISSES: dict[str, str] = {}


def known(name: str):
    if name in KNOWN_MISSES:
        return pytest.mark.xfail(reason=KNOWN_MISSES[name], strict=True)
    return lambda f: f


# ---- WAVEFORMS ----


def stepped_sine(phases, offset: float = 0.0, amplitude: float = 0.3, ref: float = 0.0):
    """A sine whose crossing sits at ref + phases[c] during code c's span (bench timing), with a
    DC offset that moves its rising and falling crossings apart. Each phase takes over 2 ps after
    its code's start, as a circuit answers its code lines."""
    n = len(phases)
    t = np.arange(0.0, rxpi.code_end(n - 1) + DT / 2, DT)
    code = np.zeros(t.size, dtype=int)
    for c in range(1, n):
        code[t >= rxpi.code_start(c) + 2e-12] = c
    ph = np.asarray(phases)[code]
    return t, amplitude * np.sin(2 * np.pi * (t - ref - ph) / T) + offset


def spans(n: int):
    return [rxpi.code_start(c) for c in range(n)], [rxpi.code_end(c) for c in range(n)]


@known("phases_known")
def test_phases_known():
    rng = np.random.default_rng(7)
    want = np.sort(rng.uniform(0, T, 12))
    t, v = stepped_sine(want, ref=3e-12)
    a, b = spans(len(want))
    got = rxpi.code_phases(t, v, 3e-12, a, b, tstop=t[-1])
    assert np.max(np.abs(got - want)) < 0.01e-12


@known("phases_offset")
def test_phases_offset_cancels():
    # 0.1 V of offset on a 0.3 V sine moves each crossing by 4.33 ps, in opposite directions
    want = np.array([5e-12, 17e-12, 79.5e-12, 0.2e-12])
    t, v = stepped_sine(want, offset=0.1)
    a, b = spans(len(want))
    got = rxpi.code_phases(t, v, 0.0, a, b, tstop=t[-1])
    err = (got - want + T / 2) % T - T / 2
    assert np.max(np.abs(err)) < 0.01e-12


@known("phases_flat")
def test_phases_flat_code_fails():
    want = np.array([5e-12, 10e-12, 15e-12])
    t, v = stepped_sine(want)
    a, b = spans(len(want))
    v = np.where((t >= a[1]) & (t < b[1]), 0.05, v)
    with pytest.raises(measure.MeasureError, match="code 1"):
        rxpi.code_phases(t, v, 0.0, a, b, tstop=t[-1])


@known("phases_short")
def test_phases_short_run_fails():
    want = np.array([5e-12, 10e-12, 15e-12])
    t, v = stepped_sine(want)
    a, b = spans(len(want))
    cut = t < b[-1] - 30e-12
    with pytest.raises(measure.MeasureError):
        rxpi.code_phases(t[cut], v[cut], 0.0, a, b, tstop=b[-1])


@known("reference")
def test_reference_phase():
    t = np.arange(0.0, 20 * T, DT)
    v = 0.2 * np.sin(2 * np.pi * (t - 11e-12) / T)
    assert abs(rxpi.reference_phase(t, v, tstop=t[-1]) - 11e-12) < 0.005e-12


@known("reference_off_period")
def test_reference_off_period_fails():
    t = np.arange(0.0, 20 * T, DT)
    v = 0.2 * np.sin(2 * np.pi * t / (1.01 * T))
    with pytest.raises(measure.MeasureError):
        rxpi.reference_phase(t, v, tstop=t[-1])


@known("swing")
def test_swing():
    want = np.array([5e-12, 30e-12])
    t, v = stepped_sine(want, amplitude=0.25)
    a, b = spans(2)
    assert np.allclose(rxpi.swings(t, v, a, b), 0.25, atol=1e-3)


# ---- TABLES ----


@known("ideal")
def test_ideal_table():
    lin = rxpi.linearity(40e-12 + np.arange(64) * LSB)    # wraps past one period at code 32
    assert lin["reversals"] == 0
    assert lin["dnl_lsb"] < 1e-9 and lin["inl_lsb"] < 1e-9
    assert abs(lin["turns"] - 1) < 1e-9


@known("planted_reversal")
def test_planted_reversal():
    ph = np.arange(64) * LSB
    ph[[20, 21]] = ph[[21, 20]]
    lin = rxpi.linearity(ph)
    # steps 19->20: 2, 20->21: -1, 21->22: 2 codes; errors +1 at code 20 and -1 at 21
    assert lin["reversals"] == 1
    assert abs(lin["dnl_lsb"] - 2.0) < 1e-9
    assert abs(lin["inl_lsb"] - 1.0) < 1e-9


@known("flat_step")
def test_flat_step_is_a_reversal():
    ph = np.arange(64) * LSB
    ph[40] = ph[39]
    lin = rxpi.linearity(ph)
    assert lin["reversals"] == 1
    assert abs(lin["dnl_lsb"] - 1.0) < 1e-9


@known("bow")
def test_bowed_table():
    c = np.arange(64)
    ph = (c + 0.75 * np.sin(2 * np.pi * c / 64)) * LSB
    lin = rxpi.linearity(ph)
    steps = np.diff(np.append(c + 0.75 * np.sin(2 * np.pi * c / 64), 64))
    assert lin["reversals"] == 0
    assert abs(lin["inl_lsb"] - 0.75 * np.sin(2 * np.pi * 16 / 64)) < 1e-9
    assert abs(lin["dnl_lsb"] - np.max(np.abs(steps - 1))) < 1e-9


@known("quadrant_sign")
def test_wrong_quadrant_sign():
    # a Q side of the wrong sign in quadrants 1 and 3 puts those codes half a period away: the
    # steps into and out of them go back 31 codes each, and the table turns backwards once
    c = np.arange(64)
    ph = c * LSB + np.where((c // 16) % 2 == 1, T / 2, 0.0)
    lin = rxpi.linearity(np.mod(ph, T))
    assert lin["reversals"] == 4
    assert abs(lin["turns"] + 1) < 1e-9


# ---- CODES ----


@known("codes")
def test_code_lines():
    assert rxpi.code_lines(0) == ([0] * 16, 0, 0)
    assert rxpi.code_lines(16) == ([1] * 16, 1, 0)
    assert rxpi.code_lines(32) == ([0] * 16, 1, 1)
    assert rxpi.code_lines(48) == ([1] * 16, 0, 1)
    assert rxpi.code_lines(37) == ([1] * 5 + [0] * 11, 1, 1)
    assert rxpi.code_lines(21) == ([1] * 11 + [0] * 5, 1, 0)
    for c in range(64):
        t, si, sq = rxpi.code_lines(c)
        tp, sip, sqp = rxpi.code_lines((c - 1) % 64)
        assert sum(abs(a - b) for a, b in zip(t, tp)) == 1
        if si != sip:
            assert sum(t) == 16          # the I side is empty
        if sq != sqp:
            assert sum(t) == 0           # the Q side is empty
