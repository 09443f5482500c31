"""crossed: each block's shortest bench once at each crossed corner (`make crossed`, outside CI).

Writes every figure against its row of the limits or its block's own target (met, MISSED, FAIL,
reported or NOT RUN), with each bench's CPU time, to build/crossed/results.md (or --out) and to
stdout. A bench that exits non-zero or leaves a figure out gives a FAIL line, never a skip. Exits 0
only if every line was run and met.

    python3 bench/crossed.py [--crossings ss_cold,ff_hot,ss_rc,ff_rc] [--benches driver,...]
                             [--skip timing,lane] [--out build/crossed]
"""
from __future__ import annotations

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/sprtx.limits.toml"
CROSSED = ROOT / "bench/crossed_corners.toml"
OUT = ROOT / "build/crossed"
PY = sys.executable

FIG = re.compile(r"^\s*([A-Za-z0-9_.]+)\s*=\s*(\S+)\s*$", re.MULTILINE)


@dataclass
class Check:
    """One figure of a bench: judged against a row of the limits, a block target, or reported."""
    key: str                      # as the bench prints it ("name = number") or as parse() returns it
    row: str | None = None        # figure of the limits' rows ("emphasis.post_de_db")
    op: str | None = None         # block target: ">=", "<=", "=="
    value: float | None = None
    source: str = ""              # where a block target comes from


@dataclass
class Bench:
    name: str
    argv: list[str]
    checks: list[Check]
    parse: object = None          # text -> {key: value}; default: the "name = number" lines
    ok_exit: tuple[int, ...] = (0,)
    note: str = ""


def _figs(text: str) -> dict[str, str]:
    return {m.group(1): m.group(2) for m in FIG.finditer(text)}


def _parse_div_chain(text: str, crossing: str) -> dict[str, str]:
    m = re.search(r"^div_chain: (PASS|(\d+) failed check\(s\))\s*$", text, re.MULTILINE)
    if not m:
        return {}
    figs = {k.split(".", 1)[1]: v for k, v in _figs(text).items() if k.startswith(crossing + ".")}
    figs["failed_checks"] = "0" if m.group(1) == "PASS" else m.group(2)
    return figs


def _parse_ser16to2(text: str, crossing: str) -> dict[str, str]:
    out = {}
    m = re.search(r"^bits checked (\d+) \(.*\), errors (\d+), level margin at the bit centres "
                  r"(-?\d+) mV$", text, re.MULTILINE)
    if m:
        out.update(bits_checked=m.group(1), bit_errors=m.group(2), level_margin_mv=m.group(3))
    m = re.search(r"^reset: outputs (NOT )?cleared", text, re.MULTILINE)
    if m:
        out["reset_cleared"] = "0" if m.group(1) else "1"
    return out


def _parse_retimer(text: str, crossing: str) -> dict[str, str]:
    m = re.search(rf"^# {re.escape(crossing)} off 40\.0 ps: errors (\d+)/(\d+), tcq (\S+)/(\S+) ps, "
                  r"swing (-?\d+) mV, diff (-?\d+) mV, clear after/before slot (\S+)/(\S+) ps, "
                  r"idd (\S+) mA$", text, re.MULTILINE)
    if not m:
        return {}
    keys = ("bit_errors", "bits_checked", "tcq_mean_ps", "tcq_max_ps", "swing_min_mv", "diff_min_mv",
            "clear_after_slot_ps", "clear_before_slot_ps", "idd_ma")
    return dict(zip(keys, m.groups()))


