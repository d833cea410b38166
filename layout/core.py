"""Drawn core layout"""
import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ["KLAYOUT_PATH"])
sys.path.append(str(KIT / "python"))
sys.path.append(str(KIT / "python" / "pycell4klayout-api" / "source" / "python"))
TECHNOLOGY = db.Technology.create_technology("sg13g2")
TECHNOLOGY.load(str(KIT / "tech" / "sg13g2.lyt"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "via4": (66, 0), "metal5": (67, 0), "nwell": (31, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
# via layer, size, space, enclosure below, enclosure above
VIAS = [("via1", 0.19, 0.29, 0.05, 0.05), ("via2", 0.19, 0.29, 0.05, 0.05), ("via3", 0.19, 0.29, 0.05, 0.05),
        ("via4", 0.19, 0.29, 0.05, 0.05), ("topvia1", 0.42, 0.42, 0.10, 0.42),
        ("topvia2", 0.90, 1.06, 0.50, 0.50)]
TEXT_DATATYPE = 25

CHANNEL = 3.0
STACK_FINGER = 5.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layer_index[layer]).insert(box)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, TEXT_DATATYPE)).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def via_grid(layer, size, space, x0, y0, x1, y1):
    """Fill a zone with a centred array of square cuts; at least one cut must fit."""
    pitch = size + space
    columns = max(1, int((x1 - x0 + space) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 + space) / pitch + 1e-6))
    start_x = (x0 + x1) / 2 - (columns * pitch - space) / 2
    start_y = (y0 + y1) / 2 - (rows * pitch - space) / 2
    for i in range(columns):
        for j in range(rows):
            x = snap(start_x + i * pitch)
            y = snap(start_y + j * pitch)
            rect(layer, x, y, x + size, y + size)


def vias(low, high, x0, y0, x1, y1):
    """Cuts from metal index low up to high inside a box that every metal between them covers."""
    for level in range(low, high):
        layer, size, space, below, above = VIAS[level - 1]
        margin = max(below, above)
        via_grid(layer, size, space, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


def plate(low, high, x0, y0, x1, y1, cuts=True):
    """Same box on metals low..high, joined by cuts."""
    for level in range(low, high + 1):
        rect(METALS[level - 1], x0, y0, x1, y1)
    if cuts:
        vias(low, high, x0, y0, x1, y1)


def contacts(x0, y0, x1, y1):
    via_grid("cont", 0.16, 0.20, x0, y0, x1, y1)


class Device:
    """One kit MOS PCell; x, y is the lower left corner of its active area."""

    def __init__(self, kind, width, fingers, x, y, length=0.13):
        self.fingers = fingers
        self.length = length
        self.pitch = 0.38 + length
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)})
        active = cell.dbbox_per_layer(layer_index["activ"])
        self.height = active.height()
        self.width = active.width()
        self.x = snap(x)
        self.y = snap(y)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(self.x, self.y)))
        self.top = self.y + self.height

    def column(self, k):
        return self.x + 0.15 + self.pitch * k

    def gate(self, k):
        return self.x + 0.34 + self.pitch * k, self.x + 0.34 + self.length + self.pitch * k

    def columns(self):
        return range(self.fingers + 1)

    def pads(self, columns, y0, y1):
        """Widen the chosen columns' Metal1 and drop Via1 onto Metal2 between y0 and y1."""
        for k in columns:
            x = self.column(k)
            rect("metal1", x - 0.145, y0, x + 0.145, y1)
            via_grid("via1", 0.19, 0.22, x - 0.095, y0 + 0.05, x + 0.095, y1 - 0.05)

    def bar(self, columns, y0, y1, extend_left=0.0, extend_right=0.0):
        columns = list(columns)
        self.pads(columns, y0, y1)
        rect("metal2", self.column(columns[0]) - 0.145 - extend_left, y0,
             self.column(columns[-1]) + 0.145 + extend_right, y1)

    def extend_gates(self, fingers, y0, y1):
        for k in fingers:
            left, right = self.gate(k)
            rect("poly", left, y0, right, y1)


def poly_strap(x0, x1, y0, y1):
    """Poly bar with a row of contacts under a Metal1 strap."""
    rect("poly", x0, y0, x1, y1)
    contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    rect("metal1", x0, y0 - 0.05, x1, y1 + 0.05)


