"""The calibration path: square pattern, stepped codes, comparator decisions.

Each trial is one batch ngspice run that starts from its own operating point, which stands
for a search step that has waited until every detector and the far end's coupling settled.
The header's fixed seed draws the same mismatch in every run of a sample."""

import numpy as np

from . import bench, calibrate, measure, raw, spice

DRIVER_CELLS = ["predriver", "output_stage", "pad", "current_dac", "tap_bias", "bias", "bandgap",
                "reference", "peak_detector", "cm_detector", "sense_select", "comparator"]
RUN = 32
PATTERN = 2 * RUN * bench.UI
START = 0.2e-9
EDGE = 25e-12
# Pattern periods a trial runs from its mid-level operating point. The peak detector climbs
# period by period: at typical with the found codes it read 1.440, 1.475 and 1.481 V at the
# ends of the first three ones runs (cal run of 2026-12-20), so three periods leave a few mV of
# climb, which shows in the swing; two periods gave 844 mVppd where three gave 818.
# The common-mode detector starts settled, and two periods are kept for its filter.
SWING_PERIODS = 3
COMMON_PERIODS = 2
MEASURE_PERIODS = 3
# the comparator samples 100 ps before the ones run ends, where the detectors are read
CLOCK_PHASE = (RUN - 1) * bench.UI
# the comparator takes up to 0.7 ns on a 0.2 mV input at the slow corner
DECISION_DELAY = 1.5e-9
SINK_INITIAL = 320
MAX_STEP = 50e-12
PROBES = {"peakp": "xdriver.peakp", "peakn": "xdriver.peakn", "cm": "xdriver.vcm", "cmpp": "xdriver.cmpp", "cmpn": "xdriver.cmpn",
          "thrpk": "xdriver.thrpk", "thrcm": "xdriver.thrcm"}
REPEAT_TOLERANCE = 50e-6


def pattern_source(name, plus, minus, vdd, periods):
    """Square pattern of RUN ones and RUN zeros from a 100 ohm CML source; both sides start at
    the mid level, so the operating point finds the output balanced and the far end uncharged."""
    mid, high, low = vdd - 0.15, vdd, vdd - 0.3
    points_p = [(0.0, mid), (START, mid)]
    points_n = [(0.0, mid), (START, mid)]
    level = True
    for k in range(2 * periods + 1):
        t = START + k * RUN * bench.UI
        p, n = (high, low) if level else (low, high)
        points_p.append((t + EDGE, p))
        points_n.append((t + EDGE, n))
        points_p.append((t + RUN * bench.UI, p))
        points_n.append((t + RUN * bench.UI, n))
        level = not level
    def pwl(points):
        return " ".join(f"{t:.6g} {v:.4f}" for t, v in points)
    return (f"v{name}p src{name}p 0 pwl({pwl(points_p)})\n"
            f"v{name}n src{name}n 0 pwl({pwl(points_n)})\n"
            f"r{name}p src{name}p {plus} 100\n"
            f"r{name}n src{name}n {minus} 100\n")


def static_cml(name, plus, minus, vdd):
    return (f"v{name}p src{name}p 0 {vdd:.4f}\nv{name}n src{name}n 0 {vdd - 0.3:.4f}\n"
            f"r{name}p src{name}p {plus} 100\nr{name}n src{name}n {minus} 100\n")


def comparator_clock(vddl, edge=50e-12):
    """The word clock: 156.25 MHz, one edge a pattern period, 50 ps edges from 100 ohm."""
    width = PATTERN / 2 - edge
    return (f"vcmpclk cmpclksource 0 pulse(0 {vddl:.4f} {START + CLOCK_PHASE:.6g} {edge:.4g} {edge:.4g} "
            f"{width:.4g} {PATTERN:.6g})\nrcmpclk cmpclksource cmpclk 100\n")


def deck(corner, netlist_text, trial):
    """One trial: (select, swap, modulation, sink, periods)."""
    select, swap, modulation, sink, periods = trial
    vdd, vddl = bench.conditions(corner)
    mods = " ".join(f"mod{k}" for k in range(10))
    sinks = " ".join(f"sink{k}" for k in range(10))
    stop = START + periods * PATTERN
    body = [
        bench.supplies(),
        bench.reference_current(steady=True),
        "von on 0 {vddl}\nvtxon tx_on 0 {vddl}\n",
        bench.code_sources("mod", modulation, 10, vddl),
        bench.code_sources("sink", sink, 10, vddl),
        bench.code_sources("pre", 0, 3, vddl),
        bench.code_sources("post", 0, 4, vddl),
        bench.code_sources("sel", select, 2, vddl),
        f"vswap swap 0 {vddl if swap else 0}\n",
        pattern_source("main", "mainp", "mainn", vdd, periods),
        static_cml("pre", "prep", "pren", vdd),
        static_cml("post", "postp", "postn", vdd),
        comparator_clock(vddl),
        "xdriver prep pren mainp mainn postp postn iref on tx_on",
        f"+ {mods}",
        f"+ {sinks}",
        "+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap cmpclk cmpout padp padn vtail vdd vddl 0 driver",
        bench.far_end(vdd, precharged=False),
        ".save v(cmpout) v(padp) v(padn) " + " ".join(f"v({node})" for node in PROBES.values()),
        "{options}",
        ".control",
        "set filetype=binary",
        f"tran {MAX_STEP:.3g} {stop:.6g}",
        "write trial.raw",
        ".endc",
    ]
    parts = [f"smitx calibration trial at {corner}", spice.corner_header(corner), netlist_text,
             (spice.ROOT / "ip" / "levels" / "driver.sp").read_text(),
             (spice.ROOT / "channel" / "ladder.sp").read_text(), "\n".join(body), ".end"]
    return "\n".join(parts) + "\n"


