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


def stage2(ly):
    """Stage two of the LNA (cells/stage2.spice): the interstage equaliser (R_EQ || C_EQ, then C_C
    into the bases), four common-emitter npn13G2 (Nx = 4) with their R_E || C_E, the common-base
    pair (Nx = 8), its base bias and bypass, the load, the output MIM and the VCCA decoupling.

    The signal runs up the middle (x = 0): IN at the bottom, the equaliser, C_C, the base net B2
    up a Metal5 channel to the row of four CE, MID to the CB pair above them, C2 up to C_O and
    OUT at the top. Beside the CB row the cascode-base bypass (two 2 x 2 arrays of C_X); R_L right
    of C_O, the VCCA RF decoupling (2 x 2 C_V) right over R_L's top and the damped bulk branch
    (R_D, 2 x 2 C_D) above that; the base bias of the CB (R3, the diode XQD, R1, R2) right of the
    bypass array. A Metal1 ground plane fills the cell between the devices."""
    # Every device size (cells/stage2.spice), name -> PCell parameters in um. The values that the
    # re-tune moves (R_L and R_EQ length, C_E, C_EQ, C_C and C_O side) are placed with room for
    # GROW times their value: a MIM 40 % larger in side, a resistor 30 % longer still fits, with
    # every place below computed from this table (checked with all six grown, and all six at 0.7
    # times their value: DRC and LVS clean). rppd lengths are drawn on the 5 nm grid (res).
    SIZE = {
        "XREQ": {"w": 2.0, "l": 20.44},    # R_EQ 2.3 kohm
        "XCEQ": {"w": 6.716},              # C_EQ ~46 fF
        "XCC": {"w": 25.25},               # C_C 0.6 pF
        "XRB": {"w": 0.5, "l": 15.478},    # RB_U 8 kohm, four in parallel
        "XQ": {"Nx": 4},                   # CE, four instances
        "XRE": {"w": 1.0, "l": 1.284},     # RE_U 400 ohm, four in parallel per CE
        "XCE": {"w": 6.336},               # C_E ~70 fF per CE
        "XQC": {"Nx": 8},                  # CB, two instances
        "XQD": {"Nx": 1},                  # the CB base's diode
        "XR1": {"w": 1.0, "l": 41.0},      # 10.5 kohm
        "XR2": {"w": 1.0, "l": 30.27},     # 7.8 kohm
        "XR3": {"w": 1.0, "l": 78.04},     # 20 kohm
        "XCX": {"w": 10.0},                # CB base bypass, eight units
        "XRBL": {"w": 1.0, "l": 38.89},    # 10 kohm bleeder
        "XRL": {"w": 10.0, "l": 3.2},      # R_L 100 ohm
        "XCO": {"w": 23.15},               # C_O 0.6 pF
        "XCV": {"w": 20.0},                # VCCA RF decoupling, four units
        "XRD": {"w": 20.0, "l": 0.63},     # 11.7 ohm damping
        "XCD": {"w": 40.0},                # bulk, four units
    }
    GROW = {"XREQ": 1.3, "XRL": 1.3, "XCE": 1.4, "XCEQ": 1.4, "XCC": 1.4, "XCO": 1.4}

    def ring_max(name):  # the widest ring outline the re-tune may ask for
        return snap(SIZE[name]["w"] * GROW.get(name, 1.0) + 2 * 5.6)

    top = ly.create_cell("stage2")
    N = {name: Net(top, name) for name in
         ("IN", "NEQ", "B2", "VB2", "MID", "XCB", "Y", "C2", "OUT", "VCCA", "VD", "GND",
          "EI1", "EI2", "EI3", "EI4")}
    gnd = N["GND"]

    # ---- the CE row: four Nx = 4 at y = 0, collectors up, bases down, one pitch P apart: the
    # widest C_E ring under each one plus 0.8 um. Each emitter runs straight down on Metal2 to its
    # four R_E units and its C_E, alike for all four (the same R_E, C_E and paths).
    P = int((ring_max("XCE") + 0.8) * 10 + 0.999) / 10
    xs = [(k - 1.5) * P for k in range(4)]
    off = (SIZE["XQ"]["Nx"] - 1) * 1.85 / 2  # the emitters' middle from the device's origin
    ce = [npn(top, SIZE["XQ"]["Nx"], x - off, 0.0) for x in xs]
    y_ret = -6.9            # top of the R_E units' upper contacts
    y_cem = -10.4           # top of the C_E rings, which grow down
    for k, (x, q) in enumerate(zip(xs, ce)):
        ei = N[f"EI{k + 1}"]
        ei.box("M2", "M2", x - 1.0, y_ret - 0.3, x + 1.0, q["e"].top - 0.1)     # emitter strap
        rl = SIZE["XRE"]["l"]
        for dx in (-3.5, -1.5, 0.5, 2.5):   # four RE_U side by side, 2 um apart, under the strap
            lo, hi = res(top, SIZE["XRE"]["w"], rl, x + dx, y_ret - 0.43 - rl)
            gnd.box("M1", "M1", lo.left, y_cem - 1.0, lo.right, lo.top)         # down to the C_E ring
        ei.box("M1", "M2", x - 3.48, y_ret - 0.3, x + 3.48, y_ret + 0.7)       # over the upper contacts
        cap = mim(top, SIZE["XCE"]["w"], x, y_cem, "up", 0.5, 1.0)              # C_E, top plate up to EI
        ei.box("M3", "TM1", x - 1.05, y_ret - 1.0, x + 1.05, y_ret + 1.1)
        ei.box("TM1", "TM1", x - 1.5, cap["plus"].bottom, x + 1.5, y_ret + 1.1)
        gnd.region("M1", "M1", cap["ring"])
        stack(gnd, cap["minus"], "M1", "M5")

    # ---- B2, an H on Metal5 (1 um): the channel from C_C feeds a trunk under the row in its
    # middle; at each pair's gap (x = -P, +P) a riser to a branch under the two bases that face
    # that gap, each met by a small stack at its base strip's end. Every base sees the same path
    # from C_C (trunk P, riser, half a branch); no Metal1 wiring, which costs the most per um.
    b2 = N["B2"]
    y_br = -2.45            # bottom of the branches and of the stacks at the base ends
    y_b2 = -4.4             # bottom of the trunk
    for qa, qb, xg in ((ce[0], ce[1], -P), (ce[2], ce[3], P)):
        for q, sd in ((qa, 1), (qb, -1)):   # the end of each base strip that faces the gap
            xe = q["b"].right if sd > 0 else q["b"].left
            pad = pya.DBox(min(xe - sd * 0.2, xe + sd * 0.8), y_br, max(xe - sd * 0.2, xe + sd * 0.8), y_br + 1.0)
            b2.box("M1", "M1", pad.left, pad.bottom, pad.right, q["b"].top)
            stack(b2, pad, "M1", "M5")
        b2.box("M5", "M5", qa["b"].right - 0.2, y_br, qb["b"].left + 0.2, y_br + 1.0)    # branch
        b2.box("M5", "M5", xg - 0.5, y_b2, xg + 0.5, y_br + 1.0)                        # riser
    b2.box("M5", "M5", -P - 0.5, y_b2, P + 0.5, y_b2 + 1.0)                              # trunk

    # ---- the base feed (4 x RB_U) across under the row, left of the channel: B2 ends at the
    # channel, VB2 ends at the left, where the port is.
    y_rb = snap(y_cem - ring_max("XCE") - 1.2)    # 1.2 um under the widest C_E ring
    rbs = [res(top, SIZE["XRB"]["w"], SIZE["XRB"]["l"], -2.6, y_rb - 0.7 - 1.4 * i, across=True)
           for i in range(4)]
    lo_y, hi_y = rbs[-1][0].bottom, rbs[0][0].top
    ym = snap((lo_y + hi_y) / 2)
    b2.box("M1", "M1", rbs[0][1].left, lo_y, rbs[0][1].right, hi_y)
    b2.box("M1", "M1", rbs[0][1].left, ym - 0.5, 0.5, ym + 0.5)
    b2.box("M1", "M5", -0.5, ym - 0.5, 0.5, ym + 0.5)
    N["VB2"].box("M1", "M2", rbs[0][0].right - 1.0, lo_y, rbs[0][0].right, hi_y)

    # ---- C_C, top plate (B2) up; the channel (Metal5, 1 um) from its feed to the trunk.
    y_cct = snap(lo_y - 1.6)                        # top of C_C's ring
    cc = mim(top, SIZE["XCC"]["w"], 0.0, y_cct, "up", 0.5, 1.0)
    b2.box("M5", "TM1", -1.05, cc["plus"].bottom, 1.05, cc["plus"].bottom + 2.1)
    b2.box("M5", "M5", -0.5, y_cct, 0.5, y_b2 + 1.0)
    gnd.region("M1", "M1", cc["ring"])

    # ---- the equaliser under C_C: C_EQ (top plate IN down, bottom plate NEQ up to C_C's), R_EQ
    # beside it from NEQ (top) down to IN.
    ceq = mim(top, SIZE["XCEQ"]["w"], 0.0, cc["box"].bottom - 0.8, "down", 0.5, 1.0)
    gnd.region("M1", "M1", ceq["ring"])
    neq = N["NEQ"]
    neq.box("M5", "M5", -1.5, ceq["minus"].bottom, 1.5, cc["minus"].top)
    x_req = snap(ceq["box"].right + 1.0)
    lreq = SIZE["XREQ"]["l"]
    yq_top = ceq["box"].top - 0.3                  # top of R_EQ's upper contact
    lo, hi = res(top, SIZE["XREQ"]["w"], lreq, x_req, yq_top - 0.43 - lreq)
    neq.box("M1", "M5", hi.left, yq_top - 0.3, hi.right, yq_top + 0.7)
    neq.box("M5", "M5", 0.0, yq_top - 0.3, hi.right, yq_top + 0.7)
    inn = N["IN"]
    y_in = min(lo.bottom - 1.8, ceq["box"].bottom - 2.6)
    inn.box("M1", "M1", lo.left, y_in, lo.right, lo.top)
    xc_ = lo.center().x
    inn.box("M2", "M4", xc_ - 0.5, y_in, xc_ + 0.5, y_in + 1.0)
    inn.box("M5", "TM1", xc_ - 1.05, y_in, xc_ + 1.05, y_in + 2.1)
    inn.box("TM1", "TM1", -1.05, y_in, xc_ + 1.05, y_in + 2.1)
    inn.box("TM1", "TM1", ceq["plus"].left, y_in, ceq["plus"].right, ceq["plus"].top)   # as wide as the feed

    # ---- MID: each CE collector strip grown up on Metal1, one Metal2 line over all four (and on
    # to the bleeder), a 2 um strap up from it into each CB emitter bar.
    mid = N["MID"]
    y_mid = 1.55                                   # 0.78 um clear of the CE emitter bars
    for q in ce:
        mid.box("M1", "M1", q["c"].left, q["c"].bottom, q["c"].right, y_mid + 1.05)
    x_rbl = ce[0]["c"].left - 4.6
    mid.box("M2", "M2", x_rbl, y_mid, ce[3]["c"].right, y_mid + 1.05)
    lo, hi = res(top, SIZE["XRBL"]["w"], SIZE["XRBL"]["l"], x_rbl, y_mid + 1.65)   # bleeder, up
    mid.box("M1", "M1", lo.left, y_mid, lo.right, lo.top)
    gnd.box("M1", "M1", hi.left, hi.bottom, hi.right, hi.top + 1.5)

    # ---- the CB pair, one above each CE pair, its emitter bar over the gap of that pair.
    y_cb = 8.3
    offc = (SIZE["XQC"]["Nx"] - 1) * 1.85 / 2
    cb = [npn(top, SIZE["XQC"]["Nx"], sx * P - offc, y_cb) for sx in (-1, 1)]
    for sx, q in zip((-1, 1), cb):
        mid.box("M2", "M2", sx * P - 1.0, y_mid, sx * P + 1.0, q["e"].bottom + 0.3)

    # ---- XCB: the two CB base strips joined and widened by one Metal1 strip under the pair, led out
    # at both outer ends to a stack each and on TopMetal1 into the bypass array beside it (2 x 2 C_X
    # each side, PLUS feeds down, TopMetal1 over the bands).
    xcb = N["XCB"]
    x_arr = snap(P * 1.5 + ring_max("XCE") / 2 + 4.0)     # inner edge of each bypass array
    y_arr = snap(y_cem - ring_max("XCE") + 0.4)
    xcb.box("M1", "M1", cb[0]["b"].left, cb[0]["b"].bottom - 0.9, cb[1]["b"].right, cb[0]["b"].top)  # both bases
    for sx, q in zip((-1, 1), cb):
        xo = q["b"].left if sx < 0 else q["b"].right
        xe = xo - 5.15 if sx < 0 else xo + 5.15
        xcb.box("M1", "M1", min(xo, xe), q["b"].bottom - 0.9, max(xo, xe), q["b"].top)
        st = pya.DBox(min(xe, xe - sx * 2.1), y_cb - 2.65, max(xe, xe - sx * 2.1), y_cb - 0.55)
        stack(xcb, st)
        xa = -(x_arr + BAND) if sx < 0 else x_arr + BAND
        xcb.box("TM1", "TM1", min(st.left, xa), st.bottom, max(st.right, xa), st.top)
    grid(top, xcb, gnd, SIZE["XCX"]["w"], -x_arr - 2 * (SIZE["XCX"]["w"] + 11.2) - 0.8, y_arr, 2, 2)
    out_r = grid(top, xcb, gnd, SIZE["XCX"]["w"], x_arr, y_arr, 2, 2)

    # ---- C2: each CB collector strip grown up, one Metal2 line over both; a stack at x = 0 and
    # TopMetal1 (2.1 um) up to the feed of C_O, whose ring sits just above the CB row; R_L right of
    # C_O, over CB2's collector, its lower contact on a short Metal2 strap.
    c2 = N["C2"]
    y_c2 = y_cb + 1.5                              # 0.73 um clear of the CB emitter bars
    for q in cb:
        c2.box("M1", "M1", q["c"].left, q["c"].bottom, q["c"].right, y_c2 + 1.1)
    c2.box("M2", "M2", cb[0]["c"].left, y_c2, cb[1]["c"].right, y_c2 + 1.1)
    y_co = y_cb + 4.6                              # bottom of C_O's ring, 0.8 um over the CB row
    co = mim(top, SIZE["XCO"]["w"], 0.0, y_co, "down", 0.5, 0.0)
    gnd.region("M1", "M1", co["ring"])
    c2.box("M3", "M4", -0.5, y_c2, 0.5, y_c2 + 1.1)
    c2.box("M5", "M5", -1.05, y_c2, 1.05, y_c2 + 2.1)
    c2.box("TM1", "TM1", -1.05, y_c2, 1.05, co["plus"].top)
    N["OUT"].box("M5", "M5", co["minus"].left, co["minus"].bottom, co["minus"].right, co["minus"].top)
    x_rl = snap(ring_max("XCO") / 2 + 0.8)         # right of the widest C_O
    y_rl = y_cb + 5.0                              # R_L's body starts here, up
    lo, hi = res(top, SIZE["XRL"]["w"], SIZE["XRL"]["l"], x_rl, y_rl)
    c2.box("M1", "M1", lo.left, lo.bottom - 0.7, lo.right, lo.top)
    c2.box("M2", "M2", lo.left, lo.bottom - 0.7, lo.right, lo.top)
    c2.box("M2", "M2", lo.left, y_c2, lo.left + 3.0, lo.bottom - 0.7)

    # ---- VCCA: the decoupling array (2 x 2 C_V) right over R_L, whose upper contact is stacked up
    # into the array's lower TopMetal1 band; R_D above that array into the bulk array (2 x 2 C_D):
    # its lower contact on VCCA, its upper one on VD, each led out left to its own stack.
    vcca, vd = N["VCCA"], N["VD"]
    x_cv = x_rl
    y_cv = snap(y_rl + SIZE["XRL"]["l"] * GROW["XRL"] + 0.43 + 1.6)   # over the longest R_L
    cv = grid(top, vcca, gnd, SIZE["XCV"]["w"], x_cv, y_cv, 2, 2)
    st = pya.DBox(x_cv + 1.5, hi.top + 0.8 - 2.1, x_cv + 3.6, hi.top + 0.8)
    vcca.box("M1", "M1", hi.left, hi.bottom, hi.right, hi.top + 0.8)
    vcca.box("M2", "M2", hi.left, hi.bottom, hi.right, hi.top + 0.8)
    vcca.box("M3", "M4", st.left, hi.bottom, st.right, hi.top + 0.8)
    vcca.box("M5", "TM1", st.left, st.bottom, st.right, st.top)
    vcca.box("TM1", "TM1", st.left, st.bottom, st.right, y_cv + BAND)
    y_rd = cv.top + 1.7                            # R_D's body, 20 um across, 0.63 um up
    x_rd = x_cv + 4.0
    lo, hi = res(top, SIZE["XRD"]["w"], SIZE["XRD"]["l"], x_rd, y_rd)
    vcca.box("M1", "M1", x_cv - 3.2, cv.top + 0.8, lo.right, lo.top)
    stack(vcca, pya.DBox(x_cv - 3.3, cv.top - 1.3, x_cv - 1.2, cv.top + 0.8))
    vcca.box("TM1", "TM1", x_cv - 3.3, cv.top - 1.3, x_cv + BAND, cv.top + 0.8)
    y_cd = hi.top + 1.4
    vd.box("M1", "M1", x_cv - 7.6, hi.bottom, hi.right, y_cd - 0.8)
    stack(vd, pya.DBox(x_cv - 7.7, hi.bottom - 0.4, x_cv - 5.6, hi.bottom + 1.7))
    vd.box("TM1", "TM1", x_cv - 7.7, hi.bottom - 0.4, x_cv - 5.6, y_cd + BAND)
    vd.box("TM1", "TM1", x_cv - 7.7, y_cd, x_cv + BAND, y_cd + BAND)
    grid(top, vd, gnd, SIZE["XCD"]["w"], x_cv, y_cd, 2, 2)

    # ---- the CB base bias right of the right bypass array: R3 (XCB up to VCCA), the diode XQD
    # (collector and base on XCB, emitter Y), R1 (Y up to VCCA) and R2 (Y down to GND).
    y_ = N["Y"]
    x3 = out_r.right + 1.4
    lo3, hi3 = res(top, SIZE["XR3"]["w"], SIZE["XR3"]["l"], x3, 1.0)
    stx = pya.DBox(x3, -1.6, x3 + 2.1, 0.5)
    stack(xcb, stx)
    xcb.box("M1", "M1", lo3.left, stx.bottom, lo3.right, lo3.top)
    xcb.box("TM1", "TM1", out_r.right - BAND, stx.bottom, stx.right, stx.top)
    xqd = x3 + 6.0
    qd = place(top, "npn13G2", SIZE["XQD"], xqd, -2.0)
    strips = sorted(qd["M1"], key=lambda s: s.center().y)         # base strip, collector strip
    xj = xqd - 2.4
    for s in strips:
        xcb.box("M1", "M1", xj, s.bottom, s.right, s.top)
    xcb.box("M1", "M1", xj, strips[0].bottom, xj + 0.8, strips[1].top)
    xcb.box("M1", "M1", stx.left, stx.bottom, xj + 0.8, stx.bottom + 0.85)
    e = qd["M2"][0]
    ecy = snap(e.center().y)
    x1 = xqd + 5.0
    lo1, hi1 = res(top, SIZE["XR1"]["w"], SIZE["XR1"]["l"], x1, ecy + 1.03)
    lo2, hi2 = res(top, SIZE["XR2"]["w"], SIZE["XR2"]["l"], x1, ecy - 0.9 - 0.43 - SIZE["XR2"]["l"])
    y_.box("M2", "M2", e.left, ecy - 0.5, x1 + 1.0, ecy + 0.5)
    y_.box("M1", "M1", lo1.left, hi2.bottom, lo1.right, lo1.top)
    gnd.box("M1", "M1", lo2.left, lo2.bottom - 1.5, lo2.right, lo2.top)
    for hi_ in (hi1, hi3):   # R1's and R3's upper contacts: a stack each, TopMetal1 left to the C_V array
        st = pya.DBox(hi_.center().x - 1.05, hi_.bottom, hi_.center().x + 1.05, hi_.bottom + 2.1)
        vcca.box("M1", "M1", hi_.left, hi_.bottom, hi_.right, st.top)
        stack(vcca, st)
        vcca.box("TM1", "TM1", cv.right - BAND, st.bottom, st.right, st.top)

    # ---- the ground plane, then every net's wiring and the ports; the four emitter nets are
    # also named by a label (text only, no pin): the four slices are alike, and the labels tell
    # the extraction which is EI1 .. EI4, the names the benches probe.
    ground_plane(top, gnd, [n for name, n in N.items() if name != "GND"])
    for n in N.values():
        n.draw()
    inn.port("TM1", 0.0, y_in + 1.05, 1.6)
    m = co["minus"]
    N["OUT"].port("M5", snap(m.center().x), snap(m.center().y), 1.6)
    N["VB2"].port("M2", rbs[0][0].right - 0.5, ym, 0.8)
    vcca.port("TM1", cv.left + 1.0, snap((cv.bottom + cv.top) / 2), 1.6)
    gnd.port("M1", out_r.left + 1.0, out_r.bottom + 1.0, 1.6)
    for k, x in enumerate(xs):
        top.shapes(ly.layer(METALS["M2"], TEXT)).insert(pya.DText(f"EI{k + 1}", x, y_ret + 2.0))
    return top


