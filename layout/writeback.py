import argparse
import os
import re
import shlex
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spirals  # noqa: E402
from spirals import pya  # noqa: E402

STANDIN = "_standin"
TEXT = (27, 25)
PIN_METALS = (134, 126)  # TopMetal2, TopMetal1
PIN = 2
METAL_RESISTOR = 29
EMITTER_WINDOW = (33, 0)
HBT_MARK = (26, 0)  # TRANS
DEVICE_TEXT = (63, 0)
HBT_MODEL = "npn13G2"
AREA_TEXT = re.compile(r"Ae=(\d+)\*(\d+)\*([0-9.]+)\*([0-9.]+)$")
RING = 0.9  # TRANS to the outer edge of the guard ring, um


def spiral_cells(layout):
    marker = layout.find_layer(*spirals.IND)
    if marker is None:
        return []
    return [cell for cell in layout.each_cell() if not cell.shapes(marker).is_empty()]


# STAND-IN LAYOUT
# Each spiral cell becomes a cell of the same name plus _standin that holds its
# two pins, labelled as ports LA and LB, joined by a metal resistor (purpose 29).
# The pins stay on their own metal, TopMetal2 for one turn and TopMetal1 for
# more. Magic drops a subcell with no device from a hierarchical netlist, so
# the resistor keeps one subcircuit call per spiral. Every other instance is
# flattened into the top cell.
def pin_metal(layout, cell, pin_marker):
    pins = pya.Region(cell.shapes(pin_marker))
    for number in PIN_METALS:
        index = layout.find_layer(number, 0)
        metal = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
        if pins.overlapping(metal).count() == pins.count():
            return number
    raise spirals.LayoutError(f"{cell.name}: no TopMetal2 or TopMetal1 under both pins")


def standin(source, target):
    layout, top = spirals.read_layout(source)
    cells = spiral_cells(layout)
    if not cells:
        raise spirals.LayoutError(f"{source}: no spiral (IND marker)")

    text = layout.find_layer(*TEXT)
    pin_marker = layout.find_layer(*spirals.IND_PIN)
    replacement = {}
    for cell in cells:
        number = pin_metal(layout, cell, pin_marker)
        metal = layout.layer(number, 0)
        pin = layout.layer(number, PIN)
        resistor = layout.layer(number, METAL_RESISTOR)
        stub = layout.create_cell(cell.name + STANDIN)
        names = {}
        if text is not None:
            for shape in cell.shapes(text).each():
                if shape.is_text():
                    names[shape.text_string] = shape.text_trans.disp
        for shape in cell.shapes(pin_marker).each():
            box = shape.bbox()
            label = [name for name, point in names.items() if box.contains(point)]
            if len(label) != 1:
                raise spirals.LayoutError(f"{cell.name}: pin at {box} has labels {label}")
            stub.shapes(metal).insert(box)
            stub.shapes(pin).insert(box)
            stub.shapes(pin).insert(pya.Text(label[0], pya.Trans(box.center() - pya.Point())))
        if sorted(names) != ["LA", "LB"]:
            raise spirals.LayoutError(f"{cell.name}: pins {sorted(names)}, expected LA and LB")
        pins = pya.Region(stub.shapes(metal))
        bar = pya.Region(pins.bbox())
        stub.shapes(metal).insert(bar)
        stub.shapes(resistor).insert(bar - pins)
        replacement[cell.cell_index()] = stub.cell_index()

    for instance in list(top.each_inst()):
        index = instance.cell_index
        if index in replacement:
            array = instance.cell_inst.dup()
            array.cell_index = replacement[index]
            top.insert(array)
            instance.delete()
        elif index not in replacement.values():
            instance.flatten()
    for cell in cells:
        layout.delete_cell(cell.cell_index())
    layout.cleanup()
    layout.write(target)
    print(f"{target}: {len(cells)} spirals replaced by two-pin stand-ins")


# NETLIST
def parse_instance(line):
    fields = line.split()
    nodes = [field for field in fields[1:] if "=" not in field]
    return fields[0], nodes[:-1], nodes[-1]


# RESISTOR BODIES
# Magic gives each resistor's body (the region under the salicide block) a
# node of its own, which ext2spice leaves out of the resistor card, so its
# capacitance hangs on a node with no DC path. The body is lumped half at
# each terminal, as in a pi model of the resistor.
def resistor_bodies(ext):
    bodies = {}
    with open(ext) as handle:
        for number, line in enumerate(handle, 1):
            if not line.startswith("device rsubckt") and not line.startswith("device resistor"):
                continue
            words = shlex.split(line)
            index = 7
            while index < len(words) and "=" in words[index]:
                index += 1
            terminals = words[index + 4::3]
            if len(words) < index + 4 or len(terminals) != 2:
                raise RuntimeError(f"{ext}:{number}: cannot read resistor line: {line.strip()}")
            bodies[words[index + 1]] = tuple(terminals)
    return bodies


