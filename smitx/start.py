"""The start bench: the driver level powered up from zero supplies, its bias nodes' settling
against a DC operating point at the same corner and codes, and each block's supply current."""

import math
import re

import numpy as np

from . import bench, lanedeck, measure, spice

SETTLE_BAND = 0.01

# timing of the power-up
SUPPLY_RAMP = 100e-9
REFERENCE_START = 400e-9
REFERENCE_RISE = 0.5e-9
RUN_AFTER = 80e-9

# bias nodes of the driver level, by the block that drives them; tails and sinks are also read at
# their degeneration, where 1% of the node is 1% of the current
BIAS_NODES = {
    "bias": ["vtail", "xdriver.idacm", "xdriver.idacb", "xdriver.xbias.mirror"],
    "current_dac": ["xdriver.xdacmod.gate", "xdriver.xdacmod.cascode",
                    "xdriver.xdacsink.gate", "xdriver.xdacsink.cascode"],
    "tap_bias": ["xdriver.ibkeep", "xdriver.ibpre", "xdriver.ibmain", "xdriver.ibpost"],
    "output_stage": ["xdriver.xout.main_base", "xdriver.xout.pre_base", "xdriver.xout.post_base",
                     "xdriver.xout.sink_base", "xdriver.xout.keeper_drive", "xdriver.xout.cascode",
                     "xdriver.ibsink", "xdriver.xout.main_degen", "xdriver.xout.pre_degen",
                     "xdriver.xout.post_degen", "xdriver.xout.sink_degen_p", "xdriver.xout.sink_degen_n"],
    "reference": ["xdriver.vbg", "xdriver.bleed", "xdriver.thrcm", "xdriver.thrpk"],
}

# a tap set to zero units carries no tail current, so its nodes have no working level to settle to
TAP_NODES = {
    "pre": ["xdriver.ibpre", "xdriver.xout.pre_base", "xdriver.xout.pre_degen"],
    "post": ["xdriver.ibpost", "xdriver.xout.post_base", "xdriver.xout.post_degen"],
}


def measured_nodes(pre, post):
    """The bias nodes to settle, less those of a tap that the FFE registers leave at zero units."""
    idle = [node for tap, units in (("pre", pre), ("post", post)) if units == 0 for node in TAP_NODES[tap]]
    return [node for group in BIAS_NODES.values() for node in group if node not in idle]


# the peak threshold rides 200 mV over the common-mode detector's output, which follows the pads
# through the detector's midpoint filter, so its own settling is read across that 200 mV
AGAINST = {"xdriver.thrpk": "xdriver.vcm"}

# the 4:1 muxes' loads; with ideal sources on the predriver inputs the operating point at the
# slow corner ended in a NaN of the npn13G2 self-heating model
DATA_SOURCE = 150

SUPPLY_NETS = ("vdd", "vddl")
METERED = "driver_metered"
CONSTANT = re.compile(r"^(v\w+)\s+(\S+)\s+(\S+)\s+(?:dc\s+)?(\S+)\s*$", re.IGNORECASE)
PWL = re.compile(r"\bpwl\s*\(([^)]*)\)", re.IGNORECASE)


# measurements

def settle_time(t, v, final, start, band=SETTLE_BAND, name="node"):
    """Time from start to the node's last entry into the band of final, interpolated.

    A node inside the band from start to the end of the run settles at zero. A node outside
    the band at the end of the run has not settled within the run, which returns infinity."""
    t, v = measure._series(t, v, f"settle of {name}")
    if not np.isfinite(final) or final == 0:
        raise measure.MeasureError(f"settle of {name}: the final value {final!r} gives no band")
    if not t[0] <= start < t[-1]:
        raise measure.MeasureError(f"settle of {name}: the start {start:.4g} s is not inside the run "
                                   f"({t[0]:.4g} to {t[-1]:.4g} s)")
    width = band * abs(final)
    after = t >= start
    times = np.concatenate(([start], t[after]))
    error = np.abs(np.concatenate(([np.interp(start, t, v)], v[after])) - final) - width
    if error[-1] > 0:
        return math.inf
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    entry = times[k] + error[k] * (times[k + 1] - times[k]) / (error[k] - error[k + 1])
    return float(entry - start)


def overshoot(t, v, final, start, name="node"):
    """How far the node passes its final value after start, against the side it comes from, as a
    share of the final value; zero where it never passes it."""
    t, v = measure._series(t, v, f"overshoot of {name}")
    if not np.isfinite(final) or final == 0:
        raise measure.MeasureError(f"overshoot of {name}: the final value {final!r} gives no scale")
    if not t[0] <= start < t[-1]:
        raise measure.MeasureError(f"overshoot of {name}: the start {start:.4g} s is not inside the run")
    direction = np.sign(final - np.interp(start, t, v))
    beyond = (v[t >= start] - final) * direction
    return float(max(beyond.max(), 0.0) / abs(final))


