"""The calibration path of one corner and mismatch sample in one ngspice process.

The deck is parsed once, so the header's seed draws one mismatch for every decision. Each
decision alters the code sources and runs a transient whose operating point is found with the
data held where the main pair splits its tail in half. The far end's coupling then starts
charged as the pattern keeps it, and only the detectors and the comparator settle in time."""

import os
import pathlib
import re
import selectors
import shutil
import subprocess
import time

import numpy as np

from . import bench, calibrate, measure, raw, spice

DRIVER_CELLS = ["predriver", "output_stage", "pad", "current_dac", "tap_bias", "bias", "bandgap",
                "reference", "peak_detector", "cm_detector", "sense_select", "comparator"]

RUN = 32
PATTERN = 2 * RUN * bench.UI
EDGE = 25e-12
CLOCK_EDGE = 50e-12

# decision timing
LEAD = 0.1e-9
CLOCK_PHASE = (RUN - 1) * bench.UI
DECISION_DELAY = 1.5e-9
TAIL = 20e-12
# Pattern periods of a swing decision. At typ (codes 711 and 326) the comparator input read
# 2.49, 2.79, 2.98 and 3.22 mV at periods 8, 10, 12 and 20, so 8 periods leave about 0.8 mV at
# the comparator, 2 mV at the pad peak. The threshold follows the common-mode detector, whose
# 22 ns midpoint filter and the reference behind it set this; the peak detector alone is within
# 0.3 mV by period 6.
SWING_PERIODS = 8
MEASURE_PERIODS = 5
TIME_STEP = 10e-12
MAX_STEP = 200e-12

SINK_INITIAL = 320
# balance of the main pair: first offset tried, split tolerance and operating points allowed
BALANCE_PROBE = 0.005
BALANCE_TOLERANCE = 0.005
BALANCE_LIMIT = 6
PROBES = {"peakp": "xdriver.peakp", "peakn": "xdriver.peakn", "cm": "xdriver.vcm", "cmpp": "xdriver.cmpp",
          "cmpn": "xdriver.cmpn", "thrpk": "xdriver.thrpk", "thrcm": "xdriver.thrcm"}
REPEAT_TOLERANCE = 50e-6
# An ngspice process of the cal bench has aborted with "free(): invalid size" at the start of a
# transient, once in a sample whose twin in another run went through (CI run of 2026-12-20). The
# sample then goes on in a new process, parsed from the same deck and seed; this many times at most.
#
# A decision whose operating point ngspice did not find goes on in a new process too, with its
# codes written into the deck, and ends the sample only where that process fails it as well. The
# driver level's operating point depends on the Newton path, and one that a deck failed has been
# found from another with the same levels written differently (see the cal bench note).
RESTARTS = 6
# collector currents of the main pair, as saved and as written in the raw file
PAIR_DEVICES = {"plus": "@q.xdriver.xout.xqmainp.qnpn13g2[ic]", "minus": "@q.xdriver.xout.xqmainn.qnpn13g2[ic]"}
PAIR = {side: f"i({name})" for side, name in PAIR_DEVICES.items()}

# A batch of commands still running after this long has hung. A decision at typ takes about a
# CPU minute, and the first decision at cold took seven, so the limit is wide.
BATCH_LIMIT = 2400

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line, ignored|^undefined parameter|"
                   r"unable to open|could not find|unknown subckt|singular matrix|"
                   r"operating point could not be simulated|gmin stepping failed|source stepping failed|"
                   r"^too (few|many) parameters for subcircuit|can't find device|no such vector", re.I)


OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|gmin stepping failed|"
                                    r"source stepping failed|transient op failed", re.I)


class SessionEnded(spice.SimulationError):
    """The ngspice process ended or closed its input while it ran a batch."""


class OperatingPointFailed(spice.SimulationError):
    """ngspice found no operating point in a batch."""


