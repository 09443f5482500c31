"""Receiver part of the peak-distortion model: the pads to the samplers (numpy and scipy only).

Inputs, at one corner: the transmitter's model (model/pdm.py: the far-end pulses h_E, h_O at the
receiver's pads, equation 2, and the all-zero level v0, equation 3a, at the trained preset); the
CTLE's response per code from the CTLE bench's .ac deck; each PI code's sampler-clock instant from
the rx_clk run; where the receiver's I clock and the transmitter's ck12p cross in the bench's
time; the samplers' offsets. The inputs are saved beside the transmitter's model; equations R1-R9 answer the logic.

CTLE. Code c = c2 c1 c0 + 8 r1 r0 (0..31). H_c(f_k) at f_k = k df, k = 1..K: the differential
voltage transfer from the pads to the sampler inputs. At DC as scikit-rf's extrapolate_to_dc does:
magnitude and unwrapped phase extrapolated linearly from the two lowest points, the real part kept:
    H_c(0) = Re{ (2 |H_1| - |H_2|) exp(j (2 arg H_1 - arg H_2)) }                             (R1)
From 0.8 f_K a raised cosine W(f) takes H_c to 0 at f_K (a band limit without a sinc's slow tail);
the far-end pulses must carry under 0.1 % of their energy above 0.8 f_K. The impulse response on
the model's grid, periodic in the table's period P = 1 / df:
    g_c(t) = df [ H_c(0) + 2 Re sum_k W(f_k) H_c(f_k) exp(j 2 pi f_k t) ]                     (R2)
kept from -T (the band limit's ringing before 0) to P / 2. It must have decayed: g_c seen through a
one-UI pulse stays within 1 % of its peak from P / 2 to P - T (else the period wraps a live tail).

Sampler inputs. With * the convolution on the grid (a DT sum):
    s_E = h_E * g_c,   s_O = h_O * g_c,   v0_c = H_c(0) v0                                     (R3)
and the waveform of a pattern is equation 3 with s_E, s_O and v0_c.

Eye at the samplers. A sampler at phase x (mod T) sees every bit's pulse there: the values
a_i = s_E(x + iT), s_O(x + iT) over all i. It decides the bit whose value is the largest, a*:
    G(x) = a* - sum_{others} |a_i|                                                            (R4)
(pdm's equation 4, cursor less the rest; where equation 4 is positive its cursor is the largest and
the two agree). D0 samples at x and D1 one UI later, so the data samplers' worst-case opening is
    H_c(x) = min(G(x), G(x + UI))                                                             (R5)
which repeats every UI. Height: max_x H_c; width: the run of H_c > 0 around the best phase; a CTLE
code's score: its height in mV. At a sampler offset o the lowest one L = v0_c + a* + sum_others
min(a_i, 0) and the highest zero Z = v0_c + sum_others max(a_i, 0) give
    G_o(x) = 2 min(L - o, o - Z)                                                              (R6)
(G itself where o sits in the middle of the eye), and H_c at the offsets is
min(G_oD0(x), G_oD1(x + UI)).

Sampling instants. The PI table gives, per code p = 0..63, the rising crossing of ckd (d_p) and of
cke (e_p) after the I input's rising crossing at the receiver's clock pins. Unwrapped:
u_0 = d_0, u_(p+1) = u_p + w(d_(p+1) - d_p), w wrapping into (-T/2, T/2]; the table must close
exactly one turn forward, u_63 + w(d_0 - d_63) = u_0 + T, and beyond 0..63 u_(p + 64 m) = u_p + m T
(the same for e). With phi_rx the I input's rising crossing and phi_tx ck12p's rising crossing, both
in the bench's time (the transmitter's bench clock starts its period at 0), in the pulses' frame:
    s_D0(p) = phi_rx - phi_tx + u_p,   s_D1 = s_D0 + UI
    s_E0(p) = phi_rx - phi_tx + v_p,   s_E1 = s_E0 + UI                                        (R7)
with v_p the edge table's e_p unwrapped as u_p is.
Phase margin at data code p: the distance from s_D0(p) to the nearer edge of the open run of H_c
around it, in UI (at H_c = 0, or with R6 at the samplers' offsets); outside every open run, minus
the distance to the nearest one; -0.5 UI for a closed eye. A data-to-edge offset o puts the data PI
at edge code - 16 - o; each o's score is that margin.

Decisions. The n-th UI of the recovered clock, for data code p_n and edge code q_n (unwrapped as the
codes move), with UI_rx = UI / (1 + ppm 1e-6) (the receiver's clocks ppm faster):
    t_n = n UI_rx + s_D0(p_n) + j_n,   t'_n = n UI_rx + s_E0(q_n) + j'_n
    q_n = [v_c(t_n) + w_n > o_n],      e_n = [v_c(t'_n) + w'_n > o'_n]                          (R8)
with v_c the sampler-input waveform of the pattern repeated, j Gaussian random jitter, w Gaussian
noise, o the offset of D0/E0 (n even) or D1/E1 (n odd); q_n decides the bit whose value is the
largest at the noiseless t_n (R4's a*). Alexander votes, for q_n != q_(n+1):
    early if e_n = q_n,   late if e_n = q_(n+1)                                                (R9)
"""
from __future__ import annotations

import importlib.util
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.signal import fftconvolve

