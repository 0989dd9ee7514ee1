"""Device characterisation"""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import ROOT, netlist
from .simulate import SimulationError, corner_lines, error_lines, run_output

HBT_CORNERS = ("hbt_typ", "hbt_bcs", "hbt_wcs")
MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
TEMPERATURES = (0.0, 27.0, 70.0)
EMITTER_COUNTS = (1, 2, 4, 8, 10)
# 0.65 and 1.0 V sit between the three asked for, because blending curves across wide VCE steps shifts the peak
VCE_VALUES = (0.5, 0.65, 0.8, 1.0, 1.2)
EMITTER_LENGTH_UM = 0.9
CURRENTS_PER_EMITTER_A = tuple(float(value) for value in np.geomspace(0.1e-3, 4e-3, 41))

# AC sweep for |h21|
F_START = 1e8
F_STOP = 3e12
POINTS_PER_DECADE = 40

# fT is taken where |h21| falls closest to -20 dB per decade, and only where |h21| is at least this
MIN_H21 = 2.0
SLOPE_TOLERANCE_DB = 2.0

# A slope can pass -20 dB per decade in a bend between two poles. The unity crossing then lies
# far from the extrapolated fT, so a ratio past this factor fails the point
UNITY_RATIO = 2.0

MOS_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
# 2 um is the length of the driver's own mirror
MOS_LENGTHS_UM = (0.5, 1.0, 2.0)
# Current per um grows by 14 % from 2 um to 12 um fingers at L = 2 um, so finger width is swept too
MOS_FINGER_WIDTHS_UM = (2.0, 5.0, 12.0)
MOS_FINGERS = 4
VGS_MAX, VGS_STEP = 1.3, 0.01
VDS_MAX, VDS_STEP = 1.3, 0.05

FT_COLUMNS = (
    "corner", "temp_c", "nx", "vce_v", "ic_ma", "jc_ma_per_um", "ft_ghz", "f_extrapolation_ghz",
    "slope_db_per_decade", "f_unity_ghz", "vbe_v", "gm_ms", "cbe_ff", "cbc_ff", "ccs_ff", "rb_ohm",
    "beta", "rise_k",
)
MOS_COLUMNS = ("corner", "temp_c", "device", "l_um", "finger_w_um", "vgs_v", "vds_v", "id_ua_per_um")
POINT_FIELDS = ("ic", "vbe", "vce", "rise", "gm", "gx", "cbe", "cbc", "ccs", "beta")
MODEL_FIELDS = ("cbeo", "cbco", "rbx", "xrb", "tnom")


class CharacterisationError(RuntimeError):
    pass


def ft_table_path(folder, corner):
    return Path(folder) / f"ft_{corner}.csv"


def mos_table_path(folder, corner):
    return Path(folder) / f"{corner}.csv"


def check_corner(corner, kind):
    known = HBT_CORNERS if kind == "hbt" else MOS_CORNERS
    if corner not in known:
        raise CharacterisationError(f"unknown {kind} corner {corner!r}; the corners are {', '.join(known)}")


# Decks

def ft_deck(corner, temp, nx, vce):
    check_corner(corner, "hbt")
    template = netlist.environment().get_template("char_ft.sp.j2")
    return template.render(
        corner=corner, temp=f"{temp:g}", nx=nx, vce=f"{vce:g}",
        corner_lines=corner_lines(mos=None, res=None, cap=None, hbt=corner, temperature=temp).rstrip("\n"),
        currents=[current * nx for current in CURRENTS_PER_EMITTER_A],
        points_per_decade=POINTS_PER_DECADE, f_start=F_START, f_stop=F_STOP,
    )


def mos_deck(corner, temp, device, l_um, finger_w_um):
    check_corner(corner, "mos")
    if device not in MOS_DEVICES:
        raise CharacterisationError(f"unknown device {device!r}; the devices are {', '.join(MOS_DEVICES)}")
    template = netlist.environment().get_template("char_mos.sp.j2")
    return template.render(
        corner=corner, temp=f"{temp:g}", device=device, l_um=f"{l_um:g}",
        corner_lines=corner_lines(mos=corner, res=None, cap=None, hbt=None, temperature=temp).rstrip("\n"),
        finger_w_um=finger_w_um, fingers=MOS_FINGERS,
        vgs_max=f"{VGS_MAX:g}", vgs_step=f"{VGS_STEP:g}", vds_max=f"{VDS_MAX:g}", vds_step=f"{VDS_STEP:g}",
    )


# fT from |h21|

