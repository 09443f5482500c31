"""The sprtx channel (bench/channel): its loss, its pulse response against the FFT of its S21, and
failures that must raise. Every figure here comes from an ngspice run of ch14.sp or ch17.sp.

Tolerances, stated once:
  loss at 12.5 GHz    ch14 14.1 .. 14.3 dB (the specification's 14 dB with its margin), ch17 17.1 .. 17.3 dB
  pulse vs FFT        peak time within 0.5 ps; the peak, the cursors at -1 .. +4 UI from it and the
                      whole waveform within 0.5 % of the peak (ngspice transient with a 0.5 ps step
                      against the inverse FFT of an .ac from 100 MHz to 100 GHz in 100 MHz steps)
  causal              the FFT's response before the T lines' delay is under 0.1 % of the peak
"""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "channel"))
import channel  # noqa: E402
import spice  # noqa: E402

LOSS_RANGE = {"ch14": (14.1, 14.3), "ch17": (17.1, 17.3)}
PULSE_TOL = 0.005        # of the peak
PEAK_T_TOL = 0.5e-12     # s
CAUSAL_TOL = 0.001       # of the peak
DF, FMAX = 100e6, 100e9  # .ac grid for the FFT: a 10 ns period, 100 GHz
TSTEP, TSTOP = 0.5e-12, 4e-9


def test_files_match_their_generator():
    p = subprocess.run([sys.executable, str(ROOT / "bench/channel/gen.py"), "--check"],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout + p.stderr


@pytest.mark.parametrize("name", channel.NAMES)
def test_loss_at_12g5(name, tmp_path):
    loss = channel.loss_db(name, 12.5e9, wd=tmp_path)
    lo, hi = LOSS_RANGE[name]
    assert lo <= loss <= hi, f"{name}: {loss:.3f} dB at 12.5 GHz"
    assert loss >= 14.0


@pytest.mark.parametrize("name", channel.NAMES)
def test_loss_monotonic(name, tmp_path):
    f = np.linspace(50e6, 25e9, 500)
    il = -20 * np.log10(np.abs(channel.s21(name, f, wd=tmp_path)))
    assert np.all(np.isfinite(il))
    assert np.all(np.diff(il) > 0), f"{name}: loss falls at {f[1:][np.diff(il) <= 0][:5] / 1e9} GHz"
    assert il[0] < 1.0, f"{name}: {il[0]:.2f} dB at 50 MHz"


@pytest.mark.parametrize("name", channel.NAMES)
def test_pulse_response_matches_fft_of_s21(name, tmp_path):
    t, p = channel.pulse_response(name, tstep=TSTEP, tstop=TSTOP, wd=tmp_path / "tran")
    f = np.arange(1, int(round(FMAX / DF)) + 1) * DF
    s = channel.s21(name, f, wd=tmp_path / "ac")
    tf, pf = channel.pulse_from_s21(f, s)
    a, b = channel.cursors(t, p), channel.cursors(tf, pf)
    assert b["peak"] > 0.1, f"{name}: FFT peak {b['peak']:.3f} of a 1 V pulse"
    assert abs(a["t_peak"] - b["t_peak"]) <= PEAK_T_TOL, (a["t_peak"], b["t_peak"])
    for k in a["c"]:
        err = abs(a["c"][k] - b["c"][k]) / b["peak"]
        assert err <= PULSE_TOL, f"{name}: cursor {k:+d} differs by {err * 100:.2f} % of the peak"
    whole = np.max(np.abs(p - np.interp(t, tf, pf))) / b["peak"]
    assert whole <= PULSE_TOL, f"{name}: waveforms differ by {whole * 100:.2f} % of the peak"
    td = sum(float(x) for x in re.findall(r"\btd=(\S+)", channel.path(name).read_text()))
    assert td > 0.5e-9, f"{name}: T lines carry {td * 1e12:.0f} ps"
    early = np.max(np.abs(pf[tf < 20e-12 + td])) / b["peak"]
    assert early <= CAUSAL_TOL, f"{name}: {early * 100:.3f} % of the peak before the line's delay"
    assert np.max(np.abs(p[t < 20e-12 + td])) <= 1e-9 * b["peak"]   # the transient: nothing before the delay


def test_missing_channel_raises(tmp_path):
    with pytest.raises(spice.SimError):
        channel.loss_db("ch14", file=tmp_path / "ch14.sp", wd=tmp_path)
    with pytest.raises(spice.SimError):
        channel.pulse_response("ch14", file=tmp_path / "ch14.sp", wd=tmp_path)
    with pytest.raises(spice.SimError):
        channel.loss_db("ch99", wd=tmp_path)


def test_broken_channel_run_raises(tmp_path):
    text = channel.path("ch14").read_text()
    # a copy without the shunt-arm subcircuit: ngspice cannot expand the channel
    cut = re.sub(r"\.subckt ch14_py a\n.*?\.ends ch14_py\n", "", text, flags=re.S)
    assert cut != text
    broken = tmp_path / "ch14.sp"
    broken.write_text(cut)
    with pytest.raises(spice.SimError):
        channel.loss_db("ch14", file=broken, wd=tmp_path / "ac")
    with pytest.raises(spice.SimError):
        channel.pulse_response("ch14", file=broken, wd=tmp_path / "tran")
    # a copy cut short in the middle of the top level
    short = tmp_path / "short.sp"
    short.write_text(text[: text.index(".ends ch14\n")])
    with pytest.raises(spice.SimError):
        channel.loss_db("ch14", file=short, wd=tmp_path / "ac2")
