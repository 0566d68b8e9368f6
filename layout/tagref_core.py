# tagref_core layout

import os
import pya

# Resistor strips
RPPD_W = "0.5u"
RPPD_UNIT_L = 75.0
RPPD_RC_PART_L = 38.5
RPPD_RS_PART_L = 72.9
RHIGH_W = "0.5u"
RHIGH_UNIT_L = 67.6
RC_UNITS = 16
RS_UNITS = 61
RA_STRIPS = 31
RB_STRIPS = 40
RSH_STRIPS = 4
RHIGH_RS_PART_L = 7.78
LADDER_SEGMENTS = [(16, 9.85), (8, 4.87), (4, 2.39), (2, 1.14), (1, 0.52)]
RC_HEAD_L = 10.8
MIM_SIDE = "20u"

# Pitches and clearances in um
STRIP_PITCH = 0.7
TRACK_PITCH = 0.7
SPINE_PITCH = 0.6
DEVICE_GAP = 1.6
RING_CLEARANCE = 1.2
BAND_GAP = 2.5

PORTS = ["VDD", "VSS", "VREF", "IBIAS", "PG", "NG", "vcn", "vcp", "T0", "T1", "T2", "T3", "T4", "T5"]
OUTPUT = "build/layout/tagref_core.gds"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tagref_core")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "NWell": (31, 0), "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "Metal1.text": (8, 25)}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("Via1", x, y, 0.19)
    square("Metal1", x, y, 0.31)
    square("Metal2", x, y, 0.31)


cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


# Device table
# A row is a list of items placed left to right. Each item gives its PCell, its parameters
# and the nets on its pins; a MOS is (drain, gate, source), a strip is (bottom, top).

def mos(kind, w, l, drain, gate, source):
    return {"cell": kind, "w": w, "l": l, "nets": (drain, gate, source)}


def strip(kind, w, l, bottom, top_net):
    return {"cell": kind, "w": w, "l": l, "nets": (bottom, top_net)}


def chain(kind, w, pieces):
    """Series strips as (length, node a, node b), turned so that each joins the next at one end."""
    return [strip(kind, w, length, *((b, a) if k % 2 == 0 else (a, b))) for k, (length, a, b) in enumerate(pieces)]


def spread(groups):
    """Interleave lists, each kept in order and spread evenly along the result."""
    total, used, merged = sum(map(len, groups)), [0] * len(groups), []
    for position in range(total):
        lag = [len(g) * (position + 1) / total - used[k] if used[k] < len(g) else -total for k, g in enumerate(groups)]
        k = lag.index(max(lag))
        merged.append(groups[k][used[k]])
        used[k] += 1
    return merged


def nodes(prefix, count, first=None, last=None):
    return [first or f"{prefix}0"] + [f"{prefix}{k}" for k in range(1, count)] + [last or f"{prefix}{count}"]


def series(lengths, node_list):
    return [(length, a, b) for length, a, b in zip(lengths, node_list, node_list[1:])]


# Interdigitate R_C, R_S and the ladder units in the rppd array, part strips last
rc_pieces = series([RPPD_UNIT_L] * RC_UNITS + [RPPD_RC_PART_L], nodes("rc", RC_UNITS + 1, last="VSS"))
rs_pieces = series([RPPD_UNIT_L] * RS_UNITS + [RPPD_RS_PART_L], nodes("sp", RS_UNITS + 1, last="T5"))
ladder_pieces = []
for index, (units, _) in enumerate(LADDER_SEGMENTS):
    ladder_pieces += series([RPPD_UNIT_L] * units, nodes(f"l{units}_", units, last=f"T{4 - index}"))
rc_strips = chain("rppd", RPPD_W, rc_pieces)
rs_strips = chain("rppd", RPPD_W, rs_pieces)
ladder_strips = chain("rppd", RPPD_W, ladder_pieces)
rppd_dummy = strip("rppd", RPPD_W, RPPD_UNIT_L, "VSS", "VSS")
rppd_row = ([rppd_dummy] * 2 + spread([rc_strips[:-1], rs_strips[:-1], ladder_strips])
            + [rc_strips[-1], rs_strips[-1]] + [rppd_dummy] * 2)

