import re

try:
    import pya
except ImportError:
    import klayout.db as pya

IND = (27, 0)
IND_PIN = (27, 2)
TOPMETAL2 = (134, 0)


class SizesError(Exception):
    pass


class LayoutError(Exception):
    pass


def read_sizes(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise SizesError(f"cannot read {path}: {error}")
    match = re.search(r"^\s*set\s+sizes\s*\{(.*)\}\s*$", text, re.S | re.M)
    if not match:
        raise SizesError(f"{path}: no 'set sizes {{...}}' block")
    sizes = {}
    for number, line in enumerate(match.group(1).splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise SizesError(f"{path}: cannot read '{line}'")
        sizes[fields[0]] = fields[1]
    if not sizes:
        raise SizesError(f"{path}: the sizes block is empty")
    return sizes


def spiral_groups(sizes):
    """Names with w, s, d and nr_r keys, in SI units, as {name: (w, s, d, n)}."""
    groups = {}
    for key in sizes:
        if not key.endswith(".d"):
            continue
        name = key[:-2]
        try:
            w, s, d = (float(sizes[f"{name}.{part}"]) for part in ("w", "s", "d"))
            turns = float(sizes[f"{name}.nr_r"])
        except KeyError as error:
            raise SizesError(f"spiral {name} has no {error.args[0]}")
        except ValueError:
            raise SizesError(f"spiral {name} has a value that is not a number")
        if turns != int(turns) or turns < 1 or min(w, s, d) <= 0:
            raise SizesError(f"spiral {name}: impossible geometry w={w} s={s} d={d} nr_r={turns}")
        groups[name] = (w, s, d, int(turns))
    return groups


def copies(sizes, name):
    """How many times the PA draws spiral NAME (NAME.copies, default 1)."""
    text = sizes.get(f"{name}.copies", "1")
    try:
        count = float(text)
    except ValueError:
        raise SizesError(f"spiral {name}: copies '{text}' is not a number")
    if count != int(count) or count < 1:
        raise SizesError(f"spiral {name}: copies must be a whole number of at least 1, got {text}")
    return int(count)


def read_layout(path):
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def crossings(metal, start, end, axis, dbu):
    """Intervals (in um) where metal crosses the line from start to end along axis."""
    if axis == "x":
        probe = pya.Box(start.x, start.y - 1, end.x, start.y + 1)
    else:
        probe = pya.Box(start.x - 1, start.y, start.x + 1, end.y)
    pieces = (metal & pya.Region(probe)).merged()
    spans = []
    for polygon in pieces.each():
        box = polygon.bbox()
        if axis == "x":
            spans.append((box.left * dbu, box.right * dbu))
        else:
            spans.append((box.bottom * dbu, box.top * dbu))
    return sorted(spans)


def measure(layout, cell):
    """Every spiral under an IND marker, with w, s, d (um) and turns from TopMetal2."""
    dbu = layout.dbu
    markers = region(layout, cell, IND)
    pins = region(layout, cell, IND_PIN)
    metal = region(layout, cell, TOPMETAL2)
    found = []
    for marker in markers.each():
        box = marker.bbox()
        centre = box.center()
        coil = metal & pya.Region(marker)
        touching = pins.interacting(pya.Region(box.enlarged(pya.Vector(10, 10))))
        if touching.is_empty():
            raise LayoutError(f"spiral at {centre.to_dtype(dbu)}: no IND pins")
        lead = touching.bbox().center() - centre
        across = "x" if abs(lead.y) >= abs(lead.x) else "y"

        # Centre line across the turns, normal to the leads
        if across == "x":
            spans = crossings(coil, pya.Point(box.left, centre.y), pya.Point(box.right, centre.y), "x", dbu)
            middle = centre.x * dbu
        else:
            spans = crossings(coil, pya.Point(centre.x, box.bottom), pya.Point(centre.x, box.top), "y", dbu)
            middle = centre.y * dbu
        low = [span for span in spans if span[1] <= middle]
        high = [span for span in spans if span[0] >= middle]
        if not low or len(low) != len(high):
            raise LayoutError(f"spiral at {centre.to_dtype(dbu)}: {len(low)} and {len(high)} "
                              "TopMetal2 turns either side of the centre")
        turns = len(low)
        widths = [right - left for left, right in low + high]
        width = sum(widths) / len(widths)
        diameter = high[0][0] - low[-1][1]
        if turns > 1:
            gaps = [b[0] - a[1] for a, b in zip(low, low[1:])] + \
                   [b[0] - a[1] for a, b in zip(high, high[1:])]
        else:
            # One turn: s is the gap between the two TopMetal2 leads, 2 um inside the keep-out
            step = 2.0 / dbu
            if across == "x":
                y = touching.bbox().center().y + (step if lead.y < 0 else -step)
                leads = crossings(metal, pya.Point(box.left, y), pya.Point(box.right, y), "x", dbu)
            else:
                x = touching.bbox().center().x + (step if lead.x < 0 else -step)
                leads = crossings(metal, pya.Point(x, box.bottom), pya.Point(x, box.top), "y", dbu)
            if len(leads) != 2:
                raise LayoutError(f"spiral at {centre.to_dtype(dbu)}: {len(leads)} leads, not 2")
            gaps = [leads[1][0] - leads[0][1]]
        space = sum(gaps) / len(gaps)
        found.append({
            "at": (round(centre.x * dbu, 3), round(centre.y * dbu, 3)),
            "w": round(width, 4), "s": round(space, 4), "d": round(diameter, 4), "nr_r": turns,
        })
    return found
