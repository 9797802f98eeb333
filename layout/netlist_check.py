import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spirals  # noqa: E402
import writeback  # noqa: E402

TOLERANCE = 1e-9
LENGTH = {"u": 1.0, "n": 1e-3}


def microns(text):
    if text[-1:].lower() in LENGTH:
        return float(text[:-1]) * LENGTH[text[-1].lower()]
    return float(text) * 1e6


def node_uses(lines):
    """How many lines hold each node, the subckt header included."""
    uses = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            nodes = words[2:]
        elif words[0][0] in "Cc":
            nodes = words[1:3]
        elif words[0][0] in ".*":
            continue
        else:
            nodes = writeback.parse_instance(line)[1]
        for node in set(nodes):
            uses[node] = uses.get(node, 0) + 1
    return uses


def main():
    parser = argparse.ArgumentParser(description="the written-back spirals of an extracted netlist")
    parser.add_argument("gds", help="the layout with its spirals")
    parser.add_argument("netlist")
    parser.add_argument("--ports", default="", help="the schematic's port order")
    options = parser.parse_args()

    layout, top = spirals.read_layout(options.gds)
    drawn = sorted((s["w"] * 1e-6, s["s"] * 1e-6, s["d"] * 1e-6, s["nr_r"])
                   for s in spirals.measure(layout, top))
    drawn_hbts = sorted((d["nx"], d["le"], d["we"]) for d in writeback.drawn_hbts(layout, top))
    with open(options.netlist) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("*")]

    problems = []
    header = [line.split() for line in lines if line.split()[0].lower() == ".subckt"]
    if options.ports and [words[2:] for words in header][-1:] != [options.ports.split()]:
        problems.append(f"subckt header {header[-1:]} is not ports {options.ports}")

    written = []
    hbts = []
    uses = node_uses(lines)
    for line in lines:
        words = line.split()
        if writeback.STANDIN in line:
            problems.append(f"stand-in left: {line}")
        elif words[0][0] in "Rr":
            problems.append(f"resistor left where no resistor is drawn: {line}")
        elif words[0][0] in "Xx" and "inductor2" in words:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            try:
                written.append((float(values["w"]), float(values["s"]), float(values["d"]),
                                int(values["nr_r"])))
            except (KeyError, ValueError):
                problems.append(f"inductor2 without numeric w, s, d and nr_r: {line}")
            if len(words) - len(values) != 5:
                problems.append(f"inductor2 without the three pins p m sub: {line}")
        elif writeback.npn_card(line):
            nodes, model = writeback.parse_instance(line)[1:]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if model != writeback.HBT_MODEL:
                problems.append(f"{model} card not written back as {writeback.HBT_MODEL}: {line}")
            try:
                hbts.append((int(values["Nx"]), microns(values["le"]), microns(values["we"])))
            except (KeyError, ValueError):
                problems.append(f"npn13G2 without numeric Nx, le and we: {line}")
            if len(nodes) != 4:
                problems.append(f"npn13G2 without the four pins c b e bn: {line}")
            elif uses[nodes[2]] < 2:
                problems.append(f"npn13G2 emitter {nodes[2]} is on no other card (dangling emitter): {line}")

    # A node that only capacitors hold has no DC path, and the operating point
    # then converges only by ngspice's transient fallback
    wired = writeback.device_nodes(lines) | (set(header[-1][2:]) if header else set())
    capacitive = set()
    for line in lines:
        words = line.split()
        if words[0][0] in "Cc":
            capacitive.update(words[1:3])
    for node in sorted(capacitive - wired):
        problems.append(f"node {node} is held by capacitors alone")

    written.sort()
    if len(written) != len(drawn):
        problems.append(f"{len(written)} inductor2 lines for {len(drawn)} drawn spirals")
    for have, want in zip(written, drawn):
        if any(abs(a - b) > TOLERANCE for a, b in zip(have, want)):
            problems.append(f"inductor2 {have} differs from the drawn {want}")

    hbts.sort()
    if len(hbts) != len(drawn_hbts):
        problems.append(f"{len(hbts)} npn13G2 lines for {len(drawn_hbts)} drawn")
    for have, want in zip(hbts, drawn_hbts):
        if have[0] != want[0] or any(abs(a - b) > 1e-3 for a, b in zip(have[1:], want[1:])):
            problems.append("npn13G2 Nx={} le={:g}u we={:g}u differs from the drawn Nx={} le={:g}u we={:g}u"
                            .format(*have, *want))

    for problem in problems:
        print(f"netlist_check: {problem}", file=sys.stderr)
    if not problems:
        print(f"{options.netlist}: {len(written)} inductor2 and {len(hbts)} npn13G2 as drawn, no stand-in left")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spirals.LayoutError, OSError) as error:
        print(f"netlist_check: {error}", file=sys.stderr)
        sys.exit(2)
