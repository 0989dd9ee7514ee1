"""Differential pair router tests"""

import pytest

from tupcml.layout import router
from tupcml.layout.draw import Canvas, LayoutError, box


def crossing_terminals(shift=0.0):
    """A above on the left and below on the right, B the mirror image, so both cross the axis."""
    a = [router.Terminal(box(-5.5, 10, -3.5, 11), -5.0, -4.0, "above"),
         router.Terminal(box(1.5, -1, 3.5, 0), 2.0 + shift, 3.0 + shift, "below")]
    b = [terminal.mirrored(0.0) for terminal in a]
    return {"A": a, "B": b}


def test_crossing_pair_matches_a_hand_calculation():
    canvas = Canvas("router_crossing")
    routes, landings = router.route_pair(canvas, 0.0, [(0.0, crossing_terminals())], -10.0, 1.0, 1.0, 1.0)
    summaries = {net: route.summary() for net, route in routes.items()}
    print(summaries)
    # legs 1 um wide: A 10.4 + 2.6 um and B 8.8 + 4.2 um long, each half outline adds the 1 um width
    assert summaries["A"]["length_um"]["Metal2"] == pytest.approx(15.0)
    # track from x = -10.5 to 3, 1 um wide, with the jog 0.8 um proud of it at the exit
    assert summaries["A"]["length_um"]["Metal3"] == pytest.approx(15.3)
    # 2 x 2 cuts in each 1 um square
    assert summaries["A"]["cuts"] == {"Via2": 8, "Via3": 4}
    assert summaries["A"] == summaries["B"]
    # the two nets cross the axis at two heights
    tracks = {net: [shape for shape in route.wires["Metal3"] if shape.width() > 5] for net, route in routes.items()}
    assert tracks["A"][0].top < tracks["B"][0].bottom or tracks["B"][0].top < tracks["A"][0].bottom
    assert landings["A"][0].center().x == pytest.approx(-landings["B"][0].center().x)


def test_two_one_sided_channels_balance_their_legs():
    top = [router.Terminal(box(-6, 8, -2, 9), -5.0, -4.0, "below")]
    bottom = [router.Terminal(box(2, -9, 6, -8), 3.0, 4.0, "above")]
    channels = [(10.0, {"A": top, "B": [t.mirrored(0.0) for t in top]}),
                (-20.0, {"A": bottom, "B": [t.mirrored(0.0) for t in bottom]})]
    routes, landings = router.route_pair(Canvas("router_two"), 0.0, channels, -10.0, 1.0, 1.0, 1.0)
    print({net: route.summary() for net, route in routes.items()})
    assert routes["A"].summary() == routes["B"].summary()
    assert len(landings["A"]) == 2


def test_one_sided_channel_alone_cannot_match():
    top = [router.Terminal(box(-6, 8, -2, 9), -5.0, -4.0, "below")]
    with pytest.raises(LayoutError, match="equal legs"):
        router.route_pair(Canvas("router_one"), 0.0, [(0.0, {"A": top, "B": [t.mirrored(0.0) for t in top]})],
                          -10.0, 1.0, 1.0, 1.0)


@pytest.mark.parametrize("net", ["A", "B"])
def test_terminals_off_the_mirror_are_refused(net):
    terminals = crossing_terminals()
    moved = terminals[net][0]
    terminals[net][0] = router.Terminal(moved.pad, moved.x1 + 0.005, moved.x2 + 0.005, moved.side)
    with pytest.raises(LayoutError, match="mirror"):
        router.route_pair(Canvas(f"router_off_{net}"), 0.0, [(0.0, terminals)], -10.0, 1.0, 1.0, 1.0)


def test_legs_that_meet_are_refused():
    # A's lower leg moved under B's upper one, with B still its mirror
    terminals = crossing_terminals(shift=1.4)
    with pytest.raises(LayoutError, match="meet"):
        router.route_pair(Canvas("router_meet"), 0.0, [(0.0, terminals)], -10.0, 1.0, 1.0, 1.0)


def test_exit_inside_the_other_track_is_refused():
    with pytest.raises(LayoutError, match="exit"):
        router.route_pair(Canvas("router_exit"), 0.0, [(0.0, crossing_terminals())], -3.0, 1.0, 1.0, 1.0)


def test_exit_right_of_the_axis_is_refused():
    with pytest.raises(LayoutError, match="left"):
        router.route_pair(Canvas("router_right"), 0.0, [(0.0, crossing_terminals())], 10.0, 1.0, 1.0, 1.0)


def test_terminal_side_and_width_are_checked():
    with pytest.raises(LayoutError):
        router.Terminal(box(0, 0, 1, 1), 0.0, 1.0, "left")
    with pytest.raises(LayoutError):
        router.Terminal(box(0, 0, 1, 1), 1.0, 1.0, "above")
