"""Kit devices and signal paths of a hierarchical netlist, with the node names that ngspice gives them.

An npn13G2 is a signal device when the data or a clock reaches its base from a low impedance, and
bias-fed otherwise. The rule is read from the netlist alone:

1. A net carries the signal when a bench source with a waveform, a controlled or behavioural
   voltage source or an XSPICE element drives it, or when it is joined to a net that carries it
   by a resistor, inductor, transmission line, constant series source or the channel of a MOS
   switch (neither end on a supply). An npn13G2 passes it from base to collector and emitter
   and from emitter to collector, and a MOS follower (an nmos with one end on a supply other than
   ground, a pmos with one end on ground) from gate to its other end. Other MOS devices and
   capacitors never pass it on, and supply nets never carry it.
2. Supply nets are ground, every net on a vdd or vddl port, every net that a constant voltage
   source holds against ground, and every net joined to a supply by a constant series source.
3. The drive resistance of a carrying net is zero at a source and at a follower's output, the
   resistance from a CML collector to its supply through its load, and grows by each resistor
   on the way; a MOS switch passes the signal but not the low impedance. A device whose base
   carries the signal with a drive resistance below 1 kohm is a signal device. Every other
   npn13G2 hangs from a current source, a diode reference, a follower or helper in the bias
   path or a resistor of 1 kohm or more, and is bias-fed.

Resistances are the kit's typical sheet and head values, which is enough for a 1 kohm threshold."""

import collections
import heapq
import math
import re

NPN = "npn13g2"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PORTS = {NPN: ("c", "b", "e", "bn"), **{m: ("d", "g", "s", "b") for m in MOS}}
SIGNAL = "signal"
BIAS = "bias"
DRIVE_LIMIT = 1e3
SUPPLY_PORTS = ("vdd", "vddl")
GROUND = ("0", "gnd")

# sheet (ohm/sq), head (ohm m), width offset (m), from the kit's typical resistor cards
RESISTORS = {"rsil": (7.0, 4.5e-6, 0.01e-6), "rppd": (260.0, 35e-6, 0.006e-6), "rhigh": (1360.0, 80e-6, -0.04e-6)}
KAPPA = 1.85
BEND_SPACE = 0.18e-6

# kit cells that hold no counted device and pass no signal
OPAQUE = re.compile(r"^(cap_cmim|cap_rfcmim|diodev(dd|ss)_[24]kv|dantenna|dpantenna|schottky_nbl1|bondpad|sg13g2_\w+)$")
WAVEFORM = re.compile(r"\b(pulse|pwl|sin|exp|sffm|am|trnoise|trrandom)\s*\(")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")

Element = collections.namedtuple("Element", "path kind model nodes value counted multiplier")
Device = collections.namedtuple("Device", "path model nodes nx multiplier")


class NetlistError(ValueError):
    pass


def number(text):
    found = NUMBER.match(text.lower())
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


def evaluate(text, params):
    text = text.strip().strip("{}'\"")
    try:
        return number(text)
    except NetlistError:
        pass
    names = dict(params)
    names.update({"sqrt": math.sqrt, "max": max, "min": min, "abs": abs})
    text = _ternary(text.replace("&&", " and ").replace("||", " or "))
    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])(?![\w])",
                        lambda m: repr(float(m.group(1)) * SCALE[m.group(2)]), text.lower())
    try:
        return float(eval(expression, {"__builtins__": {}}, names))
    except Exception as exc:
        raise NetlistError(f"cannot evaluate {text!r}: {exc}") from exc


def _ternary(text):
    """a ? b : c as Python's conditional expression, nested ones included."""
    depth = 0
    for k, char in enumerate(text):
        depth += char in "([{"
        depth -= char in ")]}"
        if char == "?" and depth == 0:
            nested = 0
            for j in range(k + 1, len(text)):
                nested += text[j] == "?"
                if text[j] == ":" and nested == 0:
                    return (f"(({_ternary(text[k + 1:j])}) if ({text[:k]}) else "
                            f"({_ternary(text[j + 1:])}))")
                nested -= text[j] == ":" and nested > 0
            raise NetlistError(f"a ? without its : in {text!r}")
    return text


