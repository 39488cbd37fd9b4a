"""PRBS7, the serial bit map and the far-end bit checker."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
SERIAL_MAP = ROOT / "rtl" / "serial_map.sv"
PERIOD = 127
WIDTH = 32


def prbs7(count, seed=0x7F):
    """x^7 + x^6 + 1, one bit a step, as the Fibonacci register shifts it out."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed is 1 to 127")
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


def serial_map(path=SERIAL_MAP):
    """SER_BIT of the serial map package: ser_data bit for each serial position."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"no serial map at {path}")
    text = path.read_text()
    found = re.search(r"SER_BIT\s*\[\s*(\d+)\s*\]\s*=\s*'\{([^}]*)\}", text)
    if not found:
        raise ValueError(f"{path} has no SER_BIT array")
    width = int(found.group(1))
    body = re.sub(r"//[^\n]*", "", found.group(2))
    items = [item.strip() for item in body.split(",")]
    if not all(re.fullmatch(r"\d+", item) for item in items):
        raise ValueError(f"{path}: SER_BIT holds a value that is not a plain number")
    values = [int(item) for item in items]
    if len(values) != width or sorted(values) != list(range(width)):
        raise ValueError(f"{path}: SER_BIT is not a permutation of 0..{width - 1}")
    return values


def words(bits, mapping):
    """ser_data words, one a clk_ser cycle, carrying consecutive bits in serial order."""
    width = len(mapping)
    out = []
    for start in range(0, len(bits) - width + 1, width):
        word = 0
        for position in range(width):
            word |= bits[start + position] << mapping[position]
        out.append(word)
    return out


def serial_order(word_list, mapping):
    """The inverse of words(): bits in the order in which they leave."""
    bits = []
    for word in word_list:
        bits += [(word >> mapping[position]) & 1 for position in range(len(mapping))]
    return bits


def check(decisions, reference=None):
    """Errors of a decided bit stream against the best alignment of PRBS7.

    decisions holds 1, 0 or None (a sample inside the slicer band, always an error).
    Returns (errors, offset): offset is the PRBS7 phase of the first decision."""
    if not decisions:
        raise ValueError("no decided bits to check")
    if any(d not in (0, 1, None) for d in decisions):
        raise ValueError("decisions must be 0, 1 or None")
    reference = reference or prbs7(PERIOD)
    if len(reference) != PERIOD:
        raise ValueError("the reference must be one PRBS7 period")
    best = None
    for offset in range(PERIOD):
        errors = sum(1 for i, d in enumerate(decisions) if d != reference[(offset + i) % PERIOD])
        if best is None or errors < best[0]:
            best = (errors, offset)
    return best
