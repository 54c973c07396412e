"""Training trace at each corner: python3 -m sim.plot_training MODEL_RUN LABEL OUT.png

MODEL_RUN holds the model bench's folders tt, ss and ff, each with the DLL curve (dll_curve.log) and the
detector's figures (command.log) that the model trained on. The logic is trained again here on the same
inputs, and its clock count must equal the one the model printed.
"""

import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from model import dll, training
from sim.spice_run import SimulationError, parse_figures, require

CORNERS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}


def corner_trace(folder, work):
    curve = dll.read_curve((folder / "dll_curve.log").read_text())
    log = folder / "command.log"
    figures = require(parse_figures(log.read_text()), ("pd_offset_ps", "rj_fs", "train_clocks"), log)
    trace = work / f"{folder.name}_trace.txt"
    result = training.train(curve, work, figures["pd_offset_ps"], figures["rj_fs"] * 1e-3,
                            name=f"{folder.name}_train", trace=trace)
    if result["train_clocks"] != figures["train_clocks"]:
        raise SimulationError(f"{folder.name}: training took {result['train_clocks']} clocks here and "
                              f"{figures['train_clocks']:g} in {log}")
    return training.read_trace(trace, result["train_clocks"]), result


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    run, label, out = Path(argv[1]), argv[2], Path(argv[3])

    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    with tempfile.TemporaryDirectory() as work:
        for corner, colour in CORNERS.items():
            rows, result = corner_trace(run / corner, Path(work))
            clocks = [row[0] for row in rows]
            axes.step(clocks, [row[2] for row in rows], where="post", color=colour, lw=1.2,
                      label=f"{corner} code2, held {result['dll_code2']} after {result['train_clocks']} clocks")
            axes.step(clocks, [row[1] for row in rows], where="post", color=colour, lw=0.8, ls="--")
            axes.plot(result["train_clocks"], result["dll_code2"], "o", color=colour, ms=4)
    axes.set_xlabel("word clock (100 MHz) from the end of reset")
    axes.set_ylabel("DLL code (code1 dashed)")
    axes.set_title(f"training from reset, {label}", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
