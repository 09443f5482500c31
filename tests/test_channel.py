"""The sprtx channel (bench/channel): its loss, its pulse response against the FFT of its S21, the
echo channel's echo and ripple, and failures that must raise. Every figure here comes from an ngspice
run of ch14.sp, ch17.sp or ch14echo.sp.

Tolerances, stated once:
  loss at 12.5 GHz    ch14 and ch14echo 14.1 .. 14.3 dB (the specification's 14 dB with its margin),
                      ch17 17.1 .. 17.3 dB
  pulse vs FFT        peak time within 0.5 ps; the peak, the cursors at -1 .. +4 UI from it and the
                      whole waveform within 0.5 % of the peak (ngspice transient with a 0.5 ps step
                      against the inverse FFT of an .ac to 100 GHz: 100 MHz steps and 4 ns for ch14
                      and ch17, 50 MHz steps and 10 ns for ch14echo, whose echo comes 3.2 ns late)
  causal              the FFT's response before the T lines' delay is under 0.1 % of the peak
  echo (ch14echo)     the largest echo 2 .. 4 ns after the main peak and 1 .. 5 % of it, and within
                      0.05 % of the peak and 5 ps of the header's figures
  ripple (ch14echo)   within 0.01 dB of the header's figures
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
import gen  # noqa: E402
import spice  # noqa: E402

ECHO = "ch14echo"
SMOOTH = tuple(n for n in channel.NAMES if n != ECHO)   # the channels whose loss rises monotonically
LOSS_RANGE = {"ch14": (14.1, 14.3), "ch17": (17.1, 17.3), ECHO: (14.1, 14.3)}
PULSE_TOL = 0.005        # of the peak
PEAK_T_TOL = 0.5e-12     # s
CAUSAL_TOL = 0.001       # of the peak
FMAX, TSTEP = 100e9, 0.5e-12
GRID = {"ch14": (100e6, 4e-9), "ch17": (100e6, 4e-9), ECHO: (50e6, 10e-9)}   # .ac step (FFT period 1/df), tstop
ECHO_SIZE = (0.01, 0.05)     # of the peak
ECHO_DELAY = (2e-9, 4e-9)    # s after the peak
ECHO_SIZE_TOL, ECHO_DELAY_TOL, RIPPLE_TOL = 0.0005, 5e-12, 0.01


@pytest.fixture(scope="module")
def pulse(tmp_path_factory):
    """The ngspice pulse response of a channel, run once per module."""
    runs = {}

    def get(name):
        if name not in runs:
            runs[name] = channel.pulse_response(name, tstep=TSTEP, tstop=GRID[name][1],
                                                wd=tmp_path_factory.mktemp(f"{name}_tran"))
        return runs[name]
    return get


def header(name: str, pattern: str) -> tuple[float, ...]:
    m = re.search(pattern, channel.path(name).read_text(), flags=re.S)
    assert m, f"{name}: no header line matching {pattern!r}"
    return tuple(float(x) for x in m.groups())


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


@pytest.mark.parametrize("name", SMOOTH)
def test_loss_monotonic(name, tmp_path):
    f = np.linspace(50e6, 25e9, 500)
    il = -20 * np.log10(np.abs(channel.s21(name, f, wd=tmp_path)))
    assert np.all(np.isfinite(il))
    assert np.all(np.diff(il) > 0), f"{name}: loss falls at {f[1:][np.diff(il) <= 0][:5] / 1e9} GHz"
    assert il[0] < 1.0, f"{name}: {il[0]:.2f} dB at 50 MHz"


def test_echo_loss_ripple_as_stated(tmp_path):
    f = gen.ripple_grid()
    il = -20 * np.log10(np.abs(channel.s21(ECHO, f, wd=tmp_path)))
    assert np.all(np.isfinite(il))
    worst, window, at_spec = header(ECHO, r"Ripple: ([+-][\d.]+) dB worst .*? over (\d+) MHz.*?at 12\.5 GHz ([+-][\d.]+) dB")
    r = gen.ripple(f, il, int(round(window * 1e6 / gen.RIPPLE_DF)))
    assert abs(r["worst"] - worst) <= RIPPLE_TOL, f"{ECHO}: ripple {r['worst']:+.3f} dB, header {worst:+.3f} dB"
    assert abs(r["at_spec"] - at_spec) <= RIPPLE_TOL, f"{ECHO}: {r['at_spec']:+.3f} dB at 12.5 GHz, header {at_spec:+.3f}"


def test_echo(pulse):
    t, p = pulse(ECHO)
    e = gen.echo(t, p)
    assert ECHO_DELAY[0] <= e["delay"] <= ECHO_DELAY[1], f"{ECHO}: largest echo {e['delay'] * 1e9:.3f} ns after the peak"
    assert ECHO_SIZE[0] <= abs(e["size"]) <= ECHO_SIZE[1], f"{ECHO}: echo {e['size'] * 100:+.2f} % of the peak"
    raw = float(np.interp(e["t_peak"] + e["delay"], t, p)) / e["peak"]   # without taking the tail out
    assert ECHO_SIZE[0] <= abs(raw) <= ECHO_SIZE[1], f"{ECHO}: response {raw * 100:+.2f} % of the peak at the echo"
    size, delay = header(ECHO, r"Echo: ([+-][\d.]+) % of the main peak .*?, ([\d.]+) ns after it")
    assert abs(e["size"] - size / 100) <= ECHO_SIZE_TOL, f"{ECHO}: echo {e['size'] * 100:+.2f} %, header {size:+.2f} %"
    assert abs(e["delay"] - delay * 1e-9) <= ECHO_DELAY_TOL, f"{ECHO}: echo at {e['delay'] * 1e9:.3f} ns, header {delay} ns"


@pytest.mark.parametrize("name", channel.NAMES)
def test_pulse_response_matches_fft_of_s21(name, pulse, tmp_path):
    t, p = pulse(name)
    df = GRID[name][0]
    f = np.arange(1, int(round(FMAX / df)) + 1) * df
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
