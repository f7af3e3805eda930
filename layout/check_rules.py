# ============================================================================
# check_rules.py    guard rings and deep n-wells of the built cells
# ============================================================================

import argparse
import math
import os
import re
import sys

try:
    import klayout.db as db
except ImportError as error:
    sys.stderr.write(f"check_rules: this Python ({sys.executable}) has no klayout module ({error}); "
                     "set PYTHON_EXE to a Python that has it\n")
    sys.exit(2)


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "dnwell":  (64, 18),
    "nwell":   (64, 20),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "capm":    (89, 44),
}

# Labels may sit on the label, pin or drawing purpose of a conductor.
LABEL_PURPOSES = (5, 16, 20)
LABELLED = ("li", "met1", "met2", "met3", "met4")

BULK_DEVICES = {"LOP": "M1", "LON": "M2"}
WELL_KEYS = ("lop_well_area", "lop_well_perim", "lon_well_area", "lon_well_perim")
WELL_TOLERANCE_PCT = 1.0


class Failure(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def load_cell(path, name):
    if not os.path.isfile(path):
        raise Failure(f"{path}: no such file (make layout writes it)")
    if os.path.getsize(path) == 0:
        raise Failure(f"{path}: the file is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = str(error).split("\n")[0]
        raise Failure(f"{path}: not a readable GDS file ({reason})") from None
    cell = layout.cell(name)
    if cell is None:
        found = ", ".join(sorted(each.name for each in layout.each_cell())) or "none"
        raise Failure(f"{path}: no cell {name} (cells: {found})")
    cell.flatten(True)
    if cell.bbox().empty():
        raise Failure(f"{path}: cell {name} is empty")
    return layout, cell


def read_wells(path):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise Failure(f"{path}: cannot be read ({error.strerror}); make layout writes it") from None
    values = {}
    for line in text.splitlines():
        if line.strip().lower().startswith(".param"):
            for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[key.lower()] = value
    missing = [key for key in WELL_KEYS if key not in values]
    if missing:
        raise Failure(f"{path}: no {', '.join(missing)} on a .param line")
    numbers = {}
    for key in WELL_KEYS:
        try:
            numbers[key] = float(values[key])
        except ValueError:
            raise Failure(f"{path}: {key} is '{values[key]}', not a number") from None
        if not numbers[key] > 0:
            raise Failure(f"{path}: {key} is {values[key]}, not a positive number")
    return numbers


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def holes(polygon):
    return db.Region([db.Polygon(list(polygon.each_point_hole(n))) for n in range(polygon.holes())])


def inside(region, outer):
    return (region - outer).is_empty()


def interior_point(polygon):
    piece = db.Region(db.Polygon(polygon.decompose_trapezoids()[0]))
    area, first_x, first_y = moments(piece)
    return db.Point(round(first_x / area), round(first_y / area))


# Area and first moments of a region, in database units.
def moments(region):
    area = first_x = first_y = 0.0
    for polygon in region.merged().each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(n)) for n in range(polygon.holes())]
        for index, points in enumerate(contours):
            a = mx = my = 0.0
            for here, there in zip(points, points[1:] + points[:1]):
                cross = here.x * there.y - there.x * here.y
                a += cross / 2
                mx += (here.x + there.x) * cross / 6
                my += (here.y + there.y) * cross / 6
            sign = (1 if a > 0 else -1) * (1 if index == 0 else -1)
            area += sign * a
            first_x += sign * mx
            first_y += sign * my
    return area, first_x, first_y


def corner(polygon, dbu):
    box = polygon.bbox()
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})"


# ----------------------------------------------------------------------------
# Connectivity
# ----------------------------------------------------------------------------

