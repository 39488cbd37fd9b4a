"""Plots the channel's |S21| from an ngspice AC run into doc/channel_loss.png."""

import argparse
import pathlib
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from channel import ladder, response  # noqa: E402

CIRCUIT = "\n".join([
    "xchannel in inn out outn 0 channel",
    "rinn inn 0 50",
    "routn outn 0 50",
])


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the channel loss")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "channel_loss.png")
    args = parser.parse_args(argv)

    with tempfile.TemporaryDirectory() as folder:
        f, _, s21 = response.measure_ac(ladder.read() + CIRCUIT, folder, fstop=10e9, step=10e6)

    for at in (1e9, 2.5e9, 5e9, 10e9):
        print(f"loss_{at / 1e9:g}ghz = {response.loss_db(f, s21, at):.2f}")

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(f / 1e9, 20 * np.log10(np.abs(s21)), label="ladder, ngspice AC")
    axes.plot(f / 1e9, -ladder.target_loss_db(f), "--", label="skin plus dielectric target")
    axes.set_xlim(0, 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("35 cm FR-4 stripline, one 50 ohm side")
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
