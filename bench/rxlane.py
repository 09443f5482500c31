"""rxlane: the receiver slice's deck and figures as the lane bench's far end (design review X5).

The lane bench adds receiver() after the channel and prints the receiver's figures from the same
run: the deserializer's q outputs on ck1g56_rx (check_bits), the eye at the sampler inputs and the
sampler clocks' phase in it (sampler_eye), and the receiver's energy (energy).
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import stimuli  # noqa: E402
from stimuli import UI, WORD16, pi_bits  # noqa: E402

CTLE_BITS = 5                 # c2 c1 c0, then r1 r0: code = c + 8 r
BLOCKS = {"fe": "CTLE", "ck": "I/Q stages, PIs, limiting stages, CMOS drivers",
          "sa": "samplers", "des": "deserializer and dividers", "bia": "bias"}


class RxError(measure.MeasureError):
    """The receiver's figures cannot be read from the run."""


# ---- CODES ----


def pi_lines(prefix: str, code: int, vdd: float) -> str:
    t, si, sq = pi_bits(code)
    lines = [f"V{prefix}_t{k} {prefix}_t{k} 0 {vdd if b else 0}" for k, b in enumerate(t)]
    lines += [f"V{prefix}_si {prefix}_si 0 {vdd if si else 0}",
              f"V{prefix}_sq {prefix}_sq 0 {vdd if sq else 0}"]
    return "\n".join(lines) + "\n"


def ctle_lines(code: int, vdd: float) -> str:
    if not 0 <= code < 1 << CTLE_BITS:
        raise ValueError(f"CTLE code {code} outside 0..31")
    names = ("c0", "c1", "c2", "r0", "r1")
    return "".join(f"Vrx_{n} rx_{n} 0 {vdd if (code >> i) & 1 else 0}\n" for i, n in enumerate(names))


# ---- DECK ----


def supplies(vdd: float) -> str:
    return f"""
* receiver die: its own package and bump, 0.3 nH + 0.1 ohm a rail, and its own reference
Vsup_rx vddr_b 0 {vdd}
Lpv_rx vddr_b vddr_p 0.3n
Rpv_rx vddr_p vdd_rx 0.1
Lps_rx 0 vssr_p 0.3n
Rps_rx vssr_p vss_rx 0.1
Vref_rx vrefr_b 0 {vdd}
Iref_rx vrefr_b iref_rx {stimuli.IREF}
"""


def instance() -> str:
    t = lambda p: " ".join(f"{p}_t{k}" for k in range(16))  # noqa: E731
    q = " ".join(f"rq{k}" for k in range(16))
    e = " ".join(f"re{k}" for k in range(16))
    return (f"Xrx rxp rxn cki_p cki_n ckq_p ckq_n iref_rx por_rx dp_rst_rx\n+ {t('pid')} pid_si pid_sq\n"
            f"+ {t('pie')} pie_si pie_sq\n+ rx_c0 rx_c1 rx_c2 rx_r0 rx_r1\n+ {q}\n+ {e}\n"
            "+ ck1g56_rx ckword_rx vdd_rx vss_rx rx_lane\n")


def receiver(vdd: float, codes: dict, phase: float, breaks: bool = True) -> str:
    """rx_lane on its die at the codes {pid, pie, ctle}: supplies, clocks, codes, por and dp_rst.

    Its own package (0.3 nH and 0.1 ohm a rail), decap and 100 uA iref; I and Q at 12.5 GHz from
    the bench through 50 ohm a side (400 mVppd at the pins, Q lagging I by 90 degrees, at a fixed
    phase to the transmitter's bench clock); static PI and CTLE codes; por and dp_rst as the
    transmitter's. breaks=False: I and Q without breakpoints (stimuli.trapezoid_b)."""
    return (supplies(vdd) + stimuli.rx_clock_lines(vdd, phase, breaks)
            + pi_lines("pid", codes["pid"], vdd) + pi_lines("pie", codes["pie"], vdd)
            + ctle_lines(codes["ctle"], vdd)
            + f"Vpor_rx por_rx vss_rx pwl(0 {vdd} {stimuli.POR_END:.4e} {vdd} "
              f"{stimuli.POR_END + 10e-12:.4e} 0)\n"
            + f"Vdprst_rx dp_rst_rx vss_rx pwl(0 {vdd} {stimuli.DPRST_END:.4e} {vdd} "
              f"{stimuli.DPRST_END + 10e-12:.4e} 0)\n"
            + instance() + stimuli.rx_clock_ic(codes, vdd))


