"""Kit devices of a hierarchical netlist, with the flattened node names that ngspice gives them."""

import math
import re

NPN = "npn13g2"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PORTS = {NPN: ("c", "b", "e", "bn"), **{m: ("d", "g", "s", "b") for m in MOS}}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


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
    expression = re.sub(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[tgkmunpf])(?![\w])",
                        lambda m: repr(float(m.group(1)) * SCALE[m.group(2)]), text.lower())
    try:
        return float(eval(expression, {"__builtins__": {}}, names))
    except Exception as exc:
        raise NetlistError(f"cannot evaluate {text!r}: {exc}") from exc


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _split(words):
    """Positional words and name=value pairs of an instance or subcircuit line."""
    joined = " ".join(words)
    joined = re.sub(r"\s*=\s*", "=", joined)
    tokens = re.findall(r"\{[^}]*\}|'[^']*'|\S+", joined)
    merged = []
    for token in tokens:
        if merged and merged[-1].endswith("=") :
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
        self.instances = []


def parse(text):
    subckts = {}
    top = Subckt("", [], {})
    current = top
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            positional, named = _split(words[1:])
            current = Subckt(positional[0].lower(), [p.lower() for p in positional[1:]], named)
            subckts[current.name] = current
        elif head == ".ends":
            current = top
        elif head == ".param" and current is not top:
            _, named = _split(words[1:])
            current.params.extend(named.items())
        elif head.startswith("x"):
            positional, named = _split(words)
            current.instances.append((positional[0].lower(), [p.lower() for p in positional[1:-1]],
                                      positional[-1].lower(), named))
    return top, subckts


def devices(text, top_instances=None):
    """Every kit npn13G2 and MOS reached from the top level: (path, kind, nodes, values).

    nodes maps terminal names to flattened node names; values holds the npn's nx."""
    top, subckts = parse(text)
    found = []
    instances = top.instances if top_instances is None else top_instances

    def walk(path, instance_list, nodes, params):
        for name, connections, model, named in instance_list:
            full = f"{path}.{name}" if path else name
            if model in PORTS:
                terminals = dict(zip(PORTS[model], (nodes.get(c, _inner(path, c)) for c in connections)))
                values = {}
                if model == NPN:
                    values["nx"] = evaluate(named.get("nx", "1"), params)
                found.append((full, model, terminals, values))
                continue
            if model not in subckts:
                continue
            sub = subckts[model]
            if len(connections) != len(sub.ports):
                raise NetlistError(f"{full} connects {len(connections)} nodes to {model}, which has "
                                   f"{len(sub.ports)} ports")
            inner_params = {}
            for key, value in sub.defaults.items():
                inner_params[key] = evaluate(value, params)
            for key, value in named.items():
                inner_params[key] = evaluate(value, params)
            scope = dict(inner_params)
            for key, value in sub.params:
                scope[key] = evaluate(value, scope)
            mapping = {port: nodes.get(c, _inner(path, c)) for port, c in zip(sub.ports, connections)}
            walk(full, sub.instances, _Nodes(mapping, full), scope)

    walk("", instances, _Nodes({}, ""), {})
    return found


def _inner(path, node):
    if node in ("0", "gnd!"):
        return "0"
    return f"{path}.{node}" if path else node


class _Nodes(dict):
    def __init__(self, mapping, path):
        super().__init__(mapping)
        self.path = path

    def get(self, key, default=None):
        if key in self:
            return self[key]
        return _inner(self.path, key)


def is_bias_fed(path):
    """Mirrors, sinks and current sources are named xqs..., signal devices xq..."""
    return path.rsplit(".", 1)[-1].startswith("xqs")
