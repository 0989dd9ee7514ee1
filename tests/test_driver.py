"""Driver bench figures against hand values"""

import math
import os
import shutil
import subprocess
import sys
import time

import pytest

from tupcml import ROOT, record as records, simulate
from tupcml.measure import prbs, raw, stress

SUPPLY_V = 2.5
REFERENCE_A = 100e-6
CELLS = ("driver_output", "driver_predriver", "driver_bias", "cml_driver")
PAD_F = 100e-15
# Seed the ac and dc benches at typical as the loop does, so that one run of each deck serves both
SEED = 1


def rppd_ohm(w_um, l_um):
    return 260.0 * l_um / (w_um + 0.006) + 70.0 / w_um


def bench(name, cells, models):
    """Return a bench deck with the supply, the models and the cells inserted after its title."""
    title, _, rest = (ROOT / "benches" / name).read_text().partition("\n")
    return f"{title}\n.param vdd={SUPPLY_V}\n{models}{cells}{rest}"


@pytest.fixture(scope="module")
def design():
    return records.load(records.default_path())


@pytest.fixture(scope="module")
def typical():
    return simulate.corner_lines("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27)


@pytest.fixture(scope="module")
def driver_cells(design, netlists):
    rendered = netlists(design)
    return "".join(rendered[cell] for cell in CELLS)


# ac bench against a known pole
def pole_stand_in(pole_hz, gain=3.0):
    """Return a cml_driver whose differential output has one pole at pole_hz, driven from ideal sources."""
    capacitance = 1 / (2 * math.pi * 1e3 * pole_hz)
    return f"""
.subckt cml_driver INP INN OUTP OUTN IBIAS VCC VSS
ein a VSS INP INN 1
rpole a b 1k
cpole b VSS {capacitance!r}
ep OUTP VSS b VSS {gain / 2!r}
en OUTN VSS b VSS {-gain / 2!r}
rbias VCC VSS 1k
rref IBIAS VSS 10k
.ends cml_driver
"""


REFERENCE_HZ = 1e9


@pytest.mark.parametrize("pole_hz", [5e9, 20e9])
def test_ac_bench_finds_known_pole(tmp_path, pole_hz):
    """Check the bench's -3 dB point against one pole by hand, taken against the gain at 1 GHz."""
    hand_hz = pole_hz * math.sqrt(2 * (1 + (REFERENCE_HZ / pole_hz) ** 2) - 1)
    deck = bench("ac.sp", pole_stand_in(pole_hz), "")
    values = simulate.run("ac", deck, ("bw_ghz", "dc_gain_db"), tmp_path / "ac")
    print(f"pole {pole_hz / 1e9:g} GHz: bench bw_ghz = {values['bw_ghz']:.5g}, hand {hand_hz / 1e9:.5g} GHz, "
          f"dc_gain_db = {values['dc_gain_db']:.4g}")
    assert values["bw_ghz"] == pytest.approx(hand_hz / 1e9, rel=0.01)
    assert values["dc_gain_db"] == pytest.approx(20 * math.log10(3.0), abs=0.01)


# Driver bandwidth against its operating point
DEVICES = {
    "switch": "xdut.xout.xqs1a", "switch_b": "xdut.xout.xqs1b", "output_cascode": "xdut.xout.xqc1", "output_follower": "xdut.xpre.xqfp",
    "pair": "xdut.xpre.xq2a", "pair_b": "xdut.xpre.xq2b", "predriver_cascode": "xdut.xpre.xqc2",
    "input_follower": "xdut.xpre.xqipa", "input_follower_b": "xdut.xpre.xqipb",
}
PARAMETERS = ("cbe", "cbep", "cbc", "cbcp", "gm", "gx", "beta")


def operating_point(cells, models, folder):
    prints = [f"print @q.{device}.qnpn13g2[{parameter}]" for device in DEVICES.values() for parameter in PARAMETERS]
    deck = bench("ac.sp", cells, models).replace("ac dec 50 10meg 200g", "op\n" + "\n".join(prints))
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(("meas", "let", "print bw", "print dc")))
    values = simulate.run("op", deck, (), folder)
    point = {name: {parameter: values[f"@q.{device}.qnpn13g2[{parameter}]"] for parameter in PARAMETERS}
             for name, device in DEVICES.items()}
    # join each side drawn as two instances into one device
    for name in ("switch", "pair", "input_follower"):
        second = point.pop(f"{name}_b")
        point[name] = {parameter: (value + second[parameter]) / (2 if parameter == "beta" else 1)
                       for parameter, value in point[name].items()}
    return point


