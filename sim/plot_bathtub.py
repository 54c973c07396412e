"""Estimated error rate across the bit at each corner: python3 -m sim.plot_bathtub MODEL_RUN LABEL OUT.png

MODEL_RUN holds the model bench's folders tt, ss and ff, each with its command.log.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import budget
from sim.spice_run import parse_figures, require

CORNERS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
FLOOR = 1e-18


def corner_sides(log):
    names = [f"{side}_{term}_ps" for side in ("late", "early") for term in budget.TERMS]
    figures = require(parse_figures(Path(log).read_text()), names, log)
    late = {term: figures[f"late_{term}_ps"] for term in budget.TERMS}
    early = {term: figures[f"early_{term}_ps"] for term in budget.TERMS}
    return late, early


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    run, label, out = Path(argv[1]), argv[2], Path(argv[3])
    positions = np.linspace(0.0, budget.UI_PS, 1251)

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner, colour in CORNERS.items():
        late, early = corner_sides(run / corner / "command.log")
        rates = np.maximum(budget.bathtub(late, early, positions), FLOOR)
        axes.semilogy(positions, rates, color=colour, lw=1.2,
                      label=f"{corner}: late {budget.total(late):.1f} ps, early {budget.total(early):.1f} ps")

    # sample A at steps of -7/16, 0 and +7/16 UI
    for position in (budget.STEP_ROOM_PS, budget.UI_PS / 2, budget.UI_PS - budget.STEP_ROOM_PS):
        axes.axvline(position, color="grey", lw=0.6, ls=":")
    axes.axhline(1e-12, color="grey", lw=0.6, ls="--")
    axes.set_ylim(FLOOR, 1.0)
    axes.set_xlim(0.0, budget.UI_PS)
    axes.set_xlabel("sample position after the bit's mean starting crossing (ps)")
    axes.set_ylabel("estimated error rate")
    axes.set_title(f"timing bathtub, {label}", fontsize=9)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
