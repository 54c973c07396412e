"""Wrapper decks, ngspice and Icarus runs, and `name = number` figures."""

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf)\b",
                    re.IGNORECASE)
INCLUDE = re.compile(r"^(\s*\.include\s+)(\"?)([^\s\"]+)(\"?)(.*)$", re.IGNORECASE)

# ngspice keeps going after many of these, so the log is searched as well as the exit code.
# A singular matrix met during gmin stepping is recovered by source stepping, and a run that
# does not recover ends in one of these messages.
SPICE_FAILURES = re.compile(
    r"(^\s*error\b|\berror:|timestep too small|simulation\(s\) aborted|"
    r"could not find|unknown subckt|no such (?:vector|file)|measure .* failed|fatal)",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def environment():
    """Header, netlist and run folder that signoff hands to a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("missing environment: " + ", ".join(missing))
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"missing file: {path}")
    run_dir.mkdir(parents=True, exist_ok=True)
    return header, netlist, run_dir


def deck_body(bench):
    """A bench deck without its title line, with its includes made absolute."""
    bench = Path(bench)
    if not bench.is_file():
        raise SimulationError(f"missing bench: {bench}")
    lines = bench.read_text().splitlines()
    if not lines:
        raise SimulationError(f"empty bench: {bench}")
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(3))
            if not target.is_absolute():
                target = (bench.parent / target).resolve()
            if not target.is_file():
                raise SimulationError(f"{bench}: missing include {target}")
            line = f"{match.group(1)}{target}{match.group(5)}"
        body.append(line)
    return "\n".join(body) + "\n"


def write_wrapper(path, title, header, netlist, bench, extra_includes=()):
    text = [title, f".include {header}", f".include {netlist}"]
    text += [f".include {Path(extra).resolve()}" for extra in extra_includes]
    Path(path).write_text("\n".join(text) + "\n" + deck_body(bench))
    return Path(path)


def set_params(text, values, source):
    """Replace a deck's own .param values by name; every name must be found exactly once."""
    for name, value in values.items():
        pattern = re.compile(rf"(^\.param\b.*?\s){name}=\S+", re.MULTILINE)
        text, count = pattern.subn(rf"\g<1>{name}={value:.6g}", text)
        if count != 1:
            raise SimulationError(f"{source}: parameter {name} found {count} times")
    return text


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise SimulationError(f"{source}: non-finite value for {', '.join(bad)}")
    return {name: figures[name] for name in names}


def run_ngspice(deck, run_dir, log_name=None):
    """Run one deck in batch mode in run_dir and return its output."""
    return run_ngspice_timed(deck, run_dir, log_name)[0]


def run_ngspice_timed(deck, run_dir, log_name=None):
    """run_ngspice, also returning the CPU seconds (user and system) of that ngspice process alone."""
    deck = Path(deck)
    log = Path(run_dir) / (log_name or deck.with_suffix(".log").name)
    with open(log, "w+") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=run_dir,
                                   stdout=stream, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        stream.seek(0)
        output = stream.read()
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} on {deck.name} (see {log})")
    failure = SPICE_FAILURES.search(output)
    if failure:
        raise SimulationError(f"ngspice reported '{failure.group(0).strip()}' on {deck.name} (see {log})")
    return output, usage.ru_utime + usage.ru_stime


def run_icarus(sources, top, run_dir, plusargs, name):
    """Compile and run a SystemVerilog testbench, returning its output."""
    run_dir = Path(run_dir)
    sources = [Path(source) for source in sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise SimulationError("missing source: " + ", ".join(missing))
    image = run_dir / f"{name}.vvp"
    log = run_dir / f"{name}.log"
    compile_run = subprocess.run(["iverilog", "-g2012", "-grelative-include", "-s", top, "-o", str(image)]
                                 + [str(source) for source in sources],
                                 cwd=ROOT, capture_output=True, text=True)
    if compile_run.returncode != 0:
        log.write_text(compile_run.stdout + compile_run.stderr)
        raise SimulationError(f"iverilog failed on {top} (see {log})")
    result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs),
                            cwd=run_dir, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(compile_run.stdout + compile_run.stderr + output)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited with {result.returncode} on {top} (see {log})")
    if re.search(r"^\s*(error|fatal)\b", output, re.IGNORECASE | re.MULTILINE):
        raise SimulationError(f"{top} reported an error (see {log})")
    return output