# Interleave R_A and R_B in the rhigh array after the XRSH strips, heads last
ra_strips = chain("rhigh", RHIGH_W, series([RHIGH_UNIT_L] * RA_STRIPS, nodes("a", RA_STRIPS, first="T0", last="g")))
rb_strips = chain("rhigh", RHIGH_W, series([RHIGH_UNIT_L] * RB_STRIPS, nodes("b", RB_STRIPS, first="g", last="VSS")))
rsh_strips = chain("rhigh", RHIGH_W, series([RHIGH_UNIT_L] * RSH_STRIPS + [RHIGH_RS_PART_L], nodes("sh", RSH_STRIPS + 1, first="VREF", last="sp0")))
heads = [strip("rhigh", RHIGH_W, RC_HEAD_L, "nr", "rc0")]
heads += [strip("rhigh", RHIGH_W, length, f"T{5 - index}", f"l{units}_0") for index, (units, length) in enumerate(LADDER_SEGMENTS)]
rhigh_dummy = strip("rhigh", RHIGH_W, RHIGH_UNIT_L, "VSS", "VSS")
rhigh_row = [rhigh_dummy] * 2 + rsh_strips + spread([ra_strips, rb_strips]) + heads + [rhigh_dummy] * 2

# Put M1 in the centre of the eight M2 units, the bias devices in the top row
m2 = mos("nmos", 5, 16, "n2", "NG", "nr")
m1 = mos("nmos", 5, 16, "VSS", "NG", "NG")
core_dummy = mos("nmos", 5, 16, "VSS", "VSS", "VSS")
edge_dummy = mos("nmos", 2, 16, "VSS", "VSS", "VSS")
small_dummy = mos("nmos", 1.25, 16, "VSS", "VSS", "VSS")
core_rows = [
    [edge_dummy] * 5,
    [core_dummy, m2, m2, m2, core_dummy],
    [core_dummy, m2, m1, m2, core_dummy],
    [core_dummy, m2, m2, m2, core_dummy],
    [edge_dummy] * 5,
    [small_dummy, mos("nmos", 1.25, 16, "nb", "nb", "VSS"), mos("nmos", 1.25, 16, "q", "NG", "VSS"),
     mos("nmos", 12, 20, "T0", "g", "VSS"), small_dummy],
]

# Line up the NMOS cascodes and the hv bias devices
hv_dummy = mos("nmosHV", 2.4, 2, "VSS", "VSS", "VSS")
cascode_rows = [[hv_dummy, mos("nmosHV", 1, 2, "vcn", "vcn", "nb")] + [mos("nmosHV", 2.4, 2, "PG", "vcn", "n2")] * 8
                + [mos("nmosHV", 1, 2, "vcp", "vcn", "q"), hv_dummy]]

# Split each mirror copy into two 1.5u halves about the centre, cascodes above
mirror_dummy = mos("pmosHV", 1.5, 15, "VDD", "VDD", "VDD")
cascode_dummy = mos("pmosHV", 4, 2, "VDD", "VDD", "VDD")
short_dummy = mos("pmosHV", 0.3, 2, "VDD", "VDD", "VDD")


def mirror(net):
    return mos("pmosHV", 1.5, 15, net, "PG", "VDD")


def cascode(drain, source):
    return mos("pmosHV", 4, 2, drain, "vcp", source)


pmos_rows = [
    [mirror_dummy] * 4,
    [mirror_dummy, mirror("p2"), mirror("p1"), mirror_dummy],
    [mirror_dummy, mirror("ps"), mirror("pb"), mirror_dummy],
    [mirror_dummy, mirror("pb"), mirror("ps"), mirror_dummy],
    [mirror_dummy, mirror("p1"), mirror("p2"), mirror_dummy],
    [mirror_dummy] * 4,
    [cascode_dummy, cascode("PG", "p2"), cascode("NG", "p1"), cascode("VREF", "ps"), cascode("IBIAS", "pb"), cascode_dummy,
     mos("pmosHV", 0.75, 15, "vcn", "PG", "VDD"), mos("pmosHV", 0.75, 15, "VDD", "VDD", "VDD")],
    [short_dummy, mos("pmosHV", 0.3, 60, "vcp", "vcp", "VDD"), short_dummy],
]

# Stack the bands from the bottom in two columns, either side of the spine
BANDS = [
    {"rows": [rppd_row], "side": "left", "tap": "p", "wells": []},
    {"rows": core_rows, "side": "left", "tap": "p", "wells": []},
    {"rows": [rhigh_row], "side": "right", "tap": "p", "wells": []},
    {"rows": cascode_rows, "side": "right", "tap": "p", "wells": ["ThickGateOx"]},
    {"rows": pmos_rows, "side": "right", "tap": "n", "wells": ["ThickGateOx", "NWell"]},
]


