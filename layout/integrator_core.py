# Layout of integrator_core: the I-path first-stage OTA beside the DAC1/DAC2 unit-capacitor array

import math
import os
import sys
import tempfile

import gdstk
import klayout.db as kdb

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126, "tm2": 134, "nwell": 31, "poly": 5, "cont": 6,
          "via1": 19, "via2": 29, "via3": 49, "via4": 66, "topvia1": 125, "topvia2": 133}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# The via above each metal: its size and the pads it needs below and above
VIAS = {"m1": ("via1", 0.19, 0.40, 0.40), "m2": ("via2", 0.19, 0.40, 0.40), "m3": ("via3", 0.19, 0.40, 0.40),
        "m4": ("via4", 0.19, 0.40, 0.40), "m5": ("topvia1", 0.42, 0.62, 1.64), "tm1": ("topvia2", 0.9, 1.9, 2.0)}

kit = kdb.Layout()
top = gdstk.Cell("integrator_core")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer]))


def centred(layer, x, y, width, height=None):
    height = width if height is None else height
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def stack(x, y, low, high):
    """Vias from one metal up to another at one point, with a pad on every metal between."""
    first, last = METALS.index(low), METALS.index(high)
    for index in range(first, last + 1):
        pads = []
        if index < last:
            via, size, pad, _ = VIAS[METALS[index]]
            centred(via, x, y, size)
            pads.append(pad)
        if index > first:
            pads.append(VIAS[METALS[index - 1]][3])
        centred(METALS[index], x, y, max(pads))


def label(layer, text, x, y, size=0.4):
    centred(layer, x, y, size)
    top.add(gdstk.rectangle((snap(x - size / 2), snap(y - size / 2)), (snap(x + size / 2), snap(y + size / 2)),
                            layer=LAYERS[layer], datatype=2))
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[layer], texttype=25))


# Kit devices

def pcell(kind, **params):
    return kit.create_cell(kind, "SG13_dev", {key: str(value) for key, value in params.items()})


def place(cell, x, y, rotation=0):
    """Places a kit cell with its origin at (x, y); gives the transformation for reading its shapes."""
    x, y = snap(x), snap(y)
    top.add(gdstk.Reference(cell.name, (x, y), rotation=rotation * 1.5707963267948966))
    return kdb.DCplxTrans(1, rotation * 90, False, x, y)


def shapes(cell, layer, where=kdb.DCplxTrans()):
    region = kdb.Region(cell.begin_shapes_rec(kit.layer(layer, 0))).merged()
    return sorted((poly.bbox().to_dtype(kit.dbu).transformed(where) for poly in region.each()), key=lambda b: (b.left, b.bottom))


# Wiring in rows
# Each row gets horizontal tracks, one per net and band, reaching a vertical Metal3 trunk of that net in the
# channel between the two device stacks. Pins are Metal1 columns that are stretched to their track. The PMOS
# stack has its tracks on Metal2 and the NMOS stack on Metal4, so tracks from the two sides never meet in the
# channel.

TRACK, PITCH, TRUNK = 0.45, 0.9, 0.5
trunks = {}


