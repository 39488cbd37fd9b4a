"""The lane deck: the lane's levels and blocks, the bench around them, and its start from a DC
operating point of the whole lane with the clocks and data held static."""

import pathlib

import numpy as np

from . import bench, calbench, measure, raw, spice
from .cells import netlist
from .spice import ROOT

CHANNEL = ROOT / "channel" / "ladder.sp"
LANE = ROOT / "ip" / "levels" / "lane.sp"

# the clocks stand still at their first level while the operating point is found
CLOCK_START = 50e-12

TAPS = ("pre", "main", "post")
TAP_PORTS = {tap: (f"{tap}p", f"{tap}n") for tap in TAPS}
RESISTORS = ("rsil", "rppd", "rhigh")
SUPPLIES = ("vdd", "vddl", "gnd")
TAIL_TOLERANCE = 0.02
TAIL_WINDOW_BITS = 10

# static levels of the 4:1 mux outputs for the driver level alone, pre and post inverted
STATIC_TAPS = {"prep": 0.0, "pren": -0.3, "mainp": 0.0, "mainn": -0.3, "postp": -0.3, "postn": 0.0}


def lane_codes(corner, folder):
    """Calibrates the corner's driver level as the cal bench does, in a folder of its own, and
    returns the cal figures with the (modulation, sink) codes that the calibration module picked."""
    return calbench.calibrate_corner(corner, pathlib.Path(folder).resolve() / "cal",
                                     netlist(calbench.DRIVER_CELLS))


def code_lines(codes, vddl, tx_on="{vddl}"):
    mod, sink, pre, post = codes
    return "".join([
        f"von on 0 {{vddl}}\nvtxon tx_on 0 {tx_on}\nvsel0 sel0 0 0\nvsel1 sel1 0 0\nvswap swap 0 0\n",
        bench.code_sources("mod", mod, 10, vddl),
        bench.code_sources("sink", sink, 10, vddl),
        bench.code_sources("pre", pre, 3, vddl),
        bench.code_sources("post", post, 4, vddl),
    ])


def channel_text():
    if not CHANNEL.is_file():
        raise spice.SimulationError(f"no channel model at {CHANNEL}")
    return CHANNEL.read_text()


def deck(title, corner, body, stdcells=False):
    parts = [title, spice.corner_header(corner), netlist(),
             "".join(p.read_text() + "\n" for p in spice.level_files())]
    if stdcells:
        parts.append(f".include {spice.stdcell_spice()}")
    parts += [body, ".end"]
    return "\n".join(parts)


# netlist text

def subckt(text, name):
    """Ports and logical lines of one subcircuit in a netlist."""
    ports, lines, inside = None, [], False
    for line in spice._logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports = [w for w in words[2:] if "=" not in w]
            inside = True
        elif inside and words[0].lower() == ".ends":
            return ports, lines
        elif inside:
            lines.append(line)
    raise spice.SimulationError(f"no subcircuit {name} in the netlist")


def instance(line):
    """Name, nets and cell of an x line; parameters are dropped."""
    words = line.replace(" = ", "=").split()
    if words[0][:1].lower() != "x":
        raise spice.SimulationError(f"not a subcircuit instance: {line!r}")
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise spice.SimulationError(f"an instance without nets: {line!r}")
    return words[0].lower(), [w.lower() for w in plain[:-1]], plain[-1].lower()


def connections(level="smitx_analog", text=None):
    """Each instance of a level with its nets by port, as {name: (cell, {port: net})}."""
    text = text if text is not None else LANE.read_text()
    _, lines = subckt(text, level)
    levels = "".join(p.read_text() + "\n" for p in spice.level_files())
    found = {}
    for line in lines:
        name, nets, cell = instance(line)
        ports, _ = subckt(levels, cell)
        if len(ports) != len(nets):
            raise spice.SimulationError(f"{name} has {len(nets)} nets for the {len(ports)} ports of {cell}")
        found[name] = (cell, dict(zip((p.lower() for p in ports), nets)))
    return found


# operating points of the levels

def operating_point(corner, folder, name, body, prints=()):
    """Node voltages (and printed values) of one DC operating point."""
    lines = [body, ".control", "set filetype=binary", "op", f"write {name}.raw"]
    lines += [f"print {item}" for item in prints]
    lines.append(".endc")
    log = spice.run(deck(f"smitx {name} at {corner}", corner, "\n".join(lines)), folder, name=name)
    data = raw.read(folder / f"{name}.raw")
    nodes = {}
    for key, values in data.items():
        if key.startswith("v(") and "#" not in key:
            nodes[key[2:-1]] = float(values[0])
    return nodes, spice.figures(log)


