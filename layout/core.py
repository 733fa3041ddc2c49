import os
import sys

import pya

# SETUP
OUT = os.environ.get("CORE_GDS", "build/gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    sys.exit("the kit's SG13_dev library is not loaded; set KLAYOUT_PATH")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}


def layer(name):
    return layout.layer(*LAYERS[name])


def nm(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def via(cell, name, x, y):
    half = 0.095
    box(cell, name, x - half, y - half, x + half, y + half)


PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        declaration = library.layout().pcell_declaration(name)
        PCELLS[key] = layout.add_pcell_variant(library, declaration.id(), params)
    return PCELLS[key]


def place(cell, child, x, y, rotation=0):
    cell.insert(pya.CellInstArray(child, pya.Trans(rotation, False, pya.Point(nm(x), nm(y)))))


def label(cell, name, metal, x, y):
    half = 0.1
    cell.shapes(layout.layer(*PIN[metal])).insert(pya.Box(nm(x - half), nm(y - half), nm(x + half), nm(y + half)))
    cell.shapes(layout.layer(*TEXT[metal])).insert(pya.Text(name, pya.Trans(pya.Point(nm(x), nm(y)))))


# CHANNELS
# Every net that leaves its neighbourhood gets one Metal3 track in a channel.
# Metal2 stubs come down or up to it, Metal4 risers join a net's tracks in two
# channels and reach the capacitors, so wires of one layer never cross.
class Channel:
    pitch = 0.8

    def __init__(self, cell, bottom, nets):
        self.cell = cell
        self.bottom = bottom
        self.track = {net: index for index, net in enumerate(nets)}
        self.span = {}

    def y(self, net):
        if net not in self.track:
            self.track[net] = len(self.track)
        return self.bottom + 0.4 + self.pitch * self.track[net]

    @property
    def top(self):
        return self.bottom + 0.4 + self.pitch * len(self.track)

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))

    def stub(self, net, x, y):
        """Metal2 from a Metal1 pad at (x, y) to the net's track."""
        track = self.y(net)
        box(self.cell, "Metal2", x - 0.15, min(y, track) - 0.145, x + 0.15, max(y, track) + 0.145)
        via(self.cell, "Via1", x, y)
        via(self.cell, "Via2", x, track)
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.span.items():
            y = self.y(net)
            box(self.cell, "Metal3", low - 0.3, y - 0.15, high + 0.3, y + 0.15)


class Risers:
    """Metal4 verticals on distinct x, each ending in Via3 on a track or a via stack."""

    def __init__(self, cell):
        self.cell = cell
        self.used = []

    def free(self, x):
        step = 0
        while True:
            for candidate in (x + step, x - step):
                if all(abs(candidate - other) >= 0.8 for other in self.used):
                    self.used.append(candidate)
                    return candidate
            step += 0.1

    def join(self, x, y1, y2, vias=(True, True)):
        box(self.cell, "Metal4", x - 0.15, min(y1, y2) - 0.145, x + 0.15, max(y1, y2) + 0.145)
        for y, drawn in zip((y1, y2), vias):
            if drawn:
                via(self.cell, "Via3", x, y)


def link_channels(risers, lower, upper, net, near):
    x = risers.free(near)
    risers.join(x, lower.y(net), upper.y(net))
    lower.reach(net, x)
    upper.reach(net, x)