# Nets of a flattened cell, from taps, diffusion and poly through the
# contacts and metals up to metal4.
class Nets:
    def __init__(self, layout, cell):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        drawn = {name: l2n.make_polygon_layer(layout.layer(*spec), name) for name, spec in LAYERS.items()}

        # Conductors
        ptap = drawn["tap"] & drawn["psdm"]
        ntap = drawn["tap"] & drawn["nsdm"]
        source_drain = drawn["diff"] - drawn["poly"]
        poly = drawn["poly"] - drawn["polyres"]
        via3 = drawn["via3"] - drawn["capm"]
        via3_capm = drawn["via3"] & drawn["capm"]
        derived = {"ptap": ptap, "ntap": ntap, "source_drain": source_drain, "poly_wire": poly,
                   "via3_plain": via3, "via3_capm": via3_capm}
        for name, region in derived.items():
            l2n.register(region, name)
        self.layers = dict(drawn, **derived)

        # Resistor bodies are left out of the poly, and the MIM top plate
        # meets metal4 only, so that neither joins the nets at its ends.
        stack = [("licon", "ptap"), ("licon", "ntap"), ("licon", "source_drain"), ("licon", "poly_wire"),
                 ("licon", "li"), ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
                 ("met2", "via2"), ("via2", "met3"), ("met3", "via3_plain"), ("via3_plain", "met4"),
                 ("capm", "via3_capm"), ("via3_capm", "met4")]
        for name in {name for pair in stack for name in pair}:
            l2n.connect(self.layers[name])
        for lower, upper in stack:
            l2n.connect(self.layers[lower], self.layers[upper])
        l2n.extract_netlist()
        self.l2n = l2n

        # Labels of each net
        self.labels = {}
        self.stray = []
        for metal in LABELLED:
            number = LAYERS[metal][0]
            for purpose in LABEL_PURPOSES:
                index = layout.find_layer(number, purpose)
                if index is None:
                    continue
                for shape in cell.shapes(index).each():
                    if not shape.is_text():
                        continue
                    text = shape.text
                    net = l2n.probe_net(self.layers[metal], db.Point(text.x, text.y))
                    if net is None:
                        self.stray.append(text.string)
                    else:
                        self.labels.setdefault(net.cluster_id, set()).add(text.string)

    def net(self, layer, polygon):
        return self.l2n.probe_net(self.layers[layer], interior_point(polygon))

    def names(self, net):
        return self.labels.get(net.cluster_id, set()) if net is not None else set()

    def labelled(self, name):
        circuit = self.l2n.netlist().top_circuit()
        return [net for net in circuit.each_net() if name in self.names(net)]

    def shapes(self, nets, layer):
        found = db.Region()
        for net in nets:
            found += self.l2n.shapes_of_net(net, self.layers[layer], True)
        return found.merged()


# ----------------------------------------------------------------------------
# Guard rings
# ----------------------------------------------------------------------------

# A p+ tap polygon is contacted when a licon on it lies under li that carries
# an mcon under metal1.
def contacted(tap, region):
    cuts = region["licon"] & db.Region(tap)
    li = region["li"].overlapping(cuts)
    mcon = region["mcon"].overlapping(li)
    return not region["met1"].overlapping(mcon).is_empty()


def guard_rings(region, nets, wells):
    taps = list((region["tap"] & region["psdm"]).merged().each())
    rings = [tap for tap in taps if tap.holes() and contacted(tap, region)]
    lines = []
    used = set()
    found = 0

    def why_not(box):
        around = [tap for tap in taps if box.inside(tap.bbox())]
        if any(tap.holes() and not contacted(tap, region) for tap in around):
            return "a closed p+ tap ring with no contact to metal1"
        if any(not tap.holes() for tap in around):
            return "an open p+ tap ring"
        return "no p+ tap ring"

    def net_text(tap):
        names = sorted(nets.names(nets.net("ptap", tap)))
        return f"net {', '.join(names)}" if names else "no labelled net"

    # One ring round each deep n-well, the smallest that holds no other
    for well in wells:
        target = db.Region(well["dnwell"])
        others = db.Region([other["dnwell"] for other in wells if other is not well])
        fits = [number for number, ring in enumerate(rings)
                if number not in used and inside(target, holes(ring)) and (holes(ring) & others).is_empty()]
        if fits:
            number = min(fits, key=lambda n: hull(rings[n]).area())
            used.add(number)
            found += 1
            lines.append(f"ring round {well['name']}: closed, contacted, {net_text(rings[number])}")
        else:
            lines.append(f"ring round {well['name']}: missing ({why_not(well['dnwell'].bbox())})")

    # A ring round everything else of the cell
    body = (region["dnwell"] + region["nwell"] + region["diff"] + region["poly"] + region["tap"]).merged()
    block = None
    for number, ring in sorted(enumerate(rings), key=lambda item: -hull(item[1]).area()):
        if number not in used and inside(body - db.Region(ring), holes(ring)):
            block = ring
            break
    if block is not None:
        found += 1
        lines.append(f"ring round the block: closed, contacted, {net_text(block)}")
    elif body.is_empty():
        lines.append("ring round the block: missing (the cell holds no devices)")
    else:
        lines.append(f"ring round the block: missing ({why_not(body.bbox())})")
    return len(wells) + 1 - found, lines