def time_constants(point, design):
    """Return the zero-value time constants of the differential half circuit, in s, by node."""
    stage, predriver = design["output_stage"], design["predriver"]
    load_ohm = design["r_bt_ohm"] * (design["r_l_ohm"] / 2) / (design["r_bt_ohm"] + design["r_l_ohm"] / 2)

    def collector(part):
        return point[part]["cbc"] + point[part]["cbep"] + point[part]["cbcp"]

    def base(part):
        return point[part]["cbe"] + point[part]["cbc"] + point[part]["cbep"]

    series_ohm = rppd_ohm(predriver["series"]["w_um"], predriver["series"]["l_um"])
    predriver_ohm = rppd_ohm(predriver["load"]["w_um"], predriver["load"]["l_um"]) / predriver["load"]["units"]
    follower = point["output_follower"]
    follower_ohm = 1 / follower["gm"] + (predriver_ohm + 1 / follower["gx"]) / follower["beta"]
    switch = point["switch"]
    return {
        "output": load_ohm * (PAD_F + collector("output_cascode")),
        "output cascode emitter": (point["output_cascode"]["cbe"] + collector("switch")) / point["output_cascode"]["gm"],
        "switch base": (series_ohm + follower_ohm + 1 / switch["gx"]) * base("switch"),
        "predriver load": predriver_ohm * (collector("predriver_cascode") + collector("output_follower")
                                           + follower["cbe"] * follower["gm"] * series_ohm / (1 + follower["gm"] * series_ohm)),
        "predriver cascode emitter": (point["predriver_cascode"]["cbe"] + collector("pair")) / point["predriver_cascode"]["gm"],
        "pair base": (1 / point["input_follower"]["gm"]) * base("pair"),
    }


def test_bandwidth_lies_between_pole_estimates(tmp_path, design, typical, driver_cells, ngspice_runs):
    """Check the driver's bandwidth against estimates from its operating point at typical.

    The sum of the zero-value time constants gives a lower bound, because the followers peak, and the
    output node's own pole an upper bound.
    """
    point = operating_point(driver_cells, typical, tmp_path / "op")
    constants = time_constants(point, design)
    for node, tau in constants.items():
        print(f"  {node}: {tau * 1e12:.3f} ps")
    lower_ghz = 1 / (2 * math.pi * sum(constants.values())) / 1e9
    upper_ghz = 1 / (2 * math.pi * constants["output"]) / 1e9
    values = ngspice_runs.run("ac", bench("ac.sp", driver_cells, typical), ("bw_ghz",), SEED).values
    print(f"bw_ghz = {values['bw_ghz']:.4g}; zero-value estimate {lower_ghz:.4g} GHz, output pole {upper_ghz:.4g} GHz")
    assert lower_ghz < values["bw_ghz"] < upper_ghz


# Supply current and eye against hand values
def branch_currents(design):
    """Return the supply current by hand, branch by branch, from the record and the plan's node levels."""
    stage, predriver, bias = design["output_stage"], design["predriver"], design["bias"]
    per_finger_a = design["i_ref_a"] / stage["tail"]["ref_fingers"]
    divider_ohm = sum(rppd_ohm(bias["divider"]["w_um"], length) for length in bias["divider"]["l_um"])
    return {
        "reference": design["i_ref_a"],
        "output tail and bleed": design["i_mod_a"],
        "predriver pair": per_finger_a * predriver["pair"]["sink_fingers"],
        "input followers": 2 * per_finger_a * predriver["input_follower"]["sink_fingers"],
        "output followers": 2 * per_finger_a * predriver["output_follower"]["sink_fingers"],
        "replica": per_finger_a * bias["replica"]["sink_fingers"],
        # the replica emitter near 1.05 V and the predriver tail near 0.6 V
        "replica bleed": 1.05 / rppd_ohm(bias["replica"]["bleed"]["w_um"], bias["replica"]["bleed"]["l_um"]),
        "predriver bleed": 0.6 / rppd_ohm(predriver["pair"]["bleed"]["w_um"], predriver["pair"]["bleed"]["l_um"]),
        "divider": SUPPLY_V / divider_ohm,
    }


@pytest.fixture(scope="module")
def prbs_run(design, typical, driver_cells, tmp_path_factory):
    """Run the PRBS bench at typical in a folder laid out as signoff lays it, then its post; return the folder
    and the figures."""
    folder = tmp_path_factory.mktemp("prbs")
    (folder / "cells.spice").write_text(driver_cells)
    shutil.copy(ROOT / "benches" / "prbs7_sources.inc", folder)
    deck = bench("prbs.sp", ".include cells.spice\n", typical)
    (folder / "run.sp").write_text(deck)
    simulate.run("prbs", deck, (), folder)
    result = subprocess.run([sys.executable, "-m", "tupcml.measure.post", "prbs", "--dir", str(folder)], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, PYTHONPATH=str(ROOT)))
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    return folder, {name.strip(): float(value) for name, value in
                    (line.split("=") for line in result.stdout.splitlines() if "=" in line)}