# MOS WITH PADS
# The kit's cell has its source and drain strips on Metal1 and a bare gate. Pads
# below the device take Via1 for the stubs; the gate is contacted above the
# channel and brought down beside the drain.
def mos(cell, kind, x, y, w, l, channel, source, gate, drain):
    device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=1)
    place(cell, device, x, y)
    right = l + 0.45
    pads = []
    for strip, net in ((0.07, source), (right, drain)):
        box(cell, "Metal1", x + strip, y - 0.9, x + strip + 0.16, y)
        box(cell, "Metal1", x + strip - 0.09, y - 1.1, x + strip + 0.25, y - 0.7)
        pads.append((x + strip + 0.08, y - 0.9, net))
    centre = x + 0.34 + l / 2
    box(cell, "GatPoly", x + 0.34, y + w, x + 0.34 + l, y + w + 0.95)
    box(cell, "Cont", centre - 0.08, y + w + 0.62, centre + 0.08, y + w + 0.78)
    gate_x = x + right + 0.16 + 0.5
    box(cell, "Metal1", centre - 0.15, y + w + 0.55, gate_x + 0.15, y + w + 0.85)
    box(cell, "Metal1", gate_x - 0.15, y - 1.1, gate_x + 0.15, y + w + 0.85)
    pads.append((gate_x, y - 0.9, gate))
    for pad_x, pad_y, net in pads:
        channel.stub(net, pad_x, pad_y)
    return x + right + 1.2


def tap(cell, kind, x, y, channel, net):
    place(cell, pcell(kind, w="1u", l="1u"), x, y)
    box(cell, "Metal1", x + 0.35, y - 0.9, x + 0.65, y + 0.5)
    channel.stub(net, x + 0.5, y - 0.75)


# CAPACITOR WITH VIA STACKS
# The bottom plate (Metal5) takes a tab with a Metal4 stack, the top plate
# (TopMetal1) a strip to a Metal4-to-TopMetal1 stack clear of the bottom plate.
def mim(cell, x, y, size, risers, channel, top_net, bottom_net):
    place(cell, pcell("cmim", w=f"{size}u", l=f"{size}u"), x, y)
    stack_bottom = pcell("via_stack", b_layer="Metal4", t_layer="Metal5", vn_columns=2, vn_rows=2)
    stack_top = pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    tab_x = x + 4.0
    box(cell, "Metal5", tab_x - 1.0, y - 2.6, tab_x + 1.0, y)
    strip_x = x + size - 4.0
    box(cell, "TopMetal1", strip_x - 1.0, y - 5.0, strip_x + 1.0, y + 2.0)
    for want, net, stack, stack_y in ((tab_x, bottom_net, stack_bottom, y - 1.8), (strip_x, top_net, stack_top, y - 4.0)):
        riser = risers.free(want)
        if abs(riser - want) > 0.01:
            box(cell, "Metal4", min(riser, want) - 0.35, stack_y - 0.3, max(riser, want) + 0.35, stack_y + 0.3)
        place(cell, stack, want, stack_y)
        risers.join(riser, channel.y(net), stack_y, vias=(True, False))
        channel.reach(net, riser)


# DIVIDER
# 200 unit bars of rhigh in one row at a 2 um pitch, with two dummies at each end.
# Every segment between taps is split into two mirrored clusters, so each tap's
# upper and lower legs share the row's centre. The seven single units between
# trim taps and the odd unit of the segment below them sit at the centre, placed
# alternately left and right so that no trim tap's leg is off centre by more than
# a few pitches in a hundred units.
PITCH = 2.0
COLUMNS = 204
NAMES = {0: "VSS", 70: "TAPL", 78: "hyst", 146: "CASL", 178: "CASM", 200: "VRAIL"}
TRIM_NODES = list(range(101, 109))
GROUPS = [(1, 70), (71, 78), (79, 100), (109, 146), (147, 178), (179, 200)]
LEFT_ORDER = [(1, 70), (109, 146), (147, 178), (179, 200), (71, 78), (79, 100)]
CENTRE = {101: 4, 102: 3, 103: 5, 104: 2, 105: 6, 106: 1, 107: 7, 108: 0}


def node_name(k):
    return NAMES.get(k, f"n{k}")


def divider_columns():
    column = {}
    position = 2
    for first, last in LEFT_ORDER:
        size = last - first + 1
        half = size // 2
        left = list(range(position, position + half))
        right = [COLUMNS - 1 - c for c in left]
        position += half
        units = list(range(first, last + 1))
        # lower half walks in towards the centre, the upper half walks out again
        for unit, c in zip(units[:half], left):
            column[unit] = c
        for unit, c in zip(units[half:], reversed(right)):
            column[unit] = c
    for unit, slot in CENTRE.items():
        column[unit] = 98 + slot
    return column


