"""Driver sizer against hand values and ngspice"""

import copy
import math
import re
from types import SimpleNamespace

import pytest

from tupcml import ROOT, netlist, simulate, sizer, tables, taps
from tupcml import levels as kit, passives
from tupcml.__main__ import main

CONFIG = ROOT / "configs" / "cml_driver.toml"
CELLS = ("driver_output", "driver_predriver", "driver_bias", "cml_driver")


@pytest.fixture(scope="module")
def sized(sizings):
    return sizings("cml_driver")


# Levels against a DC run of the rendered netlists

LEVELS_DECK = """sizer levels against ngspice
{models}{cells}
xdut inp inn outp outn ibias vcc 0 cml_driver
vramp ramp 0 1
ecc vcc 0 ramp 0 {vcc}
gbias vcc ibias ramp 0 100u
edatap datap 0 ramp 0 {inp}
edatan datan 0 ramp 0 {inn}
rsp datap inp 50
rsn datan inn 50
rl outp outn 100
.control
set num_threads=1
dc vramp 0.2 1 0.1
let last = length(v(outp)) - 1
{prints}
let supply = -i(ecc)[last]
print supply
.endc
.end
"""
NODES = {
    "SWP": "xdut.swp", "SWN": "xdut.swn", "TAIL": "xdut.xout.tail", "VCAS": "xdut.vcas", "CN": "xdut.xout.cn",
    "OUTP": "outp", "OUTN": "outn", "PTAIL": "xdut.xpre.ptail", "LN": "xdut.xpre.ln", "LP": "xdut.xpre.lp",
    "EIP": "xdut.xpre.eip", "EOP": "xdut.xpre.eop", "FCP": "xdut.xpre.fcp", "VCP": "xdut.vcp",
    "VTR": "xdut.xbias.vtr", "VTI": "xdut.vti", "VTF": "xdut.vtf",
}
CORNER_LINES = {
    "typical": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27),
    "slow_cold/rppd_low": ("mos_ss", "res_bcs", "cap_wcs", "hbt_wcs", 0),
    "fast_cold/rppd_high": ("mos_ff", "res_wcs", "cap_bcs", "hbt_bcs", 0),
}


@pytest.mark.parametrize("name", CORNER_LINES)
def test_levels_match_ngspice(tmp_path, sized, netlists, name):
    engine, sizing = sized
    levels = sizing.levels[name]
    rendered = netlists(sizing.design)
    cells = "".join(rendered[cell] for cell in CELLS)
    prints = "\n".join(f"let {node.lower()}_v = v({path})[last]\nprint {node.lower()}_v" for node, path in NODES.items())
    deck = LEVELS_DECK.format(models=simulate.corner_lines(*CORNER_LINES[name]), cells=cells, vcc=levels.case.vcc,
                              inp=levels.nodes["INP"], inn=levels.nodes["INN"], prints=prints)
    found = simulate.run("levels", deck, [f"{node.lower()}_v" for node in NODES] + ["supply"], tmp_path)
    for node in NODES:
        print(f"{name} {node}: sizer {levels.nodes[node]:.4f} V, ngspice {found[f'{node.lower()}_v']:.4f} V")
        assert levels.nodes[node] == pytest.approx(found[f"{node.lower()}_v"], abs=0.015), node
    half_swing = found["outp_v"] - found["outn_v"]
    print(f"{name}: swing {levels.figures['swing_vppd']:.4f} against 2 x {half_swing:.4f} Vppd, supply "
          f"{levels.currents['supply_a'] * 1e3:.3f} against {found['supply'] * 1e3:.3f} mA")
    assert levels.figures["swing_vppd"] == pytest.approx(2 * half_swing, rel=0.02)
    assert levels.currents["supply_a"] == pytest.approx(found["supply"], rel=0.02)


# Kit resistors and capacitors

RPPD_DECK = """rppd against its formula
{models}
v1 a 0 1
xr a 0 0 rppd w={w}u l={l}u
.control
set num_threads=1
op
let ohm = -1 / i(v1)
print ohm
.endc
.end
"""


@pytest.mark.parametrize("section, temp, w_um, l_um", [
    ("res_typ", 27, 6.0, 4.35), ("res_wcs", 70, 6.0, 4.35), ("res_bcs", 0, 1.0, 77.11), ("res_typ", 70, 1.0, 7.47)])
def test_rppd_formula_matches_ngspice(tmp_path, section, temp, w_um, l_um):
    sheet = kit.rppd_sheets()[section]
    deck = RPPD_DECK.format(models=simulate.corner_lines(None, section, None, None, temp), w=w_um, l=l_um)
    found = simulate.run("rppd", deck, ["ohm"], tmp_path)["ohm"]
    expected = passives.rppd_ohm(w_um, l_um, sheet, temp)
    print(f"rppd {w_um} x {l_um} um, {section} at {temp} degC: {expected:.2f} ohm by formula, {found:.2f} by ngspice")
    assert expected == pytest.approx(found, rel=0.003)


def test_rppd_length_inverts_the_formula():
    length = passives.rppd_length(200.0, 6.0, 260.0)
    print(f"200 ohm on 6 um: {length} um, back to {passives.rppd_ohm(6.0, length, 260.0):.2f} ohm")
    assert length == pytest.approx(4.35)
    assert passives.rppd_length(200.0, 6.0, 260.0, up=True) >= length
    with pytest.raises(passives.PassiveError, match="heads"):
        passives.rppd_length(10.0, 6.0, 260.0)


CMIM_DECK = """cap_cmim against its plate formula
{models}
v1 a 0 dc 0 ac 1
xc a 0 cap_cmim w={side}u l={side}u
.control
set num_threads=1
ac lin 1 1meg 1meg
let farad = imag(-i(v1)) / (2 * 3.141592653589793 * 1e6)
print farad
.endc
.end
"""


def test_cmim_plate_matches_ngspice(tmp_path):
    side = passives.cmim_side(940.0)
    deck = CMIM_DECK.format(models=simulate.corner_lines(None, None, "cap_typ", None, 27), side=side)
    found = simulate.run("cmim", deck, ["farad"], tmp_path)["farad"] * 1e15
    print(f"940 fF asks for a {side} um plate; ngspice gives {found:.1f} fF")
    assert side == pytest.approx(25.0)
    assert found == pytest.approx(940.0, rel=0.01)


# Full switching of the output pair

SHARE_PRINTS = """let on_a = i(v.xdut.xout.vsense2)[last]
let off_a = i(v.xdut.xout.vsense1)[last]
let share = off_a / on_a
print share"""


