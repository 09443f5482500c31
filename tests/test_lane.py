"""Known answers of the figure paths that read a circuit that does not work (design review T3).

The lane's own functions (bench/lane.py far_end, model_error_pct, launch_edges), the timing bench's
clock check (bench/measure.py clock_edges) and the emphasis bench's de-emphasis table run on the cases in
tests/cases (tests/cases/gen_cases.py writes them) and on waveforms built here. No simulation runs.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "channel"))
import driver  # noqa: E402
import emphasis  # noqa: E402
import lane  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

UI = 40e-12


def wave(name: str):
    w = measure.load(CASES / f"{name}.csv")
    keys = ("t0", "n", "tstop")
    return w.cols["time"], w.cols["value"], {k: float(w.meta[k]) for k in keys if k in w.meta}


def bits_case(name: str) -> dict:
    """A bits case of tests/cases through the lane's figure path (254 bits of PRBS7 sent)."""
    t, v, m = wave(name)
    return lane.far_end(t, v, m["t0"], int(m["n"]), measure.prbs7(254), m["tstop"])


# ---------------------------------------------------------------------------------------------
# The far end


def test_flat_far_end_is_a_closed_eye(capsys):
    """A flat far end: every sent bit an error and none checked (no lock), height 0, width 0,
    printed as figures (no exit), and the model's eye cannot agree with it, open or closed."""
    fe = bits_case("flat")
    assert fe["errors"] == 254 and fe["checked"] == 0
    assert fe["height"] <= 0 and fe["width"] == 0
    assert fe["latency"] is None and "all-zero" in fe["why"]
    for k, v, fmt in (("bit_errors", fe["errors"], "{:d}"), ("eye_height_mv", fe["height"] * 1e3, "{:.2f}"),
                      ("eye_width_ui", fe["width"], "{:.3f}"),
                      ("model_error_pct", lane.model_error_pct(None, fe["height"] * 1e3), "{:.2f}")):
        spice.figure(k, v, fmt)
    out = capsys.readouterr().out
    assert "bit_errors = 254" in out and "eye_width_ui = 0.000" in out
    assert "model_error_pct = 100.00" in out
    for model_mv in (None, -3.0, 0.0, 60.0):
        assert lane.model_error_pct(model_mv, fe["height"] * 1e3) >= 100


def test_stuck_and_inverted_far_ends_are_closed():
    for name in ("all_zeros", "all_ones", "prbs7_inverted"):
        fe = bits_case(name)
        assert (fe["errors"], fe["checked"], fe["height"], fe["width"]) == (254, 0, 0.0, 0.0), name


def test_ideal_far_end_is_measured():
    """PRBS7 at +-100 mV with 10 ps edges and no ISI: no error, 254 bits from index 5, a 200 mV
    eye, 1 UI wide (every edge crosses at the UI boundary: gen_cases.py's width with c1 = cm1 = 0)."""
    fe = bits_case("prbs7_ideal")
    assert (fe["errors"], fe["checked"], fe["latency"], fe["why"]) == (0, 254, 5, "")
    assert fe["height"] == pytest.approx(0.2, abs=1e-6)
    assert fe["width"] == pytest.approx(1.0, abs=1e-6)
    assert lane.model_error_pct(fe["height"] * 1e3 * 1.1, fe["height"] * 1e3) == pytest.approx(10.0)
    one = bits_case("prbs7_flip")
    assert (one["errors"], one["checked"]) == (1, 254)


def test_far_end_reads_early_errors():
    """Sent bits flipped on the line before the first 16 agreeing ones (0, 15 and 30; 6, 7, 13 and
    29) are errors, and every sent bit is checked: the transmitter's count starts at lane.SENT_FROM,
    not at lock."""
    sent = measure.prbs7(254)
    lead = 5
    t = np.arange(0, (lead + sent.size + 2) * UI + 0.5e-12, 1e-12)
    for flips in ((0, 15, 30), (6, 7, 13, 29)):
        line = sent.copy()
        line[list(flips)] ^= 1
        level = 0.1 * (2.0 * np.r_[np.zeros(lead), line, line[-1:], line[-1:]] - 1.0)
        corners_t = np.r_[0.0, np.repeat(np.arange(1, level.size) * UI, 2) + np.tile([-5e-12, 5e-12],
                                                                                      level.size - 1),
                          level.size * UI]
        corners_v = np.r_[level[0], np.column_stack([level[:-1], level[1:]]).ravel(), level[-1]]
        v = np.interp(t, corners_t, corners_v)
        fe = lane.far_end(t, v, 0.0, lead + sent.size, sent, float(t[-1]))
        assert (fe["errors"], fe["checked"], fe["latency"]) == (len(flips), 254, lead), flips
    assert lane.SENT_FROM == 0


def test_unreadable_far_end_still_fails():
    """A far end that cannot be read is an error, never a closed eye."""
    t, v, m = wave("flat")
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(measure.MeasureError) as e:
        lane.far_end(t, bad, m["t0"], int(m["n"]), measure.prbs7(254), m["tstop"])
    assert not isinstance(e.value, measure.NoLock) and "NaN" in str(e.value)
    with pytest.raises(measure.MeasureError) as e:
        lane.far_end(t, v, m["t0"], int(m["n"]), measure.prbs7(254), m["tstop"] + 1e-9)
    assert not isinstance(e.value, measure.NoLock) and "short of its end time" in str(e.value)


# ---------------------------------------------------------------------------------------------
# Clocks


