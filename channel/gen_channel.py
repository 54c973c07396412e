#!/usr/bin/env python3
"""Generate the coupled model of the 4 mm interposer trace (interposer_4mm)."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import scipy.optimize
import scipy.sparse
import scipy.sparse.linalg

EPS0 = 8.8541878128e-12
MU0 = 4e-7 * math.pi
Z_REF = 50.0

SUBCKT = "interposer_4mm"
PORTS = ("a1", "a2", "a3", "b1", "b2", "b3", "ref")
DEFAULT_OUTPUT = Path(__file__).resolve().parent / "interposer_4mm.spice"

# cross-section (SI units)
LENGTH = 4e-3
WIDTH = 3.0e-6
SPACING = 6.0e-6
HEIGHT = 2.0e-6
COVER = 3.0e-6
PLANE = 2.0e-6
RHO_CU = 2.0e-8
EPS_R = 3.3
TAN_DELTA = 0.006
F_DIELECTRIC = 1e9

# fit targets
F_LOSS = 800e6
LOSS_DB = 2.0
THICKNESS_RANGE = (0.3e-6, 4.0e-6)

# lumped ends around a lossless line per conductor
# the lumped series part keeps twice the neighbour mutual inductance, so its coupling stays at 0.5
LUMPED_MUTUALS = 2.0
# breakpoint control of the ngspice T element
TLINE_REL = 10
SKIN_POLES = (3e8, 2e9, 1.2e10, 7e10)
DEBYE_POLES = (1e8, 1e9, 1e10, 1e11)
SKIN_BAND = (1e6, 5e10)
DIELECTRIC_BAND = (3e7, 5e10)

# field solver mesh
MESH_STEP = 0.1e-6
MESH_GROWTH = 1.2
MESH_MARGIN = 6e-6
DOMAIN_SIDE = 80e-6
DOMAIN_TOP = 80e-6


def graded_axis(breaks, step, low, high, growth=MESH_GROWTH):
    """Uniform cells of about `step` between `breaks`, growing geometrically out to `low` and `high`."""
    core = [breaks[0]]
    for start, stop in zip(breaks[:-1], breaks[1:]):
        count = max(2, math.ceil((stop - start) / step - 1e-9))
        core.extend(np.linspace(start, stop, count + 1)[1:])
    core = np.array(core)

    def grow(edge, limit, direction):
        points, h, x = [], step, edge
        while abs(limit - x) > 1e-15:
            h *= growth
            remaining = abs(limit - x)
            if remaining < 1.5 * h:
                h = remaining
            x = x + direction * h
            points.append(x)
        return points

    left = grow(core[0], low, -1)[::-1] if low < core[0] else []
    right = grow(core[-1], high, +1) if high > core[-1] else []
    return np.concatenate([left, core, right])


def solve_capacitance(x, y, eps_cell, conductors, ground):
    """Maxwell capacitance matrix (F/m) of conductor node masks over a grounded node mask.

    Finite-volume Laplace on a rectilinear grid: eps_cell has shape (len(x)-1, len(y)-1), masks
    have shape (len(x), len(y)). Open boundaries are zero-flux.
    """
    nx, ny = len(x), len(y)
    dx, dy = np.diff(x), np.diff(y)
    if eps_cell.shape != (nx - 1, ny - 1):
        raise ValueError("eps_cell shape does not match the grid")
    index = np.arange(nx * ny).reshape(nx, ny)

    # horizontal edges (i,j)-(i+1,j)
    padded = np.zeros((nx - 1, ny + 1))
    padded[:, 1:-1] = eps_cell * dy[None, :]
    weight_h = 0.5 * (padded[:, :-1] + padded[:, 1:]) / dx[:, None]

    # vertical edges (i,j)-(i,j+1)
    padded = np.zeros((nx + 1, ny - 1))
    padded[1:-1, :] = eps_cell * dx[:, None]
    weight_v = 0.5 * (padded[:-1, :] + padded[1:, :]) / dy[None, :]

    rows = np.concatenate([index[:-1, :].ravel(), index[:, :-1].ravel()])
    cols = np.concatenate([index[1:, :].ravel(), index[:, 1:].ravel()])
    weights = np.concatenate([weight_h.ravel(), weight_v.ravel()])
    adjacency = scipy.sparse.coo_matrix((weights, (rows, cols)), shape=(nx * ny, nx * ny)).tocsr()
    adjacency = adjacency + adjacency.T
    laplacian = (scipy.sparse.diags(np.asarray(adjacency.sum(axis=1)).ravel()) - adjacency).tocsr()

    fixed = ground.ravel().copy()
    for mask in conductors:
        if np.any(fixed & mask.ravel()):
            raise ValueError("conductor masks overlap")
        fixed |= mask.ravel()
    free = ~fixed
    solver = scipy.sparse.linalg.splu(laplacian[free][:, free].tocsc())
    coupling = laplacian[free][:, fixed]

    count = len(conductors)
    matrix = np.zeros((count, count))
    for j, mask in enumerate(conductors):
        potential = np.zeros(nx * ny)
        potential[mask.ravel()] = 1.0
        potential[free] = solver.solve(-coupling @ potential[fixed])
        flux = laplacian @ potential
        for i, other in enumerate(conductors):
            matrix[i, j] = flux[other.ravel()].sum()
    return EPS0 * 0.5 * (matrix + matrix.T)


def line_edges(width=WIDTH, spacing=SPACING):
    pitch = width + spacing
    return [(k * pitch - width / 2, k * pitch + width / 2) for k in (-1, 0, 1)]


def field_solve(thickness, width=WIDTH, spacing=SPACING, height=HEIGHT, cover=COVER, eps_r=EPS_R):
    """Per-metre C (with dielectric) and external L of the three lines over the ground plane."""
    edges = line_edges(width, spacing)
    x_breaks = [edges[0][0] - MESH_MARGIN] + [v for pair in edges for v in pair] + [edges[-1][1] + MESH_MARGIN]
    y_breaks = [0.0, height, height + thickness, height + thickness + cover]
    x = graded_axis(x_breaks, MESH_STEP, -DOMAIN_SIDE, DOMAIN_SIDE)
    y = graded_axis(y_breaks, MESH_STEP, 0.0, DOMAIN_TOP)

    tolerance = 1e-12
    inside_y = (y >= height - tolerance) & (y <= height + thickness + tolerance)
    conductors = []
    for left, right in edges:
        inside_x = (x >= left - tolerance) & (x <= right + tolerance)
        conductors.append(inside_x[:, None] & inside_y[None, :])
    ground = np.zeros((len(x), len(y)), dtype=bool)
    ground[:, 0] = True

    y_mid = 0.5 * (y[:-1] + y[1:])
    dielectric = np.where(y_mid < height + thickness + cover, eps_r, 1.0)
    eps_cell = np.broadcast_to(dielectric[None, :], (len(x) - 1, len(y) - 1)).copy()
    capacitance = solve_capacitance(x, y, eps_cell, conductors, ground)
    vacuum = solve_capacitance(x, y, np.ones_like(eps_cell), conductors, ground)
    inductance = MU0 * EPS0 * np.linalg.inv(vacuum)

    # the section is mirror symmetric about line 2, so drop the mesh's rounding asymmetry
    flip = np.eye(3)[::-1]
    capacitance = 0.5 * (capacitance + flip @ capacitance @ flip)
    inductance = 0.5 * (inductance + flip @ inductance @ flip)
    return capacitance, inductance


def conductor_impedance(f, thickness, width=WIDTH, height=HEIGHT, plane=PLANE, rho=RHO_CU):
    """Internal series impedance per metre of one line, with its share of the plane return."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)

    def slab(r_dc, skin_width):
        # sqrt(1 + j w/wc) holds r_dc at low frequency and tends to Rs(1+j)/skin_width
        omega_c = r_dc**2 * skin_width**2 / (MU0 * rho)
        return r_dc * np.sqrt(1 + 1j * omega / omega_c)

    strip_dc = rho / (width * thickness)
    # image current under a thin line spreads over an effective width of 2*pi*height
    return_width = 2 * np.pi * height
    plane_dc = rho / (plane * return_width)
    z = slab(strip_dc, 2 * (width + thickness)) + slab(plane_dc, return_width)
    return z, strip_dc + plane_dc