# ----------------------------------------------------------------------------
# Deep n-wells
# ----------------------------------------------------------------------------

# Problems with the n-well ring and its n+ tap ring round one isolated
# p-well, and the n+ tap ring when there are none.
def well_rings(well, region):
    dnwell = db.Region(well["dnwell"])
    pwell = well["pwell"]
    if pwell.is_empty():
        return ["no isolated p-well (n-well covers the deep n-well)"], None
    nwells = [polygon for polygon in region["nwell"].merged().each() if not (db.Region(polygon) & dnwell).is_empty()]
    if not nwells:
        return ["no n-well ring"], None
    closed = [polygon for polygon in nwells if polygon.holes() and inside(pwell, holes(polygon))]
    if not closed:
        if any(polygon.holes() for polygon in nwells):
            return ["p-well outside the n-well ring"], None
        return ["n-well ring open"], None
    ring = closed[0]
    hole = holes(ring)
    taps = [polygon for polygon in (region["tap"] & region["nsdm"]).merged().each()
            if polygon.holes() and inside(db.Region(polygon), db.Region(ring)) and inside(hole, holes(polygon))]
    if not taps:
        return ["no closed n+ tap ring in the n-well ring"], None
    return [], taps[0]


def check_well(well, region, nets):
    problems, tap = well_rings(well, region)

    # VDD through the n+ tap ring
    if tap is not None:
        names = nets.names(nets.net("ntap", tap))
        if "VDD" not in names:
            joined = f" (net {', '.join(sorted(names))})" if names else ""
            problems.append(f"n-well ring not joined to VDD{joined}")

    # One bulk net
    pwell = well["pwell"]
    bulk = set()
    unlabelled = 0
    for polygon in (region["tap"] & region["psdm"] & pwell).merged().each():
        names = nets.names(nets.net("ptap", polygon))
        bulk |= names
        unlabelled += not names
    if not bulk and not unlabelled:
        problems.append("no p+ tap in the p-well")
    elif unlabelled:
        problems.append(f"{unlabelled} p+ tap{'s' if unlabelled > 1 else ''} on no labelled net")
    if len(bulk) > 1:
        problems.append(f"{len(bulk)} bulk nets {', '.join(sorted(bulk))}")
    well["bulk"] = next(iter(bulk)) if len(bulk) == 1 and not unlabelled else None

    # Pair device
    gates = (region["poly"] & region["diff"] & pwell).merged()
    if gates.is_empty():
        problems.append("no gate in the p-well")
    well["gates"] = gates
    well["problems"] = problems


def find_wells(region, dbu):
    wells = []
    for polygon in sorted(region["dnwell"].merged().each(), key=lambda each: (-each.bbox().top, each.bbox().left)):
        pwell = (db.Region(polygon) - region["nwell"]).merged()
        where = f"deep n-well at {corner(polygon, dbu)}"
        wells.append({"dnwell": polygon, "pwell": pwell, "name": f"the {where}", "title": where})
    return wells


# Each well of a known device is named after it, with A for the top row of
# deep n-wells, B for the next and so on.
def name_wells(wells):
    rows = sorted({well["dnwell"].bbox().top for well in wells}, reverse=True)
    taken = set()
    for well in wells:
        device = BULK_DEVICES.get(well["bulk"])
        if device is None:
            continue
        name = f"{device}{chr(ord('A') + rows.index(well['dnwell'].bbox().top))}"
        count = 1
        while name in taken:
            count += 1
            name = f"{device}{chr(ord('A') + rows.index(well['dnwell'].bbox().top))}{count}"
        taken.add(name)
        well["name"] = name
        well["title"] = f"well {name}"


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------

