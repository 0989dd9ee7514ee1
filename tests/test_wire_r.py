"""Wire resistance at the npn13G2 terminals"""

import tomllib
from collections import Counter

import klayout.db as db
import numpy as np
import pytest

from tupcml import ROOT
from tupcml.checks import em, wire_r
from tupcml.checks.layout import CheckError

CASES = ROOT / "tests" / "cases"
DBU = 0.001

# The kit's figures, written here rather than taken from the check, so that a wrong figure in the check shows
# up against the hand calculation. SG13G2 Process Specification, Rev. 1.2: section 2.13 for the typical sheet
# resistances and section 2.14 for the typical via resistance.
METAL1_OHM = 0.110
METAL_OHM = 0.088
VIA_OHM = 9.0


def load_case(name):
    data = tomllib.loads((CASES / name).read_text())
    metals = {}
    for rect in data["rect"]:
        metals.setdefault(rect["layer"], db.Region()).insert(db.DBox(*rect["box"]).to_itype(DBU))
    mesh = em.Mesh(metals, {}, DBU, wire_r.LIMITS)
    root = wire_r.Port("root", *data["root"]["at"], data["root"]["layer"])
    terminals = {terminal["name"]: (terminal["layer"], [tuple(terminal["box"])]) for terminal in data["terminal"]}
    return data, mesh, root, terminals


def test_kit_figures():
    assert wire_r.SHEET_OHM == {"Metal1": METAL1_OHM, "Metal2": METAL_OHM, "Metal3": METAL_OHM,
                                "Metal4": METAL_OHM, "Metal5": METAL_OHM}
    assert wire_r.VIA_OHM == VIA_OHM


# Drawn feeds

def feed(name):
    data, mesh, root, terminals = load_case(name)
    network = wire_r.network(mesh, "feed", root, terminals)
    ohm = network.between(["emitter"], ["collector"])
    hand = METAL_OHM * data["expect"]["gap_um"] / 2.0
    print(f"{name}: {ohm:.4f} ohm between the straps, {hand:.4f} ohm by hand; to the root "
          f"{network.between(['emitter'], ['root']):.4f} and {network.between(['collector'], ['root']):.4f} ohm")
    assert ohm == pytest.approx(hand, rel=0.01)
    return network


# A 2 um Metal3 run has 10 squares in 20 um. The root halfway sees half of the feed on either side, and the
# same spreading into its point contact in both lengths.
def test_feed_twice_as_long_doubles():
    short, long = feed("wire_r_feed.toml"), feed("wire_r_feed_double.toml")
    ratio = long.between(["emitter"], ["collector"]) / short.between(["emitter"], ["collector"])
    print(f"ratio {ratio:.4f}")
    assert ratio == pytest.approx(2.0, rel=0.01)
    spreading = []
    for network in (short, long):
        half = network.between(["emitter"], ["collector"]) / 2
        for terminal in ("emitter", "collector"):
            spreading.append(network.between([terminal], ["root"]) - half)
    print(f"spreading into the root: {', '.join(f'{ohm:.4f}' for ohm in spreading)} ohm")
    assert 0 < spreading[0] < 0.05
    assert spreading == pytest.approx([spreading[0]] * 4, abs=1e-3)


@pytest.mark.parametrize("name", ["wire_r_terminal_off_metal.toml", "wire_r_root_off_metal.toml"])
def test_terminal_or_root_off_metal_fails(name):
    data, mesh, root, terminals = load_case(name)
    with pytest.raises(CheckError, match=data["expect"]["error"]) as caught:
        wire_r.network(mesh, "feed", root, terminals)
    print(f"{name}: {caught.value}")


# The output stage's feed

@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    from tupcml.layout import driver_output
    from tupcml.record import load

    path = tmp_path_factory.mktemp("wire_r") / "driver_output.gds"
    driver_output.build(load(ROOT / "designs" / "cml_driver.json")).write(path)
    print(f"drew {path}")
    return wire_r.Drawn(path, "driver_output")


def via_arrays(drawn, key):
    """(via, cuts, bbox in um) of every array of a net, as em.Mesh groups them."""
    _, cuts = em.net_shapes(drawn.nets, key)
    reach = round(em.ARRAY_REACH_UM / drawn.dbu)
    found = []
    for via, region in cuts.items():
        for group in region.sized(reach).merged().each():
            members = region.interacting(db.Region(group))
            found.append((via, members.count(), tuple(wire_r.layout_check.box_um(members.bbox(), drawn.dbu))))
    return sorted(found)


# The feed from the emitter of the cascode on OUTN to the collectors of its two switches, as drawn: Via2 under
# the cascode's emitter strap, a Metal3 neck and bar across to a Metal4 bar that runs down beside the switch pair,
# a lower Metal3 bar back to two Metal2 risers, and Via1 down to each switch's collector strap.
FEED_ARRAYS = [
    ("Via1", 57, (24.665, 110.485, 33.495, 111.635)),
    ("Via1", 57, (40.765, 128.565, 49.595, 129.715)),
    ("Via2", 105, (40.625, 151.65, 57.135, 152.8)),
    ("Via2", 120, (29.445, 120.62, 32.995, 127.53)),
    ("Via2", 120, (45.545, 120.62, 49.095, 127.53)),
    ("Via3", 225, (72.05, 116.645, 78.96, 123.555)),
    ("Via3", 225, (72.05, 140.77, 78.96, 147.68)),
]


