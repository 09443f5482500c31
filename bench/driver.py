#!/usr/bin/env python3
"""driver: the pad's return loss and capacitance, at the select levels the clock front gives tx_out.

Prints return_loss_db (worst from 0.1 to 6.25 GHz, dB), return_loss_ghz, pad_cap_ff (Im(Y) / omega
per side at 6.25 GHz), each T-coil's inductance and the two coils' area (tcoil_nh, tcoil_area_um2)
and the select levels (ck12_high_v, ck12_low_v, ck12_swing_mv, ck12_{e,o}_{p,n}_v).

    python3 bench/driver.py [--corner tt|ss|ff] [--wire W [--wire-out W]]
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
import stimuli  # noqa: E402
import measure  # noqa: E402
import clockfront  # noqa: E402


def base_deck(hdr: str, net: str) -> str:
    """Header, cells, tx_out (inline, for the mismatch rewrite), supplies, bias, load, tx_out."""
    return hdr + net + "\n" + spice.level_text("tx_out") + f"""
Vdd vdd 0 {{vdd}}
Vss vss 0 0
* bias: the project's bias cell from an ideal 100 uA reference
Iref vdd iref {stimuli.IREF}
Xbias iref nb_ck nb_rt nb_pd nb_dac nb_dcc vdd vss bias
* ideal far-end load
{stimuli.ideal_load()}Xdut {stimuli.TX_OUT_PORTS} tx_out
.option rshunt=1e9
"""


# ---- T-COIL AREA ----


def spiral_l(turns: float, d_out: float, width: float, space: float) -> float:
    """Square spiral inductance by the modified Wheeler formula (Mohan et al., 1999), in H."""
    d_in = d_out - 2 * turns * width - 2 * (turns - 1) * space
    if d_in <= 0:
        return 0.0
    d_avg, rho = (d_out + d_in) / 2, (d_out - d_in) / (d_out + d_in)
    return 2.34 * 4e-7 * np.pi * turns ** 2 * d_avg / (1 + 2.75 * rho)


def tcoil_area(net: str) -> tuple[float, float]:
    """The two T-coils' area in um2 and each coil's end-to-end inductance in H, from the tcoil
    cell's own parameters: each is one centre-tapped spiral of L1 + L2 + 2M."""
    m = re.search(r"^\.subckt\s+tcoil\b(.*)$", net, re.M | re.I)
    if not m:
        raise spice.SimError("tcoil: no .subckt tcoil in the netlist")
    unit = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    p = {}
    for k, v, suf in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)([a-zA-Z]?)", m.group(1)):
        if suf.lower() not in unit:
            raise spice.SimError(f"tcoil: unit {suf!r} of {k} not read")
        p[k.lower()] = float(v) * unit[suf.lower()]
    need = ("l", "k", "turns", "width", "space")
    if any(k not in p for k in need):
        raise spice.SimError(f"tcoil: parameters {need} not all given")
    l_total = 2 * p["l"] * (1 + p["k"])
    lo, hi = 10e-6, 1e-3
    if spiral_l(p["turns"], hi, p["width"], p["space"]) < l_total:
        raise spice.SimError("tcoil: no spiral of that geometry reaches its inductance")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if spiral_l(p["turns"], mid, p["width"], p["space"]) < l_total else (lo, mid)
    return 2 * hi * hi * 1e12, l_total


# ---- RETURN LOSS ----


def ac_run(base: str, lv: dict, tag: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Frequencies, the driver's de-embedded differential impedance, and the reference port's.

    ck12 is held at the levels the clock front on transistors gave the select pairs. Behind the
    T-coils the drains no longer add to the pad's capacitance one for one."""
    d = (base + stimuli.tap_sources(stimuli.MAIN_CODE, 0, 0) + stimuli.stream_sources({"main_e": 1})
         + stimuli.select_sources(lv, "e"))
    d += f"""* differential 1 A test current into the pads, in parallel with the load
Iacp 0 txp dc 0 ac 1
Iacn 0 txn dc 0 ac -1
* reference port: {spice.R_REF} ohm || {spice.C_REF * 1e15:g} fF per side behind the same ideal load
Rkp kp vfe {spice.R_REF}
Rkn kn vfe {spice.R_REF}
Ckp kp 0 {spice.C_REF}
Ckn kn 0 {spice.C_REF}
Rklp kp vfe {stimuli.R_LOAD}
Rkln kn vfe {stimuli.R_LOAD}
Cklp kp 0 {stimuli.C_LOAD}
Ckln kn 0 {stimuli.C_LOAD}
Ikp 0 kp dc 0 ac 1
Ikn 0 kn dc 0 ac -1
.control
ac lin {measure.RL_POINTS} {measure.RL_LO:g} {measure.RL_HI:g}
wrdata ac.txt v(txp)-v(txn) v(kp)-v(kn)
.endc
.end
"""
    wd = spice.workdir(f"driver/{tag}/ac")
    out = wd / "ac.txt"
    if out.exists():
        out.unlink()
    spice.run(d, wd, "ac")
    # wrdata of complex vectors: freq re im, per vector
    a = spice.read_wrdata(out, (measure.RL_POINTS, 6), f"{out}: the .ac run wrote no data")
    f = a[:, 0]
    if not np.allclose(a[:, 3], f):
        raise spice.SimError(f"{out}: frequency columns disagree")
    # two per-side shunts, differential
    y_load = (1 / stimuli.R_LOAD + 2j * np.pi * f * stimuli.C_LOAD) / 2
    z_dut = 1 / (1 / (a[:, 1] + 1j * a[:, 2]) - y_load)
    z_ref = 1 / (1 / (a[:, 4] + 1j * a[:, 5]) - y_load)
    return f, z_dut, z_ref


def main() -> int:
    a = clockfront.parser("driver bench (select clock and pad)").parse_args()
    try:
        run = clockfront.start("driver", a)
        if run is None:
            return 2
        f, z_dut, z_ref = ac_run(base_deck(run["hdr"], run["net"]), run["lv"], run["tag"])
        spice.check_reference(f, z_ref)
        rl, f_rl = measure.worst_return_loss(f, z_dut, 100.0, measure.RL_LO, measure.RL_HI)
        cpad = 2 * measure.pad_cap(f, z_dut, measure.RL_HI)
        area, l_coil = tcoil_area(run["net"])
    except (spice.SimError, measure.MeasureError) as e:
        print(f"driver: FAIL: {e}", file=sys.stderr)
        return 1
    figs = clockfront.select_figures(run["lv"]) + [
        ("return_loss_db", rl, "{:.4g}"),
        ("return_loss_ghz", f_rl / 1e9, "{:.4g}"),
        ("pad_cap_ff", cpad * 1e15, "{:.4g}"),
        ("tcoil_nh", l_coil * 1e9, "{:.4g}"),
        ("tcoil_area_um2", area, "{:.0f}"),
    ]
    return 0 if spice.print_figures(figs, "driver") else 1


if __name__ == "__main__":
    sys.exit(main())
