# nyacol column layout
#
# Draws the column of spice/column.spice on IHP SG13G2: 16 pixels and a dummy pixel at each end
# on one Metal2 column line, with the load, the VSIG clamp and the comparator below them, 10 um wide.
# It places the kit's PCells and draws every wire by its coordinates, in um.
#
# Usage: $PYTHON_EXE layout/column.py build/gds/column.gds [doc/column_layout.png]

import os
import sys

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT = os.path.join(PDK, "libs.tech", "klayout")
sys.path += [os.path.join(KLAYOUT, "python"), os.path.join(KLAYOUT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXTS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "TopMetal1": (126, 25)}

# Cut, lower pad and upper pad of each via, square, in um
VIAS = {
    "Via1": ("Metal1", "Metal2", 0.19, 0.31, 0.39),
    "Via2": ("Metal2", "Metal3", 0.19, 0.39, 0.39),
    "Via3": ("Metal3", "Metal4", 0.19, 0.39, 0.39),
    "Via4": ("Metal4", "Metal5", 0.19, 0.39, 0.62),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.62, 1.26),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

WIDTH = 10.0       # column pitch
PITCH = 10.0       # pixel pitch
ROWS = 16
LOAD_Y = 14.0      # bottom of the load's Activ
ARRAY_Y = 15.5     # bottom of the dummy pixel under pixel 0

# Pixel lines, in um above the pixel's lower edge
PIXEL_BASE = 0.3
PIXEL_RS = 0.5             # rs on Metal3
PIXEL_RR = 2.65            # rr on Metal3
PIXEL_RAMP = (0.9, 3.9)    # ramp on TopMetal1, 3 um wide
PIXEL_STACK = 1.8          # height of the ramp's via stack
PIXEL_PD = (4.85, 4.25)    # centre of the photodiode pad

layout = db.Layout()
layout.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def via(cell, name, x, y, lower=None, upper=None):
    """One cut centred on x, y with its pads; lower and upper override a pad's (width, height)."""
    below, above, cut, pad_below, pad_above = VIAS[name]
    box(cell, name, x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
    for metal, size, given in ((below, pad_below, lower), (above, pad_above, upper)):
        w, h = given or (size, size)
        box(cell, metal, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def stack(cell, x, y, first, last, lower=None):
    """Vias from metal first up to metal last at one point."""
    names = list(VIAS)[METALS.index(first):METALS.index(last)]
    for index, name in enumerate(names):
        via(cell, name, x, y, lower if index == 0 else None)


def poly_contact(cell, x, y, metal=(0.31, 0.31)):
    """Gate contact centred on x, y; the caller draws the poly that joins it to the gate."""
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(cell, "Metal1", x - metal[0] / 2, y - metal[1] / 2, x + metal[0] / 2, y + metal[1] / 2)


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*TEXTS[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def place(cell, device, x, y, **params):
    """Place one kit PCell with its origin (the Activ's lower left) at x, y."""
    variant = layout.create_cell(device, "SG13_dev", {key: str(value) for key, value in params.items()})
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(x, y))))


class Mos:
    """Geometry of a one-finger kit MOS at x, y: its two contact columns and its gate."""

    def __init__(self, cell, device, x, y, w, l):
        place(cell, device, x, y, w=f"{w}u", l=f"{l}u", ng="1")
        self.x, self.y, self.w, self.l = x, y, w, l
        self.left = x + 0.15                  # centre of the left contact column
        self.right = x + 0.34 + l + 0.11 + 0.08
        self.gate = x + 0.34 + l / 2          # centre of the gate
        self.top, self.bottom = y + w, y

    def gate_contact(self, cell, above, metal=(0.31, 0.31)):
        """Contact the gate 0.3 um beyond the Activ's edge; returns the contact's centre."""
        y = self.top + 0.38 if above else self.bottom - 0.38
        edge = self.top if above else self.bottom
        box(cell, "GatPoly", self.gate - 0.15, min(edge, y), self.gate + 0.15, max(edge, y))
        poly_contact(cell, self.gate, y, metal)
        return y


# Pixel

def draw_pixel():
    """The pixel without its labels: M_AMP, M_SEL, M_RST, a substrate tie and the row lines."""
    cell = layout.create_cell("pixel")
    base, rs_y, rr_y, ramp = PIXEL_BASE, PIXEL_RS, PIXEL_RR, PIXEL_RAMP
    # Place devices
    amp = Mos(cell, "nmos", 2.6, base + 0.6, 2, 1)
    select = Mos(cell, "nmosHV", 6.5, base + 0.6, 1, 0.45)
    reset = Mos(cell, "nmosHV", 6.5, base + 2.6, 0.3, 0.45)
    place(cell, "ptap1", 0.15, base + 0.45)
    # Cover both thick-oxide devices and their gate contacts with one ThickGateOx
    box(cell, "ThickGateOx", 6.23, base - 0.15, 7.9, base + 3.42)
    # Tie the substrate to VSS
    via(cell, "Via1", 0.45, base + 0.84)
    # Join the select gate to rs
    y = select.gate_contact(cell, above=False, metal=(0.29, 0.41))
    box(cell, "Metal1", select.gate - 0.145, rs_y - 0.155, select.gate + 0.145, y + 0.05)
    stack(cell, select.gate, rs_y, "Metal1", "Metal3", lower=(0.29, 0.31))
    box(cell, "Metal3", 0, rs_y - 0.15, WIDTH, rs_y + 0.15)
    # Join the reset gate to rr
    y = reset.gate_contact(cell, above=False, metal=(0.29, 0.31))
    box(cell, "Metal1", reset.gate - 0.145, rr_y - 0.155, reset.gate + 0.145, y + 0.155)
    stack(cell, reset.gate, rr_y, "Metal1", "Metal3", lower=(0.29, 0.31))
    box(cell, "Metal3", 0, rr_y - 0.2, WIDTH, rr_y + 0.2)
    # Join the select drain to the column line
    via(cell, "Via1", select.right, base + 1.1, lower=(0.21, 0.31))
    box(cell, "Metal2", select.right - 0.15, base + 0.955, 9.6, base + 1.245)
    # Join node D: amplifier drain, select source, reset drain
    box(cell, "Metal1", amp.right - 0.08, base + 1.85, select.left + 0.08, base + 2.15)
    box(cell, "Metal1", select.left - 0.08, select.bottom, select.left + 0.08, reset.top)
    # Join the photodiode node: reset source and amplifier gate
    y = amp.gate_contact(cell, above=True)
    box(cell, "Metal1", reset.right - 0.08, reset.bottom, reset.right + 0.08, base + 3.6)
    box(cell, "Metal1", amp.gate - 0.155, base + 3.3, reset.right + 0.08, base + 3.6)
    box(cell, "Metal1", amp.gate - 0.155, y - 0.155, amp.gate + 0.155, base + 3.6)
    # Leave the photodiode's pad at the edge of its area
    box(cell, "Metal1", PIXEL_PD[0] - 0.25, base + 3.3, PIXEL_PD[0] + 0.25, PIXEL_PD[1] + 0.25)
    # Raise the amplifier source to the ramp line on TopMetal1
    box(cell, "Metal1", 1.75, PIXEL_STACK - 0.15, amp.left + 0.08, PIXEL_STACK + 0.15)
    stack(cell, 1.95, PIXEL_STACK, "Metal1", "TopMetal1")
    box(cell, "TopMetal1", 0, ramp[0], WIDTH, ramp[1])
    return cell


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: column.py OUT.gds [OUT.png]")
    print("column: drawing the pixel")
    pixel = draw_pixel()
    top = layout.create_cell("column")

    # Pixel array
    print("column: placing 16 pixels and 2 dummies")
    slots = ["dummy_bottom"] + [f"pixel{row}" for row in range(ROWS)] + ["dummy_top"]
    for slot, name in enumerate(slots):
        y = ARRAY_Y + slot * PITCH
        top.insert(db.DCellInstArray(pixel.cell_index(), db.DTrans(db.DVector(0, y))))
        if name.startswith("dummy"):
            # Tie the dummy's photodiode pad, rs, rr and ramp to VSS
            via(top, "Via1", PIXEL_PD[0], y + PIXEL_PD[1])
            box(top, "Metal2", 0.2, y + PIXEL_PD[1] - 0.2, PIXEL_PD[0] + 0.195, y + PIXEL_PD[1] + 0.2)
            via(top, "Via2", 0.4, y + PIXEL_RS, lower=(0.4, 0.39))
            via(top, "Via2", 0.4, y + PIXEL_RR, lower=(0.4, 0.39))
            stack(top, 0.65, y + PIXEL_STACK, "Metal2", "TopMetal1")
        else:
            row = name[len("pixel"):]
            label(top, "Metal1", f"PD{row}", PIXEL_PD[0], y + PIXEL_PD[1])
            label(top, "TopMetal1", f"RAMP{row}", 5.0, y + sum(PIXEL_RAMP) / 2)
            label(top, "Metal3", f"RS{row}", 5.0, y + PIXEL_RS)
            label(top, "Metal3", f"RR{row}", 5.0, y + PIXEL_RR)
    array_top = ARRAY_Y + len(slots) * PITCH

    # Column line and VSS line on Metal2, the whole height
    box(top, "Metal2", 9.2, 8.18, 9.6, array_top)
    box(top, "Metal2", 0.2, 0.3, 0.6, array_top)

    print("column: drawing the load, the clamp and the comparator")
    draw_readout(top)

    # Write
    path = sys.argv[1]
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(path, options)
    print(f"column: wrote {path}, {top.dbbox().width():.2f} um by {top.dbbox().height():.2f} um")
    if len(sys.argv) == 3:
        render(path, sys.argv[2])


def draw_readout(top):
    """Comparator, clamp and load, from the bottom edge up to the pixel array."""
    # VSS rail
    box(top, "Metal3", 0, 0.3, WIDTH, 0.9)
    via(top, "Via2", 0.4, 0.6, lower=(0.4, 0.39))
    label(top, "Metal3", "VSS", 5.0, 0.6)

    # Output line on Metal2, from the bottom edge up to M6
    box(top, "Metal2", 1.2, 0, 1.6, 11.1)
    label(top, "Metal2", "OUT", 1.4, 0.1)

    # Output sink M7, 1u/8u: OUT on the left, VSS on the right
    sink = Mos(top, "nmos", 0.66, 1.5, 1, 8)
    box(top, "Metal1", sink.left - 0.08, 1.85, 1.65, 2.15)
    via(top, "Via1", 1.4, 2.0, lower=(0.29, 0.3))
    box(top, "Metal1", sink.right - 0.08, 0.45, sink.right + 0.08, sink.top)
    stack(top, sink.right, 0.6, "Metal1", "Metal3", lower=(0.29, 0.31))
    sink_gate = 3.74
    box(top, "GatPoly", sink_gate - 0.15, sink.top, sink_gate + 0.15, sink.top + 0.38)
    poly_contact(top, sink_gate, sink.top + 0.38)

    # Tail M5, 1u/2u: VSS on the left, TAIL on the right, gate on VBN with M7
    tail = Mos(top, "nmos", 2.4, 4.3, 1, 2)
    y = tail.gate_contact(top, above=False)
    box(top, "Metal1", sink_gate - 0.145, sink.top + 0.23, sink_gate + 0.145, y + 0.155)
    box(top, "Metal3", 0, 3.2, WIDTH, 3.6)
    stack(top, sink_gate, 3.4, "Metal1", "Metal3", lower=(0.29, 0.31))
    label(top, "Metal3", "VBN", 5.0, 3.4)
    # Tie the substrate and the tail's source to VSS
    place(top, "ptap1", 0.75, 4.41)
    box(top, "Metal1", 0.3, 4.65, tail.left + 0.08, 4.95)
    via(top, "Via1", 0.45, 4.8, lower=(0.29, 0.3))
    box(top, "Metal1", tail.left - 0.08, 4.65, tail.left + 0.08, tail.top)

    # Input pair, ABBA with a dummy at each end, fingers sharing their diffusions
    pair_x, pair_y, step = 0.71, 7.0, 1.38
    fingers = [Mos(top, "nmos", pair_x + step * k, pair_y, 1, 1) for k in range(6)]
    column = [pair_x + step * j + 0.15 for j in range(7)]
    gate = [finger.gate for finger in fingers]
    contact_y = pair_y + 1.38
    for x in gate:
        box(top, "GatPoly", x - 0.5, pair_y + 1.0, x + 0.5, contact_y + 0.15)
        poly_contact(top, x, contact_y, metal=(0.29, 0.33))
    # Tie each dummy's gate and both its diffusions to MIRROR
    for left, right in ((0, 1), (5, 6)):
        for j in (left, right):
            box(top, "Metal1", column[j] - 0.08, pair_y + 1.0, column[j] + 0.08, contact_y + 0.155)
        box(top, "Metal1", column[left] - 0.08, contact_y - 0.155, column[right] + 0.08, contact_y + 0.155)
    # Join the VREF gates and raise them to the VREF line
    box(top, "Metal1", gate[2] - 0.145, contact_y - 0.155, gate[3] + 0.145, contact_y + 0.155)
    via(top, "Via1", gate[2], contact_y, lower=(0.29, 0.31))
    box(top, "Metal2", gate[2] - 0.2, contact_y - 0.195, gate[2] + 0.2, 9.4)
    via(top, "Via2", gate[2], 9.2)
    box(top, "Metal3", 0, 9.0, WIDTH, 9.4)
    label(top, "Metal3", "VREF", 6.0, 9.2)
    # Join the VSIG gates to the column line on Metal3
    for k in (1, 4):
        stack(top, gate[k], contact_y, "Metal1", "Metal3", lower=(0.29, 0.33))
    box(top, "Metal3", gate[1] - 0.2, contact_y - 0.2, 9.6, contact_y + 0.2)
    via(top, "Via2", 9.4, contact_y, lower=(0.4, 0.39))
    # Join MIRROR drains under the pair
    for j in (1, 5):
        box(top, "Metal1", column[j] - 0.08, 6.3, column[j] + 0.08, pair_y)
        via(top, "Via1", column[j], 6.45, lower=(0.29, 0.31))
    box(top, "Metal2", column[1] - 0.195, 6.3, column[5] + 0.195, 6.6)
    # Join TAIL sources under the pair and take them to M5
    for j in (2, 4):
        box(top, "Metal1", column[j] - 0.08, 5.7, column[j] + 0.08, pair_y)
        via(top, "Via1", column[j], 5.85, lower=(0.29, 0.31))
    box(top, "Metal2", column[2] - 0.195, 5.7, column[4] + 0.195, 6.0)
    box(top, "Metal2", tail.right - 0.15, 4.9, tail.right + 0.15, 6.0)
    via(top, "Via1", tail.right, 5.05, lower=(0.29, 0.31))
    # Raise STAGE from the middle diffusion
    via(top, "Via1", column[3], pair_y + 0.5, lower=(0.29, 0.31))
    box(top, "Metal2", column[3] - 0.1, pair_y + 0.5, column[3] + 0.1, 10.2)

    # PMOS well: mirror, second stage and load
    box(top, "NWell", 0.3, 9.9, 9.7, LOAD_Y + 1.2)

    # Second stage M6, 1u/0.5u: OUT on the left, VDD on the right, gate on STAGE
    stage = Mos(top, "pmos", 1.25, 10.4, 1, 0.5)
    via(top, "Via1", stage.left, 10.9, lower=(0.21, 0.31))
    y = stage.gate_contact(top, above=False)
    # Mirror M4 (STAGE) and M3 (MIRROR), sharing the VDD diffusion
    m4 = Mos(top, "pmos", 3.9, 10.4, 1, 2)
    m3 = Mos(top, "pmos", 3.9 + 2.38, 10.4, 1, 2)
    box(top, "Metal1", stage.gate - 0.155, y - 0.155, m4.left + 0.08, y + 0.155)
    box(top, "Metal1", m4.left - 0.08, y - 0.155, m4.left + 0.08, m4.bottom)
    box(top, "Metal1", m4.left - 0.145, y - 0.155, m4.left + 0.145, y + 0.155)
    via(top, "Via1", m4.left, y, lower=(0.29, 0.31))
    box(top, "Metal2", m4.left - 0.195, y - 0.195, column[3] + 0.1, y + 0.195)
    # Diode-connect M3 and join the mirror gates
    top_y = m3.gate_contact(top, above=True)
    m4.gate_contact(top, above=True)
    box(top, "Metal1", m4.gate - 0.155, top_y - 0.155, m3.right + 0.08, top_y + 0.155)
    box(top, "Metal1", m3.right - 0.08, m3.top, m3.right + 0.08, top_y + 0.155)
    # Raise MIRROR from the pair to the mirror gates
    via(top, "Via1", gate[5], contact_y, lower=(0.29, 0.31))
    box(top, "Metal2", gate[5] - 0.2, contact_y - 0.195, gate[5] + 0.2, top_y + 0.195)
    via(top, "Via1", gate[5], top_y, lower=(0.29, 0.31))

    # VDD: raise the stage and mirror sources to the VDD bar
    vdd_y = 12.85
    for x in (stage.right, m4.right):
        via(top, "Via1", x, 10.9, lower=(0.21, 0.31))
        box(top, "Metal2", x - 0.2, 10.75, x + 0.2, vdd_y + 0.195)
        via(top, "Via1", x, vdd_y)
    box(top, "Metal1", 0.73, vdd_y - 0.15, m4.right + 0.155, vdd_y + 0.15)
    # Tie the well to VDD
    # The ntap is 1 um wide for NBL.a. One Metal1 piece covers it and the load's source column,
    # since the 0.09 um notch between them breaks M1.b.
    place(top, "ntap1", 0.9, 12.35, w="1u", l="1u")
    box(top, "Metal1", 0.73, 12.38, 1.82, 13.32)
    box(top, "Metal3", 0, vdd_y - 0.2, WIDTH, vdd_y + 0.2)
    via(top, "Via2", m4.right, vdd_y)
    label(top, "Metal3", "VDD", 5.0, vdd_y)

    # Clamp M8, 0.5u/0.5u: VSS on the left, VSIG on the right, gate on VREF
    clamp = Mos(top, "pmos", 7.0, 12.7, 0.5, 0.5)
    # Join its pSD to the load's, since the 0.2 um gap between them breaks pSD.b
    box(top, "pSD", clamp.x - 0.18, clamp.top + 0.3, clamp.x + 1.36, LOAD_Y - 0.3)
    y = clamp.gate_contact(top, above=False)
    via(top, "Via1", clamp.gate, y)
    via(top, "Via2", clamp.gate, 9.2)
    box(top, "Metal2", clamp.gate - 0.2, 9.0, clamp.gate + 0.2, y + 0.195)
    via(top, "Via1", clamp.right, clamp.y + 0.25, lower=(0.21, 0.31))
    box(top, "Metal2", clamp.right - 0.195, clamp.y + 0.105, 9.6, clamp.y + 0.395)
    # Take the clamp's drain to the VSS line over the VDD bar
    box(top, "Metal1", clamp.left - 0.08, clamp.top, clamp.left + 0.08, 13.655)
    stack(top, clamp.left, 13.5, "Metal1", "Metal3", lower=(0.29, 0.31))
    box(top, "Metal3", 0.2, 13.3, clamp.left + 0.195, 13.7)
    via(top, "Via2", 0.4, 13.5, lower=(0.4, 0.39))

    # Load M1, 0.5u/8u: VDD on the left, VSIG on the right, gate on VBP
    load = Mos(top, "pmos", 0.66, LOAD_Y, 0.5, 8)
    box(top, "Metal1", load.left - 0.08, vdd_y - 0.15, load.left + 0.08, load.top)
    via(top, "Via1", load.right, load.y + 0.25, lower=(0.21, 0.31))
    box(top, "Metal2", load.right - 0.195, load.y + 0.055, 9.6, load.y + 0.445)
    bias_y = load.gate_contact(top, above=True)
    stack(top, load.gate, bias_y, "Metal1", "Metal3")
    box(top, "Metal3", 0, bias_y - 0.2, WIDTH, bias_y + 0.2)
    label(top, "Metal3", "VBP", 7.0, bias_y)


def render(gds, png):
    """Save a small picture: the whole column, and its lower 48 um magnified four times."""
    import klayout.lay as lay
    picture = db.Layout()
    picture.read(gds)
    column = picture.cell("column")
    lower = picture.cell(picture.clip(column.cell_index(), db.DBox(0, 0, WIDTH, ARRAY_Y + 3 * PITCH)))
    sheet = picture.create_cell("sheet")
    sheet.insert(db.DCellInstArray(column.cell_index(), db.DTrans()))
    sheet.insert(db.DCellInstArray(lower.cell_index(), db.DCplxTrans(4, 0, False, 2 * WIDTH, 0)))
    # Say on the picture what made it
    note = db.DText("generated by layout/column.py", db.DTrans(db.DVector(2 * WIDTH, 4 * (ARRAY_Y + 3 * PITCH) + 6)))
    note.size = 2.5
    sheet.shapes(picture.layer(63, 0)).insert(note)
    view = lay.LayoutView()
    view.show_layout(picture, False)
    view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
    view.active_cellview().cell = sheet
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 420, 1400)
    print(f"column: wrote {png}")


if __name__ == "__main__":
    main()