@pytest.mark.parametrize("name", ["slow_hot/rppd_low", "low_swing", "typical"])
def test_switch_drive_leaves_the_off_fraction(tmp_path, sized, netlists, name):
    """The whole driver in ngspice, with 0 V sources in the switch collectors of a copy of its netlist."""
    engine, sizing = sized
    levels = sizing.levels[name]
    rendered = netlists(sizing.design)
    cells = "".join(rendered[cell] for cell in CELLS)

    # route every instance of a side through its side's sense source
    instances = sizing.design["output_stage"]["switch"]["instances"]
    for side, collector, base in ((1, "CP", "INN"), (2, "CN", "INP")):
        cells, count = re.subn(rf"(?m)^(XQS{side}[A-Z]?) {collector} {base} TAIL",
                               rf"\1 {collector}S {base} TAIL", cells)
        assert count == instances, f"{count} switch instances on side {side}, the record gives {instances}"
        cells = cells.replace("\n* bleed:", f"\nVSENSE{side} {collector} {collector}S 0\n* bleed:", 1)
    sheets = {sheet: section for section, sheet in kit.rppd_sheets().items()}
    case = levels.case
    models = simulate.corner_lines(case.mos, sheets[case.rsh], "cap_typ", case.hbt, case.temp)
    deck = LEVELS_DECK.format(models=models, cells=cells, vcc=case.vcc, inp=levels.nodes["INP"],
                              inn=levels.nodes["INN"], prints=SHARE_PRINTS)
    share = simulate.run("share", deck, ["share"], tmp_path, seed=1)["share"]
    wanted = engine.flat["rules.off_fraction"]
    margin = levels.figures["switch_drive_v"] - levels.figures["switch_drive_min_v"]
    print(f"{name}: drive margin {margin * 1e3:.1f} mV, off switch carries {share:.3e} of the on switch "
          f"against {wanted:g}")
    assert share <= wanted * 1.15
    if margin < 0.003:
        assert share >= wanted * 0.5


# Rules, each just past its limit

def rules_at(engine, sizing, name, device, quantity, value):
    levels = copy.deepcopy(sizing.levels[name])
    part = levels.npn.get(device) or levels.mos[device]
    part[quantity] = value
    return [sizer.describe(row) for row in sizer.failures(sizer.headroom_rows([levels], engine.config))]


@pytest.mark.parametrize("device, quantity, rule, name, inside, outside", [
    ("XPRE.XQ1", "vce", "VCE limit", "slow_cold", 1.499, 1.501),
    ("XPRE.XQ1", "vce", "VCE", "slow_cold", 1.399, 1.401),
    ("XOUT.XQC2", "vbc", "VBC", "fast_cold/rppd_high", 0.399, 0.401),
    ("XOUT.XMT", "vds", "VDS min", "slow_cold", 0.251, 0.249),
    ("XPRE.XMKIP", "vds", "VDS", "slow_hot", 1.319, 1.321),
])
def test_rule_just_past_its_limit_is_infeasible(sized, device, quantity, rule, name, inside, outside):
    engine, sizing = sized
    words = f"{device} {rule} {outside:.3f} at {name},"
    passing = rules_at(engine, sizing, name, device, quantity, inside)
    failing = rules_at(engine, sizing, name, device, quantity, outside)
    print(f"{device} {quantity} {inside}: {passing or 'feasible'}; {outside}: {failing}")
    assert not [line for line in passing if line.startswith(f"{device} {rule} ")]
    assert any(line.startswith(words) for line in failing)


def test_vce_past_design_but_inside_limit_fails_only_the_design_rule(sized):
    engine, sizing = sized
    failing = rules_at(engine, sizing, "slow_cold", "XPRE.XQ1", "vce", 1.45)
    print(failing)
    assert any(line.startswith("XPRE.XQ1 VCE 1.450") for line in failing)
    assert not any(line.startswith("XPRE.XQ1 VCE limit") for line in failing)


def test_raised_i_mod_first_breaks_the_cascode_vbc_at_high_rppd(sized):
    """DR-7: with the replica held and the predriver loads sized again, more tail current first takes the conducting
    output cascode past 0.4 V."""
    engine, sizing = sized
    design = copy.deepcopy(sizing.design)
    tail = design["output_stage"]["tail"]
    for ratio in range(tail["ratio"] + 1, tail["ratio"] + 20):
        tail["ratio"], tail["rows"] = ratio, sizer._rows(ratio, len(tail["rows"]))

        # the predriver loads follow the ratio, as the sizer sizes them for its chosen one
        found = engine.evaluate(design)
        engine.size_predriver_loads(design, found, engine.typical_levels(found))
        rows = sizer.failures(sizer.headroom_rows(engine.evaluate(design), engine.config))
        if rows:
            break
    first = min(rows, key=lambda row: row.margin)
    print(f"ratio {ratio}: {[sizer.describe(row) for row in rows]}")
    assert first.device == "XOUT.XQC2" and first.quantity == "VBC" and first.case.endswith("rppd_high")
    assert -0.01 < first.margin < 0


def test_worst_takes_the_least_margin_in_either_order():
    rows = [sizer.Row("XQ", "VCE", 1.2, 1.4, "max", "typical"), sizer.Row("XQ", "VCE", 1.3, 1.4, "max", "slow_cold"),
            sizer.Row("XM", "VDS min", 0.40, 0.25, "min", "typical"), sizer.Row("XM", "VDS min", 0.30, 0.25, "min",
                                                                               "slow_cold")]
    for order in (rows, rows[::-1]):
        found = {(row.device, row.quantity): row.case for row in sizer.worst(order)}
        print(found)
        assert found == {("XQ", "VCE"): "slow_cold", ("XM", "VDS min"): "slow_cold"}


def test_every_driver_device_has_headroom_rows(sized, netlists):
    """DR-1: every npn13G2 and lv MOS of the rendered driver is judged, the predriver pair among them."""
    engine, sizing = sized
    prefixes = {"driver_output": "XOUT", "driver_predriver": "XPRE", "driver_bias": "XBIAS"}
    rendered = netlists(sizing.design)
    drawn = set()
    for cell, prefix in prefixes.items():
        for line in rendered[cell].splitlines():
            words = line.split()
            if not words or not words[0].startswith(("XQ", "XM")):
                continue

            # The levels read a split side as one device, and a dummy has every terminal on VSS
            if re.fullmatch(r"XQ(SD|ID|PD)\d", words[0]):
                assert words[1:5] == ["VSS"] * 4, line
                continue
            side = re.fullmatch(r"(XQS[12]|XQI[PN]|XQ[12])[A-Z]", words[0])
            # A tail dummy finger shares at most its row's drain, with its gate and source on VSS, so the row's
            # drain voltage judges it
            end = re.fullmatch(r"XMD(R|\d+)[AB12]", words[0])
            if end:
                assert words[2:5] == ["VSS"] * 3 and words[1] in ("VSS", "TAIL", "IREF"), line
                drawn.add(f"{prefix}.{'XMR' if end.group(1) == 'R' else 'XMT1'}")
                continue
            # so does a sink's dummy finger, on the sink's own drain
            sink = re.fullmatch(r"(XMK\w+|XMT)D[AB]", words[0])
            if sink:
                assert words[2:5] == ["VSS"] * 3, line
                drawn.add(f"{prefix}.{sink.group(1)}")
                continue
            drawn.add(f"{prefix}.{side.group(1) if side else words[0]}")
    judged = {row.device for row in sizing.rows if row.device.startswith("X")}
    print(f"{len(drawn)} drawn, {len(judged)} judged")
    tail_rows = {name for name in drawn if re.fullmatch(r"XOUT\.XMT\d+", name)}
    assert tail_rows and "XOUT.XMT" in judged
    assert (drawn - tail_rows) | {"XOUT.XMT"} == judged
    assert {"XPRE.XQ1", "XPRE.XQ2"} <= judged


