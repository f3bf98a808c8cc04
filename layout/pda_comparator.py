# ==============================================================================
# pda_comparator.py : PDA comparator layout from SG13_dev PCells
# ==============================================================================

import pya

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Each row is drawn left to right in the order below. The capacitors take
# the bays between the groups: C23 and C12 between the stages, and the input
# units between stage 1 and the bottom-plate switches, which keeps X1, X2, X3,
# P and A short. The gate column runs beside the right terminal. The order
# within a group puts each sampled node (X1 to X3, Y1, Y2, VFB, P) beside as
# many columns of a phase as of its complement in the same row, because a
# phase kick left on X1 moves the trip by about 45 mV per fF.
# Stage 1's diode-connected pair has Y1 on every terminal but its supply, so
# it opens the group beside C12, away from the switches.

MOS = [
    # name    type  w     l     right  gate   left
    ("xno",   "n", 0.30, 0.13, "CMP",  "LAT",  "VSS"),
    ("xnl",   "n", 0.30, 0.30, "LATB", "LAT",  "VSS"),
    ("xnk2",  "n", 0.30, 0.13, "NK",   "LATB", "VSS"),
    ("xnk1",  "n", 0.30, 0.13, "LAT",  "CPB",  "NK"),
    ("xni",   "n", 0.60, 0.13, "LAT",  "CP",   "NI"),
    ("xni2",  "n", 0.30, 0.30, "NI",   "Y3",   "VSS"),
    ("xpo",   "p", 0.60, 0.13, "CMP",  "LAT",  "VIN"),
    ("xpl",   "p", 0.60, 0.30, "LATB", "LAT",  "VIN"),
    ("xpk2",  "p", 0.30, 0.13, "PK",   "LATB", "VIN"),
    ("xpk1",  "p", 0.30, 0.13, "LAT",  "CP",   "PK"),
    ("xpi",   "p", 1.20, 0.13, "LAT",  "CPB",  "PI"),
    ("xpi2",  "p", 0.60, 0.30, "PI",   "Y3",   "VIN"),

    ("xn3",   "n", 0.30, 0.30, "VSS",  "X3",   "Y3"),
    ("xs3",   "n", 2.00, 0.13, "Y3",   "AZ",   "X3"),
    ("xd3",   "n", 1.00, 0.13, "X3",   "AZB",  "X3"),
    ("xd3o",  "n", 1.00, 0.13, "Y3",   "AZB",  "Y3"),
    ("xd3p",  "p", 1.00, 0.13, "Y3",   "AZ",   "Y3"),
    ("xp3",   "p", 0.60, 0.30, "Y3",   "X3",   "VIN"),
    ("xs3b",  "p", 2.00, 0.13, "Y3",   "AZB",  "X3"),
    ("xd3b",  "p", 1.00, 0.13, "X3",   "AZ",   "X3"),

    "C23",

    ("xd2o",  "n", 1.00, 0.13, "Y2",   "AZB",  "Y2"),
    ("xn2",   "n", 0.30, 0.30, "Y2",   "X2",   "VSS"),
    ("xs2",   "n", 2.00, 0.13, "Y2",   "AZ",   "X2"),
    ("xd2",   "n", 0.86, 0.13, "X2",   "AZB",  "X2"),
    ("xd2p",  "p", 1.00, 0.13, "Y2",   "AZ",   "Y2"),
    ("xp2",   "p", 0.60, 0.30, "Y2",   "X2",   "VIN"),
    ("xs2b",  "p", 2.00, 0.13, "Y2",   "AZB",  "X2"),
    ("xd2b",  "p", 0.86, 0.13, "X2",   "AZ",   "X2"),

    "C12",

    ("xn1d",  "n", 0.15, 1.20, "Y1",   "Y1",   "VSS"),
    ("xd1o",  "n", 0.50, 0.13, "Y1",   "AZEB", "Y1"),
    ("xn1",   "n", 0.40, 0.40, "Y1",   "X1",   "VSS"),
    ("xs1",   "n", 1.00, 0.13, "Y1",   "AZE",  "X1"),
    ("xd1",   "n", 0.50, 0.13, "X1",   "AZEB", "X1"),
    ("xp1d",  "p", 0.30, 1.20, "Y1",   "Y1",   "VIN"),
    ("xd1p",  "p", 0.50, 0.13, "Y1",   "AZE",  "Y1"),
    ("xp1",   "p", 0.80, 0.40, "Y1",   "X1",   "VIN"),
    ("xs1b",  "p", 1.00, 0.13, "Y1",   "AZEB", "X1"),
    ("xd1b",  "p", 0.50, 0.13, "X1",   "AZE",  "X1"),

    "CAPS",

    ("xdv",   "n", 0.25, 0.13, "VFB",  "CPB",  "VFB"),
    ("xspr",  "n", 0.50, 0.13, "VREF", "CPB",  "P"),
    ("xsaf",  "n", 0.50, 0.13, "F",    "CP",   "A"),
    ("xspf",  "n", 0.50, 0.13, "VFB",  "CP",   "P"),
    ("xsar",  "n", 0.50, 0.13, "VREF", "CPB",  "A"),
    ("xdg",   "n", 0.25, 0.13, "F",    "CPB",  "F"),
    ("xdvb",  "p", 0.25, 0.13, "VFB",  "CP",   "VFB"),
    ("xspr2", "p", 0.50, 0.13, "VREF", "CP",   "P"),
    ("xsaf2", "p", 0.50, 0.13, "F",    "CPB",  "A"),
    ("xspf2", "p", 0.50, 0.13, "VFB",  "CPB",  "P"),
    ("xsar2", "p", 0.50, 0.13, "VREF", "CP",   "A"),
    ("xdgb",  "p", 0.25, 0.13, "F",    "CP",   "F"),
]

