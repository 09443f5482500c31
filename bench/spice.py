"""spice: the corner header, the leaf cells and ngspice runs that fail loudly, for every bench.

The header is $SIGNOFF_HEADER under signoff, else built from the locked limits for the corner named
on the command line or in $SPRTX_CORNER (tt by default), with the same .param lines signoff writes.
The cells are $SIGNOFF_NETLIST under signoff, else every cells/*.sp. A non-zero exit, an ngspice
error, an abort or a missing or short waveform raises SimError, never gives a number, and so does an
.ac run whose reference port misses its known answer. Each run is one ngspice thread; parallelism
comes from running benches side by side.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7/models/osdi/bsimcmg.osdi"
LIMITS = ROOT / "signoff/sprtx.limits.toml"
CROSSED = ROOT / "bench/crossed_corners.toml"    # crossed corners, by hand only (make crossed)
MODEL = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Newton's tolerances of the lane's and the timing bench's transients: a time point's iterations stop
# once every node agrees within 0.5 % or 1 mV and every branch current within 0.5 % or 10 nA
# (ngspice's defaults: 0.1 %, 1 uV, 1 pA). On the lane with the receiver, 23 to 28 % fewer iterations
# at the same time points, every figure within 0.18 mV, 0.002 UI and 0.23 % of the default run at tt,
# ss, ff and ss_rc (trial runs on the decks of 98cb197, 2026-12-22). Not on rx_clk's 64-code run: there
# the phase table moved 0.42 ps at ss, and the receiver's training took another data code from it.
NEWTON = ".option reltol=5e-3 vntol=1e-3 abstol=1e-8\n"

# ngspice prints these on a run that must not give a figure.
FATAL = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix"
    r"|no such vector|cannot recover|unknown subckt|could not find",
    re.IGNORECASE | re.MULTILINE,
)


class SimError(RuntimeError):
    """A simulation that did not give a trustworthy result."""


def corner_name() -> str:
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("SPRTX_CORNER") or "tt"


def corner_params(name: str | None = None, **over) -> dict:
    """The locked corner: process, vdd, temp and params, with overrides (wire=2, ...).

    By hand only (not under signoff), a name that is not a locked corner may name a crossed corner of
    bench/crossed_corners.toml (`make crossed`): the params of the locked corner it is `like`, with
    its own process, vdd, temp and params in their place.
    """
    name = name or corner_name()
    limits = tomllib.loads(LIMITS.read_text())
    for c in limits["corner"]:
        if c["name"] == name:
            p = {"process": c["process"], "vdd": c["vdd"], "temp": c["temp"], **c["params"]}
            break
    else:
        p = _crossed_corner(name, limits)
    if os.environ.get("SIGNOFF_HEADER"):
        # signoff's own values win (an `at` may have changed wire or wire_out).
        for k in list(p):
            v = os.environ.get(f"SIGNOFF_{k.upper()}")
            if v not in (None, "", "none"):
                p[k] = v if k == "process" else float(v)
    p.update(over)
    return p


def _crossed_corner(name: str, limits: dict) -> dict:
    """A crossed corner of CROSSED (by hand only); else the locked limits' own refusal."""
    under_signoff = any(os.environ.get(k) for k in ("SIGNOFF_HEADER", "SIGNOFF_CORNER"))
    table = tomllib.loads(CROSSED.read_text())["corner"] if CROSSED.exists() else []
    for c in table:
        if c["name"] == name and not under_signoff:
            base = [b for b in limits["corner"] if b["name"] == c["like"]]
            if len(base) != 1:
                raise SimError(f"crossed corner {name!r}: `like` names no locked corner")
            p = {"process": c["process"], "vdd": c["vdd"], "temp": c["temp"],
                 **base[0]["params"], **c["params"]}
            if p["process"] not in MODEL:
                raise SimError(f"crossed corner {name!r}: no model for process {p['process']!r}")
            return p
    raise SimError(f"corner {name!r} is not in the locked limits")


def load_overrides(wire: float | None, wire_out: float | None) -> dict:
    """The by-hand --wire/--wire-out of a bench as corner overrides: --wire sets wire and, unless
    --wire-out is given, wire_out too."""
    over = {}
    if wire is not None:
        over["wire"] = wire
        over["wire_out"] = wire if wire_out is None else wire_out
    elif wire_out is not None:
        over["wire_out"] = wire_out
    return over


