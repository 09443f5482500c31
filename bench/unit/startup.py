"""startup: the bias and its nb lines from a cold supply, and the dividers' phase after por.

Prints each nb's final value and settling time, settle_ns, por_margin_ns (por's fall less the last
nb's settling), the ck6 and ck1g56 phases from zero and from the operating point with their errors,
and phase_kept, then PASS or the count of failed checks. Each nb must be within 1 % of its final
value before por falls, and the dividers must come out of por with the phase of a run started from
the DC operating point.

    python3 bench/unit/startup.py [--corner tt | --all] [--por-end NS] [--length NS]
"""
from __future__ import annotations

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402
import stimuli  # noqa: E402
import measure  # noqa: E402

RAMP = 200e-12                # supplies, iref and the clock's amplitude rise from 0 over this
LENGTH = 40.0e-9              # the run's least length: nb_rt at ss_rc creeps with a ~5 ns time constant
AFTER_POR = 1.0e-9            # divider phases from this long after por on
TMAX = 2e-12                  # largest time step
FINAL = 2 * stimuli.WORD16    # final values: the mean over the run's last two word periods
BAND = 0.01
PHASE_TOL = 2e-12             # the divider block bench's por check
NWORDS = 4                    # phase edges: the last four word periods
CORNERS = ("tt", "ss", "ff", "ss_rc", "ff_rc_hot", "ss_rc_cold")
NB = ("nb_ck", "nb_rt", "nb_pd", "nb_dac", "nb_dcc")

LANE = spice.ROOT / "lane" / "tx_lane.sp"
BLOCKS = ("Xbias", "Xck", "Xdiv", "Xrt", "Xout")  # every block on an nb, wired as in the lane


SAVE = ("v(vdd) v(por) v(ck12p) v(ck12n) v(ckd_p) v(ckd_n) v(ck6) v(ck1g56) "
        + " ".join(f"v({n})" for n in NB))


def run_length(por_end: float, least: float = LENGTH) -> float:
    return max(least, por_end + AFTER_POR + NWORDS * stimuli.WORD16)


def edit_line(text: str, element: str, old: str, new: str) -> str:
    """Replace one token of the line of `element` in a stimuli block."""
    lines = text.splitlines(keepends=True)
    hits = [k for k, ln in enumerate(lines) if ln.split()[:1] == [element]]
    if len(hits) != 1 or old not in lines[hits[0]].split():
        raise spice.SimError(f"stimuli: no single {element} line with {old!r}")
    k = hits[0]
    lines[k] = " ".join(new if tok == old else tok for tok in lines[k].split()) + "\n"
    return "".join(lines)


def rail(vdd: float, cold: bool) -> str:
    return f"pwl(0 0 {RAMP:.4e} {vdd})" if cold else f"{vdd}"


def sources(vdd: float, cold: bool) -> str:
    """Ideal supplies, iref and the bench clock, ramped from 0 V for a cold start."""
    text = stimuli.ideal_supplies(vdd)
    text = edit_line(text, "Vsup", f"{vdd}", rail(vdd, cold))
    text = edit_line(text, "Vref", f"{vdd}", rail(vdd, cold))
    if cold:
        text = edit_line(text, "Iref", f"{stimuli.IREF}", f"pwl(0 0 {RAMP:.4e} {stimuli.IREF})")

    # the clock's sources scaled by the ramp: amplitude and common mode start at 0 V with the supply
    clock = stimuli.clock_source()
    for side in "pn":
        clock = edit_line(clock, f"Rck{side}", f"ck{side}_s", f"ck{side}_r")
        clock += f"Bck{side} ck{side}_r 0 v=v(ck{side}_s)*v(ramp)\n"
    ramp = f"Vramp ramp 0 pwl(0 0 {RAMP:.4e} 1)\n" if cold else "Vramp ramp 0 1\n"
    return text + ramp + clock


