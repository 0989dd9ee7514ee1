"""Characterisation tests"""

import math
import re

import numpy as np
import pytest

from tupcml import ROOT, characterise, simulate, tables
from tupcml.characterise import CharacterisationError
from tupcml.tables import TableError

CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "char"


def single_pole(beta, f_beta, feedthrough=0.0, frequency=None):
    """h21 of a transistor with one pole and a capacitive feedthrough."""
    if frequency is None:
        frequency = np.geomspace(1e8, 3e12, 199)
    h21 = beta / (1 + 1j * frequency / f_beta) + feedthrough
    return frequency, h21


# fT from |h21|

def test_extrapolation_matches_beta_times_pole():
    frequency, h21 = single_pole(500.0, 0.6e9, feedthrough=0.2)
    ft, at, slope, unity = characterise.extrapolate_ft(frequency, h21)
    print(f"fT {ft / 1e9:.1f} GHz at {at / 1e9:.2f} GHz, slope {slope:.2f} dB/dec, unity {unity / 1e9:.1f} GHz")
    assert ft == pytest.approx(300e9, rel=0.01)
    assert slope == pytest.approx(-20.0, abs=0.2)
    # Far above the pole h21 is 0.2 - j 300 GHz / f, whose magnitude is 1 at 300 GHz / sqrt(0.96)
    assert unity == pytest.approx(300e9 / math.sqrt(0.96), rel=0.01)


def test_extrapolation_needs_a_falling_region():
    frequency = np.geomspace(1e8, 3e12, 100)
    with pytest.raises(CharacterisationError, match="-20 dB per decade"):
        characterise.extrapolate_ft(frequency, 1e4 * (1e9 / frequency) ** 2)
    with pytest.raises(CharacterisationError, match="never reaches"):
        characterise.extrapolate_ft(frequency, np.full(100, 1.5))


def test_slope_just_inside_and_past_the_tolerance():
    frequency = np.geomspace(1e10, 1e12, 81)
    ft, _, slope, unity = characterise.extrapolate_ft(frequency, (frequency / 3e11) ** -0.901)
    print(f"slope {slope:.2f} dB/dec passes with fT {ft / 1e9:.0f} GHz and unity {unity / 1e9:.0f} GHz")
    assert slope == pytest.approx(-18.02)
    with pytest.raises(CharacterisationError, match="closest slope is -18.0"):
        characterise.extrapolate_ft(frequency, (frequency / 3e11) ** -0.899)


def test_a_bend_between_two_poles_is_no_region():
    frequency = np.geomspace(1e8, 3e12, 180)
    with pytest.raises(CharacterisationError, match="differ by more than a factor of 2"):
        characterise.extrapolate_ft(frequency, 500.0 / (1 + 1j * frequency / 1e9) ** 2)


def test_unity_crossing_just_inside_and_past_twice_ft():
    """A feedthrough c puts the unity crossing at 300 GHz / sqrt(1 - c^2)."""
    frequency = np.geomspace(1e8, 3e12, 180)
    inside = math.sqrt(1 - 1 / 1.97 ** 2)
    ft, _, _, unity = characterise.extrapolate_ft(*single_pole(500.0, 0.6e9, inside, frequency))
    print(f"unity {unity / 1e9:.0f} GHz against fT {ft / 1e9:.0f} GHz")
    assert unity / ft == pytest.approx(1.97, rel=0.01)
    past = math.sqrt(1 - 1 / 2.03 ** 2)
    with pytest.raises(CharacterisationError, match="factor of 2"):
        characterise.extrapolate_ft(*single_pole(500.0, 0.6e9, past, frequency))


def test_extrapolation_rejects_garbled_input():
    frequency, h21 = single_pole(500.0, 0.6e9)
    broken = h21.copy()
    broken[10] = np.nan
    with pytest.raises(CharacterisationError, match="finite"):
        characterise.extrapolate_ft(frequency, broken)
    with pytest.raises(CharacterisationError, match="rising"):
        characterise.extrapolate_ft(frequency[::-1], h21)
    with pytest.raises(CharacterisationError, match="five"):
        characterise.extrapolate_ft(frequency[:3], h21[:3])
    with pytest.raises(CharacterisationError, match="cross 1"):
        characterise.extrapolate_ft(*single_pole(500.0, 0.6e9, frequency=np.geomspace(1e8, 1e11, 50)))


# peak finder