def check_cell(layout, cell, is_mixer, wells_spice, netlist_fingers=None):
    dbu = layout.dbu
    region = {name: db.Region(cell.begin_shapes_rec(layout.layer(*spec))) for name, spec in LAYERS.items()}
    nets = Nets(layout, cell)
    wells = find_wells(region, dbu)
    for well in wells:
        check_well(well, region, nets)
    name_wells(wells)
    rings_missing, ring_lines = guard_rings(region, nets, wells)

    lines = [f"{cell.name}: {len(wells)} deep n-wells, guard rings found {len(wells) + 1 - rings_missing} of {len(wells) + 1}"]
    lines += [f"{cell.name} {line}" for line in ring_lines]
    if nets.stray:
        lines.append(f"{cell.name} labels on no conductor: {', '.join(sorted(set(nets.stray)))}")

    result = {"rings_missing": rings_missing}
    if is_mixer:
        result["centroid_um"], fingers, centroid_lines = centroid(wells, nets, dbu, cell.name)
        if netlist_fingers is not None and fingers != netlist_fingers:
            raise Failure(f"{cell.name}: the layout has {fingers} pair fingers on net G and the netlist "
                          f"{netlist_fingers}, so the layout read is not the circuit signed off")
        errors, area_lines = well_areas(wells, wells_spice, dbu)
        result["well_area_error_pct"] = max(errors.values())
        for well in wells:
            key = (well["bulk"] or "").lower()
            if well["bulk"] is not None and well["bulk"] not in BULK_DEVICES:
                well["problems"].append(f"bulk {well['bulk']} is neither LOP nor LON")
            elif max(errors.get(f"{key}_well_area", 0), errors.get(f"{key}_well_perim", 0)) > WELL_TOLERANCE_PCT:
                well["problems"].append(f"{well['bulk']} p-wells off wells.spice by more than {WELL_TOLERANCE_PCT:g} %")

    for well in wells:
        pwell = well["pwell"]
        state = "; ".join(well["problems"]) or "ok"
        lines.append(f"{cell.name} {well['title']}: {state} (bulk {well['bulk'] or 'unknown'}, p-well "
                     f"{pwell.area() * dbu * dbu:.4f} um2, {pwell.perimeter() * dbu:.3f} um)")
    if is_mixer:
        lines += area_lines + centroid_lines
    result["wells_missing"] = sum(1 for well in wells if well["problems"])
    return result, lines


def well_areas(wells, wells_spice, dbu):
    errors = {}
    lines = []
    for net in ("LOP", "LON"):
        key = net.lower()
        chosen = [well for well in wells if well["bulk"] == net]
        area = sum(well["pwell"].area() for well in chosen) * dbu * dbu
        perimeter = sum(well["pwell"].perimeter() for well in chosen) * dbu
        for kind, measured in (("area", area), ("perim", perimeter)):
            stated = wells_spice[f"{key}_well_{kind}"]
            errors[f"{key}_well_{kind}"] = abs(measured - stated) / stated * 100
        lines.append(f"mixer {net} p-wells ({len(chosen)}): {area:.4f} um2 against "
                     f"{wells_spice[key + '_well_area']:.4f}, {perimeter:.3f} um against {wells_spice[key + '_well_perim']:.3f}")
    return errors, lines


def centroid(wells, nets, dbu, cell_name):
    gate_nets = nets.labelled("G")
    if not gate_nets:
        raise Failure(f"{cell_name}: no net is labelled G, so centroid_um cannot be measured")
    gate_poly = nets.shapes(gate_nets, "poly_wire")
    points = {}
    lines = []
    fingers = 0
    for net, device in BULK_DEVICES.items():
        gates = db.Region()
        for well in wells:
            if well["bulk"] == net:
                gates += well["gates"] & gate_poly
        area, first_x, first_y = moments(gates)
        if area <= 0:
            raise Failure(f"{cell_name}: {device} has no gate on net G in a deep n-well with bulk {net}, "
                          "so centroid_um cannot be measured")
        points[device] = (round(first_x / area * dbu, 9) + 0.0, round(first_y / area * dbu, 9) + 0.0)
        lines.append(f"mixer {device} gate centroid at ({points[device][0]:.4f}, {points[device][1]:.4f}) um, "
                     f"{area * dbu * dbu:.4f} um2 of gate in {gates.count()} fingers")
        fingers += gates.count()
    (x1, y1), (x2, y2) = points["M1"], points["M2"]
    return math.hypot(x1 - x2, y1 - y2) + 0.0, fingers, lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