class Session:
    """An ngspice process in pipe mode that takes commands on stdin.

    Every batch of commands ends with an echo of a marker, and its output is read up to that
    marker. An error line, a closed pipe or a batch still running after BATCH_LIMIT seconds
    stops the process and raises."""

    def __init__(self, folder, deck, name="cal"):
        if shutil.which("ngspice") is None:
            raise spice.SimulationError("ngspice is not on PATH")
        self.folder = spice.prepare(folder)
        self.log = self.folder / f"{name}.log"
        (self.folder / f"{name}.sp").write_text(deck)
        self.batches = 0
        self.final_cpu = 0.0
        self.process = None
        self.logfile = self.log.open("w")
        command = ["ngspice", "-p"]
        if shutil.which("stdbuf"):
            command = ["stdbuf", "-oL", "-eL"] + command
        self.process = subprocess.Popen(command, cwd=self.folder, env=spice.environment(),
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.selector = selectors.DefaultSelector()
        self.selector.register(self.process.stdout, selectors.EVENT_READ)
        self.pending = b""
        self.command([f"source {name}.sp", "set filetype=binary"])

    def command(self, lines):
        """Runs commands and returns what they printed; any error raises."""
        if self.process is None or self.process.poll() is not None:
            raise SessionEnded(f"the ngspice session has ended (log {self.log})")
        self.batches += 1
        marker = f"@@calbench {self.batches}"
        label = next((line for line in lines if not line.startswith("alter")), lines[0])[:80]
        deadline = time.monotonic() + BATCH_LIMIT
        text = "\n".join(list(lines) + [f"echo {marker}"]) + "\n"
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError as exc:
            self.fail(f"ngspice closed its input (log {self.log})", exc, SessionEnded)
        out = []
        while True:
            line = self._line(deadline, label)
            if line is None:
                self.final_cpu = self._process_cpu()
                code = self.process.wait()
                self.fail(f"ngspice stopped with exit {code} during {label!r} (log {self.log})", kind=SessionEnded)
            self.logfile.write(line + "\n")
            if line.strip() == marker:
                break
            out.append(line)
        self.logfile.flush()
        failed = [line.strip() for line in out if ERROR.search(line.strip())]
        if failed:
            kind = OperatingPointFailed if any(OPERATING_POINT_FAILED.search(line) for line in failed) \
                else spice.SimulationError
            self.fail(f"ngspice failed on {label!r}: {'; '.join(failed[:4])} (log {self.log})", kind=kind)
        return "\n".join(out)

    def _line(self, deadline, label):
        while b"\n" not in self.pending:
            left = deadline - time.monotonic()
            if left <= 0 or not self.selector.select(timeout=left):
                self.fail(f"ngspice ran {label!r} for more than {BATCH_LIMIT} s (log {self.log})")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                if self.pending:
                    line, self.pending = self.pending, b""
                    return line.decode("latin-1")
                return None
            self.pending += chunk
        line, self.pending = self.pending.split(b"\n", 1)
        return line.decode("latin-1").rstrip("\r")

    def cpu_seconds(self):
        """User and system CPU seconds of the ngspice process so far."""
        if self.process is None:
            raise spice.SimulationError("no ngspice session")
        return self._process_cpu()

    def _process_cpu(self):
        try:
            fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError) as exc:
            raise spice.SimulationError(f"the CPU time of ngspice can't be read: {exc}") from exc
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def fail(self, message, cause=None, kind=spice.SimulationError):
        self.close(kill=True)
        raise kind(message) from cause

    def close(self, kill=False):
        if self.process is None:
            return
        try:
            self.final_cpu = self._process_cpu()
        except spice.SimulationError:
            pass  # reaped already, after its last reading
        process, self.process = self.process, None
        if process.poll() is None:
            if kill:
                process.kill()
            else:
                try:
                    process.stdin.write(b"quit\n")
                    process.stdin.flush()
                except BrokenPipeError:
                    pass
            try:
                process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                process.kill()
                process.wait()
        self.selector.close()
        self.logfile.close()


