#!/usr/bin/env python3
"""Far-pad eye of a lane run: python3 -m sim.plot_eye RUN_DIR CORNER VDD LABEL OUT.png"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import measure
from sim import slice as lane


def main(argv):
    if len(argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    run_dir, corner, vdd, label, out = Path(argv[1]), argv[2], float(argv[3]), argv[4], Path(argv[5])
    pad = measure.read_wrdata(run_dir / "lane_pad.txt", ["v(dq_far)"])
    starts, bits = lane.Timeline().data_bits()
    time, value = pad["time"], pad["v(dq_far)"]
    height, width, _ = measure.eye(time, value, starts, bits, lane.UI, vdd / 2, lane.EYE_LATENCY)

    # centre of the open region at vdd/2
    phases = np.arange(0.0, lane.EYE_LATENCY + lane.UI, 1e-12)
    folded = np.interp(starts[:, None] + phases[None, :], time, value)
    correct = np.all((folded > vdd / 2) == (bits[:, None] == 1), axis=0)
    runs = np.flatnonzero(np.diff(np.concatenate(([0], correct.astype(int), [0]))))
    first, last = max(zip(runs[::2], runs[1::2]), key=lambda run: run[1] - run[0])
    phase = phases[(first + last - 1) // 2]

    # fold two UI around the best phase
    span = np.linspace(-lane.UI, lane.UI, 201)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for start in starts:
        axes.plot(span * 1e12, np.interp(start + phase + span, time, value), color="tab:blue", lw=0.4, alpha=0.5)
    axes.axhline(vdd / 2, color="grey", lw=0.6, ls="--")
    axes.set_xlabel("time from the eye centre (ps)")
    axes.set_ylabel("far DQ pad (V)")
    axes.set_title(f"far-pad eye, {corner}, {bits.size} bits: {height:.2f} V, {width:.2f} UI\n{label}",
                   fontsize=9)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