def femtofarads(text, source):
    scale = {"f": 1.0, "p": 1e3, "n": 1e6}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text) * 1e15
    except (ValueError, IndexError):
        raise RuntimeError(f"{source}: cannot read capacitance {text!r}")


def device_nodes(lines):
    """Nodes on the cards of devices other than capacitors, parameters left out."""
    nodes = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] not in "*.Cc":
            nodes.update(word for word in words[1:] if "=" not in word)
    return nodes


def fold_bodies(lines, bodies, source):
    held = device_nodes(lines)
    output = []
    folded = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Cc" or not any(node in bodies for node in words[1:3]):
            output.append(line)
            continue
        if len(words) < 4:
            raise RuntimeError(f"{source}: cannot read capacitor line: {line}")
        value = femtofarads(words[3], source)
        ends = [bodies.get(node, (node, node)) for node in words[1:3]]
        for body in (node for node in words[1:3] if node in bodies):
            if body in held:
                raise RuntimeError(f"{source}: resistor body {body} is wired to a device")
        for first in ends[0]:
            for second in ends[1]:
                if first != second:
                    pair = tuple(sorted((first, second)))
                    folded[pair] = folded.get(pair, 0.0) + value / 4.0
    ends = max(i for i, line in enumerate(output) if line.split()[:1] == [".ends"])
    cards = [f"Cbody{index} {first} {second} {value:.6g}f"
             for index, ((first, second), value) in enumerate(sorted(folded.items()))]
    output[ends:ends] = cards
    return output


# DRAWN HBTS
# An npn13G2 is a TRANS outline with its emitter windows inside. The PCell
# writes its Ae text just outside TRANS, within the guard ring.
def drawn_hbts(layout, top):
    dbu = layout.dbu
    marks = [polygon for polygon in spirals.region(layout, top, HBT_MARK).each()]
    devices = [{"mark": mark, "box": mark.bbox().to_dtype(dbu), "windows": [], "texts": []} for mark in marks]
    for window in spirals.region(layout, top, EMITTER_WINDOW).each():
        box = window.bbox()
        owners = [device for device in devices if device["mark"].inside(box.center())]
        if len(owners) != 1:
            raise spirals.LayoutError(f"emitter window at {box.to_dtype(dbu).center()} lies in "
                                      f"{len(owners)} TRANS outlines")
        owners[0]["windows"].append(box.to_dtype(dbu))

    text_layer = layout.find_layer(*DEVICE_TEXT)
    if text_layer is not None:
        shapes = top.begin_shapes_rec(text_layer)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string.startswith("Ae="):
                text = shape.text.transformed(shapes.trans())
                point = pya.Point(text.x, text.y).to_dtype(dbu)
                for device in devices:
                    if device["box"].enlarged(RING, RING).contains(point):
                        device["texts"].append(shape.text_string)
            shapes.next()

    found = []
    for device in devices:
        if not device["windows"]:
            continue
        where = f"npn13G2 at {device['box'].center()}"
        sizes = {(round(box.width(), 4), round(box.height(), 4)) for box in device["windows"]}
        if len(sizes) != 1:
            raise spirals.LayoutError(f"{where}: emitter windows of sizes {sorted(sizes)}")
        width, height = sizes.pop()
        le, we = max(width, height), min(width, height)
        if len(device["texts"]) != 1:
            raise spirals.LayoutError(f"{where}: {len(device['texts'])} Ae texts on TEXT 63/0, expected one")
        match = AREA_TEXT.match(device["texts"][0])
        if not match:
            raise spirals.LayoutError(f"{where}: cannot read {device['texts'][0]!r}")
        count, rows = int(match.group(1)), int(match.group(2))
        if count != len(device["windows"]) or rows != 1:
            raise spirals.LayoutError(f"{where}: {len(device['windows'])} emitter windows drawn, "
                                      f"but its text says {device['texts'][0]}")
        if abs(float(match.group(3)) - we) > 0.006 or abs(float(match.group(4)) - le) > 0.006:
            raise spirals.LayoutError(f"{where}: windows {we:g} x {le:g} um, but its text says "
                                      f"{device['texts'][0]}")
        found.append({"where": where, "windows": device["windows"], "nx": count, "le": le, "we": we})
    return found


