#!/usr/bin/env python3
"""Layout of the noise filter"""

from pathlib import Path

from reference import Drawing, db, snap, write

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells/noise_filter.spice"
OUT = ROOT / "build/gds/noise_filter.gds"


# resistor rows, bottom up: a dummy, the segments, a dummy
RES_X = 5.0
RES_Y = 2.0
RES_PITCH = 2.0
PAD_X = 3.0

# plate array above the resistors
PLATE_COLUMNS = 4
PLATE_PITCH = 67.0
PLATE_X = 5.0
PLATE_Y = 25.0
STRAP = 20.0

TAP_PITCH = 5.0


def read_netlist():
    resistors, plates = [], []
    for line in NETLIST.read_text().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split("$")[0].split()
        params = dict(field.split("=") for field in fields if "=" in field)
        words = [field for field in fields[1:] if "=" not in field]
        device = {"name": fields[0], "nets": words[:-1], "params": params}
        {"rhigh": resistors, "cap_cmim": plates}[words[-1]].append(device)
    return resistors, plates


def chain(resistors):
    """Segments in series order from vraw to vfilt."""
    order, net = [], "vraw"
    pool = list(resistors)
    while pool:
        segment = next((r for r in pool if net in r["nets"][:2]), None)
        if segment is None:
            raise SystemExit(f"layout: the rhigh chain breaks at {net}")
        pool.remove(segment)
        order.append(segment)
        net = [n for n in segment["nets"][:2] if n != net][0]
    if net != "vfilt":
        raise SystemExit(f"layout: the rhigh chain ends at {net}, not vfilt")
    return order


class Filter(Drawing):
    def ties(self, x1, y1, x2, y2):
        """Metal1 strip with ptap1 ties along it."""
        self.box("Metal1", x1, y1, x2, y2)
        horizontal = x2 - x1 > y2 - y1
        start, end = (x1, x2) if horizontal else (y1, y2)
        place = start + 2.0
        while place + 1.0 <= end - 1.0:
            x, y = (place, (y1 + y2) / 2 - 0.5) if horizontal else ((x1 + x2) / 2 - 0.5, place)
            self.pcell("ptap1", {"w": "1u", "l": "1u"}, x, y)
            place += TAP_PITCH

    def pin(self, net, x, y):
        self.box("Metal3", 0.0, y - 0.5, x, y + 0.5)
        self.box("Metal3.pin", 0.0, y - 0.5, 1.0, y + 0.5)
        self.text("Metal3.pin", net, 0.5, y)