def instance_line(name, cell, nets):
    words = [name, *nets, cell]
    return "\n+ ".join(" ".join(words[k:k + 16]) for k in range(0, len(words), 16))


def driver_body(vdd, vddl, codes, taps):
    mods = " ".join(f"mod{k}" for k in range(10))
    sinks = " ".join(f"sink{k}" for k in range(10))
    return "\n".join([
        bench.supplies(),
        bench.reference_current(steady=True),
        code_lines(codes, vddl),
        "".join(f"v{name} {name} 0 {level:.6f}\n" for name, level in taps.items()),
        "vcmpclk cmpclk 0 0",
        f"xdriver prep pren mainp mainn postp postn iref on tx_on {mods} {sinks}",
        "+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap cmpclk cmpout padp padn vtail vdd vddl 0 driver",
    ])


def driver_state(corner, folder, codes, taps=None):
    """The driver level's operating point with static data, and each output-stage tail's current
    in it (A by tap) with the degeneration that carries it."""
    vdd, vddl = bench.conditions(corner)
    taps = taps or {name: vdd + offset for name, offset in STATIC_TAPS.items()}
    tails = output_stage_tails()
    prints = []
    for resistors in tails.values():
        for resistor, _, _ in resistors:
            path = f"@n.xdriver.xout.{resistor}.nr1"
            prints += [f"{path}[r_dc]", f"{path}[m]"]
    nodes, printed = operating_point(corner, folder, "driver_op", driver_body(vdd, vddl, codes, taps), prints)
    degenerations = {}
    for tap, resistors in tails.items():
        degenerations[tap] = []
        for resistor, top, bottom in resistors:
            path = f"@n.xdriver.xout.{resistor}.nr1"
            value, units = printed.get(f"{path}[r_dc]"), printed.get(f"{path}[m]")
            if not value or not units:
                raise spice.SimulationError(f"the driver operating point printed no resistance for {resistor}")
            degenerations[tap].append((f"xdriver.xout.{top}", node_path("xdriver.xout", bottom), value / units))
    currents = {tap: sum((nodes[top] - nodes.get(bottom, 0.0)) / r for top, bottom, r in parts)
                for tap, parts in degenerations.items()}
    return nodes, degenerations, currents


def node_path(prefix, node):
    return "0" if node in ("gnd", "0") else f"{prefix}.{node}"


def lane_ports():
    ports, _ = subckt(LANE.read_text(), "smitx_analog")
    return set(ports)


