"""Tail mirror mismatch against the kit, ngspice and hand values"""

import copy
import json
import math
import shutil
import statistics

import pytest

from tupcml import ROOT, levels as kit, mismatch, simulate, sizer

RECORD = ROOT / "designs" / "cml_driver.json"
LIMITS = ROOT / "signoff" / "cml_driver.limits.toml"
CONFIG = ROOT / "configs" / "cml_driver.toml"
REFERENCE_A = 100e-6
SEEDS = range(1, 41)


@pytest.fixture(scope="module")
def cases():
    return {case.name: case for case in kit.cases(LIMITS)}


@pytest.fixture(scope="module")
def mirror():
    return json.loads(RECORD.read_text())["output_stage"]["tail"]


def resized(mirror, ref_fingers=None, l_um=None):
    """The record's mirror with another reference, the ratio held."""
    found = copy.deepcopy(mirror)
    if ref_fingers is not None:
        found["ref_fingers"] = ref_fingers
        found["rows"] = mismatch.split_rows(found["ratio"] * ref_fingers, len(mirror["rows"]))
    if l_um is not None:
        found["l_um"] = l_um
    return found


# Against mismatch samples in ngspice

MIRROR_DECK = """lv nmos tail mirror, {ref_fingers} reference fingers of {finger_w_um:g} x {l_um:g} um
{models}
iref 0 ref {reference:g}
xmr ref ref 0 0 sg13_lv_nmos w={reference_w:g}u l={l_um:g}u ng={ref_fingers}
{rows}
vtail tail 0 {vds:g}
.control
op
let ratio = -i(vtail) / {reference:g}
print ratio
.endc
.end
"""


def mirror_deck(mirror, case, vds):
    section = f"{case.mos}_mismatch"
    assert section in simulate.sections(simulate.models_folder() / simulate.CORNER_FILES["mos"])
    rows = "\n".join(f"xmt{index} tail ref 0 0 sg13_lv_nmos w={mirror['finger_w_um'] * fingers:g}u "
                     f"l={mirror['l_um']:g}u ng={fingers}" for index, fingers in enumerate(mirror["rows"], start=1))
    return MIRROR_DECK.format(
        models=simulate.corner_lines(section, None, None, None, case.temp), reference=REFERENCE_A, vds=vds,
        ref_fingers=mirror["ref_fingers"], finger_w_um=mirror["finger_w_um"], l_um=mirror["l_um"],
        reference_w=mirror["finger_w_um"] * mirror["ref_fingers"], rows=rows)


@pytest.mark.parametrize("name, ref_fingers, l_um", [
    ("typical", 1, 2.0), ("typical", 1, 1.0), ("typical", 4, 2.0), ("fast_cold", 1, 2.0)])
def test_sigma_matches_mismatch_samples(tmp_path, devices, cases, mirror, name, ref_fingers, l_um):
    """Forty fixed seeds of the kit's lv MOS mismatch on the mirror, the tail drain held at 0.4 V."""
    case = cases[name]
    sized = resized(mirror, ref_fingers, l_um)
    deck = mirror_deck(sized, case, 0.4)
    jobs = [simulate.Job(f"mirror{seed}", deck, ("ratio",), tmp_path / f"mirror{seed}", seed) for seed in SEEDS]
    ratios = [found["ratio"] for found in simulate.run_all(jobs, processes=2)]
    sample = statistics.stdev(ratios) / statistics.mean(ratios)
    expected = mismatch.mirror_sigma(devices, case, sized, REFERENCE_A, 0.4)
    reference = expected.contributions[0]
    print(f"{name}, {ref_fingers} x {sized['finger_w_um']:g} x {l_um:g} um reference, ratio {sized['ratio']}: "
          f"mean {statistics.mean(ratios):.2f}, sigma {sample * 100:.3f} % over 40 seeds, "
          f"{expected.sigma * 100:.3f} % expected (reference gm/ID {reference.gm_over_id:.2f} /V)")
    assert expected.sigma == pytest.approx(sample, rel=0.35)


# Hand values

