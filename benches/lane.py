#!/usr/bin/env python3
"""The lane and model benches: PRBS7 through the transistor lane, pads and channel to the far-end slicer.

The lane bench first calibrates the corner's driver level with the cal bench's own search (until
the model exists, on which the plan runs the logic's calibration) and runs the lane with the
codes that it found."""

import argparse
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from smitx import bench, lanedeck, measure, raw, spice  # noqa: E402
from smitx.cells import netlist  # noqa: E402

PREROLL_BITS = 110
COMPARED_BITS = 128
STEP = 1e-12
MAX_STEP = 50e-12
# what the lane prints of the calibration that it runs first
CAL_FIGURES = ("swing_mvppd", "cm_error_mv", "modulation_code", "sink_code", "calibration_failed", "cpu_s")


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def run_lane(corner, folder, codes, compared=COMPARED_BITS, preroll=PREROLL_BITS, plot=None, max_step=MAX_STEP):
    folder = spice.prepare(folder)
    start = cpu_seconds()
    cell = lanedeck.launch_cell(corner, folder)
    states, degenerations, reference = lanedeck.level_states(corner, folder, codes, bench.prbs_words()[0])
    edges = lanedeck.ser_clock_edges(corner, folder, states, cell)

    first = lanedeck.CLOCK_START + preroll * bench.UI
    stop = first + (compared + 2) * bench.UI
    tails = sorted({top for parts in degenerations.values() for top, bottom, _ in parts}
                   | {bottom for parts in degenerations.values() for _, bottom, _ in parts if bottom != "0"})
    control = "\n".join([
        ".save v(rxp) v(rxn) v(farp) v(farn) v(padp) v(padn) v(clk_ser) i(vvdd) i(vvddl)",
        ".save " + " ".join(f"v(xlane.{node})" for node in tails),
        ".control",
        "set filetype=binary",
        f"tran {STEP:.3g} {stop:.6g} 0 {max_step:.3g}",
        "write lane.raw",
        "rusage all",
        ".endc",
    ])
    deck, changes = lanedeck.lane_deck(corner, folder, codes, control, cell, states, edges, stop)
    before = cpu_seconds()
    spice.run(deck, folder, name="lane")
    lane_cpu = cpu_seconds() - before

    data = raw.read(folder / "lane.raw")
    t = data["time"]
    vdd, vddl = bench.conditions(corner)
    lanedeck.launch_settled(t, data["v(clk_ser)"], changes, vddl)
    rx = data["v(rxp)"] - data["v(rxn)"]
    result = measure.eye(t, rx, bench.UI, first, compared, band=bench.SLICER_BAND)
    cap_p = data["v(farp)"] - data["v(rxp)"]
    cap_n = data["v(farn)"] - data["v(rxn)"]
    baseline = float(measure.sample(t, cap_p - cap_n, first))
    energy = measure.energy_per_bit(t, [(vdd, -data["i(vvdd)"]), (vddl, -data["i(vvddl)"])],
                                    first, first + compared * bench.UI, 1 / bench.UI)

    # the launch flip-flops are latches here, so their energy comes from the cell's own run
    energy += cell["energy"] * bench.LAUNCH_COUNT / (bench.SER_PERIOD / bench.UI)

    waves = {node: data[f"v(xlane.{node})"] for node in tails}
    window = lanedeck.TAIL_WINDOW_BITS * bench.UI
    early = lanedeck.tail_currents(t, waves, degenerations, first - window, first)
    late = lanedeck.tail_currents(t, waves, degenerations, stop - window, stop)
    early_errors, early_worst = lanedeck.tail_errors(reference, early)
    late_errors, late_worst = lanedeck.tail_errors(reference, late)

    figures = {
        "errors": result["errors"],
        "bits": result["bits"],
        "eye_height_mv": result["height"] * 1e3,
        "eye_width_ui": result["width"],
        "energy_pj_per_bit": energy * 1e12,
        "baseline_mv": baseline * 1e3,
        "cpu_s_per_bit": lane_cpu / ((stop - lanedeck.CLOCK_START) / bench.UI),
        "cpu_s": cpu_seconds() - start,
    }
    for tap in lanedeck.TAPS:
        figures[f"tail_{tap}_ma"] = reference[tap] * 1e3
        figures[f"tail_{tap}_start_error_pct"] = early_errors[tap] * 100
        figures[f"tail_{tap}_end_error_pct"] = late_errors[tap] * 100
    if plot:
        draw_eye(t, rx, first, compared, result, plot, corner)

    failures = []
    if abs(baseline) > 0.002:
        failures.append(f"the far-end baseline is {baseline * 1e3:.2f} mV before the first compared bit, "
                        "beyond 2 mV")
    for label, errors, worst in (("before the first compared bit", early_errors, early_worst),
                                 ("over the run's last ten bits", late_errors, late_worst)):
        if abs(errors[worst]) > lanedeck.TAIL_TOLERANCE:
            failures.append(f"the {worst} tail is {errors[worst] * 100:+.2f}% from its operating point {label}")
    return figures, failures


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
    """What the model has so far: the channel's loss, and the far-end pulse of one isolated
    main-tap bit from the predrivers and output stage at the corner, with the FFE weights and
    the plan's codes (no calibration runs in this bench)."""
    folder = spice.prepare(folder)
    vdd, vddl = bench.conditions(corner)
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
    found = spice.figures(spice.run(deck, folder, name="channel_ac"))
    if "loss_db" not in found:
        raise spice.SimulationError("the channel's AC run printed no loss")
    figures = {"channel_loss_5ghz_db": found["loss_db"]}

    # an isolated one: main high for one ui, pre one ui earlier, post one ui later
    edge = 25e-12
    start = 2e-9
    def bit(name, at):
        high, low = vdd, vdd - 0.3
        wave = (f"0 {low:.4f} {at:.4g} {low:.4f} {at + edge:.4g} {high:.4f} "
                f"{at + bench.UI:.4g} {high:.4f} {at + bench.UI + edge:.4g} {low:.4f}")
        other = (f"0 {high:.4f} {at:.4g} {high:.4f} {at + edge:.4g} {low:.4f} "
                 f"{at + bench.UI:.4g} {low:.4f} {at + bench.UI + edge:.4g} {high:.4f}")
        return (f"v{name}p s{name}p 0 pwl({wave})\nv{name}n s{name}n 0 pwl({other})\n"
                f"r{name}p s{name}p {name}p 100\nr{name}n s{name}n {name}n 100\n")
    mods = " ".join(f"mod{k}" for k in range(10))
    sinks = " ".join(f"sink{k}" for k in range(10))
    body = [
        bench.supplies(),
        bench.reference_current(steady=True),
        lanedeck.code_lines(bench.plan_codes(corner) + (bench.FFE_PRE, bench.FFE_POST), vddl),
        bit("pre", start - bench.UI), bit("main", start), bit("post", start + bench.UI),
        "vcmpclk cmpclk 0 0",
        "xdriver prep pren mainp mainn postp postn iref on tx_on",
        f"+ {mods}",
        f"+ {sinks}",
        "+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap cmpclk cmpout padp padn vtail vdd vddl 0 driver",
        bench.far_end(vdd, precharged=False),
        ".control",
        f"tran 5p {start + 4e-9:.4g}",
        "let far = v(rxp)-v(rxn)",
        f"meas tran base find far at={start:.4g}",
        "meas tran top max far",
        "let pulse_peak_mv = (top-base)*1e3",
        "print pulse_peak_mv",
        ".endc",
    ]
    pulse = "\n".join([f"smitx pulse at {corner}", spice.corner_header(corner), netlist(),
                       (ROOT / "ip" / "levels" / "driver.sp").read_text(), lanedeck.channel_text(),
                       "\n".join(body), ".end"])
    found = spice.figures(spice.run(pulse, folder, name="pulse"))
    if "pulse_peak_mv" not in found:
        raise spice.SimulationError("the pulse run printed no peak")
    figures["pulse_peak_mv"] = found["pulse_peak_mv"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane and model benches")
    parser.add_argument("bench", choices=["lane", "model"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", type=pathlib.Path)
    parser.add_argument("--compared", type=int, default=COMPARED_BITS)
    parser.add_argument("--preroll", type=int, default=PREROLL_BITS)
    parser.add_argument("--plot", type=pathlib.Path)
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step (s)")
    args = parser.parse_args(argv)
    folder = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / f"{args.bench}.{args.corner}"))
    try:
        if args.bench == "model":
            figures, failures = model_figures(args.corner, folder), []
        else:
            calibrated, (modulation, sink) = lanedeck.lane_codes(args.corner, folder)
            found = (modulation, sink, bench.FFE_PRE, bench.FFE_POST)
            figures, failures = run_lane(args.corner, folder, found, args.compared, args.preroll, args.plot,
                                         args.max_step)
            figures.update({f"cal_{key}": calibrated[key] for key in CAL_FIGURES})
            figures["cpu_s"] += calibrated["cpu_s"]
    except (spice.SimulationError, measure.MeasureError, raw.RawError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