def divider():
    cell = layout.create_cell("divider")
    column = divider_columns()
    assert sorted(column.values()) == list(range(2, 202))
    bar = pcell("rhigh", w="1u", l="8.35u", b=0)
    for c in range(COLUMNS):
        place(cell, bar, c * PITCH, 0)
    bottom_y, top_y = -0.28, 8.63

    def head(c, side):
        x = c * PITCH
        return (x + 0.2, top_y) if side == "top" else (x + 0.8, bottom_y)

    # ORIENTATION AND STRAPS
    start, end = {}, {}
    local = set()
    for unit in range(1, 201):
        if unit > 1 and abs(column[unit] - column[unit - 1]) == 1 and unit - 1 not in TRIM_NODES:
            start[unit] = end[unit - 1]
            local.add(unit - 1)
        else:
            start[unit] = "bottom"
        end[unit] = "top" if start[unit] == "bottom" else "bottom"
    for k in sorted(local):
        a, b = column[k], column[k + 1]
        y1, y2 = (-0.41, -0.15) if end[k] == "bottom" else (8.50, 8.76)
        box(cell, "Metal1", min(a, b) * PITCH + 0.02, y1, max(a, b) * PITCH + 0.98, y2)

    # CHANNEL OF THE STRING
    string_nets = ["VSS", "VRAIL", "TAPL", "hyst", "CASL", "CASM"] + [f"n{k}" for k in TRIM_NODES]
    others = [k for k in range(1, 200) if k not in local and node_name(k) not in string_nets]
    string_nets += [node_name(k) for k in others]
    lower = Channel(cell, 9.4, string_nets)
    for k in range(0, 201):
        net = node_name(k)
        if k in local and net not in ("TAPL", "hyst", "CASL", "CASM"):
            continue
        points = []
        if k >= 1:
            points.append(head(column[k], end[k]))
        if k < 200:
            points.append(head(column[k + 1], start[k + 1]))
        if k in local:
            points = points[:1]
        for x, y in points:
            lower.stub(net, x, y)
    for c, net in ((0, "VSS"), (1, "VSS"), (202, "VRAIL"), (203, "VRAIL")):
        for side in ("top", "bottom"):
            lower.stub(net, *head(c, side))

    # DEVICE ROW
    upper_nets = ["VSS", "VRAIL", "TAPL", "hyst", "CASL", "CASM", "n104", "HYSG", "TAPM",
                  "TRG0", "TRG1", "TRG2", "trb0", "trb1", "trb2",
                  "sel0", "sel1", "sel2", "sel3", "sel4", "sel5"] + [f"n{k}" for k in TRIM_NODES if k != 104]
    upper = Channel(cell, lower.top + 1.0, upper_nets)
    row_y = upper.top + 1.6
    x = 150.0
    tap(cell, "ptap1", x, row_y, upper, "VSS")
    x += 2.5
    switches = [
        ("sel0", "trb0", "n104"), ("sel0", "TRG0", "n103"), ("sel1", "trb0", "n102"), ("sel1", "TRG0", "n101"),
        ("sel2", "trb0", "n108"), ("sel2", "TRG0", "n107"), ("sel3", "trb0", "n106"), ("sel3", "TRG0", "n105"),
        ("sel4", "trb1", "sel0"), ("sel4", "TRG1", "sel1"), ("sel5", "trb1", "sel2"), ("sel5", "TRG1", "sel3"),
        ("TAPM", "trb2", "sel4"), ("TAPM", "TRG2", "sel5"),
    ]
    for index, (drain, gate, source) in enumerate(switches):
        x = mos(cell, "nmosHV", x, row_y, 2, 0.5, upper, source, gate, drain)
        if index % 7 == 6:
            tap(cell, "ptap1", x, row_y, upper, "VSS")
            x += 2.5
    x = mos(cell, "nmosHV", x, row_y, 10, 0.5, upper, "TAPL", "HYSG", "hyst")
    tap(cell, "ptap1", x, row_y, upper, "VSS")
    x += 2.5
    for bit in range(3):
        x = mos(cell, "nmosHV", x, row_y, 1, 1, upper, "VSS", f"TRG{bit}", f"trb{bit}")
    tap(cell, "ptap1", x, row_y, upper, "VSS")
    x += 3.5
    well_left = x
    for bit in range(3):
        x = mos(cell, "pmosHV", x, row_y, 1, 1, upper, "VRAIL", f"TRG{bit}", f"trb{bit}")
    tap(cell, "ntap1", x, row_y, upper, "VRAIL")
    box(cell, "NWell", well_left - 0.62, row_y - 0.62, x + 1.62, row_y + 1.62)
    x += 2.5

    # one oxide region over the whole row, as single devices would sit too close
    box(cell, "ThickGateOx", 152.2, row_y - 0.7, x - 1.0, row_y + 10.7)

    # CAPACITORS
    risers = Risers(cell)
    cap_y = row_y + 16.0
    caps = [(63.2, "hyst", "TAPL"), (63.2, "hyst", "TAPL"), (49.6, "n104", "hyst"), (30, "TAPL", "VSS"),
            (39, "CASL", "n104"), (44, "CASM", "CASL"), (54, "VRAIL", "CASM")]
    x = 20.0
    for size, top_net, bottom_net in caps:
        mim(cell, x, cap_y, size, risers, upper, top_net, bottom_net)
        x += size + 5.0

    # RISERS BETWEEN THE CHANNELS
    for net in ["VSS", "VRAIL", "TAPL", "hyst", "CASL", "CASM"] + [f"n{k}" for k in TRIM_NODES]:
        low, high = lower.span[net]
        link_channels(risers, lower, upper, net, (low + high) / 2)
    lower.draw()
    upper.draw()

    # PORTS
    for net in ["VRAIL", "VSS", "CASM", "TAPM", "CASL", "TAPL", "HYSG", "TRG0", "TRG1", "TRG2"]:
        low, _ = upper.span[net]
        label(cell, net, "Metal3", low, upper.y(net))
    return cell


