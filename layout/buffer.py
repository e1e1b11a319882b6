#!/usr/bin/env python3
"""Layout of the output buffer"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from reference import PAD, RAIL, ROOT, Band, Drawing, Mos, check_risers, db, track_y, write  # noqa: E402

NETLIST = ROOT / "cells/buffer.spice"
OUT = ROOT / "build/gds/buffer.gds"

PORTS = ["vdd", "vss", "en", "low_power", "inp", "inn", "out", "ibias"]
PROBED = ["drive", "hold", "lower", "mirror", "tail"]
GAP = 0.8

# plates left to right, Cc outside CM so that the two share a centre
PLATES = ["CCa", "CMa", "CMb", "CCb", "CL", "CR", "CP"]
PLATE_GAP = 2.0

# bias row: MB at the centre with the presence copy between its units
SINK = ["M6" + unit for unit in "abcdefghijklmnopqrstuvwx"]
TAIL = ["MT" + unit for unit in "abcdefgh"]
BIAS_ROW = SINK[:12] + TAIL[:4] + ["MRT", "MBa", "MNB", "MBb", "MRS"] + TAIL[4:] + SINK[12:]

# input pair: ABAB over BABA, the replica units at the left
PAIR_ROWS = [["MRA"] + [f"M{side}{unit}" for unit in "abcde" for side in "12"],
             ["MRB"] + [f"M{side}{unit}" for unit in "fghij" for side in "21"]]
PAIR_LEFT = [["MI2", "ML2", "MOFF1", "MOFF3", "MHA", "MHO", "MKD", "MAI2", "MLN", "MLM"], ["MZ2"]]
PAIR_RIGHT = [[], ["MWA", "MWB", "MWC", "MWD"]]

# PMOS row: output stage next to the vdd strap, then the load between dummies, then the rest
LOAD = ["M3a", "M4a", "M4b", "M3b"]
OUTPUT = ["M5a", "M5b", "M5c", "M5d", "M5e", "MZ1"]
PMOS_REST = ["MRK", "MRL", "MRMa", "MRMb", "MRMc", "MCD", "MCK", "MPB", "MPQ", "MHDa", "MHDb", "MHS",
             "MAI1", "MRW", "MLW1", "MLW2", "MI1", "ML1", "MOFF2"]

# resistor column: offset units between dummies, then the bias filter
OFFSET_UNITS = ["RRO2a", "RRO2b", "RRO2c", "RRO2d", "RRO2e", "RRO2f", "RRO2g", "RRO1"]
FILTER_SEGMENTS = ["RBa", "RBb", "RBc", "RBd"]
RPPD_PITCH = 0.8
RHIGH_PITCH = 1.2

# Metal4 columns run over the left of every band, so the matched rows start beyond them.
COLUMN_FIELD = 24.0

# wires that carry the output stage's current
WIDE = {"out": 1.2}
RAIL_HEIGHT = {"bias": 3.0, "pmos": 2.0, "pair": 1.0}
STRAP = 2.0


class Device:
    """A device line of the netlist, sizes as the PCells take them."""

    def __init__(self, line):
        fields = line.split()
        words = [field for field in fields[1:] if "=" not in field]
        self.name = fields[0][1:]
        self.model = words[-1]
        self.nets = words[:-1]
        self.kind = {"sg13_lv_pmos": "pmos", "sg13_lv_nmos": "nmos", "cap_cmim": "cmim"}.get(self.model, self.model)
        values = dict(field.split("=") for field in fields if "=" in field)
        self.params = {key: f"{float(value) * 1e6:g}u" if key in ("w", "l") else value
                       for key, value in values.items()}


def read_devices():
    lines = NETLIST.read_text().splitlines()
    return {device.name: device for device in map(Device, (line for line in lines if line.startswith("X")))}


def rail(draw, net, x1, x2, y, height):
    """Tap row under a band, ntap1 in an N-well and ptap1 elsewhere."""
    draw.box("Metal1", x1, y + RAIL[1] - height, x2, y + RAIL[1])
    tap = "ntap1" if net == "vdd" else "ptap1"
    count = max(2, int((x2 - x1) / 5.0) + 1)
    for index in range(count):
        draw.pcell(tap, {"w": "1u", "l": "1u"}, x1 + 1.5 + index * (x2 - x1 - 4.0) / (count - 1), y + RAIL[0])


def dummy(draw, device, x, y, net):
    mos = Mos(draw, device, x, y, gate="middle", tie=net)
    strip = mos.strips[0]
    draw.box("Metal1", strip.left, y + RAIL[1], strip.right, strip.bottom)
    return mos.right


def gate_of(device):
    """Gate contact at the centre of one long finger, else a strap to the side."""
    single = device.params["ng"] == "1" and device.nets[0] != device.nets[1]
    return "middle" if single and float(device.params["l"].rstrip("u")) >= 2.0 else "side"


def row(band, devices, names, x, rail_net=None):
    for name in names:
        device = devices[name]
        x = band.mos(device, x, rail=rail_net, gate=gate_of(device)).right + GAP
    return x


def assign_tracks(band, first=()):
    """One track a net in order of first use, a free track each side of a wide net."""
    nets = list(first) + [start[0] for start in band.starts]
    rows = []
    for net in dict.fromkeys(nets):
        rows += [[], [net], []] if net in WIDE else [[net]]
    band.rows = {names[0]: index for index, names in enumerate(rows) if names}
    return len(rows)


def stack(draw, x, y, top_plate):
    """Via stack from a plate tab down to a Metal2 riser."""
    if top_plate:
        draw.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        draw.box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    for cut, metal in [("Via4", "Metal4"), ("Via3", "Metal3"), ("Via2", None)]:
        draw.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if metal:
            draw.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def plate_row(draw, band, devices, x):
    """The MIM plates, tops aligned, each with a tab for each plate above the row."""
    height = max(float(devices[name].params["l"].rstrip("u")) for name in PLATES)
    y_tab = height + 1.6
    for name in PLATES:
        device = devices[name]
        side = float(device.params["w"].rstrip("u"))
        y = height - side
        draw.pcell("cmim", {"w": device.params["w"], "l": device.params["l"]}, x, y)
        top, bottom = device.nets[:2]

        # reach the top plate through TopMetal1 and the bottom plate through a Metal5 tab
        draw.box("TopMetal1", x + side - 4.0, height - 1.5, x + side - 2.0, y_tab + 0.71)
        stack(draw, x + side - 3.0, y_tab, True)
        draw.box("Metal5", x + 2.0, height, x + 3.0, y_tab + 0.5)
        stack(draw, x + 2.5, y_tab, False)
        band.starts += [(top, x + side - 3.0, y_tab), (bottom, x + 2.5, y_tab)]
        x += side + 1.2 + PLATE_GAP
    return x


def heads(draw, cell, trans):
    bottom, top = sorted(draw.shapes(cell, trans, "Metal1"), key=lambda box: box.bottom)
    return bottom, top


def resistor(draw, device, x, y, swap=False):
    """A resistor PCell; its nets as (bottom head, net), (top head, net)."""
    size = {"w": device.params["w"], "l": device.params["l"], "b": "0"}
    cell, trans = draw.pcell(device.kind, size, x, y)
    bottom, top = heads(draw, cell, trans)
    first, second = device.nets[:2]
    if swap:
        first, second = second, first
    return [(bottom, first), (top, second)]


def outer(devices, names, users):
    """Nets of a series chain that leave it, each with True where it ends at the top."""
    nets = {}
    for index, name in enumerate(names):
        first, second = devices[name].nets[:2]
        nets.setdefault(first, index % 2 == 0)
        nets.setdefault(second, index % 2 == 1)
    return {net: top for net, top in nets.items() if users[net] - set(names)}


def chain(draw, devices, names, x, y, pitch, users):
    """Units in series, neighbours linked at alternate ends; returns the starts of the outer nets."""
    found = {}
    for index, name in enumerate(names):
        for head, net in resistor(draw, devices[name], x + index * pitch, y, swap=index % 2 == 0):
            found.setdefault(net, []).append(head)
    for boxes in found.values():
        if len(boxes) == 2:
            draw.box("Metal1", boxes[0].left, boxes[0].bottom, boxes[1].right, boxes[0].top)
    return [(net, found[net][0].center().x, found[net][0].center().y) for net in outer(devices, names, users)]


def resistor_dummy(draw, device, x, y):
    size = {"w": device.params["w"], "l": device.params["l"], "b": "0"}
    cell, trans = draw.pcell(device.kind, size, x, y)
    bottom, top = heads(draw, cell, trans)
    draw.box("Metal1", bottom.left, bottom.bottom, top.right, top.top)
    return ("vss", bottom.center().x, bottom.center().y)


def main():
    draw = Drawing("buffer")
    devices = read_devices()
    users = {}
    for device in devices.values():
        for net in device.nets:
            users.setdefault(net, set()).add(device.name)
    for net in PORTS:
        users[net].add("port")
    print(f"layout: {len(devices)} devices read from {NETLIST.relative_to(ROOT)}")

    # place Rz1, Rz2 and the Rz2 switch beside Cc, then the plates
    height = max(float(devices[name].params["l"].rstrip("u")) for name in PLATES)
    plates = Band(draw, height + 2.4, [], "plates")
    for name, x, y in [("RZ2", 1.0, 1.0), ("RZ1", 4.4, height - 1.0 - float(devices["RZ1"].params["l"].rstrip("u")))]:
        for (head, net), dx in zip(resistor(draw, devices[name], x, y), (1.7, 0.0)):
            draw.box("Metal1", head.left, head.bottom, head.right + dx, head.top)
            plates.starts.append((net, head.center().x + dx, head.center().y))
    switch_y = height - 12.0
    switch = plates.mos(devices["MRZ"], 8.0, switch_y - plates.y, gate=gate_of(devices["MRZ"]))
    rail(draw, "vss", 7.4, switch.right + 2.0, switch_y, 1.0)
    plates.starts.append(("vss", switch.right + 1.5, switch_y + RAIL[1] - 0.5))
    plate_end = plate_row(draw, plates, devices, switch.right + 3.5)

    # place the bias row between dummies
    bottom_nets = ["vss"] + [net for net, top in outer(devices, OFFSET_UNITS, users).items() if not top]
    y = plates.y + track_y(assign_tracks(plates, bottom_nets), 0.3) + 1.0 - RAIL[1] + RAIL_HEIGHT["bias"]
    bias = Band(draw, y, [], "bias")
    x = dummy(draw, devices["MBa"], 0.0, y, "vss") + GAP
    x = row(bias, devices, BIAS_ROW, x, "vss")
    right = dummy(draw, devices["MBa"], x, y, "vss") + GAP
    bias_rail = (y, RAIL_HEIGHT["bias"])
    y_top = max(y + 5.0, y + track_y(assign_tracks(bias), 0.3))

    # place the pair rows one above the other, small NMOS devices on either side
    pairs = []
    for index in range(len(PAIR_ROWS)):
        y = y_top + 1.0 - RAIL[1] + RAIL_HEIGHT["pair"]
        band = Band(draw, y, [], f"pair {index}")
        pairs.append((band, y, row(band, devices, PAIR_LEFT[index], 0.0, "vss")))
        y_top = y + 20.6
    pair_x = max(COLUMN_FIELD, *(x for *_, x in pairs))
    for (band, y, _), names, extra in zip(pairs, PAIR_ROWS, PAIR_RIGHT):
        x = dummy(draw, devices["M1a"], pair_x, y, "vss") + GAP
        x = row(band, devices, names, x, "vss")
        x = dummy(draw, devices["M1a"], x, y, "vss") + 2 * GAP
        right = max(right, row(band, devices, extra, x, "vss"))
        assign_tracks(band)

    ties = y_top + 1.5
    y = ties + 0.5 - RAIL[1] + RAIL_HEIGHT["pmos"]

    # place the PMOS row in one N-well, the load between dummies
    pmos = Band(draw, y, [], "pmos")
    x = max(COLUMN_FIELD, row(pmos, devices, OUTPUT, 0.0, "vdd"))
    load_x = x
    x = dummy(draw, devices["M3a"], x, y, "vdd") + GAP
    x = row(pmos, devices, LOAD, x, "vdd")
    x = dummy(draw, devices["M3a"], x, y, "vdd") + GAP
    pmos_end = row(pmos, devices, PMOS_REST, x, "vdd")
    draw.box("NWell", -0.5, y + RAIL[0] - 0.5, pmos_end - GAP + 0.5, y + 11.0)
    right = max(right, pmos_end, plate_end)

    # place the resistor column beyond the vss strap, its tops level with the PMOS tracks
    vss_x = right + STRAP / 2
    x = vss_x + STRAP / 2 + 1.5
    length = float(devices["RRO1"].params["l"].rstrip("u"))
    y_res = y + 17.5 - length
    plates.starts.append(resistor_dummy(draw, devices["RRO1"], x, y_res))
    x += RPPD_PITCH
    for net, sx, sy in chain(draw, devices, OFFSET_UNITS, x, y_res, RPPD_PITCH, users):
        (pmos if sy > y else plates).starts.append((net, sx, sy))
    x += len(OFFSET_UNITS) * RPPD_PITCH
    plates.starts.append(resistor_dummy(draw, devices["RRO1"], x, y_res))
    x += RPPD_PITCH + 2.0
    segment = float(devices["RBa"].params["l"].rstrip("u"))
    for net, sx, sy in chain(draw, devices, FILTER_SEGMENTS, x, y_res + length - segment, RHIGH_PITCH, users):
        pmos.starts.append((net, sx, sy))
    assign_tracks(plates, bottom_nets)
    top = max(y + track_y(assign_tracks(pmos), 0.3) + 2.5, y_res + length + 1.0)

    # join each net's tracks across bands on a column, and the supplies on straps
    bands = [plates, bias] + [band for band, *_ in pairs] + [pmos]
    shared = {}
    for band in bands:
        for net, *_ in band.starts:
            shared.setdefault(net, set()).add(band.name)
    columns, x = {}, 0.5
    for net in sorted(net for net, names in shared.items()
                      if (len(names) > 1 or net in PORTS) and net not in ("vdd", "vss")):
        half = WIDE.get(net, 0.3) / 2
        columns[net] = x + half - 0.15
        x += 2 * half + 0.5
    if x > min(pair_x, load_x):
        raise SystemExit(f"layout: {len(columns)} columns reach over the matched rows at x = {x:.1f} um")
    print(f"layout: {len(columns)} columns over the left {x:.1f} um")
    straps = {"vdd": -STRAP, "vss": vss_x}
    for band in bands:
        band.wire(columns, straps)
        for net, wide in WIDE.items():
            if net in band.spans:
                x1, x2 = band.spans[net]
                ty = band.track(net)
                draw.box("Metal3", x1 - wide / 2, ty - wide / 2, x2 + wide / 2, ty + wide / 2)

    # lengthen a riser whose track passes through its own pad, which would be under Metal2's least area
    for box, _ in draw.metal2:
        if box.height() < 0.5:
            center = box.center()
            draw.box("Metal2", center.x - 0.15, center.y - 0.25, center.x + 0.15, center.y + 0.25)
    for net, x in columns.items():
        wide = WIDE.get(net, 0.3)
        ys = [band.track(net) for band in bands if net in band.spans]
        y_top = top if net in PORTS else max(max(ys) + PAD / 2, min(ys) + 1.0)
        draw.box("Metal4", x - wide / 2, min(ys) - wide / 2, x + wide / 2, y_top)
        for ty in ys:
            draw.via(3, x, ty, cuts=3 if net in WIDE else 1)

    # draw the straps, the tap rows that reach them and a row of ties over the upper pair row
    for net, x in straps.items():
        draw.box("Metal1", x - STRAP / 2, 0.0, x + STRAP / 2, top)
    rail(draw, "vss", -0.6, vss_x, *bias_rail)
    for band, y, _ in pairs:
        rail(draw, "vss", -0.6, vss_x, y, RAIL_HEIGHT["pair"])
    rail(draw, "vss", -0.6, vss_x, ties + 1.0, 1.0)
    rail(draw, "vdd", -STRAP / 2, pmos_end, pmos.y, RAIL_HEIGHT["pmos"])

    # label the ports at the top edge and the probed nets on their tracks
    for net in PORTS:
        if net in straps:
            x, half = straps[net], STRAP / 2
            draw.box("Metal1.pin", x - half, top - 1.0, x + half, top)
            draw.text("Metal1.pin", net, x, top - 0.5)
        else:
            x, half = columns[net], WIDE.get(net, 0.3) / 2
            draw.box("Metal4.pin", x - half, top - 1.0, x + half, top)
            draw.text("Metal4.pin", net, x, top - 0.5)
    labelled = set()
    for band in bands:
        for net, (x1, _) in band.spans.items():
            if net in PROBED and net not in labelled:
                draw.text("Metal3.text", net, x1, band.track(net))
                labelled.add(net)
    missing = sorted(set(PROBED) - labelled)
    if missing:
        raise SystemExit(f"layout: probed nets drawn nowhere: {missing}")

    check_risers(draw)
    write(draw, OUT)


if __name__ == "__main__":
    main()
