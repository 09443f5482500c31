"""Known-answer tests of the receiver's model (model/rx.py) on synthetic inputs; no simulation.

The far-end pulses are rectangles one UI long (or longer) with Gaussian edges (sigma 3 ps), so that
they carry nothing above the CTLE tables' band (400 GHz, tapered from 320) and their cursors are
known to 1e-11 in the middle of a UI.
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import log_ndtr, ndtr, ndtri

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))            # first: `model` is the package, not bench/model.py
from model import pdm, rx  # noqa: E402
import measure  # noqa: E402

UI, T, DT, M = pdm.UI, pdm.T, pdm.DT, pdm.M
T0 = 500e-12          # the even cursor's centre from its period start: 20 ps into a period
SIGMA = 3e-12
SPAN = 3e-9
A, B = 0.100, 0.020   # cursor and post-cursor, V


# ---------------------------------------------------------------------------------------------
# SYNTHETIC INPUTS


def box(t, a, b):
    """1 from a to b with Gaussian edges."""
    return ndtr((t - a) / SIGMA) - ndtr((t - b) / SIGMA)


def nrz(t, shift=0.0, post=B):
    """Cursor A held one UI around T0 + shift, then post one UI."""
    c = T0 + shift
    return A * box(t, c - UI / 2, c + UI / 2) + post * box(t, c + UI / 2, c + 3 * UI / 2)


def tx_model(fn=nrz, v0=None, **meta) -> pdm.Model:
    g = np.arange(int(SPAN / DT)) * DT
    zero = (0.0, np.zeros(g.size))
    pulses = {"main_e": (0.0, fn(g)), "main_o": (0.0, fn(g, UI)),
              "pre_e": zero, "pre_o": zero, "post_e": zero, "post_o": zero}
    return pdm.Model(pulses=pulses, v0=-(A + B) / 2 if v0 is None else v0,
                     run_codes={"main": 40, "pre": 5, "post": 10},
                     dac={"main": ([0, 63], [0.0, 6.3]), "pre": ([0, 15], [0.0, 1.5]),
                          "post": ([0, 31], [0.0, 3.1])},
                     duty_codes=[-64, 63], duty_vals=[45.0, 55.0], cmp_offset_pct=0.0,
                     dcc_tau_s=1e-9, droop_mv=10.0, sens_ps_per_mv=0.1,
                     presets=[{"main": 40, "pre": 5, "post": 10}], nominal_index=0,
                     meta={"corner": "tt", **meta})


def ctle_table(responses: dict, df=200e6, top=400e9, corner="tt") -> dict:
    """responses: code -> H(f) as a function of an array of frequencies."""
    f = df * np.arange(1, int(round(top / df)) + 1)
    return {"format": "sprtx-ctle-1", "corner": corner, "f_hz": f.tolist(),
            "codes": {str(c): {"re": np.real(h(f) * np.ones_like(f)).tolist(),
                               "im": np.imag(h(f) * np.ones_like(f)).tolist()}
                      for c, h in responses.items()}}


def flat(f):
    return np.ones_like(f, dtype=complex)


def pi_table(data=None, edge=None, corner="tt") -> dict:
    step = np.arange(64) * T / 64
    return {"format": "sprtx-pi-1", "corner": corner, "period_s": T,
            "data_s": (step if data is None else data).tolist(),
            "edge_s": (step if edge is None else edge).tolist()}


def receiver(responses=None, tx=None, rx_clock_s=0.0, tx_ck12_s=0.0, offsets=(0, 0, 0, 0),
             pi=None, **table) -> rx.RxModel:
    return rx.RxModel(tx=tx or tx_model(), tx_preset={"main": 40, "pre": 5, "post": 10},
                      ctle=rx.Ctle.from_dict(ctle_table(responses or {0: flat}, **table)),
                      pi=rx.PhaseTable.from_dict(pi or pi_table()), rx_clock_s=rx_clock_s,
                      tx_ck12_s=tx_ck12_s, sampler_offset_v=list(offsets))


def grid_of(start, n):
    return start + np.arange(n) * DT


# the NRZ eye by hand: height A - B at the cursor's centre; the right edge at the crossing (+UI/2),
# the left edge where A (2r - 1) = B, r the cursor's fraction risen: UI/2 - sigma z in from the centre
Z_LEFT = float(ndtri(0.5 + B / (2 * A)))
EYE_LEFT = 20e-12 - UI / 2 + SIGMA * Z_LEFT       # phases in the period, s
EYE_RIGHT = 20e-12 + UI / 2


# ---------------------------------------------------------------------------------------------
# PULSES AT THE SAMPLERS


def test_flat_ctle_leaves_pulses_unchanged():
    r = receiver()
    start, he, ho = r.tx.bit_pulses(40, 5, 10)
    s_start, se, so = r.sampler_pulses(0)
    assert s_start == pytest.approx(start - T)
    t = grid_of(start, he.size)
    for far, near in ((he, se), (ho, so)):
        assert np.max(np.abs(np.interp(t, grid_of(s_start, near.size), near, right=0.0) - far)) < 1e-6
    assert r.v0(0) == pytest.approx(r.tx.v0, rel=1e-9)


def test_pure_delay_shifts_pulses():
    tau = 37.25e-12
    r = receiver({3: lambda f: np.exp(-2j * np.pi * f * tau)})
    start, se, _ = r.sampler_pulses(3)
    t = grid_of(start, se.size)
    want = nrz(t - tau)
    assert np.max(np.abs(se - want)) < 2e-6
    assert r.delay_s(3) == pytest.approx(T0 + tau, abs=DT)


@pytest.mark.parametrize("df", [200e6, 300e6])     # a whole number of grid steps a period, or not
def test_one_pole_gives_the_closed_form_step(df):
    fp = 8e9
    tau = 1 / (2 * np.pi * fp)
    a, b = 500e-12, 1500e-12
    long_box = lambda t, shift=0.0: A * box(t, a + shift, b + shift)  # noqa: E731
    r = receiver({0: lambda f: 1 / (1 + 1j * f / fp)}, tx=tx_model(long_box, v0=-A / 2), df=df)
    start, se, _ = r.sampler_pulses(0)
    t = grid_of(start, se.size)

    def step(x):   # a Gaussian edge through one pole
        return ndtr(x / SIGMA) - np.exp(-x / tau + SIGMA ** 2 / (2 * tau ** 2)
                                        + log_ndtr(x / SIGMA - SIGMA / tau))
    want = A * (step(t - a) - step(t - b))
    # R1's error at DC, spread over the table's period: (dc - 1) df times the pulse's area
    assert np.max(np.abs(se - want)) < 1e-5 + abs(r.ctle.dc(0) - 1) * df * A * (b - a)
    h1, h2 = 1 / (1 + 1j * df / fp), 1 / (1 + 2j * df / fp)
    dc = ((2 * abs(h1) - abs(h2)) * np.exp(1j * (2 * np.angle(h1) - np.angle(h2)))).real
    assert r.ctle.dc(0) == pytest.approx(dc, rel=1e-12) and abs(dc - 1) < 2e-3     # equation R1


def test_response_that_has_not_decayed_raises():
    slow = receiver({0: lambda f: 1 / (1 + 1j * f / 0.2e9)}, tx=tx_model())
    with pytest.raises(pdm.ModelError, match="decayed"):
        slow.sampler_pulses(0)
    late = receiver({0: lambda f: np.exp(-2j * np.pi * f * 3e-9)})
    with pytest.raises(pdm.ModelError, match="decayed"):
        late.sampler_pulses(0)


def test_pulses_wider_than_the_table_raise():
    step_edges = lambda t, shift=0.0: A * ((t >= T0 + shift - UI / 2) & (t < T0 + shift + UI / 2))  # noqa: E731
    with pytest.raises(pdm.ModelError, match="energy"):
        receiver(tx=tx_model(step_edges), top=50e9)


# ---------------------------------------------------------------------------------------------
# EYE AT THE SAMPLERS


def staircase(cursors: dict, shift: float = 0.0):
    """tests/test_model.py's pulse: cursor k held from T0 + shift + (k - 1/2) UI for one UI."""
    g = np.arange(int(2e-9 / DT)) * DT
    v = np.zeros_like(g)
    for k, c in cursors.items():
        a = T0 + shift + (k - 0.5) * UI
        v += np.interp(g, [a, a + DT, a + UI, a + UI + DT], [0.0, c, c, 0.0], left=0.0, right=0.0)
    return 0.0, v