def settle_times(t, waves, finals, start, band=SETTLE_BAND):
    """Settling time of every node in finals, from its waveform in waves."""
    if not finals:
        raise measure.MeasureError("settle: no nodes to measure")
    times = {}
    for node, final in finals.items():
        if node not in waves:
            raise measure.MeasureError(f"settle: no waveform of {node}")
        times[node] = settle_time(t, waves[node], final, start, band, node)
    return times


def slowest(times):
    """The node that settles last, and its time."""
    if not times:
        raise measure.MeasureError("settle: no settling times to compare")
    node = max(times, key=lambda name: times[name])
    return node, times[node]


def block_currents(values, instances):
    """Each instance's current from vdd and from vddl, and their sums, from the operating point's
    values of the metering sources (A, into the block)."""
    currents = {}
    for name in instances:
        for net in SUPPLY_NETS:
            key = meter_name(name, net)
            if key in values:
                value = values[key]
                if not np.isfinite(value):
                    raise measure.MeasureError(f"currents: the {net} current of {name} is not a number")
                currents[(name, net)] = float(value)
    if not currents:
        raise measure.MeasureError("currents: the operating point holds no block current")
    totals = {net: sum(value for (_, supply), value in currents.items() if supply == net) for net in SUPPLY_NETS}
    return currents, totals


# deck

def meter_name(instance_name, net):
    return f"i(v.xdriver.vmeter_{instance_name}_{net})"


def metered_driver(text):
    """The driver level with every instance's vdd and vddl through a zero-volt source of its own,
    as a subcircuit named METERED, and the instance names and cells."""
    ports, lines = lanedeck.subckt(text, "driver")
    body, instances = [], {}
    for line in lines:
        name, nets, cell = lanedeck.instance(line)
        renamed = []
        for net in nets:
            if net in SUPPLY_NETS:
                inner = f"{net}_{name}"
                if inner not in renamed:
                    body.append(f"vmeter_{name}_{net} {net} {inner} 0")
                renamed.append(inner)
            else:
                renamed.append(net)
        body.append(lanedeck.instance_line(name, cell, renamed))
        instances[name] = cell
    words = [".subckt", METERED, *ports]
    head = "\n+ ".join(" ".join(words[k:k + 16]) for k in range(0, len(words), 16))
    return "\n".join([head] + body + [f".ends {METERED}"]) + "\n", ports, instances


def ramped(text, ramp):
    """Bench source lines that rise from zero with the supplies, each with its final value as its
    dc value, which the operating point takes.

    A constant source becomes a pwl from zero over the ramp, and a pwl source gets its last point
    as its dc value. Other lines pass unchanged."""
    out = []
    for line in text.splitlines():
        pwl = PWL.search(line)
        constant = CONSTANT.match(line.strip())
        if pwl and line[:1].lower() in "vi":
            points = re.findall(r"\{[^}]*\}|[^\s,{}]+", pwl.group(1))
            if len(points) < 2 or len(points) % 2:
                raise spice.SimulationError(f"a pwl list without whole pairs: {line!r}")
            line = f"{line[:pwl.start()]}dc {points[-1]} {line[pwl.start():]}"
        elif constant and not re.fullmatch(r"0+(\.0*)?", constant.group(4)):
            name, plus, minus, value = constant.groups()
            line = f"{name} {plus} {minus} dc {value} pwl(0 0 {ramp:.4g} {value})"
        out.append(line)
    return "\n".join(out) + "\n"


def body(corner, codes, nodes, stop, step=0.1e-9, largest=1e-9):
    """The bench around the metered driver level: an operating point with every source at its
    final value, then the power-up from zero.

    Steps of 2 ns at most moved the pre tail's and the sinks' settling by over 20 ns against
    steps of 1 ns, which agree with 0.5 ns steps within 0.6 ns."""
    vdd, vddl = bench.conditions(corner)
    levels = "".join(path.read_text() + "\n" for path in spice.level_files())
    metered, ports, instances = metered_driver(levels)
    taps = {name: vdd + offset for name, offset in lanedeck.STATIC_TAPS.items()}
    sources = ramped("".join([
        bench.supplies(vdd, vddl, ramp=SUPPLY_RAMP),
        bench.reference_current(start=REFERENCE_START, rise=REFERENCE_RISE),
        lanedeck.code_lines(codes, vddl),
        "".join(f"v{name} {name}_source 0 {level:.6f}\nr{name} {name}_source {name} {DATA_SOURCE}\n"
                for name, level in taps.items()),
        "vcmpclk cmpclk 0 0\n",
    ]), SUPPLY_RAMP)
    connections = ["0" if port == "gnd" else port for port in ports]
    meters = [meter_name(name, net) for name in instances for net in SUPPLY_NETS]
    lines = [
        metered,
        sources,
        lanedeck.instance_line("xdriver", METERED, connections),
        ".control",
        "set filetype=binary",
        "op",
        "write start_op.raw",
        "save " + " ".join(f"v({node})" for node in nodes),
        f"tran {step:.4g} {stop:.4g} 0 {largest:.4g}",
        "write start.raw",
        "rusage time",
        ".endc",
    ]
    return "\n".join(lines), instances, meters
