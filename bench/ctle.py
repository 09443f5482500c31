#!/usr/bin/env python3
"""ctle: the CTLE's gain per code and the receiver pad's return loss, from one .ac deck.

Prints peaking_db (top code, 12.5 GHz over DC) and return_loss_db (worst over every code from 0.1
to 6.25 GHz), with each code's peaking, the DC gains, pad_cap_ff, a check transient's departure
from the .ac response, the linearity to 0.3 Vppd in and the operating point. --table writes every
code's response as JSON for the receiver's model.

    python3 bench/ctle.py [--corner tt|ss|ff|CROSSING] [--table FILE.json]
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

CELLS = ("rx_term", "ctle", "bias")
CODES = 32
TOP = CODES - 1
CODE_PINS = ("c0", "c1", "c2", "r0", "r1")        # bit k of the code drives CODE_PINS[k]: 16 r1 + 8 r0
                                                  # + 4 c2 + 2 c1 + c0, top code 31
IREF = 100e-6
TX_DC = 2.2e-3                 # the transmitter's mean current a termination: pads at vdd - 0.11 V
# four samplers' input pairs and their wire: each a 12-fin slvt gate a side, its channel held
# inverted at vds = 0 (its full gate capacitance), source at the pair's evaluating level
SAMPLERS, SAMPLER_FINS, SAMPLER_SOURCE = 4, 12, 0.2
F_STEP, F_MAX = 0.125e9, 100e9  # the response grid: an 8 ns period, sampled every 5 ps
F_POINTS = int(round(F_MAX / F_STEP)) + 1
F_PEAK = 12.5e9
F_LO, F_HI = measure.RL_LO, measure.RL_HI
RL_POINTS = measure.RL_POINTS
# the check transient: PRBS7 bits at 25 Gb/s between two idle stretches, as currents into the pads
UI = 40e-12
CHECK_BITS = 24
CHECK_SKIP = 44                # bits of PRBS7 dropped first: the 24 after hold runs of one to five
CHECK_IDLE = 200e-12
CHECK_TAIL = 400e-12
CHECK_EDGE = 20e-12
CHECK_AMP = 0.2e-3             # per side: about 0.04 Vppd at the pads at tt
CHECK_STEP = 0.5e-12
CHECK_MAX_PCT = 10.0           # a transient further than this from the .ac fails the run
CHECK_SETTLE = 0.02            # the pads must come back within 2 % of the amplitude before the end
# linearity: DC transfer to 0.3 Vppd at the pads
LINEAR_VPP = 0.3
LINEAR_IMAX = 2.5e-3
LINEAR_STEP = 0.02e-3
LINEAR_CODES = (TOP, 0)


class Deck:
    """Header, cells and the bench around rx_term and the CTLE, which drives four samplers' input
    pairs. Responses run from the pads' differential voltage to the CTLE's differential output, so
    the pad's own RC, which the model's far-end pulse already holds, is not counted twice."""

    def __init__(self, hdr: str, net: str, vdd: float):
        self.hdr, self.net, self.vdd = hdr, net, vdd

    def body(self, drive: str) -> str:
        fins = SAMPLERS * SAMPLER_FINS
        return self.hdr + self.net + f"""
Vdd vdd 0 {{vdd}}
Vddc vddc 0 {{vdd}}
Vss vss 0 0
Iref vdd iref {IREF}
Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias
Xterm rxp rxn vdd vss rx_term
Xctle rxp rxn outp outn c0 c1 c2 r0 r1 nb_pd vddc vss ctle
{code_sources(TOP, self.vdd)}
* ---- SAMPLER LOAD ----
Vsamp vsamp 0 {SAMPLER_SOURCE}
Nsp vsamp outp vsamp vss nmos_slvt l=20n nfin={fins}
Nsn vsamp outn vsamp vss nmos_slvt l=20n nfin={fins}
Cwsp outp 0 {{({SAMPLERS}*cnet + cgfin*{fins})*wire}}
Cwsn outn 0 {{({SAMPLERS}*cnet + cgfin*{fins})*wire}}
* ---- DRIVE ----
{drive}"""


def code_bits(code: int) -> dict[str, int]:
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..{CODES - 1}")
    return {pin: (code >> k) & 1 for k, pin in enumerate(CODE_PINS)}


def code_sources(code: int, vdd: float) -> str:
    return "".join(f"V{pin} {pin} 0 dc {vdd if b else 0:g}\n" for pin, b in code_bits(code).items())


def alter_code(code: int, vdd: float) -> str:
    return "".join(f"alter v{pin} dc = {vdd if b else 0:g}\n" for pin, b in code_bits(code).items())


# ---- RESPONSES AND RETURN LOSS ----


def ac_deck(d: Deck) -> str:
    drive = f"""Itxp rxp 0 dc {TX_DC}
