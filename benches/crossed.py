"""Each block's unit bench at the crossed corners that the specification's ranges allow.

Outside CI: `make crossed` runs it and writes build/crossed/results.txt. A bench that stops
(no operating point, a time step too small, a failed measurement) is recorded as failed, and
the run exits non-zero where any did."""

import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from smitx import spice  # noqa: E402

# process and passives apart, and the fast devices at low supply and high temperature
CROSSINGS = {
    "fast_hot_low": {"process": "ff", "res": "bcs", "cap": "bcs", "hbt": "bcs",
                     "vdd": 2.375, "temp": 105, "params": {"vddl": 1.14}},
    "slow_devices_fast_passives": {"process": "ss", "res": "bcs", "cap": "bcs", "hbt": "wcs",
                                   "vdd": 2.375, "temp": 105, "params": {"vddl": 1.14}},
    "fast_devices_slow_passives": {"process": "ff", "res": "wcs", "cap": "wcs", "hbt": "bcs",
                                   "vdd": 2.625, "temp": -40, "params": {"vddl": 1.26}},
}


def crossings():
    """The crossed corners with the locked cold corner (slow devices at low supply and -40 C) first."""
    table = {"cold": spice.corner("cold")}
    table.update(CROSSINGS)
    return table


def run_one(deck, name, conditions, out):
    folder = out / f"{deck.stem}.{name}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(spice.header(name, conditions))
    env = dict(os.environ, SIGNOFF_HEADER=str(header))
    with open(folder / "bench.out", "w") as log:
        proc = subprocess.Popen([sys.executable, "-m", "smitx.spice", str(deck), "--corner", "typ",
                                 "--out", str(folder)], cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "bench.out").read_text()
    figures = spice.figures(text)
    ok = proc.returncode == 0 and bool(figures)
    if ok:
        detail = " ".join(f"{key}={value:.4g}" for key, value in figures.items())
    else:
        detail = (text.strip().splitlines() or ["no output"])[-1]
    return deck.stem, name, ok, usage.ru_utime + usage.ru_stime, detail


def main(argv=None):
    parser = argparse.ArgumentParser(description="unit benches at the crossed corners")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "crossed")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("blocks", nargs="*", help="block names (default: every unit bench)")
    args = parser.parse_args(argv)
    decks = sorted((ROOT / "benches" / "blocks").glob("*.sp"))
    if args.blocks:
        decks = [d for d in decks if d.stem in args.blocks]
        if len(decks) != len(set(args.blocks)):
            print("error: a named block has no unit bench", file=sys.stderr)
            return 2
    args.out.mkdir(parents=True, exist_ok=True)
    jobs = [(deck, name, conditions) for deck in decks for name, conditions in crossings().items()]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, args.out), jobs))
    lines = [f"{block:16s} {name:28s} {'ran' if ok else 'FAILED':6s} {cpu:7.1f} s  {detail}"
             for block, name, ok, cpu, detail in results]
    (args.out / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = sum(1 for r in results if not r[2])
    print(f"crossed runs = {len(results)}\ncrossed failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
