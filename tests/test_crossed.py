import importlib.util
import pathlib
import tomllib

import pytest

from smitx import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossed", ROOT / "benches" / "crossed.py")
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)


def test_crossed_header_parts_devices_from_passives():
    text = spice.header("fast_devices_slow_passives", crossed.CROSSINGS["fast_devices_slow_passives"])
    assert "mos_ff" in text and "hbt_bcs" in text
    assert "res_wcs" in text and "cap_wcs" in text
    assert ".temp -40" in text and ".param vdd=2.625" in text and ".param vddl=1.26" in text


def test_fast_hot_corner_at_low_supply():
    text = spice.header("fast_hot_low", crossed.CROSSINGS["fast_hot_low"])
    assert "mos_ff" in text and ".temp 105" in text and ".param vdd=2.375" in text


def test_cold_is_the_locked_corner():
    assert spice.header("cold", crossed.crossings()["cold"]) == spice.header("cold")


def test_unknown_block_is_refused(tmp_path):
    assert crossed.main(["--out", str(tmp_path), "nokit_block"]) == 2


def test_header_of_unknown_corner_fails():
    with pytest.raises(spice.SimulationError):
        spice.header("nokit")


def test_device_limits_come_from_the_device_rows():
    limits = crossed.device_limits()
    assert limits["npn_vce_bias_max_v"] == ("max", 1.6)
    assert limits["mos_lv_max_v"] == ("max", 1.32)
    assert "npn_vce_signal_min_v" not in limits


def test_figures_beyond_either_kind_of_limit():
    limits = {"upper": ("max", 1.6), "lower": ("min", 0.4)}
    assert crossed.beyond({"upper": 1.61, "lower": 0.41}, limits) == ["upper 1.61 (max 1.6)"]
    assert crossed.beyond({"upper": 1.59, "lower": 0.39}, limits) == ["lower 0.39 (min 0.4)"]
    assert crossed.beyond({"upper": 1.6, "lower": 0.4}, limits) == []
    assert crossed.beyond({"other": 9.0}, limits) == []


def test_a_configuration_without_device_rows_fails(tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text('[[spec]]\nname = "swing"\nfigure = "cal.swing_mvppd"\nmax = 840\n')
    with pytest.raises(ValueError):
        crossed.device_limits(config)
    config.write_text("[[spec\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        crossed.device_limits(config)


def test_a_block_without_devices_runs_at_every_crossing(tmp_path):
    assert crossed.main(["--jobs", "2", "--out", str(tmp_path), "pad"]) == 0
    lines = (tmp_path / "results.txt").read_text().splitlines()
    assert len(lines) == 4
    assert all(" ran " in line and "dc no device under a device row" in line for line in lines)
