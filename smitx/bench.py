"""Bench parts around the lane: sources, codes, the far end and the word source."""

import os
import pathlib

import numpy as np

from . import measure, prbs
from .spice import SimulationError, corner

UI = 100e-12
CLOCK_PERIOD = 4 * UI
WORD_PERIOD = 32 * UI
FAR_END_COUPLING = "10n"
SLICER_BAND = 0.02

# reset values of the ffe registers; see the model note on the weight choice
FFE_PRE = 1
FFE_POST = 10


# the plan's termination and DAC scale, for codes set without a calibration
TERMINATION = 46.0
SHEET = {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}
TERMINATION_TEMPCO = 3100e-6
FAR_END = 50.0
SWING = 0.8
CM_DROP = 0.5
CODE_BITS = 10
MOD_STEP = 24e-3 / 2 ** CODE_BITS
SINK_STEP = 8e-3 / 2 ** CODE_BITS


def termination(corner_name):
    """The on-die termination at a corner: 46 ohm at 27 C on the typical sheet, scaled by the sheet
    and the rppd's temperature coefficient."""
    c = corner(corner_name)
    sheet = SHEET[c.get("res", "typ")]
    temp = float(os.environ.get("SIGNOFF_TEMP", c["temp"]))
    return TERMINATION * sheet / SHEET["typ"] * (1 + TERMINATION_TEMPCO * (temp - 27))


def code(current, step):
    return int(min(max(round(current / step), 0), 2 ** CODE_BITS - 1))


def plan_tail(corner_name):
    """The tail that gives 800 mVppd into the corner's termination beside the far end's 50 ohm."""
    r = termination(corner_name)
    return SWING / 2 * (1 / r + 1 / FAR_END)


def plan_codes(corner_name):
    """(modulation, sink) codes of the plan's tail and of the sink that puts the pads at vdd - 0.5 V."""
    r = termination(corner_name)
    tail = plan_tail(corner_name)
    return code(tail, MOD_STEP), code(CM_DROP / r - tail / 2, SINK_STEP)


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


# launch flip-flops as bench sources

LAUNCH_CELL = "sg13g2_dfrbpq_1"
LAUNCH_COUNT = 32
SER_PERIOD = 32 * UI
LAUNCH_CLOCK_EDGE = 50e-12
LAUNCH_TEST_CURRENT = 20e-6


def launch_cell_deck(vddl):
    """One kit flip-flop clocked at the clk_ser rate, driving a tspc_mux2 input as in the lane.

    D repeats 0011, so Q rises after clock edge 1 and 5 and falls after edges 3 and 7. A test
    current is drawn from Q while it is high (between edges 5 and 6) and pushed into it while it
    is low (between edges 3 and 4). The flip-flop has a supply of its own."""
    period = SER_PERIOD
    first = 0.2e-9
    edge = LAUNCH_CLOCK_EDGE
    high = period / 2 - edge
    test = LAUNCH_TEST_CURRENT

    def window(cycle):
        return first + (cycle + 0.3) * period, first + (cycle + 0.7) * period

    sink_on, sink_off = window(5)
    push_on, push_off = window(3)
    load = (f"0 0 {push_on:.6g} 0 {push_on + 20e-12:.6g} {-test:.3g} {push_off:.6g} {-test:.3g} "
            f"{push_off + 20e-12:.6g} 0 {sink_on:.6g} 0 {sink_on + 20e-12:.6g} {test:.3g} "
            f"{sink_off:.6g} {test:.3g} {sink_off + 20e-12:.6g} 0")
    return "\n".join([
        f"vflop vddlflop 0 {vddl:.4f}",
        f"vmux vddlmux 0 {vddl:.4f}",
        f"vclock clocksource 0 pulse(0 {vddl:.4f} {first:.6g} {edge:.4g} {edge:.4g} {high:.6g} {period:.6g})",
        "vpin clocksource clockpin 0",
        f"vdata data 0 pulse(0 {vddl:.4f} {first + period / 2:.6g} {edge:.4g} {edge:.4g} "
        f"{2 * period - edge:.6g} {4 * period:.6g})",
        f"xflop q clockpin data vddlflop vddlflop 0 {LAUNCH_CELL}",
        "xload q 0 clocksource y vddlmux 0 tspc_mux2",
        f"iload q 0 pwl({load})",
    ]) + "\n"


