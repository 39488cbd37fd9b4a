"""Transistor runs that feed the peak-distortion model: the tap pulses, the far-end noise and the
channel's loss."""

import re

from smitx import bench, lanedeck, raw, spice

from . import eye
from .pulses import unit_pulses

TAPS = ("pre", "main", "post")

# the tap bits go in this order, main last, because its pulse is the largest and the run ends on
# its tail
ORDER = ("pre", "post", "main")
FIRST_BIT = 0.5e-9
SPACING = 3e-9
MAIN_WINDOW = 7e-9
EDGE = 25e-12
LOW = 0.3
SOURCE_OHMS = 100
STEP = 1e-12
# a run with 5 ps steps moved the worst-case eye by 1% at 2.6 times the CPU time
MAX_STEP = 20e-12

NOISE_BAND = (1e6, 20e9)
NOISE_POINTS = 10

START_FAILED = re.compile(r"operating point could not be simulated|transient op failed|op simulation\(s\) aborted", re.I)

# ngspice reports these and goes on with the next command, so a later print can show stale values
FAILED = re.compile(r"simulation\(s\) aborted|interrupted due to error|operating point could not be simulated|"
                    r"no such vector", re.I)


def units(codes):
    _, _, pre, post = codes
    return eye.units(pre, post)


def measured_codes(codes):
    """The setting whose pulses are run: a tap of no units is run at one, so every tap has a pulse."""
    modulation, sink, pre, post = codes
    return modulation, sink, max(pre, 1), max(post, 1)


def bit_times():
    return {tap: FIRST_BIT + k * SPACING for k, tap in enumerate(ORDER)}


