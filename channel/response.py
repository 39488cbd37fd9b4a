"""S-parameters and pulse responses of a two-port between 50 ohm terminations, from ngspice runs."""

import pathlib

import numpy as np

from smitx import spice

Z0 = 50.0


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path):
    """The scale and the vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"ngspice wrote no {path.name} in {path.parent}")
    lines = path.read_text().splitlines()
    data = np.loadtxt(lines[1:], ndmin=2)
    heading = lines[0].split()
    names = [heading[0]] + [n for i, n in enumerate(heading[1:]) if i == 0 or n != heading[i]]
    if data.shape[1] == len(names):
        columns = [data[:, i] for i in range(len(names))]
    elif data.shape[1] == 2 * len(names) - 1:
        columns = [data[:, 0]] + [data[:, i] + 1j * data[:, i + 1] for i in range(1, data.shape[1], 2)]
    else:
        raise MeasurementError(f"{path}: {data.shape[1]} columns for vectors {names}")
    return columns[0], dict(zip((n.lower() for n in names[1:]), columns[1:]))


def s_parameters(source, near, far, z0=Z0):
    """S11 and S21 from the source EMF and the two port voltages, with source and load of z0.

    The load is taken as z0; a source of z0 makes the incident wave half the EMF."""
    s11 = 2 * near / source - 1
    s21 = 2 * far / source
    return s11, s21


def loss_db(f, s21, at):
    """Insertion loss in dB (a positive number) at the frequencies at, by interpolation."""
    db = -20 * np.log10(np.abs(s21))
    return np.interp(at, f, db)


def pulse_spectrum(f, amplitude, start, width, edge):
    """Fourier transform of a trapezoid pulse with linear edges.

    width is taken at half amplitude and start is where the rising edge begins, as in an ngspice
    PULSE with rise = fall = edge and pw = width - edge."""
    f = np.asarray(f, dtype=float)
    centre = start + edge / 2 + width / 2
    return amplitude * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse_response(f, transfer, amplitude, start, width, edge, oversample=4):
    """Time and voltage of the response to the pulse, by inverse FFT over a uniform grid from dc."""
    f = np.asarray(f, dtype=float)
    step = f[1] - f[0]
    if abs(f[0]) > 1e-9 * step or not np.allclose(np.diff(f), step, rtol=1e-6):
        raise MeasurementError("the inverse FFT needs a uniform frequency grid starting at dc")
    spectrum = pulse_spectrum(f, amplitude, start, width, edge) * transfer
    points = 2 * (len(f) - 1) * oversample
    v = np.fft.irfft(spectrum, points) * points * step
    t = np.arange(points) / (points * step)
    return t, v


def deviation(t, v, reference_t, reference_v):
    """Largest difference between a waveform and a reference over the waveform's span, relative to the reference peak."""
    inside = (reference_t >= t[0]) & (reference_t <= t[-1])
    if not inside.any():
        raise MeasurementError("the waveform and the reference do not overlap")
    difference = np.interp(reference_t[inside], t, v) - reference_v[inside]
    return np.max(np.abs(difference)) / np.max(np.abs(reference_v))


def bench(circuit, analysis, vectors, source):
    """A deck that drives node in of the circuit from z0 and loads its node out with z0."""
    return "\n".join([
        "two-port bench",
        circuit.strip(),
        f"vsrc src 0 {source}",
        f"rsrc src in {Z0:g}",
        f"rload out 0 {Z0:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        f"wrdata {vectors}",
        ".endc",
        ".end",
        "",
    ])


def measure_ac(circuit, folder, fstop=80e9, step=10e6):
    """Frequency, S11 and S21 of the circuit from an AC run on a uniform grid from dc to fstop."""
    points = int(round(fstop / step)) + 1
    deck = bench(circuit, f"ac lin {points} 0 {fstop:g}", "ac.txt v(src) v(in) v(out)", "dc 0 ac 1")
    spice.run(deck, folder, "ac")
    f, v = read_wrdata(pathlib.Path(folder) / "ac.txt")
    s11, s21 = s_parameters(v["v(src)"], v["v(in)"], v["v(out)"])
    return f, s11, s21


def measure_pulse(circuit, folder, amplitude=1.0, start=200e-12, width=100e-12, edge=25e-12,
                  stop=12e-9, step=0.5e-12):
    """Time and load voltage of the circuit's response to a trapezoid pulse of the source EMF."""
    source = (f"pulse(0 {amplitude:g} {start:g} {edge:g} {edge:g} {width - edge:g} 1)")
    deck = bench(circuit, f"tran {step:g} {stop:g} 0 {step:g}", "tran.txt v(out)", source)
    spice.run(deck, folder, "tran")
    t, v = read_wrdata(pathlib.Path(folder) / "tran.txt")
    return t, v["v(out)"]