def pattern_points(periods, vdd):
    """Both sides of the main tap: at the crossing level until LEAD, then RUN ones and RUN zeros."""
    mid, high, low = vdd - 0.15, vdd, vdd - 0.3
    plus = [(0.0, mid), (LEAD, mid)]
    minus = [(0.0, mid), (LEAD, mid)]
    for k in range(2 * periods):
        t = LEAD + k * RUN * bench.UI
        p, n = (high, low) if k % 2 == 0 else (low, high)
        plus += [(t + EDGE, p), (t + RUN * bench.UI, p)]
        minus += [(t + EDGE, n), (t + RUN * bench.UI, n)]
    return plus, minus


def clock_points(rises, vddl, high=PATTERN / 2):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + high
        points += [(rise, 0.0), (rise + CLOCK_EDGE, vddl), (fall, vddl), (fall + CLOCK_EDGE, 0.0)]
    if len(points) == 1:
        points.append((LEAD, 0.0))
    return points


def schedule(kind, vdd, vddl):
    """Data and clock waveforms of one kind of run, its sampling instants and its stop time.

    The comparator's output latch leaves the operating point half way between its states, and
    the first decision after it went either way within 2 mV of the trip point in a run with
    mismatch (seed 3 at typ). So the first clock edge of a run only sets the latch. A swing
    decision samples the last three periods of the square pattern and compares the last two,
    a common-mode decision samples twice, half a pattern period apart, with the data held at
    the crossing level, and a measurement runs the pattern with the comparator idle."""
    high = PATTERN / 2
    if kind == "swing":
        plus, minus = pattern_points(SWING_PERIODS, vdd)
        samples = [LEAD + k * PATTERN + CLOCK_PHASE for k in range(SWING_PERIODS - 3, SWING_PERIODS)]
        stop = samples[-1] + DECISION_DELAY + TAIL
    elif kind == "common":
        mid = vdd - 0.15
        plus = minus = [(0.0, mid), (LEAD, mid)]
        high = PATTERN / 4
        samples = [LEAD, LEAD + PATTERN / 2]
        stop = samples[-1] + DECISION_DELAY + TAIL
    elif kind == "measure":
        plus, minus = pattern_points(MEASURE_PERIODS, vdd)
        samples = []
        stop = LEAD + MEASURE_PERIODS * PATTERN + TAIL
    else:
        raise ValueError(f"no run of kind {kind!r}")
    return {"mainp": plus, "mainn": minus, "cmpclk": clock_points(samples, vddl, high)}, samples, stop


def pwl(points):
    return " ".join(f"{t:.6g} {v:.4f}" for t, v in points)


def static_cml(name, plus, minus, vdd):
    return (f"v{name}p src{name}p 0 {vdd:.4f}\nv{name}n src{name}n 0 {vdd - 0.3:.4f}\n"
            f"r{name}p src{name}p {plus} 100\nr{name}n src{name}n {minus} 100\n")


def sources(prefix, bits, levels):
    """One source a code bit, at its level in levels until altered."""
    return "".join(f"v{prefix}{k} {prefix}{k} 0 {levels[f'v{prefix}{k}']:.4f}\n" for k in range(bits))


