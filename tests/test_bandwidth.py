"""Bandwidth estimate against hand values and ngspice"""

import copy
import math

import numpy as np
import pytest

from tupcml import ROOT, bandwidth, record as records, simulate, sizer
from tupcml import levels as kit, passives

CONFIG = ROOT / "configs" / "cml_driver.toml"
CELLS = ("driver_output", "driver_predriver", "driver_bias", "cml_driver")
CORNERS = {
    "typical": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27),
    "slow_hot": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 70),
}
SEED = 1

# Variants at typical: a quarter more output follower current, and a sixth less predriver load
FOLLOWER_FINGERS = 26
LOAD_L_UM = 1.1


def drop_factor():
    return 10 ** (bandwidth.DROP_DB / 10)


def one_pole_hand_hz(pole_hz, reference_hz=bandwidth.REFERENCE_HZ):
    """Frequency at which one pole lies DROP_DB under its gain at the reference frequency."""
    return pole_hz * math.sqrt((1 + (reference_hz / pole_hz) ** 2) * drop_factor() - 1)


# Fixtures shared by the tests

@pytest.fixture(scope="module")
def engine(devices):
    return sizer.Sizer(sizer.load_config(CONFIG), devices)


@pytest.fixture(scope="module")
def design():
    return records.load(records.default_path())


def variants(design):
    follower = copy.deepcopy(design)
    follower["predriver"]["output_follower"]["sink_fingers"] = FOLLOWER_FINGERS
    load = copy.deepcopy(design)
    load["predriver"]["load"]["l_um"] = LOAD_L_UM
    return {"record": design, "more follower current": follower, "smaller predriver load": load}


def case_levels(engine, design, name):
    return engine.evaluate(design, [case for case in engine.cases if case.name == name])[0]


def ac_deck(rendered, corner):
    cells = "".join(rendered[cell] for cell in CELLS)
    title, _, rest = (ROOT / "benches" / "ac.sp").read_text().partition("\n")
    return f"{title}\n.param vdd=2.5\n{simulate.corner_lines(*CORNERS[corner])}{cells}{rest}"


# Half-circuit devices in the rendered driver: collector, base and emitter nodes
TERMINALS = {
    "XPRE.XQIP": ("vcc", "xdut.xpre.bip", "xdut.xpre.eip"),
    "XPRE.XQKIP": ("xdut.xpre.eip", "xdut.vti", "xdut.xpre.sip"),
    "XPRE.XQ1": ("xdut.xpre.ca1", "xdut.xpre.eip", "xdut.xpre.ptail"),
    "XPRE.XQC1": ("xdut.xpre.ln", "xdut.vcp", "xdut.xpre.ca1"),
    "XPRE.XQFN": ("xdut.xpre.fcn", "xdut.xpre.ln", "xdut.xpre.eon"),
    "XPRE.XQKON": ("xdut.xpre.eon", "xdut.vtf", "xdut.xpre.son"),
    "XOUT.XQS1": ("xdut.xout.cp", "xdut.swn", "xdut.xout.tail"),
    "XOUT.XQC1": ("outp", "xdut.vcas", "xdut.xout.cp"),
}


def op_name(device, quantity):
    return f"{device.lower().replace('.', '_')}_{quantity}"


def collector_current(design, device):
    """ngspice expression of a half-circuit device's collector current, summed over a side split into instances."""
    split = {"XOUT.XQS": design["output_stage"]["switch"], "XPRE.XQIP": design["predriver"]["input_follower"],
             "XPRE.XQ1": design["predriver"]["pair"]}
    part = next((part for prefix, part in split.items() if device.startswith(prefix)), None)
    if part is not None and part["instances"] > 1:
        letters = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"[:part["instances"]]
        return " + ".join(f"@q.xdut.{device.lower()}{letter.lower()}.qnpn13g2[ic]" for letter in letters)
    return f"@q.xdut.{device.lower()}.qnpn13g2[ic]"


def op_deck(rendered, design, corner):
    """The ac bench with its analysis replaced by an operating point that prints every half-circuit device."""
    prints = []
    for device, (collector, _, emitter) in TERMINALS.items():
        prints += [f"let {op_name(device, 'vce')} = v({collector}) - v({emitter})",
                   f"let {op_name(device, 'ic')} = {collector_current(design, device)}",
                   f"print {op_name(device, 'vce')} {op_name(device, 'ic')}"]
    deck = ac_deck(rendered, corner)
    control = deck[deck.index(".control"):deck.index(".endc")]
    return deck.replace(control, ".control\nset num_threads=1\nop\n" + "\n".join(prints) + "\n")