def fit_skin(thickness, poles=SKIN_POLES, band=SKIN_BAND):
    """R-L branch values per metre: Z = Rdc + jwL0 + sum Rk || Lk."""
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), 200)
    target, r_dc = conductor_impedance(f, thickness)
    s = 2j * np.pi * f
    pole_omega = 2 * np.pi * np.asarray(poles)
    basis = np.column_stack([s] + [s / (s + w) for w in pole_omega])
    weight = 1 / np.abs(target)
    residual = (target - r_dc) * weight
    a = np.vstack([(basis * weight[:, None]).real, (basis * weight[:, None]).imag])
    b = np.concatenate([residual.real, residual.imag])
    solution, _ = scipy.optimize.nnls(a, b)
    l_inf = solution[0]
    branch_r = solution[1:]
    branch_l = branch_r / pole_omega
    return {"r_dc": r_dc, "l_inf": l_inf, "branch_r": branch_r, "branch_l": branch_l}


def skin_impedance(f, skin):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = skin["r_dc"] + s * skin["l_inf"]
    for r, l in zip(skin["branch_r"], skin["branch_l"]):
        if r > 0:
            z = z + r * s * l / (r + s * l)
    return z


def fit_debye(poles=DEBYE_POLES, band=DIELECTRIC_BAND, eps_r=EPS_R, tan_delta=TAN_DELTA, f_ref=F_DIELECTRIC):
    """Debye terms holding tan delta near constant over the band, with eps' = eps_r at f_ref."""
    f = np.logspace(math.log10(band[0]), math.log10(band[1]), 200)
    ratio = f[:, None] / np.asarray(poles)[None, :]
    imag_basis = ratio / (1 + ratio**2)
    delta, _ = scipy.optimize.nnls(imag_basis, np.full(len(f), eps_r * tan_delta))
    ref_ratio = f_ref / np.asarray(poles)
    eps_inf = eps_r - float(np.sum(delta / (1 + ref_ratio**2)))
    if eps_inf <= 0:
        raise ValueError("dielectric fit gives a non-positive eps_inf")
    return {"eps_inf": eps_inf, "delta": delta, "poles": np.asarray(poles, dtype=float), "eps_r": eps_r}


