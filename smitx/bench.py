"""Bench parts around the lane: sources, codes, the far end and the word source."""

import os
import pathlib
import shutil
import subprocess

from . import prbs
from .spice import ROOT, SimulationError, corner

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


def supplies():
    return "vvdd vdd 0 {vdd}\nvvddl vddl 0 {vddl}\n"


def clocks(vdd, start=50e-12, edge=25e-12, swing=0.8):
    """The 2.5 GHz quadrature as two CML pairs, each line from 50 ohm, Q 90 degrees behind I."""
    low = vdd - swing
    width = CLOCK_PERIOD / 2 - edge
    lines = []
    for name, delay in (("i", start), ("q", start + CLOCK_PERIOD / 4)):
        pulse = f"{delay:.4g} {edge:.4g} {edge:.4g} {width:.4g} {CLOCK_PERIOD:.4g}"
        lines.append(f"vck{name}p src{name}p 0 pulse({low:.4f} {vdd:.4f} {pulse})")
        lines.append(f"vck{name}n src{name}n 0 pulse({vdd:.4f} {low:.4f} {pulse})")
        lines.append(f"rck{name}p src{name}p ck{name}p 50")
        lines.append(f"rck{name}n src{name}n ck{name}n 50")
    return "\n".join(lines) + "\n"


def reference_current(start=0.2e-9, rise=0.5e-9):
    """100 uA with a 10 Mohm source resistance and a real turn-on edge."""
    return (f"iiref vdd iref pwl(0 0 {start:.4g} 0 {start + rise:.4g} 100u)\n"
            "riref vdd iref 10meg\n")


def code_sources(prefix, value, bits, vddl):
    if not 0 <= value < 2 ** bits:
        raise SimulationError(f"code {prefix}={value} does not fit in {bits} bits")
    return "".join(f"v{prefix}{k} {prefix}{k} 0 {vddl if (value >> k) & 1 else 0}\n" for k in range(bits))


def far_end(vdd, near=("padp", "padn"), far=("farp", "farn"), rx=("rxp", "rxn")):
    """Channel, a pad cell per side on the receiver's own supply, coupling and terminations.

    The coupling capacitors start balanced: both far pads are held at the expected pad
    common mode while the operating point is found."""
    level = vdd - 0.5
    return (
        f"xchannel {near[0]} {near[1]} {far[0]} {far[1]} 0 channel\n"
        "vvddrx vddrx 0 {vdd}\n"
        f"xfarpadp {far[0]} vddrx 0 pad\n"
        f"xfarpadn {far[1]} vddrx 0 pad\n"
        f"ccouplep {far[0]} {rx[0]} {FAR_END_COUPLING}\n"
        f"ccouplen {far[1]} {rx[1]} {FAR_END_COUPLING}\n"
        f"rtermp {rx[0]} 0 50\n"
        f"rtermn {rx[1]} 0 50\n"
        f".ic v({far[0]})={level:.4f} v({far[1]})={level:.4f}\n"
    )


def word_source(folder, word_list, vddl, clock="clk_ser", prefix="d"):
    """The launch flip-flops' data from a co-simulated word source clocked by clk_ser."""
    folder = pathlib.Path(folder)
    if len(word_list) != 127:
        raise SimulationError("the word source takes exactly 127 words")
    (folder / "words.hex").write_text("".join(f"{w:08x}\n" for w in word_list))
    if shutil.which("iverilog") is None:
        raise SimulationError("iverilog is not on PATH")
    source = ROOT / "benches" / "word_source.sv"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "word_source.vvp"), str(source)],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimulationError(f"iverilog failed on {source}: {proc.stderr.strip()}")
    digital = " ".join(f"w{n}" for n in reversed(range(32)))
    analog = " ".join(f"dd{n}" for n in reversed(range(32)))
    threshold = vddl / 2
    lines = [
        f"aclock [{clock}] [dclock] clockbridge",
        f".model clockbridge adc_bridge(in_low={threshold:.4f} in_high={threshold:.4f} rise_delay=1p fall_delay=1p)",
        f"awords [dclock] [{digital}] wordsource",
        '.model wordsource d_cosim(simulation="ivlng" sim_args=["word_source.vvp"] delay=1p)',
        f"adata [{digital}] [{analog}] databridge",
        f".model databridge dac_bridge(out_low=0 out_high={vddl:.4f} t_rise=50p t_fall=50p)",
    ]
    lines += [f"rdata{n} dd{n} {prefix}{n} 1k" for n in range(32)]
    return "\n".join(lines) + "\n"


def prbs_words():
    """127 ser_data words: 32 PRBS7 periods in serial order through the serial map."""
    bits = prbs.prbs7(127 * 32)
    return prbs.words(bits, prbs.serial_map())
