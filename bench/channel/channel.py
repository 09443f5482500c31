#!/usr/bin/env python3
"""channel: the loss, S21 and pulse response of ch14, ch17 and ch14echo, from ngspice runs.

loss prints <name>_loss_db (insertion loss at 12.5 GHz between 50 ohm ports, dB) for every channel,
and plot writes doc/channel_loss.png. The benches and tests import loss_db, s21, pulse_response,
pulse_from_s21, cursors and include. A missing channel file, a failed or short run, or a missing
vector raises spice.SimError, never gives a number.

    python3 bench/channel/channel.py loss|plot
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import spice  # noqa: E402  (bench/spice.py, the shared ngspice runner)

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
NAMES = ("ch14", "ch17", "ch14echo")
F_SPEC = 12.5e9
UI = 40e-12
# ch14echo delays about 3 ns and echoes 3.2 ns after its peak: its pulse runs need 10 ns.
PULSE_TSTOP = {"ch14": 3e-9, "ch17": 3e-9, "ch14echo": 10e-9}


def path(name: str, override: Path | str | None = None) -> Path:
    """The channel's subcircuit file; raises if the name is unknown or the file is missing."""
    if override is None:
        if name not in NAMES:
            raise spice.SimError(f"unknown channel {name!r} (known: {', '.join(NAMES)})")
        p = HERE / f"{name}.sp"
    else:
        p = Path(override)
    if not p.is_file():
        raise spice.SimError(f"channel file {p} is missing")
    if f".subckt {name} in out" not in p.read_text(errors="replace"):
        raise spice.SimError(f"{p} does not define .subckt {name} in out")
    return p.resolve()


def line_delay(name: str, override: Path | str | None = None) -> float:
    """The delay of the channel's T lines in s: nearly all of its delay (its ladders keep tens of ps)."""
    import re
    return sum(float(x) for x in re.findall(r"\btd=(\S+)", path(name, override).read_text()))


def include(name: str, override: Path | str | None = None) -> str:
    return f".include {path(name, override)}\n"


def _ports(name: str) -> str:
    return (f"Rs src in 50\n"
            f"Xch in out {name}\n"
            f"Rl out 0 50\n")


def _read(raw: Path, *names: str) -> dict[str, np.ndarray]:
    data = spice.read_raw(raw)
    missing = [n for n in names if n not in data]
    if missing:
        raise spice.SimError(f"{raw}: no vector {', '.join(missing)}")
    return data


def _grid(freqs) -> tuple[float, float, int]:
    f = np.atleast_1d(np.asarray(freqs, dtype=float))
    if f.ndim != 1 or len(f) == 0 or not np.all(np.isfinite(f)) or f[0] <= 0:
        raise ValueError("frequencies must be positive and finite")
    if len(f) > 1:
        d = np.diff(f)
        if d[0] <= 0 or not np.allclose(d, d[0], rtol=1e-9, atol=0):
            raise ValueError("s21 takes a uniform, rising frequency grid (ngspice .ac lin)")
    return float(f[0]), float(f[-1]), len(f)


def s21(name: str, freqs, wd: Path | None = None, file: Path | str | None = None) -> np.ndarray:
    """Complex S21 of the channel on a uniform grid, from one ngspice .ac run. S21 = 2 v(out) /
    v(source, open circuit) with 50 ohm source and load, so a matched lossless channel has S21 = 1
    and passes the source pulse unchanged."""
    f0, f1, n = _grid(freqs)
    if n < 3:
        raise ValueError("s21 needs at least three frequencies (ngspice 45 gives one point for 'ac lin 2')")
    # ngspice steps from f0 while f <= fstop: a stop 1e-12 late keeps the last point from being lost
    # to rounding; the count and the frequencies are checked below.
    stop = f1 * (1 + 1e-12)
    deck = (f"* {name}: S21 between 50 ohm ports\n" + include(name, file) +
            "Vs src 0 dc 0 ac 1\n" + _ports(name) +
            ".control\n"
            f"ac lin {n} {f0:.15g} {stop:.15g}\n"
            "let sre = real(2*v(out))\n"
            "let sim = imag(2*v(out))\n"
            "let fr = real(frequency)\n"
            "setplot new\n"
            "let fr = ac1.fr\n"
            "let sre = ac1.sre\n"
            "let sim = ac1.sim\n"
            "setscale fr\n"
            "write s21.raw fr sre sim\n"
            ".endc\n.end\n")
    wd = Path(wd) if wd is not None else spice.workdir(f"channel/{name}_ac")
    raw = wd / "s21.raw"
    raw.unlink(missing_ok=True)
    spice.run(deck, wd, "s21")
    d = _read(raw, "fr", "sre", "sim")
    if len(d["fr"]) != n:  # also catches a grid ngspice stepped differently
        raise spice.SimError(f"{name}: .ac gave {len(d['fr'])} of {n} points")
    want = np.linspace(f0, f1, n)
    if not np.allclose(d["fr"], want, rtol=1e-6):
        raise spice.SimError(f"{name}: .ac frequencies are not the ones asked for")
    return d["sre"] + 1j * d["sim"]