def benches(crossing: str) -> list[Bench]:
    # One after another, each at most two ngspice runs at once (its own limit), in its own folder
    # given as $SIGNOFF_DIR. The block benches have no rows: their checks are the blocks' own
    # stated targets.
    rep = Check
    return [
        Bench("driver", ["bench/driver.py"],
              [Check("return_loss_db", "driver.return_loss_db"), rep("pad_cap_ff")]),
        Bench("emphasis", ["bench/emphasis.py"],
              [Check("post_de_db", "emphasis.post_de_db"), Check("pre_de_db", "emphasis.pre_de_db"),
               Check("de_step_db", "emphasis.de_step_db"),
               Check("de_reversals", "emphasis.de_reversals"), rep("tail_min_v"),
               rep("pad_low_min_v")]),
        # 30 fF a side is lighter than the select net (the model bench prints ck12_swing_v on the
        # select net's own load)
        Bench("clk_front", ["bench/unit/clk_front.py", "point", "--corner", crossing, "--duty", "45",
                            "--code", "0"],
              [Check("swing", op=">=", value=0.30,
                     source="a CML net's single-ended swing, 0.3 V or more (the cells' conventions)"),
               rep("duty_ck12"), rep("high"), rep("low"), rep("idd_ma")],
              note="45 % in, code 0, 30 fF a side on ck12"),
        Bench("div_chain", ["bench/unit/div_chain.py", crossing],
              [Check("failed_checks", op="<=", value=0, source="the block bench's own checks"),
               rep("i_div_chain_ua")],
              parse=_parse_div_chain, ok_exit=(0, 1)),
        # 16 words are two PRBS7 periods, 192 bits checked after reset and fill (the default is 56)
        Bench("ser16to2", ["bench/unit/ser16to2.py", crossing, "--words", "16"],
              [Check("bit_errors", op="<=", value=0, source="the block bench's bit check"),
               Check("reset_cleared", op=">=", value=1, source="the block bench's rst check"),
               rep("bits_checked"), rep("level_margin_mv")],
              parse=_parse_ser16to2, ok_exit=(0, 1), note="16 words"),
        # one run at the capture window's centre, no sweep
        Bench("retimer", ["bench/unit/retimer.py", "--corner", crossing, "--offset", "40"],
              [Check("bit_errors", op="<=", value=0, source="the block bench's bit check"),
               Check("swing_min_mv", op=">=", value=300,
                     source="cml_latch output, >= 0.3 V single-ended (its header)"),
               rep("bits_checked"), rep("diff_min_mv"), rep("tcq_max_ps"), rep("idd_ma")],
              parse=_parse_retimer, note="offset 40 ps only"),
        # whole: the importable flip_code_offset gives one seed without the settling correction,
        # which is another figure than duty_error
        Bench("dcc", ["bench/dcc.py"],
              [Check("duty_error_pct", "dcc.duty_error_pct"),
               Check("duty_error_raw_pct", "dcc.duty_error_raw_pct"),
               Check("loop45_locked", op=">=", value=1, source="the RTL loop locks from 45 % (R3)"),
               Check("loop55_locked", op=">=", value=1, source="the RTL loop locks from 55 % (R3)")]
              + [rep(f"seed{s}_clock_stops_at_rail") for s in range(5)]),
        Bench("model", ["bench/model.py"],
              [Check("eye_width_ui", "model.eye_width_ui"), rep("eye_height_mv"), rep("ck12_swing_v"),
               rep("dcc_code_lo"), rep("dcc_code_hi"), rep("cpu_s")]),
        Bench("timing", ["bench/timing.py"],
              [Check("capture_margin_ps", "timing.capture_margin_ps"),
               Check("slot_margin_ps", "timing.slot_margin_ps"), rep("dcc_code")]),
        Bench("lane", ["bench/lane.py"],
              [Check("bit_errors", "lane.bit_errors"), Check("bits_checked", "lane.bits_checked"),
               Check("eye_height_mv", "lane.eye_height_mv"), Check("eye_width_ui", "lane.eye_width_ui"),
               Check("channel_loss_db", "lane.channel_loss_db"), Check("droop_mv", "lane.droop_mv"),
               Check("energy_pj", "lane.energy_pj"), Check("model_error_pct", "lane.model_error_pct")]),
    ]


NAMES = ["driver", "emphasis", "clk_front", "div_chain", "ser16to2", "retimer", "dcc", "model", "timing",
         "lane"]


def rows() -> dict[str, dict]:
    """The limits' rows by figure, without the `at` rows (wire = 2): for each figure the binding row
    that holds at every corner if there is one."""
    def rank(r: dict) -> int:        # a binding row at every corner, then a binding row, then stretch
        return 2 * bool(r.get("stretch")) + bool(r.get("corners"))
    out: dict[str, dict] = {}
    for r in tomllib.loads(LIMITS.read_text())["spec"]:
        if "at" in r:
            continue
        f = r["figure"]
        if f not in out or rank(r) < rank(out[f]):
            out[f] = r
    return out


