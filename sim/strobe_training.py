#!/usr/bin/env python3
"""Training from reset on dll_pd's decisions through the transistor strobe path, with the memory die on its own supply."""

import argparse
import math
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import training
from sim import crossed, spice_run
from sim.crossed import Crossing
from sim.lane_cold import commit
from sim.spice_run import ROOT, SimulationError

DECK = ROOT / "benches" / "strobe_train.sp"
TESTBENCH = ROOT / "tb" / "train_tb.sv"
RTL = ROOT / "rtl"
OUTPUT = ROOT / "doc" / "crossed_training.md"
PENDING = ROOT / "signoff" / "pending"
BUILD = ROOT / "build" / "crossed_training"
COMMAND = "make crossed-train"
WORKERS = 3
CODES = 32
LIMIT_CLOCKS = 2000
STATUS_LOCKED = 1
FIGURES = ("ck0_high_ps", "ck180_high_ps", "vref_v", "strobe_pairs")
DECISION = re.compile(r"^\s*strobe_pd\b(.*)$")

STATUS_NAMES = {0: "still busy", 1: "locked", 2: "no strobe", 3: "late at code 0", 4: "early at code 31",
                5: "no settle", 6: "time-out"}

# every crossing of 1.71 V and 1.89 V between the two dies at ss and ff, cold and hot, with the
# passives of the locked corner or of the crossing, and the memory at 1.80 V beside the worst one
CASES = (
    Crossing("ss_cold_mem189", "ss", 1.71, -40, "high", "slow and cold, memory high", 1.89),
    Crossing("ss_cold_mem180", "ss", 1.71, -40, "high", "slow and cold, memory nominal", 1.80),
    Crossing("ss_cold_mem171", "ss", 1.71, -40, "high", "slow and cold, supplies equal", 1.71),
    Crossing("ss_cold_rx189_mem171", "ss", 1.89, -40, "high", "slow and cold, memory low", 1.71),
    Crossing("ss_hot_mem189", "ss", 1.71, 105, "high", "slow and hot, memory high", 1.89),
    Crossing("ss_hot_rx189_mem171", "ss", 1.89, 105, "high", "slow and hot, memory low", 1.71),
    Crossing("ff_cold_mem189", "ff", 1.71, -40, "high", "fast and cold, memory high", 1.89),
    Crossing("ff_rc_high_mem171", "ff", 1.89, -40, "high", "fast and cold, memory low", 1.71),
    Crossing("ff_hot_mem189", "ff", 1.71, 105, "low", "fast and hot, memory high", 1.89),
    Crossing("ff_hot_rx189_mem171", "ff", 1.89, 105, "low", "fast and hot, memory low", 1.71),
    Crossing("tt_mem189", "tt", 1.71, 27, "nom", "typical, memory high", 1.89),
    Crossing("tt_rx189_mem171", "tt", 1.89, 27, "nom", "typical, memory low", 1.71),
)


class DecisionError(ValueError):
    pass