def loss_db(name: str, f: float = F_SPEC, wd: Path | None = None, file: Path | str | None = None) -> float:
    """Insertion loss -20 log10 |S21| in dB at one frequency, from an ngspice .ac run."""
    s = s21(name, [f - 1e6, f, f + 1e6], wd=wd, file=file)   # ngspice gives one point for 'ac lin 2'
    loss = float(-20 * np.log10(np.abs(s[1])))
    if not np.isfinite(loss):
        raise spice.SimError(f"{name}: loss at {f:g} Hz is not a number")
    return loss


def source_pulse(t: np.ndarray, ui: float = UI, tr: float = 2e-12, t0: float = 20e-12) -> np.ndarray:
    """The trapezoid source: 0 to 1 V in tr from t0, 50 % width one UI."""
    return np.interp(t, [t0, t0 + tr, t0 + ui, t0 + ui + tr], [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def source_spectrum(f: np.ndarray, ui: float = UI, tr: float = 2e-12, t0: float = 20e-12) -> np.ndarray:
    """Fourier transform of source_pulse: a UI rectangle convolved with a tr box, centred at t0 + (tr + ui)/2."""
    f = np.asarray(f, dtype=float)
    return ui * np.sinc(f * ui) * np.sinc(f * tr) * np.exp(-2j * np.pi * f * (t0 + (tr + ui) / 2))


def pulse_response(name: str, ui: float = UI, tr: float = 2e-12, t0: float = 20e-12, tstop: float = 3e-9,
                   tstep: float = 0.5e-12, wd: Path | None = None,
                   file: Path | str | None = None) -> tuple[np.ndarray, np.ndarray]:
    """Transient response of the channel to one UI pulse: (t, 2 v(out)) from ngspice, for a
    trapezoid of 1 V open-circuit from a 50 ohm source.

    The time step is capped at tstep (the lane's order of step); the run must reach tstop.
    """
    if not (0 < tr <= ui):
        raise ValueError("the rise time must be positive and at most one UI")
    pwl = " ".join(f"{x:.6g} {y:g}" for x, y in
                   ((0, 0), (t0, 0), (t0 + tr, 1), (t0 + ui, 1), (t0 + ui + tr, 0)))
    deck = (f"* {name}: one-UI pulse response\n" + include(name, file) +
            f"Vs src 0 pwl({pwl})\n" + _ports(name) +
            ".control\n"
            f"tran {tstep:.6g} {tstop:.6g} 0 {tstep:.6g}\n"
            "let p = 2*v(out)\n"
            "write pulse.raw p\n"
            ".endc\n.end\n")
    wd = Path(wd) if wd is not None else spice.workdir(f"channel/{name}_pulse")
    raw = wd / "pulse.raw"
    raw.unlink(missing_ok=True)
    spice.run(deck, wd, "pulse")
    d = _read(raw, "time", "p")
    spice.require_end(d["time"], tstop, f"{name} pulse response")
    return d["time"], d["p"]


def pulse_from_s21(f: np.ndarray, s: np.ndarray, ui: float = UI, tr: float = 2e-12, t0: float = 20e-12,
                   dt: float = 0.25e-12) -> tuple[np.ndarray, np.ndarray]:
    """Pulse response by inverse FFT of S21 x the source spectrum.

    f must be the grid df, 2 df, ... (an .ac lin from df); scikit-rf (Network.extrapolate_to_dc)
    adds the DC point, and numpy's irfft gives the response.
    The period 1/df must hold the whole response; zero padding to dt gives the fine time grid.
    """
    import skrf

    f = np.asarray(f, dtype=float)
    df = f[0]
    if len(f) < 2 or not np.allclose(np.diff(f), df, rtol=1e-9) or not np.allclose(f, df * np.arange(1, len(f) + 1)):
        raise ValueError("pulse_from_s21 needs the grid df, 2 df, ... n df")
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=np.asarray(s).reshape(-1, 1, 1), z0=50)
    net = net.extrapolate_to_dc(kind="linear")
    fd = net.frequency.f
    if len(fd) != len(f) + 1 or not np.allclose(fd[1:], f) or fd[0] != 0:
        raise spice.SimError("scikit-rf changed the frequency grid while adding DC")
    h = net.s[:, 0, 0]
    spec = h * source_spectrum(fd, ui, tr, t0)
    n = int(round(1.0 / (df * dt)))
    p = np.fft.irfft(spec, n) * n * df
    t = np.arange(n) * (1.0 / (df * n))
    return t, p


def cursors(t: np.ndarray, p: np.ndarray, ui: float = UI, pre: int = 1, post: int = 4) -> dict:
    """Peak (time, value) and the cursors at the peak time plus k UI, k = -pre .. post."""
    i = int(np.argmax(p))
    # parabolic refinement of the peak between samples
    if 0 < i < len(p) - 1:
        y0, y1, y2 = p[i - 1], p[i], p[i + 1]
        den = y0 - 2 * y1 + y2
        off = 0.5 * (y0 - y2) / den if den != 0 else 0.0
        tp = t[i] + off * (t[i + 1] - t[i - 1]) / 2
    else:
        tp = t[i]
    cur = {k: float(np.interp(tp + k * ui, t, p)) for k in range(-pre, post + 1)}
    return {"t_peak": float(tp), "peak": cur[0], "c": cur}


# --------------------------------------------------------------------------- plot and figures
def plot(out: Path = ROOT / "doc" / "channel_loss.png") -> Path:
    """doc/channel_loss.png: |S21| of every channel, their pulse responses and ch14echo's echo, all
    from ngspice runs."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sys.path.insert(0, str(HERE))
    import gen   # the echo as the header and the test measure it

    colours = dict(zip(NAMES, ("C0", "C3", "C2")))
    if set(colours) != set(NAMES):
        raise ValueError("plot has no colour for every channel")
    f = np.linspace(25e6, 30e9, 1200)   # 25 MHz steps: a dozen a ripple period of ch14echo
    fig, (a1, a2, a3) = plt.subplots(1, 3, figsize=(12.0, 3.4), dpi=90)
    for name, col in colours.items():
        s = s21(name, f)
        il12 = loss_db(name, F_SPEC)
        a1.plot(f / 1e9, 20 * np.log10(np.abs(s)), col, lw=1.0, label=f"{name}: {il12:.2f} dB at 12.5 GHz")
        t, p = pulse_response(name, tstop=PULSE_TSTOP[name])
        c = cursors(t, p)
        a2.plot((t - c["t_peak"]) / UI, p * 1e3, col, lw=1.2, label=f"{name}: peak {c['peak'] * 1e3:.0f} mV")
        if name == "ch14echo":
            e = gen.echo(t, p)
            a3.plot((t - e["t_peak"]) * 1e9, p / e["peak"] * 100, col, lw=1.0)
            a3.annotate(f"echo {e['size'] * 100:+.2f} % at {e['delay'] * 1e9:.2f} ns",
                        (e["delay"] * 1e9, (e["size"] + e["tail"]) * 100), (3.8, -4.0), fontsize=7,
                        arrowprops=dict(arrowstyle="->", lw=0.6))
    a1.axvline(F_SPEC / 1e9, color="k", lw=0.6, ls=":")
    a1.axhline(-14, color="k", lw=0.6, ls="--")
    a1.set_xlabel("frequency (GHz)")
    a1.set_ylabel("|S21| (dB)")
    a1.set_title("insertion loss, packages included", fontsize=9)
    a1.legend(fontsize=7, loc="lower left")
    a1.grid(alpha=0.3)
    a2.set_xlabel("time from the peak (UI = 40 ps)")
    a2.set_ylabel("2 v(out) (mV), 1 V source pulse")
    a2.set_xlim(-3, 10)
    a2.set_title("one-UI pulse response", fontsize=9)
    a2.legend(fontsize=7)
    a2.grid(alpha=0.3)
    a3.set_xlim(-1, 6.5)
    a3.set_ylim(-6, 6)
    a3.set_xlabel("time from the peak (ns)")
    a3.set_ylabel("% of the peak")
    a3.set_title("ch14echo: connector echo", fontsize=9)
    a3.grid(alpha=0.3)
    fig.text(0.01, 0.01, "ngspice .ac and .tran of " + ", ".join(f"{n}.sp" for n in NAMES)
             + " between 50 ohm ports (python3 bench/channel/channel.py plot)", fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


def main(argv: list[str]) -> int:
    what = argv[0] if argv else "loss"
    if what == "loss":
        for name in NAMES:
            spice.figure(f"{name}_loss_db", loss_db(name, F_SPEC), "{:.3f}")
        return 0
    if what == "plot":
        print(f"wrote {plot()}")
        return 0
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
