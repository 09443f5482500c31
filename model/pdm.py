"""Peak-distortion model of the sprtx lane (numpy and scipy only; no ngspice here).

The inputs come from transistor runs at one corner (bench/model.py builds them); this module holds
the equations, saves and loads the model as a small JSON file, and answers the logic's requests.

Pulses. For each of the six tap streams s in {main, pre, post} x {e, o} (e: the even slot, ck12p
high; o: the odd slot), p_s(tau) is the far-end differential response to that stream being 1
instead of 0 for one ck12 period, at the runs' codes c_run (tau from the start of that period, the
ck12p rising crossing). The pre and post slices cross their drains, so their pulses are negative.
A tap at another code c scales with what its tail DAC delivers:
    p_s(tau; c) = p_s(tau) * I_tap(c) / I_tap(c_run)                                        (1)
with I_tap(c) the DAC's delivered current (mA) at code c, linear between the codes measured.

Bits. b[n] (n = 2k even, 2k + 1 odd) rides main in slot n, pre in slot n - 1 and post in slot n + 1
(architecture, Tap generation). With T = 80 ps and tau from period k's start:
    h_E(tau) = p_main_e(tau) + p_post_o(tau) + p_pre_o(tau + T)       even bit of period k
    h_O(tau) = p_main_o(tau) + p_pre_e(tau) + p_post_e(tau - T)       odd bit of period k      (2)
The far-end waveform of any pattern is the sum of shifted pulses:
    v(t) = v0 + sum_k b[2k] h_E(t - kT) + b[2k+1] h_O(t - kT)                                (3)
with v0 the far-end level with every stream at 0. A stream at 0 steers its tap's current to the other
pad, so that level scales with the taps too: with D_s = sum_k p_s(tau + kT) a stream's settled step
and a_s its scale (1),
    v0(main, pre, post) = v0 + sum_s (1 - a_s) D_s / 2                                       (3a)
(the level at the runs' codes is v0; all ones and all zeros then lie symmetric about the offset).

Peak distortion. Every bit is sampled at n UI + x (one phase x for all bits, UI = T / 2). For an
even bit the cursor is h_E(x) and the others are h_E(x + iT), i != 0, and h_O(x + iT); for an odd
bit the cursor is h_O(x + UI) and the others h_O(x + UI + iT), i != 0, and h_E(x + UI + iT). The
worst-case inner opening (the lowest 1 minus the highest 0) is
    H(x) = min over parity of [ cursor - sum |others| ]                                      (4)
Worst-case eye height: max_x H(x); worst-case width W(0): the span of x around the best phase where
H(x) > 0. A preset's score is its worst-case height in mV (may be <= 0).

Noise and jitter at the error rate 1e-12 (Q = 7.034: 0.5 erfc(Q / sqrt 2) = 1e-12):
    vertical: the opening must exceed 2 Q sigma_n (sigma_n = 1 mV rms): W(L), L = 2 Q sigma_n  (5)
    DJ = duty + supply (dual Dirac, peak to peak):
        duty   = 2 |D - 0.5| T     even and odd UIs differ by twice the duty error times the period,
                                   D the ck12 duty at the duty loop's end code (the worse of the two
                                   codes either side of the comparator's flip)
        supply = droop_pp x sens   the lane's own droop times the select path's delay per mV
    width at 1e-12 = W(L) - DJ - 2 Q sigma_rj   (sigma_rj = 0.3 ps)                          (6)
    bathtub: BER(x) = 1/2 erfc((x - x_L - DJ/2) / (sqrt 2 sigma_rj))
                    + 1/2 erfc((x_R - DJ/2 - x) / (sqrt 2 sigma_rj))                            (7)
with x_L, x_R the edges of W(L); each edge is taken at its worst Dirac with a transition always
present, so (7) crosses 1e-12 exactly where (6) puts the edges. The timing budget is additive:
    UI = isi + noise_width + duty + supply + rj + width,  isi = UI - W(0),
    noise_width = W(0) - W(L), rj = 2 Q sigma_rj.
Residual ISI is what the worst-case pattern closes (in H). The budget counts the duty error of the
loop's end code on top of the runs' own duty (which the pulses carry): conservative.

Duty. duty_pct(c): the modelled ck12 duty at signed code c (linear between the codes measured,
extended linearly beyond them); dcc_up(c) = 1 if duty_pct(c) + cmp_offset_pct > 50, else 0.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.special import erfc, erfcinv

UI = 40e-12
T = 80e-12
DT = 0.5e-12                      # working grid; T / DT = 160
M = int(round(T / DT))
BER = 1e-12
Q_BER = float(math.sqrt(2.0) * erfcinv(2 * BER))     # 7.0345
SIGMA_RJ = 0.3e-12
SIGMA_N = 1e-3
STREAMS = ("main_e", "main_o", "pre_e", "pre_o", "post_e", "post_o")
TAPS = ("main", "pre", "post")
FINE = 600e-12                    # stored at 1 ps for this long from a pulse's start, then 4 ps
LEAD = 0.001                      # stored from 100 ps before the first sample above this x peak
FINE_DT, COARSE_DT = 1e-12, 4e-12
FORMAT = "sprtx-pdm-1"
PATTERN_TAIL = 1.0e-9             # a pattern's waveform runs this long past the main pulse's peak


class ModelError(RuntimeError):
    """Inputs or a model file that cannot give a trustworthy figure."""


def q_of(ber: float) -> float:
    """Q such that 0.5 erfc(Q / sqrt 2) = ber."""
    return float(math.sqrt(2.0) * erfcinv(2 * ber))


def _finite(name, a) -> np.ndarray:
    a = np.asarray(a, dtype=float)
    if a.size == 0 or not np.all(np.isfinite(a)):
        raise ModelError(f"{name}: empty, NaN or inf")
    return a


def superpose(b, pulse, npair: int) -> np.ndarray:
    """One stream's pulses, pulse shifted by k periods and scaled by b[k], summed on the DT grid
    (npair * M + pulse.size samples). Added pulse by pulse: np.convolve of the sparse train gives
    the same sums at a thousand times the cost."""
    v = np.zeros(npair * M + pulse.size)
    for k in np.flatnonzero(np.asarray(b)[:npair]):
        v[k * M:k * M + pulse.size] += pulse
    return v


@dataclass
class Model:
    """The model at one corner. Units: s, V, mA, %; codes are the DACs' integer codes."""
    pulses: dict                  # stream -> (tau0, values on the DT grid from tau0), V
    v0: float                     # far-end level, every stream at 0, V
    run_codes: dict               # tap -> code of the runs
    dac: dict                     # tap -> (codes, delivered mA)
    duty_codes: list              # signed dcc codes measured
    duty_vals: list               # ck12 duty at those codes, %
    cmp_offset_pct: float         # comparator offset as duty %: it reads the duty plus this
    dcc_tau_s: float              # comparator filter time constant, s
    droop_mv: float               # lane droop, pk-pk, mV
    sens_ps_per_mv: float         # select-path delay per mV of supply
    presets: list                 # the tap search's presets [{main, pre, post}, ...]
    nominal_index: int
    meta: dict = field(default_factory=dict)

    # ---------------------------------------------------------------- checks and storage
    def __post_init__(self):
        if set(self.pulses) != set(STREAMS):
            raise ModelError(f"pulses: streams {sorted(self.pulses)} are not {list(STREAMS)}")
        p = {}
        for s in STREAMS:
            tau0, vals = self.pulses[s]
            vals = _finite(f"pulse {s}", vals)
            if not np.isfinite(tau0):
                raise ModelError(f"pulse {s}: start time is not a number")
            p[s] = (float(tau0), vals)
        self.pulses = p
        for s in ("main_e", "main_o"):
            if np.max(np.abs(p[s][1])) < 1e-4:
                raise ModelError(f"pulse {s} is flat (below 0.1 mV): no transistor response")
        for tap in TAPS:
            codes, ma = self.dac[tap]
            codes, ma = list(map(int, codes)), _finite(f"dac {tap}", ma)
            if len(codes) != ma.size or len(codes) < 2 or np.any(np.diff(codes) <= 0):
                raise ModelError(f"dac {tap}: codes {codes} and currents do not pair up")
            self.dac[tap] = (codes, [float(x) for x in ma])
            if self._current(tap, self.run_codes[tap]) <= 0:
                raise ModelError(f"dac {tap}: no current at the runs' code {self.run_codes[tap]}")
        dc = _finite("duty codes", self.duty_codes)
        dv = _finite("duty values", self.duty_vals)
        if dc.size != dv.size or dc.size < 2 or np.any(np.diff(dc) <= 0):
            raise ModelError("duty: need at least two increasing codes with a duty each")
        for k in ("v0", "cmp_offset_pct", "dcc_tau_s", "droop_mv", "sens_ps_per_mv"):
            if not np.isfinite(getattr(self, k)):
                raise ModelError(f"{k} is not a number")
        if not self.dcc_tau_s > 0:
            raise ModelError("dcc_tau_s must be positive")

    def to_dict(self) -> dict:
        pul = {}
        for s, (tau0, v) in self.pulses.items():
            big = np.flatnonzero(np.abs(v) > LEAD * np.max(np.abs(v)))
            k0 = max(0, int(big[0]) - int(100e-12 / DT)) if big.size else 0
            tau0, v = tau0 + k0 * DT, v[k0:]
            t = tau0 + np.arange(v.size) * DT
            nf = int(round(FINE / FINE_DT))
            tf = tau0 + np.arange(nf) * FINE_DT
            tc = tau0 + FINE + np.arange(int((t[-1] - tau0 - FINE) / COARSE_DT) + 1) * COARSE_DT
            pul[s] = {"tau0": tau0, "fine": [round(x * 1e6, 1) for x in np.interp(tf, t, v)],
                      "coarse": [round(x * 1e6, 1) for x in np.interp(tc, t, v)]}
        return {"format": FORMAT, "units": "pulses in uV: 1 ps steps for 600 ps from tau0, then 4 ps; 0 before tau0",
                "pulses": pul, "v0": self.v0, "run_codes": self.run_codes,
                "dac": {k: [list(c), list(m)] for k, (c, m) in self.dac.items()},
                "duty_codes": list(map(int, self.duty_codes)), "duty_vals": list(map(float, self.duty_vals)),
                "cmp_offset_pct": self.cmp_offset_pct, "dcc_tau_s": self.dcc_tau_s,
                "droop_mv": self.droop_mv, "sens_ps_per_mv": self.sens_ps_per_mv,
                "presets": self.presets, "nominal_index": self.nominal_index, "meta": self.meta}

    @classmethod
    def from_dict(cls, d: dict) -> "Model":
        try:
            if d.get("format") != FORMAT:
                raise ModelError(f"not a {FORMAT} model (format {d.get('format')!r})")
            pul = {}
            for s in STREAMS:
                e = d["pulses"][s]
                tau0 = float(e["tau0"])
                f = _finite(f"pulse {s}", e["fine"]) * 1e-6
                c = _finite(f"pulse {s}", e["coarse"]) * 1e-6
                tf = tau0 + np.arange(f.size) * FINE_DT
                tc = tau0 + FINE + np.arange(c.size) * COARSE_DT
                tk, vk = np.concatenate([tf, tc]), np.concatenate([f, c])
                g = tau0 + np.arange(int((tk[-1] - tau0) / DT) + 1) * DT
                pul[s] = (tau0, np.interp(g, tk, vk))
            return cls(pulses=pul, v0=float(d["v0"]), run_codes={k: int(v) for k, v in d["run_codes"].items()},
                       dac={k: (v[0], v[1]) for k, v in d["dac"].items()},
                       duty_codes=d["duty_codes"], duty_vals=d["duty_vals"],
                       cmp_offset_pct=float(d["cmp_offset_pct"]), dcc_tau_s=float(d["dcc_tau_s"]),
                       droop_mv=float(d["droop_mv"]), sens_ps_per_mv=float(d["sens_ps_per_mv"]),
                       presets=[dict(p) for p in d["presets"]], nominal_index=int(d["nominal_index"]),
                       meta=dict(d.get("meta", {})))
        except (KeyError, TypeError, ValueError, IndexError) as e:
            raise ModelError(f"garbled model: {type(e).__name__}: {e}") from e

    def save(self, path) -> None:
        Path(path).write_text(json.dumps(self.to_dict(), separators=(",", ":")) + "\n")

    @classmethod
    def load(cls, path) -> "Model":
        p = Path(path)
        if not p.is_file():
            raise ModelError(f"{p}: no model file")
        try:
            d = json.loads(p.read_text())
        except json.JSONDecodeError as e:
            raise ModelError(f"{p}: not JSON ({e})") from e
        return cls.from_dict(d)

    # ---------------------------------------------------------------- taps, bits, waveforms
    def _current(self, tap: str, code: int) -> float:
        codes, ma = self.dac[tap]
        return float(np.interp(code, codes, ma))

    def scale(self, tap: str, code: int) -> float:
        """Equation (1): I_tap(code) / I_tap(code of the runs)."""
        return self._current(tap, code) / self._current(tap, self.run_codes[tap])

    def current_ma(self, tap: str, code: int) -> float:
        return self._current(tap, code)

    def bit_pulses(self, main: int, pre: int, post: int) -> tuple[float, np.ndarray, np.ndarray]:
        """Equation (2): (tau_start, h_E, h_O) on the DT grid, tau_start a multiple of T."""
        a = {"main": self.scale("main", main), "pre": self.scale("pre", pre),
             "post": self.scale("post", post)}
        parts = {"E": (("main_e", 0.0), ("post_o", 0.0), ("pre_o", -T)),
                 "O": (("main_o", 0.0), ("pre_e", 0.0), ("post_e", T))}
        lo = min(self.pulses[s][0] + sh for p in parts.values() for s, sh in p)
        hi = max(self.pulses[s][0] + sh + self.pulses[s][1].size * DT for p in parts.values() for s, sh in p)
        start = math.floor(lo / T) * T - T
        n = int(math.ceil((hi - start) / T) + 1) * M
        g = start + np.arange(n) * DT
        out = {}
        for key, pp in parts.items():
            h = np.zeros(n)
            for s, sh in pp:
                tau0, v = self.pulses[s]
                h += a[s.split("_")[0]] * np.interp(g, tau0 + sh + np.arange(v.size) * DT, v,
                                                    left=0.0, right=0.0)
            out[key] = h
        return start, out["E"], out["O"]

    def level0(self, main: int, pre: int, post: int) -> float:
        """Equation (3a): the far-end level with every stream at 0, at these codes."""
        a = {"main": self.scale("main", main), "pre": self.scale("pre", pre),
             "post": self.scale("post", post)}
        out = self.v0
        for s in STREAMS:
            step = float(np.sum(self.pulses[s][1])) * DT / T     # D_s
            out += (1.0 - a[s.split("_")[0]]) * step / 2
        return out

    def delay_s(self) -> float:
        """The main even pulse's peak from its period start: the die's and the channel's delay."""
        tau0, v = self.pulses["main_e"]
        return tau0 + int(np.argmax(v)) * DT

    def wave(self, bits, main: int, pre: int, post: int, dt: float = 0.25e-12,
             tail: float = 1.5e-9) -> tuple[np.ndarray, np.ndarray]:
        """Equation (3): the far-end waveform of bits b[0], b[1], ... (b[0] even, period 0 starts
        at t = 0; every bit before them is 0), on a dt grid from 0 to the last bit plus tail."""
        b = np.asarray(bits, dtype=int)
        if b.ndim != 1 or b.size < 2 or not np.all((b == 0) | (b == 1)):
            raise ModelError("wave: bits must be a sequence of 0 and 1")
        start, he, ho = self.bit_pulses(main, pre, post)
        npair = (b.size + 1) // 2
        be = b[0::2]
        bo = np.zeros(npair, dtype=int)
        bo[:b[1::2].size] = b[1::2]
        v = superpose(be, he, npair) + superpose(bo, ho, npair)
        g = start + np.arange(v.size) * DT
        t = np.arange(0.0, b.size * UI + tail, dt)
        if t[-1] > g[-1]:
            raise ModelError("wave: the pulses are shorter than the requested tail")
        return t, self.level0(main, pre, post) + np.interp(t, g, v, left=0.0)

    # ---------------------------------------------------------------- peak distortion
    def opening(self, main: int, pre: int, post: int) -> tuple[np.ndarray, np.ndarray]:
        """Equation (4): phases x (s, from a period start, two UIs around the best even cursor)
        and the worst-case opening H(x) (V)."""
        start, he, ho = self.bit_pulses(main, pre, post)
        ae, ao = he.reshape(-1, M), ho.reshape(-1, M)
        se, so = np.abs(ae).sum(axis=0), np.abs(ao).sum(axis=0)
        i0 = int(np.argmax(ae.max(axis=1)))             # period row of the even cursor
        q = np.arange(-M, M + 1) + int(np.argmax(ae[i0]))  # two UIs around its peak column
        rows = i0 + q // M
        cols = q % M
        if rows.min() < 1 or rows.max() + 2 > ae.shape[0]:
            raise ModelError("opening: the pulses do not extend a period beyond the cursor")
        ce = ae[rows, cols]
        h_even = ce - (se[cols] - np.abs(ce)) - so[cols]
        qo = q + M // 2
        ro, co = i0 + qo // M, qo % M
        cursor_o = ao[ro, co]
        h_odd = cursor_o - (so[co] - np.abs(cursor_o)) - se[co]
        x = start + i0 * T + q * DT
        return x, np.minimum(h_even, h_odd)

    def score(self, main: int, pre: int, post: int) -> float:
        """Worst-case far-end eye height (mV) of a preset by peak distortion; may be <= 0."""
        return float(np.max(self.opening(main, pre, post)[1]) * 1e3)

    # ---------------------------------------------------------------- duty
    def duty_pct(self, code: int) -> float:
        """Modelled ck12 duty (%) at a signed dcc code: linear between measured codes, extended
        linearly beyond the ends."""
        c, d = np.asarray(self.duty_codes, float), np.asarray(self.duty_vals, float)
        if code < c[0]:
            return float(d[0] + (code - c[0]) * (d[1] - d[0]) / (c[1] - c[0]))
        if code > c[-1]:
            return float(d[-1] + (code - c[-1]) * (d[-1] - d[-2]) / (c[-1] - c[-2]))
        return float(np.interp(code, c, d))

    def dcc_up(self, code: int) -> int:
        """1 if the duty at the code plus the comparator offset is above 50 %, else 0."""
        return int(self.duty_pct(code) + self.cmp_offset_pct > 50.0)

    def loop_end(self, start: int = 0) -> tuple[int, int]:
        """The two codes either side of the comparator's flip, walked from `start` as the loop
        steps (down on dcc_up = 1, up on 0), clamped to -64..63 (both equal when it saturates)."""
        c = int(start)
        up = self.dcc_up(c)
        for _ in range(130):
            n = c - 1 if up else c + 1
            if not -64 <= n <= 63:
                return c, c
            if self.dcc_up(n) != up:
                return (min(c, n), max(c, n))
            c = n
        raise ModelError("loop_end: no flip found")

    def duty_residual_pct(self) -> float:
        """Largest |duty - 50 %| of the loop's two end codes."""
        a, b = self.loop_end()
        return max(abs(self.duty_pct(a) - 50.0), abs(self.duty_pct(b) - 50.0))

    # ---------------------------------------------------------------- budget
    def budget(self, main: int, pre: int, post: int) -> dict:
        """Equations (4)-(6): heights in mV, widths in UI, terms in ps."""
        x, h = self.opening(main, pre, post)
        lvl = 2 * Q_BER * SIGMA_N
        k = int(np.argmax(h))
        w0 = span(x, h, k, 0.0)
        wl, xl, xr = span(x, h, k, lvl, edges=True)
        duty = 2 * self.duty_residual_pct() / 100 * T
        supply = self.droop_mv * abs(self.sens_ps_per_mv) * 1e-12
        rj = 2 * Q_BER * SIGMA_RJ
        width = dual_dirac_width(wl, duty + supply, SIGMA_RJ)
        return {"eye_height_mv": float(h[k] * 1e3), "eye_height_1e12_mv": float((h[k] - lvl) * 1e3),
                "eye_width_wc_ui": w0 / UI, "eye_width_ui": width / UI,
                "isi_ps": (UI - w0) * 1e12, "noise_width_ps": (w0 - wl) * 1e12,
                "duty_ps": duty * 1e12, "supply_ps": supply * 1e12, "rj_ps": rj * 1e12,
                "noise_mv": lvl * 1e3, "droop_mv": self.droop_mv, "sens_ps_per_mv": self.sens_ps_per_mv,
                "duty_residual_pct": self.duty_residual_pct(), "phase_s": float(x[k]),
                "x_left_s": xl, "x_right_s": xr}

    def bathtub(self, main: int, pre: int, post: int, n: int = 401) -> tuple[np.ndarray, np.ndarray]:
        """Equation (7): phases (s) across two UIs around the best phase, and the error rate."""
        b = self.budget(main, pre, post)
        dj = (b["duty_ps"] + b["supply_ps"]) * 1e-12
        x = b["phase_s"] + np.linspace(-UI, UI, n)
        if not np.isfinite(b["x_left_s"]):
            return x, np.ones_like(x)
        return x, bathtub_ber(x, b["x_left_s"], b["x_right_s"], dj, SIGMA_RJ)

    def best_preset(self) -> tuple[int, float]:
        """The preset the tap search takes on these scores: the highest, ties to the nominal."""
        s = [round(self.score(**p) * 10) for p in self.presets]   # the logic's 0.1 mV
        best = max(s)
        i = self.nominal_index if s[self.nominal_index] == best else s.index(best)
        return i, self.score(**self.presets[i])

    def pattern_eye(self, bits, main: int, pre: int, post: int, k0: int | None = None,
                    n: int | None = None) -> dict:
        """The eye of a pattern on the modelled waveform, measured as bench/lane.py measures the
        transistor one (bench/measure.py find_phase, labels, eye): bits are sent from t = 0, the
        decisions start at t0 = 0; UIs k0 .. k0 + n of the window (default: every UI carrying a
        sent bit). Returns height_mv, width_ui, latency_ui, phase_s and the waveform (t, v)."""
        sent = np.asarray(bits, dtype=int)
        t, v = self.wave(sent, main, pre, post, tail=self.delay_s() + PATTERN_TAIL)
        return wave_eye(t, v, sent, k0, n)


