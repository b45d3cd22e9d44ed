"""The drawn cells of okadualband, from the kit's PCells (library SG13_dev), at explicit places.

    $PYTHON_EXE layout/core.py [CELL ...]     writes build/gds/CELL.gds (default: every cell below)

One function a cell. Places are in um, the device's own origin at the place given. Wiring is
drawn per net as rectangles on a range of metals; the vias between two metals of one net are
filled in on a fixed grid wherever both metals of that net overlap (`Net.draw`), so a net's
shapes may overlap freely and the via arrays never clash.
"""
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the PCell library SG13_dev)

# SG13G2 metals bottom up (GDS layer numbers), and the via above each: (layer, size, space,
# enclosure). Space 0.29 is the in-array rule (V1.b1 .. V4.b1); enclosure 0.06 clears the
# 0.05 endcap rule on every side; TopVia1 needs 0.42 of TopMetal1 around it (TV1.d).
METALS = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126}
ORDER = list(METALS)
VIAS = {"M1": (19, 0.19, 0.29, 0.06), "M2": (29, 0.19, 0.29, 0.06), "M3": (49, 0.19, 0.29, 0.06),
        "M4": (66, 0.19, 0.29, 0.06), "M5": (125, 0.42, 0.42, 0.42)}
PIN, TEXT = 2, 25  # datatypes of a metal's pin shape and of its label


