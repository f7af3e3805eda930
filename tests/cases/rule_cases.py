# ============================================================================
# rule_cases.py    small GDS cases for layout/check_rules.py
# ============================================================================

import os
import sys

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# Coordinates are in um.  The cases are built for connectivity and
# enclosure only and do not meet the design rules.
class Drawing:
    def __init__(self, cell_name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell_name)
        self.shift = (0.0, 0.0)

    def box(self, layer, x1, y1, x2, y2):
        dx, dy = self.shift
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[layer]))
        shapes.insert(db.DBox(min(x1, x2) + dx, min(y1, y2) + dy, max(x1, x2) + dx, max(y1, y2) + dy))

    def label(self, layer, text, x, y):
        dx, dy = self.shift
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, x + dx, y + dy))

    def cut(self, layer, x, y, side=0.17):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    # A square ring of one layer between outer and outer less width; a gap
    # of 0.6 um is left in the middle of the named side.
    def ring(self, layer, outer, width, gap=None):
        x1, y1, x2, y2 = outer
        xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
        sides = {
            "bottom": [(x1, y1, x2, y1 + width)],
            "top":    [(x1, y2 - width, x2, y2)],
            "left":   [(x1, y1, x1 + width, y2)],
            "right":  [(x2 - width, y1, x2, y2)],
        }
        if gap in ("bottom", "top"):
            (a, b, c, d), = sides[gap]
            sides[gap] = [(a, b, xm - 0.3, d), (xm + 0.3, b, c, d)]
        elif gap in ("left", "right"):
            (a, b, c, d), = sides[gap]
            sides[gap] = [(a, b, c, ym - 0.3), (a, ym + 0.3, c, d)]
        for pieces in sides.values():
            for piece in pieces:
                self.box(layer, *piece)

    # Cut centres along the middle of a ring, 1 um apart, clear of any gap.
    def ring_cuts(self, outer, width):
        x1, y1, x2, y2 = outer
        half = width / 2
        points = []
        x = x1 + half
        while x <= x2 - half + 1e-9:
            points += [(x, y1 + half), (x, y2 - half)]
            x += 1.0
        y = y1 + half + 1.0
        while y < y2 - half - 0.5:
            points += [(x1 + half, y), (x2 - half, y)]
            y += 1.0
        xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
        return [(x, y) for x, y in points if abs(x - xm) > 0.5 and abs(y - ym) > 0.5]

    # A tap ring with its implant, contacted as far as 'contact' says:
    # full (licon, li, mcon, metal1), li (licon and li, metal1 drawn but no
    # mcon) or bare (tap and implant only).
    def tap_ring(self, outer, implant, contact="full", gap=None, net=None):
        width = 0.3
        self.ring("tap", outer, width, gap)
        grown = (outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, outer[3] + 0.125)
        self.ring(implant, grown, width + 0.25, gap)
        if contact == "bare":
            return
        self.ring("li", outer, width, gap)
        self.ring("met1", outer, width, gap)
        for x, y in self.ring_cuts(outer, width):
            self.cut("licon", x, y)
            if contact == "full":
                self.cut("mcon", x, y)
        if net:
            self.label("met1", net, outer[0] + width / 2, (outer[1] + outer[3]) / 2 + 1.5)

    # A p+ tap at (x1, y1, x2, y2) with its own metal1 labelled net.
    def bulk_tap(self, x1, y1, x2, y2, net):
        self.box("tap", x1, y1, x2, y2)
        self.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        self.box("li", x1, y1, x2, y2)
        self.box("met1", x1, y1, x2, y2)
        xm, ym = (x1 + x2) / 2, (y1 + y2) / 2
        step = (y2 - y1) / 2 - 0.2
        for y in (ym - step, ym, ym + step):
            self.cut("licon", xm, y)
            self.cut("mcon", xm, y)
        self.label("met1", net, xm, ym)

    # A gate of width w (x) and height h (y) centred on (x, y): poly over
    # diffusion, the poly carried up to a contact.  With a net the contact
    # reaches a labelled metal1 pad; without one, li ties the gate to its own
    # right-hand diffusion, as a dummy.
    def gate(self, x, y, w, h, net=None):
        self.box("diff", x - w / 2 - 0.3, y - h / 2, x + w / 2 + 0.3, y + h / 2)
        self.box("poly", x - w / 2, y - h / 2 - 0.2, x + w / 2, y + h / 2 + 0.6)
        pad_y = y + h / 2 + 0.35
        self.cut("licon", x, pad_y)
        if net:
            self.box("li", x - 0.15, pad_y - 0.15, x + 0.15, pad_y + 0.15)
            self.cut("mcon", x, pad_y)
            self.box("met1", x - 0.15, pad_y - 0.15, x + 0.15, pad_y + 0.15)
            self.label("met1", net, x, pad_y)
        else:
            drain_x = x + w / 2 + 0.15
            self.cut("licon", drain_x, y, 0.1)
            self.box("li", x - 0.1, y, drain_x + 0.1, pad_y + 0.15)

    def write(self, path):
        self.layout.write(path)


