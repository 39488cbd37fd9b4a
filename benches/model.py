#!/usr/bin/env python3
"""The model bench: tap pulses, noise and channel loss from transistor runs at one corner, then the
peak-distortion model's eyes, budgets, timing margin and FFE weights."""

import argparse
import json
import math
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import eye, runs  # noqa: E402
from model.pulses import PulseError  # noqa: E402
from smitx import bench, measure, raw, spice  # noqa: E402


def cpu_seconds():
    return (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            + resource.getrusage(resource.RUSAGE_SELF).ru_utime)


def model_figures(corner, folder, codes, plot=None):
    """Figures of the model at a corner and (modulation, sink, pre, post) codes."""
    start = cpu_seconds()
    folder = spice.prepare(folder)
    loss = runs.channel_loss(folder)
    level = runs.Start(corner, folder, codes)
    pulses = runs.tap_pulses(corner, folder, codes, start=level)
    driver_noise = level.run(lambda nodesets: runs.noise_run(corner, folder, codes, nodesets))
    noise = math.hypot(eye.RECEIVER_NOISE, driver_noise)
    _, _, pre, post = codes
    ui = pulses.ui

    q = eye.combine(pulses, pre, post)
    highs, lows = eye.worst_levels(q)
    worst = eye.eye(highs, lows)
    voltage, timing = eye.budgets(q, ui, noise)
    bits, _ = eye.prbs_bits()
    pattern = eye.eye(*eye.pattern_levels(q, bits), circular=True)
    (best_pre, best_post), margins = eye.choose_weights(pulses, noise)

    figures = {
        "timing_margin_ui": timing["margin"],
        "model_eye_height_mv": pattern["height"] * 1e3,
        "model_eye_width_ui": pattern["width"],
        "worst_eye_height_mv": worst["height"] * 1e3,
        "worst_eye_width_ui": worst["width"],
        "cursor_mv": voltage["cursor"] * 1e3,
        "pre_isi_mv": voltage["pre_isi"] * 1e3,
        "post_isi_mv": voltage["post_isi"] * 1e3,
        "voltage_margin_mv": voltage["margin"] * 1e3,
        "noise_width_ui": timing["noise"],
        "jitter_width_ui": timing["jitter"],
        "driver_noise_mv_rms": driver_noise * 1e3,
        "noise_mv_rms": noise * 1e3,
        "pulse_peak_mv": float(np.max(q)) * 1e3,
        "swing_mvppd": pulses.swing(eye.units(pre, post)) * 1e3,
        "channel_loss_5ghz_db": loss,
        "tail_tau_ns": pulses.tail_tau * 1e9,
        "ffe_pre": pre,
        "ffe_post": post,
        "best_pre": best_pre,
        "best_post": best_post,
        "best_timing_margin_ui": margins[best_pre, best_post],
    }
    (folder / "margins.json").write_text(json.dumps(
        {"pre_by_post_ui": [[round(float(m), 4) for m in row] for row in margins]}, indent=1) + "\n")
    np.savez(folder / "pulses.npz", ui=ui, **{tap: pulses.far[tap] for tap in runs.TAPS})
    if plot:
        draw_bathtub(highs, lows, ui, noise, corner, figures, plot)
    figures["cpu_s"] = cpu_seconds() - start
    return figures


def draw_bathtub(highs, lows, ui, noise, corner, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    bers, left, right = eye.bathtub(highs, lows, ui, noise)
    open_ = right > left
    fig, axis = plt.subplots(figsize=(5, 3.4), dpi=90)
    axis.semilogy(left[open_], bers[open_], color="tab:blue")
    axis.semilogy(right[open_], bers[open_], color="tab:blue")
    axis.axhline(eye.TARGET_BER, color="tab:red", linewidth=0.8)
    axis.set_xlim(-0.6, 0.6)
    axis.set_ylim(bers.min(), bers.max())
    axis.set_xlabel("sampling time from the best phase (UI)")
    axis.set_ylabel("bit error ratio")
    axis.set_title(f"worst-case bathtub, {corner}: {figures['timing_margin_ui']:.2f} UI at 1e-12",
                   fontsize=10)
    axis.grid(True, which="major", linewidth=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="peak-distortion model bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", type=pathlib.Path)
    parser.add_argument("--codes", type=int, nargs=4, metavar=("MODULATION", "SINK", "PRE", "POST"),
                        help="codes to run at, instead of the plan's codes and the FFE reset values")
    parser.add_argument("--plot", type=pathlib.Path, help="bathtub PNG")
    args = parser.parse_args(argv)
    folder = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / f"model.{args.corner}"))
    try:
        codes = tuple(args.codes) if args.codes else bench.plan_codes(args.corner) + (bench.FFE_PRE, bench.FFE_POST)
        figures = model_figures(args.corner, folder, codes, args.plot)
    except (spice.SimulationError, PulseError, measure.MeasureError, raw.RawError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
