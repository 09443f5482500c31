"""rtlsim: the logic's sources and its cocotb runs, shared by the benches that simulate the RTL.

build() compiles every file of rtl/ with one top (an RTL module or a harness in tests/rtl) in Icarus
or Verilator, and run_module() runs one cocotb module on it and returns its cases from the results
file. run_json() runs a harness module that writes its result as JSON and returns that result. Every simulator run is killed past SIM_WALL_S of wall time. A build or a run that fails raises
RtlError, since a case that did not run is never a pass.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TBDIR = ROOT / "tests" / "rtl"
# the logic's sources, leaves first
RTL_SOURCES = ["prbs_gen.sv", "prbs_chk.sv", "tx_fold.sv", "regs.sv", "dcc_loop.sv",
               "tap_search.sv", "seq.sv", "tx_logic.sv",
               "rx_unfold.sv", "bbpd.sv", "cdr_loop.sv", "pi_code.sv", "ctle_search.sv", "rx_seq.sv",
               "rx_logic.sv"]
# test harness tops (tests/rtl/) beside the RTL modules used as tops on their own
TB_SOURCES = {"lane_tb": ["lane_tb.sv"], "prbs_tb": ["prbs_tb.sv"], "rx_tb": ["rx_tb.sv"]}
SIMULATORS = ("icarus", "verilator")
SIM_WALL_S = 600          # a simulator run longer than this is killed (and fails)
VERILATOR_MIN = (5, 36)   # cocotb 2.1's own floor for Verilator


class RtlError(RuntimeError):
    pass


def verilator_version() -> tuple[int, int]:
    """Verilator's (major, minor) from PATH; RtlError when it is missing or below VERILATOR_MIN."""
    exe = shutil.which("verilator")
    if exe is None:
        raise RtlError("verilator not found on PATH")
    text = subprocess.run([exe, "--version"], capture_output=True, text=True).stdout
    m = re.match(r"Verilator (\d+)\.(\d+)", text)
    if not m:
        raise RtlError(f"verilator --version: {text.strip()!r}")
    ver = (int(m.group(1)), int(m.group(2)))
    if ver < VERILATOR_MIN:
        raise RtlError(f"Verilator {ver[0]}.{ver[1]:03d} on PATH; cocotb needs "
                       f"{VERILATOR_MIN[0]}.{VERILATOR_MIN[1]:03d} or later")
    return ver


def runner(simulator: str = "icarus"):
    if simulator not in SIMULATORS:
        raise RtlError(f"simulator {simulator!r}, not one of {SIMULATORS}")
    sys.path[:0] = [p for p in (str(TBDIR), str(ROOT), str(ROOT / "bench")) if p not in sys.path]
    from cocotb_tools.runner import get_runner
    r = get_runner(simulator)
    # every simulator run under a wall-clock limit: a hang ends as a failure, never as a wait
    r._get_sim_cmd_prefix = lambda: ["timeout", "-s", "KILL", str(SIM_WALL_S)]
    if simulator == "verilator":
        # OBJCACHE set to empty on make's command line, so that no compiler cache (ccache from the
        # environment) hands a build objects from an earlier run
        commands = r._build_command
        r._build_command = lambda: [c + ["OBJCACHE="] if c[0] == "make" else c for c in commands()]
    return r


def build(top: str, wd, simulator: str = "icarus"):
    """Compile the RTL with one top into wd/top, emptied first; returns (runner, build dir)."""
    if simulator == "verilator":
        verilator_version()
    r = runner(simulator)
    srcs = [RTL / s for s in RTL_SOURCES] + [TBDIR / s for s in TB_SOURCES.get(top, [])]
    for s in srcs:
        if not s.is_file():
            raise RtlError(f"missing source {s}")
    bdir = Path(wd) / top
    # Verilator's make would keep objects of an earlier build in the same folder
    shutil.rmtree(bdir, ignore_errors=True)
    bdir.mkdir(parents=True, exist_ok=True)
    try:
        r.build(sources=srcs, includes=[RTL], hdl_toplevel=top, build_dir=bdir, always=True,
                timescale=("1ps", "1ps"), log_file=bdir / "build.log")
    except (RuntimeError, SystemExit) as e:
        raise RtlError(f"{simulator} build of {top} failed ({e}); see {bdir / 'build.log'}") from None
    return r, bdir


def run_module(r, top: str, bdir: Path, module: str, env: dict | None = None,
               testcase: str | None = None, tag: str | None = None) -> list[dict]:
    """Run a cocotb module; return its cases [{name, ok, message}] from the results file."""
    tag = tag or module
    xml = bdir / f"{tag}.results.xml"
    xml.unlink(missing_ok=True)
    log = bdir / f"{tag}.log"
    try:
        r.test(test_module=module, hdl_toplevel=top, build_dir=bdir, test_dir=bdir,
               results_xml=str(xml.resolve()), testcase=testcase, seed=1, log_file=log,
               extra_env=env or {}, timescale=("1ps", "1ps"))
    except (RuntimeError, SystemExit) as e:
        if not xml.is_file():
            raise RtlError(f"{module} on {top}: simulator failed ({e}); see {log}") from None
    if not xml.is_file():
        raise RtlError(f"{module} on {top}: no results file; see {log}")
    cases = []
    for tc in ET.parse(xml).getroot().iter("testcase"):
        bad = [c for c in tc if c.tag in ("failure", "error")]
        skipped = [c for c in tc if c.tag == "skipped"]
        msg = "; ".join((c.get("message") or c.tag) for c in bad + skipped)
        cases.append({"name": tc.get("name"), "ok": not bad and not skipped, "message": msg})
    if not cases:
        raise RtlError(f"{module} on {top}: no case ran; see {log}")
    return cases


def run_json(r, top: str, bdir: Path, module: str, env: dict, out: Path,
             tag: str | None = None) -> dict:
    """Run a harness module that writes one JSON result to out; every case must pass."""
    out.unlink(missing_ok=True)
    cases = run_module(r, top, bdir, module, env, tag=tag)
    if not all(c["ok"] for c in cases):
        raise RtlError(f"{module}: " + "; ".join(f"{c['name']}: {c['message']}" for c in cases))
    if not out.is_file():
        raise RtlError(f"{module}: no result file {out}")
    return json.loads(out.read_text())
