import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

GATE_PITCH = 0.43
TRACK_PITCH = 0.45
SLOT = 0.5  # centre spacing of met2 verticals
UNIT = 1.84  # MIM pitch inside a group
GROUP_GAP = 1.6  # capm spacing between groups: 1.34 um from a leg to the next group


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """One cell being drawn, with the met2 verticals already placed."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.verticals = []  # (x, y0, y1)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def via1(self, x, y):
        self.square("via1", x, y, 0.075)
        self.box("m1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box("m2", x - 0.15, y - 0.16, x + 0.15, y + 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.box("m2", x - 0.15, y - 0.19, x + 0.15, y + 0.19)
        self.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.1)
        self.box("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def free(self, x, y0, y1, clear=SLOT):
        return all(abs(x - vx) >= clear or y1 < vy0 - 0.3 or y0 > vy1 + 0.3 for vx, vy0, vy1 in self.verticals)

    def vertical(self, x, y0, y1):
        y0, y1 = sorted((y0, y1))
        self.verticals.append((x, y0, y1))
        self.box("m2", x - 0.15, y0 - 0.16, x + 0.15, y1 + 0.16)


# DEVICE ROWS
# A row element is a fet (kind, finger width, terminals alternating diffusion and gate nets,
# None for an uncontacted series node), a tap (kind, net) or a gap (width).

def fet(kind, width, *terminals):
    return ("fet", kind, width, list(terminals))


def tap(kind, net):
    return ("tap", kind, 0.6, [net])


def gap(width):
    return ("gap", None, width, [])


def element_length(element):
    what, _, width, terminals = element
    if what == "gap":
        return width
    if what == "tap":
        return 0.41
    gates = len(terminals) // 2
    return 0.58 + 0.15 * gates + 0.28 * (gates - 1)


class Row:
    """Diffusions aligned on the source side at y = base. Gates point away from the
    source side, up when flip is False. Each terminal gets an li line to the row's edge."""

    def __init__(self, sheet, x0, base, elements, flip=False, spacing=0.27):
        self.sheet, self.base, self.flip = sheet, base, flip
        self.sd_terms, self.gate_terms = [], []
        tallest = max(e[2] for e in elements if e[0] != "gap")
        self.sd_edge = self.y(-0.35)
        self.gate_edge = self.y(tallest + 1.2)
        x = x0
        runs = []  # (kind, tap net, x0, x1, width, element type)
        for element in elements:
            length = element_length(element)
            what, kind, width, terminals = element
            if what == "fet":
                self.draw_fet(x, kind, width, terminals)
            elif what == "tap":
                self.draw_tap(x, kind, terminals[0])
            if what != "gap":
                runs.append((kind, terminals[0] if what == "tap" else None, x, x + length, width, what))
            x += length + (spacing if what != "gap" else 0)
        self.x1 = x - spacing
        self.draw_wells_and_implants(runs)

    def y(self, local):
        return self.base - local if self.flip else self.base + local

    def box(self, layer, x0, y0, x1, y1):
        self.sheet.box(layer, x0, self.y(y0), x1, self.y(y1))

    def sd_column(self, cx, width, net):
        count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
        first = width / 2 - (count - 1) * 0.34 / 2
        for k in range(count):
            cy = first + k * 0.34
            self.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        top = first + (count - 1) * 0.34 + 0.085 + 0.08
        self.box("li", cx - 0.085, -0.35, cx + 0.085, top)
        self.sd_terms.append((net, cx))

    def draw_fet(self, x, kind, width, terminals):
        length = element_length(("fet", kind, width, terminals))
        self.box("diff", x, 0, x + length, width)
        gates = terminals[1::2]
        for j, net in enumerate(terminals[0::2]):
            if net is not None:
                self.sd_column(x + (0.145 if j == 0 else 0.58 + (j - 1) * GATE_PITCH), width, net)
        for k, net in enumerate(gates):
            gx = x + 0.29 + k * GATE_PITCH + 0.075
            low = width + (0.28 if k % 2 == 0 else 0.82)
            self.box("poly", gx - 0.075, -0.13, gx + 0.075, low - 0.08)
            self.box("poly", gx - 0.135, low - 0.08, gx + 0.135, low + 0.25)
            self.box("licon", gx - 0.085, low, gx + 0.085, low + 0.17)
            self.box("li", gx - 0.085, low - 0.08, gx + 0.085, self.tallest_gate_local())
            self.gate_terms.append((net, gx))
        top = width + (0.99 if len(gates) > 1 else 0.45)
        self.box("npc", x + 0.13, width + 0.18, x + length - 0.13, top + 0.1)

    def tallest_gate_local(self):
        return abs(self.gate_edge - self.base)

    def draw_tap(self, x, kind, net):
        self.box("tap", x, 0, x + 0.41, 0.6)
        self.sd_column(x + 0.205, 0.6, net)

    def draw_wells_and_implants(self, runs):
        # Implants reach halfway into each gap so that neighbours of one type merge.
        for k, (kind, _, x0, x1, width, what) in enumerate(runs):
            left = x0 - 0.135 if k == 0 or runs[k - 1][3] < x0 - 0.6 else (runs[k - 1][3] + x0) / 2
            right = x1 + 0.135 if k == len(runs) - 1 or runs[k + 1][2] > x1 + 0.6 else (x1 + runs[k + 1][2]) / 2
            implant = {("fet", "n"): "nsdm", ("fet", "p"): "psdm", ("tap", "p"): "psdm", ("tap", "n"): "nsdm"}[(what, kind)]
            self.box(implant, left, -0.13, right, max(width, 0.6) + 0.13)
        well = None
        for kind, _, x0, x1, width, what in runs:
            inside = kind == "p" if what == "fet" else kind == "n"
            if inside and well and x0 - well[1] < 1.0:
                well = [well[0], x1, max(well[2], width)]
            else:
                if well:
                    self.box("nwell", well[0] - 0.18, -0.3, well[1] + 0.18, max(well[2] + 0.18, 0.6))
                well = [x0, x1, width] if inside else None
        if well:
            self.box("nwell", well[0] - 0.18, -0.3, well[1] + 0.18, max(well[2] + 0.18, 0.6))


# CHANNELS
# One-sided channels: li lines come from the row on one side, met1 tracks run along.