@pytest.fixture(scope="module")
def prbs_figures(prbs_run):
    return prbs_run[1]


def test_supply_current_matches_branch_sum(design, prbs_figures):
    branches = branch_currents(design)
    total_ma = 1e3 * sum(branches.values())
    for name, current in branches.items():
        print(f"  {name}: {current * 1e3:.3f} mA")
    print(f"icc_ma = {prbs_figures['icc_ma']:.4g}, branch sum {total_ma:.4g} mA")
    assert prbs_figures["icc_ma"] == pytest.approx(total_ma, rel=0.05)


def test_eye_matches_dc_swing(typical, driver_cells, prbs_figures, ngspice_runs):
    """Check the PRBS eye against the settled swing of a second, DC simulation.

    The best-phase eye of a settled pattern lies just under the DC swing.
    """
    values = ngspice_runs.run("dc", bench("dc.sp", driver_cells, typical), ("swing_vppd",), SEED).values
    ratio = prbs_figures["eye_vppd"] / values["swing_vppd"]
    print(f"eye_vppd = {prbs_figures['eye_vppd']:.4g}, dc swing_vppd = {values['swing_vppd']:.4g}, ratio {ratio:.4f}")
    assert 0.9 < ratio <= 1.0


def test_bias_ripple_matches_ngspice_meas(tmp_path, prbs_run):
    """Check the post's ripple figures against ngspice's meas pp on the same raw file and period."""
    folder, figures = prbs_run
    start, stop = prbs.window()
    lines = [f"meas tran {figure} pp v({node}) from={start:.6e} to={stop:.6e}\nprint {figure}"
             for figure, node in (("vcas_pp", "xdut.vcas"), ("vcp_pp", "xdut.vcp"))]
    # Run an op of a stand-in circuit first, because ngspice -b calls a deck that simulates nothing an error
    deck = "\n".join(["bias ripple from the prbs raw file", "vplace a 0 1", "rplace a 0 1", ".control", "op",
                      f"load {folder / 'prbs.raw'}", *lines, ".endc", ".end", ""])
    values = simulate.run("ripple", deck, ("vcas_pp", "vcp_pp"), tmp_path / "ripple")
    for figure, name in (("vcas_ripple_mv", "vcas_pp"), ("vcp_ripple_mv", "vcp_pp")):
        print(f"{figure} = {figures[figure]:.5g}, ngspice meas pp {1e3 * values[name]:.5g} mV")
        assert figures[figure] == pytest.approx(1e3 * values[name], rel=1e-3)


# Input-referred offset search
def linear_stand_in(offset_v, gain=8.0, limit_v=0.45):
    """Return a cml_driver whose differential output is gain x (input - offset_v), clipped at limit_v."""
    return f"""
.subckt cml_driver INP INN OUTP OUTN IBIAS VCC VSS
bdiff d VSS v = max(-{limit_v!r}, min({limit_v!r}, {gain!r} * (v(INP) - v(INN) - {offset_v!r})))
ep OUTP VSS VCC VSS 0.8
bn OUTN VSS v = v(VCC) * 0.8 - v(d)
rbias VCC VSS 1k
rref IBIAS VSS 10k
.ends cml_driver
"""


@pytest.mark.parametrize("offset_v", [0.0037, -0.0121, 0.0])
def test_input_offset_search_finds_known_offset(tmp_path, offset_v):
    deck = bench("input_offset.sp", linear_stand_in(offset_v), "")
    values = simulate.run("input_offset", deck, ("input_offset_mv",), tmp_path / "search")
    print(f"stand-in offset {offset_v * 1e3:+.2f} mV: input_offset_mv = {values['input_offset_mv']:+.4f}")
    assert values["input_offset_mv"] == pytest.approx(offset_v * 1e3, abs=0.01)


def test_input_offset_search_refuses_offset_outside_bracket(tmp_path):
    deck = bench("input_offset.sp", linear_stand_in(0.08), "")
    with pytest.raises(simulate.SimulationError) as caught:
        simulate.run("input_offset", deck, ("input_offset_mv",), tmp_path / "search")
    print(caught.value)


