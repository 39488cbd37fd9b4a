#!/usr/bin/env python3
"""The devices bench: the worst npn13G2 and MOS voltages and currents in DC, from operating points of
the driver level at calibration codes around the corner's own and of every block's unit bench."""

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from smitx import bench, flatten, raw, spice  # noqa: E402

UNIT_BENCHES = ROOT / "benches" / "blocks"
DRIVER = ROOT / "ip" / "levels" / "driver.sp"

# calibration lands anywhere inside the swing row (760 to 840 mVppd) and the common-mode row
# (25 mV either side of vdd - 0.5 V), so the codes bracket the corner's own by those spreads
SWING_SPREAD = 0.05
CM_SPREAD = 0.025

# static data as the 4:1 mux leaves it: vdd or 0.3 V below through its 150 ohm loads
DATA_SWING = 0.3
DATA_SOURCE = 150
FLIP_STEPS = 8

FIGURES = {
    "npn_vce_bias_max_v": max, "npn_vce_signal_max_v": max, "npn_vce_signal_min_v": min,
    "npn_ic_per_emitter_max_ma": max, "npn_ib_min_ua": min, "mos_lv_max_v": max, "mos_hv_max_v": max,
}
DRIVEN_PORTS = {"prep", "pren", "mainp", "mainn", "postp", "postn", "iref", "on", "cmpclk", "vdd", "vddl", "gnd"}
OUTPUT_PORTS = {"cmpout", "padp", "padn", "vtail"}
ANALYSIS = re.compile(r"^\.(save|tran|ac|dc|op|noise|meas|measure|print|plot|four|end)\b", re.IGNORECASE)


class Run:
    def __init__(self, label, elements, points, rows=(0,), sweep=None):
        self.label = label
        self.devices = flatten.devices(elements)
        self.classes = flatten.classify(elements)
        self.points = points
        self.rows = list(rows)
        self.sweep = sweep
        self.data = None
        self.seconds = 0.0


def code_settings(corner):
    """The two ends of what calibration can pick at the corner, as (label, modulation, sink) codes.

    The plan's tail for 800 mVppd into the corner's termination beside the far end's 50 ohm, and
    the sink that then puts the pads at vdd - 0.5 V, are taken at opposite ends of the swing and
    common-mode rows: the largest tail with the smallest sink (pads at their highest) and the
    smallest tail with the largest sink (pads at their lowest). The DACs' steps turn them into
    codes, and a sink below zero is code 0, where the search ends at the slow corner."""
    r = bench.termination(corner)
    tail = bench.plan_tail(corner)
    settings = []
    for label, swing, drop in (("high tail", 1 + SWING_SPREAD, bench.CM_DROP - CM_SPREAD),
                               ("low tail", 1 - SWING_SPREAD, bench.CM_DROP + CM_SPREAD)):
        modulation = tail * swing
        sink = drop / r - modulation / 2
        settings.append((label, bench.code(modulation, bench.MOD_STEP), bench.code(sink, bench.SINK_STEP)))
    return settings


def groups(corner):
    """Driver states that share their codes and tx_on, so that one operating point starts each.

    The training weights (pre and post at zero) carry the whole tail in the main pair, the
    widest static pad levels calibration leaves. Burst idle is taken with the largest tail, whose
    keepers carry the most. Selection and swap differ from group to group."""
    (high, high_mod, high_sink), (low, low_mod, low_sink) = code_settings(corner)
    return [
        {"label": f"{high} (mod {high_mod} sink {high_sink}), training weights", "mod": high_mod,
         "sink": high_sink, "pre": 0, "post": 0, "tx_on": True, "flip": True, "sel": 0, "swap": 0},
        {"label": f"{low} (mod {low_mod} sink {low_sink}), register weights", "mod": low_mod,
         "sink": low_sink, "pre": bench.FFE_PRE, "post": bench.FFE_POST, "tx_on": True, "flip": True,
         "sel": 3, "swap": 1},
        {"label": f"{high} (mod {high_mod} sink {high_sink}), register weights, burst idle", "mod": high_mod,
         "sink": high_sink, "pre": bench.FFE_PRE, "post": bench.FFE_POST, "tx_on": False, "flip": False,
         "sel": 1, "swap": 0},
    ]


def steps(group):
    """The flip source's values in a group: data one, and where it flips, small steps to zero."""
    if not group["flip"]:
        return [0.0]
    return [DATA_SWING * k / FLIP_STEPS for k in range(FLIP_STEPS + 1)]


