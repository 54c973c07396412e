"""Start of a transmit divider and the write latency, from a lane's own waveforms."""

import numpy as np

from model import measure
from model.measure import MeasurementError

# a clk edge sits on the ck800 rising edge nearest to it, which must be this close
ALIGNED = 0.4


def enable_edge(time, en, level):
    """The one rising crossing of en, which must stay high after it."""
    rises = measure.rising_crossings(time, en, level)
    if rises.size != 1:
        raise MeasurementError(f"en rises {rises.size} times where it rises once")
    falls = measure.falling_crossings(time, en, level)
    if np.any(falls > rises[0]):
        raise MeasurementError("en falls after it rose")
    return float(rises[0])


def clk_marks(time, ck, clk, en, level, period):
    """Rising ck800 crossings, and the index among them of every clk rise after en rose."""
    enable = enable_edge(time, en, level)
    ck_rises = measure.rising_crossings(time, ck, level)
    if ck_rises.size < 2:
        raise MeasurementError("fewer than two ck800 edges")
    clk_rises = measure.rising_crossings(time, clk, level)
    clk_rises = clk_rises[clk_rises > enable]
    if clk_rises.size == 0:
        raise MeasurementError("no clk edge after en rose")
    marks = []
    for instant in clk_rises:
        index = int(np.argmin(np.abs(ck_rises - instant)))
        if abs(ck_rises[index] - instant) > ALIGNED * period:
            raise MeasurementError(f"the clk edge at {instant:.4g} s sits on no ck800 rising edge")
        marks.append(index)
    return ck_rises, marks


def first_ck200_edge(time, ck, clk, en, ck200, level, period):
    """The ck800 edge that the first ck200 rise follows, counted from the first clk edge after en rose."""
    ck_rises, marks = clk_marks(time, ck, clk, en, level, period)
    rises = measure.rising_crossings(time, ck200, level)
    if rises.size == 0:
        raise MeasurementError("ck200 never rises")
    index = int(np.searchsorted(ck_rises, rises[0], side="right")) - 1
    if index < 0:
        raise MeasurementError("ck200 rose before the first ck800 edge")
    return index - marks[0]


def serial_stream(time, ck_rises, q_even, q_odd, level, period):
    """Bits of the two tx_ser4 outputs as the mux takes them: q_even while ck is high, then q_odd."""
    ck_rises = ck_rises[ck_rises + period <= time[-1]]
    even = np.interp(ck_rises + period / 4, time, q_even) > level
    odd = np.interp(ck_rises + 3 * period / 4, time, q_odd) > level
    return np.column_stack([even, odd]).ravel().astype(int)


def data_start(stream, bits):
    """Index of the ck800 rising edge on which a known bit sequence starts, found exactly once."""
    bits = np.asarray(bits, dtype=int)
    if bits.size < 2:
        raise MeasurementError("the data need at least two bits")
    starts = [i // 2 for i in range(0, stream.size - bits.size + 1, 2)
              if np.array_equal(stream[i:i + bits.size], bits)]
    if len(starts) != 1:
        raise MeasurementError(f"the data start {len(starts)} times in the serial stream where once was due")
    return starts[0]


def write_latency(time, ck, clk, en, q_even, q_odd, bits, level, period, word=0, registers=8):
    """ck800 periods from a write's clk edge to the edge where its bit 0 starts at the tx_ser4 outputs.

    The encode edge is clk rise `word` after the first one after en rose, and the `registers`
    periods of the port and encode registers before it are added.
    """
    ck_rises, marks = clk_marks(time, ck, clk, en, level, period)
    if word >= len(marks):
        raise MeasurementError(f"no clk edge {word} after en rose")
    stream = serial_stream(np.asarray(time, dtype=float), ck_rises, q_even, q_odd, level, period)
    return registers + data_start(stream, bits) - marks[word]


def worst(values, target):
    """The value farthest from target, the later one on a tie."""
    values = list(values)
    if not values:
        raise MeasurementError("no value to take the worst of")
    return max(values, key=lambda value: (abs(value - target), value))


def parked_margin(time, true, complement, since, until):
    """The least DQS_c - DQS_t from `since` up to `until`.

    A strobe parked as the read gate needs it (DQS_t low, DQS_c high) keeps this near the
    swing; a strobe that leaves its parked state brings it to zero or below.
    """
    time, true = measure._check_wave(time, true)
    _, complement = measure._check_wave(time, complement)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the strobe waves' time does not rise")
    if not since < until:
        raise MeasurementError(f"no span from {since:.4g} s to {until:.4g} s")
    if time[0] > since or time[-1] < until:
        raise MeasurementError(f"the strobe waves span {time[0]:.4g} to {time[-1]:.4g} s, "
                               f"not {since:.4g} to {until:.4g} s")
    inside = (time >= since) & (time <= until)
    return float(np.min(complement[inside] - true[inside]))
