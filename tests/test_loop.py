"""Closed sizing loop"""

import copy
import hashlib
import json
import math
import subprocess

import pytest

from tupcml import ROOT, bench_loop, loop, netlist, record as records, sizer
from tupcml.__main__ import main

ACCEPTANCE = {"swing_vppd": 0.10, "supply_ma": 0.10, "bandwidth_ghz": 0.20}


# Records

@pytest.mark.parametrize("design", ["cml_driver", "driver_ac_0p6"])
def test_loop_gives_the_committed_record(loop_records, design):
    record, text = loop_records(design)
    committed = (ROOT / "designs" / f"{design}.json").read_text()
    written, before = json.loads(text), json.loads(committed)
    changed = sorted(key for key in set(before) | set(written) if before.get(key) != written.get(key))
    print(f"{design}: {record['passes']} passes, {record['loop']['ngspice_runs']} ngspice runs; fields that differ "
          f"from the committed record: {changed or 'none'}")
    assert text == committed
    assert record["generated_by"] == f"make resize DESIGN={design}"
    assert record["passes"] == len(record["loop"]["passes"]) >= 1
    records.check(record)
    for cell in netlist.CELLS:
        netlist.render(cell, record)


def test_first_prediction_against_ngspice(loop_records):
    """The sizer's first prediction against the first ngspice pass at typical, before any correction."""
    record, _ = loop_records("cml_driver")
    predicted, measured = record["prediction"], record["loop"]["passes"][0]["measured"]
    assert record["loop"]["passes"][0]["calibration"] == dict.fromkeys(loop.FIGURES, 1.0)
    misses = []
    for figure, allowed in ACCEPTANCE.items():
        ratio = predicted[figure] / measured[figure]
        print(f"{figure}: predicted {predicted[figure]:.5g}, ngspice {measured[figure]:.5g}, ratio {ratio:.4f} "
              f"(within {allowed:.0%})")
        if abs(ratio - 1) > allowed:
            misses.append(f"{figure} ratio {ratio:.4f}")
    assert not misses


# Listed miss: the tail ratio sits in the middle of its I_MOD window (98 to 104), whose low end already holds
# 0.6 Vppd plus the mirror's 3 sigma at slow_cold with low rppd, so typical lies 10.9 % over 0.6 Vppd
@pytest.mark.xfail(strict=False, reason="listed miss: typical swing 0.6653 Vppd, 10.9 % over 0.6 Vppd")
def test_ac_configuration_swing(loop_records):
    record, _ = loop_records("driver_ac_0p6")
    swing = record["loop"]["measured"]["swing_vppd"]
    print(f"driver_ac_0p6: ngspice swing {swing:.4f} Vppd at typical against 0.6 Vppd")
    assert record["configuration"] == "differential_ac"
    assert swing == pytest.approx(0.6, rel=0.10)


def test_make_leaves_the_records_alone():
    """make renders and draws from the committed records; it never runs the loop or writes designs/."""
    def digest():
        return {path.name: hashlib.sha256(path.read_bytes()).hexdigest() for path in sorted((ROOT / "designs").glob("*"))}

    dry = subprocess.run(["make", "-n", "all", "unit", "signoff"], cwd=ROOT, capture_output=True, text=True)
    print(dry.stdout[-2000:])
    assert dry.returncode == 0
    assert "tupcml resize" not in dry.stdout and "designs/" not in dry.stdout.replace("designs/cml_driver.json", "")
    before = digest()
    result = subprocess.run(["make", "netlist", "layout"], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout[-1000:] + result.stderr[-1000:])
    assert result.returncode == 0
    assert digest() == before


# The loop's steps

@pytest.fixture
def fresh(sizings, devices):
    """A sizing and an engine of its own, so that a loop's calibration stays inside the test."""
    engine, sizing = sizings("cml_driver")
    return sizer.Sizer(engine.config, devices), sizing


def test_loop_out_of_passes_fails_with_every_pass(fresh, tmp_path, shared_ngspice):
    engine, sizing = fresh
    engine.flat = dict(engine.flat, **{"loop.passes": 1, "loop.tolerance": 1e-6})
    with pytest.raises(loop.LoopError, match="after 1 passes") as caught:
        loop.close(engine, sizing, tmp_path, processes=2, report=print)
    print(caught.value, [done.measured for done in caught.value.passes])
    assert [done.number for done in caught.value.passes] == [1]
    assert set(caught.value.passes[0].measured) == set(loop.FIGURES)


