#!/usr/bin/env python3
"""Draw circuits/edge_core.sp on IHP SG13G2 with the kit's PCells."""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python/pycell4klayout-api/source/python"))
import pya  # noqa: E402,F401
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, POLY, CONT = (1, 0), (5, 0), (6, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
V4, M5, TV1, TM1 = (66, 0), (67, 0), (125, 0), (126, 0)
NWELL, PSD = (31, 0), (14, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}

# row section: VSSA rail at 0, NMOS tops at GAP, PMOS bottoms at GAP + 0.7, VDDA rail at HEIGHT
GAP = 4.8
PBOT = GAP + 0.7
HEIGHT = 10.9
NPAD = GAP + 0.33
PPAD = GAP + 0.64
SPACE = 0.36

layout = db.Layout()
layout.dbu = 0.001
cells = {}


def um(value):
    return round(value * 1000)


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(
        db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return cells[key]


def shapes(cell, layer):
    return sorted((s.dbox for s in cell.each_shape(layout.layer(*layer))), key=lambda b: b.left)


class Device:
    """A placed PCell with its source/drain strips and gate fingers in cell coordinates."""

    def __init__(self, parent, kind, x, w, l, ng=1, trans=None):
        name = {"n": "nmos", "p": "pmos", "hv": "nmosHV"}[kind]
        model = pcell(name, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=ng)
        active = max(shapes(model, ACTIV), key=lambda b: b.area())
        self.width = w / ng
        if kind == "p":
            y = PBOT
        elif kind == "hv":
            y = GAP - 0.31 - self.width
        else:
            y = GAP - self.width
        parent.insert(db.CellInstArray(model.cell_index(), db.Trans(um(x), um(y))))
        self.x0, self.x1 = x, x + active.right
        self.y0, self.y1 = y, y + active.top
        self.strips = [(x + b.left, x + b.right) for b in shapes(model, M1)
                       if b.bottom == 0 and abs(b.top - active.top) < 1e-6]
        self.strips = sorted(set(self.strips))
        self.fingers = sorted(set((x + b.left, x + b.right) for b in shapes(model, POLY)))

    def centre(self, index):
        return sum(self.strips[index]) / 2


def strip_to(cell, device, index, y):
    left, right = device.strips[index]
    if y < device.y0:
        box(cell, M1, left, y, right, device.y0 + 0.1)
    else:
        box(cell, M1, left, device.y1 - 0.1, right, y)


def rail(cell, device, index):
    strip_to(cell, device, index, 0.0 if device.y0 < GAP else HEIGHT)


def contact_pad(cell, x, y):
    square(cell, POLY, x, y, 0.15)
    square(cell, CONT, x, y, 0.08)
    square(cell, M1, x, y, 0.15)


def m1_pad(cell, x, y):
    square(cell, M1, x, y, 0.15)


class Block:
    """A KLayout cell with named pins (points on first-metal pads) and an extent for placement."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.pins = {}
        self.left = 0.0
        self.right = 0.0

    def extent(self, left, right):
        self.left, self.right = left, right

    def band(self):
        box(self.cell, M1, self.left - SPACE / 2, -0.15, self.right + SPACE / 2, 0.15)
        box(self.cell, M1, self.left - SPACE / 2, HEIGHT - 0.15, self.right + SPACE / 2,
            HEIGHT + 0.15)
        box(self.cell, NWELL, self.left - SPACE / 2, GAP + 0.35, self.right + SPACE / 2,
            HEIGHT + 0.8)


def inv(wn, wp, l=0.13):
    fingers = 1
    while (wn / fingers > 4.0 or wp / fingers > 5.0
           or abs(wn * 100 / fingers - round(wn * 100 / fingers)) > 1e-6
           or abs(wp * 100 / fingers - round(wp * 100 / fingers)) > 1e-6):
        fingers += 1
    block = Block(f"edge_core_inv_{wn:g}_{wp:g}_{l:g}".replace(".", "p"))
    cell = block.cell
    n = Device(cell, "n", 0.0, wn, l, fingers)
    p = Device(cell, "p", 0.0, wp, l, fingers)

    for index in range(0, fingers + 1, 2):
        rail(cell, n, index)
        rail(cell, p, index)
    odd = list(range(1, fingers + 1, 2))
    for index in odd:
        strip_to(cell, n, index, GAP + 0.4)
        strip_to(cell, p, index, GAP + 0.24)
    box(cell, M1, n.strips[odd[0]][0], GAP + 0.24, n.strips[odd[-1]][1], GAP + 0.4)

    for left, right in n.fingers:
        box(cell, POLY, left, GAP, right, PBOT)
    box(cell, POLY, 0.0, GAP + 0.18, n.fingers[-1][1], GAP + 0.31)
    box(cell, POLY, 0.0, GAP + 0.18, n.fingers[0][0], GAP + 0.48)
    contact_pad(cell, n.centre(0), NPAD)
    m1_pad(cell, n.centre(1), NPAD)

    block.pins = {"a": (n.centre(0), NPAD), "y": (n.centre(1), NPAD)}
    block.extent(0.0, n.x1)
    block.band()
    return block


def gate2(kind, wn, wp):
    """nand2 or nor2: two fingers each side, shared gates, output jog in the gap."""
    block = Block(f"edge_core_{kind}_{wn:g}_{wp:g}".replace(".", "p"))
    cell = block.cell
    n = Device(cell, "n", 0.0, 2 * wn, 0.13, 2)
    p = Device(cell, "p", 0.0, 2 * wp, 0.13, 2)
    if kind == "nand2":
        rail(cell, n, 2)
        rail(cell, p, 0)
        rail(cell, p, 2)
        strip_to(cell, n, 0, GAP + 0.4)
        strip_to(cell, p, 1, GAP + 0.24)
        names = ("a", "b")
    else:
        rail(cell, n, 0)
        rail(cell, n, 2)
        rail(cell, p, 2)
        strip_to(cell, p, 0, GAP + 0.24)
        strip_to(cell, n, 1, GAP + 0.4)
        names = ("b", "a")
    box(cell, M1, n.strips[0][0], GAP + 0.24, n.strips[1][1], GAP + 0.4)

    for left, right in n.fingers:
        box(cell, POLY, left, GAP, right, PBOT)
    first, second = n.fingers
    box(cell, POLY, -0.31, GAP + 0.18, first[1], GAP + 0.31)
    contact_pad(cell, -0.31, NPAD)
    box(cell, POLY, second[1], GAP + 0.18, n.centre(2) + 0.15, GAP + 0.48)
    contact_pad(cell, n.centre(2), NPAD)
    m1_pad(cell, n.centre(1), NPAD)

    block.pins = {names[0]: (-0.31, NPAD), names[1]: (n.centre(2), NPAD), "y": (n.centre(1), NPAD)}
    block.extent(-0.46, n.x1)
    block.band()
    return block


def tg(wn, wp):
    """Transmission gate: a and b run through the gap, NMOS gate pad left, PMOS gate pad right."""
    block = Block(f"edge_core_tg_{wn:g}_{wp:g}".replace(".", "p"))
    cell = block.cell
    n = Device(cell, "n", 0.0, wn, 0.13)
    p = Device(cell, "p", 0.0, wp, 0.13)
    for index in (0, 1):
        box(cell, M1, n.strips[index][0], n.y1 - 0.1, n.strips[index][1], p.y0 + 0.1)
        m1_pad(cell, n.centre(index), NPAD)

    (left, right), = n.fingers
    box(cell, POLY, left, GAP, right, GAP + 0.31)
    box(cell, POLY, -0.37, GAP + 0.18, right, GAP + 0.31)
    contact_pad(cell, -0.37, NPAD)
    box(cell, POLY, left, GAP + 0.49, right, PBOT)
    box(cell, POLY, left, GAP + 0.49, 1.18, GAP + 0.62)
    contact_pad(cell, 1.18, PPAD)

    block.pins = {"gn": (-0.37, NPAD), "a": (n.centre(0), NPAD), "b": (n.centre(1), NPAD),
                  "gp": (1.18, PPAD)}
    block.extent(-0.52, 1.33)
    block.band()
    return block


def nstack(wn):
    """Two series NMOS from x down to VSSA, with x taken up into the empty PMOS row."""
    block = Block(f"edge_core_nstack_{wn:g}".replace(".", "p"))
    cell = block.cell
    n = Device(cell, "n", 0.0, 2 * wn, 0.13, 2)
    rail(cell, n, 2)
    box(cell, M1, n.strips[1][0], n.y0 - 0.2, n.strips[1][1], n.y1)
    strip_to(cell, n, 0, GAP + 1.3)
    m1_pad(cell, n.centre(0), GAP + 1.15)

    first, second = n.fingers
    box(cell, POLY, first[0], GAP, first[1], GAP + 0.31)
    box(cell, POLY, -0.31, GAP + 0.18, first[1], GAP + 0.31)
    contact_pad(cell, -0.31, NPAD)
    box(cell, POLY, second[0], GAP, second[1], GAP + 0.48)
    box(cell, POLY, second[1], GAP + 0.18, n.centre(2) + 0.15, GAP + 0.48)
    contact_pad(cell, n.centre(2), NPAD)

    block.pins = {"g0": (-0.31, NPAD), "g1": (n.centre(2), NPAD), "x": (n.centre(0), GAP + 1.15)}
    block.extent(-0.46, n.x1)
    block.band()
    return block


def pdev(wp, l):
    """One PMOS from VDDA, drain leaves downwards into the empty NMOS row."""
    block = Block(f"edge_core_pdev_{wp:g}_{l:g}".replace(".", "p"))
    cell = block.cell
    p = Device(cell, "p", 0.0, wp, l)
    rail(cell, p, 1)
    strip_to(cell, p, 0, GAP - 0.6)
    m1_pad(cell, p.centre(0), GAP - 0.45)

    (left, right), = p.fingers
    box(cell, POLY, left, GAP + 0.18, right, PBOT)
    box(cell, POLY, right, GAP + 0.18, p.centre(1) + 0.15, GAP + 0.48)
    contact_pad(cell, p.centre(1), NPAD)

    block.pins = {"x": (p.centre(0), GAP - 0.45), "g": (p.centre(1), NPAD)}
    block.extent(0.0, p.x1)
    block.band()
    return block


def ndev(wn):
    """One NMOS to VSSA, drain leaves upwards into the empty PMOS row."""
    block = Block(f"edge_core_ndev_{wn:g}".replace(".", "p"))
    cell = block.cell
    n = Device(cell, "n", 0.0, wn, 0.13)
    rail(cell, n, 1)
    strip_to(cell, n, 0, GAP + 1.3)
    m1_pad(cell, n.centre(0), GAP + 1.15)

    (left, right), = n.fingers
    box(cell, POLY, left, GAP, right, GAP + 0.48)
    box(cell, POLY, right, GAP + 0.18, n.centre(1) + 0.15, GAP + 0.48)
    contact_pad(cell, n.centre(1), NPAD)

    block.pins = {"x": (n.centre(0), GAP + 1.15), "g": (n.centre(1), NPAD)}
    block.extent(0.0, n.x1)
    block.band()
    return block


def resistor(w, l):
    """rppd lying along the row in the empty NMOS half, one pin at each head."""
    block = Block(f"edge_core_rppd_{w:g}_{l:g}".replace(".", "p"))
    cell = block.cell
    model = pcell("rppd", w=f"{w:g}u", l=f"{l:g}u", b="0")
    turn = db.DTrans(db.DTrans.R270, db.DVector(0.0, 2.25))
    cell.insert(db.CellInstArray(model.cell_index(), db.Trans(db.Trans.R270, 0, um(2.25))))
    heads = sorted((b.transformed(turn) for b in shapes(model, M1)), key=lambda b: b.left)
    block.pins = {"a": (heads[0].center().x, heads[0].center().y),
                  "b": (heads[-1].center().x, heads[-1].center().y)}
    block.extent(heads[0].left - 0.2, heads[-1].right + 0.2)
    block.band()
    return block


def mim(w, l):
    """cap_cmim with its plate on VSSA and its top plate brought down to Metal4 at the rail height."""
    block = Block(f"edge_core_cmim_{w:g}_{l:g}".replace(".", "p"))
    cell = block.cell
    model = pcell("cmim", w=f"{w:g}u", l=f"{l:g}u")
    cell.insert(db.CellInstArray(model.cell_index(), db.Trans(0, um(0.45))))
    plate = shapes(model, M5)[0]
    right = plate.right

    # plate down to the VSSA rail
    for layer, x0, y0, x1, y1 in ((M2, -0.43, -0.28, -0.17, 0.28), (M3, -0.4, -0.4, -0.2, 0.4),
                                  (M4, -0.7, -0.1, 0.1, 0.1)):
        box(cell, layer, x0, y0, x1, y1)
    for via in (V1, V2, V3, V4):
        square(cell, via, -0.3, 0.0, 0.095)

    # top plate over to a Metal5 island beside the plate
    island = right + 0.3
    box(cell, M5, island, -0.15, island + 0.62, 0.9)
    box(cell, TV1, island + 0.1, 0.34, island + 0.52, 0.76)
    box(cell, TM1, 0.12, -0.1, island + 0.94, 0.45 + l + 0.33)
    square(cell, V4, island + 0.31, 0.0, 0.095)

    block.pins = {"top": (island + 0.31, 0.0)}
    block.extent(-0.75, island + 0.94)
    block.band()
    return block


def tap():
    block = Block("edge_core_tap")
    cell = block.cell
    sub = pcell("ptap1", w="0.78u", l="0.78u")
    well = pcell("ntap1", w="1u", l="1u")
    cell.insert(db.CellInstArray(sub.cell_index(), db.Trans(um(0.91), um(-0.39))))
    cell.insert(db.CellInstArray(well.cell_index(), db.Trans(um(0.8), um(HEIGHT - 0.5))))
    block.extent(0.0, 2.6)
    block.band()
    return block


# wiring

def place(parent, block, x):
    parent.cell.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(um(x), 0)))
    return {name: (x + px, py) for name, (px, py) in block.pins.items()}


def drop(cell, pin, track, track_layer):
    """Via stack from a first-metal pin up to a third-metal column that ends on a track."""
    x, y = pin
    square(cell, V1, x, y, 0.095)
    box(cell, M2, x - 0.13, y - 0.28, x + 0.13, y + 0.28)
    square(cell, V2, x, y, 0.095)
    low, high = min(y, track) - 0.2, max(y, track) + 0.2
    if high - low < 0.8:
        high = low + 0.8
    box(cell, M3, x - 0.1, low, x + 0.1, high)
    square(cell, V2 if track_layer == M2 else V3, x, track, 0.095)


def wire(cell, pins, track, layer, reach=()):
    """One net: a column at every pin and one horizontal track (M2 inside a block, M4 on top).

    reach lists points that already lie on the track's layer at its height."""
    for pin in pins:
        drop(cell, pin, track, layer)
    xs = [x for x, _ in pins] + [x for x, _ in reach]
    left = min(xs) - 0.2
    right = max(xs) + 0.2
    if right - left < 0.8:
        right = left + 0.8
    box(cell, layer, left, track - 0.1, right, track + 0.1)


def jumper(cell, a, b):
    """First-metal link between two pads at the same height in neighbouring cells."""
    assert abs(a[1] - b[1]) < 1e-6
    box(cell, M1, min(a[0], b[0]), a[1] - 0.15, max(a[0], b[0]), a[1] + 0.15)


def row(parent, blocks, x=0.0):
    """Place blocks left to right and return their pins and the next free x."""
    placed = []
    for block in blocks:
        x -= block.left
        placed.append(place(parent, block, x))
        x += block.right + SPACE
    return placed, x


# cells of the schematic

def latch():
    block = Block("edge_core_latch")
    (t1, nr, iq, t2), end = row(block, [tg(1.5, 3), gate2("nand2", 2, 2), inv(2, 3),
                                        tg(0.5, 0.5)])
    cell = block.cell
    # clock pair below the pins, where its columns are shortest
    wire(cell, [t1["gn"], t2["gp"]], 4.4, M2)
    wire(cell, [nr["y"], iq["a"]], 3.95, M2)
    wire(cell, [t1["gp"], t2["gn"]], 3.5, M2)
    wire(cell, [t1["b"], nr["a"], t2["b"]], 6.9, M2)
    wire(cell, [iq["y"], t2["a"]], 7.35, M2)
    block.pins = {"d": t1["a"], "ck": t1["gn"], "ckb": t1["gp"], "rn": nr["b"], "q": iq["y"]}
    block.extent(0.0, end - SPACE)
    return block


def dff(one):
    block = Block("edge_core_dff")
    (master, slave), end = row(block, [one, one])
    cell = block.cell
    wire(cell, [master["ckb"], slave["ck"]], 3.05, M2)
    wire(cell, [master["rn"], slave["rn"]], 2.6, M2)
    wire(cell, [master["ck"], slave["ckb"]], 2.15, M2)
    wire(cell, [master["q"], slave["d"]], 7.8, M2)
    block.pins = {"d": master["d"], "ck": slave["ck"], "ckb": slave["ckb"], "rn": master["rn"],
                  "q": slave["q"]}
    block.extent(0.0, end - SPACE)
    return block


def det():
    block = Block("edge_core_det")
    blocks = [nstack(1.0), nstack(0.5), pdev(0.5, 0.13), pdev(0.3, 0.5), inv(1.0, 2.0)]
    (fire, hold, pre, keep, out), end = row(block, blocks)
    cell = block.cell
    # out runs below the pins, away from x. On neighbouring tracks the two coupled 2.4 fF
    # across the output inverter, and out then settled slowly after a short pulse.
    wire(cell, [fire["x"], hold["x"], pre["x"], keep["x"], out["a"]], 6.9, M2)
    wire(cell, [hold["g1"], pre["g"]], 7.35, M2)
    wire(cell, [hold["g0"], keep["g"], out["y"]], 3.5, M2)
    block.pins = {"in": fire["g0"], "en": fire["g1"], "rn": hold["g1"], "out": out["y"]}
    block.extent(0.0, end - SPACE)
    return block


def switches():
    """XMD1 XM1 XM2 XMD2 mirrored about the centre, the reset switches, the INN copy and the dump resistor."""
    block = Block("edge_core_switches")
    cell = block.cell
    dump1 = Device(cell, "p", 0.0, 3.0, 0.13)
    pass1 = Device(cell, "p", 1.41, 10.0, 0.13, 2)
    pass2 = Device(cell, "p", 3.33, 4.0, 0.13, 2)
    dump2 = Device(cell, "p", 5.25, 3.0, 0.13)
    box(cell, PSD, -0.18, PBOT - 0.3, dump2.x1 + 0.18, pass1.y1 + 0.3)

    # mid reset, a thin NMOS like an inverter half
    reset_mid = Device(cell, "n", 6.7, 0.5, 0.13)
    rail(cell, reset_mid, 1)
    strip_to(cell, reset_mid, 0, GAP + 0.48)
    m1_pad(cell, reset_mid.centre(0), NPAD)
    (left, right), = reset_mid.fingers
    box(cell, POLY, left, GAP, right, GAP + 0.48)
    box(cell, POLY, right, GAP + 0.18, reset_mid.centre(1) + 0.15, GAP + 0.48)
    contact_pad(cell, reset_mid.centre(1), NPAD)

    # TOP and INN reset in thick oxide, mirrored about the gap between them, gate contacts kept
    # inside the PCell's oxide marker
    reset_top = Device(cell, "hv", 8.4, 4.0, 0.45)
    reset_inn = Device(cell, "hv", 10.0, 4.0, 0.45)
    gate_pins = []
    for device, drain, source in ((reset_top, 0, 1), (reset_inn, 1, 0)):
        rail(cell, device, source)
        strip_to(cell, device, drain, GAP + 0.9)
        m1_pad(cell, device.centre(drain), GAP + 0.75)
        (left, right), = device.fingers
        x = (left + right) / 2
        box(cell, POLY, left, device.y1, right, GAP + 0.06)
        square(cell, CONT, x, GAP - 0.09, 0.08)
        box(cell, M1, x - 0.15, GAP - 0.24, x + 0.15, GAP + 0.06)
        gate_pins.append((x, GAP - 0.09))
    axis = (reset_top.centre(0) + reset_inn.centre(1)) / 2

    def mirror(x):
        return 2 * axis - x

    # off copy of XM2, its middle strip on INN where XM2 has TOP, the outer strips on VSSA
    pass_inn = Device(cell, "p", mirror(pass2.x1), 4.0, 0.13, 2)

    # strip buses over the PMOS, one height per net. INN and its VSSA neighbour are the
    # mirror images of TOP and mid.
    buses = {"iramp": 9.9, "dump": 9.2, "mid": 8.5, "top": 7.8, "inn": 7.8, "shield": 8.5}
    taps = {"iramp": [(dump1, 0), (pass1, 0), (pass1, 2), (dump2, 1)],
            "dump": [(dump1, 1), (dump2, 0)],
            "mid": [(pass1, 1), (pass2, 0), (pass2, 2)],
            "top": [(pass2, 1)],
            "inn": [(pass_inn, 1)],
            "shield": [(pass_inn, 0), (pass_inn, 2)]}
    for net, strips in taps.items():
        y = buses[net]
        for device, index in strips:
            left, right = device.strips[index]
            if y + 0.2 > device.y1:
                box(cell, M1, left, device.y1 - 0.1, right, y + 0.2)
            box(cell, M1, left - 0.05, y - 0.15, right + 0.05, y + 0.15)
            square(cell, V1, (left + right) / 2, y, 0.095)

    # gates: fingers run down to pads under each device
    gates = {}
    for name, device in (("g1b", dump1), ("g1", pass1), ("g2", pass2), ("g2b", dump2),
                         ("vdda", pass_inn)):
        for left, right in device.fingers:
            box(cell, POLY, left, GAP + 0.18, right, PBOT)
        if len(device.fingers) == 1:
            (left, right), = device.fingers
            x = (left + right) / 2
        else:
            box(cell, POLY, device.fingers[0][0], GAP + 0.18, device.fingers[1][1], GAP + 0.48)
            x = device.centre(1)
        contact_pad(cell, x, NPAD)
        gates[name] = (x, NPAD)

    # gate of the INN copy to VDDA beside its last strip
    x, y = gates.pop("vdda")
    riser = pass_inn.x1 + 0.3
    box(cell, M1, x, y - 0.15, riser + 0.2, y + 0.15)
    box(cell, M1, riser, y - 0.15, riser + 0.2, HEIGHT)

    # dump resistor lying along the row, right head to the dump bus, left head to VSSA
    resistor = pcell("rppd", w="1u", l="6u", b="0")
    origin = db.DVector(12.45, 2.5)
    cell.insert(db.CellInstArray(resistor.cell_index(),
                                 db.Trans(db.Trans.R270, um(origin.x), um(origin.y))))
    heads = sorted((b.transformed(db.DTrans(db.DTrans.R270, origin))
                    for b in shapes(resistor, M1)), key=lambda b: b.left)
    ground, far = heads[0], heads[-1]
    box(cell, M1, ground.left, 0.0, ground.right, ground.top)
    dump_pin = (far.center().x, far.center().y)

    pins = {"dump": [dump_pin], "mid": [(reset_mid.centre(0), NPAD)],
            "top": [(reset_top.centre(0), GAP + 0.75)],
            "inn": [(reset_inn.centre(1), GAP + 0.75)],
            "shield": [(mirror(reset_mid.centre(0)), 0.0)]}
    for net, points in pins.items():
        for point in points:
            drop(cell, point, buses[net], M2)
    for net, y in buses.items():
        xs = [sum(d.strips[i]) / 2 for d, i in taps[net]] + [p[0] for p in pins.get(net, [])]
        box(cell, M2, min(xs) - 0.3, y - 0.13, max(xs) + 0.3, y + 0.13)

    block.pins = dict(gates, rsw=(reset_mid.centre(1), NPAD), rsw_top=gate_pins[0],
                      rsw_inn=gate_pins[1])
    block.labels = {"IRAMP": (dump1.centre(0), buses["iramp"]),
                    "TOP": (pass2.centre(1), buses["top"]),
                    "INN": (pass_inn.centre(1), buses["inn"])}
    block.extent(0.0, far.right + 0.2)
    block.band()
    return block


# top cell

def edge_core(out):
    top = Block("edge_core")
    one_latch = latch()
    one_dff = dff(one_latch)
    one_det = det()
    one_tap = tap()
    small = inv(0.5, 1.0)
    chain = inv(0.5, 1.0, 0.2)

    order = [
        ("TAP0", one_tap),
        ("XIAR1", small), ("XIAR2", small),
        ("XNRS", gate2("nor2", 0.5, 2.0)), ("XIRS", inv(1.0, 2.0)),
        ("TAP1", one_tap), ("XSYA", one_dff), ("TAP2", one_tap), ("XSYB", one_dff),
        ("TAP3", one_tap), ("XRTM", one_latch), ("XRTS", one_latch), ("TAP4", one_tap),
        ("XICK2", inv(3, 6)), ("XICK1", inv(2, 4)), ("XICK3", inv(2, 4)),
        ("XICK4", inv(3, 6)),
        ("XISQ1", small), ("XISQ2", inv(1.0, 2.0)), ("XDT1", one_det),
        ("XNG1", gate2("nand2", 2.0, 2.0)), ("XIA3", small), ("XNA", gate2("nand2", 1.0, 1.0)),
        ("XIG1", inv(1.0, 2.0)),
        ("XIE1", small), ("XOE1", inv(1.0, 2.0)), ("TAP5", one_tap),
    ] + [(f"XEN{k}", chain) for k in range(1, 9)] + [
        ("TAP6", one_tap),
    ] + narrower() + [
        ("XDT2", one_det), ("TAP7", one_tap),
        ("XIE2", small), ("XOE2", inv(1.0, 2.0)),
        ("XIG2", inv(0.75, 1.5)), ("XJG2", inv(1.5, 3.5)), ("XKG2", inv(3.5, 8.0)),
        ("XDG2", inv(8.0, 18.0)), ("XIH2", inv(1.0, 2.0)), ("XIE3", small), ("TAP8", one_tap),
        ("SW", switches()), ("TAP9", one_tap),
    ]
    placed, _ = row(top, [block for _, block in order])
    pin = {name: pins for (name, _), pins in zip(order, placed)}

    cell = top.cell
    for a, b in JUMPERS:
        jumper(cell, pin[a[0]][a[1]], pin[b[0]][b[1]])
    for net, track, members in NETS:
        points = [pin[name][port] for name, port in members]
        track = 0.3 + 0.45 * track
        wire(cell, points, track, M4)
        if net in PORTS:
            x = min(p[0] for p in points)
            label(cell, M4, net, x - 0.2, track - 0.1, x + 0.6, track + 0.1)
    points = [pin[name][port] for name, port in RC_NET]
    wire(cell, points, 0.0, M4, reach=[pin["XCW"]["top"]])

    switch_x = placed[-2]["g1b"][0] - order[-2][1].pins["g1b"][0]
    for name, (x, y) in order[-2][1].labels.items():
        label(cell, M2, name, switch_x + x - 0.3, y - 0.13, switch_x + x + 0.3, y + 0.13)
    label(cell, M1, "VSSA", 0.0, -0.15, 2.0, 0.15)
    label(cell, M1, "VDDA", 0.0, HEIGHT - 0.15, 2.0, HEIGHT + 0.15)

    layout.write(out)
    return pin


def label(cell, layer, text, x0, y0, x1, y1):
    box(cell, PIN[layer], x0, y0, x1, y1)
    cell.shapes(layout.layer(*PIN[layer])).insert(
        db.Text(text, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2))))