def permittivity(f, debye):
    f = np.asarray(f, dtype=float)
    eps = np.full(f.shape, debye["eps_inf"], dtype=complex)
    for delta, pole in zip(debye["delta"], debye["poles"]):
        eps = eps + delta / (1 + 1j * f / pole)
    return eps


def build_model(thickness):
    capacitance, inductance = field_solve(thickness)
    return {
        "thickness": thickness,
        "capacitance": capacitance,
        "inductance": inductance,
        "skin": fit_skin(thickness),
        "debye": fit_debye(),
    }


def per_length(model, f):
    """Series impedance and shunt admittance matrices per metre, shape (F, 3, 3)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    omega = 2 * np.pi * f
    z_int = skin_impedance(f, model["skin"])
    series = 1j * omega[:, None, None] * model["inductance"][None] + z_int[:, None, None] * np.eye(3)[None]
    scale = permittivity(f, model["debye"]) / model["debye"]["eps_r"]
    shunt = 1j * omega[:, None, None] * model["capacitance"][None] * scale[:, None, None]
    return series, shunt


def split(model):
    """Lossless line per conductor (L, C per metre) and what stays lumped at its ends.

    The line takes the self inductance less LUMPED_MUTUALS times the neighbour mutual, and
    the ground capacitance at eps_inf. The lumped ends keep the rest: the skin impedance,
    the coupled inductance, the mutual capacitances and every Debye branch.
    """
    inductance = model["inductance"]
    line_l = np.diag(inductance) - LUMPED_MUTUALS * inductance[0, 1]
    lumped_l = inductance - np.diag(line_l)
    debye = model["debye"]
    line_c = model["capacitance"].sum(axis=1) * debye["eps_inf"] / debye["eps_r"]
    return line_l, line_c, lumped_l


def tline(model, length=LENGTH):
    line_l, line_c, _ = split(model)
    return np.sqrt(line_l / line_c), length * np.sqrt(line_l * line_c)


def channel_abcd(model, f, length=LENGTH):
    """Shunt half, series half, lossless lines, series half, shunt half, as in the netlist."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    omega = 2 * np.pi * f
    _, line_c, lumped_l = split(model)
    z0, delay = tline(model, length)
    z_int = skin_impedance(f, model["skin"])
    series = (1j * omega[:, None, None] * lumped_l[None] + z_int[:, None, None] * np.eye(3)[None]) * length / 2
    scale = permittivity(f, model["debye"]) / model["debye"]["eps_r"]
    shunt = 1j * omega[:, None, None] * (model["capacitance"][None] * scale[:, None, None]
                                         - np.diag(line_c)[None]) * length / 2
    eye = np.broadcast_to(np.eye(3), series.shape)
    zero = np.zeros_like(series)
    theta = omega[:, None] * delay[None, :]
    cos = np.eye(3)[None] * np.cos(theta)[:, None, :]
    sin = np.eye(3)[None] * np.sin(theta)[:, None, :]
    line = np.block([[cos, 1j * z0[None, None, :] * sin], [1j * sin / z0[None, None, :], cos]])
    shunt_half = np.block([[eye, zero], [shunt, eye]])
    series_half = np.block([[eye, series], [zero, eye]])
    return shunt_half @ series_half @ line @ series_half @ shunt_half