def route(pins, tracks, layer):
    for net, band, x, low, high in pins:
        y = tracks[net, band]
        if not low <= y <= high:
            box("m1", x - 0.13, min(low, y - 0.2), x + 0.13, max(high, y + 0.2))
        centred("m1", x, y, 0.26, 0.39)
        centred("via1", x, y, 0.19)
        if layer == "m4":
            stack(x, y, "m2", "m4")
    for (net, band), y in tracks.items():
        xs = [x for name, kind, x, *_ in pins if (name, kind) == (net, band)] + [trunks[net][0]]
        box(layer, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
        centred("via2" if layer == "m2" else "via3", trunks[net][0], y, 0.19)
        trunks[net][1].append(y)


def mos_pins(cell, where, drain, gate, source):
    """S/D stripes alternate from the left, source first. The gate gets a poly bar with contacts above the fingers."""
    stripes = shapes(cell, 8, where)
    pins = [(source if index % 2 == 0 else drain, "sd", stripe.center().x, stripe.bottom, stripe.top)
            for index, stripe in enumerate(stripes)]
    fingers = shapes(cell, 5, where)
    active = shapes(cell, 1, where)[0]
    bottom = active.top + 0.10
    box("poly", fingers[0].left - 0.1, bottom, fingers[-1].right + 0.1, bottom + 0.44)
    for finger in fingers:
        centred("cont", finger.center().x, bottom + 0.26, 0.16)
    box("m1", fingers[0].center().x - 0.13, bottom + 0.13, fingers[-1].center().x + 0.13, bottom + 0.39)
    middle = fingers[len(fingers) // 2].center().x
    return pins + [(gate, "gate", middle, bottom + 0.13, bottom + 0.39)]


def transistors(devices, kind):
    return [(pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng), nets) for w, l, ng, *nets in devices]


def span(devices, kind):
    widths = [shapes(cell, 1)[0].width() for cell, _ in transistors(devices, kind)]
    return math.ceil((sum(widths) + 1.6 * (len(widths) - 1) + 2.0) * 100) / 100


def device_row(left, y, devices, kind, tap_net, band_below=False):
    """One row of transistors on a tap strip, S/D tracks over the fingers or below them. Returns the row's top."""
    cells = transistors(devices, kind)
    actives = [shapes(cell, 1)[0] for cell, _ in cells]
    sd_nets = sorted({net for _, nets in cells for net in (nets[0], nets[2])} | {tap_net})
    gate_nets = sorted({nets[1] for _, nets in cells})

    # Track bands
    tap_top = y + 1.0
    active = tap_top + (1.0 + PITCH * len(sd_nets) if band_below else 1.0)
    first = tap_top + 0.7 if band_below else active + 0.45
    tracks = {(net, "sd"): first + PITCH * index for index, net in enumerate(sd_nets)}
    assert band_below or first + PITCH * (len(sd_nets) - 1) + 0.3 < active + min(a.height() for a in actives)
    gate_first = active + max(a.height() for a in actives) + 1.2
    tracks |= {(net, "gate"): gate_first + PITCH * index for index, net in enumerate(gate_nets)}

    tap = pcell("ptap1" if kind == "nmos" else "ntap1", w=f"{span(devices, kind):.2f}u", l="1u")
    place(tap, left, y)
    pins = [(tap_net, "sd", left + 0.6, y + 0.5, y + 0.5)]
    cursor = left + 2.0
    for (cell, nets), extent in zip(cells, actives):
        pins += mos_pins(cell, place(cell, cursor, active), *nets)
        cursor += extent.width() + 1.6
    route(pins, tracks, "m2" if kind == "pmos" else "m4")
    return gate_first + PITCH * len(gate_nets)


# OTA device rows: (w, l, fingers, drain, gate, source), every size as in spice/ota.spice at stage 1

SWITCHES = [("OUTP", "{0}", "refreshp_out"), ("OUTN", "{0}", "refreshn_out"), ("cmfb", "{0}", "refreshp_in"),
            ("cmfb", "{0}", "refreshn_in"), ("VREF", "{1}", "refreshp_out"), ("VREF", "{1}", "refreshn_out"),
            ("bias_cm", "{1}", "refreshp_in"), ("bias_cm", "{1}", "refreshn_in")]
PMOS_ROWS = [
    ("tail", [(100.8, 0.26, 10, "foldp", "SUMP", "tail"), (100.8, 0.26, 10, "foldn", "SUMN", "tail"),
              (100.8, 0.26, 10, "foldn", "SUMN", "tail"), (100.8, 0.26, 10, "foldp", "SUMP", "tail")], False),
    ("VDD", [(256, 0.5, 32, "tail", "IBIAS", "VDD"), (8, 0.5, 1, "IBIAS", "IBIAS", "VDD"),
             (8, 0.5, 1, "bias_sink", "IBIAS", "VDD"), (8, 0.5, 1, "bias_ncas", "IBIAS", "VDD")], False),
    ("VDD", [(72, 0.5, 8, "OUTP", "bias_pcas", "sourcep"), (72, 0.5, 8, "OUTN", "bias_pcas", "sourcen"),
             (9, 0.5, 1, "bias_pcas", "bias_pcas", "drop_pcas")], False),
    ("VDD", [(96, 0.5, 8, "sourcep", "cmfb", "VDD"), (96, 0.5, 8, "sourcen", "cmfb", "VDD"),
             (12, 0.5, 1, "bias_cm", "bias_cm", "VDD")], False),
    ("VDD", [(1, 0.13, 1, d, g.format("P1B", "P2B"), s) for d, g, s in SWITCHES], True),
]
NMOS_ROWS = [
    [(64.8, 1.5, 12, "foldp", "bias_sink", "VSS"), (64.8, 1.5, 12, "foldn", "bias_sink", "VSS"),
     (5.4, 1.5, 1, "bias_sink", "bias_sink", "VSS"), (5.4, 1.5, 1, "bias_pcas", "bias_sink", "VSS"),
     (5.4, 1.5, 1, "bias_cm", "bias_sink", "VSS")],
    [(64.8, 1.5, 12, "foldn", "bias_sink", "VSS"), (64.8, 1.5, 12, "foldp", "bias_sink", "VSS")],
    [(120, 1.5, 10, "OUTP", "bias_ncas", "foldp"), (120, 1.5, 10, "OUTN", "bias_ncas", "foldn"),
     (15, 1.5, 1, "bias_ncas", "bias_ncas", "drop_ncas")],
    [(1, 0.13, 1, d, g.format("P1", "P2"), s) for d, g, s in SWITCHES],
]
# Trunk order keeps the summing nodes between supplies and away from the outputs
NETS = ["VSS", "SUMP", "SUMN", "VDD", "tail", "foldp", "foldn", "IBIAS", "bias_sink", "bias_ncas", "drop_ncas",
        "bias_pcas", "drop_pcas", "sourcep", "sourcen", "bias_cm", "P1", "P1B", "P2", "P2B", "VREF",
        "refreshp_in", "refreshn_in", "refreshp_out", "refreshn_out", "cmfb", "OUTP", "OUTN"]
PORTS = {"SUMP", "SUMN", "OUTP", "OUTN", "IBIAS", "P1", "P1B", "P2", "P2B", "VREF", "VDD", "VSS"}


def resistor(x, y, length, low_net, high_net):
    """An rppd laid along x; its pads lead up to tracks above the body."""
    cell = pcell("rppd", w="0.5u", l=f"{length}u", b=0)
    where = place(cell, x + length + 0.61, y, rotation=1)
    pads = shapes(cell, 8, where)
    tracks = {(high_net, "sd"): y + 1.8, (low_net, "sd"): y + 1.8 + PITCH}
    route([(low_net, "sd", pads[0].center().x, pads[0].bottom, pads[0].top),
           (high_net, "sd", pads[1].center().x, pads[1].bottom, pads[1].top)], tracks, "m4")
    return y + 1.8 + 2 * PITCH


def capacitor(x, y, top_net, bottom_net):
    """A 7 um MIM whose top plate leaves upward on TopMetal1; both plates drop to Metal1 above the MIM."""
    place(pcell("cmim", w="7u", l="7u"), x, y)
    box("tm1", x + 2.68, y + 6.0, x + 4.32, y + 9.3)
    stack(x + 3.5, y + 8.4, "m1", "tm1")
    stack(x + 0.7, y + 7.3, "m1", "m5")
    return [(top_net, "sd", x + 3.5, y + 8.4, y + 8.4), (bottom_net, "sd", x + 0.7, y + 7.3, y + 7.3)]


# DAC unit array
# Two rows of 14 units in a full ring of dummies. Letters: a DAC1 P side, A DAC1 N side, b DAC2 P side,
# B DAC2 N side. DAC1 and DAC2, and the P and N sides, have equal centroids in x and y.

ARRAY = ["BabABAAaabAbbB",
         "bAaBbBabBAaAaB"]
GROUPS = {"a": ("D1TP", "D1B{}P"), "A": ("D1TN", "D1B{}N"), "b": ("D2TP", "D2B{}P"), "B": ("D2TN", "D2B{}N")}
# Unit pitch and rows in y. The TopMetal1 stubs stop 1.7 um short of the opposite row's plates, and the four
# TopMetal2 rails sit at a 4 um pitch in the middle of the channel.
STEP = 11.8
ROWS_Y = {-1: 0.0, 0: STEP, 1: STEP + 28.1, 2: 2 * STEP + 28.1}
CHANNEL = (ROWS_Y[0] + 10.04, ROWS_Y[1] - 0.04)
RAILS = {net: sum(CHANNEL) / 2 + 4.0 * (index - 1.5) for index, net in enumerate(["D1TP", "D2TP", "D2TN", "D1TN"])}


def check_centroids():
    sums = {}
    for row, text in enumerate(ARRAY):
        for column, letter in enumerate(text):
            for key in (("dac", letter.lower()), ("side", letter.isupper())):
                total = sums.setdefault(key, [0, 0, 0])
                total[0] += column
                total[1] += row
                total[2] += 1
    assert all(total[:2] == [91, 7] for total in sums.values()), sums


def dummy_tie(x, y, side):
    """Both plates of a dummy on Metal5: a TopMetal1 tab reaches a TopVia1 outside the MIM on side (dx, dy)."""
    dx, dy = side

    def outward(layer, start, end, across):
        ends = [5 + (dx or dy) * (5 + start), 5 + (dx or dy) * (5 + end)]
        if dx:
            box(layer, x + ends[0], y + 5 - across / 2, x + ends[1], y + 5 + across / 2)
        else:
            box(layer, x + 5 - across / 2, y + ends[0], x + 5 + across / 2, y + ends[1])

    outward("tm1", -0.5, 2.1, 2.0)
    outward("m5", 0.3, 1.8, 2.0)
    outward("topvia1", 1.2, 1.62, 0.42)


def unit_array(x, y):
    check_centroids()
    unit = pcell("cmim", w="10u", l="10u")
    counts = {}
    for column in range(-1, 15):
        for row in (-1, 0, 1, 2):
            ux, uy = x + column * STEP, y + ROWS_Y[row]
            place(unit, ux, uy)
            if column in (-1, 14) or row in (-1, 2):
                side = (0, -1) if row == -1 else (0, 1) if row == 2 else (-1 if column == -1 else 1, 0)
                dummy_tie(ux, uy, side)
                continue
            letter = ARRAY[1 - row][column]
            rail, port = GROUPS[letter]
            port = port.format(counts.setdefault(letter, 0))
            counts[letter] += 1
            live_unit(ux, uy, row, rail, port, y)

    # Dummy ring on Metal5, tied to VSS at its right side
    ring_x = [x + column * STEP for column in range(-1, 15)]
    for row in (-1, 2):
        for left in ring_x[:-1]:
            box("m5", left + 10.5, y + ROWS_Y[row] + 4, left + STEP - 0.5, y + ROWS_Y[row] + 6)
    for column in (-1, 14):
        for low, high in ((-1, 0), (0, 1), (1, 2)):
            cx = x + column * STEP + 5
            box("m5", cx - 1, y + ROWS_Y[low] + 10.5, cx + 1, y + ROWS_Y[high] - 0.5)
    for rail, offset in RAILS.items():
        box("tm2", x - STEP - 3.0, y + offset - 1, x + 13 * STEP + 9.5, y + offset + 1)
        label("tm2", rail, x - STEP - 2.0, y + offset, 1.0)


def live_unit(ux, uy, row, rail, port, y):
    """Top plate: a TopMetal1 stub into the channel between the two rows and a TopVia2 onto its rail.
    Bottom plate: Via4 in the Metal5 margin and a Metal4 lead straight out through the dummy row."""
    stub_x = ux + (2.0 if row == 0 else 8.0)
    if row == 0:
        box("tm1", stub_x - 1, uy + 9.9, stub_x + 1, y + CHANNEL[1] - 1.7)
    else:
        box("tm1", stub_x - 1, uy + 0.1, stub_x + 1, y + CHANNEL[0] + 1.7)
    centred("topvia2", stub_x, y + RAILS[rail], 0.9)
    edge = uy - 0.3 if row == 0 else uy + 10.3
    for offset in (-0.5, 0, 0.5):
        centred("via4", ux + 5 + offset, edge, 0.19)
    centred("m4", ux + 5, edge, 1.6, 0.4)
    end = y + ROWS_Y[-1] - 3.0 if row == 0 else y + ROWS_Y[2] + 13.0
    box("m4", ux + 4.5, edge, ux + 5.5, end)
    label("m4", port, ux + 5, end + (0.3 if row == 0 else -0.3))


# Floorplan: array on the left, then the PMOS stack, the trunk channel and the NMOS stack

def build(path):
    unit_array(0, 0)
    array_edge = 14 * STEP + 12.1
    vss_y = sum(CHANNEL) / 2

    channel = array_edge + 3.0 + max(span(devices, "pmos") for _, devices, _ in PMOS_ROWS)
    for index, net in enumerate(NETS):
        trunks[net] = (channel + 1.0 + index * 1.0, [])

    # PMOS stack, right-aligned on the channel; the input pair sits in its own well on tail
    y = -3.0
    wells = []
    for tap_net, devices, below in PMOS_ROWS:
        left = channel - span(devices, "pmos")
        bottom, y = y, device_row(left, y, devices, "pmos", tap_net, below)
        if wells and tap_net == wells[-1][0]:
            wells[-1][1:] = [min(wells[-1][1], left), wells[-1][2], y]
        else:
            wells.append([tap_net, left, bottom, y])
        y += 1.0 if tap_net == "VDD" else 3.0
    for _, left, bottom, y_top in wells:
        box("nwell", left - 0.8, bottom - 0.3, channel + 0.8, y_top + 0.3)

    # NMOS stack, resistors and the CMFB capacitors, left-aligned on the channel
    left = channel + len(NETS) + 1.0
    y = -3.0
    for devices in NMOS_ROWS:
        y = device_row(left, y, devices, "nmos", "VSS", devices[0][1] == 0.13) + 1.0
    y = resistor(left + 2.0, y + 1.0, 53, "drop_ncas", "VSS") + 1.0
    y = resistor(left + 2.0, y + 1.0, 32, "drop_pcas", "VDD") + 1.0
    pins = []
    for index, nets in enumerate((("OUTP", "cmfb"), ("OUTN", "cmfb"), ("refreshp_out", "refreshp_in"),
                                  ("refreshn_out", "refreshn_in"))):
        pins += capacitor(left + 2.0 + index * 11.0, y + 1.0, *nets)
    nets = sorted({pin[0] for pin in pins})
    route(pins, {(net, "sd"): y + 11.5 + PITCH * index for index, net in enumerate(nets)}, "m4")

    # Dummy ring to the VSS trunk on Metal4
    stack(14 * STEP + 5.5, vss_y, "m4", "m5")
    box("m4", 14 * STEP + 5.0, vss_y - 0.5, trunks["VSS"][0], vss_y + 0.5)
    stack(trunks["VSS"][0], vss_y, "m3", "m4")
    trunks["VSS"][1].append(vss_y)

    for net, (x, ys) in trunks.items():
        box("m3", x - TRUNK / 2, min(ys) - 0.4, x + TRUNK / 2, max(ys) + 0.4)
        if net in PORTS:
            label("m3", net, x, max(ys) + 0.1, 0.3)

    # Kit cells: written by KLayout under one holder, read back by gdstk
    holder = kit.create_cell("holder")
    for index in range(kit.cells()):
        if index != holder.cell_index():
            holder.insert(kdb.CellInstArray(index, kdb.Trans()))
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    library = gdstk.Library("integrator_core")
    with tempfile.TemporaryDirectory() as folder:
        kit.write(os.path.join(folder, "kit.gds"), options)
        for cell in gdstk.read_gds(os.path.join(folder, "kit.gds")).cells:
            if cell.name != "holder":
                library.add(cell)
    library.add(top)
    library.write_gds(path)


if __name__ == "__main__":
    os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
    build(sys.argv[1])
