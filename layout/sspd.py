#!/usr/bin/env python3
"""Layout of sspd, the sub-sampling phase detector (circuits/sspd.spice), drawn with gdstk.

Usage: python3 layout/sspd.py OUT.gds   (a Python with gdstk and the klayout module; the Makefile
uses build/pyenv, made from $PYTHON_EXE, and writes build/layout/sspd.gds)

The devices are the kit's own: the SG13_dev PCells of the IHP SG13G2 KLayout library (nmos, pmos,
rhigh, cmim, ptap1, ntap1), made once per size through the klayout module and read into gdstk.
This script places them and draws every wire itself on the kit's layers.

Floor plan (x to the right, y up), one routing channel across the whole block:
  - a lower row under the channel on a ptap1 rail (vss) with every nmos, and the sampler's pmos in
    two NWell islands of their own, each with an ntap1; an upper row over the channel in one NWell
    under an ntap1 rail (vdd) with the enable inverter's pmos and the pump's loads. Each row's gate
    strap and contact face the channel;
  - the channel holds one horizontal Metal3 track a net, cut to the span of the pins it joins;
    nets whose spans lie apart share a row;
  - lower-row pins rise to their tracks on Metal2; upper-row pins and the capacitors come down on
    Metal4 (a via stack at the pin); the divider's resistors under the channel rise on Metal2;
  - sources on the rails reach them on Metal1, without the channel (an island's pmos reach its
    ntap1, which rises to vdd on Metal2);
  - the sampler (the pairs MD1/M1 and M2/MD2, the switches, the islands and the sampling-edge
    drivers) is mirrored about the drivers in its middle, p side left and n side right, with its
    capacitors over the channel right above their pins and RBP/RBN between them; its nets take the
    lowest tracks, so their rises are short (notes/sspd-layout-wiring.md). Bias, enable, tail and
    mirrors lie at the left, beside vcm's divider and CDC;
  - the drivers: each serves the switches of both halves (gtp, from GDP/GDN, the main pmos and
    the dummy nmos; gtn, from GEP/GEN, the main nmos and the dummy pmos), so they sit between the
    halves, each half's island closed by one driver's pmos (GDP beside DPP, GEP beside DPN) and
    both drivers' nmos between the islands on a ptap1 piece of their own. The tracks gtp and gtn
    span only the switches and the drivers (from the outer switches of one half to those of the
    other); trk and trkb reach only the drivers' gates and share one short row. The ptap1 pieces
    are joined on Metal1 under the islands. The drivers only push the halves apart: each half's
    devices and capacitors keep their places against each other (the hold nets' tracks are
    shorter, since the dummy pair's gates sit at vcm; notes/sspd-layout-sharp-edges.md).
The p and n halves are mirror images, so their tracks and stacks have the same shapes and nearly
the same lengths (the extraction, each net's total in fF: hp 4.71, hn 5.22, sp 9.26, sn 9.66, gtp
12.71, gtn 13.13; notes/sspd-layout-sharp-edges.md).
Ports are labelled on their metal in the top cell: vdd and vss on the rails, inp and inn on the
coupling capacitors' TopMetal1 plates, the rest on their Metal3 tracks. Every inner net of the
channel carries its schematic name too, so that benches can probe it on the extracted netlist.
"""
import os
import sys

import gdstk

if not os.environ.get("PDK_ROOT"):
    sys.exit("layout/sspd.py: PDK_ROOT is not set (the folder that holds ihp-sg13g2)")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya  # noqa: E402  (the klayout module; loads the kit's PCell library below)
import sg13g2_pycell_lib  # noqa: E402,F401

