"""The driver level as the calibration logic sees it: swing and pad common mode against the codes,
from operating points, and the far end's slow common-mode pole."""

import json
import pathlib

import numpy as np

from smitx import bench, spice

from . import runs

MODULATION_STEP = 40
BIAS_STEP = 40

# (modulation offset, bias offset, data) of each operating point
POINTS = ((0, 0, 1), (0, 0, 0), (MODULATION_STEP, 0, 1), (0, BIAS_STEP, 0))


def far_end_balanced(vdd):
    """The far end as the pads see it on balanced data: the coupling capacitors hold the common
    mode, so each side carries 50 ohm of differential load and no common-mode current."""
    return "\n".join([
        "xchannel padp padn farp farn 0 channel",
        f"vvddrx vddrx 0 {vdd:.4f}",
        "xfarpadp farp vddrx 0 pad",
        "xfarpadn farn vddrx 0 pad",
        f"rfarend farp farn {2 * bench.FAR_END:g}",
    ]) + "\n"


def code_changes(prefix, old, new, bits, vddl):
    return [f"alter v{prefix}{k} dc = {vddl if (new >> k) & 1 else 0}"
            for k in range(bits) if (old >> k) & 1 != (new >> k) & 1]


def data_changes(vdd, bit):
    high, low = vdd, vdd - runs.LOW
    return [f"alter v{tap}{side} dc = {level:.4f}" for tap in runs.TAPS
            for side, level in (("p", high if bit else low), ("n", low if bit else high))]


def plant_control(vdd, vddl, codes):
    """The operating points in turn, each code and data source altered from the one before."""
    modulation, sink = codes
    lines = [".control"]
    state = (modulation, sink, 0)
    for index, (step_mod, step_bias, bit) in enumerate(POINTS):
        point = (modulation + step_mod, sink + step_bias, bit)
        lines += code_changes("mod", state[0], point[0], 10, vddl)
        lines += code_changes("sink", state[1], point[1], 10, vddl)
        if point[2] != state[2]:
            lines += data_changes(vdd, point[2])
        lines += [
            "op",
            "let diff = v(padp) - v(padn)",
            "let common = (v(padp) + v(padn)) / 2",
            f'echo "point{index}_diff = $&diff"',
            f'echo "point{index}_common = $&common"',
        ]
        state = point
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def plant_deck(corner, codes):
    vdd, vddl = bench.conditions(corner)
    modulation, sink = codes
    body = runs.driver_bench(corner, (modulation, sink, 0, 0), far_end=far_end_balanced(vdd))
    return spice.wrap(body + "\n" + plant_control(vdd, vddl, codes), corner, title=f"smitx plant at {corner}")


def fit_plant(corner, vdd, codes, readings):
    """Swing and common-mode coefficients from the points' pad readings.

    Static data either way puts +-swing/2 across the pads, so each reading is
    diff = (2 bit - 1) (a0 + a1 modulation) / 2 + offset, and
    common = c0 + c_mod modulation + c_bias bias; both are least-squares fits."""
    modulation, sink = codes
    if len(readings) != len(POINTS):
        raise spice.SimulationError(f"the plant has {len(readings)} readings for {len(POINTS)} points")
    rows_swing, rows_common, diffs, commons = [], [], [], []
    for (step_mod, step_bias, bit), (diff, common) in zip(POINTS, readings):
        sign = 1 if bit else -1
        code = modulation + step_mod
        rows_swing.append([sign / 2, sign * code / 2, 1.0])
        rows_common.append([1.0, code, sink + step_bias])
        diffs.append(diff)
        commons.append(common)
    (a0, a1, _), *_ = np.linalg.lstsq(np.array(rows_swing), np.array(diffs), rcond=None)
    (c0, c_mod, c_bias), *_ = np.linalg.lstsq(np.array(rows_common), np.array(commons), rcond=None)
    if not a1 > 0:
        raise spice.SimulationError(f"the swing does not rise with the modulation code ({a1 * 1e3:.4g} mV a code)")
    termination = bench.termination(corner)
    return {
        "corner": corner,
        "vdd": vdd,
        "swing_mvppd": [float(a0 * 1e3), float(a1 * 1e3)],
        "cm_v": [float(c0), float(c_mod), float(c_bias)],
        "cm_tau_ns": coupling() * (termination + bench.FAR_END) * 1e9,
        "comparator_offset_mv": 0.0,
        "cm_instant": bench.FAR_END / (termination + bench.FAR_END),
    }


def coupling():
    value = bench.FAR_END_COUPLING.strip().lower()
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)


def measure_plant(corner, folder, codes=None):
    """Fits the plant at a corner around the plan's (modulation, sink) codes, writes plant.json in
    the folder and returns it."""
    folder = spice.prepare(pathlib.Path(folder))
    vdd, _ = bench.conditions(corner)
    codes = codes or bench.plan_codes(corner)
    log = runs.run(plant_deck(corner, codes), folder, "plant")
    found = spice.figures(log)
    readings = []
    for index in range(len(POINTS)):
        keys = (f"point{index}_diff", f"point{index}_common")
        if any(key not in found for key in keys):
            raise spice.SimulationError(f"the plant's operating point {index} printed no pad levels")
        readings.append(tuple(found[key] for key in keys))
    plant = fit_plant(corner, vdd, codes, readings)
    (folder / "plant.json").write_text(json.dumps(plant, indent=2) + "\n")
    return plant
