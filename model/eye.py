"""Peak-distortion and pattern eyes of the FFE pulse at the far end, their budgets and the
timing margin."""

import math

import numpy as np

from smitx import prbs

from .pulses import SAMPLES_PER_UI, PulseError

UNITS = 32
PRE_RANGE = range(8)
POST_RANGE = range(16)
BAND = 0.02
TARGET_BER = 1e-12
RECEIVER_NOISE = 1e-3
RANDOM_JITTER = 0.5e-12


def units(pre, post):
    if pre not in PRE_RANGE or post not in POST_RANGE:
        raise PulseError(f"no FFE setting has pre {pre} and post {post} units")
    return {"pre": pre, "main": UNITS - pre - post, "post": post}


def combine(pulses, pre, post):
    """Far-end pulse q of one data bit through the FFE, sampled from one UI before the bit's
    main slot: q(t) = pre h_pre(t + ui) + main h_main(t) + post h_post(t - ui)."""
    weights = units(pre, post)
    n = SAMPLES_PER_UI
    length = len(pulses.far["main"])
    q = np.zeros(length + 2 * n)
    for shift, tap in enumerate(("pre", "main", "post")):
        h = np.asarray(pulses.far[tap], dtype=float)
        if h.shape != (length,):
            raise PulseError(f"the {tap} pulse has {h.size} samples against {length} for main")
        q[shift * n:shift * n + length] += weights[tap] * h
    return q


