# ----------------------------------------------------------------------------
# arrangement.py  matched arrangements read back from drawn GDS
# ----------------------------------------------------------------------------

import math
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

from seabias_core import GRID, LAYERS, PINS  # noqa: E402

# centroids and mirrored sites agree to half a drawing grid step, um
TOLERANCE = GRID / 2

KIT_PREFIX = "sky130_fd_pr__"

# layers that every drawn block has
REQUIRED = ["diff", "tap", "poly", "licon", "nsdm", "psdm", "li1", "mcon", "met1", "via", "met2", "via2", "met3"]


class ArrangementError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    kind: str
    x: float
    y: float
    w: float
    l: float
    gate: str
    left: str
    right: str
    axis: str
    head: str
    island: int

    @property
    def tied(self):
        return self.gate == self.left == self.right


@dataclass(frozen=True)
class Strip:
    x: float
    y: float
    w: float
    l: float
    ends: tuple


@dataclass(frozen=True)
class Unit:
    fingers: tuple
    source: str
    drain: str
    gate: str

    @property
    def x(self):
        return sum(f.x for f in self.fingers) / len(self.fingers)

    @property
    def y(self):
        return sum(f.y for f in self.fingers) / len(self.fingers)

    @property
    def dummy(self):
        return self.source == self.drain == self.gate

    @property
    def width(self):
        return sum(f.w for f in self.fingers)

    @property
    def shape(self):
        """Everything that must agree between matched units."""
        return tuple((f.kind, round(f.w, 3), round(f.l, 3), f.axis, f.head) for f in self.fingers)


@dataclass(frozen=True)
class Leaf:
    name: str
    model: str
    nets: tuple
    w: float
    l: float
    m: int


@dataclass
class Report:
    block: str
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)

    def expect(self, holds, message):
        if not holds:
            self.failures.append(message)

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------


def read_schematic(path, top):
    """Kit devices of one subcircuit, flattened, with hierarchical names for internal nets."""
    path = Path(path)
    if not path.is_file():
        raise ArrangementError(f"{path}: no such schematic")
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ArrangementError(f"{path}: continuation with nothing to continue")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    subckts, current = {}, None
    for text in lines:
        tokens = text.split()
        word = tokens[0].lower()
        if word == ".subckt":
            current = (tokens[1], tokens[2:], [])
        elif word == ".ends":
            if current is None:
                raise ArrangementError(f"{path}: .ends without .subckt")
            subckts[current[0]] = current
            current = None
        elif word.startswith("x") and current is not None:
            current[2].append(tokens)
        else:
            raise ArrangementError(f"{path}: cannot read '{text}'")
    if top not in subckts:
        raise ArrangementError(f"{path}: no subcircuit {top}")

    leaves = []

    def flatten(name, nets, prefix):
        _, ports, instances = subckts[name]
        local = dict(zip(ports, nets))
        for tokens in instances:
            positional = [t for t in tokens if "=" not in t]
            params = dict(t.lower().split("=", 1) for t in tokens if "=" in t)
            target = positional[-1]
            mapped = tuple(local.get(net, prefix + net) for net in positional[1:-1])
            if target in subckts:
                flatten(target, mapped, prefix + positional[0] + ".")
            elif target.startswith(KIT_PREFIX):
                try:
                    leaves.append(Leaf(prefix + positional[0], target[len(KIT_PREFIX):], mapped,
                                       float(params["w"]), float(params["l"]), int(params.get("m", 1))))
                except (KeyError, ValueError) as error:
                    raise ArrangementError(f"{path}: {positional[0]} has no usable w, l or m ({error})")
            else:
                raise ArrangementError(f"{path}: {positional[0]} instantiates unknown {target}")

    flatten(top, subckts[top][1], "")
    return leaves


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------


def polygons_at(region, points, dbu):
    """For each point in um, the index of the polygon of region that holds it, or None."""
    polygons = list(region.merged().each())
    buckets = defaultdict(list)
    step = 10.0
    for index, polygon in enumerate(polygons):
        box = polygon.bbox()
        for column in range(math.floor(box.left * dbu / step), math.floor(box.right * dbu / step) + 1):
            buckets[column].append(index)
    found = []
    for x, y in points:
        point = db.Point(round(x / dbu), round(y / dbu))
        hits = [index for index in buckets[math.floor(x / step)]
                if polygons[index].bbox().contains(point) and polygons[index].inside(point)]
        found.append(hits[0] if len(hits) == 1 else None)
    return polygons, found