def lane_blocks() -> str:
    """The lane's own instance lines of the blocks on an nb, each on the one supply."""
    text = LANE.read_text().replace("\n+", " ")
    out = []
    for name in BLOCKS:
        hits = [ln.split("$")[0].split() for ln in text.splitlines() if ln.split()[:1] == [name]]
        if len(hits) != 1:
            raise spice.SimError(f"{LANE.name}: no single {name} line")
        out.append(" ".join("vdd" if tok.startswith("vdd_") else tok for tok in hits[0]))
    bias = out[0].split()
    if bias[2:7] != list(NB):
        raise spice.SimError(f"{LANE.name}: Xbias drives {bias[2:7]}, not {list(NB)}")
    return "\n".join(out) + "\n"


def static_lines(vdd: float, cold: bool) -> str:
    """Tap codes at the nominal preset, dcc code 0, and the 4:2 stage's outputs held at even 1, odd 0
    (the pads toggle every UI). From zero, the logic's high level rises with the supply."""
    text = stimuli.code_lines(stimuli.NOMINAL, 0) + "".join(
        stimuli.static(n, v) for n, v in (("ep", 1), ("en", 0), ("op", 0), ("on", 1)))
    if cold and "{vdd*1}" not in text:
        raise spice.SimError("stimuli: no static line at {vdd*1} to ramp")
    return text.replace("{vdd*1}", rail(vdd, cold)) if cold else text


def deck(corner: str, por_end: float, cold: bool, tstop: float) -> str:
    # Cold: the supplies, iref, the logic's static lines and the bench clock rise together from 0 V
    # in a `uic` run, with por high from the start. The lane's own instance lines of the bias, the
    # clock front at dcc code 0, the dividers, the retimer and the output stage at the nominal taps
    # give every nb line its own load; the serializer's outputs are static and the supply ideal.
    vdd = float(spice.corner_params(corner)["vdd"])
    start = " uic" if cold else ""
    return (f"* start-up {'from zero' if cold else 'from the operating point'}, {corner}\n"
            + spice.header(corner) + spice.cells()
            + spice.levels("clk_front", "div_chain", "retimer", "tx_out")
            + sources(vdd, cold) + lane_blocks() + static_lines(vdd, cold)
            + stimuli.por_source(vdd, por_end)
            # minbreak: the bench clock's two pulse sources put breakpoints a rounding error apart, on
            # which ngspice stopped with 'timestep too small' at 15.68 ns in a 24 ns run at ss_rc
            + f".option minbreak=1e-14\n.tran 1p {tstop:.4e} 0 {TMAX:.4e}{start}\n"
            + f".control\nsave {SAVE}\nrun\nwrite run.raw {SAVE}\n.endc\n.end\n")


def simulate(corner: str, por_end: float, cold: bool, tstop: float) -> dict:
    wd = spice.workdir(f"startup/{corner}_{'cold' if cold else 'op'}")
    spice.run(deck(corner, por_end, cold, tstop), wd, "run")
    w = spice.read_raw(wd / "run.raw")
    spice.require_end(w["time"], tstop, f"startup {corner}")
    missing = [v for v in SAVE.split() if v not in w]
    if missing:
        raise spice.SimError(f"startup {corner}: no waveform for {missing}")
    return w


def settle_time(t: np.ndarray, v: np.ndarray) -> tuple[float, float]:
    """The final value and the time from which v stays within BAND of it (nan: not inside the run)."""
    tstop = t[-1]
    final = float(np.mean(v[t >= tstop - FINAL]))
    out = np.flatnonzero(np.abs(v - final) > BAND * abs(final))
    if len(out) == 0:
        return final, 0.0
    k = out[-1]
    if k == len(t) - 1:
        return final, float("nan")
    # the band's edge between the last sample outside and the first inside
    edge = final + np.sign(v[k] - final) * BAND * abs(final)
    tk = t[k] + (edge - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    # settled only where the approach itself lies before the stretch that sets the final value
    return final, float(tk) if tk < tstop - FINAL else float("nan")


def phase(edges: np.ndarray, period: float) -> tuple[float, float]:
    """Circular mean of the edges' phase in the period (s), and the largest edge's distance from it."""
    angle = 2 * np.pi * edges / period
    mean = np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi) % period
    spread = np.max(np.abs(wrap(edges - mean, period)))
    return float(mean), float(spread)