# matched cap_cmim units, top plate first
UNIT = 2.0
CAP_GROUPS = [
    # name   top   bottom  units
    ("xcp", "X1", "P",    5),
    ("xca", "X1", "A",    1),
    ("xcd", "X1", "VOUT", 8),
]
C12 = ("xc12", "X2", "Y1", 3.2)
C23 = ("xc23", "X3", "Y2", 4.4)
CF  = ("xcf",  "F",  "VSS", 12.0)

# Averaging resistor in ten stripes. Magic counts each bend as length, so
# stripes of 13.94 um extract as the schematic's 150 um.
RAVG = ("xravg", "VFB", "F", 0.5, 13.94, 9)

# Lanes at the top of the channel, bottom up. X1, X2 and X3 run between ground
# lanes, and X3 and X2 never overlap along the channel, so they share one.
FIXED_LANES = ["VSS", ("X3", "X2"), "VSS", "X1", "VSS", "VIN"]
FIXED_NETS  = ["X3", "X2", "X1", "VIN"]

# Lanes at the bottom, above the ground lane. Y1 to Y3 lie lowest, so that
# their columns from the NMOS row run beside the X columns for a short length
# only (the wire Miller capacitance slows every stage). Each pair of
# complementary phases runs between ground lanes, so a column that crosses
# the pair couples to both phases alike.
PHASE_LANES = [("Y3", "Y2", "Y1"), "VSS", "CP", "CPB", "VSS", ("AZ", "AZE"), ("AZB", "AZEB"), "VSS"]
PHASES      = ["AZ", "AZB", "AZE", "AZEB", "CP", "CPB"]
LOW_NETS    = ["Y3", "Y2", "Y1"] + PHASES

# The other nets share the packed lanes between, the filtered nodes highest.
QUIET = ["P", "A", "F", "VFB", "VREF", "VOUT"]

LABELS = ["VIN", "VSS", "VFB", "VREF", "VOUT", "AZ", "AZB", "AZE", "AZEB",
          "CP", "CPB", "CMP", "X1", "Y1", "X2", "Y2", "X3", "Y3",
          "P", "A", "F", "LAT", "LATB", "NI", "PI", "NK", "PK"]

TAP_EVERY = 8

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

LANE_PITCH = 0.50
GATE_SPACE = 0.80
LANE_GAP   = 0.60
WIRE       = 0.20
VIA_HALF   = 0.095
MIM_GAP    = 1.00
TM1_WIDTH  = 1.64

