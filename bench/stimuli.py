"""stimuli: the sources every bench shares, so that the lane and block benches drive the lane alike.

The bench clock, the supplies and package, the reference current, por and dp_rst, the static code
lines, the logic's CMOS inputs and the far end are written here once (lane review L6). The tap
search's preset table lives here too: rtl/gen_presets.py generates the RTL's table from it, so the
logic, the model and the benches score and run the same presets.
"""
from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "channel"))

UI = 40e-12                   # 25 Gb/s
PER12 = 80e-12                # ck12 period (12.5 GHz)
WORD16 = 16 * UI              # one ck1g56 period, 640 ps
CKIN_DUTY = 0.45              # the bench's clock duty: the specification's 45 % input
CKIN_VCM = 0.50               # bench clock common mode at the source
CKIN_VPP = 0.40               # differential pk-pk at the matched pins (400 mVppd)
CKIN_TR = 25e-12              # trapezoid edges 0-100 %, close to a sine's slope at the crossing
# Every bench but the start-up bench begins at the DC operating point, where each nb already sits at
# its final value, so por can fall at POR_END. From a cold supply the nb_rt loop at ss with R -15 %
# needs 13.9 ns to come within 1 %, so the system holds por POR_FROM_ZERO after power-up; 48 ps past
# 16 ns puts por's fall 35-45 ps before a ckd rising edge at every corner, clear of cml_div2's race.
POR_END = 0.40e-9             # por high until then, released for good (design review R1)
POR_FROM_ZERO = 16.048e-9     # power-up por width from a cold supply (bench/unit/startup.py)
DPRST_END = 0.90e-9           # dp_rst released after the clocks run
LAUNCH_PS = 120               # ck1g56 rising to d, inside the 16:8 stage's window (cells/README.md)
IREF = 100e-6                 # the bench's reference current
VTERM = 0.70                  # far-end termination supply
CODEBITS = {"main": 6, "pre": 4, "post": 5}
DCC_BITS = 7
UNIT_MA = {"main": 0.16, "pre": 0.12, "post": 0.12}   # tail DAC units (architecture, Leaf blocks)

# ---- the tap search's preset table: constant total tail current ----
# Every entry draws about the nominal's 10.48 mA (main 43 x 0.16 + (pre 5 + post 25) x 0.12 mA):
# pre and post take their share and main gets the rest, rounded to its 0.16 mA unit (so the totals
# agree within 0.08 mA). The grid spans post 16..31 (4.3 to 9.9 dB of post de-emphasis at main 45,
# the driver bench's range) and pre 0..7.
TOTAL_UNITS = 43 * 16 + (5 + 25) * 12          # in 10 uA: 1048 = 10.48 mA
PRE_GRID = (0, 3, 5, 7)
POST_GRID = (16, 19, 22, 25, 28, 31)


def _preset(pre: int, post: int) -> dict:
    main = round((TOTAL_UNITS - 12 * (pre + post)) / 16)
    return {"main": main, "pre": pre, "post": post}


PRESETS = [_preset(pre, post) for post in POST_GRID for pre in PRE_GRID]
NOMINAL_INDEX = PRESETS.index({"main": 43, "pre": 5, "post": 25})
NOMINAL = PRESETS[NOMINAL_INDEX]


def total_ma(p: dict) -> float:
    return sum(p[k] * UNIT_MA[k] for k in CODEBITS)


# ---- codes ----
def bits_to_code(value: int, n: int) -> list[int]:
    """Bits b0..b(n-1) of an unsigned code."""
    if not 0 <= value < (1 << n):
        raise ValueError(f"code {value} does not fit {n} bits")
    return [(value >> i) & 1 for i in range(n)]


def dcc_bits(code: int) -> list[int]:
    """c0..c6 of a signed duty code in -64..63, two's complement (higher code: higher duty)."""
    if not -64 <= code <= 63:
        raise ValueError(f"dcc code {code} out of -64..63")
    return bits_to_code(code & 0x7F, DCC_BITS)


def static(node: str, level: int, ref: str = "vss") -> str:
    """A static CMOS code line from the register block: 0 or vdd on die vss (or on `ref`)."""
    return f"V{node} {node} {ref} {{vdd*{level}}}\n" if level else f"V{node} {node} {ref} 0\n"


def tap_lines(p: dict, ref: str = "vss") -> str:
    return "".join(static(f"{tap}{i}", b, ref) for tap, n in CODEBITS.items()
                   for i, b in enumerate(bits_to_code(p[tap], n)))