def narrower():
    slow = inv(0.5, 1.0, 0.2)
    return [("XDL1", slow), ("XDL2", slow), ("XPS1", inv(2.0, 2.0)), ("XMWP", pdev(4.0, 0.13)),
            ("XCW", mim(1.5, 1.5)), ("XRW", resistor(0.5, 8.0)), ("XMWN", ndev(1.0)),
            ("XPW1", inv(2.0, 4.0)), ("XPS2", inv(1.0, 2.0)), ("XNP", gate2("nand2", 1.5, 2.0)),
            ("XIP", inv(1.0, 2.0))]


# first-metal links between neighbouring cells
JUMPERS = [
    (("XISQ1", "y"), ("XISQ2", "a")),
    (("XICK1", "y"), ("XICK3", "a")),
    (("XICK3", "y"), ("XICK4", "a")),
    (("XIAR1", "y"), ("XIAR2", "a")),
    (("XIE1", "y"), ("XOE1", "a")),
    (("XIA3", "y"), ("XNA", "a")),
    (("XIE2", "y"), ("XOE2", "a")),
    (("XIG2", "y"), ("XJG2", "a")),
    (("XJG2", "y"), ("XKG2", "a")),
    (("XKG2", "y"), ("XDG2", "a")),
    (("XDL1", "y"), ("XDL2", "a")),
    (("XDL2", "y"), ("XPS1", "a")),
    (("XPS2", "y"), ("XNP", "a")),
] + [((f"XEN{k}", "y"), (f"XEN{k + 1}", "a")) for k in range(1, 8)]

