# ==================================================================================================
# csa_core.py: the drawn core of the charge-sensitive amplifier
# ==================================================================================================
import json
import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEVICES_GDS = os.path.join(ROOT, "build", "gds", "csa_core_devices.gds")
OUT_GDS = os.path.join(ROOT, "build", "gds", "csa_core.gds")

# GDS layers (number, datatype)
ACTIV, POLY, CONT, NWELL, TGO = (1, 0), (5, 0), (6, 0), (31, 0), (44, 0)
M1, M2, M3, M4, M5, TM1 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)
VIA1, VIA2, VIA3, VIA4, TOPVIA1 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)
LABEL = 25

# device cells: name, PCell, parameters (the row taps span the row of 20 slots)
DEVICES = {
    "input_pmos":     ["pmosHV", {"w": "300u",   "l": "0.5u",   "ng": "12"}],
    "sink_unit":      ["nmosHV", {"w": "20u",    "l": "1u",     "ng": "4"}],
    "sink_reference": ["nmosHV", {"w": "5u",     "l": "1u",     "ng": "1"}],
    "sink_dummy":     ["nmosHV", {"w": "10u",    "l": "1u",     "ng": "2"}],
    "feedback_pmos":  ["pmosHV", {"w": "2u",     "l": "10u",    "ng": "1"}],
    "switch_nmos":    ["nmosHV", {"w": "0.6u",   "l": "0.45u",  "ng": "1"}],
    "source_bar":     ["rppd",   {"w": "1u",     "l": "155u",   "b": "0"}],
    "feedback_cap":   ["cmim",   {"w": "18.2u",  "l": "18.2u"}],
    "injection_cap":  ["cmim",   {"w": "8.11u",  "l": "8.11u"}],
    "well_tap":       ["ntap1",  {"w": "1u",     "l": "25u"}],
    "row_tap":        ["ptap1",  {"w": "62.5u",  "l": "1u"}],
    "bottom_tap":     ["ptap1",  {"w": "129u",   "l": "1u"}],
    "switch_tap":     ["ptap1",  {"w": "1u",     "l": "1u"}],
}

# Floorplan, bottom to top: the Rs bars over a substrate tap and the VSS bus, then the M3 row with
# NG3's gate bar and a tap strip above it, the FOLD bus, and M1 in four parts between n-well taps
# under its gate bar (CSAIN) and the VDD bus. Rf, Cf, Cinj and the switches are placed right of M1,
# the switches at the far right. NG3's port is at the far left.

# M3 row: slot pitch, slot contents and heights
SLOT = 6.5

# Cf's side: its top edge stays level with Cinj's strap, and it grows down and to the right
CF_SIDE = 18.2
ROW = ["dummy", "U1", "U2", "U3", "U4", "U5", "U6", "dummy", "ref", "ref", "ref", "ref", "dummy",
       "U7", "U8", "U9", "U10", "U11", "U12", "dummy"]
BAR_Y = 3.0          # bottom of the Rs bodies
ROW_Y = 161.0        # bottom of the M3 row's active area
M1_Y = 170.8         # bottom of M1's active area
M1_PITCH = 13.86     # a part of M1 and its well tap


def grid(value):
    """Snapped to the kit's 5 nm grid."""
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), layer=layer[0], datatype=layer[1]))


def spaced(start, end, size, pitch):
    """Centres of as many cuts of a size at a pitch as fit from start to end, centred."""
    count = max(1, int((end - start - size) / pitch) + 1)
    first = (start + end) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


def cuts(cell, layer, x, y0, y1, size=0.19, pitch=0.48):
    """A column of square cuts centred on x, filling y0..y1."""
    for y in spaced(y0, y1, size, pitch):
        rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cut_row(cell, layer, y, x0, x1, size=0.19, pitch=0.48):
    """A row of square cuts centred on y, filling x0..x1."""
    for x in spaced(x0, x1, size, pitch):
        rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, top, half=0.3):
    """Vias from Metal1 up to the metal named by top (M2..M5), with a pad on each level."""
    metals, vias = [M1, M2, M3, M4, M5], [VIA1, VIA2, VIA3, VIA4]
    for level in range(metals.index(top)):
        rect(cell, metals[level], x - half, y - half, x + half, y + half)
        rect(cell, metals[level + 1], x - half, y - half, x + half, y + half)
        rect(cell, vias[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=layer[0], texttype=LABEL))


