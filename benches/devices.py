#!/usr/bin/env python3
"""The devices bench: the worst voltages and currents of every kit device of the lane, sampled
every 50 ps on static and then live data with the tails running, and in burst idle."""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from smitx import bench, codes, flatten, lanedeck, measure, raw, spice  # noqa: E402

STEP = 50e-12
IDLE_AT = 20e-9
STOP = 24e-9
WINDOWS = {"running": (lanedeck.TX_ON + 1e-9, IDLE_AT), "idle": (IDLE_AT + 2e-9, STOP)}


def expand_includes(text):
    def inline(match):
        path = pathlib.Path(match.group(1))
        if not path.is_file():
            raise spice.SimulationError(f"an included file is missing: {path}")
        return path.read_text()
    return re.sub(r"(?im)^\.include\s+(\S+)\s*$", inline, text)


def worst(devices, states):
    """Worst figures over the states: each state maps vector names to one-point values."""
    figures = {
        "npn_vce_bias_max_v": -1e9, "npn_vce_signal_max_v": -1e9, "npn_vce_signal_min_v": 1e9,
        "npn_ic_per_emitter_max_ma": -1e9, "npn_ib_min_ua": 1e9,
        "mos_lv_max_v": -1e9, "mos_hv_max_v": -1e9,
    }
    where = {}

    def voltage(state, node):
        if node == "0":
            return 0.0
        key = f"v({node})"
        if key not in state:
            raise spice.SimulationError(f"no voltage for node {node} in the run")
        return np.asarray(state[key], dtype=float)

    def record(name, values, device, higher=True):
        value = float(np.max(values)) if higher else float(np.min(values))
        if (value > figures[name]) if higher else (value < figures[name]):
            figures[name] = value
            where[name] = device

    counted = {"npn": 0, "mos": 0}
    for label, state in states.items():
        for path, kind, nodes, values in devices:
            v = {terminal: voltage(state, node) for terminal, node in nodes.items()}
            if kind == flatten.NPN:
                counted["npn"] += 1
                vce = v["c"] - v["e"]
                if flatten.is_bias_fed(path):
                    record("npn_vce_bias_max_v", vce, (path, label))
                else:
                    record("npn_vce_signal_max_v", vce, (path, label))
                    record("npn_vce_signal_min_v", vce, (path, label), higher=False)
                base = f"i(@q.{path}.qnpn13g2[ib])"
                collector = f"i(@q.{path}.qnpn13g2[ic])"
                if base not in state or collector not in state:
                    raise spice.SimulationError(f"no currents saved for {path}")
                record("npn_ic_per_emitter_max_ma", np.asarray(state[collector]) / values["nx"] * 1e3, (path, label))
                record("npn_ib_min_ua", np.asarray(state[base]) * 1e6, (path, label), higher=False)
            else:
                counted["mos"] += 1
                terminals = np.broadcast_arrays(*v.values())
                spread = np.max(terminals, axis=0) - np.min(terminals, axis=0)
                name = "mos_lv_max_v" if "_lv_" in kind else "mos_hv_max_v"
                record(name, spread, (path, label))
    if counted["npn"] == 0:
        raise spice.SimulationError("the lane holds no npn13G2")
    return figures, where


def main(argv=None):
    parser = argparse.ArgumentParser(description="device voltages and currents of the lane")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", type=pathlib.Path)
    args = parser.parse_args(argv)
    folder = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / f"devices.{args.corner}"))
    try:
        folder = spice.prepare(folder)
        control = "\n".join([
            ".option savecurrents interp",
            ".control",
            "set filetype=binary",
            f"tran {STEP:.3g} {STOP:.4g}",
            "write devices.raw",
            ".endc",
        ])
        deck = lanedeck.build_deck(args.corner, folder, codes.lookup(args.corner) + (bench.FFE_PRE, bench.FFE_POST), control, idle_at=IDLE_AT)
        spice.run(deck, folder, name="devices")
        devices = flatten.devices(expand_includes(deck))
        data = raw.read(folder / "devices.raw")
        time = data["time"]
        states = {}
        for label, (start, stop) in WINDOWS.items():
            inside = (time >= start) & (time <= stop)
            if inside.sum() < 2:
                raise spice.SimulationError(f"the run holds no samples in the {label} window")
            states[label] = {key: value[inside] for key, value in data.items()}
        figures, where = worst(devices, states)
    except (spice.SimulationError, flatten.NetlistError, measure.MeasureError, raw.RawError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        device, state = where.get(key, ("none", "-"))
        print(f"{key} = {value:.6g}")
        print(f"  worst {key}: {device} ({state})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
