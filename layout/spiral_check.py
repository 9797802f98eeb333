import argparse
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spirals  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WHEELER_LIMIT = 0.02
SHEET_LIMIT = 0.08


# The tool sizes coil plus leads (total), so the independent current-sheet
# coil gets the same lead term before it is compared with the sized value.
def tool_inductances(spiral_tcl, geometries):
    """Tool's total L, current-sheet coil and lead L per geometry (SI units), from one tclsh."""
    lines = [f"source {{{spiral_tcl}}}", "namespace import ::lengthsizer::spiral::*"]
    for w, s, d, n in geometries:
        lines.append(f"puts \"[total {w:.6e} {s:.6e} {d:.6e} {n}] "
                     f"[current_sheet {w:.6e} {s:.6e} {d:.6e} {n}] [lead {w:.6e} {s:.6e} {n}]\"")
    result = subprocess.run(["tclsh"], input="\n".join(lines) + "\n",
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"tclsh with {spiral_tcl} failed: {result.stderr.strip()}")
    values = [tuple(float(v) for v in line.split()) for line in result.stdout.split("\n") if line]
    if len(values) != len(geometries):
        raise RuntimeError(f"tclsh gave {len(values)} results for {len(geometries)} spirals")
    return values


def main():
    parser = argparse.ArgumentParser(description="drawn spiral inductance against the sized value")
    parser.add_argument("gds")
    parser.add_argument("sizes")
    parser.add_argument("--key", action="append",
                        help="sizes group of the spiral (divider.l_shunt); default: nearest in L")
    parser.add_argument("--spiral-tcl", default=os.path.join(ROOT, "lib", "lengthsizer", "spiral.tcl"))
    options = parser.parse_args()

    sizes = spirals.read_sizes(options.sizes)
    wanted = {}
    for name in (options.key or spirals.spiral_groups(sizes)):
        try:
            wanted[name] = float(sizes[f"{name}.value"])
        except KeyError:
            raise spirals.SizesError(f"{options.sizes} has no {name}.value")
        except ValueError:
            raise spirals.SizesError(f"{options.sizes}: {name}.value is not a number")
    if not wanted:
        raise spirals.SizesError(f"{options.sizes} sizes no spiral")

    layout, top = spirals.read_layout(options.gds)
    drawn = spirals.measure(layout, top)
    if not drawn:
        raise spirals.LayoutError(f"{options.gds}: no spiral (IND marker) in {top.name}")

    geometries = [(m["w"] * 1e-6, m["s"] * 1e-6, m["d"] * 1e-6, m["nr_r"]) for m in drawn]
    failures = 0
    for found, (wheeler, coil, lead) in zip(drawn, tool_inductances(options.spiral_tcl, geometries)):
        sheet = coil + lead
        name = min(wanted, key=lambda key: abs(wheeler / wanted[key] - 1))
        value = wanted[name]
        wheeler_error = wheeler / value - 1
        sheet_error = sheet / value - 1
        verdict = "ok"
        if abs(wheeler_error) > WHEELER_LIMIT or abs(sheet_error) > SHEET_LIMIT:
            verdict = "FAIL"
            failures += 1
        print(f"{verdict} {name} at {found['at']} um: w={found['w']} s={found['s']} d={found['d']} "
              f"nr_r={found['nr_r']} um; sized {value * 1e12:.2f} pH, "
              f"tool {wheeler * 1e12:.2f} pH ({wheeler_error:+.2%}, limit {WHEELER_LIMIT:.0%}), "
              f"current sheet {sheet * 1e12:.2f} pH ({sheet_error:+.2%}, limit {SHEET_LIMIT:.0%}), "
              f"leads {lead * 1e12:.2f} pH")
    if failures:
        print(f"spiral_check: {failures} of {len(drawn)} spirals off their sized inductance", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spirals.SizesError, spirals.LayoutError, RuntimeError) as error:
        print(f"spiral_check: {error}", file=sys.stderr)
        sys.exit(2)