# Sizing choices

def test_emitter_counts_are_the_least_below_peak_ft(sized):
    engine, sizing = sized
    for role, (path, names) in sizer.ROLES.items():
        nx, count = sizer._get(sizing.design, path), sizer.instances(sizing.design, role)
        worst_share = max(levels.npn[name]["ic_a"] / levels.npn[name]["peak_a"]
                          for levels in sizing.levels.values() for name in names)
        print(f"{role}: Nx {nx} on {count} instance(s), highest Ic over peak-fT Ic {worst_share:.3f}")
        assert nx % count == 0 and worst_share <= 1
        if nx > count:
            smaller = max(levels.npn[name]["ic_a"] / count / engine.devices.peak_current_a(
                levels.case, nx // count - 1, levels.npn[name]["vce"])
                for levels in sizing.levels.values() for name in names)
            assert smaller > 1, f"{role} would fit {nx - count} emitters"


def test_output_switch_is_split_for_the_common_centroid(sized):
    """The switch peak-fT row against two instances of nx / 2 emitters read from the tables by hand."""
    engine, sizing = sized
    stage = sizing.design["output_stage"]["switch"]
    assert stage["instances"] == sizer.SWITCH_INSTANCES == 2 and stage["nx"] % 2 == 0
    levels = sizing.levels["low_swing"]
    values = levels.npn["XOUT.XQS2"]
    table = engine.devices.ft(levels.case.hbt)
    swept = kit._vce_at_or_below(values["vce"])
    each = stage["nx"] // 2

    # peak density in mA/um times 0.9 um of emitter length per emitter
    hand = 2 * table.peak(levels.case.temp, swept, each).density_ma_per_um * each * 0.9e-3
    whole = table.peak(levels.case.temp, swept, stage["nx"]).density_ma_per_um * stage["nx"] * 0.9e-3
    print(f"switch Nx {stage['nx']} on 2 instances at low_swing: peak-fT current {values['peak_a'] * 1e3:.4f} mA, "
          f"by hand {hand * 1e3:.4f} mA; one device of Nx {stage['nx']} {whole * 1e3:.4f} mA")
    assert values["peak_a"] == pytest.approx(hand, rel=1e-9)
    assert abs(values["peak_a"] / whole - 1) > 1e-4


class LinearPeak:
    """Peak-fT current of 1.5 mA an emitter, whatever the case and VCE."""

    def peak_current_a(self, case, nx, vce):
        return 1.5e-3 * nx


def emitters_for(currents, instances=2):
    """Output switch nx that choose_emitters gives for collector currents of both sides, one case each; every other
    role carries 1 uA."""
    design = {}
    for path, _ in sizer.ROLES.values():
        place = design
        for part in path[:-1]:
            place = place.setdefault(part, {})
        place[path[-1]] = 1
    for path in sizer.INSTANCES.values():
        place = design
        for part in path[:-1]:
            place = place[part]
        place[path[-1]] = 2
    design["output_stage"]["switch"]["instances"] = instances
    all_levels = []
    for index, (first, second) in enumerate(currents):
        npn = {name: {"ic_a": 1e-6, "vce": 0.8} for _, names in sizer.ROLES.values() for name in names}
        npn["XOUT.XQS1"] = {"ic_a": first, "vce": 0.8}
        npn["XOUT.XQS2"] = {"ic_a": second, "vce": 0.8}
        all_levels.append(SimpleNamespace(case=SimpleNamespace(name=f"case{index}"), npn=npn))
    sizer.Sizer.choose_emitters(SimpleNamespace(devices=LinearPeak()), design, all_levels)
    return design["output_stage"]["switch"]["nx"]


@pytest.mark.parametrize("current_ma, instances, nx", [
    (13.0, 1, 9), (13.0, 2, 10), (15.0, 2, 10), (15.001, 2, 12), (3.0, 2, 2), (3.001, 2, 4), (30.0, 2, 20),
    (12.0, 3, 9), (13.51, 3, 12),
])
def test_switch_emitters_are_the_least_multiple_of_the_instances(current_ma, instances, nx):
    """Each instance carries ic / instances against 1.5 mA an emitter; nx is the least multiple that holds it."""
    found = emitters_for([(current_ma * 1e-3, current_ma * 1e-3)], instances)
    print(f"{current_ma} mA on {instances} instance(s) a side: Nx {found}, expected {nx}")
    assert found == nx


def test_switch_past_ten_emitters_an_instance_is_refused():
    assert emitters_for([(30e-3, 1e-3)]) == 20
    with pytest.raises(sizer.SizingError, match=r"output switch \(XOUT\.XQS1\) carries 15\.01 mA an instance "
                                                r"at case0.*more than 2 parallel instance") as caught:
        emitters_for([(30.02e-3, 1e-3)])
    print(caught.value)


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_switch_emitters_follow_the_worst_device_and_case_in_either_order(order):
    currents = [(13.4e-3, 1e-3), (1e-3, 9e-3), (2e-3, 16e-3)]
    swapped = [(second, first) for first, second in currents]
    for given in (currents, swapped):
        given = given if order == "as given" else given[::-1]
        found = emitters_for(given)
        print(f"{order} {given}: Nx {found}")
        assert found == 12


def test_i_mod_lies_inside_its_window(sized):
    engine, sizing = sized
    window = sizing.window
    ratio = sizing.design["output_stage"]["tail"]["ratio"]
    print(f"ratio {window['low_ratio']} < {ratio} < {window['high_ratio']}")
    assert window["low_ratio"] < ratio < window["high_ratio"]
    design = copy.deepcopy(sizing.design)
    tail = design["output_stage"]["tail"]
    tail["ratio"] = window["low_ratio"] - 1
    tail["rows"] = sizer._rows(tail["ratio"], len(tail["rows"]))
    found = engine.evaluate(design)
    least = min(levels.figures["swing_vppd"] for levels in found)
    refused = [sizer.describe(row) for row in sizer.failures(sizer.headroom_rows(found, engine.config))]
    print(f"one finger under the window: {least:.4f} Vppd against {engine.swing_min:.4f}; {refused}")
    assert least < engine.swing_min
    assert any(line.startswith("OUTP/OUTN swing ") for line in refused)


def test_window_low_end_holds_the_mirror_3sigma(sized):
    """R2-3: the window's low end asks for the swing plus the tail mirror's own 3 sigma."""
    engine, sizing = sized
    three_sigma = sizing.window["mirror_3sigma"]
    print(f"mirror 3 sigma {three_sigma:.4%} at {sizing.window['mirror_case']}; least swing asked "
          f"{engine.swing_min:.4f} Vppd")
    assert 0 < three_sigma <= engine.flat["rules.tail_mismatch_3sigma"]
    assert engine.swing_min == pytest.approx(engine.flat["output.swing_vppd"] * (1 + three_sigma))


@pytest.mark.parametrize("limit, fingers", [(1.001, 1), (0.999, 2)])
def test_reference_device_is_the_least_for_the_limit(sized, limit, fingers):
    """A 3-sigma limit just above the one-finger figure keeps one reference finger; just below takes two."""
    engine, sizing = sized
    strict = sizer.Sizer(engine.config, engine.devices)
    strict.flat = dict(engine.flat, **{"rules.tail_mismatch_3sigma": sizing.window["mirror_3sigma"] * limit})
    design = copy.deepcopy(sizing.design)
    strict.size_reference(design, engine.evaluate(design))
    tail = design["output_stage"]["tail"]
    print(f"limit {strict.flat['rules.tail_mismatch_3sigma']:.4%}: {tail['ref_fingers']} reference finger(s), "
          f"3 sigma {strict.mirror.three_sigma:.4%}, {sum(tail['rows'])} tail fingers")
    assert tail["ref_fingers"] == fingers and sum(tail["rows"]) == tail["ratio"] * fingers


# Configurations

def garbled(text):
    return {
        "missing swing": re.sub(r"(?m)^swing_vppd = 0.8\n", "", text),
        "negative swing": text.replace("swing_vppd = 0.8", "swing_vppd = -0.8"),
        "unknown configuration": text.replace('configuration = "differential_dc"', 'configuration = "quadrature"'),
        "kit nokit": text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'),
        "boolean units": text.replace("units = 2\n", "units = true\n"),
        "taps rising": text.replace("taps_v = [2.2, 1.9, 1.45, 1.26]", "taps_v = [2.2, 1.45, 1.9, 1.26]"),
        "misspelled key": text.replace("vce_design_v = 1.4\n", "vce_design_v = 1.4\nvce_desing_v = 1.4\n"),
        "design VCE above limit": text.replace("vce_design_v = 1.4", "vce_design_v = 1.55"),
        "recompute not a list": text.replace("v_bias_v = [0.0, 0.5, 1.0]", "v_bias_v = 0.5"),
        "bias on the load": text.replace("v_bias_v = 0.0", "v_bias_v = 0.5"),
        "supply off the limits": text.replace("supply_v = 2.5", "supply_v = 2.4"),
        "missing limits": text.replace('limits = "signoff/cml_driver.limits.toml"', 'limits = "signoff/none.limits.toml"'),
        "loop without passes": text.replace("passes = 4\n", "passes = 0\n"),
        "loop tolerance past one": text.replace("tolerance = 0.02\n", "tolerance = 2.0\n"),
        "corner key misspelled": text.replace('limits = "signoff/cml_driver.limits.toml"',
                                              f'limits = "{ROOT / "tests" / "cases" / "size_corner_key.limits.toml"}"'),
    }


EXPECTED = {
    "missing swing": "missing output.swing_vppd", "negative swing": "output.swing_vppd must be positive",
    "unknown configuration": "unknown output configuration 'quadrature'", "kit nokit": "kit 'nokit'",
    "boolean units": "load.units must be a whole number", "taps rising": "must fall from VCC down",
    "misspelled key": "unknown key rules.vce_desing_v", "design VCE above limit": "design VCE lies above",
    "recompute not a list": "recompute.v_bias_v must list", "bias on the load": "needs a bias current source",
    "supply off the limits": "differs from the limits' corners", "missing limits": "is missing",
    "corner key misspelled": "unknown key hbt_corner", "loop without passes": "loop.passes must be a whole number",
    "loop tolerance past one": "loop.tolerance must lie between 0 and 1",
}


@pytest.mark.parametrize("name", EXPECTED)
def test_garbled_configuration_fails_and_writes_nothing(tmp_path, capsys, shared_ngspice, name):
    path = tmp_path / "config.toml"
    path.write_text(garbled(CONFIG.read_text())[name])
    record = tmp_path / "record.json"
    status = main(["resize", str(path), "--record", str(record), "--runs", str(tmp_path / "runs")])
    message = capsys.readouterr().err
    print(f"{name}: status {status}, {message.strip()}")
    assert status == 2 and EXPECTED[name] in message
    assert not record.exists()


@pytest.mark.parametrize("case", ["size_not_toml.toml", "size_missing.toml"])
def test_unreadable_configuration_fails(tmp_path, capsys, case):
    record = tmp_path / "record.json"
    status = main(["resize", str(ROOT / "tests" / "cases" / case), "--record", str(record)])
    message = capsys.readouterr().err
    print(message.strip())
    assert status == 2 and ("not valid TOML" in message or "is missing" in message)
    assert not record.exists()


def test_single_ended_configuration_is_not_sized_into_a_record(devices):
    text = CONFIG.read_text().replace('configuration = "differential_dc"', 'configuration = "single_ended_dc"')
    config = sizer.load_config_text(text, "single-ended case")
    with pytest.raises(sizer.SizingError, match="only differential_dc and differential_ac"):
        sizer.Sizer(config, devices)


def test_infeasible_sizing_names_device_and_case_and_writes_nothing(tmp_path, capsys, shared_ngspice):
    """At 0.5 V of sink VDS the output follower sink tap has no range left below the sink cascode's VBC rule."""
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.read_text().replace("sink_vds_min_v = 0.25", "sink_vds_min_v = 0.5"))
    record = tmp_path / "record.json"
    status = main(["resize", str(path), "--record", str(record), "--runs", str(tmp_path / "runs")])
    message = capsys.readouterr().err
    print(message.strip())
    assert status == 1 and not record.exists()
    assert re.search(r"XPRE\.XMKO[PN] VDS min 0\.4\d\d at slow_cold/rppd_low, at least 0\.500", message)
    assert re.search(r"XOUT\.XMT VDS min 0\.3\d\d at slow_cold, at least 0\.500", message)


