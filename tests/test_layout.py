"""Layout tests"""

import importlib.util
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import slices  # noqa: E402

# the wide-metal measurement, loaded from its file: with layout/ on the path, layout/lento_peak.py
# would hide the package lento_peak from the other tests
_spec = importlib.util.spec_from_file_location("metal_space", ROOT / "layout/metal_space.py")
metal_space = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(metal_space)

# rppd sheet resistance at typical (kit process specification)
RPPD_OHM_SQ = 260.0
LINK_SHARE = 0.001

# star ground: the buffer's largest return current, and the drop allowed in the leg diode's vss
BUFFER_RETURN = 140e-6
SHARED_DROP = 0.1e-3

# the macro's LEF obstructs every routing metal, and leaves only a margin round its own pins open
OBSTRUCTED = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PIN_MARGIN = 0.4
MACRO_PINS = ["vdd", "vss", "en", "low_power", "vout"]

DRAWN = ["reference", "noise_filter", "buffer"]

# inner nets that benches probe, by drawn cell
PROBED = {
    "reference": ["xstart_sense", "pgate", "pmirror", "ngate", "pcas", "xcore_ncas"] + [
        f"{name}_{k}" for k in range(slices.SLICES)
        for name in ("xcore_drain1", "xcore_rbottom", "xcore_drain2", "xcore_cascode2",
                     "xcore_held", "xleg_copy", "xleg_cgate", "xleg_top", "xleg_diode")],
    "buffer": ["drive", "hold", "lower", "mirror", "tail"],
}

CHILDREN = [(child, lines, set(slices.PORTS[cell].split())) for child, cell, lines in [
    ("xstart", "startup", slices.startup_lines()),
    ("xcore", "ptat_core", slices.core_lines()),
    ("xleg", "output_leg", slices.leg_lines())]]


def size(field):
    """A size in um, written as 2u or as 2e-6."""
    return float(field[:-1]) if field.endswith("u") else float(field) * 1e6