def shapes(device, layer):
    """Bounding boxes (x0, y0, x1, y1) of a device cell's shapes on one layer, left to right."""
    boxes = []
    for polygon in device.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.append((x0, y0, x1, y1))
    return sorted(boxes)


def extent(device, layer):
    """The bounding box of a device cell's shapes on one layer."""
    boxes = shapes(device, layer)
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


class Placed:
    """A device cell placed unrotated at (x, y): its strips and gate fingers in top-cell units."""

    def __init__(self, top, device, x, y):
        top.add(gdstk.Reference(device, (grid(x), grid(y))))
        self.x, self.y = x, y
        self.strips = [(x + a, y + b, x + c, y + d) for a, b, c, d in shapes(device, M1)]
        self.fingers = [(x + a, y + b, x + c, y + d) for a, b, c, d in shapes(device, POLY)]
        a, b, c, d = extent(device, ACTIV)
        self.active = (x + a, y + b, x + c, y + d)


def strip_centre(strip):
    return (strip[0] + strip[2]) / 2


def build_devices():
    """Device cells by name, drawn from the kit's PCells in KLayout."""
    os.makedirs(os.path.dirname(DEVICES_GDS), exist_ok=True)
    # klayout must be on the path and PDK_ROOT set
    environment = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    # Cell names carry the block's name, so that they stay apart in the GDS of the level above.
    named = {"csa_core_" + name: device for name, device in DEVICES.items()}
    subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "pcells.py"),
                    "-rd", "devices=" + json.dumps(named), "-rd", "out=" + DEVICES_GDS],
                   check=True, env=environment)
    library = gdstk.read_gds(DEVICES_GDS, unit=1e-6)
    cells = {cell.name.removeprefix("csa_core_"): cell for cell in library.cells}
    missing = sorted(set(DEVICES) - set(cells))
    if missing:
        sys.exit(f"csa_core.py: pcells.py drew no {', '.join(missing)}")
    return cells


