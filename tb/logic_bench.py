"""PRBS7 reference and deserialiser frames for the receive-side benches."""

import math
from fractions import Fraction
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
RTL = REPO / "rtl"
TB = REPO / "tb"


def prbs7_bits(count, start=0):
    """Bits start .. start+count-1 of x^7 + x^6 + 1 from the all-ones seed."""
    state = 0x7F
    bits = []
    for index in range(start + count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        if index >= start:
            bits.append(new)
    return bits


def step_samples(bits, step_ui=0):
    """Sample functions A(i) and B(i) for DQ delayed by step_ui against the strobe.

    A(i) is taken at i + 1/2 UI and B(i) at i + 1 UI. A sample that lands exactly on
    an edge reads the later bit. Outside the burst DQ is low.
    """
    step = Fraction(step_ui)

    def value(time):
        index = math.floor(time - step)
        return bits[index] if 0 <= index < len(bits) else 0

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


def run_cocotb(toplevel, sources, test_module, build_dir, parameters=None):
    """Build one RTL top in Icarus and run the cocotb tests of test_module on it."""
    from cocotb_tools.runner import get_results, get_runner

    runner = get_runner("icarus")
    runner.build(
        sources=[str(source) for source in sources],
        hdl_toplevel=toplevel,
        build_dir=str(build_dir),
        build_args=["-g2012"],
        parameters=parameters or {},
        timescale=("1ps", "1ps"),
        always=True,
    )
    results = runner.test(
        test_module=test_module,
        hdl_toplevel=toplevel,
        build_dir=str(build_dir),
        test_dir=str(build_dir),
        timescale=("1ps", "1ps"),
    )
    total, failed = get_results(results)
    assert total > 0, f"no cocotb tests ran for {toplevel}"
    assert failed == 0, f"{failed} of {total} cocotb tests failed for {toplevel}"


LANE_RX_SOURCES = [TB / "lane_rx_tb.sv", RTL / "rx_deserialise.sv", RTL / "phase_picker.sv", RTL / "prbs7.sv"]
DLL_TRAIN_SOURCES = [TB / "dll_train_tb.sv", RTL / "dll_lock.sv"]


def compile_harness(sources, output):
    """Compile a harness with Icarus and return the path of the vvp image."""
    import subprocess

    command = ["iverilog", "-g2012", "-o", str(output)] + [str(source) for source in sources]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return output


def run_harness(image, *plusargs):
    """Run a compiled harness and return (exit code, printed figures, whole output)."""
    import subprocess

    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs),
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            figures[name] = int(value)
    return result.returncode, figures, result.stdout + result.stderr
