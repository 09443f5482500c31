"""flow: tx_logic routed through the kit's stock ORFS flow on asap7, then timed and checked.

Prints setup_slack_ps and hold_slack_ps (worst of the slow and fast corners, each timed alone with
the flow's own parasitics) and drc_violations (the router's DRC and antenna counts), with the
window that d[15:0] keeps against ck1g56 and the clock tree's input load on ck1g56 and ckword. A
failed step, a missing report or an unparsed line exits non-zero. Works in $SIGNOFF_DIR under
signoff, else in build/flow.

    python3 flow/flow.py [--reuse]
"""
from __future__ import annotations

import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
CONFIG = HERE / "config.mk"
REPORT_TCL = HERE / "report.tcl"
CORNERS = ("slow", "fast")
THREADS = 2                  # signoff starts the flow first (the lock's row order): two routing
                             # threads end it well before the planted faults
FLOW_MINUTES = 50            # the whole flow, then each corner's report
REPORT_MINUTES = 5

# the 16:8 stage's window for d after ck1g56 rising (cells/README.md, Clocks and timing)
WINDOW_PS = (-100.0, 275.0)


class FlowError(Exception):
    pass


def make(wd: Path, *targets: str, timeout_min: float) -> subprocess.CompletedProcess:
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    # idle router threads sleep instead of spinning while the machine is busy with other benches
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm",
               OMP_WAIT_POLICY="PASSIVE")
    cmd = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={wd}",
           f"NUM_CORES={THREADS}", *targets]
    try:
        return subprocess.run(cmd, cwd=wd, env=env, capture_output=True, text=True,
                              timeout=timeout_min * 60)
    except subprocess.TimeoutExpired as e:
        raise FlowError(f"make {' '.join(targets) or 'all'}: no end within {timeout_min} minutes") from e


def lib_files(wd: Path, corner: str) -> list[str]:
    var = f"{corner.upper()}_LIB_FILES"
    r = make(wd, f"print-{var}", timeout_min=2)
    m = re.search(rf"^{var}: (.+)$", r.stdout, re.M)
    if r.returncode or not m:
        raise FlowError(f"the flow did not give {var}")
    files = m.group(1).split()
    missing = [f for f in files if not Path(f).is_file()]
    if not files or missing:
        raise FlowError(f"{var}: missing {missing or 'every file'}")
    return files


def one_number(pattern: str, text: str, what: str) -> float:
    m = re.findall(pattern, text, re.M)
    if len(m) != 1:
        raise FlowError(f"{what}: {len(m)} matches in the report, one expected")
    return float(m[0])


def port_arrivals(text: str, kind: str) -> list[float]:
    """Actual delay of each d[i] in a `report_checks -format end` group (max or min)."""
    head = {"max": "max_delay/setup group ck1g56", "min": "min_delay/hold group ck1g56"}[kind]
    if head not in text:
        raise FlowError(f"no {head} section")
    body = text.split(head, 1)[1]
    rows = re.findall(r"^d\[(\d+)\] \(output\)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)", body, re.M)
    seen: dict[int, float] = {}
    for bit, _req, actual, _slack in rows:
        seen.setdefault(int(bit), float(actual))
    if sorted(seen) != list(range(16)):
        raise FlowError(f"{head}: bits {sorted(seen)} reported, 0..15 expected")
    return [seen[i] for i in range(16)]