def judge(c: Check, raw: str | None, row: dict | None) -> tuple[str, str, str]:
    """(value, limit, result) of one figure.

    A figure with a row is judged against that row's limit; a row that holds only at tt (energy) and
    the stretch rows are reported. A missing figure or one that is not a number fails."""
    if raw is None:
        return "-", "-", "FAIL: not printed"
    try:
        v = float(raw)
    except ValueError:
        return raw, "-", "FAIL: not a number"
    if not math.isfinite(v):
        return raw, "-", "FAIL: not a number"
    if c.row:
        if row is None:
            return raw, "-", f"FAIL: no row for {c.row} in the limits"
        unit = row.get("unit", "")
        if "min" in row:
            lim, ok = f">= {row['min']:g} {unit} ({row['name']})", v >= row["min"]
        elif "max" in row:
            lim, ok = f"<= {row['max']:g} {unit} ({row['name']})", v <= row["max"]
        else:
            return raw, f"- ({row['name']}: reported)", "reported"
        if row.get("stretch") or (row.get("corners") and set(row["corners"]) != {"tt", "ss", "ff"}):
            where = "stretch" if row.get("stretch") else "at " + ", ".join(row["corners"]) + " only"
            return raw, lim + f", {where}", "reported"
        return raw, lim, "met" if ok else "MISSED"
    if c.op:
        ok = {">=": v >= c.value, "<=": v <= c.value, "==": v == c.value}[c.op]
        return raw, f"{c.op} {c.value:g} (block: {c.source})", "met" if ok else "MISSED"
    return raw, "-", "reported"


def clean_env(crossing: str, wd: Path) -> dict:
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SPRTX_CORNER"] = crossing
    env["SIGNOFF_DIR"] = str(wd)       # bench/spice.py workdir(): the bench's run folders go here
    env["PYTHONUNBUFFERED"] = "1"
    return env


def tree_state() -> str:
    """Short hashes of cells/*.sp + lane/*.sp and of bench/**/*.py as a bench starts (other work in
    the tree may change them during a run)."""
    import hashlib
    out = []
    for files in (sorted(list((ROOT / "cells").glob("*.sp")) + list((ROOT / "lane").glob("*.sp"))),
                  sorted((ROOT / "bench").rglob("*.py"))):
        h = hashlib.sha1()
        for f in files:
            h.update(str(f.relative_to(ROOT)).encode() + b"\0" + f.read_bytes())
        out.append(h.hexdigest()[:8])
    return "/".join(out)


def cpu_children() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_bench(b: Bench, crossing: str, row_of: dict, out: Path) -> tuple[list[tuple], float, float, str]:
    wd = out / crossing / b.name
    wd.mkdir(parents=True, exist_ok=True)
    cmd = [PY] + [str(ROOT / b.argv[0])] + b.argv[1:]
    shown = "python3 " + " ".join(b.argv)
    print(f"[crossed] {crossing} {b.name}: SPRTX_CORNER={crossing} {shown}", flush=True)
    state = tree_state()
    c0, t0 = cpu_children(), time.time()
    p = subprocess.run(cmd, cwd=ROOT, env=clean_env(crossing, wd), stdin=subprocess.DEVNULL,
                       capture_output=True, text=True)
    cpu, wall = cpu_children() - c0, time.time() - t0
    (wd / "stdout.txt").write_text(p.stdout)
    (wd / "stderr.txt").write_text(p.stderr)
    (wd / "command.txt").write_text(f"SPRTX_CORNER={crossing} SIGNOFF_DIR={wd} {shown}\n"
                                    f"exit {p.returncode}, {cpu:.1f} CPU-s, {wall:.1f} s wall, "
                                    f"cells+lane/bench {state}\n")
    text = p.stdout + "\n" + p.stderr
    figs = b.parse(text, crossing) if b.parse else _figs(p.stdout)
    lines = []
    if p.returncode not in b.ok_exit or (p.returncode != 0 and not figs):
        lines.append((crossing, b.name, "(bench)", "-", "-",
                      f"FAIL: exit {p.returncode}: {failure_message(p.stderr, p.stdout)}"))
        return lines, cpu, wall, state
    for c in b.checks:
        v, lim, res = judge(c, figs.get(c.key), row_of.get(c.row) if c.row else None)
        if res.startswith("FAIL") and p.returncode != 0:
            res += f" (exit {p.returncode})"
        lines.append((crossing, b.name, c.key, v, lim, res))
    if b.name == "div_chain" and figs.get("failed_checks") not in (None, "0"):
        for m in re.finditer(r"^FAIL (.*)$", p.stdout, re.MULTILINE):
            lines.append((crossing, b.name, "(check)", "-", "-", f"failed: {m.group(1).strip()}"))
    return lines, cpu, wall, state


def failure_message(stderr: str, stdout: str) -> str:
    """The bench's own message, ngspice's first error and a Python exception's last line."""
    lines = [ln.strip() for ln in stderr.splitlines() if ln.strip()]
    picks = [ln for ln in lines if re.match(r"^[\w.]+: .*(FAIL|fail|error|Error)", ln)][:1]
    picks += [ln for ln in lines if ln.startswith("Error:")][:1]
    if any(ln.startswith("Traceback") for ln in lines):
        picks.append(lines[-1])
    picks += [ln.strip() for ln in stdout.splitlines() if ln.startswith("FAIL")][:1]
    if not picks:
        picks = lines[-3:] or [f"no message on stderr; stdout ends {stdout[-200:]!r}"]
    msg = " / ".join(dict.fromkeys(picks))
    return msg if len(msg) <= 400 else msg[:400] + " ..."