def extrapolate_ft(frequency, h21):
    """Return fT, the frequency it was taken at, the slope there in dB per decade, and the unity crossing."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(h21))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or len(frequency) < 5:
        raise CharacterisationError("h21 needs at least five frequencies, one magnitude each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise CharacterisationError("h21 holds a value that is not a finite number")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise CharacterisationError("the frequencies must be positive and rising")
    if np.any(magnitude <= 0):
        raise CharacterisationError("|h21| is zero at some frequency")

    # Slope of log|h21| against log f at each point
    log_f = np.log10(frequency)
    log_h = np.log10(magnitude)
    slope = np.gradient(log_h, log_f)
    candidates = [index for index in range(1, len(frequency) - 1) if magnitude[index] >= MIN_H21]
    if not candidates:
        raise CharacterisationError(f"|h21| never reaches {MIN_H21:g} inside the sweep")
    best = min(candidates, key=lambda index: abs(slope[index] + 1.0))
    slope_db = 20.0 * slope[best]
    if abs(slope_db + 20.0) > SLOPE_TOLERANCE_DB:
        raise CharacterisationError(
            f"|h21| has no -20 dB per decade region; its closest slope is {slope_db:.1f} dB per decade"
            f" at {frequency[best] / 1e9:.3g} GHz")
    ft = magnitude[best] * frequency[best]

    # Unity crossing, interpolated on log scales
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise CharacterisationError("|h21| does not cross 1 inside the sweep")
    upper = below[0]
    lower = upper - 1
    fraction = log_h[lower] / (log_h[lower] - log_h[upper])
    unity = 10 ** (log_f[lower] + fraction * (log_f[upper] - log_f[lower]))
    if not 1 / UNITY_RATIO <= unity / ft <= UNITY_RATIO:
        raise CharacterisationError(
            f"the unity crossing {unity / 1e9:.3g} GHz and the extrapolated fT {ft / 1e9:.3g} GHz"
            f" differ by more than a factor of {UNITY_RATIO:g}")
    return float(ft), float(frequency[best]), float(slope_db), float(unity)


# Reading one run

def parse_numbers(words, count, line):
    if len(words) != count:
        raise CharacterisationError(f"expected {count} numbers in the line {line!r}")
    values = []
    for word in words:
        try:
            value = float(word)
        except ValueError:
            raise CharacterisationError(f"{word!r} is not a number in the line {line!r}") from None
        if not math.isfinite(value):
            raise CharacterisationError(f"{word!r} is not a finite number in the line {line!r}")
        values.append(value)
    return values


def read_ac(path):
    """Read the frequency and complex collector current that wrdata wrote."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"AC result {path} is missing")
    rows = []
    for line in path.read_text().splitlines():
        if line.strip():
            rows.append(parse_numbers(line.split(), 3, line))
    expected = math.floor(POINTS_PER_DECADE * math.log10(F_STOP / F_START) + 1e-9) + 1
    if len(rows) != expected:
        raise CharacterisationError(f"AC result {path} holds {len(rows)} rows, not {expected}")
    data = np.array(rows)
    if not math.isclose(data[0, 0], F_START, rel_tol=1e-6):
        raise CharacterisationError(f"AC result {path} starts at {data[0, 0]:g} Hz, not {F_START:g} Hz")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_ft_run(folder, output, count):
    """Turn one fT run's printed lines and AC files into per-point values."""
    folder = Path(folder)
    errors = error_lines(output)
    if errors:
        raise CharacterisationError(f"ngspice reported errors in {folder}: {errors[0]}")
    model = None
    points = {}
    for line in output.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "model":
            if model is not None:
                raise CharacterisationError(f"{folder}: the model line was printed twice")
            model = dict(zip(MODEL_FIELDS, parse_numbers(words[1:], len(MODEL_FIELDS), line)))
        elif words[0] == "point":
            values = parse_numbers(words[1:], len(POINT_FIELDS) + 1, line)
            index = values[0]
            if index != int(index) or not 0 <= index < count or int(index) in points:
                raise CharacterisationError(f"{folder}: unexpected point number in the line {line!r}")
            points[int(index)] = dict(zip(POINT_FIELDS, values[1:]))
    if model is None:
        raise CharacterisationError(f"{folder}: the model line is missing")
    if len(points) != count:
        raise CharacterisationError(f"{folder}: {len(points)} of {count} operating points were printed")

    results = []
    for index in range(count):
        point = dict(points[index], **model)
        frequency, current = read_ac(folder / f"ac_{index:02d}.dat")
        try:
            point["ft"], point["f_extrapolation"], point["slope_db"], point["f_unity"] = \
                extrapolate_ft(frequency, current)
        except CharacterisationError as error:
            raise CharacterisationError(f"point {index} at {point['ic'] * 1e3:.3g} mA: {error}") from None
        results.append(point)
    return results


