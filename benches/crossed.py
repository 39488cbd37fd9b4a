"""Each block's unit bench at the crossed corners that the specification's ranges allow.

Outside CI: `make crossed` runs it and writes build/crossed/results.txt. Each block's unit bench
runs in time, and its operating point goes through the devices bench, whose figures are judged
against the limits of the device rows. A bench that stops (no operating point, a time step too
small, a failed measurement) is recorded as failed, and the run exits non-zero where any did or
where a device figure lies beyond its row's limit."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import tomllib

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


def device_limits(config=ROOT / "signoff" / "smitx.toml"):
    """The device rows' limits, keyed by the devices bench's figure."""
    rows = tomllib.loads(pathlib.Path(config).read_text()).get("spec", [])
    limits = {}
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == "devices":
            limits[figure] = ("max", row["max"]) if "max" in row else ("min", row["min"])
    if not limits:
        raise ValueError(f"{config} holds no device row")
    return limits


def beyond(figures, limits):
    """The device figures outside their rows' limits, as text."""
    out = []
    for figure, (side, limit) in limits.items():
        if figure in figures and (figures[figure] > limit if side == "max" else figures[figure] < limit):
            out.append(f"{figure} {figures[figure]:.4g} ({side} {limit:g})")
    return out


def run_logged(command, folder, log_name, env):
    with open(folder / log_name, "w") as log:
        proc = subprocess.Popen(command, cwd=ROOT, env=env, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime, (folder / log_name).read_text()


def last_line(text):
    return (text.strip().splitlines() or ["no output"])[-1]


def run_one(deck, name, conditions, out, limits):
    folder = out / f"{deck.stem}.{name}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.sp"
    header.write_text(spice.header(name, conditions))
    env = dict(os.environ, SIGNOFF_HEADER=str(header))

    # transient
    status, cpu, text = run_logged([sys.executable, "-m", "smitx.spice", str(deck), "--corner", "typ",
                                    "--out", str(folder)], folder, "bench.out", env)
    figures = spice.figures(text)
    ok = status == 0 and bool(figures)
    detail = " ".join(f"{key}={value:.4g}" for key, value in figures.items()) if ok else last_line(text)

    # operating point
    status, seconds, text = run_logged([sys.executable, str(ROOT / "benches" / "devices.py"), "--corner", "typ",
                                        "--unit", deck.stem, "--out", str(folder / "devices")],
                                       folder, "devices.out", env)
    cpu += seconds
    printed = spice.figures(text)
    if status != 0 or "devices_judged" not in printed:
        return deck.stem, name, "FAILED", cpu, f"{detail} | devices failed: {last_line(text)}"
    figures = {key: value for key, value in printed.items() if key in limits}
    worst = dict(re.findall(r"^\s+worst (\S+): (\S+)", text, re.MULTILINE))
    found = beyond(figures, limits)
    if found:
        dc = "; ".join(f"{item} at {worst.get(item.split()[0], 'an unnamed device')}" for item in found)
    elif figures:
        dc = "within the device rows"
    else:
        dc = "no device under a device row"
    state = "FAILED" if not ok else "BEYOND" if found else "ran"
    return deck.stem, name, state, cpu, f"{detail} | dc {dc}"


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
    limits = device_limits()
    jobs = [(deck, name, conditions) for deck in decks for name, conditions in crossings().items()]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(*job, args.out, limits), jobs))
    lines = [f"{block:16s} {name:28s} {state:6s} {cpu:7.1f} s  {detail}"
             for block, name, state, cpu, detail in results]
    (args.out / "results.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = sum(1 for r in results if r[2] == "FAILED")
    found = sum(1 for r in results if r[2] == "BEYOND")
    print(f"crossed runs = {len(results)}\ncrossed failures = {failed}\ncrossed device findings = {found}")
    return 1 if failed or found else 0


if __name__ == "__main__":
    sys.exit(main())