def tapped(length, height, feed_x, left, right):
    """Squares of a strap of the given height fed at feed_x and tapped evenly from left to right. The current
    splits in proportion to the length on either side, and each side counts a third of its length."""
    first, second = feed_x - left, right - feed_x
    share = first / (first + second)
    return (share ** 2 * first + (1 - share) ** 2 * second) / (3 * height)


def hand_feed():
    """The feed's resistance in ohm by hand. Each via array is taken as tapping its current evenly along its
    length, so a metal runs a third of the array's length into it, and the L corner under the neck counts 0.56
    squares in place of the 1 square that the centre lines give it."""
    corner = 1 - 0.56
    trunk = (VIA_OHM / 105
             # Metal3 neck, 9.5 um wide, from a third of the 1.15 um array down 3.75 um to the bar
             + METAL_OHM * (1.15 / 3 + 3.75) / 9.5
             # Metal3 bar, 7.35 um tall: the corner under the neck, the run to the Via3 array, a third of it
             + METAL_OHM * (3.675 / 9.5 + (72.05 - 48.88) / 7.35 - corner + 6.91 / 3 / 7.35)
             + VIA_OHM / 225
             # Metal4 bar, 7.35 um wide, between the two Via3 arrays
             + METAL_OHM * (6.91 / 3 + (140.77 - 123.555) + 6.91 / 3) / 7.35
             + VIA_OHM / 225
             # lower Metal3 bar, 7.35 um tall, to the near riser's Via2 array
             + METAL_OHM * (6.91 / 3 + (72.05 - 49.095)) / 7.35)
    strap = METAL_OHM * tapped(8.83, 1.58, 47.32, 40.765, 49.595) + VIA_OHM / 57
    near = (METAL_OHM * (3.55 / 3) / 7.35 + VIA_OHM / 120
            # Metal2 riser, 3.68 um wide, up to the collector strap and on to the Via1 row
            + METAL_OHM * (6.91 / 3 + (128.35 - 127.53) + (129.14 - 128.35)) / 3.68 + strap)
    far = (METAL_OHM * ((49.095 - 32.995) + 3.55 / 3) / 7.35 + VIA_OHM / 120
           + METAL_OHM * (6.91 / 3 + (120.62 - 111.85) + (111.85 - 111.06)) / 3.68 + strap)
    return trunk + near * far / (near + far)


def test_output_feed_against_hand_calculation(stage):
    (cascode,) = [t for t in stage.transistors if stage.label(t.nets[0]) == "OUTN"]
    key = cascode.nets[2]
    switches = sorted((t for t in stage.transistors if t.nets[0] == key), key=lambda t: t.pins["c"][1][0][1])
    assert len(switches) == 2
    # the cascode's own emitter fingers hold 8 Via1 cuts each and lie behind its terminal
    arrays = [array for array in via_arrays(stage, key) if array[1] > 8]
    for array in arrays:
        print(f"feed: {array[1]} {array[0]} cuts over {array[2]} um")
    assert arrays == FEED_ARRAYS, "the feed is drawn differently from the hand calculation; redo it"

    # The root is left open, so its place doesn't change the feed; Magic's is used.
    root = wire_r.Port("emitter49x", 41.48, 152.23, "Metal1")
    terminals = {"emitter": cascode.pins["e"], "far": switches[0].pins["c"], "near": switches[1].pins["c"]}
    network = wire_r.network(stage.mesh(key), "cn", root, terminals)
    ohm = network.between(["emitter"], ["far", "near"])
    hand = hand_feed()
    print(f"feed from {cascode.name} to {switches[0].name} and {switches[1].name}: {ohm:.4f} ohm, "
          f"{hand:.4f} ohm by hand")
    assert ohm == pytest.approx(hand, rel=0.04)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(CheckError, match="not found"):
        wire_r.Drawn(tmp_path / "driver_output.gds", "driver_output")


def test_missing_cell_fails(stage, tmp_path):
    path = tmp_path / "other.gds"
    stage.layout.write(str(path))
    with pytest.raises(CheckError, match="holds no cell nocell"):
        wire_r.Drawn(path, "nocell")


def test_port_on_no_net_fails(stage):
    with pytest.raises(CheckError, match="lies on no net") as caught:
        stage.net_at(wire_r.Port("label9x", -500.0, -500.0, "Metal3"))
    print(caught.value)


# Port records

def test_port_records_read():
    ports, nodes, _ = wire_r.read_ext(CASES / "wire_r_ports.ext")
    assert sorted(ports) == ["emitter49x", "label4x", "label9x"]
    assert ports["label4x"] == wire_r.Port("label4x", 37.13, 150.38, "Metal2")
    assert ports["emitter49x"] == wire_r.Port("emitter49x", 41.48, 152.23, "Metal1")
    assert nodes["emitter49x"] == ports["emitter49x"]
    assert nodes["w_n2553_74746"] == wire_r.Port("w_n2553_74746", -12.765, 373.73, "npn")


