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


CELLS = {"esd_half": esd_half}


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