def ptap(x0, x1, y0, y1, metal2=True):
    rect("activ", x0, y0, x1, y1)
    rect("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    rect("metal1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    if metal2:
        via_grid("via1", 0.19, 0.29, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def ntap(x0, x1, y0, y1):
    rect("activ", x0, y0, x1, y1)
    contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    rect("metal1", x0 + 0.02, y0 + 0.02, x1 - 0.02, y1 - 0.02)
    via_grid("via1", 0.19, 0.29, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


# Rows and channels
# Row A holds the low-domain NMOS and the NMOS stack, row B the low-domain PMOS in the VMID well, row C
# the high-domain NMOS in the substrate and row D the high-domain PMOS and the PMOS stack in the VDDH well.
ROW_A = 3.0
CHANNEL_AB = ROW_A + STACK_FINGER
ROW_B = CHANNEL_AB + CHANNEL
VMID_RAIL = (ROW_B + STACK_FINGER + 0.6, ROW_B + STACK_FINGER + 1.6)
PTAP_C = (VMID_RAIL[1] + 0.6, VMID_RAIL[1] + 1.2)
ROW_C = PTAP_C[1] + 0.45
CHANNEL_CD = ROW_C + STACK_FINGER
ROW_D = CHANNEL_CD + CHANNEL
VDDH_RAIL = (ROW_D + STACK_FINGER + 1.2, ROW_D + STACK_FINGER + 2.2)
VSS_RAIL = (1.0, 1.8)
STACK_X = 60.0
GATE_BAND = (1.3, 1.7)


def band(channel):
    return channel + GATE_BAND[0], channel + GATE_BAND[1]


# Inverter chains
def span(fingers, length=0.13):
    """Width of a device's active area."""
    return (0.38 + length) * fingers + 0.30


def join_gates(nmos, pmos, channel):
    """Extend every gate of an NMOS below the channel and a PMOS above it onto one poly strap."""
    strap_y = band(channel)
    nmos.extend_gates(range(nmos.fingers), nmos.top, strap_y[1])
    pmos.extend_gates(range(pmos.fingers), strap_y[0], pmos.y)
    left = min(nmos.gate(0)[0], pmos.gate(0)[0])
    right = max(nmos.gate(nmos.fingers - 1)[1], pmos.gate(pmos.fingers - 1)[1])
    poly_strap(left, right, *strap_y)
    return strap_y, left, right


def inverter(n_width, n_fingers, p_width, p_fingers, right, bottom_channel, n_rail, p_rail, n_length=0.13):
    """One inverter stage: NMOS below the channel, PMOS above, right-aligned; returns its devices."""
    n_probe = layout.create_cell("nmos", "SG13_dev", {"w": f"{n_width:g}u", "l": f"{n_length:g}u",
                                                      "ng": str(n_fingers)})
    n_height = n_probe.dbbox_per_layer(layer_index["activ"]).height()
    n_span = span(n_fingers, n_length)
    p_span = span(p_fingers)
    nmos = Device("nmos", n_width, n_fingers, right - n_span, bottom_channel - n_height, n_length)
    pmos = Device("pmos", p_width, p_fingers, right - p_span, bottom_channel + CHANNEL)

    # Gate strap in the channel
    strap_y, left, _ = join_gates(nmos, pmos, bottom_channel)

    # Sources to the rails, drains to the output link
    bar = min(1.0, (nmos.height - 0.5) / 2)
    sources = [k for k in nmos.columns() if k % 2 == 0]
    drains = [k for k in nmos.columns() if k % 2 == 1]
    nmos.bar(sources, nmos.y + 0.1, nmos.y + 0.1 + bar)
    rect("metal2", nmos.column(sources[0]) - 0.145, n_rail[0], nmos.column(sources[-1]) + 0.145, nmos.y + 0.1 + bar)
    link = (right + 0.3, right + 0.8)
    nmos.bar(drains, nmos.top - 0.1 - bar, nmos.top - 0.1, extend_right=link[1] - nmos.column(drains[-1]) - 0.145)
    bar = min(1.0, (pmos.height - 0.5) / 2)
    sources = [k for k in pmos.columns() if k % 2 == 0]
    drains = [k for k in pmos.columns() if k % 2 == 1]
    pmos.bar(sources, pmos.top - 0.1 - bar, pmos.top - 0.1)
    rect("metal2", pmos.column(sources[0]) - 0.145, pmos.top - 0.1 - bar, pmos.column(sources[-1]) + 0.145, p_rail[1])
    pmos.bar(drains, pmos.y + 0.1, pmos.y + 0.1 + bar, extend_right=link[1] - pmos.column(drains[-1]) - 0.145)
    rect("metal2", link[0], nmos.top - 0.1 - min(1.0, (nmos.height - 0.5) / 2), link[1], pmos.y + 0.1 + bar)
    return {"n": nmos, "p": pmos, "left": left, "strap": strap_y, "link": link}


def chain(stages, right, bottom_channel, n_rail, p_rail):
    """Tapered chain ending at right; each stage's link feeds the next stage's gate strap."""
    placed = []
    x = right
    for stage in reversed(stages):
        placed.insert(0, inverter(*stage[:4], x, bottom_channel, n_rail, p_rail, *stage[4:]))
        x = min(placed[0]["n"].x, placed[0]["p"].x) - 1.6
    for driver, load in zip(placed, placed[1:]):
        stub(driver["link"][0], load["left"] + 0.6, load["strap"])
    return placed


def stub(x0, x1, strap, cuts=True):
    """Metal2 from a link onto a Metal1 gate strap."""
    rect("metal2", x0, strap[0] - 0.05, x1, strap[1] + 0.05)
    if cuts:
        via_grid("via1", 0.19, 0.22, x1 - 0.4, strap[0] + 0.05, x1 - 0.05, strap[1] - 0.05)


# NMOS width, fingers, PMOS width, fingers and NMOS length of each stage, as in the schematic
FINAL_LOW = [(6.5, 2, 16, 4), (15, 3, 43.2, 9), (34.3, 7, 93.1, 19), (75, 15, 163, 33)]
FINAL_HIGH = [(23.4, 5, 27, 6, 0.18), (42.3, 9, 49, 10, 0.18), (91.2, 19, 108.9, 22), (191.1, 39, 300, 60)]
DRIVER_RIGHT = STACK_X - 6.0
print("core: placing the final drivers")
low_chain = chain(FINAL_LOW, DRIVER_RIGHT, CHANNEL_AB, VSS_RAIL, VMID_RAIL)
high_chain = chain(FINAL_HIGH, DRIVER_RIGHT, CHANNEL_CD, VMID_RAIL, VDDH_RAIL)


# Output stage
# MN1 and MN2 share a diffusion finger by finger, columns repeating VSS, mid, OUT, mid; so do MP4 and MP3.
def stack(kind, fingers, y, outer_bar, mid_bar, out_bar):
    device = Device(kind, STACK_FINGER * 2 * fingers, 2 * fingers, STACK_X, y)
    outer = [k for k in device.columns() if k % 4 == 0]
    mid = [k for k in device.columns() if k % 2 == 1]
    out = [k for k in device.columns() if k % 4 == 2]
    device.bar(outer, *outer_bar)
    device.bar(mid, *mid_bar)
    device.bar(out, *out_bar)
    drive = [k for k in range(2 * fingers) if k % 4 in (0, 3)]
    cascode = [k for k in range(2 * fingers) if k % 4 in (1, 2)]
    return device, drive, cascode


print("core: placing the output stage")
stack_n, drive_n, cascode_n = stack("nmos", 76, ROW_A, (ROW_A + 0.15, ROW_A + 1.85), (ROW_A + 2.15, ROW_A + 2.55),
                                    (ROW_A + 2.85, ROW_A + 4.85))
stack_p, drive_p, cascode_p = stack("pmos", 120, ROW_D, (ROW_D + 3.15, ROW_D + 4.85), (ROW_D + 2.45, ROW_D + 2.85),
                                    (ROW_D + 0.15, ROW_D + 2.15))
STACK_RIGHT = {"n": stack_n.x + stack_n.width, "p": stack_p.x + stack_p.width}

# Drive gates GN and GP from straps in the channels
gn_band = band(CHANNEL_AB)
stack_n.extend_gates(drive_n, stack_n.top, gn_band[1])
poly_strap(stack_n.gate(0)[0], stack_n.gate(drive_n[-1])[1], *gn_band)
gp_band = band(CHANNEL_CD)
stack_p.extend_gates(drive_p, gp_band[0], stack_p.y)
poly_strap(stack_p.gate(0)[0], stack_p.gate(drive_p[-1])[1], *gp_band)
gn_strap = (gn_band[0] - 0.1, gn_band[1] + 1.3)
gp_strap = (gp_band[0] - 1.3, gp_band[1] + 0.1)
for strap, metal_band, device in ((gn_strap, gn_band, stack_n), (gp_strap, gp_band, stack_p)):
    x0 = device.gate(0)[0]
    x1 = device.gate(device.fingers - 1)[1]
    rect("metal2", x0, strap[0], x1, strap[1])
    via_grid("via1", 0.19, 0.29, x0 + 0.1, metal_band[0] + 0.05, x1 - 0.1, metal_band[1] - 0.05)

# Equal stubs from the final stages to GN and GP
stub(low_chain[-1]["link"][0], STACK_X + 0.6, gn_band, cuts=False)
stub(high_chain[-1]["link"][0], STACK_X + 0.6, gp_band, cuts=False)

# Tie the cascode gates to VMID
vmid_n = (ROW_A - 0.75, ROW_A - 0.45)
stack_n.extend_gates(cascode_n, vmid_n[0], stack_n.y)
poly_strap(stack_n.gate(1)[0], stack_n.gate(cascode_n[-1])[1], *vmid_n)
vmid_p = (stack_p.top + 0.45, stack_p.top + 0.75)
stack_p.extend_gates(cascode_p, stack_p.top, vmid_p[1])
poly_strap(stack_p.gate(1)[0], stack_p.gate(cascode_p[-1])[1], *vmid_p)
SPINE = (STACK_X - 3.0, STACK_X - 1.5)
rect("metal1", SPINE[0], vmid_n[0] - 0.05, stack_n.gate(1)[0] + 0.2, vmid_n[1] + 0.05)
rect("metal1", SPINE[0], vmid_p[0] - 0.05, stack_p.gate(1)[0] + 0.2, vmid_p[1] + 0.05)
for strap in (vmid_n, vmid_p):
    plate(1, 3, SPINE[0], strap[0] - 0.05, SPINE[1], strap[1] + 0.05)
rect("metal3", SPINE[0], vmid_n[0] - 0.05, SPINE[1], vmid_p[1] + 0.05)
plate(2, 3, SPINE[0], VMID_RAIL[0], SPINE[1], VMID_RAIL[1])

# Stack rails on Metal2 to Metal5
plate(2, 5, STACK_X, VSS_RAIL[0], STACK_RIGHT["n"], ROW_A + 1.85)
plate(2, 5, STACK_X, ROW_A + 2.85, STACK_RIGHT["n"], ROW_A + 4.85)
plate(2, 5, STACK_X, ROW_D + 0.15, STACK_RIGHT["p"], ROW_D + 2.15)
plate(2, 5, STACK_X, ROW_D + 3.15, STACK_RIGHT["p"], VDDH_RAIL[1])


# Enable gates
def gate_pair(x, n_spec, p_spec, channel):
    """NMOS below the channel and PMOS above it, left-aligned at x, their gates joined by one strap."""
    n_width, n_fingers, n_length = n_spec
    p_width, p_fingers = p_spec
    n_height = n_width / n_fingers
    nmos = Device("nmos", n_width, n_fingers, x, channel - n_height, n_length)
    pmos = Device("pmos", p_width, p_fingers, x, channel + CHANNEL)
    _, left, right = join_gates(nmos, pmos, channel)
    return {"n": nmos, "p": pmos, "left": left, "right": x + max(span(n_fingers, n_length), span(p_fingers)),
            "pad": (left + right) / 2}


def pair_width(n_spec, p_spec):
    return max(span(n_spec[1], n_spec[2]), span(p_spec[1]))


def down_to_rail(device, columns, rail):
    """Columns of a device below the channel down to a Metal2 rail."""
    for k in columns:
        device.pads([k], device.y + 0.05, device.y + 0.34)
        rect("metal2", device.column(k) - 0.145, rail[0], device.column(k) + 0.145, device.y + 0.34)


def up_to_rail(device, columns, rail):
    """Columns of a device above the channel up to a Metal2 rail."""
    for k in columns:
        device.pads([k], device.top - 0.39, device.top - 0.05)
        rect("metal2", device.column(k) - 0.145, device.top - 0.39, device.column(k) + 0.145, rail[1])


def into_channel(device, columns, track, above):
    """Columns of a device to a Metal2 track in the channel; above is true for the PMOS over the channel."""
    for k in columns:
        if above:
            device.pads([k], device.y + 0.05, device.y + 0.34)
            rect("metal2", device.column(k) - 0.145, track[0], device.column(k) + 0.145, device.y + 0.34)
        else:
            device.pads([k], device.top - 0.39, device.top - 0.05)
            rect("metal2", device.column(k) - 0.145, device.top - 0.39, device.column(k) + 0.145, track[1])


def to_metal3(device, columns, track):
    """Columns of a device to a Metal3 track that crosses the device."""
    for k in columns:
        x = device.column(k)
        device.pads([k], track[0] - 0.1, track[1] + 0.1)
        rect("metal2", x - 0.145, track[0] - 0.1, x + 0.145, track[1] + 0.1)
        via_grid("via2", 0.19, 0.29, x - 0.095, track[0] + 0.05, x + 0.095, track[1] - 0.05)


def sources(device):
    return [k for k in device.columns() if k % 2 == 0]


def drains(device):
    return [k for k in device.columns() if k % 2 == 1]


NOR_HOLD = ((4, 1, 0.13), (17.6, 4))
NOR_CARRIER = ((4, 1, 0.13), (8.8, 2))
NOR_ENABLE = ((12, 3, 0.13), (8.8, 2))
NAND_CARRIER = ((12.8, 3, 0.16), (10.8, 3))
NAND_ENABLE = ((28.8, 6, 0.13), (2, 1))
GAP = 1.2
NOR_WIDTH = span(2) + 3 * GAP + sum(pair_width(*spec) for spec in (NOR_HOLD, NOR_CARRIER, NOR_ENABLE)) + 0.8
NAND_WIDTH = GAP + sum(pair_width(*spec) for spec in (NAND_CARRIER, NAND_ENABLE)) + 0.8


def output_track(start, track, link, strap_y):
    """Metal2 output track along the channel from start, and its link up to the next stage's strap."""
    rect("metal2", start, track[0], link[1], track[1])
    rect("metal2", link[0], strap_y[0] - 0.05, link[1], track[1])


def stack_node(carrier, enable, track):
    """Metal3 strap joining the carrier NMOS sources and the enable NMOS drains of a gate's stack."""
    to_metal3(carrier["n"], sources(carrier["n"]), track)
    to_metal3(enable["n"], drains(enable["n"]), track)
    rect("metal3", carrier["n"].column(0) - 0.145, track[0], enable["n"].column(drains(enable["n"])[-1]) + 0.145,
         track[1])


def gate_nor(x):
    """AOI21 with its hold term; each AOI device pair shares one gate strap in the channel."""
    a_top = CHANNEL_AB
    b_bottom = CHANNEL_AB + CHANNEL
    strap_y = band(CHANNEL_AB)
    hold_n = Device("nmos", 2, 2, x, a_top - 1.0)
    hold_p = Device("pmos", 4, 2, x, b_bottom)

    # Hold gate lines run straight from each NMOS gate to the PMOS gate above
    pads = {}
    for finger, name in ((0, "en_late"), (1, "mode")):
        left, right = hold_n.gate(finger)
        rect("poly", left, hold_n.top, right, hold_p.y)
        centre = (left + right) / 2
        rect("poly", centre - 0.15, strap_y[0], centre + 0.15, strap_y[1])
        contacts(centre - 0.08, strap_y[0] + 0.12, centre + 0.08, strap_y[1] - 0.12)
        rect("metal1", centre - 0.13, strap_y[0] - 0.05, centre + 0.13, strap_y[1] + 0.05)
        pads[name] = centre

    # Hold term m: NMOS drains, PMOS drain and a Metal2 riser into the strap band
    hold_n.bar([0, 2], hold_n.top - 0.39, hold_n.top - 0.05)
    hold_n.pads([1], hold_n.y + 0.05, hold_n.y + 0.34)
    rect("metal2", hold_n.column(1) - 0.145, VSS_RAIL[0], hold_n.column(1) + 0.145, hold_n.y + 0.34)
    column_m = hold_n.column(2)
    hold_p.pads([2], hold_p.y + 0.05, hold_p.y + 0.34)
    rect("metal2", column_m - 0.145, hold_n.top - 0.39, column_m + 0.145, hold_p.y + 0.34)
    rect("metal2", column_m - 0.145, strap_y[0] - 0.05, column_m + 0.45, strap_y[1] + 0.05)
    via_grid("via1", 0.19, 0.22, column_m + 0.16, strap_y[0] + 0.05, column_m + 0.35, strap_y[1] - 0.05)
    hold_p.pads([0], hold_p.top - 0.39, hold_p.top - 0.05)
    rect("metal2", hold_p.column(0) - 0.145, hold_p.top - 0.39, hold_p.column(0) + 0.145, VMID_RAIL[1])

    # AOI device pairs: hold (m), carrier and enable
    x2 = x + span(2) + GAP
    hold = gate_pair(x2, *NOR_HOLD, CHANNEL_AB)
    carrier = gate_pair(hold["right"] + GAP, *NOR_CARRIER, CHANNEL_AB)
    enable = gate_pair(carrier["right"] + GAP, *NOR_ENABLE, CHANNEL_AB)
    rect("metal1", column_m + 0.11, strap_y[0] - 0.05, hold["left"] + 0.2, strap_y[1] + 0.05)
    pads["car_low"] = carrier["pad"]
    pads["en_low"] = enable["pad"]

    # Output y on a Metal2 track in the channel, then a link to the right for the next stage's stub
    y_track = (b_bottom - 0.8, b_bottom - 0.4)
    link = (enable["right"] + 0.3, enable["right"] + 0.8)
    into_channel(hold["n"], drains(hold["n"]), y_track, above=False)
    into_channel(carrier["n"], drains(carrier["n"]), y_track, above=False)
    into_channel(carrier["p"], drains(carrier["p"]), y_track, above=True)
    into_channel(enable["p"], drains(enable["p"]), y_track, above=True)
    output_track(hold["n"].column(1) - 0.145, y_track, link, strap_y)

    # Series nodes on Metal3 across the devices: stack below, up above
    stack_node(carrier, enable, (carrier["n"].y + 0.6, carrier["n"].y + 1.0))
    up_track = (b_bottom + 1.0, b_bottom + 1.4)
    to_metal3(hold["p"], drains(hold["p"]), up_track)
    to_metal3(carrier["p"], sources(carrier["p"]), up_track)
    to_metal3(enable["p"], sources(enable["p"]), up_track)
    rect("metal3", hold["p"].column(1) - 0.145, up_track[0], enable["p"].column(enable["p"].fingers) + 0.145,
         up_track[1])

    # Rails
    down_to_rail(hold["n"], sources(hold["n"]), VSS_RAIL)
    down_to_rail(enable["n"], sources(enable["n"]), VSS_RAIL)
    up_to_rail(hold["p"], sources(hold["p"]), VMID_RAIL)
    for name in ("mode", "car_low", "en_low"):
        label("metal1", name, pads[name], sum(strap_y) / 2)
    return {"link": link, "left": x, "right": link[1], "pads": pads, "strap": strap_y}


def gate_nand(x):
    """NAND of the high domain; sources at VMID, bulks in the substrate."""
    d_bottom = CHANNEL_CD + CHANNEL
    strap_y = band(CHANNEL_CD)
    carrier = gate_pair(x, *NAND_CARRIER, CHANNEL_CD)
    enable = gate_pair(carrier["right"] + GAP, *NAND_ENABLE, CHANNEL_CD)
    pads = {"car_high": carrier["pad"], "en_high": enable["pad"]}

    # Output z on a Metal2 track in the channel, then a link to the right
    z_track = (d_bottom - 0.8, d_bottom - 0.4)
    link = (enable["right"] + 0.3, enable["right"] + 0.8)
    into_channel(carrier["n"], drains(carrier["n"]), z_track, above=False)
    into_channel(carrier["p"], drains(carrier["p"]), z_track, above=True)
    into_channel(enable["p"], drains(enable["p"]), z_track, above=True)
    output_track(carrier["n"].column(1) - 0.145, z_track, link, strap_y)

    # Series node on Metal3 across the NMOS
    stack_node(carrier, enable, (carrier["n"].y + 1.6, carrier["n"].y + 2.0))

    # Rails: enable NMOS sources to VMID, PMOS sources to VDDH
    down_to_rail(enable["n"], sources(enable["n"]), VMID_RAIL)
    up_to_rail(carrier["p"], sources(carrier["p"]), VDDH_RAIL)
    up_to_rail(enable["p"], sources(enable["p"]), VDDH_RAIL)
    for name in ("car_high", "en_high"):
        label("metal1", name, pads[name], sum(strap_y) / 2)
    return {"link": link, "left": x, "right": link[1], "pads": pads, "strap": strap_y}


def left_of(placed_chain, width):
    return min(placed_chain[0]["n"].x, placed_chain[0]["p"].x) - 1.6 - width


print("core: placing the enable gates")
nor = gate_nor(left_of(low_chain, NOR_WIDTH))
stub(nor["link"][0], low_chain[0]["left"] + 0.6, low_chain[0]["strap"])
nand = gate_nand(left_of(high_chain, NAND_WIDTH))
stub(nand["link"][0], high_chain[0]["left"] + 0.6, high_chain[0]["strap"])

# Input resistor
class Resistor:
    """One kit rppd PCell laid along x; x0 is the left end of its body and y its centre line."""

    def __init__(self, length, x0, y):
        cell = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": f"{length:g}u", "b": "0"})
        x0, y = snap(x0), snap(y)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R270, db.DVector(x0, y + 0.25))))
        self.left_pad = (x0 - 0.43, x0 - 0.13)
        self.right_pad = (x0 + length + 0.13, x0 + length + 0.43)
        self.span = (x0 - 0.61, x0 + length + 0.61)