@pytest.fixture(scope="module")
def drawing():
    print("layout: running layout/reference.py")
    result = subprocess.run([sys.executable, "layout/reference.py"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def drawings():
    for cell in DRAWN[1:]:
        print(f"layout: running layout/{cell}.py")
        result = subprocess.run([sys.executable, f"layout/{cell}.py"], cwd=ROOT,
                                capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def macro(drawing, drawings):
    print("layout: running layout/lento_peak.py")
    result = subprocess.run([sys.executable, "layout/lento_peak.py"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


@pytest.fixture(scope="module")
def extractions(drawing, drawings):
    texts = {}
    for cell in DRAWN:
        print(f"layout: running signoff extract signoff/{cell}.toml {cell}")
        result = subprocess.run(["signoff", "extract", f"signoff/{cell}.toml", cell], cwd=ROOT,
                                capture_output=True, text=True, timeout=1200)
        assert result.returncode == 0, result.stdout + result.stderr
        texts[cell] = (ROOT / f"build/extracted/{cell}.spice").read_text()
    return texts


def mos_line(line):
    fields = line.split("$")[0].split()
    params = dict(field.split("=") for field in fields if "=" in field)
    fingers = int(params["ng"])
    return fields[1:4], size(params["w"]) / fingers, size(params["l"]), fingers


def schematic_mos(cell):
    """Every MOS of a drawn cell as (drain, gate, source, finger width, length, fingers)."""
    devices = []
    if cell == "reference":
        for child, lines, ports in CHILDREN:
            for line in lines:
                if line.startswith("X") and re.search(r"sg13_lv_[np]mos", line):
                    nets, finger, length, fingers = mos_line(line)
                    nets = [net if net in ports else f"{child}_{net}" for net in nets]
                    devices.append((*nets, finger, length, fingers))
        return devices
    for line in (ROOT / f"cells/{cell}.spice").read_text().splitlines():
        if line.startswith("X") and re.search(r"sg13_lv_[np]mos", line):
            nets, finger, length, fingers = mos_line(line)
            devices.append((*nets, finger, length, fingers))
    return devices


def extracted_mos(text):
    devices = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X") or not re.search(r"sg13_lv_[np]mos", line):
            continue
        params = dict(field.split("=") for field in fields if "=" in field)
        fingers = int(params.get("ng", params.get("nf", "1")))
        devices.append((*fields[1:4], size(params["w"]) / fingers, size(params["l"]), fingers))
    return devices


def terminals(drain, gate, source):
    return (frozenset((drain, source)), gate)


def test_link_resistance_within_budget(drawing):
    found = re.findall(r"links of (R1?) of slice (\d+): ([0-9.]+) Ohm", drawing)
    assert len(found) == 2 * slices.SLICES, drawing
    for string, slice_index, ohms in found:
        units = slices.R_UNITS if string == "R" else slices.R1_UNITS
        budget = LINK_SHARE * units * RPPD_OHM_SQ * slices.RES_L / slices.RES_W
        print(f"layout: {string} of slice {slice_index}: links {float(ohms):.1f} Ohm, budget {budget:.1f} Ohm")
        assert float(ohms) <= budget


@pytest.mark.parametrize("cell", sorted(PROBED))
def test_every_probed_net_is_labelled(extractions, cell):
    for net in PROBED[cell]:
        assert re.search(rf"\s{net}\s", extractions[cell]), net


@pytest.mark.parametrize("cell", DRAWN)
def test_fingers_match_the_schematic(extractions, cell):
    """The sign-off's LVS compares summed width and length only, so compare the fingers here."""
    wanted = Counter()
    for drain, gate, source, finger, length, fingers in schematic_mos(cell):
        wanted[(terminals(drain, gate, source), round(finger, 3), round(length, 3))] += fingers
    drawn = Counter()
    for drain, gate, source, finger, length, fingers in extracted_mos(extractions[cell]):
        if drain == gate == source:
            continue
        drawn[(terminals(drain, gate, source), round(finger, 3), round(length, 3))] += fingers
    print(f"layout: {cell}: {sum(wanted.values())} fingers in the schematic, {sum(drawn.values())} drawn")
    missing = wanted - drawn
    extra = drawn - wanted
    assert not missing and not extra, f"missing {dict(missing)}, extra {dict(extra)}"


def test_star_ground_keeps_the_buffer_return_out_of_vout(macro):
    found = re.findall(r"^layout: shared vss resistance ([0-9.]+) Ohm$", macro, re.MULTILINE)
    assert len(found) == 1, macro
    drop = float(found[0]) * BUFFER_RETURN
    print(f"layout: shared vss {found[0]} Ohm, {drop * 1e3:.4f} mV at {BUFFER_RETURN * 1e6:.0f} uA")
    assert drop < SHARED_DROP


@pytest.mark.parametrize("cell", DRAWN + ["lento_peak"])
def test_wide_metal_keeps_its_space(macro, cell):
    """The kit's wide-metal spacing rules, measured by the project's own script."""
    found = metal_space.misses(ROOT / f"build/gds/{cell}.gds")
    for rule, x, y, distance in found:
        print(f"layout: {cell}: {rule}: space {distance} um at ({x}, {y})")
    assert not found


# known answers of the wide-metal measurement: layer, boxes (um), the miss expected or None
WIDE_CASES = [
    ("Metal1", [(0, 0, 1, 20), (1.2, 0, 1.6, 10)], ("M1.e", 0.2)),        # two wide lines, 0.20 um
    ("Metal1", [(20, 0, 20.3, 20), (20.5, 0, 20.8, 20)], None),          # 0.3 um is not wider
    ("Metal1", [(40, 0, 41, 20), (41.22, 0, 42, 20)], None),             # the space asked for
    ("Metal1", [(60, 0, 61, 5), (61.2, 4, 62, 5)], None),                # a run of 1.0 um
    ("Metal2", [(80, 0, 80.4, 20), (80.63, 0, 81.03, 20)], ("M2.e", 0.23)),
    ("Metal1", [(100, 0, 111, 12), (111.5, 0, 112, 12)], ("M1.f", 0.5)),  # wider and longer than 10 um
    ("TopMetal2", [(130, 0, 136, 60), (140, 0, 142, 60)], ("TM2.bR", 4.0)),
]


def test_wide_metal_measurement_has_known_answers(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cases")
    for layer, boxes, _ in WIDE_CASES:
        index = layout.layer(*metal_space.LAYERS[layer])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    path = tmp_path / "cases.gds"
    layout.write(str(path))
    found = sorted((rule, distance) for rule, x, y, distance in metal_space.misses(path))
    print(f"layout: wide-metal cases: {found}")
    assert found == sorted(miss for _, _, miss in WIDE_CASES if miss)


def lef_rectangles(text, section):
    """Rectangles (layer, x1, y1, x2, y2) of one PIN, or of OBS when section is None."""
    if section is None:
        found = re.search(r"^\s*OBS\b(.*?)^\s*END\b", text, re.MULTILINE | re.DOTALL)
    else:
        found = re.search(rf"^\s*PIN {section}\b(.*?)^\s*END {section}\b", text, re.MULTILINE | re.DOTALL)
    assert found, f"no {section or 'OBS'} section in the LEF"
    rectangles, layer = [], None
    for line in found.group(1).splitlines():
        fields = line.replace(";", " ").split()
        if fields[:1] == ["LAYER"]:
            layer = fields[1]
        elif fields[:1] == ["RECT"]:
            rectangles.append((layer, *map(float, fields[1:5])))
    return rectangles


def test_lef_obstructs_every_metal_over_the_macro(macro):
    text = (ROOT / "build/lef/lento_peak.lef").read_text()
    size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", text, re.MULTILINE)
    assert size, "no SIZE in the LEF"
    width, height = map(float, size.groups())

    def region(rectangles, layer):
        result = db.Region()
        for name, x1, y1, x2, y2 in rectangles:
            if name == layer:
                result.insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
        return result.merged()

    obstructions = lef_rectangles(text, None)
    pins = [rectangle for pin in MACRO_PINS for rectangle in lef_rectangles(text, pin)]
    for pin in MACRO_PINS:
        assert lef_rectangles(text, pin), f"pin {pin} has no rectangle"
    whole = db.Region(db.Box(0, 0, round(width * 1000), round(height * 1000)))
    for layer in OBSTRUCTED:
        open_area = whole - region(obstructions, layer)
        open_area -= region(pins, layer).sized(round(PIN_MARGIN * 1000))
        print(f"layout: LEF {layer}: {open_area.area() / 1e6:.2f} um2 open")
        assert open_area.is_empty(), f"{layer} is open at {open_area.bbox()}"


def block_instances(path):
    """Block instances, with the nets that a 0 V source joins taken as one."""
    lines = [line.split() for line in path.read_text().splitlines()]
    joined = {fields[1]: fields[2] for fields in lines
              if fields and fields[0].upper().startswith("V") and fields[3:] == ["0"]}
    return sorted([joined.get(net, net) for net in fields]
                  for fields in lines if fields[:1] and fields[0].startswith("X"))


def test_benches_join_the_blocks_as_the_macro_schematic_does():
    schematic = block_instances(ROOT / "cells/lento_peak.spice")
    benches = block_instances(ROOT / "benches/top_wires.spice")
    print(f"layout: {len(schematic)} block instances in the macro schematic")
    assert schematic and schematic == benches