def test_peak_on_a_parabola():
    density = np.geomspace(0.1, 4.0, 41)
    ft = 340.0 - 40.0 * np.log(density / 2.5) ** 2
    peak = tables.find_peak(density, ft)
    print(f"peak {peak.ft_ghz:.3f} GHz at {peak.density_ma_per_um:.4f} mA/um against 340 GHz at 2.5 mA/um")
    assert peak.density_ma_per_um == pytest.approx(2.5, rel=1e-6)
    assert peak.ft_ghz == pytest.approx(340.0, rel=1e-9)


def test_peak_at_either_end_fails():
    density = [0.1, 0.2, 0.4, 0.8]
    with pytest.raises(TableError, match="first sample, so the peak may lie below 0.1"):
        tables.find_peak(density, [300, 250, 200, 150])
    with pytest.raises(TableError, match="last sample, so the peak may lie above 0.8"):
        tables.find_peak(density, [150, 200, 250, 300])
    with pytest.raises(TableError, match="first sample"):
        tables.find_peak(density, [300, 250, 300, 200])


def test_flat_top_peaks_between_its_samples():
    """Two equal highest samples put the parabola's vertex midway, 20 x 0.5 - 20 x 0.25 = 5 above them."""
    density = [1.0, 2.0, 4.0, 8.0]
    peak = tables.find_peak(density, [300.0, 340.0, 340.0, 300.0])
    print(f"flat top: {peak.ft_ghz:.2f} GHz at {peak.density_ma_per_um:.4f} mA/um")
    assert peak.density_ma_per_um == pytest.approx(2.0 * math.sqrt(2.0))
    assert peak.ft_ghz == pytest.approx(345.0)


def test_equal_peaks_pick_the_lower_density_in_both_orders():
    density = [0.5, 1.0, 2.0, 3.0, 4.0]
    ft = [200.0, 300.0, 250.0, 300.0, 200.0]
    rising = tables.find_peak(density, ft)
    falling = tables.find_peak(density[::-1], ft[::-1])
    print(f"rising order {rising}, falling order {falling}")
    assert rising.density_ma_per_um < 2.0
    assert falling.density_ma_per_um == pytest.approx(rising.density_ma_per_um)
    assert falling.ft_ghz == pytest.approx(rising.ft_ghz)