@pytest.mark.parametrize("name, error", [
    ("wire_r_ports_garbled.ext", "is not a port record"),
    ("wire_r_nodes_garbled.ext", "is not a node record"),
    ("wire_r_ports_sheet.ext", "resist classes"),
    ("wire_r_no_such.ext", "not found"),
])
def test_bad_port_records_fail(name, error):
    with pytest.raises(CheckError, match=error) as caught:
        wire_r.read_ports(CASES / name)
    print(f"{name}: {caught.value}")


# Roots

class Placed:
    """A drawn cell that holds one switch over (0, 0; 10, 10) um and no metal."""

    transistors = [wire_r.Transistor("npn13G2 #1", 2, ("cp", "INP", "tail"), {}, (0.0, 0.0, 10.0, 10.0))]

    def net_at(self, port):
        raise CheckError(f"{port.text()} lies on no net of the drawn cell")


def test_root_in_a_device_is_its_terminal():
    extracted = wire_r.Extracted.read(CASES / "wire_r_split.spice", "pair")
    assert extracted.roots == {"tail": {"emitter2x"}, "IREF": {"label5x"}, "VSS": {"label6x"}, "DP": {"label7x"},
                               "DN": {"label8x"}}
    inside = {"emitter2x": wire_r.Port("emitter2x", 5.0, 5.0, "npn")}
    assert wire_r.root_of(extracted, "tail", {}, inside, Placed(), "tail") == ("npn13G2 #1", "e")


@pytest.mark.parametrize("records, error", [
    ({}, "net tail has no port or node record emitter2x"),
    ({"emitter2x": wire_r.Port("emitter2x", 15.0, 5.0, "npn")}, "lies in 0 npn13G2 terminals"),
    ({"emitter2x": wire_r.Port("emitter2x", 5.0, 5.0, "pres")}, "lies in 0 npn13G2 terminals"),
    ({"emitter2x": wire_r.Port("emitter2x", 5.0, 5.0, "Metal2")}, "lies on no metal of the net"),
])
def test_misplaced_root_fails(records, error):
    extracted = wire_r.Extracted.read(CASES / "wire_r_split.spice", "pair")
    with pytest.raises(CheckError, match=error) as caught:
        wire_r.root_of(extracted, "tail", {}, records, Placed(), "tail")
    print(caught.value)


# Magic leaves some nets whole, with no sub-node; they are split at every device terminal elsewhere
def test_whole_net_has_no_root_of_sub_nodes():
    extracted = wire_r.Extracted.read(CASES / "wire_r_split.spice", "pair")
    with pytest.raises(CheckError, match="net cp has no extracted wire in the netlist, so Magic left it whole"):
        wire_r.root_of(extracted, "cp", {}, {}, Placed(), "cp")


def test_dummies_stay_on_the_root():
    extracted = wire_r.Extracted.read(CASES / "wire_r_split.spice", "pair")
    assert [instance.name for instance in extracted.dummies] == ["XQD1"]
    assert "XQD1" not in [instance.name for instance in extracted.instances]


# Matching and splitting

LABELS = {name: name for name in ("INP", "INN", "VB", "OUTP", "OUTN", "VSS")}
LABELS.update({"cp": None, "cn": None, "tail": None})


def transistor(name, size, c, b, e):
    return wire_r.Transistor(name, size, (c, b, e), {})


PAIR = [transistor("switch 1", 2, "cp", "INP", "tail"), transistor("switch 2", 2, "cn", "INN", "tail"),
        transistor("cascode 1", 4, "OUTP", "VB", "cp"), transistor("cascode 2", 4, "OUTN", "VB", "cn")]


def test_match_from_labels():
    extracted = wire_r.Extracted.read(CASES / "wire_r_split.spice", "pair")
    chosen, nodes = wire_r.match(PAIR, LABELS, extracted.instances)
    assert {name: instance.name for name, instance in chosen.items()} == {
        "switch 1": "XQ1", "switch 2": "XQ2", "cascode 1": "XQC1", "cascode 2": "XQC2"}
    assert nodes["cp"] == "cp" and nodes["tail"] == "tail"


@pytest.mark.parametrize("devices, error", [
    (PAIR[:3] + [transistor("cascode 2", 5, "OUTN", "VB", "cn")], "fits no npn13g2 line"),
    (PAIR[:3] + [transistor("cascode 2", 3, "OUTN", "VB", "cn")], "don't match the netlist"),
    (PAIR[:3] + [transistor("cascode 2", 4, "OUTN", "INP", "cn")], "fits no npn13g2 line"),
    (PAIR + [transistor("switch 3", 2, "cn", "INN", "tail")], "don't match the netlist"),
    (PAIR[:3], "don't match the netlist"),
])
def test_unmatched_signature_fails(devices, error):
    extracted = wire_r.Extracted.read(CASES / "wire_r_split.spice", "pair")
    with pytest.raises(CheckError, match=error) as caught:
        wire_r.match(devices, LABELS, extracted.instances)
    print(caught.value)


