#!/usr/bin/env python3
"""The cal bench: the calibration path at one corner and sample, searched by the calibration module."""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from smitx import calbench, cells, measure, raw, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibration bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", type=pathlib.Path)
    args = parser.parse_args(argv)
    folder = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / f"cal.{args.corner}"))
    try:
        text = cells.netlist(calbench.DRIVER_CELLS)
        figures, _ = calbench.calibrate_corner(args.corner, folder.resolve(), text)
    except (spice.SimulationError, measure.MeasureError, raw.RawError, ValueError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
