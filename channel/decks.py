"""ngspice decks that exercise the interposer_4mm subcircuit."""

from pathlib import Path

SUBCKT = "interposer_4mm"
PORTS = ("a1", "a2", "a3", "b1", "b2", "b3")
DEFAULT_CHANNEL = Path(__file__).resolve().parent / "interposer_4mm.spice"

# port terminations in the S-parameter decks
Z_REF = 50.0

# crosstalk bench, slow corner swing and driver impedance
SWING = 1.71
DRIVER = 48.0
EDGE = 80e-12
PAD = 200e-15


def instance(prefix, driven, source):
    """One channel copy with every port behind Z_REF, and `source` behind the driven port."""
    lines = [f"x{prefix} {' '.join(f'{prefix}_{p}' for p in PORTS)} 0 {SUBCKT}"]
    for port in PORTS:
        far = f"{prefix}_s" if port == driven else "0"
        lines.append(f"rt{prefix}_{port} {prefix}_{port} {far} {Z_REF:g}")
    lines.append(f"v{prefix} {prefix}_s 0 {source}")
    return lines


def ac_deck(channel, f_step, points, output):
    """Victim driven from each end, and aggressor 1 driven at the near end."""
    lines = ["interposer_4mm s-parameter sweep", f".include {Path(channel).resolve()}"]
    lines += instance("fw", "a2", "dc 0 ac 1")
    lines += instance("rv", "b2", "dc 0 ac 1")
    lines += instance("ag", "a1", "dc 0 ac 1")
    vectors = " ".join(f"v({p}_{n})" for p in ("fw", "rv", "ag") for n in ("a2", "b2"))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac lin {points} {f_step:.6e} {f_step * points:.6e}",
        f"wrdata {output} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_deck(channel, amplitude, width, rise, start, t_stop, t_step, output):
    """Victim pulse from Z_REF into Z_REF, aggressors terminated."""
    t1 = start + rise
    t2 = start + width
    t3 = t2 + rise
    pwl = f"pwl(0 0 {start:.6e} 0 {t1:.6e} {amplitude:g} {t2:.6e} {amplitude:g} {t3:.6e} 0)"
    lines = ["interposer_4mm pulse response", f".include {Path(channel).resolve()}"]
    lines += instance("pl", "a2", pwl)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {t_step:.6e} {t_stop:.6e} 0 {t_step:.6e}",
        f"wrdata {output} v(pl_b2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crosstalk_deck(channel, t_stop, t_step, output, swing=SWING, edge=EDGE, rise_at=0.2e-9, fall_at=2.2e-9):
    """Both aggressors switch together, the victim is held low, every line ends open at the far pad."""
    pwl = (f"pwl(0 0 {rise_at:.6e} 0 {rise_at + edge:.6e} {swing:g} "
           f"{fall_at:.6e} {swing:g} {fall_at + edge:.6e} 0)")
    lines = [
        "interposer_4mm far-end crosstalk",
        f".include {Path(channel).resolve()}",
        "xch a1 a2 a3 b1 b2 b3 0 interposer_4mm",
        f"vagg agg 0 {pwl}",
        f"rs1 agg a1 {DRIVER:g}",
        f"rs3 agg a3 {DRIVER:g}",
        f"rs2 a2 0 {DRIVER:g}",
    ]
    for port in PORTS:
        lines.append(f"cpad_{port} {port} 0 {PAD:.3e}")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {t_step:.6e} {t_stop:.6e} 0 {t_step:.6e}",
        f"wrdata {output} v(b2) v(a2) v(b1) v(a1)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
