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
    # lvs clean with all six at 1.4 x and at 0.7 x their values here (each against a schematic
    # with the same values; design notes, stage-two layout, the re-drawing).
    SIZE = {
        "XREQ": {"w": 2.0, "l": 20.44},            # R_EQ 2.3 kohm
        "XCEQ": {"w": 6.716},                      # C_EQ ~46 fF
        "XCC": {"w": 25.25},                       # C_C 0.6 pF
        "XRB": {"w": 0.5, "l": 15.48, "n": 3},     # RB_U 8 kohm
        "XQ": {"Nx": 3},                           # CE, four instances
        "XRE": {"w": 1.0, "l": 0.765, "n": 3},     # RE_U 267 ohm, per CE
        "XCE": {"w": 6.336},                       # C_E ~70 fF per CE
        "XQC": {"Nx": 8},                          # CB, two instances
        "XQD": {"Nx": 1},                          # the CB base's diode
        "XR1": {"w": 1.0, "l": 41.0},              # 10.5 kohm
        "XR2": {"w": 1.0, "l": 30.27},             # 7.8 kohm
        "XR3": {"w": 1.0, "l": 78.04},             # 20 kohm
        "XCX": {"w": 10.0, "n": 8},                # CB base bypass units
        "XRBL": {"w": 1.0, "l": 38.89},            # 10 kohm bleeder
        "XRL": {"w": 10.0, "l": 3.2},              # R_L 100 ohm, drawn as two halves of w / 2
        "XCO": {"w": 23.15},                       # C_O 0.6 pF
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
    # on the far side, away from LD's channel), TopMetal1 from each XCB stack up into its array's
    # lower corner; two more units left of C_E1 / C_E2, their spine on the 2 x 2 array's
    y_x = snap(max(ceu[1]["box"].top, ceu[4]["box"].top) + 0.8)
    pit = snap(S["XCX"]["w"] + 2 * 5.6 + 0.8)
    lx = s2_array(top, xcb, gnd, S["XCX"]["w"], snap(-x_fl - 2 * pit + 0.8), y_x, 2, 2, "right")
    rx = s2_array(top, xcb, gnd, S["XCX"]["w"], x_fl, y_x, 1, 2, "right")   # spine away from LD
    lx2 = s2_array(top, xcb, gnd, S["XCX"]["w"], lx.left, snap(y_x - 2 * pit), 1, 2, "right")
    xcb.box("TM1", "TM1", lx2.right - BAND, lx2.bottom, lx2.right, lx.bottom + BAND)
    for sx, arr in ((-1, lx), (1, rx)):
        xcb.box("TM1", "TM1", sx * (xs_st - 0.82), yx - 0.82, sx * (xs_st + 0.82), arr.bottom + BAND)
        xcb.box("TM1", "TM1", sx * (xs_st - 0.82), arr.bottom, sx * x_fl + sx * BAND, arr.bottom + BAND)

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


CELLS = {"esd_half": esd_half, "stage2": stage2}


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
