"""measure: the eye, bit decisions, duty, droop, de-emphasis and return loss of sprtx waveforms.

Pure numpy, no simulation. Every measurement checks its waveform first and raises MeasureError,
never a number, when the waveform cannot carry the figure (NoLock and NoClock for decisions or a
clock that never fit); a closed eye is a figure (height <= 0, width 0), not an error. The command
line reads a CSV of `# key = value` header lines, a column line and numbers, prints `name = value`
lines, and exits 1 on a MeasureError and 2 on bad usage (the known-answer cases in tests/cases).

    python3 bench/measure.py FILE [--measure eye|bits|duty|droop|de|rl] [--ui S] [--t0 S] ...
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

UI = 40e-12  # 25 Gb/s
RTOL_END = 1e-6  # a stated end time is met within this relative tolerance


class MeasureError(RuntimeError):
    """A waveform that cannot give a trustworthy figure."""


class StepTooCoarse(MeasureError):
    """Pulses too narrow for the run's time step: the same run at a finer step can measure them."""


class NoLock(MeasureError):
    """Decisions, read from a good waveform, that never lock to the sent sequence: a dead, stuck or
    scrambled lane. A bench may read this as a closed eye; it is never an error-free result."""


class NoClock(MeasureError):
    """A good waveform of a clock that does not run at its period: too few edges, or edges off it."""


# ---------------------------------------------------------------------------------------------
# PRBS7


def prbs7(n: int) -> np.ndarray:
    """First n bits of PRBS7 (x^7 + x^6 + 1, seed all ones, seed bits out first): b[k] = b[k-6] ^ b[k-7].

    A period reads 1111111 0000001 0000011 0000101 ... (127 bits, 64 ones)."""
    if n < 0:
        raise MeasureError("prbs7: negative length")
    out = np.empty(n, dtype=np.int8)
    state = [1] * 7  # state[0] leaves next; state[6] is the newest bit
    for k in range(n):
        out[k] = state[0]
        new = state[1] ^ state[0]  # b[k+7] = b[k+1] ^ b[k]
        state = state[1:] + [new]
    return out


def sequence(spec: str) -> np.ndarray:
    """A named transmitted sequence: 'prbs7:N' is prbs7(N)."""
    name, _, n = spec.partition(":")
    if name.strip() != "prbs7" or not n.strip().isdigit():
        raise MeasureError(f"sequence {spec!r}: only 'prbs7:N' is known")
    return prbs7(int(n))


# ---------------------------------------------------------------------------------------------
# Checks shared by every measurement


def check_wave(t, v, start: float | None = None, end: float | None = None,
               tstop: float | None = None, max_step: float | None = None,
               what: str = "waveform") -> tuple[np.ndarray, np.ndarray]:
    """Return t, v as float arrays, or raise MeasureError.

    start, end: the window the measurement needs; the waveform must cover it.
    tstop: the run's stated end time; the last sample must be at it (short: the run stopped early;
    beyond it: the time base is not the stated one).
    max_step: the coarsest time step the measurement accepts inside the window.
    """
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"{what}: not numbers ({e})") from e
    if t.ndim != 1 or v.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"{what}: time and value arrays differ in shape ({t.shape}, {v.shape})")
    if t.size < 2:
        raise MeasureError(f"{what}: empty waveform ({t.size} samples)")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{what}: NaN or inf in the waveform")
    dt = np.diff(t)
    if np.any(dt <= 0):
        k = int(np.argmax(dt <= 0))
        raise MeasureError(f"{what}: time base not increasing at sample {k + 1} "
                           f"({t[k]:.6g} s then {t[k + 1]:.6g} s)")
    if tstop is not None:
        tol = RTOL_END * abs(tstop) + 1e-18
        if t[-1] < tstop - tol:
            raise MeasureError(f"{what}: run stopped at {t[-1]:.6g} s, short of its end time "
                               f"{tstop:.6g} s")
        if t[-1] > tstop + tol:
            raise MeasureError(f"{what}: time base does not match the stated one (last sample "
                               f"{t[-1]:.6g} s, stated end {tstop:.6g} s)")
    if start is not None and t[0] > start:
        raise MeasureError(f"{what}: starts at {t[0]:.6g} s, after the window start {start:.6g} s")
    if end is not None and t[-1] < end * (1 - 1e-12) - 1e-21:
        raise MeasureError(f"{what}: ends at {t[-1]:.6g} s, short of the window end {end:.6g} s")
    if start is not None and end is not None and not end > start:
        raise MeasureError(f"{what}: empty window {start:.6g} .. {end:.6g} s")
    if max_step is not None:
        lo = 0 if start is None else max(int(np.searchsorted(t, start, "right")) - 1, 0)
        hi = t.size if end is None else min(int(np.searchsorted(t, end, "left")) + 1, t.size)
        step = float(np.max(dt[lo:max(hi - 1, lo + 1)]))
        if step > max_step:
            raise MeasureError(f"{what}: time step {step:.4g} s in the window is coarser than "
                               f"{max_step:.4g} s")
    return t, v