def main():
    draw = Filter("noise_filter")
    resistors, plates = read_netlist()
    segments = chain(resistors)
    print(f"layout: {len(segments)} rhigh segments and {len(plates)} cap_cmim plates read from "
          f"{NETLIST.relative_to(ROOT)}")

    # place the resistor rows, turned so that the bodies run along x
    size = {"w": segments[0]["params"]["w"], "l": segments[0]["params"]["l"], "b": "0"}
    if any({key: r["params"][key] for key in ("w", "l")} != {key: size[key] for key in ("w", "l")}
           for r in segments):
        raise SystemExit("layout: the rhigh segments differ in size")
    cell = draw.device_cell("rhigh", size)
    heads = []
    for row in range(len(segments) + 2):
        y = RES_Y + row * RES_PITCH
        trans = db.DTrans(db.DTrans.R270, db.DVector(RES_X, snap(y + 1.0)))
        draw.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        heads.append(draw.shapes(cell, trans, "Metal1"))
    length = heads[0][1].right - heads[0][0].left
    left_x = heads[0][0].left

    # link the segments at alternating ends
    for row in range(1, len(segments)):
        side = 1 if row % 2 == 1 else 0
        low, high = heads[row][side], heads[row + 1][side]
        draw.box("Metal1", low.left, low.bottom, low.right, high.top)

    # tie the substrate below and above the resistors and round the block
    top_row = RES_Y + (len(segments) + 2) * RES_PITCH
    rows = (len(plates) + PLATE_COLUMNS - 1) // PLATE_COLUMNS
    plate_size = {key: plates[0]["params"][key] for key in ("w", "l")}
    mim = [float(plate_size[key].rstrip("u")) for key in ("w", "l")]
    if max(mim) > PLATE_PITCH - 2.5:
        raise SystemExit(f"layout: plates of {mim[0]} by {mim[1]} um overlap at a pitch of {PLATE_PITCH} um")
    plate_top = PLATE_Y + (rows - 1) * PLATE_PITCH + mim[1]
    width = max(PLATE_X + (PLATE_COLUMNS - 1) * PLATE_PITCH + mim[0] + 0.6, left_x + length) + 1.4
    bar = (plate_top + 2.6, plate_top + 6.0)
    # The outer strips are 1.06 um wide, so that the ties' pSD stays inside the block's edge.
    draw.ties(0.0, 0.0, width, 1.06)
    draw.ties(0.0, top_row, width, top_row + 1.0)
    draw.ties(0.0, bar[0] + 1.2, width, bar[0] + 2.2)
    draw.ties(0.0, 1.0, 1.06, bar[0] + 1.2)
    draw.ties(width - 1.06, 1.0, width, bar[0] + 1.2)

    # tie every head of the dummies to vss
    for row, rail in [(0, 1.0), (len(segments) + 1, top_row)]:
        for head in heads[row]:
            draw.box("Metal1", head.left, min(head.bottom, rail), head.right, max(head.top, rail))

    # bring vraw and vfilt to Metal3 at the left edge, and vss from the tie column
    ends = {"vraw": heads[1][0], "vfilt": heads[len(segments)][0]}
    for net, head in ends.items():
        y = head.center().y
        draw.box("Metal1", PAD_X - 0.4, y - 0.15, head.right, y + 0.15)
        draw.stack(PAD_X - 0.4, y - 0.4, PAD_X + 0.4, y + 0.4, "Metal1", "Metal3")
        draw.pin(net, PAD_X, y)
    vss_y = (ends["vraw"].center().y + ends["vfilt"].center().y) / 2
    draw.stack(0.0, vss_y - 0.4, 1.0, vss_y + 0.4, "Metal1", "Metal3")
    draw.pin("vss", 1.0, vss_y)

    # place the plates row by row, the first net on the top plate
    top_plates = []
    for index, plate in enumerate(plates):
        if plate["nets"][:2] != ["vss", "vfilt"]:
            raise SystemExit(f"layout: {plate['name']} must have vss on its top plate and vfilt below")
        if {key: plate["params"][key] for key in ("w", "l")} != plate_size:
            raise SystemExit("layout: the plates differ in size")
        column, row = index % PLATE_COLUMNS, index // PLATE_COLUMNS
        x, y = PLATE_X + column * PLATE_PITCH, PLATE_Y + row * PLATE_PITCH
        cell, trans = draw.pcell("cmim", plate_size, x, y)
        top_plates.append(draw.shapes(cell, trans, "TopMetal1")[0])

    # join the bottom plates in one Metal5 sheet of vfilt, with a tab for the riser from the string
    array_right = PLATE_X + (PLATE_COLUMNS - 1) * PLATE_PITCH + mim[0]
    draw.box("Metal5", PLATE_X - 0.6, PLATE_Y - 0.6, array_right + 0.6, plate_top + 0.6)
    riser_y = PLATE_Y + 0.4
    draw.box("Metal5", PAD_X - 0.6, PLATE_Y - 0.6, PLATE_X, riser_y + 0.6)
    vfilt_y = ends["vfilt"].center().y
    draw.box("Metal4", PAD_X - 0.4, vfilt_y - 0.4, PAD_X + 0.4, riser_y + 0.4)
    draw.stack(PAD_X - 0.4, vfilt_y - 0.4, PAD_X + 0.4, vfilt_y + 0.4, "Metal3", "Metal4")
    draw.stack(PAD_X - 0.4, riser_y - 0.4, PAD_X + 0.4, riser_y + 0.4, "Metal4", "Metal5")

    # join the top plates to a vss bar above the array
    # The straps stay on TopMetal1, so that nothing but vss lies over the vfilt sheet.
    for index, plate in enumerate(top_plates):
        middle = plate.center().x
        above = index + PLATE_COLUMNS
        end = top_plates[above].bottom if above < len(top_plates) else bar[0]
        draw.box("TopMetal1", middle - STRAP / 2, plate.top - 1.0, middle + STRAP / 2, end + 1.0)
    draw.box("TopMetal1", PLATE_X, bar[0], array_right, bar[1])
    draw.box("Metal5", PLATE_X, bar[0], array_right, bar[1])
    draw.cuts("TopVia1", PLATE_X + 0.6, bar[0] + 0.6, array_right - 0.6, bar[1] - 0.6)
    for index in range(PLATE_COLUMNS + 1):
        x = PLATE_X + 2.0 + index * (array_right - PLATE_X - 4.0) / PLATE_COLUMNS
        draw.stack(x - 1.0, bar[0] + 0.2, x + 1.0, bar[1] - 0.2, "Metal1", "Metal5")

    write(draw, OUT)


if __name__ == "__main__":
    main()