def test_headroom_left_by_the_equations_is_checked(tmp_path, capsys, shared_ngspice):
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.read_text().replace("v_x_v = 1.35", "v_x_v = 2.0"))
    record = tmp_path / "record.json"
    status = main(["resize", str(path), "--record", str(record), "--runs", str(tmp_path / "runs")])
    message = capsys.readouterr().err
    print(message.strip())
    assert status == 1 and not record.exists() and "least VCC of 2.800 V" in message


def test_replica_balances_the_output_cascode_and_switch(sized):
    """A replica unit 0.1 um longer or shorter than chosen leaves less VBC margin on the output stage."""
    engine, sizing = sized

    def least(length):
        design = copy.deepcopy(sizing.design)
        design["bias"]["replica"]["unit"]["l_um"] = length
        rows = [row for row in sizer.headroom_rows(engine.evaluate(design), engine.config)
                if row.device.startswith("XOUT.") and row.quantity == "VBC"]
        worst = min(rows, key=lambda row: row.margin)
        return worst.margin, f"{worst.device} at {worst.case}"

    chosen = sizing.design["bias"]["replica"]["unit"]["l_um"]
    found = {length: least(length) for length in (chosen - 0.1, chosen, chosen + 0.1)}
    for length, (margin, where) in found.items():
        print(f"replica unit {length:.2f} um: least output-stage VBC margin {margin * 1e3:.1f} mV on {where}")
    assert found[chosen][0] > found[chosen - 0.1][0] and found[chosen][0] > found[chosen + 0.1][0]
    assert found[chosen - 0.1][1].startswith("XOUT.XQC") and found[chosen + 0.1][1].startswith("XOUT.XQS")


