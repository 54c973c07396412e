"""Measurements on lane waveforms: frames, far-pad eye and supply energy."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file (single scale, vector names) by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing waveform file: {path}")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable data ({error})") from None
    if not header or header[0] != "time":
        raise MeasurementError(f"{path}: no vector names in the first line")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasurementError(f"{path}: {data.shape} data for {len(header)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time is not monotonic")
    columns = {"time": time}
    lowered = [name.lower() for name in header]
    for name in names:
        if name.lower() not in lowered:
            raise MeasurementError(f"{path}: no column {name}")
        columns[name] = data[:, lowered.index(name.lower())]
    return columns


def _check_wave(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("waveform time and value must be 1-D of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds non-finite values")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("waveform time is not monotonic")
    return time, value


def rising_crossings(time, value, level):
    """Interpolated times where value rises through level."""
    time, value = _check_wave(time, value)
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def falling_crossings(time, value, level):
    """Interpolated times where value falls through level."""
    return rising_crossings(time, -np.asarray(value, dtype=float), -level)


def launch_delays(time, value, starts, bits, level, window):
    """Mean delay from a bit's launch to its crossing of level, rising and falling bits apart.

    A bit that repeats the one before it has no edge and is skipped. The crossing must come
    within window after the launch, in the direction of the new bit.
    """
    time, value = _check_wave(time, value)
    starts = np.asarray(starts, dtype=float)
    labels = np.asarray(bits)
    if starts.ndim != 1 or starts.shape != labels.shape or starts.size < 2:
        raise MeasurementError("starts and bits must be 1-D of equal length, at least two")
    if not set(np.unique(labels).tolist()) <= {0, 1}:
        raise MeasurementError("bits must be 0 or 1")
    if not window > 0:
        raise MeasurementError("window must be positive")
    rising = rising_crossings(time, value, level)
    falling = rising_crossings(time, -value, -level)
    delays = {0: [], 1: []}
    for n in range(1, starts.size):
        if labels[n] == labels[n - 1]:
            continue
        crossings = rising if labels[n] else falling
        inside = crossings[(crossings > starts[n]) & (crossings <= starts[n] + window)]
        if inside.size == 0:
            raise MeasurementError(f"no {'rising' if labels[n] else 'falling'} crossing within "
                                   f"{window:.4g} s of the launch at {starts[n]:.4g} s")
        delays[int(labels[n])].append(inside[0] - starts[n])
    if not delays[0] or not delays[1]:
        raise MeasurementError("launch delays need both a rising and a falling bit")
    return float(np.mean(delays[1])), float(np.mean(delays[0]))


def first_edges(time, clocks, level, after):
    """Time of each clock's first rise through level after `after`."""
    found = []
    for number, clock in enumerate(clocks):
        edges = rising_crossings(time, clock, level)
        edges = edges[edges > after]
        if edges.size == 0:
            raise MeasurementError(f"clock {number} never rises after {after:.4g} s")
        found.append(float(edges[0]))
    return found


def extract_frames(time, wck, words, level, first_load, frames, spacing, hold):
    """Frames a deserialiser holds, read `hold` after each frame's load.

    words are the four outputs q0..q3 and wck rises as a frame loads. Frame 0 must load
    inside first_load (start, stop), and frame n loads n * spacing after it. The last frame
    may be missing (a clock that parks high gives no capture edge after its last rise), in
    which case the register still holds the frame before it. Returns the frames and the
    number of loads seen.
    """
    if len(words) != 4:
        raise MeasurementError("a deserialiser has four outputs")
    if not 0 < hold < spacing:
        raise MeasurementError("frames must be read between loads")
    start, stop = first_load
    if not 0 <= stop - start < spacing:
        raise MeasurementError("the first load window must be shorter than a frame")
    edges = rising_crossings(time, wck, level)
    edges = edges[(edges >= start) & (edges < start + (frames + 0.5) * spacing)]
    if edges.size == 0 or edges[0] > stop:
        raise MeasurementError(f"no word clock edge in {start:.4g}..{stop:.4g} s")
    expected = edges[0] + spacing * np.arange(frames)
    if edges.size not in (frames, frames - 1):
        raise MeasurementError(f"{edges.size} word clock edges where {frames} frames were due")
    if np.max(np.abs(edges - expected[:edges.size])) > spacing / 8:
        raise MeasurementError("word clock edges are off the frame grid")
    read_at = expected + hold
    if read_at[-1] > time[-1]:
        raise MeasurementError("the last frame is read after the end of the waveform")
    result = []
    for output in words:
        _, output = _check_wave(time, output)
        result.append(np.interp(read_at, time, output) > level)
    return [[int(result[bit][n]) for bit in range(4)] for n in range(frames)], int(edges.size)