def controls(group, vddl):
    """The level of every code, tx_on and selection input in a group."""
    levels = {"tx_on": vddl * group["tx_on"], "sel0": vddl * (group["sel"] & 1),
              "sel1": vddl * (group["sel"] >> 1), "swap": vddl * group["swap"]}
    for key, width in (("mod", bench.CODE_BITS), ("sink", bench.CODE_BITS), ("pre", 3), ("post", 4)):
        for k in range(width):
            levels[f"{key}{k}"] = vddl * ((group[key] >> k) & 1)
    return levels


def driver_body(corner, group, ports):
    """The bench around the driver level, its inputs at a group's levels and the data at one.

    The flip source moves every p input down from vdd and every n input up from vdd - 0.3 V,
    so sweeping it from 0 to 0.3 V takes static data from one to zero."""
    _, vddl = bench.conditions(corner)
    levels = controls(group, vddl)
    unknown = [p for p in ports if p not in DRIVEN_PORTS | OUTPUT_PORTS | set(levels)]
    if unknown:
        raise spice.SimulationError(f"the driver level has ports the devices bench does not drive: {unknown}")
    absent = [p for p in sorted(DRIVEN_PORTS | set(levels)) if p not in ports]
    if absent:
        raise spice.SimulationError(f"the driver level has no ports {absent}")
    lines = [bench.supplies(), bench.reference_current(steady=True), "von on 0 {vddl}", "vcmpclk cmpclk 0 0",
             "vflip flip 0 dc 0", f"vdatalow vddsource datalow {DATA_SWING}"]
    for tap in ("pre", "main", "post"):
        lines.append(f"edata{tap}p {tap}p_source vddsource flip 0 -1")
        lines.append(f"edata{tap}n {tap}n_source datalow flip 0 1")
        lines += [f"rdata{tap}{side} {tap}{side}_source {tap}{side} {DATA_SOURCE}" for side in "pn"]
    lines += [f"vcode{name} {name} 0 dc {value:.4f}" for name, value in levels.items()]
    connections = ["0" if p == "gnd" else p for p in ports]
    lines.append("xdriver " + " ".join(connections) + " driver")
    return "\n".join(lines) + "\n"


def save_lines(run):
    names = [f"@q.{d.path}.qnpn13g2[{terminal}]" for d in run.devices if d.model == flatten.NPN
             for terminal in ("ic", "ib")]
    return "\n".join(".save all " + " ".join(names[k:k + 8]) for k in range(0, max(len(names), 1), 8)) + "\n"


def driver_runs(corner):
    """One run of the driver level for each group, each in a process of its own.

    A group's first point is found afresh, and its data then walks to zero in steps, each found
    from the last. A change of codes or of tx_on flips level-shifter latches, which no step from
    the last solution follows, and at the slow and fast corners an operating point that ngspice
    found from a fresh start took it tens of minutes or failed after another group's sweep in
    the same process."""
    ports = flatten.subckt_ports(DRIVER.read_text(), "driver")
    blocks = ip_blocks()
    found = []
    for k, group in enumerate(groups(corner)):
        body = driver_body(corner, group, ports)
        deck = spice.wrap(body, corner, title=f"devices bench, driver level at {corner}")
        values = steps(group)
        points = [f"{group['label']}, data one"] + ([f"{group['label']}, data zero"] if group["flip"] else [])
        run = Run("driver", flatten.elements(deck, blocks), points, [0, len(values) - 1][:len(points)], values)
        step = values[1] - values[0] if len(values) > 1 else 1
        control = ["set filetype=binary", f"dc vflip {values[0]:.4f} {values[-1]:.4f} {step:.6f}", "write driver.raw"]
        found.append((run, finish(deck, run, control), "driver.raw", f"driver{k}"))
    return found