def resistor_left_of(x, length, y):
    """A resistor whose implant ends 0.8 um left of x."""
    return Resistor(length, x - 0.8 - 0.61 - length, y)


def strap_to_pad(resistor, pad, strap):
    """Metal1 from a resistor's right end along the channel to a gate pad."""
    rect("metal1", resistor.right_pad[0], strap[0] - 0.05, pad + 0.13, strap[1] + 0.05)


print("core: placing the en_late resistor")
late_y = sum(nor["strap"]) / 2
late_resistor = resistor_left_of(nor["left"], 10, late_y)
strap_to_pad(late_resistor, nor["pads"]["en_late"], nor["strap"])
label("metal1", "en_late", sum(late_resistor.left_pad) / 2, late_y)

# Taps, wells and rails
LEFT = min(late_resistor.span[0], nand["left"]) - 2.5
print("core: drawing taps, wells, rails and top metals")
VSS_LINES = [(LEFT + 0.5, LEFT + 1.5), (STACK_X - 5.0, STACK_X - 4.0)]
ptap(LEFT, STACK_RIGHT["n"], *VSS_RAIL)
rect("metal2", LEFT, VSS_RAIL[0], STACK_RIGHT["n"], VSS_RAIL[1])
ptap(LEFT, VSS_LINES[1][1] + 0.2, *PTAP_C, metal2=False)
for line in VSS_LINES:
    plate(1, 3, line[0], PTAP_C[0] + 0.02, line[1], PTAP_C[1] - 0.02)
    plate(2, 3, line[0], VSS_RAIL[0], line[1], VSS_RAIL[1])
    rect("metal3", line[0], VSS_RAIL[0], line[1], PTAP_C[1] - 0.02)