def tap_sources(vdd, times=None, ac=None):
    """Each tap's predriver input through its source resistance, low (a zero) except for one UI
    from its bit time, if it has one; the source named by ac carries the noise run's input."""
    times = times or {}
    high, low = vdd, vdd - LOW
    lines = []
    for tap in TAPS:
        at = times.get(tap)
        for side, (rest, bit) in (("p", (low, high)), ("n", (high, low))):
            if at is None:
                wave = f"dc {rest:.4f}" + (" ac 1" if ac == f"{tap}{side}" else "")
            else:
                points = [(0, rest), (at, rest), (at + EDGE, bit), (at + bench.UI, bit), (at + bench.UI + EDGE, rest)]
                wave = "pwl(" + " ".join(f"{t:.6g} {v:.4f}" for t, v in points) + ")"
            lines.append(f"v{tap}{side} s{tap}{side} 0 {wave}")
            lines.append(f"r{tap}{side} s{tap}{side} {tap}{side} {SOURCE_OHMS}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name):
    """One ngspice run, failing on the messages after which ngspice carries on."""
    log = spice.run(deck, folder, name=name)
    failed = [line.strip() for line in log.splitlines() if FAILED.search(line)]
    if failed:
        raise spice.SimulationError(f"{folder}/{name}.sp: {'; '.join(failed[:3])} (log {folder}/{name}.log)")
    return log


def level_start(corner, folder, codes):
    """Nodesets from the driver level's own operating point with every tap at rest."""
    vdd, vddl = bench.conditions(corner)
    taps = {f"{tap}{side}": vdd - LOW if side == "p" else vdd for tap in TAPS for side in "pn"}
    body = lanedeck.driver_body(vdd, vddl, measured_codes(codes), taps)
    nodes, _ = lanedeck.operating_point(corner, folder, "driver_op", body)
    return lanedeck.nodeset_lines(nodes, prefix="")


class Start:
    """How the runs with the channel and far end find their operating point.

    A run starts from ngspice's own start. Where that operating point fails, the run goes again
    from nodesets of the driver level's own operating point, and so do the runs after it. At the
    hot corner the pulse run failed every stepping method from its own start and ran through
    from the nodesets; at the cold corner the level's own point took longer than the pulse run's."""

    def __init__(self, corner, folder, codes):
        self.corner, self.folder, self.codes = corner, folder, codes
        self.nodesets = None

    def run(self, attempt):
        if self.nodesets is None:
            try:
                return attempt("")
            except spice.SimulationError as exc:
                if not START_FAILED.search(str(exc)):
                    raise
            self.nodesets = level_start(self.corner, self.folder, self.codes)
        return attempt(self.nodesets)


def driver_bench(corner, codes, times=None, ac=None, far_end=None, start=""):
    vdd, vddl = bench.conditions(corner)
    return "\n".join([
        lanedeck.channel_text(),
        bench.supplies(),
        bench.reference_current(steady=True),
        lanedeck.code_lines(codes, vddl),
        tap_sources(vdd, times, ac),
        "vcmpclk cmpclk 0 0",
        "xdriver prep pren mainp mainn postp postn iref on tx_on",
        "+ " + " ".join(f"mod{k}" for k in range(10)),
        "+ " + " ".join(f"sink{k}" for k in range(10)),
        "+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap cmpclk cmpout padp padn vtail vdd vddl 0 driver",
        far_end or bench.far_end(vdd, precharged=False),
        start,
    ])


def pulse_run(corner, folder, codes, max_step=MAX_STEP, start=""):
    """The far-end and pad waveforms of one run with an isolated bit on each tap in turn."""
    times = bit_times()
    stop = times["main"] + MAIN_WINDOW
    control = "\n".join([
        ".save v(rxp) v(rxn) v(padp) v(padn)",
        ".control",
        "set filetype=binary",
        f"tran {STEP:.3g} {stop:.6g} 0 {max_step:.3g}",
        "write pulses.raw",
        ".endc",
    ])
    body = driver_bench(corner, measured_codes(codes), times, start=start) + "\n" + control
    run(spice.wrap(body, corner, title=f"smitx tap pulses at {corner}"), folder, "pulses")
    data = raw.read(folder / "pulses.raw")
    for name in ("time", "v(rxp)", "v(rxn)", "v(padp)", "v(padn)"):
        if name not in data:
            raise spice.SimulationError(f"the pulse run wrote no {name}")
    t = data["time"]
    if t[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"the pulse run stopped at {t[-1] * 1e9:.3f} ns of {stop * 1e9:.3f} ns")
    return t, data["v(rxp)"] - data["v(rxn)"], data["v(padp)"] - data["v(padn)"], times, stop


def noise_run(corner, folder, codes, start=""):
    """Integrated differential noise at the receiver pads (V rms) from a .noise run of the driver
    level with static data, over NOISE_BAND."""
    low, high = NOISE_BAND
    control = "\n".join([
        ".control",
        f"noise v(rxp,rxn) vmainp dec {NOISE_POINTS} {low:.4g} {high:.4g}",
        "print onoise_total",
        ".endc",
    ])
    body = driver_bench(corner, measured_codes(codes), ac="mainp", start=start) + "\n" + control
    log = run(spice.wrap(body, corner, title=f"smitx far-end noise at {corner}"), folder, "noise")
    found = spice.figures(log)
    if not found.get("onoise_total", 0) > 0:
        raise spice.SimulationError("the noise run printed no integrated output noise")
    return found["onoise_total"]


def channel_loss(folder, frequency=5e9):
    """Insertion loss of one line of the channel between 50 ohm terminations (dB, negative)."""
    deck = "\n".join([
        "channel loss",
        lanedeck.channel_text(),
        "xchannel inp inn outp outn 0 channel",
        "vinp src 0 dc 0 ac 1",
        "rsource src inp 50",
        "rinn inn 0 50",
        "routp outp 0 50",
        "routn outn 0 50",
        ".control",
        f"ac lin 1 {frequency:.4g} {frequency:.4g}",
        "let loss_db = db(2 * mag(v(outp)))",
        "print loss_db",
        ".endc",
        ".end",
    ])
    found = spice.figures(run(deck, folder, "channel_ac"))
    if "loss_db" not in found:
        raise spice.SimulationError("the channel's AC run printed no loss")
    return found["loss_db"]


def tap_pulses(corner, folder, codes, max_step=MAX_STEP, start=None):
    """Unit pulses of the three taps at a corner and (modulation, sink, pre, post) codes."""
    folder = spice.prepare(folder)
    start = start or Start(corner, folder, codes)
    t, far, near, times, stop = start.run(lambda nodesets: pulse_run(corner, folder, codes, max_step, nodesets))
    modulation, sink, pre, post = measured_codes(codes)
    return unit_pulses(t, far, near, times, stop, units((modulation, sink, pre, post)), bench.UI)