# RESISTOR ROW
# Bars stand in one row at a 2 um pitch. Neighbours of one chain are strapped on
# Metal1 at their heads; every other terminal that must leave goes to the track
# of its net. bars: (column, cell, lower net, upper net) in chain order.
def heads(bar):
    shapes = sorted(pya.Region(layout.cell(bar).begin_shapes_rec(layer("Metal1"))).merged().each(),
                    key=lambda shape: shape.bbox().bottom)
    return [(shape.bbox().bottom / 1000, shape.bbox().top / 1000) for shape in (shapes[0], shapes[-1])]


def resistor_row(cell, bars, channel, external):
    parent = {}

    def find(terminal):
        while parent.setdefault(terminal, terminal) != terminal:
            terminal = parent[terminal]
        return terminal

    side = {}
    previous = None
    terminals = []
    for index, (column, bar, low, high) in enumerate(bars):
        x = column * PITCH
        place(cell, bar, x, 0)
        (b1, b2), (t1, t2) = heads(bar)
        box(cell, "Metal1", x + 0.02, b1, x + 0.98, b2)
        box(cell, "Metal1", x + 0.02, t1, x + 0.98, t2)
        ends = {"bottom": (b1, b2), "top": (t1, t2)}
        side[index] = {low: "bottom", high: "top"}
        if previous is not None:
            p_column, p_bar, p_low, p_high = bars[previous]
            shared = {p_low, p_high} & {low, high}
            if abs(p_column - column) == 1 and p_bar == bar and shared:
                net = shared.pop()
                want = side[previous][net]
                other = high if net == low else low
                side[index] = {net: want, other: "bottom" if want == "top" else "top"}
                y1, y2 = ends[want]
                box(cell, "Metal1", min(p_column, column) * PITCH + 0.02, y1, max(p_column, column) * PITCH + 0.98, y2)
                parent[find((previous, net))] = find((index, net))
        for net in (low, high):
            y1, y2 = ends[side[index][net]]
            stub_x = x + (0.2 if side[index][net] == "top" else 0.8)
            terminals.append((net, (index, net), stub_x, (y1 + y2) / 2))
        previous = index
    groups = {}
    for net, terminal, x, y in terminals:
        groups.setdefault(net, {}).setdefault(find(terminal), (x, y))
    for net, parts in groups.items():
        if len(parts) > 1 or net in external:
            for x, y in parts.values():
                channel.stub(net, x, y)


