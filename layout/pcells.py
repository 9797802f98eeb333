import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spirals  # noqa: E402


def micron(sizes, key):
    value = float(sizes[key]) * 1e6
    return f"{round(value, 3):g}u"


def cmim(sizes, prefix):
    return ("cmim", {"w": micron(sizes, prefix + ".w"), "l": micron(sizes, prefix + ".l")})


def spiral(sizes, prefix):
    return ("inductor2", {"w": micron(sizes, prefix + ".w"), "s": micron(sizes, prefix + ".s"),
                          "d": micron(sizes, prefix + ".d"), "nr_r": int(float(sizes[prefix + ".nr_r"]))})


def npn(sizes, key):
    return ("npn13G2", {"Nx": int(float(sizes[key])), "le": "0.9u", "we": "0.07u"})


# Both stages share the HBT cells where their Nx agree
def stage_parameters(sizes):
    devices = {}
    for stage in ("carrier", "peaking"):
        devices[f"{stage}_cin"] = cmim(sizes, f"{stage}.c_in")
        devices[f"{stage}_c1"] = cmim(sizes, f"{stage}.c1")
        devices[f"{stage}_ccb"] = cmim(sizes, f"{stage}.c_cb")
        devices[f"{stage}_cvcc"] = cmim(sizes, f"{stage}.c_vcc")
        devices[f"{stage}_r1"] = ("rppd", {"w": micron(sizes, f"{stage}.r1.w"),
                                           "l": micron(sizes, f"{stage}.r1.l"),
                                           "b": str(int(float(sizes[f"{stage}.r1.b"])))})
        devices[f"{stage}_l1"] = spiral(sizes, f"{stage}.l1")
        devices[f"{stage}_l2"] = spiral(sizes, f"{stage}.l2")
        for part in ("hbt", "ce"):
            nx = int(float(sizes[f"{stage}.{part}.Nx"]))
            devices[f"npn13g2_nx{nx}"] = npn(sizes, f"{stage}.{part}.Nx")
    return devices


def device_parameters(sizes, group="divider"):
    if group == "stages":
        return stage_parameters(sizes)
    if group != "divider":
        raise RuntimeError(f"no device group {group!r}")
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
    elif kind == "npn13G2":
        windows = layer_box(cell, layout, 33, 0)
        index = layout.find_layer(33, 0)
        count = 0 if index is None else pya.Region(cell.begin_shapes_rec(index)).count()
        if count != params["Nx"] or windows.empty():
            problems.append(f"{count} emitter windows")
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
    group = globals().get("group", "divider")
    boxes = []

    for name, (kind, params) in device_parameters(sizes, group).items():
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
        boxes.append(f"dict set bbox {name} {{{box.left:g} {box.bottom:g} {box.right:g} {box.top:g}}}")

    # The cell scripts place devices by their drawn extent
    with open(os.path.join(out_dir, f"{group}_bbox.tcl"), "w") as handle:
        handle.write("\n".join(["set bbox [dict create]"] + boxes) + "\n")


try:
    main()
except (OSError, ValueError, KeyError, RuntimeError, spirals.SizesError, spirals.LayoutError) as error:
    print(f"pcells.py: {error}", file=sys.stderr)
    sys.exit(1)
