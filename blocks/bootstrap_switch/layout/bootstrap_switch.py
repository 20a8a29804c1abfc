# ----------------------------------------------------------------------------
# bootstrap_switch.py    layout of the bootstrapped switch
# ----------------------------------------------------------------------------
# Coordinates in um. The devices stand in one row above a channel of
# horizontal Metal3 buses, one for each net. Every drain, source, gate and
# tie drops to its bus on a vertical Metal2 stub. VOUT alone leaves MS
# upwards, away from VIN.

import os
import tomllib

import pya

ROOT     = os.getcwd()
TABLE    = os.path.join(ROOT, "blocks/bootstrap_switch/devices.toml")
OUTPUT   = os.path.join(ROOT, "build/gds/bootstrap_switch.gds")

# ============================================================================
# Rules and pitches
# ============================================================================

LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "Metal1":       (8, 0),
    "Metal1.text":  (8, 25),
    "Metal2":       (10, 0),
    "Metal2.text":  (10, 25),
    "pSD":          (14, 0),
    "Via1":         (19, 0),
    "Via2":         (29, 0),
    "Metal3":       (30, 0),
    "Metal3.text":  (30, 25),
    "NWell":        (31, 0),
    "ThickGateOx":  (44, 0),
    "Via3":         (49, 0),
    "Metal4":       (50, 0),
    "Metal5":       (67, 0),
    "TopMetal1":    (126, 0),
}

GRID          = 0.01
FINGER_MAX    = 10.0
WIDTH_MIN     = 0.3

BUS_ORDER     = ["VDD", "CKB", "CKE", "CKD", "CLK", "X", "G", "CT", "NW",
                 "N1", "CB", "BW", "VIN", "VSS"]
BUS_PITCH     = 1.0
BUS_WIDTH     = 0.4
STUB_WIDTH    = 0.26
STUB_SPACING  = 0.65
VIA_SIZE      = 0.19
PAD_SIZE      = 0.39

ROW_Y         = (len(BUS_ORDER) - 1) * BUS_PITCH + 3.8
DEVICE_GAP    = 1.2
GROUP_GAP     = 3.0
GATE_VIA_DX   = -0.6
STRIP_VIA_DY  = 0.2

WELL_MARGIN   = 0.62
OXIDE_MARGIN  = 0.5
ISOLBOX_RING  = 1.05
ISOLBOX_INSET = 1.4

RING_WIDTH    = 0.6
RING_GAP      = 1.5

# ============================================================================
# Drawing primitives
# ============================================================================

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("bootstrap_switch")


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DText(text, x, y))


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise LayoutError(f"the kit has no PCell {name}")
    if cell.bbox().empty():
        raise LayoutError(f"PCell {name} drew nothing for {params}")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, False, x, y)))
    return cell