def unit_body(text, cells):
    """A unit bench's netlist without its analyses, each source at a steady value.

    A ramped supply is held at the corner's own vdd or vddl, a source with a dc value takes it as
    ngspice's op command does, and a pwl source its last value, where the bench's transient
    leaves it once references and inputs have come up. Other sources keep their level at time
    zero, the first level of a pulse."""
    lines = text.splitlines()
    title = lines[0]
    body = [line for line in flatten.logical_lines("\n".join(lines[1:])) if not ANALYSIS.match(line)]
    elements = flatten.elements("\n".join([title, cells] + body), ())
    ports = {e.nodes[0]: e.value for e in elements if e.kind == "supply"}
    series = [e.nodes for e in elements if e.kind == "constant" and "0" not in e.nodes]
    for _ in series:
        for a, b in series:
            for one, other in ((a, b), (b, a)):
                if one in ports and other not in ports:
                    ports[other] = ports[one]
    held = []
    for line in body:
        words = line.split()
        low = line.lower()
        if words[0][0].lower() in "vi" and flatten.WAVEFORM.search(low):
            head = " ".join(words[:3])
            nets = [w.lower() for w in words[1:3]]
            port = next((ports[n] for n in nets if n in ports), None) if low.startswith("v") else None
            pwl = re.search(r"\bpwl\s*\(([^)]*)\)", low)
            if port and "0" in nets:
                line = f"{head} {{{port}}}"
            elif len(words) > 4 and words[3].lower() == "dc":
                line = f"{head} dc {words[4]}"
            elif pwl:
                points = re.findall(r"\{[^}]*\}|[^\s,{}]+", line[pwl.start(1):pwl.end(1)])
                if len(points) < 2 or len(points) % 2:
                    raise flatten.NetlistError(f"a pwl list without whole pairs: {line!r}")
                line = f"{head} dc {points[-1]}"
        held.append(line)
    return title, "\n".join(held) + "\n"


def unit_run(path, corner):
    levels = "".join(p.read_text() + "\n" for p in spice.level_files())
    title, body = unit_body(path.read_text(), spice.cells_netlist() + levels)
    deck = spice.wrap(body, corner, title=title)
    elements = flatten.elements(deck, ip_blocks())
    run = Run(path.stem, elements, ["operating point"])
    # the operating point is found as a transient starts, since ngspice's op command gave up at
    # the cold corner on benches whose transient start converges by source stepping
    control = ["set filetype=binary", "tran 1p 1p", "write start.raw"]
    return run, finish(deck, run, control), "start.raw"


def ip_blocks():
    return flatten.subckt_names(spice.cells_netlist() + "".join(p.read_text() + "\n" for p in spice.level_files()))


def finish(deck, run, control):
    end = deck.rstrip().rfind(".end")
    return deck[:end] + save_lines(run) + ".control\n" + "\n".join(control) + "\n.endc\n.end\n"


def vector(data, name, run):
    if name not in data:
        raise spice.SimulationError(f"{run.label}: the run saved no {name}")
    values = np.asarray(data[name], dtype=float)
    if values.shape != (len(run.points),) or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{run.label}: {name} holds {values.size} values, not {len(run.points)} "
                                    "finite ones")
    return values


def voltage(data, node, run):
    if node == "0":
        return np.zeros(len(run.points))
    return vector(data, f"v({node})", run)


def worst(runs, complete=True):
    """Worst figures over every run and point, with the device and point that set each."""
    figures = {}
    where = {}

    def record(name, values, device, run):
        pick = FIGURES[name]
        index = int(np.argmax(values) if pick is max else np.argmin(values))
        value = float(values[index])
        if name not in figures or pick(value, figures[name]) != figures[name]:
            figures[name] = value
            where[name] = (device, run.label, run.points[index])

    for run in runs:
        for device in run.devices:
            v = {terminal: voltage(run.data, node, run) for terminal, node in device.nodes.items()}
            if device.model == flatten.NPN:
                if device.path not in run.classes:
                    raise spice.SimulationError(f"{run.label}: {device.path} has no class")
                kind = run.classes[device.path][0]
                vce = v["c"] - v["e"]
                if kind == flatten.BIAS:
                    record("npn_vce_bias_max_v", vce, device.path, run)
                else:
                    record("npn_vce_signal_max_v", vce, device.path, run)
                    record("npn_vce_signal_min_v", vce, device.path, run)
                current = vector(run.data, f"i(@q.{device.path}.qnpn13g2[ic])", run)
                base = vector(run.data, f"i(@q.{device.path}.qnpn13g2[ib])", run)
                emitters = device.nx * device.multiplier
                record("npn_ic_per_emitter_max_ma", current / emitters * 1e3, device.path, run)
                record("npn_ib_min_ua", base * 1e6, device.path, run)
            else:
                stacked = np.vstack(list(v.values()))
                spread = stacked.max(axis=0) - stacked.min(axis=0)
                name = "mos_lv_max_v" if "_lv_" in device.model else "mos_hv_max_v"
                record(name, spread, device.path, run)
    missing = [name for name in FIGURES if name not in figures]
    if missing and complete:
        raise spice.SimulationError(f"no device to judge for {', '.join(missing)}")
    return figures, where


