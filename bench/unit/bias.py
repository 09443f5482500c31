#!/usr/bin/env python3
"""bias: the constant-swing bias cell's three replica loops, their errors and stability, per point.

Prints, per point and loop, nb, the loop's error (mV of swing), the replica's drop and its target,
the amplifier's output range, the loop's DC gain, crossover (MHz) and phase margin (degrees), with
the cell's supply current, then phase_margin_min and a table. It exits 1 when a margin is below 45
degrees. Points are the locked corners and, by hand, the crossed corners.

    python3 bench/unit/bias.py [--points tt,ss,ff,ss_rc,ff_rc_hot,ss_rc_cold]
"""
from __future__ import annotations

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402

POINTS = ("tt", "ss", "ff", "ss_rc", "ff_rc_hot", "ss_rc_cold")
LOOPS = {"ck": "NRck2 sck ock", "rt": "NRrt3 trt_t ort", "pd": "NRpd2 spd opd"}
# tail gates on each line, about 0.08 fF a fin with the wire load: clk_front's ~1400 fins, the
# retimer, cml_div2 and cml2cmos ~340, the six predrivers ~1020
GATE_LOAD = {"ck": "110f", "rt": "30f", "pd": "80f"}
MIN_PHASE_MARGIN = 45.0


def cells(edit=None) -> str:
    text = spice.cells()
    if edit:
        start = text.index(".subckt bias ")
        end = text.index(".ends bias", start)
        text = text[:start] + edit(text[start:end]) + text[end:]
    return text


def load_lines() -> str:
    """A lumped stand-in for the tail gates on each nb line, behind the cell's own 1 k filter."""
    return "".join(f"Cg{tag} nb_{tag} 0 {c}\n" for tag, c in GATE_LOAD.items())


def supplies() -> str:
    return ("Vdd vdd 0 {vdd}\nVref vref 0 {vdd}\nIref vref iref 100u\n"
            "Xb iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd 0 bias\n")


def read_prints(log: str) -> dict[str, float]:
    vals = {k.lower(): float(v) for k, v in re.findall(r"^(\S+)\s*=\s*([-+\d.eE]+)\s*$", log, re.M)}
    if not vals:
        raise spice.SimError("no printed values in the log")
    return vals


def operating_point(point: str, wd: Path) -> dict[str, float]:
    # every nb, each loop's replica and ladder taps (the taps sit at half the drop, so the error in
    # swing is twice the tap difference) and the cell's supply current
    nodes = ["v(vdd)", "i(vdd)"] + [f"v(nb_{t})" for t in LOOPS] + [
        f"v(xb.{k}{t})" for t in LOOPS for k in ("r", "t", "x")]
    deck = (f"* bias operating point\n{spice.header(point)}{cells()}{supplies()}{load_lines()}"
            f".control\nop\nprint {' '.join(nodes)}\n.endc\n.end\n")
    vals = read_prints(spice.run(deck, wd, "op"))
    missing = [n for n in nodes if n not in vals]
    if missing:
        raise spice.SimError(f"{point}: operating point lacks {missing}")
    return vals


def output_range(point: str, tag: str, wd: Path) -> tuple[float, float]:
    """nb with the loop opened: the replica tap replaced by the ladder tap -50 mV and +50 mV."""
    out = []
    for k, dv in enumerate((-0.05, 0.05)):
        def edit(sub, dv=dv):
            sub = sub.replace(f"{tag}2 g{tag}  r{tag} ", f"{tag}2 g{tag}  open{tag} ")
            return sub + f"Vopen open{tag} t{tag} dc {dv}\n"
        deck = (f"* bias output range\n{spice.header(point)}{cells(edit)}{supplies()}{load_lines()}"
                f".control\nop\nprint v(nb_{tag})\n.endc\n.end\n")
        vals = read_prints(spice.run(deck, wd, f"range_{tag}_{k}"))
        out.append(vals[f"v(nb_{tag})"])
    return min(out), max(out)


