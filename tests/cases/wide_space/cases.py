"""Layouts for tests/widespace.test: Metal lines beside a wide line, each
just inside or just past one limit of rules M1.e, M1.f, Mn.e and Mn.f.
Written to the folder given as the only argument and never committed."""
import os
import sys

try:
    import pya
except ImportError:
    import klayout.db as pya

METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
ACTIV = 1

# The npn13G2 draws its Metal2 emitter bar 3.7 um long and 1.555 um wide.
# The strip beside it is narrower than every width limit, so that only the
# bar can make the pair a wide one.
BAR_LENGTH, BAR_WIDTH = 3.7, 1.555
STRIP = 0.25


class Case:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name

    def box(self, layer, left, bottom, right, top):
        self.top.shapes(self.layout.layer(layer, 0)).insert(pya.DBox(left, bottom, right, top))

    # a wide bar at x and a strip above it, GAP apart, overlapping it by RUN
    def pair(self, metal, x, width, gap, run=BAR_LENGTH, strip=STRIP, length=BAR_LENGTH):
        layer = METAL[metal]
        self.box(layer, x, 0.0, x + length, width)
        left = x + length - run
        self.box(layer, left, width + gap, left + length, width + gap + strip)

    def write(self, folder):
        self.layout.write(os.path.join(folder, self.name + ".gds"))


def main(folder):
    os.makedirs(folder, exist_ok=True)
    cases = []

    def case(name):
        cases.append(Case(name))
        return cases[-1]

    # Mn.e on Metal2: 0.24 um beside a line wider than 0.39 um over more
    # than 1.0 um, as the CE emitter bar and the strip above it
    case("m2_gap_023").pair(2, 0.0, BAR_WIDTH, 0.23)
    case("m2_gap_024").pair(2, 0.0, BAR_WIDTH, 0.24)
    case("m2_width_039").pair(2, 0.0, 0.39, 0.23)
    case("m2_width_040").pair(2, 0.0, 0.40, 0.23)
    case("m2_run_100").pair(2, 0.0, BAR_WIDTH, 0.23, run=1.0)
    case("m2_run_101").pair(2, 0.0, BAR_WIDTH, 0.23, run=1.01)
    # two wide lines facing each other: one place, found from both sides
    case("m2_two_wide").pair(2, 0.0, BAR_WIDTH, 0.23, strip=BAR_WIDTH)
    case("m1_two_wide").pair(1, 0.0, 0.31, 0.21, strip=0.31)
    # two places of unequal gaps, in both orders
    one = case("m2_least_right")
    one.pair(2, 0.0, BAR_WIDTH, 0.23)
    one.pair(2, 10.0, BAR_WIDTH, 0.22)
    one = case("m2_least_left")
    one.pair(2, 0.0, BAR_WIDTH, 0.22)
    one.pair(2, 10.0, BAR_WIDTH, 0.23)
    # M1.e: 0.22 um beside a line wider than 0.30 um
    case("m1_gap_021").pair(1, 0.0, 0.31, 0.21)
    case("m1_gap_022").pair(1, 0.0, 0.31, 0.22)
    # Mn.f on Metal3: 0.60 um beside a line wider than 10 um over more than
    # 10 um
    case("m3_f_059").pair(3, 0.0, 10.01, 0.59, run=10.5, length=10.5)
    case("m3_f_060").pair(3, 0.0, 10.01, 0.60, run=10.5, length=10.5)
    case("m3_f_width_10").pair(3, 0.0, 10.0, 0.59, run=10.5, length=10.5)
    case("m3_f_two_wide").pair(3, 0.0, 10.01, 0.59, run=10.5, length=10.5, strip=10.01)
    # one gap past the limit on each metal, 10 um apart
    every = case("every_metal")
    for metal in METAL:
        every.pair(metal, 10.0 * (metal - 1), BAR_WIDTH, 0.21 if metal == 1 else 0.23)
    # no metal at all
    case("no_metal").box(ACTIV, 0.0, 0.0, 1.0, 1.0)
    for one in cases:
        one.write(folder)


if __name__ == "__main__":
    main(sys.argv[1])
