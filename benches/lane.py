#!/usr/bin/env python3
"""The lane and model benches: PRBS7 through the transistor lane, pads and channel to the far-end slicer."""

import argparse
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from smitx import bench, measure, raw, spice  # noqa: E402

BLOCKS = ["tspc_mux2", "tspc_divider", "cml_to_cmos", "cmos_to_cml", "cml_mux2", "cml_dff", "cml_mux4",
          "clock_buffer", "cml_divider", "predriver", "output_stage", "pad", "current_dac", "tap_bias",
          "bias", "bandgap", "reference", "peak_detector", "cm_detector", "sense_select", "comparator"]
STANDINS = ROOT / "benches" / "standins.sp"
CHANNEL = ROOT / "channel" / "ladder.sp"
PREROLL_BITS = 220
COMPARED_BITS = 128

# typical codes until the calibration bench feeds the lane: 16.7 mA of tail and 2.5 mA of sink
NOMINAL_MODULATION = 712
NOMINAL_SINK = 320


def subckt_blocks(text):
    """A netlist's subcircuits by name, each with its lines."""
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1].lower(), []
        if name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[name] = "\n".join(lines) + "\n"
                name = None
    return blocks


def netlist(standins):
    """Cells as signoff gives them, or the files in ip/ with chosen blocks behavioural."""
    if os.environ.get("SIGNOFF_NETLIST"):
        if standins:
            raise spice.SimulationError("stand-ins are never simulated under signoff")
        return spice.cells_netlist()
    parts = []
    models = subckt_blocks(STANDINS.read_text()) if standins else {}
    for name in BLOCKS:
        path = ROOT / "ip" / f"{name}.sp"
        if name in standins or not path.is_file():
            if name not in models:
                raise spice.SimulationError(f"{name} has neither a cell nor a stand-in")
            parts.append(models[name])
        else:
            parts.append(path.read_text())
    if models:
        parts += [text for key, text in models.items() if key.startswith("sb_")]
    return "\n".join(parts)


