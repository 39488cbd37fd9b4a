#!/usr/bin/env python3
"""The lane bench: PRBS7 through the transistor lane, pads and channel to the far-end slicer.

The codes come from the logic's calibration on the model's plant at the bench's corner, and the
model's eye at those codes is compared with the lane's on the same bits."""

import argparse
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import agreement, plant  # noqa: E402
from smitx import bench, lanedeck, logic, measure, raw, spice  # noqa: E402

PREROLL_BITS = 110
COMPARED_BITS = 128
STEP = 1e-12
MAX_STEP = 50e-12


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def process_cpu_seconds():
    children, own = (resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF))
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


def calibrated_codes(corner, folder):
    """The plant fitted at the corner and the (modulation, sink) codes that the logic locks on it."""
    fitted = plant.measure_plant(corner, folder / "plant")
    found = logic.calibrate_on_plant(fitted, folder / "logic")
    if found["failed"] or not found["locked"]:
        raise spice.SimulationError(f"the logic's calibration on the model's plant did not lock "
                                    f"(cause {found['cause']})")
    modulation, sink = found["modulation"], found["bias"]
    a0, a1 = fitted["swing_mvppd"]
    c0, c_mod, c_bias = fitted["cm_v"]
    figures = {
        "modulation_code": modulation,
        "sink_code": sink,
        "plant_swing_mvppd": a0 + a1 * modulation,
        "plant_cm_error_mv": (c0 + c_mod * modulation + c_bias * sink - (fitted["vdd"] - bench.CM_DROP)) * 1e3,
    }
    return (modulation, sink), figures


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane bench")
    parser.add_argument("bench", choices=["lane"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", type=pathlib.Path)
    parser.add_argument("--compared", type=int, default=COMPARED_BITS)
    parser.add_argument("--preroll", type=int, default=PREROLL_BITS)
    parser.add_argument("--plot", type=pathlib.Path)
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step (s)")
    args = parser.parse_args(argv)
    folder = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / f"{args.bench}.{args.corner}"))
    try:
        folder = spice.prepare(folder).resolve()
        (modulation, sink), calibrated = calibrated_codes(args.corner, folder)
        found = (modulation, sink, bench.FFE_PRE, bench.FFE_POST)
        figures, failures = run_lane(args.corner, folder, found, args.compared, args.preroll, args.plot,
                                     args.max_step)
        figures.update(calibrated)
        if not failures:
            first = lanedeck.CLOCK_START + args.preroll * bench.UI
            figures.update(agreement.lane_agreement(args.corner, folder, found, first, args.compared))
        figures["lane_cpu_s"] = figures.pop("cpu_s")
        figures["cpu_s"] = process_cpu_seconds()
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
