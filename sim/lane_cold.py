#!/usr/bin/env python3
"""The transistor lane at ss, 1.71 V and -40 C, with the memory die at 1.71, 1.89 and 1.80 V, outside CI,
recorded whatever its outcome."""

import re
import subprocess
import sys
import time as clock
from dataclasses import dataclass

from sim.spice_run import ROOT

BASE = ("signoff", "sim", "signoff/dq_slice.toml", "lane", "--corner", "ss", "--at", "temp=-40")
RUNS = ROOT / "build" / "lane_cold"
OUTPUT = ROOT / "doc" / "lane_cold.md"
FIGURES = re.compile(r"^lane ss\b[^:]*:\s*(.*)$", re.MULTILINE)
PAIR = re.compile(r"([A-Za-z_]\w*)=([-+0-9.eE]+|nan|inf|-inf)")
CODES = re.compile(r"^lane: dll codes (\d+) and (\d+)$", re.MULTILINE)
# lines of the bench script worth keeping in the record
BENCH_LINE = re.compile(r"^(?:lane: |slice\.py lane: ).*$", re.MULTILINE)


@dataclass(frozen=True)
class Condition:
    name: str
    memory: float
    # the memory die's supply is left to the corner where it equals this die's
    equal: bool = False

    def command(self):
        words = list(BASE)
        if not self.equal:
            words += ["--at", f"vtx={self.memory:.2f}"]
        return tuple(words + ["--out", f"build/lane_cold/{self.name}"])

    def pending_key(self):
        return f"crossed:lane:ss_cold_{self.name}"


CONDITIONS = (
    Condition("mem171", 1.71, equal=True),
    Condition("mem189", 1.89),
    Condition("mem180", 1.80),
)

ABOUT = {
    "errors": "PRBS7 bits read wrong",
    "bits": "bits compared",
    "eye_h_v": "far-pad eye height (V)",
    "eye_w_ui": "far-pad eye width (UI)",
    "energy_pj": "energy per data bit with an eighth of the strobe path (pJ)",
    "agree_h_pct": "model against transistors, eye height (%)",
    "agree_w_pct": "model against transistors, eye width (%)",
    "div_first_edge": "ck800 edge of the first ck200 rise after the clk edge, worst chain",
    "write_latency_periods": "write latency, clk edge to bit 0 at tx_ser4 (ck800 periods)",
}


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "an unknown commit"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    name = head.stdout.strip()
    return f"{name} with uncommitted changes" if changed.stdout.strip() else name


def figures(text):
    found = FIGURES.findall(text)
    if not found:
        return {}
    return {name: float(value) for name, value in PAIR.findall(found[-1])}


def bench_lines(text, folder):
    logs = sorted(folder.glob("spec/lane/ss*/command.log"))
    text = text + "".join(path.read_text(errors="replace") for path in logs)
    seen, kept = set(), []
    for line in BENCH_LINE.findall(text):
        if line not in seen:
            seen.add(line)
            kept.append(line)
    return kept


def trained_codes(lines):
    """The DLL codes the lane held, from its log, or None."""
    found = CODES.findall("\n".join(lines))
    return (int(found[-1][0]), int(found[-1][1])) if found else None


def number(value):
    return f"{value:.4g}" if not float(value).is_integer() else f"{value:g}"


@dataclass
class Run:
    condition: Condition
    status: int
    minutes: float
    text: str
    revision: str

    def values(self):
        return figures(self.text)

    def lines(self):
        return bench_lines(self.text, RUNS / self.condition.name)

    def passed(self):
        values = self.values()
        return self.status == 0 and bool(values) and values.get("errors", 1) == 0

    def outcome(self):
        values = self.values()
        if self.status != 0 or not values:
            return "no figures"
        if values.get("errors", 1) != 0:
            return f"{number(values['errors'])} of {number(values.get('bits', 0))} bits wrong"
        return f"all {number(values.get('bits', 0))} bits right"


def heading(condition):
    return f"Memory die at {condition.memory:.2f} V" + (" (supplies equal)" if condition.equal else "")


