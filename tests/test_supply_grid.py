import pytest

from sim import supply_grid
from sim.spice_run import SimulationError

KIT = {"m1": 0.124, "m2": 0.124, "m3": 0.046, "m4": 0.046, "v1": 4.5, "v2": 3.41, "v3": 3.41}


def track(length=82400, width=300, cuts=1, contact_at=None):
    """A metal2 track with its pin at the left end and one device contact through via1 at the right."""
    end = length if contact_at is None else contact_at
    via_cuts = [(end - 300 + 75 + 200 * k, 75, end - 300 + 225 + 200 * k, 225) for k in range(cuts)]
    right = max(box[2] for box in via_cuts) + 75
    metals = {"m1": [(end - 300, 0, right, 300)], "m2": [(0, 0, max(length, right), width)], "m3": [], "m4": []}
    return supply_grid.NetGeometry("vss", metals, {"v1": via_cuts}, [(end - 250, 50, end - 50, 250)],
                                   [("m2", 25, 150)])


def test_long_track_is_its_squares_and_one_cut():
    ohm = supply_grid.resistances(track(), KIT)[0]
    # pin pixel to the cut's centre is 82.2 um of a 0.3 um track
    expected = 0.124 * 82.2 / 0.3 + 4.5
    assert ohm == pytest.approx(expected, rel=0.03)


def test_wider_track_and_more_cuts_lower_the_resistance():
    narrow = supply_grid.resistances(track(), KIT)[0]
    wide = supply_grid.resistances(track(width=600), KIT)[0]
    assert wide - 4.5 == pytest.approx((narrow - 4.5) / 2, rel=0.05)
    two = supply_grid.resistances(track(cuts=2), KIT)[0]
    assert narrow - two == pytest.approx(4.5 / 2, abs=0.6)


def test_nearer_contact_is_lower():
    far, near = (supply_grid.resistances(track(contact_at=at), KIT)[0] for at in (82400, 20000))
    assert near < far
    assert far - near == pytest.approx(0.124 * 62.4 / 0.3, rel=0.03)


def test_strap_in_metal3_shares_the_current():
    net = track()
    net.metals["m3"] = [(40000, -1000, 42000, 1000)]
    net.cuts["v2"] = [(40900, 50, 41100, 250)]
    net.pins = [("m3", 41000, -800)]
    ohm = supply_grid.resistances(net, KIT)[0]
    # half the track, one via2 and the via1; the strap itself is a few milliohm
    assert ohm == pytest.approx(0.124 * 41.2 / 0.3 + 3.41 + 4.5, rel=0.05)


def test_two_pins_are_one_node():
    net = track(contact_at=41200)
    net.metals["m2"] = [(0, 0, 82400, 300)]
    one = supply_grid.resistances(net, KIT)[0]
    net.pins = [("m2", 25, 150), ("m2", 82375, 150)]
    both = supply_grid.resistances(net, KIT)[0]
    assert both - 4.5 == pytest.approx((one - 4.5) / 2, rel=0.05)


def test_no_pin_fails():
    net = track()
    net.pins = []
    with pytest.raises(SimulationError, match="no pin"):
        supply_grid.resistances(net, KIT)


def test_pin_off_its_metal_fails():
    net = track()
    net.pins = [("m3", 25, 150)]
    with pytest.raises(SimulationError, match="off its m3"):
        supply_grid.resistances(net, KIT)


def test_contact_that_reaches_no_pin_fails():
    net = track()
    net.cuts["v1"] = []
    with pytest.raises(SimulationError, match="does not reach a pin"):
        supply_grid.resistances(net, KIT)


def test_contact_without_metal1_fails():
    net = track()
    net.contacts = [(5000, 50, 5200, 250)]
    with pytest.raises(SimulationError, match="no metal1"):
        supply_grid.resistances(net, KIT)


def kit_text(**changes):
    names = dict(supply_grid.KIT_NAMES)
    values = {"m1": "0.124+corner_factor*0.019", "m2": "0.124+corner_factor*0.0", "m3": "0.046+corner_factor*0.0",
              "m4": "0.046+corner_factor*0.0", "v1": "4.5+corner_factor*7.35", "v2": "3.41+corner_factor*0.0",
              "v3": "3.41+corner_factor*0.0"}
    values.update(changes)
    return "".join(f".param {names[key]} = {{{value}}} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.05,1)\n"
                   for key, value in values.items() if value is not None)


def test_kit_values_include_the_corner_step(tmp_path):
    path = tmp_path / "parameters_res_high.spice"
    path.write_text(kit_text())
    values = supply_grid.kit_resistances(path)
    assert values["m1"] == pytest.approx(0.143)
    assert values["v1"] == pytest.approx(11.85)
    assert values["m3"] == pytest.approx(0.046)


def test_kit_file_without_a_value_fails(tmp_path):
    path = tmp_path / "parameters_res_nom.spice"
    path.write_text(kit_text(v2=None))
    with pytest.raises(SimulationError, match="sw_rcvia2"):
        supply_grid.kit_resistances(path)


