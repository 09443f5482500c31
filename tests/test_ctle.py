"""Known answers of the CTLE bench's own computations (bench/ctle.py) on synthetic data."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import ctle  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

F = np.arange(ctle.F_POINTS) * ctle.F_STEP


def one_zero(f, gain=0.5, fz=2e9, fp=20e9):
    s = 1j * f
    return gain * (1 + s / fz) / (1 + s / fp)


def low_pass(f, fc):
    return 1 / (1 + 1j * f / fc)


def table(f, vout, vpad):
    """A wrdata table of two complex vectors, as ngspice writes it."""
    return np.column_stack([f, vout.real, vout.imag, f, vpad.real, vpad.imag])


# ---- CODES ----


def test_code_bits():
    assert ctle.code_bits(31) == {"c0": 1, "c1": 1, "c2": 1, "r0": 1, "r1": 1}
    assert ctle.code_bits(0) == {"c0": 0, "c1": 0, "c2": 0, "r0": 0, "r1": 0}
    assert ctle.code_bits(16) == {"c0": 0, "c1": 0, "c2": 0, "r0": 0, "r1": 1}
    assert ctle.code_bits(5) == {"c0": 1, "c1": 0, "c2": 1, "r0": 0, "r1": 0}
    with pytest.raises(ValueError):
        ctle.code_bits(32)


def test_alter_lines():
    text = ctle.alter_code(9, 0.665)
    assert text.splitlines() == ["alter vc0 dc = 0.665", "alter vc1 dc = 0", "alter vc2 dc = 0",
                                 "alter vr0 dc = 0.665", "alter vr1 dc = 0"]


def test_ac_deck_runs_every_code():
    d = ctle.Deck("* header\n", "* cells\n", 0.7)
    text = ctle.ac_deck(d)
    assert text.count(f"ac lin {ctle.F_POINTS} 0 ") == ctle.CODES
    assert text.count(f"ac lin {ctle.RL_POINTS} ") == ctle.CODES
    for c in range(ctle.CODES):
        assert f"wrdata h{c:02d}.txt" in text and f"wrdata z{c:02d}.txt" in text


# ---- RESPONSE, PEAKING, DC GAIN ----


def test_peaking_one_zero_one_pole():
    h = one_zero(F)
    want = 20 * np.log10(abs(one_zero(np.array([12.5e9]))[0]) / 0.5)
    assert ctle.peaking_db(F, h) == pytest.approx(want, abs=1e-9)
    assert ctle.dc_gain_db(F, h) == pytest.approx(20 * np.log10(0.5), abs=1e-12)


def test_peaking_flat_is_zero():
    h = np.full(F.shape, 1.7 + 0j)
    assert ctle.peaking_db(F, h) == pytest.approx(0.0, abs=1e-12)


def test_gain_between_grid_points_is_interpolated():
    f = np.array([0.0, 10e9, 20e9])
    h = np.array([1.0, 2.0, 4.0], dtype=complex)
    assert ctle.gain_at(f, h, 12.5e9) == pytest.approx(2.5)


def test_peaking_needs_dc_and_reach():
    with pytest.raises(measure.MeasureError):
        ctle.peaking_db(F[1:], one_zero(F[1:]))
    with pytest.raises(measure.MeasureError):
        ctle.gain_at(F[:50], one_zero(F[:50]), 12.5e9)


def test_response_divides_out_the_pad():
    vpad = 50 * low_pass(F, 40e9)
    vout = one_zero(F) * vpad
    f, h = ctle.response(table(F, vout, vpad), "case")
    assert np.allclose(h, one_zero(F), rtol=1e-12)


def test_response_refuses_garbled_tables():
    vpad = np.ones(F.shape, dtype=complex)
    a = table(F, vpad, vpad)
    a[3, 3] += 1e6
    with pytest.raises(spice.SimError):
        ctle.response(a, "case")
    with pytest.raises(spice.SimError):
        ctle.response(table(F + 1e6, vpad, vpad), "case")
    with pytest.raises(spice.SimError):
        ctle.response(table(F, vpad, np.zeros(F.shape, dtype=complex)), "case")


def test_read_op_refuses_a_short_row(tmp_path):
    p = tmp_path / "op.txt"
    p.write_text("0 1 0 2\n")
    with pytest.raises(spice.SimError):
        ctle.read_op(p)
    with pytest.raises(spice.SimError):
        ctle.read_op(tmp_path / "missing.txt")


# ---- RETURN LOSS ----


def test_pad_figures_of_a_known_pad():
    """50 ohm || 165 fF a side: the return loss and pad capacitance in closed form."""
    f = np.linspace(ctle.F_LO, ctle.F_HI, ctle.RL_POINTS)
    c = 165e-15
    z = 2 / (1 / 50 + 2j * np.pi * f * c)
    rl, f_rl, cpad = ctle.pad_figures(f, np.array([z, z * 1.0]))
    y = 1 / 50 + 2j * np.pi * ctle.F_HI * c
    gamma = abs((1 / 50 - y) / (1 / 50 + y))
    assert rl == pytest.approx(-20 * np.log10(gamma), abs=1e-9)
    assert f_rl == pytest.approx(ctle.F_HI)
    assert cpad == pytest.approx(165.0, rel=1e-9)


def test_pad_figures_take_the_worst_code():
    f = np.linspace(ctle.F_LO, ctle.F_HI, ctle.RL_POINTS)
    good = 2 / (1 / 50 + 2j * np.pi * f * 100e-15)
    bad = 2 / (1 / 50 + 2j * np.pi * f * 300e-15)
    rl, _, cpad = ctle.pad_figures(f, np.array([good, bad, good]))
    assert rl == pytest.approx(ctle.pad_figures(f, np.array([bad]))[0])
    assert cpad == pytest.approx(300.0, rel=1e-9)


def test_reference_port_known_answer():
    f = np.linspace(ctle.F_LO, ctle.F_HI, ctle.RL_POINTS)
    z_ref = 2 / (1 / spice.R_REF + 2j * np.pi * f * spice.C_REF)
    spice.check_reference(f, z_ref)
    with pytest.raises(spice.SimError):
        spice.check_reference(f, z_ref / 2)          # single-ended read as differential


# ---- CHECK TRANSIENT ----


def ramp_rc(t, t0, slope, tau):
    """A first-order low pass's answer to a ramp of this slope starting at t0."""
    x = np.clip(t - t0, 0, None)
    return slope * (x - tau * (1 - np.exp(-x / tau)))


