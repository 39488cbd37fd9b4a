"""The lane's leaf blocks as one netlist, with behavioural stand-ins where asked."""

import os

from . import spice
from .spice import ROOT

BLOCKS = ["tspc_mux2", "tspc_divider", "cml_to_cmos", "cmos_to_cml", "cml_mux2", "cml_dff", "cml_mux4",
          "clock_buffer", "cml_divider", "predriver", "output_stage", "pad", "current_dac", "tap_bias",
          "bias", "bandgap", "reference", "peak_detector", "cm_detector", "sense_select", "comparator"]
STANDINS = ROOT / "benches" / "standins.sp"


def subckt_blocks(text):
    """A netlist's subcircuits by name, each with its lines."""
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1].lower(), []
        if name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                blocks[name] = "\n".join(lines) + "\n"
                name = None
    return blocks


def netlist(standins=(), names=BLOCKS):
    """Cells as signoff gives them, or the files in ip/ with chosen blocks behavioural."""
    if os.environ.get("SIGNOFF_NETLIST"):
        if standins:
            raise spice.SimulationError("stand-ins are never simulated under signoff")
        return spice.cells_netlist()
    parts = []
    models = subckt_blocks(STANDINS.read_text()) if standins else {}
    for name in names:
        path = ROOT / "ip" / f"{name}.sp"
        if name in standins or not path.is_file():
            if name not in models:
                raise spice.SimulationError(f"{name} has no cell yet, and no stand-in was asked for")
            parts.append(models[name])
        else:
            parts.append(path.read_text())
    if models:
        parts += [text for key, text in models.items() if key.startswith("sb_")]
    return "\n".join(parts)