class Channel:
    def __init__(self, sheet, terms, edge, direction, span, fixed=(), own_rows=False, extra=(), reach=None, near=()):
        self.sheet, self.edge, self.direction, self.span = sheet, edge, direction, span
        nets = {}
        for net, x in terms:
            nets.setdefault(net, []).append(x)
        reach = reach or {}
        for net in list(fixed) + list(extra):
            nets.setdefault(net, [])
        self.rows = []  # each row: list of [x0, x1, net]
        self.tracks = {}  # net -> row index
        for net in near:
            xs = nets[net]
            self.rows.append([[min(xs) - 0.3, max(xs) + 0.3, net]])
            self.tracks[net] = len(self.rows) - 1
        for net in fixed:
            self.rows.append([[span[0], span[1], net]])
            self.tracks[net] = len(self.rows) - 1
        rest = sorted((n for n in nets if n not in self.tracks), key=lambda n: min(nets[n]) if nets[n] else span[0])
        for net in rest:
            xs = (nets[net] + reach.get(net, [])) or [span[0]]
            x0, x1 = min(xs) - 0.3, max(xs) + 0.3
            if x1 - x0 < 0.8:
                x0, x1 = (x0 + x1) / 2 - 0.4, (x0 + x1) / 2 + 0.4
            if net in extra:
                x0, x1 = span
            placed = False
            if not own_rows and net not in extra:
                for index, row in enumerate(self.rows):
                    if self.rows[index][0][2] in fixed or self.rows[index][0][2] in near:
                        continue
                    # gate clusters share tracks only with each other, so that the nets they pass keep their windows
                    if row[-1][1] + 1.2 < x0 and ("@" in row[0][2]) == ("@" in net):
                        row.append([x0, x1, net])
                        self.tracks[net] = index
                        placed = True
                        break
            if not placed:
                self.rows.append([[x0, x1, net]])
                self.tracks[net] = len(self.rows) - 1
        self.nets = nets
        self.far = self.y_of(len(self.rows) - 1) + direction * 0.45

    def height(self):
        return abs(self.far - self.edge)

    def y_of(self, index):
        return self.edge + self.direction * (0.5 + index * TRACK_PITCH)

    def segment(self, net):
        for seg in self.rows[self.tracks[net]]:
            if seg[2] == net:
                return seg

    def window(self, net):
        row = self.rows[self.tracks[net]]
        k = next(i for i, seg in enumerate(row) if seg[2] == net)
        left = row[k - 1][1] + 0.55 if k > 0 else self.span[0] - 20
        right = row[k + 1][0] - 0.55 if k + 1 < len(row) else self.span[1] + 20
        return left, right

    def draw(self):
        for net, xs in self.nets.items():
            y = self.y_of(self.tracks[net])
            for x in xs:
                self.sheet.box("li", x - 0.085, self.edge, x + 0.085, y + self.direction * 0.1)
                self.sheet.square("mcon", x, y, 0.085)
        for row in self.rows:
            for x0, x1, net in row:
                y = self.y_of(self.tracks[net])
                self.sheet.box("m1", x0, y - 0.115, x1, y + 0.115)

    def reach(self, net, x):
        seg = self.segment(net)
        seg[0], seg[1] = min(seg[0], x - 0.3), max(seg[1], x + 0.3)


def link(sheet, net, channels, down_to=None, at=None, m3_points=(), up_to=None, prefer=None, lanes=(), clear=SLOT):
    """Joins a net's tracks in several channels with one met2 vertical, optionally down to a
    given y (a drop to the cell's edge) and to met3 points (x fixed)."""
    holders = [c for c in channels if net in c.tracks]
    ys = [c.y_of(c.tracks[net]) for c in holders] + [y for _, y in m3_points]
    if down_to is not None:
        ys.append(down_to)
    if up_to is not None:
        ys.append(up_to)
    y0, y1 = min(ys), max(ys)
    if at is None:
        left, right = -1e9, 1e9
        for c in holders:
            w = c.window(net)
            left, right = max(left, w[0]), min(right, w[1])
        segs = [c.segment(net) for c in holders]
        centre = sum((s[0] + s[1]) / 2 for s in segs) / len(segs)
        if prefer is not None:
            centre = prefer
        centre = min(max(centre, left), right)
        at = None
        for x in sorted(lanes, key=lambda lane: abs(lane - centre)):
            if left <= x <= right and sheet.free(snap(x), y0, y1):
                at = snap(x)
                break
        for distance in sorted({clear, SLOT}, reverse=True):
            for step in range(400 if at is None else 0):
                for x in (centre + step * 0.05, centre - step * 0.05):
                    if left <= x <= right and sheet.free(snap(x), y0, y1, distance):
                        at = snap(x)
                        break
                if at is not None:
                    break
        if at is None:
            raise RuntimeError(f"no room for a vertical on {net} in {sheet.cell.name}")
    elif not sheet.free(at, y0, y1):
        raise RuntimeError(f"the vertical of {net} in {sheet.cell.name} is blocked")
    sheet.vertical(at, y0, y1)
    for c in holders:
        c.reach(net, at)
        sheet.via1(at, c.y_of(c.tracks[net]))
    for _, y in m3_points:
        sheet.via2(at, y)
    return at


# MIM ARRAYS

def mim_blocks(sheet, x0, y0, blocks):
    """Draws 1 x 1 um cap_mim_m3_1 units. blocks: list of (columns, [(net, rows), ...] from the
    bottom). Returns the bottom-plate contacts {net: (x, y)}, the via3 points of the top plate
    and the array's right and top edges."""
    contacts, tops = {}, []
    x, top = x0, y0
    for columns, stack in blocks:
        y = y0
        for slot, (net, rows) in enumerate(stack):
            for column in range(columns):
                for row in range(rows):
                    ux, uy = x + column * UNIT, y + row * UNIT
                    sheet.box("capm", ux, uy, ux + 1, uy + 1)
                    sheet.square("via3", ux + 0.5, uy + 0.5, 0.1)
                    tops.append((ux + 0.5, uy + 0.5))
            right, last = x + (columns - 1) * UNIT, y + (rows - 1) * UNIT
            sheet.box("m3", x - 0.14, y - 0.14, right + 1.14, last + 1.14)
            # each group's bottom-plate leg and via2 sit in a slot of their own
            vx = x + 0.5 + (0, 0.5, -0.5)[slot]
            sheet.box("m3", vx - 0.2, y - 0.75, vx + 0.2, y)
            sheet.via2(vx, y - 0.5)
            contacts[net] = (vx, y - 0.5)
            # an upper group's leg keeps 1.34 um from the capm below it
            y = last + UNIT + 1.25
            top = max(top, last + 1.14)
        x += (columns - 1) * UNIT + 1 + GROUP_GAP
    return contacts, tops, x - GROUP_GAP, top


def top_plate(sheet, tops, y_bar):
    # One met4 plate over the whole array joins the units' top plates. Its overlap with the
    # bottom plates adds to a group's capacitance when its switch is on.
    xs, ys = [tx for tx, _ in tops], [ty for _, ty in tops]
    sheet.box("m4", min(xs) - 0.5, min(y_bar, min(ys)) - 0.5, max(xs) + 0.5, max(y_bar, max(ys)) + 0.5)
    return min(xs), max(xs)


def drawn_height(terms, **options):
    scratch = Sheet(db.Layout(), "scratch")
    return Channel(scratch, terms, 0, 1, (0, 1), **options).height()


def probe_row(elements, flip=False):
    scratch = Sheet(db.Layout(), "scratch")
    return Row(scratch, 0, 0, elements, flip)


# DELAY CELL

CODE = ["c0", "c1", "c2", "c3", "c4", "c5"]

# decode gate: output, inputs (the one next to the output first), NAND or NOR
DECODE = [("seg13", "c4", "c5", "nor"), ("seg3", "c4", "c5", "nand")]
DECODE += [(f"top{k}", f"c{k}", "seg3", "nand") for k in range(4)]
DECODE += [(f"upper{k}", f"c{k}", "c5", "nand") for k in range(4)]

# switch: bank net, gate, width, fingers
SWITCH = {
    "all0": ("c0", 0.42, 1), "upper0": ("upper0", 0.42, 1), "top0": ("top0", 0.45, 1),
    "all1": ("c1", 0.45, 1), "upper1": ("upper1", 0.45, 1), "top1": ("top1", 0.9, 1),
    "all2": ("c2", 0.9, 1), "upper2": ("upper2", 0.9, 1), "top2": ("top2", 1.8, 2),
    "all3": ("c3", 1.8, 2), "upper3": ("upper3", 1.8, 2), "top3": ("top3", 3.6, 2),
    "base13": ("seg13", 3.6, 2), "base23": ("c5", 3.6, 2), "base3": ("seg3", 7.2, 4),
}