def header(name: str | None = None, **over) -> str:
    """The corner header: signoff's when it runs us (unless overridden), else built alike."""
    hdr = os.environ.get("SIGNOFF_HEADER")
    if hdr and not over:
        return Path(hdr).read_text()
    p = corner_params(name, **over)
    lines = [f"* corner {name or corner_name()}",
             f".include {PDK_ROOT}/asap7/models/ngspice/{MODEL[p['process']]}",
             ".option seed=1",
             f".temp {p['temp']}",
             f".param vdd={p['vdd']}"]
    for k in ("rfac", "cfac", "wire", "wire_out", "cnet", "cdfin", "cgfin", "sigvt"):
        lines.append(f".param {k}={p[k]}")
    return "\n".join(lines) + "\n"


def at_temp(hdr: str, temp: float) -> str:
    """The corner header with its junction temperature replaced: the same die, process, supply and
    passives at another temperature."""
    out, n = re.subn(r"^\s*\.temp\s+\S+\s*$", f".temp {temp:g}", hdr, flags=re.MULTILINE | re.IGNORECASE)
    if n != 1:
        raise SimError(f"corner header has {n} .temp lines, not one")
    return out


def param(hdr: str, name: str) -> float:
    m = re.search(rf"^\s*\.param\s+{name}\s*=\s*([-+0-9.eE]+)", hdr, re.MULTILINE | re.IGNORECASE)
    if not m:
        raise SimError(f"corner header has no .param {name}")
    return float(m.group(1))


def cells() -> str:
    """The leaf cells: signoff's netlist when it runs us, else cells/*.sp."""
    net = os.environ.get("SIGNOFF_NETLIST")
    if net:
        return Path(net).read_text()
    return "".join((f.read_text() + "\n") for f in sorted((ROOT / "cells").glob("*.sp")))


def levels(*names: str) -> str:
    """The levels above the leaves (lane/NAME.sp), as .include lines."""
    return "".join(f".include {ROOT / 'lane' / (n + '.sp')}\n" for n in names)


def level_text(name: str) -> str:
    """A level above the leaves (lane/NAME.sp) as text, for a deck that rewrites it."""
    return (ROOT / "lane" / f"{name}.sp").read_text() + "\n"


def need_cells(net: str, names, what: str = "") -> None:
    """Every named cell is a .subckt of the leaf netlist, or SimError (saying what cannot run)."""
    have = {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", net,
                                                     re.MULTILINE | re.IGNORECASE)}
    missing = [n for n in names if n not in have]
    if missing:
        raise SimError(f"the leaf netlist lacks {', '.join(missing)}"
                       + (f": {what} cannot run" if what else ""))


def workdir(sub: str) -> Path:
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "runs")
    d = base / sub
    d.mkdir(parents=True, exist_ok=True)
    return d


# ngspice runs at once in one bench: signoff runs up to eight benches side by side, so a bench whose
# thread pools are wider still waits here (architecture, Simulation cost)
RUNS_AT_ONCE = threading.BoundedSemaphore(2)


