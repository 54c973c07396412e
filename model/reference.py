"""Reference of the slice's logic: PRBS7 bits, deserialiser frames, the training outcome and DBI-AC."""

import math
from fractions import Fraction

from model.prbs import prbs7

HALF_PERIOD_PS = 625.0
DBI_PINS = 8


def prbs7_bits(count, start=0):
    """Bits start .. start+count-1 of x^7 + x^6 + 1 from the all-ones seed."""
    return prbs7(start + count)[start:]


def step_samples(bits, step_ui=0, idle=0):
    """Sample functions A(i) and B(i) for DQ delayed by step_ui against the strobe.

    A(i) is taken at i + 1/2 UI and B(i) at i + 1 UI. A sample that lands exactly on
    an edge reads the later bit. Outside the burst DQ sits at the idle level.
    """
    step = Fraction(step_ui)

    def value(time):
        index = math.floor(time - step)
        return bits[index] if 0 <= index < len(bits) else idle

    def sample_a(i):
        return value(Fraction(2 * i + 1, 2))

    def sample_b(i):
        return value(Fraction(i + 1))

    return sample_a, sample_b


def burst_frames(words, sample_a, sample_b):
    """Frames q0, q90, q180, q270 (lists of four bits, earliest first) of one burst."""
    frames = []
    for f in range(2 * words + 2):
        base = 8 * f
        frames.append((
            [sample_b(base - 9 + 2 * j) for j in range(4)],
            [sample_a(base - 8 + 2 * j) for j in range(4)],
            [sample_b(base - 8 + 2 * j) for j in range(4)],
            [sample_a(base - 7 + 2 * j) for j in range(4)],
        ))
    return frames


def words_text(bursts):
    """Words file text from a list of bursts, each a list of frames."""
    lines = ["# burst frame q0 q90 q180 q270"]
    for number, frames in enumerate(bursts, start=1):
        for index, frame in enumerate(frames):
            fields = ["".join(str(bit) for bit in q) for q in frame]
            lines.append(f"{number} {index} " + " ".join(fields))
    return "\n".join(lines) + "\n"


def prbs_words_text(burst_count=2, words=4, step_ui=0):
    """Words file of PRBS7 bursts that continue the sequence from burst to burst."""
    bits_per_burst = 16 * words
    bursts = []
    for number in range(burst_count):
        bits = prbs7_bits(bits_per_burst, start=number * bits_per_burst)
        sample_a, sample_b = step_samples(bits, step_ui)
        bursts.append(burst_frames(words, sample_a, sample_b))
    return words_text(bursts)


def expected_training(curve):
    """Status and held code of a noise-free training run on a curve."""
    def early(code1, code2):
        return curve[code1][0] + curve[code2][1] < HALF_PERIOD_PS

    late = next((code for code in range(32) if not early(code, code)), None)
    if late is None:
        return "early at code 31", 31
    if late == 0:
        return "late at code 0", 0
    held = late if early(late - 1, late) else late - 1
    low, high = max(held - 2, 0), min(held + 2, 31)
    if not early(low, low) or early(high, high):
        return "no settle", held
    return "locked", held


# DBI-AC for one byte of eight lanes

def dbi_encode(bit_times, previous=0, pins=DBI_PINS):
    """Sent bit times and DBI flags: a bit time is inverted when more than half its lanes would toggle."""
    mask = (1 << pins) - 1
    sent, flags = [], []
    for value in bit_times:
        if not 0 <= value <= mask:
            raise ValueError(f"bit time {value!r} does not fit {pins} lanes")
        invert = bin(value ^ previous).count("1") > pins // 2
        previous = value ^ mask if invert else value
        sent.append(previous)
        flags.append(int(invert))
    return sent, flags


def toggles(sent, previous=0):
    counts = []
    for value in sent:
        counts.append(bin(value ^ previous).count("1"))
        previous = value
    return counts


def words_to_bit_times(words, pins=DBI_PINS):
    """Bit times of wdata words, where pin p holds bits 16p to 16p + 15, bit 0 first."""
    times = []
    for word in words:
        for i in range(16):
            times.append(sum(((word >> (16 * p + i)) & 1) << p for p in range(pins)))
    return times


def bit_times_to_words(times, pins=DBI_PINS):
    if len(times) % 16:
        raise ValueError("bit times must fill whole words")
    words = []
    for start in range(0, len(times), 16):
        word = 0
        for i, value in enumerate(times[start:start + 16]):
            for p in range(pins):
                word |= ((value >> p) & 1) << (16 * p + i)
        words.append(word)
    return words