@pytest.fixture(scope="module")
def bench(design, netlists, ngspice_runs):
    """The ac bench on the record at both corners and on the variants at typical, two runs at a time."""
    runs = {("record", corner): ac_deck(netlists(design), corner) for corner in CORNERS}
    runs.update({(name, "typical"): ac_deck(netlists(variant), "typical") for name, variant in variants(design).items()
                 if name != "record"})
    jobs = [simulate.Job("ac", deck, ("bw_ghz", "dc_gain_db", "reference_db"), seed=SEED) for deck in runs.values()]
    wanted = tuple(op_name(device, quantity) for device in TERMINALS for quantity in ("vce", "ic"))
    jobs.append(simulate.Job("op", op_deck(netlists(design), design, "typical"), wanted, seed=SEED))
    found = ngspice_runs.run_all(jobs, processes=2)
    return dict(zip(list(runs) + [("operating point", "typical")], found))


# Solver against hand values

def rc_network(resistor_ohm, capacitor_f):
    network = bandwidth.Network()
    network.resistor("in", bandwidth.GROUND, bandwidth.SOURCE_OHM)
    network.resistor("in", bandwidth.GROUND, resistor_ohm)
    network.capacitor("in", bandwidth.GROUND, capacitor_f, "in")
    return network


def test_single_node_matches_hand_calculation():
    """One RC node behind the 50 ohm source: its -3 dB point, DC gain and time constant by hand."""
    resistor = 100.0
    parallel = resistor * bandwidth.SOURCE_OHM / (resistor + bandwidth.SOURCE_OHM)
    pole_hz = 20e9
    capacitor = 1 / (2 * math.pi * parallel * pole_hz)
    network = rc_network(resistor, capacitor)
    gain = lambda frequencies: network.transfer("in", "in", frequencies, bandwidth.SOURCE_OHM)
    found = bandwidth.corner_frequency(gain)
    hand = one_pole_hand_hz(pole_hz)
    dc = abs(gain(np.array([0.0]))[0])
    tau = network.time_constants()["in"]
    print(f"pole {pole_hz / 1e9:g} GHz: -3 dB from 1 GHz {found / 1e9:.6f} GHz, hand {hand / 1e9:.6f} GHz; "
          f"DC gain {dc:.6f}, hand {resistor / (resistor + bandwidth.SOURCE_OHM):.6f}; "
          f"time constant {tau * 1e12:.4f} ps, hand {parallel * capacitor * 1e12:.4f} ps")
    assert found == pytest.approx(hand, rel=1e-6)
    assert dc == pytest.approx(resistor / (resistor + bandwidth.SOURCE_OHM), rel=1e-9)
    assert tau == pytest.approx(parallel * capacitor, rel=1e-9)


def stage(collector_ohm=200.0, emitter_ohm=None, cbc=0.0):
    """One npn13G2 hybrid-pi behind the source, common emitter with a collector load or follower with an
    emitter load."""
    device = bandwidth.SmallSignal(nx=1, ic_a=2.6e-3, vce=0.8, gm=0.1, r_pi=1000.0, rb=20.0, re=5.0, cbe=0.0,
                                   cbc=cbc, ccs=0.0)
    network = bandwidth.Network()
    network.resistor("b", bandwidth.GROUND, bandwidth.SOURCE_OHM)
    if emitter_ohm is None:
        bandwidth.add_npn(network, "q", "c", "b", bandwidth.GROUND, device)
        network.resistor("c", bandwidth.GROUND, collector_ohm)
        output = "c"
    else:
        bandwidth.add_npn(network, "q", bandwidth.GROUND, "b", "e", device)
        network.resistor("e", bandwidth.GROUND, emitter_ohm)
        output = "e"
    return network, device, output


