#!/usr/bin/env python3
"""Place of tx_clkdiv's ck200 and ld edges among the ck800 edges, from the tx_clkdiv bench."""

import os
import sys
from pathlib import Path

import numpy as np

from model import measure
from model.measure import MeasurementError

WAVES = "tx_clkdiv_waves.txt"
NAMES = ("v(ck)", "v(rst_n)", "v(ck200)", "v(ld)", "v(vdd)", "v(q_e)", "v(q_o)")
WORDS = {"e": [f"v(de{i})" for i in range(4)], "o": [f"v(do{i})" for i in range(4)]}

# the divider's contract: output edges after ck800 edge 4m + r
EXPECTED = {"ck200_rise": 1, "ck200_fall": 3, "ld_rise": 3, "ld_fall": 4}


def falling_crossings(time, value, level):
    return measure.rising_crossings(time, -np.asarray(value, dtype=float), -level)


def edge_after(ck_rises, instants, period):
    """Number k of the ck800 rising edge that each instant follows, and the delay from it.

    ck_rises holds the rising ck800 crossings after the release, edge 1 first. An instant
    more than one period after its edge, or before edge 1, has no edge and is an error.
    """
    ck_rises = np.asarray(ck_rises, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if ck_rises.size < 2:
        raise MeasurementError("fewer than two ck800 edges after the release")
    index = np.searchsorted(ck_rises, instants, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError("an output moved before ck800 edge 1")
    delay = instants - ck_rises[index]
    if np.any(delay >= period):
        raise MeasurementError("an output edge is more than a period after its ck800 edge")
    return index + 1, delay


def residue(edges, name):
    """r of edges that all sit at 4m + r (r from 1 to 4)."""
    edges = np.asarray(edges)
    if edges.size == 0:
        raise MeasurementError(f"no {name} edge after the release")
    found = set(((edges - 1) % 4 + 1).tolist())
    if len(found) != 1:
        raise MeasurementError(f"{name} edges follow ck800 edges {edges.tolist()}, not one place in four")
    return found.pop()


def phase(time, ck, rst_n, ck200, ld, level, period):
    """Edge places and delays of ck200 and ld against ck800 after the release of rst_n."""
    releases = measure.rising_crossings(time, rst_n, level)
    if releases.size != 1:
        raise MeasurementError(f"{releases.size} rising crossings of rst_n where one release was due")
    release = releases[0]
    ck_rises = measure.rising_crossings(time, ck, level)
    ck_rises = ck_rises[ck_rises > release]

    waves = {"ck200_rise": measure.rising_crossings(time, ck200, level),
             "ck200_fall": falling_crossings(time, ck200, level),
             "ld_rise": measure.rising_crossings(time, ld, level),
             "ld_fall": falling_crossings(time, ld, level)}
    figures = {}
    edges = {}
    for name, instants in waves.items():
        if np.any(instants < release):
            raise MeasurementError(f"{name} before the release of rst_n")
        # an edge still moving at the end of the run is left out
        instants = instants[instants < ck_rises[-1]]
        edges[name], delay = edge_after(ck_rises, instants, period)
        figures[f"{name}_edge"] = residue(edges[name], name)
        figures[f"ck_to_{name}_ps"] = float(np.mean(delay)) * 1e12
        figures[f"ck_to_{name}_spread_ps"] = float(np.ptp(delay)) * 1e12

    first = edges["ck200_rise"][0]
    later = edges["ld_rise"][edges["ld_rise"] > first]
    if later.size == 0:
        raise MeasurementError("no ld rising edge after the first ck200 rising edge")
    figures["ck200_to_ld_edges"] = int(later[0] - first)
    rises = waves["ck200_rise"][waves["ck200_rise"] < ck_rises[-1]]
    ld_rises = waves["ld_rise"][waves["ld_rise"] < ck_rises[-1]]
    pairs = [(t, ld_rises[ld_rises > t][0]) for t in rises if np.any(ld_rises > t)]
    figures["ck200_to_ld_ps"] = float(np.mean([b - a for a, b in pairs])) * 1e12
    figures["ck200_periods"] = len(pairs)
    return figures


def serial_errors(time, clock_edges, loads, q, word, level, period):
    """Bits of a tx_ser4 output that differ from its word, read half a period after each edge.

    clock_edges are the register's own rising clock edges, numbered from 1, and loads the
    numbers of the edges where ld was due. After load edge L, q carries word[j] from edge L + j.
    Returns the errors and the number of bits read.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    if len(word) != 4:
        raise MeasurementError("a tx_ser4 word has four bits")
    errors, bits = 0, 0
    for load in loads:
        for j, bit in enumerate(word):
            number = load + j
            if number > clock_edges.size:
                continue
            at = clock_edges[number - 1] + period / 2
            if at > time[-1]:
                continue
            errors += int((np.interp(at, time, q) > level) != bool(bit))
            bits += 1
    if bits == 0:
        raise MeasurementError("no tx_ser4 bit was read")
    return errors, bits


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        wave = measure.read_wrdata(folder / WAVES, NAMES)
        level = float(np.median(wave["v(vdd)"])) / 2
        time = wave["time"]
        period = float(np.median(np.diff(measure.rising_crossings(time, wave["v(ck)"], level))))
        figures = phase(time, wave["v(ck)"], wave["v(rst_n)"], wave["v(ck200)"], wave["v(ld)"], level, period)
        words = measure.read_wrdata(folder / WAVES, WORDS["e"] + WORDS["o"])
        release = measure.rising_crossings(time, wave["v(rst_n)"], level)[0]
        rises = measure.rising_crossings(time, wave["v(ck)"], level)
        rises = rises[rises > release]
        falls = falling_crossings(time, wave["v(ck)"], level)
        falls = falls[falls > rises[0]]
        count = int(rises.size)
        errors, bits = 0, 0
        # do loads at ck rising edge 4m+4, de at the ck falling edge after 4m+3
        for side, edges, first in (("o", rises, 4), ("e", falls, 3)):
            word = [int(words[name][0] > level) for name in WORDS[side]]
            wrong, read = serial_errors(time, edges, range(first, count + 1, 4), wave[f"v(q_{side})"], word,
                                        level, period)
            errors += wrong
            bits += read
        figures["ser_bit_errors"] = errors
        figures["ser_bits"] = bits
    except (MeasurementError, ValueError) as error:
        print(f"divider.py: {error}", file=sys.stderr)
        return 1
    wrong = sum(figures[f"{name}_edge"] != place for name, place in EXPECTED.items())
    figures["phase_errors"] = wrong
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