class Net:
    """The drawn wiring of one net: {metal: Region}, in database units."""

    def __init__(self, top, name):
        self.top, self.name, self.metal = top, name, {m: pya.Region() for m in ORDER}

    def box(self, lo, hi, x1, y1, x2, y2):
        """One rectangle on every metal from lo to hi."""
        for m in ORDER[ORDER.index(lo):ORDER.index(hi) + 1]:
            self.metal[m].insert(pya.DBox(x1, y1, x2, y2).to_itype(self.top.layout().dbu))
        return self

    def region(self, lo, hi, region):
        for m in ORDER[ORDER.index(lo):ORDER.index(hi) + 1]:
            self.metal[m] += region
        return self

    def draw(self):
        ly, dbu = self.top.layout(), self.top.layout().dbu
        for lower, upper in zip(ORDER, ORDER[1:]):
            self.metal[lower].merge()
            both = self.metal[lower] & self.metal[upper]
            layer, size, space, enc = VIAS[lower]
            fits = both.sized(-round(enc / dbu))  # a via lies wholly inside this
            pitch, s = round((size + space) / dbu), round(size / dbu)
            cuts = pya.Region()
            box = fits.bbox()
            if not box.empty():
                for x in range(box.left // pitch * pitch, box.right + 1, pitch):
                    for y in range(box.bottom // pitch * pitch, box.top + 1, pitch):
                        cuts.insert(pya.Box(x, y, x + s, y + s))
                self.top.shapes(ly.layer(layer, 0)).insert(cuts.inside(fits))
        for m in ORDER:
            self.top.shapes(ly.layer(METALS[m], 0)).insert(self.metal[m].merged())

    def port(self, metal, x, y, w=1.0):
        """The port's label (and a pin shape) on metal in the top cell, at a point on the net's metal."""
        ly = self.top.layout()
        self.top.shapes(ly.layer(METALS[metal], PIN)).insert(pya.DBox(x - w / 2, y - w / 2, x + w / 2, y + w / 2))
        self.top.shapes(ly.layer(METALS[metal], TEXT)).insert(pya.DText(self.name, x, y))


def place(top, name, params, x, y, turn=pya.DTrans.R0):
    """One kit PCell at (x, y); returns its terminals' boxes (pin shapes) in the top's coordinates."""
    ly = top.layout()
    cell = ly.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(pya.DTrans(turn, pya.DVector(x, y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    pins = {metal: [p.bbox().to_dtype(ly.dbu).transformed(trans) for p in
                    pya.Region(cell.shapes(ly.layer(METALS[metal], PIN))).merged().each()]
            for metal in ("M1", "M2")}
    pins["cell"], pins["trans"] = cell, trans
    return pins


def npn(top, nx, x, y, flip=False):
    """An npn13G2 with nx emitters; flip mirrors it about its x axis (collector below).
    Returns the boxes of its collector and base strips (Metal1) and its emitter bar (Metal2)."""
    pins = place(top, "npn13G2", {"Nx": nx}, x, y, pya.DTrans.M0 if flip else pya.DTrans.R0)
    # Metal1 pins: the collector strip (0.44 um high) and the base strip (0.24 um); Metal2: the emitter bar
    b, c = sorted(pins["M1"], key=lambda s: s.height())
    return {"c": c, "b": b, "e": pins["M2"][0]}


def ring(top, pins):
    """The metal-1 guard ring of a placed rfcmim (its substrate tie), as a Region in the top."""
    ly = top.layout()
    r = pya.Region(pins["cell"].begin_shapes_rec(ly.layer(METALS["M1"], 0))).merged()
    return r.transformed(pins["trans"].to_itrans(ly.dbu))


def esd_half(ly):
    """One half of the input protection (cells/esd_half.spice): two npn13G2 base-collector diodes
    (Nx = 8 each, emitter tied to base) and two 20 x 20 um RF MIM units from VDDL to GND."""
    top = ly.create_cell("esd_half")
    gnd, n, vddl = Net(top, "GND"), Net(top, "N"), Net(top, "VDDL")

    # The two diodes side by side in one row, 20.5 um apart (their pSD outlines 0.85 um apart).
    # The lower diode XDL is mirrored so that its collector (N) faces down, as does the upper
    # diode's base/emitter (N): the node N is one short wide strap under both. Their other
    # terminals face up: XDL's base/emitter to the ground bus, XDU's collector to VDDL.
    # yd puts the row's top (XDU's VDDL stack, up to yd + 3.96) 0.64 um under the ground bus.
    yd = -10.2
    dl = npn(top, 8, 3.35, yd, flip=True)    # XDL: collector N (down), base+emitter GND (up)
    du = npn(top, 8, 23.85, yd)              # XDU: collector VDDL (up), base+emitter N (down)

    # N: XDL's collector strip and XDU's base strip grown down to y = yd - 3 on Metal1, and one
    # Metal2 strap under both diodes (35 x 1.5 um; the 5.7 um between the diodes is the whole
    # N path). The Metal2 over XDU's base strip meets its emitter bar, which ties the emitter to
    # the base; under XDL it starts below the collector strip, 0.7 um from XDL's grounded
    # emitter bar (at 0.25 um, the first cut, N had 1.7 fF more to GND, signoff extract).
    low = yd - 3.0
    n.box("M1", "M1", dl["c"].left, low, dl["c"].right, dl["c"].top)
    n.box("M1", "M1", du["b"].left, low, du["b"].right, du["b"].top)
    n.box("M2", "M2", du["e"].left, low, du["e"].right, du["e"].bottom + 0.1)
    n.box("M2", "M2", dl["c"].left, low, du["b"].right, dl["c"].bottom)

    # The two MIM units (cap_rfcmim 20 x 20 um) above the diode row, turned left (R90) so that
    # their top-plate feeds (PLUS, TopMetal1) face down toward XDU and their bottom-plate feeds
    # (MINUS, Metal5) face up; each guard ring (the substrate tie) spans x -25.6 .. 5.6 and
    # y -5.6 .. 25.6 about the unit's origin, the two rings 0.8 um apart.
    c1 = place(top, "rfcmim", {"w": "20u", "l": "20u"}, 25.6, 0, pya.DTrans.R90)
    c2 = place(top, "rfcmim", {"w": "20u", "l": "20u"}, 57.6, 0, pya.DTrans.R90)

    # GND, solid: each guard ring carries Metal1 to Metal5 all round (its Metal5 meets the
    # MINUS feed across the ring's gap), and a Metal1-Metal5 bus over the rings' lower sides
    # joins both rings to XDL's base/emitter, which rises on Metal1+Metal2 (14.8 um wide) to it.
    for c in (c1, c2):
        gnd.region("M1", "M5", ring(top, c))
    gnd.box("M1", "M5", 0.0, -5.6, 63.2, -3.6)
    gnd.box("M1", "M1", dl["b"].left, dl["b"].bottom, dl["b"].right, -3.6)
    gnd.box("M2", "M2", dl["e"].left, dl["e"].top - 0.1, dl["e"].right, -3.6)

    # VDDL: XDU's collector strip grown up 2.5 um on Metal1; above the strip (0.7 um clear of
    # XDU's emitter bar, N: 1.6 fF less N-to-VDDL than at 0.25 um) a Metal2-to-TopMetal1 stack
    # 14.8 um wide with one row of 16 TopVia1, and TopMetal1 rising from it to a bar that joins
    # both PLUS feeds (y -5.6 .. -3.6, over the ground bus: VDDL-to-GND capacitance only).
    top_c = du["c"].top + 2.5
    vddl.box("M1", "M1", du["c"].left, du["c"].bottom, du["c"].right, top_c)
    vddl.box("M2", "TM1", du["c"].left, du["c"].top, du["c"].right, top_c)
    vddl.box("TM1", "TM1", du["c"].left, du["c"].top, du["c"].right, -3.6)
    vddl.box("TM1", "TM1", 14.1, -5.6, 49.0, -3.6)

    for net in (gnd, n, vddl):
        net.draw()
    # Ports, on metal in the top cell: N on the strap under the diodes, VDDL on the TopMetal1
    # bar, GND on the ground bus at the left.
    n.port("M2", (dl["c"].left + du["b"].right) / 2, low + 0.75)
    vddl.port("TM1", 31.5, -4.6, 1.6)
    gnd.port("M1", 1.0, -4.6)
    return top


# ---- stage two (cells/stage2.spice) and its helpers ----------------------------------------------

# The directions a cap_rfcmim's top-plate feed (PLUS, TopMetal1) may face; its bottom-plate feed
# (MINUS, Metal5) faces the other way.
FEED = {"left": pya.DTrans.R0, "down": pya.DTrans.R90, "right": pya.DTrans.R180, "up": pya.DTrans.R270}
BAND = 2.0  # a cap_rfcmim's guard ring (Activ and Metal1): the outer 2 um of its outline


def snap(v):
    """v on the kit's 5 nm drawing grid."""
    return round(v / 0.005) * 0.005


def pins_on(top, p, metal):
    """The pin boxes of a placed PCell (from place) on metal, in the top's coordinates."""
    ly = top.layout()
    return [s.bbox().to_dtype(ly.dbu).transformed(p["trans"]) for s in
            pya.Region(p["cell"].begin_shapes_rec(ly.layer(METALS[metal], PIN))).merged().each()]


def mim(top, w, x, y, feed, ax=0.0, ay=0.0):
    """A square cap_rfcmim of side w (um), its PLUS feed facing feed. (x, y) is the point of its
    ring's outline at the fractions ax, ay of the outline's width and height (0, 0 the lower left
    corner; 0.5, 1 the middle of the top edge). Returns the two feeds' pin boxes, the ring (Region)
    and the ring's outline (DBox)."""
    ly, params = top.layout(), {"w": f"{w}u", "l": f"{w}u"}
    cell = ly.create_cell("rfcmim", "SG13_dev", params)
    box = pya.Region(cell.begin_shapes_rec(ly.layer(METALS["M1"], 0))).bbox().to_dtype(ly.dbu)
    box = box.transformed(pya.DTrans(FEED[feed]))
    x0, y0 = snap(x - ax * box.width() - box.left), snap(y - ay * box.height() - box.bottom)
    p = place(top, "rfcmim", params, x0, y0, FEED[feed])
    return {"plus": pins_on(top, p, "TM1")[0], "minus": pins_on(top, p, "M5")[0],
            "ring": ring(top, p), "box": box.moved(x0, y0)}


def res(top, w, l, x, y, across=False):
    """An rppd of width w and length l (um), its body's lower right corner at (x, y) when across
    (the body runs left from there), else its lower left corner (the body runs up). Returns its
    two contact strips (Metal1): (lower, upper), or (left, right) when across. The length is
    drawn on the 5 nm grid (1.284 um as 1.285): LVS compares sizes within 1 %."""
    p = place(top, "rppd", {"w": f"{snap(w):.3f}u", "l": f"{snap(l):.3f}u"}, snap(x), snap(y),
              pya.DTrans.R90 if across else pya.DTrans.R0)
    a, b = p["M1"]
    return tuple(sorted((a, b), key=lambda s: s.center().x if across else s.center().y))


def grid(top, net, gnd, w, x0, y0, cols, rows):
    """cols x rows cap_rfcmim units of side w, their rings 0.8 um apart, the array's lower left
    corner at (x0, y0). Every PLUS feed faces down onto its own lower ring band; TopMetal1 over
    those bands and over the side bands of every column joins them into net. Every MINUS feed
    (up) is stacked down to its ring, and the rings join gnd. Returns the array's outline."""
    units = [mim(top, w, x0, y0, "down")]
    pitch = units[0]["box"].width() + 0.8
    units += [mim(top, w, x0 + c * pitch, y0 + r * pitch, "down")
              for r in range(rows) for c in range(cols) if (r, c) != (0, 0)]
    outline = pya.DBox(x0, y0, x0 + cols * pitch - 0.8, y0 + rows * pitch - 0.8)
    for u in units:
        b, m = u["box"], u["minus"]
        net.box("TM1", "TM1", b.left, b.bottom, b.right, b.bottom + BAND)
        gnd.region("M1", "M1", u["ring"])
        gnd.box("M1", "M5", m.left, m.bottom, m.right, m.top)
    for c in range(cols + 1):  # the outer side bands, and the bars over both bands of each gap
        xl = x0 + c * pitch - 0.8 - BAND if c else x0
        xr = x0 + c * pitch + BAND if c < cols else outline.right
        net.box("TM1", "TM1", max(xl, x0), y0, min(xr, outline.right), outline.top)
    return outline


def stack(net, box, lo="M1", hi="TM1"):
    """A via stack on net over box, from metal lo to hi."""
    net.box(lo, hi, box.left, box.bottom, box.right, box.top)


def ground_plane(top, gnd, others, margin=1.0):
    """GND on Metal1 over the whole cell but its devices, the insides of the MIM rings and the
    others' lower metals: clear of every other net's Metal1 by 0.8 um and of its Metal2-Metal4 by
    1 um, so no low-level signal wiring has the plane under it (Metal5 and TopMetal1 may)."""
    ly, dbu = top.layout(), top.layout().dbu
    um = lambda v: round(v / dbu)  # noqa: E731
    plane = pya.Region(top.bbox().enlarged(um(margin), um(margin)))
    keep = pya.Region()
    for inst in top.each_inst():
        box, name = inst.bbox(), inst.cell.basic_name()
        if name == "npn13G2":
            keep.insert(box.enlarged(um(0.6), um(0.6)))
        elif name == "rppd":
            keep.insert(box.enlarged(um(0.5), um(0.5)))
        elif name == "rfcmim":
            keep.insert(box.enlarged(um(-BAND), um(-BAND)))
    for net in others:
        keep += net.metal["M1"].sized(um(0.8))
        for m in ("M2", "M3", "M4"):
            keep += net.metal[m].sized(um(1.0))
    plane -= keep
    # 2 x 2 um holes on a 16 um grid: no solid Metal1 wider than 30 um (the slit rule Slt.c)
    box, holes = plane.bbox(), pya.Region()
    for x in range(box.left, box.right, um(16)):
        for y in range(box.bottom, box.top, um(16)):
            holes.insert(pya.Box(x + um(7), y + um(7), x + um(9), y + um(9)))
    devices = pya.Region([inst.bbox() for inst in top.each_inst()])
    plane -= holes.not_interacting(devices.sized(um(1.0))).inside(plane.sized(um(-1.0)))
    plane = plane.sized(um(-0.5)).sized(um(0.5))  # no slivers under 1 um
    gnd.region("M1", "M1", plane)


# ---- stage two, re-drawn compact and low in RF wiring capacitance: its own helpers ---------------

# Via cuts of stage two, a centred array in each overlap of two metals of a net: (layer, size,
# space, enclosure by the lower metal, by the upper). Via1-4 keep 0.06 um of metal round them (the
# 0.05 endcap rule on every side), TopVia1 0.12 um of Metal5 (TV1.c 0.10) and 0.42 of TopMetal1.
S2_VIAS = {"M1": (19, 0.19, 0.29, 0.06, 0.06), "M2": (29, 0.19, 0.29, 0.06, 0.06),
           "M3": (49, 0.19, 0.29, 0.06, 0.06), "M4": (66, 0.19, 0.29, 0.06, 0.06),
           "M5": (125, 0.42, 0.42, 0.12, 0.42)}
S2_PAD = {"M1": 0.8, "M2": 0.8, "M3": 0.8, "M4": 0.8, "M5": 0.8, "TM1": 1.64}  # a via stack's pads


class S2Net(Net):
    """A net of stage two: its boxes on the 5 nm grid, its vias a centred array inside each overlap
    of two of its metals (so a 0.44 um device strip takes one row of Via1)."""

    def box(self, lo, hi, x1, y1, x2, y2):
        return super().box(lo, hi, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))

    def pad(self, lo, hi, x, y, small=False):
        """A via stack from metal lo to hi centred at (x, y): each metal its pad of S2_PAD (0.6 um
        on Metal1-Metal4 if small: one cut a level, for signal stacks that carry no current)."""
        for m in ORDER[ORDER.index(lo):ORDER.index(hi) + 1]:
            h = (0.6 if small and m in ("M1", "M2", "M3", "M4") else S2_PAD[m]) / 2
            self.box(m, m, x - h, y - h, x + h, y + h)
        return self

    def draw(self):
        ly = self.top.layout()
        um = lambda v: round(v / ly.dbu)  # noqa: E731
        g = um(0.005)
        for m in ORDER:
            self.metal[m].merge()
        for lower, upper in zip(ORDER, ORDER[1:]):
            layer, size, space, e_lo, e_up = S2_VIAS[lower]
            fits = (self.metal[lower].sized(-um(e_lo)) & self.metal[upper].sized(-um(e_up))).merged()
            s, p = um(size), um(size + space)
            cuts = pya.Region()
            for poly in fits.each():
                b = poly.bbox()
                if b.width() < s or b.height() < s:
                    continue
                nx, ny = (b.width() - s) // p + 1, (b.height() - s) // p + 1
                x0 = b.left + (b.width() - s - (nx - 1) * p) // 2 // g * g
                y0 = b.bottom + (b.height() - s - (ny - 1) * p) // 2 // g * g
                for i in range(nx):
                    for j in range(ny):
                        cuts.insert(pya.Box(x0 + i * p, y0 + j * p, x0 + i * p + s, y0 + j * p + s))
            self.top.shapes(ly.layer(layer, 0)).insert(cuts.inside(fits))
        for m in ORDER:
            self.top.shapes(ly.layer(METALS[m], 0)).insert(self.metal[m])


def s2_array(top, net, gnd, w, x0, y0, cols, rows, spine, feed="down"):
    """cols x rows cap_rfcmim units of side w, their rings 0.8 um apart, the array's lower left
    corner at (x0, y0). Every PLUS feed faces feed ("down" or "up") onto its own ring band; one
    TopMetal1 bar over those bands in each row, and a spine over the side bands of the column on
    the spine side ("left" or "right"), join them into net; the bands on the other side stay free
    of TopMetal1. Each MINUS feed is stacked down to its ring, and the rings join gnd. Returns the
    outline."""
    first = mim(top, w, x0, y0, feed)
    pitch = first["box"].width() + 0.8
    units = [first] + [mim(top, w, x0 + c * pitch, y0 + r * pitch, feed)
                       for r in range(rows) for c in range(cols) if (r, c) != (0, 0)]
    out = pya.DBox(x0, y0, x0 + cols * pitch - 0.8, y0 + rows * pitch - 0.8)
    for u in units:
        m = u["minus"]
        gnd.region("M1", "M1", u["ring"])
        gnd.box("M1", "M5", m.left, m.bottom, m.right, m.top)
    up = pitch - 0.8 - BAND if feed == "up" else 0.0
    for r in range(rows):
        net.box("TM1", "TM1", out.left, y0 + r * pitch + up, out.right, y0 + r * pitch + up + BAND)
    xs = out.left if spine == "left" else out.right - BAND
    net.box("TM1", "TM1", xs, out.bottom + up, xs + BAND, out.bottom + (rows - 1) * pitch + up + BAND)
    return out


def s2_plane(top, gnd, rf, others, lanes=(), clear=3.0):
    """GND on Metal1 over the cell but its devices, the insides of the MIM rings and the other
    nets: clear of every RF net's wiring (any metal, seen from above) by clear um and of the other
    nets' Metal1 by 0.8 um (bias and supply lines may run over it); 2 x 2 um holes on a 16 um grid
    where it is wider than 30 um (Slt.c), each at least 1 um from a device and inside the plane.
    Only the pieces that touch GND's own Metal1 (the MIM rings, the grounded contacts) are kept;
    lanes (DBoxes) are kept free for RF leads that come in from outside."""
    ly = top.layout()
    um = lambda v: round(v / ly.dbu)  # noqa: E731
    plane = pya.Region(top.bbox())
    keep = pya.Region()
    for inst in top.each_inst():
        box, name = inst.bbox(), inst.cell.basic_name()
        if name == "npn13G2":
            keep.insert(box.enlarged(um(0.6), um(0.6)))
        elif name == "rppd":
            keep.insert(box.enlarged(um(0.5), um(0.5)))
        elif name == "rfcmim":
            keep.insert(box.enlarged(um(-BAND), um(-BAND)))
    for net in rf:
        for m in ORDER:
            keep += net.metal[m].sized(um(clear))
    for net in others:
        keep += net.metal["M1"].sized(um(0.8))
    for lane in lanes:
        keep.insert(lane.to_itype(ly.dbu))
    plane -= keep
    plane = plane.sized(um(-0.5)).sized(um(0.5))
    box, holes = plane.bbox(), pya.Region()
    for x in range(box.left, box.right, um(16)):
        for y in range(box.bottom, box.top, um(16)):
            holes.insert(pya.Box(x + um(7), y + um(7), x + um(9), y + um(9)))
    devices = pya.Region([inst.bbox() for inst in top.each_inst()])
    plane -= holes.not_interacting(devices.sized(um(1.0))).inside(plane.sized(um(-1.0)))
    plane = plane.sized(um(-0.5)).sized(um(0.5))
    gnd.region("M1", "M1", plane.interacting(gnd.metal["M1"]))


def stage2(ly):
    """Stage two of the LNA (cells/stage2.spice), drawn for the least RF wiring capacitance.

    The core is two rows in the middle: the four common-emitter npn13G2 in a tight row (their
    outer rings shared), the common-base pair right above them (MID a 5 um hop on Metal2), the
    load R_L drawn as two parallel halves right above the CB pair (each CB's collector current
    straight up into its half; LVS merges them), C_O above that and OUT at the top edge. Under the
    row C_C, its top plate fed up through the middle into one Metal1 strap along the four bases,
    and under C_C the equaliser (C_EQ, R_EQ) and IN at the bottom. Each emitter runs down on Metal2
    to its R_E units, which return into C_C's ring; the outer two C_E sit at the row's ends, the
    inner two below them, each fed on one metal. Around the core: the base feed (left) and the
    bleeder (right) in the channels beside C_C, the CB base bypass at both ends of the CB pair,
    the VCCA units at the top right with the LD and VCCA ports side by side on the top edge, R_D
    and one bulk unit under them, the CB base bias beside them, three more bulk units along the
    bottom edge (a notch under C_EQ free for IN's lead). The Metal1 ground plane fills the cell but
    keeps 3 um clear of all RF wiring."""
    # Every device size (cells/stage2.spice), name -> PCell parameters in um; "n" is the number of
    # parallel units. Every place below is computed from this table, so the values that the re-tune
    # moves (C_E, C_EQ, C_C and C_O side, R_EQ and R_L length) may change: the drawing is drc and
    # lvs clean with all six at 0.7 x their values here, and with C_E alone at 5.5, 6.0, 7.0, 8.0,
    # 9.0 and 10.0 um (each against a schematic with the same values; design notes, stage-two
    # layout, the re-drawing, items 16 and 17). With all six at 1.4 x, or C_O alone at 1.4 x, not.
    SIZE = {
        "XREQ": {"w": 2.0, "l": 24.44},            # R_EQ 2.3 kohm
        "XCEQ": {"w": 4.905},                      # C_EQ ~46 fF
        "XCC": {"w": 35.35},                       # C_C 0.6 pF
        "XRB": {"w": 0.5, "l": 15.48, "n": 3},     # RB_U 8 kohm
        "XQ": {"Nx": 3},                           # CE, four instances
        "XRE": {"w": 1.0, "l": 0.765, "n": 3},     # RE_U 267 ohm, per CE
        "XCE": {"w": 7.46},                       # C_E ~55 fF per CE
        "XQC": {"Nx": 8},                          # CB, two instances
        "XQD": {"Nx": 1},                          # the CB base's diode
        "XR1": {"w": 1.0, "l": 41.0},              # 10.5 kohm
        "XR2": {"w": 1.0, "l": 30.27},             # 7.8 kohm
        "XR3": {"w": 1.0, "l": 78.04},             # 20 kohm
        "XCX": {"w": 10.0, "n": 8},                # CB base bypass units
        "XRBL": {"w": 1.0, "l": 38.89},            # 10 kohm bleeder
        "XRL": {"w": 10.0, "l": 3.13},              # R_L 100 ohm, drawn as two halves of w / 2
        "XCO": {"w": 26.72},                       # C_O 0.6 pF
        "XCV": {"w": 20.0, "n": 4},                # VCCA RF decoupling units
        "XRD": {"w": 20.0, "l": 0.63},             # 11.7 ohm damping
        "XCD": {"w": 40.0, "n": 4},                # bulk units
    }
    return _stage2(ly, SIZE)


def _stage2(ly, S):
    """Stage two drawn from the size table S (stage2's SIZE, or a grown copy of it)."""
    top = ly.create_cell("stage2")
    N = {name: S2Net(top, name) for name in
         ("IN", "NEQ", "B2", "VB2", "MID", "XCB", "Y", "C2", "LD", "OUT", "VCCA", "VD", "GND",
          "EI1", "EI2", "EI3", "EI4")}
    gnd, b2, mid, xcb, c2, ld, vcca = (N[n] for n in ("GND", "B2", "MID", "XCB", "C2", "LD", "VCCA"))

    def outline(name, params):  # a kit cell's outline (its pSD), placed at the origin
        return ly.create_cell(name, "SG13_dev", params).dbbox()

    RING = 0.9  # an npn13G2's outer pSD ring (0.9 um, the Activ ring 0.2 inside it): neighbours share it

    # ---- the CE row at y = 0: four npn13G2, collectors up, bases down, their rings shared
    nq = S["XQ"]["Nx"]
    bq = outline("npn13G2", {"Nx": nq})
    pce = snap(bq.width() - RING)
    xs = [snap((k - 1.5) * pce) for k in range(4)]                 # the emitters' middles
    ce = [npn(top, nq, snap(x - (nq - 1) * 0.925), 0.0) for x in xs]

    # ---- the CB pair right above, its lower ring on the CE row's upper ring
    nc = S["XQC"]["Nx"]
    bc = outline("npn13G2", {"Nx": nc})
    ycb = snap(bq.top - bc.bottom - RING)
    xb = [snap(-(bc.width() - RING) / 2), snap((bc.width() - RING) / 2)]
    cb = [npn(top, nc, snap(x - (nc - 1) * 0.925), ycb) for x in xb]

    # ---- MID: each CE collector strip up into the CB emitter bar above it, Metal2 3 um wide
    for x, q in zip(xs, ce):
        e = cb[0 if x < 0 else 1]["e"]
        mid.box("M1", "M1", x - 1.5, q["c"].bottom, x + 1.5, q["c"].top)
        mid.box("M2", "M2", x - 1.5, q["c"].bottom + 0.05, x + 1.5, e.bottom + 0.3)
    mid.box("M1", "M1", ce[1]["c"].right, ce[1]["c"].bottom, ce[2]["c"].left, ce[1]["c"].top)  # both halves

    # ---- XCB: the two CB base strips joined in line; at each outer end a stack to TopMetal1
    b0, b1 = cb[0]["b"], cb[1]["b"]
    yx = snap(b0.center().y)
    xcb.box("M1", "M1", b0.left, b0.bottom, b1.right, b0.top)
    xcb.box("M1", "M1", b0.right, b0.bottom - 0.26, b1.left, b0.top)
    xs_st = snap(bq.right - (nq - 1) * 0.925 + xs[3] + 1.15)      # stacks 1.15 um out of the CE row
    for sx in (-1, 1):
        end = b0.left if sx < 0 else b1.right
        xcb.box("M1", "M1", end, yx - 0.25, sx * xs_st, yx + 0.12)
        xcb.pad("M1", "TM1", sx * xs_st, yx)

    # ---- C2: the CB collector strips joined in line; R_L as two halves of w/2, one right above
    # each CB, its lower contact on a Metal2 bridge from that CB's collector strip
    c0, c1 = cb[0]["c"], cb[1]["c"]
    for q in cb:   # each strip grown 0.6 um up (away from the emitter bar) along its length: 4.5 mA
        c2.box("M1", "M1", q["c"].left, q["c"].bottom, q["c"].right, q["c"].top + 0.6)
    c2.box("M1", "M1", c0.right, c0.bottom, c1.left, c0.top + 0.6)
    yc2 = snap(c0.top + 0.15)                                      # the strips' upper part, 0.75 um
    wl, ll = S["XRL"]["w"] / 2, S["XRL"]["l"]                     # off the emitter bars
    y_rl = snap(ycb + bc.top - 0.2 + 0.35 + 0.43)                  # poly 0.35 um over the CB ring
    heads = []
    for x, q in zip(xb, cb):
        lo, hi = res(top, wl, ll, x - wl / 2, y_rl)
        heads.append(hi)
        c2.box("M1", "M1", lo.left, lo.bottom - 0.1, lo.right, lo.top + 0.1)
        c2.box("M2", "M2", lo.left + 0.3, yc2 - 0.35, lo.right - 0.3, lo.top + 0.1)

    # ---- LD: the upper contacts on one bus, Metal2-Metal3 (4.5 mA a half), out to the right into
    # the channel beside C_O, where TopMetal1 takes it up to the top edge
    for hi in heads:
        ld.box("M1", "M1", hi.left, hi.bottom - 0.1, hi.right, hi.top + 0.1)
    y_bus = snap(heads[0].bottom - 0.1)
    x_ch = snap(max(S["XCO"]["w"] / 2 + 5.6, heads[1].right) + 1.0)  # the LD channel's left edge
    ld.box("M2", "M3", heads[0].left + 0.3, y_bus, x_ch + 2.5, y_bus + 1.6)
    ld.box("M4", "M5", x_ch, y_bus, x_ch + 2.5, y_bus + 2.5)
    ld.box("TM1", "TM1", x_ch, y_bus, x_ch + 2.5, y_bus + 2.5)

    # ---- C_O above, its PLUS feed down; a Metal5 stub from the feed down to the CB collectors'
    # link (it crosses the LD bus on Metal5); OUT (its MINUS) at the top
    y_co = snap(y_bus + 1.6 + 1.0)
    co = mim(top, S["XCO"]["w"], 0.0, y_co, "down", 0.5, 0.0)
    gnd.region("M1", "M1", co["ring"])
    p = co["plus"]
    c2.box("M5", "TM1", p.left, p.bottom, p.right, p.top)
    c2.box("M5", "M5", -0.5, yc2, 0.5, p.top)
    c2.pad("M1", "M5", 0.0, yc2)
    N["OUT"].box("M5", "M5", co["minus"].left, co["minus"].bottom, co["minus"].right, co["minus"].top)

    # ---- the R_E units under each CE (n side by side, 1.82 um apart), upper contacts EI, lower
    # contacts into C_C's ring just below; each emitter bar down on Metal2 to a Metal1 bar on the
    # upper contacts
    wre, lre, nre = S["XRE"]["w"], S["XRE"]["l"], S["XRE"]["n"]
    y_re = snap(bq.bottom + 0.2 - 0.3 - 0.43 - lre)                # poly 0.3 um under the CE ring
    y_cc = snap(y_re - 0.61 - 0.03 - 0.32)                          # C_C's ring: pSD 0.32 um under R_E's
    bars = []
    for k, (x, q) in enumerate(zip(xs, ce)):
        ei = N[f"EI{k + 1}"]
        units = [res(top, wre, lre, x + (i - (nre - 1) / 2) * 1.82 - wre / 2, y_re) for i in range(nre)]
        gnd.box("M1", "M1", units[0][0].left, y_cc - 0.5, units[-1][0].right, units[0][0].top)  # C_C's ring
        hl, hr = units[0][1], units[-1][1]
        bar = pya.DBox(hl.left, hl.bottom - 0.1, hr.right, hl.top + 0.1)
        bars.append(bar)
        ei.box("M1", "M1", bar.left, bar.bottom, bar.right, bar.top)
        ei.box("M2", "M2", x - 0.6, bar.bottom, x + 0.6, q["e"].top - 0.1)   # 1.2 um: 2.25 mA, little over B2

    # ---- C_C under the row, PLUS feed up: TopMetal1 from the feed up the middle to a stack on the
    # base strap, which joins the four base strips in line
    cc = mim(top, S["XCC"]["w"], 0.0, y_cc, "up", 0.5, 1.0)
    gnd.region("M1", "M1", cc["ring"])
    bs = [q["b"] for q in ce]
    ys = snap(bs[0].center().y)
    b2.box("M1", "M1", bs[0].left, bs[0].bottom, bs[3].right, bs[0].top)
    b2.box("M1", "M1", -0.4, ys - 0.75, 0.4, bs[0].top)
    b2.pad("M1", "TM1", 0.0, snap(ys - 0.35))
    b2.box("TM1", "TM1", -0.82, cc["plus"].bottom, 0.82, snap(ys - 0.35))

    # ---- the base feed (n x RB_U, up) in the channel left of C_C, its upper contacts on the
    # strap's left end; VB2 on their lower contacts
    wrb, lrb, nrb = S["XRB"]["w"], S["XRB"]["l"], S["XRB"]["n"]
    x_rb = snap(min(xs[0] - bq.width() / 2 - 0.55, cc["box"].left - 1.0))  # poly's right edge (pSD 0.31 um)
    rbs = [res(top, wrb, lrb, x_rb - wrb - 1.4 * i, snap(ys - 0.28 - lrb)) for i in range(nrb)]
    b2.box("M1", "M1", rbs[-1][1].left, bs[0].bottom, bs[0].left, bs[0].top)   # the strap on through them
    N["VB2"].box("M1", "M2", rbs[-1][0].left, rbs[0][0].bottom - 0.1, rbs[0][0].right, rbs[0][0].top + 0.1)

    # ---- the bleeder (MID to GND, down) in the channel right of C_C, its upper contact on CE4's
    # collector strip's right end
    wbl, lbl = S["XRBL"]["w"], S["XRBL"]["l"]
    x_bl = snap(max(xs[3] + bq.width() / 2 + 0.55, cc["box"].right + 1.0))
    lo, hi = res(top, wbl, lbl, x_bl, snap(2.3 - 0.43 - lbl))
    q = ce[3]["c"]
    mid.box("M1", "M1", q.right - 0.5, q.bottom, hi.right, q.top)
    mid.box("M1", "M1", hi.left, q.bottom, hi.right, hi.top)
    gnd.box("M1", "M1", cc["box"].right - BAND, lo.bottom, lo.right, lo.top)

    # ---- the C_E units: the outer two at the row's ends (PLUS feed facing the row, on the
    # emitter's own level), the inner two under them; their MINUS feeds stacked to their rings
    x_fl = snap(max(-(rbs[-1][0].left - 0.2 - 0.8), lo.right + 0.2 + 0.8, xs_st + 0.82 + 1.64))
    ceu = {}
    ceu[1] = mim(top, S["XCE"]["w"], -x_fl, 0.0, "right", 1.0, 0.5)
    ceu[4] = mim(top, S["XCE"]["w"], x_fl, 0.0, "left", 0.0, 0.5)
    ceu[2] = mim(top, S["XCE"]["w"], -x_fl, ceu[1]["box"].bottom - 0.8, "right", 1.0, 1.0)
    ceu[3] = mim(top, S["XCE"]["w"], x_fl, ceu[4]["box"].bottom - 0.8, "left", 0.0, 1.0)
    for u in ceu.values():
        gnd.region("M1", "M1", u["ring"])
        m = u["minus"]
        gnd.box("M1", "M5", m.left, m.bottom, m.right, m.top)
    # outer emitters: the emitter bar on along Metal2 out of the row to a stack, TopMetal1 to the feed
    for k, sx in ((1, -1), (4, 1)):
        ei, e, p = N[f"EI{k}"], ce[k - 1]["e"], ceu[k]["plus"]
        xe = e.left if sx < 0 else e.right
        ei.box("M2", "M2", xe, -0.4, sx * xs_st, 0.4)
        ei.pad("M2", "TM1", sx * xs_st, 0.0)
        ei.box("TM1", "TM1", sx * (xs_st - 0.82), -0.82, p.left if sx > 0 else p.right, 0.82)
    # inner emitters: a stack on the R_E bar, Metal5 along the band to the channel, down it to the
    # feed's level and across to a TopVia1 in the feed
    for k, sx in ((2, -1), (3, 1)):
        ei, bar, p = N[f"EI{k}"], bars[k - 1], ceu[k]["plus"]
        yb = snap(bar.center().y)
        xk = xs[k - 1]
        ei.pad("M2", "M5", xk, yb)
        x_down = snap(sx * (xs_st - 0.3))
        ei.box("M5", "M5", xk, yb - 0.2, x_down, yb + 0.2)
        yf = snap(p.center().y)
        ei.box("M5", "M5", x_down - 0.2, yf, x_down + 0.2, yb + 0.2)
        ei.box("M5", "M5", x_down, yf - 0.2, p.center().x, yf + 0.2)
        ei.box("M5", "TM1", p.left, p.bottom, p.right, p.top)

    # ---- the equaliser under C_C: C_EQ (PLUS down to IN, MINUS up onto C_C's MINUS: NEQ across the
    # 0.8 um between the rings), R_EQ up beside it from IN to NEQ
    neq, inn = N["NEQ"], N["IN"]
    ceq = mim(top, S["XCEQ"]["w"], 0.0, cc["box"].bottom - 0.8, "down", 0.5, 1.0)
    gnd.region("M1", "M1", ceq["ring"])
    m1, m2 = cc["minus"], ceq["minus"]
    neq.box("M5", "M5", m1.left, m2.bottom, m1.right, m1.top)
    wq, lq = S["XREQ"]["w"], S["XREQ"]["l"]
    x_q = snap(ceq["box"].right + 0.6)                             # pSD and EXTBlock 0.31 um off the ring
    yq_top = snap(ceq["box"].top - 1.0)                           # top of R_EQ's upper contact
    lo, hi = res(top, wq, lq, x_q, yq_top - 0.43 - lq)
    neq.box("M1", "M1", hi.left, hi.bottom - 0.1, hi.right, hi.top + 0.1)
    neq.pad("M1", "M5", snap(hi.center().x), snap(hi.center().y), small=True)
    neq.box("M5", "M5", m1.left, snap(hi.center().y) - 0.2, snap(hi.center().x), snap(hi.center().y) + 0.2)
    neq.box("M5", "M5", m1.left, snap(hi.center().y) - 0.2, m1.right, m1.top)
    pq = ceq["plus"]
    y_in = snap(pq.center().y)
    inn.box("M1", "M1", lo.left, lo.bottom - 0.1, lo.right, lo.top + 0.1)
    inn.pad("M1", "M5", snap(lo.center().x), snap(lo.center().y), small=True)
    inn.box("M5", "M5", snap(lo.center().x) - 0.2, y_in - 0.2, snap(lo.center().x) + 0.2, snap(lo.center().y))
    inn.box("M5", "M5", pq.right, y_in - 0.2, snap(lo.center().x) + 0.2, y_in + 0.2)
    inn.box("M5", "TM1", pq.left, pq.bottom, pq.right, pq.top)   # TopVia1 into the feed

    # ---- the CB base bypass: a 2 x 2 array over C_E1 and a column of two over C_E4 (PLUS feeds
    # down, TopMetal1 bars over the lower bands; the left spine on the core's side, the right one
    # on the far side, away from LD's channel), TopMetal1 from each XCB stack up and out to its
    # array's lower corner; two more units left of C_E1 / C_E2, their spine on the 2 x 2 array's.
    # The leads run out at the arrays' lower edge (over the outer C_E), but never higher than
    # TopMetal1's space (1.64 um) under the foot of LD's TopMetal1 at y_bus (its channel stands over
    # the right lead); when C_E is taller, a riser on the array's side band at x_fl climbs the rest
    y_x = snap(max(ceu[1]["box"].top, ceu[4]["box"].top) + 0.8)
    pit = snap(S["XCX"]["w"] + 2 * 5.6 + 0.8)
    lx = s2_array(top, xcb, gnd, S["XCX"]["w"], snap(-x_fl - 2 * pit + 0.8), y_x, 2, 2, "right")
    rx = s2_array(top, xcb, gnd, S["XCX"]["w"], x_fl, y_x, 1, 2, "right")   # spine away from LD
    lx2 = s2_array(top, xcb, gnd, S["XCX"]["w"], lx.left, snap(y_x - 2 * pit), 1, 2, "right")
    xcb.box("TM1", "TM1", lx2.right - BAND, lx2.bottom, lx2.right, lx.bottom + BAND)
    y_ld = min(y_x, snap(y_bus - 1.64 - BAND))                    # the leads' lower edge
    for sx, arr in ((-1, lx), (1, rx)):
        xcb.box("TM1", "TM1", sx * (xs_st - 0.82), yx - 0.82, sx * (xs_st + 0.82), y_ld + BAND)
        xcb.box("TM1", "TM1", sx * (xs_st - 0.82), y_ld, sx * (x_fl + BAND), y_ld + BAND)
        xcb.box("TM1", "TM1", sx * x_fl, y_ld, sx * (x_fl + BAND), arr.bottom + BAND)

    # ---- the right side: the CB base bias in a channel right of the bypass column (R3 from XCB up to
    # VCCA at the top edge, R1 from Y up to VCCA, the diode XQD and R2 from Y down to GND under the
    # inner C_E), then the VCCA units (2 x 2, spine on the left: the VCCA port at their upper left
    # corner, LD beside it on the top edge), R_D under them, one bulk unit under R_D and three in a
    # band along the bottom edge
    y_top = snap(max(co["box"].top, lx.top, rx.top) + 3.2)
    x3 = snap(rx.right + 1.0)                                      # R3's poly, left edge
    x1 = snap(x3 + 1.82)                                           # R1's
    xv = snap(x1 + 2.0)                                            # the VCCA units' rings
    pv = snap(S["XCV"]["w"] + 2 * 5.6 + 0.8)
    cv = s2_array(top, vcca, gnd, S["XCV"]["w"], xv, snap(y_top - 2 * pv + 0.8), 2, 2, "left")
    vcca.box("TM1", "TM1", cv.left, cv.bottom, cv.left + BAND, y_top)   # the spine on to the top edge
    w3, l3 = S["XR3"]["w"], S["XR3"]["l"]
    lo3, hi3 = res(top, w3, l3, x3, snap(y_top - 1.2 - 0.43 - l3))
    vcca.box("M1", "M1", hi3.left, hi3.bottom - 0.1, hi3.right, hi3.top + 0.1)
    vcca.pad("M1", "TM1", snap(hi3.center().x), snap(hi3.center().y))
    vcca.box("TM1", "TM1", snap(hi3.center().x) - 0.82, y_top - 1.64, cv.left + BAND, y_top)
    ld.box("TM1", "TM1", x_ch, y_bus, x_ch + 2.5, y_top)
    x_ldp = snap(hi3.center().x - 0.82 - 1.64)                     # LD's end on the top edge
    ld.box("TM1", "TM1", x_ch, y_top - 2.5, x_ldp, y_top)
    # XQD under the inner right C_E, R1 up from its emitter beside R3, R2 down from it
    bd = outline("npn13G2", {"Nx": S["XQD"]["Nx"]})
    qbox = bd.moved(snap(ceu[3]["box"].right - bd.right), snap(ceu[3]["box"].bottom - 0.8 - bd.top))
    qd = npn(top, S["XQD"]["Nx"], snap(qbox.left - bd.left), snap(qbox.bottom - bd.bottom))
    qb, qc = sorted((qd["b"], qd["c"]), key=lambda s_: s_.center().y)   # base below, collector above
    qe = qd["e"]
    w1, l1 = S["XR1"]["w"], S["XR1"]["l"]
    lo1, hi1 = res(top, w1, l1, x1, snap(qe.center().y - 0.15 + 0.43))
    vcca.box("M1", "M1", hi1.left, hi1.bottom - 0.1, hi1.right, hi1.top + 0.1)
    vcca.pad("M1", "TM1", snap(hi1.center().x), snap(hi1.center().y))
    vcca.box("TM1", "TM1", snap(hi1.center().x) - 0.82, snap(hi1.center().y) - 0.82, cv.left + BAND,
             snap(hi1.center().y) + 0.82)
    w2, l2 = S["XR2"]["w"], S["XR2"]["l"]
    x2 = snap(qbox.left - 0.55 - w2)                               # poly 0.55 um left of XQD's outline (pSD)
    lo2, hi2 = res(top, w2, l2, x2, snap(qd["b"].bottom - 1.5 - 0.43 - l2))
    yn = N["Y"]
    yn.box("M1", "M1", lo1.left, lo1.bottom - 0.1, lo1.right, lo1.top + 0.1)
    yn.box("M2", "M2", hi2.left, snap(qe.center().y) - 0.3, lo1.right, snap(qe.center().y) + 0.3)
    yn.box("M2", "M2", lo1.left, lo1.bottom - 0.1, lo1.right, snap(qe.center().y) + 0.3)
    yn.box("M1", "M1", hi2.left, hi2.bottom - 0.1, hi2.right, hi2.top + 0.1)
    yn.box("M2", "M2", hi2.left, hi2.bottom - 0.1, hi2.right, snap(qe.center().y) + 0.3)
    gnd.box("M1", "M1", lo2.left, lo2.bottom - 3.0, lo2.right, lo2.top)
    # XCB: the diode's collector and base strips joined on Metal1 right of it, up to R3's lower
    # contact, and on Metal2 up the channel into the bypass column's lower right corner
    xj = snap(max(qc.right, ceu[3]["box"].right) + 0.8)        # right of the inner C_E's ring
    for s_ in (qc, qb):
        xcb.box("M1", "M1", s_.left, s_.bottom, xj + 0.5, s_.top)
    xcb.box("M1", "M1", xj, qb.bottom, xj + 0.5, lo3.top + 0.1)
    xcb.box("M1", "M1", xj, lo3.bottom - 0.1, lo3.right, lo3.top + 0.1)
    y_xe = snap(rx.top - pit + 0.8 + 1.0)                         # the column's upper unit's lower band
    xcb.box("M2", "M2", lo3.left, lo3.bottom - 0.1, lo3.right, y_xe)
    xcb.pad("M2", "TM1", snap(lo3.center().x), y_xe)
    xcb.box("TM1", "TM1", rx.right - BAND, y_xe - 1.0, snap(lo3.center().x) + 0.82, y_xe + 1.0)
    # R_D under the VCCA units: its upper contact (VCCA) up into their lower band, its lower contact
    # (VD) to the bulk units' spine
    wd, lwd = S["XRD"]["w"], S["XRD"]["l"]
    lod, hid = res(top, wd, lwd, snap(cv.left + BAND + 1.0), snap(cv.bottom - 0.6 - 0.43 - lwd))
    vd = N["VD"]
    vcca.box("M1", "M1", hid.left, hid.bottom - 0.1, hid.right, hid.top + 0.1)
    vcca.box("M2", "M2", hid.left, hid.bottom - 0.1, hid.left + 2.0, cv.bottom + BAND)
    vcca.pad("M2", "TM1", snap(hid.left + 1.0), snap(cv.bottom + 1.0))
    pd = snap(S["XCD"]["w"] + 2 * 5.6 + 0.8)
    y_da = snap(lod.bottom - 0.1 - 1.2 - pd + 0.8)
    cda = s2_array(top, vd, gnd, S["XCD"]["w"], cv.left, y_da, 1, 1, "left")
    vd.box("M1", "M1", lod.left, lod.bottom - 0.1, lod.right, lod.top + 0.1)
    vd.box("M2", "M2", lod.left, cda.top - BAND, lod.left + 2.0, lod.top + 0.1)
    vd.pad("M2", "TM1", snap(lod.left + 1.0), snap(cda.top - 1.0))
    vd.box("TM1", "TM1", cda.left, cda.bottom, cda.left + BAND, cda.top)
    vd.box("TM1", "TM1", cda.left, cda.top - BAND, snap(lod.left + 1.0) + 0.82, cda.top)
    # the other bulk units in a band along the bottom edge (PLUS feeds up, one bar over their upper
    # bands), leaving a notch under C_EQ so that IN is reached from below; VD crosses the notch's
    # foot on Metal2-Metal4, under any lead into it
    y_b = snap(min(ceq["box"].bottom, lo.bottom - 0.2, lo2.bottom - 0.2, cda.bottom) - 0.8
               - 2 * 5.6 - S["XCD"]["w"])
    x_cdl = snap(ceq["box"].left - 0.8 - pd + 0.8)
    cdl = s2_array(top, vd, gnd, S["XCD"]["w"], x_cdl, y_b, 1, 1, "right", "up")
    cdr = s2_array(top, vd, gnd, S["XCD"]["w"], snap(ceq["box"].right + 0.8), y_b, 2, 1, "left", "up")
    vd.box("TM1", "TM1", cda.left, cdr.top - BAND, cda.left + BAND, cda.bottom)
    if cda.bottom - cdr.top < 1.64 + 0.1:   # too close for two TopMetal1 bars: one between them
        vd.box("TM1", "TM1", cda.left, cdr.top - BAND, min(cda.right, cdr.right), cda.bottom + BAND)
    vd.box("TM1", "TM1", cdl.right - BAND, cdl.bottom, cdl.right, cdl.top)   # down the notch's sides,
    vd.box("TM1", "TM1", cdr.left, cdr.bottom, cdr.left + BAND, cdr.top)     # across at the bottom edge
    for x in (cdl.right - 1.0, cdr.left + 1.0):
        vd.pad("M2", "TM1", snap(x), snap(cdr.bottom + 1.0))
    vd.box("M2", "M4", cdl.right - 1.4, cdr.bottom + 0.6, cdr.left + 1.4, cdr.bottom + 1.4)

    # VB2: the base feed's lower contacts down the left channel and out to the left edge on Metal2
    vb2 = N["VB2"]
    y_vb = snap(lx2.bottom - 2.0)
    x_vb = snap(rbs[0][0].center().x)
    vb2.box("M2", "M2", x_vb - 0.3, y_vb, x_vb + 0.3, rbs[0][0].top + 0.1)
    vb2.box("M2", "M2", lx2.left, y_vb, x_vb + 0.3, y_vb + 0.6)

    # ---- the ground plane, then every net's wiring and the ports; the four emitter nets are also
    # named by a label (text only) so the extraction keeps EI1 .. EI4
    rf = [N[n] for n in ("IN", "NEQ", "B2", "MID", "C2", "LD", "OUT", "EI1", "EI2", "EI3", "EI4")]
    others = [N[n] for n in ("VB2", "XCB", "Y", "VCCA", "VD")]
    notch = pya.DBox(cdl.right + 0.8, cdl.bottom, cdr.left - 0.8, ceq["box"].bottom)   # IN's lead from below
    s2_plane(top, gnd, rf, others, [notch])
    for n in N.values():
        n.draw()
    inn.port("TM1", snap(pq.center().x), snap(pq.center().y), 1.2)
    m = co["minus"]
    N["OUT"].port("M5", snap(m.center().x), snap(m.center().y), 1.2)
    vb2.port("M2", snap(lx2.left + 0.5), snap(y_vb + 0.3), 0.5)
    vcca.port("TM1", snap(hi3.center().x), snap(y_top - 0.82), 1.2)
    ld.port("TM1", snap(x_ldp - 1.25), snap(y_top - 1.25), 1.2)
    gnd.port("M1", snap(lx2.left + 1.0), snap(lx2.bottom + 1.0), 1.2)
    for k, (x, bar) in enumerate(zip(xs, bars)):
        top.shapes(ly.layer(METALS["M2"], TEXT)).insert(pya.DText(f"EI{k + 1}", x, snap(bar.top + 0.5)))
    return top




# ---- stage one (cells/stage1.spice) and its helper ------------------------------------------------

class ViaNet(Net):
    """A Net whose vias are centred in each overlap of two of its metals (not on a fixed grid), so a
    0.3 um rppd contact or a 0.44 um npn13G2 strip takes a via without a 1 um pad. Rules (SG13G2):
    Via1-Via4 0.19 um, 0.29 apart (the in-array rule), 0.05 enclosure by both metals (V*.c1);
    TopVia1 0.42 um, 0.42 apart, 0.1 in Metal5 (TV1.c) and 0.42 in TopMetal1 (TV1.d). Every edge
    is snapped to the 5 nm grid first."""

    RULE = {"M1": (19, 0.19, 0.29, 0.05, 0.05), "M2": (29, 0.19, 0.29, 0.05, 0.05),
            "M3": (49, 0.19, 0.29, 0.05, 0.05), "M4": (66, 0.19, 0.29, 0.05, 0.05),
            "M5": (125, 0.42, 0.42, 0.1, 0.42)}

    def draw(self):
        ly = self.top.layout()
        for m in ORDER:
            self.metal[m] = self.metal[m].merged().snapped(5, 5)
        for lower, upper in zip(ORDER, ORDER[1:]):
            layer, size, space, e_lo, e_hi = self.RULE[lower]
            fits = (self.metal[lower].sized(-round(e_lo / ly.dbu)) &
                    self.metal[upper].sized(-round(e_hi / ly.dbu)))
            s, p = round(size / ly.dbu), round((size + space) / ly.dbu)
            cuts = pya.Region()
            for poly in fits.each():
                if poly.is_box():           # an array centred in the window, on the 5 nm grid
                    cuts += self.array(poly.bbox(), s, p)
                    continue
                box = poly.bbox()           # any other window: a fixed grid, the cuts wholly inside;
                grid_ = pya.Region()        # failing that, an array in its largest rectangle
                for x in range(box.left // p * p, box.right + 1, p):
                    for y in range(box.bottom // p * p, box.top + 1, p):
                        grid_.insert(pya.Box(x, y, x + s, y + s))
                inside = grid_.inside(pya.Region(poly))
                if inside.is_empty():
                    pieces = [self.array(t.bbox(), s, p) for t in poly.decompose_trapezoids()]
                    inside = max(pieces, key=lambda r: r.count())
                cuts += inside
            self.top.shapes(ly.layer(layer, 0)).insert(cuts)
        for m in ORDER:
            self.top.shapes(ly.layer(METALS[m], 0)).insert(self.metal[m])

    @staticmethod
    def array(box, s, p):
        """As many cuts of side s at pitch p as fit in box, centred, on the 5 nm grid (database units)."""
        nx, ny = (box.width() - s) // p + 1, (box.height() - s) // p + 1
        cuts = pya.Region()
        if nx < 1 or ny < 1:
            return cuts
        x0 = (box.left + (box.width() - (nx - 1) * p - s) // 2 + 4) // 5 * 5
        y0 = (box.bottom + (box.height() - (ny - 1) * p - s) // 2 + 4) // 5 * 5
        for i in range(nx):
            for j in range(ny):
                cuts.insert(pya.Box(x0 + i * p, y0 + j * p, x0 + i * p + s, y0 + j * p + s))
        return cuts.inside(pya.Region(box))


def stage1(ly):
    """Stage one of the LNA (cells/stage1.spice): four common-emitter npn13G2 (Nx = 2) with their
    R_E pairs and C_E units, the base feed, the common-base pair (Nx = 8) with its base bias, bypass
    and the mid-node bleeder, the load from LD to the collector node, and the VCCA decoupling (RF
    units and the damped bulk branch). Its inductors are not here: B, E, OUT and LD are their ports
    (TopMetal1 landing pads); VB1 is the bias line's.

    Floor plan (x = 0 is the signal's axis). The core: the four CE in a tight row at y = 0; the CB
    pair right above them, each CE collector joined to the CB emitter bar over it by one short
    Metal2 strap (MID); the load right above the CB pair, its bottom on the collector strips (OUT)
    and its top (LD) led up on TopMetal1 to the cell's top edge, where the VCCA port sits beside it.
    B is one Metal1 strap along the four base strips, fed at its centre by the base feed (two RB_U
    down the gap between the two inner C_E units) and landed there. Under each CE its R_E pair,
    Metal2 from the emitter onto the pair's top (EI) and a Metal5 stub from its bottom (E) into a
    C_E bottom plate. The four C_E in one row under the devices, mirrored in pairs so that two
    bottom-plate feeds meet across each outer gap (E needs only one bridge, at the centre, where
    its port is); each EI reaches its own C_E top plate by a thin Metal5 line and a short TopMetal1
    landing. Around the core: the CB bypass units in a 2 x 2 block on each side of the CB pair (the
    mid-node bleeder between the CE row and the left block), the four VCCA RF units in a row along
    the top edge, the VCCA spine with the damping resistor and the 2 x 2 bulk block on the right,
    the cascode-base bias (divider, diode, feed) in the corner under the right bypass block. A
    Metal1 ground plane fills the rest, kept 3 um from every RF net (B, E, EI1-EI4, MID, OUT, LD).
    Every place is computed from SIZE: any MIM may grow and any resistor lengthen (checked with
    C_E 1.4 x its side and R_L 1.3 x its length: DRC and LVS clean).
    """
    # ---- every device size (um): name -> PCell parameters. cells/stage1.spice holds the same values
    # (bent resistors as the PCell's l and b); change both together.
    SIZE = {
        "XQ": {"Nx": 2},                          # XQ1-XQ4: common-emitter core, 2 emitters each
        "XQC": {"Nx": 8},                         # XQC, XQC2: common-base pair
        "XQD": {"Nx": 1},                         # cascode-base diode
        "XRB": {"w": 0.5, "l": 15.48},            # XRB1, XRB2: RB_U base-feed unit, 8 kohm (*)
        "XRE": {"w": 1.0, "l": 0.765},            # XRE1A-XRE4B: RE_U, 267 ohm, 2 a CE
        "XCE": {"w": 16.35},                      # XCE1-XCE4: C_E, one RF MIM a CE (square)
        "XR1": {"w": 1.0, "l": 20.365, "b": 1},   # divider top, 10.8 kohm
        "XR2": {"w": 1.0, "l": 14.5, "b": 1},     # divider bottom, 7.8 kohm
        "XR3": {"w": 1.0, "l": 18.56, "b": 3},    # cascode-base feed, 20 kohm
        "XRBL": {"w": 1.0, "l": 5.425, "b": 5},   # mid-node bleeder, 10 kohm
        "XRL": {"w": 8.0, "l": 3.03},              # load, 126 ohm
        "XCX": {"w": 10.0},                       # XCX1-XCX8: cascode-base bypass units
        "XCV": {"w": 20.0},                       # XCV1-XCV4: VCCA RF decoupling units
        "XRD": {"w": 20.0, "l": 0.63},            # damping resistor of the bulk branch
        "XCD": {"w": 40.0},                       # XCD1-XCD4: bulk decoupling
    }
    # (*) RB_U's schematic length elsewhere in the project (15.478 um) is off the kit's 5 nm grid
    # (the PCell then puts contacts off grid); 15.48 um is drawn and written in cells/stage1.spice.

    R0, R90, R180, M90 = pya.DTrans.R0, pya.DTrans.R90, pya.DTrans.R180, pya.DTrans.M90
    top = ly.create_cell("stage1")
    RF = ("B", "E", "OUT", "LD", "MID", "EI1", "EI2", "EI3", "EI4")
    N = {n: ViaNet(top, n) for n in RF + ("VB1", "VCCA", "GND", "XCB", "Y", "VD")}
    B, E, OUT, LD, MID, VB1, VCCA, GND, XCB, Y, VD = (N[n] for n in (
        "B", "E", "OUT", "LD", "MID", "VB1", "VCCA", "GND", "XCB", "Y", "VD"))
    EI = [N[f"EI{k + 1}"] for k in range(4)]
    dbu = ly.dbu
    keep = pya.Region()                 # device areas, kept free of the ground plane

    def um(v):
        return f"{round(snap(v), 3):g}u"

    def box(net, lo, hi, x1, y1, x2, y2):
        net.box(lo, hi, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def pad(net, x, y, lo, hi, w=0.5, h=0.5):
        """A stack from metal lo to hi centred at (x, y): w x h on Metal2-Metal5 (at least 0.62 on
        Metal5 under TopMetal1), 1.64 um square on TopMetal1."""
        for m in ORDER[ORDER.index(lo):ORDER.index(hi) + 1]:
            if m == "TM1":
                a, b = 1.64, 1.64
            elif m == "M5" and hi == "TM1":
                a, b = max(w, 0.62), max(h, 0.62)
            else:
                a, b = w, h
            box(net, m, m, x - a / 2, y - b / 2, x + a / 2, y + b / 2)

    def res(name, turn, x, y, ax=0.0, ay=0.0):
        """One rppd of the table, turned; the point (ax, ay) of its outline (fractions) at (x, y).
        Returns its two Metal1 contacts (in drawing order) and its outline."""
        p = SIZE[name]
        params = {"w": um(p["w"]), "l": um(p["l"]), **({"b": p["b"]} if "b" in p else {})}
        bb = ly.create_cell("rppd", "SG13_dev", params).dbbox().transformed(pya.DTrans(turn, pya.DVector()))
        ox, oy = snap(x - bb.left - ax * bb.width()), snap(y - bb.bottom - ay * bb.height())
        pins = place(top, "rppd", params, ox, oy, turn)
        out = bb.moved(ox, oy)
        keep.insert(out.enlarged(0.4, 0.4).to_itype(dbu))
        return pins["M1"], out

    def mim(name, turn, x, y, ax=0.0, ay=0.0, minus_gnd=True):
        """One square cap_rfcmim of the table, turned (R0: top-plate feed PLUS on the left, bottom-
        plate feed MINUS on the right); the point (ax, ay) of its guard ring's outline at (x, y).
        Returns the outlines of its ring, MIM, top plate (TopMetal1), bottom plate (Metal5) and the
        two feeds. The ring joins GND; a grounded bottom plate is stacked down to the ring there."""
        s = snap(SIZE[name]["w"])
        rot = pya.DTrans(turn, pya.DVector())
        rb = pya.DBox(-5.6, -5.6, s + 5.6, s + 5.6).transformed(rot)
        ox, oy = snap(x - rb.left - ax * rb.width()), snap(y - rb.bottom - ay * rb.height())
        pins = place(top, "rfcmim", {"w": um(s), "l": um(s)}, ox, oy, turn)
        t = pya.DTrans(turn, pya.DVector(ox, oy))
        f0, f1 = s / 2 - 1.5, s / 2 + 1.5
        m = {"ring": rb.moved(ox, oy), "mim": pya.DBox(0, 0, s, s).transformed(t),
             "plate": pya.DBox(0.36, 0.36, s - 0.36, s - 0.36).transformed(t),
             "bottom": pya.DBox(-0.6, -0.6, s + 0.6, s + 0.6).transformed(t),
             "plus": pya.DBox(-5.6, f0, 0.36, f1).transformed(t),
             "minus": pya.DBox(s + 0.6, f0, s + 5.6, f1).transformed(t),
             "band": pya.DBox(s + 3.6, f0, s + 5.6, f1).transformed(t)}
        GND.region("M1", "M1", ring(top, pins))
        keep.insert(m["ring"].enlarged(-2.0, -2.0).to_itype(dbu))
        if minus_gnd:
            b_ = m["band"]
            GND.box("M1", "M5", b_.left, b_.bottom, b_.right, b_.top)
        return m

    def bjt(name, x, y):
        """One npn13G2 of the table, its first emitter at (x, y): base strip below, emitter bar
        (Metal2) in the middle, collector strip above. Returns the strips, the bar and the outline."""
        nx = SIZE[name]["Nx"]
        q = npn(top, nx, x, y)
        q["box"] = pya.DBox(x - 3.35, y - 3.33, x + (nx - 1) * 1.85 + 3.35, y + 3.78)
        keep.insert(q["box"].enlarged(0.6, 0.6).to_itype(dbu))
        return q

    def block(name, net, x0, y0, inward):
        """A 2 x 2 block of bypass units, its ring outline's lower left at (x0, y0), every PLUS feed
        facing inward (-1: left, +1: right), TopMetal1 joining the top plates: across each column's
        gap at the feeds' height and between the rows over each column's middle."""
        f = SIZE[name]["w"] + 11.2
        turn = R0 if inward < 0 else M90
        u = [[mim(name, turn, x0 + c * (f + 0.8), y0 + r * (f + 0.8)) for c in range(2)] for r in range(2)]
        for r in range(2):
            a, b_ = u[r]
            ym = (a["plus"].bottom + a["plus"].top) / 2
            box(net, "TM1", "TM1", a["plate"].right - 1.0, ym - 1.5, b_["plate"].left + 1.0, ym + 1.5)
        for c in range(2):
            lo, hi = u[0][c], u[1][c]
            xm = (lo["plate"].left + lo["plate"].right) / 2
            box(net, "TM1", "TM1", xm - 1.5, lo["plate"].top - 1.0, xm + 1.5, hi["plate"].bottom + 1.0)
        return u, pya.DBox(x0, y0, x0 + 2 * f + 0.8, y0 + 2 * f + 0.8)

    # ---- the CE row: four Nx = 2 in a tight row (outlines 0.85 um apart), emitters at x = xe[k]
    nq, nqc = SIZE["XQ"]["Nx"], SIZE["XQC"]["Nx"]
    GD = 0.85                                   # between two npn13G2 outlines
    PQ = 6.7 + (nq - 1) * 1.85 + GD
    xe = [snap((k - 1.5) * PQ) for k in range(4)]
    ce = [bjt("XQ", snap(x - (nq - 1) * 0.925), 0.0) for x in xe]

    # ---- the CB pair right above (outlines 0.85 um above and apart); MID: one 1 um Metal2 strap
    # from each CE collector strip (via in the strip) up into the CB emitter bar over it
    y_cb = snap(3.78 + GD + 3.33)
    wcb = 6.7 + (nqc - 1) * 1.85
    cb = [bjt("XQC", snap(-GD / 2 - wcb + 3.35), y_cb), bjt("XQC", snap(GD / 2 + 3.35), y_cb)]
    for x, q in zip(xe, ce):
        c = q["c"]
        MID.box("M1", "M1", c.left, c.bottom, c.right, c.top)
        MID.box("M1", "M1", x - 0.5, c.bottom, x + 0.5, c.top + 0.4)       # the via's tab
        MID.box("M2", "M2", x - 0.5, c.top, x + 0.5, y_cb - 0.785 + 0.5)  # 0.69 um off the emitter bar
    # the two halves (each CB with the two CE under it) joined by the inner collector strips
    MID.box("M1", "M1", ce[1]["c"].left, ce[1]["c"].bottom, ce[2]["c"].right, ce[1]["c"].top)

    # ---- XCB: both CB base strips and the gap between them on Metal1; at each outer end a tab and
    # a stack to TopMetal1, which runs straight into the PLUS feed of the nearest bypass unit
    bl, br = cb[0]["b"], cb[1]["b"]
    XCB.box("M1", "M1", bl.left, bl.bottom, br.right, bl.top)
    y_x = snap(bl.top - 0.82)                   # the stacks' centre height
    for sx, end in ((-1, bl.left), (1, br.right)):
        xs = end + sx * 1.12                    # a 1.64 um stack just outside the strip's end
        box(XCB, "M1", "M1", end - sx * 0.1, bl.bottom, xs + sx * 0.82, bl.top)
        box(XCB, "M1", "M1", xs - 0.82, y_x - 0.82, xs + 0.82, bl.top)
        pad(XCB, xs, y_x, "M2", "TM1", 1.64, 1.64)
    x_stack = bl.left - 1.12                    # left stack's centre

    # ---- the bleeder (MID to GND), turned so that its contacts are on top, left of the CE row
    # under the CB pair's end; MID from the first CE collector strip along Metal1 to its contact
    row_l = ce[0]["box"].left
    (ta, tb), bl_box = res("XRBL", R180, row_l - 0.45, cb[0]["box"].bottom - 0.5, 1.0, 1.0)
    t_mid, t_gnd = sorted((ta, tb), key=lambda s_: -s_.center().x)
    c0 = ce[0]["c"]
    MID.box("M1", "M1", t_mid.left, c0.bottom, c0.left + 0.2, c0.top)
    MID.box("M1", "M1", t_mid.right - 0.4, c0.bottom, t_mid.right, t_mid.top)
    GND.box("M1", "M1", t_gnd.left, t_gnd.bottom, t_gnd.right, bl_box.top + 1.0)

    # ---- the bypass blocks beside the CB pair, their bottoms 0.8 um over the C_E row (below)
    f_cx = SIZE["XCX"]["w"] + 11.2
    xr_in = snap(cb[1]["box"].right + 0.825)            # right block: as near as the CB allows
    xl_in = snap(bl_box.left - 0.6)                     # left block: beyond the bleeder

    # ---- R_E pairs under each CE (their tops EI, their bottoms E), and the C_E row under them
    ly_re = SIZE["XRE"]["l"]
    y_re_top = -3.33 - 0.45                     # top of the pairs' outlines, 0.45 under the CE
    y_re = snap(y_re_top - 0.61 - ly_re)        # body bottom
    y_ring = snap(y_re - 0.61 - 0.6)            # top of the C_E rings, 0.6 under the pairs
    s_ce = snap(SIZE["XCE"]["w"])
    F = s_ce + 11.2
    g_c = 3.5                                   # the centre gap: the base feed runs down it
    lefts = [-g_c / 2 - 0.8 - 2 * F, -g_c / 2 - F, g_c / 2, g_c / 2 + F + 0.8]
    # mirrored in pairs: u0 and u1 (u2 and u3) face each other with their bottom-plate feeds,
    # u1 and u2 face the centre with their top-plate feeds
    u = [mim("XCE", t, x, y_ring, 0.0, 1.0, minus_gnd=False) for t, x in zip((R0, M90, R0, M90), lefts)]
    y_bot = u[0]["ring"].bottom                 # the C_E row's bottom
    for a, b_ in ((u[0], u[1]), (u[2], u[3])):  # E across the outer gaps: the feeds and the gap
        E.box("M5", "M5", a["minus"].left, a["minus"].bottom, b_["minus"].right, b_["minus"].top)
    y_br = snap(u[1]["bottom"].top - 1.2)       # the centre bridge (1.2 um) along the plates' top edge
    E.box("M5", "M5", u[1]["bottom"].right - 0.5, y_br, u[2]["bottom"].left + 0.5, y_br + 1.2)
    y_e_port = snap(y_br + 0.6)
    pad(E, 0.0, y_e_port, "M5", "TM1", 1.2, 1.2)        # the E port's landing

    # which C_E a CE drives (EI_k)
    plate_of = [u[0], u[1], u[2], u[3]]
    land = []
    for k, (x, q) in enumerate(zip(xe, ce)):
        ei = EI[k]
        sd = -1 if k < 2 else 1                 # the side this CE is on
        xa = snap(x - 1.45)                     # the pair right under the CE
        cts = []
        for dx in (0.0, 1.9):
            (lo, hi), _ = res("XRE", R0, xa + dx - 0.2, y_re - 0.61)
            lo, hi = sorted((lo, hi), key=lambda s_: s_.center().y)
            cts.append((lo, hi))
        # EI: the upper contacts, one Metal2 bar over them and the drop from the emitter bar
        for lo, hi in cts:
            ei.box("M1", "M1", hi.left, hi.bottom, hi.right, hi.top)
        hx0, hx1 = cts[0][1].left, cts[1][1].right
        hb, ht = cts[0][1].bottom, cts[0][1].top
        ei.box("M2", "M2", min(hx0, x - 0.5), hb - 0.05, max(hx1, x + 0.5), ht + 0.05)
        ei.box("M2", "M2", x - 0.5, hb, x + 0.5, q["e"].bottom + 0.3)
        # E: the lower contacts joined on Metal1, a stack on one of them and a Metal5 stub straight
        # down: for an outer CE into the inner C_E's bottom plate under it, for an inner CE (the
        # contact nearer the centre) onto the centre bridge, away from the inner EI's landing
        lx0, lx1 = cts[0][0].left, cts[1][0].right
        lb, lt = cts[0][0].bottom, cts[0][0].top
        E.box("M1", "M1", lx0, lb, lx1, lt)
        if k in (0, 3):
            pb = u[1]["bottom"] if k == 0 else u[2]["bottom"]
            sc = min((c_[0] for c_ in cts), key=lambda c_: abs(c_.center().x - (pb.left + pb.right) / 2))
            y_stub = pb.top - 1.0
        else:
            sc = cts[1][0] if sd < 0 else cts[0][0]
            y_stub = y_br + 0.6
        scx = snap(sc.center().x)
        box(E, "M2", "M4", scx - 0.25, lb - 0.05, scx + 0.25, lt + 0.05)
        box(E, "M5", "M5", scx - 0.3, y_stub, scx + 0.3, lt + 0.1)
        # EI's own stack: Metal2 on to the pair's outer side, up to Metal5 there
        xs = snap(hx0 - 0.75) if sd < 0 else snap(hx1 + 0.75)
        box(ei, "M2", "M2", xs, hb - 0.05, hx0 if sd < 0 else hx1, ht + 0.05)
        pad(ei, xs, (hb + ht) / 2, "M2", "M5", 0.4, 0.4)
        land.append((xs, (hb + ht) / 2))

    # ---- EI landings: a TopVia1 0.6 um above the own C_E's bottom plate, TopMetal1 down 0.2 um into
    # its top plate; Metal5 (0.5 um) from the stack to the landing: over to the plate's near edge
    # and down for the inner CE, along the inner C_E's top ring band for the outer CE
    y_land = snap(u[0]["bottom"].top + 0.6 + 0.31)
    y_lat = snap(y_ring - 1.0)
    for k in range(4):
        ei, (xs, ys), pl = EI[k], land[k], plate_of[k]
        sd = -1 if k < 2 else 1
        # the landing over the plate's edge nearer the CE (its TopMetal1 within the plate's width)
        xl = snap(pl["plate"].right - 0.82) if sd < 0 else snap(pl["plate"].left + 0.82)
        if k in (1, 2):                         # 1.2 um further in: 1.6 um from the centre bridge
            xl = snap(xl + sd * 1.2)
            box(ei, "M5", "M5", xs, ys - 0.25, xl, ys + 0.25)
        else:
            box(ei, "M5", "M5", xs - 0.25 * sd, y_lat - 0.25, xl + 0.25 * sd, y_lat + 0.25)
            box(ei, "M5", "M5", xs - 0.25, ys, xs + 0.25, y_lat - 0.25)
            ys = y_lat
        box(ei, "M5", "M5", xl - 0.25, y_land, xl + 0.25, ys + (0.25 if k in (1, 2) else 0.0))
        pad(ei, xl, y_land, "M5", "TM1")
        box(ei, "TM1", "TM1", xl - 0.82, pl["plate"].top - 0.05, xl + 0.82, y_land)

    # ---- B: one Metal1 strap along the four base strips (0.74 um between the devices), a tap down
    # at the centre onto the two RB_U's top contacts, the port's stack on the tap
    for q in ce:
        b_ = q["b"]
        B.box("M1", "M1", b_.left, b_.bottom, b_.right, b_.top)
    for qa, qb in zip(ce, ce[1:]):
        B.box("M1", "M1", qa["b"].right - 0.2, qa["b"].top - 0.74, qb["b"].left + 0.2, qa["b"].top)
    l_rb = SIZE["XRB"]["l"]
    rbs = [res("XRB", R0, x0, y_re_top, 0.0, 1.0)[0] for x0 in (-1.15, 0.25)]
    rb_top = [max(t, key=lambda s_: s_.center().y) for t in rbs]
    rb_bot = [min(t, key=lambda s_: s_.center().y) for t in rbs]
    B.box("M1", "M1", rb_top[0].left, rb_top[0].bottom, rb_top[1].right, ce[1]["b"].top)
    y_b_port = snap(rb_top[0].top + 1.3)
    pad(B, 0.0, y_b_port, "M2", "TM1", 0.8, 1.0)
    VB1.box("M1", "M1", rb_bot[0].left, rb_bot[0].bottom - 1.0, rb_bot[1].right, rb_bot[0].top)
    VB1.box("M2", "M2", -0.5, y_bot, 0.5, rb_bot[0].top)

    # ---- OUT: the two CB collector strips and the gap between them, a 3 um Metal1 riser at the
    # centre up to the load's bottom contact, the port's stack on the riser
    cl, cr = cb[0]["c"], cb[1]["c"]
    OUT.box("M1", "M1", cl.left, cl.bottom, cr.right, cl.top)
    (rl_a, rl_b), rl_box = res("XRL", R0, 0.0, cb[0]["box"].top + 0.5, 0.5, 0.0)
    rl_lo, rl_hi = sorted((rl_a, rl_b), key=lambda s_: s_.center().y)
    OUT.box("M1", "M1", -1.5, cl.bottom, 1.5, rl_lo.top)
    OUT.box("M1", "M1", rl_lo.left, rl_lo.bottom, rl_lo.right, rl_lo.top)
    y_out_port = snap(cl.top + 0.95)
    pad(OUT, 0.0, y_out_port, "M2", "TM1", 1.0, 1.0)

    # ---- LD: the load's top contact, a stack, TopMetal1 (3 um) straight up to the top edge
    LD.box("M1", "M1", rl_hi.left, rl_hi.bottom, rl_hi.right, rl_hi.top)
    LD.box("M1", "M1", -1.5, rl_hi.bottom, 1.5, rl_hi.top + 1.4)
    LD.box("M2", "M5", -1.5, rl_hi.bottom, 1.5, rl_hi.top + 1.4)
    LD.box("TM1", "TM1", -0.82, rl_hi.bottom, 0.82, rl_hi.top + 1.4)

    # ---- the bypass blocks, each as high as its lower row reaches the CB bases
    y_xb = snap(y_ring + 0.8)
    ur, _ = block("XCX", XCB, xr_in, y_xb, -1)
    ul, _ = block("XCX", XCB, xl_in - 2 * f_cx - 0.8, y_xb, 1)
    for sx, xs, uu in ((-1, x_stack, ul[0][1]), (1, -x_stack, ur[0][0])):
        fd, pl_ = uu["plus"], uu["plate"]       # to the plate's middle, as high as its feed
        box(XCB, "TM1", "TM1", xs, min(y_x - 0.82, fd.bottom), (pl_.left + pl_.right) / 2,
            max(y_x + 0.82, fd.top))
    y_xtop = y_xb + 2 * f_cx + 0.8

    # ---- the cascode-base bias's devices in the corner under the right bypass block, right of the
    # C_E row (wired below): the diode XQD at the top left, XR2 under it, XR1 and XR3 to its right,
    # all turned so that their contacts are on top
    xc0 = snap(u[3]["ring"].right + 0.6)
    y_c0 = snap(y_xb - 0.6)                      # the corner's top
    xq = snap(xc0 + 3.35)
    yq = snap(y_c0 - 3.78)
    qd = bjt("XQD", xq, yq)
    (r2a, r2b), r2_box = res("XR2", R180, xq, qd["box"].bottom - 0.6, 0.5, 1.0)
    (r1a, r1b), r1_box = res("XR1", R180, qd["box"].right + 0.6, y_c0, 0.0, 1.0)
    (r3a, r3b), r3_box = res("XR3", R180, r1_box.right + 0.6, y_c0, 0.0, 1.0)
    r1l, r1r = sorted((r1a, r1b), key=lambda s_: s_.left)
    r3l, r3r = sorted((r3a, r3b), key=lambda s_: s_.left)
    r2l, r2r = sorted((r2a, r2b), key=lambda s_: s_.left)

    # ---- the VCCA RF units: a row of four along the top edge, two each side of LD, PLUS feeds
    # down, MINUS (grounded) up; TopMetal1 across each pair's gap, Metal5 under LD between the pairs
    f_cv = SIZE["XCV"]["w"] + 11.2
    y_cv = snap(y_xtop + 0.8)
    xs_cv = [-2 * f_cv - 1.2, -f_cv - 0.4, 0.4, f_cv + 1.2]
    cv = [mim("XCV", R90, x, y_cv) for x in xs_cv]
    y_top = cv[0]["ring"].top
    ymc = snap((cv[0]["plate"].bottom + cv[0]["plate"].top) / 2)
    for a, b_ in ((cv[0], cv[1]), (cv[2], cv[3])):
        box(VCCA, "TM1", "TM1", a["plate"].right - 1.0, ymc - 1.5, b_["plate"].left + 1.0, ymc + 1.5)
    for sx, c_ in ((-1, cv[1]), (1, cv[2])):
        xl = sx * 4.0                            # 2.36 um from LD's TopMetal1
        xp = c_["plate"].left + 1.0 if sx > 0 else c_["plate"].right - 1.0
        box(VCCA, "TM1", "TM1", xl - sx * 0.82, ymc - 0.82, xp, ymc + 0.82)
        pad(VCCA, xl, ymc, "M5", "TM1")
    VCCA.box("M5", "M5", -4.31, ymc - 0.31, 4.31, ymc + 0.31)
    LD.box("TM1", "TM1", -0.82, rl_hi.bottom, 0.82, y_top)     # 1.64 um: the narrowest TopMetal1
    # the VCCA port's tab: from the right inner unit's plate up to the top edge, beside LD
    p2 = cv[2]["plate"]
    VCCA.box("TM1", "TM1", 3.7, p2.top - 1.0, p2.left + 2.0, y_top)

    # ---- the VCCA spine on the right: TopMetal1 from the row's right unit down to the bias corner;
    # the damping resistor across under the spine's right edge (VCCA contact under the spine, VD
    # contact beside it), VD on Metal5 into the bulk block's feeds
    x_sp = snap(max(ur[0][1]["ring"].right + 1.4, cv[3]["ring"].right + 1.4, r3_box.right + 0.9))
    c3 = cv[3]
    box(VCCA, "TM1", "TM1", c3["plate"].right - 1.0, ymc - 1.5, x_sp + 3.0, ymc + 1.5)
    f_cd = SIZE["XCD"]["w"] + 11.2
    y_cd = snap(y_top - 2 * f_cd - 0.8)
    l_rd, w_rd = SIZE["XRD"]["l"], SIZE["XRD"]["w"]
    (da, db), rd_box = res("XRD", R90, x_sp + 3.0 - 1.0, ymc - w_rd / 2 - 0.2, 0.5, 0.0)
    d_v, d_d = sorted((da, db), key=lambda s_: s_.center().x)
    VCCA.box("M1", "M1", d_v.left, d_v.bottom, d_v.right, d_v.top)
    VCCA.box("M2", "M5", d_v.left - 0.16, d_v.bottom, d_v.right + 0.16, d_v.top)
    VD.box("M1", "M1", d_d.left, d_d.bottom, d_d.right, d_d.top)
    VD.box("M2", "M5", d_d.left - 0.16, d_d.bottom, d_d.right + 0.16, d_d.top)
    x_cd = snap(max(rd_box.right, x_sp + 3.0 + 1.7 + 1.64) + 1.0)
    cd = [[mim("XCD", R0, x_cd + c * (f_cd + 0.8), y_cd + r * (f_cd + 0.8)) for c in range(2)]
          for r in range(2)]
    for r in range(2):
        a, b_ = cd[r]
        ym = (a["plus"].bottom + a["plus"].top) / 2
        box(VD, "TM1", "TM1", a["plate"].right - 1.0, ym - 1.5, b_["plate"].left + 1.0, ym + 1.5)
    xv = snap(x_sp + 3.0 + 1.7 + 0.82)          # VD's TopMetal1 riser, 1.7 um right of the spine
    box(VD, "M5", "M5", d_d.left - 0.16, snap(ymc - 0.5), xv + 0.5, snap(ymc + 0.5))
    pad(VD, xv, ymc, "M5", "TM1")
    box(VD, "TM1", "TM1", xv - 0.82, cd[0][0]["plus"].bottom, xv + 0.82,
        max(cd[1][0]["plus"].top, ymc + 0.82))
    for r in range(2):
        p_ = cd[r][0]["plus"]
        box(VD, "TM1", "TM1", xv - 0.82, p_.bottom, p_.left + 1.0, p_.top)

    # ---- the cascode-base bias in the corner under the right bypass block: the diode XQD at the
    # top left, XR2 under it, XR1 and XR3 to its right, all turned so that their contacts are on
    # top. XCB (TopMetal1 from the block's lower outer plate) to XQD's collector and XR3's left
    # contact; VCCA (TopMetal1 from the spine) to XR1's and XR3's right contacts; Y on Metal2 from
    # XR1's left contact to XQD's emitter and XR2.
    # XQD: collector and base strips joined on its left, the collector strip stacked up to
    # TopMetal1, and TopMetal1 up to the bypass block's lower outer plate and across to XR3
    qb_, qc_, qe_ = qd["b"], qd["c"], qd["e"]
    XCB.box("M1", "M1", qd["box"].left + 0.45, qb_.bottom, qb_.left + 0.05, qc_.top)
    XCB.box("M1", "M1", qd["box"].left + 0.45, qb_.bottom, qb_.right, qb_.top)
    XCB.box("M1", "M1", qd["box"].left + 0.45, qc_.bottom, qc_.right, qc_.top)
    XCB.box("M1", "M1", xq - 0.6, qc_.bottom, xq + 0.6, qc_.top + 0.4)
    y_xq = snap((qc_.bottom + qc_.top + 0.4) / 2)
    pad(XCB, xq, y_xq, "M2", "TM1", 1.2, 0.64)
    pl_o = ur[0][1]["plate"]
    y_xb2 = snap(y_c0 - 1.2)
    x_ri = snap(min(max(xq, pl_o.left + 0.92), pl_o.right - 0.92))     # the riser, within the plate
    box(XCB, "TM1", "TM1", xq - 0.82, y_xq - 0.82, xq + 0.82, y_xb2 + 0.82)
    box(XCB, "TM1", "TM1", x_ri - 0.82, y_xb2 - 0.82, x_ri + 0.82, pl_o.bottom + 1.0)
    box(XCB, "TM1", "TM1", min(xq, x_ri) - 0.82, y_xb2 - 0.82, r3l.center().x + 0.82, y_xb2 + 0.82)
    XCB.box("M1", "M1", r3l.left, y_xb2 - 0.82, r3l.right, r3l.top)
    pad(XCB, r3l.center().x, y_xb2, "M2", "TM1", 0.96, 1.0)
    # VCCA: XR1's and XR3's right contacts each stacked to TopMetal1 1.7 um under XCB's bar,
    # TopMetal1 across to the spine
    y_vb = snap(y_xb2 - 0.82 - 1.7 - 0.82)
    for t_ in (r1r, r3r):
        VCCA.box("M1", "M1", t_.left, y_vb - 0.5, t_.right, t_.top)
        pad(VCCA, t_.center().x, y_vb, "M2", "TM1", 0.96, 1.0)
    box(VCCA, "TM1", "TM1", r1r.center().x - 0.82, y_vb - 0.82, x_sp + 3.0, y_vb + 0.82)
    box(VCCA, "TM1", "TM1", x_sp, y_vb - 0.82, x_sp + 3.0, ymc + 1.5)
    # Y: XR1's left contact, Metal2 down the gap to the emitter bar's height, left into the bar,
    # and down to XR2's left contact; XR2's right contact to the ground plane
    Y.box("M1", "M1", r1l.left, r1l.bottom, r1l.right, r1l.top)
    Y.box("M2", "M2", r1l.left, qe_.bottom, r1l.right, r1l.top)
    Y.box("M2", "M2", qe_.left + 0.3, qe_.bottom, r1l.right, qe_.top)
    Y.box("M1", "M1", r2l.left, r2l.bottom, r2l.right, r2l.top)
    Y.box("M2", "M2", r2l.left, r2l.bottom, r2l.right, qe_.top)
    GND.box("M1", "M1", r2r.left, r2r.bottom, r1_box.left - 0.5, r2r.top)    # out to the plane

    # ---- the ground plane: Metal1 over the whole cell but the devices and the MIM insides, 0.6 um
    # from every other net's Metal1 and 3 um from every metal of an RF net; whole 3 um holes every
    # 20 um (no Metal1 wider than the 30 um slit rule)
    area = pya.Region(top.bbox())
    other, rf = pya.Region(), pya.Region()
    for n, w in N.items():
        if w is GND:
            continue
        other += w.metal["M1"]
        if n in RF:
            for m in ORDER:
                rf += w.metal[m]
    um_ = lambda v: round(v / dbu)  # noqa: E731
    plane = area - keep - other.sized(um_(0.6)) - rf.sized(um_(3.0))
    plane = plane.sized(um_(-0.4)).sized(um_(0.4))
    plane = plane.merged().interacting(GND.metal["M1"])
    plane = (plane + GND.metal["M1"]).sized(um_(0.2)).sized(um_(-0.2))
    plane = plane - keep - other.sized(um_(0.4)) - rf.sized(um_(2.8))
    holes = pya.Region()
    bx = top.bbox()
    step, hole = um_(20), um_(3)
    for x in range(bx.left + step // 2, bx.right, step):
        for y in range(bx.bottom + step // 2, bx.top, step):
            holes.insert(pya.Box(x, y, x + hole, y + hole))
    plane -= holes.inside(plane.sized(um_(-2.0)))
    GND.region("M1", "M1", plane)

    for n in N.values():
        n.draw()
    # ports, on metal in the top cell: the RF ports on their TopMetal1 landings, LD and VCCA side by
    # side on the top edge, VB1 at the bottom edge, GND on the ground plane
    B.port("TM1", 0.0, y_b_port)
    E.port("TM1", 0.0, y_e_port)
    OUT.port("TM1", 0.0, y_out_port)
    LD.port("TM1", 0.0, snap(y_top - 0.8))
    VCCA.port("TM1", 5.5, snap(y_top - 0.8))
    VB1.port("M2", 0.0, snap(y_bot + 0.5), 0.6)
    g = cd[0][1]["ring"]
    GND.port("M1", snap(g.right - 1.0), snap(g.bottom + 10.0))
    # names (labels, no pins) for the emitter nodes, as the schematic's EI1-EI4, left to right: the
    # extraction then keeps them, and the benches probe them as on the schematic
    for k, x in enumerate(xe):
        top.shapes(ly.layer(METALS["M2"], TEXT)).insert(pya.DText(f"EI{k + 1}", x, snap(y_re_top + 0.6)))
    return top


CELLS = {"esd_half": esd_half, "stage2": stage2, "stage1": stage1}

def main(names):
    os.makedirs("build/gds", exist_ok=True)
    for name in names or CELLS:
        if name not in CELLS:
            sys.exit(f"layout/core.py: no cell {name}; the cells drawn here are {' '.join(CELLS)}")
        ly = pya.Layout()
        ly.technology_name = "sg13g2"
        ly.dbu = 0.001
        CELLS[name](ly)
        ly.write(f"build/gds/{name}.gds")
        print(f"layout/core.py: wrote build/gds/{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1:])