def test_hybrid_pi_gain_and_miller_match_hand_calculation():
    """Common emitter and follower gain with rb and re, and the resistance that Cbc sees, by hand."""
    network, device, output = stage(cbc=5e-15)
    beta = device.gm * device.r_pi
    driven = bandwidth.SOURCE_OHM + device.rb
    inner = device.r_pi + (beta + 1) * device.re
    hand = -beta * 200.0 / (driven + inner)
    found = network.transfer("b", output, [0.0], bandwidth.SOURCE_OHM)[0]

    # Cbc sees R1 + R_C + Gm R1 R_C, with R1 the base node's resistance and Gm the degenerated transconductance
    base_ohm = driven * inner / (driven + inner)
    transconductance = beta / inner
    miller_ohm = base_ohm + 200.0 + transconductance * base_ohm * 200.0
    tau = network.time_constants()["b"]
    print(f"common emitter: gain {found.real:.6f}{found.imag:+.2e}j, hand {hand:.6f}; Cbc time constant "
          f"{tau * 1e12:.5f} ps, hand {5e-15 * miller_ohm * 1e12:.5f} ps")
    assert found.real == pytest.approx(hand, rel=1e-9) and abs(found.imag) < 1e-12
    assert tau == pytest.approx(5e-15 * miller_ohm, rel=1e-9)

    network, device, output = stage(emitter_ohm=100.0)
    hand = (beta + 1) * 100.0 / (driven + device.r_pi + (beta + 1) * (device.re + 100.0))
    found = network.transfer("b", output, [0.0], bandwidth.SOURCE_OHM)[0]
    print(f"follower: gain {found.real:.6f}, hand {hand:.6f}")
    assert found.real == pytest.approx(hand, rel=1e-9)


def test_search_end_is_a_limit():
    """A -3 dB point just inside 200 GHz is found, and one just past it is an error."""
    for pole_hz, inside in ((0.99 * 200e9 / math.sqrt(drop_factor() - 1), True),
                            (1.01 * 200e9 / math.sqrt(drop_factor() - 1), False)):
        parallel = bandwidth.SOURCE_OHM * 100.0 / (bandwidth.SOURCE_OHM + 100.0)
        network = rc_network(100.0, 1 / (2 * math.pi * parallel * pole_hz))
        gain = lambda frequencies: network.transfer("in", "in", frequencies, bandwidth.SOURCE_OHM)
        hand = one_pole_hand_hz(pole_hz)
        print(f"pole {pole_hz / 1e9:.2f} GHz: hand -3 dB point {hand / 1e9:.2f} GHz")
        if inside:
            assert bandwidth.corner_frequency(gain) == pytest.approx(hand, rel=1e-6)
        else:
            with pytest.raises(bandwidth.BandwidthError, match="stays within"):
                bandwidth.corner_frequency(gain)


def test_first_crossing_is_taken():
    """With a dip under -3 dB at one frequency and a roll-off at another, the lower one is the bandwidth."""
    def gain(low_hz, high_hz):
        def response(frequencies):
            frequencies = np.asarray(frequencies)
            dip = 1 - 0.5 * np.exp(-np.log(frequencies / low_hz) ** 2 / 0.01)
            return dip / (1 + 1j * frequencies / high_hz)
        return response

    for low_hz, high_hz in ((5e9, 40e9), (40e9, 5e9)):
        found = bandwidth.corner_frequency(gain(low_hz, high_hz))
        hand = one_pole_hand_hz(high_hz)
        print(f"dip at {low_hz / 1e9:g} GHz, pole at {high_hz / 1e9:g} GHz (alone {hand / 1e9:.3f} GHz): bandwidth "
              f"{found / 1e9:.3f} GHz")
        if low_hz < high_hz:
            assert found < low_hz
        else:
            assert found == pytest.approx(hand, rel=1e-6)


def test_dominant_node_is_the_largest_in_either_order():
    for constants in ({"SWN": 7e-12, "OUTP": 4e-12}, {"OUTP": 4e-12, "SWN": 7e-12}):
        estimate = bandwidth.Estimate("case", 1e10, 10.0, 10.0, 1e10, constants)
        print(f"{constants}: {estimate.dominant}")
        assert estimate.dominant == "SWN"


# Driver against ngspice

