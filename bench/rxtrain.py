"""rxtrain: the receiver's logic training and tracking on the receiver's model, for cdr_lock and cdr_slips.

train_rx() runs rx_logic in Icarus under cocotb from power-up to MISSION or ERROR, and cdr_rows()
gives lock_failures and slips, which the lane bench prints as cdr_lock_failures and cdr_slips. The
rows' 48 cases run in Verilator, while training stays in Icarus because its one case takes less time
than Verilator's build. The harness reads the logic only where no edge races it, so both simulators
give the same cases. It answers the logic from model/rx.py with the noise budget of 0.3 ps rms
random jitter and 1 mV rms noise at the samplers. A run that fails raises TrainError, while ERROR
with its error code is a result of training.

    python3 bench/rxtrain.py RX_MODEL.json OUTDIR
"""
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rtlsim  # noqa: E402
import spice  # noqa: E402

TrainError = rtlsim.RtlError

T = 80e-12                     # the PI's turn, 64 codes
SIGMA_RJ = 0.3e-12             # model/pdm.py's noise budget
SIGMA_N = 1e-3
STARTS = 16                    # starting phases, T / 16 (4 codes) apart
LOCK_PPM = (0.0, 200.0, -200.0)
TRACK_PPM = (200.0, -200.0)    # from the model's own phase
TRACK_BITS = 100000
S_CDR, S_OFFSET, S_MISSION = 2, 3, 4
# words each state may take in the rows' cases: RESET and the CTLE search, CDR to its own lock (it
# took 384 to 768 words on the crossing-time stand-in), the offset scan (30 offsets of 65 words at
# most, then the final lock)
BRING_UP_WORDS = 600
LOCK_WORDS = 2048
SCAN_WORDS = 2400
# training waits for the logic's own time-outs: 32 scores of up to 1023 words, CDR's 8192, the scan
TRAIN_WORDS = 64 + 32 * (1023 + 8) + 8192 + SCAN_WORDS + 200


def _model_file(rx_model, wd: Path) -> Path:
    """The receiver's model as a file the simulator's Python can load.

    An RxModel is saved into wd/model first. pdm's file format resamples the pulses to 1 ps, so the
    file's scores may differ from the object's by a few uV."""
    if isinstance(rx_model, (str, os.PathLike)):
        p = Path(rx_model).resolve()
        if not p.is_file():
            raise TrainError(f"no receiver model file {p}")
        return p
    if not (hasattr(rx_model, "save") and hasattr(rx_model, "tx")):
        raise TrainError(f"rx_model: {type(rx_model).__name__} is neither an RxModel nor a path")
    codes = set(getattr(rx_model.ctle, "codes", []))
    if codes != set(range(32)):
        raise TrainError(f"rx_model: the CTLE table holds codes {sorted(codes)}, not 0..31")
    d = wd / "model"
    d.mkdir(parents=True, exist_ok=True)
    rx_model.tx.save(d / "model.json")
    rx_model.save(d / "rx.json", tx_model="model.json")
    return d / "rx.json"


def _run(rx_model, wd, seed: int, cases: list, tag: str, simulator: str) -> dict:
    # rx_logic in tests/rtl/rx_tb.sv; tests/rtl/tb_rxtrain.py answers each score request with the
    # CTLE code's score, round(10 * max(score, 0)) clamped to 12 bits, and q, e each ck1g56_rx
    # cycle from Stream.decide on PRBS7 at the PI codes rx_logic drives, three cycles later (the
    # deserializer's share of the loop's latency). The model's instants carry the lane's fixed I/Q
    # phase.
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    model = _model_file(rx_model, wd)
    r, bdir = rtlsim.build("rx_tb", wd, simulator)
    out = bdir / f"{tag}.json"
    cfg = bdir / f"{tag}_cfg.json"
    cfg.write_text(json.dumps({"model": str(model), "seed": int(seed), "rj_s": SIGMA_RJ,
                               "noise_v": SIGMA_N, "out": str(out), "cases": cases}))
    # pytest's assertion rewriting of every module imported (numpy, scipy) costs seconds a run
    env = {"SPRTX_RXTRAIN_CFG": str(cfg), "COCOTB_REWRITE_ASSERTION_FILES": "tb_rxtrain.py"}
    res = rtlsim.run_json(r, "rx_tb", bdir, "tb_rxtrain", env, out, tag=tag)
    if len(res.get("cases", [])) != len(cases):
        raise TrainError(f"tb_rxtrain: {len(res.get('cases', []))} results for {len(cases)} cases")
    return res