def _bits01(x, what: str) -> np.ndarray:
    a = np.asarray(x)
    if a.ndim != 1 or a.size == 0:
        raise MeasureError(f"{what}: no bits")
    if not np.all((a == 0) | (a == 1)):
        raise MeasureError(f"{what}: bits other than 0 and 1")
    return a.astype(np.int8)


# ---------------------------------------------------------------------------------------------
# Bit decisions and the comparison with the transmitted sequence (R6)


def bits(t, v, ui: float, phase: float, t0: float, n: int, threshold: float = 0.0,
         tstop: float | None = None) -> np.ndarray:
    """n decisions: bit k = v(t0 + k*ui + phase) > threshold (linear interpolation)."""
    if n < 1 or not 0 <= phase < ui:
        raise MeasureError(f"bits: n = {n}, phase = {phase:.4g} s outside 0 .. ui")
    ts = t0 + np.arange(n) * ui + phase
    t, v = check_wave(t, v, start=t0, end=float(ts[-1]), tstop=tstop, max_step=ui / 2,
                      what="bits")
    return (np.interp(ts, t, v) > threshold).astype(np.int8)


class Check(NamedTuple):
    errors: int
    bits_checked: int
    latency: int


def compare(decided, sent, start: int = 0, nlock: int = 16) -> Check:
    """Compare decisions with the transmitted sequence; return (errors, bits_checked, latency).

    latency: decided[i] carries sent[i - latency], found as the unique peak of the +-1
    correlation over every shift with any overlap. Every sent bit from sent[start] on that falls
    inside the decisions is checked, and every disagreement is an error: start is the bits that a
    bench's fixed start-up does not let through, never where the decisions happen to agree. A run
    of nlock agreeing bits among the checked ones is required as the proof of lock. Raises NoLock
    on an all-zero or all-one decision stream, a peak that is not unique or not positive, and no
    lock; MeasureError on bits that are not 0 and 1, a constant sent sequence or a start outside it.
    """
    d = _bits01(decided, "compare: decisions")
    s = _bits01(sent, "compare: sent sequence")
    if not d.any():
        raise NoLock("compare: all-zero decision stream (dead lane)")
    if d.all():
        raise NoLock("compare: all-one decision stream (stuck lane)")
    if s.all() or not s.any():
        raise MeasureError("compare: the sent sequence is constant; no latency can be found")
    if nlock < 1 or d.size < nlock or s.size < nlock:
        raise MeasureError(f"compare: fewer bits than the lock length {nlock}")
    if not 0 <= start < s.size:
        raise MeasureError(f"compare: start {start} outside the {s.size} sent bits")
    dp = 2.0 * d - 1.0
    sp = 2.0 * s - 1.0
    # corr[L + len(s) - 1] = sum_i dp[i] * sp[i - L], every L with overlap.
    corr = np.correlate(dp, sp, mode="full")
    peak = corr.max()
    if np.count_nonzero(corr == peak) > 1:
        raise NoLock(f"compare: correlation peak {peak:.0f} is not unique")
    if peak <= 0:
        raise NoLock("compare: no lock (no positive correlation with the sent sequence)")
    lat = int(np.argmax(corr)) - (s.size - 1)
    i0, i1 = max(0, lat + start), min(d.size, lat + s.size)
    agree = d[i0:i1] == s[i0 - lat:i1 - lat]
    if agree.size < nlock:
        raise NoLock(f"compare: no lock (fewer than {nlock} sent bits from bit {start} inside "
                     f"the decisions at latency {lat})")
    runs = np.convolve(agree.astype(int), np.ones(nlock, dtype=int), mode="valid")
    if not np.any(runs == nlock):
        raise NoLock(f"compare: no lock ({nlock} agreeing bits never seen at latency {lat})")
    return Check(int(np.count_nonzero(~agree)), int(agree.size), lat)