# Without INP and INN labelled, the two halves can be swapped, and the devices are not interchangeable, unless
# the rppd from the labelled DP and DN carry the labels on
def test_unanchored_halves_fail():
    extracted = wire_r.Extracted.read(CASES / "wire_r_split.spice", "pair")
    labels = dict(LABELS, INP=None, INN=None, OUTP=None, OUTN=None, DP="DP", DN="DN")
    with pytest.raises(CheckError, match="fit more than one node"):
        wire_r.match(PAIR, labels, extracted.instances)
    resistors = [("INP", "DP"), ("DN", "INN")]
    assert extracted.links == [("DP", "INP"), ("INN", "DN")]
    chosen, nodes = wire_r.match(PAIR, labels, extracted.instances, resistors=resistors, links=extracted.links)
    assert chosen["switch 1"].name == "XQ1" and nodes["INP"] == "INP" and nodes["cn"] == "cn"

    # a resistor that the netlist lacks leaves the halves open
    with pytest.raises(CheckError, match="fit more than one node"):
        wire_r.match(PAIR, labels, extracted.instances, resistors=resistors, links=extracted.links[:0])


# Magic writes two switches in parallel as one line of their summed nx
def test_parallel_devices_share_a_line():
    text = (CASES / "wire_r_split.spice").read_text().replace("XQ1 cp INP tail VSS npn13g2 nx=2",
                                                              "XQ1 cp INP tail VSS npn13g2 nx=4")
    extracted = wire_r.Extracted(text, "pair", "merged")
    devices = PAIR + [transistor("switch 1b", 2, "cp", "INP", "tail")]
    chosen, _ = wire_r.match(devices, LABELS, extracted.instances)
    assert chosen["switch 1"].name == chosen["switch 1b"].name == "XQ1"
    with pytest.raises(CheckError, match="don't match the netlist"):
        wire_r.match(devices + [transistor("switch 1c", 2, "cp", "INP", "tail")], LABELS, extracted.instances)


def conductance(ohms, count):
    """A conductance matrix from {(first, second): ohm}."""
    matrix = np.zeros((count, count))
    for (first, second), ohm in ohms.items():
        matrix[first, second] -= 1 / ohm
        matrix[second, first] -= 1 / ohm
        matrix[first, first] += 1 / ohm
        matrix[second, second] += 1 / ohm
    return matrix


def test_split_netlist():
    extracted = wire_r.Extracted.read(CASES / "wire_r_split.spice", "pair")
    networks = [
        wire_r.Network("cp", ["root", ("XQ1", "c"), ("XQC1", "e")], conductance({(0, 2): 1.0, (1, 2): 2.0}, 3)),
        wire_r.Network("tail", ["root", ("XQ1", "e"), ("XQ2", "e")],
                       conductance({(0, 1): 0.25, (0, 2): 0.75, (1, 2): 3.0}, 3)),
    ]
    text = wire_r.split(extracted, networks)
    print(text)
    lines = text.splitlines()
    assert lines[0].startswith("* pair, extracted by Magic, npn13G2 pins split")
    assert "XQ1 cp_xq1_c INP tail_xq1_e VSS npn13g2 nx=2" in lines
    assert "XQ2 cn INN tail_xq2_e VSS npn13g2 nx=2" in lines
    assert "XQC1 OUTP VB cp_xqc1_e VSS npn13g2 nx=4" in lines
    assert "XQC2 OUTN VB cn VSS npn13g2 nx=4" in lines
    added = [line for line in lines if line.startswith("Rwire")]
    assert added == ["Rwire1 cp cp_xqc1_e 1", "Rwire2 cp_xq1_c cp_xqc1_e 2", "Rwire3 tail tail_xq1_e 0.25",
                     "Rwire4 tail tail_xq2_e 0.75", "Rwire5 tail_xq1_e tail_xq2_e 3"]
    assert lines.index(added[-1]) + 1 == lines.index(".ends pair")
    original = (CASES / "wire_r_split.spice").read_text().splitlines()
    kept = [line for line in original if not line.startswith(("XQ1 ", "XQ2 ", "XQC1 "))]
    assert [line for line in lines[1:] if not line.startswith("Rwire") and line not in
            ("XQ1 cp_xq1_c INP tail_xq1_e VSS npn13g2 nx=2", "XQ2 cn INN tail_xq2_e VSS npn13g2 nx=2",
             "XQC1 OUTP VB cp_xqc1_e VSS npn13g2 nx=4")] == kept


def test_split_of_a_pin_on_another_net_fails():
    extracted = wire_r.Extracted.read(CASES / "wire_r_split.spice", "pair")
    network = wire_r.Network("cn", ["root", ("XQ1", "c")], conductance({(0, 1): 1.0}, 2))
    with pytest.raises(CheckError, match="XQ1 pin c is on cp, not cn"):
        wire_r.split(extracted, [network])


# Benches

def test_flat_probes():
    assert wire_r.flat_probes("meas tran x min v(xdut.xout.tail) from=1n") == "meas tran x min v(xdut.xout_tail) from=1n"
    assert wire_r.flat_probes("let b = v(xdut.swp)[last]") == "let b = v(xdut.swp)[last]"


