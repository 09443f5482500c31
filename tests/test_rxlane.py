"""Known answers of the receiver's figures in the lane bench (bench/rxlane.py check_bits,
sampler_eye and energy) on waveforms built here. No simulation runs."""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "channel"))
import measure  # noqa: E402
import rxlane  # noqa: E402

UI = 40e-12
WORD16 = 16 * UI
VDD = 0.7
STEP = 0.5e-12


# ---------------------------------------------------------------------------------------------
# Bits at the deserializer


def deserializer(stream, lead_words: int = 3) -> tuple[np.ndarray, dict, float]:
    """q[15:0] and ck1g56_rx carrying the bit stream 16 bits a word, q0 first: ck1g56_rx rises at
    every word's start and q changes 50 ps later, so word_bits() reads each word at the middle of
    its period. lead_words words of zeros go first. Returns t, the waveforms and the run's end."""
    words = np.r_[np.zeros(16 * lead_words, dtype=np.int8), stream]
    words = np.r_[words, np.zeros(-words.size % 16 + 32, dtype=np.int8)].reshape(-1, 16)
    first = 1e-9
    tend = first + (len(words) + 1) * WORD16
    t = np.arange(0, tend + STEP / 2, STEP)
    phase = (t - first) % WORD16
    w = {"v(ck1g56_rx)": np.where((t >= first) & (phase < WORD16 / 2), VDD, 0.0)}
    k = np.floor((t - first - 50e-12) / WORD16).astype(int)
    inside = (k >= 0) & (k < len(words))
    for j in range(16):
        w[f"v(rq{j})"] = np.where(inside, words[np.clip(k, 0, len(words) - 1), j] * VDD, 0.0)
    return t, w, tend


def received(flips=(), latency: int = 53, n: int = 160):
    sent = measure.prbs7(n)
    got = sent.copy()
    got[list(flips)] ^= 1
    stream = np.r_[np.zeros(latency - 48, dtype=np.int8), got]   # after three words of zeros
    t, w, tend = deserializer(stream)
    return rxlane.check_bits(t, w, VDD, sent, 0.5e-9, tend), sent


def test_check_bits_counts_every_sent_bit():
    got, _ = received()
    assert (got["errors"], got["checked"], got["latency"], got["why"]) == (0, 160, 53, "")


@pytest.mark.parametrize("flips", [(0, 15, 30), (6, 7, 13, 29), (0,), (159,), (50, 100)])
def test_check_bits_reads_early_errors(flips):
    """Bits flipped before the first 16 agreeing ones are errors like any other, and every sent
    bit is still checked."""
    got, _ = received(flips)
    assert (got["errors"], got["checked"], got["latency"]) == (len(flips), 160, 53)


def test_check_bits_from_a_stated_start():
    sent = measure.prbs7(160)
    got = sent.copy()
    got[:4] ^= 1
    t, w, tend = deserializer(got)
    whole = rxlane.check_bits(t, w, VDD, sent, 0.5e-9, tend)
    assert (whole["errors"], whole["checked"]) == (4, 160)
    later = rxlane.check_bits(t, w, VDD, sent, 0.5e-9, tend, start=4)
    assert (later["errors"], later["checked"]) == (0, 156)


def test_check_bits_dead_receiver():
    sent = measure.prbs7(160)
    t, w, tend = deserializer(np.zeros(160, dtype=np.int8))
    got = rxlane.check_bits(t, w, VDD, sent, 0.5e-9, tend)
    assert (got["errors"], got["checked"], got["latency"]) == (160, 0, None)
    assert "all-zero" in got["why"]


# ---------------------------------------------------------------------------------------------
# The eye at the sampler inputs and each data sampler's instant in it


TRANSITION = 10e-12
CK_EDGE = 8e-12


def nrz(stream, t, amplitude: float = 0.1) -> np.ndarray:
    """Differential NRZ of the stream from t = 0, linear transitions centred on the bit boundaries:
    the eye opens over exactly one UI between the boundaries, its centre at the middle of a bit."""
    level = amplitude * (2.0 * np.asarray(stream, dtype=float) - 1.0)
    corners_t, corners_v = [0.0], [level[0]]
    for k in range(1, level.size):
        corners_t += [k * UI - TRANSITION / 2, k * UI + TRANSITION / 2]
        corners_v += [level[k - 1], level[k]]
    corners_t.append(level.size * UI)
    corners_v.append(level[-1])
    return np.interp(t, corners_t, corners_v)