def base_resistance(point, temp):
    """rbx scaled to the device's temperature, as VBIC does, plus the intrinsic base at its bias."""
    device = temp + point["rise"] + 273.15
    nominal = point["tnom"] + 273.15
    return point["rbx"] * (device / nominal) ** point["xrb"] + 1.0 / point["gx"]


def ft_rows(corner, temp, nx, vce, points):
    rows = []
    for point, per_emitter in zip(points, CURRENTS_PER_EMITTER_A, strict=True):
        # Check that each operating point holds the forced bias
        if abs(point["vce"] - vce) > 1e-3:
            raise CharacterisationError(f"VCE was {point['vce']:.4f} V, not {vce} V")
        collector = per_emitter * nx * point["beta"] / (1 + point["beta"])
        if abs(point["ic"] / collector - 1) > 2e-3:
            raise CharacterisationError(
                f"collector current {point['ic'] * 1e3:.4g} mA does not match the emitter current's"
                f" {collector * 1e3:.4g} mA at beta {point['beta']:.0f}")
        ic_ma = point["ic"] * 1e3
        rows.append({
            "corner": corner, "temp_c": temp, "nx": nx, "vce_v": vce,
            "ic_ma": ic_ma,
            "jc_ma_per_um": ic_ma / (nx * EMITTER_LENGTH_UM),
            "ft_ghz": point["ft"] / 1e9,
            "f_extrapolation_ghz": point["f_extrapolation"] / 1e9,
            "slope_db_per_decade": point["slope_db"],
            "f_unity_ghz": point["f_unity"] / 1e9,
            "vbe_v": point["vbe"],
            "gm_ms": point["gm"] * 1e3,
            "cbe_ff": (point["cbe"] + point["cbeo"]) * 1e15,
            "cbc_ff": (point["cbc"] + point["cbco"]) * 1e15,
            "ccs_ff": point["ccs"] * 1e15,
            "rb_ohm": base_resistance(point, temp),
            "beta": point["beta"],
            "rise_k": point["rise"],
        })
    return rows