def deck(corner, netlist_text, levels=None, kind="common", offset=0.0):
    """The sample's deck, set up for a decision of a kind at the given code source levels (zero
    codes and a common-mode decision unless given)."""
    vdd, vddl = bench.conditions(corner)
    waves, _, _ = schedule(kind, vdd, vddl)
    levels = levels if levels is not None else {name: 0.0 for name in code_levels(0, 0, 0, 0, vddl)}
    mods = " ".join(f"mod{k}" for k in range(10))
    sinks = " ".join(f"sink{k}" for k in range(10))
    body = [
        bench.supplies(),
        bench.reference_current(steady=True),
        "von on 0 {vddl}\nvtxon tx_on 0 {vddl}\n",
        sources("mod", 10, levels),
        sources("sink", 10, levels),
        bench.code_sources("pre", 0, 3, vddl),
        bench.code_sources("post", 0, 4, vddl),
        sources("sel", 2, levels),
        f"vswap swap 0 {levels['vswap']:.4f}\n",
        f"vmainp srcmainp 0 pwl({pwl(waves['mainp'])})\nvbalance shiftmainp srcmainp {offset:.6f}\n"
        "rmainp shiftmainp mainp 100\n",
        f"vmainn srcmainn 0 pwl({pwl(waves['mainn'])})\nrmainn srcmainn mainn 100\n",
        static_cml("pre", "prep", "pren", vdd),
        static_cml("post", "postp", "postn", vdd),
        f"vcmpclk srccmpclk 0 pwl({pwl(waves['cmpclk'])})\nrcmpclk srccmpclk cmpclk 100\n",
        "xdriver prep pren mainp mainn postp postn iref on tx_on",
        f"+ {mods}",
        f"+ {sinks}",
        "+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap cmpclk cmpout padp padn vtail vdd vddl 0 driver",
        bench.far_end(vdd, precharged=False),
        ".save v(cmpout) v(padp) v(padn) " + " ".join(f"v({node})" for node in PROBES.values()),
        ".save " + " ".join(PAIR_DEVICES.values()),
    ]
    parts = [f"smitx cal bench at {corner}", spice.corner_header(corner), netlist_text,
             (spice.ROOT / "ip" / "levels" / "driver.sp").read_text(),
             (spice.ROOT / "channel" / "ladder.sp").read_text(), "\n".join(body), ".end"]
    return "\n".join(parts) + "\n"


def code_levels(select, swap, modulation, sink, vddl):
    """Source name to level for one decision's codes."""
    if not (0 <= modulation < 1024 and 0 <= sink < 1024 and select in (0, 1, 2, 3) and swap in (0, 1)):
        raise spice.SimulationError(f"a decision out of range: {(select, swap, modulation, sink)}")
    levels = {"vswap": vddl * swap}
    for prefix, value, bits in (("mod", modulation, 10), ("sink", sink, 10), ("sel", select, 2)):
        for k in range(bits):
            levels[f"v{prefix}{k}"] = vddl * ((value >> k) & 1)
    return levels