if __package__:
    from . import pdm
else:
    # loaded by path, as the benches load model files: share the transmitter's pdm module
    pdm = sys.modules.get("sprtx_pdm")
    if pdm is None:
        _spec = importlib.util.spec_from_file_location("sprtx_pdm", Path(__file__).with_name("pdm.py"))
        pdm = importlib.util.module_from_spec(_spec)
        sys.modules["sprtx_pdm"] = pdm
        _spec.loader.exec_module(pdm)

UI, T, DT, M = pdm.UI, pdm.T, pdm.DT, pdm.M
ModelError = pdm.ModelError
FORMAT = "sprtx-rx-1"
CTLE_FORMAT = "sprtx-ctle-1"
PI_FORMAT = "sprtx-pi-1"
CTLE_CODES = 32
PI_CODES = 64
EDGE_GAP = 16                     # the edge PI's nominal half UI, in codes
FLAT = 1e-3                       # |H| below this at every frequency: no response
DECAY = 0.01                      # the wrapped tail's bound, of the one-UI response's peak
BAND = 1e-3                       # far-end pulse energy allowed above the taper's start
TAPER = 0.8                       # the band limit's raised cosine starts at this x the table's top
TRIM = 1e-5                       # sampler pulses kept to the last sample above this x peak
CLOSED_MARGIN = -0.5              # phase margin of a closed eye, UI


class FlatResponse(ModelError):
    """A CTLE code that passes nothing: the bench's table holds no response there."""


def _finite(name, a) -> np.ndarray:
    try:
        a = np.asarray(a, dtype=float)
    except (TypeError, ValueError) as e:
        raise ModelError(f"{name}: not numbers ({e})") from e
    if a.ndim != 1 or a.size == 0 or not np.all(np.isfinite(a)):
        raise ModelError(f"{name}: empty, not a list, NaN or inf")
    return a


def _keys(name: str, d, need: set, optional: set = frozenset({"meta"})) -> None:
    if not isinstance(d, dict):
        raise ModelError(f"{name}: not a JSON object")
    have = set(d)
    if not need <= have or not have <= need | optional:
        raise ModelError(f"{name}: keys {sorted(have)}, expected {sorted(need)}"
                         + (f" (and optionally {sorted(optional)})" if optional else ""))
    if "meta" in d and not isinstance(d["meta"], dict):
        raise ModelError(f"{name}: meta is not a JSON object")


def _read_json(path) -> dict:
    p = Path(path)
    if not p.is_file():
        raise ModelError(f"{p}: no such file")
    try:
        return json.loads(p.read_text())
    except json.JSONDecodeError as e:
        raise ModelError(f"{p}: not JSON ({e})") from e


def ctle_bits(code: int) -> dict:
    """The CTLE's control bits of a code: c2 c1 c0 the capacitor bank, r1 r0 the resistor code."""
    if not 0 <= int(code) < CTLE_CODES:
        raise ModelError(f"CTLE code {code} outside 0..{CTLE_CODES - 1}")
    c, r = int(code) & 7, int(code) >> 3
    return {"c0": c & 1, "c1": (c >> 1) & 1, "c2": (c >> 2) & 1, "r0": r & 1, "r1": (r >> 1) & 1}


def wrap(x):
    """x folded into (-T/2, T/2]."""
    return T / 2 - np.mod(T / 2 - np.asarray(x, dtype=float), T)


# ---------------------------------------------------------------------------------------------
# CTLE TABLE