def trapezoid(t):
    """0 until 100 ps, up by 0.1 V over 20 ps, held to 300 ps, down over 20 ps."""
    edges = ((100e-12, 0.1 / 20e-12), (120e-12, -0.1 / 20e-12),
             (300e-12, -0.1 / 20e-12), (320e-12, 0.1 / 20e-12))
    return edges, sum(s * np.clip(t - t0, 0, None) for t0, s in edges)


def test_predict_constant_gain():
    t = np.linspace(0, 1e-9, 2001)
    _, x = trapezoid(t)
    y = ctle.predict(t, x + 0.6, F, np.full(F.shape, 2.0 + 0j))
    assert np.allclose(y, 2 * x, atol=1e-4)


def test_predict_low_pass_against_closed_form():
    fc = 10e9
    tau = 1 / (2 * np.pi * fc)
    t = np.linspace(0, 1e-9, 4001)
    edges, x = trapezoid(t)
    want = sum(ramp_rc(t, t0, s, tau) for t0, s in edges)
    y = ctle.predict(t, x, F, low_pass(F, fc))
    assert np.max(np.abs(y - want)) < 0.01 * 0.1


def test_predict_refuses_a_record_longer_than_the_period():
    t = np.linspace(0, 9e-9, 101)
    with pytest.raises(measure.MeasureError):
        ctle.predict(t, np.zeros_like(t), F, np.ones(F.shape, dtype=complex))


def test_check_error_zero_and_ten_percent():
    t = np.linspace(0, 1e-9, 2001)
    _, x = trapezoid(t)
    h = np.full(F.shape, 3.0 + 0j)
    e_max, e_rms = ctle.check_error_pct(t, x, 0.2 + 3 * x, F, h, 0.05)
    assert e_max < 0.1 and e_rms < 0.1
    e_max, _ = ctle.check_error_pct(t, x, 0.2 + 3.3 * x, F, h, 0.05)
    assert e_max == pytest.approx(10.0, abs=0.1)


