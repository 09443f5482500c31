"""train: the logic trains the lane on the peak-distortion model (architecture, Model: Training).

train() runs tx_logic in Icarus under cocotb, in the lane's clock model tests/rtl/lane_tb.sv, and
returns the codes it ends with and the first words the fold sends in MISSION. The model answers
each score request with round(10 * max(score, 0)) clamped to 12 bits, and dcc_up with its
comparator after the filter's delay. A run that fails raises TrainError and never returns made-up
codes; ERROR with its error code is a result of training.

    python3 bench/train.py MODEL.json OUTDIR [--words N]
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rtlsim  # noqa: E402

# a run that fails, in the runner or in the harness
TrainError = rtlsim.RtlError


def train(model_path, wd, words: int = 10) -> dict:
    """Train on the model at model_path (pdm.Model.save's JSON); work in wd. Returns main, pre,
    post, dcc, state, error_code, scores, dcc_trace, dcc_locked, dcc_sat and words16."""
    model_path = Path(model_path).resolve()
    if not model_path.is_file():
        raise TrainError(f"no model file {model_path}")
    if words < 0:
        raise TrainError("words must be >= 0")
    wd = Path(wd).resolve()
    r, bdir = rtlsim.build("lane_tb", wd)
    out = bdir / "train.json"
    env = {"SPRTX_MODEL": str(model_path), "SPRTX_WORDS": str(words), "SPRTX_OUT": str(out)}
    res = rtlsim.run_json(r, "lane_tb", bdir, "tb_train", env, out)
    keys = {"main", "pre", "post", "dcc", "state", "error_code", "scores", "dcc_trace",
            "dcc_locked", "dcc_sat", "words16"}
    if set(res) != keys:
        raise TrainError(f"tb_train result keys {sorted(res)}")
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