def join_channels(risers, channels, net, near):
    present = [channel for channel in channels if net in channel.span]
    if len(present) < 2:
        return
    x = risers.free(near)
    ys = [channel.y(net) for channel in present]
    box(risers.cell, "Metal4", x - 0.15, min(ys) - 0.145, x + 0.15, max(ys) + 0.145)
    for channel in present:
        via(risers.cell, "Via3", x, channel.y(net))
        channel.reach(net, x)


# NPN UNITS WITH PADS
# Emitter on the cell's Metal2, base strip below, collector strip above. Both
# strips are lengthened past the emitter so their vias sit clear of it.
def npn(cell, x, y, nx, below, above, base, collector, emitter):
    unit = NPN[nx]
    place(cell, unit, x, y)
    width = 1.85 * (nx - 1)
    box(cell, "Metal1", x - 1.7, y - 1.26, x - 0.9, y - 1.02)
    below.stub(base, x - 1.35, y - 1.14)
    box(cell, "Metal1", x + width + 0.9, y + 1.01, x + width + 1.7, y + 1.25)
    above.stub(collector, x + width + 1.35, y + 1.13)
    emitter_x = x + width / 2
    track = above.y(emitter)
    box(cell, "Metal2", emitter_x - 0.15, y, emitter_x + 0.15, track + 0.145)
    via(cell, "Via2", emitter_x, track)
    above.reach(emitter, emitter_x)


NPN = {}