def wrap(x, period: float):
    return (np.asarray(x) + period / 2) % period - period / 2


def phases(w: dict, vdd: float) -> dict:
    """ck12's phase against the bench clock, ck6's against ck12 and ck1g56's against the bench
    clock, from the last NWORDS word periods; None where a clock has too few edges or no steady
    phase."""
    t = w["time"]
    t0 = t[-1] - NWORDS * stimuli.WORD16
    src = stimuli.CKIN_TR / 2          # the bench clock's rising crossings: src + k x PER12
    r12, _ = measure.crossings(t, w["v(ck12p)"] - w["v(ck12n)"], 0.0)
    r6, _ = measure.crossings(t, w["v(ck6)"], vdd / 2)
    r1, _ = measure.crossings(t, w["v(ck1g56)"], vdd / 2)
    out = {}
    for name, edges, period, least in (("ck12", r12, stimuli.PER12, 8 * NWORDS - 2),
                                       ("ck6", r6, 2 * stimuli.PER12, 4 * NWORDS - 2),
                                       ("ck1g56", r1, stimuli.WORD16, NWORDS - 1)):
        edges = edges[edges >= t0] - src
        out[name] = None
        if len(edges) >= least:
            mean, spread = phase(edges, period)
            out[name] = mean if spread < PHASE_TOL else None
        out[name + "_edges"] = len(edges)
    if out["ck6"] is not None and out["ck12"] is not None:
        out["ck6"] = (out["ck6"] - out["ck12"]) % (2 * stimuli.PER12)
    else:
        out["ck6"] = None
    return out


def por_to_ckd(w: dict, por_end: float) -> float:
    """From por's falling crossing to the next rising edge of cml_div2's clock (ckd)."""
    t = w["time"]
    rise, _ = measure.crossings(t, w["v(ckd_p)"] - w["v(ckd_n)"], 0.0)
    rise = rise[rise > por_end + 5e-12]
    return float(rise[0] - por_end - 5e-12) if len(rise) else float("nan")