@dataclass
class Ctle:
    """The CTLE bench's table: H[code] at f_k = k df, k = 1..K (format sprtx-ctle-1)."""
    corner: str
    f_hz: np.ndarray
    response: dict                # code -> complex H on f_hz
    meta: dict = field(default_factory=dict)

    @classmethod
    def from_dict(cls, d) -> "Ctle":
        _keys("CTLE table", d, {"format", "corner", "f_hz", "codes"})
        if d["format"] != CTLE_FORMAT:
            raise ModelError(f"CTLE table: format {d['format']!r}, not {CTLE_FORMAT}")
        if not isinstance(d["corner"], str) or not d["corner"]:
            raise ModelError("CTLE table: no corner")
        f = _finite("CTLE table f_hz", d["f_hz"])
        if f.size < 2 or not f[0] > 0:
            raise ModelError("CTLE table: f_hz needs two or more points from df > 0 (no DC point)")
        if np.max(np.abs(f - f[0] * np.arange(1, f.size + 1))) > 1e-6 * f[0]:
            raise ModelError("CTLE table: f_hz is not k df, k = 1, 2, ...")
        if f[-1] >= 0.5 / DT:
            raise ModelError(f"CTLE table: top frequency {f[-1]:.4g} Hz beyond the model grid's "
                             f"{0.5 / DT:.4g} Hz")
        codes = d["codes"]
        if not isinstance(codes, dict) or not codes:
            raise ModelError("CTLE table: no codes")
        resp = {}
        for k, v in codes.items():
            if not (isinstance(k, str) and k.isdigit() and str(int(k)) == k and int(k) < CTLE_CODES):
                raise ModelError(f"CTLE table: code {k!r} is not one of 0..{CTLE_CODES - 1}")
            _keys(f"CTLE table code {k}", v, {"re", "im"}, set())
            re, im = _finite(f"CTLE code {k} re", v["re"]), _finite(f"CTLE code {k} im", v["im"])
            if re.size != f.size or im.size != f.size:
                raise ModelError(f"CTLE table code {k}: {re.size} and {im.size} values for "
                                 f"{f.size} frequencies")
            h = re + 1j * im
            if np.max(np.abs(h)) < FLAT:
                raise FlatResponse(f"CTLE code {k}: |H| below {FLAT:g} at every frequency (flat)")
            resp[int(k)] = h
        return cls(corner=d["corner"], f_hz=f, response=dict(sorted(resp.items())),
                   meta=dict(d.get("meta", {})))

    @classmethod
    def load(cls, path) -> "Ctle":
        return cls.from_dict(_read_json(path))

    def to_dict(self) -> dict:
        out = {"format": CTLE_FORMAT, "corner": self.corner, "f_hz": [float(x) for x in self.f_hz],
               "codes": {str(c): {"re": [float(x) for x in h.real], "im": [float(x) for x in h.imag]}
                         for c, h in self.response.items()}}
        if self.meta:
            out["meta"] = self.meta
        return out

    @property
    def codes(self) -> list:
        return list(self.response)

    def _h(self, code: int) -> np.ndarray:
        if code not in self.response:
            raise ModelError(f"CTLE code {code}: not in the table (codes {self.codes})")
        return self.response[code]

    def dc(self, code: int) -> float:
        """Equation R1."""
        h = self._h(code)
        mag = 2 * abs(h[0]) - abs(h[1])
        ph = np.unwrap(np.angle(h[:2]))
        return float((mag * np.exp(1j * (2 * ph[0] - ph[1]))).real)

    def taper(self) -> np.ndarray:
        """W(f_k) of equation R2."""
        x = np.clip((self.f_hz / self.f_hz[-1] - TAPER) / (1 - TAPER), 0.0, 1.0)
        return 0.5 * (1 + np.cos(np.pi * x))

    def impulse(self, code: int) -> tuple[float, np.ndarray]:
        """Equation R2 on the DT grid: (t0 = -T, g from -T to P/2), in 1/s; raises where the
        response has not decayed within the table's period."""
        h = self._h(code) * self.taper()
        df = float(self.f_hz[0])
        period = 1.0 / df
        n0, n1 = M, int(math.floor(period / 2 / DT))
        n = period / DT
        if n1 <= n0 + 2 * M:
            raise ModelError(f"CTLE table: period {period * 1e12:.0f} ps too short for the grid")
        if abs(n - round(n)) < 1e-6 * n:
            # the period is whole grid steps: R2 is an inverse FFT
            n = int(round(n))
            spec = np.zeros(n // 2 + 1, dtype=complex)
            spec[0] = self.dc(code)
            spec[1:h.size + 1] = h
            one = np.fft.irfft(spec, n) / DT
            full = np.concatenate([one[-n0:], one[:n - n0]])
        else:
            t = np.arange(-n0, int(math.floor((period - T) / DT)) + 1) * DT
            full = np.empty(t.size)
            w = 2 * np.pi * self.f_hz
            for i in range(0, t.size, 1024):
                ph = np.outer(t[i:i + 1024], w)
                full[i:i + 1024] = df * (self.dc(code) + 2 * (np.cos(ph) @ h.real - np.sin(ph) @ h.imag))
        box = np.ones(int(round(UI / DT))) * DT
        seen = np.convolve(full, box)[:full.size]
        peak = float(np.max(np.abs(seen)))
        late = float(np.max(np.abs(seen[n0 + n1 + box.size:])))
        if not peak > 0 or late > DECAY * peak:
            raise ModelError(f"CTLE code {code}: the response has not decayed within the table's "
                             f"period ({late / peak if peak > 0 else float('nan'):.3g} of its one-UI "
                             f"peak after {period / 2 * 1e9:.2f} ns; a finer df is needed)")
        return -T, full[:n0 + n1 + 1]


# ---------------------------------------------------------------------------------------------
# PI TABLE


@dataclass
class PhaseTable:
    """The rx_clk run's PI table (format sprtx-pi-1): per code, ckd's and cke's rising crossing
    after the I input's rising crossing at the receiver's clock pins, s."""
    corner: str
    data_s: np.ndarray
    edge_s: np.ndarray
    meta: dict = field(default_factory=dict)

    def __post_init__(self):
        self.data_s = _finite("PI table data_s", self.data_s)
        self.edge_s = _finite("PI table edge_s", self.edge_s)
        self.unwrapped = {}
        for kind, d in (("data", self.data_s), ("edge", self.edge_s)):
            if d.size != PI_CODES:
                raise ModelError(f"PI table {kind}_s: {d.size} values, not {PI_CODES}")
            steps = wrap(np.diff(np.concatenate([d, d[:1]])))
            turn = float(np.sum(steps))
            if abs(turn - T) > 1e-3 * T:
                raise ModelError(f"PI table {kind}_s: the 64 codes turn {turn / T:+.3f} periods, "
                                 "not one forward")
            self.unwrapped[kind] = d[0] + np.concatenate([[0.0], np.cumsum(steps[:-1])])

    @classmethod
    def from_dict(cls, d) -> "PhaseTable":
        _keys("PI table", d, {"format", "corner", "period_s", "data_s", "edge_s"})
        if d["format"] != PI_FORMAT:
            raise ModelError(f"PI table: format {d['format']!r}, not {PI_FORMAT}")
        if not isinstance(d["corner"], str) or not d["corner"]:
            raise ModelError("PI table: no corner")
        try:
            per = float(d["period_s"])
        except (TypeError, ValueError) as e:
            raise ModelError(f"PI table: period_s {d['period_s']!r} is not a number") from e
        if not abs(per - T) <= 1e-6 * T:
            raise ModelError(f"PI table: period_s {per!r} is not {T}")
        return cls(corner=d["corner"], data_s=d["data_s"], edge_s=d["edge_s"],
                   meta=dict(d.get("meta", {})))

    @classmethod
    def load(cls, path) -> "PhaseTable":
        return cls.from_dict(_read_json(path))

    def to_dict(self) -> dict:
        out = {"format": PI_FORMAT, "corner": self.corner, "period_s": T,
               "data_s": [float(x) for x in self.data_s], "edge_s": [float(x) for x in self.edge_s]}
        if self.meta:
            out["meta"] = self.meta
        return out

    def delay(self, kind: str, code):
        """u_p (kind "data") or v_p ("edge") for any integer code, whole turns added beyond 0..63."""
        c = np.asarray(code)
        if not np.issubdtype(c.dtype, np.integer):
            raise ModelError(f"PI code {code!r} is not an integer")
        turns, p = np.divmod(c, PI_CODES)
        return self.unwrapped[kind][p] + turns * T


# ---------------------------------------------------------------------------------------------
# EYE OF A PAIR OF PULSES


def _candidates(start: float, he: np.ndarray, ho: np.ndarray) -> tuple[np.ndarray, int]:
    """Every bit's pulse value per phase column: rows (period i of h_E, then of h_O), M columns;
    and start / T."""
    s0 = start / T
    if abs(s0 - round(s0)) > 1e-6 or he.size != ho.size or he.size % M:
        raise ModelError("pulses: start must be a whole number of periods and both pulses whole "
                         "periods of the grid")
    return np.concatenate([he.reshape(-1, M), ho.reshape(-1, M)]), int(round(s0))


def sampler_opening(start: float, he, ho, v0: float = 0.0,
                    offsets=None) -> tuple[np.ndarray, np.ndarray]:
    """Equations R4-R6: phases x = 0 .. T - DT (pulses' frame, modulo T) and the data samplers'
    worst-case opening H(x) (V): threshold-free (offsets None) or about the offsets (o_D0, o_D1)."""
    a, _ = _candidates(start, np.asarray(he, float), np.asarray(ho, float))
    cols = np.arange(M)
    top = a[np.argmax(a, axis=0), cols]
    if offsets is None:
        g0 = g1 = top - (np.abs(a).sum(axis=0) - np.abs(top))
    else:
        low_one = v0 + top + np.minimum(a, 0).sum(axis=0) - np.minimum(top, 0)
        high_zero = v0 + np.maximum(a, 0).sum(axis=0) - np.maximum(top, 0)
        g0, g1 = (2 * np.minimum(low_one - o, o - high_zero) for o in offsets[:2])
    return cols * DT, np.minimum(g0, np.roll(g1, -M // 2))


def cursor_shift(start: float, he, ho) -> np.ndarray:
    """Per phase column c: the bit decided at t = k T + c DT is bit 2k + shift[c]."""
    a, s0 = _candidates(start, np.asarray(he, float), np.asarray(ho, float))
    k = np.argmax(a, axis=0)
    rows = a.shape[0] // 2
    return 2 * (-s0 - k % rows) + k // rows


def _run(h: np.ndarray, i: int, level: float) -> tuple[float, float]:
    """Ends (fractional indices, unwrapped) of the circular run of h > level through index i."""
    n = h.size
    if np.all(h > level):
        raise ModelError("eye: the opening never closes across the period (no edge)")
    hi = i
    while h[(hi + 1) % n] > level:
        hi += 1
    lo = i
    while h[(lo - 1) % n] > level:
        lo -= 1
    a, b = h[hi % n], h[(hi + 1) % n]
    right = hi + (a - level) / (a - b)
    a, b = h[lo % n], h[(lo - 1) % n]
    left = lo - (a - level) / (a - b)
    return float(left), float(right)


def _best(h: np.ndarray) -> int:
    """The centre of the longest circular run at the peak (1 uV for flat tops)."""
    top = h >= h.max() - 1e-6
    if top.all():
        return 0
    s = int(np.argmin(top)) + 1
    r = np.roll(top, -s)
    best_len, best_first, run = 0, 0, 0
    for j, x in enumerate(r):
        run = run + 1 if x else 0
        if run > best_len:
            best_len, best_first = run, j - run + 1
    return (s + best_first + (best_len - 1) // 2) % h.size


def eye_of(x: np.ndarray, h: np.ndarray, level: float = 0.0) -> dict:
    """Height (mV), width (UI), best phase and edges (s) of an opening on the period's phases."""
    k = _best(h)
    out = {"height_mv": float(h[k] * 1e3), "phase_s": float(x[k])}
    if h[k] <= level:
        return {**out, "width_ui": 0.0, "x_left_s": float("nan"), "x_right_s": float("nan")}
    left, right = _run(h, k, level)
    return {**out, "width_ui": (right - left) * DT / UI, "x_left_s": left * DT, "x_right_s": right * DT}


def margin_at(h: np.ndarray, s: float, level: float = 0.0) -> float:
    """Phase margin (UI) of an instant s against an opening h on the period's DT grid: the distance
    to the nearer edge of the open run around s; outside, minus the distance to the nearest open
    run; CLOSED_MARGIN where nothing is open."""
    n = h.size
    if not np.any(h > level):
        return CLOSED_MARGIN
    p = (s % T) / DT
    i0 = int(math.floor(p))
    here = h[i0 % n] + (p - i0) * (h[(i0 + 1) % n] - h[i0 % n])
    if here > level:
        left, right = _run(h, i0 if h[i0 % n] > level else i0 + 1, level)
        return float(min(p - left, right - p) * DT / UI)
    up = h > level
    edges = []
    for j in np.flatnonzero(up != np.roll(up, 1)):            # j: the first of a new state
        a, b = h[(j - 1) % n], h[j]
        edges.append(j - 1 + (level - a) / (b - a))
    d = min(abs(((e - p + n / 2) % n) - n / 2) for e in edges)
    return float(-d * DT / UI)


# ---------------------------------------------------------------------------------------------
# WAVEFORMS


def wave(start: float, he, ho, v0: float, bits, dt: float = 0.25e-12,
         tail: float = 1.5e-9) -> tuple[np.ndarray, np.ndarray]:
    """Equation 3 on a pair of pulses: bits b[0], b[1], ... from t = 0 (b[0] even), every bit before
    them 0, on a dt grid from 0 to the last bit plus tail."""
    b = np.asarray(bits, dtype=int)
    if b.ndim != 1 or b.size < 2 or not np.all((b == 0) | (b == 1)):
        raise ModelError("wave: bits must be a sequence of 0 and 1")
    npair = (b.size + 1) // 2
    v = pdm.superpose(b[0::2], he, npair) + pdm.superpose(b[1::2], ho, npair)
    g = start + np.arange(v.size) * DT
    t = np.arange(0.0, b.size * UI + tail, dt)
    if t[-1] > g[-1]:
        raise ModelError("wave: the pulses are shorter than the requested tail")
    return t, v0 + np.interp(t, g, v, left=0.0)


def periodic_wave(start: float, he, ho, v0: float, pattern) -> tuple[float, np.ndarray]:
    """The waveform of a pattern repeated forever (bit m carries pattern[m mod P], bit 0 even at
    t = 0): (its period, values at t = i DT over that period). An odd P repeats twice, so that
    each bit meets both pulses."""
    b = np.asarray(pattern, dtype=int)
    if b.ndim != 1 or b.size < 2 or not np.all((b == 0) | (b == 1)):
        raise ModelError("pattern: bits must be a sequence of 0 and 1")
    if b.all() or not b.any():
        raise ModelError("pattern: constant (no transitions)")
    lp = b.size if b.size % 2 == 0 else 2 * b.size
    npair = lp // 2
    n = npair * M
    s0 = int(round(start / T))
    te, to = np.zeros(n), np.zeros(n)
    te[::M] = b[np.arange(0, lp, 2) % b.size]
    to[::M] = b[np.arange(1, lp, 2) % b.size]
    v = np.zeros(n // 2 + 1, dtype=complex)
    for train, h in ((te, he), (to, ho)):
        fold = np.zeros(n)
        np.add.at(fold, (s0 * M + np.arange(h.size)) % n, h)
        v += np.fft.rfft(train) * np.fft.rfft(fold)
    return lp * UI, v0 + np.fft.irfft(v, n)


class Decisions(NamedTuple):
    q: np.ndarray       # data decisions, 0/1, one a UI
    e: np.ndarray       # edge decisions, e[n] between q[n] and q[n + 1]
    bit: np.ndarray     # index of the sent bit whose cursor q[n] decides (noiseless instant)
    t: np.ndarray       # data instants, s, pulses' frame (jitter not included)


def alexander(q, e) -> tuple[np.ndarray, np.ndarray]:
    """Equation R9: (early, late) booleans for n = 0 .. N-2 (a transition between q[n], q[n+1])."""
    q, e = np.asarray(q, dtype=int), np.asarray(e, dtype=int)
    change = q[:-1] != q[1:]
    return change & (e[:-1] == q[:-1]), change & (e[:-1] == q[1:])


def words16(bits) -> list[int]:
    """Bits packed 16 a word, bit 0 first in time (q[15:0], e[15:0])."""
    b = np.asarray(bits, dtype=np.int64)
    if b.size % 16:
        raise ModelError(f"words16: {b.size} bits are not whole words")
    return [int(x) for x in (b.reshape(-1, 16) << np.arange(16)).sum(axis=1)]


class Stream:
    """Decisions on a repeated pattern, UI after UI, at codes the caller moves (equation R8)."""

    def __init__(self, rx: "RxModel", ctle_code: int, pattern, ppm: float = 0.0, rj_s: float = 0.0,
                 noise_v: float = 0.0, offsets=None, seed: int = 1):
        start, he, ho = rx.sampler_pulses(ctle_code)
        self.pattern = np.asarray(pattern, dtype=np.int8)
        self.period, v = periodic_wave(start, he, ho, rx.v0(ctle_code), self.pattern)
        self.v = np.append(v, v[0])               # one period and its wrap
        self.grid = np.arange(self.v.size) * DT
        self.shift = cursor_shift(start, he, ho)
        self.rx = rx
        self.ui = UI / (1 + ppm * 1e-6)
        self.rj, self.noise = float(rj_s), float(noise_v)
        o = rx.sampler_offset_v if offsets is None else offsets
        self.offsets = _finite("sampler offsets", o)
        if self.offsets.size != 4:
            raise ModelError("sampler offsets: four values (D0, D1, E0, E1)")
        self.rng = np.random.default_rng(seed)
        self.n = 0
        self.last = None              # unwrapped data and edge codes of the last UI

    @staticmethod
    def _unwrap(codes, prev):
        """Codes 0..63 as steps of at most half a turn from the previous code (unwrapped)."""
        c = np.asarray(codes, dtype=np.int64)
        if np.any((c < 0) | (c >= PI_CODES)):
            raise ModelError(f"PI codes must be 0..{PI_CODES - 1}")
        half = PI_CODES // 2
        first = int(c[0]) if prev is None else prev + (int(c[0]) - prev + half) % PI_CODES - half
        steps = (np.diff(c) + half) % PI_CODES - half
        return first + np.concatenate([[0], np.cumsum(steps)])

    def decide(self, n: int, data_code, edge_code) -> Decisions:
        """The next n UIs at the data and edge codes (a code each, or one for every UI)."""
        if not 1 <= n <= 10_000_000:
            raise ModelError(f"decide: n = {n}")
        dc = np.broadcast_to(np.asarray(data_code), (n,))
        ec = np.broadcast_to(np.asarray(edge_code), (n,))
        ud = self._unwrap(dc, None if self.last is None else self.last[0])
        ue = self._unwrap(ec, None if self.last is None else self.last[1])
        self.last = (int(ud[-1]), int(ue[-1]))
        k = self.n + np.arange(n)
        self.n += n
        base = self.rx.rx_clock_s - self.rx.tx_ck12_s
        td = k * self.ui + base + self.rx.pi.delay("data", ud)
        te = k * self.ui + base + self.rx.pi.delay("edge", ue)
        jd = td + (self.rng.normal(0, self.rj, n) if self.rj > 0 else 0)
        je = te + (self.rng.normal(0, self.rj, n) if self.rj > 0 else 0)
        vd = np.interp(np.mod(jd, self.period), self.grid, self.v)
        ve = np.interp(np.mod(je, self.period), self.grid, self.v)
        if self.noise > 0:
            vd = vd + self.rng.normal(0, self.noise, n)
            ve = ve + self.rng.normal(0, self.noise, n)
        odd = k % 2
        q = (vd > self.offsets[odd]).astype(np.int8)
        e = (ve > self.offsets[2 + odd]).astype(np.int8)
        idx = np.rint(td / DT).astype(np.int64)
        bit = 2 * np.floor_divide(idx, M) + self.shift[np.mod(idx, M)]
        return Decisions(q, e, bit, td)


# ---------------------------------------------------------------------------------------------
# THE RECEIVER'S MODEL


@dataclass
class RxModel:
    """The receiver's inputs at one corner beside the transmitter's model. Units: s, V."""
    tx: object                    # model/pdm.py's Model
    tx_preset: dict               # the transmitter's trained {main, pre, post}
    ctle: Ctle
    pi: PhaseTable
    rx_clock_s: float             # the I input's rising crossing at the receiver's pins, bench time
    tx_ck12_s: float | None = None    # ck12p's rising crossing, bench time (None: tx.meta)
    sampler_offset_v: list = field(default_factory=lambda: [0.0] * 4)   # D0 D1 E0 E1 switch at, V
    meta: dict = field(default_factory=dict)

    def __post_init__(self):
        if set(self.tx_preset) != set(pdm.TAPS):
            raise ModelError(f"tx_preset: keys {sorted(self.tx_preset)}, not {list(pdm.TAPS)}")
        self.tx_preset = {k: int(v) for k, v in self.tx_preset.items()}
        if self.tx_ck12_s is None:
            if "ck12_rise_s" not in self.tx.meta:
                raise ModelError("tx_ck12_s not given and the transmitter's model has no "
                                 "meta ck12_rise_s")
            self.tx_ck12_s = self.tx.meta["ck12_rise_s"]
        for k in ("rx_clock_s", "tx_ck12_s"):
            try:
                v = float(getattr(self, k))
            except (TypeError, ValueError) as e:
                raise ModelError(f"{k}: not a number") from e
            if not np.isfinite(v):
                raise ModelError(f"{k} is not a number")
            setattr(self, k, v)
        o = _finite("sampler offsets", self.sampler_offset_v)
        if o.size != 4:
            raise ModelError("sampler offsets: four values (D0, D1, E0, E1)")
        self.sampler_offset_v = [float(x) for x in o]
        corners = {"CTLE table": self.ctle.corner, "PI table": self.pi.corner,
                   "transmitter model": self.tx.meta.get("corner", self.ctle.corner)}
        if len(set(corners.values())) != 1:
            raise ModelError(f"corners differ: {corners}")
        self._pulses = {}
        self._far = self.tx.bit_pulses(**self.tx_preset)
        self._band_check()

    def _band_check(self):
        start, he, ho = self._far
        f = np.fft.rfftfreq(he.size, DT)
        for name, h in (("h_E", he), ("h_O", ho)):
            p = np.abs(np.fft.rfft(h)) ** 2
            top = TAPER * self.ctle.f_hz[-1]
            above = float(p[f > top].sum() / p.sum())
            if above > BAND:
                raise ModelError(f"far-end pulse {name}: {above:.2%} of its energy lies above "
                                 f"{top / 1e9:.0f} GHz, where the CTLE table's band ends")

    # ---------------------------------------------------------------- storage
    def to_dict(self, tx_model: str = "model.json") -> dict:
        return {"format": FORMAT, "tx_model": tx_model, "tx_preset": self.tx_preset,
                "rx_clock_s": self.rx_clock_s, "tx_ck12_s": self.tx_ck12_s,
                "sampler_offset_v": self.sampler_offset_v, "ctle": self.ctle.to_dict(),
                "pi": self.pi.to_dict(), "meta": self.meta}

    def save(self, path, tx_model: str = "model.json") -> None:
        """The receiver's inputs; tx_model names the transmitter's model file beside this one."""
        Path(path).write_text(json.dumps(self.to_dict(tx_model), separators=(",", ":")) + "\n")

    @classmethod
    def from_dict(cls, d: dict, tx) -> "RxModel":
        _keys("receiver model", d, {"format", "tx_model", "tx_preset", "rx_clock_s", "tx_ck12_s",
                                    "sampler_offset_v", "ctle", "pi", "meta"}, set())
        if d["format"] != FORMAT:
            raise ModelError(f"not a {FORMAT} model (format {d['format']!r})")
        try:
            return cls(tx=tx, tx_preset=dict(d["tx_preset"]), ctle=Ctle.from_dict(d["ctle"]),
                       pi=PhaseTable.from_dict(d["pi"]), rx_clock_s=d["rx_clock_s"],
                       tx_ck12_s=d["tx_ck12_s"], sampler_offset_v=d["sampler_offset_v"],
                       meta=dict(d["meta"]))
        except (KeyError, TypeError, ValueError) as e:
            raise ModelError(f"garbled receiver model: {type(e).__name__}: {e}") from e

    @classmethod
    def load(cls, path, tx=None) -> "RxModel":
        """The receiver's inputs from path; the transmitter's model is tx, or the file it names."""
        d = _read_json(path)
        if tx is None:
            name = d.get("tx_model") if isinstance(d, dict) else None
            if not isinstance(name, str):
                raise ModelError(f"{path}: names no transmitter model")
            tx = pdm.Model.load(Path(path).parent / name)
        return cls.from_dict(d, tx)

    # ---------------------------------------------------------------- sampler inputs
    def impulse(self, ctle_code: int) -> tuple[float, np.ndarray]:
        return self.ctle.impulse(ctle_code)

    def v0(self, ctle_code: int) -> float:
        """Equation R3: the sampler-input level with every stream at 0."""
        return self.ctle.dc(ctle_code) * self.tx.level0(**self.tx_preset)

    def sampler_pulses(self, ctle_code: int) -> tuple[float, np.ndarray, np.ndarray]:
        """Equation R3: (start, s_E, s_O) on the DT grid, start a multiple of T, whole periods."""
        if ctle_code not in self._pulses:
            start, he, ho = self._far
            t0, g = self.ctle.impulse(ctle_code)
            se, so = fftconvolve(he, g) * DT, fftconvolve(ho, g) * DT
            both = np.maximum(np.abs(se), np.abs(so))
            big = np.flatnonzero(both > TRIM * both.max())
            n = max((int(big[-1]) // M + 2) * M, he.size + M)
            se, so = np.pad(se, (0, max(0, n - se.size)))[:n], np.pad(so, (0, max(0, n - so.size)))[:n]
            for name, s in (("s_E", se), ("s_O", so)):
                if not np.all(np.isfinite(s)) or np.max(np.abs(s)) < 1e-4:
                    raise FlatResponse(f"sampler-input pulse {name} at CTLE code {ctle_code} is flat "
                                       "or not a number")
            self._pulses[ctle_code] = (start + t0, se, so)
        return self._pulses[ctle_code]

    def delay_s(self, ctle_code: int) -> float:
        """The sampler-input even pulse's peak from its period start."""
        start, se, _ = self.sampler_pulses(ctle_code)
        return start + int(np.argmax(se)) * DT

    def wave(self, bits, ctle_code: int, dt: float = 0.25e-12, tail: float = 1.5e-9):
        """The sampler-input waveform of bits from t = 0 (equation 3 with R3)."""
        start, se, so = self.sampler_pulses(ctle_code)
        return wave(start, se, so, self.v0(ctle_code), bits, dt, tail)

    # ---------------------------------------------------------------- eye at the samplers
    def opening(self, ctle_code: int, at_offset: bool = False) -> tuple[np.ndarray, np.ndarray]:
        """Equations R4-R6: phases 0 .. T - DT (pulses' frame) and H(x), V."""
        start, se, so = self.sampler_pulses(ctle_code)
        return sampler_opening(start, se, so, self.v0(ctle_code),
                               self.sampler_offset_v[:2] if at_offset else None)

    def height_at(self, ctle_code: int, x: float, at_offset: bool = False) -> float:
        """Worst-case opening (mV) at sampling phase x (s, pulses' frame, any period)."""
        ph, h = self.opening(ctle_code, at_offset)
        return float(np.interp(x % T, ph, h, period=T) * 1e3)

    def eye(self, ctle_code: int, at_offset: bool = False) -> dict:
        """height_mv (at the best phase), width_ui, phase_s, x_left_s, x_right_s (mod T)."""
        return eye_of(*self.opening(ctle_code, at_offset))

    def score(self, ctle_code: int) -> float:
        """A CTLE code's score: the worst-case height at the best phase, mV (may be <= 0)."""
        return float(np.max(self.opening(ctle_code)[1]) * 1e3)

    def scores(self) -> dict:
        """Every code of the table: its score in mV."""
        return {c: self.score(c) for c in self.ctle.codes}

    def best_code(self) -> tuple[int, float]:
        """The highest score at the logic's 0.1 mV, ties to the lowest code."""
        s = self.scores()
        top = max(round(v * 10) for v in s.values())
        c = min(k for k, v in s.items() if round(v * 10) == top)
        return c, s[c]

    def pattern_eye(self, bits, ctle_code: int, k0: int | None = None, n: int | None = None) -> dict:
        """The sampler-input eye of a pattern, measured as the lane measures the transistor one
        (bench/measure.py find_phase, labels, eye; decisions from t0 = 0, UIs k0 .. k0 + n, default
        every UI carrying a sent bit): height_mv, width_ui, latency_ui, errors, phase_s, t, v."""
        sent = np.asarray(bits, dtype=int)
        t, v = self.wave(sent, ctle_code, tail=self.delay_s(ctle_code) + pdm.PATTERN_TAIL)
        return pdm.wave_eye(t, v, sent, k0, n)

    # ---------------------------------------------------------------- sampling instants
    def data_instant(self, code: int) -> float:
        """Equation R7: D0's instant at a data PI code, pulses' frame, in 0 .. T (D1: + UI)."""
        return float((self.rx_clock_s - self.tx_ck12_s + self.pi.delay("data", int(code))) % T)

    def edge_instant(self, code: int) -> float:
        """Equation R7: E0's instant at an edge PI code, pulses' frame, in 0 .. T (E1: + UI)."""
        return float((self.rx_clock_s - self.tx_ck12_s + self.pi.delay("edge", int(code))) % T)

    def instants(self, data_code: int, edge_code: int) -> dict:
        d, e = self.data_instant(data_code), self.edge_instant(edge_code)
        return {"d0_s": d, "d1_s": d + UI, "e0_s": e, "e1_s": e + UI}

    def phase_margin(self, ctle_code: int, data_code: int, at_offset: bool = False) -> float:
        """The data instant's distance to the nearer edge of the eye at the samplers, UI."""
        return margin_at(self.opening(ctle_code, at_offset)[1], self.data_instant(data_code))

    def offset_margins(self, ctle_code: int, edge_code: int, offsets=range(-16, 17),
                       at_offset: bool = False) -> dict:
        """Per data-to-edge offset o (data PI at edge code - 16 - o): the phase margin, UI."""
        h = self.opening(ctle_code, at_offset)[1]
        return {int(o): margin_at(h, self.data_instant((edge_code - EDGE_GAP - int(o)) % PI_CODES))
                for o in offsets}

    # ---------------------------------------------------------------- decisions
    def stream(self, ctle_code: int, pattern, ppm: float = 0.0, rj_s: float = 0.0,
               noise_v: float = 0.0, offsets=None, seed: int = 1) -> Stream:
        """Decisions on the pattern repeated, for a caller that moves the codes (Stream.decide)."""
        return Stream(self, ctle_code, pattern, ppm, rj_s, noise_v, offsets, seed)

    def votes(self, ctle_code: int, pattern, data_code: int, edge_code: int, n: int | None = None,
              rj_s: float = 0.0, noise_v: float = 0.0, offsets=None, seed: int = 1) -> Decisions:
        """Data and edge decisions at fixed codes over n UIs (default one period of the repeated
        pattern's waveform)."""
        s = self.stream(ctle_code, pattern, 0.0, rj_s, noise_v, offsets, seed)
        return s.decide(int(round(s.period / UI)) if n is None else n, data_code, edge_code)

    def lock_edge_code(self, ctle_code: int, pattern) -> int:
        """An edge code a bang-bang loop settles on (data at edge - 16, no noise): where the net
        early-minus-late votes fall through 0 as the code rises, the side nearer 0. The edge
        samplers meet a crossing every UI, so there are two such codes, 32 apart: the first is
        given."""
        net = np.empty(PI_CODES)
        s = Stream(self, ctle_code, pattern, offsets=[0.0] * 4)
        n = int(round(s.period / UI))
        for c in range(PI_CODES):
            s.n, s.last = 0, None
            d = s.decide(n, (c - EDGE_GAP) % PI_CODES, c)
            early, late = alexander(d.q, d.e)
            net[c] = int(early.sum()) - int(late.sum())
        falls = [c for c in range(PI_CODES) if net[c] > 0 >= net[(c + 1) % PI_CODES]]
        if not falls:
            raise ModelError("lock_edge_code: the votes never change from early to late")
        c = falls[0]
        return c if abs(net[c]) < abs(net[(c + 1) % PI_CODES]) else (c + 1) % PI_CODES