# MIM blocks, left to right: (columns, [(group, rows), ...] from the bottom)
BANK = [(4, [("base3", 8)]), (2, [("base13", 8)]), (2, [("base23", 8)]), (2, [("top3", 8)]),
        (1, [("top2", 8)]), (1, [("all3", 8)]), (1, [("upper3", 8)]),
        (1, [("top1", 4), ("all2", 4)]), (1, [("upper2", 4), ("top0", 2), ("all1", 2)]),
        (1, [("upper1", 2), ("all0", 1), ("upper0", 1)])]


INVERTER_N = ["vss", "in", "out", "in", "vss"]
INVERTER_P = ["vr", "in", "out", "in", "vr"]


def switch(group):
    gate, width, fingers = SWITCH[group]
    finger = width / fingers
    bank = "bank_" + group
    if fingers == 1:
        return fet("n", finger, bank, gate, "vss")
    terms = ["vss"]
    for k in range(fingers):
        terms += [gate, bank if k % 2 == 0 else "vss"]
    return fet("n", finger, *terms)


def decode_strips(kind):
    strips = []
    for out, near, far, logic in DECODE:
        inv = out + "_b"
        if kind == "n":
            if logic == "nand":
                strips.append(fet("n", 0.42, out, inv, "vss", far, None, near, inv))
            else:
                strips.append(fet("n", 0.42, out, inv, "vss", near, inv, far, "vss"))
        else:
            if logic == "nand":
                strips.append(fet("p", 0.42, out, inv, "vdd", far, inv, near, "vdd"))
            else:
                strips.append(fet("p", 0.42, out, inv, "vdd", near, None, far, inv))
    return strips


def with_taps(strips, kind, net, every=4, space=0.0):
    elements = [tap(kind, net)]
    for k, strip in enumerate(strips):
        if k % every:
            elements.append(gap(space))
        elements.append(strip)
        if k % every == every - 1 or k == len(strips) - 1:
            elements.append(tap(kind, net))
    return elements


