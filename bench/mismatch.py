"""mismatch: each device's threshold shift over fixed seeds, written into a bench's netlist.

Every transistor of the named cells gets the BSIM-CMG instance parameter delvtrand = sigvt x z /
sqrt(nfin), with sigvt the locked corner parameter (the deck's header carries it) and z a standard
normal drawn from the seed and the device's hierarchical path. A device line that is not understood
(no nfin, a continuation that cannot be joined) raises MismatchError, never a nominal device.

    text = mismatch.apply(netlist, seed, cells=("dcc", "dcc_dac"), prefix="")
"""
from __future__ import annotations

import re
import zlib

import numpy as np


class MismatchError(RuntimeError):
    """A netlist that the mismatch rewrite cannot handle."""


def _join(text: str) -> list[str]:
    """Lines with '+' continuations joined and comments after '$' kept apart."""
    out: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+"):
            if not out:
                raise MismatchError("continuation line with nothing before it")
            out[-1] = out[-1].rstrip() + " " + ln[1:].strip()
        else:
            out.append(ln)
    return out


def z_of(seed: int, path: str) -> float:
    """A standard normal fixed by the seed and the device's hierarchical path (lower case)."""
    key = zlib.crc32(path.lower().encode())
    return float(np.random.default_rng([int(seed), key]).standard_normal())


def _split_deck(lines: list[str]):
    """(subckts {name: (header, body lines)}, top lines in order with subckt blocks removed)."""
    subs: dict[str, tuple[str, list[str]]] = {}
    top: list[str] = []
    cur = None
    for ln in lines:
        s = ln.strip().lower()
        if s.startswith(".subckt"):
            if cur is not None:
                raise MismatchError("nested .subckt")
            name = ln.split()[1].lower()
            cur = (name, ln, [])
        elif s.startswith(".ends"):
            if cur is None:
                raise MismatchError(".ends without .subckt")
            subs[cur[0]] = (cur[1], cur[2])
            cur = None
        elif cur is not None:
            cur[2].append(ln)
        else:
            top.append(ln)
    if cur is not None:
        raise MismatchError(f".subckt {cur[0]} has no .ends")
    return subs, top


def _inst_subckt(ln: str, subs) -> tuple[int, str] | None:
    """For an X line: (index of the subckt name token, its name), skipping params (k=v)."""
    toks = ln.split("$")[0].split()
    names = [i for i, t in enumerate(toks[1:], 1) if "=" not in t and t.lower() in subs]
    if not names:
        raise MismatchError(f"instance of an unknown subcircuit: {ln.strip()}")
    # the subcircuit name is the last token before the parameters
    plain = [i for i, t in enumerate(toks) if "=" not in t and not t.lower().startswith("params:")]
    i = plain[-1]
    if toks[i].lower() not in subs:
        raise MismatchError(f"cannot read the subcircuit of: {ln.strip()}")
    return i, toks[i].lower()


_NFIN = re.compile(r"\bnfin\s*=\s*(\{[^}]*\}|\S+)", re.IGNORECASE)


def _device(ln: str, seed: int, path: str) -> str:
    code, _, comment = ln.partition("$")
    m = _NFIN.search(code)
    if not m:
        raise MismatchError(f"device without nfin at {path}: {ln.strip()}")
    if re.search(r"\bdelvtrand\s*=", code, re.IGNORECASE):
        raise MismatchError(f"device already carries delvtrand at {path}")
    nfin = m.group(1).strip("{}")
    z = z_of(seed, path)
    new = code.rstrip() + f" delvtrand={{sigvt*({z:.6f})/sqrt({nfin})}}"
    return new + ("   $" + comment if comment else "")


def apply(netlist: str, seed: int, cells, prefix: str | dict = "") -> str:
    """The netlist with every device of `cells` (and only those) given its own delvtrand.

    netlist is the whole deck body (cells, levels and top lines). The same device in two decks of a
    bench gets the same z when its path is the same, so a DC deck and a transient deck of one seed
    see the same circuit. prefix: a string put before every top-level instance's name in the paths,
    or a dict {top-level instance name: its path} (other instances keep their own name), e.g.
    {"xcmp": "xf.xcmp"} for a dcc_cmp placed alone that sits at xf.xcmp in the clock front.
    A .subckt holds one set of values, so every subcircuit instance on a path to a mismatched
    device becomes its own copy, NAME__path; cells not named keep their one definition."""
    cells = {c.lower() for c in cells}
    lines = _join(netlist)
    subs, top = _split_deck(lines)
    missing = cells - set(subs)
    if missing:
        raise MismatchError(f"cells not in the netlist: {sorted(missing)}")

    # which subcircuits hold a mismatched device somewhere below them
    memo: dict[str, bool] = {}

    def holds(name: str) -> bool:
        if name not in memo:
            memo[name] = False
            body = subs[name][1]
            memo[name] = name in cells or any(
                holds(_inst_subckt(b, subs)[1]) for b in body if b[:1].lower() == "x")
        return memo[name]

    copies: list[str] = []
    count = [0]

    def expand(name: str, path: str) -> str:
        """Write a copy of subckt `name` for the instance at `path`; return the copy's name."""
        header, body = subs[name]
        cname = f"{name}__{re.sub(r'[^a-z0-9_]', '_', path.lower())}"
        htoks = header.split()
        htoks[1] = cname
        out = [" ".join(htoks)]
        for b in body:
            head = b[:1].lower()
            if head == "n" and name in cells:
                out.append(_device(b, seed, path + "." + b.split()[0].lower()))
                count[0] += 1
            elif head == "x":
                i, sub = _inst_subckt(b, subs)
                if holds(sub):
                    toks = b.split("$")[0].split()
                    toks[i] = expand(sub, path + "." + toks[0].lower())
                    out.append(" ".join(toks))
                else:
                    out.append(b)
            else:
                out.append(b)
        out.append(f".ends {cname}")
        copies.append("\n".join(out))
        return cname

    new_top: list[str] = []
    for ln in top:
        head = ln[:1].lower()
        if head == "x":
            i, sub = _inst_subckt(ln, subs)
            if holds(sub):
                toks = ln.split("$")[0].split()
                name = toks[0].lower()
                path = prefix.get(name, name) if isinstance(prefix, dict) else prefix + name
                toks[i] = expand(sub, path)
                ln = " ".join(toks)
        elif head == "n" and ln.strip():
            pass  # top-level devices belong to the bench, not to a listed cell
        new_top.append(ln)
    if count[0] == 0:
        raise MismatchError(f"no device of {sorted(cells)} is instantiated in the deck")
    # the original definitions stay (unmismatched cells and any unused ones); copies go first
    orig = []
    for name, (header, body) in subs.items():
        orig.append("\n".join([header, *body, f".ends {name}"]))
    # keep the deck's first line (the title) first
    return "\n".join([new_top[0], *copies, *orig, *new_top[1:]]) + "\n"


def count_devices(text: str) -> int:
    """Devices carrying delvtrand in a rewritten netlist (for the bench's own check)."""
    return len(re.findall(r"delvtrand=", text, re.IGNORECASE))
