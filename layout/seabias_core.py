# ----------------------------------------------------------------------------
# seabias_core.py  drawing functions and floorplans of the analog blocks
# ----------------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers, GDS layer and datatype
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "poly_res": (66, 13),
    "licon":    (66, 44),
    "npc":      (95, 20),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "lvtn":     (125, 44),
    "rpm":      (86, 20),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
}

PINS = {
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# ----------------------------------------------------------------------------
# Rules, um
# ----------------------------------------------------------------------------

GRID           = 0.005

CONTACT        = 0.17     # licon.1, mcon ct.1
CONTACT_SPACE  = 0.17     # licon.2
DIFF_CONTACT   = 0.06     # licon.5c, diffusion around a contact
GATE_CONTACT   = 0.06     # licon.11 is 0.055, rounded to the grid of stripes
STRIPE         = CONTACT + 2 * GATE_CONTACT    # source or drain stripe, 0.29
POLY_ENDCAP    = 0.13     # poly.8
POLY_SPACE     = 0.21     # poly.2
HEAD_GAP       = 0.235    # licon.9 + psdm.5a, poly contact to diffusion; licon.14 is 0.19 for nfet
HEAD_POLY_END  = 0.08     # licon.8a
HEAD_POLY_SIDE = 0.10     # licon.8 is 0.05; 0.10 keeps NPC of two heads apart
NPC_ENCLOSURE  = 0.10     # npc.5
LI_END         = 0.08     # li.5
MCON_SPACE     = 0.19     # ct.2
MET1_MCON      = 0.06     # ct.4 in one direction, 0.03 around
MET1_STRIPE    = 0.26     # via.4a, 0.15 cut with 0.055 on each side
IMPLANT        = 0.125    # nsd.5a, psd.5a around diffusion and tap
NWELL_PDIFF    = 0.18     # diff/tap.8
NWELL_NTAP     = 0.18     # diff/tap.10
LVTN_GATE      = 0.18     # lvtn.4b
TAP_WIDTH      = 0.41     # licon.7, 0.12 of tap around a contact
TAP_CONTACT    = 0.12     # licon.7

BUS_WIDTH      = 0.30     # met2, via.4a around a via1 cut
BUS_PITCH      = 0.50     # met2.2 spacing 0.14

RES_CONTACT_W  = 0.19     # licon.1b, precision resistor contact slot
RES_CONTACT_L  = 2.00     # licon.1c
RES_SLOT_SIDE  = 0.08     # border of the slots in the head
RES_SLOT_SPACE = 0.52     # slot spacing across the head
RES_PSDM       = 0.11     # psdm around the resistor poly
RES_NPC        = 0.095    # npc around the resistor poly
RES_RPM        = 0.20     # rpm.3
RPM_WIDTH      = 1.27     # rpm.1a
RES_GAP        = 0.50     # poly.2 is 0.21 between precision resistors


# Cut, its spacing, enclosure all round by the lower and the upper metal, and
# enclosure in one direction
VIAS = {
    "li1":  ("mcon", 0.17, 0.19, 0.0,   0.03,  0.06),    # ct.1 ct.2 ct.4
    "met1": ("via",  0.15, 0.17, 0.055, 0.055, 0.085),   # via.1a via.2 via.4a via.5a met2.4 met2.5
    "met2": ("via2", 0.20, 0.20, 0.04,  0.065, 0.085),   # via2.1a via2.2 via2.4 via2.4a met3.4
    "met3": ("via3", 0.20, 0.20, 0.06,  0.065, 0.09),    # via3.1 via3.2 via3.4 via3.5 met4.3
}
STACK = ["li1", "met1", "met2", "met3", "met4"]

DEVICES = {
    "nfet_01v8":     {"implant": "nsdm", "nwell": False, "lvtn": False},
    "pfet_01v8":     {"implant": "psdm", "nwell": True,  "lvtn": False},
    "pfet_01v8_lvt": {"implant": "psdm", "nwell": True,  "lvtn": True},
}

# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(index).insert(box)
    return box


def cuts(cell, layer, x1, y1, x2, y2, size, space, margin_x, margin_y=None):
    """Fill a box with square cuts, centred, kept margin_x and margin_y inside; returns their bounding box."""
    margin_y = margin_x if margin_y is None else margin_y
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    count_x = int((x2 - x1 - 2 * margin_x + space) / pitch + 1e-6)
    count_y = int((y2 - y1 - 2 * margin_y + space) / pitch + 1e-6)
    if count_x < 1 or count_y < 1:
        raise ValueError(f"no room for {layer} in ({x1:.3f}, {y1:.3f}, {x2:.3f}, {y2:.3f})")
    start_x = snap((x1 + x2 - count_x * pitch + space) / 2)
    start_y = snap((y1 + y2 - count_y * pitch + space) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * pitch
            y = start_y + j * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return db.DBox(start_x, start_y, start_x + count_x * pitch - space, start_y + count_y * pitch - space)


def via1(cell, x1, y1, x2, y2):
    cut, size, space, lower, upper, one_way = VIAS["met1"]
    cuts(cell, cut, x1, y1, x2, y2, size, space, max(lower, upper))


def via_stack(cell, bottom, top, x1, y1, x2, y2, pad=0.0):
    """Every metal from bottom to top over one box, with the cuts between.

    The top metal grows around its cuts and to a square of at least pad, so
    that a stack can land on a bus no wider than the bus rules need.
    """
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    top_box = db.DBox(x1, y1, x2, y2)
    for layer in levels[:-1]:
        rect(cell, layer, x1, y1, x2, y2)
    for k, layer in enumerate(levels[:-1]):
        cut, size, space, lower, upper, one_way = VIAS[layer]
        around = lower if k == len(levels) - 2 else max(lower, upper)
        if x2 - x1 >= y2 - y1:
            array = cuts(cell, cut, x1, y1, x2, y2, size, space, max(around, one_way), around)
        else:
            array = cuts(cell, cut, x1, y1, x2, y2, size, space, around, max(around, one_way))
        if k == len(levels) - 2:
            top_box += array.enlarged(upper, upper)
    centre = top_box.center()
    top_box += db.DBox(centre.x - pad / 2, centre.y - pad / 2, centre.x + pad / 2, centre.y + pad / 2)
    return rect(cell, top, top_box.left, top_box.bottom, top_box.right, top_box.top)


def label(cell, name, x1, y1, x2, y2, layer="met3", metal=True):
    """A port: metal, its pin shape and the name on the pin layer."""
    box = rect(cell, layer, x1, y1, x2, y2) if metal else db.DBox(x1, y1, x2, y2)
    pin = cell.layout().layer(*PINS[layer])
    cell.shapes(pin).insert(box)
    cell.shapes(pin).insert(db.DText(name, db.DTrans(db.DVector(snap(box.center().x), snap(box.center().y)))))


def port(cell, name, x1, y1, x2, y2, bottom="met2", pad=0.6):
    """A labelled met3 pad over a box of the bottom metal, such as the end of a bus."""
    box = via_stack(cell, bottom, "met3", x1, y1, x2, y2, pad)
    label(cell, name, box.left, box.bottom, box.right, box.top, metal=False)


def bus_port(cell, name, bus, x, pad=0.6):
    """Run a met2 bus on to x and put its port there."""
    rect(cell, "met2", min(bus.left, x), bus.bottom, max(bus.right, x), bus.top)
    port(cell, name, x - pad / 2, bus.bottom, x + pad / 2, bus.top, pad=pad)

# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------


def tap_strip(cell, kind, x1, y1, x2, y2):
    """A contacted p-tap (kind "p", substrate) or n-tap (kind "n", with its n-well), up to met1."""
    rect(cell, "tap", x1, y1, x2, y2)
    cuts(cell, "licon", x1, y1, x2, y2, CONTACT, CONTACT_SPACE, TAP_CONTACT)
    rect(cell, "li1", x1, y1, x2, y2)
    cuts(cell, "mcon", x1, y1, x2, y2, CONTACT, MCON_SPACE, MET1_MCON)
    rect(cell, "met1", x1, y1, x2, y2)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    if kind == "n":
        rect(cell, "nwell", x1 - NWELL_NTAP, y1 - NWELL_NTAP, x2 + NWELL_NTAP, y2 + NWELL_NTAP)


def tap_ring(cell, kind, x1, y1, x2, y2, width=TAP_WIDTH):
    """Four tap strips inside the outer box; the sides stop short of the corners."""
    tap_strip(cell, kind, x1, y1, x2, y1 + width)
    tap_strip(cell, kind, x1, y2 - width, x2, y2)
    tap_strip(cell, kind, x1, y1 + width, x1 + width, y2 - width)
    tap_strip(cell, kind, x2 - width, y1 + width, x2, y2 - width)

# ----------------------------------------------------------------------------
# MOS row
# ----------------------------------------------------------------------------


@dataclass
class Row:
    diffusion: db.DBox
    stripes:    list                                  # x of each source or drain stripe's centre
    buses:      dict = field(default_factory=dict)    # net: met2 box over the diffusion
    gate_buses: dict = field(default_factory=dict)    # net: met2 box over the gate heads
    extent:     db.DBox = None                        # everything drawn, implants and wells aside


def bus_levels(nets, edge, sign):
    """Centres of the met2 buses, from just inside one edge of the diffusion."""
    return {net: edge + sign * (BUS_WIDTH / 2 + 0.05 + i * BUS_PITCH) for i, net in enumerate(nets)}


def mos_row(cell, device, w, l, stripes, gates, x=0.0, y=0.0, heads="top"):
    """Fingers of one device left to right, the diffusion's lower left at (x, y).

    stripes names the net of each of the len(gates) + 1 source and drain
    stripes, gates the net of each finger (or one net for all). heads is
    "top", "bottom" or one of them for each finger. Every net gets a met2
    bus over the row, with a via1 from each of its met1 stripes or gate
    heads; the buses come back in the Row. A row too narrow for its buses
    runs its met1 stripes out past the side with no gate heads.
    """
    kind = DEVICES[device]
    if isinstance(gates, str):
        gates = [gates] * (len(stripes) - 1)
    if isinstance(heads, str):
        heads = [heads] * len(gates)
    if len(stripes) != len(gates) + 1 or len(heads) != len(gates):
        raise ValueError("a row needs one stripe more than it has fingers, and one head for each finger")

    pitch = l + STRIPE
    width = len(gates) * pitch + STRIPE
    top = y + w
    row = Row(rect(cell, "diff", x, y, x + width, top), [x + STRIPE / 2 + i * pitch for i in range(len(stripes))])

    # implants and wells
    rect(cell, kind["implant"], x - IMPLANT, y - IMPLANT, x + width + IMPLANT, top + IMPLANT)
    if kind["nwell"]:
        rect(cell, "nwell", x - NWELL_PDIFF, y - NWELL_PDIFF, x + width + NWELL_PDIFF, top + NWELL_PDIFF)
    if kind["lvtn"]:
        rect(cell, "lvtn", x + STRIPE - LVTN_GATE, y - LVTN_GATE, x + width - STRIPE + LVTN_GATE, top + LVTN_GATE)

    # source and drain buses over the diffusion; a narrow row spills them out on the side with no gate heads
    nets = list(dict.fromkeys(stripes))
    span = len(nets) * BUS_PITCH - BUS_PITCH + BUS_WIDTH + 0.1
    if span <= w or "bottom" not in heads:
        levels = bus_levels(nets, top, -1)
    elif "top" not in heads:
        levels = bus_levels(nets, y, 1)
    else:
        raise ValueError(f"{len(nets)} buses need {span:.2f} um, more than w = {w}, and gate heads are on both sides")
    bottom = min(y, min(levels.values()) - BUS_WIDTH / 2 - 0.05)
    high = max(top, max(levels.values()) + BUS_WIDTH / 2 + 0.05)

    # source and drain stripes
    for net, centre in zip(stripes, row.stripes):
        left, right = centre - CONTACT / 2, centre + CONTACT / 2
        cuts(cell, "licon", left, y, right, top, CONTACT, CONTACT_SPACE, 0, DIFF_CONTACT)
        rect(cell, "li1", left, y + DIFF_CONTACT - LI_END, right, top - DIFF_CONTACT + LI_END)
        cuts(cell, "mcon", left, y, right, top, CONTACT, MCON_SPACE, 0, MET1_MCON)
        rect(cell, "met1", centre - MET1_STRIPE / 2, bottom, centre + MET1_STRIPE / 2, high)
        level = levels[net]
        via1(cell, centre - MET1_STRIPE / 2, level - BUS_WIDTH / 2, centre + MET1_STRIPE / 2, level + BUS_WIDTH / 2)
    for net, level in levels.items():
        row.buses[net] = rect(cell, "met2", x - 0.2, level - BUS_WIDTH / 2, x + width + 0.2, level + BUS_WIDTH / 2)

    # gate heads, one for each run of fingers with one net and one side
    plans = {}
    for side in ("top", "bottom"):
        groups = []
        for i, (net, head) in enumerate(zip(gates, heads)):
            if head != side:
                continue
            if groups and groups[-1][0] == net and groups[-1][2] == i - 1:
                groups[-1][2] = i
            else:
                groups.append([net, i, i])
        if not groups:
            continue
        spans = []
        widened = False
        for net, first, last in groups:
            left = x + STRIPE + first * pitch
            right = x + STRIPE + last * pitch + l
            extra = max(0.0, CONTACT + 2 * HEAD_POLY_SIDE - (right - left)) / 2
            widened = widened or (extra > 0 and len(gates) > 1)
            spans.append((left - extra, right + extra))
        for (_, a), (b, _) in zip(spans, spans[1:]):
            if b - a < POLY_SPACE - 1e-6:
                raise ValueError(f"gate heads {b - a:.3f} um apart on the {side}: put neighbours on opposite sides")

        # A head wider than its finger starts beyond the neighbours' endcaps (poly.2).
        offset = max(HEAD_GAP, POLY_ENDCAP + POLY_SPACE + HEAD_POLY_SIDE) if widened else HEAD_GAP
        sign = 1 if side == "top" else -1
        edge = top if side == "top" else y
        plans[side] = (groups, spans, sign, edge + sign * offset)

    # gate fingers
    for i, head in enumerate(heads):
        left = x + STRIPE + i * pitch
        contact_low = plans[head][3]
        low = y - POLY_ENDCAP if head == "top" else contact_low
        high = contact_low if head == "top" else top + POLY_ENDCAP
        rect(cell, "poly", left, low, left + l, high)

    # heads, their met1 up to the gate buses, and the buses
    for side, (groups, spans, sign, contact_low) in plans.items():
        contact_high = contact_low + sign * CONTACT
        side_nets = list(dict.fromkeys(group[0] for group in groups))
        first_bus = contact_low + sign * (CONTACT / 2 + 0.1)
        gate_levels = {net: first_bus + sign * i * BUS_PITCH for i, net in enumerate(side_nets)}
        reach = first_bus + sign * ((len(side_nets) - 1) * BUS_PITCH + BUS_WIDTH / 2 + 0.05)
        npc_x = []
        for (net, first, last), (left, right) in zip(groups, spans):
            middle = (left + right) / 2
            rect(cell, "poly", left, contact_low - sign * HEAD_POLY_SIDE, right, contact_high + sign * HEAD_POLY_END)
            inner_left, inner_right = left + HEAD_POLY_SIDE, right - HEAD_POLY_SIDE
            cuts(cell, "licon", inner_left, contact_low, inner_right, contact_high, CONTACT, CONTACT_SPACE, 0)
            rect(cell, "li1", inner_left - LI_END, contact_low, inner_right + LI_END, contact_high)
            cuts(cell, "mcon", inner_left, contact_low, inner_right, contact_high, CONTACT, MCON_SPACE, 0)
            metal_width = max(inner_right - inner_left + 2 * MET1_MCON, MET1_STRIPE)
            rect(cell, "met1", middle - metal_width / 2, contact_low - sign * 0.03, middle + metal_width / 2, reach)
            level = gate_levels[net]
            via1(cell, middle - metal_width / 2, level - BUS_WIDTH / 2, middle + metal_width / 2, level + BUS_WIDTH / 2)
            npc_x += [inner_left, inner_right]
        rect(cell, "npc", min(npc_x) - NPC_ENCLOSURE, contact_low - sign * NPC_ENCLOSURE,
             max(npc_x) + NPC_ENCLOSURE, contact_high + sign * NPC_ENCLOSURE)
        for net, level in gate_levels.items():
            row.gate_buses[net] = rect(cell, "met2", x - 0.2, level - BUS_WIDTH / 2, x + width + 0.2, level + BUS_WIDTH / 2)
        bottom, high = min(bottom, reach), max(high, reach)

    row.extent = db.DBox(x - 0.2, bottom, x + width + 0.2, high)
    return row

# ----------------------------------------------------------------------------
# res_high_po strips
# ----------------------------------------------------------------------------


def res_strips(cell, w, l, count=1, x=0.0, y=0.0, gap=RES_GAP, series=True):
    """count vertical strips of res_high_po, each body w by l, lower left at (x, y).

    With series the heads are joined on met1 in turn at the top and bottom;
    the ends are the first strip's bottom head and the last strip's far
    head. Returns the met1 box of every head as (bottom, top) for each strip.
    """
    head = RES_CONTACT_L + HEAD_POLY_END
    pitch = w + gap
    right = x + count * pitch - gap
    heads = []
    for i in range(count):
        left = x + i * pitch
        rect(cell, "poly", left, y - head, left + w, y + l + head)
        rect(cell, "poly_res", left, y, left + w, y + l)
        pair = []
        for low, high in ((y - RES_CONTACT_L, y), (y + l, y + l + RES_CONTACT_L)):
            slots = int((w - 2 * RES_SLOT_SIDE + RES_SLOT_SPACE) / (RES_CONTACT_W + RES_SLOT_SPACE))
            start = snap(left + (w - slots * (RES_CONTACT_W + RES_SLOT_SPACE) + RES_SLOT_SPACE) / 2)
            for k in range(slots):
                slot = start + k * (RES_CONTACT_W + RES_SLOT_SPACE)
                rect(cell, "licon", slot, low, slot + RES_CONTACT_W, high)
            rect(cell, "li1", left, low - LI_END, left + w, high + LI_END)
            cuts(cell, "mcon", left, low, left + w, high, CONTACT, MCON_SPACE, 0.03 + 0.05, MET1_MCON)
            pair.append(rect(cell, "met1", left + 0.05, low - 0.05, left + w - 0.05, high + 0.05))
        heads.append(tuple(pair))

    # implants over all strips at once, so that no gap is left below the rules' spacing
    rect(cell, "psdm", x - RES_PSDM, y - head - RES_PSDM, right + RES_PSDM, y + l + head + RES_PSDM)
    rect(cell, "npc", x - RES_NPC, y - head - RES_NPC, right + RES_NPC, y + l + head + RES_NPC)
    grow = max(RES_RPM, (RPM_WIDTH - (right - x)) / 2)
    rect(cell, "rpm", x - grow, y - head - RES_RPM, right + grow, y + l + head + RES_RPM)

    if series:
        for i in range(count - 1):
            end = 1 if i % 2 == 0 else 0
            a, b = heads[i][end], heads[i + 1][end]
            rect(cell, "met1", a.left, a.bottom, b.right, a.top)
    return heads

# ----------------------------------------------------------------------------
# Wiring over the rows: met2 tracks across, met3 trunks up and down
# ----------------------------------------------------------------------------

TRUNK       = 0.40     # met3 width
TRUNK_SPACE = 0.30     # met3.2


class Wiring:
    """Vertical met3 trunks from row buses to a channel of met2 tracks, one track a net."""

    def __init__(self, cell, nets, y, pitch=0.5):
        self.cell = cell
        self.tracks = {net: y + i * pitch for i, net in enumerate(nets)}
        self.reach = {}
        self.shapes = []

    def drop(self, net, x, box, bottom="met2"):
        """A via stack from box (a bus, or a met1 head with bottom met1) up to met3 at x."""
        pad = via_stack(self.cell, bottom, "met3", x - 0.2, box.bottom, x + 0.2, box.top)
        self.shapes.append((net, pad))
        return pad

    def trunk(self, net, x, *boxes, channel=True, bottom="met2"):
        levels = []
        for box in boxes:
            self.drop(net, x, box, bottom)
            levels.append(box.center().y)
        if channel:
            y = self.tracks[net]
            self.reach.setdefault(net, []).append(x)
            levels.append(y)
        low, high = min(levels), max(levels)
        shape = rect(self.cell, "met3", x - TRUNK / 2, low - TRUNK / 2, x + TRUNK / 2, high + TRUNK / 2)
        self.shapes.append((net, shape))

    def track(self, net):
        xs = self.reach[net]
        y = self.tracks[net]
        box = rect(self.cell, "met2", min(xs) - 0.3, y - BUS_WIDTH / 2, max(xs) + 0.3, y + BUS_WIDTH / 2)
        for x in xs:
            self.drop(net, x, box)
        return box

    def clashes(self):
        """Pairs of met3 shapes on different nets closer than met3.2."""
        found = []
        for i, (net, a) in enumerate(self.shapes):
            for other, b in self.shapes[i + 1:]:
                if net != other and a.enlarged(TRUNK_SPACE - 0.001, TRUNK_SPACE - 0.001).overlaps(b):
                    found.append(f"{net} at ({a.center().x:.2f}, {a.center().y:.2f}) against {other} at "
                                 f"({b.center().x:.2f}, {b.center().y:.2f})")
        return found


def bridge(cell, a, b):
    """Join two met2 buses at one level end to end."""
    rect(cell, "met2", min(a.left, b.left), a.bottom, max(a.right, b.right), a.top)


def stripe_down(cell, row, index, y):
    """Run one stripe's met1 down to y, onto a tap strip."""
    x = row.stripes[index]
    rect(cell, "met1", x - 0.13, y, x + 0.13, row.diffusion.bottom + 0.1)


def placed(cell, device, w, l, stripes, gates, **options):
    """mos_row that keeps the net of each stripe."""
    row = mos_row(cell, device, w, l, stripes, gates, **options)
    row.nets = list(stripes)
    return row


def tie_down(cell, row, net, y):
    for index, name in enumerate(row.nets):
        if name == net:
            stripe_down(cell, row, index, y)


def note(cell, name, x, y, layer="met2"):
    """A net name on a metal's label purpose, which names the net but makes no port."""
    purpose = cell.layout().layer(LAYERS[layer][0], 5)
    cell.shapes(purpose).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

# ----------------------------------------------------------------------------
# Reference block
# ----------------------------------------------------------------------------

# PMOS mirror units from the left, drain and gate. Each w = 20 unit is two
# 10 um fingers around its own drain stripe; LVS adds their widths.
REF_MIRROR = [("IR", "VS"), ("IR", "VS"), ("VND", "VS"), ("IR", "VS"), ("IR", "VS"), ("VS", "VS"),
              ("Y", "VP"), ("VN", "VP"), ("VP", "VP"), ("H", "VP"),
              ("VS", "VS"), ("IR", "VS"), ("IR", "VS"), ("VND", "VS"), ("IR", "VS"), ("IR", "VS")]

# MN1 at the centre of the eight MN2 units
REF_ARRAY = [["MN2", "MN2", "MN2"],
             ["MN2", "MN1", "MN2"],
             ["MN2", "MN2", "MN2"]]

# R1 and R2 in strips of one length, a dummy at each end, as the schematic
# has them
REF_STRIP_LENGTH = 8.65
REF_R1_STRIPS    = 8
REF_R2_STRIPS    = 41

# start-up and power-down switches: name, l, w, stripes, gate
REF_SWITCHES = [
    ("pd_rail",  1, 0.42, ["VP", "VSSA", "VS"], "PD"),
    ("pd_core",  1, 0.42, ["VN", "VSSA", "Y"],  "PD"),
    ("pd_sink",  1, 0.42, ["VND", "VSSA", "H"], "PD"),
    ("enable",   1, 0.42, ["J", "VSSA"],        "PDB"),
    ("inject",   4, 0.42, ["J", "VP"],          "ST"),
    ("pulldown", 8, 0.42, ["H", "VSSA"],        "ST"),
    ("inverter", 1, 1.0,  ["PDB", "VSSA"],      "PD"),
]

REF_CHANNEL = ["VR", "C2", "VN", "C4", "Y", "X", "VS", "VND", "H", "ST", "VP", "VDDI", "PD", "PDB"]

REF_WIDTH  = 151.0
REF_PMOS_W = 5.0      # finger of the PMOS mirror row
REF_PMOS_L = 2.0
REF_PMOS_X = 34.0     # left end of the row, its drain trunks clear of the others
REF_IR_PORT_X = 104.0
REF_TAP_RIGHT = 148.4  # the mirror's n-tap runs on to the island's VDDA trunk
REF_HEIGHT = 59.5


def draw_seabias_ref(cell):
    # substrate ring, tap column right of the array, routing channel
    tap_ring(cell, "p", 0, 0, REF_WIDTH, REF_HEIGHT)
    tap_strip(cell, "p", 22.0, TAP_WIDTH, 22.0 + TAP_WIDTH, 36.0)
    wiring = Wiring(cell, REF_CHANNEL, 37.0)

    # ------------------------------------------------------------------------
    # MN1 and MN2, 3 x 3 common centroid
    # ------------------------------------------------------------------------

    columns = [2.0, 8.87, 15.74]
    lines = [1.5, 13.2, 24.9]
    array = []
    for line, names in zip(lines, REF_ARRAY):
        units = []
        for x, name in zip(columns, names):
            stripes = ["VR", "C2", "VR"] if name == "MN2" else ["VSSA", "VN", "VSSA"]
            units.append(placed(cell, "nfet_01v8", 10, 2, stripes, "VN", x=x, y=line))
        for a, b in zip(units, units[1:]):
            bridge(cell, a.gate_buses["VN"], b.gate_buses["VN"])
        if "VR" in units[1].buses:
            for net in ("VR", "C2"):
                bridge(cell, units[0].buses[net], units[2].buses[net])
        array.append(units)

    left, centre, right = ([units[k] for units in array] for k in range(3))
    wiring.trunk("VR", columns[0] + 1.0, *(unit.buses["VR"] for unit in left))
    wiring.trunk("VR", columns[2] + 1.0, *(unit.buses["VR"] for unit in right))
    wiring.trunk("C2", columns[0] + 3.3, *(unit.buses["C2"] for unit in left))
    wiring.trunk("C2", columns[2] + 3.3, *(unit.buses["C2"] for unit in right))
    wiring.trunk("VN", columns[1] + 1.2, *(unit.gate_buses["VN"] for unit in centre), centre[1].buses["VN"])

    # MN1's source goes down to the ring over the unit below it
    ring = db.DBox(columns[1] + 3.4, 0.05, columns[1] + 3.8, 0.36)
    wiring.trunk("VSSA", columns[1] + 3.6, ring, centre[1].buses["VSSA"], channel=False, bottom="met1")

    # ------------------------------------------------------------------------
    # NMOS rows on the ring: sinks, PTAT copy and CTAT core, cascodes
    # ------------------------------------------------------------------------

    sinks = placed(cell, "nfet_01v8", 10, 4,
                   ["VSSA", "VSSA", "VND", "VSSA", "IBOTA", "VSSA", "IBCMP", "VSSA", "IBMIR", "VSSA", "VSSA"],
                   ["VSSA"] + ["VND"] * 8 + ["VSSA"], x=24.0, y=1.5)
    core = placed(cell, "nfet_01v8", 10, 2,
                  ["VSSA", "VSSA", "Y", "VSSA", "C4", "VSSA", "ST", "VSSA", "ST", "VSSA", "VSSA"],
                  ["VSSA", "XG", "XG"] + ["VN"] * 6 + ["VSSA"], x=68.7, y=1.5)
    cascode2 = placed(cell, "nfet_01v8", 10, 4, ["C2", "VP"], "Y", x=93.4, y=1.5)
    cascode4 = placed(cell, "nfet_01v8", 10, 4, ["C4", "VS"], "Y", x=99.5, y=1.5)
    loop = placed(cell, "nfet_01v8", 10, 2, ["X", "VS"], "Y", x=105.6, y=1.5)
    damping = placed(cell, "nfet_01v8", 5, 5, ["VSSA", "VSSA"], "Y", x=120.5, y=1.5)
    hold = placed(cell, "nfet_01v8", 8, 8, ["VSSA", "VSSA"], "H", x=REF_WIDTH - 2.5 - 8.58, y=1.5)

    bridge(cell, sinks.buses["VSSA"], core.buses["VSSA"])
    bridge(cell, sinks.gate_buses["VSSA"], core.gate_buses["VSSA"])
    bridge(cell, cascode2.gate_buses["Y"], loop.gate_buses["Y"])
    bridge(cell, cascode4.buses["VS"], loop.buses["VS"])
    for row in (sinks, core, damping, hold):
        tie_down(cell, row, "VSSA", 0.2)
    wiring.trunk("VSSA", 25.0, sinks.gate_buses["VSSA"], sinks.buses["VSSA"], channel=False)

    wiring.trunk("VND", 33.0, sinks.buses["VND"], sinks.gate_buses["VND"])
    wiring.trunk("Y",   73.0, core.buses["Y"])
    wiring.trunk("C4",  77.0, core.buses["C4"])
    wiring.trunk("ST",  84.0, core.buses["ST"])
    wiring.trunk("VN",  86.0, core.gate_buses["VN"])
    wiring.trunk("C2",  94.5, cascode2.buses["C2"])
    wiring.trunk("Y",   95.5, cascode2.gate_buses["Y"])
    wiring.trunk("VP",  96.5, cascode2.buses["VP"])
    wiring.trunk("C4", 100.5, cascode4.buses["C4"])
    wiring.trunk("VS", 102.5, cascode4.buses["VS"])
    wiring.trunk("X",  106.9, loop.buses["X"])
    wiring.trunk("Y",  123.3, damping.gate_buses["Y"])
    wiring.trunk("H",  hold.diffusion.center().x, hold.gate_buses["H"])

    # ------------------------------------------------------------------------
    # R1 and R2, one bank of strips over the NMOS rows
    # ------------------------------------------------------------------------

    bank_y = 16.5
    heads = res_strips(cell, 0.69, REF_STRIP_LENGTH, count=REF_R1_STRIPS + REF_R2_STRIPS + 2, x=24.0, y=bank_y, series=False)
    first, joint, last = 1, REF_R1_STRIPS, REF_R1_STRIPS + REF_R2_STRIPS
    for start, stop in ((first, joint), (joint + 1, last)):
        for i in range(start, stop):
            end = 1 if (i - start) % 2 == 0 else 0
            a, b = heads[i][end], heads[i + 1][end]
            rect(cell, "met1", a.left, a.bottom, b.right, a.top)
    a, b = heads[joint][0], heads[joint + 1][0]
    rect(cell, "met1", a.left, a.bottom, b.right, a.top)
    for dummy in (0, last + 1):
        low, high = heads[dummy]
        rect(cell, "met1", low.left, low.bottom, low.right, high.top)

    # ground line under the bottom heads, out to the tap column
    ground_y = bank_y - 1.9
    rect(cell, "met2", 22.0, ground_y, heads[-1][0].right, ground_y + BUS_WIDTH)
    via_stack(cell, "met1", "met2", 22.0, ground_y, 22.0 + TAP_WIDTH, ground_y + BUS_WIDTH)
    for index in (0, joint, joint + 1, last + 1):
        head = heads[index][0]
        via_stack(cell, "met1", "met2", head.left, ground_y, head.right, ground_y + BUS_WIDTH)

    start, end = heads[first][0], heads[last][1]
    wiring.trunk("VR", start.center().x, db.DBox(start.left, bank_y - 0.5, start.right, bank_y), bottom="met1")
    wiring.trunk("X", end.center().x, db.DBox(end.left, end.bottom + 0.5, end.right, end.bottom + 1.0), bottom="met1")

    # ------------------------------------------------------------------------
    # Start-up latch and power-down switches, their tap strip run into the ring
    # ------------------------------------------------------------------------

    small_y = 18.0
    tap_strip(cell, "p", 109.5, small_y - 1.7, REF_WIDTH - TAP_WIDTH, small_y - 1.7 + TAP_WIDTH)
    switch = {}
    x = 110.0
    for name, length, w, stripes, gate in REF_SWITCHES:
        switch[name] = placed(cell, "nfet_01v8", w, length, stripes, gate, x=x, y=small_y)
        tie_down(cell, switch[name], "VSSA", small_y - 1.5)
        x = switch[name].diffusion.right + 2.0

    bridge(cell, switch["pd_rail"].gate_buses["PD"], switch["pd_sink"].gate_buses["PD"])
    bridge(cell, switch["enable"].buses["J"], switch["inject"].buses["J"])
    bridge(cell, switch["inject"].gate_buses["ST"], switch["pulldown"].gate_buses["ST"])

    # ------------------------------------------------------------------------
    # Header, PD inverter, arming switch and start-up PMOS in an n-well over
    # the switches
    # ------------------------------------------------------------------------

    island_y = 21.0
    tap_strip(cell, "n", 109.6, island_y, 149.2, island_y + TAP_WIDTH)
    top_y = island_y + TAP_WIDTH + 0.9
    header = placed(cell, "pfet_01v8", 10, 1, ["VDDA", "VDDI", "VDDA", "VDDI", "VDDA"], "PD", x=110.0, y=top_y)
    invert = placed(cell, "pfet_01v8", 1, 1, ["PDB", "VDDA", "ST", "VDDA", "ST", "VDDA"], ["PD"] + ["PDB"] * 4,
                    x=116.45, y=top_y + 9.0)
    pullup = placed(cell, "pfet_01v8", 0.42, 20, ["VDDA", "ST"], "H", x=119.03, y=top_y)
    store = placed(cell, "pfet_01v8", 8, 8, ["VDDA", "VDDA"], "ST", x=140.61, y=top_y)
    for row in (header, pullup, store):
        tie_down(cell, row, "VDDA", island_y + 0.2)

    # the arming switch's other VDDA stripes would cross the pull-up, so only
    # the first goes down to the tap, and the row's bus takes the rest
    stripe_down(cell, invert, 1, island_y + 0.2)
    bridge(cell, header.gate_buses["PD"], invert.gate_buses["PD"])
    rect(cell, "nwell", 109.2, island_y - 0.5, 149.6, top_y + 11.0)

    # switch and island trunks, each up to the channel
    wiring.trunk("VP",   110.0, switch["pd_rail"].buses["VP"])
    wiring.trunk("VDDI", 110.9, header.buses["VDDI"])
    wiring.trunk("VS",   111.8, switch["pd_rail"].buses["VS"])
    wiring.trunk("PD",   113.9, switch["pd_rail"].gate_buses["PD"], header.gate_buses["PD"])
    wiring.trunk("VN",   115.2, switch["pd_core"].buses["VN"])
    wiring.trunk("Y",    116.1, switch["pd_core"].buses["Y"])
    wiring.trunk("PDB",  117.2, invert.buses["PDB"], invert.gate_buses["PDB"])
    wiring.trunk("ST",   119.0, invert.buses["ST"])
    wiring.trunk("VND",  120.0, switch["pd_sink"].buses["VND"])
    wiring.trunk("H",    120.9, switch["pd_sink"].buses["H"], pullup.gate_buses["H"])
    wiring.trunk("PDB",  125.4, switch["enable"].gate_buses["PDB"])
    wiring.trunk("VP",   129.0, switch["inject"].buses["VP"])
    wiring.trunk("ST",   131.0, switch["inject"].gate_buses["ST"], pullup.buses["ST"])
    wiring.trunk("H",    136.0, switch["pulldown"].buses["H"])
    wiring.trunk("ST",   142.0, store.gate_buses["ST"])
    wiring.trunk("PDB",  145.8, switch["inverter"].buses["PDB"])
    wiring.trunk("PD",   146.6, switch["inverter"].gate_buses["PD"])

    # ------------------------------------------------------------------------
    # PMOS mirror row, heads down to the channel, n-tap over it
    # ------------------------------------------------------------------------

    mirror_x = REF_PMOS_X
    mirror_y = 46.5
    stripes, gates = ["VDDI", "VDDI"], ["VDDI"]
    for drain, gate in REF_MIRROR:
        stripes += [drain, "VDDI"]
        gates += [gate, gate]
    stripes.append("VDDI")
    gates.append("VDDI")
    mirror = placed(cell, "pfet_01v8_lvt", REF_PMOS_W, REF_PMOS_L, stripes, gates, x=mirror_x, y=mirror_y,
                    heads="bottom")
    mirror_right = mirror.diffusion.right

    ntap_y = mirror_y + REF_PMOS_W + 0.5
    tap_strip(cell, "n", mirror_x, ntap_y, REF_TAP_RIGHT, ntap_y + TAP_WIDTH)

    def drain_x(unit):
        return mirror.stripes[2 + 2 * unit]

    wiring.trunk("VND", drain_x(2), mirror.buses["VND"])
    wiring.trunk("VS",  drain_x(5), mirror.buses["VS"], mirror.gate_buses["VS"])
    wiring.trunk("Y",   drain_x(6), mirror.buses["Y"])
    wiring.trunk("VN",  drain_x(7), mirror.buses["VN"])
    wiring.trunk("VP",  drain_x(8), mirror.buses["VP"], mirror.gate_buses["VP"])
    wiring.trunk("H",   drain_x(9), mirror.buses["H"])

    rect(cell, "nwell", mirror_x - 1.0, mirror_y - 1.0, REF_TAP_RIGHT + 1.0, ntap_y + 1.0)
    wiring.trunk("VDDI", mirror.stripes[0], mirror.buses["VDDI"], mirror.gate_buses["VDDI"])

    # the island's n-tap joins the mirror's on metal, not through the substrate
    island_tap = db.DBox(147.8, island_y + 0.05, 148.2, island_y + 0.36)
    mirror_tap = db.DBox(147.8, ntap_y + 0.05, 148.2, ntap_y + 0.36)
    wiring.trunk("VDDA", 148.0, island_tap, mirror_tap, channel=False, bottom="met1")

    # ------------------------------------------------------------------------
    # Channel and ports
    # ------------------------------------------------------------------------

    tracks = {net: wiring.track(net) for net in REF_CHANNEL}
    bus_port(cell, "X", tracks["X"], 108.5)
    bus_port(cell, "PD", tracks["PD"], 108.5)
    pads = [("X", 108.5, tracks["X"]), ("PD", 108.5, tracks["PD"])]
    for name, x, bus in (("IR", REF_IR_PORT_X, mirror.buses["IR"]),
                         ("IBOTA", 45.0, sinks.buses["IBOTA"]),
                         ("IBCMP", 50.0, sinks.buses["IBCMP"]),
                         ("IBMIR", 55.0, sinks.buses["IBMIR"]),
                         ("XG", 70.5, core.gate_buses["XG"])):
        port(cell, name, x - 0.2, bus.bottom, x + 0.2, bus.top)
        pads.append((name, x, bus))
    port(cell, "VDDA", 100.0, ntap_y, 101.0, ntap_y + TAP_WIDTH, bottom="met1")
    port(cell, "VSSA", 60.0, 0.0, 61.0, TAP_WIDTH, bottom="met1")
    pads += [("VDDA", 100.5, db.DBox(100.0, ntap_y, 101.0, ntap_y + TAP_WIDTH)),
             ("VSSA", 60.5, db.DBox(60.0, 0.0, 61.0, TAP_WIDTH))]
    for name, x, bus in pads:
        middle = bus.center().y
        wiring.shapes.append((name, db.DBox(x - 0.3, middle - 0.3, x + 0.3, middle + 0.3)))

    clashes = wiring.clashes()
    if clashes:
        raise ValueError("met3 too close: " + "; ".join(clashes))

# ----------------------------------------------------------------------------
# Trim DAC block
# ----------------------------------------------------------------------------

DAC_UNIT_L      = 8.0
DAC_FINGER_W    = 1.0                            # two fingers make the schematic's w = 2
DAC_UNIT_WIDTH  = 2 * (DAC_UNIT_L + STRIPE) + STRIPE
DAC_TAP_GAP     = 0.40                           # diffusion to tap column
DAC_COLUMN      = DAC_UNIT_WIDTH + 2 * DAC_TAP_GAP + TAP_WIDTH
DAC_COLUMNS     = 5                              # active, with a dummy column each side
DAC_HALF_ROWS   = 19                             # active rows above the centre row
DAC_TRACKS      = 4                              # drain buses under a row
DAC_HEAD_REACH  = 0.62                           # gate heads and gate bus above the diffusion
DAC_ROW         = DAC_FINGER_W + DAC_HEAD_REACH + 0.25 + 0.40 + (DAC_TRACKS - 1) * BUS_PITCH
DAC_SOURCE_BUS  = DAC_FINGER_W - 0.2             # where mos_row puts a unit's source bus
DAC_GATE_BUS    = DAC_FINGER_W + 0.42

# pairs of sites mirrored through the centre
DAC_PAIRS = {"IR": 40, "IT": 24, "D5": 16, "D4": 8, "D3": 4, "D2": 2, "D1": 1}

# ----------------------------------------------------------------------------
# DAC switch row
# ----------------------------------------------------------------------------

SWITCH_PITCH    = 6.0
SWITCH_GAP      = 4.4                            # n-tap and VSSA jumper, from a cell's inverters
SWITCH_SERIES   = 2.6                            # series switch, from a cell's inverters
SWITCH_BITS     = [("B0", "D0"), ("B1", "D1"), ("B2", "D2"), ("B3", "D3"),
                   ("B4", "D4"), ("B5", "D5"), ("HALF", "DH")]
SPINE           = 0.50                           # met3 from a bus down to the switch row or a port

# ----------------------------------------------------------------------------
# DAC unit array
# ----------------------------------------------------------------------------


def dac_sites():
    """Net of the drain at each site (row, column) of the active array, centre (0, 0).

    Sites go to the groups from the centre outwards in proportion to their
    sizes, so that every group spreads alike; a site's mirror through the
    centre joins the same group. The centre row holds bit 0, the half cell
    either side of it (DH for its upper device, M for its lower one) and a
    dummy at each end.
    """
    half = DAC_COLUMNS // 2
    upper = [(r, c) for r in range(1, DAC_HALF_ROWS + 1) for c in range(-half, half + 1)]
    upper.sort(key=lambda s: (math.hypot(s[0] * DAC_ROW, s[1] * DAC_COLUMN), s[0], s[1]))
    total = sum(DAC_PAIRS.values())
    if total != len(upper):
        raise ValueError(f"{total} pairs for {len(upper)} sites")
    given = dict.fromkeys(DAC_PAIRS, 0)
    sites = {}
    for k, site in enumerate(upper, 1):
        net = max(DAC_PAIRS, key=lambda g: (k * DAC_PAIRS[g] / total - given[g], DAC_PAIRS[g]))
        given[net] += 1
        sites[site] = net
        sites[(-site[0], -site[1])] = net

    sites[(0, 0)] = "D0"
    sites[(0, -1)] = "DH"
    sites[(0, 1)] = "M"
    for c in range(-half, half + 1):
        sites.setdefault((0, c), None)
    return sites


def dac_unit(cell, x, y, drain, source="VSSA", gate="IR"):
    """One unit: two fingers w = 1 either side of a shared drain, gate heads on top."""
    return mos_row(cell, "nfet_01v8", DAC_FINGER_W, DAC_UNIT_L, [source, drain, source], gate, x=x, y=y)


def spine_via(cell, x, level):
    via_stack(cell, "met2", "met3", x - SPINE / 2, level - BUS_WIDTH / 2, x + SPINE / 2, level + BUS_WIDTH / 2)


def draw_dac_array(cell, x0, y0, spines):
    """Units, dummy ring, tap columns and buses; the tap ring's lower left corner at (x0, y0).

    spines gives the x of each drain net's met3 spine (IR also takes the
    gate buses). Returns the level of the highest bus that a spine meets.
    """
    half = DAC_COLUMNS // 2
    sites = dac_sites()
    columns = DAC_COLUMNS + 2
    rows = 2 * DAC_HALF_ROWS + 3
    base = y0 + TAP_WIDTH + DAC_TAP_GAP
    width = columns * DAC_COLUMN + TAP_WIDTH
    top = base + (rows - 1) * DAC_ROW + DAC_FINGER_W + DAC_HEAD_REACH + 0.3

    def unit_x(j):
        return x0 + j * DAC_COLUMN + TAP_WIDTH + DAC_TAP_GAP

    def tap_x(k):
        return x0 + k * DAC_COLUMN

    def tie(level, k):
        via_stack(cell, "met1", "met2", tap_x(k), level - BUS_WIDTH / 2, tap_x(k) + TAP_WIDTH, level + BUS_WIDTH / 2)

    # substrate ring and tap columns
    tap_ring(cell, "p", x0, y0, x0 + width, top + TAP_WIDTH)
    for k in range(1, columns):
        tap_strip(cell, "p", tap_x(k), y0 + TAP_WIDTH, tap_x(k) + TAP_WIDTH, top)

    active_left = unit_x(1) - 0.2
    active_right = unit_x(DAC_COLUMNS) + DAC_UNIT_WIDTH + 0.2
    for i in range(rows):
        y = base + i * DAC_ROW
        r = i - DAC_HALF_ROWS - 1
        nets = [None] * columns
        if abs(r) <= DAC_HALF_ROWS:
            for c in range(-half, half + 1):
                nets[c + half + 1] = sites[(r, c)]

        # units, dummies with every terminal on VSSA
        drains = {}
        source_level = y + DAC_SOURCE_BUS
        gate_level = y + DAC_GATE_BUS
        for j, net in enumerate(nets):
            x = unit_x(j)
            source = "M" if net == "DH" else "VSSA"
            dac_unit(cell, x, y, net or "VSSA", source, "IR" if net else "VSSA")
            if net:
                drains.setdefault(net, []).append(x + STRIPE / 2 + DAC_UNIT_L + STRIPE)
            if net == "DH":
                drains.setdefault("M", []).append(x + STRIPE / 2)

            # sources to the taps either side
            if source == "VSSA":
                rect(cell, "met2", tap_x(j), source_level - BUS_WIDTH / 2, tap_x(j + 1) + TAP_WIDTH,
                     source_level + BUS_WIDTH / 2)
                tie(source_level, j)
                tie(source_level, j + 1)

            # dummy gates to the tap on the side away from the centre
            if not net:
                k = j if x < x0 + width / 2 else j + 1
                rect(cell, "met2", min(tap_x(k), x), gate_level - BUS_WIDTH / 2,
                     max(tap_x(k) + TAP_WIDTH, x + DAC_UNIT_WIDTH), gate_level + BUS_WIDTH / 2)
                tie(gate_level, k)

        # gate bus over the active units
        active = [j for j, net in enumerate(nets) if net]
        if active:
            left = unit_x(active[0]) - 0.2
            right = unit_x(active[-1]) + DAC_UNIT_WIDTH + 0.2
            rect(cell, "met2", left, gate_level - BUS_WIDTH / 2, right, gate_level + BUS_WIDTH / 2)
            spine_via(cell, spines["IR"], gate_level)

        # drain buses under the row
        if len(drains) > DAC_TRACKS:
            raise ValueError(f"row {r} needs {len(drains)} drain buses")
        for t, (net, stripes) in enumerate(sorted(drains.items())):
            level = y - 0.2 - t * BUS_PITCH
            if net == "M":
                rect(cell, "met2", min(stripes) - 0.2, level - BUS_WIDTH / 2, max(stripes) + 0.2, level + BUS_WIDTH / 2)
            else:
                rect(cell, "met2", active_left, level - BUS_WIDTH / 2, active_right, level + BUS_WIDTH / 2)
                spine_via(cell, spines[net], level)
            for x in stripes:
                rect(cell, "met1", x - 0.13, level - BUS_WIDTH / 2 - 0.05, x + 0.13, y + 0.1)
                via1(cell, x - 0.13, level - BUS_WIDTH / 2, x + 0.13, level + BUS_WIDTH / 2)

    return base + (rows - 2) * DAC_ROW + DAC_GATE_BUS

# ----------------------------------------------------------------------------
# DAC switch cells, header and power-down pull-down
# ----------------------------------------------------------------------------


def switch_levels(yb):
    """Levels of the switch row over its bottom tap strip at yb."""
    nfet_top = yb + TAP_WIDTH + 0.3 + 1.4
    pfet = nfet_top + 3.14

    # The series switch sits so that its gate bus lines up with the pfets' BB bus.
    series = pfet + 1.62
    return {
        "nfet":     nfet_top - 0.42,
        "nfet_top": nfet_top,
        "bit":      nfet_top + 0.42,
        "vdda":     nfet_top + 1.545,
        "pfet":     pfet,
        "series":   series,
        "it":       series + 1.3,
        "top":      series + 2.5,
    }


def switch_plan(x0):
    """x of the pull-down, the header and each switch cell, and the right edge, from the left edge x0."""
    pull_down = x0 + TAP_WIDTH + 1.1
    header = pull_down + 2.58
    cells = [header + 4.0 + k * SWITCH_PITCH for k in range(len(SWITCH_BITS))]
    right = cells[-1] + SWITCH_GAP + 2 * TAP_WIDTH + 1.5
    return pull_down, header, cells, right


def draw_switch(cell, nx, levels, drain):
    """Code buffer and series switch of one bit, inverters at nx.

    The inverters' gate heads face each other and are joined on met1; BN
    and BB are joined by met1 jumpers past the rows' ends. Returns the
    series switch's drain bus.
    """
    tn, yp = levels["nfet_top"], levels["pfet"]
    nfet = mos_row(cell, "nfet_01v8", 0.42, 0.5, ["BN", "VSSA", "BB"], ["BIT", "BN"], x=nx, y=levels["nfet"])
    pfet = mos_row(cell, "pfet_01v8", 0.84, 0.5, ["BN", "VDDB", "BB"], ["BIT", "BN"], x=nx, y=yp, heads="bottom")
    series = mos_row(cell, "nfet_01v8", 2, 0.15, [drain, "IT"], "BB", x=nx + SWITCH_SERIES, y=levels["series"],
                     heads="bottom")

    # inverter gates
    for i in range(2):
        middle = nx + STRIPE + i * (0.5 + STRIPE) + 0.25
        rect(cell, "met1", middle - 0.21, tn + 1.0, middle + 0.21, yp - 1.0)

    # BN
    jumper = nx - 0.6
    for bus in (nfet.buses["BN"], nfet.gate_buses["BN"], pfet.buses["BN"]):
        rect(cell, "met2", jumper - 0.2, bus.bottom, bus.left, bus.top)
        via1(cell, jumper - 0.13, bus.bottom, jumper + 0.13, bus.top)
    rect(cell, "met1", jumper - 0.13, nfet.buses["BN"].bottom - 0.05, jumper + 0.13, pfet.buses["BN"].top + 0.05)

    # BB
    jumper = nx + 2.47
    low, high = nfet.buses["BB"], pfet.buses["BB"]
    rect(cell, "met2", low.right, low.bottom, jumper + 0.2, low.top)
    rect(cell, "met2", high.right, high.bottom, series.gate_buses["BB"].left, high.top)
    for bus in (low, high):
        via1(cell, jumper - 0.13, bus.bottom, jumper + 0.13, bus.top)
    rect(cell, "met1", jumper - 0.13, low.bottom - 0.05, jumper + 0.13, high.top + 0.05)

    # BIT up to met3
    gate = nfet.gate_buses["BIT"]
    via_stack(cell, "met2", "met3", nx + 0.65, gate.bottom, nx + 1.15, gate.top)
    return series.buses[drain]


def draw_switch_row(cell, x0, yb, ya, spines, spine_top):
    """Switches, header and pull-down between a bottom tap strip at yb and the array's ring at ya.

    Returns the x of the PD and VDDA ports.
    """
    levels = switch_levels(yb)
    tn, yp = levels["nfet_top"], levels["pfet"]
    pull_down, header, cells, right = switch_plan(x0)

    # substrate ring, its sides up to the array's
    tap_strip(cell, "p", x0, yb, right, yb + TAP_WIDTH)
    tap_strip(cell, "p", x0, yb + TAP_WIDTH, x0 + TAP_WIDTH, ya)
    tap_strip(cell, "p", right - TAP_WIDTH, yb + TAP_WIDTH, right, ya)

    # switch cells, each with an n-tap and a VSSA jumper on its right
    for nx, (bit, drain) in zip(cells, SWITCH_BITS):
        bus = draw_switch(cell, nx, levels, drain)
        x = spines[drain]
        spine_via(cell, x, (bus.bottom + bus.top) / 2)
        rect(cell, "met3", x - SPINE / 2, bus.bottom, x + SPINE / 2, spine_top)

        gap = nx + SWITCH_GAP
        tap_strip(cell, "n", gap, levels["vdda"] - 0.25, gap + TAP_WIDTH, yp + 0.84)
        via_stack(cell, "met1", "met2", gap, levels["vdda"] - BUS_WIDTH / 2, gap + TAP_WIDTH, levels["vdda"] + BUS_WIDTH / 2)
        rect(cell, "met1", gap + 0.075, yb + TAP_WIDTH / 2, gap + 0.335, tn - 0.5)
        via1(cell, gap + 0.075, tn - 0.85, gap + 0.335, tn - 0.55)

    # header, its n-tap on the right
    hd = mos_row(cell, "pfet_01v8", 2, 0.5, ["VDDB", "VDDA"], "PD", x=header, y=yp - 1.1)
    ntap = header + 1.8
    tap_strip(cell, "n", ntap, levels["vdda"] - 0.25, ntap + TAP_WIDTH, yp + 0.9)
    bus = hd.buses["VDDA"]
    rect(cell, "met2", bus.right, bus.bottom, ntap + TAP_WIDTH, bus.top)
    via_stack(cell, "met1", "met2", ntap, bus.bottom, ntap + TAP_WIDTH, bus.top)
    via_stack(cell, "met1", "met2", ntap, levels["vdda"] - BUS_WIDTH / 2, ntap + TAP_WIDTH, levels["vdda"] + BUS_WIDTH / 2)

    # power-down pull-down, its gate bus level with the header's
    pd = mos_row(cell, "nfet_01v8", 0.5, 0.5, ["IR", "VSSA"], "PD", x=pull_down, y=yp + 1.74, heads="bottom")
    bus = pd.buses["VSSA"]
    rect(cell, "met2", x0, bus.bottom, bus.right, bus.top)
    via_stack(cell, "met1", "met2", x0, bus.bottom, x0 + TAP_WIDTH, bus.top)
    gate, other = pd.gate_buses["PD"], hd.gate_buses["PD"]
    rect(cell, "met2", gate.right, gate.bottom, other.left, other.top)
    bus = pd.buses["IR"]
    spine_via(cell, spines["IR"], (bus.bottom + bus.top) / 2)

    # row buses: VSSA, VDDB, VDDA through every n-tap, IT
    last = cells[-1]
    gap_end = last + SWITCH_GAP + TAP_WIDTH
    rect(cell, "met2", cells[0] - 0.2, tn - 0.85, gap_end, tn - 0.55)
    rect(cell, "met2", header - 0.2, yp + 0.55, last + 1.87 + 0.2, yp + 0.85)
    rect(cell, "met2", ntap, levels["vdda"] - BUS_WIDTH / 2, gap_end, levels["vdda"] + BUS_WIDTH / 2)
    it = levels["it"]
    rect(cell, "met2", cells[0] + SWITCH_SERIES - 0.2, it - BUS_WIDTH / 2, last + SWITCH_SERIES + 0.93, it + BUS_WIDTH / 2)
    spine_via(cell, spines["IT"], it)

    # n-well over the buffers, the header and the n-taps
    rect(cell, "nwell", header - 0.18, levels["vdda"] - 0.43, gap_end + 0.18, yp + 1.08)

    # PD and VDDA up to met3
    spine_via(cell, header + 0.54, (other.bottom + other.top) / 2)
    spine_via(cell, ntap + TAP_WIDTH / 2, levels["vdda"])
    return {"PD": (header + 0.54, other.top), "VDDA": (ntap + TAP_WIDTH / 2, levels["vdda"])}

# ----------------------------------------------------------------------------
# DAC top
# ----------------------------------------------------------------------------


def draw_seabias_dac(cell):
    array_width = (DAC_COLUMNS + 2) * DAC_COLUMN + TAP_WIDTH
    centre = array_width / 2
    yb = 1.0
    bottom = 0.0
    levels = switch_levels(yb)

    # switch row centred under the array; each drain's spine lands on its switch
    x0 = round((centre - switch_plan(0.0)[3] / 2) / GRID) * GRID
    pull_down, header, cells, _ = switch_plan(x0)
    spines = {"IR": pull_down + 0.54, "IT": cells[2] + SWITCH_GAP + TAP_WIDTH / 2}
    for nx, (bit, drain) in zip(cells, SWITCH_BITS):
        spines[drain] = nx + SWITCH_SERIES + 0.365

    # The centre row's gate bus spans only its three middle units.
    if any(abs(x - centre) > DAC_COLUMN + DAC_UNIT_WIDTH / 2 - 0.5 for x in spines.values()):
        raise ValueError("a spine misses the centre row's gate bus")

    spine_top = draw_dac_array(cell, 0.0, levels["top"], spines) + BUS_WIDTH / 2 + 0.1
    ends = draw_switch_row(cell, x0, yb, levels["top"], spines, spine_top)

    # met3 down to the ports on the bottom edge
    for net in ("IR", "IT"):
        ends[net] = (spines[net], spine_top)
    for nx, (bit, _) in zip(cells, SWITCH_BITS):
        ends[bit] = (nx + 0.9, levels["bit"] + 0.2)
    for name, (x, high) in ends.items():
        rect(cell, "met3", x - SPINE / 2, bottom, x + SPINE / 2, high)
        label(cell, name, x - SPINE / 2, bottom, x + SPINE / 2, bottom + 0.6)
    via_stack(cell, "met1", "met3", x0 + 0.5, yb, x0 + 1.5, yb + TAP_WIDTH, pad=0.6)
    label(cell, "VSSA", x0 + 0.5, yb - 0.1, x0 + 1.5, yb + TAP_WIDTH + 0.1)

# ----------------------------------------------------------------------------
# Mirror block
# ----------------------------------------------------------------------------

# Units from the left as drain node and cascode output; the input sits at the
# centre with ICAL, and IOUT1 and IOUT4 mirror each other about it.
MIRROR_UNITS = [("XR1", "IREP"), ("XR2", "IREP"), ("XR3", "IREP"),
                ("X2", "IOUT1"), ("X3", "IOUT2"), ("XI", "IT"), ("X1", "ICAL"), ("X4", "IOUT3"), ("X5", "IOUT4"),
                ("XR4", "IREP"), ("XR5", "IREP"), ("XR6", "IREP")]

MIRROR_UNIT_W       = 27.0
MIRROR_UNIT_L       = 2.7
MIRROR_CASCODE_W    = 10.0
MIRROR_CASCODE_L    = 0.5
MIRROR_UNIT_PITCH   = 2 * (MIRROR_UNIT_L + STRIPE)
MIRROR_TAP_GAP      = 0.6      # diffusion to n-tap

# Channel tracks from the bottom. Nets that also come up from the small
# devices take the low tracks, so that no trunk from below meets one from above.
MIRROR_CHANNEL      = ["IR", "SN", "BG", "PD", "PDB", "ICALON", "VDDA", "IT", "IBMIR", "IBCAL", "IREP", "ICAL",
                       "IOUT1", "IOUT2", "IOUT3", "IOUT4"]
MIRROR_PORTS        = ["PD", "ICALON", "IT", "IBMIR", "IREP", "ICAL", "IOUT1", "IOUT2", "IOUT3", "IOUT4"]

MIRROR_RING_X       = 0.5
MIRROR_UNIT_X       = MIRROR_RING_X + TAP_WIDTH + MIRROR_TAP_GAP
MIRROR_SMALL_Y      = 1.6
MIRROR_BOOST_X      = 29.0
MIRROR_CHANNEL_Y    = 7.2
MIRROR_CASCODE_Y    = 16.1
MIRROR_UNIT_Y       = 28.5
MIRROR_SWITCH_X     = 19.6     # ICAL's pass switch, over the VSSA port


def draw_seabias_mirror(cell):
    wiring = Wiring(cell, MIRROR_CHANNEL, MIRROR_CHANNEL_Y)

    # ------------------------------------------------------------------------
    # Unit row, a dummy at each end, inside an n-tap ring
    # ------------------------------------------------------------------------

    stripes, gates = ["VDDA", "VDDA"], ["VDDA"]
    for drain, _ in MIRROR_UNITS:
        stripes += [drain, "VDDA"]
        gates += ["IT", "IT"]
    stripes.append("VDDA")
    gates.append("VDDA")
    units = placed(cell, "pfet_01v8", MIRROR_UNIT_W, MIRROR_UNIT_L, stripes, gates, x=MIRROR_UNIT_X, y=MIRROR_UNIT_Y, heads="bottom")

    # A 27 um finger is too tall for one tap strip within the 15 um of the
    # latch-up rules, so the ring puts one strip under the row and one over it.
    ring_bottom = MIRROR_CASCODE_Y + MIRROR_CASCODE_W + MIRROR_TAP_GAP
    ring_top = units.diffusion.top + MIRROR_TAP_GAP
    ring_right = units.diffusion.right + MIRROR_TAP_GAP + TAP_WIDTH
    tap_ring(cell, "n", MIRROR_RING_X, ring_bottom, ring_right, ring_top + TAP_WIDTH)

    # source and dummy stripes up to the top strip
    tie_down(cell, units, "VDDA", ring_top + 0.2)

    # VDDA buses on met2 into both ring columns
    for bus in (units.buses["VDDA"], units.gate_buses["VDDA"]):
        rect(cell, "met2", MIRROR_RING_X, bus.bottom, ring_right, bus.top)
        for x in (MIRROR_RING_X, ring_right - TAP_WIDTH):
            via_stack(cell, "met1", "met2", x, bus.bottom, x + TAP_WIDTH, bus.top)

    def centre(k):
        return units.stripes[2 + 2 * k]

    # ------------------------------------------------------------------------
    # Cascode row, each unit's pair under its own unit
    # ------------------------------------------------------------------------

    width = 2 * (MIRROR_CASCODE_L + STRIPE) + STRIPE
    cascodes = []
    for k, (drain, output) in enumerate(MIRROR_UNITS):
        x = centre(k) - width / 2
        gate = "IBCAL" if output == "ICAL" else "IBMIR"
        cascodes.append(placed(cell, "pfet_01v8", MIRROR_CASCODE_W, MIRROR_CASCODE_L, [drain, output, drain], gate,
                               x=x, y=MIRROR_CASCODE_Y, heads="bottom"))

    # IBMIR's gate bus stops short of ICAL's cascode, which has a bus of its
    # own. A note names that bus, so the extracted netlist keeps IBCAL.
    cal = [output for _, output in MIRROR_UNITS].index("ICAL")
    ibcal = cascodes[cal].gate_buses["IBCAL"]
    ibmir_left = rect(cell, "met2", cascodes[0].gate_buses["IBMIR"].left, ibcal.bottom,
                      centre(cal) - MIRROR_UNIT_PITCH / 2 + 0.3, ibcal.top)
    ibmir_right = rect(cell, "met2", centre(cal) + MIRROR_UNIT_PITCH / 2 - 0.3, ibcal.bottom,
                       cascodes[-1].gate_buses["IBMIR"].right, ibcal.top)
    note(cell, "IBCAL", ibcal.center().x, ibcal.center().y)
    bridge(cell, cascodes[0].buses["IREP"], cascodes[2].buses["IREP"])
    bridge(cell, cascodes[9].buses["IREP"], cascodes[11].buses["IREP"])

    # The six replica units are interchangeable in LVS, so their drain nodes
    # carry text labels; the extracted netlist then keeps their names for probes.
    for drain, _ in MIRROR_UNITS:
        bus = units.buses[drain]
        note(cell, drain, bus.center().x, bus.center().y)

    # drain nodes down from the unit row, outputs down to the channel
    for k, (drain, output) in enumerate(MIRROR_UNITS):
        wiring.trunk(drain, centre(k) - 0.7, units.buses[drain], cascodes[k].buses[drain], channel=False)
        if output == "IT":
            wiring.trunk("IT", centre(k) + 0.7, units.gate_buses["IT"], cascodes[k].buses["IT"])
        elif output != "IREP":
            wiring.trunk(output, centre(k) + 0.7, cascodes[k].buses[output])
    wiring.trunk("IREP", centre(1) + 0.7, cascodes[1].buses["IREP"])
    wiring.trunk("IREP", centre(10) + 0.7, cascodes[10].buses["IREP"])
    wiring.trunk("IBMIR", centre(cal) - MIRROR_UNIT_PITCH / 2, ibmir_left)
    wiring.trunk("IBMIR", centre(cal) + MIRROR_UNIT_PITCH / 2, ibmir_right)
    wiring.trunk("IBCAL", centre(cal) - 0.7, ibcal)

    # ring down to the VDDA track, between units where no trunk runs
    x = centre(2) + MIRROR_UNIT_PITCH / 2
    wiring.trunk("VDDA", x, db.DBox(x - 0.2, ring_bottom + 0.05, x + 0.2, ring_bottom + TAP_WIDTH - 0.05),
                 bottom="met1")

    # ------------------------------------------------------------------------
    # Small devices under the channel: cascode bias, pull-ups, PD inverter
    # ------------------------------------------------------------------------

    bias = placed(cell, "pfet_01v8", 4, 4, ["VDDA", "IBMIR"], "IBMIR", x=2.0, y=MIRROR_SMALL_Y)
    pullups = placed(cell, "pfet_01v8", 1, 0.5, ["IT", "VDDA", "IBMIR"], "PDB", x=8.5, y=MIRROR_SMALL_Y)
    inverter_p = placed(cell, "pfet_01v8", 1, 0.5, ["VDDA", "PDB"], "PD", x=12.5, y=MIRROR_SMALL_Y)
    inverter_n = placed(cell, "nfet_01v8", 0.5, 0.5, ["VSSA", "PDB"], "PD", x=17.0, y=MIRROR_SMALL_Y)

    ntap_y = MIRROR_SMALL_Y - 1.1
    tap_strip(cell, "n", 1.5, ntap_y, 14.0, ntap_y + TAP_WIDTH)
    for row in (bias, pullups, inverter_p):
        tie_down(cell, row, "VDDA", ntap_y + 0.2)
    clamp = placed(cell, "nfet_01v8", 4, 1, ["IT", "K", "IR", "K", "IT"], ["IT", "PDB", "PDB", "IT"], x=22.9,
                   y=MIRROR_SMALL_Y)

    # wake-up booster: limiter row with its two switches, comparison sink,
    # inverter, then the sense copy and pull-ups in an n-well of their own
    limiter = placed(cell, "nfet_01v8", 3, 1, ["IT", "BS"] + ["BL", "BS"] * 4 + ["BL", "VSSA"],
                     ["BG"] + ["IR"] * 9 + ["PDB"], x=MIRROR_BOOST_X, y=MIRROR_SMALL_Y)
    compare = placed(cell, "nfet_01v8", 4, 4, ["VSSA", "SN", "VSSA"], "IR", x=limiter.diffusion.right + 2.0,
                     y=MIRROR_SMALL_Y)
    boost_n = placed(cell, "nfet_01v8", 1, 0.5, ["VSSA", "BG"], "SN", x=compare.diffusion.right + 2.0,
                     y=MIRROR_SMALL_Y)
    tap_strip(cell, "p", 16.5, ntap_y, boost_n.diffusion.right + 0.5, ntap_y + TAP_WIDTH)
    for row in (limiter, compare, boost_n):
        tie_down(cell, row, "VSSA", ntap_y + 0.2)

    island_x = boost_n.diffusion.right + 2.5
    sense = placed(cell, "pfet_01v8", 3.375, 1.35, ["VDDA", "SN", "VDDA"], "IT", x=island_x, y=MIRROR_SMALL_Y)
    boost_p = placed(cell, "pfet_01v8", 1, 0.5, ["SN", "VDDA", "BG"], ["PDB", "SN"],
                     x=sense.diffusion.right + 1.5, y=MIRROR_SMALL_Y)

    # ICAL's switch: pull-ups in the booster's n-well, the pass device on the p-tap
    lift = placed(cell, "pfet_01v8", 1, 0.5, ["IBCAL", "VDDA", "IBCAL"], ["ICALON", "PDB"],
                  x=boost_p.diffusion.right + 1.5, y=MIRROR_SMALL_Y)
    passing = placed(cell, "nfet_01v8", 1, 0.5, ["IBMIR", "IBCAL"], "ICALON", x=MIRROR_SWITCH_X, y=MIRROR_SMALL_Y)

    island_right = lift.diffusion.right
    tap_strip(cell, "n", island_x, ntap_y, island_right, ntap_y + TAP_WIDTH)
    for row in (sense, boost_p, lift):
        tie_down(cell, row, "VDDA", ntap_y + 0.2)
    rect(cell, "nwell", island_x - 1.0, 0.0, island_right + 1.0, MIRROR_CHANNEL_Y)
    tie_down(cell, inverter_n, "VSSA", ntap_y + 0.2)

    wiring.trunk("IBMIR", 4.0, bias.buses["IBMIR"], bias.gate_buses["IBMIR"])
    wiring.trunk("VDDA",  5.6, db.DBox(5.4, ntap_y + 0.05, 5.8, ntap_y + TAP_WIDTH - 0.05), bottom="met1")
    wiring.trunk("IT",    8.5, pullups.buses["IT"])
    wiring.trunk("PDB",   9.45, pullups.gate_buses["PDB"])
    wiring.trunk("IBMIR", 10.4, pullups.buses["IBMIR"])
    wiring.trunk("PD",    12.5, inverter_p.gate_buses["PD"])
    wiring.trunk("PDB",   13.7, inverter_p.buses["PDB"])
    wiring.trunk("PD",    17.0, inverter_n.gate_buses["PD"])
    wiring.trunk("PDB",   17.9, inverter_n.buses["PDB"])
    wiring.trunk("IT",    23.5, clamp.buses["IT"], clamp.gate_buses["IT"])
    wiring.trunk("PDB",   24.7, clamp.gate_buses["PDB"])
    wiring.trunk("IR",    26.2, clamp.buses["IR"])

    def at(row, k):
        return row.stripes[k]

    wiring.trunk("IT",  at(limiter, 0), limiter.buses["IT"])
    wiring.trunk("BG",  at(limiter, 1), limiter.gate_buses["BG"])
    wiring.trunk("IR",  at(limiter, 5), limiter.gate_buses["IR"])
    wiring.trunk("PDB", at(limiter, 11), limiter.gate_buses["PDB"])
    wiring.trunk("IR",  at(compare, 0), compare.gate_buses["IR"])
    wiring.trunk("SN",  at(compare, 1), compare.buses["SN"])
    wiring.trunk("SN",  at(boost_n, 0), boost_n.gate_buses["SN"])
    wiring.trunk("BG",  at(boost_n, 1), boost_n.buses["BG"])
    wiring.trunk("IT",  at(sense, 0), sense.gate_buses["IT"])
    wiring.trunk("SN",  at(sense, 1), sense.buses["SN"])
    wiring.trunk("VDDA", at(sense, 2) + 0.7, db.DBox(at(sense, 2) + 0.5, ntap_y + 0.05, at(sense, 2) + 0.9,
                                                     ntap_y + TAP_WIDTH - 0.05), bottom="met1")
    wiring.trunk("PDB", at(boost_p, 0), boost_p.gate_buses["PDB"])
    wiring.trunk("SN",  at(boost_p, 1), boost_p.buses["SN"], boost_p.gate_buses["SN"])
    wiring.trunk("BG",  at(boost_p, 2), boost_p.buses["BG"])
    wiring.trunk("ICALON", at(lift, 0), lift.gate_buses["ICALON"])
    wiring.trunk("PDB",    at(lift, 1), lift.gate_buses["PDB"])
    wiring.trunk("IBCAL",  at(lift, 2), lift.buses["IBCAL"])

    # the pass device's gate bus runs right to a third trunk
    bus = passing.gate_buses["ICALON"]
    reach = rect(cell, "met2", bus.left, bus.bottom, bus.right + 0.9, bus.top)
    wiring.trunk("IBMIR",  at(passing, 0), passing.buses["IBMIR"])
    wiring.trunk("IBCAL",  at(passing, 1), passing.buses["IBCAL"])
    wiring.trunk("ICALON", reach.right - 0.3, reach)

    # n-wells: the rows and channel in one, the small PMOS in a notch that
    # keeps the inverter's NMOS out
    top = ring_top + TAP_WIDTH + 0.5
    right = ring_right + 0.5
    rect(cell, "nwell", 0.0, MIRROR_CHANNEL_Y - 0.3, right, top)
    rect(cell, "nwell", 0.0, 0.0, 14.7, MIRROR_CHANNEL_Y)

    # ------------------------------------------------------------------------
    # Channel and ports
    # ------------------------------------------------------------------------

    tracks = {net: wiring.track(net) for net in MIRROR_CHANNEL}

    # ports at the right end of their tracks, in two columns
    for name in MIRROR_PORTS:
        x = right - 2.4 if MIRROR_CHANNEL.index(name) % 2 == 0 else right - 1.0
        bus_port(cell, name, tracks[name], x)
        middle = tracks[name].center().y
        wiring.shapes.append((name, db.DBox(x - 0.3, middle - 0.3, x + 0.3, middle + 0.3)))

    port(cell, "VDDA", 2.0, ring_top, 3.0, ring_top + TAP_WIDTH, bottom="met1")
    port(cell, "VSSA", 19.0, ntap_y, 20.0, ntap_y + TAP_WIDTH, bottom="met1")
    bus = clamp.buses["IR"]
    port(cell, "IR", 25.5, bus.bottom, 25.9, bus.top)
    wiring.shapes.append(("IR", db.DBox(25.4, bus.bottom - 0.15, 26.0, bus.top + 0.15)))
    wiring.shapes.append(("VSSA", db.DBox(19.0, ntap_y - 0.1, 20.0, ntap_y + TAP_WIDTH + 0.1)))

    clashes = wiring.clashes()
    if clashes:
        raise ValueError("met3 too close: " + "; ".join(clashes))


# ----------------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------------

BLOCKS = {
    "seabias_ref":    draw_seabias_ref,
    "seabias_dac":    draw_seabias_dac,
    "seabias_mirror": draw_seabias_mirror,
}


def write(name, draw, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw(cell)
    path = Path(folder) / f"{name}.gds"
    layout.write(str(path))
    print(f"wrote {path}")


def main(argv):
    if not argv:
        sys.exit("usage: seabias_core.py FOLDER [CELL ...]")
    folder = Path(argv[0])
    folder.mkdir(parents=True, exist_ok=True)
    for name in argv[1:] or list(BLOCKS):
        if name not in BLOCKS:
            sys.exit(f"no block {name}")
        write(name, BLOCKS[name], folder)


if __name__ == "__main__":
    main(sys.argv[1:])