def test_peak_rejects_garbled_input():
    with pytest.raises(TableError, match="three"):
        tables.find_peak([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(TableError, match="finite"):
        tables.find_peak([1.0, 2.0, 3.0], [1.0, math.nan, 2.0])
    with pytest.raises(TableError, match="share"):
        tables.find_peak([1.0, 2.0, 2.0], [1.0, 3.0, 2.0])


# one run's output

def test_error_line_in_the_log_fails(tmp_path):
    text = (CASES / "char_ft_error.out").read_text()
    with pytest.raises(CharacterisationError, match="no such vector"):
        characterise.read_ft_run(tmp_path, text, 2)


def test_missing_or_garbled_points_fail(tmp_path):
    model = "model 2e-16 5.9e-16 26.3 0.9 27\n"
    point = "point 0 1e-4 0.79 0.8 0.9 0.0036 0.0147 3.5e-15 1.3e-15 1.2e-15 990\n"
    with pytest.raises(CharacterisationError, match="1 of 2"):
        characterise.read_ft_run(tmp_path, model + point, 2)
    with pytest.raises(CharacterisationError, match="model line is missing"):
        characterise.read_ft_run(tmp_path, point, 1)
    with pytest.raises(CharacterisationError, match="not a number"):
        characterise.read_ft_run(tmp_path, model + point.replace("0.79", "O.79"), 1)
    with pytest.raises(CharacterisationError, match="expected 11"):
        characterise.read_ft_run(tmp_path, model + point.replace(" 990", ""), 1)
    with pytest.raises(CharacterisationError, match="ac_00.dat is missing"):
        characterise.read_ft_run(tmp_path, model + point, 1)


def test_short_or_shifted_ac_file_fails(tmp_path):
    count = round(characterise.POINTS_PER_DECADE * math.log10(characterise.F_STOP / characterise.F_START)) + 1
    frequency = characterise.F_START * 10 ** (np.arange(count) / characterise.POINTS_PER_DECADE)
    path = tmp_path / "ac_00.dat"
    lines = [f"{value:.8e} -1.0e+02 2.0e+01" for value in frequency]
    path.write_text("\n".join(lines) + "\n")
    assert len(characterise.read_ac(path)[0]) == count
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(CharacterisationError, match=f"holds {count - 1} rows, not {count}"):
        characterise.read_ac(path)
    path.write_text("\n".join(lines[1:] + lines[-1:]) + "\n")
    with pytest.raises(CharacterisationError, match="starts at"):
        characterise.read_ac(path)
    path.write_text("\n".join(lines[:-1] + ["3.0e12 -1.0e+02"]) + "\n")
    with pytest.raises(CharacterisationError, match="expected 3 numbers"):
        characterise.read_ac(path)


def forced_points(vce=0.8, ic_scale=1.0):
    """Operating points that hold the fT bench's forced bias at Nx = 1."""
    beta = 500.0
    return [
        {"ic": current * beta / (1 + beta) * ic_scale, "vbe": 0.85, "vce": vce, "rise": 1.0, "gm": 0.01,
         "gx": 0.02, "cbe": 5e-15, "cbc": 1e-15, "ccs": 1e-15, "beta": beta, "cbeo": 2e-16, "cbco": 6e-16,
         "rbx": 26.0, "xrb": 0.9, "tnom": 27.0, "ft": 2e11, "f_extrapolation": 1e10, "slope_db": -20.0,
         "f_unity": 2.4e11}
        for current in characterise.CURRENTS_PER_EMITTER_A
    ]


def test_points_must_hold_the_forced_bias():
    assert len(characterise.ft_rows("hbt_typ", 27.0, 1, 0.8, forced_points(vce=0.8009, ic_scale=1.0019))) == 41
    with pytest.raises(CharacterisationError, match="VCE was 0.8011"):
        characterise.ft_rows("hbt_typ", 27.0, 1, 0.8, forced_points(vce=0.8011))
    for scale in (1.0021, 0.9979):
        with pytest.raises(CharacterisationError, match="does not match"):
            characterise.ft_rows("hbt_typ", 27.0, 1, 0.8, forced_points(ic_scale=scale))
    with pytest.raises(ValueError):
        characterise.ft_rows("hbt_typ", 27.0, 1, 0.8, forced_points()[:40])


# tables

def test_valid_table_reads():
    rows = tables.read_table(CASES / "char_mos_valid.csv", characterise.MOS_COLUMNS)
    assert len(rows) == 4
    assert rows[3]["id_ua_per_um"] == 100.0
    table = tables.MosTable("mos_tt", rows)
    assert table.current_per_um("sg13_lv_nmos", 1.0, 2.0, 27, 0.5, 0.5) == pytest.approx(25.00025)
    with pytest.raises(TableError, match="with 7 um fingers at 27 degC in mos_tt; the table has sg13_lv_nmos"):
        table.current_per_um("sg13_lv_nmos", 1.0, 7.0, 27, 0.5, 0.5)
    with pytest.raises(TableError, match=r"\|VGS\| 1.1 V lies outside"):
        table.current_per_um("sg13_lv_nmos", 1.0, 2.0, 27, 1.1, 0.5)


@pytest.mark.parametrize("case, message", [
    ("char_mos_cut_in_row.csv", "truncated"),
    ("char_mos_cut_at_row.csv", "truncated"),
    ("char_mos_garbled.csv", "not a number"),
    ("char_mos_count.csv", "holds 4 rows but says 5"),
    ("char_mos_header.csv", "columns"),
    ("char_mos_absent.csv", "missing"),
    ("char_mos_extra_field.csv", "row 3: 9 fields, not 8"),
    ("char_mos_nan.csv", "row 4: id_ua_per_um = 'nan' is not finite"),
])
def test_broken_table_fails(case, message):
    with pytest.raises(TableError, match=message):
        tables.read_table(CASES / case, characterise.MOS_COLUMNS)


def test_rows_read_at_once_and_one_by_one_agree():
    """A blank line among the rows sends the table to the row-by-row reader, which must read what the fast one
    reads."""
    fast = tables.read_columns(CASES / "char_mos_valid.csv", characterise.MOS_COLUMNS)
    slow = tables.read_columns(CASES / "char_mos_blank_line.csv", characterise.MOS_COLUMNS)
    for column in characterise.MOS_COLUMNS:
        print(f"{column}: {list(fast[column])} and {list(slow[column])}")
        assert list(fast[column]) == list(slow[column])


def test_a_table_is_read_once_until_it_is_written_again(tmp_path):
    table = tmp_path / "mos_tt.csv"
    table.write_text((CASES / "char_mos_valid.csv").read_text())
    first = tables.load_mos("mos_tt", tmp_path)
    assert tables.load_mos("mos_tt", tmp_path) is first
    table.write_text((CASES / "char_mos_valid.csv").read_text().replace(",1,1,100\n", ",1,1,200\n"))
    again = tables.load_mos("mos_tt", tmp_path)
    print(f"current at 1 V, 1 V: {first.current_per_um('sg13_lv_nmos', 1.0, 2.0, 27, 1.0, 1.0)} uA/um, then "
          f"{again.current_per_um('sg13_lv_nmos', 1.0, 2.0, 27, 1.0, 1.0)} uA/um")
    assert again is not first
    assert again.current_per_um("sg13_lv_nmos", 1.0, 2.0, 27, 1.0, 1.0) == 200.0
    table.write_text((CASES / "char_mos_garbled.csv").read_text())
    with pytest.raises(TableError, match="not a number"):
        tables.load_mos("mos_tt", tmp_path)


def test_wrong_corner_name_fails_clearly():
    with pytest.raises(CharacterisationError, match="unknown hbt corner 'nokit'; the corners are hbt_typ"):
        characterise.ft_deck("nokit", 27.0, 1, 0.8)
    with pytest.raises(CharacterisationError, match="unknown mos corner 'nokit'"):
        characterise.mos_deck("nokit", 27.0, "sg13_lv_nmos", 1.0, 2.0)
    with pytest.raises(TableError, match="no fT table for corner 'nokit'"):
        tables.load_ft("nokit")
    with pytest.raises(TableError, match="no MOS table for corner 'nokit'"):
        tables.load_mos("nokit")
    assert characterise.main(["--out", "unused", "--hbt", "nokit", "--mos"]) == 1


def test_repeated_rows_fail():
    rows = tables.read_table(CASES / "char_mos_valid.csv", characterise.MOS_COLUMNS)
    repeated = rows[:3] + [dict(rows[2])]
    with pytest.raises(TableError, match="repeats VGS 1 V, VDS 0 V"):
        tables.MosTable("mos_tt", repeated)
    with pytest.raises(TableError, match="incomplete grid"):
        tables.MosTable("mos_tt", rows[:3])
    sweep = [
        {"corner": "hbt_typ", "temp_c": 27.0, "nx": 1, "vce_v": 0.8, **{name: 1.0 for name in tables.FT_QUANTITIES}}
        for _ in range(3)
    ]
    for index, row in enumerate(sweep):
        row["ic_ma"] = float(min(index, 1))
    with pytest.raises(TableError, match="repeats a collector current"):
        tables.FtTable("hbt_typ", sweep)


@pytest.mark.parametrize("current, width", [(0.0, 10.0), (-50.0, 10.0), (math.nan, 10.0), (100.0, 0.0),
                                            (100.0, -10.0), (True, 10.0)])
def test_mirror_inputs_must_be_positive(current, width):
    table = tables.MosTable("mos_tt", tables.read_table(CASES / "char_mos_valid.csv", characterise.MOS_COLUMNS))
    with pytest.raises(TableError, match="positive"):
        table.diode_vgs("sg13_lv_nmos", 1.0, 2.0, 27.0, current, width)
    with pytest.raises(TableError, match="positive"):
        table.mirror_width("sg13_lv_nmos", 1.0, 2.0, 27.0, current, width, 100.0, 0.5)
    if width > 0:
        with pytest.raises(TableError, match="positive"):
            table.width_for("sg13_lv_nmos", 1.0, 2.0, 27.0, current, 1.0, 0.5)


def test_interpolation_stays_inside_the_grid():
    rows = [
        {"corner": "hbt_typ", "temp_c": 27.0, "nx": nx, "vce_v": vce, **{name: 1.0 for name in tables.FT_QUANTITIES}}
        for nx in (1, 2) for vce in (0.5, 0.8)
    ]
    for row in rows:
        row["ft_ghz"] = 100.0 * row["vce_v"]
    table = tables.FtTable("hbt_typ", rows)
    assert table.curve(27, 0.65, 1)["ft_ghz"] == pytest.approx([65.0])
    with pytest.raises(TableError, match="VCE 0.9 V lies outside"):
        table.curve(27, 0.9, 1)
    with pytest.raises(TableError, match="temperature 70"):
        table.curve(70, 0.8, 1)
    with pytest.raises(TableError, match="full grid"):
        tables.FtTable("hbt_typ", rows[:3])
    with pytest.raises(TableError, match="whole number"):
        table.curve(27, 0.8, 1.5)


def test_peak_between_vce_values_follows_the_peaks():
    """Two curves peaking at 2 and 3 mA/um must give a peak at 2.5 mA/um halfway between their VCEs."""
    density = np.geomspace(0.5, 8.0, 41)
    rows = []
    for vce, centre, height in ((0.5, 2.0, 300.0), (0.8, 3.0, 340.0)):
        for value in density:
            row = {"corner": "hbt_typ", "temp_c": 27.0, "nx": 1, "vce_v": vce,
                   **{name: 1.0 for name in tables.FT_QUANTITIES}}
            row.update(ic_ma=value * 0.9, jc_ma_per_um=value, ft_ghz=height - 40.0 * math.log(value / centre) ** 2)
            rows.append(row)
    peak = tables.FtTable("hbt_typ", rows).peak(27.0, 0.65, 1)
    print(f"interpolated peak {peak.ft_ghz:.1f} GHz at {peak.density_ma_per_um:.3f} mA/um")
    assert peak.density_ma_per_um == pytest.approx(2.5, rel=1e-6)
    assert peak.ft_ghz == pytest.approx(320.0, rel=1e-6)


# second calculations

def test_ft_against_gm_over_capacitance(tmp_path):
    """At the lowest density the table's fT must follow gm / (2 pi (Cbe + Cbc)) of the same point.

    There re and rc times Cbc add about a tenth to the transit time. Near the peak the
    quasi-static sum falls about a third short, because the collector is in quasi-saturation.
    """
    rows = characterise.run_ft(("hbt_typ", 27.0, 1, 0.8, tmp_path))
    first = rows[0]
    hand = first["gm_ms"] * 1e-3 / (2 * math.pi * (first["cbe_ff"] + first["cbc_ff"]) * 1e-15) / 1e9
    print(f"{first['jc_ma_per_um']:.3f} mA/um: table fT {first['ft_ghz']:.1f} GHz, gm/(2 pi C) {hand:.1f} GHz")
    assert first["ft_ghz"] == pytest.approx(hand, rel=0.2)
    assert first["f_unity_ghz"] > first["ft_ghz"]
    peak = tables.find_peak([row["jc_ma_per_um"] for row in rows], [row["ft_ghz"] for row in rows])
    print(f"peak {peak.ft_ghz:.0f} GHz at {peak.density_ma_per_um:.2f} mA/um")
    assert 1.5 < peak.density_ma_per_um < 4.0


MIRROR_DECK = """mirror check {device}
{corner}
XR G G 0 0 {device} w={ref_w}u l={l}u ng={ref_fingers}
IR {reference_nodes} dc {reference}
XO D G 0 0 {device} w={out_w}u l={l}u ng={out_fingers}
VD D 0 dc {vds}
.control
op
print i(VD)
.endc
.end
"""


@pytest.mark.parametrize("device, l_um, finger_w, ref_fingers, target_ua, vds", [
    ("sg13_lv_nmos", 2.0, 12.0, 1, 2000.0, 0.5),
    ("sg13_lv_pmos", 1.0, 2.0, 5, 700.0, 0.3),
])
def test_mirror_against_a_second_simulation(tmp_path, device, l_um, finger_w, ref_fingers, target_ua, vds):
    """Size a mirror from the table, simulate it, and compare its output with the wanted current."""
    corner, temp, reference_ua = "mos_tt", 27.0, 100.0
    folder = tmp_path / "char"
    folder.mkdir()
    rows = characterise.run_mos((corner, temp, device, l_um, finger_w, folder))
    characterise.write_table(characterise.mos_table_path(folder, corner), characterise.MOS_COLUMNS, rows)
    table = tables.load_mos(corner, folder)
    vgs = table.diode_vgs(device, l_um, finger_w, temp, reference_ua, finger_w * ref_fingers)
    width = table.mirror_width(device, l_um, finger_w, temp, reference_ua, finger_w * ref_fingers, target_ua, vds)

    # Round to whole fingers and scale the wanted current with the width actually drawn
    out_fingers = max(1, round(width / finger_w))
    predicted = target_ua * out_fingers * finger_w / width
    print(f"{device}: {target_ua:g} uA needs {width:.1f} um, drawn as {out_fingers} x {finger_w:g} um")

    # The PMOS runs below ground, so its reference current leaves the diode
    pmos = device == "sg13_lv_pmos"
    deck = MIRROR_DECK.format(
        device=device, corner=simulate.corner_lines(res=None, cap=None, hbt=None, temperature=temp),
        ref_w=finger_w * ref_fingers, ref_fingers=ref_fingers, l=l_um,
        reference_nodes="0 G" if not pmos else "G 0", reference=f"{reference_ua}u",
        out_w=finger_w * out_fingers, out_fingers=out_fingers, vds=-vds if pmos else vds)
    measured = abs(simulate.run("mirror", deck, ["i(vd)"], tmp_path / "mirror")["i(vd)"]) * 1e6
    print(f"{device}: diode VGS {vgs:.3f} V, table {predicted:.1f} uA, simulated {measured:.1f} uA")
    assert measured == pytest.approx(predicted, rel=0.05)

    # One device off the grid, biased from sources, against the table's current per um
    gate, drain = 0.905, 0.615
    sign = -1 if pmos else 1
    single = f"""single {device}
{simulate.corner_lines(res=None, cap=None, hbt=None, temperature=temp)}
XM D G 0 0 {device} w={finger_w * out_fingers}u l={l_um}u ng={out_fingers}
VG G 0 dc {sign * gate}
VD D 0 dc {sign * drain}
.control
op
print i(VD)
.endc
.end
"""
    direct = abs(simulate.run("single", single, ["i(vd)"], tmp_path / "single")["i(vd)"]) * 1e6
    table_value = table.current_per_um(device, l_um, finger_w, temp, gate, drain) * finger_w * out_fingers
    print(f"{device} at |VGS| {gate} V, |VDS| {drain} V: table {table_value:.1f} uA, simulated {direct:.1f} uA")
    assert direct == pytest.approx(table_value, rel=0.02)


# the tables that make char wrote

@pytest.mark.parametrize("corner", characterise.HBT_CORNERS)
def test_built_ft_table_is_complete(corner):
    table = tables.load_ft(corner, BUILT)
    assert table.temps == list(characterise.TEMPERATURES)
    assert table.nxs == list(characterise.EMITTER_COUNTS)
    assert table.vces == list(characterise.VCE_VALUES)
    assert (BUILT / f"ft_{corner}.png").stat().st_size > 10_000
    for nx in (1, 8):
        peak = table.peak(27.0, 0.8, nx)
        print(f"{corner} 27 degC VCE 0.8 V Nx={nx}: peak {peak.ft_ghz:.0f} GHz at {peak.density_ma_per_um:.2f} mA/um")


@pytest.mark.parametrize("corner", characterise.MOS_CORNERS)
def test_built_mos_table_is_complete(corner):
    table = tables.load_mos(corner, BUILT)
    expected = {(device, l_um, finger_w, temp) for device in characterise.MOS_DEVICES
                for l_um in characterise.MOS_LENGTHS_UM for finger_w in characterise.MOS_FINGER_WIDTHS_UM
                for temp in characterise.TEMPERATURES}
    assert set(table.grids) == expected
    for device in characterise.MOS_DEVICES:
        on = table.current_per_um(device, 1.0, 2.0, 27.0, 1.2, 1.2)
        off = table.current_per_um(device, 1.0, 2.0, 27.0, 0.0, 1.2)
        print(f"{corner} {device}: {on:.1f} uA/um on, {off:.2g} uA/um off")
        assert on > 10.0 and abs(off) < 0.01


SECOND_LOOK = """npn13G2 driven from voltage sources
{corner}
XQ C B 0 S npn13G2 Nx={nx}
VB B 0 dc {vbe} ac 0
VC C 0 dc {vce} ac 0
VS S 0 dc 0 ac 0
.control
op
let ic = -i(VC)
let ib = -i(VB)
let rise = v(XQ.T)
print ic ib rise
alter VB acmag=1
ac lin 1 1e9 1e9
let gm_terminal = real(-i(VC))
print gm_terminal
alter VB acmag=0
alter VC acmag=1
ac lin 1 1e9 1e9
let cbc = imag(i(VB)) / (2 * pi * 1e9)
print cbc
alter VC acmag=0
alter VS acmag=1
ac lin 1 1e9 1e9
let ccs = imag(-i(VS)) / (2 * pi * 1e9)
print ccs
alter VS acmag=0
alter VB acmag=1
ac lin 1 {f_unity} {f_unity}
let h21_unity = mag(i(VC) / i(VB))
print h21_unity
ac lin 1 {f_extrapolation} {f_extrapolation}
let ft_product = mag(i(VC) / i(VB)) * {f_extrapolation}
print ft_product
ac dec 40 1e8 3e12
let h21 = mag(i(VC) / i(VB))
wrdata h21.dat h21
.endc
.end
"""


def test_table_point_against_voltage_drive(tmp_path):
    """Drive one table point's VBE from a source and read the device back.

    The hand values use the kit's npn13G2 model card: re = 7.13 ohm x 4 / Nx with the
    exponent -0.42, rbx = 6.93 ohm and rbi = 22 ohm, each times (4 / Nx)^0.95 with the
    exponent 0.9, and a thermal resistance of 3.26 kK/W x (4 / Nx)^0.9.
    """
    nx, temp = 2, 27.0
    rows = characterise.run_ft(("hbt_typ", temp, nx, 0.8, tmp_path / "ft"))
    row = rows[14]
    deck = SECOND_LOOK.format(
        corner=simulate.corner_lines(mos=None, res=None, cap=None, hbt="hbt_typ", temperature=temp),
        nx=nx, vbe=f"{row['vbe_v']:.6f}", vce=row["vce_v"],
        f_unity=f"{row['f_unity_ghz'] * 1e9:.6e}", f_extrapolation=f"{row['f_extrapolation_ghz'] * 1e9:.6e}")
    wanted = ["ic", "ib", "rise", "gm_terminal", "cbc", "ccs", "h21_unity", "ft_product"]
    seen = simulate.run("second", deck, wanted, tmp_path / "second")
    print(f"table at {row['jc_ma_per_um']:.3f} mA/um: {row}")
    print(f"voltage drive: {seen}")

    # Operating point
    assert seen["ic"] * 1e3 == pytest.approx(row["ic_ma"], rel=0.01)
    assert row["jc_ma_per_um"] == pytest.approx(seen["ic"] * 1e3 / (nx * 0.9), rel=0.01)
    assert seen["ic"] / seen["ib"] == pytest.approx(row["beta"], rel=0.02)
    power = seen["ic"] * row["vce_v"] + seen["ib"] * row["vbe_v"]
    assert row["rise_k"] == pytest.approx(power * 3.26e3 * (4 / nx) ** 0.9, rel=0.03)

    # Small signal: the terminal gm is the intrinsic gm degenerated by re
    kelvin = temp + row["rise_k"] + 273.15
    re = 7.13 * 4 / nx * (kelvin / 300.15) ** -0.42
    gm = row["gm_ms"] * 1e-3
    assert seen["gm_terminal"] == pytest.approx(gm / (1 + gm * re), rel=0.03)
    assert seen["cbc"] * 1e15 == pytest.approx(row["cbc_ff"], rel=0.02)
    assert seen["ccs"] * 1e15 == pytest.approx(row["ccs_ff"], rel=0.02)

    # h21 of the voltage-driven device at the table's two frequencies
    assert seen["h21_unity"] == pytest.approx(1.0, rel=0.02)
    assert seen["ft_product"] / 1e9 == pytest.approx(row["ft_ghz"], rel=0.02)

    # Where the voltage-driven |h21| falls closest to -20 dB per decade, among |h21| of 2 or more
    frequency, h21 = np.loadtxt(tmp_path / "second" / "h21.dat", unpack=True)
    slope = 20 * np.gradient(np.log10(h21), np.log10(frequency))
    usable = (h21 >= 2) & (np.arange(len(h21)) > 0) & (np.arange(len(h21)) < len(h21) - 1)
    best = np.flatnonzero(usable)[np.argmin(np.abs(slope[usable] + 20))]
    print(f"second sweep: {slope[best]:.3f} dB/dec at {frequency[best] / 1e9:.3f} GHz")
    assert row["f_extrapolation_ghz"] == pytest.approx(frequency[best] / 1e9, rel=0.07)
    assert row["slope_db_per_decade"] == pytest.approx(slope[best], abs=0.05)

    # Base resistance lies between rbx + rbi / 2 and rbx + rbi, for qb between 1 and 2
    scale = (4 / nx) ** 0.95 * (kelvin / 300.15) ** 0.9
    rbx, rbi = 6.93 * scale, 22.0 * scale
    print(f"rb {row['rb_ohm']:.1f} ohm between {rbx + rbi / 2:.1f} and {rbx + rbi:.1f} ohm")
    assert rbx + rbi / 2 < row["rb_ohm"] < rbx + rbi


@pytest.mark.parametrize("temp, nx, vce", [(27.0, 3, 0.8), (50.0, 4, 0.8), (27.0, 4, 0.7)])
def test_reading_between_swept_values_against_a_fresh_sweep(tmp_path, temp, nx, vce):
    """Read the built table at a bias that was not swept and compare it with a sweep at that bias."""
    table = tables.load_ft("hbt_typ", BUILT)
    rows = characterise.run_ft(("hbt_typ", temp, nx, vce, tmp_path))
    limit = table.peak(temp, vce, nx).density_ma_per_um * nx * characterise.EMITTER_LENGTH_UM
    worst = {}
    for row in rows:
        if row["ic_ma"] > limit:
            continue
        read = table.at_current(temp, vce, nx, row["ic_ma"])
        for name in ("jc_ma_per_um", "ft_ghz", "f_unity_ghz", "vbe_v", "gm_ms", "cbe_ff", "cbc_ff", "ccs_ff",
                     "rb_ohm", "beta"):
            worst[name] = max(worst.get(name, 0.0), abs(read[name] / row[name] - 1))
    print(f"{temp:g} degC Nx={nx} VCE {vce:g} V, worst relative error up to {limit:.2f} mA:",
          {name: round(value, 4) for name, value in worst.items()})
    assert worst and max(worst.values()) < 0.03


def test_currents_just_past_the_sweep_ends():
    table = tables.load_ft("hbt_typ", BUILT)
    currents = table.curve(27.0, 0.8, 1)["ic_ma"]
    for inside, outside in ((currents[0] / 1.0099, currents[0] / 1.0101), (currents[-1] * 1.0099, currents[-1] * 1.0101)):
        assert table.at_current(27.0, 0.8, 1, inside)["ft_ghz"] > 0
        with pytest.raises(TableError, match="outside the sweep"):
            table.at_current(27.0, 0.8, 1, outside)
    assert table.at_current(27.0, 0.8, 1, 4.0)["ft_ghz"] > 0


def test_blending_vce_past_the_peak_fails():
    table = tables.load_ft("hbt_typ", BUILT)
    limit = min(table.peak(27.0, value, 4).density_ma_per_um for value in (0.65, 0.8)) * 4 * 0.9
    table.at_current(27.0, 0.7, 4, limit * 0.999)
    with pytest.raises(TableError, match="past the fT peak"):
        table.at_current(27.0, 0.7, 4, limit * 1.001)
    assert table.at_current(27.0, 0.8, 4, limit * 1.001)["ft_ghz"] > 0


@pytest.mark.parametrize("call", [
    lambda table, mos: table.at_current(27.0, 0.8, 1, True),
    lambda table, mos: table.peak(True, 0.8, 1),
    lambda table, mos: table.curve(27.0, math.nan, 1),
    lambda table, mos: table.at_current(27.0, 0.8, 1, -1.0),
    lambda table, mos: mos.current_per_um("sg13_lv_nmos", 1.0, 2.0, 27.0, True, 0.5),
    lambda table, mos: mos.current_per_um("sg13_lv_nmos", 1.0, 2.0, 27.0, 0.5, math.inf),
])
def test_booleans_and_non_numbers_fail(call):
    with pytest.raises(TableError, match="number"):
        call(tables.load_ft("hbt_typ", BUILT), tables.MosTable(
            "mos_tt", tables.read_table(CASES / "char_mos_valid.csv", characterise.MOS_COLUMNS)))


def test_an_off_device_gets_no_width():
    """The case table carries 0.001 uA/um at VGS 0 and VDS 1 V, and 100 uA/um at VGS 1 V."""
    table = tables.MosTable("mos_tt", tables.read_table(CASES / "char_mos_valid.csv", characterise.MOS_COLUMNS))
    with pytest.raises(TableError, match="so it is off"):
        table.width_for("sg13_lv_nmos", 1.0, 2.0, 27.0, 1.0, 0.0, 1.0)
    # 0.001 + 0.0001 x 99.999 = 0.0109999 uA/um just above the 0.01 uA/um floor, 0.00999 just below
    assert table.width_for("sg13_lv_nmos", 1.0, 2.0, 27.0, 1.0, 0.0001, 1.0) == pytest.approx(1 / 0.0109999)
    with pytest.raises(TableError, match="so it is off"):
        table.width_for("sg13_lv_nmos", 1.0, 2.0, 27.0, 1.0, 0.0000899, 1.0)


def test_a_corner_named_twice_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="named twice"):
        characterise.characterise(tmp_path, ["hbt_typ", "hbt_typ"], [])
    assert characterise.main(["--out", str(tmp_path), "--hbt", "--mos", "mos_tt", "mos_tt"]) == 1


def test_readme_peaks_match_the_built_tables():
    """The README's table of peak densities must be what make char gives."""
    lines = [line for line in (ROOT / "README.md").read_text().splitlines() if line.startswith("| hbt_")]
    assert len(lines) == len(characterise.HBT_CORNERS)
    for line in lines:
        corner, one, eight = [cell.strip() for cell in line.strip("|").split("|")]
        table = tables.load_ft(corner, BUILT)
        for text, nx in ((one, 1), (eight, 8)):
            density, ft = re.match(r"([\d.]+) mA/um, (\d+) GHz", text).groups()
            peak = table.peak(27.0, 0.8, nx)
            print(f"{corner} Nx={nx}: README {density} mA/um {ft} GHz, table {peak.density_ma_per_um:.3f} {peak.ft_ghz:.1f}")
            assert peak.density_ma_per_um == pytest.approx(float(density), abs=0.006)
            assert peak.ft_ghz == pytest.approx(float(ft), abs=0.6)