def channel_sparams(model, f, length=LENGTH, z_ref=Z_REF):
    """Six-port S matrix of the channel, ports ordered a1 a2 a3 b1 b2 b3."""
    abcd = channel_abcd(model, f, length)
    a, b = abcd[:, :3, :3], abcd[:, :3, 3:]
    c, d = abcd[:, 3:, :3], abcd[:, 3:, 3:]
    c_inv = np.linalg.inv(c)
    z = np.block([[a @ c_inv, a @ c_inv @ d - b], [c_inv, c_inv @ d]])
    eye = np.eye(6)
    return (z - z_ref * eye) @ np.linalg.inv(z + z_ref * eye)


def victim_loss_db(model, f=F_LOSS):
    s = channel_sparams(model, [f])
    return -20 * math.log10(abs(s[0, 4, 1]))


def fit_thickness():
    def error(thickness):
        return victim_loss_db(build_model(thickness)) - LOSS_DB

    thickness = scipy.optimize.brentq(error, *THICKNESS_RANGE, xtol=1e-10, rtol=1e-9)
    return build_model(thickness)


def fmt(value):
    return f"{value:.5e}"


def netlist(model, length=LENGTH):
    half = length / 2
    skin = model["skin"]
    debye = model["debye"]
    cap = model["capacitance"]
    _, _, lumped_l = split(model)
    z0, delay = tline(model, length)
    l_series = [(lumped_l[i, i] + skin["l_inf"]) * half for i in range(3)]
    branches = [(r * half, l * half) for r, l in zip(skin["branch_r"], skin["branch_l"]) if r > 0]

    lines = [
        "* generated by channel/gen_channel.py, not edited by hand",
        "* 4 mm coupled interposer trace, victim line 2",
        f".subckt {SUBCKT} {' '.join(PORTS)}",
    ]

    # series halves: a -> m at the near end, n -> b at the far end
    for end, (start_name, stop_name) in (("a", ("a", "m")), ("b", ("n", "b"))):
        lines.append(f"* series half, {'near' if end == 'a' else 'far'} end")
        for i in (1, 2, 3):
            chain = [f"{start_name}{i}", f"s{i}{end}_0", f"s{i}{end}_1"]
            chain += [f"s{i}{end}_{m + 2}" for m in range(len(branches))]
            chain[-1] = f"{stop_name}{i}"
            lines.append(f"rdc{i}{end} {chain[0]} {chain[1]} {fmt(skin['r_dc'] * half)}")
            lines.append(f"l{i}{end} {chain[1]} {chain[2]} {fmt(l_series[i - 1])}")
            for m, (r, l) in enumerate(branches):
                lines.append(f"rsk{i}{end}_{m} {chain[m + 2]} {chain[m + 3]} {fmt(r)}")
                lines.append(f"lsk{i}{end}_{m} {chain[m + 2]} {chain[m + 3]} {fmt(l)}")
        for i, j in ((1, 2), (2, 3), (1, 3)):
            coupling = lumped_l[i - 1, j - 1] * half / math.sqrt(l_series[i - 1] * l_series[j - 1])
            lines.append(f"k{i}{j}{end} l{i}{end} l{j}{end} {fmt(coupling)}")

    lines.append("* lossless lines")
    for i in (1, 2, 3):
        lines.append(f"t{i} m{i} ref n{i} ref z0={fmt(z0[i - 1])} td={fmt(delay[i - 1])} rel={TLINE_REL}")

    # shunt halves: mutual capacitances at eps_inf and every Debye branch
    for end in ("a", "b"):
        lines.append(f"* shunt half, {'near' if end == 'a' else 'far'} end")
        pairs = [(i, None) for i in (1, 2, 3)] + [(1, 2), (2, 3), (1, 3)]
        for i, j in pairs:
            if j is None:
                value = cap[i - 1].sum()
                plus, minus, name = f"{end}{i}", "ref", f"{i}{end}"
            else:
                value = -cap[i - 1, j - 1]
                plus, minus, name = f"{end}{i}", f"{end}{j}", f"{i}{j}{end}"
            value *= half / debye["eps_r"]
            if j is not None:
                lines.append(f"c{name} {plus} {minus} {fmt(value * debye['eps_inf'])}")
            for m, (delta, pole) in enumerate(zip(debye["delta"], debye["poles"])):
                if delta <= 0:
                    continue
                c_branch = value * delta
                r_branch = 1 / (2 * math.pi * pole * c_branch)
                inner = f"d{name}_{m}"
                lines.append(f"cd{name}_{m} {plus} {inner} {fmt(c_branch)}")
                lines.append(f"rd{name}_{m} {inner} {minus} {fmt(r_branch)}")

    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n"