CELLS = {"esd_half": esd_half, "stage2": stage2}
def stage1(ly):
    """Stage one of the LNA (cells/stage1.spice): the cascode npn13G2 stage with its emitter
    resistors and C_E units, base feed, cascode-base network and bypass, mid-node bleeder, load,
    and the VCCA decoupling (RF units and the damped bulk branch). Its inductors are not here:
    B, E and OUT are their ports (TopMetal1 landing pads), VB1 the bias line's.

    Floor plan, bottom up: one column per CE instance (its R_E units, its C_E unit, the device),
    the same column four times at one pitch, the C_E bottom plates (E) joined plate to plate;
    the base bus (B) between the C_E row and the devices, fed at its centre; the mid-node bus
    (MID) over the collectors; the CB pair at the centre with the cascode-base bypass units on
    both sides; the load right above the CB collectors; the VCCA units from the load's top up;
    the damped bulk branch on top; the cascode-base bias in the left corner; a Metal1 ground
    plane under all of it. RF wiring is on Metal4/Metal5 and narrow: Magic's fringe capacitance
    (27-37 aF/um an edge on every metal) outweighs the area term, so a narrow Metal5 line costs
    less than a TopMetal1 one; TopMetal1 carries the emitter drops, the ports' landing pads and
    the AC-grounded nets. Extracted wiring (signoff extract, each net's sum to every other
    node): B 16.1, E 36.3, MID 23.8, OUT 13.7 fF (docs/design-notes.md, stage one layout).
    """
    # ---- every device size (um): name -> PCell parameters. cells/stage1.spice holds the same
    # values (bent resistors as the PCell's l and b); change both together.
    size = {
        "XQ": {"Nx": 3},                          # XQ1-XQ4: common-emitter core, 3 emitters each
        "XQC": {"Nx": 8},                         # XQC, XQC2: common-base pair
        "XQD": {"Nx": 1},                         # cascode-base diode
        "XRB": {"w": 0.5, "l": 15.48},            # XRB1-XRB3: RB_U base-feed unit, 8 kohm (*)
        "XRE": {"w": 1.0, "l": 1.285},            # XRE1A-XRE4C: RE_U, 400 ohm, 3 a CE (*)
        "XCE": {"w": 11.68, "l": 11.68},          # XCE1-XCE4: C_E, one RF MIM a CE
        "XR1": {"w": 1.0, "l": 20.365, "b": 1},   # divider top, 10.8 kohm
        "XR2": {"w": 1.0, "l": 14.5, "b": 1},     # divider bottom, 7.8 kohm
        "XR3": {"w": 1.0, "l": 18.56, "b": 3},    # cascode-base feed, 20 kohm
        "XRBL": {"w": 1.0, "l": 5.425, "b": 5},   # mid-node bleeder, 10 kohm
        "XRL": {"w": 8.0, "l": 3.8},              # load, 126 ohm
        "XCX": {"w": 10.0, "l": 10.0},            # XCX1-XCX8: cascode-base bypass units
        "XCV": {"w": 20.0, "l": 20.0},            # XCV1-XCV4: VCCA RF decoupling units
        "XRD": {"w": 20.0, "l": 0.63},            # damping resistor of the bulk branch
        "XCD": {"w": 40.0, "l": 40.0},            # XCD1-XCD4: bulk decoupling
    }
    # (*) The units' schematic lengths (15.478, 1.284 um) are off the kit's 5 nm drawing grid
    # (the PCell then puts contacts off grid, a DRC error); they are drawn on the nearest grid
    # point, 0.013 % and 0.078 % longer, which LVS accepts (sizes within 1 %).
    # Room for the re-tune. C_E's place (and so the column pitch and every RF line that spans
    # the row) is drawn for a side of 16.4 um (1.4 x 11.68), the load's for a length of 5.0 um
    # (1.3 x 3.8); a larger value stops here. Everything else is placed from its own size.
    S_CE, L_RL = 16.4, 5.0
    s_ce, s_cx, s_cv, s_cd = (size[k]["w"] for k in ("XCE", "XCX", "XCV", "XCD"))
    if s_ce > S_CE or size["XRL"]["l"] > L_RL:
        sys.exit("layout/core.py: stage1: C_E or the load outgrows its place (S_CE, L_RL)")

    top = ly.create_cell("stage1")
    net = {n: Net(top, n) for n in ("B", "E", "OUT", "VB1", "VCCA", "GND", "MID", "XCB", "Y",
                                    "VD", "EI1", "EI2", "EI3", "EI4")}
    B, E, OUT, VB1, VCCA, GND, MID, XCB, Y, VD = (net[n] for n in (
        "B", "E", "OUT", "VB1", "VCCA", "GND", "MID", "XCB", "Y", "VD"))
    dbu = ly.dbu
    keep = pya.Region()   # device areas that the ground plane stays out of
    R0, R90, R180, R270, M90 = (pya.DTrans.R0, pya.DTrans.R90, pya.DTrans.R180,
                                pya.DTrans.R270, pya.DTrans.M90)

    def um(v):
        return f"{v:g}u"

    def grid(v):                        # the kit's 5 nm drawing grid
        return round(v / 0.005) * 0.005

    def res(name, turn, left=None, bottom=None, top_=None):
        """One rppd of the table, its (turned) outline's lower-left (or top) at the point given.
        Returns its two Metal1 terminals and its outline."""
        p = size[name]
        params = {"w": um(p["w"]), "l": um(p["l"]), **({"b": p["b"]} if "b" in p else {})}
        bb = ly.create_cell("rppd", "SG13_dev", params).dbbox().transformed(
            pya.DCplxTrans(pya.DTrans(turn, pya.DVector())))
        y = bottom - bb.bottom if top_ is None else top_ - bb.top
        pins = place(top, "rppd", params, grid(left - bb.left), grid(y), turn)
        box = pins["cell"].dbbox().transformed(pins["trans"])
        keep.insert(box.enlarged(0.4, 0.4).to_itype(dbu))
        return pins["M1"], box

    def mim(name, turn, left, bottom, minus_gnd=True):
        """One cap_rfcmim of the table, its guard ring's lower-left at (left, bottom). Returns
        its ring, MIM, top-plate (TopMetal1) outlines. A grounded bottom plate (MINUS) is tied
        to the ring through Metal1-Metal5 along the ring's side under the MINUS feed."""
        s = size[name]["w"]
        rot = pya.DCplxTrans(pya.DTrans(turn, pya.DVector()))
        rb = pya.DBox(-5.6, -5.6, s + 5.6, s + 5.6).transformed(rot)
        pins = place(top, "rfcmim", {"w": um(s), "l": um(size[name]["l"])},
                     grid(left - rb.left), grid(bottom - rb.bottom), turn)
        t = pins["trans"]
        m = {"ring": pya.DBox(-5.6, -5.6, s + 5.6, s + 5.6).transformed(t),
             "mim": pya.DBox(0, 0, s, s).transformed(t),
             "plate": pya.DBox(-5.6, 0.36, s - 0.36, s - 0.36).transformed(t)}
        GND.region("M1", "M1", ring(top, pins))
        keep.insert(m["ring"].enlarged(-2.0, -2.0).to_itype(dbu))   # inside the ring
        if minus_gnd:
            st = pya.DBox(s + 3.6, -0.6, s + 5.6, s + 0.6).transformed(t)
            GND.box("M1", "M5", st.left, st.bottom, st.right, st.top)
        return m

    def bjt(name, x, y):
        """One npn13G2 of the table, origin (first emitter) at (x, y), unturned: base strip
        below, emitter bar (Metal2) in the middle, collector strip above."""
        nx = size[name]["Nx"]
        place(top, "npn13G2", {"Nx": nx}, x, y)
        keep.insert(pya.DBox(x - 3.35, y - 3.33, x + (nx - 1) * 1.85 + 3.35, y + 3.78)
                    .enlarged(0.4, 0.4).to_itype(dbu))
        return x + (nx - 1) * 0.925   # the centre of its emitters

    # ---- the four CE columns: one pitch, each column a copy of the first --------------------
    F_CE = S_CE + 11.2                 # C_E's place with its guard ring
    P = F_CE + 0.8                     # column pitch (guard rings 0.8 apart)
    xcs = [-1.5 * P, -0.5 * P, 0.5 * P, 1.5 * P]
    f_ce = s_ce + 11.2
    y_ring = -7.6                      # top of every C_E guard ring (its top-plate feed side)
    l_re = size["XRE"]["l"]
    plates = []
    for k, x in enumerate(xcs):
        ei = net[f"EI{k + 1}"]
        bjt("XQ", x - 1.85, 0.0)
        # base: a 1 um Metal1 tab down from the strip, Metal2-Metal4 0.8 um under the emitter
        # bar, then Metal4 down to the base bus
        B.box("M1", "M1", x - 0.5, -2.6, x + 0.5, -1.02)
        B.box("M2", "M4", x - 0.5, -2.6, x + 0.5, -1.6)
        B.box("M4", "M4", x - 0.5, -4.6, x + 0.5, -1.6)
        # collector: a 1 um Metal1 tab up from the strip, Metal2-Metal5 1.2 um over the bar
        MID.box("M1", "M1", x - 0.5, 1.02, x + 0.5, 3.0)
        MID.box("M2", "M5", x - 0.5, 2.0, x + 0.5, 3.0)
        # emitter: up the bar to Metal4, Metal5 and TopMetal1 2.2 um high, then one 3 um
        # TopMetal1 drop over the base strip and the base bus onto C_E's top-plate feed
        ei.box("M2", "M4", x - 1.5, -0.785, x + 1.5, 0.77)
        ei.box("M5", "TM1", x - 1.5, -1.1, x + 1.5, 1.1)
        ei.box("TM1", "TM1", x - 1.5, y_ring - 1.0, x + 1.5, 1.1)
        # C_E turned so that its top-plate feed faces up (the device) and its bottom plate
        # (E) down; its ring is a ground tie
        m = mim("XCE", R270, x - f_ce / 2, y_ring - f_ce, minus_gnd=False)
        plates.append((x - s_ce / 2 - 0.6, x + s_ce / 2 + 0.6, m))
        rb = m["ring"].bottom
        # the three R_E units right under C_E's ring, turned: their E ends up, on C_E's bottom
        # plate (Metal5 up into its feed), their EI ends down, on a TopMetal1 strip that comes
        # down from C_E's top plate (DC only: at RF C_E shorts R_E)
        oy = rb - 2.23
        for j in range(3):
            res("XRE", R180, x + 0.5 + 1.9 * j, top_=oy + 0.61)
        E.box("M1", "M1", x + 0.72, oy + 0.13, x + 5.48, oy + 1.2)
        E.box("M2", "M5", x + 0.72, oy + 0.3, x + 5.48, oy + 1.2)
        E.box("M5", "M5", x + 0.72, oy + 0.3, x + 5.48, rb + 0.5)
        ye = oy - l_re
        ei.box("M1", "M1", x + 0.72, ye - 1.2, x + 5.48, ye - 0.13)
        ei.box("M2", "M4", x + 0.72, ye - 1.2, x + 5.48, ye - 0.3)
        ei.box("M5", "TM1", x + 0.72, ye - 2.8, x + 3.2, ye - 0.3)
        ei.box("TM1", "TM1", x + 0.72, ye - 2.8, x + 3.2, m["plate"].bottom + 1.0)

    # ---- emitter node (E): the four C_E bottom plates joined side by side by 2 um Metal5
    # bridges across the guard rings at mid-height; the port (TopMetal1 pad) on the centre one
    y_e = (plates[0][2]["mim"].bottom + plates[0][2]["mim"].top) / 2
    for (_, r, _), (l, _, _) in zip(plates, plates[1:]):
        E.box("M5", "M5", r - 1.0, y_e - 1.0, l + 1.0, y_e + 1.0)
    E.box("M5", "TM1", -1.2, y_e - 1.2, 1.2, y_e + 1.2)

    # ---- base bus (B, Metal4, 1 um) under the devices, from the first base to the last; the
    # port (TopMetal1 pad) at its centre
    B.box("M4", "M4", xcs[0] - 0.5, -4.6, xcs[3] + 0.5, -3.6)
    B.box("M4", "TM1", -1.2, -5.3, 1.2, -2.9)

    # ---- base feed: the three RB_U units lengthwise between the two inner devices, their
    # left ends on B (Metal4 down to the bus), their right ends the VB1 port
    l_rb = size["XRB"]["l"]
    for yb in (-2.45, -0.95, 0.55):
        res("XRB", R270, -(l_rb + 1.22) / 2, yb)
    x_l, x_r = -l_rb / 2 - 0.13, l_rb / 2 + 0.13     # inner edges of the terminals
    B.box("M1", "M1", x_l - 1.0, -2.23, x_l, 1.23)
    B.box("M2", "M4", x_l - 1.0, -2.23, x_l, 1.23)
    B.box("M4", "M4", x_l - 1.0, -4.6, x_l, 1.23)
    VB1.box("M1", "M2", x_r, -2.23, x_r + 1.0, 1.23)

    # ---- mid-node (MID, Metal5, 1.5 um): a bus over the four collectors, one stem up to each
    # CB emitter bar; the bleeder at the bus's right end
    y_cb = 8.5
    MID.box("M5", "M5", xcs[0] - 0.5, 2.0, xcs[3] + 6.9, 3.5)
    _, bb = res("XRBL", R180, xcs[3] + 5.8, top_=3.9)
    MID.box("M1", "M1", bb.left + 0.22, 2.0, bb.left + 1.18, 3.7)       # its left terminal
    MID.box("M2", "M5", bb.left + 0.22, 2.0, bb.left + 1.18, 3.5)
    GND.box("M1", "M1", bb.right - 1.18, 3.4, bb.right - 0.22, 5.0)     # right one, to the ring

    # ---- the CB pair at the centre, 20.5 um apart, bases down (XCB), collectors up (OUT).
    # XCB leaves each base strip at the pair's outer end only (a Metal1 tab to the riser), so
    # no XCB metal runs along the emitter bars
    for ox, tab in ((-16.725, (-22.4, -16.725)), (3.775, (16.725, 22.4))):
        c = bjt("XQC", ox, y_cb)
        XCB.box("M1", "M1", tab[0], y_cb - 2.4, tab[1], y_cb - 1.02)
        MID.box("M2", "M5", c - 0.75, y_cb - 0.785, c + 0.75, y_cb + 0.77)
        MID.box("M5", "M5", c - 0.75, 2.0, c + 0.75, y_cb + 0.77)
        for a in (-0.925, 5.975, 12.875):            # three 1 um taps along each collector strip
            OUT.box("M1", "M1", ox + a, y_cb + 1.02, ox + a + 1.0, y_cb + 3.2)
            OUT.box("M2", "M5", ox + a, y_cb + 2.2, ox + a + 1.0, y_cb + 3.2)
    OUT.box("M5", "M5", -17.65, y_cb + 2.2, 17.65, y_cb + 3.7)

    # ---- the load straight above, its bottom on OUT (port pad between), its top on VCCA
    l_rl = size["XRL"]["l"]
    y_rl = y_cb + 5.6
    res("XRL", R0, -4.2, y_rl - 0.61)
    OUT.box("M1", "M1", -3.98, y_cb + 3.9, 3.98, y_rl - 0.13)
    OUT.box("M2", "M4", -3.98, y_cb + 3.9, 3.98, y_rl - 0.3)
    OUT.box("M5", "M5", -3.98, y_cb + 2.2, 3.98, y_rl - 0.3)
    OUT.box("TM1", "TM1", -1.5, y_cb + 2.4, 1.5, y_rl - 0.3)            # the port's pad
    y_v = y_rl + L_RL + 0.43 + 2.4                   # bottom of the first VCCA unit's ring
    VCCA.box("M1", "M1", -3.98, y_rl + l_rl + 0.13, 3.98, y_v - 1.0)
    VCCA.box("M2", "M5", -3.98, y_rl + l_rl + 0.3, 3.98, y_v - 0.5)
    VCCA.box("TM1", "TM1", -3.98, y_rl + l_rl + 0.3, 3.98, y_v + 1.0)

    # ---- cascode-base bypass: a 2 x 2 block of units on each side of the CB pair, top-plate
    # feeds toward the pair; XCB from each base strip's outer end (the Metal1 tab above) up a
    # stack to a TopMetal1 riser over the inner feeds, and across the inner plates to the
    # outer feeds
    f_cx = s_cx + 11.2
    y_cx = 4.5
    for sgn, turn in ((-1, M90), (1, R0)):
        edge = 22.8                                  # inner rings' side toward the pair
        xa, xb = sorted((sgn * 23.0, sgn * 20.6))
        XCB.box("M2", "TM1", xa, 4.1, xb, 7.4)
        xc_, xd_ = sorted((sgn * 22.4, sgn * 20.6))
        XCB.box("M1", "M1", xc_, 5.0, xd_, 7.4)     # Metal1 0.4 um off the ring
        units = []
        for row in range(2):
            yb = y_cx + row * (f_cx + 0.8)
            inner = mim("XCX", turn, sgn * edge if sgn > 0 else -edge - f_cx, yb)
            outer = mim("XCX", turn, sgn * (edge + f_cx + 0.8) if sgn > 0 else
                        -edge - 2 * f_cx - 0.8, yb)
            units.append((inner, outer))
            ym = (inner["plate"].bottom + inner["plate"].top) / 2
            if sgn < 0:
                XCB.box("TM1", "TM1", outer["plate"].right - 1.0, ym - 2.0,
                        inner["plate"].left + 1.0, ym + 2.0)
            else:
                XCB.box("TM1", "TM1", inner["plate"].right - 1.0, ym - 2.0,
                        outer["plate"].left + 1.0, ym + 2.0)
        XCB.box("TM1", "TM1", xa, 5.0, xb, units[1][0]["plate"].top)
        if sgn < 0:
            cx_left = units[1][1]       # upper outer unit of the left block: feeds the bias corner
    y_cx_top = y_cx + 2 * f_cx + 0.8

    # the two sides' XCB joined under the CB pair by one Metal2 strap, 0.8 um below the
    # pair's outline and 0.6 um above the mid-node bus
    XCB.box("M2", "M2", -23.0, 4.1, 23.0, 4.9)

    # ---- VCCA RF units: the first right at the load's top, three in a row above it
    f_cv = s_cv + 11.2
    cv1 = mim("XCV", R90, -f_cv / 2, y_v)
    y_row = max(y_cx_top, y_v + f_cv) + 0.8
    cv4 = mim("XCV", R90, -f_cv / 2, y_row)
    cv2 = mim("XCV", M90, -f_cv / 2 - 0.8 - f_cv, y_row)
    cv3 = mim("XCV", R0, f_cv / 2 + 0.8, y_row)
    VCCA.box("TM1", "TM1", -3.0, cv1["plate"].top - 1.0, 3.0, cv4["plate"].bottom + 1.0)
    ym = (cv4["plate"].bottom + cv4["plate"].top) / 2
    VCCA.box("TM1", "TM1", cv2["plate"].right - 1.0, ym - 3.0, cv4["plate"].left + 1.0, ym + 3.0)
    VCCA.box("TM1", "TM1", cv4["plate"].right - 1.0, ym - 3.0, cv3["plate"].left + 1.0, ym + 3.0)

    # ---- cascode-base bias in the left corner: XR3, XR1, XR2 standing on three rows (VCCA
    # Metal4 + TopMetal1 from the row's left unit, XCB Metal3 from the bypass block below,
    # Y Metal2), XQD under the rows
    y_t = (cv2["plate"].bottom + cv2["plate"].top) / 2 + 1.8    # the resistors' bottom ends
    x_e = cv2["ring"].left - 0.8                                 # the corner's right side
    t2, b2 = res("XR2", R0, x_e - 0.2 - 2.58, y_t - 0.61)
    t1, b1 = res("XR1", R0, b2.left - 1.0 - 2.58, y_t - 0.61)
    t3, b3 = res("XR3", R0, b1.left - 1.0 - 4.94, y_t - 0.61)
    t1, t2, t3 = (sorted(t, key=lambda q: q.left) for t in (t1, t2, t3))

    def down(n, t, y):                  # a terminal's Metal1 down to a row
        n.box("M1", "M1", t.left, y, t.right, t.top)

    down(VCCA, t3[1], y_t - 3.0)
    down(VCCA, t1[0], y_t - 3.0)
    for t in (t3[1], t1[0]):
        VCCA.box("M2", "M3", t.left, y_t - 3.0, t.right, y_t - 0.6)
    VCCA.box("M4", "M4", t3[1].left, y_t - 3.0, x_e, y_t - 0.6)
    VCCA.box("M5", "TM1", x_e - 2.4, y_t - 3.0, x_e, y_t - 0.6)       # TopMetal1 lands here
    VCCA.box("TM1", "TM1", x_e - 2.4, y_t - 3.0, cv2["plate"].left + 1.0, y_t - 0.6)
    down(XCB, t3[0], y_t - 6.0)
    XCB.box("M2", "M3", t3[0].left, y_t - 6.0, t3[0].right, y_t - 3.6)
    # XCB riser: TopMetal1 up from the bypass block's upper outer plate, 1.64 um or more left of
    # VCCA's TopMetal1 landing
    x_xr = (cx_left["plate"].left + 0.5, cx_left["plate"].left + 3.5)
    if x_xr[1] > x_e - 2.4 - 1.7:
        sys.exit("layout/core.py: stage1: the XCB riser meets VCCA in the bias corner")
    XCB.box("M3", "TM1", x_xr[0], y_t - 6.0, x_xr[1], y_t - 3.6)
    XCB.box("TM1", "TM1", x_xr[0], cx_left["plate"].top - 1.0, x_xr[1], y_t - 3.6)
    down(Y, t1[1], y_t - 7.6)
    down(Y, t2[0], y_t - 7.6)
    GND.box("M1", "M1", t2[1].left, y_t - 9.0, t2[1].right, t2[1].top)
    # XQD under the rows, left of the riser: collector and base strips joined by Metal1 on
    # its left side (XCB, up to the XCB row), emitter bar out to the right and up (Y)
    xq, yq = x_xr[0] - 4.0, y_cx_top + 0.5 + 3.33 + 1.0
    if yq + 3.78 > y_t - 8.1:
        sys.exit("layout/core.py: stage1: no room for XQD under the bias corner's rows")
    bjt("XQD", xq, yq)
    XCB.box("M1", "M1", xq - 2.5, yq - 1.26, xq - 0.9, yq + 1.25)
    XCB.box("M1", "M1", xq - 2.5, yq - 1.26, xq - 0.975, yq - 1.02)
    XCB.box("M1", "M1", xq - 2.5, yq + 1.01, xq - 0.925, yq + 1.25)
    XCB.box("M1", "M1", xq - 2.5, yq, xq - 0.9, y_t - 3.6)
    XCB.box("M2", "M3", xq - 2.5, y_t - 6.0, xq - 0.9, y_t - 3.6)
    XCB.box("M3", "M3", xq - 2.5, y_t - 6.0, max(t3[0].right, x_xr[1]), y_t - 3.6)
    Y.box("M2", "M2", xq - 0.925, yq - 0.785, xq + 4.6, yq + 0.77)
    Y.box("M2", "M2", xq + 3.6, yq - 0.785, xq + 4.6, y_t - 6.6)
    Y.box("M2", "M2", xq + 3.6, y_t - 7.6, t2[0].right, y_t - 6.6)

    # ---- damped bulk branch on top: XRD from the row's centre unit to the 2 x 2 bulk block
    l_rd, w_rd = size["XRD"]["l"], size["XRD"]["w"]
    y_rd = cv4["ring"].top + 4.0
    res("XRD", R0, -w_rd / 2 - 0.2, y_rd - 0.61)
    xa, xb = -w_rd / 2 + 0.02, w_rd / 2 - 0.02
    VCCA.box("TM1", "TM1", -3.0, cv4["plate"].top - 1.0, 3.0, y_rd - 0.9)
    VCCA.box("M1", "M1", xa, y_rd - 3.5, xb, y_rd - 0.13)
    VCCA.box("M2", "M5", xa, y_rd - 3.5, xb, y_rd - 0.3)
    VCCA.box("TM1", "TM1", xa, y_rd - 3.5, xb, y_rd - 0.9)
    VD.box("M1", "M1", xa, y_rd + l_rd + 0.13, xb, y_rd + l_rd + 3.5)
    VD.box("M2", "M5", xa, y_rd + l_rd + 0.3, xb, y_rd + l_rd + 3.5)
    f_cd = s_cd + 11.2
    y_cd = max(y_rd + l_rd + 4.1, max(b.top for b in (b1, b2, b3)) + 1.0)   # above the corner
    for row in range(2):
        yb = y_cd + row * (f_cd + 0.8)
        lo = mim("XCD", R90, -f_cd - 0.4, yb)
        ro = mim("XCD", R90, 0.4, yb)
        if row == 0:
            VD.box("TM1", "TM1", lo["plate"].left + 2.0, y_rd + l_rd + 0.9,
                   ro["plate"].right - 2.0, yb + 1.0)
        else:
            for u, d in ((lo, low[0]), (ro, low[1])):
                cxm = (u["plate"].left + u["plate"].right) / 2
                VD.box("TM1", "TM1", cxm - 4.0, d["plate"].top - 1.0, cxm + 4.0, yb + 1.0)
        low = (lo, ro)

    # ---- ground: a Metal1 plane over the whole stage (the guard rings, the resistor and the
    # bleeder ground taps join it), 0.6 um clear of every other net's Metal1 and 0.4 um of every
    # device, holed every 20 um (no Metal1 wider than the 30 um slit rule)
    area = pya.Region(top.bbox())
    other = pya.Region()
    for n, w in net.items():
        if w is not GND:
            other += w.metal["M1"]
    plane = area - keep - other.sized(round(0.6 / dbu))
    plane = plane.sized(round(-0.4 / dbu)).sized(round(0.4 / dbu))    # no slivers
    plane = plane.merged().interacting(GND.metal["M1"])
    # close the notches between the plane and the rings, then clear the other nets again
    plane = (plane + GND.metal["M1"]).sized(round(0.2 / dbu)).sized(round(-0.2 / dbu))
    plane = plane - keep - other.sized(round(0.4 / dbu))
    holes = pya.Region()
    bx = top.bbox()
    step, hole = round(20 / dbu), round(3 / dbu)
    for x in range(bx.left + step // 2, bx.right, step):
        for y in range(bx.bottom + step // 2, bx.top, step):
            holes.insert(pya.Box(x, y, x + hole, y + hole))
    plane -= holes.inside(plane.sized(round(-2.0 / dbu)))
    GND.region("M1", "M1", plane)

    for n in net.values():              # every drawn edge on the 5 nm grid, then vias and metal
        for m in ORDER:
            n.metal[m] = n.metal[m].snapped(5, 5)
        n.draw()
    # ports, on metal in the top cell
    B.port("TM1", 0.0, -4.1)
    E.port("TM1", 0.0, grid(y_e))
    OUT.port("TM1", 0.0, y_cb + 3.8)
    VB1.port("M2", x_r + 0.5, -0.5, 0.6)
    VCCA.port("TM1", 0.0, grid(ym))
    GND.port("M1", grid(cx_left["ring"].left + 1.0), grid(cx_left["ring"].bottom + 5.0))
    # names (labels, no pins) for the emitter nodes, as the schematic's EI1-EI4, left to right:
    # the extraction then keeps them, and the benches probe them as on the schematic
    for k, x in enumerate(xcs):
        top.shapes(ly.layer(METALS["TM1"], TEXT)).insert(pya.DText(f"EI{k + 1}", x, -3.0))
    return top


CELLS = {"esd_half": esd_half, "stage1": stage1}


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
