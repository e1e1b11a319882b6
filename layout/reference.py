#!/usr/bin/env python3
"""Layout of the reference cell"""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import slices  # noqa: E402

# give the kit's PCell library a temporary folder of its own
# On import it writes and then deletes a file of fixed name in the temporary folder, so two
# builds at once (the sign-off builds its planted faults in parallel) delete each other's file.
tempfile.tempdir = tempfile.mkdtemp(prefix="reference-layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = ROOT / "build/gds/reference.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "Metal4.pin": (50, 2),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]
CUTS = {"Via1": (0.19, 0.50), "Via2": (0.19, 0.50), "Via3": (0.19, 0.50), "Via4": (0.19, 0.50),
        "TopVia1": (0.42, 0.90)}   # size and pitch in via arrays
CUT = 0.19       # every via
PAD = 0.40       # metal around a single via
WIRE = 0.30      # risers, tracks and columns
PITCH = 0.65     # track pitch

# sheet resistance and via resistance at typical, from the kit's Magic extraction rules
OHM_SQ = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088}
OHM_VIA = 9.0

# bands, bottom to top: resistor rows, slices in mirrored order, start-up and control
BAND_ORDER = [7, 5, 3, 1, 0, 2, 4, 6]
BAND_PITCH = 14.0
RAIL = (-2.0, -1.0)        # tap row under every band, band coordinates
UNIT_PITCH = 10.44         # PMOS units abut their N-wells

# PMOS row of a slice: A = M1, B = M2, C = bias copy, D = leg copy
ROW_PATTERN = "DBCDABBCCD"
ROLE = {"A": ["M1_{k}"], "B": ["M2_{k}_0", "M2_{k}_1", "M2_{k}_2"],
        "C": ["MB_{k}_0", "MB_{k}_1", "MB_{k}_2"], "D": ["MC_{k}_0", "MC_{k}_1", "MC_{k}_2"]}

# devices beside the PMOS row of a slice, left to right
SLICE_PMOS = ["core.MCP_{k}", "leg.MCC_{k}", "leg.SCP_{k}", "leg.SCU_{k}"]
SLICE_NMOS = ["core.SAN_{k}", "core.SRN_{k}", "core.HNG_{k}", "core.SD_{k}", "core.SE_{k}",
              "core.SB_{k}", "core.MFC_{k}", "forcing", "leg.MD_{k}"]

# between them the leg's link, in an N-well of its own at vraw with its tie beside it; an N-well
# at another potential keeps 1.8 um from the supply's
WELL_SPACE = 1.8

# M3 tracks of a slice band, bottom to top; nets that share a row never overlap
SLICE_TRACKS = [
    ["pmirror"],
    ["pgate"],
    ["xcore_drain1_{k}"],
    ["xleg_diode_{k}"],
    ["xcore_rbottom_{k}"],
    ["xcore_held_{k}", "xcore_cascode2_{k}"],
    ["xcore_drain2_{k}"],
    ["xcore_bias_{k}"],
    ["xleg_top_{k}"],
    ["{on}"],
    ["xleg_copy_{k}", "xcore_force2_{k}"],
    ["{late_b}"],
    ["xcore_ngate_{k}", "xleg_cgate_{k}"],
    ["{late}"],
    ["ngate"],
    ["ibias"],
    ["vraw"],
    ["{on_leg}"],
    ["pcas"],
    ["xcore_ncas"],
    ["{off_leg}"],
]

# start-up and control band
# the series pair of the range sequencer's NAND stands side by side
TOP_PMOS = ["MS", "MH", "MI", "start.IEP", "core.ILP", "core.IOP", "core.IMP1", "core.IMP2",
            "core.INP", "core.IEP", "PG", "PM", "leg.ILP", "leg.IOP", "leg.IEP", "core.MBP",
            "core.MBQ"]
TOP_NMOS = ["stack", "start.IEN", "core.ILN", "core.ION", "core.IMN1", "core.IMN2", "core.INN",
            "core.IEN", "PB", "NG", "leg.ILN", "leg.ION", "leg.IEN", "PV", "core.MBN", "bias"]