def run(deck: str, wd: Path, name: str = "run", timeout: int = 7200) -> str:
    """Run one deck in batch mode in wd (at most two at once in a bench); return its log text or
    raise SimError."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    init = f"set num_threads=1\nset ngbehavior=hsa\nosdi {OSDI}\n"
    si = wd / ".spiceinit"
    if not si.exists() or si.read_text() != init:
        # written whole and renamed, so that a run starting beside it never reads half a file
        tmp = wd / f".spiceinit.{os.getpid()}.{threading.get_ident()}"   # a name per thread
        tmp.write_text(init)
        tmp.replace(si)
    (wd / f"{name}.sp").write_text(deck)
    # the files the deck writes go first: a run that writes nothing is never read from an earlier one
    for m in re.finditer(r"^\s*(?:write|wrdata|wrnodev)\s+(\S+)", deck, re.MULTILINE | re.IGNORECASE):
        (wd / m.group(1)).unlink(missing_ok=True)
    log = wd / f"{name}.log"
    try:
        with RUNS_AT_ONCE:
            p = subprocess.run(["ngspice", "-b", "-o", str(log), f"{name}.sp"], cwd=wd,
                               stdin=subprocess.DEVNULL, capture_output=True, text=True,
                               timeout=timeout, env={**os.environ, "HOME": str(wd)})
    except subprocess.TimeoutExpired as e:
        raise SimError(f"{name}: ngspice ran past {timeout} s") from e
    text = log.read_text(errors="replace") if log.exists() else ""
    text += p.stdout + p.stderr
    if p.returncode != 0:
        raise SimError(f"{name}: ngspice exit {p.returncode}\n{text[-3000:]}")
    bad = [m.group(0) for m in FATAL.finditer(text)
           if "warning" not in text[max(0, m.start() - 60):m.start()].lower()]
    if bad:
        raise SimError(f"{name}: ngspice reported {bad[:3]}\n{text[-3000:]}")
    return text


# ngspice's operating-point search with gmin and source stepping but without its transient operating
# point (optran's last resort, which can run for tens of minutes before it fails on a large deck)
NO_OPTRAN = "optran 1 1 1 0 0 0"
# source stepping alone (nodesets, held=True)
SOURCE_STEPPING = "optran 1 0 1 0 0 0"


def op_values(deck: str, nodes, wd: Path, name: str = "op") -> dict[str, float]:
    """The operating point of a deck body (no .control, no .end) at the named nodes, {node: volts}.
    The wrdata file must hold one row of (scale, value) pairs, all finite, or SimError."""
    nodes = list(nodes)
    out = Path(wd) / f"{name}.txt"
    run(deck + f".control\nop\nwrdata {name}.txt "
        + " ".join(f"v({n})" for n in nodes) + "\n.endc\n.end\n", wd, name)
    try:
        a = np.loadtxt(out, ndmin=2)
    except (OSError, ValueError) as e:
        raise SimError(f"{out}: no operating point written ({e})") from e
    if a.shape != (1, 2 * len(nodes)) or not np.all(np.isfinite(a)):
        raise SimError(f"{out}: garbled, shape {a.shape} for {len(nodes)} nodes")
    return {n: float(a[0, 2 * i + 1]) for i, n in enumerate(nodes)}


def nodesets(deck: str, wd: Path, name: str = "op", held: bool = False) -> str:
    """The DC operating point of a transient deck, as .nodeset lines to start its transient from.

    ngspice's own cold-start search inside .tran (gmin and source stepping, then a pseudo-transient)
    fails on the lane's large decks; a separate .op finds the point and wrnodev writes it out. First
    KLU with gmin and source stepping but without ngspice's transient operating point (optran): on
    the lane at ff that last resort ran 18 minutes before failing, where KLU alone fails in under a
    minute; then the default solver with a larger gmin and the whole search. Either way the point is
    the circuit's own DC solution. A deck with latches can have more than one: at ss source stepping
    alone put the transmitter's serializer in another state than this search (0.66 V on a flop), and
    the lane's eye 0.9 mV lower, so it goes first only on the receiver's held deck (held=True), where
    gmin stepping failed before source stepping found the same point (48 CPU-s against 11 at tt).
    """
    body = deck[:deck.index(".tran")]
    ns = Path(wd) / f"{name}.ns"
    # a deck with .ic lines: ngspice holds those nodes for a transient's operating point only, so the
    # point comes from a transient of one step
    point = "tran 1p 1p\n" if re.search(r"^\.ic\s", body, re.M | re.I) else "op\n"
    tries = ((".option klu\n", NO_OPTRAN + "\n"), (".option gmin=1e-10\n", ""))
    if held:
        tries = ((".option klu\n", SOURCE_STEPPING + "\n"),) + tries
    for k, (opt, ctl) in enumerate(tries):
        try:
            # the op command, not a .op card with run: in batch mode ngspice also ran the card's
            # analysis before the control section's run, so every point was found twice
            run(body + opt + f".control\n{ctl}{point}wrnodev {name}.ns\n.endc\n.end\n", wd, name)
            break
        except SimError:
            if k == len(tries) - 1:
                raise
    if not ns.exists():
        raise SimError(f"{name}: no node voltages written")
    lines = [ln.replace(".ic ", ".nodeset ", 1) for ln in ns.read_text().splitlines()
             if ln.startswith(".ic ")]
    if any(ln.rsplit("=", 1)[-1].strip().lower() in ("nan", "-nan") for ln in lines):
        raise SimError(f"{name}: the operating point holds nan (the search failed)")
    if len(lines) < 100:
        raise SimError(f"{name}: only {len(lines)} node voltages")
    return "\n".join(lines) + "\n"


def read_wrdata(out: Path, shape: tuple, missing: str) -> np.ndarray:
    """A wrdata table that must exist, parse, have this shape and hold only finite numbers."""
    if not out.exists():
        raise SimError(missing)
    try:
        a = np.loadtxt(out, ndmin=2)
    except ValueError as e:
        raise SimError(f"{out}: unparsed ({e})") from e
    if a.shape != shape or not np.all(np.isfinite(a)):
        raise SimError(f"{out}: garbled, shape {a.shape} where {shape} was written")
    return a


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Read an ngspice raw file (binary or ascii, real data) into {name: array}."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimError(f"{path}: no waveform file")
    data = path.read_bytes()
    names: list[str] = []
    nvars = npts = 0
    pos = 0
    while True:
        nl = data.index(b"\n", pos)
        line = data[pos:nl].decode("latin-1")
        pos = nl + 1
        key = line.split(":")[0].strip().lower()
        if key == "no. variables":
            nvars = int(line.split(":")[1])
        elif key == "no. points":
            npts = int(line.split(":")[1])
        elif key == "flags" and "complex" in line:
            raise SimError(f"{path}: complex data is read elsewhere")
        elif key == "variables":
            for _ in range(nvars):
                nl = data.index(b"\n", pos)
                names.append(data[pos:nl].decode("latin-1").split()[1].lower())
                pos = nl + 1
        elif key == "binary":
            n = (len(data) - pos) // (8 * nvars)
            arr = np.frombuffer(data, dtype="<f8", count=n * nvars, offset=pos)
            arr = arr.reshape(n, nvars)
            break
        elif key == "values":
            vals = data[pos:].decode("latin-1").split()
            rows = []
            i = 0
            while i + nvars < len(vals) + 1 and len(rows) < npts:
                rows.append([float(v) for v in vals[i + 1:i + 1 + nvars]])
                i += 1 + nvars
            arr = np.array(rows)
            break
    if nvars == 0 or arr.shape[0] < 2:
        raise SimError(f"{path}: empty waveform")
    if npts and arr.shape[0] < npts:
        raise SimError(f"{path}: truncated waveform ({arr.shape[0]} of {npts} points)")
    out = {n: arr[:, i].copy() for i, n in enumerate(names)}
    if not np.all(np.isfinite(arr)):
        raise SimError(f"{path}: NaN or inf in the waveform")
    return out


def require_end(t: np.ndarray, tstop: float, what: str = "transient") -> None:
    """A run that stopped short of its end time fails (ngspice can abort with exit 0)."""
    if len(t) < 2 or t[-1] < tstop * (1 - 1e-6):
        raise SimError(f"{what}: stopped at {t[-1] if len(t) else 0:.4g} s, short of {tstop:.4g} s")
    if np.any(np.diff(t) < 0):
        raise SimError(f"{what}: time base runs backwards")


def figure(name: str, value: float, fmt: str = "{:.6g}") -> None:
    """Print one figure as signoff reads it; a non-finite value is a failure, not a number."""
    if value is None or not np.isfinite(value):
        raise SimError(f"figure {name} is not a number ({value})")
    print(f"{name} = " + fmt.format(value), flush=True)


def print_figures(figs: list, bench: str) -> bool:
    """Every figure, or none where one is not a number."""
    bad = [k for k, v, _ in figs if not np.isfinite(v)]
    if bad:
        print(f"{bench}: FAIL: not a number: {', '.join(bad)}", file=sys.stderr)
        return False
    for k, v, fm in figs:
        figure(k, v, fm)
    return True


# the return-loss reference port, per side: R7's known answer, 10.2 dB
R_REF, C_REF = 57.5, 300e-15


def check_reference(f: np.ndarray, z_ref: np.ndarray) -> None:
    """The reference port, de-embedded as the pad is, must read its closed form."""
    z_exact = 2 / (1 / R_REF + 2j * np.pi * f * C_REF)
    got = measure.return_loss_db(f, z_ref)
    want = measure.return_loss_db(f, z_exact)
    if abs(got - want) > 0.02 or abs(want - 10.2) > 0.1:
        raise SimError(f"return-loss reference reads {got:.3f} dB against {want:.3f} dB "
                       "(R7's known answer 10.2 dB): the de-embedding is wrong")


def cpu_s() -> float:
    """CPU-seconds of this process and of every child it has waited for (ngspice, Icarus)."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