def logical_lines(text):
    """Netlist lines with continuations joined, comments and .control sections dropped."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = re.split(r";|\s\$", raw)[0].rstrip()
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
            continue
        if word.startswith(".endc"):
            control = False
            continue
        if control or not word or word.startswith("*"):
            continue
        if word.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing to continue")
            lines[-1] += " " + line.strip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _split(words):
    """Positional words and name=value pairs of an element or subcircuit line."""
    joined = " ".join(words)
    joined = re.sub(r"\s*=\s*", "=", joined)
    tokens = re.findall(r"\{[^}]*\}|'[^']*'|\w*\([^)]*\)|\S+", joined)
    merged = []
    for token in tokens:
        if merged and merged[-1].endswith("="):
            merged[-1] += token
        else:
            merged.append(token)
    positional = [t for t in merged if "=" not in t]
    named = {}
    for token in merged:
        if "=" in token:
            key, value = token.split("=", 1)
            named[key.lower()] = value
    return positional, named


class Subckt:
    def __init__(self, name, ports, defaults):
        self.name = name
        self.ports = ports
        self.defaults = defaults
        self.params = []
        self.lines = []


def parse(text):
    """The top level and every subcircuit: their ports, parameters and element lines."""
    subckts = {}
    top = Subckt("", [], {})
    stack = [top]
    for line in logical_lines(text):
        words = line.lower().split()
        head = words[0]
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"a .subckt line without a name: {line!r}")
            positional, named = _split(words[1:])
            current = Subckt(positional[0], positional[1:], named)
            subckts[current.name] = current
            stack.append(current)
        elif head == ".ends":
            if len(stack) < 2:
                raise NetlistError(f".ends without .subckt: {line!r}")
            stack.pop()
        elif head == ".param":
            _, named = _split(words[1:])
            stack[-1].params.extend(named.items())
        elif head.startswith("."):
            continue
        else:
            stack[-1].lines.append(words)
    if len(stack) > 1:
        raise NetlistError(f"subcircuit {stack[-1].name} has no .ends")
    return top, subckts


def resistance(model, named, params):
    """The kit resistor's value from its drawn size, typical sheet and heads."""
    sheet, head, offset = RESISTORS[model]
    width = evaluate(named.get("w", "0.5u"), params)
    length = evaluate(named.get("l", "0.5u"), params)
    bends = evaluate(named.get("b", "0"), params)
    parallel = evaluate(named.get("m", "1"), params)
    if width <= 0 or length <= 0 or parallel <= 0:
        raise NetlistError(f"a {model} resistor with w={width}, l={length}, m={parallel}")
    effective = width + offset
    drawn = (bends + 1) * length + (2 / KAPPA * effective + BEND_SPACE) * bends
    return (sheet * drawn / effective + 2 * head / width) / parallel


def _node(path, node, mapping):
    if node in GROUND:
        return "0"
    if node in mapping:
        return mapping[node]
    return f"{path}.{node}" if path else node


def _scope(sub, named, params):
    scope = dict(params)
    for key, value in sub.defaults.items():
        scope[key] = evaluate(value, params)
    for key, value in named.items():
        if key != "m":
            scope[key] = evaluate(value, params)
    for key, value in sub.params:
        scope[key] = evaluate(value, scope)
    return scope


