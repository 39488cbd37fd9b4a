"""The lane deck: every block, the levels, the kit's flip-flops, the channel and the bench parts.

ngspice finds no operating point for the whole lane in any time a bench can spend, with the
bias running or off, with the driver held or not. So the lane powers up: both supplies ramp
from zero in 1 ns, the clock lines follow the supply and the reference current turns on with
a real edge. Two kinds of node would take far longer to settle than a run lasts: the current
DACs' mirror gates (about a microsecond through their filters) and the npn13G2 thermal nodes
of the driver level. They start at their values in an operating point of the driver level
alone at the trained codes (.ic), as in a lane that has been powered for a while."""

from . import bench, spice
from .cells import netlist
from .spice import ROOT

CHANNEL = ROOT / "channel" / "ladder.sp"
# the tails wake once the serialiser's first words reach the output, so the far end's
# coupling sees no static data while the pipeline fills; the keepers hold the pads till then
TX_ON = 11e-9
SUPPLY_RAMP = 1e-9
REFERENCE_START = 1.2e-9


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


def lane_body(vdd, vddl, codes, folder, control, tx_on, held):
    """The bench around the lane, powering up, with the driver's slow nodes at their levels."""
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
        bench.far_end(vdd, ramp=SUPPLY_RAMP),
        ic_lines(held),
        control,
    ]
    return "\n".join(lines) + "\n"


def ic_lines(held, prefix="xlane."):
    names = sorted(held)
    return "\n".join(".ic " + " ".join(f"v({prefix}{name})={held[name]:.6g}" for name in names[k:k + 16])
                     for k in range(0, len(names), 16))


def channel_text():
    if not CHANNEL.is_file():
        raise spice.SimulationError(f"no channel model at {CHANNEL}")
    return CHANNEL.read_text()


def slow_node(name):
    """A node of the driver level that settles far more slowly than a run: a current DAC's
    mirror gate, or an npn13G2 thermal node."""
    parts = name.split(".")
    if parts[0] != "xdriver" or len(parts) < 3:
        return False
    if parts[-1] == "t":
        return True
    return parts[1] in ("xdacmod", "xdacsink") and parts[-1] in ("mirror", "foot")


def driver_state(corner, folder, codes):
    """The slow nodes of the driver level at its operating point with the codes, tx_on high
    and static data."""
    vdd, vddl = bench.conditions(corner)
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
        "print all",
        ".endc",
    ]
    deck = "\n".join([f"smitx driver operating point at {corner}", spice.corner_header(corner), netlist(),
                      (ROOT / "ip" / "levels" / "driver.sp").read_text(), "\n".join(body), ".end"])
    found = spice.figures(spice.run(deck, folder, name="driver_op"))
    held = {name: value for name, value in found.items() if "#" not in name and slow_node(name)}
    for dac in ("xdacmod", "xdacsink"):
        for node in ("mirror", "foot"):
            if f"xdriver.{dac}.{node}" not in held:
                raise spice.SimulationError(f"the driver operating point printed no xdriver.{dac}.{node}")
    if not any(name.endswith(".t") for name in held):
        raise spice.SimulationError("the driver operating point printed no npn13G2 thermal node")
    return held


def build_deck(corner, folder, codes, control, idle_at=None):
    """The whole lane with its bench parts, powering up; control holds the analyses."""
    vdd, vddl = bench.conditions(corner)
    held = driver_state(corner, folder, codes)
    tx_on = tx_on_wave(vddl, off=idle_at)
    parts = [
        f"smitx lane at {corner}",
        spice.corner_header(corner),
        netlist(),
        "".join(p.read_text() + "\n" for p in spice.level_files()),
        f".include {spice.stdcell_spice()}",
        channel_text(),
        lane_body(vdd, vddl, codes, folder, control, tx_on, held),
        ".end",
    ]
    return "\n".join(parts)