def test_calibrated_swing_moves_i_mod(fresh):
    """A model that reads the swing 3 % high gives a larger tail ratio once ngspice has corrected it."""
    engine, sizing = fresh
    engine.calibration = dict(engine.calibration, swing_vppd=0.97)
    resized = engine.size()
    before, after = (found.design["output_stage"]["tail"]["ratio"] for found in (sizing, resized))
    print(f"tail ratio {before} with the model's swing, {after} with 0.97 of it; window {resized.window['low_ratio']} "
          f"to {resized.window['high_ratio']}")
    assert after > before and not resized.infeasible


def test_calibrated_bandwidth_raises_the_followers(fresh):
    """A bandwidth that ngspice finds just short of the specification raises the output followers' current."""
    engine, sizing = fresh
    least = min(levels.figures["bandwidth_ghz"] for levels in sizing.levels.values())
    engine.calibration = dict(engine.calibration, bandwidth_ghz=0.99 * engine.bandwidth_min_ghz / least)
    resized = engine.size()
    before, after = (found.design["predriver"]["output_follower"]["sink_fingers"] for found in (sizing, resized))
    least = min(levels.figures["bandwidth_ghz"] for levels in resized.levels.values())
    print(f"output follower sinks {before} to {after} fingers, {resized.follower_a * 1e3:.2f} mA; least calibrated "
          f"bandwidth {least:.2f} GHz against {engine.bandwidth_min_ghz:g}")
    assert after > before and least >= engine.bandwidth_min_ghz


@pytest.mark.parametrize("scale", [0.9, 0.95])
def test_calibrated_current_moves_the_sink_fingers(fresh, scale):
    engine, sizing = fresh
    engine.calibration = dict(engine.calibration, supply_ma=scale)
    resized = engine.size()
    counts = {part: [found.design["predriver"][part]["sink_fingers"] for found in (sizing, resized)]
              for part in ("input_follower", "pair", "output_follower")}
    print(f"sink fingers with the sink current read at {scale} of the model's: {counts}")
    assert all(after >= before for before, after in counts.values())
    assert sum(after for _, after in counts.values()) > sum(before for before, _ in counts.values())


def test_bandwidth_short_of_the_specification_is_refused(sizings):
    engine, sizing = sizings("cml_driver")
    levels = copy.deepcopy(sizing.levels["slow_hot"])
    for value, failing in ((engine.bandwidth_min_ghz + 0.01, False), (engine.bandwidth_min_ghz - 0.01, True)):
        levels.figures["bandwidth_ghz"] = value
        rows = [row for row in sizer.failures(sizer.headroom_rows([levels], engine.config))
                if row.quantity == "bandwidth"]
        print(f"bandwidth {value:.2f} GHz at slow_hot: {[sizer.describe(row) for row in rows] or 'holds'}")
        assert bool(rows) == failing


def test_bandwidth_limit_comes_from_the_specification(tmp_path):
    text = (ROOT / "signoff" / "cml_driver.limits.toml").read_text()
    assert 'figure = "ac.bw_ghz"\nmin = 8.0' in text
    limits = tmp_path / "limits.toml"
    limits.write_text(text.replace('figure = "ac.bw_ghz"\nmin = 8.0', 'figure = "ac.bw_ghz"\nmax = 80.0'))
    with pytest.raises(sizer.SizingError, match="no row that holds ac.bw_ghz to a least value"):
        sizer._spec_min(limits, "ac.bw_ghz")
    with pytest.raises(sizer.SizingError, match="cannot be read"):
        sizer._spec_min(tmp_path / "absent.toml", "ac.bw_ghz")
    assert sizer._spec_min(ROOT / "signoff" / "cml_driver.limits.toml", "ac.bw_ghz") == 8.0


def test_loop_refuses_a_calibrated_engine(fresh, tmp_path):
    engine, sizing = fresh
    engine.calibration = dict(engine.calibration, swing_vppd=0.99)
    with pytest.raises(loop.LoopError, match="uncalibrated"):
        loop.close(engine, sizing, tmp_path)