def visited_pairs():
    """Code pairs in the order the deck holds them: (0,0), (0,1), (1,1) up to (31,31)."""
    return [(k // 2, (k + 1) // 2) for k in range(2 * CODES - 1)]


VISITED = visited_pairs()


def read_decisions(text):
    """dll_pd's decision (1 early, 0 late) at every visited code pair, from the deck's strobe_pd lines."""
    found = {}
    for line in text.splitlines():
        match = DECISION.match(line)
        if not match:
            continue
        words = match.group(1).split()
        try:
            first, second, early = (int(word) for word in words)
        except ValueError:
            raise DecisionError(f"garbled decision line: {line.strip()!r}") from None
        pair = (first, second)
        if pair not in VISITED:
            raise DecisionError(f"codes {first} and {second} are not a pair that training sets")
        if early not in (0, 1):
            raise DecisionError(f"decision at codes {first} and {second} is {early}, not 0 or 1")
        if pair in found:
            raise DecisionError(f"codes {first} and {second} decided twice")
        found[pair] = early
    missing = [pair for pair in VISITED if pair not in found]
    if missing:
        raise DecisionError(f"no decision for {len(missing)} code pairs, first {missing[0]}")
    return {pair: found[pair] for pair in VISITED}


def write_decisions(decisions, path):
    lines = ["# code1 code2 early"] + [f"{first} {second} {early}" for (first, second), early in decisions.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def decision_string(decisions):
    return "".join(str(decisions[pair]) for pair in VISITED)


def narrowest_high(figures):
    """The shorter of the two receivers' high times (ps)."""
    return min(figures["ck0_high_ps"], figures["ck180_high_ps"])


def deck_text(case, cell_paths):
    body = crossed.deck_without_cells(DECK, cell_paths)
    return spice_run.set_params(body, {"vtx": case.vtx}, DECK.name)


def train(decisions, run_dir):
    table = Path(run_dir) / "decisions.txt"
    write_decisions(decisions, table)
    output = spice_run.run_icarus([TESTBENCH] + sorted(RTL.glob("*.sv")), "train_tb", run_dir,
                                  [f"+decisions={table}"], "train")
    return training.parse(output)


def judge(trained):
    if trained["train_status"] == STATUS_LOCKED and trained["train_locked"] == 1 \
            and trained["train_clocks"] <= LIMIT_CLOCKS:
        return "meets"
    return "misses"


def run_case(case, kit, cell_paths, build=None):
    """Verdict, reason, figures, decisions and ngspice wall seconds of one case."""
    run_dir = (build or BUILD) / case.name
    crossed.clear_folder(run_dir)
    seconds = math.nan
    try:
        deck = crossed.write_run(run_dir, DECK.stem, case, kit, cell_paths, deck_text(case, cell_paths))
        start = clock.time()
        output = spice_run.run_ngspice(deck, run_dir)
        seconds = clock.time() - start
        figures = spice_run.require(spice_run.parse_figures(output), FIGURES, f"{DECK.name} at {case.name}")
        if figures["strobe_pairs"] != len(VISITED):
            raise SimulationError(f"{DECK.name} held {figures['strobe_pairs']:g} pairs, not {len(VISITED)}")
        decisions = read_decisions(output)
        figures.update(train(decisions, run_dir))
    except (SimulationError, DecisionError, training.TrainingError, OSError, ValueError) as error:
        return "failed to run", str(error), {}, {}, seconds
    return judge(figures), "", figures, decisions, seconds


def pending_key(case):
    return f"crossed:training:{case.name}"


def pending_keys(path=PENDING):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def number(value):
    return f"{value:.0f}" if float(value).is_integer() else f"{value:.1f}"


def write_record(results, total, revision):
    lines = [f"Generated by `{COMMAND}` (python3 -m sim.strobe_training) from the runs it made, on the schematic, "
             f"at commit {revision}.", "",
             "# Training at crossed supplies", "",
             "The memory die drives the strobe from its own supply, so VREF, which vref_gen takes from the "
             "strobe's common mode, follows the memory die while the receivers and the DLL run from this die's "
             "supply. benches/strobe_train.sp holds the strobe half of lane_rx (the receive pads with their "
             "drivers disabled, vref_gen, both strobe rx_sbd, both dll_stage, dll_pd and the four phase_dist, "
             "each tap loaded by a bank phase input) behind the interposer channel, with the memory die as a "
             "48 Ω source on vtx with 80 ps edges and DQS_t high 5 ps longer than half the period. It holds "
             "each code pair that training can set for 6 ns and reads dll_pd's output 20 ps before the last "
             "ck180 rise of the hold. tb/train_tb.sv then trains the real rtl/training.sv and rtl/dll_lock.sv "
             "from reset on that table (`+decisions=`) in place of the model's DLL curve.", "",
             f"Training meets its limit when it ends locked (status 1) within {LIMIT_CLOCKS} word clocks. The "
             "model headers come from sim.crossed with the transmit supply added, one ngspice thread a run "
             f"and {WORKERS} runs side by side.", "",
             "| Case | Transistors | Temperature (°C) | Resistors and capacitors | vdd (V) | Memory (V) |",
             "|---|---|---|---|---|---|"]
    for case in CASES:
        lines.append(f"| {case.name} | {case.process} | {case.temp} | {case.passives} | {case.vdd} | {case.vtx} |")
    lines += ["", "## Results", "",
              "| Case | Status | Clocks | Codes | ck0 high (ps) | ck180 high (ps) | VREF (V) | Run (s) | Verdict |",
              "|---|---|---|---|---|---|---|---|---|"]
    for case in CASES:
        verdict, reason, figures, _, seconds = results[case.name]
        run = "" if not math.isfinite(seconds) else f"{seconds:.0f}"
        if not figures:
            lines.append(f"| {case.name} | | | | | | | {run} | {verdict}: {reason} |")
            continue
        status = int(figures["train_status"])
        lines.append(f"| {case.name} | {status} ({STATUS_NAMES.get(status, 'unknown')}) | "
                     f"{int(figures['train_clocks'])} | {int(figures['dll_code1'])}, {int(figures['dll_code2'])} | "
                     f"{number(figures['ck0_high_ps'])} | {number(figures['ck180_high_ps'])} | "
                     f"{figures['vref_v']:.3f} | {run} | {verdict} |")
    lines += ["", f"The {len(CASES)} ngspice runs took {total / 60:.1f} minutes in all.", "",
              "## Decisions", "",
              "dll_pd's output at each pair in the order the deck holds them, (0,0), (0,1), (1,1) up to (31,31), "
              "1 for early. A healthy loop reads early up to the pair that reaches half a period and late "
              "after it.", "", "```"]
    for case in CASES:
        decisions = results[case.name][3]
        lines.append(f"{case.name:<22} {decision_string(decisions) if decisions else 'none'}")
    lines += ["```", "", "## Unmet", ""]
    unmet = [case for case in CASES if results[case.name][0] != "meets"]
    if unmet:
        lines.append("These cases do not train, and each stands in signoff/pending under its key:")
        lines.append("")
        for case in unmet:
            lines.append(f"- {case.name}: {results[case.name][0]} (`{pending_key(case)}`)")
        lines += ["", "Where the strobe receivers hold ck0 and ck180 high for only a fraction of the half period, "
                  "the current-starved dll_stage does not pass the pulse, so dll_pd sees no edge from stage 2 "
                  "and decides the same way at every code (rx_sbd note)."]
    else:
        lines.append("Every case trains.")
    OUTPUT.write_text("\n".join(lines) + "\n")
    return unmet


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", default="", help="comma-separated case names, for a partial run")
    args = parser.parse_args(argv[1:])
    chosen = [case for case in CASES if not args.only or case.name in args.only.split(",")]
    if not chosen:
        print(f"strobe_training.py: no case named {args.only}", file=sys.stderr)
        return 2
    try:
        kit = crossed.pdk()
        cell_paths = crossed.cells()
    except SimulationError as error:
        print(f"strobe_training.py: {error}", file=sys.stderr)
        return 1
    revision = commit()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {case.name: pool.submit(run_case, case, kit, cell_paths) for case in chosen}
    results = {name: job.result() for name, job in jobs.items()}
    for name, (verdict, reason, figures, decisions, seconds) in results.items():
        shown = " ".join(f"{key}={number(value)}" for key, value in figures.items())
        print(f"{name}: {verdict}" + (f" ({reason})" if reason else "") + f" {shown} ngspice {seconds:.0f} s")
    if args.only:
        return 0 if all(result[0] == "meets" for result in results.values()) else 1
    total = sum(result[4] for result in results.values() if math.isfinite(result[4]))
    unmet = write_record(results, total, revision)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")
    listed = pending_keys()
    for case in unmet:
        if pending_key(case) not in listed:
            print(f"strobe_training.py: {pending_key(case)} is unmet and has no row in signoff/pending",
                  file=sys.stderr)
    return 1 if unmet else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
