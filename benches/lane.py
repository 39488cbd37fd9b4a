#!/usr/bin/env python3
"""The lane and model benches: PRBS7 through the transistor lane, pads and channel to the far-end slicer."""

import argparse
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from smitx import bench, lanedeck, measure, raw, spice  # noqa: E402
from smitx.cells import BLOCKS, STANDINS, subckt_blocks  # noqa: E402

PREROLL_BITS = 220
COMPARED_BITS = 128

# typical codes until the calibration bench feeds the lane: 16.7 mA of tail and 2.5 mA of sink
NOMINAL_MODULATION = 712
NOMINAL_SINK = 320


def run_lane(corner, folder, codes, standins=(), compared=COMPARED_BITS, preroll=PREROLL_BITS, plot=None):
    folder = spice.prepare(folder)
    first = preroll * bench.UI
    stop = first + (compared + 2) * bench.UI
    control = "\n".join([
        ".save v(rxp) v(rxn) v(farp) v(farn) v(padp) v(padn) v(clk_ser) i(vvdd) i(vvddl)",
        ".control",
        "set filetype=binary",
        f"tran 5p {stop:.5g}",
        "write lane.raw",
        ".endc",
    ])
    deck = lanedeck.build_deck(corner, folder, codes, control, set(standins))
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
        lanedeck.channel_text(),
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