# ---------------------------------------------------------------------------------------------
# eye geometry and jitter


def wave_eye(t, v, sent, k0: int | None = None, n: int | None = None) -> dict:
    """The eye of a modelled waveform of the bits sent from t = 0, measured as bench/lane.py measures
    a transistor one (bench/measure.py find_phase, labels, eye); UIs k0 .. k0 + n of the window
    (default: every UI carrying a sent bit)."""
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
    import measure
    nd = int((t[-1] - UI) / UI)
    phase, chk = measure.find_phase(t, v, UI, 0.0, nd, sent)
    lo = max(chk.latency, 0) if k0 is None else k0
    hi = min(nd, chk.latency + sent.size) if n is None else lo + n
    lab = measure.labels(sent, chk.latency - lo, hi - lo)
    e = measure.eye(t, v, UI, lo * UI, hi * UI, lab, centre=phase)
    return {"height_mv": e.height * 1e3, "width_ui": e.width, "latency_ui": chk.latency,
            "errors": chk.errors, "phase_s": e.phase, "t": t, "v": v}


def span(x: np.ndarray, h: np.ndarray, k: int, level: float, edges: bool = False):
    """Width of the run of h > level around index k, its ends interpolated linearly; 0 (and NaN
    edges) if h[k] <= level. Raises if the run reaches the ends of x (the window is too short)."""
    if h[k] <= level:
        return (0.0, float("nan"), float("nan")) if edges else 0.0
    hi = k
    while hi + 1 < h.size and h[hi + 1] > level:
        hi += 1
    lo = k
    while lo > 0 and h[lo - 1] > level:
        lo -= 1
    if lo == 0 or hi == h.size - 1:
        raise ModelError("span: the opening reaches the end of the two-UI window")
    xr = x[hi] + (h[hi] - level) / (h[hi] - h[hi + 1]) * (x[hi + 1] - x[hi])
    xl = x[lo] - (h[lo] - level) / (h[lo] - h[lo - 1]) * (x[lo] - x[lo - 1])
    w = float(xr - xl)
    return (w, float(xl), float(xr)) if edges else w


def dual_dirac_width(w_open: float, dj: float, sigma: float, ber: float = BER) -> float:
    """Equation (6): the width left at `ber` of an opening w_open (s) with dual-Dirac DJ (pk-pk)
    and Gaussian RJ sigma; never below 0."""
    return max(0.0, w_open - dj - 2 * q_of(ber) * sigma)


def bathtub_ber(x, x_left: float, x_right: float, dj: float, sigma: float) -> np.ndarray:
    """Equation (7): error rate at sampling phase x between eye edges x_left, x_right."""
    x = np.asarray(x, dtype=float)
    a = 0.5 * erfc((x - x_left - dj / 2) / (math.sqrt(2) * sigma))
    b = 0.5 * erfc((x_right - dj / 2 - x) / (math.sqrt(2) * sigma))
    return np.minimum(a + b, 1.0)
