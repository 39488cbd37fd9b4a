"""The calibration module in Icarus, replayed on comparator decisions simulated on demand."""

import collections
import pathlib
import shutil
import subprocess

from .spice import ROOT, SimulationError

SOURCES = [ROOT / "tb" / "cal_replay.sv", ROOT / "rtl" / "calibration.sv", ROOT / "rtl" / "follow.sv"]
SELECT_PEAK = 0
SELECT_COMMON = 2
MAX_TRIALS = 80

Result = collections.namedtuple("Result", "modulation sink failed ends order")


class Replay:
    """Compiles the calibration module and its replay bench once, then reruns it as records grow."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if shutil.which("iverilog") is None or shutil.which("vvp") is None:
            raise SimulationError("Icarus Verilog (iverilog, vvp) is not on PATH")
        self.image = self.folder / "cal_replay.vvp"
        proc = subprocess.run(["iverilog", "-g2012", "-o", str(self.image)] + [str(s) for s in SOURCES],
                              capture_output=True, text=True)
        if proc.returncode != 0:
            raise SimulationError(f"iverilog failed on the calibration: {proc.stderr.strip()}")

    def step(self, records, sink_initial):
        """One replay: ('need', select, swap, modulation, sink) or ('codes', modulation, sink, failed, trials, ends)."""
        path = self.folder / "records.txt"
        path.write_text("".join(f"{s} {w} {m} {k} {d}\n" for (s, w, m, k), d in records.items()))
        out = self.folder / "replay.out"
        if out.exists():
            out.unlink()
        proc = subprocess.run(["vvp", "-n", str(self.image), f"+records={path}", f"+sink={sink_initial}"],
                              cwd=self.folder, capture_output=True, text=True, timeout=120)
        if proc.returncode != 0 or not out.is_file():
            raise SimulationError(f"the calibration replay failed: {(proc.stdout + proc.stderr).strip()[-400:]}")
        words = out.read_text().split()
        if (words[:1], len(words)) not in ((["need"], 5), (["codes"], 6)) or not all(w.isdigit() for w in words[1:]):
            raise SimulationError(f"the calibration replay wrote an unreadable line: {' '.join(words)}")
        return (words[0],) + tuple(int(w) for w in words[1:])


def search(decide, folder, sink_initial):
    """Runs the calibration to its end, simulating each trial that it asks for.

    decide(select, swap, modulation, sink) returns the comparator's decision, 0 or 1. Returns a
    Result with the codes, the failure flag, the number of searches that ended at a DAC end and
    the decisions in the order simulated."""
    replay = Replay(folder)
    records = {}
    order = []
    for _ in range(MAX_TRIALS):
        answer = replay.step(records, sink_initial)
        if answer[0] == "codes":
            _, modulation, sink, failed, trials, ends = answer
            if trials != len(order):
                raise SimulationError(f"the calibration replay counted {trials} decisions, not {len(order)}")
            return Result(modulation, sink, bool(failed), ends, order)
        key = answer[1:]
        if key in records:
            raise SimulationError(f"the calibration asked again for a recorded trial {key}")
        decision = decide(*key)
        if decision not in (0, 1):
            raise SimulationError(f"a decision must be 0 or 1, not {decision!r}")
        records[key] = decision
        order.append((key, decision))
    raise SimulationError(f"the calibration did not finish within {MAX_TRIALS} trials")
