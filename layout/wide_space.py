"""Space beside wide lines on Metal1 to Metal5, rules M1.e, M1.f, Mn.e and
Mn.f of the SG13G2 layout rules (sections 5.16 and 5.17), with the values
of the kit's DRC deck.

The kit's deck measures these rules as a shielded separation between a
metal and its wide part, and reports nothing where both lines are wider
than the width limit (its run_drc.py on the cases m1_two_wide, m2_two_wide
and m3_f_two_wide of tests/cases/wide_space, 2026-12-24). Here the same
separation is measured unshielded. The check stands in for what signoff's
drc, which runs that deck, does not report on these rules.
"""
import argparse
import json
import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

# the GDS is read as tap_ring reads a stage: one top cell, or the one named
from tap_ring import InputError, read_stage

# rule, layer name, GDS layer and the deck's key: the limit is KEY, the
# width a line must exceed KEY_w and the parallel run it must exceed KEY_cr
RULES = [("M1.e", "Metal1", 8, "M1_e"), ("M1.f", "Metal1", 8, "M1_f")]
for number, layer in ((2, 10), (3, 30), (4, 50), (5, 67)):
    RULES += [(f"M{number}.e", f"Metal{number}", layer, "Mn_e"),
              (f"M{number}.f", f"Metal{number}", layer, "Mn_f")]

DECK = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "rule_decks",
                    "sg13g2_tech_default.json")

# places named on a failure, the rest counted
SHOWN = 3


def read_rules(path):
    """Each rule's (limit, width, run) in um from the deck's JSON."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    try:
        with open(path) as channel:
            values = json.load(channel)["drc_rules"]
    except (ValueError, KeyError, TypeError) as error:
        raise InputError(f"cannot read the rules of {path}: {error}")
    rules = []
    for rule, name, layer, key in RULES:
        try:
            limit, width, run = (float(values[key + suffix]) for suffix in ("", "_w", "_cr"))
        except (KeyError, TypeError, ValueError) as error:
            raise InputError(f"{path}: no number for {rule} ({key}, {key}_w, {key}_cr): {error}")
        if min(limit, width, run) <= 0:
            raise InputError(f"{path}: {rule} has a value of zero or less")
        rules.append((rule, name, layer, limit, width, run))
    return rules


def metal(layout, cell, layer):
    index = layout.find_layer(layer, 0)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index)).merged()


def check(path, name, rules):
    """The cell's name and a line for each rule that fails."""
    layout, cell = read_stage(path, name)
    dbu = layout.dbu
    metals = {rule[2]: metal(layout, cell, rule[2]) for rule in rules}
    if all(region.is_empty() for region in metals.values()):
        raise InputError(f"{path}: no shape on Metal1 to Metal5 in {cell.name}")
    failures = []
    for rule, layer_name, layer, limit, width, run in rules:
        met = metals[layer]
        half = int(round(width / 2 / dbu))
        # a line exactly WIDTH wide vanishes here, as the rule asks wider
        wide = met.sized(-half).sized(half)
        # the deck takes a run of more than RUN as RUN plus one nm
        pairs = met.separation_check(wide, int(round(limit / dbu)), False, pya.Region.Projection, None,
                                     int(round((run + 0.001) / dbu)), None, False)
        if pairs.is_empty():
            continue
        least = min(pair.distance() for pair in pairs.each()) * dbu
        # a gap between two wide lines is found from both sides
        places = sorted(pairs.polygons().merged().each(), key=lambda polygon: (polygon.bbox().left,
                                                                              polygon.bbox().bottom))
        shown = ", ".join(f"({polygon.bbox().center().x * dbu:.3f}, {polygon.bbox().center().y * dbu:.3f})"
                          for polygon in places[:SHOWN])
        more = f" and {len(places) - SHOWN} more" if len(places) > SHOWN else ""
        counted = f"{len(places)} {'place' if len(places) == 1 else 'places'}"
        failures.append(f"{rule}: {counted} closer than {limit:g} um beside a {layer_name} line wider than "
                        f"{width:g} um over a run of more than {run:g} um, least {least:.3f} um, "
                        f"at {shown} um{more}")
    return cell.name, failures


def main():
    parser = argparse.ArgumentParser(description="space beside wide lines on Metal1 to Metal5")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check (default: the one top cell)")
    parser.add_argument("--rules", help="the kit's DRC values (default: its JSON under PDK_ROOT)")
    options = parser.parse_args()

    path = options.rules
    if path is None:
        if not os.environ.get("PDK_ROOT"):
            raise InputError("PDK_ROOT is not set and no --rules is given")
        path = os.path.join(os.environ["PDK_ROOT"], DECK)
    rules = read_rules(path)
    name, failures = check(options.gds, options.cell, rules)
    if failures:
        for failure in failures:
            print(f"wide_space: {name}: {failure}", file=sys.stderr)
        return 1
    print(f"{name}: wide-line space ok: {', '.join(rule[0] for rule in rules)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as error:
        print(f"wide_space: {error}", file=sys.stderr)
        sys.exit(2)
