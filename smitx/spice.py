"""Corner headers, cell netlists and batch ngspice runs for the project's own benches."""

import argparse
import os
import re
import pathlib
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "smitx.limits.toml"
KIT = "ihp-sg13g2"


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(root) / KIT
    if not path.is_dir():
        raise SimulationError(f"no {KIT} kit under {root}")
    return path


def corners():
    data = tomllib.loads(LIMITS.read_text())
    return {c["name"]: c for c in data["corner"]}


def corner(name):
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; known: {', '.join(table)}")
    return table[name]


def header(name, conditions=None):
    """The model and condition lines of one corner, as signoff writes them; conditions given
    as a table of the same keys make a corner outside the limits (a crossed corner)."""
    c = corner(name) if conditions is None else conditions
    models = pdk_root() / "libs.tech" / "ngspice" / "models"
    process = c["process"]
    res, cap, hbt = (c.get(k, "typ") for k in ("res", "cap", "hbt"))
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
    ]
    for key, value in c.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def cell_files():
    return sorted((ROOT / "ip").glob("*.sp"))


def level_files():
    return sorted((ROOT / "ip" / "levels").glob("*.sp"))


def _subckts(text):
    names = set()
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def _logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].split(" $ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def _instances(text):
    """Subcircuit names of the x instances: the last word before any parameter."""
    used = set()
    for line in _logical_lines(text):
        words = line.replace("=", " = ").split()
        if not words or words[0][:1].lower() != "x":
            continue
        if "=" in words:
            words = words[:words.index("=") - 1]
        if len(words) > 1:
            used.add(words[-1].lower())
    return used


def cells_netlist(body=None):
    """The leaf blocks: signoff's netlist when a bench runs under it, else the files in ip/.

    Given a bench body, only the files whose subcircuits it reaches are taken, so that a
    block under work elsewhere can't break an unrelated bench."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        path = pathlib.Path(given)
        if not path.is_file():
            raise SimulationError(f"SIGNOFF_NETLIST names a missing file: {given}")
        return path.read_text()
    files = cell_files() + level_files()
    if body is None:
        return "".join(p.read_text() + "\n" for p in cell_files())
    owner = {}
    for path in files:
        for name in _subckts(path.read_text()):
            owner[name] = path
    chosen, todo = [], [body]
    while todo:
        for name in _instances(todo.pop()):
            path = owner.get(name)
            if path and path not in chosen:
                chosen.append(path)
                todo.append(path.read_text())
    return "".join(p.read_text() + "\n" for p in files if p in chosen)


def corner_header(name):
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        path = pathlib.Path(given)
        if not path.is_file():
            raise SimulationError(f"SIGNOFF_HEADER names a missing file: {given}")
        return path.read_text()
    return header(name)


def stdcell_spice():
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def prepare(folder):
    """A run folder with the kit's start-up file and one simulation thread."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    text = init.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)
    return folder


def environment():
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(pdk_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck, folder, name="deck", timeout=None):
    """Runs one deck in batch mode and returns its log; any ngspice error raises."""
    folder = prepare(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(),
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{path} ran past {timeout} s") from exc
    text = proc.stdout + proc.stderr
    log.write_text(text)
    failed = [line for line in text.splitlines() if _is_error(line)]
    if proc.returncode != 0 or failed:
        detail = "; ".join(failed[:5]) or f"exit {proc.returncode}"
        raise SimulationError(f"{path}: {detail} (log {log})")
    return text


def _is_error(line):
    low = line.lower()
    if low.startswith("warning") or "no error" in low:
        return False
    return ((re.match(r"error\b", low) is not None and re.match(r"errors?\s*=", low) is None) or "fatal" in low or "could not find" in low
            or "unknown subckt" in low or re.search(r"meas\w* .*failed", low) is not None
            or "timestep too small" in low or "singular matrix" in low)


def figures(log):
    """Every 'name = number' line of a log, last value kept."""
    out = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        key = parts[0].strip()
        value = parts[1].strip().split()
        if not key or " " in key or not value:
            continue
        try:
            out[key] = float(value[0])
        except ValueError:
            continue
    return out


def wrap(body, corner_name, title="smitx bench", levels=True, stdcells=False):
    """A whole deck around a bench body: header, cells, levels and, where asked, the kit's standard cells."""
    if os.environ.get("SIGNOFF_NETLIST"):
        parts = [title, corner_header(corner_name), cells_netlist()]
        if levels:
            parts += [p.read_text() for p in level_files()]
    else:
        parts = [title, corner_header(corner_name), cells_netlist(body)]
    if stdcells:
        parts.append(f".include {stdcell_spice()}")
    parts.append(body)
    return "\n".join(parts) + "\n.end\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a bench deck on the project's cells at one corner")
    parser.add_argument("deck", type=pathlib.Path)
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--out", type=pathlib.Path)
    parser.add_argument("--stdcells", action="store_true")
    parser.add_argument("--levels", action="store_true")
    args = parser.parse_args(argv)
    body = args.deck.read_text()
    lines = body.splitlines()
    title, rest = lines[0], "\n".join(lines[1:])
    rest = "\n".join(line for line in rest.splitlines() if line.strip().lower() != ".end")
    out = args.out or ROOT / "build" / "runs" / f"{args.deck.stem}.{args.corner}"
    deck = wrap(rest, args.corner, title=title, levels=args.levels, stdcells=args.stdcells)
    try:
        log = run(deck, out, name=args.deck.stem)
    except SimulationError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for key, value in figures(log).items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
