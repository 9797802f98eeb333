import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spirals  # noqa: E402

RIM = 30e-6
BOX = (660e-6, 360e-6)


def outer(w, s, d, n):
    return d + 2 * n * w + 2 * (n - 1) * s


# Regular octagon of flat-to-flat width D, as the PCell draws its IND marker
def octagon_area(width):
    return 2 * width * width / (1 + math.sqrt(2))


def main():
    parser = argparse.ArgumentParser(description="spiral keep-out area against the PA box")
    parser.add_argument("sizes")
    parser.add_argument("--stretch", action="store_true",
                        help="the box is a stretch bound: report an excess and exit 0")
    options = parser.parse_args()

    sizes = spirals.read_sizes(options.sizes)
    groups = spirals.spiral_groups(sizes)
    if not groups:
        raise spirals.SizesError(f"{options.sizes} sizes no spiral")
    box = BOX[0] * BOX[1]
    total = 0.0
    count = 0
    for name, (w, s, d, n) in sorted(groups.items()):
        copies = spirals.copies(sizes, name)
        width = outer(w, s, d, n) + 2 * RIM
        area = octagon_area(width)
        total += copies * area
        count += copies
        print(f"{name}: outer {outer(w, s, d, n) * 1e6:.2f} um, keep-out {width * 1e6:.2f} um, "
              f"{area * 1e12:.0f} um2" + (f" each, {copies} drawn" if copies > 1 else ""))
    margin = box - total
    print(f"keep-out sum {total * 1e12:.0f} um2 of {box * 1e12:.0f} um2 "
          f"({BOX[0] * 1e6:.0f} x {BOX[1] * 1e6:.0f} um), {count} spirals, "
          f"margin {margin * 1e12:.0f} um2 ({margin / box:+.2%})")
    if margin < 0:
        print(f"keepout: the spiral keep-outs alone exceed the PA box by {-margin * 1e12:.0f} um2",
              file=sys.stderr)
        return 0 if options.stretch else 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spirals.SizesError as error:
        print(f"keepout: {error}", file=sys.stderr)
        sys.exit(2)
