"""Two-sample model of the DQ samplers, and the first bursts that the phase picker must read."""

import bisect
import math
import random
from fractions import Fraction

from model.prbs import burst_bits

UI_PS = 625.0
WORD_BITS = 16

PICK_EARLY_B = 0
PICK_A = 1
PICK_LATE_B = 2

STEPS = [Fraction(n, 16) for n in range(-7, 8)]

# edge spread at the sampler, slow corner
CROSSTALK_PS = 15.0
PLACEMENT_PS = 10.0
RANDOM_JITTER_PS = 5.0
RECEIVER_OFFSET_PS = 3.0
BUDGET_PS = 39.0
SYMMETRIC_PS = CROSSTALK_PS + PLACEMENT_PS + RANDOM_JITTER_PS + RECEIVER_OFFSET_PS

# earliest displacement of any edge, latest after a single bit and after a longer run
SPREADS = {
    "budget": {"early": SYMMETRIC_PS, "single": SYMMETRIC_PS, "run": BUDGET_PS},
    "stacked": {"early": CROSSTALK_PS, "single": CROSSTALK_PS, "run": BUDGET_PS + CROSSTALK_PS},
}
PROFILES = ("early", "late", "wide", "inverted", "alternate")
SIGNED_PROFILES = ("signed1", "signed2", "signed3")
IDLE_LEVELS = (0, 1)

# beyond +-7/16 UI, outside the steps row
BAND_STEP = Fraction(15, 32)


def bits_from(text):
    """Bits in time order from a string of 0 and 1 (spaces ignored)."""
    bits = [int(c) for c in text if c in "01"]
    if len(bits) != len(text.replace(" ", "")):
        raise ValueError(f"not a bit string: {text!r}")
    return bits


def word_bits(value):
    """Bits of a 16-bit word, bit 0 first."""
    return [(value >> i) & 1 for i in range(WORD_BITS)]


PATTERNS = {
    "prbs7": burst_bits(0) + burst_bits(1),
    "pairs": bits_from("0011" * 16),
    "runs": word_bits(0x00FF) + word_bits(0x0000) + word_bits(0xFFFF)
    + bits_from("0000110000111000")
    + bits_from("1111001111100011"),
    "isolated": bits_from("0001000000100001 1110111111011110 0101010101010101 0000000100000001"),
}


def run_lengths(bits, idle_before):
    """Length of the run that ends just before each boundary k = 0 .. len(bits).

    Boundary k lies between bit k-1 and bit k. The idle level counts as a run
    of unbounded length.
    """
    lengths = [math.inf]
    run = math.inf
    previous = idle_before
    for bit in bits:
        run = run + 1 if bit == previous else 1
        previous = bit
        lengths.append(run)
    return lengths


def transitions(bits, idle_before, idle_after):
    """Boundaries k where the level changes."""
    extended = [idle_before] + list(bits) + [idle_after]
    return [k for k in range(len(bits) + 1) if extended[k] != extended[k + 1]]


def run_lag(spread, run):
    """Lag of an edge after a run of `run` bits, reaching the spread's full lag for long runs."""
    return (spread["run"] - spread["single"]) * (1.0 - 0.5 ** (min(run, 64) - 1))


def extreme_shifts(bits, idle_before, idle_after, profile, spread, seed=""):
    """Edge displacement in ps for every boundary, with each edge at an extreme of the spread.

    The signed profiles give every edge its run's lag and then the symmetric
    part of the spread with a sign drawn from a fixed seed.
    """
    runs = run_lengths(bits, idle_before)
    signs = random.Random(f"{profile}:{seed}")
    shifts = [0.0] * (len(bits) + 1)
    for order, k in enumerate(transitions(bits, idle_before, idle_after)):
        single = runs[k] == 1
        earliest = -spread["early"]
        latest = spread["single"] if single else spread["run"]
        if profile == "early":
            shift = earliest
        elif profile == "late":
            shift = latest
        elif profile == "wide":
            shift = earliest if single else latest
        elif profile == "inverted":
            shift = latest if single else earliest
        elif profile == "alternate":
            shift = earliest if order % 2 == 0 else latest
        elif profile in SIGNED_PROFILES:
            sign = 1.0 if signs.random() < 0.5 else -1.0
            shift = run_lag(spread, runs[k]) + sign * spread["early"]
        else:
            raise ValueError(f"unknown profile {profile!r}")
        shifts[k] = shift
    return shifts


def random_shifts(bits, idle_before, idle_after, seed, spread=SPREADS["budget"]):
    """Edge displacement with a lag that grows with the run and a random symmetric part."""
    generator = random.Random(seed)
    runs = run_lengths(bits, idle_before)
    shifts = [0.0] * (len(bits) + 1)
    for k in transitions(bits, idle_before, idle_after):
        shifts[k] = run_lag(spread, runs[k]) + generator.uniform(-spread["early"], spread["single"])
    return shifts