low_well = (LEFT + 2.0, DRIVER_RIGHT + 1.2)
ntap(low_well[0] + 0.4, low_well[1] - 0.4, *VMID_RAIL)
rect("nwell", low_well[0], ROW_B - 0.4, low_well[1], VMID_RAIL[1] + 0.3)
rect("metal2", LEFT, VMID_RAIL[0], SPINE[1], VMID_RAIL[1])
high_well = (LEFT + 2.0, STACK_RIGHT["p"] + 0.6)
ntap(high_well[0] + 0.4, high_well[1] - 0.4, *VDDH_RAIL)
rect("nwell", high_well[0], ROW_D - 0.4, high_well[1], VDDH_RAIL[1] + 0.3)
rect("metal2", high_well[0] + 0.4, VDDH_RAIL[0], high_well[1] - 0.4, VDDH_RAIL[1])

# Widen the driver rails on Metal2 to Metal5
# New cuts stay clear of the stacks' own via arrays, which overlap these plates.
vss_wide = (VSS_RAIL[0] - 2.0, VSS_RAIL[1])
plate(2, 5, LEFT, vss_wide[0], STACK_RIGHT["n"], vss_wide[1], cuts=False)
vias(2, 5, LEFT, vss_wide[0], STACK_RIGHT["n"], VSS_RAIL[0] - 0.2)
vddh_wide = (VDDH_RAIL[0], VDDH_RAIL[1] + 2.0)
plate(2, 5, high_well[0] + 0.4, vddh_wide[0], STACK_RIGHT["p"], vddh_wide[1], cuts=False)
vias(2, 5, high_well[0] + 0.4, VDDH_RAIL[1] + 0.3, STACK_RIGHT["p"], vddh_wide[1])
plate(2, 5, LEFT + 2.0, VMID_RAIL[0], VSS_LINES[1][0] - 0.4, VMID_RAIL[1])
rect("metal4", VSS_LINES[1][0] - 0.4, VMID_RAIL[0], SPINE[1], VMID_RAIL[1])
plate(3, 4, SPINE[0], vmid_n[0] - 0.05, SPINE[1], vmid_p[1] + 0.05)