def clock(t, rises, high: float = UI) -> np.ndarray:
    """A rail-to-rail sampler clock that crosses vdd/2 rising at each of rises and falling high later."""
    corners_t, corners_v = [0.0], [0.0]
    for r in rises:
        corners_t += [r - CK_EDGE / 2, r + CK_EDGE / 2, r + high - CK_EDGE / 2, r + high + CK_EDGE / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    corners_t.append(t[-1] + 1.0)
    corners_v.append(0.0)
    return np.interp(t, corners_t, corners_v)


def eye_run(d0_late: float = 0.0, d1_late: float = 0.0, lead: int = 20):
    """160 bits of PRBS7 after lead zeros at the sampler inputs; ckd rises at the middle of every
    even bit plus d0_late and ckd_b at the middle of every odd bit plus d1_late."""
    sent = measure.prbs7(160)
    stream = np.r_[np.zeros(lead, dtype=np.int8), sent, np.zeros(20, dtype=np.int8)]
    t = np.arange(0, stream.size * UI + STEP / 2, STEP)
    mid = (np.arange(stream.size) + 0.5) * UI
    w = {"v(xrx.sp)": VDD / 2 + nrz(stream, t) / 2, "v(xrx.sn)": VDD / 2 - nrz(stream, t) / 2,
         "v(xrx.ckd)": clock(t, mid[2::2] + d0_late), "v(xrx.ckd_b)": clock(t, mid[1::2] + d1_late),
         "v(vss_rx)": np.zeros_like(t)}
    return rxlane.sampler_eye(t, w, VDD, sent, 0.0, stream.size - 1, float(t[-1]))


def test_sampler_eye_centred():
    e = eye_run()
    assert e["why"] == ""
    assert e["height"] == pytest.approx(0.2, abs=1e-6)
    assert e["width"] == pytest.approx(1.0, abs=1e-3)
    assert e["margin"] == pytest.approx(0.5, abs=1e-3)
    assert e["d0_from_centre_ui"] == pytest.approx(0.0, abs=1e-3)
    assert e["d1_from_centre_ui"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("skew, margin", [(6e-12, 0.35), (12e-12, 0.20), (-6e-12, 0.35)])
def test_sampler_eye_shows_a_clock_skew_in_full(skew, margin):
    """ckd_b late (or early) against ckd: D1's instant moves by the whole skew, and so does the
    margin; a read at the ckd - ckd_b crossing would see half of it (0.425 UI with 6 ps late)."""
    e = eye_run(d1_late=skew)
    assert e["margin"] == pytest.approx(margin, abs=1e-3)
    assert e["d0_from_centre_ui"] == pytest.approx(0.0, abs=1e-3)
    assert e["d1_from_centre_ui"] == pytest.approx(skew / UI, abs=1e-3)


def test_sampler_eye_reads_each_sampler_on_its_own_pin():
    e = eye_run(d0_late=4e-12)
    assert e["margin"] == pytest.approx(0.4, abs=1e-3)
    assert e["d0_from_centre_ui"] == pytest.approx(0.1, abs=1e-3)
    assert e["d1_from_centre_ui"] == pytest.approx(0.0, abs=1e-3)


def test_sampler_eye_near_an_edge():
    e = eye_run(d0_late=-18e-12, d1_late=2e-12)
    assert e["margin"] == pytest.approx(0.05, abs=1e-3)
    assert e["d0_from_centre_ui"] == pytest.approx(-0.45, abs=1e-3)
    assert e["d1_from_centre_ui"] == pytest.approx(0.05, abs=1e-3)


# ---------------------------------------------------------------------------------------------
# The receiver's energy against its die's supply


BLOCK_MA = {"fe": 3.0, "ck": 5.0, "sa": 1.0, "des": 2.0, "bia": 0.5, "trm": 4.0}


def supply(block_ma: dict = BLOCK_MA, total_ma: float | None = None, ref_ma: float = 0.1):
    """Constant currents as ngspice gives them: a sense into its block is positive, a source that
    delivers current is negative."""
    t = np.linspace(0, 10e-9, 1001)
    total_ma = sum(block_ma.values()) if total_ma is None else total_ma
    w = {f"i(v.xrx.v{b})": np.full_like(t, ma * 1e-3) for b, ma in block_ma.items()}
    w["i(vsup_rx)"] = np.full_like(t, -total_ma * 1e-3)
    w["i(vref_rx)"] = np.full_like(t, -ref_ma * 1e-3)
    return rxlane.energy(t, w, VDD, 1e-9, 9e-9, 25e9)


def test_energy_known_answer():
    en = supply()
    # blocks without the termination, and the reference: 11.6 mA at 0.7 V, 8.12 mW, 0.3248 pJ/bit
    assert en["power_mw"] == pytest.approx(8.12, rel=1e-9)
    assert en["energy_pj"] == pytest.approx(0.3248, rel=1e-9)
    assert en["i_ma"] == pytest.approx(BLOCK_MA)


def test_energy_within_the_closure():
    en = supply(total_ma=15.5 * 1.005)
    assert en["energy_pj"] == pytest.approx(0.3248, rel=1e-9)


@pytest.mark.parametrize("total_ma", [15.5 * 1.02, 15.5 / 1.02, 15.5 + 2.0])
def test_energy_fails_a_block_outside_the_senses(total_ma):
    """The die draws 2 % more than its sensed blocks (or a block of 2 mA is fed outside a sense),
    or the senses read 2 % more than the die: the bench fails."""
    with pytest.raises(rxlane.RxError, match="against the die's"):
        supply(total_ma=total_ma)


def test_energy_fails_a_reversed_sense():
    """The samplers' sense wired backwards: their sum still meets the die's total, but the
    samplers' current is not a load's."""
    reversed_sa = {**BLOCK_MA, "sa": -1.0}
    with pytest.raises(rxlane.RxError, match="sa reads"):
        supply(reversed_sa)
    with pytest.raises(rxlane.RxError, match="reference"):
        supply(ref_ma=-0.1)