def test_kit_parameters_are_read():
    found = mismatch.kit_mismatch()
    print(f"read from the kit: {found}")
    assert (found.delvto_v_um, found.factuo_um, found.dw_m, found.dl_m) == (0.0039, 0.005, 4e-9, 2e-9)


def test_four_times_the_area_halves_the_threshold_term():
    """Pelgrom at a fixed gm/ID: 3.9 mV um over the root of 24 um2 is 0.796 mV, and 96 um2 gives half."""
    parameters = mismatch.kit_mismatch()
    single = mismatch.contribution(parameters, "XMR", 12.0, 2.0, 6.0)
    fourfold = mismatch.contribution(parameters, "XMR", 48.0, 2.0, 6.0)
    print(f"12 x 2 um: VT term {single.threshold * 100:.4f} %, mobility {single.mobility * 100:.4f} %, "
          f"width {single.width * 100:.4f} %, length {single.length * 100:.4f} %; "
          f"48 x 2 um: VT term {fourfold.threshold * 100:.4f} %")
    assert single.threshold == pytest.approx(6.0 * 0.7961e-3, rel=1e-3)
    assert single.mobility == pytest.approx(1.0206e-3, rel=1e-3)
    assert single.width == pytest.approx(3.333e-4, rel=1e-3)
    assert single.length == pytest.approx(1.0e-3, rel=1e-3)
    assert fourfold.threshold == pytest.approx(single.threshold / 2, rel=1e-12)
    assert fourfold.length == single.length


def test_reference_dominates_at_typical(devices, cases, mirror):
    """By hand: the rows' gm/ID times the reference's VT sigma, read from two points of the table."""
    case = cases["typical"]
    vgs = devices.reference_vgs(case, mirror, REFERENCE_A)
    table = devices.mos(case.mos)
    low, high = (table.current_per_um(kit.MOS_DEVICE, 2.0, 12.0, 27.0, vgs + step, 0.4) for step in (-0.01, 0.01))
    gm_over_id = math.log(high / low) / 0.02
    hand = gm_over_id * 0.0039 / math.sqrt(12.0 * 2.0)
    found = mismatch.mirror_sigma(devices, case, mirror, REFERENCE_A, 0.4)
    print(f"typical: VGS {vgs:.4f} V, gm/ID {gm_over_id:.2f} /V, hand {hand * 100:.3f} % from the reference's VT, "
          f"{found.sigma * 100:.3f} % from every term of every instance")
    assert hand <= found.sigma <= hand * 1.1


# Reference finger count

def test_limit_just_above_and_below_one_finger(devices, cases, mirror):
    one = max(mismatch.mirror_sigma(devices, case, resized(mirror, 1), REFERENCE_A, 0.4).three_sigma
              for case in cases.values())
    for limit, wanted in ((one * 1.001, 1), (one, 1), (one * 0.999, 2)):
        found = mismatch.reference_fingers(devices, cases.values(), mirror, REFERENCE_A, limit, 0.4)
        print(f"limit {limit * 100:.4f} % against {one * 100:.4f} % for one finger: {found.fingers} fingers, "
              f"{found.three_sigma * 100:.4f} % at {found.case}")
        assert found.fingers == wanted and found.three_sigma <= limit


def test_worst_case_in_either_order(devices, cases, mirror):
    chosen = [cases["typical"], cases["slow_hot"], cases["fast_cold"]]
    each = {case.name: mismatch.mirror_sigma(devices, case, mirror, REFERENCE_A, 0.4).three_sigma for case in chosen}
    for order in (chosen, chosen[::-1]):
        found = mismatch.reference_fingers(devices, order, mirror, REFERENCE_A, 0.03, 0.4)
        print(f"{[case.name for case in order]}: {found}, each {each}")
        assert found.case == max(each, key=each.get) and found.three_sigma == each[found.case]