def boxes(cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def via(level, x, y):
    square(f"Via{level}", x, y, VIA_SIZE)
    square(f"Metal{level}", x, y, PAD_SIZE)
    square(f"Metal{level + 1}", x, y, PAD_SIZE)


def contacts(x1, y1, x2, y2):
    pitch = 0.36
    if abs(y2 - y1) < 1e-6:
        count = int((x2 - x1 - 0.16) / pitch) + 1
        start = x1 + (x2 - x1 - (count - 1) * pitch) / 2
        for index in range(count):
            square("Cont", start + index * pitch, y1, 0.16)
    else:
        count = int((y2 - y1 - 0.16) / pitch) + 1
        start = y1 + (y2 - y1 - (count - 1) * pitch) / 2
        for index in range(count):
            square("Cont", x1, start + index * pitch, 0.16)


# ============================================================================
# Stubs and buses
# ============================================================================
# Devices stacked above the row drop on Metal4, so that their stubs never
# meet the Metal2 stubs of the devices below them.

stubs = []
bus_y = {net: (len(BUS_ORDER) - 1 - index) * BUS_PITCH for index, net in enumerate(BUS_ORDER)}


def clear(x, net, layer="Metal2"):
    return all(abs(x - other) >= STUB_SPACING or net == owner or layer != used
               for other, _, owner, used in stubs)


def stub(x, y, net, layer="Metal2"):
    if net not in bus_y:
        raise LayoutError(f"net {net} has no bus")
    if not clear(x, net, layer):
        raise LayoutError(f"stub of {net} at x={x:.2f} is too close to another on {layer}")
    stubs.append((x, y, net, layer))
    via(1, x, y)
    if layer == "Metal4":
        via(2, x, y)
        via(3, x, y)


# ============================================================================
# Devices
# ============================================================================

table = tomllib.loads(open(TABLE, "rb").read().decode())
devices = {device["name"]: device for device in table["device"]}


def size(value):
    return f"{value:g}u"


def mos_geometry(name):
    device = devices[name]
    width, length, fingers = device["w"], device["l"], device["ng"]
    finger = width / fingers
    if finger > FINGER_MAX + 1e-9 or finger < WIDTH_MIN - 1e-9:
        raise LayoutError(f"{name} has fingers of {finger:g} um")
    if abs(finger / GRID - round(finger / GRID)) > 1e-6:
        raise LayoutError(f"{name} has fingers off the 10 nm grid")
    pitch = length + 0.38
    strips = [0.15 + index * pitch for index in range(fingers + 1)]
    gates = [(0.34 + index * pitch, 0.34 + index * pitch + length) for index in range(fingers)]
    return device, finger, strips, gates


def mos_terminals(name, exits=None):
    device, _, strips, _ = mos_geometry(name)
    drain, gate, source, _ = device["pins"]
    terminals = [(GATE_VIA_DX, gate)]
    for index, x in enumerate(strips):
        if exits and index in exits:
            continue
        terminals.append((x, source if index % 2 == 0 else drain))
    return terminals


def fit(name, x_start, exits=None, layer="Metal2"):
    """First x at or right of x_start where every stub of the device is clear."""
    terminals = mos_terminals(name, exits)
    x = snap(x_start)
    while not all(clear(x + dx, net, layer) for dx, net in terminals):
        x = snap(x + 0.05)
    return x


def mos(name, x, y, well, exits=None, layer="Metal2"):
    device, finger, strips, gates = mos_geometry(name)
    kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[device["model"]]
    if device["pins"][3] != well:
        raise LayoutError(f"{name} has its bulk on {device['pins'][3]}, not {well}")
    cell = pcell(kind, {"w": size(device["w"]), "l": size(device["l"]), "ng": str(device["ng"])}, x, y)

    drawn = [box.center().x for box in boxes(cell, "Metal1")]
    if [round(v, 3) for v in drawn] != [round(s, 3) for s in strips]:
        raise LayoutError(f"strips of {name} are not where expected: {drawn}")

    # gate strap below the fingers
    left, right = gates[0][0], gates[-1][1]
    rect("GatPoly", x + left, y - 0.8, x + right, y - 0.1)
    for g1, g2 in gates:
        square("Cont", x + (g1 + g2) / 2, y - 0.53, 0.16)
    rect("Metal1", x + GATE_VIA_DX - 0.2, y - 0.72, x + right, y - 0.34)

    for dx, net in mos_terminals(name, exits):
        stub(x + dx, y + (-0.53 if dx == GATE_VIA_DX else STRIP_VIA_DY), net, layer)
    return x + strips[-1] + 0.15, y + finger, strips


def ptap(x, y, height, net):
    rect("Activ", x, y, x + 0.6, y + height)
    rect("pSD", x - 0.03, y - 0.03, x + 0.63, y + height + 0.03)
    contacts(x + 0.3, y + 0.16, x + 0.3, y + height - 0.16)
    rect("Metal1", x + 0.17, y + 0.06, x + 0.43, y + height - 0.06)
    stub(x + 0.3, y + 0.3, net)


def ntap(x, y, net):
    rect("Activ", x, y, x + 1.0, y + 1.0)
    for cx in (0.16, 0.5, 0.84):
        for cy in (0.16, 0.5, 0.84):
            square("Cont", x + cx, y + cy, 0.16)
    rect("Metal1", x + 0.08, y + 0.03, x + 0.92, y + 0.97)
    stub(x + 0.5, y + 0.5, net)


# ============================================================================
# Groups
# ============================================================================

extent = {"right": 0.0, "top": 0.0}
switch = {}


def grow(x, y):
    extent["right"] = max(extent["right"], x)
    extent["top"] = max(extent["top"], y)


def place_row(x, names, well):
    """Devices side by side on the row; returns the last right edge and the height."""
    height = 1.0
    for name in names:
        x = fit(name, x)
        right, finger_top, _ = mos(name, x, ROW_Y, well)
        height = max(height, finger_top - ROW_Y)
        x = right + DEVICE_GAP
    return x - DEVICE_GAP, height


def nwell_group(x0, names, net):
    """pmos devices and their ntap in one n-well with a thick-oxide cover."""
    x, height = place_row(x0 + WELL_MARGIN + 0.8, names, net)
    x = x + 1.0
    while not clear(x + 0.5, net):
        x = snap(x + 0.05)
    ntap(x, ROW_Y, net)
    x1 = x + 1.0 + WELL_MARGIN
    rect("NWell", x0, ROW_Y - 1.2, x1, ROW_Y + height + WELL_MARGIN)
    rect("ThickGateOx", x0 - OXIDE_MARGIN, ROW_Y - 1.2 - OXIDE_MARGIN,
         x1 + OXIDE_MARGIN, ROW_Y + height + WELL_MARGIN + OXIDE_MARGIN)
    grow(x1 + OXIDE_MARGIN, ROW_Y + height + WELL_MARGIN + OXIDE_MARGIN)
    return x1 + OXIDE_MARGIN


def substrate_group(x0, names):
    x, height = place_row(x0 + OXIDE_MARGIN + 0.8, names, "VSS")
    x1 = x + OXIDE_MARGIN
    rect("ThickGateOx", x0, ROW_Y - 1.2, x1, ROW_Y + height + OXIDE_MARGIN)
    grow(x1, ROW_Y + height + OXIDE_MARGIN)
    return x1


def isolated_group(x0, box, net, place):
    """An isolbox from the table, its p-well tied to net, its n-ring to the table's ring net."""
    device = devices[box]
    well, ring_net, substrate = device["pins"]
    if well != net or substrate != "VSS":
        raise LayoutError(f"{box} is not an isolbox of {net} in VSS")
    ring = ISOLBOX_RING
    inner_x = x0 + ring
    inner_y = ROW_Y - ISOLBOX_INSET
    inner_w = device["l"] - 2 * ring
    inner_h = device["w"] - 2 * ring
    pcell("isolbox", {"l": size(device["l"]), "w": size(device["w"]), "cont_ring": "O"}, inner_x, inner_y)

    ptap(inner_x + 1.0, ROW_Y, min(4.0, inner_h - 2.0), net)
    place(inner_x, inner_x + inner_w)

    x = inner_x + inner_w - 0.6
    while not clear(x, ring_net):
        x = snap(x - 0.05)
    stub(x, inner_y - 0.54, ring_net)

    rect("ThickGateOx", inner_x + 0.2, inner_y + 0.2, inner_x + inner_w - 0.2, inner_y + inner_h - 0.2)
    grow(x0 + device["l"], inner_y + inner_h + ring)
    return x0 + device["l"]


def check_inside(name, right, top_edge, limit_x, limit_y):
    if right > limit_x - 0.8 or top_edge > limit_y - 0.8:
        raise LayoutError(f"{name} does not fit in its isolbox")


def place_switch(left, right):
    limit_y = ROW_Y - ISOLBOX_INSET + devices["DIS"]["w"] - 2 * ISOLBOX_RING
    x = fit("MS", left + 2.6, exits={1})
    end, finger_top, strips = mos("MS", x, ROW_Y, "BW", exits={1})
    check_inside("MS", end, finger_top, right, limit_y)
    switch["vout"] = (x + strips[1], finger_top - STRIP_VIA_DY)

    # VSS shield over each gate finger of MS
    # A Metal1 line runs between the drain and source strips and joins the
    # guard ring, because those strips alone couple VIN to VOUT by about 0.5 fF.
    _, _, _, gates = mos_geometry("MS")
    for g1, g2 in gates:
        middle = x + (g1 + g2) / 2
        rect("Metal1", middle - 0.1, ROW_Y - 0.1, middle + 0.1, finger_top + 0.6)
    rect("Metal1", x - 0.7, finger_top + 0.3, x + gates[-1][1], finger_top + 0.6)
    switch["shield"] = (x - 0.5, finger_top + 0.45)

    x = fit("MBT", end + DEVICE_GAP)
    end, finger_top, _ = mos("MBT", x, ROW_Y, "BW")
    check_inside("MBT", end, finger_top, right, limit_y)


def place_bottom_plate(left, right):
    limit_y = ROW_Y - ISOLBOX_INSET + devices["DIB"]["w"] - 2 * ISOLBOX_RING
    x = fit("MB", left + 2.6)
    end, finger_top, _ = mos("MB", x, ROW_Y, "CB")
    check_inside("MB", end, finger_top, right, limit_y)

    x_mr = fit("MR", end + DEVICE_GAP)
    end_mr, top_mr, _ = mos("MR", x_mr, ROW_Y, "CB")
    check_inside("MR", end_mr, top_mr, right, limit_y)

    x = fit("MK", end_mr + DEVICE_GAP)
    end_mk, top_mk, _ = mos("MK", x, ROW_Y, "CB")
    check_inside("MK", end_mk, top_mk, right, limit_y)

    # stacked devices on Metal4 stubs
    y = snap(top_mk + 1.3)
    x = fit("MX", end_mr + DEVICE_GAP, layer="Metal4")
    end_mx, top_mx, _ = mos("MX", x, y, "CB", layer="Metal4")
    check_inside("MX", end_mx, top_mx, right, limit_y)

    y = snap(max(top_mr, top_mx) + 1.3)
    x = fit("MC", x_mr, layer="Metal4")
    end_mc, top_mc, _ = mos("MC", x, y, "CB", layer="Metal4")
    check_inside("MC", end_mc, top_mc, right, limit_y)


# ============================================================================
# Row
# ============================================================================

x = nwell_group(0.0, ["MINP", "MD1P", "MD2P", "MXP"], "VDD")
x = substrate_group(x + GROUP_GAP, ["MINN", "MD1N", "MD2N", "MBH", "MCB", "MN", "MNL"])
x = isolated_group(x + GROUP_GAP, "DIS", "BW", place_switch)
x = isolated_group(x + GROUP_GAP, "DIB", "CB", place_bottom_plate)
x = nwell_group(x + GROUP_GAP, ["MP"], "CT")
x = nwell_group(x + GROUP_GAP, ["MCH", "MWA", "MWB"], "NW")

# ============================================================================
# Capacitors
# ============================================================================

plate_tabs = []


def mim(name, top_net, bottom_net, cap_x):
    device = devices[name]
    if device["pins"] != [top_net, bottom_net]:
        raise LayoutError(f"{name} is not {top_net} over {bottom_net}")
    cap_y = bus_y["VSS"]
    pcell("cmim", {"w": size(device["w"]), "l": size(device["l"])}, cap_x, cap_y)

    # bottom plate tab on Metal5 down to its bus
    plate_x = cap_x - 1.6
    rect("Metal5", plate_x - 0.35, bus_y[bottom_net] - 0.4, cap_x, bus_y[bottom_net] + 0.4)
    # The via_stack PCell takes its via counts as integers and fails on strings.
    pcell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2},
          plate_x, bus_y[bottom_net])

    # top plate tab on TopMetal1 down to its bus
    # A bus level with the plate's lower edge would join the tab to the plate
    # over a sliver narrower than TM1.a, so the tab reaches 3 um up the plate.
    top_x = cap_x - 3.8
    tab_top = max(bus_y[top_net] + 0.9, cap_y + 3.0)
    rect("TopMetal1", top_x - 0.82, bus_y[top_net] - 0.9, cap_x + 2.0, tab_top)
    pcell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2},
          top_x, bus_y[top_net])

    plate_tabs.extend([(bottom_net, plate_x), (top_net, top_x)])
    grow(cap_x + device["l"] + 0.6, cap_y + device["w"] + 0.6)
    return cap_x + device["l"]