def frames_as_taken(time, wck, deserialisers, level, gate, frames, settle):
    """Frames of every deserialiser as the read logic takes them on one word clock.

    The logic takes all the deserialisers' words at each falling edge of wck that follows wck's
    first rise inside gate (opens, shuts). The last frame has no falling edge: wck rises as it
    loads and stays high until the gate shuts, and the logic reads it after that, so it is read
    at the end of the waveform, which must come at least settle after wck's last rise inside the
    gate. deserialisers holds each deserialiser's four outputs q0..q3. Returns the frames,
    indexed [deserialiser][frame][bit], and the time of wck's first rise inside the gate.
    """
    opens, shuts = gate
    if not opens < shuts:
        raise MeasurementError("the gate must open before it shuts")
    if frames < 2:
        raise MeasurementError("a burst has at least two frames")
    if not settle > 0:
        raise MeasurementError("the last frame must settle after the word clock's last rise")
    if not deserialisers or any(len(outputs) != 4 for outputs in deserialisers):
        raise MeasurementError("each deserialiser has four outputs")
    time, wck = _check_wave(time, wck)
    rises = rising_crossings(time, wck, level)
    rises = rises[(rises > opens) & (rises < shuts)]
    if rises.size == 0:
        raise MeasurementError(f"the word clock does not rise inside the gate, {opens:.4g}..{shuts:.4g} s")
    falls = falling_crossings(time, wck, level)
    falls = falls[(falls > rises[0]) & (falls < shuts)]
    if falls.size != frames - 1:
        raise MeasurementError(f"{falls.size} falling edges of the word clock inside the gate, "
                               f"where {frames - 1} were due")
    if time[-1] < rises[-1] + settle:
        raise MeasurementError(f"the last frame is read at the end of the waveform, {time[-1]:.4g} s, less than "
                               f"{settle:.4g} s after the word clock's last rise at {rises[-1]:.4g} s")
    read_at = np.append(falls, time[-1])
    found = []
    for outputs in deserialisers:
        bits = []
        for output in outputs:
            _, output = _check_wave(time, output)
            bits.append(np.interp(read_at, time, output) > level)
        found.append([[int(bits[bit][n]) for bit in range(4)] for n in range(frames)])
    return found, float(rises[0])


def eye(time, value, bit_starts, bits, ui, level, latency_max, step=0.1e-12):
    """Far-pad eye of known bits launched at bit_starts.

    Every bit is folded on its own launch time. Returns the vertical opening at the best
    phase (V), the horizontal opening at level (UI) and the best phase (s after launch).
    Samples outside the waveform count as closed.
    """
    time, value = _check_wave(time, value)
    starts = np.asarray(bit_starts, dtype=float)
    labels = np.asarray(bits)
    if starts.ndim != 1 or starts.shape != labels.shape or starts.size == 0:
        raise MeasurementError("bit_starts and bits must be 1-D of equal, non-zero length")
    if not set(np.unique(labels).tolist()) <= {0, 1}:
        raise MeasurementError("bits must be 0 or 1")
    if labels.min() == labels.max():
        raise MeasurementError("an eye needs both ones and zeros")
    if not (ui > 0 and latency_max > 0 and step > 0):
        raise MeasurementError("ui, latency_max and step must be positive")

    phases = np.arange(0.0, latency_max + ui, step)
    instants = starts[:, None] + phases[None, :]
    samples = np.interp(instants, time, value)
    outside = (instants < time[0]) | (instants > time[-1])
    ones = labels == 1
    low_of_ones = np.where(outside[ones], -np.inf, samples[ones]).min(axis=0)
    high_of_zeros = np.where(outside[~ones], np.inf, samples[~ones]).max(axis=0)

    opening = low_of_ones - high_of_zeros
    best = int(np.argmax(opening))
    height = float(opening[best])

    correct = (low_of_ones > level) & (high_of_zeros < level)
    longest, run = 0, 0
    for flag in correct:
        run = run + 1 if flag else 0
        longest = max(longest, run)
    width = max(longest - 1, 0) * step if longest else 0.0
    return max(height, 0.0), min(width / ui, 1.0), float(phases[best])


def supply_energy(time, current, vdd, windows):
    """Energy (J) a voltage source at vdd delivers inside windows.

    ngspice gives a source's current flowing into its positive terminal, so a supply
    that delivers power reads negative.
    """
    time, current = _check_wave(time, current)
    if not math.isfinite(vdd) or vdd <= 0:
        raise MeasurementError("vdd must be positive")
    if not windows:
        raise MeasurementError("no energy window")
    total = 0.0
    for start, stop in windows:
        if not (time[0] <= start < stop <= time[-1]):
            raise MeasurementError(f"window {start:.4g}..{stop:.4g} s is outside the waveform")
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        i = np.interp(t, time, current)
        total += float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
    return -vdd * total


def energy_per_bit_pj(e_dq, e_dqs, bits):
    """(E_dq + E_dqs / 8) / bits in pJ: one DQ carries an eighth of the strobe path."""
    if bits <= 0:
        raise MeasurementError("energy per bit needs at least one bit")
    for value in (e_dq, e_dqs):
        if not math.isfinite(value):
            raise MeasurementError("energy is not finite")
    return (e_dq + e_dqs / 8.0) / bits * 1e12