def dcc_lines(code: int) -> str:
    return "".join(static(f"dcc{i}", b) for i, b in enumerate(dcc_bits(code)))


def code_lines(p: dict, dcc: int) -> str:
    return tap_lines(p) + dcc_lines(dcc)


# ---- supplies, reference, clock, resets ----
def supplies(vdd: float) -> str:
    """Die rails through the package and bump, and the reference current from the bench."""
    return f"""
* package and bump, 0.3 nH + 0.1 ohm per rail
Vsup vdd_b 0 {vdd}
Lpv vdd_b vdd_p 0.3n
Rpv vdd_p vdd 0.1
Lps 0 vss_p 0.3n
Rps vss_p vss 0.1
* reference current from the bench's own supply
Vref vref_b 0 {vdd}
Iref vref_b iref {IREF}
"""


def ideal_supplies(vdd: float) -> str:
    """Ideal rails (no package) for block benches, and the reference current."""
    return f"""
* ideal supply (package and decap left out)
Vsup vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vdd}
Iref vref iref {IREF}
"""


def clock_source(duty: float = CKIN_DUTY) -> str:
    """12.5 GHz through 50 ohm per side: each source swings 400 mV pk-pk open circuit about 0.5 V, so
    the pins see 400 mVppd into the dcc's 50 ohm terminations; trapezoid edges of CKIN_TR."""
    pw = duty * PER12 - CKIN_TR
    lo, hi = CKIN_VCM - CKIN_VPP / 2, CKIN_VCM + CKIN_VPP / 2
    return f"""
* bench clock: 12.5 GHz, {duty*100:.1f} % duty, 400 mVppd at the pins, through 50 ohm per side
Vckp ckp_s 0 pulse({lo} {hi} 0 {CKIN_TR} {CKIN_TR} {pw} {PER12})
Vckn ckn_s 0 pulse({hi} {lo} 0 {CKIN_TR} {CKIN_TR} {pw} {PER12})
Rckp ckp_s ckin_p 50
Rckn ckn_s ckin_n 50
"""


def clk_front(name: str = "Xck", nb: str = "nb_ck", vdd: str = "vdd", vss: str = "vss",
              params: str = "") -> str:
    """The clock front's instance line, ports as lane/clk_front.sp and lane/tx_lane.sp wire them:
    bench clock in, dcc code, bias, select clock ck12p/ck12n, retimer clock ckr_p/ckr_n, divider
    clock ckd_p/ckd_n, dcc_up."""
    tail = f" {params}" if params else ""
    return (f"{name} ckin_p ckin_n dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 {nb} ck12p ck12n ckr_p ckr_n"
            f" ckd_p ckd_n dcc_up {vdd} {vss} clk_front{tail}\n")


def por_source(vdd: float, end: float = POR_END) -> str:
    return f"Vpor por vss pwl(0 {vdd} {end:.4e} {vdd} {end + 10e-12:.4e} 0)\n"


def dprst_source(vdd: float, end: float = DPRST_END) -> str:
    return f"Vdprst dp_rst vss pwl(0 {vdd} {end:.4e} {vdd} {end + 10e-12:.4e} 0)\n"


def pwl_logic(name: str, node: str, times, levels, vdd: float, tr: float = 10e-12) -> str:
    """A CMOS input from the logic: a PWL source on die vss, low until its first launch, edges of tr."""
    pts = [(0.0, 0.0)]
    cur = 0
    for t, lv in zip(times, levels):
        if lv != cur:
            pts.append((t, cur * vdd))
            pts.append((t + tr, lv * vdd))
            cur = lv
    body = " ".join(f"{t:.4e} {v:.4g}" for t, v in pts)
    return f"V{name} {node} vss pwl({body})\n"


def far_end(channel_name: str) -> str:
    """The channel on each side, then the far end: 150 fF of pad and ESD and 50 ohm per side to
    0.70 V (ideal: the far end is the retimer's, not this die's, so no rfac or cfac)."""
    import channel
    return f"""
* channel, one per side, then the far end: 150 fF of pad and ESD, 50 ohm per side to {VTERM} V
{channel.include(channel_name).strip()}
Xchp txp rxp {channel_name}
Xchn txn rxn {channel_name}
Cfp rxp 0 150f
Cfn rxn 0 150f
Vterm vterm 0 {VTERM}
Rfp rxp vterm 50
Rfn rxn vterm 50
"""