def esc(s: str) -> str:
    return str(s).replace("|", "\\|").replace("\n", " ")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    table = tomllib.loads(CROSSED.read_text())["corner"]
    ap.add_argument("--crossings", default=",".join(c["name"] for c in table))
    ap.add_argument("--benches", default=",".join(NAMES))
    ap.add_argument("--skip", default="", help="benches left out (written as NOT RUN)")
    ap.add_argument("--out", default=str(OUT), help="folder of the run folders and results.md")
    a = ap.parse_args()
    out = Path(a.out).resolve()
    crossings = [c for c in a.crossings.split(",") if c]
    known = {c["name"] for c in table}
    bad = [c for c in crossings if c not in known]
    chosen = [n for n in a.benches.split(",") if n]
    skip = [n for n in a.skip.split(",") if n]
    bad += [n for n in chosen + skip if n not in NAMES]
    if bad:
        print(f"crossed: unknown crossing or bench: {', '.join(bad)}", file=sys.stderr)
        return 2
    row_of = rows()
    out.mkdir(parents=True, exist_ok=True)
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() + f" (cells+lane / bench hashes {tree_state()})"
    dirty = subprocess.run(["git", "diff", "--stat", "--", "cells", "lane", "bench"], cwd=ROOT,
                           capture_output=True, text=True).stdout.rstrip()
    c_start, t_start = cpu_children(), time.time()
    lines, cost = [], []
    for x in crossings:
        for b in benches(x):
            if b.name not in chosen or b.name in skip:
                why = "left out by --skip" if b.name in skip else "not in --benches"
                lines.append((x, b.name, "(bench)", "-", "-", f"NOT RUN ({why})"))
                continue
            got, cpu, wall, state = run_bench(b, x, row_of, out)
            lines += got
            cost.append((x, b.name, cpu, wall, state))
            for ln in got:
                print("  " + " | ".join(map(str, ln[2:])), flush=True)
    cpu_all, wall_all = cpu_children() - c_start, time.time() - t_start

    params = {c["name"]: c for c in table}
    md = ["# Crossed corners: results", "",
          f"Made by `python3 bench/crossed.py {' '.join(sys.argv[1:])}`, started "
          f"{started}, on commit {head}" + (", with these uncommitted changes in cells/, lane/ and bench/:"
                                                if dirty else ", with no uncommitted change in cells/, lane/ "
                                                "or bench/."), ""]
    if dirty:
        md += ["```", dirty, "```", ""]
    md += ["Crossings (bench/crossed_corners.toml; wire = 1, wire_out = 2, the other params as the "
           "locked corners):", "", "| crossing | process | temp, C | vdd, V | rfac | cfac |",
           "|---|---|---|---|---|---|"]
    for x in crossings:
        c = params[x]
        md.append(f"| {x} | {c['process']} | {c['temp']} | {c['vdd']} | {c['params']['rfac']} | "
                  f"{c['params']['cfac']} |")
    md += ["", "| crossing | bench | figure | value | limit | result |", "|---|---|---|---|---|---|"]
    md += ["| " + " | ".join(esc(s) for s in ln) + " |" for ln in lines]
    md += ["", "CPU time (the bench's child processes, ngspice and Icarus included), wall time, and short "
           "hashes of cells/*.sp + lane/*.sp and of bench/**/*.py as the bench started:", "",
           "| crossing | bench | CPU-s | wall-s | cells+lane / bench |", "|---|---|---|---|---|"]
    md += [f"| {x} | {n} | {c:.0f} | {w:.0f} | {h} |" for x, n, c, w, h in cost]
    n_met = sum(ln[5] == "met" for ln in lines)
    n_miss = sum(ln[5] == "MISSED" for ln in lines)
    n_fail = sum(ln[5].startswith("FAIL") or ln[5].startswith("failed") for ln in lines)
    n_not = sum(ln[5].startswith("NOT RUN") for ln in lines)
    summary = (f"whole target: {cpu_all / 60:.1f} CPU-minutes, {wall_all / 60:.1f} minutes wall; "
               f"{n_met} met, {n_miss} missed, {n_fail} failed, {n_not} benches not run")
    md += ["", summary, ""]
    (out / "results.md").write_text("\n".join(md))
    print("\n".join(md), flush=True)
    return 0 if (n_miss == 0 and n_fail == 0 and n_not == 0) else 1


if __name__ == "__main__":
    sys.exit(main())
