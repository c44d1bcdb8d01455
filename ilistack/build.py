# Layout and netlist build

import argparse
import sys
import time
from pathlib import Path

from ilistack import cells, magic, schematic


def build(build_dir="build", names=None, drc=False):
    build_dir = Path(build_dir)
    chosen = [cell for cell in cells.CELLS if not names or cell.name in names]
    unknown = set(names or ()) - {cell.name for cell in cells.CELLS}
    if unknown:
        raise SystemExit(f"unknown cell(s): {', '.join(sorted(unknown))}")

    # Draw every layout and netlist in memory first, so that bad parameters stop the build before any file
    layouts = [(cell, cell.draw()) for cell in chosen]
    netlists = {
        build_dir / "netlist" / f"{cell.name}.spice": schematic.matrix_subckt(
            cell.name, cell.device, cell.w, cell.l, cell.columns, cell.series, 1 if cell.dummies else 0)
        for cell in chosen if cell in cells.MATRICES
    }

    # Write the matrix subcircuits
    for path, text in netlists.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"netlist  {path}")

    # Run Magic on each layout
    for cell, layout in layouts:
        start = time.monotonic()
        gds = magic.write_cell(layout, build_dir, drc=drc)
        print(f"layout   {gds}  ({time.monotonic() - start:.1f} s)")
        if drc:
            report = build_dir / "magic" / f"{cell.name}.drc"
            count = report.read_text().splitlines()[0].split()[1]
            print(f"drc      {cell.name}: {count} Magic full-rule errors")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ilistack.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--build", default="build", help="build folder")
    parser.add_argument("--drc", action="store_true", help="also count Magic's full-rule DRC errors")
    args = parser.parse_args(argv)
    build(args.build, args.cells, args.drc)


if __name__ == "__main__":
    sys.exit(main())