def test_ac_case_without_a_window_names_the_rule(tmp_path, capsys, shared_ngspice):
    path = tmp_path / "config.toml"
    text = (ROOT / "configs" / "driver_ac_0p6.toml").read_text()
    path.write_text(re.sub(r"(?m)^common_drop_v = .*$", "common_drop_v = 0.25", text))
    status = main(["resize", str(path), "--record", str(tmp_path / "record.json"), "--runs", str(tmp_path / "runs")])
    message = capsys.readouterr().err
    print(message.strip())
    assert status == 2 and "I_MOD has no window" in message and re.search(r"XOUT\.XQ[SC]2 VBC at \w+", message)


# Matched pairs (DR-10)

PAIR_DECK = """npn13G2 pair with {count} instances a side
{models}
{instances}
vb b 0 0.9
vc1 c1 0 1.5
vc2 c2 0 1.5
itail e 0 {tail}
.control
set num_threads=1
op
let ratio = i(vc1) / i(vc2)
print ratio
.endc
.end
"""


def test_instance_count_for_a_pair_sigma():
    single = sizer.pair_sigma_v(1, 70)
    print(f"one instance a side: {single * 1e3:.2f} mV at 70 degC; 2 mV needs {sizer.matched_instances(2e-3, 70)}")
    assert single == pytest.approx(4.18e-3, rel=0.01)
    assert sizer.matched_instances(single * 1.001, 70) == 1
    assert sizer.matched_instances(single / 2, 70) == 4
    assert sizer.matched_instances(single / 2 * 1.001, 70) == 4
    assert sizer.matched_instances(single / 2 * 0.999, 70) == 5
    for bad in (0, -1e-3, True, "2 mV"):
        with pytest.raises(sizer.SizingError):
            sizer.matched_instances(bad, 70)


@pytest.mark.parametrize("count", [1, 4])
def test_pair_sigma_matches_mismatch_samples(tmp_path, count):
    """Forty fixed seeds of the kit's npn13G2 mismatch against the sigma that sets the instance count."""
    lines = []
    for side in (1, 2):
        lines += [f"xq{side}_{index} c{side} b e 0 npn13G2 Nx=1" for index in range(count)]
    deck = PAIR_DECK.format(count=count, models=simulate.corner_lines(None, None, None, "hbt_typ_mismatch", 27),
                            instances="\n".join(lines), tail=2e-3 * count)
    jobs = [simulate.Job(f"pair{seed}", deck, ("ratio",), tmp_path / f"pair{seed}", seed) for seed in range(1, 41)]
    offsets = [kit.thermal_voltage(27) * math.log(found["ratio"]) for found in simulate.run_all(jobs, processes=2)]
    mean = sum(offsets) / len(offsets)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (len(offsets) - 1))
    print(f"{count} a side: sigma {sigma * 1e3:.2f} mV over 40 seeds, {sizer.pair_sigma_v(count, 27) * 1e3:.2f} mV "
          "expected")
    assert sigma == pytest.approx(sizer.pair_sigma_v(count, 27), rel=0.35)


# Divider taps (R3-1, R3-2)

def derived_taps(sizing):
    return [sizing.window["taps"][tap]["tap_v"] for tap in sizer.TAPS]


def rows_with_tap(engine, design, index, value, cases=None):
    tap_values = taps.voltages(engine, design["bias"]["divider"])
    tap_values[index] = value
    trial = copy.deepcopy(design)
    trial["bias"]["divider"] = engine.divider(tap_values)
    levels = engine.evaluate(trial, cases) + engine.evaluate_unbiased(trial, cases)
    return sizer.failures(sizer.headroom_rows(levels, engine.config))


def test_taps_sit_in_the_middle_of_their_windows_and_stay_there(sized):
    """The derived taps are settled: deriving them again on the sized design moves none."""
    engine, sizing = sized
    design = copy.deepcopy(sizing.design)
    again = taps.Search(engine).derive(design)
    for tap, window in sizing.window["taps"].items():
        middle = (window["low_v"] + window["high_v"]) / 2
        print(f"{tap}: {window['tap_v']:.4f} V, window {window['low_v']:.4f} to {window['high_v']:.4f} V, middle "
              f"{middle:.4f} V; derived again {again[tap]['tap_v']:.4f} V")
        assert window["low_v"] < window["tap_v"] < window["high_v"]
        assert abs(window["tap_v"] - middle) <= taps.SETTLED_V
    assert design["bias"]["divider"] == sizing.design["bias"]["divider"]
    for tap, window in again.items():
        for key, value in window.items():
            if key.endswith("_v"):
                assert value == pytest.approx(sizing.window["taps"][tap][key], abs=1e-4), (tap, key)
            else:
                assert value == sizing.window["taps"][tap][key], (tap, key)


@pytest.mark.parametrize("tap, edge", [(tap, edge) for tap in sizer.TAPS for edge in ("low", "high")])
def test_tap_just_inside_its_window_holds_and_just_past_is_refused(sized, tap, edge):
    """A derived tap 5 mV inside and 5 mV past either end of its window over every case, in both states."""
    engine, sizing = sized
    window = sizing.window["taps"][tap]
    index = sizer.TAPS.index(tap)
    sense = -1 if edge == "low" else 1
    named = window[f"{edge}_set_by"]
    if named == taps.NEIGHBOUR:
        tap_values = derived_taps(sizing)
        neighbour = tap_values[index + 1] + taps.GAP_V if edge == "low" else tap_values[index - 1] - taps.GAP_V
        print(f"{tap} {edge} end {window[f'{edge}_v']:.4f} V is set by the neighbouring tap ({neighbour:.4f} V)")
        assert (tap, edge) == ("VTI", "low")
        assert window[f"{edge}_v"] == pytest.approx(neighbour, abs=1e-6)
        return
    found = {}
    for where, offset in (("inside", -0.005), ("past", 0.005)):
        value = window[f"{edge}_v"] + sense * offset
        found[where] = rows_with_tap(engine, sizing.design, index, value)
        print(f"{tap} at {value:.4f} V, {where} the {edge} end set by {named}: "
              f"{[sizer.describe(row) for row in found[where]] or 'feasible'}")
    assert not found["inside"]
    assert any(f"{row.device} {row.quantity} at {row.case}" == named for row in found["past"])


