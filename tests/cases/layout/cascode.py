import os
import sys

import pya

OUT = globals().get("out")

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
DEVICE_TEXT = (63, 0)


def device(layout, name, kind, params, text=None):
    pcell = layout.create_cell(kind, "SG13_dev", params)
    if pcell is None:
        raise RuntimeError(f"no {kind} in SG13_dev (is KLAYOUT_PATH the kit's klayout folder?)")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    cell.flatten(True)
    if text:
        layer = layout.layer(*DEVICE_TEXT)
        for shape in cell.shapes(layer).each():
            if shape.is_text() and shape.text_string.startswith("Ae="):
                shape.text_string = text
    return cell


def draw(variant):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    top = layout.create_cell("cascode")

    def rect(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(pya.DBox(x1, y1, x2, y2))

    def label(layer, name, x, y):
        top.shapes(layout.layer(*layer)).insert(pya.DText(name, x, y))

    def place(cell, x, y):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))

    # DEVICES
    # CE at the origin and CB 10 um above it, each in its own guard ring
    cb_text = "Ae=7*1*0.07*0.90" if variant == "ae" else None
    place(device(layout, "npn_ce", "npn13G2", {"Nx": 2}), 0, 0)
    place(device(layout, "npn_cb", "npn13G2", {"Nx": 8}, cb_text), 0, 10)
    place(device(layout, "rppd_bias", "rppd", {"w": "0.5u", "l": "1u", "b": "0"}), -5, -10)
    place(device(layout, "ptap_tie", "ptap1", {"w": "1u", "l": "1u"}), -8, -0.5)
    place(device(layout, "inductor2_load", "inductor2",
                 {"w": "3u", "s": "2.1u", "d": "20u", "nr_r": 2}), 8, 24)
    place(device(layout, "via_out", "via_stack",
                 {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2}), 6.5, 19)

    # MID
    # CE collector strip up a Metal2 strap into the CB emitter bar; the open
    # variant stops the strap short, so the CB emitter has no label.
    for x in (1.215, 1.595):
        rect(VIA1, x, 1.145, x + 0.19, 1.335)
    rect(METAL2, 1.0, 1.02, 2.0, 8.0 if variant == "open" else 9.5)
    label(METAL2_TEXT, "mid", 1.5, 5.0)

    # GND
    # Ports are labelled on the pin purpose, because Magic names a net after
    # a port ahead of the tie's global sub! text
    rect(METAL2, -6.0, -0.5, -0.925, 0.5)
    rect(METAL1, -7.92, -0.42, -5.5, 0.42)
    rect(VIA1, -5.9, -0.1, -5.71, 0.09)
    label(METAL2_PIN, "gnd", -3.0, 0.0)

    # IN AND BIAS
    rect(METAL1, 0.5, -8.87, 1.3, -1.02)
    rect(METAL1, -4.98, -8.87, 1.3, -8.57)
    label(METAL1_PIN, "in", 0.9, -5.5)
    rect(METAL1, -4.98, -12.0, -4.52, -10.13)
    label(METAL1_PIN, "bias", -4.75, -11.5)

    # CB
    rect(METAL1, 13.0, 8.74, 19.0, 8.98)
    label(METAL1_PIN, "cb", 18.5, 8.86)

    # OUT AND VCC
    # A spiral of two turns has its pins on TopMetal1
    rect(METAL1, 6.0, 11.02, 7.0, 19.0)
    rect(TOPMETAL1, 4.5, 18.0, 6.95, 23.5)
    label(TOPMETAL1_PIN, "out", 5.5, 20.5)
    rect(TOPMETAL1, 9.05, 16.0, 12.05, 23.5)
    label(TOPMETAL1_PIN, "vcc", 10.5, 17.0)

    path = os.path.join(OUT, "cascode.gds" if variant == "good" else f"cascode_{variant}.gds")
    layout.write(path)
    print(path)


try:
    if not OUT:
        raise RuntimeError("give -rd out=FOLDER")
    os.makedirs(OUT, exist_ok=True)
    for variant in ("good", "open", "ae"):
        draw(variant)
except (OSError, RuntimeError) as error:
    print(f"cascode.py: {error}", file=sys.stderr)
    sys.exit(1)
