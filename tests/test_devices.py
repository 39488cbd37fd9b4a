import importlib.util
import math
import pathlib

import numpy as np
import pytest

from smitx import bench, flatten
from smitx.spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("devices_bench", ROOT / "benches" / "devices.py")
devices_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(devices_bench)

NETLIST = """hierarchy
.subckt cell a b vdd gnd nx=2
.param twice={2*nx}
xqs1 a b e gnd npn13G2 Nx={nx}
xq2 vdd a f gnd npn13G2 Nx=twice m=2
xm1 a b gnd gnd sg13_lv_nmos w=1u l=0.13u
xh1 vdd b a gnd sg13_hv_pmos w=1u l=0.5u
re e gnd 100
.ends cell
.subckt wrap p q vdd gnd
xc p q vdd gnd cell nx=3
.ends wrap
xtop n1 n2 vdd 0 wrap
"""


def classes_of(name, blocks):
    found = flatten.elements((CASES / name).read_text(), blocks)
    return {path: (kind, drive) for path, (kind, _, drive) in flatten.classify(found).items()}


# flattening

def test_flatten_names_nodes_as_ngspice_does():
    found = {d.path: d for d in flatten.devices(flatten.elements(NETLIST, {"wrap"}))}
    assert set(found) == {"xtop.xc.xqs1", "xtop.xc.xq2", "xtop.xc.xm1", "xtop.xc.xh1"}
    assert found["xtop.xc.xqs1"].nodes == {"c": "n1", "b": "n2", "e": "xtop.xc.e", "bn": "0"}
    assert found["xtop.xc.xqs1"].nx == 3
    assert found["xtop.xc.xq2"].nx == 6
    assert found["xtop.xc.xq2"].multiplier == 2
    assert found["xtop.xc.xm1"].nodes == {"d": "n1", "g": "n2", "s": "0", "b": "0"}


def test_only_devices_inside_a_block_count():
    assert flatten.devices(flatten.elements(NETLIST, ())) == []
    assert len(flatten.devices(flatten.elements(NETLIST, {"cell"}))) == 4


def test_kit_resistors_take_sheet_and_heads():
    deck = "resistors\nxra a 0 0 rsil w=10u l=64.56u\nxrb a 0 0 rppd w=1u l=7.4u\nxrc a 0 0 rppd w=1u l=7.4u m=2\n"
    values = {e.path: e.value for e in flatten.elements(deck) if e.kind == "resistor"}
    assert values["xra"] == pytest.approx(46.05, abs=0.05)
    assert values["xrb"] == pytest.approx(1982, abs=2)
    assert values["xrc"] == pytest.approx(991, abs=1)


@pytest.mark.parametrize("change, message", [
    (("xtop n1 n2 vdd 0 wrap", "xtop n1 n2 0 wrap"), "ports"),
    (("xtop n1 n2 vdd 0 wrap", "xtop n1 n2 vdd 0 wrapped"), "neither defined"),
    (("re e gnd 100", "re e gnd"), "no value"),
    (("re e gnd 100", "re e gnd 1x0"), "cannot evaluate"),
    (("re e gnd 100", "n1 e gnd 100"), "cannot read"),
    ((".ends wrap", ""), "no .ends"),
    (("xqs1 a b e gnd npn13G2", "xqs1 a b e npn13G2"), "connects 3 nodes"),
])
def test_garbled_netlists_fail(change, message):
    with pytest.raises(flatten.NetlistError, match=message):
        flatten.elements(NETLIST.replace(*change), {"wrap"})


# classification

CHAIN = {"stage", "follower", "mirror", "midpoint"}


def test_cml_devices_and_followers_are_signal_devices():
    found = classes_of("devices_cml_chain.sp", CHAIN)
    assert found["xfirst.xqp"] == ("signal", pytest.approx(100))
    assert found["xfirst.xqn"][0] == "signal"
    assert found["xfollowp.xqf"] == ("signal", pytest.approx(502, abs=2))
    assert found["xsecond.xqp"] == ("signal", 0.0)


def test_mirrors_and_helpers_are_bias_fed():
    found = classes_of("devices_cml_chain.sp", CHAIN)
    for path in ("xfirst.xqtail", "xsecond.xqtail", "xbias.xqreference", "xbias.xqhelper"):
        assert found[path][0] == "bias", path
        assert math.isinf(found[path][1])


