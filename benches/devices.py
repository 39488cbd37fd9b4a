#!/usr/bin/env python3
"""The devices bench: the worst voltages and currents of every kit device of the lane in DC,
with the tails running and in burst idle."""

import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from smitx import bench, flatten, lanedeck, measure, raw, spice  # noqa: E402

NOMINAL = (712, 320, bench.FFE_PRE, bench.FFE_POST)
STATES = ("live", "idle")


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
            raise spice.SimulationError(f"no voltage for node {node} in the operating point")
        return float(state[key][0])

    def record(name, value, device, higher=True):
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
                record("npn_ic_per_emitter_max_ma", float(state[collector][0]) / values["nx"] * 1e3, (path, label))
                record("npn_ib_min_ua", float(state[base][0]) * 1e6, (path, label), higher=False)
            else:
                counted["mos"] += 1
                terminals = list(v.values())
                spread = max(terminals) - min(terminals)
                name = "mos_lv_max_v" if "_lv_" in kind else "mos_hv_max_v"
                record(name, spread, (path, label))
    if counted["npn"] == 0:
        raise spice.SimulationError("the lane holds no npn13G2")
    return figures, where


def main(argv=None):
    parser = argparse.ArgumentParser(description="device voltages and currents of the lane")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "typ"))
    parser.add_argument("--out", type=pathlib.Path)
    parser.add_argument("--standin", action="append", default=[])
    args = parser.parse_args(argv)
    folder = args.out or pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / f"devices.{args.corner}"))
    try:
        folder = spice.prepare(folder)
        control = "\n".join([
            ".option savecurrents",
            ".control",
            "set filetype=binary",
            "op",
            "write live.raw",
            "alter vtxon dc=0",
            "op",
            "write idle.raw",
            ".endc",
        ])
        deck = lanedeck.build_deck(args.corner, folder, NOMINAL, control, set(args.standin), steady=True)
        spice.run(deck, folder, name="devices")
        devices = flatten.devices(expand_includes(deck))
        states = {state: raw.read(folder / f"{state}.raw") for state in STATES}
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
