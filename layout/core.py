import os
import sys

import pya

# SETUP
OUT = os.environ.get("CORE_GDS", "build/gds")
FAULT = os.environ.get("CORE_FAULT", "")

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
VIA_BELOW = {"Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3", "Metal5": "Via4"}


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
# channels and reach the capacitors, so no two layers of wiring ever cross.
class Channel:
    pitch = 0.8

    def __init__(self, cell, bottom, nets):
        self.cell = cell
        self.bottom = bottom
        self.track = {net: index for index, net in enumerate(nets)}
        self.span = {}

    def y(self, net):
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


def divider(fault=""):
    cell = layout.create_cell("divider")
    column = divider_columns()
    if fault == "tap":
        # deliberate test bug: the nominal trim tap taken one unit high
        column[104], column[105] = column[105], column[104]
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
                  "TRG0", "TRG1", "TRG2", "TRB0", "TRB1", "TRB2",
                  "sel0", "sel1", "sel2", "sel3", "sel4", "sel5"] + [f"n{k}" for k in TRIM_NODES if k != 104]
    upper = Channel(cell, lower.top + 1.0, upper_nets)
    row_y = upper.top + 1.6
    x = 150.0
    tap(cell, "ptap1", x, row_y, upper, "VSS")
    x += 2.5
    switches = [
        ("sel0", "TRB0", "n104"), ("sel0", "TRG0", "n103"), ("sel1", "TRB0", "n102"), ("sel1", "TRG0", "n101"),
        ("sel2", "TRB0", "n108"), ("sel2", "TRG0", "n107"), ("sel3", "TRB0", "n106"), ("sel3", "TRG0", "n105"),
        ("sel4", "TRB1", "sel0"), ("sel4", "TRG1", "sel1"), ("sel5", "TRB1", "sel2"), ("sel5", "TRG1", "sel3"),
        ("TAPM", "TRB2", "sel4"), ("TAPM", "TRG2", "sel5"),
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
        x = mos(cell, "nmosHV", x, row_y, 1, 1, upper, "VSS", f"TRG{bit}", f"TRB{bit}")
    tap(cell, "ptap1", x, row_y, upper, "VSS")
    x += 3.5
    well_left = x
    for bit in range(3):
        x = mos(cell, "pmosHV", x, row_y, 1, 1, upper, "VRAIL", f"TRG{bit}", f"TRB{bit}")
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


def write(cell):
    os.makedirs(OUT, exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(os.path.join(OUT, f"{cell.name}.gds"), options)


write(divider(FAULT))
