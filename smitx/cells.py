"""The lane's leaf blocks as one netlist."""

import os

from . import spice
from .spice import ROOT

BLOCKS = ["tspc_mux2", "tspc_divider", "cml_to_cmos", "cmos_to_cml", "cml_mux2", "cml_dff", "cml_mux4",
          "clock_buffer", "cml_divider", "predriver", "output_stage", "pad", "current_dac", "tap_bias",
          "bias", "bandgap", "reference", "peak_detector", "cm_detector", "sense_select", "comparator"]


def netlist(names=BLOCKS):
    """Cells as signoff gives them, or the files in ip/."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.cells_netlist()
    parts = []
    for name in names:
        path = ROOT / "ip" / f"{name}.sp"
        if not path.is_file():
            raise spice.SimulationError(f"{name} has no cell at {path}")
        parts.append(path.read_text())
    return "\n".join(parts)