def test_garbled_kit_value_fails(tmp_path):
    path = tmp_path / "parameters_res_nom.spice"
    path.write_text(kit_text(m2="abc+corner_factor*0.0"))
    with pytest.raises(SimulationError, match="m2_rs"):
        supply_grid.kit_resistances(path)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing kit file"):
        supply_grid.kit_resistances(tmp_path / "none.spice")


PORTS = {"ph0": (-38600, 63420), "ck0_o": (-26500, 63420), "ph90": (-600, 63420), "ck90_o": (-12700, 63420),
         "d_p": (-20000, 18470)}


@pytest.mark.parametrize("x, y, group", [
    (-35000, 40000, "phase buffers"), (-28000, 40000, "samplers"), (-14000, 40000, "samplers"),
    (-3000, 40000, "phase buffers"), (-35000, 20000, "data paths"),
])
def test_contacts_are_grouped_by_place(x, y, group):
    assert supply_grid.group_of((x - 85, y - 85, x + 85, y + 85), PORTS, 26000) == group


def test_grouping_without_ports_fails():
    with pytest.raises(SimulationError, match="ph and ck_o"):
        supply_grid.group_of((0, 40000, 170, 40170), {"d_p": (0, 0)}, 26000)


@pytest.mark.parametrize("ohms", [(12.0, 17.0, 9.0, 4.0), (17.0, 12.0, 4.0, 9.0)])
def test_worst_contact_of_each_group_in_either_order(monkeypatch, ohms):
    net = supply_grid.NetGeometry("vss", {}, {}, [(k * 1000, 0, k * 1000 + 170, 170) for k in range(4)], [],
                                  ["samplers", "samplers", "phase buffers", "phase buffers"])
    monkeypatch.setattr(supply_grid, "resistances", lambda geometry, values: list(ohms))
    found = supply_grid.worst(net, KIT)
    assert found["samplers"][0] == 17.0
    assert found["phase buffers"][0] == 9.0
    assert found["samplers"][1] == pytest.approx(ohms.index(17.0) + 0.085)
    assert found["samplers"][3] == 12.0
    assert found["phase buffers"][3] == 4.0


def test_ties_are_left_out(monkeypatch):
    net = supply_grid.NetGeometry("vdd", {}, {}, [(0, 0, 170, 170), (1000, 0, 1170, 170)], [],
                                  [None, "samplers"])
    monkeypatch.setattr(supply_grid, "resistances", lambda geometry, values: [30.0, 5.0])
    assert supply_grid.worst(net, KIT) == {"samplers": (5.0, 1.085, 0.085, 5.0)}


def small_layout(path, with_pin=True):
    """A 82.4 um metal2 track fed from a metal3 strap at its left end, with one device at its right end."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bank")
    device = layout.create_cell("sky130_fd_pr__nfet_01v8_TEST")

    def box(cell, pair, x1, y1, x2, y2):
        cell.shapes(layout.layer(*pair)).insert(db.Box(x1, y1, x2, y2))

    def label(text, x, y):
        top.shapes(layout.layer(70, 5)).insert(db.Text(text, db.Trans(x, y)))

    box(device, (68, 20), 0, 0, 300, 300)
    box(device, (67, 44), 65, 65, 235, 235)
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(82000, 1000)))
    box(top, (68, 44), 82075, 1075, 82225, 1225)
    box(top, (69, 20), 0, 1000, 82400, 1300)
    box(top, (69, 44), 75, 1075, 275, 1275)
    box(top, (70, 20), 0, 1000, 300, 2000)
    if with_pin:
        label("vss", 150, 1800)
    box(top, (70, 20), 0, -5000, 300, -4700)
    label("d_p", 150, -4850)
    box(top, (70, 20), 1000, 5000, 1300, 5300)
    label("ph0", 1150, 5150)
    box(top, (70, 20), 80000, 5000, 80300, 5300)
    label("ck0_o", 80150, 5150)
    layout.write(str(path))
    return path


def test_layout_net_is_read_and_solved(tmp_path):
    (net,) = supply_grid.read_layout(small_layout(tmp_path / "bank.gds"), names=("vss",))
    assert net.pins == [("m3", 150, 1800)]
    assert net.groups == ["samplers"]
    found = supply_grid.worst(net, KIT)
    # strap to via2, the track to the device's via1
    expected = 3.41 + 0.124 * (82150 - 175) / 300 + 4.5
    assert found["samplers"][0] == pytest.approx(expected, rel=0.03)


def test_layout_without_the_pin_label_fails(tmp_path):
    with pytest.raises(SimulationError, match="no net or pin vss"):
        supply_grid.read_layout(small_layout(tmp_path / "bank.gds", with_pin=False), names=("vss",))


def test_missing_layout_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing layout"):
        supply_grid.read_layout(tmp_path / "none.gds")


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "bank.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(SimulationError, match="can't be read"):
        supply_grid.read_layout(path)