def test_check_refuses_a_record_that_does_not_repeat():
    t = np.linspace(0, 1e-9, 2001)
    x = 0.1 * (t > 0.5e-9)
    with pytest.raises(measure.MeasureError):
        ctle.check_error_pct(t, x, x, F, np.ones(F.shape, dtype=complex), 0.05)


def test_check_pattern_starts_and_ends_low():
    t, d = ctle.check_levels()
    assert d[0] == -1 and d[-1] == -1
    assert np.all(np.diff(t) >= 0)
    bits = np.concatenate([[0], ctle.check_pattern(), [0]])
    changes = int(np.sum(bits[1:] != bits[:-1]))
    assert len(t) == 2 + 2 * changes
    ramps = np.diff(t)[1:-1:2]
    assert np.allclose(ramps, ctle.CHECK_EDGE)


# ---- LINEARITY ----


def test_linear_transfer_reads_zero():
    vin = np.linspace(-0.2, 0.2, 201)
    assert ctle.linear_error_pct(vin, 1.4 * vin + 0.01) == pytest.approx(0.0, abs=1e-9)


def test_tanh_transfer_closed_form():
    a, g = 0.2, 1.5
    vin = np.linspace(-0.25, 0.25, 2001)
    vout = g * a * np.tanh(vin / a)
    want = 100 * (1 - (a / 0.15) * np.tanh(0.15 / a))
    assert ctle.linear_error_pct(vin, vout) == pytest.approx(want, rel=2e-3)


def test_linearity_needs_the_whole_span():
    vin = np.linspace(-0.1, 0.2, 101)
    with pytest.raises(measure.MeasureError):
        ctle.linear_error_pct(vin, vin)


# ---- TABLE ----


def test_table_round_trip(tmp_path):
    hs = np.array([one_zero(F, gain=1 + c / 10) for c in range(ctle.CODES)])
    p = tmp_path / "t.json"
    ctle.write_table(p, "tt", {"vdd": 0.7, "process": "tt"}, F, hs)
    f, h = ctle.read_table(p)
    assert np.array_equal(f, F)
    assert np.allclose(h, hs, rtol=0, atol=0)


def test_table_in_the_models_format(tmp_path):
    """format sprtx-ctle-1: f_hz = k df from k = 1, codes "0".."31" with re and im, meta."""
    import json
    hs = np.array([one_zero(F)] * ctle.CODES)
    p = tmp_path / "t.json"
    ctle.write_table(p, "ss", {}, F, hs)
    doc = json.loads(p.read_text())
    assert set(doc) == {"format", "corner", "f_hz", "codes", "meta"}
    assert doc["format"] == "sprtx-ctle-1" and doc["corner"] == "ss"
    f = np.array(doc["f_hz"])
    assert np.allclose(f, ctle.F_STEP * np.arange(1, f.size + 1), rtol=1e-12)
    assert sorted(doc["codes"], key=int) == [str(c) for c in range(ctle.CODES)]
    assert len(doc["codes"]["31"]["re"]) == f.size == len(doc["codes"]["31"]["im"])


def test_table_refuses_missing_codes(tmp_path):
    with pytest.raises(spice.SimError):
        ctle.write_table(tmp_path / "t.json", "tt", {}, F, np.array([one_zero(F)] * 3))
    p = tmp_path / "t.json"
    ctle.write_table(p, "tt", {}, F, np.array([one_zero(F)] * ctle.CODES))
    text = p.read_text().replace('"31": {', '"32": {')
    p.write_text(text)
    with pytest.raises(ValueError):
        ctle.read_table(p)


def test_linearity_refuses_a_folded_sweep_and_no_gain():
    vin = np.concatenate([np.linspace(-0.2, 0.2, 101), [0.1]])
    with pytest.raises(measure.MeasureError):
        ctle.linear_error_pct(vin, vin)
    vin = np.linspace(0.2, -0.2, 101)
    assert ctle.linear_error_pct(vin, 2 * vin) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        ctle.linear_error_pct(vin, np.zeros_like(vin))


def test_no_gain_at_dc_is_refused():
    h = one_zero(F)
    h[0] = 0
    with pytest.raises(measure.MeasureError):
        ctle.peaking_db(F, h)
