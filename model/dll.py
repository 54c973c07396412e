"""Delay curve of the two dll_stage instances, read from the dll_curve bench."""

import math
import sys

import numpy as np

CODES = 32
LINE_TAG = "dll_curve"


class CurveError(ValueError):
    pass


def read_curve(text):
    """Rising and falling delays (ps) of both stages, shape (32, 4): stage1 rise, stage1 fall, stage2 rise, stage2 fall."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != LINE_TAG:
            continue
        if len(words) != 6:
            raise CurveError(f"garbled curve line: {line.strip()!r}")
        try:
            code = int(words[1])
            delays = [float(word) for word in words[2:]]
        except ValueError:
            raise CurveError(f"garbled curve line: {line.strip()!r}") from None
        if not 0 <= code < CODES:
            raise CurveError(f"code out of range: {line.strip()!r}")
        if code in rows:
            raise CurveError(f"code {code} printed twice")
        if not all(math.isfinite(delay) and delay > 0 for delay in delays):
            raise CurveError(f"delay not positive and finite: {line.strip()!r}")
        rows[code] = delays
    missing = [code for code in range(CODES) if code not in rows]
    if missing:
        raise CurveError(f"curve has no line for codes {missing}")
    return np.array([rows[code] for code in range(CODES)])


def stage_delays(curve):
    """Mean of rising and falling delay, shape (32, 2): stage 1, stage 2."""
    curve = np.asarray(curve, dtype=float)
    if curve.shape != (CODES, 4) or not np.all(np.isfinite(curve)):
        raise CurveError(f"curve must be 32 finite rows of 4 delays, got shape {curve.shape}")
    return np.column_stack([(curve[:, 0] + curve[:, 1]) / 2, (curve[:, 2] + curve[:, 3]) / 2])


def write_table(curve, path):
    delays = stage_delays(curve)
    with open(path, "w") as table:
        table.write("# code stage1_ps stage2_ps\n")
        for code, (first, second) in enumerate(delays):
            table.write(f"{code} {first:.2f} {second:.2f}\n")


def figures(curve):
    delays = stage_delays(curve)
    steps = np.diff(delays, axis=0)
    return {
        "dll_min_ps": float(delays[0].max()),
        "dll_max_ps": float(delays[-1].min()),
        "dll_step_ps": float(steps.max()),
        "dll_nonmonotonic": int(np.count_nonzero(steps <= 0)),
    }


def lock_code(curve, half_period_ps=625.0):
    """First code at which stage 1 plus stage 2 reaches the half period, or None."""
    total = stage_delays(curve).sum(axis=1)
    late = np.flatnonzero(total >= half_period_ps)
    return int(late[0]) if late.size else None


def held_code(curve, half_period_ps=625.0):
    """Code that dll_lock holds: of the two codes about the half period, the nearer one (the upper on a tie)."""
    late = lock_code(curve, half_period_ps)
    if late is None or late == 0:
        return late
    total = stage_delays(curve).sum(axis=1)
    if half_period_ps - total[late - 1] < total[late] - half_period_ps:
        return late - 1
    return late


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m model.dll BENCH_LOG TABLE")
    with open(argv[1]) as log:
        curve = read_curve(log.read())
    write_table(curve, argv[2])
    for name, value in figures(curve).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