def test_driver_input_offset_without_mismatch(tmp_path, typical, driver_cells):
    values = simulate.run("input_offset", bench("input_offset.sp", driver_cells, typical), ("input_offset_mv",),
                          tmp_path / "search")
    print(f"driver at typical without mismatch: input_offset_mv = {values['input_offset_mv']:+.4f}")
    assert abs(values["input_offset_mv"]) < 0.1


# Device voltages outside the benches' conditions
CORNERS = {
    "typical": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27),
    "slow_hot": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 70),
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 0),
    "fast_cold": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", 0),
    "low_swing": ("mos_sf", "res_bcs", "cap_wcs", "hbt_wcs", 70),
}
VCE_LIMIT_V = 1.5
MOS_LIMIT_V = 1.32


def worst_voltages(folder, deck, cells, raw_name):
    """Run a deck in a folder laid out as signoff lays it, and return the worst VCE and MOS term."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    simulate.run("run", deck, (), folder)
    plot = raw.read(folder / raw_name)
    devices, _ = stress.read_devices(folder)
    return stress.worst_vce(plot, devices), stress.worst_mos(plot, devices)


SWEEP_DECK = """supply swept with the inputs driven
.param vdd=2.5
{models}.include cells.spice
xdut inp inn outp outn ibias vcc 0 cml_driver
vcc vcc 0 0
ibias vcc ibias 100u
vdatap datap 0 2.4
vdatan datan 0 2.2
rsp datap inp 50
rsn datan inn 50
rl outp outn 100
.control
set num_threads=1
dc vcc 0 2.5 0.025
write sweep.raw
.endc
.end
"""

FLOATING_DECK = """inputs undriven with the reference present
.param vdd=2.5
{models}.include cells.spice
xdut inp inn outp outn ibias vcc 0 cml_driver
vcc vcc 0 2.5
ibias vcc ibias 100u
rl outp outn 100
.control
set num_threads=1
op
write floating.raw
.endc
.end
"""


CONDITIONS = {
    "supply swept under driven inputs": (SWEEP_DECK, "sweep.raw"),
    "inputs undriven": (FLOATING_DECK, "floating.raw"),
}


@pytest.mark.parametrize("condition", CONDITIONS)
@pytest.mark.parametrize("corner", CORNERS)
def test_device_voltages_outside_bench_conditions(tmp_path, driver_cells, condition, corner):
    """Check every device while VCC rises from 0 V under inputs already at 2.4 V and 2.2 V, and with both
    inputs open while the reference flows."""
    template, raw_name = CONDITIONS[condition]
    deck = template.format(models=simulate.corner_lines(*CORNERS[corner]))
    vce, mos = worst_voltages(tmp_path / "run", deck, driver_cells, raw_name)
    print(f"{condition}, {corner}: worst VCE {vce.value:.3f} V on {vce.device.name}, worst MOS {mos.term} "
          f"{mos.value:.3f} V on {mos.device.name}")
    assert vce.value <= VCE_LIMIT_V and mos.value <= MOS_LIMIT_V


# Supply ramp
REFERENCE_STATES = {"present": "100u", "open": "0"}
TAPS = ("VCP", "VTR", "VTI", "VTF")


def ramp_deck(corner, state):
    title, _, rest = (ROOT / "benches" / "supply_ramp.sp").read_text().partition("\n")
    return (f"{title}\n.param vdd={SUPPLY_V}\n.param iref={REFERENCE_STATES[state]}\n"
            f"{simulate.corner_lines(*CORNERS[corner])}.include cells.spice\n{rest}")


def ramp_worst(ngspice_runs, cells, what):
    """Run the supply ramp at every corner in both reference states, two at a time, and return the worst VCE
    and MOS term of each run by (corner, state)."""
    cases = [(corner, state) for corner in CORNERS for state in REFERENCE_STATES]
    requests = []
    for corner, state in cases:
        deck = ramp_deck(corner, state)
        requests.append(("supply_ramp", deck, (), None, {"cells.spice": cells, "run.sp": deck}))
    began = time.monotonic()
    runs = ngspice_runs.runs(requests, processes=2)
    print(f"supply ramp, {what}: {len(runs)} runs in {time.monotonic() - began:.1f} s on 2 processes")

    found = {}
    for case, run in zip(cases, runs):
        plot = raw.read(run.folder / "supply_ramp.raw")
        devices, _ = stress.read_devices(run.folder)
        found[case] = stress.worst_vce(plot, devices), stress.worst_mos(plot, devices)
    return found


def taps_to_vcc(cells):
    """Return a copy of the cells whose divider has a MIM from each tap to VCC, as large as XCD1, in place of
    the compensation."""
    lines = cells.splitlines()
    compensation = [line for line in lines if line.startswith("XCD")]
    first = next((line for line in compensation if line.startswith("XCD1 VCC VCP cap_cmim ")), None)
    assert len(compensation) == 5 and first is not None, "the divider's compensation XCD1..XCD5 is not in the cells"
    size = first.split(maxsplit=4)[4]
    caps = ["* deliberate test bug: MIMs from every tap to VCC in place of the compensated divider"]
    caps += [f"XCT{tap} {tap} VCC cap_cmim {size}" for tap in TAPS]
    kept = [line for line in lines if not line.startswith("XCD")]
    index = next(index for index, line in enumerate(kept) if line.startswith("XCV VCC VCAS "))
    return "\n".join(kept[:index + 1] + caps + kept[index + 1:]) + "\n"


@pytest.fixture(scope="module")
def ramp_compensated(driver_cells, ngspice_runs):
    return ramp_worst(ngspice_runs, driver_cells, "compensated divider")


@pytest.fixture(scope="module")
def ramp_taps_to_vcc(driver_cells, ngspice_runs):
    return ramp_worst(ngspice_runs, taps_to_vcc(driver_cells), "MIMs from the taps to VCC")


def describe(vce, mos):
    return (f"worst VCE {vce.value:.4f} V on {vce.device.name} at {vce.time * 1e9:.3f} ns, worst MOS |{mos.term}| "
            f"{mos.value:.4f} V on {mos.device.name} at {mos.time * 1e9:.3f} ns")


@pytest.mark.parametrize("state", REFERENCE_STATES)
@pytest.mark.parametrize("corner", CORNERS)
def test_supply_ramp_device_voltages(ramp_compensated, corner, state):
    """Check every device while VCC, the input common mode and the reference, if present, rise from 0 in 1 ns
    and over the 400 ns after."""
    vce, mos = ramp_compensated[corner, state]
    print(f"supply ramp, {corner}, reference {state}: {describe(vce, mos)}")
    assert vce.value <= VCE_LIMIT_V and mos.value <= MOS_LIMIT_V


@pytest.mark.parametrize("divider, figure", [("compensated", "VCE"), ("taps to VCC", "MOS")])
def test_supply_ramp_steps_against_fine_run(driver_cells, ngspice_runs, divider, figure):
    """Check a peak in the bench's first 6 ns against a run held to 5 ps steps, at slow_hot with the reference
    open: the compensated divider's worst VCE at the ramp's end and the copy's worst sink VDS just after it."""
    deck = ramp_deck("slow_hot", "open")
    cells = driver_cells if divider == "compensated" else taps_to_vcc(driver_cells)
    files = {"cells.spice": cells, "run.sp": deck}
    bench_folder = ngspice_runs.run("supply_ramp", deck, files=files).folder
    assert "\ntran 1n 401n\n" in deck
    fine = deck.replace("\ntran 1n 401n\n", "\ntran 5p 6n 0 5p\n")
    fine_folder = ngspice_runs.run("supply_ramp_fine", fine, files=dict(files, **{"run.sp": fine})).folder

    # Find the peak in both runs over the same 6 ns
    worst = stress.worst_vce if figure == "VCE" else stress.worst_mos
    found = {}
    for name, folder in (("bench", bench_folder), ("fine", fine_folder)):
        plot = raw.read(folder / "supply_ramp.raw")
        devices, _ = stress.read_devices(folder)
        found[name] = worst(plot, devices, 0.0, 6e-9)
        print(f"supply ramp, slow_hot, reference open, {divider}, {name} steps: worst {figure} "
              f"{found[name].value:.4f} V on {found[name].device.name} at {found[name].time * 1e9:.3f} ns, "
              f"{plot.points} points")

    # Keep the peak clear of the window's end, so that a rising trace is not read as a peak
    assert found["fine"].time < 5e-9
    assert found["bench"].device.name == found["fine"].device.name
    assert found["bench"].value == pytest.approx(found["fine"].value, abs=2e-3)


@pytest.mark.parametrize("state", REFERENCE_STATES)
@pytest.mark.parametrize("corner", CORNERS)
def test_supply_ramp_catches_taps_to_vcc(ramp_compensated, ramp_taps_to_vcc, corner, state):
    """Expect the ramp to lift the sinks past 1.32 V once the taps have MIMs to VCC alone."""
    vce, mos = ramp_taps_to_vcc[corner, state]
    print(f"supply ramp, {corner}, reference {state}, taps to VCC: {describe(vce, mos)}; compensated "
          f"{describe(*ramp_compensated[corner, state])}")
    assert mos.value > MOS_LIMIT_V