class Phases:
    """CPU- and wall-seconds of a bench's phases, one line each to stderr as each ends, and the
    table at the end (notes/history.md, Simulation cost)."""

    def __init__(self, bench: str):
        import time
        self._time = time.monotonic
        self.bench = bench
        self.rows: list[tuple[str, float, float]] = []
        self._cpu, self._wall = cpu_s(), self._time()

    def lap(self, name: str) -> None:
        cpu, wall = cpu_s(), self._time()
        self.rows.append((name, cpu - self._cpu, wall - self._wall))
        self._cpu, self._wall = cpu, wall
        print(f"{self.bench}: cpu: {name}: {self.rows[-1][1]:.1f} CPU-s, {self.rows[-1][2]:.1f} s",
              file=sys.stderr, flush=True)

    def report(self) -> None:
        total = sum(r[1] for r in self.rows)
        print(f"{self.bench}: cpu: total {total:.1f} CPU-s, "
              f"{sum(r[2] for r in self.rows):.1f} s wall", file=sys.stderr, flush=True)


RUSAGE = {"timepoints": "Transient timepoints", "accepted": "Accepted timepoints",
          "rejected": "Rejected timepoints", "equations": "Circuit Equations",
          "iterations": "Transient iterations", "tran_s": "Transient analysis time"}