def sink_row(top, cells):
    """The M3 row, its Rs bars, the substrate taps and the VSS bus."""
    inset = (SLOT - extent(cells["sink_unit"], ACTIV)[2]) / 2
    dummy_width = extent(cells["sink_dummy"], ACTIV)[2]
    right = SLOT * len(ROW)
    units, dummies, bars = {}, [], {}

    # devices by slot, each dummy as close to its unit as the units are to each other
    for slot, content in enumerate(ROW):
        x = slot * SLOT
        if content.startswith("U"):
            units[content] = Placed(top, cells["sink_unit"], x + inset, ROW_Y)
        elif content == "dummy":
            unit_on_left = slot > 0 and ROW[slot - 1].startswith("U")
            start = x + inset if unit_on_left else x + SLOT - inset - dummy_width
            dummies.append(Placed(top, cells["sink_dummy"], start, ROW_Y))
    ref_slots = [slot for slot, content in enumerate(ROW) if content == "ref"]
    ref_centre = (ref_slots[0] + ref_slots[-1] + 1) / 2 * SLOT
    ref_width = extent(cells["sink_reference"], ACTIV)[2]
    reference = Placed(top, cells["sink_reference"], ref_centre - ref_width / 2, ROW_Y)

    # Rs bars, one in every slot, in the order of the devices
    for slot, content in enumerate(ROW):
        x = slot * SLOT + SLOT / 2 - 0.5
        top.add(gdstk.Reference(cells["source_bar"], (grid(x), BAR_Y)))
        bars.setdefault(content, []).append(x)
    heads = shapes(cells["source_bar"], M1)
    bar_bottom, bar_top = sorted(BAR_Y + (head[1] + head[3]) / 2 for head in heads)

    # One thick-oxide region covers the row, because the devices' own regions would stand too close.
    rect(top, TGO, inset - 0.27, ROW_Y - 0.52, right - inset + 0.27, ROW_Y + 5.52)

    # units: sources down to their bars, drains up to the FOLD bus, gates on the NG3 bar
    for name, unit in units.items():
        source_down(top, unit.strips[0::2], bars[name][0], bar_top)
        for strip in unit.strips[1::2]:
            riser(top, strip_centre(strip), M1_Y - 0.8)
        gate_bar(top, unit.fingers, ROW_Y + 5.18, ROW_Y + 5.58)
    rect(top, M1, units["U1"].active[0], ROW_Y + 5.23, units["U12"].active[2], ROW_Y + 5.53)
    label(top, M1, "NG3", units["U1"].active[0] + 0.5, ROW_Y + 5.38)

    # dummies and their bars, every terminal to the row's tap strip
    tap_y = ROW_Y + 6.3
    for dummy, bar in zip(dummies, bars["dummy"]):
        source_down(top, dummy.strips, bar, bar_top)
        for strip in dummy.strips:
            riser(top, strip_centre(strip), tap_y + 0.75)
            rect(top, VIA1, strip_centre(strip) - 0.095, tap_y + 0.405, strip_centre(strip) + 0.095, tap_y + 0.595)
        for finger in dummy.fingers:
            rect(top, POLY, finger[0], finger[3] - 0.1, finger[2], ROW_Y + 6.2)
        gate_bar(top, dummy.fingers, ROW_Y + 5.7, ROW_Y + 6.2)
        rect(top, M1, dummy.fingers[0][0], ROW_Y + 5.8, dummy.fingers[-1][2], tap_y + 0.1)

    # reference diode on IB_CSA, contacted above the NG3 bar
    finger = reference.fingers[0]
    gate = (finger[0] + finger[2]) / 2
    source, drain = reference.strips
    d, s = strip_centre(drain), strip_centre(source)
    rect(top, POLY, finger[0], finger[3] - 0.1, finger[2], ROW_Y + 7.6)
    rect(top, CONT, gate - 0.08, ROW_Y + 7.22, gate + 0.08, ROW_Y + 7.38)
    riser(top, d, ROW_Y + 7.6)
    rect(top, M1, finger[0] - 0.05, ROW_Y + 7.0, d + 0.2, ROW_Y + 7.6)
    rect(top, VIA1, d - 0.095, ROW_Y + 7.205, d + 0.095, ROW_Y + 7.395)
    rect(top, VIA2, d - 0.095, ROW_Y + 7.205, d + 0.095, ROW_Y + 7.395)
    rect(top, M3, 0.5, ROW_Y + 7.0, d + 0.2, ROW_Y + 7.6)
    label(top, M3, "IB_CSA", 1.0, ROW_Y + 7.3)

    # reference's four bars in series: SR3 on the second, then first, third and fourth to VSS
    first, second, third, fourth = bars["ref"]
    rect(top, M1, s - 0.15, bar_top - 0.15, s + 0.15, ROW_Y + 5.0)
    rect(top, M1, second + 0.02, bar_top - 0.15, s + 0.15, bar_top + 0.15)
    rect(top, M1, first + 0.02, bar_bottom - 0.15, second + 0.98, bar_bottom + 0.15)
    rect(top, M2, first + 0.2, bar_top - 0.15, third + 0.8, bar_top + 0.15)
    for x in (first + 0.5, third + 0.5):
        rect(top, VIA1, x - 0.095, bar_top - 0.095, x + 0.095, bar_top + 0.095)
    rect(top, M1, third + 0.02, bar_bottom - 0.15, fourth + 0.98, bar_bottom + 0.15)
    x = fourth + 0.5
    rect(top, VIA1, x - 0.095, bar_top - 0.095, x + 0.095, bar_top + 0.095)
    rect(top, M2, x - 0.15, bar_top - 0.15, x + 0.15, tap_y + 0.75)
    rect(top, VIA1, x - 0.095, tap_y + 0.405, x + 0.095, tap_y + 0.595)

    # tap strips either side of the reference's gate and under the bars
    top.add(gdstk.Reference(cells["row_tap"], (0.5, tap_y)))
    top.add(gdstk.Reference(cells["row_tap"], (ref_centre + 2.0, tap_y)))
    top.add(gdstk.Reference(cells["bottom_tap"], (0.5, 0.6)))

    # VSS bus under the bars, tied to the tap strip at both ends of the row
    rect(top, M2, 0.5, 0.6, right - 0.5, BAR_Y)
    cut_row(top, VIA1, 1.1, 1.0, right - 1.0, pitch=2.0)
    for name, xs in bars.items():
        if name != "ref":
            for x in xs:
                rect(top, VIA1, x + 0.405, bar_bottom - 0.095, x + 0.595, bar_bottom + 0.095)
    for x in (1.0, right - 1.0):
        rect(top, M2, x - 0.5, 0.6, x + 0.5, tap_y + 0.9)
        cut_row(top, VIA1, tap_y + 0.5, x - 0.3, x + 0.3)
    label(top, M2, "VSS", 1.0, 1.8)
    return right