def new_layout():
    global layout, top, ACTIV, POLY, CONT, NWELL, PSD, METAL, VIA, M1_PIN, M3_PIN, M3_TEXT
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("pda_comparator")
    ACTIV, POLY, CONT = layout.layer(1, 0), layout.layer(5, 0), layout.layer(6, 0)
    NWELL, PSD = layout.layer(31, 0), layout.layer(14, 0)
    METAL = {1: layout.layer(8, 0), 2: layout.layer(10, 0), 3: layout.layer(30, 0),
             4: layout.layer(50, 0), 5: layout.layer(67, 0), 6: layout.layer(126, 0)}
    VIA = {1: layout.layer(19, 0), 2: layout.layer(29, 0), 3: layout.layer(49, 0),
           4: layout.layer(66, 0), 5: layout.layer(125, 0)}
    M1_PIN = layout.layer(8, 2)
    M3_PIN, M3_TEXT = layout.layer(30, 2), layout.layer(30, 25)

def box(layer_index, x1, y1, x2, y2):
    top.shapes(layer_index).insert(pya.DBox(min(x1, x2), min(y1, y2),
                                            max(x1, x2), max(y1, y2)))

def via(level, x, y):
    box(VIA[level], x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)

def pcell(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError("no PCell " + name)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell

def um(value):
    return "%gu" % value

def boxes(cell, layer_index):
    found = []
    shapes = cell.begin_shapes_rec(layer_index)
    while not shapes.at_end():
        found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return found

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
# Every terminal gets a straight column to its net's lane: Metal2 from below
# the channel, Metal4 from above. Columns of one layer must never meet, which
# is checked before the file is written.

def column(net, level, x, y_from, side):
    columns.append((net, level, round(x, 3), y_from, side))

def stack_to_metal4(x, y):
    via(1, x, y)
    for level in (2, 3):
        box(METAL[level], x - 0.10, y - 0.36, x + 0.10, y + 0.36)
        via(level, x, y)

# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------

def gate_contact(cell):
    # Gate strap from the end of the finger to a contact beside the drain, so
    # that the gate column clears the drain column.
    active = cell.dbbox_per_layer(ACTIV)
    gate = cell.dbbox_per_layer(POLY)
    drain_x = max(b.center().x for b in boxes(cell, METAL[1]))
    gate_x = round(max(drain_x + GATE_SPACE, active.right + 0.27), 3)
    shapes = [
        (POLY, gate.left, -0.43, gate.right, gate.bottom + 0.02),
        (POLY, gate.left, -0.43, gate_x + 0.15, -0.30),
        (POLY, gate_x - 0.15, -0.53, gate_x + 0.15, -0.23),
        (CONT, gate_x - 0.08, -0.46, gate_x + 0.08, -0.30),
        (METAL[1], gate_x - 0.11, -0.62, gate_x + 0.11, -0.20),
    ]
    return gate_x, shapes

def place_tap(kind, x, y0):
    if kind == "p":
        pcell("ntap1", {"w": "1u", "l": "1u"}, pya.DCplxTrans(1, 0, False, x + 0.6, y0 - 1.0))
        stack_to_metal4(x + 1.1, y0 - 0.5)
        column("VIN", 4, x + 1.1, y0 - 0.5, "above")
        return x + 2.2
    pcell("ptap1", {"w": "1u", "l": "0.78u"}, pya.DCplxTrans(1, 0, False, x + 0.4, y0))
    via(1, x + 0.9, y0 + 0.39)
    column("VSS", 2, x + 0.9, y0 + 0.39, "below")
    return x + 1.8

def place_group(kind, devices, x, y0):
    # One group of a row, with taps at both ends and between every few devices.
    flip = kind == "p"
    sign = -1 if flip else 1
    x_start = x
    run_start = None
    for index, (name, _, w, l, right, gate, left) in enumerate(d for d in devices if d[1] == kind):
        if index % TAP_EVERY == 0:
            if run_start is not None:
                row_implant(kind, run_start, x, y0)
            x = place_tap(kind, x, y0)
            run_start = x
        params = {"w": um(w), "l": um(l), "ng": "1"}
        cell = pcell("pmos" if flip else "nmos", params, pya.DCplxTrans(1, 0, flip, x, y0))
        strips = sorted(boxes(cell, METAL[1]), key=lambda b: b.center().x)
        y_mid = y0 + sign * strips[0].center().y
        gate_x, shapes = gate_contact(cell)
        for layer_index, x1, y1, x2, y2 in shapes:
            box(layer_index, x + x1, y0 + sign * y1, x + x2, y0 + sign * y2)
        terminals = [(left, x + strips[0].center().x, y_mid),
                     (right, x + strips[-1].center().x, y_mid),
                     (gate, x + gate_x, y0 - sign * 0.38)]
        for net, x_term, y_term in terminals:
            if y_term == y_mid:
                box(METAL[1], x_term - 0.145, y_term - 0.16, x_term + 0.145, y_term + 0.16)
            if flip:
                stack_to_metal4(x_term, y_term)
                column(net, 4, x_term, y_term, "above")
            else:
                via(1, x_term, y_term)
                column(net, 2, x_term, y_term, "below")
        x += gate_x + GATE_SPACE - 0.15
    row_implant(kind, run_start, x, y0)
    x = place_tap(kind, x, y0)
    if flip:
        box(NWELL, x_start - 0.5, y0 - max_wp - 0.6, x + 0.5, y0 + 0.9)
    return x

def row_implant(kind, x_start, x_end, y0):
    # One pSD over each run of PMOS, so unequal widths leave no notch.
    if kind == "p":
        box(PSD, x_start - 0.18, y0 - max_wp - 0.30, x_end - 0.22, y0 + 0.30)

# ------------------------------------------------------------------------------
# Capacitors and resistor
# ------------------------------------------------------------------------------

def mim(x, y, size):
    pcell("cmim", {"w": um(size), "l": um(size)}, pya.DCplxTrans(1, 0, False, x, y))

def top_plate_drop(net, x, y, side):
    # TopVia1 on a Metal5 island beside the plates, then Via4 to Metal4.
    box(METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box(VIA[5], x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    via(4, x, y)
    column(net, 4, x, y, side)

def bottom_plate_drop(net, x, y, side):
    via(4, x, y)
    column(net, 4, x, y, side)

def place_units(x, upper_y):
    # The unit plates share one TopMetal1 strap (X1), and each group's units
    # share one Metal5 bottom plate, so every unit is a whole cap_cmim.
    mim_y = upper_y + 0.6
    landing = x + 0.8
    x = landing + 0.31 + 0.6
    for name, top_net, bottom_net, units in CAP_GROUPS:
        plate_x0 = x
        for unit in range(units):
            mim(x + 0.6, mim_y, UNIT)
            x += UNIT + MIM_GAP
        plate_x1 = x - MIM_GAP + 1.2
        box(METAL[5], plate_x0, upper_y, plate_x1, mim_y + UNIT + 0.6)
        bottom_plate_drop(bottom_net, (plate_x0 + plate_x1) / 2, upper_y + 0.3, "above")
        x = plate_x1 + 0.6
    units_end = x - 0.6
    strap_y = mim_y + UNIT / 2
    box(METAL[6], landing - 0.82, strap_y - TM1_WIDTH / 2,
        units_end - 0.97, strap_y + TM1_WIDTH / 2)
    box(METAL[6], landing - 0.82, upper_y - 0.51, landing + 0.82, strap_y)
    top_plate_drop(CAP_GROUPS[0][1], landing, upper_y + 0.31, "above")
    return units_end

def plate_with_drops(cap, x, lower_top):
    # One capacitor under the channel, its top plate reached from the left.
    name, top_net, bottom_net, size = cap
    landing = x + 0.8
    mim_x = landing + 0.31 + 0.6 + 0.6
    mim_top = lower_top - 0.6
    mim(mim_x, mim_top - size, size)
    box(METAL[5], mim_x - 0.6, mim_top - size - 0.6, mim_x + size + 0.6, lower_top)
    bottom_plate_drop(bottom_net, mim_x + size / 2, lower_top - 0.3, "below")
    strap_top = mim_top - 0.37
    box(METAL[6], landing - 0.82, strap_top - TM1_WIDTH, mim_x + size - 0.37, strap_top)
    top_plate_drop(top_net, landing, strap_top - TM1_WIDTH / 2, "below")
    return mim_x + size + 0.6

def place_resistor(x, lower_top):
    name, net_a, net_b, width, stripe, bends = RAVG
    resistor = layout.create_cell("rppd", "SG13_dev",
                                  {"w": um(width), "l": um(stripe), "b": str(bends)})
    outline = resistor.dbbox()
    trans = pya.DCplxTrans(1, 180, False, x + outline.right, lower_top + outline.bottom)
    top.insert(pya.DCellInstArray(resistor.cell_index(), trans))
    pins = sorted((trans * b.center() for b in boxes(resistor, M1_PIN)), key=lambda p: p.x)
    for net, point in zip((net_a, net_b), pins):
        box(METAL[1], point.x - 0.145, point.y - 0.105, point.x + 0.145, point.y + 0.105)
        via(1, point.x, point.y)
        column(net, 2, point.x, point.y, "below")
    return x + outline.width()

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

max_wn = max(d[2] for d in MOS if not isinstance(d, str) and d[1] == "n")
max_wp = max(d[2] for d in MOS if not isinstance(d, str) and d[1] == "p")

def place(lane_count):
    global columns, lane_y
    new_layout()
    columns = []
    lane_y = [max_wn + 1.0 + i * LANE_PITCH for i in range(lane_count)]
    p_row_y = lane_y[-1] + 1.1 + max_wp
    upper_y = lane_y[-1] + 1.6
    lower_top = lane_y[0] - 1.0
    groups = [[]]
    for entry in MOS:
        if isinstance(entry, str):
            groups += [entry, []]
        else:
            groups[-1].append(entry)
    x = 0.0
    for group in groups:
        if group == "C12":
            x = plate_with_drops(C12, x, lower_top) + 1.0
        elif group == "C23":
            x = plate_with_drops(C23, x, lower_top) + 1.0
        elif group == "CAPS":
            upper_end = place_units(x, upper_y)
            lower_end = plate_with_drops(CF, place_resistor(x + 0.6, lower_top), lower_top)
            x = max(upper_end, lower_end) + 1.0
        else:
            x = max(place_group("n", group, x, 0.0), place_group("p", group, x, p_row_y))

# ------------------------------------------------------------------------------
# Lane assignment
# ------------------------------------------------------------------------------
# Other nets reached mostly from above get high lanes. Long nets are placed
# first, each in the free lane nearest its preference.

def spans_of(items):
    spans = {}
    for net, level, x, y_from, side in items:
        low, high, above, below = spans.get(net, (x, x, 0, 0))
        spans[net] = (min(low, x), max(high, x),
                      above + (side == "above"), below + (side == "below"))
    return spans

def fits(net, low, high, lane, lanes):
    for other_low, other_high, other in lanes[lane]:
        if not (high + LANE_GAP < other_low or low > other_high + LANE_GAP):
            return False
    return True

def pack(spans, lane_count):
    lanes = [[] for _ in range(lane_count)]
    assignment = {}
    order = sorted(spans, key=lambda net: spans[net][0] - spans[net][1])
    for net in order:
        low, high, above, below = spans[net]
        target = above / float(above + below) * (lane_count - 1)
        if net in QUIET:
            target = lane_count - 1
        for lane in sorted(range(lane_count), key=lambda i: abs(i - target)):
            if fits(net, low, high, lane, lanes):
                lanes[lane].append((low, high, net))
                assignment[net] = lane
                break
        else:
            return None
    return assignment

place(1 + len(PHASE_LANES) + len(FIXED_LANES))

# ground has its own lanes
spans = spans_of(c for c in columns if c[0] not in FIXED_NETS + LOW_NETS + ["VSS"])
packed = None
packed_count = 1
while packed is None:
    packed_count += 1
    packed = pack(spans, packed_count)

# lane 0 is ground, then the phase lanes, the packed lanes and the fixed ones
phase_count = len(PHASE_LANES)
lane_of = dict((net, 1 + phase_count + lane) for net, lane in packed.items())
lane_count = 1 + phase_count + packed_count + len(FIXED_LANES)
fixed_base = 1 + phase_count + packed_count
ground_lanes = [0]
for base, listing in ((1, PHASE_LANES), (fixed_base, FIXED_LANES)):
    for offset, nets in enumerate(listing):
        if nets == "VSS":
            ground_lanes.append(base + offset)
        else:
            for net in (nets if isinstance(nets, tuple) else (nets,)):
                lane_of[net] = base + offset
phase_grounds = [1 + i for i, net in enumerate(PHASE_LANES) if net == "VSS"]

place(lane_count)

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

extents = {}
segments = {2: [], 4: []}
for net, level, x, y_from, side in columns:
    if net == "VSS":
        lane = 0 if side == "below" else ground_lanes[-1]
    else:
        lane = lane_of[net]
    y_lane = lane_y[lane]
    low, high = sorted((y_from, y_lane))
    box(METAL[level], x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)
    via(2 if level == 2 else 3, x, y_lane)
    segments[level].append((net, x, low - 0.15, high + 0.15))
    extent = extents.setdefault(lane, [x, x])
    extent[0], extent[1] = min(extent[0], x), max(extent[1], x)

# The ground lanes are joined by a Metal4 strap at the left end, and those
# beside X1, X2 and X3 run as far right as any of them.
strap_x = -1.2
shield_end = max(extents[lane_of["X1"]][1], extents[lane_of["X2"]][1]) + 0.5
phase_end = max(extents[lane_of[net]][1] for net in PHASES) + 0.5
for lane in ground_lanes:
    end = phase_end if lane in phase_grounds else shield_end
    extent = extents.setdefault(lane, [strap_x, end])
    extent[0] = strap_x
    extent[1] = max(extent[1], end)
    via(3, strap_x, lane_y[lane])
box(METAL[4], strap_x - WIRE / 2, lane_y[0] - 0.15, strap_x + WIRE / 2, lane_y[ground_lanes[-1]] + 0.15)
segments[4].append(("VSS", strap_x, lane_y[0] - 0.15, lane_y[ground_lanes[-1]] + 0.15))

for net in LABELS:
    lane = 0 if net == "VSS" else lane_of[net]
    left = min(x for n, level, x, y, side in columns if n == net) if net != "VSS" else strap_x
    y = lane_y[lane]
    box(M3_PIN, left - 0.15, y - WIRE / 2, left + 0.25, y + WIRE / 2)
    top.shapes(M3_TEXT).insert(pya.DText(net, pya.DTrans(left + 0.05, y)))

net_spans = spans_of(columns)
lane_pieces = {}
for net, lane in lane_of.items():
    low, high = net_spans[net][0], net_spans[net][1]
    lane_pieces.setdefault(lane, []).append([low, high])
for lane in ground_lanes:
    lane_pieces.setdefault(lane, []).append(list(extents[lane]))
for lane, pieces in lane_pieces.items():
    for low, high in pieces:
        high = max(high, low + 0.8)
        box(METAL[3], low - 0.15, lane_y[lane] - WIRE / 2, high + 0.15, lane_y[lane] + WIRE / 2)

# ------------------------------------------------------------------------------
# Column check and output
# ------------------------------------------------------------------------------

for level, items in segments.items():
    items.sort(key=lambda item: item[1])
    for i, (net_a, x_a, low_a, high_a) in enumerate(items):
        for net_b, x_b, low_b, high_b in items[i + 1:]:
            if x_b - x_a >= WIRE + 0.21:
                break
            if net_a != net_b and low_a < high_b + 0.21 and low_b < high_a + 0.21:
                raise RuntimeError("Metal%d columns of %s and %s meet at x %.3f"
                                   % (level, net_a, net_b, x_a))

output = globals().get("output", "build/layout/pda_comparator.gds")
layout.write(output)
bbox = top.dbbox()
print("pda_comparator %.2f x %.2f um, %d packed lanes" % (bbox.width(), bbox.height(), packed_count))