def test_clock_prerun_without_an_edge_falls_back():
    """ck1g56 stuck low: the pre-run's edge finder gives the 640 ps grid from one period after
    dp_rst's release and says why; a running ck1g56 gives its own rising edges."""
    t, v, _ = wave("ck1g56_stuck")
    rise, why = lane.launch_edges(t, v, 0.7)
    assert "ck1g56 has 0 rising edges" in why
    assert np.allclose(rise, lane.DPRST_END + 640e-12 * np.arange(1, 4))
    assert rise[rise > lane.DPRST_END][0] == pytest.approx(lane.DPRST_END + 640e-12)
    t, v, _ = wave("ck1g56_live")
    rise, why = lane.launch_edges(t, v, 0.7)
    assert why == ""
    assert np.allclose(rise, 0.6e-9 + 640e-12 * np.arange(5), atol=1e-15)


def test_clock_edges_classify():
    t, v, _ = wave("ck1g56_live")
    with pytest.raises(measure.NoClock, match="period"):      # 1.5625 GHz read against 160 ps
        measure.clock_edges(t, v, 0.35, 0.4e-9, 160e-12, 2e-12, 3)
    with pytest.raises(measure.NoClock, match="falling edges"):
        measure.clock_edges(t, np.full_like(t, 0.7), 0.35, 0.4e-9, 640e-12, 5e-12, 3, "fall")
    bad = v.copy()
    bad[10] = np.inf
    with pytest.raises(measure.MeasureError) as e:
        measure.clock_edges(t, bad, 0.35, 0.4e-9, 640e-12, 5e-12, 3)
    assert not isinstance(e.value, measure.NoClock)
    fall = measure.clock_edges(t, v, 0.35, 0.4e-9, 640e-12, 5e-12, 3, "fall")
    assert np.allclose(fall, 0.92e-9 + 640e-12 * np.arange(5), atol=1e-15)


def test_prbs7_words():
    words = lane.prbs7_words(10)
    bits = np.array([(w >> i) & 1 for w in words for i in range(16)])
    assert np.array_equal(bits, measure.prbs7(160))


# ---------------------------------------------------------------------------------------------
# The emphasis bench's de-emphasis


def levels(main: float, cursor: float, offset: float = 0.4e-3) -> dict:
    """One code's four patterns as (v(txp), v(txn), tails...): Vd = main b - cursor c (V), both
    taps pushing the same way on b != c, with a static pad offset that the levels cancel."""
    out = {}
    for b, c in emphasis.PATTERNS:
        vd = main * (2 * b - 1) - cursor * (2 * c - 1) + offset
        out[(b, c)] = np.array([0.7 + vd / 2, 0.7 - vd / 2, 0.2, 0.2, 0.2])
    return out


def test_de_table_reads_a_dead_output_as_0_db():
    n = emphasis.SWEEPS["post"]
    live = {(code,) + bc: x for code in range(n)
            for bc, x in levels(0.15, 0.15 * code / 40).items()}
    t = emphasis.de_table(live, "post")
    want = [20 * math.log10((1 + k / 40) / (1 - k / 40)) for k in range(n)]
    assert np.allclose(t[:, 3], want, atol=1e-9)
    dead = {(code,) + bc: x for code in range(n) for bc, x in levels(20e-6, 5e-6 * code / n).items()}
    assert np.all(emphasis.de_table(dead, "post")[:, 3] == 0.0)
    # a cursor stronger than the main: the steady level changes sign, 0 dB rather than an exit
    over = {(code,) + bc: x for code in range(n) for bc, x in levels(0.1, 0.2).items()}
    assert np.all(emphasis.de_table(over, "post")[:, 3] == 0.0)


def test_tx_core_is_tx_out_without_its_predrivers():
    out = [ln for ln in spice.level_text("tx_out").splitlines() if ln.startswith("X")]
    core = emphasis.core_text().splitlines()
    assert core[0].split()[:2] == [".subckt", "tx_core"]
    assert [ln for ln in core if ln.startswith("X")] == [ln for ln in out
                                                         if not ln.startswith("Xpd_")]
    ports = core[0].split()[2:]
    for stream, net in emphasis.SLICE.items():
        assert f"{net}_p" in ports and f"{net}_n" in ports
        assert any(ln.startswith("Xpd_") and ln.split()[1] == f"{stream}_p"
                   and ln.split()[3] == f"{net}_p" for ln in out)


def test_spiral_known_answer():
    # 2 turns, 60 um outer, 2 um wide, 1 um apart: d_in 50 um, d_avg 55 um, rho 1/11,
    # 2.34 mu0 4 (55 um) / (1 + 2.75 / 11) = 0.5175 nH
    assert driver.spiral_l(2, 60e-6, 2e-6, 1e-6) == pytest.approx(0.5175e-9, rel=1e-3)
    assert driver.spiral_l(3, 10e-6, 3e-6, 1.5e-6) == 0.0


def test_tcoil_area_from_the_cell():
    net = spice.cells()
    area, l_total = driver.tcoil_area(net)
    side = math.sqrt(area / 2) * 1e-6
    assert driver.spiral_l(3, side, 3e-6, 1.5e-6) == pytest.approx(l_total, rel=1e-6)
    assert 1000 < area < 20000
    assert driver.tcoil_area(net.replace("params: ", "")) == (area, l_total)  # signoff's form
    with pytest.raises(spice.SimError):
        driver.tcoil_area(net.replace(".subckt tcoil", ".subckt tcoil_gone"))
    with pytest.raises(spice.SimError):
        driver.tcoil_area(net.replace(" k=0.5", ""))


def test_model_senses_the_drains():
    model = lane._bench_module("model")
    text = model.tx_out_sensed()
    for side in "pn":
        assert f"Vsd{side} d{side} d{side}_t 0" in text
        assert f"Xtc{side} tx{side} d{side}_t t{side} vss tcoil" in text
    assert "c3 0" in model.output_network(3, None, 1e-13)
    assert "Xc3 a3 r3 ch14" in model.output_network(3, "ch14", 1e-13)
