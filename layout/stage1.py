import os
import re
import sys
import tempfile
from pathlib import Path

PDK_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(PDK_PYTHON), str(PDK_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
OUT = ROOT / "build/layout"

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, NBULAY = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (32, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, MIM = (125, 0), (126, 0), (36, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# RULES AND PITCHES
# Everything below is in nm. Via sizes and enclosures are the kit's minimum, the widths a little
# over it to stay clear of the endcap rules.
CUT = 190                    # Via1 to Via4
CONT_SIZE = 160
TOPVIA = 420
PAD = 310                    # Metal1 pad around a Via1 or Cont
STUB = 260                   # Metal2 and Metal4 drops from a terminal to its track
TRACK = 300                  # Metal3 tracks and Metal4 columns
TRACK_PITCH = 560
SHIELD_PITCH = 1600          # a shielded track to its shields, a fifth of the coupling at TRACK_PITCH
COLUMN_PITCH = 600
CLEAR = 700                  # from the row's outline to the first track
GATE_BAR = 420               # poly strap below the fingers
TM1_WIDTH = 1640
CROSS = 700                  # from the Metal4 jog of a crossover to each end of the Metal5 jog
DROP_SPACE = STUB + 210      # drops from both sides of a channel closer than this must not overlap

GAP = {"mos": 600, "tap": 900, "cap": 1200, "res": 1000, "cell": 1500, "array": 2400}
TAP_EVERY = 12000            # LU.a and LU.b ask for a tie within 20 um
WELL_KEEP = 1600             # around every well, half of NBL.c between nBuLays of different nets
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Magic measures each bend of an rppd as 2.36 squares of its width, so a bent resistor is drawn
# that much shorter to extract at the schematic's length.
BEND_SQUARES = 2.36


def um(value):
    return int(round(value * 1000))


def on_grid(name, value):
    """A drawn length in um on the kit's 5 nm grid. The schematic is told when it had to move."""
    snapped = grid(um(value)) / 1000
    if abs(snapped - value) > 1e-9:
        print(f"warning: {name} drawn at {snapped:g} um, the schematic has {value:g} um (off the 5 nm grid)")
    return snapped


def grid(value, step=5):
    return int(round(value / step)) * step


# NETLIST
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = UNITS.get(match.group(2)[:1].lower(), 1.0) if match.group(2) else 1.0
    return float(match.group(1)) * scale


class Device:
    def __init__(self, name, kind, nets, params):
        self.name, self.kind, self.nets, self.params = name, kind, nets, params

    def __repr__(self):
        return f"{self.name} {self.kind} {' '.join(self.nets)}"

    def size(self):
        """What a device and its mirror image must share."""
        if self.kind in MOS:
            return (um(number(self.params["w"]) * 1e6), um(number(self.params["l"]) * 1e6), int(self.params.get("ng", "1")))
        if "w" in self.params:
            return (um(number(self.params["w"]) * 1e6), um(number(self.params["l"]) * 1e6))
        return ()

    def finger(self):
        return number(self.params["w"]) * 1e6 / int(self.params.get("ng", "1"))


def read_subckt(path, name):
    """Ports and devices of one subcircuit. Ideal elements are returned apart, by name."""
    lines, ports, devices, ideal, inside = [], None, [], [], False
    for raw in Path(path).read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text.strip())
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif head == ".ends" and inside:
            break
        elif inside and head.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append(Device(words[0], plain[-1], plain[:-1], params))
        elif inside and not head.startswith("."):
            ideal.append(words[0])
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {name}")
    return ports, devices, ideal


# GEOMETRY
class Canvas:
    """A cell being drawn."""

    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        box = db.Box(grid(min(left, right)), grid(min(bottom, top)), grid(max(left, right)), grid(max(bottom, top)))
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(name, db.Trans(grid(x), grid(y))))

    def place(self, child, x, y):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(grid(x), grid(y))))


def region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


# Via stacks between metals, each metal named by its level, TopMetal1 being 6.
METALS = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4, 5: METAL5, 6: TOPMETAL1}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4, 5: TOPVIA1}


def via(canvas, x, y, low, high):
    """Cuts from metal low to metal high at (x, y), each metal a square pad around the cut."""
    for level in range(low, high):
        canvas.square(VIAS[level], x, y, TOPVIA if level == 5 else CUT)
    pads = {1: PAD, 2: STUB, 3: TRACK, 4: STUB, 5: TOPVIA + 200 if high == 6 else PAD, 6: TM1_WIDTH}
    for level in range(low, high + 1):
        canvas.square(METALS[level], x, y, pads[level] if level in (low, high) else max(pads[level], 400))


class Terminal:
    """A point where a drop starts, on metal 2 or 4, towards the channel above (up) or below."""

    def __init__(self, net, x, y, metal, up=True):
        self.net, self.x, self.y, self.metal, self.up = net, x, y, metal, up

    def __repr__(self):
        return f"{self.net}@({self.x}, {self.y}){'^' if self.up else 'v'}"


class Item:
    """One thing of a row: its outline and terminals, and the cell that holds its drawing."""

    def __init__(self, name, outline, terminals, cell=None, kind="mos", scratch=True):
        self.name, self.outline, self.terminals = name, outline, terminals
        self.cell, self.kind, self.scratch = cell, kind, scratch
        self.flip, self.turn, self.well = False, False, None


# DEVICES
class Kit:
    def __init__(self, layout):
        # The kit's PCell library writes its preprocessed modules under fixed names in the
        # temporary folder and deletes them after loading, so two layouts drawn at once (the
        # planted-fault copies, built side by side) race for one file; each run loads it in a
        # temporary folder of its own.
        with tempfile.TemporaryDirectory(prefix="stage1-pycells-") as private:
            tempfile.tempdir = private
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
            finally:
                tempfile.tempdir = None

        self.layout, self.made = layout, {}

    def pcell(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.made:
            cell = self.layout.create_cell(kind, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"the kit has no PCell {kind}")
            self.made[key] = cell
        return self.made[key]


def mos(canvas, kit, name, kind, w, l, ng, nets, x, far=None):
    """A MOS with its active from (x, 0) up, a poly strap and gate contact below it.

    nets is (drain, gate, source). Strips alternate source, drain, source from the left. Every
    strip has its terminal at the top, unless far names the terminal (drain or source) that
    alone goes there: the other strips then have theirs at the bottom, beside the gate's.
    """
    cell = kit.pcell("nmos" if kind == "nmos" else "pmos", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)})
    active = region(cell, ACTIV).bbox()
    left = x - active.left
    canvas.place(cell, left, -active.bottom)
    strips = sorted((shape.bbox() for shape in region(cell, METAL1).each()), key=lambda box: box.left)
    fingers = sorted((shape.bbox() for shape in region(cell, GATPOLY).each()), key=lambda box: box.left)
    if len(strips) != ng + 1 or len(fingers) != ng:
        raise SystemExit(f"{name}: the PCell drew {len(strips)} strips and {len(fingers)} fingers for ng={ng}")
    drain, gate, source = nets
    top = active.height()
    terminals = []
    for index, strip in enumerate(strips):
        centre = left + strip.center().x
        up = far is None or (index % 2 == 1) == (far == "drain")
        y = top - PAD / 2 if up else PAD / 2
        canvas.box(METAL1, centre - PAD / 2, y - PAD / 2, centre + PAD / 2, y + PAD / 2)
        via(canvas, centre, y, 1, 2)
        terminals.append(Terminal(drain if index % 2 else source, centre, y, 2, up=up))

    # GATE STRAP
    # With strips ending at the bottom, the contact sits under a strip that ends at the top, clear
    # of their drops.
    finger_bottom = min(finger.bottom for finger in fingers) - active.bottom
    gate_x = left + fingers[0].center().x
    if far:
        gate_x = left + strips[1 if far == "drain" else 2 if ng > 1 else 0].center().x
    bar_top = finger_bottom + 10
    bar_bottom = finger_bottom - GATE_BAR
    bar_left = min(left + fingers[0].left, gate_x - 150)
    bar_right = max(left + fingers[-1].right, gate_x + 150)
    canvas.box(GATPOLY, bar_left, bar_bottom, bar_right, bar_top)
    gate_y = (bar_bottom + finger_bottom) / 2
    canvas.square(CONT, gate_x, gate_y, CONT_SIZE)
    via(canvas, gate_x, gate_y, 1, 2)
    terminals.append(Terminal(gate, gate_x, gate_y, 2, up=False))
    outline = db.Box(grid(left + cell.bbox().left), grid(bar_bottom - PAD / 2),
                     grid(left + cell.bbox().right), grid(top + (cell.bbox().top - active.top)))
    return Item(name, outline, terminals)