def test_vbc_printed_after_the_first_sweep():
    text = (ROOT / "benches" / "dc.sp").read_text()
    probed = wire_r.with_vbc(text, [("xdut.xout.xqc2", "cascode", "xdut.vcas", "outn")]).splitlines()
    first = probed.index("let wire_vbc_0 = v(xdut.vcas)[last] - v(outn)[last]")
    assert probed[first - 1] == "let last = length(v(outp)) - 1"
    assert probed[first - 2].startswith("dc vramp")
    assert probed[first + 1] == "print wire_vbc_0"
    with pytest.raises(CheckError, match="no 'dc' sweep"):
        wire_r.with_vbc(text.replace("dc vramp", "op"), [("q", "cascode", "b", "c")])


# Reduction of the mesh

def test_reduction_is_a_conductance_matrix():
    _, mesh, root, terminals = load_case("wire_r_feed.toml")
    matrix = wire_r.network(mesh, "feed", root, terminals).conductance
    print(matrix)
    assert np.allclose(matrix, matrix.T)
    assert np.allclose(matrix.sum(axis=1), 0, atol=1e-9 * np.abs(matrix).max())
    assert np.all(matrix[~np.eye(3, dtype=bool)] <= 0)


def test_bad_groups_fail():
    _, mesh, _, _ = load_case("wire_r_feed.toml")
    left = em.cells(mesh, "Metal3", (0.0, 0.0, 2.0, 2.0))
    right = em.cells(mesh, "Metal3", (22.0, 0.0, 24.0, 2.0))
    assert len(left) == len(right) == 400
    with pytest.raises(CheckError, match="at least two groups"):
        em.reduce(mesh, [left])
    with pytest.raises(CheckError, match="group 1 holds no node"):
        em.reduce(mesh, [left, []])
    with pytest.raises(CheckError, match="groups 0 and 1 share nodes"):
        em.reduce(mesh, [left, left[:10]])
    assert not len(em.cells(mesh, "Metal2", (0.0, 0.0, 2.0, 2.0)))


def test_groups_on_separate_metal_fail():
    metals = {"Metal3": db.Region([db.DBox(0, 0, 4, 2).to_itype(DBU), db.DBox(6, 0, 10, 2).to_itype(DBU)])}
    mesh = em.Mesh(metals, {}, DBU, wire_r.LIMITS)
    groups = [em.cells(mesh, "Metal3", (0, 0, 1, 2)), em.cells(mesh, "Metal3", (9, 0, 10, 2))]
    with pytest.raises(CheckError, match="2 separate parts"):
        em.reduce(mesh, groups)


def test_terminal_under_the_root_stays_on_it():
    data, mesh, root, terminals = load_case("wire_r_root_on_terminal.toml")
    network = wire_r.network(mesh, "feed", root, terminals)
    assert network.on_root == ("emitter",) and network.names == ["root", "collector"]
    ohm = network.between(["collector"], ["root"])
    print(f"collector to the root on the emitter: {ohm:.4f} ohm")
    assert ohm == pytest.approx(METAL_OHM * data["expect"]["gap_um"] / 2.0, rel=0.01)

    # the emitter's pin keeps the root node in the split netlist
    extracted = wire_r.Extracted.read(CASES / "wire_r_split.spice", "pair")
    tail = wire_r.Network("tail", ["root", ("XQ1", "e")], conductance({(0, 1): 0.5}, 2), (("XQ2", "e"),))
    lines = wire_r.split(extracted, [tail]).splitlines()
    assert "XQ1 cp INP tail_xq1_e VSS npn13g2 nx=2" in lines and "XQ2 cn INN tail VSS npn13g2 nx=2" in lines
    assert [line for line in lines if line.startswith("Rwire")] == ["Rwire1 tail tail_xq1_e 0.5"]


# Nets that Magic left whole

def draw(name, folder):
    """Draw a case of hand-made device cells, metal and labels into a GDS of its own."""
    data = tomllib.loads((CASES / name).read_text())
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(data["cell"])
    cells = {}
    for cell_name, shapes in data["cells"].items():
        cells[cell_name] = layout.create_cell(cell_name)
        for layer, datatype, *box in shapes:
            cells[cell_name].shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for place in data["place"]:
        top.insert(db.DCellInstArray(cells[place["cell"]].cell_index(), db.DTrans(*place["at"])))
    for rect in data["rect"]:
        top.shapes(layout.layer(rect["layer"], 0)).insert(db.DBox(*rect["box"]))
    for label in data["label"]:
        top.shapes(layout.layer(label["layer"], 25)).insert(db.DText(label["text"], *label["at"]))
    path = folder / f"{data['cell']}.gds"
    layout.write(str(path))
    return path


@pytest.fixture(scope="module")
def whole(tmp_path_factory):
    path = draw("wire_r_whole.toml", tmp_path_factory.mktemp("wire_r_whole"))
    print(f"drew {path}")
    return path


def edited(name, folder, *changes):
    """A copy of a case file with each (old, new) replaced once."""
    text = (CASES / name).read_text()
    for old, new in changes:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = folder / name
    path.write_text(text)
    return path


def plan_whole(gds, folder, netlist=(), ext=(), res=()):
    return wire_r.plan("whole", gds=gds, netlist=edited("wire_r_whole.spice", folder, *netlist),
                       ext=edited("wire_r_whole.ext", folder, *ext), res=edited("wire_r_whole.res.ext", folder, *res))