# Place each row
# Each item gets its x in its row, and its pins are (net, x, y above the row's base, side of the row).

def is_strip(item):
    return item["cell"] in ("rppd", "rhigh")


def item_size(item):
    if is_strip(item):
        return STRIP_PITCH, item["l"]
    return item["l"] + 0.68, item["w"]


def place_row(row):
    x, pins, placed, previous = 0.0, [], [], None
    for item in row:
        width, height = item_size(item)
        # Keep the salicide block of a long strip off the contacts of a shorter neighbour
        if is_strip(item) and previous is not None and previous != item["l"]:
            x += 0.8
        previous = item["l"]
        placed.append((item, x))
        if is_strip(item):
            centre = x + 0.25
            pins += [(item["nets"][0], centre, -0.28, -1), (item["nets"][1], centre, height + 0.28, +1)]
            x += STRIP_PITCH
        else:
            drain, gate, source = item["nets"]
            pins += [(drain, x + 0.15, height - 0.1, +1), (gate, x + 0.34 + item["l"] / 2, height + 0.4, +1),
                     (source, x + item["l"] + 0.53, height - 0.1, +1)]
            x += width + DEVICE_GAP
    return {"placed": placed, "pins": pins, "width": x if is_strip(row[-1]) else x - DEVICE_GAP}


for band in BANDS:
    band["placed"] = [place_row(row) for row in band["rows"]]
    band["width"] = max(row["width"] for row in band["placed"])

# Open a channel above each row and below each strip row
channels = []
for number, band in enumerate(BANDS):
    for index, row in enumerate(band["placed"]):
        for side in (-1, +1):
            pins = [pin for pin in row["pins"] if pin[3] == side]
            if pins or side > 0:
                channel = {"band": number, "row": index, "side": side, "pins": pins}
                channels.append(channel)
                row["below" if side < 0 else "above"] = channel

# Send the nets of more than one channel, and the ports, to the spine
seen = {}
for number, channel in enumerate(channels):
    for net, *_ in channel["pins"]:
        seen.setdefault(net, set()).add(number)
spine_nets = [net for net in seen if len(seen[net]) > 1 or net in PORTS]


def pack(intervals, gap):
    """Left-edge packing: {name: lane} with no two intervals of a lane closer than gap."""
    ends, lane_of = [], {}
    for name, (low, high) in sorted(intervals.items(), key=lambda item: item[1][0]):
        lane = next((k for k, end in enumerate(ends) if end + gap <= low), len(ends))
        if lane == len(ends):
            ends.append(high)
        ends[lane] = high
        lane_of[name] = lane
    return lane_of


# Pack the lanes of each channel, a spine net in a lane of its own
for channel in channels:
    spans = {}
    for net, x, *_ in channel["pins"]:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    toward_left = BANDS[channel["band"]]["side"] == "right"
    for net in spans:
        if net in spine_nets:
            reach = 1e6 + spine_nets.index(net)
            spans[net] = (-reach, spans[net][1]) if toward_left else (spans[net][0], reach)
    channel["spans"] = spans
    channel["lanes"] = pack(spans, 0.8)
    channel["count"] = max(channel["lanes"].values(), default=0) + 1


# Stack the rows, channels and tap strips of each column
tops = {"left": 0.0, "right": 0.0}
for band in BANDS:
    y = band["bottom"] = tops[band["side"]]
    y += 0.6 + RING_CLEARANCE
    band["taps"] = []
    for index, row in enumerate(band["placed"]):
        if "below" in row:
            channel = row["below"]
            row["base"] = y + (channel["count"] - 1) * TRACK_PITCH + 1.4
            channel["y"] = [row["base"] - 1.4 - lane * TRACK_PITCH for lane in range(channel["count"])]
        else:
            row["base"] = y
        tallest = max(item_size(item)[1] + (0.45 if is_strip(item) else 0.6) for item, _ in row["placed"])
        channel = row["above"]
        channel["y"] = [row["base"] + tallest + 0.7 + lane * TRACK_PITCH for lane in range(channel["count"])]
        for side in ("below", "above"):
            if side in row:
                row[side]["base"] = row["base"]
        y = channel["y"][-1] + 1.2
        # Add a tap strip after every second MOS row, for the latch-up distance
        if index % 2 == 1 and index < len(band["placed"]) - 1:
            band["taps"].append(y)
            y += 0.6 + 1.0
    band["top"] = y + RING_CLEARANCE
    tops[band["side"]] = band["top"] + BAND_GAP