def extract(path):
    """MOS fingers and res_high_po strips of a GDS's top cell, with nets and positions in um."""
    path = Path(path)
    if not path.is_file():
        raise ArrangementError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ArrangementError(f"{path}: cannot read ({error})")
    if len(layout.top_cells()) != 1:
        raise ArrangementError(f"{path}: {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()
    dbu = layout.dbu

    missing = [name for name in REQUIRED if layout.find_layer(*LAYERS[name]) is None
               or top.bbox_per_layer(layout.find_layer(*LAYERS[name])).empty()]
    if missing:
        raise ArrangementError(f"{path}: no shapes on {', '.join(missing)}")

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return l2n.make_polygon_layer(layout.layer(*LAYERS[name]), name)

    shapes = {name: layer(name) for name in LAYERS}
    gate = shapes["poly"] & shapes["diff"]
    diffusion = shapes["diff"] - gate
    body = shapes["poly"] & shapes["poly_res"]
    poly = shapes["poly"] - shapes["poly_res"]
    nsd, psd = diffusion & shapes["nsdm"], diffusion & shapes["psdm"]
    gate_p = gate.interacting(shapes["psdm"])
    gates = {
        "nfet_01v8":     gate.interacting(shapes["nsdm"]),
        "pfet_01v8":     gate_p.not_interacting(shapes["lvtn"]),
        "pfet_01v8_lvt": gate_p.interacting(shapes["lvtn"]),
    }
    sd = {"nfet_01v8": nsd, "pfet_01v8": psd, "pfet_01v8_lvt": psd}

    for kind, region in gates.items():
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": sd[kind], "G": region, "P": poly})
    l2n.extract_devices(db.DeviceExtractorResistor("res_high_po", 1.0), {"R": body, "C": poly})

    # conductors and cuts
    for conductor in (nsd, psd, shapes["tap"], poly, shapes["li1"], shapes["met1"], shapes["met2"],
                      shapes["met3"], shapes["met4"]):
        l2n.connect(conductor)
    for lower in (nsd, psd, shapes["tap"], poly):
        l2n.connect(lower, shapes["licon"])
    l2n.connect(shapes["licon"], shapes["li1"])
    for lower, cut, upper in (("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"),
                              ("met3", "via3", "met4")):
        l2n.connect(shapes[cut])
        l2n.connect(shapes[lower], shapes[cut])
        l2n.connect(shapes[cut], shapes[upper])

    # port labels and net notes name the nets
    for metal in ("met1", "met2", "met3", "met4"):
        for purpose in (PINS[metal], (LAYERS[metal][0], 5)):
            l2n.connect(shapes[metal], l2n.make_text_layer(layout.layer(*purpose)))
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise ArrangementError(f"{path}: the netlist has no circuit {top.name}")

    def name(net):
        if net is None:
            raise ArrangementError(f"{path}: a terminal has no net")
        return net.expanded_name()

    mosfets, strips = [], []
    for device in circuit.each_device():
        where = device.trans.disp
        kind = device.device_class().name
        if kind == "res_high_po":
            ends = tuple(name(device.net_for_terminal(k)) for k in range(2))
            strips.append(Strip(where.x, where.y, device.parameter("W"), device.parameter("L"), ends))
        else:
            mosfets.append((device, kind, where.x, where.y))
    if not mosfets:
        raise ArrangementError(f"{path}: no transistor found")

    # Gate box, head side and diffusion island of each finger are read from flat
    # regions, because KLayout's deep regions hand out overlapping pieces.
    flat = {name: db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))) for name in ("diff", "poly", "poly_res")}
    centres = [(x, y) for _, _, x, y in mosfets]
    gate_shapes, gate_at = polygons_at(flat["poly"] & flat["diff"], centres, dbu)
    poly_shapes, poly_at = polygons_at(flat["poly"] - flat["poly_res"], centres, dbu)
    _, island_at = polygons_at(flat["diff"], centres, dbu)

    fingers = []
    for (device, kind, x, y), g, p, island in zip(mosfets, gate_at, poly_at, island_at):
        if g is None or p is None or island is None:
            raise ArrangementError(f"{path}: no single gate, poly or diffusion under the {kind} at ({x:.3f}, {y:.3f})")
        box = gate_shapes[g].bbox().to_dtype(dbu)
        reach = poly_shapes[p].bbox().to_dtype(dbu)
        length = device.parameter("L")
        if math.isclose(box.width(), length, abs_tol=1e-3):
            axis = "x"
            probes = [(box.left - 0.01, y), (box.right + 0.01, y)]
            above, below = reach.top - box.top, box.bottom - reach.bottom
        elif math.isclose(box.height(), length, abs_tol=1e-3):
            axis = "y"
            probes = [(x, box.bottom - 0.01), (x, box.top + 0.01)]
            above, below = reach.right - box.right, box.left - reach.left
        else:
            raise ArrangementError(f"{path}: the gate at ({x:.3f}, {y:.3f}) is not a rectangle of length {length}")
        head = "top" if above > below + 1e-3 else "bottom" if below > above + 1e-3 else "both"
        sides = [name(l2n.probe_net(sd[kind], db.DPoint(*point))) for point in probes]
        fingers.append(Finger(kind, round(x, 4), round(y, 4), device.parameter("W"), length,
                              name(device.net_for_terminal(1)), sides[0], sides[1], axis, head, island))
    return fingers, strips

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------