Itxn rxn 0 dc {TX_DC}
* differential 1 A test current into the pads; the DC sinks beside it have no admittance, so the
* pads' impedance is read as it is
Iacp 0 rxp dc 0 ac 1
Iacn 0 rxn dc 0 ac -1
* reference port: {spice.R_REF} ohm || {spice.C_REF * 1e15:g} fF a side, the driver's known answer
Rkp kp vdd {spice.R_REF}
Rkn kn vdd {spice.R_REF}
Ckp kp 0 {spice.C_REF}
Ckn kn 0 {spice.C_REF}
Ikp 0 kp dc 0 ac 1
Ikn 0 kn dc 0 ac -1
"""
    ctl = ("op\nwrdata op.txt i(vddc) v(xctle.s1p) v(xctle.s1n) v(xctle.s2p) v(xctle.a1p) "
           "v(xctle.a1n) v(outp) v(outn) v(rxp) v(rxn)\n")
    for c in range(CODES):
        ctl += (alter_code(c, d.vdd)
                + f"ac lin {F_POINTS} 0 {F_MAX:g}\n"
                + f"wrdata h{c:02d}.txt v(outp)-v(outn) v(rxp)-v(rxn)\n"
                + f"ac lin {RL_POINTS} {F_LO:g} {F_HI:g}\n"
                + f"wrdata z{c:02d}.txt v(rxp)-v(rxn) v(kp)-v(kn)\n")
    return d.body(drive) + ".option rshunt=1e12\n.control\n" + ctl + ".endc\n.end\n"


OP_NODES = ("i(vddc)", "s1p", "s1n", "s2p", "a1p", "a1n", "outp", "outn", "rxp", "rxn")


def read_op(path: Path) -> dict[str, float]:
    a = spice.read_wrdata(path, (1, 2 * len(OP_NODES)), f"{path}: no operating point written")
    return {n: float(a[0, 2 * i + 1]) for i, n in enumerate(OP_NODES)}


def two_vectors(a: np.ndarray, what: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """A wrdata table of two complex vectors: frequency and the two vectors."""
    if not np.allclose(a[:, 3], a[:, 0], rtol=1e-9, atol=0):
        raise spice.SimError(f"{what}: frequency columns disagree")
    return a[:, 0], a[:, 1] + 1j * a[:, 2], a[:, 4] + 1j * a[:, 5]


def response(a: np.ndarray, what: str) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies and the pad-to-output response from a table of vout and vpad."""
    f, vout, vpad = two_vectors(a, what)
    if f[0] != 0 or np.any(np.diff(f) <= 0):
        raise spice.SimError(f"{what}: the grid does not start at DC and rise")
    if np.any(np.abs(vpad) == 0):
        raise spice.SimError(f"{what}: no pad voltage at some frequency")
    return f, vout / vpad


def gain_at(f: np.ndarray, h: np.ndarray, f_at: float) -> float:
    """|H| at f_at, linear between grid points; the grid must reach it."""
    f = np.asarray(f, dtype=float)
    if not (f[0] <= f_at <= f[-1]):
        raise measure.MeasureError(f"response: {f_at:.4g} Hz outside {f[0]:.4g} .. {f[-1]:.4g} Hz")
    return float(np.interp(f_at, f, np.abs(h)))


