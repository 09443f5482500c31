"""rtl: the logic's cocotb cases on Icarus, every top built from rtl/ (a command bench with no corners).

Prints one line a case, then tests = N and failures = M. Every case checks itself within a bounded
number of cycles and a wall-clock limit a simulator run. A build that fails or a module that cannot
run exits non-zero, since a case that did not run is never a pass. Works in $SIGNOFF_DIR under
signoff, else in build/rtl.

    python3 bench/rtl.py [--only MODULE]
"""
from __future__ import annotations

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rtlsim  # noqa: E402

# (top, cocotb module): the RTL modules alone, then tx_logic in the lane's clock model and
# rx_logic in the receiver's
SUITES = [
    ("tx_fold", "tb_fold"),
    ("prbs_tb", "tb_prbs"),
    ("dcc_loop", "tb_dcc"),
    ("tap_search", "tb_tap"),
    ("lane_tb", "tb_lane"),
    ("rx_unfold", "tb_unfold"),
    ("bbpd", "tb_bbpd"),
    ("pi_code", "tb_pi_code"),
    ("rx_tb", "tb_rx"),
]


def main() -> int:
    ap = argparse.ArgumentParser(description="the logic's cocotb cases")
    ap.add_argument("--only", help="one cocotb module (while working)")
    a = ap.parse_args()
    wd = Path(os.environ.get("SIGNOFF_DIR") or rtlsim.ROOT / "build" / "rtl").resolve()
    wd.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    try:
        ver = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()[0]
    except (OSError, IndexError):
        print("rtl: iverilog not found", file=sys.stderr)
        return 1
    print(f"rtl: {ver}")
    tests = failures = 0
    for top, mod in SUITES:
        if a.only and mod != a.only:
            continue
        try:
            r, bdir = rtlsim.build(top, wd)
            cases = rtlsim.run_module(r, top, bdir, mod)
        except rtlsim.RtlError as e:
            print(f"rtl: {e}", file=sys.stderr)
            print(f"ERROR {mod}: could not run")
            return 1
        for c in cases:
            tests += 1
            failures += 0 if c["ok"] else 1
            print(f"{'PASS' if c['ok'] else 'FAIL'} {mod}.{c['name']}"
                  + ("" if c["ok"] else f": {c['message'].splitlines()[0] if c['message'] else ''}"))
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"rtl: {time.time() - t0:.1f} s wall, {ru.ru_utime + ru.ru_stime:.1f} s CPU in simulators")
    print(f"tests = {tests}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