def far_end(channel_name: str, vdd: float, codes: dict, phase: float, breaks: bool = True) -> str:
    """The channel a side, then the receiver."""
    import channel
    return (f"\n* channel a side, then the receiver\n{channel.include(channel_name).strip()}\n"
            f"Xchp txp rxp {channel_name}\nXchn txn rxn {channel_name}\n"
            + receiver(vdd, codes, phase, breaks))


def alone(vdd: float, codes: dict, phase: float, pads: tuple[float, float]) -> str:
    """The receiver with its pads held at the given levels: the deck body whose operating point
    starts the lane's (the whole lane's own search does not converge from cold)."""
    return (receiver(vdd, codes, phase)
            + f"Vpadp rxp 0 {pads[0]:.6f}\nVpadn rxn 0 {pads[1]:.6f}\n")


def vectors() -> str:
    sense = " ".join(f"i(v.xrx.v{b})" for b in (*BLOCKS, "trm"))
    q = " ".join(f"v(rq{k})" for k in range(16))
    return (f"v(xrx.sp) v(xrx.sn) v(xrx.ckd) v(xrx.ckd_b) v(ck1g56_rx) v(vdd_rx) v(vss_rx) "
            f"i(vsup_rx) i(vref_rx) {sense} {q}")


# ---- FIGURES ----


def word_bits(t, w: dict, vdd: float, t_start: float, t_end: float) -> np.ndarray:
    """The deserializer's q[15:0] read half a word after each ck1g56_rx rising crossing from
    t_start, q0 first in time: the received bit stream."""
    ck = w["v(ck1g56_rx)"] - vdd / 2
    rise, _ = measure.crossings(t, ck)
    rise = rise[(rise > t_start) & (rise + WORD16 < t_end)]
    if rise.size < 2:
        raise RxError(f"rx: ck1g56_rx rose {rise.size} times after {t_start * 1e9:.2f} ns: the "
                      "receiver's dividers do not run")
    per = np.diff(rise)
    if np.any(np.abs(per - WORD16) > 0.05 * WORD16):
        raise RxError(f"rx: ck1g56_rx periods {per.min() * 1e12:.0f}..{per.max() * 1e12:.0f} ps, not "
                      f"{WORD16 * 1e12:.0f}")
    ts = rise + WORD16 / 2
    out = np.zeros((ts.size, 16), dtype=np.int8)
    for k in range(16):
        out[:, k] = np.interp(ts, t, w[f"v(rq{k})"]) > vdd / 2
    return out.reshape(-1)


def check_bits(t, w: dict, vdd: float, sent, t_start: float, t_end: float, start: int = 0) -> dict:
    """Received bits against the sent sequence (R6: latency by correlation over the whole record,
    then every sent bit from sent[start] on that the record holds; no lock, all-zero or all-one
    reads as every bit an error and none checked)."""
    try:
        got = word_bits(t, w, vdd, t_start, t_end)
        chk = measure.compare(got, sent, start)
    except measure.NoLock as e:
        return {"errors": len(sent), "checked": 0, "latency": None, "why": str(e)}
    except RxError as e:
        return {"errors": len(sent), "checked": 0, "latency": None, "why": str(e)}
    return {"errors": chk.errors, "checked": chk.bits_checked, "latency": chk.latency, "why": ""}


