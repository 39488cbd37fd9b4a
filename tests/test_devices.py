import importlib.util
import pathlib

import numpy as np
import pytest

from smitx import flatten
from smitx.spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("devices_bench", ROOT / "benches" / "devices.py")
devices_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(devices_bench)

NETLIST = """
.subckt cell a b vdd gnd nx=2
.param twice={2*nx}
xqs1 a b e gnd npn13G2 Nx={nx}
xq2 vdd a f gnd npn13G2 Nx=twice
xm1 a b gnd gnd sg13_lv_nmos w=1u l=0.13u
xh1 vdd b a gnd sg13_hv_pmos w=1u l=0.5u
re e gnd 100
.ends cell
.subckt wrap p q vdd gnd
xc p q vdd gnd cell nx=3
.ends wrap
xtop n1 n2 vdd 0 wrap
"""


def test_flatten_names_nodes_as_ngspice_does():
    found = {path: (kind, nodes, values) for path, kind, nodes, values in flatten.devices(NETLIST)}
    assert set(found) == {"xtop.xc.xqs1", "xtop.xc.xq2", "xtop.xc.xm1", "xtop.xc.xh1"}
    kind, nodes, values = found["xtop.xc.xqs1"]
    assert nodes == {"c": "n1", "b": "n2", "e": "xtop.xc.e", "bn": "0"}
    assert values["nx"] == 3
    assert found["xtop.xc.xq2"][2]["nx"] == 6
    assert found["xtop.xc.xm1"][1] == {"d": "n1", "g": "n2", "s": "0", "b": "0"}


def test_flatten_refuses_a_wrong_port_count():
    with pytest.raises(flatten.NetlistError):
        flatten.devices(NETLIST.replace("xtop n1 n2 vdd 0 wrap", "xtop n1 n2 0 wrap"))


def state(vce_bias, vce_signal, lv, ic=1e-3, ib=1e-6):
    return {
        "v(n1)": np.array([vce_bias + 0.1]), "v(n2)": np.array([0.9]), "v(vdd)": np.array([2.5]),
        "v(xtop.xc.e)": np.array([0.1]), "v(xtop.xc.f)": np.array([2.5 - vce_signal]),
        "i(@q.xtop.xc.xqs1.qnpn13g2[ic])": np.array([ic]), "i(@q.xtop.xc.xqs1.qnpn13g2[ib])": np.array([ib]),
        "i(@q.xtop.xc.xq2.qnpn13g2[ic])": np.array([ic]), "i(@q.xtop.xc.xq2.qnpn13g2[ib])": np.array([ib]),
    }


def test_worst_picks_each_figure_in_either_order():
    parts = flatten.devices(NETLIST)
    a = state(1.2, 1.9, 0.0, ic=6e-3, ib=-2e-6)
    b = state(1.5, 1.7, 0.0, ic=3e-3, ib=1e-6)
    for states in ({"one": a, "two": b}, {"two": b, "one": a}):
        figures, where = devices_bench.worst(parts, states)
        assert figures["npn_vce_bias_max_v"] == pytest.approx(1.5)
        assert figures["npn_vce_signal_max_v"] == pytest.approx(1.9)
        assert figures["npn_vce_signal_min_v"] == pytest.approx(1.7)
        assert figures["npn_ic_per_emitter_max_ma"] == pytest.approx(2.0)
        assert figures["npn_ib_min_ua"] == pytest.approx(-2.0)
        assert where["npn_vce_bias_max_v"][0] == "xtop.xc.xqs1"


def test_mos_spread_is_the_largest_terminal_difference():
    parts = flatten.devices(NETLIST)
    figures, _ = devices_bench.worst(parts, {"one": state(1.2, 1.9, 0.0)})
    assert figures["mos_lv_max_v"] == pytest.approx(1.3)
    assert figures["mos_hv_max_v"] == pytest.approx(2.5)


def test_missing_voltage_or_current_fails():
    parts = flatten.devices(NETLIST)
    broken = state(1.2, 1.9, 0.0)
    del broken["v(xtop.xc.f)"]
    with pytest.raises(SimulationError):
        devices_bench.worst(parts, {"one": broken})
    broken = state(1.2, 1.9, 0.0)
    del broken["i(@q.xtop.xc.xq2.qnpn13g2[ib])"]
    with pytest.raises(SimulationError):
        devices_bench.worst(parts, {"one": broken})
