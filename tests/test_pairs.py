"""Matched npn13G2 pair tests"""

import pytest

from tupcml.layout import pairs
from tupcml.layout.draw import Canvas, LayoutError


@pytest.fixture(scope="module")
def pair():
    canvas = Canvas("pair_top")
    cell = pairs.matched_pair(canvas, 10, 2, 13.5)
    print(f"pair outline {cell.bbox}")
    return cell


def devices(cell):
    found = []
    for instance in cell.top.each_inst():
        if instance.cell.name.startswith("npn13G2"):
            found.append((instance.dcplx_trans.disp.x, instance.dcplx_trans.disp.y, instance.dcplx_trans.is_mirror(),
                          instance.cell.pcell_parameters_by_name()["Nx"]))
    return sorted(found)


def test_rows_hold_two_instances_a_side_and_a_dummy_at_each_end(pair):
    found = devices(pair)
    print(found)
    assert len(found) == 8
    assert {nx for *_, nx in found} == {5}
    rows = {}
    for x, y, mirrored, _ in found:
        rows.setdefault(round(y, 3), []).append((x, mirrored))
    assert len(rows) == 2
    # the upper row is flipped, so both rows turn their collectors to the middle channel
    assert sorted(all(m for _, m in row) for row in rows.values()) == [False, True]
    assert all(len(row) == 4 for row in rows.values())


def test_ports_are_mirror_images(pair):
    ports = pair.ports
    print(ports)
    for left, right in (("CP", "CN"), ("INN", "INP"), ("TAIL_L", "TAIL_R")):
        assert ports[left].box.center().x == pytest.approx(-ports[right].box.center().x)
        assert ports[left].box.center().y == pytest.approx(ports[right].box.center().y)
        assert ports[left].box.width() == pytest.approx(ports[right].box.width())
    ring = ports["ring"].box
    assert ports["CP"].box.right < ring.left and ports["INN"].box.right < ports["CP"].box.left


def test_collector_and_base_routes_match(pair):
    for kind, routes in pair.routes.items():
        summary = {net: route.summary() for net, route in routes.items()}
        print(kind, summary)
        assert summary["A"] == summary["B"]
        assert summary["A"]["cuts"]["Via2"] > 0


def test_collector_wires_carry_the_tail_current(pair):
    # 13.5 mA on Metal3 at 2 mA/um needs 6.75 um, and each leg half of that on Metal2
    track = max(shape.height() for shape in pair.routes["collector"]["A"].wires["Metal3"] if shape.width() > 20)
    legs = [shape for shape in pair.routes["collector"]["A"].wires["Metal2"] if shape.height() > shape.width()]
    print(track, [leg.width() for leg in legs])
    assert track >= 6.75
    assert all(leg.width() >= 3.375 for leg in legs)
    assert pair.routes["collector"]["A"].cuts["Via2"] >= 2 * 6.75 / 0.4


@pytest.mark.parametrize("nx, instances", [(10, 1), (9, 2), (12, 3), (0, 2)])
def test_pairs_that_cannot_be_centred_are_refused(nx, instances):
    with pytest.raises(LayoutError):
        pairs.matched_pair(Canvas(f"pair_{nx}_{instances}"), nx, instances, 13.5)