TOP_TRACKS = [
    ["pgate", "xleg_enb"], ["pmirror"], ["pcas"], ["ngate"], ["ibias"], ["vraw"],
    ["en", "xcore_nbase"], ["low_power"], ["xcore_on"], ["xcore_off"], ["xleg_on"],
    ["xstart_sense", "xcore_late_pull"], ["xstart_enb"], ["xcore_enb"], ["xcore_late"],
    ["xcore_late_b"], ["xleg_off"], ["xcore_ncas"]]

# resistor block: groups of R_UNITS + R1_UNITS units, R spread evenly among R1
GROUP = slices.R_UNITS + slices.R1_UNITS
R_PLACES = [round(j * (GROUP - 1) / (slices.R_UNITS - 1)) for j in range(slices.R_UNITS)]
R1_PLACES = [p for p in range(GROUP) if p not in R_PLACES]
RES_PITCH = 1.2
RES_GROUPS_PER_ROW = 4
RES_ROW_PITCH = 24.0
RES_DUMMIES = 2
RES_TRACKS = ["xcore_drain1_{k}", "xleg_top_{k}", "xleg_diode_{k}", "xcore_rbottom_{k}"]

# inner nets that benches probe, labelled in the top cell
PROBED = ["xstart_sense", "pgate", "pmirror", "ngate", "pcas", "xcore_ncas"] + [
    f"{prefix}_{name}_{k}" for k in range(slices.SLICES)
    for prefix, name in [("xcore", "drain1"), ("xcore", "rbottom"), ("xcore", "drain2"),
                         ("xcore", "cascode2"), ("xcore", "held"), ("xleg", "copy"),
                         ("xleg", "cgate"), ("xleg", "top"), ("xleg", "diode")]]
PORTS = ["vdd", "vss", "en", "low_power", "vraw", "ibias"]

# ports of each child of reference, which keep their names in the flat layout
CHILD_PORTS = {child: set(slices.PORTS[cell].split())
               for child, cell in [("xstart", "startup"), ("xcore", "ptat_core"), ("xleg", "output_leg")]}


def snap(value):
    return round(value / 0.005) * 0.005


class Device:
    """A MOS or resistor line of a child netlist, with nets named as in the flat cell."""

    def __init__(self, child, line):
        fields = line.split("$")[0].split()
        words = [field for field in fields[1:] if "=" not in field]
        self.name = fields[0][1:]
        self.model = words[-1]
        self.params = dict(field.split("=") for field in fields if "=" in field)
        self.nets = [net if net in CHILD_PORTS[child] else f"{child}_{net}" for net in words[:-1]]
        self.kind = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos"}.get(self.model, self.model)


def read_devices():
    devices = {}
    for child, prefix, lines in [("xstart", "start.", slices.startup_lines()),
                                 ("xcore", "core.", slices.core_lines()),
                                 ("xleg", "leg.", slices.leg_lines())]:
        for line in lines:
            if line.startswith("X"):
                device = Device(child, line)
                devices[prefix + device.name] = device
    return devices