def dc_gain_db(f: np.ndarray, h: np.ndarray) -> float:
    if f[0] != 0:
        raise measure.MeasureError("response: no DC point")
    if abs(h[0]) == 0:
        raise measure.MeasureError("response: no gain at DC")
    return float(20 * np.log10(abs(h[0])))


def peaking_db(f: np.ndarray, h: np.ndarray, f_at: float = F_PEAK) -> float:
    """Gain at f_at over the DC gain, in dB."""
    dc = dc_gain_db(f, h)
    return float(20 * np.log10(gain_at(f, h, f_at)) - dc)


def ac_run(d: Deck, wd: Path) -> dict:
    names = ["op.txt"] + [f"{k}{c:02d}.txt" for c in range(CODES) for k in "hz"]
    for n in names:
        (wd / n).unlink(missing_ok=True)
    spice.run(ac_deck(d), wd, "ac")
    op = read_op(wd / "op.txt")
    hs, zs = [], []
    f_h = f_z = z_ref = None
    for c in range(CODES):
        a = spice.read_wrdata(wd / f"h{c:02d}.txt", (F_POINTS, 6), f"code {c}: no response written")
        f, h = response(a, f"code {c} response")
        if f_h is not None and not np.array_equal(f, f_h):
            raise spice.SimError(f"code {c}: response grid differs from code 0's")
        f_h = f
        hs.append(h)
        a = spice.read_wrdata(wd / f"z{c:02d}.txt", (RL_POINTS, 6),
                              f"code {c}: no impedance written")
        f, z, zr = two_vectors(a, f"code {c} impedance")
        if f_z is None:
            f_z, z_ref = f, zr
        zs.append(z)
    if not np.allclose(f_h, np.arange(F_POINTS) * F_STEP, rtol=1e-9, atol=1.0):
        raise spice.SimError("response grid is not the stated one")
    spice.check_reference(f_z, z_ref)
    return {"op": op, "f": f_h, "h": np.array(hs), "f_z": f_z, "z": np.array(zs)}


def pad_figures(f: np.ndarray, zs: np.ndarray) -> tuple[float, float, float]:
    """Worst return loss over every code and the band, its frequency, the largest pad capacitance
    a side at 6.25 GHz (fF)."""
    worst = [measure.worst_return_loss(f, z, 100.0, F_LO, F_HI) for z in zs]
    rl, f_rl = min(worst)
    cpad = max(2 * measure.pad_cap(f, z, F_HI) for z in zs)
    return rl, f_rl, cpad * 1e15


# ---- CHECK TRANSIENT AND LINEARITY ----


def check_pattern() -> np.ndarray:
    return measure.prbs7(CHECK_SKIP + CHECK_BITS)[CHECK_SKIP:]


def check_levels() -> tuple[np.ndarray, np.ndarray]:
    """Breakpoints (t, d) of the drive d(t) in -1..1: low while idle, a ramp at each change."""
    bits = np.concatenate([[0], check_pattern(), [0]])
    t, d = [0.0], [-1.0]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t0 = CHECK_IDLE + (k - 1) * UI
            t += [t0, t0 + CHECK_EDGE]
            d += [d[-1], 1.0 if bits[k] else -1.0]
    tend = CHECK_IDLE + (len(bits) - 1) * UI + CHECK_TAIL
    t.append(tend)
    d.append(d[-1])
    return np.array(t), np.array(d)


def pwl(t: np.ndarray, v: np.ndarray) -> str:
    return "PWL(" + " ".join(f"{a:.6g} {b:.9g}" for a, b in zip(t, v)) + ")"


def tran_deck(d: Deck) -> tuple[str, float]:
    t, s = check_levels()
    tend = float(t[-1])
    drive = f"""* the transmitter's mean current a side, +-{CHECK_AMP * 1e3:g} mA: pads high on a 1
Itxp rxp 0 {pwl(t, TX_DC - CHECK_AMP * s)}
Itxn rxn 0 {pwl(t, TX_DC + CHECK_AMP * s)}
* the linearity sweep's differential current, off in the transient
Ilin rxp rxn dc 0
"""
    ctl = ""
    for c in LINEAR_CODES:
        ctl += (alter_code(c, d.vdd)
                + f"dc ilin {-LINEAR_IMAX:g} {LINEAR_IMAX:g} {LINEAR_STEP:g}\n"
                + f"wrdata lin{c:02d}.txt v(rxp)-v(rxn) v(outp)-v(outn) "
                  "v(xctle.a1p)-v(xctle.a1n)\n")
    ctl += (alter_code(TOP, d.vdd)
            + f"tran {CHECK_STEP:g} {tend:g} 0 {CHECK_STEP:g}\n"
            + "wrdata tran.txt v(rxp)-v(rxn) v(outp)-v(outn)\n")
    return d.body(drive) + ".option rshunt=1e12\n.control\n" + ctl + ".endc\n.end\n", tend