# BROKAW
# Q1 (32 single units) and Q2 (32 eight-emitter units) share one array. Every row
# holds four of each in a pattern mirrored about the row's centre, alternate rows
# swap the pattern, and a ring of dummies with every terminal on VSS closes it.
# The dummy rows are single-emitter units, since every dummy is simulated too.
def brokaw():
    cell = layout.create_cell("brokaw")
    NPN[1] = pcell("npn13G2", Nx=1)
    NPN[8] = pcell("npn13G2", Nx=8)
    risers = Risers(cell)
    channels = []

    # RESISTORS
    r_unit = pcell("rppd", w="1u", l="82.95u", b=0)
    load = pcell("rppd", w="0.5u", l="50u", b=0)
    bias = pcell("rhigh", w="1u", l="42.5u", b=0)
    hold = pcell("rhigh", w="0.5u", l="50u", b=0)

    def chain(prefix, first, last, count):
        return [(first if k == 1 else f"{prefix}_{k - 1}", last if k == count else f"{prefix}_{k}") for k in range(1, count + 1)]

    bars = []

    def mirrored(nets, left, right):
        half = len(left)
        for (low, high), column in zip(nets[:half], left):
            bars.append((column, None, low, high))
        for (low, high), column in zip(nets[half:], reversed(right)):
            bars.append((column, None, low, high))

    # Side A's load is two strings, placed outermost and innermost about the
    # centre, with side B's string between them, so all three share a centroid.
    load_a1 = chain("rla1", "VRAIL", "la", 46)
    load_a2 = chain("rla2", "VRAIL", "la", 46)
    load_b = chain("rlb", "VRAIL", "lb", 46)
    r1 = chain("r1", "e2", "e1", 8)
    r2 = chain("r2", "e1", "VSS", 17)
    for nets, left, right in ((load_a2, range(0, 23), range(140, 163)), (load_b, range(23, 46), range(117, 140)),
                              (load_a1, range(46, 69), range(94, 117))):
        start = len(bars)
        mirrored(nets, list(left), list(right))
        bars[start:] = [(c, load, a, b) for c, _, a, b in bars[start:]]
    for nets, columns, bar in ((r2[:8], range(69, 77), r_unit), (r1, range(77, 85), r_unit),
                               (r2[8:], range(85, 94), r_unit), (chain("rb", "nbias", "VSS", 8), range(165, 173), bias),
                               (chain("rh", "VRAIL", "held", 8), range(174, 182), hold)):
        bars.extend((column, bar, low, high) for (low, high), column in zip(nets, columns))
    resistor_nets = ["VRAIL", "VSS", "la", "lb", "e1", "e2", "nbias", "held"]
    tallest = max(heads(bar)[1][1] for bar in (r_unit, load, bias, hold))
    lower = Channel(cell, tallest + 1.27, resistor_nets)  # 1.27 um above the tallest bar's head
    resistor_row(cell, bars, lower, set(resistor_nets))
    channels.append(lower)

    # DEVICE ROW
    device_nets = ["VSS", "VRAIL", "la", "lb", "c1", "c2", "CASM", "pb", "ngate", "nbias", "q", "OUTP", "OUTN", "tail",
                   "held", "slew"]
    middle = Channel(cell, lower.top + 1.0, device_nets)
    channels.append(middle)
    row_y = middle.top + 1.6
    x = 4.0
    tap(cell, "ptap1", x, row_y, middle, "VSS")
    x += 2.5
    first_mos = x
    x = mos(cell, "nmosHV", x, row_y, 4, 1, middle, "c1", "CASM", "la")
    x = mos(cell, "nmosHV", x, row_y, 2, 1, middle, "c2", "CASM", "lb")
    x = mos(cell, "nmosHV", x, row_y, 10, 4, middle, "tail", "la", "OUTN")
    x = mos(cell, "nmosHV", x, row_y, 10, 4, middle, "tail", "lb", "OUTP")
    tap(cell, "ptap1", x, row_y, middle, "VSS")
    x += 2.5
    x = mos(cell, "nmosHV", x, row_y, 24, 2, middle, "VSS", "ngate", "tail")
    x = mos(cell, "nmosHV", x, row_y, 8, 2, middle, "VSS", "ngate", "ngate")
    for finger in range(4):
        x = mos(cell, "nmosHV", x, row_y, 8, 2, middle, "nbias", "ngate", "pb")
    tap(cell, "ptap1", x, row_y, middle, "VSS")
    x += 2.5
    x = mos(cell, "nmosHV", x, row_y, 6, 8, middle, "VSS", "slew", "slew")
    x = mos(cell, "nmosHV", x, row_y, 8, 8, middle, "VSS", "slew", "c1")
    x = mos(cell, "nmosHV", x, row_y, 4, 8, middle, "VSS", "slew", "c2")
    x = mos(cell, "nmosHV", x, row_y, 1, 1, middle, "VSS", "VSS", "q")
    box(cell, "ThickGateOx", first_mos - 0.7, row_y - 0.7, x - 0.5, row_y + 24.7)
    tap(cell, "ptap1", x, row_y, middle, "VSS")
    x += 3.5
    well_left = x
    tap(cell, "ntap1", x, row_y, middle, "VRAIL")
    x += 2.5
    x = mos(cell, "pmosHV", x, row_y, 2, 4, middle, "VRAIL", "pb", "pb")
    x = mos(cell, "pmosHV", x, row_y, 2, 4, middle, "VRAIL", "pb", "ngate")
    x = mos(cell, "pmosHV", x, row_y, 1, 4, middle, "VRAIL", "pb", "q")
    x = mos(cell, "pmosHV", x, row_y, 0.5, 4, middle, "VRAIL", "q", "ngate")
    x = mos(cell, "pmosHV", x, row_y, 1, 4, middle, "held", "pb", "slew")
    tap(cell, "ntap1", x, row_y, middle, "VRAIL")
    box(cell, "NWell", well_left - 0.62, row_y - 0.62, x + 1.62, row_y + 2.62)
    box(cell, "ThickGateOx", well_left - 0.7, row_y - 0.7, x + 1.7, row_y + 2.7)
    x += 3.0

    # CAPACITORS
    mim(cell, x + 2.0, row_y + 8.0, 35, risers, middle, "c1", "VSS")
    mim(cell, x + 45.0, row_y + 8.0, 5, risers, middle, "q", "VSS")
    mim(cell, x + 55.0, row_y + 8.0, 30, risers, middle, "ngate", "VSS")
    mim(cell, x + 90.0, row_y + 8.0, 25, risers, middle, "held", "VSS")

    # NPN ARRAY
    gap = 1.0
    pattern = [1, 8, 1, 8, 8, 1, 8, 1]
    swapped = [8 if nx == 1 else 1 for nx in pattern]
    array_y = row_y + 34.0
    row_pitch = 7.2 + 4.8 + 1.0
    # Each collector track lies beside one emitter track, so a falling rail couples
    # about equally into c1 and c2 (81 and 107 fF, against 15 and 109 fF with c2
    # between c1 and the emitters). Stubs rise to the lower four tracks and fall
    # from the row above to the upper two, so none of them overlap.
    npn_nets = ["c1", "e1", "e2", "c2", "VSS", "TAPM"]
    rows = 10
    array_channels = [Channel(cell, array_y - 4.0 + row * row_pitch - 3.0, npn_nets) for row in range(rows + 1)]
    channels.extend(array_channels)
    for row in range(rows):
        y = array_y + row * row_pitch
        kinds = [1] + (pattern if row % 2 else swapped) + [1]
        if row in (0, rows - 1):
            kinds = [1] * 16
        x = 20.0
        for position, nx in enumerate(kinds):
            dummy = row in (0, rows - 1) or position in (0, len(kinds) - 1)
            if dummy:
                nets = ("VSS", "VSS", "VSS")
            elif nx == 1:
                nets = ("TAPM", "c1", "e1")
            else:
                nets = ("TAPM", "c2", "e2")
            x += 3.35
            npn(cell, x, y, nx, array_channels[row], array_channels[row + 1], *nets)
            x += 1.85 * (nx - 1) + 3.35 + gap

    # RISERS AND TRACKS
    for net in ["VSS", "VRAIL", "la", "lb", "e1", "e2", "nbias", "c1", "c2", "TAPM", "CASM", "q", "held"]:
        spans = [channel.span[net] for channel in channels if net in channel.span]
        if spans:
            join_channels(risers, channels, net, min(low for low, _ in spans) - 2.0)
    for channel in channels:
        channel.draw()

    # PORTS
    for net, channel in (("VRAIL", middle), ("VSS", middle), ("TAPM", array_channels[1]), ("CASM", middle), ("OUTP", middle), ("OUTN", middle)):
        low, _ = channel.span[net]
        label(cell, net, "Metal3", low, channel.y(net))
    return cell


def write(cell):
    os.makedirs(OUT, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(os.path.join(OUT, f"{cell.name}.gds"), options)


write(divider())
write(brokaw())


# PICTURE
# Written on request only: both cells side by side, for the committed overview.
picture = os.environ.get("CORE_PNG")
if picture:
    both = layout.create_cell("core_view")
    place(both, layout.cell("divider").cell_index(), 0, 0)
    place(both, layout.cell("brokaw").cell_index(), 430.0, 0)
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.active_cellview().cell = both
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 1200, 600)
