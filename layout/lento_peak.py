#!/usr/bin/env python3
"""Layout of the lento_peak macro"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from reference import OHM_SQ, OHM_VIA, ROOT, STACK, Drawing, db, write  # noqa: E402

GDS = ROOT / "build/gds"
OUT = GDS / "lento_peak.gds"
LEF = ROOT / "build/lef/lento_peak.lef"

PIN_LAYERS = {"Metal1": (8, 2), "Metal3": (30, 2), "Metal4": (50, 2)}

# routing layers of the kit's technology LEF (sg13g2_tech.lef)
LEF_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
PIN_KINDS = {"vdd": ("INOUT", "POWER"), "vss": ("INOUT", "GROUND"), "en": ("INPUT", "SIGNAL"),
             "low_power": ("INPUT", "SIGNAL"), "vout": ("OUTPUT", "ANALOG")}

# block ports on a macro net of another name
ALIAS = {"inp": "vfilt", "inn": "vout", "out": "vout"}

# Metal3 rows of the channel: depth under the reference's edge and width
# A vss row lies between vraw and vfilt, and a free row between vfilt and vout.
ROWS = {"vraw": (1.5, 0.4), "vss": (2.5, 0.4), "vfilt": (3.5, 0.4), "vout": (5.5, 1.2),
        "low_power": (7.5, 0.4), "ibias": (9.0, 0.4), "en": (10.5, 0.4)}
EDGE_PINS = ["vout", "low_power", "en"]
LABELLED = ["vraw", "vfilt", "ibias"]
SHIELD_START = 7.6
CHANNEL = 17.5

# Metal4 columns in the gap between the reference and the filter, from the reference's edge
GAP = 7.2
GAP_COLUMNS = {"vraw": 2.2, "vss": 3.7, "vfilt": 5.2}

# vss legs to the star pin: depth of the leg's top under the reference's edge and width
LEGS = {"noise_filter": (4.5, 2.0), "reference": (7.5, 4.0), "buffer": (12.5, 4.0)}
LEG_LAYERS = ["Metal3", "Metal4", "Metal5"]
FOOT = 3.0
STAR_DEPTH = 2.0
VDD_PIN = (11.5, 2.0)
PIN_LENGTH = 1.0
NOTCH = 0.4


class Macro(Drawing):
    def __init__(self, name):
        super().__init__(name)
        self.pins = {}

    def place(self, block, trans):
        """Copy a block in and return its ports as {net: (metal, box)} in the macro."""
        cell = self.layout.create_cell(block.name)
        cell.copy_tree(block)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        ports = {}
        for metal, number in PIN_LAYERS.items():
            shapes = block.shapes(block.layout().layer(*number))
            boxes = [shape.dbox for shape in shapes.each() if shape.is_box()]
            for shape in shapes.each():
                if shape.is_text():
                    box = next(box for box in boxes if box.contains(shape.dtext.position()))
                    ports[shape.text_string] = (metal, trans * box)
        print(f"layout: {block.name} placed at {trans}")
        return ports

    def pin(self, net, metal, x1, y1, x2, y2):
        self.box(f"{metal}.pin", x1, y1, x2, y2)
        self.text(f"{metal}.pin", net, (x1 + x2) / 2, (y1 + y2) / 2)
        self.pins[net] = (metal, db.DBox(x1, y1, x2, y2))


def read_block(name, layouts):
    path = GDS / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"layout: {path.relative_to(ROOT)} is missing, run make gds first")
    layouts.append(db.Layout())
    layouts[-1].read(str(path))
    return layouts[-1].top_cell()


def write_lef(pins, width, height):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO lento_peak",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN lento_peak 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for net, (direction, use) in PIN_KINDS.items():
        metal, box = pins[net]
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {metal} ;",
                  f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;",
                  "    END", f"  END {net}"]

    # obstruct every metal over the whole macro but a notch beside each pin
    # The notch is open above and below the pin only, so the pin's own wire runs on under OBS.
    lines.append("  OBS")
    for metal in LEF_METALS:
        region = db.Region(db.DBox(0, 0, width, height).to_itype(0.001))
        for pin_metal, box in pins.values():
            if pin_metal == metal:
                region -= db.Region(db.DBox(box.left, box.bottom - NOTCH, box.right, box.top + NOTCH).to_itype(0.001))
        lines.append(f"    LAYER {metal} ;")
        for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
            box = piece.bbox().to_dtype(0.001)
            lines.append(f"      RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;")
    lines += ["  END", "END lento_peak", "", "END LIBRARY", ""]
    LEF.parent.mkdir(parents=True, exist_ok=True)
    LEF.write_text("\n".join(lines))
    print(f"layout: wrote {LEF.relative_to(ROOT)}")


def main():
    draw = Macro("lento_peak")
    layouts = []
    buffer, reference, noise_filter = (read_block(name, layouts) for name in ("buffer", "reference", "noise_filter"))

    # place the buffer at the origin, the reference face down over the channel, the filter beside it
    y_buffer = buffer.dbbox().height()
    y_channel = y_buffer + CHANNEL
    x_gap = reference.dbbox().width()
    ports = {"buffer": draw.place(buffer, db.DTrans(db.DVector(-buffer.dbbox().left, -buffer.dbbox().bottom))),
             "reference": draw.place(reference, db.DTrans(db.DTrans.M0, db.DVector(
                 -reference.dbbox().left, y_channel + reference.dbbox().top))),
             "noise_filter": draw.place(noise_filter, db.DTrans(db.DVector(
                 x_gap + GAP - noise_filter.dbbox().left, y_channel - noise_filter.dbbox().bottom)))}
    width = x_gap + GAP + noise_filter.dbbox().width()
    height = y_channel + reference.dbbox().height()
    rows = {net: y_channel - depth for net, (depth, _) in ROWS.items()}

    # run each Metal4 port of the reference and the buffer on to its row
    spans = {}
    for block, edge in [("reference", y_channel + 0.5), ("buffer", y_buffer - 0.5)]:
        for name, (metal, box) in ports[block].items():
            if metal != "Metal4":
                continue
            net = ALIAS.get(name, name)
            x, half = box.center().x, box.width() / 2
            end = rows[net] + (0.2 if block == "buffer" else -0.2)
            draw.box("Metal4", x - half, edge, x + half, end)
            draw.via(3, x, rows[net], cuts=3 if half > 0.3 else 1)
            spans.setdefault(net, []).append(x)

    # take the filter's ports out into the gap and down to their rows, vss down to its leg
    for net, offset in GAP_COLUMNS.items():
        x = x_gap + offset
        _, box = ports["noise_filter"][net]
        y = box.center().y
        bottom = rows[net] if net != "vss" else y_channel - LEGS["noise_filter"][0] - 1.0
        draw.box("Metal3", x - 0.3, y - 0.5, box.left + 0.5, y + 0.5)
        draw.via(3, x, y)
        draw.box("Metal4", x - 0.2, bottom - 0.2, x + 0.2, y + 0.3)
        draw.via(3, x, rows[net])
        spans.setdefault(net, []).append(x)
    spans["vss"].append(SHIELD_START)

    # draw the rows, with the pins at the left edge and labels on the inner nets
    for net, xs in spans.items():
        y, half = rows[net], ROWS[net][1] / 2
        x1 = 0.0 if net in EDGE_PINS else min(xs) - 0.2
        draw.box("Metal3", x1, y - half, max(xs) + max(0.2, half), y + half)
        if net in EDGE_PINS:
            draw.pin(net, "Metal3", 0.0, y - half, PIN_LENGTH, y + half)
        elif net in LABELLED:
            draw.text("Metal3.text", net, (x1 + max(xs)) / 2, y)

    # join the vdd straps across the channel, and put the vdd pin on a stack
    _, upper = ports["reference"]["vdd"]
    _, lower = ports["buffer"]["vdd"]
    x1, x2 = min(upper.left, lower.left), max(upper.right, lower.right)
    draw.box("Metal1", x1, y_buffer - 0.5, x2, y_channel)
    draw.box("Metal1", upper.left, y_channel, upper.right, y_channel + 0.5)
    y = y_channel - VDD_PIN[0]
    draw.stack(x1, y - VDD_PIN[1], x2, y, "Metal1", "Metal3")
    draw.pin("vdd", "Metal3", 0.0, y - VDD_PIN[1], PIN_LENGTH, y)

    # star ground: a leg of Metal3 to Metal5 from each block's vss to the pin at the right edge
    end = width - STAR_DEPTH
    for block, (depth, wide) in LEGS.items():
        top = y_channel - depth
        bottom = top - wide
        if block == "noise_filter":
            x1, low, ohms = x_gap + GAP_COLUMNS["vss"] - 0.2, "Metal3", 0.0
        else:
            # run the strap out of the block, then widen it into a foot under the leg's stack
            _, strap = ports[block]["vss"]
            x1, low = strap.right - FOOT, "Metal1"
            edge, inner, far = ((y_channel, y_channel + 0.5, bottom) if block == "reference"
                                else (y_buffer, y_buffer - 0.5, top))
            draw.box("Metal1", strap.left, edge, strap.right, inner)
            draw.box("Metal1", x1, edge, strap.right, far)
            ohms = OHM_SQ["Metal1"] * abs(edge - (top + bottom) / 2) / FOOT
        cuts = draw.stack(x1, bottom, x1 + FOOT, top, low, "Metal5")
        draw.stack(end - FOOT, bottom, end, top, "Metal3", "Metal5")
        for layer in LEG_LAYERS:
            draw.box(layer, x1, bottom, end, top)
        levels = (STACK.index("Metal4") - STACK.index(low)) // 2
        ohms += levels * OHM_VIA / cuts + OHM_SQ["Metal4"] / len(LEG_LAYERS) * (end - x1) / wide
        print(f"layout: vss leg of {block}: {ohms:.2f} Ohm")
    y1 = min(y_channel - depth - wide for depth, wide in LEGS.values())
    y2 = max(y_channel - depth for depth, _ in LEGS.values())
    draw.box("Metal4", width - STAR_DEPTH, y1, width, y2)
    draw.pin("vss", "Metal4", width - STAR_DEPTH, y1, width, y2)

    # The legs meet only in the pin, so the leg diode's return shares the pin's own metal alone,
    # taken from the legs' ends to the edge across the narrower of the two legs.
    shared = OHM_SQ["Metal4"] * STAR_DEPTH / min(LEGS["reference"][1], LEGS["buffer"][1])
    print(f"layout: shared vss resistance {shared:.4f} Ohm")

    bbox = draw.top.dbbox()
    if bbox != db.DBox(0, 0, width, height):
        raise SystemExit(f"layout: the macro spans {bbox}, not 0,0 to {width:.3f},{height:.3f}")
    write(draw, OUT)
    write_lef(draw.pins, width, height)


if __name__ == "__main__":
    main()
