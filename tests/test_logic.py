import json
import pathlib

import pytest

from smitx import bench, logic, prbs
from smitx.spice import SimulationError

CASES = pathlib.Path(__file__).parent / "cases"


def test_parse_reads_a_known_output():
    result = logic.parse((CASES / "logic_case.out").read_text())
    assert result["case"] == "calibrate" and result["words"] == 24641
    assert [name for name, _, _ in result["checks"]] == ["locked", "bias_step_wait", "final_swing_mvppd",
                                                         "final_cm_error_mv"]
    assert [passed for _, passed, _ in result["checks"]] == [True, True, False, True]
    assert result["checks"][2][2] == pytest.approx(843.125)
    assert result["checks"][3][2] == pytest.approx(-12.5)
    assert result["codes"] == (700, 310, 37)
    assert result["reset_unknown_outputs"] == 2
    assert result["serial"] == [0x12345678]


@pytest.mark.parametrize("line", ["check locked maybe 0.0", "check locked pass nan", "codes 700 310",
                                  "VCD info: dumpfile opened", "check locked pass 1e-3"])
def test_parse_refuses_a_garbled_line(line):
    text = (CASES / "logic_case.out").read_text().replace("codes 700 310 37", line)
    with pytest.raises(SimulationError, match="unreadable line 5"):
        logic.parse(text)


def test_parse_refuses_a_short_or_empty_output():
    text = (CASES / "logic_case.out").read_text()
    with pytest.raises(SimulationError, match="before its end"):
        logic.parse(text.replace("end calibrate 24641\n", ""))
    with pytest.raises(SimulationError, match="past its end"):
        logic.parse(text + "check late pass 0.0\n")
    with pytest.raises(SimulationError, match="no check"):
        logic.parse("codes 1 2 3\nend codes 10\n")
    with pytest.raises(SimulationError, match="nothing"):
        logic.parse("\n")


def test_missing_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "vvp" else "/usr/bin/" + tool)
    with pytest.raises(SimulationError, match="vvp"):
        logic.build(tmp_path)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module logic_tb;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(logic, "TESTBENCH", broken)
    with pytest.raises(SimulationError, match="iverilog failed"):
        logic.build(tmp_path / "run")


def test_icarus_map_is_the_serial_map(tmp_path):
    path = tmp_path / "map.sv"
    logic.icarus_map(path)
    text = path.read_text()
    packed = text[text.index("{") + 1:text.index("}")]
    bits = [int(item.strip().removeprefix("5'd")) for item in packed.split(",")]
    assert list(reversed(bits)) == prbs.serial_map()
    assert "SER_BITS = {5'd31," in text


@pytest.mark.parametrize("corner", logic.CORNERS)
def test_plant_puts_the_plan_codes_on_target(corner):
    plant = logic.plant(corner)
    modulation, sink = bench.plan_codes(corner)
    swing = plant["swing_mvppd"][0] + plant["swing_mvppd"][1] * modulation
    common = plant["cm_v"][0] + plant["cm_v"][1] * modulation + plant["cm_v"][2] * sink
    assert swing == pytest.approx(800, abs=1.5)
    assert common - (plant["vdd"] - 0.5) == pytest.approx(0, abs=0.5e-3)


def test_plant_of_a_known_termination():
    plant = logic.plant("typ", termination=50.0, offset_mv=3.0)
    # 23.4375 uA a code into 25 ohm, twice, in mVppd; half a tail step and a sink step through 50 ohm
    assert plant["swing_mvppd"] == pytest.approx([0.0, 1.171875])
    assert plant["cm_v"] == pytest.approx([2.5, -0.5859375e-3, -0.390625e-3])
    assert plant["cm_tau_ns"] == pytest.approx(1000.0)
    assert plant["cm_instant"] == pytest.approx(0.5)
    assert plant["comparator_offset_mv"] == 3.0
    # the slow sheet at 105 C is higher than the fast sheet at -40 C
    assert logic.corner_termination("slow") > logic.corner_termination("fast")


def test_plusargs_refuse_an_incomplete_plant():
    plant = json.loads((CASES / "logic_plant_typ.json").read_text())
    assert "+cbias=-0.000359375000" in logic.plusargs(plant)
    assert "+drift_a1=1.123046875000" in logic.plusargs(plant, "drift_")
    del plant["cm_tau_ns"]
    with pytest.raises(ValueError, match="cm_tau_ns"):
        logic.plusargs(plant)
    with pytest.raises(ValueError, match="three"):
        logic.plusargs(dict(json.loads((CASES / "logic_plant_typ.json").read_text()), cm_v=[2.5, -1e-3]))


def test_calibrate_on_a_model_plant(tmp_path):
    plant = json.loads((CASES / "logic_plant_typ.json").read_text())
    found = logic.calibrate_on_plant(plant, tmp_path)
    assert found["locked"] and not found["failed"] and found["cause"] == 0
    modulation, sink = bench.plan_codes("typ")
    assert abs(found["modulation"] - modulation) <= 2
    assert abs(found["bias"] - sink) <= 2


def test_calibrate_on_an_open_pad_reports_its_cause(tmp_path):
    plant = dict(json.loads((CASES / "logic_plant_typ.json").read_text()), swing_mvppd=[0.0, 0.0])
    found = logic.calibrate_on_plant(plant, tmp_path)
    assert found["failed"] and not found["locked"]
    assert found["cause"] == logic.CAUSE_SWING_END
    assert (found["modulation"], found["bias"]) == (712, 323)


def test_recorded_ser_data_is_prbs7_through_the_serial_map(tmp_path):
    mapping = prbs.serial_map()
    recorded = logic.record_serial(tmp_path, 12)
    bits = prbs.serial_order(recorded, mapping)
    reference = prbs.prbs7(prbs.PERIOD) * 4
    offsets = [o for o in range(prbs.PERIOD) if reference[o:o + len(bits)] == bits]
    assert len(offsets) == 1
    # a serialiser that ignored the map would send the same bits in another order
    assert prbs.serial_order(recorded, list(range(32))) != bits
