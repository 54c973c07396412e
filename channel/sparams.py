"""ngspice runs, S-parameters and time responses of the channel model."""

import math
import subprocess
from pathlib import Path

import numpy as np
import skrf

Z_REF = 50.0


class SimulationError(RuntimeError):
    pass


def run_ngspice(deck, workdir, name):
    """Write `name`.sp into workdir, run it in batch mode and return the log path."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, check=False)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or "singular matrix" in lowered:
            raise SimulationError(f"{log_path}: {line.strip()}")
    return log_path


def read_wrdata(path):
    """Parse a wrdata file written with wr_singlescale and wr_vecnames: (header, rows)."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: expected {len(header)} columns, found {len(fields)}")
        try:
            rows.append([float(v) for v in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")
    return header, data


def read_ac(path, f_stop, points):
    """Complex node voltages of an ac sweep, keyed by vector name, after a completeness check."""
    header, data = read_wrdata(path)
    if header[0] != "frequency":
        raise ValueError(f"{path}: not an ac sweep")
    if len(data) != points or not math.isclose(data[-1, 0], f_stop, rel_tol=1e-9):
        raise ValueError(f"{path}: {len(data)} of {points} points, sweep incomplete")
    if (len(header) - 1) % 2:
        raise ValueError(f"{path}: unpaired real and imaginary columns")
    vectors = {}
    for k in range(1, len(header), 2):
        if header[k] != header[k + 1]:
            raise ValueError(f"{path}: columns {header[k]} and {header[k + 1]} do not pair")
        vectors[header[k]] = data[:, k] + 1j * data[:, k + 1]
    return data[:, 0], vectors


def read_tran(path, t_stop):
    header, data = read_wrdata(path)
    if header[0] != "time":
        raise ValueError(f"{path}: not a transient")
    if data[-1, 0] < t_stop * (1 - 1e-9):
        raise ValueError(f"{path}: ends at {data[-1, 0]:.4g} s before {t_stop:.4g} s")
    return data[:, 0], {name: data[:, k] for k, name in enumerate(header) if k > 0}


def two_port(f, forward, reverse, emf=1.0, z_ref=Z_REF):
    """Network from port voltages with each port driven in turn by `emf` behind z_ref.

    forward = (V1, V2) with port 1 driven, reverse = (V1, V2) with port 2 driven.
    """
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * forward[0] / emf - 1
    s[:, 1, 0] = 2 * forward[1] / emf
    s[:, 0, 1] = 2 * reverse[0] / emf
    s[:, 1, 1] = 2 * reverse[1] / emf - 1
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=z_ref)


def transfer_db(network, f, m=1, n=0):
    """|S_mn| in dB at f, interpolated linearly in dB between sweep points."""
    freq = network.frequency.f
    if not freq[0] <= f <= freq[-1]:
        raise ValueError(f"{f:.4g} Hz is outside the sweep")
    return float(np.interp(f, freq, 20 * np.log10(np.abs(network.s[:, m, n]))))


def trapezoid_spectrum(f, amplitude, width, rise, start):
    """Fourier transform of a pulse with linear edges, `width` between its 50% points."""
    f = np.asarray(f, dtype=float)
    return (amplitude * width * np.sinc(f * width) * np.sinc(f * rise)
            * np.exp(-2j * np.pi * f * (start + (width + rise) / 2)))


def taper(f, flat=0.5):
    """Flat to `flat` of the band, raised cosine to zero at the top."""
    f = np.asarray(f, dtype=float)
    edge = flat * f[-1]
    window = np.ones_like(f)
    upper = f > edge
    window[upper] = 0.5 * (1 + np.cos(np.pi * (f[upper] - edge) / (f[-1] - edge)))
    return window


def pulse_response(network, amplitude, width, rise, start, m=1, n=0, oversample=8):
    """Port m voltage for a pulse of emf `amplitude` behind z_ref at port n, by inverse FFT of S_mn.

    The sweep must be uniform and start at one step (or at DC). It is extrapolated to DC.
    """
    freq = network.frequency.f
    step = freq[1] - freq[0]
    if not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise ValueError("sweep is not uniform")
    if freq[0] != 0 and not math.isclose(freq[0], step, rel_tol=1e-6):
        raise ValueError("sweep does not start at one step")
    if freq[0] != 0:
        network = network.extrapolate_to_dc(kind="linear")
        freq = network.frequency.f
    spectrum = network.s[:, m, n] * taper(freq) * trapezoid_spectrum(freq, amplitude, width, rise, start) / 2
    size = 2 * (len(freq) - 1) * oversample
    voltage = np.fft.irfft(spectrum, n=size) * size * step
    time = np.arange(size) / (size * step)
    return time, voltage


def peak(time, voltage, start=None, stop=None):
    """Largest excursion from zero in [start, stop], returned with its sign and time."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size == 0:
        raise ValueError("time and voltage must be equal, non-empty arrays")
    if not np.all(np.isfinite(voltage)):
        raise ValueError("non-finite voltage")
    inside = np.ones(time.shape, dtype=bool)
    if start is not None:
        inside &= time >= start
    if stop is not None:
        inside &= time <= stop
    if not inside.any():
        raise ValueError("window holds no samples")
    index = np.flatnonzero(inside)[np.argmax(np.abs(voltage[inside]))]
    return float(voltage[index]), float(time[index])
