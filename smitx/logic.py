"""The logic in Icarus: its bench's cases on plants of the output stage, and the codes it finds on a plant."""

import pathlib
import re
import resource
import shutil
import subprocess

from . import bench, prbs
from .spice import ROOT, SimulationError

RTL = [ROOT / "rtl" / name for name in ("follow.sv", "calibration.sv", "synchroniser.sv", "prbs7_word.sv",
                                        "serialiser.sv", "smitx_logic.sv")]
TESTBENCH = ROOT / "tb" / "logic_tb.sv"
CORNERS = ("typ", "slow", "fast", "cold", "hot")
FAR_END_COUPLING = 10e-9
RUN_LIMIT = 600

# comparator offset of each corner's plant, at the pads
OFFSET_MV = {"typ": 0.0, "slow": 6.0, "fast": -6.0, "cold": 12.0, "hot": -12.0}
TRACK_OFFSET_MV = 15.0
TRACK_DRIFT = 1.02
TRACK_WORDS = 60000
OUT_OF_RANGE_OHM = 80.0
SWING_GAIN_ERROR = 1.05

CHECK_LINE = re.compile(r"check (\w+) (pass|fail) (-?\d+(?:\.\d+)?)")
CODES_LINE = re.compile(r"codes (\d+) (\d+) (\d+)")
RESET_LINE = re.compile(r"reset_unknown_outputs (\d+)")
END_LINE = re.compile(r"end (\w+) (\d+)")
SERIAL_LINE = re.compile(r"ser (\d+)")
PLANT_KEYS = ("vdd", "swing_mvppd", "cm_v", "cm_tau_ns", "comparator_offset_mv")

# causes in the status register
CAUSE_SWING_END = 1
CAUSE_COMMON_END = 2


def corner_termination(corner):
    """bench.termination() at the corner's own temperature, whatever corner signoff runs this bench at."""
    values = bench.corner(corner)
    sheet = bench.SHEET[values.get("res", "typ")] / bench.SHEET["typ"]
    return bench.TERMINATION * sheet * (1 + bench.TERMINATION_TEMPCO * (values["temp"] - 27))


def plant(corner, termination=None, offset_mv=None, swing_scale=1.0):
    """The output stage seen by the logic at a corner, from the plan's termination and DAC steps.

    swing = 2 tail (R || 50 ohm) and pad common mode = vdd - R (sink + tail / 2), both affine in
    the codes. cm_instant is the share of a common-mode step that reaches the pad at once."""
    r = corner_termination(corner) if termination is None else termination
    vdd = float(bench.corner(corner)["vdd"])
    parallel = r * bench.FAR_END / (r + bench.FAR_END)
    return {
        "corner": corner,
        "vdd": vdd,
        "swing_mvppd": [0.0, 2 * bench.MOD_STEP * parallel * 1000 * swing_scale],
        "cm_v": [vdd, -r * bench.MOD_STEP / 2, -r * bench.SINK_STEP],
        "cm_tau_ns": FAR_END_COUPLING * (r + bench.FAR_END) * 1e9,
        "comparator_offset_mv": OFFSET_MV.get(corner, 0.0) if offset_mv is None else offset_mv,
        "cm_instant": bench.FAR_END / (r + bench.FAR_END),
    }


def plusargs(values, prefix=""):
    """Plusargs of a plant for the bench, every value as a plain decimal."""
    missing = [key for key in PLANT_KEYS if key not in values]
    if missing:
        raise ValueError(f"the plant has no {', '.join(missing)}")
    swing, common = values["swing_mvppd"], values["cm_v"]
    if len(swing) != 2 or len(common) != 3:
        raise ValueError("a plant has two swing and three common-mode coefficients")
    if values["cm_tau_ns"] <= 0:
        raise ValueError("the plant's common-mode time constant must be positive")
    pairs = {"a0": swing[0], "a1": swing[1], "c0": common[0], "cmod": common[1], "cbias": common[2]}
    if not prefix:
        pairs.update({"vdd": values["vdd"], "tau": values["cm_tau_ns"],
                      "offset": values["comparator_offset_mv"], "instant": values.get("cm_instant", 0.5)})
    return [f"+{prefix}{key}={float(value):.12f}" for key, value in pairs.items()]


def icarus_map(path):
    """The serial map as a packed parameter, since Icarus reads no unpacked array parameter."""
    mapping = prbs.serial_map()
    packed = ", ".join(f"5'd{bit}" for bit in reversed(mapping))
    path.write_text("package serial_map;\n\n"
                    f"  localparam logic [{5 * len(mapping) - 1}:0] SER_BITS = {{{packed}}};\n\n"
                    "  function automatic int unsigned ser_bit(input logic [4:0] position);\n"
                    "    return int'(SER_BITS[5 * int'(position) +: 5]);\n"
                    "  endfunction\n\n"
                    "endpackage\n")


