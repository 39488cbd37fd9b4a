"""The lane deck: every block, the levels, the kit's flip-flops, the channel and the bench parts.

The whole lane has no operating point that ngspice finds with its bias running, so the deck
powers up: both supplies ramp from zero and the reference current turns on with a real edge.
The current DACs' mirror gates take about a microsecond to charge from their reference, far
longer than a run, so they start at the values of an operating point of the driver level
alone, as if the lane had been powered for a while."""

from . import bench, spice
from .cells import STANDINS, netlist, subckt_blocks
from .spice import ROOT

CHANNEL = ROOT / "channel" / "ladder.sp"
SUPPLY_RAMP = 1e-9
REFERENCE_START = 1.2e-9
# the tails wake once the serialiser's first words reach the output, so the far end's
# coupling sees no static data while the pipeline fills
TX_ON = 11e-9
DACS = ("xdacmod", "xdacsink")
SLOW_NODES = ("mirror", "foot")


def code_lines(codes, vddl, tx_on="{vddl}"):
    mod, sink, pre, post = codes
    return "".join([
        f"von on 0 {{vddl}}\nvtxon tx_on 0 {tx_on}\nvsel0 sel0 0 0\nvsel1 sel1 0 0\nvswap swap 0 0\n",
        bench.code_sources("mod", mod, 10, vddl),
        bench.code_sources("sink", sink, 10, vddl),
        bench.code_sources("pre", pre, 3, vddl),
        bench.code_sources("post", post, 4, vddl),
    ])


def tx_on_wave(vddl, on=TX_ON, off=None):
    points = [(0, 0), (on, 0), (on + 0.1e-9, vddl)]
    if off is not None:
        points += [(off, vddl), (off + 0.1e-9, 0)]
    return "pwl(" + " ".join(f"{t:.4g} {v:.4f}" for t, v in points) + ")"


def lane_body(vdd, vddl, codes, folder, control, held, tx_on):
    ports = " ".join(f"d{n}" for n in range(32))
    lines = [
        bench.supplies(vdd, vddl, ramp=SUPPLY_RAMP),
        bench.clocks(vdd, reference="vddsource"),
        bench.reference_current(start=REFERENCE_START),
        code_lines(codes, vddl, tx_on),
        bench.word_source(folder, bench.prbs_words(), vddl),
        f"xlane {ports} ckip ckin ckqp ckqn iref on tx_on",
        "+ " + " ".join(f"mod{k}" for k in range(10)),
        "+ " + " ".join(f"sink{k}" for k in range(10)),
        "+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap clk_word cmpout",
        "+ padp padn clk_ser clk_word vdd vddl 0 smitx_lane",
        bench.far_end(vdd),
        ".ic " + " ".join(f"v(xlane.xdriver.{node})={value:.5f}" for node, value in held.items()),
        control,
    ]
    return "\n".join(lines) + "\n"


def channel_text(standins=()):
    if "channel" in standins:
        return subckt_blocks(STANDINS.read_text())["channel"]
    if not CHANNEL.is_file():
        raise spice.SimulationError(f"no channel model at {CHANNEL}")
    return CHANNEL.read_text()


def driver_gates(corner, folder, codes, standins=()):
    """Settled mirror gates of both DACs, from an operating point of the driver level."""
    vdd, vddl = bench.conditions(corner)
    nodes = [f"{dac}.{node}" for dac in DACS for node in SLOW_NODES]
    body = [
        bench.supplies(),
        bench.reference_current(steady=True),
        code_lines(codes, vddl),
        "".join(f"v{name} {name} 0 {level:.4f}\n" for name, level in
                (("prep", vdd), ("pren", vdd - 0.3), ("mainp", vdd), ("mainn", vdd - 0.3),
                 ("postp", vdd - 0.3), ("postn", vdd), ("cmpclk", 0.0))),
        "xdriver prep pren mainp mainn postp postn iref on tx_on",
        "+ " + " ".join(f"mod{k}" for k in range(10)),
        "+ " + " ".join(f"sink{k}" for k in range(10)),
        "+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap cmpclk cmpout padp padn vtail vdd vddl 0 driver",
        ".control",
        "op",
        "print " + " ".join(f"v(xdriver.{node})" for node in nodes),
        ".endc",
    ]
    deck = "\n".join([f"smitx driver gates at {corner}", spice.corner_header(corner), netlist(standins),
                      (ROOT / "ip" / "levels" / "driver.sp").read_text(), "\n".join(body), ".end"])
    found = spice.figures(spice.run(deck, folder, name="driver_op"))
    held = {}
    for node in nodes:
        key = f"v(xdriver.{node})"
        if key not in found:
            raise spice.SimulationError(f"the driver operating point printed no {key}")
        held[node] = found[key]
    return held


def build_deck(corner, folder, codes, control, standins=(), idle_at=None):
    """The whole lane with its bench parts, powering up; control holds the analyses."""
    vdd, vddl = bench.conditions(corner)
    tx_on = tx_on_wave(vddl, off=idle_at)
    held = driver_gates(corner, folder, codes, standins)
    parts = [
        f"smitx lane at {corner}",
        spice.corner_header(corner),
        netlist(standins),
        "".join(p.read_text() + "\n" for p in spice.level_files()),
        f".include {spice.stdcell_spice()}",
        channel_text(standins),
        lane_body(vdd, vddl, codes, folder, control, held, tx_on),
        ".end",
    ]
    return "\n".join(parts)