def level_states(corner, folder, codes, word):
    """Node voltages of each level alone with the clocks and data static, named as in the lane.

    Each level is solved with the levels it hangs from as sources at their own operating points:
    the driver with static taps (for the tail bias line), the clock tree, the serialiser block by
    block and then its CMOS ranks and its CML stages apart, and the driver again with the
    serialiser's outputs. Returns those voltages, and the driver's tail degenerations and currents
    in its second point."""
    vdd, vddl = bench.conditions(corner)
    lane = connections()
    outer = lane_ports()
    known, states = {}, {}

    def keep(nodes, name, produced):
        for node, value in nodes.items():
            if node.startswith(name + "."):
                states[node] = value
        for net in produced:
            known[net] = nodes[net]
            if net not in outer:
                states[net] = nodes[net]

    def part_line(name, cell, nets):
        return instance_line(name, cell, ["0" if net == "gnd" else net for net in nets])

    def sources(nets):
        return "".join(f"vsource_{net} {net} 0 {known[net]:.6f}\n" for net in nets)

    # driver
    driver, degenerations, tails = driver_state(corner, folder, codes)
    keep(driver, "xdriver", ["vtail"])

    # clock tree
    cell, nets = lane["xclocks"]
    inputs = {"ckip", "ckin", "ckqp", "ckqn", "vtail"} | set(SUPPLIES)
    body = "\n".join([bench.supplies(), bench.clocks(vdd, start=CLOCK_START), sources(["vtail"]),
                      part_line("xclocks", cell, nets.values())])
    clock, _ = operating_point(corner, folder, "clock_op", body)
    keep(clock, "xclocks", [net for net in nets.values() if net not in inputs])

    # serialiser, block by block: a block is solved once no block listed before it still has to
    # give it an input, and the blocks ready together share one run
    _, nets = lane["xserial"]
    for k in range(bench.LAUNCH_COUNT):
        known[f"s{k}"] = vddl if (word >> k) & 1 else 0.0

    def lane_net(net):
        return "0" if net == "gnd" else nets.get(net, f"xserial_{net}")

    levels = "".join(p.read_text() + "\n" for p in spice.level_files())
    ready = set(known)
    pending = [instance(line) for line in subckt(levels, "serialiser")[1]]
    alone = {}
    wave = 0
    while pending:
        batch = []
        for position, (name, inner, cell) in enumerate(pending):
            mapped = [lane_net(net) for net in inner]
            waiting = {net for net in mapped if net not in known} & {
                lane_net(net) for _, earlier, _ in pending[:position] for net in earlier}
            if not waiting:
                batch.append((name, mapped, cell))
        batch = batch or [(name, [lane_net(net) for net in inner], cell) for name, inner, cell in pending]
        inputs = sorted({net for _, mapped, _ in batch for net in mapped if net in known and net not in SUPPLIES})
        body = "\n".join([bench.supplies(), sources(inputs)]
                         + [instance_line(name, cell, mapped) for name, mapped, cell in batch])
        nodes, _ = operating_point(corner, folder, f"serialiser_blocks{wave}_op", body)
        for name, mapped, _ in batch:
            alone.update({f"xserial.{node}": value for node, value in nodes.items() if node.startswith(name + ".")})
            for net in mapped:
                if net not in known and net not in SUPPLIES and net != "0":
                    known[net] = nodes[net]
        solved = {name for name, _, _ in batch}
        pending = [item for item in pending if item[0] not in solved]
        wave += 1

    # then its CMOS ranks and its CML stages, each from those points
    for part in split_serialiser():
        mapping = {port: lane_net(port) for port in part["ports"]}
        inputs = [net for net in mapping.values() if net in ready and net not in SUPPLIES]
        start = {node: value for node, value in alone.items() if node.split(".")[1] in part["instances"]}
        for net in part["nets"]:
            if f"xserial_{net}" in known and f"xserial_{net}" not in inputs:
                start[f"xserial_{net}" if net in part["ports"] else f"xserial.{net}"] = known[f"xserial_{net}"]
        body = "\n".join([part["text"], bench.supplies(), sources(inputs),
                          part_line("xserial", part["name"], mapping.values()), nodeset_lines(start, prefix="")])
        nodes, _ = operating_point(corner, folder, part["name"] + "_op", body)
        produced = [net for net in mapping.values() if net not in inputs and net not in SUPPLIES and net != "0"]
        keep(nodes, "xserial", produced)
        ready.update(produced)
    for net in [n for n in states if n.startswith("xserial_")]:
        states["xserial." + net[len("xserial_"):]] = states.pop(net)

    # driver again, with the taps at the serialiser's own static levels
    taps = {port: states[port] for port in STATIC_TAPS}
    driver, degenerations, tails = driver_state(corner, folder, codes, taps)
    states.update({node: value for node, value in driver.items() if node.startswith("xdriver.")})
    return states, degenerations, tails


def split_serialiser():
    """The serialiser's CMOS ranks (instances on vddl alone) and its CML stages as two
    subcircuits, each with the ports it uses and the nets between the two."""
    levels = "".join(p.read_text() + "\n" for p in spice.level_files())
    ports, lines = subckt(levels, "serialiser")
    ranks, stages = [], []
    for line in lines:
        _, nets, _ = instance(line)
        (ranks if "vddl" in nets and "vdd" not in nets else stages).append(line)
    if not ranks or not stages:
        raise spice.SimulationError("the serialiser has no CMOS ranks or no CML stages to split")

    def nets_of(group):
        return {net for line in group for net in instance(line)[1]}

    boundary = sorted((nets_of(ranks) & nets_of(stages)) - set(ports))
    parts = []
    for name, group in (("serialiser_cmos", ranks), ("serialiser_cml", stages)):
        used = [port for port in ports if port in nets_of(group)] + boundary
        text = f".subckt {name} " + " ".join(used) + "\n" + "\n".join(group) + f"\n.ends {name}\n"
        parts.append({"name": name, "ports": used, "text": text, "nets": nets_of(group),
                      "instances": {instance(line)[0] for line in group}})
    return parts


def nodeset_lines(states, prefix="xlane."):
    items = sorted(states.items())
    return "\n".join(".nodeset " + " ".join(f"v({prefix}{name})={value:.6g}" for name, value in items[k:k + 8])
                     for k in range(0, len(items), 8))


# output-stage tails