def island_units(fingers):
    """Units drawn each in a diffusion of their own, the drain shared between the fingers."""
    islands = defaultdict(list)
    for finger in fingers:
        islands[finger.island].append(finger)
    units = []
    for members in islands.values():
        members.sort(key=lambda f: f.x)
        nets = [members[0].left] + [f.right for f in members]
        if any(a.right != b.left for a, b in zip(members, members[1:])):
            raise ArrangementError(f"the fingers at x = {members[0].x:.2f} do not share their stripes")
        if len({f.gate for f in members}) != 1 or nets[0] != nets[-1] or len(set(nets[0::2])) != 1 \
                or len(set(nets[1::2])) != 1:
            raise ArrangementError(f"the unit at ({members[0].x:.2f}, {members[0].y:.2f}) has stripes {nets}")
        units.append(Unit(tuple(members), nets[0], nets[1], members[0].gate))
    return units


def row_units(fingers, supply):
    """A row's units from the left: tied fingers alone, others in pairs around a drain stripe."""
    ordered = sorted(fingers, key=lambda f: f.x)
    units, k = [], 0
    while k < len(ordered):
        finger = ordered[k]
        if finger.tied:
            units.append(Unit((finger,), finger.left, finger.right, finger.gate))
            k += 1
            continue
        pair = ordered[k:k + 2]
        if len(pair) < 2 or pair[0].right != pair[1].left or pair[0].left != pair[1].right \
                or pair[0].left != supply or pair[0].gate != pair[1].gate:
            raise ArrangementError(f"the finger at x = {finger.x:.2f} does not pair around a drain")
        units.append(Unit(tuple(pair), supply, pair[0].right, finger.gate))
        k += 2
    return units


def expected_units(leaves, unit_width, what):
    """Units of the drawn width that the schematic's devices add up to."""
    total = sum(leaf.w * leaf.m for leaf in leaves)
    count = total / unit_width
    if not math.isclose(count, round(count), abs_tol=1e-6):
        raise ArrangementError(f"{what}: {total:g} um of the schematic is not a whole number of {unit_width:g} um units")
    return round(count)


def same_count(drawn, schematic, what):
    if drawn != schematic:
        raise ArrangementError(f"{what}: {drawn} drawn, the schematic has {schematic}")


def named(fingers, nets):
    """Stop unless every one of nets carries its label somewhere in the layout."""
    found = {net for f in fingers for net in (f.gate, f.left, f.right)}
    missing = [net for net in nets if net not in found]
    if missing:
        raise ArrangementError(f"layout: no net labelled {', '.join(missing)}")

# ----------------------------------------------------------------------------
# Sites and centroids
# ----------------------------------------------------------------------------


def centroid(units):
    if not units:
        raise ArrangementError("a centroid needs at least one unit")
    return (sum(u.x for u in units) / len(units), sum(u.y for u in units) / len(units))


def offset(units, centre):
    """Centroid less centre, (dx, dy) in um."""
    x, y = centroid(units)
    return (x - centre[0], y - centre[1])


def worst(offsets):
    """Name and length of the largest of named (dx, dy) offsets."""
    if not offsets:
        raise ArrangementError("no offsets to judge")
    name = max(offsets, key=lambda key: math.hypot(*offsets[key]))
    return name, math.hypot(*offsets[name])