# Convergence settings a trial tries in turn. With the default trapezoidal rule and no shunt,
# the operating point failed at the cold and fast corners at some codes, and the run at hot
# stopped at the comparator's first edge with a time step too small. Gear and a 1 Tohm shunt on
# every node (1 pA a volt) mended most trials; each of the other two sets mended a cold trial
# that the first failed, and each failed one that the first passed. A trial that fails all
# three fails the bench.
OPTION_SETS = (
    ".options method=gear rshunt=1e12",
    ".options method=gear rshunt=1e12 noopiter",
    ".options method=gear rshunt=1e12 gmin=1e-10",
)
CONVERGENCE = ("timestep too small", "operating point could not be simulated", "gmin stepping failed")


class CalibrationBench:
    def __init__(self, corner, folder, netlist_text):
        self.corner = corner
        self.vdd, self.vddl = bench.conditions(corner)
        self.folder = spice.prepare(folder)
        self.netlist_text = netlist_text
        self.results = {}
        self.retries = 0

    def run(self, select, swap, modulation, sink, periods):
        if not (0 <= modulation < 1024 and 0 <= sink < 1024 and select in (0, 1, 2, 3) and swap in (0, 1)):
            raise spice.SimulationError(f"a trial out of range: {(select, swap, modulation, sink)}")
        trial = (select, swap, modulation, sink, periods)
        text = deck(self.corner, self.netlist_text, trial)
        failures = []
        for options in OPTION_SETS:
            try:
                spice.run(text.replace("{options}", options), self.folder, name="trial")
                break
            except spice.SimulationError as exc:
                if not any(word in str(exc).lower() for word in CONVERGENCE):
                    raise
                failures.append(f"{options}: {exc}")
        else:
            raise spice.SimulationError(f"trial {trial} converged with no option set: " + " | ".join(failures))
        self.retries += len(failures)
        found = raw.read(self.folder / "trial.raw")
        data = {"time": found["time"]}
        for name in ["cmpout", "padp", "padn"]:
            data[name] = found[f"v({name})"]
        for key, node in PROBES.items():
            data[key] = found[f"v({node})"]
        return data

    def decide(self, select, swap, modulation, sink):
        periods = SWING_PERIODS if select in (0, 1) else COMMON_PERIODS
        data = self.run(select, swap, modulation, sink, periods)
        t = data["time"]
        last = START + (periods - 1) * PATTERN + CLOCK_PHASE
        decision = int(measure.sample(t, data["cmpout"], last + DECISION_DELAY) > self.vddl / 2)
        # the decision one period earlier, where the trial has one
        earlier = decision
        if periods > 1:
            earlier = int(measure.sample(t, data["cmpout"], last - PATTERN + DECISION_DELAY) > self.vddl / 2)
        probes = {key: float(measure.sample(t, data[key], last)) for key in PROBES}
        self.results[(select, swap, modulation, sink)] = (decision, earlier, probes)
        return decision

    def measure_codes(self, modulation, sink):
        data = self.run(0, 0, modulation, sink, MEASURE_PERIODS)
        t = data["time"]
        diff = data["padp"] - data["padn"]
        begin = START + (MEASURE_PERIODS - 2) * PATTERN
        first = crossing(t, diff, begin - 0.5 * RUN * bench.UI)
        swing = measure.swing(t, data["padp"], data["padn"], first, bench.UI, RUN, 1)
        common = measure.mean_over(t, (data["padp"] + data["padn"]) / 2, first, first + PATTERN)
        return swing, common - (self.vdd - 0.5)

    def repeat(self, key):
        """The first trial again, after the others: decision and detector voltages must not move."""
        decision, _, probes = self.results[key]
        again = self.decide(*key)
        _, _, probes_again = self.results[key]
        worst = max(abs(probes[name] - probes_again[name]) for name in PROBES)
        if again != decision or worst > REPEAT_TOLERANCE:
            raise spice.SimulationError(f"trial {key} repeated gave decision {again} (first {decision}) and "
                                        f"detectors {worst * 1e3:.3f} mV apart")
        return worst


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
    """Runs the search and the final measurement; returns figures and the chosen codes."""
    cal = CalibrationBench(corner, folder, netlist_text)
    modulation, sink, failed, order = calibrate.search(cal.decide, folder / "replay", SINK_INITIAL)
    if not order:
        raise spice.SimulationError("the calibration asked for no trial")
    repeat_delta = cal.repeat(order[0][0])
    swing, cm_error = cal.measure_codes(modulation, sink)
    unstable = sum(1 for decision, earlier, _ in cal.results.values() if decision != earlier)
    figures = {
        "swing_mvppd": swing * 1e3,
        "cm_error_mv": cm_error * 1e3,
        "modulation_code": modulation,
        "sink_code": sink,
        "calibration_failed": int(failed),
        "trials": len(order),
        "unsettled_decisions": unstable,
        "repeat_delta_uv": repeat_delta * 1e6,
        "convergence_retries": cal.retries,
    }
    return figures, (modulation, sink)