def corner_report(wd: Path, results: Path, corner: str) -> dict:
    env = dict(os.environ, FLOW_LIBS=" ".join(lib_files(wd, corner)), FLOW_CORNER=corner,
               FLOW_ODB=str(results / "6_final.odb"), FLOW_SDC=str(results / "6_final.sdc"),
               FLOW_SPEF=str(results / "6_final.spef"))
    try:
        r = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(REPORT_TCL)], cwd=wd,
                           env=env, capture_output=True, text=True, timeout=REPORT_MINUTES * 60)
    except subprocess.TimeoutExpired as e:
        raise FlowError(f"report at {corner}: no end within {REPORT_MINUTES} minutes") from e
    (wd / f"report_{corner}.log").write_text(r.stdout + r.stderr)
    if r.returncode or re.search(r"^\[?ERROR", r.stdout + r.stderr, re.M):
        raise FlowError(f"report at {corner} failed (report_{corner}.log)")
    text = r.stdout
    if f"corner {corner}" not in text:
        raise FlowError(f"report at {corner}: no corner line")
    out = {
        "setup": one_number(r"^setup_slack (-?[\d.]+)$", text, f"setup slack at {corner}"),
        "hold": one_number(r"^hold_slack (-?[\d.]+)$", text, f"hold slack at {corner}"),
        "d_max": max(port_arrivals(text, "max")),
        "d_min": min(port_arrivals(text, "min")),
    }
    nets = re.findall(r"^Net (\S+)\n(?:.*\n)*? Total capacitance: ([\d.]+)(?:-([\d.]+))?$", text, re.M)
    loads = {n: float(hi or lo) for n, lo, hi in nets}
    for clk in ("ck1g56", "ckword"):
        if clk not in loads:
            raise FlowError(f"report at {corner}: no load on {clk}")
        out[f"{clk}_ff"] = loads[clk]
    return out


def route_checks(logs: Path) -> tuple[int, int]:
    path = logs / "5_2_route.json"
    if not path.is_file():
        raise FlowError("no 5_2_route.json from the router")
    m = json.loads(path.read_text())
    try:
        drc = int(m["detailedroute__route__drc_errors"])
        antenna = int(m["detailedroute__antenna__violating__nets"])
    except (KeyError, TypeError, ValueError) as e:
        raise FlowError(f"router metrics: {e}") from e
    return drc, antenna


def main() -> int:
    ap = argparse.ArgumentParser(description="tx_logic through ORFS on asap7")
    ap.add_argument("--reuse", action="store_true", help="report on an earlier run in the folder")
    a = ap.parse_args()
    wd = Path(os.environ.get("SIGNOFF_DIR") or HERE.parent / "build" / "flow").resolve()
    wd.mkdir(parents=True, exist_ok=True)
    results = wd / "results" / "asap7" / "tx_logic" / "base"
    logs = wd / "logs" / "asap7" / "tx_logic" / "base"
    t0 = time.time()

    try:
        if not a.reuse:
            r = make(wd, timeout_min=FLOW_MINUTES)
            (wd / "flow.log").write_text(r.stdout + r.stderr)
            if r.returncode:
                tail = "\n".join((r.stdout + r.stderr).splitlines()[-15:])
                raise FlowError(f"the flow stopped (flow.log):\n{tail}")
        for f in ("6_final.odb", "6_final.sdc", "6_final.spef"):
            if not (results / f).is_file():
                raise FlowError(f"no {f} from the flow")
        per = {c: corner_report(wd, results, c) for c in CORNERS}
        drc, antenna = route_checks(logs)
        final = json.loads((logs / "6_report.json").read_text())
        cells = int(final["finish__design__instance__count__stdcell"])
        area = float(final["finish__design__instance__area__stdcell"])
        core = float(final["finish__design__core__area"])
    except (FlowError, OSError, KeyError, ValueError) as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for c, v in per.items():
        print(f"flow: {c}: setup {v['setup']:.2f} ps, hold {v['hold']:.2f} ps; d from ck1g56 "
              f"{v['d_min']:.1f} to {v['d_max']:.1f} ps (window {WINDOW_PS[0]:.0f} to "
              f"{WINDOW_PS[1]:.0f}); clock-tree input {v['ck1g56_ff']:.2f} fF on ck1g56, "
              f"{v['ckword_ff']:.2f} fF on ckword")
    print(f"flow: {cells} cells, {area:.1f} um2 of cells in a {core:.1f} um2 core; "
          f"router: {drc} DRC markers, {antenna} antenna nets")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.time() - t0:.0f} s wall, {ru.ru_utime + ru.ru_stime:.0f} s CPU")
    print(f"setup_slack_ps = {min(v['setup'] for v in per.values()):.2f}")
    print(f"hold_slack_ps = {min(v['hold'] for v in per.values()):.2f}")
    print(f"drc_violations = {drc + antenna}")
    print(f"d_earliest_ps = {min(v['d_min'] for v in per.values()):.1f}")
    print(f"d_latest_ps = {max(v['d_max'] for v in per.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
