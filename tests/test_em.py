"""Current density in the drawn metal"""

import functools
import tomllib

import klayout.db as db
import pytest

from tupcml import ROOT
from tupcml.checks import em
from tupcml.checks import layout as layout_check
from tupcml.checks.layout import CheckError

CASES = ROOT / "tests" / "cases"
DBU = 0.001

# The kit's figures, written here rather than read from tech, so that a wrong figure in tech shows up as
# a drawn wire that is too narrow. SG13G2 Process Specification, Rev. 1.2: section 2.15 Maximum Current
# Densities (a line in the narrow range is rated by current, a wider one by width), section 2.13 for the
# typical sheet resistances and section 2.14 for the typical via resistance.
KIT = em.Limits(
    wire={"Metal1": (0.36, 1.0), "Metal2": (0.6, 2.0), "Metal3": (0.6, 2.0), "Metal4": (0.6, 2.0), "Metal5": (0.6, 2.0)},
    via_ma=0.4,
    sheet={"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088},
    via_ohm=9.0,
)
# section 2.8 Rppd: IMRPPD and the typical RSRPPD
RPPD_MA_PER_UM = 1.2
RPPD_SHEET_OHM = 260.0


def load_case(name):
    data = tomllib.loads((CASES / name).read_text())
    metals, cuts = {}, {}
    for rect in data.get("rect", []):
        metals.setdefault(rect["layer"], db.Region()).insert(db.DBox(*rect["box"]).to_itype(DBU))
    for polygon in data.get("polygon", []):
        shape = db.DPolygon([db.DPoint(x, y) for x, y in polygon["points"]])
        metals.setdefault(polygon["layer"], db.Region()).insert(shape.to_itype(DBU))
    for group in data.get("cut", []):
        half = group["size"] / 2
        for x, y in group["at"]:
            cuts.setdefault(group["layer"], db.Region()).insert(db.DBox(x - half, y - half, x + half, y + half).to_itype(DBU))
    return data, metals, cuts


def run_case(name, ma):
    data, metals, cuts = load_case(name)
    sources = [(source["layer"], tuple(source["box"]), source["share"] * ma) for source in data["source"]]
    found = em.judge(em.Mesh(metals, cuts, DBU, KIT), sources)
    for finding in found:
        print(f"{name} at {ma} mA: {'pass' if finding.passed else 'FAIL'} {finding.text()}")
    return data, found


def only(found, kind, layer):
    (finding,) = [f for f in found if f.kind == kind and f.layer == layer]
    return finding


# A 2 um Metal2 wire carries 4 mA, and every cross-section carries the whole current
@pytest.mark.parametrize("ma, fits", [(3.98, True), (4.02, False)])
def test_wire_just_past_limit(ma, fits):
    _, found = run_case("em_wire.toml", ma)
    wire = only(found, "wire", "Metal2")
    assert wire.size == pytest.approx(2.0)
    assert wire.current_ma == pytest.approx(ma, rel=1e-6)
    assert wire.passed is fits


# Narrow lines are rated 0.36 mA on Metal1 and 0.6 mA on Metal2 to Metal5
@pytest.mark.parametrize("name, layer, ma, fits", [
    ("em_narrow_metal1.toml", "Metal1", 0.359, True), ("em_narrow_metal1.toml", "Metal1", 0.361, False),
    ("em_narrow_metal3.toml", "Metal3", 0.599, True), ("em_narrow_metal3.toml", "Metal3", 0.601, False),
])
def test_narrow_line_just_past_limit(name, layer, ma, fits):
    _, found = run_case(name, ma)
    assert only(found, "wire", layer).passed is fits


# Six Via1 cuts carry 2.4 mA, and the array carries the whole current
@pytest.mark.parametrize("ma, fits", [(2.39, True), (2.41, False)])
def test_via_array_just_past_limit(ma, fits):
    _, found = run_case("em_vias.toml", ma)
    array = only(found, "vias", "Via1")
    assert array.size == 6
    assert array.current_ma == pytest.approx(ma, rel=1e-6)
    assert array.passed is fits
    assert all(f.passed for f in found if f.kind == "wire")


# Equal lengths of 1 um and 3 um in parallel split the current about 1 to 3; the narrow one is the worst
@pytest.mark.parametrize("name", ["em_parallel.toml", "em_parallel_swapped.toml"])
def test_parallel_wires_split_by_width(name):
    data, found = run_case(name, 4.0)
    worst = only(found, "wire", "Metal2")
    left, bottom, right, top = data["expect"]["narrow"]
    x, y = worst.where
    assert left <= x <= right and bottom <= y <= top
    assert worst.size == pytest.approx(1.0)
    assert worst.current_ma == pytest.approx(1.0, rel=0.05)


@pytest.mark.parametrize("name", ["em_source_off_metal.toml", "em_unbalanced.toml", "em_slanted.toml",
                                  "em_cut_unlanded.toml"])
def test_garbled_case_fails(name):
    data, metals, cuts = load_case(name)
    sources = [(source["layer"], tuple(source["box"]), source["share"]) for source in data["source"]]
    with pytest.raises(CheckError, match=data["expect"]["error"]) as caught:
        em.judge(em.Mesh(metals, cuts, DBU, KIT), sources)
    print(f"{name}: {caught.value}")


def test_net_without_metal_fails():
    with pytest.raises(CheckError, match="no metal"):
        em.Mesh({"Metal2": db.Region()}, {}, DBU, KIT)


class Stage:
    """The drawn output stage, its devices sorted by role and the currents that the record puts on them."""

    def __init__(self, design, path):
        self.design = design
        self.layout = layout_check.read_layout(path)
        self.cell = self.layout.cell("driver_output")
        self.dbu = self.layout.dbu
        devices, taps, _, self.nets = layout_check.parse(self.layout, self.cell)
        layout_check.finger_rows(devices, [(None, box) for _, box in taps] + [(d, d.outline) for d in devices])
        self.nets.name_all(devices)
        self.ports = self._ports()

        # roles, from what each terminal is wired to
        npn = [d for d in devices if d.kind == "npn13G2" and not d.dummy]
        rppd = [d for d in devices if d.kind == "rppd" and not d.dummy]
        self.switches = [d for d in npn if self.name(d.nets[0]) in ("INP", "INN")]
        self.cascodes = [d for d in npn if self.name(d.nets[0]) == "VCAS"]
        self.tail = self.switches[0].nets[2][0]
        self.vcc, self.vss = self.ports["VCC"][0], self.ports["VSS"][0]
        self.bleed = [d for d in rppd if {k for keys in d.nets for k in keys} == {self.tail, self.vss}]
        self.loads = [d for d in rppd if d not in self.bleed]
        self.fingers = [[device.strips[index], device.strips[index + 1]]
                        for device in devices if device.kind == "nmos" for index in device.active]
        self.outputs = [f for f in self.fingers if (self.tail,) in (f[0]["nets"], f[1]["nets"])]

        # currents in mA
        stage = design["output_stage"]
        self.i_mod = design["i_mod_a"] * 1e3
        r_bt, r_l = design["r_bt_ohm"], design["r_l_ohm"]
        # with R_L AC-coupled, no DC current crosses it
        self.on_share = 1.0 if design["configuration"].endswith("_ac") else (r_bt + r_l) / (2 * r_bt + r_l)
        self.i_ref = design["i_ref_a"] * 1e3
        length, width = self.body(self.bleed[0])
        self.i_bleed = 1e3 * design["sizing"]["levels_typical"]["TAIL"] / (RPPD_SHEET_OHM * length / width)
        self.i_finger = (self.i_mod - self.i_bleed) / len(self.outputs)
        print(f"{len(self.switches)} switches, {len(self.loads)} R_BT units, {len(self.outputs)} tail fingers of "
              f"{self.i_finger:.4f} mA, bleed {self.i_bleed:.3f} mA")
        assert len(self.switches) == 2 * stage["switch"]["instances"] and len(self.cascodes) == 2
        assert len(self.bleed) == 1 and len(self.loads) == 2 * stage["load"]["units"]
        assert len(self.outputs) == stage["tail"]["ratio"] * stage["tail"]["ref_fingers"]

    def name(self, keys):
        return self.nets.name(keys)

    def _ports(self):
        """Each labelled pin of the top cell as (net, metal, box)."""
        ports = {}
        for metal, number in layout_check.METALS.items():
            index = self.layout.find_layer(number, layout_check.PIN_DATATYPE)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                box = shape.bbox()
                key = self.nets.probe(metal, box.center())
                ports[self.nets.names.get(key)] = (key, metal, box)
        return ports

    def body(self, device):
        """Length and width in um of an rppd's body, drawn on PolyRes between the poly heads above and below."""
        body = (layout_check.shape_region(self.layout, self.cell, layout_check.POLYRES) & db.Region(device.outline))
        assert body.count() == 1, f"{device.name} has {body.count()} PolyRes shapes"
        for head in device.boxes[0] + device.boxes[1]:
            assert head.bottom >= body.bbox().top or head.top <= body.bbox().bottom, f"{device.name} is not upright"
        return body.bbox().height() * self.dbu, body.bbox().width() * self.dbu

    def um(self, box):
        return (box.left * self.dbu, box.bottom * self.dbu, box.right * self.dbu, box.top * self.dbu)

    def sources(self, high):
        """Per net, the (metal, box, mA) sources with input `high` up; positive flows into the net's metal."""
        found = {}

        def put(key, metal, boxes, ma):
            for box in boxes:
                found.setdefault(key, []).append((metal, self.um(box), ma / len(boxes)))

        def on_contacts(key, points, ma):
            half = 0.08
            for point in points:
                x, y = point.x * self.dbu, point.y * self.dbu
                found.setdefault(key, []).append(("Metal1", (x - half, y - half, x + half, y + half), ma / len(points)))

        # the conducting switches and their cascode
        on = [d for d in self.switches if self.name(d.nets[0]) == high]
        for device in on:
            put(device.nets[1][0], "Metal1", device.boxes[1], -self.i_mod / len(on))
            put(device.nets[2][0], "Metal2", device.boxes[2], self.i_mod / len(on))
        drive = on[0].nets[1][0]
        (cascode,) = [d for d in self.cascodes if d.nets[2][0] == drive]
        out = cascode.nets[1][0]
        put(out, "Metal1", cascode.boxes[1], -self.i_mod)
        put(drive, "Metal2", cascode.boxes[2], self.i_mod)

        # R_BT units from VCC, and the external load from the off side's pin into the on side's
        for device in self.loads:
            ends = [keys[0] for keys in device.nets]
            side = [k for k in ends if k != self.vcc][0]
            units = [d for d in self.loads if side in [keys[0] for keys in d.nets]]
            ma = (self.on_share if side == out else 1 - self.on_share) * self.i_mod / len(units)
            for index, key in enumerate(ends):
                put(key, "Metal1", device.boxes[index], -ma if key == self.vcc else ma)
        for label in ("OUTP", "OUTN"):
            key, metal, box = self.ports[label]
            put(key, metal, [box], (1 - self.on_share) * self.i_mod * (1 if key == out else -1))
        key, metal, box = self.ports["VCC"]
        put(key, metal, [box], self.i_mod)

        # tail fingers, the reference and the bleed down to VSS
        for strips in self.fingers:
            for strip in strips:
                key = strip["nets"][0]
                if strips in self.outputs:
                    on_contacts(key, strip["points"], -self.i_finger if key == self.tail else self.i_finger)
                elif key == self.vss:
                    on_contacts(key, strip["points"], self.i_ref / (len(self.fingers) - len(self.outputs)))
        for index, keys in enumerate(self.bleed[0].nets):
            put(keys[0], "Metal1", self.bleed[0].boxes[index], -self.i_bleed if keys[0] == self.tail else self.i_bleed)
        key, metal, box = self.ports["VSS"]
        put(key, metal, [box], -(self.i_mod + self.i_ref))
        return found


def draw_stage(design_name, folder):
    from tupcml.layout import driver_output
    from tupcml.record import load

    design = load(ROOT / "designs" / f"{design_name}.json")
    path = folder / f"{design_name}.gds"
    driver_output.build(design).write(path)
    print(f"drew {path}")
    return Stage(design, path)


def judge_stage(stage):
    """Every finding on the current-carrying nets, with either input up, keyed by net name and input."""
    nets = [stage.ports[label][0] for label in ("OUTP", "OUTN", "VCC", "VSS")]
    nets += [stage.tail] + sorted({d.nets[1][0] for d in stage.switches})
    states = {high: stage.sources(high) for high in ("INP", "INN")}
    found = {}
    for key in nets:
        metals, cuts = em.net_shapes(stage.nets, key)
        mesh = em.Mesh(metals, cuts, stage.dbu, KIT)
        for high, sources in states.items():
            found[stage.name((key,)), high] = em.judge(mesh, sources.get(key, []))
    return found


def failures(findings):
    failed = []
    for (net, high), found in findings.items():
        worst = max(found, key=lambda f: f.ratio)
        print(f"{net} with {high} up: worst {worst.text()}")
        failed += [f"{net} with {high} up: {f.text()}" for f in found if not f.passed]
    return failed


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    return draw_stage("cml_driver", tmp_path_factory.mktemp("em"))


@pytest.fixture(scope="module")
def findings(stage):
    return judge_stage(stage)


def test_output_stage_within_kit_current_limits(findings):
    failed = failures(findings)
    assert not failed, "\n".join(failed)


# With R_L AC-coupled, the conducting side's two R_BT units carry all of I_MOD, 5.01 mA each at typical, past the
# 4.8 mA of the 12 Via1 cuts on a 6 um unit's contact. The sizer widens them to 6.1 um, whose contacts hold 13.
def test_ac_output_stage_within_kit_current_limits(tmp_path):
    stage = draw_stage("driver_ac_0p6", tmp_path)
    for device in stage.loads:
        length, width = stage.body(device)
        print(f"{device.name}: {width:.2f} x {length:.2f} um")
    failed = failures(judge_stage(stage))
    assert not failed, "\n".join(failed)


# Each emitter strap carries half of I_MOD. The VCC spine's worst cross-section lies below the pin and the top
# strap, where it feeds the lower row of units, half of I_MOD.
def test_output_stage_hand_currents(stage, findings):
    tail = stage.name((stage.tail,))
    for high in ("INP", "INN"):
        strap = only(findings[tail, high], "wire", "Metal4")
        assert strap.current_ma == pytest.approx(stage.i_mod / 2, rel=0.01)
        spine = only(findings["VCC", high], "wire", "Metal5")
        assert spine.current_ma == pytest.approx(stage.i_mod / 2, rel=0.01)


def test_output_stage_resistors_within_kit_current_limit(stage):
    for device in stage.loads + stage.bleed:
        length, width = stage.body(device)
        ma = stage.i_bleed if device in stage.bleed else stage.on_share * stage.i_mod / (len(stage.loads) / 2)
        print(f"{device.name}: {width:.2f} um wide, {ma:.3f} mA of {RPPD_MA_PER_UM * width:.3f} mA")
        assert ma <= RPPD_MA_PER_UM * width


class Predriver:
    """The drawn predriver, its npn13G2 and rppd sorted by role, and the record's currents on them."""

    def __init__(self, design, path):
        from tupcml.layout import driver_predriver

        self.layout = layout_check.read_layout(path)
        self.cell = self.layout.cell("driver_predriver")
        self.dbu = self.layout.dbu
        devices, taps, _, self.nets = layout_check.parse(self.layout, self.cell)
        layout_check.finger_rows(devices, [(None, box) for _, box in taps] + [(d, d.outline) for d in devices])
        self.nets.name_all(devices)
        self.ports = Stage._ports(self)
        self.current = driver_predriver.currents(design)

        # roles, from what each terminal is wired to
        npn = [d for d in devices if d.kind == "npn13G2" and not d.dummy]
        self.rppd = [d for d in devices if d.kind == "rppd" and not d.dummy]
        key = {label: self.ports[label][0] for label in ("VTF", "VTI", "VCP", "VCC")}
        self.sink_cascodes = {d: d for d in npn if d.nets[0][0] in (key["VTF"], key["VTI"])}
        outer = {d.nets[1][0]: d for d in npn if d.nets[0][0] == key["VTF"]}
        inner = {d.nets[1][0]: d for d in npn if d.nets[0][0] == key["VTI"]}
        self.output_followers = [d for d in npn if d.nets[2][0] in outer]
        self.input_followers = [d for d in npn if d.nets[1][0] == key["VCC"] and d.nets[2][0] in inner]
        self.cascodes = [d for d in npn if d.nets[0][0] == key["VCP"]]
        self.outer, self.inner = outer, inner
        collectors = {d.nets[2][0] for d in self.cascodes}
        self.pair = [d for d in npn if d.nets[1][0] in collectors]
        print(f"{len(self.output_followers)} output followers, {len(self.input_followers)} input followers, "
              f"{len(self.cascodes)} cascodes, {len(self.pair)} pair devices, currents {self.current}")
        assert len(self.output_followers) == 2 and len(self.cascodes) == 2 and len(outer) == 2 and len(inner) == 2
        assert len(self.input_followers) == 4 and len(self.pair) == 4

        # sinks, the bleed and the common-mode resistor
        self.vcc, self.vss = key["VCC"], self.ports["VSS"][0]
        self.tail = self.pair[0].nets[2][0]
        self.sinks = [d for d in devices if d.kind == "nmos" and d.active]
        (self.bleed,) = [d for d in self.rppd if {keys[0] for keys in d.nets} == {self.tail, self.vss}]
        (self.common_mode,) = {unit.nets[1 - index][0] for cascode in self.cascodes
                               for unit, index in self.ends(cascode.nets[1][0])}
        (self.common,) = [d for d in self.rppd if {keys[0] for keys in d.nets} == {self.vcc, self.common_mode}]

        # The pair carries its sink's current and the bleed's, the bleed the typical PTAIL level over its
        # typical resistance.
        length, width = Stage.body(self, self.bleed)
        self.i_bleed = 1e3 * design["sizing"]["levels_typical"]["PTAIL"] / (RPPD_SHEET_OHM * length / width)
        self.i_pair = self.current["pair"] + self.i_bleed
        self.sink_ma = {self.tail: self.current["pair"]}
        self.sink_ma.update({cascode.nets[2][0]: self.current["input"] for cascode in inner.values()})
        self.sink_ma.update({cascode.nets[2][0]: self.current["output"] for cascode in outer.values()})
        drains = {self.drain(d) for d in self.sinks}
        print(f"{len(self.sinks)} sinks on {len(drains)} drains, bleed {self.i_bleed:.3f} mA, pair {self.i_pair:.3f} mA")
        assert len(self.sinks) == 5 and drains == set(self.sink_ma)

    def name(self, keys):
        return self.nets.name(keys)

    def um(self, box):
        return Stage.um(self, box)

    def ends(self, net):
        """The rppd heads on a net, as (device, index)."""
        return [(d, index) for d in self.rppd for index, keys in enumerate(d.nets) if keys[0] == net]

    def drain(self, sink):
        (key,) = {k for index in sink.active for strip in sink.strips[index:index + 2] for k in strip["nets"]} - {self.vss}
        return key

    def put(self, found, key, metal, boxes, ma):
        for box in boxes:
            found.setdefault(key, []).append((metal, self.um(box), ma / len(boxes)))

    def sink_fingers(self, found):
        """Each sink's current from its drain strips to its source strips, shared evenly by its active fingers."""
        half = 0.08
        for sink in self.sinks:
            drain = self.drain(sink)
            finger = self.sink_ma[drain] / len(sink.active)
            for index in sink.active:
                for strip in sink.strips[index:index + 2]:
                    (key,) = strip["nets"]
                    ma = (-finger if key == drain else finger) / len(strip["points"])
                    for point in strip["points"]:
                        x, y = point.x * self.dbu, point.y * self.dbu
                        found.setdefault(key, []).append(("Metal1", (x - half, y - half, x + half, y + half), ma))

    def supply_sources(self):
        """Per net, the sources of the sink drains, VCC and VSS, which don't depend on the pair's side."""
        found = {}
        put = functools.partial(self.put, found)
        self.sink_fingers(found)
        found.pop(self.tail)

        # sink cascode emitters into the drains
        for cascode in self.sink_cascodes:
            emitter = cascode.nets[2][0]
            put(emitter, "Metal2", cascode.boxes[2], self.sink_ma[emitter])

        # collectors and the common-mode resistor from VCC
        for follower in self.input_followers:
            put(self.vcc, "Metal1", follower.boxes[1], -self.current["input"] / 2)
        for follower in self.output_followers:
            units = self.ends(follower.nets[1][0])
            for device, index in units:
                put(self.vcc, "Metal1", device.boxes[1 - index], -self.current["output"] / len(units))
        index = [keys[0] for keys in self.common.nets].index(self.vcc)
        put(self.vcc, "Metal1", self.common.boxes[index], -self.i_pair)
        total = 2 * self.current["input"] + 2 * self.current["output"] + self.i_pair
        key, metal, box = self.ports["VCC"]
        put(key, metal, [box], total)

        # bleed and sinks out through VSS
        index = [keys[0] for keys in self.bleed.nets].index(self.vss)
        put(self.vss, "Metal1", self.bleed.boxes[index], self.i_bleed)
        key, metal, box = self.ports["VSS"]
        put(key, metal, [box], -total)
        return found

    def tail_sources(self, middle):
        """PTAIL and the common-mode node's sources with the pair on the side whose collectors are on middle."""
        found = {}
        put = functools.partial(self.put, found)
        on = [d for d in self.pair if d.nets[1][0] == middle]
        for device in on:
            put(self.tail, "Metal2", device.boxes[2], self.i_pair / len(on))
        self.sink_fingers(found)
        index = [keys[0] for keys in self.bleed.nets].index(self.tail)
        put(self.tail, "Metal1", self.bleed.boxes[index], -self.i_bleed)

        # common-mode resistor into the conducting side's loads
        (cascode,) = [d for d in self.cascodes if d.nets[2][0] == middle]
        units = self.ends(cascode.nets[1][0])
        for device, index in units:
            put(self.common_mode, "Metal1", device.boxes[1 - index], -self.i_pair / len(units))
        index = [keys[0] for keys in self.common.nets].index(self.common_mode)
        put(self.common_mode, "Metal1", self.common.boxes[index], self.i_pair)
        return {key: found[key] for key in (self.tail, self.common_mode)}

    def sources(self):
        """Per net, the (metal, box, mA) sources of each side's follower and load currents, the pair fully on that side."""
        found = {}

        def put(key, metal, boxes, ma):
            for box in boxes:
                found.setdefault(key, []).append((metal, self.um(box), ma / len(boxes)))

        out, pair, inputs = self.current["output"], self.current["pair"], self.current["input"]
        for follower in self.output_followers:
            emitter, collector, base = follower.nets[2][0], follower.nets[1][0], follower.nets[0][0]
            put(emitter, "Metal2", follower.boxes[2], out)
            put(emitter, "Metal1", self.outer[emitter].boxes[1], -out)
            units = self.ends(collector)
            for device, index in units:
                put(collector, "Metal1", device.boxes[index], out / len(units))
            put(collector, "Metal1", follower.boxes[1], -out)
            (cascode,) = [d for d in self.cascodes if d.nets[1][0] == base]
            units = self.ends(base)
            for device, index in units:
                put(base, "Metal1", device.boxes[index], pair / len(units))
            put(base, "Metal1", cascode.boxes[1], -pair)
            middle = cascode.nets[2][0]
            on = [d for d in self.pair if d.nets[1][0] == middle]
            put(middle, "Metal2", cascode.boxes[2], pair)
            for device in on:
                put(middle, "Metal1", device.boxes[1], -pair / len(on))
        for emitter, cascode in self.inner.items():
            on = [d for d in self.input_followers if d.nets[2][0] == emitter]
            for device in on:
                put(emitter, "Metal2", device.boxes[2], inputs / len(on))
            put(emitter, "Metal1", cascode.boxes[1], -inputs)
        return found


@pytest.fixture(scope="module")
def predriver(tmp_path_factory):
    from tupcml.layout import driver_predriver
    from tupcml.record import load

    design = load(ROOT / "designs" / "cml_driver.json")
    path = tmp_path_factory.mktemp("em_predriver") / "driver_predriver.gds"
    driver_predriver.build(design).write(path)
    print(f"drew {path}")
    return Predriver(design, path)


@pytest.fixture(scope="module")
def predriver_findings(predriver):
    found = {}
    for key, sources in predriver.sources().items():
        metals, cuts = em.net_shapes(predriver.nets, key)
        found[predriver.name((key,)), "on"] = em.judge(em.Mesh(metals, cuts, predriver.dbu, KIT), sources)
    return found


def judge_nets(cell, states):
    """Every finding on each net that a state feeds, one mesh a net, keyed by net name and state."""
    keys = sorted({key for sources in states.values() for key in sources})
    found = {}
    for key in keys:
        metals, cuts = em.net_shapes(cell.nets, key)
        mesh = em.Mesh(metals, cuts, cell.dbu, KIT)
        print(f"{cell.name((key,))}: {mesh.count} nodes")
        for state, sources in states.items():
            if key in sources:
                found[cell.name((key,)), state] = em.judge(mesh, sources[key])
    return found


@pytest.fixture(scope="module")
def predriver_supply_findings(predriver):
    states = {"on": predriver.supply_sources()}
    for middle in sorted({d.nets[1][0] for d in predriver.pair}):
        states[f"{predriver.name((middle,))} on"] = predriver.tail_sources(middle)
    return judge_nets(predriver, states)


def test_predriver_within_kit_current_limits(predriver_findings):
    assert len(predriver_findings) == 10
    failed = failures(predriver_findings)
    assert not failed, "\n".join(failed)


# The Metal4 riser from a sink cascode's collector to its output follower's emitter carries the whole follower current
def test_predriver_hand_currents(predriver, predriver_findings):
    for follower in predriver.output_followers:
        net = predriver.name(follower.nets[2])
        riser = only(predriver_findings[net, "on"], "wire", "Metal4")
        assert riser.current_ma == pytest.approx(predriver.current["output"], rel=0.01)


def test_predriver_sinks_and_supply_within_kit_current_limits(predriver, predriver_supply_findings):
    nets = {net for net, _ in predriver_supply_findings}
    expected = [predriver.tail, predriver.common_mode, predriver.vcc, predriver.vss, *predriver.sink_ma]
    assert nets == {predriver.name((key,)) for key in expected} and len(nets) == 8
    failed = failures(predriver_supply_findings)
    assert not failed, "\n".join(failed)


# With one side of the pair on, its instances sit one in each column, so each Metal4 emitter strap carries half of
# the pair current
def test_predriver_tail_hand_currents(predriver, predriver_supply_findings):
    tail = predriver.name((predriver.tail,))
    states = [state for net, state in predriver_supply_findings if net == tail]
    assert len(states) == 2
    for state in states:
        strap = only(predriver_supply_findings[tail, state], "wire", "Metal4")
        assert strap.current_ma == pytest.approx(predriver.i_pair / 2, rel=0.01)


class Bias:
    """The drawn bias cell, its divider and replica strings traced from VCC, and the currents the cell is drawn for."""

    def __init__(self, design, path):
        from tupcml.layout import driver_bias

        self.layout = layout_check.read_layout(path)
        self.cell = self.layout.cell("driver_bias")
        self.dbu = self.layout.dbu
        devices, taps, _, self.nets = layout_check.parse(self.layout, self.cell)
        layout_check.finger_rows(devices, [(None, box) for _, box in taps] + [(d, d.outline) for d in devices])
        self.nets.name_all(devices)
        self.ports = Stage._ports(self)
        self.current = driver_bias.branch_currents(driver_bias.read_bias(design))

        # roles, from what each terminal is wired to
        self.vcc, self.vss, self.vcas = (self.ports[label][0] for label in ("VCC", "VSS", "VCAS"))
        rppd = [d for d in devices if d.kind == "rppd" and not d.dummy]
        (self.cascode,) = [d for d in devices if d.kind == "npn13G2" and not d.dummy]
        (self.sink,) = [d for d in devices if d.kind == "nmos" and d.active]
        self.sr = self.cascode.nets[2][0]
        (self.bleed,) = [d for d in rppd if {keys[0] for keys in d.nets} == {self.sr, self.vss}]
        self.divider = self.string(rppd, self.vcc, self.vss)
        self.replica = self.string(rppd, self.vcc, self.vcas)
        print(f"divider of {len(self.divider)} units, replica of {len(self.replica)}, currents {self.current}")
        assert len(self.divider) == 5 and len(self.replica) == design["bias"]["replica"]["units"]
        assert self.cascode.nets[1][0] == self.vcas

    def name(self, keys):
        return self.nets.name(keys)

    def um(self, box):
        return Stage.um(self, box)

    def string(self, units, start, end):
        """The rppd units in series from net start to net end, each as (device, index of its end nearer start)."""
        for first in units:
            chain, net, device = [], start, first
            while net in [keys[0] for keys in device.nets]:
                index = [keys[0] for keys in device.nets].index(net)
                chain.append((device, index))
                net = device.nets[1 - index][0]
                if net == end:
                    return chain
                following = [d for d in units if d is not device and net in [keys[0] for keys in d.nets]]
                if len(following) != 1:
                    break
                device = following[0]
        raise AssertionError(f"no rppd string from {self.name((start,))} to {self.name((end,))}")

    def sources(self):
        """Per net, the (metal, box, mA) sources of the divider and replica currents."""
        found = {}
        put = functools.partial(Predriver.put, self, found)
        divider, replica, bleed, sink = (self.current[part] for part in ("divider", "replica", "bleed", "sink"))

        # both strings from VCC, the replica through the cascode into SR
        for chain, ma in ((self.divider, divider), (self.replica, replica)):
            for device, index in chain:
                put(device.nets[index][0], "Metal1", device.boxes[index], -ma)
                put(device.nets[1 - index][0], "Metal1", device.boxes[1 - index], ma)
        put(self.vcas, "Metal1", self.cascode.boxes[1], -replica)
        put(self.sr, "Metal2", self.cascode.boxes[2], replica)

        # sink fingers and bleed down to VSS
        half = 0.08
        finger = sink / len(self.sink.active)
        for index in self.sink.active:
            for strip in self.sink.strips[index:index + 2]:
                (key,) = strip["nets"]
                assert key in (self.sr, self.vss)
                for point in strip["points"]:
                    x, y = point.x * self.dbu, point.y * self.dbu
                    ma = (-finger if key == self.sr else finger) / len(strip["points"])
                    found.setdefault(key, []).append(("Metal1", (x - half, y - half, x + half, y + half), ma))
        for index, keys in enumerate(self.bleed.nets):
            put(keys[0], "Metal1", self.bleed.boxes[index], -bleed if keys[0] == self.sr else bleed)

        # ports
        for label, sign in (("VCC", 1), ("VSS", -1)):
            key, metal, box = self.ports[label]
            put(key, metal, [box], sign * (divider + replica))
        return found


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    from tupcml.layout import driver_bias
    from tupcml.record import load

    design = load(ROOT / "designs" / "cml_driver.json")
    path = tmp_path_factory.mktemp("em_bias") / "driver_bias.gds"
    driver_bias.build(design).write(path)
    print(f"drew {path}")
    return Bias(design, path)


@pytest.fixture(scope="module")
def bias_findings(bias):
    return judge_nets(bias, {"on": bias.sources()})


def test_bias_within_kit_current_limits(bias, bias_findings):
    nets = {net for net, _ in bias_findings}
    strings = {device.nets[side][0] for chain in (bias.divider, bias.replica) for device, _ in chain for side in (0, 1)}
    assert nets == {bias.name((key,)) for key in strings | {bias.sr}}
    failed = failures(bias_findings)
    assert not failed, "\n".join(failed)


# SR: the cascode's emitter line carries the replica current, sink and bleed together, and the bleed's
# Via1 array only the bleed's share
def test_bias_hand_currents(bias, bias_findings):
    found = bias_findings[bias.name((bias.sr,)), "on"]
    line = only(found, "wire", "Metal3")
    assert line.current_ma == pytest.approx(bias.current["sink"] + bias.current["bleed"], rel=0.01)
    index = [keys[0] for keys in bias.bleed.nets].index(bias.sr)
    left, bottom, right, top = bias.um(bias.bleed.boxes[index][0])
    (array,) = [f for f in found if f.layer == "Via1" and left <= f.where[0] <= right and bottom <= f.where[1] <= top]
    print(f"emitter line {line.current_ma:.3f} mA, bleed contact {array.current_ma:.3f} mA")
    assert array.current_ma == pytest.approx(bias.current["bleed"], rel=0.01)


# Top level: its own supply metal, each cell drawing its share of the supply limit where it lands on that metal.
# The cells' own metal is judged by the tests above; a coarser grid keeps the straps' mesh small.
TOP_PITCH_UM = 0.25
SUPPLY_LIMIT_MA = 30.0


@pytest.fixture(scope="module")
def top():
    from tupcml.layout import cml_driver
    from tupcml.record import load

    return cml_driver.build(load(ROOT / "designs" / "cml_driver.json"))


def top_draws(stage, predriver, bias):
    """Each cell's supply current in mA from the record, scaled so that VCC carries the supply limit."""
    current = predriver.current
    pre = 2 * current["input"] + 2 * current["output"] + predriver.i_pair
    bias_ma = bias.current["divider"] + bias.current["replica"]
    vcc = {"output": stage.i_mod, "predriver": pre, "bias": bias_ma}
    vss = {"output": stage.i_mod + stage.i_ref, "predriver": pre, "bias": bias_ma}
    scale = SUPPLY_LIMIT_MA / sum(vcc.values())
    print(f"cell draws at typical: VCC {vcc}, VSS {vss} mA, scaled by {scale:.4f} to {SUPPLY_LIMIT_MA} mA")
    return ({cell: ma * scale for cell, ma in vcc.items()}, {cell: ma * scale for cell, ma in vss.items()})


def supply_mesh(canvas, net):
    """The top cell's own metal and cuts of one supply net, as a mesh."""
    metals, cuts = {}, {}
    for layer, shape in canvas.supply.wires[net]:
        metals.setdefault(layer, db.Region()).insert(shape.to_itype(DBU))
    for shape, lower, upper in canvas.supply.vias[net]:
        name = next(via for via, (_, below, above) in layout_check.VIAS.items() if (below, above) == (lower, upper))
        index = canvas.layout.find_layer(layout_check.VIAS[name][0], 0)
        found = db.Region(canvas.top.shapes(index)) & db.Region(shape.to_itype(DBU))
        assert not found.is_empty(), f"no {name} cut of {net} in {shape}"
        cuts.setdefault(name, db.Region()).insert(found)
    return em.Mesh(metals, cuts, DBU, KIT, pitch=TOP_PITCH_UM)


def supply_sources(canvas, net, draws):
    """Each cell's draw at its landing and the sum at the pin; VSS gives the bias cell's current onto the predriver's strap."""
    taps = canvas.supply.taps[net]
    sources = []

    def put(cell, ma):
        layer, shape = taps[cell]
        sources.append((layer, (shape.left, shape.bottom, shape.right, shape.top), ma))

    sign = 1 if net == "VCC" else -1
    for cell, ma in draws.items():
        put(cell, -sign * ma)
    put("pin", sign * sum(draws.values()))
    if net == "VSS":
        put("bias strap", -draws["bias"])
        put("predriver", draws["bias"])
    return sources


@pytest.fixture(scope="module")
def top_findings(top, stage, predriver, bias):
    draws = dict(zip(("VCC", "VSS"), top_draws(stage, predriver, bias)))
    found = {}
    for net in ("VCC", "VSS"):
        mesh = supply_mesh(top, net)
        found[net, "limit"] = em.judge(mesh, supply_sources(top, net, draws[net]))
    return found, draws


def test_top_supply_within_kit_current_limits(top_findings):
    found, _ = top_findings
    failed = failures(found)
    assert not failed, "\n".join(failed)


# The strap down the left side feeds the predriver alone and the rail over the output stage the output stage
# and the bias cell, so Metal5 is worst where the larger share flows; VSS leaves through the Metal3 joint whole.
def test_top_supply_hand_currents(top_findings):
    found, draws = top_findings
    vcc, vss = draws["VCC"], draws["VSS"]
    strap = only(found["VCC", "limit"], "wire", "Metal5")
    expected = max(vcc["predriver"], vcc["output"] + vcc["bias"])
    print(f"VCC Metal5 worst {strap.current_ma:.3f} mA against {expected:.3f} mA")
    assert strap.current_ma == pytest.approx(expected, rel=0.02)
    joint = only(found["VSS", "limit"], "wire", "Metal3")
    print(f"VSS Metal3 worst {joint.current_ma:.3f} mA against {sum(vss.values()):.3f} mA")
    assert joint.current_ma == pytest.approx(sum(vss.values()), rel=0.02)