def predict(t: np.ndarray, vpad: np.ndarray, f: np.ndarray, h: np.ndarray) -> np.ndarray:
    """The output's change that the response H gives for the pad's change, at times t.

    The pad's change from its first value is sampled on the grid's own period (1 / F_STEP) at
    1 / (2 f_max) and convolved through H on the FFT; it must have come back to its first value by
    the end, so that the record repeats without a step."""
    f = np.asarray(f, dtype=float)
    df = f[1] - f[0]
    if f[0] != 0 or not np.allclose(np.diff(f), df, rtol=1e-6):
        raise measure.MeasureError("predict: the response grid is not uniform from DC")
    n = 2 * (len(f) - 1)
    dt = 1.0 / (n * df)
    if t[-1] - t[0] > n * dt:
        raise measure.MeasureError(f"predict: record {t[-1] - t[0]:.3g} s longer than the grid's "
                                   f"period {n * dt:.3g} s")
    x = vpad - vpad[0]
    grid = t[0] + np.arange(n) * dt
    xs = np.interp(grid, t, x, right=0.0)
    y = np.fft.irfft(np.fft.rfft(xs) * h, n)
    return np.interp(t, grid, y)


def check_error_pct(t, vpad, vout, f, h, amplitude: float, tstop: float | None = None,
                    max_step: float | None = None) -> tuple[float, float]:
    """Largest and rms difference of the transient output from the .ac's prediction, in % of the
    predicted output's largest change. The pads must end within CHECK_SETTLE of where they began."""
    t, vpad = measure.check_wave(t, vpad, tstop=tstop, max_step=max_step, what="check vpad")
    _, vout = measure.check_wave(t, vout, what="check vout")
    if abs(vpad[-1] - vpad[0]) > CHECK_SETTLE * amplitude:
        raise measure.MeasureError(f"check: pads end {1e3 * (vpad[-1] - vpad[0]):.2f} mV from "
                                   "their start: the record does not repeat")
    y = predict(t, vpad, f, h)
    big = float(np.max(np.abs(y)))
    if big <= 0:
        raise measure.MeasureError("check: the prediction does not move")
    e = (vout - vout[0]) - y
    return 100 * float(np.max(np.abs(e))) / big, 100 * float(np.sqrt(np.mean(e ** 2))) / big