def labels(sent, latency: int, n: int) -> np.ndarray:
    """Bits carried by UIs 0..n-1 of the decision window: sent[k - latency]; all must exist."""
    s = _bits01(sent, "labels")
    k = np.arange(n) - latency
    if n < 1 or k[0] < 0 or k[-1] >= s.size:
        raise MeasureError(f"labels: UIs 0..{n - 1} at latency {latency} fall outside the "
                           f"{s.size} sent bits")
    return s[k]


# ---------------------------------------------------------------------------------------------
# Eye


@dataclass
class Eye:
    height: float        # V, inner opening at the best phase; <= 0 for a closed eye
    width: float         # UI, span of positive opening contiguous with the best phase
    phase: float         # s after t0 + k*ui where bit k is best sampled
    n_ui: int            # UIs folded
    phases: np.ndarray   # s, the phase grid, centre - ui .. centre + ui
    opening: np.ndarray  # V, inner opening at each phase


def eye(t, v, ui: float, t0: float, tend: float, labels, centre: float | None = None,
        nph: int = 80, tstop: float | None = None) -> Eye:
    """Inner eye of a differential waveform over the whole UIs from t0 to tend.

    labels[k] is the bit decided at t0 + k*ui + centre (centre = ui/2 when t0 sits on a bit
    boundary; else the phase at which the latency was found, see find_phase()). Each bit is folded
    over two UIs around its decision point, centre - ui .. centre + ui, resampled at nph phases a UI,
    so the fold never cuts a bit in two. At each phase the opening is the lowest sample of the bits
    labelled 1 minus the highest of those labelled 0. Best phase: the centre of the widest run of
    phases at the largest opening; height: that opening. Width: the span of positive opening
    contiguous with the best phase, its ends placed by linear interpolation, at most 1 UI; 0 for a
    closed eye.
    """
    centre = ui / 2 if centre is None else centre
    if not ui > 0 or nph < 8:
        raise MeasureError(f"eye: ui = {ui}, nph = {nph}")
    n_ui = int(np.floor((tend - t0) / ui + 1e-9))
    if n_ui < 2:
        raise MeasureError(f"eye: window {t0:.6g} .. {tend:.6g} s holds fewer than 2 UIs")
    phases = centre + np.arange(-nph, nph + 1) * (ui / nph)
    first = t0 + phases[0]
    last = t0 + (n_ui - 1) * ui + phases[-1]
    t, v = check_wave(t, v, start=first, end=last, tstop=tstop, max_step=ui / 4, what="eye")
    lab = _bits01(labels, "eye: labels")
    if lab.size < n_ui:
        raise MeasureError(f"eye: {lab.size} labels for {n_ui} UIs")
    lab = lab[:n_ui].astype(bool)
    if lab.all() or not lab.any():
        raise MeasureError("eye: the window carries only ones or only zeros")
    grid = t0 + np.arange(n_ui)[:, None] * ui + phases[None, :]
    y = np.interp(grid, t, v)
    opening = y[lab].min(axis=0) - y[~lab].max(axis=0)
    height = float(opening.max())
    # Best phase: centre of the longest run at the peak (1 uV tolerance for flat tops).
    k = _centre_of_longest_run(opening >= height - 1e-6)
    width = 0.0 if height <= 0 else min(_open_span(opening, k) / nph, 1.0)
    return Eye(height, width, float(phases[k]), n_ui, phases, opening)