# Collect the spine lines on Metal1, one set serving each column
spine_spans = {}
for channel in channels:
    side = BANDS[channel["band"]]["side"]
    for net, lane in channel["lanes"].items():
        if net in spine_nets:
            y_lane = channel["y"][lane]
            low, high = spine_spans.get((net, side), (y_lane, y_lane))
            spine_spans[(net, side)] = (min(low, y_lane), max(high, y_lane))

# A net on both sets is joined across on Metal2 at a height clear of every lane, as near
# its lines as can be. The MIM sits over the rhigh strips and takes its plates down to the
# right-hand T0 and g lines.
lane_heights = [y_lane for channel in channels for y_lane in channel["y"]]
top_height = max(band["top"] for band in BANDS)
free = [y for y in (k * TRACK_PITCH for k in range(int(top_height / TRACK_PITCH)))
        if all(abs(y - y_lane) > 0.8 for y_lane in lane_heights)]
rhigh_base = BANDS[2]["placed"][0]["base"]
mim_stack_y = {"T0": min(y for y in free if y > rhigh_base + 4.0)}
mim_stack_y["g"] = min(y for y in free if y > mim_stack_y["T0"] + 3.0)
mim_base = mim_stack_y["T0"] - 5.0
free = [y for y in free if y not in mim_stack_y.values()]
joins = {}
for net in spine_nets:
    if (net, "left") in spine_spans and (net, "right") in spine_spans:
        middle = sum(spine_spans[(net, "left")] + spine_spans[(net, "right")]) / 4
        joins[net] = min(free, key=lambda y: abs(y - middle))
        free.remove(joins[net])
for key, y_extra in [*((key, joins[key[0]]) for key in spine_spans if key[0] in joins),
                     *(((net, "right"), y_stack) for net, y_stack in mim_stack_y.items())]:
    low, high = spine_spans[key]
    spine_spans[key] = (min(low, y_extra), max(high, y_extra))
spine_lanes = {side: pack({net: span for (net, where), span in spine_spans.items() if where == side}, 1.0)
               for side in ("left", "right")}
right_count = max(spine_lanes["right"].values()) + 1
left_count = max(spine_lanes["left"].values()) + 1


def spine_x(net, side="right"):
    if side == "right":
        return -spine_lanes["right"][net] * SPINE_PITCH
    return -(right_count + 1 + spine_lanes["left"][net]) * SPINE_PITCH


# Set the bands RING_CLEARANCE off the outer spine lines
for band in BANDS:
    if band["side"] == "right":
        band["ring_left"] = 1.2
        band["x"] = band["ring_left"] + 0.6 + RING_CLEARANCE
    else:
        band["x"] = -(right_count + left_count) * SPINE_PITCH - 1.2 - 0.6 - RING_CLEARANCE - band["width"]
        band["ring_left"] = band["x"] - RING_CLEARANCE - 0.6
    band["ring_right"] = band["x"] + band["width"] + RING_CLEARANCE + 0.6


# Draw the devices, rings, tap strips and wells

def ring(x1, y1, x2, y2, kind):
    """A tap ring of Activ, contacts and Metal1 around the box."""
    width = 0.6
    for a, b, c, d in [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]:
        box("Activ", a, b, c, d)
        box("Metal1", a + 0.1, b + 0.1, c - 0.1, d - 0.1)
        if kind == "p":
            box("pSD", a - 0.1, b - 0.1, c + 0.1, d + 0.1)
        horizontal = d - b < c - a
        length, start = ((c - a), 0.3) if horizontal else ((d - b), 0.9)
        for k in range(int((length - 2 * start) / 0.6) + 1):
            offset = start + k * 0.6
            cx, cy = (a + offset, (b + d) / 2) if horizontal else ((a + c) / 2, b + offset)
            square("Cont", cx, cy, 0.16)


def tap_strip(x1, y1, x2, kind):
    box("Activ", x1, y1, x2, y1 + 0.6)
    box("Metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y1 + 0.5)
    if kind == "p":
        box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y1 + 0.7)
    for k in range(int((x2 - x1 - 1.8) / 0.6) + 1):
        square("Cont", x1 + 0.9 + k * 0.6, y1 + 0.3, 0.16)


