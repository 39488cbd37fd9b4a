"""Bench parts around the lane: sources, codes, the far end and the word source."""

import os
import pathlib

from . import prbs
from .spice import SimulationError, corner

UI = 100e-12
CLOCK_PERIOD = 4 * UI
WORD_PERIOD = 32 * UI
FAR_END_COUPLING = "10n"
SLICER_BAND = 0.02

# reset values of the ffe registers, chosen for the project's channel
FFE_PRE = 1
FFE_POST = 10


def conditions(corner_name):
    """vdd, vddl and temperature of a corner, from signoff's variables where it runs the bench."""
    c = corner(corner_name)
    vdd = float(os.environ.get("SIGNOFF_VDD", c["vdd"]))
    vddl = float(os.environ.get("SIGNOFF_VDDL", c.get("params", {}).get("vddl", 1.2)))
    return vdd, vddl


def supplies(vdd=None, vddl=None, ramp=None):
    """Both supplies through a small source resistance into a bypass capacitor, steady or
    ramping up from zero over a given time.

    An ideal source straight on vddl stalled the time step as 32 flip-flops switched
    together; the resistance and bypass are what a real supply has anyway."""
    if ramp is None:
        sources = "vvdd vddsource 0 {vdd}\nvvddl vddlsource 0 {vddl}\n"
    else:
        sources = (f"vvdd vddsource 0 pwl(0 0 {ramp:.4g} {vdd:.4f})\n"
                   f"vvddl vddlsource 0 pwl(0 0 {ramp:.4g} {vddl:.4f})\n")
    return (sources + "rvdd vddsource vdd 0.02\ncvdd vdd 0 1n\n"
            "rvddl vddlsource vddl 0.1\ncvddl vddl 0 100p\n")


def clocks(vdd, start=50e-12, edge=25e-12, swing=0.8, reference="0"):
    """The 2.5 GHz quadrature as two CML pairs, each line from 50 ohm, Q 90 degrees behind I.

    The lines swing below vdd; with a reference node (the supply source) they follow it up
    while the supply ramps."""
    high = 0.0 if reference != "0" else vdd
    low = high - swing
    width = CLOCK_PERIOD / 2 - edge
    lines = []
    for name, delay in (("i", start), ("q", start + CLOCK_PERIOD / 4)):
        pulse = f"{delay:.4g} {edge:.4g} {edge:.4g} {width:.4g} {CLOCK_PERIOD:.4g}"
        lines.append(f"vck{name}p src{name}p {reference} pulse({low:.4f} {high:.4f} {pulse})")
        lines.append(f"vck{name}n src{name}n {reference} pulse({high:.4f} {low:.4f} {pulse})")
        lines.append(f"rck{name}p src{name}p ck{name}p 50")
        lines.append(f"rck{name}n src{name}n ck{name}n 50")
    return "\n".join(lines) + "\n"


def reference_current(start=0.2e-9, rise=0.5e-9, steady=False):
    """100 uA with a 10 Mohm source resistance, with a real turn-on edge or already on."""
    if steady:
        return "iiref vdd iref dc 100u\nriref vdd iref 10meg\n"
    return (f"iiref vdd iref pwl(0 0 {start:.4g} 0 {start + rise:.4g} 100u)\n"
            "riref vdd iref 10meg\n")


def code_sources(prefix, value, bits, vddl):
    if not 0 <= value < 2 ** bits:
        raise SimulationError(f"code {prefix}={value} does not fit in {bits} bits")
    return "".join(f"v{prefix}{k} {prefix}{k} 0 {vddl if (value >> k) & 1 else 0}\n" for k in range(bits))


def far_end(vdd, near=("padp", "padn"), far=("farp", "farn"), rx=("rxp", "rxn"), precharged=True, ramp=None):
    """Channel, a pad cell per side on the receiver's own supply, coupling and terminations.

    Precharged, each coupling capacitor starts with the expected pad common mode across it,
    so both start equal and a lane that runs for a few nanoseconds sees the same far end as
    one that has run for a millisecond. A bench source in series stands for that charge. With
    a supply ramp it rises from zero with the supplies, as the pads do; without one it stands
    at the common mode from the start."""
    level = vdd - 0.5
    lines = [
        f"xchannel {near[0]} {near[1]} {far[0]} {far[1]} 0 channel",
        "vvddrx vddrx 0 {vdd}",
        f"xfarpadp {far[0]} vddrx 0 pad",
        f"xfarpadn {far[1]} vddrx 0 pad",
    ]
    for side, (f, r) in zip("pn", zip(far, rx)):
        if precharged:
            value = f"{level:.4f}" if ramp is None else f"pwl(0 0 {ramp:.4g} {level:.4f})"
            lines.append(f"vcharge{side} {f} charge{side} {value}")
            lines.append(f"ccouple{side} charge{side} {r} {FAR_END_COUPLING}")
        else:
            lines.append(f"ccouple{side} {f} {r} {FAR_END_COUPLING}")
        lines.append(f"rterm{side} {r} 0 50")
    return "\n".join(lines) + "\n"


def word_source(folder, word_list, vddl, clock="clk_ser", prefix="d"):
    """The launch flip-flops' data from a digital state machine clocked by clk_ser.

    Each state holds one ser_data word and moves to the next on a rising clock edge; the word
    appears half a clock period after the edge, so the flip-flops see it settled at the next edge."""
    folder = pathlib.Path(folder)
    if not word_list:
        raise SimulationError("the word source needs at least one word")
    lines = []
    for state, word in enumerate(word_list):
        levels = " ".join("1s" if (word >> n) & 1 else "0s" for n in reversed(range(32)))
        following = (state + 1) % len(word_list)
        for held in (0, 1):
            lines.append(f"{state} {levels} {held} -> {following}")
    (folder / "words.state").write_text("\n".join(lines) + "\n")
    digital = " ".join(f"w{n}" for n in reversed(range(32)))
    analog = " ".join(f"dd{n}" for n in reversed(range(32)))
    threshold = vddl / 2
    bridge = f"adc_bridge(in_low={threshold:.4f} in_high={threshold:.4f} rise_delay=1p fall_delay=1p)"
    out = [
        "vwordlow wordlow 0 0",
        "alow [wordlow wordlow] [dhold dreset] wordbridge",
        f"aclock [{clock}] [dclock] wordbridge",
        f".model wordbridge {bridge}",
        f"awords [dhold] dclock dreset [{digital}] wordsource",
        f'.model wordsource d_state(clk_delay={WORD_PERIOD / 2:.4g} reset_delay=1n state_file="words.state" '
        "reset_state=0)",
        f"adata [{digital}] [{analog}] databridge",
        f".model databridge dac_bridge(out_low=0 out_high={vddl:.4f} t_rise=50p t_fall=50p)",
    ]
    out += [f"rdata{n} dd{n} {prefix}{n} 1k" for n in range(32)]
    return "\n".join(out) + "\n"


def prbs_words():
    """127 ser_data words: 32 PRBS7 periods in serial order through the serial map."""
    bits = prbs.prbs7(127 * 32)
    return prbs.words(bits, prbs.serial_map())