class CalibrationBench:
    def __init__(self, corner, folder, netlist_text):
        self.corner = corner
        self.vdd, self.vddl = bench.conditions(corner)
        self.folder = pathlib.Path(folder)
        self.netlist_text = netlist_text
        self.deck = deck(corner, netlist_text)
        self.session = Session(self.folder, self.deck)
        self.restarts = 0
        self.dead_cpu = 0.0
        self.dead_totals = (0.0, 0.0)
        self.applied_offset = 0.0
        (self.folder / "decisions.txt").write_text("# select swap modulation sink decision earlier cpu_s "
                                                   "operating_point_s transient_s " + " ".join(PROBES) + "\n")
        self.levels = {name: 0.0 for name in code_levels(0, 0, 0, 0, self.vddl)}
        self.kind = "common"
        self.offset = 0.0
        self.imbalance = 0.0
        self.totals = (0.0, 0.0)
        self.results = {}
        self.runs = 0
        self.cpu = {"parse": self.session.cpu_seconds(), "balance": 0.0, "swing": 0.0, "common": 0.0, "measure": 0.0}

    def cpu_seconds(self):
        """CPU seconds of the sample's ngspice processes, up to the last reading of any that ended."""
        return self.dead_cpu + self.session.cpu_seconds()

    def batch(self, build):
        """Runs the commands that build() returns from the session's state. Where the process ends
        in the batch or finds no operating point, a new one is parsed from the sample's deck with
        the batch's levels in its sources (same seed, so same mismatch), and the batch is built and
        run again, at most RESTARTS times a sample. An operating point that a new process fails as
        well ends the sample."""
        fresh = False
        while True:
            commands = build()
            try:
                return self.session.command(commands)
            except (SessionEnded, OperatingPointFailed) as exc:
                if isinstance(exc, OperatingPointFailed) and fresh:
                    raise spice.SimulationError(f"{exc}; a new process found no operating point either") from exc
                if self.restarts >= RESTARTS:
                    raise spice.SimulationError(f"{exc}; {self.restarts} restarts already") from exc
                self.restart()
                fresh = True

    def restart(self):
        """A new process on the sample's deck with the failed batch's codes, waveforms and offset
        written into its sources, so the batch runs again with no alter."""
        self.restarts += 1
        self.dead_cpu += self.session.final_cpu
        self.dead_totals = tuple(dead + last for dead, last in zip(self.dead_totals, self.totals))
        self.totals = (0.0, 0.0)
        self.session.close(kill=True)
        text = deck(self.corner, self.netlist_text, self.levels, self.kind, self.applied_offset)
        self.session = Session(self.folder, text, name=f"cal.restart{self.restarts}")

    def offset_changes(self):
        if self.offset == self.applied_offset:
            return []
        self.applied_offset = self.offset
        return [f"alter vbalance dc={self.offset:.6f}"]

    def close(self):
        self.session.close()

    def code_changes(self, key):
        levels = code_levels(*key, self.vddl)
        changes = [f"alter {name} dc={value:.4f}" for name, value in levels.items() if value != self.levels[name]]
        self.levels = levels
        return changes

    def balance(self, modulation, sink):
        """Moves the data source's crossing level to where the main pair splits its tail in half.

        With mismatch the predriver and the output pair have an offset, and at the source's
        own crossing level the split tilts (350 mV between the pads in one sample at typ). The
        far end's coupling would then start charged to levels that the pattern does not keep,
        and with its 1 us constant it would hold the pads apart through every decision. A
        secant search on an offset at the plus side, one operating point a step, finds the
        level where both collectors carry the same current within BALANCE_TOLERANCE of their
        sum, and every run of the sample holds the data there."""
        before = self.cpu_seconds()
        points = []
        self.offset = 0.0
        for _ in range(BALANCE_LIMIT):
            self.batch(lambda: self.code_changes((0, 0, modulation, sink)) + self.offset_changes()
                       + ["op", "write balance.raw", "destroy all"])
            found = raw.read(self.folder / "balance.raw")
            (self.folder / "balance.raw").unlink()
            missing = [vector for vector in PAIR.values() if vector not in found]
            if missing:
                raise spice.SimulationError(f"the balance operating point wrote no {', '.join(missing)}")
            plus, minus = float(found[PAIR["plus"]][0]), float(found[PAIR["minus"]][0])
            points.append((self.offset, plus - minus))
            if abs(plus - minus) <= BALANCE_TOLERANCE * (plus + minus):
                break
            self.offset = next_offset(points)
        else:
            raise spice.SimulationError(f"the main pair did not balance in {BALANCE_LIMIT} operating points: "
                                        + ", ".join(f"{x * 1e3:.2f} mV {d * 1e6:.0f} uA" for x, d in points))
        self.cpu["balance"] += self.cpu_seconds() - before
        self.totals = self.analysis_seconds()
        return self.offset

    def transient(self, key, kind):
        """Alters the codes and, where the kind changes, the waveforms, then runs from a new operating point."""
        waves, samples, stop = schedule(kind, self.vdd, self.vddl)

        def build():
            changes = self.code_changes(key) + self.offset_changes()
            if kind != self.kind:
                changes += [f"alter @v{source}[pwl] = [ {pwl(points)} ]" for source, points in waves.items()]
                self.kind = kind
            return changes + [f"tran {TIME_STEP:.3g} {stop:.6g} 0 {MAX_STEP:.3g}", f"write {name}", "destroy all"]

        self.runs += 1
        name = f"run{self.runs:03d}.raw"
        before = self.cpu_seconds()
        self.batch(build)
        self.spent = self.cpu_seconds() - before
        self.cpu[kind] += self.spent
        totals = self.analysis_seconds()
        self.split = tuple(now - last for now, last in zip(totals, self.totals))
        self.totals = totals
        found = raw.read(self.folder / name)
        (self.folder / name).unlink()
        wanted = ["time", "v(cmpout)", "v(padp)", "v(padn)"] + [f"v({node})" for node in PROBES.values()]
        missing = [vector for vector in wanted + list(PAIR.values()) if vector not in found]
        if missing:
            raise spice.SimulationError(f"run {name} wrote no {', '.join(missing)}")
        data = {"time": found["time"]}
        for node in ["cmpout", "padp", "padn"]:
            data[node] = found[f"v({node})"]
        for probe, node in PROBES.items():
            data[probe] = found[f"v({node})"]
        if data["time"][-1] < stop * (1 - 1e-9):
            raise spice.SimulationError(f"run {name} ended at {data['time'][-1]:.4g} s, before {stop:.4g} s")
        split = found[PAIR["plus"]][0] - found[PAIR["minus"]][0]
        self.imbalance = max(self.imbalance, abs(float(split)))
        return data, samples

    def decide(self, select, swap, modulation, sink):
        key = (select, swap, modulation, sink)
        data, samples = self.transient(key, "swing" if select in (0, 1) else "common")
        found = decisions(data["time"], data["cmpout"], samples, self.vddl)
        probes = {probe: float(measure.sample(data["time"], data[probe], samples[-1])) for probe in PROBES}
        earlier = found[-2] if len(found) > 2 else found[-1]
        self.results[key] = {"decision": found[-1], "earlier": earlier, "probes": probes}
        with (self.folder / "decisions.txt").open("a") as table:
            table.write(" ".join(str(part) for part in key) + f" {found[-1]} {earlier} {self.spent:.2f} "
                        + " ".join(f"{part:.2f}" for part in self.split) + " "
                        + " ".join(f"{probes[name]:.6f}" for name in PROBES) + "\n")
        return found[-1]

    def measure_codes(self, modulation, sink):
        data, _ = self.transient((0, 0, modulation, sink), "measure")
        after = LEAD + (MEASURE_PERIODS - 2.5) * PATTERN
        return pad_figures(data["time"], data["padp"], data["padn"], after, self.vdd)

    def repeat(self, key):
        """A decision again, after the others: decision and detector voltages must not move."""
        first = self.results[key]
        again = self.decide(*key)
        worst = probe_delta(first["probes"], self.results[key]["probes"])
        if again != first["decision"] or worst > REPEAT_TOLERANCE:
            raise spice.SimulationError(f"decision {key} repeated gave {again} (first {first['decision']}) and "
                                        f"detectors {worst * 1e3:.3f} mV apart")
        return worst

    def analysis_seconds(self):
        """ngspice's own count so far of the sample's operating points and transients, in seconds."""
        text = self.batch(lambda: ["rusage all"])
        found = {}
        for name in ("Total analysis time (seconds)", "Transient analysis time"):
            match = re.search(re.escape(name) + r"\s*=\s*([0-9.eE+-]+)", text)
            if match is None:
                raise spice.SimulationError(f"ngspice's rusage printed no '{name}'")
            found[name] = float(match.group(1))
        transient = found["Transient analysis time"]
        return found["Total analysis time (seconds)"] - transient, transient