def whole_network(cell):
    (network,) = [network for network in cell.networks if network.whole]
    return network


def test_whole_net_split_at_every_terminal(whole, tmp_path):
    cell = plan_whole(whole, tmp_path)
    network = whole_network(cell)
    assert network.node == "n" and network.where == 'port "a_2000_2200" at (10, 11) um on Metal1'
    assert network.names == ["root", ("X0", "2"), ("X1", "1"), ("XQ1", "c")] and not network.on_root

    # check the 2 um Metal1 strap between full-width contacts by hand
    expect = tomllib.loads((CASES / "wire_r_whole.toml").read_text())["expect"]
    near = network.between([("XQ1", "c")], [("X0", "2")])
    apart = network.between([("X0", "2")], [("X1", "1")])
    hand_near, hand_apart = METAL1_OHM * expect["near_um"] / 2.0, METAL1_OHM * expect["apart_um"] / 2.0
    print(f"collector to the near rppd {near:.4f} ohm, {hand_near:.4f} by hand; between the rppd {apart:.4f} ohm, "
          f"{hand_apart:.4f} by hand")
    assert near == pytest.approx(hand_near, rel=0.01)
    assert apart == pytest.approx(hand_apart, rel=0.01)

    # check that every terminal of n has a node of its own and the capacitor stays on the root
    lines = wire_r.split(cell.extracted, cell.networks).splitlines()
    print("\n".join(lines))
    assert "XQ1 n_xq1_c B_xq1_b E_xq1_e VSS npn13g2 nx=1" in lines
    assert "X0 VCC__label1xt0 n_x0_2 VSS rppd l=2u w=2u b=0" in lines
    assert "X1 n_x1_1 VCC__label1xt1 VSS rppd l=2u w=2u b=0" in lines
    assert "C0 n VSS 2e-15" in lines
    wires = [line.split() for line in lines if line.startswith("Rwire") and " n" in line]
    assert {end for wire in wires for end in wire[1:3]} == {"n", "n_xq1_c", "n_x0_2", "n_x1_1"}


# The two rppd have one signature; the device records of flat.res.ext place them, whatever the order of the lines
@pytest.mark.parametrize("netlist, res, near", [
    ((), (), "X0"),
    ([("X0 VCC__label1xt0 n VSS rppd l=2u w=2u b=0\nX1 n VCC__label1xt1 VSS rppd l=2u w=2u b=0",
       "X1 n VCC__label1xt1 VSS rppd l=2u w=2u b=0\nX0 VCC__label1xt0 n VSS rppd l=2u w=2u b=0")], (), "X0"),
    ((), [('"label1x.t0" 400 0,0 "a_2000_2200#" 400 0,0\ndevice rsubckt rppd 7700 2500 7701 2501  "VSS" '
           '"a_7700_2500#" 0 0 "label1x.t1"',
           '"label1x.t1" 400 0,0 "a_2000_2200#" 400 0,0\ndevice rsubckt rppd 7700 2500 7701 2501  "VSS" '
           '"a_7700_2500#" 0 0 "label1x.t0"')], "X1"),
])
def test_rppd_of_one_signature_placed_by_records(whole, tmp_path, netlist, res, near):
    network = whole_network(plan_whole(whole, tmp_path, netlist=netlist, res=res))
    ends = {"X0": ("X0", "2"), "X1": ("X1", "1")}
    far = "X1" if near == "X0" else "X0"
    first = network.between([("XQ1", "c")], [ends[near]])
    second = network.between([("XQ1", "c")], [ends[far]])
    print(f"{near} {first:.4f} ohm and {far} {second:.4f} ohm from the collector")
    assert first < 1.0 < second


def test_root_in_a_device_is_its_terminal(whole, tmp_path):
    node = 'node "a_2000_2200#" 10 100 2000 2200 m1'
    network = whole_network(plan_whole(whole, tmp_path, ext=[(node, 'node "a_2000_2200#" 10 100 3750 2550 p')]))
    assert network.where == "on X0 pin 2" and network.on_root == (("X0", "2"),)
    assert network.names == ["root", ("X1", "1"), ("XQ1", "c")]


NPN_RECORD = 'device msubckt npn13g2 200 1200 201 1201 w1=180 l1=14 "VSS" "label2x" 0 0 "label3x" 0 2520,388 ' \
             '"a_2000_2200#" 0 0\n'
OTHER_RECORD = NPN_RECORD.replace("200 1200 201 1201", "300 1300 301 1301").replace("a_2000_2200#", "a_9_9#")


@pytest.mark.parametrize("ext, error", [
    ([(NPN_RECORD, "")], "no npn13g2 record of flat.ext lies in an npn13G2 on it"),
    ([("\"a_2000_2200#\" 0 0\n", "\"a_9_9#\" 0 0\n")], "as node a_9_9, which has no port or node record"),
    ([(NPN_RECORD, NPN_RECORD + OTHER_RECORD)], r"records name 2 nodes: a_2000_2200 at the c of npn13G2 #1; a_9_9"),
    ([(NPN_RECORD, OTHER_RECORD + NPN_RECORD)], r"records name 2 nodes: a_2000_2200 at the c of npn13G2 #1; a_9_9"),
    ([("10 100 2000 2200 m1", "10 100 2000 4000 m1")], "the root of net n, lies on no metal of the net"),
    ([("10 100 2000 2200 m1", "10 100 2000 2200 p")], "the root of net n, lies in 0 device terminals"),
])
def test_whole_net_without_a_root_fails(whole, tmp_path, ext, error):
    with pytest.raises(CheckError, match=error) as caught:
        plan_whole(whole, tmp_path, ext=ext)
    print(caught.value)


