import importlib.util
import pathlib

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