def elements(deck, blocks=()):
    """Every element of a deck (title line first) reached from its top level, flattened.

    blocks names the subcircuits of the IP; a kit device counts only inside one of them, so
    bench loads and stand-ins are left out of the figures but still carry signals."""
    top, subckts = parse(deck.split("\n", 1)[1] if "\n" in deck else "")
    blocks = {name.lower() for name in blocks}
    params = {}
    for key, value in top.params:
        try:
            params[key] = evaluate(value, params)
        except NetlistError:
            continue
    found = []

    def walk(path, lines, mapping, scope, counted, multiplier):
        for words in lines:
            name = words[0]
            full = f"{path}.{name}" if path else name
            positional, named = _split(words)

            def nodes(count):
                if len(positional) < count + 1:
                    raise NetlistError(f"{full} has fewer than {count} nodes: {' '.join(words)!r}")
                return [_node(path, n, mapping) for n in positional[1:count + 1]]

            letter = name[0]
            if letter == "x":
                if len(positional) < 2:
                    raise NetlistError(f"{full} names no subcircuit")
                connections = [_node(path, n, mapping) for n in positional[1:-1]]
                instance(full, positional[-1], connections, named, scope, counted, multiplier)
            elif letter == "r":
                a, b = nodes(2)
                value = named.get("r", positional[3] if len(positional) > 3 else None)
                if value is None:
                    raise NetlistError(f"{full} has no value")
                ohms = evaluate(value, scope) / evaluate(named.get("m", "1"), scope) / multiplier
                found.append(Element(full, "resistor", "r", (a, b), ohms, counted, multiplier))
            elif letter == "l":
                found.append(Element(full, "link", "l", tuple(nodes(2)), 0.0, counted, multiplier))
            elif letter == "t":
                ends = nodes(4)
                found.append(Element(full, "link", "t", (ends[0], ends[2]), 0.0, counted, multiplier))
                found.append(Element(full, "link", "t", (ends[1], ends[3]), 0.0, counted, multiplier))
            elif letter == "v":
                kind = "waveform" if WAVEFORM.search(" ".join(words[3:])) else "constant"
                found.append(Element(full, kind, "v", tuple(nodes(2)), None, counted, multiplier))
            elif letter in "eh" or (letter == "b" and "v" in named):
                found.append(Element(full, "waveform", letter, tuple(nodes(2)), None, counted, multiplier))
            elif letter == "a":
                names = re.findall(r"[^\s\[\]~%]+", " ".join(words[1:-1]))
                nets = tuple(_node(path, n, mapping) for n in names)
                found.append(Element(full, "waveform", "a", nets, None, counted, multiplier))
            elif letter == "q":
                c, b, e = nodes(3)
                found.append(Element(full, "npn", "q", {"c": c, "b": b, "e": e}, 1.0, False, multiplier))
            elif letter not in "bcdfgijkmswz":
                raise NetlistError(f"an element that the devices bench cannot read: {' '.join(words)!r}")

    def instance(full, model, connections, named, scope, counted, multiplier):
        scale = multiplier * evaluate(named.get("m", "1"), scope)
        if model in PORTS:
            if len(connections) != len(PORTS[model]):
                raise NetlistError(f"{full} connects {len(connections)} nodes to {model}")
            terminals = dict(zip(PORTS[model], connections))
            if model == NPN:
                found.append(Element(full, "npn", model, terminals, evaluate(named.get("nx", "1"), scope),
                                     counted, scale))
            else:
                found.append(Element(full, "mos", model, terminals, 1.0, counted, scale))
        elif model in RESISTORS:
            if len(connections) != 3:
                raise NetlistError(f"{full} connects {len(connections)} nodes to {model}")
            ohms = resistance(model, named, scope) / multiplier
            found.append(Element(full, "resistor", model, tuple(connections[:2]), ohms, counted, multiplier))
        elif model in subckts:
            sub = subckts[model]
            if len(connections) != len(sub.ports):
                raise NetlistError(f"{full} connects {len(connections)} nodes to {model}, which has "
                                   f"{len(sub.ports)} ports")
            inner = dict(zip(sub.ports, connections))
            for port, net in inner.items():
                if port in SUPPLY_PORTS:
                    found.append(Element(full, "supply", model, (net,), port, counted, scale))
            walk(full, sub.lines, inner, _scope(sub, named, scope), counted or model in blocks, scale)
        elif not OPAQUE.match(model):
            raise NetlistError(f"{full} instantiates {model}, which is neither defined nor a kit cell")

    walk("", top.lines, {}, params, False, 1.0)
    return found


def devices(found):
    """The counted kit npn13G2 and MOS devices among the elements."""
    return [Device(e.path, e.model, e.nodes, e.value, e.multiplier)
            for e in found if e.counted and e.kind in ("npn", "mos")]