# The next MIM's TopMetal1 tab starts 4.62 um left of its plate, and must
# stay clear of the TopMetal1 of the plate before it.
MIM_GAP = 8.0

right = mim("CBOOT", "CT", "CB", snap(x + 5.0))
right = mim("CBL", "VSS", "CB", snap(right + MIM_GAP))

# ============================================================================
# Buses, VOUT and the guard ring
# ============================================================================

for net in BUS_ORDER:
    xs = [x for x, _, owner, _ in stubs if owner == net]
    if not xs:
        raise LayoutError(f"bus {net} has no stub")
    xs += [x for owner, x in plate_tabs if owner == net]
    y = bus_y[net]
    rect("Metal3", min(xs) - 0.5, y - BUS_WIDTH / 2, max(xs) + 0.5, y + BUS_WIDTH / 2)
    label("Metal3.text", net, min(xs) - 0.3, y)

for x, y, net, layer in stubs:
    rect(layer, x - STUB_WIDTH / 2, bus_y[net], x + STUB_WIDTH / 2, y)
    if layer == "Metal4":
        via(3, x, bus_y[net])
    else:
        via(2, x, bus_y[net])

ring_x0 = -RING_GAP - RING_WIDTH
ring_y0 = bus_y["VSS"] - 1.9 - RING_WIDTH
ring_x1 = extent["right"] + RING_GAP + RING_WIDTH
ring_y1 = extent["top"] + RING_GAP + RING_WIDTH