def test_tail_vds_per_case(devices, cases, mirror):
    """Each case is judged at its own tail VDS, and a case without one fails."""
    chosen = [cases["typical"], cases["slow_cold"]]
    for low in ("typical", "slow_cold"):
        vds = {"typical": 0.45, "slow_cold": 0.45, low: 0.1}
        each = {case.name: mismatch.mirror_sigma(devices, case, mirror, REFERENCE_A, vds[case.name]).three_sigma
                for case in chosen}
        found = mismatch.reference_fingers(devices, chosen, mirror, REFERENCE_A, 0.03, vds)
        print(f"VDS {vds}: each {each}, worst {found.three_sigma * 100:.3f} % at {found.case}")
        assert found.case == max(each, key=each.get) and found.three_sigma == each[found.case]
    with pytest.raises(mismatch.MismatchError, match="no tail VDS given for case slow_cold"):
        mismatch.reference_fingers(devices, chosen, mirror, REFERENCE_A, 0.03, {"typical": 0.4})


def test_limit_below_the_length_floor_fails(devices, cases, mirror):
    """The kit's L spread is per instance, so no finger count takes 3 sigma under about 0.34 %."""
    with pytest.raises(mismatch.MismatchError, match="no reference of 1 to 8 fingers") as caught:
        mismatch.reference_fingers(devices, [cases["typical"]], mirror, REFERENCE_A, 0.003, 0.4, most=8)
    print(caught.value)


@pytest.mark.parametrize("change, message", [
    ({"ref_fingers": 0}, "reference finger count must be a whole number"),
    ({"ref_fingers": True}, "reference finger count must be a whole number"),
    ({"ratio": 0}, "mirror ratio must be a whole number"),
    ({"rows": [1, 1, 1, 1]}, "tail rows hold 4 fingers"),
    ({"rows": []}, "must list the fingers of each row"),
    ({"l_um": -2.0}, "mirror length must be a positive number"),
    ({"device": "sg13_lv_pmos"}, "not 'sg13_lv_pmos'"),
    ({"l_um": None}, "mirror length must be a positive number"),
])
def test_garbled_mirror_fails(devices, cases, mirror, change, message):
    garbled = dict(mirror, **change)
    for call in (lambda: mismatch.mirror_sigma(devices, cases["typical"], garbled, REFERENCE_A, 0.4),
                 lambda: mismatch.reference_fingers(devices, [cases["typical"]], garbled, REFERENCE_A, 0.03, 0.4)):
        with pytest.raises(mismatch.MismatchError, match=message) as caught:
            call()
    print(f"{change}: {caught.value}")


@pytest.mark.parametrize("key", ["ratio", "rows", "ref_fingers", "finger_w_um", "device"])
def test_mirror_missing_a_key_fails(devices, cases, mirror, key):
    garbled = {name: value for name, value in mirror.items() if name != key}
    with pytest.raises(mismatch.MismatchError, match=f"the mirror has no {key}") as caught:
        mismatch.reference_fingers(devices, [cases["typical"]], garbled, REFERENCE_A, 0.03, 0.4)
    print(caught.value)


@pytest.mark.parametrize("reference, vds, limit, message", [
    (0.0, 0.4, 0.03, "reference current"), (REFERENCE_A, -0.1, 0.03, "output VDS"),
    (REFERENCE_A, math.nan, 0.03, "output VDS"), (REFERENCE_A, 0.4, 0.0, "3-sigma limit"),
    (REFERENCE_A, 0.4, "3 %", "3-sigma limit")])
def test_garbled_numbers_fail(devices, cases, mirror, reference, vds, limit, message):
    with pytest.raises(mismatch.MismatchError, match=message) as caught:
        mismatch.reference_fingers(devices, [cases["typical"]], mirror, reference, limit, vds)
    print(caught.value)


# Kit files

def kit_copy(tmp_path):
    for name in (mismatch.PARAMETER_FILE, mismatch.USAGE_FILE):
        shutil.copy(simulate.models_folder() / name, tmp_path / name)
    return tmp_path / mismatch.PARAMETER_FILE, tmp_path / mismatch.USAGE_FILE


def test_kit_copy_reads_as_the_kit(tmp_path):
    kit_copy(tmp_path)
    found = mismatch.kit_mismatch(folder=tmp_path)
    print(f"copy in {tmp_path}: {found}")
    assert found == mismatch.kit_mismatch()


