"""The lane deck: every block, the levels, the kit's flip-flops, the channel and the bench parts."""

from . import bench, spice
from .cells import STANDINS, netlist, subckt_blocks
from .spice import ROOT

CHANNEL = ROOT / "channel" / "ladder.sp"


def lane_body(vdd, vddl, codes, folder, control, steady=True):
    mod, sink, pre, post = codes
    ports = " ".join(f"d{n}" for n in range(32))
    lines = [
        bench.supplies(),
        bench.clocks(vdd),
        bench.reference_current(steady=steady),
        "von on 0 {vddl}\nvtxon tx_on 0 {vddl}\nvsel0 sel0 0 0\nvsel1 sel1 0 0\nvswap swap 0 0\n",
        bench.code_sources("mod", mod, 10, vddl),
        bench.code_sources("sink", sink, 10, vddl),
        bench.code_sources("pre", pre, 3, vddl),
        bench.code_sources("post", post, 4, vddl),
        bench.word_source(folder, bench.prbs_words(), vddl),
        f"xlane {ports} ckip ckin ckqp ckqn iref on tx_on",
        "+ " + " ".join(f"mod{k}" for k in range(10)),
        "+ " + " ".join(f"sink{k}" for k in range(10)),
        "+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap clk_word cmpout",
        "+ padp padn clk_ser clk_word vdd vddl 0 smitx_lane",
        bench.far_end(vdd),
        control,
    ]
    return "\n".join(lines) + "\n"


def channel_text(standins=()):
    if "channel" in standins:
        return subckt_blocks(STANDINS.read_text())["channel"]
    if not CHANNEL.is_file():
        raise spice.SimulationError(f"no channel model at {CHANNEL}")
    return CHANNEL.read_text()


def build_deck(corner, folder, codes, control, standins=(), steady=True):
    """The whole lane with its bench parts; control holds the analyses."""
    vdd, vddl = bench.conditions(corner)
    parts = [
        f"smitx lane at {corner}",
        spice.corner_header(corner),
        netlist(standins),
        "".join(p.read_text() + "\n" for p in spice.level_files()),
        f".include {spice.stdcell_spice()}",
        channel_text(standins),
        lane_body(vdd, vddl, codes, folder, control, steady),
        ".end",
    ]
    return "\n".join(parts)
