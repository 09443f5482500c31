#!/usr/bin/env python3
"""gen: the channel subcircuits ch14.sp, ch17.sp and ch14echo.sp, written from a physical line model.

Each file is one side of the channel from die bump to die bump, packages included. Every lossy
line is fitted, with its delay taken out, to a 50 ohm ladder of T-sections and an ideal T line, and
the line card's length (ch14echo: the backplane's width) is solved for the target loss at 12.5 GHz.
The figures of each file go into its header and are printed.

    python3 bench/channel/gen.py           write the three files next to this script
    python3 bench/channel/gen.py --check   compare with the files on disk (exit 1 if they differ)
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

HERE = Path(__file__).resolve().parent
C0 = 299_792_458.0          # m/s
MU0 = 4e-7 * np.pi          # H/m
SIGMA_CU = 5.8e7            # S/m, copper
Z0 = 50.0                   # ohm, each side of the 100 ohm differential pair, uncoupled
F_SPEC = 12.5e9             # Hz, the specification's loss frequency (Nyquist of 25 Gb/s)
SIG = 5                     # significant digits of every written element value

# Poles of the R-L and G-C branches, 0.75 decade apart from 10 MHz to 316 GHz: the loss fit holds
# within about 1 % from 30 MHz to 40 GHz (printed by gen.py and kept in each file's header).
POLES_HZ = 10.0 ** np.arange(7.0, 11.6, 0.75)
FIT_BAND = (30e6, 40e9)

# Djordjevic-Sarkar bounds (rad/s), the customary 1e4 .. 1e12.
DS_M1, DS_M2 = 4.0, 12.0

# The line card: a 3 mil stripline in a standard FR-4 class laminate, half-ounce rough copper.
LINE = dict(
    er=4.0,            # eps' at 1 GHz, FR-4 class
    tand=0.020,        # loss tangent at 1 GHz, FR-4 class
    w=75e-6,           # trace width, 3 mil: the narrow routing of a dense line card
    t=17.5e-6,         # half-ounce copper
    rough=1.5,         # loss factor of standard (not low-profile) foil over smooth copper
    ret=2.0,           # strip current on both faces (R_s / 2w) plus as much again in the two planes
)
# The package: a build-up substrate trace from bump to ball, via and ball taken into the 50 ohm line.
PKG = dict(
    er=3.3,            # build-up film
    tand=0.006,        # build-up film, low loss
    w=25e-6,           # package routing width
    t=15e-6,           # plated copper
    rough=1.1,         # smooth plated copper
    ret=2.0,           # as for the line
)
PKG_LEN = 10e-3        # m, bump to ball: about 60 ps
SEC_DELAY = 2.5e-12    # s, delay of one T-section: cut-off 127 GHz, loss within 0.5 % of the line's at 12.5 GHz
LINE_LADDER_DELAY = 40e-12   # s, the part of the line card's delay left in its ladder
PKG_LADDER_DELAY = 20e-12    # s, the part of each package's delay left in its ladder

TARGETS = {"ch14": 14.2, "ch17": 17.2}   # dB at 12.5 GHz, packages included (>= 14 with margin; stretch 17)


def rnd(x: float) -> float:
    """An element value as written in the netlist."""
    return float(f"{x:.{SIG - 1}e}")


# --------------------------------------------------------------------------- per unit length
def ds_eps(med: dict, f: np.ndarray) -> np.ndarray:
    """Djordjevic-Sarkar permittivity (eps' - j eps''), eps' and tan delta fixed at 1 GHz."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    w1, w2 = 10 ** DS_M1, 10 ** DS_M2
    x1 = np.log10((w2 + 1j * 2 * np.pi * 1e9) / (w1 + 1j * 2 * np.pi * 1e9)) / (DS_M2 - DS_M1)
    d_eps = -med["tand"] * med["er"] / x1.imag
    e_inf = med["er"] - d_eps * x1.real
    return e_inf + d_eps * np.log10((w2 + 1j * w) / (w1 + 1j * w)) / (DS_M2 - DS_M1)


def geometry(med: dict) -> tuple[float, float]:
    """L' and C_vac' of a stripline that is 50 ohm at 12.5 GHz."""
    e12 = ds_eps(med, F_SPEC).real
    lp = Z0 * np.sqrt(e12) / C0
    cvac = 1.0 / (C0 * Z0 * np.sqrt(e12))
    return lp, cvac


def skin_coef(med: dict) -> float:
    """A in Z_skin' = A sqrt(j w), per metre: surface impedance sqrt(j w mu0 / sigma) over width
    2 w / ret (both faces of the strip, and the planes' share), times the roughness factor."""
    return med["rough"] * med["ret"] / (2.0 * med["w"]) * np.sqrt(MU0 / SIGMA_CU)


def rdc(med: dict) -> float:
    return 1.0 / (SIGMA_CU * med["w"] * med["t"])


def zy_exact(med: dict, f: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Z' and Y' of the physical line (the reference the ladder is checked against).

    Z'(w) = R_dc' + j w L' + A sqrt(j w) (skin_coef) and Y'(w) = j w C_vac' eps(w) (ds_eps);
    gamma = sqrt(Z' Y'), and S21 of a length l between matched ports is exp(-gamma l)."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    lp, cvac = geometry(med)
    z = rdc(med) + 1j * w * lp + skin_coef(med) * np.sqrt(1j * w)
    y = 1j * w * cvac * ds_eps(med, f)
    return z, y


# --------------------------------------------------------------------------- the fit
def gamma(med: dict, f) -> np.ndarray:
    z, y = zy_exact(med, f)
    return np.sqrt(z * y)


def fit_grid() -> np.ndarray:
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 400)


def fit_arm(med: dict, length: float, td: float) -> dict:
    """Series arm of the whole ladder: Z0 (gamma length - j w td) ~ R0 + s L + sum R_k || L_k.

    Non-negative least squares on the fixed poles p_k = R_k / L_k, real part weighted by the loss
    and imaginary part by the remaining phase, so both are fitted to a relative error. The parallel
    R-L branches carry the skin effect's rising resistance and falling internal inductance, and the
    dielectric's loss. td is the delay taken out, which an ideal T line carries.
    """
    f = fit_grid()
    s = 2j * np.pi * f
    p = 2 * np.pi * POLES_HZ
    t = Z0 * (gamma(med, f) * length - s * td)
    if np.any(t.imag <= 0):
        raise ValueError("the delay taken out exceeds the line's own phase delay")
    a = np.array([np.ones_like(s), s] + [s / (s + pk) for pk in p]).T
    wr, wi = 1.0 / t.real, 1.0 / t.imag
    m = np.vstack([a.real * wr[:, None], a.imag * wi[:, None]])
    x, _ = nnls(m, np.concatenate([t.real * wr, t.imag * wi]))
    z = a @ x
    return {"r0": x[0], "l": x[1], "rk": x[2:], "lk": x[2:] / p,
            "loss_err_db": float(np.max(np.abs(z.real - t.real)) / Z0 * 20 / np.log(10)),
            "loss_err_rel": float(np.max(np.abs(z.real / t.real - 1))),
            "delay_err_ps": float(np.max(np.abs(z.imag - t.imag) / (Z0 * 2 * np.pi * f)) * 1e12)}


def section(arm: dict, n: int) -> dict:
    """One of n equal sections: the series arm over n, and the shunt arm its dual (y = z / Z0^2).

    R/G = L/C = Z0^2 in every branch (Heaviside's condition), so the ladder is 50 ohm at every
    frequency even with its delay taken out, and its propagation is z / Z0 = gamma l - j w td. Skin
    and dielectric loss are each shared half and half between the two arms. Skin loss only in the
    series arm and dielectric loss only in the shunt arm would leave the ladder off 50 ohm, because
    the skin effect's internal inductance weighs heavily against the little inductance it keeps.
    """
    z02 = Z0 * Z0
    sec = {"r0": rnd(arm["r0"] / n), "l": rnd(arm["l"] / n), "rl": [], "gc": []}
    sec["g0r"] = rnd(z02 / sec["r0"]) if sec["r0"] > 0 else None
    sec["c"] = rnd(sec["l"] / z02)
    for rk, lk, fp in zip(arm["rk"], arm["lk"], POLES_HZ):
        if rk / n > 1e-6:
            r, l = rnd(rk / n), rnd(lk / n)
            sec["rl"].append((r, l, fp))
            sec["gc"].append((rnd(z02 / r), rnd(l / z02), fp))
    sec["half"] = {"r0": rnd(sec["r0"] / 2), "l": rnd(sec["l"] / 2),
                   "rl": [(rnd(r / 2), rnd(l / 2), fp) for r, l, fp in sec["rl"]]}
    return sec


def arm_z(sec: dict, s: np.ndarray) -> np.ndarray:
    z = sec["r0"] + s * sec["l"]
    for r, l, _ in sec["rl"]:
        z = z + r * s * l / (r + s * l)
    return z


def arm_y(sec: dict, s: np.ndarray) -> np.ndarray:
    y = s * sec["c"] + (1.0 / sec["g0r"] if sec["g0r"] else 0.0)
    for r, c, _ in sec["gc"]:
        y = y + s * c / (1.0 + s * r * c)
    return y


def abcd_series(z):
    o, n = np.ones_like(z), np.zeros_like(z)
    return np.array([[o, z], [n, o]])


def abcd_shunt(y):
    o, n = np.ones_like(y), np.zeros_like(y)
    return np.array([[o, n], [y, o]])


def abcd_tline(td, f):
    th = 2 * np.pi * np.asarray(f) * td
    return np.array([[np.cos(th), 1j * Z0 * np.sin(th)], [1j * np.sin(th) / Z0, np.cos(th)]])


def mul(a, b):
    return np.einsum("ijf,jkf->ikf", a, b)


def s_params(m):
    a, b, c, d = m[0, 0], m[0, 1], m[1, 0], m[1, 1]
    den = a + b / Z0 + c * Z0 + d
    return 2.0 / den, (a + b / Z0 - c * Z0 - d) / den


# --------------------------------------------------------------------------- the channel
def phase_delay(med: dict, length: float, f: float = F_SPEC) -> float:
    return float(gamma(med, f).imag * length / (2 * np.pi * f))


def part(med: dict, length: float, keep: float) -> dict:
    """One lossy line: a ladder keeping `keep` seconds of delay, and the T line carrying the rest."""
    tau = phase_delay(med, length)
    td = rnd(tau - keep)
    n = int(round(keep / SEC_DELAY))
    fit = fit_arm(med, length, td)
    return {"len": length, "tau": tau, "td": td, "n": n, "fit": fit, "sec": section(fit, n)}


def design(line_len: float) -> dict:
    return {"line": part(LINE, line_len, LINE_LADDER_DELAY), "pkg": part(PKG, PKG_LEN, PKG_LADDER_DELAY)}


def ladder(sec: dict, n: int, s: np.ndarray) -> np.ndarray:
    """n T-sections: half series arm, then (shunt, series) n-1 times, shunt, half series arm."""
    zh = abcd_series(arm_z(sec["half"], s))
    ys, zs = abcd_shunt(arm_y(sec, s)), abcd_series(arm_z(sec, s))
    m = mul(zh, ys)
    for _ in range(n - 1):
        m = mul(mul(m, zs), ys)
    return mul(m, zh)


def chain(d: dict, f) -> np.ndarray:
    """ABCD of the channel exactly as netlisted: package, line, T line, T line, package."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = 2j * np.pi * f
    pk, ln = d["pkg"], d["line"]
    lp = ladder(pk["sec"], pk["n"], s)
    m = mul(lp, abcd_tline(pk["td"], f))
    m = mul(m, ladder(ln["sec"], ln["n"], s))
    m = mul(m, abcd_tline(ln["td"], f))
    m = mul(m, abcd_tline(pk["td"], f))
    return mul(m, lp)


def loss_db(d: dict, f) -> np.ndarray:
    return -20 * np.log10(np.abs(s_params(chain(d, f))[0]))


def reference_loss_db(line_len: float, f) -> np.ndarray:
    """The distributed lines (packages and line card), physical Zc, no ladder: what the file stands for."""
    f = np.atleast_1d(np.asarray(f, dtype=float))

    def line(med, length):
        z, y = zy_exact(med, f)
        g, zc = np.sqrt(z * y), np.sqrt(z / y)
        ch, sh = np.cosh(g * length), np.sinh(g * length)
        return np.array([[ch, zc * sh], [sh / zc, ch]])
    m = mul(mul(line(PKG, PKG_LEN), line(LINE, line_len)), line(PKG, PKG_LEN))
    return -20 * np.log10(np.abs(s_params(m)[0]))


def solve(target_db: float) -> dict:
    """Bisect the line-card length for the target loss at 12.5 GHz.

    The loss is |S21| of the whole subcircuit between 50 ohm ports, from the ladder exactly as
    netlisted (ABCD matrices, element values rounded as written). channel.py measures the same
    figure with ngspice."""
    lo, hi = 0.03, 0.30
    if not (loss_db(design(lo), F_SPEC)[0] < target_db < loss_db(design(hi), F_SPEC)[0]):
        raise ValueError(f"target {target_db} dB outside the length range")
    for _ in range(40):
        mid = 0.5 * (lo + hi)
        if loss_db(design(mid), F_SPEC)[0] < target_db:
            lo = mid
        else:
            hi = mid
    return design(round(0.5 * (lo + hi), 7))


def checks(d: dict) -> dict:
    """Figures the file header records; raises if the loss is not monotonic.

    Every branch is passive, so the channel is passive and causal, and every branch's resistance
    (conductance) rises with frequency, so the loss should rise monotonically."""
    f = np.linspace(10e6, 25e9, 2500)
    il = loss_db(d, f)
    if np.any(np.diff(il) <= 0):
        raise ValueError("loss is not monotonic from 10 MHz to 25 GHz")
    s11 = s_params(chain(d, f))[1]
    ref = reference_loss_db(d["line"]["len"], f)
    pk = d["pkg"]
    pkg = -20 * np.log10(np.abs(s_params(mul(ladder(pk["sec"], pk["n"], np.array([2j * np.pi * F_SPEC])),
                                                abcd_tline(pk["td"], np.array([F_SPEC]))))[0][0]))
    fz = np.array([1e9, F_SPEC])
    zc = {"line": np.sqrt(np.divide(*zy_exact(LINE, fz))), "pkg": np.sqrt(np.divide(*zy_exact(PKG, fz)))}
    return {"il": {g: float(loss_db(d, g * 1e9)[0]) for g in (1.0, 6.25, 12.5, 25.0)},
            "pkg_db": float(pkg), "s11_db": float(20 * np.log10(np.max(np.abs(s11)))),
            "ref_dev_db": float(np.max(np.abs(il - ref))), "ref_12": float(reference_loss_db(d["line"]["len"], F_SPEC)[0]),
            "zc": zc}


# --------------------------------------------------------------------------- netlist
def fmt(x: float) -> str:
    return f"{x:.{SIG - 1}e}"


def series_arm(name: str, sec: dict, what: str) -> list[str]:
    """Series arm a -> b: R0, L0, then one R || L branch a pole."""
    out = [f".subckt {name} a b"]
    nodes = [f"n{i}" for i in range(len(sec["rl"]) + 1)] + ["b"]
    out.append(f"R0 a n0 {fmt(sec['r0'])}   $ low-frequency loss")
    out.append(f"L0 n0 {nodes[1]} {fmt(sec['l'])}   $ {what}")
    for i, (r, l, fp) in enumerate(sec["rl"]):
        out.append(f"R{i + 1} {nodes[i + 1]} {nodes[i + 2]} {fmt(r)}   $ loss and its dispersion, pole {fp / 1e9:.3g} GHz")
        out.append(f"L{i + 1} {nodes[i + 1]} {nodes[i + 2]} {fmt(l)}")
    out.append(f".ends {name}")
    return out


def shunt_arm(name: str, sec: dict) -> list[str]:
    """Shunt arm a -> ground, the dual of the series arm: G0, C0, then one G-C branch a pole."""
    out = [f".subckt {name} a"]
    out.append(f"R0 a 0 {fmt(sec['g0r'])}   $ dual of the series R0 (R0 x this = 50^2)")
    out.append(f"C0 a 0 {fmt(sec['c'])}   $ dual of the series L0 (L0 / C0 = 50^2)")
    for i, (r, c, fp) in enumerate(sec["gc"]):
        out.append(f"R{i + 1} a g{i} {fmt(r)}   $ dual of series branch {i + 1}, pole {fp / 1e9:.3g} GHz")
        out.append(f"C{i + 1} g{i} 0 {fmt(c)}")
    out.append(f".ends {name}")
    return out


def chain_lines(pre: str, tag: str, n: int, a: str, b: str) -> list[str]:
    """n T-sections from node a to node b: half series arm, (shunt, series) n-1 times, shunt, half."""
    out, node = [], a
    for i in range(n):
        mid = f"{tag}{i}"
        out.append(f"X{tag}h{i} {node} {mid} {pre}zh" if i == 0 else f"X{tag}z{i} {node} {mid} {pre}z")
        out.append(f"X{tag}y{i} {mid} {pre}y")
        node = mid
    out.append(f"X{tag}h{n} {node} {b} {pre}zh")
    return out


def netlist(name: str, target: float, d: dict, ck: dict) -> str:
    ln, pk = d["line"], d["pkg"]
    lf, pf = ln["fit"], pk["fit"]
    hdr = [
        f"* {name}: one side of the sprtx channel, {target} dB at 12.5 GHz between 50 ohm ports, packages included.",
        "* Written by gen.py (python3 bench/channel/gen.py); do not edit: change the generator and rerun it.",
        "* Ports: in (near-end die bump), out (far-end die bump); ground is node 0. The pads (150 fF each",
        "* end) and the far-end 50 ohm are outside: tx_term and the lane bench.",
        "*",
        f"* Line card: {LINE['w'] * 1e6:.0f} um stripline, FR-4 class (eps' {LINE['er']}, tan d {LINE['tand']} at 1 GHz,"
        f" Djordjevic-Sarkar), rough copper x{LINE['rough']};",
        f"*   {ln['len'] * 1e3:.2f} mm, {ln['tau'] * 1e12:.1f} ps: a ladder of {ln['n']} T-sections keeping"
        f" {LINE_LADDER_DELAY * 1e12:.0f} ps and all the loss,",
        f"*   then an ideal 50 ohm T line (rel=10) of {ln['td'] * 1e12:.2f} ps.",
        f"* Each package: {PKG_LEN * 1e3:.0f} mm of {PKG['w'] * 1e6:.0f} um build-up trace (eps' {PKG['er']},"
        f" tan d {PKG['tand']}), {pk['tau'] * 1e12:.1f} ps, {ck['pkg_db']:.3f} dB at 12.5 GHz:",
        f"*   {pk['n']} T-sections keeping {PKG_LADDER_DELAY * 1e12:.0f} ps, and a T line of {pk['td'] * 1e12:.2f} ps.",
        "* Each ladder is fitted with its delay taken out (Heaviside dual arms: 50 ohm at every frequency);",
        "*   the lines' own impedance is taken as 50 ohm; at 1 and 12.5 GHz it is",
        "*   line card " + " and ".join(f"{z.real:.1f}{z.imag:+.1f}j" for z in ck["zc"]["line"]) + ", package "
        + " and ".join(f"{z.real:.1f}{z.imag:+.1f}j" for z in ck["zc"]["pkg"]) + " ohm.",
        f"* Fit over {FIT_BAND[0] / 1e6:.0f} MHz .. {FIT_BAND[1] / 1e9:.0f} GHz, worst: line loss {lf['loss_err_db']:.3f} dB"
        f" ({lf['loss_err_rel'] * 100:.2f} %), delay {lf['delay_err_ps']:.2f} ps;",
        f"*   package loss {pf['loss_err_db']:.3f} dB, delay {pf['delay_err_ps']:.2f} ps.",
        "* |S21| of this file between 50 ohm ports (gen.py, ABCD of the element values as written):",
        "*   " + ", ".join(f"{g:g} GHz {v:.3f} dB" for g, v in ck["il"].items()) + ";",
        f"*   monotonic from 10 MHz to 25 GHz; worst |S11| to 25 GHz {ck['s11_db']:.1f} dB; the distributed lines",
        f"*   it stands for: {ck['ref_12']:.3f} dB at 12.5 GHz, worst difference to 25 GHz {ck['ref_dev_db']:.3f} dB.",
        "* Board and package parts, not die parts: no rfac or cfac.",
        "",
    ]
    body = []
    pl = f"{PKG_LADDER_DELAY * 1e12:.0f} ps of the package's {pk['tau'] * 1e12:.1f} ps"
    ll = f"{LINE_LADDER_DELAY * 1e12:.0f} ps of the line's {ln['tau'] * 1e12:.1f} ps"
    for tag, part, what, length in (("p", pk, pl, PKG_LEN), ("l", ln, ll, ln["len"])):
        pre = f"{name}_{tag}"
        sec = part["sec"]
        body.append(f"* {'package' if tag == 'p' else 'line-card'} section: {length / part['n'] * 1e3:.4g} mm of loss,"
                    f" {SEC_DELAY * 1e12:.1f} ps of delay (cut-off 1/(pi {SEC_DELAY * 1e12:.1f} ps) ="
                    f" {1 / (np.pi * SEC_DELAY) / 1e9:.0f} GHz)")
        body += series_arm(f"{pre}z", sec, f"the section's share of {what}")
        body += series_arm(f"{pre}zh", sec["half"], "half the section's share: the T-section's end")
        body += shunt_arm(f"{pre}y", sec)
        body.append("")
    top = [f".subckt {name} in out"]
    top.append(f"* near-end package: ladder, then the rest of its delay")
    top += chain_lines(f"{name}_p", "a", pk["n"], "in", "a_t")
    top.append(f"T1 a_t 0 b 0 z0=50 td={fmt(pk['td'])} rel=10   $ near-end package delay, lossless")
    top.append(f"* line card: ladder (all the loss), then the rest of its delay")
    top += chain_lines(f"{name}_l", "b", ln["n"], "b", "b_t")
    top.append(f"T2 b_t 0 c 0 z0=50 td={fmt(ln['td'])} rel=10   $ line-card delay, lossless")
    top.append(f"* far-end package: its delay, then the ladder (the near-end package mirrored)")
    top.append(f"T3 c 0 c_t 0 z0=50 td={fmt(pk['td'])} rel=10   $ far-end package delay, lossless")
    top += chain_lines(f"{name}_p", "c", pk["n"], "c_t", "out")
    top.append(f".ends {name}")
    return "\n".join(hdr + body + top) + "\n"


# --------------------------------------------------------------------------- the echo channel
ECHO_NAME = "ch14echo"
ECHO_TARGET = 14.2     # dB at 12.5 GHz, packages and connectors included, as ch14
# Line cards: a 5 mil stripline in a mid-loss laminate, standard foil.
CARD = dict(er=3.6, tand=0.006, w=125e-6, t=17.5e-6, rough=1.3, ret=2.0)
CARD_LEN = 95e-3       # m, package ball to connector on each card: about 0.6 ns
# Backplane: an ultra-low-loss laminate with very-low-profile foil; w is solved for the target.
BACKPLANE = dict(er=3.3, tand=0.002, t=35e-6, rough=1.05, ret=2.0)
BACKPLANE_LEN = 255e-3   # m, connector to connector: about 1.55 ns, so the echo comes about 3.2 ns late
# Connector: pins and vias as lumped and ideal line parts (the netlist gives the reasons).
CONN_C = 40e-15        # F, each via and pad
CONN_Z = 70.0          # ohm, the pins through the housing
CONN_TD = 40e-12       # s, the pins' delay
# Pulse response for the echo: the test's source pulse on a 50 MHz grid to 100 GHz (20 ns period),
# read to 10 ns. Echo and ripple are taken about running means: the main pulse's slow tail over
# 1 ns, and the loss over one echo period on a 10 MHz grid.
ECHO_DF, ECHO_FMAX, ECHO_DT, ECHO_TSTOP = 50e6, 100e9, 0.25e-12, 10e-9
ECHO_AFTER = 1e-9      # s, an echo is looked for this long after the main peak and later
TAIL_WINDOW = 1e-9     # s
RIPPLE_DF = 10e6       # Hz, from RIPPLE_DF to 25 GHz
UI, T_RISE, T0 = 40e-12, 2e-12, 20e-12   # channel.py's source pulse


def backplane(width: float) -> dict:
    return {**BACKPLANE, "w": width}


def echo_design(width: float) -> dict:
    return {"pkg": part(PKG, PKG_LEN, PKG_LADDER_DELAY), "card": part(CARD, CARD_LEN, LINE_LADDER_DELAY),
            "back": part(backplane(width), BACKPLANE_LEN, LINE_LADDER_DELAY), "width": width}


def abcd_line(td, z, f):
    th = 2 * np.pi * np.asarray(f) * td
    return np.array([[np.cos(th), 1j * z * np.sin(th)], [1j * np.sin(th) / z, np.cos(th)]])


def abcd_connector(f) -> np.ndarray:
    s = 2j * np.pi * np.asarray(f)
    via = abcd_shunt(s * rnd(CONN_C))
    return mul(mul(via, abcd_line(rnd(CONN_TD), CONN_Z, f)), via)


def echo_chain(d: dict, f) -> np.ndarray:
    """ABCD of ch14echo exactly as netlisted (f may hold 0).

    Each connector is a 70 ohm section between two via capacitances. A pulse bounces once off each
    connector and reaches the far end a round trip of the backplane after the main pulse."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s = 2j * np.pi * f
    pk, cd, bp = d["pkg"], d["card"], d["back"]
    lp, lc = ladder(pk["sec"], pk["n"], s), ladder(cd["sec"], cd["n"], s)
    m = mul(lp, abcd_tline(pk["td"], f))
    m = mul(mul(m, lc), abcd_tline(cd["td"], f))
    m = mul(m, abcd_connector(f))
    m = mul(mul(m, ladder(bp["sec"], bp["n"], s)), abcd_tline(bp["td"], f))
    m = mul(m, abcd_connector(f))
    m = mul(mul(m, abcd_tline(cd["td"], f)), lc)
    return mul(mul(m, abcd_tline(pk["td"], f)), lp)


def echo_loss_db(d: dict, f) -> np.ndarray:
    return -20 * np.log10(np.abs(s_params(echo_chain(d, f))[0]))


def echo_reference_loss_db(d: dict, f) -> np.ndarray:
    """The distributed lines with the same connectors, physical Zc, no ladder."""
    f = np.atleast_1d(np.asarray(f, dtype=float))

    def line(med, length):
        z, y = zy_exact(med, f)
        g, zc = np.sqrt(z * y), np.sqrt(z / y)
        ch, sh = np.cosh(g * length), np.sinh(g * length)
        return np.array([[ch, zc * sh], [sh / zc, ch]])
    k = abcd_connector(f)
    m = mul(mul(line(PKG, PKG_LEN), line(CARD, CARD_LEN)), k)
    m = mul(mul(m, line(backplane(d["width"]), BACKPLANE_LEN)), k)
    m = mul(mul(m, line(CARD, CARD_LEN)), line(PKG, PKG_LEN))
    return -20 * np.log10(np.abs(s_params(m)[0]))


def solve_echo(target_db: float) -> dict:
    """Bisect the backplane's trace width (on a log scale) for the target loss at 12.5 GHz.

    The width moves only the loss, not the delays, so the echo keeps its time while the loss is
    solved, and the ripple's phase at 12.5 GHz stays put.
    """
    lo, hi = 50e-6, 1e-3
    if not (echo_loss_db(echo_design(hi), F_SPEC)[0] < target_db < echo_loss_db(echo_design(lo), F_SPEC)[0]):
        raise ValueError(f"target {target_db} dB outside the width range")
    for _ in range(40):
        mid = np.sqrt(lo * hi)
        if echo_loss_db(echo_design(mid), F_SPEC)[0] > target_db:
            lo = mid
        else:
            hi = mid
    return echo_design(round(np.sqrt(lo * hi), 8))


def echo_pulse(d: dict) -> tuple[np.ndarray, np.ndarray]:
    """2 v(out) for channel.py's one-UI source pulse, by inverse FFT of S21 (DC exact)."""
    f = np.arange(int(round(ECHO_FMAX / ECHO_DF)) + 1) * ECHO_DF
    h = s_params(echo_chain(d, f))[0]
    src = UI * np.sinc(f * UI) * np.sinc(f * T_RISE) * np.exp(-2j * np.pi * f * (T0 + (T_RISE + UI) / 2))
    n = int(round(1.0 / (ECHO_DF * ECHO_DT)))
    p = np.fft.irfft(h * src, n) * n * ECHO_DF
    t = np.arange(n) * ECHO_DT
    keep = t <= ECHO_TSTOP
    return t[keep], p[keep]


def running_mean(y: np.ndarray, n: int) -> tuple[np.ndarray, slice]:
    """Mean over n points (made odd), and the slice of y where the window fits whole."""
    n = int(n) | 1
    return np.convolve(y, np.ones(n) / n, mode="valid"), slice(n // 2, len(y) - n // 2)


def echo(t: np.ndarray, p: np.ndarray, dt: float = 0.5e-12) -> dict:
    """The main peak and the largest echo, from a pulse response on any time grid.

    The echo is the response less its running mean over TAIL_WINDOW (the main pulse's slow tail),
    largest in magnitude from ECHO_AFTER past the peak to the end; size is signed, a fraction of
    the peak; delay is its time after the peak.
    """
    tu = np.arange(t[0], t[-1], dt)
    pu = np.interp(tu, t, p)
    i = int(np.argmax(pu))
    mean, where = running_mean(pu, round(TAIL_WINDOW / dt))
    tc, dev = tu[where], pu[where] - mean
    late = tc > tu[i] + ECHO_AFTER
    j = int(np.argmax(np.abs(dev[late])))
    return {"t_peak": float(tu[i]), "peak": float(pu[i]), "size": float(dev[late][j] / pu[i]),
            "delay": float(tc[late][j] - tu[i]), "tail": float(mean[late][j] / pu[i])}


def ripple_grid() -> np.ndarray:
    return np.arange(1, int(round(25e9 / RIPPLE_DF)) + 1) * RIPPLE_DF


def ripple(f: np.ndarray, il: np.ndarray, n: int) -> dict:
    """The loss less its running mean over n points: worst (signed dB, where) and at 12.5 GHz."""
    mean, where = running_mean(il, n)
    fc, dev = f[where], il[where] - mean
    j = int(np.argmax(np.abs(dev)))
    return {"worst": float(dev[j]), "f_worst": float(fc[j]), "at_spec": float(np.interp(F_SPEC, fc, dev)),
            "mean_spec": float(np.interp(F_SPEC, fc, mean))}


def echo_checks(d: dict) -> dict:
    """Figures the echo channel's header records.

    The largest echo of the pulse response (inverse FFT of S21 times the source pulse's spectrum, as
    channel.py does) about the response's running mean over 1 ns, and the ripple of the loss about
    its running mean over one echo period. The test measures both again from ngspice."""
    t, p = echo_pulse(d)
    e = echo(t, p)
    f = ripple_grid()
    il = echo_loss_db(d, f)
    n = int(round(1.0 / (e["delay"] * RIPPLE_DF))) | 1
    fs = np.linspace(10e6, 25e9, 2500)
    fz = np.array([1e9, F_SPEC])
    zc = {k: np.sqrt(np.divide(*zy_exact(m, fz))) for k, m in
          (("card", CARD), ("back", backplane(d["width"])), ("pkg", PKG))}
    k = s_params(abcd_connector(np.array([F_SPEC / 2, F_SPEC])))[1]
    return {"il": {g: float(echo_loss_db(d, g * 1e9)[0]) for g in (1.0, 6.25, 12.5, 25.0)},
            "echo": e, "delay": e["t_peak"] - (T0 + (T_RISE + UI) / 2),
            "ripple": ripple(f, il, n), "ripple_n": n,
            "s11_db": float(20 * np.log10(np.max(np.abs(s_params(echo_chain(d, fs))[1])))),
            "conn_s11": [float(20 * np.log10(abs(x))) for x in k],
            "ref_12": float(echo_reference_loss_db(d, F_SPEC)[0]),
            "ref_dev_db": float(np.max(np.abs(echo_loss_db(d, fs) - echo_reference_loss_db(d, fs)))),
            "zc": zc}


def echo_netlist(name: str, target: float, d: dict, ck: dict) -> str:
    pk, cd, bp = d["pkg"], d["card"], d["back"]
    e, r = ck["echo"], ck["ripple"]
    bw = d["width"]
    hdr = [
        f"* {name}: one side of a sprtx channel with connector echoes, {target} dB at 12.5 GHz between 50 ohm ports,",
        "* packages and connectors included.",
        "* Written by gen.py (python3 bench/channel/gen.py); do not edit: change the generator and rerun it.",
        "* Ports: in (near-end die bump), out (far-end die bump); ground is node 0. The pads (150 fF each",
        "* end) and the far-end 50 ohm are outside: tx_term and the lane bench.",
        "*",
        "* package - line card - connector - backplane - connector - line card - package",
        f"* Line cards: {CARD['w'] * 1e6:.0f} um stripline, mid-loss laminate (eps' {CARD['er']}, tan d {CARD['tand']}"
        f" at 1 GHz), copper x{CARD['rough']};",
        f"*   {CARD_LEN * 1e3:.0f} mm, {cd['tau'] * 1e12:.1f} ps each: {cd['n']} T-sections keeping"
        f" {LINE_LADDER_DELAY * 1e12:.0f} ps and a T line of {cd['td'] * 1e12:.2f} ps.",
        f"* Backplane: {bw * 1e6:.1f} um stripline (the width solved for the target), ultra-low-loss laminate"
        f" (eps' {BACKPLANE['er']},",
        f"*   tan d {BACKPLANE['tand']}), copper x{BACKPLANE['rough']}; {BACKPLANE_LEN * 1e3:.0f} mm,"
        f" {bp['tau'] * 1e12:.1f} ps: {bp['n']} T-sections keeping {LINE_LADDER_DELAY * 1e12:.0f} ps"
        f" and a T line of {bp['td'] * 1e12:.2f} ps.",
        f"* Each package: {PKG_LEN * 1e3:.0f} mm of {PKG['w'] * 1e6:.0f} um build-up trace as in ch14,"
        f" {pk['tau'] * 1e12:.1f} ps: {pk['n']} T-sections and a T line of {pk['td'] * 1e12:.2f} ps.",
        f"* Each connector: {CONN_C * 1e15:.0f} fF via, {CONN_Z:.0f} ohm pins of {CONN_TD * 1e12:.0f} ps,"
        f" {CONN_C * 1e15:.0f} fF via; |S11| {ck['conn_s11'][0]:.1f} dB at 6.25 GHz,"
        f" {ck['conn_s11'][1]:.1f} dB at 12.5 GHz.",
        "* Each ladder is fitted with its delay taken out (Heaviside dual arms: 50 ohm at every frequency);",
        "*   the lines' own impedance is taken as 50 ohm; at 1 and 12.5 GHz it is line card "
        + " and ".join(f"{z.real:.1f}{z.imag:+.1f}j" for z in ck["zc"]["card"]) + ",",
        "*   backplane " + " and ".join(f"{z.real:.1f}{z.imag:+.1f}j" for z in ck["zc"]["back"]) + ", package "
        + " and ".join(f"{z.real:.1f}{z.imag:+.1f}j" for z in ck["zc"]["pkg"]) + " ohm.",
        f"* Fit over {FIT_BAND[0] / 1e6:.0f} MHz .. {FIT_BAND[1] / 1e9:.0f} GHz, worst loss: line card"
        f" {cd['fit']['loss_err_db']:.3f} dB, backplane {bp['fit']['loss_err_db']:.3f} dB,"
        f" package {pk['fit']['loss_err_db']:.3f} dB.",
        "* |S21| of this file between 50 ohm ports (gen.py, ABCD of the element values as written):",
        "*   " + ", ".join(f"{g:g} GHz {v:.3f} dB" for g, v in ck["il"].items()) + ";",
        f"*   worst |S11| to 25 GHz {ck['s11_db']:.1f} dB; the distributed lines with the same connectors:"
        f" {ck['ref_12']:.3f} dB at 12.5 GHz,",
        f"*   worst difference to 25 GHz {ck['ref_dev_db']:.3f} dB.",
        f"* Delay: {ck['delay'] * 1e12:.0f} ps, the pulse response's peak less the source pulse's centre.",
        f"* Echo: {e['size'] * 100:+.2f} % of the main peak ({e['peak'] * 1e3:.1f} mV for a 1 V pulse),"
        f" {e['delay'] * 1e9:.3f} ns after it, about the response's",
        f"*   running mean over {TAIL_WINDOW * 1e9:g} ns ({e['tail'] * 100:+.2f} % there): the pulse reflected by"
        " the far connector, then the near one.",
        f"* Ripple: {r['worst']:+.3f} dB worst (at {r['f_worst'] / 1e9:.2f} GHz) about the loss's running mean"
        f" over {ck['ripple_n'] * RIPPLE_DF / 1e6:.0f} MHz",
        f"*   (one echo period) on a {RIPPLE_DF / 1e6:.0f} MHz grid to 25 GHz; at 12.5 GHz {r['at_spec']:+.3f} dB on a mean"
        f" of {r['mean_spec']:.3f} dB.",
        "* Board and package parts, not die parts: no rfac or cfac.",
        "",
    ]
    body = []
    for tag, part, what, length in (("p", pk, "package", PKG_LEN), ("c", cd, "line card", CARD_LEN),
                                    ("b", bp, "backplane", BACKPLANE_LEN)):
        pre = f"{name}_{tag}"
        sec = part["sec"]
        keep = PKG_LADDER_DELAY if tag == "p" else LINE_LADDER_DELAY
        share = f"{keep * 1e12:.0f} ps of the {what}'s {part['tau'] * 1e12:.1f} ps"
        body.append(f"* {what} section: {length / part['n'] * 1e3:.4g} mm of loss,"
                    f" {SEC_DELAY * 1e12:.1f} ps of delay (cut-off 1/(pi {SEC_DELAY * 1e12:.1f} ps) ="
                    f" {1 / (np.pi * SEC_DELAY) / 1e9:.0f} GHz)")
        body += series_arm(f"{pre}z", sec, f"the section's share of {share}")
        body += series_arm(f"{pre}zh", sec["half"], "half the section's share: the T-section's end")
        body += shunt_arm(f"{pre}y", sec)
        body.append("")
    body += [
        "* connector: the echo's source",
        f".subckt {name}_k a b",
        f"C1 a 0 {fmt(CONN_C)}   $ press-fit via and pad on the line card, stub back-drilled",
        f"T1 a 0 b 0 z0={CONN_Z:.0f} td={fmt(CONN_TD)} rel=10   $ pins through the housing: less ground"
        " around them than the stripline has",
        f"C2 b 0 {fmt(CONN_C)}   $ press-fit via and pad on the backplane",
        f".ends {name}_k",
        "",
    ]
    top = [f".subckt {name} in out"]
    top.append("* near-end package")
    top += chain_lines(f"{name}_p", "a", pk["n"], "in", "a_t")
    top.append(f"T1 a_t 0 b 0 z0=50 td={fmt(pk['td'])} rel=10   $ near-end package delay, lossless")
    top.append("* near-end line card")
    top += chain_lines(f"{name}_c", "b", cd["n"], "b", "b_t")
    top.append(f"T2 b_t 0 k1 0 z0=50 td={fmt(cd['td'])} rel=10   $ line-card delay, lossless")
    top.append(f"Xk1 k1 c {name}_k")
    top.append("* backplane")
    top += chain_lines(f"{name}_b", "c", bp["n"], "c", "c_t")
    top.append(f"T3 c_t 0 k2 0 z0=50 td={fmt(bp['td'])} rel=10   $ backplane delay, lossless")
    top.append(f"Xk2 d k2 {name}_k   $ ports as Xk1's: line card, backplane")
    top.append("* far-end line card and package, the near end mirrored")
    top.append(f"T4 d 0 d_t 0 z0=50 td={fmt(cd['td'])} rel=10   $ line-card delay, lossless")
    top += chain_lines(f"{name}_c", "d", cd["n"], "d_t", "e")
    top.append(f"T5 e 0 e_t 0 z0=50 td={fmt(pk['td'])} rel=10   $ far-end package delay, lossless")
    top += chain_lines(f"{name}_p", "e", pk["n"], "e_t", "out")
    top.append(f".ends {name}")
    return "\n".join(hdr + body + top) + "\n"


def build() -> dict[str, str]:
    out = {}
    for name, target in TARGETS.items():
        d = solve(target)
        ck = checks(d)
        out[name] = netlist(name, target, d, ck)
        ln, pk = d["line"], d["pkg"]
        print(f"{name}: line {ln['len'] * 1e3:.2f} mm {ln['tau'] * 1e12:.1f} ps (T {ln['td'] * 1e12:.2f} ps),"
              f" package {pk['tau'] * 1e12:.1f} ps {ck['pkg_db']:.3f} dB; loss "
              + ", ".join(f"{g:g} GHz {v:.3f} dB" for g, v in ck["il"].items())
              + f"; S11 {ck['s11_db']:.1f} dB; distributed {ck['ref_12']:.3f} dB, worst diff {ck['ref_dev_db']:.3f} dB;"
              f" fit line {ln['fit']['loss_err_db']:.3f} dB {ln['fit']['delay_err_ps']:.2f} ps")
    d = solve_echo(ECHO_TARGET)
    ck = echo_checks(d)
    out[ECHO_NAME] = echo_netlist(ECHO_NAME, ECHO_TARGET, d, ck)
    e, r = ck["echo"], ck["ripple"]
    print(f"{ECHO_NAME}: backplane {d['width'] * 1e6:.1f} um, delay {ck['delay'] * 1e12:.0f} ps; loss "
          + ", ".join(f"{g:g} GHz {v:.3f} dB" for g, v in ck["il"].items())
          + f"; echo {e['size'] * 100:+.2f} % at {e['delay'] * 1e9:.3f} ns; ripple {r['worst']:+.3f} dB"
          f" at {r['f_worst'] / 1e9:.2f} GHz; S11 {ck['s11_db']:.1f} dB; distributed {ck['ref_12']:.3f} dB,"
          f" worst diff {ck['ref_dev_db']:.3f} dB")
    return out


def same(a: str, b: str, rtol: float = 2e-4) -> bool:
    """Two netlists alike: every word equal, numbers equal to rtol (the last written digit may differ
    where another machine's least squares rounds the other way)."""
    wa, wb = a.split(), b.split()
    if len(wa) != len(wb):
        return False
    for x, y in zip(wa, wb):
        if x == y:
            continue
        try:
            fx, fy = float(x.split("=")[-1]), float(y.split("=")[-1])
        except ValueError:
            return False
        if x.split("=")[:-1] != y.split("=")[:-1] or not np.isclose(fx, fy, rtol=rtol, atol=0):
            return False
    return True


def main(argv: list[str]) -> int:
    files = build()
    if "--check" in argv:
        bad = [n for n, text in files.items()
               if not (HERE / f"{n}.sp").exists() or not same((HERE / f"{n}.sp").read_text(), text)]
        if bad:
            print("out of date or missing:", ", ".join(bad))
            return 1
        print(", ".join(f"{n}.sp" for n in files), "match the generator")
        return 0
    for n, text in files.items():
        (HERE / f"{n}.sp").write_text(text)
        print(f"wrote {HERE / (n + '.sp')}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