class Drawing:
    def __init__(self, name="reference"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}
        self.links = {}
        self.metal2 = []      # (box, net) of every riser, for the short check

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.layers[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def text(self, layer, text, x, y):
        self.top.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def device_cell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            self.cells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.cells[key]

    def pcell(self, name, params, x, y):
        cell = self.device_cell(name, params)
        trans = db.DTrans(db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes(self, cell, trans, layer):
        region = db.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        boxes = [trans * polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def via(self, level, x, y, cuts=1, pad="tall"):
        """Cuts in a row along x; Metal1 gets a pad, upper metals are the wires that land here."""
        cut = {1: "Via1", 2: "Via2", 3: "Via3"}[level]
        span = (cuts - 1) * 0.41
        for index in range(cuts):
            cx = x - span / 2 + index * 0.41
            self.box(cut, cx - CUT / 2, y - CUT / 2, cx + CUT / 2, y + CUT / 2)
        if level == 1 and pad == "tall":
            self.box("Metal1", x - span / 2 - 0.145, y - 0.18, x + span / 2 + 0.145, y + 0.18)
        elif level == 1:
            self.box("Metal1", x - span / 2 - 0.225, y - 0.105, x + span / 2 + 0.225, y + 0.105)

    def riser(self, net, x, y1, y2):
        """Metal2 from a pad at y1 to a track at y2."""
        low, high = sorted((y1, y2))

        # keep a riser that lands on a track at its own height above Metal2's least area
        if high - low < 0.1:
            low, high = (low + high) / 2 - 0.05, (low + high) / 2 + 0.05
        self.box("Metal2", x - WIRE / 2, low - PAD / 2, x + WIRE / 2, high + PAD / 2)
        self.metal2.append((db.DBox(x - PAD / 2, low - PAD / 2, x + PAD / 2, high + PAD / 2), net))

    def link(self, string, ohms):
        self.links[string] = self.links.get(string, 0.0) + ohms

    def cuts(self, layer, x1, y1, x2, y2):
        """Fill a box with cuts on their pitch, centred; returns their count."""
        size, pitch = CUTS[layer]
        columns = max(1, int((x2 - x1 - size) / pitch) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch) + 1)
        x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
        for column in range(columns):
            for row in range(rows):
                cx, cy = x0 + column * pitch, y0 + row * pitch
                self.box(layer, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        return columns * rows

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal pads from low to high with full via arrays between; returns the cuts a level."""
        count = 0
        for layer in STACK[STACK.index(low):STACK.index(high) + 1]:
            if layer.startswith("Metal"):
                self.box(layer, x1, y1, x2, y2)
            else:
                count = self.cuts(layer, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        return count


class Mos:
    """A PCell MOS with its gate strap and its source and drain straps."""

    def __init__(self, draw, device, x, y, gate="side", swap=False, tie=None):
        self.draw = draw
        size = {key: device.params[key] for key in ("w", "l", "ng")}
        # place the Activ's left edge at x
        device_cell = draw.device_cell(device.kind, size)
        activ = db.Region(device_cell.begin_shapes_rec(draw.layers["Activ"])).bbox().to_dtype(0.001)
        cell, trans = draw.pcell(device.kind, size, x - activ.left, y)
        self.box = trans * cell.dbbox()
        self.strips = sorted(draw.shapes(cell, trans, "Metal1"), key=lambda b: b.center().x)
        fingers = draw.shapes(cell, trans, "GatPoly")
        drain, gate_net, source = device.nets[:3]
        if swap:
            drain, source = source, drain
        self.nets = {"d": drain, "g": gate_net, "s": source}
        xs = [b.center().x for b in self.strips]
        self.top_strip = max(b.top for b in self.strips)
        self.bottom_strip = min(b.bottom for b in self.strips)
        pt = max(b.top for b in fingers)
        self.y_pad = min((self.top_strip + self.bottom_strip) / 2, pt - 0.38)
        self.y_gate = pt + 0.15
        self.x_source, self.x_drain = xs[0], xs[1]
        sources, drains = self.strips[0::2], self.strips[1::2]

        # gate strap across the poly ends, one contact a finger, each enclosed by 0.07 um
        contacts = [b.center().x for b in fingers]
        x1 = min(min(b.left for b in fingers), min(contacts) - 0.15)
        x2 = max(max(b.right for b in fingers), max(contacts) + 0.15)
        if x2 - x1 < 0.36:
            x1, x2 = (x1 + x2) / 2 - 0.18, (x1 + x2) / 2 + 0.18
        draw.box("GatPoly", x1, pt, x2, pt + 0.30)
        for cx in contacts:
            draw.box("Cont", cx - 0.08, pt + 0.07, cx + 0.08, pt + 0.23)
        if gate == "middle":
            self.x_gate = contacts[len(contacts) // 2]
            strap = (self.x_gate - 0.2, self.x_gate + 0.2)
        else:
            self.x_gate = xs[-1] if len(xs) % 2 == 1 and len(xs) > 2 else xs[-1] + 0.65
            strap = (min(contacts) - 0.13, max(self.x_gate + 0.2, max(contacts) + 0.13))
        self.right = max(self.box.right, strap[1])

        # sources joined under the Activ
        if len(sources) > 1:
            draw.box("Metal1", sources[0].left, self.bottom_strip - 0.52, sources[-1].right,
                     self.bottom_strip - 0.30)
            for b in sources:
                draw.box("Metal1", b.left, self.bottom_strip - 0.52, b.right, self.bottom_strip)

        # every terminal of a dummy on one net
        if tie is not None:
            draw.box("Metal1", xs[0] - 0.08, pt + 0.04, max(xs[-1] + 0.08, strap[1]), pt + 0.26)
            for b in self.strips:
                draw.box("Metal1", b.left, self.top_strip, b.right, pt + 0.26)
            self.nets = {"d": tie, "g": tie, "s": tie}
            return
        draw.box("Metal1", strap[0], pt + 0.04, strap[1], pt + 0.26)

        # drains joined on Metal2
        if len(drains) > 1:
            for b in drains:
                draw.via(1, b.center().x, self.y_pad)
            draw.box("Metal2", drains[0].center().x - PAD / 2, self.y_pad - PAD / 2,
                     drains[-1].center().x + PAD / 2, self.y_pad + PAD / 2)

    def to_rail(self, rail_top):
        """Tie the source to the rail under the device."""
        b = self.strips[0]
        self.draw.box("Metal1", b.left, rail_top, b.right, b.bottom)
        self.nets["s"] = None

    def starts(self):
        """Riser starts (net, x, y) of the terminals not tied in Metal1."""
        result = []
        d, g, s = self.nets["d"], self.nets["g"], self.nets["s"]
        if s:
            result.append((s, self.x_source, self.y_pad))
        if d:
            result.append((d, self.x_drain, self.y_pad))
        if g and g == d:
            result.append((g, self.x_drain, self.y_gate, "wide"))
        elif g:
            result.append((g, self.x_gate, self.y_gate, "wide"))
        return result


def track_y(row, base=0.3):
    return base + row * PITCH


class Band:
    """Devices over a tap row, with the Metal3 tracks that wire them."""

    def __init__(self, draw, y, rows, name, base=0.3):
        self.draw = draw
        self.base = base
        self.y = y
        self.name = name
        self.rows = {}
        for row, nets in enumerate(rows):
            for net in nets:
                self.rows.setdefault(net, row)
        self.starts = []
        self.rails = {}

    def mos(self, device, x, y=0.0, rail=None, **options):
        mos = Mos(self.draw, device, x, self.y + y, **options)
        if rail is not None and mos.nets["s"] == rail:
            mos.to_rail(self.y + RAIL[1])
        self.starts += mos.starts()
        return mos

    def rail(self, net, x1, x2):
        """Tap row under the band, ntap1 in an N-well and ptap1 elsewhere."""
        y1, y2 = self.y + RAIL[0], self.y + RAIL[1]
        self.draw.box("Metal1", x1, y1, x2, y2)
        tap = "ntap1" if net == "vdd" else "ptap1"
        count = max(2, int((x2 - x1) / 5.0) + 1)
        for index in range(count):
            tx = x1 + 1.5 + index * (x2 - x1 - 4.0) / (count - 1)
            self.draw.pcell(tap, {"w": "1u", "l": "1u"}, tx, y1)
        self.rails[net] = (x1, x2)

    def wire(self, columns, straps):
        """Risers from every start to its track, then the tracks."""
        spans = {}
        for net, x, y, *pad in self.starts:
            if net not in self.rows:
                raise SystemExit(f"layout: band {self.name} has no track for {net}")
            ty = self.y + track_y(self.rows[net], self.base)
            self.draw.via(1, x, y, pad=pad[0] if pad else "tall")
            self.draw.riser(net, x, y, ty)
            self.draw.via(2, x, ty)
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            if net in columns:
                xs.append(columns[net])
            if net in straps:
                xs.append(straps[net])
        self.spans = {net: (min(xs), max(xs)) for net, xs in spans.items()}
        by_row = {}
        for net, (x1, x2) in self.spans.items():
            by_row.setdefault(self.rows[net], []).append((x1, x2, net))
        for row, items in by_row.items():
            items.sort()
            for (a1, a2, net_a), (b1, b2, net_b) in zip(items, items[1:]):
                if b1 - a2 < 1.0:
                    raise SystemExit(f"layout: band {self.name}, {net_a} and {net_b} overlap on row {row}")
        for net, (x1, x2) in self.spans.items():
            ty = self.y + track_y(self.rows[net], self.base)
            self.draw.box("Metal3", x1 - PAD / 2, ty - WIRE / 2, x2 + PAD / 2, ty + WIRE / 2)
            if net in straps:
                self.draw.via(1, straps[net], ty)
                self.draw.box("Metal2", straps[net] - 0.25, ty - 0.25, straps[net] + 0.25, ty + 0.25)
                self.draw.via(2, straps[net], ty)

    def track(self, net):
        return self.y + track_y(self.rows[net], self.base)


def units_of(k, mirror):
    pattern = ROW_PATTERN[::-1] if mirror else ROW_PATTERN
    pools = {role: [name.format(k=k) for name in names] for role, names in ROLE.items()}
    order = []
    for role in pattern:
        order.append(pools[role].pop(0))
    return order


def nwell(draw, x1, x2, y, top):
    draw.box("NWell", x1 - 0.5, y + RAIL[0] - 0.5, x2 + 0.5, y + top)


def slice_band(draw, devices, k, y, mirror):
    on, on_leg, off_leg = ("vdd", "vdd", "vss") if k == 0 else ("xcore_on", "xleg_on", "xleg_off")
    late, late_b = ("vdd", "vss") if k == 0 else ("xcore_late", "xcore_late_b")
    rows = [[net.format(k=k, on=on, on_leg=on_leg, off_leg=off_leg, late=late, late_b=late_b)
             for net in nets] for nets in SLICE_TRACKS]
    band = Band(draw, y, rows, f"slice {k}")

    # PMOS row with a dummy at each end, then the PMOS switches
    dummy = devices["core.M1_0"]
    x = 0.0
    names = [None] + [name for name in units_of(k, mirror)] + [None]
    for name in names:
        key = "core." + name if name and not name.startswith("MC") else ("leg." + name if name else None)
        if key is None:
            mos = Mos(draw, dummy, x, y, tie="vdd")
            b = mos.strips[0]
            draw.box("Metal1", b.left, y + RAIL[1], b.right, b.bottom)
        else:
            band.mos(devices[key], x, rail="vdd")
        x += UNIT_PITCH
    x += 0.6
    for name in SLICE_PMOS:
        mos = band.mos(devices[name.format(k=k)], x, rail="vdd")
        x = mos.right + 0.8
    pmos_end = x
    nwell(draw, 0.0, pmos_end - 0.8, y, BAND_PITCH if k != BAND_ORDER[-1] else 10.8)
    draw.box("pSD", -0.18, y - 0.3, (len(names) - 1) * UNIT_PITCH + 9.84, y + 8.3)
    band.rail("vdd", -1.0, pmos_end)
    x = link_well(draw, band, devices, k, pmos_end - 0.3 + WELL_SPACE, y)

    # NMOS switches, forcing mirror and leg
    x = x + 1.2
    nmos_start = x
    for name in SLICE_NMOS:
        if name == "forcing":
            x = forcing_pair(draw, band, devices, k, x, y)
            continue
        mos = band.mos(devices[name.format(k=k)], x, rail="vss")
        x = mos.right + 0.8
    band.rail("vss", nmos_start - 0.4, x)
    return band, x


def link_well(draw, band, devices, k, left, y):
    """The link SG in an N-well from left, tied to vraw by an ntap on its right; returns the
    well's right edge."""
    link = band.mos(devices[f"leg.SG_{k}"], left + 0.31, 0.5)
    tie_x = link.box.right + 0.6
    draw.pcell("ntap1", {"w": "1u", "l": "1u"}, tie_x, y + 2.0)
    band.starts.append(("vraw", tie_x + 0.5, y + 2.5))

    # The rules add a buried layer under an N-well, 1 um inside its edge; the tie's own buried
    # layer lies wholly within that, so that their union has no narrow part.
    right = tie_x + 2.3
    draw.box("NWell", left, y + 0.5 - 0.31, right, link.box.top)
    return right


def forcing_pair(draw, band, devices, k, x, y):
    """Dummy, MF1, MF2, dummy stacked, sources joined down the left strips."""
    step = 2.85
    first = Mos(draw, devices[f"core.MF1_{k}"], x, y, tie="vss")
    b = first.strips[0]
    draw.box("Metal1", b.left, y + RAIL[1], b.right, b.bottom)
    mf1 = Mos(draw, devices[f"core.MF1_{k}"], x, y + step)
    mf2 = Mos(draw, devices[f"core.MF2_{k}"], x, y + 2 * step)
    for mos in (mf1, mf2):
        mos.nets["s"] = None
        band.starts += mos.starts()
    last = Mos(draw, devices[f"core.MF1_{k}"], x, y + 3 * step, tie="vss")
    for lower, upper in [(first, mf1), (mf1, mf2), (mf2, last)]:
        b = lower.strips[0]
        draw.box("Metal1", b.left, lower.top_strip, b.right, upper.bottom_strip)
    return max(first.right, last.right) + 0.8


def bias_pair(draw, band, devices, x, y):
    """The two long devices of the cascode bias stacked, sources joined down the left strips."""
    step = 2.85
    lower = band.mos(devices["core.MBS"], x, rail="vss")
    upper = Mos(draw, devices["core.MBF"], x, y + step)
    upper.nets["s"] = None
    band.starts += upper.starts()
    b = lower.strips[0]
    draw.box("Metal1", b.left, lower.top_strip, b.right, upper.bottom_strip)
    return max(lower.right, upper.right) + 0.8


def top_band(draw, devices, y):
    band = Band(draw, y, TOP_TRACKS, "start-up and control")
    x = 0.0
    for name in TOP_PMOS:
        key = name if "." in name else ("start." + name if name in ("MS", "MH", "MI") else "core." + name)
        mos = band.mos(devices[key], x, rail="vdd")
        x = mos.right + 0.8
    pmos_end = x
    nwell(draw, 0.0, pmos_end - 0.8, y, 11.0)
    band.rail("vdd", -1.0, pmos_end)
    x = pmos_end + 1.2
    nmos_start = x
    for name in TOP_NMOS:
        if name == "stack":
            x = weak_stack(draw, band, devices, x, y)
            continue
        if name == "bias":
            x = bias_pair(draw, band, devices, x, y)
            continue
        key = name if "." in name else "core." + name
        if name == "PV":
            key = "leg.PV"
        mos = band.mos(devices[key], x, rail="vss")
        x = mos.right + 0.8
    band.rail("vss", nmos_start - 0.4, x)
    return band, x


def weak_stack(draw, band, devices, x, y):
    """The weak stack folded upward, each device turned so that its neighbours meet at one end."""
    count = slices.WEAK_STACK
    stack = []
    for level in range(count):
        device = devices[f"start.MK{count - level}"]
        mos = Mos(draw, device, x, y + 1.2 * level, gate="middle", swap=level % 2 == 1)
        stack.append(mos)
    b = stack[0].strips[0]
    draw.box("Metal1", b.left, y + RAIL[1], b.right, b.bottom)
    for level in range(count - 1):
        lower, upper = stack[level], stack[level + 1]
        b = lower.strips[1] if level % 2 == 0 else lower.strips[0]
        draw.box("Metal1", b.left, b.bottom, b.right, upper.bottom_strip + 0.26)
        draw.text("Metal1.text", f"xstart_stack{count - 1 - level}", b.center().x, upper.bottom_strip)
    top = stack[-1]
    sense = top.strips[0] if (count - 1) % 2 == 1 else top.strips[1]
    band.starts.append(("xstart_sense", sense.center().x, top.y_pad))
    for mos in stack:
        band.starts.append(("en", mos.x_gate, mos.y_gate, "wide"))
    return max(mos.right for mos in stack) + 0.8


def resistor_rows(draw, devices, y0, first_group):
    """Rows of rppd units, each slice a group of R units spread among R1 units."""
    pitch = RES_PITCH
    groups = range(first_group, first_group + RES_GROUPS_PER_ROW)
    row = Band(draw, y0, [[net.format(k=k)] for k in groups for net in RES_TRACKS] + [["vss"]],
               f"resistors {first_group}", base=2.0)
    size = {"w": devices["core.R_0_0"].params["w"], "l": devices["core.R_0_0"].params["l"], "b": "0"}
    length = float(size["l"].rstrip("u"))
    bottom, top = -0.28, length + 0.28   # head centres

    def place(slot):
        x = slot * pitch
        draw.pcell("rppd", size, x, y0)
        return x

    count = RES_GROUPS_PER_ROW * GROUP + 2 * RES_DUMMIES
    xs = [place(slot) for slot in range(count)]

    # dummies at each end, every head on vss; the left bar keeps 0.3 um from the vdd strap, as
    # both are wider than 0.3 um (the kit's M1.e asks for 0.22 um)
    for slots, side in [(range(RES_DUMMIES), -0.5), (range(count - RES_DUMMIES, count), 0.6)]:
        first, last = min(slots), max(slots)
        outer = xs[first] + side if side < 0 else xs[last] + 1.0 + side
        for head in (bottom, top):
            draw.box("Metal1", min(xs[first] + 0.02, outer - 0.2), y0 + head - 0.15,
                     max(xs[last] + 0.98, outer + 0.2), y0 + head + 0.15)
        draw.box("Metal1", outer - 0.2, y0 + bottom - 0.15, outer + 0.2, y0 + top + 0.15)
        draw.via(1, xs[first] + 0.5, y0 + bottom)
        row.starts.append(("vss", xs[first] + 0.5, y0 + bottom))

    for index, k in enumerate(groups):
        base = RES_DUMMIES + index * GROUP
        r1 = [base + place_ for place_ in R1_PLACES]
        r = [base + place_ for place_ in R_PLACES]
        string_r1 = f"R1 of slice {k}"
        string_r = f"R of slice {k}"

        # R1 serpentine: neighbours on Metal1, a step over an R unit on Metal2
        for unit, (a, b) in enumerate(zip(r1, r1[1:])):
            head = top if unit % 2 == 0 else bottom
            hy = y0 + head
            if b - a == 1:
                draw.box("Metal1", xs[a] + 0.5, hy - 0.15, xs[b] + 0.5, hy + 0.15)
                draw.link(string_r1, OHM_SQ["Metal1"] * pitch / 0.30)
            else:
                draw.via(1, xs[a] + 0.5, hy, cuts=2)
                draw.via(1, xs[b] + 0.5, hy, cuts=2)
                draw.box("Metal2", xs[a] + 0.09, hy - 0.175, xs[b] + 0.91, hy + 0.175)
                draw.link(string_r1, 2 * OHM_VIA / 2 + OHM_SQ["Metal2"] * (xs[b] - xs[a]) / 0.35)

        # R: stubs out to a lane beyond the heads
        for unit, (a, b) in enumerate(zip(r, r[1:])):
            if unit % 2 == 0:
                hy, lane = y0 + top, y0 + top + 0.85
            else:
                hy, lane = y0 + bottom, y0 + bottom - 0.85
            for slot in (a, b):
                draw.box("Metal1", xs[slot] + 0.35, min(hy, lane), xs[slot] + 0.65, max(hy, lane))
            draw.box("Metal1", xs[a] + 0.35, lane - 0.2, xs[b] + 0.65, lane + 0.2)
            draw.link(string_r, OHM_SQ["Metal1"] * ((xs[b] - xs[a]) / 0.4 + 2 * 0.85 / 0.3))

        # free ends to their tracks
        ends = [(f"xcore_drain1_{k}", r[0], bottom), (f"xcore_rbottom_{k}", r[-1], top),
                (f"xleg_top_{k}", r1[0], bottom), (f"xleg_diode_{k}", r1[-1], bottom)]
        for net, slot, head in ends:
            draw.box("Metal1", xs[slot] + 0.02, y0 + head - 0.15, xs[slot] + 0.98, y0 + head + 0.15)
            row.starts.append((net, xs[slot] + 0.5, y0 + head))
    right = xs[-1] + 1.2
    return row, right


def check_risers(draw):
    """Stop where the risers of two nets touch."""
    for index, (box_a, net_a) in enumerate(draw.metal2):
        for box_b, net_b in draw.metal2[index + 1:]:
            if net_a != net_b and box_a.overlaps(box_b.enlarged(db.DVector(0.1, 0.1))):
                raise SystemExit(f"layout: risers of {net_a} and {net_b} touch at {box_a.center()}")


def write(draw, path):
    bbox = draw.top.dbbox()
    print(f"layout: {bbox.width():.1f} by {bbox.height():.1f} um, {bbox.area():.0f} um2")
    path.parent.mkdir(parents=True, exist_ok=True)
    draw.layout.write(str(path))
    print(f"layout: wrote {path.relative_to(ROOT)}")


def main():
    draw = Drawing()
    devices = read_devices()
    print(f"layout: {len(devices)} devices read from cells/slices.py")

    # resistor block, then the slices, then start-up and control
    bands = []
    y = 2.0
    rights = []
    for first in range(0, slices.SLICES, RES_GROUPS_PER_ROW):
        row, right = resistor_rows(draw, devices, y, first)
        bands.append(row)
        rights.append(right)
        y += RES_ROW_PITCH
    y += 2.5
    for index, k in enumerate(BAND_ORDER):
        band, right = slice_band(draw, devices, k, y, mirror=index >= len(BAND_ORDER) // 2)
        bands.append(band)
        rights.append(right)
        y += BAND_PITCH
    band, right = top_band(draw, devices, y)
    bands.append(band)
    rights.append(right)
    height = y + 12.2
    width = max(rights) + 1.0

    # columns join a net's tracks across bands; straps carry the supplies
    shared = {}
    for band in bands:
        for net, *_ in band.starts:
            shared.setdefault(net, set()).add(band.name)
    columns = {}
    column_nets = sorted(net for net, names in shared.items()
                         if (len(names) > 1 or net in PORTS) and net not in ("vdd", "vss"))
    for index, net in enumerate(column_nets):
        columns[net] = 1.0 + index * 0.8
    straps = {"vdd": -1.5, "vss": width + 0.5}
    for band in bands:
        band.wire(columns, straps)
    for net, x in columns.items():
        ys = [band.track(net) for band in bands if net in band.spans]
        y_top = height if net in PORTS else max(max(ys) + PAD / 2, min(ys) + 1.0)
        draw.box("Metal4", x - WIRE / 2, min(ys) - PAD / 2, x + WIRE / 2, y_top)
        for ty in ys:
            draw.via(3, x, ty)
    for net, x in straps.items():
        draw.box("Metal1", x - 0.5, 0.0, x + 0.5, height)
    for band in bands:
        for net, (x1, x2) in band.rails.items():
            draw.box("Metal1", min(x1, straps[net]), band.y + RAIL[0], max(x2, straps[net]),
                     band.y + RAIL[1])

    # labels: ports on Metal4 and the supplies on Metal1, probed nets on their tracks
    for net in PORTS:
        if net in straps:
            x = straps[net]
            draw.box("Metal1.pin", x - 0.5, height - 1.0, x + 0.5, height)
            draw.text("Metal1.pin", net, x, height - 0.5)
        else:
            x = columns[net]
            draw.box("Metal4.pin", x - WIRE / 2, height - 1.0, x + WIRE / 2, height)
            draw.text("Metal4.pin", net, x, height - 0.5)
    labelled = set()
    for band in bands:
        for net, (x1, _) in band.spans.items():
            if net not in labelled and net not in PORTS:
                draw.text("Metal3.text", net, x1, band.track(net))
                labelled.add(net)
    missing = [net for net in PROBED if net not in labelled]
    if missing:
        raise SystemExit(f"layout: probed nets drawn nowhere: {missing}")

    check_risers(draw)
    for string, ohms in sorted(draw.links.items()):
        print(f"layout: links of {string}: {ohms:.1f} Ohm")
    write(draw, OUT)


if __name__ == "__main__":
    main()
