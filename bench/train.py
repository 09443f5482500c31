"""train: the logic trains the lane on the peak-distortion model (architecture, Model: Training).

train() runs tx_logic in Icarus under cocotb, in the lane's clock model tests/rtl/lane_tb.sv, and
returns the codes it ends with and the first words the fold sends in MISSION. The model answers
each score request with round(10 * max(score, 0)) clamped to 12 bits, and dcc_up with its
comparator after the filter's delay. dcc_loop() runs the RTL duty loop alone on a table of dcc_up
per code. A run that fails raises TrainError and never returns made-up codes; ERROR with its error
code is a result of training.

    python3 bench/train.py MODEL.json OUTDIR [--words N]
"""
from __future__ import annotations

import argparse
import json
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
SIM_WALL_S = 600          # a simulator run longer than this is killed (and fails)


class TrainError(RuntimeError):
    pass


def _runner():
    sys.path[:0] = [p for p in (str(TBDIR), str(ROOT), str(ROOT / "bench")) if p not in sys.path]
    from cocotb_tools.runner import get_runner
    r = get_runner("icarus")
    # every simulator run under a wall-clock limit: a hang ends as a failure, never as a wait
    r._get_sim_cmd_prefix = lambda: ["timeout", "-s", "KILL", str(SIM_WALL_S)]
    return r


def build(top: str, wd: Path):
    """Compile the RTL with one top (an RTL module or a harness in tests/rtl) into wd/top."""
    r = _runner()
    srcs = [RTL / s for s in RTL_SOURCES] + [TBDIR / s for s in TB_SOURCES.get(top, [])]
    for s in srcs:
        if not s.is_file():
            raise TrainError(f"missing source {s}")
    bdir = Path(wd) / top
    bdir.mkdir(parents=True, exist_ok=True)
    try:
        r.build(sources=srcs, includes=[RTL], hdl_toplevel=top, build_dir=bdir, always=True,
                timescale=("1ps", "1ps"), log_file=bdir / "build.log")
    except (RuntimeError, SystemExit) as e:
        raise TrainError(f"build of {top} failed ({e}); see {bdir / 'build.log'}") from None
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
            raise TrainError(f"{module} on {top}: simulator failed ({e}); see {log}") from None
    if not xml.is_file():
        raise TrainError(f"{module} on {top}: no results file; see {log}")
    cases = []
    for tc in ET.parse(xml).getroot().iter("testcase"):
        bad = [c for c in tc if c.tag in ("failure", "error")]
        skipped = [c for c in tc if c.tag == "skipped"]
        msg = "; ".join((c.get("message") or c.tag) for c in bad + skipped)
        cases.append({"name": tc.get("name"), "ok": not bad and not skipped, "message": msg})
    if not cases:
        raise TrainError(f"{module} on {top}: no case ran; see {log}")
    return cases


def _one(r, top, bdir, module, env, out: Path) -> dict:
    cases = run_module(r, top, bdir, module, env)
    if not all(c["ok"] for c in cases):
        raise TrainError(f"{module}: " + "; ".join(f"{c['name']}: {c['message']}" for c in cases))
    if not out.is_file():
        raise TrainError(f"{module}: no result file {out}")
    return json.loads(out.read_text())


def train(model_path, wd, words: int = 10) -> dict:
    """Train on the model at model_path (pdm.Model.save's JSON); work in wd. Returns main, pre,
    post, dcc, state, error_code, scores, dcc_trace, dcc_locked, dcc_sat and words16."""
    model_path = Path(model_path).resolve()
    if not model_path.is_file():
        raise TrainError(f"no model file {model_path}")
    if words < 0:
        raise TrainError("words must be >= 0")
    wd = Path(wd).resolve()
    r, bdir = build("lane_tb", wd)
    out = bdir / "train.json"
    out.unlink(missing_ok=True)
    env = {"SPRTX_MODEL": str(model_path), "SPRTX_WORDS": str(words), "SPRTX_OUT": str(out)}
    res = _one(r, "lane_tb", bdir, "tb_train", env, out)
    keys = {"main", "pre", "post", "dcc", "state", "error_code", "scores", "dcc_trace",
            "dcc_locked", "dcc_sat", "words16"}
    if set(res) != keys:
        raise TrainError(f"tb_train result keys {sorted(res)}")
    return res


def dcc_loop(up_table, wd, start: int = 0, delay_words: int = 0, wait_words: int | None = None,
             lock_n: int = 4) -> dict:
    """The RTL duty loop alone on a table of dcc_up per signed code (up_table[c + 64]).

    dcc_up follows the code delay_words word-clock cycles after each change (the filter's delay);
    the loop waits wait_words cycles after each step (default 3 * delay_words + 2: the RTL's
    register is set to >= 3 tau by the sequencer's caller). Returns code, locked, sat and trace."""
    table = [int(u) for u in up_table]
    if len(table) != 128 or any(u not in (0, 1) for u in table):
        raise TrainError("up_table: 128 entries of 0 or 1, index code + 64")
    if not -64 <= start <= 63 or delay_words < 0:
        raise TrainError("start in -64..63, delay_words >= 0")
    if wait_words is None:
        wait_words = 3 * delay_words + 2
    wd = Path(wd).resolve()
    r, bdir = build("dcc_loop", wd)
    out = bdir / "dcc_run.json"
    out.unlink(missing_ok=True)
    cfg = bdir / "dcc_cfg.json"
    cfg.write_text(json.dumps({"up_table": table, "start": start, "delay_words": delay_words,
                               "wait_words": wait_words, "lock_n": lock_n}))
    res = _one(r, "dcc_loop", bdir, "tb_dccrun", {"SPRTX_DCC_CFG": str(cfg), "SPRTX_OUT": str(out)},
               out)
    if set(res) != {"code", "locked", "sat", "trace"}:
        raise TrainError(f"tb_dccrun result keys {sorted(res)}")
    return res


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("model")
    ap.add_argument("outdir")
    ap.add_argument("--words", type=int, default=10)
    a = ap.parse_args()
    res = train(a.model, a.outdir, words=a.words)
    Path(a.outdir, "train_result.json").write_text(json.dumps(res, indent=1))
    for k in ("state", "error_code", "main", "pre", "post", "dcc", "dcc_locked", "dcc_sat"):
        print(f"{k} = {res[k]}")
    print(f"scores = {len(res['scores'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
