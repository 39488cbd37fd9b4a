#!/usr/bin/env python3
"""The start bench: the driver level from zero supplies, with bias_settle_ns (the slowest bias node
to settle within 1% of its operating point, from the reference current's edge) and the supply
current of each block in the operating point."""

import argparse
import math
import os
import pathlib
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from smitx import bench, lanedeck, measure, raw, spice, start  # noqa: E402


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def node_value(data, node, what):
    key = f"v({node})"
    if key not in data:
        raise measure.MeasureError(f"the {what} holds no node {node}")
    return data[key]


def main(argv=None):
    parser = argparse.ArgumentParser(description="power-up of the driver level at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", type=pathlib.Path, default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = (args.out or ROOT / "build" / "runs" / f"start.{args.corner}").resolve()

    try:
        modulation, sink = bench.plan_codes(args.corner)
        codes = (modulation, sink, bench.FFE_PRE, bench.FFE_POST)
        nodes = start.measured_nodes(bench.FFE_PRE, bench.FFE_POST)
        saved = nodes + sorted(set(start.AGAINST.values()))
        stop = start.REFERENCE_START + start.RUN_AFTER
        text, instances, meters = start.body(args.corner, codes, saved, stop)
        deck = lanedeck.deck(f"smitx start at {args.corner}", args.corner, text)
        spice.run(deck, folder, name="start")

        point = raw.read(folder / "start_op.raw")
        run = raw.read(folder / "start.raw")

        def across(data, node, what):
            value = node_value(data, node, what)
            return value - node_value(data, start.AGAINST[node], what) if node in start.AGAINST else value

        finals = {node: float(across(point, node, "operating point")[0]) for node in nodes}
        waves = {node: across(run, node, "power-up") for node in nodes}
        times = start.settle_times(run["time"], waves, finals, start.REFERENCE_START)
        node, slowest = start.slowest(times)
        overshoots = {name: start.overshoot(run["time"], waves[name], finals[name], start.REFERENCE_START, name)
                      for name in start.BIAS_NODES["bias"]}
        values = {key: float(point[key][0]) for key in meters if key in point}
        currents, totals = start.block_currents(values, instances)
    except (spice.SimulationError, measure.MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    vdd, vddl = bench.conditions(args.corner)
    print(f"modulation_code = {modulation}")
    print(f"sink_code = {sink}")
    window = start.RUN_AFTER * 1e9
    for name in nodes:
        label = name.replace("xdriver.", "").replace(".", "_")
        print(f"settle_{label}_ns = {min(times[name] * 1e9, window):.3f}")
    for name in start.BIAS_NODES["bias"]:
        label = name.replace("xdriver.", "").replace(".", "_")
        print(f"overshoot_{label}_pct = {overshoots[name] * 100:.3f}")
    for (name, net), value in sorted(currents.items()):
        print(f"current_{name[1:]}_{net}_ma = {value * 1e3:.4f}")
    print(f"current_vdd_ma = {totals['vdd'] * 1e3:.3f}")
    print(f"current_vddl_ma = {totals['vddl'] * 1e3:.3f}")
    print(f"power_mw = {(totals['vdd'] * vdd + totals['vddl'] * vddl) * 1e3:.2f}")
    # a node still outside its band at the end is printed at the run's length, a lower bound
    unsettled = [name for name in nodes if math.isinf(times[name])]
    for name in unsettled:
        print(f"beyond_run = {name}")
    print(f"bias_settle_beyond_run = {len(unsettled)}")
    print(f"bias_settle_node = {node}")
    print(f"bias_settle_ns = {min(slowest * 1e9, window):.3f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