def lane_body(vdd, vddl, codes, folder, stop):
    mod, sink, pre, post = codes
    ports = " ".join(f"d{n}" for n in range(32))
    lines = [
        bench.supplies(),
        bench.clocks(vdd),
        bench.reference_current(),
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
        ".save v(rxp) v(rxn) v(farp) v(farn) v(padp) v(padn) v(clk_ser) i(vvdd) i(vvddl)",
        ".control",
        "set filetype=binary",
        f"tran 1p {stop:.5g}",
        "write lane.raw",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def channel_text(standins=()):
    if "channel" in standins:
        return subckt_blocks(STANDINS.read_text())["channel"]
    if not CHANNEL.is_file():
        raise spice.SimulationError(f"no channel model at {CHANNEL}")
    return CHANNEL.read_text()


def build_deck(corner, folder, codes, stop, standins):
    vdd, vddl = bench.conditions(corner)
    parts = [
        f"smitx lane at {corner}",
        spice.corner_header(corner),
        netlist(standins),
        "".join(p.read_text() + "\n" for p in spice.level_files()),
        f".include {spice.stdcell_spice()}",
        channel_text(standins),
        lane_body(vdd, vddl, codes, folder, stop),
        ".end",
    ]
    return "\n".join(parts)


def run_lane(corner, folder, codes, standins=(), compared=COMPARED_BITS, preroll=PREROLL_BITS, plot=None):
    folder = spice.prepare(folder)
    first = preroll * bench.UI
    stop = first + (compared + 2) * bench.UI
    deck = build_deck(corner, folder, codes, stop, set(standins))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.run(deck, folder, name="lane")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    data = raw.read(folder / "lane.raw")
    t = data["time"]
    rx = data["v(rxp)"] - data["v(rxn)"]
    result = measure.eye(t, rx, bench.UI, first, compared, band=bench.SLICER_BAND)
    cap_p = data["v(farp)"] - data["v(rxp)"]
    cap_n = data["v(farn)"] - data["v(rxn)"]
    baseline = float(measure.sample(t, cap_p - cap_n, first))
    vdd, vddl = bench.conditions(corner)
    energy = measure.energy_per_bit(t, [(vdd, -data["i(vvdd)"]), (vddl, -data["i(vvddl)"])],
                                    first, first + compared * bench.UI, 1 / bench.UI)
    figures = {
        "errors": result["errors"],
        "bits": result["bits"],
        "eye_height_mv": result["height"] * 1e3,
        "eye_width_ui": result["width"],
        "energy_pj_per_bit": energy * 1e12,
        "baseline_mv": baseline * 1e3,
        "cpu_s_per_bit": cpu / (stop / bench.UI),
    }
    if plot:
        draw_eye(t, rx, first, compared, result, plot, corner)
    if abs(baseline) > 0.002:
        raise spice.SimulationError(f"the far-end baseline is {baseline * 1e3:.2f} mV before the first "
                                    "compared bit, beyond 2 mV")
    return figures


def draw_eye(t, rx, first, compared, result, path, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    ui = bench.UI
    centre = first + result["phase"]
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    span = np.linspace(-ui, ui, 201)
    for k in range(compared):
        times = centre + k * ui + span
        axis.plot(span * 1e12, np.interp(times, t, rx) * 1e3, color="tab:blue", alpha=0.25, linewidth=0.8)
    axis.axhline(bench.SLICER_BAND * 1e3, color="tab:red", linewidth=0.8)
    axis.axhline(-bench.SLICER_BAND * 1e3, color="tab:red", linewidth=0.8)
    axis.set_xlabel("time from the sampling phase (ps)")
    axis.set_ylabel("far-end differential (mV)")
    axis.set_title(f"far-end eye, {corner}: {result['height'] * 1e3:.0f} mV, {result['width']:.2f} UI")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def model_figures(corner, folder):
    """What the model has so far: the channel's loss from an AC run at the corner."""
    folder = spice.prepare(folder)
    deck = "\n".join([
        "channel loss",
        channel_text(),
        "xchannel inp inn outp outn 0 channel",
        "vinp src 0 dc 0 ac 1",
        "rsource src inp 50",
        "rinn inn 0 50",
        "routp outp 0 50",
        "routn outn 0 50",
        ".control",
        "ac lin 1 5g 5g",
        "let gain = 2*mag(v(outp))",
        "let loss_db = db(gain)",
        "print loss_db",
        ".endc",
        ".end",
    ])
    log = spice.run(deck, folder, name="channel_ac")
    found = spice.figures(log)
    if "loss_db" not in found:
        raise spice.SimulationError("the channel's AC run printed no loss")
    return {"channel_loss_5ghz_db": found["loss_db"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane and model benches")
    parser.add_argument("bench", choices=["lane", "model"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", type=pathlib.Path)
    parser.add_argument("--standin", action="append", default=[], help="a block to simulate behaviourally")
    parser.add_argument("--compared", type=int, default=COMPARED_BITS)
    parser.add_argument("--preroll", type=int, default=PREROLL_BITS)
    parser.add_argument("--plot", type=pathlib.Path)
    args = parser.parse_args(argv)
    folder = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / f"{args.bench}.{args.corner}"))
    standins = set(args.standin)
    if "all" in standins:
        standins = (standins - {"all"}) | {b for b in BLOCKS if b in subckt_blocks(STANDINS.read_text())}
    try:
        if args.bench == "model":
            figures = model_figures(args.corner, folder)
        else:
            codes = (NOMINAL_MODULATION, NOMINAL_SINK, bench.FFE_PRE, bench.FFE_POST)
            figures = run_lane(args.corner, folder, codes, standins, args.compared, args.preroll, args.plot)
    except (spice.SimulationError, measure.MeasureError, raw.RawError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
