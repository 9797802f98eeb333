import argparse
import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
TRANS = (26, 0)
NWELL = (31, 0)
EMWIND = (33, 0)
METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50), ("Metal5", 67),
          ("TopMetal1", 126), ("TopMetal2", 134)]
VIAS = [("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66), ("TopVia1", 125), ("TopVia2", 133)]
LABEL_DATATYPES = (0, 1, 2, 25)

# SG13G2 Layout Rules Rev. 0.4, section 7.2.2 (Additional Rules for Substrate
# and NWell Ties), rule LU.d1: the Activ of a substrate tie may reach at most
# 6.00 um beyond a Cont, so two contacts along a tap strip stand at most
# 12 um apart, edge to edge.
TIE_REACH = 6.0
GAP_LIMIT = 2 * TIE_REACH

# A broken ring is closed again with longer bridges, in these multiples of the
# limit, only to name the place and width of its gaps
GAP_SEARCH = (1.5, 3.0)

# Taps closer than this are joined into strips by growing and shrinking them
# before the longer gaps are measured, because KLayout's shielded space check
# slows down steeply with its distance on thousands of single contacts
NEAR = 1.0


class InputError(Exception):
    pass


def read_stage(path, name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"cannot read {path}: {error}")
    if name:
        cell = layout.cell(name) if layout.has_cell(name) else None
        if cell is None:
            raise InputError(f"{path}: no cell {name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise InputError(f"{path}: expected one top cell, found {len(tops)} (name one with --cell)")
        cell = tops[0]
    cell.flatten(-1, True)
    return layout, cell


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


def where(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um"


# DEVICES AND TAPS
def find_hbts(layout, cell):
    """One polygon per HBT: its TRANS marker, or its emitter windows' hull where the marker is missing."""
    devices = []
    seen = set()
    index = layout.find_layer(*TRANS)
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                polygon = shape.polygon
                if str(polygon) not in seen:
                    seen.add(str(polygon))
                    devices.append(polygon)
    markers = pya.Region(devices)
    windows = region(layout, cell, EMWIND).not_interacting(markers)
    grow = int(round(1.0 / layout.dbu))
    for group in windows.sized(grow).merged().each():
        devices.append(pya.Polygon((windows & pya.Region(group)).bbox()))
    return devices


def find_taps(layout, cell, devices):
    diffusion = region(layout, cell, ACTIV) & region(layout, cell, PSD)
    contacts = region(layout, cell, CONT).merged()
    return (contacts.inside(diffusion)
            .not_interacting(region(layout, cell, NWELL))
            .not_interacting(pya.Region(devices)))


def strips(taps, gap):
    """Taps joined into strips wherever they stand at most GAP dbu apart along x or y."""
    half = gap // 2
    return taps.sized(half).merged().sized(-half)


class Bridges:
    """The unshielded gaps between strips from NEAR up to REACH dbu, as (length, polygon), none across an HBT."""

    def __init__(self, base, devices, near, reach):
        # Two dbu over the reach keep the pairs at the reach itself from
        # shrinking to a point, which would join nothing
        pairs = base.space_check(reach + 2, False, pya.Region.Euclidian, None, None, None, True)
        boxes = [device.bbox() for device in devices]
        self.items = []
        for pair in pairs.with_distance(near + 1, reach + 1, False).each():
            piece = pya.Region(pair.polygon(0))
            box = piece.bbox()
            if not any(box.overlaps(other) and not (piece & pya.Region(device)).is_empty()
                       for device, other in zip(devices, boxes)):
                self.items.append((pair.distance(), piece))
        self.lengths = sorted({length for length, piece in self.items})

    def upto(self, reach, limit=None, skip=None):
        """Bridges up to REACH, less those longer than LIMIT that touch SKIP."""
        found = pya.Region()
        for length, piece in self.items:
            if length <= reach and (skip is None or length <= limit or (piece & skip).is_empty()):
                found.insert(piece)
        return found


# RINGS
def holes_of(polygon):
    return [pya.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())]


def holding(holes, devices):
    """The HBTs, by index, that lie inside one of HOLES."""
    inside = []
    for number, device in enumerate(devices):
        box = device.bbox()
        for hole in holes:
            if hole.bbox().contains(box.p1) and hole.bbox().contains(box.p2) \
                    and not pya.Region(device).inside(pya.Region(hole)).is_empty():
                inside.append(number)
                break
    return inside


def rings(base, devices, bridges=None, reach=0, limit=None, skip=None):
    """Components of the strips and bridges up to REACH that hold HBTs in their holes, as (polygon, HBT indices)."""
    joined = base.dup()
    if bridges is not None:
        joined.insert(bridges.upto(reach, limit, skip))
    found = []
    for component in joined.merged().each():
        if component.holes() == 0:
            continue
        inside = holding(holes_of(component), devices)
        if inside:
            found.append((component, inside))
    return found


def held(found):
    return len({number for component, inside in found for number in inside})


def whole(found, count):
    return any(len(inside) == count for component, inside in found)


def smallest(values, test):
    """First of the sorted VALUES at which TEST holds, or None."""
    if not values or not test(values[-1]):
        return None
    first, last = 0, len(values) - 1
    while first < last:
        middle = (first + last) // 2
        if test(values[middle]):
            last = middle
        else:
            first = middle + 1
    return values[first]


def centre_line(component, devices):
    """Mean of the outer and inner perimeters (dbu), the inner being the holes that hold HBTs."""
    holes = holes_of(component)
    outer = component.perimeter() - sum(hole.perimeter() for hole in holes)
    inner = sum(hole.perimeter() for hole in holes if holding([hole], devices))
    return (outer + inner) / 2


def gaps(base, devices, bridges, limit, reach, dbu):
    """Widths and places of the gaps over LIMIT that the rings closed at REACH need."""
    wide = [(length, piece) for length, piece in bridges.items if limit < length <= reach]
    grow = int(round(0.5 / dbu))
    places = pya.Region([piece.bbox() for length, piece in wide]).sized(grow).merged()
    full = held(rings(base, devices, bridges, reach))
    found = []
    for place in places.each():
        area = pya.Region(place)
        width = min(length for length, piece in wide if not (piece & area).is_empty())
        needed = held(rings(base, devices, bridges, reach, limit, area)) < full
        found.append((width, place.bbox(), needed))
    return [(width, box) for width, box, needed in found if needed] or [(width, box) for width, box, needed in found]


# GROUND
def ground_metal1(layout, cell, ground):
    """Metal1 of the nets labelled GROUND, and the labels of every labelled net by cluster."""
    l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
    metals = []
    for name, number in METALS:
        index = layout.find_layer(number, 0)
        metals.append(l2n.make_layer(index, name) if index is not None else l2n.make_layer(name))
    vias = []
    for name, number in VIAS:
        index = layout.find_layer(number, 0)
        vias.append(l2n.make_layer(index, name) if index is not None else l2n.make_layer(name))
    for metal in metals:
        l2n.connect(metal)
    for below, via, above in zip(metals, vias, metals[1:]):
        l2n.connect(via)
        l2n.connect(below, via)
        l2n.connect(via, above)
    l2n.extract_netlist()

    labels = {}
    nets = {}
    step = 1
    for (_, number), metal in zip(METALS, metals):
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            for shape in cell.shapes(index).each(pya.Shapes.STexts):
                origin = shape.text_trans.disp
                net = None
                for dx, dy in ((0, 0), (step, step), (-step, step), (-step, -step), (step, -step)):
                    net = l2n.probe_net(metal, pya.Point(origin.x + dx, origin.y + dy))
                    if net is not None:
                        break
                if net is None:
                    continue
                labels.setdefault(net.cluster_id, set()).add(shape.text_string)
                nets[net.cluster_id] = net

    shapes = pya.Region()
    for cluster, names in labels.items():
        if ground in names:
            shapes += l2n.shapes_of_net(nets[cluster], metals[0], True)
    return l2n, metals[0], shapes, labels


def check_ground(layout, cell, ground, ring_taps, failures):
    dbu = layout.dbu
    l2n, metal1, grounded, labels = ground_metal1(layout, cell, ground)
    if not any(ground in names for names in labels.values()):
        failures.append(f"ring not on ground: no label {ground} on any metal")
        return
    bare = ring_taps.not_interacting(region(layout, cell, METAL1))
    if not bare.is_empty():
        first = next(iter(bare.each())).bbox()
        failures.append(f"ring not on ground: {bare.count()} of {ring_taps.count()} ring contacts have no Metal1, "
                        f"the first at {where(first, dbu)}")
    off = ring_taps.interacting(region(layout, cell, METAL1)).not_interacting(grounded)
    if not off.is_empty():
        first = next(iter(off.each())).bbox()
        net = l2n.probe_net(metal1, first.center())
        names = sorted(labels.get(net.cluster_id, ())) if net is not None else []
        named = f"a net labelled {', '.join(names)}" if names else "an unlabelled net"
        failures.append(f"ring not on ground: {off.count()} of {ring_taps.count()} ring contacts have Metal1 "
                        f"on {named}, not {ground}, the first at {where(first, dbu)}")


# CHECK
def check(path, name, ground):
    layout, cell = read_stage(path, name)
    dbu = layout.dbu
    devices = find_hbts(layout, cell)
    if not devices:
        raise InputError(f"{path}: no HBT (TRANS or EmWind) in {cell.name}")
    taps = find_taps(layout, cell, devices)
    if taps.is_empty():
        return cell.name, None, ["no ring: no ptap contacts (Cont on Activ in pSD, outside NWell and HBTs)"]

    near = int(round(NEAR / dbu))
    limit = int(round(GAP_LIMIT / dbu))
    base = strips(taps, near)
    bridges = Bridges(base, devices, near, limit)
    found = rings(base, devices, bridges, limit)
    failures = []
    count = len(devices)

    if not found:
        for factor in GAP_SEARCH:
            search = int(round(factor * GAP_LIMIT / dbu))
            wider = Bridges(base, devices, near, search)
            lengths = [length for length in wider.lengths if limit < length <= search]
            reach = smallest(lengths, lambda length: held(rings(base, devices, wider, length)) == count)
            if reach is None:
                reach = smallest(lengths, lambda length: bool(rings(base, devices, wider, length)))
            if reach is not None:
                for width, box in gaps(base, devices, wider, limit, reach, dbu):
                    failures.append(f"gap of {width * dbu:.3f} um in the ring at {where(box, dbu)}, "
                                    f"over the LU.d1 limit of {GAP_LIMIT:g} um")
                return cell.name, None, failures
        failures.append(f"no ring: the {taps.count()} ptap contacts close no loop around an HBT "
                        f"with gaps up to {GAP_SEARCH[-1] * GAP_LIMIT:g} um")
        return cell.name, None, failures

    if len(found) > 1:
        places = ", ".join(f"one at {where(component.bbox(), dbu)} around {len(inside)} HBTs"
                           for component, inside in found)
        failures.append(f"more than one ring: {len(found)} rings of ptap contacts, {places}")
    enclosed = {number for component, inside in found for number in inside}
    for number, device in enumerate(devices):
        if number not in enclosed:
            failures.append(f"HBT at {where(device.bbox(), dbu)} is outside the ring")
    ring_taps = pya.Region()
    for component, inside in found:
        ring_taps += taps.interacting(pya.Region(component))
    check_ground(layout, cell, ground, ring_taps, failures)
    if failures:
        return cell.name, None, failures

    # Gaps up to NEAR are closed in the strips themselves, so the largest
    # of them is found by growing the strips' joining gap
    if whole(rings(base, devices), count):
        largest = 2 * smallest(list(range(near // 2 + 1)),
                               lambda half: whole(rings(strips(taps, 2 * half), devices), count))
        tight = rings(base, devices)
    else:
        largest = smallest([length for length in bridges.lengths if length <= limit],
                           lambda length: whole(rings(base, devices, bridges, length), count))
        tight = rings(base, devices, bridges, largest)
    component = found[0][0]
    outline = max((ring for ring, inside in tight if len(inside) == count),
                  key=lambda ring: (pya.Region(ring) & pya.Region(component)).area())
    length = centre_line(outline, devices) * dbu
    summary = (f"{ring_taps.count()} ptap contacts, ring {length:.3f} um along its centre line, "
               f"largest gap {largest * dbu:.3f} um (LU.d1 limit {GAP_LIMIT:g} um), {count} HBTs enclosed")
    return cell.name, summary, []


def main():
    parser = argparse.ArgumentParser(description="one closed ring of grounded ptap contacts around every HBT")
    parser.add_argument("gds")
    parser.add_argument("--ground", default="gnd", help="label of the ground net (default gnd)")
    parser.add_argument("--cell", help="the stage's cell (default: the one top cell)")
    options = parser.parse_args()

    name, summary, failures = check(options.gds, options.cell, options.ground)
    if failures:
        for failure in failures:
            print(f"tap_ring: {name}: {failure}", file=sys.stderr)
        return 1
    print(f"{name}: tap ring ok: {summary}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as error:
        print(f"tap_ring: {error}", file=sys.stderr)
        sys.exit(2)
