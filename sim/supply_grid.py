"""Resistance of the drawn bank's supply nets from its pins to the device contacts."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

from sim.spice_run import SimulationError

# sky130 GDS layers as (layer, datatype)
METALS = {"m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20)}
VIAS = {"v1": ((68, 44), "m1", "m2"), "v2": ((69, 44), "m2", "m3"), "v3": ((70, 44), "m3", "m4")}
MCON = (67, 44)
CAPM = (89, 44)
LABELS = ((68, 5), (69, 5), (70, 5), (71, 5))
LABEL_METAL = {68: "m1", 69: "m2", 70: "m3", 71: "m4"}

# names of the kit's resistance parameters, in ohm a square and ohm a cut
KIT_NAMES = {"m1": "sw_sky130_fd_pr__res_generic_m1_rs", "m2": "sw_sky130_fd_pr__res_generic_m2_rs",
             "m3": "sw_sky130_fd_pr__res_generic_m3_rs", "m4": "sw_sky130_fd_pr__res_generic_m4_rs",
             "v1": "sw_rcvia", "v2": "sw_rcvia2", "v3": "sw_rcvia3"}
KIT_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")

# grid pitch in database units (nm); a 0.3 um track is six pixels wide
PIXEL = 50

GROUPS = ("samplers", "phase buffers", "data paths")


@dataclass
class NetGeometry:
    """Boxes (x1, y1, x2, y2) in nm of one net: metal by layer, via cuts by via, contacts on metal1, and pins."""
    name: str
    metals: dict
    cuts: dict
    contacts: list
    pins: list
    groups: list = field(default_factory=list)


def kit_resistances(path):
    """Sheet and via resistances of one passives corner of the kit (continuous/parameters_res_*.spice)."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing kit file: {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = KIT_PARAM.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2)) + float(match.group(3))
    missing = [name for name in KIT_NAMES.values() if name not in found]
    if missing:
        raise SimulationError(f"{path.name}: no value for {', '.join(missing)}")
    values = {key: found[name] for key, name in KIT_NAMES.items()}
    bad = [key for key, value in values.items() if not value > 0]
    if bad:
        raise SimulationError(f"{path.name}: resistance not positive for {', '.join(bad)}")
    return values


def pixels(box, origin, shape):
    """Index ranges of the pixels whose centres lie inside box."""
    x1, y1, x2, y2 = box
    ox, oy = origin
    i1 = max(0, int(np.ceil((x1 - ox) / PIXEL - 0.5)))
    i2 = min(shape[0], int(np.floor((x2 - ox) / PIXEL - 0.5)) + 1)
    j1 = max(0, int(np.ceil((y1 - oy) / PIXEL - 0.5)))
    j2 = min(shape[1], int(np.floor((y2 - oy) / PIXEL - 0.5)) + 1)
    return slice(i1, i2), slice(j1, j2)