PORTS = {"SQ", "ARM", "RST", "PD", "EDGE1", "EDGE2"}

# net, fourth-metal track index, members. A net that switches with the carrier has empty
# tracks on both sides wherever it runs, and nets share a track only where they do not overlap.
NETS = [
    ("SQ", 9, [("XICK1", "a"), ("XISQ1", "a")]),
    ("g2b", 0, [("XIH2", "y"), ("SW", "g2b")]),
    ("cka", 0, [("XICK1", "y"), ("XICK2", "a")]),
    ("ckb", 12, [("XICK4", "y"), ("XSYA", "ckb"), ("XSYB", "ckb"),
                ("XRTM", "ckb"), ("XRTS", "ck")]),
    ("sqi", 2, [("XISQ2", "y"), ("XDT1", "in"), ("XDL1", "a")]),
    ("rw", 2, [("XMWP", "x"), ("XRW", "a")]),
    ("pw1", 2, [("XPW1", "y"), ("XNP", "b")]),
    ("pulse", 2, [("XIP", "y"), ("XDT2", "in")]),
    ("out2", 2, [("XDT2", "out"), ("XIE2", "a"), ("XIG2", "a")]),
    ("ck", 10, [("XICK2", "y"), ("XSYA", "ck"), ("XSYB", "ck"), ("XRTM", "ck"), ("XRTS", "ckb")]),
    ("out1", 4, [("XDT1", "out"), ("XNG1", "a"), ("XIE1", "a"), ("XEN1", "a")]),
    ("ps1", 4, [("XPS1", "y"), ("XPS2", "a"), ("XMWP", "g"), ("XMWN", "g")]),
    ("pulseb", 4, [("XNP", "y"), ("XIP", "a")]),
    ("g2", 4, [("XDG2", "y"), ("XIH2", "a"), ("XIE3", "a"), ("SW", "g2")]),
    ("rn", 6, [("XNRS", "y"), ("XIRS", "a"), ("XSYA", "rn"), ("XSYB", "rn"), ("XRTM", "rn"),
               ("XRTS", "rn"), ("XDT1", "rn"), ("XDT2", "rn")]),
    ("rsw", 7, [("XIRS", "y"), ("SW", "rsw"), ("SW", "rsw_top"), ("SW", "rsw_inn")]),
    ("armi", 8, [("XIAR2", "y"), ("XSYA", "d"), ("XIA3", "a")]),
    ("g2n", 13, [("XIE3", "y"), ("XNA", "b")]),
    ("armeff", 14, [("XNA", "y"), ("XNG1", "b")]),
    ("ARM", 9, [("XIAR1", "a")]),
    ("PD", 9, [("XNRS", "b")]),
    ("RST", 9, [("XNRS", "a")]),
    ("sync1", 14, [("XSYA", "q"), ("XSYB", "d")]),
    ("sync2", 14, [("XSYB", "q"), ("XRTM", "d")]),
    ("retm", 14, [("XRTM", "q"), ("XRTS", "d")]),
    ("en1", 14, [("XRTS", "q"), ("XDT1", "en")]),
    ("EDGE2", 9, [("XOE2", "y")]),
    ("g1", 10, [("XNG1", "y"), ("XIG1", "a"), ("SW", "g1")]),
    ("EDGE1", 11, [("XOE1", "y")]),
    ("g1b", 12, [("XIG1", "y"), ("SW", "g1b")]),
    ("en2", 14, [("XEN8", "y"), ("XDT2", "en")]),
]

# the narrower's RC node runs at the rail height, where the capacitor's top plate lands
RC_NET = [("XRW", "b"), ("XMWN", "x"), ("XPW1", "a")]


if __name__ == "__main__":
    edge_core(sys.argv[1] if len(sys.argv) > 1 else "build/layout/edge_core.gds")