GARBLED_KIT = {
    "parameter file missing": ("parameters", None, "is missing"),
    "usage file missing": ("usage", None, "is missing"),
    "delvto missing": ("parameters", (".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n", ""),
                       "gives no sg13g2_lv_nmos_delvto_mm"),
    "delvto commented out": ("parameters", (".param sg13g2_lv_nmos_delvto_mm", "* .param sg13g2_lv_nmos_delvto_mm"),
                             "gives no sg13g2_lv_nmos_delvto_mm"),
    "dl missing": ("parameters", (".param sg13g2_lv_nmos_dl_mm      = 2e-9\n", ""), "gives no sg13g2_lv_nmos_dl_mm"),
    "factuo not a number": ("parameters", ("sg13g2_lv_nmos_factuo_mm  = 0.005", "sg13g2_lv_nmos_factuo_mm  = 0.005x"),
                            "is not a number"),
    "delvto as an expression": ("parameters", ("sg13g2_lv_nmos_delvto_mm  = 0.0039",
                                               "sg13g2_lv_nmos_delvto_mm  = {0.0039 * 2}"), "is not a number"),
    "dw negative": ("parameters", ("sg13g2_lv_nmos_dw_mm      = 4e-9", "sg13g2_lv_nmos_dw_mm      = -4e-9"),
                    "is not a spread"),
    "dw given twice": ("parameters", (".param sg13g2_lv_nmos_dw_mm      = 4e-9\n",
                                      ".param sg13g2_lv_nmos_dw_mm      = 4e-9\n.param sg13g2_lv_nmos_dw_mm = 5e-9\n"),
                       "given twice"),
    "delvto per finger": ("usage", ("sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w*1e12)",
                                    "sg13g2_lv_nmos_delvto_mm/sqrt(m*l*w/ng*1e12)"), "in another form"),
    "mismatch off by default": ("usage", ("mm_ok=1 as=0", "mm_ok=0 as=0"), "mismatch on by default"),
    "no subcircuit": ("usage", (".subckt sg13_lv_nmos", ".subckt sg13_lv_nmos_other"), "has no subcircuit"),
}


@pytest.mark.parametrize("name", GARBLED_KIT)
def test_garbled_kit_file_fails(tmp_path, name):
    which, edit, message = GARBLED_KIT[name]
    parameters, usage = kit_copy(tmp_path)
    path = parameters if which == "parameters" else usage
    if edit is None:
        path.unlink()
    else:
        text = path.read_text()
        assert edit[0] in text, f"the kit's {path.name} no longer holds {edit[0]!r}"
        path.write_text(text.replace(edit[0], edit[1], 1))
    with pytest.raises(mismatch.MismatchError, match=message) as caught:
        mismatch.kit_mismatch(folder=tmp_path)
    print(f"{name}: {caught.value}")


# The committed driver

def test_committed_reference_at_every_case(devices, cases, mirror):
    """The record's reference at every case of the limits, with the tail VDS of the driver's own levels."""
    engine = sizer.Sizer(sizer.load_config(CONFIG), devices)
    design = json.loads(RECORD.read_text())
    tail_vds = {levels.case.name: levels.mos["XOUT.XMT"]["vds"] for levels in engine.evaluate(design)}
    limit = engine.flat["rules.tail_mismatch_3sigma"]
    for name, case in cases.items():
        found = mismatch.mirror_sigma(devices, case, mirror, REFERENCE_A, tail_vds[name])
        print(f"{name}: tail VDS {tail_vds[name]:.3f} V, 3 sigma {found.three_sigma * 100:.3f} % "
              f"(reference gm/ID {found.contributions[0].gm_over_id:.2f} /V)")
    chosen = mismatch.reference_fingers(devices, cases.values(), mirror, REFERENCE_A, limit, tail_vds)
    print(f"limit {limit:g}: {chosen.fingers} reference finger(s), worst 3 sigma {chosen.three_sigma * 100:.3f} % "
          f"at {chosen.case}; the record has {mirror['ref_fingers']}")
    assert chosen.fingers <= mirror["ref_fingers"]