def fold(q):
    """The pulse as rows of one UI: row r holds the cursor r UI after the start, column c its
    phase within the UI."""
    n = SAMPLES_PER_UI
    rows = -(-len(q) // n)
    return np.concatenate([q, np.zeros(rows * n - len(q))]).reshape(rows, n)


def worst_levels(q):
    """Lowest one and highest zero at each sampling time (V), over every data pattern.

    With the data bits b = +-1 and v = 1/2 sum b_m q(t - m ui), a one sampled on cursor row r
    sits at least (q_r - sum of |q_k| over k != r) / 2 above zero; the zeros mirror it."""
    rows = fold(q)
    isi = np.sum(np.abs(rows), axis=0)[None, :] - np.abs(rows)
    opening = (rows - isi).ravel() / 2
    return opening, -opening


def pattern_levels(q, bits, compared=None):
    """Lowest one and highest zero at each sampling time over one period of a repeating pattern
    (V). The far-end coupling removes the pattern's mean. compared lists the bit positions
    that count; every bit counts when it is None."""
    b = 2 * np.asarray(bits, dtype=float) - 1
    period = len(b)
    if period < 2 or not np.all(np.isin(bits, (0, 1))):
        raise PulseError("a pattern is a list of two or more 0 and 1 bits")
    if b.min() == b.max():
        raise PulseError("the pattern's bits are all equal")
    rows = fold(q)
    wrapped = np.zeros((period, rows.shape[1]))
    for r in range(rows.shape[0]):
        wrapped[r % period] += rows[r]
    circulant = np.array([np.roll(b, s) for s in range(period)]).T
    v = circulant @ wrapped / 2
    v -= v.mean()
    counted = np.zeros(period, dtype=bool)
    counted[list(range(period)) if compared is None else [k % period for k in compared]] = True
    if not (np.any(counted & (b > 0)) and np.any(counted & (b < 0))):
        raise PulseError("the compared bits are all equal")
    highs = np.empty((period, rows.shape[1]))
    lows = np.empty_like(highs)
    for cursor in range(period):
        bit = np.roll(b, cursor)
        mask = np.roll(counted, cursor)
        highs[cursor] = np.min(np.where(((bit > 0) & mask)[:, None], v, np.inf), axis=0)
        lows[cursor] = np.max(np.where(((bit < 0) & mask)[:, None], v, -np.inf), axis=0)
    return highs.ravel(), lows.ravel()


def open_span(is_open, centre, circular=False):
    """First and last sample open in a row around the centre, or None where the centre is closed."""
    size = len(is_open)
    if not is_open[centre]:
        return None
    if circular and is_open.all():
        return 0, size - 1
    low = high = centre
    while (circular or high + 1 < size) and is_open[(high + 1) % size]:
        high += 1
    while (circular or low > 0) and is_open[(low - 1) % size]:
        low -= 1
    return low, high


def opening(highs, lows, band, centre, circular=False):
    """Edges (samples, between sample points) of the span around the centre where every one is
    above +band and every zero below -band, each edge interpolated to where the closer of the two
    levels meets the band."""
    room = np.minimum(highs - band, -band - lows)
    span = open_span(room > 0, centre, circular)
    if span is None:
        return None
    low, high = span
    size = len(room)
    if circular and high - low + 1 == size:
        return 0.0, float(size)
    if low == 0 and not circular:
        left = -0.5
    else:
        outside = room[(low - 1) % size]
        left = low - room[low] / (room[low] - outside)
    if high == size - 1 and not circular:
        right = high + 0.5
    else:
        outside = room[(high + 1) % size]
        right = high + room[high] / (room[high] - outside)
    return left, right


def eye(highs, lows, band=BAND, circular=False):
    """Height (V) and sample at the best sampling time, and width (UI) of the span around it
    where every one is above +band and every zero below -band."""
    heights = highs - lows
    best = int(np.argmax(heights))
    edges = opening(highs, lows, band, best, circular)
    width = 0.0 if edges is None else (edges[1] - edges[0]) / SAMPLES_PER_UI
    return {"height": float(heights[best]), "best": best, "width": width}


def q_factor(ber):
    """Gaussian tail factor Q with 1/2 erfc(Q / sqrt 2) = ber."""
    if not 0 < ber < 0.5:
        raise PulseError(f"a bit error ratio of {ber:g} has no Gaussian tail factor")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ber:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def contour(highs, lows, ui, noise, jitter, ber=TARGET_BER, band=BAND, circular=False):
    """Edges (UI from the best sampling time) and whole opening (UI) of the ber contour: the span
    open at the band widened by Q noise, less Q jitter at each edge."""
    q = q_factor(ber)
    best = int(np.argmax(highs - lows))
    edges = opening(highs, lows, band + q * noise, best, circular)
    squeeze = q * jitter / ui
    if edges is None:
        return {"left": 0.0, "right": 0.0, "opening": -2 * squeeze}
    left = (edges[0] - best) / SAMPLES_PER_UI + squeeze
    right = (edges[1] - best) / SAMPLES_PER_UI - squeeze
    return {"left": left, "right": right, "opening": right - left}


def timing_margin(highs, lows, ui, noise, jitter=RANDOM_JITTER, ber=TARGET_BER, band=BAND, circular=False):
    return contour(highs, lows, ui, noise, jitter, ber, band, circular)["opening"]


def bathtub(highs, lows, ui, noise, jitter=RANDOM_JITTER, bers=None, band=BAND):
    bers = np.geomspace(1e-3, 1e-16, 40) if bers is None else np.asarray(bers)
    edges = [contour(highs, lows, ui, noise, jitter, ber, band) for ber in bers]
    return bers, np.array([e["left"] for e in edges]), np.array([e["right"] for e in edges])


def budgets(q, ui, noise, jitter=RANDOM_JITTER, ber=TARGET_BER, band=BAND):
    """Voltage and timing budgets of the worst-case eye at its best sampling time (V and UI)."""
    rows = fold(q)
    highs, lows = worst_levels(q)
    found = eye(highs, lows, band)
    row, column = divmod(found["best"], SAMPLES_PER_UI)
    cursors = rows[:, column]
    factor = q_factor(ber)
    widened = eye(highs, lows, band + factor * noise)
    voltage = {
        "cursor": float(cursors[row]),
        "pre_isi": float(np.sum(np.abs(cursors[:row]))),
        "post_isi": float(np.sum(np.abs(cursors[row + 1:]))),
        "height": found["height"],
        "band": 2 * band,
        "noise": 2 * factor * noise,
    }
    voltage["margin"] = voltage["height"] - voltage["band"] - voltage["noise"]
    timing = {
        "width": found["width"],
        "noise": found["width"] - widened["width"],
        "jitter": 2 * factor * jitter / ui,
    }
    timing["margin"] = timing_margin(highs, lows, ui, noise, jitter, ber, band)
    return voltage, timing


def prbs_bits(offset=0, count=prbs.PERIOD):
    """One PRBS7 period from the given phase, and the positions of count compared bits in it."""
    period = prbs.prbs7(prbs.PERIOD)
    bits = period[offset % prbs.PERIOD:] + period[:offset % prbs.PERIOD]
    return bits, list(range(count))


def choose_weights(pulses, noise, jitter=RANDOM_JITTER):
    """The (pre, post) setting whose worst-case eye has the widest timing margin, the larger
    height deciding a tie, and the margin of every setting (UI, by pre then post)."""
    margins = np.full((len(PRE_RANGE), len(POST_RANGE)), -np.inf)
    best = None
    for pre in PRE_RANGE:
        for post in POST_RANGE:
            highs, lows = worst_levels(combine(pulses, pre, post))
            margin = timing_margin(highs, lows, pulses.ui, noise, jitter)
            height = float(np.max(highs - lows))
            margins[pre, post] = margin
            if best is None or (margin, height) > best[0]:
                best = ((margin, height), (pre, post))
    return best[1], margins