class Grid:
    """Units on a full rectangular grid of sites, indexed from the centre site."""

    def __init__(self, units, what):
        xs = sorted({round(u.x, 3) for u in units})
        ys = sorted({round(u.y, 3) for u in units})
        if len(xs) % 2 == 0 or len(ys) % 2 == 0:
            raise ArrangementError(f"{what}: {len(xs)} columns by {len(ys)} rows has no centre site")
        self.columns, self.rows = len(xs), len(ys)
        self.centre = ((xs[0] + xs[-1]) / 2, (ys[0] + ys[-1]) / 2)
        self.pitch = (self.spacing(xs), self.spacing(ys))
        self.sites = {}
        for unit in units:
            site = (ys.index(round(unit.y, 3)) - len(ys) // 2, xs.index(round(unit.x, 3)) - len(xs) // 2)
            if site in self.sites:
                raise ArrangementError(f"{what}: two units at site {site}")
            self.sites[site] = unit
        if len(self.sites) != len(xs) * len(ys):
            raise ArrangementError(f"{what}: {len(self.sites)} units on a {len(ys)} by {len(xs)} grid")

    @staticmethod
    def spacing(values):
        steps = {round(b - a, 3) for a, b in zip(values, values[1:])}
        return steps.pop() if len(steps) == 1 else None

    def site_of(self, unit):
        return next(site for site, found in self.sites.items() if found is unit)

    def ring(self):
        return [self.sites[(r, c)] for (r, c) in self.sites
                if abs(r) == self.rows // 2 or abs(c) == self.columns // 2]


def asymmetric(grid, members):
    """Sites of members whose mirror through the centre is not a member too."""
    inside = {id(u) for u in members}
    return [site for site in map(grid.site_of, members) if id(grid.sites[(-site[0], -site[1])]) not in inside]

# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------


def code_input(net, devices):
    """The code input that drives the switch of a drain net, through the switch's two inverters.

    devices are (gate, terminals) pairs of the drawn or the schematic
    netlist; the walk needs exactly one device at each step.
    """
    def only(found, step):
        found = set(found)
        if len(found) != 1:
            raise ArrangementError(f"the switch of {net} has {len(found)} {step}")
        return found.pop()

    switch = only((gate for gate, terminals in devices if net in terminals and "IT" in terminals), "series gates")
    buffered = only((gate for gate, terminals in devices if switch in terminals), "buffer inputs")
    return only((gate for gate, terminals in devices if buffered in terminals), "code inputs")


DAC_GROUPS = ["input diode", "base", "B5", "B4", "B3", "B2", "B1", "B0"]


def dac_schematic(leaves, ground="VSSA"):
    """Unit length, the devices of each group and of the half cell, and the half cell's code input."""
    units = [leaf for leaf in leaves if leaf.model == "nfet_01v8" and leaf.nets[1] == "IR"]
    lengths = {leaf.l for leaf in units}
    if len(lengths) != 1:
        raise ArrangementError(f"schematic: the DAC's units have lengths {sorted(lengths)}")
    devices = [(leaf.nets[1], (leaf.nets[0], leaf.nets[2])) for leaf in leaves]
    upper = [leaf for leaf in units if leaf.nets[2] != ground]
    half = upper + [leaf for leaf in units if leaf.nets[0] in {h.nets[2] for h in upper}]
    groups = defaultdict(list)
    for leaf in units:
        if leaf in half:
            continue
        if leaf.nets[0] == "IR":
            groups["input diode"].append(leaf)
        elif leaf.nets[0] == "IT":
            groups["base"].append(leaf)
        else:
            groups[code_input(leaf.nets[0], devices)].append(leaf)
    if not upper:
        raise ArrangementError("schematic: the DAC has no half cell")
    return lengths.pop(), groups, half, code_input(upper[0].nets[0], devices)


def judge_dac(fingers, strips, leaves, ground="VSSA"):
    report = Report("seabias_dac")
    length, expected, half_leaves, half_input = dac_schematic(leaves, ground)
    devices = [(f.gate, (f.left, f.right)) for f in fingers]
    named(fingers, ("IR", "IT", ground))

    array = island_units([f for f in fingers if f.kind == "nfet_01v8" and math.isclose(f.l, length)])
    if not array:
        raise ArrangementError(f"layout: no nfet_01v8 of L = {length:g} um")
    active = [u for u in array if u.gate == "IR"]
    dummies = [u for u in array if u.gate != "IR"]
    unit_width = array[0].width

    # groups by drain, the half cell by its middle node
    inner = {u.source for u in active if u.source != ground}
    upper = [u for u in active if u.source in inner]
    lower = [u for u in active if u.drain in inner]
    groups = defaultdict(list)
    for unit in active:
        if unit in upper or unit in lower:
            continue
        if unit.drain == "IR":
            groups["input diode"].append(unit)
        elif unit.drain == "IT":
            groups["base"].append(unit)
        else:
            groups[code_input(unit.drain, devices)].append(unit)

    # counts against the schematic
    for name in DAC_GROUPS:
        same_count(len(groups.get(name, [])), expected_units(expected.get(name, []), unit_width, name), f"units of {name}")
    unknown = set(groups) - set(DAC_GROUPS)
    if unknown:
        raise ArrangementError(f"groups with no schematic counterpart: {sorted(unknown)}")
    same_count(len(upper) + len(lower), expected_units(half_leaves, unit_width, "half cell"), "units of the half cell")
    if upper and code_input(upper[0].drain, devices) != half_input:
        raise ArrangementError(f"the half cell's switch is driven by {code_input(upper[0].drain, devices)}, not {half_input}")

    # sites
    grid = Grid(array, "DAC array")
    centre = grid.centre
    report.figures["sites"] = (grid.columns, grid.rows)
    report.figures["centre um"] = centre
    report.figures["pitch um"] = grid.pitch

    # one device, one orientation
    shapes = Counter(u.shape for u in array)
    report.figures["unit shapes"] = len(shapes)
    report.expect(len(shapes) == 1, f"the DAC's units are drawn in {len(shapes)} shapes or orientations")

    # dummy ring
    ring = grid.ring()
    live = [grid.site_of(u) for u in ring if u not in dummies]
    report.figures["dummies"] = len(dummies)
    report.figures["ring sites"] = len(ring)
    report.expect(not live, f"active units on the DAC's dummy ring at {live}")
    loose = [grid.site_of(u) for u in dummies if {u.gate, u.drain, u.source} != {ground}]
    report.expect(not loose, f"dummies not tied to {ground} at {loose}")

    # common centroid of every group
    offsets = {name: offset(groups[name], centre) for name in DAC_GROUPS}
    offsets["half cell"] = offset(upper + lower, centre)
    for name, (dx, dy) in offsets.items():
        report.figures[f"{name} offset um"] = (dx, dy)
        report.expect(math.hypot(dx, dy) <= TOLERANCE,
                      f"{name}: centroid ({dx:+.4f}, {dy:+.4f}) um from the array's centre")
    for name in DAC_GROUPS:
        stray = asymmetric(grid, groups[name])
        report.expect(not stray, f"{name}: sites {stray} have no mirror in the group")
    name, largest = worst(offsets)
    report.figures["largest offset um"] = largest
    report.figures["largest offset in"] = name

    # bit 0 at the centre, the half cell's devices either side of it
    bit0 = grid.site_of(groups["B0"][0])
    report.figures["B0 site"] = bit0
    report.expect(bit0 == (0, 0), f"B0: unit at site {bit0}, not at the centre site")
    beside = sorted(grid.site_of(u) for u in upper + lower)
    report.figures["half cell sites"] = beside
    report.expect(beside == [(0, -1), (0, 1)], f"half cell: devices at sites {beside}, not either side of the centre")
    return report

# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

# ICAL's cascode takes its gate from IBCAL, which its switch joins to IBMIR
MIRROR_CASCODE_GATES = ("IBMIR", "IBCAL")


def mirror_outputs(leaves, unit_model, gate, cascode_gates):
    """The schematic's units and cascodes, the units on each drain node, and each node's output."""
    cascodes = [leaf for leaf in leaves if leaf.nets[1] in cascode_gates and leaf.nets[0] not in cascode_gates]
    cascoded = {net for c in cascodes for net in (c.nets[0], c.nets[2])}

    # A device on the gate line whose drain meets no cascode (the wake-up
    # booster's sense copy) is no unit of the mirror.
    units = [leaf for leaf in leaves if leaf.model == unit_model and leaf.nets[1] == gate and leaf.nets[0] in cascoded]
    drains = defaultdict(list)
    for leaf in units:
        drains[leaf.nets[0]].append(leaf)
    outputs = {}
    for node in drains:
        far = {c.nets[0] if c.nets[2] == node else c.nets[2] for c in cascodes if node in (c.nets[0], c.nets[2])}
        if len(far) != 1:
            raise ArrangementError(f"schematic: the unit on {node} reaches {sorted(far)} through its cascode")
        outputs[node] = far.pop()
    return units, cascodes, drains, outputs


def judge_mirror(fingers, strips, leaves, gate="IT", cascode_gates=MIRROR_CASCODE_GATES, supply="VDDA"):
    report = Report("seabias_mirror")
    units_sch, cascodes_sch, drains_sch, outputs_sch = mirror_outputs(leaves, "pfet_01v8", gate, cascode_gates)
    unit_l = {leaf.l for leaf in units_sch}
    cascode_l = {leaf.l for leaf in cascodes_sch}
    if len(unit_l) != 1 or len(cascode_l) != 1:
        raise ArrangementError("schematic: the mirror's units or cascodes differ in length")
    unit_l, cascode_l = unit_l.pop(), cascode_l.pop()

    named(fingers, (gate, *cascode_gates, supply))

    # unit row: the mirror's fingers and the tied fingers of the same device
    row = [f for f in fingers if f.kind == "pfet_01v8" and math.isclose(f.l, unit_l) and (f.gate == gate or f.tied)]
    levels = {f.y for f in row}
    report.figures["unit rows"] = len(levels)
    report.expect(len(levels) == 1, f"the mirror's unit fingers lie in {len(levels)} rows")
    units = row_units(row, supply)
    dummies = [k for k, u in enumerate(units) if u.dummy]
    report.figures["dummy positions"] = dummies
    report.figures["row units"] = len(units)
    report.expect(bool(units) and units[0].dummy and units[-1].dummy, "the unit row has no dummy at each end")
    active = [u for u in units if not u.dummy]
    if not active:
        raise ArrangementError(f"layout: no mirror unit has its gate on {gate}")

    # cascode row, each pair around its output
    cascode_fingers = [f for f in fingers if f.gate in cascode_gates and math.isclose(f.l, cascode_l)
                       and f.kind == "pfet_01v8" and f.left not in cascode_gates and f.right not in cascode_gates]
    cascode_levels = {f.y for f in cascode_fingers}
    report.expect(len(cascode_levels) == 1 and cascode_levels != levels,
                  f"the cascodes lie in {len(cascode_levels)} rows, not one row of their own")
    cascodes = sorted(cascode_fingers, key=lambda f: f.x)
    if len(cascodes) % 2:
        raise ArrangementError(f"{len(cascodes)} cascode fingers do not pair")
    cascode_units = []
    for a, b in zip(cascodes[0::2], cascodes[1::2]):
        if a.right != b.left or a.left != b.right:
            raise ArrangementError(f"the cascode fingers at x = {a.x:.2f} do not share their output")
        cascode_units.append((a.left, a.right))

    # outputs of the drawn units
    nodes = {u.drain for u in active}
    outputs = {}
    for node in nodes:
        far = {o for n, o in cascode_units if n == node}
        if len(far) != 1:
            raise ArrangementError(f"layout: the unit on {node} reaches {sorted(far)} through its cascode")
        outputs[node] = far.pop()
    for output in outputs.values():
        if output.startswith("$"):
            raise ArrangementError(f"layout: a cascode's output {output} carries no label")
    drawn = Counter(outputs[u.drain] for u in active)
    unit_width = active[0].width
    schematic_count = Counter()
    for node, members in drains_sch.items():
        schematic_count[outputs_sch[node]] += expected_units(members, unit_width, f"unit on {node}")
    for output in sorted(set(drawn) | set(schematic_count)):
        same_count(drawn[output], schematic_count[output], f"mirror units of {output}")

    # order of the row and of the cascodes
    order = [outputs[u.drain] for u in active]
    report.figures["unit order"] = " ".join(order)
    report.figures["cascode order"] = " ".join(output for _, output in cascode_units)
    report.expect([node for node, _ in cascode_units] == [u.drain for u in active],
                  "the cascodes are not in the order of their units")
    shapes = Counter(u.shape for u in active)
    report.expect(len(shapes) == 1, f"the mirror's units are drawn in {len(shapes)} shapes or orientations")

    # ICAL and IOUT1 to IOUT4 adjacent to the input
    near = [k for k, output in enumerate(order) if output in ("ICAL", "IOUT1", "IOUT2", "IOUT3", "IOUT4", gate)]
    report.figures["input block"] = near
    report.expect(bool(near) and near == list(range(near[0], near[0] + len(near))),
                  f"ICAL and IOUT1 to IOUT4 are not one block with the input: {order}")
    return report

# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------


def chains(strips, stops):
    """Strips joined end to end through nets that only two strip ends share.

    Returns (strip count, set of end nets, list of strip indices) for each
    chain; a net in stops (ports, device terminals) ends a chain.
    """
    degree = Counter(net for strip in strips for net in strip.ends)
    links = defaultdict(list)
    for index, strip in enumerate(strips):
        for net in strip.ends:
            if degree[net] == 2 and net not in stops and strip.ends[0] != strip.ends[1]:
                links[net].append(index)
    seen, found = set(), []
    for start in range(len(strips)):
        if start in seen or strips[start].ends[0] == strips[start].ends[1]:
            continue
        members, frontier = [], [start]
        while frontier:
            index = frontier.pop()
            if index in seen:
                continue
            seen.add(index)
            members.append(index)
            for net in strips[index].ends:
                frontier += links.get(net, [])
        ends = Counter(net for index in members for net in strips[index].ends)
        found.append((len(members), frozenset(net for net, count in ends.items() if count == 1 or net in stops),
                      sorted(members)))
    return found


def judge_reference(fingers, strips, leaves, ground="VSSA"):
    report = Report("seabias_ref")
    by_name = {leaf.name: leaf for leaf in leaves}
    if "XMN1" not in by_name or "XMN2" not in by_name:
        raise ArrangementError("schematic: no XMN1 or XMN2")
    mn1, mn2 = by_name["XMN1"], by_name["XMN2"]
    pmos = [leaf for leaf in leaves if leaf.model == "pfet_01v8_lvt"]
    resistors = [leaf for leaf in leaves if leaf.model == "res_high_po"]
    if not pmos or not resistors:
        raise ArrangementError("schematic: no low-Vt PMOS or no res_high_po")

    if not strips:
        raise ArrangementError("layout: no res_high_po strip")
    named(fingers, (ground,))

    # MN1 by its diode, MN2 by its gate on MN1's and no terminal on ground
    diode = [f for f in fingers if f.kind == "nfet_01v8" and math.isclose(f.l, mn1.l) and ground in (f.left, f.right)
             and f.gate in (f.left, f.right) and not f.tied]
    vn = {f.gate for f in diode}
    if len(vn) != 1:
        raise ArrangementError(f"layout: MN1's fingers are on {len(vn)} gate nets")
    vn = vn.pop()
    core = [f for f in fingers if f.kind == "nfet_01v8" and f.gate == vn and math.isclose(f.l, mn2.l)
            and ground not in (f.left, f.right)]
    mn1_units, mn2_units = island_units(diode), island_units(core)
    if not mn2_units:
        raise ArrangementError("layout: no MN2 unit")
    unit_width = mn2_units[0].width
    same_count(len(mn1_units), expected_units([mn1], unit_width, "MN1"), "units of MN1")
    same_count(len(mn2_units), expected_units([mn2], unit_width, "MN2"), "units of MN2")

    grid = Grid(mn1_units + mn2_units, "MN1 and MN2")
    site = grid.site_of(mn1_units[0])
    dx, dy = offset(mn2_units, centroid(mn1_units))
    report.figures["MN sites"] = (grid.columns, grid.rows)
    report.figures["MN1 site"] = site
    report.figures["MN2 offset um"] = (dx, dy)
    report.expect((grid.rows, grid.columns) == (3, 3), f"MN1 and MN2 on a {grid.rows} x {grid.columns} grid, not 3 x 3")
    report.expect(site == (0, 0), f"MN1 at site {site}, not at the centre")
    report.expect(math.hypot(dx, dy) <= TOLERANCE, f"MN2's centroid ({dx:+.4f}, {dy:+.4f}) um from MN1")
    shapes = Counter(u.shape for u in mn1_units + mn2_units)
    report.expect(len(shapes) == 1, f"MN1 and MN2 are drawn in {len(shapes)} shapes or orientations")

    # PMOS row with a dummy at each end
    pmos_l = {leaf.l for leaf in pmos}
    if len(pmos_l) != 1:
        raise ArrangementError(f"schematic: low-Vt PMOS of lengths {sorted(pmos_l)}")
    pmos_l = pmos_l.pop()
    row = [f for f in fingers if f.kind == "pfet_01v8_lvt" and math.isclose(f.l, pmos_l)]
    levels = {f.y for f in row}
    report.figures["PMOS rows"] = len(levels)
    report.expect(len(levels) == 1, f"the PMOS mirror lies in {len(levels)} rows")
    supplies = Counter(net for f in row for net in (f.left, f.right))
    supply = supplies.most_common(1)[0][0]
    units = row_units(row, supply)
    active = [u for u in units if not u.dummy]
    dummies = [k for k, u in enumerate(units) if u.dummy]
    report.figures["PMOS units"] = len(active)
    report.figures["PMOS dummy positions"] = dummies
    same_count(len(active), expected_units(pmos, active[0].width if active else 1.0, "PMOS mirror"), "PMOS mirror units")
    report.expect(units[0].dummy and units[-1].dummy, "the PMOS row has no dummy at each end")

    # strips: one width, one row, even pitch
    strips = sorted(strips, key=lambda s: s.x)
    widths = {round(s.w, 4) for s in strips}
    lengths = {round(s.l, 4) for s in strips}
    pitches = {round(b.x - a.x, 3) for a, b in zip(strips, strips[1:])}
    report.figures["strips"] = len(strips)
    report.figures["strip widths um"] = sorted(widths)
    report.figures["strip pitches um"] = sorted(pitches)
    report.expect(len(widths) == 1 and len(lengths) == 1, f"strips of widths {sorted(widths)} and lengths {sorted(lengths)}")
    report.expect(len({s.y for s in strips}) == 1 and len(pitches) == 1, "the strips are not side by side at one pitch")
    report.expect({round(leaf.w, 4) for leaf in resistors} == widths, "the strips' width is not the schematic's")
    report.expect(strips[0].ends[0] == strips[0].ends[1] and strips[-1].ends[0] == strips[-1].ends[1],
                  "the strip bank has no dummy at each end")

    # R1 and R2 as chains, VR named after MN2's source
    vr = {u.source for u in mn2_units}
    names = {vr.pop(): "VR"} if len(vr) == 1 else {}
    stops = {f.left for f in fingers} | {f.right for f in fingers} | {f.gate for f in fingers}
    stops |= {net for s in strips for net in s.ends if not net.startswith("$")}
    drawn = []
    for count, ends, members in chains(strips, stops):
        drawn.append((count, frozenset(names.get(net, net) for net in ends)))
        report.expect(members == list(range(members[0], members[0] + count)),
                      f"the chain of {count} strips is not side by side: {members}")
    wanted = [(count, ends) for count, ends, _ in chains(
        [Strip(0, 0, leaf.w, leaf.l, leaf.nets[:2]) for leaf in resistors],
        {net for leaf in leaves if leaf.model != "res_high_po" for net in leaf.nets} | {ground})]
    report.figures["strip chains"] = sorted((count, "-".join(sorted(ends))) for count, ends in drawn)
    if sorted(drawn, key=str) != sorted(wanted, key=str):
        raise ArrangementError(f"strip chains {sorted(drawn, key=str)} drawn, the schematic has {sorted(wanted, key=str)}")
    return report

# ----------------------------------------------------------------------------
# All blocks
# ----------------------------------------------------------------------------

JUDGES = {
    "seabias_dac":    judge_dac,
    "seabias_mirror": judge_mirror,
    "seabias_ref":    judge_reference,
}


def check_block(block, gds, schematic):
    fingers, strips = extract(gds)
    return JUDGES[block](fingers, strips, read_schematic(schematic, block))


def check(gds_folder, ip_folder):
    return [check_block(block, Path(gds_folder) / f"{block}.gds", Path(ip_folder) / f"{block}.sp")
            for block in JUDGES]


def shown(value):
    if isinstance(value, float):
        return f"{round(value, 4) + 0.0:.4f}"
    if isinstance(value, tuple):
        return "(" + ", ".join(map(shown, value)) + ")"
    return str(value)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: arrangement.py GDS_FOLDER IP_FOLDER")
    failed = False
    for report in check(*argv):
        print(report.block)
        for name, value in report.figures.items():
            print(f"    {name:<24} {shown(value)}")
        for failure in report.failures:
            print(f"    FAIL  {failure}")
        failed = failed or bool(report.failures)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
