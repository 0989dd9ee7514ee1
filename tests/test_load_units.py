"""R_BT unit width from its current"""

from types import SimpleNamespace

import pytest

from tupcml import ROOT, passives, sizer
from tupcml.layout import tech
from tupcml.sizer import SizingError

# The kit's figures, written here rather than read from tech: 0.4 mA a Via1 cut and 1.2 mA per um of rppd
# (SG13G2 Process Specification, sections 2.15 and 2.8). The rppd PCell's Metal1 contact is 0.3 um tall and
# 20 nm inside each edge of the body, and a Via1 array keeps 0.05 um of enclosure, 0.19 um cuts and 0.29 um gaps.
VIA_MA = 0.4
RPPD_MA_PER_UM = 1.2


# A 6 um unit's contact is 5.96 um wide: (5.96 - 0.10 + 0.29) / 0.48 = 12.81, so one row of 12 cuts carries
# 4.8 mA under the body's 7.2 mA. At 6.1 um the contact is 6.06 um: 13.02, so 13 cuts and 5.2 mA under 7.32 mA.
@pytest.mark.parametrize("width, cuts, rating", [(6.0, 12, 4.8), (6.1, 13, 5.2)])
def test_rating_by_hand(width, cuts, rating):
    found = passives.rppd_contact_cuts(width), passives.rppd_unit_rating_ma(width)
    print(f"{width} um unit: {found[0]} cuts a contact, rated {found[1]:.3f} mA; by hand {cuts} and {rating} mA")
    assert found == (cuts, pytest.approx(rating, abs=1e-9))
    assert rating == pytest.approx(min(cuts * VIA_MA, RPPD_MA_PER_UM * width))


# With the kit's figures a contact's one row of cuts always binds before the body
def test_cuts_bind_before_body():
    for tenths in range(5, 121):
        width = tenths / 10
        assert passives.rppd_unit_rating_ma(width) < RPPD_MA_PER_UM * width
    print("the contact's cuts bind from 0.5 um to 12 um")


# The configured 6 um unit holds 4.8 mA; past it the next cut comes at 6.1 um, and past 5.2 mA only at 6.6 um
@pytest.mark.parametrize("current_ma, width", [(4.79, 6.0), (4.81, 6.1), (5.19, 6.1), (5.21, 6.6)])
def test_width_just_past_cut_rating(current_ma, width):
    found, case = sizer.load_width({"typical": current_ma}, 6.0)
    print(f"{current_ma} mA a unit: {found} um, {passives.rppd_contact_cuts(found)} cuts a contact")
    assert (found, case) == (width, "typical")


# A via figure above the body's 1.2 mA per um leaves the body to bind: 7.2 mA at 6 um and 7.32 mA at 6.1 um
@pytest.mark.parametrize("current_ma, width", [(7.19, 6.0), (7.21, 6.1), (7.31, 6.1), (7.33, 6.2)])
def test_width_just_past_body_rating(monkeypatch, current_ma, width):
    monkeypatch.setattr(tech, "EM_MA_PER_VIA", 1.0)
    found, _ = sizer.load_width({"typical": current_ma}, 6.0)
    print(f"{current_ma} mA a unit on 1 mA cuts: {found} um, rated {passives.rppd_unit_rating_ma(found):.3f} mA")
    assert found == width


# The worst case sets the width whichever order the cases come in
@pytest.mark.parametrize("currents", [{"slow_cold": 4.70, "fast_cold": 5.08}, {"fast_cold": 5.08, "slow_cold": 4.70}])
def test_worst_case_sets_width(currents):
    found = sizer.load_width(currents, 6.0)
    print(f"{currents}: {found}")
    assert found == (6.1, "fast_cold")


@pytest.mark.parametrize("currents, least, error", [
    ({"typical": -0.1}, 6.0, "0 or more"),
    ({"typical": None}, 6.0, "0 or more"),
    ({}, 6.0, "no R_BT unit current"),
    ({"typical": 4.0}, 0.0, "positive length"),
    ({"typical": 4.0}, None, "positive length"),
    ({"typical": 100.0}, 6.0, "past the rating of every width"),
])
def test_garbled_input_fails(currents, least, error):
    with pytest.raises(SizingError, match=error) as caught:
        sizer.load_width(currents, least)
    print(caught.value)


def test_zero_width_has_no_rating():
    with pytest.raises(passives.PassiveError, match="positive length"):
        passives.rppd_unit_rating_ma(0.0)


def levels(name, outp, outn, rsh=260.0, temp=27.0):
    case = SimpleNamespace(name=name, vcc=2.5, rsh=rsh, temp=temp)
    return SimpleNamespace(case=case, nodes={"OUTP": outp, "OUTN": outn})


# 260 ohm a square: 260 x 4.35 / 6.012 = 188.12 ohm of body and 2 x 35 / 6 = 11.67 ohm of heads, so 1.0 V
# across a 6 x 4.35 um unit drives 5.005 mA, with either output low
def test_unit_current_by_hand():
    load = {"w_um": 6.0, "l_um": 4.35}
    found = sizer.unit_currents([levels("typical", 2.5, 1.5), levels("mirrored", 1.5, 2.5)], load)
    print(f"unit currents {found}, by hand 5.005 mA")
    assert found == {"typical": pytest.approx(5.005, rel=1e-3), "mirrored": pytest.approx(5.005, rel=1e-3)}


def test_unit_current_without_output_fails():
    broken = levels("typical", 2.5, 1.5)
    del broken.nodes["OUTN"]
    with pytest.raises(SizingError, match="OUTN"):
        sizer.unit_currents([broken], {"w_um": 6.0, "l_um": 4.35})


def unit_ohm(engine, load):
    return passives.rppd_ohm(load["w_um"], load["l_um"], engine.sheet)


# The sizer keeps the configured unit while it holds and gives a widened one its length again for 200 ohm
@pytest.mark.parametrize("current_ma, width", [(4.70, 6.0), (5.08, 6.1)])
def test_sizer_widens_unit(current_ma, width):
    engine = sizer.Sizer(sizer.load_config(ROOT / "configs" / "driver_ac_0p6.toml"))
    start = engine.start()
    design = {"output_stage": {"load": start["output_stage"]["load"]}, "bias": start["bias"]}
    before = dict(design["output_stage"]["load"])

    # put the same unit current on every case
    found = []
    for case in engine.cases:
        drop = current_ma * 1e-3 * passives.rppd_ohm(before["w_um"], before["l_um"], case.rsh, case.temp)
        found.append(levels(case.name, 2.5, 2.5 - drop, case.rsh, case.temp))
    engine.size_load(design, found)
    load = design["output_stage"]["load"]
    print(f"{current_ma} mA at {len(found)} cases: {before['w_um']} x {before['l_um']} um became "
          f"{load['w_um']} x {load['l_um']} um, {unit_ohm(engine, load):.2f} ohm at {engine.typical.name}")
    assert load["w_um"] == width
    assert load["l_um"] == passives.rppd_length(200.0, width, engine.sheet)
    # within half a 0.01 um step of length, 0.22 ohm at 6 um
    assert unit_ohm(engine, load) == pytest.approx(200.0, abs=0.25)
    assert engine.ohm(load) == pytest.approx(100.0, abs=0.13)
    # the replica units keep the R_BT unit's width
    assert design["bias"]["replica"]["unit"]["w_um"] == width
    assert list(load) == list(before)
    if width == before["w_um"]:
        assert load == before