def delay_cell(layout):
    sheet = Sheet(layout, "delay_cell")

    # SWITCH ROW, EACH SWITCH UNDER ITS GROUP, INVERTER AT THE RIGHT END
    scratch = Sheet(db.Layout(), "scratch")
    slots, _, array_right, _ = mim_blocks(scratch, 0.6, 0, BANK)
    groups = [group for _, stack in BANK for group, _ in stack]
    tail = [tap("p", "vss"), fet("n", 2.6, *INVERTER_N), tap("p", "vss"), gap(0.7),
            tap("n", "vr"), fet("p", 10.0, *INVERTER_P), tap("n", "vr")]
    length = lambda elements: sum(element_length(e) + (0.27 if e[0] != "gap" else 0) for e in elements)
    r3, x = [tap("p", "vss")], 0.68
    for k, group in enumerate(groups):
        element = switch(group)
        rest = length([switch(g) for g in groups[k:]]) + 0.68 * ((len(groups) - 1) // 5 - k // 5) + length(tail)
        target = min(slots[group][0] - element_length(element) / 2, array_right - rest)
        if target > x + 0.05:
            r3.append(gap(target - x))
            x = target
        r3.append(element)
        x += element_length(element) + 0.27
        if k % 5 == 4:
            r3.append(tap("p", "vss"))
            x += 0.68
    r3 += tail
    row3 = Row(sheet, 0, 0, r3, flip=True)

    r1 = with_taps(decode_strips("n"), "p", "vss", space=0.6)
    r2 = with_taps(decode_strips("p"), "n", "vdd", space=0.6)
    width = max(row3.x1, probe_row(r1).x1, array_right + 0.6)
    span = (-5.5, width + 5.5)

    # Verticals that cross the bank run in margins beside it, because the bottom plates' own
    # capacitance to other nets is left in series with every off switch.
    lanes = [-0.6 - 0.5 * k for k in range(10)] + [width + 0.6 + 0.5 * k for k in range(10)]
    outputs = [out for out, _, _, _ in DECODE]

    c5 = Channel(sheet, row3.gate_terms, row3.gate_edge, -1, span, fixed=["c0", "c1", "c2", "c3", "c5"], own_rows=True,
                 near=["in"])
    c6 = Channel(sheet, row3.sd_terms, row3.sd_edge, 1, span, fixed=["vss", "vr"], near=["out"],
                 reach={"bank_" + g: [point[0]] for g, point in slots.items()})

    # MIM BANK
    bar = c6.far + 0.8
    array_y = bar + 2.0
    contacts, tops, array_right, array_top = mim_blocks(sheet, 0.6, array_y, BANK)
    first_column, last_column = top_plate(sheet, tops, bar)

    # DECODE ROWS ABOVE THE BANK
    probe1 = probe_row(r1)
    c1_height = drawn_height(probe1.sd_terms, fixed=["vss"], extra=outputs)
    base1 = array_top + 0.8 + c1_height + 0.35
    row1 = Row(sheet, 0, base1, r1)
    c1 = Channel(sheet, row1.sd_terms, row1.sd_edge, -1, span, fixed=["vss"], extra=outputs)
    c2 = Channel(sheet, row1.gate_terms, row1.gate_edge, 1, span, fixed=CODE, extra=["seg3"])
    probe2 = probe_row(r2, flip=True)
    c3_height = drawn_height(probe2.gate_terms, fixed=CODE, extra=["seg3"])
    base2 = c2.far + 0.3 + c3_height + abs(probe2.gate_edge)
    row2 = Row(sheet, 0, base2, r2, flip=True)
    c3 = Channel(sheet, row2.gate_terms, row2.gate_edge, -1, span, fixed=CODE, extra=["seg3"])
    c4 = Channel(sheet, row2.sd_terms, row2.sd_edge, 1, span, fixed=["vdd"], extra=outputs)
    channels = [c5, c6, c1, c2, c3, c4]

    # BANK AND TOP PLATE
    for group, point in contacts.items():
        link(sheet, "bank_" + group, [c6], at=point[0], m3_points=[point])
    bottom = c5.far - 0.3
    drops = {}
    drops["out"] = link(sheet, "out", [c6], down_to=bottom, m3_points=[], up_to=bar)
    sheet.via2(drops["out"], bar)
    sheet.via3(drops["out"], bar)
    sheet.box("m4", min(first_column, drops["out"]) - 0.3, bar - 0.3, max(last_column, drops["out"]) + 0.3, bar + 0.3)

    # PORT DROPS AND LOCAL NETS
    # in and out switch in opposite directions, so their drops are kept apart
    drops["in"] = link(sheet, "in", channels, down_to=bottom, prefer=drops["out"] - 3.0)
    for net in ["vr", "vss", "vdd"] + CODE:
        drops[net] = link(sheet, net, channels, down_to=bottom, lanes=lanes)
    local = sorted({n for c in channels for n in c.tracks} - set(drops) - {"bank_" + g for g in contacts})
    for net in local:
        if sum(net in c.tracks for c in channels) > 1:
            crossing = net in c5.tracks or net in c6.tracks
            link(sheet, net, channels, lanes=lanes if crossing else ())
    for c in channels:
        c.draw()
    return sheet, drops, bottom, width


# RING

PHASES = {"xa": ("pc", "pa"), "xb": ("pa", "pb"), "xc": ("pb", "pc")}  # in, out
BUS = CODE + ["vdd", "vr"]
PHASE_PITCH = 2.5
PHASE_CLEAR = 3.0
# Phase track order under each of the three delay cells. Every phase couples to each of the others
# over two thirds of the run, so each cell sees the same coupling from its input to its output.
PHASE_ORDERS = [["pa", "pb", "pc"], ["pc", "pa", "pb"], ["pb", "pc", "pa"]]
JUMP = 2.0  # met4 jump of the lowest lane, each side of a turn
STEP = 0.6  # met3 steps of the other two lanes, each side of a turn


def dummy_row(sheet, x, base, kind):
    # Shorted copies of the devices at the other end of a delay cell's switch row.
    if kind == "n":
        net, elements = "vss", [tap("p", "vss"), fet("n", 1.8, *["vss"] * 9)]
    else:
        net, elements = "vdd", [tap("n", "vdd"), fet("p", 10.0, *["vdd"] * 5), tap("n", "vdd")]
    row = Row(sheet, x, base, elements, flip=True)
    span = (x - 0.3, row.x1 + 0.3)
    up = Channel(sheet, row.sd_terms, row.sd_edge, 1, span, fixed=[net])
    down = Channel(sheet, row.gate_terms, row.gate_edge, -1, span, fixed=[net])
    return row, [up, down], net


def ring_devices():
    hold = lambda gate, phase: fet("n", 3.6, "vss", gate, phase, gate, "vss", gate, phase, gate, "vss")
    head = ["vdd"]
    for k in range(38):
        head += ["run_b", "vr" if k % 2 == 0 else "vdd"]
    return [tap("p", "vss"), hold("hold", "pa"), tap("p", "vss"), hold("run_b", "pb"), tap("p", "vss"),
            hold("run_b", "pc"), tap("p", "vss"), fet("n", 1.0, "hold", "hold_b", "vss"),
            fet("n", 0.5, "hold_b", "run_b", "vss"), tap("p", "vss"), gap(0.7),
            tap("n", "vdd"), fet("p", 1.0, "hold_b", "run_b", "vdd"), fet("p", 2.0, "hold", "hold_b", "vdd"),
            fet("p", 5.0, *head), tap("n", "vdd")]


def ring(layout):
    cell_sheet, drops, bottom, width = delay_cell(layout)
    sheet = Sheet(layout, "ring")
    box = cell_sheet.cell.dbbox()
    pitch = box.width() + 1.0
    lift = -bottom + 0.3

    # BUS, PHASES NEXT TO THE CELLS
    # The phases keep an equal pitch and stay clear of the vss and bus tracks, because a vss
    # shield on both sides of each phase added to its load at code 0.
    bus_y, shield_y = {}, [-0.8]
    y = -0.8 - PHASE_CLEAR
    for net in ["pa", "pb", "pc"]:
        bus_y[net] = y
        y -= PHASE_PITCH
    y += PHASE_PITCH - PHASE_CLEAR
    for net in BUS:
        bus_y[net] = y
        y -= 0.9
    shield_y.append(y)
    phase_floor = bus_y["pc"] - 0.3
    bus_bottom = y - 0.5
    lanes = [bus_y[net] for net in PHASE_ORDERS[0]]
    drop_x = [[], [], []]

    # DUMMIES AND DELAY CELLS IN ONE ROW
    left_row, left_channels, _ = dummy_row(sheet, 0, lift, "p")
    x0 = left_row.x1 + 1.5 - box.left
    phase_span = [1e9, -1e9]
    for k, name in enumerate(PHASES):
        xc = x0 + k * pitch
        sheet.cell.insert(db.DCellInstArray(cell_sheet.cell.cell_index(), db.DTrans(db.DVector(xc, lift))))
        inp, out = PHASES[name]
        for net, x in drops.items():
            target = {"in": inp, "out": out}.get(net, net)
            ax = xc + x
            if target in ("pa", "pb", "pc"):
                low = phase_floor
                phase_span = [min(phase_span[0], ax), max(phase_span[1], ax)]
                landing = lanes[PHASE_ORDERS[k].index(target)]
                drop_x[k].append(ax)
            else:
                low = shield_y[0] if target == "vss" else bus_y[target]
                landing = shield_y[0] if target == "vss" else bus_y[target]
            sheet.vertical(ax, low, lift + bottom)
            sheet.via2(ax, landing)
    x_right = x0 + box.left + 3 * pitch + 0.5
    right_row, right_channels, _ = dummy_row(sheet, x_right, lift, "n")
    for channels, net in ((left_channels, "vdd"), (right_channels, "vss")):
        target = shield_y[0] if net == "vss" else bus_y[net]
        x = link(sheet, net, channels, down_to=target)
        sheet.via2(x, target)
        for c in channels:
            c.draw()
    x_end = right_row.x1 + 1.0

    # HEAD SWITCH, HOLDS AND PRECHARGE DELAY, BELOW THE BUS
    elements = ring_devices()
    xd = phase_span[0] - 1.0
    probe = Row(Sheet(db.Layout(), "scratch"), xd, 0, elements)
    above_height = drawn_height(probe.gate_terms)
    base = bus_bottom - 0.5 - above_height - abs(probe.gate_edge)
    devices = Row(sheet, xd, base, elements)
    span = (xd - 0.3, devices.x1 + 8.0)
    below = Channel(sheet, devices.sd_terms, devices.sd_edge, -1, span, fixed=["vss"])
    above = Channel(sheet, devices.gate_terms, devices.gate_edge, 1, span)
    contacts, tops, _, _ = mim_blocks(sheet, devices.x1 + 2.0, below.far - 4.5, [(3, [("vss", 1)])])
    top_bar = below.far - 1.5
    first_column, last_column = top_plate(sheet, tops, top_bar)
    x = link(sheet, "hold_b", [below, above], down_to=top_bar)
    sheet.via2(x, top_bar)
    sheet.via3(x, top_bar)
    sheet.box("m4", min(first_column, x) - 0.3, top_bar - 0.3, max(last_column, x) + 0.3, top_bar + 0.3)
    link(sheet, "hold", [below, above])
    for net in ["pa", "pb", "pc", "vss", "vdd", "vr"]:
        target = shield_y[-1] if net == "vss" else bus_y[net]
        x = link(sheet, net, [below], up_to=target)
        sheet.via2(x, target)
        if net in ("pa", "pb", "pc"):
            phase_span = [min(phase_span[0], x), max(phase_span[1], x)]
            drop_x[0].append(x)
    link(sheet, "vss", [below], at=contacts["vss"][0], m3_points=[contacts["vss"]])
    below.draw()
    above.draw()
    x_end = max(x_end, devices.x1 + 8.0)

    # BUS TRACKS AND PORTS
    left, right = phase_span[0] - 0.5, phase_span[1] + 0.5
    turns = [left + (right - left) * k / 3 for k in (1, 2)]
    for k, turn in enumerate(turns):
        if not (max(drop_x[k]) + 3.0 < turn < min(drop_x[k + 1]) - 3.0):
            raise RuntimeError("a phase drop lies in a track crossover of the ring")
    ends = [left] + turns + [right]
    for k, order in enumerate(PHASE_ORDERS):
        for lane, net in enumerate(order):
            start = ends[k] if k == 0 else ends[k] + (JUMP, STEP, -STEP)[lane]
            stop = ends[k + 1] if k == 2 else ends[k + 1] + (STEP, -STEP, -JUMP)[lane]
            sheet.box("m3", start - 0.2, lanes[lane] - 0.2, stop + 0.2, lanes[lane] + 0.2)
    for turn in turns:
        # The net in the lowest lane jumps to the top lane on met4; the other two step down on met3.
        sheet.box("m3", turn - STEP - 0.2, lanes[2] - 0.2, turn - STEP + 0.2, lanes[1] + 0.2)
        sheet.box("m3", turn + STEP - 0.2, lanes[1] - 0.2, turn + STEP + 0.2, lanes[0] + 0.2)
        sheet.via3(turn - JUMP, lanes[2])
        sheet.via3(turn + JUMP, lanes[0])
        sheet.box("m4", turn - JUMP - 0.2, lanes[2] - 0.2, turn - JUMP + 0.2, lanes[0] + 0.2)
        sheet.box("m4", turn - JUMP - 0.2, lanes[0] - 0.2, turn + JUMP + 0.2, lanes[0] + 0.2)
    for net, y in bus_y.items():
        if net not in ("pa", "pb", "pc"):
            sheet.box("m3", -1.0, y - 0.2, x_end, y + 0.2)
    for y in shield_y:
        sheet.box("m3", -2.0, y - 0.2, x_end, y + 0.2)
    sheet.box("m3", -2.0, shield_y[-1] - 0.2, -1.6, shield_y[0] + 0.2)
    for net in CODE + ["vdd"]:
        sheet.label("m3", -0.4, bus_y[net], net)
    sheet.label("m3", -0.4, shield_y[0], "vss")
    for net in ("pa", "pb", "pc"):
        sheet.label("m3", phase_span[0] - 0.3, bus_y[net], net)
    track = above.y_of(above.tracks["run_b"])
    sheet.label("m1", above.segment("run_b")[0] + 0.2, track, "run_b")
    sheet.box("m3", -3.2, shield_y[0] - 0.5, -2.6, shield_y[0] + 0.5)
    sheet.label("m3", -2.9, shield_y[0], "run")
    return sheet


# COUNTER STAGE

def counter_stage(layout):
    sheet = Sheet(layout, "counter_stage")
    n_row = [tap("p", "vss"), fet("n", 0.42, "rst_b", "rst", "vss"),
             fet("n", 1.0, "stage1", "toggle", None, "rst_b", "vss"),
             fet("n", 2.0, "stage2", "stage1", None, "ck", "vss"),
             fet("n", 2.0, "stage3", "ck", None, "stage2", "vss"),
             fet("n", 2.5, "q", "stage3", "vss"), tap("p", "vss"),
             fet("n", 0.84, "en_b", "en", "vss"), fet("n", 1.0, "toggle", "en", "q_b"),
             fet("n", 1.0, "toggle", "en_b", "q"), fet("n", 0.75, "q_light", "stage3", "vss"),
             fet("n", 2.5, "q_b", "q_light", "vss"), tap("p", "vss")]
    p_row = [tap("n", "vdd"), fet("p", 0.42, "rst_b", "rst", "vdd"),
             fet("p", 3.0, "vdd", "toggle", None, "ck", "stage1"),
             fet("p", 0.42, "stage1", "rst_b", "vdd"), fet("p", 1.0, "stage2", "ck", "vdd"),
             fet("p", 4.0, "stage3", "stage2", "vdd"), fet("p", 0.42, "stage3", "rst_b", "vdd"),
             fet("p", 4.5, "q", "stage3", "vdd"), tap("n", "vdd"),
             fet("p", 2.0, "en_b", "en", "vdd"), fet("p", 1.5, "toggle", "en_b", "q_b"),
             fet("p", 1.5, "toggle", "en", "q"), fet("p", 1.5, "q_light", "stage3", "vdd"),
             fet("p", 4.5, "q_b", "q_light", "vdd"), tap("n", "vdd")]
    ports = ["ck", "rst", "en", "q", "q_b"]
    probe = probe_row(n_row)
    n_sd_height = drawn_height(probe.sd_terms, fixed=["vss"])
    lower = Row(sheet, 0, n_sd_height + 0.85, n_row)
    width = max(lower.x1, probe_row(p_row).x1)
    span = (-3.0, width + 0.3)
    n_sd = Channel(sheet, lower.sd_terms, lower.sd_edge, -1, span, fixed=["vss"])
    n_gate = Channel(sheet, lower.gate_terms, lower.gate_edge, 1, span)
    probe = probe_row(p_row, flip=True)
    p_gate_height = drawn_height(probe.gate_terms)
    upper = Row(sheet, 0, n_gate.far + 0.8 + p_gate_height + abs(probe.gate_edge), p_row, flip=True)
    p_gate = Channel(sheet, upper.gate_terms, upper.gate_edge, -1, span)
    p_sd = Channel(sheet, upper.sd_terms, upper.sd_edge, 1, span, fixed=["vdd"])
    channels = [n_sd, n_gate, p_gate, p_sd]
    for net in sorted({n for c in channels for n in c.tracks}):
        if sum(net in c.tracks for c in channels) > 1:
            link(sheet, net, channels)
    for c in channels:
        c.draw()
    for net in ports + ["vdd", "vss"]:
        holder = next(c for c in channels if net in c.tracks)
        segment = holder.segment(net)
        sheet.label("m1", segment[0] + 0.15, holder.y_of(holder.tracks[net]), net)
    return sheet


# SUM BLOCK

# total width (um) and fingers of each device, as the netlists give them
SUM_SIZES = {
    "first_n": (0.9, 1), "first_p": (2.7, 1), "second_n": (4.0, 1), "second_p": (11.0, 2),
    "line_n": (18.0, 3), "line_p": (48.0, 6),
    "true_n": (4.0, 1), "true_p": (11.0, 2), "env_n": (3.75, 1), "env_p": (10.0, 2),
    "hold_n": (0.84, 1), "hold_p": (0.84, 1), "clock_n": (0.42, 1), "clock_p": (0.84, 1),
    "latch_n": (0.84, 1), "latch_p": (0.84, 1), "store_n": (0.42, 1), "store_p": (0.84, 1),
    "enable_n": (1.5, 1), "enable_p": (3.5, 1),
    "nand_pn": (16.0, 2), "shut_pp": (10.0, 2), "open_pp": (1.0, 1), "nand_nn": (8.0, 1), "shut_np": (5.0, 1),
    "open_np": (1.0, 1), "idle_p": (0.6, 1),
    "gate_n": (5.0, 1), "gate_p": (10.0, 2), "driver_p": (28.0, 7), "driver_n": (8.0, 1),
    "diode_p": (216.0, 24), "diode_n": (36.0, 4), "switch_p": (72.0, 12), "switch_n": (18.0, 2),
}

# Spine, rails and buses carry up to 10 mA only during a pulse of about 4 ns in 100 ns. They are sized
# for 5 mA per um of metal width and 0.5 mA a via at the peak, about 1 mA per um as an RMS figure.
BAND_GAP = 0.5
ROOM = 0.5
SPACERS = 1
CLEAR = 1.0  # preferred distance from a switched vertical to its neighbours
LINES = ["la", "lb", "lc"]
TRUE = ["ta", "tb", "tc"]

# window: state, hold gate (next to the output first), window NAND3 (shutting input first, then opening)
WINDOWS = [("pca", ("ta", "lb"), ("ta", "tc")), ("nab", ("tc", "lb"), ("lb", "la")),
           ("pbc", ("tc", "la"), ("tc", "tb")), ("nac", ("tb", "la"), ("la", "lc")),
           ("pab", ("tb", "lc"), ("tb", "ta")), ("nbc", ("ta", "lc"), ("lc", "lb"))]


def finger(key):
    width, count = SUM_SIZES[key]
    return width / count


def parallel(kind, key, drain, gate, source):
    width, count = SUM_SIZES[key]
    if count == 1:
        return fet(kind, width, drain, gate, source)
    terms = [source]
    for k in range(count):
        terms += [gate, drain if k % 2 == 0 else source]
    return fet(kind, width / count, *terms)


def shared(kind, key, drain, gates, source):
    # devices of one size in parallel, one gate each, on a common strip
    width, count = SUM_SIZES[key]
    terms = [drain]
    for gate in gates:
        for _ in range(count):
            terms += [gate, source if terms.count(source) < terms.count(drain) else drain]
    return fet(kind, width / count, *terms)


def stack(kind, key, top, gates, bottom, inner):
    # A two-finger stack is mirrored about its bottom node, so its inner nodes are contacted and joined.
    width, count = SUM_SIZES[key]
    nodes = [top] + (inner if count == 2 else [None] * len(inner))
    half = []
    for node, gate in zip(nodes, gates):
        half += [node, gate]
    terms = half + [bottom]
    if count == 2:
        terms += half[::-1]
    return fet(kind, width / count, *terms)


def element_origins(x0, elements, spacing=0.27):
    origins, x = [], x0
    for element in elements:
        origins.append(x)
        x += element_length(element) + (spacing if element[0] != "gap" else 0)
    return origins


def bands_for(kind, key, nets, split=None):
    """Bus bands across a wide device's fingers, from its source side: {net: (low, high)}."""
    width = finger(key)
    split = split or width * 0.45
    return {nets[0]: (0.2, split), nets[1]: (split + BAND_GAP, width - 0.2)}


def straps(sheet, row, x, element, bands, rails):
    """met1 over every diffusion column of a wide device, one met2 bus a net in its band, and via2
    into the met3 rail that lies over the bus. Returns the buses as (net, x0, x1, y0, y1)."""
    _, _, width, terms = element
    length = element_length(element)
    count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    li_top = width / 2 + (count - 1) * 0.17 + 0.165
    mcons = [0.2 + k * 0.36 for k in range(int((li_top - 0.285 - 0.2) / 0.36) + 1)]
    buses = []
    for j, net in enumerate(terms[0::2]):
        if net not in bands:
            continue
        cx = x + (0.145 if j == 0 else 0.58 + (j - 1) * GATE_PITCH)
        low, high = bands[net]
        vias = [low + 0.16 + k * 0.32 for k in range(int((high - low - 0.32) / 0.32) + 1)]
        row.box("m1", cx - 0.13, min(mcons[0] - 0.145, vias[0] - 0.16), cx + 0.13, max(mcons[-1] + 0.145, vias[-1] + 0.16))
        for my in mcons:
            row.box("mcon", cx - 0.085, my - 0.085, cx + 0.085, my + 0.085)
        for vy in vias:
            row.box("via1", cx - 0.075, vy - 0.075, cx + 0.075, vy + 0.075)
    for net, (low, high) in bands.items():
        row.box("m2", x, low, x + length, high)
        y0, y1 = sorted((row.y(low), row.y(high)))
        buses.append((net, x, x + length, y0, y1))
        for k in range(int((length + 0.3) / 0.25) + 1):
            sheet.verticals.append((x - 0.15 + k * 0.25, y0 - 0.2, y1 + 0.2))
        if net in rails:
            r0, r1 = rails[net]
            v0, v1 = max(y0 + 0.185, r0 + 0.165), min(y1 - 0.185, r1 - 0.165)
            for i in range(int((length - 0.37) / 0.4) + 1):
                for k in range(int((v1 - v0) / 0.4) + 1 if v1 >= v0 else 0):
                    sheet.square("via2", x + 0.185 + i * 0.4, v0 + k * 0.4, 0.1)
    return buses


def rail_stacks(sheet, channel, net, step=2.0, margin=1.0):
    # via1 and via2 stacked on a channel's supply track wherever no vertical passes
    y = channel.y_of(channel.tracks[net])
    x0, x1 = channel.span
    x, placed = x0 + margin, []
    while x < x1 - margin:
        if sheet.free(snap(x), y, y):
            sheet.vertical(snap(x), y, y)
            sheet.via1(snap(x), y)
            sheet.via2(snap(x), y)
            placed.append(snap(x))
            x += step
        else:
            x += 0.25
    return placed


def spread_channel(sheet, terms, edge, direction, span, rail=None, spread=()):
    """A channel whose nets along the whole row (spread) lie on tracks of their own, each followed
    by empty tracks. en_in runs along the slice's drains, and the lines along the combiner's."""
    fixed = ([rail] if rail else []) + [n for n in spread if any(t[0] == n for t in terms)]
    channel = Channel(sheet, terms, edge, direction, span, fixed=fixed)
    for net in [n for n in fixed if n in spread][::-1]:
        index = channel.tracks[net] + 1
        channel.rows[index:index] = [[] for _ in range(SPACERS)]
        for other, row in channel.tracks.items():
            if row >= index:
                channel.tracks[other] = row + SPACERS
    channel.far = channel.y_of(len(channel.rows) - 1) + direction * 0.45
    return channel


def two_rows(sheet, n_row, p_row, n_base, p_base, x0, span, drop=(), along=("en_in",)):
    """An nfet row with its source side down and a pfet row above it with its source side up, and a
    channel on each side of each row. Wide devices' sources and drains (drop) stay out of the channels."""
    lower = Row(sheet, x0, n_base, n_row)
    upper = Row(sheet, x0, p_base, p_row, flip=True)
    keep = lambda terms, kind: [t for t in terms if not any(d0 <= t[1] <= d1 for k, d0, d1 in drop if k == kind)]
    n_sd = spread_channel(sheet, keep(lower.sd_terms, "n"), lower.sd_edge, -1, span, "vss", along)
    n_gate = spread_channel(sheet, lower.gate_terms, lower.gate_edge, 1, span)
    p_gate = spread_channel(sheet, upper.gate_terms, upper.gate_edge, -1, span)
    p_sd = spread_channel(sheet, keep(upper.sd_terms, "p"), upper.sd_edge, 1, span, "vdd", along)
    return lower, upper, [n_sd, n_gate, p_gate, p_sd]


def spread_height(terms, rail=None, spread=()):
    return spread_channel(Sheet(db.Layout(), "scratch"), terms, 0, 1, (0, 1), rail, spread).height()


def gate_room(n_row, p_row):
    # height of the gate channels and the rows' gate sides, for the distance of the two bases
    n_probe, p_probe = probe_row(n_row), probe_row(p_row, flip=True)
    return (abs(n_probe.gate_edge) + spread_height(n_probe.gate_terms)
            + abs(p_probe.gate_edge) + spread_height(p_probe.gate_terms))


def cluster(net, index):
    # A line or true phase is met1 only across the group that uses it, and each group reaches the
    # net's met3 track with a vertical of its own, to keep the switched wiring short.
    return f"{net}@{index}" if net in LINES + TRUE else net


def slice_rows():
    n_row, p_row, wide = [tap("p", "vss")], [tap("n", "vdd")], []

    def group(n_part, p_part):
        n_len = sum(element_length(e) + 0.27 for e in n_part)
        p_len = sum(element_length(e) + 0.27 for e in p_part)
        n_row.extend(n_part + [gap(p_len - n_len)] if p_len > n_len else n_part)
        p_row.extend(p_part + [gap(n_len - p_len)] if n_len > p_len else p_part)
        # room for the group's verticals beside the drivers, which no vertical crosses
        n_row.extend([tap("p", "vss"), gap(ROOM)])
        p_row.extend([tap("n", "vdd"), gap(ROOM)])

    group([parallel("n", "env_n", "en_in", "env_b", "vss")] + [parallel("n", "true_n", "t" + l[1], cluster(l, 0), "vss") for l in LINES],
          [parallel("p", "env_p", "en_in", "env_b", "vdd")] + [parallel("p", "true_p", "t" + l[1], cluster(l, 0), "vdd") for l in LINES])
    for index, (state, hold, window) in enumerate(WINDOWS, 1):
        hold_b, en, gate = "hold_b_" + state, "en_" + state, "gate_" + state
        hold = [cluster(net, index) for net in hold]
        window = [cluster(net, index) for net in window]
        store, store_b = "store_" + state, "store_b_" + state
        n_part = [stack("n", "hold_n", hold_b, hold, "vss", ["h_" + state]),
                  parallel("n", "clock_n", "hold_" + state, hold_b, "vss"),
                  parallel("n", "latch_n", store, hold_b, "en_in"),
                  parallel("n", "store_n", store_b, store, "vss"),
                  parallel("n", "enable_n", en, store_b, "vss")]
        p_part = [shared("p", "hold_p", hold_b, hold, "vdd"),
                  parallel("p", "clock_p", "hold_" + state, hold_b, "vdd"),
                  parallel("p", "latch_p", store, "hold_" + state, "en_in"),
                  parallel("p", "store_p", store_b, store, "vdd"),
                  parallel("p", "enable_p", en, store_b, "vdd")]
        if state[0] == "p":
            n_part.append(stack("n", "nand_pn", gate, list(window) + [en], "vss", ["w1_" + state, "w2_" + state]))
            p_part += [parallel("p", "shut_pp", gate, window[0], "vdd"), parallel("p", "open_pp", gate, window[1], "vdd"),
                       parallel("p", "idle_p", gate, en, "vdd"),
                       parallel("p", "driver_p", "out", gate, "vdd")]
            wide.append(("p", len(p_row) + len(p_part) - 1, "driver_p", ["vdd", "out"]))
        else:
            win = "win_" + state
            n_part += [stack("n", "nand_nn", win, list(window) + [en], "vss", ["w1_" + state, "w2_" + state]),
                       parallel("n", "gate_n", gate, win, "vss"), parallel("n", "driver_n", "out", gate, "vss")]
            p_part += [parallel("p", "shut_np", win, window[0], "vdd"), parallel("p", "open_np", win, window[1], "vdd"),
                       parallel("p", "idle_p", win, en, "vdd"),
                       parallel("p", "gate_p", gate, win, "vdd")]
            wide.append(("n", len(n_row) + len(n_part) - 1, "driver_n", ["vss", "out"]))
        group(n_part, p_part)
    return n_row, p_row, wide


class Frame:
    """Rows, rails and line heights shared by every part of the sum block."""

    def __init__(self, n_base, p_base):
        self.n_base, self.p_base = n_base, p_base
        n_split = finger("driver_n") * 0.45
        p_split = finger("driver_p") * 0.45
        # the rails stop 1 um short of the spine, because the spine's coupling to them loads out
        self.rails = {
            "vss": (n_base - 1.1, n_base + n_split - BAND_GAP),
            "out_n": (n_base + n_split + BAND_GAP, n_base + finger("driver_n") - 0.2),
            "out_p": (p_base - finger("driver_p") + 0.2, p_base - p_split - BAND_GAP),
            "vdd": (p_base - p_split + BAND_GAP, p_base + 1.1),
        }
        # The met3 tracks of the lines and true phases are spread evenly between the out rails, a pitch
        # from each, so that every line has two neighbours at the same distance.
        low, high = self.rails["out_n"][1], self.rails["out_p"][0]
        tracks = ["ta", "la", "tb", "lb", "tc", "lc"]
        pitch = (high - low) / (len(tracks) + 1)
        self.lines = {net: snap(low + (k + 1) * pitch) for k, net in enumerate(tracks)}
        self.bottom = -0.5

    def rails_for(self, row):
        return {"vss": self.rails["vss"], "out": self.rails["out_n"]} if row == "n" else \
            {"vdd": self.rails["vdd"], "out": self.rails["out_p"]}


def draw_wide(sheet, frame, rows, elements, wide, x0):
    buses = []
    origins = {kind: element_origins(x0, elements[kind]) for kind in rows}
    for kind, index, key, nets in wide:
        element = elements[kind][index]
        bands = bands_for(kind, key, nets) if isinstance(nets, list) else nets
        buses += straps(sheet, rows[kind], origins[kind][index], element, bands, frame.rails_for(kind))
    return buses


def drop_ranges(elements, wide, x0):
    ranges = []
    for kind, index, _, _ in wide:
        origin = element_origins(x0, elements[kind])[index]
        ranges.append((kind, origin - 0.01, origin + element_length(elements[kind][index]) + 0.01))
    return ranges


def join_channels(sheet, channels, skip=()):
    for net in sorted({n for c in channels for n in c.tracks} - set(skip)):
        if sum(net in c.tracks for c in channels) > 1:
            link(sheet, net, channels)


def supplies(sheet, channels):
    n_sd, _, _, p_sd = channels
    rail_stacks(sheet, n_sd, "vss")
    rail_stacks(sheet, p_sd, "vdd")


def pp_slice(layout, frame):
    sheet = Sheet(layout, "pp_slice")
    n_row, p_row, wide = slice_rows()
    width = max(probe_row(n_row).x1, probe_row(p_row).x1)
    span = (-0.3, width + 0.3)
    elements = {"n": n_row, "p": p_row}
    lower, upper, channels = two_rows(sheet, n_row, p_row, frame.n_base, frame.p_base, 0.0, span,
                                      drop=drop_ranges(elements, wide, 0.0))
    draw_wide(sheet, frame, {"n": lower, "p": upper}, elements, wide, 0.0)

    # GATE CLUSTERS UP TO THEIR MET3 TRACKS, ENV_B DOWN TO THE EDGE
    taps = {net: [] for net in LINES + TRUE}
    clusters = sorted({n for c in channels for n in c.tracks if "@" in n})
    join_channels(sheet, channels, skip=clusters + TRUE + ["env_b"])
    for name in clusters + TRUE:
        net = name.split("@")[0]
        taps[net].append(link(sheet, name, channels, m3_points=[(0, frame.lines[net])], clear=CLEAR))
    for net in TRUE:
        y = frame.lines[net]
        sheet.box("m3", min(taps[net]) - 0.2, y - 0.2, max(taps[net]) + 0.2, y + 0.2)
    env_x = link(sheet, "env_b", channels, down_to=frame.bottom)
    supplies(sheet, channels)
    for c in channels:
        c.draw()
    return sheet, taps, env_x, width


def combiner_rows():
    n_row, p_row = [tap("p", "vss")], [tap("n", "vdd")]
    for phase, line in zip(["pa", "pb", "pc"], LINES):
        low, square = phase + "_b", phase + "_q"
        n_row += [parallel("n", "first_n", low, phase, "vss"), parallel("n", "second_n", square, low, "vss"),
                  parallel("n", "line_n", line, square, "vss"), tap("p", "vss"), gap(3 * ROOM)]
        p_row += [parallel("p", "first_p", low, phase, "vdd"), parallel("p", "second_p", square, low, "vdd"),
                  parallel("p", "line_p", line, square, "vdd"), tap("n", "vdd"), gap(3 * ROOM)]
    return n_row, p_row


def combiner(layout, frame, x0):
    sheet = Sheet(layout, "combiner")
    n_row, p_row = combiner_rows()
    width = max(probe_row(n_row).x1, probe_row(p_row).x1)
    span = (x0 - 0.3, x0 + width + 0.3)
    lower, upper, channels = two_rows(sheet, n_row, p_row, frame.n_base, frame.p_base, x0, span, along=LINES)
    ports, feeds = {}, {}
    for net in LINES:
        feeds[net] = link(sheet, net, channels, m3_points=[(0, frame.lines[net])])
    for phase in ["pa", "pb", "pc"]:
        ports[phase] = link(sheet, phase, channels, down_to=frame.bottom)
    join_channels(sheet, channels, skip=LINES + ["pa", "pb", "pc"])
    supplies(sheet, channels)
    for c in channels:
        c.draw()
    return sheet, ports, feeds, width


def output_pair(layout, frame, x0):
    sheet = Sheet(layout, "output_pair")
    p_row = [tap("n", "vdd"), parallel("p", "switch_p", "pair_p", "oe_b", "vdd"), gap(0.3),
             parallel("p", "diode_p", "out", "out", "pair_p"), tap("n", "vdd")]
    n_row = [tap("p", "vss"), parallel("n", "diode_n", "pair_n", "out", "vss"),
             parallel("n", "switch_n", "out", "oe", "pair_n"), tap("p", "vss")]
    p_split = finger("driver_p") * 0.45
    n_split = finger("driver_n") * 0.45
    out_p = (p_split + BAND_GAP, finger("driver_p") - 0.2)
    out_n = (n_split + BAND_GAP, n_split + BAND_GAP + 2.0)
    wide = [("p", 1, "switch_p", {"vdd": (0.2, p_split), "pair_p": (out_p[1] + BAND_GAP, finger("switch_p") - 0.2)}),
            ("p", 3, "diode_p", {"out": out_p, "pair_p": (out_p[1] + BAND_GAP, finger("diode_p") - 0.2)}),
            ("n", 1, "diode_n", {"vss": (0.2, n_split), "pair_n": (out_n[1] + BAND_GAP, finger("diode_n") - 0.2)}),
            ("n", 2, "switch_n", {"out": out_n, "pair_n": (out_n[1] + BAND_GAP, finger("switch_n") - 0.2)})]
    width = max(probe_row(n_row).x1, probe_row(p_row).x1)
    span = (x0 - 2.5, x0 + width + 2.5)
    elements = {"n": n_row, "p": p_row}
    lower, upper, channels = two_rows(sheet, n_row, p_row, frame.n_base, frame.p_base, x0 - 2.2, span,
                                      drop=drop_ranges(elements, wide, x0 - 2.2))
    buses = draw_wide(sheet, frame, {"n": lower, "p": upper}, elements, wide, x0 - 2.2)

    # pair_p and pair_n buses joined across the gap between the two devices of a row
    for net in ("pair_p", "pair_n"):
        pieces = [b for b in buses if b[0] == net]
        y0, y1 = max(b[3] for b in pieces), min(b[4] for b in pieces)
        sheet.box("m2", min(b[1] for b in pieces), y0, max(b[2] for b in pieces), y1)

    ports = {"out": link(sheet, "out", channels, m3_points=[(0, sum(frame.rails["out_p"]) / 2)])}
    for net in ("oe", "oe_b"):
        ports[net] = link(sheet, net, channels, down_to=frame.bottom)
    join_channels(sheet, channels, skip=["out", "oe", "oe_b"])
    supplies(sheet, channels)
    for c in channels:
        c.draw()
    return sheet, ports, span


def sum_block(layout):
    n_row, p_row, _ = slice_rows()
    n_base = spread_height(probe_row(n_row).sd_terms, "vss", ["en_in"]) + 0.85
    pair_room = 2 * 1.2 + max(finger("diode_p"), finger("switch_p")) + max(finger("diode_n"), finger("switch_n")) + 4.0
    p_base = n_base + max(gate_room(n_row, p_row) + 1.0, pair_room)
    frame = Frame(n_base, p_base)
    top = Sheet(layout, "sum_block")

    # SLICES IN A ROW, COMBINER IN THE MIDDLE
    slice_sheet, taps, env_x, width = pp_slice(layout, frame)
    pitch = width + 3.0
    middle_gap = 30.0
    xs = [0.0, pitch, 2 * pitch + middle_gap, 3 * pitch + middle_gap]
    for x in xs:
        top.cell.insert(db.DCellInstArray(slice_sheet.cell.cell_index(), db.DTrans(db.DVector(x, 0))))

    # COMBINER IN THE MIDDLE GAP, LINES ON MET3 ALONG THE WHOLE ROW
    comb_width = max(probe_row(row).x1 for row in combiner_rows())
    comb_x = snap(xs[1] + pitch + (xs[2] - xs[1] - pitch - comb_width) / 2)
    comb_sheet, comb_ports, feeds, _ = combiner(layout, frame, comb_x)
    top.cell.insert(db.DCellInstArray(comb_sheet.cell.cell_index(), db.DTrans(db.DVector(0, 0))))
    for net in LINES:
        y = frame.lines[net]
        reach = [x + tap for x in xs for tap in taps[net]] + [feeds[net]]
        top.box("m3", min(reach) - 0.2, y - 0.2, max(reach) + 0.2, y + 0.2)

    # OUTPUT PAIR AT THE RIGHT END
    pair_x = xs[3] + pitch + 2.0
    pair_sheet, pair_ports, pair_span = output_pair(layout, frame, pair_x)
    top.cell.insert(db.DCellInstArray(pair_sheet.cell.cell_index(), db.DTrans(db.DVector(0, 0))))

    # RAILS AND SPINE
    x_end = pair_span[1]
    for name, (y0, y1) in frame.rails.items():
        top.box("m3", -0.5, y0, x_end, y1)
    top.box("m3", x_end - 2.0, frame.rails["out_n"][0], x_end, frame.rails["out_p"][1])

    # PORTS
    for net, label in (("vdd", "vdd"), ("vss", "vss"), ("out_p", "out")):
        top.label("m3", x_end - 1.0, sum(frame.rails[net]) / 2, label)
    for k, x in enumerate(xs):
        top.box("m2", x + env_x - 0.15, frame.bottom - 0.16, x + env_x + 0.15, frame.bottom + 0.16)
        top.label("m2", x + env_x, frame.bottom, f"env{k}_b")
        top.box("m3", x + env_x - 0.3, frame.bottom - 2.0, x + env_x + 0.3, frame.bottom - 1.4)
        top.label("m3", x + env_x, frame.bottom - 1.7, f"env{k}")
    for net, x in list(comb_ports.items()) + [(n, pair_ports[n]) for n in ("oe", "oe_b")]:
        top.box("m2", x - 0.15, frame.bottom - 0.16, x + 0.15, frame.bottom + 0.16)
        top.label("m2", x, frame.bottom, net)
    return top


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, build in (("ring", ring), ("counter_stage", counter_stage), ("sum_block", sum_block)):
        layout = db.Layout()
        layout.dbu = 0.001
        build(layout).cell.write(str(folder / f"{name}.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