@pytest.mark.parametrize("netlist, res, error", [
    ([("X1 n VCC__label1xt1 VSS rppd l=2u", "X1 n VCC__label1xt1 VSS rppd l=3u")], (),
     r"the drawn rppd with alike n, alike vcc \(2x2, 2x2 um\) don't match the netlist's \(2x2, 2x3 um\)"),
    ([("C0 n VSS", "X2 n VSS sg13_hv_nmos w=1u l=1u\nC0 n VSS")], (),
     "X2 on net n is a sg13_hv_nmos, which can't be found in the layout"),
    ([("X1 n VCC__label1xt1", "X1 n VSS__label5xt1")], (), r"don't match the netlist's \(2x2 um\)"),
    ([("n VSS rppd l=2u", "n VSS rppd l=3u"), ("VSS rppd l=2u w=2u b=0\nR0", "VSS rppd l=3u w=2u b=0\nR0")], (),
     "rppd #1 on net n fits no rppd line"),
    ([("X0 VCC__label1xt0", "X0 VSS__label5xt0"), ("X1 n VCC__label1xt1", "X1 n VSS__label5xt1")], (),
     "rppd #1 on net n: its 2 pin is on the net labelled VCC, which the npn13G2 matching took for VSS"),
    ((), [('"label1x.t1" 400', '"label1x.t2" 400')], "0 rppd records of flat.res.ext name label1x.t1 of X1"),
    ((), [("device rsubckt rppd 7700 2500", "device rsubckt rppd 3720 2500")],
     "the record of X1 at .* lies in 0 of the drawn rppd that fit it"),
])
def test_whole_net_mismatch_fails(whole, tmp_path, netlist, res, error):
    with pytest.raises(CheckError, match=error) as caught:
        plan_whole(whole, tmp_path, netlist=netlist, res=res)
    print(caught.value)


def test_missing_flat_res_ext_fails(whole, tmp_path):
    with pytest.raises(CheckError, match="wire_r_whole.res.ext not found") as caught:
        wire_r.plan("whole", gds=whole, netlist=CASES / "wire_r_whole.spice", ext=CASES / "wire_r_whole.ext",
                    res=tmp_path / "wire_r_whole.res.ext")
    print(caught.value)


def test_garbled_device_record_fails(tmp_path):
    ext = edited("wire_r_whole.ext", tmp_path, ("npn13g2 200 1200 201 1201", "npn13g2 200 1200"))
    res = edited("wire_r_whole.res.ext", tmp_path, ("rppd 7700 2500 7701 2501", "rppd 7700"))
    for reader, path in ((wire_r.read_ext, ext), (wire_r.read_res, res)):
        with pytest.raises(CheckError, match="is not a device record") as caught:
            reader(path)
        print(caught.value)


# Parts of a drawn cell

@pytest.fixture(scope="module")
def predriver(tmp_path_factory):
    from tupcml.layout import driver_predriver
    from tupcml.record import load

    path = tmp_path_factory.mktemp("wire_r") / "driver_predriver.gds"
    driver_predriver.build(load(ROOT / "designs" / "cml_driver.json")).write(path)
    print(f"drew {path}")
    return wire_r.Drawn(path, "driver_predriver")


# The predriver holds 100 nmos fingers of 12 um by 2 um, 10 of them dummies with their gate on VSS, the rppd of
# its schematic and a dummy unit beside each load and collector resistor unit, a 25 um cap_cmim from VCC to CM and
# one of 20 um from VCC to each follower's collector.
def test_parts_of_the_predriver(predriver):
    parts = predriver.parts()
    fingers = [part for part in parts if part.model == "sg13_lv_nmos"]
    gates = Counter(predriver.label(part.pins["g"][0]) for part in fingers)
    sizes = Counter(tuple(round(value, 3) for value in part.size) for part in parts if part.model == "rppd")
    caps = sorted((part.size, predriver.label(part.pins["plus"][0])) for part in parts if part.model == "cap_cmim")
    print(f"{len(fingers)} fingers, gates {dict(gates)}; rppd {dict(sizes)}; caps {caps}")
    assert len(fingers) == 100 and all(part.size == pytest.approx((12.0, 2.0)) for part in fingers)
    assert gates == {"IREF": 90, "VSS": 10}
    assert sizes == {(1.0, 77.57): 2, (2.0, 5.15): 2, (1.0, 19.19): 1, (6.0, 1.65): 1, (2.0, 1.27): 8,
                     (1.5, 1.47): 8, (6.0, 0.89): 2}
    assert caps == [((20.0, 20.0), "VCC")] * 2 + [((25.0, 25.0), "VCC")]
    collectors = {transistor.nets[0] for transistor in predriver.transistors}
    plates = [part.pins["minus"][0] for part in parts if part.model == "cap_cmim" and part.size == (20.0, 20.0)]
    assert len(set(plates)) == 2 and set(plates) <= collectors

    # check that every strip and gate of a finger is a Metal1 contact on one net
    for part in fingers:
        assert all(metal == "Metal1" and boxes and key is not None for key, metal, boxes in part.pins.values())