@pytest.fixture(scope="module")
def cold_windows(sized):
    engine, sizing = sized
    cases = [case for case in engine.cases if case.corner == "slow_cold"]
    return cases, taps.Search(engine, cases).windows(copy.deepcopy(sizing.design))


# Ends that the neighbouring tap sets over the slow_cold cases, so no rule of slow_cold reaches them
COLD_NEIGHBOUR_ENDS = {("VTI", "low")}


@pytest.mark.parametrize("tap, edge", [(tap, edge) for tap in sizer.TAPS for edge in ("low", "high")])
def test_tap_window_at_slow_cold(sized, cold_windows, tap, edge):
    """R3-1 and R3-2: each tap 5 mV past an end of its window over slow_cold at both rppd ends, biased and unbiased,
    is refused by the rule that set that end at a slow_cold case, and 5 mV inside holds there."""
    engine, sizing = sized
    cases, windows = cold_windows
    window = windows[tap]
    index = sizer.TAPS.index(tap)
    named = window[f"{edge}_set_by"]
    print(f"{tap} over {', '.join(case.name for case in cases)}: {window['low_v']:.4f} V ({window['low_set_by']}) to "
          f"{window['high_v']:.4f} V ({window['high_set_by']})")
    if (tap, edge) in COLD_NEIGHBOUR_ENDS:
        tap_values = derived_taps(sizing)
        neighbour = tap_values[index + 1] + taps.GAP_V if edge == "low" else tap_values[index - 1] - taps.GAP_V
        print(f"{tap} {edge} end is set by the neighbouring tap at {neighbour:.4f} V, not by a rule")
        assert named == taps.NEIGHBOUR and window[f"{edge}_v"] == pytest.approx(neighbour, abs=1e-6)
        return
    assert named != taps.NEIGHBOUR and " at slow_cold" in named
    sense = -1 if edge == "low" else 1
    found = {}
    for where, offset in (("inside", -0.005), ("past", 0.005)):
        value = window[f"{edge}_v"] + sense * offset
        found[where] = rows_with_tap(engine, sizing.design, index, value, cases)
        print(f"  {tap} at {value:.4f} V, {where}: {[sizer.describe(row) for row in found[where]] or 'feasible'}")
    assert not found["inside"]
    assert any(f"{row.device} {row.quantity} at {row.case}" == named for row in found["past"])


def synthetic(engine, index, rows):
    """A copy of the sizer whose margins are straight lines in one tap: rows maps a name to (zero, slope)."""
    fake = copy.copy(engine)

    def margins(design, cases=None, start=None):
        value = taps.voltages(fake, design["bias"]["divider"])[index]
        return {(name, "rule", "case"): slope * (value - zero) for name, (zero, slope) in rows.items()}

    fake.margins = margins
    return fake


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_tap_window_search_finds_the_nearest_zero_in_either_order(sized, order):
    engine, sizing = sized
    index = sizer.TAPS.index("VTI")
    rows = {"far high": (1.640, -1.0), "near high": (1.600, -2.0), "near low": (1.420, 1.0), "far low": (1.380, 0.5),
            "flat": (5.0, 0.02)}
    if order == "reversed":
        rows = dict(reversed(list(rows.items())))
    fake = synthetic(engine, index, rows)
    tap_values = taps.voltages(fake, sizing.design["bias"]["divider"])
    tap_values[index] = 1.5
    design = copy.deepcopy(sizing.design)
    design["bias"]["divider"] = fake.divider(tap_values)
    window = taps.Search(fake).window(design, taps.voltages(fake, design["bias"]["divider"]), index)
    print(f"{order}: {window}")
    assert window["low_v"] == pytest.approx(1.420, abs=0.001) and window["low_set_by"] == "near low rule at case"
    assert window["high_v"] == pytest.approx(1.600, abs=0.001) and window["high_set_by"] == "near high rule at case"


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_tap_that_breaks_a_rule_moves_into_its_window_or_reports_none(sized, order):
    engine, sizing = sized
    index = sizer.TAPS.index("VTI")
    cases = {
        "window above the tap": ({"low": (1.55, 1.0), "high": (1.65, -1.0)}, (1.55, 1.65)),
        "no window": ({"low": (1.62, 1.0), "high": (1.58, -1.0)}, (1.62, 1.58)),
    }
    for name, (rows, (low, high)) in cases.items():
        if order == "reversed":
            rows = dict(reversed(list(rows.items())))
        fake = synthetic(engine, index, rows)
        tap_values = taps.voltages(fake, sizing.design["bias"]["divider"])
        tap_values[index] = 1.5
        design = copy.deepcopy(sizing.design)
        design["bias"]["divider"] = fake.divider(tap_values)
        window = taps.Search(fake).window(design, taps.voltages(fake, design["bias"]["divider"]), index)
        print(f"{order}, {name}: {window}")
        assert window["low_v"] == pytest.approx(low, abs=0.001) and window["low_set_by"] == "low rule at case"
        assert window["high_v"] == pytest.approx(high, abs=0.001) and window["high_set_by"] == "high rule at case"


# The unbiased state (IBIAS open)

UNBIASED_DECK = """sizer unbiased levels against ngspice
{models}{cells}
xdut inp inn outp outn ibias vcc 0 cml_driver
vramp ramp 0 1
ecc vcc 0 ramp 0 {vcc}
edatap datap 0 ramp 0 {common}
edatan datan 0 ramp 0 {common}
rsp datap inp 50
rsn datan inn 50
rl outp outn 100
.control
set num_threads=1
dc vramp 0.2 1 0.1
let last = length(v(outp)) - 1
{prints}
let supply = -i(ecc)[last]
print supply
.endc
.end
"""
UNBIASED_NODES = {
    "VCC": "vcc", "INP": "inp", "INN": "inn", "IREF": "ibias", "VCP": "xdut.vcp", "VTR": "xdut.xbias.vtr",
    "VTI": "xdut.vti", "VTF": "xdut.vtf", "SIP": "xdut.xpre.sip", "SIN": "xdut.xpre.sin", "EIP": "xdut.xpre.eip",
    "EIN": "xdut.xpre.ein", "PTAIL": "xdut.xpre.ptail", "CA1": "xdut.xpre.ca1", "CA2": "xdut.xpre.ca2",
    "CM": "xdut.xpre.cm", "LP": "xdut.xpre.lp", "LN": "xdut.xpre.ln", "SOP": "xdut.xpre.sop", "SON": "xdut.xpre.son",
    "EOP": "xdut.xpre.eop", "EON": "xdut.xpre.eon", "FCP": "xdut.xpre.fcp", "FCN": "xdut.xpre.fcn",
    "SWP": "xdut.swp", "SWN": "xdut.swn", "TAIL": "xdut.xout.tail", "CP": "xdut.xout.cp", "CN": "xdut.xout.cn",
    "OUTP": "outp", "OUTN": "outn", "SR": "xdut.xbias.sr", "VCAS": "xdut.vcas",
}
SINK_DRAINS = ("SIP", "SIN", "SOP", "SON", "SR")
UNBIASED_CORNERS = {
    "typical": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27),
    "slow_cold/rppd_low": ("mos_ss", "res_bcs", "cap_wcs", "hbt_wcs", 0),
    "slow_hot": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 70),
}