def tap(canvas, kit, kind, net, x, height):
    """A tie as tall as the row's actives. A short ntap1 beside a wide well leaves a notch in the
    nBuLay that the deck derives from the well (NBL.a)."""
    cell = kit.pcell(kind, {"w": "1u", "l": f"{max(1.0, height):g}u"})
    active = region(cell, ACTIV).bbox()
    canvas.place(cell, x - active.left, -active.bottom)
    centre = x + active.width() / 2
    via(canvas, centre, active.height() / 2, 1, 2)
    outline = db.Box(grid(x + cell.bbox().left - active.left), grid(cell.bbox().bottom - active.bottom),
                     grid(x + cell.bbox().right - active.left), grid(cell.bbox().top - active.bottom))
    return Item(f"{kind}_{net}", outline, [Terminal(net, centre, active.height() / 2, 2)], kind="tap")


def cap(canvas, kit, name, w, l, top_net, bottom_net, x):
    """A MIM from (x, 0), its plates brought up to Metal4 drops above it."""
    cell = kit.pcell("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"})
    plate = region(cell, MIM).bbox()
    bottom = region(cell, METAL5).bbox()
    left = x - bottom.left
    base = -bottom.bottom
    canvas.place(cell, left, base)
    plate = plate.moved(grid(left), grid(base))
    bottom = bottom.moved(grid(left), grid(base))

    # bottom plate: Via4 in the rim above the MIM
    rim_y = (plate.top + bottom.top) / 2
    bottom_x = bottom.left + 400
    via(canvas, bottom_x, rim_y, 4, 5)

    # top plate: a TopMetal1 tongue over the rim to a Metal5 island
    island = bottom.top + 210 + 310
    tongue_x = max(bottom_x + 1400, plate.center().x)
    canvas.box(TOPMETAL1, tongue_x - TM1_WIDTH / 2, plate.top - 1200, tongue_x + TM1_WIDTH / 2, island + TOPVIA / 2 + 420)
    canvas.square(TOPVIA1, tongue_x, island, TOPVIA)
    canvas.square(METAL5, tongue_x, island, TOPVIA + 200)
    canvas.square(VIA4, tongue_x, island, CUT)
    canvas.square(METAL4, tongue_x, island, STUB + 100)
    outline = db.Box(bottom.left, bottom.bottom, bottom.right, grid(island + TOPVIA / 2 + 420))
    return Item(name, outline, [Terminal(bottom_net, bottom_x, rim_y, 4), Terminal(top_net, tongue_x, island, 4)], kind="cap")


def resistor(canvas, kit, name, w, l, nets, x, bends=0):
    """An rppd laid along x, contacts at both ends. With bends it folds back on itself, each
    segment shortened so that the whole extracts at length l."""
    segment = (l - bends * BEND_SQUARES * w) / (bends + 1)
    cell = kit.pcell("rppd", {"w": f"{w:g}u", "l": f"{on_grid(name, segment):g}u", "b": str(bends)})
    turned = db.Trans(db.Trans.R90)
    box = cell.bbox().transformed(turned)
    move = db.Trans(grid(x - box.left), grid(-box.bottom)) * turned
    canvas.cell.insert(db.CellInstArray(cell.cell_index(), move))
    ends = sorted((shape.bbox().transformed(move) for shape in region(cell, METAL1).each()), key=lambda b: (b.left, b.bottom))
    # An odd number of bends leaves both ends on one side, one above the other: the upper one
    # drops to the channel above, the lower one to the channel below.
    highest = max(end.center().y for end in ends)
    terminals = []
    for net, end in zip(nets, ends):
        centre = end.center()
        via(canvas, centre.x, centre.y, 1, 2)
        terminals.append(Terminal(net, centre.x, centre.y, 2, up=bends % 2 == 0 or centre.y == highest))
    return Item(name, box.moved(grid(x - box.left), grid(-box.bottom)), terminals, kind="res")


ARRAY_GAP = 2600             # MIM to MIM, room for a TopVia1 on the bridge between two dummies
MID_GAP = 4800               # between the two inner rows, where the top plates' bar runs
RIM = 600                    # Metal5 of a plate beyond its MIM (MIM.c)
INSET = 380                  # TopMetal1 of a plate inside its MIM


