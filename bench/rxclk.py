#!/usr/bin/env python3
"""rxclk: the receiver's sampler clock phases over all 64 PI codes, from the I/Q pins.

Prints data_delay_code0_ps, edge_delay_code16_ps and step_min_codes and step_max_codes (the data
clock's smallest and largest phase step, in codes). --table writes the phase table, each code's
data and edge clock crossings after the I pins', as JSON for the receiver's model. --dividers also
runs rx_des and prints, per divider, the codes it stopped at and its period range.

    python3 bench/rxclk.py [--corner tt] [--table FILE.json] [--dividers]
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import stimuli  # noqa: E402
import measure  # noqa: E402
from stimuli import PER12  # noqa: E402

HOLD = 2 * PER12              # each code: the first period settles, the second is measured
T_FIRST = 0.4e-9              # the first code change: bias and clocks settled (with 1.2 ns the
                              # table at tt was the same to 0.01 ps, by hand 2026-12-22)
T_FIRST_DIVIDERS = 1.2e-9     # with --dividers: por (released at 0.4 ns) and the dividers settled
EDGE_TR = 10e-12              # code lines' edges
CK_LOAD = 8e-15               # a sampler's clock pin and the deserializer's, with their wire, a side
DIVIDERS = ("c6d0", "c6e0", "c6d1", "c6e1")


def code_lines(prefix: str, codes: list[int], vdd: float, first: float = T_FIRST) -> str:
    """PWL code lines stepping through codes[k] from first + k HOLD (codes[0] before that)."""
    bits = [stimuli.pi_bits(c) for c in codes]
    names = [f"t{k}" for k in range(16)] + ["si", "sq"]
    out = []
    for j, n in enumerate(names):
        lv = [(b[0][j] if j < 16 else b[1 + (j - 16)]) for b in bits]
        pts = [(0.0, lv[0])]
        for k in range(1, len(lv)):
            if lv[k] != lv[k - 1]:
                t = first + k * HOLD
                pts += [(t - EDGE_TR, lv[k - 1]), (t, lv[k])]
        body = " ".join(f"{a:.5e} {vdd * b:.4f}" for a, b in pts)
        out.append(f"V{prefix}_{n} {prefix}_{n} 0 pwl({body})")
    return "\n".join(out) + "\n"


def deck(hdr: str, net: str, vdd: float, dividers: bool) -> tuple[str, float]:
    data = list(range(stimuli.PI_CODES))
    edge = [(c + stimuli.EDGE_CODES) % stimuli.PI_CODES for c in data]
    first = T_FIRST_DIVIDERS if dividers else T_FIRST
    tstop = first + len(data) * HOLD + PER12
    t = lambda p: " ".join(f"{p}_t{k}" for k in range(16))  # noqa: E731
    q = " ".join(f"q{k}" for k in range(16))
    e = " ".join(f"e{k}" for k in range(16))
    d = (f"* rxclk: 64 PI codes\n{hdr}\n{net}\n{spice.levels('rx_clk', 'rx_des')}"
         + stimuli.ideal_supplies(vdd)
         + "Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias\n"
         + stimuli.rx_clock_lines(vdd, 0.0)
         + code_lines("pid", data, vdd, first) + code_lines("pie", edge, vdd, first)
         + f"Xclk cki_p cki_n ckq_p ckq_n {t('pid')} pid_si pid_sq {t('pie')} pie_si pie_sq nb_ck "
           "ckd ckd_b cke cke_b vdd vss rx_clk\n"
         + "".join(f"C{n} {n} vss {CK_LOAD:.3e}\n" for n in ("ckd", "ckd_b", "cke", "cke_b")))
    if dividers:
        d += (stimuli.por_source(vdd) + "Vrst rst vss 0\n"
              + f"Xdes ckd ckd_b cke cke_b ckd ckd_b cke cke_b por rst {q} {e} ck1g56_rx ckword_rx "
                "vdd vss rx_des\n")
    vecs = "v(cki_p) v(cki_n) v(ckd) v(ckd_b) v(cke) v(cke_b)"
    if dividers:
        vecs += " " + " ".join(f"v(xdes.{n})" for n in DIVIDERS) + " v(xdes.ck3) v(ck1g56_rx) v(ckword_rx)"
    codes0 = {"pid": data[0], "pie": edge[0]}
    ic = stimuli.rx_clock_ic(codes0, vdd).replace("xrx.", "")
    d += (ic + f".option rshunt=1e9\n.tran 1p {tstop:.4e} 0 2p\n.control\nsave {vecs}\nrun\n"
          f"write rxclk.raw {vecs}\n.endc\n.end\n")
    return d, tstop


def phase_table(t, w: dict, vdd: float, first: float = T_FIRST) -> dict:
    """Per code of each PI: its clock's last rising crossing in the hold of that code, after the I
    pins' rising crossing before it, mod the period. Both PIs step together through every code (the
    edge PI 16 codes after the data PI), each code held two periods."""
    ti, _ = measure.crossings(t, w["v(cki_p)"] - w["v(cki_n)"])
    td, _ = measure.crossings(t, w["v(ckd)"] - w["v(ckd_b)"])
    te, _ = measure.crossings(t, w["v(cke)"] - w["v(cke_b)"])
    out = {"data_s": [], "edge_s": []}
    for k in range(stimuli.PI_CODES):
        a = first + k * HOLD + PER12 / 2
        b = first + (k + 1) * HOLD
        ref = ti[(ti >= a - PER12) & (ti < b)]
        for key, tc in (("data_s", td), ("edge_s", te)):
            x = tc[(tc >= a) & (tc < b)][-1:]
            if x.size != 1 or ref.size == 0:
                raise measure.MeasureError(f"rxclk: code {k}: no {key[:4]} clock edge in the last "
                                           "1.5 periods of its hold")
            r = ref[ref <= x[0]]
            if r.size == 0:
                raise measure.MeasureError(f"rxclk: code {k}: no I crossing before its clock edge")
            out[key].append(float((x[0] - r[-1]) % PER12))
    # the edge PI ran 16 codes after the data PI: index its delays by its own code
    shift = stimuli.EDGE_CODES
    out["edge_s"] = out["edge_s"][-shift:] + out["edge_s"][:-shift]
    return out


def divider_check(t, w: dict, vdd: float, first: float = T_FIRST_DIVIDERS) -> dict:
    """Every 6.25 GHz divider keeps toggling every half period (80 ps, within 15 %) through every
    code's hold, and ck3, ck1g56_rx and ckword_rx keep their periods over the whole stepping.
    Returns, per divider, the codes in whose hold a half period fell outside that range."""
    stopped = {}
    t_end = first + stimuli.PI_CODES * HOLD
    for n in DIVIDERS:
        r, f = measure.crossings(t, w[f"v(xdes.{n})"] - vdd / 2)
        edges = np.sort(np.concatenate([r, f]))
        edges = edges[(edges > first - PER12) & (edges < t_end + PER12)]
        gaps = np.diff(edges)
        bad = set()
        for k, g in enumerate(gaps):
            if not 0.85 * PER12 <= g <= 1.15 * PER12:
                bad.add(int(np.clip((edges[k] - first) // HOLD, 0, stimuli.PI_CODES - 1)))
        if edges.size < 2 * stimuli.PI_CODES:
            raise measure.MeasureError(f"rxclk: {n} toggled {edges.size} times over the 64 codes")
        stopped[n] = sorted(bad)
    periods = {}
    for n, per in (("xdes.ck3", 4 * PER12), ("ck1g56_rx", 8 * PER12), ("ckword_rx", 16 * PER12)):
        r, _ = measure.crossings(t, w[f"v({n})"] - vdd / 2)
        r = r[r > first]
        if r.size < 2:
            raise measure.MeasureError(f"rxclk: {n} does not run")
        d = np.diff(r)
        periods[n] = (float(d.min()), float(d.max()), abs(d - per).max() <= 0.05 * per)
    return {"stopped": stopped, "periods": periods}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=("tt", "ss", "ff"))
    ap.add_argument("--table", help="write the phase table (JSON) to this file")
    ap.add_argument("--dividers", action="store_true", help="also run rx_des and check its dividers")
    a = ap.parse_args()
    if a.corner and os.environ.get("SIGNOFF_HEADER") and a.corner != spice.corner_name():
        print(f"rxclk: --corner {a.corner} contradicts SIGNOFF_CORNER", file=sys.stderr)
        return 2
    corner = a.corner or spice.corner_name()
    p = spice.corner_params(corner)
    vdd = float(p["vdd"])
    wd = spice.workdir(f"rxclk_{corner}" + ("_div" if a.dividers else ""))
    try:
        text, tstop = deck(spice.header(corner), spice.cells(), vdd, a.dividers)
        spice.run(text, wd, "rxclk")
        w = spice.read_raw(wd / "rxclk.raw")
        spice.require_end(w["time"], tstop, "rxclk")
        tab = phase_table(w["time"], w, vdd, T_FIRST_DIVIDERS if a.dividers else T_FIRST)
        div = divider_check(w["time"], w, vdd) if a.dividers else None
    except (spice.SimError, measure.MeasureError) as e:
        print(f"rxclk: FAIL: {e}", file=sys.stderr)
        return 1
    if a.table:
        Path(a.table).write_text(json.dumps({"format": "sprtx-pi-1", "corner": corner,
                                             "period_s": PER12, **tab}) + "\n")
    steps = np.diff(np.unwrap(np.array(tab["data_s"]) / PER12 * 2 * np.pi)) / (2 * np.pi) * 64
    spice.figure("data_delay_code0_ps", tab["data_s"][0] * 1e12, "{:.2f}")
    spice.figure("edge_delay_code16_ps", tab["edge_s"][16] * 1e12, "{:.2f}")
    spice.figure("step_min_codes", float(steps.min()), "{:.3f}")
    spice.figure("step_max_codes", float(steps.max()), "{:.3f}")
    if div is not None:
        for n, bad in div["stopped"].items():
            spice.figure(f"{n}_codes_stopped", len(bad), "{:d}")
            if bad:
                print(f"rxclk: {n} did not count at codes {bad}", file=sys.stderr)
        for n, (lo, hi, ok) in div["periods"].items():
            spice.figure(f"{n.split('.')[-1]}_period_min_ps", lo * 1e12, "{:.1f}")
            spice.figure(f"{n.split('.')[-1]}_period_max_ps", hi * 1e12, "{:.1f}")
            spice.figure(f"{n.split('.')[-1]}_periods_ok", int(ok), "{:d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