# Top metals: VSS and VDDH on TopMetal1, OUT on TopMetal2 straps between the stacks
vss_top = (VSS_RAIL[0] - 1.5, ROW_A + 1.2)
rect("topmetal1", LEFT, vss_top[0], STACK_RIGHT["n"], vss_top[1])
via_grid("topvia1", 0.42, 0.42, STACK_X + 0.5, VSS_RAIL[0] + 0.5, STACK_RIGHT["n"] - 0.5, vss_top[1] - 0.5)
via_grid("topvia1", 0.42, 0.42, LEFT + 0.5, vss_top[0] + 0.45, STACK_X - 0.5, vss_wide[1] - 0.15)
vddh_top = (ROW_D + 3.8, vddh_wide[1])
rect("topmetal1", high_well[0] + 0.4, vddh_top[0], STACK_RIGHT["p"], vddh_top[1])
via_grid("topvia1", 0.42, 0.42, STACK_X + 0.5, vddh_top[0] + 0.5, STACK_RIGHT["p"] - 0.5, VDDH_RAIL[1] - 0.5)
via_grid("topvia1", 0.42, 0.42, high_well[0] + 0.9, vddh_wide[0] + 0.15, STACK_X - 0.5, vddh_top[1] - 0.45)
out_n = (ROW_A + 2.85, ROW_A + 4.85)
out_p = (ROW_D + 0.15, ROW_D + 2.15)
for band_y, right in ((out_n, STACK_RIGHT["n"]), (out_p, STACK_RIGHT["p"])):
    rect("topmetal1", STACK_X, band_y[0], right, band_y[1])
    via_grid("topvia1", 0.42, 0.42, STACK_X + 0.5, band_y[0] + 0.5, right - 0.5, band_y[1] - 0.5)