# Kit layers (layer, datatype): drawing layers and the text layers that name nets
L = {"act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0),
     "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
     "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0)}
TEXT = {"m1": (8, 25), "m3": (30, 25), "tm1": (126, 25)}
W = 0.22      # Metal2-4 line width (min 0.20)
PITCH = 0.5   # Metal3 track pitch (space 0.28, min 0.21)
PAD = 0.29    # via landing: 0.19 cut with 0.05 end-cap enclosure all round
LONG = 0.52   # a lone landing's length, for the least area of Metal2-3 (0.144 um2; Metal1 0.09)

# --- devices: (name, PCell, parameters). Sizes as in circuits/sspd.spice ----------------------------
DEVICES = {
    "n2": ("nmos", dict(w="2u", l="0.13u", ng="1")), "p5": ("pmos", dict(w="5u", l="0.13u", ng="1")),
    "nb": ("nmos", dict(w="6u", l="0.5u", ng="2")), "n1": ("nmos", dict(w="1u", l="0.13u", ng="1")),
    "p1": ("pmos", dict(w="1u", l="0.13u", ng="1")), "nh": ("nmos", dict(w="0.5u", l="0.13u", ng="1")),
    "sw": ("nmos", dict(w="6u", l="0.13u", ng="2")), "pr": ("nmos", dict(w="5u", l="0.13u", ng="2")),
    "ld": ("pmos", dict(w="16u", l="0.26u", ng="4")), "m4": ("nmos", dict(w="4u", l="0.26u", ng="2")),
    "m3": ("nmos", dict(w="4u", l="0.26u", ng="2")),
    "cc": ("cmim", dict(w="4.25u", l="4.25u")), "ch": ("cmim", dict(w="1.15u", l="1.15u")),
    "cd": ("cmim", dict(w="3u", l="3u")), "cdc": ("cmim", dict(w="18u", l="18u")),
    "ctg": ("cmim", dict(w="8u", l="8u")),
    "gp": ("pmos", dict(w="12u", l="0.13u", ng="2")), "gn": ("nmos", dict(w="4u", l="0.13u", ng="1")),
    "r6": ("rhigh", dict(w="0.5u", l="6u", b="0")), "r29": ("rhigh", dict(w="0.5u", l="29u", b="0")),
    "r14": ("rhigh", dict(w="0.5u", l="14u", b="0")),
}


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / 0.005) * 0.005