@pytest.mark.parametrize("corner", CORNERS)
def test_estimate_matches_ac_bench(devices, engine, design, bench, corner):
    """The first prediction at typical must lie within 20 % of the ac bench; slow_hot is held to the same."""
    levels = case_levels(engine, design, corner)
    estimate = bandwidth.estimate(devices, design, levels)
    figures = bench[("record", corner)]
    ratio = estimate.bandwidth_hz / 1e9 / figures["bw_ghz"]
    print(f"{corner}: estimate {estimate.bandwidth_hz / 1e9:.3f} GHz, ac bench {figures['bw_ghz']:.3f} GHz, "
          f"ratio {ratio:.3f}; zero-value sum {estimate.zero_value_hz / 1e9:.3f} GHz")
    for node, tau in estimate.time_constants.items():
        print(f"  {node}: {tau * 1e12:.3f} ps")

    # gain at 1 GHz against the bench's reference, because below 100 MHz self-heating lowers the bench's gain
    bench_gain = 10 ** (figures["reference_db"] / 20)
    print(f"{corner}: gain {estimate.dc_gain:.3f} at DC and {estimate.reference_gain:.3f} at 1 GHz, ac bench "
          f"{bench_gain:.3f} at 1 GHz and {10 ** (figures['dc_gain_db'] / 20):.3f} at 10 MHz")

    # output node by hand: the cascode's Cbc sees its rb in series with the load
    cascode = estimate.devices["XOUT.XQC1"]
    load = design["output_stage"]["load"]
    r_bt = passives.rppd_ohm(load["w_um"], load["l_um"], levels.case.rsh, levels.case.temp) / load["units"]
    load_ohm = r_bt * design["r_l_ohm"] / 2 / (r_bt + design["r_l_ohm"] / 2)
    grounded = bandwidth.PAD_F + load["units"] * passives.rppd_end_capacitance(load) + cascode.ccs + cascode.cbc
    hand = load_ohm * grounded + cascode.rb * cascode.cbc
    print(f"{corner}: output time constant {estimate.time_constants['OUTP'] * 1e12:.4f} ps, hand "
          f"{hand * 1e12:.4f} ps ({load_ohm:.2f} ohm, {grounded * 1e15:.1f} fF)")

    assert 0.8 <= ratio <= 1.2
    assert estimate.dc_gain == pytest.approx(bench_gain, rel=0.1)
    assert estimate.time_constants["OUTP"] == pytest.approx(hand, rel=1e-6)


def test_balanced_point_matches_ngspice(devices, engine, design, bench):
    """Collector current and VCE of every half-circuit device against an ngspice operating point at typical."""
    point = bandwidth.balanced_point(devices, design, case_levels(engine, design, "typical"))
    figures = bench[("operating point", "typical")]
    for device in TERMINALS:
        _, current, vce = point[device]
        print(f"{device}: {current * 1e3:.4f} mA against {figures[op_name(device, 'ic')] * 1e3:.4f} mA, VCE "
              f"{vce:.4f} V against {figures[op_name(device, 'vce')]:.4f} V")
    for device in TERMINALS:
        assert point[device][1] == pytest.approx(figures[op_name(device, "ic")], rel=0.01), device
        assert point[device][2] == pytest.approx(figures[op_name(device, "vce")], abs=0.02), device


@pytest.fixture(scope="module")
def variant_figures(devices, engine, design, bench):
    found = {}
    for name, variant in variants(design).items():
        levels = case_levels(engine, variant, "typical")
        estimate = bandwidth.estimate(devices, variant, levels)
        found[name] = (estimate, bench[(name, "typical")]["bw_ghz"], levels)
        print(f"{name}: estimate {estimate.bandwidth_hz / 1e9:.3f} GHz (zero-value {estimate.zero_value_hz / 1e9:.3f},"
              f" LN {estimate.time_constants['LN'] * 1e12:.3f} ps, SWN {estimate.time_constants['SWN'] * 1e12:.3f} ps,"
              f" follower {levels.npn['XPRE.XQFN']['ic_a'] * 1e3:.2f} mA), ac bench "
              f"{found[name][1]:.3f} GHz")
    return found


def test_more_follower_current_raises_the_estimate(variant_figures):
    record, faster = variant_figures["record"], variant_figures["more follower current"]
    assert faster[2].npn["XPRE.XQFN"]["ic_a"] > record[2].npn["XPRE.XQFN"]["ic_a"]
    assert faster[0].bandwidth_hz > record[0].bandwidth_hz
    assert faster[1] > record[1]


def test_smaller_predriver_load_moves_the_estimate_as_the_bench(variant_figures):
    """The load node's own time constant falls, and the estimate follows the bench."""
    record, smaller = variant_figures["record"], variant_figures["smaller predriver load"]
    assert smaller[0].time_constants["LN"] < record[0].time_constants["LN"]
    assert smaller[0].zero_value_hz > record[0].zero_value_hz
    assert (smaller[0].bandwidth_hz > record[0].bandwidth_hz) == (smaller[1] > record[1])


@pytest.mark.xfail(strict=False, reason=(
    "a smaller predriver load lowers the follower's inductive output impedance, so the switch base peaks less: "
    "in a run of this file on the committed record, 1.1 um of load instead of 1.32 um took the estimate from "
    "17.495 to 17.470 GHz and the ac bench from 16.613 to 16.560 GHz at typical"))