def test_a_base_fed_through_1_kohm_or_more_is_bias_fed():
    found = classes_of("devices_cml_chain.sp", CHAIN)
    assert found["xnear.xqf"] == ("signal", pytest.approx(900))
    assert found["xfar.xqf"] == ("bias", pytest.approx(1100))
    assert found["xcommon.xqf"][0] == "bias"
    assert found["xcommon.xqf"][1] > 20e3


def test_signal_passes_cascodes_lines_and_series_sources():
    found = classes_of("devices_paths.sp", {"pair", "cascoded", "probe"})
    assert found["xstage.xpair.xqp"] == ("signal", 0.0)
    assert found["xout.xq"] == ("signal", pytest.approx(400))
    assert found["xline.xq"] == ("signal", pytest.approx(400))
    assert found["xsensed.xq"] == ("signal", pytest.approx(400))


def test_supplies_cascode_lines_and_mos_stages_feed_bias():
    found = classes_of("devices_paths.sp", {"pair", "cascoded", "probe"})
    for path in ("xstage.xqcascodep", "xcascode.xq", "xinner.xq", "xcmos.xq", "xpulled.xq"):
        assert found[path][0] == "bias", path


def test_a_switch_passes_the_signal_and_a_mos_follower_drives_it():
    found = classes_of("devices_paths.sp", {"pair", "cascoded", "probe"})
    assert found["xswitched.xq"][0] == "bias"
    assert math.isinf(found["xswitched.xq"][1])
    assert found["xfollowed.xq"] == ("signal", 0.0)


def test_a_constant_source_is_a_supply_and_a_waveform_a_source():
    deck = "sources\nvvdd vdd 0 2.5\nvdata d 0 pulse(0 1 0 1p 1p 1n 2n)\nvseries vdd inner 0\nvlink d linked 0\n"
    found = flatten.elements(deck)
    assert flatten.supplies(found) == {"0", "vdd", "inner"}


# codes and states

def test_codes_bracket_the_plan_tail_and_sink():
    # typical: 16.70 mA tail and 2.52 mA sink, 5% on the swing and 25 mV on the common mode
    assert devices_bench.code_settings("typ") == [("high tail", 748, 200), ("low tail", 677, 446)]


def test_a_sink_below_zero_is_the_dac_end():
    assert [sink for _, _, sink in devices_bench.code_settings("slow")][0] == 0
    assert all(0 <= c <= 1023 for _, mod, sink in devices_bench.code_settings("fast") for c in (mod, sink))


def test_groups_flip_the_data_and_idle_once():
    first, second, idle = devices_bench.groups("typ")
    assert (first["pre"], first["post"], first["mod"], first["sink"]) == (0, 0, 748, 200)
    assert (second["pre"], second["post"]) == (bench.FFE_PRE, bench.FFE_POST)
    assert (second["mod"], second["sink"]) == (677, 446)
    assert first["tx_on"] and second["tx_on"] and not idle["tx_on"]
    values = devices_bench.steps(first)
    assert len(values) == devices_bench.FLIP_STEPS + 1
    assert values[0] == 0 and values[-1] == pytest.approx(0.3)
    assert devices_bench.steps(idle) == [0.0]


DRIVER_PORTS = ("prep pren mainp mainn postp postn iref on tx_on " + " ".join(f"mod{k}" for k in range(10)) + " "
                + " ".join(f"sink{k}" for k in range(10))
                + " pre0 pre1 pre2 post0 post1 post2 post3 sel0 sel1 swap cmpclk cmpout padp padn vtail vdd vddl gnd").split()


def test_controls_set_each_code_bit():
    levels = devices_bench.controls(dict(mod=748, sink=200, pre=1, post=10, tx_on=True, sel=2, swap=1), 1.2)
    # 748 has bits 2, 3, 5, 6, 7 and 9, and post 10 bits 1 and 3
    assert [k for k in range(10) if levels[f"mod{k}"]] == [2, 3, 5, 6, 7, 9]
    assert [k for k in range(4) if levels[f"post{k}"]] == [1, 3]
    assert (levels["sel0"], levels["sel1"], levels["swap"], levels["tx_on"]) == (0, 1.2, 1.2, 1.2)


