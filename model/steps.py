"""First bursts after each DQ-to-strobe step, built at the corner's spread and read by the RTL."""

from pathlib import Path

from model import picker_cases as cases
from model import reference
from sim import logic_bench, spice_run
from sim.spice_run import ROOT, SimulationError

RX_SOURCES = logic_bench.LANE_RX_SOURCES
# idle bits either side of a burst, enough for its preamble and postamble frames
PAD_BITS = 8
PRIMER_PROFILE = "late"


class StepsError(ValueError):
    pass


def check_spread(spread):
    for side in ("early", "single", "run"):
        value = spread.get(side)
        if value is None or not value == value or value < 0:
            raise StepsError(f"spread needs a non-negative '{side}' value, got {value!r}")
    if spread["run"] < spread["single"]:
        raise StepsError("the spread after a run must be at least that after a single bit")


def add_duty(shifts, bits, duty):
    """Carry the duty-cycle terms on odd bits: duty (late, early) on a late edge into one and on an
    early edge out of one."""
    late, early = duty
    if not (late >= 0 and early >= 0):
        raise StepsError(f"duty-cycle terms must be non-negative, got {duty!r}")
    moved = list(shifts)
    for k in range(len(bits) + 1):
        if moved[k] > 0 and k < len(bits) and k % 2 == 1:
            moved[k] += late
        elif moved[k] < 0 and k >= 1 and (k - 1) % 2 == 1:
            moved[k] -= early
    return moved


def burst(bits, step, shifts, idle_before, idle_after):
    """Frames (q0, q90, q180, q270) of one burst as the four deserialisers deliver them."""
    if len(bits) % cases.WORD_BITS:
        raise StepsError("a burst must hold whole words")
    padded = [idle_before] * PAD_BITS + list(bits) + [idle_after] * PAD_BITS
    padded_shifts = [0.0] * PAD_BITS + list(shifts) + [0.0] * PAD_BITS
    a, b = cases.sample_burst(padded, step, padded_shifts, idle_before, idle_after)

    def sample_a(i):
        return a[i + PAD_BITS]

    def sample_b(i):
        return b[i + PAD_BITS + 1]

    return reference.burst_frames(len(bits) // cases.WORD_BITS, sample_a, sample_b)


def gate_bursts(step, spread, duty):
    """The gate set of first bursts at one step: (name, bits, frames), primers included."""
    check_spread(spread)
    found = []
    for pattern, bits in cases.PATTERNS.items():
        for idle in cases.IDLE_LEVELS:
            for profile in cases.PROFILES + cases.SIGNED_PROFILES:
                seed = f"{step}:{pattern}:{idle}"
                shifts = cases.extreme_shifts(bits, idle, idle, profile, spread, seed)
                shifts = add_duty(shifts, bits, duty)
                name = f"{cases.step_label(step)}:{pattern}:idle{idle}:{profile}"
                frames = burst(bits, step, shifts, idle, idle)
                found.append((name, bits, frames))

                # again right after a one-word burst that ended on the other level
                other = 1 - idle
                primer = cases.primer_bits(other)
                primer_shifts = add_duty(cases.extreme_shifts(primer, other, other, PRIMER_PROFILE, spread),
                                         primer, duty)
                found.append((name + ":primer", primer, burst(primer, step, primer_shifts, other, other)))
                found.append((name + ":follow", bits, frames))
    return found


def read_picks(path, count):
    """Bits the RTL read in each burst, from the picks file of lane_rx_tb."""
    path = Path(path)
    if not path.is_file():
        raise StepsError(f"missing picks file: {path}")
    read = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 5 or not all(field.isdigit() for field in fields):
            raise StepsError(f"{path}:{number}: garbled picks line {line!r}")
        burst_id, bit, _, data, pick = (int(field) for field in fields)
        if data not in (0, 1) or pick not in (0, 1, 2):
            raise StepsError(f"{path}:{number}: data or pick out of range")
        bits = read.setdefault(burst_id, [])
        if bit != len(bits):
            raise StepsError(f"{path}:{number}: bit {bit} where {len(bits)} was due")
        bits.append(data)
    if sorted(read) != list(range(1, count + 1)):
        raise StepsError(f"{path}: {len(read)} of {count} bursts were read")
    return read


def read_step(step, spread, duty, run_dir, image):
    """Bursts of the gate set at one step that the RTL misread, by name."""
    run_dir = Path(run_dir).resolve()
    bursts = gate_bursts(step, spread, duty)
    label = cases.step_label(step).replace("/", "_").replace("+", "p").replace("-", "m")
    words = run_dir / f"steps_{label}_words.txt"
    picks = run_dir / f"steps_{label}_picks.txt"
    words.write_text(reference.words_text([frames for _, _, frames in bursts]))
    output = run_vvp(image, run_dir, [f"+words={words}", f"+picks={picks}"], f"steps_{label}")
    spice_run.require(spice_run.parse_figures(output), ("errors", "bits"), "lane_rx_tb")
    read = read_picks(picks, len(bursts))
    missed = []
    for number, (name, bits, _) in enumerate(bursts, start=1):
        if read[number] != list(bits) and not name.endswith(":primer"):
            missed.append(name)
    return missed, len(bursts)


def compile_rx(run_dir):
    image = Path(run_dir).resolve() / "steps_rx.vvp"
    sources = [Path(source) for source in RX_SOURCES]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise SimulationError("missing source: " + ", ".join(missing))
    import subprocess

    result = subprocess.run(["iverilog", "-g2012", "-s", "lane_rx_tb", "-o", str(image)]
                            + [str(source) for source in sources], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        (Path(run_dir) / "steps_rx.log").write_text(result.stdout + result.stderr)
        raise SimulationError("iverilog failed on lane_rx_tb")
    return image


def run_vvp(image, run_dir, plusargs, name):
    import subprocess

    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), cwd=run_dir, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    (Path(run_dir) / f"{name}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output.upper():
        raise SimulationError(f"lane_rx_tb failed on {name} (see {name}.log)")
    return output


def steps_ok(spread, duty, run_dir, log=None):
    """Number of steps whose every first burst is read, and the misread bursts."""
    image = compile_rx(run_dir)
    good, misses = 0, {}
    for step in cases.STEPS:
        missed, count = read_step(step, spread, duty, run_dir, image)
        if missed:
            misses[cases.step_label(step)] = missed
        else:
            good += 1
        if log:
            log(f"steps: {cases.step_label(step)} UI, {count} bursts, {len(missed)} misread")
    return good, misses