STRAP_WIDTH = 6.0
straps = []
x = STACK_X + 1.0
while x + STRAP_WIDTH <= STACK_RIGHT["n"] - 0.5:
    straps.append(x)
    rect("topmetal2", x, out_n[0], x + STRAP_WIDTH, out_p[1])
    for band_y in (out_n, out_p):
        via_grid("topvia2", 0.90, 1.06, x + 0.5, band_y[0] + 0.5, x + STRAP_WIDTH - 0.5, band_y[1] - 0.5)
    x += STRAP_WIDTH + 6.0

# Port labels
label("topmetal1", "vss", (STACK_X + STACK_RIGHT["n"]) / 2, sum(vss_top) / 2)
label("topmetal1", "vddh", (STACK_X + STACK_RIGHT["p"]) / 2, sum(vddh_top) / 2)
label("topmetal2", "out", straps[0] + STRAP_WIDTH / 2, (out_n[1] + out_p[0]) / 2)
label("metal3", "vmid", sum(SPINE) / 2, sum(VMID_RAIL) / 2 + 3.0)
label("metal2", "gn", STACK_X + 10.0, sum(gn_strap) / 2)
label("metal2", "gp", STACK_X + 10.0, sum(gp_strap) / 2)

# Write the GDS
output = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
output.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(output))
box = top.dbbox()
print(f"core: {box.width():.1f} x {box.height():.1f} um, written to {output}")