def write_classes(run, folder):
    lines = []
    for path, (kind, base, drive) in sorted(run.classes.items()):
        shown = "none" if math.isinf(drive) else f"{drive:.0f}"
        lines.append(f"{kind:6s} {shown:>8s}  {path}  base {base}")
    (folder / "classes.txt").write_text("\n".join(lines) + "\n")


def simulate(job):
    run, deck, rawname, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    write_classes(run, folder)
    start = time.monotonic()
    try:
        spice.run(deck, folder, name=run.label)
    finally:
        run.seconds = time.monotonic() - start
    run.data = states(raw.read(folder / rawname), run)
    return run


def states(data, run):
    """The rows of the driver's sweeps that hold states, or the starting point of a transient."""
    if "time" in data:
        if run.sweep is not None or data["time"][0] != 0:
            raise spice.SimulationError(f"{run.label}: the transient does not start at time zero")
        return {name: values[:1] for name, values in data.items()}
    sweep = data.get("v(v-sweep)")
    if sweep is None or run.sweep is None:
        raise spice.SimulationError(f"{run.label}: the run holds neither a sweep nor a transient")
    if len(sweep) != len(run.sweep) or not np.allclose(sweep, run.sweep, atol=1e-6):
        raise spice.SimulationError(f"{run.label}: the sweeps hold {len(sweep)} of their {len(run.sweep)} rows")
    return {name: values[run.rows] for name, values in data.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="device voltages and currents of the lane in DC")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", type=pathlib.Path)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at a time")
    parser.add_argument("--keep-going", action="store_true",
                        help="print the figures of the runs that worked even when one failed")
    parser.add_argument("--unit", action="append", default=[],
                        help="only this block's unit bench, without the driver level (repeatable)")
    args = parser.parse_args(argv)
    benches = sorted(UNIT_BENCHES.glob("*.sp"))
    if args.unit:
        benches = [path for path in benches if path.stem in args.unit]
        if len(benches) != len(set(args.unit)):
            print("error: a named block has no unit bench", file=sys.stderr)
            return 2
    folder = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / f"devices.{args.corner}"))
    folder.mkdir(parents=True, exist_ok=True)

    errors = []
    jobs = []
    try:
        if not args.unit:
            jobs += [(run, deck, rawname, folder / name) for run, deck, rawname, name in driver_runs(args.corner)]
    except (spice.SimulationError, flatten.NetlistError) as exc:
        errors.append(f"driver: {exc}")
    for path in benches:
        try:
            run, deck, rawname = unit_run(path, args.corner)
            jobs.append((run, deck, rawname, folder / path.stem))
        except (spice.SimulationError, flatten.NetlistError) as exc:
            errors.append(f"{path.stem}: {exc}")

    finished = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        futures = {pool.submit(simulate, job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            run = futures[future][0]
            try:
                finished.append(future.result())
            except (spice.SimulationError, raw.RawError) as exc:
                errors.append(f"{run.label}: {exc}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_seconds = cpu.ru_utime + cpu.ru_stime
    (folder / "runs.txt").write_text("".join(f"{job[3].name:16s} {len(job[0].sweep or [0]):3d} rows "
                                             f"{job[0].seconds:7.1f} s\n" for job in jobs))

    for message in errors:
        print(f"error: {message}", file=sys.stderr)
    if errors and not args.keep_going:
        print(f"cpu_s = {cpu_seconds:.1f}")
        return 1
    finished.sort(key=lambda r: (r.label, r.points[0]))
    try:
        summary = [f"{run.label:8s} {run.points[0][:60]:60s} {name:28s} {value:10.4g}" for run in finished
                   for name, value in worst([run], complete=False)[0].items()]
        (folder / "figures.txt").write_text("\n".join(summary) + "\n")
        figures, where = worst(finished, complete=not args.unit)
        if args.unit:
            judged = sum(len(run.devices) for run in finished)
            print(f"devices_judged = {judged}")
            if judged == 0 and not errors:
                print(f"cpu_s = {cpu_seconds:.1f}")
                return 0
        if not figures:
            raise spice.SimulationError("no device to judge")
    except spice.SimulationError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    # a block alone may hold no device of a kind, and then that figure is not printed
    for name in (name for name in FIGURES if name in figures):
        value = figures[name]
        device, label, point = where[name]
        print(f"{name} = {value:.6g}")
        print(f"  worst {name}: {device} ({label}, {point})")
    print(f"cpu_s = {cpu_seconds:.1f}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