# VOUT leaves MS straight up over the isolbox and the guard ring
vout_x, vout_y = switch["vout"]
via(1, vout_x, vout_y)
rect("Metal2", vout_x - STUB_WIDTH / 2, vout_y, vout_x + STUB_WIDTH / 2, ring_y1 + 0.5)
square("Metal2", vout_x, ring_y1 + 0.5, PAD_SIZE)
label("Metal2.text", "VOUT", vout_x, ring_y1 + 0.5)

half = RING_WIDTH / 2
shield_x, shield_y = switch["shield"]
via(1, shield_x, shield_y)
via(1, shield_x, ring_y1 - half)
rect("Metal2", shield_x - STUB_WIDTH / 2, shield_y, shield_x + STUB_WIDTH / 2, ring_y1 - half)

sides = [(ring_x0, ring_y0, ring_x1, ring_y0 + RING_WIDTH),
         (ring_x0, ring_y1 - RING_WIDTH, ring_x1, ring_y1),
         (ring_x0, ring_y0, ring_x0 + RING_WIDTH, ring_y1),
         (ring_x1 - RING_WIDTH, ring_y0, ring_x1, ring_y1)]
for x1, y1, x2, y2 in sides:
    rect("Activ", x1, y1, x2, y2)
    rect("Metal1", x1, y1, x2, y2)
    rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
contacts(ring_x0 + 0.3, ring_y0 + half, ring_x1 - 0.3, ring_y0 + half)
contacts(ring_x0 + 0.3, ring_y1 - half, ring_x1 - 0.3, ring_y1 - half)
contacts(ring_x0 + half, ring_y0 + RING_WIDTH + 0.2, ring_x0 + half, ring_y1 - RING_WIDTH - 0.2)
contacts(ring_x1 - half, ring_y0 + RING_WIDTH + 0.2, ring_x1 - half, ring_y1 - RING_WIDTH - 0.2)

# straps from the ring's lower side up to the VSS bus
vss_xs = [x for x, _, owner, _ in stubs if owner == "VSS"]
for x in (min(vss_xs), (min(vss_xs) + max(vss_xs)) / 2, max(vss_xs)):
    via(1, x, ring_y0 + half)
    rect("Metal2", x - STUB_WIDTH / 2, ring_y0 + half, x + STUB_WIDTH / 2, bus_y["VSS"])

layout.write(OUTPUT)
print("bootstrap_switch.py: wrote", OUTPUT, top.dbbox(), f"{top.dbbox().area():.0f} um2")