def next_offset(points):
    """The next offset of a secant search for zero of a current difference that rises with it.

    From one point the search moves BALANCE_PROBE toward zero; from more it takes the secant
    through the last two."""
    if not points:
        raise measure.MeasureError("balance: no operating point to start from")
    offset, difference = points[-1]
    if len(points) == 1:
        return offset - BALANCE_PROBE * float(np.sign(difference))
    (first, low), (second, high) = points[-2], points[-1]
    if second == first or not (high - low) / (second - first) > 0:
        raise measure.MeasureError(f"balance: the pair's current difference does not rise with the data offset "
                                   f"({low * 1e6:.0f} uA at {first * 1e3:.2f} mV, {high * 1e6:.0f} uA at "
                                   f"{second * 1e3:.2f} mV)")
    return second - high * (second - first) / (high - low)


def decisions(t, out, samples, vddl):
    """Comparator decisions, one a clock edge, read DECISION_DELAY after each edge."""
    t, out = measure._series(t, out, "comparator")
    if not samples:
        raise measure.MeasureError("comparator: no clock edge to read")
    found = []
    for at in samples:
        if not t[0] <= at + DECISION_DELAY <= t[-1]:
            raise measure.MeasureError(f"comparator: the run ends before the decision at {at + DECISION_DELAY:.4g} s")
        level = float(measure.sample(t, out, at + DECISION_DELAY))
        if 0.2 * vddl < level < 0.8 * vddl:
            raise measure.MeasureError(f"comparator: the output is at {level:.3f} V when read, neither 0 nor 1")
        found.append(int(level > vddl / 2))
    return found