def check(corner: str, por_end: float, tstop: float, runs=None) -> tuple[list[str], list[str]]:
    """Figure lines and failed checks of one corner: the cold run and the run from the operating
    point, side by side (two ngspice runs)."""
    vdd = float(spice.corner_params(corner)["vdd"])
    if runs is None:
        with ThreadPoolExecutor(2) as ex:
            runs = list(ex.map(lambda cold: simulate(corner, por_end, cold, tstop), (True, False)))
    cold, warm = runs
    lines, fails, slips = [], [], []

    def fig(name, value, fmt="{:.4g}"):
        if value is None or not np.isfinite(value):
            raise spice.SimError(f"figure {name} is not a number ({value})")
        lines.append(f"{name} = " + fmt.format(value))

    def need(ok, what):
        if not ok:
            fails.append(what)
            lines.append(f"FAIL {corner}: {what}")

    # settling of every nb from zero
    t, tw = cold["time"], warm["time"]
    latest = 0.0
    for n in NB:
        final, ts = settle_time(t, cold[f"v({n})"])
        fig(f"{n}_final_v", final)
        need(np.isfinite(ts), f"{n} is not within 1 % of {final:.4f} V before the run's last "
                              f"{FINAL*1e9:.2f} ns (its settling time reads as the run's length)")
        # A final value that is still creeping, or another state, shows against the operating
        # point. A tenth of the band keeps a creeping final from moving the settling time by more
        # than a tenth of the slow time constant.
        op = float(np.mean(warm[f"v({n})"][tw >= tw[-1] - FINAL]))
        fig(f"{n}_op_v", op)
        near = abs(final - op) <= BAND / 10 * abs(op)
        need(near, f"{n} ends at {final:.4f} V from zero, {op:.4f} V from the operating point: not "
                   "settled inside the run, run longer (its settling time reads as the run's length)")
        ts = ts if np.isfinite(ts) and near else t[-1]
        fig(f"settle_{n}_ns", ts * 1e9, "{:.3f}")
        latest = max(latest, ts)
    fig("settle_ns", latest * 1e9, "{:.3f}")
    fig("por_end_ns", por_end * 1e9, "{:.3f}")
    fig("por_margin_ns", (por_end - latest) * 1e9, "{:.3f}")
    need(latest <= por_end, f"por falls at {por_end*1e9:.3f} ns, before the bias settles "
                            f"({latest*1e9:.3f} ns)")
    fig("por_to_ckd_rise_ps", por_to_ckd(warm, por_end) * 1e12, "{:.2f}")

    # divider phases from zero against those from the operating point
    pc, pw = phases(cold, vdd), phases(warm, vdd)
    for name, period in (("ck6", 2 * stimuli.PER12), ("ck1g56", stimuli.WORD16)):
        ref = "ck12" if name == "ck6" else "the bench clock"
        for tag, p in (("", pc), ("_op", pw)):
            if p[name] is None:
                slips.append(name)
            need(p[name] is not None, f"{name}{' (from the operating point)' if tag else ''}: "
                 f"{p[name + '_edges']} edges in the last {NWORDS} word periods, no steady phase")
        if pc[name] is not None and pw[name] is not None:
            err = abs(float(wrap(pc[name] - pw[name], period)))
            fig(f"{name}_phase_ps", pc[name] * 1e12, "{:.2f}")
            fig(f"{name}_phase_op_ps", pw[name] * 1e12, "{:.2f}")
        else:
            err = period / 2        # no phase to compare: the largest error there is
        fig(f"{name}_phase_error_ps", err * 1e12, "{:.2f}")
        if err >= PHASE_TOL:
            slips.append(name)
        need(err < PHASE_TOL, f"{name} phase against {ref} from zero differs by {err*1e12:.2f} ps "
                              "from the run that starts at the operating point")
    fig("phase_kept", float(not slips), "{:.0f}")
    return lines, fails


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=spice.corner_name())
    ap.add_argument("--all", action="store_true",
                    help="tt, ss, ff and the crossings ss_rc, ff_rc_hot, ss_rc_cold, two at a time")
    ap.add_argument("--por-end", type=float, default=stimuli.POR_FROM_ZERO * 1e9, metavar="NS",
                    help="por release time in ns")
    ap.add_argument("--length", type=float, default=LENGTH * 1e9, metavar="NS",
                    help="least run length in ns (longer where por falls late)")
    a = ap.parse_args()
    por_end = a.por_end * 1e-9
    tstop = run_length(por_end, a.length * 1e-9)
    if not a.all:
        lines, fails = check(a.corner, por_end, tstop)
        print("\n".join(lines), flush=True)
        print(f"startup {a.corner}: " + ("PASS" if not fails else f"{len(fails)} failed check(s)"))
        return 1 if fails else 0

    jobs = [(k, cold) for k in CORNERS for cold in (True, False)]
    with ThreadPoolExecutor(2) as ex:
        futures = {job: ex.submit(simulate, job[0], por_end, job[1], tstop) for job in jobs}
        total = 0
        for k in CORNERS:
            try:
                lines, fails = check(k, por_end, tstop,
                                     [futures[(k, c)].result() for c in (True, False)])
            except spice.SimError as e:
                lines, fails = [f"FAIL {k}: {str(e).splitlines()[0]}"], [str(e)]
            print("\n".join(ln if ln.startswith("FAIL") else f"{k}.{ln}" for ln in lines), flush=True)
            total += len(fails)
    print("startup: " + ("PASS" if not total else f"{total} failed check(s)"))
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