def output_stage_tails(text=None):
    """Each tap's tail degenerations in the output stage, as {tap: [(resistor, top, bottom)]}.

    A tap's pair is the npn13G2 devices whose bases reach its two inputs through resistors
    alone; its tails are the npn13G2 devices whose collectors sit on the pair's emitters; a
    tail's degeneration is every resistor from its emitter to gnd. A tap without a pair, a tail
    or a degeneration raises."""
    text = text if text is not None else netlist()
    ports, lines = subckt(text, "output_stage")
    ports = [p.lower() for p in ports]
    devices = [instance(line) for line in lines if line.split()[0][:1].lower() == "x"]
    npn = [(name, nets) for name, nets, cell in devices if cell == "npn13g2"]
    resistors = [(name, nets[:2]) for name, nets, cell in devices if cell in RESISTORS]

    def reach(start):
        seen, todo = {start}, [start]
        while todo:
            net = todo.pop()
            for _, ends in resistors:
                if net in ends:
                    other = ends[1] if ends[0] == net else ends[0]
                    if other not in seen and other not in ports and other not in SUPPLIES:
                        seen.add(other)
                        todo.append(other)
        return seen

    found = {}
    for tap in TAPS:
        missing = [port for port in TAP_PORTS[tap] if port not in ports]
        if missing:
            raise measure.MeasureError(f"output_stage has no port {missing[0]}")
        bases = reach(TAP_PORTS[tap][0]) | reach(TAP_PORTS[tap][1])
        emitters = {nets[2] for _, nets in npn if nets[1] in bases}
        if not emitters:
            raise measure.MeasureError(f"output_stage: no npn13G2 has its base on {tap}p or {tap}n")
        tails = [(name, nets) for name, nets in npn if nets[0] in emitters]
        if not tails:
            raise measure.MeasureError(f"output_stage: no tail hangs from the {tap} pair's emitter "
                                       f"({', '.join(sorted(emitters))})")
        found[tap] = []
        for name, nets in tails:
            emitter = nets[2]
            degeneration = [resistor for resistor, ends in resistors if sorted(ends) == sorted([emitter, "gnd"])]
            if not degeneration:
                raise measure.MeasureError(f"output_stage: the {tap} tail {name} has no resistor from its "
                                           f"emitter {emitter} to gnd")
            for resistor in degeneration:
                if all(resistor != r for r, _, _ in found[tap]):
                    found[tap].append((resistor, emitter, "gnd"))
    return found


def tail_currents(t, waves, degenerations, start, stop):
    """Mean current of each tap's tails over a window: the voltage across each degeneration over
    its resistance, summed over the tap. waves maps node names to voltages; node "0" is ground."""
    currents = {}
    for tap, parts in degenerations.items():
        if not parts:
            raise measure.MeasureError(f"tail: the {tap} tap has no degeneration")
        total = 0.0
        for top, bottom, resistance in parts:
            for node in (top, bottom):
                if node != "0" and node not in waves:
                    raise measure.MeasureError(f"tail: no waveform of {node}")
            if not resistance > 0:
                raise measure.MeasureError(f"tail: the degeneration at {top} has no resistance")
            across = np.asarray(waves[top]) - (np.asarray(waves[bottom]) if bottom != "0" else 0.0)
            total += measure.mean_over(t, across, start, stop) / resistance
        currents[tap] = total
    return currents


def tail_errors(reference, currents):
    """Relative error of each tap's tail current against its operating point, and the tap whose
    error is largest in size."""
    if not reference:
        raise measure.MeasureError("tail: no operating-point current to compare with")
    unknown = set(currents) - set(reference)
    if unknown:
        raise measure.MeasureError(f"tail: no operating-point current for the {sorted(unknown)[0]} tail")
    errors = {}
    for tap, expected in reference.items():
        if tap not in currents:
            raise measure.MeasureError(f"tail: no current for the {tap} tail")
        if not expected > 0:
            raise measure.MeasureError(f"tail: the {tap} tail carries no current at its operating point")
        errors[tap] = currents[tap] / expected - 1
    worst = max(errors, key=lambda tap: abs(errors[tap]))
    return errors, worst


# launch flip-flops

def launch_cell(corner, folder):
    """Delay, edges, output resistance, clock load and energy of the kit's launch flip-flop at
    the corner, from a short run of one flip-flop on the clk_ser period."""
    _, vddl = bench.conditions(corner)
    stop = 0.2e-9 + 12.5 * bench.SER_PERIOD
    body = "\n".join([bench.launch_cell_deck(vddl), ".save v(q) i(vpin) i(vflop)", ".control",
                      "set filetype=binary", f"tran 1p {stop:.4g} 0 5p", "write launch.raw", ".endc"])
    spice.run(deck(f"smitx launch flip-flop at {corner}", corner, body, stdcells=True), folder, name="launch")
    data = raw.read(folder / "launch.raw")
    return bench.launch_cell_figures(data["time"], data["v(q)"], data["i(vpin)"], data["i(vflop)"], vddl)