def train_rx(rx_model, wd, seed: int = 1) -> dict:
    """rx_logic from power-up on the model at 0 ppm from the model's own phase, to MISSION or
    ERROR."""
    cpu0 = spice.cpu_s()
    case = {"name": "train", "ppm": 0.0, "phase_s": 0.0, "stages": [[S_MISSION, TRAIN_WORDS]],
            "track_bits": 0, "trace": True}
    c = _run(rx_model, wd, seed, [case], "train", "icarus")["cases"][0]
    if c["state"] not in ("MISSION", "ERROR"):
        raise TrainError(f"training undecided: {c['fault']}")
    if c.get("pi_faults"):
        raise TrainError(f"training: PI outputs broke their rules: {c['pi_faults']}")
    return {"state": c["state"], "error_code": c["error_code"], "ctle": c["ctle"],
            "data_code": c["data_code"], "edge_code": c["edge_code"], "offset": c["offset"],
            "chk_locked": bool(c["chk_locked"]), "chk_errors": c["chk_errors"], "words": c["words"],
            "scores": c["scores"], "data_trace": c["trace"], "cpu_s": spice.cpu_s() - cpu0}


def _row_cases() -> list:
    """The lock cases; those from the model's own phase at +-200 ppm go on to track."""
    stages = [[S_CDR, BRING_UP_WORDS], [S_OFFSET, LOCK_WORDS], [S_MISSION, SCAN_WORDS]]
    return [{"name": f"{ppm:+.0f} ppm phase {4 * k}", "ppm": ppm, "phase_s": k * T / STARTS,
             "stages": stages, "track_bits": TRACK_BITS if k == 0 and ppm in TRACK_PPM else 0,
             "trace": False}
            for ppm in LOCK_PPM for k in range(STARTS)]


def cdr_rows(rx_model, wd, seed: int = 1) -> dict:
    """The rows cdr_lock and cdr_slips on the model, one simulator run.

    cdr_lock: rx_logic from power-up at 0, +200 and -200 ppm from 16 starting phases: the model's
    receiver clock moved T / 16 (4 PI codes) a phase from its own, the logic's reset codes kept. A
    case fails unless it reaches CDR, its own lock (OFFSET) and MISSION each within its bound, with
    the checker locked and no error 8 words into MISSION. lock_failures counts the failed cases.
    cdr_slips: the cases from the model's own phase at +200 and at -200 ppm go on for 100000 bits in
    MISSION: changes of the decided bit's index against the UI (slips) plus bit errors (the model's
    count against the sent PRBS7 or the checker's, the larger). A case that never tracks, or whose
    checker drops lock, counts at least 1."""
    cpu0 = spice.cpu_s()
    cases = _row_cases()
    res = _run(rx_model, wd, seed, cases, "cdr", "verilator")["cases"]
    misses = [f"{c['name']}: {c['fault']}" for c in res if c["fault"]]
    slips = 0
    lines = []
    for case, c in zip(cases, res):
        if not case["track_bits"]:
            continue
        t = c.get("track")
        if t is None:
            slips += 1
            lines.append(f"{c['name']}: {c['fault'] or 'no tracking'} (counted 1)")
            continue
        n = t["slips"] + max(t["bit_errors"], t["chk_errors"])
        if n == 0 and t["unlocked_words"]:
            n = 1
        slips += n
        lines.append(f"{c['name']}: {t['bits']} bits, {t['slips']} slips, {t['bit_errors']} bit "
                     f"errors, checker {t['chk_errors']} errors and {t['unlocked_words']} words "
                     f"unlocked, offset {c['offset']}")
    words = [c["words"]["OFFSET"] for c in res if not c["fault"]]
    details = {"lock_cases": len(res), "lock_misses": misses,
               "lock_words": [min(words), max(words)] if words else None,
               "track": lines,
               "cases": [{k: v for k, v in c.items() if k != "scores"} for c in res],
               "cpu_s": spice.cpu_s() - cpu0}
    return {"lock_failures": len(misses), "slips": slips, "details": details}


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("rx_model")
    ap.add_argument("outdir")
    a = ap.parse_args()
    out = Path(a.outdir)
    tr = train_rx(a.rx_model, out / "train")
    rows = cdr_rows(a.rx_model, out / "cdr")
    (out / "rxtrain_result.json").write_text(json.dumps({"train": tr, "rows": rows}, indent=1))
    for k in ("state", "error_code", "ctle", "data_code", "edge_code", "offset", "chk_locked",
              "chk_errors"):
        print(f"{k} = {tr[k]}")
    print(f"train_cpu_s = {tr['cpu_s']:.1f}")
    print(f"lock_failures = {rows['lock_failures']}")
    print(f"lock_words = {rows['details']['lock_words']}")
    print(f"slips = {rows['slips']}")
    for m in rows["details"]["lock_misses"]:
        print(f"  miss: {m}")
    for line in rows["details"]["track"]:
        print(f"  {line}")
    print(f"rows_cpu_s = {rows['details']['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
