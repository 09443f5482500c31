"""stimuli: the sources every bench shares, so that the lane and block benches drive the lane alike.

The bench clock, the supplies and package, the reference current, por and dp_rst, the static code
lines, the logic's CMOS inputs and the far end are written here once (lane review L6), as are the
receiver's I/Q clocks and PI codes and the static sources of the tx_out block benches. The tap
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
PI_CODES = 64                 # 1.25 ps a code, 80 ps a turn
EDGE_CODES = 16               # the edge PI half a UI after the data PI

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


def pi_bits(code: int) -> tuple[list[int], int, int]:
    """Thermometer bits t0..t15 (t high: that unit on the Q side) and the sign bits of a PI code.

    Quadrant q = code // 16 and n = code % 16: the Q side carries n units in quadrants 0 and 2 and
    16 - n in 1 and 3; si is set in quadrants 1 and 2, sq in 2 and 3, so each side's sign changes
    only while that side carries no unit."""
    if not 0 <= code < PI_CODES:
        raise ValueError(f"PI code {code} outside 0..63")
    quad, n = divmod(code, 16)
    count = n if quad in (0, 2) else 16 - n
    return [1 if k < count else 0 for k in range(16)], int(quad in (1, 2)), int(quad in (2, 3))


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


def trapezoid_b(name: str, node: str, v1: float, v2: float, td: float, tr: float, pw: float,
                per: float) -> str:
    """pulse(v1 v2 td tr tr pw per) from node to ground as a B source on the time variable: the
    same waveform without a breakpoint at each corner.

    ngspice stops at every corner of a pulse and restarts with a tenth of the gap to the next
    corner, in first order. With the transmitter's clock and the receiver's I and Q that is eight
    corners every 80 ps, 5 to 15 ps apart, and most of a lane run's time points."""
    phase = f"(time-{td:.6e})-{per:.6e}*floor((time-{td:.6e})/{per:.6e})"
    corners = [(0.0, v1), (tr, v2), (tr + pw, v2), (2 * tr + pw, v1), (per, v1)]
    body = ", ".join(f"{t:.6e}, {v:.6g}" for t, v in corners)
    return f"B{name} {node} 0 V = time < {td:.6e} ? {v1:.6g} : pwl({phase}, {body})\n"


def clock_source(duty: float = CKIN_DUTY, breaks: bool = True) -> str:
    """12.5 GHz through 50 ohm per side: each source swings 400 mV pk-pk open circuit about 0.5 V, so
    the pins see 400 mVppd into the dcc's 50 ohm terminations; trapezoid edges of CKIN_TR.
    breaks=False: the same sources from trapezoid_b."""
    pw = duty * PER12 - CKIN_TR
    lo, hi = CKIN_VCM - CKIN_VPP / 2, CKIN_VCM + CKIN_VPP / 2
    if breaks:
        src = (f"Vckp ckp_s 0 pulse({lo} {hi} 0 {CKIN_TR} {CKIN_TR} {pw} {PER12})\n"
               f"Vckn ckn_s 0 pulse({hi} {lo} 0 {CKIN_TR} {CKIN_TR} {pw} {PER12})\n")
    else:
        src = (trapezoid_b("ckp", "ckp_s", lo, hi, 0.0, CKIN_TR, pw, PER12)
               + trapezoid_b("ckn", "ckn_s", hi, lo, 0.0, CKIN_TR, pw, PER12))
    return (f"\n* bench clock: 12.5 GHz, {duty*100:.1f} % duty, 400 mVppd at the pins, through 50 ohm "
            f"per side\n{src}Rckp ckp_s ckin_p 50\nRckn ckn_s ckin_n 50\n")


RX_CK_VPP = 0.40              # the receiver's I/Q: differential pk-pk at the matched pins
RX_CK_VCM_BELOW = 0.10        # the I/Q source's common mode below the receiver's vdd
RX_CK_TR = 20e-12             # I/Q trapezoid edges, 0-100 %: close to a sine's slope