def loop_gain(point: str, tag: str, wd: Path) -> tuple[float, float, float]:
    """DC gain, crossover (Hz) and phase margin (degrees), loop broken at the replica's tail gate."""
    pat = LOOPS[tag]

    def edit(sub):
        if pat not in sub:
            raise spice.SimError(f"bias: no '{pat}' to break the {tag} loop at")
        node = pat.split()[2]
        return (sub.replace(pat, pat + "b")
                + f"Lbreak {node} {node}b 1\nCinject {node}b inject 1\nVinject inject 0 dc 0 ac 1\n")
    node = pat.split()[2]
    deck = (f"* bias loop gain\n{spice.header(point)}{cells(edit)}{supplies()}{load_lines()}"
            f".control\nac dec 40 1e5 1e11\nwrdata loop_{tag}.txt v(xb.{node}) v(xb.{node}b)\n"
            f".endc\n.end\n")
    spice.run(deck, wd, f"loop_{tag}")
    data = np.loadtxt(wd / f"loop_{tag}.txt", ndmin=2)
    if data.shape[0] < 100 or data.shape[1] < 6 or not np.all(np.isfinite(data)):
        raise spice.SimError(f"{point} {tag}: loop gain table unreadable")
    freq = data[:, 0]
    gain = -(data[:, 1] + 1j * data[:, 2]) / (data[:, 4] + 1j * data[:, 5])
    mag = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero(mag < 1)[0]
    if mag[0] <= 1 or len(below) == 0:
        raise spice.SimError(f"{point} {tag}: no unity-gain crossing (DC gain {mag[0]:.3g})")
    k = below[0]
    return mag[0], freq[k], 180 + phase[k]


def run_point(point: str) -> tuple[str, list[str], list[str]]:
    wd = spice.workdir(f"bias_{point}")
    vals = operating_point(point, wd)
    vdd = vals["v(vdd)"]
    lines = [f"{point}_idd_ua = {-vals['i(vdd)'] * 1e6:.1f}"]
    rows = []
    for tag in LOOPS:
        nb = vals[f"v(nb_{tag})"]
        error = 2 * (vals[f"v(xb.r{tag})"] - vals[f"v(xb.t{tag})"]) * 1e3
        drop = vdd - vals[f"v(xb.x{tag})"]
        target = 2 * (vdd - vals[f"v(xb.t{tag})"])
        low, high = output_range(point, tag, wd)
        gain, cross, margin = loop_gain(point, tag, wd)
        lines += [f"{point}_nb_{tag} = {nb:.4f}", f"{point}_error_{tag}_mv = {error:.2f}",
                  f"{point}_drop_{tag} = {drop:.4f}", f"{point}_target_{tag} = {target:.4f}",
                  f"{point}_range_low_{tag} = {low:.4f}", f"{point}_range_high_{tag} = {high:.4f}",
                  f"{point}_loop_gain_{tag} = {gain:.1f}", f"{point}_crossover_mhz_{tag} = {cross / 1e6:.1f}",
                  f"{point}_phase_margin_{tag} = {margin:.1f}"]
        flag = "" if margin >= MIN_PHASE_MARGIN and low < nb < high else " **"
        rows.append(f"| {point} | {tag} | {nb:.3f} | {low:.3f} .. {high:.3f} | {target:.3f} | "
                    f"{drop:.3f} | {error:+.1f} | {gain:.0f} | {cross / 1e6:.0f} | {margin:.1f}{flag} |")
    return point, lines, rows


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--points", default=",".join(POINTS))
    a = ap.parse_args()
    points = [p for p in a.points.split(",") if p]
    with ThreadPoolExecutor(2) as ex:
        results = list(ex.map(run_point, points))
    table = ["| point | loop | nb, V | amplifier range, V | target drop, V | replica drop, V | "
             "error, mV | DC gain | crossover, MHz | phase margin, deg |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    worst = 180.0
    for point, lines, rows in results:
        print("\n".join(lines))
        table += rows
        worst = min(worst, *(float(r.rsplit("|", 2)[-2].strip(" *")) for r in rows))
    print(f"phase_margin_min = {worst:.1f}")
    print("\n".join(table))
    return 0 if worst >= MIN_PHASE_MARGIN else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimError as e:
        print(f"bias bench: {e}", file=sys.stderr)
        sys.exit(1)
