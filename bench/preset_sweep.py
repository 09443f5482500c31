"""preset_sweep: each tap preset's peak-distortion eye height, on an ideal driver and the channel.

An ideal current-mode driver (one UI of 1 mA into 50 ohm pull-up and 150 fF per side) drives the
channel into the far end's 150 fF and 50 ohm per side, in ngspice. Prints the pulse's cursors and
the eight best presets with their scores (mV) and tail currents. It is a linear estimate; the lane
checks its preset on transistors.

    python3 bench/preset_sweep.py [ch14]
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "channel"))
import spice  # noqa: E402
import channel  # noqa: E402

UI = 40e-12
I_MAX_MA = 10.5        # the output stage's trained budget of tail current


def pulse(name: str) -> tuple[np.ndarray, np.ndarray]:
    """Far-end differential pulse response to a 1 mA, one-UI current step of the driver."""
    tstop = 3e-9
    deck = (f"* driver-and-channel pulse response, {name}\n" + channel.include(name) +
            "* ideal current-mode driver: 1 mA steered for one UI (differential +-0.5 mA about 0.5 mA)\n"
            "Ip txp 0 pwl(0 0.5m 20p 0.5m 22p 0 60p 0 62p 0.5m)\n"
            "In txn 0 pwl(0 0.5m 20p 0.5m 22p 1m 60p 1m 62p 0.5m)\n"
            "Rtp txp vt 50\nRtn txn vt 50\nVt vt 0 0.7\nCtp txp 0 150f\nCtn txn 0 150f\n"
            f"Xp txp rxp {name}\nXn txn rxn {name}\n"
            "Cfp rxp 0 150f\nCfn rxn 0 150f\nRfp rxp vf 50\nRfn rxn vf 50\nVf vf 0 0.7\n"
            f".control\ntran 0.5p {tstop} 0 0.5p\nlet p = v(rxp) - v(rxn)\nwrite pulse.raw p\n.endc\n.end\n")
    wd = spice.workdir(f"preset_sweep/{name}")
    spice.run(deck, wd, "pulse")
    w = spice.read_raw(wd / "pulse.raw")
    spice.require_end(w["time"], tstop, "driver-and-channel pulse")
    p = w["p"] - w["p"][0]
    return w["time"], p


def score(cur: dict, main: int, pre: int, post: int) -> float:
    """Peak-distortion eye height (mV) of a preset from the 1 mA pulse cursors (V): the main cursor
    times the net current less the sum of the other cursors' magnitudes. Main is 6 bits of 0.16 mA,
    pre 4 bits and post 5 bits of 0.12 mA (the architecture, Leaf blocks)."""
    im, ipre, ipost = 0.16 * main, 0.12 * pre, 0.12 * post
    # y[n] = im*h(n) - ipre*h(n+1) - ipost*h(n-1): the equalised cursors
    ks = range(min(cur) - 1, max(cur) + 2)
    h = lambda k: cur.get(k, 0.0)  # noqa: E731
    eq = {k: im * h(k) - ipre * h(k + 1) - ipost * h(k - 1) for k in ks}
    return 1e3 * (eq[0] - sum(abs(v) for k, v in eq.items() if k != 0))


def main(argv: list[str]) -> int:
    name = argv[1] if len(argv) > 1 else "ch14"
    t, p = pulse(name)
    c = channel.cursors(t, p, UI, pre=2, post=8)["c"]
    print(f"{name}: 1 mA pulse cursors (mV): " + " ".join(f"{k}:{v * 1e3:.2f}" for k, v in c.items()))
    rows = []
    for main_c in range(20, 64):
        for pre in range(16):
            for post in range(32):
                if 0.16 * main_c + 0.12 * (pre + post) > I_MAX_MA:
                    continue
                rows.append((score(c, main_c, pre, post), main_c, pre, post))
    rows.sort(reverse=True)
    for s, m, pr, po in rows[:8]:
        tot = 0.16 * m + 0.12 * (pr + po)
        print(f"main {m:2d} pre {pr:2d} post {po:2d}: eye {s:6.1f} mV, tail {tot:5.2f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
