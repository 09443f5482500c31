"""rtl/tap_presets.svh is generated from bench/stimuli.py: regenerating it must give the committed file."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_presets_svh_is_current(tmp_path):
    out = tmp_path / "tap_presets.svh"
    subprocess.run([sys.executable, str(ROOT / "rtl" / "gen_presets.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "rtl" / "tap_presets.svh").read_text(), \
        "rtl/tap_presets.svh is stale: run python3 rtl/gen_presets.py"