def source_down(top, strips, bar, bar_top):
    """Source strips extended down to a joining bar, and on to the top of their Rs bar."""
    for strip in strips:
        c = strip_centre(strip)
        rect(top, M1, c - 0.15, ROW_Y - 1.3, c + 0.15, ROW_Y + 5.0)
    rect(top, M1, min(strips[0][0], bar + 0.02), ROW_Y - 1.3, max(strips[-1][2], bar + 0.98), ROW_Y - 0.7)
    rect(top, M1, bar + 0.02, bar_top - 0.15, bar + 0.98, ROW_Y - 0.7)


def riser(top, x, y1):
    """A strip of the row widened for vias, and its Metal2 riser up to y1."""
    rect(top, M1, x - 0.15, ROW_Y, x + 0.15, ROW_Y + 5.0)
    cuts(top, VIA1, x, ROW_Y + 0.1, ROW_Y + 4.9)
    rect(top, M2, x - 0.15, ROW_Y + 0.1, x + 0.15, y1)


def gate_bar(top, fingers, y0, y1):
    """A poly bar across the fingers' top ends, with one contact on each finger."""
    rect(top, POLY, fingers[0][0], y0, fingers[-1][2], y1)
    for finger in fingers:
        c, y = (finger[0] + finger[2]) / 2, (y0 + y1) / 2
        rect(top, CONT, c - 0.08, y - 0.08, c + 0.08, y + 0.08)


def input_pair(top, cells, right_edge):
    """M1 in four parts between well taps, the FOLD bar under it and the VDD bus above."""
    parts = []
    tap_x = [1.0 + k * M1_PITCH for k in range(5)]
    for k in range(5):
        top.add(gdstk.Reference(cells["well_tap"], (grid(tap_x[k]), M1_Y)))
        x = tap_x[k] + 0.5
        cuts(top, VIA1, x, M1_Y + 22.5, M1_Y + 24.7)
        rect(top, M2, x - 0.2, M1_Y + 22.4, x + 0.2, M1_Y + 27.5)
    for k in range(4):
        parts.append(Placed(top, cells["input_pmos"], tap_x[k] + 2.0, M1_Y))
    for part in parts:
        for strip in part.strips[0::2]:
            c = strip_centre(strip)
            rect(top, M1, c - 0.105, M1_Y, c + 0.105, M1_Y + 25.0)
            cuts(top, VIA1, c, M1_Y + 0.1, M1_Y + 24.9)
            rect(top, M2, c - 0.105, M1_Y + 0.1, c + 0.105, M1_Y + 27.5)
        for strip in part.strips[1::2]:
            rect(top, M1, strip[0], M1_Y - 1.6, strip[2], M1_Y + 0.5)
        gate_bar(top, part.fingers, M1_Y + 25.18, M1_Y + 25.58)

    # FOLD bar and bus
    rect(top, M1, parts[0].active[0], M1_Y - 1.6, parts[-1].active[2], M1_Y - 1.0)
    rect(top, M2, parts[0].active[0], M1_Y - 1.8, right_edge - 6.5, M1_Y - 0.8)
    cut_row(top, VIA1, M1_Y - 1.3, parts[0].active[0] + 0.2, parts[-1].active[2] - 0.2, pitch=1.0)
    label(top, M2, "FOLD", parts[0].active[0] + 0.5, M1_Y - 1.3)

    # VDD bus
    rect(top, M2, tap_x[0], M1_Y + 26.0, tap_x[-1] + 1.0, M1_Y + 27.5)
    label(top, M2, "VDD", tap_x[0] + 0.5, M1_Y + 26.75)

    # n-well and thick oxide over M1 and Rf
    well = (tap_x[0] - 0.62, M1_Y - 0.62, tap_x[-1] + 5.18, M1_Y + 25.62)
    rect(top, NWELL, *well)
    rect(top, TGO, *well)
    return parts, tap_x[-1] + 1.0