# ----------------------------------------------------------------------------
# Mixer quad
# ----------------------------------------------------------------------------
# Four halves at (+-10, +-10) um: M1A upper left and M1B lower right on LOP,
# M2A upper right and M2B lower left on LON.  Each deep n-well is 8 um
# square, its n-well ring reaches 0.4 um out and 1.0 um in, so the isolated
# p-well is 6 um square (36 um2, 24 um), and a p+ guard ring at VSS stands
# 1.0 um outside it.  Each gate on G is 1 um by 2 um at the centre of its
# well.  M1A alone has a dummy at its lower right, which would pull M1's
# centroid off if it were counted.

HALVES = {"M1A": (-10, 10, "LOP"), "M2A": (10, 10, "LON"), "M2B": (-10, -10, "LON"), "M1B": (10, -10, "LOP")}
HOLE_AREA, HOLE_PERIM = 36.0, 24.0


def half(drawing, name, options):
    cx, cy, bulk = HALVES[name]
    fault = options.get("faults", {}).get(name, set())
    dnwell = (cx - 4, cy - 4, cx + 4, cy + 4)
    drawing.box("dnwell", *dnwell)

    # n-well ring, n+ tap ring, VDD stack up to a labelled metal4 pad
    if "no_nwell_ring" not in fault:
        gap = "bottom" if "nwell_open" in fault else None
        drawing.ring("nwell", (cx - 4.4, cy - 4.4, cx + 4.4, cy + 4.4), 1.4, gap)
        drawing.tap_ring((cx - 3.8, cy - 3.8, cx + 3.8, cy + 3.8), "nsdm", gap=gap)
        x, y = cx, cy + 3.65
        if "no_vdd" not in fault:
            drawing.cut("via1", x, y, 0.26)
        for metal, via in (("met2", "via2"), ("met3", "via3")):
            drawing.box(metal, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            drawing.cut(via, x, y, 0.26)
        drawing.box("met4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        drawing.label("met4", "VDD", x, y)

    # Bulk tap, gate on G, dummy
    drawing.bulk_tap(cx - 2.8, cy - 2.0, cx - 2.3, cy + 2.0, bulk)
    if "second_bulk" in fault:
        drawing.bulk_tap(cx + 2.3, cy + 0.5, cx + 2.8, cy + 2.5, "VSS")
    dx, dy = options.get("moves", {}).get(name, (0.0, 0.0))
    drawing.gate(cx + dx, cy + dy, 1.0, options.get("heights", {}).get(name, 2.0), options.get("gate_net", "G"))
    if name == "M1A":
        drawing.gate(cx + 2.3, cy - 2.0, 0.4, 0.6)

    # Guard ring
    drawing.tap_ring((cx - 5.3, cy - 5.3, cx + 5.3, cy + 5.3), "psdm",
                     gap="left" if "guard_open" in fault else None, net="VSS")


def quad(folder, name, expected, options=None, wells=None):
    options = options or {}
    drawing = Drawing("mixer")
    drawing.shift = options.get("shift", (0.0, 0.0))
    for each in HALVES:
        half(drawing, each, options)
    drawing.tap_ring((-17, -17, 17, 17), "psdm", net="VSS")
    drawing.write(os.path.join(folder, f"{name}.gds"))

    # wells.spice as drawn, unless the case says otherwise
    stated = {"lop_well_area": 2 * HOLE_AREA, "lop_well_perim": 2 * HOLE_PERIM,
              "lon_well_area": 2 * HOLE_AREA, "lon_well_perim": 2 * HOLE_PERIM}
    stated.update(wells or {})
    params = " ".join(f"{key}={value:.6f}" for key, value in stated.items())
    with open(os.path.join(folder, f"{name}.spice"), "w") as stream:
        stream.write(f"* p-wells of case {name}\n.param {params}\n")
    write_expected(folder, name, expected)


def write_expected(folder, name, expected):
    with open(os.path.join(folder, f"{name}.expected"), "w") as stream:
        for key, value in expected.items():
            stream.write(f"{key} = {value}\n")


# ----------------------------------------------------------------------------
# Block rings
# ----------------------------------------------------------------------------
# A mixer_bias cell holding one n-well device inside a p+ ring.

def block(folder, name, expected, contact="full", gap=None):
    drawing = Drawing("mixer_bias")
    drawing.box("nwell", -3, -2, 3, 2)
    drawing.box("diff", -1, -1, 1, 1)
    drawing.box("poly", -0.2, -1.4, 0.2, 1.4)
    drawing.tap_ring((-5, -4, 5, 4), "psdm", contact=contact, gap=gap, net="VSS")
    drawing.write(os.path.join(folder, f"{name}.gds"))
    write_expected(folder, name, expected)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def write_cases(folder):
    os.makedirs(folder, exist_ok=True)

    # Rings
    block(folder, "ring_closed", {"rings_missing": 0, "wells_missing": 0})
    block(folder, "ring_gap", {"rings_missing": 1, "wells_missing": 0}, gap="right")
    block(folder, "ring_no_mcon", {"rings_missing": 1, "wells_missing": 0}, contact="li")
    block(folder, "ring_bare", {"rings_missing": 1, "wells_missing": 0}, contact="bare")

    # Whole quad.  Hand calculation of the centroids: M1 has gates of 2 um2
    # at (-10, 10) and (10, -10), M2 at (10, 10) and (-10, -10), so both
    # centroids are at (0, 0) and centroid_um = 0.
    good = {"rings_missing": 0, "wells_missing": 0, "centroid_um": "0.0000", "well_area_error_pct": "0.000"}
    quad(folder, "quad", good)
    quad(folder, "quad_moved", good, {"shift": (37.0, -12.0)})
    quad(folder, "guard_open", dict(good, rings_missing=1), {"faults": {"M1B": {"guard_open"}}})

    # Shifted gates.  M1A's gate 1.2 um to the right: M1 at
    # ((-8.8 + 10) / 2, 0) = (0.6, 0), M2 at (0, 0), 0.6 um apart.  M2B's
    # gate 0.9 um down: M2 at (0, (10 - 10.9) / 2) = (0, -0.45), 0.45 um.
    quad(folder, "shift_m1", dict(good, centroid_um="0.6000"), {"moves": {"M1A": (1.2, 0.0)}})
    quad(folder, "shift_m2", dict(good, centroid_um="0.4500"), {"moves": {"M2B": (0.0, -0.9)}})

    # Unequal gates.  The lower halves' gates are 1 um2, the upper ones
    # 2 um2: M1 at ((-10 * 2 + 10 * 1) / 3, (10 * 2 - 10 * 1) / 3) =
    # (-3.3333, 3.3333), M2 at ((10 * 2 - 10 * 1) / 3, (10 * 2 - 10 * 1) / 3)
    # = (3.3333, 3.3333), 20 / 3 = 6.6667 um apart.
    quad(folder, "weighted", dict(good, centroid_um="6.6667"), {"heights": {"M1B": 1.0, "M2B": 1.0}})

    # Deep n-well faults.  Without its rings M1A's p-well is the whole 8 um
    # deep n-well (64 um2, 32 um), and wells.spice says so.
    quad(folder, "no_nwell_ring", dict(good, wells_missing=1), {"faults": {"M1A": {"no_nwell_ring"}}},
         {"lop_well_area": HOLE_AREA + 64.0, "lop_well_perim": HOLE_PERIM + 32.0})
    # The gap of 0.6 um in M2B's n-well ring adds a notch of 0.6 um by 1.0 um
    # to its p-well: 36.6 um2 and 26 um.
    quad(folder, "nwell_open", dict(good, wells_missing=1), {"faults": {"M2B": {"nwell_open"}}},
         {"lon_well_area": HOLE_AREA + 36.6, "lon_well_perim": HOLE_PERIM + 26.0})
    quad(folder, "no_vdd", dict(good, wells_missing=1), {"faults": {"M2A": {"no_vdd"}}})
    # M1A holds LOP and VSS, so it belongs to neither device: LOP's p-wells
    # are M1B's alone, 50 % short of wells.spice, which fails M1B as well,
    # and M1 is M1B's gate at (10, -10), 14.1421 um from M2 at (0, 0).
    quad(folder, "two_bulk", {"rings_missing": 0, "wells_missing": 2, "centroid_um": "14.1421",
                              "well_area_error_pct": "50.000"}, {"faults": {"M1A": {"second_bulk"}}})

    # Gates labelled GATE leave nothing to measure the centroids on
    quad(folder, "no_g_label", {}, {"gate_net": "GATE"})

    # wells.spice against the drawn p-wells (72 um2 and 48 um a net).  A
    # value stated as drawn / (1 + e) is off by exactly e.
    quad(folder, "error_lop_larger", dict(good, well_area_error_pct="0.800"), {},
         {"lop_well_area": 72 / 1.008, "lon_well_perim": 48 / 1.003})
    quad(folder, "error_lon_larger", dict(good, well_area_error_pct="0.800"), {},
         {"lop_well_perim": 48 / 1.003, "lon_well_area": 72 / 1.008})
    quad(folder, "error_past", dict(good, wells_missing=2, well_area_error_pct="1.500"), {},
         {"lon_well_area": 72 / 1.015})

    # Inputs that cannot be read
    open(os.path.join(folder, "empty.gds"), "w").close()
    with open(os.path.join(folder, "garbled.gds"), "w") as stream:
        stream.write("this is not a GDS file\n")
    Drawing("mixer").write(os.path.join(folder, "blank.gds"))
    other = Drawing("mixer_top")
    other.box("met1", 0, 0, 1, 1)
    other.write(os.path.join(folder, "other_cell.gds"))
    with open(os.path.join(folder, "short.spice"), "w") as stream:
        stream.write("* no LON figures\n.param lop_well_area=72 lop_well_perim=48\n")
    with open(os.path.join(folder, "garbled.spice"), "w") as stream:
        stream.write(".param lop_well_area=72 lop_well_perim=48 lon_well_area=7x2 lon_well_perim=48\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rule_cases.py FOLDER")
    write_cases(sys.argv[1])
