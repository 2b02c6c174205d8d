# ===========================================================================
# draw_core.py  Layout of the ring, restorer stage and loop
# ===========================================================================
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20), "li": (67, 20),
    "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44), "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
PINS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16)}
METALS = ["li", "m1", "m2", "m3", "m4"]

# cut, spacing, enclosure below, enclosure above
CUTS = {
    "mcon": (0.17, 0.19, 0.00, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
}
CUT_BETWEEN = ["mcon", "via1", "via2", "via3"]

SD = 0.29        # source/drain strip: contact 0.17 plus 0.06 to each gate
GRID = 0.005


class Layout:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in
                      list(LAYERS.items()) + [("lbl_" + k, v) for k, v in LABELS.items()]
                      + [("pin_" + k, v) for k, v in PINS.items()]}

    # -----------------------------------------------------------------------
    # Shapes
    # -----------------------------------------------------------------------
    def box(self, layer, x1, y1, x2, y2):
        def snap(value):
            return int(round(value / GRID)) * 5
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))
        return (x1, y1, x2, y2)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """Fills a box with square cuts, centred; returns their bounding box."""
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
        x0, y0 = round(x0 / GRID) * GRID, round(y0 / GRID) * GRID
        for i in range(nx):
            for j in range(ny):
                self.box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
        return (x0, y0, x0 + (nx - 1) * pitch + size, y0 + (ny - 1) * pitch + size)

    def wire(self, layer, points, width):
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            self.box(layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via(self, x, y, low, high, size=0.0):
        """Via stack from metal level low to high, centred on (x, y)."""
        for level in range(METALS.index(low), METALS.index(high)):
            cut, space, below, above = CUTS[CUT_BETWEEN[level]]
            half = max(size, cut) / 2
            self.cuts(CUT_BETWEEN[level], x - half, y - half, x + half, y + half, cut, space)
            for metal, enclosure in ((METALS[level], below), (METALS[level + 1], above)):
                pad = max(half + enclosure, 0.16 if metal != "li" else 0.145)
                if metal == "m3":
                    pad = max(pad, 0.25)
                elif metal == "m4":
                    pad = max(pad, 0.2)
                self.box(metal, x - pad, y - pad, x + pad, y + pad)

    def label(self, metal, text, x1, y1, x2, y2):
        self.box("pin_" + metal, x1, y1, x2, y2)
        for layer in ("pin_" + metal, "lbl_" + metal):
            self.cell.shapes(self.index[layer]).insert(
                db.Text(text, db.Trans(int(round((x1 + x2) / 2 * 1000)), int(round((y1 + y2) / 2 * 1000)))))

    # -----------------------------------------------------------------------
    # Devices
    # -----------------------------------------------------------------------
    def mos(self, x, y, kind, w, l, nf=1, vt="", tied=False, reach=None):
        """Fingers of W/nf standing upright from (x, y), gate bar on top.

        Even strips are sources and leave downwards to a metal-1 bar;
        odd strips are drains and meet a metal-2 bar across the diffusion.
        With tied, every strip goes to the lower bar (a varactor). A reach
        keeps the metal 1 of strips that go to the lower bar within that
        height above y, leaving the rest of the strip on li."""
        wf = w / nf
        width = nf * l + (nf + 1) * SD
        top = y + wf
        self.box("diff", x, y, x + width, top)
        self.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)
        if vt == "lvt":
            self.box("lvtn", x - 0.18, y - 0.18, x + width + 0.18, top + 0.18)

        # gates and their bar
        bar_y = top + 0.15
        gates = [x + SD + i * (l + SD) for i in range(nf)]
        for gate in gates:
            self.box("poly", gate, y - 0.13, gate + l, bar_y + 0.37)
        bar_x1 = min(gates[0], (gates[0] + gates[-1] + l) / 2 - 0.165)
        bar_x2 = max(gates[-1] + l, (gates[0] + gates[-1] + l) / 2 + 0.165)
        self.box("poly", bar_x1, bar_y, bar_x2, bar_y + 0.37)
        contacts = self.cuts("licon", bar_x1 + 0.08, bar_y + 0.1, bar_x2 - 0.08, bar_y + 0.27, 0.17, 0.17)
        self.box("npc", contacts[0] - 0.1, contacts[1] - 0.1, contacts[2] + 0.1, contacts[3] + 0.1)
        self.box("li", contacts[0] - 0.08, contacts[1], contacts[2] + 0.08, contacts[3])
        mcons = self.cuts("mcon", contacts[0], contacts[1], contacts[2], contacts[3], 0.17, 0.19)
        gate_bar = self.box("m1", mcons[0] - 0.06, mcons[1] - 0.06, mcons[2] + 0.06, mcons[3] + 0.06)

        # source and drain strips
        strips = [x + SD / 2 + i * (l + SD) for i in range(nf + 1)]
        low_bar = (y - 0.5, y - 0.24)
        drains = []
        for i, centre in enumerate(strips):
            column = self.cuts("licon", centre - 0.085, y + 0.04, centre + 0.085, top - 0.04, 0.17, 0.17)
            self.box("li", centre - 0.085, column[1] - 0.08, centre + 0.085, column[3] + 0.08)
            mcon_top = min(column[3] + 0.08, top - 0.05)
            if reach is not None and (i % 2 == 0 or tied):
                mcon_top = min(mcon_top, y + reach)
            mcons = self.cuts("mcon", centre - 0.085, column[1] - 0.08, centre + 0.085,
                              mcon_top, 0.17, 0.19)
            if i % 2 == 0 or tied:
                self.box("m1", centre - 0.13, low_bar[0], centre + 0.13, mcons[3] + 0.06)
            else:
                self.box("m1", centre - 0.13, mcons[1] - 0.06, centre + 0.13, mcons[3] + 0.06)
                middle = y + wf / 2
                self.box("m1", centre - 0.13, middle - 0.16, centre + 0.13, middle + 0.16)
                self.cuts("via1", centre - 0.075, middle - 0.075, centre + 0.075, middle + 0.075, 0.15, 0.17)
                drains.append(centre)
        source_bar = self.box("m1", strips[0] - 0.13, low_bar[0], strips[-1 if tied or nf % 2 == 0 else -2] + 0.13, low_bar[1])
        drain_bar = None
        if drains:
            middle = y + wf / 2
            drain_bar = self.box("m2", drains[0] - 0.13, middle - 0.13, drains[-1] + 0.13, middle + 0.13)
        return {"gate": gate_bar, "source": source_bar, "drain": drain_bar,
                "diff": (x, y, x + width, top), "width": width}

    def tap(self, kind, x1, y1, x2, y2):
        """Substrate (p) or well (n) tie, contacted up to metal 1."""
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        if kind == "n":
            self.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)
        column = self.cuts("licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
        self.box("li", column[0] - 0.08, column[1] - 0.08, column[2] + 0.08, column[3] + 0.08)
        mcons = self.cuts("mcon", column[0], column[1], column[2], column[3], 0.17, 0.19)
        return self.box("m1", mcons[0] - 0.06, mcons[1] - 0.06, mcons[2] + 0.06, mcons[3] + 0.06)

    def resistor(self, x, y, length):
        """res_high_po, 0.35 um wide, body from y to y + length.

        The caller covers the array with rpm, psdm and npc. Returns the
        metal-1 boxes of the lower and upper heads."""
        self.box("poly", x, y - 2.08, x + 0.35, y + length + 2.08)
        self.box("polyres", x, y, x + 0.35, y + length)
        heads = []
        for end, sign in ((y, -1), (y + length, 1)):
            slot = (end, end + 2.0 * sign)
            self.box("licon", x + 0.08, slot[0], x + 0.27, slot[1])
            self.box("li", x, end - 0.08 * sign, x + 0.35, end + 2.08 * sign)
            lo, hi = sorted((end + 0.01 * sign, end + 1.99 * sign))
            mcons = self.cuts("mcon", x + 0.09, lo, x + 0.26, hi, 0.17, 0.19)
            heads.append(self.box("m1", x + 0.05, mcons[1] - 0.065, x + 0.30, mcons[3] + 0.065))
        return heads

    def resistor_field(self, x1, y1, x2, y2):
        """Implants over an array of resistors whose poly spans the box."""
        self.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        self.box("psdm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        self.box("npc", x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)

    def mim(self, x, y, w, l):
        """cap_mim_m3_1, bottom plate on metal 3 and top plate on metal 4."""
        self.box("capm", x, y, x + w, y + l)
        bottom = self.box("m3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
        top = self.box("m4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)
        self.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.6)
        return {"bottom": bottom, "top": top}

    def write(self, path):
        box = self.cell.bbox()
        self.cell.shapes(self.index["boundary"]).insert(box)
        self.layout.write(path)


# ===========================================================================
# restorer_stage
# ===========================================================================
def restorer_stage():
    lay = Layout("restorer_stage")

    # feedback string, 4 x 150 um, heads joined alternately top and bottom
    pitch, length = 0.8, 150.0
    heads = [lay.resistor(i * pitch, 2.08, length) for i in range(4)]
    lay.resistor_field(0, 0, 3 * pitch + 0.35, length + 4.16)
    for a, b, end in ((0, 1, 1), (1, 2, 0), (2, 3, 1)):
        lay.box("m1", heads[a][end][0], heads[a][end][1], heads[b][end][2], heads[b][end][3])

    # inverter
    nmos = lay.mos(0.0, -4.0, "n", 0.42, 2.0)
    pmos = lay.mos(5.0, -4.0, "p", 0.42, 1.0, vt="lvt")
    ptap = lay.tap("p", -0.5, -5.6, 3.2, -5.19)
    ntap = lay.tap("n", 7.3, -4.3, 7.71, -3.2)
    lay.box("nwell", 4.75, -4.75, 7.95, -2.9)
    lay.box("m1", nmos["source"][0], ptap[3] - 0.1, nmos["source"][0] + 0.26, nmos["source"][1] + 0.01)
    lay.box("m1", pmos["source"][0], pmos["source"][1], ntap[2], pmos["source"][3])
    lay.box("m1", ntap[0], pmos["source"][1], ntap[2], ntap[3])

    # output: drains to the first head
    out_y = (nmos["drain"][1] + nmos["drain"][3]) / 2
    lay.wire("m2", [(pmos["drain"][2], out_y), (0.175, out_y), (0.175, 1.0)], 0.26)
    lay.via(0.175, 1.0, "m1", "m2")

    # gate: both gates, the last head and the coupling capacitor's top plate
    gate_y = (nmos["gate"][1] + nmos["gate"][3]) / 2
    gate_x = 3 * pitch + 0.175
    lay.wire("m1", [(nmos["gate"][0], gate_y), (pmos["gate"][2], gate_y)], 0.29)
    lay.wire("m1", [(gate_x, gate_y), (gate_x, heads[3][0][1] + 0.1)], 0.25)
    lay.via(gate_x, -1.5, "m1", "m4")
    cap = lay.mim(4.0, 5.0, 10.0, 10.0)
    lay.wire("m4", [(gate_x, -1.5), (9.0, -1.5), (9.0, 6.0)], 0.6)

    # ports
    lay.label("m3", "n1", cap["bottom"][2] - 1.0, 10.0, cap["bottom"][2] - 0.5, 10.5)
    lay.label("m2", "out", 1.0, out_y - 0.13, 1.5, out_y + 0.13)
    lay.label("m1", "vss", ptap[0], ptap[1], ptap[2], ptap[3])
    lay.label("m1", "vdd", ntap[0], ntap[1], ntap[2], ntap[3])
    lay.box("m1", 10.0, -5.6, 10.5, -5.1)
    lay.label("m1", "cm_sense", 10.0, -5.6, 10.5, -5.1)
    return lay

# ===========================================================================
# cm_loop
# ===========================================================================
def cm_loop():
    lay = Layout("cm_loop")

    # -----------------------------------------------------------------------
    # Floorplan and shared channel
    # -----------------------------------------------------------------------
    # Row A runs under the resistor array with one m2 track a net above it.
    # Row B and the sink array stand right of the resistors, above the same
    # channel. The sense nets take the top tracks under the resistor heads,
    # each with a free track on either side.
    order = ["tail", "rep_top", "flip", "load_sens", "load_ref", "rep_mid",
             "bias_p", "drive", "vbp", "vdd", "bot", "vss",
             None, "sum_ref", None, "sum_sense", None, "cm_sense"]
    track_y = {net: 5.0 + 0.6 * i for i, net in enumerate(order) if net}
    channel_top = 5.0 + 0.6 * (len(order) - 1) + 0.15
    reach = {net: [] for net in track_y}
    pitch, length = 0.8, 150.0
    base = channel_top + 0.1
    array_x = 53.6
    row_b = channel_top + 2.0
    vss_bus, vbp_line, vdd_line = array_x - 0.55, array_x + 0.7, array_x + 1.7

    def up_m3(net, x, y, low, track=None):
        track = track_y[net] if track is None else track
        lay.via(x, y, low, "m3")
        lay.wire("m3", [(x, y), (x, track)], 0.3)
        lay.via(x, track, "m2", "m3")
        if net in reach:
            reach[net].append(x)

    def gate_up(device, net, track=None):
        gate = device["gate"]
        up_m3(net, (gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2, "m1", track)

    def drain_up(device, net, x=None, track=None):
        drain = device["drain"]
        middle = (drain[1] + drain[3]) / 2
        if x is None:
            x = device["diff"][2] + 0.7
            # land on a drop of the same net that would sit too close
            for other in reach.get(net, []) if track is None else []:
                if abs(other - x) < 0.8 and other > device["diff"][2] + 0.45:
                    x = other
        lay.box("m2", drain[0] - 0.03, middle - 0.16, x + 0.13, middle + 0.16)
        up_m3(net, x, middle, "m2", track)

    def tie_gate(device):
        # dummy: gate bar to the source strip, which the lower bar holds
        diff, gate = device["diff"], device["gate"]
        lay.box("m1", diff[0] + 0.015, diff[1], diff[0] + 0.275, gate[3])
        lay.box("m1", diff[0] + 0.015, gate[1], gate[0] + 0.05, gate[3])

    def link(net, x, y, track=None):
        # group rail to its track on m4, clear of the m3 drops
        track = track_y[net] if track is None else track
        lay.via(x, y, "m1", "m4")
        lay.wire("m4", [(x, y), (x, track)], 0.4)
        lay.via(x, track, "m2", "m4")
        if net in reach:
            reach[net].append(x)

    # -----------------------------------------------------------------------
    # Device rows
    # -----------------------------------------------------------------------
    # Every source bar sits 0.5..0.24 below its row, so one m1 rail a group
    # joins them over its tap. A group's link to the channel rises from
    # under its first source strip, or 2 um left of a lone device.
    placed = {}

    def group(kind, x, y, devices, well_top=None, gap=1.0, rail=2.3, inside=False, shift=None):
        start = x
        for name, w, l, nf, vt, tied in devices:
            x += (shift or {}).get(name, 0.0)
            placed[name] = lay.mos(x, y, kind, w, l, nf, vt, tied)
            x += placed[name]["width"] + gap
        end = x - gap
        lay.box("m1", start - rail, y - 0.8, end, y - 0.24)
        lay.tap("n" if kind == "p" else "p", start, y - 0.85, end, y - 0.44)
        if well_top is not None:
            lay.box("nwell", start - 0.5, y - 1.03, end + 0.5, y + well_top)
        return (start + SD / 2 if inside else start - 2.0), end

    def plain(name, w, l, nf=1, vt=""):
        return (name, w, l, nf, vt, False)

    # row A: replica under its string, input pair, loads and mirrors, vdd group
    _, x = group("n", 1.3, 0.0, [plain("xrn", 0.5, 0.15, vt="lvt")], rail=1.3)
    link("vss", 0.3, -0.52)
    gate_up(placed["xrn"], "rep_mid")
    drain_up(placed["xrn"], "rep_mid")

    rep_link, x = group("p", x + 3.6, 0.0, [plain("xrp", 1.5, 0.35, vt="lvt")], 3.0)
    link("rep_top", rep_link, -0.52)
    gate_up(placed["xrp"], "rep_mid")
    drain_up(placed["xrp"], "rep_mid")

    # input pair ABBA in its own well on tail, a dummy at each end
    pair = [("dummy_left", 4.0, 0.5, 1, "lvt", True)]
    pair += [("pair_%d" % i, 8.0, 0.5, 2, "lvt", False) for i in range(4)]
    pair += [("dummy_right", 4.0, 0.5, 1, "lvt", True)]
    tail_link, x = group("p", x + 2.4, 0.0, pair, 4.5, rail=0.3, inside=True)
    link("tail", tail_link, -0.52)
    tie_gate(placed["dummy_left"])
    tie_gate(placed["dummy_right"])
    for i, side in enumerate(("sense", "ref", "ref", "sense")):
        island = placed["pair_%d" % i]
        if i != 2:
            gate_up(island, "sum_sense" if side == "sense" else "sum_ref")
        drain_up(island, "load_sens" if side == "sense" else "load_ref")

    # inner islands share one gate drop
    inner = (placed["pair_1"]["gate"], placed["pair_2"]["gate"])
    lay.box("m1", inner[0][0], inner[0][1], inner[1][2], inner[1][3])

    nmos = [("xlds", 1.0, 3.0, 1, "load_sens", "load_sens"), ("xms", 3.0, 3.0, 3, "drive", "load_sens"),
            ("xldr", 1.0, 3.0, 1, "load_ref", "load_ref"), ("xmr", 3.0, 3.0, 3, "flip", "load_ref")]
    n_link, x = group("n", x + 1.8, 0.0, [plain(n, w, l, nf) for n, w, l, nf, _, _ in nmos], rail=0.3, inside=True)
    link("vss", n_link, -0.52)
    for name, _, _, _, drain, gate in nmos:
        gate_up(placed[name], gate)
        drain_up(placed[name], drain)

    pmos = [("xrsrc", 2.0, 4.0, "rep_top", "vbp"), ("xtail", 2.0, 4.0, "tail", "vbp"),
            ("xbp", 2.0, 3.0, "bias_p", "bias_p"), ("xbias", 2.0, 3.0, "drive", "bias_p"),
            ("xflip", 3.0, 3.0, "flip", "flip"), ("xfo", 3.0, 3.0, "drive", "flip")]
    vdd_link, _ = group("p", x + 1.8, 0.0, [plain(n, w, l) for n, w, l, _, _ in pmos], 3.5, rail=0.3, inside=True)
    link("vdd", vdd_link, -0.52)
    for name, _, _, drain, gate in pmos:
        gate_up(placed[name], gate)
        drain_up(placed[name], drain)
    lay.label("m1", "vdd", vdd_link + 1.0, -0.8, vdd_link + 2.0, -0.24)

    # row B: steered sink, output diode, bias and coarse switches
    row_b_devices = [plain("xsteer", 24.0, 1.0, 8), plain("xdrv", 3.0, 1.0), plain("xbn", 3.0, 2.0, 3),
                     plain("xs4", 4.0, 0.15), plain("xs3", 2.0, 0.15), plain("xs2", 1.0, 0.15),
                     plain("xs1", 0.5, 0.15), plain("xs0", 0.42, 0.15)]
    # xdrv moves right to clear a vbp drop of row A below it
    group("n", array_x, row_b, row_b_devices, gap=1.1, rail=0.7, shift={"xdrv": 0.45})
    link("vss", vss_bus, row_b - 0.52)
    lay.label("m1", "vss", array_x + 1.0, row_b - 0.8, array_x + 2.0, row_b - 0.24)

    steer = placed["xsteer"]
    gate_up(steer, "drive")
    drain_box = steer["drain"]
    steer_x, steer_y = steer["diff"][2] + 0.7, (drain_box[1] + drain_box[3]) / 2
    lay.box("m2", drain_box[0] - 0.03, steer_y - 0.16, steer_x + 0.13, steer_y + 0.16)
    lay.via(steer_x, steer_y, "m2", "m3")  # steered sink drain to bot
    lay.wire("m3", [(steer_x, steer_y), (steer_x, track_y["bot"])], 0.3)
    lay.via(steer_x, track_y["bot"], "m2", "m3")
    reach["bot"].append(steer_x)
    gate_up(placed["xdrv"], "drive")
    drain_up(placed["xdrv"], "drive")
    drain_up(placed["xbn"], "bias_p")

    # coarse switches, each drain the foot of its cs spine
    spines = {}
    for bit in range(5):
        switch = placed["xs%d" % bit]
        drain = switch["drain"]
        x, y = switch["diff"][2] + 0.7, (drain[1] + drain[3]) / 2
        lay.box("m2", drain[0] - 0.03, y - 0.16, x + 0.13, y + 0.16)
        lay.via(x, y, "m2", "m3")
        spines["cs%d" % bit] = (x, y)
        lay.label("m1", "coarse%d" % bit, *switch["gate"])

    # -----------------------------------------------------------------------
    # Resistor array
    # -----------------------------------------------------------------------
    # Sense and reference strings alternate, the three sense branches sit
    # side by side in the middle, and a dummy closes each end. Arrows give
    # the direction in which a string's units follow each other.
    strings = [("rb", 12, "bot", "sum_ref", 1), ("km", 8, "rep_mid", "sum_sense", 1),
               ("rp", 6, "vip", "sum_ref", 1), ("ka", 2, "cm_sense", "sum_sense", -1),
               ("sa", 3, "n1", "cm_sense", 1), ("sb", 3, "n2", "cm_sense", 1),
               ("sc", 3, "n3", "cm_sense", 1), ("kd", 6, "vdd", "sum_sense", -1),
               ("rn", 6, "vin", "sum_ref", -1), ("ks", 4, "sum_sense", "vss", 1),
               ("rs", 8, "sum_ref", "vss", 1), ("rg", 3, "ref_gate", "sum_ref", -1)]
    columns = 2 + sum(count for _, count, _, _, _ in strings)
    heads = [lay.resistor(c * pitch, base, length) for c in range(columns)]
    lay.resistor_field(0, base - 2.08, (columns - 1) * pitch + 0.35, base + length + 2.08)

    def head_down(c, net):
        lay.wire("m1", [(c * pitch + 0.175, heads[c][0][1]), (c * pitch + 0.175, track_y[net])], 0.25)
        lay.via(c * pitch + 0.175, track_y[net], "m1", "m2")
        reach[net].append(c * pitch + 0.175)

    top_ends = {}
    column = 1
    for prefix, count, start, end, direction in strings:
        cols = list(range(column, column + count))[::direction]
        side = 1 if prefix in ("sa", "sb", "sc", "rg") else 0
        for k, c in enumerate(cols):
            if k == 0:
                if side:
                    top_ends[start] = c
                elif start in ("vip", "vin"):
                    lay.label("m1", start, *heads[c][0])
                else:
                    head_down(c, start)
            side = 1 - side
            if k + 1 < count:
                a, b = sorted((c, cols[k + 1]))
                lay.box("m1", heads[a][side][0], heads[a][side][1], heads[b][side][2], heads[b][side][3])
        head_down(cols[-1], end)
        column += count

    # dummies: both heads strapped, lower head to vss
    for c in (0, columns - 1):
        lay.box("m1", c * pitch + 0.05, heads[c][0][1], c * pitch + 0.30, heads[c][1][3])
        head_down(c, "vss")

    # ring nodes: pins straight above their branches
    # Every femtofarad on a ring node costs the ring about 1% of its
    # frequency, so the nodes stop at short stubs on the top edge and the
    # level above reaches them there. Tracks run across the array cost 5 fF
    # a node.
    top = base + length + 2.08
    for net in ("n1", "n2", "n3"):
        x = top_ends[net] * pitch + 0.175
        lay.wire("m1", [(x, heads[top_ends[net]][1][3] - 0.1), (x, top + 0.6)], 0.25)
        lay.label("m1", net, x - 0.125, top + 0.2, x + 0.125, top + 0.6)

    # -----------------------------------------------------------------------
    # Reference diode at the top of its string
    # -----------------------------------------------------------------------
    diode_y = top - 4.5
    ref_y, vbp_y = top - 1.0, top - 0.3
    ref_x = top_ends["ref_gate"] * pitch + 0.175
    group("n", array_x + 1.5, diode_y, [plain("xgref", 1.3, 2.0)], rail=2.2)
    lay.via(vss_bus, diode_y - 0.52, "m1", "m3")
    gsrc_link, _ = group("p", array_x + 9.5, diode_y, [plain("xgsrc", 2.0, 2.0)], 3.0)
    gate_up(placed["xgref"], "ref_gate", ref_y)
    drain_up(placed["xgref"], "ref_gate", track=ref_y)
    drain_up(placed["xgsrc"], "ref_gate", track=ref_y)
    gate_up(placed["xgsrc"], "vbp", vbp_y)
    lay.via(ref_x, ref_y, "m1", "m2")
    lay.wire("m2", [(ref_x, ref_y), (placed["xgsrc"]["diff"][2] + 0.7, ref_y)], 0.3)

    # bias and supply down over the sinks' left dummy column
    gsrc_gate = placed["xgsrc"]["gate"]
    lay.wire("m2", [(vbp_line, vbp_y), ((gsrc_gate[0] + gsrc_gate[2]) / 2, vbp_y)], 0.3)
    lay.via(vbp_line, vbp_y, "m2", "m4")
    lay.wire("m4", [(vbp_line, vbp_y), (vbp_line, track_y["vbp"])], 0.4)
    lay.via(vbp_line, track_y["vbp"], "m2", "m4")
    reach["vbp"].append(vbp_line)
    lay.via(gsrc_link, diode_y - 0.52, "m1", "m4")
    lay.wire("m4", [(gsrc_link, diode_y - 0.52), (vdd_line, diode_y - 0.52), (vdd_line, track_y["vdd"])], 0.4)
    lay.via(vdd_line, track_y["vdd"], "m2", "m4")
    reach["vdd"].append(vdd_line)

    # -----------------------------------------------------------------------
    # Sense capacitor over the sum tracks
    # -----------------------------------------------------------------------
    # The capacitor sits on the mirror group's vss link. Only the pair's
    # gate drops reach the tracks under it, and they stay 3 um to the left.
    mim_x, mim_y = n_link - 1.0, track_y["vss"] + 2.0
    lay.mim(mim_x, mim_y, 2.0, 2.0)
    cm_x = mim_x + 3.7
    lay.wire("m4", [(mim_x + 1.0, mim_y + 1.0), (cm_x, mim_y + 1.0), (cm_x, track_y["cm_sense"])], 0.4)
    lay.via(cm_x, track_y["cm_sense"], "m2", "m4")
    reach["cm_sense"].append(cm_x)
    lay.wire("m3", [(n_link, mim_y), (n_link, track_y["vss"])], 0.5)

    # -----------------------------------------------------------------------
    # Sink array
    # -----------------------------------------------------------------------
    # 19 x 9 unit cells in a ring of dummies. xsrd runs down the middle
    # column and every other device is placed in pairs about the centre, so
    # each centroid is the array's. Eight spare cells fill the middle row.
    rows, cols_n = 19, 9
    middle_col, middle_row = cols_n // 2, rows // 2
    grid = {}
    for r in range(middle_row - 3, middle_row + 4):
        grid[(r, middle_col)] = "xsrd"
    for c in range(cols_n):
        grid.setdefault((middle_row, c), "dummy")
    counts = [("xmain", 47), ("xc4", 16), ("xc3", 8), ("xc2", 4), ("xc1", 2), ("xc0", 1)]
    done = {name: 0 for name, _ in counts}
    half = [(r, c) for r in range(rows) for c in range(cols_n)
            if r * cols_n + c < (rows * cols_n) // 2 and (r, c) not in grid]
    for s, slot in enumerate(half):
        name = max(counts, key=lambda item: item[1] * (s + 1) / len(half) - done[item[0]])[0]
        done[name] += 1
        grid[slot] = grid[(rows - 1 - slot[0], cols_n - 1 - slot[1])] = name
    source_of = {"xsrd": "vss", "xmain": "vss", "xc4": "cs4", "xc3": "cs3",
                 "xc2": "cs2", "xc1": "cs1", "xc0": "cs0"}

    cell_pitch, row_pitch = 3.0, 5.75
    lowest = row_b + 16.0
    strap_x = {j: array_x + (j + 1) * cell_pitch + 1.29 for j in (middle_col - 2, middle_col, middle_col + 2)}
    right = array_x + (cols_n + 2) * cell_pitch - 0.42
    spans = {net: [] for net in spines}
    for r in range(-1, rows + 1):
        y = lowest + (r + 1) * row_pitch
        below = y - row_pitch

        # channel: substrate tap as the vss line, then the cs tracks
        lay.box("nsdm", array_x - 0.125, y - 0.125, right + 0.125, y + 1.125)
        lay.tap("p", array_x, below + 1.75, right, below + 2.16)
        lay.box("m1", vss_bus - 0.15, below + 1.81, right, below + 2.10)
        lay.via(vss_bus, below + 1.955, "m1", "m3")
        ends = {}
        drains = []
        gates = []
        for j in range(-1, cols_n + 1):
            name = grid.get((r, j), "dummy") if 0 <= r < rows and 0 <= j < cols_n else "dummy"
            cx = array_x + (j + 1) * cell_pitch
            unit = lay.mos(cx, y, "n", 1.0, 2.0, 1, "", name == "dummy")
            strip = cx + SD / 2
            net = "vss" if name == "dummy" else source_of[name]
            if net == "vss":
                lay.box("m1", strip - 0.13, below + 1.9, strip + 0.13, y - 0.3)
            else:
                track = below + 2.55 + 0.6 * int(net[2])
                lay.box("m1", strip - 0.13, track, strip + 0.13, y - 0.3)
                lay.via(strip, track, "m1", "m2")
                ends.setdefault(net, []).append(strip)
            if name == "dummy":
                tie_gate(unit)
                continue
            gates.append(unit["gate"])
            if name == "xsrd":
                # diode: drain strip up into the gate line
                drain_x = cx + SD * 1.5 + 2.0
                lay.box("m1", drain_x - 0.13, y + 0.5, drain_x + 0.13, unit["gate"][3])
                lay.box("m1", unit["gate"][0], unit["gate"][1], drain_x + 0.13, unit["gate"][3])
                lay.box("m2", drain_x - 0.16, y + 0.34, drain_x + 0.16, y + 0.66)
                drains.append(None)
            else:
                drains.append(unit["drain"])

        # cs tracks from the spine to the row's own cells only
        # They are 0.4 wide so that via pads 0.37 apart leave no notch.
        for net, strips in ends.items():
            track = below + 2.55 + 0.6 * int(net[2])
            spine = spines[net][0]
            lay.wire("m2", [(min(strips + [spine]), track), (max(strips + [spine]), track)], 0.4)
            lay.via(spine, track, "m2", "m3")
            spans[net].append(track)
        if not gates:
            continue
        lay.box("m1", gates[0][0], gates[0][1], gates[-1][2], gates[-1][3])
        lay.via(strap_x[middle_col], (gates[0][1] + gates[0][3]) / 2, "m1", "m3")

        # drain line, split around the xsrd column
        runs, run = [], []
        for drain in drains + [None]:
            if drain is None:
                if run:
                    runs.append(run)
                run = []
            else:
                run.append(drain)
        for run in runs:
            lay.box("m2", run[0][0] - 0.03, y + 0.34, run[-1][2] + 0.03, y + 0.66)
        for j in (middle_col - 2, middle_col + 2):
            lay.via(strap_x[j], y + 0.5, "m2", "m3")

    # cs spines from the switches up to their highest row
    for net, (x, y) in spines.items():
        lay.wire("m3", [(x, y), (x, max(spans[net]))], 0.3)

    # straps down to row B: sink_ref to the bias gate, drains to the bot line
    first, last = lowest + row_pitch, lowest + rows * row_pitch
    jog_y, bot_y = lowest - 6.6, lowest - 5.6
    lay.wire("m3", [(strap_x[middle_col], last + 1.335), (strap_x[middle_col], jog_y)], 0.3)
    lay.via(strap_x[middle_col], jog_y, "m3", "m4")
    bias_gate = placed["xbn"]["gate"]
    gate_x, gate_y = (bias_gate[0] + bias_gate[2]) / 2, (bias_gate[1] + bias_gate[3]) / 2
    lay.wire("m4", [(strap_x[middle_col], jog_y), (gate_x, jog_y), (gate_x, gate_y)], 0.4)
    lay.via(gate_x, gate_y, "m1", "m4")
    lay.label("m3", "sink_ref", strap_x[middle_col] - 0.15, first + 2.0, strap_x[middle_col] + 0.15, first + 2.5)
    for j in (middle_col - 2, middle_col + 2):
        lay.wire("m3", [(strap_x[j], last + 0.5), (strap_x[j], bot_y)], 0.3)
        lay.via(strap_x[j], bot_y, "m3", "m4")
    lay.wire("m4", [(strap_x[middle_col - 2], bot_y), (strap_x[middle_col + 2], bot_y)], 0.4)
    lay.wire("m4", [(strap_x[middle_col - 2], bot_y), (strap_x[middle_col - 2], track_y["bot"])], 0.4)
    lay.via(strap_x[middle_col - 2], track_y["bot"], "m2", "m4")
    reach["bot"].append(strap_x[middle_col - 2])

    # vss bus up the left side of the sinks, from row B to the diode
    lay.wire("m3", [(vss_bus, row_b - 0.52), (vss_bus, diode_y - 0.52)], 0.5)

    # -----------------------------------------------------------------------
    # Tracks and ports
    # -----------------------------------------------------------------------
    # sense tracks narrow, which takes fringe load off them
    for net, y in track_y.items():
        points = reach[net]
        lay.wire("m2", [(min(points), y), (max(points), y)], 0.2 if net.startswith(("sum", "cm")) else 0.3)
    for net in ("bot", "vbp", "cm_sense"):
        x = min(reach[net])
        lay.label("m2", net, x, track_y[net] - 0.15, x + 0.3, track_y[net] + 0.15)
    lay.label("m1", "vss", 1.3, -0.8, 1.8, -0.24)
    return lay


# ===========================================================================
# vco_ring
# ===========================================================================
def vco_ring():
    lay = Layout("vco_ring")
    pitch = 7.8
    tap_x = [k * pitch for k in range(4)]
    y_pmos, y_nmos = 31.8, 36.1
    y_vip, y_vin, y_vdd = -1.3, -2.6, -3.7
    row_end = tap_x[3] + 0.41

    # straps under the varactors
    lay.box("m2", -0.5, y_vdd - 0.3, row_end + 0.5, y_vdd + 0.3)
    lay.box("m2", -0.5, y_vip - 0.5, row_end + 0.5, y_vip + 0.5)
    lay.box("m2", -0.5, y_vin - 0.5, row_end + 0.5, y_vin + 0.5)

    # varactor well and its tap columns
    lay.box("nwell", -0.18, -0.18, row_end + 0.18, 30.18)
    for x in tap_x:
        column = lay.tap("n", x, 0.0, x + 0.41, 30.0)
        lay.box("m1", column[0], y_vdd, column[2], column[1])
        lay.via(x + 0.205, y_vdd, "m1", "m2")

    # stages
    gate_x, drain_x, gate_bars = [], [], []
    for stage in range(3):
        x0 = tap_x[stage] + 0.945

        # varactor halves A B B A, A on vip and B on vin
        # Metal 1 stops 1 um up the strips and leaves them on li, which
        # takes about 2 fF of gate-to-strip coupling off each ring node.
        bars = []
        for offset, strap in ((0.0, y_vip), (1.63, y_vin), (3.46, y_vin), (5.09, y_vip)):
            half = lay.mos(x0 + offset, 0.0, "p", 60, 0.18, 2, tied=True, reach=1.0)
            centre = x0 + offset + 0.615
            lay.wire("m1", [(centre, -0.37), (centre, strap)], 0.3)
            lay.via(centre, strap, "m1", "m2", 0.5)
            bars.append(half["gate"])
        lay.box("psdm", x0 - 0.125, -0.125, x0 + 6.445, 30.125)
        gate_bar = lay.box("m1", bars[0][0], bars[0][1], bars[-1][2], bars[-1][3])
        gate_bars.append(gate_bar)

        # inverter over the middle of the stage, gate column down to the varactor gates
        xg = x0 + 3.16
        pmos = lay.mos(xg + 0.6, y_pmos, "p", 6, 0.35, 2, vt="lvt")
        nmos = lay.mos(xg + 0.8, y_nmos, "n", 2, 0.15, 1, vt="lvt")
        lay.box("m1", xg - 0.13, gate_bar[1], xg + 0.13, nmos["gate"][3])
        lay.box("m1", xg - 0.13, pmos["gate"][1], pmos["gate"][2], pmos["gate"][3])
        lay.box("m1", xg - 0.13, nmos["gate"][1], nmos["gate"][2], nmos["gate"][3])

        # pmos well on top with its tap
        ntap = lay.tap("n", xg + 2.67, y_pmos, xg + 3.08, y_pmos + 3.0)
        lay.box("nwell", xg + 0.42, y_pmos - 0.18, xg + 3.26, y_pmos + 3.18)
        lay.box("m1", pmos["source"][0], pmos["source"][1], ntap[2], pmos["source"][3])
        lay.box("m1", ntap[0], pmos["source"][1], ntap[2], ntap[3])

        # drains, and sources up to the top and bot straps
        # The drain column is 0.32 wide and runs past both vias because the
        # drain bars alone give the vias 0.055 enclosure on every side.
        xd = xg + 1.385
        lay.wire("m2", [(xd, y_pmos + 1.5 - 0.03), (xd, y_nmos + 1.0 + 0.03)], 0.32)
        lay.via(xg + 1.0, y_pmos - 0.37, "m1", "m3")
        lay.via(xg + 0.7, y_nmos - 0.37, "m1", "m3")
        gate_x.append(xg)
        drain_x.append(xd)

    # ring links, n2 and n3 to the next stage, n1 back on metal 3 over the pmos row
    for stage in range(2):
        lay.wire("m2", [(drain_x[stage], y_pmos + 1.5), (gate_x[stage + 1], y_pmos + 1.5)], 0.26)
        lay.via(gate_x[stage + 1], y_pmos + 1.5, "m1", "m2")
    lay.wire("m2", [(drain_x[2], y_pmos + 1.5), (drain_x[2], y_pmos + 0.9)], 0.32)
    lay.via(drain_x[2], y_pmos + 0.9, "m2", "m3")
    lay.wire("m3", [(drain_x[2], y_pmos + 0.9), (gate_x[0], y_pmos + 0.9)], 0.3)
    lay.via(gate_x[0], y_pmos + 0.9, "m1", "m3")

    # substrate tap over the nmos row
    ptap = lay.tap("p", 1.0, y_nmos + 2.75, row_end - 0.8, y_nmos + 3.16)

    # common-mode capacitors beside the row
    ctop = lay.mim(-32.0, 0.0, 30.0, 30.0)
    cbot = lay.mim(row_end + 2.2, 0.0, 30.0, 30.0)
    # top leaves metal 3 for metal 4 over 1.34 um from the capacitor
    lay.box("m3", -0.65, y_pmos - 0.62, gate_x[2] + 1.25, y_pmos - 0.12)
    lay.via(-0.4, y_pmos - 0.37, "m3", "m4")
    lay.wire("m4", [(-0.4, y_pmos - 0.37), (-3.3, y_pmos - 0.37), (-3.3, 29.0)], 0.6)
    bot_x = cbot["top"][0] + 0.8
    lay.box("m3", gate_x[0] + 0.45, y_nmos - 0.62, bot_x + 0.25, y_nmos - 0.12)
    lay.via(bot_x, y_nmos - 0.37, "m3", "m4")
    lay.wire("m4", [(bot_x, y_nmos - 0.37), (bot_x, 29.0)], 0.6)

    # bottom plates to vss through m3 tabs clear of the top-plate straps
    vss_y = (ptap[1] + ptap[3]) / 2
    for tab_x in ((ctop["bottom"][0] + ctop["bottom"][2]) / 2, (cbot["bottom"][0] + cbot["bottom"][2]) / 2):
        lay.box("m3", tab_x - 0.5, 29.9, tab_x + 0.5, vss_y + 0.5)
        lay.via(tab_x, vss_y, "m1", "m3")
    lay.box("m1", ctop["bottom"][0] + 14.7, ptap[1], cbot["bottom"][2] - 14.7, ptap[3])

    # ports
    lay.label("m2", "vdd", -0.5, y_vdd - 0.3, 0.0, y_vdd + 0.3)
    lay.label("m2", "vip", -0.5, y_vip - 0.5, 0.0, y_vip + 0.5)
    lay.label("m2", "vin", -0.5, y_vin - 0.5, 0.0, y_vin + 0.5)
    lay.label("m3", "top", 0.0, y_pmos - 0.62, 0.5, y_pmos - 0.12)
    lay.label("m3", "bot", row_end, y_nmos - 0.62, row_end + 0.5, y_nmos - 0.12)
    lay.label("m1", "vss", ptap[0], ptap[1], ptap[0] + 0.5, ptap[3])
    for stage, bar in enumerate(gate_bars):
        lay.label("m1", "n%d" % (stage + 1), bar[0], bar[1], bar[0] + 0.5, bar[3])
    return lay


# ===========================================================================
# Main
# ===========================================================================
CELLS = {"vco_ring": vco_ring, "restorer_stage": restorer_stage, "cm_loop": cm_loop}

if __name__ == "__main__":
    out_dir = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out_dir, exist_ok=True)
    for name, draw in CELLS.items():
        draw().write(os.path.join(out_dir, name + ".gds"))
