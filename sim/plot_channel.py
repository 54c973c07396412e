#!/usr/bin/env python3
"""Plot the victim loss and the coupling of interposer_4mm, and run the far-end crosstalk bench."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from channel import decks, sparams

ROOT = Path(__file__).resolve().parents[1]
F_STEP = 10e6
POINTS = 500
F_LOSS = 800e6
BUDGET = 0.12
T_STOP = 4e-9
T_STEP = 1e-12


def sweep(channel, workdir):
    sparams.run_ngspice(decks.ac_deck(channel, F_STEP, POINTS, "channel_ac.out"), workdir, "channel_ac")
    f, v = sparams.read_ac(Path(workdir) / "channel_ac.out", F_STEP * POINTS, POINTS)
    victim = sparams.two_port(f, (v["v(fw_a2)"], v["v(fw_b2)"]), (v["v(rv_a2)"], v["v(rv_b2)"]))
    near = 2 * v["v(ag_a2)"]
    far = 2 * v["v(ag_b2)"]
    return f, victim, near, far


def crosstalk(channel, workdir):
    deck = decks.crosstalk_deck(channel, T_STOP, T_STEP, "channel_xtalk.out")
    sparams.run_ngspice(deck, workdir, "channel_xtalk")
    t, v = sparams.read_tran(Path(workdir) / "channel_xtalk.out", T_STOP)
    return t, v


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channel", type=Path, default=decks.DEFAULT_CHANNEL)
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "work" / "channel")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "plots" / "channel_loss.png")
    args = parser.parse_args(argv)

    f, victim, near, far = sweep(args.channel, args.workdir)
    s21 = victim.s[:, 1, 0]
    index = int(np.argmin(np.abs(f - F_LOSS)))
    phase_delay = -np.unwrap(np.angle(s21))[index] / (2 * math.pi * f[index])
    figures = {
        "loss_800M_dB": -sparams.transfer_db(victim, F_LOSS),
        "loss_5G_dB": -sparams.transfer_db(victim, 5e9),
        "return_loss_800M_dB": -sparams.transfer_db(victim, F_LOSS, 0, 0),
        "next_800M_dB": 20 * math.log10(abs(near[index])),
        "fext_800M_dB": 20 * math.log10(abs(far[index])),
        "phase_delay_800M_ps": phase_delay * 1e12,
    }

    t, v = crosstalk(args.channel, args.workdir)
    rise_peak, rise_time = sparams.peak(t, v["v(b2)"], 0, 2.2e-9)
    fall_peak, fall_time = sparams.peak(t, v["v(b2)"], 2.2e-9, T_STOP)
    near_peak, _ = sparams.peak(t, v["v(a2)"])
    figures.update({
        "xtalk_far_rise_V": rise_peak,
        "xtalk_far_rise_at_ps": rise_time * 1e12,
        "xtalk_far_fall_V": fall_peak,
        "xtalk_far_fall_at_ps": fall_time * 1e12,
        "xtalk_near_V": near_peak,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.2), dpi=100)
    top.plot(f / 1e9, 20 * np.log10(np.abs(s21)), label="victim S21")
    top.set_ylim(-3, 0)
    top.set_ylabel("S21 (dB)")
    top.set_title("interposer_4mm, ngspice ac, 50 ohm ports")
    bottom.plot(f / 1e9, 20 * np.log10(np.abs(near)), label="NEXT from line 1")
    bottom.plot(f / 1e9, 20 * np.log10(np.abs(far)), label="FEXT from line 1")
    bottom.set_ylim(-80, -20)
    bottom.set_ylabel("coupling (dB)")
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(0, f[-1] / 1e9)
    for axis in (top, bottom):
        axis.axvline(F_LOSS / 1e9, color="0.6", linestyle=":", linewidth=1)
        axis.grid(True, linewidth=0.5, alpha=0.5)
        axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    args.plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.plot)
    plt.close(figure)

    worst = max(abs(rise_peak), abs(fall_peak))
    if not worst <= BUDGET:
        print(f"far-end crosstalk {worst:.4g} V exceeds {BUDGET} V", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
