#!/usr/bin/env python3
"""The logic bench: the RTL in Icarus, closed around plants of the output stage, and its reset test."""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from smitx import logic, spice  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="logic bench")
    parser.add_argument("--out", type=pathlib.Path)
    parser.add_argument("--verbose", action="store_true", help="print every check of every case")
    args = parser.parse_args(argv)
    folder = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "logic"))
    try:
        figures, report = logic.run_cases(folder.resolve())
    except (spice.SimulationError, ValueError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, result in report.items():
        for check, passed, value in result["checks"]:
            if args.verbose or not passed:
                print(f"# {name} {check} {'pass' if passed else 'FAIL'} {value:g}")
    print(f"failures = {figures['failures']}")
    print(f"cases = {figures['cases']}")
    print(f"reset_unknown_outputs = {figures['reset_unknown_outputs']}")
    print(f"cpu_s = {figures['cpu_s']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