def _open_span(op: np.ndarray, k: int) -> float:
    """Length, in grid steps, of the positive run of op around op[k] > 0, ends interpolated."""
    hi = k
    while hi + 1 < op.size and op[hi + 1] > 0:
        hi += 1
    lo = k
    while lo > 0 and op[lo - 1] > 0:
        lo -= 1
    if lo == 0 or hi == op.size - 1:
        raise MeasureError("eye: the opening reaches the end of the two-UI fold; labels or "
                           "centre do not match the waveform")
    right = hi + op[hi] / (op[hi] - op[hi + 1])
    left = lo - op[lo] / (op[lo] - op[lo - 1])
    return float(right - left)


def _centre_of_longest_run(mask: np.ndarray) -> int:
    """Index at the centre of the longest run of True (the first such run)."""
    best_len, best_first, run_len = 0, 0, 0
    for j, x in enumerate(mask):
        run_len = run_len + 1 if x else 0
        if run_len > best_len:
            best_len, best_first = run_len, j - run_len + 1
    return best_first + (best_len - 1) // 2


def find_phase(t, v, ui: float, t0: float, n: int, sent, nphase: int = 16,
               threshold: float = 0.0, tstop: float | None = None,
               start: int = 0) -> tuple[float, Check]:
    """Decision phase and comparison for a waveform whose bit boundaries are not known.

    Decides at nphase phases across the UI; keeps the phases whose comparison (compare(), from
    sent[start] on) succeeds with the fewest errors and returns the centre of the longest
    (circular) run of them with its Check.
    Raises if no phase gives a comparison (each phase's reason is in the message): NoLock when
    every phase was decided and failed to lock, MeasureError when a phase could not be decided.
    """
    results: list[Check | None] = []
    why = []
    locked_out = True
    for j in range(nphase):
        ph = j * ui / nphase
        try:
            results.append(compare(bits(t, v, ui, ph, t0, n, threshold, tstop), sent, start))
        except MeasureError as e:
            results.append(None)
            why.append(f"{ph * 1e12:.1f} ps: {e}")
            locked_out = locked_out and isinstance(e, NoLock)
    good = [r for r in results if r is not None]
    if not good:
        raise (NoLock if locked_out else MeasureError)(
            "find_phase: no phase gives a comparison; " + "; ".join(why[:4]))
    least = min(r.errors for r in good)
    mask = np.array([r is not None and r.errors == least for r in results])
    if mask.all():
        j = 0
    else:  # circular: rotate so that the scan starts just after a phase that is not kept
        s = int(np.argmin(mask)) + 1
        j = (s + _centre_of_longest_run(np.roll(mask, -s))) % nphase
    return j * ui / nphase, results[j]


# ---------------------------------------------------------------------------------------------
# Duty cycle (R8), droop, supply currents, de-emphasis