def read_mos_run(folder, device, finger_w_um):
    """Read one MOS sweep as rows of |VGS|, |VDS| and drain current per um."""
    path = Path(folder) / "sweep.dat"
    if not path.is_file():
        raise CharacterisationError(f"MOS sweep {path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].lower().split() != ["v-sweep", "i(vd)", "v(d)"]:
        raise CharacterisationError(f"{path} does not start with the columns v-sweep i(vd) v(d)")
    vgs_count = round(VGS_MAX / VGS_STEP) + 1
    vds_count = round(VDS_MAX / VDS_STEP) + 1
    if len(lines) - 1 != vgs_count * vds_count:
        raise CharacterisationError(f"{path} holds {len(lines) - 1} points, not {vgs_count * vds_count}")

    # The PMOS is swept with negative voltages, and its drain current leaves the drain
    sign = -1.0 if device == "sg13_lv_pmos" else 1.0
    width = finger_w_um * MOS_FINGERS
    rows = []
    for line in lines[1:]:
        vgs, current, vds = parse_numbers(line.split(), 3, line)
        rows.append((sign * vgs, sign * vds, -sign * current * 1e6 / width))
    return rows


# Jobs

def run_ft(job):
    corner, temp, nx, vce, folder = job
    name = f"ft_{corner}_{temp:g}C_nx{nx}_vce{vce:g}"
    run_folder = Path(folder) / "runs" / name
    output = run_output(name, ft_deck(corner, temp, nx, vce), run_folder)
    try:
        points = read_ft_run(run_folder, output, len(CURRENTS_PER_EMITTER_A))
        return ft_rows(corner, temp, nx, vce, points)
    except CharacterisationError as error:
        raise CharacterisationError(f"{name}: {error}") from None


def run_mos(job):
    corner, temp, device, l_um, finger_w_um, folder = job
    name = f"{corner}_{temp:g}C_{device}_l{l_um:g}_w{finger_w_um:g}"
    run_folder = Path(folder) / "runs" / name
    run_output(name, mos_deck(corner, temp, device, l_um, finger_w_um), run_folder)
    try:
        swept = read_mos_run(run_folder, device, finger_w_um)
    except CharacterisationError as error:
        raise CharacterisationError(f"{name}: {error}") from None
    return [
        {"corner": corner, "temp_c": temp, "device": device, "l_um": l_um, "finger_w_um": finger_w_um,
         "vgs_v": vgs, "vds_v": vds, "id_ua_per_um": current}
        for vgs, vds, current in swept
    ]


def run_jobs(function, jobs, processes):
    with ProcessPoolExecutor(max_workers=max(1, min(processes, len(jobs)))) as pool:
        futures = [pool.submit(function, job) for job in jobs]
        outcomes = []
        for future in futures:
            try:
                outcomes.append(future.result())
            except (SimulationError, CharacterisationError) as error:
                outcomes.append(error)
    failures = [str(outcome) for outcome in outcomes if isinstance(outcome, Exception)]
    if failures:
        raise CharacterisationError(f"{len(failures)} of {len(jobs)} runs failed:\n" + "\n".join(failures))
    return outcomes


# Tables

def format_value(value):
    if isinstance(value, str):
        return value
    if isinstance(value, int):
        return str(value)
    return f"{value + 0.0:.6g}"


def write_table(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["# generated by python -m tupcml.characterise; do not edit", ",".join(columns)]
    lines += [",".join(format_value(row[column]) for column in columns) for row in rows]
    lines.append(f"# end of table: {len(rows)} rows")
    path.write_text("\n".join(lines) + "\n")
    return path


def plot_ft(path, corner, rows):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(
        len(TEMPERATURES), len(VCE_VALUES), figsize=(4 * len(VCE_VALUES), 10), sharex=True, sharey=True)
    for row_index, temp in enumerate(TEMPERATURES):
        for column_index, vce in enumerate(VCE_VALUES):
            axis = axes[row_index][column_index]
            for nx, style in zip(EMITTER_COUNTS, ("-", "--", "-.", ":", (0, (5, 1, 1, 1)))):
                curve = [row for row in rows if row["temp_c"] == temp and row["vce_v"] == vce and row["nx"] == nx]
                axis.plot([row["jc_ma_per_um"] for row in curve], [row["ft_ghz"] for row in curve],
                          linestyle=style, label=f"Nx={nx}")
            axis.set_xscale("log")
            axis.grid(True, which="both", alpha=0.3)
            axis.set_title(f"{temp:g} degC, VCE {vce:g} V", fontsize=10)
            if row_index == len(TEMPERATURES) - 1:
                axis.set_xlabel("collector current density (mA/um)")
            if column_index == 0:
                axis.set_ylabel("fT (GHz)")
    axes[0][0].legend(fontsize=8)
    figure.suptitle(f"npn13G2 fT against current density, {corner}")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def characterise(folder, hbt_corners=HBT_CORNERS, mos_corners=MOS_CORNERS, processes=None):
    folder = Path(folder)
    processes = processes or len(os.sched_getaffinity(0)) or 1
    for corner in hbt_corners:
        check_corner(corner, "hbt")
    for corner in mos_corners:
        check_corner(corner, "mos")
    for corners in (hbt_corners, mos_corners):
        if len(set(corners)) != len(corners):
            raise CharacterisationError(f"a corner is named twice in {', '.join(corners)}")
    written = []

    # Sweep npn13G2
    jobs = [(corner, temp, nx, vce, folder)
            for corner in hbt_corners for temp in TEMPERATURES for nx in EMITTER_COUNTS for vce in VCE_VALUES]
    print(f"char: {len(jobs)} npn13G2 runs on {processes} processes", flush=True)
    results = run_jobs(run_ft, jobs, processes) if jobs else []
    for corner in hbt_corners:
        rows = [row for job, result in zip(jobs, results) if job[0] == corner for row in result]
        written.append(write_table(ft_table_path(folder, corner), FT_COLUMNS, rows))
        plot_path = folder / f"ft_{corner}.png"
        plot_ft(plot_path, corner, rows)
        written.append(plot_path)

    # Sweep the lv MOS devices
    jobs = [(corner, temp, device, l_um, finger_w_um, folder)
            for corner in mos_corners for temp in TEMPERATURES for device in MOS_DEVICES
            for l_um in MOS_LENGTHS_UM for finger_w_um in MOS_FINGER_WIDTHS_UM]
    print(f"char: {len(jobs)} MOS runs on {processes} processes", flush=True)
    results = run_jobs(run_mos, jobs, processes) if jobs else []
    for corner in mos_corners:
        rows = [row for job, result in zip(jobs, results) if job[0] == corner for row in result]
        written.append(write_table(mos_table_path(folder, corner), MOS_COLUMNS, rows))
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise npn13G2 fT and the lv MOS mirrors per corner.")
    parser.add_argument("--out", default=str(ROOT / "build" / "char"))
    parser.add_argument("--jobs", type=int, default=None, help="processes, one ngspice thread each")
    parser.add_argument("--hbt", nargs="*", default=list(HBT_CORNERS), help="cornerHBT sections")
    parser.add_argument("--mos", nargs="*", default=list(MOS_CORNERS), help="cornerMOSlv sections")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        written = characterise(args.out, args.hbt, args.mos, args.jobs)
    except (CharacterisationError, SimulationError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"char: {path}")
    print(f"char: took {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