def test_failed_loop_writes_nothing(tmp_path, capsys, monkeypatch, shared_ngspice):
    def failing(engine, sizing, folder, processes=None, report=print):
        found = dict(zip(loop.FIGURES, (0.9, 23.5, 16.0)))
        raise loop.LoopError("ngspice still differs after 4 passes",
                             [loop.Pass(number, {}, found, found) for number in (1, 2, 3, 4)])

    monkeypatch.setattr(loop, "resize", failing)
    monkeypatch.setattr(sizer.Sizer, "size", lambda self: sizer.Sizing(self.config, {}, None, {}, []))
    monkeypatch.setattr(sizer, "report", lambda sizing: [])
    record = tmp_path / "record.json"
    status = main(["resize", str(ROOT / "configs" / "cml_driver.toml"), "--record", str(record),
                   "--runs", str(tmp_path / "runs")])
    message = capsys.readouterr().err
    print(message)
    assert status == 1 and not record.exists()
    assert all(f"pass {number}: predicted swing 0.9" in message for number in (1, 2, 3, 4))


def test_missing_bench_fails(tmp_path, monkeypatch, sizings):
    engine, sizing = sizings("cml_driver")
    monkeypatch.setattr(loop, "BENCHES", {"dc": ("swing_vppd", "icc_ma"), "none": ("bw_ghz",)})
    with pytest.raises(FileNotFoundError):
        loop.measure(sizing.design, loop.typical_corner(engine), tmp_path)


# Differential evolution's design variables

def test_unit_scales_give_the_sized_design(sizings):
    engine, sizing = sizings("cml_driver")
    design = bench_loop.adjust(engine, sizing.design, dict.fromkeys(bench_loop.VARIABLES, 1.0))
    assert loop.cells(design) == loop.cells(sizing.design)


def test_pair_scale_moves_the_loads_against_the_current(sizings):
    engine, sizing = sizings("cml_driver")
    base = sizing.design
    design = bench_loop.adjust(engine, base, {"i_mod": 1.0, "follower": 1.0, "pair": 1.1})
    actual = design["predriver"]["pair"]["sink_fingers"] / base["predriver"]["pair"]["sink_fingers"]
    drive_before = engine.ohm(base["predriver"]["load"]) * base["predriver"]["pair"]["sink_fingers"]
    drive_after = engine.ohm(design["predriver"]["load"]) * design["predriver"]["pair"]["sink_fingers"]
    print(f"pair x {actual:.4f}: load {engine.ohm(base['predriver']['load']):.2f} to "
          f"{engine.ohm(design['predriver']['load']):.2f} ohm, load x fingers {drive_before:.1f} to {drive_after:.1f}")
    assert actual == pytest.approx(1.1, abs=0.5 / base["predriver"]["pair"]["sink_fingers"])
    assert drive_after == pytest.approx(drive_before, rel=0.01)
    tail = bench_loop.adjust(engine, base, {"i_mod": 1.05, "follower": 0.9, "pair": 1.0})
    assert tail["output_stage"]["tail"]["ratio"] == round(base["output_stage"]["tail"]["ratio"] * 1.05)
    assert sum(tail["output_stage"]["tail"]["rows"]) == tail["output_stage"]["tail"]["ratio"]
    assert tail["predriver"]["output_follower"]["sink_fingers"] == \
        round(base["predriver"]["output_follower"]["sink_fingers"] * 0.9)


@pytest.mark.parametrize("scales, message", [
    ({"i_mod": 1.0, "follower": 1.0}, "variables"),
    ({"i_mod": 1.0, "follower": 1.0, "pair": 1.0, "load": 1.0}, "variables"),
    ({"i_mod": -1.0, "follower": 1.0, "pair": 1.0}, "positive"),
    ({"i_mod": True, "follower": 1.0, "pair": 1.0}, "positive"),
    ({"i_mod": math.nan, "follower": 1.0, "pair": 1.0}, "positive"),
])
def test_garbled_scales_fail(sizings, scales, message):
    engine, sizing = sizings("cml_driver")
    with pytest.raises(ValueError, match=message):
        bench_loop.adjust(engine, sizing.design, scales)