def build(folder):
    """Compiles the logic and its bench in a folder; returns the image."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"Icarus Verilog ({tool}) is not on PATH")
    mapping = folder / "serial_map_icarus.sv"
    try:
        icarus_map(mapping)
    except ValueError as exc:
        raise SimulationError(f"the serial map can't be read: {exc}") from exc
    image = folder / "logic_tb.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), str(mapping)] + [str(s) for s in RTL + [TESTBENCH]]
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0:
        raise SimulationError(f"iverilog failed on the logic: {proc.stderr.strip()[-600:]}")
    return image


def parse(text):
    """Reads a case's output: its checks, codes, reset count and length."""
    result = {"checks": [], "codes": None, "reset_unknown_outputs": None, "case": None, "words": None,
              "serial": []}
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise SimulationError("the logic bench wrote nothing")
    for number, line in enumerate(lines):
        if result["case"] is not None:
            raise SimulationError(f"the logic bench wrote past its end: {line}")
        if found := CHECK_LINE.fullmatch(line):
            result["checks"].append((found[1], found[2] == "pass", float(found[3])))
        elif found := CODES_LINE.fullmatch(line):
            result["codes"] = tuple(int(group) for group in found.groups())
        elif found := SERIAL_LINE.fullmatch(line):
            result["serial"].append(int(found[1]))
        elif found := RESET_LINE.fullmatch(line):
            result["reset_unknown_outputs"] = int(found[1])
        elif found := END_LINE.fullmatch(line):
            result["case"], result["words"] = found[1], int(found[2])
        else:
            raise SimulationError(f"the logic bench wrote an unreadable line {number + 1}: {line}")
    if result["case"] is None:
        raise SimulationError("the logic bench stopped before its end line")
    if not result["checks"]:
        raise SimulationError(f"the logic case {result['case']} made no check")
    return result


def run(image, folder, name, case, values, extra=()):
    """One case of the bench; returns parse() of its output."""
    folder = pathlib.Path(folder)
    out = folder / f"{name}.out"
    if out.exists():
        out.unlink()
    command = ["vvp", "-n", str(image), f"+case={case}", f"+out={out}"] + plusargs(values) + list(extra)
    try:
        proc = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"the logic case {name} ran for more than {RUN_LIMIT} s") from exc
    if proc.returncode != 0 or not out.is_file():
        raise SimulationError(f"the logic case {name} failed: {(proc.stdout + proc.stderr).strip()[-400:]}")
    result = parse(out.read_text())
    if result["case"] != case:
        raise SimulationError(f"the logic case {name} ended as {result['case']}")
    return result


def cases():
    """(name, bench case, plant, plusargs) of every case the logic bench runs."""
    typ = plant("typ")
    listed = [(f"calibrate_{corner}", "calibrate", plant(corner), []) for corner in CORNERS]
    listed.append(("swing_gain_slow", "recover", plant("slow", swing_scale=SWING_GAIN_ERROR), []))
    drifted = plant("typ", termination=corner_termination("typ") * TRACK_DRIFT)
    listed.append(("track_typ", "track", plant("typ", offset_mv=TRACK_OFFSET_MV),
                   plusargs(drifted, "drift_") + [f"+drift={TRACK_WORDS}"]))
    open_pad = dict(typ, swing_mvppd=[0.0, 0.0])
    listed.append(("open_pad", "fail", open_pad, [f"+cause={CAUSE_SWING_END}"]))
    listed.append(("comparator_stuck_high", "fail", typ, ["+stuck=1", f"+cause={CAUSE_SWING_END}"]))
    listed.append(("comparator_stuck_low", "fail", typ, ["+stuck=0", f"+cause={CAUSE_SWING_END}"]))
    listed.append(("termination_out_of_range", "fail", plant("slow", termination=OUT_OF_RANGE_OHM),
                   [f"+cause={CAUSE_COMMON_END}"]))
    listed.append(("state_timeout", "timeout", typ, []))
    listed.append(("burst_wake", "burst", typ, []))
    listed.append(("serial_order", "prbs", typ, []))
    listed.append(("reset", "reset", typ, []))
    return listed


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_cases(folder):
    """Every case of the logic bench; returns the figures and the checks by case."""
    folder = pathlib.Path(folder)
    start = cpu_seconds()
    image = build(folder)
    failures = 0
    reset_unknown = None
    report = {}
    for name, case, values, extra in cases():
        result = run(image, folder, name, case, values, extra)
        report[name] = result
        failures += sum(1 for _, passed, _ in result["checks"] if not passed)
        if result["reset_unknown_outputs"] is not None:
            reset_unknown = result["reset_unknown_outputs"]
    if reset_unknown is None:
        raise SimulationError("the reset case reported no count of unknown outputs")
    figures = {"failures": failures, "cases": len(report), "reset_unknown_outputs": reset_unknown,
               "cpu_s": cpu_seconds() - start}
    return figures, report


def calibrate_on_plant(values, folder):
    """The codes that the logic finds on a plant: a dict of modulation, bias and failed."""
    folder = pathlib.Path(folder)
    image = build(folder)
    result = run(image, folder, "plant", "codes", values)
    if result["codes"] is None:
        raise SimulationError("the logic bench reported no codes for the plant")
    modulation, bias, status = result["codes"]
    return {"modulation": modulation, "bias": bias, "failed": bool(status & 0x20),
            "locked": bool(status & 0x10), "cause": (status >> 8) & 0xF}


def record_serial(folder, halves):
    """ser_data of the RTL with PRBS7 on, one word a clk_ser cycle, from an arbitrary PRBS7 phase."""
    folder = pathlib.Path(folder)
    image = build(folder)
    result = run(image, folder, "record", "record", plant("typ"), [f"+halves={int(halves)}"])
    if len(result["serial"]) != halves or any(word >= 2 ** 32 for word in result["serial"]):
        raise SimulationError(f"the logic bench recorded {len(result['serial'])} words, not {halves}")
    return result["serial"]