def supplies(found):
    held = {"0"}
    held.update(e.nodes[0] for e in found if e.kind == "supply")
    held.update(e.nodes[0] for e in found if e.kind == "constant" and e.nodes[1] == "0")
    held.update(e.nodes[1] for e in found if e.kind == "constant" and e.nodes[0] == "0")
    series = [e.nodes for e in found if e.kind == "constant" and "0" not in e.nodes]
    grown = True
    while grown:
        grown = False
        for a, b in series:
            if (a in held) != (b in held):
                held.update((a, b))
                grown = True
    return held


def classify(found):
    """Class, base net and drive resistance of every counted npn13G2, by the rule above."""
    held = supplies(found)
    roots = {n for e in found if e.kind == "waveform" for n in e.nodes if n not in held}
    joins = collections.defaultdict(list)
    for e in found:
        if e.kind in ("resistor", "link") or (e.kind == "constant" and "0" not in e.nodes):
            a, b = e.nodes
            joins[a].append((b, e.value or 0.0))
            joins[b].append((a, e.value or 0.0))
    passes = collections.defaultdict(list)
    followers = collections.defaultdict(list)
    for e in found:
        if e.kind == "npn":
            passes[e.nodes["b"]] += [e.nodes["c"], e.nodes["e"]]
            passes[e.nodes["e"]].append(e.nodes["c"])
            followers[e.nodes["b"]].append(e.nodes["e"])
        elif e.kind == "mos":
            channel = (e.nodes["d"], e.nodes["s"])
            rail = [n for n in channel if n in held]
            if not rail:
                passes[channel[0]].append(channel[1])
                passes[channel[1]].append(channel[0])
            elif len(rail) == 1 and (rail[0] == "0") == ("pmos" in e.model):
                output = channel[1] if channel[0] == rail[0] else channel[0]
                passes[e.nodes["g"]].append(output)
                followers[e.nodes["g"]].append(output)

    carrying = set(roots)
    todo = list(roots)
    while todo:
        net = todo.pop()
        for other in [other for other, _ in joins[net]] + passes[net]:
            if other not in held and other not in carrying:
                carrying.add(other)
                todo.append(other)

    start = {net: 0.0 for net in roots}
    for net in carrying:
        for output in followers[net]:
            if output not in held:
                start[output] = 0.0
    for e in found:
        if e.kind == "npn" and e.nodes["c"] not in held and e.nodes["c"] not in start and (
                e.nodes["b"] in carrying or e.nodes["e"] in carrying):
            start[e.nodes["c"]] = _distance(e.nodes["c"], held, joins)
    drive = _spread(start, joins, held)

    classes = {}
    for element in found:
        if element.kind != "npn" or not element.counted:
            continue
        base = element.nodes["b"]
        resistance_seen = drive.get(base, math.inf) if base in carrying else math.inf
        kind = SIGNAL if resistance_seen < DRIVE_LIMIT else BIAS
        classes[element.path] = (kind, base, resistance_seen)
    return classes


def _distance(net, targets, joins):
    """Least resistance from a net to any of the targets through resistors and links."""
    best = {net: 0.0}
    queue = [(0.0, net)]
    while queue:
        value, here = heapq.heappop(queue)
        if here in targets:
            return value
        if value > best.get(here, math.inf):
            continue
        for other, step in joins[here]:
            if value + step < best.get(other, math.inf):
                best[other] = value + step
                heapq.heappush(queue, (value + step, other))
    return math.inf


def _spread(start, joins, held):
    best = dict(start)
    queue = [(value, net) for net, value in start.items()]
    heapq.heapify(queue)
    while queue:
        value, here = heapq.heappop(queue)
        if value > best.get(here, math.inf):
            continue
        for other, step in joins[here]:
            if other in held:
                continue
            if value + step < best.get(other, math.inf):
                best[other] = value + step
                heapq.heappush(queue, (value + step, other))
    return best


def subckt_names(text):
    return set(parse(text)[1])


def subckt_ports(text, name):
    _, subckts = parse(text)
    if name not in subckts:
        raise NetlistError(f"no subcircuit {name}")
    return list(subckts[name].ports)