def feedback_and_injection(top, cells, parts, well_end):
    """Rf, Cf, Cinj and the two switches, right of M1."""
    csain_y = (M1_Y + 25.23, M1_Y + 25.53)

    # Rf, turned so that its source (CSAIN) faces the gate bar
    rf_x, rf_top = well_end + 1.56, M1_Y + 24.18
    top.add(gdstk.Reference(cells["feedback_pmos"], (grid(rf_x), grid(rf_top)), rotation=-math.pi / 2))
    rf_length = extent(cells["feedback_pmos"], ACTIV)[2]
    rf_bottom = rf_top - rf_length
    rect(top, M1, rf_x + 0.07, rf_top - 0.23, rf_x + 1.93, csain_y[1])
    rect(top, M1, rf_x + 0.07, rf_bottom - 1.2, rf_x + 1.93, rf_bottom + 0.23)
    gate_y = (rf_top + rf_bottom) / 2
    rect(top, POLY, rf_x + 2.0, gate_y - 0.3, rf_x + 2.9, gate_y + 0.3)
    rect(top, CONT, rf_x + 2.52, gate_y - 0.08, rf_x + 2.68, gate_y + 0.08)
    stack(top, rf_x + 2.6, gate_y, M2, half=0.25)
    rect(top, M2, rf_x + 2.45, gate_y - 0.25, rf_x + 2.75, M1_Y + 28.2)
    label(top, M2, "VGF", rf_x + 2.6, M1_Y + 27.9)

    # CSAIN gate bar to the via stack up to the caps' top plates
    via_x, via_y = rf_x + 4.8, sum(csain_y) / 2
    rect(top, M1, parts[0].active[0], csain_y[0], via_x, csain_y[1])
    stack(top, via_x, via_y, M5, half=0.5)
    rect(top, TOPVIA1, via_x - 0.21, via_y - 0.21, via_x + 0.21, via_y + 0.21)
    rect(top, TM1, via_x - 0.9, via_y - 0.85, via_x + 0.9, via_y + 0.85)
    label(top, TM1, "CSAIN", via_x, via_y)

    # Cf, top plate CSAIN, bottom plate CSAFB to Rf's drain
    cf_x, cf_y = via_x + 0.2, M1_Y + 23.55 - CF_SIDE
    top.add(gdstk.Reference(cells["feedback_cap"], (grid(cf_x), grid(cf_y))))
    rect(top, TM1, via_x - 0.9, cf_y + CF_SIDE - 1.35, via_x + 2.2, via_y + 0.85)
    feedback_y = rf_bottom - 0.8
    rect(top, M2, rf_x + 0.6, feedback_y - 0.3, rf_x + 3.5, feedback_y + 0.3)
    for x in (rf_x + 1.0, rf_x + 1.5):
        rect(top, VIA1, x - 0.095, feedback_y - 0.095, x + 0.095, feedback_y + 0.095)
    stack(top, rf_x + 3.2, feedback_y, M5)
    rect(top, M5, rf_x + 2.9, feedback_y - 0.3, cf_x, feedback_y + 0.3)
    label(top, M5, "CSAFB", cf_x + 6.0, cf_y + 1.0)

    # Cinj, top plate CSAIN, bottom plate FP to the switches
    ci_x, ci_y = cf_x + CF_SIDE + 3.15, cf_y + CF_SIDE - 7.35
    top.add(gdstk.Reference(cells["injection_cap"], (grid(ci_x), grid(ci_y))))
    rect(top, TM1, cf_x + CF_SIDE - 0.85, ci_y + 4.0, ci_x + 1.0, ci_y + 7.0)
    fp_y = ci_y + 3.5
    rect(top, M5, ci_x + 8.0, fp_y - 0.5, ci_x + 10.5, fp_y + 0.5)
    stack(top, ci_x + 9.9, fp_y, M5, half=0.5)

    # switches, SWQ above SWT, drains joined on FP, gates out to the right edge
    sw_x, right = ci_x + 12.0, SLOT * len(ROW) - 0.5
    swq = Placed(top, cells["switch_nmos"], sw_x, fp_y + 1.0)
    swt = Placed(top, cells["switch_nmos"], sw_x, fp_y - 2.0)
    rect(top, M1, ci_x + 9.4, fp_y - 0.3, sw_x + 0.23, fp_y + 0.3)
    rect(top, M1, sw_x - 0.1, swt.strips[0][1], sw_x + 0.23, swq.strips[0][3])
    for switch, name, outward in ((swq, "GQ", 1), (swt, "GT", -1)):
        finger = switch.fingers[0]
        c = (finger[0] + finger[2]) / 2
        end = finger[3] if outward > 0 else finger[1]
        pad = end + outward * 0.42
        low, high = sorted((end - outward * 0.05, pad + outward * 0.2))
        rect(top, POLY, finger[0], low, finger[2], high)
        rect(top, CONT, c - 0.08, pad - 0.08, c + 0.08, pad + 0.08)
        rect(top, M1, c - 0.15, pad - 0.2, c + 0.15, pad + 0.2)
        rect(top, VIA1, c - 0.095, pad - 0.095, c + 0.095, pad + 0.095)
        rect(top, M2, c - 0.15, pad - 0.2, right, pad + 0.2)
        label(top, M2, name, right - 0.5, pad)

    # switches' body tap between them, on Metal3 down to the row's tap strip
    tap_x = sw_x + 2.2
    top.add(gdstk.Reference(cells["switch_tap"], (grid(tap_x), grid(fp_y - 0.5))))
    stack(top, tap_x + 0.5, fp_y, M3, half=0.25)
    rect(top, M3, tap_x + 0.25, ROW_Y + 6.55, tap_x + 0.75, fp_y + 0.25)
    stack(top, tap_x + 0.5, ROW_Y + 6.8, M3, half=0.25)

    # sources, QREF and TEST_IN to the right edge
    for switch, name in ((swq, "QREF"), (swt, "TEST_IN")):
        source = strip_centre(switch.strips[1])
        rect(top, M1, source - 0.08, switch.y + 0.1, source + 0.9, switch.y + 0.5)
        rect(top, VIA1, source + 0.6, switch.y + 0.205, source + 0.79, switch.y + 0.395)
        rect(top, M2, source + 0.5, switch.y + 0.05, right, switch.y + 0.55)
        label(top, M2, name, right - 0.5, switch.y + 0.3)


def main():
    cells = build_devices()
    top = gdstk.Cell("csa_core")
    right = sink_row(top, cells)
    parts, well_end = input_pair(top, cells, right)
    feedback_and_injection(top, cells, parts, well_end)
    library = gdstk.Library("csa_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(OUT_GDS)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"csa_core.py: wrote {os.path.relpath(OUT_GDS, ROOT)}, {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