def crossings(t, v, threshold: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """Rising and falling threshold crossing times, by linear interpolation between samples."""
    above = v > threshold
    i = np.flatnonzero(above[1:] != above[:-1])
    tc = t[i] + (threshold - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    rising = above[i + 1]
    return tc[rising], tc[~rising]


def clock_edges(t, v, threshold: float, after: float, period: float, tol: float, n: int,
                edge: str = "rise", tstop: float | None = None, what: str = "clock") -> np.ndarray:
    """Rising (edge="rise") or falling crossings of a clock after `after`: at least n of them, every
    interval within tol of period. Raises NoClock on a readable waveform that has fewer edges or
    edges off the period, MeasureError on one that cannot be read."""
    t, v = check_wave(t, v, tstop=tstop, what=what)
    rise, fall = crossings(t, v, threshold)
    e = (rise if edge == "rise" else fall)
    e = e[e > after]
    if e.size < n:
        raise NoClock(f"{what} has {e.size} {'rising' if edge == 'rise' else 'falling'} edges after "
                      f"{after * 1e9:.2f} ns, not {n} or more")
    if e.size > 1 and np.max(np.abs(np.diff(e) - period)) > tol:
        raise NoClock(f"{what} period {np.round(np.diff(e) * 1e12, 1)} ps is not "
                      f"{period * 1e12:.0f} ps")
    return e


def duty(t, v, threshold: float = 0.0, t0: float | None = None, t1: float | None = None,
         tstop: float | None = None) -> float:
    """Duty cycle in percent: high time over whole periods, first to last rising crossing in t0..t1."""
    t, v = check_wave(t, v, start=t0, end=t1, tstop=tstop, what="duty")
    lo = t[0] if t0 is None else t0
    hi = t[-1] if t1 is None else t1
    rise, fall = crossings(t, v, threshold)
    rise = rise[(rise >= lo) & (rise <= hi)]
    if rise.size < 2:
        raise MeasureError(f"duty: fewer than one whole period in {lo:.6g} .. {hi:.6g} s")
    fall = fall[(fall > rise[0]) & (fall < rise[-1])]
    if fall.size != rise.size - 1:
        raise MeasureError(f"duty: {rise.size} rising and {fall.size} falling crossings do not "
                           "alternate")
    high = fall - rise[:-1]
    low = rise[1:] - fall
    # Each pulse must span at least two samples, or its crossings are guesses.
    inside = (t >= rise[0]) & (t <= rise[-1])
    step = float(np.max(np.diff(t[inside]))) if np.count_nonzero(inside) > 1 else np.inf
    if step > 0.5 * min(high.min(), low.min()):
        raise StepTooCoarse(f"duty: time step {step:.4g} s too coarse for pulses of "
                           f"{min(high.min(), low.min()):.4g} s")
    return float(100.0 * high.sum() / (rise[-1] - rise[0]))


def droop(t, vdd_minus_vss, t0: float, t1: float, tstop: float | None = None) -> float:
    """Peak-to-peak of the die supply (vdd - vss) in t0..t1, in mV."""
    t, v = check_wave(t, vdd_minus_vss, start=t0, end=t1, tstop=tstop, what="droop")
    inside = v[(t >= t0) & (t <= t1)]
    ends = np.interp([t0, t1], t, v)
    allv = np.concatenate([inside, ends])
    return float(1e3 * (allv.max() - allv.min()))


def loads(currents: dict, what: str) -> None:
    """Every current (A, positive into its block) must be a load's: finite and above zero. A sense
    wired backwards reads negative and would take its block off the energy."""
    for name, i in currents.items():
        if not (np.isfinite(i) and i > 0):
            raise MeasureError(f"{what}: {name} reads {i * 1e3:.4g} mA, not a load's current")


def supply_sum(total: float, parts: dict, what: str, tol: float = 0.01) -> float:
    """The sensed block currents (A) against the die's total supply current; returns their sum's
    miss as a fraction of the total. Each part and the total must be a load, and the sum must
    meet the total within tol, else a block fed outside its sense, or a sense left out, would
    pass unseen."""
    loads({**parts, "the total supply current": total}, what)
    miss = (sum(parts.values()) - total) / total
    if not abs(miss) <= tol:
        raise MeasureError(f"{what}: the sensed blocks draw {sum(parts.values()) * 1e3:.4f} mA, "
                           f"{miss * 100:+.2f} % against the die's {total * 1e3:.4f} mA "
                           f"(at most {tol * 100:g} %)")
    return float(miss)


def de_db(transition_level: float, steady_level: float) -> float:
    """De-emphasis in dB: 20 log10(transition / steady); both levels positive."""
    a, b = float(transition_level), float(steady_level)
    if not (np.isfinite(a) and np.isfinite(b) and a > 0 and b > 0):
        raise MeasureError(f"de_db: levels {a:.6g}, {b:.6g} must be finite and positive")
    return float(20.0 * np.log10(a / b))


def de_levels(t, v, ui: float, t0: float, tend: float, run: int = 8,
              phase: float | None = None, tstop: float | None = None) -> tuple[float, float]:
    """Transition and steady levels (V, half the differential swing) of a repeated run-ones,
    run-zeros pattern, at the bit centres, averaged over the whole pattern periods in t0..tend.

    t0 is the start of a first one-bit of the pattern. Transition = (first one - first zero) / 2,
    steady = (last one - last zero) / 2. Raises if any period's levels have the wrong sign
    (pattern not aligned to t0).
    """
    if run < 2:
        raise MeasureError(f"de_levels: run {run} must be at least 2")
    phase = ui / 2 if phase is None else phase
    per = 2 * run * ui
    nper = int(np.floor((tend - t0) / per + 1e-9))
    if nper < 1:
        raise MeasureError("de_levels: fewer than one whole pattern period in the window")
    t, v = check_wave(t, v, start=t0, end=tend, tstop=tstop, max_step=ui / 4, what="de_levels")
    base = t0 + np.arange(nper) * per + phase
    one_t = np.interp(base, t, v)
    one_s = np.interp(base + (run - 1) * ui, t, v)
    zero_t = np.interp(base + run * ui, t, v)
    zero_s = np.interp(base + (2 * run - 1) * ui, t, v)
    if not (np.all(one_t > 0) and np.all(one_s > 0) and np.all(zero_t < 0) and np.all(zero_s < 0)):
        raise MeasureError("de_levels: levels of the wrong sign; pattern not aligned to t0")
    return float(np.mean(one_t - zero_t) / 2), float(np.mean(one_s - zero_s) / 2)


# ---------------------------------------------------------------------------------------------
# Return loss and pad capacitance (R7)

RL_LO, RL_HI = 0.1e9, 6.25e9     # the return-loss band
RL_POINTS = 124                  # an .ac sweep of the band in 50 MHz steps


def check_freq(f, z, fmin: float, fmax: float) -> tuple[np.ndarray, np.ndarray]:
    """Return f, z (complex), or raise: finite, increasing, and covering fmin .. fmax."""
    try:
        f = np.asarray(f, dtype=float)
        z = np.asarray(z, dtype=complex)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"impedance: not numbers ({e})") from e
    if f.ndim != 1 or f.shape != z.shape or f.size < 2:
        raise MeasureError(f"impedance: {f.size} points, shapes {f.shape} and {z.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(z))):
        raise MeasureError("impedance: NaN or inf")
    if np.any(np.diff(f) <= 0):
        raise MeasureError("impedance: frequency not increasing")
    if f[0] > fmin * (1 + 1e-9) or f[-1] < fmax * (1 - 1e-9):
        raise MeasureError(f"impedance: sweep {f[0]:.4g} .. {f[-1]:.4g} Hz does not cover "
                           f"{fmin:.4g} .. {fmax:.4g} Hz")
    return f, z


def return_loss(f, z_diff, z0: float = 100.0) -> np.ndarray:
    """Return loss in dB at each frequency: -20 log10 |(Z - z0) / (Z + z0)|."""
    z = np.asarray(z_diff, dtype=complex)
    gamma = np.abs((z - z0) / (z + z0))
    with np.errstate(divide="ignore"):
        return -20.0 * np.log10(gamma)


def return_loss_db(f, z_diff, z0: float = 100.0, fmin: float = RL_LO,
                   fmax: float = RL_HI) -> float:
    """Worst (lowest) differential return loss in fmin..fmax, in dB."""
    return worst_return_loss(f, z_diff, z0, fmin, fmax)[0]


def worst_return_loss(f, z_diff, z0: float = 100.0, fmin: float = RL_LO,
                      fmax: float = RL_HI) -> tuple[float, float]:
    """Worst (lowest) differential return loss in fmin..fmax, in dB, and the frequency of it.

    The band edges are included by linear interpolation of Z between sweep points.
    """
    f, z = check_freq(f, z_diff, fmin, fmax)
    band = (f > fmin) & (f < fmax)
    fe = np.array([fmin, fmax])
    ze = np.interp(fe, f, z.real) + 1j * np.interp(fe, f, z.imag)
    fb = np.concatenate([fe[:1], f[band], fe[1:]])
    rl = return_loss(fb, np.concatenate([ze[:1], z[band], ze[1:]]), z0)
    k = int(np.argmin(rl))
    return float(rl[k]), float(fb[k])


def pad_cap(f, z_diff, f_at: float = 6.25e9) -> float:
    """Differential pad capacitance Im(Y) / omega at f_at, in F (per side it is twice this)."""
    f, z = check_freq(f, z_diff, f_at, f_at)
    y = 1.0 / z
    im = np.interp(f_at, f, y.imag)
    return float(im / (2 * np.pi * f_at))


# ---------------------------------------------------------------------------------------------
# Waveform files and the command line


@dataclass
class WaveFile:
    meta: dict          # header `key = value`, values as text
    cols: dict          # column name -> float array


def load(path) -> WaveFile:
    """Read a CSV waveform: `# key = value` header lines, a column line, rows of numbers.

    Raises MeasureError on a missing or empty file, a row that does not parse or has the wrong
    number of fields, and NaN or inf.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    text = path.read_text(errors="replace")
    meta: dict = {}
    names: list[str] | None = None
    rows: list[list[float]] = []
    for no, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if s.startswith("#"):
            key, eq, val = s[1:].partition("=")
            if eq and names is None:
                meta[key.strip()] = val.strip()
            continue
        fields = [x.strip() for x in s.split(",")]
        if names is None:
            names = [x.lower() for x in fields]
            continue
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{no}: {len(fields)} fields, expected {len(names)} "
                               f"(truncated or garbled line {s[:40]!r})")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as e:
            raise MeasureError(f"{path}:{no}: unparsed line {s[:40]!r}") from e
    if names is None or not rows:
        raise MeasureError(f"{path}: empty waveform file (no data rows)")
    arr = np.array(rows)
    if not np.all(np.isfinite(arr)):
        r = int(np.argmax(~np.all(np.isfinite(arr), axis=1)))
        raise MeasureError(f"{path}: NaN or inf in data row {r + 1}")
    return WaveFile(meta, {n: arr[:, i] for i, n in enumerate(names)})


def _num(args, meta, key, default=None, required=True):
    val = getattr(args, key, None)
    if val is None:
        val = meta.get(key, default)
    if val is None:
        if required:
            raise MeasureError(f"parameter {key!r} not given (command line or file header)")
        return None
    try:
        return float(val)
    except (TypeError, ValueError) as e:
        raise MeasureError(f"parameter {key} = {val!r} is not a number") from e


def _col(w: WaveFile, *names: str) -> np.ndarray:
    for n in names:
        if n in w.cols:
            return w.cols[n]
    raise MeasureError(f"no column {' or '.join(names)} (columns: {', '.join(w.cols)})")


def measure_file(path, args=None) -> dict[str, float]:
    """Measure one waveform file; the measure and its parameters come from args or the header."""
    args = args or argparse.Namespace()
    w = load(path)
    m = getattr(args, "measure", None) or w.meta.get("measure")
    if m is None:
        raise MeasureError(f"{path}: no measure named (command line or `# measure =` header)")
    out: dict[str, float] = {}
    if m == "rl":
        f = _col(w, "freq", "frequency")
        z = _col(w, "re") + 1j * _col(w, "im")
        z0 = _num(args, w.meta, "z0", 100.0)
        f_at = _num(args, w.meta, "f_at", 6.25e9)
        rl, fw = worst_return_loss(f, z, z0)
        c = pad_cap(f, z, f_at)
        out.update(return_loss_db=rl, return_loss_f_ghz=fw / 1e9,
                   pad_cap_diff_ff=c * 1e15, pad_cap_side_ff=2 * c * 1e15)
        return out
    t, v = _col(w, "time"), _col(w, "value", "v")
    tstop = _num(args, w.meta, "tstop")
    tstart = _num(args, w.meta, "tstart", 0.0)
    if abs(t[0] - tstart) > RTOL_END * max(abs(tstop), 1e-15):
        raise MeasureError(f"{path}: time base does not match the stated one (first sample "
                           f"{t[0]:.6g} s, stated start {tstart:.6g} s)")
    if m == "eye":
        ui, t0, tend = (_num(args, w.meta, k) for k in ("ui", "t0", "tend"))
        sent = sequence(getattr(args, "sent", None) or w.meta.get("sent", ""))
        n_ui = max(int(np.floor((tend - t0) / ui + 1e-9)), 1)
        lat = _num(args, w.meta, "latency", required=False)
        centre = _num(args, w.meta, "centre", required=False)
        if lat is None:  # not stated: found by deciding across the UI
            centre, chk = find_phase(t, v, ui, t0, n_ui, sent, tstop=tstop)
            lat = chk.latency
            out.update(latency_ui=lat)
        e = eye(t, v, ui, t0, tend, labels(sent, int(lat), n_ui), centre=centre, tstop=tstop)
        out.update(eye_height_mv=e.height * 1e3, eye_width_ui=e.width,
                   eye_phase_ui=e.phase / ui, eye_n_ui=e.n_ui)
    elif m == "bits":
        ui, t0, phase, n = (_num(args, w.meta, k) for k in ("ui", "t0", "phase", "n"))
        thr = _num(args, w.meta, "threshold", 0.0)
        sent = sequence(getattr(args, "sent", None) or w.meta.get("sent", ""))
        d = bits(t, v, ui, phase, t0, int(n), thr, tstop=tstop)
        c = compare(d, sent)
        out.update(bit_errors=c.errors, bits_checked=c.bits_checked, latency_ui=c.latency)
    elif m == "duty":
        thr = _num(args, w.meta, "threshold", 0.0)
        t0, t1 = _num(args, w.meta, "t0"), _num(args, w.meta, "t1")
        dc = duty(t, v, thr, t0, t1, tstop=tstop)
        out.update(duty_pct=dc, duty_error_pct=dc - 50.0)
    elif m == "droop":
        t0, t1 = _num(args, w.meta, "t0"), _num(args, w.meta, "t1")
        out.update(droop_mv=droop(t, v, t0, t1, tstop=tstop))
    elif m == "de":
        ui, t0, tend = (_num(args, w.meta, k) for k in ("ui", "t0", "tend"))
        run = int(_num(args, w.meta, "run", 8))
        a, b = de_levels(t, v, ui, t0, tend, run, tstop=tstop)
        out.update(transition_mv=a * 1e3, steady_mv=b * 1e3, de_db=de_db(a, b))
    else:
        raise MeasureError(f"unknown measure {m!r} (eye, bits, duty, droop, de, rl)")
    return out


def main(argv=None) -> int:
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    p.add_argument("file")
    p.add_argument("--measure", choices=["eye", "bits", "duty", "droop", "de", "rl"])
    for k in ("ui", "t0", "tend", "t1", "phase", "n", "threshold", "tstop", "tstart", "run",
              "latency", "centre", "z0", "f_at"):
        p.add_argument(f"--{k}", type=float)
    p.add_argument("--sent", help="transmitted sequence, e.g. prbs7:254")
    args = p.parse_args(argv)
    try:
        out = measure_file(args.file, args)
    except MeasureError as e:
        print(f"measure: FAIL: {e}", file=sys.stderr)
        return 1
    for k, val in out.items():
        print(f"{k} = {val:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