def array(canvas, kit, devices, spec):
    """A MIM array from the pattern's rows (top first), D for a dummy, from (0, 0).

    The two inner rows share their top plate: a TopMetal1 tongue from every unit to a bar in the
    gap between the rows, which leaves through the ring on the side named by spec["side"] and
    drops to a Metal4 terminal at the bottom edge. The inner units of a column share their bottom
    plate, which a Metal4 strip under them joins and takes out of the top or bottom edge, or both
    (spec["up"] and spec["down"]). The dummies of the ring have both plates on spec["dummy"]:
    Metal5 bridges join their bottom plates, and TopMetal1 patches with a TopVia1 over those
    bridges their top plates, in every gap of the ring but the one the bar passes.
    """
    names = [line.split() for line in spec["array"]]
    rows, columns = len(names), len(names[0])
    dummy_net = spec.get("dummy", "vss")
    up, down = set(spec.get("up", [])), set(spec.get("down", []))
    if rows != 4 or any(len(line) != columns for line in names):
        raise SystemExit(f"array {spec['array']}: four rows of one length, two of them inner")
    ring = [(i, j) for i in range(rows) for j in range(columns) if names[i][j] == "D"]
    if any(0 < i < rows - 1 and 0 < j < columns - 1 for i, j in ring) or len(ring) != 2 * (rows + columns) - 4:
        raise SystemExit(f"array {spec['array']}: the dummies must form exactly the outer ring")
    inner = [(i, j) for i in (1, 2) for j in range(1, columns - 1)]
    units = {place: devices[names[place[0]][place[1]]] for place in inner}
    top_nets = {unit.nets[0] for unit in units.values()}
    if len(top_nets) != 1:
        raise SystemExit(f"array {spec['array']}: the units must share their top plate")
    for j in range(1, columns - 1):
        if units[1, j].nets[1] != units[2, j].nets[1]:
            raise SystemExit(f"array {spec['array']}: the units of a column must share their bottom plate")
        if units[1, j].nets[1] not in up | down:
            raise SystemExit(f"array {spec['array']}: {units[1, j].nets[1]} leaves on neither edge")
    sizes = {place: (um(on_grid(unit.name, number(unit.params["w"]) * 1e6)), um(on_grid(unit.name, number(unit.params["l"]) * 1e6)))
             for place, unit in units.items()}
    size = max(max(w, l) for w, l in sizes.values())
    pitch = size + ARRAY_GAP

    # PLACES
    cx = [RIM + j * pitch + size // 2 for j in range(columns)]
    cy = {3: RIM + size // 2}
    cy[2] = cy[3] + size + ARRAY_GAP
    cy[1] = cy[2] + size + MID_GAP
    cy[0] = cy[1] + size + ARRAY_GAP
    top_edge = cy[0] + size // 2 + RIM
    plates, tops = {}, {}
    for i in range(rows):
        for j in range(columns):
            w, l = sizes.get((i, j), (size, size))
            cell = kit.pcell("cmim", {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u"})
            own = region(cell, MIM).bbox()
            box = db.Box(grid(cx[j] - w / 2), grid(cy[i] - l / 2), grid(cx[j] - w / 2) + w, grid(cy[i] - l / 2) + l)
            canvas.place(cell, box.left - own.left, box.bottom - own.bottom)
            plates[i, j] = box.enlarged(RIM, RIM)
            tops[i, j] = box.enlarged(-INSET, -INSET)
    terminals = []

    # BOTTOM PLATES
    for j in range(1, columns - 1):
        net = units[1, j].nets[1]
        rims = [y for i in (1, 2) for y in (plates[i, j].top - RIM / 2, plates[i, j].bottom + RIM / 2)]
        for y in rims:
            canvas.square(VIA4, cx[j], y, CUT)
        high = top_edge if net in up else max(rims) + STUB
        low = 0 if net in down else min(rims) - STUB
        canvas.box(METAL4, cx[j] - TRACK / 2, low, cx[j] + TRACK / 2, high)
        if net in up:
            terminals.append(Terminal(net, cx[j], top_edge, 4, up=True))
        if net in down:
            terminals.append(Terminal(net, cx[j], 0, 4, up=False))

    # TOP PLATES
    right = spec.get("side", "right") == "right"
    ring_edge = plates[1, columns - 1].right if right else plates[1, 0].left
    exit_x = ring_edge + (1 if right else -1) * (210 + (TOPVIA + 200) / 2 + 1100)
    bar_y = (plates[1, 1].bottom + plates[2, 1].top) / 2
    for i, j in inner:
        edge = tops[i, j].bottom + 200 if i == 1 else tops[i, j].top - 200
        canvas.box(TOPMETAL1, cx[j] - TM1_WIDTH / 2, bar_y, cx[j] + TM1_WIDTH / 2, edge)
    far = cx[1] - TM1_WIDTH / 2 if right else cx[columns - 2] + TM1_WIDTH / 2
    canvas.box(TOPMETAL1, far, bar_y - TM1_WIDTH / 2, exit_x + (1 if right else -1) * TM1_WIDTH / 2, bar_y + TM1_WIDTH / 2)
    canvas.square(TOPVIA1, exit_x, bar_y, TOPVIA)
    canvas.square(METAL5, exit_x, bar_y, TOPVIA + 200)
    canvas.square(VIA4, exit_x, bar_y, CUT)
    canvas.box(METAL4, exit_x - TRACK / 2, 0, exit_x + TRACK / 2, bar_y + STUB)
    terminals.append(Terminal(top_nets.pop(), exit_x, 0, 4, up=False))

    # DUMMY RING
    passed = {(1, columns - 1), (2, columns - 1)} if right else {(1, 0), (2, 0)}
    for a in ring:
        for b in ((a[0], a[1] + 1), (a[0] + 1, a[1])):
            if b not in ring or not (a[0] == b[0] and a[0] in (0, rows - 1) or a[1] == b[1] and a[1] in (0, columns - 1)):
                continue
            one, two = plates[a], plates[b]
            if a[0] == b[0]:
                canvas.box(METAL5, one.right - 100, one.bottom + RIM, two.left + 100, one.top - RIM)
                middle = ((one.right + two.left) / 2, cy[a[0]])
                patch = (tops[a].right - 200, cy[a[0]] - TM1_WIDTH / 2, tops[b].left + 200, cy[a[0]] + TM1_WIDTH / 2)
            else:
                canvas.box(METAL5, one.left + RIM, two.top - 100, one.right - RIM, one.bottom + 100)
                middle = (cx[a[1]], (one.bottom + two.top) / 2)
                patch = (cx[a[1]] - TM1_WIDTH / 2, tops[b].top - 200, cx[a[1]] + TM1_WIDTH / 2, tops[a].bottom + 200)
            if {a, b} == passed:
                continue
            canvas.box(TOPMETAL1, *patch)
            canvas.square(TOPVIA1, *middle, TOPVIA)
    corner = columns - 1 if right else 0
    tie_y = plates[rows - 1, corner].bottom + RIM / 2
    canvas.square(VIA4, cx[corner], tie_y, CUT)
    canvas.box(METAL4, cx[corner] - TRACK / 2, 0, cx[corner] + TRACK / 2, tie_y + STUB)
    terminals.append(Terminal(dummy_net, cx[corner], 0, 4, up=False))

    left_edge = min(0, exit_x - 600)
    right_edge = max(plates[0, columns - 1].right, exit_x + 600)
    return Item("array", db.Box(grid(left_edge), 0, grid(right_edge), grid(top_edge)), terminals, kind="array")


# PLACEMENT
def parts(devices, split, fold=None):
    """{name: Device}, each split device replaced by its equal parts NAME.1 to NAME.n, and each
    folded one drawn with the fingers asked for."""
    fold = fold or {}
    table = {}
    for device in devices:
        count = split.get(device.name, 1)
        if device.name in fold:
            if device.kind not in MOS:
                raise SystemExit(f"{device.name}: only a MOS can be folded")
            device = Device(device.name, device.kind, device.nets, dict(device.params, ng=str(fold[device.name])))
        if count == 1:
            table[device.name] = device
            continue
        if device.kind not in MOS:
            raise SystemExit(f"{device.name}: only a MOS can be split")
        fingers = int(device.params.get("ng", "1"))
        if fingers % count and fingers != 1:
            raise SystemExit(f"{device.name}: ng={fingers} does not split into {count}")
        for index in range(1, count + 1):
            params = dict(device.params, ng=str(max(1, fingers // count)))
            params["w"] = f"{number(device.params['w']) / count * 1e6:.6g}u"
            table[f"{device.name}.{index}"] = Device(f"{device.name}.{index}", device.kind, device.nets, params)
    return table


class Mirror:
    """The nets that trade places across a cell's vertical axis, each pair written left/right."""

    def __init__(self, pairs=""):
        self.partner, self.left = {}, set()
        for pair in pairs.split():
            left, right = pair.split("/")
            self.partner[left], self.partner[right] = right, left
            self.left.add(left)

    def net(self, name):
        return self.partner.get(name, name)


def mirror_device(name, devices, mirror, taken):
    """The device that stands across the axis from this one: same kind and size, its nets
    mirrored (a MOS may swap drain and source), not placed yet. A part of a split device takes
    the same part counted from the other end."""
    device = devices[name]
    wanted = [mirror.net(net) for net in device.nets]

    def fits(other):
        candidate = devices[other]
        if candidate.kind != device.kind or candidate.size() != device.size():
            return False
        if candidate.nets == wanted:
            return True
        return device.kind in MOS and [candidate.nets[2], candidate.nets[1], candidate.nets[0]] + candidate.nets[3:] == wanted

    order = sorted(devices)
    base, _, part = name.partition(".")
    if part:
        count = sum(1 for other in devices if other.partition(".")[0] == base)
        order = [other for other in order if other.partition(".")[2] == str(count + 1 - int(part))] + order
    for other in order:
        if other != name and other not in taken and fits(other):
            return other
    raise SystemExit(f"{name}: no device left to mirror it across the axis")


def spec_names(spec, members=None):
    """Schematic devices that one entry of a row stands for. members: the devices of each block."""
    if isinstance(spec, dict) and "array" in spec:
        return [name for line in spec["array"] for name in line.split() if name != "D"]
    name = spec["name"] if isinstance(spec, dict) else spec
    return list(members[name]) if members and name in members else [name]


def row_entries(row):
    return row.get("items", []) + row.get("left", []) + row.get("centre", [])


def row_names(row, members=None):
    return [name for entry in row_entries(row) for name in spec_names(entry, members)]


def check_placement(cell, devices, rows, members=None, mirrored=()):
    placed = [name for row in rows for name in row_names(row, members)] + list(mirrored)
    twice = sorted({name for name in placed if placed.count(name) > 1})
    missing = sorted(set(devices) - set(placed))
    unknown = sorted(set(placed) - set(devices))
    problems = [f"placed twice: {' '.join(twice)}"] * bool(twice)
    problems += [f"in the schematic, not placed: {' '.join(missing)}"] * bool(missing)
    problems += [f"placed, not in the schematic: {' '.join(unknown)}"] * bool(unknown)
    if problems:
        raise SystemExit(f"{cell}: " + "; ".join(problems))


def resolve(cell, placement, devices):
    """The devices of each block and the device that mirrors each left entry, checked so that
    every device of the cell is placed exactly once. A symmetric block holds its mirror devices."""
    mirror = Mirror(placement.get("pairs", ""))
    blocks = placement.get("blocks", {})
    taken = {member for spec in [placement] + list(blocks.values()) for row in spec["rows"]
             for member in row_names(row) if member in devices}
    members, mirror_of = {}, {}

    def mirrored(rows):
        found = []
        for row in rows:
            for entry in row.get("left", []):
                for member in spec_names(entry, members):
                    mirror_of[member] = mirror_device(member, devices, mirror, taken)
                    taken.add(mirror_of[member])
                    found.append(mirror_of[member])
        return found

    for block, spec in blocks.items():
        members[block] = [member for row in spec["rows"] for member in row_names(row)] + mirrored(spec["rows"])
    check_placement(cell, devices, placement["rows"], members, mirrored(placement["rows"]))
    return members, mirror_of


# ROWS
class Context:
    """What drawing one cell needs: its devices and placement, the cells drawn so far."""

    def __init__(self, layout, kit, name, placement, devices, cells, mirror):
        self.layout, self.kit, self.name, self.placement = layout, kit, name, placement
        self.devices, self.cells, self.mirror = devices, cells, mirror
        self.blocks = placement.get("blocks", {})
        self.members, self.scratch = {}, []

    def canvas(self, stem):
        canvas = Canvas(self.layout, f"{self.name}${stem}${len(self.scratch)}")
        self.scratch.append(canvas.cell)
        return canvas


def instance(drawn, name, nets):
    """An item standing for a drawn cell, its pins as terminals, each on the net given for its port."""
    outline = drawn["outline"]
    terminals = [Terminal(nets[port], x, outline.top if edge == "top" else outline.bottom, 4, up=edge == "top")
                 for port, places in drawn["pins"].items() for x, edge in places]
    return Item(name, outline, terminals, cell=drawn["cell"], kind="cell", scratch=False)


def draw_item(context, spec, kind, well=None):
    """One entry of a row drawn from x = 0 on a base line at y = 0."""
    if isinstance(spec, dict) and "array" in spec:
        canvas = context.canvas("array")
        item = array(canvas, context.kit, context.devices, spec)
        item.cell = canvas.cell
        return item
    name = spec["name"] if isinstance(spec, dict) else spec
    if name in context.blocks:
        drawn = context.cells[name]
        item = instance(drawn, name, {port: port for port in drawn["pins"]})
    else:
        device = context.devices[name]
        canvas = context.canvas(name)
        if device.kind in MOS:
            flavour = device.kind[-4:]
            if flavour != kind:
                raise SystemExit(f"{name}: a {flavour} in a {kind} row")
            if kind == "nmos" and device.nets[3] != well:
                raise SystemExit(f"{name}: bulk {device.nets[3]} in a row tied to {well}")
            far = context.placement.get("far", {}).get(name.partition(".")[0])
            item = mos(canvas, context.kit, name, flavour, number(device.params["w"]) * 1e6, number(device.params["l"]) * 1e6,
                       int(device.params.get("ng", "1")), device.nets[:3], 0, far)
        elif device.kind == "cap_cmim":
            item = cap(canvas, context.kit, name, on_grid(name, number(device.params["w"]) * 1e6),
                       on_grid(name, number(device.params["l"]) * 1e6), device.nets[0], device.nets[1], 0)
        elif device.kind == "rppd":
            bends = spec.get("bends", 0) if isinstance(spec, dict) else 0
            item = resistor(canvas, context.kit, name, number(device.params["w"]) * 1e6, number(device.params["l"]) * 1e6,
                            device.nets[:2], 0, bends)
        elif device.kind in context.cells:
            drawn = context.cells[device.kind]
            ports = drawn["ports"]
            item = instance(drawn, name, dict(zip(ports, device.nets)))
        else:
            raise SystemExit(f"{name}: no drawing for {device.kind}")
        if item.scratch:
            item.cell = canvas.cell
        if device.kind in MOS:
            item.well = device.nets[3]
    item.flip = isinstance(spec, dict) and spec.get("flip", False)
    item.turn = isinstance(spec, dict) and spec.get("turn", False)
    return item


def place(canvas, item, x, mirrored, mirror):
    """Draw an item with its outline's left edge at x, mirrored about its own vertical axis if asked.
    The terminals of a mirrored item take the mirrored nets."""
    box = item.outline
    if mirrored != item.turn:
        trans = db.Trans(grid(x + box.right), 0) * db.Trans.M90
    else:
        trans = db.Trans(grid(x - box.left), 0)
    if item.flip:
        trans = trans * db.Trans(0, box.top + box.bottom) * db.Trans.M0
    added = canvas.cell.insert(db.CellInstArray(item.cell.cell_index(), trans))
    if item.scratch:
        added.flatten(1)
    terminals = []
    for terminal in item.terminals:
        point = trans * db.Point(grid(terminal.x), grid(terminal.y))
        net = mirror.net(terminal.net) if mirrored else terminal.net
        terminals.append(Terminal(net, point.x, point.y, terminal.metal, terminal.up != item.flip))
    return Item(item.name, box.transformed(trans), terminals, kind=item.kind)


class Row:
    def __init__(self, canvas, items, flip):
        self.canvas, self.items, self.flip = canvas, items, flip
        self.shift = 0

    @property
    def bottom(self):
        return min(item.outline.bottom for item in self.items)

    @property
    def top(self):
        return max(item.outline.top for item in self.items)


def gap_after(item):
    return GAP["tap"] if item.kind == "tap" else GAP.get(item.kind, GAP["mos"])


def build_row(context, row, index):
    """The items of one row centred on x = 0, with ties, wells and implants.

    A row with left (and centre) entries is symmetric: the left entries are drawn again,
    mirrored, on the right, and stand there for the devices that mirror them.
    """
    canvas = context.canvas(f"row{index}")
    kind = row["kind"]
    well = row.get("well", "vdd" if kind == "pmos" else "vss")
    tie = {"nmos": "ptap1", "pmos": "ntap1"}.get(kind)
    symmetric = "left" in row or "centre" in row
    left_entries = row.get("left", row.get("items", []))
    centre_entries = row.get("centre", [])
    devices = [context.devices[name] for entry in left_entries + centre_entries
               for name in spec_names(entry, context.members) if name in context.devices]
    height = max((device.finger() for device in devices if device.kind in MOS), default=1.0)

    def new_tap(net):
        item = tap(context.canvas("tap"), context.kit, tie, net, 0, height)
        item.cell, item.well = context.scratch[-1], net
        if row.get("ties") == "down":
            item.terminals[0].up = False
        return item

    # A PMOS row may hold devices of several wells: each run of one well starts with its tie.
    state = {"run": 0, "well": None}

    def lay(entries):
        items = []
        for entry in entries:
            item = draw_item(context, entry, kind, well)
            here = item.well or state["well"] or well
            if tie and here != state["well"]:
                items.append(new_tap(here))
                state.update(run=0, well=here)
            elif tie and state["run"] > 0 and state["run"] + item.outline.width() > TAP_EVERY:
                items.append(new_tap(here))
                state["run"] = 0
            items.append(item)
            state["run"] += item.outline.width() + GAP["mos"]
        return items

    left = lay(left_entries)
    centre = lay(centre_entries)
    if tie and centre and state["run"] > TAP_EVERY and not any(item.kind == "tap" for item in centre):
        centre.insert(len(centre) // 2, new_tap(state["well"]))
    sequence = [(item, False) for item in left + centre]
    if symmetric:
        sequence += [(item, True) for item in reversed(left)]
    elif tie:
        sequence.append((new_tap(state["well"]), False))

    # POSITIONS
    axis = {len(left), len(left) + len(centre)} if symmetric else set()
    starts, x = [], 0
    for position, (item, _) in enumerate(sequence):
        if position:
            previous = sequence[position - 1][0]
            space = max(gap_after(previous), gap_after(item), um(row.get("gap", 0)))
            if previous.well and item.well and previous.well != item.well:
                space = max(space, 2 * WELL_KEEP)
            if position in axis:
                space = max(space, um(row.get("axis_gap", 0)))
            x += space
        starts.append(x)
        x += item.outline.width()
    if x % 10 and symmetric:
        starts = [start + 5 * (position >= min(axis)) for position, start in enumerate(starts)]
        x += 5
    placed = [place(canvas, item, start - x // 2, mirrored, context.mirror) for (item, mirrored), start in zip(sequence, starts)]

    # WELLS AND IMPLANT OF A PMOS ROW
    if kind == "pmos":
        runs = []
        for item, (original, _) in zip(placed, sequence):
            if runs and (original.well in (None, runs[-1][0])):
                runs[-1][1].append(item)
            else:
                runs.append((original.well, [item]))
        for net, items in runs:
            span = db.Box(items[0].outline.left, -10 ** 6, items[-1].outline.right, 10 ** 6)
            actives = (region(canvas.cell, ACTIV) & db.Region(span)).bbox()
            canvas.box(NWELL, actives.left - 310, actives.bottom - 310, actives.right + 310, actives.top + 310)
            implant = []
            for item in items + [None]:
                if item is None or item.name.startswith("ntap1"):
                    if implant:
                        canvas.box(PSD, implant[0].left + 130, actives.bottom - 300, implant[-1].right - 130, actives.top + 300)
                    implant = []
                else:
                    implant.append(item.outline)
            placed.append(Item("well", actives.enlarged(310 + WELL_KEEP, 310 + WELL_KEEP), [], kind="well"))
    actives = region(canvas.cell, ACTIV).bbox()

    # ISOLATED P-WELL: nBuLay under the row, ringed by an NWell on vdd with its own tie
    if kind == "nmos" and well != "vss":
        hole, ring = actives.enlarged(800, 800), actives.enlarged(3000, 3000)
        canvas.box(NBULAY, ring.left + 400, ring.bottom + 400, ring.right - 400, ring.top - 400)
        for left_edge, bottom, right_edge, top in ((ring.left, ring.bottom, ring.right, hole.bottom), (ring.left, hole.top, ring.right, ring.top),
                                                   (ring.left, hole.bottom, hole.left, hole.top), (hole.right, hole.bottom, ring.right, hole.top)):
            canvas.box(NWELL, left_edge, bottom, right_edge, top)
        placed.append(tap(canvas, context.kit, "ntap1", "vdd", hole.right + 500, 1.0))
        placed.append(Item("well", ring.enlarged(WELL_KEEP, WELL_KEEP), [], kind="well"))

    flip = row.get("flip", False)
    if flip:
        for item in placed:
            item.outline = item.outline.transformed(db.Trans.M0)
            for terminal in item.terminals:
                terminal.y, terminal.up = -terminal.y, not terminal.up
    return Row(canvas, placed, flip)


# ROUTING
class Lane:
    """One track height of a channel. parts: (net, side), side being all, left, right or shield."""

    def __init__(self, group, parts):
        self.group, self.parts, self.y = group, parts, None
        self.vias = {}               # x of each Via3 on the lane, by net


class Group:
    """Lanes kept together: one net, a pair mirrored about the axis on one lane, or a pair that
    crosses over near the axis between two lanes; with ground shields around each if asked."""

    def __init__(self, kind, nets, shield=None, between=False):
        self.kind, self.nets, self.shield, self.between = kind, nets, shield, between
        self.shielded = bool(shield)
        self.cross, self.lower = 0, None
        self.build()

    def build(self):
        nets = self.nets
        if self.kind == "self":
            lanes = [[(nets[0], "all")]]
        elif self.kind == "shared":
            lanes = [[(nets[0], "all"), (nets[1], "all")]]
        else:
            lanes = [[(nets[0], "left"), (nets[1], "right")], [(nets[1], "left"), (nets[0], "right")]]
        if self.shield:
            lanes = [[(self.shield, "shield")]] + [part for lane in lanes for part in (lane, [(self.shield, "shield")])]
            if self.between:
                lanes = lanes[1:-1]
        self.lanes = [Lane(self, parts) for parts in lanes]

    def side(self, x):
        return "left" if x < self.cross else "right"

    def settle(self, terminals):
        """Where a crossed pair trades lanes, and which net jogs on Metal5: as near the axis as
        that net's terminals and the Metal4 drops allow, with drops that meet on lanes that fit."""
        mine = [(terminal, lower) for terminal, lower in terminals if terminal.net in self.nets]
        fours = [terminal.x for terminal, _ in terminals if terminal.metal == 4]
        meets = [(low, high) for low, lower in mine for high, other in mine
                 if lower and not other and low.net != high.net and abs(low.x - high.x) < DROP_SPACE]
        best = None
        for nets in (self.nets, self.nets[::-1]):
            for step in range(400):
                x = (step + 1) // 2 * 300 * (1 if step % 2 else -1)
                if any(abs(other - x) <= CROSS + 500 for other in fours):
                    continue
                if any(abs(terminal.x - x) <= CROSS + 500 for terminal, _ in mine if terminal.net == nets[1]):
                    continue
                if any((low.net == nets[0]) != (low.x < x) or (high.net == nets[0]) == (high.x < x) for low, high in meets):
                    continue
                if best is None or abs(x) < best[0]:
                    best = (abs(x), nets, x)
                break
        if best is None:
            raise SystemExit(f"no room to cross {' '.join(self.nets)}")
        _, self.nets, self.cross = best
        self.build()


class Channel:
    """The tracks between two rows. terminals: (terminal, lower), lower when it comes from the row below."""

    def __init__(self):
        self.terminals, self.groups, self.lanes, self.heights, self.meets, self.top = [], [], [], [], [], None

    def plan(self, mirror, shielded, ground, local):
        """Groups for the nets of this channel, then their heights. Where no order lets the drops
        from both sides pass, each side gets heights of its own, below and above."""
        self.groups = self.grouped(self.terminals, mirror, shielded, ground, None)
        self.heights = self.order(self.groups, local)
        if self.heights is None:
            lower = [entry for entry in self.terminals if entry[1]]
            upper = [entry for entry in self.terminals if not entry[1]]
            below = self.grouped(lower, mirror, shielded, ground, True)
            above = self.grouped(upper, mirror, shielded, ground, False)
            self.groups = below + above
            self.heights = self.order(below, local) + self.order(above, local)
        self.lanes = [lane for height in self.heights for lane in height]

    def grouped(self, terminals, mirror, shielded, ground, lower):
        spread = {}
        for terminal, _ in terminals:
            spread.setdefault(terminal.net, []).append(terminal.x)
        groups, seen = [], set()
        for net in spread:
            if net in seen:
                continue
            partner = mirror.net(net)
            mode = shielded.get(net) or shielded.get(partner)
            shield = ground if mode and net != ground else None
            alone = shield if mode == "around" else None
            if partner != net and partner in spread:
                seen |= {net, partner}
                first, second = (net, partner) if net in mirror.left else (partner, net)
                a, b = spread[first], spread[second]
                if max(a) < 0 < min(b):
                    groups.append(Group("shared", [first, second], alone))
                elif max(b) < 0 < min(a):
                    groups.append(Group("shared", [second, first], alone))
                elif min(a) < 0 < max(a) and min(b) < 0 < max(b):
                    groups.append(Group("crossed", [first, second], shield, mode == "between"))
                else:
                    groups += [Group("self", [first], alone), Group("self", [second], alone)]
            else:
                seen.add(net)
                groups.append(Group("self", [net], alone))
        for group in groups:
            group.lower = lower
            if group.kind == "crossed":
                group.settle([entry for entry in terminals])
        return groups

    def order(self, groups, local):
        """Lanes bottom to top, or None. Where a drop from the row below and one from the row
        above would meet, the lower one's lane must lie lower. Otherwise groups fed mostly from
        below go first."""
        owner = {(net, group.lower): group for group in groups for net in group.nets}

        def group_of(terminal, lower):
            return owner.get((terminal.net, lower)) or owner.get((terminal.net, None))

        below = {id(group): set() for group in groups}
        meets = []
        for low, lower in self.terminals:
            for high, other in self.terminals:
                if lower and not other and low.net != high.net and low.metal == high.metal and abs(low.x - high.x) < DROP_SPACE:
                    one, two = group_of(low, True), group_of(high, False)
                    if one is None or two is None:
                        continue
                    if one is two:
                        meets.append((low, high))
                    else:
                        below[id(two)].add(id(one))

        def weight(group):
            sides = [lower for terminal, lower in self.terminals if terminal.net in group.nets]
            return (sides.count(False) / len(sides), groups.index(group))

        pending, ordered = list(groups), []
        while pending:
            waiting = {id(group) for group in pending}
            ready = [group for group in pending if not below[id(group)] & waiting]
            if not ready:
                return None
            ordered.append(min(ready, key=weight))
            pending.remove(ordered[-1])
        self.meets += meets

        # HEIGHTS
        # A net that lives in this channel alone shares a height with others whose spans it
        # clears; every other group has heights of its own.
        heights, spans, level = [], [], {}
        for group in ordered:
            floor = max((level[other] for other in below[id(group)]), default=-1) + 1
            net = group.nets[0]
            if group.kind == "self" and not group.shielded and net in local:
                xs = [terminal.x for terminal, _ in self.terminals if terminal.net == net]
                low, high = min(xs), max(xs)
                if high - low < 400:
                    low, high = (low + high) / 2 - 200, (low + high) / 2 + 200
                span = (low - 500, high + 500)
                height = floor
                while height < len(heights) and (spans[height] is None or any(a < span[1] and span[0] < b for a, b in spans[height])):
                    height += 1
                if height == len(heights):
                    heights.append([])
                    spans.append([])
                heights[height].append(group.lanes[0])
                spans[height].append(span)
                level[id(group)] = height
            else:
                for lane in group.lanes:
                    heights.append([lane])
                    spans.append(None)
                level[id(group)] = len(heights) - 1
        return heights

    def place(self, y):
        for index, height in enumerate(self.heights):
            if index:
                group = height[0].group
                together = len(height) == 1 and group.shielded and self.heights[index - 1][0].group is group
                y += SHIELD_PITCH if together else TRACK_PITCH
            for lane in height:
                lane.y = y
        self.top = y

    def lane_of(self, terminal, lower=None):
        if lower is None:
            lower = next(side for other, side in self.terminals if other is terminal)
        for lane in self.lanes:
            if lane.group.lower not in (None, lower):
                continue
            for net, side in lane.parts:
                if net == terminal.net and side != "shield" and side in ("all", lane.group.side(terminal.x)):
                    return lane
        raise SystemExit(f"no lane for {terminal}")

    def check(self):
        for low, high in self.meets:
            if self.lane_of(low).y >= self.lane_of(high).y:
                raise SystemExit(f"drops of {low.net} and {high.net} meet at x = {low.x / 1000:g} um")


def crossover(canvas, group):
    """The two nets of a crossed group trade lanes: the first on Metal4 straight between them,
    the second on Metal5 over it."""
    lanes = [lane for lane in group.lanes if lane.parts[0][1] != "shield"]
    low, high, x = lanes[0].y, lanes[1].y, group.cross
    via(canvas, x, low, 3, 4)
    via(canvas, x, high, 3, 4)
    canvas.box(METAL4, x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)
    via(canvas, x - CROSS, high, 3, 5)
    via(canvas, x + CROSS, low, 3, 5)
    canvas.box(METAL5, x - CROSS - TRACK / 2, low - TRACK / 2, x - CROSS + TRACK / 2, high)
    canvas.box(METAL5, x - CROSS - TRACK / 2, low - TRACK / 2, x + CROSS + TRACK / 2, low + TRACK / 2)


def edges(side):
    return {"top": ["top"], "bottom": ["bottom"], "both": ["bottom", "top"]}.get(side, [])


def draw_cell(layout, kit, name, placement, devices, ports, cells):
    """Place the rows of one cell bottom to top, a lane in the channel between two rows for every
    net that has terminals there, and a Metal4 column for every net that spans lanes or has a pin.
    Pair nets keep their lanes and columns mirrored about the axis at x = 0."""
    mirror = Mirror(placement.get("pairs", ""))
    context = Context(layout, kit, name, placement, devices, cells, mirror)

    rows = placement["rows"]
    context.members, _ = resolve(name, placement, devices)
    for block, spec in context.blocks.items():
        inside = {member: devices[member] for member in context.members[block]}
        outside = set(ports) | {net for other, device in devices.items() if other not in inside for net in device.nets}
        block_ports = list(dict.fromkeys(net for device in inside.values() for net in device.nets if net in outside))
        cells[block] = draw_cell(layout, kit, block, dict(spec, pairs=placement.get("pairs", "")), inside, block_ports, cells)

    # rows and channels
    built = [build_row(context, row, index) for index, row in enumerate(rows)]
    channels = [Channel() for _ in range(len(built) + 1)]
    for index, row in enumerate(built):
        for item in row.items:
            for terminal in item.terminals:
                channels[index + terminal.up].terminals.append((terminal, terminal.up))
    ground = placement.get("ground", "vss")
    shielded = placement.get("shield", {})
    shielded = shielded if isinstance(shielded, dict) else {net: "around" for net in shielded}
    homes = {}
    for index, channel in enumerate(channels):
        for terminal, _ in channel.terminals:
            homes.setdefault(terminal.net, set()).add(index)
    pins = placement.get("pins", {})
    pinned = {port for port in ports if edges(pins.get(port, pins.get("*", "none")))}
    local = {net for net, where in homes.items() if len(where) == 1 and net not in pinned and net != ground}
    for channel in channels:
        channel.plan(mirror, shielded, ground, local)
    y = 0
    for index, channel in enumerate(channels):
        if channel.lanes:
            channel.place(y + CLEAR)
            y = channel.top + CLEAR
        elif 0 < index < len(built):
            y += CLEAR
        if index < len(built):
            built[index].shift = grid(y - built[index].bottom)
            y = built[index].top + built[index].shift
    top = grid(y)
    canvas = Canvas(layout, name)
    for row in built:
        trans = db.Trans(0, row.shift) * (db.Trans.M0 if row.flip else db.Trans())
        canvas.cell.insert(db.CellInstArray(row.canvas.cell.cell_index(), trans)).flatten(1)
        for item in row.items:
            item.outline = item.outline.moved(0, row.shift)
            for terminal in item.terminals:
                terminal.y += row.shift

    # crossovers, then drops from the terminals to their lanes
    for channel in channels:
        for group in channel.groups:
            if group.kind == "crossed":
                crossover(canvas, group)
        channel.check()
        for terminal, _ in channel.terminals:
            lane = channel.lane_of(terminal)
            layer = METAL2 if terminal.metal == 2 else METAL4
            end = CUT / 2 + 60
            canvas.box(layer, terminal.x - STUB / 2, min(terminal.y, lane.y) - end, terminal.x + STUB / 2, max(terminal.y, lane.y) + end)
            drawn = lane.vias.setdefault((terminal.net, terminal.metal), [])
            if all(abs(other - terminal.x) >= DROP_SPACE for other in drawn):
                via(canvas, terminal.x, lane.y, min(terminal.metal, 3), max(terminal.metal, 3))
                drawn.append(terminal.x)

        # drops of one net from both sides that nearly meet are joined where they reach the lane
        for low, lower in channel.terminals:
            for high, other in channel.terminals:
                if lower and not other and low.net == high.net and low.metal == high.metal and 0 < abs(low.x - high.x) < DROP_SPACE:
                    y = channel.lane_of(low).y
                    canvas.box(METAL2 if low.metal == 2 else METAL4, min(low.x, high.x) - STUB / 2, y - CUT / 2 - 60,
                               max(low.x, high.x) + STUB / 2, y + CUT / 2 + 60)

    # COLUMNS
    # Each net that spans lanes, and each port with a pin, gets a Metal4 column as near the middle
    # of its terminals as the Metal4 already drawn allows, else one beside the rows. A pair's
    # columns stand mirrored, one on each side where its lanes are on both sides in different
    # channels. No column passes under a capacitor.
    pin_side = {port: pins.get(port, pins.get("*", "none")) for port in ports}
    reach = {}                       # net: [(lane, side of the axis it must be joined on, or None)]
    pieces, spread = {}, {}
    for index, channel in enumerate(channels):
        for lane in channel.lanes:
            group = lane.group
            for net, part in lane.parts:
                where = None
                if part != "shield" and group.kind == "shared":
                    where = "left" if net == group.nets[0] else "right"
                elif part != "shield" and group.kind == "crossed":
                    where = part
                reach.setdefault(net, []).append((lane, where))
                pieces.setdefault(net, set()).add((index, "shield", id(lane)) if part == "shield" else (index, id(group)))
        for terminal, _ in channel.terminals:
            spread.setdefault(terminal.net, []).append(terminal.x)
    # An array's bottom-plate strips and a cell's pins on both edges join a net's lanes above and
    # below them, so those need no column.
    through = {}
    for index, row in enumerate(built):
        for item in row.items:
            if item.kind in ("array", "cell"):
                ups = {terminal.net for terminal in item.terminals if terminal.up}
                for net in ups & {terminal.net for terminal in item.terminals if not terminal.up}:
                    through.setdefault(net, []).append((index, index + 1))

    def joined(net):
        """The pieces of a net's lanes that no item joins."""
        groups = [{piece} for piece in pieces[net]]
        for below, above in through.get(net, []):
            ends = [group for group in groups if any(piece[0] in (below, above) and len(piece) == 2 for piece in group)]
            if len(ends) > 1:
                groups = [group for group in groups if group not in ends] + [set().union(*ends)]
        return groups

    missing = [port for port in ports if port not in reach]
    if missing:
        raise SystemExit(f"{name}: ports with no terminal: {' '.join(missing)}")

    def preferred(net):
        xs = spread.get(net, [0])
        if max(xs) < 0 or min(xs) < 0 < max(xs) and net in mirror.left:
            return "left"
        return "right"

    symmetric = any("left" in row or "centre" in row for row in rows)
    columns = {}                     # net: {side: (low, high)}, side being left, right or any
    for net, lanes in reach.items():
        if len(joined(net)) < 2 and not edges(pin_side.get(net)):
            continue
        paired = mirror.net(net) != net and mirror.net(net) in reach
        fixed = {where for lane, where in lanes if where and lane.group.kind == "shared"}
        sides = sorted(fixed) if paired and fixed else [preferred(net)] if paired else ["any"]
        if not paired and symmetric:
            sides = ["left", "right"]
        columns[net] = {}
        for side in sides:
            ys = [lane.y for lane, where in lanes if where in (None, side) or side == "any" or len(sides) == 1 and lane.group.kind == "crossed"]
            low, high = min(ys), max(ys)
            if side in ("any", preferred(net)) or not paired:
                low = 0 if "bottom" in edges(pin_side.get(net)) else low
                high = top if "top" in edges(pin_side.get(net)) else high
            columns[net][side] = (low, high)
    blocked = region(canvas.cell, METAL4)
    for row in built:
        for item in row.items:
            if item.kind in ("array", "cap"):
                blocked.insert(item.outline)
    outlines = [item.outline for row in built for item in row.items]
    left_edge, right_edge = min(box.left for box in outlines), max(box.right for box in outlines)
    first = placement.get("first", [])
    order = sorted(((net, side) for net in columns for side in columns[net]),
                   key=lambda key: (key[0] not in first, first.index(key[0]) if key[0] in first else 0,
                                    columns[key[0]][key[1]][1] - columns[key[0]][key[1]][0]))
    column_x = {}

    # Columns of other nets keep off the lanes of quiet nets, so that nothing crosses them.
    quiet = {}
    for channel in channels:
        for lane in channel.lanes:
            if set(lane.group.nets) & set(placement.get("quiet", [])):
                for net, part in lane.parts:
                    xs = [terminal.x for terminal, _ in channel.terminals if terminal.net == net and part in ("all", lane.group.side(terminal.x))]
                    if part != "shield" and xs:
                        box = db.Box(grid(min(xs) - 700), grid(lane.y - 1000), grid(max(xs) + 700), grid(lane.y + 1000))
                        quiet.setdefault(net, db.Region()).insert(box)

    # and off the pin columns of shielded nets inside cells, so that none runs along them
    for row in built:
        for item in row.items:
            for terminal in item.terminals:
                if item.kind == "cell" and (terminal.net in shielded or mirror.net(terminal.net) in shielded):
                    box = db.Box(grid(terminal.x - 1200), item.outline.bottom, grid(terminal.x + 1200), item.outline.top)
                    quiet.setdefault(terminal.net, db.Region()).insert(box)

    careful = set(shielded) | {mirror.net(net) for net in shielded} | set(placement.get("quiet", []))

    def keep_out(net, side, x):
        low, high = columns[net][side]
        box = db.Box(grid(x - TRACK / 2 - 300), grid(low - TRACK / 2 - 360), grid(x + TRACK / 2 + 300), grid(high + TRACK / 2 + 360))
        wide = box.enlarged(1200, 0) if net in careful else box
        if not (blocked & db.Region(wide)).is_empty():
            return None
        if any(not (region & db.Region(box)).is_empty() for other, region in quiet.items() if other not in (net, mirror.net(net))):
            return None
        return box

    flip_side = {"left": "right", "right": "left", "any": "any"}
    for net, side in order:
        if (net, side) in column_x or side not in columns[net]:
            continue

        # a net of both sides stands on the axis alone where it is free there, else twinned
        if side == "left" and mirror.net(net) == net and "any" not in columns[net]:
            columns[net]["any"] = columns[net]["left"]
            box = keep_out(net, "any", 0)
            if box:
                del columns[net]["left"], columns[net]["right"]
                column_x[net, "any"] = 0
                blocked.insert(box.enlarged(-300, -300))
                continue
            del columns[net]["any"]
        partner = mirror.net(net) if mirror.net(net) in columns else net
        paired = side != "any"
        sign = -1 if side == "left" else 1
        xs = sorted(x for x in spread.get(net, [0]) if not paired or sign * x > 0) or [sign * COLUMN_PITCH]
        ideal = grid(xs[len(xs) // 2])
        if paired:
            ideal = sign * max(sign * ideal, COLUMN_PITCH)
        count = 2 * (right_edge - left_edge) // COLUMN_PITCH + 1
        candidates = [ideal + step * COLUMN_PITCH // 2 * direction for step in range(count) for direction in ((1,) if step == 0 else (1, -1))]
        candidates = [x for x in candidates if left_edge <= x <= right_edge and (not paired or sign * x >= COLUMN_PITCH)]
        spare = [(right_edge if sign > 0 else left_edge) + sign * (1500 + COLUMN_PITCH * step) for step in range(10000)]
        for x in candidates + spare:
            boxes = [keep_out(net, side, x)] + ([keep_out(partner, flip_side[side], -x)] if paired else [])
            if all(boxes):
                column_x[net, side] = x
                if paired:
                    column_x[partner, flip_side[side]] = -x
                for box in boxes:
                    blocked.insert(box.enlarged(-300, -300))
                if net in careful:
                    for one, box in ((net, boxes[0]), (partner, boxes[-1])):
                        quiet.setdefault(one, db.Region()).insert(box.enlarged(1200, 0))
                break

    # TRACKS
    for channel in channels:
        for lane in channel.lanes:
            group = lane.group
            mine = [terminal for terminal, lower in channel.terminals if group.lower in (None, lower)]
            for net, part in lane.parts:
                if part == "shield":
                    xs = [terminal.x for terminal in mine if terminal.net in group.nets]
                    if group.kind == "crossed":
                        xs += [group.cross - CROSS, group.cross + CROSS]
                    xs = [min(xs) - 500, max(xs) + 500]
                else:
                    xs = [terminal.x for terminal in mine if terminal.net == net and part in ("all", group.side(terminal.x))]
                    if group.kind == "crossed":
                        xs.append(group.cross + (0 if net == group.nets[0] else CROSS if part == "right" else -CROSS))
                where = dict(reach[net])[lane]
                for side in columns.get(net, {}):
                    x = column_x[net, side]
                    if part != "shield" and (group.kind == "crossed" and group.side(x) != part or
                                             group.kind == "shared" and side not in (where, "any")):
                        continue
                    xs.append(x)
                    if all(abs(other - x) > 410 for other in lane.vias.get((net, 4), [])):
                        via(canvas, x, lane.y, 3, 4)
                low, high = min(xs), max(xs)
                if high - low < 400 and part == "right":
                    high = low + 400
                elif high - low < 400 and part == "left":
                    low = high - 400
                elif high - low < 400:
                    low, high = (low + high) / 2 - 200, (low + high) / 2 + 200
                canvas.box(METAL3, low - TRACK / 2 - 60, lane.y - TRACK / 2, high + TRACK / 2 + 60, lane.y + TRACK / 2)

    # column metal, pins and labels
    box = canvas.cell.bbox()
    outline = db.Box(box.left, min(box.bottom, 0), box.right, max(box.top, top))
    places = {}
    for (net, side), x in column_x.items():
        low, high = columns[net][side]
        twin = mirror.net(net) not in columns or mirror.net(net) == net
        sides = edges(pin_side.get(net)) if side in ("any", preferred(net)) or twin else []
        low = outline.bottom if "bottom" in sides else low - TRACK / 2 - 60
        high = outline.top if "top" in sides else high + TRACK / 2 + 60
        if high - low < 500:
            low, high = (low + high) / 2 - 250, (low + high) / 2 + 250
        canvas.box(METAL4, x - TRACK / 2, low, x + TRACK / 2, high)
        if net in ports and (sides or net not in places):
            if net not in places:
                canvas.text(LABEL[METAL4], net, x, (low + high) / 2)
            places[net] = places.get(net, []) + [(x, edge) for edge in sides]
    places = {net: spots for net, spots in places.items() if spots}
    for net in ports:
        if not any(key[0] == net for key in column_x):
            terminal = next(terminal for channel in channels for terminal, _ in channel.terminals if terminal.net == net)
            lane = next(channel.lane_of(terminal) for channel in channels if any(other is terminal for other, _ in channel.terminals))
            canvas.text(LABEL[METAL3], net, terminal.x, lane.y)
    for cell in context.scratch:
        layout.delete_cell(cell.cell_index())
    return {"cell": canvas.cell, "outline": outline, "pins": places, "ports": ports}


# PLACEMENT BY DEVICE
# Rows run bottom to top and items left to right. A row given as left and centre entries is
# mirrored about the cell's axis: the left entries are drawn again on the right for the devices
# that mirror them, found through the nets that pairs names (left net first). A split device is
# drawn as equal parallel parts NAME.1 to NAME.n, which LVS merges back into one, and a folded one
# as one device with more fingers. far names the terminal whose strips alone end at the far side
# of a device, away from its gate. shield puts ground lanes around a net's lanes or between a
# crossed pair, and the columns of other nets keep off the lanes of quiet nets and away from the
# columns of both. Blocks are groups of a cell's devices drawn as cells of their own.
PLACEMENT = {
    "selpa_sccmfb": {
        "pairs": "outp/outn ap/an bp/bn",
        "pins": {"phi1": "bottom", "phi2": "bottom", "pd": "bottom", "*": "top"},
        "quiet": ["outp", "outn", "ap", "an", "bp", "bn", "vcmfb"],
        "first": ["outp", "outn", "vcmfb"],
        "far": {"XMr1n": "drain", "XMr1p": "drain", "XMr2n": "drain", "XMr2p": "drain",
                "XMh1n": "drain", "XMh1p": "drain", "XMh3n": "drain", "XMh3p": "drain",
                "XMh4n": "drain", "XMh4p": "drain", "XMh6n": "drain", "XMh6p": "drain",
                "XMi1n": "source", "XMi1p": "source", "XMi2n": "source", "XMi2p": "source",
                "XMi3n": "source", "XMi3p": "source"},
        "rows": [
            {"kind": "nmos", "left": "XMh1n XMt1n XMh4n XMr1n XMr2n XMh6n XMt2n".split(), "centre": "XMi1n XMi2n XMi3n XMh3n".split()},
            {"kind": "pmos", "flip": True, "left": "XMh1p XMt1p XMh4p XMr1p XMr2p XMh6p XMt2p".split(),
             "centre": "XMi1p XMi2p XMi3p XMh3p".split()},
            {"kind": "cap", "left": ["XCsp", "XCcp"]},
        ],
    },
}

PLACEMENT["selpa_ota"] = {
    "pairs": "inn/inp outp/outn c1p/c1n out1p/out1n c3p/c3n skp/skn zp/zn stailp/stailn",
    "pins": {"inp": "top", "inn": "top", "*": "bottom"},
    "shield": {"inp": "between", "outp": "around"},
    "split": {"XM1": 4, "XM2": 4, "XM6p": 4, "XM6n": 4, "XM7p": 4, "XM7n": 4, "XMtail": 2, "XMhead": 2, "XMhead2": 2},
    "fold": {"XMhead": 8},
    "first": ["inp", "inn", "outp", "outn", "out1p", "out1n"],
    "blocks": {
        "selpa_ota_out": {
            "pins": {"outp": "both", "outn": "both", "out1p": "top", "out1n": "top", "pd": "top", "*": "bottom"},
            "shield": {"outp": "between", "out1p": "between"},
            "far": {"XMcp": "drain", "XMcn": "drain", "XM7p": "source", "XM7n": "source", "XM6p": "drain", "XM6n": "drain",
                    "XMhead2": "source"},
            "rows": [
                {"kind": "nmos", "left": ["XMcp", "XM7p.1", "XM7n.1", "XM7n.2", "XM7p.2"]},
                {"kind": "pmos", "flip": True, "left": ["XMhead2.1", "XM6p.1", "XM6n.1", "XM6n.2", "XM6p.2"]},
            ],
        },
    },
    "rows": [
        {"kind": "cell", "gap": 4, "left": [{"name": "XCmp", "turn": True}], "centre": ["selpa_ota_out"]},
        {"kind": "cap", "flip": True, "left": ["XRzp"], "centre": [{"name": "XRcs", "bends": 3}]},
        {"kind": "pmos", "left": ["XMhead.1", "XM4", "XM4c"], "centre": "XMpref XMdx XMdxc XMdyc XMdy XMbl XMpcp XMinvp XMrs1p".split()},
        {"kind": "nmos", "left": ["XMtail.1", "XM2c", "XMclp", "XMsta", "XMsp", "XMsr1"], "centre": "XMnref XMncp XMcd XMinvn XMrs1n".split()},
        {"kind": "nmos", "flip": True, "left": ["XM2.1", "XM1.1", "XM1.2", "XM2.2"]},
    ],
}

PLACEMENT["selpa_bootsw"] = {
    "pins": {"out": "bottom", "*": "top"},
    "fold": {"XMsw": 2},
    "far": {"XMsw": "source"},
    "rows": [
        {"kind": "cap", "items": ["XCb"]},
        {"kind": "pmos", "items": ["XMct", "XMtop", "XMgpp", "XMgpv"]},
        {"kind": "nmos", "items": ["XMcb", "XMinh", "XMgpk"]},
        {"kind": "nmos", "well": "cb", "flip": True, "items": ["XMsw", "XMin", "XMgx"]},
    ],
}

PLACEMENT["selpa_subdac"] = {
    "pairs": "outp/outn sp/sn spb/snb",
    "pins": {"outp": "bottom", "outn": "bottom", "*": "top"},
    "fold": {"XMpzn": 4, "XMnzn": 4, "XMppp": 2, "XMnpp": 2, "XMpzp": 2, "XMnzp": 2},
    "far": {name: "source" for name in "XMppn XMpzn XMpnn XMnnn XMnzn XMnpn XMppp XMpzp XMpnp XMnnp XMnzp XMnpp".split()},
    "rows": [
        {"kind": "nmos", "flip": True, "left": ["XMppn", "XMpzn", "XMpnn"]},
        {"kind": "pmos", "left": ["XMppp", "XMpzp", "XMpnp"]},
        {"kind": "nmos", "centre": "XMia XMpa1 XMpa2 XMpa3 XMna1 XMna2 XMna3 XMspn XMsnn XMza1 XMza2 XMza3 XMszn".split()},
        {"kind": "pmos", "centre": "XMiap XMpp1 XMpp2 XMpp3 XMnp1 XMnp2 XMnp3 XMspp XMsnp XMzp1 XMzp2 XMzp3 XMszp".split()},
    ],
}

PLACEMENT["selpa_mdac1"] = {
    "pairs": "inp/inn sump/sumn outp/outn bsp/bsn bfp/bfn",
    "shield": ["sump", "outp", "vcmfb"],
    "quiet": ["sump", "sumn", "vcmfb"],
    "split": {"XMrsn": 2, "XMrsp": 4},
    "fold": {"XMtpp": 4, "XMtnp": 4},
    "first": ["sump", "sumn", "outp", "outn", "bsp", "bsn", "bfp", "bfn"],
    "blocks": {
        "selpa_mdac1_reset": {
            "pins": {"outp": "both", "outn": "both", "*": "bottom"},
            "shield": {"outp": "between"},
            "rows": [
                {"kind": "nmos", "flip": True, "left": ["XMrsn.1"], "axis_gap": 2.6},
                {"kind": "pmos", "left": ["XMrsp.1", "XMrsp.2"], "axis_gap": 2.6},
            ],
        },
        "selpa_mdac1_holdp": {
            "pins": {"*": "bottom"},
            "quiet": ["sump"],
            "far": {"XMhsp": "drain", "XMtpn": "drain"},
            "rows": [{"kind": "nmos", "flip": True, "ties": "down", "items": ["XMhsp", "XMtpn"]}],
        },
        "selpa_mdac1_trackp": {
            "pins": {"*": "bottom"},
            "quiet": ["sump"],
            "far": {"XMtpp": "drain"},
            "rows": [{"kind": "pmos", "well": "vcmx", "flip": True, "ties": "down", "items": ["XMtpp"]}],
        },
    },
    "rows": [
        {"kind": "cell", "centre": ["xcmfb"]},
        {"kind": "cell", "centre": ["selpa_mdac1_reset"]},
        {"kind": "cell", "left": [{"name": "xbop", "flip": True}], "centre": ["xota"]},
        {"kind": "cell", "left": [{"array": ["D D D D D D",
                                             "D XCs1p XCf1p XCf2p XCs2p D",
                                             "D XCs3p XCf3p XCf4p XCs4p D",
                                             "D D D D D D"], "up": ["bsp", "bfp"], "down": ["bfp"]},
                                  "selpa_mdac1_trackp", "selpa_mdac1_holdp"]},
        {"kind": "cell", "left": ["xbfp", "xbsp"], "centre": ["xdac"]},
    ],
}

ORDER = ["selpa_sccmfb", "selpa_ota", "selpa_bootsw", "selpa_subdac", "selpa_mdac1"]


def main(arguments):
    out = OUT
    if "--out" in arguments:
        index = arguments.index("--out")
        out = Path(arguments[index + 1])
        arguments = arguments[:index] + arguments[index + 2:]
    names = arguments
    layout = db.Layout()
    layout.dbu = 0.001
    kit = Kit(layout)
    cells = {}
    out.mkdir(parents=True, exist_ok=True)
    for name in names or ORDER:
        (out / f"{name}.gds").unlink(missing_ok=True)
    for name in ORDER:
        ports, netlist, ideal = read_subckt(SPICE / f"{name}.spice", name)
        if ideal:
            print(f"warning: {name} holds ideal elements, which are not drawn: {' '.join(ideal)}")
        placement = PLACEMENT[name]
        devices = parts(netlist, placement.get("split", {}), placement.get("fold", {}))
        cells[name] = draw_cell(layout, kit, name, placement, devices, ports, cells)
        if name in names or not names:
            options = db.SaveLayoutOptions()
            options.format = "GDS2"
            options.select_cell(cells[name]["cell"].cell_index())
            layout.write(str(out / f"{name}.gds"), options)
            box = cells[name]["outline"]
            print(f"{name}: {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, written to {out / (name + '.gds')}")


if __name__ == "__main__":
    main(sys.argv[1:])