def test_smaller_predriver_load_raises_the_estimate(variant_figures):
    record, smaller = variant_figures["record"], variant_figures["smaller predriver load"]
    print(f"estimate {record[0].bandwidth_hz / 1e9:.3f} GHz with the record's load, "
          f"{smaller[0].bandwidth_hz / 1e9:.3f} GHz with {LOAD_L_UM} um")
    assert smaller[0].bandwidth_hz > record[0].bandwidth_hz


# Garbled inputs

@pytest.fixture(scope="module")
def typical_levels(engine, design):
    return case_levels(engine, design, "typical")


def test_mirrored_input_state_gives_the_same_estimate(devices, design, typical_levels):
    """The balanced point is built from both sides of each pair, so INP low must give exactly what INP high gives."""
    mirrored = copy.deepcopy(typical_levels)
    for first, second in (("XPRE.XQIP", "XPRE.XQIN"), ("XPRE.XQKIP", "XPRE.XQKIN"), ("XPRE.XQ1", "XPRE.XQ2"),
                          ("XPRE.XQC1", "XPRE.XQC2"), ("XPRE.XQFP", "XPRE.XQFN"), ("XPRE.XQKOP", "XPRE.XQKON"),
                          ("XOUT.XQS1", "XOUT.XQS2"), ("XOUT.XQC1", "XOUT.XQC2")):
        mirrored.npn[first], mirrored.npn[second] = typical_levels.npn[second], typical_levels.npn[first]
    for first, second in (("INP", "INN"), ("LP", "LN"), ("FCP", "FCN"), ("OUTP", "OUTN")):
        mirrored.nodes[first], mirrored.nodes[second] = typical_levels.nodes[second], typical_levels.nodes[first]
    high = bandwidth.estimate(devices, design, typical_levels)
    low = bandwidth.estimate(devices, design, mirrored)
    print(f"INP high {high.bandwidth_hz / 1e9:.6f} GHz, INP low {low.bandwidth_hz / 1e9:.6f} GHz")
    assert low.bandwidth_hz == pytest.approx(high.bandwidth_hz, rel=1e-12)


def garbled(levels, change):
    broken = copy.deepcopy(levels)
    change(broken)
    return broken