def rx_clock_lines(vdd: float, phase: float, breaks: bool = True) -> str:
    """The receiver's I and Q through 50 ohm a side, 50 % duty, I's rising crossing at phase
    (mod 80 ps) of the transmitter's bench clock, Q 20 ps later. breaks=False: the same sources
    from trapezoid_b."""
    vcm = vdd - RX_CK_VCM_BELOW
    lo, hi = vcm - RX_CK_VPP / 2, vcm + RX_CK_VPP / 2
    pw = PER12 / 2 - RX_CK_TR
    out = ["* receiver's I and Q: 12.5 GHz, 400 mVppd at the pins, Q 90 degrees after I"]
    for name, delay in (("i", phase), ("q", phase + PER12 / 4)):
        d = (delay - RX_CK_TR / 2) % PER12
        if breaks:
            timing = f"{d:.5e} {RX_CK_TR} {RX_CK_TR} {pw:.5e} {PER12}"
            out += [f"Vck{name}p ck{name}p_s 0 pulse({lo:.4f} {hi:.4f} {timing})",
                    f"Vck{name}n ck{name}n_s 0 pulse({hi:.4f} {lo:.4f} {timing})"]
        else:
            out += [trapezoid_b(f"ck{name}p", f"ck{name}p_s", lo, hi, d, RX_CK_TR, pw, PER12).rstrip(),
                    trapezoid_b(f"ck{name}n", f"ck{name}n_s", hi, lo, d, RX_CK_TR, pw, PER12).rstrip()]
        out += [f"Rck{name}p ck{name}p_s ck{name}_p 50",
                f"Rck{name}n ck{name}n_s ck{name}_n 50"]
    return "\n".join(out) + "\n"


def rx_clock_ic(codes: dict, vdd: float) -> str:
    """.ic lines for the receiver's four sampler clocks at the start: the operating point with the
    dividers driven from rx_clk does not converge (gmin and source stepping fail on the toggle
    flops), but it does with those four nodes held, as a transient's .ic holds them for its
    operating point. Each is held where the PI puts it with I and Q at their sources' initial
    levels (both low)."""
    out = []
    for pi, (ck, ckb) in (("pid", ("ckd", "ckd_b")), ("pie", ("cke", "cke_b"))):
        t, si, sq = pi_bits(codes[pi])
        wq = sum(t) / 16
        level = -((1 - wq) * (-1 if si else 1) + wq * (-1 if sq else 1))
        hi = level > 0
        out.append(f"v(xrx.{ck})={vdd if hi else 0} v(xrx.{ckb})={0 if hi else vdd}")
    return ".ic " + " ".join(out) + "\n"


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


# ---- the tx_out block benches: static streams and codes, select clock held, ideal load ----
STREAM_SWING = 0.35              # ideal CML streams: high = vdd, low = vdd - 0.35 V
R_LOAD, C_LOAD = 50.0, 150e-15   # ideal far-end load per side
MAIN_CODE = 45                   # the main code of the return-loss and de-emphasis runs
STREAMS = ("main_e", "main_o", "pre_e", "pre_o", "post_e", "post_o")
TX_OUT_PORTS = ("main_e_p main_e_n main_o_p main_o_n pre_e_p pre_e_n pre_o_p pre_o_n post_e_p "
                "post_e_n post_o_p post_o_n ck12p ck12n main0 main1 main2 main3 main4 main5 pre0 "
                "pre1 pre2 pre3 post0 post1 post2 post3 post4 nb_pd nb_dac txp txn vdd vss")


def ideal_load() -> str:
    """Ideal far-end load: 50 ohm and 150 fF per side, to a supply at vdd."""
    return (f"Vfe vfe 0 {{vdd}}\nRlp txp vfe {R_LOAD}\nRln txn vfe {R_LOAD}\n"
            f"Clp txp 0 {C_LOAD}\nCln txn 0 {C_LOAD}\n")


def tap_sources(main: int, pre: int, post: int) -> str:
    return tap_lines({"main": main, "pre": pre, "post": post}, ref="0")


def stream_sources(bits: dict) -> str:
    s = ""
    for st in STREAMS:
        b = bits.get(st, 0)
        hi, lo = "{vdd}", f"{{vdd-{STREAM_SWING}}}"
        s += f"V{st}_p {st}_p 0 {hi if b else lo}\nV{st}_n {st}_n 0 {lo if b else hi}\n"
    return s


def select_sources(lv: dict, slot: str) -> str:
    """ck12p/ck12n held at the measured levels of a slot (e: ck12p high, o: ck12p low)."""
    return (f"Vck12p ck12p 0 dc {lv[slot + '_p']:.6f}\n"
            f"Vck12n ck12n 0 dc {lv[slot + '_n']:.6f}\n")