# Two nmos fingers share the strip on n between them, and a cap_cmim has its bottom plate on n. XM3, with every
# pin on n, is a dummy.
STRIPS = [(-0.4, 5.0, -0.2, 5.2), (2.2, 5.0, 2.4, 5.2), (4.8, 5.0, 5.0, 5.2)]
GATE = [(1.0, 13.0, 1.2, 13.2)]
PLATE = (10.0, 0.0, 30.0, 20.0)


def finger(name, drain, source, outline):
    pins = {"d": (drain[0], "Metal1", [drain[1]]), "g": ("G", "Metal1", GATE), "s": (source[0], "Metal1", [source[1]])}
    return wire_r.Part(name, "sg13_lv_nmos", (12.0, 2.0), pins, outline)


def cap(plus, minus):
    return wire_r.Part("cap_cmim #1", "cap_cmim", (20.0, 20.0), {"plus": (plus, "TopMetal1", []),
                                                                 "minus": (minus, "Metal5", [PLATE])}, PLATE)


PARTS = [finger("nmos #1 finger 1", ("VSS", STRIPS[0]), ("n", STRIPS[1]), (0.0, 0.0, 2.0, 12.0)),
         finger("nmos #1 finger 2", ("n", STRIPS[1]), ("VSS", STRIPS[2]), (2.6, 0.0, 4.6, 12.0)),
         cap("VCC", "n")]
FINGER_RECORDS = [wire_r.Record("sg13_lv_nmos", 0.5, 0.5, ("VSS", "label4x.t0", "label5x.t0", "n")),
                  wire_r.Record("sg13_lv_nmos", 3.0, 0.5, ("VSS", "label4x.t1", "n", "label5x.t1"))]
NODES = {"G": "G", "VSS": "VSS", "VCC": "VCC"}


class Bare:
    transistors = []


@pytest.mark.parametrize("records, lines, first", [
    (FINGER_RECORDS, False, "XM1"),
    (FINGER_RECORDS[::-1], False, "XM1"),
    (FINGER_RECORDS, True, "XM1"),
    ([wire_r.Record(record.model, other.x, other.y, record.nodes)
      for record, other in zip(FINGER_RECORDS, FINGER_RECORDS[::-1])], False, "XM2"),
])
def test_fingers_and_cap_on_a_whole_net(records, lines, first):
    text = (CASES / "wire_r_whole_parts.spice").read_text()
    if lines:
        text = text.replace("XM1", "XM9").replace("XM2", "XM1").replace("XM9", "XM2")
        first = "XM2"
    extracted = wire_r.Extracted(text, "parts", "parts")
    pairs = wire_r.match_parts(PARTS, extracted.on("n"), NODES, "n", "n", records)
    found = {part.name: (line.name, way) for part, line, way in pairs}
    print(found)
    assert found["cap_cmim #1"] == ("XC1", {"plus": "plus", "minus": "minus"})
    assert found["nmos #1 finger 1"][0] == first
    # keep the strip on n between the fingers as one contact for both lines
    terminals, shared, _ = wire_r.shared_contacts(*wire_r.terminals_on(Bare(), {}, "n", pairs))
    ((name, others),) = shared.items()
    assert {name, *others} == ({("XM1", "d"), ("XM2", "s")} if lines else {("XM1", "s"), ("XM2", "d")})
    assert sorted(terminals) == sorted([name, ("XC1", "minus")])

    network = wire_r.Network("n", ["root", name, ("XC1", "minus")], conductance({(0, 1): 2.0, (0, 2): 1.0}, 3),
                             shared=shared)
    split = wire_r.split(extracted, [network]).splitlines()
    new = f"n_{name[0].lower()}_{name[1]}"
    assert sum(new in line.split() for line in split if line.startswith("XM")) == 2
    assert "XM3 n n n VSS sg13_lv_nmos w=12u l=2u" in split
    assert "XC1 VCC__label6xt0 n_xc1_minus cap_cmim l=20u w=20u" in split


@pytest.mark.parametrize("plate, line, error", [
    (cap("n", "VSS"), "XC1 n VSS__label5xt2", "the plus pin of cap_cmim #1 joins its net through TopMetal1"),
    (cap(None, "n"), "XC1 VCC__label6xt0 n", "cap_cmim #1 on net n: its plus pin reaches no single net"),
])
def test_cap_plate_off_the_mesh_fails(plate, line, error):
    text = (CASES / "wire_r_whole_parts.spice").read_text().replace("XC1 VCC__label6xt0 n", line)
    extracted = wire_r.Extracted(text, "parts", "parts")
    with pytest.raises(CheckError, match=error) as caught:
        pairs = wire_r.match_parts(PARTS[:2] + [plate], extracted.on("n"), NODES, "n", "n", FINGER_RECORDS)
        wire_r.terminals_on(Bare(), {}, "n", pairs)
    print(caught.value)