def test_driver_bench_drives_data_and_codes():
    body = devices_bench.driver_body("typ", devices_bench.groups("typ")[0], DRIVER_PORTS)
    lines = {line.split()[0]: line for line in body.splitlines() if line.strip()}
    assert lines["edataprep"] == "edataprep prep_source vddsource flip 0 -1"
    assert lines["edatamainn"] == "edatamainn mainn_source datalow flip 0 1"
    assert lines["vdatalow"] == "vdatalow vddsource datalow 0.3"
    assert lines["vcodemod9"] == "vcodemod9 mod9 0 dc 1.2000"
    assert lines["vcodemod0"] == "vcodemod0 mod0 0 dc 0.0000"
    assert lines["xdriver"].split()[-2:] == ["0", "driver"]


def test_each_group_is_a_sweep_of_its_own():
    found = devices_bench.driver_runs("typ")
    assert [name for *_, name in found] == ["driver0", "driver1", "driver2"]
    first, _, idle = (deck for _, deck, _, _ in found)
    assert "dc vflip 0.0000 0.3000 0.037500" in first.splitlines()
    assert "dc vflip 0.0000 0.0000 1.000000" in idle.splitlines()
    assert "vcodetx_on tx_on 0 dc 0.0000" in idle.splitlines()
    run = found[0][0]
    assert run.rows == [0, devices_bench.FLIP_STEPS]
    assert run.points[1].endswith("training weights, data zero")
    assert "@q.xdriver.xout" in first and run.devices


def test_driver_ports_out_of_step_fail():
    group = devices_bench.groups("typ")[0]
    with pytest.raises(SimulationError, match="does not drive"):
        devices_bench.driver_body("typ", group, DRIVER_PORTS + ["extra"])
    with pytest.raises(SimulationError, match="no ports"):
        devices_bench.driver_body("typ", group, [p for p in DRIVER_PORTS if p != "mod9"])


CELL = ".subckt block in out vdd gnd\nxq vdd in out gnd npn13G2 Nx=1\n.ends block\n"


def test_unit_bench_holds_ramped_supplies_and_drops_analyses():
    text = ("block bench\nvvdd vdd 0 pwl(0 0 1u {vdd} 2u 2.625)\nvblock vdd inner 0\nvin in 0 pulse(1 2 0 1p 1p 1n 2n)\n"
            "iref 0 in dc 30u pwl(0 0 2n 30u)\nvcode code 0 dc {vddl} pwl(0 0 1n {vddl})\n"
            "ibias 0 bias pwl(0 0 1n 10u 2n 10u)\nvlevel level 0 pwl(0 0 1u {vdd-0.5}\n+ 2u {vdd-0.48}) td=1n\n"
            "xdut in out inner 0 block\n.save v(out)\n.control\ntran 1p 1n\n.endc\n.end\n")
    title, body = devices_bench.unit_body(text, CELL)
    assert title == "block bench"
    lines = body.splitlines()
    assert "vvdd vdd 0 {vdd}" in lines
    assert "vin in 0 pulse(1 2 0 1p 1p 1n 2n)" in lines
    assert "iref 0 in dc 30u" in lines
    assert "vcode code 0 dc {vddl}" in lines
    assert "ibias 0 bias dc 10u" in lines
    assert "vlevel level 0 dc {vdd-0.48}" in lines
    assert ".save" not in body and "tran" not in body and ".end" not in body


def test_a_broken_pwl_list_fails():
    with pytest.raises(flatten.NetlistError, match="whole pairs"):
        devices_bench.unit_body("bench\nvin in 0 pwl(0 1 1n)\nxdut in out vdd 0 block\n", CELL)


# figures

class FakeRun:
    def __init__(self, label, deck, blocks, data, points=("one",)):
        found = flatten.elements(deck, blocks)
        self.label = label
        self.devices = flatten.devices(found)
        self.classes = flatten.classify(found)
        self.points = list(points)
        self.data = {name: np.asarray(values, dtype=float) for name, values in data.items()}


FIGURE_DECK = """figure deck
.subckt cell in c1 c2 vdd gnd
xqsignal c1 in e1 gnd npn13G2 Nx=2
xqbias c2 line e2 gnd npn13G2 Nx=1 m=2
xmlv c1 in e1 gnd sg13_lv_nmos w=1u l=0.13u
xmhv vdd in c2 gnd sg13_hv_pmos w=1u l=0.5u
.ends cell
vin in 0 pulse(0 1 0 1p 1p 1n 2n)
xcell in c1 c2 vdd 0 cell
"""