def sample_burst(bits, step, shifts, idle_before, idle_after):
    """A(0..N-1) and B(-1..N-1) of one burst.

    Times are in ps from the nominal start of bit 0. Bit i nominally occupies
    [i, i + 1) UI, A(i) is taken at i + 0.5 UI and B(i) at i + 1 UI. Every edge
    moves by the step (DQ late for a positive step) and by its own shift. An
    edge that lands exactly on a sample instant is read as the old level.
    """
    count = len(bits)
    extended = [idle_before] + list(bits) + [idle_after]
    edge_ps = [(k + float(step)) * UI_PS + shifts[k] for k in range(count + 1)]
    if any(later <= earlier for earlier, later in zip(edge_ps, edge_ps[1:])):
        raise ValueError("edge displacements reorder the edges")

    def level(time_ps):
        return extended[bisect.bisect_left(edge_ps, time_ps)]

    a = [level((i + 0.5) * UI_PS) for i in range(count)]
    b = [level((i + 1) * UI_PS) for i in range(-1, count)]
    return a, b


def frames(a, b):
    """Split a burst into (first_word, a_word, b_word) frames as the picker sees them."""
    if len(a) % WORD_BITS or len(b) != len(a) + 1:
        raise ValueError("a burst must hold whole words")
    words = []
    for w in range(len(a) // WORD_BITS):
        start = w * WORD_BITS
        a_word = sum(bit << i for i, bit in enumerate(a[start:start + WORD_BITS]))
        b_word = sum(bit << i for i, bit in enumerate(b[start:start + WORD_BITS + 1]))
        words.append((w == 0, a_word, b_word))
    return words


def to_bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


class Picker:
    """Bit-exact reference of rtl/phase_picker.sv."""

    def __init__(self):
        self.frame = None
        self.hold_b = False
        self.last_a = [0, 0]

    def word(self, first_word, a_word, b_word):
        a = to_bits(a_word, WORD_BITS)
        b = to_bits(b_word, WORD_BITS + 1)
        if first_word:
            self.frame, self.hold_b = None, False
        a_ext = self.last_a + a

        seen_late = seen_early = b_single = False
        for i in range(WORD_BITS):
            usable = not (i == 0 and first_word)
            edge = a_ext[i + 1] != a_ext[i + 2]
            if i == 1 and first_word:
                single = b[0] != a[0]
            else:
                single = a_ext[i] != a_ext[i + 1]
            if usable and edge and single:
                seen_late |= b[i] == a_ext[i + 1]
                seen_early |= b[i] == a_ext[i + 2]
            b_single |= usable and b[i] != a_ext[i + 1] and b[i] != a_ext[i + 2]

        a_in_spread = self.hold_b or b_single
        conflict = False
        frame = self.frame
        if frame is None:
            if seen_late and seen_early:
                conflict = True
            elif seen_late:
                frame = "late"
            elif seen_early:
                frame = "early"
        if frame is None and a_in_spread and not conflict:
            frame = "late"

        framed_b = b[0:WORD_BITS] if frame == "early" else b[1:WORD_BITS + 1]
        code = PICK_EARLY_B if frame == "early" else PICK_LATE_B
        if frame is not None and a_in_spread:
            data, pick = framed_b, code
        else:
            data, pick = a, PICK_A

        self.frame, self.hold_b = frame, a_in_spread
        self.last_a = a[14:16]
        return data, [pick] * WORD_BITS


def read_burst(words, picker=None):
    """Run the reference picker over one burst, returning bits and pick codes."""
    picker = picker or Picker()
    bits, picks = [], []
    for first_word, a_word, b_word in words:
        data, codes = picker.word(first_word, a_word, b_word)
        bits += data
        picks += codes
    return bits, picks


def plan_rules(a, b, frame=None):
    """The rules as first planned: rule 2 distrusts a sample by the run before the bit.

    A bit whose earlier sample repeats the bit before it ends a run of two or
    more, so its earlier sample is distrusted. Kept to show the cases that it
    misreads. Framing comes from the first edge that ends a single-bit run
    unless it is forced.
    """
    count = len(a)
    bits = []
    hold_b = False
    for i in range(count):
        if frame is None and i >= 2 and a[i - 1] != a[i] and a[i - 2] != a[i - 1]:
            frame = "late" if b[i] == a[i - 1] else "early"
        if i >= 1 and b[i] != a[i - 1] and b[i] != a[i]:
            hold_b = True
        if frame is None:
            bits.append(a[i])
            continue
        early_sample, late_sample = (a[i], b[i + 1]) if frame == "late" else (b[i], a[i])
        if hold_b:
            bits.append(b[i + 1] if frame == "late" else b[i])
        elif early_sample == late_sample:
            bits.append(early_sample)
        elif bits and bits[-1] == early_sample:
            bits.append(late_sample)
        else:
            bits.append(early_sample)
    return bits


def step_label(step):
    """A step as a signed fraction of the UI, such as +7/16 or 0."""
    if step == 0:
        return "0"
    sign = "+" if step > 0 else "-"
    return f"{sign}{abs(step.numerator)}/{step.denominator}"


def primer_bits(level):
    """One word that ends on `level`, read just before a burst to leave the other idle level behind."""
    bits = bits_from("0001000000100001")
    return bits if bits[-1] == level else [1 - bit for bit in bits]


def follow(case, spread=SPREADS["budget"]):
    """The same burst read after a one-word burst that ended on the other level."""
    other = 1 - case["idle"]
    bits = primer_bits(other)
    shifts = extreme_shifts(bits, other, other, "late", spread)
    a, b = sample_burst(bits, case["step"], shifts, other, other)
    return {**case, "name": case["name"] + ":follow", "follow": True,
            "bits": bits + list(case["bits"]), "words": frames(a, b) + case["words"]}


def gate_cases():
    """The first bursts of the steps gate inside the budget, then again with lag stacked on crosstalk."""
    cases = []
    for spread, figures in SPREADS.items():
        profiles = PROFILES + SIGNED_PROFILES if spread == "budget" else PROFILES
        for step in STEPS:
            for pattern, bits in PATTERNS.items():
                for idle in IDLE_LEVELS:
                    for profile in profiles:
                        seed = f"{step}:{pattern}:{idle}"
                        shifts = extreme_shifts(bits, idle, idle, profile, figures, seed)
                        a, b = sample_burst(bits, step, shifts, idle, idle)
                        name = f"{spread}:{step_label(step)}:{pattern}:idle{idle}:{profile}"
                        case = {"name": name, "spread": spread, "step": step, "pattern": pattern,
                                "idle": idle, "profile": profile, "bits": bits, "follow": False,
                                "words": frames(a, b)}
                        cases.append(case)
                        if spread == "budget":
                            cases.append(follow(case))
    return cases


def sample_stream(words):
    """The samples of a burst in time order: B(-1), A(0), B(0), A(1), ..."""
    stream = []
    for index, (_, a_word, b_word) in enumerate(words):
        a = to_bits(a_word, WORD_BITS)
        b = to_bits(b_word, WORD_BITS + 1)
        if index == 0:
            stream.append(b[0])
        for i in range(WORD_BITS):
            stream += [a[i], b[i + 1]]
    return stream


def explains(stream, bits, idle_before, idle_after, step, spread):
    """True when `bits` at `step` can give exactly `stream` with every edge inside the spread."""
    half = UI_PS / 2
    last = len(stream) - 1
    if last != 2 * len(bits):
        raise ValueError("sample count does not match the bits")
    extended = [idle_before] + list(bits) + [idle_after]
    runs = run_lengths(bits, idle_before)
    edges = transitions(bits, idle_before, idle_after)

    # sample slots each edge can fall before
    slots = []
    for k in edges:
        nominal = (k + float(step)) * UI_PS
        earliest = nominal - spread["early"]
        latest = nominal + (spread["single"] if runs[k] == 1 else spread["run"])
        reach = set()
        for slot in range(0, last + 2):
            start = max(earliest, (slot - 1) * half)
            if start <= latest and start < slot * half:
                reach.add(slot)
        if earliest < -half:
            reach.add(0)
        slots.append(reach)

    changes = [q for q in range(1, last + 1) if stream[q] != stream[q - 1]]
    for before in range(len(edges) + 1):
        after = len(edges) - before - len(changes)
        if after < 0:
            continue
        if stream[0] != extended[edges[before - 1] + 1] if before else stream[0] != idle_before:
            continue
        wanted = [0] * before + changes + [last + 1] * after
        if all(slot in reach for slot, reach in zip(wanted, slots)):
            return True
    return False


def explaining_steps(stream, bits, spread=SPREADS["budget"], steps=STEPS):
    """Steps and idle levels at which `bits` give `stream` inside the spread."""
    found = []
    for step in steps:
        for idle_before in IDLE_LEVELS:
            for idle_after in IDLE_LEVELS:
                if explains(stream, bits, idle_before, idle_after, step, spread):
                    found.append((step, idle_before, idle_after))
    return found


def burst_case(name, bits, step, shifts, idle_before, idle_after=None):
    idle_after = idle_before if idle_after is None else idle_after
    a, b = sample_burst(bits, step, shifts, idle_before, idle_after)
    return {"name": name, "step": step, "bits": list(bits), "idle": idle_before, "follow": False,
            "words": frames(a, b)}


def set_shifts(bits, idle_before, idle_after, default, chosen):
    """Displacement `default` on every edge, with some boundaries set on their own."""
    shifts = [0.0] * (len(bits) + 1)
    for k in transitions(bits, idle_before, idle_after):
        shifts[k] = chosen.get(k, default)
    return shifts


CASE_ONE_BITS = bits_from("1010001 111111111")
R4_ANALOG_BITS = bits_from("1010011 111111111")
CASE_ONE_SHIFTS = set_shifts(CASE_ONE_BITS, 0, 1, 5.0, {6: -10.0})
# lag past A at +3/8 needs more than 1/8 UI, twice the budget
R4_LAG_PS = 80.0
R4_ANALOG_SHIFTS = set_shifts(R4_ANALOG_BITS, 0, 1, 5.0, {5: R4_LAG_PS})


FIRST_EDGE_BITS = {
    "0100": bits_from("0100000000000000"),
    "0110": bits_from("0110000000000000"),
}
FIRST_EDGE_SHIFTS = {
    "0100": {0: 10.0, 1: 10.0, 2: -10.0},
    "0110": {0: 10.0, 1: 10.0, 3: -10.0},
}
OPPOSED_BITS = bits_from("010001 1111111111")
OPPOSED_SHIFTS = set_shifts(OPPOSED_BITS, 0, 1, 5.0, {2: 15.0, 5: -13.0})

# beyond 7/16 UI an edge inside the budget reaches A
BAND_CASES = {
    "band:+15/32:1100:idle0": (bits_from("1100000000000000"), BAND_STEP, 0, {0: 25.0}),
    "band:-15/32:0111:idle0": (bits_from("0111111111111111"), -BAND_STEP, 0, {1: -SYMMETRIC_PS}),
}


def band_cases():
    """First bursts at +-15/32 UI that no two-sample rule reads together with the steps row."""
    cases = []
    for name, (bits, step, idle, chosen) in BAND_CASES.items():
        shifts = set_shifts(bits, idle, bits[-1], 0.0, chosen)
        cases.append(burst_case(name, bits, step, shifts, idle, bits[-1]))
    return cases


def review_cases():
    """Named first bursts from the design review, with edges at the budget's extremes."""
    budget = SPREADS["budget"]
    cases = [
        burst_case("case1:crosstalk", CASE_ONE_BITS, Fraction(0), CASE_ONE_SHIFTS, 0, 1),
        burst_case("opposed:010001:idle0", OPPOSED_BITS, Fraction(0), OPPOSED_SHIFTS, 0, 1),
        burst_case("opposed:101110:idle1", [1 - bit for bit in OPPOSED_BITS], Fraction(0), OPPOSED_SHIFTS, 1, 0),
    ]
    for label, bits in FIRST_EDGE_BITS.items():
        shifts = set_shifts(bits, 1, 0, 0.0, FIRST_EDGE_SHIFTS[label])
        cases.append(burst_case(f"first_edge:{label}:idle1", bits, Fraction(0), shifts, 1, 0))
    cases += [follow(case) for case in cases]
    named = {
        "r4:00ff": (word_bits(0x00FF) * 2, Fraction(7, 16)),
        "r4:zero_word": (word_bits(0x0000) + word_bits(0xFFFF), Fraction(7, 16)),
        "r4:0000_11": (bits_from("0000110000110000 0000111111000011"), Fraction(3, 8)),
        "case1:pairs": (bits_from("0011" * 8), Fraction(-3, 8)),
        "pairs": (bits_from("0011" * 8), Fraction(7, 16)),
    }
    for label, (bits, step) in named.items():
        steps = [step, -step] if label == "pairs" else [step]
        for signed in steps:
            for idle in IDLE_LEVELS:
                for profile in ("late", "wide", "inverted") + SIGNED_PROFILES:
                    shifts = extreme_shifts(bits, idle, idle, profile, budget, label)
                    name = f"{label}:{step_label(signed)}:idle{idle}:{profile}"
                    case = burst_case(name, bits, signed, shifts, idle)
                    cases += [case, follow(case)]
    return cases


def lane_bursts(idle, seed=7):
    """Two PRBS7 bursts as the lane sends them: step 0, then a +3/8 UI step."""
    bursts = []
    for index, step in enumerate((Fraction(0), Fraction(3, 8))):
        bits = burst_bits(index)
        shifts = random_shifts(bits, idle, idle, seed + index)
        bursts.append(burst_case(f"lane:burst{index + 1}:{step_label(step)}:idle{idle}", bits, step, shifts, idle))
    return bursts