def kit_cells(path):
    """Make each device once from the kit's PCells, write them to path, and read them into gdstk."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("devices")
    for n, (key, (pcell, params)) in enumerate(DEVICES.items()):
        cell = layout.create_cell(pcell, "SG13_dev", params)
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(n * 40000, 0))))
    layout.write(path)
    found = {c.name: c for c in gdstk.read_gds(path).cells}
    cells = {}
    for n, key in enumerate(DEVICES):
        ref = [r for r in found["devices"].references if abs(r.origin[0] - n * 40.0) < 1e-6][0]
        cells[key] = ref.cell
        ref.cell.name = "sspd_" + key
    return cells


TAPS = {}   # (pcell, width, length) -> the tap cell read once (two islands' ntap1 have one length)


def kit_tap(pcell, width, length, path):
    """One tap strip of the kit (ptap1 or ntap1) of the given length, read into gdstk."""
    key = (pcell, width, round(length * 100))
    if key in TAPS:
        return TAPS[key]
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.create_cell(pcell, "SG13_dev", dict(w=f"{width}u", l=f"{length:.2f}u"))
    layout.write(path)
    cell = [c for c in gdstk.read_gds(path).cells if c.name == pcell][0]
    cell.name = f"sspd_{pcell}_{round(length * 100)}"
    TAPS[key] = cell
    return cell


class Block:
    def __init__(self, cells):
        self.cells, self.top = cells, gdstk.Cell("sspd")
        self.tracks = {}   # net -> list of x where a vertical lands on the track
        self.drops = []    # (net, x, y_from, layer) verticals to draw once tracks have places

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((g(min(x0, x1)), g(min(y0, y1))), (g(max(x0, x1)), g(max(y0, y1))),
                                     layer=L[layer][0], datatype=L[layer][1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (g(x), g(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def stack(self, x, y, lo, hi):
        """Vias from metal lo up to metal hi (1..5) at one point, with a landing pad on each metal."""
        for m in range(lo, hi + 1):
            if m == 1 or lo < m < hi:
                self.rect(f"m{m}", x - PAD / 2, y - LONG / 2, x + PAD / 2, y + LONG / 2)
            else:
                self.square(f"m{m}", x, y, PAD)
            if m < hi:
                self.square(f"v{m}", x, y, 0.19)

    def place(self, key, x, y, mirror=False, rotation=0):
        self.top.add(gdstk.Reference(self.cells[key], (g(x), g(y)), rotation=rotation, x_reflection=mirror))

    def mos(self, key, x, y, nets, gate, up, rail=None):
        """A transistor with its active's channel-side edge at y (up: the channel is above).

        nets: the net of each source/drain stripe from the left ("rail" = to the row's rail on Metal1,
        or to the y given as rail: an island's ntap1 for its pmos).
        gate: the gate's net; a poly strap joins the fingers beyond the active, with a contact at the
        right. Returns the x just past the device's gate contact."""
        cell = self.cells[key]
        w = max(p.bounding_box()[1][1] for p in cell.polygons if (p.layer, p.datatype) == L["act"])
        s = 1 if up else -1
        # up: active from y - w to y (PCell drawn at its origin, active 0..w); down: mirrored
        self.place(key, x, y - w if up else y + w, mirror=not up)
        stripes = sorted({round(p.bounding_box()[0][0] + 0.08, 3) for p in cell.polygons
                          if (p.layer, p.datatype) == L["m1"]})
        fingers = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3))
                          for p in cell.polygons if (p.layer, p.datatype) == L["poly"]})
        assert len(stripes) == len(nets), (key, stripes, nets)
        xg = x + stripes[-1] + 0.55
        # gate: fingers reach y + 0.18 (PCell end cap); strap 0.30 beyond, to the contact at xg
        self.rect("poly", x + fingers[0][0], y + s * 0.18, xg + 0.18, y + s * 0.54)
        self.square("cont", xg, y + s * 0.36, 0.16)
        self.square("m1", xg, y + s * 0.36, 0.31)
        self.pin(gate, xg, y + s * 0.36, up)
        for sx, net in zip(stripes, nets):
            if net == "rail":
                y_rail = self.rail_y(up) if rail is None else rail
                self.rect("m1", x + sx - 0.08, y - s * w, x + sx + 0.08, y_rail)
            else:
                yv = y - s * 0.16
                self.rect("m1", x + sx - 0.105, yv - PAD / 2, x + sx + 0.105, yv + PAD / 2)
                self.pin(net, x + sx, yv, up)
        return xg + 0.6

    def pin(self, net, x, y, up):
        """A Metal1 pin: Metal2 up to the channel from under it, Metal4 down to it from over it."""
        if up:
            self.stack(x, y, 1, 2)
            self.drops.append((net, x, y, "m2"))
        else:
            self.stack(x, y, 1, 4)
            self.drops.append((net, x, y, "m4"))

    def rail_y(self, up):
        return self.vss_y if up else self.vdd_y

    def island(self, x0, x1, y_tap, y_top, path):
        """An NWell island from x0 to x1 (its pmos from x0 + 0.6), up to y_top, with an ntap1 under
        its pmos from y_tap, tied to vdd on Metal2 beside its last gate contact."""
        self.tap("ntap1", x0 + 0.6, y_tap, x1 - x0 - 0.6, path)
        self.stack(x1 - 0.05, y_tap + 0.5, 1, 2)
        self.drops.append(("vdd", x1 - 0.05, y_tap + 0.5, "m2"))
        self.rect("nwell", x0, y_tap - 0.3, x1 + 0.3, y_top)

    def tap(self, pcell, x, y, length, path):
        """A tap strip along x from x, its lower edge at y (the PCell is drawn along y: turned)."""
        width = 0.78 if pcell == "ptap1" else 1.0     # ntap1 1 um wide for nBuLay's rule NBL.a
        cell = kit_tap(pcell, width, length, path)
        self.top.add(gdstk.Reference(cell, (g(x), g(y + width)), rotation=-1.5707963267948966))
        self.rect("m1", x, y, x + length, y + width)   # the rail: the strip's own Metal1 is inset
        return width

    def cap(self, key, x, y, top, bottom, up):
        """A cmim with its Metal5 plate's channel-side edge at y; x is its left edge.

        up: the channel is above. The top plate leaves on a 1.64 um TopMetal1 strap to a TopVia1 on a
        Metal5 island beyond the plate; both plates then come to the channel on Metal4."""
        cell = self.cells[key]
        (x0, y0), (x1, y1) = cell.bounding_box()   # the Metal5 plate
        size = x1 - x0
        s = 1 if up else -1
        ox, oy = x - x0, (y - y1) if up else (y - y0)
        self.place(key, ox, oy)
        mid = x + size / 2
        if top:
            # strap from the plate's TopMetal1 across the Metal5 edge to an island 0.4 um beyond it
            tm = [p for p in cell.polygons if (p.layer, p.datatype) == L["tm1"]][0].bounding_box()
            ty = oy + (tm[1][1] if up else tm[0][1])
            # the strap starts at the plate's edge and lies within its span where it can
            xi = max(ox + tm[1][0] - 0.82, ox + (tm[0][0] + tm[1][0]) / 2)
            isl = y + s * 0.4 + s * 0.52
            # a plate narrower than TopMetal1's least width (1.64 um) is covered whole by the strap
            far = oy + (tm[0][1] if up else tm[1][1])
            self.rect("tm1", xi - 0.82, ty if tm[1][0] - tm[0][0] >= 1.64 else far, xi + 0.82, isl + s * 0.82)
            self.rect("m5", xi - 0.31, isl - s * 0.31, xi + 0.31, isl + s * 0.31 + s * 0.5)
            self.square("tv1", xi, isl, 0.42)
            yv = isl + s * 0.6
            self.square("v4", xi, yv, 0.19)
            self.square("m4", xi, yv, PAD)
            self.drops.append((top, xi, yv, "m4"))
        if bottom:
            xb = x + 0.5
            yb = y - s * 0.3
            self.square("v4", xb, yb, 0.19)
            self.square("m4", xb, yb, PAD)
            self.drops.append((bottom, xb, yb, "m4"))
        return x + size

    def res(self, key, x, y, near, far, up, plate=None):
        """A vertical rhigh whose near head (the channel side) has its contact row at y; x is the
        poly's left edge. The far head's wire runs back beside the body, 0.95 um to the right.

        plate: (x, y) inside a capacitor's Metal5 plate of the near head's net, near its edge; the
        near head then joins that plate on Metal5 instead of coming down to the channel."""
        cell = self.cells[key]
        heads = sorted((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == L["m1"]),
                       key=lambda b: b[0][1])
        body = heads[1][0][1] - heads[0][1][1]
        lo, hi = [(b[0][1] + b[1][1]) / 2 for b in heads]
        oy = y - hi if up else y - lo
        self.place(key, x, oy)
        yn, yf = (oy + hi, oy + lo) if up else (oy + lo, oy + hi)
        layer = "m2" if up else "m4"
        top_metal = 2 if up else 4
        if plate:
            self.stack(x + 0.25, yn, 1, 5)
            self.rect("m5", min(x + 0.25 - PAD / 2, plate[0]), plate[1],
                      max(x + 0.25 + PAD / 2, plate[0]), yn + PAD / 2)
        else:
            self.stack(x + 0.25, yn, 1, top_metal)
            self.drops.append((near, x + 0.25, yn, layer))
        self.stack(x + 0.25, yf, 1, 2)
        self.rect("m2", x + 0.25 - PAD / 2, yf - PAD / 2, x + 1.2 + PAD / 2, yf + PAD / 2)
        self.stack(x + 1.2, yf, 2, top_metal)
        self.drops.append((far, x + 1.2, yf, layer))
        assert body > 0
        return x + 2.2

    def channel(self, order, y0):
        """Place the tracks bottom to top from y0, and draw every vertical and every track.

        An entry of order is a net, a tuple of nets that share one row (their spans apart), or
        None for an empty row."""
        ys = {}
        for k, entry in enumerate(order):
            for net in (entry if isinstance(entry, tuple) else (entry,)):
                if net:
                    ys[net] = y0 + k * PITCH
        spans = {}
        for net, x, y, layer in self.drops:
            yt = ys[net]
            self.rect(layer, x - W / 2, y - PAD / 2 if y < yt else y + PAD / 2,
                      x + W / 2, yt + PAD / 2 if y < yt else yt - PAD / 2)
            self.square("v2" if layer == "m2" else "v3", x, yt, 0.19)
            self.square(layer, x, yt, PAD)
            spans.setdefault(net, []).append(x)
        for net, xs in spans.items():
            x0, x1 = min(xs) - PAD / 2, max(xs) + PAD / 2
            if x1 - x0 < 0.66:   # least area of a short track
                x0, x1 = (x0 + x1) / 2 - 0.33, (x0 + x1) / 2 + 0.33
            self.rect("m3", x0, ys[net] - W / 2, x1, ys[net] + W / 2)
        for entry in order:
            if isinstance(entry, tuple):
                (a0, a1), (b0, b1) = [(min(spans[n]), max(spans[n])) for n in entry]
                assert a1 + 0.6 < b0 or b1 + 0.6 < a0, f"{entry} overlap on one row"
        return ys, spans