def resistances(net, values):
    """Resistance in ohm from the net's pins, taken as one node, to each of its contacts.

    Every metal pixel is joined to its four neighbours by one sheet resistance, and each via cut joins the
    pixels under it on its two metals with the cut's resistance shared among them. A contact's resistance
    is its mean potential with one ampere spread evenly over its metal1 pixels."""
    boxes = [box for items in net.metals.values() for box in items]
    if not boxes:
        raise SimulationError(f"{net.name}: no metal")
    if not net.pins:
        raise SimulationError(f"{net.name}: no pin")
    if not net.contacts:
        raise SimulationError(f"{net.name}: no contact")
    origin = (min(box[0] for box in boxes) - PIXEL, min(box[1] for box in boxes) - PIXEL)
    shape = (int((max(box[2] for box in boxes) - origin[0]) // PIXEL) + 2,
             int((max(box[3] for box in boxes) - origin[1]) // PIXEL) + 2)

    # conductor pixels of each metal
    index = {}
    count = 0
    for layer in METALS:
        mask = np.zeros(shape, dtype=bool)
        for box in net.metals.get(layer, []):
            mask[pixels(box, origin, shape)] = True
        numbers = np.full(shape, -1, dtype=np.int64)
        numbers[mask] = np.arange(count, count + int(mask.sum()))
        count += int(mask.sum())
        index[layer] = numbers

    rows, cols, conductance = [], [], []

    def join(first, second, value):
        rows.append(first)
        cols.append(second)
        conductance.append(np.broadcast_to(value, first.shape).astype(float))

    # sheets
    for layer, numbers in index.items():
        sheet = 1.0 / values[layer]
        for left, right in ((numbers[:-1, :], numbers[1:, :]), (numbers[:, :-1], numbers[:, 1:])):
            both = (left >= 0) & (right >= 0)
            join(left[both], right[both], sheet)

    # via cuts
    for via, (_, lower, upper) in VIAS.items():
        for box in net.cuts.get(via, []):
            area = pixels(box, origin, shape)
            below, above = index[lower][area].ravel(), index[upper][area].ravel()
            both = (below >= 0) & (above >= 0)
            if not both.any():
                continue
            join(below[both], above[both], 1.0 / (values[via] * int(both.sum())))

    first = np.concatenate(rows) if rows else np.zeros(0, dtype=np.int64)
    second = np.concatenate(cols) if cols else np.zeros(0, dtype=np.int64)
    weight = np.concatenate(conductance) if conductance else np.zeros(0)

    # pins and contacts on the grid
    grounded = set()
    for layer, x, y in net.pins:
        i = int((x - origin[0]) // PIXEL)
        j = int((y - origin[1]) // PIXEL)
        node = index[layer][i, j] if 0 <= i < shape[0] and 0 <= j < shape[1] else -1
        if node < 0:
            raise SimulationError(f"{net.name}: pin at ({x / 1000:g}, {y / 1000:g}) um is off its {layer}")
        grounded.add(int(node))
    taps = []
    for box in net.contacts:
        nodes = index["m1"][pixels(box, origin, shape)].ravel()
        nodes = nodes[nodes >= 0]
        if nodes.size == 0:
            raise SimulationError(f"{net.name}: contact at ({box[0] / 1000:g}, {box[1] / 1000:g}) um "
                                  "has no metal1 over it")
        taps.append(nodes)

    # every contact must reach a pin through the drawn metal
    adjacency = coo_matrix((np.ones_like(weight), (first, second)), shape=(count, count))
    _, component = connected_components(adjacency, directed=False)
    reached = {int(component[node]) for node in grounded}
    for box, nodes in zip(net.contacts, taps):
        if int(component[nodes[0]]) not in reached:
            raise SimulationError(f"{net.name}: contact at ({box[0] / 1000:g}, {box[1] / 1000:g}) um "
                                  "does not reach a pin")

    # nodal matrix with the pins removed
    keep = np.isin(component, list(reached))
    keep[list(grounded)] = False
    position = np.full(count, -1, dtype=np.int64)
    position[keep] = np.arange(int(keep.sum()))
    size = int(keep.sum())
    diagonal = np.zeros(count)
    np.add.at(diagonal, first, weight)
    np.add.at(diagonal, second, weight)
    inner = (position[first] >= 0) & (position[second] >= 0)
    a, b, g = position[first[inner]], position[second[inner]], weight[inner]
    entries = (np.concatenate([a, b, position[keep]]), np.concatenate([b, a, position[keep]]),
               np.concatenate([-g, -g, diagonal[keep]]))
    matrix = coo_matrix((entries[2], (entries[0], entries[1])), shape=(size, size)).tocsc()
    solver = splu(matrix)

    result = np.zeros(len(taps))
    chunk = 64
    for start in range(0, len(taps), chunk):
        group = taps[start:start + chunk]
        rhs = np.zeros((size, len(group)))
        for column, nodes in enumerate(group):
            inside = position[nodes]
            inside = inside[inside >= 0]
            if inside.size:
                rhs[inside, column] = 1.0 / nodes.size
        potential = solver.solve(rhs)
        for column, nodes in enumerate(group):
            inside = position[nodes]
            values_at = np.where(inside >= 0, potential[np.maximum(inside, 0), column], 0.0)
            result[start + column] = float(values_at.mean())
    return result


def group_of(contact, ports, split_y):
    """Group of one contact: data paths below split_y, else the nearer in x of its slice's ph or ck output."""
    x = (contact[0] + contact[2]) / 2
    y = (contact[1] + contact[3]) / 2
    if y < split_y:
        return "data paths"
    phases = [px for name, (px, _) in ports.items() if re.fullmatch(r"ph\d+", name)]
    outputs = [px for name, (px, _) in ports.items() if re.fullmatch(r"ck\d+_o", name)]
    if not phases or not outputs:
        raise SimulationError("the ph and ck_o ports are needed to group the contacts")
    to_phase = min(abs(x - px) for px in phases)
    to_output = min(abs(x - px) for px in outputs)
    return "phase buffers" if to_phase < to_output else "samplers"


def worst(net, values):
    """{group: (largest ohm, x um, y um, smallest ohm)}, the first three of the contact farthest from the pins."""
    if len(net.groups) != len(net.contacts):
        raise SimulationError(f"{net.name}: {len(net.contacts)} contacts but {len(net.groups)} groups")
    found = {}
    for ohm, box, group in zip(resistances(net, values), net.contacts, net.groups):
        if group is None:
            continue
        ohm = float(ohm)
        if group not in found:
            found[group] = (ohm, (box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000, ohm)
        elif ohm > found[group][0]:
            found[group] = (ohm, (box[0] + box[2]) / 2000, (box[1] + box[3]) / 2000, found[group][3])
        else:
            found[group] = found[group][:3] + (min(ohm, found[group][3]),)
    return found


def read_layout(gds, names=("vdd", "vss")):
    """NetGeometry of each supply net of the drawn bank, with its device contacts grouped."""
    import klayout.db as db

    gds = Path(gds)
    if not gds.is_file():
        raise SimulationError(f"missing layout: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SimulationError(f"{gds.name} can't be read: {error}") from error
    if len(layout.top_cells()) != 1:
        raise SimulationError(f"{gds.name} has {len(layout.top_cells())} top cells")
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def make(pair, name):
        return extractor.make_layer(layout.layer(*pair), name)

    layers = {"mcon": make(MCON, "mcon")}
    layers.update({name: make(pair, name) for name, pair in METALS.items()})
    for name, (pair, _, _) in VIAS.items():
        layers[name] = make(pair, name)
    # via3 cuts on a MIM's top plate belong to the capacitor's other terminal
    capm = make(CAPM, "capm")
    layers["v3"] = layers["v3"] - capm
    extractor.register(layers["v3"], "v3_wiring")
    texts = {}
    for pair in LABELS:
        metal = LABEL_METAL[pair[0]]
        texts[metal] = extractor.make_text_layer(layout.layer(*pair), f"{metal}_label")
    for region in layers.values():
        extractor.connect(region)
    extractor.connect(layers["mcon"], layers["m1"])
    for via, (_, lower, upper) in VIAS.items():
        extractor.connect(layers[lower], layers[via])
        extractor.connect(layers[via], layers[upper])
    for metal, text in texts.items():
        extractor.connect(layers[metal], text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)

    ports = {}
    pins = {}
    for pair in LABELS:
        for shape in top.each_shape(layout.layer(*pair)):
            if shape.is_text():
                ports.setdefault(shape.text.string, (shape.text.x, shape.text.y))
                pins.setdefault(shape.text.string, []).append((LABEL_METAL[pair[0]], shape.text.x,
                                                               shape.text.y))

    def boxes(net, region):
        shapes = extractor.shapes_of_net(net, region, True).merged()
        found = []
        for polygon in shapes.each():
            for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = part.bbox()
                found.append((box.left, box.bottom, box.right, box.top))
        return found

    def extent(names_found, low):
        ys = []
        for name in names_found:
            net = circuit.net_by_name(name)
            if net is None:
                raise SimulationError(f"{gds.name}: no net {name}")
            for metal in METALS:
                ys += [box[1] if low else box[3] for box in boxes(net, layers[metal])]
        if not ys:
            raise SimulationError(f"{gds.name}: no metal on {', '.join(names_found)}")
        return min(ys) if low else max(ys)

    # the slices begin halfway between the top of the data wiring and the bottom of the phase wiring
    data_top = extent([name for name in ports if name in ("d_p", "d_n")] or ["d_p"], low=False)
    phase_bottom = extent([name for name in ports if re.fullmatch(r"ph\d+", name)] or ["ph0"], low=True)
    if phase_bottom <= data_top:
        raise SimulationError(f"{gds.name}: the phase wiring does not lie above the data wiring")
    split_y = (data_top + phase_bottom) / 2

    devices = []
    for instance in top.each_inst():
        if re.match(r"sky130_fd_pr__[np]fet", instance.cell.name):
            box = instance.bbox()
            devices.append((box.left, box.bottom, box.right, box.top))

    nets = []
    for name in names:
        net = circuit.net_by_name(name)
        if net is None or name not in pins:
            raise SimulationError(f"{gds.name}: no net or pin {name}")
        geometry = NetGeometry(name, {metal: boxes(net, layers[metal]) for metal in METALS},
                               {via: boxes(net, layers[via]) for via in VIAS},
                               boxes(net, layers["mcon"]), pins[name])
        for contact in geometry.contacts:
            x = (contact[0] + contact[2]) / 2
            y = (contact[1] + contact[3]) / 2
            inside = any(left <= x <= right and bottom <= y <= top_edge
                         for left, bottom, right, top_edge in devices)
            # ties carry no device current and are left out of every group
            geometry.groups.append(group_of(contact, ports, split_y) if inside else None)
        nets.append(geometry)
    return nets