def rusage(log: str) -> dict[str, float]:
    """ngspice's `rusage all` of a transient, from its log: time points (all, accepted, rejected),
    the circuit's equations, Newton iterations and the analysis time; a missing line raises."""
    out = {}
    for k, label in RUSAGE.items():
        m = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)", log, re.M)
        if not m:
            raise SimError(f"rusage: no '{label}' in the log")
        out[k] = float(m[-1])
    return out


def device_count(deck: str) -> dict[str, int]:
    """Devices of a deck once flat, by first letter (N: transistors, R, C, L, V, ...): every
    .subckt's own lines, each X instance expanded, the .include'd levels read."""
    def text_of(d: str) -> str:
        out = []
        for ln in d.splitlines():
            m = re.match(r"\.include\s+(\S+)", ln, re.I)
            if m and Path(m.group(1)).suffix == ".sp" and Path(m.group(1)).is_file():
                out.append(text_of(Path(m.group(1)).read_text()))
            else:
                out.append(ln)
        return "\n".join(out)
    lines = []
    for ln in text_of(deck).splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    subs: dict[str, list[str]] = {}
    top: list[str] = []
    cur = None
    for ln in lines:
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            cur = s.split()[1].lower()
            subs[cur] = []
        elif low.startswith(".ends"):
            cur = None
        elif s and s[0].isalpha():
            (subs[cur] if cur else top).append(s)
    memo: dict[str, dict[str, int]] = {}

    def count(body: list[str]) -> dict[str, int]:
        n: dict[str, int] = {}
        for s in body:
            k = s[0].upper()
            if k == "X":
                toks = [t for t in s.split() if "=" not in t]
                sub = next((t.lower() for t in reversed(toks) if t.lower() in subs), None)
                if sub is None:
                    raise SimError(f"device_count: no .subckt for {toks[0]}")
                if sub not in memo:
                    memo[sub] = count(subs[sub])
                for kk, v in memo[sub].items():
                    n[kk] = n.get(kk, 0) + v
            else:
                n[k] = n.get(k, 0) + 1
        return n
    return count(top)
