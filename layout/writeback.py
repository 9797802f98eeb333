import argparse
import os
import shlex
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spirals  # noqa: E402
from spirals import pya  # noqa: E402

STANDIN = "_standin"
TEXT = (27, 25)
PIN = (134, 2)
METAL_RESISTOR = (134, 29)


def spiral_cells(layout):
    marker = layout.find_layer(*spirals.IND)
    if marker is None:
        return []
    return [cell for cell in layout.each_cell() if not cell.shapes(marker).is_empty()]


# STAND-IN LAYOUT
# Each spiral cell becomes a cell of the same name plus _standin that holds its
# two TopMetal2 pins, labelled as ports LA and LB, joined by a TopMetal2 resistor
# (134/29). Magic drops a subcell with no device from a hierarchical netlist, so
# the resistor keeps one subcircuit call per spiral. Every other instance is
# flattened into the top cell.
def standin(source, target):
    layout, top = spirals.read_layout(source)
    cells = spiral_cells(layout)
    if not cells:
        raise spirals.LayoutError(f"{source}: no spiral (IND marker)")

    metal = layout.layer(*spirals.TOPMETAL2)
    pin = layout.layer(*PIN)
    resistor = layout.layer(*METAL_RESISTOR)
    text = layout.find_layer(*TEXT)
    pin_marker = layout.find_layer(*spirals.IND_PIN)
    replacement = {}
    for cell in cells:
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


def writeback(source_gds, raw, target, cell_ports, ext=None):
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
    output = []
    for line in body:
        words = line.split()
        if words and words[0][0] in "Xx" and any(word.endswith(STANDIN) for word in words[1:]):
            name, nodes, cell = parse_instance(line)
            order = dict(zip(ports[cell], nodes))
            if "sub" not in order:
                raise RuntimeError(f"{raw}: stand-in {name} has no substrate pin")
            calls.append((cell, order["LA"], order["LB"], order["sub"]))
            continue
        output.append(line)

    if not calls:
        raise RuntimeError(f"{raw}: no stand-in call")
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
    print(f"{target}: " + "; ".join(pairs))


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
    options = parser.parse_args()
    if options.command == "standin":
        standin(options.gds, options.output)
    else:
        writeback(options.gds, options.raw, options.output, options.ports.split(), options.ext)


if __name__ == "__main__":
    try:
        main()
    except (spirals.LayoutError, RuntimeError, OSError) as error:
        print(f"writeback: {error}", file=sys.stderr)
        sys.exit(1)