def linear_error_pct(vin: np.ndarray, vout: np.ndarray, vpp: float = LINEAR_VPP) -> float:
    """Largest departure of the DC transfer from its slope at zero, within +-vpp/2 differential
    in, in % of that slope's output at vpp/2."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    step = np.diff(vin)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise measure.MeasureError("linearity: pad voltage not monotonic in the sweep")
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    half = vpp / 2
    if vin[0] > -half or vin[-1] < half:
        raise measure.MeasureError(f"linearity: sweep {vin[0]:.3f} .. {vin[-1]:.3f} V does not "
                                   f"reach +-{half:.3f} V")
    k = int(np.searchsorted(vin, 0.0))
    if k < 2 or k > len(vin) - 2:
        raise measure.MeasureError("linearity: too few points around zero")
    sel = slice(k - 2, k + 2)
    slope = np.polyfit(vin[sel], vout[sel], 1)[0]
    if abs(slope) < 1e-6:
        raise measure.MeasureError("linearity: no gain at zero")
    v0 = float(np.interp(0.0, vin, vout))
    grid = np.linspace(-half, half, 201)
    err = np.interp(grid, vin, vout) - v0 - slope * grid
    return 100 * float(np.max(np.abs(err))) / abs(slope * half)


def tran_run(d: Deck, ac: dict, wd: Path) -> dict:
    names = ["tran.txt"] + [f"lin{c:02d}.txt" for c in LINEAR_CODES]
    for n in names:
        (wd / n).unlink(missing_ok=True)
    deck, tend = tran_deck(d)
    spice.run(deck, wd, "tran")
    out = {}
    for c in LINEAR_CODES:
        p = wd / f"lin{c:02d}.txt"
        n = int(round(2 * LINEAR_IMAX / LINEAR_STEP)) + 1
        a = spice.read_wrdata(p, (n, 6), f"{p}: the linearity sweep wrote no data")
        out[f"lin{c}"] = linear_error_pct(a[:, 1], a[:, 3])
        out[f"lin1_{c}"] = linear_error_pct(a[:, 1], a[:, 5])
    p = wd / "tran.txt"
    if not p.exists():
        raise spice.SimError(f"{p}: the check transient wrote no data")
    try:
        a = np.loadtxt(p, ndmin=2)
    except ValueError as e:
        raise spice.SimError(f"{p}: unparsed ({e})") from e
    if a.ndim != 2 or a.shape[1] != 4 or a.shape[0] < 100 or not np.all(np.isfinite(a)):
        raise spice.SimError(f"{p}: garbled, shape {a.shape}")
    t = a[:, 0]
    spice.require_end(t, tend, "check transient")
    amp = float(np.ptp(a[:, 1])) / 2
    out["check_max"], out["check_rms"] = check_error_pct(t, a[:, 1], a[:, 3], ac["f"], ac["h"][TOP],
                                                         amp, tend, 2 * CHECK_STEP)
    out["check_vppd"] = 2 * amp
    return out


# ---- TABLE ----


TABLE_FORMAT = "sprtx-ctle-1"


def write_table(path: Path, corner: str, params: dict, f: np.ndarray, hs: np.ndarray) -> None:
    """Every code's response in the model's table format (model/rx.py, Ctle): f_hz from the first
    step up, no DC point (the model extrapolates to DC itself); the DC response goes in meta."""
    if f[0] != 0 or hs.shape != (CODES, f.size):
        raise spice.SimError(f"table: responses of shape {hs.shape} on {f.size} frequencies from "
                             f"{f[0]:.4g} Hz")
    doc = {
        "format": TABLE_FORMAT,
        "corner": corner,
        "f_hz": [float(x) for x in f[1:]],
        "codes": {str(c): {"re": [float(x) for x in h[1:].real], "im": [float(x) for x in h[1:].imag]}
                  for c, h in enumerate(hs)},
        "meta": {
            "response": "(v(outp) - v(outn)) / (v(rxp) - v(rxn)): from the pads, with rx_term and "
                        "four samplers' input pairs",
            "code": "16 r1 + 8 r0 + 4 c2 + 2 c1 + c0",
            "dc": {str(c): float(h[0].real) for c, h in enumerate(hs)},
            "params": {k: (v if isinstance(v, str) else float(v)) for k, v in params.items()},
        },
    }
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(json.dumps(doc))
    tmp.replace(path)


def read_table(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """A table back as the bench wrote it: the grid from DC and every code's response."""
    doc = json.loads(Path(path).read_text())
    if doc.get("format") != TABLE_FORMAT:
        raise ValueError(f"{path}: format {doc.get('format')!r}, not {TABLE_FORMAT}")
    f = np.concatenate([[0.0], np.array(doc["f_hz"], dtype=float)])
    codes = doc["codes"]
    if sorted(codes, key=int) != [str(c) for c in range(CODES)]:
        raise ValueError(f"{path}: codes {sorted(codes, key=int)}, not 0..{CODES - 1}")
    h = np.array([[doc["meta"]["dc"][str(c)]] + [complex(a, b) for a, b in
                  zip(codes[str(c)]["re"], codes[str(c)]["im"])] for c in range(CODES)])
    if h.shape != (CODES, f.size) or not np.all(np.isfinite(h)):
        raise ValueError(f"{path}: responses of shape {h.shape} for {f.size} frequencies")
    return f, h