def pad_figures(t, padp, padn, after, vdd):
    """Swing (volts peak to peak, differential) and pad common mode less vdd - 0.5 V over the
    pattern period around the first rising crossing of the pads after a time.

    The period starts half a bit before that crossing, so the second half of each run, where
    the levels are read, ends half a bit before the next edge."""
    first = crossing(t, np.asarray(padp) - np.asarray(padn), after) - bench.UI / 2
    swing = measure.swing(t, padp, padn, first, bench.UI, RUN, 1)
    common = measure.mean_over(t, (np.asarray(padp) + np.asarray(padn)) / 2, first, first + PATTERN)
    return swing, common - (vdd - 0.5)


def probe_delta(first, second):
    """Largest difference of any detector voltage between two records of one decision."""
    if set(first) != set(second) or not first:
        raise measure.MeasureError("repeat: the two records hold different detector voltages")
    return max(abs(first[name] - second[name]) for name in first)


def crossing(t, v, after):
    """First rising zero crossing of v after a time."""
    t = np.asarray(t)
    v = np.asarray(v)
    index = np.nonzero((t[:-1] >= after) & (v[:-1] <= 0) & (v[1:] > 0))[0]
    if index.size == 0:
        raise measure.MeasureError("the pad pattern has no rising crossing where one was expected")
    k = index[0]
    return float(t[k] + (t[k + 1] - t[k]) * (-v[k]) / (v[k + 1] - v[k]))


def calibrate_corner(corner, folder, netlist_text):
    """Runs the searches, the repeat and the final measurement; returns figures and (modulation, sink)."""
    folder = pathlib.Path(folder)
    cal = CalibrationBench(corner, folder, netlist_text)
    try:
        offset = cal.balance(512, SINK_INITIAL)
        result = calibrate.search(cal.decide, folder / "replay", SINK_INITIAL)
        if not result.order:
            raise spice.SimulationError("the calibration asked for no decision")
        repeat_delta = cal.repeat(result.order[0][0])
        swing, cm_error = cal.measure_codes(result.modulation, result.sink)
        operating_point, transient = (dead + live for dead, live in zip(cal.dead_totals, cal.analysis_seconds()))
        cpu = cal.cpu_seconds()
    finally:
        cal.close()
    unsettled = sum(1 for entry in cal.results.values() if entry["decision"] != entry["earlier"])
    figures = {
        "swing_mvppd": swing * 1e3,
        "cm_error_mv": cm_error * 1e3,
        "modulation_code": result.modulation,
        "sink_code": result.sink,
        "calibration_failed": int(result.failed),
        "trials": len(result.order),
        "searches_at_dac_end": result.ends,
        "unsettled_decisions": unsettled,
        "repeat_delta_uv": repeat_delta * 1e6,
        "data_offset_mv": offset * 1e3,
        "crossing_split_ua": cal.imbalance * 1e6,
        "ngspice_restarts": cal.restarts,
        "cpu_s": cpu,
        "cpu_parse_s": cal.cpu["parse"],
        "cpu_balance_s": cal.cpu["balance"],
        "cpu_swing_s": cal.cpu["swing"],
        "cpu_common_s": cal.cpu["common"],
        "cpu_measure_s": cal.cpu["measure"],
        "operating_point_s": operating_point,
        "transient_s": transient,
    }
    return figures, (result.modulation, result.sink)