# EMITTER WRITE-BACK
# extract.tcl lists every gec node with the nets over it, ending in a count
# line so that a cut-short file is refused.
def read_emitters(path):
    windows = {}
    count = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if count is not None:
                raise RuntimeError(f"{path}:{number}: text after the end line")
            if words[0] == "end" and len(words) == 2 and words[1].isdigit():
                count = int(words[1])
                continue
            try:
                if words[0] != "window" or len(words) < 4:
                    raise ValueError
                windows[words[1]] = (pya.DPoint(float(words[2]), float(words[3])), words[4:])
            except ValueError:
                raise RuntimeError(f"{path}:{number}: cannot read emitter window: {line.strip()}")
    if count is None or count != len(windows):
        raise RuntimeError(f"{path}: {len(windows)} emitter windows and end line {count}, "
                           "the side file is cut short or garbled")
    return windows


def ext_windows(ext):
    with open(ext) as handle:
        return {match.group(1) for match in
                (re.match(r'node "([^"]+)" \S+ \S+ \S+ \S+ gec ', line) for line in handle) if match}


def npn_card(line):
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    name, nodes, model = parse_instance(line)
    return (name, nodes) if model.lower() == HBT_MODEL.lower() else None


def mend_hbts(lines, devices, emitters, gec_nodes, source):
    """Each npn13G2 card with the net over its emitter windows and its drawn size."""
    cards = [index for index, line in enumerate(lines) if npn_card(line)]
    windows = read_emitters(emitters) if emitters else None
    if not cards and not devices and not gec_nodes and not windows:
        return lines, []
    if windows is None:
        raise RuntimeError(f"{source}: {len(devices)} npn13G2 drawn, {len(cards)} in the netlist: "
                           "give the emitter side file of extract.tcl (--emitters)")
    missing = sorted(gec_nodes - set(windows))
    if missing:
        raise RuntimeError(f"{emitters}: no line for the emitter windows {' '.join(missing)} of the .ext")

    # Windows to drawn devices, and one net for each device
    owner = {}
    nets = [set() for _ in devices]
    for node, (point, over) in windows.items():
        hits = [index for index, device in enumerate(devices)
                if any(box.contains(point) for box in device["windows"])]
        if len(hits) != 1:
            raise RuntimeError(f"{emitters}: emitter window {node} at {point} lies in {len(hits)} drawn "
                               "npn13G2, expected one")
        if len(over) != 1:
            raise RuntimeError(f"{emitters}: emitter window {node} of the {devices[hits[0]]['where']} "
                               f"has {len(over)} nets over it ({' '.join(over) or 'none'}), expected one")
        owner[node] = hits[0]
        nets[hits[0]].update(over)
    present = device_nodes(lines)
    for line in lines:
        words = line.split()
        if words[:1] == [".subckt"]:
            present.update(words[2:])
        elif words and words[0][0] in "Cc":
            present.update(words[1:3])
    for index, device in enumerate(devices):
        found = sum(1 for node in owner.values() if node == index)
        if found != device["nx"]:
            raise RuntimeError(f"{source}: {device['where']} has {device['nx']} emitter windows drawn "
                               f"and {found} in Magic's extraction")
        if len(nets[index]) != 1:
            raise RuntimeError(f"{source}: {device['where']} has emitter windows on nets "
                               f"{' '.join(sorted(nets[index]))}, expected one")
        net = next(iter(nets[index]))
        if net not in present:
            raise RuntimeError(f"{source}: emitter net {net} of the {device['where']} is no node of the netlist")

    # Cards, without Magic's terminal comments
    output = list(lines)
    mended = {}
    for index in cards:
        if index + 1 < len(lines) and lines[index + 1].startswith("**devattr"):
            output[index + 1] = None
        name, nodes = npn_card(lines[index])
        if len(nodes) != 4 or nodes[2] not in owner:
            raise RuntimeError(f"{source}: {name} has no emitter window as its emitter: {lines[index]}")
        device = owner[nodes[2]]
        if device in mended:
            raise RuntimeError(f"{source}: {name} and {mended[device]} are both the {devices[device]['where']}")
        mended[device] = name
        drawn = devices[device]
        nodes[2] = next(iter(nets[device]))
        output[index] = " ".join([name] + nodes + [HBT_MODEL, f"Nx={drawn['nx']}",
                                                   f"le={drawn['le']:g}u", f"we={drawn['we']:g}u"])
    for index, device in enumerate(devices):
        if index not in mended:
            raise RuntimeError(f"{source}: the {device['where']} (Nx={device['nx']}) has no npn13g2 card")

    # Capacitors on the windows move to the emitter net
    rename = {node: next(iter(nets[device])) for node, device in owner.items()}
    result = []
    for line in (line for line in output if line is not None):
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) > 3 and (words[1] in rename or words[2] in rename):
            words[1:3] = [rename.get(node, node) for node in words[1:3]]
            if words[1] == words[2]:
                continue
            line = " ".join(words)
        result.append(line)
    for line in result:
        words = line.split()
        left = [word for word in words[1:] if word in windows or word in gec_nodes]
        if words and not words[0].startswith("*") and left:
            raise RuntimeError(f"{source}: gec node {' '.join(left)} left in: {line}")
    return result, [f"{mended[index]} Nx={device['nx']}" for index, device in enumerate(devices)]


