#!/usr/bin/env python3
"""Draw circuits/ramp_mirror.sp with the SG13G2 PCells into build/layout/ramp_mirror.gds."""

import os
import sys

import klayout.db as db

sys.modules["pya"] = db
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.insert(0, os.path.join(TECH, "python"))
sys.path.insert(0, os.path.join(TECH, "python/pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)

PITCH = 2.0
# half units, one letter a column between the dummies: A input, B ramp, C limiter
PATTERN = "BBBACBBBBBBCABBB"
MIRROR_DRAIN = {"A": "xin", "B": "xramp", "C": "xlim"}
CASCODE_DRAIN = {"A": "gate", "B": "IRAMP", "C": "IBLIM"}

# rows and horizontal Metal2 tracks, bottom of each
CASCODE_ROW = 7.2
MIRROR_GATE_LINE = 4.63
GAP_TRACKS = {"xin": 5.2, "xramp": 5.8, "xlim": 6.4}
IBIAS_LINE = CASCODE_ROW + 4.63
TOP_TRACKS = {"gate": 12.4, "IRAMP": 13.0, "IBLIM": 13.6}
TRACK = 0.3
RESISTOR_ROW = 15.0
BUS = (-1.96, -0.4)

LEFT_EDGE = -4.3
GATE_STRAP = 37.2
WELL_EDGE = 50.4


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ramp_mirror")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def device(self, name, x, y, rotation=0, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def via1(self, x, y):
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(METAL3, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def poly_contact(self, x, y):
        self.box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(POLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)

    def track(self, bottom, left, right):
        self.box(METAL2, left, bottom, right, bottom + TRACK)

    def pin(self, layer, name, left, bottom, right, top):
        self.box(layer, left, bottom, right, top)
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DText(name, (left + right) / 2, (bottom + top) / 2))


def mirror_column(drawing, x, branch):
    drawing.device("pmos", x, 0, w="4u", l="1u", ng="1")
    source, drain, gate = x + 0.15, x + 1.53, x + 0.84

    # source to the supply bus
    drawing.box(METAL1, source - 0.08, BUS[1], source + 0.08, 0)
    if branch is None:
        drawing.box(METAL1, drain - 0.08, BUS[1], drain + 0.08, 0)
        drawing.box(POLY, gate - 0.15, -0.37, gate + 0.15, 0)
        drawing.poly_contact(gate, -0.22)
        drawing.box(METAL1, gate - 0.13, BUS[1] - 0.05, gate + 0.13, -0.22)
        drawing.box(METAL1, drain - 0.08, 0, drain + 0.08, CASCODE_ROW)
        return

    # gate up to the shared bar and the gate line
    drawing.box(POLY, x + 0.34, 4.0, x + 1.34, 4.3)
    drawing.box(CONT, gate - 0.08, 4.37, gate + 0.08, 4.53)
    drawing.box(METAL1, gate - 0.13, 4.32, gate + 0.13, 4.92)
    drawing.box(VIA1, gate - 0.095, 4.68, gate + 0.095, 4.87)

    # drain straight up into the cascode source, tapped on its own gap track
    drawing.box(METAL1, drain - 0.08, 4.0, drain + 0.08, CASCODE_ROW)
    drawing.via1(drain, GAP_TRACKS[MIRROR_DRAIN[branch]] + TRACK / 2)


def cascode_column(drawing, x, branch):
    origin = x + 1.38
    drawing.device("pmos", origin, CASCODE_ROW, w="4u", l="0.5u", ng="1")
    source, drain, gate = origin + 0.15, origin + 1.03, origin + 0.59
    top = CASCODE_ROW + 4.0

    if branch is None:
        drawing.box(POLY, gate - 0.15, CASCODE_ROW - 0.37, gate + 0.15, CASCODE_ROW)
        drawing.poly_contact(gate, CASCODE_ROW - 0.22)
        drawing.box(METAL1, source - 0.08, CASCODE_ROW - 0.35, gate + 0.13, CASCODE_ROW - 0.09)
        drawing.box(METAL1, source - 0.08, top - 0.2, drain + 0.08, top + 0.25)
        return

    drawing.box(POLY, origin + 0.34, top, origin + 0.84, top + 0.3)
    drawing.box(CONT, gate - 0.08, top + 0.37, gate + 0.08, top + 0.53)
    drawing.box(METAL1, gate - 0.13, top + 0.32, gate + 0.13, top + 0.92)
    drawing.box(VIA1, gate - 0.095, top + 0.68, gate + 0.095, top + 0.87)

    net = CASCODE_DRAIN[branch]
    drawing.box(METAL1, drain - 0.08, top, drain + 0.08, TOP_TRACKS[net] + TRACK)
    drawing.via1(drain, TOP_TRACKS[net] + TRACK / 2)


def logic_device(drawing, name, x, width, riser_top):
    """A minimum-length switch whose gate is contacted above its left strip."""
    drawing.device(name, x, 0, w=f"{width}u", l="0.13u", ng="1")
    drawing.box(POLY, x + 0.34, width, x + 0.47, width + 0.53)
    drawing.box(POLY, x + 0.05, width + 0.23, x + 0.47, width + 0.53)
    drawing.box(CONT, x + 0.12, width + 0.30, x + 0.28, width + 0.46)
    drawing.box(METAL1, x + 0.07, width + 0.25, x + 0.33, riser_top)
    drawing.box(VIA1, x + 0.105, riser_top - 0.24, x + 0.295, riser_top - 0.05)
    return x + 0.15, x + 0.66


def draw():
    drawing = Drawing()
    box = drawing.box
    columns = [None] + list(PATTERN) + [None]

    # matched rows
    for k, branch in enumerate(columns):
        mirror_column(drawing, k * PITCH, branch)
        cascode_column(drawing, k * PITCH, branch)

    first, last = PITCH, len(PATTERN) * PITCH
    box(POLY, first + 0.34, 4.3, last + 1.34, 4.6)
    box(POLY, first + 1.72, CASCODE_ROW + 4.3, last + 2.22, CASCODE_ROW + 4.6)

    def span(names, table, offset):
        xs = [k * PITCH + offset for k, branch in enumerate(columns) if branch and table[branch] in names]
        return min(xs) - 0.145, max(xs) + 0.145

    for net, bottom in GAP_TRACKS.items():
        drawing.track(bottom, *span({net}, MIRROR_DRAIN, 1.53))

    # gate and ibias lines run on to the switches at the right
    logic_x = {"XMOG": 46.0, "XMOC": 47.6, "XMPP": 49.2, "XMPN": 51.0}
    drawing.track(MIRROR_GATE_LINE, first + 0.71, logic_x["XMOG"] + 0.74)
    drawing.track(IBIAS_LINE, LEFT_EDGE, logic_x["XMOC"] + 0.74)
    left, _ = span({"gate"}, CASCODE_DRAIN, 2.41)
    drawing.track(TOP_TRACKS["gate"], left, GATE_STRAP + 0.3)
    for net in ("IRAMP", "IBLIM"):
        _, end = span({net}, CASCODE_DRAIN, 2.41)
        drawing.track(TOP_TRACKS[net], LEFT_EDGE, end)

    # rppd, turned to run along the top, right head on the gate strap
    head = GATE_STRAP - 0.13
    drawing.device("rppd", head, RESISTOR_ROW, rotation=90, w="0.5u", l="40u", b="0")
    ends = {"gate": GATE_STRAP + 0.15, "IBIAS": head - 40.28}
    for net, x in ends.items():
        drawing.via1(x, RESISTOR_ROW + 0.25)
        box(METAL2, x - 0.145, RESISTOR_ROW - 0.55, x + 0.145, RESISTOR_ROW + 0.39)
        drawing.via2(x, RESISTOR_ROW - 0.4)
    drawing.via2(ends["gate"], MIRROR_GATE_LINE + TRACK / 2)
    drawing.via2(ends["gate"], TOP_TRACKS["gate"] + TRACK / 2)
    box(METAL3, GATE_STRAP, MIRROR_GATE_LINE, GATE_STRAP + 0.3, RESISTOR_ROW - 0.25)
    drawing.via2(ends["IBIAS"], IBIAS_LINE + TRACK / 2)
    box(METAL3, ends["IBIAS"] - 0.15, IBIAS_LINE, ends["IBIAS"] + 0.15, RESISTOR_ROW - 0.25)

    # gate capacitor on ibias, 6 um long
    cap_x = 38.4
    drawing.device("pmos", cap_x, 0, w="10u", l="6u", ng="1")
    for strip in (cap_x + 0.15, cap_x + 6.53):
        box(METAL1, strip - 0.08, BUS[1], strip + 0.08, 0)
    box(POLY, cap_x + 0.34, 10.0, cap_x + 6.34, 10.6)
    for n in range(11):
        x = cap_x + 0.6 + 0.5 * n
        box(CONT, x - 0.08, 10.37, x + 0.08, 10.53)
    box(METAL1, cap_x + 0.45, 10.32, cap_x + 6.23, 10.58)
    box(METAL1, cap_x + 3.2, 10.32, cap_x + 3.5, IBIAS_LINE + TRACK)
    drawing.via1(cap_x + 3.35, IBIAS_LINE + TRACK / 2)

    # power-down switches: gate and ibias pull-ups, the inverter driving them
    pdn_line, pd_line = 2.56, 1.56
    for name in ("XMOG", "XMOC"):
        source, drain = logic_device(drawing, "pmos", logic_x[name], 2, pdn_line + 0.29)
        box(METAL1, source - 0.08, BUS[1], source + 0.08, 0)
        line = MIRROR_GATE_LINE if name == "XMOG" else IBIAS_LINE
        box(METAL1, drain - 0.08, 2.0, drain + 0.08, line + TRACK)
        drawing.via1(drain, line + TRACK / 2)

    source, drain = logic_device(drawing, "pmos", logic_x["XMPP"], 1, pd_line + 0.29)
    box(METAL1, source - 0.08, BUS[1], source + 0.08, 0)
    box(METAL1, drain - 0.08, 1.0, drain + 0.08, pdn_line + TRACK)
    drawing.via1(drain, pdn_line + TRACK / 2)

    source, drain = logic_device(drawing, "nmos", logic_x["XMPN"], 0.5, pd_line + 0.29)
    box(METAL1, drain - 0.08, 0.5, drain + 0.08, pdn_line + TRACK)
    drawing.via1(drain, pdn_line + TRACK / 2)
    drawing.device("ptap1", 50.9, -2.0, w="1.2u", l="1u")
    box(METAL1, source - 0.08, -1.1, source + 0.08, 0)

    drawing.track(pdn_line, logic_x["XMOG"] + 0.07, drain + 0.145)
    drawing.track(pd_line, logic_x["XMPP"] + 0.07, logic_x["XMPN"] + 0.6)

    # supply bus on the well tie, one well for every pmos and the rppd
    drawing.device("ntap1", LEFT_EDGE + 0.06, BUS[0], w=f"{WELL_EDGE - 0.5 - LEFT_EDGE}u", l="1u")
    box(METAL1, LEFT_EDGE + 0.1, BUS[0] + 0.03, WELL_EDGE - 0.6, BUS[1])
    box(NWELL, LEFT_EDGE - 0.2, BUS[0] - 0.24, WELL_EDGE, RESISTOR_ROW + 1.2)

    # ports
    drawing.pin(METAL2_PIN, "IBIAS", LEFT_EDGE, IBIAS_LINE, LEFT_EDGE + 0.6, IBIAS_LINE + TRACK)
    drawing.pin(METAL2_PIN, "IRAMP", LEFT_EDGE, TOP_TRACKS["IRAMP"], LEFT_EDGE + 0.6, TOP_TRACKS["IRAMP"] + TRACK)
    drawing.pin(METAL2_PIN, "IBLIM", LEFT_EDGE, TOP_TRACKS["IBLIM"], LEFT_EDGE + 0.6, TOP_TRACKS["IBLIM"] + TRACK)
    drawing.pin(METAL2_PIN, "PD", logic_x["XMPN"] + 0.2, pd_line, logic_x["XMPN"] + 0.6, pd_line + TRACK)
    drawing.pin(METAL1_PIN, "VDDA", LEFT_EDGE + 0.2, BUS[0] + 0.1, LEFT_EDGE + 1.2, BUS[1] - 0.1)
    drawing.pin(METAL1_PIN, "VSSA", 51.1, -1.9, 51.9, -1.1)
    return drawing.layout


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ramp_mirror.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout = draw()
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(out, options)


if __name__ == "__main__":
    main()
