"""The model's eye against the transistor lane's, on the PRBS7 bits that the lane compares."""

import pathlib

from smitx import bench, measure, raw

from . import eye, runs


def eye_error_pct(t, far, first, compared, pulses, codes, band=bench.SLICER_BAND):
    """Lane and model eye heights (V) on the same PRBS7 bits and codes, and the size of their
    difference as a share of the lane's, 100 |model - lane| / lane."""
    lane = measure.eye(t, far, pulses.ui, first, compared, band=band)
    if not lane["height"] > 0:
        raise measure.MeasureError(f"the lane's eye is closed ({lane['height'] * 1e3:.2f} mV), so the "
                                   "model has nothing to be compared with")
    _, _, pre, post = codes
    bits, positions = eye.prbs_bits(lane["offset"], compared)
    highs, lows = eye.pattern_levels(eye.combine(pulses, pre, post), bits, positions)
    model = eye.eye(highs, lows, band, circular=True)
    return {
        "lane_height": lane["height"],
        "model_height": model["height"],
        "error_pct": 100 * abs(model["height"] - lane["height"]) / lane["height"],
    }


def lane_agreement(corner, folder, codes, first, compared):
    """Runs the model's pulses at the lane's corner and codes in a folder of their own, and
    compares the model's eye with the lane's run in folder/lane.raw."""
    folder = pathlib.Path(folder)
    data = raw.read(folder / "lane.raw")
    for name in ("time", "v(rxp)", "v(rxn)"):
        if name not in data:
            raise raw.RawError(f"{folder / 'lane.raw'} holds no {name}")
    pulses = runs.tap_pulses(corner, folder / "model", codes)
    found = eye_error_pct(data["time"], data["v(rxp)"] - data["v(rxn)"], first, compared, pulses, codes)
    return {
        "model_eye_error_pct": found["error_pct"],
        "model_eye_height_mv": found["model_height"] * 1e3,
    }