def writeback(source_gds, raw, target, cell_ports, ext=None, emitters=None):
    layout, top = spirals.read_layout(source_gds)
    measured = {}
    for cell in spiral_cells(layout):
        found = spirals.measure(layout, cell)
        if len(found) != 1:
            raise spirals.LayoutError(f"{source_gds}: cell {cell.name} holds {len(found)} spirals")
        measured[cell.name + STANDIN] = found[0]
    with open(raw) as handle:
        lines = handle.read().splitlines()

    # Join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    # Stand-in subcircuits: their port order, then drop their bodies
    ports = {}
    body = []
    skipping = None
    for line in joined:
        words = line.split()
        if words[:1] == [".subckt"] and words[1].endswith(STANDIN):
            skipping = words[1]
            ports[skipping] = words[2:]
            continue
        if skipping:
            if words[:1] == [".ends"]:
                skipping = None
            continue
        body.append(line)

    calls = []
    inside = []
    output = []
    for line in body:
        words = line.split()
        if words and words[0][0] in "Xx" and any(word.endswith(STANDIN) for word in words[1:]):
            name, nodes, cell = parse_instance(line)
            order = dict(zip(ports[cell], nodes))
            if "sub" not in order:
                raise RuntimeError(f"{raw}: stand-in {name} has no substrate pin")
            calls.append((cell, order["LA"], order["LB"], order["sub"]))
            inside.append(name[1:] + "/")
            continue
        output.append(line)

    # Metal next to a stand-in couples to its resistor body, a node inside
    # the stand-in. The real spiral has a gap between its leads there, so
    # these capacitors are dropped.
    output = [line for line in output if not (line[:1] in "Cc" and any(
        node.startswith(prefix) for node in line.split()[1:3] for prefix in inside))]

    if not calls:
        raise RuntimeError(f"{raw}: no stand-in call")
    output, hbts = mend_hbts(output, drawn_hbts(layout, top), emitters, ext_windows(ext) if ext else set(), raw)
    if ext:
        output = fold_bodies(output, resistor_bodies(ext), raw)
    pairs = []
    for index, (cell, plus, minus, substrate) in enumerate(calls, 1):
        if cell not in measured:
            raise RuntimeError(f"{raw}: stand-in {cell} has no spiral in {source_gds}")
        spiral = measured[cell]
        name = f"XL{index}"
        size = " ".join(f"{key}={spiral[key] * 1e-6:.6g}" for key in ("w", "s", "d"))
        pairs.append(f"{name} {plus} {minus} {substrate} inductor2 {size} nr_r={spiral['nr_r']}")
    ends = max(i for i, line in enumerate(output) if line.split()[:1] == [".ends"])
    output[ends:ends] = pairs

    # Magic lists the labelled middle node as a port too, so the header is
    # written in the schematic's port order once every port is found in it.
    if cell_ports:
        header = max(i for i, line in enumerate(output[:ends]) if line.split()[:1] == [".subckt"])
        words = output[header].split()
        missing = [port for port in cell_ports if port not in words[2:]]
        if missing:
            raise RuntimeError(f"{raw}: {words[1]} has no port {' '.join(missing)}")
        output[header] = " ".join([".subckt", words[1]] + cell_ports)

    with open(target, "w") as handle:
        handle.write("\n".join(output) + "\n")
    print(f"{target}: " + "; ".join(pairs + hbts))


def main():
    parser = argparse.ArgumentParser(description="spiral stand-ins for Magic and their write-back")
    commands = parser.add_subparsers(dest="command", required=True)
    first = commands.add_parser("standin")
    first.add_argument("gds")
    first.add_argument("output")
    second = commands.add_parser("netlist")
    second.add_argument("gds", help="the layout with its spirals")
    second.add_argument("raw", help="Magic's netlist of the stand-in layout")
    second.add_argument("output")
    second.add_argument("--ports", default="", help="the schematic's port order")
    second.add_argument("--ext", required=True, help="Magic's .ext of the top cell, for the resistor bodies")
    second.add_argument("--emitters", help="extract.tcl's emitter side file, needed when an npn13G2 is drawn")
    options = parser.parse_args()
    if options.command == "standin":
        standin(options.gds, options.output)
    else:
        writeback(options.gds, options.raw, options.output, options.ports.split(), options.ext, options.emitters)


if __name__ == "__main__":
    try:
        main()
    except (spirals.LayoutError, RuntimeError, OSError) as error:
        print(f"writeback: {error}", file=sys.stderr)
        sys.exit(1)