def figure_run(label, vce_signal, vce_bias, ic_signal, ic_bias, ib=(1e-6, 1e-6), points=("one",)):
    n = len(points)

    def column(value):
        return np.broadcast_to(np.asarray(value, dtype=float), (n,)).copy()

    data = {
        "v(in)": column(0.9), "v(vdd)": column(2.5),
        "v(xcell.e1)": column(0.1), "v(c1)": column(0.1) + column(vce_signal),
        "v(xcell.e2)": column(0.2), "v(c2)": column(0.2) + column(vce_bias),
        "v(xcell.line)": column(0.95),
        "i(@q.xcell.xqsignal.qnpn13g2[ic])": column(ic_signal),
        "i(@q.xcell.xqsignal.qnpn13g2[ib])": column(ib[0]),
        "i(@q.xcell.xqbias.qnpn13g2[ic])": column(ic_bias),
        "i(@q.xcell.xqbias.qnpn13g2[ib])": column(ib[1]),
    }
    return FakeRun(label, FIGURE_DECK, {"cell"}, data, points)


def test_figures_known_answer():
    figures, where = devices_bench.worst([figure_run("a", 1.7, 1.2, 4e-3, 2e-3, ib=(-3e-6, 2e-6))])
    assert figures["npn_vce_signal_max_v"] == pytest.approx(1.7)
    assert figures["npn_vce_signal_min_v"] == pytest.approx(1.7)
    assert figures["npn_vce_bias_max_v"] == pytest.approx(1.2)
    # 4 mA over two emitters, and 2 mA over one emitter twice
    assert figures["npn_ic_per_emitter_max_ma"] == pytest.approx(2.0)
    assert where["npn_ic_per_emitter_max_ma"][0] == "xcell.xqsignal"
    assert figures["npn_ib_min_ua"] == pytest.approx(-3.0)
    # c1 at 1.8 V against the grounded bulk, the hv pmos from vdd to e2's 0.2 V neighbour
    assert figures["mos_lv_max_v"] == pytest.approx(1.8)
    assert figures["mos_hv_max_v"] == pytest.approx(2.5)


def test_vce_is_collector_less_emitter():
    figures, _ = devices_bench.worst([figure_run("a", 0.6, 1.2, 1e-3, 1e-3)])
    assert figures["npn_vce_signal_min_v"] == pytest.approx(0.6)
    assert figures["npn_vce_bias_max_v"] == pytest.approx(1.2)


def test_worst_is_taken_in_either_order_of_runs():
    one = figure_run("one", 1.9, 1.1, 6e-3, 1e-3)
    two = figure_run("two", 1.5, 1.4, 2e-3, 5e-3)
    for runs in ([one, two], [two, one]):
        figures, where = devices_bench.worst(runs)
        assert figures["npn_vce_signal_max_v"] == pytest.approx(1.9)
        assert where["npn_vce_signal_max_v"][1] == "one"
        assert figures["npn_vce_signal_min_v"] == pytest.approx(1.5)
        assert where["npn_vce_signal_min_v"][1] == "two"
        assert figures["npn_vce_bias_max_v"] == pytest.approx(1.4)
        assert figures["npn_ic_per_emitter_max_ma"] == pytest.approx(3.0)
        assert where["npn_ic_per_emitter_max_ma"] == ("xcell.xqsignal", "one", "one")


def test_worst_is_taken_in_either_order_of_points():
    for vce, point in (([1.9, 1.5], "first"), ([1.5, 1.9], "second")):
        run = figure_run("sweep", vce, 1.0, 1e-3, 1e-3, points=("first", "second"))
        figures, where = devices_bench.worst([run])
        assert figures["npn_vce_signal_max_v"] == pytest.approx(1.9)
        assert where["npn_vce_signal_max_v"][2] == point
        assert figures["npn_vce_signal_min_v"] == pytest.approx(1.5)


