import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spirals  # noqa: E402


def micron(sizes, key):
    value = float(sizes[key]) * 1e6
    return f"{round(value, 3):g}u"


def device_parameters(sizes):
    return {
        "cmim_in": ("cmim", {"w": micron(sizes, "divider.c_in.w"),
                             "l": micron(sizes, "divider.c_in.l")}),
        "cmim_carrier": ("cmim", {"w": micron(sizes, "divider.c_carrier.w"),
                                  "l": micron(sizes, "divider.c_carrier.l")}),
        "cmim_peaking": ("cmim", {"w": micron(sizes, "divider.c_peaking.w"),
                                  "l": micron(sizes, "divider.c_peaking.l")}),
        "rppd_iso": ("rppd", {"w": micron(sizes, "divider.r_iso.w"),
                              "l": micron(sizes, "divider.r_iso.l"),
                              "b": str(int(float(sizes["divider.r_iso.b"])))}),
        "inductor2_shunt": ("inductor2", {"w": micron(sizes, "divider.l_shunt.w"),
                                          "s": micron(sizes, "divider.l_shunt.s"),
                                          "d": micron(sizes, "divider.l_shunt.d"),
                                          "nr_r": int(float(sizes["divider.l_shunt.nr_r"]))}),
        "ptap1_tie": ("ptap1", {"w": "2u", "l": "2u"}),
    }


# DRAWN SIZE CHECKS
def layer_box(cell, layout, number, datatype):
    index = layout.find_layer(number, datatype)
    if index is None:
        return pya.DBox()
    region = pya.Region(cell.begin_shapes_rec(index))
    return region.bbox().to_dtype(layout.dbu)


def check_drawn(name, kind, params, cell, layout):
    def want(key):
        return float(str(params[key]).rstrip("u"))

    problems = []
    if kind == "cmim":
        box = layer_box(cell, layout, 36, 0)
        if abs(box.width() - want("w")) > 0.006 or abs(box.height() - want("l")) > 0.006:
            problems.append(f"MIM {box.width():g} x {box.height():g} um")
    elif kind == "rppd":
        body = layer_box(cell, layout, 128, 0)
        if abs(body.width() - want("w")) > 0.006 or abs(body.height() - want("l")) > 0.006:
            problems.append(f"body {body.width():g} x {body.height():g} um")
    elif kind == "inductor2":
        # The PCell snaps d down to 10 nm, and its turns step by s plus 10 nm
        drawn = spirals.measure(layout, cell)
        if len(drawn) != 1:
            problems.append(f"{len(drawn)} spirals")
        else:
            for key in ("w", "s", "d"):
                if abs(drawn[0][key] - want(key)) > 0.011:
                    problems.append(f"{key} {drawn[0][key]:g} um")
            if drawn[0]["nr_r"] != params["nr_r"]:
                problems.append(f"{drawn[0]['nr_r']} turns")
    if problems:
        raise RuntimeError(f"{name}: {kind} drawn wrong: " + ", ".join(problems))


def main():
    sizes_path = globals().get("sizes")
    out_dir = globals().get("out")
    if not sizes_path or not out_dir:
        raise RuntimeError("give -rd sizes=FILE -rd out=FOLDER")
    sizes = spirals.read_sizes(sizes_path)
    only = globals().get("only")
    scale = float(globals().get("scale_d", "1"))
    if scale != 1.0:
        sizes["divider.l_shunt.d"] = str(float(sizes["divider.l_shunt.d"]) * scale)
    os.makedirs(out_dir, exist_ok=True)

    for name, (kind, params) in device_parameters(sizes).items():
        if only and name not in only.split(","):
            continue
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        pcell = layout.create_cell(kind, "SG13_dev", params)
        if pcell is None:
            raise RuntimeError(f"no {kind} in SG13_dev (is KLAYOUT_PATH the kit's klayout folder?)")
        top = layout.create_cell(name)
        top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
        top.flatten(True)
        check_drawn(name, kind, params, top, layout)
        path = os.path.join(out_dir, name + ".gds")
        layout.write(path, pya.SaveLayoutOptions())
        box = top.dbbox()
        print(f"{path}: {kind} {params} bbox {box.width():.2f} x {box.height():.2f} um")


try:
    main()
except (OSError, ValueError, KeyError, RuntimeError, spirals.SizesError, spirals.LayoutError) as error:
    print(f"pcells.py: {error}", file=sys.stderr)
    sys.exit(1)