GARBLED = {
    "device missing": (lambda levels: levels.npn.pop("XOUT.XQS2"), "no device XOUT.XQS2"),
    "negative current": (lambda levels: levels.npn["XPRE.XQFN"].update(ic_a=-2e-3), "XPRE.XQFN carries"),
    "current not a number": (lambda levels: levels.npn["XPRE.XQ1"].update(ic_a=float("nan")), "XPRE.XQ1 carries"),
    "pair without current": (lambda levels: [levels.npn[name].update(ic_a=0.0) for name in ("XOUT.XQC1", "XOUT.XQC2")],
                             "XOUT.XQC1 carries no current"),
    "node missing": (lambda levels: levels.nodes.pop("VCAS"), "node VCAS"),
    "cascode base below the tail": (lambda levels: levels.nodes.update(VCAS=0.5), "XOUT.XQS1 has a VCE"),
    "sink emitter missing": (lambda levels: levels.npn["XPRE.XQKON"].pop("ve"), "emitters of XPRE.XQKOP"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_levels_raise(devices, design, typical_levels, name):
    change, message = GARBLED[name]
    with pytest.raises(bandwidth.BandwidthError, match=message) as caught:
        bandwidth.estimate(devices, design, garbled(typical_levels, change))
    print(f"{name}: {caught.value}")


@pytest.mark.parametrize("target_v", [0.02, -0.02])
def test_balanced_vce_at_zero_is_a_limit(devices, design, typical_levels, target_v):
    """The switch's VCE at the balanced point must be positive; VCAS is moved to put it just either side of 0 V."""
    point = bandwidth.balanced_point(devices, design, typical_levels)
    shift = point["XOUT.XQS1"][2] - target_v
    levels = garbled(typical_levels, lambda levels: levels.nodes.update(VCAS=levels.nodes["VCAS"] - shift))
    if target_v > 0:
        vce = bandwidth.balanced_point(devices, design, levels)["XOUT.XQS1"][2]
        estimate = bandwidth.estimate(devices, design, levels)
        print(f"VCAS lowered by {shift:.3f} V: switch VCE {vce:.3f} V, estimate {estimate.bandwidth_hz / 1e9:.3f} GHz")
        assert 0 < vce < 2 * target_v
    else:
        with pytest.raises(bandwidth.BandwidthError, match="XOUT.XQS1 has a VCE of -0.0") as caught:
            bandwidth.estimate(devices, design, levels)
        print(f"VCAS lowered by {shift:.3f} V: {caught.value}")


def test_unsettled_balanced_point_raises(devices, design, typical_levels, monkeypatch):
    """At typical the placement settles on its fifth pass, so three passes must fail and the default must not."""
    settled = bandwidth.balanced_point(devices, design, typical_levels)
    print(f"{bandwidth.PLACEMENTS} placements: switch {settled['XOUT.XQS1'][1] * 1e3:.4f} mA")
    monkeypatch.setattr(bandwidth, "PLACEMENTS", 3)
    with pytest.raises(bandwidth.BandwidthError, match="did not settle in 3") as caught:
        bandwidth.balanced_point(devices, design, typical_levels)
    print(caught.value)


def test_garbled_record_raises(devices, design, typical_levels):
    broken = copy.deepcopy(design)
    del broken["predriver"]["series"]
    with pytest.raises(bandwidth.BandwidthError, match="series") as caught:
        bandwidth.estimate(devices, broken, typical_levels)
    print(caught.value)
    broken = copy.deepcopy(design)
    broken["output_stage"]["switch"]["nx"] = 0
    with pytest.raises(bandwidth.BandwidthError, match="switch.nx") as caught:
        bandwidth.estimate(devices, broken, typical_levels)
    print(caught.value)


def test_missing_table_raises(tmp_path, design, typical_levels):
    with pytest.raises(bandwidth.BandwidthError, match="missing") as caught:
        bandwidth.estimate(kit.Devices(tmp_path), design, typical_levels)
    print(caught.value)


KIT_DECK = """kit constants of the estimate
{models}
XQ c b e 0 npn13G2 Nx={nx}
vc c 0 1.5
vb b 0 0.9
ve e 0 0
va a 0 dc 0 ac 1
xr a 0 0 rppd w={w}u l={l}u
.control
set num_threads=1
op
let re = @xq:npn13g2_nx_vbic[re]
let xre = @xq:npn13g2_nx_vbic[xre]
print re xre
ac lin 1 100meg 100meg
let rppd_f = imag(-i(va)) / (2 * 3.141592653589793 * 100e6)
print rppd_f
.endc
.end
"""


@pytest.mark.parametrize("hbt, nx", [("hbt_typ", 9), ("hbt_wcs", 2)])
def test_kit_constants_match_ngspice(tmp_path, design, hbt, nx):
    """Emitter resistance and its exponent as ngspice reads the kit's card, and an R_BT unit's end capacitance
    against an AC run with its far end grounded."""
    load = design["output_stage"]["load"]
    deck = KIT_DECK.format(models=simulate.corner_lines(None, "res_typ", None, hbt, 27), nx=nx, w=load["w_um"],
                           l=load["l_um"])
    found = simulate.run("kit", deck, ("re", "xre", "rppd_f"), tmp_path)
    resistance = bandwidth.emitter_resistance(hbt, nx, bandwidth.HBT_TNOM)
    capacitance = passives.rppd_end_capacitance(load)
    print(f"{hbt}, Nx = {nx}: re {resistance:.4f} ohm, ngspice {found['re']:.4f} ohm; xre "
          f"{bandwidth.RE_TEMP_EXPONENT}, ngspice {found['xre']}; rppd {load['w_um']} x {load['l_um']} um end "
          f"{capacitance * 1e15:.3f} fF, ngspice {found['rppd_f'] * 1e15:.3f} fF")
    assert resistance == pytest.approx(found["re"], rel=1e-3)
    assert bandwidth.RE_TEMP_EXPONENT == pytest.approx(found["xre"])
    assert capacitance == pytest.approx(found["rppd_f"], rel=0.1)


def test_unknown_corner_has_no_emitter_resistance():
    with pytest.raises(bandwidth.BandwidthError, match="nokit") as caught:
        bandwidth.emitter_resistance("nokit", 9, 27.0)
    print(caught.value)
    typical = bandwidth.emitter_resistance("hbt_typ", 4, bandwidth.HBT_TNOM)
    print(f"hbt_typ, Nx = 4 at tnom: {typical:.3f} ohm")
    assert typical == pytest.approx(bandwidth.RE_OHM_NX4)