def test_missing_or_garbled_vectors_fail():
    run = figure_run("a", 1.7, 1.2, 1e-3, 1e-3)
    del run.data["v(xcell.e2)"]
    with pytest.raises(SimulationError, match="no v"):
        devices_bench.worst([run])
    run = figure_run("a", 1.7, 1.2, 1e-3, 1e-3)
    del run.data["i(@q.xcell.xqbias.qnpn13g2[ib])"]
    with pytest.raises(SimulationError, match="saved no"):
        devices_bench.worst([run])
    run = figure_run("a", 1.7, 1.2, 1e-3, 1e-3)
    run.data["v(c1)"][0] = np.nan
    with pytest.raises(SimulationError, match="finite"):
        devices_bench.worst([run])
    run = figure_run("a", 1.7, 1.2, 1e-3, 1e-3)
    run.data["v(c1)"] = np.array([1.0, 2.0])
    with pytest.raises(SimulationError, match="values"):
        devices_bench.worst([run])


def test_an_unclassified_device_or_an_empty_figure_fails():
    run = figure_run("a", 1.7, 1.2, 1e-3, 1e-3)
    run.classes.pop("xcell.xqbias")
    with pytest.raises(SimulationError, match="no class"):
        devices_bench.worst([run])
    run = figure_run("a", 1.7, 1.2, 1e-3, 1e-3)
    run.devices = [d for d in run.devices if d.path != "xcell.xqbias"]
    with pytest.raises(SimulationError, match="npn_vce_bias_max_v"):
        devices_bench.worst([run])


def test_a_block_alone_keeps_only_its_kinds_of_device():
    run = figure_run("a", 1.7, 1.2, 1e-3, 1e-3)
    run.devices = [d for d in run.devices if d.path != "xcell.xqbias"]
    figures, _ = devices_bench.worst([run], complete=False)
    assert "npn_vce_bias_max_v" not in figures
    assert figures["npn_vce_signal_max_v"] == pytest.approx(1.7)
    assert figures["mos_lv_max_v"] == pytest.approx(1.8)


def test_a_block_without_devices_is_judged_empty(tmp_path, capsys):
    assert devices_bench.main(["--unit", "pad", "--out", str(tmp_path)]) == 0
    assert "devices_judged = 0" in capsys.readouterr().out


def test_unknown_unit_bench_is_refused(tmp_path):
    assert devices_bench.main(["--unit", "nokit_block", "--out", str(tmp_path)]) == 2


class Rows:
    def __init__(self, rows, sweep):
        self.label = "driver"
        self.rows = rows
        self.sweep = sweep


def test_sweep_states_keep_their_rows():
    data = {"v(v-sweep)": np.array([0, 0.15, 0.3, 0]), "v(a)": np.arange(10.0, 14.0)}
    assert list(devices_bench.states(data, Rows([0, 2, 3], [0, 0.15, 0.3, 0]))["v(a)"]) == [10.0, 12.0, 13.0]
    with pytest.raises(SimulationError, match="3 of their 4"):
        devices_bench.states({"v(v-sweep)": np.array([0, 0.15, 0.3]), "v(a)": np.arange(3.0)},
                             Rows([0, 2], [0, 0.15, 0.3, 0]))
    with pytest.raises(SimulationError, match="of their"):
        devices_bench.states({"v(v-sweep)": np.array([0, 0.1, 0.3, 0]), "v(a)": np.arange(4.0)},
                             Rows([0, 2], [0, 0.15, 0.3, 0]))


def test_a_unit_bench_is_read_where_its_transient_starts():
    data = {"time": np.array([0.0, 1e-13, 1e-12]), "v(a)": np.array([1.5, 1.6, 1.7])}
    assert list(devices_bench.states(data, Rows([0], None))["v(a)"]) == [1.5]
    with pytest.raises(SimulationError, match="time zero"):
        devices_bench.states({"time": np.array([1e-12]), "v(a)": np.array([1.5])}, Rows([0], None))
    with pytest.raises(SimulationError, match="neither"):
        devices_bench.states({"v(a)": np.array([1.5])}, Rows([0], None))


def test_parameter_expressions_take_conditionals():
    assert flatten.evaluate("{n > 0 ? 1 : 1e12}", {"n": 0}) == 1e12
    assert flatten.evaluate("{n > 0 ? 1 : 1e12}", {"n": 2}) == 1
    assert flatten.evaluate("a > 1 ? 5 : a > 0 ? 3 : 1", {"a": 0.5}) == 3
    with pytest.raises(flatten.NetlistError):
        flatten.evaluate("n > 0 ? 1", {"n": 1})