def launch_cell_figures(t, v, pin, supply, vddl):
    """Delay, edges, output resistance, clock-pin capacitance and energy a cycle of the flip-flop
    in launch_cell_deck, from its Q voltage, CLK pin current and supply current waveforms."""
    period = SER_PERIOD
    first = 0.2e-9
    half = vddl / 2

    def clock_edge(n):
        return first + n * period + LAUNCH_CLOCK_EDGE / 2

    delays, rises, falls = [], [], []
    for n, rising in ((1, True), (3, False), (5, True), (7, False)):
        start = clock_edge(n)
        delays.append(crossing(t, v, half, start, rising) - start)
        edge = transition(t, v, 0.1 * vddl, 0.9 * vddl, start, rising)
        (rises if rising else falls).append(edge)

    # output resistance from the test current, once each way
    resistances = []
    for cycle, sign in ((5, 1), (3, -1)):
        before = measure.mean_over(t, v, first + (cycle + 0.15) * period, first + (cycle + 0.25) * period)
        during = measure.mean_over(t, v, first + (cycle + 0.55) * period, first + (cycle + 0.65) * period)
        resistances.append(sign * (before - during) / LAUNCH_TEST_CURRENT)

    # clock-pin charge over each edge of cycles 8 to 11, where no test current flows
    charges = []
    for n in range(8, 12):
        rise = clock_edge(n)
        charges.append(charge(t, pin, rise - 0.1e-9, rise + 0.5e-9))
        fall = rise + period / 2
        charges.append(-charge(t, pin, fall - 0.1e-9, fall + 0.5e-9))
    energy = vddl * measure.mean_over(t, -supply, clock_edge(8) - 0.5e-9, clock_edge(12) - 0.5e-9) * period
    figures = {
        "delay": float(np.mean(delays)),
        "rise": float(np.mean(rises)),
        "fall": float(np.mean(falls)),
        "resistance": float(np.mean(resistances)),
        "clock_load": float(np.mean(charges)) / vddl,
        "energy": energy,
    }
    for key, value in figures.items():
        if not value > 0:
            raise SimulationError(f"the launch flip-flop's {key} came out as {value:.4g}")
    return figures


def crossings(t, v, level, rising):
    """Times of every crossing of level in the given direction, interpolated."""
    t, v = measure._series(t, v, "crossing")
    above = v > level
    k = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def crossing(t, v, level, after, rising):
    """Time of the first crossing of level in the given direction after a time."""
    found = crossings(t, v, level, rising)
    found = found[found > after]
    if found.size == 0:
        way = "rising" if rising else "falling"
        raise measure.MeasureError(f"crossing: no {way} crossing of {level:.4g} after {after:.4g} s")
    return float(found[0])


def transition(t, v, low, high, after, rising):
    """Time between the crossings of low and high (rising) or high and low (falling) of the
    first edge after a time."""
    if rising:
        start = crossing(t, v, low, after, True)
        return crossing(t, v, high, start, True) - start
    start = crossing(t, v, high, after, False)
    return crossing(t, v, low, start, False) - start


def charge(t, i, start, stop):
    """Charge carried by a current over a window."""
    return measure.mean_over(t, i, start, stop) * (stop - start)