def section(run):
    values, kept = run.values(), run.lines()
    codes = trained_codes(kept)
    lines = [f"## {heading(run.condition)}", "",
             "| Item | Value |", "|---|---|",
             f"| command | `{' '.join(run.condition.command())}` |",
             f"| commit | {run.revision} |",
             f"| exit status | {run.status} |",
             f"| wall time (min) | {run.minutes:.1f} |",
             f"| DLL codes, trained on the model's curve | {'none' if codes is None else f'{codes[0]} and {codes[1]}'} |",
             ""]
    if values:
        lines += ["### Figures", "", "| Figure | Value |", "|---|---|"]
        for name, value in values.items():
            lines.append(f"| {ABOUT.get(name, name)} | {number(value)} |")
        lines.append("")
    lines += ["### Outcome", ""]
    if run.status != 0 or not values:
        reason = [line for line in run.text.splitlines() if line.strip()][-3:]
        lines.append("The bench did not end with figures. The last lines of its output:")
        lines += ["", "```"] + reason + ["```", ""]
    elif values.get("errors", 1) != 0:
        lines.append(f"The lane read {number(values['errors'])} of {number(values.get('bits', 0))} bits wrong.")
        lines.append("")
    else:
        lines.append(f"The lane read all {number(values.get('bits', 0))} bits right.")
        lines.append("")
    if kept:
        lines += ["### Bench log", "", "```"] + kept + ["```", ""]
    return lines


def record(runs):
    lines = ["Generated by `make lane-cold` (python3 -m sim.lane_cold) from the runs it made.", "",
             "# The lane at ss and -40 °C", "",
             "The lane bench runs the transistor lane of the DQ slice with slow transistors at 1.71 V and -40 °C, "
             "with high resistors and capacitors, the ss_cold crossing of doc/crossed_corners.md. "
             "`signoff sim --at temp=-40` keeps the supply and the passives of the ss corner and sets the "
             "temperature only. This corner is not run in CI. The run is on the schematic of every block but "
             "the sampler bank, which is simulated from its extracted layout, as in signoff/dq_slice.toml. As at the locked "
             "corners, the lane carries 128 bits of PRBS7 in two bursts, the second after a 3/8 UI DQ-late "
             "step.", "",
             "The lane runs three times, with the memory die at this die's supply and at 1.89 V and 1.80 V. "
             "`--at vtx=V` sets the memory die's supply (vdd_mem_dq, vdd_mem_dqs and the inputs of its transmit "
             "chains), and this die stays at 1.71 V. The aggressors' sources swing to this die's supply, and "
             "their lag comes from the launch bench at equal supplies. The lane's training runs on the model's "
             "DLL curve, which is measured with equal supplies, so the codes it holds do not follow the memory "
             "die. doc/crossed_training.md "
             "trains the RTL on the transistor strobe path at these supplies.", "",
             "| Memory die (V) | Exit status | Outcome | Far-pad eye (V / UI) | DLL codes |",
             "|---|---|---|---|---|"]
    for run in runs:
        values = run.values()
        eye = (f"{number(values['eye_h_v'])} / {number(values['eye_w_ui'])}"
               if "eye_h_v" in values and "eye_w_ui" in values else "")
        codes = trained_codes(run.lines())
        lines.append(f"| {run.condition.memory:.2f} | {run.status} | {run.outcome()} | {eye} | "
                     f"{'' if codes is None else f'{codes[0]}, {codes[1]}'} |")
    lines.append("")
    for run in runs:
        lines += section(run)
    failed = [run for run in runs if not run.passed()]
    lines += ["## Unmet", ""]
    if failed:
        lines.append("These runs do not read every bit right, and each stands in signoff/pending under its key:")
        lines.append("")
        lines += [f"- {heading(run.condition)}: {run.outcome()} (`{run.condition.pending_key()}`)" for run in failed]
    else:
        lines.append("Every run reads all its bits right.")
    OUTPUT.write_text("\n".join(lines) + "\n")
    return failed


def run(condition, revision):
    folder = RUNS / condition.name
    folder.mkdir(parents=True, exist_ok=True)
    start = clock.time()
    result = subprocess.run(condition.command(), cwd=ROOT, capture_output=True, text=True)
    minutes = (clock.time() - start) / 60
    text = result.stdout + result.stderr
    (RUNS / f"{condition.name}.log").write_text(text)
    print(text, end="")
    return Run(condition, result.returncode, minutes, text, revision)


def main():
    revision = commit()
    runs = []
    # one after another, because each lane run takes three cores
    for condition in CONDITIONS:
        runs.append(run(condition, revision))
        record(runs)
    failed = record(runs)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