class GateAt(kit.Devices):
    """The tables, with every sink's gate at a given voltage where the sizer takes the reference as off."""

    def __init__(self, devices, gate):
        super().__init__(devices.folder)
        self._ft, self._mos, self.gate = devices._ft, devices._mos, gate

    def sink_a(self, case, mirror, fingers, vgs, vds):
        return super().sink_a(case, mirror, fingers, vgs or self.gate, vds)


@pytest.mark.parametrize("name", UNBIASED_CORNERS)
def test_unbiased_levels_match_ngspice(tmp_path, sized, netlists, name):
    """Every node of the unbiased state against a DC sweep of the rendered netlists with IBIAS open.

    In ngspice the reference gate settles 3 to 15 mV above VSS, where the off diode carries the gate leakage of the
    sinks, which no table holds. Each sink then leaks up to 1.6 times what the sizer reads at VGS 0, and its cascode's
    VBE is up to 12 mV larger at 0 degC, so the sizer puts the sinks' drains that much high, which is the safe side of
    the 1.32 V rule. Every node must agree within 15 mV, and within 2 mV once the sizer reads the sinks at ngspice's
    reference voltage (the 50 ohm input drop of 0.4 mV and the low-current VBE fit are all that is left then)."""
    engine, sizing = sized
    levels = sizing.unbiased[name]
    assert set(levels.nodes) == set(UNBIASED_NODES)
    rendered = netlists(sizing.design)
    cells = "".join(rendered[cell] for cell in CELLS)
    prints = "\n".join(f"let {node.lower()}_v = v({path})[last]\nprint {node.lower()}_v"
                       for node, path in UNBIASED_NODES.items())
    deck = UNBIASED_DECK.format(models=simulate.corner_lines(*UNBIASED_CORNERS[name]), cells=cells,
                                vcc=levels.case.vcc, common=engine.flat["inputs.cm_v"], prints=prints)
    found = simulate.run("unbiased", deck, [f"{node.lower()}_v" for node in UNBIASED_NODES] + ["supply"], tmp_path)
    gate = found["iref_v"]
    at_gate = kit.Driver(GateAt(engine.devices, gate), sizing.design, engine.level_config).evaluate(
        levels.case, biased=False)
    for node in UNBIASED_NODES:
        simulated = found[f"{node.lower()}_v"]
        print(f"{name} unbiased {node}: sizer {levels.nodes[node]:.4f} V, at ngspice's IREF {at_gate.nodes[node]:.4f} V,"
              f" ngspice {simulated:.4f} V")
    print(f"{name} unbiased: supply {levels.currents['supply_a'] * 1e3:.4f} mA against {found['supply'] * 1e3:.4f} mA")
    assert 0 <= gate < 0.02
    for node in UNBIASED_NODES:
        simulated = found[f"{node.lower()}_v"]
        if node == "IREF":
            continue
        assert levels.nodes[node] == pytest.approx(simulated, abs=0.015), node
        assert at_gate.nodes[node] == pytest.approx(simulated, abs=0.002), node
        if node in SINK_DRAINS:
            assert levels.nodes[node] > simulated - 0.001, node
    assert levels.currents["supply_a"] == pytest.approx(found["supply"], rel=0.01)


VBE_DECK = """npn13G2 VBE at low current
{models}
xq c b 0 0 npn13G2 Nx={nx}
vb b 0 0.5
vc c 0 {vce}
.control
set num_threads=1
{points}
.endc
.end
"""
VBE_POINTS = [0.50, 0.55, 0.60, 0.65, 0.70, 0.75]


@pytest.mark.parametrize("hbt, temp", [("hbt_typ", 27), ("hbt_wcs", 0), ("hbt_wcs", 70), ("hbt_bcs", 0)])
def test_low_current_vbe_fit_matches_ngspice(tmp_path, sized, hbt, temp):
    """The fit below the swept currents against ngspice, down past the least current of the unbiased state."""
    engine, sizing = sized
    cases = [levels for levels in sizing.unbiased.values() if levels.case.hbt == hbt and levels.case.temp == temp]
    least = min(values["ic_a"] for levels in cases for values in levels.npn.values())
    counts = sorted({sizer._get(sizing.design, path) for role, (path, _) in sizer.ROLES.items()
                     if role in ("input follower", "output follower", "sink cascode")})
    points = "\n".join(f"alter vb dc = {vbe:.3f}\nop\nlet ic{index} = -i(vc)\nprint ic{index}"
                       for index, vbe in enumerate(VBE_POINTS))
    lowest = math.inf
    for nx in counts:
        deck = VBE_DECK.format(models=simulate.corner_lines(None, None, None, hbt, temp), nx=nx, vce=0.8, points=points)
        found = simulate.run("vbe", deck, [f"ic{index}" for index in range(len(VBE_POINTS))], tmp_path / f"nx{nx}")
        case = kit.Case(hbt, hbt, "mos_tt", hbt, 0.0, temp, 2.5)
        for index, vbe in enumerate(VBE_POINTS):
            current = found[f"ic{index}"]
            lowest = min(lowest, current)
            fitted = engine.devices.npn(case, nx, current, 0.8)[0]
            print(f"{hbt} {temp} degC Nx={nx}: Ic {current:.3e} A at VBE {vbe:.3f} V in ngspice, {fitted:.4f} V "
                  "from the tables")
            assert fitted == pytest.approx(vbe, abs=0.001)
    print(f"least npn13G2 current of the unbiased state at {hbt} {temp} degC: {least:.3e} A, checked down to "
          f"{lowest:.3e} A")
    assert lowest < least