def sampler_eye(t, w: dict, vdd: float, sent, t0: float, n: int, tstop: float) -> dict:
    """The eye at the sampler inputs (the CTLE's outputs) over the UIs that carry sent bits, and
    where each data sampler samples in it.

    A StrongARM decides as its clock rises (its tail turns on), so D0 samples at ckd's rising
    crossing of vdd/2 and D1 at ckd_b's, each read on its own pin against the die's vss: a skew
    between the two clocks shows in full. The instant is the clock pin's crossing; the sampler's
    own delay from it to its decision is not added. Keys: height (V), width (UI), margin (UI, the
    smaller of the two samplers' distances to the nearer edge of the eye, 0 where one samples
    outside it), d0_from_centre_ui and d1_from_centre_ui (each sampler's mean distance from the
    middle of the eye's open span, positive when later), phase_spread_ps, n_ui and why. A closed or
    unlocked eye reads height 0, width 0, margin 0 and no distances."""
    v = w["v(xrx.sp)"] - w["v(xrx.sn)"]
    try:
        phase, chk = measure.find_phase(t, v, UI, t0, n, sent, tstop=tstop)
    except measure.NoLock as e:
        return {"height": 0.0, "width": 0.0, "margin": 0.0, "why": str(e)}
    k0 = max(chk.latency, 0)
    k1 = min(n, chk.latency + len(sent))
    lab = measure.labels(sent, chk.latency - k0, k1 - k0)
    te0 = t0 + k0 * UI
    te1 = te0 + (k1 - k0) * UI
    e = measure.eye(t, v, UI, te0, te1, lab, centre=phase, tstop=tstop)
    if e.height <= 0:
        return {"height": e.height, "width": 0.0, "margin": 0.0, "why": "closed"}
    left, right = _open_edges(e)
    centre = (left + right) / 2
    out = {"height": e.height, "width": e.width, "n_ui": k1 - k0, "why": ""}
    margins, folded = [], []
    for name, pin in (("d0", "ckd"), ("d1", "ckd_b")):
        rise, _ = measure.crossings(t, w[f"v(xrx.{pin})"] - w["v(vss_rx)"], vdd / 2)
        inst = rise[(rise > te0) & (rise < te1)]
        if inst.size < 2:
            raise RxError(f"rx: {pin} rose {inst.size} times inside the eye's window")
        # each instant as a phase within half a UI of the eye's centre
        ph = (inst - te0 - centre + UI / 2) % UI - UI / 2 + centre
        margins.append(float(np.min(np.minimum(ph - left, right - ph))))
        out[f"{name}_from_centre_ui"] = float(np.mean(ph) - centre) / UI
        folded.append(ph)
    out["margin"] = max(min(margins), 0.0) / UI
    out["phase_spread_ps"] = float(np.ptp(np.concatenate(folded))) * 1e12
    return out


def _open_edges(e) -> tuple[float, float]:
    """The phases (s) where the eye's opening falls to zero either side of its best phase."""
    x, op = e.phases, e.opening
    i = int(np.argmin(np.abs(x - e.phase)))
    hi = next((j for j in range(i, x.size) if op[j] <= 0), None)
    lo = next((j for j in range(i, -1, -1) if op[j] <= 0), None)
    if hi is None or lo is None:
        raise RxError("rx: the sampler-input eye does not close within the two-UI fold")
    right = x[hi - 1] + op[hi - 1] / (op[hi - 1] - op[hi]) * (x[hi] - x[hi - 1])
    left = x[lo] + op[lo] / (op[lo] - op[lo + 1]) * (x[lo + 1] - x[lo])
    return float(left), float(right)


def energy(t, w: dict, vdd: float, t0: float, t1: float, rate: float) -> dict:
    """Mean supply current of each receiver block over the window, and the receiver's energy per
    bit: every block's supply and the reference, the termination left out (the transmitter's
    energy counts it). The sensed blocks and the termination must each draw a load's current and
    add up to the die's total (vsup_rx) within 1 %, and the reference must be a load, else RxError."""
    win = (t >= t0) & (t <= t1)
    dur = t[win][-1] - t[win][0]
    mean = {b: np.trapezoid(w[f"i(v.xrx.v{b})"][win], t[win]) / dur for b in (*BLOCKS, "trm")}
    total = -np.trapezoid(w["i(vsup_rx)"][win], t[win]) / dur
    iref = -np.trapezoid(w["i(vref_rx)"][win], t[win]) / dur
    try:
        miss = measure.supply_sum(total, mean, "rx energy")
        measure.loads({"the reference": iref}, "rx energy")
    except measure.MeasureError as e:
        raise RxError(str(e)) from e
    power = (sum(mean[b] for b in BLOCKS) + iref) * vdd
    return {"i_ma": {b: m * 1e3 for b, m in mean.items()}, "power_mw": power * 1e3,
            "energy_pj": power / rate * 1e12, "total_ma": total * 1e3, "miss_pct": miss * 100}
