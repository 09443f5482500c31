#!/usr/bin/env python3
"""headroom: every CML cell's swing, nb and tail voltage at speed, on the lane's own bias cell.

Prints <point>_<cell>_swing, _nb, _tail_mean and _tail_min (V), each block's supply current
(<point>_idd_<block>_ma) and <point>_data_after_ckr_ps, then a table that marks every swing under
0.3 V. The figures come from the last ns of a 2 ns run of the lane's clock front, dividers, retimer
and output stage, with E/O from PWL sources on an ideal supply.

    python3 bench/unit/headroom.py --point tt|ss|ff|ss_rc|ff_rc_hot|ss_rc_cold | --all [--out DIR]
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import measure  # noqa: E402
import spice  # noqa: E402
import stimuli  # noqa: E402

POINTS = ("tt", "ss", "ff", "ss_rc", "ff_rc_hot", "ss_rc_cold")
TSTOP = 2.0e-9
WINDOW = 1.0e-9              # figures over the last ns
MIN_SWING = 0.3
DATA_PHASE = 70e-12          # E/O change this long after each bench clock period starts
PRBS_FROM = 70               # PRBS7 bit sent first: the window then holds single bits and a 5-bit run
LEVELS = ("clk_front", "div_chain", "retimer", "tx_out")
LANE_DROP = ("xser", "xdec")  # E/O come from PWL sources; the supply is ideal
OUT = ("outp", "outn")

# rows: name, instances (the worst is kept), which of the cell's tails on nb, output pair
ROWS = ([("dcc_s1", ["xck.xdcc"], 0, ("ip", "in")), ("dcc_s2", ["xck.xdcc"], 1, OUT)]
        + [(f"ck_{name}", [f"xck.x{inst}"], 0, OUT) for name, inst in (
            ("taper", "b1"), ("seldrv", "b2"), ("sel", "sel"), ("rtbuf", "rtb"),
            ("dvb", "dvb"), ("dv2", "dv2"), ("dv3", "dv3"), ("dv4", "dv4"))]
        + [("div2_master", ["xdiv.xd12"], 0, ("mp", "mn")), ("div2_slave", ["xdiv.xd12"], 1, ("qp", "qn")),
           ("cml2cmos", ["xdiv.xcv"], 0, ("y", "yb")),
           ("latch", [f"xrt.x{n}" for n in ("ce", "co", "de", "fe", "ge", "do", "fo", "go", "ho")], 0,
            ("qp", "qn"))]
        + [(f"pd_{kind}_s{k + 1}", [f"xout.xpd_{c}e", f"xout.xpd_{c}o"], k,
            (("a1p", "a1n"), ("a2p", "a2n"), OUT)[k])
           for kind, c in (("main", "m"), ("pre", "r"), ("post", "p")) for k in (0, 1, 2)]
        + [("dcc_cmp", ["xck.xcmp"], 0, None)])
CMOS = "cml2cmos"


# ---- NETLIST ----
def statements(text: str) -> list[list[str]]:
    out = []
    for ln in (ln.split("$")[0].strip() for ln in text.lower().splitlines()):
        if ln.startswith("+") and out:
            out[-1] += ln[1:].split()
        elif ln and not ln.startswith("*"):
            out.append(ln.split())
    return out


def nodes_of(tokens: list[str]) -> list[str]:
    ends = [i for i, tok in enumerate(tokens) if "=" in tok or tok == "params:"]
    return tokens[:ends[0]] if ends else tokens


def parse(text: str) -> dict:
    """{cell: (ports, {instance: (nodes, cell)}, {device: nodes})}, the top level under ''."""
    tree = {"": ([], {}, {})}
    cell = ""
    for st in statements(text):
        if st[0] == ".subckt":
            cell = st[1]
            tree[cell] = (nodes_of(st[2:]), {}, {})
        elif st[0] == ".ends":
            cell = ""
        elif st[0].startswith("x"):
            tree[cell][1][st[0]] = (nodes_of(st[1:])[:-1], nodes_of(st[1:])[-1])
        elif st[0].startswith("n"):
            tree[cell][2][st[0]] = st[1:5]
    return tree


def chain(tree: dict, path: str) -> list[tuple[list[str], str]]:
    """(nodes, cell) of each instance from the top down to path."""
    out, cell = [], ""
    for part in path.split("."):
        if part not in tree[cell][1]:
            raise spice.SimError(f"no instance {path} in the deck")
        out.append(tree[cell][1][part])
        cell = out[-1][1]
    return out


def net(tree: dict, path: str, node: str) -> str:
    """A node of the instance at path as the raw file names it, followed up through the ports."""
    parts = path.split(".")
    for depth, (nodes, cell) in reversed(list(enumerate(chain(tree, path), 1))):
        ports = tree[cell][0]
        if node not in ports:
            return ".".join(parts[:depth] + [node])
        node = nodes[ports.index(node)]
    return node


def tail(tree: dict, path: str, k: int) -> tuple[str, str]:
    """(drain, gate) of the k-th nmos of the cell on an nb port with its source on vss."""
    cell = chain(tree, path)[-1][1]
    ports = tree[cell][0]
    found = [d[:2] for d in tree[cell][2].values()
             if d[1].startswith("nb") and d[1] in ports and d[2] == "vss"]
    if len(found) <= k:
        raise spice.SimError(f"{path} ({cell}): {len(found)} tails on nb, no tail {k}")
    return net(tree, path, found[k][0]), net(tree, path, found[k][1])


def lane_body() -> tuple[str, list[str]]:
    """tx_lane's lines at the top level, less the serializer and the decap, and the supply senses
    (0 V from vdd to a block's rail) left in use."""
    text = (spice.ROOT / "lane" / "tx_lane.sp").read_text().lower()
    sts = statements(text[text.index(".subckt tx_lane"):text.index(".ends tx_lane")])[1:]
    missing = {"xbias", "xck", "xdiv", "xrt", "xout"} - {st[0] for st in sts}
    if missing:
        raise spice.SimError(f"lane/tx_lane.sp: no {sorted(missing)}")
    sts = [st for st in sts if st[0] not in LANE_DROP]
    used = {n for st in sts if st[0].startswith("x") for n in nodes_of(st[1:])}
    sense = [st for st in sts if st[0].startswith("v") and st[1] == "vdd" and st[3] == "0"]
    sts = [st for st in sts if st not in sense or st[2] in used]
    return "".join(" ".join(st) + "\n" for st in sts), [st[0] for st in sense if st[2] in used]


def deck(point: str) -> str:
    vdd = float(spice.corner_params(point)["vdd"])
    bits = measure.prbs7(PRBS_FROM + 2 * int(TSTOP / stimuli.PER12))[PRBS_FROM:]
    times = [DATA_PHASE + (k + 1) * stimuli.PER12 for k in range(len(bits) // 2)]
    stim = "".join(stimuli.pwl_logic(name, name, times, lv, vdd) for name, lv in
                   (("ep", bits[0::2]), ("en", 1 - bits[0::2]), ("op", bits[1::2]), ("on", 1 - bits[1::2])))
    return (f"* sprtx headroom, {point}\n{spice.header(point)}\n{spice.cells()}\n{spice.levels(*LEVELS)}"
            f"{stimuli.ideal_supplies(vdd)}{stimuli.clock_source()}{stimuli.por_source(vdd)}"
            f"{stimuli.code_lines(stimuli.NOMINAL, 0)}{stim}{lane_body()[0]}"
            f"* pads into 50 ohm per side\nVterm vterm 0 {stimuli.VTERM}\nRtp txp vterm 50\nRtn txn vterm 50\n")


# ---- MEASUREMENT ----
def runs(t: np.ndarray, p: np.ndarray, n: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Each whole run of p - n on one side of 0, in order: its sign and the extreme of p in it."""
    up, down = measure.crossings(t, p - n, 0.0)
    edges = np.sort(np.concatenate([up, down]))
    sign, ext = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        sel = (t > a) & (t < b)
        if np.any(sel):
            high = np.mean(p[sel] - n[sel]) > 0
            sign.append(high)
            ext.append(np.max(p[sel]) if high else np.min(p[sel]))
    return np.array(sign, dtype=bool), np.array(ext)


def swing(t: np.ndarray, p: np.ndarray, n: np.ndarray) -> float:
    """Mean peak-to-peak from each run to the next, of the weaker side: a data net counts its single
    bits beside its long runs, and a stuck net reads its own small spread."""
    worst = np.inf
    for a, b in ((p, n), (n, p)):
        _, ext = runs(t, a, b)
        worst = min(worst, float(np.mean(np.abs(np.diff(ext)))) if len(ext) >= 3 else float(np.ptp(a)))
    return worst


def point_of(t: np.ndarray, v, drain: str, gate: str, pair: tuple | None, cmos: bool) -> dict:
    f = {"nb": np.mean(v(gate)), "tail_mean": np.mean(v(drain)), "tail_min": np.min(v(drain))}
    if cmos:
        # the mean of the run extremes; a stuck output reads its high near its low
        sides = [(*runs(t, v(a), v(b)), v(a)) for a, b in (pair, pair[::-1])]
        f["out_high"] = min(np.mean(e[s]) if np.sum(s) > 1 else np.max(x) for s, e, x in sides)
        f["out_low"] = max(np.mean(e[~s]) if np.sum(~s) > 1 else np.min(x) for s, e, x in sides)
        f["swing"] = f["out_high"] - f["out_low"]
    elif pair:
        f["swing"] = swing(t, v(pair[0]), v(pair[1]))
    return {q: float(x) for q, x in f.items()}


def simulate(point: str, wd: Path) -> dict:
    text = deck(point)
    tree = parse(text + "".join((spice.ROOT / "lane" / f"{n}.sp").read_text() for n in LEVELS))
    probes = {(row, path): (*tail(tree, path, k), tuple(net(tree, path, o) for o in outs) if outs else None)
              for row, paths, k, outs in ROWS for path in paths}
    sense = lane_body()[1]
    vecs = sorted({x for d, g, pr in probes.values() for x in (d, g, *(pr or ()))} | {"ckr_p", "ckr_n"})
    save = " ".join(f"v({x})" for x in vecs) + " " + " ".join(f"i({s})" for s in sense)
    text += (f".option rshunt=1e9\n.tran 1p {TSTOP:.4e} 0 2p\n.control\nsave {save}\nrun\n"
             f"write headroom.raw {save}\n.endc\n.end\n")
    text = text.replace(".tran", spice.nodesets(text, wd, "op") + ".tran", 1)
    spice.run(text, wd, "headroom")
    w = spice.read_raw(wd / "headroom.raw")
    spice.require_end(w["time"], TSTOP, f"headroom {point}")
    sel = w["time"] >= TSTOP - WINDOW
    t = w["time"][sel]

    def v(name: str) -> np.ndarray:
        key = name if name.startswith("i(") else f"v({name})"
        if key not in w:
            raise spice.SimError(f"headroom {point}: no waveform of {name}")
        return w[key][sel]

    res = {}
    for row, paths, *_ in ROWS:
        vals = [point_of(t, v, *probes[(row, path)], row == CMOS) for path in paths]
        res[row] = {q: (max if q == "out_low" else min)(x[q] for x in vals) for q in vals[0]}
    # block supply currents only: no cell leaves room for a 0 V source at a tail
    res["idd_ma"] = {s[1:]: float(np.mean(v(f"i({s})"))) * 1e3 for s in sense}
    rise, _ = measure.crossings(t, v("ckr_p") - v("ckr_n"), 0.0)
    if len(rise) < 3:
        raise spice.SimError(f"headroom {point}: the retimer clock has {len(rise)} rising crossings")
    # E/O cross 5 ps into their 10 ps edges
    res["data_after_ckr_ps"] = float(np.median((DATA_PHASE + 5e-12 - rise) % stimuli.PER12)) * 1e12
    return res


# ---- REPORT ----
def figures(point: str, res: dict) -> None:
    for name, x in [(f"{row}_{q}", x) for row, *_ in ROWS for q, x in res[row].items()]:
        spice.figure(f"{point}_{name}", x, "{:.4f}")
    for name, x in [(f"idd_{blk}_ma", ma) for blk, ma in res["idd_ma"].items()]:
        spice.figure(f"{point}_{name}", x, "{:.3f}")
    spice.figure(f"{point}_data_after_ckr_ps", res["data_after_ckr_ps"], "{:.1f}")


def table(done: dict) -> str:
    head = "| cell | " + " | ".join(f"{p} swing | {p} nb | {p} tail mean/min" for p in done)
    lines = [head + " | swing < 0.3 V |", "|" + "---|" * (2 + 3 * len(done))]
    for row, *_ in ROWS:
        cells, low = [], []
        for p, res in done.items():
            if res is None:
                cells += ["failed"] * 3
                continue
            r = res[row]
            sw = "-" if "swing" not in r else f"{r['swing']:.3f}"
            if "swing" in r and row != CMOS and r["swing"] < MIN_SWING:
                low.append(p)
                sw += " !"
            cells += [sw, f"{r['nb']:.3f}", f"{r['tail_mean']:.3f}/{r['tail_min']:.3f}"]
        lines.append(f"| {row} | " + " | ".join(cells) + f" | {', '.join(low)} |")
    return "\n".join(lines) + "\n"


def main() -> int:
    ap = argparse.ArgumentParser(description="Operating point of every CML cell on the built bias.")
    pick = ap.add_mutually_exclusive_group(required=True)
    pick.add_argument("--point", choices=POINTS)
    pick.add_argument("--all", action="store_true")
    ap.add_argument("--out", default=None, help="work folder (default build/runs/headroom)")
    a = ap.parse_args()
    base = Path(a.out) if a.out else spice.workdir("headroom")

    def one(point: str) -> dict | None:
        try:
            return simulate(point, base / point)
        except spice.SimError as e:
            print(f"{point}: {e}", file=sys.stderr)
            return None

    with ThreadPoolExecutor(max_workers=2) as pool:
        points = POINTS if a.all else (a.point,)
        done = dict(zip(points, pool.map(one, points)))
    for point, res in done.items():
        if res is not None:
            figures(point, res)
    print(table(done))
    return 0 if all(r is not None for r in done.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