@pytest.mark.parametrize("device, quantity, rule, name, inside, outside", [
    ("XBIAS.XQKR", "vce", "VCE limit", "slow_cold/rppd_low", 1.499, 1.501),
    ("XBIAS.XQKR", "vce", "VCE", "slow_cold/rppd_low", 1.399, 1.401),
    ("XPRE.XQKOP", "vce", "VCE limit", "fast_cold", 1.499, 1.501),
    ("XBIAS.XMKR", "vds", "VDS", "slow_hot", 1.319, 1.321),
    ("XPRE.XMKIP", "vds", "VDS", "slow_hot", 1.319, 1.321),
    ("XOUT.XMT", "vgd", "VGD", "slow_hot", -1.319, -1.321),
])
def test_unbiased_rule_just_past_its_limit_is_infeasible(sized, device, quantity, rule, name, inside, outside):
    engine, sizing = sized
    words = f"{device} {rule} {abs(outside):.3f} at {name}/unbiased,"
    found = {}
    for value in (inside, outside):
        levels = copy.deepcopy(sizing.unbiased[name])
        (levels.npn.get(device) or levels.mos[device])[quantity] = value
        found[value] = [sizer.describe(row) for row in sizer.failures(sizer.headroom_rows([levels], engine.config))]
        print(f"{device} {quantity} {value} at {name}/unbiased: {found[value] or 'feasible'}")
    assert not [line for line in found[inside] if line.startswith(f"{device} {rule} ")]
    assert any(line.startswith(words) for line in found[outside])


def test_unbiased_state_judges_every_device_on_the_breakdown_rules(sized):
    engine, sizing = sized
    biased = {row.device for row in sizer.biased_rows(sizing.rows) if row.device.startswith("X")}
    rows = sizer.unbiased_rows(sizing.rows)
    quantities = {row.quantity for row in rows}
    print(f"{len({row.device for row in rows})} devices judged unbiased on {sorted(quantities)}, "
          f"{len({row.case for row in rows})} cases")
    assert {row.device for row in rows} == biased
    assert quantities == {"VCE", "VCE limit", "VGS", "VDS", "VGD"}
    assert {row.case for row in rows} == {f"{case.name}/unbiased" for case in engine.cases}
    levels = copy.deepcopy(sizing.unbiased["slow_cold"])
    levels.npn["XOUT.XQC2"]["vbc"] = 0.5
    assert not sizer.failures(sizer.headroom_rows([levels], engine.config))


def test_infeasible_in_the_unbiased_state_names_device_and_case(tmp_path, capsys, shared_ngspice):
    """With the lv MOS rule at 1.15 V the output tail, whose bleed holds it near 1.16 V at slow_hot, breaks it."""
    path = tmp_path / "config.toml"
    path.write_text(CONFIG.read_text().replace("mos_max_v = 1.32", "mos_max_v = 1.15"))
    record = tmp_path / "record.json"
    status = main(["resize", str(path), "--record", str(record), "--runs", str(tmp_path / "runs")])
    message = capsys.readouterr().err
    print(message.strip())
    assert status == 1 and not record.exists()
    assert re.search(r"XOUT\.XMT VDS 1\.1\d\d at slow_hot/unbiased, at most 1\.150", message)


class NoLeakage(kit.Devices):
    def sink_a(self, case, mirror, fingers, vgs, vds):
        return 0.0 if vgs == 0 else super().sink_a(case, mirror, fingers, vgs, vds)


def test_unbiased_state_needs_the_mos_table_at_vgs_0(sized):
    engine, sizing = sized
    case = engine.typical
    rows = []
    for gate, drain, current in ((0.01, 0.0, 0.0), (0.01, 1.3, 1.0), (1.3, 0.0, 0.0), (1.3, 1.3, 10.0)):
        rows.append({"corner": case.mos, "temp_c": case.temp, "device": kit.MOS_DEVICE, "l_um": 2.0,
                     "finger_w_um": 12.0, "vgs_v": gate, "vds_v": drain, "id_ua_per_um": current})
    devices = kit.Devices()
    devices._ft = engine.devices._ft
    devices._mos = {case.mos: tables.MosTable(case.mos, rows)}
    with pytest.raises(tables.TableError, match="outside the table") as error:
        kit.Driver(devices, sizing.design, engine.level_config).evaluate(case, biased=False)
    print(f"table from 10 mV of VGS: {error.value}")
    leakless = NoLeakage(engine.devices.folder)
    leakless._ft, leakless._mos = engine.devices._ft, engine.devices._mos
    with pytest.raises(kit.LevelError, match="no VBE") as error:
        kit.Driver(leakless, sizing.design, engine.level_config).evaluate(case, biased=False)
    print(f"sinks without leakage: {error.value}")


TAP_ENDS_IN_NGSPICE = {
    "VTR low": ("VTR", "low", False, "v(xdut.vcas)[last] - v(xdut.xbias.sr)[last]", "XBIAS.XQKR VCE", 1.4),
    "VTF low": ("VTF", "low", True, "v(xdut.xpre.son)[last]", "XPRE.XMKON VDS", 0.25),
}


@pytest.mark.parametrize("name", TAP_ENDS_IN_NGSPICE)
def test_tap_end_holds_in_ngspice(tmp_path, sized, name):
    """A tap 5 mV inside and 5 mV past the end of its window that a rule sets at slow_cold with low rppd, in ngspice."""
    engine, sizing = sized
    tap, edge, biased, expression, quantity, limit = TAP_ENDS_IN_NGSPICE[name]
    window = sizing.window["taps"][tap]
    case = next(case for case in engine.cases if case.name == "slow_cold/rppd_low")
    assert window[f"{edge}_set_by"].startswith(quantity) and window[f"{edge}_set_by"].endswith(
        "slow_cold/rppd_low" + ("" if biased else "/unbiased"))
    sense = -1 if edge == "low" else 1
    found = {}
    for where, offset in (("inside", -0.005), ("past", 0.005)):
        tap_values = derived_taps(sizing)
        tap_values[sizer.TAPS.index(tap)] = window[f"{edge}_v"] + sense * offset
        design = copy.deepcopy(sizing.design)
        design["bias"]["divider"] = engine.divider(tap_values)
        cells = "".join(netlist.render(cell, design) for cell in CELLS)
        prints = f"let quantity = {expression}\nprint quantity"
        if biased:
            deck = LEVELS_DECK.format(models=simulate.corner_lines(*CORNER_LINES[case.name]), cells=cells,
                                      vcc=case.vcc, inp=sizing.levels[case.name].nodes["INP"],
                                      inn=sizing.levels[case.name].nodes["INN"], prints=prints)
        else:
            deck = UNBIASED_DECK.format(models=simulate.corner_lines(*CORNER_LINES[case.name]), cells=cells,
                                        vcc=case.vcc, common=engine.flat["inputs.cm_v"], prints=prints)
        found[where] = simulate.run("tap", deck, ["quantity"], tmp_path / where)["quantity"]
        print(f"{tap} at {tap_values[sizer.TAPS.index(tap)]:.4f} V, {where} the {edge} end: {quantity} {found[where]:.4f} V "
              f"in ngspice at {case.name}{'' if biased else '/unbiased'}, limit {limit} V")
    if quantity.endswith("VCE"):
        assert found["inside"] < limit < found["past"]
    else:
        assert found["inside"] > limit > found["past"]