def draw_item(item, x, y):
    if is_strip(item):
        cell = pcell(item["cell"], w=item["w"], l=f"{round(item['l'], 3)}u")
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return
    cell = pcell(item["cell"], w=f"{item['w']}u", l=f"{item['l']}u", ng="1")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    # Contact the gate above the channel
    centre, w = x + 0.34 + item["l"] / 2, item["w"]
    half_poly = min(item["l"], 0.6) / 2
    box("GatPoly", centre - half_poly, y + w, centre + half_poly, y + w + 0.6)
    square("Cont", centre, y + w + 0.4, 0.16)
    square("Metal1", centre, y + w + 0.4, 0.31)


for band in BANDS:
    for row in band["placed"]:
        for item, x in row["placed"]:
            draw_item(item, band["x"] + x, row["base"])
    ring(band["ring_left"], band["bottom"], band["ring_right"], band["top"], band["tap"])
    for y_tap in band["taps"]:
        tap_strip(band["ring_left"], y_tap, band["ring_right"], band["tap"])
    for layer in band["wells"]:
        margin = 1.0 if layer == "NWell" else 0.5
        box(layer, band["ring_left"] - margin, band["bottom"] - margin, band["ring_right"] + margin, band["top"] + margin)

# Run the pin stubs on Metal1 to their lanes, the lanes on Metal2 to the spine
for channel in channels:
    band = BANDS[channel["band"]]
    origin = band["x"]
    for net, x, dy, _ in channel["pins"]:
        y_lane = channel["y"][channel["lanes"][net]]
        box("Metal1", origin + x - 0.1, channel["base"] + dy, origin + x + 0.1, y_lane)
        via1(origin + x, y_lane)
    ring_net = {"p": "VSS", "n": "VDD"}[band["tap"]]
    for net, lane in channel["lanes"].items():
        y_lane = channel["y"][lane]
        low, high = channel["spans"][net]
        if net in spine_nets:
            x_spine = spine_x(net, band["side"])
            low, high = (x_spine, origin + high) if band["side"] == "right" else (origin + low, x_spine)
            via1(x_spine, y_lane)
        else:
            low, high = origin + low, origin + high
        box("Metal2", low - 0.15, y_lane - 0.15, high + 0.15, y_lane + 0.15)
        if net == ring_net:
            via1(band["ring_left"] + 0.3 if band["side"] == "right" else band["ring_right"] - 0.3, y_lane)

for (net, side), (low, high) in spine_spans.items():
    box("Metal1", spine_x(net, side) - 0.15, low - 0.15, spine_x(net, side) + 0.15, high + 0.15)
for net, y_join in joins.items():
    via1(spine_x(net, "left"), y_join)
    via1(spine_x(net, "right"), y_join)
    box("Metal2", spine_x(net, "left") - 0.15, y_join - 0.15, spine_x(net, "right") + 0.15, y_join + 0.15)


# Draw the MIM and its via stacks

def stack(x, y):
    """Vias from Metal1 up to a Metal5 pad."""
    via1(x, y)
    for via, metal in [("Via2", "Metal2"), ("Via3", "Metal3"), ("Via4", "Metal4")]:
        square(metal, x, y, 0.4)
        square(via, x, y, 0.19)
    square("Metal5", x, y, 1.0)


mim_x = max(spine_x("T0"), spine_x("g")) + 3.0
top.insert(pya.DCellInstArray(pcell("cmim", w=MIM_SIDE, l=MIM_SIDE).cell_index(), pya.DTrans(mim_x, mim_base)))
for net, y_stack in mim_stack_y.items():
    stack(spine_x(net), y_stack)
x_top, y_top = spine_x("T0"), mim_stack_y["T0"]
square("TopVia1", x_top, y_top, 0.42)
box("TopMetal1", x_top - 0.9, y_top - 0.9, mim_x + 3.0, y_top + 0.9)
x_bottom, y_bottom = spine_x("g"), mim_stack_y["g"]
box("Metal5", x_bottom - 0.3, y_bottom - 0.3, mim_x, y_bottom + 0.3)

# Label the ports on the spine
for net in PORTS:
    side = "right" if (net, "right") in spine_spans else "left"
    top.shapes(LAYER["Metal1.text"]).insert(pya.DText(net, spine_x(net, side), spine_spans[(net, side)][0]))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
outline = top.dbbox()
print(f"tagref_core: {outline.width():.1f} x {outline.height():.1f} um, {outline.area() / 1e6:.4f} mm2, wrote {OUTPUT}")