USAGE = """\
Checks what RC extraction cannot see in the built layouts: the p+ guard ring
round each deep n-well and round each cell, and each deep n-well's n-well
ring at VDD, its one bulk net and the pair device inside it.  The gate
centroids of M1 (bulk LOP) and M2 (bulk LON) and the isolated p-wells are
measured in the mixer cell, the p-wells against wells.spice.

Figures are printed as 'name = number' lines, after one line per ring and
well found: rings_missing and wells_missing for every run, centroid_um and
well_area_error_pct when the mixer cell is checked.  The exit status is 0
whenever the figures were printed, 1 when an input cannot be read or a
figure cannot be measured (no figure is printed then), 2 when this Python
has no klayout module.

Either cell can be left out with 'none' (--bias none checks the mixer
only); wells.spice is read only when the mixer is checked.  When a netlist
is given, its pair fingers on net G must number the same as the layout's.
"""


# Pair fingers of the mixer in a netlist: nf of each nfet_01v8 instance
# inside .subckt mixer whose gate is on net G, named G, g or G__piece.
def netlist_fingers(path):
    try:
        with open(path) as handle:
            text = handle.read().replace("\n+", " ")
    except OSError as error:
        raise Failure(f"{path}: cannot read the netlist ({error.strerror})")
    count = 0
    inside = False
    found = False
    for line in text.split("\n"):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1] == "mixer"
            found = found or inside
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x") and len(fields) > 5:
            model = next((field for field in fields[1:] if "=" not in field and "nfet_01v8" in field), None)
            if model == "sky130_fd_pr__nfet_01v8" and re.split(r"__|\.", fields[2])[0].lower() == "g":
                nf = next((field.split("=", 1)[1] for field in fields if field.lower().startswith("nf=")), "1")
                try:
                    count += int(nf)
                except ValueError:
                    raise Failure(f"{path}: {fields[0]} has nf={nf}")
    if not found:
        raise Failure(f"{path}: no .subckt mixer")
    return count


def arguments():
    parser = argparse.ArgumentParser(prog="check_rules.py", description=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--mixer", default="build/gds/mixer.gds", help="GDS with cell mixer, or none")
    parser.add_argument("--bias", default="build/gds/mixer_bias.gds", help="GDS with cell mixer_bias, or none")
    parser.add_argument("--wells", default="build/layout/wells.spice", help="p-well figures that make layout writes")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", "none"),
                        help="extracted netlist whose pair fingers must match the layout's, or none "
                             "(default $SIGNOFF_NETLIST, which the sign-off sets)")
    given = parser.parse_args()
    if given.mixer == "none" and given.bias == "none":
        parser.error("--mixer none and --bias none leave nothing to check")
    return given


def main():
    given = arguments()
    try:
        cells = []
        if given.mixer != "none":
            cells.append((*load_cell(given.mixer, "mixer"), True))
        if given.bias != "none":
            cells.append((*load_cell(given.bias, "mixer_bias"), False))
        wells_spice = read_wells(given.wells) if given.mixer != "none" else None
        fingers = netlist_fingers(given.netlist) if given.netlist != "none" and given.mixer != "none" else None

        totals = {"rings_missing": 0, "wells_missing": 0}
        lines = []
        for layout, cell, is_mixer in cells:
            result, cell_lines = check_cell(layout, cell, is_mixer, wells_spice, fingers)
            lines += cell_lines
            for key, value in result.items():
                totals[key] = totals.get(key, 0) + value
    except Failure as error:
        sys.stderr.write(f"check_rules: {error}\n")
        return 1

    for line in lines:
        print(line)
    print(f"rings_missing = {totals['rings_missing']}")
    print(f"wells_missing = {totals['wells_missing']}")
    if "centroid_um" in totals:
        print(f"centroid_um = {totals['centroid_um']:.4f}")
        print(f"well_area_error_pct = {totals['well_area_error_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
