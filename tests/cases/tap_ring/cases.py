import os
import sys

import pya

PITCH = 0.36
CONTACT = 0.16
ACTIV_WIDTH = 0.30
PSD_WIDTH = 0.44
METAL1_WIDTH = 0.26

# the ring's centre line, around two HBTs 10 um apart
LEFT, BOTTOM = -8.0, -9.0
WIDTH, HEIGHT = 36.0, 21.6
NEAR_GAP, WIDE_GAP = 11.9, 12.1


class Stage:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name

    def layer(self, number, datatype=0):
        return self.top.shapes(self.layout.layer(number, datatype))

    def box(self, pair, left, bottom, right, top):
        self.layer(*pair).insert(pya.DBox(left, bottom, right, top))

    def text(self, pair, string, x, y):
        self.layer(*pair).insert(pya.DText(string, pya.DTrans(pya.DVector(x, y))))

    def hbt(self, x, y):
        device = self.layout.create_cell("npn13G2", "SG13_dev", {"Nx": 2, "le": "0.9u", "we": "0.07u"})
        if device is None:
            raise RuntimeError("no npn13G2 in SG13_dev (is KLAYOUT_PATH the kit's klayout folder?)")
        self.top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def contact(self, x, y):
        half = CONTACT / 2
        self.box((6, 0), x - half, y - half, x + half, y + half)

    # a straight ptap strip from (x1, y1) to (x2, y2) with a contact every
    # pitch, ends included
    def strip(self, x1, y1, x2, y2):
        steps = max(1, round(max(abs(x2 - x1), abs(y2 - y1)) / PITCH))
        for step in range(steps + 1):
            self.contact(x1 + (x2 - x1) * step / steps, y1 + (y2 - y1) * step / steps)
        for pair, width in (((1, 0), ACTIV_WIDTH), ((14, 0), PSD_WIDTH), ((8, 0), METAL1_WIDTH)):
            half = width / 2
            self.box(pair, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    # closed ring, or one with a gap of GAP um (contact edge to edge) in the
    # middle of its left side
    def ring(self, left, bottom, width, height, gap=None):
        right, top = left + width, bottom + height
        self.strip(left, bottom, right, bottom)
        self.strip(right, bottom, right, top)
        self.strip(right, top, left, top)
        if gap is None:
            self.strip(left, top, left, bottom)
            return
        lower = bottom + PITCH * round((height / 2 - gap / 2) / PITCH)
        upper = lower + CONTACT + gap
        self.strip(left, bottom, left, lower)
        self.strip(left, upper, left, top)

    # Metal2 pad on Via1 over the ring's bottom side, with the label on it
    def label(self, x, y, string):
        self.box((19, 0), x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box((10, 0), x - 1.0, y - 0.5, x + 1.0, y + 0.5)
        self.text((10, 25), string, x, y + 0.2)

    # the HBT stays a static cell without context, as Magic writes it
    def write(self, folder):
        options = pya.SaveLayoutOptions()
        options.write_context_info = False
        path = os.path.join(folder, self.name + ".gds")
        self.layout.write(path, options)
        return path


def two_hbts(stage):
    stage.hbt(0.0, 0.0)
    stage.hbt(10.0, 0.0)


def main():
    folder = globals().get("out")
    if not folder:
        raise RuntimeError("give -rd out=FOLDER")
    os.makedirs(folder, exist_ok=True)

    closed = Stage("closed")
    two_hbts(closed)
    closed.ring(LEFT, BOTTOM, WIDTH, HEIGHT)
    closed.label(LEFT + WIDTH / 2, BOTTOM, "gnd")
    closed.write(folder)

    # an rppd-like poly with two contacts sits in the wide gap: contacts on
    # GatPoly are no taps and must not close it
    for name, gap in (("gap_wide", WIDE_GAP), ("gap_near", NEAR_GAP)):
        stage = Stage(name)
        two_hbts(stage)
        stage.ring(LEFT, BOTTOM, WIDTH, HEIGHT, gap=gap)
        stage.label(LEFT + WIDTH / 2, BOTTOM, "gnd")
        if name == "gap_wide":
            middle = BOTTOM + HEIGHT / 2
            stage.box((5, 0), LEFT - 0.25, middle - 4.0, LEFT + 0.25, middle + 4.0)
            stage.box((14, 0), LEFT - 0.4, middle - 4.2, LEFT + 0.4, middle + 4.2)
            stage.contact(LEFT, middle - 3.5)
            stage.contact(LEFT, middle + 3.5)
        stage.write(folder)

    outside = Stage("outside")
    outside.hbt(0.0, 0.0)
    outside.hbt(30.0, 0.0)
    outside.ring(LEFT, BOTTOM, 18.0, HEIGHT)
    outside.label(LEFT + 9.0, BOTTOM, "gnd")
    outside.write(folder)

    # the ring is labelled vcc, and gnd sits on a Metal2 pad of its own
    other_net = Stage("other_net")
    two_hbts(other_net)
    other_net.ring(LEFT, BOTTOM, WIDTH, HEIGHT)
    other_net.text((8, 25), "vcc", LEFT, BOTTOM + HEIGHT / 2)
    other_net.box((10, 0), LEFT + 40.0, BOTTOM, LEFT + 42.0, BOTTOM + 2.0)
    other_net.text((10, 25), "gnd", LEFT + 41.0, BOTTOM + 1.0)
    other_net.write(folder)

    two_rings = Stage("two_rings")
    two_rings.hbt(0.0, 0.0)
    two_rings.hbt(40.0, 0.0)
    for left in (LEFT, LEFT + 40.0):
        two_rings.ring(left, BOTTOM, 18.0, HEIGHT)
        two_rings.label(left + 9.0, BOTTOM, "gnd")
    two_rings.write(folder)

    no_hbt = Stage("no_hbt")
    no_hbt.ring(LEFT, BOTTOM, WIDTH, HEIGHT)
    no_hbt.label(LEFT + WIDTH / 2, BOTTOM, "gnd")
    no_hbt.write(folder)

    with open(os.path.join(folder, "closed.dims"), "w") as handle:
        handle.write(f"width {WIDTH} height {HEIGHT} pitch {PITCH} contact {CONTACT}\n")


try:
    main()
except (OSError, RuntimeError) as error:
    print(f"cases.py: {error}", file=sys.stderr)
    sys.exit(1)