# ---- MAIN ----


def main() -> int:
    ap = argparse.ArgumentParser(description="CTLE bench (rx_term, ctle, bias)")
    ap.add_argument("--corner", help="tt, ss, ff; by hand also a crossing of "
                                     "bench/crossed_corners.toml")
    ap.add_argument("--table", type=Path, help="every code's response as JSON")
    a = ap.parse_args()
    start = spice.cpu_s()
    if a.corner and os.environ.get("SIGNOFF_HEADER") and a.corner != spice.corner_name():
        print(f"ctle: FAIL: --corner {a.corner} contradicts SIGNOFF_CORNER", file=sys.stderr)
        return 2
    corner = a.corner or spice.corner_name()
    try:
        p = spice.corner_params(corner)
        hdr = spice.header(corner)
        net = spice.cells()
        spice.need_cells(net, CELLS)
        d = Deck(hdr, net, spice.param(hdr, "vdd"))
        tag = f"{corner}_r{float(p['rfac']):g}_c{float(p['cfac']):g}_t{float(p['temp']):g}"
        ac = ac_run(d, spice.workdir(f"ctle/{tag}/ac"))
        tr = tran_run(d, ac, spice.workdir(f"ctle/{tag}/tran"))
        f, hs = ac["f"], ac["h"]
        peaks = [peaking_db(f, h) for h in hs]
        rl, f_rl, cpad = pad_figures(ac["f_z"], ac["z"])
        op = ac["op"]
        figs = [
            ("peaking_db", peaks[TOP], "{:.4g}"),
            ("dc_gain_db", dc_gain_db(f, hs[TOP]), "{:.4g}"),
            ("gain_12g5_db", 20 * np.log10(gain_at(f, hs[TOP], F_PEAK)), "{:.4g}"),
            ("peaking_min_db", min(peaks), "{:.4g}"),
            ("dc_gain_max_db", max(dc_gain_db(f, h) for h in hs), "{:.4g}"),
            ("return_loss_db", rl, "{:.4g}"),
            ("return_loss_ghz", f_rl / 1e9, "{:.4g}"),
            ("pad_cap_ff", cpad, "{:.4g}"),
            ("check_error_pct", tr["check_max"], "{:.3g}"),
            ("check_rms_pct", tr["check_rms"], "{:.3g}"),
            ("check_vppd", tr["check_vppd"], "{:.4g}"),
            ("linear_error_pct", tr[f"lin{TOP}"], "{:.3g}"),
            ("linear_error_pct_c0", tr["lin0"], "{:.3g}"),
            ("stage1_linear_error_pct", tr[f"lin1_{TOP}"], "{:.3g}"),
            ("stage1_linear_error_pct_c0", tr["lin1_0"], "{:.3g}"),
            ("supply_ma", -op["i(vddc)"] * 1e3, "{:.4g}"),
            ("input_cm_v", (op["rxp"] + op["rxn"]) / 2, "{:.4g}"),
            ("stage1_source_v", min(op["s1p"], op["s1n"]), "{:.4g}"),
            ("stage2_source_v", op["s2p"], "{:.4g}"),
            ("stage1_out_cm_v", (op["a1p"] + op["a1n"]) / 2, "{:.4g}"),
            ("out_cm_v", (op["outp"] + op["outn"]) / 2, "{:.4g}"),
        ] + [(f"peaking_db_c{c}", peaks[c], "{:.3g}") for c in range(CODES)]
        if tr["check_max"] > CHECK_MAX_PCT:
            raise spice.SimError(f"the check transient departs {tr['check_max']:.3g} % from the "
                                 f".ac response (limit {CHECK_MAX_PCT:g} %)")
        if a.table:
            write_table(a.table, corner, p, f, hs)
        if not spice.print_figures(figs, "ctle"):
            return 1
    except (spice.SimError, measure.MeasureError) as e:
        print(f"ctle: FAIL: {e}", file=sys.stderr)
        return 1
    spice.figure("cpu_s", spice.cpu_s() - start, "{:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