def summary(model):
    f = np.array([1e6, F_LOSS, 5e9])
    series, shunt = per_length(model, f)
    s = channel_sparams(model, [F_LOSS])
    z0, delay = tline(model)
    c_victim = model["capacitance"][1, 1]
    l_victim = model["inductance"][1, 1]
    rows = [
        ("thickness_um", model["thickness"] * 1e6),
        ("loss_800M_dB", -20 * math.log10(abs(s[0, 4, 1]))),
        ("z0_victim_ohm", math.sqrt(l_victim / c_victim)),
        ("delay_ps", LENGTH * math.sqrt(l_victim * c_victim) * 1e12),
        ("r_dc_ohm", model["skin"]["r_dc"] * LENGTH),
        ("tline_z0_ohm", z0[1]),
        ("tline_delay_ps", delay[1] * 1e12),
    ]
    for label, index in (("1M", 0), ("800M", 1), ("5G", 2)):
        omega = 2 * math.pi * f[index]
        rows.append((f"r_{label}_ohm_per_mm", series[index, 1, 1].real * 1e-3))
        rows.append((f"l_{label}_nH_per_mm", series[index, 1, 1].imag / omega * 1e6))
        rows.append((f"g_{label}_uS_per_mm", shunt[index].sum(axis=1)[1].real * 1e3))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-o", "--output", type=Path, default=DEFAULT_OUTPUT)
    parser.add_argument("-q", "--quiet", action="store_true")
    args = parser.parse_args(argv)

    model = fit_thickness()
    args.output.write_text(netlist(model))
    if not args.quiet:
        for name, value in summary(model):
            print(f"{name} = {value:.6g}")
        np.set_printoptions(precision=4)
        print("c_pf_per_mm =", (model["capacitance"] * 1e9).tolist())
        print("l_nh_per_mm =", (model["inductance"] * 1e6).tolist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