def test_known_cursors_give_known_opening():
    cur = {-1: -5e-3, 0: 100e-3, 1: 20e-3}
    zero = (0.0, np.zeros(int(2e-9 / DT)))
    m = pdm.Model(pulses={"main_e": staircase(cur), "main_o": staircase(cur, UI), "pre_e": zero,
                          "pre_o": zero, "post_e": zero, "post_o": zero}, v0=-0.0575,
                  run_codes={"main": 40, "pre": 5, "post": 10},
                  dac={"main": ([0, 63], [0.0, 6.3]), "pre": ([0, 15], [0.0, 1.5]),
                       "post": ([0, 31], [0.0, 3.1])},
                  duty_codes=[-64, 63], duty_vals=[45.0, 55.0], cmp_offset_pct=0.0, dcc_tau_s=1e-9,
                  droop_mv=0.0, sens_ps_per_mv=0.0, presets=[{"main": 40, "pre": 5, "post": 10}],
                  nominal_index=0)
    start, he, ho = m.bit_pulses(40, 5, 10)
    x, h = rx.sampler_opening(start, he, ho)
    assert h.max() == pytest.approx(0.075, abs=1e-9)          # 100 - |-5| - |20| mV
    # equation 4 where it is open: the same numbers
    xp, hp = m.opening(40, 5, 10)
    open_ = hp > 0
    col = np.rint((xp[open_] % T) / DT).astype(int) % M
    assert open_.sum() > 50
    assert np.max(np.abs(h[col] - hp[open_])) < 1e-12
    # the pair of data samplers repeats every UI
    assert np.max(np.abs(h - np.roll(h, M // 2))) < 1e-12


def test_nrz_eye_height_width_and_score():
    r = receiver({0: flat, 9: lambda f: 2.0 + 0 * f})
    e = r.eye(0)
    assert e["height_mv"] == pytest.approx((A - B) * 1e3, abs=0.01)
    assert e["width_ui"] == pytest.approx((EYE_RIGHT - EYE_LEFT) / UI, abs=2e-3)
    assert e["x_left_s"] % UI == pytest.approx(EYE_LEFT % UI, abs=0.1e-12)
    assert r.height_at(0, 20e-12) == pytest.approx((A - B) * 1e3, abs=0.01)
    assert r.height_at(0, 20e-12 + UI) == pytest.approx((A - B) * 1e3, abs=0.01)
    assert r.scores() == pytest.approx({0: 80.0, 9: 160.0}, abs=0.02)
    assert r.best_code()[0] == 9
    assert rx.ctle_bits(13) == {"c0": 1, "c1": 0, "c2": 1, "r0": 1, "r1": 0}


def test_eye_at_sampler_offset_narrows_by_the_closed_form():
    # clean NRZ about an offset o: open while A r - A/2 > |o|, so each edge moves in by sigma z
    o = 8e-3
    r = receiver(tx=tx_model(lambda t, s=0.0: nrz(t, s, post=0.0), v0=-A / 2), offsets=(o, o, 0, 0))
    z = float(ndtri(0.5 + o / A))
    assert r.eye(0, at_offset=True)["width_ui"] == pytest.approx((UI - 2 * SIGMA * z) / UI, abs=2e-3)
    assert r.eye(0, at_offset=True)["height_mv"] == pytest.approx((A - 2 * o) * 1e3, abs=0.01)


def test_pattern_eye_matches_peak_distortion_on_prbs7():
    r = receiver()
    e = r.pattern_eye(measure.prbs7(160), 0)
    assert e["errors"] == 0
    assert e["height_mv"] == pytest.approx(r.score(0), abs=0.1)     # PRBS7 holds the worst case


# ---------------------------------------------------------------------------------------------
# SAMPLING INSTANTS AND MARGINS


def test_margin_on_a_triangle():
    h = 1e-3 * (10.0 - np.abs(np.arange(M) - 40.0)) / 10.0        # open from phase 15 ps to 25 ps
    assert rx.margin_at(h, 20e-12) == pytest.approx(5e-12 / UI)
    assert rx.margin_at(h, 23e-12) == pytest.approx(2e-12 / UI)
    assert rx.margin_at(h, 27e-12) == pytest.approx(-2e-12 / UI)
    assert rx.margin_at(h, 27e-12 + 3 * T) == pytest.approx(-2e-12 / UI)
    assert rx.margin_at(h, 78e-12) == pytest.approx(-(15e-12 + 2e-12) / UI)   # nearer across the wrap
    assert rx.margin_at(-np.abs(h), 20e-12) == rx.CLOSED_MARGIN


def test_phase_margin_of_data_codes():
    r = receiver()
    assert r.phase_margin(0, 16) == pytest.approx(min(20e-12 - EYE_LEFT, EYE_RIGHT - 20e-12) / UI, abs=1e-3)
    assert r.phase_margin(0, 20) == pytest.approx((EYE_RIGHT - 25e-12) / UI, abs=1e-3)
    assert r.phase_margin(0, 16 + 32) == pytest.approx(r.phase_margin(0, 16), abs=1e-9)  # D1's eye
    # 0.3 ps past the crossing, inside the closed strip before the next eye's left edge
    late = receiver(rx_clock_s=0.3e-12)
    assert EYE_LEFT + UI - EYE_RIGHT > 0.6e-12               # the closed strip
    assert late.phase_margin(0, 32) == pytest.approx(-0.3e-12 / UI, abs=1e-4)


def test_offset_margins_peak_at_the_eye_centre():
    r = receiver()
    m = r.offset_margins(0, 32, offsets=range(-4, 5))
    want = {o: min((16 - o) * T / 64 - EYE_LEFT, EYE_RIGHT - (16 - o) * T / 64) / UI for o in m}
    assert m == pytest.approx(want, abs=1e-3)
    assert max(m, key=m.get) == max(want, key=want.get) == 0
    shifted = receiver(rx_clock_s=-3e-12).offset_margins(0, 32, offsets=range(-4, 5))
    # every instant 3 ps earlier: code 19 (20.75 ps) is now the nearest the centre (20.38 ps)
    assert max(shifted, key=shifted.get) == -3


def test_phase_table_wraps_at_64_codes():
    d = (30e-12 + np.arange(64) * T / 64) % T             # the raw table jumps from 78.75 ps to 0
    r = receiver(pi=pi_table(d, d), rx_clock_s=10e-12, tx_ck12_s=25e-12)
    pi = r.pi
    assert pi.delay("data", 63) == pytest.approx(30e-12 + 63 * T / 64)
    assert pi.delay("data", 64) == pytest.approx(pi.delay("data", 0) + T)
    assert pi.delay("data", -1) == pytest.approx(pi.delay("data", 63) - T)
    assert (r.data_instant(0) - r.data_instant(63)) % T == pytest.approx(T / 64)
    assert r.data_instant(0) == pytest.approx((10e-12 - 25e-12 + 30e-12) % T)
    i = r.instants(5, 21)
    assert i["d1_s"] - i["d0_s"] == pytest.approx(UI) and i["e0_s"] - i["d0_s"] == pytest.approx(UI / 2)
    # the stream passes from code 63 to 0 as one step later, not a turn back: no slip
    s = r.stream(0, measure.prbs7(127))
    lag = [int(np.unique(s.decide(16, c, (c + 16) % 64).bit - (s.n - 16 + np.arange(16)))[0])
           for c in (61, 62, 63, 0, 1, 2)]
    assert len(set(lag)) == 1


def test_phase_tables_that_do_not_turn_once_forward_raise():
    step = np.arange(64) * T / 64
    for bad in (step[::-1].copy(), (2 * step) % T, np.full(64, 10e-12)):
        with pytest.raises(pdm.ModelError, match="turn"):
            rx.PhaseTable.from_dict(pi_table(bad))


# ---------------------------------------------------------------------------------------------
# DECISIONS AND VOTES


def test_votes_early_and_late():
    r = receiver()
    pat = measure.prbs7(127)
    for data, want in ((12, "early"), (20, "late")):       # centre at code 16, crossing at 32
        for noisy in (False, True):
            d = r.votes(0, pat, data, data + 16, n=2540, rj_s=0.3e-12 if noisy else 0.0,
                        noise_v=1e-3 if noisy else 0.0, seed=7)
            early, late = rx.alexander(d.q, d.e)
            assert np.array_equal(d.q, pat[d.bit % 127])
            big, small = (early, late) if want == "early" else (late, early)
            assert big.sum() > 1000 and small.sum() == 0
    assert r.lock_edge_code(0, pat) % 32 in (31, 0, 1)      # on a crossing (two a period)


def test_sampler_offset_turns_decisions():
    r = receiver()
    d = r.votes(0, measure.prbs7(127), 16, 32, offsets=(0.2, 0.2, 0.2, 0.2))
    assert not d.q.any() and not d.e.any()


def tracking_loop(r, ppm, follow=True, words=6250, seed=3):
    """A first-order bang-bang loop on 16-UI words: one code later on an early majority."""
    pat = measure.prbs7(127)
    s = r.stream(0, pat, ppm=ppm, rj_s=pdm.SIGMA_RJ, noise_v=pdm.SIGMA_N, seed=seed)
    code, errors, lags = 16, 0, set()
    for _ in range(words):
        d = s.decide(16, code % 64, (code + 16) % 64)
        errors += int(np.count_nonzero(d.q != pat[d.bit % 127]))
        lags.update(np.unique(d.bit - (s.n - 16 + np.arange(16))).tolist())
        early, late = rx.alexander(d.q, d.e)
        if follow:
            code += int(np.sign(early.sum() - late.sum()))
    return errors, lags


@pytest.mark.parametrize("ppm", [200.0, -200.0])
def test_stream_under_frequency_offset(ppm):
    errors, lags = tracking_loop(receiver(), ppm)
    assert errors == 0 and len(lags) == 1                 # 100000 bits, no slip
    _, lags = tracking_loop(receiver(), ppm, follow=False, words=1000)
    assert len(lags) >= 3                                  # a fixed code slips (3.2 UI drift)


def test_words16():
    bits = np.zeros(32, dtype=int)
    bits[[0, 3, 16, 31]] = 1
    assert rx.words16(bits) == [0b1001, 1 | (1 << 15)]
    with pytest.raises(pdm.ModelError):
        rx.words16(bits[:20])


# ---------------------------------------------------------------------------------------------
# STORAGE AND FAILURES


def test_save_load_round_trip(tmp_path):
    r = receiver({0: flat, 9: lambda f: 2.0 + 0 * f}, rx_clock_s=3e-12, offsets=(1e-3, -2e-3, 0, 0))
    r.tx.save(tmp_path / "model.json")
    r.save(tmp_path / "rx.json")
    r2 = rx.RxModel.load(tmp_path / "rx.json")
    assert r2.scores() == pytest.approx(r.scores(), abs=0.01)
    assert r2.data_instant(7) == pytest.approx(r.data_instant(7))
    assert r2.sampler_offset_v == r.sampler_offset_v
    assert json.loads((tmp_path / "rx.json").read_text())["format"] == "sprtx-rx-1"


def mutate(d, path, value):
    d = json.loads(json.dumps(d))
    x = d
    for k in path[:-1]:
        x = x[k]
    if value is KeyError:
        del x[path[-1]]
    else:
        x[path[-1]] = value
    return d


@pytest.mark.parametrize("path,value", [
    (("format",), "sprtx-ctle-0"),
    (("corner",), ""),
    (("codes",), {}),
    (("f_hz",), KeyError),
    (("extra",), 1),
    (("codes", "32"), {"re": [1.0] * 10, "im": [0.0] * 10}),
    (("codes", "07"), {"re": [1.0] * 10, "im": [0.0] * 10}),
    (("codes", "x"), {"re": [1.0] * 10, "im": [0.0] * 10}),
    (("codes", "0", "re"), [1.0] * 9),
    (("codes", "0", "im"), [0.0] * 9 + [float("nan")]),
    (("codes", "0", "gain"), 1.0),
    (("f_hz",), [0.0] + [1e9 * k for k in range(1, 10)]),
    (("f_hz",), [1e9 * k for k in range(1, 10)] + [10.5e9]),
    (("f_hz",), [1.2e12 * k for k in range(1, 11)]),
])
def test_garbled_ctle_tables_raise(path, value):
    good = {"format": "sprtx-ctle-1", "corner": "tt", "f_hz": [1e9 * k for k in range(1, 11)],
            "codes": {"0": {"re": [1.0] * 10, "im": [0.0] * 10}}}
    rx.Ctle.from_dict(good)
    with pytest.raises(pdm.ModelError):
        rx.Ctle.from_dict(mutate(good, path, value))


def test_flat_or_nan_inputs_raise(tmp_path):
    with pytest.raises(rx.FlatResponse):
        rx.Ctle.from_dict(ctle_table({0: lambda f: 0 * f}))
    with pytest.raises(pdm.ModelError):
        rx.Ctle.from_dict(ctle_table({0: lambda f: np.where(f > 1e11, np.nan, 1.0)}))
    with pytest.raises(pdm.ModelError):
        rx.PhaseTable.from_dict(pi_table(np.full(64, np.nan)))
    with pytest.raises(pdm.ModelError):
        rx.PhaseTable.from_dict(pi_table(np.arange(63) * T / 63))
    with pytest.raises(pdm.ModelError):
        rx.PhaseTable.from_dict({**pi_table(), "period_s": 40e-12})
    with pytest.raises(pdm.ModelError):
        receiver(rx_clock_s=float("nan"))
    with pytest.raises(pdm.ModelError, match="corners"):
        receiver(pi=pi_table(corner="ss"))
    with pytest.raises(pdm.ModelError, match="ck12"):
        rx.RxModel(tx=tx_model(), tx_preset={"main": 40, "pre": 5, "post": 10},
                   ctle=rx.Ctle.from_dict(ctle_table({0: flat})),
                   pi=rx.PhaseTable.from_dict(pi_table()), rx_clock_s=0.0)
    assert rx.RxModel(tx=tx_model(ck12_rise_s=12e-12), tx_preset={"main": 40, "pre": 5, "post": 10},
                      ctle=rx.Ctle.from_dict(ctle_table({0: flat})),
                      pi=rx.PhaseTable.from_dict(pi_table()), rx_clock_s=0.0).tx_ck12_s == 12e-12
    with pytest.raises(pdm.ModelError, match="not in the table"):
        receiver().score(5)


def test_garbled_receiver_files_raise(tmp_path):
    r = receiver()
    r.tx.save(tmp_path / "model.json")
    r.save(tmp_path / "rx.json")
    text = (tmp_path / "rx.json").read_text()
    (tmp_path / "cut.json").write_text(text[: len(text) // 2])
    with pytest.raises(pdm.ModelError):
        rx.RxModel.load(tmp_path / "cut.json")
    d = json.loads(text)
    for bad in (mutate(d, ("pi", "data_s"), d["pi"]["data_s"][:-1]), mutate(d, ("format",), "x"),
                mutate(d, ("tx_model",), "none.json"), mutate(d, ("ctle",), KeyError)):
        (tmp_path / "bad.json").write_text(json.dumps(bad))
        with pytest.raises(pdm.ModelError):
            rx.RxModel.load(tmp_path / "bad.json")
    with pytest.raises(pdm.ModelError):
        rx.RxModel.load(tmp_path / "none.json")


def test_module_loads_by_path_beside_pdm():
    import importlib.util
    spec = importlib.util.spec_from_file_location("sprtx_rx_by_path", ROOT / "model" / "rx.py")
    mod = importlib.util.module_from_spec(spec)
    sys.modules["sprtx_rx_by_path"] = mod
    spec.loader.exec_module(mod)
    assert mod.FORMAT == "sprtx-rx-1" and issubclass(mod.FlatResponse, mod.pdm.ModelError)
    assert math.isclose(mod.UI, UI)