def launch_latches(word_list, vddl, cell, rises, falls, stop, clock="clk_ser", prefix="s"):
    """The launch flip-flops as latches on a delayed copy of the lane's own clock.

    Each bit is a hold capacitor behind a smooth switch that conducts while the copy is high, so
    it takes its data on the clock's rising edge, and drives its pin through the flip-flop's
    output resistance. The copy runs late by the flip-flop's delay less the hold node's own, and
    the hold node's time constant gives the flip-flop's mean 10-90% edge. The data steps to the
    next word in the middle of the low phase before each rising edge, at times taken from the
    clock's rising and falling crossings in a run of the clock tree, extended by the clk_ser
    period. The flip-flops' clock pins are one capacitor on the clock. A 1 Gohm path beside each
    switch defines the hold node while the switch is off in the first Newton iterations; over a
    clock period it moves the held level by about 3e-5 of a step.

    Returns the deck lines and the times at which the data steps."""
    if not word_list:
        raise SimulationError("the launch latches need at least one word")
    rises, falls = sorted(rises), sorted(falls)
    if not rises or not any(f < rises[0] for f in falls):
        raise SimulationError("the launch latches need a falling clock edge before a rising one")
    changes = []
    last_fall = max(f for f in falls if f < rises[0])
    rise = rises[0]
    while True:
        at = (last_fall + rise) / 2
        if at > stop:
            break
        changes.append(at)
        last_fall += SER_PERIOD
        rise += SER_PERIOD

    edge = (cell["rise"] + cell["fall"]) / 2
    hold = 100e-15
    tau = edge / np.log(9)
    delay = cell["delay"] - np.log(2) * tau
    if delay <= 0:
        raise SimulationError(f"the launch delay {cell['delay']:.3g} s is shorter than its edge")
    ramp = 50e-12
    lines = [
        f"elaunchcopy launchcopy 0 {clock} 0 2",
        "rlaunchcopy launchcopy launchline 50",
        f"tlaunch launchline 0 launchclock 0 z0=50 td={delay:.4g}",
        "rlaunchclock launchclock 0 50",
        f"claunchpins {clock} 0 {LAUNCH_COUNT * cell['clock_load']:.4g}",
    ]
    for n in range(LAUNCH_COUNT):
        level = [vddl if (word_list[k % len(word_list)] >> n) & 1 else 0.0 for k in range(len(changes) + 1)]
        points = [(0.0, level[0])]
        for k, at in enumerate(changes, 1):
            if level[k] != level[k - 1]:
                points += [(at - ramp / 2, level[k - 1]), (at + ramp / 2, level[k])]
        wave = " ".join(f"{t:.6g} {v:.4f}" for t, v in points)
        lines += [
            f"vlaunchdata{n} launchdata{n} 0 pwl({wave})",
            f"blaunch{n} launchdata{n} launchhold{n} i = (v(launchdata{n}) - v(launchhold{n})) * "
            f"{hold / tau:.5g} * (1 + tanh((v(launchclock) - {vddl / 2:.4f}) / 0.02)) / 2",
            f"claunchhold{n} launchhold{n} 0 {hold:.3g}",
            f"rlaunchhold{n} launchdata{n} launchhold{n} 1g",
            f"elaunch{n} launchout{n} 0 launchhold{n} 0 1",
            f"rlaunch{n} launchout{n} {prefix}{n} {cell['resistance']:.4g}",
        ]
    return "\n".join(lines) + "\n", changes


def far_end_held(near=("padp", "padn"), far=("farp", "farn"), rx=("rxp", "rxn")):
    """Channel, a pad cell per side on the receiver's own supply, coupling and terminations, for
    a run that starts from an operating point with static data.

    While the operating point is found, a switch holds each receiver node at half the far-end
    difference, its own side's sign, so the two coupling capacitors start with the same charge
    (the far end's common mode) as in a link that has carried balanced data for a long time. The
    switches open within the first picosecond."""
    lines = [
        f"xchannel {near[0]} {near[1]} {far[0]} {far[1]} 0 channel",
        "vvddrx vddrx 0 {vdd}",
        f"xfarpadp {far[0]} vddrx 0 pad",
        f"xfarpadn {far[1]} vddrx 0 pad",
        "vfarhold farhold 0 pwl(0 1 1p 0)",
        ".model farswitch sw(vt=0.5 vh=0 ron=1m roff=1e13)",
    ]
    for side, (f, r), (other, _) in zip("pn", zip(far, rx), zip(reversed(far), rx)):
        lines.append(f"ccouple{side} {f} {r} {FAR_END_COUPLING}")
        lines.append(f"rterm{side} {r} 0 50")
        lines.append(f"efarhold{side} farhold{side} 0 {f} {other} 0.5")
        lines.append(f"sfarhold{side} farhold{side} {r} farhold 0 farswitch")
    return "\n".join(lines) + "\n"