def build(out):
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    b = Block(kit_cells(out + ".devices.gds"))
    # rows: the lower row's active tops at yn (channel above), the upper row's bottoms at yp
    b.vss_y = 0.0                  # the ptap1 rail, 0.78 um, from y = -0.78 to 0
    yn = b.vss_y + 0.6 + 6.0       # the sampler's pmos (5 um), 0.6 um and an ntap1 over the rail
    # Tracks, bottom to top. The sampler's nets lie lowest, next to the lower row that holds the
    # whole sampler, so their rises are short. Its p and n halves lie apart in x, so each pair
    # (hp, hn), (sp, sn), (dp, dn) shares one row, with empty rows between them; vdd runs between
    # the held nets and the tank-driven ones (sp, sn, dp, dn) as a shield against the tank's
    # feed-through while holding. The switches' gate nets come next: gtp and gtn switch in
    # opposite senses, so the row of trk and trkb (which reach only the drivers in the middle,
    # trk the left pair, trkb the right) lies between them, and an empty row keeps gtn off cs
    # (side by side they coupled 4.1 fF, and gtn to cs 4.7 fF). vss, which the capacitors and the
    # rails reach, lies last.
    order = [("hp", "hn"), None, "vdd", None, ("sp", "sn"), None, ("dp", "dn"), "gtp", ("trk", "trkb"),
             "gtn", None, "cs", "csd", "d1", "d2", "pls", "plsb", "tail", "vctl", "d3", "vcm", "tg",
             "enb", "en", "ib", "vss"]
    y_ch = yn + 1.2                # first track
    yp = y_ch + (len(order) - 1) * PITCH + 1.3
    b.vdd_y = yp + 4.0 + 0.9       # the ntap1 rail's lower edge (upper row: 4 um loads)
    # lower row, left to right: bias and enable, tail, sink mirror, steering, pairs, the sampler's
    # nmos, then the sampler's pmos in two NWell islands with the drivers between them
    x = 8.0
    x = b.mos("nb", x, yn, ["rail", "ib", "rail"], "ib", True)    # NB
    x = b.mos("n1", x, yn, ["ib", "tg"], "en", True)              # NE
    x = b.mos("nh", x, yn, ["enb", "rail"], "en", True)           # IE2
    x = b.mos("nh", x, yn, ["tg", "rail"], "enb", True)           # NOFF
    x_nt = x
    for _ in range(6):                                             # NT, m = 6
        x = b.mos("nb", x, yn, ["rail", "tail", "rail"], "tg", True)
    nt_more = 2 * (x - x_nt) / 6   # what the last two tail devices added to the row (m 4 before)
    x = b.mos("m4", x, yn, ["rail", "d3", "rail"], "d3", True)    # N1
    x = b.mos("m3", x, yn, ["rail", "vctl", "rail"], "d3", True)  # N2
    x = b.mos("sw", x, yn, ["csd", "tail", "csd"], "plsb", True)  # SD
    x = b.mos("sw", x, yn, ["cs", "tail", "cs"], "pls", True)     # SM
    # the sampler, mirrored about the drivers in its middle: p side left, n side right. Each half
    # is drawn as before (its nmos, then its pmos in an NWell island); between the halves the
    # drivers' pmos close the islands (GDP right of DPP, GEP left of DPN) and their nmos lie
    # between the islands on a ptap1 piece of their own. gtp (GDP/GDN) drives TPP, TPN, DNP, DNN,
    # gtn (GEP/GEN) TNP, TNN, DPP, DPN: each track spans the switches of both halves.
    x = b.mos("pr", x, yn, ["csd", "vdd", "csd"], "vcm", True)    # MD1
    x = b.mos("pr", x, yn, ["cs", "d1", "cs"], "hp", True)        # M1
    x = b.mos("n2", x, yn, ["hp", "sp"], "gtn", True)             # TNP
    x = b.mos("n2", x, yn, ["sp", "dp"], "gtp", True)             # DNP
    rail_end = x - 0.3
    # the islands' ntap1 under their pmos: the drivers' 6 um fingers are the tallest
    y_it = yn - 6.0 - 0.6 - 1.0
    xi0 = x + 1.0                  # an NWell island: 0.31 um from N+ active, 0.24 from the ptap
    x = xi0 + 0.6
    x = b.mos("p5", x, yn, ["hp", "sp"], "gtp", True)             # TPP
    x = b.mos("p5", x, yn, ["sp", "dp"], "gtn", True)             # DPP
    x_p = x - 0.3                  # the p side's capacitors are placed from here
    x = b.mos("gp", x, yn, ["rail", "gtp", "rail"], "trk", True, rail=y_it + 1.0)   # GDP
    b.island(xi0, x, y_it, yn + 0.6, out + ".ntap_island_p.gds")
    x = x + 1.0
    x_mid0 = x
    x = b.mos("gn", x, yn, ["gtp", "rail"], "trk", True)          # GDN
    x = b.mos("gn", x, yn, ["rail", "gtn"], "trkb", True)         # GEN
    # the drivers' nmos on a ptap1 piece, 0.5 um from either island
    b.tap("ptap1", x_mid0 - 0.2, b.vss_y - 0.78, x - x_mid0 + 0.7, out + ".ptap_middle.gds")
    x_mid = (x_mid0 - 0.2 + x + 0.5) / 2   # the piece's middle
    xi0 = x + 1.0
    x = xi0 + 0.6
    x = b.mos("gp", x, yn, ["rail", "gtn", "rail"], "trkb", True, rail=y_it + 1.0)  # GEP
    x_n = x - 0.3                  # the n side's capacitors are placed from here
    x = b.mos("p5", x, yn, ["dn", "sn"], "gtn", True)             # DPN
    x = b.mos("p5", x, yn, ["sn", "hn"], "gtp", True)             # TPN
    xi1 = x
    b.island(xi0, xi1, y_it, yn + 0.6, out + ".ntap_island_n.gds")
    x = xi1 + 1.0
    x_right0 = x
    x = b.mos("n2", x, yn, ["dn", "sn"], "gtp", True)             # DNN
    x = b.mos("n2", x, yn, ["sn", "hn"], "gtn", True)             # TNN
    x = b.mos("pr", x, yn, ["cs", "d2", "cs"], "hn", True)        # M2
    x = b.mos("pr", x, yn, ["csd", "vdd", "csd"], "vcm", True)    # MD2
    # a ptap1 piece under the n side ties its bodies; Metal2 to vss at its right end
    b.tap("ptap1", x_right0 - 0.2, b.vss_y - 0.78, x - x_right0 + 0.6, out + ".ptap_right.gds")
    b.stack(x + 0.1, b.vss_y - 0.39, 1, 2)
    b.drops.append(("vss", x + 0.1, b.vss_y - 0.39, "m2"))
    # the three ptap1 pieces (the rail, the drivers', the n side's) are joined on Metal1 under the
    # islands, 0.3 um below their ntap1, so that the drivers' nmos reach vss without the channel
    y_s = y_it - 0.7
    b.rect("m1", rail_end - 0.4, y_s, x_right0 + 0.2, y_s + 0.4)
    for xv in (rail_end - 0.4, x_mid - 0.2, x_right0 - 0.2):
        b.rect("m1", xv, y_s, xv + 0.4, b.vss_y - 0.78 + 0.2)
    # upper row (pmos in one NWell under the vdd rail): enable inverter and the pump's loads; the
    # loads keep their place over the mirror and the pair, which the two more tail devices moved
    x = 14.0
    row_p0 = x
    x = b.mos("p1", x, yp, ["enb", "rail"], "en", False)          # IE1
    x += nt_more
    x = b.mos("ld", x, yp, ["rail", "d3", "rail", "d3", "rail"], "d2", False)      # P4
    x = b.mos("ld", x, yp, ["rail", "d2", "rail", "d2", "rail"], "d2", False)      # P2
    x = b.mos("ld", x, yp, ["rail", "d1", "rail", "d1", "rail"], "d1", False)      # P1
    x = b.mos("ld", x, yp, ["rail", "vctl", "rail", "vctl", "rail"], "d1", False)  # P3
    row_p1 = x
    # rails: ptap1 under the lower row (up to the first island), ntap1 over the upper row
    b.tap("ptap1", 1.0, b.vss_y - 0.78, rail_end - 1.0, out + ".ptap.gds")
    b.label("m1", "vss", 2.0, b.vss_y - 0.39)
    b.tap("ntap1", row_p0 - 2.0, b.vdd_y, row_p1 - row_p0 + 2.5, out + ".ntap.gds")
    b.label("m1", "vdd", row_p0 - 1.5, b.vdd_y + 0.5)
    b.rect("nwell", row_p0 - 2.6, yp - 0.9, row_p1 + 1.1, b.vdd_y + 1.3)
    # rails to their tracks: vss on Metal2 from the ptap rail, vdd on Metal4 from the ntap rail
    b.stack(4.0, b.vss_y - 0.39, 1, 2)
    b.drops.append(("vss", 4.0, b.vss_y - 0.39, "m2"))
    b.stack(row_p0 - 1.0, b.vdd_y + 0.5, 1, 4)
    b.drops.append(("vdd", row_p0 - 1.0, b.vdd_y + 0.5, "m4"))
    # the divider's resistors under the channel at the left
    b.res("r29", -5.0, y_ch - 1.0, "vcm", "vss", True)             # RD2
    b.res("r6", -2.8, y_ch - 1.0, "vcm", "vdd", True)              # RD1 (near head vcm)
    # the sampler's capacitors over the channel, just above the sampler's tracks (their plates
    # lie over the upper tracks, Metal5 over Metal3), so that their drops are short; each half's
    # outward from its own side of the drivers (x_p, x_n), in mirror order, so that they stand over
    # their pins; RBP and RBN between them, upright from over the last track, the drivers' width
    # apart. The plates' lower edge lies 1.9 um over the trk/trkb row (the drivers' gates reach it
    # only between RBP and RBN)
    yc = y_ch + order.index(("trk", "trkb")) * PITCH + 1.9
    y_top = y_ch + (len(order) - 1) * PITCH + 0.8     # the resistors' heads clear the tracks
    plate = {k: b.cells[k].bounding_box()[1][0] - b.cells[k].bounding_box()[0][0] for k in ("cd", "ch", "cc")}
    xc = x_p - 2.2 - 0.4 - plate["cc"] - 0.8 - plate["ch"] - 0.8 - plate["cd"]
    xc = b.cap("cd", xc, yc, "dp", "vss", False) + 0.8             # CDP
    xc = b.cap("ch", xc, yc, "hp", "vss", False) + 0.8             # CHP
    ccp = xc
    xc = b.cap("cc", xc, yc, None, "sp", False) + 0.4              # CCP (top plate inp)
    # RBP and RBN reach sp and sn through the coupling capacitors' Metal5 plates beside them
    b.res("r14", xc, y_top, "sp", "vcm", False, plate=(xc - 1.0, yc + plate["cc"] - 0.6))     # RBP
    xc = b.res("r14", x_n, y_top, "sn", "vcm", False,
               plate=(x_n + 2.4 + 0.6, yc + plate["cc"] - 0.6)) + 0.2                        # RBN
    ccn = xc
    xc = b.cap("cc", xc, yc, None, "sn", False) + 0.8              # CCN (top plate inn)
    xc = b.cap("ch", xc, yc, "hn", "vss", False) + 0.8             # CHN
    xc = b.cap("cd", xc, yc, "dn", "vss", False) + 0.8             # CDN
    b.label("tm1", "inp", ccp + plate["cc"] / 2, yc + plate["cc"] / 2)   # the plates' middles
    b.label("tm1", "inn", ccn + plate["cc"] / 2, yc + plate["cc"] / 2)
    # CTG over the channel at the far left, CDC under it, left of the divider
    b.cap("ctg", 1.0, yp, "tg", "vss", False)
    b.cap("cdc", -25.0, y_ch - 1.0, "vcm", "vss", True)
    ys, spans = b.channel(order, y_ch)
    if os.environ.get("SSPD_SPANS"):
        for net in ys:
            print(f"{net:5s} y {ys[net]:6.2f}  x {min(spans[net]):6.2f} .. {max(spans[net]):6.2f}  {len(spans[net])} drops")
    # every net of the channel is labelled on its track: the ports, and the inner nets so that the
    # extracted netlist keeps the schematic's names (benches probe hp, hn, sp, sn, vcm)
    for net in ys:
        if net not in ("vdd", "vss"):
            b.label("m3", net, min(spans[net]), ys[net])
    lib = gdstk.Library("sspd", unit=1e-6, precision=1e-9)
    lib.add(b.top, *b.top.dependencies(True))
    for cell in lib.cells:   # the PCells' own GDS properties (KLayout's context) are not needed
        for shape in cell.polygons + cell.references + cell.labels + cell.paths:
            shape.properties = []
    lib.write_gds(out)
    (x0, y0), (x1, y1) = b.top.bounding_box()
    print(f"wrote {out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sspd.gds")