def ser_clock_edges(corner, folder, states, cell):
    """Rising and falling crossings of clk_ser in a run of the clock tree alone, started as the
    lane starts, with the launch flip-flops' clock pins on it."""
    vdd, vddl = bench.conditions(corner)
    _, nets = connections()["xclocks"]
    clock_states = {name: value for name, value in states.items()
                    if name.startswith("xclocks.") or name in nets.values()}
    stop = CLOCK_START + 2.5 * bench.SER_PERIOD

    # steps of at most a fifth of the 25 ps clock edge: at 105 C a 6 to 12 ps step across an edge
    # drove an npn13G2 thermal node into the model's NaN, and no shorter step recovered from it
    body = "\n".join([
        bench.supplies(), bench.clocks(vdd, start=CLOCK_START), f"vtail vtail 0 {states['vtail']:.6f}",
        instance_line("xclocks", "clock_tree", ["0" if net == "gnd" else net for net in nets.values()]),
        f"cpins clk_ser 0 {bench.LAUNCH_COUNT * cell['clock_load']:.4g}",
        nodeset_lines(clock_states, prefix=""),
        ".save v(clk_ser)", ".control", "set filetype=binary", f"tran 1p {stop:.4g} 0 5p",
        "write clock.raw", ".endc"])
    spice.run(deck(f"smitx clock tree at {corner}", corner, body), folder, name="clock")
    data = raw.read(folder / "clock.raw")
    missing = [name for name in ("time", "v(clk_ser)") if name not in data]
    if missing:
        raise spice.SimulationError(f"the clock tree run wrote no {missing[0]} to {folder / 'clock.raw'}")
    rises = bench.crossings(data["time"], data["v(clk_ser)"], vddl / 2, True)
    falls = bench.crossings(data["time"], data["v(clk_ser)"], vddl / 2, False)
    if len(rises) < 2 or abs(rises[1] - rises[0] - bench.SER_PERIOD) > 0.05 * bench.SER_PERIOD:
        raise spice.SimulationError(f"clk_ser does not run at its period in the clock tree alone "
                                    f"(rising at {', '.join(f'{t * 1e9:.3f}' for t in rises)} ns)")
    return list(rises), list(falls)


def launch_settled(t, clock, changes, vddl, margin=0.3e-9):
    """The times at which the launch data steps, each of which must see clk_ser low for the
    margin either side in the lane's own run; a step that meets a high clock raises."""
    for at in changes:
        if at + margin > t[-1]:
            continue
        window = (t > at - margin) & (t < at + margin)
        inside = np.concatenate(([np.interp(at - margin, t, clock)], clock[window], [np.interp(at + margin, t, clock)]))
        if inside.max() > vddl / 2:
            raise measure.MeasureError(f"the launch data steps at {at * 1e9:.3f} ns within {margin * 1e9:.1f} ns "
                                       "of a clk_ser high phase")


# the lane

def lane_deck(corner, folder, codes, control, cell, states, edges, stop):
    """The lane without its launch flip-flops, launch latches in their place, with the far end
    held balanced and the nodesets of its levels; control holds the analyses. Returns the deck and
    the times at which the launch data steps."""
    vdd, vddl = bench.conditions(corner)
    ports = " ".join(f"s{n}" for n in range(bench.LAUNCH_COUNT))
    latches, changes = bench.launch_latches(bench.prbs_words(), vddl, cell, *edges, stop)
    body = [
        channel_text(),
        bench.supplies(),
        bench.clocks(vdd, start=CLOCK_START),
        bench.reference_current(steady=True),
        code_lines(codes, vddl),
        latches,
        f"xlane {ports} ckip ckin ckqp ckqn iref on tx_on",
        "+ " + " ".join(f"mod{k}" for k in range(10)),
        "+ " + " ".join(f"sink{k}" for k in range(10)),
        "+ pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap clk_word cmpout",
        "+ padp padn clk_ser clk_word vdd vddl 0 smitx_analog",
        bench.far_end_held(),
        nodeset_lines(states),
        control,
    ]
    return deck(f"smitx lane at {corner}", corner, "\n".join(body)), changes
